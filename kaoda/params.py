"""The model's parameters from block runs at signoff's corner, and the sndr bench: python3 -m kaoda.params sndr."""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from kaoda import int1, measure, model, sndr
from kaoda.runner import ROOT, BenchError, environment, header_lines, simulate

# DC sweep of each integrator's differential output, held by the fixture's
# servo, out past the level where the OTA stops at every supply. Beyond that
# level the servo drives the summing nodes far off and the output stands still.
SWEEP_V = 1.4
SWEEP_STEP_V = 0.02
# the OTA has stopped where its incremental gain has fallen to unity
STOP_GAIN_DB = 0.0
# an output that stops rising while the gain is still this high is a garbled sweep
GARBLED_GAIN_DB = 20.0
# differential levels at which each integrator's gain is printed: int2's and
# int1's -6 dBFS peaks and int1's test-mode peak
PRINTED_LEVELS_V = (0.3, 0.4, 0.6)

# The comparator's offset is shaped by both integrators, so 6 halvings of
# the 80 mV search (1.25 mV) are plenty for the model.
HALVINGS = 6

# The OTA's density is fitted from FIT_LOW_HZ up to the end of the noise
# run or a tenth of the loop's unity-gain frequency, whichever is lower. The
# fixture's drift term flattens below a few tens of Hz when the OTA's gain is
# low, and the loop bends the density near its bandwidth.
NOISE_HZ = (10.0, 1e6)
FIT_LOW_HZ = 300.0

# unit capacitors of each model capacitor, a side
UNITS = {"int1_cs": 8, "int1_cr": 8, "int2_cs": 2, "int2_cr": 1}

# int2's OTA offset reaches its input through Cs2 and Cr2 (doc/notes/model.rst)
INT2_OFFSET_SCALE = -(model.CAPACITORS["int2"][0] + model.CAPACITORS["int2"][1]) / model.CAPACITORS["int2"][0]

SNDR_CYCLES = 2 ** 18
SNDR_BIN = 516
SNDR_SEEDS = (1, 2, 3, 4, 5)


def fixture():
    """The int1_gain bench's circuit, with a second target for int2's servo."""
    text = (ROOT / "benches" / "int1_gain.sp").read_text()
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    lines = []
    replaced = 0
    for line in body.splitlines():
        words = line.split()
        if words and words[0] == "bdiff2":
            line = line.rstrip() + " - v(target2)"
            replaced += 1
        elif words and words[0] == "vtarget":
            line = line + "\nvtarget2 target2 0 0"
            replaced += 1
        lines.append(line)
    if replaced != 2:
        raise BenchError("benches/int1_gain.sp changed: the servo lines of int2 were not found")
    return lines


def head(title):
    return [f"* {title}", *header_lines(environment("SIGNOFF_HEADER")),
            f".include {environment('SIGNOFF_NETLIST')}"]


def write_gain_deck(folder):
    sweep = f"{-SWEEP_V:g} {SWEEP_V:g} {SWEEP_STEP_V:g}"
    # noise is read at the output, so its input source is a dummy
    source = ["vnoise noise_input 0 dc 0 ac 1", "rnoise noise_input 0 1k",
              "xunit unit 0 cap_cmim w=12.9u l=12.9u", "runit unit 0 1g", "iunit 0 unit dc 0 ac 1"]
    control = [
        ".control", "set num_threads=1",
        "noise v(u1p,u1n) vnoise dec 10 {:g} {:g}".format(*NOISE_HZ),
        "setplot noise1", "wrdata noise_int1.txt onoise_spectrum", "destroy all",
        "noise v(u2p,u2n) vnoise dec 10 {:g} {:g}".format(*NOISE_HZ),
        "setplot noise1", "wrdata noise_int2.txt onoise_spectrum", "destroy all",
        "save u1p u1n u2p u2n sum1p sum1n sum2p sum2n vcm cmc1 cmc2 xint1.vbn xint2.vbn unit",
        "op",
        "let int1_cm = (v(u1p) + v(u1n))/2 - v(vcm)",
        "let int2_cm = (v(u2p) + v(u2n))/2 - v(vcm)",
        "let int1_output = v(u1p) - v(u1n)",
        "let int2_output = v(u2p) - v(u2n)",
        "let int1_cmc = v(cmc1) - v(xint1.vbn)",
        "let int2_cmc = v(cmc2) - v(xint2.vbn)",
        "let int2_input = v(sum2p) - v(sum2n)",
        "print int1_cm int2_cm int1_output int2_output int1_cmc int2_cmc int2_input > operating_point.txt",
        "ac lin 1 1meg 1meg",
        "let unit_f = 1/(2*pi*1e6*abs(v(unit)))",
        "print unit_f > unit.txt",
        f"dc vtarget {sweep}",
        "wrdata sweep_int1.txt v(u1p,u1n) v(sum1p,sum1n)",
        "destroy",
        f"dc vtarget2 {sweep}",
        "wrdata sweep_int2.txt v(u2p,u2n) v(sum2p,sum2n)",
        "quit", ".endc", ".end"]
    deck = folder / "gain.sp"
    deck.write_text("\n".join([*head("kaoda OTA gain, swing and noise with p1 held, int2 loading int1"),
                               *fixture(), *source, *control]) + "\n")
    return deck


