# ---------------------------------------------------------------
# decks.py  bench pieces shared by the REMXO command benches
# ---------------------------------------------------------------
import math
import os
import re

from remxo import measure, spice
from remxo.spice import ROOT, BenchError, deck_head, echoed, note, simulate, waveform

# ---------------------------------------------------------------
# Crystal, as in crystal.inc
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

# ---------------------------------------------------------------
# Bench supplies and drive
# ---------------------------------------------------------------
CLOCK_HZ          = 1e6
REFERENCE_CURRENT = 10e-6
REFERENCE_VOLTAGE = 0.8

# detector drive level, and a first guess of gate swing per motional ampere
GATE_DC         = 0.3
GATE_PER_AMPERE = 500.0

# ---------------------------------------------------------------
# Run lengths, in simulated time
# ---------------------------------------------------------------
STAIR_SETTLE_US   = 3
STAIR_US          = 2
STEP_NS           = 1.0
SETTLE_US         = 40
TRIAL_US          = 6
STEP_TRIAL_US     = 14
TRIAL_RAMP_US     = 1.5
TRIAL_WINDOW_US   = 2.5
TRIAL_STEP_NS     = 2.0

# nodes whose settled state carries from one run to the next
STATE_PREFIXES = ("xtop.xcore.", "xtop.xmirror.", "xtop.xladder.")
STATE_NODES    = ("xi", "xo", "xtop.psum", "xtop.in_lad", "xtop.ibs")

# The ladder's switch drivers follow the code sources, and forcing their
# old levels against the logic's first edges stopped a run with
# "timestep too small", so they start from the operating point.
STATE_SKIP     = re.compile(r"xtop\.xladder\.[pq]\d+$")


def references():
    """IREF's current and VREF's level, from --at iref=... and vref=... or nominal."""
    current = os.environ.get("SIGNOFF_IREF")
    voltage = os.environ.get("SIGNOFF_VREF")
    return (REFERENCE_CURRENT if current is None else spice.number(current),
            REFERENCE_VOLTAGE if voltage is None else spice.number(voltage))


# ---------------------------------------------------------------
# Circuit pieces
# ---------------------------------------------------------------
def supplies(enable=True, stages=True, clock_hz=CLOCK_HZ, start=1, ramp="1n"):
    """Macro supply VDD apart from the bench's logic supply VDDL, references, EN and CLK.

    The supplies start at start times vdd and reach vdd after ramp. stages
    adds the kit buffers on the clock and the outputs, which only decks
    with the comparator or the squarer need.
    """
    current, voltage = references()
    lines = [
        f".param enable = {1 if enable else 0}",
        f".param supply_start = {start}",
        f".param supply_ramp = {ramp}",
        f".param clock_hz = {clock_hz:.9g}",
        f".param iref_current = {current:.9g}",
        f".param vref_level = {voltage:.9g}",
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


def crystal(kick):
    """Crystal whose motional current starts at kick."""
    return f".param kick = {kick}\n.include {ROOT / 'benches/crystal.inc'}\n"


# ---------------------------------------------------------------
# Settled state carried between runs
# ---------------------------------------------------------------
def parse_state_nodes(name, text):
    """Nodes of core, mirror and ladder in the 'print all' of an operating point."""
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


def state_nodes():
    """Nodes of core, mirror and ladder, read from one operating point."""
    name = spice.run_name("nodes")
    body = deck_head("node list") + supplies(stages=False) + code_sources(0) + trial_instance() + "\n".join([
        ".control",
        "op",
        "print all",
        ".endc",
        ".end", ""])
    return parse_state_nodes(name, simulate(name, body))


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
def trial_deck(code, drive, nodes, state=None, run_us=TRIAL_US, circuit=None, step_ns=TRIAL_STEP_NS,
               method="gear", name="trial"):
    """Deck of one sine-drive trial, with its stop time and window length."""
    stop = (SETTLE_US if state is None else run_us) * 1e-6
    length = TRIAL_WINDOW_US * 1e-6
    start = stop - length
    if state is None:
        arm = f"{drive} * min(time / {TRIAL_RAMP_US * 1e-6}, 1) * cos(2 * pi * {F_LOADED} * time)"
        warm = ""
    else:
        arm = f"{drive} * cos(2 * pi * {F_LOADED} * time)"
        warm = initial_conditions(state)
    # Saving starts a period before the windows, because without a
    # breakpoint there ngspice's first saved point can fall a step late.
    body = deck_head("large-signal trial", method) + supplies(stages=False) + code_sources(code) + (circuit or trial_instance()) + warm + "\n".join([
        f"CSHUNT xi xo {C_SHUNT}",
        f"BARM   xi xo i = {arm}",
        ".control",
        f"tran 1n {stop:.9g} {start - length - PERIOD:.9g} {step_ns}n",
        f"meas tran idd avg i(vdd) from={start:.9g} to={stop:.9g}",
        "echo \"idd = $&idd\"",
        *state_measures(nodes, stop),
        f"let arm = {drive} * cos(2 * pi * {F_LOADED} * time)",
        f"wrdata {name}.txt v(xi) v(xo) arm",
        ".endc",
        ".end", ""])
    return body, stop, length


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
    name = spice.run_name("trial")
    body, stop, length = trial_deck(code, drive, nodes, state, run_us, circuit, step_ns, method, name)
    start = stop - length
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
    note(f"{name} code {code:4d}: {result['rneg']:7.2f} ohm at {result['gate'] * 1e3:6.1f} mV, "
         f"XO {result['xo_dc'] * 1e3:6.1f} mV (window before {result['xo_before'] * 1e3:6.1f}), "
         f"XI {result['xi_dc'] * 1e3:6.1f} mV")
    return result


# ---------------------------------------------------------------
# Threshold amplitude of detector and comparator
# ---------------------------------------------------------------
def staircase_points(levels, settle, hold):
    """PWL points of a rising staircase: settle at the first level, then hold at each."""
    stop = settle + hold * len(levels)
    points = [f"0 {levels[0]}"]
    for index, level in enumerate(levels):
        begin = settle + index * hold
        if index:
            points.append(f"{begin:.9g} {levels[index - 1]} {begin + 2e-9:.9g} {level}")
    points.append(f"{stop:.9g} {levels[-1]}")
    return points, stop


def staircase_reads(name, t, cmp, clk, count, settle, hold, vdd):
    """The comparator's level at the last falling clock edge of each level, as above or below."""
    falls, samples = measure.sample_at_edges(t, cmp, clk, vdd / 2)
    reads = []
    for index in range(count):
        end = settle + (index + 1) * hold
        inside = samples[(falls > end - hold + 0.5e-6) & (falls < end)]
        if inside.size == 0:
            raise BenchError(f"{name}: no clock edge at level {index}")
        if 0.2 * vdd < inside[-1] < 0.8 * vdd:
            raise BenchError(f"{name}: comparator output undecided at level {index}")
        reads.append(bool(inside[-1] > vdd / 2))
    return reads


def threshold_staircase(levels, gate_dc):
    """Comparator reads along a rising staircase of gate amplitudes.

    The detector follows a rising amplitude within a few cycles, so each
    level is held for STAIR_US and read at the last falling clock edge
    in it. Returns one decision a level.
    """
    name = spice.run_name("threshold")
    settle = STAIR_SETTLE_US * 1e-6
    hold = STAIR_US * 1e-6
    points, stop = staircase_points(levels, settle, hold)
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
    return staircase_reads(name, t, cmp, clk, len(levels), settle, hold, spice.VDD)
