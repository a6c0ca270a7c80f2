# ---------------------------------------------------------------
# test_spice.py  tests of the ngspice runs, checks and workers
# ---------------------------------------------------------------
import threading
from pathlib import Path

import numpy as np
import pytest

from remxo import spice
from remxo.spice import BenchError

CASES = Path(__file__).resolve().parent / "cases"

RC_DECK = """RC step
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1n
.control
tran 10n 10u
meas tran settled find v(b) at=10u
meas tran half when v(b)=0.5 rise=1
echo "settled = $&settled"
echo "half = $&half"
wrdata {name}.txt v(a) v(b)
.endc
.end
"""

UNKNOWN_SUBCKT = """unknown subcircuit
V1 a 0 dc 1
X1 a 0 remxo_missing
.control
op
.endc
.end
"""

# A behavioural inductor in series with a small resistor and capacitor
# drives the step below ngspice's least, which aborts the transient.
TIMESTEP = """timestep too small
V1 a 0 dc 1
VSENSE a b dc 0
BL b c v = 100e-9 * ddt(i(vsense))
R1 c d 1m
C1 d 0 1n
.control
tran 1n 1u 0 1n uic
echo "done = 1"
.endc
.end
"""


@pytest.fixture
def run_folder(tmp_path):
    previous = spice.MAIN
    spice.use_folder(tmp_path)
    yield tmp_path
    spice.MAIN = previous


# ---------------------------------------------------------------
# Runs and their checks
# ---------------------------------------------------------------
def test_rc_run_gives_its_time_constant(run_folder):
    name = spice.run_name("rc")
    text = spice.simulate(name, RC_DECK.format(name=name))
    values = spice.echoed(name, text, ["settled", "half"])
    assert values["settled"] == pytest.approx(1.0, abs=1e-3)
    assert values["half"] == pytest.approx(1e-6 * np.log(2) + 0.5e-9, rel=0.02)
    assert (run_folder / f"{name}.sp").exists() and (run_folder / f"{name}.log").exists()
    assert spice.run_name("rc") == "rc_01"


def test_unknown_subcircuit_raises(run_folder):
    with pytest.raises(BenchError, match="missing"):
        spice.simulate("missing", UNKNOWN_SUBCKT)


def test_timestep_too_small_raises(run_folder):
    with pytest.raises(BenchError, match="stiff"):
        spice.simulate("stiff", TIMESTEP)


def test_nonzero_exit_raises_whatever_the_log():
    with pytest.raises(BenchError, match="exited 1"):
        spice.check_log("run", 1, "Note: Simulation executed from .control section\n", "run.log")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 0: cause unrecorded.",
    "tran simulation(s) aborted",
    "Error: no such vector xtop.xcore.vb",
    "Error: unknown subckt: xtop a b remxo_missing",
    "could not find a valid modelname",
])
def test_failure_lines_raise(line):
    with pytest.raises(BenchError):
        spice.check_log("run", 0, f"No. of Data Rows : 10\n{line}\n", "run.log")


def test_recovered_singular_matrix_passes():
    text = (CASES / "recovered_singular.log").read_text()
    spice.check_log("trial", 0, text, "trial.log")
    assert spice.echoed("trial", text, ["idd"])["idd"] == pytest.approx(-2.470113e-4)


def test_singular_matrix_that_ends_in_an_abort_fails():
    text = (CASES / "failed_singular.log").read_text()
    with pytest.raises(BenchError, match="timestep too small"):
        spice.check_log("trial", 0, text, "trial.log")
    with pytest.raises(BenchError, match="idd"):
        spice.echoed("trial", text, ["idd"])


# ---------------------------------------------------------------
# Echoed figures
# ---------------------------------------------------------------
def test_echoed_reads_the_last_line_of_each_figure():
    text = "idd                 =  -2.4e-04 from=  1e-06 to=  2e-06\nidd = -2.4e-04\nrneg = 276.1\n"
    assert spice.echoed("run", text, ["idd", "rneg"]) == {"idd": -2.4e-4, "rneg": 276.1}


def test_echoed_raises_on_a_missing_figure():
    with pytest.raises(BenchError, match="no value for rneg"):
        spice.echoed("run", "idd = 1e-4\n", ["idd", "rneg"])


