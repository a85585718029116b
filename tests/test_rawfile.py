# ==============================================================================
# test_rawfile.py    ngspice raw files in binary and ASCII form
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from spicelib import SpiceReadException

from camsi import rawfile
from camsi.rawfile import RawFileError

DECK = Path(__file__).resolve().parent / "cases" / "rc_discharge.sp"
TAU  = 1e-6
R1   = 1e3


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, the raw file tests need it")
    folder = tmp_path_factory.mktemp("ngspice")
    run = subprocess.run(
        ["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True, timeout=120
    )
    files = {form: folder / f"rc_{form}.raw" for form in ("binary", "ascii")}
    for path in files.values():
        assert path.is_file(), f"ngspice wrote no {path.name}:\n{run.stdout}\n{run.stderr}"
    return files


def damaged(tmp_path, source, old, new):
    content = source.read_bytes()
    assert old in content
    path = tmp_path / f"damaged_{source.name}"
    path.write_bytes(content.replace(old, new, 1))
    return path


def split_binary(source):
    """Return the header up to and including 'Binary:', the data and the point count."""
    content = source.read_bytes()
    start = content.index(b"\nBinary:\n") + len(b"\nBinary:\n")
    points = int(content.split(b"No. Points:")[1].split(b"\n")[0])
    return content[:start], content[start:], points


# ------------------------------------------------------------------------------
# Files written by ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_rc_discharge_matches_analytic(raw_files, form):
    vectors = rawfile.read(raw_files[form])
    assert list(vectors) == ["time", "v(out)", "i(vsense)"]

    time = vectors["time"]
    assert time.size > 100
    assert time[0] < 1e-9 and time[-1] == pytest.approx(5e-6, rel=1e-9)
    np.testing.assert_allclose(vectors["v(out)"], np.exp(-time / TAU), atol=1e-4)
    np.testing.assert_allclose(vectors["i(vsense)"], np.exp(-time / TAU) / R1, atol=1e-7)


def test_binary_and_ascii_agree(raw_files):
    binary = rawfile.read(raw_files["binary"])
    ascii_ = rawfile.read(raw_files["ascii"])
    for name in binary:
        np.testing.assert_allclose(ascii_[name], binary[name], rtol=1e-13, atol=1e-30)


# ------------------------------------------------------------------------------
# Damaged files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_truncated_file_raises(raw_files, tmp_path, form):
    content = raw_files[form].read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(content[: len(content) * 2 // 3])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(path)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_garbled_header_raises(raw_files, tmp_path, form):
    path = damaged(tmp_path, raw_files[form], b"No. Points:", b"No. P#ints:")
    with pytest.raises(RawFileError, match="cannot parse header line"):
        rawfile.read(path)

    path = damaged(tmp_path, raw_files[form], b"\t1\tv(out)", b"\t7\tv(out)")
    with pytest.raises(RawFileError, match="cannot parse variable 1"):
        rawfile.read(path)


def test_non_numeric_ascii_value_raises(raw_files, tmp_path):
    lines = raw_files["ascii"].read_bytes().split(b"\n")
    start = lines.index(b"Values:") + 20
    number = next(index for index in range(start, len(lines)) if lines[index].startswith(b"\t"))
    lines[number] = lines[number].replace(b"e", b"x")
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"\n".join(lines))
    with pytest.raises(RawFileError, match="non-numeric value"):
        rawfile.read(path)


def test_binary_cut_in_data_raises(raw_files, tmp_path):
    header, data, points = split_binary(raw_files["binary"])
    record = len(data) // points
    path = tmp_path / "cut.raw"
    path.write_bytes(header + data[: 100 * record + 5])
    with pytest.raises(RawFileError, match=f"truncated binary data, 100 of {points} points") as caught:
        rawfile.read(path)
    assert isinstance(caught.value.__cause__, SpiceReadException)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_points_beyond_data_raise(raw_files, tmp_path, form):
    _, _, points = split_binary(raw_files["binary"])
    old = f"No. Points: {points}\n".encode()
    path = damaged(tmp_path, raw_files[form], old, f"No. Points: {points + 50}\n".encode())
    with pytest.raises(RawFileError, match=f"truncated .* data, {points} of {points + 50} points") as caught:
        rawfile.read(path)
    assert isinstance(caught.value.__cause__, SpiceReadException)


@pytest.mark.parametrize(
    "form, message",
    [
        ("binary", "do not start a new plot"),
        ("ascii", "values, 300 for its 100 points were expected"),
    ],
)
def test_points_short_of_data_raise(raw_files, tmp_path, form, message):
    _, _, points = split_binary(raw_files["binary"])
    path = damaged(tmp_path, raw_files[form], f"No. Points: {points}\n".encode(), b"No. Points: 100\n")
    with pytest.raises(RawFileError, match=message):
        rawfile.read(path)


def test_random_bytes_after_header_raise(raw_files, tmp_path):
    header, data, _ = split_binary(raw_files["binary"])
    noise = np.random.default_rng(7).bytes(len(data) * 3 // 2)

    path = tmp_path / "noise.raw"
    path.write_bytes(header + noise)
    with pytest.raises(RawFileError, match="do not start a new plot"):
        rawfile.read(path)

    variables = header[: header.index(b"Binary:")]
    path.write_bytes(variables + noise)
    with pytest.raises(RawFileError, match="expected 'Binary:' or 'Values:'"):
        rawfile.read(path)


def test_text_in_binary_section_raises(raw_files, tmp_path):
    header, _, _ = split_binary(raw_files["binary"])
    text = raw_files["ascii"].read_bytes().split(b"\nValues:\n")[1]
    path = tmp_path / "text.raw"
    path.write_bytes(header + text)
    with pytest.raises(RawFileError, match="do not start a new plot"):
        rawfile.read(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"\n\n")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(path)


# ------------------------------------------------------------------------------
# Files written here
# ------------------------------------------------------------------------------

def test_write_round_trip(tmp_path):
    vectors = {"time": np.array([0.0, 1e-9, 3e-9]), "iout": np.array([1e-6, -2e-6, 3.5e-6])}
    rawfile.write(tmp_path / "round.raw", vectors)
    back = rawfile.read(tmp_path / "round.raw")
    assert list(back) == ["time", "iout"]
    for name in vectors:
        np.testing.assert_array_equal(back[name], vectors[name])


def test_last_plot_is_read(tmp_path):
    rawfile.write(tmp_path / "first.raw", {"time": [0.0, 1.0], "iout": [1.0, 2.0]})
    rawfile.write(tmp_path / "second.raw", {"time": [0.0, 1.0, 2.0], "iout": [5.0, 6.0, 7.0]})
    joined = tmp_path / "joined.raw"
    joined.write_bytes((tmp_path / "first.raw").read_bytes() + (tmp_path / "second.raw").read_bytes())
    np.testing.assert_array_equal(rawfile.read(joined)["iout"], [5.0, 6.0, 7.0])


def test_last_plot_follows_ngspice_plot(raw_files, tmp_path):
    rawfile.write(tmp_path / "short.raw", {"time": [0.0, 1.0], "iout": [1.0, 2.0]})
    short = (tmp_path / "short.raw").read_bytes()
    ascii_ = raw_files["ascii"].read_bytes()
    joined = tmp_path / "joined.raw"

    joined.write_bytes(short + ascii_)
    vectors = rawfile.read(joined)
    assert list(vectors) == ["time", "v(out)", "i(vsense)"]
    np.testing.assert_array_equal(vectors["v(out)"], rawfile.read(raw_files["ascii"])["v(out)"])

    joined.write_bytes(ascii_ + short)
    np.testing.assert_array_equal(rawfile.read(joined)["iout"], [1.0, 2.0])


def test_first_plot_points_beyond_data_raise(tmp_path):
    rawfile.write(tmp_path / "first.raw", {"time": [0.0, 1.0], "iout": [1.0, 2.0]})
    rawfile.write(tmp_path / "second.raw", {"time": [0.0, 1.0, 2.0], "iout": [5.0, 6.0, 7.0]})
    first = (tmp_path / "first.raw").read_bytes().replace(b"No. Points: 2\n", b"No. Points: 4\n")
    joined = tmp_path / "joined.raw"
    joined.write_bytes(first + (tmp_path / "second.raw").read_bytes())
    with pytest.raises(RawFileError, match="after the 4 points of plot 1 do not start a new plot"):
        rawfile.read(joined)


def test_nan_data_raises(tmp_path):
    rawfile.write(tmp_path / "nan.raw", {"time": [0.0, 1.0], "iout": [1.0, np.nan]})
    with pytest.raises(RawFileError, match="nan"):
        rawfile.read(tmp_path / "nan.raw")


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"Flags: real", b"Flags: complex", "complex"),
        (b"Binary:", b"Binery:", "expected 'Binary:' or 'Values:'"),
        (b"No. Variables: 2\n", b"", "No. Variables"),
    ],
)
def test_bad_sections_raise(tmp_path, old, new, message):
    source = tmp_path / "plain.raw"
    rawfile.write(source, {"time": [0.0, 1.0], "iout": [1.0, 2.0]})
    with pytest.raises(RawFileError, match=message):
        rawfile.read(damaged(tmp_path, source, old, new))
