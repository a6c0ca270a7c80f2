# ---------------------------------------------------------------
# test_decks.py  tests of the shared bench pieces
# ---------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from remxo import decks, measure, spice
from remxo.spice import BenchError

ROOT = spice.ROOT

# stand-in for core, mirror and ladder: a linear Pierce core, its
# transconductance and load capacitors, with DC paths to ground
GM      = 2e-3
C_GATE  = 20e-12
R_DC    = 1e6
PIERCE  = "\n".join([
    f"GCORE  xo 0 xi 0 {GM}",
    f"C1     xi 0 {C_GATE}",
    f"C2     xo 0 {C_GATE}",
    f"RXI    xi 0 {R_DC}",
    f"RXO    xo 0 {R_DC}",
    ""])


def arm_response(circuit):
    """XI's and XI less XO's phasors for a unit arm current out of XI and into XO."""
    omega = 2 * math.pi * decks.F_LOADED
    shunt = 1j * omega * decks.C_SHUNT
    matrix = np.array([[shunt + 1 / R_DC, -shunt], [-shunt, shunt + 1 / R_DC]], dtype=complex)
    if circuit == "pierce":
        matrix += np.array([[1j * omega * C_GATE, 0], [GM, 1j * omega * C_GATE]])
    else:
        matrix += np.array([[1 / circuit, -1 / circuit], [-1 / circuit, 1 / circuit]])
    gate, drain = np.linalg.solve(matrix, np.array([-1, 1], dtype=complex))
    return gate, gate - drain


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder and a corner header that sets only vdd, without the kit's models."""
    header = tmp_path / "header.spice"
    header.write_text("* test corner\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    kit = tmp_path / "kit"
    stdcell = kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    stdcell.parent.mkdir(parents=True)
    stdcell.write_text("* no cells\n")
    levels = tmp_path / "ip"
    levels.mkdir()
    (levels / "remxo_core.sp").write_text("* no levels\n")
    (levels / "remxo_top.sp").write_text("* no levels\n")
    monkeypatch.setattr(spice, "HEADER", str(header))
    monkeypatch.setattr(spice, "NETLIST", str(netlist))
    monkeypatch.setattr(spice, "KIT", kit)
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    monkeypatch.setattr(spice, "VDD", 1.2)
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    previous = spice.MAIN
    spice.use_folder(tmp_path / "run")
    spice.MAIN.path.mkdir()
    yield tmp_path
    spice.MAIN = previous


def run_control(bench, name, body, control):
    deck = spice.deck_head(name) + body + "\n".join([".control", *control, ".endc", ".end", ""])
    return spice.simulate(name, deck)


# ---------------------------------------------------------------
# Crystal
# ---------------------------------------------------------------
def test_crystal_constants_match_crystal_inc():
    text = (ROOT / "benches/crystal.inc").read_text()
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] in ("CSHUNT", "RM", "LM", "CM"):
            values[fields[0]] = spice.number(fields[3])
    assert values["RM"] == pytest.approx(decks.ESR)
    assert values["LM"] == pytest.approx(decks.L_MOTIONAL)
    assert values["CM"] == pytest.approx(decks.C_MOTIONAL)
    assert values["CSHUNT"] == pytest.approx(decks.C_SHUNT)
    assert decks.F_LOADED == pytest.approx(16.0e6, rel=0.01)
    assert decks.F_LOADED / decks.F_SERIES - 1 == pytest.approx(1e-14 / 26e-12)


def test_crystal_rings_at_the_loaded_frequency_from_its_kick(bench):
    kick = 1e-3
    body = decks.crystal(kick) + "\n".join([
        "C1     xi 0 20p",
        "C2     xo 0 20p",
        "RXI    xi 0 10meg",
        "RXO    xo 0 10meg",
        ".option method=trap",
        ""])
    run_control(bench, "ring", body, [
        "tran 0.5n 2u 0 0.5n",
        "wrdata ring.txt i(varm) v(xi)",
    ])
    t, (current, gate) = spice.waveform("ring", 2)
    assert measure.amplitude(t, current, 0.5e-6, 2e-6) == pytest.approx(kick, rel=0.01)
    assert measure.frequency(t, gate, 0.0, 0.5e-6, 2e-6) == pytest.approx(decks.F_LOADED, rel=5e-4)


# ---------------------------------------------------------------
# Supplies and code sources
# ---------------------------------------------------------------
def test_supplies_write_every_parameter_that_supplies_inc_needs():
    text = (ROOT / "benches/supplies.inc").read_text()
    needed = set(re.findall(r"\{[^}]*\}", text))
    words = {word for group in needed for word in re.findall(r"[a-z_]+", group)} - {"vdd", "pi"}
    written = decks.supplies(clock_hz=2e6)
    for word in words:
        assert f".param {word} = " in written
    assert ".param clock_hz = 2000000" in written


