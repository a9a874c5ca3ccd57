import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "model"))
sys.path.insert(0, str(HERE))

import blocks  # noqa: E402
import ftl_linear  # noqa: E402
import injection_fit  # noqa: E402
import loop_model  # noqa: E402
import ring_fit  # noqa: E402
import spice  # noqa: E402

N_VALUES = (14, 16, 18)
RAMP_N = (14, 18)
F_REF = 250e6
# The lock time's tail comes from the noise of the tracking up to the lock flag, so lock_time is the worst
# over many seeded start phases at each N.
STARTS = 100              # start phases a value of N for the lock time, seeded
SEED = 7
LOCK_RUN = 6e-6
SETTLED_AFTER = 2e-6      # from the lock flag to the first tracking sample
TRACK_RECORD = 12e-6      # resolves 83 kHz, and the wander below that is extended as 1/f
TRACK_RECORD_M4 = 4e-6    # spreads and gains only; the wander is taken at M = 16
WANDER_REACH = 10
RAMP_START = 8e-6
RAMP_TIME = 100e-6
RAMP_TEMPERATURES = (-40.0, 125.0)
SKIP_PERIODS = (4, 16)
FTL_LATENCY = 3           # reference cycles from a decision to the fine code
WORKERS = int(os.environ.get("MODEL_WORKERS", min(2, len(os.sched_getaffinity(0)))))  # ngspice runs at a time
OSDI = spice.ROOT / "build" / "model" / "ilo_model.osdi"
COSIM = spice.ROOT / "build" / "cosim" / "beaclk_model_cosim.so"
COSIM_M4 = spice.ROOT / "build" / "cosim" / "model_m4" / "beaclk_model_cosim.so"   # SKIP resets to M = 4
TRIM_LOGIC = spice.ROOT / "rtl" / "strobe_trim.sv"
PACKAGE = spice.ROOT / "rtl" / "beaclk_pkg.sv"



def package_value(name):
    match = re.search(rf"{name}\s*=\s*\d+'d(\d+)", PACKAGE.read_text())
    if not match:
        raise spice.RunError(f"no {name} in {PACKAGE}")
    return int(match[1])


def tracking_step(band, skip):
    """Integrator step in LSB of a stepping gap decision in the tracking gear, as the integrator
    sets it from the logic's reset gain k: 2^(log2(M) + 1 - k), doubled in the heavy half of the
    bands."""
    if skip not in SKIP_PERIODS:
        raise spice.RunError(f"no tracking step for M = {skip}")
    shift = package_value("GAIN_RESET") - (3 if skip == 4 else 5) - (1 if band >= 16 else 0)
    return 2.0 ** -max(shift, 0)


def trim_track_step():
    """Trim codes a decision in the trim loop's last gear, from the logic."""
    match = re.search(r"default:\s*step = TRIM_ACC'\(1\) << \(TRIM_FRAC - (\d+)\);", TRIM_LOGIC.read_text())
    if not match:
        raise spice.RunError(f"no last-gear step in {TRIM_LOGIC}")
    return 2.0 ** -int(match[1])


# FIT AT THE CORNER

INJECTION_FIGURES = ("beta_early", "beta_late", "model_beta_early", "model_beta_late", "width_early", "width_late",
                     "neutral_ps", "balance_ps",
                     "trim_step_ps")


def shots_from_json(shots):
    """Injection measurements as fit.json holds them, with number keys again."""
    return {float(temperature): {(int(key) if key.isdigit() else key): value for key, value in end.items()}
            for temperature, end in shots.items()}


