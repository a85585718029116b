#!/usr/bin/env python3
# ==============================================================================
# datasheet.py    Datasheet of CAMSI from sign-off and model records
# ==============================================================================

import datetime
import io
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402
import matplotlib.ticker  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

import error_post  # noqa: E402
import thd_post  # noqa: E402
from camsi import held, rawfile, records, spectrum, stamp  # noqa: E402

DOC       = ROOT / "doc"
OUTPUT    = DOC / "datasheet.md"
BUILD     = ROOT / "build"
SIGNOFF   = BUILD / "signoff"
MODEL     = BUILD / "model"
RUNS      = BUILD / "datasheet"
LAYOUT    = DOC / "camsi_core_layout.png"
BLOCKS_PNG = DOC / "camsi_blocks.png"
PENDING   = ROOT / "signoff" / "pending"
TOP_LEVEL = ROOT / "ip" / "camsi.spice"

# Sign-off configurations in the order make check runs them
CONFIGURATIONS = ("camsi_core", "camsi_bias", "camsi_out", "camsi_clk", "camsi_wake",
                  "camsi", "camsi_every_corner", "camsi_schematic")
DRAWN = ("camsi_core", "camsi_bias", "camsi_out", "camsi_clk", "camsi_wake")

# A row of signoff/camsi.toml met at its three corners that fails at a
# crossing outside them, which no configuration of the project takes
FAILS_OUTSIDE = {"thd_hi_stretch": "ss, 3.0 V, 85 C"}

MODEL_FIELDS = ("corner", "bias", "static", "delay", "settling", "droop_rate", "noise_sigma", "notes")
MODEL_UNITS  = {"bias": "A", "static": "of bias", "delay": "s", "settling": "of a step", "droop_rate": "of bias per s",
                "noise_sigma": "A rms", "period": "s", "track": "s"}
LONG_FIELDS  = ("sfdr_db", "thd_dbc", "snr_db", "sinad_db", "enob", "tone_hz", "samples", "seed")

FIGURE_SIZE  = (6.4, 4.0)
FIGURE_DPI   = 100
FIGURE_LIMIT = 64 * 1024
WAKE_WINDOW  = 25e-9
COLOURS      = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}

PINS = [
    ("VDD",   "supply", "3.0 to 3.6 V",       "single supply"),
    ("VSS",   "supply", "0 V",                "ground and substrate"),
    ("IREF",  "input",  "about VDD - 1.2 V",  "25 uA drawn out by the system's reference sink, held at VSS while EN is low"),
    ("IN",    "input",  "0.6 to 0.9 V, set by CAMSI", "photocurrent into the pin, 0 to I"),
    ("OUT",   "output", "0.85 to 1.6 V",      "held current out of the pin, 0 to I"),
    ("CLK",   "input",  "CMOS at VDD, 4 MHz", "high tracks, low holds"),
    ("EN",    "input",  "CMOS at VDD",        "low powers down, high wakes"),
    ("RANGE", "input",  "CMOS at VDD",        "low sets I = 25 uA, high sets I = 100 uA"),
]

BLOCKS = [
    ("camsi_core", "memory pair M1/M3, double-width M5, PMOS mirror M6/M7, switches and dummies, input and sink legs, "
                   "memory-gate follower and input booster"),
    ("camsi_bias", "reference mirror, the bias voltages of each range and the booster's replica"),
    ("camsi_clk",  "non-overlapping switch clock driver, gated by EN"),
    ("camsi_out",  "regulated-cascode output stage"),
    ("camsi_wake", "enable and range control buffers, wake network"),
]


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def relative(path):
    path = Path(path)
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def needed_files():
    files = [PENDING, TOP_LEVEL, LAYOUT, BLOCKS_PNG, MODEL / "long.json"]
    for name in CONFIGURATIONS:
        files += [
            ROOT / "signoff" / f"{name}.toml",
            SIGNOFF / name / "report.json",
            SIGNOFF / name / "spec" / "values.csv",
        ]
    return files


def check_inputs(corners):
    wanted = needed_files() + [MODEL / f"{corner}.json" for corner in corners]
    missing = [relative(path) for path in wanted if not path.is_file()]
    if missing:
        raise DatasheetError("missing input file(s): " + ", ".join(missing))


def load_config(path):
    """Return a sign-off configuration with its included files merged in."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{relative(path)}: configuration not found")
    try:
        with path.open("rb") as handle:
            config = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{relative(path)}: {error}") from None

    include = config.pop("include", None)
    if include is None:
        return config
    merged = load_config(ROOT / include)
    for key, value in config.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = {**merged[key], **value}
        else:
            merged[key] = value
    return merged


def load_json(path):
    try:
        with Path(path).open() as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise DatasheetError(f"{relative(path)}: not found") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{relative(path)}: not valid JSON ({error})") from None


def file_date(path):
    seconds = Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d")


def layout_commit(path, cell):
    """Return the commit stamped into a layout picture by layout/plot.py."""
    try:
        fields = stamp.load(path)
    except stamp.StampError as error:
        raise DatasheetError(f"{relative(path)}: {error}, plot it again with make layout") from None
    if fields["cell"] != cell:
        raise DatasheetError(f"{relative(path)}: stamped with cell {fields['cell']}, not {cell}")
    head, dirty, _ = fields["commit"].partition("-dirty")
    return f"{head} with uncommitted changes in layout/ or ip/" if dirty else head


def commit():
    # make layout plots the layout pictures again in the same run, so they
    # count as outputs like the datasheet's own figures
    exclude = [":!doc/datasheet.md", ":!doc/datasheet_*.png", ":!doc/*_layout.png", ":!doc/camsi_blocks.png"]
    try:
        head, changed = stamp.revision(ROOT, [".", *exclude])
    except stamp.StampError as error:
        raise DatasheetError(str(error)) from None
    return f"{head} with uncommitted changes" if changed else head


def post_arguments(config, name, script):
    """Parse the post command of a bench with the post script's own parser."""
    try:
        return records.post_arguments(config, name, script)
    except records.RecordError as error:
        raise DatasheetError(str(error)) from None


