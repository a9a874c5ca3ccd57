import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from time import monotonic

import numpy as np

import core
import measure
import spice

F_REF = core.F_REF
N_AT = {"tt": 16, "ss": 18, "ff": 14}
LOCKED_GEAR = 3  # both loops in their tracking gears, as in a lock
SKIP = 4  # the test mode skips the 2nd, 6th, 10th and later reference edges after the reset
FIRST_EDGE = 1.8e-9  # nominal first reference edge, which injects; the aim probe delays it by up to a ring period
RING_FROM = 0.25e-9  # after the ring's move from the saved state's code to the presets
AIM_AFTER = 0.5e-9  # the aim probe stops this long after the first edge, past its pulse
# Edges in lock before the stop. The preset lock reaches out_en about 1.6 to 1.9 periods after the third
# edge, the first after the synchronised reset, so the gate is open for two periods before the stop, and
# the returned edge, the eighth, is one that the pattern injects.
LOCKED_EDGES = 7
MISSED = (8, 3, 2, 1)  # longest run first, since it sets the bench's length
RETURN_UI = 0.5
AFTER_RETURN = 1.25  # reference periods after the return, past the returned edge's pulse and the next edge
LAST_PULSE_SETTLED = 0.25  # reference periods after the last edge, past its pulse's pull on the ring
BOUND = os.environ.get("LOR_BOUND", "2.5p")  # the rows judge no picoseconds; 1.25p for a check of the bound
# At ff every whole-deck run of the CI runs of 8582196 and 2ae3825 stalled at 2.5 ps with a time step
# too small, some of them late in the run, so ff starts at the fine bound.
FINE_CORNERS = ("ff",)
STALLED = re.compile(r"(?i)timestep too small")
WORKERS = 4
WHOLE_GUARD_S = 240  # wall-clock seconds a simulated reference cycle, about three times the CPU in CI
LOGIC_STATUS = ["lock", "lor"]
# The loop's ring sweep has no operating point at ff in band 24, where gmin and source stepping both
# fail on the tap dummies' floating drain nodes, and the core decks hold the same dummies. A shunt of
# 1 G ohm on every node draws under a nanoampere.
SHUNT = ".option rshunt=1e9"

# ENABLE SWEEP
# The enable toggles every 2.05 output periods, so 20 toggles walk its edge once over a period.
EVENTS = 20
EVENT_PERIODS = 2
SWEEP_START = 1e-9  # after the ring's start from its .ic
SETTLE_PERIODS = 5
TAIL_PERIODS = 6
ENABLE_EDGE = 20e-12
# An enable move this close to the retiming edge may be taken a cycle either way, as by a synchroniser,
# so the periods that it reaches are not judged. At ss the flop took a move 15 ps ahead of its edge a
# cycle late.
SAMPLE_WINDOW = 25e-12


def corner_n(corner):
    if corner not in N_AT:
        raise spice.RunError(f"no N for corner {corner!r}")
    return N_AT[corner]


def cosim(n):
    return spice.ROOT / "build" / "cosim" / f"lor_n{n}" / "beaclk_lor_cosim.so"


def injects(edge):
    """Whether the skip pattern injects on the edge-th reference edge after the reset, from 1."""
    if edge < 1:
        raise ValueError(f"reference edge {edge} does not exist")
    return edge % SKIP != 2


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


def cycles_to(time, wave, vdd, gap, period, rising=True, after_return=False, name="the output"):
    """Reference periods from the last edge before the gap to the first move of a logic output inside it,
    or with after_return to its first move at all."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if (np.interp(gap[0], time, wave) > vdd / 2) == rising:
        raise ValueError(f"{name} is already {'high' if rising else 'low'} when the reference stops")
    moves = (rises if rising else falls)(time, wave, vdd)
    inside = moves[(moves > gap[0]) & ((moves < gap[1]) | after_return)]
    if inside.size == 0:
        raise ValueError(f"{name} did not move {'after' if after_return else 'while'} the reference was off")
    return float((inside[0] - gap[0]) / period)


def level_at(time, wave, vdd, moment):
    """1 for a logic output high at moment, else 0."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise ValueError(f"{moment:.4g} s lies outside the run")
    return int(np.interp(moment, time, wave) > vdd / 2)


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
        widths = measure.pulse_widths(time[inside], wave, vdd)
        if not widths:
            raise ValueError(f"{name} gave no whole pulse in the window")
        shortest.append(min(widths))
    return min(shortest) / period * 100


