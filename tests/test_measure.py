"""Waveform measurement tests."""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches.measure import (
    charge_capacitance,
    falling_edges,
    frequency,
    period_parts,
    period_spread,
    pulse_widths,
    read_wrdata,
    rising_edges,
    settle_time,
    whole_periods,
    window_drift,
    window_frequency,
    worst_abs,
    worst_magnitude,
)

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def square_wave(freq, duty=0.5, cycles=37, step=1e-9, ramp=0.01):
    """Sampled trapezoid wave starting low, edges `ramp` of a period long."""
    time = np.arange(0.0, cycles / freq, step)
    phase = (time * freq) % 1.0
    v = np.interp(phase, [0.0, ramp, duty, duty + ramp, 1.0], [0.0, VDD, VDD, 0.0, 0.0])
    return time, v


# Frequency and edges

def test_frequency_of_square_wave():
    print("case: 1.85 MHz square wave")
    time, v = square_wave(1.85e6)
    measured = frequency(time, v, VDD / 2, skip=2)
    print(f"  measured {measured:.1f} Hz")
    assert measured == pytest.approx(1.85e6, rel=1e-3)


def test_half_frequency_is_distinguished():
    print("case: 0.925 MHz wave against 1.85 MHz")
    time, v = square_wave(0.925e6)
    measured = frequency(time, v, VDD / 2, skip=2)
    print(f"  measured {measured:.1f} Hz")
    assert measured == pytest.approx(0.925e6, rel=1e-3)
    assert abs(measured / 1.85e6 - 1.0) > 0.4


def alternating_wave(first, second, periods, step=0.1e-9, width=4e-9):
    """osc pulses with periods alternating between `first` and `second`, `periods` of them."""
    lengths = [first if i % 2 == 0 else second for i in range(periods)]
    rises = np.concatenate([[100e-9], 100e-9 + np.cumsum(lengths)])
    time = np.arange(0.0, rises[-1] + 50e-9, step)
    v = np.zeros_like(time)
    for rise in rises:
        v[(time >= rise) & (time < rise + width)] = VDD
    return time, v


def test_frequency_takes_whole_pairs():
    print("case: periods alternating 540 and 560 ns, seven of them, then eight")
    for periods in (7, 8):
        time, v = alternating_wave(540e-9, 560e-9, periods)
        measured = frequency(time, v, VDD / 2)
        print(f"  {periods} periods: {measured:.2f} Hz")
        assert measured == pytest.approx(1 / 550e-9, rel=1e-6)

    # Check that the odd period would have biased the mean
    edges = rising_edges(*alternating_wave(540e-9, 560e-9, 7), VDD / 2)
    assert abs(7 / (edges[-1] - edges[0]) * 550e-9 - 1) > 1e-3


def test_rising_edges_interpolated():
    print("case: rising edge times on the ramps")
    freq, ramp = 1.85e6, 0.01
    time, v = square_wave(freq, duty=0.3, ramp=ramp)
    edges = rising_edges(time, v, VDD / 2)
    expected = (np.arange(edges.size) + ramp / 2) / freq
    assert edges.size == 37
    assert np.allclose(edges, expected, atol=1e-11)


def test_pulse_width_not_swapped():
    print("case: 30% duty, high time against low time")
    freq = 1.85e6
    period = 1.0 / freq
    time, v = square_wave(freq, duty=0.3)
    widths = pulse_widths(time, v, VDD / 2)
    print(f"  {widths.size} pulses, mean width {widths.mean() * 1e9:.2f} ns, period {period * 1e9:.2f} ns")
    assert widths.size == 37
    assert np.allclose(widths, 0.3 * period, rtol=5e-3)
    assert not np.any(np.isclose(widths, 0.7 * period, rtol=0.1))

    # Check the first rise comes before the first fall
    assert rising_edges(time, v, VDD / 2)[0] < falling_edges(time, v, VDD / 2)[0]