def write_comparator_deck(folder, halvings=HALVINGS):
    lines = (ROOT / "benches" / "comp_offset.sp").read_text().splitlines()
    changed = []
    for line in lines[1:]:
        if line.strip() == "repeat 12":
            line = line.replace("12", str(halvings))
        elif line.strip().startswith("* 12 halvings"):
            continue
        changed.append(line)
    if changed.count(f"  repeat {halvings}") != 1:
        raise BenchError("benches/comp_offset.sp changed: its search loop was not found")
    deck = folder / "comparator.sp"
    deck.write_text("\n".join([*head(lines[0]), *changed]) + "\n")
    return deck


def loop_fixture():
    """The int1_loop bench's circuit with p2 held, int2 broken and probed the same way, and the comparator as
    int2's load. In p2 the two integrators share no switch, so one pair of AC runs serves both loops."""
    text = (ROOT / "benches" / "int1_loop.sp").read_text()
    body = text.split("\n", 1)[1].split(".control", 1)[0]
    lines = []
    found = 0
    for line in body.splitlines():
        if line.startswith("xint2 ") and " u2p u2n u2p u2n " in line:
            line = line.replace(" u2p u2n u2p u2n ", " u2p u2n ota2p ota2n ")
            found += 1
        elif line.startswith("iproben "):
            line += "\n" + "\n".join(["vprobe2p u2p ota2p dc 0 ac 0", "vprobe2n u2n ota2n dc 0 ac 0",
                                      "iprobe2p 0 u2p dc 0 ac 0", "iprobe2n 0 u2n dc 0 ac 0",
                                      "rclkc phase1 clkc 50", "xcomp u2p u2n clkc y yb vdd vss kaoda_comp"])
            found += 1
        elif line.startswith(".param hold"):
            found += line.split("=")[1].strip() == "0"
        lines.append(line)
    if found != 3:
        raise BenchError("benches/int1_loop.sp changed: its int2 instance, probes or hold parameter were not found")
    return lines


LOOP_VECTORS = ["v(u1p)", "v(u1n)", "vprobep#branch", "vproben#branch",
                "v(u2p)", "v(u2n)", "vprobe2p#branch", "vprobe2n#branch"]


def write_loop_deck(folder):
    def drive(kind, level):
        return [f"alter @{kind}{side}[acmag] = {level}" for side in ("p", "n", "2p", "2n")]

    control = [".control", "set num_threads=1", "save u1p u1n u2p u2n vprobep#branch vproben#branch vprobe2p#branch vprobe2n#branch",
               "alter @vproben[acphase] = 180", "alter @vprobe2n[acphase] = 180",
               "alter @iproben[acphase] = 180", "alter @iprobe2n[acphase] = 180",
               *drive("vprobe", 1), "ac dec 20 100 10g", f"wrdata loop_voltage.txt {' '.join(LOOP_VECTORS)}",
               *drive("vprobe", 0), *drive("iprobe", 1), "ac dec 20 100 10g",
               f"wrdata loop_current.txt {' '.join(LOOP_VECTORS)}", "quit", ".endc", ".end"]
    deck = folder / "loop.sp"
    deck.write_text("\n".join([*head("kaoda int1 and int2 loop gain with p2 held (Tian probes)"),
                               *loop_fixture(), *control]) + "\n")
    return deck


