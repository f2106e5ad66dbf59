"""Bitstream measurements taken from transistor-level transients."""

import math

import numpy as np

PERIOD = 976.5625e-9
STROBE = 730e-9


class MeasureError(ValueError):
    """The waveform or bitstream cannot give a trustworthy figure."""


class DecisionError(MeasureError):
    """Decisions that went against u2, or a y that did not hold; `count` says how many."""

    def __init__(self, message, count):
        super().__init__(message)
        self.count = count


def read_wrdata(path, columns):
    """Read an ngspice wrdata file with `columns` vectors into time and value arrays."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise MeasureError(f"{path} holds {table.shape[1]} columns and {table.shape[0]} rows, "
                           f"expected {2 * columns} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not numbers")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def strobe_times(first, count, period=PERIOD, strobe=STROBE):
    """Instants inside p2 where y is settled, one for each counted cycle."""
    return first * period + strobe + period * np.arange(count)


def sample_bits(time, volts, instants, supply):
    """Logic levels of y at the strobe instants, 1 above 70% and 0 below 30% of the supply."""
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0:
        raise MeasureError("no strobe instants")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before the last strobe at {instants[-1]:.4g} s")
    levels = np.interp(instants, time, volts)
    high = levels > 0.7 * supply
    low = levels < 0.3 * supply
    undecided = np.flatnonzero(~(high | low))
    if len(undecided):
        first = undecided[0]
        raise MeasureError(f"y is {levels[first]:.3f} V at {instants[first]:.4g} s, "
                           f"neither a 0 nor a 1 ({len(undecided)} such strobes)")
    return high.astype(int)


def check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise MeasureError("the bitstream is empty")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("the bitstream holds values other than 0 and 1")
    return bits.astype(int)


def bitstream_mean(bits):
    """Mean of the bitstream with y read as +1 and -1, in units of full scale."""
    bits = check_bits(bits)
    return float(np.mean(2 * bits - 1))


def recovery_cycles(bits, step, target, window=32):
    """Cycles from `step`, where the input returns within range, until the mean of y (as +1 and -1) over the
    last `window` cycles is within one bit (2/window) of `target` and stays there to the end of the record.

    The record must run on for at least a whole window after that, or the recovery is not shown."""
    bits = check_bits(bits)
    if not window <= step < len(bits):
        raise MeasureError(f"a step at cycle {step} leaves no window of {window} cycles before it in "
                           f"{len(bits)} bits")
    running = np.convolve(2.0 * bits - 1.0, np.ones(window) / window, mode="valid")
    # running[k] is the mean of cycles k to k + window - 1; the cycle that ends it is k + window - 1
    after = running[step - window + 1:]
    outside = np.flatnonzero(np.abs(after - target) > 2.0 / window + 1e-12)
    recovered = 0 if len(outside) == 0 else int(outside[-1]) + 1
    if len(after) - recovered < window:
        raise MeasureError(f"the running mean is not back within one bit of {target:g} for a whole window "
                           f"before the record ends, {len(after)} cycles after the step")
    return recovered


def sine_fit(bits, cycles_per_sample):
    """Least-squares fit of offset + a·cos + b·sin at a known frequency, weighted by a Hann window.

    Returns the amplitude in units of full scale and the phase in radians of
    the fitted A·sin(2π f n + phase). The record must span whole periods.
    The window keeps the loop's shaped quantization noise, which rises far
    from the tone, from leaking into the fit of a short record: over one
    period of 256 samples an unweighted fit reads up to 1.2% of full scale
    off, a weighted one about 0.06%.
    """
    bits = check_bits(bits)
    count = len(bits)
    periods = count * cycles_per_sample
    if cycles_per_sample <= 0 or periods < 1 or abs(periods - round(periods)) > 1e-9:
        raise MeasureError(f"{count} samples hold {periods:.4g} periods of the tone, not a whole number")
    angle = 2 * math.pi * cycles_per_sample * np.arange(count)
    basis = np.column_stack([np.ones(count), np.sin(angle), np.cos(angle)])
    weight = np.sqrt(0.5 - 0.5 * np.cos(2 * math.pi * (np.arange(count) + 0.5) / count))
    (offset, sine, cosine), *_ = np.linalg.lstsq(basis * weight[:, None], (2.0 * bits - 1.0) * weight, rcond=None)
    return float(math.hypot(sine, cosine)), float(math.atan2(cosine, sine))


def held_level(levels, supply):
    """1 or 0 if every sample of y is at that logic level, else None."""
    if np.all(levels > 0.7 * supply):
        return 1
    if np.all(levels < 0.3 * supply):
        return 0
    return None


def checked_decisions(time, y, u2, falls, before, hold, period, supply, margin, end=None):
    """The comparator's decision after each fall of p2, checked against the u2 it decided on.

    y must hold one logic level from `hold` after a fall until the next fall,
    and where u2 just before the fall is more than `margin` from zero, that
    level must be its sign (y = 1 for u2 > 0). Returns the bits and the count
    of decisions that were checked against u2. With `end`, a record that
    stops before the last next fall (one segment of a run) is checked up to
    `end`.
    """
    time, y, u2 = (np.asarray(values, dtype=float) for values in (time, y, u2))
    falls = np.asarray(falls, dtype=float)
    if len(falls) == 0:
        raise MeasureError("no decisions to check")
    last = falls[-1] + (hold if end is not None else period)
    if falls[0] - before < time[0] or last > time[-1] or (end is not None and end > time[-1]):
        raise MeasureError(f"the record from {time[0]:.4g} to {time[-1]:.4g} s does not cover every decision")
    bits = np.empty(len(falls), dtype=int)
    for index, fall in enumerate(falls):
        stop = fall + period if end is None else min(fall + period, end)
        first, after = np.searchsorted(time, [fall + hold, stop])
        levels = np.concatenate([np.interp([fall + hold, stop], time, y), y[first:after]])
        level = held_level(levels, supply)
        if level is None:
            raise DecisionError(f"y does not hold one level after the decision at {fall:.6g} s "
                                f"(it spans {levels.min():.3f} to {levels.max():.3f} V)", 1)
        bits[index] = level
    u2_before = np.interp(falls - before, time, u2)
    decided = np.abs(u2_before) > margin
    wrong = np.flatnonzero(decided & (bits != (u2_before > 0)))
    if len(wrong):
        first = wrong[0]
        raise DecisionError(f"{len(wrong)} decisions against u2, the first at {falls[first]:.6g} s "
                            f"against {1e3 * u2_before[first]:+.1f} mV", len(wrong))
    return bits, int(decided.sum())
