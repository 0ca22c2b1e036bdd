# ======================================================================
# snola_core.py   SNOLA core drawn from SG13_dev PCells
# ======================================================================

import math
import os

import pya

OUTPUT = "build/gds/snola_core.gds"
GRID = 0.005

LAYERS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
STACK = list(LAYERS)

# cut layer, size, array space, enclosure (um)
CUTS = {
    "Metal1":    ((19, 0),  0.19, 0.29, 0.10),
    "Metal2":    ((29, 0),  0.19, 0.29, 0.10),
    "Metal3":    ((49, 0),  0.19, 0.29, 0.10),
    "Metal4":    ((66, 0),  0.19, 0.29, 0.10),
    "Metal5":    ((125, 0), 0.42, 0.42, 0.42),
    "TopMetal1": ((133, 0), 0.90, 1.06, 0.50),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("snola_core")


# ----------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------
def snap(value):
    return round(value / GRID) * GRID


def rect(x1, y1, x2, y2):
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def shape(cell, layer, box):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)


def draw(layer, x1, y1, x2, y2, cell=None):
    shape(cell or top, layer, rect(x1, y1, x2, y2))


def cut_array(cell, metal, box):
    (layer, datatype), size, space, enclosure = CUTS[metal]
    pitch = size + space
    inner = box.enlarged(-enclosure, -enclosure)
    columns = math.floor((inner.width() - size) / pitch + 1e-6) + 1
    rows = math.floor((inner.height() - size) / pitch + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no {metal} cut fits in {box}")
    left = snap(inner.center().x - ((columns - 1) * pitch + size) / 2)
    bottom = snap(inner.center().y - ((rows - 1) * pitch + size) / 2)
    shapes = cell.shapes(cell.layout().layer(layer, datatype))
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            shapes.insert(pya.DBox(x, y, x + size, y + size))


def via_stack(cell, box, bottom, upper):
    low, high = STACK.index(bottom), STACK.index(upper)
    for level in range(low, high + 1):
        shape(cell, STACK[level], box)
    for level in range(low, high):
        cut_array(cell, STACK[level], box)


def via(x1, y1, x2, y2, bottom, upper, cell=None):
    via_stack(cell or top, rect(x1, y1, x2, y2), bottom, upper)


def place(parent, child, x, y, trans=pya.DTrans.R0):
    return parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(trans, pya.DVector(x, y))))


def label(text, x, y, layer="TopMetal2"):
    number, _ = LAYERS[layer]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


NPN = pcell("npn13G2", Nx=1)
TAP = pcell("ptap1")


# ----------------------------------------------------------------------
# Plate pair (decoupling block)
# ----------------------------------------------------------------------
# rfcmim w=12u l=12u wfeed=10.8u turned a quarter clockwise: plate
# (0,0;12,12), PLUS feed on TopMetal1 over the top ring bar, MINUS feed
# on Metal5 through a gap in the bottom ring bar, guard ring Activ/Metal1
# from 3.6 to 5.6 um outside the plate.
PLATE         = 12.0
RING_OUTER    = 5.6
RING_INNER    = 3.6
RING_BOX      = 5.63
PLATE_TM1     = 0.36
FEED_LOW      = 0.6
FEED_HIGH     = 11.4
TM1_SPACE     = 1.64
RAIL_HALF     = 3.0
TV2_CLEAR     = 1.0
PAD_SLACK     = 0.1


def plate_pair(name):
    """Two 12 um rfcmim plates with their PLUS feeds on the top edge."""
    cell = layout.create_cell(name)
    plate = pcell("rfcmim", w="12u", l="12u", wfeed="10.8u")

    # plates on one shared ring column
    # Both plates keep the same orientation, so the contacts of the shared
    # column land exactly on each other.
    seam = (RING_OUTER + RING_INNER) / 2
    offsets = (-(seam + PLATE), seam)
    for offset in offsets:
        place(cell, plate, offset, PLATE, pya.DTrans.R270)

    half = seam + PLATE + RING_BOX
    bottom, upper = -RING_BOX, PLATE + RING_BOX
    feed_outer = seam + FEED_HIGH

    # PLUS bar over both feeds, strap landing on TopMetal2
    # The TopVia2 array of the landing starts 1 um above the plate, which
    # keeps every cut off the MIM.
    shape(cell, "TopMetal1", pya.DBox(-feed_outer, PLATE - PLATE_TM1, feed_outer, upper))
    landing = pya.DBox(-feed_outer, PLATE + TV2_CLEAR, feed_outer, upper)
    via_stack(cell, landing, "TopMetal1", "TopMetal2")

    # rail down the shared column
    via_stack(cell, pya.DBox(-RAIL_HALF, bottom, RAIL_HALF, landing.bottom), "TopMetal1", "TopMetal2")

    # MINUS ties in the ring gaps and gnd pads on TopMetal2
    pad_top = PLATE_TM1 - TM1_SPACE - PAD_SLACK
    for offset in offsets:
        gap = pya.DBox(offset + FEED_LOW, -RING_OUTER, offset + FEED_HIGH, -RING_INNER)
        via_stack(cell, gap, "Metal1", "Metal5")
        pad = pya.DBox(offset + FEED_LOW, -RING_OUTER, offset + FEED_HIGH, pad_top)
        via_stack(cell, pad, "Metal5", "TopMetal2")

    pins = {
        "plus_top": landing,
        "ring": pya.DBox(-half + 0.03, -RING_OUTER, half - 0.03, -RING_INNER),
        "half": half,
    }
    return cell, pins


