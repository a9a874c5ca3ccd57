import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "model"))

import ftl_linear  # noqa: E402
import loop_model  # noqa: E402
import ring_fit  # noqa: E402

INJECTION = {"cold_beta_early": 0.8, "hot_beta_early": 0.7, "cold_beta_late": 0.4, "hot_beta_late": 0.3,
             "cold_detector_offset": 12e-12, "hot_detector_offset": 4e-12, "cold_trim_step": 1.3e-12,
             "hot_trim_step": 0.9e-12, "trim_mid": 32}
TERMS = {"p0": 180e-12, "b0": 7e-12, "b1": 14e-12, "b2": 28e-12, "b3": 56e-12, "b4": 112e-12,
         "u1": 0.30e-12, "x1": 0.002, "u2": 1e-16, "x2": 2e-7}


def frequencies(terms):
    return {(band, fine): 1 / ring_fit.period(terms, band, fine) for band, fine in ring_fit.SWEEP_POINTS}


# RING FIT

def test_fit_recovers_period_terms():
    fit, misfit = ring_fit.fit_periods(frequencies(TERMS))
    for name, value in TERMS.items():
        assert fit[name] == pytest.approx(value, rel=1e-6, abs=1e-24)
    assert misfit < 1e-9


def test_swapped_band_bits_are_seen():
    swapped = dict(TERMS, b2=TERMS["b3"], b3=TERMS["b2"])
    fit, _ = ring_fit.fit_periods(frequencies(swapped))
    assert fit["b2"] == pytest.approx(56e-12, rel=1e-6, abs=0) and fit["b3"] == pytest.approx(28e-12, rel=1e-6, abs=0)
    assert ring_fit.period(fit, 4, 64) > ring_fit.period(fit, 8, 64)


def test_fit_needs_every_point():
    measured = frequencies(TERMS)
    del measured[31, 127]
    with pytest.raises(ring_fit.FitError, match="no frequency"):
        ring_fit.fit_periods(measured)
    measured = frequencies(TERMS)
    measured[4, 64] = float("nan")
    with pytest.raises(ring_fit.FitError):
        ring_fit.fit_periods(measured)


def test_temperature_interpolation():
    hot = dict(TERMS, p0=190e-12)
    middle = ring_fit.at_temperature([TERMS, hot], 42.5)
    assert middle["p0"] == pytest.approx(185e-12, rel=1e-6, abs=0)
    assert ring_fit.at_temperature([TERMS, hot], -40)["p0"] == pytest.approx(180e-12, rel=1e-6, abs=0)


def test_operating_code_hits_the_target():
    target = 1 / ring_fit.period(TERMS, 9, 80.25)
    band, code, slope = ring_fit.operating_code(TERMS, target)
    assert 1 / ring_fit.period(TERMS, band, code) == pytest.approx(target, rel=2e-4)
    assert slope < 0
    load = ring_fit.band_load(TERMS, band)
    rise = TERMS["u1"] + TERMS["x1"] * load + 2 * (TERMS["u2"] + TERMS["x2"] * load) * (code - 64)
    assert -slope == pytest.approx(rise / ring_fit.period(TERMS, band, code) ** 2, rel=1e-3)
    with pytest.raises(ring_fit.FitError, match="no band"):
        ring_fit.operating_code(TERMS, 20e9)


# TRACKING LOOP

def test_spread_gain_of_a_gaussian():
    # a bang-bang detector behind a Gaussian spread sigma decides sqrt(2 / pi) / sigma a radian
    spread = 0.01
    phase = np.random.default_rng(3).normal(0, spread, 200000)
    assert np.mean(np.sign(phase + 2e-3)) / 2e-3 == pytest.approx(ftl_linear.spread_gain(spread), rel=0.04)
    assert ftl_linear.spread_gain(spread) == pytest.approx(math.sqrt(2 / math.pi) / spread)
    with pytest.raises(ftl_linear.LoopError):
        ftl_linear.spread_gain(0.0)
    assert ftl_linear.wrapped(np.array([2 * math.pi + 0.1, math.pi - 0.2]))[0] == pytest.approx(0.1)


def test_integrated_rms_in_band():
    time = np.arange(25000) / ftl_linear.F_REF
    assert ftl_linear.integrated_rms(np.sin(2 * math.pi * 1.01e6 * time)) == pytest.approx(1 / math.sqrt(2), rel=0.01)
    assert ftl_linear.integrated_rms(np.sin(2 * math.pi * 1e3 * time)) < 0.01
    assert ftl_linear.integrated_rms(1e-3 * np.arange(25000.0)) < 1e-6
    white = np.random.default_rng(2).normal(0, 1.0, 25000)
    assert ftl_linear.integrated_rms(white) == pytest.approx(1.0, rel=0.03)


def test_integrated_rms_of_a_short_record():
    # 40 us of white noise resolves 25 kHz: the part from 10 kHz is added as 1/f from the lowest bins
    white = np.random.default_rng(6).normal(0, 1.0, 10000)
    level = 2 / ftl_linear.F_REF
    lowest = 25e3 - 12.5e3
    below = level * lowest * math.log(lowest / 1e4)
    found = ftl_linear.integrated_rms(white)
    assert found ** 2 == pytest.approx(level * (125e6 - lowest) + below, rel=0.04)
    assert found > ftl_linear.integrated_rms(white, band=(25e3, 125e6))


def test_integrated_rms_needs_a_long_finite_record():
    with pytest.raises(ftl_linear.LoopError, match="resolve"):
        ftl_linear.integrated_rms(np.zeros(1000))
    with pytest.raises(ftl_linear.LoopError, match="resolve"):
        ftl_linear.integrated_rms(np.zeros(6000))
    samples = np.zeros(25000)
    samples[7] = np.nan
    with pytest.raises(ftl_linear.LoopError):
        ftl_linear.integrated_rms(samples)


# LOOP MODEL RUNS

def samples(lock, phase, inj_en=None, trim=32):
    count = len(lock)
    injected = np.ones(count, bool) if inj_en is None else np.asarray(inj_en, bool)
    return {"time": loop_model.FIRST_EDGE + np.arange(count) * loop_model.PERIOD,
            "lock": np.asarray(lock, bool), "phase": np.asarray(phase, float), "clean": np.asarray(phase, float),
            "inj_en": injected, "trim": np.full(count, trim)}


def test_lock_time_and_losses():
    lock = [0] * 10 + [1] * 20 + [0] * 2 + [1] * 8
    run = samples(lock, np.full(40, 2 * math.pi))
    assert loop_model.lock_time(run) == pytest.approx(loop_model.FIRST_EDGE + 10 * loop_model.PERIOD
                                                      - loop_model.RESET_RELEASE, rel=1e-6, abs=0)
    assert loop_model.lock_losses(run, run["time"][12], run["time"][-1] + 1e-9) == 2
    assert loop_model.lock_time(samples([0] * 40, np.zeros(40))) is None


