import gdstk

from devices import (CAPM_MET3, IMPLANT_ENCLOSURE, LICON, LICON_SIZE, LICON_SPACE, LICON_TAP_END, MET2, MET3,
                     MET4, METAL, NSDM, NWELL, PSDM, RES_HEAD, TAP, cuts, finger_row, high_po_bars, label,
                     main, mim, rect, snap, stack, stack_at)


# SIZES
# From the comparator's schematic; w is the width of one finger.

TAIL = dict(w=1, l=0.5)            # two fingers
UNIT = dict(w=16, l=1)             # one finger a unit
LATCH_N = dict(w=4, l=0.5)         # two fingers a device
LATCH_P = dict(w=2, l=0.5)         # two fingers a device
SWITCH = dict(w=1, l=0.15)         # precharge and inverters
SR_N = dict(w=1, l=0.15)
SR_P = dict(w=2, l=0.15)
BUFFER_P = dict(w=1, l=0.15)       # two fingers
BUFFER_N = dict(w=0.5, l=0.15)     # two fingers
FILTER_BAR = dict(w=0.69, l=9.5)
FILTER_CAP = 15.7

# Input units from the bottom row up, A on in_p and B on in_n; neighbours
# share a drain or the tail. The array's dummies come from finger_row.
ARRAY = ["BAAB", "ABBA"]


# CHANNELS
# Spines from the column outwards. The right channel is the mirror image of
# the left with each net swapped for its partner; out_p and out_n have a
# spine on both sides because the latch crosses them over. A supply spine
# runs between any two of the latch nodes and drains, because coupling
# between them lowers the gain ahead of the latch.

LEFT = ["out_p@l", "vss@l", "out_n", "vdd@l", "drain_p", "tail@l", "set", "comp_clk@l", "in_p"]
RIGHT = ["out_n@r", "vss@r", "out_p", "vdd@r", "drain_n", "tail@r", "reset", "comp_clk@r", "in_n"]
PARTNER = {**dict(zip(LEFT, RIGHT)), **dict(zip(RIGHT, LEFT))}
SPINE_WIDTH = {"vss@l": 1.0, "vss@r": 1.0, "vdd@l": 1.0, "vdd@r": 1.0}
SPINE_GAP = 0.5

# nets of a left half row that leave on a spine of another name
HALF_SPINES = {"vss": "vss@l", "vdd": "vdd@l", "tail": "tail@l", "comp_clk": "comp_clk@l", "out_p": "out_p@l"}
# nets of a row on the axis that reach both channels
BOTH_SIDES = {net: (net + "@l", net + "@r") for net in ("vss", "vdd", "tail", "comp_clk")}

AXIS_GAP = 0.4         # between the tracks of two mirrored halves
ROW_GAP = 0.8
WELL_GAP = 1.5         # from an n-well row to an NMOS row
CROSSING_GAP = 3.6     # room for the two met4 crossings of the latch nodes


