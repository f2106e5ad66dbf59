"""Whole-modulator command benches, run by signoff: python3 -m kaoda.bench mean400|sine|supply|waveform|overload."""

import math
import os
import re
import resource
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from kaoda import measure, model, params
from kaoda.fixture import P2_DELAY_NS, PERIOD_NS, fixture_sources, p2_fall_ns, stepped
from kaoda.runner import ROOT, BenchError, Stalled, environment, header_lines, simulate

trapezoid = getattr(np, "trapezoid", None) or np.trapz

FULL_SCALE = 0.6

SETTLE_CYCLES = 16
SUPPLY_CYCLES = (29, 61)
WAVEFORM_CYCLES = 30
SINE_HZ = 4e3
SINE_CYCLES = 256
STIMULI = {"plus": 0.15, "minus": -0.15}

# 1.5 times full scale for OVERLOAD_CYCLES after the settling cycles, then
# +0.15 V again; the record runs on for RECOVERY_CYCLES, and recovery is read
# from a running mean of y over RECOVERY_WINDOW cycles
OVERLOAD_V = 0.9
OVERLOAD_CYCLES = 40
RECOVERY_CYCLES = 160
RECOVERY_WINDOW = 32
INPUT_LEAD_NS = 300.0

# half-scale test pattern, mean +1/2, launched on the rise of p2 as the logic does
TEST_PATTERN = (1, 1, 1, 0)

# Segments are cut after p1d has fallen and before p2 rises. Each one
# starts from the node voltages at the end of the one before, so a stall
# costs one segment, not the run.
CUT_NS = 488.0
SEGMENT_CYCLES = 40

# The first segment holds the supply ramp and the bias start-up, which at
# ss_1v08_m40 creeps on for about 2 us after the ramp and stalled every step
# of 31 to 50 ns; it ends after six cycles and takes at most 5 ns a step.
POWERUP_CYCLES = 6
POWERUP_MAX_STEP_NS = 5.0


@dataclass(frozen=True)
class Tolerance:
    """Step control of the long transients.

    The step is held to tens of ps across each window (ns into the cycle):
    from the fall of p2 until y has settled, across the rise of p2, where
    the comparator resets, and across the rise of p1, where every switch of
    both integrators turns. A larger step there decides the latch by
    numerics (doc/notes/modulator.rst). With `limiter_ns` set, two
    breakpoints open each window and sine bursts of that period, times the
    window's `scale`, hold the step through it (`step_limiter`). Without it,
    breakpoints every `spacing_ns` times `scale` run across the window. Each
    attempt at a segment takes another output step and shifts the windows,
    so that a failed segment is run again on other time points, and the
    last attempt also drops the long runs' tolerances for the
    configuration's own (`last_options`).
    """

    options: str
    steps_ns: tuple
    shifts_ns: tuple
    spacing_ns: float
    last_options: str = ""
    windows: tuple = ((967.0, 969.4, 1), (490.8, 492.8, 1), (2.0, 5.0, 2.5))
    limiter_ns: float = 0.0

    def attempts(self):
        count = len(self.steps_ns)
        return [(step, shift, self.options if number < count else self.last_options)
                for number, (step, shift) in enumerate(zip(self.steps_ns, self.shifts_ns), 1)]


# The configuration's reltol of 1e-4 costs about twice the CPU of 1e-3.
# normal holds the step to about 36 ps across the fall of p2, because 50 ps
# there stalled twice in one mean400 run at ff_1v32_125.
# tight is the configuration's own tolerance with breakpoints every 50 ps
# across the windows and a smaller step, run once to show that the figures
# hold. KLU spends about 5% less CPU than Sparse on the same time points.
TOLERANCES = {
    "normal": Tolerance("reltol=1e-3 chgtol=1e-13 vntol=5e-5 abstol=1e-11 klu",
                        (50.0, 43.0, 37.0, 31.0), (0.0, 0.025, 0.05, 0.075), 0.1,
                        windows=((967.0, 969.4, 0.7), (490.8, 492.8, 1), (2.0, 5.0, 2.5)), limiter_ns=0.23),
    "tight": Tolerance("", (20.0, 17.0, 14.0, 11.0), (0.0, 0.0125, 0.025, 0.0375), 0.05),
}

