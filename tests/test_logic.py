import filecmp

import pytest

from kaoda import logic

SWAPPED_COUNTS = logic.ROOT / "tests" / "faults" / "swapped_counts.patch"
FLUSH_CYCLES = 392
PHASES = 128
# seven scripted runs, y stuck at 0 and at 1, a reversed tdata and offsets of
# +-90 mV on the model
REJECTED_RUNS = 12


@pytest.fixture(scope="session")
def bench():
    return logic.run_bench()


@pytest.fixture(scope="session")
def reset():
    return logic.run_reset()


# benches of the logic as it is

def test_logic_bench_finds_no_failure(bench):
    assert bench["failures"] == 0
    assert bench["divider_failures"] == 0


def test_words_fall_within_three_counts_of_the_injected_values(bench):
    assert bench["word_error_counts"] <= 3
    assert bench["model_runs"] >= PHASES


def test_every_failing_case_is_rejected(bench):
    assert bench["rejected_runs"] == REJECTED_RUNS


def test_release_meets_every_decimation_phase(bench):
    assert bench["release_phases"] == PHASES
    assert bench["first_valid_shortest_cycles"] >= FLUSH_CYCLES
    assert bench["first_valid_longest_cycles"] < FLUSH_CYCLES + PHASES


def test_reset_test_finds_no_unknown_output(reset):
    assert reset["unknown_outputs"] == 0
    assert reset["failures"] == 0


def test_every_flip_flop_has_an_asynchronous_reset(tmp_path):
    status, log = logic.synthesis(build=tmp_path)
    assert status == 0, log[-2000:]
    assert "$_DFF_PN0_" in log


# planted bug

def test_swapped_counts_fail_the_logic_bench(tmp_path):
    assert SWAPPED_COUNTS.read_text().startswith("Deliberate test bug")
    rtl = logic.patched_copy(SWAPPED_COUNTS, tmp_path)
    assert not filecmp.cmp(rtl / "kaoda_digital.sv", logic.RTL / "kaoda_digital.sv", shallow=False)
    result = logic.run_bench(rtl=rtl, build=tmp_path / "build")
    assert result["failures"] > 0
    assert result["word_error_counts"] > 3


def test_a_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "wrong.patch"
    patch.write_text("--- a/rtl/kaoda_digital.sv\n+++ b/rtl/kaoda_digital.sv\n@@ -1,1 +1,1 @@\n-no such line\n+other\n")
    with pytest.raises(logic.LogicError):
        logic.patched_copy(patch, tmp_path / "copy")


# reading the figures

def test_figures_are_read_past_the_model_lines():
    text = "kaoda_model: seed 3\nruns = 4\nword_error_counts = 1.5\nfailures = 2\n"
    assert logic.figures(text, logic.BENCH_FIGURES) == {"runs": 4, "word_error_counts": 1.5, "failures": 2}


@pytest.mark.parametrize("text", [
    "failures = 0\n",
    "failures = 0\nword_error_counts = 1.2x\n",
    "failures = 0\nword_error_counts = nan\n",
    "failures = 0\nfailures = 1\nword_error_counts = 0\n",
    "",
])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(logic.LogicError):
        logic.figures(text, logic.BENCH_FIGURES)


def test_a_bench_that_cannot_build_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    with pytest.raises(logic.LogicError):
        logic.run_bench(rtl=tmp_path / "rtl", build=tmp_path / "build")
