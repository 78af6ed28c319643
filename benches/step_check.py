"""Trim temperatures at the bench's time step and at half of it."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import MAX_STEP, OPTIONS, Run, cpu_seconds, loop_runs, parse_points, read_run
from benches.measure import worst_abs
from benches.trim import TEMPERATURES, name
from model.design import ALPHA, BETA
from model.trim import Trim

# Frequency accuracy that every trim-feeding run must hold
LIMIT_PCT = 0.05
LIMIT_C = 0.15


def supply_of(header):
    """The corner's supply from a sign-off header's `.param vdd=` line."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", header.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise RuntimeError(f"{header}: expected one .param vdd line, found {len(found)}")
    return float(found[0])


def errors(frequencies):
    """Reading minus temperature after a trim at 0 and 100 C."""
    trim = Trim.from_frequencies(frequencies[name(0)], frequencies[name(100)], ALPHA, BETA)
    return {temp: trim.reading(frequency=frequencies[name(temp)]) - temp for temp in TEMPERATURES}


def compare(reference, finer):
    """Per temperature: both frequencies, their difference in % and in C through the local slope."""
    temps = np.array(TEMPERATURES, dtype=float)
    values = np.array([reference[name(temp)] for temp in TEMPERATURES])
    slopes = np.gradient(values, temps)
    rows = []
    for temp, slope in zip(TEMPERATURES, slopes):
        first, second = reference[name(temp)], finer[name(temp)]
        rows.append((temp, first, second, 100 * (second - first) / first, (second - first) / slope))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the trim bench's run folder from signoff sim")
    parser.add_argument("--divisor", type=float, default=2.0, help="time step divisor of the finer run")
    parser.add_argument("--reltol", type=float, help="reltol of the finer run, if tighter than the bench's")
    args = parser.parse_args(argv)

    # Reuse the trim run's header, netlist, core-only points and waveforms
    header, netlist, log = (args.folder / file for file in ("header.spice", "cells.spice", "core.log"))
    for path in (header, netlist, log):
        if not path.is_file():
            raise RuntimeError(f"{path} is missing; run signoff sim on the trim bench first")
    os.environ.update(SIGNOFF_HEADER=str(header.resolve()), SIGNOFF_NETLIST=str(netlist.resolve()),
                      SIGNOFF_DIR=str(args.folder.resolve()))
    vdd = supply_of(header)
    runs = [Run(name(temp), temp, vdd) for temp in TEMPERATURES]
    points = parse_points(log.read_text(), runs)
    reference = {run.name: read_run(run, args.folder).frequency for run in runs}

    # Rerun the trim temperatures from the same points at the finer setting
    step = MAX_STEP / args.divisor
    options = OPTIONS if args.reltol is None else re.sub(r"reltol=\S+", f"reltol={args.reltol:g}", OPTIONS)
    print(f"step_check: trim bench at {MAX_STEP * 1e9:g} ns, {OPTIONS}", flush=True)
    print(f"step_check: rerun at {step * 1e9:g} ns, {options}", flush=True)
    finer = {key: value.frequency for key, value in
             loop_runs(runs, args.folder / "step_check", "Step check", points, step, options).items()}

    # Print the comparison
    rows = compare(reference, finer)
    first_errors, second_errors = errors(reference), errors(finer)
    print(f"{'T (C)':>6} {'f bench (MHz)':>14} {'f finer (MHz)':>14} {'diff (%)':>9} {'diff (C)':>9}"
          f" {'error bench (C)':>16} {'error finer (C)':>16}")
    for temp, first, second, percent, celsius in rows:
        print(f"{temp:6.0f} {first / 1e6:14.6f} {second / 1e6:14.6f} {percent:9.4f} {celsius:9.4f}"
              f" {first_errors[temp]:16.4f} {second_errors[temp]:16.4f}")
    worst_pct = worst_abs([row[3] for row in rows])
    worst_c = worst_abs([row[4] for row in rows])
    print(f"worst_diff_pct = {worst_pct:.4f}")
    print(f"worst_diff_c = {worst_c:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if worst_pct > LIMIT_PCT or worst_c > LIMIT_C:
        print(f"step_check: the finer run moves f by more than {LIMIT_PCT}% or {LIMIT_C} C", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
