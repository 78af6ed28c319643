"""Error and noise model of the oscillator and its count."""

import math
import numbers
from dataclasses import dataclass, fields

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from model.trim import CALIBRATION_HIGH_C, CALIBRATION_LOW_C, FAST_WINDOW, FINE_WINDOW, KELVIN, Trim

BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C
EMITTER_RATIO = 8
VREF = 0.5                      # V
MIN_TEMPERATURES = 4
SLOPE_STEP_C = 0.5


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def core_current(temp_c, offset, resistance):
    """Core branch current I = (VT ln 8 + V_os) / R."""
    return (thermal_voltage(temp_c) * math.log(EMITTER_RATIO) + offset) / resistance


def leg_current(temp_c, ratio, offset, resistance):
    """Out-leg current I_leg = m (VT ln 8 + V_os) / R."""
    return ratio * core_current(temp_c, offset, resistance)


def period(cap, leg, delay, vref=VREF):
    """Oscillator period P = C vref / I_leg + t_d."""
    return cap * vref / leg + delay


def lsb_c(slope, window):
    """Temperature step of one count, for df/dT in Hz/K and a gate window in s."""
    if not slope > 0.0 or not window > 0.0:
        raise ValueError(f"slope and window must be positive, got {slope!r} and {window!r}")
    return 1.0 / (slope * window)


def count_bounds(frequency, window):
    """The two counts that a gate of `window` seconds can hold, by the phase of osc."""
    if not frequency > 0.0 or not window > 0.0:
        raise ValueError(f"frequency and window must be positive, got {frequency!r} and {window!r}")
    cycles = frequency * window
    return (math.floor(cycles), math.ceil(cycles))


def edge_jitter(noise_rms, gain, slope):
    """RMS time error of one comparator crossing: output noise over gain, over the ramp slope.

    An estimate, because ngspice has no periodic noise analysis: the noise is
    that of the comparator held at its threshold.
    """
    for name, value in (("noise_rms", noise_rms), ("gain", gain), ("slope", slope)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value > 0.0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    return noise_rms / (gain * slope)


def count_noise(jitter, period_s, window):
    """RMS count error of a gate window from independent crossing errors.

    The reset empties the ramp in every period, so each crossing's error is
    its own, and the time of the N periods in the window wanders by
    sqrt(N) jitter.
    """
    if not (jitter >= 0.0 and period_s > 0.0 and window > 0.0):
        raise ValueError(f"jitter, period and window must be positive, got {jitter!r}, {period_s!r}, {window!r}")
    return math.sqrt(window / period_s) * jitter / period_s


@dataclass(frozen=True)
class BlockPoint:
    """Block figures at one temperature of one supply.

    offset is V_os = I R - VT ln 8 of the core, ratio the out leg's current
    over the core's, cap the ramp node's charge capacitance, delay the time
    from the ramp's crossing of vref to the rising osc edge, and pulse the
    reset pulse.
    """

    temp: float
    offset: float
    ratio: float
    resistance: float
    cap: float
    delay: float
    pulse: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"{field.name} must be a finite number, got {value!r}")
            if field.name not in ("temp", "offset") and value <= 0.0:
                raise ValueError(f"{field.name} must be positive, got {value!r}")

    @property
    def leg(self):
        return leg_current(self.temp, self.ratio, self.offset, self.resistance)

    @property
    def loop_delay(self):
        return self.delay + self.pulse

    @property
    def period(self):
        return period(self.cap, self.leg, self.loop_delay)


