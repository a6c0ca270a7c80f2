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

The bench makes 22 ngspice runs a corner. The longest are the two
whole-circuit runs with the logic, 8 us at a step of at most 1 ns, which
took 11,876 steps and about three CPU minutes at ss_cold on the extracted
ladder, mirror and core transistor; the whole corner took about 20 CPU
minutes there, with other runs sharing the machine.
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
# Crystal, as in crystal.inc, and bench constants
# ---------------------------------------------------------------
ESR          = 80.0
L_MOTIONAL   = 9.9e-3
C_MOTIONAL   = 10e-15
C_SHUNT      = 3e-12
C_LOAD       = 10e-12
F_SERIES     = 1 / (2 * math.pi * math.sqrt(L_MOTIONAL * C_MOTIONAL))
F_LOADED     = F_SERIES * (1 + C_MOTIONAL / (2 * (C_SHUNT + C_LOAD)))
PERIOD       = 1 / F_LOADED
BITS         = 10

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
SETTLE_US         = 40
TRIAL_US          = 6
STEP_TRIAL_US     = 14
TRIAL_RAMP_US     = 1.5
TRIAL_WINDOW_US   = 2.5
TRIAL_STEP_NS     = 2.0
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

# nodes whose settled state carries from one run to the next
STATE_PREFIXES = ("xtop.xcore.", "xtop.xmirror.", "xtop.xladder.")
STATE_NODES    = ("xi", "xo", "xtop.psum", "xtop.in_lad", "xtop.ibs")

# The ladder's switch drivers follow the code sources, and forcing their
# old levels against the logic's first edges stopped a run with
# "timestep too small", so they start from the operating point.
STATE_SKIP     = re.compile(r"xtop\.xladder\.[pq]\d+$")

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


def simulate(name, body):
    """Write and run one deck, return its log text."""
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
    RUNS.append(name)
    return text


def echoed(name, text, figures):
    """The figures that a run echoed as 'name = number'."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)}")
    return values


def waveform(name, columns):
    t, data = measure.read_wrdata(RUN / f"{name}.txt")
    if len(data) != columns:
        raise BenchError(f"{name}.txt: {len(data)} columns, {columns} expected")
    return t, data


RUNS = []


# ---------------------------------------------------------------
# Settled state carried between runs
# ---------------------------------------------------------------
def state_nodes():
    """Nodes of core, mirror and ladder, read from one operating point."""
    name = f"nodes_{len(RUNS):02d}"
    body = deck_head("node list") + supplies(stages=False) + code_sources(0) + trial_instance() + "\n".join([
        ".control",
        "op",
        "print all",
        ".endc",
        ".end", ""])
    text = simulate(name, body)
    nodes = []
    for line in text.splitlines():
        match = re.match(r"^\s*([\w.]+)\s*=\s*[-+0-9.eE]+\s*$", line)
        if not match:
            continue
        node = match.group(1).lower()
        if STATE_SKIP.match(node):
            continue
        if node in STATE_NODES or node.startswith(STATE_PREFIXES):
            nodes.append(node)
    if "xi" not in nodes or "xo" not in nodes or len(nodes) < 10:
        raise BenchError(f"{name}: the node list holds {len(nodes)} nodes")
    return nodes


def state_measures(nodes, stop):
    """Control lines that echo each node's mean over the last period."""
    lines = []
    for index, node in enumerate(nodes):
        lines.append(f"meas tran state{index} avg v({node}) from={stop - PERIOD:.12g} to={stop:.12g}")
        lines.append(f'echo "state{index} = $&state{index}"')
    return lines


def read_state(name, text, nodes):
    values = echoed(name, text, [f"state{index}" for index in range(len(nodes))])
    return {node: values[f"state{index}"] for index, node in enumerate(nodes)}


def initial_conditions(state):
    return "".join(f".ic v({node})={value:.9g}\n" for node, value in state.items())


# ---------------------------------------------------------------
# Bench pieces
# ---------------------------------------------------------------
def supplies(enable=True, stages=True):
    """Macro supply VDD apart from the bench's logic supply VDDL, held from the start.

    stages adds the kit buffers on the clock and the outputs, which only
    decks with the comparator or the squarer need.
    """
    lines = [
        f".param enable = {1 if enable else 0}",
        ".param supply_start = 1",
        ".param supply_ramp = 1n",
        f".include {ROOT / 'benches/supplies.inc'}",
    ]
    if stages:
        lines.append(f".include {ROOT / 'benches/stages.inc'}")
    return "\n".join(lines + [""])


