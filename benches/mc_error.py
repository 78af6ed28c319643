"""Mismatch sample at the corner: the untrimmed reading with the typical design constants."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import SAMPLE_PERIODS, SAMPLE_SETTLE, Run, cpu_seconds, loop_runs
from model.design import ALPHA, BETA, TYPICAL_A, TYPICAL_B
from model.trim import period_from_frequency, temperature


def main():
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # One run with the supply up, from the sample's own operating point with the ramp held
    # at mid-ramp, as mc_start's 0 C and 100 C runs start, over the same four periods after
    # one settling pair. A sample that does not oscillate fails the run.
    run = Run("untrimmed", temp, vdd, periods=SAMPLE_PERIODS, settle=SAMPLE_SETTLE)
    value = loop_runs([run], title="Mismatch sample: untrimmed reading")[run.name].frequency

    # Read the temperature with the constants of the typical design, untrimmed
    reading = temperature(period_from_frequency(value), TYPICAL_A, TYPICAL_B, ALPHA, BETA)
    print(f"freq_mhz = {value / 1e6:.6f}")
    print(f"error_c = {reading - temp:.4f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