def injection_at(shots, temperature, ndiv):
    """The injection's figures and the trim step at a temperature and N, straight between the
    two temperature ends and between the two measured N. A missing or unusable measurement is
    refused."""
    ends = tuple(sorted(shots))
    if ends != ring_fit.TEMPERATURES:
        raise spice.RunError(f"injection measurements at {ends} C, not at {ring_fit.TEMPERATURES}")
    if not blocks.SHOT_N[0] <= ndiv <= blocks.SHOT_N[-1]:
        raise spice.RunError(f"N = {ndiv} lies outside the measured N {blocks.SHOT_N}")

    def number(end, key, where):
        value = where.get(key) if isinstance(where, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise spice.RunError(f"no usable {key} at {end:g} C: {value!r}")
        if key == "trim_step_ps" and value <= 0:
            raise spice.RunError(f"trim step of {value:.3f} ps at {end:g} C")
        return float(value)

    share_t = (temperature - ends[0]) / (ends[1] - ends[0])
    share_n = (ndiv - blocks.SHOT_N[0]) / (blocks.SHOT_N[-1] - blocks.SHOT_N[0])
    found = {}
    for key in INJECTION_FIGURES:
        at_end = [number(end, key, shots[end].get(low)) * (1 - share_n) + number(end, key, shots[end].get(high)) * share_n
                  for end in ends for low, high in [blocks.SHOT_N]]
        found[key] = at_end[0] + share_t * (at_end[1] - at_end[0])
    return found


def injection_parameters(shots, ndiv, extra_ps=0.0):
    """The ring model's injection and detector at each temperature end."""
    ends = {end: injection_at(shots, temperature, ndiv) for end, temperature in zip(("cold", "hot"), ring_fit.TEMPERATURES)}
    return injection_fit.model_injection(ends, package_value("TRIM_RESET"), extra_ps)


def fit(setting):
    blocks.WORKERS = WORKERS
    fits, misfits, cpu = blocks.sweep(setting)
    bands = {}
    for temperature, end in zip(ring_fit.TEMPERATURES, fits):
        bands[temperature] = {ndiv: min(range(32), key=lambda band: abs(ndiv * F_REF * ring_fit.period(end, band, 64) - 1))
                              for ndiv in blocks.SHOT_N}
    shots, used = blocks.injections(setting, bands, package_value("TRIM_RESET"))
    at_corner = ring_fit.at_temperature(fits, setting["temp"])
    points = {}
    for ndiv in N_VALUES:
        target = ndiv * F_REF

        # A ring that cannot reach the target still runs the loop, whose lock time then fails.
        try:
            band, code, slope = ring_fit.operating_code(at_corner, target)
        except ring_fit.FitError as error:
            print(f"model: N = {ndiv}: {error}", file=sys.stderr)
            band = code = slope = None
        points[ndiv] = {"f_out_hz": target, "band": band, "code": code,
                        "kvco_hz_per_lsb": None if slope is None else abs(slope)} | injection_at(shots, setting["temp"], ndiv)
    return {"fits": fits, "misfits": misfits, "shots": shots, "points": points, "cpu": cpu + used}


# MODEL RUNS

def run_cases(setting, found, cases, options):
    vdd = setting["vdd"]
    ring = ring_fit.model_parameters(found["fits"])
    jobs = []
    for case in cases:
        point = found["points"][case.ndiv]
        text = loop_model.deck(case, ring, vdd, OSDI, case.logic or options.cosim)
        folder = setting["dir"] / "loop" / case.name
        if case.noise is not None:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / loop_model.noise_file(case)).write_text(loop_model.noise_table(case.noise, loop_model.pulse_centre()))
        jobs.append((folder, case.name, text))
    results = spice.run_all([job + (90,) for job in jobs], WORKERS)
    samples = [loop_model.cycles(raw, vdd, case.stop) for case, (_, raw, _) in zip(cases, results)]
    return samples, sum(cpu for *_, cpu in results)


def with_noise(cases, sources):
    """Each case with its own seeded noise: the ring's phase between injections less the move of
    the injection instant, from the jitter estimate's sources at its N."""
    for index, case in enumerate(cases):
        ring, injection = sources[case.ndiv]
        count = int(math.ceil(case.stop / loop_model.PERIOD)) + 2
        seed = 2 * (SEED + index)
        own = loop_model.shaped_noise(ring, count, seed)
        moved = np.diff(loop_model.shaped_noise(injection, count + 1, seed + 1))
        case.noise = own - moved
    return cases


