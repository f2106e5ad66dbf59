"""Runs of the real-number model (model/kaoda_model.sv) in its Verilator testbench: python3 -m kaoda.model."""

import argparse
import math
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kaoda import sndr
from kaoda.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "kaoda_model_tb"
RATE = 1.024e6
OSR = 128
BAND = RATE / (2 * OSR)
REFERENCE = 0.6

# The same names and ideal values as the model's own table, which it prints
# at the start of every run.
IDEAL = {
    "reference": 0.6,
    "reference_noise": 0.0,
    "temperature": 27.0,
    "ktc_noise": 0.0,
    "seed": 1.0,
    "comp_offset": 0.0,
    "int1_leakage": 0.0,
    "int1_input_gain": 0.25,
    "int1_test_gain": 0.25,
    "int1_dac_gain": 0.25,
    "int1_offset": 0.0,
    "int1_test_offset": 0.0,
    "int1_clip": 1.0e9,
    "int1_cs": 2.0e-12,
    "int1_cr": 2.0e-12,
    "int1_ota_noise": 0.0,
    "int1_flicker": 0.0,
    "int1_feedback_share": 1.0,
    "int1_total_share": 1.5,
    "int2_leakage": 0.0,
    "int2_input_gain": 0.5,
    "int2_dac_gain": 0.25,
    "int2_offset": 0.0,
    "int2_clip": 1.0e9,
    "int2_cs": 0.5e-12,
    "int2_cr": 0.25e-12,
    "int2_ota_noise": 0.0,
    "int2_flicker": 0.0,
    "int2_feedback_share": 1.0,
    "int2_total_share": 1.75,
}

# points of each integrator's compression table, evenly over -clip to +clip
LEVELS = 33
for _integrator in ("int1", "int2"):
    IDEAL |= {f"{_integrator}_compression_{k}": 0.0 for k in range(LEVELS)}

# Cs, Cr and Cf a side of each integrator, as drawn
CAPACITORS = {"int1": (2e-12, 2e-12, 8e-12), "int2": (0.5e-12, 0.25e-12, 1e-12)}

NOISE = ("reference_noise", "ktc_noise", "int1_ota_noise", "int1_flicker", "int2_ota_noise", "int2_flicker")
TRACE = ("x", "int1", "int2", "y", "int1_flicker", "int2_flicker")


class ModelError(RuntimeError):
    """The model did not run, or its output is not a whole record."""


@dataclass
class Run:
    bits: np.ndarray
    trace: dict
    printed: dict


def settings(changes=None):
    """The ideal parameters with `changes` applied."""
    changes = dict(changes or {})
    unknown = sorted(set(changes) - set(IDEAL))
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    return {**IDEAL, **{name: float(value) for name, value in changes.items()}}


def finite_gain(gain_db, cs, cr, cf, parasitic=0.0):
    """Leakage and coefficients of an integrator whose OTA has a finite DC gain.

    This is the charge balance of the stray-insensitive integrator in Section
    3.1.1 of "A Fully-Settled Linear Behavior Plus Noise Model for Evaluating
    the Digital Stimuli of the Design-for-Digital-Testability Sigma-Delta
    Modulators", with `parasitic` the OTA's input capacitance."""
    gain = 10 ** (gain_db / 20)
    divisor = cf + (cf + cr + cs + parasitic) / gain
    return {"leakage": 1 - (cf + (cf + parasitic) / gain) / divisor, "input_gain": cs / divisor,
            "dac_gain": cr / divisor, "feedback_share": cf / divisor, "total_share": (cf + cr + cs) / divisor}


def ota_gain_changes(gain_db):
    """Model parameters for both integrators with OTAs of `gain_db` and the drawn capacitors."""
    changes = {}
    for name, capacitors in CAPACITORS.items():
        for key, value in finite_gain(gain_db, *capacitors).items():
            changes[f"{name}_{key}"] = value
    changes["int1_test_gain"] = changes["int1_input_gain"]
    return changes


def write_parameters(path, changes=None):
    values = settings(changes)
    Path(path).write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))


def build():
    result = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"make model failed:\n{result.stdout}{result.stderr}")


