# ==============================================================================
# camsi_core.py    Placement and wiring of the camsi_core layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from drawing import (DIFF_SIDE, GATE_SIDE, POWER, RING_GAP, TAP_ROOM,  # noqa: E402
                     M2, TRACK, UNIT_GAP, Block, snap)

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# name: (type, w, l, ng, drain, gate, source), w and l in um. pcells.py reads
# this table too. Dummies have every terminal on their bulk net.

DEVICES = {
    # memory units and their cascodes
    "xm1a":   ("n",  14,    5,    2, "IN",  "G1",   "VSS"),
    "xm1b":   ("n",  14,    5,    2, "IN",  "G1",   "VSS"),
    "xm3a":   ("n",  14,    5,    2, "D3",  "G3",   "VSS"),
    "xm3b":   ("n",  14,    5,    2, "D3",  "G3",   "VSS"),
    "xm5a":   ("n",  14,    5,    2, "D5",  "G5",   "VSS"),
    "xm5b":   ("n",  14,    5,    2, "D5",  "G5",   "VSS"),
    "xm5c":   ("n",  14,    5,    2, "D5",  "G5",   "VSS"),
    "xm5d":   ("n",  14,    5,    2, "D5",  "G5",   "VSS"),
    "xmc1a":  ("n",  47,    0.6,  8, "H",   "GB",   "IN"),
    "xmc1b":  ("n",  47,    0.6,  8, "H",   "GB",   "IN"),
    "xmc3a":  ("n",  40,    0.45, 4, "X",   "VBNC", "D3"),
    "xmc3b":  ("n",  40,    0.45, 4, "X",   "VBNC", "D3"),
    "xmc5a":  ("n",  40,    0.45, 4, "D6",  "VBNC", "D5"),
    "xmc5b":  ("n",  40,    0.45, 4, "D6",  "VBNC", "D5"),
    "xmc5c":  ("n",  40,    0.45, 4, "D6",  "VBNC", "D5"),
    "xmc5d":  ("n",  40,    0.45, 4, "D6",  "VBNC", "D5"),
    "dm_l":   ("n",  14,    5,    2, "VSS", "VSS",  "VSS"),
    "dm_r":   ("n",  14,    5,    2, "VSS", "VSS",  "VSS"),
    "dmc_l":  ("n",  40,    0.45, 4, "VSS", "VSS",  "VSS"),
    "dmc_r":  ("n",  40,    0.45, 4, "VSS", "VSS",  "VSS"),
    # switches, their dummies and the hold-phase load
    "xm2":    ("n",  1,     0.45, 1, "G1",  "PHI",  "G3"),
    "xm4":    ("n",  1,     0.45, 1, "G1",  "PHI",  "G5"),
    "xmd3":   ("n",  0.5,   0.45, 1, "G3",  "PHIB", "G3"),
    "xmd5":   ("n",  0.5,   0.45, 1, "G5",  "PHIB", "G5"),
    "xm4x":   ("n",  1,     0.45, 1, "G1",  "VSS",  "G5"),
    "xmd5x":  ("n",  0.5,   0.45, 1, "G5",  "VSS",  "G5"),
    "ds_1":   ("n",  1,     0.45, 1, "VSS", "VSS",  "VSS"),
    "ds_05":  ("n",  0.5,   0.45, 1, "VSS", "VSS",  "VSS"),
    "xmgh":   ("n",  1,     0.45, 1, "G1",  "PHIB", "GH"),
    "xcgh":   ("n",  10,    11,   1, "VSS", "GH",   "VSS"),
    # power-down
    "xmby":   ("n",  4,     0.45, 1, "IN",  "ENB",  "G1"),
    "xmpd6":  ("n",  1,     0.45, 1, "D6",  "ENB",  "VSS"),
    "xmpdx":  ("n",  1,     0.45, 1, "X",   "ENB",  "VSS"),
    "xbhd":   ("n",  2,     0.45, 1, "H",   "ENB",  "G1"),
    # memory-gate follower, its compensation and the H to G1 switch
    "xmf":    ("n",  80,    0.45, 8, "VDD", "H",    "G1"),
    "xbhn":   ("n",  30,    0.45, 2, "H",   "RHI",  "G1"),
    "xmfe":   ("n",  8,     0.45, 1, "G1",  "RHIB", "FS"),
    "xmfs":   ("n",  24,    2,    2, "FS",  "VBN",  "VSS"),
    "xchp":   ("n",  10,    5,    1, "HP",  "H",    "HP"),
    "xchps":  ("n",  2,     0.45, 1, "HP",  "RHIB", "VSS"),
    "xch":    ("n",  20,    6,    1, "VSS", "CT",   "VSS"),
    "xctd":   ("n",  1,     0.45, 1, "CT",  "RHI",  "VSS"),
    "xrz":    ("p",  2,     0.4,  1, "CT",  "RHI",  "H"),
    "xbhp":   ("p",  60,    0.4,  4, "H",   "RHIB", "G1"),
    # input booster and its load
    "xmb":    ("n",  64,    0.45, 8, "GBD", "IN",   "VSS"),
    "xmbs":   ("n",  8,     0.45, 1, "GB",  "RHIB", "GBD"),
    "xrl":    ("n",  1.6,   0.5,  1, "GB",  "RHIB", "VBNC"),
    "xgbh":   ("n",  4,     0.45, 1, "GB",  "RHI",  "VBNC"),
    "xgbd":   ("n",  1,     0.45, 1, "GB",  "ENB",  "VSS"),
    "xmbl":   ("p",  48,    1,    4, "GB",  "VBB",  "VDD"),
    # mirror M6/M7, its source degeneration and cascodes
    "xm6a":   ("p",  125,   2.5,  5, "S6",  "D6",   "R6A"),
    "xm6b":   ("p",  125,   2.5,  5, "S6",  "D6",   "R6B"),
    "xm7a":   ("p",  125,   2.5,  5, "S7",  "D6",   "R7A"),
    "xm7b":   ("p",  125,   2.5,  5, "S7",  "D6",   "R7B"),
    "dp_l":   ("p",  125,   2.5,  5, "VDD", "VDD",  "VDD"),
    "dp_r":   ("p",  125,   2.5,  5, "VDD", "VDD",  "VDD"),
    "xr6a":   ("p",  38,    1,    2, "R6A", "VSS",  "VDD"),
    "xr6b":   ("p",  38,    1,    2, "R6B", "VSS",  "VDD"),
    "xr7a":   ("p",  38,    1,    2, "R7A", "VSS",  "VDD"),
    "xr7b":   ("p",  38,    1,    2, "R7B", "VSS",  "VDD"),
    "dr_l":   ("p",  38,    1,    2, "VDD", "VDD",  "VDD"),
    "dr_r":   ("p",  38,    1,    2, "VDD", "VDD",  "VDD"),
    "xmc6":   ("p",  160,   0.4,  8, "D6",  "VBPM", "S6"),
    "xmc7":   ("p",  160,   0.4,  8, "X",   "VBPM", "S7"),
    # input legs
    "xmpi1":  ("p",  40,    4,    2, "PI1", "VBP",  "VDD"),
    "xmpi2":  ("p",  40,    4,    2, "PI2", "VBP2", "VDD"),
    "xmpi3":  ("p",  40,    4,    2, "PI3", "VBP2", "VDD"),
    "xmpi4":  ("p",  40,    4,    2, "PI4", "VBP2", "VDD"),
    "dpi_l":  ("p",  40,    4,    2, "VDD", "VDD",  "VDD"),
    "dpi_r":  ("p",  40,    4,    2, "VDD", "VDD",  "VDD"),
    "xmpc1":  ("p",  40,    0.4,  2, "H",   "VBPC", "PI1"),
    "xmpc2":  ("p",  40,    0.4,  2, "H",   "PGH",  "PI2"),
    "xmpc3":  ("p",  40,    0.4,  2, "H",   "PGH",  "PI3"),
    "xmpc4":  ("p",  40,    0.4,  2, "H",   "PGH",  "PI4"),
    "dpc_l":  ("p",  40,    0.4,  2, "VDD", "VDD",  "VDD"),
    "dpc_r":  ("p",  40,    0.4,  2, "VDD", "VDD",  "VDD"),
    "xtpp":   ("p",  4,     0.4,  1, "VBPC", "RHIB", "PGH"),
    "xtpu":   ("p",  2,     0.4,  1, "VDD", "RHI",  "PGH"),
    "xtnp":   ("p",  4,     0.4,  1, "VBNS", "RHIB", "NGH"),
    "xbp2":   ("p",  4,     0.4,  1, "VBP2", "RHIB", "VBP"),
    "xbp2u":  ("p",  2,     0.4,  1, "VBP2", "RHI",  "VDD"),
    # output sinks
    "xmns1":  ("n",  24,    8,    2, "NS1", "VBN",  "VSS"),
    "xmns2":  ("n",  24,    8,    2, "NS2", "VBN2", "VSS"),
    "xmns3":  ("n",  24,    8,    2, "NS3", "VBN2", "VSS"),
    "xmns4":  ("n",  24,    8,    2, "NS4", "VBN2", "VSS"),
    "dns_l":  ("n",  24,    8,    2, "VSS", "VSS",  "VSS"),
    "dns_r":  ("n",  24,    8,    2, "VSS", "VSS",  "VSS"),
    "xmnc1":  ("n",  40,    0.45, 4, "OUT", "VBNS", "NS1"),
    "xmnc2":  ("n",  40,    0.45, 4, "OUT", "NGH",  "NS2"),
    "xmnc3":  ("n",  40,    0.45, 4, "OUT", "NGH",  "NS3"),
    "xmnc4":  ("n",  40,    0.45, 4, "OUT", "NGH",  "NS4"),
    "dnc_l":  ("n",  40,    0.45, 4, "VSS", "VSS",  "VSS"),
    "dnc_r":  ("n",  40,    0.45, 4, "VSS", "VSS",  "VSS"),
    "xtpn":   ("n",  2,     0.45, 1, "VBPC", "RHI", "PGH"),
    "xtnn":   ("n",  2,     0.45, 1, "VBNS", "RHI", "NGH"),
    "xtnd":   ("n",  2,     0.45, 1, "NGH", "RHIB", "VSS"),
    "xbn2":   ("n",  4,     0.45, 1, "VBN2", "RHI", "VBN"),
    "xbn2d":  ("n",  2,     0.45, 1, "VBN2", "RHIB", "VSS"),
}

