# ---------------------------------------------------------------
# spice.py  ngspice runs, their checks and parallel workers
# ---------------------------------------------------------------
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from remxo import measure

ROOT    = Path(__file__).resolve().parent.parent
RUN     = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench"))
HEADER  = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD     = float(os.environ.get("SIGNOFF_VDD", "nan"))
KIT     = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"
WORKERS = int(os.environ.get("REMXO_WORKERS", "3"))

# A run fails on any of these, found in its log, besides a nonzero exit
# and a line that starts with "error". A singular matrix that gmin or
# source stepping recovered is only a warning, and is not among them.
FAILURES = (
    "timestep too small",
    "aborted",
    "iteration limit reached",
    "no such vector",
    "unknown subckt",
    "can't find model",
    "could not find",
    "unable to find definition of model",
    "no simulations run",
)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------
class Folder:
    """A run folder with its own run names, last log and notes."""

    def __init__(self, path, buffered=False, stop=None):
        self.path = Path(path)
        self.count = 0
        self.last_log = None
        self.notes = [] if buffered else None
        self.stop = stop
        self.processes = set()


MAIN   = Folder(RUN)
_local = threading.local()
_lock  = threading.Lock()
_runs  = [0]


def folder():
    """The folder of the calling worker, or the bench's own."""
    return getattr(_local, "folder", None) or MAIN


def use_folder(path):
    """Make path the bench's own folder, for the main thread."""
    global MAIN
    MAIN = Folder(path)
    _local.folder = None
    return MAIN


def run_name(kind):
    """Name of the next run of this folder, as kind_NN."""
    return f"{kind}_{folder().count:02d}"


def run_count():
    """ngspice runs completed by the bench so far, in every folder."""
    with _lock:
        return _runs[0]


def note(text):
    """Print a note line, or keep it, under the job's name, for the end of a worker's job."""
    here = folder()
    if here.notes is None:
        print(f"note: {text}", flush=True)
    else:
        here.notes.append(f"note: {here.path.name}: {text}")


def number(text):
    """A SPICE number such as 8u, 1.2meg or 0.82."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*\s*", text.lower())
    if not match:
        raise BenchError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# ---------------------------------------------------------------
# Decks and runs
# ---------------------------------------------------------------
def spiceinit(extra=()):
    """The kit's OSDI models and one thread, in the folder's .spiceinit."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {KIT / 'libs.tech/ngspice/osdi' / name}")
    lines += list(extra)
    here = folder()
    here.path.mkdir(parents=True, exist_ok=True)
    (here.path / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_head(title, method="gear"):
    """Title, corner header, netlist and the levels above the leaves."""
    # A relative tolerance of 1e-3 ran the long transients three times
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


def check_log(name, returncode, text, log):
    """Raise when a run did not complete."""
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited {returncode}, see {log}")
    for line in text.lower().splitlines():
        if line.lstrip().startswith("error"):
            raise BenchError(f"{name}: ngspice reported '{line.strip()}', see {log}")
        for words in FAILURES:
            if words in line:
                raise BenchError(f"{name}: ngspice reported '{words}', see {log}")


def simulate(name, body):
    """Write and run one deck in the worker's folder, return its log text."""
    here = folder()
    if here.stop is not None and here.stop.is_set():
        raise BenchError(f"{name}: not started, because another job failed")
    deck = here.path / f"{name}.sp"
    log = here.path / f"{name}.log"
    deck.write_text(body)
    here.last_log = log
    process = subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)],
                               cwd=here.path, stdin=subprocess.DEVNULL,
                               stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    here.processes.add(process)
    if here.stop is not None and here.stop.is_set():
        process.terminate()
    try:
        returncode = process.wait()
    finally:
        here.processes.discard(process)
    text = log.read_text(errors="replace") if log.exists() else ""
    check_log(name, returncode, text, log)
    here.count += 1
    with _lock:
        _runs[0] += 1
    return text


def echoed(name, text, figures):
    """The figures that a run echoed as 'name = number'.

    A figure asked for must appear, and its last line must hold one
    finite number.
    """
    values = {}
    garbled = {}
    wanted = set(figures)
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in wanted:
            continue
        field = match.group(2).strip()
        try:
            value = float(field)
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            values[match.group(1)] = value
            garbled.pop(match.group(1), None)
        else:
            garbled[match.group(1)] = field
            values.pop(match.group(1), None)
    if garbled:
        listed = ", ".join(f"{figure} = '{field}'" for figure, field in garbled.items())
        raise BenchError(f"{name}: no number in {listed}")
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)}")
    return values


def waveform(name, columns):
    """Scale and data columns of the folder's name.txt, exactly columns of them."""
    t, data = measure.read_wrdata(folder().path / f"{name}.txt")
    if len(data) != columns:
        raise BenchError(f"{name}.txt: {len(data)} columns, {columns} expected")
    return t, data


# ---------------------------------------------------------------
# Parallel workers
# ---------------------------------------------------------------
def pool(jobs, workers=None):
    """Run named jobs side by side, each in a folder of its own.

    jobs is a list of (name, function). Each job runs its ngspice runs in
    a subfolder named after it, with a copy of the calling folder's
    .spiceinit, and its notes are printed after every job has ended, in
    the order given. Returns the results in that order. When a job raises,
    the runs of the others are stopped and BenchError names the job and
    its last log.
    """
    names = [name for name, _ in jobs]
    if len(set(names)) != len(names):
        raise BenchError(f"job names repeat: {', '.join(names)}")
    parent = folder()
    stop = threading.Event()
    folders = []
    for name in names:
        path = parent.path / name
        path.mkdir(parents=True, exist_ok=True)
        if (parent.path / ".spiceinit").exists():
            shutil.copyfile(parent.path / ".spiceinit", path / ".spiceinit")
        folders.append(Folder(path, buffered=True, stop=stop))
    failures = []

    def run(index):
        _local.folder = folders[index]
        try:
            return jobs[index][1]()
        except BaseException as error:
            if not stop.is_set():
                failures.append((index, error))
                stop.set()
                for other in folders:
                    for process in list(other.processes):
                        process.terminate()
            raise
        finally:
            _local.folder = None

    with ThreadPoolExecutor(max_workers=workers or WORKERS) as executor:
        futures = [executor.submit(run, index) for index in range(len(jobs))]
        for future in futures:
            future.exception()

    for job in folders:
        for line in job.notes:
            print(line, flush=True)
    if failures:
        index, error = failures[0]
        log = folders[index].last_log or folders[index].path
        raise BenchError(f"job {names[index]} failed: {error} (log {log})") from error
    return [future.result() for future in futures]


# ---------------------------------------------------------------
# Command benches
# ---------------------------------------------------------------
def cost_note(start):
    """Runs, their CPU seconds and the bench's wall time, as a note line."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (f"note: {run_count()} ngspice runs, {usage.ru_utime + usage.ru_stime:.1f} CPU s "
            f"in ngspice, {time.monotonic() - start:.1f} s wall")


def run_bench(entry, label):
    """Run a command bench's main, and exit 1 with the reason when it fails."""
    start = time.monotonic()
    try:
        entry()
    except (BenchError, measure.MeasureError, OSError, ValueError) as error:
        print(cost_note(start), flush=True)
        print(f"{label} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    print(cost_note(start), flush=True)
