import re
from pathlib import Path

import numpy as np
import pytest

import inject

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 250e-12


def ramp_edges(start, count, period=PERIOD):
    return start + period * np.arange(count)


# TUNING

def test_band_for_lands_on_the_target():
    # period = 100 ps + 5 ps a code, so 4 GHz (250 ps) is code 30 and 5 GHz (200 ps) is code 20
    table = {band: 1.0 / (100e-12 + 5e-12 * band) for band in (4, 12)}
    assert inject.band_for(table, 4e9) == 30
    assert inject.band_for(table, 5e9) == 20
    assert inject.band_for(dict(reversed(list(table.items()))), 5e9) == 20


def test_band_for_clips_and_refuses():
    table = {band: 1.0 / (100e-12 + 5e-12 * band) for band in (4, 12)}
    assert inject.band_for(table, 2e9) == 31
    with pytest.raises(inject.BenchError):
        inject.band_for({4: 4e9}, 4e9)
    with pytest.raises(inject.BenchError):
        inject.band_for({4: 4e9, 12: 5e9}, 4e9)
    with pytest.raises(inject.BenchError):
        inject.band_for({4: 4e9, 12: np.nan}, 4e9)


def test_fine_for_on_a_straight_line_of_period():
    # 250 ps at fine 64 and 230 ps at fine 0: 238.1 ps (4.2 GHz) sits at code 25.9
    assert inject.fine_for(4e9, 1 / 230e-12, 0, 4.2e9) == 26
    assert inject.fine_for(4e9, 1 / 270e-12, 127, 1 / 256e-12) == 83


def test_fine_for_refuses_out_of_reach_or_a_wrong_slope():
    with pytest.raises(inject.BenchError):
        inject.fine_for(4e9, 1 / 230e-12, 0, 4.5e9)
    with pytest.raises(inject.BenchError):
        inject.fine_for(4e9, 1 / 270e-12, 0, 4.2e9)


def test_settled_frequency():
    edges = ramp_edges(0.0, 20)
    assert inject.settled_frequency(edges, 0.0, 5e-9) == pytest.approx(4e9)
    stretched = np.cumsum(np.linspace(PERIOD, 1.01 * PERIOD, 20))
    with pytest.raises(inject.BenchError):
        inject.settled_frequency(stretched, 0.0, 6e-9)
    with pytest.raises(inject.BenchError):
        inject.settled_frequency(edges[:3], 0.0, 5e-9)


def test_settled_frequency_of_a_slow_band():
    # 2.1 GHz: four edges in a 2 ns window
    slow = ramp_edges(2.6e-9, 4, 1 / 2.1e9)
    assert inject.settled_frequency(slow, 2.5e-9, 4.5e-9) == pytest.approx(2.1e9)


def test_settled_frequency_refuses_a_ring_that_starts_late():
    # regular edges, but only from the second half of the window on
    late = ramp_edges(3.3e-9, 6, 0.2e-9)
    with pytest.raises(inject.BenchError):
        inject.settled_frequency(late, 2.5e-9, 4.5e-9)
    early_stop = ramp_edges(2.55e-9, 6, 0.2e-9)
    with pytest.raises(inject.BenchError):
        inject.settled_frequency(early_stop, 2.5e-9, 4.5e-9)


# PHASE SHIFT

def test_edge_shift_sign_and_size():
    base = ramp_edges(0.1e-9, 12)
    later = base + np.where(base > 0.5e-9, 7e-12, 0.0)
    assert inject.edge_shift(base, later, 1e-9, 3.2e-9, PERIOD) == pytest.approx(7e-12)
    assert inject.edge_shift(base, base - 3e-12, 1e-9, 3.2e-9, PERIOD) == pytest.approx(-3e-12)


def test_edge_shift_ignores_edges_past_the_run():
    base = ramp_edges(0.1e-9, 12)
    shifted = base[base < 2.0e-9] + 5e-12
    assert inject.edge_shift(base, shifted, 1e-9, 2.0e-9, PERIOD) == pytest.approx(5e-12)


