import json
import math
import os
import re
import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "jitter"
RING = spice.ROOT / "netlists" / "ring_osc.sp"
WORKERS = 2

F_REF = 250e6
N_VALUES = (14, 16, 18)
N_KICKS = (14, 18)  # the ring's sensitivity is measured at these codes, and N = 16 lies between
SKIP_PERIODS = (4, 16)
BAND = (1e4, 125e6)
CURVE_POINTS = 400
REFERENCE_PROFILE = ((1e4, -130.0), (1e5, -145.0), (1e6, -155.0))
REFERENCE_FLOOR = -160.0
ALIASES = 40
SIDES = ("beta_early", "beta_late", "model_beta_early", "model_beta_late")

# Kick run
STEP = 1e-12
SETTLE = 2e-9
KICKS = 12
KICK_PERIODS = 3
KICK_WALK = (math.sqrt(5) - 1) / 2  # golden-ratio steps spread the kicks over the cycle whatever the exact period
KICK_CHARGE = 30e-18
KICK_WIDTH = 2e-12
VRING_KICKS = 1
VRING_SPACING = 2.0e-9
VRING_CHARGE = 0.5e-15
SETTLED_AFTER = 2.5  # periods from a kick to the first averaged edge, as charge in the supply relaxes in 0.2 ns
VRING_SETTLED_AFTER = 1.5e-9

# Noise runs
NOISE_SWEEP = "dec 10 1k 10g"
PAIRS = (("ph0", "ph5"), ("ph6", "ph1"), ("ph2", "ph7"), ("ph8", "ph3"), ("ph4", "ph9"))
GATE_INPUT = "0.86f"  # output gate's phase input at tt, from the path bench


class JitterError(RuntimeError):
    pass


# NETLIST TEXT

def subckt(text, name):
    """Ports and device lines of one .subckt, continuation lines joined and comments dropped."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends\b", text)
    if not match:
        raise JitterError(f"no subckt {name}")
    body = re.sub(r"\n\+", " ", match[1])
    lines = [line.split(";")[0].strip() for line in body.split("\n")]
    header, *devices = [line for line in lines if line and not line.startswith("*")]
    if "=" in header:
        raise JitterError(f"subckt {name} takes parameters, which flatten() does not handle")
    return header.split(), devices


def node_count(words):
    """How many nets a device line connects."""
    kind = words[0][0].upper()
    if kind in "NM":
        return 4
    if kind in "RCLVI":
        return 2
    if kind == "X":
        return len([word for word in words[1:] if "=" not in word]) - 1
    raise JitterError(f"cannot read the nets of '{' '.join(words)}'")


def flatten(text, name, nodes, tag):
    """The devices of subckt `name` placed at the top level. Ports connect as `nodes` says and every
    internal net and device name gets the suffix `tag`, so a noise deck can hold each net."""
    ports, devices = subckt(text, name)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise JitterError(f"{name}: no connection for {missing}")

    def net(word):
        if word in nodes:
            return nodes[word]
        return word if word == "0" else f"{word}_{tag}"

    lines = []
    for line in devices:
        words = line.split()
        count = node_count(words)
        lines.append(" ".join([f"{words[0]}_{tag}"] + [net(word) for word in words[1:1 + count]] + words[1 + count:]))
    return "\n".join(lines)


def nets(flat):
    """Every net that the device lines of a flattened block touch."""
    found = set()
    for line in flat.split("\n"):
        words = line.split()
        found.update(words[1:1 + node_count(words)])
    return sorted(found - {"0"})


# DECK PIECES

def fill(template, **values):
    return Template((DECKS / template).read_text()).substitute(values)


def code_sources(band, fine):
    names = [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(7)]
    levels = [(band >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(7)]
    return "\n".join(f"V{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in zip(names, levels))


def ring_text():
    """ring_osc with its header supply brought out as the top-level net vring."""
    text = RING.read_text()
    ports, _ = subckt(text, "ring_osc")
    return flatten(text, "ring_osc", {port: port for port in ports} | {"vss": "0", "vring": "vring"}, "ring")


def buffer_instance(cells, name, nodes):
    """One phase buffer instance, its ports in the order of the cell's own header."""
    ports, _ = subckt(cells, "phase_buf")
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise JitterError(f"phase_buf has ports {missing} that the bench does not drive")
    return f"{name} {' '.join(nodes[port] for port in ports)} phase_buf"


def buffer_loads(cells):
    """A phase buffer on every ring node, each output loaded as in the core by a prescaler clock input,
    a detector input, real or dummy, and the output gate."""
    return "\n".join(buffer_instance(cells, f"Xbuf{k}", {"in": f"ph{k}", "inb": f"ph{(k + 5) % 10}", "out": f"bph{k}",
                                                         "vdd": "vdd", "vss": "0"}) + "\n"
                     f"Ndp{k} vdd bph{k} vdd vdd pmos_rvt l=20n nfin=4\n"
                     f"Ndn{k} 0 bph{k} 0 0 nmos_rvt l=20n nfin=3\n"
                     f"Ndd{k} 0 bph{k} 0 0 nmos_lvt l=40n nfin=2\n"
                     f"Cg{k} bph{k} 0 {{{GATE_INPUT}*cap_scale}}\n"
                     f"Cw{k} bph{k} 0 {{0.15f*cap_scale}}" for k in range(10))


def pulses(times, charge, width):
    """PWL text of triangular current pulses, each carrying `charge` (zero for the reference run)."""
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - width / 2, 0.0), (time, 2 * charge / width), (time + width / 2, 0.0)]
    return " ".join(f"{time:.6e} {current:.6e}" for time, current in points)


# RING KICKS

KICK_SAVES = [f"v(ph{k})" for k in range(10)] + ["v(vring)"]


def kick_plan(f_ring):
    """Kick instants: KICKS on ph0 that walk across the period, then VRING_KICKS on the ring supply.
    f_ring must be the ring's own frequency within about 1 %, since a few % of error turns the
    golden-ratio walk into steps near half a period and leaves gaps in the cycle."""
    period = 1 / f_ring
    node = SETTLE + np.arange(KICKS) * (KICK_PERIODS + KICK_WALK) * period
    supply_start = node[-1] + KICK_PERIODS * period
    supply = supply_start + np.arange(VRING_KICKS) * (VRING_SPACING + period / VRING_KICKS)
    return {"node": node, "supply": supply, "stop": supply[-1] + VRING_SPACING, "period": period}


def kick_deck(setting, netlist, cells, ring, plan, name, kicked):
    fine = int(round(ring["code"]))
    scale = 1.0 if kicked else 0.0
    return fill("kicks.sp", title=f"band {ring['band']} fine {fine}, {'kicked' if kicked else 'reference'}",
                header=setting["header"], netlist=netlist, codes=code_sources(ring["band"], fine), ring=ring_text(),
                buffers=buffer_loads(cells),
                kick_wave=pulses(plan["node"], scale * KICK_CHARGE, KICK_WIDTH),
                vring_wave=pulses(plan["supply"], scale * VRING_CHARGE, KICK_WIDTH),
                step=f"{STEP:.3e}", stop=f"{plan['stop']:.6e}", name=name, saves=" ".join(KICK_SAVES))


def crossing_times(raw):
    """Crossings of the five stage pairs, one array for each pair and direction."""
    return [measure.diff_crossings(raw["time"], raw[f"v({a})"], raw[f"v({b})"], edge)
            for a, b in PAIRS for edge in ("rise", "fall")]


