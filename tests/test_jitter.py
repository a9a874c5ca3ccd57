import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import numpy as np
from scipy import signal
import pytest

import jitter

CASES = Path(__file__).resolve().parent / "cases"


def fit(**changes):
    entry = {"f_out_hz": 4e9, "band": 8, "code": 70.0, "beta_early": 0.8, "beta_late": 0.4, "model_beta_early": 0.83,
             "model_beta_late": 0.45}
    found = {n: dict(entry, f_out_hz=n * 250e6) for n in (14, 16, 18)}
    found[18].update(changes)
    return found


# INTEGRATION

def test_flat_noise_integrates_to_known_jitter():
    # -100 dBc/Hz from 10 kHz to 125 MHz: 2 * 1e-10 * (125e6 - 1e4) rad^2, 6.291 ps at 4 GHz
    frequency = np.geomspace(1e4, 125e6, 50)
    assert jitter.integrated_ps(frequency, np.full(50, -100.0), 4e9) == pytest.approx(6.2909, rel=1e-4)
    assert jitter.integrated_ps(frequency, np.full(50, -110.0), 4e9) == pytest.approx(6.2909 / math.sqrt(10), rel=1e-4)
    assert jitter.integrated_ps(frequency, np.full(50, -100.0), 2e9) == pytest.approx(2 * 6.2909, rel=1e-4)


def test_sloped_noise_integrates_to_known_jitter():
    # -20 dB/decade from -60 dBc/Hz at 10 kHz: integral of 2e-6 * (1e4 / f)^2 is 2e2 * (1 - 1e4 / 125e6)
    frequency = np.geomspace(1e4, 125e6, 400)
    level = -60 - 20 * np.log10(frequency / 1e4)
    expected = math.sqrt(2e-6 * 1e8 * (1 / 1e4 - 1 / 125e6)) / (2 * math.pi * 4e9) * 1e12
    assert jitter.integrated_ps(frequency, level, 4e9) == pytest.approx(expected, rel=1e-3)


def test_integration_refuses_short_or_garbled_curves():
    frequency = np.geomspace(1e5, 125e6, 50)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_ps(frequency, np.full(50, -100.0), 4e9)
    frequency = np.geomspace(1e4, 125e6, 50)
    with pytest.raises(jitter.JitterError):
        jitter.integrated_ps(frequency, np.full(49, -100.0), 4e9)
    level = np.full(50, -100.0)
    level[7] = np.nan
    with pytest.raises(jitter.JitterError):
        jitter.integrated_ps(frequency, level, 4e9)


# INJECTION TRANSFER

def test_no_injection_passes_the_ring():
    frequency = np.geomspace(1e4, 125e6, 20)
    to_ref, to_ring = jitter.injection_transfer(frequency, 0.0)
    assert np.allclose(abs(to_ring), 1.0)
    assert np.allclose(abs(to_ref), 0.0)


def test_full_injection_rejects_the_ring():
    frequency = np.geomspace(1e4, 125e6, 20)
    to_ref, to_ring = jitter.injection_transfer(frequency, 1.0)
    assert np.allclose(abs(to_ring), 0.0)
    assert np.allclose(abs(to_ref), 1.0)


def test_injection_corners():
    beta = 0.4
    to_ref, to_ring = jitter.injection_transfer(np.array([1e4, 125e6]), beta)
    # far below the corner the ring is high-passed as (1 - beta) 2 pi f / (beta f_ref)
    assert abs(to_ring[0]) == pytest.approx(0.6 * 2 * math.pi * 1e4 / (0.4 * 250e6), rel=1e-3)
    assert abs(to_ref[0]) == pytest.approx(1.0, abs=1e-6)
    # at half the reference rate z = -1
    assert abs(to_ref[1]) == pytest.approx(beta / (2 - beta))
    assert abs(to_ring[1]) == pytest.approx(2 * (1 - beta) / (2 - beta))
    with pytest.raises(jitter.JitterError):
        jitter.injection_transfer(np.array([1e6]), 1.2)


def test_small_signal_sides_in_either_order():
    large = {"beta_early": 0.2, "beta_late": 0.1}
    assert jitter.injection_sides(large | {"model_beta_early": 0.8, "model_beta_late": 0.4}) == (0.4, 0.8)
    assert jitter.injection_sides(large | {"model_beta_early": 0.3, "model_beta_late": 0.7}) == (0.3, 0.7)


# REFERENCE PROFILE

def test_reference_profile_at_its_points_and_floor():
    levels = jitter.reference_dbc([1e4, 1e5, 1e6, 1e7, 1e8])
    assert levels == pytest.approx([-130, -145, -155, -160, -160])


def test_reference_profile_between_points():
    levels = jitter.reference_dbc([10 ** 4.5, 10 ** 5.5, 10 ** 6.25, 10 ** 6.5, 10 ** 6.75])
    assert levels == pytest.approx([-137.5, -150, -157.5, -160, -160])
    with pytest.raises(jitter.JitterError):
        jitter.reference_dbc([0.0, 1e4])