def corner_cases(setting, found, options):
    corner = [(0.0, setting["temp"])]
    phases = loop_model.start_phases(options.starts, SEED)
    cases = []
    for ndiv in options.ndiv:
        common = {"modulator_clock": options.modulator_clock,
                  "injection": injection_parameters(found["shots"], ndiv, options.detector_offset_ps)}
        for k, phase in enumerate(phases):
            stop = LOCK_RUN + SETTLED_AFTER + TRACK_RECORD if k == 0 else LOCK_RUN
            cases.append(loop_model.Case(f"lock_n{ndiv}_s{k}", ndiv, stop, phase, corner, **common))

        # M = 4 in lock needs the SKIP register at M = 4, which the model's wrapper does not write,
        # so the second start runs on a copy of the logic whose SKIP resets there, and runs on.
        # Up to lock the two are the same logic.
        if options.track_m4 and len(phases) > 1:
            cases[-len(phases) + 1].stop = LOCK_RUN + SETTLED_AFTER + TRACK_RECORD_M4
            cases[-len(phases) + 1].logic = options.cosim_m4
    if options.ramp:
        for ndiv in [n for n in RAMP_N if n in options.ndiv]:
            common = {"modulator_clock": options.modulator_clock,
                      "injection": injection_parameters(found["shots"], ndiv, options.detector_offset_ps)}
            for name, (start, end) in (("up", RAMP_TEMPERATURES), ("down", RAMP_TEMPERATURES[::-1])):
                ramp = [(0.0, start), (RAMP_START, start), (RAMP_START + RAMP_TIME, end)]
                cases.append(loop_model.Case(f"ramp_{name}_n{ndiv}", ndiv, RAMP_START + RAMP_TIME + 1e-6,
                                             phases[0], ramp, **common))
    return cases


def trim_residual(run, settled, case, omega):
    """Mean time (s) by which the detector's balance at the trim's code leads the ring's phase at
    the injection, over the settled cycles whose injection and the one before it were not skipped."""
    ordinary = settled & run["inj_en"] & np.concatenate([[False], run["inj_en"][:-1]])
    if not ordinary.any():
        raise spice.RunError(f"{case.name} has no settled cycle between two injections")
    balance = loop_model.detector_lead(case.injection, case.temperature[-1][1], run["trim"][ordinary])
    return float(np.mean(balance - ftl_linear.wrapped(run["phase"][ordinary]) / omega))


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def search_residual(run, ring, ndiv):
    """Free-running frequency error (%) of the ring at the codes that the searches leave, where
    injection starts, from the ring's fit at the run's temperature. Negative is slow."""
    first = np.flatnonzero(run["inj_en"])
    if not first.size:
        raise spice.RunError("the run never starts injection")
    band, fine = int(run["band"][first[0]]), int(run["fine"][first[0]])
    return (1.0 / (ring_fit.period(ring, band, fine) * ndiv * F_REF) - 1) * 100


def decision_kinds(run, settled):
    """Masks of the settled gap decisions (the injection after a skipped one), of the ordinary
    decisions (an injection after an injection), and the skip period M seen in them."""
    injected = run["inj_en"]
    before = np.concatenate([[True], injected[:-1]])
    gap = settled & injected & ~before
    ordinary = settled & injected & before
    skipped = np.flatnonzero(settled & ~injected)
    if skipped.size < 3 or not gap.any() or not ordinary.any():
        raise spice.RunError("the settled run holds too few skipped injections to read the tracking loop")
    period = int(np.median(np.diff(skipped)))
    return gap, ordinary, period