def edge_delays(base, kicked):
    """(time, delay of the kicked run's edge against the reference run's) for every crossing."""
    times, delays = [], []
    for reference, shifted in zip(crossing_times(base), crossing_times(kicked)):
        count = min(len(reference), len(shifted))
        if count < 10 or abs(len(reference) - len(shifted)) > 1:
            raise JitterError(f"the kicked run gave {len(shifted)} crossings against {len(reference)}")
        times.append(reference[:count])
        delays.append(shifted[:count] - reference[:count])
    order = np.argsort(np.concatenate(times))
    return np.concatenate(times)[order], np.concatenate(delays)[order]


def settled_delays(times, delays, starts, stops):
    """Mean delay in each window, which must hold at least three edges."""
    means = []
    for start, stop in zip(starts, stops):
        inside = (times > start) & (times < stop)
        if inside.sum() < 3:
            raise JitterError(f"only {inside.sum()} edges between {start:.4g} and {stop:.4g} s")
        means.append(delays[inside].mean())
    return np.array(means)


def sensitivity(base, kicked, plan, f_ring):
    """Phase shift per charge (rad/C) of each node kick with its place in the cycle, and the ring
    supply's mean phase shift per charge."""
    if base["time"][-1] < 0.999 * plan["stop"] or kicked["time"][-1] < 0.999 * plan["stop"]:
        raise JitterError("a kick run stopped before its end")
    period = plan["period"]
    times, delays = edge_delays(base, kicked)
    omega = 2 * math.pi * f_ring

    # node kicks
    node = plan["node"]
    ends = np.append(node[1:], plan["supply"][0]) - 0.1 * period
    after = settled_delays(times, delays, node + SETTLED_AFTER * period, ends)
    before = np.concatenate([[0.0], after[:-1]])
    shift = -omega * (after - before) / KICK_CHARGE

    # supply kicks
    supply = plan["supply"]
    ends = np.append(supply[1:], plan["stop"]) - 0.1 * period
    settled = settled_delays(times, delays, supply + VRING_SETTLED_AFTER, ends)
    steps = np.diff(np.concatenate([[after[-1]], settled]))
    supply_shift = -omega * steps / VRING_CHARGE

    # supply relaxation, from the 63 % point of the first supply kick's delay
    inside = (times > supply[0]) & (times < ends[0])
    rise = (delays[inside] - after[-1]) / steps[0]
    reached = np.flatnonzero(rise >= 1 - math.exp(-1))
    if reached.size == 0:
        raise JitterError("the ring supply kick never settled")
    relaxation = times[inside][reached[0]] - supply[0]

    # place of each node kick in the cycle, from the reference run's rising ph0 crossings
    rises = measure.diff_crossings(base["time"], base["v(ph0)"], base["v(ph5)"], "rise")
    last = rises[np.searchsorted(rises, node) - 1]
    phase = ((node - last) / period) % 1.0
    return {"phase": phase, "node_rad_per_c": shift, "supply_rad_per_c": supply_shift,
            "supply_relaxation_s": relaxation}


# HELD-NET NOISE
# Every net of a block is held at the voltages of one instant of its transient, so each device sits
# at that bias, and the noise current that the devices drive into a sensed net flows in its source.

def held_deck(setting, netlist, title, block, points, sensed, fixed=""):
    """points: list of {net: volts}, the same nets each time. sensed: list (one per point) of nets
    whose DC current and short-circuit noise current are written."""
    held = sorted(points[0])
    every = sorted({net for nets in sensed for net in nets})
    steps = []
    for index, (point, nets) in enumerate(zip(points, sensed)):
        steps += [f"alter vh_{net} dc = {point[net]:.6e}" for net in held]
        steps += ["op"] + [f"let c_{net} = vh_{net}#branch\necho current {index} {net} $&c_{net}" for net in nets]
        steps += [f"destroy all\nnoise v(s_{net}) vdd {NOISE_SWEEP}\nsetplot noise1\n"
                  f"wrdata noise_{index}_{net}.txt onoise_spectrum\ndestroy all" for net in nets]
    return fill("held.sp", title=title, header=setting["header"], netlist=netlist, fixed=fixed, block=block,
                holds="\n".join(f"Vh_{net} {net} 0 {points[0][net]:.6e}" for net in held),
                senses="\n".join(f"Hs_{net} s_{net} 0 Vh_{net} 1" for net in every),
                steps="\n".join(steps))


def read_spectrum(path):
    """(frequency, one-sided noise density, A^2/Hz from a sensed current or V^2/Hz from a node) from one
    wrdata file."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise JitterError(f"unreadable noise spectrum {path}: {error}") from None
    if names[:2] != ["frequency", "onoise_spectrum"] or rows.shape[0] < 10 or rows.shape[1] < 2:
        raise JitterError(f"{path} is not a noise spectrum ({names}, {rows.shape})")
    frequency, density = rows[:, 0], rows[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError(f"{path} holds a garbled noise spectrum")
    return frequency, density ** 2


def held_noise(setting, netlist, folder, title, block, points, sensed, fixed=""):
    """Run a held deck. Returns, per point, {net: (DC current, frequency, A^2/Hz)} and the CPU time."""
    log, _, cpu = spice.run(folder, "held", held_deck(setting, netlist, title, block, points, sensed, fixed),
                             raw=False)
    currents = {(int(index), net): float(value)
                for index, net, value in re.findall(r"(?m)^current (\d+) (\S+) (\S+)\s*$", log)}
    found = []
    for index, nets in enumerate(sensed):
        entry = {}
        for net in nets:
            if (index, net) not in currents:
                raise JitterError(f"{title}: no DC current for {net} at point {index}; see {folder}")
            entry[net] = (currents[index, net], *read_spectrum(Path(folder) / f"noise_{index}_{net}.txt"))
        found.append(entry)
    return found, cpu


def white_and_flicker(frequency, density):
    """(A, B) of density = A + B / f, fitted by relative error over the whole sweep."""
    basis = np.column_stack([np.ones_like(frequency), 1 / frequency]) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
    if white <= 0:
        raise JitterError(f"noise spectrum without a white floor (A = {white:.3g})")
    return white, max(flicker, 0.0)


# SPECTRA AND TRANSFER

def reference_dbc(frequency):
    """Reference phase noise in dBc/Hz: straight in log frequency between the profile's points, and
    on from the last point at the last slope until it meets the floor."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0):
        raise JitterError("reference profile asked at a frequency of zero or less")
    decades = np.log10([point for point, _ in REFERENCE_PROFILE])
    levels = np.array([level for _, level in REFERENCE_PROFILE])
    slope = (levels[-1] - levels[-2]) / (decades[-1] - decades[-2])
    x = np.log10(frequency)
    inside = np.interp(x, decades, levels)
    beyond = levels[-1] + slope * (x - decades[-1])
    return np.maximum(np.where(x > decades[-1], beyond, inside), REFERENCE_FLOOR)


def injection_transfer(frequency, beta, f_ref=F_REF):
    """(reference, ring) transfers of the injection, sampled once a reference cycle.

    Each injection removes beta of the phase error, and the ring free-runs in between:
    theta[n+1] = (1 - beta) (theta[n] + ring step) + beta N theta_ref[n+1]."""
    if not 0 <= beta <= 1:
        raise JitterError(f"injection strength {beta} is outside 0 to 1")
    z = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)
    loop = 1 - (1 - beta) * z
    return beta / loop, (1 - beta) * (1 - z) / loop


