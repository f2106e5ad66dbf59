import re

import numpy as np
import pytest

from kaoda import bench, fixture, measure

PERIOD_NS = measure.PERIOD * 1e9


def pwl_points(text):
    body = re.search(r"pwl\((.*?)\)", text)[1].split()
    return [(float(time.rstrip("n")), float(level)) for time, level in zip(body[::2], body[1::2])]


def level_at(points, time):
    previous = points[0]
    for point in points:
        if point[0] > time:
            break
        previous = point
    return previous[1]


def pulse_level(line, time):
    """Level of an ngspice pulse source at a time in ns, from its text."""
    fields = re.search(r"pulse\((.*)\)", line)[1].split()
    low, high = float(fields[0]), float(fields[1])
    delay, rise, fall, width, period = (float(field[:-1]) for field in fields[2:])
    if time < delay:
        return low
    phase = (time - delay) % period
    if phase < rise:
        return low + (high - low) * phase / rise
    if phase < rise + width:
        return high
    if phase < rise + width + fall:
        return high - (high - low) * (phase - rise - width) / fall
    return low


def make_run(kind="mean400", stimulus="plus", cycles=bench.SETTLE_CYCLES + 401):
    return bench.Run(kind, stimulus, cycles, 1.2, 1.2, bench.TOLERANCES["normal"])


def test_tdata_is_stable_and_right_in_every_p1():
    bits = [1, 1, 1, 0, 0, 1, 0, 1, 1, 0]
    points = pwl_points(bench.tdata_source(bits, 1.2))
    for cycle, bit in enumerate(bits):
        for offset in (2.0, 240.0, 482.0):
            assert level_at(points, cycle * PERIOD_NS + offset) == pytest.approx(bit * 1.2)
    # every edge is launched with p2 high, never in p1
    for time, _ in points[1:]:
        assert 490.0 <= time % PERIOD_NS <= 493.0


def test_tdata_of_a_later_segment_matches_the_whole_run():
    bits = [bench.TEST_PATTERN[cycle % 4] for cycle in range(60)]
    whole = pwl_points(bench.tdata_source(bits, 1.2))
    start = 17 * PERIOD_NS + bench.CUT_NS
    segment = pwl_points(bench.tdata_source(bits, 1.2, start, 40 * PERIOD_NS))
    for time in np.arange(0.0, 40 * PERIOD_NS, 37.0):
        assert level_at(segment, time) == pytest.approx(level_at(whole, start + time))


def test_shifted_clocks_match_the_whole_run():
    start = 57 * PERIOD_NS + bench.CUT_NS
    whole = fixture.fixture_sources(0.0, 1.2, 1.2)
    later = fixture.fixture_sources(start, 1.2, 1.2)
    for name in ("vp1", "vp2"):
        first = next(line for line in whole if line.startswith(name + " "))
        shifted = next(line for line in later if line.startswith(name + " "))
        for time in np.arange(0.0, 3 * PERIOD_NS, 0.7):
            assert pulse_level(shifted, time) == pytest.approx(pulse_level(first, start + time), abs=1e-6)
    # the cut lies in the gap, with both phases low
    assert pulse_level(first, start) == 0 and pulse_level(next(line for line in whole if line.startswith("vp2 ")), start) == 0


def test_later_segments_see_the_settled_supply():
    assert "pwl" in " ".join(fixture.fixture_sources(0.0, 1.2, 1.2))
    assert "pwl" not in " ".join(fixture.fixture_sources(20 * PERIOD_NS, 1.2, 1.2))
    with pytest.raises(bench.BenchError):
        fixture.fixture_sources(500.0, 1.2, 1.2)


def test_segments_cover_the_run_and_cut_in_the_gap():
    run = make_run()
    segments = run.segments()
    assert segments[0][0] == 0 and segments[-1][1] == pytest.approx(run.stop_ns())
    for (_, end), (start, _) in zip(segments, segments[1:]):
        assert end == start
        assert start % PERIOD_NS == pytest.approx(bench.CUT_NS)
    lengths = [end - start for start, end in segments[1:-1]]
    assert all(length == pytest.approx(bench.SEGMENT_CYCLES * PERIOD_NS) for length in lengths)


