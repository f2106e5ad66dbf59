"""int1's offset and input coefficient in normal and test mode, from one clocked transient (kaoda.params).

int1 runs with int2 as its load, the bias and the clock generator, and the
comparator left out, so that the bench sets y. In each of four blocks of
cycles the input and the feedback cancel within a few percent (full-scale
input with y held at the same sign, or tdata and y held together in the
test mode), so u1 barely moves and its step per cycle is the block's charge
error. The steps give the offset and the input coefficient of each mode.

u1 is read at the end of p2, where int1 holds what it has integrated. In p1
int2 samples it and u1 moves by a fraction of a mV with the sign of y, and
the next block's input arrives in the last p2 of a block, so a step is kept
only when both of its reads see one block's stimuli alone.
"""

import os
import resource

import numpy as np

from kaoda import measure
from kaoda.fixture import PERIOD_NS, P2_DELAY_NS, fixture_sources, p2_fall_ns, stepped
from kaoda.runner import ROOT, BenchError, Stalled, environment, header_lines, simulate

FULL_SCALE = 0.6
# Cr1/Cf1 times the reference: u1's step for y = ±1
REFERENCE_STEP = 0.25 * FULL_SCALE
SETTLE_CYCLES = 8
BLOCK_CYCLES = 6
# u1 is read this long before p2 starts to fall
READ_BEFORE_FALL_NS = 6.0
STEPS_NS = (20.0, 17.0, 14.0, 11.0)

# The configuration's reltol of 1e-4 costs about three times the CPU, and
# `make tolerance` shows that the figures hold there too.
OPTIONS = {"normal": ".option reltol=1e-3 chgtol=1e-13 vntol=5e-5 abstol=1e-11", "tight": ""}

# (mode, input in units of full scale or tdata, y) of each block
BLOCKS = (("normal", 1, 1), ("normal", -1, 0), ("test", 1, 1), ("test", 0, 0))


def block_of(cycle):
    return max(0, (cycle - SETTLE_CYCLES) // BLOCK_CYCLES)


def cycles():
    return SETTLE_CYCLES + BLOCK_CYCLES * len(BLOCKS)


def kept_cycles(block):
    """The cycles whose steps a block's mean takes: not its first, whose start is read before the block's y
    arrives, and not its last, in whose p2 the next block's input arrives."""
    first = SETTLE_CYCLES + block * BLOCK_CYCLES
    return range(first + 1, first + BLOCK_CYCLES - 1)


def stimulus_lines(supply, supply_digital):
    count = cycles()
    modes = [BLOCKS[min(block_of(cycle), len(BLOCKS) - 1)] for cycle in range(count)]
    differential = [FULL_SCALE * value if mode == "normal" else 0.0 for mode, value, _ in modes]
    test = [supply_digital * (mode == "test") for mode, _, _ in modes]
    tdata = [supply_digital * value if mode == "test" else 0.0 for mode, value, _ in modes]
    feedback = [supply_digital * bit for _, _, bit in modes]
    # the input moves in p2, test and tdata on the rise of p2 as the logic
    # launches them, and y just after p2 falls as the comparator does
    logic_lead = PERIOD_NS - P2_DELAY_NS - 2.0
    return [f"vinp inp_source 0 {stepped([supply / 2 + level / 2 for level in differential], 300.0)}",
            f"vinn inn_source 0 {stepped([supply / 2 - level / 2 for level in differential], 300.0)}",
            "rinp inp_source inp 1k", "rinn inn_source inn 1k",
            f"vtest test_source 0 {stepped(test, logic_lead)}", "rtest test_source test 50",
            f"vtdata tdata_source 0 {stepped(tdata, logic_lead)}", "rtdata tdata_source tdata 50",
            f"vy y_source 0 {stepped(feedback, 6.0)}", "ry y_source y 50"]


def options():
    tolerance = os.environ.get("KAODA_TOLERANCE", "normal")
    if tolerance not in OPTIONS:
        raise BenchError(f"unknown KAODA_TOLERANCE {tolerance!r}")
    return OPTIONS[tolerance]


def write_deck(folder, supply, supply_digital, step_ns):
    lines = ["* kaoda int1 offset and input coefficient", *header_lines(environment("SIGNOFF_HEADER")),
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'benches' / 'int1_fixture.inc'}",
             options(),
             *fixture_sources(0.0, supply, supply_digital),
             *stimulus_lines(supply, supply_digital),
             ".control", "set num_threads=1", "save u1p u1n",
             f"tran {step_ns:g}n {cycles() * PERIOD_NS:.3f}n uic",
             "wrdata u1.txt v(u1p) v(u1n)", "quit", ".endc", ".end"]
    deck = folder / "int1.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def steps(time, u1):
    """u1 at the end of each cycle's p2, and each cycle's step (the first cycle has none)."""
    instants = (np.arange(cycles()) * PERIOD_NS + p2_fall_ns() - READ_BEFORE_FALL_NS) * 1e-9
    if instants[-1] > time[-1]:
        raise BenchError(f"the record ends at {time[-1]:.4g} s, before the last read")
    held = np.interp(instants, time, u1)
    return held, np.concatenate([[np.nan], np.diff(held)])


def coefficients(held, step):
    """Each block's mean step, then each mode's offset and gain.

    u1's own leakage adds about 1e-3 of u1 to each step. u1 stays within a
    few tens of mV, so that is a few tens of uV, common to both modes, and is
    left in rather than fitted from a u1 that barely moves.
    """
    means, levels = [], []
    for block in range(len(BLOCKS)):
        kept = kept_cycles(block)
        if kept[-1] >= len(step):
            raise BenchError(f"{len(step)} steps hold only {block} whole blocks")
        means.append(float(np.mean(step[kept])))
        levels.append(float(np.mean(held[kept.start - 1:kept.stop])))
    plus, minus, test_plus, test_minus = means
    if max(abs(value) for value in means) > 0.2 * REFERENCE_STEP:
        raise BenchError(f"u1 steps of {plus:.4f}, {minus:.4f}, {test_plus:.4f} and {test_minus:.4f} V a cycle: "
                         "input and feedback do not cancel")
    figures = {}
    for mode, (high, low) in (("normal", (plus, minus)), ("test", (test_plus, test_minus))):
        offset_step = (high + low) / 2
        gain = 1 + (high - low) / (2 * REFERENCE_STEP)
        figures[f"offset_{mode}_mv"] = 1e3 * offset_step * FULL_SCALE / (REFERENCE_STEP * gain)
        figures[f"gain_{mode}_error_pct"] = 100 * (gain - 1)
    figures["offset_gap_mv"] = figures["offset_test_mv"] - figures["offset_normal_mv"]
    figures["gain_gap_pct"] = figures["gain_test_error_pct"] - figures["gain_normal_error_pct"]
    figures["u1_mv"] = 1e3 * float(np.mean(levels))
    return figures


def run(folder, supply, supply_digital):
    """Write and run the transient in `folder`, with a smaller step after each stall, and return the figures."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    stalls = 0
    for step_ns in STEPS_NS:
        deck = write_deck(folder, supply, supply_digital, step_ns)
        try:
            simulate(deck)
            break
        except Stalled:
            stalls += 1
    else:
        raise BenchError("int1 stalled at every step")
    time, (u1p, u1n) = measure.read_wrdata(folder / "u1.txt", 2)
    figures = coefficients(*steps(time, u1p - u1n))
    return figures | {"stalls": stalls, "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before}

