# ---------------------------------------------------------------
# measure.py  waveform measurements for REMXO benches
# ---------------------------------------------------------------
import math

import numpy as np


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------
# Input
# ---------------------------------------------------------------
def read_wrdata(path):
    """Read an ngspice wrdata file, with or without wr_singlescale.

    Returns the scale and a list of data columns. Without wr_singlescale
    every vector is written beside its own copy of the scale, and those
    copies must agree.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                if number == 1 and not rows:
                    continue
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()!r}")
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = len(rows[0])
    if width < 2 or any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: ragged or single-column data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    scale = data[:, 0]

    # paired columns
    if width % 2 == 0 and width > 2 and all(
            np.array_equal(scale, data[:, k]) for k in range(2, width, 2)):
        columns = [data[:, k] for k in range(1, width, 2)]
    else:
        columns = [data[:, k] for k in range(1, width)]
    step = np.diff(scale)
    if np.any(step < 0):
        raise MeasureError(f"{path}: scale falls")

    # ngspice repeats a time point at each breakpoint: keep the later one
    keep = np.append(step > 0, True)
    return scale[keep], [column[keep] for column in columns]


# ---------------------------------------------------------------
# Window helpers
# ---------------------------------------------------------------
def _window(t, v, t_start, t_stop, least=8):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value differ in shape")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("waveform holds nan or inf")
    if t_stop <= t_start:
        raise MeasureError("window stops before it starts")
    if t.size == 0 or t_start < t[0] or t_stop > t[-1]:
        raise MeasureError("window lies outside the waveform")
    keep = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(keep) < least:
        raise MeasureError("too few points in the window")
    return t[keep], v[keep]


def crossings(t, v, level, rising=True):
    """Interpolated times where v crosses level, rising or falling."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    before, after = v[:-1], v[1:]
    if rising:
        hit = (before < 0) & (after >= 0)
    else:
        hit = (before >= 0) & (after < 0)
    index = np.nonzero(hit)[0]
    fraction = before[index] / (before[index] - after[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# ---------------------------------------------------------------
# Figures
# ---------------------------------------------------------------
def amplitude(t, v, t_start, t_stop):
    """Peak amplitude: half the peak-to-peak swing in the window."""
    _, part = _window(t, v, t_start, t_stop)
    swing = float(np.max(part) - np.min(part))
    return swing / 2


def dc_level(t, v, t_start, t_stop, period):
    """Mean of v over the whole periods that end at t_stop.

    The waveform is interpolated onto a uniform grid first, because the
    simulator's own time points crowd at the edges and a plain mean of
    them shows ripple that is not in the circuit.
    """
    if not (math.isfinite(period) and period > 0):
        raise MeasureError("period must be positive")
    count = math.floor((t_stop - t_start) / period + 1e-9)
    if count < 1:
        raise MeasureError("the window holds no whole period")
    begin = t_stop - count * period
    tw, vw = _window(t, v, begin, t_stop)
    grid = np.linspace(begin, t_stop, 64 * count + 1)
    return float(np.trapezoid(np.interp(grid, tw, vw), grid) / (t_stop - begin))


def worst_offset(levels, reference):
    """The level farthest from reference, and its distance."""
    values = [float(level) for level in levels]
    if not values or not all(math.isfinite(value) for value in values + [reference]):
        raise MeasureError("levels and reference must be finite and not empty")
    worst = max(values, key=lambda value: abs(value - reference))
    return worst, abs(worst - reference)


def duty_cycle(t, v, threshold, t_start, t_stop):
    """High time over whole periods between the first and last rising edge, in percent."""
    tw, vw = _window(t, v, t_start, t_stop)
    rises = crossings(tw, vw, threshold, rising=True)
    falls = crossings(tw, vw, threshold, rising=False)
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges in the window")
    first, last = rises[0], rises[-1]
    falls = falls[(falls > first) & (falls < last)]
    if falls.size != rises.size - 1:
        raise MeasureError("rising and falling edges do not alternate")
    high = np.sum(falls - rises[:-1])
    return 100.0 * float(high) / float(last - first)


def frequency(t, v, level, t_start, t_stop):
    """Mean frequency from rising crossings of level."""
    tw, vw = _window(t, v, t_start, t_stop)
    rises = crossings(tw, vw, level, rising=True)
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges in the window")
    return (rises.size - 1) / float(rises[-1] - rises[0])


def rneg_large_signal(t, v_arm, i_arm, t_start, t_stop):
    """Large-signal negative resistance seen by the motional arm, in ohm.

    v_arm is the voltage across the arm and i_arm the current into it at
    the same terminal, so their mean product is the power that the core
    delivers into the arm. Whole periods of i_arm between rising zero
    crossings are used, and the result is that power over the mean square
    current. It equals ESR at a steady amplitude, exceeds it while the
    envelope grows and falls short of it while the envelope decays.
    """
    t = np.asarray(t, dtype=float)
    tw, iw = _window(t, i_arm, t_start, t_stop)
    _, vw = _window(t, v_arm, t_start, t_stop)
    rises = crossings(tw, iw, 0.0, rising=True)
    if rises.size < 2:
        raise MeasureError("fewer than two whole periods of arm current")
    grid = np.linspace(rises[0], rises[-1], 64 * (rises.size - 1) + 1)
    current = np.interp(grid, tw, iw)
    voltage = np.interp(grid, tw, vw)
    span = grid[-1] - grid[0]
    power = np.trapezoid(voltage * current, grid) / span
    square = np.trapezoid(current * current, grid) / span
    if square <= 0:
        raise MeasureError("no arm current")
    return float(power / square)


def nmc_margin_pct(weights):
    """Least no-missing-code margin of a weight list, LSB first, in percent.

    Bit i (i >= 2) is covered when w_i <= w_1 + sum of w_j for j < i, and
    its margin is that bound less w_i, over w_i.
    """
    values = [float(weight) for weight in weights]
    if len(values) < 2:
        raise MeasureError("at least two weights are needed")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("every weight must be positive and finite")
    margins = []
    lower = 0.0
    for index, weight in enumerate(values):
        if index > 0:
            margins.append((values[0] + lower - weight) / weight)
        lower += weight
    return 100.0 * min(margins)


def sample_at_edges(t, value, clock, threshold, t_after=None, rising=False):
    """Value at each clock edge (falling unless rising), after t_after."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if not (t.shape == value.shape == clock.shape) or t.ndim != 1:
        raise MeasureError("time, value and clock differ in shape")
    if not (np.all(np.isfinite(value)) and np.all(np.isfinite(clock))):
        raise MeasureError("waveform holds nan or inf")
    edges = crossings(t, clock, threshold, rising=rising)
    if t_after is not None:
        edges = edges[edges > t_after]
    return edges, np.interp(edges, t, value)


def balance_amplitude(first, second, esr):
    """Amplitude at which the large-signal negative resistance equals esr.

    first and second are (amplitude, resistance) pairs on either side of
    the balance. A current-limited core's fundamental transconductance falls
    about as 1/A, so 1/R is interpolated linearly in amplitude.
    """
    (a_one, r_one), (a_two, r_two) = first, second
    values = (a_one, r_one, a_two, r_two, esr)
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("amplitudes and resistances must be finite")
    if min(r_one, r_two, esr) <= 0 or a_one == a_two:
        raise MeasureError("resistances must be positive and amplitudes distinct")
    if (r_one - esr) * (r_two - esr) > 0:
        raise MeasureError("the two points do not bracket the balance")
    share = (1 / esr - 1 / r_one) / (1 / r_two - 1 / r_one)
    return a_one + share * (a_two - a_one)


# ---------------------------------------------------------------
# Envelope
# ---------------------------------------------------------------
ENVELOPE_GRID = 256


def envelope(t, v, t_start, t_stop, period):
    """Amplitude of each whole period from t_start, and its mid time.

    Each period is interpolated onto a uniform grid of ENVELOPE_GRID
    steps, and its amplitude is half its peak-to-peak swing. The window
    must hold at least one whole period and eight simulator points a
    period, because fewer points alias the swing.
    """
    if not (math.isfinite(period) and period > 0):
        raise MeasureError("period must be positive")
    if not (math.isfinite(t_start) and math.isfinite(t_stop)):
        raise MeasureError("window must be finite")
    count = math.floor((t_stop - t_start) / period + 1e-9)
    if count < 1:
        raise MeasureError("the window holds no whole period")
    end = t_start + count * period
    _window(t, v, t_start, min(end, t_stop), least=8 * count)
    t = np.asarray(t, dtype=float)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time falls")
    grid = t_start + period * np.linspace(0, count, ENVELOPE_GRID * count + 1)
    values = np.interp(grid, t, np.asarray(v, dtype=float))

    # rows share their end points
    index = np.arange(count)[:, None] * ENVELOPE_GRID + np.arange(ENVELOPE_GRID + 1)[None, :]
    rows = values[index]
    amplitudes = (rows.max(axis=1) - rows.min(axis=1)) / 2
    middles = t_start + period * (np.arange(count) + 0.5)
    return middles, amplitudes


def envelope_ripple_pct(t, v, t_start, t_stop, period):
    """Spread of the per-period amplitude over its mean, in percent."""
    _, amplitudes = envelope(t, v, t_start, t_stop, period)
    if amplitudes.size < 2:
        raise MeasureError("ripple needs at least two whole periods")
    mean = float(np.mean(amplitudes))
    if mean <= 0:
        raise MeasureError("no oscillation in the window")
    return 100.0 * float(np.max(amplitudes) - np.min(amplitudes)) / mean


def spread_pct(values):
    """Peak-to-peak spread of sampled levels over their mean, in percent.

    Serves an envelope that a detector already gives as one level a sample,
    where envelope_ripple_pct needs the oscillating waveform itself.
    """
    levels = np.asarray(values, dtype=float)
    if levels.ndim != 1 or levels.size < 2:
        raise MeasureError("spread needs at least two levels in one vector")
    if not np.all(np.isfinite(levels)):
        raise MeasureError("levels hold nan or inf")
    mean = float(np.mean(levels))
    if mean <= 0:
        raise MeasureError("the mean level is not above zero")
    return 100.0 * float(np.max(levels) - np.min(levels)) / mean


def _settling_fit(times, values, tau):
    decay = np.exp(-times / tau)
    matrix = np.column_stack([np.ones_like(times), decay])
    solution, _, _, _ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    return float(np.dot(residual, residual)), solution


def envelope_time_constant(t_env, a_env, least_spans=2.0, worst_residual=0.1):
    """First-order fit a(t) = a_inf + (a0 - a_inf) exp(-t/tau) to an envelope.

    Least squares over tau, with a_inf and a0 solved linearly at each
    trial tau. Returns (tau, a_inf). The fit is refused when the envelope
    spans fewer than least_spans time constants, when tau is shorter than
    two envelope steps, when the envelope does not change, and when the
    rms residual exceeds worst_residual of the fitted change, which is
    how an envelope that rings or hunts shows.
    """
    times = np.asarray(t_env, dtype=float)
    values = np.asarray(a_env, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise MeasureError("envelope time and amplitude differ in shape")
    if times.size < 6:
        raise MeasureError("too few envelope points to fit")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("envelope holds nan or inf")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise MeasureError("envelope time does not rise")
    span = float(times[-1] - times[0])
    spread = float(np.max(values) - np.min(values))
    if spread <= 1e-9 * max(float(np.max(np.abs(values))), 1e-30):
        raise MeasureError("the envelope does not change")

    # coarse scan of log tau, then golden section around the best
    relative = times - times[0]
    step = float(np.median(steps))
    trials = np.geomspace(step / 4, 100 * span, 400)
    errors = [_settling_fit(relative, values, tau)[0] for tau in trials]
    best = int(np.argmin(errors))
    if best in (0, trials.size - 1):
        raise MeasureError("no settling time constant within the record")
    low, high = math.log(trials[best - 1]), math.log(trials[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first = high - ratio * (high - low)
        second = low + ratio * (high - low)
        if _settling_fit(relative, values, math.exp(first))[0] <= \
                _settling_fit(relative, values, math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp((low + high) / 2)
    error, (final, change) = _settling_fit(relative, values, tau)

    if span < least_spans * tau:
        raise MeasureError(f"the envelope spans {span / tau:.2f} time constants, "
                           f"fewer than {least_spans}")
    if tau < 2 * step:
        raise MeasureError("time constant shorter than two envelope steps")
    if abs(change) <= 0 or math.sqrt(error / values.size) > worst_residual * abs(change):
        raise MeasureError("the envelope is not a first-order settling")
    return tau, float(final)


# ---------------------------------------------------------------
# Ladder code
# ---------------------------------------------------------------
def code_current(code, weights, base=0.0, bits=10):
    """base plus the weight of every set bit, weights[0] the LSB."""
    values = [float(weight) for weight in weights]
    if len(values) != bits:
        raise MeasureError(f"{len(values)} weights for {bits} bits")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError("every weight must be positive and finite")
    if not math.isfinite(base):
        raise MeasureError("base must be finite")
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise MeasureError(f"code {code!r} is not an integer")
    if not 0 <= code < (1 << bits):
        raise MeasureError(f"code {code} lies outside {bits} bits")
    return float(base) + sum(value for bit, value in enumerate(values) if (int(code) >> bit) & 1)


def code_error_lsb(code, weights, target_current, base=0.0):
    """Signed distance of a code's current from target_current, in LSB weights."""
    if not math.isfinite(target_current):
        raise MeasureError("target current must be finite")
    current = code_current(code, weights, base, bits=len(weights))
    return (current - float(target_current)) / float(weights[0])