def shortest_pulse_start(time, outputs, vdd, start, stop):
    """Time at which the shortest whole high or low pulse of any output between start and stop begins."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    found = []
    for wave in outputs.values():
        wave = np.asarray(wave, dtype=float)[inside]
        edges = np.sort(np.concatenate([measure.level_crossings(time[inside], wave, vdd / 2, rising) for rising in (True, False)]))
        found += [(later - earlier, earlier) for earlier, later in zip(edges[:-1], edges[1:])]
    if not found:
        raise ValueError("no whole pulse in the window")
    return float(min(found)[1])


def worst_pulse(figures):
    """The smallest of the parts' shortest pulses."""
    return float(measure.worst(figures.values(), larger_is_worse=False))


def worst_flag(flags):
    """The latest flag over the runs whose flag rose, in periods. The longest stop must have one."""
    if not flags:
        raise ValueError("no run to take the flag from")
    longest = max(flags)
    if flags[longest] is None:
        raise ValueError(f"the flag did not rise in the run with {longest} missed edges")
    return float(measure.worst(value for value in flags.values() if value is not None))


def edges_after(time, outputs, vdd, moment):
    return sum(int(np.sum(rises(time, wave, vdd) > moment) + np.sum(falls(time, wave, vdd) > moment))
               for wave in outputs.values())


def pulses_between(found, start, stop):
    found = np.asarray(found, dtype=float)
    return int(np.sum((found >= start) & (found <= stop)))


# AIM
# The first reference edge injects, and a probe of the run's deck up to just past its pulse reads the
# free-running ring's error there. The edge is then delayed so that its pulse meets the ring at the
# neutral point, where a ring on its target frequency stands in lock.

def pulse_error(edges, pulse, period, start):
    """Error in UI of the free-running ring at one pulse (positive early), from its crossings
    between start and half a period before the pulse."""
    edges = np.asarray(edges, dtype=float)
    before = edges[(edges > start) & (edges < pulse - 0.5 * period)]
    if before.size < 4:
        raise ValueError(f"{before.size} ring crossings before the first pulse, at least 4 needed")
    slope, intercept = np.polyfit(np.arange(before.size), before, 1)
    return float(pulse - (intercept + slope * np.round((pulse - intercept) / slope))) / slope


def first_pulse_error(raw, first, period):
    """Error in UI of the ring at the first reference edge's pulse."""
    time = raw["time"]
    ring = measure.diff_crossings(time, raw["v(xcore.ph0)"], raw["v(xcore.ph5)"], "rise", hysteresis=0.05)
    found = core.pulses(raw, "xcore.")
    found = found[(found > first) & (found < first + 0.5 / F_REF)]
    if found.size != 1:
        raise ValueError(f"the first reference edge gave {found.size} injection pulses, not one")
    return pulse_error(ring, found[0], period, RING_FROM)


def edge_delay(error, neutral, period):
    """Delay in [0, period) of the first reference edge that moves its pulse from error to neutral, in UI."""
    return (neutral - error) % 1.0 * period


# DECKS

def reference_times(first, missed, n):
    """Rising reference edges: LOCKED_EDGES in lock from first, a gap of missed edges, then the return
    RETURN_UI ring periods late, and the run's stop."""
    period = 1 / F_REF
    locked = [first + k * period for k in range(LOCKED_EDGES)]
    back = locked[-1] + (missed + 1) * period + RETURN_UI / (n * F_REF)
    returned = [back + k * period for k in range(int(AFTER_RETURN) + 1)]
    return locked + returned, back + AFTER_RETURN * period


def reference_source(edges, vdd):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + 25e-12:.6e} {vdd}",
                   f"{edge + 0.5 / F_REF - 25e-12:.6e} {vdd}", f"{edge + 0.5 / F_REF:.6e} 0"]
    return "PWL(" + " ".join(points) + ")"


