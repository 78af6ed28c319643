"""Figures of a mismatch sample: untrimmed reading."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import SETTLE as LOOP_SETTLE, settled_frequency
from benches.measure import read_wrdata
from model.design import ALPHA, BETA, TYPICAL_A, TYPICAL_B
from model.trim import period_from_frequency, temperature

FREQUENCY_RANGE = (0.7e6, 4e6)


def sample_frequency(path, vdd, settle):
    """Frequency of a run, or None where it does not oscillate in range."""
    wave = read_wrdata(path, ["osc", "ramp", "supply"])
    try:
        value = settled_frequency(wave["time"], wave["osc"], vdd, path.stem, settle=settle)
    except RuntimeError as failure:
        print(f"mc_post: {failure}", file=sys.stderr)
        return None
    return value if FREQUENCY_RANGE[0] <= value <= FREQUENCY_RANGE[1] else None


def untrimmed(folder, temp, vdd):
    value = sample_frequency(folder / "loop.txt", vdd, LOOP_SETTLE)
    if value is None:
        print("mc_post: the sample does not oscillate", file=sys.stderr)
        return 1
    reading = temperature(period_from_frequency(value), TYPICAL_A, TYPICAL_B, ALPHA, BETA)
    print(f"freq_mhz = {value / 1e6:.6f}")
    print(f"error_c = {reading - temp:.4f}")
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("figures", choices=["untrimmed"])
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    return untrimmed(folder, temp, vdd)


if __name__ == "__main__":
    sys.exit(main())
