# ---------------------------------------------------------------
# test_fit.py  tests of the model parameter fits
# ---------------------------------------------------------------
import math

import numpy as np
import pytest

from remxo import fit
from remxo.measure import MeasureError

UT = fit.thermal_voltage(27.0)
CORE = (3e-4, 0.38, 1.35, 0.03, 0.15, 0.2)


def sweep(params=CORE):
    vg, vd = np.meshgrid(np.arange(-0.45, 1.0, 0.01), [0.25, 0.55, 0.85])
    vg, vd = vg.ravel(), vd.ravel()
    return vg, vd, fit.ekv_current(params, vg, vd, UT)


# ---------------------------------------------------------------
# Thermal voltage and the core equation
# ---------------------------------------------------------------
def test_thermal_voltage_at_room_temperature():
    assert fit.thermal_voltage(27.0) == pytest.approx(25.85e-3, rel=1e-3)
    assert fit.thermal_voltage(-40.0) == pytest.approx(20.09e-3, rel=1e-3)


def test_ekv_limits():
    ispec, vt0, slope = 1e-4, 0.4, 1.3
    params = (ispec, vt0, slope, 0.0, 0.0, 0.0)

    # strong inversion, saturated: ispec ((vg - vt0) / (2 n UT))^2
    vg = vt0 + 40 * slope * UT
    assert fit.ekv_current(params, vg, 1.2, UT) == pytest.approx(ispec * 400, rel=0.01)

    # weak inversion: a decade per n UT ln 10 of gate
    low = fit.ekv_current(params, -0.1, 0.6, UT)
    high = fit.ekv_current(params, -0.1 + slope * UT * math.log(10), 0.6, UT)
    assert high / low == pytest.approx(10, rel=0.01)

    # no drain voltage, no current; a reversed drain reverses it
    assert fit.ekv_current(params, 0.6, 0.0, UT) == pytest.approx(0.0, abs=1e-15)
    assert fit.ekv_current(params, 0.6, -0.1, UT) < 0


# ---------------------------------------------------------------
# Core fit
# ---------------------------------------------------------------
def test_fit_ekv_recovers_parameters():
    vg, vd, current = sweep()
    params, error = fit.fit_ekv(vg, vd, current, UT, 2e-6)
    assert error < 0.1
    assert params["vt0"] == pytest.approx(0.38, abs=2e-3)
    assert params["slope"] == pytest.approx(1.35, rel=0.01)
    assert params["ispec"] == pytest.approx(3e-4, rel=0.02)


def test_fit_ekv_reports_error_of_a_scaled_sweep():
    # half the current at every point cannot be fitted by a changed
    # ispec alone once the sweep is distorted; the error must show it
    vg, vd, current = sweep()
    distorted = current * np.where(vd > 0.5, 1.0, 0.5)
    _, error = fit.fit_ekv(vg, vd, distorted, UT, 2e-6)
    assert error > 5


def test_fit_ekv_refuses_bad_input():
    vg, vd, current = sweep()
    with pytest.raises(MeasureError):
        fit.fit_ekv(vg[:10], vd[:10], current[:10], UT, 2e-6)
    with pytest.raises(MeasureError):
        fit.fit_ekv(vg, vd, np.where(vg > 0.5, np.nan, current), UT, 2e-6)
    with pytest.raises(MeasureError):
        fit.fit_ekv(vg, vd, current * 1e-9, UT, 2e-6)
    with pytest.raises(MeasureError):
        fit.fit_ekv(vg, vd[:-1], current, UT, 2e-6)


# ---------------------------------------------------------------
# Servo fit
# ---------------------------------------------------------------
def test_servo_response_shape():
    assert abs(fit.servo_response(1e-3, 100, 300, 3e4, 1e6, 2e6)) == pytest.approx(100, rel=1e-6)
    # one decade above the dominant pole and below the zero: gain falls tenfold
    assert abs(fit.servo_response(3e3, 100, 300, 3e5, 1e7, 2e7)) == pytest.approx(10, rel=0.02)
    assert np.angle(fit.servo_response(3e3, 100, 300, 3e5, 1e7, 2e7)) < 0


def test_fit_servo_recovers_parameters():
    freq = np.logspace(1, 6.5, 56)
    response = fit.servo_response(freq, 120, 350, 3.8e4, 1.2e6, 2.5e6)
    params, error = fit.fit_servo(freq, response)
    assert error < 0.05
    assert params["gain"] == pytest.approx(120, rel=0.01)
    assert params["fp1"] == pytest.approx(350, rel=0.02)
    assert params["fz"] == pytest.approx(3.8e4, rel=0.02)
    assert sorted((params["fp2"], params["fp3"])) == pytest.approx([1.2e6, 2.5e6], rel=0.05)


def test_fit_servo_refuses_bad_input():
    freq = np.logspace(1, 6.5, 56)
    response = fit.servo_response(freq, 120, 350, 3.8e4, 1.2e6, 2.5e6)
    with pytest.raises(MeasureError):
        fit.fit_servo(freq[:4], response[:4])
    with pytest.raises(MeasureError):
        fit.fit_servo(freq, -response)
    with pytest.raises(MeasureError):
        fit.fit_servo(-freq, response)
    with pytest.raises(MeasureError):
        fit.fit_servo(freq, np.where(freq > 1e5, np.nan, response))


# ---------------------------------------------------------------
# Bias source fit
# ---------------------------------------------------------------
def test_fit_source_recovers_parameters():
    vsd = np.linspace(0.02, 0.9, 60)
    current = fit.source_current((200e-6, 0.08, 0.06), vsd)
    params, error = fit.fit_source(vsd, current)
    assert error < 0.01
    assert params["scale"] == pytest.approx(200e-6, rel=0.01)
    assert params["gout"] == pytest.approx(0.08, rel=0.02)
    assert params["vknee"] == pytest.approx(0.06, rel=0.02)


def test_fit_source_refuses_bad_input():
    vsd = np.linspace(0.02, 0.9, 60)
    current = fit.source_current((200e-6, 0.08, 0.06), vsd)
    with pytest.raises(MeasureError):
        fit.fit_source(vsd[:3], current[:3])
    with pytest.raises(MeasureError):
        fit.fit_source(vsd, -current)
    with pytest.raises(MeasureError):
        fit.fit_source(vsd, np.where(vsd > 0.5, np.inf, current))


# ---------------------------------------------------------------
# Least squares
# ---------------------------------------------------------------
def test_least_squares_line():
    x = np.linspace(0, 1, 20)
    y = 3 * x - 2

    params, cost = fit.least_squares(lambda p: p[0] * x + p[1] - y, (0.0, 0.0))
    assert params == pytest.approx([3, -2], abs=1e-6)
    assert cost < 1e-12


def test_least_squares_refuses_short_residual():
    with pytest.raises(MeasureError):
        fit.least_squares(lambda p: np.array([p[0]]), (0.0, 0.0))
