import math
from dataclasses import dataclass, field

import numpy as np

import ring_fit

F_REF = 250e6
PERIOD = 1 / F_REF
RESET_RELEASE = 2e-9
FIRST_EDGE = 4e-9             # reference cycle k samples the phase at k * PERIOD, k >= 1
PULSE_DELAY = 50e-12          # reference edge to injection centre, as the pulse generator
PULSE_RISE = 2e-12
PULSE_FLAT = 10e-12
STROBE_LEAD = 32e-12          # the strobe window closes as the pulse starts
STROBE_WIDTH = 28e-12
STROBE_STEP = 4e-12
REF_EDGE = 400e-12            # the reference clock only feeds the logic, and long edges cut the step less
SAMPLE_AFTER = 0              # phase sample at k * PERIOD, before the pulse rises
MAX_STEP = 250e-12           # under half a period of clk_mod at the fastest search band
NOISE_AFTER = 20e-12          # the noise input changes just after the pulse
NOISE_EDGE = 1e-9

INPUTS = ["clk_ref", "clk_div", "clk_mod", "rst_n", "d_main", "d_pol"]
OUTPUTS = (["inj_en", "out_en"] + [f"band{bit}" for bit in reversed(range(5))]
           + [f"fine{bit}" for bit in reversed(range(7))] + ["pw1", "pw0", "lock", "lor", "cal_fail"]
           + [f"trim{bit}" for bit in reversed(range(6))])
DRIVEN = (["inj_en"] + [f"band{bit}" for bit in range(5)] + [f"fine{bit}" for bit in range(7)] + ["lock", "cal_fail"]
          + [f"trim{bit}" for bit in range(6)])


# Both sides of the injection and the detector's balance at each temperature end, with the trim
# code at which the balance was taken: ring lead at the balance (s) and its move a code (s).
INJECTION_PARAMETERS = tuple(f"{end}_{name}" for name in ("beta_early", "beta_late", "detector_offset", "trim_step")
                             for end in ("cold", "hot")) + ("trim_mid",)
# Widths of the saturating pull of each side (rad), all or none; without them the pull is sin(2E) / 2.
WIDTH_PARAMETERS = tuple(f"{end}_width_{side}" for side in ("early", "late") for end in ("cold", "hot"))
COLD, HOT = ring_fit.TEMPERATURES


class ModelError(RuntimeError):
    pass


def injection_checked(injection):
    """The injection parameters of a case, every one present and finite."""
    missing = [name for name in INJECTION_PARAMETERS if name not in injection]
    if missing:
        raise ModelError(f"no {', '.join(missing)} for the ring model")
    for name in INJECTION_PARAMETERS:
        value = injection[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is {value!r}")
    for name in INJECTION_PARAMETERS:
        if "beta" in name and not 0 < injection[name] < 1:
            raise ModelError(f"{name} = {injection[name]} is outside 0 to 1")
    widths = [name for name in WIDTH_PARAMETERS if name in injection]
    if widths and len(widths) != len(WIDTH_PARAMETERS):
        raise ModelError(f"widths {', '.join(widths)} without the others")
    for name in widths:
        value = injection[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise ModelError(f"{name} is {value!r}, not a positive width")
    return injection


def detector_lead(injection, temperature, trim):
    """Ring lead (s) at which the model's detector balances, at a temperature and trim code, as
    the ring model computes it."""
    share = (np.asarray(temperature, float) - COLD) / (HOT - COLD)
    at = lambda name: injection[f"cold_{name}"] + share * (injection[f"hot_{name}"] - injection[f"cold_{name}"])
    return at("detector_offset") - (np.asarray(trim, float) - injection["trim_mid"]) * at("trim_step")


@dataclass
class Case:
    """One run of the loop model."""
    name: str
    ndiv: int
    stop: float
    phase0: float = 0.0
    temperature: list = field(default_factory=lambda: [(0.0, 25.0)])  # (s, degC) corners of a PWL
    injection: dict = field(default_factory=dict)                       # INJECTION_PARAMETERS of the ring
    modulator_clock: str = "clk_mod"                                    # or clk_ref (DR18)
    logic: object = None                                                # d_cosim library, when not the bench's
    noise: object = None                                                # rad a cycle, from injection k to k + 1


def number(value):
    return f"{value:.9g}"


def ndiv_bits(ndiv):
    if not 14 <= ndiv <= 18:
        raise ModelError(f"N = {ndiv} is outside 14 to 18")
    return ["d_one" if ndiv >> bit & 1 else "d_zero" for bit in reversed(range(5))]


def shaped_noise(density, count, seed, rate=F_REF):
    """count samples at `rate` of Gaussian noise whose one-sided density (unit^2/Hz) is
    density(frequency), fixed by the seed. The mean is zero."""
    frequency = np.fft.rfftfreq(count, 1 / rate)[1:]
    level = np.asarray(density(frequency), float)
    if level.shape != frequency.shape or not np.all(np.isfinite(level)) or np.any(level < 0):
        raise ModelError("the noise density must be finite and positive at every frequency")
    rng = np.random.default_rng(seed)
    spectrum = np.zeros(count // 2 + 1, complex)
    spectrum[1:] = np.sqrt(level * count * rate / 4) * (rng.normal(size=level.size) + 1j * rng.normal(size=level.size))
    return np.fft.irfft(spectrum, count)


def noise_table(increments, centre):
    """Time and level lines of the noise input, whose integral from injection k to k + 1 is
    increment k.

    Each new level is reached over NOISE_EDGE after the pulse, since a short edge would cut the
    time step. The levels are solved so that the share of the old level in each cycle is taken
    back. The table is read by a file source, because ngspice searches a PWL from its start at
    every evaluation, which tripled the run time at 27000 points."""
    increments = np.asarray(increments, float)
    share = (NOISE_AFTER + NOISE_EDGE / 2) / PERIOD
    levels = np.empty_like(increments)
    levels[0] = increments[0]
    for k in range(1, increments.size):
        levels[k] = (increments[k] - share * levels[k - 1]) / (1 - share)
    points = [(0.0, levels[0])]
    for k in range(1, levels.size):
        change = centre + k * PERIOD + NOISE_AFTER
        points += [(change, levels[k - 1]), (change + NOISE_EDGE, levels[k])]
    return "".join(f"{t:.9e} {v:.6e}\n" for t, v in points)


def noise_file(case):
    return f"{case.name}.noise"


def pulse_centre():
    return FIRST_EDGE + SAMPLE_AFTER + PULSE_RISE + 0.5 * PULSE_FLAT + 1e-12


def deck(case, ring, vdd, osdi, cosim):
    """ngspice deck of the loop model: the phase-domain ring with its own pulses and strobes, the
    logic through d_cosim, and an ideal reference clock. The phase is written once a cycle."""
    centre = pulse_centre()
    edge = centre - PULSE_DELAY
    temperature = " ".join(f"{number(t)} {number(value)}" for t, value in case.temperature)
    parameters = ring | injection_checked(case.injection) | {
        "ndiv": case.ndiv, "fref": F_REF, "tinject": centre, "pulse_flat": PULSE_FLAT, "pulse_rise": PULSE_RISE,
        "strobe_lead": centre - (FIRST_EDGE + SAMPLE_AFTER - STROBE_LEAD), "strobe_width": STROBE_WIDTH,
        "strobe_step": STROBE_STEP, "phase0": case.phase0, "max_step": MAX_STEP}
    model = "\n".join(f"+ {name}={number(value)}" for name, value in parameters.items())
    clock_inputs = {"clk_ref": "dclk_ref", "clk_div": "dclk_div",
                    "clk_mod": "dclk_ref" if case.modulator_clock == "clk_ref" else "dclk_mod"}
    inputs = [clock_inputs[name] if name in clock_inputs else f"d{name}" for name in INPUTS] + ndiv_bits(case.ndiv)
    driven = " ".join(f"d{name}" for name in DRIVEN)
    levels = " ".join(f"{name}_l" for name in DRIVEN)
    loads = "\n".join(f"Cw_{name} {name}_l 0 0.15f" for name in DRIVEN)
    half = 0.5 * PERIOD
    noise_line = "Vnoise noise 0 0"
    if case.noise is not None:
        noise_line = (f"Anoise %v([noise]) noise_table\n.model noise_table filesource(file=\"{noise_file(case)}\" "
                      "amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)")
    return f"""* loop model {case.name}
.option method=trap reltol=1e-4
.param vdd={vdd}
Vdd vdd 0 {vdd}
Vtemp temp 0 PWL({temperature})
{noise_line}

* REFERENCE SIDE
Vref clk_ref 0 PULSE(0 {vdd} {number(edge - 0.5 * REF_EDGE)} {number(REF_EDGE)} {number(REF_EDGE)} {number(half - REF_EDGE)} {number(PERIOD)})
Vrst rst_n 0 PWL(0 {vdd} 5p {vdd} 10p 0 {number(RESET_RELEASE)} 0 {number(RESET_RELEASE + 20e-12)} {vdd})

* RING
.model ring ilo_model
{model}
Nring clk_div clk_mod d_main d_pol phase clean inj_en_l temp noise band0_l band1_l band2_l band3_l band4_l
+ fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l trim0_l trim1_l trim2_l trim3_l trim4_l trim5_l vdd 0 ring

* LOGIC
.model adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=5p fall_delay=5p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p)
.model one d_pullup
.model zero d_pulldown
.model ctrl d_cosim(simulation="{cosim}" delay=50p)
Aadc [{" ".join(INPUTS)}] [{" ".join(f"d{name}" for name in INPUTS)}] adc
Aone d_one one
Azero d_zero zero
Actrl [{" ".join(inputs)}] [{" ".join(f"d{name}" for name in OUTPUTS)}] ctrl
Adac [{driven}] [{levels}] dac
{loads}

.tran {number(PERIOD)} {number(case.stop)}
.control
pre_osdi {osdi}
set num_threads=1
run
rusage all
linearize v(phase) v(clean) v(lock_l) v(cal_fail_l) v(inj_en_l) {" ".join(f"v(fine{bit}_l)" for bit in range(7))} {" ".join(f"v(band{bit}_l)" for bit in range(5))} {" ".join(f"v(trim{bit}_l)" for bit in range(6))}
write {case.name}.raw
quit
.endc
.end
"""


# READING A RUN

def cycles(raw, vdd, stop):
    """Per-cycle samples of a run: time, phase, its noiseless twin, lock, cal_fail, injection, band, fine and
    trim code."""
    time = raw["time"]
    if len(time) < 3 or abs(time[-1] - stop) > 0.01 * PERIOD:
        raise ModelError(f"the run ended at {time[-1] * 1e6:.3f} us, not {stop * 1e6:.3f} us")
    if not np.allclose(np.diff(time), PERIOD, rtol=1e-6):
        raise ModelError("the written run is not one sample a reference cycle")
    inside = time >= FIRST_EDGE - 1e-13
    level = lambda name: raw[f"v({name})"][inside] > vdd / 2
    return {"time": time[inside], "phase": raw["v(phase)"][inside], "clean": raw["v(clean)"][inside], "lock": level("lock_l"),
            "cal_fail": level("cal_fail_l"), "inj_en": level("inj_en_l"),
            "band": sum(level(f"band{bit}_l").astype(int) << bit for bit in range(5)),
            "fine": sum(level(f"fine{bit}_l").astype(int) << bit for bit in range(7)),
            "trim": sum(level(f"trim{bit}_l").astype(int) << bit for bit in range(6))}


def lock_time(samples):
    """Time from reset release to the first cycle with the lock flag high, or None."""
    high = np.flatnonzero(samples["lock"])
    if not high.size:
        return None
    return float(samples["time"][high[0]] - RESET_RELEASE)


def stages(samples):
    """Times from reset release to the end of the searches (first injection), to the first skipped
    injection of the offset calibration, and to the lock flag. A stage not reached is None."""
    time = samples["time"] - RESET_RELEASE
    injected = np.flatnonzero(samples["inj_en"])
    if not injected.size:
        return None, None, lock_time(samples)
    skipped = injected[0] + np.flatnonzero(~samples["inj_en"][injected[0]:])
    return float(time[injected[0]]), float(time[skipped[0]]) if skipped.size else None, lock_time(samples)


def slips(phase):
    """Cycles in which the ring left its lock point for another (a multiple of pi away)."""
    point = np.round(np.asarray(phase, float) / math.pi)
    return int(np.count_nonzero(np.diff(point)))


def lock_losses(samples, start, stop):
    """Reference cycles within [start, stop) with the lock flag low or a slip."""
    inside = (samples["time"] >= start) & (samples["time"] < stop)
    if not inside.any():
        raise ModelError("no cycles in the counted window")
    phase = samples["phase"][inside]
    point = np.round(phase / math.pi)
    slipped = np.concatenate([[False], np.diff(point) != 0])
    return int(np.count_nonzero(~samples["lock"][inside] | slipped))


def start_phases(count, seed):
    """Start phases of the ring, fixed by the seed."""
    return list(np.random.default_rng(seed).uniform(0, 2 * math.pi, count))