def test_clock_rises_where_the_pulse_did(bench):
    run_control(bench, "clock", decks.supplies(stages=False), [
        "tran 1n 4u 0 1n",
        "wrdata clock.txt v(clk_src)",
    ])
    t, (clock,) = spice.waveform("clock", 1)
    rises = measure.crossings(t, clock, 0.6, rising=True)
    assert rises == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6], abs=1e-9)
    assert clock.min() == pytest.approx(0.0, abs=1e-3) and clock.max() == pytest.approx(1.2, abs=1e-3)


def test_clock_frequency_is_the_argument(bench):
    run_control(bench, "fast", decks.supplies(stages=False, clock_hz=2e6), [
        "tran 1n 2u 0 1n",
        "wrdata fast.txt v(clk_src)",
    ])
    t, (clock,) = spice.waveform("fast", 1)
    assert np.diff(measure.crossings(t, clock, 0.6, rising=True)) == pytest.approx([0.5e-6] * 3, abs=1e-9)


def test_references_follow_the_environment(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_IREF", "8u")
    monkeypatch.setenv("SIGNOFF_VREF", "0.82")
    assert decks.references() == pytest.approx((8e-6, 0.82))
    body = decks.supplies(stages=False) + "RLOAD iref 0 10k\n"
    text = run_control(bench, "bias", body, [
        "op",
        "let drop = v(iref)",
        'echo "drop = $&drop"',
        'echo "vref = $&v(vref)"',
    ])
    values = spice.echoed("bias", text, ["drop", "vref"])
    assert values["vref"] == pytest.approx(0.82, rel=1e-6)
    # 8 uA and what RIREF carries from the 1.2 V supply, into 10 kOhm
    assert values["drop"] == pytest.approx((8e-6 + 1.2 / 10e6) / (1 / 10e3 + 1 / 10e6), rel=1e-4)


def test_references_default_to_nominal(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    assert decks.references() == (10e-6, 0.8)


def test_code_sources_set_each_bit(bench):
    code = 358
    body = decks.supplies(stages=False) + decks.code_sources(code)
    text = run_control(bench, "codes", body, ["op"] + [f'echo "bit{bit} = $&v(code{bit})"' for bit in range(10)])
    values = spice.echoed("codes", text, [f"bit{bit}" for bit in range(10)])
    read = sum(1 << bit for bit in range(10) if values[f"bit{bit}"] > 0.6)
    assert read == code
    assert decks.codes().split() == [f"code{bit}" for bit in range(9, -1, -1)]


def test_instances_name_every_code_port():
    top = decks.top_instance().split()
    assert top[0] == "XTOP" and top[-1] == "remxo_top" and len(top) == 1 + 6 + 10 + 4 + 1
    trial = decks.trial_instance()
    assert "xcore   XI XO VREF IBS VDD VSS remxo_core" in trial
    assert trial.splitlines()[-1].split()[-1] == "remxo_trial"


# ---------------------------------------------------------------
# Settled state
# ---------------------------------------------------------------
PRINT_ALL = """
xi = 5.031120e-01
xo = 5.488700e-01
xtop.psum = 9.1e-01
xtop.in_lad = 3.5e-01
xtop.ibs = 6.0e-01
xtop.xcore.vb = 4.0e-01
xtop.xcore.na = 2.1e-01
xtop.xcore.cz = 2.2e-01
xtop.xmirror.g = 7.0e-01
xtop.xladder.p3 = 1.2e+00
xtop.xladder.q3 = 0.0e+00
xtop.xladder.g = 5.0e-01
xtop.xladder.n1 = 1.0e-01
clk_src = 6.0e-01
vdd#branch = -2.4e-04
"""


def test_state_nodes_keep_core_mirror_and_ladder_but_not_the_switch_drivers():
    nodes = decks.parse_state_nodes("nodes", PRINT_ALL)
    assert nodes[:2] == ["xi", "xo"]
    assert "xtop.xcore.cz" in nodes and "xtop.xladder.g" in nodes
    assert "xtop.xladder.p3" not in nodes and "xtop.xladder.q3" not in nodes
    assert "clk_src" not in nodes and len(nodes) == 11


def test_state_nodes_raise_on_a_short_list():
    with pytest.raises(BenchError, match="holds 2 nodes"):
        decks.parse_state_nodes("nodes", "xi = 0.5\nxo = 0.55\n")


def test_state_round_trip_through_measures_and_initial_conditions():
    nodes = ["xi", "xtop.xcore.cz"]
    lines = decks.state_measures(nodes, 6e-6)
    assert lines[0].startswith("meas tran state0 avg v(xi) from=")
    text = "state0 = 0.503112\nstate1 = 0.2205\n"
    state = decks.read_state("trial", text, nodes)
    assert state == {"xi": 0.503112, "xtop.xcore.cz": 0.2205}
    assert decks.initial_conditions(state) == ".ic v(xi)=0.503112\n.ic v(xtop.xcore.cz)=0.2205\n"
    with pytest.raises(BenchError, match="state1"):
        decks.read_state("trial", "state0 = 0.5\n", nodes)


def test_window_levels_read_dc_of_each_window():
    t = np.linspace(0, 40 * decks.PERIOD, 40 * 64 + 1)
    xi = 0.5 + 0.4 * np.sin(2 * math.pi * decks.F_LOADED * t)
    xo = np.where(t < 20 * decks.PERIOD, 0.53, 0.55) - 0.3 * np.sin(2 * math.pi * decks.F_LOADED * t)
    levels = decks.window_levels(t, xi, xo, 40 * decks.PERIOD, 20 * decks.PERIOD)
    assert levels["xi_dc"] == pytest.approx(0.5, abs=1e-4)
    assert levels["xo_dc"] == pytest.approx(0.55, abs=1e-4)
    assert levels["xo_before"] == pytest.approx(0.53, abs=1e-3)


# ---------------------------------------------------------------
# Sine-drive trial
# ---------------------------------------------------------------
def test_trial_deck_takes_step_and_method():
    cold, stop, length = decks.trial_deck(512, 1e-3, ["xi"], step_ns=5.0, method="trap")
    assert stop == pytest.approx(decks.SETTLE_US * 1e-6) and length == pytest.approx(decks.TRIAL_WINDOW_US * 1e-6)
    assert "method=trap" in cold and "min(time" in cold
    tran = next(line.split() for line in cold.splitlines() if line.startswith("tran "))
    assert float(tran[2]) == pytest.approx(40e-6) and tran[4] == "5.0n"
    # saving starts a period before the window before the last
    assert float(tran[3]) == pytest.approx(35e-6 - decks.PERIOD, abs=1e-12)
    warm, stop, _ = decks.trial_deck(512, 1e-3, ["xi"], state={"xi": 0.5}, run_us=14)
    assert stop == pytest.approx(14e-6)
    assert ".ic v(xi)=0.5" in warm and "min(time" not in warm and "method=gear" in warm


def test_rneg_trial_reads_a_pierce_core(bench):
    drive = 1e-3
    gate, arm = arm_response("pierce")
    assert arm.real > 250
    result = decks.rneg_trial(512, drive, ["xi", "xo"], circuit=PIERCE, step_ns=1.0, method="trap")
    assert result["rneg"] == pytest.approx(arm.real, rel=0.01)
    assert result["gate"] == pytest.approx(drive * abs(gate), rel=0.01)
    assert result["xi_dc"] == pytest.approx(0.0, abs=1e-3) and set(result["state"]) == {"xi", "xo"}


def test_rneg_trial_gives_a_resistor_a_negative_figure(bench):
    _, arm = arm_response(300.0)
    circuit = "RPOS   xi xo 300\n" + "\n".join(PIERCE.splitlines()[3:]) + "\n"
    result = decks.rneg_trial(512, 1e-3, [], circuit=circuit, step_ns=1.0, method="trap")
    assert result["rneg"] == pytest.approx(arm.real, rel=0.01)
    assert result["rneg"] < -250


# ---------------------------------------------------------------
# Threshold staircase
# ---------------------------------------------------------------
def test_staircase_points_step_at_each_hold():
    points, stop = decks.staircase_points([0.3, 0.4, 0.5], 3e-6, 2e-6)
    assert stop == pytest.approx(9e-6)
    assert points == ["0 0.3", "5e-06 0.3 5.002e-06 0.4", "7e-06 0.4 7.002e-06 0.5", "9e-06 0.5"]


def clocked_comparator(levels, threshold, settle=3e-6, hold=2e-6):
    """A comparator that reads above from threshold, with a 1 MHz clock."""
    t = np.linspace(0, settle + hold * len(levels), 20001)
    clock = np.where(((t - 0.5e-6) % 1e-6) < 0.5e-6, 1.2, 0.0)
    level = np.array([levels[min(int(max(time - settle, 0) // hold), len(levels) - 1)] for time in t])
    cmp = np.where(level >= threshold, 1.2, 0.0)
    return t, cmp, clock


def test_staircase_reads_each_level_once():
    levels = [0.3, 0.35, 0.4, 0.45]
    t, cmp, clock = clocked_comparator(levels, 0.4)
    assert decks.staircase_reads("stair", t, cmp, clock, 4, 3e-6, 2e-6, 1.2) == [False, False, True, True]


def test_staircase_reads_raise_on_an_undecided_comparator():
    t, cmp, clock = clocked_comparator([0.3, 0.5], 0.4)
    cmp[:] = 0.6
    with pytest.raises(BenchError, match="undecided"):
        decks.staircase_reads("stair", t, cmp, clock, 2, 3e-6, 2e-6, 1.2)


def test_staircase_reads_raise_without_clock_edges():
    t, cmp, clock = clocked_comparator([0.3, 0.5], 0.4)
    clock[:] = 0.0
    with pytest.raises(BenchError, match="no clock edge"):
        decks.staircase_reads("stair", t, cmp, clock, 2, 3e-6, 2e-6, 1.2)