# G3_TRIM brings the extracted C(G5)/C(G3) to 2.00. Read it again from
# build/extracted/camsi_core.spice after any change near G3 or G5.
G3_TRIM = -1.25   # half-length change of the G3 track

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

block = Block("camsi_core", DEVICES)
rect, via, channel, row, riser, jog = (block.rect, block.via, block.channel, block.row,
                                       block.riser, block.jog)
enclose, strip, span, finger = block.enclose, block.strip, block.span, block.finger
Device, Track = block.device, block.track
tracks = block.tracks


# ==============================================================================
# N1: memory, cascodes and switches
# ==============================================================================

N1_X = 0.0
N1_Y = 0.0
UNIT = span("xm1a") + TAP_ROOM

ch_b, y = channel(N1_Y, ["PHIB", "PHI", "VSS"])
y_switch = y + GATE_SIDE
memory_end = N1_X + 9 * UNIT + span("xm1a")
centre = (N1_X + memory_end) / 2

# Switches of G3 on the right, their mirror images on G5 to the left. The
# outer pair stays clear of the gate straps of xm5b and xm5c, which come down
# to the G5 track past the top of the switch columns.
switch_right = [("xm2", 1.0), ("xmd3", 4.0), ("ds_1", 8.5), ("ds_05", 11.5)]
switch_left  = [("xm4", 1.0), ("xmd5", 4.0), ("xm4x", 8.5), ("xmd5x", 11.5)]
switches = []
for name, offset in switch_right:
    switches.append(Device(name, snap(centre + offset), snap(y_switch), False))
