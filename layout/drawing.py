# ==============================================================================
# drawing.py    Placement and wiring helpers of the CAMSI layouts
# ==============================================================================

import math
import pathlib
import sys

import gdstk

ROOT   = pathlib.Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "pcells"
GDS    = ROOT / "build" / "gds"

# tie tile (w, l) in um, placed with a gap so that contacts of neighbours keep
# their spacing. pcells.py reads this table too.
TAP_TILE = (1, 2)
TAP_GAP  = 0.1

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV  = (1, 0)
POLY   = (5, 0)
CONT   = (6, 0)
M1     = (8, 0)
M2     = (10, 0)
M3     = (30, 0)
M4     = (50, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
TGO    = (44, 0)
M2TEXT = (10, 25)

TRACK     = 0.3     # signal track width
POWER     = 0.8     # supply track width
GAP       = 0.6     # track to track, clear of the wide-metal rule
GATE_SIDE = 1.3     # last gate-side track centre to active edge
DIFF_SIDE = 0.9     # last diffusion-side track centre to active edge
RING_GAP  = 1.6     # contents to the inner edge of a tie ring
UNIT_GAP  = 1.0     # between NMOS units of one array
TAP_ROOM  = 2.8     # between PMOS units, for an n-tap strip


def snap(value):
    return round(value / 0.005) * 0.005


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def pcell_name(kind, w, l, ng):
    return f"{'nmosHV' if kind == 'n' else 'pmosHV'}_w{w}_l{l}_ng{ng}".replace(".", "p")


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------
# One block a script. Its size table maps a device name to
# (type, w, l, ng, drain, gate, source), w and l in um. Dummies have every
# terminal on their bulk net.

class Block:
    def __init__(self, name, devices):
        self.name = name
        self.devices = devices
        self.top = gdstk.Cell(name)
        self.library = gdstk.Library("camsi", unit=1e-6, precision=1e-9)
        self.library.add(self.top)
        self.loaded = {}
        self.tracks = []

    def cell(self, name):
        if name not in self.loaded:
            path = PCELLS / f"{name}.gds"
            if not path.exists():
                sys.exit(f"{self.name}: {path} is missing, run layout/pcells.py first")
            for each in gdstk.read_gds(str(path)).cells:
                if each.name == name:
                    self.loaded[name] = each
                    self.library.add(each)
                    break
            else:
                sys.exit(f"{self.name}: {path} holds no cell {name}")
        return self.loaded[name]

    def place(self, name, x, y, **options):
        self.top.add(gdstk.Reference(self.cell(name), (x, y), **options))

    def rect(self, layer, x1, y1, x2, y2):
        self.top.add(gdstk.rectangle((min(x1, x2), min(y1, y2)), (max(x1, x2), max(y1, y2)),
                                     layer=layer[0], datatype=layer[1]))

    def via(self, kind, x, y):
        self.place(f"via_{kind}", x, y)

    def span(self, name):
        _, w, l, ng, *_ = self.devices[name]
        return ng * (l + 0.38) + 0.3

    def finger(self, name):
        _, w, l, ng, *_ = self.devices[name]
        return w / ng

    # --------------------------------------------------------------------------
    # Tracks
    # --------------------------------------------------------------------------

    def track(self, net, y, width):
        return Track(self, net, y, width)

    def channel(self, y, nets):
        # tracks stacked upward from y, one net a height
        return self.lanes(y, [(net,) for net in nets])

    def lanes(self, y, rows):
        # Tracks stacked upward from y, one row of nets a height, returned by
        # name with the top edge. Nets that share a height are used in
        # separate stretches of the row, which apart() checks once they are
        # tapped. A name after a colon tells apart two stretches of one net;
        # a name given twice keeps both tracks, lowest first.
        found = {}
        for names in rows:
            width = POWER if names[0].split(":")[0] in ("VSS", "VDD") else TRACK
            y += width / 2
            for name in names:
                track = Track(self, name.split(":")[0], snap(y), width)
                self.tracks.append(track)
                found.setdefault(name, []).append(track)
            y += width / 2 + GAP
        return found, y - GAP

    def apart(self):
        heights = {}
        for track in self.tracks:
            if track.xs:
                heights.setdefault(track.y, []).append((min(track.xs) - 0.3, max(track.xs) + 0.3, track.net))
        for y, spans in heights.items():
            spans.sort()
            for (_, end, net), (start, _, other) in zip(spans, spans[1:]):
                assert start - end >= 0.3, f"{self.name}: {net} and {other} meet at y = {y}"

    def riser(self, net, x, *links, ends=()):
        ys = []
        for track in links:
            assert track.net == net, (net, track.net)
            self.via("23", x, track.y)
            track.xs.append(x)
            ys.append(track.y)
        for y in ends:
            self.via("34", x, y)
            ys.append(y)
        self.rect(M3, x - 0.15, min(ys) - 0.15, x + 0.15, max(ys) + 0.15)

    def link(self, net, x, channels):
        # one riser joins the net's first track in each channel that holds it
        self.riser(net, snap(x), *[channel[net][0] for channel in channels if net in channel])

    def jog(self, y, x1, x2):
        self.rect(M4, x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)

    def label(self, net, track):
        x = (min(track.xs) + max(track.xs)) / 2
        self.top.add(gdstk.Label(net, (x, track.y), layer=M2TEXT[0], texttype=M2TEXT[1]))

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    def device(self, name, x, y, gate_top, swap=False):
        return Device(self, name, x, y, gate_top, swap)

    def row(self, names, x, pitch, y, gate_top, band=None, gap=None, flipped=()):
        # left to right, top-aligned in the band when the gate is on top
        placed = []
        for name in names:
            up = gate_top != (name in flipped)
            yy = y + band - self.finger(name) if (band and up) else y
            device = Device(self, name, snap(x), snap(yy), up)
            placed.append(device)
            x += pitch if gap is None else device.width + gap
        return placed

    # --------------------------------------------------------------------------
    # Tie rings and strips
    # --------------------------------------------------------------------------

    def ring(self, kind, inner):
        side, length = TAP_TILE
        step = length + TAP_GAP
        x0, y0 = inner[0] - RING_GAP - side, inner[1] - RING_GAP - side
        across = int((inner[2] - inner[0] + 2 * RING_GAP - TAP_GAP) / step) + 1
        up = int((inner[3] - inner[1] + 2 * RING_GAP + 2 * side) / step) + 1
        width = 2 * side + TAP_GAP + across * step
        height = up * step - TAP_GAP
        tile = f"{kind}tap_tile"
        for i in range(up):
            self.place(tile, x0, y0 + i * step)
            self.place(tile, x0 + width - side, y0 + i * step)
        for i in range(across):
            x = x0 + side + TAP_GAP + i * step
            self.place(tile, x + length, y0, rotation=math.pi / 2)
            self.place(tile, x + length, y0 + height - side, rotation=math.pi / 2)
        outer = (x0, y0, x0 + width, y0 + height)
        hole = (x0 + side, y0 + side, x0 + width - side, y0 + height - side)
        for layer, grow in ((ACTIV, 0), (M1, -0.08)):
            self.frame(layer, outer, hole, grow)
        if kind == "p":
            self.frame(PSD, outer, hole, 0.03)
        return outer, hole

    def frame(self, layer, outer, hole, grow):
        x1, y1, x2, y2 = outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow
        h1, h2, h3, h4 = hole[0] + grow, hole[1] + grow, hole[2] - grow, hole[3] - grow
        self.rect(layer, x1, y1, h1, y2)
        self.rect(layer, h3, y1, x2, y2)
        self.rect(layer, h1, y1, h3, h2)
        self.rect(layer, h1, h4, h3, y2)

    def strip(self, kind, x, y1, y2, supplies):
        side, length = TAP_TILE
        step = length + TAP_GAP
        count = int((y2 - y1 + TAP_GAP) / step) + 1
        x0 = snap(x - side / 2)
        for i in range(count):
            self.place(f"{kind}tap_tile", x0, y1 + i * step)
        y2 = y1 + count * step - TAP_GAP
        self.rect(ACTIV, x0, y1, x0 + side, y2)
        self.rect(M1, x0 + 0.08, y1 + 0.08, x0 + side - 0.08, y2 - 0.08)
        if kind == "p":
            self.rect(PSD, x0 - 0.03, y1 - 0.03, x0 + side + 0.03, y2 + 0.03)
        for track in supplies:
            assert y1 + 0.3 < track.y < y2 - 0.3, (x, track.net)
            track.tap(snap(x))

    def to_ring(self, track, outer, hole):
        for x in ((outer[0] + hole[0]) / 2, (outer[2] + hole[2]) / 2):
            track.tap(snap(x))

    def well(self, kind, inner, supplies=()):
        # tie ring with the thick-gate marker inside, and the n-well for PMOS;
        # each supply track ends on both sides of the ring
        outer, hole = self.ring(kind, inner)
        self.rect(TGO, hole[0] + 0.6, hole[1] + 0.6, hole[2] - 0.6, hole[3] - 0.6)
        if kind == "n":
            self.rect(NWELL, outer[0] - 0.24, outer[1] - 0.24, outer[2] + 0.24, outer[3] + 0.24)
        for track in supplies:
            self.to_ring(track, outer, hole)
        return outer, hole

    def enclose(self, kind, devices, edge, supplies):
        # well around the devices and the track box edge (x1, y1, x2, y2)
        return self.well(kind, bounds([d.box() for d in devices] + [edge]), supplies)

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    def write(self, labels):
        for track in self.tracks:
            track.draw()
        for net, track in labels:
            self.label(net, track)
        path = GDS / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))
        (x1, y1), (x2, y2) = self.top.bounding_box()
        print(f"{self.name} {x2 - x1:.2f} x {y2 - y1:.2f} um, {path}")


