import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5  # V/K


class FitError(Exception):
    pass


def thermal_voltage(temperature_c):
    return BOLTZMANN_OVER_Q * (temperature_c + 273.15)


# DEVICE EQUATIONS
# The same equations as model/ldo_model.sv.

def softplus_squared(z):
    z = np.asarray(z, float)
    clipped = np.minimum(z, 40.0)
    return np.where(z > 40.0, z * z, np.log1p(np.exp(clipped)) ** 2)


def channel(vsg, vsd, ispec, vth, slope, theta, thermal):
    """EKV channel current of a PMOS with source and bulk at VIN, with mobility reduction."""
    vsg, vsd = np.asarray(vsg, float), np.asarray(vsd, float)
    pinch = (vsg - vth) / slope
    current = softplus_squared(pinch / (2 * thermal)) - softplus_squared((pinch - vsd) / (2 * thermal))
    return ispec * current / (1 + theta * np.maximum(vsg - vth, 0))


# CHANNEL FIT

def _search(vsg, vsd, log_current, thermal, vths, slopes, thetas):
    best = None
    for theta in thetas:
        for slope in slopes:
            shape = channel(vsg[None, :], vsd[None, :], 1.0, vths[:, None], slope, theta, thermal)
            with np.errstate(divide="ignore", invalid="ignore"):
                residual = log_current[None, :] - np.log(shape)
            valid = np.all(np.isfinite(residual), axis=1)
            if not valid.any():
                continue
            offset = residual.mean(axis=1)
            error = np.max(np.abs(residual - offset[:, None]), axis=1)
            error[~valid] = np.inf
            index = int(np.argmin(error))
            if best is None or error[index] < best[0]:
                best = (float(error[index]), math.exp(offset[index]), float(vths[index]), float(slope), float(theta))
    return best


def fit_channel(vsg, vsd, current, thermal, mobility=True):
    """Fits the channel equation to measured currents by the largest error of log current.

    Returns (ispec, vth, slope, theta, error), the error as a share of the current. A coarse grid is
    refined twice around its best point. Without mobility, theta stays 0.
    """
    vsg, vsd, current = (np.asarray(values, float) for values in (vsg, vsd, current))
    if not (vsg.shape == vsd.shape == current.shape) or vsg.size < 5:
        raise FitError("a channel fit needs at least five points of equal length")
    if not np.all(np.isfinite(vsg) & np.isfinite(vsd) & np.isfinite(current)) or np.any(current <= 0):
        raise FitError("a channel fit needs finite, positive currents")
    log_current = np.log(current)
    vths = np.linspace(vsg.min() - 0.5, vsg.max(), 121)
    slopes = np.linspace(1.0, 2.0, 21)
    thetas = np.linspace(0, 3, 16) if mobility else np.array([0.0])
    best = _search(vsg, vsd, log_current, thermal, vths, slopes, thetas)
    for span in (0.02, 0.004):
        if best is None:
            break
        _, _, vth, slope, theta = best
        thetas = np.clip(theta + np.linspace(-10 * span, 10 * span, 11), 0, None) if mobility else np.array([0.0])
        best = _search(vsg, vsd, log_current, thermal, vth + np.linspace(-2 * span, 2 * span, 21),
                       np.clip(slope + np.linspace(-2 * span, 2 * span, 11), 1.0, None), np.unique(thetas))
    if best is None or not math.isfinite(best[0]):
        raise FitError("no channel fits the currents")
    error, ispec, vth, slope, theta = best
    return ispec, vth, slope, theta, math.expm1(error)


def gate_for_current(target, ispec, vth, slope, theta, vsd, thermal, low=0.0, high=5.0):
    """Source-gate voltage at which the channel carries target, by bisection (vsd None: a diode)."""
    def current(vsg):
        return float(channel(vsg, vsg if vsd is None else vsd, ispec, vth, slope, theta, thermal))
    if not current(low) < target < current(high):
        raise FitError(f"{target:g} A lies outside the channel's range from {low} to {high} V")
    for _ in range(80):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if current(middle) < target else (low, middle)
    return 0.5 * (low + high)


# CURVES

def line(x, y):
    """Slope and intercept of the least-squares line through the points."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2 or x.shape != y.shape or np.ptp(x) == 0 or not np.all(np.isfinite(x) & np.isfinite(y)):
        raise FitError("a line needs two or more finite points at different x")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def first_crossing(x, y, level):
    """x at the first crossing of level by y, linearly interpolated, in either direction."""
    x, y = np.asarray(x, float), np.asarray(y, float) - level
    for index in range(len(y) - 1):
        if y[index] == 0:
            return float(x[index])
        if y[index] * y[index + 1] < 0:
            return float(x[index] + y[index] / (y[index] - y[index + 1]) * (x[index + 1] - x[index]))
    raise FitError(f"the curve never crosses {level:g}")


def decay(t, excess):
    """Amplitude at t = 0 and time constant of a decaying exponential fitted to the positive excess."""
    t, excess = np.asarray(t, float), np.asarray(excess, float)
    keep = excess > 0
    if keep.sum() < 3:
        raise FitError("a decay needs three or more positive points")
    slope, intercept = line(t[keep], np.log(excess[keep]))
    if slope >= 0:
        raise FitError("the excess does not decay")
    return math.exp(intercept), -1 / slope


def settle_integral(drive, diode, start, stop, points=2000):
    """Integral of dv / (drive - diode(v)) from start to stop: the time per farad that a node takes
    to move from start to stop while drive charges it against the diode's current."""
    voltages = np.linspace(start, stop, points)
    net = drive - np.array([diode(voltage) for voltage in voltages])
    if not stop > start or np.any(net <= 0):
        raise FitError("the drive does not carry the node from start to stop")
    return float(np.trapezoid(1 / net, voltages))


# RECORDS

def ramp_level(time, start, stop, low, high):
    """Level of a linear ramp from low at start to high at stop, at a time within it."""
    if not start <= time <= stop:
        raise FitError(f"{time:g} s lies outside the ramp from {start:g} to {stop:g} s")
    return low + (time - start) / (stop - start) * (high - low)


def kick(t, charge, start, settle=5e-9, fitted=150e-9, span=300e-9):
    """Amplitude at start and time constant of the current that charges x after the mode rises.

    The excess is taken over the lowest current from settle to span after start, and fitted from settle to
    fitted, because the first few ns hold the switching spikes.
    """
    t, charge = np.asarray(t, float), np.asarray(charge, float)
    if not (t[0] <= start and start + span <= t[-1]):
        raise FitError("the record does not cover the span after the mode rose")
    later = (t >= start + settle) & (t <= start + span)
    window = (t >= start + settle) & (t <= start + fitted)
    if later.sum() < 3 or window.sum() < 3:
        raise FitError("the record holds too few points after the mode rose")
    return decay(t[window] - start, charge[window] - charge[later].min())


def first_rise(t, y, level, after):
    """Time of the first rising crossing of level by y after a time."""
    t, y = np.asarray(t, float), np.asarray(y, float)
    for index in range(len(t) - 1):
        if t[index + 1] > after and y[index] < level <= y[index + 1]:
            crossing = t[index] + (level - y[index]) / (y[index + 1] - y[index]) * (t[index + 1] - t[index])
            if crossing > after:
                return float(crossing)
    raise FitError(f"the record never rises through {level:g} after {after:g} s")
