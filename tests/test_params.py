import math

import numpy as np
import pytest

from kaoda import model, params
from kaoda.runner import BenchError


def sweep(gain, swing_high, swing_low=None, step=0.02, span=1.4, sign=1):
    """A DC sweep of an amplifier whose incremental gain is gain*exp(-(output/swing)²), swing set on each side.

    Its gain has fallen to unity at sqrt(ln gain) times the swing."""
    swing_low = swing_high if swing_low is None else swing_low
    output = np.arange(-span, span + step / 2, step)
    middle = (output[1:] + output[:-1]) / 2
    swing = np.where(middle >= 0, swing_high, swing_low)
    steps = step / (gain * np.exp(-(middle / swing) ** 2))
    input = np.concatenate([[0.0], np.cumsum(steps)])
    return output, sign * (input - np.interp(0.0, output, input))


def stopping(gain, swing, stop=1.0, span=1.4, step=0.02):
    """The same amplifier whose output stands still beyond `stop`, where the servo drives its input far off."""
    output, input = sweep(gain, swing, span=span, step=step)
    beyond = np.abs(output) > stop
    input = np.where(beyond, input + np.sign(output) * 50 * (np.abs(output) - stop), input)
    return np.where(beyond, np.sign(output) * stop, output), input


UNITY = math.sqrt(math.log(1000.0))


# Gain and clip

def test_dc_gain_and_clip_of_a_known_amplifier():
    gain_db, clip = params.gain_and_clip(*sweep(1000.0, 0.4))
    assert gain_db == pytest.approx(60.0, abs=0.01)
    assert clip == pytest.approx(0.4 * UNITY, abs=0.005)


def test_clip_is_the_smaller_side_in_both_orders():
    _, clip = params.gain_and_clip(*sweep(1000.0, 0.45, 0.3))
    assert clip == pytest.approx(0.3 * UNITY, abs=0.005)
    _, clip = params.gain_and_clip(*sweep(1000.0, 0.3, 0.45))
    assert clip == pytest.approx(0.3 * UNITY, abs=0.005)


def test_inverting_amplifier_gives_the_same_figures():
    assert params.gain_and_clip(*sweep(300.0, 0.4, sign=-1)) == pytest.approx(params.gain_and_clip(*sweep(300.0, 0.4)))


def test_clip_beyond_the_sweep_is_its_end():
    _, clip = params.gain_and_clip(*sweep(1000.0, 5.0))
    assert clip == pytest.approx(1.4)


def test_an_output_that_stands_still_is_clipped_where_it_stops():
    # the gain is still above unity at 0.9 V, where the output stops
    output, input = stopping(1000.0, 0.4, stop=0.9)
    assert params.gain_and_clip(output, input)[1] == pytest.approx(0.9, abs=0.02)
    assert params.gain_and_clip(*stopping(1000.0, 0.4, stop=1.3))[1] == pytest.approx(0.4 * UNITY, abs=0.005)


def test_a_higher_stop_gives_a_smaller_clip():
    output, input = sweep(1000.0, 0.4)
    assert params.gain_and_clip(output, input, stop_db=20.0)[1] < params.gain_and_clip(output, input)[1]


def test_garbled_or_short_sweeps_fail():
    output, input = sweep(1000.0, 0.4)
    with pytest.raises(BenchError):
        params.gain_and_clip(output[:3], input[:3])
    broken = input.copy()
    broken[10] = np.nan
    with pytest.raises(BenchError):
        params.gain_and_clip(output, broken)
    with pytest.raises(BenchError, match="does not rise"):
        params.gain_and_clip(np.r_[output[:40], output[41], output[40], output[42:]], input)
    with pytest.raises(BenchError, match="zero output"):
        params.gain_and_clip(output[75:], input[75:])


def test_gain_that_falls_near_zero_output_fails():
    with pytest.raises(BenchError, match="within"):
        params.gain_and_clip(*sweep(1000.0, 0.03, span=0.16, step=0.01))


# Compression

