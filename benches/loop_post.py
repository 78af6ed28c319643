"""Figures of a whole-loop run: frequency, reset pulse, residual ramp, power."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import SETTLE, settled_frequency
from benches.measure import pulse_widths, read_wrdata, rising_edges


def settled(folder, vdd):
    wave = read_wrdata(Path(folder) / "loop.txt", ["osc", "ramp", "supply"])
    keep = wave["time"] >= SETTLE
    wave = {key: value[keep] for key, value in wave.items()}
    value = settled_frequency(wave["time"], wave["osc"], vdd, "loop", settle=0.0)
    return wave, rising_edges(wave["time"], wave["osc"], vdd / 2), value


def oscillator(wave, edges, value, vdd):
    """Print frequency, reset pulse width and the residual ramp voltage."""
    print(f"freq_mhz = {value / 1e6:.6f}")
    widths = pulse_widths(wave["time"], wave["osc"], vdd / 2)
    print(f"pulse_ns = {1e9 * float(np.min(widths)):.4f}")

    # Lowest ramp voltage of each whole period
    lows = []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (wave["time"] >= start) & (wave["time"] < end)
        lows.append(float(np.min(wave["ramp"][inside])))
    print(f"residual_mv = {1e3 * max(lows):.5f}")


def power(wave, edges, value, vdd):
    """Print mean analog power over whole periods, in uW."""
    inside = (wave["time"] >= edges[0]) & (wave["time"] <= edges[-1])
    current = -np.trapezoid(wave["supply"][inside], wave["time"][inside]) / (edges[-1] - edges[0])
    print(f"periods = {len(edges) - 1}")
    print(f"analog_uw = {1e6 * vdd * current:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("figures", choices=["oscillator", "power"])
    args = parser.parse_args()
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave, edges, value = settled(os.environ.get("SIGNOFF_DIR", "."), vdd)
    {"oscillator": oscillator, "power": power}[args.figures](wave, edges, value, vdd)
    return 0


if __name__ == "__main__":
    sys.exit(main())
