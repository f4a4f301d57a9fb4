import argparse
import os
import re
import sys
from pathlib import Path

from begora import benches, bias, spice
from begora.case import load_case
from begora.limits import load_corners

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "xo39m25.limits.toml"
CASE = ROOT / "tests" / "cases" / "xtal_39m25.toml"
RUNS = ROOT / "build" / "swing_study"
SCHEMATIC = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("xo_amp", "xo_core", "xo_bias", "xo_buf", "xo39m25")]
TOP = ROOT / "build" / "netlist" / "xo39m25.spice"

CLOSED_TOLERANCE = 0.10
STEP_TOLERANCE = 0.01

# The crystal's amplitude relaxes with about 2 Lm / Rm, 8,070 cycles for the 39.25 MHz record, so an offset from
# the steady swing shrinks by 39 % of itself over 4,000 cycles. A move of less than 1 % over the last 4,000 cycles
# leaves the closed loop within 2.6 % of its steady swing.
CLOSED_CYCLES = 12000
READ_EVERY = 500
READ_CYCLES = 10
STEADY_CYCLES = 4000
STEADY_MOVE = 0.01


def fail(message):
    sys.exit(f"swing_study: {message}")


def figure(log, name, where):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        fail(f"{name} is not in {where}")
    try:
        return float(found[-1])
    except ValueError:
        fail(f"{name} in {where} is not a number: {found[-1]}")


def readings(log, where):
    # the closed loop's peak-to-peak at OUT over the last cycles before each reading, by cycle
    found = [(int(cycle), value) for cycle, value in re.findall(r"^pp_(\d+)\s*=\s*(\S+)", log, re.M)]
    if not found:
        fail(f"no reading of the swing in {where}")
    try:
        return sorted((cycle, float(value)) for cycle, value in found)
    except ValueError:
        fail(f"a reading of the swing in {where} is not a number")


def steady(found):
    # the last reading and how far the swing moved over the last STEADY_CYCLES, relative to the last reading
    last_cycle, last = found[-1]
    earlier = [value for cycle, value in found if cycle == last_cycle - STEADY_CYCLES]
    if not earlier:
        fail(f"no reading {STEADY_CYCLES} cycles before the last one, at cycle {last_cycle - STEADY_CYCLES}")
    move = abs(last - earlier[0]) / last
    if move > STEADY_MOVE:
        fail(f"the closed loop is not steady: its swing moved by {100 * move:.2f} % over the last "
             f"{STEADY_CYCLES} cycles, to {last:.4f} V")
    return last, move


def compare(name, value, reference, tolerance):
    # value against reference, relative to the reference
    difference = (value - reference) / reference
    verdict = "pass" if abs(difference) <= tolerance else "FAIL"
    print(f"{verdict} {name}: {value:.4f} V against {reference:.4f} V, {100 * difference:+.2f} % "
          f"(within {100 * tolerance:g} %)")
    return verdict == "pass"


def header(corner, netlists):
    return [f"* swing study at {corner.name}", *bias.header(corner), f".param vdd={corner.vdd:g}",
            *(f".include {path}" for path in netlists)]


def run(name, deck, corner, netlists):
    # one ngspice run with one thread and its CPU time, read from the kernel's account of the waited child
    before = os.times()
    log = spice.run("\n".join(header(corner, netlists)) + "\n" + deck.split("\n", 1)[1], RUNS / name, name)
    after = os.times()
    cpu = after.children_user - before.children_user + after.children_system - before.children_system
    return log, cpu