for name, offset in switch_left:
    switches.append(Device(name, snap(centre - offset - span(name)), snap(y_switch), False,
                           swap=True))
xmgh = Device("xmgh", snap(memory_end + 1.5), snap(y_switch), False)
switch_top = y_switch + max(finger(d.name) for d in switches + [xmgh])

ch_a, y = channel(switch_top + DIFF_SIDE - TRACK / 2,
                  ["VSS", "G5", "VSS", "G3", "VSS", "G1", "VSS", "GH"])
y_memory = y + GATE_SIDE
order = ["dm_l", "xm5a", "xm1a", "xm3a", "xm5b", "xm5c", "xm3b", "xm1b", "xm5d", "dm_r"]
memory = row(order, N1_X, UNIT, y_memory, False)
over_memory, _ = channel(y_memory + finger("xm1a") / 2 - POWER / 2, ["VSS"])

ch_c, y = channel(y_memory + finger("xm1a") + DIFF_SIDE - TRACK / 2, ["IN", "D3", "D5"])
y_cascode = y + DIFF_SIDE
cascode_order = ["dmc_l", "xmc5a", "xmc1a", "xmc3a", "xmc5b", "xmc5c", "xmc3b", "xmc1b",
                 "xmc5d", "dmc_r"]
cascode_band = max(finger(name) for name in cascode_order)
cascodes = [Device(name, snap(N1_X + i * UNIT + (span("xm1a") - span(name)) / 2),
                   snap(y_cascode), True)
            for i, name in enumerate(cascode_order)]