# decision check
DECISION_MARGIN_V = 5e-3
U2_BEFORE_FALL_NS = 0.5
HOLD_AFTER_FALL_NS = 30.0
CHECK_FROM_CYCLE = 8


class Rejected(BenchError):
    """The segment ran to its end, but a decision in it failed its check; `count` says how many failed."""

    def __init__(self, message, count=1):
        super().__init__(message)
        self.count = count


@dataclass
class Run:
    kind: str
    stimulus: str
    cycles: int
    supply: float
    supply_digital: float
    tolerance: Tolerance

    def stop_ns(self):
        return self.cycles * PERIOD_NS

    def segments(self):
        """(start, end) of each segment in ns; the first one holds the power-up."""
        cuts = [0.0]
        cycle = min(POWERUP_CYCLES, self.cycles)
        while cycle * PERIOD_NS + CUT_NS < self.stop_ns() - PERIOD_NS / 2:
            cuts.append(cycle * PERIOD_NS + CUT_NS)
            cycle += SEGMENT_CYCLES
        cuts.append(self.stop_ns())
        return list(zip(cuts[:-1], cuts[1:]))


def tdata_source(bits, level, start_ns=0.0, stop_ns=None):
    """PWL for tdata launched on each rising edge of p2, as the logic does."""
    text = stepped([bit * level for bit in bits], PERIOD_NS - P2_DELAY_NS, start_ns, stop_ns)
    return f"vtdata tdata_source 0 {text}\nrtdata tdata_source tdata 50"


def overload_levels(cycles):
    """The differential input of each cycle of the overload bench."""
    return [OVERLOAD_V if SETTLE_CYCLES <= cycle < SETTLE_CYCLES + OVERLOAD_CYCLES else STIMULI["plus"]
            for cycle in range(cycles)]


def stimulus_lines(run, start_ns, stop_ns):
    inputs = ["rinp inp_source inp 1k", "rinn inn_source inn 1k"]
    if run.stimulus == "sine":
        # -6 dBFS: 0.3 V peak differential
        phase = (360.0 * SINE_HZ * start_ns * 1e-9) % 360.0
        return [f"vinp inp_source 0 sin({run.supply / 2:g} 0.15 {SINE_HZ:g} 0 0 {phase:.6f})",
                f"vinn inn_source 0 sin({run.supply / 2:g} -0.15 {SINE_HZ:g} 0 0 {phase:.6f})",
                *inputs, "vtest test 0 0", "vtdata tdata 0 0"]
    if run.stimulus in STIMULI:
        half = STIMULI[run.stimulus] / 2
        return [f"vinp inp_source 0 {run.supply / 2 + half:g}", f"vinn inn_source 0 {run.supply / 2 - half:g}",
                *inputs, "vtest test 0 0", "vtdata tdata 0 0"]
    if run.stimulus == "overload":
        # the input moves in p2, before the cycle whose p1 samples it
        levels = overload_levels(run.cycles)
        return [f"vinp inp_source 0 {stepped([run.supply / 2 + level / 2 for level in levels], INPUT_LEAD_NS, start_ns, stop_ns)}",
                f"vinn inn_source 0 {stepped([run.supply / 2 - level / 2 for level in levels], INPUT_LEAD_NS, start_ns, stop_ns)}",
                *inputs, "vtest test 0 0", "vtdata tdata 0 0"]
    if run.stimulus == "test":
        bits = [TEST_PATTERN[cycle % len(TEST_PATTERN)] for cycle in range(run.cycles)]
        return [f"vinp inp_source 0 {run.supply / 2:g}", f"vinn inn_source 0 {run.supply / 2:g}", *inputs,
                f"vtest test_source 0 {run.supply_digital:g}", "rtest test_source test 50",
                tdata_source(bits, run.supply_digital, start_ns, stop_ns)]
    raise BenchError(f"unknown stimulus {run.stimulus!r}")


