import json
import math
import os
import re
import sys
from string import Template
from time import monotonic
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "behav"))

import measure
import ring_model
import spice

N = 16
F_REF = 250e6
F_OUT = N * F_REF
START_ERROR_UI = 0.2  # a quarter period is the tie between the two crossings a shorting injection can take
STEP = "1.25p"  # 200 points a ring period at 4 GHz, for edge timing
TRANSISTOR_STEP = "2.5p"  # the ten-cycle runs judge counts and the code's direction, not picoseconds
SETTLING_STEP = "2.5p"  # bound between the reference edges' windows, where the behavioural ring runs free
RING_STEPS = 60  # least time points a ring period of the behavioural ring outside those windows
WINDOW = (100e-12, 400e-12)  # fine steps from before to after each reference edge, pulse, strobe and decision inside
# The logic's outputs also switch on the reference's falling edge, where a 2.5 ps bound stopped the ff
# settling run with a time step too small, so the window comes every half reference period.
WINDOW_PERIOD = 0.5 / F_REF
# The logic's test mode injects from reset, so the settling run's first reference edge comes after the
# reset, late enough for the ring's crossings from 1.5 ns to time its error at the first pulse.
SETTLING_REF = 5e-9

# SETTLING LENGTH
# The longest lock of the model bench from injection-on to the lock flag at each corner, over N = 14, 16
# and 18 and four start phases, with the strobe trim reset at code 26 (model bench runs at each corner,
# lock_cycles_max, recorded in the frequency plan). The margin is
# eight gap decisions at M = 4, two LSB of first-gear travel, which covers the 0.5 to 1.8 LSB by which the
# settling run's start, 0.25 % slow, lies beyond the model's worst slow residual at each corner.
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
GAIN = 9
SETTLED_EDGES = 12  # crossings of the ring since the pulse before, for its error at a pulse

# Wall-clock guards, in seconds of a simulated reference cycle, about three times the CPU measured in CI
SETTLING_GUARD_S = 40
WHOLE_GUARD_S = 240
GATE_EDGE = 10e-12  # phase buffer's output edge, for the closed gate's load
GATE_PERIODS = 6
BUFFER_PROBE = "1e9"  # Hz, where a static buffer output's impedance is read
BIAS_NODES = ("vpg", "vdeg", "kick", "mid")
STATE_TIME = 1e-9  # long enough for the output gate and the prescaler to take their running states
PROBE_EDGE = 1.2e-9
SKIP = 4  # one reference edge in four skipped, until lock and in the ten-cycle runs
SHOT_AFTER = 1.3e-9  # the pulse and four ring periods after it, past the detectors' decision
FREE_START = 0.1e-9
FREE_STOP = 1.5e-9
FREE_SETTLED = 0.3e-9
NEUTRAL_GUESS_UI = -0.07  # the neutral point sat about 17 ps after the pulse's rising crossing
SHOT_OFFSETS = (-0.17, -0.12, -0.07, -0.02, 0.03, 0.08, 0.13, 0.18, 0.23, 0.28)  # UI of the pulse after the ring's crossing
MATCH_PHASES = (0, 5, 7, 2)
MATCH_STROBE = 1.5e-9  # the detectors fire inside the compared window
MATCH_WINDOW = (1.0e-9, 3.75e-9)  # after the start-up from uic, past the strobe's falling edge
TRIM_BITS = 6
RECORD = "loop_start.json"
STALLED = re.compile(r"(?i)timestep too small")
OSDI = spice.ROOT / "build" / "model" / "ring_behav.osdi"
COSIM = spice.ROOT / "build" / "cosim" / "beaclk_cosim.so"
DECKS = Path(__file__).resolve().parent / "loop"
NETLISTS = spice.ROOT / "netlists"

