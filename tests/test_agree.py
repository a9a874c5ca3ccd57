import math

import numpy as np
import pytest

import agree
import core
import injection_fit
import ring_fit

F_REF = 250e6
N = 16
UI = 1 / (N * F_REF)
VDD = 0.7


def ring_edges(start, stop, offsets):
    """Crossings every UI from start, each reference cycle k late by offsets[k] UI."""
    times = np.arange(start, stop, UI)
    cycle = np.clip(((times - start) * F_REF).astype(int), 0, len(offsets) - 1)
    return times + np.asarray(offsets)[cycle] * UI


# PHASE TRACKS

def test_phase_track_reads_each_cycle_offset():
    grid = 1e-9 + np.arange(6) / F_REF
    offsets = [0.0, 0.02, -0.05, 0.1, 0.3, -0.2]
    track = agree.phase_track(ring_edges(1e-9, grid[-1] + 1e-9, offsets), grid, N)
    assert track == pytest.approx(offsets[:5], abs=1e-9)


def test_phase_track_follows_a_phase_past_half_a_ui():
    grid = np.arange(5) / F_REF
    offsets = [0.35, 0.45, 0.55, 0.65, 0.75]
    track = agree.phase_track(ring_edges(0.0, grid[-1] + 1e-9, offsets), grid, N)
    assert track == pytest.approx([0.35, 0.45, 0.55, 0.65], abs=1e-9)


def test_phase_track_reads_a_late_ring_as_positive():
    grid = np.arange(3) / F_REF
    late = agree.phase_track(ring_edges(0.0, 9e-9, [0.1, 0.1, 0.1]), grid, N)
    early = agree.phase_track(ring_edges(0.0, 9e-9, [-0.1, -0.1, -0.1]), grid, N)
    assert late == pytest.approx([0.1, 0.1]) and early == pytest.approx([-0.1, -0.1])


def test_phase_track_uses_only_the_settled_window():
    grid = np.arange(3) / F_REF
    edges = ring_edges(0.0, 9e-9, [0.0, 0.0, 0.0])
    # a pulse that moves the crossings of the first tenth of a cycle only
    moved = np.where((edges % (1 / F_REF)) < 0.1 / F_REF, edges + 0.2 * UI, edges)
    assert agree.phase_track(moved, grid, N) == pytest.approx([0.0, 0.0], abs=1e-9)


def test_phase_track_refuses_a_cycle_without_crossings():
    grid = np.arange(4) / F_REF
    edges = ring_edges(0.0, 2 / F_REF, [0.0, 0.0])
    with pytest.raises(agree.AgreeError, match="ring crossings"):
        agree.phase_track(edges, grid, N)


def test_phase_track_refuses_garbled_input():
    grid = np.arange(3) / F_REF
    edges = ring_edges(0.0, 9e-9, [0.0, 0.0, 0.0])
    with pytest.raises(agree.AgreeError):
        agree.phase_track(edges[::-1], grid, N)
    with pytest.raises(agree.AgreeError):
        agree.phase_track(edges, grid[:1], N)
    with pytest.raises(agree.AgreeError):
        agree.phase_track(np.where(np.arange(edges.size) == 5, np.nan, edges), grid, N)
    with pytest.raises(agree.AgreeError):
        agree.phase_track(edges, grid, 0)


def model_run(leads, samples=400):
    """Model phase (rad, positive ahead) held at leads[k] UI over reference cycle k."""
    time = np.linspace(0, len(leads) / F_REF, len(leads) * samples + 1)
    cycle = np.clip((time * F_REF).astype(int), 0, len(leads) - 1)
    return time, 2 * math.pi * np.asarray(leads)[cycle]


def test_model_track_turns_a_lead_into_a_late_phase_with_the_frame():
    time, phase = model_run([0.0, 0.0, -0.1, -0.04, -0.01])
    grid = np.arange(6) / F_REF
    frame = [0.0, 0.0, -0.1, -0.1, -0.1]
    track = agree.model_track(time, phase, grid, frame)
    # a ring 0.1 UI behind the moved pulses has not moved yet against the fixed grid
    assert track == pytest.approx([0.0, 0.0, 0.0, -0.06, -0.09], abs=1e-6)