def code_sources(code):
    return f".param code = {code}\n.include {ROOT / 'benches/codes.inc'}\n"


def codes():
    return " ".join(f"code{bit}" for bit in reversed(range(BITS)))


def top_instance():
    return f"XTOP xi xo iref vref clk en {codes()} cmp clk_out vdd vss remxo_top\n"


def trial_instance():
    """Core, mirror and ladder under the instance names of remxo_top.

    The detector's bias sink is loaded by a resistor in place of the
    detector, and the comparator and squarer are left out, because their
    fast edges hold the time step down.
    """
    ports = " ".join(f"CODE{bit}" for bit in reversed(range(BITS)))
    return "\n".join([
        f".subckt remxo_trial XI XO IREF VREF EN {ports} VDD VSS",
        "xcore   XI XO VREF IBS VDD VSS remxo_core",
        "xmirror IREF EN PSUM IN_LAD IPK IBS XO VDD VSS remxo_mirror",
        f"xladder {ports} PSUM IN_LAD VDD VSS remxo_ladder",
        "xipk    VDD IPK VSS rhigh w=0.5u l=20u b=0",
        ".ends remxo_trial",
        f"XTOP xi xo iref vref en {codes()} vdd vss remxo_trial",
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
        "XCMP  vpk vrep clk en cmp vdd vss remxo_cmp",
        "CSQ   xi vss 70f",
        ".save v(cmp) v(clk) v(envelope)",
        ".control",
        f"tran 2n {stop:.9g} 0 {STEP_NS}n",
        f"wrdata {name}.txt v(cmp) v(clk) v(envelope)",
        ".endc",
        ".end", ""])
    simulate(name, body)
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
# Settled levels of a window
# ---------------------------------------------------------------
def window_levels(t, xi, xo, stop, length):
    """XI's and XO's DC over the window and XO's DC over the one before."""
    start = stop - length
    return {
        "xi_dc": measure.dc_level(t, xi, start, stop, PERIOD),
        "xo_dc": measure.dc_level(t, xo, start, stop, PERIOD),
        "xo_before": measure.dc_level(t, xo, start - length, start, PERIOD),
    }


# ---------------------------------------------------------------
# Large-signal negative resistance with a sinusoidal motional current
# ---------------------------------------------------------------
def rneg_trial(code, drive, nodes, state=None, run_us=TRIAL_US, circuit=None, step_ns=TRIAL_STEP_NS, method="gear"):
    """Core, mirror and ladder at code, the motional arm a sine current.

    At the crystal's Q the motional current is a pure sine, so the arm is
    driven as one and the power that the core returns to it is measured
    once the bias has followed. A cold trial ramps the drive in from the
    operating point and runs SETTLE_US; a warm one starts from state at
    full drive and runs run_us. The drive is a cosine, which starts the
    capacitor voltages at their mean. circuit replaces core, mirror and
    ladder, as the model bench does with its fitted core, and step_ns and
    method let it match the integration of its start-up runs.
    """
    name = f"trial_{len(RUNS):02d}"
    stop = (SETTLE_US if state is None else run_us) * 1e-6
    length = TRIAL_WINDOW_US * 1e-6
    start = stop - length
    if state is None:
        arm = f"{drive} * min(time / {TRIAL_RAMP_US * 1e-6}, 1) * cos(2 * pi * {F_LOADED} * time)"
        warm = ""
    else:
        arm = f"{drive} * cos(2 * pi * {F_LOADED} * time)"
        warm = initial_conditions(state)
    body = deck_head("large-signal trial", method) + supplies(stages=False) + code_sources(code) + (circuit or trial_instance()) + warm + "\n".join([
        f"CSHUNT xi xo {C_SHUNT}",
        f"BARM   xi xo i = {arm}",
        ".control",
        f"tran 1n {stop:.9g} {start - length:.9g} {step_ns}n",
        f"meas tran idd avg i(vdd) from={start:.9g} to={stop:.9g}",
        "echo \"idd = $&idd\"",
        *state_measures(nodes, stop),
        f"let arm = {drive} * cos(2 * pi * {F_LOADED} * time)",
        f"wrdata {name}.txt v(xi) v(xo) arm",
        ".endc",
        ".end", ""])
    text = simulate(name, body)
    values = echoed(name, text, ["idd"])
    t, (xi, xo, arm_current) = waveform(name, 3)
    result = window_levels(t, xi, xo, stop, length)
    result.update({
        "code": code,
        "rneg": measure.rneg_large_signal(t, xi - xo, arm_current, start, stop),
        "gate": measure.amplitude(t, xi, start, stop),
        "idd": -values["idd"],
        "state": read_state(name, text, nodes),
    })
    print(f"note: {name} code {code:4d}: {result['rneg']:7.2f} ohm at {result['gate'] * 1e3:6.1f} mV, "
          f"XO {result['xo_dc'] * 1e3:6.1f} mV (window before {result['xo_before'] * 1e3:6.1f}), "
          f"XI {result['xi_dc'] * 1e3:6.1f} mV")
    return result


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
    return echoed(name, simulate(name, body), ["rneg"])["rneg"]