LOGIC_OUTPUTS = ["inj_en", "out_en", "band4", "band3", "band2", "band1", "band0",
                 "fine6", "fine5", "fine4", "fine3", "fine2", "fine1", "fine0", "pw1", "pw0",
                 "trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]
TRIMS = tuple(f"trim{k}" for k in range(6))


# DECKS

def fill(name, **values):
    """A deck or include of benches/loop with its slots filled. A slot left empty fails."""
    return Template((DECKS / name).read_text()).substitute(values)


def include(folder, name, **values):
    """A shared include filled with one run's values, written into the run's folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(fill(name, **values))
    return path


def deck(setting, name, **values):
    """A deck with the corner's models and cells, the project's netlists and the shared includes."""
    cells = spice.solvable(setting["netlist"], setting["dir"])
    return fill(name, header=setting["header"], cells=cells, netlists=NETLISTS, decks=DECKS, f_ref=F_REF, **values)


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


def static_core(setting, band, fine, loads=None):
    """The code levels, the static code sources with injection enabled and the strobe trim at its
    reset code, and the core behind them: the whole core with its loads, or with measured loads the
    fit core."""
    levels = code_levels(setting, band, fine, trim_reset())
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


def find_band(setting, options=""):
    """Band whose free-running ring at fine 64 lies nearest N times the reference.

    The ring deck's operating point fails at some bands at ff, so a band whose deck fails is left
    out of the interpolation, and the bands that remain must still bracket the target."""
    coarse, cpu = sweep(setting, [(band, 64) for band in range(0, 32, 4)], options)
    if len(coarse) < 2:
        raise spice.RunError("fewer than two bands of the ring sweep ran")

    # Frequency falls with the band, so the band comes from a log-linear interpolation.
    bands = sorted(band for band, _ in coarse)
    logs = [math.log(coarse[band, 64]) for band in bands]
    if not logs[-1] < math.log(F_OUT) < logs[0]:
        raise spice.RunError(f"{F_OUT / 1e9:g} GHz is outside the bands at fine 64: {coarse}")
    return int(round(np.interp(-math.log(F_OUT), [-value for value in logs], bands))), cpu


# FINE CURVE
# The fine code's curve comes from the whole core, since the ring runs about 2 % slower there
# than in the sweep deck with its dummy loads, which is many fine LSBs.

def free_deck(setting, band, fine, state, loads=None, options=""):
    levels, codes, core = static_core(setting, band, fine, loads)
    return deck(setting, "free.sp", fine=fine, options=options, codes=codes, core=core,
                initial=initial(fit_state(state) if loads else state, levels), step=STEP, stop=FREE_STOP)


def find_code(setting, band, state, loads=None, options=""):
    """The fitted curve of the fit core's frequency against the fine code, and the code on target."""
    codes = [0, 32, 64, 96, 127]
    jobs = [(setting["dir"] / f"free_f{code}", "free", free_deck(setting, band, code, state, loads, options))
            for code in codes]
    frequencies, cpu = [], 0.0
    for _, raw, used in spice.run_all(jobs, workers(len(jobs))):
        edges = measure.diff_crossings(raw["time"], raw["v(xcore.ph0)"], raw["v(xcore.ph5)"], "rise")
        edges = edges[edges > FREE_SETTLED]
        if len(edges) < 4:
            raise spice.RunError(f"the free-running core gave {len(edges)} edges")
        frequencies.append((len(edges) - 1) / (edges[-1] - edges[0]))
        cpu += used
    f0, kf, k2 = ring_model.frequency_fit(codes, frequencies, 64)
    fit = {"band": band, "f0": f0, "kf": kf, "k2": k2, "codes": codes, "frequencies": frequencies}
    fit["code"] = code_for(fit, F_OUT)
    return fit, cpu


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


# SETTLING RUN
# Behavioural ring and divider fitted above; pulse generator, its bias, the detectors and the
# phase buffers that feed them are transistors, and the logic runs through d_cosim.

def frequency(fit, code):
    return fit["f0"] + fit["kf"] * (code - 64) + fit["k2"] * (code - 64) ** 2


def code_for(fit, target):
    """Real fine code at which the fitted ring runs at target."""
    grid = np.linspace(0, 127, 12701)
    curve = frequency(fit, grid)
    if not curve.min() <= target <= curve.max():
        raise spice.RunError(f"band {fit['band']} does not reach {target / 1e9:.4f} GHz")
    return float(grid[np.argmin(abs(curve - target))])


def start_phase(fit, shot, code):
    """theta0 that would leave the model START_ERROR_UI late of the lock reference at the first
    pulse, on the first reference edge. A short probe run corrects it (aim_start)."""
    first = SETTLING_REF + shot["delay"]
    wanted = shot["peak"] - 2 * math.pi * START_ERROR_UI
    return float(np.angle(np.exp(1j * (wanted - 2 * math.pi * frequency(fit, code) * first))))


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
            "tperiod": WINDOW_PERIOD, "before": WINDOW[0], "after": WINDOW[1]}


