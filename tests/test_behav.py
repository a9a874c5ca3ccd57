import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "behav"))

import measure  # noqa: E402
import ring_model  # noqa: E402
import ring_smoke as smoke  # noqa: E402

F0 = 4e9
KF = -3.2e6


@pytest.fixture(scope="module")
def built():
    subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True, capture_output=True)
    assert smoke.OSDI.is_file()


# MEASUREMENT HELPERS

def test_crossings_of_a_known_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * math.pi * 1e9 * time)
    rising = smoke.crossings(time, value, 0.0)
    falling = smoke.crossings(time, value, 0.0, rising=False)
    assert np.allclose(rising, np.arange(1, 10) * 1e-9, atol=1e-15)
    assert np.allclose(falling, (np.arange(10) + 0.5) * 1e-9, atol=1e-15)
    assert smoke.frequency(rising) == pytest.approx(1e9, rel=1e-9)


def test_phase_errors_sign_and_wrap():
    edges = np.array([1e-9, 2e-9, 3e-9]) - 5e-12
    errors = smoke.phase_errors(edges, 1e9)
    assert np.allclose(errors, 2 * math.pi * 5e-3)
    assert smoke.phase_errors([1.6e-9], 1e9)[0] == pytest.approx(2 * math.pi * 0.4)


def test_lag_and_rise_time_of_known_signals():
    time = np.linspace(0, 10e-9, 100001)
    first = np.sin(2 * math.pi * 1e9 * time)
    second = np.sin(2 * math.pi * 1e9 * (time - 0.3e-9))
    assert smoke.lag(smoke.crossings(time, second, 0), smoke.crossings(time, first, 0), 1e-9) == pytest.approx(0.3)
    assert smoke.lag(smoke.crossings(time, first, 0), smoke.crossings(time, second, 0), 1e-9) == pytest.approx(0.7)
    ramp = np.clip((time % 1e-9) / 0.2e-9, 0, 1)
    assert smoke.rise_time(time, ramp, 0.2, 0.8) == pytest.approx(0.12e-9, rel=1e-3)


def test_measurements_refuse_bad_input():
    with pytest.raises(ValueError):
        smoke.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(ValueError):
        smoke.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(ValueError):
        smoke.frequency([1e-9, 2e-9])
    with pytest.raises(smoke.RunError):
        smoke.number("4 GHz")


def test_deck_parameters():
    text = smoke.deck_text("free_run.sp", {"code": 85, "tstop": "5n"})
    values = smoke.deck_values(text)
    assert values["code"] == 85 and values["tstop"] == pytest.approx(5e-9)
    with pytest.raises(smoke.RunError):
        smoke.deck_text("free_run.sp", {"nokit": 1})


def test_failed_runs_fail(built, tmp_path, monkeypatch):
    with pytest.raises(smoke.RunError):
        smoke.run("free_run.sp", tmp_path / "garbled", {"f0": "fast"})
    monkeypatch.setenv("RING_BEHAV_OSDI", str(tmp_path / "missing.osdi"))
    with pytest.raises(smoke.RunError):
        smoke.run("free_run.sp", tmp_path / "missing", {})


# PHASE-DOMAIN RELATIONS

def test_slope_for_transition():
    assert ring_model.slope_for_transition(F0, 1 / (6 * F0)) == pytest.approx(2 * math.log(2))
    assert ring_model.transition_for_slope(F0, ring_model.slope_for_transition(F0, 15e-12)) == pytest.approx(15e-12)
    with pytest.raises(ValueError):
        ring_model.slope_for_transition(F0, 0.6 / F0)


def test_frequency_fit():
    codes = np.arange(40, 90, 5)
    f0, kf, k2 = ring_model.frequency_fit(codes, 4e9 - 3e6 * (codes - 64) + 1e4 * (codes - 64) ** 2, 64)
    assert (f0, kf, k2) == pytest.approx((4e9, -3e6, 1e4), rel=1e-6)
    assert ring_model.frequency_fit(codes, 4e9 + 2e6 * (codes - 64), 64, quadratic=False) == pytest.approx((4e9, 2e6, 0))
    with pytest.raises(ValueError):
        ring_model.frequency_fit([60, 64], [4.01e9, 4e9], 64)


def test_gate_polarity():
    assert ring_model.gate(0.7, 0.0, 0.05) > 0.999
    assert ring_model.gate(0.0, 0.7, 0.05) < 1e-3


