import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

WIDTH = 900


def fail(message):
    sys.exit(f"floorplan: {message}")


def chunk(kind, data):
    body = kind + data
    return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)


def label(png, text):
    # a tEXt chunk after the header names the generator, as the manual's other figures do
    header_end = 8 + 8 + 13 + 4
    if png[:8] != b"\x89PNG\r\n\x1a\n" or png[12:16] != b"IHDR":
        fail("KLayout wrote no PNG")
    entries = [("Software", "studies/floorplan/render.py"), ("Title", text)]
    extra = b"".join(chunk(b"tEXt", key.encode() + b"\0" + value.encode()) for key, value in entries)
    return png[:header_end] + extra + png[header_end:]


def render(gds, cell, png, height):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not kit.is_file():
        fail(f"no layer properties at {kit}; set PDK_ROOT to the kit's folder")
    if not gds.is_file():
        fail(f"no GDS at {gds}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit))
    layout = view.cellview(0).layout()
    found = layout.cell(cell)
    if found is None:
        fail(f"{gds} has no cell {cell}")
    view.select_cell(found.cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    box = found.dbbox()
    width = WIDTH
    height = height or max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(str(png), width, height)
    png.write_bytes(label(png.read_bytes(), f"floorplan of {cell} from {gds}"))


def main():
    parser = argparse.ArgumentParser(description="a cell's floorplan drawn by KLayout from its GDS")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="the cell; the GDS file's name by default")
    parser.add_argument("--height", type=int, help="pixels; the cell's own aspect by default")
    args = parser.parse_args()
    render(args.gds, args.cell or args.gds.stem, args.png, args.height)
    print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
