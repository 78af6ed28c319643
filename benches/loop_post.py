"""Figures of a whole-loop run: frequency, reset pulse, residual ramp, power."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import SETTLE, settled_frequency
from benches.measure import falling_edges, pulse_widths, read_wrdata, rising_edges


def settled(folder, vdd):
    wave = read_wrdata(Path(folder) / "loop.txt", ["osc", "ramp", "supply", "swap"])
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

    # The loads must swap exactly once a period
    fewest, most = swap_changes(wave, edges, vdd)
    print(f"swap_changes_min = {fewest}")
    print(f"swap_changes_max = {most}")


def swap_changes(wave, edges, vdd):
    """Fewest and most changes of the comparator's load swap in any whole period."""
    changes = np.concatenate([rising_edges(wave["time"], wave["swap"], vdd / 2),
                              falling_edges(wave["time"], wave["swap"], vdd / 2)])
    counts = [int(np.sum((changes >= start) & (changes < end))) for start, end in zip(edges[:-1], edges[1:])]
    if not counts:
        raise RuntimeError("no whole period to count the load swap in")
    return min(counts), max(counts)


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
