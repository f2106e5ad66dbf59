"""SNDR of a modulator record in its signal band.

The record is windowed with a four-term Blackman-Harris window, whose
sidelobes sit under -92 dB, so a tone leaks into no more than a few bins.
The tone must be coherent (a whole number of periods in the record), and its
bin must hold the largest in-band peak. Signal power is the tone bin and
SIGNAL_BINS on each side; everything else in the band, from the first bin
past the DC bins up to the band edge, is noise and distortion.
"""

import numpy as np

from kaoda.measure import MeasureError

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
SIGNAL_BINS = 3
DC_BINS = 3


def window(length):
    n = np.arange(length)
    phase = 2 * np.pi * n / length
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def tone_bin(length, rate, tone_hz):
    """The tone's bin, which must be a whole number for a coherent record."""
    exact = tone_hz * length / rate
    nearest = int(round(exact))
    if abs(exact - nearest) > 1e-6 or nearest <= DC_BINS + SIGNAL_BINS:
        raise MeasureError(f"a {tone_hz:g} Hz tone is not coherent in {length} samples at {rate:g} Hz "
                           f"(bin {exact:.4f})")
    return nearest


def sndr_db(record, rate, band_hz, tone_hz, length=None):
    """SNDR in dB of a record sampled at `rate`, in the band up to band_hz.

    `length` is the number of samples the record must hold; a shorter or
    longer record fails, so a truncated run is never measured."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or not np.all(np.isfinite(record)):
        raise MeasureError("the record is not one finite sequence")
    if length is not None and len(record) != length:
        raise MeasureError(f"the record holds {len(record)} samples, not {length}")
    size = len(record)
    tone = tone_bin(size, rate, tone_hz)
    edge = int(np.floor(band_hz * size / rate))
    if tone + SIGNAL_BINS > edge:
        raise MeasureError(f"the tone's bins reach past the band edge at bin {edge}")

    spectrum = np.abs(np.fft.rfft((record - record.mean()) * window(size))) ** 2
    band = spectrum[DC_BINS + 1:edge + 1]
    peak = DC_BINS + 1 + int(np.argmax(band))
    if abs(peak - tone) > 1:
        raise MeasureError(f"the largest in-band peak is at bin {peak}, not at the tone's bin {tone}")

    signal = spectrum[tone - SIGNAL_BINS:tone + SIGNAL_BINS + 1].sum()
    noise = band.sum() - signal
    if noise <= 0:
        raise MeasureError("no noise in the band: the record is not a modulator's")
    return float(10 * np.log10(signal / noise))
