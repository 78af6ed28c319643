"""Supply bench: reading shift from 1.7 V to 1.95 V at 27 C, before trim."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import Run, environment, loop_frequencies, ngspice, printed_values

LOW, HIGH = 1.7, 1.95
TEMP = 27.0
STEP = 10.0


def core_currents(folder):
    """Supply current of therm_core alone at both supplies, in uA."""
    header, netlist, _ = environment()
    deck = "\n".join([
        "Core current against supply",
        f".include {header}",
        f".include {netlist}",
        f".param vsupply={LOW}",
        "vsup vdd 0 {vsupply}",
        "xcore vdd 0 pg pc iramp therm_core",
        "vramp iramp 0 0.25",
        ".nodeset v(xcore.ng)=1.1 v(pg)=1.3",
        ".control",
        "set num_threads=1",
        f"option temp={TEMP}",
        "op",
        "let low = -1e6 * i(vsup)",
        'echo "core_low = $&low"',
        f"alterparam vsupply={HIGH}",
        "reset",
        f"option temp={TEMP}",
        "op",
        "let high = -1e6 * i(vsup)",
        'echo "core_high = $&high"',
        ".endc",
        ".end",
        "",
    ])
    values = printed_values(ngspice(deck, folder, "core"), ["core_low", "core_high"])
    return values["core_low"], values["core_high"]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = [
        Run("low", TEMP, LOW),
        Run("high", TEMP, HIGH),
        Run("cool", TEMP - STEP, vdd),
        Run("warm", TEMP + STEP, vdd),
    ]
    frequencies = loop_frequencies(runs, title="Supply bench")

    # Convert the shift through this corner's own slope
    slope = (frequencies["warm"] - frequencies["cool"]) / (2 * STEP)
    shift = (frequencies["high"] - frequencies["low"]) / slope
    print(f"f_1v7_mhz = {frequencies['low'] / 1e6:.6f}")
    print(f"f_1v95_mhz = {frequencies['high'] / 1e6:.6f}")
    print(f"slope_khz_per_c = {slope / 1e3:.4f}")
    print(f"shift_signed_c = {shift:.4f}")
    print(f"shift_c = {abs(shift):.4f}")

    low, high = core_currents(Path(os.environ["SIGNOFF_DIR"]))
    print(f"core_ua_1v7 = {low:.4f}")
    print(f"core_ua_1v95 = {high:.4f}")
    print(f"core_change_pct = {100 * (high - low) / low:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
