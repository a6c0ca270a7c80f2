#!/usr/bin/env python3
# ---------------------------------------------------------------
# model.py  REMXO model fit, start-up and search bench
# ---------------------------------------------------------------
"""Model command bench, run by signoff once a corner.

Every parameter of the Verilog-A core and servo comes from transistor
runs made here at the corner. The start-up runs then put the fitted core
and servo, the crystal, a behavioural detector and comparator at the
transistors' threshold, and the logic through d_cosim with its real settle
counts together. The agreement row compares the balance amplitude of model
and transistors at one code with the same sine-drive trials of the top
bench.

The bench makes 31 ngspice runs a corner. The longest is the 11.8 ms
start-up run, which took 5.63 to 5.81 million time steps at the three
corners in the sign-off run of revision e33b44a, and the whole corner
about 14 CPU minutes.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES.parent))

from remxo import decks, fit, measure, spice    # noqa: E402
from remxo.decks import BITS, ESR, F_LOADED, L_MOTIONAL  # noqa: E402
from remxo.search import sar_search             # noqa: E402
from remxo.spice import ROOT, RUN, VDD, BenchError, deck_head, echoed, simulate  # noqa: E402

TEMP   = float(os.environ.get("SIGNOFF_TEMP", "nan"))
CORNER = os.environ.get("SIGNOFF_CORNER", "")

# ---------------------------------------------------------------
# Codes and run lengths
# ---------------------------------------------------------------
# Agreement is taken at the code that the top bench searched at each
# corner in the sign-off run of revision ad8a0df (extracted core
# transistor, mirror and ladder). Other corners use the model's own code.
AGREE_CODES = {"tt": 358, "ss_cold": 644, "ff_hot": 204}

GATE_SWEEP       = (-0.45, 1.0, 0.01)
DRAIN_LEVELS     = (0.25, 0.4, 0.55, 0.7, 0.85, 1.0)
FIT_FLOOR        = 2e-6
XO_LEVEL         = 0.55
XO_TOLERANCE     = 0.025
VB_TARGET        = 0.2
SERVO_FIT_HZ     = 3e6
THRESHOLD_COARSE = (0.18, 0.54, 0.06)
THRESHOLD_FINE   = 0.01
AGREE_AIM        = 0.42
AGREE_DRIVES     = (0.85, 1.15)
SUPPLY_RAMP_US   = 50
RESET_US         = 100
STARTUP_MS       = 11.8
LOAD_MS          = 4.0
TAU_MS           = 1.5
TAU_START        = 0.7
TAU_SKIP_US      = 20
STEP_NS          = 5.0
AFTER_READY_MS   = 1.0
AMP_WINDOW_US    = 10
SEED             = 1

# REMXO_BALANCE_SWEEP=1 adds the balance amplitude of the model at these
# codes for the datasheet's plot; CI leaves it out to save about a minute.
SWEEP_CODES    = (128, 256, 384, 512, 640, 768, 896, 1023)

OSDI      = ROOT / "build" / "model"
LOGIC_SO  = ROOT / "build" / "rtl" / "verilated" / "remxo_ctrl_cosim.so"
CODE_PORTS = " ".join(f"CODE{bit}" for bit in reversed(range(BITS)))
CODE_NODES = " ".join(f"code{bit}" for bit in reversed(range(BITS)))

BOLTZMANN = 1.380649e-23


def spiceinit():
    spice.spiceinit()
    lines = []
    for name in ("remxo_core.osdi", "remxo_servo.osdi"):
        path = OSDI / name
        if not path.exists():
            raise BenchError(f"{path} is missing; run make model")
        lines.append(f"osdi {path}")
    with open(RUN / ".spiceinit", "a") as handle:
        handle.write("\n".join(lines) + "\n")


def bias_loads():
    """Loads of the mirror's detector and servo sinks when the core is absent."""
    return "\n".join([
        "XIPK  vdd ipk vss rhigh w=0.5u l=20u b=0",
        "XIBS  vdd ibs vss rhigh w=0.5u l=20u b=0",
        ""])