def feed_resistor(name, width, length):
    """One rsil (b=0) with Metal2 pads on both heads."""
    cell = layout.create_cell(name)
    resistor = pcell("rsil", w=f"{width:g}u", l=f"{length:g}u", b=0)
    place(cell, resistor, 0, 0)

    # landing pads grown outward from the PCell's Metal1 heads
    # The heads are 0.26 um tall, too short for a Via1 with its end
    # enclosure, so each pad reaches 1 um beyond its head.
    reach = 1.0
    pad_low = pya.DBox(0.02, -0.33 - reach, width - 0.02, -0.07)
    pad_high = pya.DBox(0.02, length + 0.07, width - 0.02, length + 0.33 + reach)
    for pad in (pad_low, pad_high):
        via_stack(cell, pad, "Metal1", "Metal2")
    return cell, {"low": pad_low, "high": pad_high}


# ----------------------------------------------------------------------
# Mirror (bias block)
# ----------------------------------------------------------------------
NPN_X0       = 5.0      # first mirror device centre
NPN_PITCH    = 7.1
NPN_Y        = 4.7      # row centre, clears the pSD of the ground ties by 0.45
BAR_X        = 0.5      # left end of the rbm bars (EXTBlock)
BAR_Y0       = 9.35     # lowest bar centre, EXTBlock 0.31 above the npn pSD
BAR_PITCH    = 1.35
BAR_W        = "0.5u"
BAR_L        = 58.3
REM_X        = 31.5
REM_Y        = 1.6
RBB_X        = 32.4
RBB_Y        = 16.3
IREF_X       = 29.9     # iref riser on Metal3, 1 um wide
CAP_X        = 41.2     # MIM lower left
CAP_Y        = 0.8
CAP_SIDE     = 18.2
GND_TOP      = 1.0
BLOCK_W      = 60.5
BLOCK_H      = 19.8


def mirror_cuts(cell, cut, x1, y1, x2, y2, size, space, enclosure):
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-6))
    rows = max(1, int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-6))
    left = (x1 + x2) / 2 - (columns * pitch - space) / 2
    bottom = (y1 + y2) / 2 - (rows * pitch - space) / 2
    shapes = cell.shapes(layout.layer(*cut))
    for i in range(columns):
        for j in range(rows):
            x = left + i * pitch
            y = bottom + j * pitch
            shapes.insert(rect(x, y, x + size, y + size))


def mirror_stack(cell, x1, y1, x2, y2, bottom, upper):
    """Metal on every level from bottom to upper (1 = Metal1, 5 = Metal5) with Via1..Via4 between."""
    for level in range(bottom, upper + 1):
        draw(STACK[level - 1], x1, y1, x2, y2, cell)
    for level in range(bottom, upper):
        # 0.29 spacing holds for arrays larger than three by three as well
        mirror_cuts(cell, CUTS[STACK[level - 1]][0], x1, y1, x2, y2, 0.19, 0.29, 0.05)