def test_strength_of_a_rectangle():
    time, gating = ring_model.rectangle(20e-12)
    # slow ring: the linear result holds
    assert ring_model.strength(4.6e10, 1e6, time, gating) == pytest.approx(1 - math.exp(-4.6e10 * 20e-12), abs=1e-6)
    # at 4 GHz the sine takes a little off
    beta = ring_model.strength(4.6e10, F0, time, gating)
    assert 0.95 * (1 - math.exp(-0.92)) < beta < 1 - math.exp(-0.92)


def test_lock_point_moves_with_phinj():
    time, gating = ring_model.rectangle(20e-12)
    base, beta = ring_model.lock_point(4.6e10, F0, time, gating)
    moved, same = ring_model.lock_point(4.6e10, F0, time, gating, phinj=0.1)
    assert moved - base == pytest.approx(0.1, abs=1e-9)
    assert same == pytest.approx(beta, abs=1e-9)
    assert ring_model.error_after(4.6e10, F0, time, np.zeros_like(time), 0.3) == pytest.approx(0.3)


def test_kinj_fit_round_trip():
    time, gating = ring_model.rectangle(20e-12)
    kinj = ring_model.kinj_for_strength(0.6, F0, time, gating)
    assert ring_model.strength(kinj, F0, time, gating) == pytest.approx(0.6, abs=2e-4)
    with pytest.raises(ValueError):
        ring_model.kinj_for_strength(1.2, F0, time, gating)


# BOTH SIDES OF THE INJECTION

@pytest.mark.parametrize("middle", [-0.05, 0.05])
def test_sides_of_a_known_map(middle):
    # early side removes 0.8 of the error, late side 0.4, neutral at -0.1 rad
    errors = np.array([-0.7, -0.1 + middle, 0.5])
    shifts = np.where(errors > -0.1, -0.8, -0.4) * (errors + 0.1)
    early, late, neutral = ring_model.sides(errors, shifts)
    assert (early, late, neutral) == pytest.approx((0.8, 0.4, -0.1))


def test_sides_refuse_a_map_without_a_neutral_point():
    with pytest.raises(ValueError, match="change sign"):
        ring_model.sides([-0.6, 0.0, 0.6], [0.2, 0.1, 0.05])
    with pytest.raises(ValueError, match="rise strictly"):
        ring_model.sides([0.6, 0.0, -0.6], [-0.3, 0.0, 0.3])


def test_injection_fit_round_trip():
    time, gating = ring_model.rectangle(20e-12, points=21)
    model = (6e10, 1.0, -0.3, 2e10, 0.2, -0.1, 0.05, 0.1, -0.05, 0.03)
    errors = np.linspace(-1.4, 1.6, 12)
    shifts = ring_model.shifts(model, F0, time, gating, errors)
    assert shifts.max() > 0.1 and shifts.min() < -0.4
    for order in (slice(None), slice(None, None, -1)):
        found = ring_model.fit_injection(F0, time, gating, errors[order], shifts[order])
        assert found[1] == 1.0
        assert ring_model.shifts(found, F0, time, gating, errors) == pytest.approx(shifts, abs=0.01)
        assert found[0] == pytest.approx(6e10, rel=0.1)
        assert found[2] == pytest.approx(-0.3, abs=0.05)


def test_injection_fit_refuses_too_few_points():
    time, gating = ring_model.rectangle(20e-12, points=21)
    errors = np.linspace(-1.2, 1.2, 9)
    with pytest.raises(ValueError, match="10 or more"):
        ring_model.fit_injection(F0, time, gating, errors, -0.5 * np.sin(2 * errors))
    with pytest.raises(ValueError, match="finite"):
        ring_model.fit_injection(F0, time, gating, np.linspace(-1.2, 1.2, 10), [0.1] * 9 + [math.nan])


def test_weak_pull_of_a_weak_pulse():
    time, gating = ring_model.rectangle(20e-12, points=21)
    errors = np.linspace(-1.5, 1.5, 12)
    for phinj in (0.4, -0.4):
        shifts = ring_model.shifts((2e9, 1.0, phinj, 2e8), F0, time, gating, errors)
        kinj, neutral, loss = ring_model.weak_pull(F0, time, gating, errors, shifts)
        assert kinj == pytest.approx(2e9, rel=0.03)
        assert neutral == pytest.approx(phinj, abs=0.005)
        assert loss == pytest.approx(2e8, rel=0.03)


def test_stable_points():
    grid = np.linspace(-0.5 * math.pi, 0.5 * math.pi, 181)
    assert ring_model.stable_points(-np.sin(2 * grid)) == 1
    assert ring_model.stable_points(np.sin(2 * grid)) == 0
    assert ring_model.stable_points(-np.sin(6 * grid)) == 3


