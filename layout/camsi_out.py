# ==============================================================================
# camsi_out.py    Placement and wiring of the camsi_out layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from drawing import DIFF_SIDE, GAP, GATE_SIDE, RING_GAP, TRACK, UNIT_GAP, Block, snap  # noqa: E402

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
rect, riser, span, Device, Track = block.rect, block.riser, block.span, block.device, block.track
tracks = block.tracks

RING_SPAN = 2.0     # between the substrate ring and the well ring
CLEAR     = 0.45    # riser via to a tap of the same track


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via4(x, y):
    square(VIA4, x, y, 0.095)
    square(M4, x, y, 0.3)
    square(M5, x, y, 0.3)


def topvia1(x, y):
    square(TOPVIA1, x, y, 0.21)
    square(M5, x, y, 0.4)


def lanes(y, rows):
    found, top = block.lanes(y, rows)
    return {name: stack[0] for name, stack in found.items()}, top


def nets(found, *names):
    return {name.split(":")[0]: [found[name]] for name in names}


def link(net, x, *links, ends=()):
    x = snap(x)
    for track in links:
        for tap in track.taps:
            assert abs(tap - x) >= CLEAR, f"{net} riser at {x} meets a tap at {tap}"
    riser(net, x, *links, ends=ends)


def ring_tap(track, outer, hole, side):
    # one side of a tie ring only, so the track stays out of the far side
    track.tap(snap((outer[side] + hole[side]) / 2))


# ==============================================================================
# N: amplifier NMOS
# ==============================================================================
# One row, every device hung from the top so that drains reach the diffusion
# channel without long Metal1. The tail and clamp stand left of the pair, the
# clears and the output mirror right of it, under the load array.

N_Y = 0.0

ng, y = lanes(N_Y, [("VSS",), ("ENB",), ("ENABLE",), ("VBA", "X"), ("GATE:clamp", "VXREF")])
n_band = max(block.finger(name) for name in DEVICES if DEVICES[name][0] == "n")
n_top = snap(y + GATE_SIDE + n_band)

ORDER = [("xtail", 1.6, False), ("xclamp", 1.0, True), ("xclampen", 1.0, True), ("xclrt", 1.0, False),
         ("dpair_l", UNIT_GAP, False), ("xsense_a", UNIT_GAP, False), ("xref_a", UNIT_GAP, False),
         ("xref_b", UNIT_GAP, True), ("xsense_b", UNIT_GAP, True), ("dpair_r", 1.0, False),
         ("xclrl", 1.0, False), ("xclrm", 1.0, False), ("xdiode", 1.0, True), ("xsink", 1.0, False),
         ("xclrr", 1.0, False), ("xinvn", 1.0, False)]
n = {}
x = 0.0
for name, gap, swap in ORDER:
    n[name] = Device(name, snap(x), snap(n_top - block.finger(name)), False, swap)
    x += span(name) + gap

nd, y_nd = lanes(n_top + DIFF_SIDE - TRACK / 2,
                 [("VSS",),
                  ("TAIL", "MIRROR", "GATE:sink", "RIGHT:clear", "ENABLE"),
                  ("GATE:clamp", "CLAMP", "LEFT"),
                  ("RIGHT",)])

# The diode and sink gates meet on a short track of their own under the pair
# of devices, rather than in the gate channel.
diode = n["xdiode"]
mirror_gate = Track("MIRROR", snap(diode.y - GATE_SIDE - TRACK / 2), TRACK)
tracks.append(mirror_gate)

n_gates = {net: [track] for net, track in ng.items() if ":" not in net}
n_gates["GATE"] = [ng["GATE:clamp"]]
n_gates["MIRROR"] = [mirror_gate]
for name, device in n.items():
    if name == "xclamp":
        diffusion = nets(nd, "VSS", "GATE:clamp", "CLAMP")
    elif name == "xsink":
        diffusion = nets(nd, "VSS", "GATE:sink")
    elif name == "xclrr":
        diffusion = nets(nd, "VSS", "RIGHT:clear")
    else:
        diffusion = nets(nd, "VSS", "TAIL", "MIRROR", "CLAMP", "LEFT", "RIGHT", "ENABLE")
    device.connect({}, diffusion, n_gates)