@dataclass(frozen=True)
class Step:
    """The DC input takes `dc` from cycle `start` up to cycle `stop`, as for an overload."""
    start: int
    stop: int
    dc: float


def input_at(n, dc, amplitude, frequency, step=None):
    # the testbench's own expression, in the same order, so that the two agree bit for bit
    level = step.dc if step is not None and step.start <= n < step.stop else dc
    return level + amplitude * math.sin(2.0 * math.pi * frequency * n / RATE)


def read_bits(path, cycles):
    try:
        text = Path(path).read_text().strip()
    except OSError as error:
        raise ModelError(f"no bitstream: {error}") from error
    if len(text) != cycles or set(text) - {"0", "1"}:
        raise ModelError(f"{path} holds {len(text)} characters, not {cycles} bits of 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


def read_trace(path, cycles):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the trace: {error}") from error
    if table.shape != (cycles, len(TRACE)) or not np.all(np.isfinite(table)):
        raise ModelError(f"{path} holds {table.shape} values, not {cycles} finite rows of {len(TRACE)}")
    return {name: table[:, column] for column, name in enumerate(TRACE)}


def printed_parameters(stdout):
    printed = {}
    for line in stdout.splitlines():
        if line.startswith("kaoda_model: "):
            name, value = line.split()[1:3]
            printed[name] = float(value)
    return printed


def simulate(cycles, parameter_file, folder, dc=0.0, amplitude=0.0, frequency=0.0, tdata=None, trace=False,
             binary=BINARY, step=None):
    """Run the testbench binary on a parameter file that is already written."""
    folder = Path(folder)
    bits_path = folder / "bits.txt"
    trace_path = folder / "trace.txt"
    command = [str(binary), f"+model_parameters={parameter_file}", f"+cycles={cycles}", f"+bits={bits_path}",
               f"+dc={dc!r}", f"+amplitude={amplitude!r}", f"+frequency={frequency!r}"]
    if tdata is not None:
        command.append(f"+tdata={tdata}")
    if step is not None:
        command += [f"+step_start={step.start}", f"+step_stop={step.stop}", f"+step_dc={step.dc!r}"]
    if trace:
        command.append(f"+trace={trace_path}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    except OSError as error:
        raise ModelError(f"cannot run the model binary {binary}: {error}") from error
    if result.returncode != 0:
        raise ModelError(f"the model binary exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    return Run(read_bits(bits_path, cycles), read_trace(trace_path, cycles) if trace else {},
               printed_parameters(result.stdout))


def run(cycles, changes=None, dc=0.0, amplitude=0.0, frequency=0.0, tdata=None, trace=False, binary=BINARY,
        step=None):
    """Run the model with the ideal parameters and `changes`, in a scratch folder."""
    with tempfile.TemporaryDirectory(prefix="kaoda_model_") as folder:
        parameter_file = Path(folder) / "parameters.txt"
        write_parameters(parameter_file, changes)
        return simulate(cycles, parameter_file, folder, dc, amplitude, frequency, tdata, trace, binary, step)


def python_bits(cycles, changes=None, dc=0.0, amplitude=0.0, frequency=0.0, tdata=None, step=None):
    """The model's difference equations without noise, in Python, for checking the binary."""
    p = settings(changes)
    noisy = [name for name in NOISE if p[name] != 0.0]
    if noisy:
        raise ModelError(f"the Python loop has no noise, but {', '.join(noisy)} is set")

    def limit(value, clip):
        return min(max(value, -clip), clip)

    def table(name):
        return [p[f"{name}_compression_{k}"] for k in range(LEVELS)]

    def excess(level, points, clip):
        spacing = 2.0 * clip / (LEVELS - 1)
        if level <= -clip:
            return points[0]
        if level >= clip:
            return points[-1]
        position = (level + clip) / spacing
        k = min(int(math.floor(position)), LEVELS - 2)
        return points[k] + (position - k) * (points[k + 1] - points[k])

    def settle(target, points, clip, total_share):
        spacing = 2.0 * clip / (LEVELS - 1)
        if target <= -clip + total_share * points[0]:
            return -clip
        if target >= clip + total_share * points[-1]:
            return clip
        for k in range(LEVELS - 1):
            low = (-clip + k * spacing) + total_share * points[k]
            high = (-clip + (k + 1) * spacing) + total_share * points[k + 1]
            if target <= high:
                return (-clip + k * spacing) + (target - low) / (high - low) * spacing
        return clip

    def advance(name, next_level, level):
        points = table(name)
        if any(point != 0.0 for point in points):
            return settle(next_level + p[f"{name}_feedback_share"] * excess(level, points, p[f"{name}_clip"]),
                          points, p[f"{name}_clip"], p[f"{name}_total_share"])
        return limit(next_level, p[f"{name}_clip"])

    reference = p["reference"]
    int1 = int2 = 0.0
    y = int2 + p["comp_offset"] >= 0.0
    bits = np.empty(cycles, dtype=np.uint8)
    for n in range(cycles):
        bits[n] = y
        feedback = 1.0 if y else -1.0
        if tdata is not None:
            gain = p["int1_test_gain"]
            sample = (reference if tdata[n % len(tdata)] == "1" else -reference) + p["int1_test_offset"]
        else:
            gain = p["int1_input_gain"]
            sample = input_at(n, dc, amplitude, frequency, step) + p["int1_offset"]
        int1_next = (1.0 - p["int1_leakage"]) * int1 + gain * sample - p["int1_dac_gain"] * (feedback * reference)
        int2_next = ((1.0 - p["int2_leakage"]) * int2 + p["int2_input_gain"] * (int1 + p["int2_offset"])
                     - p["int2_dac_gain"] * (feedback * reference))
        int1, int2 = advance("int1", int1_next, int1), advance("int2", int2_next, int2)
        y = int2 + p["comp_offset"] >= 0.0
    return bits


def mean(bits):
    """The mean of y read as +1 and -1."""
    return float(2 * np.mean(bits) - 1)


def tone_hz(tone_bin, cycles):
    return tone_bin * RATE / cycles


def sine_sndr(changes=None, cycles=2 ** 16, tone_bin=129, amplitude=0.5, binary=BINARY):
    """SNDR in the 4 kHz band of a coherent sine whose amplitude is a fraction of full scale.

    -6 dBFS is taken as half of full scale, 0.3 V peak."""
    frequency = tone_hz(tone_bin, cycles)
    result = run(cycles, changes, amplitude=amplitude * REFERENCE, frequency=frequency, binary=binary)
    return sndr.sndr_db(2.0 * result.bits - 1.0, RATE, BAND, frequency, cycles)


def parse_changes(items):
    changes = {}
    for item in items:
        name, equals, value = item.partition("=")
        if not equals:
            raise ModelError(f"--set {item} is not name=value")
        try:
            changes[name] = float(value)
        except ValueError as error:
            raise ModelError(f"--set {item}: {error}") from error
    return changes


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaoda.model")
    parser.add_argument("figure", choices=("sndr", "mean"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--cycles", type=int, default=None)
    parser.add_argument("--bin", type=int, default=129, help="tone bin of the sine")
    parser.add_argument("--amplitude", type=float, default=0.5, help="sine amplitude in units of full scale")
    parser.add_argument("--dc", type=float, default=0.0, help="DC input in volts")
    parser.add_argument("--tdata", default=None, help="test-mode pattern of tdata, such as 1110")
    parser.add_argument("--skip", type=int, default=16, help="cycles left out of the mean")
    parser.add_argument("--ota-gain", type=float, default=None, metavar="DB",
                        help="both OTAs' DC gain, turned into leakage and coefficients")
    options = parser.parse_args(arguments)
    try:
        changes = ota_gain_changes(options.ota_gain) if options.ota_gain is not None else {}
        changes.update(parse_changes(options.set))
        if options.figure == "sndr":
            value = sine_sndr(changes, options.cycles or 2 ** 16, options.bin, options.amplitude)
            print(f"sndr_db {value:.2f}")
        else:
            counted = options.cycles or 400
            result = run(options.skip + counted, changes, dc=options.dc, tdata=options.tdata)
            print(f"mean {mean(result.bits[options.skip:]):.6f}")
    except (ModelError, MeasureError) as error:
        print(f"kaoda.model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
