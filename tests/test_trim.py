"""Two-point trim tests."""

import itertools
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.trim import (
    Trim,
    fit,
    period_at,
    period_from_code,
    period_from_frequency,
    rho,
    temperature,
)

ROOT = Path(__file__).resolve().parents[1]
A = 2.2e-4
B = 15e-9
FINE_WINDOW_S = 1024e-6
SWEEP_C = np.arange(-40.0, 125.0 + 1.0, 5.0)
COEFFICIENTS = [
    pytest.param(5e-4, 1e-6, id="alpha5e-4_beta1e-6"),
    pytest.param(0.0, 0.0, id="alpha0_beta0"),
]


def exact_trim(alpha, beta):
    return Trim.from_periods(period_at(0.0, A, B, alpha, beta), period_at(100.0, A, B, alpha, beta), alpha, beta)


def misreads(read, truth_c):
    """True when a reading fails or lands more than 1 C from the truth."""
    try:
        value = read()
    except ValueError as error:
        print(f"  {truth_c:+6.1f} C refused: {error}")
        return True
    print(f"  {truth_c:+6.1f} C read as {value:+.3f} C")
    return abs(value - truth_c) > 1.0


@pytest.mark.parametrize("alpha, beta", COEFFICIENTS)
def test_rho_reference(alpha, beta):
    print(f"case: rho at 30 C, alpha = {alpha}, beta = {beta}")
    assert rho(30.0, alpha, beta) == 1.0
    assert rho(40.0, alpha, beta) == pytest.approx(1.0 + 10.0 * alpha + 100.0 * beta)


@pytest.mark.parametrize("alpha, beta", COEFFICIENTS)
def test_fit_recovers_model(alpha, beta):
    print(f"case: fit recovers A and B, alpha = {alpha}, beta = {beta}")
    a, b = fit(period_at(0.0, A, B, alpha, beta), period_at(100.0, A, B, alpha, beta), alpha, beta)
    assert a == pytest.approx(A, rel=1e-9)
    assert b == pytest.approx(B, rel=1e-6)


@pytest.mark.parametrize("alpha, beta", COEFFICIENTS)
def test_sweep_within_hundredth(alpha, beta):
    print(f"case: -40 to 125 C sweep, alpha = {alpha}, beta = {beta}")
    trim = exact_trim(alpha, beta)
    worst = 0.0
    for temp_c in SWEEP_C:
        frequency = 1.0 / period_at(temp_c, A, B, alpha, beta)
        error = trim.reading(frequency=frequency) - temp_c
        assert abs(error) < 0.01, f"{temp_c} C read with error {error} C"
        worst = max(worst, abs(error))
    print(f"  worst error {worst:.2e} C over {SWEEP_C.size} points")


@pytest.mark.parametrize("alpha, beta", COEFFICIENTS)
def test_doubled_a_is_caught(alpha, beta):
    print(f"case: trim holding twice the true A, alpha = {alpha}, beta = {beta}")
    good = exact_trim(alpha, beta)
    doubled = Trim(2.0 * good.a, good.b, alpha, beta)
    for temp_c in SWEEP_C:
        frequency = 1.0 / period_at(temp_c, A, B, alpha, beta)
        assert misreads(lambda: doubled.reading(frequency=frequency), temp_c)


@pytest.mark.parametrize("alpha, beta", COEFFICIENTS)
def test_wrongly_scaled_calibration_is_caught(alpha, beta):
    print(f"case: calibration periods scaled by 2, alpha = {alpha}, beta = {beta}")
    scaled = Trim.from_periods(
        2.0 * period_at(0.0, A, B, alpha, beta),
        2.0 * period_at(100.0, A, B, alpha, beta),
        alpha, beta,
    )
    assert scaled.a == pytest.approx(2.0 * A, rel=1e-9)
    for temp_c in SWEEP_C:
        frequency = 1.0 / period_at(temp_c, A, B, alpha, beta)
        assert misreads(lambda: scaled.reading(frequency=frequency), temp_c)


@pytest.mark.parametrize("alpha, beta", COEFFICIENTS)
def test_swapped_calibration_is_caught(alpha, beta):
    print(f"case: 0 C and 100 C points exchanged, alpha = {alpha}, beta = {beta}")
    period_0 = period_at(0.0, A, B, alpha, beta)
    period_100 = period_at(100.0, A, B, alpha, beta)

    # Check the keyword order is the one honoured
    a, _ = fit(period_100=period_100, period_0=period_0, alpha=alpha, beta=beta)
    assert a == pytest.approx(A, rel=1e-9)

    with pytest.raises(ValueError, match="swapped"):
        fit(period_100, period_0, alpha, beta)
    with pytest.raises(ValueError, match="swapped"):
        Trim.from_frequencies(1.0 / period_100, 1.0 / period_0, alpha, beta)
    with pytest.raises(ValueError, match="swapped"):
        Trim.from_codes(FINE_WINDOW_S / period_100, FINE_WINDOW_S / period_0, FINE_WINDOW_S, alpha, beta)
    for temp_c in (-40.0, 27.0, 125.0):
        frequency = 1.0 / period_at(temp_c, A, B, alpha, beta)
        assert misreads(lambda: Trim.from_periods(period_100, period_0, alpha, beta).reading(frequency=frequency), temp_c)


