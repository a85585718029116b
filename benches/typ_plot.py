#!/usr/bin/env python3
# ==============================================================================
# typ_plot.py    Plot of the typical whole-circuit run
# ==============================================================================

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import error_post  # noqa: E402
from camsi import held, rawfile, records  # noqa: E402

CONFIG = ROOT / "signoff" / "camsi.toml"


def read_config():
    """Return the typ bench's post arguments as error_post reads them, and the core's netlist."""
    with CONFIG.open("rb") as handle:
        config = tomllib.load(handle)
    extracted = any(cell.get("name") == "camsi_core" and cell.get("layout") for cell in config.get("cell", []))
    return records.post_arguments(config, "typ", error_post), "extracted" if extracted else "schematic"


def run_folder(out, range_hi):
    """Return the typ run folder of a range; signoff sim names it tt_range_hi_1.0."""
    base = Path(out) / "spec" / "typ"
    names = {f"tt_range_hi_{range_hi}", f"tt_range_hi_{float(range_hi)!r}"}
    found = [base / name for name in sorted(names) if (base / name).is_dir()]
    if len(found) != 1:
        raise ValueError(f"{base}: {len(found)} folders named {' or '.join(sorted(names))}, exactly one was expected")
    return found[0]


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"git rev-parse failed: {result.stderr.strip()}")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description="Plot input, output and held samples of make typ.")
    parser.add_argument("out", help="output folder of signoff sim, e.g. build/typ")
    parser.add_argument("--range-hi", type=int, choices=(0, 1), required=True, help="range of the run")
    options = parser.parse_args()

    try:
        arguments, core = read_config()
        folder = run_folder(options.out, options.range_hi)
        vectors = rawfile.read(folder / arguments.raw)
        outputs, inputs, scale = error_post.level_means(vectors, arguments)
        errors = held.errors_pct(outputs, inputs, scale)
        label = commit()

        # held samples and their track ends
        hold_times = []
        hold_values = []
        track_times = []
        for level in range(arguments.levels):
            ends = held.hold_ends(arguments.first_end + level * arguments.level_step, arguments.period, arguments.holds)
            hold_times += list(ends - arguments.window / 2)
            hold_values += list(held.window_means(vectors["time"], vectors[arguments.output], ends, arguments.window))
            track_times += list(ends - arguments.track_offset - arguments.window / 2)
        track_values = np.interp(track_times, vectors["time"], vectors[arguments.input])
    except ValueError as error:
        print(f"typ_plot: error: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    microseconds = 1e6 * vectors["time"]
    axis.plot(microseconds, 1e6 * vectors[arguments.input], color="grey", linewidth=0.8, label="IN")
    axis.plot(microseconds, 1e6 * vectors[arguments.output], color="tab:blue", linewidth=0.8, label="OUT")
    axis.plot(1e6 * np.array(track_times), 1e6 * track_values, "x", color="black", markersize=4, label="track end")
    axis.plot(1e6 * np.array(hold_times), 1e6 * np.array(hold_values), "o", color="tab:red", markersize=3.5,
              label="held sample")
    axis.set_ylim(-0.2e6 * scale, 1.3e6 * scale)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("current (uA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper left")
    worst = errors[np.argmax(np.abs(errors))]
    axis.set_title(
        f"make typ, tt, {'100' if options.range_hi else '25'} uA range, {core} core, commit {label}\n"
        f"signoff sim signoff/camsi.toml typ, worst held error {worst:+.3f}% of I",
        fontsize=8,
    )
    figure.tight_layout()

    image = Path(options.out) / "typ.png"
    figure.savefig(image, dpi=100, metadata={"Software": None})
    print(f"wrote {image}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
