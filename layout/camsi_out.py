# ==============================================================================
# camsi_out.py    Placement and wiring of the camsi_out layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from drawing import DIFF_SIDE, GATE_SIDE, TRACK, UNIT_GAP, Block, bounds, snap  # noqa: E402

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# name: (type, w, l, ng, drain, gate, source), w and l in um. pcells.py reads
# this table too. Dummies have every terminal on their bulk net. The input
# pair and the load mirrors are drawn as two half-width units a device, which
# LVS merges back into the schematic's single device.

DEVICES = {
    # input pair, ABBA between dummies, and its tail
    "xsense_a": ("n",  5,    1,    1,  "LEFT",       "X",          "TAIL"),
    "xsense_b": ("n",  5,    1,    1,  "LEFT",       "X",          "TAIL"),
    "xref_a":   ("n",  5,    1,    1,  "RIGHT",      "VXREF",      "TAIL"),
    "xref_b":   ("n",  5,    1,    1,  "RIGHT",      "VXREF",      "TAIL"),
    "dpair_l":  ("n",  5,    1,    1,  "VSS",        "VSS",        "VSS"),
    "dpair_r":  ("n",  5,    1,    1,  "VSS",        "VSS",        "VSS"),
    "xtail":    ("n",  8,    8,    1,  "TAIL",       "VBA",        "VSS"),
    # output mirror and gate clamp
    "xdiode":   ("n",  1,    2,    1,  "MIRROR",     "MIRROR",     "VSS"),
    "xsink":    ("n",  1,    2,    1,  "GATE",       "MIRROR",     "VSS"),
    "xclamp":   ("n",  4,    1,    1,  "GATE",       "GATE",       "CLAMP"),
    "xclampen": ("n",  1,    0.45, 1,  "CLAMP",      "ENABLE",     "TAIL"),
    # power-down, NMOS side
    "xinvn":    ("n",  0.5,  0.45, 1,  "ENABLE",     "ENB",        "VSS"),
    "xclrl":    ("n",  0.5,  0.45, 1,  "LEFT",       "ENB",        "VSS"),
    "xclrr":    ("n",  0.5,  0.45, 1,  "RIGHT",      "ENB",        "VSS"),
    "xclrt":    ("n",  0.5,  0.45, 1,  "TAIL",       "ENB",        "VSS"),
    "xclrm":    ("n",  0.5,  0.45, 1,  "MIRROR",     "ENB",        "VSS"),
    # Pass device. X is named as the drain so that it takes the eight inner
    # strips, as the schematic's junction areas assume.
    "xpass":    ("p",  160,  0.4,  16, "X",          "GATE",       "OUT"),
    # load diodes and their copies, mirror-symmetric about one centre
    "xloadl_a": ("p",  1.5,  0.6,  1,  "LEFT",       "LEFT_LOAD",  "VDD"),
    "xloadl_b": ("p",  1.5,  0.6,  1,  "LEFT",       "LEFT_LOAD",  "VDD"),
    "xloadr_a": ("p",  1.5,  0.6,  1,  "RIGHT",      "RIGHT_LOAD", "VDD"),
    "xloadr_b": ("p",  1.5,  0.6,  1,  "RIGHT",      "RIGHT_LOAD", "VDD"),
    "xcopyl_a": ("p",  1.5,  0.6,  1,  "MIRROR",     "LEFT_LOAD",  "VDD"),
    "xcopyl_b": ("p",  1.5,  0.6,  1,  "MIRROR",     "LEFT_LOAD",  "VDD"),
    "xcopyr_a": ("p",  1.5,  0.6,  1,  "GATE",       "RIGHT_LOAD", "VDD"),
    "xcopyr_b": ("p",  1.5,  0.6,  1,  "GATE",       "RIGHT_LOAD", "VDD"),
    "dload_l":  ("p",  1.5,  0.6,  1,  "VDD",        "VDD",        "VDD"),
    "dload_r":  ("p",  1.5,  0.6,  1,  "VDD",        "VDD",        "VDD"),
    "xlinkl":   ("p",  1,    0.4,  1,  "LEFT_LOAD",  "ENB",        "LEFT"),
    "xlinkr":   ("p",  1,    0.4,  1,  "RIGHT_LOAD", "ENB",        "RIGHT"),
    # power-down, PMOS side
    "xinvp":    ("p",  1,    0.4,  1,  "ENABLE",     "ENB",        "VDD"),
    "xoffg":    ("p",  1,    0.4,  1,  "GATE",       "ENABLE",     "VDD"),
    "xoffl":    ("p",  0.5,  0.4,  1,  "LEFT_LOAD",  "ENABLE",     "VDD"),
    "xoffr":    ("p",  0.5,  0.4,  1,  "RIGHT_LOAD", "ENABLE",     "VDD"),
}