# The booster follows the bypass, so IN reaches MB's gate, which faces the IN
# track, within a few um. A substrate tie right of MB keeps its far corner
# within reach of a tie (LU.b).
extras = row(["xmby", "xmb"], memory_end + 1.6, 0, y_cascode, True, band=cascode_band, gap=1.6,
             flipped=["xmb"])
booster_tie = snap(extras[-1].x + extras[-1].width + TAP_ROOM / 2)
extras += row(["xmbs", "xrl", "xgbh", "xgbd", "xbhd", "xmpd6", "xmpdx", "xcgh"],
              booster_tie + TAP_ROOM / 2, 0, y_cascode, True, band=cascode_band, gap=1.6)
booster = extras[1:6]
over_cascode, _ = channel(y_cascode + 0.6, ["G1", "H", "X", "D6", "VSS", "GBD", "GB", "VBNC"])
ch_d, y = channel(y_cascode + cascode_band + GATE_SIDE - TRACK / 2,
                  ["VSS", "GB", "VBNC", "ENB", "GH", "RHI", "RHIB"])

for device in switches:
    device.connect({}, ch_a, ch_b)

# G1 of the hold-phase switch stays off the main G1 track, which then ends
# inside the memory row and crosses as many G3 as G5 stubs.
g1_local = Track("G1", ch_a["G1"][0].y, TRACK)
tracks.append(g1_local)
xmgh.connect({}, {"G1": [g1_local], "GH": ch_a["GH"]}, ch_b)
switches.append(xmgh)
for device in memory:
    device.connect(over_memory, ch_c, ch_a)
for device in cascodes + extras:
    if device.gate_top:
        device.connect(over_cascode, ch_c, ch_d)
    else:
        device.connect(over_cascode, ch_d, ch_c)

# Substrate ties between the memory units keep every N+ point of the
# memory and cascode rows within 20 um of a tie (LU.b).
for i in range(1, len(order)):
    strip("p", N1_X + i * UNIT - TAP_ROOM / 2, y_memory, y_cascode + cascode_band,
          [over_memory["VSS"][0], over_cascode["VSS"][0]])
strip("p", booster_tie, y_cascode, y_cascode + cascode_band, [over_cascode["VSS"][0]])

n1_outer, n1_hole = enclose("p", switches + memory + cascodes + extras, (N1_X, N1_Y, N1_X, y),
                      [track for track in tracks if track.net == "VSS"])

# G1 and GH between the rows
g1_riser_x = snap(memory_end + 0.55)
riser("G1", memory[order.index("xm1b")].gate_x, ch_a["G1"][0], over_cascode["G1"][0])
riser("GH", snap(extras[-1].gate_x + 1.0), ch_a["GH"][0], ch_d["GH"][0])

# GB and VBNC of the booster up to the gate channel
booster_end = snap(booster[-1].x + booster[-1].width + 0.5)
riser("GB", booster_end, over_cascode["GB"][0], ch_d["GB"][0])
riser("VBNC", snap(booster_end + 0.6), over_cascode["VBNC"][0], ch_d["VBNC"][0])

# G3 runs half the length of G5, so G5 carries twice the wiring of G3
g5, g3 = ch_a["G5"][0], ch_a["G3"][0]
half = (max(g5.xs) - min(g5.xs)) / 4 + G3_TRIM
g3.xs += [snap(centre - half), snap(centre + half)]
n1_tracks = list(tracks)

# ==============================================================================
# N2: output sinks and the NGH selector
# ==============================================================================

N2_X = n1_outer[2] + 4.0 + RING_GAP + 1
SINK = span("xmns1") + UNIT_GAP

ch_l, y = channel(N1_Y, ["VSS", "VBN", "VBN2"])
y_sink = y + GATE_SIDE
sinks = row(["dns_l", "xmns1", "xmns2", "xmns3", "xmns4", "dns_r"], N2_X, SINK, y_sink, False)
over_sink, _ = channel(y_sink + finger("xmns1") / 2 - POWER / 2, ["VSS"])