# ---------------------------------------------------------------
# Core transistor
# ---------------------------------------------------------------
def core_sweeps():
    """Drain current of the drawn core transistor over gate and drain voltage."""
    name = "core_sweep"
    data_file = RUN / f"{name}.txt"
    data_file.unlink(missing_ok=True)
    low, high, step = GATE_SWEEP
    body = deck_head("core transistor sweeps") + "\n".join([
        "XFET  d g 0 0 remxo_core_fet",
        "VG    g 0 dc 0",
        "VD    d 0 dc 0.5",
        ".control",
        "set wr_singlescale",
        "set appendwrite",
        f"foreach level {' '.join(str(level) for level in DRAIN_LEVELS)}",
        "  alter VD dc = $level",
        f"  dc VG {low} {high} {step}",
        f"  wrdata {name}.txt i(VD)",
        "end",
        ".endc",
        ".end", ""])
    simulate(name, body)
    data = np.loadtxt(data_file)
    points = int(round((high - low) / step)) + 1
    if data.ndim != 2 or data.shape != (points * len(DRAIN_LEVELS), 2):
        raise BenchError(f"{name}.txt: {data.shape} values, {points * len(DRAIN_LEVELS)} rows of 2 expected")
    vg = data[:, 0]
    vd = np.repeat(DRAIN_LEVELS, points)
    return vg, vd, -data[:, 1]


# ---------------------------------------------------------------
# Bias source: I_nom, ladder weights and compliance at XO
# ---------------------------------------------------------------
def bias_currents(code):
    """XO current of mirror and ladder at code 0, each bit alone and code; and its curve at code."""
    name = "bias"
    codes = [0] + [1 << bit for bit in range(BITS)]
    lines = []
    for index, value in enumerate(codes):
        lines += [f"alterparam code = {value}", "reset", "op",
                  "let ixo = i(VXO)", f'echo "ixo{index} = $&ixo"']
    curve = RUN / f"{name}_curve.txt"
    body = deck_head("bias currents") + decks.supplies(stages=False) + decks.code_sources(0) + bias_loads() + "\n".join([
        "XMIR  iref en psum in_lad ipk ibs xo vdd vss remxo_mirror",
        f"XLAD  {CODE_NODES} psum in_lad vdd vss remxo_ladder",
        f"VXO   xo 0 dc {XO_LEVEL}",
        ".control",
        *lines,
        f"alterparam code = {code}",
        "reset",
        f"dc VXO 0.2 {VDD - 0.01:.4f} 0.01",
        f"wrdata {curve.name} i(VXO)",
        ".endc",
        ".end", ""])
    text = simulate(name, body)
    values = echoed(name, text, [f"ixo{index}" for index in range(len(codes))])
    currents = [values[f"ixo{index}"] for index in range(len(codes))]
    level, (sourced,) = measure.read_wrdata(curve)
    base = currents[0]
    weights = [current - base for current in currents[1:]]
    if base <= 0 or min(weights) <= 0:
        raise BenchError(f"{name}: XO current {base:.3g} A at code 0 and weights {weights} are not all positive")
    return base, weights, VDD - level, sourced