def test_model_track_refuses_missing_or_garbled_samples():
    time, phase = model_run([0.0, 0.0, 0.0])
    grid = np.arange(4) / F_REF
    with pytest.raises(agree.AgreeError, match="NaN"):
        agree.model_track(time, np.where(time > 5e-9, np.nan, phase), grid, [0, 0, 0])
    with pytest.raises(agree.AgreeError, match="cover"):
        agree.model_track(time[time < 6e-9], phase[time < 6e-9], grid, [0, 0, 0])
    with pytest.raises(agree.AgreeError, match="frame"):
        agree.model_track(time, phase, grid, [0, 0])


# COMPARISON

def test_response_is_taken_against_the_cycle_before_the_step():
    assert agree.response([0.01, 0.02, -0.03], 1) == pytest.approx([-0.01, 0.0, -0.05])
    with pytest.raises(agree.AgreeError):
        agree.response([0.0, 0.1], 2)
    with pytest.raises(agree.AgreeError):
        agree.response([0.0, float("nan")], 0)


def test_step_error_is_the_largest_difference_in_either_order():
    model = [-0.04, -0.06, -0.09]
    transistor = [-0.03, -0.08, -0.09]
    assert agree.step_error_pct(model, transistor, -0.1) == (pytest.approx(20.0), 1)
    assert agree.step_error_pct(transistor, model, -0.1) == (pytest.approx(20.0), 1)
    assert agree.step_error_pct([-0.02, -0.06], [-0.03, -0.06], 0.1) == (pytest.approx(10.0), 0)
    assert agree.step_error_pct([-0.06, -0.02], [-0.06, -0.03], 0.1) == (pytest.approx(10.0), 1)


def test_step_error_refuses_unequal_or_garbled_tracks():
    with pytest.raises(agree.AgreeError):
        agree.step_error_pct([0.0, 0.1], [0.0], 0.1)
    with pytest.raises(agree.AgreeError):
        agree.step_error_pct([], [], 0.1)
    with pytest.raises(agree.AgreeError):
        agree.step_error_pct([0.0, float("nan")], [0.0, 0.0], 0.1)
    with pytest.raises(agree.AgreeError):
        agree.step_error_pct([0.0], [0.0], 0.0)


# START AND STEP

def test_lead_at_pulse_reads_an_early_ring_as_positive():
    edges = 0.31e-9 + np.arange(12) * UI
    pulse = edges[8] + 0.1 * UI
    assert agree.lead_at_pulse(edges, pulse, 0.3e-9) == pytest.approx(0.1)
    assert agree.lead_at_pulse(edges, edges[8] - 0.05 * UI, 0.3e-9) == pytest.approx(-0.05)
    with pytest.raises(agree.AgreeError, match="at least 4"):
        agree.lead_at_pulse(edges, edges[3], 0.3e-9)


def test_reference_edges_move_from_the_step_on():
    edges = agree.reference_edges(2e-9, -0.1, agree.STEP_EDGE + 2)
    spacing = np.diff(edges)
    assert spacing[:agree.STEP_EDGE - 1] == pytest.approx([1 / F_REF] * (agree.STEP_EDGE - 1))
    assert spacing[agree.STEP_EDGE - 1] == pytest.approx(1 / F_REF - 0.1 * UI)
    assert spacing[agree.STEP_EDGE] == pytest.approx(1 / F_REF)


def test_kick_integrates_to_the_step_in_radians():
    points = np.array(agree.kick_wave(10e-9, -0.1).split(), dtype=float).reshape(-1, 2)
    area = np.trapezoid(points[:, 1], points[:, 0]) * F_REF
    assert area == pytest.approx(-0.2 * math.pi, rel=1e-5)
    assert points[-1, 0] < 10e-9 - 40e-12  # done before the strobe opens


def test_reference_wave_rises_at_each_edge():
    points = np.array(agree.reference_wave([1e-9, 5e-9], VDD).split(), dtype=float).reshape(-1, 2)
    assert np.interp(1e-9 + 12.5e-12, points[:, 0], points[:, 1]) == pytest.approx(VDD / 2)
    assert np.interp(3.1e-9, points[:, 0], points[:, 1]) == 0
    assert np.interp(5.5e-9, points[:, 0], points[:, 1]) == pytest.approx(VDD)


# DETECTOR

