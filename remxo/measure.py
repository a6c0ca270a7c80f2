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
