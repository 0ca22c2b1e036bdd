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


LABELS = {}


def label(text, x, y, layer="TopMetal2"):
    LABELS.setdefault(text, []).append((x, y))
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


def single_plate(name, bar_left, bar_right):
    """One 12 um rfcmim centred on the origin, PLUS feed down, MINUS up."""
    cell = layout.create_cell(name)
    plate = pcell("rfcmim", w="12u", l="12u", wfeed="10.8u")
    place(cell, plate, PLATE / 2, -PLATE / 2, pya.DTrans.R90)

    # MINUS tied to the ring, PLUS bar along the lower ring bar
    via_stack(cell, pya.DBox(-PLATE / 2 + FEED_LOW, RING_INNER + PLATE / 2,
                             PLATE / 2 - FEED_LOW, RING_OUTER + PLATE / 2), "Metal1", "Metal5")
    shape(cell, "TopMetal1", pya.DBox(bar_left, -RING_OUTER - PLATE / 2, bar_right, -RING_INNER - PLATE / 2))
    return cell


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
# Every stage pair is one compact block on the axis. Its nets leave the
# block upward (p) or downward (n) on TopMetal2 and run as straps of
# their planned length, so each coil label sits at the bottom of a notch
# in the outline, next to the label at the other end of its coil.
# The cb plates stand in stacks of two straight over and under Q2 and
# the Q4 half of stage 2, so every common-base base reaches its plate
# within 8 um. Q1 and Q2 sit side by side for the c1 and x1 straps, and
# Q2 and stage 2 meet across Cm, so the interstage stays short. The
# mirrors, Cin, the v pairs and the feeds fill the ends.
TOP       = 35.0
BOTTOM    = -TOP
RING_EDGE = TOP - PLATE - 2 * RING_BOX
LEFT      = 0.0

PX         = 6.7        # npn column pitch, the pSD of neighbours abut
PY         = 7.11       # npn row pitch, the pSD of neighbours abut
EXIT       = 10.7       # lower edge of a p exit stack, Q1 and stage 2
STRAP_W    = 4.0
RUN_Y      = 4.0        # interstage and output runs
BB_Y       = 9.2        # bias line from a mirror to its riser
EDGE_STACK = 4.7        # iref1 stack on the left edge

# The iref lines run 0.6 um from the wide Metal5 of both the mirror
# plate below and the ring ties above, which the wide-metal space rule
# asks for. vcc and vb2 keep 0.225 um from the collector vias of the outer
# block rows and from the ring ties.
IREF_Y     = 10.735
SUPPLY_Y   = 11.145

BB1_X      = 37.0       # bb1 riser, beside the inp lane
MIRROR1_X  = 8.0
CIN_X      = 43.5
Q1_X       = 79.5
Q2_X       = Q1_X + 24.1   # 4 um gap for the cb1 feed
CB1_FEED_X = Q2_X - 12.55
STAGE2_X   = Q2_X + 40.63  # room for the bb3 label between o1 and b3
CM_X       = {"p": Q2_X + 17.63, "n": Q2_X + 18.63}   # under the o1 lane
CM_Y       = 7.25          # level with the o1 exits
V1_FEED_X  = Q2_X + 11.0
BB3_LANE   = STAGE2_X - 18.0
O2_X       = STAGE2_X + 20.33  # o2 strap lane and Cout, beside the cb2 plates
OUT_X      = O2_X + 5.0        # output lane
V2_TAB_X   = OUT_X + 4.0       # v2 label, 9 um from the o2 label
V2_X       = V2_TAB_X + 1.0 + PLATE + RING_BOX   # v2 pair, turned, landing to the left
MIRROR3_X  = V2_X - PLATE - RING_BOX + 16.0   # under the v2 pairs, right of their feed
CB2_FEED_X = STAGE2_X + 17.0
RIGHT      = MIRROR3_X + 66.5

straps = []             # (net, foot y, edge y, x) for the length table
runs = []               # (net, metal, um) of side runs inside the core


STRAP_MAX = {"e1": 10.0, "e3": 10.0, "bb": 45.0}


def strap(net, x, foot, edge, width=STRAP_W):
    """TopMetal2 strap from the centre of its exit stack towards the edge.

    A strap stops at its planned length, and its label sits at the bottom
    of the notch that this leaves in the outline."""
    sign = 1 if edge > foot else -1
    end = foot + sign * min(abs(edge - foot), STRAP_MAX.get(net[:2], 15.0))
    draw("TopMetal2", x - width / 2, foot - sign * 1.0, x + width / 2, end)
    straps.append((net, foot, end, x))


# ----------------------------------------------------------------------
# Stage blocks
# ----------------------------------------------------------------------
# Every instance is unrotated. Each pin climbs on Metal1 (collector up,
# base down) or Metal2 (emitter) to a Metal3 track of its own, which runs
# along the row to the Metal4 trunk of its net. The p devices use the
# inner tracks and the n devices the outer ones, so the two sides never
# share a track. p trunks leave the block upward and n trunks downward
# and climb to TopMetal2 at the block edge. Tracks of one level must not
# meet, which pin() checks.
TRACKS = {"p": {"c": 1.65, "b": -1.65, "e": -0.45},
          "n": {"c": 2.85, "b": -2.86, "e": 0.45}}
HALF_TRACK = 0.21


