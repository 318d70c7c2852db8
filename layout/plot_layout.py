"""ESTRAB input stage layout picture"""

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/estrab_input.gds"
PNG = "doc/estrab_input_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# layers shown, lowest first
SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (125, 44), (66, 44), (67, 20), (67, 44), (68, 20)]


def add_comment(path, text):
    """Insert a tEXt chunk after the PNG header chunk."""
    data = open(path, "rb").read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end_of_header = 8 + 4 + 4 + 13 + 4
    open(path, "wb").write(data[:end_of_header] + chunk + data[end_of_header:])


def main():
    print(f"reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS)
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
    view.save_image(PNG, 1600, 640)
    add_comment(PNG, "made by layout/plot_layout.py from " + GDS)
    print(f"wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
