"""Mismatch sample at slow and cold: start, oscillate, trim."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import PERIODS, SETTLE_PERIODS, NoOscillation, Run, cpu_seconds, environment, loop_deck, ngspice, read_run
from benches.measure import read_wrdata
from model.design import ALPHA, BETA
from model.trim import Trim

# Supply ramp from a discharged circuit, and the edges counted after start-up.
# At ss_cold the period still closes on its final value with a time constant of about
# 2 us after the ramp: about 0.8% short at 20 us and 0.015% at 28 us.
RAMP = 10e-6
COUNT_FROM = 28e-6

# Maximum time step. This bench runs at ss_cold only, where the reset pulse is 4.6 ns or
# longer, so 1.5 ns still gives it three steps; a shorter pulse fails the run. Two samples
# read within 0.004% of a 1 ns run, and the run costs 5 to 15% less.
STEP = 1.5e-9
FREQUENCY_RANGE = (0.7e6, 4e6)

# Leave room for the whole window at the slowest frequency that the counter takes. The run
# halts at its last edge, so only a slow sample runs longer. A stop at 40 us refused a
# sample that oscillated at 1.07 MHz.
LIMIT = COUNT_FROM + (SETTLE_PERIODS + PERIODS + 2) / FREQUENCY_RANGE[0]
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

    # Start at the corner, then calibrate the same sample at 0 and 100 C
    cold = Run("cold", temp, vdd, ramp=RAMP, count_from=COUNT_FROM, limit=LIMIT)
    runs = [cold, Run("zero", 0.0, vdd), Run("hot", 100.0, vdd)]
    ngspice(loop_deck(header, netlist, runs, title="Mismatch sample: start and trim", step=STEP), folder, "loop")
    print(f"supply_ua = {supply_current(folder / 'cold.txt') * 1e6:.4f}")

    # Judge the start from the corner's own run
    try:
        value = read_run(cold, folder, STEP).frequency
    except NoOscillation as failure:
        print(f"mc_start: {failure}", file=sys.stderr)
        value = None
    oscillates = value is not None and FREQUENCY_RANGE[0] <= value <= FREQUENCY_RANGE[1]
    print(f"oscillates = {int(oscillates)}")
    if oscillates:
        zero = read_run(runs[1], folder, STEP).frequency
        hot = read_run(runs[2], folder, STEP).frequency
        trim = Trim.from_frequencies(zero, hot, ALPHA, BETA)
        print(f"freq_mhz = {value / 1e6:.6f}")
        print(f"f_0_mhz = {zero / 1e6:.6f}")
        print(f"f_100_mhz = {hot / 1e6:.6f}")
        print(f"trimmed_error_c = {abs(trim.reading(frequency=value) - temp):.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
