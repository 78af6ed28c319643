"""Error and noise model tests."""

import math

import numpy as np
import pytest

import benches.model as bench
from benches.loop import CorePoint, Run
from benches.measure import cycle_parts
from model.design import ALPHA, BETA, DEGENERATION
from model.error import (
    FAST_WINDOW,
    FINE_WINDOW,
    VREF,
    BlockPoint,
    Model,
    core_current,
    count_bounds,
    count_noise,
    edge_jitter,
    lsb_c,
    period,
    sweep,
    thermal_voltage,
    trimmed_error,
    trip_point,
    worst_error,
)
from model.trim import KELVIN, Trim, rho

TEMPS = (-40, -20, 0, 27, 50, 75, 100, 125)
R0 = 14.2e3
CAP = 4.0e-12
DELAY = 14e-9
PULSE = 4e-9


def ideal_points(alpha=ALPHA, beta=BETA, cap=CAP):
    """Block points whose period is exactly A rho(T) / T_K + B."""
    return [BlockPoint(temp, 0.0, 1.0, R0 * rho(temp, alpha, beta), cap, DELAY, PULSE) for temp in TEMPS]


def test_thermal_voltage_and_core_current():
    print("case: VT at 27 C and the core current of a 14.2 kOhm core")
    assert thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)
    assert core_current(27.0, 0.0, R0) == pytest.approx(25.865e-3 * math.log(8) / R0, rel=1e-4)
    assert core_current(27.0, 1e-3, R0) - core_current(27.0, 0.0, R0) == pytest.approx(1e-3 / R0)


def test_period_parts():
    print("case: 4 pF to 0.5 V at 4 uA is 500 ns, plus 20 ns of delay")
    assert period(4e-12, 4e-6, 20e-9) == pytest.approx(520e-9)
    assert period(8e-12, 4e-6, 20e-9) == pytest.approx(1020e-9)
    assert period(4e-12, 8e-6, 20e-9) == pytest.approx(270e-9)


def test_lsb():
    print("case: 5 kHz/K gives 0.195 C fine and 1.56 C fast; a falling slope is refused")
    assert lsb_c(5e3, FINE_WINDOW) == pytest.approx(0.1953125)
    assert lsb_c(5e3, FAST_WINDOW) == pytest.approx(1.5625)
    with pytest.raises(ValueError):
        lsb_c(-5e3, FINE_WINDOW)


def test_count_bounds():
    print("case: 1.85 MHz in 128 us holds 236 or 237 pulses, 2 MHz exactly 256")
    assert count_bounds(1.85e6, FAST_WINDOW) == (236, 237)
    assert count_bounds(2e6, FAST_WINDOW) == (256, 256)
    with pytest.raises(ValueError):
        count_bounds(0.0, FAST_WINDOW)


def test_jitter_and_count_noise():
    print("case: 1 mV over a gain of 10 on 1 mV/ns is 100 ps; 2000 periods of 500 ns add up")
    assert edge_jitter(1e-3, 10.0, 1e6) == pytest.approx(100e-12)
    assert edge_jitter(1e-3, 20.0, 1e6) == pytest.approx(50e-12)
    assert count_noise(100e-12, 500e-9, 1e-3) == pytest.approx(math.sqrt(2000) * 2e-4)
    for bad in ((0.0, 10.0, 1e6), (1e-3, float("nan"), 1e6), (1e-3, 10.0, None)):
        with pytest.raises(ValueError):
            edge_jitter(*bad)


def test_model_holds_the_block_figures():
    print("case: the model period at each block temperature is that block's own")
    points = ideal_points()
    model = Model(points)
    for point in points:
        assert model.period(point.temp) == pytest.approx(point.period, rel=1e-12)
    expected = CAP * VREF * R0 * rho(27.0, ALPHA, BETA) / (thermal_voltage(27.0) * math.log(8)) + DELAY + PULSE
    assert model.period(27.0) == pytest.approx(expected, rel=1e-12)


