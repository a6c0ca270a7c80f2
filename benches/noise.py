#!/usr/bin/env python3
# ---------------------------------------------------------------
# noise.py  phase-noise estimate from .noise at the searched code
# ---------------------------------------------------------------
"""Phase noise at 1 kHz offset, an estimate from .noise, run once a corner.

ngspice has no periodic noise analysis, so every figure here comes from
.noise and AC at the operating point of the whole circuit at the searched
code, with the motional arm open and C0 in place. Two parts are added.

White noise. The open-circuit noise voltage across XI and XO at f0 is the
circuit's noise in series with the motional arm, and F compares it with
the ESR's own 4kT ESR. With P_s the power in the ESR at the balance
amplitude, Leeson's relation gives the single-sideband phase noise

    L(fm) = F k T / (2 P_s) * (1 + (f0 / (2 Q_L fm))^2)

in which F k T / (2 P_s) is one sideband's share of the white floor. Q_L
is taken as w0 L_m / (2 ESR), half the crystal's own Q, because with it
the relation equals, below the resonator's half bandwidth, the phase
diffusion S_e / (2 L_m I_m w_m)^2 of the motional loop driven by its
series noise S_e = 4 F k T ESR. At 1 kHz the floor term adds 2 dB to that
form, which is printed beside it. The motional current at balance is the
balance amplitude over the gate impedance of a one-point AC run. The
core's transconductance turns XO's swing only in quadrature, so the
small-signal impedance serves at balance within about 1 %.

Frequency pulling. Low-frequency noise moves the reactance that the
circuit shows the arm, and the arm's reactance rises by 2 L_m per rad/s,
so the frequency moves by dX / (4 pi L_m). The servo makes the core carry
the mirror's current, whose noise changes the core's fundamental
transconductance in proportion, and through C0 that turns the reactance.
That slope is taken at balance, where a bench VCCS has brought the
negative resistance down to ESR. The amplitude follows current noise
below the envelope's corner, 1 / (2 pi 2 L_m / ESR) or 640 Hz, and
restores the transconductance, so only the share above it is counted.
The servo's own noise moves XO at constant current, and that slope comes
from a step of VREF. A flicker shift of the core's threshold moves XI at
constant current and channel charge, and is left out.

The bias is the operating point, so it has settled once the operating
point converged, which is checked by XO: the servo must hold it within
25 mV of 0.55 V. There is no transient: the runs are operating points,
one-point AC and .noise runs, and the core transistor's .noise sweep of
61 frequencies. A corner took 19 to 28 CPU seconds.
"""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from remxo import decks, measure, spice                        # noqa: E402
from remxo.decks import BITS, C_SHUNT, ESR, F_LOADED, L_MOTIONAL  # noqa: E402
from remxo.spice import RUN, VDD, BenchError, echoed, simulate    # noqa: E402

# ---------------------------------------------------------------
# Bench constants
# ---------------------------------------------------------------
BOLTZMANN    = 1.380649e-23
OFFSET       = 1e3
XO_TARGET    = 0.55

# Searched code and balance amplitude (V) of the whole-circuit bench, from
# the clean-clone sign-off run of revision ad8a0df on the extracted core
# transistor, mirror and ladder. --at code=N replaces the code, with the
# calibrated 400 mV or an amplitude given as amp_mv.
SEARCHED = {
    "tt":      (358, 0.4299),
    "ss_cold": (644, 0.4318),
    "ff_hot":  (204, 0.4253),
}

# calibrated gate amplitude, for a code given without its amplitude
TARGET_AMPLITUDE = 0.4

# the servo holds XO here at a settled operating point
XO_WINDOW = 0.025

# rhigh must show 4kT Re(Z) within this fraction
RESISTOR_TOLERANCE = 0.02

# core transistor's drain noise sweep and its fit
FLICKER_START  = 100.0
FLICKER_STOP   = 100e6
FLICKER_DECADE = 10
FIT_TOLERANCE  = 0.2

# transconductance trims for the balance, as shares of a proportional
# guess, and the reference step that moves XO
TRIM_SHARES    = (0.0, 0.9, 1.1)
REFERENCE_STEP = 0.01

CORNER  = os.environ.get("SIGNOFF_CORNER", "")
TEMP    = float(os.environ.get("SIGNOFF_TEMP", "nan"))


