import numpy as np
import pytest

from kaoda import measure, sndr

RATE = 1.024e6
LENGTH = 2 ** 16

BAND = 4e3


def tone_hz(bin_number):
    return bin_number * RATE / LENGTH


def noisy_sine(bin_number, amplitude, noise_rms, seed=1):
    n = np.arange(LENGTH)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * bin_number * n / LENGTH + 0.3) + rng.normal(0, noise_rms, LENGTH)


def expected_db(amplitude, noise_rms):
    # white noise: the band holds band/(rate/2) of its power, less the DC and signal bins
    edge = BAND * LENGTH / RATE
    kept = (edge - sndr.DC_BINS - 2 * sndr.SIGNAL_BINS - 1) / edge
    return 10 * np.log10((amplitude ** 2 / 2) / (noise_rms ** 2 * BAND / (RATE / 2) * kept))


def test_known_sndr():
    record = noisy_sine(129, 0.5, 1e-3)
    # one noise record: its in-band power is known to a few tenths of a dB
    assert sndr.sndr_db(record, RATE, BAND, tone_hz(129)) == pytest.approx(expected_db(0.5, 1e-3), abs=1.0)


def test_a_factor_of_two_in_noise_shows():
    # the same noise record scaled, so the difference is exact
    low = sndr.sndr_db(noisy_sine(129, 0.5, 1e-3), RATE, BAND, tone_hz(129))
    high = sndr.sndr_db(noisy_sine(129, 0.5, 2e-3), RATE, BAND, tone_hz(129))
    assert low - high == pytest.approx(6.02, abs=0.05)


def test_a_distortion_product_counts_as_noise():
    n = np.arange(LENGTH)
    record = noisy_sine(65, 0.5, 1e-5) + 5e-3 * np.sin(2 * np.pi * 2 * 65 * n / LENGTH)
    assert sndr.sndr_db(record, RATE, BAND, tone_hz(65)) == pytest.approx(20 * np.log10(0.5 / 5e-3), abs=0.5)


def test_a_wrong_tone_bin_fails():
    record = noisy_sine(129, 0.5, 1e-3)
    with pytest.raises(measure.MeasureError, match="peak"):
        sndr.sndr_db(record, RATE, BAND, tone_hz(201))


def test_an_incoherent_tone_fails():
    with pytest.raises(measure.MeasureError, match="coherent"):
        sndr.sndr_db(noisy_sine(129, 0.5, 1e-3), RATE, BAND, tone_hz(129.5))


def test_a_truncated_record_fails():
    record = noisy_sine(129, 0.5, 1e-3)
    with pytest.raises(measure.MeasureError, match="samples"):
        sndr.sndr_db(record[:-100], RATE, BAND, tone_hz(129), length=LENGTH)


@pytest.mark.parametrize("record", [np.full(LENGTH, np.nan), np.zeros((2, 8))])
def test_garbled_records_fail(record):
    with pytest.raises(measure.MeasureError):
        sndr.sndr_db(record, RATE, BAND, tone_hz(129))


def test_a_second_order_loop_shapes_its_noise():
    # the half-gain loop of doc/design.rst, ideal, at -6 dBFS
    n = np.arange(LENGTH)
    x = 0.5 * np.sin(2 * np.pi * 129 * n / LENGTH)
    u1 = u2 = 0.0
    bits = np.empty(LENGTH)
    for k in range(LENGTH):
        y = 1.0 if u2 >= 0 else -1.0
        bits[k] = y
        u1, u2 = u1 + (x[k] - y) / 2, u2 + (u1 - y) / 2
    value = sndr.sndr_db(bits, RATE, BAND, tone_hz(129))
    assert 75 < value < 100
