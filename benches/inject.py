import math
import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "inject"
RING = spice.ROOT / "netlists" / "ring_osc.sp"
WORKERS = int(os.environ.get("INJECT_WORKERS", "2"))  # ngspice runs at a time

F_REF = 250e6
DIVIDERS = (14, 18)
LOCK_RANGE_DIVIDER = 18
FINE = 64
GUESS_BANDS = (8, 24)
BANDS = 32
FREQUENCY_TOLERANCE = 0.03
ERROR_UI = 0.1  # imposed phase error, in ring periods
PW_CODES = 4

# Strobe trim
TRIM_BITS = 6
TRIM_MID = 32
TRIM_TOP = 63
TRIM_STEP_GUESS = 1.25e-12      # balance moved by one code, to place the first code of the search
FLIP_SPAN = 3e-12               # first bracket of a trimmed flip point, from the neutral point
TRIMMED_TRISECTIONS = 2

# Run timing. Every ring run starts from the settled state of the chosen band.
STEP = 1e-12
SETTLE = 4.5e-9
SETTLE_WINDOW = 2.0e-9
SETTLED_TOLERANCE = 0.001
REF_EDGE = 30e-12
FIRST_EDGE = 0.35e-9
AFTER = 0.35e-9
INJECT_STOP = 1.85e-9
DECIDED = 0.6e-9
STROBE_AFTER = 0.2e-9          # the second reference edge's strobe comes about 95 ps after it at ss, 125 C
QUICK_STOP = 0.7e-9             # a run that only needs the decision stops this long after the crossing
QUICK_DECIDED = DECIDED         # 0.2 ns left a decision at the flip point unresolved at ss, 125 C
PROBE = (-12e-12, 12e-12)
REFINE = 1.5e-12
TRISECTIONS = 3
SEARCH_STEP = 12e-12
HYSTERESIS = 0.1

# Detector ramp and bias start-up
RAMP_SPAN = 6e-3
RAMP_CYCLES = 12
RAMP_FIRST = 1e-9
RAMP_STEP = 2e-12
SUPPLY_DELAY = 0.1e-9
SUPPLY_RAMP = 1e-9
STARTUP_STEP = 5e-12
STARTUP_STOP = 20e-9
STARTUP_TOLERANCE = 0.02

INJECT_SAVES = "v(ph0) v(ph5) v(bph0) v(bph5) v(inj) v(injb) v(strobe) v(q_main) v(q_pol) v(ref) v(vring)"
CURRENT_SAVES = INJECT_SAVES + " i(vdd_pulse) i(vdd_main) i(vdd_pol)"


class BenchError(Exception):
    pass


# MEASURES

def band_for(frequencies, target):
    """Band whose period lands nearest the target, from a straight line of period against band
    through the measured {band: frequency}."""
    if len(frequencies) < 2:
        raise BenchError("two bands are needed to place the target")
    bands = np.array(sorted(frequencies), dtype=float)
    periods = np.array([1.0 / frequencies[band] for band in sorted(frequencies)])
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise BenchError(f"unusable frequencies {frequencies}")
    slope, offset = np.polyfit(bands, periods, 1)
    if slope <= 0:
        raise BenchError(f"frequency does not fall with the band code: {frequencies}")
    return int(np.clip(round((1.0 / target - offset) / slope), 0, BANDS - 1))


def fine_for(mid, end_frequency, end, target, mid_code=FINE):
    """Fine code whose period lands on the target, on a straight line of period through the
    frequencies at the mid code and at an end code."""
    slope = (1 / end_frequency - 1 / mid) / (end - mid_code)
    if not np.isfinite(slope) or slope <= 0:
        raise BenchError(f"period does not rise with the fine code: {mid / 1e9:.3f} GHz at {mid_code}, "
                         f"{end_frequency / 1e9:.3f} GHz at {end}")
    code = mid_code + (1 / target - 1 / mid) / slope
    if not 0 <= code <= 127:
        raise BenchError(f"the target {target / 1e9:.2f} GHz needs fine code {code:.1f}, outside 0 to 127")
    return int(round(code))


