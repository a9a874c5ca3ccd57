import csv
import math
import os
import resource
import sys
from pathlib import Path
from time import monotonic

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "model"))

import core  # noqa: E402
import injection_fit  # noqa: E402
import loop_model  # noqa: E402
import measure  # noqa: E402
import ring_fit  # noqa: E402
import spice  # noqa: E402

N = core.N
F_REF = core.F_REF
F_OUT = core.F_OUT
DECKS = HERE / "agree"
OSDI = spice.ROOT / "build" / "model" / "ilo_model.osdi"
COSIM = spice.ROOT / "build" / "cosim" / "beaclk_cosim.so"
WORKERS = 4  # ngspice runs at a time
LOCKED_GEAR = 3  # both loops in their tracking gears, as in a lock
TRACKS = "agree_tracks.csv"

# STEP
# Edge 0 injects with the presets held and edge 1 is the skip pattern's first skipped edge, so edge 2
# is the last injection before the step and cycle 2 holds the phase that the step starts from.
STEP_UI = 0.1
STEP_EDGE = 3
TRACK_CYCLES = 16
FIRST_CROSSING = 2e-9  # the first pulse follows about seven ring crossings, which time its error
FIRST_SETTLED = 0.3e-9  # past the codes' move from the start state to the presets
WINDOW_START = 0.25  # share of a reference period after its edge, past the pulse and its settling
WINDOW_END = 250e-12  # before the next edge, and before the model's kick
KICK = (160e-12, 60e-12)  # the model's kick, before the centre of the first moved pulse
KICK_EDGE = 10e-12
MODEL_STEP = "10p"
WHOLE_GUARD_S = 240  # wall-clock seconds a simulated reference cycle, about three times the CPU in CI

# SHOTS
# Single transistor injections on the fit core at the operating code, placed about the expected
# neutral point, then at exactly 0.1 UI either side of the neutral point that they give, and then
# between the two shots where the detector's decision flips.
SHOT_OFFSETS = (-0.09, -0.03, 0.03, 0.09)  # UI about the expected neutral point, as ring errors
WIDEN_UI = 0.06
FLIP_SPLITS = 2  # shots a round between the two that bracket the flip, two rounds for a bracket under 2 ps
FLIP_ROUNDS = 2
FLIP_REACH_UI = 0.2
TRIM_SPAN = 8  # codes either side of the reset code for the strobe's step
DECIDED = 0.6e-9  # after the strobe, where the detectors' outputs are read
STROBE_AFTER = 0.3e-9
SLOPE_REACH_UI = 0.1


class AgreeError(ValueError):
    pass


# MEASURES

def phase_track(edges, grid, n, start=WINDOW_START, tail=WINDOW_END):
    """Output phase in UI in each reference cycle of `grid`, positive late: the mean offset of the
    ring crossings between start (a share of the period) after the cycle's edge and tail before the
    next edge, from the grid of n crossings a period. Offsets are wrapped about the cycle before,
    so that a phase near half a UI does not jump."""
    edges = np.asarray(edges, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0) or not np.all(np.isfinite(grid)):
        raise AgreeError("the reference grid must hold two or more increasing times")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise AgreeError("ring crossings must be increasing finite times")
    if int(n) != n or n < 1:
        raise AgreeError(f"n must be a positive whole number, not {n}")
    track, centre = [], None
    for first, last in zip(grid[:-1], grid[1:]):
        period = last - first
        inside = edges[(edges >= first + start * period) & (edges <= last - tail)]
        if inside.size < 2:
            raise AgreeError(f"{inside.size} ring crossings in the cycle from {first * 1e9:.3f} ns")
        offsets = (inside - first) * n / period
        if centre is None:
            centre = np.angle(np.exp(2j * np.pi * offsets).mean()) / (2 * np.pi)
        centre = float(np.mean(centre + (offsets - centre + 0.5) % 1.0 - 0.5))
        track.append(centre)
    return np.array(track)


