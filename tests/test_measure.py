import math

import numpy as np
import pytest

from kaoda import measure


def first_order(signal):
    """Bitstream of an ideal first-order loop, a known-good stand-in for the modulator."""
    state, bits = 0.0, []
    for value in signal:
        bit = 1 if state >= 0 else 0
        bits.append(bit)
        state += value - (2 * bit - 1)
    return np.array(bits)


def second_order(signal):
    """Bitstream of the ideal half-gain second-order loop, y[n] = sgn(u2[n])."""
    u1 = u2 = 0.0
    bits = []
    for value in signal:
        bit = 1 if u2 >= 0 else 0
        bits.append(bit)
        feedback = 2 * bit - 1
        u2 += (u1 - feedback) / 2
        u1 += (value - feedback) / 2
    return np.array(bits)


def test_mean_of_half_scale_pattern():
    assert measure.bitstream_mean([1, 1, 1, 0] * 100) == pytest.approx(0.5)


def test_mean_sign_follows_ones():
    assert measure.bitstream_mean([0, 0, 0, 1] * 100) == pytest.approx(-0.5)


def test_mean_of_dc_loop():
    bits = first_order(np.full(400, 0.25))
    assert measure.bitstream_mean(bits) == pytest.approx(0.25, abs=2 / 400)


@pytest.mark.parametrize("bad", [[], [0, 1, 2], [0.5, 1], [[0, 1], [1, 0]]])
def test_mean_refuses_garbled_bits(bad):
    with pytest.raises(measure.MeasureError):
        measure.bitstream_mean(bad)


def test_sine_fit_amplitude_and_phase():
    count, step = 1024, 1 / 512
    tone = 0.5 * np.sin(2 * math.pi * step * np.arange(count) + 0.3)
    amplitude, phase = measure.sine_fit(first_order(tone), step)
    assert amplitude == pytest.approx(0.5, abs=0.005)
    # a first-order loop delays its input by one sample
    assert phase == pytest.approx(0.3 - 2 * math.pi * step, abs=0.02)


def test_sine_fit_sees_inverted_tone():
    count, step = 1024, 1 / 512
    tone = 0.5 * np.sin(2 * math.pi * step * np.arange(count))
    _, upright = measure.sine_fit(first_order(tone), step)
    _, inverted = measure.sine_fit(first_order(-tone), step)
    assert abs(abs(upright - inverted) - math.pi) < 0.05


@pytest.mark.parametrize("amplitude", [0.5, 0.25])
def test_sine_fit_of_one_short_period(amplitude):
    # one period of 4 kHz at 1.024 MHz, as the sine bench counts it
    count, step = 256, 1 / 256
    for phase in (0.0, 1.0, 2.5):
        tone = amplitude * np.sin(2 * math.pi * step * np.arange(count + 16) + phase)
        fitted, _ = measure.sine_fit(second_order(tone)[16:], step)
        assert fitted == pytest.approx(amplitude, abs=0.002)


def test_sine_fit_refuses_broken_record():
    with pytest.raises(measure.MeasureError):
        measure.sine_fit(first_order(np.zeros(1000)), 1 / 512)


def waveform(bits, supply=1.2, lag=5e-9):
    """y as a comparator drives it: each bit appears just after p2 falls."""
    edges = 968.56e-9 + lag + measure.PERIOD * np.arange(len(bits))
    time = [0.0]
    volts = [0.0]
    level = 0.0
    for edge, bit in zip(edges, bits):
        time += [edge, edge + 1e-9]
        volts += [level, bit * supply]
        level = bit * supply
    time.append(edges[-1] + measure.PERIOD)
    volts.append(level)
    return np.array(time), np.array(volts)


def test_strobe_reads_each_cycle_once():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    time, volts = waveform(bits)
    # bit k is decided at the end of cycle k and strobed in p2 of cycle k + 1
    read = measure.sample_bits(time, volts, measure.strobe_times(1, len(bits)), 1.2)
    assert list(read) == bits


def test_strobe_refuses_mid_level():
    time = np.array([0.0, 10e-6])
    volts = np.array([0.6, 0.6])
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(time, volts, measure.strobe_times(0, 3), 1.2)


def test_strobe_refuses_short_record():
    time, volts = waveform([1, 0, 1])
    with pytest.raises(measure.MeasureError):
        measure.sample_bits(time, volts, measure.strobe_times(0, 10), 1.2)