def test_model_slope_and_lsb():
    print("case: the slope at 27 C against a fine difference of the ideal period")
    model = Model(ideal_points())

    def exact(temp):
        return 1 / (CAP * VREF * R0 * rho(temp, ALPHA, BETA) / (thermal_voltage(temp) * math.log(8)) + DELAY + PULSE)

    slope = (exact(27.001) - exact(26.999)) / 0.002
    assert model.slope(27.0) == pytest.approx(slope, rel=2e-3)
    assert model.lsb(27.0, FINE_WINDOW) == pytest.approx(1 / (slope * FINE_WINDOW), rel=2e-3)
    assert model.lsb(27.0, FAST_WINDOW) == pytest.approx(8 * model.lsb(27.0, FINE_WINDOW), rel=1e-9)

    # Twice the capacitance halves the slope near enough
    doubled = Model(ideal_points(cap=2 * CAP))
    assert 1.8 < doubled.lsb(27.0, FINE_WINDOW) / model.lsb(27.0, FINE_WINDOW) < 2.05


def test_ideal_model_trims_exactly():
    print("case: a period in the trim's own form reads back every temperature")
    model = Model(ideal_points())
    at, error = worst_error(model.frequency, sweep(), ALPHA, BETA)
    assert abs(error) < 1e-3

    # A quadratic TC of the other sign in the trim leaves about -1.6 C at -40 C
    at, error = worst_error(model.frequency, sweep(), ALPHA, -BETA)
    assert at == -40 and -1.8 < error < -1.4


def test_quantisation_error():
    print("case: with quantisation the ideal model errs by about a fine LSB, not more")
    model = Model(ideal_points())
    lsb = model.lsb(27.0, FINE_WINDOW)
    at, error = worst_error(model.frequency, sweep(), ALPHA, BETA, FINE_WINDOW)
    print(f"  worst {error:+.4f} C at {at} C, LSB {lsb:.4f} C")
    assert 0.3 * lsb < abs(error) < 4 * lsb
    fast = worst_error(model.frequency, sweep(), ALPHA, BETA, FAST_WINDOW)[1]
    assert abs(fast) > 3 * abs(error)


@pytest.mark.parametrize("first, second", [(0.004, 0.002), (0.002, 0.004)])
def test_worst_error_in_both_orders(first, second):
    print(f"case: frequency off by +{first} at -40 C and -{second} at 125 C, worst picked with its sign")
    model = Model(ideal_points())

    def bent(temp):
        scale = 1 + (first if temp == -40 else -second if temp == 125 else 0.0)
        return model.frequency(temp) * scale

    at, error = worst_error(bent, [-40.0, 27.0, 125.0], ALPHA, BETA)
    if first > second:
        assert at == -40 and error > 0
    else:
        assert at == 125 and error < 0
    assert abs(trimmed_error(bent, 27.0, ALPHA, BETA)) < 1e-3


def test_model_refuses_bad_blocks():
    print("case: too few or repeated temperatures, a point outside the runs, a negative capacitance")
    points = ideal_points()
    with pytest.raises(ValueError):
        Model(points[:3])
    with pytest.raises(ValueError):
        Model(points + [points[0]])
    with pytest.raises(ValueError):
        Model(points).period(130.0)
    with pytest.raises(ValueError):
        BlockPoint(27.0, 0.0, 1.0, R0, -CAP, DELAY, PULSE)
    with pytest.raises(ValueError):
        BlockPoint(27.0, float("nan"), 1.0, R0, CAP, DELAY, PULSE)