def test_edge_time_and_crossing():
    slope = ring_model.slope_for_transition(F0, 15e-12)
    assert ring_model.edge_time(F0, slope) == pytest.approx(15e-12)
    assert ring_model.edge_time(F0, slope, 0.3) > ring_model.edge_time(F0, slope)
    assert ring_model.edge_time(F0, ring_model.slope_for_edge(F0, 18e-12, 0.3), 0.3) == pytest.approx(18e-12)
    with pytest.raises(ValueError):
        ring_model.slope_for_edge(F0, 0.6 / F0, 0.5)


# MODEL RUNS

@pytest.mark.parametrize("code, k2", [(42, 0.0), (85, 0.0), (85, 2e4)])
def test_free_running_frequency(built, tmp_path, code, k2):
    result = smoke.free_run(tmp_path, code, f0=F0, kf=KF, k2=k2, code0=64)
    expected = F0 + KF * (code - 64) + k2 * (code - 64) ** 2
    assert result["freq"] == pytest.approx(expected, rel=1e-5)


def test_divider_and_node_order(built, tmp_path):
    result = smoke.free_run(tmp_path, 64, steps=200)
    assert result["div_ratio"] == pytest.approx(8.0, abs=1e-4)
    assert min(result["div_lag"], 1 - result["div_lag"]) < 2e-3
    assert result["lags"]["ph2"] == pytest.approx(0.2, abs=2e-3)
    assert result["lags"]["ph5"] == pytest.approx(0.5, abs=2e-3)
    assert result["lags"]["ph7"] == pytest.approx(0.7, abs=2e-3)


# The ring/4 output rises at both edges of div, the TSPC chain's order, with div's edge law.
@pytest.mark.parametrize("phid", [0.0, 0.9])
def test_ring_over_4_rises_with_every_div_edge(built, tmp_path, phid):
    result = smoke.free_run(tmp_path, 64, steps=200, phid=phid)
    assert result["mod_ratio"] == pytest.approx(4.0, abs=1e-4)
    assert result["div_ratio"] == pytest.approx(8.0, abs=1e-4)
    assert result["div_rise_to_mod"] < 2e-3
    assert result["div_fall_to_mod"] < 2e-3
    assert result["mod_rise"] == pytest.approx(20e-12, rel=0.03)
    assert result["div_rise"] == pytest.approx(20e-12, rel=0.03)


def test_edge_distance_of_known_edges():
    reference = np.arange(10) * 1e-9
    assert smoke.edge_distance(reference[::2] + 0.1e-9, reference, 1e-9) == pytest.approx(0.1)
    assert smoke.edge_distance(reference[1::2] - 0.3e-9, reference, 1e-9) == pytest.approx(0.3)
    with pytest.raises(ValueError):
        smoke.edge_distance([1e-9], reference, 1e-9)


def test_edge_rate(built, tmp_path):
    result = smoke.free_run(tmp_path, 64, trf="15p", steps=400)
    assert result["rise"] == pytest.approx(15e-12, rel=0.02)


# early and late on the crossing where ph0 rises, and late on the one where it falls
@pytest.mark.parametrize("error", [0.3, -0.3, math.pi - 0.3])
def test_pulse_removes_the_predicted_error(built, tmp_path, error):
    result = smoke.pulse(tmp_path, theta0=error, steps=200, injsteps=50)
    values = result["values"]
    time, gating = smoke.pulse_gate(values)
    predicted = ring_model.error_after(values["kinj"], values["f0"], time, gating, error)
    crossing = math.pi * round(error / math.pi)
    assert result["before"] == pytest.approx(error, abs=2e-3)
    assert result["state"] == pytest.approx(predicted, abs=1e-3)
    assert result["after"] == pytest.approx(predicted, abs=2e-3)
    removed = 1 - (result["after"] - crossing) / (result["before"] - crossing)
    assert removed == pytest.approx(1 - (predicted - crossing) / (error - crossing), abs=0.01)
    assert 0.4 < removed < 0.8


def test_pulse_strength_about_the_lock_point(built, tmp_path):
    values = smoke.deck_values(smoke.deck_text("pulse.sp", {}))
    time, gating = smoke.pulse_gate(values)
    point, beta = ring_model.lock_point(values["kinj"], values["f0"], time, gating)
    early = smoke.pulse(tmp_path / "early", theta0=point + 0.05, steps=200, injsteps=50)
    late = smoke.pulse(tmp_path / "late", theta0=point - 0.05, steps=200, injsteps=50)
    for result, sign in ((early, 1), (late, -1)):
        removed = 1 - (result["state"] - point) / (sign * 0.05)
        assert removed == pytest.approx(beta, abs=0.01)
    assert 0.5 < beta < 0.7


