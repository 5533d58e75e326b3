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


# COMMAND LINE

def main(build, name):
    """Writes the cell that build() draws to --out, and its picture to --png if asked."""
    import argparse
    from pathlib import Path

    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=f"build/layout/{name}.gds")
    parser.add_argument("--png")
    arguments = parser.parse_args()
    library, cell = build()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{name} {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    if arguments.png:
        picture(cell, arguments.png)