@pytest.mark.parametrize("name", ["normal", "tight"])
def test_breakpoints_lie_in_the_windows(name):
    tolerance = bench.TOLERANCES[name]
    start = 16 * PERIOD_NS + bench.CUT_NS
    lines = bench.breakpoints(tolerance, start, start + 3 * PERIOD_NS, 0.05)
    times = [time for time, _ in pwl_points(lines[0])[1:]]
    assert times == sorted(times)
    phases = [(time + start) % PERIOD_NS for time in times]
    assert all(any(first + 0.05 - 1e-6 <= phase <= last + 0.05 + 1e-6 for first, last, _ in tolerance.windows)
               for phase in phases)
    if tolerance.limiter_ns:
        per_cycle = 2 * len(tolerance.windows)
    else:
        per_cycle = sum(round((last - first) / (scale * tolerance.spacing_ns)) + 1
                        for first, last, scale in tolerance.windows)
    assert len(times) == 3 * per_cycle


def test_step_limiter_bursts_only_inside_the_windows():
    tolerance = bench.TOLERANCES["normal"]
    start, shift = 16 * PERIOD_NS + bench.CUT_NS, 0.05
    lines = bench.step_limiter(tolerance, start, shift)
    sources = [line for line in lines if line.startswith("b")]
    assert len(sources) == 2
    names = {"u": lambda value: float(value > 0), "floor": np.floor, "sin": np.sin}
    for delay, source in zip((0.0, 0.25), sources):
        expression = source.split("v=", 1)[1]
        level = lambda time_ns: eval(expression, names | {"time": time_ns * 1e-9})  # noqa: E731
        for time_ns in np.arange(0.0, 2 * PERIOD_NS, 0.05):
            phase = (time_ns + start) % PERIOD_NS
            if not any(first + shift <= phase <= last + shift + scale * tolerance.limiter_ns
                       for first, last, scale in tolerance.windows):
                assert level(time_ns) == 10
        for first, last, scale in tolerance.windows:
            # at the offset where it opens, a full swing inside
            begin = first + shift + delay * scale * tolerance.limiter_ns - start % PERIOD_NS + PERIOD_NS
            swing = [abs(level(begin + offset) - 10) for offset in np.arange(0.0, last - first, 0.005)]
            assert swing[0] < 0.01 and max(swing) > 0.99
    assert bench.step_limiter(bench.TOLERANCES["tight"], start, shift) == []


def test_ideal_means():
    assert bench.ideal_mean("plus") == pytest.approx(0.25)
    assert bench.ideal_mean("minus") == pytest.approx(-0.25)
    assert bench.ideal_mean("test") == pytest.approx(0.5)


def test_unknown_stimulus_fails():
    with pytest.raises(bench.BenchError):
        bench.stimulus_lines(make_run(stimulus="sideways"), 0.0, 1000.0)


def test_sine_phase_follows_the_segment():
    run = make_run("sine", "sine")
    start = 21 * PERIOD_NS + bench.CUT_NS
    line = bench.stimulus_lines(run, start, start + PERIOD_NS)[0]
    phase = float(re.search(r"sin\((.*)\)", line)[1].split()[-1])
    assert phase == pytest.approx((360 * bench.SINE_HZ * start * 1e-9) % 360)


def test_header_keeps_numbers_and_drops_names(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param ramp=1u\n.param stimulus=plus\n")
    assert bench.header_lines(header) == [".temp 27", ".param vdd=1.2", ".param ramp=1u"]


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["mean400"]) == 1
    assert "=" not in capsys.readouterr().out


def test_final_values_are_read(tmp_path):
    (tmp_path / "final.txt").write_text("v(xdut.u1p)[last] = 6.01e-01\nv(y)[last] = 1.2e+00\n")
    assert bench.final_values(tmp_path, 1.2) == {"v(xdut.u1p)": pytest.approx(0.601), "v(y)": pytest.approx(1.2)}


@pytest.mark.parametrize("text", ["v(y)[last] = nan\n", "v(y)[last] = 3.5\n", "Error: no such vector\n"])
def test_final_values_refuse_bad_states(tmp_path, text):
    (tmp_path / "final.txt").write_text(text)
    with pytest.raises((bench.BenchError, ValueError)):
        bench.final_values(tmp_path, 1.2)


