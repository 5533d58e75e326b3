from dataclasses import dataclass, field
import math

import gdstk


# LAYERS

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)    # precision resistor body
LICON = (66, 44)
LI = (67, 20)
LIRES = (67, 13)      # li1 resistor body
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)

LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METAL = {"li": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}
METALS = ["li", "met1", "met2", "met3", "met4"]

GRID = 0.005


# RULES

# Cuts between metal levels: cut layer, size, space, and the enclosure kept on
# every side, which is the larger one-direction rule of the two metals
# (mcon ct.1 ct.2 m1.5, via via.1a via.2 via.5a m2.5, via2 via2.1a via2.2
# via2.5, via3 via3.1 via3.2 via3.5).
CUT_ABOVE = {
    "li": (MCON, 0.17, 0.19, 0.06),
    "met1": (VIA1, 0.15, 0.17, 0.085),
    "met2": (VIA2, 0.20, 0.20, 0.085),
    "met3": (VIA3, 0.20, 0.20, 0.09),
}
METAL_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
METAL_SPACE = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}

LICON_SIZE = 0.17
LICON_SPACE = 0.17
LICON_DIFF_END = 0.06          # licon.5c, kept at both ends of a strip
LICON_GATE_SPACE = 0.055       # licon.11
LICON_POLY_SIDE = 0.05         # licon.8
LICON_POLY_END = 0.08          # licon.8a
LICON_TAP_END = 0.12           # licon.7
LI_LICON_END = 0.08            # li.5
POLY_SPACE = 0.21              # poly.2
POLY_ENDCAP = 0.13             # poly.8
DIFF_BEYOND_GATE = 0.25        # poly.7
DIFFTAP_SPACE = 0.27           # difftap.3
IMPLANT_ENCLOSURE = 0.125      # nsd.5a, psd.5a
NWELL_ENCLOSURE = 0.18         # difftap.8, difftap.10
LVTN_ENCLOSURE = 0.18          # lvtn.4b
NPC_ENCLOSURE = 0.10           # licon.15

# The gate contact sits lower than the 0.19 of licon.14 so that its li pad
# clears the li of both neighbouring strips diagonally (li.3).
GATE_CONTACT_DROP = 0.26

STUB = 0.26                    # met1 stub, wide enough for a via1 pad
TRACK = 0.40                   # met2 track, wide enough for via2
TRACK_SPACE = 0.14
TAP_HEIGHT = 0.41
STRAP = 0.40                   # met3 strap joining a net's two tracks

RES_HEAD = 2.16                # poly beyond the body, Magic's licon.1c + li.5
RES_SLOT = (2.0, 0.19)         # licon slot on a precision resistor
RES_SLOT_SPACE = 0.52          # what Magic writes, above the 0.35 minimum
RES_SLOT_END = 0.08
RES_SPACE = 0.40               # between bars under one RPM
RPM_ENCLOSURE = 0.20           # rpm.3
RPM_WIDTH = 1.27               # rpm.1a
PSDM_RES_ENCLOSURE = 0.11
PSDM_RES_END = 0.05            # beyond the poly head
NPC_RES_ENCLOSURE = 0.095
NPC_RES_END = 0.035

CAPM_MET3 = 0.14               # capm.3
CAPM_VIA3 = 0.14               # capm.4


# SHAPES

def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def cuts(cell, layer, box, size, space, margin):
    """Fills box with as many square cuts as fit, centred; returns their count."""
    x0, y0, x1, y1 = box
    count_x = max(int(math.floor((x1 - x0 - 2 * margin + space) / (size + space) + 1e-6)), 0)
    count_y = max(int(math.floor((y1 - y0 - 2 * margin + space) / (size + space) + 1e-6)), 0)
    pitch = size + space
    start_x = snap((x0 + x1) / 2 - ((count_x - 1) * pitch + size) / 2)
    start_y = snap((y0 + y1) / 2 - ((count_y - 1) * pitch + size) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = snap(start_x + i * pitch)
            y = snap(start_y + j * pitch)
            rect(cell, layer, x, y, x + size, y + size)
    return count_x * count_y


def stack(cell, box, bottom="li", top="met4"):
    """Draws every metal from bottom to top over box, joined by cut arrays."""
    first = METALS.index(bottom)
    last = METALS.index(top)
    for level in METALS[first:last + 1]:
        rect(cell, METAL[level], *box)
    for level in METALS[first:last]:
        layer, size, space, margin = CUT_ABOVE[level]
        if cuts(cell, layer, box, size, space, margin) == 0:
            raise ValueError(f"no {level} cut fits in {box}")
    return box


def stack_at(cell, x, y, bottom="li", top="met4", size=0.5):
    """A via stack centred on a point; 0.5 um meets the met3 and met4 area rules."""
    half = size / 2
    return stack(cell, (x - half, y - half, x + half, y + half), bottom, top)


def label(cell, text, level, x, y):
    layer = LABEL[level]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def tap_strip(cell, x0, x1, y_center, well, top="met2", height=TAP_HEIGHT):
    """A horizontal tap from x0 to x1 carried up to met2; well is 'p' or 'n'."""
    half = height / 2
    box = rect(cell, TAP, x0, y_center - half, x1, y_center + half)
    implant = PSDM if well == "p" else NSDM
    rect(cell, implant, x0 - IMPLANT_ENCLOSURE, y_center - half - IMPLANT_ENCLOSURE,
         x1 + IMPLANT_ENCLOSURE, y_center + half + IMPLANT_ENCLOSURE)
    cuts(cell, LICON, (x0 + LICON_TAP_END, box[1], x1 - LICON_TAP_END, box[3]),
         LICON_SIZE, LICON_SPACE, 0.04)
    stack(cell, box, "li", top)
    return box


# MOSFET ROW

KINDS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
}