# ---------------------------------------------------------------
# Servo loop response with XO held
# ---------------------------------------------------------------
def servo_response(code):
    """VB against XO, DC and AC, with XO held from the bench and the core at code."""
    name = "servo"
    body = deck_head("servo response") + decks.supplies(stages=False) + decks.code_sources(code) + "\n".join([
        "XCORE xi xo vref ibs vdd vss remxo_core",
        "XMIR  iref en psum in_lad ipk ibs xo vdd vss remxo_mirror",
        f"XLAD  {CODE_NODES} psum in_lad vdd vss remxo_ladder",
        "XIPK  vdd ipk vss rhigh w=0.5u l=20u b=0",
        f"VXO   xo 0 dc {XO_LEVEL} ac 1",
        ".control",
        "dc VXO 0.2 0.9 0.002",
        f"wrdata {name}_dc.txt v(xcore.vb)",
        f"meas dc vset when v(xcore.vb)={VB_TARGET} rise=1",
        'echo "vset = $&vset"',
        "alter VXO dc = $&vset",
        "ac dec 10 10 30meg",
        f"wrdata {name}_ac.txt real(v(xcore.vb)) imag(v(xcore.vb))",
        ".endc",
        ".end", ""])
    text = simulate(name, body)
    vset = echoed(name, text, ["vset"])["vset"]
    xo, (vb,) = measure.read_wrdata(RUN / f"{name}_dc.txt")
    if not 0.2 < vset < 0.9:
        raise BenchError(f"{name}: VB never crosses {VB_TARGET} V")
    data = np.loadtxt(RUN / f"{name}_ac.txt")
    if data.ndim != 2 or data.shape[1] < 4:
        raise BenchError(f"{name}_ac.txt: no AC data")
    freq, response = data[:, 0], data[:, 1] + 1j * data[:, 3]
    keep = freq <= SERVO_FIT_HZ
    return vset, float(vb.min()), float(vb.max()), freq[keep], response[keep]


# ---------------------------------------------------------------
# Capacitance and bias resistance at XI and XO
# ---------------------------------------------------------------
def port_admittances(code):
    """Capacitance at XI and XO at the operating point of code, each with the other held."""
    name = "ports_op"
    body = deck_head("operating point") + decks.supplies(stages=False) + decks.code_sources(code) + decks.trial_instance() + "\n".join([
        f"CSHUNT xi xo {decks.C_SHUNT}",
        ".control",
        "op",
        'echo "xi = $&v(xi)"',
        'echo "xo = $&v(xo)"',
        ".endc",
        ".end", ""])
    levels = echoed(name, simulate(name, body), ["xi", "xo"])
    name = "ports_ac"
    body = deck_head("port admittances") + decks.supplies(stages=False) + decks.code_sources(code) + decks.trial_instance() + "\n".join([
        f"VFI   xi 0 dc {levels['xi']:.9g} ac 1",
        f"VFO   xo 0 dc {levels['xo']:.9g} ac 0",
        ".control",
        f"ac lin 1 {F_LOADED} {F_LOADED}",
        "let yxi = -i(VFI)",
        "let cxi = imag(yxi) / (2 * pi * frequency)",
        'echo "cxi = $&cxi"',
        "alter VFI ac = 0",
        "alter VFO ac = 1",
        f"ac lin 1 {F_LOADED} {F_LOADED}",
        "let yxo = -i(VFO)",
        "let cxo = imag(yxo) / (2 * pi * frequency)",
        'echo "cxo = $&cxo"',
        ".endc",
        ".end", ""])
    values = echoed(name, simulate(name, body), ["cxi", "cxo"])
    if min(values["cxi"], values["cxo"]) <= 0:
        raise BenchError(f"{name}: capacitance not above zero: {values}")
    return values["cxi"], values["cxo"]


def core_resistor(device):
    """Resistance of one of the core's rhigh resistors at the corner, drawn as in its schematic."""
    line = next((line for line in (ROOT / "ip/remxo_core.sp").read_text().splitlines()
                 if line.split()[:1] == [device]), None)
    if line is None:
        raise BenchError(f"ip/remxo_core.sp holds no {device}")
    parameters = line.split(";")[0].split()[4:]
    name = f"resistor_{device.lower()}"
    body = deck_head(f"{device} resistance") + "\n".join([
        "XR    a 0 0 " + " ".join(parameters),
        "VA    a 0 dc 0.2",
        ".control",
        "op",
        "let r = -0.2 / i(VA)",
        'echo "r = $&r"',
        ".endc",
        ".end", ""])
    value = echoed(name, simulate(name, body), ["r"])["r"]
    if not 1e4 < value < 1e8:
        raise BenchError(f"{name}: {device} reads {value:.4g} ohm")
    return value