def test_flip_bracket_finds_the_fall_from_early_to_late():
    points = [-20e-12, 10e-12, -5e-12, 3e-12]
    assert agree.flip_bracket(points, [1, 0, 1, 0]) == (pytest.approx(-5e-12), pytest.approx(3e-12))
    assert agree.flip_bracket(points, [1, 1, 1, 1]) is None


def test_flip_bracket_refuses_a_rise_or_two_changes():
    with pytest.raises(agree.AgreeError):
        agree.flip_bracket([0.0, 1e-12, 2e-12], [0, 1, 1])
    with pytest.raises(agree.AgreeError):
        agree.flip_bracket([0.0, 1e-12, 2e-12], [1, 0, 1])
    with pytest.raises(agree.AgreeError):
        agree.flip_bracket([0.0, 1e-12], [1, 2])


def test_input_slope_from_shots_near_the_flip():
    shots = [{"point": p, "input": 30e-12 + 0.4 * p} for p in np.linspace(-20e-12, 20e-12, 5)]
    assert agree.input_slope(shots, 0.0, 25e-12) == pytest.approx(0.4)
    with pytest.raises(agree.AgreeError, match="too few"):
        agree.input_slope(shots[:2], 0.0, 25e-12)
    with pytest.raises(agree.AgreeError, match="moves"):
        agree.input_slope([dict(s, input=-s["input"]) for s in shots], 0.0, 25e-12)


def test_lock_trim_moves_the_strobe_against_the_balance():
    # a flip 6 ps late of the neutral point needs an earlier strobe, a lower code
    assert agree.lock_trim(26, 6e-12, 1.5e-12) == 22
    assert agree.lock_trim(26, -6e-12, 1.5e-12) == 30
    with pytest.raises(agree.AgreeError):
        agree.lock_trim(26, 6e-12, 0.0)
    with pytest.raises(agree.AgreeError):
        agree.lock_trim(26, 60e-12, 1e-12)


# RUN READERS

def pulse_raw(pulse_at, strobe_at, main, polarity, stop=3e-9, step=1e-12):
    time = np.arange(0, stop, step)

    def square(start, width):
        return VDD * np.clip(np.minimum((time - start) / 5e-12, (start + width - time) / 5e-12), 0, 1)

    return {"time": time, "v(xcore.inj)": square(pulse_at, 10e-12), "v(xcore.injb)": VDD - square(pulse_at, 10e-12),
            "v(xcore.strobe)": square(strobe_at, 40e-12), "v(d_main)": np.full(time.size, VDD * main),
            "v(d_pol)": np.full(time.size, VDD * polarity)}


def test_strobe_offset_after_the_pulse():
    raw = pulse_raw(1.0e-9, 1.03e-9, 1, 1)
    assert agree.strobe_offset(raw, VDD) == pytest.approx(30e-12, abs=0.5e-12)
    raw["v(xcore.strobe)"] = np.zeros(raw["time"].size)
    with pytest.raises(agree.AgreeError, match="strobe"):
        agree.strobe_offset(raw, VDD)


def test_first_error_reads_the_ring_at_its_first_pulse():
    time = np.arange(0, 3e-9, 0.5e-12)
    phase = 2 * math.pi * (time - 0.01e-9) / UI
    raw = {"time": time, "v(xcore.ph0)": np.sin(phase), "v(xcore.ph5)": -np.sin(phase),
           "v(ref_in)": VDD * (time > 2.0e-9)}
    # the pulse pair crosses 2.5 ps into its 5 ps edge, 0.08 UI after the ring's ninth crossing
    pulse = 0.01e-9 + 8 * UI + 0.07 * UI
    raw |= {key: value for key, value in pulse_raw(pulse, pulse + 30e-12, 1, 1, stop=3e-9, step=0.5e-12).items()
            if key.startswith("v(xcore.inj")}
    assert agree.first_error(raw, VDD) == pytest.approx(0.08, abs=1e-3)
    raw["v(ref_in)"] = np.zeros(time.size)
    with pytest.raises(agree.AgreeError, match="no injection pulse"):
        agree.first_error(raw, VDD)


# FITS

