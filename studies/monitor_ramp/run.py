import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from begora import brownout, spice  # noqa: E402

# VDD falls through the trip at 10 mV per ms, from above the highest falling trip to below the lowest
RAMP_TOP_V = 3.1
RAMP_BOTTOM_V = 2.85
RAMP_V_PER_S = 10.0
RAMP_STEP_S = 10e-6
AGREEMENT_V = 0.005


def header(cell):
    return ["* the monitor at tt", *spice.mos_header("tt", 27), ".lib cornerRES.lib res_typ",
            ".lib cornerHBT.lib hbt_typ", ".lib cornerCAP.lib cap_typ", cell.read_text()]


def swept(cell, folder):
    deck = "\n".join([*header(cell), "vdd vdd 0 3.63", "xdut vdd 0 good bor", ".control",
                      *brownout.OPTIONS, f"dc vdd {RAMP_TOP_V:g} {RAMP_BOTTOM_V:g} -0.0005",
                      "let margin = v(good) - v(vdd) / 2", "meas dc fall when margin=0 fall=1",
                      'echo "swept_v = $&fall"', ".endc", ".end"])
    return spice.figures(spice.run(deck + "\n", folder / "swept"), ("swept_v",), folder / "swept")["swept_v"]


def ramped(cell, folder):
    length = (RAMP_TOP_V - RAMP_BOTTOM_V) / RAMP_V_PER_S
    deck = "\n".join([*header(cell), f"vdd vdd 0 pwl(0 {RAMP_TOP_V:g} {length:g} {RAMP_BOTTOM_V:g})",
                      "xdut vdd 0 good bor", ".control", *brownout.OPTIONS,
                      f"tran {RAMP_STEP_S:g} {length:g} 0 {RAMP_STEP_S:g}",
                      "let margin = v(good) - v(vdd) / 2", "meas tran crossing when margin=0 fall=1",
                      f"let ramped_v = {RAMP_TOP_V:g} - {RAMP_V_PER_S:g} * crossing", 'echo "ramped_v = $&ramped_v"',
                      ".endc", ".end"])
    return spice.figures(spice.run(deck + "\n", folder / "ramped"), ("ramped_v",), folder / "ramped")["ramped_v"]


def main():
    parser = argparse.ArgumentParser(description="the swept falling trip at tt against a slow transient ramp")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "bor.spice"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "monitor_ramp"))
    args = parser.parse_args()
    cell, folder = Path(args.netlist), Path(args.folder)
    sweep, ramp = swept(cell, folder), ramped(cell, folder)
    difference = ramp - sweep
    print(f"swept falling trip {sweep:.4f} V, ramp of {RAMP_V_PER_S:g} mV per ms {ramp:.4f} V, "
          f"difference {1000 * difference:+.2f} mV against {1000 * AGREEMENT_V:g} mV")
    return 0 if abs(difference) <= AGREEMENT_V else 1


if __name__ == "__main__":
    sys.exit(main())