def settle_cycles(corner):
    """Reference cycles of the settling run before its measured ones."""
    if corner not in MODEL_LOCK_CYCLES:
        raise spice.RunError(f"no model lock time for corner {corner!r}")
    return MODEL_LOCK_CYCLES[corner] + LOCK_MARGIN


def settling_deck(setting, folder, fit, shot, bias, theta0, stop=None):
    """The settling run's deck, its preset code and its stop time.

    The run starts where the searches leave the loop: the worst search residual slow, the FTL in its
    first gear, the strobe trim at its reset code in its first gear and one edge in four skipped."""
    code = code_for(fit, F_OUT * (1 + RESIDUAL))
    fine, frac = preset(code)
    stop = stop or SETTLING_REF + (settle_cycles(setting["corner"]) + MEASURED_CYCLES) / F_REF + 0.5e-9
    trim_levels = {f"{name}{end}": setting["vdd"] * ((trim_reset() >> k) & 1)
                   for k, name in enumerate(TRIMS) for end in ("", "_l", "_d")}
    model = include(folder, "ring_model.sp", **ring_values(fit, shot, theta0))
    control = logic(folder, COSIM, straps(fit["band"], fine, frac, TRACK_GEAR, 0, trim_reset()),
                    start_levels(fit["band"], fine, trim_reset()))
    start = initial(bias | trim_state(trim_reset(), setting["vdd"]) | trim_levels | {"vdd": setting["vdd"]})
    text = deck(setting, "settling.sp", t_ref=SETTLING_REF, ring_model=model, logic=control, initial=start, step=STEP,
                stop=stop, bound=SETTLING_STEP, osdi=OSDI)
    return text, code, stop


def reached(raw, stop, name):
    if raw["time"][-1] < stop - 1e-12:
        raise spice.RunError(f"{name} stopped at {raw['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")


def settled(raw, prefix=""):
    """Ring edges and reference edges of a run, with the phase error of each reference cycle."""
    time = raw["time"]
    edges = measure.diff_crossings(time, raw[f"v({prefix}ph0)"], raw[f"v({prefix}ph5)"], "rise", hysteresis=0.05)
    refs = measure.crossings(time, raw["v(ref_in)"], 0.5 * max(raw["v(ref_in)"]), "rise")
    refs = refs[refs < edges[-1]]
    phase = measure.phase_error(edges, refs, N)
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


def settle(setting, fit, shot):
    """The settling run and its figures. Also writes the lock transient for the plot."""
    folder = setting["dir"]
    bias, cpu = bias_point(setting)
    theta0, aim, used = aim_start(setting, fit, shot, bias)
    text, start_code, stop = settling_deck(setting, folder / "settling", fit, shot, bias, theta0)
    _, raw, more = spice.run(folder / "settling", "settling", text, minutes=guard(stop, SETTLING_GUARD_S))
    reached(raw, stop, "the settling run")
    return settling_figures(setting, raw, fit, shot, start_code, cpu + used + more) | aim