def aliased(density, frequency, f_ref=F_REF, count=ALIASES):
    """Sum of a one-sided density over every image f + k f_ref that sampling at f_ref folds onto f."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.zeros_like(frequency)
    for k in range(-count, count + 1):
        image = np.abs(frequency + k * f_ref)
        total += density(np.maximum(image, frequency[0] * 1e-3))
    return total


# OUTPUT EDGES
# An injection cuts the ring's phase error once a reference cycle, and the N output edges that
# follow carry the error as it drifts again. Every term is the phase error's density at an edge,
# folded to once a reference cycle, averaged over the N edges of a cycle. The edge that meets the
# injection counts half before it and half after, so the average is the trapezoid rule over the
# cycle. The per-edge sequences fold the ring's noise above half the reference into the band,
# where a spectrum analyser would show it outside, so the ring term is an upper bound. The
# reference and the pulse move the phase that the injection sets, which every edge of the cycle
# keeps, and the ring drifts alike after a skipped injection and after a made one, so the
# reference, pulse and skip terms are the same at every edge.

def edge_weights(n):
    """(place in the reference period after the injection, weight) of the output edges of a cycle."""
    if n < 1:
        raise JitterError(f"no output edges for N = {n}")
    weight = np.full(n + 1, 1.0 / n)
    weight[[0, -1]] /= 2
    return np.arange(n + 1) / n, weight


def ring_at_edges(density, frequency, beta, n, f_ref=F_REF, count=ALIASES):
    """Ring phase density (rad^2/Hz) at the output edges from its free-running one-sided density.

    An edge a share x of the period after an injection holds what the injection left of the error
    plus the ring's phase gained since, so each image v of the free-running phase passes
    left - 1 + exp(j 2 pi v x / f_ref), where left is the transfer just after the injection."""
    frequency = np.asarray(frequency, dtype=float)
    _, left = injection_transfer(frequency, beta, f_ref)
    place, weight = edge_weights(n)
    total = np.zeros_like(frequency)
    for k in range(-count, count + 1):
        image = frequency + k * f_ref
        drift = np.sum(np.exp(2j * np.pi * np.outer(image, place) / f_ref) * weight, axis=1)
        gain = np.abs(left - 1) ** 2 + 1 + 2 * np.real(np.conj(left - 1) * drift)
        total += gain * density(np.maximum(np.abs(image), frequency[0] * 1e-3))
    return total


def drift_at_edges(frequency, beta, n, f_ref=F_REF):
    """Power gain from the ring's phase drift a reference period (a frequency error, held over the
    period) to its phase at the output edges. The drift d builds the error before the injection
    to d / beta, the injection leaves 1 - beta of it, and the edge at x adds x d again."""
    w = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)
    left = (1 - beta) * w / (1 - (1 - beta) * w)
    place, weight = edge_weights(n)
    return np.sum(np.abs(left[:, None] + place[None, :]) ** 2 * weight, axis=1)


def edge_phases(before, beta, n):
    """(rows, weights): the phase at each output edge of every cycle from the phase just before each
    injection, one row an edge. The injection leaves 1 - beta of the error and the ring drifts on
    at a steady rate to the next injection."""
    before = np.asarray(before, dtype=float)
    if before.ndim != 1 or before.size < 2:
        raise JitterError("edge phases need a series of at least two cycles")
    after = (1 - beta) * before[:-1]
    place, weight = edge_weights(n)
    return after[None, :] + place[:, None] * (before[1:] - after)[None, :], weight


def held(frequency, period, f_ref=F_REF):
    """Power gain of a value held over `period` reference cycles, seen once a cycle."""
    x = np.pi * np.asarray(frequency, dtype=float) / f_ref
    return (np.sin(period * x) / (period * np.sin(x))) ** 2


def to_dbc(phase_density):
    """Single-sideband level in dBc/Hz of a one-sided phase density in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(phase_density, dtype=float), 1e-30) / 2)


def integrated_ps(frequency, dbc_hz, f_out, band=BAND):
    """rms jitter in ps of a single-sideband phase noise curve integrated over band."""
    frequency = np.asarray(frequency, dtype=float)
    dbc_hz = np.asarray(dbc_hz, dtype=float)
    if frequency.shape != dbc_hz.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise JitterError("a phase noise curve needs rising frequencies and one level each")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise JitterError(f"the curve spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, short of the band")
    if np.any(np.isnan(dbc_hz)):
        raise JitterError("a phase noise curve holds NaN")
    grid = np.geomspace(band[0], band[1], 4000)
    level = 10 ** (np.interp(np.log10(grid), np.log10(frequency), dbc_hz) / 10)
    phase = math.sqrt(2 * float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid))))
    return phase / (2 * math.pi * f_out) * 1e12


def timing_density(frequency, white, flicker, window, current, rate):
    """One-sided timing density (s^2/Hz) of one switching stage, sampled once an edge at `rate`.

    The stage integrates its noise current over `window` before its output crosses, and the charge
    error divided by the charging current is the time error. White current noise then gives a white
    sequence, flicker a slow drift of the delay."""
    if current <= 0 or window <= 0:
        raise JitterError(f"a switching stage needs a charging current and a window ({current}, {window})")
    frequency = np.asarray(frequency, dtype=float)
    return (window / current) ** 2 * (white / (window * rate) + flicker / frequency)


# SWITCHING STAGES

def transition(time, wave, after, edge):
    """(crossing time, window) of the first `edge` crossing of the wave's mid level after `after`.
    The window runs from the 10 % point of the transition to the crossing."""
    low, high = float(wave.min()), float(wave.max())
    if high - low < 0.05:
        raise JitterError(f"a path node swings only {1e3 * (high - low):.1f} mV")
    crossing = measure.crossings(time, wave, (low + high) / 2, edge)
    crossing = crossing[crossing > after]
    if crossing.size == 0:
        raise JitterError(f"no {edge} crossing after {after:.4g} s")
    start_level = low + 0.1 * (high - low) if edge == "rise" else high - 0.1 * (high - low)
    starts = measure.crossings(time, wave, start_level, edge)
    starts = starts[starts < crossing[0]]
    if starts.size == 0:
        raise JitterError(f"the {edge} edge at {crossing[0]:.4g} s has no start in the run")
    return float(crossing[0]), float(crossing[0] - starts[-1])


def snapshot(raw, nets, time):
    """Every net's voltage at one instant of a run."""
    return {net: float(np.interp(time, raw["time"], raw[f"v({net})"])) for net in nets}


def stage_densities(stages, noise, frequency, rate):
    """Timing densities (s^2/Hz) of switching stages. stages: [(net, window, weight)], noise: the held
    deck's result, one point a stage."""
    total = np.zeros_like(frequency)
    rows = []
    for (net, window, weight), point in zip(stages, noise):
        current, sweep, density = point[net]
        white, flicker = white_and_flicker(sweep, density)
        stage = timing_density(frequency, white, flicker, window, abs(current), rate)
        total += weight * stage
        rows.append({"net": net, "window_s": window, "current_a": current, "white_a2_hz": white,
                     "flicker_a2": flicker, "weight": weight})
    return total, rows


# RING NOISE

def cycle_mean(phase, values):
    """Mean over one cycle of samples taken at scattered phases (0 to 1), by the periodic trapezoid rule."""
    order = np.argsort(phase)
    x = np.append(phase[order], phase[order][0] + 1.0)
    y = np.append(np.asarray(values)[order], np.asarray(values)[order][0])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)) / (x[-1] - x[0]))


