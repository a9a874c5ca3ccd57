import json
import math
import os
import re
import sys
from time import monotonic
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "behav"))

import core
import measure
import ring_model
import spice

N = core.N
F_REF = core.F_REF
F_OUT = N * F_REF
STEP = core.STEP
START_ERROR_UI = 0.2  # a quarter period is the tie between the two crossings a shorting injection can take
# At ss the 2.5 ps bound ran the whole deck's ring slow enough to move its balance by a good part of an
# LSB, and the runs one LSB either side read 2 errors where the 1.25 ps bound read none, so only the
# run at the balance, which gives the power, takes the coarser bound.
POWER_STEP = "2.5p"
POWER_STEP_CORNERS = ("tt",)  # at ff the whole deck stalled at 2.5 ps in every run made
SETTLING_STEP = "2.5p"  # bound between the reference edges' windows, where the behavioural ring runs free
RING_STEPS = 60  # least time points a ring period of the behavioural ring outside those windows
WINDOW = (100e-12, 400e-12)  # fine steps from before to after each reference edge, pulse, strobe and decision inside
# The logic's outputs also switch on the reference's falling edge, where a 2.5 ps bound stopped the ff
# settling run with a time step too small, so the window comes every half reference period.
WINDOW_PERIOD = 0.5 / F_REF
# The uic start stopped the ff settling probe with a time step too small at 32 ps under the coarse bound,
# so the fine bound also holds from the start to past the logic's reset release at 1.5 ns.
START_FINE = 2e-9
# The logic's test mode injects from reset, so the settling run's first reference edge comes after the
# reset, late enough for the ring's crossings from 1.5 ns to time its error at the first pulse.
SETTLING_REF = 5e-9

# SETTLING LENGTH
# The longest lock of the model bench from injection-on to the lock flag at each corner, over N = 14, 16
# and 18 and four start phases, with the strobe trim reset at code 26 (model bench in the CI run of
# 8582196, lock_cycles_max, recorded in the frequency plan). That model pulled with sin(2E) / 2 fitted at
# 0.1 UI; with the saturating pull the same bench read 432, 397 and 396 cycles (signoff sim runs of the
# model bench). With lock_time over 100 start phases and lock from the FTL's 1/64 LSB gear the bench reads
# 296, 454 and 342 cycles, the 454 at ss and N = 18, where the trim follows the FTL's last fraction of an LSB
# (signoff sim runs of the model bench). The settling run starts from its own residual rather than from
# reset, and its measured cycles judge whether it has settled (lock_settled, loop_code_error), so the counts
# stay. The margin is eight gap decisions at M = 4, two LSB of first-gear travel, which covers the 0.5 to
# 1.8 LSB by which the settling run's start, 0.25 % slow, lies beyond the model's worst slow residual at
# each corner.
MODEL_LOCK_CYCLES = {"tt": 330, "ss": 345, "ff": 428}
LOCK_MARGIN = 32
MEASURED_CYCLES = 64

# TEN-CYCLE RUNS
TRANSISTOR_CYCLES = 10
LEAD_CYCLES = 1  # the first cycle of a transistor run holds the start from the saved state, and is not counted
PRESET_CYCLES = (0, 4)  # counted cycles 1 to 4, before the first gap decision reaches the code
# Counted cycles 9 and 10, after the second gap decision has reached the code: eight clk_mod cycles
# (ring/4), over which the first-order modulator's mean lies within 1/8 LSB of its input. A correct first
# gear moves the code 0.5 LSB by then and a frozen one 0, so the two fall either side of a quarter LSB.
END_CYCLES = (8, 10)
LEAST_MOVE_LSB = 0.25
PRESET_TOLERANCE_LSB = 0.1
GAP_CYCLES = (1, 5, 9)  # counted cycles 2, 6 and 10, from zero
OFFSET_LSB = 1

# RUN AT THE BALANCE
# At ss the run stands in lock at M = 16 for the spur and the skip tones over its last two skip periods,
# after four cycles for the start's kick to decay. At tt and ff a ten-cycle run gives the power.
LONG_CORNERS = ("ss",)
LONG_SKIP = 16
LONG_CYCLES = 4 + 2 * LONG_SKIP
LONG_STEP = STEP
POWER_CYCLES = 8  # two skip periods at M = 4, at the end of a ten-cycle run

