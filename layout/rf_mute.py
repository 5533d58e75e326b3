import gdstk

from devices import MET1, MET2, MET3, MET4, VIA1, Row, finger_row, label, main, rect, snap, stack


# SIZES
# Taken from the mute's schematic; w is the total width of a device.

SHUNT = dict(w=320, fingers=40, l=0.15)
GATE_SHORT_P = dict(w=100, fingers=10, l=0.15)
GATE_SHORT_N = dict(w=20, fingers=2, l=0.15)
INVERTER = dict(wp=4, wn=2, l=0.15)


# ASSEMBLY

SHUNT_GAP = 1.6            # between the two shunt rows, across the axis
PORT_TRACK = 1.0           # drain track of a shunt, three via1 a stub
SHUNT_TAP = 1.6            # source tap of a shunt, which carries the shunted current
SPINE_GAP = 0.5
SPINE_WIDTH = 0.6
PIN_DROP = 1.5             # spines reach below the lowest row to their pins

# Channels outwards from the column, mirrored. gate_p and gate_n are outermost, so
# each leaves the transmission gate on its own side.
LEFT = ["vdd", "mute_b", "mute", "vss", "gate_p"]
RIGHT = ["vdd@r", "mute_b@r", "mute@r", "vss@r", "gate_n"]
BOTH_SIDES = {"vdd": ("vdd", "vdd@r"), "mute_b": ("mute_b", "mute_b@r"),
              "mute": ("mute", "mute@r"), "vss": ("vss", "vss@r")}
BOTTOM_PINS = ["gate_p", "vss", "mute", "vdd", "gate_n"]


class Block:
    """The top cell with its spines, so that each sub-block can wire itself to them."""

    def __init__(self):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("rf_mute")
        self.spine_x, self.reach = {}, {}

    def row(self, x_centre, y_bottom, *args, **kwargs):
        probe = finger_row(gdstk.Cell("probe"), 0, 0, *args, **kwargs)
        x0, y0, x1, y1 = probe.box
        return finger_row(self.cell, snap(x_centre - (x0 + x1) / 2), snap(y_bottom - y0), *args, **kwargs)

    def place_spines(self, names, x, direction):
        for name in names:
            x += direction * SPINE_WIDTH / 2
            self.spine_x[name], self.reach[name] = snap(x), []
            x += direction * (SPINE_WIDTH / 2 + SPINE_GAP)
        return x

    def via(self, name, y, height=0.4):
        x, half = self.spine_x[name], SPINE_WIDTH / 2
        stack(self.cell, (x - half, y - height / 2, x + half, y + height / 2), "met2", "met3")
        self.reach[name].append(y)

    def to_spine(self, row, side, net, name):
        box = row.tracks[(side, net)]
        x, half = self.spine_x[name], SPINE_WIDTH / 2
        if x < box[0]:
            rect(self.cell, MET2, x - half, box[1], box[0], box[3])
        elif x > box[2]:
            rect(self.cell, MET2, box[2], box[1], x + half, box[3])
        self.via(name, (box[1] + box[3]) / 2, box[3] - box[1])

    def wire_row(self, row):
        for side, net in list(row.tracks):
            for name in BOTH_SIDES.get(net, (net,)):
                self.to_spine(row, side, net, name)

    def spines(self, bottom):
        for name, ys in self.reach.items():
            if not ys:
                continue
            x, half = self.spine_x[name], SPINE_WIDTH / 2
            low = bottom if name in BOTTOM_PINS else min(ys) - 0.4
            rect(self.cell, MET3, x - half, low, x + half, max(ys) + 0.4)


# SUB-BLOCKS

def transmission_gate(block, y):
    """The gate short on the axis, NMOS below PMOS; returns the two rows."""
    # Each device is two islands that start on opposite nets, so gate_p and gate_n
    # see the same diffusion.
    def islands(fingers, gate):
        half = fingers // 2
        first = (["gate_p", "gate_n"] * half + ["gate_p"])[:half + 1]
        second = (["gate_n", "gate_p"] * half + ["gate_n"])[:half + 1]
        return [[gate] * half, [gate] * half], [first, second]

    rows = []
    for kind, size, gate, bulk in (("nfet_01v8", GATE_SHORT_N, "mute", "vss"),
                                   ("pfet_01v8", GATE_SHORT_P, "mute_b", "vdd")):
        gates, strips = islands(size["fingers"], gate)
        rows.append(block.row(0, y, kind, size["w"] / size["fingers"], size["l"], gates, strips, bulk,
                              rank=["gate_p", "gate_n", gate]))
        y = rows[-1].box[3] + 1.5
    return rows


