import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import inject
import loop
import measure
import ring_fit
import spice

WORKERS = 2
PROBE = (0.0, 12e-12)  # ring crossing after the pulse centre; the neutral point has always lain between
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
    return loop.ring_deck(setting, f"ring sweep at {temperature:g} C, {len(points)} codes in turn", sources,
                          CODE_NETS, f"{stop:.6e}", "1p", head=f".temp {temperature:g}\n")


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
# transistor injection at a time from the settled ring, on the inject bench's decks. The runs
# are longer than that bench's, so that three whole ring periods follow every pulse at N = 14
# after the shift has settled, wherever the pulse lands in the first period.

def pulse_delay(bench):
    data = bench.result(bench.ring_run("delay", stop=inject.FIRST_EDGE + 0.3e-9, ref_rises=[inject.FIRST_EDGE]))
    rise, fall = inject.pulse(data["time"], data["v(inj)"], bench.vdd / 2)
    return 0.5 * (rise + fall) - (inject.FIRST_EDGE + inject.REF_EDGE / 2)


def shot(bench, name, point, delay):
    """A run whose ring crossing falls `point` after the pulse centre, and the crossing."""
    crossing = bench.natural[np.searchsorted(bench.natural, inject.FIRST_EDGE + delay + 0.05e-9)]
    edge = crossing - point - delay - inject.REF_EDGE / 2
    return bench.ring_run(name, stop=SHOT_STOP, ref_rises=[edge]), crossing


def shift(bench, future, crossing, base):
    data = bench.result(future)
    rise, fall = inject.pulse(data["time"], data["v(inj)"], bench.vdd / 2)
    centre = 0.5 * (rise + fall)
    moved = inject.edge_shift(base, bench.edges(data), centre + inject.AFTER, data["time"][-1], bench.period)
    return {"point": crossing - centre, "shift": moved}


def injections(setting, bands):
    """At each N of {N: band}: beta early and late at 0.1 UI about the neutral point, the
    neutral point, and the model's small-signal betas for them. Returns them by N, and the CPU
    seconds."""
    runner = inject.Runner(dict(setting, dir=setting["dir"] / "inject"))
    runner.pool.shutdown()
    runner.pool = ThreadPoolExecutor(WORKERS)
    try:
        found = {ndiv: balance(inject.Bench(runner, ndiv), band) for ndiv, band in bands.items()}
    finally:
        runner.pool.shutdown()
    return found, runner.cpu


def settle(runner, band):
    """The free-running ring at one band, from the inject bench's deck, in a shorter run than
    that bench's, since the shots only need the period within a few tenths of a percent."""
    text = inject.core(runner.setting, f"settle{band}", band, SETTLE, ".ic v(ph0)=0.35 v(ph5)=0.05", saves="all",
                       start_time=SETTLE - SETTLE_WINDOW)
    return runner.submit(runner.setting["dir"], f"settle{band}", text)


def start_at(bench, band):
    """The settled ring at a band chosen from the ring fit, as the inject bench's own tuning
    leaves it. The fit knows each band bit, so a band code that does not rise in capacitance
    still gets the band nearest the target."""
    data = bench.result(settle(bench.runner, band))
    bench.band = band
    edges = bench.edges(data)
    bench.frequency = inject.settled_frequency(edges, SETTLE - SETTLE_WINDOW, SETTLE, SETTLED_TOLERANCE)
    bench.period = 1.0 / bench.frequency
    restart = SETTLE - bench.period
    bench.start = inject.snapshot(data, restart)
    bench.folder.mkdir(parents=True, exist_ok=True)
    last = edges[edges <= SETTLE][-1] - restart
    bench.natural = last + bench.period * np.arange(-1, 12)


def balance(bench, band):
    start_at(bench, band)
    base_run = bench.ring_run("base", stop=SHOT_STOP, ref_rises=[inject.FIRST_EDGE], en=0)
    delay = pulse_delay(bench)
    base = bench.edges(bench.result(base_run))
    results = []

    def place(points):
        runs = [shot(bench, f"inject{len(results) + k}", point, delay) for k, point in enumerate(points)]
        results.extend(shift(bench, future, crossing, base) for future, crossing in runs)

    # Walk the probe outwards until the shift changes sign, as far as a quarter period
    place(PROBE)
    while all(r["shift"] > 0 for r in results) or all(r["shift"] < 0 for r in results):
        side = 1 if results[0]["shift"] > 0 else -1
        reach = max(r["point"] for r in results) if side > 0 else min(r["point"] for r in results)
        if abs(reach) >= 0.25 * bench.period:
            raise spice.RunError(f"no neutral point within a quarter period of the pulse at N = {bench.divider}")
        place([reach + side * PROBE_STEP])
    neutral = inject.zero_crossing([r["point"] for r in results], [r["shift"] for r in results])
    error = ERROR_UI * bench.period
    place([neutral - error, neutral + error])
    early, late = inject.betas([r["point"] for r in results], [r["shift"] for r in results], neutral, error)

    # The inject bench's points are ring crossings after the pulse, so an early ring has a
    # negative point, and its shifts are delays. The model counts phase the other way.
    omega = 2 * math.pi * bench.frequency
    model = {}
    for side, share in (("early", early), ("late", late)):
        sign = 1 if side == "early" else -1
        model[side] = ring_fit.small_signal_beta(sign * omega * error, -sign * omega * error * share)
    return {"shot_band": bench.band, "f_ring_hz": bench.frequency, "beta_early": early, "beta_late": late,
            "neutral_ps": neutral * 1e12, "model_beta_early": model["early"], "model_beta_late": model["late"]}