def aim_start(setting, fit, shot, bias):
    """theta0 corrected by a probe of the settling deck up to just past its first pulse.

    The model's phase at the first pulse is set by its start phase, the fitted frequency and the
    logic's start, so the probe measures the ring's free-running error at that pulse and the
    start phase moves by what is missing."""
    code = code_for(fit, F_OUT * (1 + RESIDUAL))
    theta0 = start_phase(fit, shot, code)
    stop = SETTLING_REF + 0.5e-9
    text, _, _ = settling_deck(setting, setting["dir"] / "settling_aim", fit, shot, bias, theta0, stop)
    _, raw, cpu = spice.run(setting["dir"] / "settling_aim", "settling", text)
    reached(raw, stop, "the settling probe")
    edges = measure.diff_crossings(raw["time"], raw["v(ph0)"], raw["v(ph5)"], "rise", hysteresis=0.05)
    refs = measure.crossings(raw["time"], raw["v(ref_in)"], 0.5 * setting["vdd"], "rise")
    found = pulses(raw)
    found = found[found > refs[0]]
    if len(found) != 1:
        raise spice.RunError(f"the settling probe gave {len(found)} pulses after its first reference edge")
    error = error_at_pulse(edges, found[0], 1 / frequency(fit, code))
    wanted = shot["peak"] - 2 * math.pi * START_ERROR_UI
    corrected = float(np.angle(np.exp(1j * (theta0 + wanted - error))))
    return corrected, {"settling_aim_error_ui": (wanted - error) / (2 * math.pi)}, cpu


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


def settling_figures(setting, raw, fit, shot, start_code, cpu):
    """Figures of a finished settling run, and the lock transient for the plot."""
    edges, refs, phase = settled(raw)
    if len(phase) < settle_cycles(setting["corner"]) + MEASURED_CYCLES:
        raise spice.RunError(f"the settling run covered {len(phase)} reference cycles")
    window = refs[-MEASURED_CYCLES - 1:]
    counts = edges_per_cycle(edges, window)
    early = decisions(raw, window)
    code = fine_code(raw)
    trim = trim_code(raw)
    time = raw["time"]
    balanced = time_mean(time, code, window[0], window[-1])

    # Skip pattern over the measured cycles
    injections = pulses(raw)
    injections = injections[(injections > refs[0]) & (injections < refs[-1])]
    injected = injected_cycles(injections, window)
    gaps = gap_cycles(injected)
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
            "model_ring_fall_ps": model["fall"] * 1e12, "model_ring_supply_v": time_mean(time, raw["v(vring)"], refs[-3], refs[-1]),
            "freq_error_ppm": abs(measure.freq_error_ppm(edges, F_OUT, MEASURED_CYCLES / F_REF)),
            "phase_drift_ps": measure.phase_drift_ps(point[inside], int(inside.sum()) // 2 * 2),
            "code_error_lsb": abs(balanced - fit["code"]),
            "slips": int(np.sum(counts != N)),
            "settling_start_code": start_code,
            "settling_start_offset_pct": (frequency(fit, start_code) / F_OUT - 1) * 100,
            "settling_start_error_ui": start_error,
            "settling_start_error_reference_ui": (error_at_pulse(edges, injections[0], 1 / frequency(fit, start_code))
                                                  - shot["peak"]) / (2 * math.pi),
            "settling_cycles": len(phase),
            "settling_gap_early_share": early[gaps].mean(),
            "settling_ordinary_early_share": early[ordinary].mean(),
            "settling_fine_mean": balanced,
            "settling_trim_mean": time_mean(time, trim, window[0], window[-1]),
            "settling_lock_error_ui": lock_error / (2 * math.pi),
            "settling_end_offset_pct": (frequency(fit, balanced) / F_OUT - 1) * 100,
            "settling_cpu_s": cpu} | tones


# BUFFER MATCH
# One free-running behavioural ring drives the settling deck's taps and the core's own at the same
# nodes, so the two decks' buffered crossings differ only by their loads.

