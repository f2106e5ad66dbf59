"""kaoda_digital through the stock ihp-sg13g2 OpenROAD flow, timed at the kit's slow and fast corners."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
RTL = ROOT / "rtl"

DESIGN = "kaoda_digital"
PLATFORM = "ihp-sg13g2"
FLOW_INPUTS = ("config.mk", "kaoda_digital.sdc", "make_tracks.tcl", "fastroute.tcl")
RTL_FILES = ("kaoda_sinc3.sv", "kaoda_reciprocal.sv", "kaoda_digital.sv")

# the kit's own Liberty, one corner a timing run
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# CTS leaves these dummy loads with open outputs, which have no parasitics
OPEN_OUTPUT_CELL = re.compile(r"clkload\d+/[A-Z]+")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(RuntimeError):
    """A step of the flow failed, or one of its reports is missing or unreadable."""


def single(pattern, text, what, last=False):
    """The one match of `pattern` in `text` (the last one with last=True)."""
    matches = re.findall(pattern, text, re.MULTILINE)
    if not matches:
        raise FlowError(f"no {what} in the report")
    if len(matches) > 1 and not last:
        raise FlowError(f"{what} is reported {len(matches)} times")
    return matches[-1]


def finite(number, what):
    value = float(number)
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {number}")
    return value


def worst_slacks(text):
    """Worst setup and hold slack (ns) from one corner's timing log."""
    setup = single(rf"^worst slack max {NUMBER}\s*$", text, "worst setup slack")
    hold = single(rf"^worst slack min {NUMBER}\s*$", text, "worst hold slack")
    return finite(setup, "setup slack"), finite(hold, "hold slack")


def limit_violations(text):
    """Slew, capacitance and fanout violations from one corner's timing log."""
    counts = {}
    for name in ("slew", "capacitance", "fanout"):
        counts[name] = int(single(rf"^max_{name}_violations = (\d+)\s*$", text, f"max {name} count"))
    return counts


def unannotated_drivers(text):
    """Drivers without parasitics, less the clock tree's dummy loads, from one corner's timing log."""
    total = int(single(r"^Found (\d+) unannotated drivers\.", text, "parasitic annotation"))
    partial = int(single(r"^Found (\d+) partially unannotated drivers\.", text, "partial annotation"))
    block = text.split("unannotated drivers.", 1)[1].split("Found", 1)[0]
    listed = block.split()
    if len(listed) != total:
        raise FlowError(f"{total} unannotated drivers are counted but {len(listed)} listed")
    return [pin for pin in listed if not OPEN_OUTPUT_CELL.fullmatch(pin)] + ["partial"] * partial


def route_violations(log, report):
    """Violations left by the detailed router: its last count in the log, which must agree with its report."""
    if "Complete detail routing" not in log:
        raise FlowError("the detailed router did not finish")
    count = int(single(r"Number of violations = (\d+)\.", log, "violation count", last=True))
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router counts {count} violations but its report lists {listed}")
    return count


def antenna_violations(log):
    """Net and pin antenna violations from the router's last check_antennas."""
    nets = int(single(r"Found (\d+) net violations\.", log, "antenna net count", last=True))
    pins = int(single(r"Found (\d+) pin violations\.", log, "antenna pin count", last=True))
    return nets + pins


def design_area(log):
    """Cell area (um^2) and utilisation (%) from report_design_area."""
    area, utilisation = single(rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.", log,
                               "design area", last=True)
    return finite(area, "area"), finite(utilisation, "utilisation")


def cell_count(log):
    """Placed cells less the fill, from the final cell type report."""
    total = int(single(r"^\s*Total\s+(\d+)\s+[\d.]+\s*$", log, "cell total", last=True))
    fill = re.findall(r"^\s*Fill cell\s+(\d+)\s+[\d.]+\s*$", log, re.MULTILINE)
    return total - (int(fill[-1]) if fill else 0)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def tool(environment, default):
    path = Path(os.environ.get(environment) or default)
    if not path.exists():
        raise FlowError(f"missing {environment} ({path})")
    return path