def quantisation_bound(temp_c, alpha, beta, code_error):
    """Worst reading error from code errors up to code_error at the reading and at both calibration points."""
    exact = {t: FINE_WINDOW_S / period_at(t, A, B, alpha, beta) for t in (0.0, 100.0, temp_c)}
    trim = Trim.from_codes(exact[0.0], exact[100.0], FINE_WINDOW_S, alpha, beta)

    # Bound the reading's own code
    reading = abs(trim.reading(exact[temp_c] + code_error) - trim.reading(exact[temp_c] - code_error)) / 2.0

    # Bound the calibration codes
    calibration = 0.0
    for shift_0, shift_100 in itertools.product((-code_error, code_error), repeat=2):
        shifted = Trim.from_codes(exact[0.0] + shift_0, exact[100.0] + shift_100, FINE_WINDOW_S, alpha, beta)
        calibration = max(calibration, abs(shifted.reading(exact[temp_c]) - temp_c))
    return reading + calibration


@pytest.mark.parametrize("alpha, beta", COEFFICIENTS)
@pytest.mark.parametrize("counter", ["round", "floor"])
def test_integer_codes_within_quantisation(alpha, beta, counter):
    print(f"case: 1024 us codes by {counter}, alpha = {alpha}, beta = {beta}")
    quantise = np.round if counter == "round" else np.floor
    code_error = 0.5 if counter == "round" else 1.0

    def code(temp_c):
        return int(quantise(FINE_WINDOW_S / period_at(temp_c, A, B, alpha, beta)))

    trim = Trim.from_codes(code(0.0), code(100.0), FINE_WINDOW_S, alpha, beta)
    worst_error = 0.0
    worst_bound = 0.0
    for temp_c in SWEEP_C:
        error = abs(trim.reading(code(temp_c)) - temp_c)
        bound = quantisation_bound(temp_c, alpha, beta, code_error)
        assert error <= bound + 1e-9, f"{temp_c} C: error {error} C over bound {bound} C"
        worst_error = max(worst_error, error)
        worst_bound = max(worst_bound, bound)
    print(f"  worst error {worst_error:.3f} C, worst bound {worst_bound:.3f} C")


@pytest.mark.parametrize(
    "value, message",
    [
        (None, "code is missing"),
        ("1371", "code must be a number"),
        (float("nan"), "code is NaN"),
        (0, "code must be positive"),
        (-1371, "code must be positive"),
    ],
    ids=["missing", "text", "nan", "zero", "negative"],
)
def test_bad_code(value, message):
    print(f"case: code {value!r}")
    with pytest.raises(ValueError, match=message):
        period_from_code(value, FINE_WINDOW_S)
    trim = Trim.from_codes(1500, 1900, FINE_WINDOW_S, 5e-4, 1e-6)
    with pytest.raises(ValueError, match=message):
        trim.reading(value)
    with pytest.raises(ValueError, match=message.replace("code", "code_0")):
        Trim.from_codes(value, 1900, FINE_WINDOW_S, 5e-4, 1e-6)


@pytest.mark.parametrize(
    "value, message",
    [
        (None, "frequency is missing"),
        ("1.4e6", "frequency must be a number"),
        (float("nan"), "frequency is NaN"),
        (0.0, "frequency must be positive"),
        (-1.4e6, "frequency must be positive"),
    ],
    ids=["missing", "text", "nan", "zero", "negative"],
)
def test_bad_frequency(value, message):
    print(f"case: frequency {value!r}")
    with pytest.raises(ValueError, match=message):
        period_from_frequency(value)
    trim = Trim.from_frequencies(1.2e6, 1.6e6, 5e-4, 1e-6)
    with pytest.raises(ValueError, match=message):
        trim.reading(frequency=value)


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, -1e-6], ids=["missing", "nan", "zero", "negative"])
def test_bad_period(value):
    print(f"case: period {value!r}")
    with pytest.raises(ValueError, match="period"):
        temperature(value, A, B, 5e-4, 1e-6)
    with pytest.raises(ValueError, match="period_0"):
        fit(value, 7e-7, 5e-4, 1e-6)