def read_complex(path, count):
    """Frequency and `count` complex vectors from an ngspice wrdata file of an AC run."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if table.shape[1] != 3 * count or table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds {table.shape} values, not {count} finite complex vectors")
    return table[:, 0], [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(count)]


def tian_loop_gain(voltage_run, current_run):
    """Differential loop gain from the two runs, each (vp, vn, ip, in) at the probe."""
    v1, i1 = (voltage_run[0] - voltage_run[1]) / 2, (voltage_run[2] - voltage_run[3]) / 2
    v2, i2 = (current_run[0] - current_run[1]) / 2, (current_run[2] - current_run[3]) / 2
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def unity_crossing(frequency, loop):
    """Unity-gain frequency and phase margin in degrees, at the first fall of |loop| through 1,
    interpolated in log frequency."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] < 1:
        raise BenchError(f"the loop gain is only {magnitude[0]:.3g} at {frequency[0]:g} Hz")
    for k in range(1, len(frequency)):
        if magnitude[k - 1] >= 1 > magnitude[k]:
            fraction = math.log10(magnitude[k - 1]) / (math.log10(magnitude[k - 1]) - math.log10(magnitude[k]))
            log_frequency = math.log10(frequency[k - 1]) + fraction * math.log10(frequency[k] / frequency[k - 1])
            margin = 180 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])
            return 10 ** log_frequency, float(margin)
    raise BenchError("the loop gain never falls through 1")


