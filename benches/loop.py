import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "behav"))

import measure
import ring_model
import spice

N = 16
F_REF = 250e6
F_OUT = N * F_REF
WORKERS = 4
START_ERROR_UI = 0.2  # a quarter period is the tie between the two crossings a shorting injection can take
SETTLE_CYCLES = 8
MEASURED_CYCLES = 64
TRANSISTOR_CYCLES = 10
TRACK_GEAR = 2  # 1/64 LSB, left for 2^-k after four reversals
GAIN = 9
OFFSET_LSB = 1  # the transistor run starts this far fast of the settled code
GATE_INPUT = "0.86f"  # output gate's phase input at tt, from the path bench
OSDI = spice.ROOT / "build" / "model" / "ring_behav.osdi"
COSIM = spice.ROOT / "build" / "cosim" / "beaclk_cosim.so"

REF_SOURCE = """
* REFERENCE
* CMOS source with 25 ps edges through 100 ohm
Vref ref_src 0 PULSE(0 {vdd} {t_ref} 25p 25p {0.5/f_ref-25p} {1/f_ref})
Rref ref_src ref_in {100*res_scale}
Cref ref_in 0 {0.15f*cap_scale}
"""

LOGIC = """
* LOGIC
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model one d_pullup
.model zero d_pulldown
.model ctrl d_cosim(simulation="COSIM" delay=50p)
* A falling edge at the start applies the asynchronous reset in the co-simulated logic.
Vrst rst_n 0 PWL(0 {vdd} 5p {vdd} 10p 0 1.5n 0 1.52n {vdd})
Aadc [clk_ref clk_div rst_n d_main d_pol] [dclk_ref dclk_div drst_n dd_main dd_pol] adc
Aone d_one one
Azero d_zero zero
Actrl [dclk_ref dclk_div drst_n dd_main dd_pol STRAPS]
+ [dinj_en dout_en dband4 dband3 dband2 dband1 dband0 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 dpw1 dpw0] ctrl
Adac [dinj_en dout_en dband4 dband3 dband2 dband1 dband0 dfine6 dfine5 dfine4 dfine3 dfine2 dfine1 dfine0 dpw1 dpw0]
+ [inj_en_l out_en_l band4_l band3_l band2_l band1_l band0_l fine6_l fine5_l fine4_l fine3_l fine2_l fine1_l fine0_l pw1_l pw0_l] dac
* wire loads of the logic outputs; a bridge output with no load stalls the step control
Cw_inj_en_l inj_en_l 0 {0.15f*cap_scale}
Cw_out_en_l out_en_l 0 {0.15f*cap_scale}
Cw_band4_l band4_l 0 {0.15f*cap_scale}
Cw_band3_l band3_l 0 {0.15f*cap_scale}
Cw_band2_l band2_l 0 {0.15f*cap_scale}
Cw_band1_l band1_l 0 {0.15f*cap_scale}
Cw_band0_l band0_l 0 {0.15f*cap_scale}
Cw_fine6_l fine6_l 0 {0.15f*cap_scale}
Cw_fine5_l fine5_l 0 {0.15f*cap_scale}
Cw_fine4_l fine4_l 0 {0.15f*cap_scale}
Cw_fine3_l fine3_l 0 {0.15f*cap_scale}
Cw_fine2_l fine2_l 0 {0.15f*cap_scale}
Cw_fine1_l fine1_l 0 {0.15f*cap_scale}
Cw_fine0_l fine0_l 0 {0.15f*cap_scale}
Cw_pw1_l pw1_l 0 {0.15f*cap_scale}
Cw_pw0_l pw0_l 0 {0.15f*cap_scale}
"""


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def straps(band, fine, frac, gear, out_en):
    """The logic's static inputs after d_pol, MSB first: preset_start, out_en_force, gear, gain, presets, pw_trim."""
    levels = [1, out_en] + bits(gear, 2) + bits(GAIN, 4) + bits(band, 5) + bits(fine, 7) + bits(frac, 5) + [0, 0]
    return " ".join("d_one" if level else "d_zero" for level in levels)