def test_equal_calibration_points():
    print("case: equal calibration points")
    with pytest.raises(ValueError, match="equal"):
        fit(7e-7, 7e-7, 5e-4, 1e-6)
    with pytest.raises(ValueError, match="equal"):
        Trim.from_codes(1400, 1400, FINE_WINDOW_S, 5e-4, 1e-6)


def test_out_of_range_period():
    print("case: period far outside the physical range")
    with pytest.raises(ValueError, match="no temperature"):
        temperature(period_at(300.0, A, B, 0.0, 0.0), A, B, 0.0, 0.0)


def run_cli(*arguments):
    print("  python3 -m model.trim " + " ".join(arguments))
    return subprocess.run(
        [sys.executable, "-m", "model.trim", *arguments],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_cli_frequencies():
    print("case: command line from frequencies")
    alpha, beta = 5e-4, 1e-6
    f0, f100, f = (1.0 / period_at(t, A, B, alpha, beta) for t in (0.0, 100.0, 27.0))
    result = run_cli("--alpha", str(alpha), "--beta", str(beta), "--f0", repr(f0), "--f100", repr(f100), "--f", repr(f))
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"reading_c = (\S+)\n", result.stdout)
    assert match, result.stdout
    assert float(match.group(1)) == pytest.approx(27.0, abs=0.01)


def test_cli_negative_coefficient():
    print("case: command line with a negative alpha")
    alpha, beta = -1e-3, 0.0
    f0, f100, f = (1.0 / period_at(t, A, B, alpha, beta) for t in (0.0, 100.0, 85.0))
    result = run_cli("--alpha", str(alpha), "--beta", str(beta), "--f0", repr(f0), "--f100", repr(f100), "--f", repr(f))
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"reading_c = (\S+)\n", result.stdout)
    assert match, result.stdout
    assert float(match.group(1)) == pytest.approx(85.0, abs=0.01)


def test_cli_codes():
    print("case: command line from codes")
    alpha, beta = 5e-4, 1e-6
    code0, code100, code = (round(FINE_WINDOW_S / period_at(t, A, B, alpha, beta)) for t in (0.0, 100.0, 27.0))
    result = run_cli(
        "--alpha", str(alpha), "--beta", str(beta),
        "--code0", str(code0), "--code100", str(code100), "--code", str(code), "--window", "1024e-6",
    )
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"reading_c = (\S+)\n", result.stdout)
    assert match, result.stdout
    assert float(match.group(1)) == pytest.approx(27.0, abs=quantisation_bound(27.0, alpha, beta, 0.5))


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--f0", "1.2e6", "--f100", "1.6e6", "--f", "-1.4e6"], "frequency must be positive"),
        (["--f0", "1.2e6", "--f100", "1.6e6", "--f", "nan"], "frequency is NaN"),
        (["--f0", "1.2e6", "--f100", "1.6e6", "--f", "abc"], "invalid float"),
        (["--f0", "1.2e6", "--f100", "1.6e6"], "frequency is missing"),
        (["--f0", "1.6e6", "--f100", "1.2e6", "--f", "1.4e6"], "swapped"),
        (["--code0", "1400", "--code100", "1400", "--code", "1500", "--window", "1024e-6"], "equal"),
        (["--code0", "1200", "--code100", "1600", "--code", "0", "--window", "1024e-6"], "code must be positive"),
        (["--f0", "1.2e6", "--f100", "1.6e6", "--code", "1500"], "not both"),
    ],
    ids=["negative", "nan", "text", "missing", "swapped", "equal", "zero_code", "mixed"],
)
def test_cli_bad_input(arguments, message):
    print(f"case: command line rejects {arguments}")
    result = run_cli("--alpha", "5e-4", "--beta", "1e-6", *arguments)
    assert result.returncode != 0
    assert "reading_c" not in result.stdout
    assert message in result.stderr, result.stderr


def fast_code(temp_c, alpha, beta, a=A, b=B):
    """Fast-mode code from the period formula written out."""
    resistance = 1 + alpha * (temp_c - 30) + beta * (temp_c - 30) ** 2
    return round(128e-6 / (a * resistance / (temp_c + 273.15) + b))


@pytest.mark.parametrize("alpha, beta", COEFFICIENTS)
def test_trip_code_known_answer(alpha, beta):
    print(f"case: trip code at 110 C and 27 C, alpha = {alpha}, beta = {beta}")
    trim = exact_trim(alpha, beta)
    for temp_c in (110.0, 27.0, -40.0, 125.0):
        code = trim.trip_code(temp_c)
        print(f"  {temp_c:+6.1f} C: trip {code}")
        assert code == fast_code(temp_c, alpha, beta)

    # The fine window would give eight times the code
    assert abs(trim.code_at(110.0, FINE_WINDOW_S) - 8 * trim.trip_code(110.0)) <= 4
    assert trim.code_at(110.0) == trim.trip_code(110.0)