def printed(text, name):
    """The last value that a log prints as `name = number`."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"the log prints no {name}")
    try:
        value = float(found[-1])
    except ValueError as error:
        raise BenchError(f"{name} is not a number: {found[-1]!r}") from error
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


def read_printed(path, names):
    text = Path(path).read_text(errors="replace")
    return {name: printed(text, name) for name in names}


# Post-processing

def incremental_gain(output, input):
    """Output level and |d output / d input| in dB at each inner point of a DC sweep, by central differences."""
    output = np.asarray(output, dtype=float)
    input = np.asarray(input, dtype=float)
    if output.shape != input.shape or output.ndim != 1 or len(output) < 5 or not np.all(np.isfinite(output + input)):
        raise BenchError("the DC sweep is too short or not finite")
    step_out = output[2:] - output[:-2]
    step_in = input[2:] - input[:-2]
    if np.any(step_in == 0) or np.any(np.diff(output) <= 0):
        raise BenchError("the DC sweep's output does not rise from point to point")
    return output[1:-1], 20 * np.log10(np.abs(step_out / step_in))


def rising_span(output, input):
    """The sweep's points around zero output over which the output still rises, with the input turned to rise
    with it and taken from its value at zero output.

    Past the level where the OTA stops, the servo drives the summing nodes far off and the output stands still,
    so those points are left out. An output that stops rising while the gain is still high is a garbled sweep."""
    output = np.asarray(output, dtype=float)
    input = np.asarray(input, dtype=float)
    if output.shape != input.shape or output.ndim != 1 or len(output) < 5 or not np.all(np.isfinite(output + input)):
        raise BenchError("the DC sweep is too short or not finite")
    center = int(np.argmin(np.abs(output)))
    if abs(output[center]) > 2 * np.max(np.abs(np.diff(output))) or not 1 <= center <= len(output) - 2:
        raise BenchError("the DC sweep does not pass through zero output")
    input = input * np.sign(input[center + 1] - input[center - 1])
    rises = (np.diff(output) > 0) & (np.diff(input) > 0)
    low, high = center, center
    while high + 1 < len(output) and rises[high]:
        high += 1
    while low > 0 and rises[low - 1]:
        low -= 1
    span = slice(low, high + 1)
    if high - low < 4:
        raise BenchError("the DC sweep's output does not rise from point to point")
    level, gain_db = incremental_gain(output[span], input[span])
    for end, stopped in ((high, high + 1 < len(output)), (low, low > 0)):
        edge_gain = gain_db[-1] if end == high else gain_db[0]
        if stopped and edge_gain > GARBLED_GAIN_DB:
            raise BenchError(f"the DC sweep's output does not rise from point to point at {output[end]:.3f} V, "
                             f"where the gain is still {edge_gain:.1f} dB")
    return output[span], input[span] - np.interp(0.0, output[span], input[span])


def gain_and_clip(output, input, stop_db=STOP_GAIN_DB):
    """DC gain at zero output, and the clip: the smaller output magnitude, of the two signs, at which the
    incremental gain has fallen to `stop_db` (interpolated between sweep points), where the OTA stops.

    A side where the gain never falls that far is clipped where its output stops rising or the sweep ends."""
    output, input = rising_span(output, input)
    level, gain_db = incremental_gain(output, input)
    center = int(np.argmin(np.abs(level)))
    dc_gain_db = float(gain_db[center])
    sides = []
    for direction in (1, -1):
        index = center
        clip = abs(output[-1 if direction == 1 else 0])
        while 0 <= index + direction < len(level):
            after = index + direction
            if gain_db[after] < stop_db:
                fraction = (gain_db[index] - stop_db) / (gain_db[index] - gain_db[after])
                clip = abs(level[index] + fraction * (level[after] - level[index]))
                break
            index = after
        sides.append(clip)
    if min(sides) < 0.1:
        raise BenchError(f"the gain has fallen to {stop_db:g} dB within {min(sides) * 1e3:.0f} mV of zero output")
    return dc_gain_db, float(min(sides))


def compression(output, input, gain_db, clip):
    """The OTA's input error beyond that of its gain at zero, h(v) = input(v) - v/A0, at the model's levels
    from -clip to +clip."""
    output, input = rising_span(output, input)
    levels = np.linspace(-clip, clip, model.LEVELS)
    if levels[0] < output[0] - 1e-9 or levels[-1] > output[-1] + 1e-9:
        raise BenchError(f"the DC sweep spans {output[0]:.3f} to {output[-1]:.3f} V, not the clip of {clip:.3f} V")
    return np.interp(levels, output, input) - levels / 10 ** (gain_db / 20)


def fit_noise(frequency, density):
    """White density and flicker coefficient (V²/Hz and V²) of a density in V²/Hz, fitted as
    white + flicker/f + drift/f² with relative errors.

    The 1/f² part is the shot noise of the input pair's gate current, which only Cf integrates in the held
    fixture. It is fitted so that it does not bend the other two, and then left out."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if (frequency.shape != density.shape or len(frequency) < 10 or not np.all(np.isfinite(density))
            or np.any(density <= 0) or np.any(frequency <= 0)):
        raise BenchError("the noise spectrum is too short or not positive")
    terms = [np.ones_like(frequency), 1 / frequency, 1 / frequency ** 2]
    kept = [0, 1, 2]
    while True:
        matrix = np.column_stack([terms[index] for index in kept]) / density[:, None]
        solution = np.linalg.lstsq(matrix, np.ones_like(frequency), rcond=None)[0]
        if np.all(solution >= 0) or kept == [0, 1]:
            break
        # drift that fits below zero is absent
        kept = [0, 1]
    values = dict(zip(kept, solution))
    white, flicker = values[0], values[1]
    if white <= 0 or flicker < 0:
        raise BenchError(f"the noise fit gives a white density of {white:.3g} and a flicker of {flicker:.3g}")
    fitted = sum(values[index] * terms[index] for index in kept)
    if np.max(np.abs(fitted / density - 1)) > 0.3:
        raise BenchError("the noise spectrum does not follow white, 1/f and 1/f² parts within 30%")
    return float(white), float(flicker)


def fit_band(frequency, unity_gain_hz):
    """The points of a noise run that the fit takes."""
    return (frequency >= FIT_LOW_HZ) & (frequency <= min(NOISE_HZ[1], unity_gain_hz / 10) * 1.001)


def sample_noise(white, unity_gain_hz):
    """Power that one sample takes from a white density behind a single-pole loop of this unity gain."""
    return white * math.pi / 2 * unity_gain_hz


def integrator_changes(name, gain_db, clip, table):
    coefficients = model.finite_gain(gain_db, *model.CAPACITORS[name])
    changes = {f"{name}_{key}": value for key, value in coefficients.items()}
    changes[f"{name}_clip"] = clip
    changes |= {f"{name}_compression_{k}": float(value) for k, value in enumerate(table)}
    return changes


FIGURES = ("ota1_gain_db", "ota2_gain_db", "int1_clip_v", "int2_clip_v", "gain_normal_error_pct",
           "gain_test_error_pct", "offset_normal_mv", "offset_test_mv", "ota2_offset_mv", "comp_offset_mv",
           "unit_capacitor_ff", "int1_ota_noise_v2", "int1_flicker_v2", "int2_ota_noise_v2", "int2_flicker_v2")


