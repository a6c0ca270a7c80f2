# ---------------------------------------------------------------
# fit.py  parameter fits of the REMXO Verilog-A model
# ---------------------------------------------------------------
import math

import numpy as np

from .measure import MeasureError

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


# ---------------------------------------------------------------
# Least squares
# ---------------------------------------------------------------
def least_squares(residual, start, iterations=300):
    """Levenberg-Marquardt on a residual vector, forward-difference Jacobian.

    A trial step whose residual overflows counts as a worse fit. Returns
    the parameters and the sum of squared residuals.
    """
    def evaluate(x):
        try:
            with np.errstate(over="raise", invalid="raise"):
                return np.asarray(residual(x), dtype=float)
        except (OverflowError, FloatingPointError, ValueError):
            return None

    x = np.array(start, dtype=float)
    r = evaluate(x)
    if r is None:
        raise MeasureError("the residual at the start overflows")
    if r.ndim != 1 or r.size < x.size or not np.all(np.isfinite(r)):
        raise MeasureError("the residual at the start is not a finite vector longer than the parameters")
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for index in range(x.size):
            step = 1e-6 * max(1.0, abs(x[index]))
            probe = x.copy()
            probe[index] += step
            shifted = evaluate(probe)
            if shifted is None:
                raise MeasureError("the residual overflows next to an accepted point")
            jacobian[:, index] = (shifted - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            matrix = normal + damping * np.diag(np.diag(normal) + 1e-30)
            try:
                delta = np.linalg.solve(matrix, -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = x + delta
            r_trial = evaluate(trial)
            with np.errstate(over="ignore"):
                cost_trial = float(r_trial @ r_trial) if r_trial is not None and np.all(np.isfinite(r_trial)) else math.inf
            if cost_trial < cost:
                small = cost - cost_trial < 1e-12 * max(cost, 1e-300)
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or small:
            break
    return x, cost


# ---------------------------------------------------------------
# Core transistor, EKV interpolation as in remxo_core.va
# ---------------------------------------------------------------
EKV_NAMES = ("ispec", "vt0", "slope", "dibl", "clm", "theta")


def ekv_current(params, vg, vd, ut):
    """Drain current of the core model at gate vg and drain vd, source at zero."""
    ispec, vt0, slope, dibl, clm, theta = params
    vg = np.asarray(vg, dtype=float)
    vd = np.asarray(vd, dtype=float)
    vt = vt0 - dibl * vd
    forward = np.logaddexp(0.0, (vg - vt) / (2 * slope * ut)) ** 2
    reverse = np.logaddexp(0.0, (vg - vt - slope * vd) / (2 * slope * ut)) ** 2
    return ispec * (forward - reverse) * (1 + clm * np.maximum(vd, 0)) / (1 + theta * np.sqrt(forward))


def fit_ekv(vg, vd, current, ut, floor):
    """Fit the core model to measured drain currents.

    The error of each point is taken relative to its current plus floor,
    so weak inversion and the peaks of conduction both count. Returns the
    parameters and the RMS relative error over points above floor.
    """
    vg, vd, current = (np.asarray(value, dtype=float) for value in (vg, vd, current))
    if not (vg.shape == vd.shape == current.shape) or vg.ndim != 1 or vg.size < 20:
        raise MeasureError("sweep data must be three equal vectors of at least 20 points")
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(vd)) and np.all(np.isfinite(current))):
        raise MeasureError("sweep data holds nan or inf")
    if not (ut > 0 and floor > 0) or current.max() <= 10 * floor:
        raise MeasureError("the sweep never conducts well above the floor")
    scale = np.abs(current) + floor

    def unpack(x):
        return (math.exp(x[0]), x[1], 1 + math.exp(x[2]), x[3], x[4], abs(x[5]))

    def residual(x):
        return (ekv_current(unpack(x), vg, vd, ut) - current) / scale

    best = None
    for vt0 in (0.2, 0.35, 0.5):
        start = (math.log(1e-4), vt0, math.log(0.3), 0.02, 0.1, 0.1)
        x, cost = least_squares(residual, start)
        if best is None or cost < best[1]:
            best = (x, cost)
    params = unpack(best[0])
    conducting = np.abs(current) > floor
    relative = (ekv_current(params, vg, vd, ut)[conducting] - current[conducting]) / current[conducting]
    return dict(zip(EKV_NAMES, params)), float(100 * math.sqrt(np.mean(relative ** 2)))