# ==============================================================================
# P: pass device, loads and PMOS switches
# ==============================================================================
# The loads stand over the output mirror and the pass device over the left
# half of the pair. Both face their diffusion channel down towards the NMOS,
# so LEFT, RIGHT and MIRROR cross the rings on short risers.

LOAD = span("xloadl_a") + 1.2
LOADS = [("dload_l", False), ("xloadr_a", False), ("xcopyr_a", False), ("xloadl_a", False),
         ("xcopyl_a", False), ("xcopyl_b", True), ("xloadl_b", True), ("xcopyr_b", True),
         ("xloadr_b", True), ("dload_r", False)]

# MIRROR rises between the clear and diode drains, and the two halves of the
# left copy sit either side of that riser.
mirror_x = snap((n["xclrm"].columns[1][0] + diode.columns[0][0]) / 2)
load_x = snap(mirror_x - 4.5 * LOAD - span("xcopyl_a") / 2)
pass_x = snap(n["dpair_l"].x - 6.5)

# ENABLE and ENB rise right of both rows, GATE left of the pass device
enable_x = snap(max(load_x + 10 * LOAD, n["xinvn"].x + span("xinvn")) + 0.8)
enb_x = snap(enable_x + 0.6)
clamp_x = snap(n["xclamp"].x - 0.6)

n_outer, _ = block.enclose("p", n.values(), (N_Y, N_Y, enb_x + 0.5, y_nd), [ng["VSS"], nd["VSS"]])

P_Y = n_outer[3] + RING_SPAN + 1.0 + RING_GAP
pd, y = lanes(P_Y, [("VDD",), ("RIGHT", "OUT"), ("LEFT", "X"), ("MIRROR", "GATE:a", "GATE:b")])
p_row = snap(y + DIFF_SIDE)

xpass = Device("xpass", pass_x, p_row, True)
loads = {}
for i, (name, swap) in enumerate(LOADS):
    loads[name] = Device(name, snap(load_x + i * LOAD), p_row, True, swap)
load_top = p_row + block.finger("xloadl_a")

pm, y = lanes(load_top + GATE_SIDE - TRACK / 2,
              [("VDD",), ("RIGHT_LOAD",), ("GATE:off", "LEFT:link", "RIGHT:link", "ENABLE:inv"),
               ("LEFT_LOAD",)])
s_row = snap(y + DIFF_SIDE)

# Switches sit between the load gate straps, one a gap, so that their
# columns keep clear of the straps that pass up to LEFT_LOAD.
SWITCHES = {"xoffg": 2, "xlinkl": 3, "xoffl": 4, "xlinkr": 6, "xoffr": 7, "xinvp": 8}
switches = {}
for name, slot in SWITCHES.items():
    strap = loads[LOADS[slot][0]].gate_x
    switches[name] = Device(name, snap(strap + LOAD / 2 - span(name) / 2), s_row, True)
s_top = s_row + max(block.finger(name) for name in SWITCHES)

pt, y = lanes(s_top + GATE_SIDE - TRACK / 2, [("ENB",), ("ENABLE",)])
gate_y = snap(max(y + GAP + TRACK / 2, xpass.top + GATE_SIDE))
top_gate = Track("GATE", gate_y, TRACK)
tracks.append(top_gate)
y_top = gate_y + TRACK / 2

xpass.connect({}, nets(pd, "OUT", "X"), {"GATE": [top_gate]})
load_gates = nets(pm, "VDD", "RIGHT_LOAD", "LEFT_LOAD")
for name, device in loads.items():
    diffusion = nets(pd, "VDD", "RIGHT", "LEFT", "MIRROR")
    if name == "xcopyr_a":
        diffusion["GATE"] = [pd["GATE:a"]]
    if name == "xcopyr_b":
        diffusion["GATE"] = [pd["GATE:b"]]
    device.connect({}, diffusion, load_gates)