def test_local_period_terms_hold_the_curve_near_the_code():
    f0, kf, k2 = 4.1e9, -6e6, 1.5e3
    terms = ring_fit.local_period_terms(f0, kf, k2, 40.3)
    for code in (38.0, 40.3, 42.5):
        step = code - 64
        assert 1 / ring_fit.period(terms, 0, code) == pytest.approx(f0 + kf * step + k2 * step ** 2, rel=1e-7)
    with pytest.raises(ring_fit.FitError):
        ring_fit.local_period_terms(-1e9, 0.0, 0.0, 64)


# SATURATING PULL

def test_pulse_map_small_error_loses_beta_and_a_large_one_at_most_the_width_times_the_area():
    assert injection_fit.pulse_map(1e-4, 0.6, 0.1) == pytest.approx(0.4e-4, rel=1e-4)
    assert injection_fit.pulse_map(-1e-4, 0.6, 0.1) == pytest.approx(-0.4e-4, rel=1e-4)
    # A width of 20 rad is the pull of sin(2E) / 2, whose map is tan(E') = (1 - beta) tan(E).
    assert injection_fit.pulse_map(0.6, 0.5, 20.0) == pytest.approx(math.atan(0.5 * math.tan(0.6)), rel=1e-4)
    # Saturated, the move is the width times ln(1 / (1 - beta)), not a share of the error.
    moved = 0.9 - injection_fit.pulse_map(0.9, 0.9, 0.02)
    assert moved == pytest.approx(0.02 * math.log(10), rel=0.02)
    with pytest.raises(injection_fit.ShotError):
        injection_fit.pulse_map(0.1, 1.0, 0.1)


def synthetic_shots(period, neutral, early, late, errors_ui):
    """Shots in the benches' terms (point: crossing after the pulse, shift: delay) from the pull."""
    omega = 2 * math.pi / period
    shots = []
    for ui in errors_ui:
        error = 2 * math.pi * ui
        beta, width = early if error > 0 else late
        shots.append({"point": neutral - error / omega, "shift": (injection_fit.pulse_map(error, beta, width) - error) / -omega})
    return shots


ERRORS_UI = (0.12, 0.1, 0.05, 0.02, -0.02, -0.05, -0.1, -0.12)


@pytest.mark.parametrize("early, late", [((0.93, 0.25), (0.9, 0.1)), ((0.9, 0.1), (0.93, 0.25)),
                                         ((0.85, 0.3), (0.45, 0.2))])
def test_saturating_fit_finds_each_side_in_either_order(early, late):
    period = 250e-12
    neutral = 13e-12
    shots = synthetic_shots(period, neutral, early, late, ERRORS_UI)
    found = injection_fit.saturating_fit(shots, period, neutral + 3e-12)
    assert found["neutral"] == pytest.approx(neutral, abs=0.05e-12)
    assert found["early"] == pytest.approx(early, rel=0.02)
    assert found["late"] == pytest.approx(late, rel=0.02)
    assert found["worst_ui"] < 1e-4


def test_saturating_fit_refuses_a_side_of_one_shot_and_a_garbled_shift():
    period = 250e-12
    shots = synthetic_shots(period, 0.0, (0.9, 0.2), (0.9, 0.1), (0.1, 0.05, -0.1))
    with pytest.raises(injection_fit.ShotError, match="late side"):
        injection_fit.saturating_fit(shots, period, 0.0)
    shots = synthetic_shots(period, 0.0, (0.9, 0.2), (0.9, 0.1), ERRORS_UI)
    shots[2]["shift"] = float("nan")
    with pytest.raises(injection_fit.ShotError, match="not finite"):
        injection_fit.saturating_fit(shots, period, 0.0)


def test_kinked_zero_between_two_unequal_sides():
    shots = [{"point": p, "shift": (0.6 if p < 2e-12 else 0.3) * -(p - 2e-12)} for p in
             (-30e-12, -10e-12, 5e-12, 25e-12)]
    assert injection_fit.kinked_zero(shots) == pytest.approx(2e-12)
    with pytest.raises(injection_fit.ShotError):
        injection_fit.kinked_zero([dict(s, shift=abs(s["shift"]) + 1e-12) for s in shots])


