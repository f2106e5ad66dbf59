"""One mismatch sample's trim, run by signoff: python3 -m kaoda.trim.

The block runs of this sample give the model's parameters (kaoda.params),
and kaoda_digital then calibrates the model and converts 0 and +-0.3 V in
normal mode (tb/kaoda_trim_tb.sv). What the corrected output still shows at
those inputs is the residual offset and gain error.
"""

import os
import subprocess
import sys
from pathlib import Path

from kaoda import logic, model, params
from kaoda.runner import BenchError, environment
from kaoda.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "trim" / "kaoda_trim_tb"
REFERENCE_MV = 600.0
# tb/kaoda_trim_tb.sv's levels, in volts
LEVELS = (0.0, 0.3, -0.3)
PRINTED = ("calibration_cycles", "cal_error", "offset_word", "gain_word", "output_0", "output_1", "output_2",
           "raw_ones", "raw_cycles")
# The comp_offset row reads this sample's comparator search, so it takes 10
# halvings of 80 mV (78 uV) where the model alone would need 6.
COMPARATOR_HALVINGS = 10


def read_log(text):
    """The bench's printed values; each of PRINTED must appear exactly once, as a finite number."""
    try:
        values = logic.figures(text, PRINTED)
    except logic.LogicError as error:
        raise BenchError(f"the trim bench's log: {error}") from error
    return {name: values[name] for name in PRINTED}


def residuals(values):
    """Offset left after trim in mV, gain error left in %, both as magnitudes, and the offset before trim.

    The corrected output reads x / 0.6 V in units of full scale, so 0.3 V
    should give exactly one half."""
    if values["cal_error"] != 0:
        raise BenchError("the calibration ended with cal_error")
    if values["raw_cycles"] <= 0:
        raise BenchError("no cycles counted before trim")
    slope = (values["output_1"] - values["output_2"]) / ((LEVELS[1] - LEVELS[2]) / (REFERENCE_MV / 1e3))
    raw_mean = 2.0 * values["raw_ones"] / values["raw_cycles"] - 1.0
    return {"offset_residual_mv": abs(values["output_0"]) * REFERENCE_MV,
            "offset_after_mv": values["output_0"] * REFERENCE_MV,
            "gain_residual_pct": abs(slope - 1.0) * 100.0,
            "gain_after_pct": (slope - 1.0) * 100.0,
            "offset_before_mv": raw_mean * REFERENCE_MV}


def run_trim(folder, changes, binary=BINARY):
    parameter_file = folder / "parameters.txt"
    model.write_parameters(parameter_file, changes)
    try:
        result = subprocess.run([str(binary), f"+model_parameters={parameter_file}"], capture_output=True,
                                text=True, cwd=folder)
    except OSError as error:
        raise BenchError(f"cannot run the trim bench {binary}: {error}") from error
    (folder / "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the trim bench exited with {result.returncode}")
    return read_log(result.stdout)


def run_bench():
    folder = Path(environment("SIGNOFF_DIR"))
    changes, block = params.extract(folder, COMPARATOR_HALVINGS)
    # the model's noise takes the sample's own seed
    changes["seed"] = float(os.environ.get("SIGNOFF_SEED", "1") or 1)
    values = run_trim(folder, changes)
    figures = {**block, **residuals(values), "offset_word": values["offset_word"], "gain_word": values["gain_word"]}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        run_bench()
    except (BenchError, MeasureError, model.ModelError, OSError) as error:
        print("failed: " + str(error).replace("=", " is "))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