def test_shift_stop_leaves_three_edges_for_a_slow_ring():
    # 3.5 GHz at ss and -40 C: a pulse 0.15 period after a crossing at 0.76 ns
    period = 1 / 3.5e9
    crossing = 0.76e-9
    stop = inject.shift_stop(crossing, period)
    assert stop == pytest.approx(crossing + inject.AFTER + 3.9 * period)
    base = crossing + period * np.arange(-2, 12)
    start = crossing + 0.15 * period + inject.AFTER
    assert inject.edge_shift(base, base + 2e-12, start, stop, period) == pytest.approx(2e-12)
    assert inject.shift_stop(0.5e-9, 1 / 4.5e9) == inject.INJECT_STOP


def test_shift_stop_refuses_a_broken_period():
    with pytest.raises(inject.BenchError):
        inject.shift_stop(0.5e-9, 0.0)
    with pytest.raises(inject.BenchError):
        inject.shift_stop(np.nan, 250e-12)


def test_edge_shift_refuses_bad_edges():
    base = ramp_edges(0.1e-9, 12)
    with pytest.raises(inject.BenchError):
        inject.edge_shift(base, np.delete(base, 6), 1e-9, 3.2e-9, PERIOD)
    drifting = base + np.linspace(0, 5e-12, base.size)
    with pytest.raises(inject.BenchError):
        inject.edge_shift(base, drifting, 1e-9, 3.2e-9, PERIOD)
    with pytest.raises(inject.BenchError):
        inject.edge_shift(base, base, 2.6e-9, 3.2e-9, PERIOD)


def test_zero_crossing_both_orders():
    points = [-10e-12, 0.0, 10e-12]
    values = [6e-12, 2e-12, -2e-12]
    assert inject.zero_crossing(points, values) == pytest.approx(5e-12)
    assert inject.zero_crossing(points[::-1], values[::-1]) == pytest.approx(5e-12)


def test_zero_crossing_takes_the_pair_about_the_change():
    # ff, 125 C, N = 14: the two points nearest a first estimate of 1.8 ps both shift the ring later
    points = [-26.79e-12, -11.84e-12, 0.18e-12, 0.51e-12, 3.48e-12, 12.08e-12, 30.44e-12]
    shifts = [11.32e-12, 8.84e-12, 1.08e-12, 0.86e-12, -1.21e-12, -6.73e-12, -10.06e-12]
    expected = 0.51e-12 + 0.86e-12 * (3.48e-12 - 0.51e-12) / (0.86e-12 + 1.21e-12)
    assert inject.zero_crossing(points, shifts) == pytest.approx(expected)
    assert inject.zero_crossing(points[::-1], shifts[::-1]) == pytest.approx(expected)


