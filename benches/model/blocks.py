import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import inject
import loop
import ring_fit
import spice

WORKERS = 2
PROBE = (0.0, -12e-12, 12e-12)  # ring crossing after the pulse centre
ERROR_UI = 0.1
PROBE_STEP = 12e-12
SHOT_STOP = 2.3e-9
SETTLED_TOLERANCE = 0.005  # every shift is taken against a base run from the same start


# RING SWEEP
# The ring with its loaded phase buffers, injection off, at both temperature ends.

def sweep_deck(setting, band, fine, temperature):
    text = loop.sweep_deck(setting, band, fine)
    ring = f'.include "{spice.ROOT}/netlists/ring_osc.sp"\n'
    if text.count(ring) != 1:
        raise spice.RunError("the ring sweep deck no longer includes ring_osc once")
    return text.replace(ring, f".temp {temperature:g}\n{ring}")


def sweep(setting):
    """Period fits at both temperature ends, their largest misfits, and the CPU seconds."""
    jobs, keys = [], []
    for temperature in ring_fit.TEMPERATURES:
        for band, fine in ring_fit.SWEEP_POINTS:
            folder = setting["dir"] / f"sweep_t{temperature:g}_b{band}_f{fine}"
            jobs.append((folder, "sweep", sweep_deck(setting, band, fine, temperature)))
            keys.append((temperature, band, fine))
    results = spice.run_all(jobs, WORKERS)
    fits, misfits = [], []
    for temperature in ring_fit.TEMPERATURES:
        frequencies = {(band, fine): loop.ring_frequency(raw)
                       for (at, band, fine), (_, raw, _) in zip(keys, results) if at == temperature}
        fit, misfit = ring_fit.fit_periods(frequencies)
        fits.append(fit)
        misfits.append(misfit)
    return fits, misfits, sum(cpu for *_, cpu in results)


# SINGLE INJECTIONS
# Pulse generator, bias, ring, buffers and detectors tuned near N times the reference, one
# transistor injection at a time from the settled ring, on the inject bench's decks. The runs
# are longer than that bench's, so that three ring periods follow every pulse at N = 14.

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


def start_at(bench, band):
    """The settled ring at a band chosen from the ring fit, as the inject bench's own tuning
    leaves it. The fit knows each band bit, so a band code that does not rise in capacitance
    still gets the band nearest the target."""
    data = bench.result(bench.runner.settle(band))
    bench.band = band
    edges = bench.edges(data)
    bench.frequency = inject.settled_frequency(edges, inject.SETTLE - inject.SETTLE_WINDOW, inject.SETTLE,
                                               SETTLED_TOLERANCE)
    bench.period = 1.0 / bench.frequency
    restart = inject.SETTLE - bench.period
    bench.start = inject.snapshot(data, restart)
    bench.folder.mkdir(parents=True, exist_ok=True)
    last = edges[edges <= inject.SETTLE][-1] - restart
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
