import argparse
import os
import sys
from pathlib import Path

from begora.case import CaseError
from begora.checks.prediction import PredictionError
from begora.gmid import GmidError
from begora.layout import KitError
from begora.limits import LimitsError
from begora.matching import MatchingError
from begora.sizes import SizerError, SizesError
from begora.spice import SpiceError
from begora.xschem import NetlistError


def _rcfile():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def case(args):
    from begora.case import load_case, summary
    print(summary(load_case(args.case)))


def tables(args):
    from begora import gmid
    for path, swept in gmid.build(args.limits, args.folder, args.jobs):
        print(f"{'swept' if swept else 'up to date'}: {path}")


def size(args):
    from begora import sizer
    out = args.out or Path("designs") / Path(args.limits).name.split(".")[0] / "sizes.toml"
    path, design = sizer.write(args.case, args.limits, out, args.tables, args.runs)
    print(f"wrote {path}: N = {design.count}, {design.current * 1e6:.2f} uA")


def size_monitor(args):
    from begora import brownout
    path, sizes, budget = brownout.write(args.limits, args.out, args.runs)
    print(f"wrote {path}: {sizes.divider_units} units with the tap at {sizes.tap_units}, falling trip's budget "
          f"{budget.total_mv:.1f} mV")


def document(args):
    from begora import power
    prefix = Path(args.prefix)
    prefix.parent.mkdir(parents=True, exist_ok=True)
    for suffix, text in (("_power.rst", power.table(args.sizes, args.limit_ua)), ("_corners.rst", power.corners(args.sizes))):
        Path(f"{prefix}{suffix}").write_text(text)
        print(f"wrote {prefix}{suffix}")
    print(f"wrote {power.plot(args.sizes, f'{prefix}_power.png')}")


def _top(args):
    # the top cell is named after the design's folder, or after a sizes file outside one
    sizes = Path(args.sizes)
    return args.top or (sizes.parent.name if sizes.name == "sizes.toml" else sizes.stem)


def views(args):
    from begora import xschem
    folder = Path(args.views)
    if args.monitor:
        sch, sym = xschem.write_monitor(args.sizes, folder)
        print(f"wrote {sym}")
        print(f"wrote {sch}")
        print(f"wrote {xschem.netlist(sch, Path(args.netlist) / (sch.stem + '.spice'), _rcfile())}")
        return
    top = _top(args)
    written = [xschem.write_stage(args.sizes, folder / "xo_amp.sch"), xschem.write_core(args.sizes, folder),
               *xschem.write_block(args.sizes, folder, top)]
    for name in ("xo_amp", "xo_core", "xo_bias", "xo_buf"):
        print(f"wrote {folder / (name + '.sym')}")
    for sch in written:
        print(f"wrote {sch}")
        print(f"wrote {xschem.netlist(sch, Path(args.netlist) / (sch.stem + '.spice'), _rcfile())}")


def benches(args):
    from begora import benches, monitor_benches
    if args.monitor:
        written = monitor_benches.write(args.sizes, args.folder)
    elif args.case is None:
        raise SystemExit("begora benches: the oscillator's benches need the case")
    else:
        written = benches.write(args.sizes, args.case, args.folder, _top(args))
    for path in written:
        print(f"wrote {path}")


def check(args):
    from begora.checks import prediction
    passed, lines = prediction.check(args.config, args.row, args.sizes, args.build)
    for line in lines:
        print(line)
    return 0 if passed else 1


def guard_ring(args):
    from begora.checks import guard_ring
    if args.cell and len(args.gds) > 1:
        raise SystemExit("begora check guard_ring: --cell names the cell of one GDS only")
    failed = 0
    for path in args.gds:
        cell = args.cell or Path(path).stem
        try:
            ring = guard_ring.check(path, cell)
        except guard_ring.GuardRingError as problem:
            print(f"FAIL {problem}")
            failed += 1
            continue
        print(f"pass {ring.cell}: a closed substrate-tie ring on {guard_ring.NET}, {ring.width_um:.2f} x "
              f"{ring.height_um:.2f} um, round {ring.devices} active areas")
    return 1 if failed else 0


