from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

import inject
import measure
import ring_fit
import spice
from injection_fit import injection_sides, kinked_zero, saturating_fit

HERE = Path(__file__).resolve().parent
RING = HERE.parent / "loop" / "ring_loaded.sp"  # the loaded ring that the loop bench's sweep includes
WORKERS = 2
ERROR_UI = 0.1
PROBE_STEP = 12e-12
SHOT_STOP = 2.1e-9
SETTLED_TOLERANCE = 0.005  # every shift is taken against a base run from the same start
SETTLE = 3.2e-9
SETTLE_WINDOW = 1.6e-9


# RING SWEEP
# The ring with its loaded phase buffers, injection off, one run at each temperature end. The run
# steps the band and fine code through every sweep point, since a code change settles within a few
# periods and the ring's start-up, which took a third of a run of its own, is then paid once.

# Points in order of period, so that each step is small. The heavy bands run at up to 500 ps at ss
# and cold, so they get longer windows, which hold at least three edges at any period.
SWEEP_ORDER = [(0, 0), (0, 64), (1, 64), (2, 64), (0, 127), (4, 64), (8, 64), (16, 64), (31, 0), (31, 64),
               (31, 127)]
FIRST_WINDOW = 1.1e-9     # the ring's start from .ic
CODE_EDGE = 20e-12
SETTLE_LIGHT, WINDOW_LIGHT = 0.45e-9, 0.9e-9
SETTLE_HEAVY, WINDOW_HEAVY = 0.7e-9, 1.6e-9
POINT_DRIFT = 0.002       # largest change of the period between the window's halves
CODE_NETS = [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(7)]
SWEEP_STEP = "2p"         # 90 steps a period at the fastest point


def schedule(points):
    """(code edge, window start, window stop) of each point in the stepped run. The first point
    runs from the start and has no code edge."""
    rows, time = [], 0.0
    for k, (band, _) in enumerate(points):
        settle, window = (SETTLE_HEAVY, WINDOW_HEAVY) if band >= 16 else (SETTLE_LIGHT, WINDOW_LIGHT)
        if k == 0:
            settle, window = FIRST_WINDOW, WINDOW_LIGHT
        start = time + (CODE_EDGE if k else 0.0) + settle
        rows.append((time, start, start + window))
        time = start + window
    return rows


def code_wave(points, net, vdd):
    """PWL of one code bit that steps through `points`, each change a CODE_EDGE edge."""
    kind, bit = net[:4], int(net[4:])
    levels = [vdd * (((band if kind == "band" else fine) >> bit) & 1) for band, fine in points]
    wave = [(0.0, levels[0])]
    for k, (edge, _, _) in enumerate(schedule(points)[1:], start=1):
        wave += [(edge, levels[k - 1]), (edge + CODE_EDGE, levels[k])]
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in wave)


def sweep_deck(setting, points, temperature):
    vdd = setting["vdd"]
    sources = "\n".join(f"V{net} {net}_source 0 PWL({code_wave(points, net, vdd)})\n"
                        f"R{net} {net}_source {net} {{1k*res_scale}}\n"
                        f"Cw{net} {net} 0 {{0.15f*cap_scale}}" for net in CODE_NETS)
    stop = schedule(points)[-1][2]
    return Template((HERE / "sweep.sp").read_text()).substitute(
        temperature=f"{temperature:g}", points=len(points), header=setting["header"],
        cells=spice.solvable(setting["netlist"], setting["dir"]), netlists=spice.ROOT / "netlists", codes=sources,
        ring=RING, step=SWEEP_STEP, stop=f"{stop:.6e}")