def test_compression_of_a_known_amplifier():
    output, input = sweep(1000.0, 0.4)
    gain_db, clip = params.gain_and_clip(output, input)
    table = params.compression(output, input, gain_db, clip)
    levels = np.linspace(-clip, clip, model.LEVELS)
    assert len(table) == model.LEVELS
    # the middle point is at zero output, and h is odd and grows with the level
    assert table[model.LEVELS // 2] == pytest.approx(0.0, abs=1e-9)
    assert table == pytest.approx(-table[::-1], abs=1e-9)
    assert np.all(np.diff(table[model.LEVELS // 2:]) > 0)
    # input(v) of the sweep, less v/A0, at one level
    expected = np.interp(levels[-3], output, input) - levels[-3] / 10 ** (gain_db / 20)
    assert table[-3] == pytest.approx(expected, rel=1e-9)


def test_compression_of_an_inverting_amplifier_has_the_same_sign():
    output, input = sweep(300.0, 0.4, sign=-1)
    gain_db, clip = params.gain_and_clip(output, input)
    assert params.compression(output, input, gain_db, clip)[-1] > 0


def test_compression_past_the_sweep_fails():
    output, input = sweep(1000.0, 0.4)
    with pytest.raises(BenchError, match="not the clip"):
        params.compression(output, input, 60.0, 1.6)


# Noise

def spectrum(white, flicker, drift=0.0):
    frequency = np.logspace(1, 6, 51)
    return frequency, white + flicker / frequency + drift / frequency ** 2


def test_white_and_flicker_are_found():
    white, flicker = params.fit_noise(*spectrum(1.2e-16, 2e-11))
    assert white == pytest.approx(1.2e-16, rel=0.01)
    assert flicker == pytest.approx(2e-11, rel=0.01)


def test_leakage_drift_is_left_out():
    white, flicker = params.fit_noise(*spectrum(1.2e-16, 2e-11, 1.2e-8))
    assert white == pytest.approx(1.2e-16, rel=0.01)
    assert flicker == pytest.approx(2e-11, rel=0.01)


def test_white_noise_alone_has_no_flicker():
    white, flicker = params.fit_noise(*spectrum(5e-16, 0.0))
    assert white == pytest.approx(5e-16, rel=0.01)
    assert flicker < 1e-3 * 5e-16 * 1e6


def test_noise_that_is_not_a_spectrum_fails():
    frequency, density = spectrum(1e-16, 1e-11)
    with pytest.raises(BenchError):
        params.fit_noise(frequency, -density)
    with pytest.raises(BenchError):
        params.fit_noise(frequency[:5], density[:5])
    with pytest.raises(BenchError, match="30%"):
        params.fit_noise(frequency, density * (1 + 0.9 * np.sin(np.arange(len(density)))))


def test_sample_noise_of_a_single_pole():
    # 10 nV/sqrt(Hz) behind a 20 MHz loop: 1e-16 * pi/2 * 2e7
    assert params.sample_noise(1e-16, 2e7) == pytest.approx(math.pi * 1e-9)


# Parameters

def figures(**changed):
    values = {"ota1_gain_db": 60.0, "ota2_gain_db": 58.0, "int1_clip_v": 0.7, "int2_clip_v": 0.65,
              "gain_normal_error_pct": -0.05, "gain_test_error_pct": 0.03, "offset_normal_mv": 1.5,
              "offset_test_mv": -0.4, "ota2_offset_mv": 2.0, "comp_offset_mv": -3.0, "unit_capacitor_ff": 250.0,
              "int1_ota_noise_v2": 2e-9, "int1_flicker_v2": 2e-11, "int2_ota_noise_v2": 5e-9,
              "int2_flicker_v2": 1e-10}
    return values | changed


def tables(value=0.0):
    return {name: np.linspace(-value, value, model.LEVELS) for name in ("int1", "int2")}


def test_changes_are_model_parameters():
    changes = params.model_changes(figures(), 125.0, tables(0.01))
    assert set(changes) <= set(model.IDEAL)
    expected = set(model.IDEAL) - {"reference", "seed"}
    assert set(changes) == expected
    model.settings(changes)


def test_coefficients_follow_the_gain_and_the_modes():
    changes = params.model_changes(figures(), 27.0, tables())
    leak = model.finite_gain(60.0, *model.CAPACITORS["int1"])
    assert changes["int1_leakage"] == leak["leakage"]
    assert changes["int1_dac_gain"] == leak["dac_gain"]
    assert changes["int1_input_gain"] == pytest.approx(leak["dac_gain"] * (1 - 0.0005))
    assert changes["int1_test_gain"] == pytest.approx(leak["dac_gain"] * (1 + 0.0003))
    assert changes["int1_offset"] == pytest.approx(1.5e-3)
    assert changes["int1_test_offset"] == pytest.approx(-0.4e-3)
    assert changes["int2_leakage"] == model.finite_gain(58.0, *model.CAPACITORS["int2"])["leakage"]
    assert changes["int2_leakage"] > changes["int1_leakage"]
    assert (changes["int1_clip"], changes["int2_clip"]) == (0.7, 0.65)


def test_a_very_high_gain_gives_the_ideal_coefficients():
    changes = params.model_changes(figures(ota1_gain_db=240.0, ota2_gain_db=240.0, gain_normal_error_pct=0.0), 27.0,
                                   tables())
    for name in ("int1_input_gain", "int1_dac_gain", "int2_input_gain", "int2_dac_gain"):
        assert changes[name] == pytest.approx(model.IDEAL[name], rel=1e-9)
    assert changes["int1_leakage"] < 1e-9


def test_offset_signs_and_scales():
    changes = params.model_changes(figures(), 27.0, tables())
    # y goes high above +3 mV less the offset, so -3 mV at the comparator's input is +3 mV in the model
    assert changes["comp_offset"] == pytest.approx(3e-3)
    # int2's OTA input at +2 mV takes (Cs2 + Cr2)/Cs2 = 1.5 times that off int2's input
    assert changes["int2_offset"] == pytest.approx(-3e-3)


def test_capacitors_and_noise_follow_the_corner():
    changes = params.model_changes(figures(unit_capacitor_ff=225.0), -40.0, tables())
    assert changes["int1_cs"] == pytest.approx(1.8e-12)
    assert changes["int1_cr"] == pytest.approx(1.8e-12)
    assert changes["int2_cs"] == pytest.approx(0.45e-12)
    assert changes["int2_cr"] == pytest.approx(0.225e-12)
    assert changes["temperature"] == -40.0
    assert changes["ktc_noise"] == 1.0
    assert changes["reference_noise"] == 0.0
    assert changes["int1_ota_noise"] == 2e-9
    assert changes["int2_flicker"] == 1e-10


def test_missing_figure_fails():
    values = figures()
    del values["comp_offset_mv"]
    with pytest.raises(BenchError, match="comp_offset_mv"):
        params.model_changes(values, 27.0, tables())
    with pytest.raises(BenchError, match="ota1_gain_db"):
        params.model_changes(figures(ota1_gain_db=math.nan), 27.0, tables())


# Logs and decks

def test_printed_figures_are_read():
    text = "hold_phase_margin_deg = 55.0\nphase_margin_deg = 96.1\nunity_gain_mhz = 20.0\n"
    assert params.printed(text, "phase_margin_deg") == 96.1
    assert params.printed(text, "unity_gain_mhz") == 20.0
    with pytest.raises(BenchError, match="no cm_unity"):
        params.printed(text, "cm_unity_gain_mhz")
    with pytest.raises(BenchError, match="not a number"):
        params.printed("offset_mv = nothing\n", "offset_mv")
    with pytest.raises(BenchError):
        params.printed("offset_mv = nan\n", "offset_mv")


def test_fixture_gets_a_target_for_int2():
    lines = params.fixture()
    assert any(line.startswith("bdiff2 ") and line.endswith("- v(target2)") for line in lines)
    assert "vtarget2 target2 0 0" in "\n".join(lines)
    assert not any(line.startswith(".control") for line in lines)


def test_decks_include_the_header_and_netlist(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param stimulus=sine\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    comparator = params.write_comparator_deck(tmp_path).read_text()
    assert comparator.startswith("* comp_offset")
    assert f"repeat {params.HALVINGS}\n" in comparator and "repeat 12" not in comparator
    assert ".param stimulus" not in comparator
    gain = params.write_gain_deck(tmp_path).read_text()
    assert f".include {tmp_path / 'cells.spice'}" in gain
    assert gain.count("wrdata sweep_int") == 2 and "set num_threads=1" in gain


def test_decks_need_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        params.write_gain_deck(tmp_path)


def test_command_line_wants_sndr():
    assert params.main(["mean"]) == 2


# Loop gain

def single_pole(gain, pole_hz, frequency):
    return gain / (1 + 1j * frequency / pole_hz)


def test_unity_crossing_of_a_single_pole_loop():
    frequency = np.logspace(2, 10, 161)
    unity, margin = params.unity_crossing(frequency, single_pole(1000.0, 2e4, frequency))
    assert unity == pytest.approx(2e7, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_second_pole_lowers_the_margin():
    frequency = np.logspace(2, 10, 161)
    loop = single_pole(1000.0, 2e4, frequency) / (1 + 1j * frequency / 2e7)
    unity, margin = params.unity_crossing(frequency, loop)
    assert margin == pytest.approx(51.8, abs=1.0)
    assert unity < 2e7


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(2, 6, 81)
    with pytest.raises(BenchError, match="never falls"):
        params.unity_crossing(frequency, single_pole(1000.0, 2e4, frequency))
    with pytest.raises(BenchError, match="only"):
        params.unity_crossing(frequency, single_pole(0.5, 2e4, frequency))


def test_tian_probe_gives_the_loop_gain_of_an_ideal_amplifier():
    # The OTA side of each probe is an ideal -A times the load side's voltage, and the load side is a
    # resistor to ground. Voltage injection leaves 1/(1 + A) on the load side, whose current comes back
    # through the probe; current injection leaves no voltage and all of its current in the probe.
    frequency = np.logspace(2, 9, 8)
    gain = single_pole(1000.0, 2e4, frequency)
    load = 1e3
    voltage = 1 / (1 + gain)
    voltage_run = (voltage, -voltage, -voltage / load, voltage / load)
    zero = np.zeros_like(frequency)
    current_run = (zero, zero, zero + 1, zero - 1)
    assert params.tian_loop_gain(voltage_run, current_run) == pytest.approx(gain)


def test_loop_fixture_breaks_and_probes_int2():
    lines = "\n".join(params.loop_fixture())
    assert " u2p u2n ota2p ota2n " in lines
    assert "vprobe2p u2p ota2p" in lines and "iprobe2n 0 u2n" in lines
    assert "xcomp u2p u2n clkc" in lines
    assert ".control" not in lines


def test_fit_band_stops_below_a_slow_loop():
    frequency = np.logspace(1, 6, 51)
    assert frequency[params.fit_band(frequency, 20e6)].max() == pytest.approx(1e6)
    assert frequency[params.fit_band(frequency, 2e6)].max() == pytest.approx(2e5, rel=0.13)
    assert frequency[params.fit_band(frequency, 20e6)].min() >= params.FIT_LOW_HZ