def ring_noise_text(cells):
    """The ring for its noise deck, with two nets split off so that their noise is sensed apart.

    The header drives vring_header, held at the ring supply's voltage, so its noise is sensed apart
    from the ring devices that draw from the supply. The PMOS devices of stage 0 that pull ph0 up
    from the supply drive ph0_p, held at ph0's voltage, since their noise takes charge from the
    supply as it gives it to the node."""
    lines = ring_text().split("\n")
    kept = [line for line in lines if not line.startswith(("Xbias_ring ", "Xs0_ring "))]
    if len(kept) != len(lines) - 2:
        raise JitterError("ring_osc no longer holds one Xbias and one Xs0 instance")
    header = flatten(cells, "ring_bias", {"vdd": "vdd", "vss": "0", "vring": "vring_header"}, "bias")
    stage = flatten(cells, "ring_stage", {"inp": "ph4", "inn": "ph9", "outp": "ph0", "outn": "ph5", "inj": "inj",
                                          "injb": "injb", "vring": "vring", "vss": "0"}, "s0")
    split = []
    for line in stage.split("\n"):
        words = line.split()
        if words[0][0].upper() == "N" and words[5].lower().startswith("pmos") and words[1] == "ph0" \
                and words[3] == "vring":
            words[1] = "ph0_p"
        split.append(" ".join(words))
    if "ph0_p" not in " ".join(split):
        raise JitterError("stage 0 has no PMOS device from the supply to ph0")
    return "\n".join(kept + [header] + split)


def ring_points(base, plan):
    nets = [f"ph{k}" for k in range(10)] + ["vring"]
    points = [snapshot(base, nets, time) for time in plan["node"]]
    return [point | {"vring_header": point["vring"], "ph0_p": point["ph0"]} for point in points]


def ring_density(sensitivity, noise, f_ring):
    """Free-running phase density (rad^2/Hz, one-sided) of the ring and its parts.

    The ten ring nodes carry the same noise and sensitivity shifted in time, so node ph0 stands for
    each. White current noise adds through the cycle mean of (ISF x noise)^2, and flicker through the
    square of the cycle mean of ISF x noise amplitude. The supply's sensitivity is taken as the same at
    every phase, with the pole of its relaxation."""
    phase = sensitivity["phase"]
    node = sensitivity["node_rad_per_c"]
    supply = float(np.mean(sensitivity["supply_rad_per_c"]))
    node_white, node_flicker = 0.0, 0.0
    for net, isf in (("ph0", node), ("ph0_p", node - supply)):
        fits = [white_and_flicker(*point[net][1:]) for point in noise]
        white = np.array([fit[0] for fit in fits])
        flicker = np.array([fit[1] for fit in fits])
        node_white += 10 * cycle_mean(phase, isf ** 2 * white)
        node_flicker += 10 * cycle_mean(phase, isf * np.sqrt(flicker)) ** 2

    sweep = noise[0]["vring_header"][1]
    supply_noise = np.array([cycle_mean(phase, [point["vring_header"][2][k] for point in noise])
                             for k in range(sweep.size)])
    relaxation = sensitivity["supply_relaxation_s"]

    def supply_part(frequency):
        level = np.exp(np.interp(np.log(frequency), np.log(sweep), np.log(supply_noise)))
        return supply ** 2 * level / (2 * np.pi * frequency) ** 2 / (1 + (2 * np.pi * frequency * relaxation) ** 2)

    summary = {"node_white_rad2_hz": node_white, "node_flicker_rad2": node_flicker, "supply_rad_per_c": supply,
               "supply_relaxation_s": relaxation, "isf_peak_rad_per_c": float(np.max(np.abs(node))),
               "isf_dc_rad_per_c": cycle_mean(phase, node), "f_ring_hz": f_ring}
    parts = {"node_white": lambda frequency: node_white / (2 * np.pi * frequency) ** 2,
             "node_flicker": lambda frequency: node_flicker / frequency / (2 * np.pi * frequency) ** 2,
             "supply": supply_part}
    return parts, summary


# BUFFER PATH

BUFFER_PATH = (("dn_b0", "fall"), ("a_b0", "rise"), ("b_b0", "fall"), ("bph0", "rise"),
               ("g_g0", "fall"), ("g1_g0", "rise"), ("g2_g0", "fall"), ("q0", "rise"))
REPLAY = 1.5e-9


def buffer_block(cells):
    ground = {"vdd": "vdd", "vss": "0"}
    return "\n".join([flatten(cells, "phase_buf", {"in": "ph0", "inb": "ph5", "out": "bph0"} | ground, "b0"),
                      flatten(cells, "phase_buf", {"in": "ph5", "inb": "ph0", "out": "bph5"} | ground, "b5"),
                      flatten(cells, "out_gate_cell", {"clk": "bph0", "clkb": "bph5", "d": "en", "e": "e0", "q": "q0"}
                              | ground, "g0")])


def replay(base, net, start):
    inside = base["time"] >= start
    time = base["time"][inside] - start
    return " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, base[f"v({net})"][inside]))


def buffer_stages(setting, netlist, cells, folder, base, f_ring):
    """Switching stages of one phase buffer and its output gate on a rising output edge."""
    block = buffer_block(cells)
    held = [net for net in nets(block) if net != "vdd"]

    # The replay starts a quarter period before a rising crossing of ph0, where both buffers are
    # decided, since an operating point at the crossing does not converge.
    rises = measure.diff_crossings(base["time"], base["v(ph0)"], base["v(ph5)"], "rise") - 0.25 / f_ring
    rises = rises[(rises > 0) & (rises < base["time"][-1] - REPLAY)]
    if rises.size == 0:
        raise JitterError("the reference kick run is too short to replay")
    start = rises[-1]
    deck = fill("buffers.sp", title="ph0 to q0", header=setting["header"], netlist=netlist,
                wave0=replay(base, "ph0", start), wave5=replay(base, "ph5", start), path=block,
                stop=f"{REPLAY - 2e-12:.6e}", name="buffers", saves=" ".join(f"v({net})" for net in held))
    _, raw, cpu = spice.run(folder / "buffer_edge", "buffers", deck)
    if raw["time"][-1] < REPLAY - 3e-12:
        raise JitterError("the buffer run stopped early")
    time = raw["time"]
    launch, _ = transition(time, raw["v(ph0)"], 0.5 * REPLAY, "rise")
    stages, points = [], []
    for net, edge in BUFFER_PATH:
        crossing, window = transition(time, raw[f"v({net})"], launch - 0.2 / f_ring, edge)
        stages.append((net, window, 1.0))
        points.append(snapshot(raw, held, crossing))
    return block, stages, points, raw, cpu


# PULSE GENERATOR

# (net, edge, weight in the pulse centre). The centre is the mean of the pulse's two edges, and each
# edge the mean of the inj and injb crossings, so a stage on one branch of one edge counts 1/16.
PULSE_PATH = (("refb_pg", "fall", 1.0), ("refp_pg", "rise", 1.0),
              ("pb_pg", "fall", 0.25), ("x1_pg", "rise", 1 / 16), ("injb", "fall", 1 / 16),
              ("y1_pg", "fall", 1 / 16), ("inj", "rise", 1 / 16),
              ("d1_pg", "fall", 0.25), ("d2_pg", "rise", 0.25), ("d3_pg", "fall", 0.25),
              ("pb_pg", "rise", 0.25), ("x1_pg", "fall", 1 / 16), ("injb", "rise", 1 / 16),
              ("y1_pg", "rise", 1 / 16), ("inj", "fall", 1 / 16))
