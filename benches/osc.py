#!/usr/bin/env python3
import argparse
import csv
import os
import re
import resource
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

trapezoid = getattr(np, "trapezoid", None) or np.trapz

DECKS = Path(__file__).resolve().parent / "osc"
# signoff runs the two temperature ends side by side, so one worker each keeps the bench at
# two simulator runs at a time.
WORKERS = 1

BANDS = 32
FINE_CODES = (0, 64, 127)
EDGE_CODES = (0, 127)     # every row reads the ends of the fine range alone
FINE_STEPS = 127
DRIFT_FINE = 64
DRIFT_BANDS = tuple(range(0, 32, 4)) + (31,)
TEMPERATURE_ENDS = (-40.0, 125.0)

# Chain timing. Every code holds for about SEGMENT_PERIODS of its own period, the first
# SKIPPED_EDGES crossings after a change are left out and at least LEAST_PERIODS are measured.
# Trap reads the frequency low by about 0.2 % at 50 steps a period, 0.08 % at 80 and 0.02 %
# at 160, so a chain's step is set by its fastest code, and the codes are cut into CHAINS runs
# of similar speed. The settling after a change shrinks about sevenfold a period, so two halves
# of the window within 0.15 % leave the mean within 0.1 %. A run that starts at the running
# vring with two stages set is within 0.1 % of its settled period two edges after
# SETTLED_START, as close as a kicked start gets after START, and the last 0.1 % takes a few
# ns more, so the first code of each chain reads up to 0.1 % fast. A run from the operating
# point needs START.
START = 1.5e-9
SETTLED_START = 0.8e-9
CALIBRATION = 2.0e-9
CALIBRATION_STEP = 5e-12
SEGMENT_PERIODS = 5.5
SHORTEST_SEGMENT = 0.8e-9
SKIPPED_EDGES = 2
LEAST_PERIODS = 2
CHAINS = 5
STEPS_PER_PERIOD = 50
LONGEST_STEP = 10e-12
BIT_EDGE = 20e-12
SETTLED_TOLERANCE = 0.0015
HYSTERESIS = 0.1

# Prescaler sweep, as ratios of the fastest ring setting: a coarse grid, then steps of
# FINE_RATIO between the last pass and the first failure.
COARSE_RATIOS = (1.0, 1.4, 1.8, 2.4)
FINE_RATIO = 0.05
DIVIDE_RATIO = 8
SKIPPED_PERIODS = 2
JUDGED_PERIODS = 3
CLOCK_STEPS = 40
LONGEST_CLOCK_STEP = 3e-12

# Phase buffers. Each is judged over whole periods at the codes nearest these frequencies,
# after the first BUFFER_SKIPPED periods of each code.
BUFFER_FREQUENCIES = (3.5e9, 4.0e9, 4.5e9)
BUFFER_PERIODS = 5
BUFFER_SKIPPED = 2
BUFFER_STEPS = 200
LONGEST_BUFFER_STEP = 1e-12
PAIRS = 5

RETRIES = 2
RETRY_STEP = 0.6
STALLED = re.compile(r"(?i)timestep too small")
FATAL = re.compile(r"(?im)^.*(\berror\b|fatal|aborted|timestep too small|unknown model type|unable to find|"
                   r"cannot open|is not a valid|simulation interrupted|no such vector).*$")


RING_VECTORS = ("v(ph0)", "v(ph5)", "v(vring)", "i(vring)")
BUFFER_VECTORS = tuple(f"v(ph{k})" for k in range(10)) + tuple(f"v(bph{k})" for k in range(10))


class BenchError(Exception):
    pass


# MEASURES

