#!/usr/bin/env python3
# ---------------------------------------------------------------
# top.py  REMXO whole-circuit bench and transistor trim search
# ---------------------------------------------------------------
"""Whole-circuit command bench, run by signoff once a corner.

The longest runs are the two whole-circuit runs with the logic, 8 us of
simulated time each at a step of at most 1 ns, which took 11,900 to 12,500
steps at the three corners. The bench makes 19 ngspice runs in all.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from remxo import measure               # noqa: E402
from remxo.search import sar_search     # noqa: E402

# ---------------------------------------------------------------
# Crystal and bench constants
# ---------------------------------------------------------------
ESR          = 80.0
L_MOTIONAL   = 9.9e-3
C_MOTIONAL   = 10e-15
C_SHUNT      = 3e-12
C_LOAD       = 10e-12
F_SERIES     = 1 / (2 * math.pi * math.sqrt(L_MOTIONAL * C_MOTIONAL))
F_LOADED     = F_SERIES * (1 + C_MOTIONAL / (2 * (C_SHUNT + C_LOAD)))
BITS         = 10
VREF         = 0.8
IREF         = 10e-6
CLK_PERIOD   = 1e-6

# detector drive level, and a first guess of gate swing per motional ampere
GATE_DC         = 0.3
GATE_PER_AMPERE = 500.0

# ---------------------------------------------------------------
# Run lengths, in simulated time
# ---------------------------------------------------------------
THRESHOLD_RANGE   = (0.28, 0.52)
STAIR_LEVELS      = 8
STAIR_SETTLE_US   = 3
STAIR_US          = 2
STEP_NS           = 1.0
TRIAL_US          = 6
TRIAL_RAMP_US     = 1.5
TRIAL_WINDOW_US   = 3
TRIAL_STEP_NS     = 2.0
CRYSTAL_US        = 10
CRYSTAL_WINDOW_US = 4
CRYSTAL_STEP_NS   = 1.0
LOGIC_US          = 8
RESET_US          = 1
LOGIC_LATENCY_US  = 4

ROOT    = Path(__file__).resolve().parent.parent
RUN     = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "top"))
HEADER  = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD     = float(os.environ.get("SIGNOFF_VDD", "nan"))
KIT     = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"

FAILURES = ("error", "timestep too small", "aborted", "singular matrix",
            "no such vector", "could not find", "unknown subckt")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------
def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}")
    (RUN / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_head(title, method="gear"):
    # A relative tolerance of 1e-3 ran these long transients three times
    # faster than the configuration's 1e-4.
    return "\n".join([
        f"REMXO {title}",
        f".include {HEADER}",
        f".option reltol=1e-3 method={method}",
        f".include {NETLIST}",
        f".include {KIT / 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'}",
        f".include {ROOT / 'ip/remxo_core.sp'}",
        f".include {ROOT / 'ip/remxo_top.sp'}",
        ""])


def simulate(name, body, figures):
    """Write and run one deck, return the echoed figures it names."""
    deck = RUN / f"{name}.sp"
    log = RUN / f"{name}.log"
    deck.write_text(body)
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)],
                            cwd=RUN, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.exists() else ""
    lowered = text.lower()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log}")
    for word in FAILURES:
        if word in lowered:
            raise BenchError(f"{name}: ngspice reported '{word}', see {log}")
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)}, see {log}")
    RUNS.append(name)
    return values


def waveform(name, columns):
    t, data = measure.read_wrdata(RUN / f"{name}.txt")
    if len(data) != columns:
        raise BenchError(f"{name}.txt: {len(data)} columns, {columns} expected")
    return t, data


RUNS = []


# ---------------------------------------------------------------
# Bench pieces
# ---------------------------------------------------------------
def supplies():
    return "\n".join([
        f"VDD     vdd      0        dc {VDD}",
        "VSS     vss      0        dc 0",
        f"IREF    vdd      iref     dc {IREF}",
        "RIREF   vdd      iref     10meg",
        f"VREFS   vref_src 0        dc {VREF}",
        "RVREF   vref_src vref     10k",
        "VENS    en_src   0        dc {vdd}".replace("{vdd}", str(VDD)),
        "REN     en_src   en       1k",
        f"VCLKS   clk_src  0        pulse(0 {VDD} {CLK_PERIOD / 2} 1n 1n "
        f"{CLK_PERIOD / 2 - 1e-9} {CLK_PERIOD})",
        "XBCLK   clk      clk_src  vdd vss sg13g2_buf_1",
        "XBOUT   clk_buf  clk_out  vdd vss sg13g2_buf_1",
        "XBCMP   cmp_buf  cmp      vdd vss sg13g2_buf_1",
        ""])


def code_sources(code):
    lines = []
    for bit in range(BITS):
        level = VDD if code >> bit & 1 else 0.0
        lines.append(f"VCODE{bit} code{bit}_src 0 dc {level}")
        lines.append(f"RCODE{bit} code{bit}_src code{bit} 1k")
    return "\n".join(lines) + "\n"


def top_instance():
    codes = " ".join(f"code{bit}" for bit in reversed(range(BITS)))
    return (f"XTOP xi xo iref vref clk en {codes} cmp clk_out vdd vss remxo_top\n")


def core_instances():
    """The blocks that set the core: core, mirror and ladder."""
    codes = " ".join(f"code{bit}" for bit in reversed(range(BITS)))
    return "\n".join([
        "XCORE xi xo vref ibs vdd vss remxo_core",
        "XMIR  iref en psum in_lad ipk ibs xo vdd vss remxo_mirror",
        f"XLAD  {codes} psum in_lad vdd vss remxo_ladder",
        "XPK   vdd ipk vss rhigh w=0.5u l=20u b=0",
        ""])


def crystal(start_volts):
    """Crystal with a series step that starts the motional current."""
    return "\n".join([
        f"CSHUNT  xi   xo   {C_SHUNT}",
        "VARM    xi   xa   dc 0",
        f"RM      xa   xm1  {ESR}",
        f"LM      xm1  xm2  {L_MOTIONAL}",
        f"CM      xm2  xm3  {C_MOTIONAL}",
        f"VKICK   xm3  xo   pwl(0 0 2n {start_volts})",
        ""])


# ---------------------------------------------------------------
# Threshold amplitude of detector and comparator
# ---------------------------------------------------------------
def threshold_staircase(levels, gate_dc):
    """Comparator reads along a rising staircase of gate amplitudes.

    The detector follows a rising amplitude within a few cycles, so each
    level is held for STAIR_US and read at the last falling clock edge
    in it. Returns one decision a level.
    """
    name = f"threshold_{len(RUNS):02d}"
    settle = STAIR_SETTLE_US * 1e-6
    hold = STAIR_US * 1e-6
    stop = settle + hold * len(levels)
    points = [f"0 {levels[0]}"]
    for index, level in enumerate(levels):
        begin = settle + index * hold
        if index:
            points.append(f"{begin:.9g} {levels[index - 1]} {begin + 2e-9:.9g} {level}")
    points.append(f"{stop:.9g} {levels[-1]}")
    body = deck_head("threshold amplitude") + supplies() + "\n".join([
        "XMIR  iref en psum in_lad ipk ibs xo_load vdd vss remxo_mirror",
        "RPSUM vdd psum 20k",
        "RLAD  vdd in_lad 10k",
        "RIBS  vdd ibs 200k",
        "RXO   xo_load 0 2k",
        f"VENV  envelope 0 pwl({' '.join(points)})",
        f"BXI   xi_src 0 v = {gate_dc} + v(envelope) * sin(2 * pi * {F_LOADED} * time)",
        "RXI   xi_src xi 200",
        "XPK   xi vref ipk vpk vrep vdd vss remxo_pkdet",
        "XCMP  vpk vrep clk cmp vdd vss remxo_cmp",
        "CSQ   xi vss 70f",
        ".save v(cmp) v(clk) v(envelope)",
        ".control",
        f"tran 2n {stop:.9g} 0 {STEP_NS}n",
        f"wrdata {name}.txt v(cmp) v(clk) v(envelope)",
        ".endc",
        ".end", ""])
    simulate(name, body, [])
    t, (cmp, clk, _) = waveform(name, 3)
    falls, samples = measure.sample_at_edges(t, cmp, clk, VDD / 2)
    reads = []
    for index in range(len(levels)):
        end = settle + (index + 1) * hold
        inside = samples[(falls > end - hold + 0.5e-6) & (falls < end)]
        if inside.size == 0:
            raise BenchError(f"{name}: no clock edge at level {index}")
        if 0.2 * VDD < inside[-1] < 0.8 * VDD:
            raise BenchError(f"{name}: comparator output undecided at level {index}")
        reads.append(bool(inside[-1] > VDD / 2))
    return reads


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
        reads = threshold_staircase(levels, gate_dc)
        for level, read in zip(levels, reads):
            print(f"note: threshold staircase {level * 1e3:.1f} mV reads {'above' if read else 'below'}")
        if reads != sorted(reads) or not reads[-1] or reads[0]:
            return None
        first = reads.index(True)
        low, high = levels[first - 1], levels[first]
    return (low + high) / 2


# ---------------------------------------------------------------
# Large-signal negative resistance with a sinusoidal motional current
# ---------------------------------------------------------------
def rneg_trial(code, drive):
    """Core, mirror and ladder at code, the motional arm a ramped sine current.

    At the crystal's Q the motional current is a pure sine, so the arm is
    driven as one and the power that the core returns to it is measured
    once the bias has followed the ramp.
    """
    name = f"trial_{len(RUNS):02d}"
    stop = TRIAL_US * 1e-6
    start = stop - TRIAL_WINDOW_US * 1e-6
    body = deck_head("large-signal trial") + supplies() + code_sources(code) + core_instances() + "\n".join([
        f"CSHUNT xi xo {C_SHUNT}",
        f"BARM   xi xo i = {drive} * min(time / {TRIAL_RAMP_US * 1e-6}, 1) * sin(2 * pi * {F_LOADED} * time)",
        ".save v(xi) v(xo) i(vdd)",
        ".control",
        f"tran 1n {stop:.9g} 0 {TRIAL_STEP_NS}n",
        f"meas tran idd avg i(vdd) from={start:.9g} to={stop:.9g}",
        "echo \"idd = $&idd\"",
        f"let arm = {drive} * sin(2 * pi * {F_LOADED} * time)",
        f"wrdata {name}.txt v(xi) v(xo) arm",
        ".endc",
        ".end", ""])
    values = simulate(name, body, ["idd"])
    t, (xi, xo, arm) = waveform(name, 3)
    rneg = measure.rneg_large_signal(t, xi - xo, arm, start, stop)
    gate = measure.amplitude(t, xi, start, stop)
    print(f"note: trial code {code:4d}: {rneg:7.2f} ohm at {gate * 1e3:6.1f} mV")
    return rneg, gate


# ---------------------------------------------------------------
# Small-signal negative resistance
# ---------------------------------------------------------------
def rneg_small_signal(code):
    """Whole circuit at code, motional arm open, C0 kept, AC at the loaded frequency."""
    name = f"ac_{len(RUNS):02d}"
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
    return simulate(name, body, ["rneg"])["rneg"]


# ---------------------------------------------------------------
# Whole circuit with the crystal, from a start amplitude
# ---------------------------------------------------------------
def crystal(kick):
    """Crystal whose motional current starts at kick.

    IKICK holds the current in LM at the operating point and is released
    in one nanosecond, so the arm starts at that current.
    """
    return "\n".join([
        f"CSHUNT  xi   xo   {C_SHUNT}",
        "VARM    xi   xa   dc 0",
        f"RM      xa   xm1  {ESR}",
        f"LM      xm1  xm2  {L_MOTIONAL}",
        f"CM      xm2  xo   {C_MOTIONAL}",
        f"IKICK   xm2  xm1  pwl(0 {kick} 1n 0)",
        ""])


def crystal_run(code, kick, logic=False):
    """Whole circuit with the crystal; at a fixed code, or with the logic from reset."""
    name = f"{'logic' if logic else 'crystal'}_{len(RUNS):02d}"
    stop = (LOGIC_US if logic else CRYSTAL_US) * 1e-6
    start = stop - CRYSTAL_WINDOW_US * 1e-6
    vectors = ["v(xi)", "v(xo)", "i(varm)"]
    lines = [crystal(kick)]
    if logic:
        codes = " ".join(f"code{bit}" for bit in reversed(range(BITS)))
        lines += [
            f'.model remxo_ctrl_model d_cosim simulation="ivlng" delay=200p '
            f'sim_args=["{ROOT / "build/rtl/remxo_ctrl_bench.vvp"}"]',
            f".include {ROOT / 'benches/remxo_logic.inc'}",
            f"VRSTS  rst_src 0 pwl(0 0 {RESET_US}u 0 {RESET_US + 0.002}u {VDD})",
            "RRST   rst_src rst_n 1k",
            "RLOAD  load vss 1k",
            "XLOGIC clk rst_n en load cmp " + " ".join(["vss"] * BITS) + f" {codes} ready vdd vss remxo_logic",
        ]
        vectors += ["v(cmp)", "v(clk)"] + [f"v(code{bit})" for bit in range(BITS)]
    else:
        lines.append(code_sources(code))
    body = deck_head("whole circuit", method="trap") + supplies() + top_instance() + "\n".join(lines + [
        ".save " + " ".join(vectors) + " i(vdd)",
        ".control",
        f"tran 1n {stop:.9g} 0 {CRYSTAL_STEP_NS}n",
        f"meas tran idd avg i(vdd) from={start:.9g} to={stop:.9g}",
        "echo \"idd = $&idd\"",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        ".end", ""])
    values = simulate(name, body, ["idd"])
    t, data = waveform(name, len(vectors))
    xi, xo, current = data[0], data[1], data[2]
    result = {
        "rneg": measure.rneg_large_signal(t, xi - xo, current, start, stop),
        "gate": measure.amplitude(t, xi, start, stop),
        "freq": measure.frequency(t, xi, float(xi[t >= start].mean()), start, stop),
        "idd": -values["idd"],
    }
    if logic:
        result["reads"], result["codes"] = logic_reads(t, data[3], data[4], data[5:])
    print(f"note: {name}: {result['rneg']:7.2f} ohm at {result['gate'] * 1e3:6.1f} mV")
    return result


def logic_reads(t, cmp, clk, codes):
    """Comparator level and code at each falling clock edge after reset."""
    after = (RESET_US + LOGIC_LATENCY_US) * 1e-6
    falls, levels = measure.sample_at_edges(t, cmp, clk, VDD / 2, t_after=after)
    if falls.size < 3:
        raise BenchError("fewer than three clock edges after reset")
    values = [0] * falls.size
    for bit in range(BITS):
        for index, level in enumerate(np.interp(falls, t, codes[bit])):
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
# Main
# ---------------------------------------------------------------
def main():
    if not HEADER or not NETLIST or math.isnan(VDD):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    RUN.mkdir(parents=True, exist_ok=True)
    spiceinit()

    # threshold amplitude of detector and comparator
    a_th = threshold_amplitude(GATE_DC)
    if a_th is None:
        print("cmp_errors = 1")
        print("note: the comparator does not read below at the low end and above at the high end")
        return
    print(f"a_th_mv = {a_th * 1e3:.2f}")

    # motional current for a_th, found at the middle code
    drive = a_th / GATE_PER_AMPERE
    for _ in range(2):
        _, gate = rneg_trial(1 << (BITS - 1), drive)
        drive *= a_th / gate

    # trim search on the large-signal negative resistance
    code, trials = sar_search(lambda trial: rneg_trial(trial, drive)[0] > ESR, BITS)
    print(f"code = {code}")

    # small-signal negative resistance at the code
    print(f"rneg_ohm = {rneg_small_signal(code):.2f}")

    # envelope from starts below and above a_th
    below = crystal_run(code, 0.8 * drive)
    above = crystal_run(code, 1.2 * drive)
    growth = 100 * (below["rneg"] / ESR - 1)
    decay = 100 * (1 - above["rneg"] / ESR)
    print(f"growth_below_pct = {growth:.2f}")
    print(f"decay_above_pct = {decay:.2f}")
    print(f"f_mhz = {(below['freq'] + above['freq']) / 2e6:.6f}")
    print(f"idd_ua = {(below['idd'] + above['idd']) / 2e-6:.2f}")

    # whole circuit with the logic from reset
    logic_below = crystal_run(code, 0.8 * drive, logic=True)
    logic_above = crystal_run(code, 1.2 * drive, logic=True)
    errors = logic_errors(logic_below, logic_above)
    print(f"cmp_errors = {errors}")

    # balance amplitude, only when every condition holds
    if errors == 0 and growth > 0 and decay > 0:
        balance = measure.balance_amplitude((below["gate"], below["rneg"]),
                                            (above["gate"], above["rneg"]), ESR)
        print(f"amp_mv = {balance * 1e3:.2f}")
    else:
        print("note: amp_mv is not given, because a condition of the whole circuit failed")
    print(f"note: {len(RUNS)} ngspice runs")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        sys.exit(1)
