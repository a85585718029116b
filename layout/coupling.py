#!/usr/bin/env python3
# ==============================================================================
# coupling.py    Memory-gate capacitances of the extracted core
# ==============================================================================

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from camsi.records import scaled_number as value  # noqa: E402


def read(path):
    """Wiring capacitors between net pairs and junction totals per net."""
    if not path.is_file():
        raise ValueError(f"{path}: no such file, run signoff extract first")
    pairs = defaultdict(float)
    junction = defaultdict(lambda: [0.0, 0.0])
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0][0] in "cC" and len(words) >= 4:
            first, second = sorted((words[1].lower(), words[2].lower()))
            pairs[first, second] += value(words[3])
        elif words[0][0] in "xX" and len(words) >= 6:
            drain, source = words[1].lower(), words[3].lower()
            fields = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                if area in fields:
                    junction[net][0] += value(fields[area])
                    junction[net][1] += value(fields[perimeter])
    if not pairs:
        raise ValueError(f"{path}: no capacitors found")
    return pairs, junction


def total(pairs, net):
    return sum(c for (first, second), c in pairs.items() if net in (first, second))


def main():
    parser = argparse.ArgumentParser(description="G1, H, G3 and G5 capacitances of the extracted core.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/camsi_core.spice")
    parser.add_argument("--max-difference-ff", type=float, default=0.5)
    parser.add_argument("--ratio-tolerance", type=float, default=0.01)
    arguments = parser.parse_args()

    try:
        pairs, junction = read(Path(arguments.netlist))
    except ValueError as error:
        print(f"coupling.py: {error}", file=sys.stderr)
        return 2

    g1_g5 = pairs.get(("g1", "g5"), 0.0) * 1e15
    g1_g3 = pairs.get(("g1", "g3"), 0.0) * 1e15
    wire_g3 = total(pairs, "g3") * 1e15
    wire_g5 = total(pairs, "g5") * 1e15
    if wire_g3 <= 0 or wire_g5 <= 0:
        print("coupling.py: the netlist holds no capacitance on g3 or g5", file=sys.stderr)
        return 2
    difference = g1_g5 - g1_g3
    h_g5 = pairs.get(("g5", "h"), 0.0) * 1e15
    h_g3 = pairs.get(("g3", "h"), 0.0) * 1e15
    h_difference = h_g5 - h_g3
    ratio = wire_g5 / wire_g3

    print(f"C(G1,G5)          {g1_g5:8.3f} fF")
    print(f"C(G1,G3)          {g1_g3:8.3f} fF")
    print(f"difference        {difference:8.3f} fF")
    print(f"C(H,G5)           {h_g5:8.3f} fF")
    print(f"C(H,G3)           {h_g3:8.3f} fF")
    print(f"H difference      {h_difference:8.3f} fF")
    print(f"wiring C(G3)      {wire_g3:8.3f} fF")
    print(f"wiring C(G5)      {wire_g5:8.3f} fF")
    print(f"wiring ratio      {ratio:8.4f}")
    for net in ("g3", "g5"):
        area, perimeter = junction[net]
        print(f"junction {net.upper()}       {area * 1e12:8.3f} um2 {perimeter * 1e6:8.2f} um")

    failed = False
    if abs(difference) > arguments.max_difference_ff:
        print(f"C(G1,G5) - C(G1,G3) is {difference:.3f} fF, more than {arguments.max_difference_ff} fF")
        failed = True
    if abs(h_difference) > arguments.max_difference_ff:
        print(f"C(H,G5) - C(H,G3) is {h_difference:.3f} fF, more than {arguments.max_difference_ff} fF")
        failed = True
    if abs(ratio - 2) > 2 * arguments.ratio_tolerance:
        print(f"wiring C(G5)/C(G3) is {ratio:.4f}, outside 2 within {arguments.ratio_tolerance:.0%}")
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
