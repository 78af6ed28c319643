"""Place-and-route bench for the conversion control."""

import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"

CORNERS = ("slow", "fast")
FLOW_TIMEOUT_S = 900
QUERY_TIMEOUT_S = 60
STA_TIMEOUT_S = 120

# Any slack this large means the check found no constrained path
UNCONSTRAINED_NS = 1.0e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
TIME_UNIT = re.compile(r"^\s*time (\S+)\s*$", re.M)
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$", re.M)


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def parse_sta_report(path, corner):
    """Worst setup and hold slack in ns from one corner's timing report."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"timing report {path} is missing")
    text = path.read_text(errors="replace")

    # Check the corner and the unit
    corners = CORNER_LINE.findall(text)
    if corners != [corner]:
        raise FlowError(f"{path}: expected one 'Corner: {corner}' line, found {corners}")
    units = TIME_UNIT.findall(text)
    if units != ["1ns"]:
        raise FlowError(f"{path}: expected the time unit '1ns', found {units}")

    # Read the two worst slacks
    slacks = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in slacks:
            raise FlowError(f"{path}: more than one 'worst slack {kind}' line")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"{path}: garbled 'worst slack {kind}' value '{value}'")
        number = float(value)
        if not math.isfinite(number) or abs(number) >= UNCONSTRAINED_NS:
            raise FlowError(f"{path}: 'worst slack {kind}' is {value}, so no path was timed")
        slacks[kind] = number
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"{path}: no 'worst slack {kind}' line")
    return {"setup": slacks["max"], "hold": slacks["min"]}


def worst_of(per_corner):
    """Worst setup and hold slack over the corners."""
    if not per_corner:
        raise FlowError("no corner was timed")
    return {check: min(figures[check] for figures in per_corner.values()) for check in ("setup", "hold")}


def figure_lines(per_corner, violations, cells, cpu_s):
    """The bench's figure lines, the three judged ones first."""
    worst = worst_of(per_corner)
    lines = [f"setup_slack_ns = {worst['setup']:.3f}",
             f"hold_slack_ns = {worst['hold']:.3f}",
             f"route_violations = {violations}"]
    for corner, figures in per_corner.items():
        lines.append(f"setup_slack_{corner}_ns = {figures['setup']:.3f}")
        lines.append(f"hold_slack_{corner}_ns = {figures['hold']:.3f}")
    lines.append(f"cells = {cells}")
    lines.append(f"cpu_s = {cpu_s:.1f}")
    return lines


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"metrics file {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: garbled metrics ({error})") from error


def metric_count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: '{key}' is {value!r}, not a count")
    return value


def parse_route_violations(path):
    """Violations that the detailed router left, from its metrics."""
    return metric_count(read_metrics(path), "detailedroute__route__drc_errors", path)


def parse_cell_count(path):
    """Placed standard cells, taps included and fill left out, from the final metrics."""
    return metric_count(read_metrics(path), "finish__design__instance__count__stdcell", path)


def parse_make_values(text, names):
    """NAME: value lines, as ORFS prints them for print-NAME."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"ORFS printed no value for {name}")
    return values


def run_logged(command, log, timeout, environment=None, echo=None):
    """Run a command in its own process group, with its output in a log file."""
    started = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, start_new_session=True)
        expired = threading.Event()

        # End the whole group at the deadline, because make leaves tools running
        def stop():
            expired.set()
            for kill_signal in (signal.SIGTERM, signal.SIGKILL):
                try:
                    os.killpg(process.pid, kill_signal)
                except ProcessLookupError:
                    return
                time.sleep(10)

        timer = threading.Timer(timeout, stop)
        timer.start()
        try:
            for line in process.stdout:
                stream.write(line)
                if echo:
                    echo(line)
            process.wait()
        finally:
            timer.cancel()
    if expired.is_set():
        raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}")
    if process.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{' '.join(map(str, command))} exited with {process.returncode}, see {log}")
    return time.monotonic() - started


def echo_stage(line):
    found = re.match(r"Running (\S+)\.tcl, stage (\S+)", line)
    if found:
        progress(f"stage {found.group(2)}")


def run_flow(folder):
    """Run ORFS in folder/orfs, and return the folders and Liberty files that it used."""
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)

    # Ask ORFS where it will write and what it will read
    names = ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    query = subprocess.run([str(FLOW_SCRIPT), str(work), *(f"print-{name}" for name in names)],
                           cwd=ROOT, capture_output=True, text=True, timeout=QUERY_TIMEOUT_S)
    if query.returncode != 0:
        raise FlowError(f"ORFS could not read the configuration:\n{query.stdout}{query.stderr}")
    values = parse_make_values(query.stdout, names)

    # Place and route
    progress(f"running ORFS in {work}")
    elapsed = run_logged([str(FLOW_SCRIPT), str(work)], folder / "flow.log", FLOW_TIMEOUT_S, echo=echo_stage)
    progress(f"ORFS finished in {elapsed:.0f} s")
    return values


def run_timing(folder, values):
    """Time the routed design at each corner and return the slacks."""
    results = Path(values["RESULTS_DIR"])
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")

    per_corner = {}
    for corner in CORNERS:
        progress(f"timing the {corner} corner")
        environment = dict(os.environ, THERM_CORNER=corner, THERM_LIBERTY=values[f"{corner.upper()}_LIB_FILES"],
                           THERM_RESULTS=str(results), THERM_SDC=str(CONSTRAINTS))
        report = folder / f"sta_{corner}.rpt"
        run_logged(["sta", "-no_init", "-no_splash", "-exit", str(TIMING_SCRIPT)], report, STA_TIMEOUT_S,
                   environment=environment)
        per_corner[corner] = parse_sta_report(report, corner)
    return per_corner


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        print("flow: set SIGNOFF_DIR or give an output folder", file=sys.stderr)
        return 2
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        values = run_flow(folder)
        per_corner = run_timing(folder, values)
        log_dir = Path(values["LOG_DIR"])
        violations = parse_route_violations(log_dir / "5_2_route.json")
        cells = parse_cell_count(log_dir / "6_report.json")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        lines = figure_lines(per_corner, violations, cells, usage.ru_utime + usage.ru_stime)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the figures
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
