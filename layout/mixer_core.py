import gdstk

from devices import (CAPM_MET3, IMPLANT_ENCLOSURE, LICON, LICON_SIZE, LICON_SPACE, LICON_TAP_END, MET2, MET3,
                     MET4, METAL, PSDM, RES_HEAD, TAP, cuts, finger_row, high_po_bars, label, li_resistor,
                     main, mim, rect, snap, stack, stack_at)


# SIZES
# Taken from the core's schematic; w is the total width of a device.

PAIR = dict(w=48, fingers=8, l=0.15)
QUAD = dict(w=64, fingers=8, l=0.45)
REFERENCE = dict(w=40, fingers=4, l=0.5)
TAIL = dict(w=1040, fingers=104, l=0.5)
FEED = dict(w=16, fingers=2, l=0.5)
PMOS = dict(finger=9, l=0.5)              # diode 3 fingers, vb_rf 6, vb_lo 3
PMOS_DAC = dict(w=12, fingers=3, l=0.5)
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


class Core:
    """The core's cell with its met3 spines: where each runs, and the heights it must reach."""

    def __init__(self, cell):
        self.cell = cell
        self.spine_x, self.spine_width, self.reach = {}, {}, {}

    def row(self, x_centre, y_bottom, *args, **kwargs):
        probe = finger_row(gdstk.Cell("probe"), 0, 0, *args, **kwargs)
        x0, y0, x1, y1 = probe.box
        return finger_row(self.cell, snap(x_centre - (x0 + x1) / 2), snap(y_bottom - y0), *args, **kwargs)

    def place_spines(self, names, x, direction):
        for name in names:
            width = SPINE_WIDTH.get(name, 0.6)
            x += direction * width / 2
            self.spine_x[name], self.spine_width[name], self.reach[name] = snap(x), width, []
            x += direction * (width / 2 + SPINE_GAP)
        return x

    def via(self, name, y, level="met2", height=0.4):
        x, half = self.spine_x[name], self.spine_width[name] / 2
        box = (x - half, y - height / 2, x + half, y + height / 2)
        stack(self.cell, box, *(("met2", "met3") if level == "met2" else ("met3", "met4")))
        self.reach[name].append(y)

    def to_spine(self, row_, side, net, name=None):
        name = name or net
        box = row_.tracks[(side, net)]
        x, half = self.spine_x[name], self.spine_width[name] / 2
        if x < box[0]:
            rect(self.cell, MET2, x - half, box[1], box[0], box[3])
        elif x > box[2]:
            rect(self.cell, MET2, box[2], box[1], x + half, box[3])
        self.via(name, (box[1] + box[3]) / 2, height=box[3] - box[1])

    def wire(self, name, x, y, width=0.6):
        xs = self.spine_x[name]
        rect(self.cell, MET4, min(x, xs), y - width / 2, max(x, xs), y + width / 2)
        self.via(name, y, "met4", max(width, 0.6))

    def wire_rows(self, rows, names=None):
        names = names or {}
        for row_ in rows:
            for (side, net) in list(row_.tracks):
                for name in (names[net],) if net in names else BOTH_SIDES.get(net, (net,)):
                    self.to_spine(row_, side, net, name)

    def head(self, box, name, dy=0.0):
        """Takes a resistor head up to met4, dy off its centre, and wires it to a spine."""
        x = (box[0] + box[2]) / 2
        y = (box[1] + box[3]) / 2
        if dy:
            stack_at(self.cell, x, y, "met1", "met2")
            rect(self.cell, MET2, x - 0.25, min(y, y + dy) - 0.25, x + 0.25, max(y, y + dy) + 0.25)
            stack_at(self.cell, x, y + dy, "met2", "met4")
        else:
            stack_at(self.cell, x, y, "met1", "met4")
        self.wire(name, x, y + dy)

    def bar(self, x, y, size, near, far, sign):
        (ends,), _ = high_po_bars(self.cell, x, y, size["w"], size["l"])
        near_end, far_end = (ends[0], ends[1]) if sign > 0 else (ends[1], ends[0])
        self.head(near_end, near)
        self.head(far_end, far, -1.6)

    def capacitor(self, x, y, size, top, bottom, side, width=0.8):
        """A MIM wired to the spines on one side (-1 left, +1 right)."""
        mim(self.cell, x, y, size, size, flip=side < 0)
        if top in self.spine_x:
            self.wire(top, x if side < 0 else x + size, y + size / 2, 1.0)
        corner = x - CAPM_MET3 if side < 0 else x + size + CAPM_MET3 - 1.0
        rect(self.cell, MET3, corner, y - 2.2, corner + 1.0, y)
        stack(self.cell, (corner, y - 2.2, corner + 1.0, y - 1.4), "met3", "met4")
        self.wire(bottom, corner + 0.5, y - 1.8, width)


