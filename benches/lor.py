import os
import resource
import sys

import numpy as np

import core
import measure
import path as output_path
import spice

F_REF = core.F_REF
F_OUT = core.F_OUT
N = core.N
LOCKED_GEAR = 3  # both loops in their tracking gears, as in a lock
COSIM = spice.ROOT / "build" / "cosim" / "beaclk_lor_cosim.so"
FIRST_EDGE = 1.6e-9  # first edge after the logic's reset release, since the preset hold counts edges from there
LOCKED_EDGES = 8  # the preset hold ends on the eighth edge, and injection is the product's from then on
MISSED_EDGES = 8
RETURN_UI = 0.5
AFTER_RETURN = 4.25  # reference periods, past the acknowledge and the first injection after it
LOCK_CHECKED = 3  # reference periods before the stop whose ring edges are counted
SWITCH_SETTLED = 1e-9  # after the first edge, past the ring's move from the reset codes to the presets
AIM_AFTER = 0.5e-9  # the aim probe stops this long after the second reference edge, past its pulse
LOGIC_STATUS = ["lock", "lor"]
# The loop's ring sweep has no operating point at ff in band 24, where gmin and source stepping both
# fail on the tap dummies' floating drain nodes, and the core decks hold the same dummies. A shunt of
# 1 G ohm on every node draws under a nanoampere.
SHUNT = ".option rshunt=1e9"


# MEASURES

def rises(time, wave, vdd):
    return measure.crossings(time, wave, vdd / 2, "rise", hysteresis=0.1 * vdd)


def falls(time, wave, vdd):
    return measure.crossings(time, wave, vdd / 2, "fall", hysteresis=0.1 * vdd)


def reference_gap(edges):
    """(last edge before the gap, first edge after it) of the longest interval between reference edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise ValueError(f"{edges.size} reference edges, at least 3 needed about a gap")
    gaps = np.diff(edges)
    widest = int(np.argmax(gaps))
    if gaps[widest] < 1.5 * np.median(gaps):
        raise ValueError("the reference has no gap of more than one and a half periods")
    return float(edges[widest]), float(edges[widest + 1])


def cycles_to(time, wave, vdd, gap, period, rising=True):
    """Reference periods from the last edge before the gap to the first move of a logic output inside it."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if (np.interp(gap[0], time, wave) > vdd / 2) == rising:
        raise ValueError(f"the output is already {'high' if rising else 'low'} when the reference stops")
    moves = (rises if rising else falls)(time, wave, vdd)
    inside = moves[(moves > gap[0]) & (moves < gap[1])]
    if inside.size == 0:
        raise ValueError("the output did not move while the reference was off")
    return float((inside[0] - gap[0]) / period)


def first_rise(time, wave, vdd, what):
    found = rises(time, wave, vdd)
    if found.size == 0:
        raise ValueError(f"{what} never rose")
    return float(found[0])


def shortest_pulse_pct(time, outputs, vdd, start, stop, period):
    """Shortest high or low pulse of any output between start and stop, in percent of period.

    Each output must give at least one whole pulse in the window, so a gate that never opened fails."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise ValueError("too few samples in the pulse window")
    shortest = []
    for name, wave in outputs.items():
        wave = np.asarray(wave, dtype=float)[inside]
        if not np.all(np.isfinite(wave)):
            raise ValueError(f"{name} holds NaN or infinite samples")
        widths = output_path.pulse_widths(time[inside], wave, vdd)
        if not widths:
            raise ValueError(f"{name} gave no whole pulse in the window")
        shortest.append(min(widths))
    return min(shortest) / period * 100


def worst_pulse(figures):
    """The smaller of the parts' shortest pulses."""
    return float(measure.worst(figures.values(), larger_is_worse=False))


def edges_after(time, outputs, vdd, moment):
    return sum(int(np.sum(rises(time, wave, vdd) > moment) + np.sum(falls(time, wave, vdd) > moment))
               for wave in outputs.values())


# START IN LOCK
# The logic drives its reset codes with injection off until the first reference edge reaches it,
# so the ring runs about 17 % fast up to that edge and only the second edge gives a pulse. The
# first edge stays where it is, and the second is delayed so that its pulse meets the ring at
# the neutral point.