def preset(code):
    """(fine, fraction in 32nds) of a real fine code, within 1/64 LSB."""
    scaled = min(max(round(code * 32), 0), 127 * 32 + 31)
    return scaled // 32, scaled % 32


def core_deck(setting, title, body):
    # A shunt of 1 Gohm on every node and a guess for the ring supply let the operating point of
    # the whole core converge; without them gmin and source stepping end in NaN. The shunt leaks
    # 0.7 nA a node.
    return (f"* {title}\n{spice.head(setting)}.include \"{spice.ROOT}/netlists/ring_osc.sp\"\n"
            f".include \"{spice.ROOT}/netlists/beaclk_core.sp\"\n"
            f".option rshunt=1e9\n.nodeset v(xcore.xring.vring)=0.43\n"
            f".param f_ref={F_REF} t_ref=1n\nVdd vdd 0 {{vdd}}\n{body}")


def ring_kick():
    """A start for the ring: four stages at their logic levels, so every block behind the
    buffers has one operating point. The fifth stage fights stage 0, which starts the ring.
    Plain Newton from zero reaches biases where the device model returns NaN, hence noopiter."""
    nodes = {"ph0": 0, "ph5": 1, "ph6": 1, "ph1": 0, "ph2": 0, "ph7": 1, "ph8": 1, "ph3": 0}
    levels = " ".join(f"v(xcore.{node})={'{vdd}' if level else 0}" for node, level in nodes.items())
    return f".ic {levels}\n.option noopiter\n"


# RING SWEEP
# The ring with its phase buffers, each buffer loaded as in the core (a detector input, a
# prescaler clock input and the output gate's input), with injection off and the codes held.

