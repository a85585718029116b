# ==============================================================================
# camsi_clk.py    Placement and wiring of the camsi_clk layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from drawing import DIFF_SIDE, GATE_SIDE, RING_GAP, TRACK, Block, snap  # noqa: E402

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# name: (type, w, l, ng, drain, gate, source), w and l in um. pcells.py reads
# this table too.

DEVICES = {
    # arm request and arm latch
    "xp_set_enable":    ("p", 1,    0.4,  1, "setb",          "EN",            "VDD"),
    "xp_set_clock":     ("p", 1,    0.4,  1, "setb",          "CLK",           "VDD"),
    "xn_set_clock":     ("n", 0.5,  0.45, 1, "setb",          "CLK",           "set_stack"),
    "xn_set_enable":    ("n", 0.5,  0.45, 1, "set_stack",     "EN",            "VSS"),
    "xp_armed_set":     ("p", 1,    0.4,  1, "armed",         "setb",          "VDD"),
    "xp_armed_loop":    ("p", 1,    0.4,  1, "armed",         "armedb",        "VDD"),
    "xn_armed_set":     ("n", 0.5,  0.45, 1, "armed",         "setb",          "armed_stack"),
    "xn_armed_loop":    ("n", 0.5,  0.45, 1, "armed_stack",   "armedb",        "VSS"),
    "xp_armedb_loop":   ("p", 1,    0.4,  1, "armedb",        "armed",         "VDD"),
    "xp_armedb_enable": ("p", 1,    0.4,  1, "armedb",        "EN",            "VDD"),
    "xn_armedb_loop":   ("n", 0.5,  0.45, 1, "armedb",        "armed",         "armedb_stack"),
    "xn_armedb_enable": ("n", 0.5,  0.45, 1, "armedb_stack",  "EN",            "VSS"),
    # hold request and its inverse
    "xp_hold_armed":    ("p", 2,    0.4,  1, "hold_stack",    "armedb",        "VDD"),
    "xp_hold_clock":    ("p", 2,    0.4,  1, "hold",          "CLK",           "hold_stack"),
    "xn_hold_clock":    ("n", 0.5,  0.45, 1, "hold",          "CLK",           "VSS"),
    "xn_hold_armed":    ("n", 0.5,  0.45, 1, "hold",          "armedb",        "VSS"),
    "xp_track":         ("p", 1,    0.4,  1, "track",         "hold",          "VDD"),
    "xn_track":         ("n", 0.5,  0.45, 1, "track",         "hold",          "VSS"),
    # PHI path
    "xp_phi_wait":      ("p", 2,    0.4,  1, "phi_stack",     "phib_late",     "VDD"),
    "xp_phi_hold":      ("p", 2,    0.4,  1, "phi_request",   "hold",          "phi_stack"),
    "xn_phi_hold":      ("n", 0.5,  0.45, 1, "phi_request",   "hold",          "VSS"),
    "xn_phi_wait":      ("n", 0.5,  0.45, 1, "phi_request",   "phib_late",     "VSS"),
    "xp_phi_predrive":  ("p", 1,    0.4,  1, "phi_predrive",  "phi_request",   "VDD"),
    "xn_phi_predrive":  ("n", 0.5,  0.45, 1, "phi_predrive",  "phi_request",   "VSS"),
    "xp_phi_drive":     ("p", 0.9,  0.4,  1, "PHI",           "phi_predrive",  "VDD"),
    "xn_phi_drive":     ("n", 0.35, 0.45, 1, "PHI",           "phi_predrive",  "VSS"),
    "xp_phi_delay":     ("p", 1.25, 2.5,  1, "phi_delay",     "PHI",           "VDD"),
    "xn_phi_delay":     ("n", 0.5,  2.5,  1, "phi_delay",     "PHI",           "VSS"),
    "xp_phi_late":      ("p", 1.25, 2.5,  1, "phi_late",      "phi_delay",     "VDD"),
    "xn_phi_late":      ("n", 0.5,  2.5,  1, "phi_late",      "phi_delay",     "VSS"),
    # PHIB path
    "xp_phib_wait":     ("p", 2,    0.4,  1, "phib_stack",    "phi_late",      "VDD"),
    "xp_phib_track":    ("p", 2,    0.4,  1, "phib_request",  "track",         "phib_stack"),
    "xn_phib_track":    ("n", 0.5,  0.45, 1, "phib_request",  "track",         "VSS"),
    "xn_phib_wait":     ("n", 0.5,  0.45, 1, "phib_request",  "phi_late",      "VSS"),
    "xp_phib_predrive": ("p", 1,    0.4,  1, "phib_predrive", "phib_request",  "VDD"),
    "xn_phib_predrive": ("n", 0.5,  0.45, 1, "phib_predrive", "phib_request",  "VSS"),
    "xp_phib_drive":    ("p", 0.9,  0.4,  1, "PHIB",          "phib_predrive", "VDD"),
    "xn_phib_drive":    ("n", 0.35, 0.45, 1, "PHIB",          "phib_predrive", "VSS"),
    "xp_phib_delay":    ("p", 1.25, 2.5,  1, "phib_delay",    "PHIB",          "VDD"),
    "xn_phib_delay":    ("n", 0.5,  2.5,  1, "phib_delay",    "PHIB",          "VSS"),
    "xp_phib_late":     ("p", 1.25, 2.5,  1, "phib_late",     "phib_delay",    "VDD"),
    "xn_phib_late":     ("n", 0.5,  2.5,  1, "phib_late",     "phib_delay",    "VSS"),
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

block = Block("camsi_clk", DEVICES)
Device, span, lanes = block.device, block.span, block.lanes

SLOT_GAP  = 1.6     # between neighbouring devices, room for two risers
RING_SPAN = 2.0     # between the substrate ring and the well ring


# ==============================================================================
# Slots
# ==============================================================================
# Each slot holds an NMOS and the PMOS above it. The PHI path stands left of
# the arm and hold logic and the PHIB path is its mirror image on the right,
# so both paths have the same wiring and the cross-coupled late nets run the
# same length.

PHI_PATH = [("xn_phi_late",     "xp_phi_late"),
            ("xn_phi_delay",    "xp_phi_delay"),
            ("xn_phi_drive",    "xp_phi_drive"),
            ("xn_phi_predrive", "xp_phi_predrive"),
            ("xn_phi_wait",     "xp_phi_wait"),
            ("xn_phi_hold",     "xp_phi_hold")]
PHIB_PATH = [("xn_phib_late",     "xp_phib_late"),
             ("xn_phib_delay",    "xp_phib_delay"),
             ("xn_phib_drive",    "xp_phib_drive"),
             ("xn_phib_predrive", "xp_phib_predrive"),
             ("xn_phib_wait",     "xp_phib_wait"),
             ("xn_phib_track",    "xp_phib_track")]
LOGIC = [("xn_hold_armed",    "xp_hold_armed"),
         ("xn_hold_clock",    "xp_hold_clock"),
         ("xn_set_clock",     "xp_set_clock"),
         ("xn_set_enable",    "xp_set_enable"),
         ("xn_armed_set",     "xp_armed_set"),
         ("xn_armed_loop",    "xp_armed_loop"),
         ("xn_armedb_loop",   "xp_armedb_loop"),
         ("xn_armedb_enable", "xp_armedb_enable"),
         ("xn_track",         "xp_track")]


def slot_width(slot):
    return max(span(name) for name in slot)


x = 0.0
path_x = []
for slot in PHI_PATH:
    path_x.append(snap(x))
    x += slot_width(slot) + SLOT_GAP
logic_x = []
for slot in LOGIC:
    logic_x.append(snap(x))
    x += slot_width(slot) + SLOT_GAP
logic_end = x - SLOT_GAP
path_end = path_x[-1] + slot_width(PHI_PATH[-1])
centre = (path_end + SLOT_GAP + logic_end) / 2


def mirror(value):
    return snap(2 * centre - value)


def path_gap(index):
    return path_x[index] + slot_width(PHI_PATH[index])


def logic_gap(index):
    return logic_x[index] + slot_width(LOGIC[index])


# ==============================================================================
# NMOS
# ==============================================================================

N_Y = 0.0
nd, y = lanes(N_Y, [("hold",         "armedb_stack", "track"),
                    ("phi_late",     "armedb",       "phib_late"),
                    ("phi_delay",    "armed_stack",  "phib_delay"),
                    ("PHI",          "armed",        "PHIB"),
                    ("phi_predrive", "set_stack",    "phib_predrive"),
                    ("phi_request",  "setb",         "phib_request"),
                    ("VSS",)])
n_row = y + DIFF_SIDE
n_band = max(block.finger(name) for name in DEVICES if DEVICES[name][0] == "n")

# The request nets keep a height each, so that a gate moved from one request
# to the other in the size table still draws.
gate_rows = [("phi_request",),
             ("phib_request",),
             ("phi_predrive", "CLK", "phib_predrive"),
             ("PHI",          "EN",  "PHIB"),
             ("phi_delay",    "setb", "phib_delay"),
             ("hold",         "track"),
             ("armed",),
             ("armedb",),
             ("phib_late",),
             ("phi_late",)]
ng, y = lanes(n_row + n_band + GATE_SIDE - TRACK / 2, gate_rows)
n_top = y


def n_device(name, x, mirrored):
    y = n_row + n_band - block.finger(name)
    if mirrored:
        x = mirror(x) - span(name)
    return Device(name, snap(x), snap(y), True, swap=mirrored)


nmos = []
for (n, _), (m, _), x in zip(PHI_PATH, PHIB_PATH, path_x):
    nmos.append(n_device(n, x, False))
    nmos.append(n_device(m, x, True))
for (n, _), x in zip(LOGIC, logic_x):
    nmos.append(n_device(n, x, False))
for device in nmos:
    device.connect({}, nd, ng)

n_outer, _ = block.enclose("p", nmos, (0, N_Y, 0, n_top), [nd["VSS"][0]])

# ==============================================================================
# PMOS
# ==============================================================================

# The gate rows face those of the NMOS, except that the late nets trade
# places and so do the request nets, so each net of a pair has one outer and
# one inner height and both carry the same coupling.
P_Y = n_outer[3] + RING_SPAN + 1.0 + RING_GAP
facing = list(reversed(gate_rows))
facing[0], facing[1] = facing[1], facing[0]
facing[-2], facing[-1] = facing[-1], facing[-2]
pg, y = lanes(P_Y, facing)
p_row = y + GATE_SIDE
p_band = max(block.finger(name) for name in DEVICES if DEVICES[name][0] == "p")
pd, y = lanes(p_row + p_band + DIFF_SIDE - TRACK / 2,
              [("VDD",),
               ("phi_stack",    "hold_stack", "phib_stack"),
               ("phi_request",  "setb",       "phib_request"),
               ("phi_predrive", "armed",      "phib_predrive"),
               ("PHI",          "armedb",     "PHIB"),
               ("phi_delay",    "hold",       "phib_delay"),
               ("phi_late",     "track",      "phib_late")])
p_top = y


def p_device(name, x, mirrored):
    if mirrored:
        x = mirror(x) - span(name)
    return Device(name, snap(x), snap(p_row), False, swap=mirrored)


pmos = []
for (_, p), (_, q), x in zip(PHI_PATH, PHIB_PATH, path_x):
    pmos.append(p_device(p, x, False))
    pmos.append(p_device(q, x, True))
for (_, p), x in zip(LOGIC, logic_x):
    pmos.append(p_device(p, x, False))
for device in pmos:
    device.connect({}, pd, pg)

block.enclose("n", pmos, (0, P_Y, 0, p_top), [pd["VDD"][0]])

# ==============================================================================
# Risers
# ==============================================================================
# One Metal3 riser a net joins its tracks in the four channels. Risers of the
# PHIB path stand at the mirror images of those of the PHI path.


def link(net, x):
    block.link(net, x, (nd, ng, pg, pd))


def pair(left, right, x):
    link(left, x)
    link(right, mirror(x))


pair("phi_late",     "phib_late",     path_gap(0) + 0.5)
pair("phi_delay",    "phib_delay",    path_gap(0) + 1.1)
pair("PHI",          "PHIB",          path_gap(1) + 0.8)
pair("phi_predrive", "phib_predrive", path_gap(2) + 0.8)
pair("phi_request",  "phib_request",  path_gap(3) + 0.8)
pair("hold",         "track",         path_gap(5) + 0.8)
link("CLK",    logic_gap(1) + 0.8)
link("EN",     logic_gap(2) + 0.8)
link("setb",   logic_gap(3) + 0.8)
link("armed",  logic_gap(4) + 0.8)
link("armedb", logic_gap(5) + 0.8)

# ==============================================================================
# Labels and output
# ==============================================================================

block.apart()
labels = [
    ("VDD",       pd["VDD"][0]),       ("VSS",       nd["VSS"][0]),
    ("CLK",       ng["CLK"][0]),       ("EN",        ng["EN"][0]),
    ("PHI",       nd["PHI"][0]),       ("PHIB",      nd["PHIB"][0]),
    ("hold",      ng["hold"][0]),      ("track",     ng["track"][0]),
    ("phi_late",  ng["phi_late"][0]),  ("phib_late", ng["phib_late"][0]),
]
block.write(labels)