def model_changes(figures, temperature, tables):
    """The model's parameters from the block figures, and each integrator's compression table."""
    missing = [name for name in FIGURES if not math.isfinite(figures.get(name, math.nan))]
    if missing:
        raise BenchError(f"no figure for {', '.join(missing)}")
    changes = {"temperature": temperature, "ktc_noise": 1.0, "reference_noise": 0.0,
               "comp_offset": -1e-3 * figures["comp_offset_mv"]}
    for name, ota in (("int1", "ota1"), ("int2", "ota2")):
        changes |= integrator_changes(name, figures[f"{ota}_gain_db"], figures[f"{name}_clip_v"],
                                      tables[name])
    dac = changes["int1_dac_gain"]
    changes["int1_input_gain"] = dac * (1 + figures["gain_normal_error_pct"] / 100)
    changes["int1_test_gain"] = dac * (1 + figures["gain_test_error_pct"] / 100)
    changes["int1_offset"] = 1e-3 * figures["offset_normal_mv"]
    changes["int1_test_offset"] = 1e-3 * figures["offset_test_mv"]
    changes["int2_offset"] = INT2_OFFSET_SCALE * 1e-3 * figures["ota2_offset_mv"]
    for name, units in UNITS.items():
        changes[name] = units * figures["unit_capacitor_ff"] * 1e-15
    for name in ("int1", "int2"):
        changes[f"{name}_ota_noise"] = figures[f"{name}_ota_noise_v2"]
        changes[f"{name}_flicker"] = figures[f"{name}_flicker_v2"]
    return changes


# Block runs

def check_operating_point(values):
    """The servos must hold both outputs at vcm and zero.

    cmc against vbn is printed and not checked here, because an OTA whose own bias is wrong (the cascode_bias
    fault) needs another cmc, and its gain is what the model must then see."""
    for name in ("int1_cm", "int2_cm", "int1_output", "int2_output"):
        if abs(values[name]) > 0.01:
            raise BenchError(f"{name} is {values[name] * 1e3:.1f} mV in the gain fixture's operating point, "
                             "more than 10 mV")


def run_blocks(folder, halvings=HALVINGS):
    """Every block run at this corner; the figures behind the model's parameters."""
    supply = float(environment("SIGNOFF_VDD"))
    supply_digital = float(os.environ.get("SIGNOFF_VDDD", supply))
    figures, tables = {}, {}

    transient = int1.run(folder, supply, supply_digital)
    for name in ("offset_normal_mv", "offset_test_mv", "gain_normal_error_pct", "gain_test_error_pct",
                 "offset_gap_mv", "gain_gap_pct", "stalls"):
        figures[name] = transient[name]

    simulate(write_gain_deck(folder))
    point = read_printed(folder / "operating_point.txt", ("int1_cm", "int2_cm", "int1_output", "int2_output",
                                                          "int1_cmc", "int2_cmc", "int2_input"))
    check_operating_point(point)
    figures["ota2_offset_mv"] = 1e3 * point["int2_input"]
    figures["int1_cmc_mv"] = 1e3 * point["int1_cmc"]
    figures["int2_cmc_mv"] = 1e3 * point["int2_cmc"]
    figures["unit_capacitor_ff"] = 1e15 * read_printed(folder / "unit.txt", ("unit_f",))["unit_f"]
    for name, ota in (("int1", "ota1"), ("int2", "ota2")):
        sweep, (output, input) = measure.read_wrdata(folder / f"sweep_{name}.txt", 2)
        expected = int(round(2 * SWEEP_V / SWEEP_STEP_V)) + 1
        if len(sweep) != expected:
            raise BenchError(f"the DC sweep of {name} holds {len(sweep)} points, not {expected}")
        figures[f"{ota}_gain_db"], figures[f"{name}_clip_v"] = gain_and_clip(output, input)
        tables[name] = compression(output, input, figures[f"{ota}_gain_db"], figures[f"{name}_clip_v"])
        level, gain_db = incremental_gain(*rising_span(output, input))
        for differential in PRINTED_LEVELS_V:
            figures[f"{name}_gain_{differential * 1e3:.0f}mv_db"] = float(np.min(np.interp(
                [-differential, differential], level, gain_db)))

    comparator_log = simulate(write_comparator_deck(folder, halvings))
    figures["comp_offset_mv"] = printed(comparator_log, "offset_mv")

    simulate(write_loop_deck(folder))
    frequency, voltage_run = read_complex(folder / "loop_voltage.txt", len(LOOP_VECTORS))
    current_frequency, current_run = read_complex(folder / "loop_current.txt", len(LOOP_VECTORS))
    if not np.array_equal(frequency, current_frequency):
        raise BenchError("the two AC runs of the loop deck have different frequencies")
    for name, first in (("int1", 0), ("int2", 4)):
        loop = tian_loop_gain(voltage_run[first:first + 4], current_run[first:first + 4])
        unity, margin = unity_crossing(frequency, loop)
        figures[f"{name}_unity_gain_mhz"] = 1e-6 * unity
        figures[f"{name}_phase_margin_deg"] = margin
        frequency_noise, (density,) = measure.read_wrdata(folder / f"noise_{name}.txt", 1)
        band = fit_band(frequency_noise, unity)
        white, flicker = fit_noise(frequency_noise[band], density[band] ** 2)
        figures[f"{name}_white_nv"] = 1e9 * math.sqrt(white)
        figures[f"{name}_flicker_v2"] = flicker
        figures[f"{name}_ota_noise_v2"] = sample_noise(white, unity)
    return figures, tables


