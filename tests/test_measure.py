# ---------------------------------------------------------------
# test_measure.py  tests of the waveform measurements
# ---------------------------------------------------------------
import math

import numpy as np
import pytest

from remxo import measure
from remxo.measure import MeasureError

FREQ = 16e6
PERIOD = 1 / FREQ


def sine(amplitude, offset=0.0, periods=20, points=200, phase=0.0):
    t = np.linspace(0, periods * PERIOD, periods * points + 1)
    return t, offset + amplitude * np.sin(2 * math.pi * FREQ * t + phase)


def square(duty, periods=20, points=400, low=0.0, high=1.2):
    t = np.linspace(0, periods * PERIOD, periods * points + 1)
    fraction = (t / PERIOD) % 1.0
    return t, np.where(fraction < duty, high, low)


# ---------------------------------------------------------------
# Amplitude
# ---------------------------------------------------------------
def test_amplitude_of_offset_sine():
    t, v = sine(0.4, offset=0.35)
    assert measure.amplitude(t, v, 2 * PERIOD, 18 * PERIOD) == pytest.approx(0.4, rel=1e-3)


def test_amplitude_follows_window():
    t = np.linspace(0, 20 * PERIOD, 4001)
    envelope = np.where(t < 10 * PERIOD, 0.3, 0.5)
    v = envelope * np.sin(2 * math.pi * FREQ * t)
    assert measure.amplitude(t, v, 1 * PERIOD, 9 * PERIOD) == pytest.approx(0.3, rel=1e-3)
    assert measure.amplitude(t, v, 11 * PERIOD, 19 * PERIOD) == pytest.approx(0.5, rel=1e-3)


def test_amplitude_rejects_window_outside():
    t, v = sine(0.4)
    with pytest.raises(MeasureError):
        measure.amplitude(t, v, 0, 30 * PERIOD)


def test_amplitude_rejects_nan():
    t, v = sine(0.4)
    v[5] = float("nan")
    with pytest.raises(MeasureError):
        measure.amplitude(t, v, 0, 10 * PERIOD)


# ---------------------------------------------------------------
# DC level and worst offset
# ---------------------------------------------------------------
def test_dc_level_of_offset_sine():
    t, v = sine(0.4, offset=0.55, periods=20, points=37)
    assert measure.dc_level(t, v, 2.3 * PERIOD, 18 * PERIOD, PERIOD) == pytest.approx(0.55, abs=1e-4)


def test_dc_level_ignores_crowded_points():
    # points crowd on the upper half cycle; a plain mean would read high
    t = np.unique(np.concatenate([np.linspace(0, 10 * PERIOD, 2001),
                                  np.linspace(0.2 * PERIOD, 0.3 * PERIOD, 400)]))
    v = 0.3 + 0.2 * np.sin(2 * math.pi * FREQ * t)
    assert float(np.mean(v)) > 0.302
    assert measure.dc_level(t, v, 0, 10 * PERIOD, PERIOD) == pytest.approx(0.3, abs=2e-4)


def test_dc_level_follows_a_step():
    t = np.linspace(0, 20 * PERIOD, 4001)
    v = np.where(t < 10 * PERIOD, 0.2, 0.6) + 0.1 * np.sin(2 * math.pi * FREQ * t)
    assert measure.dc_level(t, v, 11 * PERIOD, 19 * PERIOD, PERIOD) == pytest.approx(0.6, abs=1e-4)
    assert measure.dc_level(t, v, 1 * PERIOD, 9 * PERIOD, PERIOD) == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("start, stop, period", [(0, 0.5 * PERIOD, PERIOD),
                                                 (0, 30 * PERIOD, PERIOD),
                                                 (0, 10 * PERIOD, 0.0)])
def test_dc_level_rejects_bad_windows(start, stop, period):
    t, v = sine(0.4)
    with pytest.raises(MeasureError):
        measure.dc_level(t, v, start, stop, period)


def test_dc_level_rejects_nan():
    t, v = sine(0.4)
    v[100] = float("nan")
    with pytest.raises(MeasureError):
        measure.dc_level(t, v, 0, 10 * PERIOD, PERIOD)