class Block:
    def __init__(self, x, devices, trunks, low=(), exit_y=EXIT + 1.0):
        self.x = x
        self.exit_y = exit_y
        self.stacks = []                # (net, x, level) of bases tied to a rail
        self.devices = devices          # (name, dx, dy, side, (c, b, e))
        self.trunks = {net: x + dx for net, dx in trunks.items()}
        self.low = set(low)             # internal nets with a Metal2 trunk
        self.levels = {}

    def trunk_metal(self, net):
        return "Metal2" if net in self.low else "Metal4"

    def pin(self, net, x, y):
        trunk = self.trunks[net]
        low, high = min(x, trunk) - 0.25, max(x, trunk) + 0.25
        for other, left, right in self.levels.setdefault(round(y, 3), []):
            if other != net and left < high + 0.21 and low < right + 0.21:
                raise ValueError(f"tracks of {net} and {other} meet at y {y}")
        self.levels[round(y, 3)].append((net, low, high))
        draw("Metal3", low, y - HALF_TRACK, high, y + HALF_TRACK)
        if net in self.low:
            via(trunk - 0.25, y - HALF_TRACK, trunk + 0.25, y + HALF_TRACK, "Metal2", "Metal3")
        else:
            via(trunk - 0.25, y - HALF_TRACK, trunk + 0.25, y + HALF_TRACK, "Metal3", "Metal4")

    def build(self):
        for name, dx, dy, side, (collector, base, emitter) in self.devices:
            x, y = self.x + dx, dy
            place(top, NPN, x, y)
            track = TRACKS[side]
            level = y + track["c"]
            draw("Metal1", x - 0.3, y + 1.01, x + 0.3, level + HALF_TRACK)
            via(x - 0.25, level - HALF_TRACK, x + 0.25, level + HALF_TRACK, "Metal1", "Metal3")
            self.pin(collector, x, level)
            level = y + track["b"]
            if base not in self.trunks:
                # Rail bases climb straight to Metal5. The middle row drops
                # its stack below the base, nearer the lower plate.
                if dy == 0:
                    level = MID_BASE_Y
                draw("Metal1", x - 0.3, level - HALF_TRACK, x + 0.3, y - 1.02)
                via(x - 0.25, level - HALF_TRACK, x + 0.25, level + HALF_TRACK, "Metal1", "Metal5")
                self.levels.setdefault(round(level, 3), []).append((base, x - 0.25, x + 0.25))
                self.stacks.append((base, x, level))
                level = y + track["e"]
                via(x - 0.25, level - HALF_TRACK, x + 0.25, level + HALF_TRACK, "Metal2", "Metal3")
                self.pin(emitter, x, level)
                level = y + track["c"]
                draw("Metal1", x - 0.3, y + 1.01, x + 0.3, level + HALF_TRACK)
                via(x - 0.25, level - HALF_TRACK, x + 0.25, level + HALF_TRACK, "Metal1", "Metal3")
                self.pin(collector, x, level)
                continue
            draw("Metal1", x - 0.3, level - HALF_TRACK, x + 0.3, y - 1.02)
            via(x - 0.25, level - HALF_TRACK, x + 0.25, level + HALF_TRACK, "Metal1", "Metal3")
            self.pin(base, x, level)
            level = y + track["e"]
            via(x - 0.25, level - HALF_TRACK, x + 0.25, level + HALF_TRACK, "Metal2", "Metal3")
            self.pin(emitter, x, level)

        # trunks, out through the block edge or between the rows
        for net, trunk in self.trunks.items():
            ys = [y for y, entries in self.levels.items() for entry in entries if entry[0] == net]
            low, high = min(ys) - HALF_TRACK, max(ys) + HALF_TRACK
            if net[-1] == "p" and net[:2] != "m2":
                high = max(high, self.exit_y + HALF_TRACK)
            elif net[-1] == "n" and net[:2] != "m2":
                low = min(low, -self.exit_y - HALF_TRACK)
            draw(self.trunk_metal(net), trunk - 0.25, low, trunk + 0.25, high)

    def exit(self, net):
        """Stack from the trunk top to TopMetal2 at the block edge, returns its centre."""
        x = self.trunks[net]
        y = self.exit_y if net[-1] == "p" else -self.exit_y
        via(x - 0.25, y - HALF_TRACK, x + 0.25, y + HALF_TRACK, "Metal4", "Metal5")
        via(x - 1.0, y - 1.0, x + 1.0, y + 1.0, "Metal5", "TopMetal2")
        return x, y

    def tap(self, net, y):
        """Trunk up to TopMetal2 between the rows, kept to the trunk width on Metal4."""
        x = self.trunks[net]
        via(x - 0.25, y - HALF_TRACK, x + 0.25, y + HALF_TRACK, "Metal4", "Metal5")
        via(x - 0.95, y - 0.95, x + 0.95, y + 0.95, "Metal5", "TopMetal2")
        return x


def ties(xs, ys):
    for x in xs:
        for y in ys:
            place(top, TAP, x - 0.39, y - 0.39)


# Q1 and Q2: 3 x 3, p at (-1,-1) (1,0) (0,1) and n at (1,1) (-1,0) (0,-1),
# both centroids at the centre; the free cells hold the substrate ties.
GRID_P = [(-1, -1), (1, 0), (0, 1)]
GRID_N = [(1, 1), (-1, 0), (0, -1)]
GRID_FREE = [(-1, 1), (0, 0), (1, -1)]

