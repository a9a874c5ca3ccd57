#!/usr/bin/env python3
import os
import re
import resource
import sys
from pathlib import Path
from string import Template
from time import monotonic

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import measure  # noqa: E402
from measure import follow_errors, pulse_widths, pulses, sample  # noqa: E402

trapezoid = getattr(np, "trapezoid", None) or np.trapz

DECKS = Path(__file__).resolve().parent / "path"
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
KIT_CELLS = ["BUFx2_ASAP7_75t_R"]

GATE_FREQUENCY = 4.5e9
SUPPLY_FREQUENCY = 4.0e9
START_FREQUENCY = 4.0e9
FMAX_STEPS = [8e9, 12e9]  # the sweep ends at 12 GHz, about twice the fastest ring, so 12 means at least 12
FMIN_STEPS = [2e9, 1e9]  # it ends at 1 GHz, half the lowest rate the prescaler must serve, so 1 means at most 1
RESOLUTION = 0.25e9
DIVIDE_RATIO = 8
DIVIDE_CYCLES = 48
JUDGED_PERIODS = 4
EVENTS = 20
EVENT_CYCLES = 2  # the enable toggles faster than the retiming latency, so the flops hold several events at once
SETTLE_CYCLES = 5  # the retiming flops power up in either state, and the gates pass it on for about three periods
TAIL_CYCLES = 6
EN_EDGE = 30e-12
TAP_EDGE = 12e-12  # full-swing edges of a loaded buffered phase
REF_PERIOD = 4e-9
TAP_SETTLE_CYCLES = 5  # the closed gate's flops and latches reach their held state within three periods
STROBE_CYCLE = 6


class BenchError(Exception):
    pass


# WAVEFORM MEASURES

def divides_by(time, clock, output, vdd, ratio=DIVIDE_RATIO, periods=JUDGED_PERIODS):
    """True when each of the last output periods holds exactly ratio clock periods."""
    clock_edges = measure.level_crossings(time, clock, vdd / 2)
    output_edges = measure.level_crossings(time, output, vdd / 2)
    if len(output_edges) < periods + 1:
        return False
    judged = output_edges[-periods - 1:]
    counts = [np.count_nonzero((clock_edges > start) & (clock_edges <= stop)) for start, stop in zip(judged[:-1], judged[1:])]
    return all(count == ratio for count in counts)


def transition(time, wave, vdd, rising=True):
    """Last complete 20 to 80 % transition time in one direction."""
    if rising:
        first, second = measure.level_crossings(time, wave, 0.2 * vdd, True), measure.level_crossings(time, wave, 0.8 * vdd, True)
    else:
        first, second = measure.level_crossings(time, wave, 0.8 * vdd, False), measure.level_crossings(time, wave, 0.2 * vdd, False)
    for end in second[::-1]:
        earlier = first[first < end]
        if len(earlier):
            return float(end - earlier[-1])
    raise BenchError("no edge crossed both 20 % and 80 % of the supply")


def delay(time, source, target, vdd, rising=True, after=0.0):
    """Mean delay from each edge of source to the next edge of target in the same direction."""
    starts = measure.level_crossings(time, source, vdd / 2, rising)
    ends = measure.level_crossings(time, target, vdd / 2, rising)
    starts = starts[starts >= after]
    values = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            values.append(later[0] - start)
    if not values:
        raise BenchError("no edge pair for a delay")
    return float(np.mean(values))


def ring_delay(time, ring, complement, target, vdd, rising=True, after=0.0):
    """Mean delay from each crossing of ring over its complement to the next vdd / 2 crossing of
    target in the same direction."""
    time = np.asarray(time, float)
    difference = np.asarray(ring, float) - np.asarray(complement, float)
    starts = measure.level_crossings(time, difference if rising else -difference, 0.0)
    ends = measure.level_crossings(time, target, vdd / 2, rising)
    values = [ends[ends > start][0] - start for start in starts[starts >= after] if np.any(ends > start)]
    if not values:
        raise BenchError("no edge pair for a delay from the ring's crossing")
    return float(np.mean(values))


def duty(time, wave, vdd, after=0.0):
    """Mean high time at vdd / 2 over the whole periods after a time, in % of each period."""
    rises = measure.level_crossings(time, wave, vdd / 2, True)
    falls = measure.level_crossings(time, wave, vdd / 2, False)
    rises = rises[rises >= after]
    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside_period = falls[(falls > begin) & (falls < end)]
        if inside_period.size != 1:
            raise BenchError(f"{inside_period.size} falling edges in one period")
        shares.append((inside_period[0] - begin) / (end - begin) * 100)
    if not shares:
        raise BenchError("no whole period for a duty cycle")
    return float(np.mean(shares))