def lor_deck(setting, folder, start, n, edges, stop, bound=BOUND):
    """The whole transistor deck in lock from the start's codes and state, with the reference's edges and
    the loss-of-reference logic at N = n."""
    vdd, trim = setting["vdd"], core.trim_reset()
    band, fine, frac = start["band"], start["fine"], start["frac"]
    levels = core.code_levels(setting, band, fine, trim) | {"inj_en": vdd, "out_en": 0, "pw0": 0, "pw1": 0}
    control = core.logic(folder, cosim(n), core.straps(band, fine, frac, LOCKED_GEAR, 1, trim, lock=1),
                         core.start_levels(band, fine, trim), " " + " ".join(f"d{name}" for name in LOGIC_STATUS))
    return core.deck(setting, "lor.sp", options=SHUNT, reference=reference_source(edges, vdd), logic=control,
                     initial=core.initial(start["state"] | core.trim_state(trim, vdd, "xcore."), levels),
                     step=bound, stop=stop)


def enable_times(n):
    period = 1 / (n * F_REF)
    first = SWEEP_START + SETTLE_PERIODS * period
    times = [first + k * (EVENT_PERIODS + 1 / EVENTS) * period for k in range(EVENTS)]
    return times, times[-1] + TAIL_PERIODS * period


def enable_source(times, vdd):
    points = ["0 0"]
    for k, moment in enumerate(times):
        before, after = (0, vdd) if k % 2 == 0 else (vdd, 0)
        points += [f"{moment:.6e} {before}", f"{moment + ENABLE_EDGE:.6e} {after}"]
    return "PWL(" + " ".join(points) + ")"