def test_zero_crossing_refuses():
    with pytest.raises(inject.BenchError):
        inject.zero_crossing([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(inject.BenchError):
        inject.zero_crossing([0.0, 1.0, 2.0], [1.0, -1.0, 1.0])


def test_betas_sign_and_side():
    # Neutral at 4 ps: 25 ps early is corrected by 18 ps, 25 ps late by 10 ps
    points = [-21e-12, 4e-12, 29e-12]
    shifts = [18e-12, 0.0, -10e-12]
    early, late = inject.betas(points, shifts, 4e-12, 25e-12)
    assert early == pytest.approx(0.72)
    assert late == pytest.approx(0.40)
    late2, early2 = inject.betas(points[::-1], shifts[::-1], 4e-12, 25e-12)[::-1]
    assert (early2, late2) == pytest.approx((0.72, 0.40))


def test_betas_needs_both_errors():
    with pytest.raises(inject.BenchError):
        inject.betas([-21e-12, 4e-12], [18e-12, 0.0], 4e-12, 25e-12)


# DETECTOR

def test_decision_bracket():
    points = [5e-12, -10e-12, 1e-12, 10e-12]
    decisions = [0, 1, 1, 0]
    assert inject.decision_bracket(points, decisions) == pytest.approx((1e-12, 5e-12))


@pytest.mark.parametrize("decisions", [[0, 0, 1, 1], [1, 0, 1, 0], [1, 1, 1, 1], [1, 2, 0, 0]])
def test_decision_bracket_refuses(decisions):
    with pytest.raises(inject.BenchError):
        inject.decision_bracket([0.0, 1.0, 2.0, 3.0], decisions)


def test_ramp_offset_and_hysteresis():
    # Ramp from -6 to +6 mV and back over 12 clocks each way, 4 ns apart; threshold +1.2 mV up, +0.2 mV down
    clock = 1e-9 + 4e-9 * np.arange(24)
    ramp = inject.ramp_function(None)
    time = np.linspace(0, 100e-9, 100001)
    level = np.array([ramp(t) for t in clock])
    up = clock[np.flatnonzero(level > 1.2e-3)[0]]
    down = clock[np.flatnonzero((level < 0.2e-3) & (clock > up))[0]]
    q = np.where((time > up + 50e-12) & (time < down + 50e-12), 0.7, 0.0)
    offset, hysteresis = inject.ramp_offset(time, q, clock, ramp)
    assert offset == pytest.approx(0.5 * (ramp(up) + ramp(down)))
    assert 0.0 < hysteresis < 3e-3
    assert 0.2e-3 < offset < 1.7e-3


def test_ramp_offset_refuses_extra_flips():
    clock = 1e-9 + 4e-9 * np.arange(24)
    time = np.linspace(0, 100e-9, 10001)
    q = np.where(np.sin(time * 3e8) > 0, 0.7, 0.0)
    with pytest.raises(inject.BenchError):
        inject.ramp_offset(time, q, clock, inject.ramp_function(None))


def test_input_slope():
    time = np.linspace(0, 100e-12, 1001)
    vp = 0.35 + 20e-3 * (time - 40e-12) / 1e-12
    vn = 0.35 - 10e-3 * (time - 40e-12) / 1e-12
    assert inject.input_slope(time, vp, vn, 40e-12) == pytest.approx(30e-3 / 1e-12)


# PULSES AND CURRENTS

def test_pulse_edges():
    time = np.linspace(0, 1e-9, 10001)
    value = np.interp(time, [0, 100e-12, 110e-12, 130e-12, 140e-12], [0, 0, 0.7, 0.7, 0])
    rise, fall = inject.pulse(time, value, 0.35)
    assert rise == pytest.approx(105e-12, abs=1e-15)
    assert fall - rise == pytest.approx(30e-12, abs=1e-15)
    with pytest.raises(inject.BenchError):
        inject.pulse(time, value, 0.35, after=200e-12)
    with pytest.raises(inject.BenchError):
        inject.pulse(time, np.where(time > 0.5e-9, 0.7, 0.0), 0.35)


def test_mean_current_sign():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time > 1e-9) & (time < 2e-9), -40e-6, -10e-6)
    assert inject.mean_current(time, current, 0.0, 4e-9) == pytest.approx(17.5e-6, rel=1e-3)
    with pytest.raises(inject.BenchError):
        inject.mean_current(time, current, 2e-9, 1e-9)


def test_start_time():
    time = np.linspace(0, 20e-9, 2001)
    value = 0.37 * (1 - np.exp(-time / 1e-9))
    assert inject.start_time(time, value) == pytest.approx(-1e-9 * np.log(0.02), abs=2e-11)
    with pytest.raises(inject.BenchError):
        inject.start_time(time, 0.01 * value)
    with pytest.raises(inject.BenchError):
        inject.start_time(time, 0.37 * time / 20e-9)


def test_snapshot_lines():
    time = np.array([0.0, 1e-9])
    data = {"time": time, "i(vdd)": time}
    data.update({f"v(n{i})": np.array([0.0, 0.7]) for i in range(120)})
    data["v(n.x1.m#di)"] = np.array([0.0, 1.0])
    lines = inject.snapshot(data, 0.5e-9).split("\n")
    assert len(lines) == 120
    assert lines[0] == ".ic v(n0)=0.35"
    with pytest.raises(inject.BenchError):
        inject.snapshot({"time": time, "v(a)": time}, 0.5e-9)


# LOCK RANGE AND BALANCE

def test_lock_range_pct_known_answer():
    # 0.5 of the error removed at 4.5 GHz: 0.5 * 250 MHz / 2 pi = 19.9 MHz, 0.442 %
    assert inject.lock_range_pct(0.5, 4.5e9) == pytest.approx(100 * 0.5 * 250e6 / (2 * np.pi) / 4.5e9)
    assert inject.lock_range_pct(0.5, 4.5e9) == pytest.approx(0.4421, abs=1e-4)
    assert inject.lock_range_pct(0.25, 3.5e9) < inject.lock_range_pct(0.25, 3.0e9)


