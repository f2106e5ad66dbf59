"""Datasheet plots from the waveform and int1_loop benches at tt.

Run `make plots`, which runs both benches through signoff sim first.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
PERIOD = 976.5625e-9


def newest(pattern):
    found = sorted(RUNS.glob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        sys.exit(f"no {pattern} under {RUNS}; run make plots")
    return found[-1]


def columns(path, count):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * count:
        sys.exit(f"{path}: {table.shape[1]} columns, expected {2 * count}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def waveform(out):
    table = np.loadtxt(newest("kaoda.sim*/spec/waveform/tt/waveform.txt"), ndmin=2)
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
    figure.suptitle("kaoda_mod at tt converting +0.15 V (schematic, waveform bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def loop_gain(out):
    frequency, (magnitude, phase, magnitude_cm, phase_cm) = columns(
        newest("kaoda.sim*/spec/int1_loop/tt/loop_gain.txt"), 4)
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
    figure.suptitle("int1 loop gain in p2 at tt (schematic, int1_loop bench)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    folder = ROOT / "doc" / "plots"
    folder.mkdir(exist_ok=True)
    waveform(folder / "waveform_tt.png")
    loop_gain(folder / "int1_loop_tt.png")
