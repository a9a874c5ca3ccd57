import math
import os
import re
import sys
from string import Template
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "behav"))

import measure
import ring_model
import spice

N = 16  # the logic's NDIV reset value
F_REF = 250e6
F_OUT = N * F_REF
STEP = "1.25p"  # 200 points a ring period at 4 GHz, for edge timing
GAIN = 9
TRIM_BITS = 6
GATE_EDGE = 10e-12  # phase buffer's output edge, for the closed gate's load
GATE_PERIODS = 6
BUFFER_PROBE = "1e9"  # Hz, where a static buffer output's impedance is read
BIAS_NODES = ("vpg", "vdeg", "kick", "mid")
STATE_TIME = 1e-9  # long enough for the output gate and the prescaler to take their running states
PROBE_EDGE = 1.2e-9
SHOT_AFTER = 1.3e-9  # the pulse and four ring periods after it, past the detectors' decision
FREE_START = 0.1e-9
FREE_STOP = 1.5e-9
FREE_SETTLED = 0.3e-9
NEUTRAL_GUESS_UI = -0.07  # the neutral point sat about 17 ps after the pulse's rising crossing
SHOT_OFFSETS = (-0.17, -0.12, -0.07, -0.02, 0.03, 0.08, 0.13, 0.18, 0.23, 0.28)  # UI of the pulse after the ring's crossing
DECKS = Path(__file__).resolve().parent / "loop"
NETLISTS = spice.ROOT / "netlists"

