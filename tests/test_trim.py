import subprocess
from pathlib import Path

import pytest

from kaoda import trim
from kaoda.runner import BenchError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module", autouse=True)
def binary():
    subprocess.run(["make", "-C", str(ROOT), "-s", "trim"], check=True, capture_output=True)
    return trim.BINARY


def values(**changes):
    base = {"calibration_cycles": 49620, "cal_error": 0, "offset_word": 0, "gain_word": 8192, "output_0": 0.0,
            "output_1": 0.5, "output_2": -0.5, "raw_ones": 32768, "raw_cycles": 65536}
    return {**base, **changes}


def test_residuals_of_an_exact_trim():
    figures = trim.residuals(values())
    assert figures["offset_residual_mv"] == 0
    assert figures["gain_residual_pct"] == 0
    assert figures["offset_before_mv"] == 0


def test_residuals_are_magnitudes_and_keep_their_signed_forms():
    figures = trim.residuals(values(output_0=-1e-4, output_1=0.4991, output_2=-0.5011))
    assert figures["offset_residual_mv"] == pytest.approx(0.06)
    assert figures["offset_after_mv"] == pytest.approx(-0.06)
    assert figures["gain_after_pct"] == pytest.approx(0.02)
    assert figures["gain_residual_pct"] == pytest.approx(0.02)


def test_cal_error_fails_the_sample():
    with pytest.raises(BenchError, match="cal_error"):
        trim.residuals(values(cal_error=1))


def test_a_missing_or_doubled_line_fails():
    with pytest.raises(BenchError, match="output_2"):
        trim.read_log("output_0 = 0\noutput_1 = 0.5\n")
    text = "".join(f"{name} = 1\n" for name in trim.PRINTED)
    with pytest.raises(BenchError, match="twice"):
        trim.read_log(text + "gain_word = 2\n")


def test_only_the_gap_between_modes_is_left(tmp_path):
    # normal mode 0.1 mV and 0.1% away from the test mode, which the words measure
    changes = {"int1_offset": 2.1e-3, "int1_test_offset": 2.0e-3, "int1_input_gain": 0.25 * 1.001,
               "int1_test_gain": 0.25, "comp_offset": 0.01, "int2_offset": 2e-3}
    figures = trim.residuals(trim.run_trim(tmp_path, changes))
    assert figures["offset_after_mv"] == pytest.approx(0.1, abs=0.03)
    assert figures["gain_after_pct"] == pytest.approx(0.1, abs=0.02)
    assert figures["offset_before_mv"] == pytest.approx(2.1, abs=0.05)


def test_a_broken_binary_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot run"):
        trim.run_trim(tmp_path, {}, binary=tmp_path / "missing")