RESIDUAL = -0.0025  # worst search residual, slow of target, on the weaker late side of the injection
TRACK_GEAR = 0  # FTL at 1/4 LSB a gap decision and the strobe trim in its first gear, as after the searches
LOCKED_GEAR = 3  # both loops in their tracking gears, for the runs that start in lock
SETTLED_EDGES = 12  # crossings of the ring since the pulse before, for its error at a pulse

# Wall-clock guards, in seconds of a simulated reference cycle, about three times the CPU measured in CI
SETTLING_GUARD_S = 40
WHOLE_GUARD_S = 240
SKIP = 4  # one reference edge in four skipped, until lock and in the ten-cycle runs
MATCH_PHASES = (0, 5, 7, 2)
MATCH_STROBE = 1.5e-9  # the detectors fire inside the compared window
MATCH_WINDOW = (1.0e-9, 3.75e-9)  # after the start-up from uic, past the strobe's falling edge
RECORD = "loop_start.json"
STALLED = re.compile(r"(?i)timestep too small")
OSDI = spice.ROOT / "build" / "model" / "ring_behav.osdi"
COSIM = spice.ROOT / "build" / "cosim" / "beaclk_cosim.so"


# SETTLING RUN
# Behavioural ring and divider fitted from the whole core's block runs (benches/core.py); pulse
# generator, its bias, the detectors and the phase buffers that feed them are transistors, and the
# logic runs through d_cosim.


def start_phase(fit, shot, code):
    """theta0 that would leave the model START_ERROR_UI late of the lock reference at the first
    pulse, on the first reference edge. A short probe run corrects it (aim_start)."""
    first = SETTLING_REF + shot["delay"]
    wanted = shot["peak"] - 2 * math.pi * START_ERROR_UI
    return float(np.angle(np.exp(1j * (wanted - 2 * math.pi * core.frequency(fit, code) * first))))


def error_at_pulse(edges, pulse, period, count=None):
    """Error in radians of a ring at a pulse (positive early), from the grid of its crossings
    before the pulse, or of the last `count` of them where earlier pulses moved the ring."""
    before = edges[(edges > 1.5e-9) & (edges < pulse - 0.5 * period)]
    before = before if count is None else before[-count:]
    if len(before) < 4:
        raise spice.RunError(f"{len(before)} ring crossings before the first pulse")
    slope, intercept = np.polyfit(np.arange(len(before)), before, 1)
    nearest = intercept + slope * np.round((pulse - intercept) / slope)
    return 2 * math.pi * (pulse - nearest) / slope


def ring_values(fit, shot, theta0):
    """Slots of benches/loop/ring_model.sp: the behavioural ring fitted at the corner."""
    kinj, late, phinj, loss, a4, b4, a6, b6, a8, b8 = shot["model"]
    ring = shot["ring"]
    share = (ring["crossing"] - ring["low"]) / (ring["high"] - ring["low"])
    slope = ring_model.slope_for_edge(ring["frequency"], 0.5 * (ring["rise"] + ring["fall"]), share)
    return {"f0": fit["f0"], "kf": fit["kf"], "k2": fit["k2"], "fc": F_OUT, "kinj": kinj, "late": late, "phinj": phinj,
            "loss": loss, "a4": a4, "b4": b4, "a6": a6, "b6": b6, "a8": a8, "b8": b8, "theta0": theta0,
            "vsupply": ring["supply"], "vhigh": ring["high"], "vlow": ring["low"], "crossing": share,
            "trf": ring_model.transition_for_slope(fit["f0"], slope), "steps": RING_STEPS, "finestep": STEP,
            "tperiod": WINDOW_PERIOD, "before": WINDOW[0], "after": WINDOW[1], "startfine": START_FINE}


def settle_cycles(corner):
    """Reference cycles of the settling run before its measured ones."""
    if corner not in MODEL_LOCK_CYCLES:
        raise spice.RunError(f"no model lock time for corner {corner!r}")
    return MODEL_LOCK_CYCLES[corner] + LOCK_MARGIN