# Q2 takes the mirror image, so its top row holds two bases under the
# upper cb1 plate and its right column leaves room for the o1 exits.
GRID_P2 = [(1, -1), (-1, 0), (0, 1)]
GRID_N2 = [(-1, 1), (1, 0), (0, -1)]
GRID_FREE2 = [(1, 1), (0, 0), (-1, -1)]
MID_BASE_Y = -3.6        # middle-row rail base stack, between row tracks
Q2_EXIT_Y  = 7.25        # Q2 exits, 1.64 below the cb1 PLUS bar
STACK_W    = 1.0         # half width of a Metal5 base strip


def stage1(prefix, c, b, e, grid_p=GRID_P, grid_n=GRID_N):
    devices = []
    for side, cells in (("p", grid_p), ("n", grid_n)):
        for suffix, (i, j) in zip("abc", cells):
            devices.append((f"x{prefix}{side}{suffix}", i * PX, j * PY, side,
                            (c + side, b + side, e + side)))
    return devices


# The trunks sit at or near their strap lanes. The Q2 exits stay clear of
# the Metal5 base strips and 1.64 um under the cb1 PLUS bars.
Q1 = Block(Q1_X, stage1("q1", "c1", "b1", "e1"),
           {"b1p": -10, "b1n": -7.5, "e1p": -3, "e1n": -1.53, "c1p": 5.47, "c1n": 3.47})
Q2 = Block(Q2_X, stage1("q2", "o1", "cb1", "x1", GRID_P2, GRID_N2),
           {"x1p": -3.7, "x1n": -5.2, "o1p": 10.5, "o1n": 9.0}, exit_y=Q2_EXIT_Y)

# Q3 and Q4: one cross-quad each in two rows, Q3 left next to Cm and Q4
# right under the cb2 plates. m2 joins Q3 collectors to Q4 emitters on
# Metal2 trunks between the middle columns, which leaves Metal4 to the
# nets that leave the block.
STAGE2_CELLS = [("xq3pa", 0, 1, "p", 3), ("xq3pb", 1, -1, "p", 3),
                ("xq3na", 0, -1, "n", 3), ("xq3nb", 1, 1, "n", 3),
                ("xq4pa", 2, 1, "p", 4), ("xq4pb", 3, -1, "p", 4),
                ("xq4na", 2, -1, "n", 4), ("xq4nb", 3, 1, "n", 4)]
stage2_devices = []
for name, column, row, side, pair in STAGE2_CELLS:
    nets = ("m2", "b3", "e3") if pair == 3 else ("o2", "b4", "m2")
    stage2_devices.append((name, (column - 1.5) * PX, row * PY / 2, side,
                           tuple(net + side for net in nets)))
STAGE2 = Block(STAGE2_X, stage2_devices,
               {"b3p": -13.5, "b3n": -12, "e3p": -6.5, "e3n": -8, "m2p": -0.6, "m2n": 0.6,
                "o2p": 13.0, "o2n": 14.5}, low=("m2p", "m2n"))

# pSD over the free cells and tie rows, so the device rings leave no notch
PSD = layout.layer(14, 0)
for block in (Q1, Q2, STAGE2):
    block.build()
for block, free in ((Q1, GRID_FREE), (Q2, GRID_FREE2)):
    for i, j in free:
        top.shapes(PSD).insert(rect(block.x + i * PX - 3.35, j * PY - 3.33, block.x + i * PX + 3.35, j * PY + 3.78))
# The cb2 plates abut Q4, so only the Q3 columns keep their tie rows.
Q4_X = STAGE2.x + PX
for sign in (1, -1):
    edge = PY / 2 + 3.78 if sign > 0 else -PY / 2 - 3.33
    top.shapes(PSD).insert(rect(STAGE2.x - 2 * PX, edge, Q4_X - RING_BOX - PLATE / 2, sign * (PY / 2 + 4.3 + 0.5)))
for block, free in ((Q1, GRID_FREE), (Q2, GRID_FREE2)):
    for i, j in free:
        ties([block.x + i * PX], [j * PY])
ties([STAGE2_X - 1.5 * PX], [PY / 2 + 4.3, -PY / 2 - 4.3])


# ----------------------------------------------------------------------
# Straps of the stage blocks
# ----------------------------------------------------------------------
# The x1 and o1 straps stand beside the cb1 plates over Q2.
STRAP_X = {"c1": Q2_X - RING_BOX - PLATE / 2 - 2.0 - 1.5 * STRAP_W,
           "e1": Q2_X - RING_BOX - PLATE / 2 - 4.0 - 2.5 * STRAP_W,
           "x1": Q2_X - RING_BOX - PLATE / 2 - STRAP_W / 2,
           "o1": Q2_X + RING_BOX + PLATE / 2 + 4.0 + STRAP_W / 2,
           "b3": STAGE2_X - 13.0, "e3": STAGE2_X - 7.0}
EXITS = {}
for block, nets in ((Q1, ("e1", "c1")), (Q2, ("x1", "o1")), (STAGE2, ("e3", "b3"))):
    for net in nets:
        for side, edge in (("p", TOP), ("n", BOTTOM)):
            x, y = block.exit(net + side)
            EXITS[net + side] = (x, y)
            lane = STRAP_X.get(net, x)
            if lane != x:
                draw("TopMetal2", min(x, lane) - 1.0, y - 1.0, max(x, lane) + 1.0, y + 1.0)
                runs.append((net + side, "TopMetal2", abs(lane - x)))
            strap(net + side, lane, y, edge)