def mirror(name, bars, rem_length):
    cell = layout.create_cell(name)
    bar = pcell("rppd", w=BAR_W, l=f"{BAR_L}u", b=0)
    rem = pcell("rppd", w="2u", l=f"{rem_length}u", b=0)
    rbb = pcell("rppd", w="1u", l="1.54u", b=0)
    cap = pcell("cmim", w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")

    # ground bar and substrate ties
    draw("Metal1", 0, 0, BLOCK_W, GND_TOP, cell)
    npn_xs = [NPN_X0 + k * NPN_PITCH for k in range(4)]
    for x in npn_xs:
        for offset in (-2.0, 2.0):
            place(cell, TAP, x + offset - 0.39, 0.11)

    # mirror devices, collectors up to iref, bases down to mb
    c_bus = NPN_Y + 2.2
    b_bus = NPN_Y - 2.1
    for x in npn_xs:
        place(cell, NPN, x, NPN_Y)
        draw("Metal1", x - 0.4, NPN_Y + 1.01, x + 0.4, c_bus + 0.2, cell)
        draw("Metal1", x - 0.4, b_bus - 0.2, x + 0.4, NPN_Y - 1.02, cell)
    draw("Metal1", BAR_X + 0.18, c_bus - 0.2, IREF_X + 1.0, c_bus + 0.2, cell)
    draw("Metal1", 0.1 if bars % 2 == 0 else npn_xs[0] - 0.4, b_bus - 0.2,
         npn_xs[-1] + 3.3, b_bus + 0.2, cell)

    # emitter bus to rem on Metal2
    rem_top = REM_Y + rem_length + 0.13
    rem_mid = REM_X + 1.0
    draw("Metal2", npn_xs[0], NPN_Y - 0.3, rem_mid + 0.3, NPN_Y + 0.3, cell)
    draw("Metal2", rem_mid - 0.3, NPN_Y - 0.3, rem_mid + 0.3, rem_top + 0.3, cell)
    mirror_cuts(cell, CUTS["Metal1"][0], rem_mid - 0.3, rem_top, rem_mid + 0.3, rem_top + 0.3, 0.19, 0.29, 0.05)

    # rem to ground
    place(cell, rem, REM_X, REM_Y)
    draw("Metal1", REM_X + 0.02, 0, REM_X + 1.98, REM_Y - 0.13, cell)

    # rbm bars, iref at the lowest, mb at the highest
    ys = [BAR_Y0 + k * BAR_PITCH for k in range(bars)]
    origin_x = BAR_X + BAR_L + 0.61
    left_pad = (BAR_X + 0.18, BAR_X + 0.48)
    right_pad = (origin_x + 0.13, origin_x + 0.43)
    for y in ys:
        place(cell, bar, origin_x, y - 0.25, pya.DTrans.R90)
    for k in range(bars - 1):
        pad = right_pad if k % 2 == 0 else left_pad
        draw("Metal1", pad[0], ys[k] - 0.23, pad[1], ys[k + 1] + 0.23, cell)
    draw("Metal1", left_pad[0], c_bus - 0.2, left_pad[1], ys[0] + 0.23, cell)

    # mb end of the bars
    top_y = ys[-1]
    if bars % 2 == 0:
        draw("Metal1", 0.1, top_y - 0.23, left_pad[1], top_y + 0.23, cell)
        draw("Metal2", 0.1, b_bus - 0.2, 0.5, top_y + 0.23, cell)
        mirror_cuts(cell, CUTS["Metal1"][0], 0.1, top_y - 0.23, 0.5, top_y + 0.23, 0.19, 0.29, 0.05)
        mirror_cuts(cell, CUTS["Metal1"][0], 0.1, b_bus - 0.2, 0.5, b_bus + 0.2, 0.19, 0.29, 0.05)
    else:
        # Metal5 tab past the plate, so the stack stays clear of the MIM
        draw("Metal5", CAP_X + CAP_SIDE, top_y - 0.5, BLOCK_W, top_y + 0.5, cell)
        mirror_stack(cell, right_pad[0] - 0.2, top_y - 0.4, right_pad[1] + 0.5, top_y + 0.4, 1, 5)

    # mb bus on to the bottom plate
    mb_x = npn_xs[-1] + 2.6
    draw("Metal2", mb_x, b_bus - 0.2, CAP_X - 0.6, b_bus + 0.2, cell)
    mirror_cuts(cell, CUTS["Metal1"][0], mb_x, b_bus - 0.2, mb_x + 0.7, b_bus + 0.2, 0.19, 0.29, 0.05)
    draw("Metal5", CAP_X - 1.6, b_bus - 0.4, CAP_X - 0.6, b_bus + 0.4, cell)
    mirror_stack(cell, CAP_X - 1.6, b_bus - 0.4, CAP_X - 0.8, b_bus + 0.4, 2, 5)

    # MIM, top plate to iref through a TopMetal1 feed
    place(cell, cap, CAP_X, CAP_Y)
    mirror_stack(cell, IREF_X, c_bus - 0.2, IREF_X + 1.0, c_bus + 0.4, 1, 3)
    draw("Metal3", IREF_X, c_bus - 0.2, IREF_X + 1.0, BLOCK_H, cell)
    feed_y = CAP_Y + 9.2
    mirror_stack(cell, IREF_X, feed_y - 0.6, IREF_X + 1.8, feed_y + 0.6, 3, 5)
    draw("TopMetal1", IREF_X - 0.3, feed_y - 0.9, CAP_X + 1.0, feed_y + 0.9, cell)
    mirror_cuts(cell, CUTS["Metal5"][0], IREF_X, feed_y - 0.6, IREF_X + 1.8, feed_y + 0.6, 0.42, 0.42, 0.1)

    # rbb, iref below and bb above
    place(cell, rbb, RBB_X, RBB_Y)
    rbb_mid = RBB_X + 0.5
    a_pad = RBB_Y - 0.28
    b_pad = RBB_Y + 1.82
    mirror_stack(cell, RBB_X + 0.02, a_pad - 0.15, RBB_X + 0.98, a_pad + 0.15, 1, 3)
    draw("Metal3", IREF_X, a_pad - 0.25, RBB_X + 0.98, a_pad + 0.25, cell)
    mirror_stack(cell, RBB_X + 0.02, b_pad - 0.15, RBB_X + 0.98, b_pad + 0.15, 1, 3)
    draw("Metal3", rbb_mid - 0.5, b_pad - 0.15, rbb_mid + 0.5, BLOCK_H, cell)

    pins = {
        "iref": pya.DBox(IREF_X, BLOCK_H - 1.0, IREF_X + 1.0, BLOCK_H),
        "bb":   pya.DBox(rbb_mid - 0.5, BLOCK_H - 1.0, rbb_mid + 0.5, BLOCK_H),
        "gnd":  pya.DBox(0, 0, BLOCK_W, GND_TOP),
    }
    return cell, pins


# ----------------------------------------------------------------------
# Floorplan (um, p/n axis at y = 0, p side above)
# ----------------------------------------------------------------------
PITCH     = 7.11        # npn slot pitch, the pSD of neighbours abut
BUS_NEAR  = 4.6         # first Metal3 bus from the npn centre
BUS_STEP  = 1.5
STRAP_W   = 4.0
TAP_X     = 3.69        # ptap1 origin right of the npn centre, 0.31 pSD space

LEFT      = 0.0
RIGHT     = 281.0

MIRROR1_X = 2.0
MIRROR3_X = 99.3
CIN_X     = 37.6        # cmim origin
CIN_Y     = 13.1
B1_LEVEL  = 18.6        # b1 hop from the Q1 base bus to the Cin top plate
B1_HOP    = 2.0
Q1_X      = 72.0
Q2_X      = 89.6
STAGE2_X  = 186.5

PAIR_CB1  = 108.5       # centres of the plate pairs
PAIR_V1   = PAIR_CB1 + 46.0
PAIR_CB2  = PAIR_V1 + 58.0
PAIR_V2   = PAIR_CB2 + 46.0
LANE      = 20.0        # strap lane over a plate pair, beyond its PLUS bar

CM_Y      = 17.9        # centre of the interstage and output caps
BB_Y      = 11.0        # bias risers leave the mirrors on Metal4 here
IREF_Y    = 13.0
VB2_Y     = -12.0
VCC_Y     = -14.0
FEED_Y    = -20.0

# strap centres along the top edge, left to right
STRAP_X = {
    "b1":  49.0,
    "bb1": 64.5,
    "e1":  70.5,
    "c1":  76.5,
    "x1":  82.5,
    "b2":  PAIR_CB1 - LANE,
    "o1":  PAIR_CB1 + LANE,
    "b3":  PAIR_V1 + LANE,
    "bb3": PAIR_V1 + LANE + 6.0,
    "e3":  PAIR_V1 + LANE + 12.0,
    "b4":  PAIR_CB2 - LANE,
    "o2":  PAIR_CB2 + LANE,
}

straps = []             # (net, foot y, edge y, x) for the length table
runs = []               # (net, metal, um) of side runs inside the core


def strap(net, x, foot, edge):
    """TopMetal2 strap from the centre of its foot stack to the edge."""
    sign = 1 if edge > foot else -1
    draw("TopMetal2", x - STRAP_W / 2, foot - sign * 1.2, x + STRAP_W / 2, edge)
    straps.append((net, foot, edge, x))


# ----------------------------------------------------------------------
# Pair columns
# ----------------------------------------------------------------------
# Every instance is unrotated. Each pin leaves its npn sideways to a
# vertical Metal3 bus of its net: collectors on Metal1 above the device,
# bases on Metal1 below it, emitters on Metal2 through the middle. The p
# buses run on the left and the n buses on the right, so the two halves
# of a pair couple only through the column. A ptap1 right of every npn
# ties to the right Metal1 spine, and lines past both ends of the column
# join the two spines.
class Column:
    def __init__(self, x, devices, left, right):
        self.x = x
        self.devices = devices
        self.bus = {}
        for side, nets in ((-1, left), (1, right)):
            for index, net in enumerate(nets):
                self.bus[net] = x + side * (BUS_NEAR + BUS_STEP * index)
        self.spine = (x - BUS_NEAR - BUS_STEP * (len(left) - 1) - 1.2,
                      x + BUS_NEAR + BUS_STEP * (len(right) - 1) + 1.2)
        self.reach = {}

    def touch(self, net, y):
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))

    def build(self):
        x = self.x
        for name, y, nets in self.devices:
            place(top, NPN, x, y)
            collector, base, emitter = nets
            bus = self.bus[collector]
            draw("Metal1", x - 0.6, y + 1.01, x + 0.6, y + 2.9)
            draw("Metal1", x, y + 2.3, bus, y + 2.9)
            via(bus - 0.35, y + 2.25, bus + 0.35, y + 2.95, "Metal1", "Metal3")
            self.touch(collector, y + 2.6)
            bus = self.bus[base]
            draw("Metal1", x - 0.6, y - 2.9, x + 0.6, y - 1.02)
            draw("Metal1", x, y - 2.9, bus, y - 2.3)
            via(bus - 0.35, y - 2.95, bus + 0.35, y - 2.25, "Metal1", "Metal3")
            self.touch(base, y - 2.6)
            bus = self.bus[emitter]
            draw("Metal2", x, y - 0.5, bus, y + 0.5)
            via(bus - 0.35, y - 0.35, bus + 0.35, y + 0.35, "Metal2", "Metal3")
            self.touch(emitter, y)

        # ties and spines
        left, right = self.spine
        for _, y, _ in self.devices:
            place(top, TAP, x + TAP_X, y - 0.39)
            draw("Metal1", x + TAP_X + 0.14, y - 0.3, right, y + 0.3)
        ys = sorted(y for _, y, _ in self.devices)
        self.bottom, self.top = ys[0] - 3.33 - 0.7, ys[-1] + 3.78 + 0.7
        for line in (self.bottom, self.top):
            draw("Metal1", left - 0.3, line - 0.3, right + 0.3, line + 0.3)
        for spine in self.spine:
            draw("Metal1", spine - 0.3, self.bottom - 0.3, spine + 0.3, self.top + 0.3)

    def buses(self, exits):
        for net, (low, high) in self.reach.items():
            low, high = low - 0.35, high + 0.35
            if net in exits:
                level = exits[net]
                low, high = min(low, level - 0.4), max(high, level + 0.4)
            bus = self.bus[net]
            draw("Metal3", bus - 0.4, low, bus + 0.4, high)