ch_m, y = channel(y_sink + finger("xmns1") + DIFF_SIDE - TRACK / 2, ["NS1", "NS2", "NS3", "NS4"])
y_sinkc = y + DIFF_SIDE
sink_order = ["dnc_l", "xmnc1", "xmnc2", "xmnc3", "xmnc4", "dnc_r"]
sink_band = max(finger(name) for name in sink_order)
sink_cascodes = [Device(name, snap(N2_X + i * SINK + (span("xmns1") - span(name)) / 2),
                        snap(y_sinkc), True)
                 for i, name in enumerate(sink_order)]
aux_n = row(["xtpn", "xtnn", "xtnd", "xbn2", "xbn2d"], N2_X + 6 * SINK + 0.6, 0, y_sinkc, True,
            band=sink_band, gap=1.6)
over_sinkc, _ = channel(y_sinkc + 0.6, ["OUT", "VBPC", "PGH", "VBNS", "NGH", "VSS", "VBN", "VBN2"])
ch_n, y = channel(y_sinkc + sink_band + GATE_SIDE - TRACK / 2,
                  ["VSS", "VBNS", "NGH", "RHI", "RHIB"])

for device in sinks:
    device.connect(over_sink, ch_m, ch_l)
for device in sink_cascodes + aux_n:
    device.connect(over_sinkc, ch_m, ch_n)

n2_tracks = tracks[len(n1_tracks):]
n2_outer, n2_hole = enclose("p", sinks + sink_cascodes + aux_n, (N2_X, N1_Y, N2_X, y),
                      [track for track in n2_tracks if track.net == "VSS"])

aux_end = aux_n[-1].x + aux_n[-1].width
riser("VBNS", snap(aux_end + 1.2), over_sinkc["VBNS"][0], ch_n["VBNS"][0])
riser("NGH", snap(aux_end + 2.2), over_sinkc["NGH"][0], ch_n["NGH"][0])
riser("VBN", snap(aux_end + 3.2), over_sinkc["VBN"][0], ch_l["VBN"][0])
riser("VBN2", snap(aux_end + 4.2), over_sinkc["VBN2"][0], ch_l["VBN2"][0])

# ==============================================================================
# N3: memory-gate follower, its compensation and the H to G1 switch
# ==============================================================================

N3_X = n2_outer[2] + 14.0
n3_order = ["xmf", "xbhn", "xmfe", "xmfs", "xchps", "xchp", "xctd", "xch"]
n3_band = max(finger(name) for name in n3_order)

ch_o, y = channel(N1_Y, ["VSS", "VDD", "G1", "H", "FS", "HP", "CT"])
y_n3 = y + DIFF_SIDE
follower = row(n3_order, N3_X, 0, y_n3, True, band=n3_band, gap=1.6)
ch_p, y = channel(y_n3 + n3_band + GATE_SIDE - TRACK / 2, ["VSS", "H", "RHI", "RHIB", "VBN", "CT"])
for device in follower:
    device.connect({}, ch_o, ch_p)

n3_tracks = tracks[len(n1_tracks) + len(n2_tracks):]
n3_outer, n3_hole = enclose("p", follower, (N3_X, N1_Y, N3_X, y),
                      [track for track in n3_tracks if track.net == "VSS"])

# H, CT and the range nets within the group, left of the devices
n3_left = snap(N3_X - 0.9)
riser("H", n3_left, ch_o["H"][0], ch_p["H"][0])
riser("CT", snap(n3_left - 0.6), ch_o["CT"][0], ch_p["CT"][0])

# VBN, RHI and RHIB from N2, along its own tracks. VBN's riser stands left of
# every riser of the bottom channel, which shares VBN's height.
riser("VBN", snap(N3_X - 6.9), ch_l["VBN"][0], ch_p["VBN"][0])
riser("RHI", snap(n3_left - 1.2), ch_n["RHI"][0], ch_p["RHI"][0])
riser("RHIB", snap(n3_left - 1.8), ch_n["RHIB"][0], ch_p["RHIB"][0])

# ==============================================================================
# P1: mirror M6/M7 and its cascodes
# ==============================================================================

P_Y = max(n1_outer[3], n2_outer[3], n3_outer[3]) + 5.0 + RING_GAP
MIRROR = span("xm6a") + TAP_ROOM
p1_left = N1_X + 2.0