# ----------------------------------------------------------------------
# Input caps and b1
# ----------------------------------------------------------------------
# Cin has its top plate on b1. The strap leaves the top plate near the
# edge, and the Q1 bases reach the plate on TopMetal2 from their exit.
CIN = pcell("cmim", w="23.04u", l="23.04u")
CIN_LOW = RING_EDGE - 0.54
for side in "pn":
    sign = 1 if side == "p" else -1
    edge = TOP if side == "p" else BOTTOM
    low = CIN_LOW if side == "p" else -CIN_LOW - 23.04
    place(top, CIN, CIN_X, low)
    inner = low if side == "p" else low + 23.04
    outer = low + 23.04 if side == "p" else low

    # bottom plate straight up to the input label on the edge
    foot = outer - sign * 3.0
    x = CIN_X - 2.5
    draw("Metal5", x - 1.0, foot - 1.0, CIN_X + 0.5, foot + 1.0)
    via(x - 1.0, foot - 1.0, x + 1.0, foot + 1.0, "Metal5", "TopMetal2")
    draw("TopMetal2", x - 1.0, foot, x + 1.0, edge)
    label("in" + side, x, edge - sign)
    runs.append(("in" + side, "TopMetal2", abs(edge - foot)))

    # strap off the top plate, next to the bb1 label
    foot = outer - sign * 3.0
    x = CIN_X + 3.0
    via(x - 2, foot - 1.2, x + 2, foot + 1.2, "TopMetal1", "TopMetal2")
    strap("b1" + side, x, foot, edge)

    # Q1 bases over to the top plate
    x, y = Q1.exit("b1" + side)
    pad_x = CIN_X + 20.5
    pad_y = inner + sign * 1.2
    via(pad_x - 2, pad_y - 1.0, pad_x + 2, pad_y + 1.0, "TopMetal1", "TopMetal2")
    draw("TopMetal2", pad_x - 2, min(pad_y, y) - 1.0, x + 1.0, max(pad_y, y) + 1.0)
    runs.append(("b1" + side, "TopMetal2", x - pad_x))


# ----------------------------------------------------------------------
# Interstage and output runs
# ----------------------------------------------------------------------
# Cm hangs under the o1 strap lane, and b3 runs on Metal5 from the Cm
# bottom plate to the Q3 base trunk. o2 leaves on TopMetal2 at RUN_Y to
# its lane beside the cb2 plates, Cout hangs under that lane, and outp
# climbs its own lane 5 um further on.
CM = pcell("cmim", w="2.66u", l="2.66u")
COUT = pcell("cmim", w="2.53u", l="2.53u")
for side in "pn":
    sign = 1 if side == "p" else -1
    y = sign * RUN_Y
    for block, net, cap, size, x_cap in ((Q2, "o1", CM, 2.66, CM_X[side]), (STAGE2, "o2", COUT, 2.53, O2_X)):
        y = sign * (CM_Y if block is Q2 else RUN_Y)
        place(top, cap, x_cap - size / 2, y - size / 2)
        via(x_cap - 0.95, y - 0.95, x_cap + 0.95, y + 0.95, "TopMetal1", "TopMetal2")
        if block is Q2:
            # Cm hangs from the o1 strap lane, which already passes over it.
            x = block.trunks[net + side]
            foot = EXITS[net + side][1] + sign * 1.0
            draw("TopMetal2", x_cap - 1.0, min(y - sign, foot), x_cap + 1.0, max(y - sign, foot))
            runs.append((net + side, "TopMetal2", x_cap - x + abs(EXITS[net + side][1] - y)))
            continue
        x = block.tap(net + side, y)
        draw("TopMetal2", x - 0.95, y - 1.0, x_cap + 1.0, y + 1.0)
        runs.append((net + side, "TopMetal2", x_cap - x))
        strap(net + side, x_cap, y, TOP if side == "p" else BOTTOM)
    trunk = STAGE2.trunks["b3" + side]
    y = sign * CM_Y
    draw("Metal5", CM_X[side], y - 0.4, trunk + 0.4, y + 0.4)
    via(trunk - 0.25, y - HALF_TRACK, trunk + 0.25, y + HALF_TRACK, "Metal4", "Metal5")
    runs.append(("b3" + side, "Metal5", trunk - CM_X[side]))
    y = sign * RUN_Y
    # Cout bottom plate out to the output lane beside the o2 strap
    draw("Metal5", O2_X, y - 1.0, OUT_X + 1.0, y + 1.0)
    via(OUT_X - 1.0, y - 1.0, OUT_X + 1.0, y + 1.0, "Metal5", "TopMetal2")
    end = y + sign * 15.0
    draw("TopMetal2", OUT_X - 1.0, y, OUT_X + 1.0, end)
    label("out" + side, OUT_X, end - sign)
    runs.append(("out" + side, "Metal5", OUT_X - O2_X))


# ----------------------------------------------------------------------
# Mirrors and their bias risers
# ----------------------------------------------------------------------
# Each mirror sits on the axis beside the pair it feeds, under plates.
# bb1 and bb3 are single nets labelled on both edges, next to the b1 and
# b3 labels of their coils.
MIRROR1, MIRROR1_PINS = mirror("snola_mirror1", 4, 4.29)
MIRROR3, MIRROR3_PINS = mirror("snola_mirror3", 5, 3.88)
mirror_y = -BLOCK_H / 2
BB_FOOT = EXIT + 6.0

