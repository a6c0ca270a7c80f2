#!/usr/bin/env python3
# ---------------------------------------------------------------
# logic.py  Icarus bench and reset test of remxo_ctrl
# ---------------------------------------------------------------
"""Runs the logic bench and the reset test and prints their figures.

With --size the logic bench runs its two replays alone, over --targets
targets, with the parameters given as NAME=VALUE in place of the defaults
of remxo_ctrl, for example:

    python3 benches/logic.py --size --targets 256 VOTE=16 EARLY_FLOOR=265 RISE_STEP=150
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "remxo_ctrl.sv"]
BENCH = ROOT / "benches" / "logic_tb.sv"

# top module, bench source, figure that the bench must print
RUNS = [
    ("logic_tb",       BENCH,                                  "failures"),
    ("logic_reset_tb", ROOT / "benches" / "logic_reset_tb.sv", "x_outputs"),
]

PARAMETERS = ("KICK_TIMEOUT", "EARLY_FLOOR", "VOTE", "RISE_FLOOR", "RISE_STEP",
              "FALL_FLOOR", "FALL_STEP", "FINAL_SETTLE", "LOAD_SETTLE")

# lines of the bench output that are shown
SHOWN = ("FAIL", "typical start-up", "replay", "counts")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------
# Build and run
# ---------------------------------------------------------------
def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def simulate(top, sources, work, plusargs=(), name=None, extra_tops=()):
    """Build top (and extra_tops) in Icarus and run it; return its output lines."""
    name = name or top
    image = work / f"{name}.vvp"
    selected = [flag for module in [top, *extra_tops] for flag in ("-s", module)]
    build = run(["iverilog", "-g2012", *selected, "-o", str(image)]
                + [str(path) for path in sources], work / f"{name}.build.log")
    if build.returncode != 0:
        sys.stdout.write(build.stdout + build.stderr)
        raise BenchError(f"{name}: iverilog failed")

    sim = run(["vvp", "-n", str(image)] + list(plusargs), work / f"{name}.log")
    lines = sim.stdout.splitlines()
    for line in lines:
        if line.startswith(SHOWN):
            print(line)
    if sim.returncode != 0:
        sys.stdout.write(sim.stdout + sim.stderr)
        raise BenchError(f"{name}: vvp exited with {sim.returncode}")
    return lines


def figure_line(top, lines, figure):
    """The one 'figure = N' line, as the bench printed it."""
    pattern = re.compile(rf"^{figure} = \d+$")
    found = [line for line in lines if pattern.match(line)]
    if len(found) != 1:
        raise BenchError(f"{top}: expected one '{figure} = N' line, found {len(found)}")
    return found[0]


# ---------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------
def parse_parameters(items):
    parameters = {}
    for item in items:
        name, _, value = item.partition("=")
        if name not in PARAMETERS or not value.isdigit():
            raise BenchError(f"'{item}' is not NAME=VALUE with NAME one of {', '.join(PARAMETERS)}")
        if name == "VOTE" and int(value) == 0:
            raise BenchError("a vote takes at least one reading")
        parameters[name] = int(value)
    return parameters


def size(parameters, targets, work):
    """The two replays alone, with the parameters set by defparam."""
    override = work / "counts.sv"
    lines = ["module counts;"]
    lines += [f"  defparam logic_tb.dut.{name} = {value};" for name, value in parameters.items()]
    lines += ["endmodule", ""]
    override.write_text("\n".join(lines))
    lines = simulate("logic_tb", [BENCH, override] + RTL, work, ["+sizing", f"+targets={targets}"],
                     name="logic_tb_sizing", extra_tops=["counts"])
    replays = [line for line in lines if line.startswith("replay")]
    if len(replays) != 4:
        raise BenchError(f"sizing: expected four replay lines, found {len(replays)}")


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="logic bench and reset test of remxo_ctrl")
    parser.add_argument("--size", action="store_true", help="run the two replays alone")
    parser.add_argument("--targets", type=int, default=256, help="targets of each replay with --size")
    parser.add_argument("parameters", nargs="*", help="NAME=VALUE parameters with --size")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        if args.size:
            parameters = parse_parameters(args.parameters)
            tag = "_".join(f"{name.lower()}{value}" for name, value in parameters.items()) or "defaults"
            work = work / "sizing" / tag
            work.mkdir(parents=True, exist_ok=True)
            size(parameters, args.targets, work)
            return 0
        if args.parameters:
            raise BenchError("parameters are taken only with --size")
        work.mkdir(parents=True, exist_ok=True)
        for top, source, figure in RUNS:
            lines = simulate(top, [source] + RTL, work)
            print(figure_line(top, lines, figure))
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
