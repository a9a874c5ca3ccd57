import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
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

    text = Path(netlist).read_text()
    path = Path(folder) / "cells_solvable.spice"
    path.write_text(re.sub(r"(?im)^(r\S*[ \t]+\S+[ \t]+\S+[ \t]+)(\S+)", raised, text))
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
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise RunError(f"{name} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [match[0].strip() for match in FATAL.findall(log)]
    if done.returncode != 0 or found:
        raise RunError(f"{name} failed (exit {done.returncode}): {'; '.join(found[:3])}; see {folder}")

    # An aborted transient can still exit 0, so every deck ends with rusage and its total is required.
    cpu = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if not cpu:
        raise RunError(f"{name} never finished its analysis; see {folder}")
    return log, (measure.read_raw(result) if raw else None), float(cpu[1])


def run_all(jobs, workers):
    """Run (folder, name, text) jobs on parallel workers, one thread each, in the order given."""
    with ThreadPoolExecutor(max(1, workers)) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