# ---------------------------------------------------------------
# Threshold amplitude of detector and comparator
# ---------------------------------------------------------------
def threshold():
    """Two rising staircases on transistors, coarse then fine; the threshold is the fine bracket's middle.

    Seven coarse levels 60 mV apart and ten fine levels, 10 mV apart after
    the first and reaching 20 mV under the coarse bracket, take about as
    long as the top bench's pair, at a resolution of 5 mV.
    """
    low, high, coarse = THRESHOLD_COARSE
    bracket = None
    for levels in (list(np.arange(low, high + coarse / 2, coarse)), None):
        # the fine staircase starts a coarse step lower, so that its first
        # level reads below despite the detector's start and both
        # staircases reach the threshold from below, as the kick does
        if levels is None:
            levels = [bracket[0] - coarse] + list(np.arange(bracket[0] - 2 * THRESHOLD_FINE,
                                                            bracket[1] + THRESHOLD_FINE / 2, THRESHOLD_FINE))
        reads = decks.threshold_staircase([float(level) for level in levels], decks.GATE_DC)
        if reads != sorted(reads) or not reads[-1] or reads[0]:
            raise BenchError("the comparator does not read below at the low end and above at the high end, "
                             "or reads out of order: " + " ".join("above" if read else "below" for read in reads))
        first = reads.index(True)
        if bracket is not None and first == 1:
            raise BenchError("the threshold lies more than 20 mV under the coarse staircase's bracket")
        bracket = (levels[first - 1], levels[first])
    print(f"note: the comparator reads above from {bracket[1] * 1e3:.0f} mV of gate amplitude")
    return (bracket[0] + bracket[1]) / 2


# ---------------------------------------------------------------
# The fitted model as a circuit
# ---------------------------------------------------------------
def model_circuit(core, servo, source, base, weights, cxi, cxo, rb, rdiv):
    """Subcircuit remxo_model and its instance, under the node names of the trials."""
    factor = float(fit.source_current((1.0, source["gout"], source["vknee"]), VDD - XO_LEVEL))
    weight_params = " ".join(f"w{bit}={weights[bit] / factor:.6g}" for bit in range(BITS))
    return "\n".join([
        f".model remxo_core_fit remxo_core ispec={core['ispec']:.6g} vt0={core['vt0']:.6g} "
        f"slope={core['slope']:.6g} dibl={core['dibl']:.6g} clm={core['clm']:.6g} theta={core['theta']:.6g} "
        f"inom={base / factor:.6g} {weight_params} gout={source['gout']:.6g} vknee={source['vknee']:.6g}",
        f".model remxo_servo_fit remxo_servo vset={servo['vset']:.6g} vb0={VB_TARGET} gain={servo['gain']:.6g} "
        f"fp1={servo['fp1']:.6g} fz={servo['fz']:.6g} fp2={servo['fp2']:.6g} fp3={servo['fp3']:.6g} "
        f"vbmin={servo['vbmin']:.6g} vbmax={servo['vbmax']:.6g}",
        f".subckt remxo_model XI XO VDD VSS {CODE_PORTS}",
        f"NCORE  XO XI VSS VDD {CODE_PORTS} remxo_core_fit",
        "NSERVO XO VB VSS remxo_servo_fit",
        f"RB     VB XI {rb:.6g}",
        f"CXI    XI VSS {cxi:.6g}",
        f"CXO    XO VSS {cxo:.6g}",
        f"RDIV   XO VSS {rdiv:.6g}",
        ".ends remxo_model",
        f"XTOP xi xo vdd vss {CODE_NODES} remxo_model",
        ""])