# The strobe's own stages after refp, whose timing noise moves the detector's sampling instant
# against the injection. The stages before refp move both alike.
STROBE_PATH = (("st1_pg", "fall", 1.0), ("sa_pg", "rise", 1.0), ("sb_pg", "fall", 1.0), ("st2_pg", "rise", 1.0),
               ("st3_pg", "fall", 1.0), ("strobe", "rise", 1.0))
T_REF_EDGE = 1e-9
PULSE_STOP = 1.6e-9
VBN_CURRENT = 0.2e-6


def pulse_block(cells):
    ports, _ = subckt(cells, "pulse_gen")
    return flatten(cells, "pulse_gen", {port: port for port in ports} | {"vss": "0"}, "pg")


def pulse_centre(raw):
    time = raw["time"]
    differential = raw["v(inj)"] - raw["v(injb)"]
    rises = measure.crossings(time, differential, 0.0, "rise")
    falls = measure.crossings(time, differential, 0.0, "fall")
    rises, falls = rises[rises > T_REF_EDGE], falls[falls > T_REF_EDGE]
    if rises.size != 1 or falls.size != 1 or falls[0] < rises[0]:
        raise JitterError(f"one reference edge gave {rises.size} pulse starts and {falls.size} ends")
    bias = (time > T_REF_EDGE - 0.5e-9) & (time < T_REF_EDGE)
    return (rises[0] + falls[0]) / 2, falls[0] - rises[0], float(raw["v(vbn)"][bias].mean())


def strobe_rise(raw, vdd):
    rises = measure.crossings(raw["time"], raw["v(strobe)"], vdd / 2, "rise")
    rises = rises[rises > T_REF_EDGE]
    if rises.size != 1:
        raise JitterError(f"one reference edge gave {rises.size} strobe edges")
    return float(rises[0])


def pulse_stages(setting, netlist, cells, folder, ring):
    """Switching stages of the pulse generator, the bias noise and the centre's sensitivity to it."""
    block = pulse_block(cells)
    held = [net for net in nets(block) if net != "vdd"]
    fine = int(round(ring["code"]))
    jobs = [(folder / f"pulse_{name}", "pulse",
             fill("pulse.sp", title=name, header=setting["header"], netlist=netlist,
                  codes=code_sources(ring["band"], fine), t_ref=f"{T_REF_EDGE:.4e}", vbn_current=f"{current:.4e}",
                  pulse=block, sweep=NOISE_SWEEP, stop=f"{PULSE_STOP:.4e}", name="pulse",
                  saves=" ".join(f"v({net})" for net in held)))
            for name, current in (("edge", 0.0), ("bias_step", VBN_CURRENT))]
    results = spice.run_all(jobs, WORKERS)
    cpu = sum(used for *_, used in results)
    for _, raw, _ in results:
        if raw["time"][-1] < PULSE_STOP * 0.999:
            raise JitterError("a pulse generator run stopped early")
    raw = results[0][1]
    (centre, width, vbn), (moved, _, vbn_moved) = pulse_centre(raw), pulse_centre(results[1][1])
    if abs(vbn_moved - vbn) < 1e-4:
        raise JitterError(f"the bias step moved vbn by only {1e6 * (vbn_moved - vbn):.1f} uV")
    slope = (moved - centre) / (vbn_moved - vbn)
    strobe = strobe_rise(raw, setting["vdd"])
    strobe_slope = (strobe_rise(results[1][1], setting["vdd"]) - strobe) / (vbn_moved - vbn) - slope

    time = raw["time"]
    stages, points = [], []
    for net, edge, weight in PULSE_PATH + STROBE_PATH:
        crossing, window = transition(time, raw[f"v({net})"], T_REF_EDGE, edge)
        stages.append((net, window, weight))
        points.append(snapshot(raw, held, crossing))
    frequency, vbn_noise = read_spectrum(folder / "pulse_edge" / "vbn_noise.txt")
    return block, stages, points, {"seconds_per_volt": slope, "strobe_seconds_per_volt": strobe_slope,
                                   "frequency": frequency, "density_v2_hz": vbn_noise, "width_s": width,
                                   "strobe_s": strobe, "raw": raw}, cpu


# DETECTOR
# The StrongARM latch integrates its input pair's current on x1 and x2 from the strobe's edge until
# its outputs regenerate. Noise charge over that window is an input offset, and the buffered phases'
# slope at their crossing turns it into time.

DETECTOR_STOP = 0.25e-9
DETECTOR_LEAD = 60e-12       # replayed strobe before its crossing
DETECTOR_SPLIT = 1e-3        # each input's distance from the crossing level
DETECTOR_STEP = 1e-3         # input step for the pair's transconductance
REGENERATION = 0.35          # share of the supply on op or on that ends the integration


def detector_block(cells):
    ports, _ = subckt(cells, "bbpd")
    nodes = {"inp": "bph0", "inn": "bph5", "clk": "strobe", "q": "q", "vdd": "vdd", "vss": "0"}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise JitterError(f"bbpd has ports {missing} that the bench does not drive")
    return flatten(cells, "bbpd", nodes, "d")


def input_crossing(raw):
    """(level, slope in V/s) of bph0 - bph5 at its first rising crossing in a buffer run."""
    time = raw["time"]
    difference = raw["v(bph0)"] - raw["v(bph5)"]
    crossing = measure.crossings(time, difference, 0.0, "rise")
    if crossing.size == 0:
        raise JitterError("the buffered phases never cross")
    near = np.abs(time - crossing[0]) <= 2e-12
    if near.sum() < 3:
        raise JitterError("too few samples at the buffered phases' crossing")
    slope = float(np.polyfit(time[near] - crossing[0], difference[near], 1)[0])
    level = float(np.interp(crossing[0], time, 0.5 * (raw["v(bph0)"] + raw["v(bph5)"])))
    return level, slope


def integration_window(raw, vdd):
    """(strobe crossing, window) of the latch: from the strobe's mid level to the first output
    reaching REGENERATION of the supply."""
    time = raw["time"]
    strobe = measure.crossings(time, raw["v(strobe)"], vdd / 2, "rise")
    if strobe.size != 1:
        raise JitterError(f"{strobe.size} strobe edges in the detector run")
    outputs = np.maximum(raw["v(op_d)"], raw["v(on_d)"])
    ends = measure.crossings(time, outputs, REGENERATION * vdd, "rise")
    ends = ends[ends > strobe[0]]
    if ends.size == 0:
        raise JitterError("the latch never regenerates after the strobe")
    return float(strobe[0]), float(ends[0] - strobe[0])


def detector_stage(setting, netlist, cells, folder, pulse_raw, buffer_raw):
    """The detector's bias point halfway through its integration, its input step and the figures
    that turn noise current into time."""
    vdd = setting["vdd"]
    block = detector_block(cells)
    held = [net for net in nets(block) if net != "vdd"]
    level, slope = input_crossing(buffer_raw)
    strobe = strobe_rise(pulse_raw, vdd)
    inside = pulse_raw["time"] >= strobe - DETECTOR_LEAD
    wave = " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(pulse_raw["time"][inside] - (strobe - DETECTOR_LEAD),
                                                      pulse_raw["v(strobe)"][inside]))
    deck = fill("detector.sp", title="held at the crossing", header=setting["header"], netlist=netlist,
                inp=f"{level + DETECTOR_SPLIT:.6e}", inn=f"{level - DETECTOR_SPLIT:.6e}", strobe_wave=wave,
                detector=block, stop=f"{DETECTOR_STOP:.4e}", name="detector",
                saves=" ".join(f"v({net})" for net in held))
    _, raw, cpu = spice.run(folder / "detector_edge", "detector", deck)
    if raw["time"][-1] < DETECTOR_STOP * 0.999:
        raise JitterError("the detector run stopped early")
    start, window = integration_window(raw, vdd)
    point = snapshot(raw, held, start + window / 2)
    stepped = dict(point, bph0=point["bph0"] + DETECTOR_STEP)
    return block, [point, stepped], [["x1_d", "x2_d"], ["x1_d"]], {"window_s": window, "slope_v_per_s": slope,
                                                                  "level_v": level}, cpu