for cell, pins, x, bb, riser, iref, iref_edge in (
        (MIRROR1, MIRROR1_PINS, MIRROR1_X, "bb1", BB1_X, "iref1", LEFT),
        (MIRROR3, MIRROR3_PINS, MIRROR3_X, "bb3", None, "iref3", RIGHT)):
    place(top, cell, x, mirror_y)

    pin = pins["bb"].moved(pya.DVector(x, mirror_y))
    metal = "Metal4" if bb == "bb1" else "Metal5"
    if bb == "bb3":
        # bb3 runs left on Metal5 over stage 2 to a TopMetal1 riser in the
        # gap between the o1 and b3 straps. It carries only the base
        # current, and its RF ground is the bulk plate outside the core.
        line = BB_Y + 0.4
        riser = (BB3_LANE + 0.1, BB3_LANE + 1.74)
        via(pin.left, BB_Y - 0.4, pin.right, BB_Y + 0.4, "Metal3", "Metal5")
        draw("Metal5", pin.left, BB_Y - 0.4, pin.right, line + 0.4)
        draw("Metal5", riser[0], line - 0.4, pin.right, line + 0.4)
        via(riser[0], line - 0.65, riser[1], line + 0.65, "Metal5", "TopMetal1")
        top_y = EXIT + 1.0 + 15.0
        draw("TopMetal1", riser[0], -top_y, riser[1], top_y)
        runs.append((bb, "Metal5", pin.right - BB3_LANE))
        for sign in (1, -1):
            end = sign * top_y
            via(BB3_LANE - 1.0, min(end, end - sign * 2.0), BB3_LANE + 1.0, max(end, end - sign * 2.0),
                "TopMetal1", "TopMetal2")
            label(bb, BB3_LANE, end - sign)
    else:
        via(pin.left, BB_Y - 0.4, pin.right, BB_Y + 0.4, "Metal3", metal)
        draw(metal, min(pin.left, riser), BB_Y - 0.4, max(pin.right, riser), BB_Y + 0.4)
        runs.append((bb, metal, abs(riser - pin.center().x)))
        # bb1 climbs on TopMetal2 from the pin, over the mirror's TopMetal1
        # feed, and its stack stays below the iref1 line.
        via(riser - 1.0, BB_Y - 1.5, riser + 1.0, BB_Y + 0.4, metal, "TopMetal2")
        for edge in (TOP, BOTTOM):
            strap(bb, riser, BB_Y, edge, 2.0)

    # iref on Metal5 to the side edge
    pin = pins["iref"].moved(pya.DVector(x, mirror_y))
    draw("Metal3", pin.left, pin.bottom, pin.right, IREF_Y + 0.4)
    via(pin.left, IREF_Y - 0.4, pin.right, IREF_Y + 0.4, "Metal3", "Metal5")
    # The iref1 stack stands clear of the bb1 riser, and its TopMetal2
    # reaches the edge over the riser.
    pad = iref_edge + EDGE_STACK if iref_edge == LEFT else iref_edge - 2.0
    draw("Metal5", min(pad, pin.left), IREF_Y - 0.4, max(pad + 2.0, pin.right), IREF_Y + 0.4)
    draw("Metal5", pad, IREF_Y - 3.7, pad + 2.0, IREF_Y + 0.4)
    via(pad, IREF_Y - 3.7, pad + 2.0, IREF_Y - 1.5, "Metal5", "TopMetal2")
    draw("TopMetal2", min(pad, iref_edge), IREF_Y - 3.7, max(pad + 2.0, iref_edge), IREF_Y - 1.5)
    label(iref, iref_edge + (1.0 if iref_edge == LEFT else -1.0), IREF_Y - 2.6)


# ----------------------------------------------------------------------
# Plate pairs, rails and feed resistors
# ----------------------------------------------------------------------
PAIR, PAIR_PINS = plate_pair("snola_plate_pair")
CB_FEED, CB_FEED_PINS = feed_resistor("snola_feed_cb", 1.0, 1.57)
V_FEED, V_FEED_PINS = feed_resistor("snola_feed_v", 8.0, 2.14)
half = PAIR_PINS["half"]
landing = PAIR_PINS["plus_top"]

# ----------------------------------------------------------------------
# cb1 plates over Q2
# ----------------------------------------------------------------------
# One plate above and one below Q2 turn their PLUS bar to the block, and
# every Q2 base climbs on a Metal5 strip straight to the nearer bar. The
# outer cb1 plates stand left of the x1 straps, joined by a TopMetal1
# rail across the axis, which carries the feed and a Metal5 link to Q2.
HALF_BOX   = RING_BOX + PLATE / 2
BLOCK_TOP  = PY + 3.78
BLOCK_LOW  = -PY - 3.33
CB1_UP     = single_plate("snola_plate_cb1_up", -9.63, PLATE / 2 - PLATE_TM1)
CB1_DOWN   = single_plate("snola_plate_cb1_down", -9.63, 6.95)
CB1_OUT    = single_plate("snola_plate_cb1_out", -9.63, PLATE / 2 - PLATE_TM1)
V1_PLATE   = single_plate("snola_plate_v1", -(PLATE / 2 - PLATE_TM1), PLATE / 2 - PLATE_TM1)
PITCH_Y    = 2 * HALF_BOX + 0.6
inner_y = BLOCK_TOP + HALF_BOX
outer_y = inner_y + 3 * PITCH_Y
place(top, CB1_UP, Q2_X, inner_y)
place(top, CB1_DOWN, Q2_X, -inner_y + BLOCK_TOP + BLOCK_LOW, pya.DTrans.M0)
place(top, CB1_OUT, Q2_X, outer_y)
place(top, CB1_OUT, Q2_X, -outer_y + BLOCK_TOP + BLOCK_LOW, pya.DTrans.M0)
for step in (1, 2):
    place(top, V1_PLATE, Q2_X, inner_y + step * PITCH_Y)
    place(top, V1_PLATE, Q2_X, -inner_y - step * PITCH_Y + BLOCK_TOP + BLOCK_LOW, pya.DTrans.M0)