class Model:
    """The period against temperature at one corner, from block figures.

    Each parameter is a cubic spline through the block runs, so the model
    holds the block figures exactly at their temperatures and is smooth
    between them.
    """

    PARAMETERS = ("offset", "ratio", "resistance", "cap", "delay", "pulse")

    def __init__(self, points):
        points = sorted(points, key=lambda point: point.temp)
        temps = [point.temp for point in points]
        if len(temps) < MIN_TEMPERATURES:
            raise ValueError(f"the model needs block figures at {MIN_TEMPERATURES} temperatures, got {len(temps)}")
        if len(set(temps)) != len(temps):
            raise ValueError(f"block figures repeat a temperature: {temps}")
        self.points = points
        self.low, self.high = temps[0], temps[-1]
        self.splines = {
            name: CubicSpline(temps, [getattr(point, name) for point in points], bc_type="not-a-knot")
            for name in self.PARAMETERS
        }

    def parameters(self, temp_c):
        if not self.low <= temp_c <= self.high:
            raise ValueError(f"{temp_c} C lies outside the block runs, {self.low} to {self.high} C")
        return BlockPoint(temp_c, *(float(self.splines[name](temp_c)) for name in self.PARAMETERS))

    def period(self, temp_c):
        return self.parameters(temp_c).period

    def frequency(self, temp_c):
        return 1.0 / self.period(temp_c)

    def slope(self, temp_c):
        """df/dT in Hz/K, by a central difference inside the block runs."""
        low = max(self.low, temp_c - SLOPE_STEP_C)
        high = min(self.high, temp_c + SLOPE_STEP_C)
        return (self.frequency(high) - self.frequency(low)) / (high - low)

    def lsb(self, temp_c, window):
        return lsb_c(self.slope(temp_c), window)

    def code(self, temp_c, window):
        """Expected count of a gate window, the mean over the phase of osc."""
        return self.frequency(temp_c) * window


def trimmed_error(frequency_at, temp_c, alpha, beta, window=None):
    """Reading error after the two-point trim, the worst over quantisation when window is given.

    frequency_at maps a temperature to the frequency. With a window, the
    codes at 0 C, 100 C and temp_c each take either of their two values, and
    the signed error of largest magnitude over the eight cases is returned.
    """
    f_low = frequency_at(CALIBRATION_LOW_C)
    f_high = frequency_at(CALIBRATION_HIGH_C)
    f_temp = frequency_at(temp_c)
    if window is None:
        trim = Trim.from_frequencies(f_low, f_high, alpha, beta)
        return trim.reading(frequency=f_temp) - temp_c

    errors = []
    for code_low in count_bounds(f_low, window):
        for code_high in count_bounds(f_high, window):
            trim = Trim.from_codes(code_low, code_high, window, alpha, beta)
            for code in count_bounds(f_temp, window):
                errors.append(trim.reading(code) - temp_c)
    return max(errors, key=abs)


def worst_error(frequency_at, temps, alpha, beta, window=None):
    """(temperature, signed error) of the largest trimmed error over temps."""
    temps = list(temps)
    if not temps:
        raise ValueError("no temperatures")
    errors = [(temp, trimmed_error(frequency_at, temp, alpha, beta, window)) for temp in temps]
    return max(errors, key=lambda item: abs(item[1]))


def sweep(low=-40.0, high=125.0, step=5.0):
    """Temperatures from low to high in steps, both ends included."""
    count = int(round((high - low) / step))
    return [float(value) for value in np.linspace(low, high, count + 1)]


def trip_point(frequency_at, trim, temp_c, low=-40.0, high=125.0):
    """(trip code, lowest and highest temperature at which hot can first set).

    The host programs trip as the fast code that its trim predicts at temp_c.
    A window holds the floor or the ceiling of f·t by the phase of osc, so hot
    can set once f·t passes trip - 1 and must once f·t reaches trip.
    """
    code = trim.trip_code(temp_c)

    def crossing(count):
        excess = lambda temp: frequency_at(temp) * FAST_WINDOW - count
        if not excess(low) < 0.0 < excess(high):
            raise ValueError(f"the fast count never crosses {count} between {low} and {high} C")
        return brentq(excess, low, high, xtol=1e-6)

    return code, crossing(code - 1), crossing(code)