class FakeNgspice:
    """Stands in for ngspice: fails as told, else writes one segment's check and final files."""

    def __init__(self, outcomes):
        self.outcomes = list(outcomes)
        self.decks = []

    def __call__(self, deck):
        self.decks.append(deck.read_text())
        outcome = self.outcomes.pop(0) if self.outcomes else "done"
        if isinstance(outcome, Exception):
            raise outcome
        length = float(re.search(r"^tran \S+ (\S+)n", self.decks[-1], re.M)[1])
        times = np.linspace(0, length * 1e-9, 5)
        rows = [[time, 1.2, time, 0.6, time, 0.6, time, 1.2] for time in times]
        if outcome == "flip":
            # y falls in mid-cycle, with u2 still at zero, as a latch that a step carried over
            rows[2][1] = 0.0
        np.savetxt(deck.parent / "check.txt", rows)
        (deck.parent / "final.txt").write_text("v(y)[last] = 1.2\nv(xdut.u2p)[last] = 0.6\n")
        return "ok"


@pytest.fixture
def segment_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text(".temp 27\n")
    monkeypatch.setattr(bench, "node_names", lambda folder, run: ["v(y)", "v(xdut.u2p)"])
    return make_run(cycles=bench.SETTLE_CYCLES + 90)


def test_stalled_segment_is_run_again_on_other_time_points(monkeypatch, tmp_path, segment_run):
    fake = FakeNgspice([bench.Stalled("timestep too small"), bench.Stalled("timestep too small")])
    monkeypatch.setattr(bench, "simulate", fake)
    record = bench.simulate_segments(tmp_path, segment_run)
    assert len(record.stalls) == 2
    steps = [re.search(r"^tran (\S+)", deck, re.M)[1] for deck in fake.decks[:3]]
    first_breakpoints = [pwl_points(re.search(r"^vbreak .*$", deck, re.M)[0])[1][0] for deck in fake.decks[:3]]
    assert len(set(steps)) == 3 and len(set(first_breakpoints)) == 3
    # the first segment starts from zero, every later one from the last one's end
    assert " uic" in fake.decks[0] and ".ic v(y)=1.2" not in fake.decks[0]
    assert all(".ic v(y)=1.2" in deck and " uic" not in deck for deck in fake.decks[3:])
    assert len(fake.decks) == len(segment_run.segments()) + 2
    time, _ = record.arrays()
    assert np.all(np.diff(time) > 0) and time[-1] == pytest.approx(segment_run.stop_ns() * 1e-9)


def test_every_attempt_stalled_fails(monkeypatch, tmp_path, segment_run):
    monkeypatch.setattr(bench, "simulate", FakeNgspice([bench.Stalled("timestep too small")] * 10))
    with pytest.raises(bench.BenchError, match="failed at every step"):
        bench.simulate_segments(tmp_path, segment_run)


def test_other_failures_are_not_retried(monkeypatch, tmp_path, segment_run):
    fake = FakeNgspice([bench.BenchError("Error: unknown subckt")])
    monkeypatch.setattr(bench, "simulate", fake)
    with pytest.raises(bench.BenchError, match="unknown subckt"):
        bench.simulate_segments(tmp_path, segment_run)
    assert len(fake.decks) == 1


def supply_record(current, ready_level=1.2):
    time = np.linspace(0, 70 * measure.PERIOD, 7001)
    return time, np.full_like(time, current), np.full_like(time, ready_level)


def test_supply_current_is_averaged():
    time, current, ready = supply_record(-173.5e-6)
    current[::2] = -2 * 173.5e-6
    current[1::2] = 0.0
    assert bench.supply_current(time, current, ready, 1.2) == pytest.approx(173.5, rel=2e-3)


def test_supply_current_refuses_implausible_values():
    with pytest.raises(bench.BenchError):
        bench.supply_current(*supply_record(+5e-6), 1.2)


def test_supply_current_needs_ready():
    with pytest.raises(bench.BenchError):
        bench.supply_current(*supply_record(-173.5e-6, 0.0), 1.2)