# ------------------------------------------------------------------------------
# Track
# ------------------------------------------------------------------------------

class Track:
    def __init__(self, block, net, y, width):
        self.block = block
        self.net, self.y, self.width = net, y, width
        self.xs = []
        self.taps = []

    def tap(self, x):
        # a Via1 closer than the via spacing becomes a Metal1 bridge
        for other in self.taps:
            if abs(other - x) < 0.45:
                self.block.rect(M1, min(x, other) - 0.145, self.y - 0.145,
                                max(x, other) + 0.145, self.y + 0.145)
                return
        self.block.via("12", x, self.y)
        self.taps.append(x)
        self.xs.append(x)

    def draw(self):
        if not self.xs:
            return
        self.block.rect(M2, min(self.xs) - 0.3, self.y - self.width / 2,
                        max(self.xs) + 0.3, self.y + self.width / 2)


# ------------------------------------------------------------------------------
# Device
# ------------------------------------------------------------------------------

class Device:
    def __init__(self, block, name, x, y, gate_top, swap=False):
        kind, w, l, ng, drain, gate, source = block.devices[name]
        self.block = block
        self.name, self.kind, self.l, self.ng = name, kind, l, ng
        self.finger = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        self.x, self.y, self.gate_top = x, y, gate_top
        self.gate = gate
        nets = [source if i % 2 == 0 else drain for i in range(ng + 1)]
        if swap:
            nets.reverse()
        self.columns = [(snap(x + i * self.pitch + 0.15), net) for i, net in enumerate(nets)]
        self.top = y + self.finger
        if gate_top:
            block.place(pcell_name(kind, w, l, ng), x, y)
        else:
            block.place(pcell_name(kind, w, l, ng), x, self.top, x_reflection=True)
        self.draw_gate()

    def draw_gate(self):
        # The PCell's poly ends 0.18 um past the active area, so a bar joins
        # the fingers there and carries the contacts.
        rect = self.block.rect
        x1 = self.x + 0.34
        x2 = self.x + (self.ng - 1) * self.pitch + 0.34 + self.l
        sign = 1 if self.gate_top else -1
        edge = self.top if self.gate_top else self.y
        rect(POLY, x1, edge + sign * 0.18, x2, edge + sign * 0.62)
        count = int((x2 - x1 - 0.30) / 0.36) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.18 - 0.08
        for i in range(count):
            cx = snap(start + i * 0.36)
            rect(CONT, cx, edge + sign * 0.32, cx + 0.16, edge + sign * 0.48)
        left, right = start - 0.05, start + (count - 1) * 0.36 + 0.21
        if right - left < 0.36:
            middle = (left + right) / 2
            left, right = middle - 0.18, middle + 0.18
        rect(M1, snap(left), edge + sign * 0.27, snap(right), edge + sign * 0.53)
        self.strap = edge + sign * 0.40
        self.gate_x = snap((x1 + x2) / 2)

    def connect(self, over, diffusion, gate):
        # source and drain columns, through Metal1 to tracks outside the active area
        rect = self.block.rect
        for x, net in self.columns:
            if net in over:
                track = over[net][0]
            elif net in diffusion:
                track = diffusion[net][0]
            else:
                raise SystemExit(f"{self.block.name}: no track for {self.name} {net}")
            inside = self.y + 0.2 < track.y < self.top - 0.2
            if not inside and self.gate_top:
                assert track.y < self.y, (self.name, net)
                rect(M1, x - 0.08, track.y - 0.145, x + 0.08, self.y + 0.1)
            elif not inside:
                assert track.y > self.top, (self.name, net)
                rect(M1, x - 0.08, self.top - 0.1, x + 0.08, track.y + 0.145)
            track.tap(x)
        if self.gate not in gate:
            raise SystemExit(f"{self.block.name}: no gate track for {self.name} {self.gate}")

        # gate strap
        track = gate[self.gate][0]
        x = self.gate_x
        rect(M1, x - 0.15, self.strap, x + 0.15, track.y)
        rect(M1, x - 0.15, track.y - 0.145, x + 0.15, track.y + 0.145)
        track.tap(x)

    def box(self):
        low = self.y - (0.7 if not self.gate_top else 0.6)
        high = self.top + (0.7 if self.gate_top else 0.6)
        return (self.x - 0.7, low, self.x + self.width + 0.7, high)