# name: (w, l, top plate, bottom plate), w and l in um
MIMS = {"xcomp": (14, 14, "GATE", "VDD")}

# ------------------------------------------------------------------------------
# Upper metals of the MIM connections
# ------------------------------------------------------------------------------
# drawing.py makes vias up to Metal4 only, so Via4 and TopVia1 are drawn here.

VIA4      = (66, 0)
M4        = (50, 0)
M5        = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)

block = Block("camsi_out", DEVICES)
rect, via, channel, row, riser = block.rect, block.via, block.channel, block.row, block.riser
span, finger, Device = block.span, block.finger, block.device


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via4(x, y):
    square(VIA4, x, y, 0.095)
    square(M4, x, y, 0.3)
    square(M5, x, y, 0.3)


def topvia1(x, y):
    square(TOPVIA1, x, y, 0.21)
    square(M5, x, y, 0.4)


# ==============================================================================
# N: amplifier NMOS
# ==============================================================================

N_X = 0.0
N_Y = 0.0
PAIR = span("xsense_a") + UNIT_GAP
RISERS = ["X", "LEFT", "RIGHT", "MIRROR", "GATE", "ENABLE", "ENB", "LEFT_LOAD", "RIGHT_LOAD"]

ch_ng, y = channel(N_Y, ["VSS", "VBA", "X", "VXREF", "MIRROR", "GATE", "ENABLE", "ENB"])
y_n = y + GATE_SIDE

# small switches on the left, then the riser corridor, the pair, the tail
# and the output mirror
n_small = row(["xinvn", "xclrl", "xclrr", "xclrt", "xclrm", "xclampen", "xclamp"],
              N_X, 0, y_n, False, gap=1.6)
corridor = snap(n_small[-1].x + n_small[-1].width + 1.6)
pair_x = snap(corridor + 0.6 * len(RISERS) + 1.0)
pair = row(["dpair_l", "xsense_a", "xref_a", "xref_b", "xsense_b", "dpair_r"],
           pair_x, PAIR, y_n, False)
pair_centre = snap(pair_x + 3 * PAIR - UNIT_GAP / 2)
rest = row(["xtail"], pair[-1].x + pair[-1].width + 1.6, 0, y_n, False)
rest += row(["xdiode", "xsink"], rest[-1].x + rest[-1].width + 1.6,
            span("xdiode") + UNIT_GAP, y_n, False)
n_devices = n_small + pair + rest
n_band = max(d.finger for d in n_devices)

ch_nd, y_nd = channel(y_n + n_band + DIFF_SIDE - TRACK / 2,
                      ["TAIL", "LEFT", "RIGHT", "MIRROR", "GATE", "CLAMP", "ENABLE", "VSS"])
for device in n_devices:
    device.connect({}, ch_nd, ch_ng)

n_inner = bounds([d.box() for d in n_devices] + [(N_X, N_Y, N_X, y_nd)])
n_outer, n_hole = block.well("p", n_inner)
for track in block.tracks:
    if track.net == "VSS":
        block.to_ring(track, n_outer, n_hole)
n_tracks = list(block.tracks)

# ==============================================================================
# P: pass device, loads and PMOS switches
# ==============================================================================
# The pass device stands over the pair, which keeps X short from its source
# strips to the sense gate.

P_Y = n_outer[3] + 5.0
LOAD = span("xloadl_a") + 1.2