def sweep_deck(setting, band, fine):
    codes = [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(7)]
    levels = [(band >> k) & 1 for k in range(5)] + [(fine >> k) & 1 for k in range(7)]
    sources = "\n".join(f"V{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in zip(codes, levels))
    buffers = "\n".join(f"Xbuf{k} ph{k} bph{k} vdd 0 phase_buf\n"
                         f"Ndp{k} vdd bph{k} vdd vdd pmos_rvt l=20n nfin=4\n"
                         f"Ndn{k} 0 bph{k} 0 0 nmos_rvt l=20n nfin=3\n"
                         f"Ndd{k} 0 bph{k} 0 0 nmos_lvt l=40n nfin=2\n"
                         f"Cg{k} bph{k} 0 {{{GATE_INPUT}*cap_scale}}\n"
                         f"Cw{k} bph{k} 0 {{0.15f*cap_scale}}" for k in range(10))
    return f"""* ring sweep band {band} fine {fine}
{spice.head(setting)}.include "{spice.ROOT}/netlists/ring_osc.sp"
Vdd vdd 0 {{vdd}}
{sources}
Xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 0 vdd {" ".join(codes)} vdd 0 ring_osc
{buffers}
.ic v(ph0)=0 v(ph5)={{vdd}} v(ph6)={{vdd}} v(ph1)=0
.tran 1p 3.2n
.control
run
rusage all
write sweep.raw v(ph0) v(ph5)
quit
.endc
.end
"""


def ring_frequency(data):
    time = data["time"]
    edges = measure.diff_crossings(time, data["v(ph0)"], data["v(ph5)"], "rise")
    edges = edges[edges > 1e-9]
    if len(edges) < 4:
        raise spice.RunError(f"the ring gave {len(edges)} edges after 1 ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def sweep(setting, points):
    jobs = [(setting["dir"] / f"sweep_b{band}_f{fine}", "sweep", sweep_deck(setting, band, fine)) for band, fine in points]
    results = spice.run_all(jobs, WORKERS)
    return {point: ring_frequency(raw) for point, (_, raw, _) in zip(points, results)}, sum(cpu for *_, cpu in results)


def find_code(setting):
    """Band and real fine code that put the free-running ring on N times the reference."""
    coarse, cpu = sweep(setting, [(band, 64) for band in range(0, 32, 4)])

    # Frequency falls with the band. The band is taken from a log-linear interpolation at fine
    # 64, and its own fine sweep then has to reach the target.
    bands = sorted(band for band, _ in coarse)
    logs = [math.log(coarse[band, 64]) for band in bands]
    if not logs[-1] < math.log(F_OUT) < logs[0]:
        raise spice.RunError(f"{F_OUT / 1e9:g} GHz is outside the bands at fine 64: {coarse}")
    band = int(np.interp(-math.log(F_OUT), [-value for value in logs], bands))

    codes = [0, 32, 64, 96, 127]
    points, used = sweep(setting, [(band, code) for code in codes if (band, code) not in coarse])
    cpu += used
    frequencies = [(coarse | points)[(band, code)] for code in codes]
    f0, kf, k2 = ring_model.frequency_fit(codes, frequencies, 64)
    grid = np.linspace(0, 127, 12701)
    curve = f0 + kf * (grid - 64) + k2 * (grid - 64) ** 2
    if not curve.min() <= F_OUT <= curve.max():
        raise spice.RunError(f"band {band} does not reach {F_OUT / 1e9:g} GHz over its fine range: {frequencies}")
    code = float(grid[np.argmin(abs(curve - F_OUT))])
    return {"band": band, "code": code, "f0": f0, "kf": kf, "k2": k2, "codes": codes, "frequencies": frequencies}, cpu


# INJECTION STRENGTH
# One transistor injection on the ring at its operating code, early and late, gives beta,
# and the pulse's own gate waveform turns that into the model's kinj.

def strength_deck(setting, fit, delay):
    fine, frac = preset(fit["code"])
    levels = {f"band{k}_l": (fit["band"] >> k) & 1 for k in range(5)} | {f"fine{k}_l": (fine >> k) & 1 for k in range(7)}
    levels |= {"inj_en_l": 1, "out_en_l": 0, "pw0_l": 0, "pw1_l": 0}
    sources = "\n".join(f"V{name} {name} 0 {'{vdd}' if level else '0'}" for name, level in levels.items())
    body = f"""
{REF_SOURCE.replace("{t_ref}", f"{delay}")}
{sources}
Xcore ref_in clk_ref clk_div d_main d_pol inj_en_l pw0_l pw1_l out_en_l band0_l band1_l band2_l band3_l band4_l
+ fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 beaclk_core
{ring_kick()}
.tran 1p {delay + 1.5e-9}
.control
run
rusage all
write strength.raw v(xcore.ph0) v(xcore.ph5) v(xcore.inj) v(xcore.injb) v(ref_in)
quit
.endc
.end
"""
    return core_deck(setting, "one injection", body)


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
    before = edges[(edges > 1e-9) & (edges < pulse[0] - 0.5 * period)]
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


def strength(setting, fit):
    """beta and the neutral error of one transistor injection, and the model's kinj and phinj for them.

    A probe run finds the ring's crossings and the pulse's delay, then two runs place the pulse
    0.1 UI after and before a crossing. The shift is taken as linear in the error between them.
    """
    t_probe = 2.5e-9
    _, raw, cpu = spice.run(setting["dir"] / "shot_probe", "strength", strength_deck(setting, fit, t_probe))
    probe = one_shot(raw, fit["f0"])
    delay = probe["pulse"] - t_probe
    target = probe["nearest"] + 2 * probe["period"]
    jobs = [(setting["dir"] / f"shot_{name}", "strength", strength_deck(setting, fit, target + sign * 0.1 * probe["period"] - delay))
            for name, sign in (("early", 1), ("late", -1))]
    shots = []
    for _, raw, used in spice.run_all(jobs, 2):
        shots.append(one_shot(raw, fit["f0"]))
        cpu += used
    (e1, s1), (e2, s2) = ((shot["error"], shot["shift"]) for shot in shots)
    beta = -(s2 - s1) / (e2 - e1)
    if not 0 < beta < 1:
        raise spice.RunError(f"one injection removed {beta:.3f} of the phase error")
    neutral = e1 + s1 / beta
    shot = shots[0]
    kinj = ring_model.kinj_for_strength(beta, fit["f0"], shot["time"], shot["gating"])
    point, _ = ring_model.lock_point(kinj, fit["f0"], shot["time"], shot["gating"])
    return {"beta": beta, "neutral": neutral, "kinj": kinj, "phinj": neutral - point, "delay": delay,
            "grid": (probe["intercept"], probe["period"]),
            "errors": (e1, e2), "shifts": (s1, s2), "cpu": cpu}


# SETTLING RUN
# Behavioural ring and divider fitted above; pulse generator, its bias, the detectors and the
# phase buffers that feed them are transistors, and the logic runs through d_cosim.

def start_phase(fit, fine_code):
    """theta0 that leaves the model START_ERROR_UI late at the first injection.

    The ring runs at fine 64 until the logic loads its preset (third clk_ref edge), then at the
    preset, and injection starts at the fourth edge.
    """
    def frequency(code):
        return fit["f0"] + fit["kf"] * (code - 64) + fit["k2"] * (code - 64) ** 2

    load, start = 1e-9 + 2 / F_REF, 1e-9 + 3 / F_REF
    drift = 2 * math.pi * ((frequency(64) - F_OUT) * load + (frequency(fine_code) - F_OUT) * (start - load))
    return -2 * math.pi * START_ERROR_UI - drift


def settling_deck(setting, fit, shot):
    fine, frac = preset(fit["code"])
    f0, kf, k2 = fit["f0"], fit["kf"], fit["k2"]
    cycles = SETTLE_CYCLES + MEASURED_CYCLES + 4
    body = f"""
{REF_SOURCE}
* RING AND DIVIDER
.model ringm ring_behav f0={f0} kf={kf} k2={k2} code0=64 fc={F_OUT} kinj={shot["kinj"]} phinj={shot["phinj"]}
+ theta0={start_phase(fit, fine + frac / 32)} trf=15p trfdiv=25p steps=60 injsteps=20
Nring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 div inj injb fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l vdd 0 ringm

* INJECTION
Xbias vbn vdd 0 pg_bias
Xpulse ref_in inj injb strobe inj_en_l pw0_l pw1_l vbn vdd 0 pulse_gen
* gate load of the injection pair, from a stage held static
Xinj_load 0 vdd held_p held_n inj injb vdd 0 ring_stage

* DETECTORS
Xbuf0 ph0 bph0 vdd 0 phase_buf
Xbuf5 ph5 bph5 vdd 0 phase_buf
Xbuf7 ph7 bph7 vdd 0 phase_buf
Xbuf2 ph2 bph2 vdd 0 phase_buf
Xpd_main bph0 bph5 strobe d_main vdd 0 bbpd
Xpd_pol bph7 bph2 strobe d_pol vdd 0 bbpd
{LOGIC.replace("COSIM", str(COSIM)).replace("STRAPS", straps(fit["band"], fine, frac, TRACK_GEAR, 0))
     .replace("[clk_ref clk_div rst_n", "[ref_in div rst_n")}
.tran 1p {1e-9 + cycles / F_REF}
.control
pre_osdi {OSDI}
run
rusage all
write settling.raw v(ph0) v(ph5) v(ref_in) v(strobe) v(d_main) v(d_pol) v(inj_en_l)
+ v(fine0_l) v(fine1_l) v(fine2_l) v(fine3_l) v(fine4_l) v(fine5_l) v(fine6_l)
quit
.endc
.end
"""
    return core_deck(setting, "settling run", body)


def settled(raw, prefix=""):
    """Ring edges and reference edges of a run, with the phase error of each reference cycle."""
    time = raw["time"]
    edges = measure.diff_crossings(time, raw[f"v({prefix}ph0)"], raw[f"v({prefix}ph5)"], "rise", hysteresis=0.05)
    refs = measure.crossings(time, raw["v(ref_in)"], 0.5 * max(raw["v(ref_in)"]), "rise")
    refs = refs[refs < edges[-1]]
    phase = measure.phase_error(edges, refs, N)
    return edges, refs, phase


def fine_code(raw):
    """The fine code at each sample, from the logic side of the code buffers."""
    vdd = max(raw["v(ref_in)"])
    return sum((raw[f"v(fine{k}_l)"] > vdd / 2).astype(int) << k for k in range(7))


# TRANSISTOR RUN
# Every analog block as transistors and the logic through d_cosim, started from the codes that
# the settling run left from reset on, and the ring kicked so that the first pulse finds it in lock.

def transistor_deck(setting, band, fine, frac, gear, out_en, name, t_ref):
    stop = t_ref + (TRANSISTOR_CYCLES + 0.25) / F_REF
    loads = "\n".join(f"Cout{k} q{k} 0 {{20f*cap_scale}}" for k in range(10))
    body = f"""
{REF_SOURCE.replace("{t_ref}", f"{t_ref}")}
Xcore ref_in clk_ref clk_div d_main d_pol inj_en_l pw0_l pw1_l out_en_l band0_l band1_l band2_l band3_l band4_l
+ fine0_l fine1_l fine2_l fine3_l fine4_l fine5_l fine6_l
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd 0 beaclk_core
{loads}
{ring_kick()}
{LOGIC.replace("COSIM", str(COSIM)).replace("STRAPS", straps(band, fine, frac, gear, out_en))}
.tran 1.25p {stop}
.meas tran supply_current avg i(Vdd) from={stop - 4 / F_REF} to={stop}
.control
run
rusage all
write {name}.raw v(xcore.ph0) v(xcore.ph5) v(ref_in) v(d_main) v(d_pol) v(clk_div) v(q0) v(inj_en_l)
+ v(fine0_l) v(fine1_l) v(fine2_l) v(fine3_l) v(fine4_l) v(fine5_l) v(fine6_l)
quit
.endc
.end
"""
    return core_deck(setting, f"transistor run {name}", body)


def decisions(raw, refs):
    """early (1) or late (0) as the logic reads it at mid-cycle, one a reference cycle."""
    vdd = max(raw["v(ref_in)"])
    middle = refs[:-1] + 0.5 / F_REF
    main = np.interp(middle, raw["time"], raw["v(d_main)"]) > vdd / 2
    polarity = np.interp(middle, raw["time"], raw["v(d_pol)"]) > vdd / 2
    return (main == polarity).astype(int)


def edges_per_cycle(edges, refs):
    return np.histogram(edges, bins=refs)[0]


def settle(setting, fit, shot):
    """The settling run and its figures. Also writes the lock transient for the plot."""
    folder = setting["dir"]
    _, raw, cpu = spice.run(folder / "settling", "settling", settling_deck(setting, fit, shot), minutes=60)
    edges, refs, phase = settled(raw)
    if len(phase) < SETTLE_CYCLES + MEASURED_CYCLES:
        raise spice.RunError(f"the settling run covered {len(phase)} reference cycles")
    counts = edges_per_cycle(edges, refs)[-MEASURED_CYCLES:]
    early = decisions(raw, refs)[-MEASURED_CYCLES:]
    code = fine_code(raw)
    last = raw["time"] > refs[-MEASURED_CYCLES - 1]
    np.savetxt(folder / "lock_transient.csv", np.column_stack([refs[:len(phase)], phase,
               np.interp(refs[:len(phase)], raw["time"], code)]), delimiter=",",
               header="time_s,phase_error_s,fine_code", comments="")
    return {"freq_error_ppm": abs(measure.freq_error_ppm(edges, F_OUT, MEASURED_CYCLES / F_REF)),
            "phase_drift_ps": measure.phase_drift_ps(phase[-MEASURED_CYCLES:]),
            "settling_slips": int(np.sum(counts != N)),
            "settling_early_share": early.mean(),
            "settling_fine_mean": code[last].mean(),
            "settling_start_error_ui": (phase[1] - phase[-MEASURED_CYCLES:].mean()) * F_OUT,
            "settling_cpu_s": cpu}


def transistor(setting, fit, shot, balanced):
    """The ten-cycle transistor run and its figures.

    It starts OFFSET_LSB fast of the code that the settling run left, in the 1/8 LSB gear, so
    the detector must call the ring early and the logic must raise the fine code.
    """
    fine, frac = preset(balanced - OFFSET_LSB)

    # The first reference edge is placed so that its pulse meets the ring's crossing at the
    # neutral point, as the free-running start of the injection runs above showed it.
    intercept, period = shot["grid"]
    crossing = intercept + period * math.ceil((1e-9 - intercept) / period)
    t_ref = crossing + shot["neutral"] / (2 * math.pi) * period - shot["delay"]
    deck = transistor_deck(setting, fit["band"], fine, frac, 1, 1, "transistor", t_ref)
    log, raw, cpu = spice.run(setting["dir"] / "transistor", "transistor", deck, minutes=50)

    edges, refs, _ = settled(raw, "xcore.")
    window = refs[-TRANSISTOR_CYCLES - 1:]
    counts = edges_per_cycle(edges, window)
    divided = measure.crossings(raw["time"], raw["v(clk_div)"], 0.5 * setting["vdd"], "rise")
    gate = measure.crossings(raw["time"], raw["v(q0)"], 0.5 * setting["vdd"], "rise")
    current = [float(line.split("=")[1].split()[0]) for line in log.split("\n") if line.startswith("supply_current")]
    if len(current) != 1:
        raise spice.RunError("the transistor run measured no supply current")
    last = edges[edges > window[0]]
    code = fine_code(raw)
    return {"transistor_ring_edges_per_cycle_min": counts.min(),
            "transistor_ring_edges_per_cycle_max": counts.max(),
            "transistor_div_edges_per_cycle": len(divided[divided > window[0]]) / TRANSISTOR_CYCLES,
            "transistor_gate_edges_per_cycle": len(gate[gate > window[0]]) / TRANSISTOR_CYCLES,
            "transistor_freq_error_ppm": abs(measure.freq_error_ppm(last, F_OUT, (TRANSISTOR_CYCLES - 1) / F_REF)),
            "transistor_early_share": decisions(raw, refs).mean(),
            "transistor_fine_rise": code[raw["time"] > refs[-2]].mean() - (fine + frac / 32),
            "spur_dbc": measure.spur_dbc(last[-(N * (TRANSISTOR_CYCLES - 1)):], F_REF, F_OUT),
            "power_mw": -current[0] * setting["vdd"] * 1e3,
            "transistor_cpu_s": cpu}


def main():
    setting = spice.corner()
    for path in (OSDI, COSIM):
        if not path.is_file():
            raise spice.RunError(f"{path} is missing: run make first")

    fit, cpu = find_code(setting)
    shot = strength(setting, fit)
    figures = {"band": fit["band"], "fine_preset": fit["code"], "fine_lsb_pct": -fit["kf"] / F_OUT * 100,
               "beta": shot["beta"], "lock_range_mhz": shot["beta"] * F_REF / (2 * math.pi) / 1e6,
               "neutral_ps": shot["neutral"] / (2 * math.pi * F_OUT) * 1e12, "fit_cpu_s": cpu + shot["cpu"]}
    figures |= settle(setting, fit, shot)
    figures |= transistor(setting, fit, shot, figures["settling_fine_mean"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.RunError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