@pytest.mark.parametrize("alpha, beta", COEFFICIENTS)
def test_trip_code_reads_back(alpha, beta):
    print(f"case: the trip code reads back within half a fast count, alpha = {alpha}, beta = {beta}")
    trim = exact_trim(alpha, beta)
    code = trim.trip_code(110.0)
    lsb = 110.0 - trim.reading(frequency=(code - 1) / 128e-6)
    print(f"  trip {code}, one count is {lsb:.3f} C")
    assert abs(trim.reading(frequency=code / 128e-6) - 110.0) <= 0.5 * lsb + 1e-9
    assert 0.5 < lsb < 3.0


def test_trip_code_follows_the_part():
    print("case: a part with twice the period gets half the trip code")
    alpha, beta = 5e-4, 1e-6
    slow = Trim.from_periods(*(2 * period_at(t, A, B, alpha, beta) for t in (0.0, 100.0)), alpha, beta)
    code = exact_trim(alpha, beta).trip_code(110.0)
    print(f"  trip {code} against {slow.trip_code(110.0)}")
    assert abs(slow.trip_code(110.0) - code / 2) <= 1


@pytest.mark.parametrize("alpha, beta", COEFFICIENTS)
def test_hysteresis_codes_known_answer(alpha, beta):
    print(f"case: hysteresis from 110 C down to 100 C, alpha = {alpha}, beta = {beta}")
    trim = exact_trim(alpha, beta)
    hysteresis = trim.hysteresis_codes(110.0, 100.0)
    print(f"  hyst {hysteresis}")
    assert hysteresis == fast_code(110.0, alpha, beta) - fast_code(100.0, alpha, beta)
    assert hysteresis > 0
    assert trim.hysteresis_codes(110.0, 109.9) in (0, 1)


@pytest.mark.parametrize(
    "call, message",
    [
        (lambda trim: trim.trip_code(-40.5), "outside the sensor's range"),
        (lambda trim: trim.trip_code(125.5), "outside the sensor's range"),
        (lambda trim: trim.trip_code(float("nan")), "temperature is NaN"),
        (lambda trim: trim.trip_code(None), "temperature is missing"),
        (lambda trim: trim.hysteresis_codes(110.0, 120.0), "must lie below the trip"),
        (lambda trim: trim.hysteresis_codes(125.0, -40.0), "do not fit hyst's 6 bits"),
        (lambda trim: trim.hysteresis_codes(110.0, -45.0), "outside the sensor's range"),
    ],
    ids=["cold", "hot", "nan", "missing", "release_above", "wide", "release_cold"],
)
def test_trip_refusals(call, message):
    print(f"case: refused with '{message}'")
    with pytest.raises(ValueError, match=message):
        call(exact_trim(5e-4, 1e-6))


def test_trip_code_must_fit_ten_bits():
    print("case: a fast code above 1023 is refused")
    alpha, beta = 5e-4, 1e-6
    fast = Trim.from_periods(*(period_at(t, A, B, alpha, beta) / 5 for t in (0.0, 100.0)), alpha, beta)
    print(f"  code at 110 C: {fast.code_at(110.0)}")
    with pytest.raises(ValueError, match="does not fit trip's 10 bits"):
        fast.trip_code(110.0)


def test_cli_trip_and_release():
    print("case: command line prints trip and hyst")
    alpha, beta = 5e-4, 1e-6
    code0, code100 = (round(FINE_WINDOW_S / period_at(t, A, B, alpha, beta)) for t in (0.0, 100.0))
    result = run_cli(
        "--alpha", str(alpha), "--beta", str(beta), "--code0", str(code0), "--code100", str(code100),
        "--window", "1024e-6", "--trip", "110", "--release", "100",
    )
    assert result.returncode == 0, result.stderr
    match = re.fullmatch(r"trip = (\d+)\nhyst = (\d+)\n", result.stdout)
    assert match, result.stdout
    trim = Trim.from_codes(code0, code100, FINE_WINDOW_S, alpha, beta)
    assert int(match.group(1)) == trim.trip_code(110.0)
    assert int(match.group(2)) == trim.hysteresis_codes(110.0, 100.0)


@pytest.mark.parametrize(
    "arguments, message",
    [
        (["--trip", "130"], "outside the sensor's range"),
        (["--trip", "110", "--release", "115"], "must lie below the trip"),
        (["--release", "100"], "--release needs --trip"),
    ],
    ids=["hot", "release_above", "release_alone"],
)
def test_cli_bad_trip(arguments, message):
    print(f"case: command line rejects {arguments}")
    result = run_cli("--alpha", "5e-4", "--beta", "1e-6", "--f0", "1.2e6", "--f100", "1.6e6", *arguments)
    assert result.returncode != 0
    assert "trip =" not in result.stdout
    assert message in result.stderr, result.stderr
