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
import loop_model  # noqa: E402
import ring_fit  # noqa: E402
import spice  # noqa: E402

N_VALUES = (14, 16, 18)
RAMP_N = (14, 18)
F_REF = 250e6
STARTS = 4                # start phases a value of N for the lock time, seeded
SEED = 7
LOCK_RUN = 6e-6
SETTLED_AFTER = 2e-6      # from the lock flag to the first tracking sample
TRACK_RECORD = 12e-6      # resolves 83 kHz, and the wander below that is extended as 1/f
WANDER_REACH = 10
RAMP_START = 8e-6
RAMP_TIME = 100e-6
RAMP_TEMPERATURES = (-40.0, 125.0)
WORKERS = int(os.environ.get("MODEL_WORKERS", "2"))   # ngspice runs at a time, fewer on a shared machine
OSDI = spice.ROOT / "build" / "model" / "ilo_model.osdi"
COSIM = spice.ROOT / "build" / "cosim" / "beaclk_model_cosim.so"
PACKAGE = spice.ROOT / "rtl" / "beaclk_pkg.sv"

# STROBE BALANCE
# Inject bench on transistors: the detector's balance at the mid trim code against the injection's
# neutral point, at N = 14 and 18 (ps, positive calls a late ring early), and its mean move per code
# between the mid code and the code found, so that the model's trim lands on the bench's code. tt is
# at 25 C and ff at -40 C. ss has no figure on the present strobe, and tt at 125 C stands in for it.
TRIM_MID = 32
STROBE_BALANCE = {"tt": ((17.67, 16.74), 0.77), "ss": ((14.66, 14.89), 0.72), "ff": ((13.77, 13.27), 0.71)}


def tracking_step(band):
    """Integrator step of the tracking gear in LSB, 2^-k with the logic's reset gain, doubled in
    the heavy half of the bands as the integrator does."""
    match = re.search(r"GAIN_RESET\s*=\s*\d+'d(\d+)", PACKAGE.read_text())
    if not match:
        raise spice.RunError(f"no GAIN_RESET in {PACKAGE}")
    shift = int(match[1])
    if band >= 16 and shift > 0:
        shift -= 1
    return 2.0 ** -shift


# FIT AT THE CORNER

def fit(setting):
    blocks.WORKERS = WORKERS
    fits, misfits, cpu = blocks.sweep(setting)
    at_corner = ring_fit.at_temperature(fits, setting["temp"])
    nearest = {ndiv: min(range(32), key=lambda band: abs(ndiv * F_REF * ring_fit.period(at_corner, band, 64) - 1))
               for ndiv in N_VALUES}
    shots, used = blocks.injections(setting, nearest)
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
                        "kvco_hz_per_lsb": None if slope is None else abs(slope)} | shots[ndiv]
    return {"fits": fits, "misfits": misfits, "points": points, "cpu": cpu + used}


# MODEL RUNS

def run_cases(setting, found, cases, options):
    vdd = setting["vdd"]
    ring = ring_fit.model_parameters(found["fits"])
    jobs = []
    for case in cases:
        point = found["points"][case.ndiv]
        text = loop_model.deck(case, ring, point["model_beta_early"], point["model_beta_late"], vdd, OSDI,
                               options.cosim)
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


def strobe(corner, ndiv, extra_ps=0.0):
    """Detector offset and trim step of the model at a corner and N, in seconds. The model's
    offset is the ring's lead at the balance, so it is the measured balance with its sign
    turned, and the balance is taken as linear in N."""
    if corner not in STROBE_BALANCE:
        raise spice.RunError(f"no strobe balance for corner {corner}")
    (low, high), step = STROBE_BALANCE[corner]
    balance = low + (high - low) * (ndiv - N_VALUES[0]) / (N_VALUES[-1] - N_VALUES[0])
    return {"detector_offset": -(balance + extra_ps) * 1e-12, "trim_step": step * 1e-12}