def tracking_figures(case, run, point, settled):
    """Linearised tracking loop from the settled run at its own skip period: the phase spread that
    the gap decisions and the ordinary decisions see against the strobe's balance, the detector
    gains from them, and the unity-gain frequency and margin on both sides of the injection."""
    omega = 2 * math.pi * point["f_out_hz"]
    temperature = case.temperature[-1][1]
    gap, ordinary, period = decision_kinds(run, settled)
    reading = ftl_linear.wrapped(run["phase"]) - omega * loop_model.detector_lead(case.injection, temperature, run["trim"])
    spread_gap = float(np.std(reading[gap]))
    spread_ordinary = float(np.std(reading[ordinary]))
    code = loop_model.detector_lead(case.injection, temperature, 0) - loop_model.detector_lead(case.injection,
                                                                                               temperature, 1)
    betas = (point["model_beta_early"], point["model_beta_late"])
    step = tracking_step(point["band"], period)
    loop = ftl_linear.gap_tracking(spread_gap, spread_ordinary, step, point["kvco_hz_per_lsb"], betas, period,
                                   trim_track_step() * code * omega)
    found = {"skip_period": period, "spread_gap_ps": spread_gap / omega * 1e12,
             "spread_ordinary_ps": spread_ordinary / omega * 1e12,
             "phase_mean_ps": float(np.mean(ftl_linear.wrapped(run["phase"][ordinary]))) / omega * 1e12,
             "ftl_bandwidth_mhz": loop["bandwidth_hz"] / 1e6, "ftl_phase_margin_deg": loop["margin_deg"]}
    inputs = {"gap_gain": loop["gap_gain"], "ordinary_gain": loop["ordinary_gain"], "step_lsb": step,
              "hz_per_lsb": point["kvco_hz_per_lsb"], "betas": betas, "trim_gain": loop["trim_gain"]}

    # A standing phase error is held by a standing frequency error, which the injection removes
    # once a cycle: a sawtooth whose fundamental gives the spur.
    mean = found["phase_mean_ps"] * 1e-12 * omega
    side = betas[0] if mean > 0 else betas[1]
    found["static_spur_dbc"] = 20 * math.log10(max(side * abs(mean), 1e-12) / (2 * math.pi))
    return found, period, inputs