ch_e, y = channel(P_Y, ["VBPM", "VBB"])
y_mc = y + GATE_SIDE
mirror_centre = p1_left + 3 * MIRROR - TAP_ROOM / 2
mirror_cascodes = [Device("xmc6", snap(mirror_centre + 1.5), snap(y_mc), False),
                   Device("xmc7", snap(mirror_centre - 1.5 - span("xmc7")), snap(y_mc), False)]
mc_band = max(finger("xmc6"), finger("xmc7"))
over_mc, _ = channel(y_mc + mc_band / 2 - 1.0, ["D6", "X", "VDD", "GB"])

# booster load under the right-hand dummy, above MC1b's gate
load = Device("xmbl", snap(p1_left + 5 * MIRROR), snap(y_mc), False)

ch_f, y = channel(y_mc + mc_band + DIFF_SIDE - TRACK / 2, ["S6", "S7"])
y_mirror = y + DIFF_SIDE
mirror = row(["dp_l", "xm6a", "xm7a", "xm7b", "xm6b", "dp_r"], p1_left, MIRROR, y_mirror, True)
ch_g, y = channel(y_mirror + finger("xm6a") + GATE_SIDE - TRACK / 2, ["VDD", "D6", "VSS"])

# degeneration row, each device centred over its own mirror unit
y_degeneration = y + GATE_SIDE
degeneration_left = p1_left + (span("xm6a") - span("xr6a")) / 2
degeneration = row(["dr_l", "xr6a", "xr7a", "xr7b", "xr6b", "dr_r"], degeneration_left,
                   MIRROR, y_degeneration, False)
over_degeneration, _ = channel(y_degeneration + 0.7 * finger("xr6a") - POWER / 2, ["VDD"])
p1_top = y_degeneration + finger("xr6a")

# Each mirror unit has its own source track and each degeneration device its
# own drain track, joined by a Metal3 riser. The dummies' source tracks are VDD
# and tie to the outer n-tap strips.
source_y = snap(y_mirror + finger("xm6a") / 2)
drain_y = snap(y_degeneration + 0.3 * finger("xr6a"))
dummy_sources = []
unit_sources = {}
for unit, resistor in zip(mirror, degeneration):
    net = unit.columns[0][1]
    lower = Track(net, source_y, POWER)
    tracks.append(lower)
    unit.connect({net: [lower]}, ch_f, ch_g)
    if net == "VDD":
        dummy_sources.append(lower)
        resistor.connect(over_degeneration, {}, ch_g)
        continue
    unit_sources[net] = lower
    upper = Track(net, drain_y, POWER)
    tracks.append(upper)
    resistor.connect({net: [upper], "VDD": over_degeneration["VDD"]}, {}, ch_g)
    riser(net, resistor.columns[1][0], upper, lower)

for device in mirror_cascodes + [load]:
    device.connect(over_mc, ch_f, ch_e)

# n-tap strips between the units keep every P+ area near a well tie (LU.a)
outer_strips = {1: dummy_sources[0], 5: dummy_sources[-1]}
for i in range(1, 6):
    supplies = [over_mc["VDD"][0], over_degeneration["VDD"][0]]
    if i in outer_strips:
        supplies.append(outer_strips[i])
    strip("n", p1_left + i * MIRROR - TAP_ROOM / 2, y_mc, p1_top, supplies)

p1_tracks = tracks[len(n1_tracks) + len(n2_tracks) + len(n3_tracks):]
p1_outer, p1_hole = enclose("n", mirror_cascodes + [load] + mirror + degeneration, (p1_left, P_Y, p1_left, p1_top),
                      [track for track in p1_tracks if track.net == "VDD" and track not in dummy_sources])
riser("D6", snap(p1_left - 0.3), over_mc["D6"][0], ch_g["D6"][0])

# degeneration gates to VSS of N1
riser("VSS", snap(p1_left - 0.9), ch_d["VSS"][0], ch_g["VSS"][0])

# GB from the load down to MC1's gates
riser("GB", snap(load.x + load.width + 1.0), over_mc["GB"][0], ch_d["GB"][0])

# ==============================================================================
# P2: input legs and the PGH selector
# ==============================================================================

LEG = span("xmpi1") + TAP_ROOM
p2_left = N2_X

ch_h, y = channel(P_Y, ["VBPC", "PGH", "VDD"])
y_legc = y + GATE_SIDE
legc_order = ["dpc_l", "xmpc1", "xmpc2", "xmpc3", "xmpc4", "dpc_r"]
legc_band = max(finger(name) for name in legc_order)
leg_cascodes = [Device(name, snap(p2_left + i * LEG + (span("xmpi1") - span(name)) / 2),
                       snap(y_legc), False)
                for i, name in enumerate(legc_order)]
