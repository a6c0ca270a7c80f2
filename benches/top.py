#!/usr/bin/env python3
# ---------------------------------------------------------------
# top.py  REMXO whole-circuit bench and transistor trim search
# ---------------------------------------------------------------
"""Whole-circuit command bench, run by signoff once a corner.

Every trial after the first starts from the settled state of an earlier
one (.ic on every node of core, mirror and ladder), so the servo only has
to follow one code step. XO's DC is printed for each window, and a window
counts as settled when XO's DC over it lies within SETTLED_MV of the level
that the first, long run settled to.

The bench makes 22 ngspice runs a corner, in parallel workers where they
are independent: the EN-low run, the threshold staircases and the node
list side by side, then the search's chain of warm-started trials alone,
then the AC run and the two branches at 0.8 and 1.2 times the drive
(settling trial, crystal run, logic run) side by side. The longest runs
are the two whole-circuit runs with the logic, 8 us at a step of at most
1 ns, which took 11,876 steps and about three CPU minutes at ss_cold on
the extracted ladder, mirror and core transistor. At tt the corner took
19.2 CPU minutes in ngspice and 13.1 minutes of wall time with three
workers (signoff sim, extracted core transistor, mirror and ladder), of
which the search's chain took about eight.

--at iref=VALUE and --at vref=VALUE set IREF's current and VREF's level
in every deck, and REMXO_WORKERS the number of workers (3).
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from remxo import decks, measure, spice                      # noqa: E402
from remxo.decks import (BITS, C_SHUNT, ESR, F_LOADED, GATE_DC,  # noqa: E402
                         GATE_PER_AMPERE, STEP_NS, STEP_TRIAL_US, code_sources, crystal,
                         initial_conditions, rneg_trial, supplies, top_instance, window_levels)
from remxo.search import sar_search                          # noqa: E402
from remxo.spice import ROOT, VDD, BenchError, deck_head, echoed, note, simulate, waveform  # noqa: E402

# ---------------------------------------------------------------
# Run lengths, in simulated time
# ---------------------------------------------------------------
THRESHOLD_RANGE   = (0.28, 0.52)
STAIR_LEVELS      = 8
CRYSTAL_US        = 10
CRYSTAL_WINDOW_US = 4
CRYSTAL_STEP_NS   = 1.0
LOGIC_US          = 8
RESET_US          = 1
LOGIC_LATENCY_US  = 4
OFF_US            = 4
OFF_WINDOW_US     = 1

# a window is settled when XO's DC is this close to the long run's level
SETTLED_MV = 25


# ---------------------------------------------------------------
# Threshold amplitude of detector and comparator
# ---------------------------------------------------------------
def threshold_amplitude(gate_dc):
    """Two staircases, coarse then fine; the threshold is the fine bracket's middle."""
    low, high = THRESHOLD_RANGE
    for fine in (False, True):
        step = (high - low) / (STAIR_LEVELS - 1)
        levels = [low + step * index for index in range(STAIR_LEVELS)]

        # the fine staircase also starts a coarse step below, so that both
        # reach the threshold from below, as the kick does
        if fine:
            levels.insert(0, 2 * low - high)
        reads = decks.threshold_staircase(levels, gate_dc)
        for level, read in zip(levels, reads):
            note(f"threshold staircase {level * 1e3:.1f} mV reads {'above' if read else 'below'}")
        if reads != sorted(reads) or not reads[-1] or reads[0]:
            return None
        first = reads.index(True)
        low, high = levels[first - 1], levels[first]
    return (low + high) / 2


# ---------------------------------------------------------------
# Small-signal negative resistance
# ---------------------------------------------------------------
def rneg_small_signal(code):
    """Whole circuit at code, motional arm open, C0 kept, AC at the loaded frequency."""
    name = spice.run_name("ac")
    body = deck_head("small-signal negative resistance") + supplies() + code_sources(code) + top_instance() + "\n".join([
        f"CSHUNT xi xo {C_SHUNT}",
        "IAC    xi xo dc 0 ac 1",
        ".control",
        f"ac lin 1 {F_LOADED} {F_LOADED}",
        "let z = v(xo) - v(xi)",
        "let rneg = -real(z)",
        "echo \"rneg = $&rneg\"",
        ".endc",
        ".end", ""])
    return echoed(name, simulate(name, body), ["rneg"])["rneg"]


