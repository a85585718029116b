#!/usr/bin/env python3
# ==============================================================================
# model_bench.py    Fit of the error-and-noise model from block runs
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import thd_post  # noqa: E402
from camsi import fit, held, model, rawfile, records, spectrum  # noqa: E402

DECKS   = ROOT / "benches" / "model"
PARTS   = ROOT / "benches" / "parts"
TOP     = ROOT / "ip" / "camsi.spice"
CONFIG  = ROOT / "signoff" / "camsi.toml"
LEVELS  = (0.05, 0.275, 0.5, 0.725, 0.95)
WORKERS = 4

# clock of the decks in benches/model and of benches/thd.sp
PERIOD = 250e-9
TRACK  = 125e-9
WINDOW = 25e-9

# timing of the decks in benches/model
TONE_FREQUENCY  = 437.5e3        # Hz, the small tone of tone.sp
DC_START        = 1e-6
DC_DWELL        = 500e-9
TONE_FIRST_END  = 1.5e-6
TONE_SAMPLES    = 24
TONE_AMPLITUDE  = 0.05
DROOP_START     = 1.625e-6
GATE_STEPS      = (2.0e-6, 2.4e-6)
GATE_CHARGE     = 10e-15
NOISE_LOW       = 1e3


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def top_level():
    """Return the camsi subcircuit of the top level, without its includes."""
    text = TOP.read_text()
    match = re.search(r"^\.subckt camsi\s.*?^\.ends camsi\s*$", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"{TOP}: no '.subckt camsi' ... '.ends camsi' block")
    return match.group(0)


def expand(body, folder):
    """Inline the deck's own parts and drop the top level and bench parts.

    Those come from the setup lines of the deck instead, and the cells from
    the sign-off's netlist. Any other include is an error.
    """
    lines = []
    for line in body.splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        path = (folder / match.group(1)).resolve()
        if path == TOP or path.parent == PARTS:
            continue
        if path.parent != DECKS or not path.is_file():
            raise BenchError(f"{folder}: cannot place the include {match.group(1)!r}")
        lines.extend(expand(path.read_text(), DECKS).splitlines())
    return "\n".join(lines)


def deck(source, params):
    """Return a runnable deck: title, corner, cells, top level, parts, body."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    text = source.read_text()
    title, _, body = text.partition("\n")
    body = expand(body, source.parent)
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M | re.I).rstrip()

    parts = "\n".join(
        (PARTS / name).read_text() for name in ("photodiode.spice", "next_stage.spice", "reference.spice")
    )
    overrides = " ".join(f"{name}={value}" for name, value in params.items())
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        top_level(),
        parts,
        body,
        "",
        "* corner and run values win over the deck's own",
        f".param {overrides}",
        ".end",
        "",
    ])


def simulate(name, source, params):
    """Run one deck in its own folder and return the folder."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(source, params))
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT
        )
    text = (folder / "run.log").read_text(errors="replace")
    problems = [
        line.strip() for line in text.splitlines()
        if re.match(r"^\s*(error|fatal)\b", line, re.I)
        or "timestep too small" in line
        or "simulation(s) aborted" in line
    ]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit code {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}), see {folder / 'run.log'}")
    return folder


def thd_record():
    """Return the THD bench's record as its post command in signoff/camsi.toml reads it."""
    with CONFIG.open("rb") as handle:
        config = tomllib.load(handle)
    return records.post_arguments(config, "thd", thd_post)


def run_all(vdd):
    common = {"vdd": vdd, "range_hi": 1}
    jobs = {
        "thd": (ROOT / "benches" / "thd.sp", common),
        "dc": (DECKS / "dc.sp", common),
        "droop": (DECKS / "droop.sp", common),
        "noise": (DECKS / "noise.sp", common),
        # the low range, where the booster adds its noise at the input
        "noise_lo": (DECKS / "noise.sp", {**common, "range_hi": 0}),
        "gates": (DECKS / "gates.sp", common),
    }
    for index, level in enumerate(LEVELS):
        jobs[f"tone{index}"] = (DECKS / "tone.sp", {**common, "level": level})

    # longest first, so the pool ends together
    order = ["thd", "droop", "dc"] + [f"tone{index}" for index in range(len(LEVELS))] + ["gates", "noise", "noise_lo"]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(simulate, name, *jobs[name]) for name in order}
        return {name: future.result() for name, future in futures.items()}


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def record(folders, name, raw):
    if name not in folders:
        raise BenchError(f"no run folder {name!r}")
    return rawfile.read(folders[name] / raw)