def test_worst_offset_in_both_orders():
    assert measure.worst_offset([0.54, 0.59, 0.53], 0.55) == (0.59, pytest.approx(0.04))
    assert measure.worst_offset([0.59, 0.54, 0.53], 0.55) == (0.59, pytest.approx(0.04))
    assert measure.worst_offset([0.56, 0.50], 0.55) == (0.50, pytest.approx(0.05))
    assert measure.worst_offset([0.50, 0.56], 0.55) == (0.50, pytest.approx(0.05))


@pytest.mark.parametrize("levels, reference", [([], 0.55), ([0.5, float("nan")], 0.55), ([0.5], float("inf"))])
def test_worst_offset_rejects_bad_input(levels, reference):
    with pytest.raises(MeasureError):
        measure.worst_offset(levels, reference)


# ---------------------------------------------------------------
# Duty cycle
# ---------------------------------------------------------------
@pytest.mark.parametrize("duty", [0.3, 0.5, 0.7])
def test_duty_of_square(duty):
    t, v = square(duty)
    assert measure.duty_cycle(t, v, 0.6, 0.5 * PERIOD, 19.5 * PERIOD) == pytest.approx(
        100 * duty, abs=0.2)


def test_duty_of_inverted_square_is_complement():
    t, v = square(0.3)
    assert measure.duty_cycle(t, 1.2 - v, 0.6, 0.5 * PERIOD, 19.5 * PERIOD) == pytest.approx(
        70, abs=0.2)


def test_duty_of_sine_at_offset_threshold():
    t, v = sine(1.0, periods=10, points=2000)
    # above 0.5 for one third of each period
    assert measure.duty_cycle(t, v, 0.5, 0, 10 * PERIOD) == pytest.approx(100 / 3, abs=0.1)


def test_duty_needs_edges():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, np.zeros_like(t), 0.6, 0, 1e-6)


def test_frequency_of_sine():
    t, v = sine(0.2, periods=20)
    assert measure.frequency(t, v, 0.0, 0, 20 * PERIOD) == pytest.approx(FREQ, rel=1e-4)


# ---------------------------------------------------------------
# Large-signal negative resistance
# ---------------------------------------------------------------
def test_rneg_of_resistive_arm():
    t = np.linspace(0, 20 * PERIOD, 20 * 200 + 1)
    current = 1e-3 * np.sin(2 * math.pi * FREQ * t)
    # 120 ohm in phase and a large reactive part, which carries no power
    voltage = 120 * current + 500 * 1e-3 * np.cos(2 * math.pi * FREQ * t)
    assert measure.rneg_large_signal(t, voltage, current, PERIOD, 19 * PERIOD) == pytest.approx(
        120, rel=2e-3)


def test_rneg_sign_follows_power():
    t = np.linspace(0, 20 * PERIOD, 20 * 200 + 1)
    current = 1e-3 * np.sin(2 * math.pi * FREQ * t)
    assert measure.rneg_large_signal(t, -80 * current, current, PERIOD, 19 * PERIOD) == pytest.approx(
        -80, rel=2e-3)


def test_rneg_independent_of_amplitude():
    t = np.linspace(0, 20 * PERIOD, 20 * 200 + 1)
    small = 2e-4 * np.sin(2 * math.pi * FREQ * t)
    large = 5 * small
    first = measure.rneg_large_signal(t, 100 * small, small, PERIOD, 19 * PERIOD)
    second = measure.rneg_large_signal(t, 100 * large, large, PERIOD, 19 * PERIOD)
    assert first == pytest.approx(second, rel=1e-6)


def test_rneg_needs_whole_periods():
    t = np.linspace(0, 0.5 * PERIOD, 200)
    current = 1e-3 * np.sin(2 * math.pi * FREQ * t)
    with pytest.raises(MeasureError):
        measure.rneg_large_signal(t, current * 100, current, 0, 0.5 * PERIOD)