# NOISE AND TIMING

def test_white_and_flicker_fit():
    frequency = np.geomspace(1e3, 1e10, 71)
    white, flicker = jitter.white_and_flicker(frequency, 2e-23 + 3e-18 / frequency)
    assert white == pytest.approx(2e-23, rel=1e-3, abs=0)
    assert flicker == pytest.approx(3e-18, rel=1e-3, abs=0)


def test_stage_timing_density():
    # 50 uA over a 10 ps window: white 4e-24 A^2/Hz gives 2 * (4e-24 * 1e-11 / (2 * 2.5e-9)) / 250e6 s^2/Hz
    density = jitter.timing_density(np.array([1e6]), 4e-24, 0.0, 10e-12, 50e-6, 250e6)
    assert density[0] == pytest.approx(2 * 4e-24 * 10e-12 / (2 * (50e-6) ** 2) / 250e6, rel=1e-6, abs=0)
    flicker = jitter.timing_density(np.array([1e4, 1e5]), 0.0, 1e-18, 10e-12, 50e-6, 250e6)
    assert flicker[0] / flicker[1] == pytest.approx(10)
    with pytest.raises(jitter.JitterError):
        jitter.timing_density(np.array([1e6]), 4e-24, 0.0, 10e-12, 0.0, 250e6)


def test_cycle_mean_of_scattered_samples():
    phase = (np.arange(40) * jitter.KICK_WALK) % 1.0
    assert jitter.cycle_mean(phase, np.sin(2 * np.pi * phase) ** 2) == pytest.approx(0.5, rel=1e-2)
    assert jitter.cycle_mean(phase, np.full(40, 3.0)) == pytest.approx(3.0)


def test_aliasing_counts_every_image():
    frequency = np.array([1e6, 100e6])
    assert jitter.aliased(lambda f: np.ones_like(f), frequency, count=5) == pytest.approx([11, 11])


# KICKS

def ring_run(plan, f_ring, delays):
    """Ideal ring waveforms whose edges move by delays[i] from kick instant i on."""
    time = np.arange(0, plan["stop"] + 1e-12, 1e-12)
    instants = np.concatenate([plan["node"], plan["supply"]])
    shift = sum(delay * (time >= instant) for delay, instant in zip(delays, instants))
    raw = {"time": time}
    for k, (a, b) in enumerate(jitter.PAIRS):
        wave = np.sin(2 * np.pi * f_ring * (time - shift) - 2 * np.pi * k / 5)
        raw[f"v({a})"], raw[f"v({b})"] = 0.2 + 0.2 * wave, 0.2 - 0.2 * wave
    return raw


def test_kick_shift_sign_and_size():
    f_ring = 4e9
    plan = jitter.kick_plan(f_ring)
    count = jitter.KICKS + jitter.VRING_KICKS
    delays = np.zeros(count)
    delays[3], delays[10], delays[-1] = 50e-15, -20e-15, 300e-15
    found = jitter.sensitivity(ring_run(plan, f_ring, np.zeros(count)), ring_run(plan, f_ring, delays), plan, f_ring)
    omega = 2 * math.pi * f_ring
    assert found["node_rad_per_c"][3] == pytest.approx(-omega * 50e-15 / jitter.KICK_CHARGE, rel=1e-3)
    assert found["node_rad_per_c"][10] == pytest.approx(omega * 20e-15 / jitter.KICK_CHARGE, rel=1e-3)
    assert abs(found["node_rad_per_c"][5]) < 1e-3 * abs(found["node_rad_per_c"][3])
    assert found["supply_rad_per_c"][-1] == pytest.approx(-omega * 300e-15 / jitter.VRING_CHARGE, rel=1e-3)
    assert found["phase"] == pytest.approx(((plan["node"] - plan["node"][0]) * f_ring) % 1.0, abs=2e-3)