def corner_cases(setting, options):
    corner = [(0.0, setting["temp"])]
    phases = loop_model.start_phases(options.starts, SEED)
    cases = []
    for ndiv in options.ndiv:
        common = {"modulator_clock": options.modulator_clock} | strobe(setting["corner"], ndiv,
                                                                       options.detector_offset_ps)
        for k, phase in enumerate(phases):
            stop = LOCK_RUN + SETTLED_AFTER + TRACK_RECORD if k == 0 else LOCK_RUN
            cases.append(loop_model.Case(f"lock_n{ndiv}_s{k}", ndiv, stop, phase, corner, **common))
    if options.ramp:
        for ndiv in [n for n in RAMP_N if n in options.ndiv]:
            common = {"modulator_clock": options.modulator_clock} | strobe(setting["corner"], ndiv,
                                                                           options.detector_offset_ps)
            for name, (start, end) in (("up", RAMP_TEMPERATURES), ("down", RAMP_TEMPERATURES[::-1])):
                ramp = [(0.0, start), (RAMP_START, start), (RAMP_START + RAMP_TIME, end)]
                cases.append(loop_model.Case(f"ramp_{name}_n{ndiv}", ndiv, RAMP_START + RAMP_TIME + 1e-6,
                                             phases[0], ramp, **common))
    return cases


def loop_figures(found, cases, samples, options):
    figures, wander = {}, {}
    times, parts, misses, bandwidths, margins = [], [], 0, [], []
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
            else:
                print(f"model: {case.name} did not reach every stage of lock", file=sys.stderr)
            point = found["points"][case.ndiv]
            if case.stop > LOCK_RUN and found_time < LOCK_RUN and point["kvco_hz_per_lsb"]:
                settled = run["time"] >= loop_model.RESET_RELEASE + found_time + SETTLED_AFTER
                figures[f"trim_code_n{case.ndiv}"] = int(run["trim"][-1])
                figures[f"trim_residual_ps_n{case.ndiv}"] = (case.detector_offset - (run["trim"][-1] - TRIM_MID)
                                                             * case.trim_step) * 1e12
                phase = run["phase"][settled]
                loop = ftl_linear.tracking(phase, tracking_step(point["band"]), point["kvco_hz_per_lsb"],
                                           (point["model_beta_early"], point["model_beta_late"]))
                omega = 2 * math.pi * point["f_out_hz"]
                clean = run["clean"][settled]
                wander[case.ndiv] = (ftl_linear.integrated_rms(ftl_linear.wrapped(clean), reach=WANDER_REACH)
                                     / omega * 1e12)
                figures[f"spread_ps_n{case.ndiv}"] = loop["spread_rad"] / omega * 1e12
                figures[f"ftl_bandwidth_mhz_n{case.ndiv}"] = loop["bandwidth_hz"] / 1e6
                figures[f"ftl_phase_margin_deg_n{case.ndiv}"] = loop["margin_deg"]
                figures[f"wander_ps_n{case.ndiv}"] = wander[case.ndiv]
                mean = float(np.mean(ftl_linear.wrapped(phase)))
                figures[f"phase_mean_ps_n{case.ndiv}"] = mean / omega * 1e12

                # A standing phase error is held by a standing frequency error, which the
                # injection removes once a cycle: a sawtooth whose fundamental gives the spur.
                side = point["model_beta_early"] if mean > 0 else point["model_beta_late"]
                figures[f"static_spur_dbc_n{case.ndiv}"] = 20 * math.log10(max(side * abs(mean), 1e-12) / (2 * math.pi))
                bandwidths.append(loop["bandwidth_hz"] / 1e6)
                margins.append(loop["margin_deg"])
    for ndiv in sorted({n for n, _ in times}):
        figures[f"lock_time_us_n{ndiv}"] = max(t for n, t in times if n == ndiv) * 1e6
    figures["lock_time_us"] = max(t for _, t in times) * 1e6

    # Where the time goes: searches, tracking up to the first skipped injection, and
    # calibration up to the lock flag, each the worst of its N
    for ndiv in sorted({n for n, *_ in parts}):
        for index, name in enumerate(("search", "track", "calibrate")):
            figures[f"{name}_us_n{ndiv}"] = max(part[index + 1] for part in parts if part[0] == ndiv) * 1e6
    figures["lock_misses"] = misses
    figures["lock_runs"] = len(times)
    if len(bandwidths) == len(N_VALUES):
        figures["ftl_bandwidth_mhz"] = max(bandwidths)
        figures["ftl_phase_margin_deg"] = min(margins)
    elif len(bandwidths) < len(options.ndiv):
        print("model: the tracking loop was not linearised at every N, since a long run did not lock",
              file=sys.stderr)

    if options.ramp:
        losses = 0
        for case, run in zip(cases, samples):
            if case.name.startswith("ramp"):
                lost = loop_model.lock_losses(run, RAMP_START, RAMP_START + RAMP_TIME)
                figures[f"ramp_losses_{case.name[5:]}"] = lost
                losses += lost
        figures["ramp_lock_losses"] = losses
    return figures, wander