# ---------------------------------------------------------------
# Runs on the model with the crystal
# ---------------------------------------------------------------
def seeded_kick():
    """Motional current at the thermal level, from a fixed seed."""
    sigma = math.sqrt(BOLTZMANN * (TEMP + 273.15) / L_MOTIONAL)
    return float(np.random.default_rng(SEED).normal()) * sigma


def detector(a_th):
    """Behavioural peak detector and clocked comparator at the transistors' threshold.

    pk droops by 20 us, about 1.2 mV a cycle at 400 mV like the detector's
    hold capacitor, so the comparator follows a falling amplitude. amp
    droops by 200 us and serves the amplitude figure, env smooths pk for
    the ripple, and xolp is XO's DC over 10 us. Only these and the digital
    levels are saved, on the 1 us grid of .option interp.
    """
    return "\n".join([
        "EDC    xib  0 xi 0 1",
        "RDC    xib  xidc 100k",
        "CDC    xidc 0 100p",
        "BPK    0 pk i = 1m * max(v(xi) - v(xidc) - v(pk), 0)",
        "CPK    pk 0 1p",
        "RPK    pk 0 20meg",
        "BAMP   0 amp i = 1m * max(v(xi) - v(xidc) - v(amp), 0)",
        "CAMP   amp 0 1p",
        "RAMP   amp 0 200meg",
        "EXO    xob 0 xo 0 1",
        "RXO    xob xolp 1meg",
        "CXO    xolp 0 10p",
        "EENV   envb 0 pk 0 1",
        "RENV   envb env 1meg",
        "CENV   env 0 2p",
        f"BTH    cmpa 0 v = {VDD / 2} * (1 + tanh((v(pk) - {a_th:.6g}) / 1m))",
        "ACMPIN [cmpa clk] [d_cmpa d_clk] remxo_detector_in",
        "ALATCH d_cmpa d_clk NULL NULL d_latched NULL remxo_latch",
        "ACMPOUT [d_latched] [cmp] remxo_detector_out",
        f".model remxo_detector_in adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1n fall_delay=1n",
        ".model remxo_latch d_dff clk_delay=1n set_delay=1n reset_delay=1n",
        f".model remxo_detector_out dac_bridge out_low=0 out_high={VDD} t_rise=1n t_fall=1n",
        ""])


def code_sum():
    terms = " + ".join(f"{1 << bit} * u(v(code{bit}) - {VDD / 2})" for bit in reversed(range(BITS)))
    return f"BCODE  codev 0 v = {terms}\n"


