# Draws kaoda_int1 with klayout.db and the kit's PCells: $PYTHON_EXE layout/kaoda_int1.py OUT.gds [--png PICTURE]
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

# Every length is in nm.
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUT_ABOVE = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}
# cut size, cut space, enclosure below, enclosure above
CUTS = {"via1": (190, 290, 50, 50), "via2": (190, 290, 50, 50), "via3": (190, 290, 50, 50),
        "via4": (190, 290, 50, 50), "topvia1": (420, 420, 100, 420)}
# least pad of a metal that joins nothing but two cuts (area rules)
MIN_PAD = {"m1": 300, "m2": 400, "m3": 400, "m4": 400, "m5": 400, "tm1": 1640}


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(LAYERS[metal][0], 25)).insert(db.Text(text, x, y))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, trans):
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def via(self, x, y, lower, upper, cols=1, rows=1, ends=None, pad=None):
        """Cut arrays from metal lower up to metal upper, centred on (x, y). The two end metals get the cuts'
        enclosure or the (width, height) in ends, since they join wires; the metals between get legal pads,
        or pad where they must be low."""
        pads = {}
        for level in range(METALS.index(lower), METALS.index(upper)):
            metal, above = METALS[level], METALS[level + 1]
            size, space, margin_below, margin_above = CUTS[CUT_ABOVE[metal]]
            width, height = cols * size + (cols - 1) * space, rows * size + (rows - 1) * space
            left, bottom = x - width // 2, y - height // 2
            for i in range(cols):
                for j in range(rows):
                    cx, cy = left + i * (size + space), bottom + j * (size + space)
                    self.box(CUT_ABOVE[metal], cx, cy, cx + size, cy + size)
            for name, margin in ((metal, margin_below), (above, margin_above)):
                old = pads.get(name, (0, 0))
                pads[name] = (max(old[0], width + 2 * margin), max(old[1], height + 2 * margin))
        for name, (width, height) in pads.items():
            if name in (lower, upper):
                width, height = (ends or {}).get(name, (width, height))
            elif pad:
                width, height = max(width, pad[0]), max(height, pad[1])
            else:
                width, height = max(width, MIN_PAD[name]), max(height, MIN_PAD[name])
            self.box(name, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


class Bank:
    """Vertical Metal3 spines, one a net, that the device rows and the capacitor array's buses reach."""

    WIDTH = 300

    def __init__(self, canvas, x0, nets, avoid=(), pitch=700):
        self.canvas, self.x, self.span = canvas, {}, {}
        x = x0
        for net in nets:
            while any(abs(x - other) < 900 for other in avoid):
                x += pitch
            self.x[net] = x
            x += pitch
        self.left, self.right = x0 - self.WIDTH // 2, x - pitch + self.WIDTH // 2

    def extend(self, net, low, high):
        old = self.span.get(net, (low, high))
        self.span[net] = (min(old[0], low), max(old[1], high))

    def reach(self, net, y, x_from, metal="m2", width=300, via_from=None):
        """A wire on metal from x_from to the spine, dropped at x_from from the metal via_from if given."""
        x, cv = self.x[net], self.canvas
        if via_from:
            cv.via(x_from, y, via_from, metal, ends={via_from: (400, width), metal: (400, width)}, pad=(500, 300))
        cv.box(metal, min(x - 200, x_from), y - width // 2, max(x + 200, x_from), y + width - width // 2)
        cv.via(x, y, *sorted((metal, "m3")), ends={metal: (400, width), "m3": (self.WIDTH, 400)}, pad=(500, 300))
        self.extend(net, y - 200, y + 200)

    def draw(self):
        for net, (low, high) in self.span.items():
            x, low, high = self.x[net], min(low, high - 600), max(high, low + 600)
            self.canvas.box("m3", x - self.WIDTH // 2, low, x + self.WIDTH // 2, high)


# Capacitor array
# Columns of unit cmim, left to right between the dummy columns, and the units of each from the bottom.
# F Cf1n, C Cf1p, A/B Cs1p/Cr1p, D/E Cs1n/Cr1n, S/T CMFB sense on outp/outn, U/V CMFB switched, X dummy
COLUMNS = ["FFFFFFFF", "CCCCCCCC", "DEEDDEED", "ABBAABBA", "CCCCCCCC", "FFFFFFFF", "XUSTTSVX",
           "FFFFFFFF", "CCCCCCCC", "BAABBAAB", "EDDEEDDE", "CCCCCCCC", "FFFFFFFF"]
PLATES = {"A": ("topp", "csbp"), "B": ("topp", "crbp"), "C": ("sumn", "outp"), "D": ("topn", "csbn"),
          "E": ("topn", "crbn"), "F": ("sump", "outn"), "S": ("cmc", "outp"), "T": ("cmc", "outn"),
          "U": ("cmtp", "cmbp"), "V": ("cmtn", "cmbn")}
UNIT, PITCH_Y = 12900, 15000


def array_plan():
    """Every column with its units, its top-plate nets (left gap) and bottom-plate nets (right gap), and its x."""
    columns = [["X"] * 10] + [["X", *units, "X"] for units in COLUMNS] + [["X"] * 10]
    plan, x = [], 0
    for units in columns:
        tops = list(dict.fromkeys(PLATES[unit][0] for unit in units if unit != "X"))
        bottoms = list(dict.fromkeys(PLATES[unit][1] for unit in units if unit != "X"))
        if plan:
            # right gap of the column before, its tabs and then this column's top-plate lines
            x += UNIT + 600 + 1400 * max(2, len(plan[-1]["bottoms"])) + 300 + 2400 + 1100 * (max(1, len(tops)) - 1)
        plan.append({"units": units, "tops": tops, "bottoms": bottoms, "x": x})
    return plan


def top_line(column, net):
    return -1550 - 1100 * column["tops"].index(net)


def slot(index):
    return 14400 + 1400 * index


def bottom_line(column, net):
    return slot(column["bottoms"].index(net))


def draw_array(cv, x0, y0):
    """The array with its dummy ring. Returns {net: [(x, top end, width) of each of its vertical Metal4 lines]}."""
    plan, cap, lines = array_plan(), cv.pcell("cmim", w="12.9u", l="12.9u"), {}
    for column in plan:
        x = x0 + column["x"]
        tab_end = 14900 + 1400 * (max(2, len(column["bottoms"])) - 1)
        for row, unit in enumerate(column["units"]):
            y = y0 + row * PITCH_Y
            cv.place(cap, db.Trans(x, y))
            if unit == "X":
                # dummy: top plate to bottom plate on the right
                cv.box("tm1", x + 12600, y + 150, x + 14480, y + 12750)
                cv.box("m5", x + 13400, y + 5800, x + 14200, y + 7100)
                cv.via(x + 13850, y + 6450, "m5", "tm1", ends={"m5": (620, 620), "tm1": (1260, 1260)})
                continue
            top, bottom = PLATES[unit]
            cv.box("tm1", x + top_line(column, top) - 850, y + 150, x + 12750, y + 12750)
            cv.box("m5", x + 13400, y + 5200, x + tab_end, y + 7700)
            cv.via(x + bottom_line(column, bottom), y + 6450, "m4", "m5", 2, 2, ends={"m4": (1000, 1300), "m5": (1000, 1300)})

        # top-plate spines on TopMetal1, down to Metal4 beside the lowest unit of each net
        for net in column["tops"]:
            rows = [row for row, unit in enumerate(column["units"]) if unit != "X" and PLATES[unit][0] == net]
            line = x + top_line(column, net)
            cv.box("tm1", line - 850, y0 + rows[0] * PITCH_Y + 150, line + 850, y0 + rows[-1] * PITCH_Y + 12750)
            island = y0 + rows[0] * PITCH_Y + 6450
            cv.box("m5", line - 450, island - 650, line + 450, island + 650)
            cv.via(line, island, "m5", "tm1", ends={"m5": (900, 1300), "tm1": (1400, 1400)})
            cv.via(line, island, "m4", "m5", 1, 2, ends={"m4": (600, 1300), "m5": (900, 1300)})
            lines.setdefault(net, []).append((line, island, 600))
        for net in column["bottoms"]:
            rows = [row for row, unit in enumerate(column["units"]) if unit != "X" and PLATES[unit][1] == net]
            lines.setdefault(net, []).append((x + bottom_line(column, net), y0 + rows[-1] * PITCH_Y + 6450, 1000))

    # dummy ring on Metal5, tied to vss through the corner
    for row in (0, 9):
        for left, right in zip(plan, plan[1:]):
            cv.box("m5", x0 + left["x"] + 13400, y0 + row * PITCH_Y + 1000, x0 + right["x"] - 500, y0 + row * PITCH_Y + 3000)
    for column in plan:
        dummies = [row for row, unit in enumerate(column["units"]) if unit == "X"]
        for low, high in zip(dummies, dummies[1:]):
            if high == low + 1:
                cv.box("m5", x0 + column["x"] + 3000, y0 + low * PITCH_Y + 13400, x0 + column["x"] + 9000, y0 + high * PITCH_Y - 500)
    corner = x0 + plan[0]["x"] + slot(1)
    cv.via(corner, y0 + 2000, "m4", "m5", 2, 2, ends={"m4": (1000, 1300), "m5": (1000, 1300)})
    lines["vss"] = [(corner, y0 + 2000, 1000)]
    return lines


def draw_buses(cv, bank, lines, y_top, order):
    """Each array net's Metal4 lines come down to its own Metal2 bus, which runs to the bank."""
    for index, net in enumerate(order):
        y = y_top - index * 600
        xs = [bank.x[net]]
        for x, start, width in lines[net]:
            cv.box("m4", x - width // 2, y - 200, x + width // 2, start)
            cv.via(x, y, "m2", "m4", ends={"m2": (400, 300), "m4": (width, 400)}, pad=(500, 300))
            xs.append(x)
        cv.box("m2", min(xs) - 200, y - 150, max(xs) + 200, y + 150)
        bank.reach(net, y, bank.x[net])


# Device rows
def unit_width(unit):
    _, length, fingers = unit[:3]
    return fingers * (length + 380) + 300


def row_width(units, gap=800):
    return sum(unit_width(unit) for unit in units) + gap * (len(units) - 1)


def mos_row(cv, bank, kind, y0, units, bank_side, edge, gap=800):
    """One row of MOS PCells over its tap strip, ending at x = edge next to the bank (bank_side "left" or "right").
    Source and drain tracks run below the devices and gate tracks above, each to its spine in the bank.
    A unit is (finger width, l, fingers, gate, source, drain, mirrored)."""
    body = "vss" if kind == "n" else "vdd"
    sd_nets, gate_nets = [], []
    for _, _, _, gate, source, drain, _ in units:
        sd_nets += [net for net in (source, drain) if net != body and net not in sd_nets]
        gate_nets += [gate] if gate not in gate_nets else []
    sd_y = {net: y0 + 1700 + k * 600 for k, net in enumerate(sd_nets)}
    yd = y0 + 1700 + len(sd_nets) * 600 + 500
    tallest = max(unit[0] for unit in units)
    gate_y = {net: yd + tallest + 1100 + k * 600 for k, net in enumerate(gate_nets)}
    row_left = edge if bank_side == "left" else edge - row_width(units, gap)
    x = row_left
    for unit in units:
        finger, length, fingers, gate, source, drain, mirrored = unit
        pitch, width = length + 380, unit_width(unit)
        cell = cv.pcell("nmos" if kind == "n" else "pmos", w=f"{finger * fingers / 1000:g}u", l=f"{length / 1000:g}u", ng=str(fingers))
        cv.place(cell, db.Trans(db.Trans.M90, x + width, yd) if mirrored else db.Trans(x, yd))

        def at(local):
            return x + width - local if mirrored else x + local

        # sources and drains down to their tracks, or to the tap
        for strip in range(fingers + 1):
            centre, net = at(150 + strip * pitch), (source if strip % 2 == 0 else drain)
            if net == body:
                cv.box("m1", centre - 80, y0 + 400, centre + 80, yd + 10)
            else:
                cv.box("m1", centre - 80, sd_y[net], centre + 80, yd + 10)
                cv.via(centre, sd_y[net] + 150, "m1", "m2", ends={"m1": (300, 400), "m2": (400, 300)})

        # gates joined by a poly bar above the fingers, up to the gate track
        ends = sorted(at(340 + finger_index * pitch + side) for finger_index in range(fingers) for side in (0, length))
        middle = (ends[0] + ends[-1]) // 2
        left, right = min(ends[0], middle - 200), max(ends[-1], middle + 200)
        cv.box("poly", left, yd + finger + 170, right, yd + finger + 560)
        contacts = max(1, (right - left - 220 + 180) // 360)
        first = middle - (contacts * 360 - 200) // 2
        for k in range(contacts):
            cv.box("cont", first + k * 360, yd + finger + 290, first + k * 360 + 160, yd + finger + 450)
        cv.box("m1", min(first - 60, middle - 150), yd + finger + 240, max(first + contacts * 360 - 140, middle + 150), yd + finger + 500)
        cv.box("m1", middle - 150, yd + finger + 240, middle + 150, gate_y[gate] + 150)
        cv.via(middle, gate_y[gate] + 150, "m1", "m2", ends={"m1": (300, 400), "m2": (400, 300)})
        x += width + gap
    row_right = x - gap

    # tap strip and wells
    cv.box("activ", row_left, y0 + 300, row_right, y0 + 900)
    for cx in range(row_left + 170, row_right - 330, 500):
        cv.box("cont", cx, y0 + 520, cx + 160, y0 + 680)
    cv.box("m1", row_left, y0 + 400, row_right, y0 + 800)
    if kind == "n":
        cv.box("psd", row_left - 100, y0 + 200, row_right + 100, y0 + 1000)
    else:
        cv.box("nwell", row_left - 400, y0, row_right + 400, yd + tallest + 700)
        cv.box("psd", row_left - 180, yd - 300, row_right + 180, yd + tallest + 300)

    for y in [*sd_y.values(), *gate_y.values()]:
        cv.box("m2", row_left, y, row_right, y + 300)

    # tracks to the bank: on Metal2 from the left, on Metal4 from the right, where they cross the other side's
    if bank_side == "left":
        for net, y in [*sd_y.items(), *gate_y.items()]:
            bank.reach(net, y + 150, row_left - 600, metal="m4", via_from="m2")
            cv.box("m2", row_left - 800, y, row_left, y + 300)
        cv.box("m1", row_left - 800, y0 + 400, row_left, y0 + 800)
        bank.reach(body, y0 + 600, row_left - 600, metal="m4", width=400, via_from="m1")
    else:
        for net, y in [*sd_y.items(), *gate_y.items()]:
            bank.reach(net, y + 150, row_right)
        bank.reach(body, y0 + 600, row_right, metal="m1", width=400)
    return max(gate_y.values()) + 1000


def pattern(text, a, b):
    return [a if letter == "A" else b for letter in text]


def switch(finger, fingers, gate, outer, inner, mirrored=False):
    return (finger, 130, fingers, gate, outer, inner, mirrored)


# OTA rows, left of the bank, from the bottom
SINK_P, SINK_N = (5000, 4500, 3, "cmc", "vss", "foldp", False), (5000, 4500, 3, "cmc", "vss", "foldn", False)
NCASC_P, NCASC_N = (5000, 2000, 1, "vbnc", "foldp", "otap", False), (5000, 2000, 1, "vbnc", "foldn", "otan", False)
LOAD_P, LOAD_N = (5000, 1000, 1, "vbp", "vdd", "loadp", False), (5000, 1000, 1, "vbp", "vdd", "loadn", False)
PCASC_P, PCASC_N = (5000, 500, 1, "vbpc", "loadp", "otap", False), (5000, 500, 1, "vbpc", "loadn", "otan", False)
LEFT_ROWS = [
    ("n", pattern("ABABABABA", SINK_P, SINK_N)),
    ("n", pattern("BABABABAB", SINK_P, SINK_N)),
    ("n", pattern("ABBAABBAABBAABBAABBA", NCASC_P, NCASC_N)),
    ("n", [(5000, 4500, 6, "vbn", "vss", "vbn", False), (5000, 4500, 3, "vbn", "vss", "mirror", False),
           (5000, 4500, 4, "vbn", "vss", "sink_edge", False), (5000, 4500, 3, "vbn", "vss", "vbpc", False)]),
    ("n", [(5000, 2000, 8, "ibias", "vbn", "ibias", False), (5000, 2000, 4, "ibias", "mirror", "vbp", False),
           (3500, 2000, 1, "vbnc", "sink_edge", "vbnc", False)]),
    ("p", [(5000, 1000, 2, "vbp", "vdd", "vbp", False), (5000, 1000, 2, "vbp", "vdd", "vbnc", False),
           (5000, 1000, 3, "vbp", "vdd", "load_edge", False), (2000, 500, 1, "vbpc", "load_edge", "vbpc", False)]),
    ("p", pattern("ABBAABBAAB", LOAD_P, LOAD_N)),
    ("p", pattern("ABBAABBAAB", PCASC_P, PCASC_N)),
]


def switch_row(finger, fingers, suffix):
    """Input, test, reference and vcm switches of one polarity, p side then n side. The test switches are
    copies of the input switch, mirrored on either side of it."""
    units = []
    for sampled, referred, source, first, second in (("csbp", "crbp", "inp", "refn", "refp"), ("csbn", "crbn", "inn", "refp", "refn")):
        units += [switch(finger, fingers, "s1tn" + suffix, first, sampled, True),
                  switch(finger, fingers, "s1in" + suffix, source, sampled),
                  switch(finger, fingers, "s1tp" + suffix, second, sampled, True),
                  switch(finger, fingers, "dy" + suffix, first, referred),
                  switch(finger, fingers, "dn" + suffix, second, referred),
                  switch(finger, fingers, "p2d" + suffix, "vcm", sampled),
                  switch(finger, fingers, "p2d" + suffix, "vcm", referred)]
    return units


# switch rows, the input pair and its tail, right of the bank, from the bottom
PAIR_P, PAIR_N = (5000, 500, 4, "sump", "tail", "foldn", False), (5000, 500, 4, "sumn", "tail", "foldp", False)
RIGHT_ROWS = [
    ("n", switch_row(4000, 2, "")),
    ("p", switch_row(4000, 4, "_b")),
    ("n", [switch(2000, 1, "p1t", "vcmi", "topp"), switch(2000, 1, "p1t", "vcmi", "topn"),
           switch(2000, 1, "p2t", "sumn", "topp"), switch(2000, 1, "p2t", "sump", "topn"),
           switch(1000, 1, "p1t", "vcm", "cmbp"), switch(1000, 1, "p1t", "vcm", "cmbn"),
           switch(500, 1, "p1t", "vbn", "cmtp"), switch(500, 1, "p1t", "vbn", "cmtn"),
           switch(1000, 1, "p2t", "outp", "cmbp"), switch(1000, 1, "p2t", "outn", "cmbn"),
           switch(500, 1, "p2t", "cmc", "cmtp"), switch(500, 1, "p2t", "cmc", "cmtn")]),
    ("p", [switch(2000, 1, "p1t_b", "vcm", "cmbp"), switch(2000, 1, "p1t_b", "vcm", "cmbn"),
           switch(2000, 1, "p2t_b", "outp", "cmbp"), switch(2000, 1, "p2t_b", "outn", "cmbn")]),
    ("p", pattern("ABBAABBA", PAIR_P, PAIR_N)),
    ("p", pattern("BAABBAAB", PAIR_P, PAIR_N)),
    ("p", [(5000, 1000, 26, "vbp", "vdd", "tail", False)]),
]

# Nets of the bank, left to right: clocks beside the supplies, and the summing and top-plate nodes
# kept apart by quiet nets
BANK = ["vss", "vdd", "p1t", "p1t_b", "p2t", "p2t_b", "p2d", "p2d_b", "s1in", "s1in_b", "s1tp", "s1tp_b",
        "s1tn", "s1tn_b", "dy", "dy_b", "dn", "dn_b", "inp", "inn", "refp", "refn", "csbp", "csbn", "crbp", "crbn",
        "cmbp", "cmbn", "cmtp", "cmtn", "vcm", "topp", "vcmi", "topn", "vbn", "sump", "ibias", "sumn", "vbp",
        "outp", "vbpc", "outn", "cmc", "otap", "otan", "foldp", "foldn", "tail", "loadp", "loadn", "vbnc",
        "mirror", "sink_edge", "load_edge"]
# array buses from the top, with the two summing nodes far apart
BUSES = ["sump", "topp", "cmtp", "outp", "csbp", "crbp", "cmbp", "vss",
         "cmbn", "crbn", "csbn", "outn", "cmtn", "topn", "cmc", "sumn"]
PORTS = ("inp inn refp refn vcm vcmi ibias outp outn otap otan sump sumn cmc p1t p1t_b p2t p2t_b p2d p2d_b "
         "s1in s1in_b s1tp s1tp_b s1tn s1tn_b dy dy_b dn dn_b vdd vss").split()


def main(path):
    cv = Canvas("kaoda_int1")
    plan = array_plan()
    lines_x = [column["x"] + top_line(column, net) for column in plan for net in column["tops"]]
    lines_x += [column["x"] + bottom_line(column, net) for column in plan for net in column["bottoms"]]
    lines_x.append(slot(1))
    bank = Bank(cv, max(row_width(units) for _, units in LEFT_ROWS) + 3000, BANK, lines_x)

    # OTA left of the bank, switches and input pair right of it
    left = right = 0
    for kind, units in LEFT_ROWS:
        left = mos_row(cv, bank, kind, left, units, "right", bank.left - 2000) + 1000
    for kind, units in RIGHT_ROWS:
        right = mos_row(cv, bank, kind, right, units, "left", bank.right + 2000) + 1000

    # capacitor array over its buses
    bus_top = max(left, right) + 2000 + 600 * (len(BUSES) - 1)
    lines = draw_array(cv, 0, bus_top + 3000)
    draw_buses(cv, bank, lines, bus_top, BUSES)
    bank.draw()
    for net in PORTS:
        cv.label("m3", net, bank.x[net], bank.span[net][0] + 200)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    cv.layout.write(path)


def picture(path, png, size=900):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    main(sys.argv[1])
    if "--png" in sys.argv:
        picture(sys.argv[1], sys.argv[sys.argv.index("--png") + 1])