def means(vectors, name, ends):
    return held.window_means(vectors["time"], vectors[name], ends, WINDOW)


def static_transfer(folders, bias):
    """Held and tracked output at 17 levels, as fractions of the bias."""
    vectors = record(folders, "dc", "dc.raw")
    levels = np.arange(17) / 16
    ends = DC_START + (np.arange(17) + 1) * DC_DWELL
    final = means(vectors, "iout", ends)
    first = means(vectors, "iout", ends - PERIOD)
    tracked = means(vectors, "iout", ends - TRACK)
    return {
        "levels": levels,
        "held": (final - levels * bias) / bias,
        "residue": (final - tracked) / bias,
        "settling": fit.settling(final[:-1], first[1:], final[1:]),
    }


def delays(folders, bias):
    """Delay and gain of the held small tone at each level."""
    found = []
    for index, level in enumerate(LEVELS):
        vectors = record(folders, f"tone{index}", "tone.raw")
        ends = TONE_FIRST_END + PERIOD * np.arange(TONE_SAMPLES)
        lag, sine = fit.delay(ends - TRACK, means(vectors, "iout", ends), TONE_FREQUENCY)
        found.append((level, lag, sine.amplitude / (TONE_AMPLITUDE * bias)))
    return np.array(found)


def droop_rate(folders):
    """Drift of the held output over the long hold, a fraction of the bias a second."""
    vectors = record(folders, "droop", "droop.raw")
    times = DROOP_START + np.linspace(0.5e-6, 10e-6, 20)
    scale = vectors["scale"][0]
    return fit.slope(times, means(vectors, "iout", times) / scale)


def gate_steps(folders):
    """Capacitance and output transconductance of G3 and G5 from charge steps."""
    vectors = record(folders, "gates", "gates.raw")
    found = {}
    for gate, start in (("g3", GATE_STEPS[0]), ("g5", GATE_STEPS[1])):
        before = np.array([start - 0.2e-6, start])
        after = start + 0.3e-6
        voltage = means(vectors, gate, before)
        current = means(vectors, "iout", before)
        drift = (after - before[1]) / (before[1] - before[0])
        step_voltage = means(vectors, gate, [after])[0] - voltage[1] - drift * (voltage[1] - voltage[0])
        step_current = means(vectors, "iout", [after])[0] - current[1] - drift * (current[1] - current[0])
        if step_voltage <= 0:
            raise BenchError(f"the charge step on {gate} moved it by {step_voltage:.3g} V")
        found[gate] = (GATE_CHARGE / step_voltage, step_current / step_voltage)
    return found


def track_noise(folders, bandwidth, name="noise"):
    vectors = record(folders, name, "noise.raw")
    return fit.integrated_noise(vectors["frequency"], vectors["onoise_spectrum"], NOISE_LOW, bandwidth)


def transistor_samples(folders, thd):
    vectors = record(folders, "thd", thd.raw)
    ends = held.hold_ends(thd.first_end, thd.period, thd.samples)
    return held.window_means(vectors["time"], vectors[thd.signal.lower()], ends, thd.window)