def beside(edge, sign, offset, width):
    """x of a side block offset out from a channel's edge, on the left (-1) or right (+1)."""
    near = edge + sign * 1.0
    return near + offset if sign > 0 else near - offset - width


SIDES = ((-1, "p"), (1, "n"))


# SUB-BLOCKS

def tail_bias(core, y):
    """Tail and reference rows, then the bias rows above; returns them, the next y and the column's half width."""
    # tail and reference: two rows of shared-source pairs, the reference pair mid-row
    half = (TAIL["fingers"] + REFERENCE["fingers"]) // 2
    drains = ["tail"] * (half // 2)
    drains[len(drains) // 2] = "iref"
    strips = ["vss"] + [net for drain in drains for net in (drain, "vss")]
    rows = []
    for _ in range(2):
        rows.append(core.row(0, y, "nfet_01v8", TAIL["w"] / TAIL["fingers"], TAIL["l"], ["iref"] * half, strips, "vss",
                             widths=TAIL_TRACKS))
        y = rows[-1].box[3] + 0.8
    column = max(abs(v) for t in rows for v in (t.box[0], t.box[2])) + 1.0

    # bias rows
    for kind, w, l, gates, strips, bulk in (
        ("nfet_01v8", FEED["w"] / FEED["fingers"], FEED["l"], ["iref"] * 2, ["vss", "pref", "vss"], "vss"),
        ("nfet_01v8", RF_REPLICA["w"], RF_REPLICA["l"], ["vb_rf"], ["rtl", "vb_rf"], "vss"),
        ("nfet_01v8_lvt", LO_REPLICA["w"], LO_REPLICA["l"], ["vb_lo"], ["rqd", "vb_lo"], "vss"),
        ("pfet_01v8", PMOS["finger"], PMOS["l"], ["pref"] * 12,
         ["pref", "vdd", "pref", "vdd", "vb_rf", "vdd", "vb_rf", "vdd", "vb_rf", "vdd", "vb_lo", "vdd", "vb_lo"], "vdd"),
        ("pfet_01v8", PMOS_DAC["w"] / PMOS_DAC["fingers"], PMOS_DAC["l"], ["pref"] * 3,
         ["nbias", "vdd", "nbias", "vdd"], "vdd"),
    ):
        gap = 1.5 if kind == "pfet_01v8" or rows[-1].kind == "pfet_01v8" else 0.8
        rows.append(core.row(0, y + gap - 0.8, kind, w, l, gates, strips, bulk))
        y = rows[-1].box[3] + 0.8
    return rows, y, column


def tail_bias_sides(core, left_edge, right_edge):
    """Replica resistors and decoupling MIMs beside the channels."""
    for sign, _ in SIDES:
        edge = left_edge if sign < 0 else right_edge
        if sign < 0:
            core.bar(beside(edge, sign, RES_HEAD + 0.5, R_RF_REPLICA["l"]), 6.0, R_RF_REPLICA, "rtl", "vss", sign)
            core.capacitor(beside(edge, sign, 1.5, C_VB_RF), 12.0, C_VB_RF, "vb_rf", "vss", -sign)
        else:
            core.bar(beside(edge, sign, RES_HEAD + 0.5, R_LO_REPLICA["l"]), 6.0, R_LO_REPLICA, "rqd", "vss@r", sign)
            core.capacitor(beside(edge, sign, 1.5, C_VB_LO), 12.0, C_VB_LO, "vb_lo", "vss@r", -sign)
            core.capacitor(beside(edge, sign, 1.5, C_NBIAS), 46.0, C_NBIAS, "nbias", "vss@r", -sign)


def transconductor(core, y):
    """The RF pair, ABBA over BAAB; the pair's sources are separate, so each group of fingers has its own diffusion."""
    pair_w = PAIR["w"] / PAIR["fingers"]
    single = {"p": (["gate_p"] * 2, ["sp", "drain_p", "sp"]), "n": (["gate_n"] * 2, ["sn", "drain_n", "sn"])}
    double = {"p": (["gate_p"] * 4, ["sp", "drain_p", "sp", "drain_p", "sp"]),
              "n": (["gate_n"] * 4, ["sn", "drain_n", "sn", "drain_n", "sn"])}
    rows = []
    for outer, inner in (("p", "n"), ("n", "p")):
        groups = [single[outer], double[inner], single[outer]]
        rows.append(core.row(0, y, "nfet_01v8", pair_w, PAIR["l"], [g for g, _ in groups], [s for _, s in groups], "vss",
                             widths=PAIR_TRACKS))
        y = rows[-1].box[3] + 0.8
    return rows, y


def transconductor_sides(core, left_edge, right_edge, pair_bottom):
    """R_deg, the RF gate bias and C_ex of each side; returns the height they start from."""
    r_y = pair_bottom + 1.0
    for sign, suffix in SIDES:
        edge = left_edge if sign < 0 else right_edge

        # degeneration resistor, its li body between wide contacted ends
        lead, pad = li_resistor(core.cell, beside(edge, sign, 2.5, R_DEG["l"]), r_y, R_DEG["w"], R_DEG["l"],
                                lead=2.0, pad=2.0)
        # The ends reach met4 only on their lower (source) or upper third, so
        # the wires of the source and of C_ex can cross the other end.
        inner, outer = (lead, pad) if sign > 0 else (pad, lead)
        stack(core.cell, inner, "li" if sign > 0 else "met1", "met3")
        stack(core.cell, outer, "met1" if sign > 0 else "li", "met3")
        stack(core.cell, (inner[0], inner[1], inner[2], inner[1] + 2.0), "met3", "met4")
        stack(core.cell, (outer[0], outer[3] - 2.0, outer[2], outer[3]), "met3", "met4")
        core.wire("s" + suffix, (inner[0] + inner[2]) / 2, inner[1] + 1.0, 1.4)
        core.wire("src_" + suffix, (outer[0] + outer[2]) / 2, outer[3] - 1.0, 1.4)

        # RF gate bias and C_ex, whose bottom plate wire meets the source's
        bias_y = r_y + R_DEG["w"] + 2.6
        vb_rf = BOTH_SIDES["vb_rf"][sign > 0]
        core.bar(beside(edge, sign, RES_HEAD + 0.5, R_RF_BIAS["l"]), bias_y, R_RF_BIAS, "gate_" + suffix, vb_rf, sign)
        core.capacitor(beside(edge, sign, RES_HEAD * 3 + R_RF_BIAS["l"] + 1.5, C_EX), r_y + 2.8, C_EX,
                       "gate_" + suffix, "s" + suffix, -sign, 1.4)
    return r_y


def switching_quad(core, y):
    """The quad's two rows.

    A period holds one finger each of m1, m2, m4 and m3, and the second half
    of a row runs backwards, so each device and each LO phase is centred.
    The upper row swaps the drains and IF nodes (m4, m3, m1, m2) and turns
    its tracks over, so every net of a pair sees the same neighbours.
    """
    rows = []
    for swap, rank in ((False, ["if_p", "drain_p", "if_n", "drain_n", "lop", "lon"]),
                       (True, ["if_n", "drain_n", "if_p", "drain_p", "lon", "lop"])):
        period = ["if_n", "drain_n", "if_p", "drain_p"] if swap else ["if_p", "drain_p", "if_n", "drain_n"]
        forward_strips = period * (QUAD["fingers"] // 4) + period[:1]
        forward_gates = ["lop", "lon"] * (QUAD["fingers"] // 2)
        rows.append(core.row(0, y, "nfet_01v8_lvt", QUAD["w"] / QUAD["fingers"], QUAD["l"],
                             forward_gates + forward_gates[::-1], forward_strips + forward_strips[-2::-1], "vss",
                             widths=QUAD_TRACKS, rank=rank))
        y = rows[-1].box[3] + 0.8
    return rows, y


def switching_quad_sides(core, left_edge, right_edge, r_y):
    """LO bias bars and coupling MIMs; returns the LO pin points and the top of the MIMs."""
    lo_y = r_y + C_EX + 6.0
    pins = {}
    for sign, suffix in SIDES:
        edge = left_edge if sign < 0 else right_edge
        vb_lo = BOTH_SIDES["vb_lo"][sign > 0]
        core.bar(beside(edge, sign, RES_HEAD + 0.5, R_LO_BIAS["l"]), lo_y, R_LO_BIAS, "lo" + suffix, vb_lo, sign)
        cap_x = beside(edge, sign, 1.5, C_LO)
        core.capacitor(cap_x, lo_y + 5.0, C_LO, "lo_" + suffix, "lo" + suffix, -sign)
        pins[suffix] = (cap_x + (0 if sign < 0 else C_LO), lo_y + 5.0 + C_LO / 2)
    return pins, lo_y + 5.0 + C_LO


def loads(core, y, left_edge, right_edge):
    """The load bars and the vdd rail above them; returns the rail and its height.

    Bars bottom up: dummy, if_p, if_n, if_p, if_n, dummy. An IF node takes
    the outer half of its bars' heads, if_p the left and if_n the right,
    and vdd the inner half of the heads left on each side.
    """
    cell = core.cell
    active, dummies = high_po_bars(cell, -LOAD_BAR["l"] / 2, y + 1.0, LOAD_BAR["w"], LOAD_BAR["l"],
                                  count=2 * LOAD_BAR["count"], dummies=1)
    loads_top = dummies[-1][0][3]
    rail_y = loads_top + 4.0
    rail = stack(cell, (left_edge + 1.0, rail_y - 1.0, right_edge - 1.0, rail_y + 1.0), "met1", "met2")
    for name in BOTH_SIDES["vdd"]:
        core.via(name, rail_y, height=2.0)
    for index, name in ((0, "if_p"), (1, "if_n")):
        bars = active[index::2]
        x = bars[0][index][0] if index == 0 else bars[0][index][2] - 1.0
        for ends in bars:
            stack(cell, (x, ends[index][1], x + 1.0, ends[index][3]), "met1", "met2")
        rect(cell, MET2, x, bars[0][index][1], x + 1.0, loads_top + 1.7)
        stack(cell, (x, loads_top + 0.3, x + 1.0, loads_top + 1.7), "met2", "met4")
        core.wire(name, x + 0.5, loads_top + 1.0, 1.4)
        core.spine_x[name + "@top"], core.spine_width[name + "@top"] = x + 0.5, 1.0
        core.reach[name + "@top"] = [loads_top + 1.0]

        side = 1 - index
        heads = [ends[side] for ends in bars + dummies]
        x = heads[0][2] - 1.0 if side == 0 else heads[0][0]
        for box in heads:
            stack(cell, (x, box[1], x + 1.0, box[3]), "met1", "met2")
        rect(cell, MET2, x, dummies[0][side][1], x + 1.0, rail_y)
    return rail, rail_y


def trim_dac(core, y, rail_y):
    """Inverters, switches and the unit array with its dummy rows, and their own spines.

    The rows sit right of if_n's rise to the top edge and their channel left
    of if_p's, so every DAC track crosses both IF spines. The switches sit
    hard against the IF spines to keep the two IF tracks short.
    """
    dac_y = y
    specs = []
    for kind, w, bulk in (("pfet_01v8", INVERTER["wp"], "vdd"), ("nfet_01v8", INVERTER["wn"], "vss")):
        gates = [[f"trim{k}", f"trim{k + 1}"] for k in range(0, 6, 2)]
        strips = [[f"bar{k}", bulk, f"bar{k + 1}"] for k in range(0, 6, 2)]
        specs.append((1.5, False, (kind, w, INVERTER["l"], gates, strips, bulk), {}))
    gates, strips, rank = switch_row()
    specs.append((0.8, True, ("nfet_01v8", 1, SWITCH["l"], gates, strips, "vss"), {"rank": rank}))
    width = 2 * len(DAC_SLOTS[0])
    for index in range(len(DAC_SLOTS) + 2):
        if index in (0, len(DAC_SLOTS) + 1):
            gates, strips = ["vss"] * width, ["vss"] * (width + 1)
        else:
            gates, strips = unit_row(DAC_SLOTS[index - 1], index - 1 == LONE_ROW)
        specs.append((0.8, False, ("nfet_01v8", UNIT["w"], UNIT["l"], gates, strips, "vss"), {}))
    halves = []
    for _, _, args, kwargs in specs:
        x0, _, x1, _ = finger_row(gdstk.Cell("probe"), 0, 0, *args, **kwargs).box
        halves.append((x1 - x0) / 2)
    left = core.spine_x["if_n@top"] + 3.0
    centre = left + max(halves)
    core.place_spines(DAC_SPINES, core.spine_x["if_p@top"] - 3.0, -1)
    rows = []
    for (gap, to_left, args, kwargs), half_width in zip(specs, halves):
        rows.append(core.row(left + half_width if to_left else centre, y, *args, **kwargs))
        y = rows[-1].box[3] + gap
    core.wire_rows(rows, DAC_NAMES)
    join_y = (rail_y + dac_y) / 2
    for name in ("nbias", "vdd"):
        core.via(name + "@l", join_y, "met4")
        core.wire(name + "@dac", core.spine_x[name + "@l"], join_y)
        join_y += 1.2


# ASSEMBLY

def ring_and_pins(core, rail, rail_y, lo_pins):
    """The p-tap ring on vss, the pins as labels, and each spine as far as it must reach."""
    cell = core.cell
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
    core.via("vss", ring[1] + width / 2, height=width)
    core.via("vss@r", ring[1] + width / 2, height=width)
    core.via("vss@dac", ring[3] - width / 2, height=width)
    for name in BOTTOM_PINS:
        core.reach[name].append(ring[1] - 1.5)
        label(cell, name, "met3", core.spine_x[name], ring[1] - 1.3)
    for name in TOP_PINS:
        core.reach[name].append(ring[3] + 1.5)
        label(cell, name.split("@")[0], "met3", core.spine_x[name], ring[3] + 1.3)
    for suffix, (x, y) in lo_pins.items():
        edge = ring[0] - 1.5 if suffix == "p" else ring[2] + 1.5
        rect(cell, MET4, min(x, edge), y - 1.0, max(x, edge), y + 1.0)
        label(cell, "lo_" + suffix, "met4", edge + (0.5 if suffix == "p" else -0.5), y)
    label(cell, "vss", "met2", ring[0] + width / 2, (ring[1] + ring[3]) / 2)
    label(cell, "vdd", "met2", rail[0] + 0.5, rail_y)
    for name, ys in core.reach.items():
        if ys:
            x, half = core.spine_x[name], core.spine_width[name] / 2
            rect(cell, MET3, x - half, min(ys) - 0.4, x + half, max(ys) + 0.4)


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    core = Core(library.new_cell("mixer_core"))

    # COLUMN, BOTTOM UP
    bias_rows, y, column = tail_bias(core, 3.0)
    y += 0.7
    pair_bottom = y
    pairs, y = transconductor(core, y)
    quads, y = switching_quad(core, y + 0.7)
    y += 1.2

    # CHANNELS
    # met3 spines either side of the column, each net once a side
    inside = column + max(sum(SPINE_WIDTH.get(name, 0.6) + SPINE_GAP for name in names)
                          for names in (LEFT_INNER, RIGHT_INNER))
    core.place_spines(LEFT_INNER, -inside + SPINE_GAP, 1)
    core.place_spines(RIGHT_INNER, inside - SPINE_GAP, -1)
    left_edge = core.place_spines(LEFT, -inside, -1)
    right_edge = core.place_spines(RIGHT, inside, 1)

    rail, rail_y = loads(core, y, left_edge, right_edge)
    core.wire_rows(bias_rows + pairs + quads)

    # SIDE BLOCKS
    tail_bias_sides(core, left_edge, right_edge)
    r_y = transconductor_sides(core, left_edge, right_edge, pair_bottom)
    lo_pins, lo_top = switching_quad_sides(core, left_edge, right_edge, r_y)

    trim_dac(core, max(lo_top, rail_y) + 4.0, rail_y)
    ring_and_pins(core, rail, rail_y, lo_pins)
    return library, core.cell


if __name__ == "__main__":
    main(build, "mixer_core")