def test_slips_are_counted_as_losses():
    phase = np.concatenate([np.full(10, 0.1), np.full(10, math.pi + 0.1), np.full(10, 0.05)])
    run = samples([1] * 30, phase)
    assert loop_model.slips(phase) == 2
    assert loop_model.lock_losses(run, 0, 1) == 2
    assert loop_model.slips(phase + 0.2 * np.sin(np.arange(30))) == 2


def test_cycles_checks_the_end_of_the_run():
    time = np.arange(0, 2e-6 + 1e-12, loop_model.PERIOD)
    raw = {"time": time, "v(phase)": np.zeros_like(time), "v(clean)": np.zeros_like(time)}
    for name in (["lock_l", "cal_fail_l", "inj_en_l"] + [f"fine{k}_l" for k in range(7)] + [f"band{k}_l" for k in range(5)]
                 + [f"trim{k}_l" for k in range(6)]):
        raw[f"v({name})"] = np.zeros_like(time)
    raw["v(band4_l)"][:] = 0.7
    raw["v(trim5_l)"][:] = 0.7
    raw["v(trim1_l)"][:] = 0.7
    found = loop_model.cycles(raw, 0.7, 2e-6)
    assert set(found["band"]) == {16}
    assert set(found["trim"]) == {34}
    with pytest.raises(loop_model.ModelError, match="ended"):
        loop_model.cycles(raw, 0.7, 3e-6)


def test_stages_of_lock():
    # searches to cycle 100, skips at 140 and 144, lock at 230
    inj_en = np.arange(300) >= 100
    inj_en[[140, 144]] = False
    run = samples(np.arange(300) >= 230, np.zeros(300), inj_en)
    searched, skipped, locked = loop_model.stages(run)
    start = loop_model.FIRST_EDGE - loop_model.RESET_RELEASE
    assert searched == pytest.approx(start + 100 * loop_model.PERIOD, rel=1e-6, abs=0)
    assert skipped == pytest.approx(start + 140 * loop_model.PERIOD, rel=1e-6, abs=0)
    assert locked == pytest.approx(start + 230 * loop_model.PERIOD, rel=1e-6, abs=0)
    # a run still searching, and one that never skips
    assert loop_model.stages(samples(np.zeros(300), np.zeros(300), np.zeros(300)))[:2] == (None, None)
    assert loop_model.stages(samples(np.zeros(300), np.zeros(300), np.arange(300) >= 100))[1] is None
    with pytest.raises(KeyError):
        loop_model.stages({"time": run["time"], "lock": run["lock"]})


def test_trim_moves_the_detector_balance():
    case = loop_model.Case("trimmed", 16, 1e-6, injection=INJECTION)
    text = loop_model.deck(case, {}, 0.7, "ilo.osdi", "logic.so")
    assert "+ cold_detector_offset=1.2e-11" in text and "+ hot_trim_step=9e-13" in text
    assert "+ cold_beta_late=0.4" in text and "+ hot_beta_early=0.7" in text and "+ trim_mid=32" in text
    ring = re.search(r"Nring (.*)\n\+ (.*) ring", text)
    assert ring[2].split()[7:13] == [f"trim{bit}_l" for bit in range(6)]
    assert all(f"Cw_trim{bit} trim{bit}_l 0" in text for bit in range(6))
    va = (ROOT / "model" / "ilo_model.va").read_text()
    assert "early_offset = omega_frame * (detector_offset - (trim - trim_mid) * trim_step);" in va
    assert "detector_offset = cold_detector_offset + share * (hot_detector_offset - cold_detector_offset);" in va
    assert "beta_late = cold_beta_late + share * (hot_beta_late - cold_beta_late);" in va


def test_deck_refuses_missing_or_garbled_injection():
    for name in ("hot_detector_offset", "cold_trim_step", "trim_mid", "cold_beta_late"):
        broken = {key: value for key, value in INJECTION.items() if key != name}
        with pytest.raises(loop_model.ModelError, match=name):
            loop_model.deck(loop_model.Case("broken", 16, 1e-6, injection=broken), {}, 0.7, "ilo.osdi", "logic.so")
    for name, value in (("hot_trim_step", float("nan")), ("cold_beta_early", 1.2), ("hot_detector_offset", None)):
        with pytest.raises(loop_model.ModelError):
            loop_model.deck(loop_model.Case("broken", 16, 1e-6, injection=INJECTION | {name: value}), {}, 0.7,
                            "ilo.osdi", "logic.so")


def test_detector_lead_in_temperature_and_trim():
    # 12 ps cold and 4 ps hot at code 32, 1.3 and 0.9 ps a code: the ring model's own arithmetic
    assert loop_model.detector_lead(INJECTION, -40, 32) == pytest.approx(12e-12, rel=1e-6, abs=0)
    assert loop_model.detector_lead(INJECTION, 125, 32) == pytest.approx(4e-12, rel=1e-6, abs=0)
    assert loop_model.detector_lead(INJECTION, 42.5, 32) == pytest.approx(8e-12, rel=1e-6, abs=0)
    assert loop_model.detector_lead(INJECTION, -40, 35) == pytest.approx(12e-12 - 3 * 1.3e-12, rel=1e-6, abs=0)
    assert loop_model.detector_lead(INJECTION, 125, 30) == pytest.approx(4e-12 + 2 * 0.9e-12, rel=1e-6, abs=0)


def shots(changes=None):
    """Injection measurements at both ends and N = 14 and 18, each figure linear in N and temperature."""
    found = {}
    for temperature, warm in ((-40.0, 0.0), (125.0, 1.0)):
        found[temperature] = {"strobe_step_ps": 0.3, "pulse_delay_ps": 40.0}
        for ndiv, heavy in ((14, 0.0), (18, 1.0)):
            found[temperature][ndiv] = {"beta_early": 0.9 - 0.1 * warm, "beta_late": 0.3 + 0.04 * heavy,
                                        "model_beta_early": 0.85, "model_beta_late": 0.35 + 0.04 * heavy - 0.1 * warm,
                                        "width_early": 0.25, "width_late": 0.08 + 0.02 * heavy + 0.04 * warm,
                                        "neutral_ps": 16 + 2 * heavy, "balance_ps": 10.0 - 6 * warm + 2 * heavy,
                                        "trim_step_ps": 0.7 + 0.2 * warm}
    for (temperature, ndiv, key), value in (changes or {}).items():
        if ndiv is None:
            found[temperature][key] = value
        elif key is None:
            del found[temperature][ndiv]
        else:
            found[temperature][ndiv][key] = value
    return found


