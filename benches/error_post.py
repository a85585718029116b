#!/usr/bin/env python3
# ==============================================================================
# error_post.py    Held error of the worst DC level
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from camsi import held, rawfile, worst  # noqa: E402


def level_means(vectors, arguments):
    """Held and tracked means of each level, and the range's bias.

    A level's held value is the mean of its last holds, its input the mean
    of the track ends just before them.
    """
    for needed in ("time", arguments.output, arguments.input, arguments.scale):
        if needed not in vectors:
            raise ValueError(f"raw file has no vector {needed!r}, only {', '.join(vectors)}")

    scale = vectors[arguments.scale]
    if not np.all(scale > 0) or np.ptp(scale) > 1e-9 * scale[0]:
        raise ValueError(f"the scale vector {arguments.scale!r} must be one positive value")

    time = vectors["time"]
    outputs = []
    inputs = []
    for level in range(arguments.levels):
        ends = held.hold_ends(arguments.first_end + level * arguments.level_step, arguments.period, arguments.holds)
        outputs.append(held.window_means(time, vectors[arguments.output], ends, arguments.window).mean())
        inputs.append(held.window_means(time, vectors[arguments.input], ends - arguments.track_offset, arguments.window).mean())
    return np.array(outputs), np.array(inputs), float(scale[0])


def level_errors(vectors, arguments):
    """Error of each level in percent of the range's bias."""
    outputs, inputs, scale = level_means(vectors, arguments)
    return held.errors_pct(outputs, inputs, scale)


def argument_parser():
    parser = argparse.ArgumentParser(description="Held error of the worst DC level in a raw file.")
    parser.add_argument("--raw", required=True, help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--output", default="iout", help="held output vector")
    parser.add_argument("--input", default="iin", help="input current vector")
    parser.add_argument("--scale", default="scale", help="vector holding the range's bias")
    parser.add_argument("--first-end", type=float, required=True, help="end of the first counted hold of level 0, s")
    parser.add_argument("--level-step", type=float, required=True, help="time from one level to the next, s")
    parser.add_argument("--levels", type=int, required=True, help="number of levels")
    parser.add_argument("--holds", type=int, default=2, help="holds averaged at each level")
    parser.add_argument("--period", type=float, required=True, help="clock period, s")
    parser.add_argument("--track-offset", type=float, required=True, help="from the end of a track to the end of the next hold, s")
    parser.add_argument("--window", type=float, required=True, help="averaging window, s")
    parser.add_argument("--name", default="held_error_pct", help="printed figure name")
    parser.add_argument("--magnitude", action="store_true", help="print the worst error's magnitude, not its sign")
    return parser


def main():
    arguments = argument_parser().parse_args()

    try:
        errors = level_errors(rawfile.read(rawfile.in_run_folder(arguments.raw)), arguments)
        value = worst.worst_abs(errors)
        if arguments.magnitude:
            value = abs(value)
    except ValueError as error:
        print(f"error_post: error: {error}", file=sys.stderr)
        return 1

    print("level errors (%): " + " ".join(f"{error:+.4f}" for error in errors))
    print(f"{arguments.name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
