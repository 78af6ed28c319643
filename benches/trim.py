"""Trim bench: two-point trim at 0 and 100 C, error from -40 to 125 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import Run, cpu_seconds, loop_frequencies
from benches.measure import worst_magnitude
from model.design import ALPHA, BETA
from model.error import FAST_WINDOW, FINE_WINDOW
from model.trim import Trim

TEMPERATURES = (-40, -20, 0, 27, 50, 75, 100, 125)


def name(temp):
    return f"f_{'m' if temp < 0 else ''}{abs(temp)}"


def slope_at(frequencies, temp=27.0, points=(0, 27, 50)):
    """df/dT at temp from a quadratic through three points, in Hz/K."""
    (t0, t1, t2) = points
    (f0, f1, f2) = (frequencies[name(t)] for t in points)
    d01 = (f1 - f0) / (t1 - t0)
    d12 = (f2 - f1) / (t2 - t1)
    curvature = (d12 - d01) / (t2 - t0)
    return d01 + curvature * (2 * temp - t0 - t1)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = [Run(name(t), t, vdd) for t in TEMPERATURES]
    frequencies = loop_frequencies(runs, title="Trim bench")

    # Trim at 0 and 100 C
    trim = Trim.from_frequencies(frequencies[name(0)], frequencies[name(100)], ALPHA, BETA)
    errors = {}
    for temp in TEMPERATURES:
        errors[temp] = trim.reading(frequency=frequencies[name(temp)]) - temp
        print(f"{name(temp)}_mhz = {frequencies[name(temp)] / 1e6:.6f}")
        print(f"{name(temp).replace('f_', 'error_')}_c = {errors[temp]:.4f}")

    # Report the worst error as a magnitude
    worst = worst_magnitude(list(errors.values()))
    print(f"error_c = {abs(worst):.4f}")

    # Slope and the resolution it implies
    slope = slope_at(frequencies)
    print(f"slope_khz_per_c = {slope / 1e3:.4f}")
    print(f"lsb_fine_c = {1 / (slope * FINE_WINDOW):.4f}")
    print(f"lsb_fast_c = {1 / (slope * FAST_WINDOW):.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
