"""Mismatch sample at slow and cold: start, oscillate, trim."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import (
    SAMPLE_PERIODS,
    SAMPLE_SETTLE,
    NoOscillation,
    Run,
    cpu_seconds,
    environment,
    loop_deck,
    ngspice,
    read_run,
)
from benches.measure import read_wrdata, window_drift
from model.design import ALPHA, BETA
from model.trim import Trim

# Supply ramp from a discharged circuit, and the edges that show the start. The run halts
# once four whole periods after four more have passed, from START_FROM, and only judges
# that the sample starts and oscillates in the counter's range. At ss_cold the loop's
# first edge comes about 3.3 us after the ramp. In eight samples (samples 1 to 8 of an
# interrupted clean-clone CI run) the pairs of periods of a window that opens four periods
# after 16 us spread by at most 2.5% (9.4% after 12 us, 0.06% after 30 us), within
# MAX_SPREAD. Its frequency reads about 5% above the settled one, so the reading comes
# from runs of its own.
RAMP = 10e-6
START_FROM = 16e-6
START_PERIODS = 4

# The start run's frequency is not read, so it runs at looser tolerances and a longer
# step, which still keep its reset pulse three steps long
START_OPTIONS = "method=gear reltol=1e-3 trtol=1 klu"
START_STEP = 2e-9

# Maximum time step. This bench runs at ss_cold only, where the reset pulse is 4.6 ns or
# longer, so 1.5 ns still gives it three steps; a shorter pulse fails the run. Two samples
# read within 0.004% of a 1 ns run, and the run costs 5 to 15% less.
STEP = 1.5e-9
FREQUENCY_RANGE = (0.7e6, 4e6)

# Give a slow start the 50 us that startup_settle allows, and the window after it at the
# slowest frequency that the counter takes. A sample that starts in time halts far earlier.
START_LIMIT = RAMP + 50e-6 + 10 / FREQUENCY_RANGE[0]
SUPPLY_SPAN = 2e-6


def supply_current(path):
    """Mean supply current over the last SUPPLY_SPAN of a run, in A."""
    wave = read_wrdata(path, ["osc", "ramp", "reference", "supply"])
    keep = wave["time"] >= wave["time"][-1] - SUPPLY_SPAN
    time, current = wave["time"][keep], wave["supply"][keep]
    if time[-1] - time[0] < SUPPLY_SPAN / 2:
        raise RuntimeError(f"{path}: run ended after {wave['time'][-1] * 1e6:.3g} us")
    return -np.trapezoid(current, time) / (time[-1] - time[0])


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist, folder = environment()

    # Start at the corner from a discharged circuit, then read the same sample at the
    # corner, 0 and 100 C from its operating point
    start = Run("start", temp, vdd, ramp=RAMP, count_from=START_FROM, limit=START_LIMIT, periods=START_PERIODS)
    runs = [Run(name, level, vdd, periods=SAMPLE_PERIODS, settle=SAMPLE_SETTLE)
            for name, level in (("cold", temp), ("zero", 0.0), ("hot", 100.0))]
    cold = runs[0]
    ngspice(loop_deck(header, netlist, [start], title="Mismatch sample: start", step=START_STEP, options=START_OPTIONS),
            folder, "start")
    ngspice(loop_deck(header, netlist, runs, title="Mismatch sample: reading and trim", step=STEP), folder, "loop")

    # Judge the start from the ramped run
    try:
        started = read_run(start, folder, START_STEP).frequency
    except NoOscillation as failure:
        print(f"mc_start: {failure}", file=sys.stderr)
        started = None
    oscillates = started is not None and FREQUENCY_RANGE[0] <= started <= FREQUENCY_RANGE[1]
    print(f"oscillates = {int(oscillates)}")
    if oscillates:
        print(f"start_mhz = {started / 1e6:.6f}")

        # Read and trim from the runs that start at the operating point
        result = read_run(cold, folder, STEP)
        zero = read_run(runs[1], folder, STEP).frequency
        hot = read_run(runs[2], folder, STEP).frequency
        trim = Trim.from_frequencies(zero, hot, ALPHA, BETA)
        print(f"freq_mhz = {result.frequency / 1e6:.6f}")
        print(f"cold_drift_ppm = {window_drift(result.window) * 1e6:.1f}")
        print(f"f_0_mhz = {zero / 1e6:.6f}")
        print(f"f_100_mhz = {hot / 1e6:.6f}")
        print(f"trimmed_error_c = {abs(trim.reading(frequency=result.frequency) - temp):.4f}")
        print(f"supply_ua = {supply_current(folder / 'cold.txt') * 1e6:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
