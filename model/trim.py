"""Period-domain two-point trim."""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass

KELVIN = 273.15
RESISTOR_REFERENCE_C = 30.0
CALIBRATION_LOW_C = 0.0
CALIBRATION_HIGH_C = 100.0
PHYSICAL_MIN_C = -60.0
PHYSICAL_MAX_C = 160.0
RANGE_MIN_C = -40.0
RANGE_MAX_C = 125.0
FAST_WINDOW = 128e-6            # s, 128 cycles of clk_ref
FINE_WINDOW = 1024e-6           # s
TRIP_BITS = 10
HYST_BITS = 6


def _finite(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if math.isnan(value):
        raise ValueError(f"{name} is NaN")
    if math.isinf(value):
        raise ValueError(f"{name} is infinite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0.0:
        raise ValueError(f"{name} must be positive, got {value!r}")
    return value


def rho(temp_c, alpha, beta):
    """Resistance ratio R(T)/R0 about the 30 C reference."""
    offset = temp_c - RESISTOR_REFERENCE_C
    return 1.0 + alpha * offset + beta * offset * offset


def period_at(temp_c, a, b, alpha, beta):
    """Oscillator period P = A rho(T) / T_K + B, in seconds."""
    return a * rho(temp_c, alpha, beta) / (temp_c + KELVIN) + b


def period_from_code(code, window_s):
    """Mean period from a count of `code` pulses in a gate of `window_s` seconds."""
    code = _positive(code, "code")
    window_s = _positive(window_s, "window_s")
    return window_s / code


def period_from_frequency(frequency):
    return 1.0 / _positive(frequency, "frequency")


def fit(period_0, period_100, alpha, beta):
    """Solve for (A, B) from the periods at 0 C and 100 C."""
    period_0 = _positive(period_0, "period_0")
    period_100 = _positive(period_100, "period_100")
    alpha = _finite(alpha, "alpha")
    beta = _finite(beta, "beta")
    if period_0 == period_100:
        raise ValueError(f"period_0 and period_100 are equal ({period_0!r} s), the fit is singular")

    # Solve [g0 1; g100 1] [A; B] = [P0; P100]
    slope_0 = rho(CALIBRATION_LOW_C, alpha, beta) / (CALIBRATION_LOW_C + KELVIN)
    slope_100 = rho(CALIBRATION_HIGH_C, alpha, beta) / (CALIBRATION_HIGH_C + KELVIN)
    determinant = slope_0 - slope_100
    if determinant == 0.0:
        raise ValueError(f"alpha = {alpha!r} and beta = {beta!r} make the fit singular")
    a = (period_0 - period_100) / determinant
    b = period_0 - a * slope_0

    # The frequency rises with temperature, so a negative A means the 0 C and
    # 100 C points were exchanged. Refuse it rather than return a mirrored trim.
    if a <= 0.0:
        raise ValueError(
            f"period_0 = {period_0!r} s and period_100 = {period_100!r} s give A = {a!r}; "
            "the 0 C period must be the longer one (are the calibration points swapped?)"
        )
    return a, b


def temperature(period, a, b, alpha, beta):
    """Temperature in C whose model period equals `period`."""
    period = _positive(period, "period")
    a = _positive(a, "a")
    b = _finite(b, "b")
    alpha = _finite(alpha, "alpha")
    beta = _finite(beta, "beta")

    # Expand A rho(T) - (P - B) T_K = 0 in u = T - 30
    excess = period - b
    quadratic = a * beta
    linear = a * alpha - excess
    constant = a - excess * (RESISTOR_REFERENCE_C + KELVIN)

    # Find the roots without cancellation
    if quadratic == 0.0:
        roots = [] if linear == 0.0 else [-constant / linear]
    else:
        discriminant = linear * linear - 4.0 * quadratic * constant
        if discriminant < 0.0:
            roots = []
        else:
            q = -0.5 * (linear + math.copysign(math.sqrt(discriminant), linear))
            roots = [q / quadratic]
            if q != 0.0:
                roots.append(constant / q)

    # Keep the physical root
    candidates = sorted({u + RESISTOR_REFERENCE_C for u in roots
                         if PHYSICAL_MIN_C <= u + RESISTOR_REFERENCE_C <= PHYSICAL_MAX_C})
    if not candidates:
        raise ValueError(
            f"period = {period!r} s has no temperature between {PHYSICAL_MIN_C} and "
            f"{PHYSICAL_MAX_C} C for A = {a!r}, B = {b!r}"
        )
    if len(candidates) > 1:
        raise ValueError(f"period = {period!r} s is ambiguous, roots at {candidates} C")
    return candidates[0]


@dataclass(frozen=True)
class Trim:
    """Two-point trim, with the gate window when it was built from codes."""

    a: float
    b: float
    alpha: float
    beta: float
    window_s: float | None = None

    @classmethod
    def from_periods(cls, period_0, period_100, alpha, beta, window_s=None):
        a, b = fit(period_0, period_100, alpha, beta)
        return cls(a, b, float(alpha), float(beta), window_s)

    @classmethod
    def from_frequencies(cls, frequency_0, frequency_100, alpha, beta):
        return cls.from_periods(
            1.0 / _positive(frequency_0, "frequency_0"),
            1.0 / _positive(frequency_100, "frequency_100"),
            alpha, beta,
        )

    @classmethod
    def from_codes(cls, code_0, code_100, window_s, alpha, beta):
        window_s = _positive(window_s, "window_s")
        return cls.from_periods(
            window_s / _positive(code_0, "code_0"),
            window_s / _positive(code_100, "code_100"),
            alpha, beta, window_s,
        )

    def code_at(self, temp_c, window_s=FAST_WINDOW):
        """Code that the trimmed part reads at temp_c, rounded to a whole count."""
        temp_c = _finite(temp_c, "temperature")
        window_s = _positive(window_s, "window_s")
        if not RANGE_MIN_C <= temp_c <= RANGE_MAX_C:
            raise ValueError(f"{temp_c!r} C lies outside the sensor's range, {RANGE_MIN_C} to {RANGE_MAX_C} C")
        return round(window_s / period_at(temp_c, self.a, self.b, self.alpha, self.beta))

    def trip_code(self, temp_c):
        """trip for a shutdown at temp_c: the fast-mode code there, which must fit its ten bits."""
        code = self.code_at(temp_c, FAST_WINDOW)
        if not 0 < code < 2 ** TRIP_BITS:
            raise ValueError(f"the fast code at {temp_c!r} C is {code}, which does not fit trip's {TRIP_BITS} bits")
        return code

    def hysteresis_codes(self, trip_c, release_c):
        """hyst that releases at release_c a shutdown set at trip_c, in fast-mode codes."""
        if not release_c < trip_c:
            raise ValueError(f"the release, {release_c!r} C, must lie below the trip, {trip_c!r} C")
        hysteresis = self.trip_code(trip_c) - self.code_at(release_c, FAST_WINDOW)
        if not 0 <= hysteresis < 2 ** HYST_BITS:
            raise ValueError(f"{hysteresis} codes from {release_c!r} C to {trip_c!r} C do not fit hyst's {HYST_BITS} bits")
        return hysteresis

    def reading(self, code=None, *, frequency=None):
        """Temperature in C from a code (trims built from codes) or a frequency."""
        if code is not None and frequency is not None:
            raise ValueError("give either code or frequency, not both")
        if frequency is not None:
            return temperature(period_from_frequency(frequency), self.a, self.b, self.alpha, self.beta)
        if self.window_s is None:
            raise ValueError("frequency is missing (this trim has no gate window for a code)")
        return temperature(period_from_code(code, self.window_s), self.a, self.b, self.alpha, self.beta)


OPTIONS = {
    "--alpha": "resistor linear coefficient, 1/K (required)",
    "--beta": "resistor quadratic coefficient, 1/K^2 (required)",
    "--f0": "oscillator frequency at 0 C, Hz",
    "--f100": "oscillator frequency at 100 C, Hz",
    "--f": "oscillator frequency to read, Hz",
    "--code0": "count at 0 C",
    "--code100": "count at 100 C",
    "--code": "count to read",
    "--window": "gate window, s (128e-6 fast, 1024e-6 fine)",
    "--trip": "shutdown temperature, C: prints trip, the fast-mode code there",
    "--release": "release temperature, C, below --trip: prints hyst",
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.trim",
        description="Read a temperature after a two-point trim at 0 C and 100 C.",
    )
    for flag, text in OPTIONS.items():
        parser.add_argument(flag, type=float, required=flag in ("--alpha", "--beta"), help=text)

    # Join each value to its flag, because argparse takes a value such as
    # -5e-4 for an option and would reject a negative coefficient
    argv = list(sys.argv[1:] if argv is None else argv)
    joined = []
    while argv:
        token = argv.pop(0)
        if token in OPTIONS and argv:
            token = f"{token}={argv.pop(0)}"
        joined.append(token)
    args = parser.parse_args(joined)

    # Pick frequencies or codes
    by_frequency = [args.f0, args.f100, args.f]
    by_code = [args.code0, args.code100, args.code, args.window]
    if any(value is not None for value in by_frequency) and any(value is not None for value in by_code):
        parser.error("give either --f0/--f100/--f or --code0/--code100/--code/--window, not both")

    if args.release is not None and args.trip is None:
        parser.error("--release needs --trip")

    # Read a code or a frequency, or program the shutdown, or both
    lines = []
    try:
        if any(value is not None for value in by_code):
            trim = Trim.from_codes(args.code0, args.code100, args.window, args.alpha, args.beta)
            if args.code is not None or args.trip is None:
                lines.append(f"reading_c = {trim.reading(args.code):.4f}")
        else:
            trim = Trim.from_frequencies(args.f0, args.f100, args.alpha, args.beta)
            if args.f is not None or args.trip is None:
                lines.append(f"reading_c = {trim.reading(frequency=args.f):.4f}")
        if args.trip is not None:
            lines.append(f"trip = {trim.trip_code(args.trip)}")
        if args.release is not None:
            lines.append(f"hyst = {trim.hysteresis_codes(args.trip, args.release)}")
    except ValueError as error:
        parser.error(str(error))

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