def startup_run(circuit, a_th, stop_ms, load=False, code_in=0):
    """Power-up from a supply ramp with a seeded crystal start and the logic from reset."""
    name = spice.run_name("load" if load else "startup")
    stop = stop_ms * 1e-3
    body = deck_head("model power-up", method="trap") + "\n".join([
        decks.supplies(stages=False, start=0, ramp=f"{SUPPLY_RAMP_US}u"),
        "RCLK   clk_src clk 1k",
        decks.crystal(seeded_kick()),
        circuit,
        detector(a_th),
        code_sum(),
        f'.model remxo_ctrl_model d_cosim simulation="{LOGIC_SO}" delay=1n',
        f".include {ROOT / 'benches/remxo_logic.inc'}",
        "RCMP   cmp vss 100k",
        f".subckt remxo_code_in {CODE_PORTS}",
        f".include {ROOT / 'benches/codes.inc'}",
        ".ends remxo_code_in",
        f".param code = {code_in}",
        f"XCODEIN {' '.join(f'code_in{bit}' for bit in reversed(range(BITS)))} remxo_code_in",
        f"VRSTS  rst_src 0 pwl(0 0 {RESET_US}u 0 {RESET_US + 0.002}u {VDD})",
        "RRST   rst_src rst_n 1k",
        f"VLOADS load_src 0 dc {VDD if load else 0}",
        "RLOADS load_src load 1k",
        "XLOGIC clk rst_n en load cmp " + " ".join(f"code_in{bit}" for bit in reversed(range(BITS)))
        + f" {CODE_NODES} ready remxo_logic_bridge",
        ".option interp",
        ".save v(env) v(amp) v(xolp) v(ready) v(codev)",
        ".control",
        f"tran 1u {stop:.9g} 0 {STEP_NS}n",
        "rusage traniter tranpoints",
        f"meas tran amp avg v(amp) from={stop - AMP_WINDOW_US * 1e-6:.9g} to={stop:.9g}",
        f"meas tran xo avg v(xolp) from={stop - AMP_WINDOW_US * 1e-6:.9g} to={stop:.9g}",
        'echo "amp = $&amp"',
        'echo "xo = $&xo"',
        f"wrdata {name}.txt v(env) v(ready) v(codev)",
        ".endc",
        ".end", ""])
    text = simulate(name, body)
    values = echoed(name, text, ["amp", "xo"])
    t, (envelope, ready, codes) = measure.read_wrdata(RUN / f"{name}.txt")
    rises = measure.crossings(t, ready, VDD / 2, rising=True)
    result = {"amp": values["amp"], "xo": values["xo"], "steps": step_count(text),
              "t": t, "envelope": envelope, "t_ready": None, "code": int(round(codes[-1]))}
    if rises.size:
        result["t_ready"] = float(rises[0])
    ready = "never" if result["t_ready"] is None else f"{result['t_ready'] * 1e3:.3f} ms"
    print(f"note: {name}: READY {ready}, code {result['code']}, {result['amp'] * 1e3:.1f} mV at the gate "
          f"and XO at {result['xo'] * 1e3:.1f} mV over the last {AMP_WINDOW_US} us, {result['steps']} time steps")
    return result


def step_count(text):
    for line in text.splitlines():
        if "Transient timepoints" in line:
            digits = [field for field in line.replace("=", " ").split() if field.isdigit()]
            if digits:
                return int(digits[-1])
    raise BenchError("the log holds no time point count")


def envelope_run(circuit, code, kick):
    """Crystal at a fixed code from a start below balance, for the envelope time constant."""
    name = spice.run_name("envelope")
    stop = TAU_MS * 1e-3
    body = deck_head("model envelope", method="trap") + decks.supplies(stages=False) + decks.code_sources(code) + "\n".join([
        "RCLK   clk_src clk 1k",
        decks.crystal(kick),
        circuit,
        detector(1.0),
        ".option interp",
        ".save v(env)",
        ".control",
        f"tran 1u {stop:.9g} 0 {STEP_NS}n",
        f"wrdata {name}.txt v(env)",
        ".endc",
        ".end", ""])
    simulate(name, body)
    t, (envelope,) = measure.read_wrdata(RUN / f"{name}.txt")
    keep = t >= TAU_SKIP_US * 1e-6
    return t[keep], envelope[keep]


# ---------------------------------------------------------------
# Balance amplitude by sine-drive trials
# ---------------------------------------------------------------
def balance(code, drive, nodes, circuit=None):
    """Amplitude where the large-signal negative resistance equals ESR, at code.

    One trial settles the bias at drive, then two at AGREE_DRIVES times it
    bracket the balance, on transistors warm-started from the first. Returns
    the amplitude and XO's DC in every window.
    """
    settled = decks.rneg_trial(code, drive, nodes, circuit=circuit)
    trials = []
    for share in AGREE_DRIVES:
        if circuit is None:
            trials.append(decks.rneg_trial(code, share * drive, nodes, settled["state"], decks.STEP_TRIAL_US))
        else:
            trials.append(decks.rneg_trial(code, share * drive, nodes, circuit=circuit))
    amplitude = measure.balance_amplitude((trials[0]["gate"], trials[0]["rneg"]),
                                          (trials[1]["gate"], trials[1]["rneg"]), ESR)
    return amplitude, [trial["xo_dc"] for trial in [settled] + trials]