def loop_figures(found, cases, samples, options):
    figures, wander, loops = {}, {}, {}
    times, parts, misses, bandwidths, margins, cycles, residuals = [], [], 0, [], [], [], []
    for case, run in zip(cases, samples):
        if case.name.startswith("lock"):
            found_time = loop_model.lock_time(run)
            if found_time is None:
                misses += 1
                print(f"model: {case.name} never locked in {case.stop * 1e6:g} us", file=sys.stderr)
                found_time = case.stop - loop_model.RESET_RELEASE
            times.append((case.ndiv, found_time))
            searched, skipped, locked = loop_model.stages(run)
            if searched is not None and skipped is not None and locked is not None:
                parts.append((case.ndiv, searched, skipped - searched, locked - skipped))
                cycles.append(round((locked - searched) / loop_model.PERIOD))
            else:
                print(f"model: {case.name} did not reach every stage of lock", file=sys.stderr)
            point = found["points"][case.ndiv]
            if searched is not None and "fits" in found:
                ring = ring_fit.at_temperature(found["fits"], case.temperature[0][1])
                residuals.append((case.ndiv, search_residual(run, ring, case.ndiv)))
            if case.stop > LOCK_RUN and found_time < LOCK_RUN and point["kvco_hz_per_lsb"]:
                settled = run["time"] >= loop_model.RESET_RELEASE + found_time + SETTLED_AFTER
                omega = 2 * math.pi * point["f_out_hz"]
                tracked, period, inputs = tracking_figures(case, run, point, settled)
                tag = f"n{case.ndiv}_m{period}"
                loops.setdefault(case.ndiv, {})[period] = inputs
                figures[f"trim_code_{tag}"] = float(np.mean(run["trim"][settled]))
                figures[f"trim_residual_ps_{tag}"] = trim_residual(run, settled, case, omega) * 1e12
                for name, value in tracked.items():
                    figures[f"{name}_{tag}"] = value
                bandwidths.append(tracked["ftl_bandwidth_mhz"])
                margins.append(tracked["ftl_phase_margin_deg"])
                if period == 16:
                    clean = ftl_linear.wrapped(run["clean"][settled])
                    weaker = min(point["model_beta_early"], point["model_beta_late"])
                    wander[case.ndiv] = edge_wander(clean, weaker, case.ndiv) / omega * 1e12
                    figures[f"wander_ps_n{case.ndiv}"] = wander[case.ndiv]
                    figures[f"wander_injection_ps_n{case.ndiv}"] = (
                        ftl_linear.integrated_rms(clean, reach=WANDER_REACH) / omega * 1e12)
    for ndiv in sorted({n for n, _ in times}):
        figures[f"lock_time_us_n{ndiv}"] = max(t for n, t in times if n == ndiv) * 1e6
    figures["lock_time_us"] = max(t for _, t in times) * 1e6
    trims = [value for name, value in figures.items() if name.startswith("trim_residual_ps_n")]
    if trims:
        figures["trim_residual_ps"] = worst(trims)

    # Where the time goes: searches, tracking up to the first skipped injection, and
    # calibration up to the lock flag, each the worst of its N
    for ndiv in sorted({n for n, *_ in parts}):
        for index, name in enumerate(("search", "track", "calibrate")):
            figures[f"{name}_us_n{ndiv}"] = max(part[index + 1] for part in parts if part[0] == ndiv) * 1e6
    if cycles:
        figures["lock_cycles_min"] = min(cycles)
        figures["lock_cycles_median"] = float(np.median(cycles))
        figures["lock_cycles_max"] = max(cycles)
    if residuals:
        figures["search_residual_pct"] = worst([value for _, value in residuals])
        figures["search_residual_slow_pct"] = min(value for _, value in residuals)
        for ndiv in sorted({n for n, _ in residuals}):
            figures[f"search_residual_slow_pct_n{ndiv}"] = min(value for n, value in residuals if n == ndiv)
    figures["lock_misses"] = misses
    figures["lock_runs"] = len(times)
    wanted = len(N_VALUES) * (len(SKIP_PERIODS) if getattr(options, "track_m4", False) else 1)
    if len(bandwidths) == wanted:
        figures["ftl_bandwidth_mhz"] = max(bandwidths)
        figures["ftl_phase_margin_deg"] = min(margins)
    else:
        print(f"model: the tracking loop was linearised in {len(bandwidths)} of {wanted} long runs, since a long run "
              "did not lock", file=sys.stderr)

    if options.ramp:
        losses = 0
        for case, run in zip(cases, samples):
            if case.name.startswith("ramp"):
                lost = loop_model.lock_losses(run, RAMP_START, RAMP_START + RAMP_TIME)
                figures[f"ramp_losses_{case.name[5:]}"] = lost
                losses += lost
        figures["ramp_lock_losses"] = losses
    return figures, wander, loops


# JITTER

def edge_wander(before, beta, ndiv):
    """rms (rad) in the band of the noiseless ring's phase at the output edges, averaged over the
    edges of a cycle, from its phase just before each injection. The weaker side's beta leaves
    the most of a slow error at every edge, so it gives a bound."""
    import jitter
    rows, weights = jitter.edge_phases(before, beta, ndiv)
    return math.sqrt(sum(weight * ftl_linear.integrated_rms(row, reach=WANDER_REACH) ** 2
                         for row, weight in zip(rows, weights)))


def jitter_estimate(setting, found):
    """The jitter module's estimate at the corner, from the fitted operating points."""
    import jitter
    jitter.WORKERS = WORKERS
    fit = {ndiv: {key: point[key] for key in ("f_out_hz", "band", "code", "kvco_hz_per_lsb", "beta_early", "beta_late",
                                                "model_beta_early", "model_beta_late", "neutral_ps")}
           for ndiv, point in found["points"].items()}
    try:
        return jitter.estimate(setting, setting["dir"] / "jitter", fit)
    except jitter.JitterError as error:
        raise spice.RunError(f"jitter estimate: {error}") from None


def noise_sources(result):
    import jitter
    return {ndiv: jitter.model_sources(result, ndiv) for ndiv in N_VALUES}


