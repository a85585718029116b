# ==============================================================================
# plot.py    PNG view of the camsi_core layout
# ==============================================================================

import os
import pathlib
import sys

import klayout.lay as lay

ROOT   = pathlib.Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "gds" / "camsi_core.gds"
IMAGE  = ROOT / "doc" / "camsi_core_layout.png"
PROPS  = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

if not LAYOUT.exists():
    sys.exit(f"plot.py: {LAYOUT} is missing, run layout/camsi_core.py first")

view = lay.LayoutView()
view.load_layout(str(LAYOUT), True)
view.load_layer_props(str(PROPS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Only the layers that show the floorplan, so the image stays small
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (8, 25), (10, 25)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.save_image(str(IMAGE), 1400, 620)
print(f"wrote {IMAGE} ({IMAGE.stat().st_size // 1024} kB)")