def closed_deck(case, motional_a, cycles, steps):
    # the block in the crystal's loop, started at the peak of the arm's current with Cm empty
    crystal = case.crystal
    period = 1 / crystal.frequency_hz
    step = f"{period / steps:.10g}"
    lines = [
        "* the block in the loop of the whole crystal model",
        *benches.block_lines("xo39m25"),
        f"rm out motion1 {crystal.rm_ohm:.7g}",
        f"lm motion1 motion2 {crystal.lm_h:.7g}",
        f"cm motion2 drive {crystal.cm_f:.7g}",
        *benches.board_lines(case)[1:],
        "",
        "* The operating point loads the current into Lm, which this source shorts at DC, and the source then",
        "* steps to zero.",
        f"ikick motion1 motion2 pwl(0 {motional_a:.7g} 10p 0)",
        ".option method=trap",
        "",
        ".control",
        "set noaskquit",
        "save out",
        f"tran {step} {cycles * period:.10g} 0 {step}",
    ]
    for cycle in range(READ_EVERY, cycles + 1, READ_EVERY):
        lines.append(f"meas tran pp_{cycle} pp v(out) from={(cycle - READ_CYCLES) * period:.10g} "
                     f"to={cycle * period:.10g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="the swing bench at tt against the closed loop and a finer step")
    parser.add_argument("--extracted", nargs="+", type=Path,
                        help="extracted netlists of xo_core, xo_bias and xo_buf, for the bench's cost once drawn")
    parser.add_argument("--closed-cycles", type=int, default=CLOSED_CYCLES)
    args = parser.parse_args()
    if args.closed_cycles < STEADY_CYCLES + READ_EVERY:
        fail(f"the closed loop needs more than {STEADY_CYCLES + READ_EVERY} cycles")
    for netlist in SCHEMATIC + (args.extracted or []):
        if not netlist.is_file():
            fail(f"no netlist at {netlist}")

    case = load_case(CASE)
    corner = next(corner for corner in load_corners(LIMITS) if corner.name == "tt")
    cycles = benches.swing_cycles()

    # the bench as signoff runs it, and at a hundredth of the period
    swings, motional = {}, {}
    for steps in (benches.SWING_STEPS, 100):
        name = f"bench_{steps}"
        log, cpu = run(name, benches.swing_deck(case, "xo39m25", (), steps), corner, SCHEMATIC)
        swings[steps] = figure(log, "out_pp_v", RUNS / name)
        motional[steps] = figure(log, "motional_ma", RUNS / name)
        print(f"bench at period / {steps}: out_pp_v = {swings[steps]:.5f} V, motional_ma = {motional[steps]:.4f}, "
              f"{cycles} cycles, {cpu:.1f} s CPU")
    start_a = motional[benches.SWING_STEPS] * 1e-3

    # the closed loop, retried at twice the step if the trapezoidal rule stops on a time step too small
    for steps in (benches.SWING_STEPS, 2 * benches.SWING_STEPS):
        try:
            log, cpu = run(f"closed_{steps}", closed_deck(case, start_a, args.closed_cycles, steps), corner, SCHEMATIC)
            break
        except spice.SpiceError as error:
            if "Timestep too small" not in str(error) or steps != benches.SWING_STEPS:
                fail(str(error))
            print(f"closed loop at period / {steps} stopped on a time step too small; again at period / {2 * steps}")
    found = readings(log, RUNS / f"closed_{steps}")
    closed, move = steady(found)
    print(f"closed loop at period / {steps}: {closed:.5f} V at cycle {found[-1][0]}, moved {100 * move:.3f} % over "
          f"the last {STEADY_CYCLES} cycles, {cpu:.1f} s CPU")

    if args.extracted:
        log, cpu = run("bench_extracted", benches.swing_deck(case, "xo39m25", ()),
                       corner, [*(path.resolve() for path in args.extracted), TOP])
        swing = figure(log, "out_pp_v", RUNS / "bench_extracted")
        print(f"bench on the extracted cells: out_pp_v = {swing:.5f} V, {cpu:.1f} s CPU, "
              f"{1e3 * cpu / cycles:.1f} ms per cycle")

    passed = compare("bench against the closed loop", swings[benches.SWING_STEPS], closed, CLOSED_TOLERANCE)
    passed &= compare("period / 40 against period / 100", swings[benches.SWING_STEPS], swings[100], STEP_TOLERANCE)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
