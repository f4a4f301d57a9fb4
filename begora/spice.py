import os
import re
import shutil
import subprocess
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|failed!|no such variable"
                   r"|unable to open|too (few|many) parameters|could not find|unknown (subckt|model|parameter)", re.I | re.M)


class SpiceError(RuntimeError):
    pass


def kit_folder():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (folder / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SpiceError(f"no IHP SG13G2 ngspice set-up under {folder}; set PDK_ROOT to the kit's parent folder")
    return folder


def mos_header(process, temp):
    if process not in PROCESSES:
        raise SpiceError(f"{process!r} is not a MOS corner of the kit ({', '.join(PROCESSES)})")
    return [f".lib cornerMOShv.lib mos_{process}", f".temp {temp:g}"]


def run(deck, folder, name="deck"):
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    kit = kit_folder()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{name}.sp").write_text(deck)
    init = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")

    # the kit's start-up file names its models through $PDK, which defaults to sky130A elsewhere
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1",
               SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          errors="replace", stdin=subprocess.DEVNULL)
    log_path = folder / f"{name}.log"
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with code {done.returncode}; see {log_path}")
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise SpiceError(f"ngspice reported {errors[0]!r}; see {log_path}")
    return log


def figures(log, names, where):
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if not values:
            raise SpiceError(f"{name} is not in {where}")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise SpiceError(f"{name} in {where} is not a number: {values[-1]}") from None
    return found