over_legc, _ = channel(y_legc + legc_band / 2, ["H", "VDD"])

ch_i, y = channel(y_legc + legc_band + DIFF_SIDE - TRACK / 2, ["PI1", "PI2", "PI3", "PI4"])
y_leg = y + DIFF_SIDE
legs = row(["dpi_l", "xmpi1", "xmpi2", "xmpi3", "xmpi4", "dpi_r"], p2_left, LEG, y_leg, True)
over_leg, _ = channel(y_leg + finger("xmpi1") / 2 - POWER / 2, ["VDD"])

ch_j, y = channel(y_leg + finger("xmpi1") + GATE_SIDE - TRACK / 2,
                  ["VDD", "VBP", "VBP2", "VBPC", "PGH", "VBNS", "NGH", "CT", "H", "G1"])
y_aux = y + DIFF_SIDE
aux_p = row(["xtpp", "xtpu", "xtnp", "xbp2", "xbp2u", "xrz", "xbhp"], p2_left + 2.0, 0, y_aux,
            True, gap=2.0)
aux_band = max(finger(d.name) for d in aux_p)
ch_k, y = channel(y_aux + aux_band + GATE_SIDE - TRACK / 2, ["RHI", "RHIB"])

for device in leg_cascodes:
    device.connect(over_legc, ch_i, ch_h)
for device in legs:
    device.connect(over_leg, ch_i, ch_j)
for device in aux_p:
    device.connect({}, ch_j, ch_k)

for i in range(1, 6):
    strip("n", p2_left + i * LEG - TAP_ROOM / 2, y_legc, y_leg + finger("xmpi1"),
          [over_legc["VDD"][0], over_leg["VDD"][0]])

p2_tracks = tracks[len(n1_tracks) + len(n2_tracks) + len(n3_tracks) + len(p1_tracks):]
p2_outer, p2_hole = enclose("n", leg_cascodes + legs + aux_p, (p2_left, P_Y, p2_left, y),
                      [track for track in p2_tracks if track.net == "VDD"])

# ==============================================================================
# Links between groups
# ==============================================================================

# X and D6 from the mirror cascodes down to the memory cascodes
riser("X", snap(mirror_cascodes[1].x - 1.5), over_mc["X"][0], over_cascode["X"][0])
riser("D6", snap(mirror_cascodes[0].x + mirror_cascodes[0].width + 1.5),
      over_mc["D6"][0], over_cascode["D6"][0])

# H from the input legs and the switches in P2 across to the memory cascodes
# and the follower, G1 from the memory row to the switches and the follower,
# each on its own Metal4 line between the NMOS and PMOS rows
route_y = snap((max(n1_outer[3], n2_outer[3], n3_outer[3]) + min(p1_outer[1], p2_outer[1])) / 2)
route_h, route_g1, route_ct, route_vdd = route_y - 1.2, route_y - 0.4, route_y + 0.4, route_y + 1.2
h_leg_x = snap(leg_cascodes[0].x - 1.5)
g1_leg_x = snap(h_leg_x - 0.6)
h_riser_x = snap(memory_end + 1.15)
riser("H", h_leg_x, over_legc["H"][0], ch_j["H"][0], ends=[route_h])
riser("G1", g1_leg_x, ch_j["G1"][0], ends=[route_g1])
riser("H", h_riser_x, over_cascode["H"][0], ends=[route_h])
riser("G1", g1_riser_x, g1_local, over_cascode["G1"][0], ends=[route_g1])
n3_route_x = snap(follower[0].x - 3.9)
riser("H", n3_route_x, ch_p["H"][0], ends=[route_h])
riser("G1", snap(n3_route_x - 0.6), ch_o["G1"][0], ends=[route_g1])
riser("CT", snap(n3_route_x - 1.2), ch_p["CT"][0], ends=[route_ct])
riser("VDD", snap(n3_route_x - 1.8), ch_o["VDD"][0], ends=[route_vdd])
ct_p2_x = snap(p2_outer[2] + 1.0 + 6 * 1.0)
riser("CT", ct_p2_x, ch_j["CT"][0], ends=[route_ct])
vdd_p2_x = snap(ct_p2_x + 0.6)
riser("VDD", vdd_p2_x, ch_j["VDD"][0], ends=[route_vdd])
jog(route_h, h_riser_x, n3_route_x)
jog(route_g1, g1_riser_x, snap(n3_route_x - 0.6))
jog(route_ct, ct_p2_x, snap(n3_route_x - 1.2))
jog(route_vdd, vdd_p2_x, snap(n3_route_x - 1.8))