# ---------------------------------------------------------------
# No-missing-code margin
# ---------------------------------------------------------------
def test_nmc_of_ideal_radix():
    weights = [1.77 ** k for k in range(10)]
    # bit 2 is the tightest: (1 + 1 - 1.77) / 1.77
    assert measure.nmc_margin_pct(weights) == pytest.approx(100 * 0.23 / 1.77, rel=1e-6)


def test_nmc_of_binary_is_zero():
    assert measure.nmc_margin_pct([2 ** k for k in range(8)]) == pytest.approx(0, abs=1e-9)


def test_nmc_finds_worst_in_either_place():
    early = [1.0, 1.9, 3.0, 5.5]
    late = [1.0, 1.5, 3.0, 6.0]
    assert measure.nmc_margin_pct(early) == pytest.approx(100 * (2 - 1.9) / 1.9)
    assert measure.nmc_margin_pct(late) == pytest.approx(100 * (1 + 5.5 - 6.0) / 6.0)


def test_nmc_missing_code_is_negative():
    assert measure.nmc_margin_pct([1.0, 2.5]) == pytest.approx(-20.0)


@pytest.mark.parametrize("weights", [[], [1.0], [1.0, 0.0], [1.0, float("nan")], [1.0, -2.0]])
def test_nmc_rejects_bad_weights(weights):
    with pytest.raises(MeasureError):
        measure.nmc_margin_pct(weights)


