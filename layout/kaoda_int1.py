# kaoda_int1 layout: klayout.db and the kit's PCells; run with $PYTHON_EXE layout/kaoda_int1.py OUT.gds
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

    def via(self, x, y, lower, upper, cols=1, rows=1, ends=None):
        """Cut arrays from metal lower up to metal upper, centred on (x, y). The two end metals get the cuts'
        enclosure or the (width, height) in ends, since they join wires; the metals between get legal pads."""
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
            else:
                width, height = max(width, MIN_PAD[name]), max(height, MIN_PAD[name])
            self.box(name, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)


class Bank:
    """Vertical Metal3 spines, one a net, that the device rows reach on Metal2 and the capacitor array on its buses."""

    WIDTH = 400

    def __init__(self, canvas, x0, nets, avoid=(), pitch=1000):
        self.canvas, self.x, self.span = canvas, {}, {}
        x = x0
        for net in nets:
            while any(abs(x - other) < 1100 for other in avoid):
                x += pitch
            self.x[net] = x
            x += pitch
        self.right = x - pitch + self.WIDTH // 2

    def extend(self, net, low, high):
        old = self.span.get(net, (low, high))
        self.span[net] = (min(old[0], low), max(old[1], high))

    def reach(self, net, y, x_from, metal="m2", width=300):
        x = self.x[net]
        self.canvas.box(metal, min(x - 200, x_from), y - width // 2, max(x + 200, x_from), y + width - width // 2)
        self.canvas.via(x, y, metal, "m3", ends={metal: (400, width), "m3": (self.WIDTH, 400)})
        self.extend(net, y - 200, y + 200)

    def draw(self):
        for net, (low, high) in self.span.items():
            x = self.x[net]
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
    for index, units in enumerate(columns):
        tops = list(dict.fromkeys(PLATES[unit][0] for unit in units if unit != "X"))
        bottoms = list(dict.fromkeys(PLATES[unit][1] for unit in units if unit != "X"))
        if plan:
            # right gap of the column before, its tabs and then this column's top-plate lines
            x += UNIT + 600 + 1400 * max(2, len(plan[-1]["bottoms"])) + 300 + 2400 + 1100 * (max(1, len(tops)) - 1)
        plan.append({"units": units, "tops": tops, "bottoms": bottoms, "x": x})
    return plan


def top_line(plan_column, net):
    return -1550 - 1100 * plan_column["tops"].index(net)


def bottom_line(plan_column, net):
    return 14400 + 1400 * plan_column["bottoms"].index(net)


def draw_array(cv, x0, y0):
    """The array with its dummy ring. Returns {net: [(x, y) where its vertical Metal4 line starts]}."""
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
    corner = x0 + plan[0]["x"] + bottom_line({"bottoms": ["", "vss"]}, "vss")
    cv.via(corner, y0 + 2000, "m4", "m5", 2, 2, ends={"m4": (1000, 1300), "m5": (1000, 1300)})
    lines["vss"] = [(corner, y0 + 2000, 1000)]
    return lines, x0 + plan[-1]["x"] + UNIT + 600, y0 + 10 * PITCH_Y


def draw_buses(cv, bank, lines, y_top, order):
    """Each array net's Metal4 lines come down to its own Metal2 bus, which runs to the bank."""
    for index, net in enumerate(order):
        y = y_top - index * 600
        xs = [bank.x[net]]
        for x, start, width in lines[net]:
            cv.box("m4", x - width // 2, y - 200, x + width // 2, start)
            cv.via(x, y, "m2", "m4", ends={"m2": (400, 300), "m4": (width, 400)})
            xs.append(x)
        cv.box("m2", min(xs) - 200, y - 150, max(xs) + 200, y + 150)
        cv.via(bank.x[net], y, "m2", "m3", ends={"m2": (400, 300), "m3": (Bank.WIDTH, 400)})
        bank.extend(net, y - 200, y + 200)
    return y_top - len(order) * 600


def main(path):
    cv = Canvas("kaoda_int1")
    lines, right, top = draw_array(cv, 0, 20000)
    # the summing nodes' buses lie far apart
    order = ["sump", "topp", "cmtp", "outp", "csbp", "crbp", "cmbp", "vss",
             "cmbn", "crbn", "csbn", "outn", "cmtn", "topn", "cmc", "sumn"]
    bank = Bank(cv, 150000, order, [x for net in lines for x, *_ in lines[net]])
    draw_buses(cv, bank, lines, 17500, order)
    bank.draw()
    for net in order:
        cv.label("m3", net, bank.x[net], bank.span[net][0] + 200)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    cv.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