def prepare(run):
    """A fresh run folder holding what the flow reads."""
    inputs = run / "inputs"
    for folder in ("inputs", "logs", "objects", "reports", "results"):
        shutil.rmtree(run / folder, ignore_errors=True)
    (inputs / "rtl").mkdir(parents=True)
    for name in FLOW_INPUTS:
        shutil.copy(FLOW / name, inputs / name)
    for name in RTL_FILES:
        shutil.copy(RTL / name, inputs / "rtl" / name)
    return inputs


def run_flow(run, flow_home, cores):
    inputs = prepare(run)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={inputs / 'config.mk'}",
               f"WORK_HOME={run}", f"NUM_CORES={cores}"]
    environment = dict(os.environ, FLOW_HOME=str(flow_home), TMPDIR="/tmp")
    with open(run / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=run, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = read(run / "flow.log").splitlines()[-20:]
        raise FlowError(f"the flow failed ({result.returncode}), see {run / 'flow.log'}:\n" + "\n".join(tail))


def time_corner(run, corner, pdk_root):
    results = run / "results" / PLATFORM / DESIGN / "base"
    environment = dict(
        os.environ,
        FLOW_LIBERTY=str(pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY[corner]),
        FLOW_NETLIST=str(results / "6_final.v"),
        FLOW_SPEF=str(results / "6_final.spef"),
        FLOW_SDC=str(run / "inputs" / "kaoda_digital.sdc"),
    )
    for name in ("FLOW_LIBERTY", "FLOW_NETLIST", "FLOW_SPEF", "FLOW_SDC"):
        read(environment[name])
    log = run / f"timing_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], cwd=run,
                                stdout=output, stderr=subprocess.STDOUT, env=environment)
    text = read(log)
    if result.returncode != 0:
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    try:
        return corner_timing(text)
    except FlowError as error:
        raise FlowError(f"{corner} corner, {log}: {error}") from error


def corner_timing(text):
    """Slacks and limit violations of one corner's timing log, which must be complete."""
    if re.search(r"^Error", text, re.MULTILINE):
        raise FlowError("OpenSTA reported an error")
    unannotated = unannotated_drivers(text)
    if unannotated:
        raise FlowError(f"{len(unannotated)} drivers lack parasitics: {' '.join(unannotated[:5])}")
    setup, hold = worst_slacks(text)
    return {"setup": setup, "hold": hold, **limit_violations(text)}


def worst_of(corners):
    """The sign-off figures over every corner: the least slack and all the limit violations."""
    if not corners:
        raise FlowError("no corner was timed")
    values = {
        "setup_slack_ns": min(corner["setup"] for corner in corners.values()),
        "hold_slack_ns": min(corner["hold"] for corner in corners.values()),
        "limit_violations": sum(corner[name] for corner in corners.values()
                                for name in ("slew", "capacitance", "fanout")),
    }
    for name, corner in corners.items():
        values[f"setup_slack_{name}_ns"] = corner["setup"]
        values[f"hold_slack_{name}_ns"] = corner["hold"]
    return values


def figures(run, pdk_root):
    """Every figure of a finished run, or FlowError."""
    logs = run / "logs" / PLATFORM / DESIGN / "base"
    reports = run / "reports" / PLATFORM / DESIGN / "base"
    route_log = read(logs / "5_2_route.log")
    corners = {corner: time_corner(run, corner, pdk_root) for corner in LIBERTY}
    area, utilisation = design_area(route_log)
    values = worst_of(corners)
    values["route_violations"] = route_violations(route_log, read(reports / "5_route_drc.rpt"))
    values["antenna_violations"] = antenna_violations(route_log)
    values["cells"] = cell_count(read(logs / "6_report.log"))
    values["cell_area_um2"] = area
    values["utilisation_pct"] = utilisation
    return values


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m kaoda.flow")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=2)
    options = parser.parse_args(arguments)
    run = Path(options.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        flow_home = tool("FLOW_HOME", "/opt/orfs/flow")
        pdk_root = tool("PDK_ROOT", "/opt/pdk")
        for name in ("make", "yosys", "openroad", "sta", "klayout"):
            if shutil.which(name) is None:
                raise FlowError(f"missing tool: {name}")
        run_flow(run, flow_home, options.cores)
        values = figures(run, pdk_root)
    except (FlowError, OSError) as error:
        print(f"kaoda.flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["cpu_s"] = usage.ru_utime + usage.ru_stime
    values["wall_s"] = time.monotonic() - start
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