# base strips, left column and middle column through the whole block
BAR_UP = (BLOCK_TOP + 0.2, BLOCK_TOP + 1.8)
BAR_DOWN = (BLOCK_LOW - 1.8, BLOCK_LOW - 0.2)
for left, right, bars in ((-8.5, -6.45, (BAR_UP, BAR_DOWN)), (-STACK_W, STACK_W, (BAR_UP, BAR_DOWN)),
                          (5.0, 6.95, (BAR_DOWN,))):
    low = BAR_DOWN[0]
    high = BAR_UP[1] if BAR_UP in bars else MID_BASE_Y + HALF_TRACK
    draw("Metal5", Q2_X + left, low, Q2_X + right, high)
    for bar in bars:
        via(Q2_X + left, bar[0], Q2_X + right, bar[1], "Metal5", "TopMetal1")

# The v1 plates stand between the inner and outer cb1 plates. The outer
# cb1 plates join on TopMetal2 down the middle, with the cb1 label at the
# far end. v1 climbs out of Q2 on its own Metal5 strip and TopMetal2
# lane, which joins both v1 plates of its side and carries a tab to the
# v1 label beside the o1 strap.
join = (Q2_X - 2.0, Q2_X)
join_cb1_right = join[1]
V1_LANE = (Q2_X + 2.6, Q2_X + 4.6)
for sign, inner_bar in ((1, BAR_UP), (-1, BAR_DOWN)):
    outer_bar = (inner_bar[0] + sign * 3 * PITCH_Y, inner_bar[1] + sign * 3 * PITCH_Y)
    plate_bars = [(inner_bar[0] + sign * step * PITCH_Y, inner_bar[1] + sign * step * PITCH_Y) for step in (1, 2)]
    for bar in plate_bars:
        via(V1_LANE[0], bar[0] - 0.15, V1_LANE[1], bar[1] + 0.2, "TopMetal1", "TopMetal2")
    stack = (7.3, 9.28) if sign > 0 else (-8.8, -6.82)
    via(V1_LANE[0], stack[0], V1_LANE[1], stack[1], "Metal5", "TopMetal2")
    far = plate_bars[-1][1] + 0.2 if sign > 0 else plate_bars[-1][0] - 0.15
    draw("TopMetal2", V1_LANE[0], min(stack[0], far), V1_LANE[1], max(stack[1], far))
    tab = sign * (Q2_EXIT_Y + 15.0 - 1.0)
    draw("TopMetal2", V1_LANE[0], tab - 1.0, Q2_X + HALF_BOX + 2.0, tab + 1.0)
    label("v1", Q2_X + HALF_BOX + 1.0, tab)
    for bar in (inner_bar, outer_bar):
        via(join[0], bar[0] - 0.15, join[1], bar[1] + 0.2, "TopMetal1", "TopMetal2")
    end = outer_y + HALF_BOX if sign > 0 else -outer_y - HALF_BOX + BLOCK_TOP + BLOCK_LOW
    draw("TopMetal2", join[0], inner_bar[0] - 0.05 if sign > 0 else end, join[1], end if sign > 0 else inner_bar[1] + 0.05)
    label("cb1", join[0] + 1.0, end - sign)

draw("Metal5", V1_LANE[0], -8.8, V1_LANE[1], 9.28)

# v1 feed on the axis right of Q2, v1 head on Metal5 to the v1 strip
fy = -1.0
place(top, V_FEED, V1_FEED_X, fy)
low = V_FEED_PINS["low"].moved(pya.DVector(V1_FEED_X, fy))
high = V_FEED_PINS["high"].moved(pya.DVector(V1_FEED_X, fy))
via(low.left, low.bottom, low.left + 3.0, low.top, "Metal2", "Metal5")
draw("Metal5", V1_LANE[0], low.bottom, low.left + 3.0, low.top)
draw("Metal2", high.left, high.bottom, high.left + 1.0, SUPPLY_Y + 0.4)
place(top, TAP, V1_FEED_X + 9.0, fy)

def cb_feed(centre_x):
    """Feed rsil of a common-base rail on the axis, vb2 from below."""
    width = CB_FEED_PINS["low"].width() + 0.04
    offset = pya.DVector(centre_x - width / 2, 0.0)
    place(top, CB_FEED, offset.x, offset.y, pya.DTrans.M0)
    low = CB_FEED_PINS["low"].transformed(pya.DTrans.M0).moved(offset)
    high = CB_FEED_PINS["high"].transformed(pya.DTrans.M0).moved(offset)
    via(low.left, low.bottom, low.right, low.top, "Metal2", "Metal5")
    draw("Metal2", high.left, -SUPPLY_Y - 0.4, high.right, high.center().y)
    return low


# feed in the gap between Q1 and Q2, cb1 head to the left strip
low = cb_feed(CB1_FEED_X)
draw("Metal5", low.left, low.bottom, Q2_X - 6.45, low.top)


