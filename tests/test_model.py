import math

import numpy as np
import pytest

from kaoda import model, sndr

BOLTZMANN = 1.380649e-23
LENGTH = 2 ** 16
LONG = 2 ** 18
TONE_BIN = 129
HALF_SCALE = 0.3


@pytest.fixture(scope="session", autouse=True)
def binary():
    model.build()
    return model.BINARY


@pytest.fixture(scope="session")
def ideal_sndr():
    return {cycles: model.sine_sndr(None, cycles, TONE_BIN * cycles // LENGTH) for cycles in (LENGTH, LONG)}


def sine(cycles=LENGTH):
    return {"amplitude": HALF_SCALE, "frequency": model.tone_hz(TONE_BIN * cycles // LENGTH, cycles)}


def expected_sndr(ideal_db, in_band_v2, cycles):
    # the noise adds to the ideal loop's own; sndr_db leaves the DC and signal bins out of white noise
    edge = model.BAND * cycles / model.RATE
    kept = (edge - sndr.DC_BINS - 2 * sndr.SIGNAL_BINS - 1) / edge
    signal = 0.5 ** 2 / 2
    quantization = signal / 10 ** (ideal_db / 10)
    return 10 * math.log10(signal / (quantization + in_band_v2 / model.REFERENCE ** 2 * kept))


def ktc_in_band(celsius, capacitance):
    return 8 * BOLTZMANN * (celsius + 273.15) / (capacitance * model.OSR)


# ideal loop

def test_ideal_model_matches_the_python_loop_bit_for_bit(ideal_sndr):
    result = model.run(LENGTH, **sine())
    assert np.array_equal(result.bits, model.python_bits(LENGTH, **sine()))
    assert ideal_sndr[LENGTH] == pytest.approx(85.0, abs=1.0)


def test_imperfections_match_the_python_loop_bit_for_bit():
    changes = {"int1_leakage": 1e-3, "int2_leakage": 2e-3, "int1_offset": 1.3e-3, "int2_offset": -2e-3,
               "comp_offset": 0.011, "int1_clip": 0.35, "int2_clip": 0.5, "int1_input_gain": 0.2501,
               "int1_dac_gain": 0.2499, "int2_dac_gain": 0.51, "reference": 0.61}
    result = model.run(LENGTH, changes, **sine())
    assert np.array_equal(result.bits, model.python_bits(LENGTH, changes, **sine()))
    assert not np.array_equal(result.bits, model.python_bits(LENGTH, None, **sine()))


def test_the_model_prints_the_ideal_parameters_of_the_wrapper():
    assert model.run(8).printed == model.IDEAL


@pytest.mark.parametrize("volts, ideal", [(0.15, 0.25), (-0.15, -0.25)])
def test_mean400_of_a_dc_input(volts, ideal):
    bits = model.run(416, dc=volts).bits[16:]
    assert abs(model.mean(bits) - ideal) <= 1 / 400


def test_mean400_of_the_half_scale_test_bitstream_ignores_the_input():
    bits = model.run(416, dc=-0.15, tdata="1110").bits[16:]
    assert model.mean(bits) == 0.5


# DfDT mode

def test_each_mode_sees_only_its_own_offset_and_gain():
    changes = {"int1_offset": 3e-3, "int1_test_offset": -2e-3, "int1_test_gain": 0.25 * 1.01}
    counted = 16384
    normal = model.mean(model.run(256 + counted, changes, dc=0.0).bits[256:])
    zero = model.mean(model.run(256 + counted, changes, tdata="10").bits[256:])
    half = model.mean(model.run(256 + counted, changes, tdata="1110").bits[256:])
    assert normal == pytest.approx(3e-3 / 0.6, abs=2 / counted)
    assert zero == pytest.approx(1.01 * (0.0 - 2e-3 / 0.6), abs=2 / counted)
    assert half == pytest.approx(1.01 * (0.5 - 2e-3 / 0.6), abs=2 / counted)


# noise

def test_ktc_noise_of_the_budget_at_125c(ideal_sndr):
    noisy = model.sine_sndr({"ktc_noise": 1, "temperature": 125}, LENGTH, TONE_BIN)
    expected = expected_sndr(ideal_sndr[LENGTH], ktc_in_band(125, 2e-12), LENGTH)
    assert 2 < ideal_sndr[LENGTH] - expected < 5
    assert noisy == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("changes, in_band", [
    ({"ktc_noise": 1, "temperature": 125, "int1_cs": 0.1e-12, "int1_cr": 0.1e-12}, ktc_in_band(125, 0.1e-12)),
    ({"ktc_noise": 1, "temperature": -40, "int1_cs": 0.1e-12, "int1_cr": 0.1e-12}, ktc_in_band(-40, 0.1e-12)),
    ({"int1_ota_noise": 1e-7}, 4 * 1e-7 / model.OSR),
    ({"reference_noise": 4e-7}, 4e-7 / model.OSR),
], ids=["ktc_125c", "ktc_m40c", "ota", "reference"])
def test_a_dominant_noise_source_sets_the_sndr(ideal_sndr, changes, in_band):
    # OTA noise reaches the input through (Cs1 + Cr1)/Cs1 = 2, the reference's through y
    noisy = model.sine_sndr(changes, LONG, TONE_BIN * LONG // LENGTH)
    assert noisy == pytest.approx(expected_sndr(ideal_sndr[LONG], in_band, LONG), abs=0.6)


def test_flicker_noise_falls_as_one_over_f():
    density = 1e-12
    noise = model.run(LONG, {"int1_flicker": density}, trace=True).trace["int1_flicker"]

    # Welch estimate, then the power of each octave from 256 Hz to 256 kHz
    segment = 16384
    window = np.hanning(segment)
    spectra = [np.abs(np.fft.rfft((part - part.mean()) * window)) ** 2
               for part in (noise[start:start + segment] for start in range(0, LONG - segment + 1, segment // 2))]
    psd = 2 * np.mean(spectra, axis=0) / (model.RATE * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(segment, 1 / model.RATE)
    octaves = 2.0 ** np.arange(8, 18)
    levels = np.array([10 * np.log10(psd[(frequency >= low) & (frequency < 2 * low)].sum() * frequency[1]
                                     / (density * np.log(2))) for low in octaves])

    # 1/f puts the same power in every octave, where 1/f^2 would fall 3 dB an octave
    slope = np.polyfit(np.arange(len(levels)), levels, 1)[0]
    assert abs(levels.mean()) < 0.5
    assert abs(slope) < 0.15
    assert np.all(np.abs(levels) < 1.5)


def test_a_fixed_seed_repeats_and_another_seed_differs():
    changes = {"ktc_noise": 1, "temperature": 125}
    first = model.run(4096, changes, **sine()).bits
    assert np.array_equal(first, model.run(4096, changes, **sine()).bits)
    assert not np.array_equal(first, model.run(4096, {**changes, "seed": 2}, **sine()).bits)


# leakage and clipping

def test_int1_leakage_lowers_the_dc_gain():
    # with int2 ideal, the leak holds int1 at 0.3 mean(y), so mean(y) = x / (1 + 2 leakage)
    leakage = 0.01
    counted = 16384
    bits = model.run(256 + counted, {"int1_leakage": leakage}, dc=0.15).bits[256:]
    assert model.mean(bits) == pytest.approx(0.25 / (1 + 2 * leakage), abs=2 / counted)


def test_finite_gain_of_int1_at_55_db():
    gain = 10 ** (55 / 20)
    values = model.finite_gain(55, 2e-12, 2e-12, 8e-12)
    assert values["leakage"] == pytest.approx(0.5 / gain, rel=0.01)
    assert values["input_gain"] == pytest.approx(0.25 * (1 - 1.5 / gain), rel=1e-4)
    assert values["dac_gain"] == values["input_gain"]
    assert model.finite_gain(math.inf, 2e-12, 2e-12, 8e-12) == {"leakage": 0.0, "input_gain": 0.25, "dac_gain": 0.25,
                                                                "feedback_share": 1.0, "total_share": 1.5}


def test_int2_leaks_one_and_a_half_times_as_fast_as_int1():
    # (Cs + Cr)/Cf is 3/4 for int2 and 1/2 for int1
    changes = model.ota_gain_changes(55)
    assert changes["int2_leakage"] == pytest.approx(1.5 * changes["int1_leakage"], rel=0.01)
    assert changes["int1_test_gain"] == changes["int1_input_gain"]


def test_leakage_lowers_the_sndr(ideal_sndr):
    # the leak moves the NTF's zero off DC, to about leakage * RATE / (2 pi)
    some = model.sine_sndr({"int1_leakage": 0.02})
    more = model.sine_sndr({"int1_leakage": 0.05})
    assert some < ideal_sndr[LENGTH] - 1
    assert more < some - 3


def test_int1_clip_holds_int1_and_lowers_the_sndr(ideal_sndr):
    # int1 peaks near 0.41 V at half scale
    clip = 0.3
    trace = model.run(LENGTH, {"int1_clip": clip}, trace=True, **sine()).trace
    assert np.max(np.abs(trace["int1"])) == clip
    assert model.sine_sndr({"int1_clip": clip}) < ideal_sndr[LENGTH] - 3
    unclipped = model.run(LENGTH, {"int1_clip": 0.45}, **sine()).bits
    assert np.array_equal(unclipped, model.python_bits(LENGTH, None, **sine()))


# compression

def compression_changes(name, clip, excess):
    levels = np.linspace(-clip, clip, model.LEVELS)
    return {f"{name}_clip": clip, **{f"{name}_compression_{k}": float(excess(level)) for k, level in enumerate(levels)}}


def test_compression_matches_the_python_loop_bit_for_bit():
    changes = model.ota_gain_changes(55) | compression_changes("int1", 1.0, lambda v: 0.05 * v ** 3)
    changes |= compression_changes("int2", 0.5, lambda v: 0.2 * v ** 3 + 0.01 * v ** 2 * np.sign(v))
    result = model.run(LENGTH, changes, **sine())
    assert np.array_equal(result.bits, model.python_bits(LENGTH, changes, **sine()))
    assert not np.array_equal(result.bits, model.python_bits(LENGTH, model.ota_gain_changes(55), **sine()))


def test_a_linear_excess_is_a_lower_gain():
    # h(v) = v (1/A1 - 1/A0) on top of the coefficients of A0 is the integrator of A1
    low, high = 10 ** (40 / 20), 10 ** (60 / 20)
    changes = model.ota_gain_changes(60)
    for name in ("int1", "int2"):
        changes |= compression_changes(name, 2.0, lambda v: v * (1 / low - 1 / high))
    compressed = model.run(4096, changes, trace=True, **sine()).trace
    linear = model.run(4096, model.ota_gain_changes(40) | {"int1_clip": 2.0, "int2_clip": 2.0}, trace=True,
                       **sine()).trace
    for name in ("int1", "int2"):
        assert compressed[name] == pytest.approx(linear[name], abs=1e-9)


def test_a_compressed_integrator_stops_at_its_clip():
    changes = compression_changes("int1", 0.3, lambda v: 0.01 * v ** 3)
    trace = model.run(LENGTH, changes, trace=True, **sine()).trace
    assert np.max(np.abs(trace["int1"])) == 0.3


def test_a_falling_compression_table_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, compression_changes("int2", 0.5, lambda v: -2 * v))
    with pytest.raises(model.ModelError, match="falls"):
        model.simulate(16, path, tmp_path)


# failures

def test_a_missing_binary_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot run"):
        model.run(16, binary=tmp_path / "kaoda_model_tb")


@pytest.mark.parametrize("text", [
    "int1_leakage abc\n",
    "int1_leak 0.1\n",
    "int1_leakage 0.1 0.2\n",
    "int1_leakage\n",
    "int1_leakage 1.2.3\n",
    "int1_leakage 1e-3\nint1_leakage 2e-3\n",
    "int1_leakage 1.5\n",
    "int1_ota_noise -1e-9\n",
    "ktc_noise 0.5\n",
    "int2_clip 0\n",
])
def test_a_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match="exited"):
        model.simulate(16, path, tmp_path)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="exited"):
        model.simulate(16, tmp_path / "none.txt", tmp_path)


def test_an_unknown_name_fails_in_the_wrapper():
    with pytest.raises(model.ModelError, match="unknown"):
        model.run(16, {"int1_gain": 0.25})


def test_the_python_loop_refuses_noise():
    with pytest.raises(model.ModelError, match="noise"):
        model.python_bits(16, {"ktc_noise": 1})


@pytest.mark.parametrize("text", ["0101\n", "01x10\n", "010112\n", ""])
def test_a_short_or_garbled_bitstream_fails(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_bits(path, 5)