@pytest.mark.parametrize("field", ["", "1.2.3", "nan", "inf", "0.5 V"])
def test_echoed_raises_on_a_garbled_figure(field):
    with pytest.raises(BenchError, match="no number"):
        spice.echoed("run", f"rneg = {field}\nidd = 1e-4\n", ["idd", "rneg"])


def test_echoed_ignores_garbled_lines_it_was_not_asked_for():
    assert spice.echoed("run", "other = garbage\nidd = 1e-4\n", ["idd"]) == {"idd": 1e-4}


# ---------------------------------------------------------------
# Waveforms, names and numbers
# ---------------------------------------------------------------
def test_waveform_reads_exactly_the_columns_asked_for(run_folder):
    t = np.linspace(0, 1e-6, 11)
    np.savetxt(run_folder / "wave.txt", np.column_stack([t, 2 * t, t, -t]))
    scale, (first, second) = spice.waveform("wave", 2)
    assert np.allclose(first, 2 * scale) and np.allclose(second, -scale)
    with pytest.raises(BenchError, match="2 columns, 3 expected"):
        spice.waveform("wave", 3)


@pytest.mark.parametrize("text, value", [("8u", 8e-6), ("12e-6", 12e-6), ("0.82", 0.82),
                                         ("1.2meg", 1.2e6), ("10uA", 10e-6), ("-5m", -5e-3)])
def test_number_reads_spice_suffixes(text, value):
    assert spice.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u8", "ten", "1..2"])
def test_number_rejects_garbled_text(text):
    with pytest.raises(BenchError):
        spice.number(text)


def test_deck_head_names_header_netlist_and_method(monkeypatch):
    monkeypatch.setattr(spice, "HEADER", "/corner/header.spice")
    monkeypatch.setattr(spice, "NETLIST", "/corner/cells.spice")
    head = spice.deck_head("whole circuit", method="trap").splitlines()
    assert head[0] == "REMXO whole circuit"
    assert ".include /corner/header.spice" in head
    assert ".include /corner/cells.spice" in head
    assert ".option reltol=1e-3 method=trap" in head


def test_spiceinit_holds_one_thread_and_the_kit_models(run_folder):
    spice.spiceinit(["osdi /models/extra.osdi"])
    lines = (run_folder / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines
    assert any(line.endswith("psp103.osdi") for line in lines)
    assert lines[-1] == "osdi /models/extra.osdi"


# ---------------------------------------------------------------
# Parallel workers
# ---------------------------------------------------------------
def rc_job(label):
    def job():
        name = spice.run_name("rc")
        spice.note(f"{label} ran")
        text = spice.simulate(name, RC_DECK.format(name=name))
        return spice.folder().path, threading.get_ident(), spice.echoed(name, text, ["settled"])["settled"]
    return job


def test_pool_runs_each_job_in_its_own_folder(run_folder, capsys):
    (run_folder / ".spiceinit").write_text("set num_threads=1\n")
    before = spice.run_count()
    results = spice.pool([("first", rc_job("first")), ("second", rc_job("second")),
                          ("third", rc_job("third"))], workers=3)
    assert [path for path, _, _ in results] == [run_folder / name for name in ("first", "second", "third")]
    for name in ("first", "second", "third"):
        assert (run_folder / name / "rc_00.log").exists()
        assert (run_folder / name / ".spiceinit").read_text() == "set num_threads=1\n"
    assert all(value == pytest.approx(1.0, abs=1e-3) for _, _, value in results)
    assert spice.run_count() == before + 3
    assert capsys.readouterr().out.splitlines() == ["note: first: first ran", "note: second: second ran",
                                                    "note: third: third ran"]


def test_pool_raises_naming_the_failed_job_and_its_log(run_folder):
    def broken():
        spice.simulate("missing", UNKNOWN_SUBCKT)

    with pytest.raises(BenchError) as caught:
        spice.pool([("good", rc_job("good")), ("broken", broken)], workers=2)
    message = str(caught.value)
    assert "job broken failed" in message
    assert str(run_folder / "broken" / "missing.log") in message


def test_pool_raises_on_a_job_that_fails_outside_ngspice(run_folder):
    def wrong():
        raise ValueError("no bracket")

    with pytest.raises(BenchError, match="job wrong failed: no bracket"):
        spice.pool([("wrong", wrong), ("good", rc_job("good"))], workers=2)


def test_pool_refuses_repeated_names(run_folder):
    with pytest.raises(BenchError, match="repeat"):
        spice.pool([("same", rc_job("a")), ("same", rc_job("b"))])