def report(folders, base):
    bias = float(record(folders, "dc", "dc.raw")["scale"][0])
    corner = os.environ.get("SIGNOFF_CORNER", base.name)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    static = static_transfer(folders, bias)
    coefficients = fit.polynomial(static["levels"], static["held"], 3)
    tones = delays(folders, bias)
    delay = fit.polynomial(tones[:, 0], tones[:, 1], 2)
    rate = droop_rate(folders)
    gates = gate_steps(folders)

    # noise estimate
    middle = float(model.polynomial(delay, 0.5))
    bandwidth = 1 / (4 * middle)
    track = track_noise(folders, bandwidth)
    # The low range's track noise, with the booster running, to the same
    # band; the model itself is the high range's.
    track_low = track_noise(folders, bandwidth, "noise_lo")
    ktc = float(np.sqrt(sum(model.ktc_sigma(temperature, c, g) ** 2 for c, g in gates.values())))
    sigma = float(np.hypot(track, ktc))

    parameters = model.Parameters(
        corner=corner,
        bias=bias,
        static=coefficients,
        delay=delay,
        settling=static["settling"],
        droop_rate=rate,
        noise_sigma=sigma,
        notes={
            "range": "high (100 uA)",
            "noise": "estimate: .noise in the track phase to 1/(4 tau) plus sampled kT/C on G3 and G5",
            "track_noise": track,
            "track_noise_low_range": track_low,
            "ktc_noise": ktc,
            "noise_bandwidth": bandwidth,
            "gates": {gate: {"capacitance": c, "transconductance": g} for gate, (c, g) in gates.items()},
            "tone_levels": tones[:, 0].tolist(),
            "tone_delays": tones[:, 1].tolist(),
            "tone_gains": tones[:, 2].tolist(),
            "dc_levels": static["levels"].tolist(),
            "dc_held_error": static["held"].tolist(),
            "dc_residue": static["residue"].tolist(),
        },
    )
    parameters.save(base / "model_parameters.json")

    # THD of the model and of the transistors, same tone and record
    thd = thd_record()
    instants = held.hold_ends(thd.first_end, thd.period, thd.samples) - TRACK
    signal = model.tone(bias, 0.5, thd.cycles / (thd.samples * thd.period))
    modelled = spectrum.distortion(model.held_samples(parameters, signal, instants), thd.cycles, thd.harmonics)
    flat = replace(parameters, delay=(middle,))
    static_only = spectrum.distortion(model.held_samples(flat, signal, instants), thd.cycles, thd.harmonics)
    transistors = spectrum.distortion(transistor_samples(folders, thd), thd.cycles, thd.harmonics)

    print(f"model of {corner}, high range; noise is an estimate from .noise and kT/C")
    print("level     delay ns  gain")
    for level, lag, gain in tones:
        print(f"{level:5.3f}  {lag * 1e9:10.4f}  {gain:.5f}")
    print("level     held error %  held-track %")
    for level, error, residue in zip(static["levels"], static["held"], static["residue"]):
        print(f"{level:6.4f}  {100 * error:+12.4f}  {100 * residue:+12.4f}")

    figures = {
        "thd_dbc": modelled.thd_dbc,
        "hd2_dbc": modelled.hd2_dbc,
        "hd3_dbc": modelled.hd3_dbc,
        "thd_transistor_dbc": transistors.thd_dbc,
        "hd2_transistor_dbc": transistors.hd2_dbc,
        "hd3_transistor_dbc": transistors.hd3_dbc,
        "thd_delta_db": abs(modelled.thd_dbc - transistors.thd_dbc),
        "thd_static_only_dbc": static_only.thd_dbc,
        "offset_pct": 100 * coefficients[0],
        "gain_error_pct": 100 * coefficients[1],
        "second_order_pct": 100 * coefficients[2],
        "third_order_pct": 100 * coefficients[3],
        "residue_mid_pct": 100 * float(np.interp(0.5, static["levels"], static["residue"])),
        "delay_mid_ns": 1e9 * middle,
        "delay_span_ns": 1e9 * float(np.ptp(tones[:, 1])),
        "settling_share": static["settling"],
        "droop_10us_pct": 100 * rate * 10e-6,
        "c_g3_pf": 1e12 * gates["g3"][0],
        "c_g5_pf": 1e12 * gates["g5"][0],
        "noise_track_na": 1e9 * track,
        "noise_track_low_range_na": 1e9 * track_low,
        "noise_ktc_na": 1e9 * ktc,
        "noise_sigma_na": 1e9 * sigma,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Fit the CAMSI model from block runs and compare THD.")
    parser.add_argument("--fit-only", metavar="FOLDER", help="fit from the runs already in FOLDER")
    arguments = parser.parse_args()

    try:
        if arguments.fit_only:
            base = Path(arguments.fit_only)
            folders = {path.name: path for path in base.iterdir() if path.is_dir()}
        else:
            for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
                if not os.environ.get(name):
                    raise BenchError(f"{name} is not set; run this through signoff")
            folders = run_all(float(os.environ["SIGNOFF_VDD"]))
            base = Path(os.environ["SIGNOFF_DIR"])
        report(folders, base)
    except (BenchError, ValueError, KeyError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
