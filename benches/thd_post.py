#!/usr/bin/env python3
# ==============================================================================
# thd_post.py    Distortion of the held output of the THD bench
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from camsi import held, rawfile, spectrum  # noqa: E402


def argument_parser():
    parser = argparse.ArgumentParser(description="Distortion of held samples in a raw file.")
    parser.add_argument("--raw", required=True, help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--signal", required=True, help="vector name, e.g. iout")
    parser.add_argument("--first-end", type=float, required=True, help="end of the first hold, s")
    parser.add_argument("--period", type=float, required=True, help="sampling period, s")
    parser.add_argument("--samples", type=int, required=True, help="record length")
    parser.add_argument("--cycles", type=int, required=True, help="tone periods in the record")
    parser.add_argument("--window", type=float, required=True, help="averaging window, s")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic in THD")
    return parser


def main():
    arguments = argument_parser().parse_args()

    try:
        vectors = rawfile.read(rawfile.in_run_folder(arguments.raw))
        name = arguments.signal.lower()
        for needed in ("time", name):
            if needed not in vectors:
                raise ValueError(f"raw file has no vector {needed!r}, only {', '.join(vectors)}")

        ends = held.hold_ends(arguments.first_end, arguments.period, arguments.samples)
        samples = held.window_means(vectors["time"], vectors[name], ends, arguments.window)
        result = spectrum.distortion(samples, arguments.cycles, arguments.harmonics)

        figures = {
            "thd_dbc": result.thd_dbc,
            "hd2_dbc": result.hd2_dbc,
            "hd3_dbc": result.hd3_dbc,
            "sfdr_db": result.sfdr_db,
        }
        for figure, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{figure} is {value}, the record holds no measurable distortion")
    except ValueError as error:
        print(f"thd_post: error: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.samples} held means of {name}, fundamental amplitude {result.fundamental:.6g}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