def pulse_error(edges, pulse, period, start):
    """Error in UI of the free-running ring at one pulse (positive early), from its crossings
    between start and half a period before the pulse."""
    edges = np.asarray(edges, dtype=float)
    before = edges[(edges > start) & (edges < pulse - 0.5 * period)]
    if before.size < 4:
        raise ValueError(f"{before.size} ring crossings before the first pulse, at least 4 needed")
    slope, intercept = np.polyfit(np.arange(before.size), before, 1)
    return float(pulse - (intercept + slope * np.round((pulse - intercept) / slope))) / slope


def first_pulse_error(raw, period):
    """Error in UI of the ring at the first pulse, the second reference edge's."""
    time = raw["time"]
    ring = measure.diff_crossings(time, raw["v(xcore.ph0)"], raw["v(xcore.ph5)"], "rise", hysteresis=0.05)
    found = measure.crossings(time, raw["v(xcore.inj)"] - raw["v(xcore.injb)"], 0.0, "rise")
    found = found[found > FIRST_EDGE + 0.5 / F_REF]
    if found.size == 0:
        raise ValueError("the second reference edge gave no injection pulse")
    return pulse_error(ring, found[0], period, FIRST_EDGE + SWITCH_SETTLED)


def edge_delay(error, neutral, period):
    """Delay in [0, period) of the second reference edge that moves its pulse from error to neutral, in UI."""
    return (neutral - error) % 1.0 * period


# DECK

def reference_times(delay=0.0):
    """Rising reference edges: locked edges, the second and later ones delayed, a gap of MISSED_EDGES,
    then the return RETURN_UI late."""
    period = 1 / F_REF
    locked = [FIRST_EDGE] + [FIRST_EDGE + delay + k * period for k in range(1, LOCKED_EDGES)]
    back = locked[-1] + (MISSED_EDGES + 1) * period + RETURN_UI / F_OUT
    returned = [back + k * period for k in range(int(AFTER_RETURN) + 1)]
    return locked + returned, back + AFTER_RETURN * period


def reference_source(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + 25e-12:.6e} {vdd}",
                   f"{edge + 0.5 / F_REF - 25e-12:.6e} {vdd}", f"{edge + 0.5 / F_REF:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def lor_deck(setting, folder, band, fine, frac, state, delay=0.0, stop=None):
    """The whole transistor deck with the stopping reference and the loss-of-reference wrapper, run to
    the end of the reference or to an earlier stop."""
    edges, end = reference_times(delay)
    stop = stop or end
    trim = core.trim_reset()
    levels = core.code_levels(setting, band, fine, trim) | {"inj_en": setting["vdd"], "out_en": 0, "pw0": 0, "pw1": 0}
    control = core.logic(folder, COSIM, core.straps(band, fine, frac, LOCKED_GEAR, 1, trim),
                         core.start_levels(band, fine, trim), " " + " ".join(f"d{name}" for name in LOGIC_STATUS))
    text = core.deck(setting, "lor.sp", options=SHUNT, reference=reference_source(edges, setting["vdd"]), logic=control,
                     initial=core.initial(state | core.trim_state(trim, setting["vdd"], "xcore."), levels),
                     step=core.STEP, stop=stop)
    return text, edges, stop


# RUNS

def start_in_lock(setting):
    """Band, code, start state and delay of the second reference edge of a run that starts in lock.

    With the strobe trim preset the detectors balance at the neutral point, where the ring runs at
    its free-running frequency, so the whole core's fitted target code is the balanced code. A probe
    of the stop deck up to the second edge's pulse reads the ring's error there."""
    band, cpu = core.find_band(setting, SHUNT)
    state, used = core.core_start(setting, band, SHUNT)
    fit, more = core.find_code(setting, band, state, options=SHUNT)
    fine, frac = core.preset(fit["code"])

    stop = FIRST_EDGE + 1 / F_REF + AIM_AFTER
    folder = setting["dir"] / "aim"
    text, _, _ = lor_deck(setting, folder, band, fine, frac, state, 0.0, stop)
    _, raw, aim = spice.run(folder, "lor", text)
    core.reached(raw, stop, "the aim probe")
    error = first_pulse_error(raw, 1 / F_OUT)
    return {"band": band, "fine": fine, "frac": frac, "state": state, "aim_error_ui": error,
            "delay": edge_delay(error, core.NEUTRAL_GUESS_UI, 1 / F_OUT), "cpu": cpu + used + more + aim}


