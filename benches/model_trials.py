#!/usr/bin/env python3
# ---------------------------------------------------------------
# model_trials.py  REMXO model fits, best code and balance
# ---------------------------------------------------------------
"""Short model command bench, run by signoff once a corner.

The Verilog-A core and servo are fitted to transistor runs at the corner,
and the search is made on settled sine-drive trials of the model, driven
for the transistors' threshold amplitude by the method and step of the
crystal runs. The balance amplitude of the model at that best code is the
figure that a wrong detector threshold moves.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from remxo import fitted, spice             # noqa: E402

CORNER = os.environ.get("SIGNOFF_CORNER", "")

# REMXO_BALANCE_SWEEP=1 adds the balance amplitude of the model at these
# codes for the datasheet's plot; CI leaves it out.
SWEEP_CODES = (128, 256, 384, 512, 640, 768, 896, 1023)


def main():
    fitted.check_environment()
    spice.folder().path.mkdir(parents=True, exist_ok=True)
    fitted.spiceinit()

    # fits
    model = fitted.fit_corner(fitted.PROBE_CODES.get(CORNER, 1 << (fitted.BITS - 1)))
    print(f"fit_err_pct = {model['core_error']:.2f}")
    print(f"servo_fit_err_db = {model['servo_error']:.2f}")
    print(f"inom_ua = {model['base'] * 1e6:.3f}")
    for bit, weight in enumerate(model["weights"]):
        print(f"w{bit + 1}_ua = {weight * 1e6:.4f}")
    a_th = model["a_th"]
    print(f"a_th_mv = {a_th * 1e3:.2f}")

    # best code and the trial amplitude beside it
    best, chosen, drive = fitted.best_code(model["circuit"], a_th)
    print(f"best_code = {best}")
    print(f"trial_amp_mv = {chosen['gate'] * 1e3:.2f}")
    print(f"trial_aim_pct = {100 * (chosen['gate'] / a_th - 1):.3f}")

    # balance amplitude at the best code
    print(f"balance_mv = {fitted.balance_at(model['circuit'], best, drive) * 1e3:.2f}")

    # balance amplitude against code, on request
    if os.environ.get("REMXO_BALANCE_SWEEP") == "1":
        rows = ["code,amp_mv"]
        for code in SWEEP_CODES:
            rows.append(f"{code},{fitted.balance_at(model['circuit'], code, drive) * 1e3:.2f}")
        (spice.folder().path / "balance_sweep.csv").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    spice.run_bench(main, "model_trials")