def run_folder(base, corner, params=None):
    """Return the one run folder of a corner and its parameters.

    signoff run names folders tt_range_hi_1, signoff sim tt_range_hi_1.0.
    """
    names = [corner]
    for key, value in (params or {}).items():
        texts = {f"{value:g}", f"{float(value)!r}"}
        names = [f"{name}_{key}_{text}" for name in names for text in texts]
    found = [Path(base) / name for name in names if (Path(base) / name).is_dir()]
    if len(found) != 1:
        raise DatasheetError(f"{relative(base)}: {len(found)} run folders match {names}, exactly one was expected")
    return found[0]


def read_raw(path, vectors):
    try:
        data = rawfile.read(path)
    except rawfile.RawFileError as error:
        raise DatasheetError(str(error)) from None
    for name in vectors:
        if name not in data:
            raise DatasheetError(f"{relative(path)}: no vector {name!r}, only {', '.join(data)}")
    return data


def log_figure(folder, name):
    try:
        return records.read_log_figure(Path(folder) / "run.log", name)
    except records.RecordError as error:
        raise DatasheetError(str(error)) from None


def agree(value, reference, tolerance, what):
    if abs(value - reference) > tolerance:
        raise DatasheetError(f"{what}: {value:.6g} here, {reference:.6g} in the sign-off values")


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