def fan_out(column, net, level, target):
    """Bus end up to Metal4 at level, across to target, up to Metal5."""
    bus = column.bus[net]
    runs.append((net, "Metal4", abs(target - bus)))
    via(bus - 0.4, level - 0.4, bus + 0.4, level + 0.4, "Metal3", "Metal4")
    draw("Metal4", bus - 0.4, level - 0.4, target + 0.4, level + 0.4)
    via(target - 0.4, level - 0.4, target + 0.4, level + 0.4, "Metal4", "Metal5")


def strap_foot(x, level, bottom="Metal5"):
    """Stack from the fan-out up to TopMetal2 at the foot of a strap."""
    via(x - STRAP_W / 2, level - 1.2, x + STRAP_W / 2, level + 1.2, bottom, "TopMetal2")


# Q1 and Q2: A B B _ A A B from the bottom, A (p) at -3, +1, +2 and B (n)
# at -2, -1, +3, both centroids on the axis.
# Q3 and Q4 share one column of eight slots, Q3 Q4 Q4 Q3 Q3 Q4 Q4 Q3 from
# the bottom, p and n of each pair as ABBA (Q3: p n n p, Q4: p n n p).
# Q4 takes the inner slots, which keeps its common-base bus short.
def stage1(prefix, c, b, e):
    pattern = {-3: "pa", -2: "na", -1: "nb", 1: "pb", 2: "pc", 3: "nc"}
    devices = []
    for slot, suffix in pattern.items():
        side = suffix[0]
        devices.append((f"x{prefix}{suffix}", slot * PITCH, (c + side, b + side, e + side)))
    return devices