# JITTER

def jitter_estimate(setting, found):
    """The jitter module's estimate at the corner, from the fitted operating points."""
    import jitter
    jitter.WORKERS = WORKERS
    fit = {ndiv: {key: point[key] for key in ("f_out_hz", "band", "code", "kvco_hz_per_lsb", "beta_early",
                                                "beta_late", "neutral_ps")} for ndiv, point in found["points"].items()}
    try:
        return jitter.estimate(setting, setting["dir"] / "jitter", fit)
    except jitter.JitterError as error:
        raise spice.RunError(f"jitter estimate: {error}") from None


def noise_sources(result):
    import jitter
    return {ndiv: jitter.model_sources(result, ndiv) for ndiv in N_VALUES}


def jitter_figures(result, wander):
    """Random-jitter estimate: the block terms of the jitter budget and the model's wander,
    in root-sum-square."""
    figures, totals = {}, []
    for ndiv in N_VALUES:
        terms = {name: float(value) for name, value in result["by_n"][ndiv]["jitter_ps"].items()
                 if name not in ("sum", "subtotal")}
        if ndiv not in wander:
            print(f"model: no wander term at N = {ndiv}, so the jitter total is not given", file=sys.stderr)
            continue
        terms["wander"] = wander[ndiv]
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
    for path in (OSDI, options.cosim):
        if not Path(path).is_file():
            raise spice.RunError(f"{path} is missing: run make first")

    if options.fit:
        found = json.loads(options.fit.read_text())
        found["points"] = {int(ndiv): point for ndiv, point in found["points"].items()}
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
        for key in ("beta_early", "beta_late", "neutral_ps", "model_beta_early", "model_beta_late"):
            figures[f"{key}_n{ndiv}"] = point[key]
    figures["fit_cpu_s"] = found["cpu"]

    # The jitter estimate runs first, since its sources size the noise of the model runs.
    estimate, used = None, 0.0
    if options.jitter:
        estimate = jitter_estimate(setting, found)
        used = float(estimate["cpu_s"])
    figures["jitter_cpu_s"] = used

    cases = corner_cases(setting, options)
    if estimate is not None and options.noise:
        cases = with_noise(cases, noise_sources(estimate))
    samples, cpu = run_cases(setting, found, cases, options)
    loop, wander = loop_figures(found, cases, samples, options)
    figures |= loop
    figures["loop_cpu_s"] = cpu
    if estimate is not None:
        figures |= jitter_figures(estimate, wander)
    figures["model_cpu_s"] = found["cpu"] + cpu + used
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        run(spice.corner(), arguments(sys.argv[1:]))
    except (spice.RunError, blocks.inject.BenchError, ValueError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