def sweep_balance(code, drive, circuit):
    """Balance amplitude of the model at code, bracketed around a first estimate.

    The first trial's resistance scales its amplitude to an estimate of the
    balance, as a current-limited core's resistance falls about as 1/A, and
    two trials 10 % either side of it bracket the balance.
    """
    first = decks.rneg_trial(code, drive, [], circuit=circuit)
    estimate = first["gate"] * first["rneg"] / ESR
    scale = drive / first["gate"]
    low, high = (decks.rneg_trial(code, share * estimate * scale, [], circuit=circuit) for share in (0.9, 1.1))
    return measure.balance_amplitude((low["gate"], low["rneg"]), (high["gate"], high["rneg"]), ESR)


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def main():
    if not spice.HEADER or not spice.NETLIST or math.isnan(VDD) or math.isnan(TEMP):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    if not LOGIC_SO.exists():
        raise BenchError(f"{LOGIC_SO} is missing; run make rtl")
    RUN.mkdir(parents=True, exist_ok=True)
    spiceinit()
    ut = fit.thermal_voltage(TEMP)
    agree_code = AGREE_CODES.get(CORNER)

    # core transistor
    vg, vd, current = core_sweeps()
    core, core_error = fit.fit_ekv(vg, vd, current, ut, FIT_FLOOR)
    print("note: core fit " + ", ".join(f"{key} {value:.4g}" for key, value in core.items()))
    print(f"fit_err_pct = {core_error:.2f}")

    # bias source and ladder
    probe_code = agree_code if agree_code is not None else 1 << (BITS - 1)
    base, weights, vsd, sourced = bias_currents(probe_code)
    source, source_error = fit.fit_source(vsd, sourced)
    print(f"inom_ua = {base * 1e6:.3f}")
    for bit, weight in enumerate(weights):
        print(f"w{bit + 1}_ua = {weight * 1e6:.4f}")
    print(f"note: bias source compliance gout {source['gout']:.4g}/V, knee {source['vknee'] * 1e3:.1f} mV, "
          f"largest error {source_error:.2f} % of full scale")

    # servo
    vset, vbmin, vbmax, freq, response = servo_response(probe_code)
    servo, servo_error = fit.fit_servo(freq, response)
    servo.update({"vset": vset, "vbmin": max(vbmin, 0.0), "vbmax": vbmax})
    print("note: servo fit " + ", ".join(f"{key} {value:.4g}" for key, value in servo.items()))
    print(f"servo_fit_err_db = {servo_error:.2f}")

    # ports and threshold
    nodes = decks.state_nodes()
    cxi, cxo = port_admittances(probe_code)
    rb = core_resistor("XRB")
    rdiv = core_resistor("XRX1") + core_resistor("XRX2")
    print(f"note: XI {cxi * 1e12:.3f} pF, XO {cxo * 1e12:.3f} pF, R_B {rb / 1e3:.1f} kOhm, "
          f"XO divider {rdiv / 1e6:.3f} MOhm")
    a_th = threshold()
    print(f"a_th_mv = {a_th * 1e3:.2f}")
    circuit = model_circuit(core, servo, source, base, weights, cxi, cxo, rb, rdiv)

    # the model's own best code: the same search with settled trials, at
    # the integration step and method of the start-up run, so that the
    # distance between the two shows the search alone
    middle = 1 << (BITS - 1)
    drive = a_th / decks.GATE_PER_AMPERE
    drive *= a_th / decks.rneg_trial(middle, drive, [], circuit=circuit)["gate"]
    trials = {}

    def above(code):
        if code not in trials:
            trials[code] = decks.rneg_trial(code, drive, [], circuit=circuit, step_ns=STEP_NS, method="trap")
        return trials[code]["rneg"] > ESR

    best, _ = sar_search(above, BITS)
    print(f"best_code = {best}")

    # envelope time constant at the best code, from a start below balance
    gate_per_ampere = trials[best]["gate"] / drive if best in trials else a_th / drive
    t_env, a_env = envelope_run(circuit, best, TAU_START * a_th / gate_per_ampere)
    tau, _ = measure.envelope_time_constant(t_env, a_env)
    print(f"tau_env_us = {tau * 1e6:.1f}")

    # power-up, search and READY
    run = startup_run(circuit, a_th, STARTUP_MS)
    print(f"code = {run['code']}")
    print(f"code_error_lsb = {measure.code_error_lsb(run['code'], weights, measure.code_current(best, weights)):.3f}")
    if run["t_ready"] is None:
        print("note: READY never rose, so amp_mv, t_ready_ms and ripple_pct are not given")
    else:
        print(f"t_ready_ms = {run['t_ready'] * 1e3:.4f}")
        print(f"amp_mv = {run['amp'] * 1e3:.2f}")
        print(f"xo_mv = {run['xo'] * 1e3:.2f}")
        after = run["t_ready"] + AFTER_READY_MS * 1e-3
        if after > run["t"][-1]:
            print("note: the run ends within 1 ms of READY, so ripple_pct is not given")
        else:
            keep = (run["t"] >= run["t_ready"]) & (run["t"] <= after)
            print(f"ripple_pct = {measure.spread_pct(run['envelope'][keep]):.3f}")
    steps = run["steps"]

    # LOAD from rest with the found code
    loaded = startup_run(circuit, a_th, LOAD_MS, load=True, code_in=run["code"])
    steps = max(steps, loaded["steps"])
    if loaded["t_ready"] is None:
        print("note: READY never rose after LOAD, so load_t_ready_ms and load_amp_mv are not given")
    else:
        print(f"load_t_ready_ms = {loaded['t_ready'] * 1e3:.4f}")
        print(f"load_amp_mv = {loaded['amp'] * 1e3:.2f}")

    # agreement with the transistors at one code, driven for AGREE_AIM at
    # the gate whatever the detector's threshold, so that a wrong
    # threshold cannot move the trials off the balance
    code = agree_code if agree_code is not None else run["code"]
    agree_drive = drive * AGREE_AIM / a_th
    try:
        model_amp, model_xo = balance(code, agree_drive, [], circuit)
        transistor_amp, transistor_xo = balance(code, agree_drive, nodes)
    except measure.MeasureError as error:
        print(f"note: agree_pct and agree_xo_error_mv are not given, because the agreement trials at code {code} "
              f"did not bracket the balance ({error})")
    else:
        worst, offset = measure.worst_offset(model_xo + transistor_xo, XO_LEVEL)
        print(f"note: agreement at code {code}: model {model_amp * 1e3:.1f} mV, transistors {transistor_amp * 1e3:.1f} mV, "
              f"XO farthest from {XO_LEVEL * 1e3:.0f} mV at {worst * 1e3:.1f} mV")
        print(f"agree_code = {code}")
        print(f"agree_xo_error_mv = {offset * 1e3:.2f}")
        if offset <= XO_TOLERANCE:
            print(f"agree_pct = {100 * abs(model_amp - transistor_amp) / transistor_amp:.2f}")
        else:
            print("note: agree_pct is not given, because XO left 0.55 V by more than 25 mV in a trial")

    # balance amplitude against code, on request
    if os.environ.get("REMXO_BALANCE_SWEEP") == "1":
        rows = ["code,amp_mv"]
        for sweep_code in SWEEP_CODES:
            rows.append(f"{sweep_code},{sweep_balance(sweep_code, drive, circuit) * 1e3:.2f}")
        (RUN / "balance_sweep.csv").write_text("\n".join(rows) + "\n")
    print(f"note: {spice.run_count()} ngspice runs, the longest {steps} time steps")


if __name__ == "__main__":
    spice.run_bench(main, "model")