def point_frequencies(raw, points):
    """{(band, fine): Hz} from the stepped run, each window checked for a settled period."""
    stop = schedule(points)[-1][2]
    if raw["time"][-1] < stop - 1e-12:
        raise spice.RunError(f"the sweep run ended at {raw['time'][-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    edges = measure.diff_crossings(raw["time"], raw["v(ph0)"], raw["v(ph5)"], "rise")
    found = {}
    for point, (_, start, stop) in zip(points, schedule(points)):
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 3:
            raise spice.RunError(f"{inside.size} ring edges at band {point[0]} fine {point[1]}")
        periods = np.diff(inside)
        half = periods.size // 2
        drift = periods[-half:].mean() / periods[:half].mean() - 1
        if abs(drift) > POINT_DRIFT:
            raise spice.RunError(f"the period at band {point[0]} fine {point[1]} still moves by {drift * 100:.3f} %")
        found[point] = (inside.size - 1) / (inside[-1] - inside[0])
    return found


def sweep(setting):
    """Period fits at both temperature ends, their largest misfits, and the CPU seconds."""
    points = SWEEP_ORDER
    if sorted(points) != sorted(ring_fit.SWEEP_POINTS):
        raise spice.RunError("the sweep order does not hold every point of the fit")
    jobs = [(setting["dir"] / f"sweep_t{temperature:g}", "sweep", sweep_deck(setting, points, temperature))
            for temperature in ring_fit.TEMPERATURES]
    results = spice.run_all(jobs, WORKERS)
    fits, misfits = [], []
    for _, raw, _ in results:
        fit, misfit = ring_fit.fit_periods(point_frequencies(raw, points))
        fits.append(fit)
        misfits.append(misfit)
    return fits, misfits, sum(cpu for *_, cpu in results)


# SINGLE INJECTIONS
# Pulse generator, bias, ring, buffers and detectors tuned near N times the reference, one
# transistor injection at a time from the settled ring, on the inject bench's decks, at each
# temperature end and at N = 14 and 18. The runs are longer than that bench's, so that three
# whole ring periods follow every pulse at N = 14 after the shift has settled, wherever the pulse
# lands in the first period. Every shot also gives the detector's decision at the reset trim code,
# and quick shots that stop once the detector has decided close in on its flip point.
#
# The trim moves the strobe, and the balance moves by the strobe's step over the slope of the
# injected ring's crossing at the detector against the free-running crossing. Injection pulls that
# crossing towards the pulse, hardest near the neutral point, so the balance moves two to three
# times as far as the strobe there and less far out at the untrimmed flip point.

SHOT_N = (14, 18)
BALANCE_RESOLUTION = 2.0e-12   # width of the last bracket of the flip point
NEUTRAL_GUESS_UI = 0.02        # the neutral point lay 4.4 to 5.3 ps after the pulse at tt, N = 14 to 18
SETTLE_STEP = 2e-12            # 90 steps a period or more: the settled state only starts the shots
TRIM_SPAN = 8                  # codes either side of the reset code for the trim step
SLOPE_REACH = 8e-12
STROBE_STOP = 0.3e-9


def temperature_line(temperature):
    # The header sets the corner's temperature, and a later .temp line overrides it.
    return f"\n.temp {temperature:g}\n"


def strobe_edge(bench, name, trim):
    """A run of one reference edge at a trim code: (pulse centre, strobe rise) against the
    reference edge."""
    future = bench.ring_run(name, stop=inject.FIRST_EDGE + STROBE_STOP, ref_rises=[inject.FIRST_EDGE], trim=trim)
    data = bench.result(future)
    rise, fall = inject.pulse(data["time"], data["v(inj)"], bench.vdd / 2)
    strobe = measure.crossings(data["time"], data["v(strobe)"], bench.vdd / 2, "rise")
    if strobe.size != 1:
        raise spice.RunError(f"{strobe.size} strobe edges in the run at trim code {trim}")
    launch = inject.FIRST_EDGE + inject.REF_EDGE / 2
    return 0.5 * (rise + fall) - launch, float(strobe[0]) - launch


def strobe_step(bench, reset):
    """The strobe's move per trim code about the reset code, from single edges at two codes."""
    low, high = max(0, reset - TRIM_SPAN), min(inject.TRIM_TOP, reset + TRIM_SPAN)
    (_, early), (_, late) = [strobe_edge(bench, f"strobe{trim}", trim) for trim in (low, high)]
    step = (late - early) / (high - low)
    if not step > 0:
        raise spice.RunError(f"the strobe moves {step * 1e12:.3f} ps a trim code from code {low} to {high}")
    return step


def shot(bench, name, point, delay, trim, quick=False):
    """A run whose ring crossing falls `point` after the pulse centre, and the crossing. A quick
    run stops once the detector has decided."""
    crossing = bench.natural[np.searchsorted(bench.natural, inject.FIRST_EDGE + delay + 0.05e-9)]
    edge = crossing - point - delay - inject.REF_EDGE / 2
    stop = crossing + inject.QUICK_STOP if quick else SHOT_STOP
    return bench.ring_run(name, stop=stop, ref_rises=[edge], trim=trim), crossing


def read_shot(bench, future, crossing, base, quick=False):
    """Crossing after the pulse centre, the ring's shift (none from a quick run) and the detector's
    decision (1 calls the ring early)."""
    data = bench.result(future)
    rise, fall = inject.pulse(data["time"], data["v(inj)"], bench.vdd / 2)
    centre = 0.5 * (rise + fall)
    strobe = measure.crossings(data["time"], data["v(strobe)"], bench.vdd / 2, "rise")
    if strobe.size != 1:
        raise spice.RunError(f"{strobe.size} strobe edges in an injection run")
    moved = None
    if not quick:
        moved = inject.edge_shift(base, bench.edges(data), centre + inject.AFTER, data["time"][-1], bench.period)
    decided = bench.decision(data, strobe[0], after=inject.QUICK_DECIDED if quick else inject.DECIDED)
    inputs = bench.edges(data, "v(bph0)", "v(bph5)")
    if inputs.size == 0:
        raise spice.RunError("no crossing at the detector's input")
    seen = inputs[np.argmin(np.abs(inputs - strobe[0]))]
    return {"point": crossing - centre, "shift": moved, "decision": decided, "input": seen - centre}


def crossing_slope(results, flip, reach=SLOPE_REACH):
    """Move of the detector's input crossing for a move of the free-running crossing, fitted over
    the shots within `reach` of the flip point."""
    near = [r for r in results if abs(r["point"] - flip) <= reach]
    points = np.array([r["point"] for r in near])
    if len(near) < 3 or np.ptp(points) < 0.25 * reach:
        raise spice.RunError(f"{len(near)} shots within {reach * 1e12:.0f} ps of the flip point, too few for a slope")
    slope = np.polyfit(points, [r["input"] for r in near], 1)[0]
    if not 0.05 < slope < 1.5:
        raise spice.RunError(f"the detector's input crossing moves {slope:.3f} times the ring's")
    return float(slope)


class Runner(inject.Runner):
    """The inject bench's runs on the model bench's own pool."""

    def __init__(self, setting, pool):
        super().__init__(setting)
        self.pool.shutdown()
        self.pool = pool


def injections(setting, bands, reset):
    """At each temperature end, {temperature: {"strobe_step_ps": ..., "pulse_delay_ps": ..., N: figures}} for
    bands {temperature: {N: band}}, with the detector's balance taken at the reset trim code, and
    the CPU seconds. The two ends run side by side and the N of each end in turn, since the second
    N starts from the first one's neutral point and detector threshold."""
    pool = ThreadPoolExecutor(WORKERS)
    runners = {temperature: Runner(dict(setting, dir=setting["dir"] / f"inject_t{temperature:g}"), pool)
               for temperature in bands}

    def measure_end(temperature):
        order = sorted(bands[temperature])
        benches = {ndiv: inject.Bench(runners[temperature], ndiv) for ndiv in order}
        settled = {ndiv: settle(runners[temperature], f"settle_n{ndiv}", bands[temperature][ndiv], temperature)
                   for ndiv in order}
        first = benches[order[0]]
        start_at(first, bands[temperature][order[0]], settled[order[0]], temperature)
        delay = strobe_edge(first, "delay", reset)[0]
        found, known = {}, {"neutral_ui": NEUTRAL_GUESS_UI, "threshold": None}
        with ThreadPoolExecutor(1) as aside:
            step = aside.submit(strobe_step, first, reset)
            for ndiv in order:
                bench = benches[ndiv]
                if bench is not first:
                    start_at(bench, bands[temperature][ndiv], settled[ndiv], temperature)
                found[ndiv] = balance(bench, delay, reset, known)
            step = step.result()
        for entry in found.values():
            entry["trim_step_ps"] = step / entry["input_slope"] * 1e12
        return {"strobe_step_ps": step * 1e12, "pulse_delay_ps": delay * 1e12} | found

    try:
        with ThreadPoolExecutor(len(bands)) as ends:
            found = dict(zip(bands, ends.map(measure_end, bands)))
    finally:
        pool.shutdown()
    return found, sum(runner.cpu for runner in runners.values())


def settle(runner, name, band, temperature):
    """The free-running ring at one band, from the inject bench's deck, in a shorter run than
    that bench's, since the shots only need the period within a few tenths of a percent."""
    start = ".ic v(ph0)=0.35 v(ph5)=0.05" + temperature_line(temperature)
    text = inject.core(runner.setting, name, band, SETTLE, start, saves="all", start_time=SETTLE - SETTLE_WINDOW,
                       step=SETTLE_STEP)
    return runner.submit(runner.setting["dir"], name, text)


def start_at(bench, band, settled, temperature):
    """The settled ring at a band chosen from the ring fit, as the inject bench's own tuning
    leaves it. The fit knows each band bit, so a band code that does not rise in capacitance
    still gets the band nearest the target."""
    data = bench.result(settled)
    bench.band = band
    edges = bench.edges(data)
    bench.frequency = inject.settled_frequency(edges, SETTLE - SETTLE_WINDOW, SETTLE, SETTLED_TOLERANCE)
    bench.period = 1.0 / bench.frequency
    restart = SETTLE - bench.period
    bench.start = inject.snapshot(data, restart) + temperature_line(temperature)
    bench.folder.mkdir(parents=True, exist_ok=True)
    last = edges[edges <= SETTLE][-1] - restart
    bench.natural = last + bench.period * np.arange(-1, 12)


def flip_bracket(results, neutral, period, place, guess=None):
    """Bracket of the crossing point at which the detector's decision falls from early to late,
    searched outwards up to a quarter period and then halved to BALANCE_RESOLUTION. A guess is
    tried first with a shot half the resolution either side."""
    if guess is not None:
        place([guess - BALANCE_RESOLUTION / 2, guess + BALANCE_RESOLUTION / 2], quick=True)
    inject.widen_to_flip(results, neutral, period, place)
    low, high = inject.decision_bracket([r["point"] for r in results], [r["decision"] for r in results])
    while high - low > BALANCE_RESOLUTION * (1 + 1e-9):
        place([0.5 * (low + high)], quick=True)
        low, high = inject.decision_bracket([r["point"] for r in results], [r["decision"] for r in results])
    return low, high


def walk_slope(middle, flip, threshold, local, reach=SLOPE_REACH):
    """Mean move of the detector's input crossing for a move of the free-running crossing, over the
    trim's walk from the flip point at the reset code to the neutral point: the secant from the
    shot nearest the neutral point to the flip, or the local slope where the two lie within
    `reach`. The trim step is the strobe's step over this slope, so that the model's trim walks
    as many codes to its null as the circuit's."""
    if abs(flip - middle["point"]) < reach:
        return local
    slope = (threshold - middle["input"]) / (flip - middle["point"])
    if not 0.05 < slope < 1.5:
        raise spice.RunError(f"the detector's input crossing moves {slope:.3f} times the ring's over the trim's walk")
    return float(slope)


def balance(bench, delay, trim, known):
    """Neutral point, both sides' shares and the detector's balance at one N. known carries the
    neutral point (in ring periods) and the detector's input threshold from the N before."""
    base_run = bench.ring_run("base", stop=SHOT_STOP, ref_rises=[inject.FIRST_EDGE], en=0)
    base = bench.edges(bench.result(base_run))
    results = []

    def place(points, quick=False):
        runs = [shot(bench, f"inject{len(results) + k}", point, delay, trim, quick) for k, point in enumerate(points)]
        results.extend(read_shot(bench, future, crossing, base, quick) for future, crossing in runs)

    # Three shots about the expected neutral point, then one 12 ps from the middle towards it, so
    # that two close shots straddle it as the inject bench's probes do. The walk takes over where
    # the outer shots miss it.
    error = ERROR_UI * bench.period
    guess = known["neutral_ui"] * bench.period
    place([guess - error, guess, guess + error])
    ordered = sorted(results, key=lambda r: r["point"])
    if ordered[0]["shift"] > 0 > ordered[-1]["shift"]:
        place([guess + (PROBE_STEP if ordered[1]["shift"] > 0 else -PROBE_STEP)])
    while all(r["shift"] > 0 for r in results) or all(r["shift"] < 0 for r in results):
        side = 1 if results[0]["shift"] > 0 else -1
        reach = max(r["point"] for r in results) if side > 0 else min(r["point"] for r in results)
        if abs(reach) >= 0.25 * bench.period:
            raise spice.RunError(f"no neutral point within a quarter period of the pulse at N = {bench.divider}")
        place([reach + side * PROBE_STEP])
    neutral = kinked_zero(results)
    sides = injection_sides(results, neutral, error)
    if sides is None:
        place([neutral - error, neutral + error])
        sides = injection_sides(results, neutral, error)

    # Two shots at half the error give each side a second error for the saturating pull, whose
    # fit also gives the neutral point that the balance is taken from.
    place([neutral - 0.5 * error, neutral + 0.5 * error])
    pull = saturating_fit(results, bench.period, neutral)
    neutral = pull["neutral"]
    sides = injection_sides(results, neutral, error)
    if sides is None:
        raise spice.RunError(f"no shot near {ERROR_UI} UI on each side of the fitted neutral point at N = {bench.divider}")
    early, late = sides["early"][0], sides["late"][0]
    known["neutral_ui"] = neutral / bench.period

    # The flip point lies where the detector's input crossing meets the threshold that the N
    # before found, since the strobe and the latch do not depend on N.
    guess = None
    if known["threshold"] is not None:
        line = np.polyfit([r["point"] for r in results], [r["input"] for r in results], 1)
        guess = (known["threshold"] - line[1]) / line[0]
    low, high = flip_bracket(results, neutral, bench.period, place, guess)
    flip = 0.5 * (low + high)
    local = crossing_slope(results, flip)
    near = sorted(results, key=lambda r: abs(r["point"] - flip))[:2]
    known["threshold"] = float(np.mean([r["input"] + local * (flip - r["point"]) for r in near]))
    middle = min([r for r in results if r["shift"] is not None], key=lambda r: abs(r["point"] - neutral))
    slope = walk_slope(middle, flip, known["threshold"], local)

    return {"shot_band": bench.band, "f_ring_hz": bench.frequency, "beta_early": early, "beta_late": late,
            "neutral_ps": neutral * 1e12, "balance_ps": (flip - neutral) * 1e12, "balance_bracket_ps": (high - low) * 1e12,
            "shots": len(results), "input_slope": slope, "input_slope_at_flip": local,
            "input_threshold_ps": known["threshold"] * 1e12,
            "model_beta_early": pull["early"][0], "model_beta_late": pull["late"][0],
            "width_early": pull["early"][1], "width_late": pull["late"][1], "pull_worst_ui": pull["worst_ui"]}
