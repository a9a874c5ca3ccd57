import sys
from bisect import bisect_right
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
VCD_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
LOG_FAILURES = ("error", "cannot open", "failed", "aborted", "timestep too small", "doanalyses",
                "simulation interrupted")


class Trace:
    """Events of one digital node: times in seconds and states '0', '1', 'x' or 'z'."""

    def __init__(self, name):
        self.name = name
        self.times = []
        self.states = []

    def add(self, time, state):
        if self.times and time == self.times[-1]:
            self.states[-1] = state
        else:
            self.times.append(time)
            self.states.append(state)

    def at(self, time):
        index = bisect_right(self.times, time) - 1
        if index < 0:
            raise ValueError(f"{self.name}: no value at {time:.4g} s")
        return self.states[index]

    def rising(self):
        return [t for i, t in enumerate(self.times)
                if self.states[i] == "1" and i > 0 and self.states[i - 1] == "0"]


def read_vcd(text):
    """Parse the single-bit VCD that ngspice's eprvcd writes."""
    codes = {}
    traces = {}
    scale = None
    time = None
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            unit = "".join(words[1:-1]) if words[-1] == "$end" else "".join(words[1:]) + next(lines).strip()
            unit = unit.replace("$end", "").strip()
            number = unit.rstrip("munpfs") or "1"
            suffix = unit[len(number):]
            if suffix not in VCD_SCALE or not number.isdigit():
                raise ValueError(f"VCD: unknown timescale '{unit}'")
            scale = int(number) * VCD_SCALE[suffix]
        elif words[0] == "$var":
            if len(words) < 6 or words[2] != "1":
                raise ValueError(f"VCD: unsupported variable line '{line.strip()}'")
            codes[words[3]] = words[4]
            traces[words[4]] = Trace(words[4])
        elif words[0].startswith("$"):
            continue
        elif words[0].startswith("#"):
            if scale is None:
                raise ValueError("VCD: time before any $timescale")
            try:
                time = int(words[0][1:]) * scale
            except ValueError:
                raise ValueError(f"VCD: garbled time '{line.strip()}'") from None
        else:
            state, code = line.strip()[0].lower(), line.strip()[1:]
            if state not in "01xz" or code not in codes:
                raise ValueError(f"VCD: garbled value line '{line.strip()}'")
            traces[codes[code]].add(0.0 if time is None else time, state)
    if not traces:
        raise ValueError("VCD: no variables")
    return traces


def bus(traces, names, time):
    """Integer value of the nodes listed most significant first, at one time."""
    value = 0
    for name in names:
        if name not in traces:
            raise KeyError(f"node {name} missing from the VCD")
        state = traces[name].at(time)
        if state not in "01":
            raise ValueError(f"{name} is '{state}' at {time:.4g} s")
        value = 2 * value + int(state)
    return value


def run_deck(deck, vcd, run_dir, clock, stop, timeout=600):
    """Run a deck from the project root with its VCD redirected into run_dir.

    deck is the deck's path, vcd the VCD path that its control section names.
    The run fails unless ngspice ends cleanly and the named clock toggles
    until the last reference period of the run."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    text = Path(deck).read_text()
    if vcd not in text:
        raise ValueError(f"{deck}: does not write {vcd}")
    output = run_dir / Path(vcd).name
    output.unlink(missing_ok=True)
    local = run_dir / Path(deck).name
    local.write_text(text.replace(vcd, str(output)))
    log = run_dir / (local.stem + ".log")
    returncode, _, late = spice.child(["ngspice", "-b", str(local)], ROOT, log, timeout / 60)
    report = log.read_text(errors="replace") if log.exists() else ""
    if late:
        raise RuntimeError(f"ngspice ran past {timeout} s: {report[-2000:]}")
    if returncode != 0:
        raise RuntimeError(f"ngspice exited {returncode}: {report[-2000:]}")
    failures = [line for line in report.splitlines() if any(word in line.lower() for word in LOG_FAILURES)]
    if failures or "No. of Data Rows" not in report:
        raise RuntimeError("ngspice run did not finish cleanly:\n" + "\n".join(failures or report.splitlines()[-20:]))
    if not output.exists():
        raise RuntimeError(f"ngspice wrote no {output.name}")
    traces = read_vcd(output.read_text())
    if clock not in traces or not traces[clock].rising() or traces[clock].rising()[-1] < stop - 8e-9:
        raise RuntimeError(f"{clock} does not run to the end of the analysis ({stop:.4g} s)")
    return traces
