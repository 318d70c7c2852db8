"""ESTRAB layout pictures"""

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# layers shown, lowest first
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (125, 44), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (70, 20), (89, 44)]


def add_comment(path, text):
    """Insert a tEXt chunk after the PNG header chunk."""
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end_of_header = 8 + 4 + 4 + 13 + 4
    open(path, "wb").write(data[:end_of_header] + chunk + data[end_of_header:])


def main():
    cell = sys.argv[1] if len(sys.argv) > 1 else "estrab_input"
    gds = f"build/gds/{cell}.gds"
    png = f"doc/{cell}_layout.png"
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LYP)

    # hide implants and markers that cover the devices
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    bbox = view.active_cellview().cell.dbbox()
    height = max(240, min(1200, round(1600 * bbox.height() / bbox.width())))
    width = min(1600, max(400, round(height * bbox.width() / bbox.height())))
    view.save_image(png, width, height)
    add_comment(png, "made by layout/plot_layout.py from " + gds)
    print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