def test_wrdata_reader(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0 0 0 1.2\n1e-9 1.2 1e-9 1.2\n")
    time, (y, ready) = measure.read_wrdata(path, 2)
    assert list(y) == [0, 1.2] and list(ready) == [1.2, 1.2]


@pytest.mark.parametrize("text", ["", "0 0 0\n1 1 1\n", "0 0 0 1\nnan 1 1 1\n", "garbage here\n"])
def test_wrdata_refuses_garbled_file(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_wrdata_refuses_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 2)


def decision_record(u2_levels, decided=None, supply=1.2, flip_in=None):
    """u2 held through each cycle, and y set 2 ns after each fall of p2, as the comparator does."""
    period, fall = measure.PERIOD, 966.56e-9
    decided = [1 if level > 0 else 0 for level in u2_levels] if decided is None else decided
    time, y, u2 = [0.0], [0.0], [u2_levels[0]]
    for cycle, (level, bit) in enumerate(zip(u2_levels, decided)):
        edge = cycle * period + fall
        time += [edge - 1e-9, edge + 2e-9, edge + 3e-9]
        y += [y[-1], y[-1], bit * supply]
        u2 += [level, level, u2_levels[min(cycle + 1, len(u2_levels) - 1)]]
        if flip_in == cycle:
            time += [edge + 300e-9, edge + 301e-9, edge + 302e-9]
            y += [bit * supply, (1 - bit) * supply, bit * supply]
            u2 += [u2[-1]] * 3
    time.append(len(u2_levels) * period + fall + 10e-9)
    y.append(y[-1])
    u2.append(u2[-1])
    falls = fall + period * np.arange(len(u2_levels) - 1)
    return np.array(time), np.array(y), np.array(u2), falls


def check(record, supply=1.2):
    time, y, u2, falls = record
    return measure.checked_decisions(time, y, u2, falls, 0.5e-9, 30e-9, measure.PERIOD, supply, 5e-3)


def test_decisions_follow_u2():
    levels = [0.2, -0.1, 0.003, -0.05, 0.3, -0.002, 0.1]
    bits, checked = check(decision_record(levels))
    assert list(bits) == [1, 0, 1, 0, 1, 0]
    # the two decisions within 5 mV of zero are not checked against u2
    assert checked == 4


def test_decision_against_u2_fails():
    levels = [0.2, -0.1, 0.05, -0.05, 0.3]
    with pytest.raises(measure.MeasureError, match="against u2"):
        check(decision_record(levels, decided=[1, 0, 0, 0, 1]))


def test_decision_against_small_u2_passes():
    levels = [0.2, 0.004, -0.1]
    bits, checked = check(decision_record(levels, decided=[1, 0, 0]))
    assert list(bits) == [1, 0] and checked == 1


def test_y_that_does_not_hold_fails():
    levels = [0.2, -0.1, 0.05, -0.05, 0.3]
    with pytest.raises(measure.MeasureError, match="hold"):
        check(decision_record(levels, flip_in=2))


def test_decisions_need_the_whole_record():
    time, y, u2, falls = decision_record([0.2, -0.1, 0.05])
    with pytest.raises(measure.MeasureError):
        check((time[:5], y[:5], u2[:5], falls))


def test_a_segment_is_checked_up_to_its_end():
    time, y, u2, falls = decision_record([0.2, -0.1, 0.05, -0.05, 0.3], flip_in=2)
    # a segment that ends just after the third fall does not reach the flip
    keep = time <= falls[2] + 100e-9
    end = time[keep][-1]
    bits, _ = measure.checked_decisions(time[keep], y[keep], u2[keep], falls[:2], 0.5e-9, 30e-9,
                                        measure.PERIOD, 1.2, 5e-3, end=end)
    assert list(bits) == [1, 0]
    # one that reaches it fails
    keep = time <= falls[2] + 400e-9
    end = time[keep][-1]
    with pytest.raises(measure.MeasureError, match="hold"):
        measure.checked_decisions(time[keep], y[keep], u2[keep], falls[:3], 0.5e-9, 30e-9,
                                  measure.PERIOD, 1.2, 5e-3, end=end)
    # and an end beyond the record is refused
    with pytest.raises(measure.MeasureError, match="cover"):
        measure.checked_decisions(time[keep], y[keep], u2[keep], falls[:3], 0.5e-9, 30e-9,
                                  measure.PERIOD, 1.2, 5e-3, end=end + 1e-6)


# overload recovery

QUARTER = [1, 1, 0, 1, 0, 1, 1, 0]


def overload_record(after=200, step=64):
    return np.array([1] * step + (QUARTER * (after // 8 + 1))[:after])


def test_recovery_of_a_known_record():
    # the window ending 28 cycles after the step holds 29 cycles of the pattern and 21 ones
    assert measure.recovery_cycles(overload_record(), 64, 0.25) == 28


def test_recovery_of_the_opposite_sign():
    assert measure.recovery_cycles(1 - overload_record(), 64, -0.25) == 28


def test_a_later_excursion_moves_the_recovery():
    bits = overload_record()
    # two more ones 100 and 103 cycles after the step put every window that holds both out by two
    bits[64 + 100] = bits[64 + 103] = 1
    assert measure.recovery_cycles(bits, 64, 0.25) == 100 + 32


def test_a_record_that_does_not_recover_fails():
    with pytest.raises(measure.MeasureError, match="not back"):
        measure.recovery_cycles(np.ones(300, dtype=int), 64, 0.25)
    with pytest.raises(measure.MeasureError, match="not back"):
        measure.recovery_cycles(overload_record(after=40), 64, 0.25)


def test_garbled_recovery_inputs_fail():
    with pytest.raises(measure.MeasureError):
        measure.recovery_cycles(overload_record() * 2, 64, 0.25)
    with pytest.raises(measure.MeasureError, match="no window"):
        measure.recovery_cycles(overload_record(step=10), 10, 0.25)
