# ==============================================================================
# test_stamp.py    Commit stamp of the layout pictures
# ==============================================================================

import re
import subprocess

import pytest
from PIL import Image, PngImagePlugin

from camsi import stamp

FIELDS = {"commit": "2e357f8", "cell": "camsi_core", "size": "366.9 x 134.3 um"}


def picture():
    return Image.new("RGB", (40, 20), "white")


def text_chunks(fields):
    info = PngImagePlugin.PngInfo()
    for key, value in fields.items():
        info.add_text(key, value)
    return info


def test_stamp_reads_back(tmp_path):
    path = tmp_path / "camsi_core_layout.png"
    stamp.save(picture(), path, {**FIELDS, "commit": "2e357f8-dirty"})
    assert stamp.load(path) == {**FIELDS, "commit": "2e357f8-dirty"}


def test_picture_without_stamp_fails(tmp_path):
    path = tmp_path / "plain.png"
    picture().save(path)
    with pytest.raises(stamp.StampError, match="no commit in the stamp"):
        stamp.load(path)


@pytest.mark.parametrize("key, value", [("commit", "2026-12-25"), ("commit", ""), ("size", "366.9 um")])
def test_garbled_field_fails(tmp_path, key, value):
    path = tmp_path / "garbled.png"
    picture().save(path, pnginfo=text_chunks({**FIELDS, key: value}))
    with pytest.raises(stamp.StampError, match=f"stamp field {key} reads"):
        stamp.load(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "cut.png"
    stamp.save(picture(), path, FIELDS)
    path.write_bytes(path.read_bytes()[:30])
    with pytest.raises(stamp.StampError, match="not a readable PNG"):
        stamp.load(path)


def test_missing_file_and_bad_stamp_are_refused(tmp_path):
    with pytest.raises(stamp.StampError, match="not found"):
        stamp.load(tmp_path / "none.png")
    with pytest.raises(stamp.StampError, match="no size"):
        stamp.save(picture(), tmp_path / "short.png", {"commit": "2e357f8", "cell": "camsi_core"})
    assert not (tmp_path / "short.png").exists()


def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *arguments],
                   cwd=folder, check=True, capture_output=True)


def test_revision_sees_changes_under_the_paths_given(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "core.spice").write_text("* core\n")
    (tmp_path / "notes.md").write_text("notes\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    head, changed = stamp.revision(tmp_path)
    assert re.fullmatch(r"[0-9a-f]{7,40}", head) and not changed

    (tmp_path / "new.txt").write_text("untracked\n")
    assert stamp.revision(tmp_path)[1]
    assert not stamp.revision(tmp_path, untracked=False)[1]

    (tmp_path / "notes.md").write_text("changed\n")
    assert stamp.revision(tmp_path, untracked=False)[1]
    assert not stamp.revision(tmp_path, ["ip"], untracked=False)[1]
    assert stamp.revision(tmp_path, [".", ":!notes.md", ":!new.txt"]) == (head, False)


def test_revision_outside_a_repository_fails(tmp_path):
    with pytest.raises(stamp.StampError, match="cannot read the commit with git"):
        stamp.revision(tmp_path)
