#!/usr/bin/env python3
# ==============================================================================
# long.py    1024-sample records on the fitted model
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from camsi import model, spectrum  # noqa: E402

SAMPLES  = 1024
CYCLES   = 113          # prime, 441.4 kHz at 4 MHz, next to the THD row's tone
SEED     = 1


def long_record(parameters):
    """Full-scale tone of CYCLES periods in SAMPLES held samples, with noise."""
    frequency = CYCLES / (SAMPLES * parameters.period)
    instants = parameters.period * (np.arange(SAMPLES) + 16) - parameters.track
    signal = model.tone(parameters.bias, 0.5, frequency)
    generator = np.random.default_rng(SEED)
    return frequency, model.held_samples(parameters, signal, instants, generator=generator)


def main():
    parser = argparse.ArgumentParser(description="SFDR, THD, SNR and ENOB of the model, 1024 samples.")
    parser.add_argument("parameters", nargs="+", help="fitted parameter files, build/model/CORNER.json")
    parser.add_argument("--out", help="JSON file for the figures")
    arguments = parser.parse_args()

    results = {}
    try:
        for path in arguments.parameters:
            parameters = model.Parameters.load(path)
            frequency, held = long_record(parameters)
            distortion = spectrum.distortion(held, CYCLES)
            dynamic = spectrum.dynamic_range(held, CYCLES)
            results[parameters.corner] = {
                "tone_hz": frequency,
                "samples": SAMPLES,
                "seed": SEED,
                "sfdr_db": distortion.sfdr_db,
                "thd_dbc": distortion.thd_dbc,
                "snr_db": dynamic.snr_db,
                "sinad_db": dynamic.sinad_db,
                "enob": dynamic.enob,
                "noise_sigma_a": parameters.noise_sigma,
            }
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"long: error: {error}", file=sys.stderr)
        return 1

    print(f"model, {SAMPLES} samples, full-scale tone, high range; noise is an estimate")
    print("corner      tone kHz  SFDR dB  THD dBc  SNR dB  ENOB")
    for corner, figures in results.items():
        print(
            f"{corner:10s} {figures['tone_hz'] / 1e3:9.2f} {figures['sfdr_db']:8.2f} "
            f"{figures['thd_dbc']:8.2f} {figures['snr_db']:7.2f} {figures['enob']:5.2f}   (model)"
        )
    if arguments.out:
        Path(arguments.out).write_text(json.dumps(results, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
