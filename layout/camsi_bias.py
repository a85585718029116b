# ==============================================================================
# camsi_bias.py    Placement and wiring of the camsi_bias layout
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from drawing import GATE_SIDE, POWER, TAP_ROOM, TRACK, Block, snap  # noqa: E402

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# name: (type, w, l, ng, drain, gate, source), w and l in um. pcells.py reads
# this table too. Dummies have every terminal on their bulk net.

DEVICES = {
    # local control
    "xien":   ("p",  2,     0.4,  1, "ENL",  "ENB",   "VDD"),
    "xienn":  ("n",  1,     0.45, 1, "ENL",  "ENB",   "VSS"),
    "xirp":   ("p",  2,     0.4,  1, "RLO",  "RHI",   "VDD"),
    "xirn":   ("n",  1,     0.45, 1, "RLO",  "RHI",   "VSS"),
    # IREF gate and diode, the leg unit and its cascode
    "xtrn":   ("n",  4,     0.45, 1, "IREF", "ENL",   "VBP"),
    "xtrp":   ("p",  8,     0.4,  1, "IREF", "ENB",   "VBP"),
    "xpin":   ("n",  1,     0.45, 1, "IREF", "ENB",   "VSS"),
    "xmpr":   ("p",  40,    4,    2, "PR",   "VBP",   "VDD"),
    "xmprc":  ("p",  40,    0.4,  2, "VBP",  "VBPC",  "PR"),
    # start-up path and VBPC
    "xmps":   ("p",  10,    1,    1, "NSD",  "VBP",   "VDD"),
    "xmnsd":  ("n",  6,     4,    1, "NSD",  "NSD",   "VSS"),
    "xmnsd2": ("n",  6,     4,    1, "NSD",  "NSD",   "VSS"),
    "xmbpc":  ("p",  5.5,   2,    1, "VBPC", "VBPC",  "VDD"),
    "xmsp1":  ("n",  12,    4,    2, "VBPC", "NSD",   "VSS"),
    # VBPM and VXREF
    "xmbm1":  ("p",  0.8,   0.4,  1, "VBPM", "VBPM",  "RBM"),
    "xmbm1b": ("p",  0.8,   0.4,  1, "VBPM", "VBPM",  "RBM"),
    "xmbm1c": ("p",  0.8,   0.4,  1, "VBPM", "VBPM",  "RBM"),
    "xmbm2":  ("p",  0.8,   0.4,  1, "BM2",  "VBPM",  "RBM"),
    "xsbm":   ("p",  4,     0.4,  1, "VBPM", "RLO",   "BM2"),
    "xrbm":   ("p",  19,    1,    1, "RBM",  "VSS",   "VDD"),
    "xmsm1":  ("n",  12,    4,    2, "VBPM", "NSD",   "VSS"),
    "xmsm2":  ("n",  36,    4,    6, "SM2",  "NSD",   "VSS"),
    "xssm":   ("n",  8,     0.45, 1, "VBPM", "RHI",   "SM2"),
    "xmxs":   ("p",  10,    5,    1, "PX",   "VBP",   "VDD"),
    "xmxc":   ("p",  10,    0.4,  1, "VXREF", "VBPC", "PX"),
    "xmxf":   ("p",  80,    0.4,  4, "VSS",  "VBPM",  "VXREF"),
    # VBNS
    "xmps2":  ("p",  10,    1,    1, "PS",   "VBP",   "VDD"),
    "xmpsc":  ("p",  40,    0.4,  2, "VBNS", "VBPC",  "PS"),
    "xmbns":  ("n",  5,     5,    1, "VBNS", "VBNS",  "VSS"),
    # VBNC, high range
    "xmpb":   ("p",  10,    1,    1, "PB",   "VBP",   "VDD"),
    "xmpbc":  ("p",  40,    0.4,  2, "VBNH", "VBPC",  "PB"),
    "xmbn1":  ("n",  2.6,   5,    1, "VBNH", "VBNH",  "VSS"),
    "xsbh":   ("n",  4,     0.45, 1, "VBNH", "RHI",   "VBNC"),
    "xcvbn":  ("n",  20,    11,   2, "VSS",  "VBNH",  "VSS"),
    # VBB and VBNC, low range
    "xbbn":   ("n",  12,    4,    2, "VBB",  "NSD",   "BBS"),
    "xbbs":   ("n",  4,     0.45, 1, "BBS",  "RLO",   "VSS"),
    "xbbd":   ("p",  10,    1,    1, "VBB",  "VBB",   "VDD"),
    "xrbl":   ("p",  12,    1,    1, "VBNR", "VBB",   "VDD"),
    "xrb":    ("n",  16,    0.45, 2, "VBNR", "INR",   "VSS"),
    "xrc":    ("n",  47,    0.6,  8, "DRR",  "VBNR",  "INR"),
    "xrcd":   ("p",  10,    1,    1, "DRR",  "DRR",   "VDD"),
    "xrci":   ("n",  6,     4,    1, "INR",  "NSD",   "VSS"),
    "xrcc":   ("n",  10,    10,   1, "VSS",  "VBNR",  "VSS"),
    "xsbr":   ("n",  4,     0.45, 1, "VBNR", "RLO",   "VBNC"),
    # VBN
    "xmpn":   ("p",  40,    4,    2, "PN",   "VBP",   "VDD"),
    "xmpnc":  ("p",  40,    0.4,  2, "VBN",  "VBPC",  "PN"),
    "xmnrc":  ("n",  40,    0.45, 4, "VBN",  "VBNS",  "NR"),
    "xmnr":   ("n",  24,    8,    2, "NR",   "VBN",   "VSS"),
    # VBA
    "xmpa":   ("p",  10,    1,    1, "PA",   "VBP",   "VDD"),
    "xmpac":  ("p",  40,    0.4,  2, "VBA",  "VBPC",  "PA"),
    "xmba1":  ("n",  5,     8,    1, "VBA",  "VBA",   "VSS"),
    "xmba2":  ("n",  5,     8,    1, "BA2",  "VBA",   "VSS"),
    "xmba2b": ("n",  5,     8,    1, "BA2",  "VBA",   "VSS"),
    "xmba2c": ("n",  5,     8,    1, "BA2",  "VBA",   "VSS"),
    "xsba":   ("n",  4,     0.45, 1, "VBA",  "RLO",   "BA2"),
    # wake kick
    "xkdn":   ("n",  0.5,   11,   1, "KDB",  "ENL",   "VSS"),
    "xkdp":   ("p",  2,     0.4,  1, "KDB",  "ENL",   "VDD"),
    "xkdc":   ("n",  6,     6,    1, "VSS",  "KDB",   "VSS"),
    "xkbp1":  ("p",  1,     0.4,  1, "KICKB", "ENL",  "VDD"),
    "xkbp2":  ("p",  1,     0.4,  1, "KICKB", "KDB",  "VDD"),
    "xkbn1":  ("n",  1,     0.45, 1, "KICKB", "ENL",  "KN"),
    "xkbn2":  ("n",  1,     0.45, 1, "KN",   "KDB",   "VSS"),
    "xkip":   ("p",  1,     0.4,  1, "KICK", "KICKB", "VDD"),
    "xkin":   ("n",  0.5,   0.45, 1, "KICK", "KICKB", "VSS"),
    "xkvbp":  ("n",  1,     6,    1, "VBP",  "KICK",  "VSS"),
    "xkvbn":  ("p",  2.5,   6,    1, "VBN",  "KICKB", "VDD"),
    "xknsd":  ("p",  2,     6,    1, "NSD",  "KICKB", "VDD"),
    # power-down clamps
    "xcbp":   ("p",  2,     0.4,  1, "VBP",  "ENL",   "VDD"),
    "xcbpc":  ("p",  2,     0.4,  1, "VBPC", "ENL",   "VDD"),
    "xcbpm":  ("p",  2,     0.4,  1, "VBPM", "ENL",   "VDD"),
    "xcxr":   ("p",  2,     0.4,  1, "VXREF", "ENL",  "VDD"),
    "xcbb1":  ("p",  2,     0.4,  1, "VBB",  "ENL",   "VDD"),
    "xcbb2":  ("p",  2,     0.4,  1, "VBB",  "RLO",   "VDD"),
    "xcnsd":  ("n",  1,     0.45, 1, "NSD",  "ENB",   "VSS"),
    "xcbn":   ("n",  1,     0.45, 1, "VBN",  "ENB",   "VSS"),
    "xcbnc":  ("n",  1,     0.45, 1, "VBNC", "ENB",   "VSS"),
    "xcbnr":  ("n",  1,     0.45, 1, "VBNR", "ENB",   "VSS"),
    "xcbnh":  ("n",  1,     0.45, 1, "VBNR", "RHI",   "VSS"),
    "xcinr":  ("n",  1,     0.45, 1, "INR",  "ENB",   "VSS"),
    "xcbns":  ("n",  1,     0.45, 1, "VBNS", "ENB",   "VSS"),
    "xcba":   ("n",  1,     0.45, 1, "VBA",  "ENB",   "VSS"),
    # dummies of the ratio rows
    "dba_l":  ("n",  5,     8,    1, "VSS",  "VSS",   "VSS"),
    "dba_r":  ("n",  5,     8,    1, "VSS",  "VSS",   "VSS"),
    "dnsd_l": ("n",  6,     4,    1, "VSS",  "VSS",   "VSS"),
    "dnsd_r": ("n",  6,     4,    1, "VSS",  "VSS",   "VSS"),
    "dbm_l":  ("p",  0.8,   0.4,  1, "VDD",  "VDD",   "VDD"),
    "dbm_r":  ("p",  0.8,   0.4,  1, "VDD",  "VDD",   "VDD"),
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Each row sits in its own tie ring, bottom to top, with a channel below and
# one above. A row lists its devices left to right and the orientation of
# most of them; flipped ones face the other way. The replica units face as
# their core units do: leg units gate up, leg cascodes gate down, sink units
# gate down, sink cascodes gate up, MB down, MC1 up, mirror cascode and
# degeneration down.

ROWS = [
    # ring, gate on top, devices, flipped, n-tap strip after
    ("p", False, ["xmnr", "dba_l", "xmba2", "xmba1", "xmba2b", "xmba2c", "dba_r",
                  "xmbns", "xmbn1"], []),
    ("p", True,  ["xmnrc", "xrc", "xrb", "xcvbn", "xrcc", "xkdc", "xkvbp", "xkdn"], ["xrb"]),
    ("p", True,  ["dnsd_l", "xmnsd", "xrci", "xmnsd2", "dnsd_r", "xmsp1", "xmsm1", "xmsm2",
                  "xbbn"], []),
    ("p", True,  ["xienn", "xirn", "xtrn", "xpin", "xssm", "xsbh", "xbbs", "xsbr", "xsba",
                  "xkbn1", "xkbn2", "xkin", "xcnsd", "xcbn", "xcbnc", "xcbnr", "xcbnh",
                  "xcinr", "xcbns", "xcba"], []),
    ("n", True,  ["xien", "xirp", "xtrp", "xkdp", "xkbp1", "xkbp2", "xkip", "xkvbn", "xknsd",
                  "xcbp", "xcbpc", "xcbpm", "xcxr", "xcbb1", "xcbb2"], []),
    ("n", False, ["xmprc", "xmpnc", "xmpsc", "xmpbc", "xmpac", "xmxc", "dbm_l", "xmbm1",
                  "xmbm1b", "xmbm2", "xmbm1c", "dbm_r", "xsbm", "xrbm"], []),
    ("n", True,  ["xmpr", "xmpn", "xmps", "xmps2", "xmpb", "xmpa", "xmxs", "xbbd", "xrbl",
                  "xrcd", "xmbpc"], ["xrbl"], ["xmpr", "xmpn"]),
    # The follower's body is VXREF, so it has a well and ring of its own.
    ("n", False, ["xmxf"], []),
]

ROW_GAP   = 3.0    # between neighbouring rings
RISER     = 0.6    # between risers left of the rings
DEVICE_GAP = 1.6

PORTS = ["VDD", "VSS", "IREF", "ENB", "RHI", "VBP", "VBPC", "VBPM", "VBN", "VBNC", "VBNS",
         "VBA", "VXREF", "VBB"]
PROBES = ["NSD", "RLO", "ENL"]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

block = Block("camsi_bias", DEVICES)
finger = block.finger


def ordered(nets):
    # supplies first, so the ring taps sit at the channel's edge
    first = [net for net in ("VSS", "VDD") if net in nets]
    return first + sorted(net for net in nets if net not in first)


def draw_row(kind, gate_top, names, flipped, strips, x, y, supply):
    # Nets below and above the row: a device with its gate on top takes its
    # source and drain below, and the other way round.
    below, above = set(), set()
    for name in names:
        _, _, _, _, drain, gate, source = DEVICES[name]
        up = gate_top != (name in flipped)
        (above if up else below).add(gate)
        (below if up else above).update((drain, source))
    below.add(supply)
    above.add(supply)

    first = len(block.tracks)
    low, top = block.channel(y, ordered(below))
    band = max(finger(name) for name in names)
    y_row = top + GATE_SIDE
    devices, gaps, at = [], [], x
    for name in names:
        up = gate_top != (name in flipped)
        y_device = y_row + band - finger(name) if up else y_row
        device = block.device(name, snap(at), snap(y_device), up)
        devices.append(device)
        at += device.width + (TAP_ROOM if name in strips else DEVICE_GAP)
        if name in strips:
            gaps.append(snap(at - TAP_ROOM / 2))
    high, top = block.channel(y_row + band + GATE_SIDE - TRACK / 2, ordered(above))

    # A row of tall units gets a supply track over its upper part and well
    # ties between the units, which keep every P+ area near a tie (LU.a).
    over = {}
    if strips:
        track = block.track(supply, snap(y_row + band - 3.0), POWER)
        block.tracks.append(track)
        over = {supply: [track]}
        for gap in gaps:
            block.strip(kind, gap, snap(y_row + band - 2 * finger(strips[0]) / 3), snap(y_row + band),
                        [track])
    for device in devices:
        local = over if over and device.y + 0.6 < over[supply][0].y < device.top - 0.6 else {}
        if device.gate_top:
            device.connect(local, low, high)
        else:
            device.connect(local, high, low)

    outer, _ = block.enclose(kind, devices, (x, y, x, top),
                             [track for track in block.tracks[first:] if track.net == supply])
    return devices, low, high, outer


rings = []
channels = []
y = 0.0
for kind, gate_top, names, flipped, *strips in ROWS:
    supply = "VDD" if kind == "n" else "VSS"
    if names == ["xmxf"]:
        supply = "VXREF"
    devices, low, high, outer = draw_row(kind, gate_top, names, flipped, strips[0] if strips else [],
                                         0.0, y, supply)
    rings.append(outer)
    channels += [low, high]
    y = outer[3] + ROW_GAP + 3.0

# ------------------------------------------------------------------------------
# Risers
# ------------------------------------------------------------------------------
# Every net on more than one track gets one Metal3 riser left of the rings,
# which joins all its tracks, the supplies' too, so the rings are joined in
# metal and not only through the substrate.

left = min(ring[0] for ring in rings) - 1.5
by_net = {}
for track in block.tracks:
    by_net.setdefault(track.net, []).append(track)

x = left
for net in sorted(by_net):
    tracks = by_net[net]
    if len(tracks) < 2:
        continue
    block.riser(net, snap(x), *tracks)
    x -= RISER

# ------------------------------------------------------------------------------
# Labels and output
# ------------------------------------------------------------------------------

labels = [(net, by_net[net][0]) for net in PORTS + PROBES]
block.write(labels)