@pytest.mark.parametrize("beta", [0.0, -0.3, 2.5, np.nan])
def test_lock_range_pct_refuses_a_broken_beta(beta):
    with pytest.raises(inject.BenchError):
        inject.lock_range_pct(beta, 4.5e9)


@pytest.mark.parametrize("values, expected", [([1.5, -2.5], -2.5), ([-1.5, 2.5], 2.5), ([2.5, -1.5], 2.5)])
def test_largest_keeps_the_sign(values, expected):
    assert inject.largest(values) == expected


def test_largest_refuses_nothing_or_nan():
    with pytest.raises(inject.BenchError):
        inject.largest([])
    with pytest.raises(inject.BenchError):
        inject.largest([1.0, np.nan])


# TRIM SEARCH

def counted(decides):
    calls = []

    def wrapped(code):
        calls.append(code)
        return decides(code)
    return wrapped, calls


@pytest.mark.parametrize("guess", [0, 37, 38, 64, 127, 200, -5])
def test_trim_bracket_finds_the_neighbours(guess):
    # the balance crosses zero between codes 37 and 38
    decides, calls = counted(lambda code: int(code > 37.4))
    assert inject.trim_bracket(decides, guess) == (37, 38)
    assert len(calls) == len(set(calls)) <= 16


def test_trim_bracket_at_the_ends_of_the_range():
    assert inject.trim_bracket(lambda code: int(code >= 1), 32) == (0, 1)
    top = inject.TRIM_TOP
    assert inject.trim_bracket(lambda code: int(code >= top), 32) == (top - 1, top)


@pytest.mark.parametrize("decides", [lambda code: 1, lambda code: 0])
def test_trim_bracket_refuses_a_balance_beyond_the_range(decides):
    with pytest.raises(inject.BenchError):
        inject.trim_bracket(decides, 64)


def test_trim_bracket_refuses_a_falling_detector():
    # decisions that fall with the code, as with the trim's sign swapped
    with pytest.raises(inject.BenchError):
        inject.trim_bracket(lambda code: int(code < 37.4), 64)


def decide_at(flip):
    return lambda points: [int(point < flip) for point in points]


@pytest.mark.parametrize("flip, side", [(-1.37e-12, -1), (-5.2e-12, -1), (0.61e-12, 1), (7.9e-12, 1)])
def test_flip_point_both_sides(flip, side):
    found = inject.flip_point(decide_at(flip), 0.0, side)
    resolution = inject.FLIP_SPAN * np.ceil(abs(flip) / inject.FLIP_SPAN) / 3 ** inject.TRIMMED_TRISECTIONS
    assert found == pytest.approx(flip, abs=resolution / 2 + 1e-15)


def test_flip_point_about_a_neutral_point_off_zero():
    assert inject.flip_point(decide_at(21.3e-12), 20e-12, 1) == pytest.approx(21.3e-12, abs=0.2e-12)


def test_flip_point_refuses_no_flip_within_reach():
    with pytest.raises(inject.BenchError):
        inject.flip_point(decide_at(40e-12), 0.0, 1)
    with pytest.raises(inject.BenchError):
        inject.flip_point(decide_at(-40e-12), 0.0, -1)


def test_flip_point_refuses_decisions_that_rise_again():
    def noisy(points):
        return [0 if 0.9e-12 < point < 1.1e-12 else int(point < 2.5e-12) for point in points]
    with pytest.raises(inject.BenchError):
        inject.flip_point(noisy, 0.0, 1)


# NULLING CODE AND SPARE CODES

def test_null_code_on_the_line_between_codes():
    # -0.3 ps at code 20 and +0.6 ps at code 21: zero a third of the way
    assert inject.null_code(20, 21, -0.3e-12, 0.6e-12) == pytest.approx(20 + 1 / 3)
    assert inject.null_code(20, 21, -0.6e-12, 0.3e-12) == pytest.approx(20 + 2 / 3)
    assert inject.null_code(0, 1, 0.0, 0.7e-12) == 0.0


@pytest.mark.parametrize("below, above, low, high", [
    (20, 21, 0.6e-12, -0.3e-12),      # balance falls with the code
    (20, 21, 0.2e-12, 0.6e-12),       # no zero between the codes
    (20, 22, -0.3e-12, 0.6e-12),      # not adjacent
    (21, 20, -0.3e-12, 0.6e-12),      # codes swapped
    (20, 21, np.nan, 0.6e-12),
])
def test_null_code_refuses(below, above, low, high):
    with pytest.raises(inject.BenchError):
        inject.null_code(below, above, low, high)


