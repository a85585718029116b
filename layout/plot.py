# ==============================================================================
# plot.py    PNG view of a drawn block, stamped with its commit
# ==============================================================================

import argparse
import io
import os
import sys
from pathlib import Path

import klayout.db as db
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


def render(gds, cell, width=WIDTH):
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
    height = round(width * frame.height() / frame.width())
    pixels = view.get_pixels_with_options(width, height, target=frame)
    return Image.open(io.BytesIO(pixels.to_png_data())).convert("RGB"), box


def plot_block(gds, cell, out):
    picture, box = render(gds, cell)

    # Title band
    fields = {"commit": commit(), "cell": cell, "size": f"{box.width():.1f} x {box.height():.1f} um"}
    image = Image.new("RGB", (WIDTH, picture.height + BAND), "white")
    image.paste(picture, (0, BAND))
    title = f"{fields['cell']}    {fields['size']}    commit {fields['commit']}"
    ImageDraw.Draw(image).text((12, 10), title, fill="black", font=ImageFont.load_default(size=24))
    return image, fields, title


def plot_blocks(files, out):
    # Side by side at one scale, each named under its picture
    sizes = []
    for gds in files:
        layout = db.Layout()
        layout.read(str(gds))
        if not layout.has_cell(gds.stem):
            sys.exit(f"plot.py: {gds} holds no cell {gds.stem}")
        box = layout.cell(gds.stem).dbbox()
        sizes.append((box.width(), box.height()))
    # a narrow block still takes room for its name
    space, room = 30, 120
    scale = (WIDTH - space * (len(files) + 1)) / sum(w * 1.02 for w, _ in sizes)
    for _ in range(3):
        extra = sum(max(room - w * 1.02 * scale, 0) for w, _ in sizes)
        scale = (WIDTH - space * (len(files) + 1) - extra) / sum(w * 1.02 for w, _ in sizes)
    pictures = [render(gds, gds.stem, max(round(w * 1.02 * scale), 8))[0]
                for gds, (w, _) in zip(files, sizes)]
    tallest = max(picture.height for picture in pictures)
    image = Image.new("RGB", (WIDTH, BAND + tallest + 2 * BAND), "white")
    draw = ImageDraw.Draw(image)
    font = ImageFont.load_default(size=18)
    x = space
    for gds, (w, h), picture in zip(files, sizes, pictures):
        image.paste(picture, (x, BAND + tallest - picture.height))
        draw.text((x, BAND + tallest + 8), gds.stem, fill="black", font=font)
        draw.text((x, BAND + tallest + 30), f"{w:.0f} x {h:.0f} um", fill="black", font=font)
        x += max(picture.width, room) + space
    total = sum(w * h for w, h in sizes)
    fields = {"commit": commit(), "cell": "camsi_blocks",
              "size": f"{sum(w for w, _ in sizes):.1f} x {max(h for _, h in sizes):.1f} um"}
    title = f"CAMSI blocks at one scale    {total / 1e6:.4f} mm2 in all    commit {fields['commit']}"
    draw.text((12, 10), title, fill="black", font=ImageFont.load_default(size=24))
    return image, fields, title


def main():
    parser = argparse.ArgumentParser(description="Plot drawn blocks into a PNG stamped with their commit.")
    parser.add_argument("gds", type=Path, nargs="+", help="one block, or several to show side by side")
    parser.add_argument("--cell", default="camsi_core", help="cell of a single block")
    parser.add_argument("--out", type=Path, help="PNG to write (doc/CELL_layout.png by default)")
    arguments = parser.parse_args()
    for gds in arguments.gds:
        if not gds.is_file():
            sys.exit(f"plot.py: {gds} is missing, draw it first")

    if len(arguments.gds) == 1:
        out = arguments.out or ROOT / "doc" / f"{arguments.cell}_layout.png"
        image, fields, title = plot_block(arguments.gds[0], arguments.cell, out)
    else:
        if not arguments.out:
            sys.exit("plot.py: several blocks need --out")
        out = arguments.out
        image, fields, title = plot_blocks(arguments.gds, out)

    stamp.save(image.quantize(64), out, fields)
    if out.stat().st_size > LIMIT:
        sys.exit(f"plot.py: {out} is {out.stat().st_size // 1024} kB, above {LIMIT // 1024} kB")
    print(f"wrote {out} ({out.stat().st_size // 1024} kB), {title}")


if __name__ == "__main__":
    main()