def test_segment_whose_latch_flips_is_run_again(monkeypatch, tmp_path, segment_run):
    fake = FakeNgspice(["done", "flip", "flip"])
    monkeypatch.setattr(bench, "simulate", fake)
    record = bench.simulate_segments(tmp_path, segment_run)
    assert len(record.rejected) == 2 and not record.stalls
    assert "does not hold" in record.rejected[0]
    assert (tmp_path / "segment1.attempt1.sp").exists()
    steps = [re.search(r"^tran (\S+)", deck, re.M)[1] for deck in fake.decks[1:4]]
    assert len(set(steps)) == 3
    time, columns = record.arrays()
    assert np.all(columns[0] == 1.2)


def test_a_flip_at_every_step_fails(monkeypatch, tmp_path, segment_run):
    monkeypatch.setattr(bench, "simulate", FakeNgspice(["done"] + ["flip"] * 10))
    with pytest.raises(bench.BenchError, match="segment 1 failed at every step: y does not hold"):
        bench.simulate_segments(tmp_path, segment_run)


def test_power_up_segment_has_a_short_step_and_every_deck_one_thread(monkeypatch, tmp_path, segment_run):
    fake = FakeNgspice([])
    monkeypatch.setattr(bench, "simulate", fake)
    bench.simulate_segments(tmp_path, segment_run)
    first = segment_run.segments()[0]
    assert first[1] == pytest.approx(bench.POWERUP_CYCLES * PERIOD_NS + bench.CUT_NS)
    assert re.search(r"^tran 50n \S+ 0 5n uic$", fake.decks[0], re.M)
    assert all(re.search(r"^tran 50n \S+$", deck, re.M) for deck in fake.decks[1:])
    assert all("set num_threads=1" in deck for deck in fake.decks)


def test_windows_cover_both_edges_of_p2_and_the_rise_of_p1():
    windows = bench.TOLERANCES["normal"].windows
    fall, rise = fixture.p2_fall_ns(), fixture.P2_DELAY_NS
    assert any(first <= fall + 0.5 and last >= fall + fixture.EDGE_NS for first, last, _ in windows)
    assert any(first <= rise + fixture.EDGE_NS and last > rise + fixture.EDGE_NS for first, last, _ in windows)
    assert any(first <= fixture.P1_DELAY_NS and last >= fixture.P1_DELAY_NS + fixture.EDGE_NS for first, last, _ in windows)


def test_last_attempt_takes_the_configuration_tolerances(monkeypatch, tmp_path, segment_run):
    fake = FakeNgspice([bench.Stalled("timestep too small")] * 3)
    monkeypatch.setattr(bench, "simulate", fake)
    bench.simulate_segments(tmp_path, segment_run)
    options = [re.search(r"^\.option noinit(.*)$", deck, re.M)[1].strip() for deck in fake.decks[:4]]
    assert options[:3] == [bench.TOLERANCES["normal"].options] * 3 and options[3] == ""


def overload_input(run, start_ns, stop_ns, time_ns):
    lines = {line.split()[0]: line for line in bench.stimulus_lines(run, start_ns, stop_ns)}
    return (level_at(pwl_points(lines["vinp"]), time_ns - start_ns)
            - level_at(pwl_points(lines["vinn"]), time_ns - start_ns))


def test_overload_holds_each_level_through_p1_in_every_segment():
    run = bench.configure_run("overload", 1.08, 1.08)
    first_high = bench.SETTLE_CYCLES
    first_low = bench.SETTLE_CYCLES + bench.OVERLOAD_CYCLES
    for start_ns, stop_ns in run.segments():
        for cycle in range(int(start_ns // PERIOD_NS) + 1, int(stop_ns // PERIOD_NS)):
            expected = bench.OVERLOAD_V if first_high <= cycle < first_low else bench.STIMULI["plus"]
            for offset in (5.0, 240.0, 476.0):
                assert overload_input(run, start_ns, stop_ns, cycle * PERIOD_NS + offset) == pytest.approx(expected)


def test_overload_runs_on_for_the_recovery():
    run = bench.configure_run("overload", 1.2, 1.2)
    assert run.cycles == bench.SETTLE_CYCLES + bench.OVERLOAD_CYCLES + bench.RECOVERY_CYCLES + 1
    assert bench.RECOVERY_CYCLES >= 2 * bench.RECOVERY_WINDOW + 64