def window_frequency(time, vp, vn, start, stop, skip=SKIPPED_EDGES, least=LEAST_PERIODS,
                     tolerance=SETTLED_TOLERANCE):
    """Mean frequency of the rising crossings of vp - vn inside (start, stop], leaving out the
    first skip crossings. The first and the last half of the periods must agree within tolerance."""
    edges = measure.diff_crossings(time, vp, vn, "rise", HYSTERESIS)
    edges = edges[(edges > start) & (edges <= stop)][skip:]
    if edges.size < least + 1:
        raise BenchError(f"{edges.size} rising crossings left between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                         f"{least + 1} needed")
    periods = np.diff(edges)
    half = periods.size // 2
    early, late = periods[:half].mean(), periods[-half:].mean()
    if abs(late / early - 1.0) > tolerance:
        raise BenchError(f"period moves by {(late / early - 1.0) * 100:.3f} % between {start * 1e9:.3f} "
                         f"and {stop * 1e9:.3f} ns: not settled")
    return (edges.size - 1) / (edges[-1] - edges[0])


def band_figures(table, codes=FINE_CODES):
    """Range, overlap and fine figures from {(band, fine): f} at one temperature, for every band
    and the fine codes given, and the band step where fine 64 is among them."""
    missing = [(band, fine) for band in range(BANDS) for fine in codes if (band, fine) not in table]
    if missing:
        raise BenchError(f"no frequency for band and fine codes {missing[:4]}")
    f = {key: float(value) for key, value in table.items()}

    # Band b covers [f(b, 127), f(b, 0)], and a higher band sits lower in frequency.
    overlap = [(f[band + 1, 0] - f[band, FINE_STEPS]) / f[band, FINE_STEPS] * 100 for band in range(BANDS - 1)]
    fine = [(f[band, 0] - f[band, FINE_STEPS]) / f[band, FINE_STEPS] * 100 for band in range(BANDS)]
    found = {
        "f_low_ghz": f[BANDS - 1, FINE_STEPS] / 1e9,
        "f_high_ghz": f[0, 0] / 1e9,
        "overlap_min_pct": min(overlap),
        "fine_range_min_pct": min(fine),
        "fine_lsb_fast_pct": fine[0] / FINE_STEPS,
        "fine_lsb_slow_pct": fine[BANDS - 1] / FINE_STEPS,
    }
    if 64 in codes:
        found["band_step_max_pct"] = max((f[band, 64] - f[band + 1, 64]) / f[band + 1, 64] * 100
                                         for band in range(BANDS - 1))
    return found


def drift_pct(cold, hot, bands=DRIFT_BANDS):
    """Per band, the change from cold to hot at the drift fine code, in % of the cold frequency."""
    missing = [band for band in bands if (band, DRIFT_FINE) not in cold or (band, DRIFT_FINE) not in hot]
    if missing:
        raise BenchError(f"no drift pair for bands {missing[:4]}")
    return [(hot[band, DRIFT_FINE] - cold[band, DRIFT_FINE]) / cold[band, DRIFT_FINE] * 100 for band in bands]


def divides_by(time, clk, div, level, ratio=DIVIDE_RATIO, periods=JUDGED_PERIODS, skip=SKIPPED_PERIODS):
    """True when each judged output period, after the first skip ones, holds exactly ratio clock edges."""
    clock_edges = measure.crossings(time, clk, level, "rise", 0.2 * level)
    output_edges = measure.crossings(time, div, level, "rise", 0.2 * level)
    if output_edges.size < skip + periods + 1:
        return False
    judged = output_edges[skip:skip + periods + 1]
    counts = [np.count_nonzero((clock_edges > begin) & (clock_edges <= end)) for begin, end in zip(judged[:-1], judged[1:])]
    return all(count == ratio for count in counts)


def highest_passing(ratios, passed):
    """The largest ratio below the first failure, from the lowest ratio up, or 0 if the lowest fails."""
    order = np.argsort(ratios)
    best = 0.0
    for index in order:
        if not passed[index]:
            break
        best = float(ratios[index])
    return best


def buffer_skew(time, ring, buffered, vdd, start, stop, period):
    """Largest skew in seconds, either sign, between complementary buffered phases. At every
    crossing of ring[k] and ring[k + 5] inside [start, stop], buffered[k] and buffered[k + 5] are
    timed at vdd / 2 (one rising, one falling) and the skew is the first's time minus the second's.
    Each must switch within half a period after the ring's crossing. Returns (skew, mean delay)."""
    skews, delays = [], []
    for k in range(PAIRS):
        first, second = buffered[k], buffered[k + PAIRS]
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            ring_edges = measure.diff_crossings(time, ring[k], ring[k + PAIRS], edge, HYSTERESIS)
            ring_edges = ring_edges[(ring_edges >= start) & (ring_edges <= stop - period / 2)]
            if ring_edges.size == 0:
                raise BenchError(f"no {edge} crossing of ring nodes {k} and {k + PAIRS} in the window")
            mine = measure.crossings(time, first, vdd / 2, edge, 0.2 * vdd)
            theirs = measure.crossings(time, second, vdd / 2, other, 0.2 * vdd)
            for crossing in ring_edges:
                a = mine[(mine > crossing) & (mine < crossing + period / 2)]
                b = theirs[(theirs > crossing) & (theirs < crossing + period / 2)]
                if a.size != 1 or b.size != 1:
                    raise BenchError(f"buffered phases {k} and {k + PAIRS} do not switch once each within half a "
                                     f"period of the ring's crossing at {crossing * 1e9:.4f} ns")
                skews.append(a[0] - b[0])
                delays += [a[0] - crossing, b[0] - crossing]
    skews = np.array(skews)
    return float(skews[np.argmax(np.abs(skews))]), float(np.mean(delays))


def buffer_duty(time, buffered, vdd, start, stop):
    """Smallest and largest high time of the buffered phases at vdd / 2, in % of each whole period
    between two rising crossings inside [start, stop]."""
    duties = []
    for k, wave in enumerate(buffered):
        rises = measure.crossings(time, wave, vdd / 2, "rise", 0.2 * vdd)
        falls = measure.crossings(time, wave, vdd / 2, "fall", 0.2 * vdd)
        rises = rises[(rises >= start) & (rises <= stop)]
        if rises.size < 2:
            raise BenchError(f"buffered phase {k} has {rises.size} rising crossings in the window, 2 needed")
        for begin, end in zip(rises[:-1], rises[1:]):
            inside = falls[(falls > begin) & (falls < end)]
            if inside.size != 1:
                raise BenchError(f"buffered phase {k} falls {inside.size} times in one period")
            duties.append((inside[0] - begin) / (end - begin) * 100)
    return min(duties), max(duties)


# DECKS

def setting():
    names = ("HEADER", "NETLIST", "DIR", "TEMP", "VDD")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"not started by signoff: {', '.join(missing)} unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def estimate(found):
    """Frequency of any code from codes (0, 0), (0, 127) and (31, 127), with the period
    linear in band and fine code as a binary bank makes it."""
    period = {key: 1.0 / value for key, value in found.items()}
    fine = (period[0, FINE_STEPS] - period[0, 0]) / FINE_STEPS
    band = (period[BANDS - 1, FINE_STEPS] - period[0, FINE_STEPS]) / (BANDS - 1)

    def frequency(b, f):
        return 1.0 / (period[0, 0] + band * b + fine * f)
    return frequency


def segment(code, frequency):
    return max(SHORTEST_SEGMENT, SEGMENT_PERIODS / frequency(*code))


def step_for(frequency):
    return min(LONGEST_STEP, 1.0 / (STEPS_PER_PERIOD * frequency))


def schedule(codes, frequency):
    """Change times of a chain (the first code holds from 0 and is measured after SETTLED_START)
    and its end."""
    lengths = [segment(code, frequency) for code in codes]
    changes = [0.0] + list(SETTLED_START + np.cumsum(lengths[:-1]))
    return changes, SETTLED_START + sum(lengths)


def code_sources(codes, changes):
    """PWL bit sources that step through the codes at the change times, with real edges."""
    lines = []
    for name, count, index in (("band", 5, 0), ("fine", 7, 1)):
        for bit in range(count):
            levels = [(code[index] >> bit) & 1 for code in codes]
            points = [(0.0, levels[0])]
            for k in range(1, len(codes)):
                if levels[k] != levels[k - 1]:
                    points += [(changes[k], levels[k - 1]), (changes[k] + BIT_EDGE, levels[k])]
            text = " ".join(f"{t:.5e} {'{vdd}' if level else 0}" for t, level in points)
            lines.append(f"V{name}{bit} {name}{bit}_drive 0 pwl({text})")
            lines.append(f"R{name}{bit} {name}{bit}_drive {name}{bit} {{1k*res_scale}}")
            lines.append(f"Cw_{name}{bit} {name}{bit} 0 {{0.15f*cap_scale}}")
    return "\n".join(lines)


def running_start(vring):
    """Initial conditions for a run that starts at the running vring. Two stages are set to their
    logic levels, because the operating point of the ring at its metastable point, where every
    buffer sits at its switching point, ended in NaN for some vring values."""
    return f".ic v(vring)={vring:.4f} v(ph0)=0 v(ph5)={vring:.4f} v(ph6)={vring:.4f} v(ph1)=0"


def temperature_line(temp, own):
    return "" if temp == own else f".temp {temp:g}"


def simulate(folder, render, step, vectors):
    """Run the deck that render(step) gives in its own folder and return the named vectors.
    Newton can stall at a bit edge when the step is long, so a stalled run is tried again
    with shorter steps before it counts as a failure."""
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / "run.raw"
    for attempt in range(RETRIES + 1):
        (folder / "run.sp").write_text(render(step))
        raw.unlink(missing_ok=True)
        returncode, _, late = spice.child(["ngspice", "-b", "run.sp"], folder, folder / f"run{attempt}.log", 30)
        if late:
            raise BenchError(f"ngspice ran past 30 minutes in {folder}")
        log = (folder / f"run{attempt}.log").read_text(errors="replace")
        fatal = [match.group(0).strip() for match in FATAL.finditer(log)]
        if not fatal or not STALLED.search(log) or attempt == RETRIES:
            break
        print(f"osc: {folder.name} stalled at a {step * 1e12:.2f} ps step, trying {step * RETRY_STEP * 1e12:.2f} ps",
              file=sys.stderr)
        step *= RETRY_STEP
    if returncode != 0 or fatal:
        raise BenchError(f"ngspice failed in {folder} (exit {returncode}): {'; '.join(fatal[:2])}")

    # An aborted transient can still exit 0, so the closing rusage line is required.
    if not re.search(r"Total analysis time \(seconds\) = +\S+", log) or not raw.exists():
        raise BenchError(f"ngspice never finished its analysis in {folder}")
    data = measure.read_raw(raw)
    absent = [name for name in vectors if name not in data]
    if absent:
        raise BenchError(f"{folder}/run.raw lacks {', '.join(absent)}")
    return data


def run_chain(job):
    """Simulate one chain of codes at one temperature. Returns (temp, band, fine, f, supply A, vring V)
    rows. A calibration run (no vring to start from) holds one code and is judged loosely."""
    folder, place, temp, codes, frequency, vring = job
    calibrating = vring is None
    changes, stop = schedule(codes, frequency)
    step = step_for(max(frequency(*code) for code in codes))
    if calibrating:
        changes, stop = [0.0], START + CALIBRATION
        step = min(step, CALIBRATION_STEP)
    deck = Template((DECKS / "tuning.sp").read_text())

    def render(length):
        return deck.substitute(
            header=place["header"], netlist=place["netlist"], ring=place["ring"],
            temperature=temperature_line(temp, place["temp"]), codes=code_sources(codes, changes),
            initial="" if calibrating else running_start(vring),
            step=f"{length:.4g}", stop=f"{stop:.5e}", vectors=" ".join(RING_VECTORS), output="run.raw")
    data = simulate(folder, render, step, ("time",) + RING_VECTORS)
    rows = []
    bounds = [START if calibrating else SETTLED_START] + changes[1:] + [stop]
    for code, start, end in zip(codes, bounds[:-1], bounds[1:]):
        try:
            value = window_frequency(data["time"], data["v(ph0)"], data["v(ph5)"], start, end,
                                     skip=0 if calibrating else SKIPPED_EDGES,
                                     tolerance=0.01 if calibrating else SETTLED_TOLERANCE)
        except BenchError as error:
            raise BenchError(f"band {code[0]} fine {code[1]} at {temp:g} C: {error}") from None
        inside = (data["time"] >= start) & (data["time"] <= end)
        supply = -trapezoid(data["i(vring)"][inside], data["time"][inside]) / (end - start)
        vring = trapezoid(data["v(vring)"][inside], data["time"][inside]) / (end - start)
        rows.append((temp, code[0], code[1], value, supply, vring))
    return rows


def nearest_codes(frequency, targets=BUFFER_FREQUENCIES):
    """The band and fine code whose estimated frequency lies nearest each target."""
    grid = [(band, fine) for band in range(BANDS) for fine in range(FINE_STEPS + 1)]
    return [min(grid, key=lambda code: abs(frequency(*code) - target)) for target in targets]


def run_buffers(job):
    """One chain through the buffer codes with every ring node and buffered phase saved. Returns
    (skew s, mean delay s, smallest duty %, largest duty %, frequency Hz) for each code."""
    folder, place, codes, frequency, vring = job
    lengths = [BUFFER_PERIODS / frequency(*code) for code in codes]
    changes = [0.0] + list(SETTLED_START + np.cumsum(lengths[:-1]))
    stop = SETTLED_START + sum(lengths)
    step = min(LONGEST_BUFFER_STEP, 1.0 / (BUFFER_STEPS * max(frequency(*code) for code in codes)))
    deck = Template((DECKS / "tuning.sp").read_text())
    vectors = RING_VECTORS + BUFFER_VECTORS

    def render(length):
        return deck.substitute(
            header=place["header"], netlist=place["netlist"], ring=place["ring"], temperature="",
            codes=code_sources(codes, changes), initial=running_start(vring),
            step=f"{length:.4g}", stop=f"{stop:.5e}", vectors=" ".join(vectors), output="run.raw")
    data = simulate(folder, render, step, ("time",) + vectors)
    time = data["time"]
    ring = [data[f"v(ph{k})"] for k in range(10)]
    buffered = [data[f"v(bph{k})"] for k in range(10)]
    rows = []
    bounds = [SETTLED_START] + changes[1:] + [stop]
    for code, begin, end in zip(codes, bounds[:-1], bounds[1:]):
        measured = window_frequency(time, ring[0], ring[PAIRS], begin, end, skip=SKIPPED_EDGES)
        period = 1.0 / measured
        start = begin + BUFFER_SKIPPED * period
        try:
            skew, delay = buffer_skew(time, ring, buffered, place["vdd"], start, end, period)
            low, high = buffer_duty(time, buffered, place["vdd"], start, end)
        except BenchError as error:
            raise BenchError(f"band {code[0]} fine {code[1]}: {error}") from None
        rows.append((skew, delay, low, high, measured))
    return rows


def run_prescaler(job):
    folder, place, frequency, swing = job
    period = 1.0 / frequency
    stop = (SKIPPED_PERIODS + JUDGED_PERIODS + 2.5) * DIVIDE_RATIO * period
    # Steps longer than 3 ps let Newton jump into a point where the TSPC stages do not converge (cold).
    step = min(period / CLOCK_STEPS, LONGEST_CLOCK_STEP)
    deck = Template((DECKS / "prescaler.sp").read_text())

    def render(length):
        return deck.substitute(header=place["header"], netlist=place["netlist"], period=f"{period:.6e}",
                               swing=f"{swing:.4f}", step=f"{length:.4e}", stop=f"{stop:.4e}", output="run.raw")
    data = simulate(folder, render, step, ("time", "v(clk)", "v(div)"))
    return divides_by(data["time"], data["v(clk)"], data["v(div)"], place["vdd"] / 2)


def prescaler_grid(passed_coarse, coarse=COARSE_RATIOS):
    """The fine ratios to try between the last coarse pass and the first coarse failure."""
    best = highest_passing(np.array(coarse), passed_coarse)
    if best == 0.0 or best == coarse[-1]:
        return best, np.array([])
    above = coarse[list(coarse).index(best) + 1]
    return best, np.round(np.arange(best + FINE_RATIO, above - FINE_RATIO / 2, FINE_RATIO), 3)


# BENCH

def chains(temp, frequency, count=CHAINS, full=True):
    """count plans, each a list of (temperature, codes) chains run one after the other. Every band
    at fine 0, 64 and 127 at temp (0 and 127 alone unless full), fastest first, is cut into chains
    of about equal simulation cost (segment over step), so each chain's step suits all of its
    codes. When full, fine 64 of every fourth band, and of the last, at each temperature end that
    temp is not gives the drift; it follows the last chain of temp in the last plan."""
    def cost(codes):
        return sum(segment(code, frequency) / step_for(frequency(*code)) for code in codes)

    others = [end for end in TEMPERATURE_ENDS if end != temp] if full else []
    drift = [(end, [(band, DRIFT_FINE) for band in DRIFT_BANDS]) for end in others]
    fines = FINE_CODES if full else EDGE_CODES
    codes = sorted(((band, fine) for band in range(BANDS) for fine in fines), key=lambda code: -frequency(*code))
    share = (cost(codes) + sum(cost(chain) for _, chain in drift)) / count
    spent = np.cumsum([cost([code]) for code in codes])
    cuts = [0] + [min(len(codes), int(np.searchsorted(spent, share * k)) + 1) for k in range(1, count)] + [len(codes)]
    own = [(temp, codes[a:b]) for a, b in zip(cuts[:-1], cuts[1:])]
    plans = [[chain] for chain in own[:-1] if chain[1]]
    return plans + [[chain for chain in own[-1:] + drift if chain[1]]]


def run_plan(job):
    folder, place, plan, frequency, start = job
    return [row for k, (temp, codes) in enumerate(plan)
            for row in run_chain((folder / f"part{k}", place, temp, codes, frequency, start[temp]))]


def arguments(argv):
    parser = argparse.ArgumentParser(description="ring tuning, phase buffers and prescaler")
    parser.add_argument("--full", action="store_true",
                        help="also fine 64 of every band and the drift codes at the other temperature end")
    return parser.parse_args(argv)


def main(argv):
    options = arguments(argv)
    started = clock.time()
    place = setting()
    place["ring"] = str(Path.cwd() / "netlists" / "ring_osc.sp")
    if not Path(place["ring"]).is_file():
        raise BenchError(f"{place['ring']} is missing")
    work = place["dir"]

    # CALIBRATION
    # Three codes give each code's period for the chain timing, and every temperature swept its vring.
    guess = lambda band, fine: 2e9  # noqa: E731
    points = [(place["temp"], code) for code in ((0, 0), (0, FINE_STEPS), (BANDS - 1, FINE_STEPS))]
    if options.full:
        points += [(end, (BANDS // 2, DRIFT_FINE)) for end in TEMPERATURE_ENDS if end != place["temp"]]
    jobs = [(work / f"calibration{k}", place, temp, [code], guess, None) for k, (temp, code) in enumerate(points)]
    with ThreadPoolExecutor(WORKERS) as pool:
        found = [row for rows in pool.map(run_chain, jobs) for row in rows]
    frequency = estimate({(band, fine): value for temp, band, fine, value, _, _ in found if temp == place["temp"]})
    start = {temp: vring for temp, _, _, _, _, vring in found}

    # TUNING
    # The prescaler's coarse grid, taken from the calibrated fastest code, fills the workers
    # that finish their chains first.
    fastest = frequency(0, 0)
    planned = chains(place["temp"], frequency, full=options.full)
    jobs = [(work / f"worker{k}", place, plan, frequency, start) for k, plan in enumerate(planned)]
    dividing = (Path.cwd() / "netlists" / "prescaler.sp").is_file()
    with ThreadPoolExecutor(WORKERS) as pool:
        plans = [pool.submit(run_plan, job) for job in jobs]
        coarse = [pool.submit(run_prescaler, (work / f"prescaler_coarse{k}", place, ratio * fastest, start[place["temp"]]))
                  for k, ratio in enumerate(COARSE_RATIOS) if dividing]
        buffers = pool.submit(run_buffers, (work / "buffers", place, nearest_codes(frequency), frequency,
                                            start[place["temp"]]))
        results = [plan.result() for plan in plans]
        passed_coarse = [check.result() for check in coarse]
        buffer_rows = buffers.result()
    rows = [row for chain in results for row in chain]
    tables = {}
    for temp, band, fine, value, _, _ in rows:
        tables.setdefault(temp, {})[band, fine] = value
    own = tables[place["temp"]]
    figures = band_figures(own, FINE_CODES if options.full else EDGE_CODES)

    with open(work / "tuning.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["temp", "band", "fine", "f_ghz"])
        for temp, band, fine, value, _, _ in sorted(rows):
            table.writerow([f"{temp:g}", band, fine, f"{value / 1e9:.5f}"])

    # DRIFT AND SUPPLY
    if options.full:
        ends = {end: tables.get(end, {}) for end in TEMPERATURE_ENDS}
        drift = drift_pct(ends[TEMPERATURE_ENDS[0]], ends[TEMPERATURE_ENDS[1]])
        figures["drift_max_pct"] = max(abs(value) for value in drift)
        mine = [row for row in rows if row[0] == place["temp"]]
        near = min(mine, key=lambda row: abs(row[3] - 4e9))
        figures["vring_v"] = float(np.mean([row[5] for row in mine]))
        figures["ring_current_ua"] = near[4] * 1e6
        figures["ring_current_f_ghz"] = near[3] / 1e9

    # PHASE BUFFERS
    skews = [row[0] for row in buffer_rows]
    figures["buf_skew_ps"] = max(abs(value) for value in skews) * 1e12
    figures["buf_skew_signed_ps"] = skews[int(np.argmax(np.abs(skews)))] * 1e12
    figures["buf_delay_ps"] = float(np.mean([row[1] for row in buffer_rows])) * 1e12
    figures["buf_duty_min_pct"] = min(row[2] for row in buffer_rows)
    figures["buf_duty_max_pct"] = max(row[3] for row in buffer_rows)
    figures["buf_f_low_ghz"] = min(row[4] for row in buffer_rows) / 1e9
    figures["buf_f_high_ghz"] = max(row[4] for row in buffer_rows) / 1e9

    # PRESCALER
    if not dividing:
        print("osc: netlists/prescaler.sp is missing, so prescaler_fmax_ratio is not measured", file=sys.stderr)
    else:
        best, fine = prescaler_grid(passed_coarse)
        jobs = [(work / f"prescaler_fine{k}", place, ratio * fastest, start[place["temp"]]) for k, ratio in enumerate(fine)]
        with ThreadPoolExecutor(WORKERS) as pool:
            passed_fine = list(pool.map(run_prescaler, jobs))
        best = max(best, highest_passing(fine, passed_fine)) if fine.size else best
        figures["prescaler_fmax_ratio"] = best * fastest / (figures["f_high_ghz"] * 1e9)
        if best == COARSE_RATIOS[-1]:
            print(f"osc: the prescaler divided by {DIVIDE_RATIO} up to the last ratio tried, {best:g}", file=sys.stderr)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = children.ru_utime + children.ru_stime
    figures["wall_s"] = clock.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, spice.RunError, ValueError, OSError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
