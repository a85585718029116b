# ==============================================================================
# pcells.py    Device cells of the CAMSI blocks from the kit PCells
# ==============================================================================

import ast
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT  = ROOT / "build" / "pcells"


def fail(message):
    print(f"pcells.py: {message}", file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Kit and KLayout
# ------------------------------------------------------------------------------

pdk_root = os.environ.get("PDK_ROOT")
if not pdk_root:
    fail("PDK_ROOT is not set")
tech = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
pycell_path = tech / "python"
cni_path    = tech / "python" / "pycell4klayout-api" / "source" / "python"
for path in (pycell_path / "sg13g2_pycell_lib", cni_path):
    if not path.is_dir():
        fail(f"kit folder missing: {path}")
os.environ.setdefault("KLAYOUT_PATH", str(tech))
sys.path[:0] = [str(pycell_path), str(cni_path)]

try:
    import klayout.db as db
except ImportError:
    fail("the klayout module is missing, run with $PYTHON_EXE")
try:
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
except Exception as error:
    fail(f"the kit PCell library does not load: {error}")


# ------------------------------------------------------------------------------
# Cell list from the size tables of the block scripts
# ------------------------------------------------------------------------------
# Every layout/camsi_*.py holds a DEVICES table, and may hold a MIMS table of
# name: (w, l, top plate, bottom plate). The tie tile comes from drawing.py.

def read_table(script, name, required=True):
    source = script.read_text()
    for node in ast.parse(source).body:
        if isinstance(node, ast.Assign) and any(
                isinstance(t, ast.Name) and t.id == name for t in node.targets):
            return ast.literal_eval(node.value)
    if required:
        fail(f"{script.name} has no table {name}")
    return {}


def cell_name(kind, w, l, ng):
    return f"{kind}_w{w}_l{l}_ng{ng}".replace(".", "p")


scripts = sorted((ROOT / "layout").glob("camsi_*.py"))
if not scripts:
    fail("no block script layout/camsi_*.py")

cells = {}
for script in scripts:
    for name, (kind, w, l, ng, *_) in read_table(script, "DEVICES").items():
        pcell = {"n": "nmosHV", "p": "pmosHV"}[kind]
        cells[cell_name(pcell, w, l, ng)] = (pcell, {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    for name, (w, l, *_) in read_table(script, "MIMS", required=False).items():
        cells[f"cmim_w{w}_l{l}".replace(".", "p")] = ("cmim", {"w": f"{w}u", "l": f"{l}u"})

tile = read_table(ROOT / "layout" / "drawing.py", "TAP_TILE")
cells["ptap_tile"] = ("ptap1", {"w": f"{tile[0]}u", "l": f"{tile[1]}u"})
cells["ntap_tile"] = ("ntap1", {"w": f"{tile[0]}u", "l": f"{tile[1]}u"})

for bottom, top in (("Metal1", "Metal2"), ("Metal2", "Metal3"), ("Metal3", "Metal4")):
    cells[f"via_{bottom[-1]}{top[-1]}"] = ("via_stack", {
        "b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})


# ------------------------------------------------------------------------------
# One layout a cell
# ------------------------------------------------------------------------------
# Every cell gets a fresh layout and is written before the next one is made,
# because the kit's PCells are run one at a time.

OUT.mkdir(parents=True, exist_ok=True)
for name, (pcell, params) in sorted(cells.items()):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None or device.bbox().empty():
        fail(f"{pcell} {params} gave no geometry")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    layout.write(str(OUT / f"{name}.gds"))
    print(f"{name:34s} {pcell:9s} {top.dbbox()}")