def detector_variance(noise, figures):
    """(white variance in s^2 of one decision, flicker coefficient in s^2) of the detector, from
    the held deck's two points: the pair's noise current and its transconductance."""
    base, stepped = noise
    gm = abs(stepped["x1_d"][0] - base["x1_d"][0]) / DETECTOR_STEP
    if not gm > 0:
        raise JitterError("the detector's input step moved no current")
    white = flicker = 0.0
    for net in ("x1_d", "x2_d"):
        a, b = white_and_flicker(*base[net][1:])
        white, flicker = white + a, flicker + b
    current = gm * figures["window_s"] * abs(figures["slope_v_per_s"])
    return stage_variance(white, flicker, figures["window_s"], current)


def stage_variance(white, flicker, window, current):
    """(variance in s^2 of one edge, flicker coefficient in s^2) of a stage that integrates a noise
    current over `window` against `current`, as timing_density counts it."""
    if current <= 0 or window <= 0:
        raise JitterError(f"a switching stage needs a charging current and a window ({current}, {window})")
    scale = (window / current) ** 2
    return scale * white / (2 * window), scale * flicker


def decision_density(frequency, variance, flicker, rate):
    """One-sided density (s^2/Hz) of a timing error drawn once a decision at `rate`."""
    return 2 * variance / rate + flicker / np.asarray(frequency, dtype=float)


# SKIPPED INJECTIONS

def skip_excess(increment, beta, period, cycles=400):
    """Phase variance (rad^2) that one skipped injection in `period` adds, averaged over the cycles,
    to a ring whose phase gains `increment` rad^2 a reference period and which loses beta of its
    error at every other injection. At the skipped edge the ring keeps its error, so it runs free
    for two periods."""
    if not 0 < beta <= 1 or period < 2 or increment < 0:
        raise JitterError(f"no skip term for beta {beta}, M = {period}, increment {increment}")
    steady = (1 - beta) ** 2 * increment / (1 - (1 - beta) ** 2)
    variance, seen = steady, []
    for k in range(cycles * period):
        kept = 1.0 if k % period == 0 else (1 - beta) ** 2
        variance = kept * (variance + increment)
        if k >= (cycles - 1) * period:
            seen.append(variance)
    return float(np.mean(seen)) - steady


def increment_variance(ring, band=BAND, kept=None):
    """Variance (rad^2) of the ring's phase gain over one reference period, from its density over
    the band's low edge to half the reference, times kept(frequency) where given."""
    grid = np.geomspace(band[0], F_REF / 2, 4000)
    level = ring(grid) * (1.0 if kept is None else kept(grid))
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)))


# ESTIMATE

def checked(fit):
    """The fit with integer keys, every figure that the estimate reads present and sane."""
    try:
        fit = {int(n): dict(values) for n, values in fit.items()}
    except (AttributeError, TypeError, ValueError) as error:
        raise JitterError(f"fit must map N to a dict of figures: {error}") from None
    for n in N_VALUES:
        if n not in fit:
            raise JitterError(f"fit has no N = {n}")
        for name in ("f_out_hz",) + SIDES + (("band", "code") if n in N_KICKS else ()):
            value = fit[n].get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise JitterError(f"fit N = {n}: {name} is {value!r}")
        if abs(fit[n]["f_out_hz"] / (n * F_REF) - 1) > 0.01:
            raise JitterError(f"fit N = {n}: f_out_hz {fit[n]['f_out_hz']:.6g} is not N times the reference")
        for side in SIDES:
            if not 0 < fit[n][side] < 1:
                raise JitterError(f"fit N = {n}: {side} = {fit[n][side]} is outside 0 to 1")
    for n in N_KICKS:
        ring = fit[n]
        if ring["band"] != int(ring["band"]) or not 0 <= ring["band"] <= 31 or not 0 <= ring["code"] <= 127:
            raise JitterError(f"fit N = {n}: band {ring['band']} or code {ring['code']} out of range")
        ring["band"] = int(ring["band"])
    return fit


def injection_sides(entry):
    """Small-signal beta of both sides, (weaker, stronger).

    The large-signal beta_early and beta_late are measured 0.1 UI from the neutral point, and the
    injection cuts the small errors of lock by more than that on the late side, so the estimate
    reads the model's small-signal values. A late ring is pushed about half as hard as an early
    one is pulled, and the ring sits on either side, so each term takes the side that gives it
    most as a bound: the weaker for the skips and the drift, the stronger for the reference and
    the pulse, and for the ring the larger at each frequency, mostly the weaker."""
    return tuple(sorted((entry["model_beta_early"], entry["model_beta_late"])))