# Buses run nearest first. The base sits between collector and emitter
# in the common-base column, so the output sees its input only past an AC
# ground, and away from the collector in the common-emitter ones. The Q4
# base bus b4p runs on the right, next to its cb2 strap.
Q1 = Column(Q1_X, stage1("q1", "c1", "b1", "e1"),
            ["c1p", "e1p", "b1p"], ["c1n", "e1n", "b1n"])
Q2 = Column(Q2_X, stage1("q2", "o1", "b2", "x1"),
            ["o1p", "b2p", "x1p"], ["o1n", "b2n", "x1n"])

stage2_slots = [("xq3pa", "p", 3), ("xq4pa", "p", 4), ("xq4na", "n", 4), ("xq3na", "n", 3),
                ("xq3nb", "n", 3), ("xq4nb", "n", 4), ("xq4pb", "p", 4), ("xq3pb", "p", 3)]
stage2_devices = []
for index, (name, side, pair) in enumerate(stage2_slots):
    y = (index - 3.5) * PITCH
    nets = ("m2", "b3", "e3") if pair == 3 else ("o2", "b4", "m2")
    stage2_devices.append((name, y, tuple(net + side for net in nets)))
STAGE2 = Column(STAGE2_X, stage2_devices,
                ["o2p", "m2p", "e3p", "b3p"], ["b4p", "b3n", "e3n", "b4n", "m2n", "o2n"])

for column in (Q1, Q2, STAGE2):
    column.build()

# fan-out levels, above the columns for the p nets and below for the n nets
# Nets whose Metal4 runs do not overlap share a level. The runs under a
# plate pair stay clear of its ring ties, and the feet in the pair lanes
# stay clear of its plates.
LEVELS = {
    Q1:     {"c1p": 24.6, "e1p": 23.2, "b1p": 18.6,
             "c1n": 24.6, "e1n": 23.2, "b1n": 18.6},
    Q2:     {"o1p": 24.6, "b2p": 23.2, "x1p": 21.8,
             "o1n": 24.6, "b2n": 23.2, "x1n": 21.8},
    STAGE2: {"b3p": 24.6, "o2p": 24.6, "e3p": 26.0, "b4p": 23.2,
             "b3n": 24.6, "o2n": 24.6, "e3n": 26.0, "b4n": 23.2},
}
for column, levels in LEVELS.items():
    column.buses({net: level if net[-1] == "p" else -level for net, level in levels.items()})