def test_injection_at_interpolates_in_temperature_and_n():
    import model as bench
    middle = bench.injection_at(shots(), 42.5, 16)
    assert middle["balance_ps"] == pytest.approx(10 - 3 + 1)
    assert middle["model_beta_late"] == pytest.approx(0.35 + 0.02 - 0.05)
    assert middle["neutral_ps"] == pytest.approx(17)
    assert middle["trim_step_ps"] == pytest.approx(0.8)
    assert middle["width_late"] == pytest.approx(0.08 + 0.01 + 0.02)
    assert bench.injection_at(shots(), 125, 18)["balance_ps"] == pytest.approx(6)
    assert bench.injection_at(shots(), -40, 14)["beta_early"] == pytest.approx(0.9)


def test_injection_parameters_turn_the_balance_into_a_lead(monkeypatch):
    import model as bench
    monkeypatch.setattr(bench, "package_value", lambda name: {"TRIM_RESET": 30}[name])
    found = bench.injection_parameters(shots(), 18)
    # a balance of +12 ps calls a late ring early, so the ring lags by 12 ps at the balance
    assert found["cold_detector_offset"] == pytest.approx(-12e-12, rel=1e-6, abs=0)
    assert found["hot_detector_offset"] == pytest.approx(-6e-12, rel=1e-6, abs=0)
    assert found["hot_trim_step"] == pytest.approx(0.9e-12, rel=1e-6, abs=0)
    assert found["cold_beta_late"] == pytest.approx(0.39) and found["hot_beta_late"] == pytest.approx(0.29)
    assert found["trim_mid"] == 30
    assert found["cold_width_late"] == pytest.approx(0.10) and found["hot_width_late"] == pytest.approx(0.14)
    assert bench.injection_parameters(shots(), 14, 2.0)["cold_detector_offset"] == pytest.approx(-12e-12, rel=1e-6, abs=0)


def test_injection_refuses_a_missing_measurement():
    import model as bench
    import spice
    broken = [shots({(125.0, 18, "balance_ps"): None}), shots({(-40.0, 14, None): None}),
              shots({(125.0, 14, "trim_step_ps"): float("nan")}), shots({(-40.0, 18, "model_beta_late"): "0.3"}),
              {125.0: shots()[125.0]}, shots({(125.0, 18, "trim_step_ps"): -2.0})]
    del broken[0][125.0][18]["balance_ps"]
    for found in broken:
        with pytest.raises(spice.RunError):
            bench.injection_at(found, 25, 16)
    with pytest.raises(spice.RunError):
        bench.injection_at(shots(), 25, 19)


def test_injection_measurements_survive_the_fit_file():
    import json
    import model as bench
    again = bench.shots_from_json(json.loads(json.dumps(shots())))
    assert again == shots()


def test_trim_residual_from_the_locked_phase():
    import model as bench
    case = loop_model.Case("lock_n16_s0", 16, 1e-6, temperature=[(0.0, -40.0)], injection=INJECTION)
    omega = 2 * math.pi * 4e9
    inj_en = np.ones(40, bool)
    inj_en[[9, 29]] = False
    phase = np.full(40, omega * -2e-12)
    phase[[9, 10, 29, 30]] = omega * 30e-12     # skipped edges and gap decisions are left out
    run = samples(np.ones(40), 2 * math.pi + phase, inj_en, trim=35)
    settled = np.arange(40) >= 5
    # balance at code 35: 12 - 3 * 1.3 = 8.1 ps of lead, against a ring 2 ps behind
    assert bench.trim_residual(run, settled, case, omega) == pytest.approx(10.1e-12, rel=1e-6, abs=0)
    # 15 of the 31 ordinary cycles at code 36
    run["trim"] = np.where(np.arange(40) % 2, 35, 36)
    assert bench.trim_residual(run, settled, case, omega) == pytest.approx(10.1e-12 - 1.3e-12 * 15 / 31, rel=1e-6, abs=0)


def test_shaped_noise_has_its_density():
    white = loop_model.shaped_noise(lambda f: np.full_like(f, 2e-9), 40000, 3)
    assert np.var(white) == pytest.approx(2e-9 * loop_model.F_REF / 2, rel=0.03)
    assert abs(np.mean(white)) < 1e-9
    assert np.array_equal(white, loop_model.shaped_noise(lambda f: np.full_like(f, 2e-9), 40000, 3))
    # a density only above 50 MHz leaves the series without slow content
    high = loop_model.shaped_noise(lambda f: np.where(f > 50e6, 1e-9, 0.0), 40000, 4)
    assert ftl_linear.integrated_rms(high, band=(1e4, 40e6)) < 0.01 * np.std(high)
    with pytest.raises(loop_model.ModelError):
        loop_model.shaped_noise(lambda f: np.full_like(f, -1.0), 1000, 3)
    with pytest.raises(loop_model.ModelError):
        loop_model.shaped_noise(lambda f: np.full(3, 1.0), 1000, 3)


def test_noise_input_holds_each_increment_between_pulses():
    centre = 4e-9
    table = np.loadtxt(loop_model.noise_table([0.1, -0.2, 0.3], centre).splitlines())
    time, level = table[:, 0], table[:, 1]
    grid = np.linspace(0, centre + 3 * loop_model.PERIOD, 400001)
    wave = np.interp(grid, time, level)
    for k, expected in enumerate((0.1, -0.2, 0.3)):
        inside = (grid >= centre + k * loop_model.PERIOD) & (grid < centre + (k + 1) * loop_model.PERIOD)
        assert np.mean(wave[inside]) == pytest.approx(expected, abs=1e-4)
    case = loop_model.Case("quiet", 16, 1e-6, injection=INJECTION)
    assert "Vnoise noise 0 0" in loop_model.deck(case, {}, 0.7, "ilo.osdi", "logic.so")
    case.noise = [0.1]
    assert 'file="quiet.noise"' in loop_model.deck(case, {}, 0.7, "ilo.osdi", "logic.so")


def test_deck_bit_order_matches_the_wrapper():
    comment = (ROOT / "rtl" / "beaclk_model_cosim.v").read_text()
    inputs = re.search(r"in\[10:0\] = ([^;]*);", comment)[1].split()
    outputs = re.search(r"out\[24:0\] = (.*)", comment)[1].split()

    def expand(names):
        bits = []
        for name in names:
            match = re.fullmatch(r"(\w+)\[(\d+):0\]", name)
            bits += [f"{match[1]}{k}" for k in reversed(range(int(match[2]) + 1))] if match else [name]
        return bits

    assert expand(inputs) == loop_model.INPUTS + [f"ndiv{k}" for k in reversed(range(5))]
    assert expand(outputs) == loop_model.OUTPUTS