def decision_term(result, loops, f_out):
    """Jitter (s) that the detector's and the strobe's own noise leaves on the ring through the
    tracking loop, worst of both sides of the injection and both skip periods. The FTL steps on
    the difference of a gap decision and the ordinary one before it, so the noise of both reaches
    it. The loop drives the ring's drift a period against that noise and holds it over the M
    cycles to the next gap decision, and the output edges carry the drift as the injection
    leaves it."""
    import jitter
    frequency = result["frequency_hz"]
    ndiv = int(round(f_out / F_REF))
    worst = 0.0
    for skip, loop in loops.items():
        # The decisions come once every M cycles and the code holds in between, so the loop's
        # images at multiples of f_ref / M are held and not repeated. Without the hold the
        # integral to half the reference counts the decisions' white noise M times.
        timing = 2 * jitter.decision_timing(result, frequency, skip) * jitter.held(frequency, skip)
        for beta in loop["betas"]:
            passed = ftl_linear.closed_loop(frequency, loop["gap_gain"], loop["ordinary_gain"], loop["step_lsb"],
                                            loop["hz_per_lsb"], beta, skip, loop["trim_gain"])
            density = timing * passed ** 2 * jitter.drift_at_edges(frequency, beta, ndiv)
            worst = max(worst, float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency))))
    return math.sqrt(worst)


def skip_term(result, loops, ndiv):
    """Jitter (s) of the skipped injections at N: the ring's own phase gain over the free periods,
    worst of both skip periods. The FTL takes out the ring's frequency wander below its bandwidth
    from the gap decisions, so only what it leaves counts; above half the gap decisions' rate it
    leaves everything."""
    import jitter
    entry = result["by_n"][ndiv]
    worst = 0.0
    for skip, loop in loops.items():
        def kept(frequency, loop=loop, skip=skip):
            found = np.ones_like(frequency)
            low = frequency < 0.5 * F_REF / skip
            left = [np.abs(1 / (1 + ftl_linear.gap_response(frequency[low], loop["gap_gain"], loop["ordinary_gain"],
                                                            loop["step_lsb"], loop["hz_per_lsb"], beta, skip,
                                                            loop["trim_gain"]))) ** 2 for beta in loop["betas"]]
            found[low] = np.maximum.reduce(left)
            return found

        excess = jitter.skip_excess(jitter.increment_variance(entry["gained"], kept=kept), entry["beta"], skip)
        worst = max(worst, excess)
    return math.sqrt(worst) / (2 * math.pi * ndiv * F_REF)


def jitter_figures(result, wander, loops):
    """Random-jitter estimate: the block terms of the jitter budget, the decisions' noise through
    the tracking loop and the model's wander, in root-sum-square."""
    figures, totals = {}, []
    for ndiv in N_VALUES:
        terms = {name: float(value) for name, value in result["by_n"][ndiv]["jitter_ps"].items()
                 if name not in ("sum", "subtotal", "skip")}
        if ndiv not in wander or ndiv not in loops:
            print(f"model: no wander or loop at N = {ndiv}, so the jitter total is not given", file=sys.stderr)
            continue
        terms["wander"] = wander[ndiv]
        terms["skip"] = skip_term(result, loops[ndiv], ndiv) * 1e12
        terms["detector_strobe"] = decision_term(result, loops[ndiv], ndiv * F_REF) * 1e12
        for name, value in terms.items():
            figures[f"jitter_{name}_ps_n{ndiv}"] = value
        totals.append(math.sqrt(sum(value ** 2 for value in terms.values())))
    if len(totals) == len(N_VALUES):
        figures["jitter_ps"] = max(totals)
    return figures


# MAIN