def stop_run(setting):
    """The whole transistor deck started in lock, the reference stopped and returned, and its figures."""
    start = start_in_lock(setting)
    band, fine, frac = start["band"], start["fine"], start["frac"]
    folder = setting["dir"] / "stop"
    text, edges, stop = lor_deck(setting, folder, band, fine, frac, start["state"], start["delay"])
    _, raw, cpu = spice.run(folder, "lor", text, minutes=120)
    core.reached(raw, stop, "the loss-of-reference run")

    time, vdd = raw["time"], setting["vdd"]
    period = 1 / F_REF
    refs = rises(time, raw["v(ref_in)"], vdd)
    if len(refs) != len(edges):
        raise spice.RunError(f"the reference gave {len(refs)} edges, {len(edges)} were sent")
    gap = reference_gap(refs)
    outputs = {f"q{k}": raw[f"v(q{k})"] for k in range(10)}

    ring = measure.diff_crossings(time, raw["v(xcore.ph0)"], raw["v(xcore.ph5)"], "rise", hysteresis=0.05)
    locked = refs[refs <= gap[0]][-LOCK_CHECKED - 1:]
    counts = np.histogram(ring, bins=locked)[0]
    return {"band": band, "fine": fine + frac / 32, "aim_error_ui": start["aim_error_ui"],
            "start_delay_ps": start["delay"] * 1e12, "start_error_ui": first_pulse_error(raw, 1 / F_OUT),
            "lock_slips": int(np.sum(counts != N)),
            "gate_open_cycles": (gap[0] - first_rise(time, raw["v(out_en_l)"], vdd, "out_en")) / period,
            "flags_before_stop": int(np.sum(rises(time, raw["v(lor_l)"], vdd) <= gap[0])),
            "block_cycles": cycles_to(time, raw["v(inj_en_l)"], vdd, gap, period, rising=False),
            "flag_cycles": cycles_to(time, raw["v(lor_l)"], vdd, gap, period),
            "gate_close_cycles": cycles_to(time, raw["v(out_en_l)"], vdd, gap, period, rising=False),
            "lor_held": int(np.interp(gap[1] + period, time, raw["v(lor_l)"]) > vdd / 2),
            "edges_after_return": edges_after(time, outputs, vdd, gap[1]),
            "min_pulse_stop_pct": shortest_pulse_pct(time, outputs, vdd, gap[0], time[-1], 1 / F_OUT),
            "start_cpu_s": start["cpu"], "stop_cpu_s": cpu}


def enable_sweep():
    """The output path's enable edge swept over one period, as the path bench runs it."""
    figures = output_path.Bench().gate()
    return {"min_pulse_sweep_pct": figures["gate_min_pulse_pct"], "sweep_errors": figures["gate_errors"]}


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    setting = spice.corner()
    if not COSIM.is_file():
        raise spice.RunError(f"{COSIM} is missing: run make cosim first")

    # Two simulations at a time before the stop run, which alone sets the bench's length.
    os.environ.setdefault("LOOP_WORKERS", "2")

    sweep = enable_sweep()
    sweep["sweep_cpu_s"] = child_cpu()
    print_figures(sweep)
    stop = stop_run(setting)
    print_figures(stop)

    # The rows hold only for a ring that was in lock before the stop and a sweep that gated cleanly.
    if stop["lock_slips"]:
        raise spice.RunError(f"the ring slipped {stop['lock_slips']} times in the last {LOCK_CHECKED} periods "
                             "before the stop, so the run did not start in lock")
    if sweep["sweep_errors"]:
        raise spice.RunError(f"the enable sweep of the output path counted {sweep['sweep_errors']:g} gating errors")
    print_figures({"min_pulse_pct": worst_pulse({"stop": stop["min_pulse_stop_pct"],
                                                  "sweep": sweep["min_pulse_sweep_pct"]}),
                   "lor_cpu_s": child_cpu()})


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.RunError, output_path.BenchError, ValueError) as error:
        print(f"lor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
