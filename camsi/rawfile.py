# ==============================================================================
# rawfile.py    Reader and writer of ngspice raw files
# ==============================================================================

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead, SpiceReadException


class RawFileError(ValueError):
    pass


HEADER_KEYS = (
    "title",
    "date",
    "command",
    "plotname",
    "flags",
    "no. variables",
    "no. points",
    "dimensions",
    "option",
)
NEEDED_KEYS = ("plotname", "flags", "no. variables", "no. points")


@dataclass
class _Plot:
    number: int
    names:  list
    points: int
    form:   str
    held:   int = 0


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def in_run_folder(text):
    """Return the raw file's path, taking a relative one from $SIGNOFF_DIR."""
    path = Path(text)
    if path.is_absolute():
        return path
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError(f"SIGNOFF_DIR is not set, so the relative raw path {text!r} has no folder")
    return Path(folder) / path


def read(path):
    """Return the vectors of the last plot in an ngspice raw file.

    Keys are the vector names of the header in lower case. Binary and ASCII
    files are accepted, real data only.
    """
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: raw file not found") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None

    # spicelib takes a wrong variable index, a short or long data section and
    # trailing junk without complaint, so headers and sizes are checked first.
    layout = _layout(path, content)
    last = layout[-1]

    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
        for plot in raw.plots:
            plot.read_trace_data(plot.get_trace_names())
    except (SpiceReadException, ValueError, KeyError, IndexError) as error:
        if last.held < last.points:
            raise _truncated(path, last, error) from error
        if isinstance(error, ValueError) and last.form == "ASCII":
            raise RawFileError(
                f"{path}: non-numeric value or broken line in the ASCII data ({error})"
            ) from error
        raise RawFileError(f"{path}: spicelib cannot read the file ({error})") from error

    if last.held < last.points:
        raise _truncated(path, last, "the last line has no line end")
    if len(raw.plots) != len(layout):
        raise RawFileError(f"{path}: spicelib found {len(raw.plots)} plots where the headers hold {len(layout)}")

    # RawRead's own accessors give the first plot, so the last is taken from its
    # plot list. Traces are taken from .data because get_wave() returns the
    # magnitude of the time axis.
    plot = raw.plots[-1]
    names = [name.lower() for name in plot.get_trace_names()]
    if names != last.names:
        raise RawFileError(f"{path}: spicelib read vectors {names}, the header lists {last.names}")

    vectors = {}
    for name, key in zip(plot.get_trace_names(), names):
        data = np.asarray(plot.get_trace(name).data)
        if np.iscomplexobj(data):
            raise RawFileError(f"{path}: complex (AC) data is not supported, only real plots")
        if data.size != last.points:
            raise RawFileError(f"{path}: vector {key!r} holds {data.size} of {last.points} points")
        vectors[key] = data.astype(float)

    for name, data in vectors.items():
        bad = np.flatnonzero(~np.isfinite(data))
        if bad.size:
            raise RawFileError(f"{path}: vector {name!r} holds {data[bad[0]]} at point {bad[0]}")
    return vectors


def _truncated(path, plot, detail):
    return RawFileError(
        f"{path}: truncated {plot.form} data, {plot.held} of {plot.points} points ({detail})"
    )


# ------------------------------------------------------------------------------
# Header and size checks
# ------------------------------------------------------------------------------

class _Source:

    def __init__(self, path, content):
        self.path = path
        self.content = content
        self.position = 0

    def at_end(self):
        return self.position >= len(self.content)

    def skip_blank(self):
        while not self.at_end() and self.content[self.position] in b" \t\r\n":
            self.position += 1

    def line(self):
        """Return the next whole line, or None when no terminated line is left."""
        end = self.content.find(b"\n", self.position)
        if end < 0:
            return None
        text = self.content[self.position:end].decode("latin-1").rstrip("\r")
        self.position = end + 1
        return text

    def fail(self, message):
        number = self.content.count(b"\n", 0, self.position)
        raise RawFileError(f"{self.path}, line {number}: {message}")