def test_injection_locks(built, tmp_path):
    result = smoke.lock(tmp_path, references=20, offset="2m")
    assert result["edges"] == 320
    assert result["freq_edges"] == pytest.approx(4e9, rel=1e-6)
    assert result["freq_state"] == pytest.approx(4e9, rel=1e-6)


def test_no_injection_no_lock(built, tmp_path):
    result = smoke.lock(tmp_path, references=20, offset="2m", kinj=0)
    assert result["freq_state"] == pytest.approx(4e9 * 1.002, rel=1e-6)


def test_drives_transistors(built, tmp_path):
    result = smoke.lock(tmp_path, deck="load.sp", references=2, theta0=0, tstop="24n")
    assert result["freq_state"] == pytest.approx(4e9, rel=1e-3)
    assert result["freq_edges"] == pytest.approx(result["freq_state"], rel=1e-5)
    assert result["freq_buffered"] == pytest.approx(result["freq_state"], rel=1e-5)


def test_crossing_level_and_supply(built, tmp_path):
    result = smoke.run("free_run.sp", tmp_path, {"vhigh": 0.45, "crossing": 0.3, "trf": "18p", "steps": 400})
    columns = result["columns"]
    keep = columns["time"] > 1e-9
    found = measure.ring_waveform(columns["time"][keep], columns["v(ph0)"][keep], columns["v(ph5)"][keep])
    assert found["high"] == pytest.approx(0.45, abs=5e-3)
    assert found["crossing"] == pytest.approx(0.3 * 0.45, abs=3e-3)
    slope = ring_model.slope_for_transition(F0, 18e-12)
    assert found["rise"] == pytest.approx(ring_model.edge_time(F0, slope, 0.3), rel=0.03)
    assert columns["v(vring)"][-1] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("error", [0.3, -0.3])
def test_late_side_strength(built, tmp_path, error):
    result = smoke.pulse(tmp_path, theta0=error, late=0.4, steps=200, injsteps=50)
    values = result["values"]
    time, gating = smoke.pulse_gate(values)
    predicted = ring_model.error_after(values["kinj"], values["f0"], time, gating, error, late=0.4)
    symmetric = ring_model.error_after(values["kinj"], values["f0"], time, gating, error)
    assert result["state"] == pytest.approx(predicted, abs=1e-3)
    if error < 0:
        assert abs(predicted - symmetric) > 0.05


class Stopped:
    def __init__(self, status, fun):
        self.status, self.fun = status, np.concatenate([fun, np.zeros(6)])
        self.x, self.cost = np.array([6e10, -0.3, 2e10] + [0.0] * 6), 0.5 * np.sum(np.square(fun))
        self.success = status > 0


@pytest.mark.parametrize("status, worst, found", [(1, -0.02, "kept"), (0, -0.02, "kept"),
                                                  (0, -0.04, "does not reach"), (1, 0.04, "does not reach"),
                                                  (-1, 0.0, "no fit")])
def test_injection_fit_judged_by_its_miss(monkeypatch, status, worst, found):
    time, gating = ring_model.rectangle(20e-12, points=21)
    monkeypatch.setattr(ring_model.optimize, "least_squares", lambda *args, **kwargs: Stopped(status, [0.001] * 9 + [worst]))
    errors, shifts = np.linspace(-1.2, 1.2, 10), np.zeros(10)
    if found == "kept":
        assert ring_model.fit_injection(F0, time, gating, errors, shifts) == pytest.approx((6e10, 1.0, -0.3, 2e10, 0, 0, 0, 0, 0, 0))
    else:
        with pytest.raises(ValueError, match=found):
            ring_model.fit_injection(F0, time, gating, errors, shifts)


@pytest.mark.parametrize("error", [0.3, -0.5])
def test_pulse_with_harmonics(built, tmp_path, error):
    result = smoke.pulse(tmp_path, theta0=error, a4=0.3, b4=-0.2, a6=0.15, b6=-0.25, a8=0.1, b8=0.2, loss="1e10", steps=200, injsteps=50)
    values = result["values"]
    time, gating = smoke.pulse_gate(values)
    predicted = ring_model.error_after(values["kinj"], values["f0"], time, gating, error, loss=1e10,
                                       harmonics=(0.3, -0.2, 0.15, -0.25, 0.1, 0.2))
    plain = ring_model.error_after(values["kinj"], values["f0"], time, gating, error, loss=1e10)
    assert result["state"] == pytest.approx(predicted, abs=1e-3)
    assert abs(predicted - plain) > 0.01