def test_deck_straps_and_modulator_clock():
    case = loop_model.Case("check", 18, 1e-6, injection=INJECTION)
    text = loop_model.deck(case, {}, 0.7, "ilo.osdi", "logic.so")
    assert "Actrl [dclk_ref dclk_div dclk_mod drst_n dd_main dd_pol d_one d_zero d_zero d_one d_zero]" in text
    case.modulator_clock = "clk_ref"
    text = loop_model.deck(case, {}, 0.7, "ilo.osdi", "logic.so")
    assert "Actrl [dclk_ref dclk_div dclk_ref drst_n" in text
    with pytest.raises(loop_model.ModelError):
        loop_model.deck(loop_model.Case("wrong", 19, 1e-6, injection=INJECTION), {}, 0.7, "ilo.osdi", "logic.so")


# BENCH FIGURES

def bench_run(ndiv, lock_cycle, stop, spread=0.01, seed=0, period=16):
    """A run that locks at lock_cycle, with one injection in `period` skipped and the ring at the
    balance of INJECTION's detector at the reset code, spread about it."""
    count = int(round((stop - loop_model.FIRST_EDGE) / loop_model.PERIOD)) + 1
    lock = np.arange(count) >= lock_cycle
    omega = 2 * math.pi * ndiv * 250e6
    phase = 2 * math.pi + omega * 12e-12 + np.random.default_rng(seed).normal(0, spread, count)
    return samples(lock, phase, np.arange(count) % period != 1)


def test_bench_takes_the_worst_lock_and_loop(monkeypatch):
    import argparse
    import model as bench
    points = {ndiv: {"f_out_hz": ndiv * 250e6, "kvco_hz_per_lsb": 6e6, "model_beta_early": 0.85,
                     "model_beta_late": 0.43, "band": 8} for ndiv in bench.N_VALUES}
    options = argparse.Namespace(ramp=False, starts=2, ndiv=list(bench.N_VALUES), track_m4=True)
    long_stop = bench.LOCK_RUN + bench.SETTLED_AFTER + bench.TRACK_RECORD

    def figures(lock_cycles, spreads):
        cases, runs = [], []
        for ndiv, cycles, spread in zip(bench.N_VALUES, lock_cycles, spreads):
            for k, stop in enumerate((long_stop, bench.LOCK_RUN)):
                cases.append(loop_model.Case(f"lock_n{ndiv}_s{k}", ndiv, stop, injection=INJECTION))
                runs.append(bench_run(ndiv, cycles[k], stop, spread))
            stop = bench.LOCK_RUN + bench.SETTLED_AFTER + bench.TRACK_RECORD_M4
            cases.append(loop_model.Case(f"lock_n{ndiv}_s2", ndiv, stop, injection=INJECTION, logic="m4.so"))
            runs.append(bench_run(ndiv, 900, stop, 0.04, period=4))
        return bench.loop_figures({"points": points}, cases, runs, options)[0]

    one = figures([(900, 1000), (1100, 950), (1000, 1000)], (0.02, 0.01, 0.02))
    other = figures([(1000, 1000), (950, 1100), (1000, 900)], (0.02, 0.02, 0.01))
    for found in (one, other):
        assert found["lock_time_us"] == pytest.approx((loop_model.FIRST_EDGE + 1100 * loop_model.PERIOD
                                                       - loop_model.RESET_RELEASE) * 1e6)
        assert found["lock_misses"] == 0
    assert one["ftl_bandwidth_mhz"] == pytest.approx(other["ftl_bandwidth_mhz"], rel=0.05)
    assert one["ftl_bandwidth_mhz"] == pytest.approx(one["ftl_bandwidth_mhz_n16_m16"])
    assert one["ftl_phase_margin_deg"] == pytest.approx(min(one[f"ftl_phase_margin_deg_n{n}_m{m}"]
                                                            for n in bench.N_VALUES for m in (4, 16)))
    assert other["ftl_bandwidth_mhz_n18_m16"] > 1.5 * other["ftl_bandwidth_mhz_n16_m16"]
    assert one["ftl_bandwidth_mhz_n16_m4"] < one["ftl_bandwidth_mhz_n16_m16"]
    assert one["skip_period_n16_m4"] == 4 and one["skip_period_n14_m16"] == 16


def test_bench_takes_the_worst_stage_times():
    import argparse
    import model as bench
    points = {16: {"f_out_hz": 4e9, "kvco_hz_per_lsb": None, "model_beta_early": 0.85, "model_beta_late": 0.43}}
    options = argparse.Namespace(ramp=False, ndiv=[16])

    def run(searched, skipped, locked):
        inj_en = np.arange(1500) >= searched
        inj_en[skipped] = False
        return samples(np.arange(1500) >= locked, np.zeros(1500), inj_en)

    slow_search, slow_lock = run(900, 950, 1000), run(700, 800, 1100)
    cases = [loop_model.Case(f"lock_n16_s{k}", 16, bench.LOCK_RUN) for k in range(2)]
    for runs in ([slow_search, slow_lock], [slow_lock, slow_search]):
        found = bench.loop_figures({"points": points}, cases, runs, options)[0]
        assert found["search_us_n16"] == pytest.approx(900 * loop_model.PERIOD * 1e6 + 0.002)
        assert found["track_us_n16"] == pytest.approx(100 * loop_model.PERIOD * 1e6)
        assert found["calibrate_us_n16"] == pytest.approx(300 * loop_model.PERIOD * 1e6)
        assert found["lock_time_us"] == pytest.approx(1100 * loop_model.PERIOD * 1e6 + 0.002)


def decision_result(strobe=1e-26, detector=1e-26):
    frequency = np.geomspace(1e4, 125e6, 400)
    return {"frequency_hz": frequency, "decision": {"strobe_variance_s2": strobe, "detector_variance_s2": detector,
                                                    "strobe_flicker_s2": 0.0, "detector_flicker_s2": 0.0,
                                                    "bias_s2_hz": np.zeros(400)}}


LOOPS = {skip: {"gap_gain": 40.0, "ordinary_gain": 40.0, "step_lsb": 2 ** -9, "hz_per_lsb": 6e6, "betas": (0.9, 0.5),
                "trim_gain": 0.0} for skip in (4, 16)}


