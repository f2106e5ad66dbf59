"""The bench clock, supply and reference sources that the whole-modulator and int1 benches share."""

from kaoda import measure
from kaoda.runner import BenchError

PERIOD_NS = measure.PERIOD * 1e9

# bench clock, as the logic drives it
P1_DELAY_NS = 2.0
P2_DELAY_NS = 490.28
EDGE_NS = 2.0
FLAT_NS = 474.28
RAMP_NS = 2000.0

def p2_fall_ns():
    return P2_DELAY_NS + EDGE_NS + FLAT_NS


def pulse(name, node, delay_ns, start_ns, level):
    """A clock phase of the bench, seen from a segment that starts at start_ns."""
    shifted = (delay_ns - start_ns) % PERIOD_NS
    return [f"v{name} {node}_source 0 pulse(0 {level:g} {shifted:.4f}n {EDGE_NS}n {EDGE_NS}n {FLAT_NS}n {PERIOD_NS}n)",
            f"r{name} {node}_source {node} 50"]


def ramp(name, node, start_ns, level, resistance):
    if start_ns == 0:
        source = f"pwl(0 0 {RAMP_NS}n {level:g})"
    elif start_ns >= RAMP_NS:
        source = f"{level:g}"
    else:
        raise BenchError("a segment may not start inside the supply ramp")
    if resistance is None:
        return [f"v{name} {node} 0 {source}"]
    return [f"v{name} {node}_source 0 {source}", f"r{name} {node}_source {node} {resistance}",
            f"c{name} {node} 0 10n"]


def fixture_sources(start_ns, supply, supply_digital):
    """Supply, reference and vcm ramp up together over 2 us; the phases come from the logic supply."""
    return [*ramp("supply", "vdd", start_ns, supply, None),
            *ramp("refp", "refp", start_ns, supply / 2 + 0.3, 5),
            *ramp("refn", "refn", start_ns, supply / 2 - 0.3, 5),
            *ramp("vcm", "vcm", start_ns, supply / 2, 5),
            *pulse("p1", "p1", P1_DELAY_NS, start_ns, supply_digital),
            *pulse("p2", "p2", P2_DELAY_NS, start_ns, supply_digital)]


def stepped(levels, lead_ns, start_ns=0.0, stop_ns=None, edge_ns=2.0):
    """PWL that moves to levels[n] lead_ns before cycle n starts, as seen from a segment that starts at start_ns
    and, with stop_ns, ends there."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            edge = cycle * PERIOD_NS - lead_ns
            points += [(edge, levels[cycle - 1]), (edge + edge_ns, levels[cycle])]
    if start_ns:
        before = [point for point in points if point[0] <= start_ns]
        points = [(0.0, before[-1][1])] + [(when - start_ns, level) for when, level in points if when > start_ns]
    if stop_ns is not None:
        points = [point for point in points if point[0] <= stop_ns + 10.0]
    return "pwl(" + " ".join(f"{when:.3f}n {level:g}" for when, level in points) + ")"