def sweep_deck(setting, band, fine, n):
    """The free-running ring at the start's codes, with the core's taps and gate, under a swept enable."""
    codes = [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(7)]
    levels = [(band >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(7)]
    sources = "\n".join(f"V{name} {name} 0 {setting['vdd'] if level else 0}" for name, level in zip(codes, levels))
    times, stop = enable_times(n)
    return core.deck(setting, "gate_sweep.sp", options=SHUNT, codes=sources, enable=enable_source(times, setting["vdd"]),
                     step=core.STEP, stop=stop), times, stop


# RUNS

def start_in_lock(setting, n):
    """Band, codes and state of the start in lock, and the first reference edge aimed at the neutral point."""
    band, cpu = core.find_band(setting, SHUNT, n, ends=True)
    state, used = core.core_start(setting, band, SHUNT)
    fit, more = core.find_code(setting, band, state, options=SHUNT, n=n)
    fine, frac = core.preset(fit["code"])
    start = {"band": band, "fine": fine, "frac": frac, "state": state}

    stop = FIRST_EDGE + AIM_AFTER
    raw, aim, _ = run_whole(setting, setting["dir"] / "aim", start, n, [FIRST_EDGE], stop)
    period = 1 / core.frequency(fit, fit["code"])
    error = first_pulse_error(raw, FIRST_EDGE, period)
    return start | {"code": fit["code"], "aim_error_ui": error,
                    "first": FIRST_EDGE + edge_delay(error, core.NEUTRAL_GUESS_UI, period), "cpu": cpu + used + more + aim}


def first_bound(corner):
    """The bound a whole-deck run starts at: 1.25 ps at ff, BOUND elsewhere unless LOR_BOUND is set."""
    if corner in FINE_CORNERS and "LOR_BOUND" not in os.environ:
        return core.STEP
    return BOUND


def run_whole(setting, folder, start, n, edges, stop):
    """(raw, CPU, bound) of one whole-deck run. A run that stalls at the coarse bound, as the loop's
    ten-cycle runs did at ff, is made again at 1.25 ps, and the stalled attempt's CPU is not counted."""
    for bound in dict.fromkeys((first_bound(setting["corner"]), core.STEP)):
        try:
            _, raw, cpu = spice.run(folder, "lor", lor_deck(setting, folder, start, n, edges, stop, bound),
                                    core.guard(stop, WHOLE_GUARD_S))
        except spice.RunError as error:
            if bound == core.STEP or not STALLED.search(str(error)):
                raise
            print(f"lor bench: the run in {folder.name} stalled at the {bound} bound, so it is made again at "
                  f"{core.STEP}", file=sys.stderr)
            continue
        core.reached(raw, stop, f"the run in {folder.name}")
        return raw, cpu, bound


def stop_figures(raw, edges, missed, n, vdd):
    """Figures of one run that stops the reference after missed edges and returns it."""
    time = raw["time"]
    period, ui = 1 / F_REF, 1 / (n * F_REF)
    refs = rises(time, raw["v(ref_in)"], vdd)
    if len(refs) != len(edges):
        raise spice.RunError(f"the reference gave {len(refs)} edges, {len(edges)} were sent")
    gap = reference_gap(refs)
    outputs = {f"q{k}": raw[f"v(q{k})"] for k in range(10)}

    # Lock before the stop: N ring cycles and N/8 prescaler cycles accumulated in every reference cycle
    locked = refs[refs <= gap[0]]
    ring = measure.diff_crossings(time, raw["v(xcore.ph0)"], raw["v(xcore.ph5)"], "rise", hysteresis=0.05)
    counts = core.edges_per_cycle(ring, locked)
    divided = rises(time, raw["v(clk_div)"], vdd)
    pulses = core.pulses(raw, "xcore.")
    # The flag of a reference back after three missed edges can still rise after the return, since the
    # watchdog sees the returned edge through its synchroniser, so it is read to the end of the run.
    # The longest stop must flag before its return.
    try:
        flag = cycles_to(time, raw["v(lor_l)"], vdd, gap, period, after_return=missed != max(MISSED), name="lor")
    except ValueError:
        if missed == max(MISSED):
            raise
        flag = None
    figures = {"count_errors": int(np.sum(counts != n)),
               "divider_errors": measure.divider_errors(divided, locked, n / 8),
               "start_error_ui": first_pulse_error(raw, refs[0], ui),
               "gate_open_cycles": (gap[0] - first_rise(time, raw["v(out_en_l)"], vdd, "out_en")) / period,
               "gate_close_cycles": cycles_to(time, raw["v(out_en_l)"], vdd, gap, period, rising=False, name="out_en"),
               "block_cycles": cycles_to(time, raw["v(inj_en_l)"], vdd, gap, period, rising=False, name="inj_en"),
               "out_en_at_return": level_at(time, raw["v(out_en_l)"], vdd, gap[1]),
               "inj_en_at_return": level_at(time, raw["v(inj_en_l)"], vdd, gap[1]),
               "pulses_after_return": pulses_between(pulses, gap[1], time[-1]),
               "output_edges_after_return": edges_after(time, outputs, vdd, gap[1]),
               "min_pulse_pct": shortest_pulse_pct(time, outputs, vdd, gap[0], time[-1], ui),
               "min_pulse_at_cycles": (shortest_pulse_start(time, outputs, vdd, gap[0], time[-1]) - gap[0]) / period,
               "min_pulse_gap_pct": shortest_pulse_pct(time, outputs, vdd, gap[0] + LAST_PULSE_SETTLED * period, time[-1], ui)}
    return figures, flag


def sweep_figures(raw, times, vdd, n):
    """Shortest output pulse over the enable sweep, and the periods in which an output did not follow
    the enable at the gate's latency."""
    time = raw["time"]
    samples = measure.sample(time, raw["v(xtaps.bph3)"], raw["v(out_en)"], vdd, SAMPLE_WINDOW)
    shortest, errors = [], 0
    for k in range(10):
        out = raw[f"v(q{k})"]
        shortest += measure.pulse_widths(time, out, vdd, start=times[0])
        errors += measure.follow_errors(samples, measure.pulses(time, raw[f"v(xtaps.bph{k})"], out, vdd), start=times[0])
    if not shortest:
        raise ValueError("the gate outputs gave no pulse in the enable sweep")
    return {"sweep_min_pulse_pct": min(shortest) * n * F_REF * 100, "sweep_errors": errors}


def missed_counts():
    """The stops to run, all of MISSED unless LOR_MISSED names some, for a check of one run."""
    given = os.environ.get("LOR_MISSED")
    if not given:
        return MISSED
    try:
        chosen = tuple(int(part) for part in given.split(","))
    except ValueError:
        raise spice.RunError(f"LOR_MISSED={given!r} is not a list of missed edge counts") from None
    if not chosen or not set(chosen) <= set(MISSED):
        raise spice.RunError(f"LOR_MISSED={given!r} names counts outside {MISSED}")
    return chosen


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    began = monotonic()
    setting = spice.corner()
    n = corner_n(setting["corner"])
    if not cosim(n).is_file():
        raise spice.RunError(f"{cosim(n)} is missing: run make cosim first")
    vdd = setting["vdd"]

    os.environ.setdefault("LOOP_WORKERS", str(WORKERS))
    start = start_in_lock(setting, n)
    spice.print_figures({"n": n, "band": start["band"], "fine": start["fine"] + start["frac"] / 32, "fine_target": start["code"],
                   "aim_error_ui": start["aim_error_ui"], "first_edge_ns": start["first"] * 1e9, "start_cpu_s": start["cpu"]})

    # Each stop is a run of its own from the shared start, since after a stop the gate stays closed until
    # a new lock, which a whole-deck run never reaches. The stop runs and the sweep share four workers,
    # the sweep after the shortest stop run.
    chosen = missed_counts()
    plans = {missed: reference_times(start["first"], missed, n) for missed in chosen}
    sweep_text, times, sweep_stop = sweep_deck(setting, start["band"], start["fine"], n)

    def whole(missed):
        edges, stop = plans[missed]
        return run_whole(setting, setting["dir"] / f"stop_{missed}", start, n, edges, stop)

    def sweep():
        _, raw, cpu = spice.run(setting["dir"] / "sweep", "gate_sweep", sweep_text)
        core.reached(raw, sweep_stop, "the enable sweep")
        return raw, cpu

    with ThreadPoolExecutor(WORKERS) as pool:
        stops = {missed: pool.submit(whole, missed) for missed in chosen}
        swept = pool.submit(sweep)
        stops = {missed: future.result() for missed, future in stops.items()}
        swept = swept.result()

    pulses, flags, slips, cpu = {}, {}, 0, start["cpu"]
    for missed, (raw, used, bound) in stops.items():
        figures, flags[missed] = stop_figures(raw, plans[missed][0], missed, n, vdd)
        cycles = plans[missed][1] * F_REF
        if flags[missed] is not None:
            figures["flag_cycles"] = flags[missed]
        figures |= {"cpu_s": used, "cpu_per_cycle_s": used / cycles, "bound_ps": float(bound.rstrip("p"))}
        spice.print_figures({f"stop{missed}_{name}": value for name, value in figures.items()})
        pulses[f"stop{missed}"] = figures["min_pulse_pct"]
        slips += figures["count_errors"] + figures["divider_errors"]
        cpu += used
    sweep = sweep_figures(swept[0], times, vdd, n) | {"sweep_cpu_s": swept[1]}
    spice.print_figures(sweep)
    pulses["sweep"] = sweep["sweep_min_pulse_pct"]
    cpu += swept[1]

    # The rows hold only for a ring that was in lock before the stop and a sweep that gated cleanly.
    if slips:
        raise spice.RunError(f"{slips} ring or prescaler counts were off before the stop, so a run did not start in lock")
    if sweep["sweep_errors"]:
        raise spice.RunError(f"the enable sweep counted {sweep['sweep_errors']} periods where the gate did not follow it")

    figures = {"min_pulse_pct": worst_pulse(pulses)}
    if max(MISSED) in chosen:
        figures["flag_cycles"] = worst_flag(flags)
    else:
        print(f"lor bench: LOR_MISSED={os.environ['LOR_MISSED']} leaves out the run that the flag is taken from",
              file=sys.stderr)
    spice.print_figures(figures | {"runs_cpu_s": cpu, "lor_cpu_s": child_cpu(), "lor_wall_s": monotonic() - began})


if __name__ == "__main__":
    try:
        main()
    except (spice.RunError, ValueError) as error:
        print(f"lor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
