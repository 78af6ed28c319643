"""Whole-loop runs for the command benches."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.measure import frequency, period_spread, read_wrdata, rising_edges  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Settling after the 1 us supply ramp, then at least 8 periods. A time step
# of 1 ns reads 0.3% above one of 0.25 ns at every temperature, so the trim
# takes it out as a gain.
SETTLE = 16e-6
STOP = 28e-6
MIN_EDGES = 9

# A double pulse or a missed reset shows as a period far from the others
MAX_SPREAD = 0.1

# ngspice's own words for a failed run; figures such as "error_bit = 0" pass
FAILURE = re.compile(r"^\s*error\b|\berror:|fatal|timestep too small|aborted|no such vector", re.IGNORECASE)


@dataclass(frozen=True)
class Run:
    name: str
    temp: float
    vdd: float
    stop: float = STOP


def environment():
    """Return the sign-off header, netlist and run folder, which must exist."""
    paths = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value or not Path(value).exists():
            raise RuntimeError(f"{key} is not set or does not exist")
        paths.append(Path(value))
    return paths


def analog_top():
    """Return the therm_analog subcircuit without its includes."""
    text = (ROOT / "analog" / "therm_analog.spice").read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".include")]
    if not any(line.lower().startswith(".subckt therm_analog") for line in body):
        raise RuntimeError("analog/therm_analog.spice holds no therm_analog subcircuit")
    return "\n".join(body)


def loop_deck(header, netlist, runs, title="Whole loop"):
    """Deck that runs the whole analog loop once for each run."""
    if not runs:
        raise ValueError("no runs")
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        analog_top(),
        f".param vsupply={runs[0].vdd}",
        "vsup vdd 0 pwl(0 0 1u {vsupply})",
        "",
        "* Reference, 0.5 V through 10 kOhm",
        "vrefsource vrefs 0 0.5",
        "rref vrefs vref 10k",
        "xdut vdd 0 vref osc therm_analog",
        "",
        "* Counter input",
        "cosc osc 0 5f",
        "",
        "* Gear integration, because the trapezoidal rule rang on the latch nodes",
        "* at 1 ns steps and flipped the latch without a trip",
        ".options method=gear",
        ".save v(osc) v(xdut.ramp) i(vsup)",
        "",
        ".control",
        "set num_threads=1",
    ]
    for run in runs:
        lines += [
            f"alterparam vsupply={run.vdd}",
            "reset",
            f"option temp={run.temp}",
            f"tran 0.1n {run.stop} 0 1n uic",
            f"wrdata {run.name}.txt v(osc) v(xdut.ramp) i(vsup)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ngspice(deck, folder, name):
    """Run a deck in batch mode in folder; fail on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"running {path.name} in {folder}", file=sys.stderr, flush=True)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {path}: {(failed or ['exit ' + str(result.returncode)])[0]}")
    return log


def printed_values(log, names):
    """Read "name = value" lines of a run's log; every name must be there."""
    values = {}
    for line in log.splitlines():
        key, _, value = line.partition("=")
        if key.strip() in names:
            values[key.strip()] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise RuntimeError(f"the run printed no {', '.join(missing)}")
    return values


def loop_frequencies(runs, folder=None, title="Whole loop"):
    """Run the loop at each (temp, vdd) and return {name: frequency in Hz}."""
    header, netlist, signoff_dir = environment()
    folder = Path(folder or signoff_dir)
    ngspice(loop_deck(header, netlist, runs, title), folder, "loop")
    result = {}
    for run in runs:
        wave = read_wrdata(folder / f"{run.name}.txt", ["osc", "ramp", "supply"])
        result[run.name] = settled_frequency(wave["time"], wave["osc"], run.vdd, run.name)
    return result


def settled_frequency(time, osc, vdd, label, settle=SETTLE):
    """Frequency after settling; refuse too few edges or an irregular train."""
    keep = time >= settle
    edges = rising_edges(time[keep], osc[keep], vdd / 2)
    if len(edges) < MIN_EDGES:
        raise RuntimeError(f"{label}: only {len(edges)} oscillator edges after {settle * 1e6:g} us")
    spread = period_spread(edges)
    if spread > MAX_SPREAD:
        raise RuntimeError(f"{label}: irregular oscillation, period spread {spread:.3f}")
    return frequency(time[keep], osc[keep], vdd / 2)
