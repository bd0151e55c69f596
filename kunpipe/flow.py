"""Controller through the stock OpenROAD flow on sky130hd, timed when routed."""

import json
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
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "controller.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "flow"

CORNERS = ["slow", "fast"]
TIMING_FIGURES = ["setup_slack", "hold_slack", "max_slew_violations", "max_capacitance_violations",
                  "max_fanout_violations", "antenna_violations"]
ROUTE_DRC = "detailedroute__route__drc_errors"

# OpenSTA reports 1e30 where it finds no path
UNTIMED = 1e6

# One flow at a time uses at most two threads
THREADS = 2


class FlowError(RuntimeError):
    pass


def read_variables(text, names):
    """Values of ORFS variables from the 'NAME: value' lines of its print- targets."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            if name.strip() in values:
                raise FlowError(f"flow variable {name.strip()} printed twice")
            values[name.strip()] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"flow variable {name} is not set")
    return values


def read_figures(text, names):
    """Figures printed as 'name = number', each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise FlowError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise FlowError(f"{name} = {value} is not finite")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError("no figure for " + ", ".join(missing))
    return figures


def check_slack(name, slack):
    """A slack as large as this means that STA found no constrained path."""
    if abs(slack) >= UNTIMED:
        raise FlowError(f"{name} = {slack:g} ns: no constrained path")
    return slack


def route_drc_errors(text):
    """Detailed routing's final DRC count from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    count = metrics.get(ROUTE_DRC) if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"route metrics hold no count {ROUTE_DRC}")
    return count


def total_violations(drc_errors, corners):
    """Routing DRC plus the antenna and electrical violations of every corner."""
    total = drc_errors
    for figures in corners.values():
        for name in TIMING_FIGURES:
            if name.endswith("_violations"):
                count = figures[name]
                if count < 0 or count != int(count):
                    raise FlowError(f"{name} = {count} is not a count")
                total += int(count)
    return total


def run(command, log, env=None):
    print("flow: " + " ".join(str(part) for part in command[:3]) + " ... (log " + str(log.relative_to(ROOT)) + ")",
          flush=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if result.returncode != 0:
        print("".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:]), end="")
        raise FlowError(f"{command[0]} failed with status {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def main():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"PROJECT_ROOT={ROOT}", f"WORK_HOME={WORK}",
            f"NUM_CORES={THREADS}"]
    start = time.monotonic()

    # Start from an empty work folder, so that no stage is taken from an older run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    libraries = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = subprocess.run(make + ["-s"] + [f"print-{name}" for name in libraries + ["RESULTS_DIR", "LOG_DIR"]],
                             capture_output=True, text=True, cwd=ROOT)
    if printed.returncode != 0:
        raise FlowError(f"the flow's make in {flow_home} failed: {printed.stderr.strip()[-300:]}")
    variables = read_variables(printed.stdout, libraries + ["RESULTS_DIR", "LOG_DIR"])
    results = Path(variables["RESULTS_DIR"])

    # Synthesis to the routed and filled layout
    print(f"flow: {CONFIG.relative_to(ROOT)} on sky130hd, corners {' '.join(CORNERS)}", flush=True)
    run(make, WORK / "flow.log")
    flow_seconds = time.monotonic() - start

    # Time each corner in a session of its own
    corners = {}
    for corner in CORNERS:
        env = dict(os.environ, FLOW_ODB=str(results / "6_final.odb"), FLOW_SPEF=str(results / "6_final.spef"),
                   FLOW_LIBERTY=variables[f"{corner.upper()}_LIB_FILES"], FLOW_SDC=str(SDC))
        text = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(TIMING)],
                   WORK / f"timing_{corner}.log", env)
        corners[corner] = read_figures(text, TIMING_FIGURES)
        for name in ["setup_slack", "hold_slack"]:
            check_slack(f"{name}_{corner}", corners[corner][name])
        print(f"flow: {corner} setup {corners[corner]['setup_slack']:.3f} ns, hold {corners[corner]['hold_slack']:.3f} ns",
              flush=True)

    # Count the violations
    drc_errors = route_drc_errors((Path(variables["LOG_DIR"]) / "5_2_route.json").read_text())
    violations = total_violations(drc_errors, corners)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {drc_errors} routing DRC violations; flow {flow_seconds:.0f} s, in all "
          f"{time.monotonic() - start:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)

    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup_slack']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold_slack']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