ch_pg, y = channel(P_Y, ["VDD", "GATE", "LEFT_LOAD", "RIGHT_LOAD", "ENB", "ENABLE"])
y_p = y + GATE_SIDE
p_small = row(["xinvp", "xoffg", "xoffl", "xoffr", "xlinkl", "xlinkr"], N_X, 0, y_p, False,
              gap=2.0)
xpass = Device("xpass", snap(pair_centre - span("xpass") / 2), snap(y_p), False)
loads = row(["dload_l", "xloadl_a", "xcopyl_a", "xloadr_a", "xcopyr_a",
             "xcopyr_b", "xloadr_b", "xcopyl_b", "xloadl_b", "dload_r"],
            xpass.x + xpass.width + 2.0, LOAD, y_p, False)
p_devices = p_small + [xpass] + loads
p_band = max(d.finger for d in p_devices)

ch_pd, y_pd = channel(y_p + p_band + DIFF_SIDE - TRACK / 2,
                      ["OUT", "X", "LEFT", "RIGHT", "MIRROR", "GATE", "LEFT_LOAD", "RIGHT_LOAD",
                       "ENABLE", "VDD"])
for device in p_devices:
    device.connect({}, ch_pd, ch_pg)

p_inner = bounds([d.box() for d in p_devices] + [(N_X, P_Y, N_X, y_pd)])
p_outer, p_hole = block.well("n", p_inner)
for track in block.tracks[len(n_tracks):]:
    if track.net == "VDD":
        block.to_ring(track, p_outer, p_hole)

# ==============================================================================
# Risers between the channels, in the corridor left of the pair
# ==============================================================================

channels = [ch_ng, ch_nd, ch_pg, ch_pd]
for i, net in enumerate(RISERS):
    links = [ch[net][0] for ch in channels if net in ch]
    riser(net, snap(corridor + 0.5 + 0.6 * i), *links)

# ==============================================================================
# Compensation capacitor
# ==============================================================================
# GATE reaches the top plate on TopMetal1 from the left, VDD the bottom plate
# on Metal5 from the right, each down to its Metal2 track on a riser.

MIM_X = snap(max(n_outer[2], p_outer[2]) + 6.0)
MIM_Y = snap(ch_pd["GATE"][0].y - 7.0)
block.place("cmim_w14_l14", MIM_X, MIM_Y)

mid = MIM_Y + 7.0
gate_x = snap(MIM_X - 3.0)
rect(TOPMETAL1, gate_x - 1.2, mid - 1.0, MIM_X + 1.0, mid + 1.0)
topvia1(gate_x, mid)
rect(M5, gate_x - 0.4, mid - 1.9, gate_x + 0.4, mid)
via4(gate_x, mid - 1.5)
rect(M4, gate_x - 0.3, mid - 3.3, gate_x + 0.3, mid - 1.5)
riser("GATE", gate_x, ch_pd["GATE"][0], ends=[snap(mid - 3.0)])

vdd_x = snap(MIM_X + 15.8)
via4(snap(MIM_X + 14.3), mid)
rect(M4, MIM_X + 14.0, mid - 0.3, vdd_x + 0.3, mid + 0.3)
riser("VDD", vdd_x, ch_pd["VDD"][0], ends=[mid])

# ==============================================================================
# Labels and output
# ==============================================================================

labels = [
    ("VDD",    ch_pd["VDD"][0]),    ("VSS",    ch_nd["VSS"][0]),
    ("X",      ch_pd["X"][0]),      ("OUT",    ch_pd["OUT"][0]),
    ("VBA",    ch_ng["VBA"][0]),    ("VXREF",  ch_ng["VXREF"][0]),
    ("ENB",    ch_ng["ENB"][0]),    ("GATE",   ch_pd["GATE"][0]),
    ("TAIL",   ch_nd["TAIL"][0]),   ("LEFT",   ch_nd["LEFT"][0]),
    ("RIGHT",  ch_nd["RIGHT"][0]),  ("MIRROR", ch_nd["MIRROR"][0]),
]
block.write(labels)
