#!/usr/bin/env python3
# ---------------------------------------------------------------
# plots.py  datasheet plots from a model bench run
# ---------------------------------------------------------------
"""Datasheet plots from the run folders of the two model benches.

RUN is a sign-off spec folder, such as build/signoff/remxo/spec, which
holds the run folder of each corner under model/ (the start-up run in its
startup/ worker folder) and model_trials/ (ladder weights and the balance
sweep). Every
input is checked before anything is drawn, and a plot whose input is
missing or garbled is not drawn: its error is printed and the script
exits non-zero once the others are done.
"""
import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from remxo import measure               # noqa: E402

# ---------------------------------------------------------------
# Runs, corners and limits of the inputs
# ---------------------------------------------------------------
GENERATOR      = "doc/plots.py"
CORNERS        = ("tt", "ss_cold", "ff_hot")
STARTUP_CORNER = "tt"
BITS           = 10

# READY is read at half the tt supply of 1.2 V
READY_LEVEL    = 0.6

# a start-up file on the 1 us grid holds at least this many points
STARTUP_POINTS = 100

# calibrated amplitude of the search, drawn for reference
TARGET_MV      = 400.0

# about 600 x 400 pixels
FIGURE_SIZE    = (6.0, 4.0)
DPI            = 100

# The mirror and ladder are drawn, so the model bench runs their
# extracted netlists when it reads the weights.
WEIGHT_SOURCE  = "extracted layout"


class PlotError(RuntimeError):
    pass


def shown(path):
    """A path relative to the project root where it lies inside it."""
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# ---------------------------------------------------------------
# Start-up run on the model
# ---------------------------------------------------------------
def read_startup(folder):
    """Time, envelope, READY and code of the one start-up run in folder."""
    files = sorted(folder.glob("startup_[0-9]*.txt"))
    if not files:
        raise PlotError(f"{shown(folder)}: no start-up file startup_NN.txt")
    if len(files) > 1:
        raise PlotError(f"{shown(folder)}: {len(files)} start-up files, one expected")
    path = files[0]
    t, columns = measure.read_wrdata(path)
    if len(columns) != 3:
        raise PlotError(f"{shown(path)}: {len(columns)} vectors, v(env) v(ready) v(codev) expected")
    if t.size < STARTUP_POINTS or t[-1] <= t[0]:
        raise PlotError(f"{shown(path)}: {t.size} points over {t[-1] - t[0]:.3g} s")
    envelope, ready, code = columns
    if np.any(code < -0.5) or np.any(code > (1 << BITS) - 0.5):
        raise PlotError(f"{shown(path)}: v(codev) leaves 0 to {(1 << BITS) - 1}")
    rises = measure.crossings(t, ready, READY_LEVEL, rising=True)
    return {
        "path": path,
        "t": t,
        "envelope": envelope,
        "code": np.round(code),
        "t_ready": float(rises[0]) if rises.size else None,
    }


# ---------------------------------------------------------------
# Ladder weights printed by the short model bench
# ---------------------------------------------------------------
def read_weights(run):
    """w1_ua to w10_ua of every corner whose model run folder exists under run."""
    names = [f"w{bit}_ua" for bit in range(1, BITS + 1)]
    weights = {}
    for corner in CORNERS:
        log = run / "model_trials" / corner / "command.log"
        if not log.parent.is_dir():
            continue
        if not log.is_file():
            raise PlotError(f"{shown(log)}: missing")
        values = {}
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            match = re.match(r"^\s*(w\d+_ua)\s*=\s*(\S+)\s*$", line)
            if not match or match.group(1) not in names:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise PlotError(f"{shown(log)}:{number}: {match.group(1)} is not a number") from None
            if match.group(1) in values:
                raise PlotError(f"{shown(log)}:{number}: {match.group(1)} printed twice")
            if not math.isfinite(value) or value <= 0:
                raise PlotError(f"{shown(log)}:{number}: {match.group(1)} = {value} is not a positive weight")
            values[match.group(1)] = value
        missing = [name for name in names if name not in values]
        if missing:
            raise PlotError(f"{shown(log)}: no value for {', '.join(missing)}")
        weights[corner] = [values[name] for name in names]
    if not weights:
        raise PlotError(f"{shown(run)}: no model_trials run folder of {', '.join(CORNERS)}")
    return weights