def ring_frequency(raw, after):
    edges = measure.diff_crossings(raw["time"], raw["v(ph0)"], raw["v(ph5)"], "rise")
    edges = edges[edges > after]
    if edges.size < 4:
        raise JitterError(f"the ring gave {edges.size} edges after {after:.3g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def run_held(setting, netlist, jobs):
    """Held decks on parallel workers: jobs of (folder, title, block, points, sensed, fixed)."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: held_noise(setting, netlist, *job), jobs))


def kick_runs(setting, netlist, cells, folder, fit):
    """Kick runs at each N of N_KICKS: {N: (reference run, sensitivity, plan, ring frequency)}, and
    the CPU seconds. The kicks are placed from the fitted frequency, which the kick plan tolerates
    to about 1 %."""
    plans = {n: kick_plan(fit[n]["f_out_hz"]) for n in N_KICKS}
    jobs = [(folder / f"kick_n{n}_{name}", "kicks", kick_deck(setting, netlist, cells, fit[n], plans[n], "kicks", kicked))
            for n in N_KICKS for name, kicked in (("reference", False), ("charge", True))]
    results = spice.run_all(jobs, WORKERS)
    found = {}
    for k, n in enumerate(N_KICKS):
        base, kicked = results[2 * k][1], results[2 * k + 1][1]
        f_ring = ring_frequency(base, plans[n]["node"][0])
        found[n] = (base, sensitivity(base, kicked, plans[n], f_ring), plans[n], f_ring)
    return found, sum(cpu for *_, cpu in results)


def combine(frequency, f_out, betas, parts):
    """Phase noise curves (dBc/Hz) and jitter (ps) by source at one N, at the output edges.

    betas: the injection's small-signal beta, or both sides, of which each density takes the
    larger at every frequency. parts: ring (free-running rad^2/Hz before sampling), reference
    (dBc/Hz of the reference), pulse (timing s^2/Hz of the injection instant), buffers (timing
    s^2/Hz of the output path) and skip (rad^2 of excess variance from the skipped injections,
    spread evenly to half the reference)."""
    n = int(round(f_out / F_REF))
    sides = np.atleast_1d(np.asarray(betas, dtype=float))
    to_ref = np.max([abs(injection_transfer(frequency, beta)[0]) ** 2 for beta in sides], axis=0)
    omega = 2 * math.pi * f_out
    densities = {
        "reference": n ** 2 * 2 * 10 ** (parts["reference"] / 10) * to_ref,
        "ring": np.max([ring_at_edges(parts["ring"], frequency, beta, n) for beta in sides], axis=0),
        "pulse_gen": omega ** 2 * parts["pulse"] * to_ref,
        "buffers": omega ** 2 * parts["buffers"],
        "skip": np.full_like(frequency, parts["skip"] / (F_REF / 2)),
    }
    curves = {name: to_dbc(density) for name, density in densities.items()}
    jitter = {name: integrated_ps(frequency, curves[name], f_out) for name in densities}
    jitter["subtotal"] = math.sqrt(sum(value ** 2 for value in jitter.values()))
    return curves, jitter


def ring_at(result, n):
    """Free-running ring phase density (rad^2/Hz) at N = n: each kicked N's density scaled as f
    squared to n's frequency, and straight in N between the kicked N."""
    low, high = N_KICKS
    share = min(max((n - low) / (high - low), 0.0), 1.0)
    f_out = n * F_REF
    kicked = []
    for m in N_KICKS:
        scale = (f_out / result["ring"][m]["f_ring_hz"]) ** 2
        kicked.append(lambda f, scale=scale, parts=result["ring_parts"][m]: scale * sum(part(f) for part in parts.values()))
    return lambda frequency: (1 - share) * kicked[0](frequency) + share * kicked[1](frequency)


def measure_blocks(setting, folder, fit):
    """The block runs of the estimate: the ring's kicks and noise at each N of N_KICKS, and the
    switching stages, bias and noise of the pulse generator, strobe, buffers and detector."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = spice.solvable(setting["netlist"], folder)
    cells = Path(setting["netlist"]).read_text()

    # ring kicks at N = 14 and 18
    kicks, cpu = kick_runs(setting, netlist, cells, folder, fit)

    # switching edges of the pulse generator, strobe, buffers and detector
    pulse, pulse_path, pulse_points, bias, used = pulse_stages(setting, netlist, cells, folder, fit[N_KICKS[-1]])
    cpu += used
    base, _, _, f_fast = kicks[N_KICKS[-1]]
    buffer, buffer_path, buffer_points, buffer_raw, used = buffer_stages(setting, netlist, cells, folder, base, f_fast)
    cpu += used
    detector, detector_points, detector_sensed, detector_figures, used = detector_stage(
        setting, netlist, cells, folder, bias["raw"], buffer_raw)
    cpu += used

    # noise at the held bias points
    held_jobs = []
    for n in N_KICKS:
        ring = fit[n]
        fixed = code_sources(ring["band"], int(round(ring["code"]))) + "\nVinj inj 0 0\nVinjb injb 0 {vdd}"
        base, _, plan, _ = kicks[n]
        held_jobs.append((folder / f"ring_noise_n{n}", "ring at its kick instants", ring_noise_text(cells),
                          ring_points(base, plan), [["ph0", "ph0_p", "vring_header"]] * KICKS, fixed))
    held_jobs += [(folder / "pulse_noise", "pulse generator and strobe at their crossings", pulse, pulse_points,
                   [[net] for net, _, _ in pulse_path], ""),
                  (folder / "buffer_noise", "phase buffer and gate at their crossings", buffer, buffer_points,
                   [[net] for net, _, _ in buffer_path], ""),
                  (folder / "detector_noise", "detector halfway through its integration", detector, detector_points,
                   detector_sensed, "")]
    held = run_held(setting, netlist, held_jobs)
    cpu += sum(used for _, used in held)
    pulse_noise, buffer_noise, detector_noise = (entry[0] for entry in held[len(N_KICKS):])
    return {"ring": {n: {"sensitivity": kicks[n][1], "noise": held[k][0], "f_ring_hz": kicks[n][3]}
                     for k, n in enumerate(N_KICKS)},
            "pulse": {"stages": pulse_path, "noise": pulse_noise},
            "bias": {key: bias[key] for key in BIAS_FIGURES},
            "buffers": {"stages": buffer_path, "noise": buffer_noise},
            "detector": {"noise": detector_noise, "figures": detector_figures},
            "cpu_s": cpu}


BIAS_FIGURES = ("seconds_per_volt", "strobe_seconds_per_volt", "frequency", "density_v2_hz", "width_s")


def plain(value):
    """The block results as JSON holds them."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def blocks_from_json(data):
    """Block results from the JSON that an earlier estimate wrote (blocks.json), arrays and number
    keys restored. A missing or garbled entry is refused."""
    def noise(points):
        return [{net: (float(current), np.asarray(sweep, float), np.asarray(density, float))
                 for net, (current, sweep, density) in point.items()} for point in points]

    try:
        ring = {}
        for n in N_KICKS:
            entry = data["ring"][str(n)]
            sens = entry["sensitivity"]
            ring[n] = {"sensitivity": {"phase": np.asarray(sens["phase"], float),
                                       "node_rad_per_c": np.asarray(sens["node_rad_per_c"], float),
                                       "supply_rad_per_c": np.asarray(sens["supply_rad_per_c"], float),
                                       "supply_relaxation_s": float(sens["supply_relaxation_s"])},
                       "noise": noise(entry["noise"]), "f_ring_hz": float(entry["f_ring_hz"])}
        bias = {key: data["bias"][key] for key in BIAS_FIGURES}
        bias["frequency"] = np.asarray(bias["frequency"], float)
        bias["density_v2_hz"] = np.asarray(bias["density_v2_hz"], float)
        return {"ring": ring,
                "pulse": {"stages": [tuple(stage) for stage in data["pulse"]["stages"]],
                          "noise": noise(data["pulse"]["noise"])},
                "bias": bias,
                "buffers": {"stages": [tuple(stage) for stage in data["buffers"]["stages"]],
                            "noise": noise(data["buffers"]["noise"])},
                "detector": {"noise": noise(data["detector"]["noise"]), "figures": dict(data["detector"]["figures"])},
                "cpu_s": float(data["cpu_s"])}
    except (KeyError, TypeError, ValueError) as error:
        raise JitterError(f"block results lack or garble {error}") from None


def assemble(fit, blocks):
    """Random-jitter estimate by source for each N, in ps rms over BAND, with the phase noise curves,
    from the block results."""
    fit = checked(fit)
    frequency = np.geomspace(BAND[0], BAND[1], CURVE_POINTS)
    result = {"frequency_hz": frequency, "by_n": {}, "cpu_s": blocks["cpu_s"], "ring": {}, "ring_parts": {}}
    for n in N_KICKS:
        ring = blocks["ring"][n]
        result["ring_parts"][n], result["ring"][n] = ring_density(ring["sensitivity"], ring["noise"], ring["f_ring_hz"])

    # pulse generator and strobe
    bias = blocks["bias"]
    count = len(PULSE_PATH)
    stages, noise = blocks["pulse"]["stages"], blocks["pulse"]["noise"]
    pulse_timing, pulse_rows = stage_densities(stages[:count], noise[:count], frequency, F_REF)
    strobe_timing, strobe_rows = stage_densities(stages[count:], noise[count:], frequency, F_REF)
    vbn_sweep, vbn_density = bias["frequency"], bias["density_v2_hz"]
    vbn = aliased(lambda f: np.exp(np.interp(np.log(f), np.log(vbn_sweep), np.log(vbn_density))), frequency)
    pulse_bias = bias["seconds_per_volt"] ** 2 * vbn
    strobe_variance = [stage_variance(row["white_a2_hz"], row["flicker_a2"], row["window_s"], abs(row["current_a"]))
                       for row in strobe_rows]
    detector_white, detector_flicker = detector_variance(blocks["detector"]["noise"], blocks["detector"]["figures"])
    result["pulse"] = {"stages": pulse_rows, "width_s": bias["width_s"], "centre_s_per_v": bias["seconds_per_volt"],
                       "timing_s2_hz": pulse_timing + pulse_bias}
    result["decision"] = {
        "strobe_stages": strobe_rows, "strobe_s_per_v": bias["strobe_seconds_per_volt"],
        "strobe_variance_s2": sum(w for w, _ in strobe_variance), "strobe_flicker_s2": sum(f for _, f in strobe_variance),
        "detector_variance_s2": detector_white, "detector_flicker_s2": detector_flicker,
        "bias_s2_hz": bias["strobe_seconds_per_volt"] ** 2 * vbn} | blocks["detector"]["figures"]

    for n in N_VALUES:
        f_out = fit[n]["f_out_hz"]
        betas = injection_sides(fit[n])
        ring = ring_at(result, n)
        buffer_timing, buffer_rows = stage_densities(blocks["buffers"]["stages"], blocks["buffers"]["noise"],
                                                     frequency, f_out)
        gained = lambda f, ring=ring: 4 * np.sin(np.pi * f / F_REF) ** 2 * aliased(ring, f)
        skips = {period: skip_excess(increment_variance(gained), betas[0], period) for period in SKIP_PERIODS}
        parts = {"ring": ring, "reference": reference_dbc(frequency), "pulse": pulse_timing + pulse_bias,
                 "buffers": buffer_timing, "skip": max(skips.values())}
        curves, jitter = combine(frequency, f_out, betas, parts)
        curves["ring_free_running"] = to_dbc(ring(frequency))
        ring_split = {}
        for m in N_KICKS:
            scale = (f_out / result["ring"][m]["f_ring_hz"]) ** 2
            for name, part in result["ring_parts"][m].items():
                density = ring_at_edges(lambda f, part=part: scale * part(f), frequency, betas[0], n)
                ring_split[f"{name}_n{m}"] = integrated_ps(frequency, to_dbc(density), f_out)
        skip_ps = {f"skip_m{period}": math.sqrt(value) / (2 * math.pi * f_out) * 1e12 for period, value in skips.items()}
        result["by_n"][n] = {"jitter_ps": jitter, "ring_ps": ring_split, "skip_ps": skip_ps, "gained": gained, "dbc_hz": curves,
                             "beta": betas[0], "betas": betas, "buffer_stages": buffer_rows}
    return result


def estimate(setting, folder, fit):
    """Random-jitter estimate at the corner from its own block runs, which it writes to
    blocks.json in the folder.

    Every figure is an estimate from the schematic's sensitivities and .noise at its switching points,
    since ngspice has neither periodic noise analysis nor noisy transients."""
    fit = checked(fit)
    blocks = measure_blocks(setting, folder, fit)
    (Path(folder) / "blocks.json").write_text(json.dumps(plain(blocks)))
    return assemble(fit, blocks)


def decision_timing(result, frequency, period):
    """Timing density (s^2/Hz) of the detector's decision against the ring, strobe and detector
    together, for decisions taken once every `period` reference cycles."""
    found = result["decision"]
    rate = F_REF / period
    return (decision_density(frequency, found["strobe_variance_s2"] + found["detector_variance_s2"],
                             found["strobe_flicker_s2"] + found["detector_flicker_s2"], rate)
            + np.interp(frequency, result["frequency_hz"], found["bias_s2_hz"]))


# SOURCES FOR THE LOOP MODEL

def model_sources(result, n):
    """The two noise inputs of the loop model at N = n, as one-sided densities over (0, F_REF / 2].

    The first is the ring's own phase gained between two injections (rad^2/Hz of that increment),
    the free-running phase noise sampled once a reference cycle. The second is the phase of the
    injection instant in ring radians (rad^2/Hz), the reference multiplied by N and the pulse
    generator's timing. Below the estimate's band both are held at its lowest frequency."""
    f_out = n * F_REF
    free = ring_at(result, n)
    grid = result["frequency_hz"]
    pulse = np.asarray(result["pulse"]["timing_s2_hz"], float)

    def ring(frequency):
        frequency = np.asarray(frequency, float)
        return 4 * np.sin(np.pi * frequency / F_REF) ** 2 * aliased(free, frequency)

    def injection(frequency):
        frequency = np.maximum(np.asarray(frequency, float), grid[0])
        timing = np.exp(np.interp(np.log(frequency), np.log(grid), np.log(pulse)))
        return n ** 2 * 2 * 10 ** (reference_dbc(frequency) / 10) + (2 * np.pi * f_out) ** 2 * timing

    return ring, injection


# STANDALONE RUN

def load_fit(path):
    try:
        return checked(json.loads(Path(path).read_text()))
    except (OSError, json.JSONDecodeError) as error:
        raise JitterError(f"unreadable fit {path}: {error}") from None


def load_blocks(path):
    try:
        return blocks_from_json(json.loads(Path(path).read_text()))
    except (OSError, json.JSONDecodeError) as error:
        raise JitterError(f"unreadable block results {path}: {error}") from None


def main():
    setting = spice.corner()
    case = os.environ.get("JITTER_FIT", spice.ROOT / "tests" / "cases" / f"jitter_fit_{setting['corner']}.json")
    if "JITTER_BLOCKS" in os.environ:
        result = assemble(load_fit(case), load_blocks(os.environ["JITTER_BLOCKS"]))
    else:
        result = estimate(setting, setting["dir"], load_fit(case))
    for n, entry in result["by_n"].items():
        for name, value in entry["jitter_ps"].items():
            print(f"jitter_{name}_n{n}_ps = {value:.4f}")
        for name, value in entry["ring_ps"].items():
            print(f"jitter_ring_{name}_n{n}_ps = {value:.4f}")
        print(f"jitter_beta_weaker_n{n} = {entry['betas'][0]:.4f}")
        print(f"jitter_beta_stronger_n{n} = {entry['betas'][1]:.4f}")
        for name, value in entry["skip_ps"].items():
            print(f"jitter_{name}_n{n}_ps = {value:.4f}")
    for n, ring in result["ring"].items():
        print(f"jitter_f_ring_n{n}_ghz = {ring['f_ring_hz'] / 1e9:.4f}")
        print(f"jitter_isf_peak_n{n}_rad_per_fc = {ring['isf_peak_rad_per_c'] * 1e-15:.5f}")
        print(f"jitter_isf_dc_n{n}_rad_per_fc = {ring['isf_dc_rad_per_c'] * 1e-15:.5f}")
        print(f"jitter_supply_n{n}_rad_per_fc = {ring['supply_rad_per_c'] * 1e-15:.5f}")
    decision = result["decision"]
    print(f"jitter_strobe_ps = {math.sqrt(decision['strobe_variance_s2']) * 1e12:.4f}")
    print(f"jitter_detector_ps = {math.sqrt(decision['detector_variance_s2']) * 1e12:.4f}")
    print(f"jitter_detector_window_ps = {decision['window_s'] * 1e12:.2f}")
    print(f"jitter_pulse_width_ps = {result['pulse']['width_s'] * 1e12:.2f}")
    print(f"jitter_pulse_ps_per_mv = {result['pulse']['centre_s_per_v'] * 1e9:.4f}")
    print(f"jitter_cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (JitterError, spice.RunError, ValueError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
