"""Runs of the calibration logic's benches (make logic_bench, logic_reset): python3 -m kaoda.logic bench."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "logic"

# what each bench must print, as "name = number" on a line of its own
BENCH_FIGURES = ("failures", "word_error_counts")
RESET_FIGURES = ("failures", "unknown_outputs")

FIGURE = re.compile(r"(\w+) = (\S+)")


class LogicError(RuntimeError):
    """A bench did not build or run, or its log lacks a figure."""


def figures(text, required):
    """The figures printed in `text`, which must hold each of `required` once, as a finite number."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError as error:
            raise LogicError(f"{name} is not a number: {number}") from error
        if not math.isfinite(value):
            raise LogicError(f"{name} is not finite: {number}")
        if name in values:
            raise LogicError(f"{name} is printed twice")
        values[name] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise LogicError(f"the log has no {', '.join(missing)}")
    return values


def run(target, log_name, required, rtl=RTL, build=BUILD):
    """Build and run one bench through make and read its figures.

    make fails on a bench that finds a fault, too, so its status only counts
    when every required figure reads zero."""
    build = Path(build)
    log = build / log_name
    log.unlink(missing_ok=True)
    command = ["make", "-C", str(ROOT), "-s", target, f"LOGIC_RTL={Path(rtl).resolve()}",
               f"LOGIC_BUILD={build.resolve()}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if not log.exists():
        raise LogicError(f"make {target} wrote no log:\n{result.stdout}{result.stderr}")
    values = figures(log.read_text(), required)
    if result.returncode != 0 and all(values[name] == 0 for name in required):
        raise LogicError(f"make {target} failed with clean figures:\n{result.stdout}{result.stderr}")
    return values


def run_bench(rtl=RTL, build=BUILD):
    return run("logic_bench", "logic.log", BENCH_FIGURES, rtl, build)


def run_reset(rtl=RTL, build=BUILD):
    return run("logic_reset", "reset.log", RESET_FIGURES, rtl, build)


def synthesis(rtl=RTL, build=BUILD):
    """make logic_synth: the status and Yosys' log."""
    build = Path(build)
    command = ["make", "-C", str(ROOT), "-s", "logic_synth", f"LOGIC_RTL={Path(rtl).resolve()}",
               f"LOGIC_BUILD={build.resolve()}"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = build / "synth.log"
    return result.returncode, log.read_text() if log.exists() else result.stdout + result.stderr


def patched_copy(patch, folder):
    """A copy of rtl/ in `folder` with `patch` applied; the copy's rtl folder."""
    folder = Path(folder)
    shutil.copytree(RTL, folder / "rtl")
    with open(patch) as text:
        result = subprocess.run(["patch", "-p1", "-d", str(folder)], stdin=text, capture_output=True, text=True)
    if result.returncode != 0:
        raise LogicError(f"{patch} does not apply:\n{result.stdout}{result.stderr}")
    return folder / "rtl"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaoda.logic")
    parser.add_argument("bench", choices=("bench", "reset"))
    options = parser.parse_args(arguments)
    # under signoff, build in the run's own folder, from the sources as they stand
    build = Path(os.environ["SIGNOFF_DIR"]) / "logic" if os.environ.get("SIGNOFF_DIR") else BUILD
    try:
        values = run_bench(build=build) if options.bench == "bench" else run_reset(build=build)
    except LogicError as error:
        print(f"kaoda.logic: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
