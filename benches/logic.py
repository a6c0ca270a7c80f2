#!/usr/bin/env python3
# ---------------------------------------------------------------
# logic.py  Icarus bench and reset test of remxo_ctrl
# ---------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "remxo_ctrl.sv"]

# top module, bench source, figure that the bench must print
RUNS = [
    ("logic_tb",       ROOT / "benches" / "logic_tb.sv",       "failures"),
    ("logic_reset_tb", ROOT / "benches" / "logic_reset_tb.sv", "x_outputs"),
]


# ---------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------
def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def bench(top, source, figure, work):
    image = work / f"{top}.vvp"
    build = run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(source)]
                + [str(path) for path in RTL], work / f"{top}.build.log")
    if build.returncode != 0:
        sys.stdout.write(build.stdout + build.stderr)
        raise RuntimeError(f"{top}: iverilog failed")

    sim = run(["vvp", "-n", str(image)], work / f"{top}.log")
    lines = sim.stdout.splitlines()
    for line in lines:
        if line.startswith(("FAIL", "typical start-up")):
            print(line)
    if sim.returncode != 0:
        sys.stdout.write(sim.stdout + sim.stderr)
        raise RuntimeError(f"{top}: vvp exited with {sim.returncode}")

    # exactly one figure line, as the bench printed it
    pattern = re.compile(rf"^{figure} = \d+$")
    found = [line for line in lines if pattern.match(line)]
    if len(found) != 1:
        raise RuntimeError(f"{top}: expected one '{figure} = N' line, found {len(found)}")
    print(found[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        for top, source, figure in RUNS:
            bench(top, source, figure, work)
    except (RuntimeError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