def two_cycles(charge=500e-9, delay=14e-9, pulse=4e-9, step=0.1e-9, more=()):
    """Record of an empty ramp through two resets, with a first cycle 10% longer.

    Each (charge, delay) in `more` adds a cycle after the second.
    """
    cycles = [(1.1 * charge, delay), (charge, delay)] + list(more)
    time = np.arange(0.0, sum(c + d + pulse for c, d in cycles) + 0.2 * charge, step)
    osc = np.zeros_like(time)
    ramp = np.zeros_like(time)
    start = 0.0
    for length, delay in cycles:
        cross = start + length
        rise = cross + delay
        fall = rise + pulse
        charging = (time >= start) & (time < rise)
        ramp[charging] = VREF * (time[charging] - start) / length
        osc[(time >= rise) & (time < fall)] = 1.8
        start = fall
    keep = time <= start + step
    return time[keep], osc[keep], ramp[keep], np.full(keep.sum(), VREF - 1e-6)


def test_cycle_parts_known_answer():
    print("case: 500 ns charge, 14 ns delay and 4 ns pulse of the second cycle")
    time, osc, ramp, reference = two_cycles()
    parts = cycle_parts(time, osc, ramp, reference, 0.9)
    assert parts["charge"] == pytest.approx(500e-9, abs=0.3e-9)
    assert parts["delay"] == pytest.approx(14e-9, abs=0.3e-9)
    assert parts["pulse"] == pytest.approx(4e-9, abs=0.2e-9)


def test_cycle_parts_mean_of_two_cycles():
    print("case: the last two cycles, 500 ns and 550 ns of charge, 14 ns and 10 ns of delay")
    time, osc, ramp, reference = two_cycles(more=[(550e-9, 10e-9)])
    one = cycle_parts(time, osc, ramp, reference, 0.9)
    two = cycle_parts(time, osc, ramp, reference, 0.9, cycles=2)
    assert one["charge"] == pytest.approx(550e-9, abs=0.3e-9)
    assert two["charge"] == pytest.approx(525e-9, abs=0.3e-9)
    assert two["delay"] == pytest.approx(12e-9, abs=0.3e-9)
    assert two["pulse"] == pytest.approx(4e-9, abs=0.2e-9)
    with pytest.raises(ValueError, match="3 whole cycles"):
        cycle_parts(time, osc, ramp, reference, 0.9, cycles=3)
    with pytest.raises(ValueError, match="at least 1"):
        cycle_parts(time, osc, ramp, reference, 0.9, cycles=0)