def model_track(time, phase, grid, frame, start=WINDOW_START, tail=WINDOW_END):
    """Output phase in UI of the loop model in each reference cycle of `grid`, positive late: the
    time mean of its phase (rad, positive ahead of the pulses) over the same window as phase_track,
    plus `frame`, each cycle's move of the model's pulses against the grid in UI."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    grid = np.asarray(grid, dtype=float)
    frame = np.asarray(frame, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape or time.size < 3 or np.any(np.diff(time) < 0):
        raise AgreeError("the model's time and phase must be matching samples in time order")
    if not np.all(np.isfinite(phase)):
        raise AgreeError("the model's phase holds NaN or infinite samples")
    if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0) or frame.shape != (grid.size - 1,):
        raise AgreeError("the grid must be increasing times and the frame one value a cycle")
    track = []
    for first, last, moved in zip(grid[:-1], grid[1:], frame):
        low, high = first + start * (last - first), last - tail
        inside = (time >= low) & (time <= high)
        margin = 0.1 * (high - low)
        if inside.sum() < 3 or time[inside][0] > low + margin or time[inside][-1] < high - margin:
            raise AgreeError(f"the model's samples do not cover the cycle from {first * 1e9:.3f} ns")
        mean = np.trapezoid(phase[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        track.append(-mean / (2 * math.pi) + moved)
    return np.array(track)


def response(track, before):
    """A track against its value in cycle `before`, the last cycle before the step."""
    track = np.asarray(track, dtype=float)
    if track.ndim != 1 or not 0 <= before < track.size or not np.all(np.isfinite(track)):
        raise AgreeError(f"no cycle {before} in a track of {track.size}")
    return track - track[before]


def step_error_pct(model, transistor, step_ui):
    """Largest difference between the two responses, as a share of the step, and its cycle."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape or model.size == 0:
        raise AgreeError(f"tracks of {model.size} and {transistor.size} cycles")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise AgreeError("a track holds NaN or infinite values")
    if not math.isfinite(step_ui) or step_ui == 0:
        raise AgreeError(f"a step of {step_ui} UI")
    difference = np.abs(model - transistor)
    worst = int(np.argmax(difference))
    return float(difference[worst] / abs(step_ui) * 100), worst


def lead_at_pulse(edges, pulse, start):
    """Error in UI of a free-running ring at a pulse (positive early), from the grid of its
    crossings between start and half a period before the pulse."""
    edges = np.asarray(edges, dtype=float)
    before = edges[edges > start]
    if before.size < 2:
        raise AgreeError(f"{before.size} ring crossings after {start * 1e9:.3f} ns")
    period = float(np.median(np.diff(before)))
    before = before[before < pulse - 0.5 * period]
    if before.size < 4:
        raise AgreeError(f"{before.size} ring crossings before the pulse, at least 4 needed")
    slope, intercept = np.polyfit(np.arange(before.size), before, 1)
    return float(pulse - (intercept + slope * np.round((pulse - intercept) / slope))) / slope


def flip_bracket(points, decisions):
    """(last point that decides early, first that decides late), the decisions falling from 1 to 0
    exactly once along the points, or None where they all agree."""
    order = np.argsort(points)
    x = np.asarray(points, dtype=float)[order]
    d = np.asarray(decisions)[order]
    if not set(d.tolist()) <= {0, 1}:
        raise AgreeError(f"decisions must be 0 or 1, not {d.tolist()}")
    changes = np.flatnonzero(np.diff(d) != 0)
    if changes.size == 0:
        return None
    if changes.size != 1 or d[0] != 1:
        raise AgreeError(f"detector decisions {d.tolist()} at {np.round(x * 1e12, 2).tolist()} ps "
                         "do not fall once from early to late")
    return float(x[changes[0]]), float(x[changes[0] + 1])


def input_slope(results, flip, reach):
    """Move of the detector's input crossing for a move of the free-running crossing, fitted over
    the shots within `reach` of the flip point."""
    near = [r for r in results if abs(r["point"] - flip) <= reach]
    if len(near) < 3 or np.ptp([r["point"] for r in near]) < 0.25 * reach:
        raise AgreeError(f"{len(near)} shots within {reach * 1e12:.1f} ps of the flip point, too few for a slope")
    slope = float(np.polyfit([r["point"] for r in near], [r["input"] for r in near], 1)[0])
    if not 0.05 < slope < 1.5:
        raise AgreeError(f"the detector's input crossing moves {slope:.3f} times the ring's")
    return slope


