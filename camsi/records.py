# ==============================================================================
# records.py    Readers of run logs, value tables, post commands and the pending list
# ==============================================================================

import csv
import math
import re
import shlex
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path


class RecordError(ValueError):
    pass


NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
# A parameter of a run may carry a SPICE scale, as in cpd=2p.
SCALED = re.compile(rf"(?P<number>{NUMBER.pattern})(?P<scale>meg|[fpnumkg])?", re.IGNORECASE)
SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def log_figure(text, name, source="log"):
    """Return the one value printed as `name = number` in an ngspice log."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise RecordError(f"{source}: no line '{name} = ...'")
    if len(found) > 1:
        raise RecordError(f"{source}: {len(found)} lines '{name} = ...', exactly one was expected")

    words = found[0].split()
    if not words or not NUMBER.fullmatch(words[0]):
        raise RecordError(f"{source}: cannot read a number from '{name} ={found[0]}'")
    value = float(words[0])
    if not math.isfinite(value):
        raise RecordError(f"{source}: {name} is {value}")
    return value


def read_log_figure(path, name):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise RecordError(f"{path}: run log not found") from None
    return log_figure(text, name, str(path))


# ------------------------------------------------------------------------------
# Post commands of a sign-off configuration
# ------------------------------------------------------------------------------

def post_arguments(config, name, script):
    """Parse the post command of bench `name` with the post script's own parser.

    `config` is a loaded sign-off configuration, `script` the imported post
    script, which must offer argument_parser().
    """
    for entry in config.get("bench", []):
        if entry.get("name") != name:
            continue
        words = shlex.split(entry.get("post", ""))
        if len(words) < 2 or Path(words[1]).name != f"{script.__name__}.py":
            raise RecordError(f"bench {name!r} has no post command running {script.__name__}.py")
        return script.argument_parser().parse_args(words[2:])
    raise RecordError(f"the configuration has no bench {name!r}")


# ------------------------------------------------------------------------------
# Value tables (spec/values.csv)
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    row:     str
    where:   str
    value:   float
    unit:    str
    netlist: str
    corner:  str
    params:  dict = field(default_factory=dict)
    note:    str = ""


def parse_where(text):
    """Split 'tt range_hi=0 temp=85, note' into corner, parameters and note."""
    place, _, note = text.partition(",")
    words = place.split()
    if not words or "=" in words[0]:
        raise RecordError(f"where {text!r} does not start with a corner name")

    params = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        if not equals or not name or not SCALED.fullmatch(value):
            raise RecordError(f"where {text!r}: cannot read {word!r} as NAME=NUMBER")
        params[name] = scaled_number(value)
    return words[0], params, note.strip()


def scaled_number(text):
    """Read a number with an optional SPICE scale: '2p' is 2e-12, '85' is 85.

    The scale shifts the decimal digits, so '0.5p' reads as the float of 0.5e-12.
    """
    match = SCALED.fullmatch(text)
    if not match:
        raise RecordError(f"not a number: {text!r}")
    if match["scale"] is None:
        return float(match["number"])
    return float(Decimal(match["number"]).scaleb(SCALES[match["scale"].lower()]))


def read_values(path):
    path = Path(path)
    try:
        handle = path.open(newline="")
    except FileNotFoundError:
        raise RecordError(f"{path}: value table not found") from None

    values = []
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise RecordError(f"{path}: header is {header}, expected {VALUES_HEADER}")
        for number, line in enumerate(reader, start=2):
            if len(line) != len(VALUES_HEADER):
                raise RecordError(f"{path}, line {number}: {len(line)} fields, expected {len(VALUES_HEADER)}")
            row, where, text, unit, netlist = line
            if not NUMBER.fullmatch(text.strip()):
                raise RecordError(f"{path}, line {number}: value {text!r} of row {row} is not a number")
            try:
                corner, params, note = parse_where(where)
            except RecordError as error:
                raise RecordError(f"{path}, line {number}: {error}") from None
            values.append(Value(row, where, float(text), unit, netlist, corner, params, note))

    if not values:
        raise RecordError(f"{path}: value table holds no rows")
    return values


# ------------------------------------------------------------------------------
# Worst value against a limit
# ------------------------------------------------------------------------------

def margins(values, minimum=None, maximum=None):
    """Return each value's distance inside its limits (negative when outside)."""
    if minimum is None and maximum is None:
        raise RecordError("a limit needs a minimum, a maximum or both")
    result = []
    for value in values:
        if not math.isfinite(value):
            raise RecordError(f"value {value} has no margin")
        room = []
        if minimum is not None:
            room.append(value - minimum)
        if maximum is not None:
            room.append(maximum - value)
        result.append(min(room))
    return result


def worst_index(values, minimum=None, maximum=None):
    """Return the index of the value with the least margin to its limits."""
    room = margins(values, minimum, maximum)
    if not room:
        raise RecordError("no values to pick from")
    return min(range(len(room)), key=room.__getitem__)


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

def read_pending(path):
    """Return (key, reason) for every row of a pending list."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: pending list not found") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise RecordError(f"{path}, line {number}: row {parts[0]!r} gives no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows
