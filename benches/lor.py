import math
import re
import resource
import sys

import numpy as np

import loop
import measure
import path as output_path
import spice

F_REF = loop.F_REF
F_OUT = loop.F_OUT
N = loop.N
COSIM = spice.ROOT / "build" / "cosim" / "beaclk_lor_cosim.so"
FIRST_EDGE = 1.6e-9  # earliest first edge, after the logic's reset release, since the preset hold counts edges from there
LOCKED_EDGES = 8  # the preset hold ends on the eighth edge, and injection is the product's from then on
MISSED_EDGES = 8
RETURN_UI = 0.5
AFTER_RETURN = 4.25  # reference periods, past the acknowledge and the first injection after it
LOCK_CHECKED = 3  # reference periods before the stop whose ring edges are counted
GRID_START = 0.4e-9  # the ring's first crossings still carry the start from the saved state
AIM_AFTER = 0.5e-9  # the aim probe stops this long after its first reference edge, past the first pulse
LOGIC_STATUS = ["lock", "lor"]
PROBES = ["ref_in", "lor_l", "lock_l", "out_en_l", "inj_en_l", "xcore.ph0", "xcore.ph5", "xcore.inj", "xcore.injb", "clk_div"]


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

def neutral_point(errors, shifts):
    """Ring error in UI at which a pulse moves the ring by nothing, interpolated between the two
    shots about the point where the shift turns from an advance into a retard."""
    errors, shifts = np.asarray(errors, dtype=float), np.asarray(shifts, dtype=float)
    if errors.size < 2 or errors.shape != shifts.shape or not np.all(np.isfinite(errors + shifts)):
        raise ValueError("the shots give no usable error and shift pairs")
    order = np.argsort(errors)
    errors, shifts = errors[order], shifts[order]
    for k in range(errors.size - 1):
        if shifts[k] > 0 >= shifts[k + 1]:
            share = shifts[k] / (shifts[k] - shifts[k + 1])
            return float(errors[k] + share * (errors[k + 1] - errors[k])) / (2 * math.pi)
    raise ValueError("no pair of shots brackets the neutral point")


def first_edge(grid, delay, neutral, earliest=FIRST_EDGE):
    """First reference edge at or after earliest whose pulse meets the ring's free-running
    crossings (intercept, period) at the neutral error, in UI."""
    intercept, period = grid
    offset = neutral * period - delay
    crossing = intercept + period * math.ceil((earliest - offset - intercept) / period)
    return crossing + offset


def pulse_error(edges, pulse, period, start=GRID_START):
    """Error in UI of the free-running ring at one pulse (positive early), from its crossings
    between start and half a period before the pulse."""
    edges = np.asarray(edges, dtype=float)
    before = edges[(edges > start) & (edges < pulse - 0.5 * period)]
    if before.size < 4:
        raise ValueError(f"{before.size} ring crossings before the first pulse, at least 4 needed")
    slope, intercept = np.polyfit(np.arange(before.size), before, 1)
    return float(pulse - (intercept + slope * np.round((pulse - intercept) / slope))) / slope


def first_pulse_error(raw, first, period):
    """Error in UI of the ring at the first pulse after the reference edge at first."""
    time = raw["time"]
    ring = measure.diff_crossings(time, raw["v(xcore.ph0)"], raw["v(xcore.ph5)"], "rise", hysteresis=0.05)
    found = measure.crossings(time, raw["v(xcore.inj)"] - raw["v(xcore.injb)"], 0.0, "rise")
    found = found[found > first]
    if found.size == 0:
        raise ValueError("the first reference edge gave no injection pulse")
    return pulse_error(ring, found[0], period)


# DECK

def reference_times(first=FIRST_EDGE):
    """Rising reference edges: locked edges, a gap of MISSED_EDGES, then the return RETURN_UI late."""
    period = 1 / F_REF
    locked = [first + k * period for k in range(LOCKED_EDGES)]
    back = locked[-1] + (MISSED_EDGES + 1) * period + RETURN_UI / F_OUT
    returned = [back + k * period for k in range(int(AFTER_RETURN) + 1)]
    return locked + returned, back + AFTER_RETURN * period


def reference_source(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + 25e-12:.6e} {vdd}",
                   f"{edge + 0.5 / F_REF - 25e-12:.6e} {vdd}", f"{edge + 0.5 / F_REF:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def replace_once(text, pattern, new, what):
    found = re.subn(pattern, lambda _: new, text, flags=re.M)
    if found[1] != 1:
        raise spice.RunError(f"the loop's transistor deck has {found[1]} {what}, one expected")
    return found[0]