def lock_trim(reset, balance, trim_step):
    """The trim code whose balance lies nearest the neutral point, from the balance (s, positive
    where the flip lies late of the neutral point) at the reset code."""
    if not trim_step > 0:
        raise AgreeError(f"a trim step of {trim_step * 1e12:.3f} ps")
    code = round(reset - balance / trim_step)
    if not 0 <= code < 1 << core.TRIM_BITS:
        raise AgreeError(f"the balance needs trim code {code}")
    return int(code)


def reference_edges(t_ref, step_ui, count):
    """Rising reference edges, those from STEP_EDGE on moved by the step (positive later)."""
    return [t_ref + k / F_REF + (step_ui / F_OUT if k >= STEP_EDGE else 0.0) for k in range(count)]


def reference_wave(edges, vdd):
    """PWL points of the reference source: 25 ps edges, high for half a period."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + 25e-12:.6e} {vdd:.6g}", f"{edge + 0.5 / F_REF:.6e} {vdd:.6g}",
                   f"{edge + 0.5 / F_REF + 25e-12:.6e} 0"]
    return " ".join(points)


def kick_wave(centre, step_ui):
    """PWL points of the model's noise input: a flat kick whose integral times f_ref is the step in
    radians, from KICK[0] to KICK[1] before `centre`."""
    start, end = centre - KICK[0], centre - KICK[1]
    level = 2 * math.pi * step_ui / (F_REF * (end - start - KICK_EDGE))
    return (f"0 0 {start:.6e} 0 {start + KICK_EDGE:.6e} {level:.6g} {end - KICK_EDGE:.6e} {level:.6g} "
            f"{end:.6e} 0")


def levels(raw, name, width, vdd):
    return sum((raw[f"v({name}{k}_l)"] > vdd / 2).astype(int) << k for k in range(width))


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# SHOTS

def shot_deck(setting, fit, delay, state, loads, trim, after=core.SHOT_AFTER):
    fine, _ = core.preset(fit["code"])
    levels_, codes, body = core.static_core(setting, fit["band"], fine, loads, trim)
    start = core.fit_state(state) | core.trim_state(trim, setting["vdd"], "xcore.")
    return core.deck(setting, "shot.sp", DECKS, t_ref=delay, codes=codes, core=body, step=core.STEP,
                     initial=core.initial(start, levels_), stop=delay + after)


def strobe_offset(raw, vdd):
    """Strobe rise after the injection pulse's start, of a run with one reference edge."""
    pulse = core.pulses(raw, "xcore.")
    strobe = measure.crossings(raw["time"], raw["v(xcore.strobe)"], vdd / 2, "rise")
    if pulse.size != 1 or strobe.size != 1:
        raise AgreeError(f"{pulse.size} pulses and {strobe.size} strobe edges in a run of one reference edge")
    return float(strobe[0] - pulse[0])


def read_shot(raw, frequency, vdd):
    """A shot's ring crossing and shift in the model bench's terms (crossing after the pulse, delay of
    the ring), the detector's decision (1 calls the ring early) and its input crossing."""
    found = core.one_shot(raw, frequency)
    omega = 2 * math.pi / found["period"]
    time = raw["time"]
    strobe = found["pulse"] + strobe_offset(raw, vdd)
    if time[-1] < strobe + DECIDED:
        raise AgreeError("a shot ends before its decision is read")
    read = [float(np.interp(strobe + DECIDED, time, raw[f"v({name})"])) for name in ("d_main", "d_pol")]
    if any(0.1 * vdd < level < 0.9 * vdd for level in read):
        raise AgreeError(f"the detectors read {read[0]:.3f} V and {read[1]:.3f} V after the strobe")
    inputs = measure.diff_crossings(time, raw["v(xcore.xtaps.bph0)"], raw["v(xcore.xtaps.bph5)"], "rise")
    if inputs.size == 0:
        raise AgreeError("no crossing at the detector's input")
    seen = inputs[np.argmin(np.abs(inputs - strobe))]
    return {"error": found["error"], "point": -found["error"] / omega, "shift": -found["shift"] / omega,
            "decision": int((read[0] > vdd / 2) == (read[1] > vdd / 2)), "input": float(seen - found["pulse"]),
            "period": found["period"]}