LOGIC_OUTPUTS = ["inj_en", "out_en", "band4", "band3", "band2", "band1", "band0",
                 "fine6", "fine5", "fine4", "fine3", "fine2", "fine1", "fine0", "pw1", "pw0",
                 "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
TRIMS = tuple(f"trim{k}" for k in range(6))


# DECKS

def fill(name, folder=DECKS, **values):
    """A deck or include of benches/loop, or of another bench's folder, with its slots filled. A slot
    left empty fails."""
    return Template((Path(folder) / name).read_text()).substitute(values)


def include(folder, name, **values):
    """A shared include filled with one run's values, written into the run's folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(fill(name, **values))
    return path


def deck(setting, name, folder=DECKS, **values):
    """A deck with the corner's models and cells, the project's netlists and the shared includes."""
    cells = spice.solvable(setting["netlist"], setting["dir"])
    return fill(name, folder, header=setting["header"], cells=cells, netlists=NETLISTS, decks=DECKS, f_ref=F_REF,
                **values)


def logic(folder, cosim, strap_levels, start_levels, status=""):
    """The co-simulated logic with one bridge a logic output, each starting at its level."""
    levels = {name: "high" if start_levels[name] else "low" for name in LOGIC_OUTPUTS}
    return include(folder, "logic.sp", cosim=cosim, straps=strap_levels, status=status, **levels)


def workers(runs):
    """Parallel ngspice runs for a batch of runs: LOOP_WORKERS if set, else the cores that the
    bench is given, never more than the runs."""
    given = os.environ.get("LOOP_WORKERS")
    if given is None:
        cores = len(os.sched_getaffinity(0))
    elif given.strip().isdigit() and int(given) > 0:
        cores = int(given)
    else:
        raise spice.RunError(f"LOOP_WORKERS={given!r} is not a whole number of runs")
    if runs < 1:
        raise ValueError(f"a batch of {runs} runs")
    return min(cores, runs)


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def straps(band, fine, frac, gear, out_en, trim, lock=0, long=0):
    """The logic's static inputs after d_pol, MSB first: test preset, output enable, gear, gain, presets,
    pulse width, strobe trim, then the test start in lock and the long skip period from the start."""
    levels = [1, out_en] + bits(gear, 2) + bits(GAIN, 4) + bits(band, 5) + bits(fine, 7) + bits(frac, 5) + [0, 0]
    levels += bits(trim, TRIM_BITS) + [lock, long]
    return " ".join("d_one" if level else "d_zero" for level in levels)


def start_levels(band, fine, trim):
    """Logic outputs while the presets hold the codes: injection on, gate closed, pulse width 0."""
    levels = {"inj_en": 1, "out_en": 0, "pw1": 0, "pw0": 0}
    levels |= {f"band{k}": (band >> k) & 1 for k in range(5)}
    levels |= {f"trim{k}": (trim >> k) & 1 for k in range(TRIM_BITS)}
    return levels | {f"fine{k}": (fine >> k) & 1 for k in range(7)}


def trim_state(code, vdd, prefix=""):
    """Static nodes of the strobe trim at a code, for a deck that starts with uic or from a state
    saved at another code.

    Every plate sits at vdd, through its switch or its keeper resistor, whose 30 ns would
    otherwise leave an off plate low for the first reference periods."""
    state = {f"{prefix}xpulse.xtr{k}": vdd for k in range(TRIM_BITS)}
    return state | {f"{prefix}xpulse.trb{k}": 0.0 if (code >> k) & 1 else vdd for k in range(TRIM_BITS)}


def trim_reset():
    """The strobe trim's reset code, from the logic's package."""
    found = re.search(r"TRIM_RESET\s*=\s*6'd(\d+)\s*;", (spice.ROOT / "rtl" / "beaclk_pkg.sv").read_text())
    if not found or not 0 <= int(found[1]) < 1 << TRIM_BITS:
        raise spice.RunError("the logic's package gives no 6-bit TRIM_RESET")
    return int(found[1])


def preset(code):
    """(fine, fraction in 32nds) of a real fine code, within 1/64 LSB."""
    scaled = min(max(round(code * 32), 0), 127 * 32 + 31)
    return scaled // 32, scaled % 32


# START STATE
# Newton from any guess ends in NaN for the whole core at most codes and every corner, with or
# without the logic's bridges. Every core deck therefore sets each node with .ic from the core's
# running state, which makes its operating point trivial, and a start run builds that state with
# uic from the ring's own state in a ring run and the operating point of the pulse generator's bias.

def bias_deck(setting):
    return deck(setting, "bias.sp")


def bias_point(setting):
    log, _, cpu = spice.run(setting["dir"] / "bias", "bias", bias_deck(setting), raw=False)
    found = dict(re.findall(r"(?m)^v\((\S+)\)\s*=\s*(\S+)", log))
    names = [f"xbias.{node}" for node in BIAS_NODES] + ["vbn"]
    if any(name not in found for name in names):
        raise spice.RunError("the bias operating point printed no node voltages")
    return {name: float(found[name]) for name in names}, cpu


def snapshot(raw, time, rename):
    """Node voltages of a run at one instant, renamed to the deck they restart, device-internal nodes left out."""
    state = {}
    for key, value in raw.items():
        match = re.fullmatch(r"v\(([^#()]+)\)", key)
        name = match and rename(match[1])
        if name:
            state[name] = float(np.interp(time, raw["time"], value))
    if len(state) < 50:
        raise spice.RunError(f"only {len(state)} nodes in a start state")
    return state


def ring_state(raw):
    """The ring's nodes in a ring run, renamed to their place in the core."""
    def rename(node):
        if re.fullmatch(r"ph\d|vring", node) or node.startswith("xring."):
            return f"xcore.{node}"
        return None
    return snapshot(raw, raw["time"][-1], rename)


def core_state(raw):
    return snapshot(raw, raw["time"][-1], lambda node: node)


def initial(state, levels=None):
    """.ic lines from a state, with the code nodes inside the core set to the deck's own codes.

    With uic a node left out starts at 0 V, supply nodes included, so that every capacitor to a
    supply would start charged to the supply. The state must hold vdd for that reason."""
    values = dict(state)
    if "vdd" not in values:
        raise spice.RunError("a start state without the supply")
    for name, level in (levels or {}).items():
        values[f"xcore.{name}"] = level
        values[f"{name}_l"] = level
    items = [f"v({name})={value:.7g}" for name, value in sorted(values.items())]
    return "".join(f".ic {' '.join(items[k:k + 8])}\n" for k in range(0, len(items), 8))


def code_levels(setting, band, fine, trim):
    levels = {f"band{k}": (band >> k) & 1 for k in range(5)} | {f"fine{k}": (fine >> k) & 1 for k in range(7)}
    levels |= {f"trim{k}": (trim >> k) & 1 for k in range(TRIM_BITS)}
    return {name: setting["vdd"] * level for name, level in levels.items()}


def static_core(setting, band, fine, loads=None, trim=None):
    """The code levels, the static code sources with injection enabled and the strobe trim at its
    reset code or at `trim`, and the core behind them: the whole core with its loads, or with
    measured loads the fit core."""
    levels = code_levels(setting, band, fine, trim_reset() if trim is None else trim)
    sources = "\n".join(f"V{name} {name}_l 0 {value:.6g}" for name, value in levels.items())
    sources += "\nVinj_en inj_en_l 0 {vdd}\nVpw0 pw0_l 0 0\nVpw1 pw1_l 0 0"
    if loads:
        ports = " ".join(f"{name}_l" for name in LOGIC_OUTPUTS if name != "out_en")
        core = (f'.include "{DECKS / "fit_core.sp"}"\n{fit_core(levels | {"inj_en": setting["vdd"]}, loads)}'
                f"Xcore ref_in clk_ref clk_div clk_mod d_main d_pol {ports} vdd 0 beaclk_core_fit")
        return levels, sources, core
    return levels, sources + "\nVout_en out_en_l 0 0", f'.include "{DECKS / "core.sp"}"'


# MEASURED LOADS
# The fits run the core with the closed output gate and the static code buffers replaced by the
# loads that they present, measured here at the corner. The ten-cycle runs never do.

def gate_load_deck(setting):
    """The closed gate driven at its phase inputs."""
    period = 1 / F_OUT
    drives = "\n".join(f"Vph{k} drive{k} 0 PULSE(0 {{vdd}} {0.2e-9 + k * period / 10:.6g} {GATE_EDGE} {GATE_EDGE} "
                        f"{period / 2 - GATE_EDGE:.6g} {period:.6g})\nVmeter{k} drive{k} bph{k} 0" for k in range(10))
    return deck(setting, "gate_load.sp", drives=drives, stop=f"{0.2e-9 + GATE_PERIODS * period:.6g}")


def gate_loads(raw, vdd):
    """Capacitance that each phase input of the closed gate presents, from the charge that its
    driver moves over the last two whole periods: 2 C vdd a period."""
    time = raw["time"]
    last = time >= time[-1] - 2 / F_OUT
    if last.sum() < 100:
        raise spice.RunError("the gate load run is too short")
    loads = [float(np.trapezoid(abs(raw[f"i(vmeter{k})"][last]), time[last])) / (2 * 2 * vdd) for k in range(10)]
    if not all(0.05e-15 < load < 20e-15 for load in loads):
        raise spice.RunError(f"gate loads of {[f'{load * 1e15:.3g}' for load in loads]} fF")
    return loads


def buffer_load_deck(setting):
    return deck(setting, "buffer_load.sp", probe=BUFFER_PROBE)


def buffer_loads(log):
    """(resistance, capacitance) of a static buffer output held low and held high, from its
    impedance under a 1 A test current at BUFFER_PROBE."""
    found = {}
    for name in ("low", "high"):
        match = re.search(rf"(?m)^v\({name}\)\s*=\s*(\S+),\s*(\S+)", log)
        if not match:
            raise spice.RunError(f"the buffer load run printed no impedance for the output held {name}")
        admittance = 1 / complex(float(match[1]), float(match[2]))
        resistance, capacitance = 1 / admittance.real, admittance.imag / (2 * math.pi * float(BUFFER_PROBE))
        if not (100 < resistance < 1e6 and 0 < capacitance < 5e-15):
            raise spice.RunError(f"buffer output held {name}: {resistance:.4g} ohm and {capacitance:.4g} F")
        found[name] = (resistance, capacitance)
    return found


def measured_loads(setting):
    """Loads of the closed gate and of the static code buffers at the corner, and the CPU."""
    jobs = [(setting["dir"] / "gate_load", "gate", gate_load_deck(setting)),
            (setting["dir"] / "buffer_load", "buffer", buffer_load_deck(setting), 5, False)]
    (_, gate, gate_cpu), (log, _, buffer_cpu) = spice.run_all(jobs, workers(len(jobs)))
    return {"gate": gate_loads(gate, setting["vdd"]), "buffer": buffer_loads(log)}, gate_cpu + buffer_cpu


def fit_core(levels, loads):
    """Parameters of benches/loop/fit_core.sp: each code buffer's measured output load at the level
    of its static source, and each phase input's load of the closed gate."""
    values = []
    for name in LOGIC_OUTPUTS:
        if name == "out_en":
            continue
        resistance, capacitance = loads["buffer"]["high" if levels.get(name, 0.0) > 0 else "low"]
        values.append(f".param rb_{name}={resistance:.5g} cb_{name}={capacitance:.5g}")
    values += [f".param cgate{k}={load:.5g}" for k, load in enumerate(loads["gate"])]
    return "\n".join(values) + "\n"


def fit_state(state):
    """A core state without the nodes that the fit core leaves out."""
    return {name: value for name, value in state.items()
            if not re.match(r"xcore\.(xlogic|xtaps\.xgate)\.|q\d$|xcore\.ph_out\d$|xcore\.out_en$", name)}


def start_deck(setting, band, ring, bias, options=""):
    """The whole core from the ring's state, free-running for STATE_TIME with injection idle."""
    levels, codes, core = static_core(setting, band, 64)
    state = ring | {f"xcore.{name}": value for name, value in bias.items()} | {"vdd": setting["vdd"]}
    return deck(setting, "start.sp", options=options, codes=codes, core=core, initial=initial(state, levels),
                step=STEP, stop=STATE_TIME, start=STATE_TIME - 20e-12)


# RING SWEEP
# The ring with its phase buffers, each buffer loaded as in the core (a detector input, a
# prescaler clock input and the output gate's input), with injection off and the codes held.

def sweep_deck(setting, band, fine, options="", whole=False):
    """The ring sweep at one code, or with whole its every node over the last 0.1 ns."""
    codes = [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(7)]
    levels = [(band >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(7)]
    sources = "\n".join(f"V{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in zip(codes, levels))
    return deck(setting, "sweep.sp", band=band, fine=fine, options=options, codes=sources, step=STEP,
                window="3.2n 3.1n" if whole else "3.2n", vectors="" if whole else "v(ph0) v(ph5)")


def ring_frequency(data):
    time = data["time"]
    edges = measure.diff_crossings(time, data["v(ph0)"], data["v(ph5)"], "rise")
    edges = edges[edges > 1e-9]
    if len(edges) < 4:
        raise spice.RunError(f"the ring gave {len(edges)} edges after 1 ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def sweep(setting, points, options=""):
    """Frequency at each (band, fine) point whose deck finds an operating point, and the CPU."""
    def attempt(job):
        try:
            return spice.run(*job)
        except spice.RunError as error:
            print(f"sweep point skipped: {error}", file=sys.stderr)
            return None

    jobs = [(setting["dir"] / f"sweep_b{band}_f{fine}", "sweep", sweep_deck(setting, band, fine, options))
            for band, fine in points]
    with ThreadPoolExecutor(workers(len(jobs))) as pool:
        results = list(pool.map(attempt, jobs))
    found = {point: ring_frequency(result[1]) for point, result in zip(points, results) if result}
    return found, sum(result[2] for result in results if result)


def find_band(setting, options="", n=N, ends=False):
    """Band whose free-running ring at fine 64 lies nearest n times the reference.

    The ring deck's operating point fails at some bands at ff, so a band whose deck fails is left
    out of the interpolation, and the bands that remain must still bracket the target. With ends, a
    target above band 0 at fine 64 takes band 0, whose fine code must then reach it (4.5 GHz lies
    above band 0 at fine 64 at ss and 125 C)."""
    coarse, cpu = sweep(setting, [(band, 64) for band in range(0, 32, 4)], options)
    if len(coarse) < 2:
        raise spice.RunError("fewer than two bands of the ring sweep ran")

    # Frequency falls with the band, so the band comes from a log-linear interpolation.
    bands = sorted(band for band, _ in coarse)
    logs = [math.log(coarse[band, 64]) for band in bands]
    target = n * F_REF
    if ends and math.log(target) >= logs[0] and bands[0] == 0:
        return 0, cpu
    if not logs[-1] < math.log(target) < logs[0]:
        raise spice.RunError(f"{target / 1e9:g} GHz is outside the bands at fine 64: {coarse}")
    return int(round(np.interp(-math.log(target), [-value for value in logs], bands))), cpu


# FINE CURVE
# The fine code's curve comes from the whole core, since the ring runs about 2 % slower there
# than in the sweep deck with its dummy loads, which is many fine LSBs.

def free_deck(setting, band, fine, state, loads=None, options=""):
    levels, codes, core = static_core(setting, band, fine, loads)
    return deck(setting, "free.sp", fine=fine, options=options, codes=codes, core=core,
                initial=initial(fit_state(state) if loads else state, levels), step=STEP, stop=FREE_STOP)


def find_code(setting, band, state, loads=None, options="", n=N):
    """The fitted curve of the fit core's frequency against the fine code, and the code on target."""
    codes = [0, 32, 64, 96, 127]
    jobs = [(setting["dir"] / f"free_f{code}", "free", free_deck(setting, band, code, state, loads, options))
            for code in codes]
    frequencies, cpu = [], 0.0
    for _, raw, used in spice.run_all(jobs, workers(len(jobs))):
        frequencies.append(free_frequency(raw))
        cpu += used
    f0, kf, k2 = ring_model.frequency_fit(codes, frequencies, 64)
    fit = {"band": band, "f0": f0, "kf": kf, "k2": k2, "codes": codes, "frequencies": frequencies}
    fit["code"] = code_for(fit, n * F_REF)
    return fit, cpu


def free_frequency(raw):
    """Mean frequency of a free-running core from its stage-0 crossings after FREE_SETTLED."""
    edges = measure.diff_crossings(raw["time"], raw["v(xcore.ph0)"], raw["v(xcore.ph5)"], "rise")
    edges = edges[edges > FREE_SETTLED]
    if len(edges) < 4:
        raise spice.RunError(f"the free-running core gave {len(edges)} edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def anchored(setting, fit, state):
    """The fit moved by a constant so that it meets the whole core's free-running frequency at the
    fit's code, read between the two whole codes either side, with the anchor's move in ppm and the
    CPU. The curve through five codes from 0 to 127 can miss the whole core at the operating code
    by several hundred ppm (600 ppm at ss), which a ring locked by injection alone turns into a drift
    of N times that a reference cycle."""
    low = min(int(math.floor(fit["code"])), 126)
    codes = (low, low + 1)
    jobs = [(setting["dir"] / f"anchor_f{code}", "free", free_deck(setting, fit["band"], code, state))
            for code in codes]
    runs = spice.run_all(jobs, workers(len(jobs)))
    measured = np.interp(fit["code"], codes, [free_frequency(raw) for _, raw, _ in runs])
    curve = frequency(fit, fit["code"])
    return fit | {"f0": fit["f0"] + measured - curve}, (measured / curve - 1) * 1e6, sum(used for *_, used in runs)


def core_start(setting, band, options=""):
    """The whole core's running state at fine 64, and the CPU it took."""
    jobs = [(setting["dir"] / "state_ring", "sweep", sweep_deck(setting, band, 64, options, whole=True))]
    with ThreadPoolExecutor(workers(2)) as pool:
        ring_run = pool.submit(spice.run_all, jobs, 1)
        bias_run = pool.submit(bias_point, setting)
        _, raw, used = ring_run.result()[0]
        bias, cpu = bias_run.result()
    ring = ring_state(raw)
    _, start, more = spice.run(setting["dir"] / "state_core", "start", start_deck(setting, band, ring, bias, options))

    # The uic start kicks the header's gate by several mV, and its 60 pF filter settles through the
    # bias loop over tens of ns, so both bias loops take their nodes from their own runs.
    held = {name: value for name, value in ring.items() if ".xbias." in name}
    held |= {f"xcore.{name}": value for name, value in bias.items()}
    return core_state(start) | held, cpu + used + more


# INJECTION STRENGTH
# Single transistor injections on the ring at its operating code, spread over half a ring period,
# give the shift of one pulse against the ring's error, and the pulse's own gate waveform turns
# them into the model's pull. The free-running part of the probe run gives the ring's levels,
# crossing and edges.

def strength_deck(setting, fit, delay, state, loads=None):
    fine, _ = preset(fit["code"])
    levels, codes, core = static_core(setting, fit["band"], fine, loads)
    return deck(setting, "strength.sp", t_ref=delay, codes=codes, core=core,
                initial=initial(fit_state(state) if loads else state, levels), step=STEP, stop=delay + SHOT_AFTER,
                vring=vring_node(state))


def vring_node(state):
    for name in ("xcore.vring", "xcore.xring.vring"):
        if name in state:
            return name
    raise spice.RunError("the start state holds no ring supply node")


def one_shot(raw, f_ring):
    """(error before, phase shift) in radians of one injection pulse, and its gate waveform.

    The error is positive for a ring whose stage-0 crossing comes before the pulse (early), as in
    the model, and the shift is the change of that error across the pulse.
    """
    time = raw["time"]
    edges = measure.diff_crossings(time, raw["v(xcore.ph0)"], raw["v(xcore.ph5)"], "rise")
    pulse = measure.crossings(time, raw["v(xcore.inj)"] - raw["v(xcore.injb)"], 0.0, "rise")
    if len(pulse) != 1:
        raise spice.RunError(f"one reference edge gave {len(pulse)} injection pulses")
    period = 1 / f_ring
    before = edges[(edges > FREE_START) & (edges < pulse[0] - 0.5 * period)]
    after = edges[edges > pulse[0] + 0.5 * period]
    if len(before) < 3 or len(after) < 2:
        raise spice.RunError("too few ring edges about the injection")

    # free-running grid from the edges before the pulse
    slope, intercept = np.polyfit(np.arange(len(before)), before, 1)
    omega = 2 * math.pi / slope
    expected = intercept + slope * np.round((after - intercept) / slope)
    nearest = intercept + slope * np.round((pulse[0] - intercept) / slope)
    window = (time > pulse[0] - 60e-12) & (time < pulse[0] + 120e-12)
    gating = ring_model.gate(raw["v(xcore.inj)"][window], raw["v(xcore.injb)"][window], 0.05)
    return {"error": omega * (pulse[0] - nearest), "shift": -omega * float(np.mean(after - expected)),
            "pulse": pulse[0], "nearest": nearest, "period": slope, "intercept": intercept, "time": time[window] - pulse[0], "gating": gating}


def waveform(raw, stop, f_ring):
    """Levels, crossing level and 20-80 % edges of the free-running ring at stage 0, and its supply."""
    time = raw["time"]
    inside = (time > FREE_START) & (time < stop)
    vring = [key for key in raw if key.endswith("vring)")][0]
    figures = measure.ring_waveform(time[inside], raw["v(xcore.ph0)"][inside], raw["v(xcore.ph5)"][inside])
    figures["supply"] = float(np.mean(raw[vring][inside]))
    figures["frequency"] = f_ring
    return figures


def strength(setting, fit, state, loads=None):
    """Phase shift of one transistor injection against the ring's error, and the model fitted to it.

    A probe run finds the ring's crossings and the pulse's delay, then ten runs place the pulse
    every 0.05 UI over half a ring period, which the pull repeats. The probe's own pulse is an
    eleventh point.
    """
    t_probe = PROBE_EDGE
    _, raw, cpu = spice.run(setting["dir"] / "shot_probe", "strength", strength_deck(setting, fit, t_probe, state, loads))
    probe = one_shot(raw, fit["f0"])
    ring = waveform(raw, probe["pulse"] - 0.5 * probe["period"], 1 / probe["period"])
    delay = probe["pulse"] - t_probe
    target = probe["nearest"] + 2 * probe["period"]

    jobs = [(setting["dir"] / f"shot_{offset:+.2f}", "strength",
             strength_deck(setting, fit, target + offset * probe["period"] - delay, state, loads)) for offset in SHOT_OFFSETS]
    shots = [probe]
    for _, raw, used in spice.run_all(jobs, workers(len(jobs))):
        shots.append(one_shot(raw, fit["f0"]))
        cpu += used
    shots.sort(key=lambda shot: shot["error"])
    errors = np.array([shot["error"] for shot in shots])
    shifts = np.array([shot["shift"] for shot in shots])

    # The model sees the gate waveform of the shot nearest the expected neutral point, on a ring
    # at the probe's frequency.
    shot = shots[int(np.argmin(abs(errors - 2 * math.pi * NEUTRAL_GUESS_UI)))]
    model = ring_model.fit_injection(ring["frequency"], shot["time"], shot["gating"], errors, shifts)
    model_shifts = ring_model.shifts(model, ring["frequency"], shot["time"], shot["gating"], errors)

    # The lock reference is the error that the pulse retards least, from the fitted model.
    grid = np.linspace(-math.pi / 2, math.pi / 2, 721)
    curve = ring_model.shifts(model, ring["frequency"], shot["time"], shot["gating"], grid)
    return {"errors": errors, "shifts": shifts, "model": model, "model_shifts": model_shifts,
            "peak": float(grid[np.argmax(curve)]), "peak_shift": float(curve.max()), "ring": ring, "delay": delay,
            "grid": (probe["intercept"], probe["period"]), "cpu": cpu}

# RING CURVE

def frequency(fit, code):
    return fit["f0"] + fit["kf"] * (code - 64) + fit["k2"] * (code - 64) ** 2


def code_for(fit, target):
    """Real fine code at which the fitted ring runs at target."""
    grid = np.linspace(0, 127, 12701)
    curve = frequency(fit, grid)
    if not curve.min() <= target <= curve.max():
        raise spice.RunError(f"band {fit['band']} does not reach {target / 1e9:.4f} GHz")
    return float(grid[np.argmin(abs(curve - target))])


# RUN READERS

def reached(raw, stop, name):
    if raw["time"][-1] < stop - 1e-12:
        raise spice.RunError(f"{name} stopped at {raw['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")


def settled(raw, prefix="", n=N):
    """Ring edges and reference edges of a run, with the phase error of each reference cycle."""
    time = raw["time"]
    edges = measure.diff_crossings(time, raw[f"v({prefix}ph0)"], raw[f"v({prefix}ph5)"], "rise", hysteresis=0.05)
    refs = measure.crossings(time, raw["v(ref_in)"], 0.5 * max(raw["v(ref_in)"]), "rise")
    refs = refs[refs < edges[-1]]
    phase = measure.phase_error(edges, refs, n)
    return edges, refs, phase


def pulses(raw, prefix=""):
    time = raw["time"]
    return measure.crossings(time, raw[f"v({prefix}inj)"] - raw[f"v({prefix}injb)"], 0.0, "rise")


def fine_code(raw):
    """The fine code at each sample, from the logic side of the code buffers."""
    return logic_code(raw, "fine", 7)


def trim_code(raw):
    return logic_code(raw, "trim", TRIM_BITS)


def logic_code(raw, name, width):
    vdd = max(raw["v(ref_in)"])
    return sum((raw[f"v({name}{k}_l)"] > vdd / 2).astype(int) << k for k in range(width))


def time_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise spice.RunError("too few samples to average")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def injected_cycles(found, refs):
    """Whether the reference edge that starts each cycle gave an injection pulse, one a cycle."""
    refs = np.asarray(refs, dtype=float)
    found = np.asarray(found, dtype=float)
    if refs.ndim != 1 or refs.size < 2 or np.any(np.diff(refs) <= 0):
        raise ValueError("reference edges must be two or more rising times")
    starts, ends = refs[:-1], refs[:-1] + 0.5 * np.diff(refs)
    return np.array([np.any((found >= start) & (found < end)) for start, end in zip(starts, ends)])


def gap_cycles(injected):
    """Cycles whose edge injects after a cycle whose edge was skipped: the gap decisions."""
    injected = np.asarray(injected, dtype=bool)
    return np.flatnonzero(injected[1:] & ~injected[:-1]) + 1


def decisions(raw, refs):
    """early (1) or late (0) as the logic reads it at mid-cycle, one a reference cycle."""
    vdd = max(raw["v(ref_in)"])
    middle = refs[:-1] + 0.5 / F_REF
    main = np.interp(middle, raw["time"], raw["v(d_main)"]) > vdd / 2
    polarity = np.interp(middle, raw["time"], raw["v(d_pol)"]) > vdd / 2
    return (main == polarity).astype(int)


def edges_per_cycle(edges, refs):
    return np.histogram(edges, bins=refs)[0]


def guard(stop, seconds):
    """Wall-clock guard in minutes of a run that stops at stop, at seconds a reference cycle."""
    return max(10, math.ceil(stop * F_REF * seconds / 60))