# plate band, its rings 0.31 um of pSD clear of the Q2 devices below
PLATE_Y = 31.5
TOP = PLATE_Y + PLATE + RING_BOX
BOTTOM = -TOP
for column, levels in LEVELS.items():
    for net, level in levels.items():
        lane = min(abs(STRAP_X[net[:-1]] - pair) for pair in (PAIR_CB1, PAIR_V1, PAIR_CB2, PAIR_V2))
        if abs(lane - LANE) < 1e-6 and level > PLATE_Y - 2.5:
            raise ValueError(f"foot of {net} reaches the plates of its lane")


# ----------------------------------------------------------------------
# Fan-out and straps of the stage devices
# ----------------------------------------------------------------------
def side_nets(side):
    sign = 1 if side == "p" else -1
    edge = TOP if side == "p" else BOTTOM
    return sign, edge


for column, levels in LEVELS.items():
    for net, level in levels.items():
        sign, edge = side_nets(net[-1])
        if net[:-1] == "b1":
            continue
        target = STRAP_X[net[:-1]]
        fan_out(column, net, sign * level, target)
        strap_foot(target, sign * level)
        strap(net, target, sign * level, edge)


# ----------------------------------------------------------------------
# Input caps, interstage caps, output caps
# ----------------------------------------------------------------------
CIN = pcell("cmim", w="23.04u", l="23.04u")
CM = pcell("cmim", w="2.66u", l="2.66u")
COUT = pcell("cmim", w="2.53u", l="2.53u")

for side in "pn":
    sign, edge = side_nets(side)

    # Cin, bottom plate to the input on the left edge
    low = CIN_Y if side == "p" else -CIN_Y - 23.04
    place(top, CIN, CIN_X, low)
    middle = low + 11.52
    draw("Metal5", CIN_X - 3.6, middle - 1.2, CIN_X, middle + 1.2)
    via(CIN_X - 3.6, middle - 1.2, CIN_X - 1.6, middle + 1.2, "Metal5", "TopMetal2")
    draw("TopMetal2", LEFT, middle - 1.2, CIN_X - 1.6, middle + 1.2)
    label("in" + side, LEFT + 1, middle)
    runs.append(("in" + side, "TopMetal2", CIN_X - 2.6 - LEFT))

    # b1 strap straight off the Cin top plate
    plate_edge = low + 23.04 if side == "p" else low
    foot = plate_edge - sign * 3.0
    via(STRAP_X["b1"] - 2, foot - 1.2, STRAP_X["b1"] + 2, foot + 1.2, "TopMetal1", "TopMetal2")
    strap("b1" + side, STRAP_X["b1"], foot, edge)

    # Q1 bases over to the top plate on TopMetal2
    bus = Q1.bus["b1" + side]
    level = sign * B1_LEVEL
    hop = Q1_X - B1_HOP
    via(bus - 0.4, level - 0.4, bus + 0.4, level + 0.4, "Metal3", "Metal4")
    draw("Metal4", min(bus - 0.4, hop - 1.0), level - 0.4, max(bus + 0.4, hop + 1.0), level + 0.4)
    via(hop - 1.0, level - 1.0, hop + 1.0, level + 1.0, "Metal4", "TopMetal2")
    pad = CIN_X + 23.04 - 2.5
    via(pad - 2.0, level - 1.0, pad + 2.0, level + 1.0, "TopMetal1", "TopMetal2")
    draw("TopMetal2", pad - 2.0, level - 1.0, hop + 1.0, level + 1.0)
    runs.append(("b1" + side, "TopMetal2", hop - pad))

    # Cm under the o1 strap, its bottom plate across to the Q3 bases
    for cap, size, net, onward in ((CM, 2.66, "o1", "b3"), (COUT, 2.53, "o2", None)):
        x = STRAP_X[net]
        y = sign * CM_Y
        place(top, cap, x - size / 2, y - size / 2)
        via(x - 1, y - 1, x + 1, y + 1, "TopMetal1", "TopMetal2")
        level = LEVELS[Q2 if net == "o1" else STAGE2][net + side]
        draw("TopMetal2", x - STRAP_W / 2, y - sign * 1, x + STRAP_W / 2, sign * level)
        runs.append((net + side, "TopMetal2", level - CM_Y))
        if onward:
            bus = STAGE2.bus[onward + side]
            draw("Metal5", x + size / 2, y - 0.4, bus + 0.4, y + 0.4)
            via(bus - 0.4, y - 0.4, bus + 0.4, y + 0.4, "Metal3", "Metal5")
            runs.append((onward + side, "Metal5", abs(bus - x)))
        else:
            draw("Metal5", x + size / 2, y - 0.4, RIGHT, y + 0.4)
            runs.append(("out" + side, "Metal5", RIGHT - x))
            via(RIGHT - 4, y - 1.2, RIGHT, y + 1.2, "Metal5", "TopMetal2")
            label("out" + side, RIGHT - 1, y)


# ----------------------------------------------------------------------
# Mirrors and their bias risers
# ----------------------------------------------------------------------
# Each mirror sits on the axis beside the pair it feeds. Its bb riser
# climbs on TopMetal1 past the stage column to a strap on either edge,
# because bb1 and bb3 are single nets labelled on both edges.
MIRROR1, MIRROR1_PINS = mirror("snola_mirror1", 4, 4.29)
MIRROR3, MIRROR3_PINS = mirror("snola_mirror3", 5, 3.88)
mirror_y = -BLOCK_H / 2