# ----------------------------------------------------------------------
# cb2 plates over Q4
# ----------------------------------------------------------------------
# The same arrangement on the Q4 half of stage 2, with the feed on the
# axis between Q4 and the o2 lane.
Q4_TOP = PY / 2 + 3.78
Q4_LOW = -PY / 2 - 3.33
CB2_UP = single_plate("snola_plate_cb2", -9.63, PLATE / 2 - PLATE_TM1)
inner_y = Q4_TOP + HALF_BOX
outer_y = inner_y + 2 * HALF_BOX + 0.6
for cell, centre in ((CB2_UP, inner_y), (CB2_UP, outer_y)):
    place(top, cell, Q4_X, centre)
    place(top, cell, Q4_X, -centre + Q4_TOP + Q4_LOW, pya.DTrans.M0)
bar_up = (Q4_TOP + 0.05, Q4_TOP + 1.35)     # low in the bar, under the bb3 line
bar_down = (Q4_LOW - 1.8, Q4_LOW - 0.2)
for column in (-PX / 2, PX / 2):
    x = Q4_X + column
    draw("Metal5", x - STACK_W, bar_down[0], x + STACK_W, bar_up[1])
    for bar in (bar_up, bar_down):
        via(x - STACK_W, bar[0], x + STACK_W, bar[1], "Metal5", "TopMetal1")

join = (Q4_X - 1.0, Q4_X + 1.0)
for sign, edge in ((1, Q4_TOP), (-1, Q4_LOW)):
    inner_bar = (edge + 0.05, edge + 2.0) if sign > 0 else (edge - 2.0, edge - 0.05)
    shift = sign * (2 * HALF_BOX + 0.6)
    for bar in (inner_bar, (inner_bar[0] + shift, inner_bar[1] + shift)):
        via(join[0], bar[0], join[1], bar[1], "TopMetal1", "TopMetal2")
    end = edge + sign * (4 * HALF_BOX + 0.6)
    draw("TopMetal2", join[0], min(inner_bar[0], end), join[1], max(inner_bar[1], end))
    label("cb2", join[0] + 1.0, end - sign)

low = cb_feed(CB2_FEED_X)
draw("Metal5", Q4_X + PX / 2, low.bottom, low.right, low.top)

# ----------------------------------------------------------------------
# Plate grounds
# ----------------------------------------------------------------------
# Metal1 bridges join the guard rings of each stack, and the far plate of
# each stack carries a gnd pad and label on its MINUS bar, beside the cb
# lane, so every MINUS returns to gnd through metal and not through the
# substrate.
def ground_stack(x, centres, sign, lane_right):
    for lower, upper in zip(centres, centres[1:]):
        for side in (-1, 1):
            draw("Metal1", x + side * (RING_INNER + PLATE / 2 + 0.1), lower + sign * (RING_OUTER + PLATE / 2 - 0.6),
                 x + side * (RING_OUTER + PLATE / 2 - 0.1), upper - sign * (RING_OUTER + PLATE / 2 - 0.6))
    far = centres[-1]
    band = (far + sign * (RING_INNER + PLATE / 2), far + sign * (RING_OUTER + PLATE / 2))
    via(lane_right + 2.0, min(band), x + PLATE / 2 - FEED_LOW, max(band), "Metal5", "TopMetal2")
    label("gnd", (lane_right + 2.0 + x + PLATE / 2 - FEED_LOW) / 2, sum(band) / 2)


for sign, base in ((1, BLOCK_TOP + HALF_BOX), (-1, BLOCK_LOW - HALF_BOX)):
    ground_stack(Q2_X, [base + sign * step * PITCH_Y for step in range(4)], sign, join_cb1_right)
for sign, base in ((1, Q4_TOP + HALF_BOX), (-1, Q4_LOW - HALF_BOX)):
    ground_stack(Q4_X, [base + sign * step * PITCH_Y for step in range(2)], sign, Q4_X + 1.0)


# ----------------------------------------------------------------------
# v2 plates beside the o2 strap
# ----------------------------------------------------------------------
# The v2 pair is turned a quarter, so its landing runs down its left
# side. A tab takes v2 to a label level with the o2 label, a TopMetal1
# rail joins the two pairs across the axis and carries the feed.
V2_Y = RING_EDGE + half
landing_x = V2_X - PLATE - RING_BOX
for sign in (1, -1):
    place(top, PAIR, V2_X, sign * V2_Y, pya.DTrans.R90)
    y = sign * (RUN_Y + 15.0)
    draw("TopMetal2", V2_TAB_X - 1.0, y - 1.0, landing_x + 1.0, y + 1.0)
    label("v2", V2_TAB_X, y)
    # gnd on the MINUS pad of the far plate, on the pair's outer side
    label("gnd", V2_X + 3.5, sign * (V2_Y + 10.6))
draw("TopMetal1", landing_x + 0.3, -V2_Y + 15.0, landing_x + 4.3, V2_Y - 15.0)
feed_x = landing_x + 5.0
fy = -1.0
place(top, V_FEED, feed_x, fy)
low = V_FEED_PINS["low"].moved(pya.DVector(feed_x, fy))
high = V_FEED_PINS["high"].moved(pya.DVector(feed_x, fy))
via(low.left + 1.0, low.bottom - 0.8, low.left + 5.0, low.top, "Metal2", "TopMetal1")
draw("TopMetal1", landing_x + 0.3, low.bottom - 0.8, low.left + 5.0, low.top)
draw("Metal2", high.left, high.bottom, high.right, SUPPLY_Y + 0.4)
place(top, TAP, feed_x + 9.0, fy)