# ---------------------------------------------------------------
# Whole circuit with the crystal, from a start amplitude
# ---------------------------------------------------------------
def crystal(kick):
    """Crystal whose motional current starts at kick."""
    return f".param kick = {kick}\n.include {ROOT / 'benches/crystal.inc'}\n"


def crystal_run(code, kick, state, logic=False):
    """Whole circuit with the crystal, warm-started from state; at a fixed code, or with the logic from reset."""
    name = f"{'logic' if logic else 'crystal'}_{len(RUNS):02d}"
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
            "XLOGIC clk rst_n en load cmp " + " ".join(["vss"] * BITS) + f" {codes()} ready vddl vss remxo_logic",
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
    print(f"note: {name}: {result['rneg']:7.2f} ohm at {result['gate'] * 1e3:6.1f} mV, "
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
    name = f"off_{len(RUNS):02d}"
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
    print(f"note: {name}: {-values['last'] * 1e6:.3f} uA, window before {-values['before'] * 1e6:.3f} uA")
    return -values["last"]


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def main():
    if not HEADER or not NETLIST or math.isnan(VDD):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    RUN.mkdir(parents=True, exist_ok=True)
    spiceinit()

    # supply current with EN low
    print(f"idd_off_ua = {disabled_current() * 1e6:.3f}")

    # threshold amplitude of detector and comparator
    a_th = threshold_amplitude(GATE_DC)
    if a_th is None:
        print("cmp_errors = 1")
        print("note: the comparator does not read below at the low end and above at the high end")
        return
    print(f"a_th_mv = {a_th * 1e3:.2f}")

    # motional current for a_th, found at the middle code: one cold run
    # that settles the bias, then one warm run at the corrected drive
    nodes = state_nodes()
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

    # small-signal negative resistance at the code
    print(f"rneg_ohm = {rneg_small_signal(code):.2f}")

    # envelope from starts below and above a_th, each warm-started from a
    # trial settled at its own amplitude, because the gate DC moves with
    # it; the 20 % step of drive needs a longer trial than a code step
    low_state = rneg_trial(code, 0.8 * drive, nodes, final["state"], STEP_TRIAL_US)
    high_state = rneg_trial(code, 1.2 * drive, nodes, final["state"], STEP_TRIAL_US)
    below = crystal_run(code, 0.8 * drive, low_state["state"])
    above_run = crystal_run(code, 1.2 * drive, high_state["state"])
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
    print(f"note: XO's DC lies farthest from the settled level at {worst * 1e3:.1f} mV; "
          f"the largest change from the window before is {drift * 1e3:.1f} mV")
    print(f"xo_dc_mv = {(below['xo_dc'] + above_run['xo_dc']) / 2e-3:.2f}")
    print(f"gate_dc_mv = {(below['xi_dc'] + above_run['xi_dc']) / 2e-3:.2f}")
    settled_windows = offset * 1e3 <= SETTLED_MV

    # whole circuit with the logic from reset
    logic_below = crystal_run(code, 0.8 * drive, low_state["state"], logic=True)
    logic_above = crystal_run(code, 1.2 * drive, high_state["state"], logic=True)
    errors = logic_errors(logic_below, logic_above)
    print(f"cmp_errors = {errors}")

    # balance amplitude, only when every condition holds
    if errors == 0 and growth > 0 and decay > 0 and settled_windows:
        balance = measure.balance_amplitude((below["gate"], below["rneg"]),
                                            (above_run["gate"], above_run["rneg"]), ESR)
        print(f"amp_mv = {balance * 1e3:.2f}")
    else:
        print("note: amp_mv is not given, because a condition of the whole circuit failed")
    print(f"note: {len(RUNS)} ngspice runs")


def run_bench(entry, label):
    """Run a command bench's main, and exit 1 with the reason when it fails."""
    try:
        entry()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"{label} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_bench(main, "top")