# ---------------------------------------------------------------
# Servo, gain times one zero over three poles
# ---------------------------------------------------------------
def servo_response(freq, gain, fp1, fz, fp2, fp3):
    s = 1j * np.asarray(freq, dtype=float)
    return gain * (1 + s / fz) / ((1 + s / fp1) * (1 + s / fp2) * (1 + s / fp3))


def fit_servo(freq, response):
    """Fit gain, fp1, fz, fp2 and fp3 to a measured complex response.

    The error is that of the complex logarithm, so magnitude in nepers and
    phase in radians count alike. Returns the parameters and the RMS error
    of the magnitude in dB.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.shape != response.shape or freq.ndim != 1 or freq.size < 8:
        raise MeasureError("response data must be two equal vectors of at least 8 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))) or np.any(freq <= 0):
        raise MeasureError("response data holds nan, inf or a frequency not above zero")
    if np.any(response == 0) or response[0].real <= 0:
        raise MeasureError("the response must be non-zero and positive at the lowest frequency")
    target = np.log(response)

    def unpack(x):
        return tuple(math.exp(value) for value in x)

    def residual(x):
        model = np.log(servo_response(freq, *unpack(x)))
        # unwrap the phase difference onto (-pi, pi]
        difference = model - target
        difference = difference.real + 1j * np.angle(np.exp(1j * difference.imag))
        return np.concatenate([difference.real, difference.imag])

    best = None
    low = abs(response[0])
    for fp1 in (freq[0] * 2, 1e3, 1e4):
        for fz in (1e4, 3e4, 1e5):
            start = (math.log(low), math.log(fp1), math.log(fz), math.log(1e6), math.log(3e6))
            x, cost = least_squares(residual, start)
            if best is None or cost < best[1]:
                best = (x, cost)
    gain, fp1, fz, fp2, fp3 = unpack(best[0])
    error = 20 * np.log10(np.abs(servo_response(freq, gain, fp1, fz, fp2, fp3)) / np.abs(response))
    return {"gain": gain, "fp1": fp1, "fz": fz, "fp2": fp2, "fp3": fp3}, float(math.sqrt(np.mean(error ** 2)))


# ---------------------------------------------------------------
# Current source compliance, as in remxo_core.va
# ---------------------------------------------------------------
def source_current(params, vsd):
    scale, gout, vknee = params
    vsd = np.asarray(vsd, dtype=float)
    return scale * (1 + gout * vsd) * (1 - np.exp(-np.maximum(vsd, 0) / vknee))


def fit_source(vsd, current):
    """Fit scale, gout and vknee of the bias source to its output curve."""
    vsd = np.asarray(vsd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vsd.shape != current.shape or vsd.ndim != 1 or vsd.size < 8:
        raise MeasureError("source data must be two equal vectors of at least 8 points")
    if not (np.all(np.isfinite(vsd)) and np.all(np.isfinite(current))) or current.max() <= 0:
        raise MeasureError("source data holds nan or inf, or never conducts")
    peak = current.max()

    def unpack(x):
        return (math.exp(x[0]), x[1], math.exp(x[2]))

    def residual(x):
        return (source_current(unpack(x), vsd) - current) / peak

    x, _ = least_squares(residual, (math.log(peak), 0.0, math.log(0.05)))
    params = unpack(x)
    error = np.abs(source_current(params, vsd) - current) / peak
    return dict(zip(("scale", "gout", "vknee"), params)), float(100 * error.max())