def test_jitter_total_adds_each_term_once():
    import model as bench
    blocks = {14: (0.06, 1.3, 0.17, 0.30), 16: (0.06, 1.5, 0.16, 0.28), 18: (0.06, 1.2, 0.16, 0.26)}
    by_n = {}
    for ndiv, (reference, ring, pulse, buffers) in blocks.items():
        terms = {"reference": reference, "ring": ring, "pulse_gen": pulse, "buffers": buffers}
        terms["subtotal"] = math.sqrt(sum(value ** 2 for value in terms.values()))
        terms["skip"] = 10.0                    # the estimate's unfiltered skip term, which the bench replaces
        by_n[ndiv] = {"jitter_ps": terms, "gained": lambda f: np.full_like(f, 1e-11), "beta": 0.4}
    wander = {14: 0.4, 16: 0.5, 18: 0.9}
    loops = {ndiv: LOOPS for ndiv in blocks}
    result = decision_result() | {"by_n": by_n, "cpu_s": 1.0}
    decision = bench.decision_term(result, LOOPS, 4e9) * 1e12
    assert decision > 0
    figures = bench.jitter_figures(result, wander, loops)
    skips = {ndiv: bench.skip_term(result, LOOPS, ndiv) * 1e12 for ndiv in blocks}
    assert 0 < skips[16] < 1
    totals = [math.sqrt(sum(value ** 2 for value in blocks[ndiv]) + wander[ndiv] ** 2 + decision ** 2 + skips[ndiv] ** 2)
              for ndiv in blocks]
    assert figures["jitter_ps"] == pytest.approx(max(totals))
    assert figures["jitter_ps"] == pytest.approx(totals[1])
    assert figures["jitter_detector_strobe_ps_n16"] == pytest.approx(decision)
    del wander[18]
    assert "jitter_ps" not in bench.jitter_figures(result, wander, loops)


def test_decision_term_holds_the_strobe_and_the_detector():
    import model as bench
    both = bench.decision_term(decision_result(), LOOPS, 4e9)
    strobe = bench.decision_term(decision_result(detector=0.0), LOOPS, 4e9)
    detector = bench.decision_term(decision_result(strobe=0.0), LOOPS, 4e9)
    assert strobe == pytest.approx(detector, rel=1e-6, abs=0) and both == pytest.approx(math.sqrt(2) * strobe, rel=1e-6, abs=0)
    assert bench.decision_term(decision_result(0.0, 0.0), LOOPS, 4e9) == 0.0
    # the edges follow the drift by about (1 - beta) / beta + 1/2 on the weaker side: 1.5 at 0.5, 3.5 at 0.25
    weaker = {skip: dict(loop, betas=(0.25, 0.9)) for skip, loop in LOOPS.items()}
    assert bench.decision_term(decision_result(), weaker, 4e9) > 2.1 * both


def simulated_decisions(variance, gain, beta, skip, count, seed):
    """Mean square phase at the output edges of a ring whose drift a period the tracking loop sets
    once every `skip` cycles from decisions of white timing noise (s^2 a decision, gap and ordinary
    together), with drift[i + 1] = drift[i] + gain (noise[i] - drift[i]), and holds over the cycles
    between. The injection leaves 1 - beta of the error and the edge at x adds x of the drift."""
    from scipy import signal
    noise = np.random.default_rng(seed).normal(scale=math.sqrt(variance), size=count)
    drift = np.repeat(signal.lfilter([0.0, gain], [1.0, -(1 - gain)], noise), skip)
    before = signal.lfilter([0.0, 1.0], [1.0, -(1 - beta)], drift)
    place = np.arange(17) / 16
    weight = np.full(17, 1 / 16)
    weight[[0, -1]] /= 2
    edges = (1 - beta) * before[:, None] + place[None, :] * drift[:, None]
    return float(np.mean(edges[2000:] ** 2, axis=0) @ weight)


def test_decision_term_against_a_simulated_loop():
    import model as bench
    # With equal decision gains and no trim the loop is gain / (z^M - 1), gain = 0.5 g step 2 pi K / f_ref.
    # Each decision carries the strobe's and the detector's variance twice, 4e-26 s^2 here.
    for skip, beta in ((16, 0.43), (4, 0.43), (16, 0.8)):
        loop = {"gap_gain": 2000.0, "ordinary_gain": 2000.0, "step_lsb": 2 ** -9, "hz_per_lsb": 5e6,
                "betas": (beta, beta), "trim_gain": 0.0}
        gain = 0.5 * 2000.0 * 2 ** -9 * 2 * math.pi * 5e6 / 250e6
        found = bench.decision_term(decision_result(), {skip: loop}, 4e9)
        simulated = simulated_decisions(4e-26, gain, beta, skip, 40000, seed=skip)
        assert found ** 2 == pytest.approx(simulated, rel=0.06, abs=0), (skip, beta)


def test_skip_term_of_white_ring_noise():
    import model as bench
    # White phase gain of 1e-11 rad^2/Hz to half the reference is 1.25e-3 rad^2 a period; with the
    # FTL far too slow to take any of it, one skip in M adds (1 - a^M) / (M (1 - a) (1 - a^(M-1)))
    # of it, a = (1 - b)^2, and M = 4 is the worse
    increment = 1e-11 * 125e6
    white = {"by_n": {16: {"gained": lambda f: np.full_like(f, 1e-11), "beta": 0.43}}}
    slow = {m: dict(loop, gap_gain=1e-6, ordinary_gain=1e-6) for m, loop in LOOPS.items()}
    a = (1 - 0.43) ** 2
    excess = increment * (1 - a ** 4) / (4 * (1 - a) * (1 - a ** 3))
    assert bench.skip_term(white, slow, 16) == pytest.approx(math.sqrt(excess) / (2 * math.pi * 4e9), rel=0.005, abs=0)


def test_wander_at_the_edges():
    import model as bench
    # A slow error E before each injection stands at E (1 - b (1 - x)) at the edge x, whose mean
    # square over the trapezoid of 16 edges is (1 - b)^2 + b (1 - b) + b^2 (1/3 + 1/1536)
    time = np.arange(3000) / 250e6
    before = 0.01 * np.sin(2 * np.pi * 1e6 * time)
    plain = ftl_linear.integrated_rms(before, reach=bench.WANDER_REACH)
    for beta in (0.43, 0.85):
        share = (1 - beta) ** 2 + beta * (1 - beta) + beta ** 2 * (1 / 3 + 1 / 1536)
        assert bench.edge_wander(before, beta, 16) == pytest.approx(plain * math.sqrt(share), rel=0.01)


