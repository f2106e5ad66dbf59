import re

import numpy as np
import pytest

from kaoda import int1
from kaoda.fixture import PERIOD_NS
from kaoda.runner import BenchError


def synthetic_held(offset_normal=0.0, offset_test=0.0, gain_normal=1.0, gain_test=1.0, leak=0.0, start=0.01):
    """u1 at the end of each cycle's p2, for an integrator with the given input-referred offsets (V) and input
    coefficients."""
    held = np.zeros(int1.cycles())
    before = start
    for cycle in range(len(held)):
        mode, value, bit = int1.BLOCKS[min(int1.block_of(cycle), len(int1.BLOCKS) - 1)]
        feedback = int1.REFERENCE_STEP * (2 * bit - 1)
        if mode == "normal":
            charge = gain_normal * int1.REFERENCE_STEP * (value * int1.FULL_SCALE + offset_normal) / int1.FULL_SCALE
        else:
            charge = gain_test * int1.REFERENCE_STEP * ((2 * value - 1) * int1.FULL_SCALE + offset_test) / int1.FULL_SCALE
        held[cycle] = before = (1 - leak) * before + charge - feedback
    return held


def synthetic_steps(*arguments, **settings):
    held = synthetic_held(*arguments, **settings)
    return held, np.concatenate([[np.nan], np.diff(held)])


def synthetic_record(held, hold_offset):
    """u1 against time: each step settles within p2, and in p1 u1 sits hold_offset away with the sign of y,
    as int2's sampling moves it."""
    times, levels = [], []
    for cycle, level in enumerate(held):
        _, _, bit = int1.BLOCKS[min(int1.block_of(cycle), len(int1.BLOCKS) - 1)]
        before = held[cycle - 1] if cycle else level
        start = cycle * PERIOD_NS
        shifted = before + hold_offset * (2 * bit - 1)
        for when, value in ((2.0, before), (4.0, shifted), (476.0, shifted), (478.0, before), (492.0, before),
                            (700.0, level), (976.0, level)):
            times.append((start + when) * 1e-9)
            levels.append(value)
    return np.array(times), np.array(levels)


def test_hold_offset_with_the_sign_of_y_leaves_the_coefficients():
    held = synthetic_held(1.5e-3, 1.2e-3, 0.999, 1.0004)
    figures = int1.coefficients(*int1.steps(*synthetic_record(held, 0.2e-3)))
    assert figures["offset_normal_mv"] == pytest.approx(1.5, abs=0.005)
    assert figures["offset_test_mv"] == pytest.approx(1.2, abs=0.005)
    assert figures["gain_normal_error_pct"] == pytest.approx(-0.1, abs=0.002)
    assert figures["gain_test_error_pct"] == pytest.approx(0.04, abs=0.002)


def test_reads_fall_at_the_end_of_p2():
    held = synthetic_held(1.5e-3)
    read, step = int1.steps(*synthetic_record(held, 5e-3))
    assert read == pytest.approx(held)
    assert np.isnan(step[0]) and step[1:] == pytest.approx(np.diff(held))


def test_record_that_ends_early_fails():
    time, u1 = synthetic_record(synthetic_held(), 0.0)
    with pytest.raises(BenchError, match="before the last read"):
        int1.steps(time[:-10], u1[:-10])


def test_known_offsets_and_gains_are_found():
    figures = int1.coefficients(*synthetic_steps(1.5e-3, 1.2e-3, 0.999, 1.0004))
    assert figures["offset_normal_mv"] == pytest.approx(1.5, abs=0.005)
    assert figures["offset_test_mv"] == pytest.approx(1.2, abs=0.005)
    assert figures["offset_gap_mv"] == pytest.approx(-0.3, abs=0.01)
    assert figures["gain_normal_error_pct"] == pytest.approx(-0.1, abs=0.002)
    assert figures["gain_test_error_pct"] == pytest.approx(0.04, abs=0.002)
    # u1 starts at 10 mV and climbs with the offsets
    assert 10 < figures["u1_mv"] < 25


def test_signs_of_offsets_are_kept():
    figures = int1.coefficients(*synthetic_steps(-2e-3, 0.5e-3))
    assert figures["offset_normal_mv"] == pytest.approx(-2.0, abs=0.005)
    assert figures["offset_test_mv"] == pytest.approx(0.5, abs=0.005)


def test_leakage_leaves_the_gap_between_the_modes():
    # leakage of 1e-3 a cycle with u1 near 10 mV moves both offsets alike
    figures = int1.coefficients(*synthetic_steps(1.5e-3, 1.2e-3, leak=1e-3))
    assert figures["offset_gap_mv"] == pytest.approx(-0.3, abs=0.02)


def test_input_that_does_not_cancel_fails():
    # half the input, as with a single-ended drive
    with pytest.raises(BenchError, match="do not cancel"):
        int1.coefficients(*synthetic_steps(gain_normal=0.5))


def pwl_level(text, time):
    body = re.search(r"pwl\((.*)\)", text)[1].split()
    points = [(float(when.rstrip("n")), float(level)) for when, level in zip(body[::2], body[1::2])]
    times, levels = zip(*points)
    return float(np.interp(time, times, levels))


def test_stimulus_holds_each_block_through_p1():
    lines = int1.stimulus_lines(1.2, 1.2)
    source = {line.split()[0]: line for line in lines}
    for cycle in range(int1.SETTLE_CYCLES, int1.cycles()):
        mode, value, bit = int1.BLOCKS[int1.block_of(cycle)]
        for offset in (5.0, 240.0, 476.0):
            time = cycle * PERIOD_NS + offset
            differential = pwl_level(source["vinp"], time) - pwl_level(source["vinn"], time)
            expected = value * int1.FULL_SCALE if mode == "normal" else 0.0
            assert differential == pytest.approx(expected)
            assert pwl_level(source["vtest"], time) == pytest.approx(1.2 * (mode == "test"))
            assert pwl_level(source["vtdata"], time) == pytest.approx(1.2 * value if mode == "test" else 0.0)
            assert pwl_level(source["vy"], time) == pytest.approx(1.2 * bit)