def layout(args):
    from begora.layout import xo39m25, xo_amp, xo_bias, xo_buf, xo_core
    generators = {"xo_amp": xo_amp, "xo_core": xo_core, "xo_bias": xo_bias, "xo_buf": xo_buf, "xo39m25": xo39m25}
    generator = generators[args.cell]
    path = generator.write(args.sizes, args.gds)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="begora")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("case", help="read a case and print the crystal's derived figures")
    command.add_argument("case")
    command.set_defaults(run=case)

    command = commands.add_parser("tables", help="sweep the gm/ID tables at the corners of limits files")
    command.add_argument("limits", nargs="+")
    command.add_argument("--folder", default="build/tables")
    command.add_argument("--jobs", type=int, help="ngspice runs at once; all cores by default")
    command.set_defaults(run=tables)

    command = commands.add_parser("size", help="size the oscillator core for a case and its limits")
    command.add_argument("case")
    command.add_argument("limits")
    command.add_argument("--out", help="the sizes file; designs/NAME/sizes.toml by default")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--runs", default="build/sizer", help="folder for the sizer's ngspice runs")
    command.set_defaults(run=size)

    command = commands.add_parser("size-monitor", help="size the brown-out monitor for its limits")
    command.add_argument("limits")
    command.add_argument("--out", default="designs/bor/sizes.toml")
    command.add_argument("--runs", default="build/sizer/bor", help="folder for the sizer's ngspice runs")
    command.set_defaults(run=size_monitor)

    command = commands.add_parser("document", help="the predictions and power analysis of a sizes file for the manual")
    command.add_argument("sizes")
    command.add_argument("prefix", help="PREFIX_corners.rst, PREFIX_power.rst and PREFIX_power.png are written")
    command.add_argument("--limit-ua", type=float, default=100.0, help="the core_current limit")
    command.set_defaults(run=document)

    command = commands.add_parser("views", help="write the stage and core schematics and netlist them with xschem")
    command.add_argument("sizes")
    command.add_argument("--views", default="build/views")
    command.add_argument("--netlist", default="build/netlist")
    command.add_argument("--top", help="the top cell's name; the design's folder or the sizes file's name by default")
    command.add_argument("--monitor", action="store_true", help="the sizes file is the brown-out monitor's; write bor")
    command.set_defaults(run=views)

    command = commands.add_parser("benches", help="write the core's benches from a sizes file and its case")
    command.add_argument("sizes")
    command.add_argument("case", nargs="?", help="the crystal's case; the monitor's benches need none")
    command.add_argument("folder")
    command.add_argument("--top", help="the top cell's name; the design's folder or the sizes file's name by default")
    command.add_argument("--monitor", action="store_true", help="the sizes file is the brown-out monitor's")
    command.set_defaults(run=benches)

    command = commands.add_parser("check", help="the project's own checks of a signoff run or a layout")
    checks = command.add_subparsers(dest="name", required=True)
    command = checks.add_parser("prediction", help="compare the sizer's predictions with the last signoff run")
    command.add_argument("config", help="the signoff configuration, such as signoff/xo39m25.toml")
    command.add_argument("--row", default="gm_margin", help="the row whose figure the margin predictions meet")
    command.add_argument("--sizes", help="the sizes file; designs/NAME/sizes.toml by default")
    command.add_argument("--build", default="build/signoff", help="the folder of signoff's reports")
    command.set_defaults(run=check)
    command = checks.add_parser("guard_ring", help="a closed substrate-tie ring on VSS round every device of a cell")
    command.add_argument("gds", nargs="+")
    command.add_argument("--cell", help="the cell to check; the GDS file's name by default")
    command.set_defaults(run=guard_ring)

    command = commands.add_parser("layout", help="draw a cell from a sizes file")
    command.add_argument("sizes")
    command.add_argument("gds")
    command.add_argument("--cell", choices=["xo_amp", "xo_core", "xo_bias", "xo_buf", "xo39m25"], default="xo_amp",
                         help="the amplifier stage, the oscillator core, the bias generator, the output buffer or the "
                              "whole block")
    command.set_defaults(run=layout)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except (CaseError, GmidError, KitError, LimitsError, MatchingError, NetlistError, PredictionError, SizerError,
            SizesError, SpiceError) as error:
        print(f"begora: {error}", file=sys.stderr)
        return 1
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
