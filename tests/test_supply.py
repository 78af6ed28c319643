"""Supply split tests."""

import math

import pytest

from benches.loop import VREF
from benches.supply import BUDGETS, SupplyPoint, split


def point(core=11.3e-3, leg=3.9e-6, pulse=7.5e-9, delay=7.7e-9, cap=4.8e-12):
    """A SupplyPoint whose charge time gives the capacitance `cap` and whose frequency fits its period."""
    charge = cap * VREF / leg
    period = pulse + charge + delay
    return SupplyPoint(1 / period, core, leg, pulse, charge, delay)


def shares_of(low, high):
    shares = split(low, high)
    print("  " + ", ".join(f"{key} {value:+.4f}%" for key, value in shares.items()))
    return shares


def test_point_properties():
    print("case: ratio, capacitance and period of one supply point")
    value = point()
    assert value.cap == pytest.approx(4.8e-12, rel=1e-12)
    assert value.ratio == pytest.approx(3.9e-6 / 11.3e-3, rel=1e-12)
    assert value.period == pytest.approx(1 / value.frequency, rel=1e-12)


def test_core_current_alone():
    print("case: core current up 0.2%, out leg following it at a fixed ratio")
    low, high = point(), point(core=11.3e-3 * 1.002, leg=3.9e-6 * 1.002)
    shares = shares_of(low, high)
    weight = (high.charge - low.charge) / math.log(high.charge / low.charge) / ((low.period + high.period) / 2)
    assert shares["core"] == pytest.approx(100 * weight * math.log(1.002), rel=1e-9)
    assert 0.18 < shares["core"] < 0.2
    for cause in ("leg_ratio", "cap", "delay", "reset"):
        assert shares[cause] == pytest.approx(0.0, abs=1e-12)
    assert shares["total"] == pytest.approx(shares["core"], rel=1e-9)


def test_leg_ratio_alone():
    print("case: out-leg current up 0.1% with the core current fixed")
    shares = shares_of(point(), point(leg=3.9e-6 * 1.001))
    assert shares["leg_ratio"] == pytest.approx(shares["total"], rel=1e-9)
    assert shares["core"] == pytest.approx(0.0, abs=1e-12)
    assert shares["cap"] == pytest.approx(0.0, abs=1e-9)
    assert 0.09 < shares["leg_ratio"] < 0.1


def test_capacitance_lowers_frequency():
    print("case: ramp capacitance up 0.1% lowers f, down 0.1% raises it")
    rising = shares_of(point(), point(cap=4.8e-12 * 1.001))
    falling = shares_of(point(cap=4.8e-12 * 1.001), point())
    assert rising["cap"] < 0 < falling["cap"]
    assert rising["cap"] == pytest.approx(-falling["cap"], rel=1e-9)
    assert rising["cap"] == pytest.approx(rising["total"], rel=1e-9)


def test_delay_and_reset():
    print("case: 1 ns more delay and 0.5 ns less reset in a 550 ns period")
    low = point(cap=4.2e-12)
    high = point(cap=4.2e-12, delay=low.delay + 1e-9, pulse=low.pulse - 0.5e-9)
    shares = shares_of(low, high)
    period = (low.period + high.period) / 2
    assert shares["delay"] == pytest.approx(-100 * 1e-9 / period, rel=1e-12)
    assert shares["reset"] == pytest.approx(100 * 0.5e-9 / period, rel=1e-12)
    assert shares["delay_reset"] == pytest.approx(shares["delay"] + shares["reset"], rel=1e-12)
    assert shares["delay_reset"] == pytest.approx(shares["total"], rel=1e-9)


def test_causes_add_up_and_swap_sign():
    print("case: every cause at once adds up to the frequency change, and swapping the supplies negates it")
    low = point()
    high = point(core=11.3e-3 * 1.0022, leg=3.9e-6 * 1.0031, cap=4.8e-12 * 0.9977,
                 delay=low.delay - 0.17e-9, pulse=low.pulse - 0.3e-9)
    forward, backward = shares_of(low, high), shares_of(high, low)
    parts = ("core", "leg_ratio", "cap", "delay", "reset")
    assert sum(forward[cause] for cause in parts) == pytest.approx(forward["total"], abs=1e-9)
    for cause in parts + ("total",):
        assert backward[cause] == pytest.approx(-forward[cause], rel=1e-9)
    assert forward["core"] > forward["leg_ratio"] > 0


def test_budgets_are_the_plan():
    print("case: budgets of core, out-leg ratio, capacitance and delay with reset")
    assert BUDGETS == {"core": 0.15, "leg_ratio": 0.10, "cap": 0.05, "delay_reset": 0.10}


@pytest.mark.parametrize("field", ["frequency", "core", "leg", "pulse", "charge", "delay"])
@pytest.mark.parametrize("bad", [0.0, -1e-9, math.nan, None])
def test_point_refuses_missing_or_garbled(field, bad):
    print(f"case: {field} = {bad!r} is refused")
    values = dict(frequency=1.6e6, core=11.3e-3, leg=3.9e-6, pulse=7.5e-9, charge=600e-9, delay=7.7e-9)
    values[field] = bad
    with pytest.raises(ValueError, match=field):
        SupplyPoint(**values)
