# ---------------------------------------------------------------
# squarer_post.py  duty cycle of the squarer bench
# ---------------------------------------------------------------
import os
import sys

# Python puts benches/ on the path, not the project root, so add the root.
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from remxo import measure  # noqa: E402

T_START = 15.5e-6
T_STOP = 17.0e-6


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, (v_buffer, v_out) = measure.read_wrdata(os.path.join(run_dir, "squarer_out.txt"))

    duty = measure.duty_cycle(t, v_buffer, vdd / 2, T_START, T_STOP)
    duty_out = measure.duty_cycle(t, v_out, vdd / 2, T_START, T_STOP)
    frequency = measure.frequency(t, v_buffer, vdd / 2, T_START, T_STOP)
    print(f"duty_pct = {duty:.3f}")
    print(f"duty_out_pct = {duty_out:.3f}")
    print(f"f_out_mhz = {frequency / 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(main())