def settling_deck(setting, folder, fit, shot, bias, theta0, stop=None):
    """The settling run's deck, its preset code and its stop time.

    The run starts where the searches leave the loop: the worst search residual slow, the FTL in its
    first gear, the strobe trim at its reset code in its first gear and one edge in four skipped."""
    code = core.code_for(fit, F_OUT * (1 + RESIDUAL))
    fine, frac = core.preset(code)
    stop = stop or SETTLING_REF + (settle_cycles(setting["corner"]) + MEASURED_CYCLES) / F_REF + 0.5e-9
    trim_levels = {f"{name}{end}": setting["vdd"] * ((core.trim_reset() >> k) & 1)
                   for k, name in enumerate(core.TRIMS) for end in ("", "_l", "_d")}
    model = core.include(folder, "ring_model.sp", **ring_values(fit, shot, theta0))
    control = core.logic(folder, COSIM, core.straps(fit["band"], fine, frac, TRACK_GEAR, 0, core.trim_reset()),
                    core.start_levels(fit["band"], fine, core.trim_reset()))
    start = core.initial(bias | core.trim_state(core.trim_reset(), setting["vdd"]) | trim_levels | {"vdd": setting["vdd"]})
    text = core.deck(setting, "settling.sp", t_ref=SETTLING_REF, ring_model=model, logic=control, initial=start, step=STEP,
                stop=stop, bound=SETTLING_STEP, osdi=OSDI)
    return text, code, stop


def settle(setting, fit, shot):
    """The settling run and its figures. Also writes the lock transient for the plot."""
    folder = setting["dir"]
    bias, cpu = core.bias_point(setting)
    theta0, aim, used = aim_start(setting, fit, shot, bias)
    text, start_code, stop = settling_deck(setting, folder / "settling", fit, shot, bias, theta0)
    _, raw, more = spice.run(folder / "settling", "settling", text, minutes=core.guard(stop, SETTLING_GUARD_S))
    core.reached(raw, stop, "the settling run")
    return settling_figures(setting, raw, fit, shot, start_code, cpu + used + more) | aim


def aim_start(setting, fit, shot, bias):
    """theta0 corrected by a probe of the settling deck up to just past its first pulse.

    The model's phase at the first pulse is set by its start phase, the fitted frequency and the
    logic's start, so the probe measures the ring's free-running error at that pulse and the
    start phase moves by what is missing."""
    code = core.code_for(fit, F_OUT * (1 + RESIDUAL))
    theta0 = start_phase(fit, shot, code)
    stop = SETTLING_REF + 0.5e-9
    text, _, _ = settling_deck(setting, setting["dir"] / "settling_aim", fit, shot, bias, theta0, stop)
    _, raw, cpu = spice.run(setting["dir"] / "settling_aim", "settling", text)
    core.reached(raw, stop, "the settling probe")
    edges = measure.diff_crossings(raw["time"], raw["v(ph0)"], raw["v(ph5)"], "rise", hysteresis=0.05)
    refs = measure.crossings(raw["time"], raw["v(ref_in)"], 0.5 * setting["vdd"], "rise")
    found = core.pulses(raw)
    found = found[found > refs[0]]
    if len(found) != 1:
        raise spice.RunError(f"the settling probe gave {len(found)} pulses after its first reference edge")
    error = error_at_pulse(edges, found[0], 1 / core.frequency(fit, code))
    wanted = shot["peak"] - 2 * math.pi * START_ERROR_UI
    corrected = float(np.angle(np.exp(1j * (theta0 + wanted - error))))
    return corrected, {"settling_aim_error_ui": (wanted - error) / (2 * math.pi)}, cpu