def injection(setting, fit, state, loads, trim):
    """Neutral point, both sides at 0.1 UI, the detector's balance at `trim` and the trim's step,
    from single injections on the fit core, and the CPU."""
    vdd = setting["vdd"]
    folder = setting["dir"]
    jobs = [(folder / "shot_probe", "shot", shot_deck(setting, fit, core.PROBE_EDGE, state, loads, trim))]
    jobs += [(folder / f"strobe_{code}", "shot",
              shot_deck(setting, fit, core.PROBE_EDGE, state, loads, code, STROBE_AFTER))
             for code in (trim - TRIM_SPAN, trim + TRIM_SPAN)]
    runs = spice.run_all(jobs, core.workers(len(jobs)))
    cpu = sum(used for *_, used in runs)
    probe = core.one_shot(runs[0][1], fit["f0"])
    strobe_step = (strobe_offset(runs[2][1], vdd) - strobe_offset(runs[1][1], vdd)) / (2 * TRIM_SPAN)
    if not strobe_step > 0:
        raise AgreeError(f"the strobe moves {strobe_step * 1e12:.3f} ps a trim code")
    period, delay = probe["period"], probe["pulse"] - core.PROBE_EDGE
    target = probe["nearest"] + 2 * period
    results = []

    def place(errors):
        nonlocal cpu
        shots = [(folder / f"shot_{len(results) + k}", "shot",
                  shot_deck(setting, fit, target + error * period - delay, state, loads, trim))
                 for k, error in enumerate(errors)]
        for _, raw, used in spice.run_all(shots, core.workers(len(shots))):
            results.append(read_shot(raw, fit["f0"], vdd))
            cpu += used

    # Neutral point, widened until the shifts change sign
    place([core.NEUTRAL_GUESS_UI + offset for offset in SHOT_OFFSETS])
    while True:
        try:
            neutral = injection_fit.kinked_zero(results)
            break
        except injection_fit.ShotError:
            errors = [r["error"] / (2 * math.pi) for r in results]
            if max(errors) - min(errors) > 0.5:
                raise AgreeError("the shifts keep one sign over half a ring period") from None
            place([min(errors) - WIDEN_UI, max(errors) + WIDEN_UI])
    place([-neutral / period - STEP_UI, -neutral / period + STEP_UI])

    # The saturating pull fitted to every shot within reach, with its own neutral point, which the
    # run's first edge, the detector's balance and the model all take.
    pull = injection_fit.saturating_fit(results, period, neutral)
    kinked, neutral = neutral, pull["neutral"]
    neutral_ui = -neutral / period
    sides = injection_fit.injection_sides(results, neutral, STEP_UI * period)
    if sides is None:
        raise AgreeError("no shot at 0.1 UI on each side of the neutral point")

    # Flip point of the detector at `trim`, widened until the decisions differ, then split. Only
    # shots near the neutral point count, since half a period away the decision flips back.
    def near():
        return [r for r in results if abs(r["point"] - neutral) <= FLIP_REACH_UI * period]

    def bracket():
        return flip_bracket([r["point"] for r in near()], [r["decision"] for r in near()])

    while (found := bracket()) is None:
        points = [r["point"] for r in near()]
        early = near()[0]["decision"]
        reach = max(points) + WIDEN_UI * period if early else min(points) - WIDEN_UI * period
        if abs(reach - neutral) > FLIP_REACH_UI * period:
            raise AgreeError(f"the detector calls every shot within {FLIP_REACH_UI} UI of the neutral point alike")
        place([-reach / period])
    low, high = found
    for _ in range(FLIP_ROUNDS):
        place([-(low + (high - low) * k / (FLIP_SPLITS + 1)) / period for k in range(1, FLIP_SPLITS + 1)])
        low, high = bracket()
    flip = 0.5 * (low + high)
    slope = input_slope(results, flip, SLOPE_REACH_UI * period)
    return {"neutral_ui": neutral_ui, "neutral_s": neutral, "period": period, "delay": delay,
            "grid": (probe["intercept"], period), "beta_early": sides["early"][0], "beta_late": sides["late"][0],
            "model_beta_early": pull["early"][0], "model_beta_late": pull["late"][0],
            "width_early": pull["early"][1], "width_late": pull["late"][1], "pull_worst_ui": pull["worst_ui"],
            "kinked_neutral_ui": -kinked / period, "flip_s": flip,
            "bracket_ps": (high - low) * 1e12, "balance_ps": (flip - neutral) * 1e12, "input_slope": slope,
            "strobe_step_ps": strobe_step * 1e12, "trim_step_ps": strobe_step / slope * 1e12, "shots": len(results),
            "cpu": cpu}