def settled_frequency(edges, start, stop, tolerance=SETTLED_TOLERANCE, least=4, gap=1.25):
    """Mean frequency of the edges in [start, stop]. The edges must fill the window, with no gap
    at either end or between them over `gap` mean periods, and the first and second half must agree."""
    inside = np.asarray(edges)[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise BenchError(f"{inside.size} ring edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns: "
                         "the ring does not oscillate")

    # A slow band gives few edges, so the check is on coverage, not on a count
    period = (inside[-1] - inside[0]) / (inside.size - 1)
    gaps = np.concatenate(([inside[0] - start], np.diff(inside), [stop - inside[-1]]))
    if np.max(gaps) > gap * period:
        raise BenchError(f"ring edges leave a gap of {np.max(gaps) * 1e12:.0f} ps against a {period * 1e12:.0f} ps "
                         f"period between {start * 1e9:.2f} and {stop * 1e9:.2f} ns: the ring has not started")
    periods = np.diff(inside)
    half = periods.size // 2
    drift = periods[-half:].mean() / periods[:half].mean() - 1.0
    if abs(drift) > tolerance:
        raise BenchError(f"ring period still moves by {drift * 100:.3f} % at {stop * 1e9:.2f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def edge_shift(base, shifted, start, end, period):
    """Mean delay of the shifted edges against the base edges between start and half a period
    before the end of the shifted run, edge by edge.
    Each base edge must have exactly one partner within a third of a period."""
    shifted = np.asarray(shifted)
    base = np.asarray(base)
    base = base[(base >= start) & (base <= end - period / 2)]
    if base.size < 3:
        raise BenchError(f"{base.size} base edges after {start * 1e9:.3f} ns, at least 3 needed")
    delays = []
    for edge in base:
        near = shifted[np.abs(shifted - edge) < period / 3]
        if near.size != 1:
            raise BenchError(f"{near.size} shifted edges near the base edge at {edge * 1e9:.4f} ns")
        delays.append(near[0] - edge)
    delays = np.array(delays)
    if np.ptp(delays) > 0.004 * period:
        raise BenchError(f"phase shift still moves by {np.ptp(delays) * 1e12:.2f} ps after the injection")
    return float(delays.mean())


def shift_stop(crossing, period, floor=INJECT_STOP):
    """End of a run that measures the phase shift of an injection placed near a crossing: up to
    0.15 period for a pulse after it, AFTER to settle, and then enough ring periods that at least
    three edges lie more than half a period before the end."""
    if not period > 0 or not np.isfinite(crossing):
        raise BenchError(f"no run length from a crossing at {crossing} s and a period of {period} s")
    return max(floor, crossing + AFTER + 3.9 * period)


def zero_crossing(points, values):
    try:
        return measure.zero_crossing(points, values)
    except ValueError as error:
        raise BenchError(str(error)) from error


def decision_bracket(points, decisions):
    """The last point that decides 1 and the first that decides 0. Decisions must fall
    from 1 to 0 exactly once along the points."""
    order = np.argsort(points)
    x = np.asarray(points, dtype=float)[order]
    d = np.asarray(decisions, dtype=int)[order]
    if set(d.tolist()) - {0, 1}:
        raise BenchError(f"decisions must be 0 or 1, got {d.tolist()}")
    falls = np.flatnonzero(np.diff(d) != 0)
    if falls.size != 1 or d[0] != 1:
        raise BenchError(f"detector decisions {d.tolist()} at {np.round(x * 1e12, 2).tolist()} ps "
                         "do not change once from early to late")
    return float(x[falls[0]]), float(x[falls[0] + 1])


def widen_to_flip(results, neutral, period, place, shots=1):
    """Shots placed outwards in SEARCH_STEP until the detector's decisions hold both signs, no further
    than a quarter period from the neutral point. Each result holds its point and its decision."""
    while True:
        points = [r["point"] for r in results]
        decisions = [r["decision"] for r in results]
        if 0 in decisions and 1 in decisions:
            return
        side = 1 if decisions[0] == 1 else -1
        reach = max(points) if side > 0 else min(points)
        if abs(reach - neutral) >= 0.25 * period:
            raise BenchError(f"the detector decides {decisions[0]} for every crossing within a quarter period")
        place([reach + k * side * SEARCH_STEP for k in range(1, shots + 1)], quick=True)


def trim_bracket(decides, guess, top=TRIM_TOP):
    """The two adjacent trim codes between which the detector's decision at the neutral point
    changes, as (below, above): decides(code) is 0 at below and 1 at above, and must rise with
    the code. The search starts at the guess, widens by doubling and then bisects."""
    seen = {}

    def at(code):
        if code not in seen:
            seen[code] = decides(code)
            if seen[code] not in (0, 1):
                raise BenchError(f"decision {seen[code]} at trim code {code}, 0 or 1 expected")
        return seen[code]

    start = int(np.clip(round(guess), 0, top))
    first = at(start)
    step = 1
    other = start
    while True:
        other = int(np.clip(start + (step if first == 0 else -step), 0, top))
        if at(other) != first:
            break
        if other in (0, top):
            raise BenchError(f"the detector decides {first} at the neutral point at every trim code "
                             f"from {start} to {other}: the balance is beyond the trim range")
        step *= 2
    below, above = sorted((start if first == 0 else other, other if first == 0 else start))
    if at(below) != 0 or at(above) != 1:
        raise BenchError(f"decisions {seen} do not rise with the trim code")
    while above - below > 1:
        middle = (below + above) // 2
        if at(middle):
            above = middle
        else:
            below = middle
    return below, above


def null_code(below, above, balance_below, balance_above):
    """Trim code, with its fraction, at which the balance crosses zero, on a straight line between two
    adjacent codes whose balances lie either side of it, the lower code's below zero."""
    if above != below + 1:
        raise BenchError(f"trim codes {below} and {above} are not adjacent")
    if not (np.isfinite(balance_below) and np.isfinite(balance_above) and balance_below <= 0 <= balance_above
            and balance_below < balance_above):
        raise BenchError(f"balances {balance_below * 1e12:.2f} and {balance_above * 1e12:.2f} ps at codes {below} and "
                         f"{above} do not rise through zero")
    return below - balance_below / (balance_above - balance_below)


def spare_codes(nulls, top=TRIM_TOP):
    """Codes left between the nearer end of the trim range and the nulling code, the least of several."""
    nulls = np.asarray(nulls, dtype=float)
    if nulls.size == 0 or not np.all(np.isfinite(nulls)):
        raise BenchError(f"no usable nulling codes in {nulls.tolist()}")
    if np.any(nulls < 0) or np.any(nulls > top):
        raise BenchError(f"nulling codes {nulls.tolist()} outside 0 to {top}")
    return float(np.min(np.minimum(nulls, top - nulls)))


def flip_point(decide, neutral, side, span=FLIP_SPAN, trisections=TRIMMED_TRISECTIONS, reach=4):
    """Crossing point at which the detector's decision falls from 1 to 0, known to lie before the
    neutral point for side -1 and after it for side 1. decide(points) gives the decisions."""
    inner = neutral
    wanted = 1 if side < 0 else 0
    for k in range(1, reach + 1):
        outer = neutral + side * k * span
        if decide([outer])[0] == wanted:
            break
        inner = outer
    else:
        raise BenchError(f"no flip within {reach * span * 1e12:.1f} ps {'before' if side < 0 else 'after'} "
                         "the neutral point")
    low, high = sorted((inner, outer))
    for _ in range(trisections):
        first, second = low + (high - low) / 3, low + 2 * (high - low) / 3
        a, b = decide([first, second])
        if a == 0 and b == 1:
            raise BenchError(f"decisions rise again between {first * 1e12:.2f} and {second * 1e12:.2f} ps")
        if a == 0:
            high = first
        elif b == 0:
            low, high = first, second
        else:
            low = second
    return 0.5 * (low + high)


def betas(points, shifts, neutral, error):
    """Share of the error removed on the early side (crossing before the neutral point) and the late side."""
    x = np.asarray(points, dtype=float)
    s = np.asarray(shifts, dtype=float)
    early = np.argmin(np.abs(x - (neutral - error)))
    late = np.argmin(np.abs(x - (neutral + error)))
    if early == late or abs(x[early] - neutral + error) > 0.2 * error or abs(x[late] - neutral - error) > 0.2 * error:
        raise BenchError("no injection near the imposed errors")
    return float(-s[early] / (x[early] - neutral)), float(-s[late] / (x[late] - neutral))


def lock_range_pct(beta, frequency, f_ref=F_REF):
    """Lock range of one side, beta f_ref / 2 pi, in % of the ring frequency."""
    if not 0 < beta < 2 or frequency <= 0:
        raise BenchError(f"no lock range from beta {beta} at {frequency / 1e9:.3f} GHz")
    return beta * f_ref / (2 * math.pi) / frequency * 100


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError(f"no finite values in {values.tolist()}")
    return float(values[np.argmax(np.abs(values))])


def pulse(time, value, level, after=0.0):
    """Start and end of the first high pulse through level after a time."""
    rises = measure.crossings(time, value, level, "rise")
    rises = rises[rises >= after]
    if rises.size == 0:
        raise BenchError("no pulse")
    falls = measure.crossings(time, value, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise BenchError("the pulse never ends")
    return float(rises[0]), float(falls[0])


def mean_current(time, current, start, stop):
    """Mean of a supply current (ngspice sign, into the source) over [start, stop], as a positive draw."""
    inside = (time >= start) & (time <= stop)
    if stop <= start or inside.sum() < 10:
        raise BenchError(f"no samples of the current between {start} and {stop}")
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(-np.sum((i[1:] + i[:-1]) * np.diff(t)) / 2 / (stop - start))


def ramp_offset(time, q, clock_edges, ramp):
    """Input offset and hysteresis from a detector clocked on a slow triangular ramp.
    ramp(t) gives the differential input; q must rise once on the way up and fall once on the way down."""
    level = 0.5 * (np.max(q) + np.min(q))
    rises = measure.crossings(time, q, level, "rise")
    falls = measure.crossings(time, q, level, "fall")
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise BenchError(f"output rose {rises.size} and fell {falls.size} times on the ramp, once each expected")

    # Each flip belongs to the last clock edge before it
    up = clock_edges[clock_edges < rises[0]]
    down = clock_edges[clock_edges < falls[0]]
    if up.size == 0 or down.size == 0:
        raise BenchError("an output flip came before any clock edge")
    up_level, down_level = ramp(up[-1]), ramp(down[-1])
    return 0.5 * (up_level + down_level), up_level - down_level


def input_slope(time, vp, vn, edge):
    """Slope of vp - vn through zero at one of its crossings, from a straight fit over 4 ps."""
    near = np.abs(time - edge) <= 2e-12
    if near.sum() < 3:
        raise BenchError("too few samples at the detector input crossing")
    return float(np.polyfit(time[near] - edge, vp[near] - vn[near], 1)[0])


# DECKS

def codes(band, vdd, trim=TRIM_MID, fine=FINE):
    lines = [f"Vband{i} band{i} 0 {vdd if band >> i & 1 else 0}" for i in range(5)]
    lines += [f"Vfine{i} fine{i} 0 {vdd if fine >> i & 1 else 0}" for i in range(7)]
    lines += [f"Vtrim{i} trim{i} 0 {vdd if trim >> i & 1 else 0}" for i in range(TRIM_BITS)]
    return "\n".join(lines)


def wave(vdd, rises, falls=()):
    """A PWL from 0 with edges of REF_EDGE starting at the given times."""
    points = [(0.0, 0.0)]
    for t, rising in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        low, high = (0.0, vdd) if rising else (vdd, 0.0)
        points += [(t, low), (t + REF_EDGE, high)]
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def core(setting, name, band, stop, start, ref_rises=(), ref_falls=(), en=1, pw=0, saves=INJECT_SAVES,
         start_time=0.0, trim=TRIM_MID, fine=FINE, step=STEP):
    vdd = setting["vdd"]
    if not 0 <= trim <= TRIM_TOP:
        raise BenchError(f"trim code {trim} outside 0 to {TRIM_TOP}")
    return Template((DECKS / "core.sp").read_text()).substitute(
        header=setting["header"], netlist=setting["netlist"], ring=RING,
        codes=codes(band, vdd, trim, fine),
        ref_wave=wave(vdd, ref_rises, ref_falls), en_wave=f"0 {en * vdd}", pw0=pw & 1, pw1=pw >> 1 & 1,
        start=start, saves=saves, step=f"{step:.3g}", stop=f"{stop:.6e}", start_time=f"{start_time:.6e}",
        uic="", output=f"{name}.raw")


def snapshot(data, time):
    """.ic lines that restart every circuit node at one instant of a run."""
    lines = []
    for key, value in data.items():
        if key.startswith("v(") and "#" not in key:
            lines.append(f".ic {key}={np.interp(time, data['time'], value):.9g}")
    if len(lines) < 100:
        raise BenchError(f"only {len(lines)} nodes in the settled run")
    return "\n".join(lines)


def ramp_deck(setting, common, name="ramp"):
    period = 1.0 / F_REF
    return Template((DECKS / "ramp.sp").read_text()).substitute(
        header=setting["header"], netlist=setting["netlist"], first_edge=f"{RAMP_FIRST:.4e}", edge=f"{REF_EDGE:.4e}",
        common=f"{common:.5f}",
        half_period=f"{period / 2:.6e}", period=f"{period:.6e}", span=f"{RAMP_SPAN:.4e}",
        turn=f"{RAMP_FIRST + RAMP_CYCLES * period:.6e}", stop=f"{RAMP_FIRST + 2 * RAMP_CYCLES * period:.6e}",
        step=f"{RAMP_STEP:.3g}", output=f"{name}.raw")


def ramp_function(setting):
    """Differential input of the ramp deck against time: up from -span to +span and back."""
    turn = RAMP_FIRST + RAMP_CYCLES / F_REF
    stop = RAMP_FIRST + 2 * RAMP_CYCLES / F_REF
    return lambda t: float(np.interp(t, [0.0, turn, stop], [-RAMP_SPAN, RAMP_SPAN, -RAMP_SPAN]))


def startup_deck(setting, kind, name=None):
    vdd = setting["vdd"]
    if kind == "supply":
        supply, start = f"0 0 {SUPPLY_DELAY:.3e} 0 {SUPPLY_DELAY + SUPPLY_RAMP:.3e} {vdd}", ""
    elif kind == "zero":
        # Core mirror off and the start-up node discharged: the slowest start there is
        supply, start = f"0 {vdd}", f".ic v(xbias.vpg)={vdd} v(vbn)=0 v(xbias.kick)=0 v(xbias.mid)=0"
    else:
        raise BenchError(f"unknown start-up case {kind}")
    return Template((DECKS / "startup.sp").read_text()).substitute(
        header=setting["header"], netlist=setting["netlist"], supply=supply, start=start,
        step=f"{STARTUP_STEP:.3g}", stop=f"{STARTUP_STOP:.4e}", output=f"{name or 'startup_' + kind}.raw")


def start_time(time, value, tolerance=STARTUP_TOLERANCE, least=0.2):
    """Time after which value stays within tolerance of its final value. The final value must be
    at least `least` volts and flat over the last tenth of the run."""
    final = value[-1]
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    if final < least:
        raise BenchError(f"bias ends at {final:.3f} V: it never started")
    if np.ptp(value[tail]) > 0.2 * tolerance * final:
        raise BenchError("bias still moving at the end of the start-up run")
    outside = np.flatnonzero(np.abs(value - final) > tolerance * final)
    return float(time[outside[-1] + 1]) if outside.size else float(time[0])


# RUNS

class Runner:
    """One pool of ngspice runs for the whole bench, with its CPU count."""

    def __init__(self, setting):
        self.setting = setting
        self.pool = ThreadPoolExecutor(WORKERS)
        self.cpu = 0.0
        self.lock = threading.Lock()
        self.settled = {}
        self.counted = set()

    def submit(self, folder, name, text):
        return self.pool.submit(spice.run, folder / name, name, text)

    def result(self, future):
        """The run's data. Its CPU, which the model bench sums, counts once."""
        log, data, cpu = future.result()
        with self.lock:
            if id(future) not in self.counted:
                self.counted.add(id(future))
                self.cpu += cpu
        return data

    def settle(self, band, fine=FINE):
        """The free-running ring at one band and fine code, run once for the whole bench."""
        with self.lock:
            if (band, fine) not in self.settled:
                start = ".ic v(ph0)=0.35 v(ph5)=0.05"
                name = f"settle{band}" if fine == FINE else f"settle{band}_fine{fine}"
                self.settled[band, fine] = self.submit(self.setting["dir"], name,
                                                       core(self.setting, name, band, SETTLE, start, saves="all",
                                                            start_time=SETTLE - SETTLE_WINDOW, fine=fine))
            return self.settled[band, fine]


class Bench:
    """The ring tuned to N times the reference, with its injection runs in their own folder."""

    def __init__(self, runner, divider):
        self.runner = runner
        self.setting = runner.setting
        self.divider = divider
        self.target = divider * F_REF
        self.folder = runner.setting["dir"] / f"n{divider}"
        self.vdd = runner.setting["vdd"]
        self.fine = FINE

    def submit(self, name, text):
        return self.runner.submit(self.folder, name, text)

    def result(self, future):
        return self.runner.result(future)

    def tune(self):
        runs = {band: self.runner.settle(band) for band in GUESS_BANDS}
        found = {band: self.result(run) for band, run in runs.items()}
        frequencies = {band: settled_frequency(self.edges(data), SETTLE - SETTLE_WINDOW, SETTLE)
                       for band, data in found.items()}
        self.band = band_for(frequencies, self.target)
        if self.band not in found:
            found[self.band] = self.result(self.runner.settle(self.band))
        data = found[self.band]
        edges = self.edges(data)
        self.frequency = settled_frequency(edges, SETTLE - SETTLE_WINDOW, SETTLE)

        # An end band that misses the target at the mid fine code moves its fine code
        if self.band in (0, BANDS - 1) and abs(self.frequency / self.target - 1) > FREQUENCY_TOLERANCE:
            end = 0 if self.frequency < self.target else 127
            far = settled_frequency(self.edges(self.result(self.runner.settle(self.band, end))),
                                    SETTLE - SETTLE_WINDOW, SETTLE)
            self.fine = fine_for(self.frequency, far, end, self.target)
            data = self.result(self.runner.settle(self.band, self.fine))
            edges = self.edges(data)
            self.frequency = settled_frequency(edges, SETTLE - SETTLE_WINDOW, SETTLE)
        if abs(self.frequency / self.target - 1) > FREQUENCY_TOLERANCE:
            raise BenchError(f"band {self.band} runs at {self.frequency / 1e9:.3f} GHz, "
                             f"not near {self.target / 1e9:.2f} GHz")
        self.period = 1.0 / self.frequency

        # Restart one period before the end, and extend the ring's own edges from there
        restart = SETTLE - self.period
        self.start = snapshot(data, restart)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "start.ic").write_text(self.start + "\n")
        last = edges[edges <= SETTLE][-1] - restart
        self.natural = last + self.period * np.arange(-1, 12)

    def edges(self, data, a="v(ph0)", b="v(ph5)"):
        return measure.diff_crossings(data["time"], data[a], data[b], "rise", HYSTERESIS)

    def ring_run(self, name, **options):
        return self.submit(name, core(self.setting, name, self.band, start=self.start, fine=self.fine, **options))

    def injection(self, name, crossing_after_pulse, delay, en=1, trim=TRIM_MID, quick=False):
        """One reference edge placed so that the ring's own crossing falls crossing_after_pulse
        after the pulse centre, given the delay from the reference edge to the pulse centre.
        A quick run stops once the detector has decided, so it gives no shift."""
        crossing = self.crossing(delay)
        edge = crossing - crossing_after_pulse - delay - REF_EDGE / 2
        stop = crossing + QUICK_STOP if quick else shift_stop(crossing, self.period)
        return self.ring_run(name, stop=stop, ref_rises=[edge], en=en, trim=trim), crossing

    def crossing(self, delay):
        """The ring's own crossing that every injection is placed about."""
        return self.natural[np.searchsorted(self.natural, FIRST_EDGE + delay + 0.05e-9)]

    def read_injection(self, future, crossing, base_edges, quick=False):
        data = self.result(future)
        time = data["time"]
        rise, fall = pulse(time, data["v(inj)"], self.vdd / 2)
        centre = 0.5 * (rise + fall)
        shift = None if quick else edge_shift(base_edges, self.edges(data), centre + AFTER, time[-1], self.period)
        strobe = measure.crossings(time, data["v(strobe)"], self.vdd / 2, "rise")
        if strobe.size != 1:
            raise BenchError(f"{strobe.size} strobe edges in an injection run")
        after = QUICK_DECIDED if quick else DECIDED
        return {"point": crossing - centre, "shift": shift, "decision": self.decision(data, strobe[0], after=after),
                "polarity": self.decision(data, strobe[0], "v(q_pol)", after), "centre": centre,
                "width": fall - rise, "strobe": strobe[0]}

    def decision(self, data, strobe, node="v(q_main)", after=DECIDED):
        if data["time"][-1] < strobe + after:
            raise BenchError(f"the run ends {(strobe + after - data['time'][-1]) * 1e12:.0f} ps before {node} is read")
        q = np.interp(strobe + after, data["time"], data[node])
        if 0.1 * self.vdd < q < 0.9 * self.vdd:
            raise BenchError(f"{node} at {q:.3f} V {after * 1e9:.1f} ns after the strobe")
        return int(q > self.vdd / 2)

    def base(self, delay):
        """A run with en low: no pulse, and the ring's own edges to measure shifts against."""
        stop = shift_stop(self.crossing(delay), self.period)
        data = self.result(self.ring_run("base", stop=stop, ref_rises=[FIRST_EDGE], en=0))
        if np.max(data["v(inj)"]) > 0.1 * self.vdd or np.min(data["v(injb)"]) < 0.9 * self.vdd:
            raise BenchError("injection pulse with en low")
        self.base_data = data
        self.base_edges = self.edges(data)
        return data

    def balance(self, delay):
        """Neutral point, both sides' strength and the detector's flip point at the mid trim code, then
        the trim code whose flip point lies nearest the neutral point, from single injections."""
        results = []
        count = [0]

        def inject(points, trim=TRIM_MID, quick=False):
            runs = []
            for point in points:
                runs.append(self.injection(f"inject{count[0]}", point, delay, trim=trim, quick=quick))
                count[0] += 1
            found = [self.read_injection(future, crossing, self.base_edges, quick) for future, crossing in runs]
            if trim == TRIM_MID:
                results.extend(found)
            return found

        # Neutral point: first a coarse bracket about the pulse centre, then a close pair
        inject([0.0, *PROBE])
        neutral = zero_crossing([r["point"] for r in results], [r["shift"] for r in results])
        error = ERROR_UI * self.period
        inject([neutral - error, neutral + error])
        inject([neutral - REFINE, neutral + REFINE])

        # The pulse lands a little off the point asked for, so the two points nearest the first estimate
        # can lie on one side of the neutral point; the pair either side of the change of sign is used.
        neutral = zero_crossing([r["point"] for r in results], [r["shift"] for r in results])
        early, late = betas([r["point"] for r in results], [r["shift"] for r in results], neutral, error)

        # Detector flip: widen the search up to a quarter period, then trisect the bracket
        widen_to_flip(results, neutral, self.period, inject, shots=2)
        for _ in range(TRISECTIONS):
            low, high = decision_bracket([r["point"] for r in results], [r["decision"] for r in results])
            inject([low + (high - low) / 3, low + 2 * (high - low) / 3], quick=True)
        low, high = decision_bracket([r["point"] for r in results], [r["decision"] for r in results])
        untrimmed = 0.5 * (low + high) - neutral
        print(f"N = {self.divider}: untrimmed balance {untrimmed * 1e12:+.2f} ps at code {TRIM_MID}", file=sys.stderr,
              flush=True)

        # Trim codes either side of the neutral point, then the flip point at each
        def decides(trim):
            return inject([neutral], trim=trim, quick=True)[0]["decision"]

        below, above = trim_bracket(decides, TRIM_MID - untrimmed / TRIM_STEP_GUESS)
        flips = {}
        for trim, side in ((below, -1), (above, 1)):
            flips[trim] = flip_point(lambda points, trim=trim: [r["decision"] for r in inject(points, trim, True)],
                                     neutral, side)
        trimmed = {trim: flip - neutral for trim, flip in flips.items()}
        best = min(trimmed, key=lambda trim: abs(trimmed[trim]))
        null = null_code(below, above, trimmed[below], trimmed[above])

        near = [r["polarity"] for r in results if abs(r["point"] - neutral) <= 1.2 * error]
        suffix = f"_n{self.divider}"
        return {
            "band" + suffix: self.band,
            "fine" + suffix: self.fine,
            "f_ring_ghz" + suffix: self.frequency / 1e9,
            "neutral_ps" + suffix: neutral * 1e12,
            "beta_early" + suffix: early,
            "beta_late" + suffix: late,
            "lock_range_early_pct" + suffix: lock_range_pct(early, self.frequency),
            "lock_range_late_pct" + suffix: lock_range_pct(late, self.frequency),
            "balance_ps" + suffix: trimmed[best] * 1e12,
            "trim_code" + suffix: best,
            "null_code" + suffix: null,
            "trim_step_ps" + suffix: (trimmed[above] - trimmed[below]) * 1e12,
            "untrimmed_balance_ps" + suffix: untrimmed * 1e12,
            "strobe_resolution_ps" + suffix: (high - low) * 1e12,
            "strobe_after_centre_ps" + suffix: float(np.mean([r["strobe"] - r["centre"] for r in results])) * 1e12,
            "polarity_high_share" + suffix: float(np.mean(near)),
        }


def child_cpu():
    """CPU seconds of every finished ngspice run, from the operating system, since ngspice's own
    timer reads wall time."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_bench(setting):
    started = child_cpu()
    runner = Runner(setting)
    benches = [Bench(runner, divider) for divider in DIVIDERS]
    with ThreadPoolExecutor(len(benches)) as tuning:
        list(tuning.map(Bench.tune, benches))
    first = benches[-1]
    vdd = first.vdd
    figures = {}

    # Currents over one whole reference period, and the width at every trim, at the last divider's band
    ref_period = 1.0 / F_REF
    current_run = first.ring_run("current", stop=FIRST_EDGE + ref_period + STROBE_AFTER,
                                 ref_rises=[FIRST_EDGE, FIRST_EDGE + ref_period],
                                 ref_falls=[FIRST_EDGE + ref_period / 2], saves=CURRENT_SAVES)
    trim_runs = [first.ring_run(f"trim{code}", stop=FIRST_EDGE + 0.3e-9, ref_rises=[FIRST_EDGE], pw=code)
                 for code in range(1, PW_CODES)]
    startup_runs = [runner.submit(setting["dir"], f"startup_{kind}", startup_deck(setting, kind))
                    for kind in ("supply", "zero")]

    data = first.result(current_run)
    time = data["time"]
    rise, fall = pulse(time, data["v(inj)"], vdd / 2)
    figures["pulse_width_ps"] = figures["pulse_width_ps_pw0"] = (fall - rise) * 1e12
    window = (FIRST_EDGE - 0.05e-9, FIRST_EDGE - 0.05e-9 + ref_period)
    figures["pulse_current_ua"] = mean_current(time, data["i(vdd_pulse)"], *window) * 1e6
    figures["detector_current_ua"] = mean_current(time, data["i(vdd_main)"], *window) * 1e6
    delay = 0.5 * (rise + fall) - (FIRST_EDGE + REF_EDGE / 2)
    figures["pulse_delay_ps"] = delay * 1e12
    strobe = measure.crossings(time, data["v(strobe)"], vdd / 2, "rise")
    strobe_fall = measure.crossings(time, data["v(strobe)"], vdd / 2, "fall")
    strobe_fall = strobe_fall[strobe_fall > strobe[0]] if strobe.size else strobe_fall
    if strobe.size != 2 or strobe_fall.size == 0 or strobe_fall[0] > strobe[1]:
        raise BenchError(f"{strobe.size} strobe rises for two pulses, or the first strobe never ends")
    figures["strobe_after_pulse_ps"] = (strobe[0] - rise) * 1e12
    figures["strobe_width_ps"] = (strobe_fall[0] - strobe[0]) * 1e12
    injb_fall = measure.crossings(time, data["v(injb)"], vdd / 2, "fall")
    figures["inj_skew_ps"] = (injb_fall[0] - rise) * 1e12

    for code, run in zip(range(1, PW_CODES), trim_runs):
        data = first.result(run)
        rise, fall = pulse(data["time"], data["v(inj)"], vdd / 2)
        figures[f"pulse_width_ps_pw{code}"] = (fall - rise) * 1e12

    # Base runs, and the detector input slope at the ring's own crossing
    with ThreadPoolExecutor(len(benches)) as bases:
        list(bases.map(lambda bench: bench.base(delay), benches))
    data = first.base_data
    buffered = first.edges(data, "v(bph0)", "v(bph5)")[2]
    slope = input_slope(data["time"], data["v(bph0)"], data["v(bph5)"], buffered)
    common = 0.5 * np.interp(buffered, data["time"], data["v(bph0)"] + data["v(bph5)"])
    vring = float(np.mean(data["v(vring)"]))
    ramp_run = runner.submit(setting["dir"], "ramp", ramp_deck(setting, common))

    # Neutral point and detector balance at every divider
    with ThreadPoolExecutor(len(benches)) as searches:
        for found in searches.map(lambda bench: bench.balance(delay), benches):
            figures.update(found)
    figures["balance_ps"] = largest([figures[f"balance_ps_n{divider}"] for divider in DIVIDERS])
    figures["trim_spare_codes"] = spare_codes([figures[f"null_code_n{divider}"] for divider in DIVIDERS])
    figures["lock_range_early_pct"] = figures[f"lock_range_early_pct_n{LOCK_RANGE_DIVIDER}"]
    figures["lock_range_late_pct"] = figures[f"lock_range_late_pct_n{LOCK_RANGE_DIVIDER}"]

    # Detector offset on a slow ramp, in time at the buffered slope
    data = runner.result(ramp_run)
    clock = measure.crossings(data["time"], data["v(strobe)"], vdd / 2, "rise")
    decided = data["time"] > clock[0] + DECIDED
    offset, hysteresis = ramp_offset(data["time"][decided], data["v(q_main)"][decided], clock, ramp_function(setting))
    figures["vring_v"] = vring
    figures["detector_common_mv"] = common * 1e3
    figures["detector_offset_mv"] = offset * 1e3
    figures["detector_hysteresis_mv"] = hysteresis * 1e3
    figures["detector_slope_mv_per_ps"] = slope * 1e-9
    figures["detector_offset_ps"] = offset / slope * 1e12

    # Bias start-up from a dead supply and from a zero-current state
    starts = []
    for run in startup_runs:
        data = runner.result(run)
        starts.append((start_time(data["time"], data["v(vbn)"]), data["v(vbn)"][-1]))
    if abs(starts[0][1] / starts[1][1] - 1) > STARTUP_TOLERANCE:
        raise BenchError(f"bias settles at {starts[0][1]:.4f} V and {starts[1][1]:.4f} V from the two starts")
    figures["bias_start_ns"] = max(start for start, _ in starts) * 1e9
    figures["vbn_mv"] = starts[0][1] * 1e3

    runner.pool.shutdown()
    figures["cpu_s"] = child_cpu() - started
    return figures


def main():
    setting = spice.corner()
    try:
        figures = run_bench(setting)
    except (BenchError, spice.RunError, ValueError) as error:
        print(f"inject failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
