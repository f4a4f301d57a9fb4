import argparse
import os
import sys
from pathlib import Path

from begora.layout import KitError
from begora.sizes import SizesError
from begora.xschem import NetlistError


def _rcfile():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"


def views(args):
    from begora import xschem
    sch = xschem.write_stage(args.sizes, Path(args.views) / "xo_amp.sch")
    print(f"wrote {sch}")
    spice = xschem.netlist(sch, Path(args.netlist) / "xo_amp.spice", _rcfile())
    print(f"wrote {spice}")


def layout(args):
    from begora.layout import xo_amp
    path = xo_amp.write(args.sizes, args.gds)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="begora")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("views", help="write the stage schematic and netlist it with xschem")
    command.add_argument("sizes")
    command.add_argument("--views", default="build/views")
    command.add_argument("--netlist", default="build/netlist")
    command.set_defaults(run=views)

    command = commands.add_parser("layout", help="draw the amplifier stage from a sizes file")
    command.add_argument("sizes")
    command.add_argument("gds")
    command.set_defaults(run=layout)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (SizesError, KitError, NetlistError) as error:
        print(f"begora: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
