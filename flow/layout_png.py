"""ESTRAB search logic layout picture."""

import argparse
import os
import struct
import sys
import time
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "sky130hd" / "estrab_cal" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "estrab_cal_layout.png"
CAPTION_LAYER = (255, 0)

# Layers shown, lowest first
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), CAPTION_LAYER}


def add_text_chunk(path, key, text):
    """Insert a PNG tEXt chunk after the header chunk."""
    data = path.read_bytes()
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end_of_header = 8 + 4 + 4 + 13 + 4
    path.write_bytes(data[:end_of_header] + chunk + data[end_of_header:])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--png", type=Path, default=PNG)
    parser.add_argument("--run", default="make flow", help="the run that made the GDS, for the caption")
    arguments = parser.parse_args()
    if not os.environ.get("FLOW_HOME"):
        print("layout_png: FLOW_HOME is not set, so the layer colours cannot be read", file=sys.stderr)
        return 1
    layer_colours = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "sky130hd.lyp"
    if not arguments.gds.is_file():
        print(f"layout_png: {arguments.gds} is missing; run the flow first", file=sys.stderr)
        return 1

    # Write the caption into a copy of the layout, under the block
    print(f"reading {arguments.gds}")
    layout = db.Layout()
    layout.read(str(arguments.gds))
    top = layout.top_cell()
    box = top.dbbox()
    made = time.strftime("%Y-%m-%d", time.localtime(arguments.gds.stat().st_mtime))
    caption = f"estrab_cal on sky130hd, {box.width():.1f} um by {box.height():.1f} um, from {arguments.run} on {made}"
    top.shapes(layout.layer(*CAPTION_LAYER)).insert(db.DText(caption, db.DTrans(box.left, box.bottom - 0.04 * box.height())))
    copy = Path(os.environ.get("TMPDIR", "/tmp")) / f"estrab_cal_layout_{os.getpid()}.gds"
    layout.write(str(copy))

    # Render metals and devices
    view = lay.LayoutView()
    view.load_layout(str(copy))
    copy.unlink()
    view.load_layer_props(str(layer_colours))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    caption_props = lay.LayerPropertiesNode()
    caption_props.source = f"{CAPTION_LAYER[0]}/{CAPTION_LAYER[1]}@1"
    caption_props.frame_color = 0x000000
    caption_props.fill_color = 0x000000
    view.insert_layer(view.end_layers(), caption_props)

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.png), 720, 780)
    add_text_chunk(arguments.png, "Title", caption)
    print(f"wrote {arguments.png}, {arguments.png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
