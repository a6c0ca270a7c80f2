# ---------------------------------------------------------------
# fitted.py  fitted Verilog-A model of REMXO and its runs
# ---------------------------------------------------------------
"""Fits of the Verilog-A core and servo at one corner, and runs on them.

Every parameter comes from transistor runs made at the corner by the
bench that calls fit_corner(), because benches share no results. Every
run that holds the crystal uses trap at STEP_NS and a clock without
breakpoints, and the trials that set the search's aim use the same
method and step.
"""
import math
import os

import numpy as np

from remxo import decks, fit, measure, spice, stimulus
from remxo.search import sar_search
from remxo.spice import BenchError, ROOT, VDD, deck_head, echoed, note, run_name, simulate

TEMP = float(os.environ.get("SIGNOFF_TEMP", "nan"))

# ---------------------------------------------------------------
# Fit settings
# ---------------------------------------------------------------
GATE_SWEEP       = (-0.45, 1.0, 0.01)
DRAIN_LEVELS     = (0.25, 0.4, 0.55, 0.7, 0.85, 1.0)
FIT_FLOOR        = 2e-6
XO_LEVEL         = 0.55
VB_TARGET        = 0.2
SERVO_FIT_HZ     = 3e6
THRESHOLD_COARSE = (0.18, 0.54, 0.06)
THRESHOLD_FINE   = 0.01

# ---------------------------------------------------------------
# Crystal runs
# ---------------------------------------------------------------
# Trap at 1 ns: at 2 ns the envelope time constant came out 0.85 % longer
# than at 1 ns (model, fixed best code, three corners), over the 0.5 %
# allowed for a longer step.
STEP_NS         = 1.0
CLOCK_HZ        = 1.003e6
DRIVE_TOLERANCE = 0.002
DRIVE_TRIES     = 6
CAL_US          = 60
CAL_SKIP_US     = 20
SUPPLY_RAMP_US  = 50
RESET_US        = 100
AMP_WINDOW_US   = 10
SEED            = 1

# The fits take the bias at the code that the top bench searched at each
# corner in the sign-off run of revision ad8a0df, where the agreement is
# also taken, and at the middle code elsewhere.
PROBE_CODES = {"tt": 358, "ss_cold": 644, "ff_hot": 204}

# Comparator noise sigma referred to the gate amplitude: the comparator
# bench's noise_mv estimate (0.346, 0.225 and 0.530 mV at its inputs) over
# 0.763, the detector's gain from gate amplitude to VPK less VREP at tt
# (detector deck at 400 and 420 mV).
COMPARATOR_NOISE = {"tt": 0.453e-3, "ss_cold": 0.295e-3, "ff_hot": 0.695e-3}

OSDI       = ROOT / "build" / "model"
LOGIC_SO   = ROOT / "build" / "rtl" / "verilated" / "remxo_ctrl_cosim.so"
BITS       = decks.BITS
CODE_PORTS = " ".join(f"CODE{bit}" for bit in reversed(range(BITS)))
CODE_NODES = " ".join(f"code{bit}" for bit in reversed(range(BITS)))
BOLTZMANN  = 1.380649e-23


def spiceinit():
    lines = []
    for name in ("remxo_core.osdi", "remxo_servo.osdi"):
        path = OSDI / name
        if not path.exists():
            raise BenchError(f"{path} is missing; run make model")
        lines.append(f"osdi {path}")
    spice.spiceinit(lines)