def test_tracking_step_follows_the_skip_period_and_the_heavy_bands():
    import model as bench
    import spice
    shift = int(re.search(r"GAIN_RESET\s*=\s*\d+'d(\d+)", bench.PACKAGE.read_text())[1])
    # the integrator's own rule: 2^(log2(M) + 1 - k) a stepping gap decision, doubled in bands 16 to 31
    assert bench.tracking_step(15, 4) == 2.0 ** -(shift - 3)
    assert bench.tracking_step(15, 16) == 2.0 ** -(shift - 5)
    assert bench.tracking_step(16, 16) == 2.0 ** -(shift - 6)
    assert bench.tracking_step(31, 4) == 2 * bench.tracking_step(0, 4)
    with pytest.raises(spice.RunError):
        bench.tracking_step(8, 8)
    assert bench.trim_track_step() == 0.5


def test_bench_counts_a_run_that_never_locks():
    import argparse
    import model as bench
    points = {ndiv: {"f_out_hz": ndiv * 250e6, "kvco_hz_per_lsb": 6e6, "model_beta_early": 0.85,
                     "model_beta_late": 0.43} for ndiv in bench.N_VALUES}
    cases = [loop_model.Case(f"lock_n{ndiv}_s1", ndiv, bench.LOCK_RUN) for ndiv in bench.N_VALUES]
    runs = [bench_run(ndiv, 10 ** 6 if ndiv == 16 else 900, bench.LOCK_RUN) for ndiv in bench.N_VALUES]
    found = bench.loop_figures({"points": points}, cases, runs, argparse.Namespace(ramp=False, ndiv=list(bench.N_VALUES)))[0]
    assert found["lock_misses"] == 1
    assert found["lock_time_us"] > 5
    assert "ftl_bandwidth_mhz" not in found


# FAULT

def test_band_bits_patch_rewires_band4_on_every_bank(tmp_path):
    import shutil
    import subprocess
    patch = ROOT / "tests" / "faults" / "band_bits.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "netlists").mkdir()
    shutil.copy(ROOT / "netlists" / "ring_osc.sp", tmp_path / "netlists")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    banks = [line.split() for line in (tmp_path / "netlists" / "ring_osc.sp").read_text().splitlines()
             if line.startswith("Xc")]
    assert len(banks) == 10
    assert all(bank[2:7] == ["band0", "band1", "band2", "band3", "band3"] for bank in banks)


# STEPPED RING SWEEP

def stepped_run(frequencies, stop=None):
    import blocks
    rows = blocks.schedule(blocks.SWEEP_ORDER)
    time = np.arange(0, stop or rows[-1][2] + 1e-12, 0.5e-12)
    rate = np.full_like(time, frequencies[0])
    for (edge, _, _), frequency in zip(rows[1:], frequencies[1:]):
        rate[time >= edge] = frequency
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(time))])
    return {"time": time, "v(ph0)": np.sin(phase), "v(ph5)": -np.sin(phase)}


def test_stepped_sweep_reads_each_point():
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    assert sorted(blocks.SWEEP_ORDER) == sorted(ring_fit.SWEEP_POINTS)
    frequencies = [5.3e9 - 0.25e9 * k for k in range(len(blocks.SWEEP_ORDER))]
    found = blocks.point_frequencies(stepped_run(frequencies), blocks.SWEEP_ORDER)
    for point, frequency in zip(blocks.SWEEP_ORDER, frequencies):
        assert found[point] == pytest.approx(frequency, rel=1e-4)
    # the slowest point of the slow corner still gets three edges
    slow = frequencies[:-1] + [1.9e9]
    assert blocks.point_frequencies(stepped_run(slow), blocks.SWEEP_ORDER)[blocks.SWEEP_ORDER[-1]] == \
        pytest.approx(1.9e9, rel=1e-4)


def test_stepped_sweep_refuses_a_short_run():
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    import spice
    frequencies = [4e9] * len(blocks.SWEEP_ORDER)
    with pytest.raises(spice.RunError, match="ended"):
        blocks.point_frequencies(stepped_run(frequencies, stop=10e-9), blocks.SWEEP_ORDER)

    # a ring still drifting by 2 % over the first window is refused
    run = stepped_run(frequencies)
    first = run["time"] < blocks.schedule(blocks.SWEEP_ORDER)[1][0]
    rate = 4e9 * (1 + 0.02 * run["time"] / 2.1e-9)
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(rate[1:] * np.diff(run["time"]))])
    run["v(ph0)"] = np.where(first, np.sin(phase), run["v(ph0)"])
    run["v(ph5)"] = -run["v(ph0)"]
    with pytest.raises(spice.RunError, match="still moves"):
        blocks.point_frequencies(run, blocks.SWEEP_ORDER)


# DETECTOR BALANCE FROM SHOTS

def test_flip_bracket_closes_on_the_flip_point():
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    for flip in (7.3e-12, -15.2e-12):
        results = [{"point": point, "decision": int(point < flip)} for point in (-20e-12, 0.0, 12e-12, 20e-12)]

        def place(points, quick=False):
            assert quick
            results.extend({"point": point, "decision": int(point < flip)} for point in points)

        low, high = blocks.flip_bracket(results, 0.0, 250e-12, place)
        assert low < flip < high and high - low <= blocks.BALANCE_RESOLUTION


def test_flip_bracket_searches_outwards_and_gives_up():
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    import spice
    flip = 40e-12
    results = [{"point": point, "decision": 1} for point in (-20e-12, 0.0, 20e-12)]

    def place(points, quick=False):
        results.extend({"point": point, "decision": int(point < flip)} for point in points)

    low, high = blocks.flip_bracket(results, 0.0, 250e-12, place)
    assert low < flip < high
    stuck = [{"point": point, "decision": 0} for point in (-20e-12, 0.0, 20e-12)]
    with pytest.raises(blocks.inject.BenchError, match="quarter period"):
        blocks.flip_bracket(stuck, 0.0, 250e-12, lambda points, quick=False: stuck.extend(
            {"point": point, "decision": 0} for point in points))


def test_crossing_slope_of_the_detector_input():
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    import spice
    shots = [{"point": point, "input": 3e-12 + 0.4 * point} for point in np.linspace(-6e-12, 6e-12, 5)]
    shots.append({"point": 30e-12, "input": 0.0})   # far from the flip, left out
    assert blocks.crossing_slope(shots, 0.0) == pytest.approx(0.4)
    with pytest.raises(spice.RunError, match="too few"):
        blocks.crossing_slope(shots[:2], 0.0)
    with pytest.raises(spice.RunError, match="moves"):
        blocks.crossing_slope([dict(shot, input=-shot["input"]) for shot in shots], 0.0)


# RUN CPU