def _layout(path, content):
    """Check every plot's header and data size, and return the plots."""
    source = _Source(path, content)
    source.skip_blank()
    if source.at_end():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    while not source.at_end():
        if not content.startswith(b"Title:", source.position):
            found = _shown(content[source.position:source.position + 40].decode("latin-1"))
            if not plots:
                raise RawFileError(f"{path}: raw file does not begin with 'Title:', found {found}")
            previous = plots[-1]
            raise RawFileError(
                f"{path}: {len(content) - source.position} bytes after the {previous.points} points "
                f"of plot {previous.number} do not start a new plot, found {found}"
            )

        plot = _header(source, len(plots) + 1)
        if plot.form == "binary":
            _binary_size(source, plot)
        else:
            _ascii_size(source, plot)
        plots.append(plot)
        source.skip_blank()

        if plot.held < plot.points and not source.at_end():
            raise RawFileError(f"{path}: plot {plot.number} holds {plot.held} of its {plot.points} points")
    return plots


def _header(source, number):
    path = source.path

    fields = {}
    while True:
        line = source.line()
        if line is None:
            raise RawFileError(f"{path}: header ends before the 'Variables:' section")
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS + ("variables", "binary", "values"):
            source.fail(f"cannot parse header line {_shown(line)}")
        if key in ("binary", "values"):
            source.fail(f"'{line.strip()}' section comes before the 'Variables:' section")
        if key == "variables":
            if value.strip():
                source.fail(f"cannot parse header line {_shown(line)}")
            break
        fields.setdefault(key, value.strip())

    for key in NEEDED_KEYS:
        if key not in fields:
            raise RawFileError(f"{path}: header has no '{key.title()}:' line")
    count = _header_count(source, fields, "no. variables")
    points = _header_count(source, fields, "no. points")

    flags = fields["flags"].lower().split()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex (AC) data is not supported, only real plots")
    unknown = [flag for flag in flags if flag not in ("real", "padded")]
    if unknown:
        raise RawFileError(f"{path}: unsupported flags {' '.join(unknown)!r}")

    # variables
    names = []
    for index in range(count):
        line = source.line()
        if line is None:
            raise RawFileError(f"{path}: file ends in the 'Variables:' section")
        tokens = line.split()
        if len(tokens) < 3 or tokens[0] != str(index):
            source.fail(f"cannot parse variable {index} of {count} from {_shown(line)}")
        name = tokens[1].lower()
        if name in names:
            source.fail(f"vector {name!r} appears twice")
        names.append(name)

    # data section
    line = source.line()
    if line is None:
        raise RawFileError(f"{path}: header has no 'Binary:' or 'Values:' section")
    section = line.strip().lower()
    if section not in ("binary:", "values:"):
        source.fail(f"expected 'Binary:' or 'Values:' after {count} variables, found {_shown(line)}")
    form = "binary" if section == "binary:" else "ASCII"
    return _Plot(number, names, points, form)


def _header_count(source, fields, key):
    text = fields[key]
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(f"{source.path}: cannot parse '{key.title()}: {text}'") from None
    if value < 1:
        raise RawFileError(f"{source.path}: '{key.title()}' is {value}, at least 1 is needed")
    return value


def _binary_size(source, plot):
    record = 8 * len(plot.names)
    block = source.content[source.position:source.position + record * plot.points]
    plot.held = len(block) // record
    source.position += len(block)


def _ascii_size(source, plot):
    """Count the values up to the next plot, ignoring a cut last line."""
    content = source.content
    end = content.find(b"\nTitle:", source.position)
    end = len(content) if end < 0 else end + 1
    lines = content[source.position:end].split(b"\n")[:-1]
    values = sum(1 for line in lines if line.strip())

    count = len(plot.names)
    if values > count * plot.points:
        source.fail(
            f"ASCII data of plot {plot.number} holds {values} values, "
            f"{count * plot.points} for its {plot.points} points were expected"
        )
    plot.held = values // count
    source.position = end


def _shown(text, limit=40):
    return repr(text if len(text) <= limit else text[:limit] + "...")


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def write(path, vectors, title="camsi", plotname="Transient Analysis"):
    """Write real vectors as a one-plot binary raw file, the first as the scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name], dtype=float) for name in names]
    if not columns:
        raise ValueError("no vectors to write")
    points = columns[0].size
    for name, column in zip(names, columns):
        if column.ndim != 1 or column.size != points or points < 1:
            raise ValueError(f"vector {name!r} must be 1-D with {points} points")
        if not name or any(character.isspace() for character in name):
            raise ValueError(f"vector name {name!r} is empty or holds whitespace")

    lines = [
        f"Title: {title}",
        "Date: -",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "notype"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")

    header = ("\n".join(lines) + "\n").encode("latin-1")
    data = np.column_stack(columns).astype("<f8")
    Path(path).write_bytes(header + data.tobytes())