def test_too_few_edges():
    print("case: fewer than 3 edges after the skip")
    time, v = square_wave(1.85e6, cycles=4)
    assert frequency(time, v, VDD / 2, skip=1) == pytest.approx(1.85e6, rel=1e-3)
    with pytest.raises(ValueError, match="rising edges"):
        frequency(time, v, VDD / 2, skip=2)
    with pytest.raises(ValueError, match="rising edges"):
        frequency(time, np.zeros_like(time), VDD / 2)


def test_bad_waveform():
    print("case: malformed waveform arrays")
    with pytest.raises(ValueError, match="equal length"):
        rising_edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(ValueError, match="decrease"):
        rising_edges([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError, match="finite"):
        rising_edges([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5)


# Settling

def test_settle_time_exponential():
    print("case: 1 - exp(-t/tau) settling to 5%")
    tau = 2e-6
    time = np.arange(0.0, 30e-6, 5e-9)
    value = 1.0 - np.exp(-time / tau)
    measured = settle_time(time, value, 1.0)
    print(f"  measured {measured * 1e6:.4f} us, expected {tau * math.log(20) * 1e6:.4f} us")
    assert measured == pytest.approx(tau * math.log(20.0), rel=0.01)


def test_settle_time_from_start():
    print("case: settling measured from the end of a supply ramp")
    tau, start = 2e-6, 10e-6
    time = np.arange(0.0, 40e-6, 5e-9)
    value = np.where(time < start, 0.0, -(1.0 - np.exp(-(time - start) / tau)))
    measured = settle_time(time, value, -1.0, tolerance=0.05, start=start)
    assert measured == pytest.approx(tau * math.log(20.0), rel=0.01)


def test_settle_time_refusals():
    print("case: unsettled record, zero and NaN final value")
    tau = 2e-6
    time = np.arange(0.0, 4e-6, 5e-9)
    value = 1.0 - np.exp(-time / tau)
    with pytest.raises(ValueError, match="never settles"):
        settle_time(time, value, 1.0)
    with pytest.raises(ValueError, match="final"):
        settle_time(time, value, 0.0)
    with pytest.raises(ValueError, match="final"):
        settle_time(time, value, math.nan)


# Worst error

@pytest.mark.parametrize(
    "values, worst",
    [
        ([1.0, -3.0], -3.0),
        ([-3.0, 1.0], -3.0),
        ([3.0, -1.0], 3.0),
        ([-1.0, 3.0], 3.0),
        ([1.2, -3.0], -3.0),
    ],
)
def test_worst_magnitude(values, worst):
    print(f"case: worst of {values}")
    assert worst_magnitude(values) == worst
    assert worst_abs(values) == abs(worst)
    assert worst_abs(values) > 0.0


def test_worst_refusals():
    print("case: empty and NaN errors")
    with pytest.raises(ValueError, match="empty"):
        worst_magnitude([])
    with pytest.raises(ValueError, match="NaN"):
        worst_abs([1.0, math.nan, -3.0])


# Wrdata files

@pytest.fixture(scope="module")
def samples(tmp_path_factory):
    """Run the RC deck and return the folder with its two wrdata files."""
    folder = tmp_path_factory.mktemp("wrdata")
    shutil.copy(CASES / "rc_wrdata.cir", folder)
    subprocess.run(["ngspice", "-b", "rc_wrdata.cir"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder


def test_read_ngspice_samples(samples):
    print("case: ngspice wrdata samples, paired and single scale")
    paired = read_wrdata(samples / "rc_paired.txt", ["v(a)", "v(b)"])
    single = read_wrdata(samples / "rc_single.txt", ["v(a)", "v(b)"], single_scale=True)
    for data in (paired, single):
        assert set(data) == {"time", "v(a)", "v(b)"}
        assert data["time"].size == 78
        assert data["time"][-1] == pytest.approx(20e-9)
        assert data["v(a)"].max() == pytest.approx(1.8)
        assert 0.0 < data["v(b)"].max() < 1.8
    assert np.array_equal(paired["v(b)"], single["v(b)"])

    # Measure the 5 ns source pulse with its 1 ns edges
    assert np.allclose(rising_edges(paired["time"], paired["v(a)"], 0.9), [0.5e-9, 10.5e-9])
    assert np.allclose(pulse_widths(paired["time"], paired["v(a)"], 0.9), 6e-9)


def test_read_round_trip(tmp_path):
    print("case: written and read back")
    time = np.linspace(0.0, 1e-6, 11)
    first, second = np.sin(time * 1e6), np.cos(time * 1e6)
    path = tmp_path / "pair.txt"
    path.write_text("".join(f" {t:.8e}  {x:.8e}  {t:.8e}  {y:.8e} \n" for t, x, y in zip(time, first, second)))
    data = read_wrdata(path, ["x", "y"])
    assert np.allclose(data["time"], time)
    assert np.allclose(data["x"], first)
    assert np.allclose(data["y"], second)


def test_read_missing_file(tmp_path):
    print("case: missing wrdata file")
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


@pytest.mark.parametrize("text", ["", "\n  \n"], ids=["empty", "blank"])
def test_read_empty_file(tmp_path, text):
    print(f"case: empty wrdata file {text!r}")
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="empty"):
        read_wrdata(path, ["v(out)"])


def test_read_garbled_line(tmp_path):
    print("case: garbled line in wrdata file")
    path = tmp_path / "garbled.txt"
    path.write_text(" 0.0e+00  1.0e+00 \n 1.0e-09  1.x0e+00 \n 2.0e-09  1.0e+00 \n")
    with pytest.raises(ValueError, match=r"garbled.txt:2: non-numeric"):
        read_wrdata(path, ["v(out)"])


def test_read_wrong_column_count(tmp_path, samples):
    print("case: wrong column count in wrdata file")
    path = tmp_path / "columns.txt"
    path.write_text(" 0.0e+00  1.0e+00  0.0e+00 \n 1.0e-09  1.0e+00  2.0e+00 \n")
    with pytest.raises(ValueError, match=r"columns.txt:1: 3 columns, expected 2"):
        read_wrdata(path, ["v(out)"])
    with pytest.raises(ValueError, match="3 columns, expected 4"):
        read_wrdata(path, ["v(a)", "v(b)"])
    assert read_wrdata(path, ["v(a)", "v(b)"], single_scale=True)["v(b)"][1] == 2.0

    # Read a single-scale sample as paired
    with pytest.raises(ValueError, match="3 columns, expected 4"):
        read_wrdata(samples / "rc_single.txt", ["v(a)", "v(b)"])


def test_read_mismatched_time(tmp_path):
    print("case: paired layout whose time columns differ")
    path = tmp_path / "shifted.txt"
    path.write_text(" 0.0e+00  1.0e+00  0.0e+00  2.0e+00 \n 1.0e-09  1.0e+00  5.0e-10  2.0e+00 \n")
    with pytest.raises(ValueError, match="time column"):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_period_spread():
    print("case: pair spread of a regular, a swapping and a double-pulsing oscillator")
    regular = np.arange(20) * 540e-9
    assert period_spread(regular) == pytest.approx(0.0, abs=1e-9)

    # Periods alternating 0.9 and 1.1 us, as swapped loads give, hold whole pairs of 2 us
    swapping = np.concatenate([[0.0], np.cumsum([0.9e-6, 1.1e-6] * 6)])
    assert period_spread(swapping) == pytest.approx(0.0, abs=1e-9)

    # Pairs of 2.0, 2.2 and 2.0 us spread by 0.2 over the median 2.0 us, in either order,
    # and a trailing unpaired period of 5 us is left out
    uneven = np.concatenate([[0.0], np.cumsum([0.9e-6, 1.1e-6, 1.0e-6, 1.2e-6, 1.1e-6, 0.9e-6, 5e-6])])
    assert period_spread(uneven) == pytest.approx(0.1)
    reverse = np.concatenate([[0.0], np.cumsum([1.0e-6, 1.2e-6, 0.9e-6, 1.1e-6, 1.1e-6, 0.9e-6])])
    assert period_spread(reverse) == pytest.approx(0.1)

    # Add a spurious edge 50 ns after one pulse
    doubled = np.sort(np.append(regular, regular[7] + 50e-9))
    assert period_spread(doubled) > 0.4

    # Refuse too few or unordered edges
    with pytest.raises(ValueError, match="at least 5"):
        period_spread([0.0, 1e-6, 2e-6, 3e-6])
    with pytest.raises(ValueError, match="increasing"):
        period_spread([0.0, 2e-6, 1e-6, 3e-6, 4e-6])


# Edge interpolation on the simulator's own time points

def test_edge_interpolated_between_uneven_points():
    print("case: a linear edge sampled at uneven points crosses at its known time")
    time = np.array([0.0, 0.7e-9, 1.1e-9, 3.9e-9, 4.0e-9, 9.0e-9])
    v = np.interp(time, [0.0, 1.0e-9, 3.0e-9, 9.0e-9], [0.0, 0.0, 1.8, 1.8])

    # The samples at 1.1 ns and 3.9 ns straddle 0.9 V, which the edge passes at 2 ns
    crossing = 1.1e-9 + (0.9 - v[2]) * (3.9e-9 - 1.1e-9) / (v[3] - v[2])
    assert rising_edges(time, v, 0.9) == pytest.approx([crossing], abs=1e-18)
    assert falling_edges(time, v, 0.9).size == 0
    assert rising_edges(time, -v, -0.9).size == 0


# Window of whole periods

def test_whole_periods_skip_settling_and_stop_at_count():
    print("case: 2 settling periods, 8 measured, then a slower tail")
    periods = np.array([500e-9, 540e-9] + [550e-9] * 8 + [700e-9] * 5)
    edges = np.concatenate([[1e-6], 1e-6 + np.cumsum(periods)])
    window = whole_periods(edges, 2, 8)
    assert window.size == 9
    assert window[0] == edges[2] and window[-1] == edges[10]
    assert window_frequency(window) == pytest.approx(1 / 550e-9, rel=1e-12)

    # Check that neither the settling nor the tail enters
    assert window_frequency(edges) < 0.95 / 550e-9
    assert window_frequency(whole_periods(edges, 0, 8)) > 1.001 / 550e-9


def test_whole_periods_refusals():
    print("case: too few, unordered and non-finite edges")
    edges = np.arange(10) * 550e-9
    with pytest.raises(ValueError, match="need 11"):
        whole_periods(edges, 2, 8)
    assert whole_periods(edges, 1, 8).size == 9
    with pytest.raises(ValueError, match="increasing"):
        whole_periods(edges[::-1], 0, 8)
    with pytest.raises(ValueError, match="finite"):
        whole_periods(np.append(edges, math.nan), 0, 8)
    with pytest.raises(ValueError, match="count"):
        whole_periods(edges, 0, 0)
    with pytest.raises(ValueError, match="even"):
        whole_periods(edges, 0, 7)
    with pytest.raises(ValueError, match="at least 2"):
        window_frequency([1e-6])


def test_window_drift_sign_and_size():
    print("case: a period growing 100 ppm from the first half to the second, and the reverse")
    growing = np.concatenate([[0.0], np.cumsum([550e-9] * 4 + [550e-9 * 1.0001] * 4)])
    shrinking = np.concatenate([[0.0], np.cumsum([550e-9 * 1.0001] * 4 + [550e-9] * 4)])
    assert window_drift(growing) == pytest.approx(1e-4, rel=1e-6)
    assert window_drift(shrinking) == pytest.approx(-1e-4 / 1.0001, rel=1e-6)
    assert window_drift(np.arange(9) * 550e-9) == pytest.approx(0.0, abs=1e-12)

    # Read alternating periods as no drift
    alternating = np.concatenate([[0.0], np.cumsum([540e-9, 560e-9] * 4)])
    assert window_drift(alternating) == pytest.approx(0.0, abs=1e-12)

    # Leave the middle pair out of an odd number of pairs
    odd = np.concatenate([[0.0], np.cumsum([550e-9, 550e-9, 600e-9, 600e-9, 550e-9, 550e-9])])
    assert window_drift(odd) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(ValueError, match="at least 4"):
        window_drift([0.0, 550e-9, 1100e-9])
    with pytest.raises(ValueError, match="even number"):
        window_drift(np.arange(6) * 550e-9)
    with pytest.raises(ValueError, match="increasing"):
        window_drift([0.0, 550e-9, 500e-9, 1000e-9, 1500e-9])


# Reset pulse, charge time and delay of each period

def loop_wave(period=550e-9, pulse=15e-9, delay=7e-9, cycles=12, step=0.1e-9, edge=1e-9):
    """osc pulses and a ramp that crosses 0.5 V `delay` before each rise; the reference dips after each reset."""
    charge = period - pulse - delay
    time = np.arange(0.0, cycles * period, step)
    phase = time % period
    osc = np.interp(phase, [0.0, edge, pulse - edge / 2, pulse + edge / 2, period - edge, period],
                    [0.9, VDD, VDD, 0.0, 0.0, 0.9])
    slope = 0.5 / charge
    ramp = np.where(phase < pulse, 1e-4, slope * (phase - pulse))
    reference = 0.5 - 0.03 * np.exp(-phase / 5e-9)
    return time, osc, ramp, reference, (pulse, charge, delay)


def test_period_parts_known_loop():
    print("case: pulse 15 ns, delay 7 ns, charge 528 ns in a 550 ns period")
    time, osc, ramp, reference, expected = loop_wave()
    edges = rising_edges(time, osc, VDD / 2)
    window = whole_periods(edges, 2, 8)
    parts = period_parts(time, osc, ramp, reference, VDD / 2, window)
    print(f"  {', '.join(f'{key} {value * 1e9:.3f} ns' for key, value in parts.items())}")
    for key, value in zip(("pulse", "charge", "delay"), expected):
        assert parts[key] == pytest.approx(value, abs=2e-12)
    assert sum(parts.values()) == pytest.approx(1 / window_frequency(window), rel=1e-12)


def test_period_parts_tell_pulse_from_delay():
    print("case: swapping the pulse and the delay swaps the parts")
    time, osc, ramp, reference, _ = loop_wave(pulse=7e-9, delay=15e-9)
    window = whole_periods(rising_edges(time, osc, VDD / 2), 2, 8)
    parts = period_parts(time, osc, ramp, reference, VDD / 2, window)
    assert parts["pulse"] == pytest.approx(7e-9, abs=2e-12)
    assert parts["delay"] == pytest.approx(15e-9, abs=2e-12)


def test_period_parts_refusals():
    print("case: no crossing of the reference, no falling edge, bad window")
    time, osc, ramp, reference, _ = loop_wave()
    window = whole_periods(rising_edges(time, osc, VDD / 2), 2, 8)
    with pytest.raises(ValueError, match="does not cross"):
        period_parts(time, osc, 0.9 * ramp, reference, VDD / 2, window)
    with pytest.raises(ValueError, match="0 falling"):
        period_parts(time, np.full_like(osc, VDD), ramp, reference, VDD / 2, window)
    with pytest.raises(ValueError, match="at least 2"):
        period_parts(time, osc, ramp, reference, VDD / 2, window[:1])
    with pytest.raises(ValueError, match="equal length"):
        period_parts(time, osc, ramp[:-1], reference, VDD / 2, window)


# Charge capacitance

def test_charge_capacitance():
    print("case: 4 uA for 530 ns to 0.5 V is 4.24 pF")
    assert charge_capacitance(4e-6, 530e-9, 0.5) == pytest.approx(4.24e-12, rel=1e-12)
    assert charge_capacitance(4e-6, 530e-9, 0.25) == pytest.approx(8.48e-12, rel=1e-12)
    assert charge_capacitance(2e-6, 530e-9, 0.5) == pytest.approx(2.12e-12, rel=1e-12)
    for values in ((0.0, 530e-9, 0.5), (4e-6, -1e-9, 0.5), (4e-6, 530e-9, math.nan), (None, 530e-9, 0.5)):
        with pytest.raises(ValueError, match="positive"):
            charge_capacitance(*values)