def test_run_counts_cpu_not_wall_time(tmp_path):
    import time
    sys.path.insert(0, str(ROOT / "benches"))
    import spice
    deck = "* idle\nV1 a 0 1\nR1 a 0 1k\n.control\nset num_threads=1\nop\nshell sleep 1.5\nrusage all\nquit\n.endc\n.end\n"
    start = time.monotonic()
    _, _, cpu = spice.run(tmp_path / "idle", "idle", deck, raw=False)
    assert time.monotonic() - start > 1.5
    assert 0 < cpu < 0.5
    with pytest.raises(spice.RunError, match="failed"):
        spice.run(tmp_path / "broken", "broken", deck.replace("op\n", "nosuchcommand\n"), raw=False)


# TRACKING ON GAP DECISIONS

def test_gap_loop_crosses_where_its_gain_says():
    # 40 decisions/rad, 2^-9 LSB a stepping gap decision and 6 MHz an LSB, which drifts
    # 2 pi 6e6 / 250e6 = 0.1508 rad an LSB. The pair steps half as often, so the integrator's unity
    # gain at M = 4 lies at 0.5 * 0.01178 * 250e6 / (2 pi 4) = 58.6 kHz. Equal gains on both
    # decisions leave the locked phase out.
    crossing, margin = ftl_linear.gap_margins(40, 40, 2 ** -9, 6e6, 0.3, 4, 0.0)
    assert crossing == pytest.approx(58.6e3, rel=0.02)
    assert 85 < margin < 90
    assert ftl_linear.gap_margins(40, 40, 2 ** -9, 6e6, 0.3, 16, 0.0)[0] == pytest.approx(58.6e3 / 4, rel=0.02)


def test_gap_loop_reads_the_locked_phase_that_the_pair_leaves():
    # With no ordinary gain and the trim frozen, a late side of beta 0.3 reads 1 + 0.7 / 0.3 times
    # the drift, and a fast trim takes that back
    frozen = ftl_linear.gap_margins(40, 0.0, 2 ** -9, 6e6, 0.3, 4, 0.0)[0]
    assert frozen == pytest.approx(58.6e3 * (1 + 0.7 / 0.3), rel=0.03)
    fast = ftl_linear.gap_margins(40, 0.0, 2 ** -9, 6e6, 0.3, 4, 0.5)[0]
    assert fast < 1.2 * 58.6e3
    half = ftl_linear.gap_margins(40, 20, 2 ** -9, 6e6, 0.3, 4, 0.0)[0]
    assert half == pytest.approx(58.6e3 * (1 + 0.5 * 0.7 / 0.3), rel=0.03)
    one = ftl_linear.gap_tracking(0.02, 0.03, 2 ** -9, 6e6, (0.9, 0.3), 4, 0.01)
    other = ftl_linear.gap_tracking(0.02, 0.03, 2 ** -9, 6e6, (0.3, 0.9), 4, 0.01)
    assert one == other
    weak = ftl_linear.gap_margins(one["gap_gain"], one["ordinary_gain"], 2 ** -9, 6e6, 0.3, 4, one["trim_gain"])
    assert one["bandwidth_hz"] == pytest.approx(weak[0])
    assert one["trim_gain"] == pytest.approx(math.sqrt(2 / math.pi) / 0.03 * 0.01 * 2 / 4)
    with pytest.raises(ftl_linear.LoopError):
        ftl_linear.gap_margins(40, 40, 2 ** -9, 6e6, 0.3, 1, 0.0)
    with pytest.raises(ftl_linear.LoopError):
        ftl_linear.gap_tracking(0.0, 0.02, 2 ** -9, 6e6, (0.9, 0.3), 4, 0.0)


def test_closed_loop_passes_slow_noise_and_stops_fast():
    frequency = np.array([1e3, 30e6])
    passed = ftl_linear.closed_loop(frequency, 40, 40, 2 ** -9, 6e6, 0.5, 4, 0.0)
    assert passed[0] == pytest.approx(1, rel=0.01) and passed[1] < 0.01


def test_search_residual_from_the_codes_where_injection_starts():
    import model as bench
    target = 16 * 250e6
    run = samples(np.zeros(10), np.zeros(10), np.arange(10) >= 4)
    run["band"] = np.full(10, 9)
    run["fine"] = np.where(np.arange(10) >= 4, 80, 64)
    found = bench.search_residual(run, TERMS, 16)
    assert found == pytest.approx((1 / (ring_fit.period(TERMS, 9, 80) * target) - 1) * 100)
    with pytest.raises(Exception, match="never starts"):
        bench.search_residual(samples(np.zeros(10), np.zeros(10), np.zeros(10)), TERMS, 16)
    assert bench.worst([0.1, -0.3, 0.2]) == -0.3 and bench.worst([-0.1, 0.3, -0.2]) == 0.3


def test_second_start_runs_on_at_m4():
    import argparse
    import model as bench
    options = argparse.Namespace(starts=3, ndiv=[16], track_m4=True, cosim_m4="m4.so", ramp=False,
                                 modulator_clock="clk_mod", detector_offset_ps=0.0)
    cases = bench.corner_cases({"temp": 25.0}, {"shots": shots()}, options)
    assert [case.logic for case in cases] == [None, "m4.so", None]
    assert cases[1].stop == pytest.approx(bench.LOCK_RUN + bench.SETTLED_AFTER + bench.TRACK_RECORD_M4)
    assert cases[0].stop == pytest.approx(bench.LOCK_RUN + bench.SETTLED_AFTER + bench.TRACK_RECORD)
    assert cases[2].stop == bench.LOCK_RUN


def test_skip_term_leaves_what_the_ftl_takes_out():
    import jitter
    import model as bench
    # White phase gain passes the FTL almost whole, since its loop is far below the band
    white = {"by_n": {16: {"gained": lambda f: np.full_like(f, 1e-11), "beta": 0.4}}}
    whole = math.sqrt(max(jitter.skip_excess(jitter.increment_variance(lambda f: np.full_like(f, 1e-11)), 0.4, m)
                          for m in (4, 16))) / (2 * math.pi * 4e9)
    assert bench.skip_term(white, LOOPS, 16) == pytest.approx(whole, rel=0.01, abs=0)
    # gain that falls as 1/f is mostly slow frequency wander, which the FTL removes
    slow = {"by_n": {16: {"gained": lambda f: 1e-4 / f, "beta": 0.4}}}
    unfiltered = math.sqrt(jitter.skip_excess(jitter.increment_variance(lambda f: 1e-4 / f), 0.4, 4)) / (2 * math.pi * 4e9)
    strong = {m: dict(loop, gap_gain=4000.0, ordinary_gain=4000.0) for m, loop in LOOPS.items()}
    assert bench.skip_term(slow, strong, 16) < 0.8 * unfiltered


