#!/usr/bin/env python3
# ---------------------------------------------------------------
# model.py  REMXO model start-up, search and agreement bench
# ---------------------------------------------------------------
"""Model command bench, run by signoff once a corner.

After the fits and the search on settled trials, two runs hold the
crystal at the model's best code side by side: from 0.7 of the threshold
without the logic, which gives the envelope time constant, and a LOAD
start from rest with the logic, which gives the level at which the
behavioural detector reads the crystal's balance there with the logic's
events in the run. The two settled levels show whether those events cost
the crystal amplitude. The power-up with the logic through d_cosim and
its real counts then runs beside the agreement trials of model and
transistors at one code.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from remxo import decks, fitted, measure, spice     # noqa: E402

CORNER = os.environ.get("SIGNOFF_CORNER", "")

# ---------------------------------------------------------------
# Run lengths
# ---------------------------------------------------------------
STARTUP_MS     = 9.0
LOAD_MS        = 3.0
ENVELOPE_MS    = 1.5
ENVELOPE_START = 0.7
ENVELOPE_SKIP  = 20e-6
SETTLED_MS     = 0.5
AFTER_READY_MS = 1.0
AGREE_AIM      = 0.42
AGREE_DRIVES   = (0.85, 1.15)
XO_TOLERANCE   = 0.025
TAU_IDEAL      = 2 * decks.L_MOTIONAL / decks.ESR


# ---------------------------------------------------------------
# Agreement of model and transistors at one code
# ---------------------------------------------------------------
def balance(code, drive, nodes, circuit=None):
    """Amplitude where the large-signal negative resistance equals ESR, at code.

    One trial settles the bias at drive, then two at AGREE_DRIVES times it
    bracket the balance, on transistors warm-started from the first. Model
    and transistors use the same method and step. Returns the amplitude
    and XO's DC in every window.
    """
    settled = decks.rneg_trial(code, drive, nodes, circuit=circuit)
    trials = []
    for share in AGREE_DRIVES:
        if circuit is None:
            trials.append(decks.rneg_trial(code, share * drive, nodes, settled["state"], decks.STEP_TRIAL_US))
        else:
            trials.append(decks.rneg_trial(code, share * drive, nodes, circuit=circuit))
    amplitude = measure.balance_amplitude((trials[0]["gate"], trials[0]["rneg"]),
                                          (trials[1]["gate"], trials[1]["rneg"]), decks.ESR)
    return amplitude, [trial["xo_dc"] for trial in [settled] + trials]


def agreement(circuit, code, drive):
    """Balance of model and transistors at code; the reason in place of them when a pair does not bracket."""
    nodes = decks.state_nodes()
    try:
        return balance(code, drive, [], circuit), balance(code, drive, nodes)
    except measure.MeasureError as error:
        return str(error)


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def main():
    fitted.check_environment(logic=True)
    spice.folder().path.mkdir(parents=True, exist_ok=True)
    fitted.spiceinit()

    # fits, threshold and the model's own best code
    probe = fitted.PROBE_CODES.get(CORNER)
    model = fitted.fit_corner(probe if probe is not None else 1 << (fitted.BITS - 1))
    circuit, weights, a_th = model["circuit"], model["weights"], model["a_th"]
    print(f"a_th_mv = {a_th * 1e3:.2f}")
    best, chosen, drive = fitted.best_code(circuit, a_th)
    print(f"best_code = {best}")
    print(f"trial_amp_mv = {chosen['gate'] * 1e3:.2f}")
    trial_balance = fitted.balance_at(circuit, best, drive)

    # the crystal at the best code, without the logic and after a LOAD
    # start with it; the LOAD run's comparator takes its threshold from
    # the detector's offset on a steady sine, which sets only when its
    # kick ends
    pk_offset, amp_offset = fitted.detector_offsets(a_th)
    noise = fitted.COMPARATOR_NOISE.get(CORNER, max(fitted.COMPARATOR_NOISE.values()))
    kick = ENVELOPE_START * a_th * drive / chosen["gate"]
    (t_env, a_env), loaded = spice.pool([
        ("envelope", lambda: fitted.envelope_run(circuit, best, kick, ENVELOPE_MS)),
        ("load", lambda: fitted.startup_run(circuit, a_th - pk_offset, noise, LOAD_MS, load=True,
                                            code_in=best, kind="load")),
    ])
    keep = t_env >= ENVELOPE_SKIP
    tau, settled = measure.envelope_time_constant(t_env[keep], a_env[keep])
    print(f"tau_env_us = {tau * 1e6:.1f}")
    print(f"tau_error_pct = {100 * (tau / TAU_IDEAL - 1):.2f}")
    window = loaded["t"] >= loaded["t"][-1] - SETTLED_MS * 1e-3
    with_logic = float(loaded["envelope"][window].mean())
    print(f"note: at code {best} the detector reads the crystal at {settled * 1e3:.2f} mV without the logic and "
          f"{with_logic * 1e3:.2f} mV over the last {SETTLED_MS} ms of the LOAD run with it")
    print(f"bridge_cost_pct = {100 * (settled - with_logic) / settled:.3f}")

    # The comparator switches where the detector reads the crystal's
    # balance at the best code in the LOAD run, moved by the distance
    # between that balance and the threshold in the trials. The crystal
    # settles about 0.3 % under the trials' balance at the same code, so a
    # threshold taken from a steady sine would put the search about 1 LSB
    # high, and the run without the logic settles 0.1 % under the LOAD run,
    # as much as the last trial's margin.
    threshold_v = a_th - (trial_balance - with_logic)
    print(f"note: trials balance at {trial_balance * 1e3:.2f} mV at code {best}; comparator at {threshold_v * 1e3:.2f} mV "
          f"of the detector's reading, noise sigma {noise * 1e3:.2f} mV, clock {fitted.CLOCK_HZ / 1e6:.4f} MHz")

    # power-up beside the agreement trials
    agree_code = probe if probe is not None else best
    agree_drive = drive * AGREE_AIM / a_th
    run, agreed = spice.pool([
        ("startup", lambda: fitted.startup_run(circuit, threshold_v, noise, STARTUP_MS)),
        ("agreement", lambda: agreement(circuit, agree_code, agree_drive)),
    ])

    # power-up, search and READY
    print(f"code = {run['code']}")
    best_current = measure.code_current(best, weights)
    print(f"code_error_lsb = {measure.code_error_lsb(run['code'], weights, best_current):.3f}")
    if run["t_ready"] is None:
        print("note: READY never rose, so amp_mv, t_ready_ms and ripple_pct are not given")
    else:
        print(f"t_ready_ms = {run['t_ready'] * 1e3:.4f}")
        print(f"amp_mv = {(run['amp'] + amp_offset) * 1e3:.2f}")
        print(f"xo_mv = {run['xo'] * 1e3:.2f}")
        after = run["t_ready"] + AFTER_READY_MS * 1e-3
        if after > run["t"][-1]:
            print(f"note: the run ends within {AFTER_READY_MS} ms of READY, so ripple_pct is not given")
        else:
            keep = (run["t"] >= run["t_ready"]) & (run["t"] <= after)
            print(f"ripple_pct = {measure.spread_pct(run['envelope'][keep]):.3f}")

    # LOAD from rest with the best code
    if loaded["t_ready"] is None:
        print("note: READY never rose after LOAD, so load_t_ready_ms and load_amp_mv are not given")
    else:
        print(f"load_t_ready_ms = {loaded['t_ready'] * 1e3:.4f}")
        print(f"load_amp_mv = {(loaded['amp'] + amp_offset) * 1e3:.2f}")

    # agreement with the transistors at one code, driven for AGREE_AIM at
    # the gate whatever the detector's threshold, so that a wrong
    # threshold cannot move the trials off the balance
    if isinstance(agreed, str):
        print(f"note: agree_pct and agree_xo_error_mv are not given, because the agreement trials at code "
              f"{agree_code} did not bracket the balance ({agreed})")
        return
    (model_amp, model_xo), (transistor_amp, transistor_xo) = agreed
    worst, offset = measure.worst_offset(model_xo + transistor_xo, fitted.XO_LEVEL)
    print(f"note: agreement at code {agree_code}: model {model_amp * 1e3:.1f} mV, transistors "
          f"{transistor_amp * 1e3:.1f} mV, XO farthest from {fitted.XO_LEVEL * 1e3:.0f} mV at {worst * 1e3:.1f} mV")
    print(f"agree_code = {agree_code}")
    print(f"agree_xo_error_mv = {offset * 1e3:.2f}")
    if offset <= XO_TOLERANCE:
        print(f"agree_pct = {100 * abs(model_amp - transistor_amp) / transistor_amp:.2f}")
    else:
        print("note: agree_pct is not given, because XO left 0.55 V by more than 25 mV in a trial")


if __name__ == "__main__":
    spice.run_bench(main, "model")