# RUNS

def first_edge(shots):
    """Time of the first reference edge, which puts its pulse at the neutral point of the ring's
    grid after FIRST_CROSSING."""
    intercept, period = shots["grid"]
    crossing = intercept + period * math.ceil((FIRST_CROSSING - intercept) / period)
    return crossing + shots["neutral_ui"] * period - shots["delay"]


def first_error(raw, vdd):
    """Error in UI of the transistor run's ring at its first pulse (positive early)."""
    ring = measure.diff_crossings(raw["time"], raw["v(xcore.ph0)"], raw["v(xcore.ph5)"], "rise", hysteresis=0.05)
    refs = measure.crossings(raw["time"], raw["v(ref_in)"], vdd / 2, "rise")
    pulses = core.pulses(raw, "xcore.")
    pulses = pulses[pulses > refs[0]] if refs.size else pulses[:0]
    if pulses.size == 0:
        raise AgreeError("the transistor run gave no injection pulse")
    return lead_at_pulse(ring, pulses[0], FIRST_SETTLED)


def logic_straps(folder, start):
    fine, frac = core.preset(start["code"])
    return core.logic(folder, COSIM, core.straps(start["band"], fine, frac, LOCKED_GEAR, 1, start["trim"], lock=1),
                      core.start_levels(start["band"], fine, start["trim"]))


def transistor_deck(setting, folder, start, edges, stop):
    vdd = setting["vdd"]
    fine, _ = core.preset(start["code"])
    codes = core.code_levels(setting, start["band"], fine, start["trim"])
    codes |= {"inj_en": vdd, "out_en": 0, "pw0": 0, "pw1": 0}
    initial = core.initial(start["state"] | core.trim_state(start["trim"], vdd, "xcore."), codes)
    return core.deck(setting, "transistor.sp", DECKS, step_ui=f"{start['step_ui']:+g}",
                     reference=reference_wave(edges, vdd),
                     logic=logic_straps(folder, start), initial=initial, step=core.STEP, stop=stop)


def model_parameters(start, phase0):
    """Instance parameters of the ring model: the whole core's fine curve at the band, both sides
    of the injection and the detector, at the corner (the two temperature ends alike)."""
    terms = ring_fit.local_period_terms(start["f0"], start["kf"], start["k2"], start["fit_code"])
    shots = start["shots"]
    point = {name: shots[name] for name in ("model_beta_early", "model_beta_late", "width_early", "width_late",
                                            "balance_ps", "trim_step_ps")}
    injection_ = injection_fit.model_injection({"cold": point, "hot": point}, start["trim_reset"])
    centre = start["t_ref"] + shots["delay"] + loop_model.PULSE_RISE + 0.5 * loop_model.PULSE_FLAT
    strobe_lead = loop_model.pulse_centre() - (loop_model.FIRST_EDGE + loop_model.SAMPLE_AFTER - loop_model.STROBE_LEAD)
    parameters = ring_fit.model_parameters([terms, terms]) | injection_ | {
        "ndiv": N, "fref": F_REF, "tinject": centre, "pulse_flat": loop_model.PULSE_FLAT,
        "pulse_rise": loop_model.PULSE_RISE, "strobe_lead": strobe_lead, "strobe_width": loop_model.STROBE_WIDTH,
        "strobe_step": loop_model.STROBE_STEP, "phase0": phase0, "max_step": loop_model.MAX_STEP}
    return parameters, centre