@pytest.mark.parametrize("nulls, expected", [([12.4, 40.0], 12.4), ([40.0, 12.4], 12.4), ([50.5, 30.0], 12.5),
                                             ([30.0, 50.5], 12.5), ([31.5], 31.5), ([0.0, 63.0], 0.0)])
def test_spare_codes_takes_the_nearer_end_and_the_least(nulls, expected):
    assert inject.spare_codes(nulls) == pytest.approx(expected)


@pytest.mark.parametrize("nulls", [[], [12.0, np.nan], [-0.5, 30.0], [30.0, 63.5]])
def test_spare_codes_refuses_missing_or_garbled(nulls):
    with pytest.raises(inject.BenchError):
        inject.spare_codes(nulls)


# FLIP SEARCH

def flip_shots(flip, start, neutral=0.0, period=PERIOD, shots=1):
    """Results of a detector that calls every crossing before `flip` early, widened from `start`."""
    results = [{"point": point, "decision": int(point < flip)} for point in start]
    placed = []

    def place(points, quick=False):
        assert quick
        placed.append(list(points))
        results.extend({"point": point, "decision": int(point < flip)} for point in points)

    inject.widen_to_flip(results, neutral, period, place, shots)
    return results, placed


def test_widen_to_flip_walks_out_to_a_late_flip():
    # all early at 0 and 5 ps: three 12 ps steps reach 41 ps, past a flip at 30 ps
    results, placed = flip_shots(30e-12, [0.0, 5e-12])
    assert [round(p[0] * 1e12) for p in placed] == [17, 29, 41]
    assert {r["decision"] for r in results} == {0, 1}


def test_widen_to_flip_walks_the_other_way_for_an_early_flip():
    results, placed = flip_shots(-20e-12, [0.0, 5e-12])
    assert [round(p[0] * 1e12) for p in placed] == [-12, -24]


def test_widen_to_flip_places_pairs_and_stops_at_once_when_bracketed():
    _, placed = flip_shots(30e-12, [0.0], shots=2)
    assert [[round(x * 1e12) for x in p] for p in placed] == [[12, 24], [36, 48]]
    _, placed = flip_shots(3e-12, [0.0, 5e-12])
    assert placed == []


def test_widen_to_flip_refuses_a_detector_that_never_flips():
    with pytest.raises(inject.BenchError):
        flip_shots(1.0, [0.0])


# DECK

SETTING = {"header": "header.sp", "netlist": "cells.sp", "vdd": 0.7}


def deck_instances(text):
    return [line.split() for line in text.splitlines() if line[:1] in "Xx"]


def test_core_deck_loads_every_buffer_as_the_core():
    text = inject.core(SETTING, "probe", 8, 1e-9, ".ic v(ph0)=0.35")
    found = deck_instances(text)
    for k in range(10):
        cells = [words[-1] for words in found if f"bph{k}" in words[1:-1]]
        detectors = [cell for cell in cells if cell in ("bbpd", "bbpd_input")]
        assert len(detectors) == 1, k
        assert cells.count("prescaler_input") == 1 and cells.count("out_gate_input") == 1, k
    assert ["Xdetect_main", "bph0", "bph5", "strobe", "q_main", "vdd_main", "0", "bbpd"] in found
    assert ["Xdetect_pol", "bph7", "bph2", "strobe", "q_pol", "vdd_pol", "0", "bbpd"] in found
    for name in ("bbpd_input", "prescaler_input", "out_gate_input"):
        assert f".subckt {name} " not in text
    assert "gate_load" not in text and "tap_load" not in text


def test_the_dummy_cells_come_with_the_blocks_they_copy():
    config = (ROOT / "signoff" / "beaclk.toml").read_text()
    for name, block in (("bbpd_input", "bbpd"), ("prescaler_input", "prescaler"), ("out_gate_input", "out_gate")):
        assert f'name = "{name}"\nschematic = "netlists/{block}.sp"' in config
        assert len(re.findall(rf"(?m)^\.subckt {name} in vdd vss$", (ROOT / "netlists" / f"{block}.sp").read_text())) == 1