# ---------------------------------------------------------------
# Whole circuit with the crystal, from a start amplitude
# ---------------------------------------------------------------
def crystal_run(code, kick, state, logic=False):
    """Whole circuit with the crystal, warm-started from state; at a fixed code, or with the logic from reset."""
    name = spice.run_name("logic" if logic else "crystal")
    stop = (LOGIC_US if logic else CRYSTAL_US) * 1e-6
    length = CRYSTAL_WINDOW_US * 1e-6
    start = stop - length
    vectors = ["v(xi)", "v(xo)", "i(varm)"]
    lines = [crystal(kick)]
    if logic:
        lines += [
            f'.model remxo_ctrl_model d_cosim simulation="ivlng" delay=200p '
            f'sim_args=["{ROOT / "build/rtl/remxo_ctrl_bench.vvp"}"]',
            f".include {ROOT / 'benches/remxo_logic.inc'}",
            f"VRSTS  rst_src 0 pwl(0 0 {RESET_US}u 0 {RESET_US + 0.002}u {VDD})",
            "RRST   rst_src rst_n 1k",
            "RLOAD  load vss 1k",
            "XLOGIC clk rst_n en load cmp " + " ".join(["vss"] * BITS) + f" {decks.codes()} ready vddl vss remxo_logic",
        ]
        vectors += ["v(cmp)", "v(clk)"] + [f"v(code{bit})" for bit in range(BITS)]
    else:
        lines.append(code_sources(code))
    body = deck_head("whole circuit", method="trap") + supplies() + top_instance() + initial_conditions(state) + "\n".join(lines + [
        ".save " + " ".join(vectors) + " i(vdd)",
        ".control",
        f"tran 1n {stop:.9g} 0 {CRYSTAL_STEP_NS}n",
        f"meas tran idd avg i(vdd) from={start:.9g} to={stop:.9g}",
        "echo \"idd = $&idd\"",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        ".end", ""])
    values = echoed(name, simulate(name, body), ["idd"])
    t, data = waveform(name, len(vectors))
    xi, xo, current = data[0], data[1], data[2]
    result = window_levels(t, xi, xo, stop, length)
    result.update({
        "rneg": measure.rneg_large_signal(t, xi - xo, current, start, stop),
        "gate": measure.amplitude(t, xi, start, stop),
        "freq": measure.frequency(t, xi, result["xi_dc"], start, stop),
        "idd": -values["idd"],
    })
    if logic:
        result["reads"], result["codes"] = logic_reads(t, data[3], data[4], data[5:])
    note(f"{name}: {result['rneg']:7.2f} ohm at {result['gate'] * 1e3:6.1f} mV, "
         f"XO {result['xo_dc'] * 1e3:6.1f} mV (window before {result['xo_before'] * 1e3:6.1f}), "
         f"XI {result['xi_dc'] * 1e3:6.1f} mV")
    return result


def logic_reads(t, cmp, clk, code_levels):
    """Comparator level and code at each falling clock edge after reset."""
    after = (RESET_US + LOGIC_LATENCY_US) * 1e-6
    falls, levels = measure.sample_at_edges(t, cmp, clk, VDD / 2, t_after=after)
    if falls.size < 3:
        raise BenchError("fewer than three clock edges after reset")
    values = [0] * falls.size
    for bit in range(BITS):
        for index, level in enumerate(np.interp(falls, t, code_levels[bit])):
            if level > VDD / 2:
                values[index] |= 1 << bit
    return [bool(level > VDD / 2) for level in levels], values


def logic_errors(below, above):
    """Wrong readings of the two whole-circuit runs with the logic."""
    errors = 0
    if any(below["reads"]):
        errors += 1
    if any(code != (1 << BITS) - 1 for code in below["codes"]):
        errors += 1
    if not any(above["reads"]):
        errors += 1
    if 1 << (BITS - 1) not in above["codes"]:
        errors += 1
    return errors


# ---------------------------------------------------------------
# Supply current with EN low
# ---------------------------------------------------------------
def disabled_current():
    """Macro supply current with EN low and CLK running, in two windows."""
    name = spice.run_name("off")
    stop = OFF_US * 1e-6
    length = OFF_WINDOW_US * 1e-6
    body = deck_head("EN low") + supplies(enable=False) + code_sources(0) + top_instance() + "\n".join([
        f"CSHUNT xi xo {C_SHUNT}",
        ".save i(vdd)",
        ".control",
        f"tran 1n {stop:.9g} 0 {STEP_NS}n",
        f"meas tran last avg i(vdd) from={stop - length:.9g} to={stop:.9g}",
        f"meas tran before avg i(vdd) from={stop - 2 * length:.9g} to={stop - length:.9g}",
        "echo \"last = $&last\"",
        "echo \"before = $&before\"",
        ".endc",
        ".end", ""])
    values = echoed(name, simulate(name, body), ["last", "before"])
    note(f"{name}: {-values['last'] * 1e6:.3f} uA, window before {-values['before'] * 1e6:.3f} uA")
    return -values["last"]