for device in switches.values():
    device.connect({}, nets(pm, "VDD", "RIGHT_LOAD", "LEFT_LOAD", "GATE:off", "LEFT:link",
                           "RIGHT:link", "ENABLE:inv"), nets(pt, "ENB", "ENABLE"))

p_devices = [xpass] + list(loads.values()) + list(switches.values())
p_outer, p_hole = block.enclose("n", p_devices, (clamp_x - 0.5, P_Y, enb_x + 0.5, y_top), [pd["VDD"]])
ring_tap(pm["VDD"], p_outer, p_hole, 2)

# ==============================================================================
# Risers
# ==============================================================================

pair_right = (n["xref_a"].columns[1][0] + n["xref_b"].columns[0][0]) / 2
left_x = switches["xlinkl"].columns[0][0] + 0.57
right_x = n["xclrr"].columns[1][0] + 0.5
x_riser = xpass.columns[10][0]

link("MIRROR", mirror_x, mirror_gate, nd["MIRROR"], pd["MIRROR"])
link("LEFT",   left_x, nd["LEFT"], pd["LEFT"], pm["LEFT:link"])
link("RIGHT",  pair_right, nd["RIGHT"], pd["RIGHT"])
link("RIGHT",  right_x, nd["RIGHT:clear"], pd["RIGHT"], pm["RIGHT:link"])
link("X",      x_riser, ng["X"], pd["X"])
link("GATE",   clamp_x, ng["GATE:clamp"], nd["GATE:clamp"], top_gate)
link("GATE",   loads["xcopyr_a"].columns[1][0] - 0.5, pd["GATE:a"], pm["GATE:off"], top_gate)
link("GATE",   loads["xcopyr_b"].columns[0][0] + 0.5, nd["GATE:sink"], pd["GATE:b"], top_gate)
link("ENABLE", enable_x, ng["ENABLE"], nd["ENABLE"], pm["ENABLE:inv"], pt["ENABLE"])
link("ENB",    enb_x, ng["ENB"], pt["ENB"])

# ==============================================================================
# Compensation capacitor
# ==============================================================================
# GATE reaches the top plate on TopMetal1 from the left, VDD the bottom plate
# on Metal5 from the right, each down to its Metal2 track on a riser.

MIM_X = snap(max(n_outer[2], p_outer[2]) + 6.0)
MIM_Y = snap(gate_y - 7.0)
block.place("cmim_w14_l14", MIM_X, MIM_Y)

mid = MIM_Y + 7.0
gate_x = snap(MIM_X - 3.0)
rect(TOPMETAL1, gate_x - 1.2, mid - 1.0, MIM_X + 1.0, mid + 1.0)
topvia1(gate_x, mid)
rect(M5, gate_x - 0.4, mid - 1.9, gate_x + 0.4, mid)
via4(gate_x, mid - 1.5)
rect(M4, gate_x - 0.3, mid - 3.3, gate_x + 0.3, mid - 1.5)
riser("GATE", gate_x, top_gate, ends=[snap(mid - 3.0)])

vdd_x = snap(MIM_X + 15.8)
via4(snap(MIM_X + 14.3), mid)
rect(M4, MIM_X + 14.0, mid - 0.3, vdd_x + 0.3, mid + 0.3)
riser("VDD", vdd_x, pm["VDD"], ends=[mid])

# ==============================================================================
# Labels and output
# ==============================================================================

block.apart()
labels = [
    ("VDD",    pd["VDD"]),    ("VSS",    nd["VSS"]),
    ("X",      pd["X"]),      ("OUT",    pd["OUT"]),
    ("VBA",    ng["VBA"]),    ("VXREF",  ng["VXREF"]),
    ("ENB",    ng["ENB"]),    ("GATE",   top_gate),
    ("TAIL",   nd["TAIL"]),   ("LEFT",   nd["LEFT"]),
    ("RIGHT",  nd["RIGHT"]),  ("MIRROR", nd["MIRROR"]),
]
block.write(labels)