def match_deck(setting, folder, fit, shot):
    fine, _ = preset(fit["code"])
    codes = "\n".join(f"Vfine{k} fine{k} 0 {'{vdd}' if (fine >> k) & 1 else '0'}" for k in range(7))
    model = include(folder, "ring_model.sp", **ring_values(fit, shot, 0.0))
    return deck(setting, "match.sp", ring_model=model, codes=codes, t_strobe=MATCH_STROBE, step=STEP,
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
    reached(raw, MATCH_WINDOW[1], "the buffer match run")
    return {"buffer_match_ps": buffer_match(raw, setting["vdd"]), "match_cpu_s": cpu}


# TRANSISTOR RUNS
# Every analog block as transistors and the logic through d_cosim, from the core's running state. The
# logic's test start stands in lock: the presets hold for the lead cycle, and from the first counted
# cycle the modulator carries the preset code and the FTL steps on each gap decision. The first
# reference edge is placed so that its pulse meets the ring where the settling run's pulses met it.

def plan(corner):
    """(name, offset in LSB, gear, long skip, counted cycles, step) of the runs at a corner."""
    runs = [("fast", -OFFSET_LSB, TRACK_GEAR, 0, TRANSISTOR_CYCLES, TRANSISTOR_STEP),
            ("slow", OFFSET_LSB, TRACK_GEAR, 0, TRANSISTOR_CYCLES, TRANSISTOR_STEP)]
    if corner in LONG_CORNERS:
        return runs + [("balanced", 0, LOCKED_GEAR, 1, LONG_CYCLES, LONG_STEP)]
    return runs + [("balanced", 0, LOCKED_GEAR, 0, TRANSISTOR_CYCLES, TRANSISTOR_STEP)]


def transistor_deck(setting, folder, band, code, trim, state, t_ref, stop, gear=LOCKED_GEAR, long=0, step=TRANSISTOR_STEP):
    fine, frac = preset(code)
    levels = code_levels(setting, band, fine, trim) | {"inj_en": setting["vdd"], "out_en": 0, "pw0": 0, "pw1": 0}
    control = logic(folder, COSIM, straps(band, fine, frac, gear, 1, trim, lock=1, long=long),
                    start_levels(band, fine, trim))
    return deck(setting, "transistor.sp", t_ref=t_ref, logic=control, step=step, stop=stop,
                initial=initial(state | trim_state(trim, setting["vdd"], "xcore."), levels), vring=vring_node(state))


def decisions(raw, refs):
    """early (1) or late (0) as the logic reads it at mid-cycle, one a reference cycle."""
    vdd = max(raw["v(ref_in)"])
    middle = refs[:-1] + 0.5 / F_REF
    main = np.interp(middle, raw["time"], raw["v(d_main)"]) > vdd / 2
    polarity = np.interp(middle, raw["time"], raw["v(d_pol)"]) > vdd / 2
    return (main == polarity).astype(int)


def edges_per_cycle(edges, refs):
    return np.histogram(edges, bins=refs)[0]


def code_means(time, code, window):
    """Time mean of a code over each counted cycle between the window's reference edges."""
    return np.array([time_mean(time, code, start, stop) for start, stop in zip(window[:-1], window[1:])])


def preset_value(code):
    fine, frac = preset(code)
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
                _, raw, used = spice.run(folder, "transistor", text, guard(stop, WHOLE_GUARD_S))
            except spice.RunError as error:
                if bound == STEP or not STALLED.search(str(error)):
                    raise
                print(f"loop bench: the {name} run stalled at the {bound} bound, so it is made again at {STEP}; "
                      "the stalled attempt's CPU is not counted", file=sys.stderr)
                continue
            return raw, used, bound

    with ThreadPoolExecutor(workers(len(runs))) as pool:
        results = list(pool.map(attempt, runs))

    figures, errors, cpu, simulated = {"transistor_trim": start["trim"]}, 0, 0.0, 0.0
    for (name, offset, gear, long, cycles, step), (raw, used, bound) in zip(runs, results):
        stop = t_ref + (LEAD_CYCLES + cycles + 0.25) / F_REF
        reached(raw, stop, f"the {name} transistor run")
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
    edges, refs, _ = settled(raw, "xcore.")
    window = refs[-cycles - 1:]
    if len(refs) != LEAD_CYCLES + cycles + 1:
        raise spice.RunError(f"the {name} transistor run covered {len(refs) - 1} reference cycles, "
                             f"not {LEAD_CYCLES + cycles}")
    return edges, window


def ten_cycle_figures(setting, raw, name, intended, offset):
    """Counts, code means and the code's move of a run one LSB off the balance, and its errors."""
    time = raw["time"]
    edges, window = counted(raw, TRANSISTOR_CYCLES, name)
    gaps = gap_cycles(injected_cycles(pulses(raw, "xcore."), window))
    if gaps.tolist() != list(GAP_CYCLES):
        raise spice.RunError(f"the {name} transistor run has gap decisions in counted cycles {(gaps + 1).tolist()}, "
                             f"not {[cycle + 1 for cycle in GAP_CYCLES]}")

    # The code must stand exactly one LSB off the balance until the first gap decision reaches it.
    code = fine_code(raw)
    means = code_means(time, code, window)
    held = time_mean(time, code, window[PRESET_CYCLES[0]], window[PRESET_CYCLES[1]])
    if abs(held - intended) > PRESET_TOLERANCE_LSB:
        raise spice.RunError(f"the {name} run's fine code averaged {held:.4f} over counted cycles 1 to 4, "
                             f"not {intended:.4f} within {PRESET_TOLERANCE_LSB} LSB")
    end = time_mean(time, code, window[END_CYCLES[0]], window[END_CYCLES[1]])
    move = move_toward_balance(name, preset_value(intended), end)
    print(f"loop bench: the {name} run's fine code by counted cycle: {' '.join(f'{mean:.3f}' for mean in means)}",
          file=sys.stderr)

    counts = edges_per_cycle(edges, window)
    divided = measure.crossings(time, raw["v(clk_div)"], 0.5 * setting["vdd"], "rise")
    divider = measure.divider_errors(divided, window, N / 8)
    early = decisions(raw, window)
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
    counts = edges_per_cycle(edges, window)
    figures = {"power_mw": -time_mean(time, raw["i(vdd)"], last[0], last[-1]) * setting["vdd"] * 1e3,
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


def guard(stop, seconds):
    """Wall-clock guard in minutes of a run that stops at stop, at seconds a reference cycle."""
    return max(10, math.ceil(stop * F_REF * seconds / 60))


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
        print_figures(transistors | {"loop_wall_s": monotonic() - start})
        return

    band, cpu = find_band(setting)
    loads, measured = measured_loads(setting)
    state, used = core_start(setting, band)
    fit, more = find_code(setting, band, state, loads)
    used += more + measured
    shot = strength(setting, fit, state, loads)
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
    print_figures(figures)

    # The buffer match runs beside the settling run's chain.
    with ThreadPoolExecutor(2) as pool:
        match = pool.submit(match_run, setting, fit, shot)
        settling = settle(setting, fit, shot)
        matched = match.result()
    print_figures(matched | settling)
    record = write_record(setting, fit, shot, state, settling)
    cpu = figures["fit_cpu_s"] + matched["match_cpu_s"] + settling["settling_cpu_s"]
    if os.environ.get("LOOP_SETTLING_ONLY"):
        print("loop bench: LOOP_SETTLING_ONLY is set, so the transistor runs are not made", file=sys.stderr)
        print_figures({"loop_cpu_s": cpu, "loop_wall_s": monotonic() - start})
        return
    transistors = transistor_runs(setting, record)
    print_figures(transistors)
    print_figures({"loop_cpu_s": cpu + transistors["transistor_cpu_s"], "loop_wall_s": monotonic() - start})


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.RunError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