# ---------------------------------------------------------------
# Deck head
# ---------------------------------------------------------------
def deck_head(title):
    # KLU breaks .noise, so every deck here uses the sparse solver. The
    # whole-circuit bench's relative tolerance of 1e-3 serves its long
    # transients, and the operating points here keep the configuration's
    # 1e-4. The decks save every vector, because ngspice runs no .noise
    # under .save. Plain Newton from zero found the mirror deck's operating
    # point or not depending on the last bit of VREF's level, so every
    # operating point here starts with gmin stepping (noopiter).
    return spice.deck_head(title) + ".option sparse reltol=1e-4 noopiter\n"


# ---------------------------------------------------------------
# Thermal noise of rhigh
# ---------------------------------------------------------------
def resistor_check(kelvin):
    """Worst ratio of an rhigh strip's noise density to 4kT Re(Z), at f0.

    The strips are R_B's and the servo's 1 MOhm. Re(Z) comes from the same
    AC solution, so the strip's distributed capacitance cancels.
    """
    worst = None
    for strip, length, label in (("rb", "68u", "R_B's strip"), ("mega", "340u", "the servo's 1 MOhm strip")):
        name = f"rhigh_{strip}"
        body = deck_head("rhigh thermal noise") + "\n".join([
            f"XR    n 0 0 rhigh w=0.5u l={length} b=0   ; {label}",
            "IIN   0 n dc 0 ac 1",
            ".control",
            f"ac lin 1 {F_LOADED} {F_LOADED}",
            "let resistance = real(v(n))",
            "echo \"resistance = $&resistance\"",
            f"noise v(n) IIN lin 1 {F_LOADED} {F_LOADED}",
            "let density = onoise_spectrum",
            "echo \"density = $&density\"",
            ".endc",
            ".end", ""])
        values = echoed(name, simulate(name, body), ["resistance", "density"])
        resistance = values["resistance"]
        if resistance <= 0:
            raise BenchError(f"{name}: the strip shows {resistance} ohm")
        ratio = values["density"] ** 2 / (4 * BOLTZMANN * kelvin * resistance)
        print(f"note: rhigh strip w=0.5u l={length}, Re(Z) {resistance / 1e3:.1f} kOhm at f0, "
              f"noise over 4kT Re(Z) {ratio:.4f}")
        if worst is None or abs(ratio - 1) > abs(worst - 1):
            worst = ratio
    return worst


# ---------------------------------------------------------------
# Whole circuit at the code, motional arm open
# ---------------------------------------------------------------
def top_lines(code, extra=()):
    """Whole circuit at code with the bench supplies, CLK held low at DC."""
    return decks.supplies() + decks.code_sources(code) + decks.top_instance() + "\n".join([
        f"CSHUNT  xi xo {C_SHUNT}                 ; crystal's C0, motional arm open",
        "IARM    xi xo dc 0 ac 1               ; stands for the arm in AC, open at DC",
        *extra, ""])


def circuit_noise(code):
    """Operating point, gate impedance and series noise across the arm at f0."""
    name = "circuit"
    body = deck_head("circuit noise across the motional arm") + top_lines(code) + "\n".join([
        ".control",
        "op",
        "let xi_dc = v(xi)",
        "let xo_dc = v(xo)",
        "let idd = -i(vdd)",
        "echo \"xi_dc = $&xi_dc\"",
        "echo \"xo_dc = $&xo_dc\"",
        "echo \"idd = $&idd\"",
        f"ac lin 1 {F_LOADED} {F_LOADED}",
        "let z_arm = v(xo) - v(xi)",
        "let rneg = -real(z_arm)",
        "let x_arm = imag(z_arm)",
        "echo \"x_arm = $&x_arm\"",
        "let z_gate = abs(v(xi))",
        "echo \"rneg = $&rneg\"",
        "echo \"z_gate = $&z_gate\"",
        f"noise v(xi,xo) IARM lin 1 {F_LOADED} {F_LOADED} 1",
        "let density = onoise_spectrum",
        "echo \"density = $&density\"",
        "print all",
        f"noise v(xo) IARM lin 1 {OFFSET} {OFFSET}",
        "let s_xo = onoise_spectrum * onoise_spectrum",
        "echo \"s_xo = $&s_xo\"",
        ".endc",
        ".end", ""])
    text = simulate(name, body)
    values = echoed(name, text, ["xi_dc", "xo_dc", "idd", "rneg", "x_arm", "z_gate", "density", "s_xo"])
    values["parts"] = contributions(text)
    return values