def test_read_shot_gives_an_early_ring_a_negative_point_and_a_delay():
    step = 0.25e-12
    time = np.arange(0, 2.5e-9, step)
    start, pulse, delayed = 0.2e-9, 1.2125e-9, 3e-12
    # crossings every UI from start, 12.5 ps before the pulse at crossing 4, and 3 ps later after it
    lag = np.where(time > pulse + 20e-12, delayed, 0.0)
    phase = 2 * math.pi * (time - start - lag) / UI
    raw = pulse_raw(pulse, pulse + 30e-12, main=1, polarity=1, stop=2.5e-9, step=step)
    raw |= {"v(xcore.ph0)": np.sin(phase), "v(xcore.ph5)": -np.sin(phase),
            "v(xcore.xtaps.bph0)": np.sin(phase - 2 * math.pi * 20e-12 / UI),
            "v(xcore.xtaps.bph5)": -np.sin(phase - 2 * math.pi * 20e-12 / UI)}
    shot = agree.read_shot(raw, 1 / UI, VDD)
    edge = 2.5e-12  # the pulse pair's crossing, half its edge in
    assert shot["point"] == pytest.approx(start + 4 * UI - pulse - edge, abs=0.3e-12)
    assert shot["point"] < 0
    assert shot["shift"] == pytest.approx(delayed, abs=0.2e-12)
    assert shot["decision"] == 1
    late = agree.read_shot(dict(raw, **{"v(d_pol)": np.zeros(time.size)}), 1 / UI, VDD)
    assert late["decision"] == 0
    raw["v(d_main)"] = np.full(time.size, VDD / 2)
    with pytest.raises(agree.AgreeError, match="detectors read"):
        agree.read_shot(raw, 1 / UI, VDD)


# WHOLE COMPARISON

def square(time, starts, width, edge=5e-12):
    level = np.zeros(time.size)
    for start in starts:
        level = np.maximum(level, np.clip(np.minimum((time - start) / edge, (start + width - time) / edge), 0, 1))
    return VDD * level


def comparison_runs(lateness, skipped, model_lateness=None, model_skipped=None, step_ui=-0.1):
    """Transistor and model runs whose ring lies lateness[k] UI late of the unstepped grid over
    cycle k, with no pulse in the skipped cycles."""
    cycles = agree.STEP_EDGE + agree.TRACK_CYCLES
    t_ref = 2e-9
    stop = t_ref + cycles / F_REF + 0.1e-9
    time = np.arange(0, stop, 1e-12)
    # each cycle's phase holds from a tenth of a period after its edge, and the crossings lie half a
    # UI off the grid, so that no move lands on a reference edge
    cycle = np.clip(np.floor((time - t_ref) * F_REF - 0.1).astype(int), -1, cycles - 1)
    late = np.where(cycle >= 0, np.asarray(lateness)[np.maximum(cycle, 0)], lateness[0])
    phase = 2 * math.pi * ((time - t_ref) / UI - 0.5 - late)
    edges = agree.reference_edges(t_ref, step_ui, cycles + 1)
    injected = [edges[k] + 50e-12 for k in range(cycles) if k not in skipped]
    codes = {f"v(fine{k}_l)": np.full(time.size, VDD * ((40 >> k) & 1)) for k in range(7)}
    codes |= {f"v(trim{k}_l)": np.full(time.size, VDD * ((20 >> k) & 1)) for k in range(6)}
    transistor = {"time": time, "v(xcore.ph0)": np.sin(phase), "v(xcore.ph5)": -np.sin(phase),
                  "v(ref_in)": square(time, edges, 0.5 / F_REF), "v(xcore.inj)": square(time, injected, 10e-12)}
    transistor["v(xcore.injb)"] = VDD - transistor["v(xcore.inj)"]
    transistor |= codes
    centre = t_ref + 57e-12
    model_lateness = lateness if model_lateness is None else model_lateness
    model_skipped = skipped if model_skipped is None else model_skipped
    frame = np.where(np.arange(cycles) >= agree.STEP_EDGE, step_ui, 0.0)
    lead = frame - np.asarray(model_lateness)
    model = {"time": time, "v(phase)": 2 * math.pi * np.where(cycle >= 0, lead[np.maximum(cycle, 0)], lead[0]),
             "v(inj_en_l)": VDD * np.isin(np.floor((time - t_ref) * F_REF),
                                          [k for k in range(cycles) if k not in model_skipped])}
    model |= codes
    start = {"t_ref": t_ref, "step_ui": step_ui, "shots": {"neutral_ui": 0.0}}
    return start, transistor, model, centre