# ---------------------------------------------------------------
# Branches at 0.8 and 1.2 times the drive
# ---------------------------------------------------------------
def branch(code, drive, nodes, state):
    """Settling trial at drive, then the crystal run and the logic run from its state.

    The trial settles the bias at its own amplitude, because the gate DC
    moves with it; the 20 % step of drive needs a longer trial than a
    code step.
    """
    settled = rneg_trial(code, drive, nodes, state, STEP_TRIAL_US)
    fixed = crystal_run(code, drive, settled["state"])
    logic = crystal_run(code, drive, settled["state"], logic=True)
    return settled, fixed, logic


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def main():
    if not spice.HEADER or not spice.NETLIST or math.isnan(VDD):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    spice.spiceinit()
    current, voltage = decks.references()
    note(f"IREF {current * 1e6:.3f} uA, VREF {voltage * 1e3:.1f} mV, {spice.WORKERS} workers")

    # EN-low current, threshold staircases and node list side by side
    off, a_th, nodes = spice.pool([
        ("off", disabled_current),
        ("threshold", lambda: threshold_amplitude(GATE_DC)),
        ("nodes", decks.state_nodes),
    ])
    print(f"idd_off_ua = {off * 1e6:.3f}")
    if a_th is None:
        print("cmp_errors = 1")
        note("the comparator does not read below at the low end and above at the high end")
        return
    print(f"a_th_mv = {a_th * 1e3:.2f}")

    # motional current for a_th, found at the middle code: one cold run
    # that settles the bias, then one warm run at the corrected drive
    middle = 1 << (BITS - 1)
    drive = a_th / GATE_PER_AMPERE
    settled = rneg_trial(middle, drive, nodes)
    drive *= a_th / settled["gate"]
    windows = [settled]
    trials = {middle: rneg_trial(middle, drive, nodes, settled["state"])}
    xo_settled = settled["xo_dc"]

    # trim search on the large-signal negative resistance, each trial
    # warm-started from the one before
    previous = [trials[middle]]

    def above(code):
        if code not in trials:
            trials[code] = rneg_trial(code, drive, nodes, previous[-1]["state"])
        previous.append(trials[code])
        return trials[code]["rneg"] > ESR

    code, _ = sar_search(above, BITS)
    print(f"code = {code}")
    final = trials.get(code) or rneg_trial(code, drive, nodes, previous[-1]["state"])
    windows += list(trials.values())

    # small-signal negative resistance at the code, and the envelope from
    # starts below and above a_th, side by side
    rneg, (low_state, below, logic_below), (high_state, above_run, logic_above) = spice.pool([
        ("ac", lambda: rneg_small_signal(code)),
        ("below", lambda: branch(code, 0.8 * drive, nodes, final["state"])),
        ("above", lambda: branch(code, 1.2 * drive, nodes, final["state"])),
    ])
    print(f"rneg_ohm = {rneg:.2f}")
    windows += [low_state, high_state, below, above_run]
    growth = 100 * (below["rneg"] / ESR - 1)
    decay = 100 * (1 - above_run["rneg"] / ESR)
    print(f"growth_below_pct = {growth:.2f}")
    print(f"decay_above_pct = {decay:.2f}")
    print(f"f_mhz = {(below['freq'] + above_run['freq']) / 2e6:.6f}")
    print(f"idd_ua = {(below['idd'] + above_run['idd']) / 2e-6:.2f}")

    # XO's DC in every window that measures power or amplitude
    worst, offset = measure.worst_offset([window["xo_dc"] for window in windows], xo_settled)
    drift = max(abs(window["xo_dc"] - window["xo_before"]) for window in windows)
    print(f"xo_settled_mv = {xo_settled * 1e3:.2f}")
    print(f"xo_settle_drift_mv = {abs(settled['xo_dc'] - settled['xo_before']) * 1e3:.2f}")
    print(f"xo_window_error_mv = {offset * 1e3:.2f}")
    note(f"XO's DC lies farthest from the settled level at {worst * 1e3:.1f} mV; "
         f"the largest change from the window before is {drift * 1e3:.1f} mV")
    print(f"xo_dc_mv = {(below['xo_dc'] + above_run['xo_dc']) / 2e-3:.2f}")
    print(f"gate_dc_mv = {(below['xi_dc'] + above_run['xi_dc']) / 2e-3:.2f}")
    settled_windows = offset * 1e3 <= SETTLED_MV

    # whole circuit with the logic from reset
    errors = logic_errors(logic_below, logic_above)
    print(f"cmp_errors = {errors}")

    # balance amplitude, only when every condition holds
    if errors == 0 and growth > 0 and decay > 0 and settled_windows:
        balance = measure.balance_amplitude((below["gate"], below["rneg"]),
                                            (above_run["gate"], above_run["rneg"]), ESR)
        print(f"amp_mv = {balance * 1e3:.2f}")
    else:
        note("amp_mv is not given, because a condition of the whole circuit failed")


if __name__ == "__main__":
    spice.run_bench(main, "top")