def test_kick_runs_that_stop_early_fail():
    f_ring = 4e9
    plan = jitter.kick_plan(f_ring)
    base = ring_run(plan, f_ring, np.zeros(jitter.KICKS + jitter.VRING_KICKS))
    short = {name: values[: len(values) // 2] for name, values in base.items()}
    with pytest.raises(jitter.JitterError):
        jitter.sensitivity(base, short, plan, f_ring)


# INPUTS

def test_fit_refuses_missing_or_garbled_entries():
    assert jitter.checked(fit())[18]["band"] == 8
    with pytest.raises(jitter.JitterError):
        jitter.checked({16: fit()[16]})
    with pytest.raises(jitter.JitterError):
        jitter.checked(fit(beta_late=None))
    with pytest.raises(jitter.JitterError):
        jitter.checked(fit(beta_early=1.3))
    with pytest.raises(jitter.JitterError):
        jitter.checked(fit(model_beta_late=None))
    with pytest.raises(jitter.JitterError):
        jitter.checked(fit(model_beta_early=0.0))
    with pytest.raises(jitter.JitterError):
        jitter.checked(fit(f_out_hz=4.0e9))
    with pytest.raises(jitter.JitterError):
        jitter.checked(fit(band=40))
    with pytest.raises(jitter.JitterError):
        jitter.checked(["not", "a", "fit"])


def test_fit_cases_load_and_garbled_case_fails(tmp_path):
    for corner in ("tt", "ss", "ff"):
        assert set(jitter.load_fit(CASES / f"jitter_fit_{corner}.json")) == {14, 16, 18}
    with pytest.raises(jitter.JitterError):
        jitter.load_fit(CASES / "jitter_fit_garbled.json")
    with pytest.raises(jitter.JitterError):
        jitter.load_fit(tmp_path / "missing.json")


def test_noise_spectrum_reader(tmp_path):
    good = tmp_path / "good.txt"
    rows = "\n".join(f" {f:.6e} {1e-11:.6e}" for f in np.geomspace(1e3, 1e10, 20))
    good.write_text(" frequency       onoise_spectrum\n" + rows + "\n")
    frequency, density = jitter.read_spectrum(good)
    assert frequency == pytest.approx(np.geomspace(1e3, 1e10, 20), rel=1e-6)
    assert density == pytest.approx(np.full(20, 1e-22), rel=1e-6, abs=0)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency       onoise_spectrum\n 1e3 nan\n 1e4 2e-11\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(garbled)
    with pytest.raises(jitter.JitterError):
        jitter.read_spectrum(tmp_path / "missing.txt")


def test_flatten_renames_internal_nets():
    text = ".subckt inv a y vdd vss\nNn y a vss vss nmos_lvt l=20n nfin=2 ; note\nCw y vss {0.15f*cap_scale}\n" \
           "Nm m a vss vss nmos_lvt l=20n nfin=1\n.ends\n"
    flat = jitter.flatten(text, "inv", {"a": "in", "y": "out", "vdd": "vdd", "vss": "0"}, "u1")
    assert flat.split("\n") == ["Nn_u1 out in 0 0 nmos_lvt l=20n nfin=2", "Cw_u1 out 0 {0.15f*cap_scale}",
                                "Nm_u1 m_u1 in 0 0 nmos_lvt l=20n nfin=1"]
    assert jitter.nets(flat) == ["in", "m_u1", "out"]
    with pytest.raises(jitter.JitterError):
        jitter.flatten(text, "inv", {"a": "in"}, "u1")
    with pytest.raises(jitter.JitterError):
        jitter.flatten(text, "nand", {}, "u1")


def test_ring_density_from_known_sensitivity():
    # Node ISF 1e13 rad/C and supply ISF 4e12 rad/C, so the stage-0 PMOS devices that take their
    # charge from the supply see 6e12. Every path carries white and flicker noise:
    # ph0 2e-23 + 3e-18 / f, ph0_p 1e-23 + 2e-18 / f, vring_header 1e-21 A^2/Hz.
    phase = (np.arange(24) * jitter.KICK_WALK) % 1.0
    sweep = np.geomspace(1e3, 1e10, 71)
    point = {"ph0": (0.0, sweep, 2e-23 + 3e-18 / sweep), "ph0_p": (0.0, sweep, 1e-23 + 2e-18 / sweep),
             "vring_header": (0.0, sweep, np.full(71, 1e-21))}
    sensitivity = {"phase": phase, "node_rad_per_c": np.full(24, 1e13), "supply_rad_per_c": np.array([4e12, 4e12]),
                   "supply_relaxation_s": 1e-9}
    parts, summary = jitter.ring_density(sensitivity, [point] * 24, 4e9)

    # ten nodes: white 10 (1e26 2e-23 + 36e24 1e-23), flicker 10 (1e26 3e-18 + 36e24 2e-18)
    assert summary["node_white_rad2_hz"] == pytest.approx(10 * (2e3 + 360), rel=1e-3)
    assert summary["node_flicker_rad2"] == pytest.approx(10 * (3e8 + 7.2e7), rel=1e-3)
    omega = 2 * math.pi * 1e6
    assert parts["node_white"](np.array([1e6]))[0] == pytest.approx(23600 / omega ** 2, rel=1e-3, abs=0)
    assert parts["node_flicker"](np.array([1e6]))[0] == pytest.approx(3.72e9 / 1e6 / omega ** 2, rel=1e-3, abs=0)

    # the supply's part has the pole of its relaxation, 1 / (1 + (2 pi 100 MHz 1 ns)^2) at 100 MHz
    assert parts["supply"](np.array([1e6]))[0] == pytest.approx(16e24 * 1e-21 / omega ** 2, rel=1e-3, abs=0)
    high = 2 * math.pi * 1e8
    assert parts["supply"](np.array([1e8]))[0] == pytest.approx(16e24 * 1e-21 / high ** 2 / (1 + (high * 1e-9) ** 2),
                                                                rel=1e-3, abs=0)
    assert summary["isf_dc_rad_per_c"] == pytest.approx(1e13)
    assert summary["isf_peak_rad_per_c"] == pytest.approx(1e13)
    assert summary["supply_rad_per_c"] == pytest.approx(4e12)
    assert summary["supply_relaxation_s"] == 1e-9 and summary["f_ring_hz"] == 4e9


def test_kicks_cover_the_cycle_with_a_small_frequency_error():
    # The plan comes from the fitted frequency, and the kick deck's ring ran 0.7 to 0.8 % slower
    # than that at tt. Twelve golden-ratio steps leave gaps of 0.146 of a cycle at the exact
    # frequency, 0.091 at 1 % slow and 0.234 at 1 % fast.
    for planned, actual, widest in ((4e9, 4e9, 1.8), (4e9, 3.96e9, 1.8), (3.5e9, 3.465e9, 1.8), (4.5e9, 4.545e9, 3.0)):
        plan = jitter.kick_plan(planned)
        phase = np.sort(((plan["node"] - plan["node"][0]) * actual) % 1.0)
        gaps = np.diff(np.append(phase, phase[0] + 1.0))
        assert gaps.max() < widest / jitter.KICKS


# SOURCES OF THE LOOP MODEL

def white_ring_result(level=1e7, pulse=1e-40):
    """White frequency noise of `level` rad^2/Hz at each kicked N's own frequency."""
    return {"ring": {14: {"f_ring_hz": 3.5e9}, 18: {"f_ring_hz": 4.5e9}},
            "ring_parts": {n: {"white": lambda f: level / (2 * np.pi * f) ** 2} for n in (14, 18)},
            "frequency_hz": np.geomspace(1e4, 125e6, 50), "pulse": {"timing_s2_hz": np.full(50, pulse)}}


def test_model_sources_of_white_ring_noise_and_the_reference():
    # The ring's phase gained in one reference cycle is white, level / (2 pi f)^2 summed over every
    # image, which is level T^2 whatever f. N = 16 lies halfway between the kicked N, each scaled as f^2.
    result = white_ring_result()
    period = 1 / jitter.F_REF
    for n, scale in ((14, 1.0), (18, 1.0), (16, 0.5 * (16 / 14) ** 2 + 0.5 * (16 / 18) ** 2)):
        ring, injection = jitter.model_sources(result, n)
        level = ring(np.array([1e5, 3e7, 1e8]))
        assert level == pytest.approx(scale * 1e7 * period ** 2 * np.ones(3), rel=0.02, abs=0)
        # the reference is -160 dBc/Hz from 1 MHz on, multiplied by N
        assert injection(np.array([5e7]))[0] == pytest.approx(n ** 2 * 2e-16, rel=1e-3, abs=0)
    _, injection = jitter.model_sources(white_ring_result(pulse=1e-30), 16)
    assert injection(np.array([5e7]))[0] == pytest.approx(16 ** 2 * 2e-16 + (2 * np.pi * 4e9) ** 2 * 1e-30, rel=1e-3, abs=0)


# KNOWN ANSWERS OF THE ESTIMATE

def test_kick_deck_carries_30_attocoulombs_a_kick():
    # every node kick must carry 30 aC and every supply kick 0.5 fC, typed in here
    plan = jitter.kick_plan(4e9)
    for charge, times in ((30e-18, plan["node"]), (0.5e-15, plan["supply"])):
        wave = np.array(jitter.pulses(times, charge, jitter.KICK_WIDTH).split(), float).reshape(-1, 2)
        area = np.sum((wave[1:, 1] + wave[:-1, 1]) / 2 * np.diff(wave[:, 0]))
        assert area == pytest.approx(charge * len(times), rel=1e-6, abs=0)
    assert jitter.KICK_CHARGE == 30e-18 and jitter.VRING_CHARGE == 0.5e-15
    cells = (Path(__file__).resolve().parent.parent / "netlists" / "phase_buf.sp").read_text()
    text = jitter.kick_deck({"header": "h.spice"}, "cells.spice", cells, {"band": 8, "code": 70.0}, plan, "kicks", True)
    kick = re.search(r"Ikick 0 ph0 pwl\((.*)\)", text)[1].split()
    wave = np.array(kick, float).reshape(-1, 2)
    assert np.sum((wave[1:, 1] + wave[:-1, 1]) / 2 * np.diff(wave[:, 0])) == pytest.approx(30e-18 * jitter.KICKS, rel=1e-6)


def test_kick_sensitivity_in_typed_units():
    # a 50 fs delay from a 30 aC kick at 4 GHz is -2 pi 4e9 50e-15 / 30e-18 rad/C
    f_ring = 4e9
    plan = jitter.kick_plan(f_ring)
    count = jitter.KICKS + jitter.VRING_KICKS
    delays = np.zeros(count)
    delays[3] = 50e-15
    found = jitter.sensitivity(ring_run(plan, f_ring, np.zeros(count)), ring_run(plan, f_ring, delays), plan, f_ring)
    assert found["node_rad_per_c"][3] == pytest.approx(-4.18879e13, rel=1e-3)


def test_every_source_reaches_the_estimate():
    frequency = np.geomspace(1e4, 125e6, 200)
    width = 125e6 - 1e4
    quiet = {"ring": lambda f: np.zeros_like(f), "reference": np.full(200, -300.0), "pulse": np.zeros(200),
             "buffers": np.zeros(200), "skip": 0.0}
    f_out = 4e9
    omega = 2 * math.pi * f_out

    # one source at a time, with full injection (the ring is rejected) or none (the reference is)
    cases = {
        "buffers": (1.0, {"buffers": np.full(200, 1e-33)}, math.sqrt(1e-33 * width) * 1e12),
        "pulse_gen": (1.0, {"pulse": np.full(200, 4e-33)}, math.sqrt(4e-33 * width) * 1e12),
        "reference": (1.0, {"reference": np.full(200, -150.0)}, math.sqrt(2 * 16 ** 2 * 1e-15 * width) / omega * 1e12),
        "skip": (1.0, {"skip": 2e-6}, math.sqrt(2e-6 * width / 125e6) / omega * 1e12),
    }
    for name, (beta, part, expected) in cases.items():
        _, found = jitter.combine(frequency, f_out, beta, quiet | part)
        assert found[name] == pytest.approx(expected, rel=2e-3), name
        assert found["subtotal"] == pytest.approx(expected, rel=2e-3), name
    assert set(found) == {"reference", "ring", "pulse_gen", "buffers", "skip", "subtotal"}

    # white frequency noise of the ring with no injection: 1e7 / (2 pi f)^2 rad^2/Hz from 10 kHz
    _, found = jitter.combine(frequency, f_out, 0.0, quiet | {"ring": lambda f: 1e7 / (2 * np.pi * f) ** 2})
    expected = math.sqrt(1e7 / (2 * math.pi) ** 2 * (1 / 1e4 - 1 / 125e6)) / omega * 1e12
    assert found["ring"] == pytest.approx(expected, rel=0.02)

    # every term at once adds in root-sum-square
    loud = {"ring": lambda f: 1e7 / (2 * np.pi * f) ** 2, "reference": np.full(200, -150.0),
            "pulse": np.full(200, 4e-33), "buffers": np.full(200, 1e-33), "skip": 2e-6}
    _, found = jitter.combine(frequency, f_out, 0.5, loud)
    terms = [found[name] for name in ("reference", "ring", "pulse_gen", "buffers", "skip")]
    assert all(term > 0 for term in terms)
    assert found["subtotal"] == pytest.approx(math.sqrt(sum(term ** 2 for term in terms)))


def test_skip_excess_of_a_fully_injected_ring():
    # With beta = 1 every injection clears the ring, so only the skipped edge leaves its period's
    # gain standing for one cycle in M.
    for period in (4, 16):
        assert jitter.skip_excess(2e-6, 1.0, period) == pytest.approx(2e-6 / period, rel=1e-9, abs=0)
    weak, strong = jitter.skip_excess(2e-6, 0.3, 4), jitter.skip_excess(2e-6, 0.9, 4)
    assert weak > strong > 0
    assert jitter.skip_excess(2e-6, 0.3, 4) > jitter.skip_excess(2e-6, 0.3, 16)
    for bad in ((2e-6, 0.0, 4), (2e-6, 0.5, 1), (-1.0, 0.5, 4)):
        with pytest.raises(jitter.JitterError):
            jitter.skip_excess(*bad)


def test_increment_variance_of_white_frequency_noise():
    # the phase gained over one period by white frequency noise h / (2 pi f)^2 has h T / 2 in all,
    # most of it above 10 kHz
    ring = lambda f: 4 * np.sin(np.pi * f / jitter.F_REF) ** 2 * jitter.aliased(lambda g: 1e7 / (2 * np.pi * g) ** 2, f)
    assert jitter.increment_variance(ring) == pytest.approx(0.5 * 1e7 / jitter.F_REF, rel=0.03)


def test_detector_variance_from_its_pair():
    # 1e-22 A^2/Hz on each side, 50 uA/V from a 1 mV step, a 10 ps window and 20 mV/ps at the input:
    # sigma = sqrt(2e-22 * 10e-12 / 2) / (50e-6 * 10e-12 * 2e10)
    sweep = np.geomspace(1e3, 1e10, 71)
    base = {"x1_d": (20e-6, sweep, np.full(71, 1e-22)), "x2_d": (20e-6, sweep, np.full(71, 1e-22))}
    stepped = {"x1_d": (20e-6 - 50e-9, sweep, np.full(71, 1e-22))}
    figures = {"window_s": 10e-12, "slope_v_per_s": 2e10}
    variance, flicker = jitter.detector_variance([base, stepped], figures)
    assert math.sqrt(variance) == pytest.approx(math.sqrt(2e-22 * 10e-12 / 2) / (50e-6 * 10e-12 * 2e10), rel=1e-3, abs=0)
    assert flicker < 1e-6 * variance
    with pytest.raises(jitter.JitterError):
        jitter.detector_variance([base, dict(stepped, x1_d=base["x1_d"])], figures)


def test_decision_density_at_its_rate():
    assert jitter.decision_density(np.array([1e6]), 1e-26, 0.0, 62.5e6)[0] == pytest.approx(2e-26 / 62.5e6, rel=1e-6, abs=0)
    assert jitter.decision_density(np.array([1e4, 1e5]), 0.0, 1e-30, 62.5e6) == pytest.approx([1e-34, 1e-35], rel=1e-6, abs=0)


def strobe_and_latch(rise=True):
    time = np.arange(0, 200e-12, 0.25e-12)
    strobe = np.clip((time - 50e-12) / 10e-12, 0, 1) * 0.7
    if not rise:
        strobe = 0.7 - strobe
    op = np.clip((time - 55e-12) / 20e-12, 0, 1) * 0.7
    return {"time": time, "v(strobe)": strobe, "v(op_d)": op, "v(on_d)": 0.5 * op}


def test_integration_window_from_strobe_to_regeneration():
    # strobe at half supply at 55 ps, op at 0.35 of the supply at 62 ps
    start, window = jitter.integration_window(strobe_and_latch(), 0.7)
    assert start == pytest.approx(55e-12, abs=0.2e-12)
    assert window == pytest.approx(7e-12, abs=0.3e-12)
    with pytest.raises(jitter.JitterError):
        jitter.integration_window(strobe_and_latch(rise=False), 0.7)


def test_input_crossing_level_and_slope():
    time = np.arange(0, 100e-12, 0.25e-12)
    raw = {"time": time, "v(bph0)": 0.3 + 10e9 * (time - 40e-12), "v(bph5)": 0.3 - 10e9 * (time - 40e-12)}
    level, slope = jitter.input_crossing(raw)
    assert level == pytest.approx(0.3) and slope == pytest.approx(20e9)
    with pytest.raises(jitter.JitterError):
        jitter.input_crossing({"time": time, "v(bph0)": raw["v(bph5)"], "v(bph5)": raw["v(bph0)"]})


# OUTPUT EDGES

def white_ring(level):
    return lambda f: level / (2 * np.pi * f) ** 2


def edge_share(beta):
    """In-band variance at the output edges over one period's phase gain, for white ring noise:
    (1 - b)^2 / (1 - (1 - b)^2) after the injection, plus half a period's gain on average."""
    return (1 - beta) ** 2 / (1 - (1 - beta) ** 2) + 0.5


def test_edge_weights_count_the_injection_edge_half_each_side():
    place, weight = jitter.edge_weights(16)
    assert place[0] == 0 and place[-1] == 1 and len(place) == 17
    assert weight.sum() == pytest.approx(1.0)
    assert weight[0] == weight[-1] == pytest.approx(1 / 32) and weight[8] == pytest.approx(1 / 16)
    with pytest.raises(jitter.JitterError):
        jitter.edge_weights(0)


def test_white_ring_noise_at_the_edges():
    # one period's phase gain of 1e7 / (2 pi f)^2 rad^2/Hz is 1e7 T / 2; at b = 0.415 the edges hold
    # 1.02 of it in band, where the phase just after the injection held 0.52, and 0.67 at b = 0.366
    frequency = np.geomspace(1e4, 125e6, 400)
    gain = 0.5 * 1e7 / jitter.F_REF
    quiet = {"reference": np.full(400, -300.0), "pulse": np.zeros(400), "buffers": np.zeros(400), "skip": 0.0}
    omega = 2 * math.pi * 4e9
    assert edge_share(0.415) == pytest.approx(1.02, abs=0.005)
    for beta in (0.415, 0.2, 0.8):
        _, found = jitter.combine(frequency, 4e9, beta, quiet | {"ring": white_ring(1e7)})
        assert (found["ring"] * 1e-12 * omega) ** 2 == pytest.approx(edge_share(beta) * gain, rel=0.01)
    _, after = jitter.injection_transfer(frequency, 0.366)
    level = abs(after) ** 2 * jitter.aliased(white_ring(1e7), frequency)
    share = jitter.integrated_ps(frequency, jitter.to_dbc(level), 4e9) * 1e-12 * omega
    assert share ** 2 / gain == pytest.approx(0.672, rel=0.01)


def test_edge_convention_against_a_simulated_ring():
    # white frequency noise in steps of a sixteenth of a period, cut by b at every injection; the
    # edge at the injection counts half before and half after it
    beta, n, count = 0.415, 16, 40000
    rng = np.random.default_rng(11)
    steps = rng.normal(scale=math.sqrt(1 / n), size=(count, n))
    before = signal.lfilter([0.0, 1.0], [1.0, -(1 - beta)], steps.sum(axis=1))
    edges = (1 - beta) * before[:, None] + np.concatenate([np.zeros((count, 1)), np.cumsum(steps, axis=1)], axis=1)
    _, weight = jitter.edge_weights(n)
    simulated = float(np.mean(edges[100:] ** 2, axis=0) @ weight)
    assert simulated == pytest.approx(edge_share(beta), rel=0.03)


def test_drift_at_the_edges():
    # a steady drift d a period holds d / b before the injection, (1 - b) d / b after it, and the
    # edge at x adds x d: the trapezoid over 16 edges gives ((1 - b) / b)^2 + (1 - b) / b + 1/3 + 1/1536
    for beta in (0.4, 0.8):
        left = (1 - beta) / beta
        assert jitter.drift_at_edges(np.array([1e3]), beta, 16)[0] == pytest.approx(
            left ** 2 + left + 1 / 3 + 1 / 1536, rel=1e-4)


def test_edge_phases_follow_the_drift():
    beta, n = 0.43, 16
    drift = np.random.default_rng(5).normal(size=300)
    before = signal.lfilter([0.0, 1.0], [1.0, -(1 - beta)], drift)
    rows, weight = jitter.edge_phases(before, beta, n)
    assert rows.shape == (n + 1, 299)
    for j in (0, 5, n):
        assert rows[j] == pytest.approx((1 - beta) * before[:-1] + j / n * drift[:-1])
    assert weight.sum() == pytest.approx(1.0)
    with pytest.raises(jitter.JitterError):
        jitter.edge_phases([0.1], beta, n)


def test_held_value_over_the_skip_period():
    frequency = np.linspace(1.0, 125e6, 200001)
    for period in (4, 16):
        gain = jitter.held(frequency, period)
        assert gain[0] == pytest.approx(1.0)
        assert jitter.held(np.array([250e6 / period]), period)[0] == pytest.approx(0.0, abs=1e-20)
        assert np.mean(gain) == pytest.approx(1 / period, rel=1e-3)


# SKIPPED INJECTIONS, KNOWN ANSWERS

def skip_closed_form(increment, beta, period):
    """With a = (1 - b)^2, the variance after cycle j of the M since a skip stands a^j / (1 - a^(M-1))
    increments above the steady state, so the mean excess is (1 - a^M) / (M (1 - a) (1 - a^(M-1)))."""
    a = (1 - beta) ** 2
    return increment * (1 - a ** period) / (period * (1 - a) * (1 - a ** (period - 1)))


def test_skip_excess_closed_form():
    for beta, period in ((0.4, 4), (0.4, 16), (0.75, 4), (0.25, 16)):
        assert jitter.skip_excess(3e-6, beta, period) == pytest.approx(skip_closed_form(3e-6, beta, period), rel=1e-6, abs=0)


def test_skip_excess_against_a_simulated_ring():
    beta, period, count = 0.4, 4, 200000
    steps = np.random.default_rng(3).normal(size=count)
    kept = np.where(np.arange(count) % period == 0, 1.0, 1 - beta)
    skipped = np.empty(count)
    error = 0.0
    for k in range(count):
        error = kept[k] * (error + steps[k])
        skipped[k] = error
    injected = signal.lfilter([1 - beta], [1.0, -(1 - beta)], steps)
    excess = np.mean(skipped[1000:] ** 2) - np.mean(injected[1000:] ** 2)
    assert excess == pytest.approx(jitter.skip_excess(1.0, beta, period), rel=0.05)


# WIRING OF THE ESTIMATE

def quiet_point(net, white=1e-40, current=50e-6):
    sweep = np.geomspace(1e3, 1e10, 71)
    return {net: (current, sweep, np.full(71, white))}


def synthetic_blocks(pulse_slope=2e-9, strobe_slope=-5e-9):
    """Block results with quiet stages, a flat 1e-16 V^2/Hz on vbn and known slopes to it."""
    sweep = np.geomspace(1e3, 1e10, 71)
    phase = (np.arange(jitter.KICKS) * jitter.KICK_WALK) % 1.0
    ring_point = {"ph0": (0.0, sweep, np.full(71, 2e-23)), "ph0_p": (0.0, sweep, np.full(71, 1e-23)),
                  "vring_header": (0.0, sweep, np.full(71, 1e-24))}
    ring = {n: {"sensitivity": {"phase": phase, "node_rad_per_c": np.full(jitter.KICKS, 1e13),
                                "supply_rad_per_c": np.array([4e12]), "supply_relaxation_s": 1e-10},
                "noise": [ring_point] * jitter.KICKS, "f_ring_hz": n * 250e6} for n in jitter.N_KICKS}
    pulse = [(net, 5e-12, weight) for net, _, weight in jitter.PULSE_PATH + jitter.STROBE_PATH]
    buffers = [(net, 5e-12, 1.0) for net, _ in jitter.BUFFER_PATH]
    detector = [{"x1_d": (20e-6, sweep, np.full(71, 1e-40)), "x2_d": (20e-6, sweep, np.full(71, 1e-40))},
                {"x1_d": (20e-6 - 50e-9, sweep, np.full(71, 1e-40))}]
    return {"ring": ring,
            "pulse": {"stages": pulse, "noise": [quiet_point(net) for net, _, _ in pulse]},
            "bias": {"seconds_per_volt": pulse_slope, "strobe_seconds_per_volt": strobe_slope, "frequency": sweep,
                     "density_v2_hz": np.full(71, 1e-16), "width_s": 20e-12},
            "buffers": {"stages": buffers, "noise": [quiet_point(net) for net, _, _ in buffers]},
            "detector": {"noise": detector, "figures": {"window_s": 10e-12, "slope_v_per_s": 2e10, "level_v": 0.3}},
            "cpu_s": 12.0}


def test_estimate_wires_each_bias_slope_to_its_own_path():
    # vbn at 1e-16 V^2/Hz folded from 81 images: the pulse centre moves 2 ns/V, the strobe -5 ns/V
    result = jitter.assemble(fit(), synthetic_blocks())
    vbn = 81 * 1e-16
    assert result["pulse"]["timing_s2_hz"] == pytest.approx(np.full(400, 4e-18 * vbn), rel=1e-3, abs=0)
    assert result["decision"]["bias_s2_hz"] == pytest.approx(np.full(400, 25e-18 * vbn), rel=1e-3, abs=0)
    assert result["pulse"]["centre_s_per_v"] == 2e-9 and result["decision"]["strobe_s_per_v"] == -5e-9
    assert result["cpu_s"] == 12.0


def test_estimate_takes_the_small_signal_sides():
    # large-signal 0.8 and 0.4, small-signal 0.83 and 0.45: the skips take 0.45, the reference and
    # the pulse 0.83, and the ring the larger of both sides at each frequency, mostly 0.45
    result = jitter.assemble(fit(), synthetic_blocks())
    frequency = result["frequency_hz"]
    for n in jitter.N_VALUES:
        entry = result["by_n"][n]
        assert entry["betas"] == (0.45, 0.83) and entry["beta"] == 0.45
        parts = {"ring": jitter.ring_at(result, n), "reference": jitter.reference_dbc(frequency),
                 "pulse": result["pulse"]["timing_s2_hz"], "buffers": np.zeros(400), "skip": 0.0}
        weaker = jitter.combine(frequency, n * 250e6, 0.45, parts)[1]
        stronger = jitter.combine(frequency, n * 250e6, 0.83, parts)[1]
        large = jitter.combine(frequency, n * 250e6, 0.4, parts)[1]
        ring = np.maximum(*(jitter.ring_at_edges(parts["ring"], frequency, beta, n) for beta in (0.45, 0.83)))
        assert entry["jitter_ps"]["ring"] == pytest.approx(
            jitter.integrated_ps(frequency, jitter.to_dbc(ring), n * 250e6), rel=1e-9)
        assert weaker["ring"] < entry["jitter_ps"]["ring"] < 1.1 * weaker["ring"]
        assert entry["jitter_ps"]["ring"] < 0.97 * large["ring"]
        for name in ("reference", "pulse_gen"):
            assert entry["jitter_ps"][name] == pytest.approx(stronger[name], rel=1e-9)
            assert stronger[name] > 1.1 * weaker[name]
        increment = jitter.increment_variance(entry["gained"])
        assert entry["skip_ps"]["skip_m4"] == pytest.approx(
            math.sqrt(jitter.skip_excess(increment, 0.45, 4)) / (2 * math.pi * n * 250e6) * 1e12, rel=1e-9)
        assert entry["jitter_ps"]["subtotal"] == pytest.approx(math.sqrt(sum(
            entry["jitter_ps"][name] ** 2 for name in ("reference", "ring", "pulse_gen", "buffers", "skip"))))


def test_block_results_survive_json(tmp_path):
    blocks = synthetic_blocks()
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(jitter.plain(blocks)))
    again = jitter.load_blocks(path)
    first, second = jitter.assemble(fit(), blocks), jitter.assemble(fit(), again)
    for n in jitter.N_VALUES:
        assert second["by_n"][n]["jitter_ps"] == pytest.approx(first["by_n"][n]["jitter_ps"], rel=1e-12, abs=0)
    garbled = jitter.plain(blocks)
    del garbled["bias"]["strobe_seconds_per_volt"]
    path.write_text(json.dumps(garbled))
    with pytest.raises(jitter.JitterError):
        jitter.load_blocks(path)
    with pytest.raises(jitter.JitterError):
        jitter.load_blocks(tmp_path / "missing.json")