def settling(shares, skipped, step_ui=-0.1):
    cycles = agree.STEP_EDGE + agree.TRACK_CYCLES
    lateness, error = [0.0] * cycles, 0.0
    for k in range(agree.STEP_EDGE, cycles):
        error = (error if k > agree.STEP_EDGE else -step_ui)
        error *= 1.0 if k in skipped else 1 - shares
        lateness[k] = step_ui + error
    return lateness


def test_comparison_of_two_runs_with_a_known_answer(tmp_path):
    skipped = (1, 5, 9, 13, 17)
    transistor_track = settling(0.5, skipped)
    model_track_ = settling(0.4, skipped)
    start, transistor, model, centre = comparison_runs(transistor_track, skipped, model_track_)
    figures = agree.compare({"vdd": VDD, "dir": tmp_path}, start, transistor, model, centre)
    gaps = np.abs(np.array(model_track_) - np.array(transistor_track))[agree.STEP_EDGE:]
    assert figures["step_error_pct"] == pytest.approx(gaps.max() / 0.1 * 100, abs=0.2)
    assert figures["transistor_ui_1"] == pytest.approx(-0.05, abs=1e-3)
    assert figures["model_ui_1"] == pytest.approx(-0.04, abs=1e-3)
    assert figures["transistor_count_errors"] == 0
    assert figures["model_fine_end"] == 40 and figures["transistor_trim_end"] == 20
    rows = (tmp_path / agree.TRACKS).read_text().splitlines()
    assert rows[0] == "cycle,model_ui,transistor_ui" and len(rows) == agree.STEP_EDGE + agree.TRACK_CYCLES + 1


def test_comparison_refuses_runs_with_different_skips(tmp_path):
    skipped = (1, 5, 9, 13, 17)
    track = settling(0.5, skipped)
    start, transistor, model, centre = comparison_runs(track, skipped, model_skipped=(1, 6, 9, 13, 17))
    with pytest.raises(agree.AgreeError, match="injected in cycles"):
        agree.compare({"vdd": VDD, "dir": tmp_path}, start, transistor, model, centre)


def test_comparison_refuses_a_run_that_ended_early(tmp_path):
    skipped = (1, 5, 9, 13, 17)
    start, transistor, model, centre = comparison_runs(settling(0.5, skipped), skipped)
    short = transistor["time"] < transistor["time"][-1] - 3e-9
    with pytest.raises(agree.AgreeError, match="reference edges"):
        agree.compare({"vdd": VDD, "dir": tmp_path}, start, {key: value[short] for key, value in transistor.items()},
                      model, centre)


# ANCHOR OF THE FINE CURVE

def free_raw(frequency, stop=1.5e-9, points=3000):
    """A free-running core's stage-0 pair at one frequency."""
    time = np.linspace(0, stop, points)
    return {"time": time, "v(xcore.ph0)": np.sin(2 * math.pi * frequency * time),
            "v(xcore.ph5)": -np.sin(2 * math.pi * frequency * time)}


def test_free_frequency_reads_a_known_ring_and_refuses_too_few_edges():
    assert core.free_frequency(free_raw(4.0123e9)) == pytest.approx(4.0123e9, rel=1e-5)
    with pytest.raises(core.spice.RunError):
        core.free_frequency(free_raw(1e9, stop=0.5e-9))


@pytest.mark.parametrize("low, high", [(4.0010e9, 3.9942e9), (3.9942e9, 4.0010e9)])
def test_anchored_moves_the_curve_onto_the_whole_core_between_the_two_codes(monkeypatch, tmp_path, low, high):
    fit = {"band": 0, "f0": 4.05e9, "kf": -7.2e6, "k2": 0.0, "code": 71.5}
    measured = {71: low, 72: high}
    monkeypatch.setattr(core, "free_deck", lambda setting, band, code, state: code)
    monkeypatch.setattr(core.spice, "run_all", lambda jobs, workers: [(None, free_raw(measured[text]), 10.0)
                                                                        for _, _, text in jobs])
    moved, ppm, cpu = core.anchored({"dir": tmp_path}, fit, {})
    expected = 0.5 * (low + high)
    assert core.frequency(moved, 71.5) == pytest.approx(expected, rel=1e-6)
    assert ppm == pytest.approx((expected / core.frequency(fit, 71.5) - 1) * 1e6, abs=2)
    assert moved["kf"] == fit["kf"] and cpu == 20.0