def test_cycle_parts_refuses_broken_records():
    print("case: a record cut before the second reset ends, and a ramp that never crosses")
    time, osc, ramp, reference = two_cycles()
    cut = time < time[-1] - 3e-9
    with pytest.raises(ValueError):
        cycle_parts(time[cut][: cut.sum() // 2], osc[cut][: cut.sum() // 2], ramp[cut][: cut.sum() // 2],
                    reference[cut][: cut.sum() // 2], 0.9)
    with pytest.raises(ValueError):
        cycle_parts(time, osc, 0.5 * ramp, reference, 0.9)


def test_resistor_copy_of_the_core(tmp_path):
    print("case: R is 66 segments from the top of degeneration to its bottom, Rb two from pg to pc, substrate on ground")
    degeneration = bench.resistor_copy(*bench.DEGENERATION, "deg")
    bias = bench.resistor_copy(*bench.CASCODE_BIAS, "bias")
    assert len(degeneration) == len(DEGENERATION) == 66 and len(bias) == 2
    assert all(" vss " not in line for line in degeneration + bias)
    assert degeneration[0].split()[1] == "deg_top" and degeneration[-1].split()[2] == "deg_bottom"
    assert bias[0].split()[1] == "bias_pg" and bias[-1].split()[2] == "bias_pc"
    empty = tmp_path / "empty.spice"
    empty.write_text("* no resistors here\n")
    with pytest.raises(RuntimeError, match="no resistor"):
        bench.resistor_copy(empty, *bench.DEGENERATION[1:], "deg")
    with pytest.raises(RuntimeError, match="does not reach"):
        bench.resistor_copy(bench.DEGENERATION[0], bench.DEGENERATION[1], "top", "e8", "deg")


def test_resistances_refuse_a_missing_value(monkeypatch, tmp_path):
    print("case: a resistor run that printed one value too few fails")
    monkeypatch.setattr(bench, "ngspice", lambda deck, folder, name: "t_27_deg = 14200\n")
    with pytest.raises(RuntimeError):
        bench.resistances("header.spice", tmp_path, [27])
    monkeypatch.setattr(bench, "ngspice", lambda deck, folder, name: "t_27_deg = 14200\nt_27_bias = -10\n")
    with pytest.raises(RuntimeError):
        bench.resistances("header.spice", tmp_path, [27])


def test_block_point_from_runs():
    print("case: 4 uA through a 10 kOhm Rb, a leg of 4.02 uA and a 515 ns charge")
    run = Run("t_27", 27.0, 1.8)
    point = CorePoint(pg=1.25, pc=1.21, ng=1.1, supply=12e-6, leg=4.02e-6)
    parts = {"charge": 515e-9, "delay": 14e-9, "pulse": 4e-9}
    block = bench.block_point(run, point, 14.2e3, 10e3, parts)
    assert block.ratio == pytest.approx(4.02e-6 / 4e-6)
    assert block.offset == pytest.approx(4e-6 * 14.2e3 - thermal_voltage(27.0) * math.log(8))
    assert block.leg == pytest.approx(4.02e-6, rel=1e-12)
    assert block.cap == pytest.approx(4.02e-6 * 515e-9 / VREF)
    assert block.period == pytest.approx(515e-9 + 18e-9, rel=1e-12)


def test_trip_point_of_an_ideal_model():
    print("case: an ideal model sets hot within one fast count below 110 C")
    model = Model(ideal_points())
    trim = Trim.from_frequencies(model.frequency(0), model.frequency(100), ALPHA, BETA)
    code, earliest, latest = trip_point(model.frequency, trim, 110.0)
    lsb = model.lsb(110.0, FAST_WINDOW)
    print(f"  trip {code}, hot from {earliest:.3f} C to {latest:.3f} C, fast LSB {lsb:.3f} C")
    assert code == round(model.frequency(110.0) * FAST_WINDOW)
    assert model.frequency(earliest) * FAST_WINDOW == pytest.approx(code - 1, abs=1e-6)
    assert model.frequency(latest) * FAST_WINDOW == pytest.approx(code, abs=1e-6)
    assert earliest < latest
    assert latest - earliest == pytest.approx(lsb, rel=0.05)
    assert abs(latest - 110.0) <= 0.5 * lsb + 1e-3


def test_trip_point_carries_the_trim_error():
    print("case: a model 0.5% fast at 110 C, trimmed exactly at 0 and 100 C, sets hot early")
    model = Model(ideal_points())
    frequency_at = lambda temp: model.frequency(temp) * (1 + 0.005 * max(temp - 100.0, 0.0) / 10.0)
    trim = Trim.from_frequencies(frequency_at(0), frequency_at(100), ALPHA, BETA)
    code, earliest, latest = trip_point(frequency_at, trim, 110.0)
    ideal = trip_point(model.frequency, trim, 110.0)
    error = trimmed_error(frequency_at, 110.0, ALPHA, BETA)
    print(f"  trim error {error:+.3f} C, hot from {earliest:.3f} C to {latest:.3f} C against {ideal[1]:.3f} to {ideal[2]:.3f} C")
    assert error > 0.5
    assert code == ideal[0]
    assert latest < ideal[2] - 0.5 * error


def test_trip_point_refusals():
    print("case: a trip outside the range or a count that is never reached is refused")
    model = Model(ideal_points())
    trim = Trim.from_frequencies(model.frequency(0), model.frequency(100), ALPHA, BETA)
    with pytest.raises(ValueError, match="outside the sensor's range"):
        trip_point(model.frequency, trim, 130.0)
    with pytest.raises(ValueError, match="never crosses"):
        trip_point(lambda temp: 0.5 * model.frequency(temp), trim, 110.0)