def lor_deck(setting, band, fine, frac, state, first, stop=None):
    """The loop's whole transistor deck with the stopping reference and the loss-of-reference wrapper,
    run to the end of the reference or to an earlier stop."""
    edges, end = reference_times(first)
    stop = stop or end
    text = loop.transistor_deck(setting, band, fine, frac, state, first, stop)
    text = replace_once(text, r"PULSE\([^)]*\)", reference_source(edges, setting["vdd"]), "reference pulse sources")
    text = replace_once(text, re.escape(str(loop.COSIM)), str(COSIM), "co-simulation libraries")
    outputs = " ".join(f"d{name}" for name in loop.LOGIC_OUTPUTS)
    status = " ".join(f"d{name}" for name in LOGIC_STATUS)
    text = replace_once(text, re.escape(f"[{outputs}]"), f"[{outputs} {status}]", "logic output lists")

    # Status outputs drive only their wire loads.
    bridges = "".join(f"Adac_{name} [d{name}] [{name}_l] dac_low\nCw_{name}_l {name}_l 0 {{0.15f*cap_scale}}\n"
                      for name in LOGIC_STATUS)
    text = replace_once(text, r"^\.tran .*$", f"{bridges}.tran {loop.STEP} {stop}", ".tran lines")
    probes = " ".join(f"v({name})" for name in PROBES + [f"q{k}" for k in range(10)])
    text = replace_once(text, r"^write transistor\.raw .*\n(\+.*\n)*", f"write lor.raw {probes}\n", "write lines")
    return text.replace("* transistor run", "* loss of reference", 1), edges, stop


# RUNS

def shunted(deck):
    """A deck builder whose decks carry a shunt conductance on every node.

    The loop's ring sweep has no operating point at ff in band 24, where gmin and source stepping
    both fail on the tap dummies' floating drain nodes, and the core decks hold the same dummies.
    1 G ohm draws under a nanoampere a node."""
    def build(*args):
        text = deck(*args)
        title, rest = text.split("\n", 1)
        return f"{title}\n.option rshunt=1e9\n{rest}"
    return build


def start_in_lock(setting):
    """Band, code, start state, neutral point and first reference edge of a run that starts in lock.

    With the strobe trim preset the detectors balance at the neutral point, where the ring runs at
    its free-running frequency, so the whole core's fitted target code is the balanced code. Single
    transistor injections give the neutral point, the pulse's delay and the ring's crossings, and
    a probe of the stop deck up to its first pulse corrects the first edge by what it missed."""
    band, cpu = loop.find_band(setting)
    state, used = loop.core_start(setting, band)
    fit, more = loop.find_code(setting, band, state)
    fine, frac = loop.preset(fit["code"])
    shot = loop.strength(setting, fit, state)
    cpu += used + more + shot["cpu"]
    neutral = neutral_point(shot["errors"], shot["shifts"])
    period = shot["grid"][1]
    first = first_edge(shot["grid"], shot["delay"], neutral, FIRST_EDGE + period / 2)

    deck, _, stop = lor_deck(setting, band, fine, frac, state, first, first + AIM_AFTER)
    _, raw, used = spice.run(setting["dir"] / "aim", "lor", deck)
    loop.reached(raw, stop, "the aim probe")
    missed = (first_pulse_error(raw, first, period) - neutral + 0.5) % 1 - 0.5
    first -= missed * period
    return {"band": band, "fine": fine, "frac": frac, "state": state, "neutral": neutral,
            "period": period, "first": first, "missed": missed, "cpu": cpu + used}


def stop_run(setting):
    """The whole transistor deck started in lock, the reference stopped and returned, and its figures."""
    start = start_in_lock(setting)
    band, fine, frac = start["band"], start["fine"], start["frac"]
    deck, edges, stop = lor_deck(setting, band, fine, frac, start["state"], start["first"])
    _, raw, cpu = spice.run(setting["dir"] / "stop", "lor", deck, minutes=120)
    loop.reached(raw, stop, "the loss-of-reference run")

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
    return {"band": band, "fine": fine + frac / 32, "neutral_ui": start["neutral"], "aim_error_ui": start["missed"],
            "start_error_ui": first_pulse_error(raw, start["first"], start["period"]) - start["neutral"],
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
    loop.WORKERS = 2
    for name in ("sweep_deck", "start_deck", "free_deck", "strength_deck", "transistor_deck"):
        setattr(loop, name, shunted(getattr(loop, name)))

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
