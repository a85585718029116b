# ==============================================================================
# plot.py    PNG view of a drawn block, stamped with its commit
# ==============================================================================

import argparse
import io
import os
import sys
from pathlib import Path

import klayout.lay as lay
from PIL import Image, ImageDraw, ImageFont

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from camsi import stamp  # noqa: E402

WIDTH = 1400
BAND  = 44
LIMIT = 300 * 1024
# Only the layers that show the floorplan, so the image stays small
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (8, 25), (10, 25)}


def commit():
    try:
        head, changed = stamp.revision(ROOT, ["layout", "ip"], untracked=False)
    except stamp.StampError as error:
        sys.exit(f"plot.py: {error}")
    return head + "-dirty" if changed else head


def render(gds, cell):
    props = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not props.is_file():
        sys.exit(f"plot.py: no layer properties at {props}, PDK_ROOT must hold the IHP SG13G2 kit")

    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    cellview = view.cellview(index)
    if not cellview.layout().has_cell(cell):
        sys.exit(f"plot.py: {gds} holds no cell {cell}")
    cellview.set_cell_name(cell)
    view.load_layer_props(str(props))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#303030")
    view.set_config("default-text-size", "1.2")

    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    box = cellview.cell.dbbox()
    frame = box.enlarged(0.01 * box.width(), 0.01 * box.height())
    height = round(WIDTH * frame.height() / frame.width())
    pixels = view.get_pixels_with_options(WIDTH, height, target=frame)
    return Image.open(io.BytesIO(pixels.to_png_data())).convert("RGB"), box


def main():
    parser = argparse.ArgumentParser(description="Plot a drawn block into a PNG stamped with its commit.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="camsi_core")
    parser.add_argument("--out", type=Path, help="PNG to write (doc/CELL_layout.png by default)")
    arguments = parser.parse_args()
    out = arguments.out or ROOT / "doc" / f"{arguments.cell}_layout.png"
    if not arguments.gds.is_file():
        sys.exit(f"plot.py: {arguments.gds} is missing, draw it first")

    picture, box = render(arguments.gds, arguments.cell)

    # Title band
    fields = {"commit": commit(), "cell": arguments.cell, "size": f"{box.width():.1f} x {box.height():.1f} um"}
    image = Image.new("RGB", (WIDTH, picture.height + BAND), "white")
    image.paste(picture, (0, BAND))
    title = f"{fields['cell']}    {fields['size']}    commit {fields['commit']}"
    ImageDraw.Draw(image).text((12, 10), title, fill="black", font=ImageFont.load_default(size=24))

    stamp.save(image.quantize(64), out, fields)
    if out.stat().st_size > LIMIT:
        sys.exit(f"plot.py: {out} is {out.stat().st_size // 1024} kB, above {LIMIT // 1024} kB")
    print(f"wrote {out} ({out.stat().st_size // 1024} kB), {title}")


if __name__ == "__main__":
    main()