class Comparator:
    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("comparator")
        self.half = gdstk.Cell("half")       # left half, mirrored into the cell at the end
        self.spine_x, self.spine_width, self.reach = {}, {}, {}
        self.axis_rows, self.half_rows = [], []
        self.last = None
        self.y = 0.0

    # ROWS

    def axis_row(self, gap, *args, **kwargs):
        """A row centred on the axis, gap above the last one."""
        probe = finger_row(gdstk.Cell("probe"), 0, 0, *args, join=False, **kwargs)
        x0, y0, x1, y1 = probe.box
        row = finger_row(self.cell, snap(-(x0 + x1) / 2), snap(self.y + gap - y0), *args, join=False, **kwargs)
        self.join_taps(row)
        self.axis_rows.append(row)
        self.y = row.box[3]
        return row

    def half_row(self, gap, *args, **kwargs):
        """The left half of a mirrored row, its tracks ending AXIS_GAP / 2 left of the axis."""
        probe = finger_row(gdstk.Cell("probe"), 0, 0, *args, join=False, **kwargs)
        track_end = max(box[2] for box in probe.tracks.values())
        row = finger_row(self.half, snap(-AXIS_GAP / 2 - track_end), snap(self.y + gap - probe.box[1]), *args,
                         join=False, **kwargs)
        if row.kind.startswith("pfet"):
            rect(self.cell, NWELL, row.box[2], row.box[1], -row.box[2], row.box[3])
        implant = PSDM if row.kind.startswith("nfet") else NSDM
        for tap in self.taps(row):
            rect(self.cell, implant, tap[2], tap[1] - IMPLANT_ENCLOSURE, -tap[2], tap[3] + IMPLANT_ENCLOSURE)
        self.join_taps(row)
        self.half_rows.append(row)
        self.y = row.box[3]
        return row

    @staticmethod
    def taps(row):
        bulk = "vss" if row.kind.startswith("nfet") else "vdd"
        return row.tracks[("sd", bulk)], row.tracks[("gate", bulk)]

    def join_taps(self, row):
        """Fills the implant gap between the taps of two n-well rows that abut."""
        below = self.last
        self.last = row
        if below is None or not (below.kind.startswith("pfet") and row.kind.startswith("pfet")):
            return
        lower, upper = below.tracks[("sd", "vdd")], row.tracks[("gate", "vdd")]
        if upper[1] - lower[3] > 1.0:
            return
        span = max(-lower[0], lower[2], -upper[0], upper[2]) + IMPLANT_ENCLOSURE
        rect(self.cell, NSDM, -span, lower[3], span, upper[1])

    # SPINES

    def place_spines(self, names, x, direction):
        for name in names:
            width = SPINE_WIDTH.get(name, 0.6)
            x += direction * width / 2
            self.spine_x[name], self.spine_width[name], self.reach[name] = snap(x), width, []
            x += direction * (width / 2 + SPINE_GAP)
        return x

    def via(self, target, name, y, level="met2", height=0.4):
        x, half = self.spine_x[name], self.spine_width[name] / 2
        box = (x - half, y - height / 2, x + half, y + height / 2)
        stack(target, box, *(("met2", "met3") if level == "met2" else ("met3", "met4")))
        self.reach[name].append(y)

    def to_spine(self, target, row, side, net, name):
        box = row.tracks[(side, net)]
        x, half = self.spine_x[name], self.spine_width[name] / 2
        if x < box[0]:
            rect(target, MET2, x - half, box[1], box[0], box[3])
        elif x > box[2]:
            rect(target, MET2, box[2], box[1], x + half, box[3])
        self.via(target, name, (box[1] + box[3]) / 2, height=box[3] - box[1])

    def wire(self, target, name, x, y, width=0.6):
        """A met4 wire from x to the spine, at height y."""
        xs = self.spine_x[name]
        rect(target, MET4, min(x, xs), y - width / 2, max(x, xs), y + width / 2)
        self.via(target, name, y, "met4", max(width, 0.6))

    def wire_rows(self):
        for row in self.half_rows:
            for side, net in list(row.tracks):
                self.to_spine(self.half, row, side, net, HALF_SPINES.get(net, net))
        for row in self.axis_rows:
            for side, net in list(row.tracks):
                for name in BOTH_SIDES.get(net, (net,)):
                    if name in self.spine_x:
                        self.to_spine(self.cell, row, side, net, name)

    # SUB-BLOCKS

    def tail(self):
        row = self.axis_row(0, "nfet_01v8", TAIL["w"], TAIL["l"], ["comp_clk"] * 2, ["vss", "tail", "vss"], "vss")
        self.bottom = row.box[1]

    def input_pair(self):
        # Each row takes its tracks in the order its units meet them, so each
        # net of a pair holds each place once over the two rows.
        for pattern in ARRAY:
            sides = ["p" if unit == "A" else "n" for unit in pattern]
            gates = [f"in_{side}" for side in sides]
            strips = [f"drain_{sides[0]}"] + ["tail" if k % 2 == 0 else f"drain_{side}" for k, side in enumerate(sides)]
            other = "n" if sides[0] == "p" else "p"
            rank = [f"drain_{sides[0]}", "tail", f"drain_{other}", f"in_{sides[0]}", f"in_{other}"]
            self.axis_row(ROW_GAP, "nfet_01v8", UNIT["w"], UNIT["l"], gates, strips, "vss", rank=rank)

    def latch(self):
        # Each half holds the NMOS and the PMOS whose drain is out_n. The gates
        # on out_p cross over to the right below the rows, between two vss taps.
        self.crossing_y = self.y + CROSSING_GAP / 2
        self.half_row(CROSSING_GAP, "nfet_01v8", LATCH_N["w"], LATCH_N["l"], ["out_p"] * 2,
                      ["drain_p", "out_n", "drain_p"], "vss")
        self.half_row(WELL_GAP, "pfet_01v8", LATCH_P["w"], LATCH_P["l"], ["out_p"] * 2, ["vdd", "out_n", "vdd"], "vdd")

    def precharge(self):
        # The inverter's PMOS shares the row with the precharge devices of
        # out_n and drain_p, and set's track lies between theirs.
        self.half_row(0, "pfet_01v8", SWITCH["w"], SWITCH["l"], [["out_n", "comp_clk"], ["comp_clk"]],
                      [["set", "vdd", "out_n"], ["drain_p", "vdd"]], "vdd",
                      rank=["out_n", "set", "drain_p", "comp_clk"])

    def inverter(self):
        self.half_row(WELL_GAP, "nfet_01v8", SWITCH["w"], SWITCH["l"], ["out_n"], ["set", "vss"], "vss")

    def sr_latch(self):
        self.axis_row(ROW_GAP, "nfet_01v8", SR_N["w"], SR_N["l"], ["set", "q", "qb", "reset"],
                      ["vss", "qb", "vss", "q", "vss"], "vss")
        self.axis_row(WELL_GAP, "pfet_01v8", SR_P["w"], SR_P["l"], ["q", "set", "reset", "qb"],
                      ["qb", "qb_mid", "vdd", "q_mid", "q"], "vdd")

    def buffer(self):
        self.axis_row(0, "pfet_01v8", BUFFER_P["w"], BUFFER_P["l"], ["qb"] * 2, ["vdd", "comp", "vdd"], "vdd")
        self.axis_row(WELL_GAP, "nfet_01v8", BUFFER_N["w"], BUFFER_N["l"], ["qb"] * 2, ["vss", "comp", "vss"], "vss")

    def channels(self, top_rows):
        boxes = [row.box for row in self.axis_rows] + [row.box for row in self.half_rows]
        column = max(max(-box[0], box[2]) for box in boxes) + 1.0
        self.place_spines(LEFT, -column, -1)
        for name in LEFT:
            self.spine_x[PARTNER[name]] = -self.spine_x[name]
            self.spine_width[PARTNER[name]] = self.spine_width[name]
            self.reach[PARTNER[name]] = []
        # The SR latch's own nets rise beside it inside the column.
        inner = max(max(-row.box[0], row.box[2]) for row in top_rows) + 0.6
        self.place_spines(["qb", "comp"], -inner, -1)
        self.place_spines(["q"], inner, 1)
        if self.spine_x["comp"] - 0.3 < -column:
            raise ValueError("the SR latch's spines do not fit inside the column")

    def crossings(self):
        # The two wires are mirror images at two heights, kept apart, and the
        # taps either side of the gap are both on vss.
        for name, y in (("out_p", self.crossing_y - 0.9), ("out_n", self.crossing_y + 0.9)):
            left, right = (name + "@l", name) if name == "out_p" else (name, name + "@r")
            rect(self.cell, MET4, self.spine_x[left], y - 0.3, self.spine_x[right], y + 0.3)
            self.via(self.cell, left, y, "met4", 0.6)
            self.via(self.cell, right, y, "met4", 0.6)

    def filter(self):
        # The MIM sits under the column with its met4 tab towards the axis,
        # and the bar runs out under it from that tab to the IF pin. in_p
        # comes down its spine onto the top plate, so no spine crosses a plate.
        tab_x = -AXIS_GAP - 0.3 - RES_HEAD / 2
        cap_x = tab_x - (CAPM_MET3 + 1.0) / 2 - FILTER_CAP
        cap_y = self.bottom - 3.5 - FILTER_CAP
        top, self.cap_tab = mim(self.half, cap_x, cap_y, FILTER_CAP, FILTER_CAP)
        x = self.spine_x["in_p"]
        if not cap_x + 0.3 < x < cap_x + FILTER_CAP - 0.3:
            raise ValueError("the in_p spine misses the MIM's top plate")
        rect(self.half, MET4, x - 0.3, cap_y + FILTER_CAP, x + 0.3, self.bottom - 0.7)
        self.via(self.half, "in_p", self.bottom - 1.0, "met4", 0.6)

        bar_y = cap_y - CAPM_MET3 - 3.0 - FILTER_BAR["w"]
        body_x = tab_x - RES_HEAD / 2 - FILTER_BAR["l"]
        (ends,), _ = high_po_bars(self.half, body_x, bar_y, FILTER_BAR["w"], FILTER_BAR["l"])
        outer, inner = ends
        y = (inner[1] + inner[3]) / 2
        stack_at(self.half, tab_x, y, "met1", "met4")
        rect(self.half, MET4, top[0], y - 0.25, top[2], top[1])
        self.pin_head = stack(self.half, outer, "met1", "met3")

    def mirror(self):
        for polygon in self.half.polygons:
            self.cell.add(polygon.copy())
            self.cell.add(polygon.copy().mirror((0, 1), (0, 0)))

    def ring(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        span = max(-x0, x1) + 3.0
        ring = (-span, y0 - 3.0, span, y1 + 3.0)
        width = 1.0
        inset = width + 0.5
        for box, inner in (((ring[0], ring[1], ring[2], ring[1] + width), None),
                           ((ring[0], ring[3] - width, ring[2], ring[3]), None),
                           ((ring[0], ring[1], ring[0] + width, ring[3]), (ring[1] + inset, ring[3] - inset)),
                           ((ring[2] - width, ring[1], ring[2], ring[3]), (ring[1] + inset, ring[3] - inset))):
            rect(self.cell, TAP, *box)
            rect(self.cell, PSDM, box[0] - IMPLANT_ENCLOSURE, box[1] - IMPLANT_ENCLOSURE,
                 box[2] + IMPLANT_ENCLOSURE, box[3] + IMPLANT_ENCLOSURE)
            for level in ("li", "met1", "met2"):
                rect(self.cell, METAL[level], *box)
            # the sides leave the corners' cuts to the top and bottom
            if inner:
                box = (box[0], inner[0], box[2], inner[1])
            cuts(self.cell, LICON, box, LICON_SIZE, LICON_SPACE, LICON_TAP_END)
            stack(self.cell, box, "li", "met2")
        self.ring_box = ring

    def pins(self):
        ring = self.ring_box
        bottom, top = ring[1] - 1.5, ring[3] + 1.5
        for sign in (1, -1):
            # MIM bottom plate to the ring
            tab = self.cap_tab
            x0, x1 = sorted((sign * ring[0], sign * tab[2]))
            rect(self.cell, MET3, x0, tab[1], x1, tab[3])
            edge = sorted((sign * ring[0], sign * (ring[0] + 1.0)))
            stack(self.cell, (edge[0], tab[1], edge[1], tab[3]), "met2", "met3")

            # IF pin below the ring
            head = self.pin_head
            x = sign * (head[0] + head[2]) / 2
            rect(self.cell, MET3, x - 0.5, bottom, x + 0.5, head[3])
        label(self.cell, "if_p", "met3", (self.pin_head[0] + self.pin_head[2]) / 2, bottom + 0.2)
        label(self.cell, "if_n", "met3", -(self.pin_head[0] + self.pin_head[2]) / 2, bottom + 0.2)

        for name in ("vss@l", "vss@r"):
            self.via(self.cell, name, ring[3] - 0.5, height=1.0)
        for name in ("vdd@l", "vdd@r", "comp_clk@l", "comp_clk@r", "comp"):
            self.reach[name].append(top)
        label(self.cell, "comp_clk", "met3", self.spine_x["comp_clk@l"], top - 0.2)
        label(self.cell, "vdd", "met3", self.spine_x["vdd@l"], top - 0.2)
        label(self.cell, "comp", "met3", self.spine_x["comp"], top - 0.2)
        label(self.cell, "vss", "met2", ring[0] + 0.5, (ring[1] + ring[3]) / 2)

    def spines(self):
        # Partners take the union of their reach, so the two spines of a pair
        # are mirror images.
        for name, ys in self.reach.items():
            ys = ys + self.reach.get(PARTNER.get(name), [])
            if ys:
                x, half = self.spine_x[name], self.spine_width[name] / 2
                rect(self.cell, MET3, x - half, min(ys) - 0.4, x + half, max(ys) + 0.4)


def build():
    comparator = Comparator()
    comparator.tail()
    comparator.input_pair()
    comparator.latch()
    comparator.precharge()
    comparator.inverter()
    top_first = len(comparator.axis_rows)
    comparator.sr_latch()
    comparator.buffer()
    comparator.channels(comparator.axis_rows[top_first:])
    comparator.wire_rows()
    comparator.crossings()
    comparator.filter()
    comparator.mirror()
    comparator.ring()
    comparator.pins()
    comparator.spines()
    return comparator.library, comparator.cell


if __name__ == "__main__":
    main(build, "comparator")