for cell, pins, x, bb, iref in ((MIRROR1, MIRROR1_PINS, MIRROR1_X, "bb1", "iref1"),
                                (MIRROR3, MIRROR3_PINS, MIRROR3_X, "bb3", "iref3")):
    place(top, cell, x, mirror_y)

    # bb riser to both straps
    pin = pins["bb"].moved(pya.DVector(x, mirror_y))
    riser = STRAP_X[bb]
    draw("Metal3", pin.left, pin.bottom, pin.right, BB_Y + 0.4)
    via(pin.left, BB_Y - 0.4, pin.right, BB_Y + 0.4, "Metal3", "Metal4")
    draw("Metal4", pin.left, BB_Y - 0.4, riser + 1, BB_Y + 0.4)
    via(riser - 1, BB_Y - 0.82, riser + 1, BB_Y + 0.82, "Metal4", "TopMetal1")
    level = LEVELS[Q1]["c1p"] if bb == "bb1" else LEVELS[STAGE2]["b3p"]
    draw("TopMetal1", riser - 1, -level - 1.2, riser + 1, level + 1.2)
    for sign, edge in ((1, TOP), (-1, BOTTOM)):
        via(riser - STRAP_W / 2, sign * level - 1.2, riser + STRAP_W / 2, sign * level + 1.2,
            "TopMetal1", "TopMetal2")
        strap(bb, riser, sign * level, edge)

    # iref on Metal5 to the nearer side edge
    pin = pins["iref"].moved(pya.DVector(x, mirror_y))
    draw("Metal3", pin.left, pin.bottom, pin.right, IREF_Y + 0.4)
    via(pin.left, IREF_Y - 0.4, pin.right, IREF_Y + 0.4, "Metal3", "Metal5")
    if iref == "iref1":
        draw("Metal5", LEFT, IREF_Y - 0.4, pin.right, IREF_Y + 0.4)
        via(LEFT, IREF_Y - 1.2, LEFT + 4, IREF_Y + 1.2, "Metal5", "TopMetal2")
        label(iref, LEFT + 1, IREF_Y)
    else:
        draw("Metal5", pin.left, IREF_Y - 0.4, RIGHT, IREF_Y + 0.4)
        via(RIGHT - 4, IREF_Y - 1.2, RIGHT, IREF_Y + 1.2, "Metal5", "TopMetal2")
        label(iref, RIGHT - 1, IREF_Y)

    # ground bar on to the neighbouring spines
    bar = pins["gnd"].moved(pya.DVector(x, mirror_y))
    draw("Metal1", bar.left - 1.5, bar.bottom, bar.right + 1.5, bar.top)


# ----------------------------------------------------------------------
# Plate pairs, rails and feed resistors
# ----------------------------------------------------------------------
# One pair a side for each of cb1, v1, cb2 and v2, its PLUS bar on the
# edge under the label. A TopMetal2 rail joins the two sides across the
# core down the pairs' shared ring columns, and the rsil feed lands on the
# rail below the n-side devices.
PAIR, PAIR_PINS = plate_pair("snola_plate_pair")
CB_FEED, CB_FEED_PINS = feed_resistor("snola_feed_cb", 1.0, 1.57)
V_FEED, V_FEED_PINS = feed_resistor("snola_feed_v", 8.0, 2.14)
half = PAIR_PINS["half"]
rail = 3.0

for x, net, feed, pins, supply, supply_y in ((PAIR_CB1, "cb1", CB_FEED, CB_FEED_PINS, "vb2", VB2_Y),
                                            (PAIR_V1, "v1", V_FEED, V_FEED_PINS, "vcc", VCC_Y),
                                            (PAIR_CB2, "cb2", CB_FEED, CB_FEED_PINS, "vb2", VB2_Y),
                                            (PAIR_V2, "v2", V_FEED, V_FEED_PINS, "vcc", VCC_Y)):
    place(top, PAIR, x, PLATE_Y)
    place(top, PAIR, x, -PLATE_Y, pya.DTrans.M0)
    ring_low = PLATE_Y - RING_BOX
    draw("TopMetal2", x - rail, -ring_low - 2, x + rail, ring_low + 2)
    label(net, x - 15.5, TOP - 1)
    label(net, x - 15.5, BOTTOM + 1)

    # feed, low head on the rail, high head up to the supply line
    width = pins["low"].width() + 0.04
    fx = x - width / 2
    place(top, feed, fx, FEED_Y)
    low = pins["low"].moved(pya.DVector(fx, FEED_Y))
    high = pins["high"].moved(pya.DVector(fx, FEED_Y))
    via(x - 1.5, low.top - 3.0, x + 1.5, low.top, "Metal2", "TopMetal2")
    draw("Metal2", high.left, high.center().y, high.right, supply_y)
    via(x - 0.4, supply_y - 0.4, x + 0.4, supply_y + 0.4, "Metal2", "Metal4")
    place(top, TAP, x + width / 2 + 1.0, FEED_Y)
    draw("Metal1", x + width / 2 + 1.14, -ring_low - 0.5, x + width / 2 + 1.64, FEED_Y + 0.69)