@dataclass
class Row:
    kind: str
    w: float
    l: float
    pitch: float
    box: tuple = None                         # outline of every drawn shape
    tracks: dict = field(default_factory=dict)  # (side, net) -> (x0, y0, x1, y1)
    straps: dict = field(default_factory=dict)  # net -> met3 box
    strips: list = field(default_factory=list)  # (net, diffusion box)
    gates: list = field(default_factory=list)   # (net, gate box over diffusion)

    def diffusion(self, net):
        """Area and perimeter of the strips of net, for AD/AS and PD/PS.

        The perimeter includes the gate edges, as Magic counts them; a strip
        between two fingers is shared by both.
        """
        area = perimeter = 0.0
        for name, (x0, y0, x1, y1) in self.strips:
            if name == net:
                area += (x1 - x0) * (y1 - y0)
                perimeter += 2 * (x1 - x0) + 2 * (y1 - y0)
        return area, perimeter


def finger_pitch(l):
    contacted = l + 2 * LICON_GATE_SPACE + LICON_SIZE
    head = max(l, LICON_SIZE + 2 * LICON_POLY_SIDE)
    return snap(max(contacted, head + POLY_SPACE))


def finger_row(cell, x, y, kind, w, l, gates, strips, bulk, dummies=1, join=True, widths=None, rank=None):
    """Draws one row of fingers with its diffusion bottom-left corner near (x, y).

    gates[i] is the net of finger i, which lies between strips[i] and
    strips[i + 1]; lists of such lists draw separate diffusion islands, one
    per segment, under common tracks. Source/drain nets leave on met2 tracks above the row and
    gate nets on tracks below; bulk is the outermost track on both sides,
    drawn over the taps. Dummy fingers have gate and strips on bulk, and sit
    on their own diffusion unless the end strip is on bulk already, because
    netgen drops a dummy only when all four of its terminals are shorted.
    With join, a net on both sides (bulk, a diode) gets a met3 strap left
    of the row. widths sets the track of a net wider than TRACK (the bulk
    tap included), and rank the order of tracks outwards from the row.
    Returns a Row.
    """
    widths = widths or {}
    segments = list(zip(gates, strips)) if isinstance(gates[0], list) else [(gates, strips)]
    for segment_gates, segment_strips in segments:
        if len(segment_strips) != len(segment_gates) + 1:
            raise ValueError("a row needs one strip more than it has gates")
    polarity, low_vt = KINDS[kind]
    pitch = finger_pitch(l)
    gap = pitch - l
    end = LICON_SIZE / 2 + LICON_DIFF_END
    row = Row(kind, w, l, pitch)

    # islands of shared diffusion
    dummy_island = ([bulk] * dummies, [bulk] * (dummies + 1))
    islands = [(list(g), list(s)) for g, s in segments]
    gates_all, strips_all = islands[0]
    if dummies and strips_all[0] == bulk:
        islands[0] = ([bulk] * dummies + gates_all, [bulk] * dummies + strips_all)
    elif dummies:
        islands.insert(0, dummy_island)
    gates_all, strips_all = islands[-1]
    if dummies and strips_all[-1] == bulk:
        islands[-1] = (gates_all + [bulk] * dummies, strips_all + [bulk] * dummies)
    elif dummies:
        islands.append(dummy_island)

    # diffusion, gates and contacts
    centres = []
    gate_columns = []
    contact_low = y + LICON_DIFF_END
    contact_high = y + w - LICON_DIFF_END
    gate_licon_top = y - GATE_CONTACT_DROP
    gate_licon = (gate_licon_top - LICON_SIZE, gate_licon_top)
    head_box = (gate_licon[0] - LICON_POLY_END, gate_licon[1] + LICON_POLY_END)
    diff_x0 = x
    first = x + end
    for island_gates, island_strips in islands:
        for j, net in enumerate(island_strips):
            centre = first + j * pitch
            centres.append((net, centre))
            strip_x0 = centre - (end if j == 0 else gap / 2)
            strip_x1 = centre + (end if j == len(island_strips) - 1 else gap / 2)
            row.strips.append((net, (snap(strip_x0), y, snap(strip_x1), y + w)))
            column = (centre - LICON_SIZE / 2, contact_low, centre + LICON_SIZE / 2, contact_high)
            if cuts(cell, LICON, column, LICON_SIZE, LICON_SPACE, 0) == 0:
                raise ValueError(f"w {w} holds no contact")
            rect(cell, LI, column[0], contact_low - LI_LICON_END, column[2], contact_high + LI_LICON_END)
            cuts(cell, MCON, column, 0.17, 0.19, 0)
        for j, net in enumerate(island_gates):
            gate_x0 = first + j * pitch + gap / 2
            gate_columns.append((net, gate_x0 + l / 2))
            row.gates.append((net, (snap(gate_x0), y, snap(gate_x0 + l), y + w)))
        last = first + (len(island_strips) - 1) * pitch
        diff_x1 = last + end
        rect(cell, DIFF, first - end, y, diff_x1, y + w)
        first = diff_x1 + DIFFTAP_SPACE + end

    head_width = max(l, LICON_SIZE + 2 * LICON_POLY_SIDE)
    for net, centre in gate_columns:
        rect(cell, POLY, centre - l / 2, head_box[1], centre + l / 2, y + w + POLY_ENDCAP)
        rect(cell, POLY, centre - head_width / 2, head_box[0], centre + head_width / 2, head_box[1])
        rect(cell, LICON, centre - LICON_SIZE / 2, gate_licon[0], centre + LICON_SIZE / 2, gate_licon[1])
        rect(cell, LI, centre - LICON_SIZE / 2, head_box[0], centre + LICON_SIZE / 2, head_box[1])
        rect(cell, MCON, centre - 0.085, gate_licon[0], centre + 0.085, gate_licon[1])
    heads_x0 = gate_columns[0][1] - head_width / 2
    heads_x1 = gate_columns[-1][1] + head_width / 2
    rect(cell, NPC, heads_x0 - NPC_ENCLOSURE, gate_licon[0] - NPC_ENCLOSURE,
         heads_x1 + NPC_ENCLOSURE, gate_licon[1] + NPC_ENCLOSURE)

    # implants and wells
    implant = NSDM if polarity == "n" else PSDM
    rect(cell, implant, diff_x0 - IMPLANT_ENCLOSURE, y - IMPLANT_ENCLOSURE,
         diff_x1 + IMPLANT_ENCLOSURE, y + w + IMPLANT_ENCLOSURE)
    if low_vt:
        rect(cell, LVTN, diff_x0 - LVTN_ENCLOSURE, y - LVTN_ENCLOSURE,
             diff_x1 + LVTN_ENCLOSURE, y + w + LVTN_ENCLOSURE)

    # tracks
    def order(nets):
        seen = []
        for net in nets:
            if net not in seen and net != bulk:
                seen.append(net)
        return seen

    sd_nets = order(net for net, _ in centres)
    gate_nets = order(net for net, _ in gate_columns)
    if rank:
        sd_nets.sort(key=rank.index)
        gate_nets.sort(key=rank.index)
    joined = [net for net in sd_nets if net in gate_nets] + [bulk] if join else []
    strap_pitch = STRAP + METAL_SPACE["met3"] + 0.1
    strap_x = {net: diff_x0 - 0.6 - k * strap_pitch for k, net in enumerate(joined)}
    track_x0 = min([diff_x0, heads_x0] + [value - STRAP / 2 for value in strap_x.values()]) - 0.3
    track_x1 = max(diff_x1, heads_x1) + 0.3
    tap = widths.get(bulk, TAP_HEIGHT)
    well = "p" if polarity == "n" else "n"

    edge = y + w + 0.35 - TRACK / 2
    for net in sd_nets:
        row.tracks[("sd", net)] = rect(cell, MET2, track_x0, edge, track_x1, edge + widths.get(net, TRACK))
        edge += widths.get(net, TRACK) + TRACK_SPACE
    bulk_top = max(edge, y + w + IMPLANT_ENCLOSURE * 2 + 0.05) + tap / 2
    row.tracks[("sd", bulk)] = tap_strip(cell, track_x0, track_x1, bulk_top, well, height=tap)

    edge = head_box[0] - 0.25 + TRACK / 2
    for net in gate_nets:
        row.tracks[("gate", net)] = rect(cell, MET2, track_x0, edge - widths.get(net, TRACK), track_x1, edge)
        edge -= widths.get(net, TRACK) + TRACK_SPACE
    if not gate_nets:
        edge -= TRACK + TRACK_SPACE
    row.tracks[("gate", bulk)] = tap_strip(cell, track_x0, track_x1, edge - tap / 2, well, height=tap)

    # stubs down or up to their own track
    # A stub on bulk lands on the tap's own met1, whose via1 array would
    # collide with one more cut.
    via_pad = 0.15 / 2 + 0.085
    for net, centre in centres:
        track = row.tracks[("sd", net)]
        level = (track[1] + track[3]) / 2
        rect(cell, MET1, centre - STUB / 2, contact_low - LICON_DIFF_END, centre + STUB / 2, level + via_pad)
        if net != bulk:
            rect(cell, VIA1, centre - 0.075, level - 0.075, centre + 0.075, level + 0.075)
    for net, centre in gate_columns:
        track = row.tracks[("gate", net)]
        level = (track[1] + track[3]) / 2
        rect(cell, MET1, centre - STUB / 2, level - via_pad, centre + STUB / 2, gate_licon[1] + 0.06)
        if net != bulk:
            rect(cell, VIA1, centre - 0.075, level - 0.075, centre + 0.075, level + 0.075)

    # straps joining a net's two tracks
    for net, centre in strap_x.items():
        upper = row.tracks[("sd", net)]
        lower = row.tracks[("gate", net)]
        stack(cell, (centre - STRAP / 2, upper[1], centre + STRAP / 2, upper[3]), "met2", "met3")
        stack(cell, (centre - STRAP / 2, lower[1], centre + STRAP / 2, lower[3]), "met2", "met3")
        row.straps[net] = rect(cell, MET3, centre - STRAP / 2, lower[1], centre + STRAP / 2, upper[3])

    # wells
    outline_y0 = row.tracks[("gate", bulk)][1]
    outline_y1 = row.tracks[("sd", bulk)][3]
    if polarity == "p":
        rect(cell, NWELL, track_x0 - NWELL_ENCLOSURE, outline_y0 - NWELL_ENCLOSURE,
             track_x1 + NWELL_ENCLOSURE, outline_y1 + NWELL_ENCLOSURE)
        row.box = (snap(track_x0 - NWELL_ENCLOSURE), snap(outline_y0 - NWELL_ENCLOSURE),
                   snap(track_x1 + NWELL_ENCLOSURE), snap(outline_y1 + NWELL_ENCLOSURE))
    else:
        row.box = (snap(track_x0 - IMPLANT_ENCLOSURE), snap(outline_y0 - IMPLANT_ENCLOSURE),
                   snap(track_x1 + IMPLANT_ENCLOSURE), snap(outline_y1 + IMPLANT_ENCLOSURE))
    return row


