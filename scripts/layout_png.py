# ============================================================================
# layout_png.py    picture of the drawn core from its GDS
# ============================================================================
# Usage: $PYTHON_EXE scripts/layout_png.py [GDS] [PNG], from the repository
# root, after make layout. Defaults: build/layout/goomho_core.gds and
# doc/goomho_core.png. Draws every level of the hierarchy in the kit's
# KLayout colours, and records this script as the PNG's generator.

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

GENERATOR = "scripts/layout_png.py"
TOP = "goomho_core"

# picture size in pixels; the core is about 318 x 125 um
WIDTH = 1600
HEIGHT = 680

# layers left out: boundaries, text and the implants that hide the devices
HIDDEN = {(235, 4), (93, 44), (94, 20), (95, 20), (64, 20), (66, 13)}


def lyp_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("layout_png: PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        sys.exit(f"layout_png: no layer properties at {path}")
    return path


def with_generator(path, text):
    """Insert a tEXt chunk naming the generator after the PNG header."""
    data = open(path, "rb").read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        sys.exit(f"layout_png: {path} is not a PNG")
    body = b"Software\x00" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    header_end = 8 + 8 + 13 + 4  # signature, IHDR length and type, IHDR data, CRC
    open(path, "wb").write(data[:header_end] + chunk + data[header_end:])


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/goomho_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/goomho_core.png"
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(TOP):
        sys.exit(f"layout_png: {gds} has no cell {TOP}")
    view.select_cell(layout.cell(TOP).cell_index(), index)
    view.load_layer_props(lyp_path())
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    with_generator(png, f"{GENERATOR} from {gds}, cell {TOP}")
    print(f"wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main()