def arguments(argv):
    parser = argparse.ArgumentParser(description="behavioural loop model bench")
    parser.add_argument("--fit", type=Path, help="reuse the fit that an earlier run wrote (fit.json)")
    parser.add_argument("--cosim", type=Path, default=COSIM, help="logic library for d_cosim")
    parser.add_argument("--cosim-m4", type=Path, default=COSIM_M4, help="logic library whose SKIP resets to M = 4")
    parser.add_argument("--no-m4", dest="track_m4", action="store_false", help="leave out the runs at M = 4 in lock")
    parser.add_argument("--modulator-clock", choices=("clk_mod", "clk_ref"), default="clk_mod")
    parser.add_argument("--detector-offset-ps", type=float, default=0.0,
                        help="added to the corner's strobe balance, positive calls a late ring early")
    parser.add_argument("--no-ramp", dest="ramp", action="store_false", help="leave out the temperature ramps")
    parser.add_argument("--no-jitter", dest="jitter", action="store_false",
                        help="leave out the block jitter terms, and with them the noise of the model runs")
    parser.add_argument("--no-noise", dest="noise", action="store_false", help="model runs without noise")
    parser.add_argument("--starts", type=int, default=STARTS, help="start phases a value of N")
    parser.add_argument("--ndiv", type=int, nargs="+", default=list(N_VALUES), choices=N_VALUES)
    return parser.parse_args(argv)


def run(setting, options):
    for path in (OSDI, options.cosim) + ((options.cosim_m4,) if options.track_m4 else ()):
        if not Path(path).is_file():
            raise spice.RunError(f"{path} is missing: run make first")

    if options.fit:
        found = json.loads(options.fit.read_text())
        found["points"] = {int(ndiv): point for ndiv, point in found["points"].items()}
        found["shots"] = shots_from_json(found["shots"])
        found["cpu"] = 0.0
    else:
        found = fit(setting)
        (setting["dir"] / "fit.json").write_text(json.dumps(found, indent=1))

    figures = {"fit_misfit_pct": max(found["misfits"]) * 100}
    for ndiv, point in found["points"].items():
        if point["band"] is not None:
            figures[f"band_n{ndiv}"] = point["band"]
            figures[f"fine_code_n{ndiv}"] = point["code"]
            figures[f"fine_lsb_pct_n{ndiv}"] = point["kvco_hz_per_lsb"] / point["f_out_hz"] * 100
        for key in INJECTION_FIGURES:
            figures[f"{key}_n{ndiv}"] = point[key]
    for temperature, end in found["shots"].items():
        tag = f"t{temperature:g}".replace("-", "m")
        figures[f"strobe_step_ps_{tag}"] = end["strobe_step_ps"]
        for ndiv in blocks.SHOT_N:
            for key in ("beta_early", "beta_late", "neutral_ps", "balance_ps", "trim_step_ps", "input_slope"):
                figures[f"{key}_n{ndiv}_{tag}"] = end[ndiv][key]
    # The late side must hold the worst slow residual, the first gear's overshoot of (latency + 2)
    # steps of 1/4 LSB and 0.1 %.
    point = found["points"][18]
    figures["lock_range_late_pct_n18"] = blocks.inject.lock_range_pct(point["beta_late"], 18 * F_REF)
    if point["kvco_hz_per_lsb"]:
        overshoot = (FTL_LATENCY + 2) * 0.25 * point["kvco_hz_per_lsb"] / point["f_out_hz"] * 100
        figures["lock_range_overshoot_pct_n18"] = overshoot
    figures["fit_cpu_s"] = found["cpu"]

    # The jitter estimate runs first, since its sources size the noise of the model runs.
    estimate, used = None, 0.0
    if options.jitter:
        estimate = jitter_estimate(setting, found)
        used = float(estimate["cpu_s"])
    figures["jitter_cpu_s"] = used

    cases = corner_cases(setting, found, options)
    if estimate is not None and options.noise:
        cases = with_noise(cases, noise_sources(estimate))
    samples, cpu = run_cases(setting, found, cases, options)
    loop, wander, loops = loop_figures(found, cases, samples, options)
    figures |= loop
    figures["loop_cpu_s"] = cpu
    if estimate is not None:
        figures |= jitter_figures(estimate, wander, loops)
    figures["model_cpu_s"] = found["cpu"] + cpu + used
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        run(spice.corner(), arguments(sys.argv[1:]))
    except (spice.RunError, blocks.inject.BenchError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