def inverter(block, y):
    """The mute inverter on the axis, PMOS below NMOS; returns the two rows."""
    pmos = block.row(0, y, "pfet_01v8", INVERTER["wp"], INVERTER["l"], ["mute"], ["mute_b", "vdd"], "vdd")
    nmos = block.row(0, pmos.box[3] + 1.5, "nfet_01v8", INVERTER["wn"], INVERTER["l"], ["mute"],
                     ["mute_b", "vss"], "vss")
    return [pmos, nmos]


def mirrored(row, names):
    """The Row of a mirror image about the axis, with nets renamed."""
    def flip(box):
        return (snap(-box[2]), box[1], snap(-box[0]), box[3])

    image = Row(row.kind, row.w, row.l, row.pitch)
    image.box = flip(row.box)
    image.tracks = {(side, names.get(net, net)): flip(box) for (side, net), box in row.tracks.items()}
    image.straps = {names.get(net, net): flip(box) for net, box in row.straps.items()}
    return image


def shunts(block, y):
    """The two port shunts, the rf_n one drawn right of the axis and mirrored for rf_p."""
    drawn = gdstk.Cell("shunt")
    strips = ["vss"] + ["rf_n", "vss"] * (SHUNT["fingers"] // 2)
    args = ("nfet_01v8", SHUNT["w"] / SHUNT["fingers"], SHUNT["l"], ["mute"] * SHUNT["fingers"], strips, "vss")
    widths = {"rf_n": PORT_TRACK, "vss": SHUNT_TAP}
    x0, y0, _, _ = finger_row(gdstk.Cell("probe"), 0, 0, *args, widths=widths).box
    right = finger_row(drawn, snap(SHUNT_GAP / 2 - x0), snap(y - y0), *args, widths=widths)

    # drain stubs: two more via1 on each, within the wide track
    track = right.tracks[("sd", "rf_n")]
    level = (track[1] + track[3]) / 2
    for net, (strip_x0, _, strip_x1, _) in right.strips:
        if net != "rf_n":
            continue
        centre = (strip_x0 + strip_x1) / 2
        rect(drawn, MET1, centre - 0.13, level - 0.48, centre + 0.13, level + 0.48)
        for offset in (-0.32, 0.32):
            rect(drawn, VIA1, centre - 0.075, level + offset - 0.075, centre + 0.075, level + offset + 0.075)

    # port metal: the drain track taken up to a met4 plate that runs over the source
    # tap to the edge, clear of the vss strap
    strap = right.straps["vss"]
    tap = right.tracks[("sd", "vss")]
    port_x0 = strap[2] + 0.4
    stack(drawn, (port_x0, track[1], track[2], track[3] - 0.1), "met2", "met4")
    rect(drawn, MET4, port_x0, track[1], track[2], tap[3] + 0.6)

    # source tap doubled on met3 for the shunted current
    stack(drawn, (strap[2], tap[1] + 0.1, tap[2], tap[3]), "met2", "met3")

    for polygon in drawn.polygons:
        block.cell.add(polygon.copy())
        block.cell.add(polygon.copy().mirror((0, 0), (0, 1)))
    left = mirrored(right, {"rf_n": "rf_p"})

    # the two source taps joined across the axis, strap to strap
    stack(block.cell, (-strap[0], tap[1], strap[0], tap[3]), "met2", "met3")
    return left, right


# TOP

def build():
    block = Block()
    cell = block.cell

    rows = transmission_gate(block, 0.0)
    rows += inverter(block, rows[-1].box[3] + 1.5)
    half_width = max(abs(value) for row in rows for value in (row.box[0], row.box[2])) + 1.0
    block.place_spines(LEFT, -half_width, -1)
    block.place_spines(RIGHT, half_width, 1)
    for row in rows:
        block.wire_row(row)

    # The shunts' gate tracks and lower taps cross the channels, where only mute and
    # vss climb this high.
    left, right = shunts(block, rows[-1].box[3] + 1.2)
    for shunt, side in ((left, 0), (right, 1)):
        block.via(BOTH_SIDES["mute"][side], *centre_height(shunt.tracks[("gate", "mute")]))
        block.via(BOTH_SIDES["vss"][side], *centre_height(shunt.tracks[("gate", "vss")]))

    # PINS
    bottom = min(row.box[1] for row in rows) - PIN_DROP
    block.spines(bottom)
    for name in BOTTOM_PINS:
        label(cell, name, "met3", block.spine_x[name], bottom + 0.2)
    for shunt, name in ((left, "rf_p"), (right, "rf_n")):
        track = shunt.tracks[("sd", name)]
        tap = shunt.tracks[("sd", "vss")]
        label(cell, name, "met4", (track[0] + track[2]) / 2, tap[3] + 0.3)
    return block.library, cell


def centre_height(box):
    return (box[1] + box[3]) / 2, box[3] - box[1]


if __name__ == "__main__":
    main(build, "rf_mute")