def settling_figures(setting, raw, fit, shot, start_code, cpu):
    """Figures of a finished settling run, and the lock transient for the plot."""
    edges, refs, phase = core.settled(raw)
    if len(phase) < settle_cycles(setting["corner"]) + MEASURED_CYCLES:
        raise spice.RunError(f"the settling run covered {len(phase)} reference cycles")
    window = refs[-MEASURED_CYCLES - 1:]
    counts = core.edges_per_cycle(edges, window)
    early = core.decisions(raw, window)
    code = core.fine_code(raw)
    trim = core.trim_code(raw)
    time = raw["time"]
    balanced = core.time_mean(time, code, window[0], window[-1])

    # Skip pattern over the measured cycles
    injections = core.pulses(raw)
    injections = injections[(injections > refs[0]) & (injections < refs[-1])]
    injected = core.injected_cycles(injections, window)
    gaps = core.gap_cycles(injected)
    ordinary = np.setdiff1d(np.flatnonzero(injected), gaps)
    if injected.all() or gaps.size < MEASURED_CYCLES // SKIP - 1:
        raise spice.RunError(f"{gaps.size} gap decisions in {MEASURED_CYCLES} settled cycles, "
                             f"where the skip pattern gives one in {SKIP}")

    # Detector point: the injected stage's crossing nearest each pulse, against its reference edge,
    # unwrapped so that a point near half a period from the crossing keeps its cycle. The start
    # from uic gives a crossing of the pulse pair before the first reference edge.
    detector = np.unwrap(2 * math.pi * F_OUT * measure.nearest_offsets(edges, injections)) / (2 * math.pi * F_OUT)
    cycle = np.searchsorted(refs, injections) - 1
    point = injections - refs[cycle] + detector
    inside = injections > window[0]
    start_error = (detector[inside].mean() - detector[0]) * F_OUT
    np.savetxt(setting["dir"] / "lock_transient.csv", np.column_stack([refs[cycle], point - point[inside].mean(),
               np.interp(refs[cycle], time, code), np.interp(refs[cycle], time, trim)]), delimiter=",",
               header="time_s,phase_error_s,fine_code,trim_code", comments="")

    # The ring's error at each settled pulse, from its crossings since the pulse before
    settled_errors = [error_at_pulse(edges, moment, 1 / F_OUT, SETTLED_EDGES) for moment in injections[inside]]
    lock_error = float(np.angle(np.mean(np.exp(1j * np.array(settled_errors)))))

    # Tones of the behavioural ring over the settled skip periods
    settled_edges = edges[(edges >= window[0]) & (edges < window[-1])]
    tones = {} if np.any(counts != N) else {
        "settling_skip_tone_dbc": float(np.max(measure.skip_tones_dbc(settled_edges, F_REF, F_OUT, SKIP)))}

    last = time > refs[-3]
    model = measure.ring_waveform(time[last], raw["v(ph0)"][last], raw["v(ph5)"][last])
    return {"model_ring_high_v": model["high"], "model_ring_low_v": model["low"],
            "model_ring_crossing_v": model["crossing"], "model_ring_rise_ps": model["rise"] * 1e12,
            "model_ring_fall_ps": model["fall"] * 1e12, "model_ring_supply_v": core.time_mean(time, raw["v(vring)"], refs[-3], refs[-1]),
            "freq_error_ppm": abs(measure.freq_error_ppm(edges, F_OUT, MEASURED_CYCLES / F_REF)),
            "phase_drift_ps": measure.phase_drift_ps(point[inside], int(inside.sum()) // 2 * 2),
            "code_error_lsb": abs(balanced - fit["code"]),
            "slips": int(np.sum(counts != N)),
            "settling_start_code": start_code,
            "settling_start_offset_pct": (core.frequency(fit, start_code) / F_OUT - 1) * 100,
            "settling_start_error_ui": start_error,
            "settling_start_error_reference_ui": (error_at_pulse(edges, injections[0], 1 / core.frequency(fit, start_code))
                                                  - shot["peak"]) / (2 * math.pi),
            "settling_cycles": len(phase),
            "settling_gap_early_share": early[gaps].mean(),
            "settling_ordinary_early_share": early[ordinary].mean(),
            "settling_fine_mean": balanced,
            "settling_trim_mean": core.time_mean(time, trim, window[0], window[-1]),
            "settling_lock_error_ui": lock_error / (2 * math.pi),
            "settling_end_offset_pct": (core.frequency(fit, balanced) / F_OUT - 1) * 100,
            "settling_cpu_s": cpu} | tones


# BUFFER MATCH
# One free-running behavioural ring drives the settling deck's taps and the core's own at the same
# nodes, so the two decks' buffered crossings differ only by their loads.

def match_deck(setting, folder, fit, shot):
    fine, _ = core.preset(fit["code"])
    codes = "\n".join(f"Vfine{k} fine{k} 0 {'{vdd}' if (fine >> k) & 1 else '0'}" for k in range(7))
    model = core.include(folder, "ring_model.sp", **ring_values(fit, shot, 0.0))
    return core.deck(setting, "match.sp", ring_model=model, codes=codes, t_strobe=MATCH_STROBE, step=STEP,
                stop=MATCH_WINDOW[1], osdi=OSDI)


def buffer_match(raw, vdd):
    """Largest difference in ps between the settling deck's and the core's buffered crossings of each
    compared phase at half the supply, rising and falling, over the compared window."""
    time, worst = raw["time"], 0.0
    for k in MATCH_PHASES:
        for edge in ("rise", "fall"):
            settling, core = (measure.crossings(time, raw[f"v({taps}.bph{k})"], vdd / 2, edge, hysteresis=0.1 * vdd)
                              for taps in ("xsettling", "xtaps"))
            worst = max(worst, measure.edge_mismatch(settling, core, *MATCH_WINDOW))
    return worst * 1e12


def match_run(setting, fit, shot):
    folder = setting["dir"] / "match"
    _, raw, cpu = spice.run(folder, "match", match_deck(setting, folder, fit, shot))
    core.reached(raw, MATCH_WINDOW[1], "the buffer match run")
    return {"buffer_match_ps": buffer_match(raw, setting["vdd"]), "match_cpu_s": cpu}


# TRANSISTOR RUNS
# Every analog block as transistors and the logic through d_cosim, from the core's running state. The
# logic's test start stands in lock: the presets hold for the lead cycle, and from the first counted
# cycle the modulator carries the preset code and the FTL steps on each gap decision. The first
# reference edge is placed so that its pulse meets the ring where the settling run's pulses met it.

def plan(corner):
    """(name, offset in LSB, gear, long skip, counted cycles, step) of the runs at a corner."""
    runs = [("fast", -OFFSET_LSB, TRACK_GEAR, 0, TRANSISTOR_CYCLES, STEP),
            ("slow", OFFSET_LSB, TRACK_GEAR, 0, TRANSISTOR_CYCLES, STEP)]
    if corner in LONG_CORNERS:
        return runs + [("balanced", 0, LOCKED_GEAR, 1, LONG_CYCLES, LONG_STEP)]
    step = POWER_STEP if corner in POWER_STEP_CORNERS else STEP
    return runs + [("balanced", 0, LOCKED_GEAR, 0, TRANSISTOR_CYCLES, step)]


def transistor_deck(setting, folder, band, code, trim, state, t_ref, stop, gear=LOCKED_GEAR, long=0, step=STEP):
    fine, frac = core.preset(code)
    levels = core.code_levels(setting, band, fine, trim) | {"inj_en": setting["vdd"], "out_en": 0, "pw0": 0, "pw1": 0}
    control = core.logic(folder, COSIM, core.straps(band, fine, frac, gear, 1, trim, lock=1, long=long),
                    core.start_levels(band, fine, trim))
    return core.deck(setting, "transistor.sp", t_ref=t_ref, logic=control, step=step, stop=stop,
                initial=core.initial(state | core.trim_state(trim, setting["vdd"], "xcore."), levels), vring=core.vring_node(state))


def code_means(time, code, window):
    """Time mean of a code over each counted cycle between the window's reference edges."""
    return np.array([core.time_mean(time, code, start, stop) for start, stop in zip(window[:-1], window[1:])])


def preset_value(code):
    fine, frac = core.preset(code)
    return fine + frac / 32


def move_toward_balance(name, preset_code, end_mean):
    """LSB by which a run's fine code has moved toward the balance, from its preset to its end.

    The fast run starts below the balanced code, where the ring has less capacitance, so the FTL must
    raise its code, and the slow run must lower it."""
    if name not in ("fast", "slow"):
        raise ValueError(f"run {name!r} has no side of the balance")
    return end_mean - preset_code if name == "fast" else preset_code - end_mean


def run_errors(counts, divider, move):
    """transistor_errors of one ten-cycle run: counted cycles with a ring count other than N, cycles
    whose accumulated prescaler count is off, and one more for a fine code that has moved toward the
    balance by less than LEAST_MOVE_LSB."""
    counts = np.asarray(counts)
    if counts.size != TRANSISTOR_CYCLES or divider < 0 or not np.isfinite(move):
        raise ValueError(f"{counts.size} counted cycles, {divider} divider errors and a move of {move} LSB")
    return int(np.sum(counts != N)) + int(divider) + int(move < LEAST_MOVE_LSB)


def transistor_start(start):
    """Time of the first reference edge, which puts its pulse where the settling run's pulses met the
    ring in lock."""
    intercept, period = start["grid"]
    crossing = intercept + period * math.ceil((1e-9 - intercept) / period)
    return crossing + start["lock_error_ui"] * period - start["delay"]


def transistor_runs(setting, start, names=None):
    """The ten-cycle runs one LSB fast and one slow of the settling run's code, and the run at it."""
    t_ref = transistor_start(start)
    runs = [run for run in plan(setting["corner"]) if names is None or run[0] in names]

    # The 2.5 ps bound stalls the whole deck at ff with a time step too small, so a run that stalls is
    # made again at the 1.25 ps bound. The runner gives no CPU for a failed run, so the stalled
    # attempt's CPU is left out of the figures.
    def attempt(run):
        name, offset, gear, long, cycles, step = run
        stop = t_ref + (LEAD_CYCLES + cycles + 0.25) / F_REF
        folder = setting["dir"] / f"transistor_{name}"
        for bound in dict.fromkeys((step, STEP)):
            text = transistor_deck(setting, folder, start["band"], start["balanced"] + offset, start["trim"],
                                   start["state"], t_ref, stop, gear, long, bound)
            try:
                _, raw, used = spice.run(folder, "transistor", text, core.guard(stop, WHOLE_GUARD_S))
            except spice.RunError as error:
                if bound == STEP or not STALLED.search(str(error)):
                    raise
                print(f"loop bench: the {name} run stalled at the {bound} bound, so it is made again at {STEP}; "
                      "the stalled attempt's CPU is not counted", file=sys.stderr)
                continue
            return raw, used, bound

    with ThreadPoolExecutor(core.workers(len(runs))) as pool:
        results = list(pool.map(attempt, runs))

    figures, errors, cpu, simulated = {"transistor_trim": start["trim"]}, 0, 0.0, 0.0
    for (name, offset, gear, long, cycles, step), (raw, used, bound) in zip(runs, results):
        stop = t_ref + (LEAD_CYCLES + cycles + 0.25) / F_REF
        core.reached(raw, stop, f"the {name} transistor run")
        figures |= {f"transistor_{name}_cpu_s": used, f"transistor_{name}_cpu_per_cycle_s": used / (stop * F_REF),
                    f"transistor_{name}_bound_ps": float(bound.rstrip("p"))}
        cpu, simulated = cpu + used, simulated + stop * F_REF
        if name == "balanced":
            figures |= balanced_figures(setting, raw, long)
        else:
            found = ten_cycle_figures(setting, raw, name, start["balanced"] + offset, offset)
            errors += found.pop("errors")
            figures |= found
    if names is None or {"fast", "slow"} <= set(names):
        figures["transistor_errors"] = errors
    return figures | {"transistor_cpu_s": cpu, "cpu_per_cycle_s": cpu / simulated}


def counted(raw, cycles, name):
    """Ring edges, and the reference edges of the counted cycles, of a transistor run."""
    edges, refs, _ = core.settled(raw, "xcore.")
    window = refs[-cycles - 1:]
    if len(refs) != LEAD_CYCLES + cycles + 1:
        raise spice.RunError(f"the {name} transistor run covered {len(refs) - 1} reference cycles, "
                             f"not {LEAD_CYCLES + cycles}")
    return edges, window


def ten_cycle_figures(setting, raw, name, intended, offset):
    """Counts, code means and the code's move of a run one LSB off the balance, and its errors."""
    time = raw["time"]
    edges, window = counted(raw, TRANSISTOR_CYCLES, name)
    gaps = core.gap_cycles(core.injected_cycles(core.pulses(raw, "xcore."), window))
    if gaps.tolist() != list(GAP_CYCLES):
        raise spice.RunError(f"the {name} transistor run has gap decisions in counted cycles {(gaps + 1).tolist()}, "
                             f"not {[cycle + 1 for cycle in GAP_CYCLES]}")

    # The code must stand exactly one LSB off the balance until the first gap decision reaches it.
    code = core.fine_code(raw)
    means = code_means(time, code, window)
    held = core.time_mean(time, code, window[PRESET_CYCLES[0]], window[PRESET_CYCLES[1]])
    if abs(held - intended) > PRESET_TOLERANCE_LSB:
        raise spice.RunError(f"the {name} run's fine code averaged {held:.4f} over counted cycles 1 to 4, "
                             f"not {intended:.4f} within {PRESET_TOLERANCE_LSB} LSB")
    end = core.time_mean(time, code, window[END_CYCLES[0]], window[END_CYCLES[1]])
    move = move_toward_balance(name, preset_value(intended), end)
    print(f"loop bench: the {name} run's fine code by counted cycle: {' '.join(f'{mean:.3f}' for mean in means)}",
          file=sys.stderr)

    counts = core.edges_per_cycle(edges, window)
    divided = measure.crossings(time, raw["v(clk_div)"], 0.5 * setting["vdd"], "rise")
    divider = measure.divider_errors(divided, window, N / 8)
    early = core.decisions(raw, window)
    return {f"transistor_{name}_offset_lsb": offset,
            f"transistor_{name}_count_errors": int(np.sum(counts != N)),
            f"transistor_{name}_divider_errors": divider,
            f"transistor_{name}_code_start": held,
            f"transistor_{name}_code_end": end,
            f"transistor_{name}_move_lsb": move,
            f"transistor_{name}_gap_early": int(early[gaps].sum()),
            f"transistor_{name}_early_share": early.mean(),
            "errors": run_errors(counts, divider, move)}


def balanced_figures(setting, raw, long):
    """Power of the run at the balance, and at M = 16 the spur and the skip tones over its last two skip periods."""
    time = raw["time"]
    edges, window = counted(raw, LONG_CYCLES if long else TRANSISTOR_CYCLES, "balanced")
    last = window[-(2 * LONG_SKIP if long else POWER_CYCLES) - 1:]
    counts = core.edges_per_cycle(edges, window)
    figures = {"power_mw": -core.time_mean(time, raw["i(vdd)"], last[0], last[-1]) * setting["vdd"] * 1e3,
               "transistor_balanced_count_errors": int(np.sum(counts != N))}
    if not long:
        return figures
    if np.any(counts != N):
        print("loop bench: the run at the balance slipped a ring cycle, so it gives no spur", file=sys.stderr)
        return figures
    spurred = edges[(edges >= last[0]) & (edges < last[-1])]
    return figures | {"spur_dbc": measure.spur_dbc(spurred, F_REF, F_OUT),
                      "skip_tone_dbc": float(np.max(measure.skip_tones_dbc(spurred, F_REF, F_OUT, LONG_SKIP)))}


# START RECORD
# A finished run at a corner leaves what its transistor runs start from, so that a patched copy of the
# logic can run them alone with LOOP_FROM set to that run's folder.

def write_record(setting, fit, shot, state, settling):
    record = {"corner": setting["corner"], "band": fit["band"], "grid": list(shot["grid"]), "delay": shot["delay"],
              "balanced": settling["settling_fine_mean"], "trim": int(round(settling["settling_trim_mean"])),
              "lock_error_ui": settling["settling_lock_error_ui"], "state": state}
    (setting["dir"] / RECORD).write_text(json.dumps(record))
    return record


def read_record(folder, corner):
    path = Path(folder) / RECORD
    if not path.is_file():
        raise spice.RunError(f"LOOP_FROM={folder}: no {RECORD} there")
    try:
        record = json.loads(path.read_text())
        keys = ("corner", "band", "grid", "delay", "balanced", "trim", "lock_error_ui", "state")
        missing = [key for key in keys if key not in record]
    except (json.JSONDecodeError, TypeError) as error:
        raise spice.RunError(f"{path} is garbled: {error}") from error
    if missing:
        raise spice.RunError(f"{path} lacks {', '.join(missing)}")
    if record["corner"] != corner:
        raise spice.RunError(f"{path} was written at {record['corner']}, not {corner}")
    return record


def main():
    start = monotonic()
    os.environ["BEACLK_PRIORITY"] = "1"
    setting = spice.corner()
    for path in (OSDI, COSIM):
        if not path.is_file():
            raise spice.RunError(f"{path} is missing: run make first")

    source = os.environ.get("LOOP_FROM")
    if source:
        print(f"loop bench: LOOP_FROM is set, so only the ten-cycle runs are made, from {source}", file=sys.stderr)
        transistors = transistor_runs(setting, read_record(source, setting["corner"]), ("fast", "slow"))
        spice.print_figures(transistors | {"loop_wall_s": monotonic() - start})
        return

    band, cpu = core.find_band(setting)
    loads, measured = core.measured_loads(setting)
    state, used = core.core_start(setting, band)
    fit, more = core.find_code(setting, band, state, loads)
    used += more + measured
    shot = core.strength(setting, fit, state, loads)
    ring = shot["ring"]
    kinj, late, phinj, loss, a4, b4, a6, b6, a8, b8 = shot["model"]
    figures = {"band": fit["band"], "fine_target": fit["code"], "fine_lsb_pct": -fit["kf"] / F_OUT * 100}
    for k, (error, shift, model) in enumerate(zip(shot["errors"], shot["shifts"], shot["model_shifts"])):
        figures |= {f"injection{k}_error_ui": error / (2 * math.pi), f"injection{k}_shift_rad": shift,
                    f"model_injection{k}_shift_rad": model}
    figures |= {"model_kinj": kinj, "model_phinj_rad": phinj, "model_loss": loss,
                "model_a4": a4, "model_b4": b4, "model_a6": a6, "model_b6": b6, "model_a8": a8, "model_b8": b8,
                "lock_reference_ui": shot["peak"] / (2 * math.pi), "lock_reference_shift_rad": shot["peak_shift"],
                "ring_high_v": ring["high"], "ring_low_v": ring["low"], "ring_crossing_v": ring["crossing"],
                "ring_rise_ps": ring["rise"] * 1e12, "ring_fall_ps": ring["fall"] * 1e12, "ring_supply_v": ring["supply"],
                "gate_load_max_ff": max(loads["gate"]) * 1e15, "gate_load_min_ff": min(loads["gate"]) * 1e15,
                "buffer_low_ohm": loads["buffer"]["low"][0], "buffer_high_ohm": loads["buffer"]["high"][0],
                "buffer_output_ff": loads["buffer"]["low"][1] * 1e15,
                "fit_cpu_s": cpu + used + shot["cpu"]}
    spice.print_figures(figures)

    # The buffer match runs beside the settling run's chain.
    with ThreadPoolExecutor(2) as pool:
        match = pool.submit(match_run, setting, fit, shot)
        settling = settle(setting, fit, shot)
        matched = match.result()
    spice.print_figures(matched | settling)
    record = write_record(setting, fit, shot, state, settling)
    cpu = figures["fit_cpu_s"] + matched["match_cpu_s"] + settling["settling_cpu_s"]
    if os.environ.get("LOOP_SETTLING_ONLY"):
        print("loop bench: LOOP_SETTLING_ONLY is set, so the transistor runs are not made", file=sys.stderr)
        spice.print_figures({"loop_cpu_s": cpu, "loop_wall_s": monotonic() - start})
        return
    transistors = transistor_runs(setting, record)
    spice.print_figures(transistors)
    spice.print_figures({"loop_cpu_s": cpu + transistors["transistor_cpu_s"], "loop_wall_s": monotonic() - start})


if __name__ == "__main__":
    try:
        main()
    except (spice.RunError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