def extract(folder: Path, halvings=HALVINGS) -> tuple[dict, dict]:
    """Returns (changes, figures) at signoff's corner and mismatch sample, from decks written into `folder`.

    `changes` maps kaoda.model parameter names to values, ready for kaoda.model.write_parameters.
    `figures` holds the block figures behind them, by name: kaoda.int1's offset_normal_mv, offset_test_mv,
    gain_normal_error_pct, gain_test_error_pct, offset_gap_mv and gain_gap_pct, comp_offset_mv,
    ota1_gain_db, ota2_gain_db, the clips where each OTA stops, each integrator's gain at the levels of
    PRINTED_LEVELS_V, the noise figures and cpu_s. The comparator's search takes `halvings` of its 80 mV
    range."""
    folder = Path(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures, tables = run_blocks(folder, halvings)
    changes = model_changes(figures, float(environment("SIGNOFF_TEMP")), tables)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return changes, figures


# sndr bench

def tone_sndr(changes, folder, name):
    """SNDR of the model's -6 dBFS tone with these parameters, written to folder/name."""
    parameters = folder / name
    model.write_parameters(parameters, changes)
    frequency = model.tone_hz(SNDR_BIN, SNDR_CYCLES)
    result = model.simulate(SNDR_CYCLES, parameters, folder, amplitude=0.5 * model.REFERENCE, frequency=frequency)
    used = model.settings(changes)
    differing = [name for name, value in used.items()
                 if not math.isclose(result.printed.get(name, math.nan), value, rel_tol=1e-12, abs_tol=1e-30)]
    if differing:
        raise BenchError(f"the model did not take {', '.join(differing)}")
    return sndr.sndr_db(2.0 * result.bits - 1.0, model.RATE, model.BAND, frequency, SNDR_CYCLES)


def sndr_bench():
    """The row's figure is the lowest SNDR over SNDR_SEEDS, because one record scatters by a few tenths of a dB
    and a verdict must not rest on one seed."""
    folder = Path(environment("SIGNOFF_DIR"))
    changes, figures = extract(folder)
    values = {seed: tone_sndr(changes | {"seed": seed}, folder, f"model_parameters_seed{seed}.txt")
              for seed in SNDR_SEEDS}
    for name, number in {**model.settings(changes), **figures}.items():
        if name != "seed" and "_compression_" not in name:
            print(f"{name} = {number:.6g}")
    for seed, value in values.items():
        print(f"sndr_seed{seed}_db = {value:.2f}")
    print(f"sndr_seeds_max_db = {max(values.values()):.2f}")
    print(f"sndr_db = {min(values.values()):.2f}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments != ["sndr"]:
        print("usage: python3 -m kaoda.params sndr", file=sys.stderr)
        return 2
    try:
        sndr_bench()
    except (BenchError, measure.MeasureError, model.ModelError, OSError) as error:
        print("failed: " + str(error).replace("=", " is "))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