GROUPS = (
    ("core transistor", "xcore.xfet."),
    ("R_B",             "xcore.xrb."),
    ("servo",           "xcore."),
    ("mirror",          "xmirror."),
    ("ladder",          "xladder."),
)


def contributions(text):
    """Noise power density across the arm by block, from the noise summary.

    A device prints its total and then each mechanism under its name with
    a suffix, so an entry that extends another one's name is left out.
    """
    entries = {}
    for line in text.splitlines():
        match = re.match(r"^\s*onoise_(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) != "spectrum":
            entries[match.group(1).lower()] = float(match.group(2))
    names = set(entries)
    parts = {}
    for device, density in entries.items():
        stem = device
        nested = False
        while "_" in stem:
            stem = stem.rsplit("_", 1)[0]
            if stem in names:
                nested = True
                break
        if nested:
            continue
        group = "other"
        for label, prefix in GROUPS:
            if prefix in device:
                group = label
                break
        parts[group] = parts.get(group, 0.0) + density ** 2
    return parts


# ---------------------------------------------------------------
# Core transistor alone
# ---------------------------------------------------------------
def core_transistor(gate, drain):
    """Drain current, gm and flicker corner of the core at the circuit's operating point.

    The core transistor alone, its gate and drain held by bench sources; a
    noiseless CCVS turns the drain current into the output voltage. The
    drain noise is fitted as W + K/f over the sweep, each point weighed by
    its own level, and the fit must hold every point within FIT_TOLERANCE.
    """
    name = "core"
    body = deck_head("core transistor gm and drain noise") + "\n".join([
        f"VG     g 0 dc {gate} ac 1",
        f"VD     d_src 0 dc {drain}",
        "VSENSE d_src d dc 0",
        "HSENSE out 0 VSENSE 1",
        "XFET   d g 0 0 remxo_core_fet",
        ".control",
        "op",
        "let id = i(vsense)",
        "echo \"id = $&id\"",
        f"ac lin 1 {OFFSET} {OFFSET}",
        "let gm = real(v(out))",
        "echo \"gm = $&gm\"",
        f"noise v(out) VG dec {FLICKER_DECADE} {FLICKER_START} {FLICKER_STOP}",
        "setplot noise1",
        "wrdata core.txt onoise_spectrum",
        ".endc",
        ".end", ""])
    values = echoed(name, simulate(name, body), ["id", "gm"])
    if values["id"] <= 0 or values["gm"] <= 0:
        raise BenchError(f"{name}: drain current {values['id']} A, gm {values['gm']} S")
    frequency, (density,) = measure.read_wrdata(RUN / "core.txt")
    if frequency.size < FLICKER_DECADE * 5 or np.any(density <= 0):
        raise BenchError(f"{name}: {frequency.size} frequency points or a zero density")
    power = density ** 2
    matrix = np.column_stack([1 / power, 1 / (frequency * power)])
    (white, flicker), _, _, _ = np.linalg.lstsq(matrix, np.ones_like(power), rcond=None)
    error = float(np.max(np.abs(matrix @ np.array([white, flicker]) - 1)))
    if white <= 0 or flicker <= 0 or error > FIT_TOLERANCE:
        raise BenchError(f"{name}: drain noise is not white plus 1/f (worst misfit {100 * error:.0f} %)")
    return {"id": values["id"], "gm": values["gm"], "corner": flicker / white, "white": white}


# ---------------------------------------------------------------
# Frequency pulling by low-frequency noise
# ---------------------------------------------------------------
def trim_lines(trim):
    """Bench VCCS across the core, driven by XI less its own low-passed copy.

    ngspice solves the operating point again in every AC run, so the trim
    must carry no DC: its control is XI less XI's level behind a 160 Hz
    low-pass, which is XI itself at f0 and nothing at DC.
    """
    return [
        "ECOPY   xi_copy 0 xi 0 1                ; buffer, loads XI with nothing",
        "RLOW    xi_copy xi_low 1k",
        "CLOW    xi_low 0 1u                     ; 160 Hz, far under f0",
        f"GTRIM   xo 0 xi xi_low {trim:.6g}       ; negative gain takes gm away",
    ]


def balance_reactance(code, gm, rneg):
    """Transconductance trim for balance, and dX/dG there.

    At balance the core's fundamental transconductance has fallen until
    the negative resistance equals ESR. A bench VCCS in parallel with the
    core takes away a part of its small-signal gm in AC, and the trim where
    the circuit shows ESR stands for the balance. The negative resistance
    is near proportional to the transconductance here, so the trims are
    TRIM_SHARES of the proportional guess, which must bracket ESR. Returns
    the trim, the total transconductance there and the reactance's slope
    against it.
    """
    name = "balance"
    guess = -gm * (1 - ESR / rneg)
    trims = [guess * share for share in TRIM_SHARES]
    lines = [deck_head("reactance against the core's transconductance"),
             top_lines(code, trim_lines(0.0)),
             ".control"]
    for index, trim in enumerate(trims):
        lines += [
            f"alter gtrim gain = {trim:.6g}",
            f"ac lin 1 {F_LOADED} {F_LOADED}",
            f"let r_{index} = -real(v(xo) - v(xi))",
            f"let x_{index} = imag(v(xo) - v(xi))",
            f"echo \"r_{index} = $&r_{index}\"",
            f"echo \"x_{index} = $&x_{index}\"",
        ]
    lines += [".endc", ".end", ""]
    figures = [f"{kind}_{index}" for index in range(len(trims)) for kind in ("r", "x")]
    values = echoed(name, simulate(name, "\n".join(lines)), figures)
    resistance = [values[f"r_{index}"] for index in range(len(trims))]
    reactance = [values[f"x_{index}"] for index in range(len(trims))]
    if abs(resistance[0] / rneg - 1) > 0.01:
        raise BenchError(f"{name}: untrimmed circuit shows {resistance[0]:.1f} ohm against {rneg:.1f} ohm")
    low, high = 1, 2
    if not (resistance[low] - ESR) * (resistance[high] - ESR) <= 0:
        raise BenchError(f"{name}: trims give {resistance[low]:.1f} and {resistance[high]:.1f} ohm, "
                         f"which do not bracket ESR")
    share = (ESR - resistance[low]) / (resistance[high] - resistance[low])
    trim = trims[low] + share * (trims[high] - trims[low])
    slope = (reactance[high] - reactance[low]) / (trims[high] - trims[low])
    return trim, gm + trim, slope


def reference_reactance(code, trim):
    """Reactance against XO's DC, moved by the servo's reference at the balance trim."""
    name = "reference"
    _, vref = decks.references()
    lines = [deck_head("reactance against XO's DC"),
             top_lines(code, trim_lines(trim)),
             ".control"]
    for case, step in (("up", REFERENCE_STEP), ("down", -REFERENCE_STEP)):
        lines += [
            f"alter vrefs dc = {vref + step}",
            "op",
            f"let xo_{case} = v(xo)",
            f"echo \"xo_{case} = $&xo_{case}\"",
            f"ac lin 1 {F_LOADED} {F_LOADED}",
            f"let x_{case} = imag(v(xo) - v(xi))",
            f"echo \"x_{case} = $&x_{case}\"",
        ]
    lines += [".endc", ".end", ""]
    values = echoed(name, simulate(name, "\n".join(lines)), ["xo_up", "xo_down", "x_up", "x_down"])
    moved = values["xo_up"] - values["xo_down"]
    if moved < REFERENCE_STEP / 4:
        raise BenchError(f"{name}: XO moved {moved * 1e3:.2f} mV for {2 * REFERENCE_STEP * 1e3:.0f} mV of VREF")
    return (values["x_up"] - values["x_down"]) / moved


def mirror_current_noise(code):
    """Mirror output current and its noise power at OFFSET, servo closed.

    Core, mirror and ladder are wired as in remxo_top with a 0 V source
    in the mirror's output, and a noiseless CCVS reads its current. The
    servo holds XO, so the core carries this current.
    """
    name = "mirror"
    body = deck_head("mirror output current noise") + decks.supplies(stages=False) + decks.code_sources(code) + "\n".join([
        "xcore   xi xo vref ibs vdd vss remxo_core",
        "xmirror iref en psum in_lad ipk ibs xo_m vdd vss remxo_mirror",
        f"xladder {decks.codes()} psum in_lad vdd vss remxo_ladder",
        "xipk    vdd ipk vss rhigh w=0.5u l=20u b=0      ; stands for the detector's bias load",
        "VSENSE  xo_m xo dc 0",
        "HSENSE  out 0 VSENSE 1",
        f"CSHUNT  xi xo {C_SHUNT}                 ; crystal's C0, motional arm open",
        "IARM    xi xo dc 0 ac 1",
        ".control",
        "op",
        "let current = i(vsense)",
        "echo \"current = $&current\"",
        f"noise v(out) IARM lin 1 {OFFSET} {OFFSET} 1",
        "let s_current = onoise_spectrum * onoise_spectrum",
        "echo \"s_current = $&s_current\"",
        "print all",
        ".endc",
        ".end", ""])
    text = simulate(name, body)
    values = echoed(name, text, ["current", "s_current"])
    if values["current"] <= 0:
        raise BenchError(f"{name}: mirror output {values['current']} A")
    return values["current"], values["s_current"], contributions(text)


# ---------------------------------------------------------------
# Main
# ---------------------------------------------------------------
def searched():
    """Code and balance amplitude of the corner, or of --at code=N (amp_mv=A)."""
    code, amplitude = SEARCHED.get(CORNER, (None, None))
    if "SIGNOFF_CODE" in os.environ:
        value = float(os.environ["SIGNOFF_CODE"])
        if value != int(value):
            raise BenchError(f"code {value} is not a whole number")
        code = int(value)
        amplitude = TARGET_AMPLITUDE
    if "SIGNOFF_AMP_MV" in os.environ:
        amplitude = float(os.environ["SIGNOFF_AMP_MV"]) / 1e3
    if code is None or amplitude is None:
        raise BenchError(f"no searched code and amplitude for corner '{CORNER}'")
    if not 0 <= code < 1 << BITS or not 0 < amplitude < 1:
        raise BenchError(f"code {code} or amplitude {amplitude} V out of range")
    return code, amplitude


def main():
    if not spice.HEADER or not spice.NETLIST or math.isnan(VDD) or math.isnan(TEMP):
        raise BenchError("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    spice.spiceinit()
    kelvin = TEMP + 273.15
    kt = BOLTZMANN * kelvin

    # rhigh must make thermal noise before any figure is trusted
    ratio = resistor_check(kelvin)
    print(f"rhigh_noise_ratio = {ratio:.4f}")
    if abs(ratio - 1) > RESISTOR_TOLERANCE:
        raise BenchError(f"rhigh noise is {ratio:.4f} of 4kT Re(Z)")

    # whole circuit at the code, arm open
    code, amplitude = searched()
    circuit = circuit_noise(code)
    print(f"note: code {code}, balance amplitude {amplitude * 1e3:.1f} mV; operating point "
          f"XI {circuit['xi_dc'] * 1e3:.1f} mV, XO {circuit['xo_dc'] * 1e3:.1f} mV, "
          f"supply {circuit['idd'] * 1e6:.1f} uA, small-signal rneg {circuit['rneg']:.1f} ohm")
    if abs(circuit["xo_dc"] - XO_TARGET) > XO_WINDOW:
        raise BenchError(f"XO rests at {circuit['xo_dc'] * 1e3:.1f} mV, so the servo has not settled")
    if circuit["rneg"] <= ESR:
        raise BenchError(f"small-signal rneg {circuit['rneg']:.1f} ohm does not exceed ESR")

    # noise factor against the ESR's own noise
    circuit_power = circuit["density"] ** 2
    factor = 1 + circuit_power / (4 * kt * ESR)
    print(f"noise_factor = {factor:.3f}")
    total = sum(circuit["parts"].values())
    if total <= 0 or abs(total / circuit_power - 1) > 0.05:
        raise BenchError(f"the noise summary adds up to {total / circuit_power:.3f} of the total")
    for group, part in sorted(circuit["parts"].items(), key=lambda item: -item[1]):
        print(f"note: {group}: {100 * part / circuit_power:.1f} % of the circuit's series noise, "
              f"{part / (4 * kt):.1f} ohm of noise resistance")

    # power in the ESR at balance, motional current from the gate impedance
    motional = amplitude / circuit["z_gate"]
    power = motional ** 2 * ESR / 2
    print(f"i_motional_ua = {motional * 1e6:.1f}")
    print(f"p_esr_uw = {power * 1e6:.3f}")

    # white noise by Leeson's relation, single sideband
    omega = 2 * math.pi * F_LOADED
    q_loaded = omega * L_MOTIONAL / (2 * ESR)
    white = factor * kt / (2 * power) * (1 + (F_LOADED / (2 * q_loaded * OFFSET)) ** 2)
    diffusion = 4 * factor * kt * ESR / (2 * L_MOTIONAL * motional * 2 * math.pi * OFFSET) ** 2
    print(f"pn_white_1k_dbc = {10 * math.log10(white):.2f}")
    print(f"note: white noise by Leeson's relation with Q_L {q_loaded:.0f}; the phase diffusion of the "
          f"motional loop gives {10 * math.log10(diffusion):.2f} dBc/Hz")

    # the core transistor alone at the operating point
    core = core_transistor(circuit["xi_dc"], circuit["xo_dc"])
    print(f"fc_core_khz = {core['corner'] / 1e3:.1f}")
    print(f"note: core transistor at {core['id'] * 1e6:.1f} uA, gm {core['gm'] * 1e3:.2f} mS, white drain noise "
          f"{math.sqrt(core['white']) * 1e12:.2f} pA/rtHz; Leeson's (1 + fc/fm) with this corner would read "
          f"{10 * math.log10(white * (1 + core['corner'] / OFFSET)):.2f} dBc/Hz, as if all of it became phase noise")

    # low-frequency noise of the core's current and of XO pulls the frequency
    trim, balance_gm, slope = balance_reactance(code, core["gm"], circuit["rneg"])
    per_xo = reference_reactance(code, trim)
    current, s_current, parts = mirror_current_noise(code)
    hertz_per_ohm = 1 / (4 * math.pi * L_MOTIONAL)
    envelope = (2 * math.pi * OFFSET * 2 * L_MOTIONAL / ESR) ** 2
    follows = envelope / (1 + envelope)
    s_frequency_current = (hertz_per_ohm * slope * balance_gm) ** 2 * follows * s_current / current ** 2
    s_frequency_xo = (hertz_per_ohm * per_xo) ** 2 * circuit["s_xo"]
    pulled = (s_frequency_current + s_frequency_xo) / (2 * OFFSET ** 2)
    total = sum(parts.values())
    if total <= 0 or abs(total / s_current - 1) > 0.05:
        raise BenchError(f"the mirror's noise summary adds up to {total / s_current:.3f} of the total")
    shares = ", ".join(f"{group} {100 * part / s_current:.0f} %"
                       for group, part in sorted(parts.items(), key=lambda item: -item[1]) if part > 0.01 * s_current)
    print(f"note: the core's current noise at {OFFSET:.0f} Hz comes from {shares}")
    print(f"note: balance transconductance {balance_gm * 1e3:.3f} mS, reactance "
          f"{slope * balance_gm:.2f} ohm per unit of relative current and {per_xo:.1f} ohm per volt of XO")
    print(f"note: at {OFFSET:.0f} Hz the mirror's {current * 1e6:.1f} uA carries "
          f"{math.sqrt(s_current) / current * 1e6:.3f} ppm/rtHz and XO {math.sqrt(circuit['s_xo']) * 1e9:.1f} nV/rtHz, "
          f"so the frequency carries {math.sqrt(s_frequency_current) * 1e3:.3f} and "
          f"{math.sqrt(s_frequency_xo) * 1e3:.3f} mHz/rtHz")
    print(f"pn_pull_1k_dbc = {10 * math.log10(pulled):.2f}")

    print(f"pn_1k_dbc = {10 * math.log10(white + pulled):.2f}")
    print("note: pn_1k_dbc is an estimate from .noise, the sum of pn_white_1k_dbc and pn_pull_1k_dbc")


if __name__ == "__main__":
    spice.run_bench(main, "noise")
