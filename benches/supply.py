"""Supply bench: reading shift from 1.7 V to 1.95 V at 27 C, before trim, split by cause."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import VREF, Run, core_points, cpu_seconds, loop_runs
from benches.measure import charge_capacitance

LOW, HIGH = 1.7, 1.95
TEMP = 27.0
STEP = 10.0

# Shares of f that each cause may move from 1.7 V to 1.95 V, in %
BUDGETS = {"core": 0.15, "leg_ratio": 0.10, "cap": 0.05, "delay_reset": 0.10}


@dataclass(frozen=True)
class SupplyPoint:
    """The loop at one supply: the core-only point and the times of the loop's own periods.

    The core current is taken as its drop across Rb (I Rb), which a linear kit
    resistor turns into the current that R sets and the out leg copies. The
    supply current of the core would also carry the other branch and the
    start-up's pull-up, which move with the supply on their own.
    """

    frequency: float
    core: float
    leg: float
    pulse: float
    charge: float
    delay: float

    def __post_init__(self):
        for name in ("frequency", "core", "leg", "pulse", "charge", "delay"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, got {value!r}")

    @property
    def ratio(self):
        """Out-leg current over the core current, in A per volt of I Rb."""
        return self.leg / self.core

    @property
    def cap(self):
        """Effective charge capacitance of the ramp node, I_leg t / vref."""
        return charge_capacitance(self.leg, self.charge, VREF)

    @property
    def period(self):
        return self.pulse + self.charge + self.delay


def log_mean(first, second):
    """Logarithmic mean, for which log_mean * ln(second / first) = second - first."""
    if first == second:
        return first
    return (second - first) / math.log(second / first)


def split(low, high):
    """Shares of the frequency change from low to high supply, in % of f.

    The period is pulse + charge + delay, and charge = C vref / (ratio I_core).
    Each share is its own change of the period over the mean period, with the
    charge time's change split by logarithms, so the shares add up to the
    change of f over the mean of the two frequencies.
    """
    period = (low.period + high.period) / 2
    weight = 100 * log_mean(low.charge, high.charge) / period
    shares = {
        "core": weight * math.log(high.core / low.core),
        "leg_ratio": weight * math.log(high.ratio / low.ratio),
        "cap": -weight * math.log(high.cap / low.cap),
        "delay": -100 * (high.delay - low.delay) / period,
        "reset": -100 * (high.pulse - low.pulse) / period,
    }
    shares["delay_reset"] = shares["delay"] + shares["reset"]
    shares["total"] = float(100 * (high.frequency - low.frequency) / ((high.frequency + low.frequency) / 2))
    return shares


def supply_point(result, point):
    """SupplyPoint of one loop run and its core-only point."""
    parts = result.parts()
    return SupplyPoint(result.frequency, point.drop, point.leg, parts["pulse"], parts["charge"], parts["delay"])


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = [
        Run("low", TEMP, LOW),
        Run("high", TEMP, HIGH),
        Run("cool", TEMP - STEP, vdd),
        Run("warm", TEMP + STEP, vdd),
    ]
    points = core_points(runs)
    results = loop_runs(runs, title="Supply bench", points=points)
    frequencies = {name: result.frequency for name, result in results.items()}

    # Convert the shift through this corner's own slope
    slope = (frequencies["warm"] - frequencies["cool"]) / (2 * STEP)
    shift = (frequencies["high"] - frequencies["low"]) / slope
    print(f"f_1v7_mhz = {frequencies['low'] / 1e6:.6f}")
    print(f"f_1v95_mhz = {frequencies['high'] / 1e6:.6f}")
    print(f"slope_khz_per_c = {slope / 1e3:.4f}")
    print(f"shift_signed_c = {shift:.4f}")
    print(f"shift_c = {abs(shift):.4f}")

    # Print each cause at both supplies
    low = supply_point(results["low"], points["low"])
    high = supply_point(results["high"], points["high"])
    for label, value in (("1v7", low), ("1v95", high)):
        print(f"core_irb_mv_{label} = {value.core * 1e3:.5f}")
        print(f"leg_ua_{label} = {value.leg * 1e6:.5f}")
        print(f"cap_pf_{label} = {value.cap * 1e12:.5f}")
        print(f"delay_ns_{label} = {value.delay * 1e9:.4f}")
        print(f"reset_ns_{label} = {value.pulse * 1e9:.4f}")
    for cause, before, after in (("core", low.core, high.core), ("leg", low.leg, high.leg),
                                 ("leg_ratio", low.ratio, high.ratio), ("cap", low.cap, high.cap)):
        print(f"{cause}_change_pct = {100 * (after / before - 1):.4f}")

    # Split the frequency change by cause, each beside its budget
    shares = split(low, high)
    print(f"f_change_pct = {shares['total']:.4f}")
    for cause in ("core", "leg_ratio", "cap", "delay", "reset", "delay_reset"):
        print(f"{cause}_share_pct = {shares[cause]:.4f}")
        if cause in BUDGETS:
            print(f"{cause}_budget_pct = {BUDGETS[cause]:.2f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
