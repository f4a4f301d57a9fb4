import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECKS = {name: Path(__file__).with_name(f"{name}.sp") for name in ("standin", "core")}
RUNS = ROOT / "build" / "cycle_cost"

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|failed!|no such variable"
                   r"|unable to open|too (few|many) parameters", re.I | re.M)
STAT = re.compile(r"\d+ \(ngspice\) ([A-Z] .*)$", re.M)


def fail(message):
    sys.exit(f"cycle_cost: {message}")


def figure(log, name, path):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        fail(f"{name} is not in {path}")
    try:
        return float(found[-1])
    except ValueError:
        fail(f"{name} in {path} is not a number: {found[-1]}")


def cpu_seconds(log, path):
    # user and system time at the deck's four marks, from /proc/PID/stat
    marks = STAT.findall(log)
    if len(marks) != 4:
        fail(f"{path} has {len(marks)} CPU marks where the deck writes four")
    tick = os.sysconf("SC_CLK_TCK")
    return [(int(fields.split()[11]) + int(fields.split()[12])) / tick for fields in marks]


def cost_ms(short_start, short_end, long_start, long_end, cycles, path):
    if cycles <= 0:
        fail(f"{path} measures {cycles:g} cycles")
    cost = ((long_end - long_start) - (short_end - short_start)) / cycles * 1e3
    if cost <= 0:
        fail(f"{path} gives no positive cost per cycle ({cost:.3g} ms over {cycles:g} cycles)")
    return cost


def run(name, deck, netlists, kit):
    folder = RUNS / deck / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    includes = []
    for netlist in netlists:
        copy = folder / netlist.name
        shutil.copyfile(netlist, copy)
        includes.append(f'.include "{copy}"')
    (folder / "run.sp").write_text(DECKS[deck].read_text().replace("NETLISTS", "\n".join(includes)))
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    # The shell hands its pid to ngspice by exec, so the deck can read its own CPU time.
    # Line buffering keeps ngspice from flushing half a line just before a mark is written.
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    command = "export NGSPICE_PID=$$; exec stdbuf -oL ngspice -b run.sp"
    done = subprocess.run(["sh", "-c", command], cwd=folder, env=env, capture_output=True, text=True,
                          errors="replace", stdin=subprocess.DEVNULL)
    log_path = folder / "run.log"
    log_path.write_text(done.stdout)
    (folder / "run.err").write_text(done.stderr)
    log = done.stdout
    if done.returncode != 0:
        fail(f"ngspice exited with code {done.returncode} on {name}; see {log_path}")
    errors = [line.strip() for line in (log + done.stderr).splitlines() if ERROR.search(line)]
    if errors:
        fail(f"ngspice reported {errors[0]!r} on {name}; see {log_path}")

    short_start, short_end, long_start, long_end = cpu_seconds(log, log_path)
    cycles = figure(log, "cycles", log_path)
    steps = figure(log, "steps_per_period", log_path)
    swing = figure(log, "out_pp_end", log_path)
    cost = cost_ms(short_start, short_end, long_start, long_end, cycles, log_path)
    print(f"{name}: {cost:.1f} ms CPU per cycle over {cycles:.0f} cycles, max step T/{steps:.0f}, "
          f"OUT {swing:.3f} V peak-to-peak")
    return cost


def main():
    parser = argparse.ArgumentParser(description="CPU cost of one oscillation cycle of a core in the crystal's loop")
    parser.add_argument("--deck", choices=sorted(DECKS), default="standin",
                        help="the stand-in of two stages, or the drawn core xo_core")
    parser.add_argument("--schematic", required=True, nargs="+", type=Path)
    parser.add_argument("--extracted", required=True, nargs="+", type=Path)
    args = parser.parse_args()

    if not shutil.which("ngspice"):
        fail("ngspice is not on PATH")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        fail(f"no ngspice start-up file in {kit}; set PDK_ROOT to the kit's folder")
    for netlist in args.schematic + args.extracted:
        if not netlist.is_file():
            fail(f"no netlist at {netlist}")

    schematic = run("schematic", args.deck, [path.resolve() for path in args.schematic], kit)
    extracted = run("extracted", args.deck, [path.resolve() for path in args.extracted], kit)
    print(f"extracted over schematic: {extracted / schematic:.2f}")


if __name__ == "__main__":
    main()