# supply lines from the right edge
# vcc steps down past the outn pad before it reaches the edge.
VCC_PAD_Y = -22.3
draw("Metal4", PAIR_CB1 - 0.4, VB2_Y - 0.4, RIGHT, VB2_Y + 0.4)
draw("Metal4", PAIR_V1 - 0.4, VCC_Y - 0.4, RIGHT - 4.6, VCC_Y + 0.4)
draw("Metal4", RIGHT - 5.4, VCC_PAD_Y - 0.4, RIGHT - 4.6, VCC_Y + 0.4)
draw("Metal4", RIGHT - 5.4, VCC_PAD_Y - 0.4, RIGHT, VCC_PAD_Y + 0.4)
for net, y in (("vb2", VB2_Y), ("vcc", VCC_PAD_Y)):
    via(RIGHT - 4, y - 1.2, RIGHT, y + 1.2, "Metal4", "TopMetal2")
    label(net, RIGHT - 1, y)

# ring bars of neighbouring pairs joined
for left, right in ((PAIR_CB1, PAIR_V1), (PAIR_CB2, PAIR_V2)):
    for sign in (1, -1):
        draw("Metal1", left + half - 1.0, sign * (PLATE_Y - RING_OUTER),
             right - half + 1.0, sign * (PLATE_Y - RING_INNER))


# ----------------------------------------------------------------------
# Ground
# ----------------------------------------------------------------------
# Spines under a plate pair climb into its ring. The mesh reaches
# TopMetal2 at the left edge beside mirror 1 and at the right edge on the
# v2 ring.
for column in (Q1, Q2, STAGE2):
    for spine in column.spine:
        if PAIR_CB1 - half < spine < PAIR_V2 + half:
            draw("Metal1", spine - 0.3, -(PLATE_Y - RING_INNER), spine + 0.3, PLATE_Y - RING_INNER)

draw("Metal1", LEFT, mirror_y - 2.6, LEFT + 4, mirror_y + 1.0)
via(LEFT, mirror_y - 3.1, LEFT + 4, mirror_y - 0.5, "Metal1", "TopMetal2")
label("gnd", LEFT + 1, mirror_y - 1.8)
ring_x = PAIR_V2 + half - 0.03
via(ring_x - 2, PLATE_Y - RING_OUTER, ring_x, PLATE_Y - RING_INNER, "Metal1", "TopMetal2")
draw("TopMetal2", ring_x - 2, PLATE_Y - RING_OUTER, RIGHT, PLATE_Y - RING_INNER)
label("gnd", RIGHT - 1, PLATE_Y - RING_OUTER + 1)


# ----------------------------------------------------------------------
# Coil port labels
# ----------------------------------------------------------------------
for net, foot, edge, x in straps:
    label(net, x, edge - (1 if edge > 0 else -1))


# ----------------------------------------------------------------------
# Strap table and output
# ----------------------------------------------------------------------
# A strap runs from the centre of its foot stack, where the net leaves
# its device cluster or plate, to the edge. The plate rails v1 and v2 are
# labelled on the plate landing itself. The common-base bases have no
# strap, so their whole path from the farthest base to the label is given.
box = top.dbbox()
print(f"core bounding box {box}, {box.width():.1f} x {box.height():.1f} um")
print()
print(f"{'strap':8s} {'x um':>8s} {'foot y um':>10s} {'drawn um':>9s} {'planned um':>11s}")
planned = {"e1": 10.0, "e3": 10.0}
rows = [(net, x, foot, abs(edge - foot)) for net, foot, edge, x in straps
        if net[:2] not in ("b2", "b4")]
rows += [(net, PAIR_V1 if net == "v1" else PAIR_V2, edge, 0.0)
         for net in ("v1", "v2") for edge in (TOP, BOTTOM)]
for net, x, foot, length in sorted(rows, key=lambda row: (row[2] < 0, row[1])):
    print(f"{net:8s} {x:8.2f} {foot:10.2f} {length:9.2f} {planned.get(net[:2], 15.0):11.2f}")

print()
print(f"{'base':8s} {'bus um':>8s} {'across um':>10s} {'to edge um':>11s} {'total um':>9s}")
for column, net in ((Q2, "b2"), (STAGE2, "b4")):
    for side in "pn":
        sign = 1 if side == "p" else -1
        level = LEVELS[column][net + side]
        low, high = column.reach[net + side]
        bus = level - low if side == "p" else high + level
        across = abs(STRAP_X[net] - column.bus[net + side])
        to_edge = TOP - level
        print(f"{net + side:8s} {bus:8.2f} {across:10.2f} {to_edge:11.2f} {bus + across + to_edge:9.2f}")

print()
print("side runs inside the core, without inductance in the extraction")
print(f"{'net':8s} {'metal':10s} {'um':>7s}")
for net, metal, length in sorted(runs, key=lambda row: (row[0][-1] == "n", row[0])):
    if length >= 5.0:
        print(f"{net:8s} {metal:10s} {length:7.2f}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
