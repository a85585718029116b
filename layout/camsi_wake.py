# ==============================================================================
# camsi_wake.py    Placement and wiring of the camsi_wake layout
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
    # enable
    "xp_enable_in":    ("p", 1.25, 0.4,  1, "enable_b",       "EN",             "VDD"),
    "xn_enable_in":    ("n", 0.5,  0.45, 1, "enable_b",       "EN",             "VSS"),
    "xp_enable_pre":   ("p", 2.5,  0.4,  1, "enable_pre",     "enable_b",       "VDD"),
    "xn_enable_pre":   ("n", 1,    0.45, 1, "enable_pre",     "enable_b",       "VSS"),
    "xp_enable_drive": ("p", 5,    0.4,  1, "ENB",            "enable_pre",     "VDD"),
    "xn_enable_drive": ("n", 2,    0.45, 1, "ENB",            "enable_pre",     "VSS"),
    # range
    "xp_range_in":     ("p", 1.25, 0.4,  1, "range_b",        "RANGE",          "VDD"),
    "xn_range_in":     ("n", 0.5,  0.45, 1, "range_b",        "RANGE",          "VSS"),
    "xp_range_buffer": ("p", 1.25, 0.4,  1, "range_buffered", "range_b",        "VDD"),
    "xn_range_buffer": ("n", 0.5,  0.45, 1, "range_buffered", "range_b",        "VSS"),
    "xp_high_drive":   ("p", 2.5,  0.4,  1, "RHI",            "range_b",        "VDD"),
    "xn_high_drive":   ("n", 1,    0.45, 1, "RHI",            "range_b",        "VSS"),
    "xp_low_drive":    ("p", 2.5,  0.4,  1, "RHIB",           "range_buffered", "VDD"),
    "xn_low_drive":    ("n", 1,    0.45, 1, "RHIB",           "range_buffered", "VSS"),
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

block = Block("camsi_wake", DEVICES)
Device, span, lanes = block.device, block.span, block.lanes

SLOT_GAP  = 1.6     # between neighbouring devices, room for two risers
RING_SPAN = 2.0     # between the substrate ring and the well ring


# ==============================================================================
# Slots
# ==============================================================================
# Each slot holds an NMOS and the PMOS above it, the enable chain on the left
# and the range chain on the right.

SLOTS = [("xn_enable_in",    "xp_enable_in"),
         ("xn_enable_pre",   "xp_enable_pre"),
         ("xn_enable_drive", "xp_enable_drive"),
         ("xn_range_in",     "xp_range_in"),
         ("xn_range_buffer", "xp_range_buffer"),
         ("xn_high_drive",   "xp_high_drive"),
         ("xn_low_drive",    "xp_low_drive")]

slot_x = []
x = 0.0
for slot in SLOTS:
    slot_x.append(snap(x))
    x += max(span(name) for name in slot) + SLOT_GAP


def gap(index):
    # left edge of the gap after the slot
    return slot_x[index] + max(span(name) for name in SLOTS[index])


# ==============================================================================
# NMOS
# ==============================================================================

N_Y = 0.0
nd, y = lanes(N_Y, [("RHIB",),
                    ("ENB",        "RHI"),
                    ("enable_pre", "range_buffered"),
                    ("enable_b",   "range_b"),
                    ("VSS",)])
n_row = y + DIFF_SIDE
n_band = max(block.finger(name) for name in DEVICES if DEVICES[name][0] == "n")

# range_b and range_buffered both reach every gate of the range chain, so a
# driver moved from one to the other in the size table still draws.
gate_rows = [("enable_b",   "range_b"),
             ("enable_pre", "range_buffered"),
             ("EN",         "RANGE")]
ng, y = lanes(n_row + n_band + GATE_SIDE - TRACK / 2, gate_rows)
n_top = y

nmos = [Device(n, x, snap(n_row + n_band - block.finger(n)), True) for (n, _), x in zip(SLOTS, slot_x)]
for device in nmos:
    device.connect({}, nd, ng)

n_outer, _ = block.enclose("p", nmos, (0, N_Y, 0, n_top), [nd["VSS"][0]])

# ==============================================================================
# PMOS
# ==============================================================================

P_Y = n_outer[3] + RING_SPAN + 1.0 + RING_GAP
pg, y = lanes(P_Y, list(reversed(gate_rows)))
p_row = y + GATE_SIDE
p_band = max(block.finger(name) for name in DEVICES if DEVICES[name][0] == "p")
pd, y = lanes(p_row + p_band + DIFF_SIDE - TRACK / 2,
              [("VDD",),
               ("enable_b",   "range_b"),
               ("enable_pre", "range_buffered"),
               ("ENB",        "RHI"),
               ("RHIB",)])
p_top = y

pmos = [Device(p, x, snap(p_row), False) for (_, p), x in zip(SLOTS, slot_x)]
for device in pmos:
    device.connect({}, pd, pg)

block.enclose("n", pmos, (0, P_Y, 0, p_top), [pd["VDD"][0]])

# ==============================================================================
# Risers
# ==============================================================================


def link(net, x):
    block.link(net, x, (nd, ng, pg, pd))


link("EN",             slot_x[0] - 0.8)
link("enable_b",       gap(0) + 0.8)
link("enable_pre",     gap(1) + 0.8)
link("ENB",            gap(2) + 0.5)
link("RANGE",          gap(2) + 1.1)
link("range_b",        gap(3) + 0.8)
link("range_buffered", gap(4) + 0.8)
link("RHI",            gap(5) + 0.8)
link("RHIB",           gap(6) + 0.8)

# ==============================================================================
# Labels and output
# ==============================================================================

block.apart()
labels = [
    ("VDD",            pd["VDD"][0]),            ("VSS",        nd["VSS"][0]),
    ("EN",             ng["EN"][0]),             ("RANGE",      ng["RANGE"][0]),
    ("ENB",            nd["ENB"][0]),            ("RHI",        nd["RHI"][0]),
    ("RHIB",           nd["RHIB"][0]),           ("enable_b",   ng["enable_b"][0]),
    ("enable_pre",     ng["enable_pre"][0]),     ("range_b",    ng["range_b"][0]),
    ("range_buffered", ng["range_buffered"][0]),
]
block.write(labels)
