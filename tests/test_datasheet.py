# ==============================================================================
# test_datasheet.py    Input checks of the datasheet generator
# ==============================================================================

import importlib.util
import json
import shutil
import subprocess
import sys

import pytest
from PIL import Image

from camsi import stamp
from conftest import PROJECT_ROOT

SPEC = importlib.util.spec_from_file_location("datasheet", PROJECT_ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

LIMITS = """\
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[spec]]
name   = "held_error"
figure = "error.held_error_pct"
min    = -0.5
max    = 0.5
unit   = "%"

[[spec]]
name   = "model_thd_agreement"
figure = "model.thd_delta_db"
max    = 3
unit   = "dB"
"""

CONFIG = """\
include = "signoff/demo.limits.toml"

[library]
cells     = ["camsi_core"]
schematic = "ip/{cell}.spice"

[[cell]]
name   = "camsi_core"
layout = "build/gds/camsi_core.gds"
"""


def fake_signoff(root, values, items, figures):
    """Write a configuration, its report and its value table under root."""
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "demo.limits.toml").write_text(LIMITS)
    (root / "signoff" / "demo.toml").write_text(CONFIG)
    folder = root / "build" / "signoff" / "demo"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    report = {"verdict": "OPEN", "figures": figures, "checks": {"spec": {"status": "open", "items": items}}}
    (folder / "report.json").write_text(json.dumps(report))


@pytest.fixture
def fake_root(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(datasheet, "SIGNOFF", tmp_path / "build" / "signoff")
    return tmp_path


PENDING_ITEM = {"name": "model_thd_agreement", "status": "fail", "text": "no bench", "pending": "not built"}


def test_rows_take_the_worst_value_and_the_configuration_tag(fake_root):
    fake_signoff(
        fake_root,
        "held_error,tt range_hi=0,-0.07654,%,schematic\nheld_error,tt range_hi=1,-0.1352,%,schematic\n",
        [{"name": "held_error", "status": "pass"}, PENDING_ITEM],
        {"spec.held_error": -0.1352},
    )
    rows = {row["name"]: row for row in datasheet.SignoffRun("demo").rows()}
    assert rows["held_error"]["worst"] == "-0.135 %"
    assert rows["held_error"]["where"] == "tt, high range"
    assert rows["held_error"]["tag"] == "extracted"
    assert rows["model_thd_agreement"]["worst"] == "not measured"
    assert rows["model_thd_agreement"]["tag"] == "model"


def test_row_without_value_and_not_pending_fails(fake_root):
    fake_signoff(
        fake_root,
        "held_error,tt range_hi=0,-0.07654,%,schematic\n",
        [{"name": "held_error", "status": "pass"}],
        {"spec.held_error": -0.07654},
    )
    with pytest.raises(datasheet.DatasheetError, match="model_thd_agreement has no value"):
        datasheet.SignoffRun("demo").rows()


def test_worst_that_disagrees_with_the_report_fails(fake_root):
    fake_signoff(
        fake_root,
        "held_error,tt range_hi=0,-0.07654,%,schematic\n",
        [{"name": "held_error", "status": "pass"}, PENDING_ITEM],
        {"spec.held_error": -0.2},
    )
    with pytest.raises(datasheet.DatasheetError, match="worst of row held_error"):
        datasheet.SignoffRun("demo").rows()


def test_report_without_spec_check_fails(fake_root):
    fake_signoff(fake_root, "held_error,tt,-0.07,%,schematic\n", [], {})
    report = fake_root / "build" / "signoff" / "demo" / "report.json"
    report.write_text(json.dumps({"verdict": "OPEN", "figures": {}, "checks": {}}))
    with pytest.raises(datasheet.DatasheetError, match="no spec check"):
        datasheet.SignoffRun("demo")


def test_run_folder_takes_either_name_and_only_one(tmp_path):
    (tmp_path / "tt_range_hi_1").mkdir()
    assert datasheet.run_folder(tmp_path, "tt", {"range_hi": 1}).name == "tt_range_hi_1"
    (tmp_path / "tt_range_hi_1.0").mkdir()
    with pytest.raises(datasheet.DatasheetError, match="2 run folders"):
        datasheet.run_folder(tmp_path, "tt", {"range_hi": 1})
    with pytest.raises(datasheet.DatasheetError, match="0 run folders"):
        datasheet.run_folder(tmp_path, "fast_hot", {"range_hi": 1})


def test_generator_names_the_missing_inputs(tmp_path):
    for part in ("doc/datasheet.py", "benches/error_post.py", "benches/thd_post.py", "ip/camsi.spice"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PROJECT_ROOT / part, tmp_path / part)
    shutil.copytree(PROJECT_ROOT / "camsi", tmp_path / "camsi", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(PROJECT_ROOT / "signoff", tmp_path / "signoff")

    result = subprocess.run(
        [sys.executable, str(tmp_path / "doc" / "datasheet.py")],
        cwd=tmp_path, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 1
    assert "missing input file(s)" in result.stderr
    assert "build/signoff/camsi/report.json" in result.stderr
    assert "build/model/tt.json" in result.stderr
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_pending_sentence_names_each_owner():
    assert datasheet.pending_sentence([]) == "signoff/pending holds no open item."
    crossings = datasheet.pending_sentence(["camsi_crossings:spec:wake_lo"])
    assert "rows of crossings/camsi_crossings.toml, which `make crossings` runs outside CI" in crossings
    assert "not built" not in crossings
    both = datasheet.pending_sentence(["camsi:spec:thd_hi", "datasheet"])
    assert "rows of signoff/camsi.toml; and parts of the specification not built yet" in both


def test_layout_caption_names_the_stamped_commit(tmp_path):
    path = tmp_path / "camsi_core_layout.png"
    fields = {"commit": "2e357f8", "cell": "camsi_core", "size": "366.9 x 134.3 um"}
    stamp.save(Image.new("RGB", (40, 20), "white"), path, fields)
    assert datasheet.layout_commit(path, "camsi_core") == "2e357f8"

    stamp.save(Image.new("RGB", (40, 20), "white"), path, {**fields, "commit": "2e357f8-dirty"})
    assert datasheet.layout_commit(path, "camsi_core") == "2e357f8 with uncommitted changes in layout/ or ip/"
    with pytest.raises(datasheet.DatasheetError, match="stamped with cell camsi_core, not camsi_out"):
        datasheet.layout_commit(path, "camsi_out")


def test_layout_picture_without_stamp_fails(tmp_path):
    path = tmp_path / "camsi_core_layout.png"
    Image.new("RGB", (40, 20), "white").save(path)
    with pytest.raises(datasheet.DatasheetError, match="no commit in the stamp, plot it again with make layout"):
        datasheet.layout_commit(path, "camsi_core")
    path.write_text("not a picture")
    with pytest.raises(datasheet.DatasheetError, match="not a readable PNG"):
        datasheet.layout_commit(path, "camsi_core")