# selector nets between N2 and P2, right of both rings. RHI and RHIB also
# reach the booster in N1 along its gate channel, over the top of N2.
edge = max(n2_outer[2], p2_outer[2]) + 1.5
for i, (net, lower, upper) in enumerate([
        ("VBPC", [over_sinkc["VBPC"][0]],          [ch_h["VBPC"][0], ch_j["VBPC"][0]]),
        ("PGH",  [over_sinkc["PGH"][0]],           [ch_h["PGH"][0], ch_j["PGH"][0]]),
        ("VBNS", [ch_n["VBNS"][0]],                [ch_j["VBNS"][0]]),
        ("NGH",  [ch_n["NGH"][0]],                 [ch_j["NGH"][0]]),
        ("RHI",  [ch_n["RHI"][0], ch_d["RHI"][0]],   [ch_k["RHI"][0]]),
        ("RHIB", [ch_n["RHIB"][0], ch_d["RHIB"][0]], [ch_k["RHIB"][0]])]):
    riser(net, snap(edge + i * 1.0), *lower, *upper)

# supplies between neighbouring rings
rect(M2, n1_outer[2] - 0.9, N1_Y + 3.0, n2_outer[0] + 0.9, N1_Y + 3.8)
for x in ((n1_outer[2] + n1_hole[2]) / 2, (n2_outer[0] + n2_hole[0]) / 2):
    via("12", snap(x), N1_Y + 3.4)
rect(M2, n2_outer[2] - 0.9, N1_Y + 10.0, n3_outer[0] + 0.9, N1_Y + 10.8)
for x in ((n2_outer[2] + n2_hole[2]) / 2, (n3_outer[0] + n3_hole[0]) / 2):
    via("12", snap(x), N1_Y + 10.4)
bar_y = snap(min(p1_outer[3], p2_outer[3]) - 0.5)
rect(M2, p1_outer[2] - 0.9, bar_y - 0.4, p2_outer[0] + 0.9, bar_y + 0.4)
for x in ((p1_outer[2] + p1_hole[2]) / 2, (p2_outer[0] + p2_hole[0]) / 2):
    via("12", snap(x), bar_y)

# ==============================================================================
# Tracks, labels and output
# ==============================================================================

labels = [
    ("VSS",  over_memory["VSS"][0]), ("VDD",  over_degeneration["VDD"][0]),
    ("IN",   ch_c["IN"][0]),         ("OUT",  over_sinkc["OUT"][0]),
    ("X",    over_cascode["X"][0]),  ("PHI",  ch_b["PHI"][0]),
    ("PHIB", ch_b["PHIB"][0]),       ("VBP",  ch_j["VBP"][0]),
    ("VBPC", ch_h["VBPC"][0]),       ("VBPM", ch_e["VBPM"][0]),
    ("VBN",  ch_l["VBN"][0]),        ("VBNC", ch_d["VBNC"][0]),
    ("VBNS", ch_n["VBNS"][0]),       ("RHI",  ch_n["RHI"][0]),
    ("RHIB", ch_n["RHIB"][0]),       ("ENB",  ch_d["ENB"][0]),
    ("G1",   ch_a["G1"][0]),         ("G3",   ch_a["G3"][0]),
    ("G5",   ch_a["G5"][0]),         ("D3",   ch_c["D3"][0]),
    ("D5",   ch_c["D5"][0]),         ("D6",   over_cascode["D6"][0]),
    ("S6",   ch_f["S6"][0]),         ("S7",   ch_f["S7"][0]),
    ("GH",   ch_d["GH"][0]),         ("PGH",  ch_h["PGH"][0]),
    ("NGH",  ch_n["NGH"][0]),         ("H",    over_cascode["H"][0]),
    ("CT",   ch_p["CT"][0]),          ("VBP2", ch_j["VBP2"][0]),
    ("VBN2", ch_l["VBN2"][0]),       ("VBB",  ch_e["VBB"][0]),
    ("GB",   ch_d["GB"][0]),
] + [(net, track) for net, track in sorted(unit_sources.items())]
block.write(labels)