def complement_skew(rises, falls):
    """Signed largest difference between a lane's rising delay and the falling delay of the lane half
    the ring away, which switches at the same ring crossing."""
    lanes = len(rises)
    if lanes < 2 or lanes % 2 or len(falls) != lanes:
        raise BenchError(f"{lanes} rising and {len(falls)} falling delays do not pair into complements")
    return max((rises[k] - falls[(k + lanes // 2) % lanes] for k in range(lanes)), key=abs)


def inside(time, start, stop):
    """True when [start, stop] lies in the run, to within the digits that wrdata keeps."""
    slack = 1e-6 * (time[-1] - time[0])
    return time[0] - slack <= start < stop <= time[-1] + slack


def average_current(time, current, start, stop):
    """Mean current drawn from a supply source over [start, stop], positive when the supply delivers."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not inside(time, start, stop):
        raise BenchError("the averaging window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return -float(trapezoid(np.interp(grid, time, current), grid) / (stop - start))


def edge_charge(time, current, start, stop):
    """Charge delivered by a source over [start, stop]."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not inside(time, start, stop):
        raise BenchError("the charge window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    return -float(trapezoid(np.interp(grid, time, current), grid))


def input_capacitance(time, current, start, period, cycles, vdd):
    """Charge a source delivers over the rising half of each period less that over the falling half,
    a period at a time from start, per edge and over the swing."""
    if cycles < 1:
        raise BenchError("no whole period to take an input charge over")
    rises, falls = [], []
    for cycle in range(cycles):
        begin = start + cycle * period
        rises.append(edge_charge(time, current, begin, begin + period / 2))
        falls.append(edge_charge(time, current, begin + period / 2, begin + period))
    if min(rises) <= 0 or max(falls) >= 0:
        raise BenchError("an input drew charge of the wrong sign on an edge")
    return (sum(rises) - sum(falls)) / (2 * cycles) / vdd


def copy_error_pct(copy, real):
    """Signed error of a dummy's input charge against the input it copies, in %."""
    if not real > 0 or not copy > 0:
        raise BenchError(f"input charges {copy} and {real} must both be positive")
    return (copy / real - 1) * 100


def stays_low(time, wave, start, vdd):
    """True when the wave stays below a tenth of the supply from start on."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    inside = wave[time >= start]
    return inside.size > 0 and bool(np.all(inside < 0.1 * vdd))


def phase_after(time, clock, signal, vdd, period, start=0.0):
    """Phase in degrees of each move of signal from start on, after the last rising clock edge."""
    edges = measure.level_crossings(time, clock, vdd / 2)
    moves = np.sort(np.concatenate([measure.level_crossings(time, signal, vdd / 2, True), measure.level_crossings(time, signal, vdd / 2, False)]))
    moves = moves[moves >= start]
    phases = []
    for move in moves:
        earlier = edges[edges <= move]
        if len(earlier):
            phases.append(float((move - earlier[-1]) / period * 360))
    return phases


# KIT CELLS

def kit_cell(text, name):
    """A kit cell with its extracted capacitors, its resistors shorted, and devices named for the OSDI models."""
    blocks = {}
    for part in re.split(r"(?im)^\.subckt\s+", text)[1:]:
        end = re.search(r"(?im)^\.ends\b", part)
        if not end:
            raise BenchError(f"the kit netlist has a .subckt with no .ends near {part.split(None, 1)[0]}")
        body = re.sub(r"\n\+", " ", part[:end.start()])
        lines = [re.sub(r"\s\$\S*", "", line).strip() for line in body.split("\n")]
        blocks[part.split(None, 1)[0]] = [line for line in lines if line and not line.startswith("*")]
    if name not in blocks:
        raise BenchError(f"the kit netlist has no cell {name}")
    header, *body = blocks[name]
    ports = [port.lower() for port in header.split()[1:]]
    parent = {}

    def find(node):
        node = node.lower()
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def join(first, second):
        first, second = find(first), find(second)
        if first != second:
            keep, drop = (first, second) if first in ports else (second, first)
            parent[drop] = keep

    # The kit's sub-ohm resistors stall the operating point, so the cell is read as a C-only extraction.
    devices, capacitors = [], []
    for line in body:
        words = line.split()
        if words[0][0] in "Mm":
            devices.append(words)
        elif words[0][0] in "Xx":
            if words[-1] not in blocks:
                raise BenchError(f"{name} uses {words[-1]}, which the kit netlist does not define")
            inner = blocks[words[-1]]
            local = dict(zip((formal.lower() for formal in inner[0].split()[1:]), (actual.lower() for actual in words[1:-1])))
            for item in inner[1:]:
                parts = item.split()
                nodes = [local.get(node.lower(), f"{words[0]}.{node}".lower()) for node in parts[1:3]]
                if parts[0][0] in "Rr":
                    join(*nodes)
                elif parts[0][0] in "Cc":
                    capacitors.append((*nodes, parts[3]))
        elif words[0][0] in "Cc":
            capacitors.append((words[1], words[2], words[3]))
        else:
            raise BenchError(f"{name} holds a line that is neither device, capacitor nor parasitic block: {line}")
    names = {}

    def node(raw):
        found = find(raw)
        if found in ports or found in ("vss", "vdd", "0"):
            return found
        return names.setdefault(found, f"n{len(names) + 1}")

    lines = [f".subckt {name} {' '.join(ports)}"]
    for words in devices:
        values = [word.lower() for word in words[6:] if not word.lower().startswith("w=")]
        lines.append(" ".join(["N" + words[0], *(node(item) for item in words[1:5]), words[5], *values]))
    for number, (first, second, value) in enumerate(capacitors):
        if find(first) != find(second):
            lines.append(f"C{number} {node(first)} {node(second)} {value}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# RUNS

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise BenchError(f"{path} holds {rows.shape} values under {len(names)} names")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def run_deck(folder, template, name, stop, **values):
    """Fill a deck template, run ngspice in its own folder and return the written vectors."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    output = work / "wave.txt"
    if output.exists():
        output.unlink()
    text = Template((DECKS / template).read_text()).substitute(output=output, tstop=f"{stop:.6g}", **values)
    deck = work / "deck.sp"
    deck.write_text(text)
    begun = monotonic()
    returncode, _, late = spice.child(["ngspice", "-b", str(deck)], work, work / "deck.log", 60)
    if late:
        raise BenchError(f"ngspice ran past 60 minutes on {work / 'deck.sp'}")
    log = (work / "deck.log").read_text(errors="replace") + f"\nbench: ngspice took {monotonic() - begun:.1f} s\n"
    trouble = [line for line in log.splitlines()
               if re.match(r"\s*(Error|doAnalyses|run simulation\(s\) aborted)", line) or "Timestep too small" in line]
    if returncode or trouble:
        raise BenchError(f"ngspice failed on {work / 'deck.sp'}: {trouble[:2] or returncode}")
    if not output.exists():
        raise BenchError(f"ngspice wrote no waveform for {work / 'deck.sp'}")
    data = read_wrdata(output)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{work / 'deck.sp'} stopped at {data['time'][-1]:.4g} s of {stop:.4g} s")
    return data


class Bench:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            kit = Path(os.environ["PDK_ROOT"]) / KIT_NETLIST
        except KeyError as missing:
            raise BenchError(f"the environment lacks {missing}") from None
        for path in (self.header, self.netlist, kit):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        text = kit.read_text(errors="replace")
        self.kit = self.folder / "kit_cells.sp"
        self.kit.write_text("".join(kit_cell(text, name) for name in KIT_CELLS))
        self.common = dict(header=self.header, netlist=self.netlist, kit=self.kit)
        self.gate_input = None

    # INPUT LOADS

    def loads(self):
        period = 1 / SUPPLY_FREQUENCY
        stop = 5 * period
        data = run_deck(self.folder, "loads.sp", "loads", stop, period=f"{period:.6g}", tmax=f"{period / 200:.4g}", **self.common)
        start = 20e-12 + 2 * period
        figures = {}

        # The prescaler's first stage alternates between two states, so two whole periods are averaged.
        for key, source, offset in (("phase_buf_cin_ff", "i(vbuf)", 0), ("prescaler_cin_ff", "i(vdiv)", 0),
                                    ("gate_cin_ff", "i(vph1)", 1), ("gate_cin_ph3_ff", "i(vph3)", 3)):
            figures[key] = input_capacitance(data["time"], data[source], start + offset / 10 * period, period, 2,
                                             self.vdd) * 1e15
        self.gate_input = figures["gate_cin_ff"] * 1e-15
        return figures

    def taps(self):
        """Each tap dummy against the input it copies, on full-swing phases over one reference period."""
        period = 1 / SUPPLY_FREQUENCY
        cycles = round(REF_PERIOD / period)
        start = 20e-12 + TAP_SETTLE_CYCLES * period
        stop = start + (cycles + 0.5) * period
        data = run_deck(self.folder, "taps.sp", "taps", stop, period=f"{period:.6g}", edge=f"{TAP_EDGE:.4g}",
                        ref_period=f"{REF_PERIOD:.6g}", strobe_cycle=STROBE_CYCLE, tmax=f"{period / 200:.4g}",
                        **self.common)
        time = data["time"]
        if not all(stays_low(time, data[f"v(xgate.e{k})"], start, self.vdd) for k in range(10)):
            raise BenchError("the output gate did not hold its enables low")
        strobe = measure.level_crossings(time, data["v(strobe)"], self.vdd / 2)
        if np.count_nonzero((strobe > start) & (strobe < start + cycles * period)) != 1:
            raise BenchError("the detector's strobe did not rise once in the reference period")

        # ph1 carries gate cells 1 and 6 alone, and ph3 carries cells 3 and 8 with the retiming flops.
        figures = {}
        for key, source, offset in (("bbpd_cin_ff", "i(vpd)", 0), ("bbpd_input_cin_ff", "i(vpd_dummy)", 0),
                                    ("prescaler_clk_cin_ff", "i(vdiv)", 0), ("prescaler_input_cin_ff", "i(vdiv_dummy)", 0),
                                    ("gate_closed_cin_ff", "i(vph1)", 1), ("out_gate_input_cin_ff", "i(vgate_dummy)", 1),
                                    ("gate_closed_ph3_cin_ff", "i(vph3)", 3)):
            figures[key] = input_capacitance(time, data[source], start + offset / 10 * period, period, cycles,
                                             self.vdd) * 1e15
        figures["flops_cin_ff"] = figures["gate_closed_ph3_cin_ff"] - figures["gate_closed_cin_ff"]
        for key, copy, real in (("bbpd_input_error_pct", "bbpd_input_cin_ff", "bbpd_cin_ff"),
                                ("prescaler_input_error_pct", "prescaler_input_cin_ff", "prescaler_clk_cin_ff"),
                                ("out_gate_input_error_pct", "out_gate_input_cin_ff", "gate_closed_cin_ff"),
                                ("flops_prescaler_input_error_pct", "prescaler_input_cin_ff", "flops_cin_ff")):
            figures[key] = copy_error_pct(figures[copy], figures[real])
        return figures

    # PRESCALER

    def divides(self, frequency):
        period = 1 / frequency
        stop = DIVIDE_CYCLES * period

        # A 5 ps bound stopped the 1 GHz run at ff on a buffer input node (timestep too small).
        data = run_deck(self.folder, "prescaler.sp", "prescaler", stop, period=f"{period:.6g}",
                        tmax=f"{min(period / 100, 4e-12):.4g}", gate_input=f"{self.gate_input:.4g}", **self.common)
        return divides_by(data["time"], data["v(clk)"], data["v(div)"], self.vdd)

    def prescaler(self):
        if self.gate_input is None:
            raise BenchError("the gate input load was not measured")
        if not self.divides(START_FREQUENCY):
            raise BenchError(f"the prescaler does not divide by {DIVIDE_RATIO} at {START_FREQUENCY / 1e9:g} GHz")
        return {"prescaler_fmax_ghz": self.edge(FMAX_STEPS) / 1e9, "prescaler_fmin_ghz": self.edge(FMIN_STEPS) / 1e9}

    def edge(self, steps):
        """The last frequency of the sweep that still divides, refined by bisection at the first failure."""
        good = START_FREQUENCY
        for frequency in steps:
            if not self.divides(frequency):
                bad = frequency
                break
            good = frequency
        else:
            return good
        while abs(bad - good) > RESOLUTION:
            middle = (good + bad) / 2
            if self.divides(middle):
                good = middle
            else:
                bad = middle
        return good

    # PHASE BUFFERS, GATE AND SUPPLY

    def steady(self):
        period = 1 / GATE_FREQUENCY
        stop = 7 * period
        data = run_deck(self.folder, "path.sp", "edges", stop, period=f"{period:.6g}", tmax=f"{period / 200:.4g}",
                        enable="dc {vdd}", **self.common)
        time, after = data["time"], stop - 3 * period
        delays, slews, spreads, gate_delays, gate_slews, duties, gate_duties = [], [], [], [], [], [], []
        rises, falls, gate_rises, gate_falls = [], [], [], []
        for k in range(10):
            ring, complement = data[f"v(ring{k})"], data[f"v(ring{(k + 5) % 10})"]
            phase, out = data[f"v(ph{k})"], data[f"v(q{k})"]
            rises.append(ring_delay(time, ring, complement, phase, self.vdd, True, after))
            falls.append(ring_delay(time, ring, complement, phase, self.vdd, False, after))
            delays += [rises[k], falls[k]]
            spreads.append(rises[k])
            duties.append(duty(time, phase, self.vdd, after))
            slews += [transition(time, phase, self.vdd, True), transition(time, phase, self.vdd, False)]
            gate_rises.append(delay(time, phase, out, self.vdd, True, after))
            gate_falls.append(delay(time, phase, out, self.vdd, False, after))
            gate_delays += [gate_rises[k], gate_falls[k]]
            gate_slews += [transition(time, out, self.vdd, True), transition(time, out, self.vdd, False)]
            gate_duties.append(duty(time, out, self.vdd, after))

        # A phase rises at the same ring crossing at which its complement falls.
        return {"phase_buf_delay_ps": max(delays) * 1e12, "phase_buf_slew_ps": max(slews) * 1e12,
                "phase_buf_delay_spread_ps": (max(spreads) - min(spreads)) * 1e12,
                "phase_buf_skew_ps": complement_skew(rises, falls) * 1e12,
                "phase_buf_duty_min_pct": min(duties), "phase_buf_duty_max_pct": max(duties),
                "gate_delay_ps": max(gate_delays) * 1e12, "gate_slew_ps": max(gate_slews) * 1e12,
                "gate_delay_spread_ps": (max(gate_rises) - min(gate_rises)) * 1e12,
                "gate_skew_ps": complement_skew(gate_rises, gate_falls) * 1e12,
                "gate_duty_min_pct": min(gate_duties), "gate_duty_max_pct": max(gate_duties)}

    def supply(self):
        period = 1 / SUPPLY_FREQUENCY
        stop = (6 + DIVIDE_RATIO) * period
        data = run_deck(self.folder, "path.sp", "supply", stop, period=f"{period:.6g}", tmax=f"{period / 100:.4g}",
                        enable="dc {vdd}", **self.common)
        start = stop - DIVIDE_RATIO * period
        figures = {}
        for key, source in (("phase_buf_idd_ua", "i(vbuf)"), ("out_gate_idd_ua", "i(vgate)"), ("prescaler_idd_ua", "i(vdiv)")):
            figures[key] = average_current(data["time"], data[source], start, stop) * 1e6
        figures["path_power_mw"] = sum(figures.values()) * 1e-6 * self.vdd * 1e3
        return figures

    def gate(self):
        period = 1 / GATE_FREQUENCY
        times = [SETTLE_CYCLES * period + i * (EVENT_CYCLES + 1 / EVENTS) * period for i in range(EVENTS)]
        stop = times[-1] + TAIL_CYCLES * period
        points = ["0 0"]
        for i, moment in enumerate(times):
            before, after = ("0", "{vdd}") if i % 2 == 0 else ("{vdd}", "0")
            points += [f"{moment:.6g} {before}", f"{moment + EN_EDGE:.6g} {after}"]
        # Pulse widths are judged to 1 % of a period, so 100 steps a period serve and halve the run time.
        data = run_deck(self.folder, "path.sp", "gate", stop, period=f"{period:.6g}", tmax=f"{period / 100:.4g}",
                        enable="pwl(" + " ".join(points) + ")", **self.common)
        time, enable = data["time"], data["v(en)"]
        samples = sample(time, data["v(ph3)"], enable, self.vdd)
        shortest, errors = [], 0

        # GATING
        # Both checks begin at the first enable move, so that no pulse from the flops' power-up
        # state counts as a gating error.
        for k in range(10):
            out = data[f"v(q{k})"]
            shortest += pulse_widths(time, out, self.vdd, start=times[0])
            errors += follow_errors(samples, pulses(time, data[f"v(ph{k})"], out, self.vdd), start=times[0])
        if not shortest:
            raise BenchError("the gate outputs gave no pulse")

        # RETIMED ENABLE
        # Phase of each move of the retimed enable after ph0 rises; the first latch closes at 360 deg.
        phases = phase_after(time, data["v(ph0)"], data["v(xgate.e_in)"], self.vdd, period, start=times[0])
        if len(phases) < EVENTS // 2:
            raise BenchError(f"the retimed enable moved {len(phases)} times for {EVENTS} toggles")
        return {"gate_min_pulse_pct": min(shortest) / period * 100, "gate_errors": errors,
                "gate_enable_phase_min_deg": min(phases), "gate_enable_phase_max_deg": max(phases)}


def main():
    try:
        bench = Bench()
        for step in (bench.loads, bench.taps, bench.steady, bench.supply, bench.gate, bench.prescaler):
            for name, value in step().items():
                print(f"{name} = {value:.6g}", flush=True)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"path_cpu_s = {usage.ru_utime + usage.ru_stime:.6g}", flush=True)
    except (BenchError, ValueError) as error:
        print(f"path bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