def window_starts(tolerance, start_ns, stop_ns, shift_ns):
    """(start in the segment, first, last, scale) of every window that the segment reaches."""
    found = []
    for cycle in range(int(start_ns // PERIOD_NS), int(stop_ns // PERIOD_NS) + 1):
        for first, last, scale in tolerance.windows:
            found.append((cycle * PERIOD_NS + first + shift_ns - start_ns, first, last, scale))
    return found


def breakpoints(tolerance, start_ns, stop_ns, shift_ns):
    """A PWL source whose corners force time points across every decision and reset in the segment."""
    times = []
    for when, first, last, scale in window_starts(tolerance, start_ns, stop_ns, shift_ns):
        spacing = scale * tolerance.spacing_ns
        count = 1 if tolerance.limiter_ns else int(round((last - first) / spacing))
        times += [when + index * spacing for index in range(count + 1)]
    times = sorted({round(when, 4) for when in times if 0 < when < stop_ns - start_ns})
    if not times:
        return []
    text = " ".join(f"{when:.4f}n {(index % 2) * 1e-3:g}" for index, when in enumerate(times))
    return [f"vbreak breakpoints 0 pwl(0 0 {text})", "rbreak breakpoints 0 1meg"]


def step_limiter(tolerance, start_ns, shift_ns):
    """Sine bursts across each window on two dummy capacitors.

    ngspice bounds the step by the truncation error of every charge, so a
    burst holds the step through the window without the restart at a tenth
    of the spacing that follows every breakpoint. On a 10 V offset the bound
    of one burst depends on its phase only through the third derivative, and
    the second burst, a quarter period later, covers the first one's slack,
    which keeps the step within about 15% of its mean and avoids most
    rejected time points. Each burst is a whole number of half periods, so
    it starts and ends at the offset."""
    if not tolerance.limiter_ns:
        return []
    phase = f"(time+{start_ns:.4f}e-9-{PERIOD_NS}e-9*floor((time+{start_ns:.4f}e-9)/{PERIOD_NS}e-9))"
    lines = []
    for index, delay in enumerate((0.0, 0.25)):
        bursts = []
        for first, last, scale in tolerance.windows:
            period = tolerance.limiter_ns * scale
            halves = max(1, round(2 * (last - first) / period))
            begin = first + shift_ns + delay * period
            end = begin + halves * period / 2
            bursts.append(f"u({phase}-{begin:.4f}e-9)*u({end:.4f}e-9-{phase})"
                          f"*sin({2 * math.pi / period:.8g}e9*({phase}-{begin:.4f}e-9))")
        # the nodes are not called limit, which ngspice reads as its function
        lines += [f"bstep{index} step_window{index} 0 v=10+{'+'.join(bursts)}",
                  f"cstep{index} step_window{index} 0 1p"]
    return lines


def check_vectors(run):
    vectors = ["v(y)", "v(xdut.u2p)", "v(xdut.u2n)", "v(ready)"]
    if run.kind == "supply":
        vectors.append("i(vsupply)")
    if run.kind == "waveform":
        vectors += ["v(xdut.u1p)", "v(xdut.u1n)", "v(xdut.vcmi)", "v(vdd)", "v(p1)", "v(p2)"]
    return vectors


def write_deck(folder, run, index, start_ns, stop_ns, attempt, nodes, initial):
    step_ns, shift_ns, tolerance_options = attempt
    length_ns = stop_ns - start_ns
    vectors = check_vectors(run)
    saved = sorted(set(nodes) | {vector for vector in vectors if vector.startswith("v(")})
    limit = f" 0 {POWERUP_MAX_STEP_NS:g}n" if index == 0 else ""
    control = ["set num_threads=1",
               f"save {' '.join(saved)} {' '.join(vector for vector in vectors if vector.startswith('i('))}",
               f"tran {step_ns:g}n {length_ns:.4f}n{limit}{' uic' if initial is None else ''}",
               f"wrdata check.txt {' '.join(vectors)}",
               "let last = length(time) - 1",
               f"print {' '.join(f'{node}[last]' for node in nodes)} > final.txt",
               "quit"]
    # noinit keeps the initial solution of every later segment out of its log
    options = f".option noinit {tolerance_options}"
    lines = [f"* kaoda {run.kind} {run.stimulus}, segment {index} from {start_ns:.2f} ns",
             *header_lines(environment("SIGNOFF_HEADER")),
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'benches' / 'mod_fixture.inc'}",
             options,
             *fixture_sources(start_ns, run.supply, run.supply_digital),
             *stimulus_lines(run, start_ns, stop_ns),
             *breakpoints(run.tolerance, start_ns, stop_ns, shift_ns),
             *step_limiter(run.tolerance, start_ns, shift_ns),
             *[f".ic {node}={value:.10g}" for node, value in (initial or {}).items()],
             ".control", *control, ".endc", ".end"]
    deck = folder / f"segment{index}.sp"
    deck.write_text("\n".join(line for line in lines if line) + "\n")
    return deck


def node_names(folder, run):
    """Every node voltage of the circuit that .ic can name, from a run of one time point."""
    deck = folder / "nodes.sp"
    lines = [f"* kaoda {run.kind} node list", *header_lines(environment("SIGNOFF_HEADER")),
             f".include {environment('SIGNOFF_NETLIST')}",
             f".include {ROOT / 'benches' / 'mod_fixture.inc'}",
             *fixture_sources(0.0, run.supply, run.supply_digital),
             *stimulus_lines(run, 0.0, PERIOD_NS),
             ".control", "set num_threads=1", "set filetype=ascii", "tran 0.1n 0.2n uic", "write nodes.raw", "quit", ".endc", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    simulate(deck)
    text = (folder / "nodes.raw").read_text(errors="replace")
    match = re.search(r"^Variables:\n(.*?)^Values:", text, re.M | re.S)
    if not match:
        raise BenchError("the node list run wrote no variables")
    nodes = [fields[1] for fields in (line.split() for line in match[1].splitlines())
             if len(fields) == 3 and fields[2] == "voltage" and "#" not in fields[1]]
    if "v(y)" not in nodes or "v(xdut.u2p)" not in nodes:
        raise BenchError("the node list lacks y or u2")
    return nodes


def final_values(folder, supply):
    values = {}
    for line in (folder / "final.txt").read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(v\(\S+\))\[last\]\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"unparsed line in final.txt: {line!r}")
        value = float(match[2])
        if not math.isfinite(value) or not -0.5 < value < supply + 0.5:
            raise BenchError(f"{match[1]} ends the segment at {value}, outside the rails")
        values[match[1]] = value
    return values


@dataclass
class Record:
    time: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    stalls: list = field(default_factory=list)
    rejected: list = field(default_factory=list)
    discarded_decisions: int = 0
    cpu_s: float = 0.0
    points: int = 0

    def append(self, path, start_ns, count):
        time, columns = measure.read_wrdata(path, count)
        keep = slice(1, None) if self.time else slice(None)
        self.time.append(time[keep] + start_ns * 1e-9)
        self.columns.append(np.column_stack(columns)[keep])
        self.points += len(time) - 1

    def arrays(self):
        return np.concatenate(self.time), np.concatenate(self.columns).T


def check_segment(path, start_ns, run):
    """The decision check on the decisions that fall inside one segment, as far as the segment reaches."""
    time, columns = measure.read_wrdata(path, len(check_vectors(run)))
    time = time + start_ns * 1e-9
    cycles = np.arange(CHECK_FROM_CYCLE, run.cycles - 1)
    falls = (cycles * PERIOD_NS + p2_fall_ns()) * 1e-9
    inside = (falls - U2_BEFORE_FALL_NS * 1e-9 >= time[0]) & (falls + HOLD_AFTER_FALL_NS * 1e-9 <= time[-1])
    if not inside.any():
        return
    if falls[0] < time[0]:
        # the decision before the cut must hold until the segment's first fall
        head = time <= falls[inside][0]
        levels = columns[0][head]
        if measure.held_level(levels, run.supply) is None:
            raise Rejected(f"y does not hold its level from the segment's start at {time[0]:.6g} s "
                           f"(it spans {levels.min():.3f} to {levels.max():.3f} V)")
    try:
        measure.checked_decisions(time, columns[0], columns[1] - columns[2], falls[inside],
                                  U2_BEFORE_FALL_NS * 1e-9, HOLD_AFTER_FALL_NS * 1e-9, measure.PERIOD,
                                  run.supply, DECISION_MARGIN_V, end=time[-1])
    except measure.MeasureError as error:
        raise Rejected(str(error), getattr(error, "count", 1)) from error


def simulate_segments(folder, run):
    """Run every segment in turn.

    A segment that stalls, or whose decisions fail their check, is run again
    from the same state with the next step; the log of each such attempt is
    kept as segmentN.attemptM.log, and the count is printed."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    nodes = node_names(folder, run)
    record = Record()
    initial = None
    for index, (start_ns, stop_ns) in enumerate(run.segments()):
        for number, attempt in enumerate(run.tolerance.attempts(), 1):
            deck = write_deck(folder, run, index, start_ns, stop_ns, attempt, nodes, initial)
            try:
                simulate(deck)
                check_segment(folder / "check.txt", start_ns, run)
                break
            except (Stalled, Rejected) as failure:
                last_failure = str(failure)
                kept = f"segment{index}.attempt{number}"
                if isinstance(failure, Stalled):
                    record.stalls.append(f"segment {index}, attempt {number}: ngspice stopped short ({kept}.log)")
                    print("stall: " + record.stalls[-1].replace("=", " is "), flush=True)
                else:
                    record.rejected.append(f"segment {index}, attempt {number}: {failure} ({kept}.log)")
                    record.discarded_decisions += failure.count
                    print("rejected: " + record.rejected[-1].replace("=", " is "), flush=True)
                for suffix in (".sp", ".log"):
                    if deck.with_suffix(suffix).exists():
                        deck.with_suffix(suffix).rename(folder / f"{kept}{suffix}")
        else:
            raise BenchError(f"segment {index} failed at every step: {last_failure}")
        record.append(folder / "check.txt", start_ns, len(check_vectors(run)))
        (folder / "check.txt").rename(folder / f"check{index}.txt")
        initial = final_values(folder, run.supply)
    record.cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return record


def decisions(time, y, u2, run):
    """Each checked decision of the comparator, from CHECK_FROM_CYCLE to the last whole cycle."""
    last = run.cycles - 2
    cycles = np.arange(CHECK_FROM_CYCLE, last + 1)
    fall = (cycles * PERIOD_NS + p2_fall_ns()) * 1e-9
    return measure.checked_decisions(time, y, u2, fall, U2_BEFORE_FALL_NS * 1e-9, HOLD_AFTER_FALL_NS * 1e-9,
                                     measure.PERIOD, run.supply, DECISION_MARGIN_V), cycles


def supply_current(time, current, ready, supply):
    start, end = (cycle * measure.PERIOD for cycle in SUPPLY_CYCLES)
    if measure.sample_bits(time, ready, [start], supply)[0] != 1:
        raise BenchError("ready is low when the current window starts")
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    value = -trapezoid(np.interp(grid, time, current), grid) / (end - start) * 1e6
    if not 0 < value < 1e4:
        raise BenchError(f"supply current of {value} uA is not a plausible reading")
    return float(value)


def ideal_mean(stimulus):
    if stimulus == "test":
        return sum(2 * bit - 1 for bit in TEST_PATTERN) / len(TEST_PATTERN)
    return STIMULI[stimulus] / FULL_SCALE


def model_agreement(folder, run, mean):
    """The model's mean over the same counted cycles, with its parameters from this corner's block runs."""
    (folder / "parameters").mkdir(exist_ok=True)
    changes, _ = params.extract(folder / "parameters")
    if run.stimulus == "test":
        result = model.run(run.cycles, changes, tdata="".join(str(bit) for bit in TEST_PATTERN))
    else:
        result = model.run(run.cycles, changes, dc=STIMULI[run.stimulus])
    model_mean = model.mean(result.bits[SETTLE_CYCLES:run.cycles - 1])
    return {"model_mean": model_mean, "model_gap_pct": 100 * abs(model_mean - mean)}


def model_recovery(folder, run):
    """The model's recovery from the same overload, with its parameters from this corner's block runs."""
    (folder / "parameters").mkdir(exist_ok=True)
    changes, _ = params.extract(folder / "parameters")
    step = model.Step(SETTLE_CYCLES, SETTLE_CYCLES + OVERLOAD_CYCLES, OVERLOAD_V)
    result = model.run(run.cycles + 1, changes, dc=STIMULI["plus"], step=step, trace=True)
    # bits[n] is the decision that ends cycle n - 1, as the transistors' decisions are counted
    return {"model_recovery_cycles": measure.recovery_cycles(result.bits[1:], step.stop, ideal_mean("plus"),
                                                            RECOVERY_WINDOW),
            "model_int1_peak_v": float(np.max(np.abs(result.trace["int1"]))),
            "model_int2_peak_v": float(np.max(np.abs(result.trace["int2"])))}


def configure_run(kind, supply, supply_digital, tolerance=TOLERANCES["normal"]):
    if kind == "mean400":
        stimulus, cycles = environment("SIGNOFF_STIMULUS"), SETTLE_CYCLES + 400 + 1
    elif kind == "sine":
        stimulus, cycles = "sine", SETTLE_CYCLES + SINE_CYCLES + 1
    elif kind == "supply":
        stimulus, cycles = "plus", SUPPLY_CYCLES[1] + 1
    elif kind == "waveform":
        stimulus, cycles = "plus", WAVEFORM_CYCLES
    elif kind == "overload":
        stimulus, cycles = "overload", SETTLE_CYCLES + OVERLOAD_CYCLES + RECOVERY_CYCLES + 1
    else:
        raise BenchError(f"unknown bench {kind!r}")
    return Run(kind, stimulus, cycles, supply, supply_digital, tolerance)


def configure(kind):
    tolerance = TOLERANCES.get(os.environ.get("KAODA_TOLERANCE", "normal"))
    if tolerance is None:
        raise BenchError(f"unknown KAODA_TOLERANCE {os.environ['KAODA_TOLERANCE']!r}")
    supply = float(environment("SIGNOFF_VDD"))
    return configure_run(kind, supply, float(os.environ.get("SIGNOFF_VDDD", supply)), tolerance)


def run_bench(kind):
    folder = Path(environment("SIGNOFF_DIR"))
    run = configure(kind)
    started = clock.time()
    record = simulate_segments(folder, run)
    time, columns = record.arrays()
    y, u2p, u2n, ready = columns[:4]
    (bits, checked), cycles = decisions(time, y, u2p - u2n, run)
    # every kept decision passed its check; what failed lies in the attempts that were run again
    figures = {"decisions_checked": checked, "discarded_wrong_decisions": record.discarded_decisions,
               "stalls": len(record.stalls), "rejected_segments": len(record.rejected),
               "segments": len(run.segments()), "cpu_s": record.cpu_s,
               "cpu_s_per_cycle": record.cpu_s / run.cycles, "points_per_cycle": record.points / run.cycles,
               "wall_s": clock.time() - started}
    if kind == "supply":
        figures["idd_ua"] = supply_current(time, columns[4], ready, run.supply)
    elif kind in ("mean400", "sine"):
        if measure.sample_bits(time, ready, [SETTLE_CYCLES * measure.PERIOD], run.supply)[0] != 1:
            raise BenchError("ready is low when counting starts")
        counted = bits[(cycles >= SETTLE_CYCLES) & (cycles < run.cycles - 1)]
        if kind == "mean400":
            mean = measure.bitstream_mean(counted)
            figures |= {"mean": mean, "error_pct": 100 * abs(mean - ideal_mean(run.stimulus))}
            figures |= model_agreement(folder, run, mean)
        else:
            amplitude, _ = measure.sine_fit(counted, SINE_HZ * measure.PERIOD)
            figures |= {"amplitude": amplitude, "amplitude_error_pct": 100 * abs(amplitude - 0.5)}
    elif kind == "overload":
        if measure.sample_bits(time, ready, [SETTLE_CYCLES * measure.PERIOD], run.supply)[0] != 1:
            raise BenchError("ready is low when the overload starts")
        step = SETTLE_CYCLES + OVERLOAD_CYCLES - cycles[0]
        figures["recovery_cycles"] = measure.recovery_cycles(bits, step, ideal_mean("plus"), RECOVERY_WINDOW)
        figures["u2_peak_v"] = float(np.max(np.abs(u2p - u2n)[time > SETTLE_CYCLES * measure.PERIOD]))
        figures |= model_recovery(folder, run)
    else:
        np.savetxt(folder / "waveform.txt", np.column_stack([time, *columns]), fmt="%.10e",
                   header="time " + " ".join(check_vectors(run)))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m kaoda.bench mean400|sine|supply|waveform|overload", file=sys.stderr)
        return 2
    try:
        run_bench(arguments[0])
    except (BenchError, measure.MeasureError, model.ModelError, OSError) as error:
        # an '=' would read as a figure
        print("failed: " + str(error).replace("=", " is "))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
