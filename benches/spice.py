import fcntl
import os
import re
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]
FATAL = re.compile(r"(?im)^(\s*(error|fatal)\b.*|.*(aborted|timestep too small|no such command|unknown model type|"
                   r"unable to find definition|couldn't be loaded|cannot open shared library|is not a valid .* line|"
                   r"simulation interrupted).*)$")


class RunError(RuntimeError):
    pass


def corner():
    """The corner that signoff gives a command bench. Every value must be there."""
    names = ("CORNER", "VDD", "TEMP", "DIR", "HEADER", "NETLIST", "RES_SCALE", "CAP_SCALE")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise RunError(f"not started by signoff: SIGNOFF_{', SIGNOFF_'.join(missing)} unset")
    found = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("vdd", "temp", "res_scale", "cap_scale"):
        found[name] = float(found[name])
    found["dir"] = Path(found["dir"])
    return found


def solvable(netlist, folder, least=0.01):
    """A copy of the cells with every resistor under `least` ohm raised to it.

    The kit's cell netlists join nodes with 10 micro-ohm resistors, which stall ngspice's
    transient (18 buffers made no progress in 5 minutes). At 10 milliohm they change no delay.
    """
    def raised(match):
        try:
            ohms = float(match[2])
        except ValueError:
            return match[0]
        return f"{match[1]}{least}" if ohms < least else match[0]

    text = re.sub(r"(?im)^(r\S*[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)", raised, Path(netlist).read_text())
    path = Path(folder) / "cells_solvable.spice"
    # A bench's parallel runs each build their deck's head while other runs' ngspice may be reading
    # the copy. Written in place, a reader could meet it truncated ("Mismatch of .subckt ... .ends",
    # loop bench at ff in a CI run), so a new copy goes to a file of its own and replaces the old
    # one in one step, which a reader that has it open never sees.
    if path.is_file() and path.read_text() == text:
        return path
    handle, name = tempfile.mkstemp(dir=folder, prefix=".cells_solvable.", suffix=".spice")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(name, path)
    return path


def head(setting):
    """The first lines of every deck: models and corner, then the cells."""
    netlist = solvable(setting["netlist"], setting["dir"])
    return f'.include "{setting["header"]}"\n.include "{netlist}"\n'


def run(folder, name, text, minutes=30, raw=True):
    """Run one deck in its own folder with one thread. Returns (log, raw data or None, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = folder / f"{name}.raw"
    result.unlink(missing_ok=True)
    returncode, cpu, late = child(["ngspice", "-b", deck.name], folder, folder / f"{name}.log", minutes)
    if late:
        raise RunError(f"{name} ran past {minutes} minutes")
    log = (folder / f"{name}.log").read_text(errors="replace")
    found = [match[0].strip() for match in FATAL.findall(log)]
    if returncode != 0 or found:
        raise RunError(f"{name} failed (exit {returncode}): {'; '.join(found[:3])}; see {folder}")

    # An aborted transient can still exit 0, so every deck ends with rusage and its total is required.
    if not re.search(r"Total analysis time \(seconds\) = (\S+)", log):
        raise RunError(f"{name} never finished its analysis; see {folder}")
    return log, (measure.read_raw(result) if raw else None), cpu


# CORES
# Every ngspice process of every bench takes one slot of a machine-wide pool first, so that signoff's
# bench runs and each bench's workers together never run more ngspice processes than there are cores.
# A slot is a lock file, so a bench killed mid-run gives its slot back with its process. The loop
# bench's serial chain sets the critical path of a CI run, so the first RESERVED slots are kept for it.

RESERVED = 3
POLL_S = 0.2


def slots():
    """(folder, count) of the ngspice slot pool: BEACLK_SLOTS and BEACLK_CORES if set, else the
    machine's cores."""
    given = os.environ.get("BEACLK_CORES")
    if given is None:
        count = len(os.sched_getaffinity(0))
    elif given.strip().isdigit() and int(given) > 0:
        count = int(given)
    else:
        raise RunError(f"BEACLK_CORES={given!r} is not a whole number of cores")
    folder = Path(os.environ.get("BEACLK_SLOTS") or f"/tmp/beaclk-slots-{os.getuid()}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, count


def open_slots(count, priority):
    """Slot numbers that a run may take: all of them for the loop chain, else those past the reserve."""
    reserve = min(RESERVED, count - 1)
    return range(count) if priority else range(reserve, count)


@contextmanager
def slot(priority=None):
    """Hold one slot of the pool for the life of a process. priority defaults to BEACLK_PRIORITY."""
    if priority is None:
        priority = os.environ.get("BEACLK_PRIORITY") == "1"
    folder, count = slots()
    while True:
        for number in open_slots(count, priority):
            handle = open(folder / f"slot{number}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield number
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(POLL_S)


def child(command, folder, log, minutes, env=None):
    """(exit code, CPU seconds, timed out) of one ngspice process, its CPU from the operating system.

    ngspice's own timers give wall time in this build, and the children's total of the bench's
    process mixes the runs of parallel workers, so each run is reaped by its own wait4. The time
    limit counts from the start of the process, not from the wait for a slot."""
    late = threading.Event()

    def stop():
        late.set()
        process.kill()

    with slot(), open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=env)
        timer = threading.Timer(60 * minutes, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime, late.is_set()


def run_all(jobs, workers):
    """Run (folder, name, text) jobs on parallel workers, one thread each, in the order given."""
    with ThreadPoolExecutor(max(1, workers)) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def print_figures(figures):
    """A bench's figures as signoff reads them, one `name = value` line each."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
