"""Parallel fingers of an extracted netlist merged into one device each.

Magic extracts every finger of a multi-finger MOSFET as a device of its own,
so the drawn int1 has 321 MOSFETs where its schematic has 66, and a whole
modulator with it costs about 2.4 times the CPU of the schematic. With
parasitics = "c" there is no resistance between fingers, so fingers with
the same model, length, gate, bulk and pair of source/drain nets are in
parallel exactly. Each such group becomes one device with the sum of the
widths and of the finger counts, and with the junction areas and perimeters
summed on the net that each of them touches, as the kit's model wants them
when as and ad are given ("no adjustment for ng is done"). Every other line,
the wiring capacitances among them, is kept as it is.

The merge is not exact with the kit's PSP model, whose ng-dependent part
gives two 5 um fingers and one ng=2 device about 1 fF of drain capacitance
apart even with zero junction areas. On int1 at tt the merged netlist gives
int1_loop a phase margin of 91.67 deg against 90.59 deg on Magic's own, and a
hold-phase unity-gain frequency 4.8% higher (doc/notes/layout.rst), so the
locked int1 row of signoff/kaoda_int1.toml stays on Magic's netlist.

    python3 -m kaoda.reduce EXTRACTED > REDUCED
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ng")


class ReduceError(Exception):
    """A device line that cannot be read, or groups that do not add up."""


def number(text):
    """A SPICE number with an SI suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumkgt]?)", text.strip().lower())
    if not match:
        raise ReduceError("not a number: " + text)
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match[2]]
    return float(match[1]) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mosfet(line):
    """(name, d, g, s, b, model, params) of a MOSFET line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xXmM" or words[5].lower() not in MOS_MODELS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ReduceError("a MOSFET with a stray word: " + line)
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ReduceError(f"a MOSFET without {key}: {line}")
    if "m" in params and number(params["m"]) != 1:
        raise ReduceError("a MOSFET with m other than 1: " + line)
    return words[0], words[1], words[2], words[3], words[4], words[5].lower(), params


def reduce_netlist(text):
    """The netlist with parallel fingers merged, and the counts of MOSFETs before and after."""
    out, groups, order = [], {}, []
    before = 0
    for line in logical_lines(text):
        device = parse_mosfet(line)
        if device is None:
            if line.lower().startswith(".ends"):
                out.extend(merged(groups[key]) for key in order)
                groups, order = {}, []
            out.append(line)
            continue
        before += 1
        name, d, g, s, b, model, params = device
        rest = tuple(sorted((k, v) for k, v in params.items()
                            if k not in SUMMED + ("ad", "as", "pd", "ps")))
        key = (model, g, b, frozenset((d, s)), rest)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    if groups:
        raise ReduceError("MOSFETs after the last .ends")
    after = sum(1 for line in out if parse_mosfet(line))
    return "\n".join(out) + "\n", before, after


def merged(fingers):
    """One device line for a group of parallel fingers, drain and source as the first finger has them."""
    name, d, g, s, b, model, params = fingers[0]
    width = sum(number(f[6]["w"]) for f in fingers)
    count = sum(int(number(f[6].get("ng", "1"))) for f in fingers)
    junction = {d: [0.0, 0.0], s: [0.0, 0.0]}
    for _, fd, _, fs, _, _, fp in fingers:
        for net, area, perimeter in ((fd, "ad", "pd"), (fs, "as", "ps")):
            junction[net][0] += number(fp.get(area, "0"))
            junction[net][1] += number(fp.get(perimeter, "0"))
    if d == s:
        raise ReduceError(f"{name} has its drain and source on one net")
    kept = {k: v for k, v in params.items() if k not in SUMMED + ("ad", "as", "pd", "ps")}
    words = [name, d, g, s, b, model, f"w={width:.6g}", f"ng={count}",
             f"ad={junction[d][0]:.6g}", f"pd={junction[d][1]:.6g}",
             f"as={junction[s][0]:.6g}", f"ps={junction[s][1]:.6g}"]
    words += [f"{k}={v}" for k, v in kept.items()]
    return " ".join(words)


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text, before, after = reduce_netlist(f.read())
    except (OSError, ReduceError) as error:
        print(f"kaoda.reduce: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(f"* {argv[1]} with parallel fingers merged by kaoda/reduce.py: "
                     f"{before} MOSFETs became {after}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