def check_environment(logic=False):
    if not spice.HEADER or not spice.NETLIST or math.isnan(VDD) or math.isnan(TEMP):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    if logic and not LOGIC_SO.exists():
        raise BenchError(f"{LOGIC_SO} is missing; run make rtl")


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
    data_file = spice.folder().path / f"{name}.txt"
    data_file.unlink(missing_ok=True)
    simulate(name, body)
    data = np.loadtxt(data_file)
    points = int(round((high - low) / step)) + 1
    if data.ndim != 2 or data.shape != (points * len(DRAIN_LEVELS), 2):
        raise BenchError(f"{name}.txt: {data.shape} values, {points * len(DRAIN_LEVELS)} rows of 2 expected")
    return data[:, 0], np.repeat(DRAIN_LEVELS, points), -data[:, 1]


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
    body = deck_head("bias currents") + decks.supplies(stages=False) + decks.code_sources(0) + bias_loads() + "\n".join([
        "XMIR  iref en psum in_lad ipk ibs xo vdd vss remxo_mirror",
        f"XLAD  {CODE_NODES} psum in_lad vdd vss remxo_ladder",
        f"VXO   xo 0 dc {XO_LEVEL}",
        ".control",
        *lines,
        f"alterparam code = {code}",
        "reset",
        f"dc VXO 0.2 {VDD - 0.01:.4f} 0.01",
        f"wrdata {name}_curve.txt i(VXO)",
        ".endc",
        ".end", ""])
    values = echoed(name, simulate(name, body), [f"ixo{index}" for index in range(len(codes))])
    currents = [values[f"ixo{index}"] for index in range(len(codes))]
    level, (sourced,) = measure.read_wrdata(spice.folder().path / f"{name}_curve.txt")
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
    vset = echoed(name, simulate(name, body), ["vset"])["vset"]
    here = spice.folder().path
    _, (vb,) = measure.read_wrdata(here / f"{name}_dc.txt")
    if not 0.2 < vset < 0.9:
        raise BenchError(f"{name}: VB never crosses {VB_TARGET} V")
    data = np.loadtxt(here / f"{name}_ac.txt")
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
    circuit = decks.supplies(stages=False) + decks.code_sources(code) + decks.trial_instance()
    body = deck_head("operating point") + circuit + "\n".join([
        f"CSHUNT xi xo {decks.C_SHUNT}",
        ".control",
        "op",
        'echo "xi = $&v(xi)"',
        'echo "xo = $&v(xo)"',
        ".endc",
        ".end", ""])
    levels = echoed(name, simulate(name, body), ["xi", "xo"])
    name = "ports_ac"
    body = deck_head("port admittances") + circuit + "\n".join([
        f"VFI   xi 0 dc {levels['xi']:.9g} ac 1",
        f"VFO   xo 0 dc {levels['xo']:.9g} ac 0",
        ".control",
        f"ac lin 1 {decks.F_LOADED} {decks.F_LOADED}",
        "let cxi = imag(-i(VFI)) / (2 * pi * frequency)",
        'echo "cxi = $&cxi"',
        "alter VFI ac = 0",
        "alter VFO ac = 1",
        f"ac lin 1 {decks.F_LOADED} {decks.F_LOADED}",
        "let cxo = imag(-i(VFO)) / (2 * pi * frequency)",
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


def resistors():
    return core_resistor("XRB"), core_resistor("XRX1") + core_resistor("XRX2")


# ---------------------------------------------------------------
# Threshold amplitude of detector and comparator
# ---------------------------------------------------------------
def threshold():
    """Two rising staircases on transistors, coarse then fine; the threshold is the fine bracket's middle.

    Seven coarse levels 60 mV apart and ten fine levels, 10 mV apart after
    the first and reaching 20 mV under the coarse bracket, give a
    resolution of 5 mV.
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
    note(f"the comparator reads above from {bracket[1] * 1e3:.0f} mV of gate amplitude")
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


def fit_corner(probe_code):
    """Every fit of the model at the corner, its runs side by side; returns a dict.

    The bench prints the figures it holds to rows; the fits' own notes are
    printed here.
    """
    jobs = [
        ("core", core_sweeps),
        ("bias", lambda: bias_currents(probe_code)),
        ("servo", lambda: servo_response(probe_code)),
        ("ports", lambda: port_admittances(probe_code)),
        ("resistors", resistors),
        ("threshold", threshold),
    ]
    (vg, vd, current), (base, weights, vsd, sourced), servo_run, (cxi, cxo), (rb, rdiv), a_th = spice.pool(jobs)

    ut = fit.thermal_voltage(TEMP)
    core, core_error = fit.fit_ekv(vg, vd, current, ut, FIT_FLOOR)
    note("core fit " + ", ".join(f"{key} {value:.4g}" for key, value in core.items()))
    source, source_error = fit.fit_source(vsd, sourced)
    note(f"bias source compliance gout {source['gout']:.4g}/V, knee {source['vknee'] * 1e3:.1f} mV, "
         f"largest error {source_error:.2f} % of full scale")
    vset, vbmin, vbmax, freq, response = servo_run
    servo, servo_error = fit.fit_servo(freq, response)
    servo.update({"vset": vset, "vbmin": max(vbmin, 0.0), "vbmax": vbmax})
    note("servo fit " + ", ".join(f"{key} {value:.4g}" for key, value in servo.items()))
    note(f"XI {cxi * 1e12:.3f} pF, XO {cxo * 1e12:.3f} pF, R_B {rb / 1e3:.1f} kOhm, "
         f"XO divider {rdiv / 1e6:.3f} MOhm")
    return {
        "core_error": core_error, "servo_error": servo_error, "base": base, "weights": weights,
        "a_th": a_th, "circuit": model_circuit(core, servo, source, base, weights, cxi, cxo, rb, rdiv),
    }


# ---------------------------------------------------------------
# Trials on the model and the best code
# ---------------------------------------------------------------
def trial(circuit, code, drive):
    """One sine-drive trial on the model, at the crystal runs' method and step."""
    return decks.rneg_trial(code, drive, [], circuit=circuit, step_ns=STEP_NS, method="trap")


def calibrate_drive(circuit, code, aim):
    """Motional drive that puts aim at the gate at code, by the crystal runs' method and step.

    The gate amplitude is not proportional to the drive, because the
    core's impedance moves with the swing, so the drive is corrected by a
    secant on the last two trials until the amplitude lies within
    DRIVE_TOLERANCE of the aim.
    """
    drives = [aim / decks.GATE_PER_AMPERE]
    gates = [trial(circuit, code, drives[0])["gate"]]
    drives.append(drives[0] * aim / gates[0])
    for _ in range(DRIVE_TRIES):
        result = trial(circuit, code, drives[-1])
        gates.append(result["gate"])
        if abs(gates[-1] / aim - 1) <= DRIVE_TOLERANCE:
            return drives[-1], result
        slope = (gates[-1] - gates[-2]) / (drives[-1] - drives[-2])
        if not slope > 0:
            raise BenchError(f"the gate amplitude does not rise with the drive at code {code}")
        drives.append(drives[-1] + (aim - gates[-1]) / slope)
    raise BenchError(f"the drive does not reach {aim * 1e3:.1f} mV at the gate within {DRIVE_TRIES} trials")


def best_code(circuit, a_th):
    """The search on settled trials driven for a_th; returns the code and its trial."""
    middle = 1 << (BITS - 1)
    drive, calibrated = calibrate_drive(circuit, middle, a_th)
    trials = {middle: calibrated}

    def above(code):
        if code not in trials:
            trials[code] = trial(circuit, code, drive)
        return trials[code]["rneg"] > decks.ESR

    code, _ = sar_search(above, BITS)
    chosen = trials.get(code) or trial(circuit, code, drive)
    return code, chosen, drive


def balance_at(circuit, code, drive):
    """Balance amplitude of the model at code, from trials bracketing a first estimate.

    The first trial's resistance scales its amplitude to an estimate of the
    balance, as a current-limited core's resistance falls about as 1/A, and
    two trials 10 % either side of it bracket the balance.
    """
    first = trial(circuit, code, drive)
    estimate = first["gate"] * first["rneg"] / decks.ESR
    scale = drive / first["gate"]
    low, high = (trial(circuit, code, share * estimate * scale) for share in (0.9, 1.1))
    return measure.balance_amplitude((low["gate"], low["rneg"]), (high["gate"], high["rneg"]), decks.ESR)


# ---------------------------------------------------------------
# Behavioural detector and comparator
# ---------------------------------------------------------------
def seeded_kick():
    """Motional current at the thermal level, from a fixed seed."""
    sigma = math.sqrt(BOLTZMANN * (TEMP + 273.15) / decks.L_MOTIONAL)
    return float(np.random.default_rng(SEED).normal()) * sigma


def detector(threshold_v=None, noise_v=0.0):
    """Behavioural peak detector, and with threshold_v the clocked comparator.

    pk droops by 20 us, about 1.2 mV a cycle at 400 mV like the detector's
    hold capacitor, so the comparator follows a falling amplitude and
    reads a sawtooth whose phase walks against the clock. amp droops by
    200 us and serves the amplitude figure, env smooths pk, and xolp is
    XO's DC over 10 us. The comparator's noise is a sum of seeded tones,
    because a PWL or random source would put breakpoints into the run.
    Its latch is clocked by d_clk and hands d_cmp to the logic without a
    bridge, because every edge of an analog output is a breakpoint.
    """
    lines = [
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
    ]
    if threshold_v is not None:
        noise = stimulus.tone_noise(noise_v, SEED) if noise_v > 0 else "0"
        lines += [
            f"BNOISE cnoise 0 v = {noise}",
            f"BTH    cmpa 0 v = {VDD / 2} * (1 + tanh((v(pk) + v(cnoise) - {threshold_v:.6g}) / 1m))",
            "ACMPIN [cmpa] [d_cmpa] remxo_detector_in",
            "ALATCH d_cmpa d_clk NULL NULL d_cmp NULL remxo_latch",
            f".model remxo_detector_in adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=1n fall_delay=1n",
            ".model remxo_latch d_dff clk_delay=1n set_delay=1n reset_delay=1n",
        ]
    return "\n".join(lines + [""])


def logic():
    """remxo_ctrl through d_cosim, with its comparator input d_cmp digital and its outputs bridged."""
    inputs = ["clk", "rst_n", "en", "load"] + [f"code_in{bit}" for bit in reversed(range(BITS))]
    outputs = [f"code{bit}" for bit in reversed(range(BITS))] + ["ready"]
    digital_in = ["d_" + node for node in inputs]
    digital_out = ["d_" + node for node in outputs]
    return "\n".join([
        f'.model remxo_ctrl_model d_cosim simulation="{LOGIC_SO}" delay=1n',
        f"AIN    [{' '.join(inputs)}] [{' '.join(digital_in)}] remxo_logic_in",
        f"ACTRL  [{' '.join(digital_in[:4])} d_cmp {' '.join(digital_in[4:])}] [{' '.join(digital_out)}] remxo_ctrl_model",
        f"AOUT   [{' '.join(digital_out)}] [{' '.join(outputs)}] remxo_logic_out",
        f".model remxo_logic_in adc_bridge in_low={VDD / 2} in_high={VDD / 2} rise_delay=20p fall_delay=20p",
        f".model remxo_logic_out dac_bridge out_low=0 out_high={VDD} out_undef={VDD / 2} input_load=1f "
        "t_rise=100p t_fall=100p",
        ""])


def detector_offsets(aim):
    """How far pk and amp read under a steady sine of amplitude aim, at the crystal runs' step.

    The behavioural peak detector charges through a 1 ns time constant and
    droops between peaks, so it reads the gate amplitude low by about
    1.3 mV (pk) and 0.5 mV (amp). The amplitude figures are corrected by
    amp's offset.
    """
    name = run_name("detector")
    start, stop = CAL_SKIP_US * 1e-6, CAL_US * 1e-6
    body = deck_head("detector offset", method="trap") + "\n".join([
        f"BXI    xi 0 v = {decks.GATE_DC} + {aim:.9g} * sin(2 * pi * {decks.F_LOADED} * time)",
        f"VXO    xo 0 dc {XO_LEVEL}",
        detector(),
        ".control",
        f"tran 1n {stop:.9g} 0 {STEP_NS}n",
        f"meas tran pk_mean avg v(pk) from={start:.9g} to={stop:.9g}",
        f"meas tran amp_mean avg v(amp) from={start:.9g} to={stop:.9g}",
        'echo "pk_mean = $&pk_mean"',
        'echo "amp_mean = $&amp_mean"',
        ".endc",
        ".end", ""])
    values = echoed(name, simulate(name, body), ["pk_mean", "amp_mean"])
    offsets = (aim - values["pk_mean"], aim - values["amp_mean"])
    if not all(0 <= offset < 0.02 * aim for offset in offsets):
        raise BenchError(f"{name}: detector offsets {offsets} are outside 0 to 2 % of {aim:.4g} V")
    note(f"behavioural detector reads {offsets[0] * 1e3:.2f} mV (pk) and {offsets[1] * 1e3:.2f} mV (amp) "
         f"under a {aim * 1e3:.1f} mV sine at a {STEP_NS} ns step")
    return offsets


# ---------------------------------------------------------------
# Runs on the model with the crystal
# ---------------------------------------------------------------
def code_sum():
    terms = " + ".join(f"{1 << bit} * u(v(code{bit}) - {VDD / 2})" for bit in reversed(range(BITS)))
    return f"BCODE  codev 0 v = {terms}\n"


def startup_run(circuit, threshold_v, noise_v, stop_ms, load=False, code_in=0, kind="startup"):
    """Power-up from a supply ramp with a seeded crystal start and the logic from reset.

    The clock runs CLOCK_HZ, 0.3 % off 1 MHz, so that the phase at which
    the comparator samples the detector's sawtooth walks as it would
    against a real crystal. Returns the envelope, READY's rise, the code
    and the amplitude and XO's DC over the last AMP_WINDOW_US.
    """
    name = run_name(kind)
    stop = stop_ms * 1e-3
    window = AMP_WINDOW_US * 1e-6
    body = deck_head("model power-up", method="trap") + "\n".join([
        decks.supplies(stages=False, clock_hz=CLOCK_HZ, start=0, ramp=f"{SUPPLY_RAMP_US}u"),
        "RCLK   clk_src clk 1k",
        decks.crystal(seeded_kick()),
        circuit,
        detector(threshold_v, noise_v),
        code_sum(),
        logic(),
        f".subckt remxo_code_in {CODE_PORTS}",
        f".include {ROOT / 'benches/codes.inc'}",
        ".ends remxo_code_in",
        f".param code = {code_in}",
        f"XCODEIN {' '.join(f'code_in{bit}' for bit in reversed(range(BITS)))} remxo_code_in",
        f"VRSTS  rst_src 0 pwl(0 0 {RESET_US}u 0 {RESET_US + 0.002}u {VDD})",
        "RRST   rst_src rst_n 1k",
        f"VLOADS load_src 0 dc {VDD if load else 0}",
        "RLOADS load_src load 1k",
        ".option interp",
        ".save v(env) v(amp) v(xolp) v(ready) v(codev)",
        ".control",
        f"tran 1u {stop:.9g} 0 {STEP_NS}n",
        "rusage traniter tranpoints",
        f"meas tran amp avg v(amp) from={stop - window:.9g} to={stop:.9g}",
        f"meas tran xo avg v(xolp) from={stop - window:.9g} to={stop:.9g}",
        'echo "amp = $&amp"',
        'echo "xo = $&xo"',
        f"wrdata {name}.txt v(env) v(ready) v(codev)",
        ".endc",
        ".end", ""])
    text = simulate(name, body)
    values = echoed(name, text, ["amp", "xo"])
    t, (envelope, ready, codes) = spice.waveform(name, 3)
    rises = measure.crossings(t, ready, VDD / 2, rising=True)
    result = {"amp": values["amp"], "xo": values["xo"], "steps": step_count(name, text),
              "t": t, "envelope": envelope, "codes": codes,
              "t_ready": float(rises[0]) if rises.size else None, "code": int(round(codes[-1]))}
    ready_text = "never" if result["t_ready"] is None else f"{result['t_ready'] * 1e3:.3f} ms"
    note(f"{name}: READY {ready_text}, code {result['code']}, {result['amp'] * 1e3:.1f} mV at the gate "
         f"and XO at {result['xo'] * 1e3:.1f} mV over the last {AMP_WINDOW_US} us (detector reading), "
         f"{result['steps']} time steps")
    return result


def step_count(name, text):
    for line in text.splitlines():
        if "Transient timepoints" in line:
            digits = [field for field in line.replace("=", " ").split() if field.isdigit()]
            if digits:
                return int(digits[-1])
    raise BenchError(f"{name}: the log holds no time point count")


def envelope_run(circuit, code, kick, stop_ms):
    """Crystal at a fixed code, no logic, from a motional current of kick; returns the envelope."""
    name = run_name("envelope")
    stop = stop_ms * 1e-3
    body = deck_head("model envelope", method="trap") + decks.supplies(stages=False) + decks.code_sources(code) + "\n".join([
        decks.crystal(kick),
        circuit,
        detector(),
        ".option interp",
        ".save v(env)",
        ".control",
        f"tran 1u {stop:.9g} 0 {STEP_NS}n",
        "rusage traniter tranpoints",
        f"wrdata {name}.txt v(env)",
        ".endc",
        ".end", ""])
    text = simulate(name, body)
    t, (envelope,) = spice.waveform(name, 1)
    note(f"{name}: code {code}, {step_count(name, text)} time steps")
    return t, envelope