# supply lines
draw("Metal2", LEFT + 1.0, SUPPLY_Y - 0.4, RIGHT - 0.5, SUPPLY_Y + 0.4)
draw("Metal2", CB1_FEED_X - 0.5, -SUPPLY_Y - 0.4, RIGHT - 0.5, -SUPPLY_Y + 0.4)
VCC_PAD = 17.0
draw("Metal2", RIGHT - 1.5, SUPPLY_Y - 0.4, RIGHT - 0.5, VCC_PAD + 1.2)
via(RIGHT - 2.0, VCC_PAD - 1.2, RIGHT, VCC_PAD + 1.2, "Metal2", "TopMetal2")
label("vcc", RIGHT - 1, VCC_PAD)
draw("Metal2", RIGHT - 1.5, -VCC_PAD - 1.2, RIGHT - 0.5, -SUPPLY_Y + 0.4)
via(RIGHT - 2.0, -VCC_PAD - 1.2, RIGHT, -VCC_PAD + 1.2, "Metal2", "TopMetal2")
label("vb2", RIGHT - 1, -VCC_PAD)


# ----------------------------------------------------------------------
# Ground
# ----------------------------------------------------------------------
# The rings and the ties share the substrate. The labels sit on the v1
# ring at the left edge and on the ground bar of mirror 3 at the right.
ring_y = RING_EDGE + RING_BOX - RING_OUTER
# label on a TopMetal2 bar out to the MINUS pads of the v1 pair
draw("Metal1", LEFT, mirror_y, MIRROR1_X + 1.0, mirror_y + GND_TOP)
via(LEFT + 0.5, mirror_y, LEFT + 2.5, mirror_y + 2.0, "Metal1", "TopMetal2")
label("gnd", LEFT + 1.5, mirror_y + 1.0)

# mirror ground bars down to the rings, and the rings of each end joined
bar_y = mirror_y + GND_TOP
draw("Metal1", MIRROR1_X - 1.8, mirror_y, MIRROR1_X + 1.0, bar_y)
draw("Metal1", MIRROR3_X + BLOCK_W - 1.0, mirror_y, RIGHT - 3.0, bar_y)
via(RIGHT - 5.0, mirror_y, RIGHT - 3.0, mirror_y + 2.0, "Metal1", "TopMetal2")
draw("TopMetal2", RIGHT - 5.0, mirror_y, RIGHT, mirror_y + 2.0)
label("gnd", RIGHT - 1, mirror_y + 1.0)


# ----------------------------------------------------------------------
# Coil port labels
# ----------------------------------------------------------------------
for net, foot, edge, x in straps:
    label(net, x, edge - (1 if edge > 0 else -1))


# ----------------------------------------------------------------------
# Strap table and output
# ----------------------------------------------------------------------
# A strap runs from the centre of its exit stack, where the net leaves its
# block or plate, to its label. v1 is labelled on the plate landing
# itself, v2 on a tab off the landing.
box = top.dbbox()
print(f"core bounding box {box}, {box.width():.1f} x {box.height():.1f} um")
print()
print(f"{'strap':8s} {'x um':>8s} {'foot y um':>10s} {'drawn um':>9s} {'planned um':>11s}")
planned = {"e1": 10.0, "e3": 10.0}
rows = [(net, x, foot, abs(edge - foot)) for net, foot, edge, x in straps]
rows += [("v1", Q2_X + HALF_BOX + 1.0, sign * (Q2_EXIT_Y + 14.0),
          (BAR_UP[0] + PITCH_Y - Q2_EXIT_Y - 14.0) + (Q2_X + HALF_BOX + 1.0 - V1_LANE[1]))
         for sign in (1, -1)]
rows += [("v2", V2_TAB_X, sign * (RUN_Y + 15.0), landing_x - V2_TAB_X) for sign in (1, -1)]
for net, x, foot, length in sorted(rows, key=lambda row: (row[2] < 0, row[1])):
    print(f"{net:8s} {x:8.2f} {foot:10.2f} {length:9.2f} {planned.get(net[:2], 15.0):11.2f}")

print()
print("common-base bases, farthest base to the PLUS feed of its plate")


# Path from a base stack up or down its strip to the plate edge, then
# along the PLUS bar to the kit's feed, 5.64 um either side of the centre.
def base_path(stacks, centre, top_edge, low_edge):
    return max((top_edge - y if y > 0 else y - low_edge) + max(0.0, abs(x - centre) - 0.25 - 5.64)
               for _, x, y in stacks)


print(f"cb1 (Q2) {base_path(Q2.stacks, Q2_X, BLOCK_TOP, BLOCK_LOW):7.2f} um")
print(f"cb2 (Q4) {base_path(STAGE2.stacks, Q4_X, Q4_TOP, Q4_LOW):7.2f} um")

print()
print("coil labels, distance between the two ends of each coil")
for first, second in (("b1", "bb1"), ("c1", "x1"), ("o1", "v1"), ("b3", "bb3"), ("o2", "v2")):
    for side, sign in (("p", 1), ("n", -1)):
        a = [point for point in LABELS[first + side if first[:2] != "bb" else first] if point[1] * sign > 0]
        b = [point for point in LABELS[second + side if second[0] in "cx" else second] if point[1] * sign > 0]
        gap = min(math.hypot(p[0] - q[0], p[1] - q[1]) for p in a for q in b)
        print(f"{first + side:5s} {second + (side if second[0] in 'cx' else ''):5s} {gap:7.2f} um")

print()
print("side runs inside the core, without inductance in the extraction")
print(f"{'net':8s} {'metal':10s} {'um':>7s}")
for net, metal, length in sorted(runs, key=lambda row: (row[0][-1] == "n", row[0])):
    if length > 3.0:
        print(f"{net:8s} {metal:10s} {length:7.2f}")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