def test_walk_slope_from_the_neutral_point_to_the_flip():
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    import spice
    # input crossing 2 ps after the pulse at the neutral point, threshold 10 ps, flip 20 ps further
    middle = {"point": 5e-12, "input": 2e-12}
    assert blocks.walk_slope(middle, 25e-12, 10e-12, 0.9) == pytest.approx(0.4)
    # a flip next to the neutral point takes the local slope
    assert blocks.walk_slope(middle, 9e-12, 10e-12, 0.9) == 0.9
    with pytest.raises(spice.RunError):
        blocks.walk_slope(middle, 25e-12, -10e-12, 0.9)


def test_injection_sides_from_the_outer_shots():
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    import inject
    # a ring 16 ps from its neutral point's early side pulled by 0.9, late side by 0.3
    shift = lambda x: -(0.9 if x < 16e-12 else 0.3) * (x - 16e-12)
    points = [-9e-12, 13e-12, 25e-12, 39e-12]
    results = [{"point": x, "shift": shift(x)} for x in points]
    # a straight line through the two shots next to the change misses the neutral point by 3 ps
    assert inject.zero_crossing(points, [shift(x) for x in points]) == pytest.approx(19e-12, rel=1e-6, abs=0)
    neutral = blocks.kinked_zero(results)
    assert neutral == pytest.approx(16e-12, rel=1e-6, abs=0)
    assert blocks.kinked_zero(results[::-1]) == pytest.approx(16e-12, rel=1e-6, abs=0)
    sides = blocks.injection_sides(results, neutral, 24e-12)
    assert sides["early"] == (pytest.approx(0.9, rel=1e-6, abs=0), pytest.approx(25e-12, rel=1e-6, abs=0))
    assert sides["late"] == (pytest.approx(0.3, rel=1e-6, abs=0), pytest.approx(23e-12, rel=1e-6, abs=0))
    # the sides come out the same in either order, and a missing side is refused
    assert blocks.injection_sides(results[::-1], neutral, 24e-12) == sides
    assert blocks.injection_sides(results[:3], neutral, 24e-12) is None


def test_injection_runs_count_their_cpu_once():
    from concurrent.futures import Future, ThreadPoolExecutor
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    with ThreadPoolExecutor(1) as pool:
        runner = blocks.Runner({"dir": Path("/tmp")}, pool)
        first, second = Future(), Future()
        first.set_result(("log", {"v(ph0)": 1}, 2.5))
        second.set_result(("log", {"v(ph0)": 2}, 4.0))
        assert runner.result(first) == {"v(ph0)": 1}
        runner.result(first)
        runner.result(second)
        assert runner.cpu == pytest.approx(6.5)


def test_sweep_deck_steps_every_code_net_behind_the_loaded_ring(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import blocks
    netlist = tmp_path / "cells.spice"
    netlist.write_text("R1 a b 1e-5\n")
    setting = {"vdd": 0.7, "header": "header.sp", "netlist": netlist, "dir": tmp_path}
    text = blocks.sweep_deck(setting, blocks.SWEEP_ORDER, -40)
    assert text.startswith("* ring sweep at -40 C, 11 codes in turn\n") and ".temp -40\n" in text
    assert blocks.RING.is_file() and f'.include "{blocks.RING}"' in text
    for net in blocks.CODE_NETS:
        assert re.search(rf"(?m)^V{net} {net}_source 0 PWL\(", text)
    assert re.search(r"(?m)^\.tran 2p \S+$", text) and "${" not in text


# SATURATING PULL OF THE RING MODEL

def test_deck_carries_all_four_widths_or_none():
    widths = {name: 0.2 for name in loop_model.WIDTH_PARAMETERS}
    text = loop_model.deck(loop_model.Case("wide", 16, 1e-6, injection=INJECTION | widths), {}, 0.7, "ilo.osdi", "logic.so")
    assert "+ cold_width_late=0.2" in text and "+ hot_width_early=0.2" in text
    with pytest.raises(loop_model.ModelError, match="without the others"):
        loop_model.deck(loop_model.Case("half", 16, 1e-6, injection=INJECTION | {"cold_width_late": 0.2}), {}, 0.7,
                        "ilo.osdi", "logic.so")
    with pytest.raises(loop_model.ModelError, match="positive width"):
        loop_model.deck(loop_model.Case("flat", 16, 1e-6, injection=INJECTION | widths | {"hot_width_late": 0.0}), {},
                        0.7, "ilo.osdi", "logic.so")


PULL_DECK = """* one pulse of the ring model on a ring exactly at N times the reference
Vdd vdd 0 0.7
Vtemp temp 0 {temperature}
Vinj inj_en 0 0.7
Vnoise noise 0 0
{codes}
.model ring ilo_model
+ cold_p0=250e-12 hot_p0=250e-12 ndiv=16 fref=250e6 tinject=1e-9 phase0={phase0}
+ cold_beta_early={beta_early} hot_beta_early={beta_early} cold_beta_late={beta_late} hot_beta_late={beta_late}
+ cold_width_early={width_early} hot_width_early={width_early} cold_width_late={width_late} hot_width_late={width_late}
Nring clk_div clk_mod d_main d_pol phase clean inj_en temp noise b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6
+ t0 t1 t2 t3 t4 t5 vdd 0 ring
.tran 1p 1.5n
.control
pre_osdi {osdi}
run
print v(phase)[length(v(phase)) - 1]
quit
.endc
.end
"""


@pytest.mark.parametrize("phase0", [0.05, 0.5, -0.05, -0.5])
def test_model_pulse_follows_the_fitted_map_on_each_side(tmp_path, phase0):
    import subprocess
    osdi = ROOT / "build" / "model" / "ilo_model.osdi"
    assert osdi.is_file(), "build/model/ilo_model.osdi is missing: run make first"
    import injection_fit
    sides = {"beta_early": 0.93, "width_early": 0.25, "beta_late": 0.72, "width_late": 0.08}
    codes = "\n".join(f"V{name} {name} 0 0" for name in
                      [f"b{k}" for k in range(5)] + [f"f{k}" for k in range(7)] + [f"t{k}" for k in range(6)])
    # fine code 64 is the period's centre: f6 high
    codes = codes.replace("Vf6 f6 0 0", "Vf6 f6 0 0.7")
    deck = tmp_path / "pull.sp"
    deck.write_text(PULL_DECK.format(temperature=25, codes=codes, phase0=phase0, osdi=osdi, **sides))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"v\(phase\)\[length\(v\(phase\)\) - 1\] = (\S+)", done.stdout)
    assert found, done.stdout[-2000:] + done.stderr[-2000:]
    side = "early" if phase0 > 0 else "late"
    expected = injection_fit.pulse_map(phase0, sides[f"beta_{side}"], sides[f"width_{side}"])
    assert float(found[1]) == pytest.approx(expected, abs=0.01 * abs(phase0 - expected) + 2e-4)