def number(value, digits=3):
    """Round to `digits` significant digits, keeping one decimal from 100 up."""
    if value is None or not math.isfinite(value):
        raise DatasheetError(f"cannot print {value} as a figure")
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - magnitude)
    if magnitude >= digits - 1 and value != round(value):
        decimals = 1
    return f"{value:.{decimals}f}"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(header, widths)) + " |"]
    lines.append("|" + "|".join("-" * (width + 2) for width in widths) + "|")
    for row in rows:
        lines.append("| " + " | ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) + " |")
    return "\n".join(lines)


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within {high:g} {unit}".strip()
        return f"{low:g} to {high:g} {unit}".strip()
    if high is not None:
        return f"at most {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    raise DatasheetError(f"row {spec['name']} has no limit")


def place_text(corner, params, note=""):
    words = [corner]
    if "range_hi" in params:
        words.append("high range" if params["range_hi"] else "low range")
    if "temp" in params:
        words.append(f"{params['temp']:g} C")
    if "cpd" in params:
        words.append(f"{params['cpd'] * 1e12:g} pF photodiode")
    for key, value in params.items():
        if key not in ("range_hi", "temp", "cpd"):
            words.append(f"{key} {value:g}")
    if note:
        words.append(note)
    return ", ".join(words)


def save_figure(figure, name):
    """Save a figure as a small palette PNG in doc/ and return its file name."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=FIGURE_DPI, metadata={"Software": None})
    plt.close(figure)
    buffer.seek(0)

    # A 64-colour palette keeps the line plots well under the size budget.
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    path = DOC / f"datasheet_{name}.png"
    image.save(path, format="PNG", optimize=True)
    if path.stat().st_size > FIGURE_LIMIT:
        raise DatasheetError(f"{relative(path)} is {path.stat().st_size // 1024} kB, above {FIGURE_LIMIT // 1024} kB")
    return path.name


def new_figure(rows=1, heights=None):
    figure, axes = plt.subplots(
        rows, 1, figsize=FIGURE_SIZE, sharex=rows > 1,
        gridspec_kw={"height_ratios": heights} if heights else None,
    )
    return figure, axes


# ------------------------------------------------------------------------------
# Sign-off records
# ------------------------------------------------------------------------------

class SignoffRun:

    def __init__(self, name):
        self.name = name
        self.config = load_config(ROOT / "signoff" / f"{name}.toml")
        self.folder = SIGNOFF / name
        self.report = load_json(self.folder / "report.json")
        for key in ("verdict", "figures", "checks"):
            if key not in self.report:
                raise DatasheetError(f"{relative(self.folder / 'report.json')}: no {key!r} section")
        if "spec" not in self.report["checks"]:
            raise DatasheetError(f"{relative(self.folder / 'report.json')}: no spec check")
        try:
            self.values = records.read_values(self.folder / "spec" / "values.csv")
        except records.RecordError as error:
            raise DatasheetError(str(error)) from None
        self.date = file_date(self.folder / "report.json")
        self.tag = self._tag()

    def _tag(self):
        """extracted when the configuration simulates a cell from its layout.

        The netlist column of values.csv reads schematic even where camsi_core
        is simulated from its extracted layout, so the configuration decides.
        """
        if self.config.get("library", {}).get("layout"):
            return "extracted"
        if any(cell.get("layout") for cell in self.config.get("cell", [])):
            return "extracted"
        return "schematic"

    def row_tag(self, spec):
        return "model" if spec["figure"].split(".")[0] == "model" else self.tag

    def items(self):
        return {item["name"]: item for item in self.report["checks"]["spec"].get("items", [])}

    def rows(self):
        """Return one line of the electrical characteristics for every row."""
        items = self.items()
        lines = []
        for spec in self.config.get("spec", []):
            name = spec["name"]
            found = [value for value in self.values if value.row == name]
            item = items.get(name)
            status_word = "stretch, " if spec.get("stretch") else ""

            if not found:
                if item is None or item.get("status") != "fail" or "pending" not in item:
                    raise DatasheetError(
                        f"{self.name}: row {name} has no value in spec/values.csv and report.json does not list it as pending"
                    )
                lines.append({
                    "name": name, "spec": spec, "limit": limit_text(spec), "worst": "not measured",
                    "where": "", "tag": self.row_tag(spec), "status": status_word + "open, see section 8",
                })
                continue

            index = records.worst_index([value.value for value in found], spec.get("min"), spec.get("max"))
            worst = found[index]
            reported = self.report["figures"].get(f"spec.{name}")
            if reported is None:
                raise DatasheetError(f"{self.name}: report.json has no figure spec.{name}")
            agree(worst.value, reported, 1e-9 * max(1.0, abs(reported)), f"{self.name}: worst of row {name}")

            met = records.margins([worst.value], spec.get("min"), spec.get("max"))[0] >= 0
            if item is not None and (item.get("status") == "pass") != met:
                raise DatasheetError(f"{self.name}: row {name} reads {item.get('status')} in report.json against its limit")
            verdict = "met" if met else "not met"
            if met and self.name == "camsi" and name in FAILS_OUTSIDE:
                verdict = f"met at the three corners, fails at {FAILS_OUTSIDE[name]}"
            lines.append({
                "name": name, "spec": spec, "limit": limit_text(spec),
                "worst": f"{number(worst.value)} {spec.get('unit', '')}".strip(),
                "where": place_text(worst.corner, worst.params, worst.note),
                "tag": self.row_tag(spec), "status": status_word + verdict,
            })
        return lines

    def value(self, row, corner, **params):
        found = [
            value for value in self.values
            if value.row == row and value.corner == corner
            and all(value.params.get(key) == float(level) for key, level in params.items())
        ]
        if len(found) != 1:
            raise DatasheetError(f"{self.name}: {len(found)} values of row {row} at {corner} {params}, exactly one was expected")
        return found[0].value

    def verdict(self):
        checks = self.report["checks"]
        counts = {}
        for check in checks.values():
            counts[check.get("status", "?")] = counts.get(check.get("status", "?"), 0) + 1
        summary = ", ".join(f"{count} {status}" for status, count in sorted(counts.items()))
        return f"SIGNOFF {self.report['verdict']}", summary


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

def load_model(corner):
    path = MODEL / f"{corner}.json"
    data = load_json(path)
    missing = [field for field in MODEL_FIELDS if field not in data]
    if missing:
        raise DatasheetError(f"{relative(path)}: no field(s) {', '.join(missing)}")
    if data["corner"] != corner:
        raise DatasheetError(f"{relative(path)}: holds corner {data['corner']!r}")
    return data


def load_long(corners):
    path = MODEL / "long.json"
    data = load_json(path)
    if isinstance(data, list):
        data = {entry.get("corner"): entry for entry in data}
    result = {}
    for corner in corners:
        if corner not in data:
            raise DatasheetError(f"{relative(path)}: no record of corner {corner}")
        missing = [field for field in LONG_FIELDS if field not in data[corner]]
        if missing:
            raise DatasheetError(f"{relative(path)}: corner {corner} has no field(s) {', '.join(missing)}")
        result[corner] = data[corner]
    return result


def flatten(name, value):
    """Return (label, number) pairs of a model field, in its stored units."""
    if isinstance(value, bool) or value is None:
        raise DatasheetError(f"model field {name} holds {value!r}")
    if isinstance(value, (int, float)):
        return [(name, float(value))]
    if isinstance(value, dict):
        pairs = []
        for key, inner in value.items():
            pairs += flatten(f"{name}.{key}", inner)
        return pairs
    if isinstance(value, list):
        pairs = []
        for index, inner in enumerate(value):
            label = f"{name}.e{index}" if name == "static" else f"{name}[{index}]"
            pairs += flatten(label, inner)
        return pairs
    raise DatasheetError(f"model field {name} holds {type(value).__name__}, not numbers")


def model_table(models, corners):
    columns = {}
    for corner in corners:
        pairs = []
        for field, value in models[corner].items():
            if field not in ("corner", "notes"):
                pairs += flatten(field, value)
        columns[corner] = dict(pairs)

    labels = list(columns[corners[0]])
    for corner in corners[1:]:
        if list(columns[corner]) != labels:
            raise DatasheetError(f"build/model/{corner}.json has other fields than build/model/{corners[0]}.json")

    rows = []
    for label in labels:
        field = label.split(".")[0].split("[")[0]
        unit = MODEL_UNITS.get(field, "")
        rows.append([f"`{label}`", unit] + [f"{columns[corner][label]:.4g}" for corner in corners])
    return rows


def model_notes(models, corners):
    """Return the text notes of the fit, each once, and the noise terms of each corner."""
    found = []
    for corner in corners:
        notes = models[corner]["notes"]
        missing = [key for key in ("track_noise", "track_noise_low_range", "ktc_noise", "noise_bandwidth")
                   if key not in notes]
        if not isinstance(notes, dict) or missing:
            raise DatasheetError(f"build/model/{corner}.json: notes lack the noise terms {', '.join(missing)}")
        texts = [f"{key}: {value}" for key, value in notes.items() if isinstance(value, str)]
        texts.append(
            f"noise terms at {corner}: {1e9 * notes['track_noise']:.1f} nA rms from .noise to "
            f"{notes['noise_bandwidth'] / 1e6:.1f} MHz and {1e9 * notes['ktc_noise']:.1f} nA rms of kT/C on G3 and G5; "
            f"in the low range, with the input booster running, {1e9 * notes['track_noise_low_range']:.1f} nA rms "
            f"from .noise to the same band"
        )
        for text in texts:
            if text not in found:
                found.append(text)
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure_held_error(camsi, corners):
    arguments = post_arguments(camsi.config, "error", error_post)
    base = camsi.folder / "spec" / "error"
    figure, axis = new_figure()

    for corner in corners:
        for range_hi, style in ((1, "-"), (0, "--")):
            folder = run_folder(base, corner, {"range_hi": range_hi})
            vectors = read_raw(folder / arguments.raw, (arguments.output, arguments.input, arguments.scale))
            try:
                outputs, inputs, scale = error_post.level_means(vectors, arguments)
            except ValueError as error:
                raise DatasheetError(f"{relative(folder)}: {error}") from None
            errors = held.errors_pct(outputs, inputs, scale)

            signed = float(errors[np.argmax(np.abs(errors))])
            agree(signed, camsi.value("held_error", corner, range_hi=range_hi), 1e-4,
                  f"{relative(folder)}: worst held error")

            label = f"{corner}, {'100' if range_hi else '25'} uA"
            axis.plot(100 * inputs / scale, errors, style, marker="o", markersize=3,
                      color=COLOURS.get(corner), label=label)

    spec = next(spec for spec in camsi.config["spec"] if spec["name"] == "held_error")
    for bound in (spec.get("min"), spec.get("max")):
        if bound is not None:
            axis.axhline(bound, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("input level (% of I)")
    axis.set_ylabel("held error (% of I)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower center")
    figure.tight_layout()
    return save_figure(figure, "held_error")


def figure_thd(camsi):
    arguments = post_arguments(camsi.config, "thd", thd_post)
    folder = run_folder(camsi.folder / "spec" / "thd", "tt", {"range_hi": 1})
    name = arguments.signal.lower()
    vectors = read_raw(folder / arguments.raw, ("time", name))
    try:
        ends = held.hold_ends(arguments.first_end, arguments.period, arguments.samples)
        samples = held.window_means(vectors["time"], vectors[name], ends, arguments.window)
        result = spectrum.distortion(samples, arguments.cycles, arguments.harmonics)
    except ValueError as error:
        raise DatasheetError(f"{relative(folder)}: {error}") from None
    agree(result.thd_dbc, camsi.value("thd_hi", "tt", range_hi=1), 0.006, f"{relative(folder)}: THD")

    amplitudes = spectrum.amplitudes(samples)
    with np.errstate(divide="ignore"):
        levels = 20 * np.log10(np.maximum(amplitudes, 1e-30) / result.fundamental)
    rate = 1 / arguments.period
    frequencies = np.arange(amplitudes.size) * rate / samples.size / 1e3
    floor = min(-120.0, float(np.min(levels[1:])) - 10)

    figure, axis = new_figure()
    axis.vlines(frequencies[1:], floor, levels[1:], color="tab:blue", linewidth=1.2)
    axis.plot(frequencies[1:], levels[1:], "o", color="tab:blue", markersize=2.5)
    for order, index in result.bins.items():
        axis.annotate(f"H{order}", (frequencies[index], levels[index]), textcoords="offset points",
                      xytext=(0, 5), ha="center", fontsize=7, color="tab:red")
        axis.plot(frequencies[index], levels[index], "s", color="tab:red", markersize=3.5, fillstyle="none")
    axis.set_ylim(floor, 10)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.grid(alpha=0.3)
    axis.text(0.98, 0.95, f"THD {result.thd_dbc:.1f} dBc, SFDR {result.sfdr_db:.1f} dB",
              transform=axis.transAxes, ha="right", va="top", fontsize=8)
    figure.tight_layout()

    tone = arguments.cycles * rate / arguments.samples
    return save_figure(figure, "thd_spectrum"), result, tone, arguments.samples


def figure_offset(camsi):
    spec = next(spec for spec in camsi.config["spec"] if spec["name"] == "offset_sigma_lo")
    corner = camsi.config["corner"][0]["name"]
    base = camsi.folder / "spec" / "offset"
    stem = f"{corner}_" + "_".join(f"{key}_{value:g}" for key, value in spec["at"].items()) + "_sample_"
    folders = sorted(base.glob(stem + "*"), key=lambda path: int(path.name[len(stem):]))
    if len(folders) != spec["samples"]:
        raise DatasheetError(f"{relative(base)}: {len(folders)} folders {stem}N, {spec['samples']} were expected")

    offsets = np.array([log_figure(folder, spec["figure"].split(".")[1]) for folder in folders])
    sigma = float(np.std(offsets, ddof=1))
    agree(sigma, camsi.value("offset_sigma_lo", corner, **spec["at"]), 1e-6, f"{relative(base)}: offset sigma")

    figure, axis = new_figure()
    edges = np.linspace(-3.5, 3.5, 29) * max(sigma, 1e-3)
    axis.hist(offsets, bins=edges, color="tab:blue", edgecolor="white")
    for multiple in (-1, 1):
        axis.axvline(np.mean(offsets) + multiple * sigma, color="tab:red", linestyle="--", linewidth=0.9)
    axis.set_xlabel("held offset (% of I)")
    axis.set_ylabel("samples")
    axis.text(0.98, 0.95, f"{offsets.size} samples, mean {np.mean(offsets):.3f}%, sigma {sigma:.3f}%",
              transform=axis.transAxes, ha="right", va="top", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    return save_figure(figure, "offset"), sigma, offsets.size, place_text(corner, spec["at"])


def figure_powerdown(corners, temperatures):
    base = RUNS / "pd" / "spec" / "pd"
    figure, axis = new_figure()
    currents = {}
    for corner in corners:
        values = [log_figure(run_folder(base, corner, {"temp": temp}), "idd_na") for temp in temperatures]
        if min(values) <= 0:
            raise DatasheetError(f"{relative(base)}: power-down current at {corner} is not positive")
        currents[corner] = values
        axis.semilogy(temperatures, values, "o-", color=COLOURS.get(corner), label=corner)

    ticks = [value for value in (0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1000)
             if min(map(min, currents.values())) / 2 <= value <= 2 * max(map(max, currents.values()))]
    axis.set_yticks(ticks)
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xticks(temperatures)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("supply current with EN low (nA)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    return save_figure(figure, "powerdown"), currents


def figure_acquisition():
    folder = run_folder(RUNS / "acq" / "spec" / "acq", "slow_cold", {"range_hi": 0})
    vectors = read_raw(folder / "acq.raw", ("time", "iout", "iin", "clk", "scale"))
    figures = {name: log_figure(folder, name) for name in ("acq_up_ns", "acq_down_ns", "acq_ns")}

    time = vectors["time"]
    scale = vectors["scale"][0]
    phases = held.high_phases(time, vectors["clk"], 0.5 * np.max(vectors["clk"]))
    tracks = [(start, end) for start, end in phases if end - start > 1e-6]
    if len(tracks) != 2:
        raise DatasheetError(f"{relative(folder)}: {len(tracks)} long tracks in the clock, 2 were expected")
    finals = [held.window_means(time, vectors["iout"], [end], 50e-9)[0] for _, end in tracks]

    first = tracks[0][0] - 0.25e-6
    shown = time >= first
    microseconds = 1e6 * time[shown]
    figure, (upper, lower) = new_figure(2, [2, 1])
    upper.plot(microseconds, 1e6 * vectors["iin"][shown], color="grey", linewidth=0.9, label="IN")
    upper.plot(microseconds, 1e6 * vectors["iout"][shown], color="tab:blue", linewidth=1.0, label="OUT")
    for start, end in phases:
        if end > first:
            upper.axvspan(1e6 * max(start, first), 1e6 * end, color="tab:orange", alpha=0.12, linewidth=0)
    upper.set_ylabel("current (uA)")
    upper.legend(fontsize=8, loc="center right")
    upper.grid(alpha=0.3)

    for (start, end), final, key in zip(tracks, finals, ("acq_up_ns", "acq_down_ns")):
        inside = (time >= start) & (time <= end)
        lower.plot(1e6 * time[inside], 100 * (vectors["iout"][inside] - final) / scale, color="tab:blue", linewidth=1.0)
        lower.axvline(1e6 * start + 1e-3 * figures[key], color="tab:red", linestyle="--", linewidth=0.8)
    for bound in (-0.1, 0.1):
        lower.axhline(bound, color="grey", linestyle=":", linewidth=0.8)
    lower.set_ylim(-1, 1)
    lower.set_ylabel("from final (% of I)")
    lower.set_xlabel("time (us)")
    lower.set_xlim(microseconds[0], microseconds[-1])
    lower.grid(alpha=0.3)
    figure.tight_layout()
    return save_figure(figure, "acquisition"), figures


def figure_wake():
    folder = run_folder(RUNS / "wake" / "spec" / "wake", "slow_cold", {"range_hi": 0})
    vectors = read_raw(folder / "wake.raw", ("time", "iout", "en", "clk", "scale"))
    wake_ns = log_figure(folder, "wake_ns")

    time = vectors["time"]
    scale = vectors["scale"][0]
    enable = held.crossings(time, vectors["en"], 0.5 * np.max(vectors["en"]))
    clock = held.crossings(time, vectors["clk"], 0.5 * np.max(vectors["clk"]))
    clock_falls = [moment for moment, rising in clock if not rising]
    hold_ends = np.array([moment for moment, rising in clock if rising])
    rises = [moment for moment, rising in enable if rising]
    falls = [moment for moment, rising in enable if not rising]
    if not rises:
        raise DatasheetError(f"{relative(folder)}: EN never rises")

    figure, (upper, lower) = new_figure(2, [1, 1])
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.85, len(rises)))
    for rise, colour in zip(rises, colours):
        stop = min([fall for fall in falls if fall > rise] + [time[-1]])
        settled = held.window_means(time, vectors["iout"], [stop - 250e-9], 1e-6)[0]
        before = [fall for fall in clock_falls if fall <= rise]
        if not before:
            raise DatasheetError(f"{relative(folder)}: no CLK fall before EN rises at {1e6 * rise:.3f} us")
        shown = (time >= rise - 0.1e-6) & (time <= min(rise + 1.5e-6, stop))
        label = f"EN {1e9 * (rise - before[-1]):.0f} ns after a CLK fall"
        upper.plot(1e9 * (time[shown] - rise), 1e6 * vectors["iout"][shown], color=colour, linewidth=0.8, label=label)

        ends = hold_ends[(hold_ends > rise) & (hold_ends <= min(rise + 1.5e-6, stop))]
        samples = held.window_means(time, vectors["iout"], ends, WAKE_WINDOW)
        lower.plot(1e9 * (ends - rise), 100 * (samples - settled) / scale, "o-", color=colour, linewidth=0.9, markersize=3)

    upper.set_ylim(-0.5e6 * scale, 1.5e6 * scale)
    upper.set_ylabel("OUT (uA)")
    upper.legend(fontsize=6.5, loc="lower right", ncol=2)
    upper.grid(alpha=0.3)
    for axis in (upper, lower):
        axis.axvline(wake_ns, color="tab:red", linestyle="--", linewidth=0.8)
    for bound in (-1, 1):
        lower.axhline(bound, color="grey", linestyle=":", linewidth=0.8)
    lower.set_ylim(-5, 5)
    lower.set_ylabel("held sample from\nsettled (% of I)")
    lower.set_xlabel("time from EN rising (ns)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    return save_figure(figure, "wake"), wake_ns


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def check_pins():
    for line in TOP_LEVEL.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "camsi":
            if words[2:] != [pin for pin, *_ in PINS]:
                raise DatasheetError(f"{relative(TOP_LEVEL)}: camsi has pins {words[2:]}, the pin table lists {[pin for pin, *_ in PINS]}")
            return
    raise DatasheetError(f"{relative(TOP_LEVEL)}: no .subckt camsi line")


def pending_sentence(keys):
    """Say whose the open items of signoff/pending are: rows of a configuration, or unbuilt parts."""
    if not keys:
        return "signoff/pending holds no open item."
    owners = []
    for config in sorted({key.split(":")[0] for key in keys if ":" in key}):
        if config == "camsi_crossings":
            owners.append(f"rows of crossings/{config}.toml, which `make crossings` runs outside CI")
        else:
            owners.append(f"rows of signoff/{config}.toml")
    if any(":" not in key for key in keys):
        owners.append("parts of the specification not built yet")
    listed = owners[0] if len(owners) == 1 else "; ".join(owners[:-1]) + "; and " + owners[-1]
    return f"The open items of signoff/pending are {listed}. They read as follows."


def write(runs, corners):
    camsi = runs["camsi"]
    head = commit()
    layout_head = layout_commit(LAYOUT, "camsi_core")
    pending = records.read_pending(PENDING)
    models = {corner: load_model(corner) for corner in corners}
    long_records = load_long(corners)
    check_pins()

    # figures
    held_png = figure_held_error(camsi, corners)
    thd_png, thd, tone, record = figure_thd(camsi)
    offset_png, sigma, sample_count, offset_place = figure_offset(camsi)
    temperatures = [-40, 27, 85]
    pd_png, currents = figure_powerdown(corners, temperatures)
    acq_png, acq = figure_acquisition()
    wake_png, wake_ns = figure_wake()

    check_run = f"sign-off run `make check` of {camsi.date}"
    model_date = file_date(MODEL / f"{corners[0]}.json")
    long_date = file_date(MODEL / "long.json")
    corner_specs = {corner["name"]: corner for corner in camsi.config["corner"]}
    vdds = [corner["vdd"] for corner in camsi.config["corner"]]
    temps = [corner["temp"] for corner in camsi.config["corner"]]
    period = post_arguments(camsi.config, "thd", thd_post).period

    text = []
    add = text.append

    add("<!-- Generated by doc/datasheet.py (make datasheet); do not edit by hand. -->")
    add("")
    add("# CAMSI switched-current track-and-hold")
    add("")
    add(f"Datasheet generated at commit {head} from the {check_run}, the model of "
        f"`make model` of {model_date} and the long records of `make long` of {long_date}. "
        "Every figure is tagged with its source: model, schematic, or extracted "
        "(all five blocks from their extracted layouts, the wiring between them estimated).")
    add("")

    # 1 Description
    add("## 1 Description")
    add("")
    add("CAMSI is a switched-current track-and-hold on IHP SG13G2 for the monitor photodiode of a "
        "burst-mode laser transmitter. It tracks the photocurrent while CLK is high and holds it while "
        "CLK is low, so the power-control loop can read a held current between bursts. It runs on one "
        "supply and has two full-scale ranges, selected by RANGE.")
    add("")
    add("The core is the clock-feedthrough cancellation cell of the thesis Clock-Feedthrough "
        "Cancellation Technique for Current-Mode T/H Circuits (section 3.2.4). Identical switches load "
        "the memory pair M1/M3 and a double-width M5, and the PMOS mirror M6/M7 subtracts their "
        "currents, so the first-order part of the injected charge cancels in the held output. The "
        "photodiode enters at the source of M1's cascode, which keeps its capacitance off the memory gate. "
        "The input legs and M1's cascode meet at a node H. In the low range an NMOS source follower drives "
        "the memory gate G1 from H, so the charge that G3 and G5 share with G1 at each track start returns "
        "through the follower and not through the input loop. A common-source booster drives the gate "
        "of M1's cascode from IN in the low range, which moves the photodiode's pole out by its gain, and "
        "its replica sets the cascodes' gate so that M3's drain follows IN. In the high range the booster "
        "is off and H joins G1.")
    add("")
    add("The circuit is built from the following blocks, one SPICE subcircuit each in ip/.")
    add("")
    add(table(["Block", "Contents"], [[f"`{name}`", about] for name, about in BLOCKS]))
    add("")

    # 2 Pins
    add("## 2 Pins")
    add("")
    add("The top cell camsi has the following pins, in the order of its subcircuit line.")
    add("")
    add(table(["Pin", "Direction", "Level", "Function"], [list(pin) for pin in PINS]))
    add("")
    add("I is the full-scale current of the selected range. IN is held by CAMSI: the booster sets it "
        "near 0.6 to 0.8 V in the low range, and it sits near 0.7 to 0.9 V in the high range. The OUT "
        "range is the compliance of the sink stack below OUT and of the regulated-cascode pass device "
        "above it.")
    add("")
    add("RANGE is set while EN is low. A change of RANGE while EN is high joins or parts the idle input "
        "and sink units' gates from the bias lines VBP and VBN, and no bench covers the recovery from it.")
    add("")

    # 3 Operating conditions
    add("## 3 Operating conditions")
    add("")
    add("CAMSI is specified over the following conditions.")
    add("")
    add(table(["Parameter", "Min", "Typ", "Max", "Unit"], [
        ["Supply voltage VDD", number(min(vdds), 2), number(corner_specs["tt"]["vdd"], 2), number(max(vdds), 2), "V"],
        ["Temperature", f"{min(temps):g}", f"{corner_specs['tt']['temp']:g}", f"{max(temps):g}", "C"],
        ["Clock frequency (CLK)", "", number(1e-6 / period, 2), "", "MHz"],
        ["Full scale I, RANGE low", "", "25", "", "uA"],
        ["Full scale I, RANGE high", "", "100", "", "uA"],
        ["Reference current (IREF)", "", "25", "", "uA"],
    ]))
    add("")
    add("The specification holds the THD and held-error rows at every crossing of the supply and temperature "
        "ends with tt, ss and ff transistors, and the other rows at the conditions that each states. The worst "
        "figures in section 4 are taken over the three corners below.")
    add("")
    corner_rows = []
    for corner in camsi.config["corner"]:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        corner_rows.append([corner["name"], corner["process"], number(corner["vdd"], 2), f"{corner['temp']:g}", passives])
    add(table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"], corner_rows))
    add("")

    # 4 Electrical characteristics
    add("## 4 Electrical characteristics")
    add("")
    add("The table below holds every row of the specification with its worst figure over the corners "
        "and the condition where it occurs. Rows marked stretch are goals beyond the specification and "
        "gate nothing. Figures tagged extracted come from signoff/camsi.toml (all five blocks extracted) "
        "or from signoff/camsi_core.toml (the core alone, extracted), and those "
        "tagged schematic from signoff/camsi_schematic.toml. Percentages are of the range's full scale I. "
        f"Every figure comes from the {check_run}.")
    add("")
    characteristic_rows = []
    for name in ("camsi", "camsi_core", "camsi_schematic"):
        for line in runs[name].rows():
            characteristic_rows.append([
                f"`{line['name']}`", line["spec"].get("about", ""), line["limit"], line["worst"],
                line["where"], line["tag"], line["status"],
            ])
    add(table(["Row", "Parameter", "Limit", "Worst", "Where", "Tag", "Status"], characteristic_rows))
    add("")
    add(f"The held offset is the sigma of {sample_count} fixed-seed mismatch samples at {offset_place}, untrimmed.")
    add("")

    # 4.1 Rows of CAMSI's own
    every = runs["camsi_every_corner"]
    add("### 4.1 Track loop and clock at five corners")
    add("")
    add("The rows below are CAMSI's own, beyond the specification, from signoff/camsi_every_corner.toml "
        "(all five blocks extracted). cpd is the photodiode's capacitance. They "
        "hold at the corners below, the specification's three and the two crossings at 85 C and 3.0 V, "
        "unless a row names fewer. Rows marked stretch are design targets and gate nothing; rows not met "
        f"stand in signoff/pending (section 8). Every figure comes from the {check_run}.")
    add("")
    every_corners = []
    for corner in every.config["corner"]:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        every_corners.append([corner["name"], corner["process"], number(corner["vdd"], 2), f"{corner['temp']:g}", passives])
    add(table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Passives"], every_corners))
    add("")
    add(table(["Row", "Parameter", "Limit", "Worst", "Where", "Tag", "Status"], [
        [f"`{line['name']}`", line["spec"].get("about", ""), line["limit"], line["worst"],
         line["where"], line["tag"], line["status"]]
        for line in every.rows()
    ]))
    add("")

    # 4.2 Rows on one block
    add("### 4.2 Blocks alone")
    add("")
    add("Each drawn block other than the core is signed off on its own by a configuration of its own, "
        "extracted, with one row on the block alone at the specification's three corners. The bench feeds "
        "the block from real sources and loads it with the gates and wiring it drives in the whole circuit. "
        f"Every figure comes from the {check_run}.")
    add("")
    add(table(["Block", "Row", "Parameter", "Limit", "Worst", "Where", "Status"], [
        [f"`{name}`", f"`{line['name']}`", line["spec"].get("about", ""), line["limit"], line["worst"],
         line["where"], line["status"]]
        for name in DRAWN[1:] for line in runs[name].rows()
    ]))
    add("")

    # 5 Model
    add("## 5 Model")
    add("")
    add("The Python model of CAMSI holds a static error polynomial, a level-dependent delay, settling, "
        f"droop and noise, fitted at each corner by `make model` of {model_date}. Its parameters are "
        "listed below as stored in build/model/CORNER.json. The static error terms e0 to e3 are fractions of "
        "the bias, and the delay is a polynomial in the level with coefficients in s. Fields without a unit "
        "are in the units of camsi.model.Parameters.")
    add("")
    add(table(["Parameter (model)", "Unit"] + corners, model_table(models, corners)))
    add("")
    notes = model_notes(models, corners)
    if notes:
        add("The fit records the following notes.")
        add("")
        for note in notes:
            add(f"- {note}")
        add("")

    transistor_thd = camsi.value("thd_hi", "tt", range_hi=1)
    agreement = [line for line in camsi.rows() if line["name"] == "model_thd_agreement"]
    if len(agreement) != 1:
        raise DatasheetError("signoff/camsi.toml has no row model_thd_agreement")
    long_tt = long_records[corners[0]]
    add(f"The specification holds the model's THD to the transistors' at {corners[0]} with the same "
        f"{tone / 1e3:g} kHz tone and {record}-sample record as the THD bench (row model_thd_agreement). "
        f"The table below gives both, with the THD of the model's long record at {corners[0]}, which uses "
        "another tone and record length.")
    add("")
    add(table(["Figure", "Value", "Tag", "Source"], [
        [f"THD, transistors, {record} samples", f"{number(transistor_thd)} dBc", "extracted", f"{check_run}, thd bench"],
        ["THD difference, model against transistors", agreement[0]["worst"], "model",
         f"{check_run}, row model_thd_agreement ({agreement[0]['limit']})"],
        [f"THD, model, {long_tt['samples']:d} samples at {number(long_tt['tone_hz'] / 1e3, 4)} kHz",
         f"{number(long_tt['thd_dbc'])} dBc", "model", f"`make long` of {long_date}"],
    ]))
    add("")
    add(f"Long records of the model give the following dynamic figures (`make long` of {long_date}).")
    add("")
    long_rows = []
    for corner in corners:
        entry = long_records[corner]
        long_rows.append([
            corner, f"{entry['samples']:d}", number(entry["tone_hz"] / 1e3, 4), number(entry["sfdr_db"]),
            number(entry["thd_dbc"]), number(entry["snr_db"]), number(entry["sinad_db"]), number(entry["enob"]), "model",
        ])
    add(table(["Corner", "Samples", "Tone (kHz)", "SFDR (dB)", "THD (dBc)", "SNR (dB)", "SINAD (dB)", "ENOB (bit)", "Tag"],
              long_rows))
    add("")
    add("The noise of the model (noise_sigma), and so the SNR, SINAD and ENOB above, is an estimate "
        "built on a .noise analysis of the transistors. ngspice has no periodic noise analysis and its "
        "devices are silent in a transient run, so the sampled noise cannot be simulated directly.")
    add("")

    # 6 Curves
    add("## 6 Curves")
    add("")
    captions = [
        (held_png, "Held error against input level at each corner, both ranges",
         f"Extracted blocks, {check_run}, signoff/camsi.toml, error bench."),
        (thd_png, f"Spectrum of {record} held samples of a {tone / 1e3:g} kHz full-scale tone at tt, high range, "
                  "harmonics 2 to 9 marked at their aliased bins",
         f"Extracted blocks, {check_run}, signoff/camsi.toml, thd bench. THD {thd.thd_dbc:.1f} dBc, SFDR {thd.sfdr_db:.1f} dB."),
        (acq_png, "Acquisition of a full-scale step up and down at slow_cold, low range. The shaded spans are "
                  "track phases, and the dashed lines mark the last exit from the 0.1% band",
         f"Extracted blocks, `signoff sim signoff/camsi.toml acq --corner slow_cold --at range_hi=0` of "
         f"{file_date(RUNS / 'acq' / 'spec' / 'values.csv')} in build/datasheet/acq. "
         f"Acquisition {number(acq['acq_up_ns'])} ns up, {number(acq['acq_down_ns'])} ns down."),
        (wake_png, "Five wakes from power-down at slow_cold, low range, with EN rising at five clock phases. "
                   "The lower panel holds the held samples, and the dashed line marks the worst wake time, "
                   "from EN rising to the start of the first hold within 1%",
         f"Extracted blocks, `signoff sim signoff/camsi.toml wake --corner slow_cold --at range_hi=0` of "
         f"{file_date(RUNS / 'wake' / 'spec' / 'values.csv')} in build/datasheet/wake. Worst wake {number(wake_ns)} ns."),
        (offset_png, f"Held offset of {sample_count} mismatch samples at {offset_place}",
         f"Extracted blocks, {check_run}, signoff/camsi.toml, offset bench. Sigma {sigma:.3f}%."),
        (pd_png, "Supply current with EN low against temperature at each corner",
         f"Extracted blocks, `signoff sim signoff/camsi.toml pd --corner {','.join(corners)} "
         f"--at temp={','.join(str(temp) for temp in temperatures)}` of {file_date(RUNS / 'pd' / 'spec' / 'values.csv')} "
         "in build/datasheet/pd."),
    ]
    add("The curves below are drawn from the raw files and logs of the runs named in each caption.")
    add("")
    for index, (png, title, source) in enumerate(captions, start=1):
        add(f"![Figure {index}]({png})")
        add("")
        add(f"*Figure {index}. {title}. {source} Drawn at commit {head}.*")
        add("")
    add("The power-down current of figure 6 reads as follows, in nA.")
    add("")
    add(table(["Corner"] + [f"{temp} C" for temp in temperatures],
              [[corner] + [number(value) for value in currents[corner]] for corner in corners]))
    add("")

    # 7 Layout
    blocks_head = layout_commit(BLOCKS_PNG, "camsi_blocks")
    add("## 7 Layout")
    add("")
    add("Every block is drawn with gdstk from the kit's PCells, one script a block in layout/, which share "
        "the placement and wiring helpers of layout/drawing.py. In camsi_core M1 and M3 are two units and "
        "M5 four, placed about one common centroid. The bias block's replicas keep the orientation and "
        "fingers of the core units that they copy, with their ratio pairs interdigitated between dummies, "
        "and the output stage's input pair is interdigitated. Each block is checked for DRC and LVS and "
        "extracted by its own configuration, and those extractions are what the figures tagged extracted "
        "simulate.")
    add("")
    area_rows = []
    total = 0.0
    for name in DRAWN:
        report = runs[name].report
        area = report["figures"].get(f"{name}.area_um2")
        if area is None:
            raise DatasheetError(f"{relative(runs[name].folder / 'report.json')}: no figure {name}.area_um2")
        statuses = []
        for check in ("drc", "lvs", "pex"):
            if check not in report["checks"]:
                raise DatasheetError(f"{relative(runs[name].folder / 'report.json')}: no {check} check")
            statuses.append(report["checks"][check]["status"])
        total += area
        area_rows.append([f"`{name}`", f"{area:,.0f}", *statuses])
    area_rows.append(["total", f"{total:,.0f}", "", "", ""])
    add(f"The blocks' areas (the LVS figure CELL.area_um2) and layout checks read as follows in the {check_run}. "
        "The wiring between the blocks is not drawn yet and is estimated in ip/camsi.spice.")
    add("")
    add(table(["Block", "Area (um2)", "DRC", "LVS", "PEX"], area_rows))
    add("")
    add(f"![Figure {len(captions) + 1}](camsi_blocks.png)")
    add("")
    add(f"*Figure {len(captions) + 1}. The five drawn blocks at one scale, build/gds/*.gds of commit "
        f"{blocks_head} plotted by layout/plot.py in `make layout`.*")
    add("")
    add(f"![Figure {len(captions) + 2}](camsi_core_layout.png)")
    add("")
    add(f"*Figure {len(captions) + 2}. Drawn layout of camsi_core, the view that is extracted. "
        f"build/gds/camsi_core.gds of commit {layout_head} plotted by layout/plot.py "
        f"in `make layout`, signed off by `signoff run signoff/camsi_core.toml` in the {check_run}.*")
    add("")

    # 8 Verification status
    add("## 8 Verification status")
    add("")
    add(f"`make check` signs off {len(CONFIGURATIONS)} configurations. Their verdicts in the {check_run} are listed below, "
        "with the count of checks by status.")
    add("")
    verdict_rows = []
    for name in CONFIGURATIONS:
        verdict, summary = runs[name].verdict()
        verdict_rows.append([f"signoff/{name}.toml", verdict, summary, runs[name].date])
    add(table(["Configuration", "Verdict", "Checks", "Run"], verdict_rows))
    add("")
    fault_rows = []
    for name in CONFIGURATIONS:
        faults = runs[name].report["checks"].get("faults", {})
        for item in faults.get("items", []):
            caught = item["text"].split(";")[0].split(" (")[0]
            fault_rows.append([f"`{item['name']}`", f"signoff/{name}.toml", item["status"], caught])
    if not fault_rows:
        raise DatasheetError("no planted fault is reported by any configuration")
    add("Each planted fault is a patch in tests/faults/ that the sign-off applies to a copy of the "
        "project. The faults and the checks that caught them in the same run are listed below.")
    add("")
    add(table(["Fault", "Configuration", "Status", "Caught by"], fault_rows))
    add("")
    add(pending_sentence([key for key, _ in pending]))
    add("")
    if pending:
        add(table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in pending]))
        add("")
    add("CAMSI holds no synthesised logic. Every device is sg13_hv, and the kit's standard cells are "
        "thin-oxide 1.2 V devices, so the non-overlap clock, enable gating and range select are drawn "
        "as hv CMOS gates. The Icarus reset test and the OpenROAD flow therefore have nothing to judge.")
    add("")

    OUTPUT.write_text("\n".join(text))
    return [OUTPUT] + [DOC / png for png, *_ in captions]


def main():
    try:
        camsi_config = load_config(ROOT / "signoff" / "camsi.toml")
        corners = [corner["name"] for corner in camsi_config["corner"]]
        check_inputs(corners)
        runs = {name: SignoffRun(name) for name in CONFIGURATIONS}
        written = write(runs, corners)
    except (DatasheetError, ValueError) as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {relative(path)} ({path.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