# ---------------------------------------------------------------
# wrdata files
# ---------------------------------------------------------------
def test_read_wrdata_paired(tmp_path):
    path = tmp_path / "paired.txt"
    path.write_text("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    t, columns = measure.read_wrdata(path)
    assert list(t) == [0, 1e-9, 2e-9]
    assert [list(column) for column in columns] == [[1, 2, 3], [5, 6, 7]]


def test_read_wrdata_single_scale_with_header(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text("time v(a) v(b)\n0 1 5\n1e-9 2 6\n")
    t, columns = measure.read_wrdata(path)
    assert [list(column) for column in columns] == [[1, 2], [5, 6]]


@pytest.mark.parametrize("text", ["", "0 1\n1e-9 x\n", "0 1 2\n1e-9 2\n", "1e-9 1\n0 2\n", "0 nan\n1 2\n"])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_merges_breakpoint_repeats(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("0 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    t, columns = measure.read_wrdata(path)
    assert list(t) == [0, 1e-9, 2e-9]
    assert list(columns[0]) == [1, 3, 4]


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")


# ---------------------------------------------------------------
# Clock-edge sampling
# ---------------------------------------------------------------
def test_samples_follow_falling_edges():
    t = np.linspace(0, 4e-6, 4001)
    clock = np.where((t % 1e-6) < 0.5e-6, 1.2, 0.0)
    value = t * 1e6
    edges, samples = measure.sample_at_edges(t, value, clock, 0.6)
    assert list(np.round(edges * 1e6, 2)) == [0.5, 1.5, 2.5, 3.5]
    assert list(np.round(samples, 2)) == [0.5, 1.5, 2.5, 3.5]
    rises, _ = measure.sample_at_edges(t, value, clock, 0.6, rising=True)
    assert list(np.round(rises * 1e6, 2)) == [1.0, 2.0, 3.0, 4.0]


def test_samples_after_a_time():
    t = np.linspace(0, 4e-6, 4001)
    clock = np.where((t % 1e-6) < 0.5e-6, 1.2, 0.0)
    edges, _ = measure.sample_at_edges(t, t, clock, 0.6, t_after=2e-6)
    assert list(np.round(edges * 1e6, 2)) == [2.5, 3.5]


def test_samples_reject_nan():
    t = np.linspace(0, 1e-6, 11)
    clock = np.zeros_like(t)
    clock[3] = float("nan")
    with pytest.raises(MeasureError):
        measure.sample_at_edges(t, t, clock, 0.6)


# ---------------------------------------------------------------
# Balance amplitude
# ---------------------------------------------------------------
def test_balance_of_inverse_law():
    # R = 32 / A puts the balance at 80 ohm at exactly 0.4 V
    low, high = (0.32, 32 / 0.32), (0.48, 32 / 0.48)
    assert measure.balance_amplitude(low, high, 80) == pytest.approx(0.4, rel=1e-9)
    assert measure.balance_amplitude(high, low, 80) == pytest.approx(0.4, rel=1e-9)


def test_balance_moves_with_esr():
    low, high = (0.32, 100.0), (0.48, 66.0)
    assert measure.balance_amplitude(low, high, 70) > measure.balance_amplitude(low, high, 90)


@pytest.mark.parametrize("first, second", [((0.3, 90.0), (0.5, 85.0)),
                                           ((0.3, 70.0), (0.5, 60.0)),
                                           ((0.3, float("nan")), (0.5, 60.0)),
                                           ((0.4, 90.0), (0.4, 70.0))])
def test_balance_rejects_bad_points(first, second):
    with pytest.raises(MeasureError):
        measure.balance_amplitude(first, second, 80)


# ---------------------------------------------------------------
# Envelope
# ---------------------------------------------------------------
def settling_sine(a_inf, a_zero, tau, periods=200, points=60, offset=0.3, ripple=0.0):
    t = np.linspace(0, periods * PERIOD, periods * points + 1)
    # a slow sine on the envelope gives a known ripple of 2 ripple / a_inf
    shape = a_inf + (a_zero - a_inf) * np.exp(-t / tau) + ripple * np.sin(2 * math.pi * t / (50 * PERIOD))
    return t, offset + shape * np.sin(2 * math.pi * FREQ * t + 0.3)


def test_envelope_of_steady_sine():
    t, v = sine(0.4, offset=0.55, periods=20, points=37, phase=0.7)
    middles, amplitudes = measure.envelope(t, v, 2 * PERIOD, 18 * PERIOD, PERIOD)
    assert middles.size == 16
    assert middles[0] == pytest.approx(2.5 * PERIOD)
    assert middles[-1] == pytest.approx(17.5 * PERIOD)
    assert np.allclose(amplitudes, 0.4, rtol=2e-3)


def test_envelope_follows_growth():
    tau = 20 * PERIOD
    t, v = settling_sine(0.0, 0.01, -tau, periods=40, points=200)
    middles, amplitudes = measure.envelope(t, v, 0, 40 * PERIOD, PERIOD)
    # per-period amplitude grows by exp(1/20) a period and lies near the mid-period value
    assert amplitudes[-1] / amplitudes[0] == pytest.approx(math.exp(39 / 20), rel=1e-2)
    assert amplitudes[10] == pytest.approx(0.01 * math.exp(middles[10] / tau), rel=2e-2)


def test_envelope_counts_whole_periods_only():
    t, v = sine(0.4, periods=20)
    middles, _ = measure.envelope(t, v, 1 * PERIOD, 6.9 * PERIOD, PERIOD)
    assert middles.size == 5


@pytest.mark.parametrize("start, stop, period", [(0, 0.5 * PERIOD, PERIOD),
                                                 (0, 30 * PERIOD, PERIOD),
                                                 (0, 10 * PERIOD, -PERIOD),
                                                 (0, 10 * PERIOD, float("nan"))])
def test_envelope_rejects_bad_windows(start, stop, period):
    t, v = sine(0.4)
    with pytest.raises(MeasureError):
        measure.envelope(t, v, start, stop, period)


def test_envelope_rejects_sparse_and_garbled_input():
    t, v = sine(0.4, points=4)
    with pytest.raises(MeasureError):
        measure.envelope(t, v, 0, 10 * PERIOD, PERIOD)
    t, v = sine(0.4)
    v[300] = float("nan")
    with pytest.raises(MeasureError):
        measure.envelope(t, v, 0, 10 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        measure.envelope(t, v[:-1], 0, 10 * PERIOD, PERIOD)


def test_ripple_of_known_envelope():
    # 4 mV of envelope sine on 400 mV: (max - min) / mean is 2 %
    t, v = settling_sine(0.4, 0.4, PERIOD, periods=100, ripple=0.004)
    assert measure.envelope_ripple_pct(t, v, 0, 100 * PERIOD, PERIOD) == pytest.approx(2.0, abs=0.05)


def test_ripple_of_steady_sine_is_small():
    t, v = sine(0.4, periods=20, points=50)
    assert measure.envelope_ripple_pct(t, v, 0, 20 * PERIOD, PERIOD) < 0.05


def test_ripple_picks_the_spread_in_both_orders():
    t = np.linspace(0, 20 * PERIOD, 20 * 100 + 1)
    carrier = np.sin(2 * math.pi * FREQ * t)
    rising = np.where(t < 10 * PERIOD, 0.3, 0.5) * carrier
    falling = np.where(t < 10 * PERIOD, 0.5, 0.3) * carrier
    # spread 0.2 over a mean of 0.4
    assert measure.envelope_ripple_pct(t, rising, 0, 20 * PERIOD, PERIOD) == pytest.approx(50, abs=0.1)
    assert measure.envelope_ripple_pct(t, falling, 0, 20 * PERIOD, PERIOD) == pytest.approx(50, abs=0.1)


def test_ripple_needs_two_periods_and_a_signal():
    t, v = sine(0.4)
    with pytest.raises(MeasureError):
        measure.envelope_ripple_pct(t, v, 0, 1.5 * PERIOD, PERIOD)
    with pytest.raises(MeasureError):
        measure.envelope_ripple_pct(t, np.full_like(t, 0.5), 0, 10 * PERIOD, PERIOD)


# ---------------------------------------------------------------
# Envelope time constant
# ---------------------------------------------------------------
@pytest.mark.parametrize("a_zero, a_inf", [(0.1, 0.4), (0.5, 0.4)])
def test_time_constant_of_settling_sine(a_zero, a_inf):
    tau = 30 * PERIOD
    t, v = settling_sine(a_inf, a_zero, tau, periods=200)
    middles, amplitudes = measure.envelope(t, v, 0, 200 * PERIOD, PERIOD)
    fitted, final = measure.envelope_time_constant(middles, amplitudes)
    assert fitted == pytest.approx(tau, rel=2e-2)
    assert final == pytest.approx(a_inf, rel=2e-3)


def test_time_constant_of_noisy_record():
    generator = np.random.default_rng(7)
    times = np.linspace(0, 50e-6, 400)
    values = 0.42 - 0.3 * np.exp(-times / 8e-6) + 0.003 * generator.standard_normal(times.size)
    tau, final = measure.envelope_time_constant(times, values)
    assert tau == pytest.approx(8e-6, rel=5e-2)
    assert final == pytest.approx(0.42, abs=2e-3)


def test_time_constant_starts_anywhere():
    times = 100e-6 + np.linspace(0, 40e-6, 200)
    values = 0.4 + 0.2 * np.exp(-(times - 100e-6) / 5e-6)
    tau, final = measure.envelope_time_constant(times, values)
    assert tau == pytest.approx(5e-6, rel=1e-3)
    assert final == pytest.approx(0.4, rel=1e-4)


def test_time_constant_refuses_short_record():
    # one time constant only
    times = np.linspace(0, 5e-6, 100)
    with pytest.raises(MeasureError):
        measure.envelope_time_constant(times, 0.4 - 0.3 * np.exp(-times / 5e-6))


def test_time_constant_refuses_flat_ramp_and_ringing():
    times = np.linspace(0, 50e-6, 200)
    with pytest.raises(MeasureError):
        measure.envelope_time_constant(times, np.full_like(times, 0.4))
    with pytest.raises(MeasureError):
        measure.envelope_time_constant(times, 0.1 + 1e3 * times)
    hunting = 0.4 + 0.05 * np.sin(2 * math.pi * times / 10e-6)
    with pytest.raises(MeasureError):
        measure.envelope_time_constant(times, hunting)


@pytest.mark.parametrize("times, values", [([0, 1, 2], [0.1, 0.2, 0.3]),
                                           ([0, 1, 2, 3, 4, 5, 6], [0.1, 0.2, 0.3, float("nan"), 0.3, 0.3, 0.3]),
                                           ([0, 1, 2, 2, 4, 5, 6], [0.1, 0.2, 0.3, 0.3, 0.3, 0.3, 0.3]),
                                           ([0, 1, 2, 3, 4, 5], [0.1, 0.2, 0.3])])
def test_time_constant_rejects_garbled_input(times, values):
    with pytest.raises(MeasureError):
        measure.envelope_time_constant(times, values)


# ---------------------------------------------------------------
# Ladder code
# ---------------------------------------------------------------
RADIX_WEIGHTS = [1e-6 * 1.77 ** k for k in range(10)]


def test_code_current_sums_set_bits():
    assert measure.code_current(0, RADIX_WEIGHTS) == 0.0
    assert measure.code_current(1, RADIX_WEIGHTS, base=5e-6) == pytest.approx(6e-6)
    assert measure.code_current(0b1000000010, RADIX_WEIGHTS) == pytest.approx(1e-6 * (1.77 + 1.77 ** 9))
    assert measure.code_current(1023, RADIX_WEIGHTS) == pytest.approx(sum(RADIX_WEIGHTS))


def test_code_current_bit_order():
    weights = [1.0, 2.0, 5.0]
    # LSB first: code 1 is weights[0], code 4 is weights[2]
    assert measure.code_current(1, weights, bits=3) == 1.0
    assert measure.code_current(4, weights, bits=3) == 5.0
    assert measure.code_current(6, weights, bits=3) == 7.0


@pytest.mark.parametrize("code, weights, bits", [(1024, RADIX_WEIGHTS, 10),
                                                 (-1, RADIX_WEIGHTS, 10),
                                                 (3.0, RADIX_WEIGHTS, 10),
                                                 (True, RADIX_WEIGHTS, 10),
                                                 (3, RADIX_WEIGHTS[:9], 10),
                                                 (3, [1.0, float("nan")], 2),
                                                 (3, [1.0, 0.0], 2)])
def test_code_current_rejects_bad_input(code, weights, bits):
    with pytest.raises(MeasureError):
        measure.code_current(code, weights, bits=bits)


def test_code_current_rejects_bad_base():
    with pytest.raises(MeasureError):
        measure.code_current(3, RADIX_WEIGHTS, base=float("nan"))


def test_code_error_is_signed_in_lsb():
    weights = [2.0, 3.0, 6.0]
    # code 3 gives 5 + 1 base = 6
    assert measure.code_error_lsb(3, weights, 5.0, base=1.0) == pytest.approx(0.5)
    assert measure.code_error_lsb(3, weights, 7.0, base=1.0) == pytest.approx(-0.5)
    assert measure.code_error_lsb(4, weights, 3.0) == pytest.approx(1.5)


def test_code_error_rejects_bad_target():
    with pytest.raises(MeasureError):
        measure.code_error_lsb(3, RADIX_WEIGHTS, float("nan"))
    with pytest.raises(MeasureError):
        measure.code_error_lsb(1 << 10, RADIX_WEIGHTS, 1e-6)


# ---------------------------------------------------------------
# Spread of sampled levels
# ---------------------------------------------------------------
def test_spread_pct_known_answer():
    # 396 to 404 around a mean of 400: 2 %
    assert measure.spread_pct([400.0, 404.0, 396.0, 400.0]) == pytest.approx(2.0)
    # half the swing on the same mean halves the spread
    assert measure.spread_pct([400.0, 402.0, 398.0, 400.0]) == pytest.approx(1.0)


def test_spread_pct_extremes_in_either_order():
    rising = [396.0, 398.0, 402.0, 404.0]
    assert measure.spread_pct(rising) == pytest.approx(2.0)
    assert measure.spread_pct(rising[::-1]) == pytest.approx(2.0)


def test_spread_pct_refuses_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.spread_pct([400.0])
    with pytest.raises(measure.MeasureError):
        measure.spread_pct([400.0, float("nan")])
    with pytest.raises(measure.MeasureError):
        measure.spread_pct([-1.0, -2.0])
    with pytest.raises(measure.MeasureError):
        measure.spread_pct([[400.0, 401.0]])