# ---------------------------------------------------------------
# Amplitude against code on the model
# ---------------------------------------------------------------
def read_sweep(path):
    """Codes and balance amplitudes (mV) from a CSV with columns code,amp_mv."""
    if not path.is_file():
        raise PlotError(f"{shown(path)}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [field.strip() for field in rows[0]] != ["code", "amp_mv"]:
        raise PlotError(f"{shown(path)}: the header is not code,amp_mv")
    codes, amplitudes = [], []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        try:
            if len(row) != 2:
                raise ValueError
            code = int(row[0])
            amplitude = float(row[1])
        except ValueError:
            raise PlotError(f"{shown(path)}:{number}: not a code and an amplitude: {','.join(row)!r}") from None
        if not 0 <= code < 1 << BITS or not math.isfinite(amplitude) or amplitude <= 0:
            raise PlotError(f"{shown(path)}:{number}: code {code}, {amplitude} mV")
        if code in codes:
            raise PlotError(f"{shown(path)}:{number}: code {code} given twice")
        codes.append(code)
        amplitudes.append(amplitude)
    if len(codes) < 2:
        raise PlotError(f"{shown(path)}: {len(codes)} codes, at least 2 needed")
    order = np.argsort(codes)
    return np.array(codes)[order], np.array(amplitudes)[order]


# ---------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------
def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed for this python3") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.0})
    return plt


def save(plt, figure, path, source):
    """Write the figure with its generator and input on a line below, through a temporary file."""
    figure.text(0.01, 0.01, f"{GENERATOR}, from {source}", fontsize=6, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    partial = path.with_name(path.name + ".partial")
    figure.savefig(partial, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    os.replace(partial, path)
    print(f"{shown(path)}: {path.stat().st_size / 1024:.1f} kB")


def draw_startup(plt, startup, path):
    t_ms = startup["t"] * 1e3
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    upper.plot(t_ms, startup["envelope"] * 1e3, color="C0")
    upper.set_ylabel("gate amplitude envelope (mV)")
    upper.set_title(f"Start-up and search at {STARTUP_CORNER}, model")
    lower.step(t_ms, startup["code"], where="post", color="C1")
    lower.set_ylabel("ladder code")
    lower.set_xlabel("time (ms)")
    lower.set_ylim(-30, (1 << BITS) + 30)
    if startup["t_ready"] is None:
        upper.text(0.02, 0.9, "READY did not rise in this run", transform=upper.transAxes)
    else:
        ready_ms = startup["t_ready"] * 1e3
        for axes in (upper, lower):
            axes.axvline(ready_ms, color="0.3", linestyle="--")
        upper.text(ready_ms, 0.05, f" READY {ready_ms:.2f} ms", transform=upper.get_xaxis_transform())
    for axes in (upper, lower):
        axes.grid(True, color="0.9")
    save(plt, figure, path, shown(startup["path"]))


def draw_weights(plt, weights, run, path):
    bits = np.arange(1, BITS + 1)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner, values in weights.items():
        axes.semilogy(bits, values, marker="o", markersize=3, label=corner)
    axes.set_xticks(bits)
    axes.set_xlabel("ladder bit")
    axes.set_ylabel("weight (uA)")
    axes.set_title(f"Ladder weights before calibration, model bench, {WEIGHT_SOURCE}")
    axes.grid(True, which="both", color="0.9")
    axes.legend(title="corner")
    corners = next(iter(weights)) if len(weights) == 1 else "{" + ",".join(weights) + "}"
    save(plt, figure, path, f"{shown(run / 'model')}/{corners}/command.log")


def draw_sweep(plt, codes, amplitudes, source, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(codes, amplitudes, marker="o", markersize=3, color="C0")
    axes.axhline(TARGET_MV, color="0.3", linestyle="--")
    axes.text(codes[0], TARGET_MV, f" {TARGET_MV:.0f} mV", va="bottom")
    axes.set_xlabel("ladder code")
    axes.set_ylabel("balance amplitude at the gate (mV)")
    axes.set_title(f"Amplitude against code at {STARTUP_CORNER}, model")
    axes.grid(True, color="0.9")
    save(plt, figure, path, shown(source))


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a model bench run.")
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/remxo/spec",
                        help="sign-off spec folder holding model/CORNER and model_trials/CORNER run folders")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/img", help="folder of the PNG files")
    arguments = parser.parse_args()
    run, out = arguments.run, arguments.out
    if not run.is_dir():
        print(f"plots: {run} is not a folder", file=sys.stderr)
        return 1

    # read every input first
    model = run / "model" / STARTUP_CORNER / "startup"
    sweep_file = run / "model_trials" / STARTUP_CORNER / "balance_sweep.csv"
    plots = (
        ("startup_model_tt.png", lambda: (read_startup(model),), draw_startup),
        ("ladder_weights.png", lambda: (read_weights(run), run), draw_weights),
        ("amplitude_code_model_tt.png", lambda: (*read_sweep(sweep_file), sweep_file), draw_sweep),
    )
    jobs = []
    for name, reader, drawer in plots:
        try:
            jobs.append((name, drawer, reader()))
        except (PlotError, measure.MeasureError, OSError) as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr)
    failed = len(plots) - len(jobs)

    # then draw what could be read
    if jobs:
        try:
            plt = pyplot()
        except PlotError as error:
            print(f"plots: {error}", file=sys.stderr)
            return 1
        out.mkdir(parents=True, exist_ok=True)
        for name, drawer, inputs in jobs:
            drawer(plt, *inputs, out / name)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
