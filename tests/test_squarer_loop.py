# ---------------------------------------------------------------
# test_squarer_loop.py  squarer bench's loop return ratio
# ---------------------------------------------------------------
import math
import re
import subprocess

import numpy as np
import pytest

from remxo import spice
from remxo.spice import BenchError

ROOT = spice.ROOT

# linear stand-in for the self-bias loop: an inverting gm stage at Y
# with R_F and node A as its only path back, so Y carries R_F's load
GM     = 50e-6
R_OUT  = 1e6
C_Y    = 0.5e-12
R_F    = 1e6
C_A    = 1e-12
FIGURES = ("loop_dc_gain", "f_unity_mhz", "pm_deg")


def stand_in(gm):
    return "\n".join([
        ".subckt remxo_squarer_loop IN OUT Y F EN VDD VSS",
        f"RF    F   A   {R_F}",
        f"CA    A   VSS {C_A}",
        f"GM    Y   VSS A VSS {gm}",
        f"RO    Y   VSS {R_OUT}",
        f"CY    Y   VSS {C_Y}",
        "RIN   IN  VSS 1meg",
        "ROUT  OUT VSS 1meg",
        ".ends remxo_squarer_loop",
        ".subckt sg13g2_buf_1 X A VDD VSS",
        "RX    X   VSS 1meg",
        ".ends sg13g2_buf_1",
        ""])


def return_ratio(frequency, gm=GM):
    """Return ratio of the gm stage, the only loop of the stand-in."""
    s = 2j * math.pi * frequency
    branch = R_F + 1 / (s * C_A)
    load = 1 / (1 / R_OUT + s * C_Y + 1 / branch)
    return gm * load / (1 + s * R_F * C_A)


def margin(gm=GM):
    frequencies = np.logspace(3, 9, 200001)
    ratio = return_ratio(frequencies, gm)
    unity = np.argmax(np.abs(ratio) < 1)
    return frequencies[unity], 180 + math.degrees(np.angle(ratio[unity]))


def bench_loop(path=ROOT / "benches/squarer.sp"):
    """The bench's loop netlist and its loop-gain measurement, as written."""
    text = path.read_text()
    netlist = re.search(r"\* Self-bias loop return ratio\n.*?\n(.*?)\n\.control", text, re.S)
    measure = re.search(r"\n(ac dec .*?echo \"pm_deg = \$&pm\")\n", text, re.S)
    if not netlist or not measure:
        raise AssertionError("benches/squarer.sp has no loop netlist or loop measurement")
    return netlist.group(1), measure.group(1)


def run_loop(tmp_path, gm=GM):
    netlist, measure = bench_loop()
    deck = "\n".join([
        "squarer loop stand-in",
        ".param vdd = 1.2",
        ".param vin_dc = 0.45",
        stand_in(gm),
        netlist,
        ".control",
        measure,
        ".endc",
        ".end",
        ""])
    (tmp_path / "loop.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    spice.check_log("loop", result.returncode, result.stdout, tmp_path / "loop.sp")
    return spice.echoed("loop", result.stdout, FIGURES)


# ---------------------------------------------------------------
# Return ratio
# ---------------------------------------------------------------
def test_stand_in_margin_differs_from_the_unloaded_break():
    frequency, loaded = margin()
    s = 2j * math.pi * frequency
    unloaded = GM / (1 / R_OUT + s * C_Y) / (1 + s * R_F * C_A)
    assert abs(180 + math.degrees(np.angle(unloaded)) - loaded) > 3


def test_bench_reads_the_return_ratio_of_a_known_loop(tmp_path):
    figures = run_loop(tmp_path)
    frequency, expected = margin()
    assert figures["loop_dc_gain"] == pytest.approx(GM * R_OUT, rel=1e-3)
    assert figures["f_unity_mhz"] == pytest.approx(frequency / 1e6, rel=5e-3)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.2)


def test_bench_margin_follows_the_loop_gain(tmp_path):
    high = run_loop(tmp_path, gm=4 * GM)["pm_deg"]
    low = run_loop(tmp_path, gm=GM / 2)["pm_deg"]
    assert high == pytest.approx(margin(4 * GM)[1], abs=0.2)
    assert low == pytest.approx(margin(GM / 2)[1], abs=0.2)
    assert low > high


def test_bench_prints_no_margin_for_a_loop_without_unity_gain(tmp_path):
    with pytest.raises(BenchError):
        run_loop(tmp_path, gm=0.5 / R_OUT)


def test_garbled_bench_text_is_refused(tmp_path):
    garbled = tmp_path / "squarer.sp"
    garbled.write_text("squarer\n.control\nac dec 40 1k 10g\n.endc\n")
    with pytest.raises(AssertionError):
        bench_loop(garbled)