# PRECISION POLY RESISTOR

def high_po_bars(cell, x, y, w, l, count=1, dummies=0, space=RES_SPACE):
    """Horizontal res_high_po bars of body w by l, stacked upwards from (x, y).

    Returns the met1 terminal boxes of each active bar as (left, right), and
    of the dummy bars, whose two ends are joined on met1.
    """
    total = count + 2 * dummies
    pitch = w + space
    bars = []
    for k in range(total):
        bottom = y + k * pitch
        rect(cell, POLY, x - RES_HEAD, bottom, x + l + RES_HEAD, bottom + w)
        rect(cell, POLYRES, x, bottom, x + l, bottom + w)
        ends = []
        for head_x0 in (x - RES_HEAD, x + l):
            slot_x0 = head_x0 + RES_SLOT_END if head_x0 < x else head_x0 + RES_HEAD - RES_SLOT_END - RES_SLOT[0]
            slots = max(int((w - 2 * RES_SLOT_END + RES_SLOT_SPACE) // (RES_SLOT[1] + RES_SLOT_SPACE)), 1)
            span = slots * RES_SLOT[1] + (slots - 1) * RES_SLOT_SPACE
            slot_y = bottom + (w - span) / 2
            for s in range(slots):
                low = slot_y + s * (RES_SLOT[1] + RES_SLOT_SPACE)
                rect(cell, LICON, slot_x0, low, slot_x0 + RES_SLOT[0], low + RES_SLOT[1])
            ends.append(stack(cell, (head_x0, bottom, head_x0 + RES_HEAD, bottom + w), "li", "met1"))
        bars.append(ends)

    y1 = y + (total - 1) * pitch + w
    rpm = max(RPM_ENCLOSURE, (RPM_WIDTH - (y1 - y)) / 2)
    rect(cell, RPM, x - RES_HEAD - RPM_ENCLOSURE, y - rpm, x + l + RES_HEAD + RPM_ENCLOSURE, y1 + rpm)
    rect(cell, PSDM, x - RES_HEAD - PSDM_RES_END, y - PSDM_RES_ENCLOSURE,
         x + l + RES_HEAD + PSDM_RES_END, y1 + PSDM_RES_ENCLOSURE)
    rect(cell, NPC, x - RES_HEAD - NPC_RES_END, y - NPC_RES_ENCLOSURE,
         x + l + RES_HEAD + NPC_RES_END, y1 + NPC_RES_ENCLOSURE)

    dummy_bars = bars[:dummies] + bars[total - dummies:]
    for left_end, right_end in dummy_bars:
        rect(cell, MET1, left_end[0], left_end[1], right_end[2], right_end[3])
    return bars[dummies:total - dummies], dummy_bars


# LI1 RESISTOR

def li_resistor(cell, x, y, w, l, lead=0.5, pad=1.0):
    """A res_generic_l1 body of w by l running right from (x, y).

    The left end is plain li1 (lead long) to be merged with the li1 it feeds;
    the right end is a pad with an mcon array under met1, so no contact sits
    in series with the body. Returns (left li box, right met1 box).
    """
    rect(cell, LI, x, y, x + l, y + w)
    rect(cell, LIRES, x, y, x + l, y + w)
    left = rect(cell, LI, x - lead, y, x, y + w)
    right = stack(cell, (x + l, y, x + l + pad, y + w), "li", "met1")
    return left, right


# MIM CAPACITOR

def mim(cell, x, y, width, height, tab=1.0, flip=False):
    """A cap_mim_m3_1 with capm from (x, y); returns (top met4 box, bottom met3 tab).

    The met3 plate reaches out left in a tab and the met4 plate right, or
    the other way round with flip.
    """
    rect(cell, CAPM, x, y, x + width, y + height)
    plate = rect(cell, MET3, x - CAPM_MET3, y - CAPM_MET3, x + width + CAPM_MET3, y + height + CAPM_MET3)
    cuts(cell, VIA3, (x, y, x + width, y + height), 0.2, 0.2, CAPM_VIA3)
    rect(cell, MET4, x, y, x + width, y + height)
    if flip:
        bottom = rect(cell, MET3, plate[2], plate[1], plate[2] + tab, plate[3])
        top = rect(cell, MET4, plate[0] - tab, y, x, y + height)
    else:
        bottom = rect(cell, MET3, plate[0] - tab, plate[1], plate[0], plate[3])
        top = rect(cell, MET4, x + width, y, plate[2] + tab, y + height)
    return top, bottom


# SIZES
# Taken from the core's schematic; w is the total width of a device.

PAIR = dict(w=48, fingers=8, l=0.15)
QUAD = dict(w=64, fingers=8, l=0.45)
REFERENCE = dict(w=40, fingers=4, l=0.5)
TAIL = dict(w=1040, fingers=104, l=0.5)
FEED = dict(w=16, fingers=2, l=0.5)
PMOS = dict(finger=9, l=0.5)              # diode 3 fingers, vb_rf 6, vb_lo 3
PMOS_DAC = dict(w=13.5, fingers=3, l=0.5)
RF_REPLICA = dict(w=2.96, l=0.15)
LO_REPLICA = dict(w=3.9, l=0.45)
UNIT = dict(w=1, l=4)
SWITCH = dict(w=[1, 1, 1, 1, 2, 4], l=0.15)
INVERTER = dict(wp=1, wn=0.5, l=0.15)
C_EX = 21
C_LO = 38
C_VB_RF, C_VB_LO, C_NBIAS = 12, 30, 20
R_DEG = dict(w=6, l=3.9)
R_RF_BIAS = dict(w=0.69, l=9.7)
R_LO_BIAS = dict(w=0.69, l=20)
R_RF_REPLICA = dict(w=0.69, l=8.3)
R_LO_REPLICA = dict(w=0.69, l=30)
LOAD_BAR = dict(w=1.41, l=2.63, count=2)   # a side, in parallel: 864 ohm each with its head at tt

# DAC slots of two units on one drain, by group (r is the reference). The bit 0
# unit sits alone in the middle of row 3.
DAC_SLOTS = ["545545", "453r54", "5r23r5", "5r3215", "45r354", "545545"]
LONE_ROW = 3


# ASSEMBLY

SPINE_GAP = 0.5
# met3 spines about 1 um wide per mA; the rest take 0.6 um
SPINE_WIDTH = {"tail": 2.6, "vdd": 1.0, "vdd@l": 1.0, "vss": 1.4, "vss@r": 1.4,
               **{f"{net}_{side}": 1.4 for net in ("if", "drain", "src") for side in "pn"},
               "sp": 1.4, "sn": 1.4, "if_p@top": 1.0, "if_n@top": 1.0}

# Channels outwards from the column. The paired spines mirror exactly, and
# each side's own bias nets run inside them, listed inwards. vdd and nbias
# run on both sides because a spine that crosses only one IF wire moves its
# capacitance to vss by a few percent.
LEFT_INNER = ["vdd@l", "nbias@l", "rtl", "pref", "iref"]
RIGHT_INNER = ["vdd", "nbias", "rqd", "tail"]
LEFT = ["vb_lo@l", "vb_rf", "if_p", "lop", "drain_p", "sp", "src_p", "gate_p", "vss"]
RIGHT = ["vb_lo", "vb_rf@r", "if_n", "lon", "drain_n", "sn", "src_n", "gate_n", "vss@r"]
BOTH_SIDES = {"vss": ("vss", "vss@r"), "vdd": ("vdd@l", "vdd"), "nbias": ("nbias@l", "nbias"),
              "vb_rf": ("vb_rf", "vb_rf@r"), "vb_lo": ("vb_lo@l", "vb_lo")}

DAC_SPINES = (["vss@dac", "vdd@dac", "nbias@dac"]
              + [f"group{k}" for k in range(6)] + [f"bar{k}" for k in range(6)] + [f"trim{k}" for k in range(6)])
DAC_NAMES = {"if_p": "if_p@top", "if_n": "if_n@top", "nbias": "nbias@dac", "vss": "vss@dac", "vdd": "vdd@dac"}
BOTTOM_PINS = ["gate_p", "src_p", "iref", "tail", "src_n", "gate_n"]
TOP_PINS = ["if_p@top", "if_n@top"] + [f"trim{k}" for k in range(6)]

# track widths of the rows that carry the bias current
TAIL_TRACKS = {"tail": 1.4, "vss": 1.4}
PAIR_TRACKS = {"sp": 0.8, "sn": 0.8, "drain_p": 0.8, "drain_n": 0.8}
QUAD_TRACKS = {"drain_p": 0.8, "drain_n": 0.8, "if_p": 0.8, "if_n": 0.8}


def unit_row(slots, lone):
    nets = {"r": "nbias", **{str(k): f"group{k}" for k in range(6)}}
    segments = [[[], ["vss"]]]
    for index, slot in enumerate(slots):
        if lone and index == len(slots) // 2:
            segments.append([["nbias"], ["group0", "vss"]])
        segments[-1][0] += ["nbias", "nbias"]
        segments[-1][1] += [nets[slot], "vss"]
    return [g for g, _ in segments], [s for _, s in segments]


def switch_row():
    strips, gates = ["if_p"], []
    here, other = "if_p", "if_n"
    for bit, width in enumerate(SWITCH["w"]):
        gate = {"if_p": f"trim{bit}", "if_n": f"bar{bit}"}
        for _ in range(round(width)):
            gates += [gate[here], gate[other]]
            strips += [f"group{bit}", other]
            here, other = other, here
    # IF tracks nearest the row
    groups = [f"group{bit}" for bit in range(len(SWITCH["w"]))]
    rank = ["if_p", "if_n"] + groups + list(dict.fromkeys(gates))
    return gates, strips, rank


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("mixer_core")
    spine_x, spine_width, reach = {}, {}, {}

    def row(x_centre, y_bottom, *args, **kwargs):
        probe = finger_row(gdstk.Cell("probe"), 0, 0, *args, **kwargs)
        x0, y0, x1, y1 = probe.box
        return finger_row(cell, snap(x_centre - (x0 + x1) / 2), snap(y_bottom - y0), *args, **kwargs)

    def span(names):
        return sum(SPINE_WIDTH.get(name, 0.6) + SPINE_GAP for name in names)

    def place_spines(names, x, direction):
        for name in names:
            width = SPINE_WIDTH.get(name, 0.6)
            x += direction * width / 2
            spine_x[name], spine_width[name], reach[name] = snap(x), width, []
            x += direction * (width / 2 + SPINE_GAP)
        return x

    def via(name, y, level="met2", height=0.4):
        x, half = spine_x[name], spine_width[name] / 2
        box = (x - half, y - height / 2, x + half, y + height / 2)
        stack(cell, box, *(("met2", "met3") if level == "met2" else ("met3", "met4")))
        reach[name].append(y)

    def to_spine(row_, side, net, name=None):
        name = name or net
        box = row_.tracks[(side, net)]
        x, half = spine_x[name], spine_width[name] / 2
        if x < box[0]:
            rect(cell, MET2, x - half, box[1], box[0], box[3])
        elif x > box[2]:
            rect(cell, MET2, box[2], box[1], x + half, box[3])
        via(name, (box[1] + box[3]) / 2, height=box[3] - box[1])

    def wire(name, x, y, width=0.6):
        xs = spine_x[name]
        rect(cell, MET4, min(x, xs), y - width / 2, max(x, xs), y + width / 2)
        via(name, y, "met4", max(width, 0.6))

    def wire_rows(rows, names=None):
        names = names or {}
        for row_ in rows:
            for (side, net) in list(row_.tracks):
                for name in (names[net],) if net in names else BOTH_SIDES.get(net, (net,)):
                    to_spine(row_, side, net, name)

    def head(box, name, dy=0.0):
        """Takes a resistor head up to met4, dy off its centre, and wires it to a spine."""
        x = (box[0] + box[2]) / 2
        y = (box[1] + box[3]) / 2
        if dy:
            stack_at(cell, x, y, "met1", "met2")
            rect(cell, MET2, x - 0.25, min(y, y + dy) - 0.25, x + 0.25, max(y, y + dy) + 0.25)
            stack_at(cell, x, y + dy, "met2", "met4")
        else:
            stack_at(cell, x, y, "met1", "met4")
        wire(name, x, y + dy)

    def bar(x, y, size, near, far, sign):
        (ends,), _ = high_po_bars(cell, x, y, size["w"], size["l"])
        near_end, far_end = (ends[0], ends[1]) if sign > 0 else (ends[1], ends[0])
        head(near_end, near)
        head(far_end, far, -1.6)

    def capacitor(x, y, size, top, bottom, side, width=0.8):
        """A MIM wired to the spines on one side (-1 left, +1 right)."""
        mim(cell, x, y, size, size, flip=side < 0)
        if top in spine_x:
            wire(top, x if side < 0 else x + size, y + size / 2, 1.0)
        corner = x - CAPM_MET3 if side < 0 else x + size + CAPM_MET3 - 1.0
        rect(cell, MET3, corner, y - 2.2, corner + 1.0, y)
        stack(cell, (corner, y - 2.2, corner + 1.0, y - 1.4), "met3", "met4")
        wire(bottom, corner + 0.5, y - 1.8, width)

    # TAIL AND REFERENCE
    # Two rows of shared-source pairs; the reference pair sits mid-row.
    half = (TAIL["fingers"] + REFERENCE["fingers"]) // 2
    drains = ["tail"] * (half // 2)
    drains[len(drains) // 2] = "iref"
    strips = ["vss"] + [net for drain in drains for net in (drain, "vss")]
    tails = []
    y = 3.0
    for _ in range(2):
        tails.append(row(0, y, "nfet_01v8", TAIL["w"] / TAIL["fingers"], TAIL["l"], ["iref"] * half, strips, "vss",
                         widths=TAIL_TRACKS))
        y = tails[-1].box[3] + 0.8
    column = max(abs(v) for t in tails for v in (t.box[0], t.box[2])) + 1.0

    # BIAS ROWS
    bias_rows = []
    for kind, w, l, gates, strips, bulk in (
        ("nfet_01v8", FEED["w"] / FEED["fingers"], FEED["l"], ["iref"] * 2, ["vss", "pref", "vss"], "vss"),
        ("nfet_01v8", RF_REPLICA["w"], RF_REPLICA["l"], ["vb_rf"], ["rtl", "vb_rf"], "vss"),
        ("nfet_01v8_lvt", LO_REPLICA["w"], LO_REPLICA["l"], ["vb_lo"], ["rqd", "vb_lo"], "vss"),
        ("pfet_01v8", PMOS["finger"], PMOS["l"], ["pref"] * 12,
         ["pref", "vdd", "pref", "vdd", "vb_rf", "vdd", "vb_rf", "vdd", "vb_rf", "vdd", "vb_lo", "vdd", "vb_lo"], "vdd"),
        ("pfet_01v8", PMOS_DAC["w"] / PMOS_DAC["fingers"], PMOS_DAC["l"], ["pref"] * 3,
         ["nbias", "vdd", "nbias", "vdd"], "vdd"),
    ):
        gap = 1.5 if kind == "pfet_01v8" or bias_rows and bias_rows[-1].kind == "pfet_01v8" else 0.8
        bias_rows.append(row(0, y + gap - 0.8, kind, w, l, gates, strips, bulk))
        y = bias_rows[-1].box[3] + 0.8

    # RF PAIR
    # ABBA over BAAB; the pair's sources are separate, so each group of
    # fingers has its own diffusion.
    pair_w = PAIR["w"] / PAIR["fingers"]
    single = {"p": (["gate_p"] * 2, ["sp", "drain_p", "sp"]), "n": (["gate_n"] * 2, ["sn", "drain_n", "sn"])}
    double = {"p": (["gate_p"] * 4, ["sp", "drain_p", "sp", "drain_p", "sp"]),
              "n": (["gate_n"] * 4, ["sn", "drain_n", "sn", "drain_n", "sn"])}
    pairs = []
    y += 0.7
    pair_bottom = y
    for outer, inner in (("p", "n"), ("n", "p")):
        groups = [single[outer], double[inner], single[outer]]
        pairs.append(row(0, y, "nfet_01v8", pair_w, PAIR["l"], [g for g, _ in groups], [s for _, s in groups], "vss",
                         widths=PAIR_TRACKS))
        y = pairs[-1].box[3] + 0.8

    # SWITCHING QUAD
    # A period holds one finger each of m1, m2, m4 and m3, and the second half
    # of a row runs backwards, so each device and each LO phase is centred.
    # The upper row swaps the drains and IF nodes (m4, m3, m1, m2) and turns
    # its tracks over, so every net of a pair sees the same neighbours.
    quads = []
    y += 0.7
    for swap, rank in ((False, ["if_p", "drain_p", "if_n", "drain_n", "lop", "lon"]),
                       (True, ["if_n", "drain_n", "if_p", "drain_p", "lon", "lop"])):
        period = ["if_n", "drain_n", "if_p", "drain_p"] if swap else ["if_p", "drain_p", "if_n", "drain_n"]
        forward_strips = period * (QUAD["fingers"] // 4) + period[:1]
        forward_gates = ["lop", "lon"] * (QUAD["fingers"] // 2)
        quads.append(row(0, y, "nfet_01v8_lvt", QUAD["w"] / QUAD["fingers"], QUAD["l"],
                         forward_gates + forward_gates[::-1], forward_strips + forward_strips[-2::-1], "vss",
                         widths=QUAD_TRACKS, rank=rank))
        y = quads[-1].box[3] + 0.8
    y += 1.2

    # CHANNELS
    inside = column + max(span(LEFT_INNER), span(RIGHT_INNER))
    place_spines(LEFT_INNER, -inside + SPINE_GAP, 1)
    place_spines(RIGHT_INNER, inside - SPINE_GAP, -1)
    left_edge = place_spines(LEFT, -inside, -1)
    right_edge = place_spines(RIGHT, inside, 1)

    # LOADS
    # Bars bottom up: dummy, if_p, if_n, if_p, if_n, dummy. An IF node takes
    # the outer half of its bars' heads, if_p the left and if_n the right,
    # and vdd the inner half of the heads left on each side.
    loads, dummies = high_po_bars(cell, -LOAD_BAR["l"] / 2, y + 1.0, LOAD_BAR["w"], LOAD_BAR["l"],
                                  count=2 * LOAD_BAR["count"], dummies=1)
    loads_top = dummies[-1][0][3]
    rail_y = loads_top + 4.0
    rail = stack(cell, (left_edge + 1.0, rail_y - 1.0, right_edge - 1.0, rail_y + 1.0), "met1", "met2")
    for name in BOTH_SIDES["vdd"]:
        via(name, rail_y, height=2.0)
    for index, name in ((0, "if_p"), (1, "if_n")):
        bars = loads[index::2]
        x = bars[0][index][0] if index == 0 else bars[0][index][2] - 1.0
        for ends in bars:
            stack(cell, (x, ends[index][1], x + 1.0, ends[index][3]), "met1", "met2")
        rect(cell, MET2, x, bars[0][index][1], x + 1.0, loads_top + 1.7)
        stack(cell, (x, loads_top + 0.3, x + 1.0, loads_top + 1.7), "met2", "met4")
        wire(name, x + 0.5, loads_top + 1.0, 1.4)
        spine_x[name + "@top"], spine_width[name + "@top"], reach[name + "@top"] = x + 0.5, 1.0, [loads_top + 1.0]

        side = 1 - index
        heads = [ends[side] for ends in bars + dummies]
        x = heads[0][2] - 1.0 if side == 0 else heads[0][0]
        for box in heads:
            stack(cell, (x, box[1], x + 1.0, box[3]), "met1", "met2")
        rect(cell, MET2, x, dummies[0][side][1], x + 1.0, rail_y)

    # COLUMN WIRING
    wire_rows(tails + bias_rows + pairs + quads)

    # SIDE BLOCKS
    lo_pins = {}
    for sign, suffix in ((-1, "p"), (1, "n")):
        near = (left_edge if sign < 0 else right_edge) + sign * 1.0

        def at(offset, width):
            return near + offset if sign > 0 else near - offset - width

        # replica resistors and decoupling
        if sign < 0:
            bar(at(RES_HEAD + 0.5, R_RF_REPLICA["l"]), 6.0, R_RF_REPLICA, "rtl", "vss", sign)
            capacitor(at(1.5, C_VB_RF), 12.0, C_VB_RF, "vb_rf", "vss", -sign)
        else:
            bar(at(RES_HEAD + 0.5, R_LO_REPLICA["l"]), 6.0, R_LO_REPLICA, "rqd", "vss@r", sign)
            capacitor(at(1.5, C_VB_LO), 12.0, C_VB_LO, "vb_lo", "vss@r", -sign)
            capacitor(at(1.5, C_NBIAS), 46.0, C_NBIAS, "nbias", "vss@r", -sign)

        # degeneration resistor, its li body between wide contacted ends
        r_y = pair_bottom + 1.0
        r_x = at(2.5, R_DEG["l"])
        lead, pad = li_resistor(cell, r_x, r_y, R_DEG["w"], R_DEG["l"], lead=2.0, pad=2.0)
        # The ends reach met4 only on their lower (source) or upper third, so
        # the wires of the source and of C_ex can cross the other end.
        inner, outer = (lead, pad) if sign > 0 else (pad, lead)
        stack(cell, inner, "li" if sign > 0 else "met1", "met3")
        stack(cell, outer, "met1" if sign > 0 else "li", "met3")
        stack(cell, (inner[0], inner[1], inner[2], inner[1] + 2.0), "met3", "met4")
        stack(cell, (outer[0], outer[3] - 2.0, outer[2], outer[3]), "met3", "met4")
        wire("s" + suffix, (inner[0] + inner[2]) / 2, inner[1] + 1.0, 1.4)
        wire("src_" + suffix, (outer[0] + outer[2]) / 2, outer[3] - 1.0, 1.4)

        # RF gate bias and C_ex, whose bottom plate wire meets the source's
        bias_y = r_y + R_DEG["w"] + 2.6
        vb_rf, vb_lo = BOTH_SIDES["vb_rf"][sign > 0], BOTH_SIDES["vb_lo"][sign > 0]
        bar(at(RES_HEAD + 0.5, R_RF_BIAS["l"]), bias_y, R_RF_BIAS, "gate_" + suffix, vb_rf, sign)
        capacitor(at(RES_HEAD * 3 + R_RF_BIAS["l"] + 1.5, C_EX), r_y + 2.8, C_EX, "gate_" + suffix, "s" + suffix, -sign,
                  1.4)

        # LO bias and coupling
        lo_y = r_y + C_EX + 6.0
        bar(at(RES_HEAD + 0.5, R_LO_BIAS["l"]), lo_y, R_LO_BIAS, "lo" + suffix, vb_lo, sign)
        cap_x = at(1.5, C_LO)
        capacitor(cap_x, lo_y + 5.0, C_LO, "lo_" + suffix, "lo" + suffix, -sign)
        lo_pins[suffix] = (cap_x + (0 if sign < 0 else C_LO), lo_y + 5.0 + C_LO / 2)
    lo_top = lo_y + 5.0 + C_LO

    # TRIM DAC
    # The rows sit right of if_n's rise to the top edge and their channel left
    # of if_p's, so every DAC track crosses both IF spines. The switches sit
    # hard against the IF spines to keep the two IF tracks short.
    dac_y = max(lo_top, rail_y) + 4.0
    dac_specs = []
    for kind, w, bulk in (("pfet_01v8", INVERTER["wp"], "vdd"), ("nfet_01v8", INVERTER["wn"], "vss")):
        gates = [[f"trim{k}", f"trim{k + 1}"] for k in range(0, 6, 2)]
        strips = [[f"bar{k}", bulk, f"bar{k + 1}"] for k in range(0, 6, 2)]
        dac_specs.append((1.5, False, (kind, w, INVERTER["l"], gates, strips, bulk), {}))
    gates, strips, rank = switch_row()
    dac_specs.append((0.8, True, ("nfet_01v8", 1, SWITCH["l"], gates, strips, "vss"), {"rank": rank}))
    width = 2 * len(DAC_SLOTS[0])
    for index in range(len(DAC_SLOTS) + 2):
        if index in (0, len(DAC_SLOTS) + 1):
            gates, strips = ["vss"] * width, ["vss"] * (width + 1)
        else:
            gates, strips = unit_row(DAC_SLOTS[index - 1], index - 1 == LONE_ROW)
        dac_specs.append((0.8, False, ("nfet_01v8", UNIT["w"], UNIT["l"], gates, strips, "vss"), {}))
    halves = []
    for _, _, args, kwargs in dac_specs:
        x0, _, x1, _ = finger_row(gdstk.Cell("probe"), 0, 0, *args, **kwargs).box
        halves.append((x1 - x0) / 2)
    dac_left = spine_x["if_n@top"] + 3.0
    dac_centre = dac_left + max(halves)
    place_spines(DAC_SPINES, spine_x["if_p@top"] - 3.0, -1)
    dac_rows = []
    y = dac_y
    for (gap, left, args, kwargs), half_width in zip(dac_specs, halves):
        dac_rows.append(row(dac_left + half_width if left else dac_centre, y, *args, **kwargs))
        y = dac_rows[-1].box[3] + gap
    wire_rows(dac_rows, DAC_NAMES)
    join_y = (rail_y + dac_y) / 2
    for name in ("nbias", "vdd"):
        via(name + "@l", join_y, "met4")
        wire(name + "@dac", spine_x[name + "@l"], join_y)
        join_y += 1.2

    # RING, PINS AND SPINES
    (x0, y0), (x1, y1) = cell.bounding_box()
    ring = (x0 - 3.0, y0 - 3.0, x1 + 3.0, y1 + 3.0)
    width = 1.0
    inset = width + 0.5
    for box, inner in (((ring[0], ring[1], ring[2], ring[1] + width), None),
                       ((ring[0], ring[3] - width, ring[2], ring[3]), None),
                       ((ring[0], ring[1], ring[0] + width, ring[3]), (ring[1] + inset, ring[3] - inset)),
                       ((ring[2] - width, ring[1], ring[2], ring[3]), (ring[1] + inset, ring[3] - inset))):
        rect(cell, TAP, *box)
        rect(cell, PSDM, box[0] - IMPLANT_ENCLOSURE, box[1] - IMPLANT_ENCLOSURE,
             box[2] + IMPLANT_ENCLOSURE, box[3] + IMPLANT_ENCLOSURE)
        for level in ("li", "met1", "met2"):
            rect(cell, METAL[level], *box)
        # the sides leave the corners' cuts to the top and bottom
        if inner:
            box = (box[0], inner[0], box[2], inner[1])
        cuts(cell, LICON, box, LICON_SIZE, LICON_SPACE, LICON_TAP_END)
        stack(cell, box, "li", "met2")
    via("vss", ring[1] + width / 2, height=width)
    via("vss@r", ring[1] + width / 2, height=width)
    via("vss@dac", ring[3] - width / 2, height=width)
    for name in BOTTOM_PINS:
        reach[name].append(ring[1] - 1.5)
        label(cell, name, "met3", spine_x[name], ring[1] - 1.3)
    for name in TOP_PINS:
        reach[name].append(ring[3] + 1.5)
        label(cell, name.split("@")[0], "met3", spine_x[name], ring[3] + 1.3)
    for suffix, (x, y) in lo_pins.items():
        edge = ring[0] - 1.5 if suffix == "p" else ring[2] + 1.5
        rect(cell, MET4, min(x, edge), y - 1.0, max(x, edge), y + 1.0)
        label(cell, "lo_" + suffix, "met4", edge + (0.5 if suffix == "p" else -0.5), y)
    label(cell, "vss", "met2", ring[0] + width / 2, (ring[1] + ring[3]) / 2)
    label(cell, "vdd", "met2", rail[0] + 0.5, rail_y)
    for name, ys in reach.items():
        if ys:
            x, half = spine_x[name], spine_width[name] / 2
            rect(cell, MET3, x - half, min(ys) - 0.4, x + half, max(ys) + 0.4)
    return library, cell


# PICTURE

COLOURS = {NWELL: "#d8d8a0", DIFF: "#3c9c3c", TAP: "#3c9c3c", POLY: "#c03030", LI: "#8060c0",
           MET1: "#4060ff", MET2: "#e08020", MET3: "#20a0a0", MET4: "#a040a0", CAPM: "#606060",
           RPM: "#ffb0b0"}


def picture(cell, path, dpi=150):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(7, 7 * (y1 - y0) / (x1 - x0)))
    for layer, colour in COLOURS.items():
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45))
    for text in cell.labels:
        axes.text(*text.origin, text.text, fontsize=4)
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    figure.tight_layout()
    figure.savefig(path, dpi=dpi)
    plt.close(figure)


if __name__ == "__main__":
    import argparse
    from pathlib import Path

    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/mixer_core.gds")
    parser.add_argument("--png")
    arguments = parser.parse_args()
    library, cell = build()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"mixer_core {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    if arguments.png:
        picture(cell, arguments.png)
