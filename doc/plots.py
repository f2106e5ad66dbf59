"""Datasheet plots from signoff's runs under build/signoff: make plots."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kaoda import model, sndr  # noqa: E402
from kaoda.measure import MeasureError  # noqa: E402

RUNS = [Path(argument) for argument in sys.argv[1:]] or [ROOT / "build" / "signoff"]
PERIOD = 976.5625e-9
SPECTRUM_CYCLES = 2 ** 18
SPECTRUM_BIN = 516
WORST = "ff_1v32_125"


def newest(pattern, holding=None):
    found = sorted((path for runs in RUNS for path in runs.glob(pattern)
                    if holding is None or holding in path.read_text()), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"no {pattern} under {RUNS}" + (f" that holds {holding}" if holding else ""))
    return found[-1]


def columns(path, count):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count:
        sys.exit(f"{path}: {table.shape[1]} columns, expected {2 * count}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def waveform(out):
    table = np.loadtxt(newest("*/spec/waveform/tt/waveform.txt"), ndmin=2)
    if table.shape[1] != 11:
        sys.exit(f"waveform.txt: {table.shape[1]} columns, expected 11")
    time, y, u2p, u2n, ready, u1p, u1n, vcmi, vdd, p1, p2 = table.T
    cycles = time / PERIOD
    figure, axes = plt.subplots(3, 1, figsize=(7, 5.5), sharex=True)
    axes[0].plot(cycles, vdd, label="vdd")
    axes[0].plot(cycles, ready, label="ready")
    axes[0].plot(cycles, vcmi, label="vcmi")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="right", fontsize=8)
    axes[1].plot(cycles, u1p - u1n, label="u1 (int1, half scale)")
    axes[1].plot(cycles, u2p - u2n, label="u2 (int2)")
    axes[1].set_ylabel("differential V")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(cycles, y, label="y")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("cycles of 976.6 ns")
    axes[2].legend(loc="right", fontsize=8)
    figure.suptitle("kaoda_mod at tt converting +0.15 V (extracted int1, waveform bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def loop_gain(out):
    frequency, (magnitude, phase, magnitude_cm, phase_cm) = columns(
        newest("*/spec/int1_loop/tt/loop_gain.txt"), 4)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].semilogx(frequency, 20 * np.log10(magnitude), label="differential")
    axes[0].semilogx(frequency, 20 * np.log10(magnitude_cm), label="common mode")
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].legend(fontsize=8)
    axes[1].semilogx(frequency, phase, label="differential")
    axes[1].semilogx(frequency, phase_cm, label="common mode")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("Hz")
    figure.suptitle("int1 loop gain in p2 at tt (extracted int1, int1_loop bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def parameters(corner):
    """The model parameters, seed 1, that the sndr bench took from the block runs at `corner`."""
    values = {}
    for line in newest(f"*/spec/sndr/{corner}/model_parameters_seed1.txt").read_text().splitlines():
        name, value = line.split()
        values[name] = float(value)
    return values


def spectrum(out):
    frequency = model.tone_hz(SPECTRUM_BIN, SPECTRUM_CYCLES)
    changes = parameters("tt")
    bits = model.run(SPECTRUM_CYCLES, changes, amplitude=0.5 * model.REFERENCE, frequency=frequency).bits
    record = 2.0 * bits - 1.0
    value = sndr.sndr_db(record, model.RATE, model.BAND, frequency, SPECTRUM_CYCLES)
    window = sndr.window(SPECTRUM_CYCLES)
    power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    # full scale is a sine of amplitude 1 in the windowed record
    power /= (np.sum(window) / 2) ** 2
    bins = np.arange(len(power)) * model.RATE / SPECTRUM_CYCLES
    figure, axis = plt.subplots(figsize=(7, 4))
    axis.semilogx(bins[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.5)
    axis.axvline(model.BAND, color="grey", linewidth=0.5)
    axis.set_xlim(10, model.RATE / 2)
    axis.set_ylim(-180, 0)
    axis.set_xlabel("Hz")
    axis.set_ylabel("dBFS")
    axis.set_title(f"model at tt, -6 dBFS at {frequency:.1f} Hz, {SPECTRUM_CYCLES} cycles: "
                   f"SNDR {value:.1f} dB in 4 kHz", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def sndr_amplitude(out):
    figure, axis = plt.subplots(figsize=(7, 4))
    levels = [int(level) for level in np.arange(-80, 1, 5)]
    for corner in ("tt", WORST):
        changes = parameters(corner)
        values = []
        for level in levels:
            amplitude = float(10 ** (level / 20))
            try:
                values.append(model.sine_sndr(changes, SPECTRUM_CYCLES, SPECTRUM_BIN, amplitude))
            except MeasureError:
                # past full scale the loop overloads and the tone is no longer the largest peak
                values.append(np.nan)
        axis.plot(levels, values, marker="o", markersize=3, label=corner)
    axis.axhline(76, color="grey", linewidth=0.5)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 4 kHz (dB)")
    axis.set_title("model with its parameters from the block runs, seed 1", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def residuals(out):
    rows = {"offset_residual": {}, "gain_residual": {}}
    # kaoda.toml's trim rows, at the three corners with 20 samples
    with open(newest("kaoda/spec/values.csv", "offset_residual,")) as text:
        for row in csv.DictReader(text):
            if row["row"] in rows and " sample " in row["where"]:
                corner, _, sample = row["where"].split()
                rows[row["row"]].setdefault(corner, []).append((int(sample), float(row["value"])))
    if not all(rows.values()):
        sys.exit("values.csv holds no trim samples; run the trim bench first")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5))
    for axis, (name, limit, unit) in zip(axes, (("offset_residual", 0.5, "mV"), ("gain_residual", 0.2, "%"))):
        for corner, points in sorted(rows[name].items()):
            samples, values = zip(*sorted(points))
            axis.plot(samples, values, marker="o", linestyle="none", markersize=3, label=corner)
        axis.axhline(limit, color="red", linewidth=0.5)
        axis.set_xlabel("mismatch sample")
        axis.set_ylabel(f"|{name.split('_')[0]} after trim| ({unit})")
        axis.set_ylim(0, limit * 1.1)
        axis.legend(fontsize=7)
    figure.suptitle("trim bench: model on each sample's block runs, calibrated by kaoda_digital", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    folder = ROOT / "doc" / "plots"
    folder.mkdir(exist_ok=True)
    waveform(folder / "waveform_tt.png")
    loop_gain(folder / "int1_loop_tt.png")
    spectrum(folder / "spectrum_tt.png")
    sndr_amplitude(folder / "sndr_amplitude.png")
    residuals(folder / "trim_residuals.png")