def model_deck(setting, folder, start, phase0, stop):
    parameters, centre = model_parameters(start, phase0)
    edge = loop_model.REF_EDGE
    period = 1 / F_REF
    text = core.deck(setting, "model.sp", DECKS, step_ui=f"{start['step_ui']:+g}", temperature=f"{setting['temp']:g}",
                     ref_delay=f"{centre - loop_model.PULSE_DELAY - 0.5 * edge:.9g}", ref_edge=f"{edge:.9g}",
                     ref_high=f"{0.5 * period - edge:.9g}", ref_period=f"{period:.9g}",
                     kick=kick_wave(centre + STEP_EDGE * period, start["step_ui"]),
                     parameters="\n".join(f"+ {name}={value:.9g}" for name, value in parameters.items()),
                     logic=logic_straps(folder, start), osdi=OSDI, step=MODEL_STEP, stop=stop)
    return text, centre


def compare(setting, start, transistor, model, centre):
    """Both tracks, their responses and the figures of the comparison."""
    vdd = setting["vdd"]
    cycles = STEP_EDGE + TRACK_CYCLES
    grid = start["t_ref"] + np.arange(cycles + 1) / F_REF

    # Transistors
    time = transistor["time"]
    edges = measure.diff_crossings(time, transistor["v(xcore.ph0)"], transistor["v(xcore.ph5)"], "rise",
                                   hysteresis=0.05)
    refs = measure.crossings(time, transistor["v(ref_in)"], vdd / 2, "rise")
    if refs.size != cycles + 1:
        raise AgreeError(f"the transistor run gave {refs.size} reference edges, not {cycles + 1}")
    injected = core.injected_cycles(core.pulses(transistor, "xcore."), refs)
    counts = core.edges_per_cycle(edges, refs)
    measured = phase_track(edges, grid, N)

    # Model
    moved = np.where(np.arange(cycles) >= STEP_EDGE, start["step_ui"], 0.0)
    modelled = model_track(model["time"], model["v(phase)"], grid, moved)
    instants = centre + np.arange(cycles) / F_REF
    model_injected = np.interp(instants, model["time"], model["v(inj_en_l)"]) > vdd / 2
    if not np.array_equal(injected, model_injected):
        raise AgreeError(f"the transistor run injected in cycles {np.flatnonzero(injected).tolist()} and the model "
                         f"in {np.flatnonzero(model_injected).tolist()}")

    before = STEP_EDGE - 1
    model_response = response(modelled, before)
    transistor_response = response(measured, before)
    after = slice(STEP_EDGE, STEP_EDGE + TRACK_CYCLES)
    error, worst = step_error_pct(model_response[after], transistor_response[after], start["step_ui"])
    with open(setting["dir"] / TRACKS, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cycle", "model_ui", "transistor_ui"])
        for k in range(cycles):
            writer.writerow([k - before, f"{model_response[k]:.6g}", f"{transistor_response[k]:.6g}"])

    def tail(raw, name, width):
        code = levels(raw, name, width, vdd)
        return core.time_mean(raw["time"], code, grid[-2], grid[-1])

    figures = {"step_error_pct": error, "worst_cycle": worst + 1}
    figures |= {f"model_ui_{k + 1}": value for k, value in enumerate(model_response[after])}
    figures |= {f"transistor_ui_{k + 1}": value for k, value in enumerate(transistor_response[after])}
    figures |= {"transistor_count_errors": int(np.sum(counts != N)),
                "transistor_first_error_ui": first_error(transistor, vdd) - start["shots"]["neutral_ui"],
                "transistor_fine_end": tail(transistor, "fine", 7), "transistor_trim_end": tail(transistor, "trim", 6),
                "model_fine_end": tail(model, "fine", 7), "model_trim_end": tail(model, "trim", 6)}
    return figures


def main():
    began = monotonic()
    os.environ.setdefault("LOOP_WORKERS", str(WORKERS))
    setting = spice.corner()
    for path in (OSDI, COSIM):
        if not path.is_file():
            raise spice.RunError(f"{path} is missing: run make first")

    # BLOCK RUNS
    band, cpu = core.find_band(setting)
    loads, used = core.measured_loads(setting)
    state, more = core.core_start(setting, band)
    fit, most = core.find_code(setting, band, state, loads)
    # The curve is moved onto the whole core's own frequency at the code, and the code found again.
    fit, anchor_ppm, anchor_cpu = core.anchored(setting, fit, state)
    fit["code"] = core.code_for(fit, N * F_REF)
    cpu += used + more + most + anchor_cpu
    reset = core.trim_reset()
    shots = injection(setting, fit, state, loads, reset)
    trim = lock_trim(reset, shots["balance_ps"] * 1e-12, shots["trim_step_ps"] * 1e-12)
    step_ui = -STEP_UI if shots["beta_late"] < shots["beta_early"] else STEP_UI
    fine, frac = core.preset(fit["code"])
    figures = {"band": band, "anchor_ppm": anchor_ppm, "fine_preset": fine + frac / 32, "fine_target": fit["code"],
               "trim_reset": reset,
               "trim": trim, "neutral_ui": shots["neutral_ui"], "beta_early": shots["beta_early"],
               "beta_late": shots["beta_late"], "model_beta_early": shots["model_beta_early"],
               "model_beta_late": shots["model_beta_late"], "width_early": shots["width_early"],
               "width_late": shots["width_late"], "pull_worst_ui": shots["pull_worst_ui"],
               "kinked_neutral_ui": shots["kinked_neutral_ui"], "balance_ps": shots["balance_ps"],
               "balance_bracket_ps": shots["bracket_ps"], "strobe_step_ps": shots["strobe_step_ps"],
               "input_slope": shots["input_slope"], "trim_step_ps": shots["trim_step_ps"], "shots": shots["shots"],
               "step_ui": step_ui, "fit_cpu_s": cpu + shots["cpu"]}
    spice.print_figures(figures)

    # TRANSISTOR RUN
    # The negative step moves the reference early, so that the ring meets its pulses late, on the
    # weaker side of the injection.
    t_ref = first_edge(shots)
    start = {"band": band, "code": fit["code"], "fit_code": fit["code"], "f0": fit["f0"], "kf": fit["kf"],
             "k2": fit["k2"], "trim": trim, "trim_reset": reset, "state": state, "t_ref": t_ref, "step_ui": step_ui,
             "shots": shots}
    cycles = STEP_EDGE + TRACK_CYCLES
    stop = t_ref + cycles / F_REF + 0.1e-9
    edges = reference_edges(t_ref, step_ui, cycles + 1)
    folder = setting["dir"] / "transistor"
    text = transistor_deck(setting, folder, start, edges, stop)
    _, transistor, transistor_cpu = spice.run(folder, "transistor", text, core.guard(stop, WHOLE_GUARD_S))
    core.reached(transistor, stop, "the transistor run")
    simulated = stop * F_REF
    spice.print_figures({"transistor_cpu_s": transistor_cpu, "transistor_cpu_per_cycle_s": transistor_cpu / simulated,
                   "transistor_cycles": simulated, "transistor_bound_ps": float(core.STEP.rstrip("p"))})

    # MODEL RUN
    # The model starts where the transistor run's ring met its first pulse, against the neutral point.
    first = first_error(transistor, setting["vdd"]) - shots["neutral_ui"]
    folder = setting["dir"] / "model"
    text, centre = model_deck(setting, folder, start, 2 * math.pi * first, stop)
    _, model, model_cpu = spice.run(folder, "model", text)
    core.reached(model, stop, "the model run")
    figures = compare(setting, start, transistor, model, centre)
    figures |= {"model_cpu_s": model_cpu, "agree_cpu_s": cpu_children(), "agree_wall_s": monotonic() - began}
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.RunError, AgreeError, injection_fit.ShotError, ring_fit.FitError, loop_model.ModelError,
            ValueError) as error:
        print(f"agree bench failed: {error}", file=sys.stderr)
        sys.exit(1)
