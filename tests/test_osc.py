import numpy as np
import pytest

import osc


def ring(frequency, stop, step=1e-12, chirp=0.0, amplitude=0.4):
    """Differential pair of a ring node, optionally with a frequency that rises by chirp over the run."""
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * frequency * (time + chirp * time ** 2 / (2 * stop))
    common = amplitude / 2
    return time, common + common * np.sin(phase), common - common * np.sin(phase)


def table(period0=0.18e-9, band_step=6.0e-12, fine_step=0.33e-12, temp_gain=1.0):
    return {(band, fine): temp_gain / (period0 + band_step * band + fine_step * fine)
            for band in range(osc.BANDS) for fine in range(osc.FINE_STEPS + 1)}


# WINDOW FREQUENCY

def test_window_frequency_known_sine():
    time, vp, vn = ring(4.0e9, 3e-9)
    assert osc.window_frequency(time, vp, vn, 0.5e-9, 3e-9) == pytest.approx(4.0e9, rel=1e-5)


def test_window_frequency_ignores_crossings_outside_and_skipped():
    time, vp, vn = ring(3.0e9, 5e-9)
    early = osc.window_frequency(time, vp, vn, 0.0, 2e-9, skip=0)
    late = osc.window_frequency(time, vp, vn, 2.1e-9, 4.5e-9, skip=2)
    assert early == pytest.approx(3.0e9, rel=1e-5)
    assert late == pytest.approx(3.0e9, rel=1e-5)


def test_window_frequency_swapped_pair_same_frequency():
    time, vp, vn = ring(5.0e9, 2e-9)
    assert osc.window_frequency(time, vn, vp, 0.2e-9, 2e-9) == pytest.approx(5.0e9, rel=1e-5)


def test_window_frequency_rejects_unsettled():
    time, vp, vn = ring(4.0e9, 3e-9, chirp=0.02)
    with pytest.raises(osc.BenchError, match="not settled"):
        osc.window_frequency(time, vp, vn, 0.5e-9, 3e-9)


def test_window_frequency_rejects_too_few_crossings():
    time, vp, vn = ring(1.0e9, 3e-9)
    with pytest.raises(osc.BenchError, match="crossings"):
        osc.window_frequency(time, vp, vn, 0.5e-9, 3e-9)


def test_window_frequency_rejects_flat_pair():
    time = np.arange(0.0, 2e-9, 1e-12)
    with pytest.raises(osc.BenchError):
        osc.window_frequency(time, np.full(time.size, 0.2), np.full(time.size, 0.2), 0.0, 2e-9)


# BAND FIGURES

def test_band_figures_known_table():
    f = table()
    found = osc.band_figures(f)
    assert found["f_high_ghz"] == pytest.approx(1 / 0.18e-9 / 1e9)
    assert found["f_low_ghz"] == pytest.approx(1 / (0.18e-9 + 31 * 6e-12 + 127 * 0.33e-12) / 1e9)

    # Overlap is smallest at the slowest pair, step largest at the fastest pair
    overlap = (f[31, 0] - f[30, 127]) / f[30, 127] * 100
    step = (f[0, 64] - f[1, 64]) / f[1, 64] * 100
    fine_slow = (f[31, 0] - f[31, 127]) / f[31, 127] * 100
    fine_fast = (f[0, 0] - f[0, 127]) / f[0, 127] * 100
    assert found["overlap_min_pct"] == pytest.approx(overlap)
    assert found["band_step_max_pct"] == pytest.approx(step)
    assert found["fine_range_min_pct"] == pytest.approx(fine_slow)
    assert found["fine_lsb_fast_pct"] == pytest.approx(fine_fast / 127)
    assert found["fine_lsb_slow_pct"] == pytest.approx(fine_slow / 127)
    assert found["overlap_min_pct"] > 0 and found["fine_lsb_fast_pct"] > found["fine_lsb_slow_pct"]


@pytest.mark.parametrize("band", [3, 24])
def test_band_figures_finds_worst_overlap_wherever_it_is(band):
    f = table()
    f[band + 1, 0] = f[band, 127] * 1.005
    assert osc.band_figures(f)["overlap_min_pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("band", [2, 27])
def test_band_figures_finds_largest_step_wherever_it_is(band):
    f = table()
    f[band, 64] = f[band + 1, 64] * 1.09
    assert osc.band_figures(f)["band_step_max_pct"] == pytest.approx(9.0)


def test_band_figures_gap_is_negative_overlap():
    f = table()
    f[11, 0] = f[10, 127] * 0.98
    assert osc.band_figures(f)["overlap_min_pct"] == pytest.approx(-2.0)


def test_band_figures_missing_code_fails():
    f = table()
    del f[17, 64]
    with pytest.raises(osc.BenchError, match="no frequency"):
        osc.band_figures(f)
    del f[9, 127]
    with pytest.raises(osc.BenchError, match="no frequency"):
        osc.band_figures(f, osc.EDGE_CODES)


def test_band_figures_fine_ends_alone():
    f = {key: value for key, value in table().items() if key[1] in osc.EDGE_CODES}
    found = osc.band_figures(f, osc.EDGE_CODES)
    assert "band_step_max_pct" not in found
    assert found == {key: value for key, value in osc.band_figures(table()).items() if key != "band_step_max_pct"}


# DRIFT

def test_drift_sign_and_size():
    cold = table()
    hot = table(temp_gain=1.02)
    drift = osc.drift_pct(cold, hot)
    assert len(drift) == len(osc.DRIFT_BANDS) and osc.DRIFT_BANDS[-1] == 31
    assert drift == pytest.approx([2.0] * len(osc.DRIFT_BANDS))
    assert osc.drift_pct(hot, cold)[0] == pytest.approx(-100 * 0.02 / 1.02)


def test_drift_per_band_order():
    cold = table()
    hot = dict(cold)
    hot[0, 64] *= 0.99
    hot[31, 64] *= 1.03
    drift = osc.drift_pct(cold, hot)
    assert drift[0] == pytest.approx(-1.0) and drift[-1] == pytest.approx(3.0)


def test_drift_missing_band_fails():
    cold = table()
    hot = table()
    del hot[4, osc.DRIFT_FINE]
    with pytest.raises(osc.BenchError, match="drift"):
        osc.drift_pct(cold, hot)


# PRESCALER

def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, 0.7, 0.0)


@pytest.mark.parametrize("ratio, expected", [(8, True), (7, False), (16, False), (4, False)])
def test_divides_by(ratio, expected):
    time = np.arange(0.0, 80e-9, 5e-12)
    clk = square(time, 1e-9)
    div = square(time, ratio * 1e-9, delay=0.3e-9)
    assert osc.divides_by(time, clk, div, 0.35) is expected


def test_divides_by_short_run_fails():
    time = np.arange(0.0, 20e-9, 5e-12)
    assert osc.divides_by(time, square(time, 1e-9), square(time, 8e-9), 0.35) is False


def test_divides_by_stuck_output_fails():
    time = np.arange(0.0, 80e-9, 5e-12)
    assert osc.divides_by(time, square(time, 1e-9), np.zeros(time.size), 0.35) is False


def test_highest_passing():
    assert osc.highest_passing(np.array([1.0, 1.2, 1.4, 1.6]), [True, True, False, True]) == 1.2
    assert osc.highest_passing(np.array([1.4, 1.0, 1.2]), [False, True, True]) == 1.2
    assert osc.highest_passing(np.array([1.0, 1.2]), [False, True]) == 0.0
    assert osc.highest_passing(np.array([1.0, 1.2]), [True, True]) == 1.2


def test_prescaler_grid():
    best, fine = osc.prescaler_grid([True, True, False, False, True, False, False], (1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.4))
    assert best == 1.2 and list(fine) == [1.25, 1.3, 1.35]
    best, fine = osc.prescaler_grid([False, True], (1.0, 1.2))
    assert best == 0.0 and fine.size == 0
    best, fine = osc.prescaler_grid([True, True], (1.0, 1.2))
    assert best == 1.2 and fine.size == 0


# SCHEDULE

def test_estimate_reproduces_linear_period():
    f = table()
    guess = osc.estimate({key: f[key] for key in ((0, 0), (0, 127), (31, 127))})
    for key in ((0, 0), (12, 64), (31, 0), (31, 127)):
        assert guess(*key) == pytest.approx(f[key], rel=1e-9)


def test_code_sources_step_at_changes():
    text = osc.code_sources([(0, 0), (1, 127), (1, 64)], [0.0, 2e-9, 4e-9])
    lines = dict(line.split(" ", 1) for line in text.split("\n"))
    bits = [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(7)]
    assert set(lines) == {f"{kind}{bit}" for bit in bits for kind in ("V", "R", "Cw_")}
    assert lines["Vband0"] == "band0_drive 0 pwl(0.00000e+00 0 2.00000e-09 0 2.02000e-09 {vdd})"
    assert lines["Vband1"] == "band1_drive 0 pwl(0.00000e+00 0)"
    assert lines["Vfine6"] == "fine6_drive 0 pwl(0.00000e+00 0 2.00000e-09 0 2.02000e-09 {vdd})"
    assert lines["Vfine0"].endswith("4.00000e-09 {vdd} 4.02000e-09 0)")
    assert lines["Rfine0"] == "fine0_drive fine0 {1k*res_scale}"


def test_schedule_holds_each_code_for_its_segment():
    f = table()
    frequency = lambda band, fine: f[band, fine]  # noqa: E731
    codes = [(0, 0), (31, 127), (12, 64)]
    changes, stop = osc.schedule(codes, frequency)
    lengths = [osc.segment(code, frequency) for code in codes]
    assert changes[0] == 0.0
    assert changes[1] == pytest.approx(osc.SETTLED_START + lengths[0])
    assert changes[2] - changes[1] == pytest.approx(lengths[1])
    assert stop - changes[2] == pytest.approx(lengths[2])
    assert lengths[1] == pytest.approx(osc.SEGMENT_PERIODS / f[31, 127]) and lengths[1] > 2 * lengths[0]


def test_running_start_sets_two_stages_apart():
    line = osc.running_start(0.4432)
    assert line.startswith(".ic ")
    levels = dict(item.split("=") for item in line.split()[1:])
    assert levels == {"v(vring)": "0.4432", "v(ph0)": "0", "v(ph5)": "0.4432", "v(ph6)": "0.4432", "v(ph1)": "0"}


def test_chains_cover_every_code_once():
    f = table()
    plans = osc.chains(-40.0, lambda band, fine: f[band, fine])
    chains = [chain for plan in plans for chain in plan]
    own = [code for temp, codes in chains if temp == -40.0 for code in codes]
    other = [code for temp, codes in chains if temp == 125.0 for code in codes]
    assert sorted(own) == sorted((band, fine) for band in range(32) for fine in osc.FINE_CODES)
    assert other == [(band, osc.DRIFT_FINE) for band in osc.DRIFT_BANDS]
    assert len(plans) == osc.CHAINS and plans[-1][-1][0] == 125.0


def test_chains_without_full_hold_the_fine_ends_alone():
    f = table()
    plans = osc.chains(125.0, lambda band, fine: f[band, fine], full=False)
    chains = [chain for plan in plans for chain in plan]
    assert {temp for temp, _ in chains} == {125.0}
    codes = [code for _, codes in chains for code in codes]
    assert sorted(codes) == sorted((band, fine) for band in range(32) for fine in (0, 127))
    assert len(plans) == osc.CHAINS


def test_arguments():
    assert osc.arguments([]).full is False
    assert osc.arguments(["--full"]).full is True
    with pytest.raises(SystemExit):
        osc.arguments(["--fll"])


def test_chains_share_the_cost():
    f = table()
    frequency = lambda band, fine: f[band, fine]  # noqa: E731

    def cost(plan):
        return sum(osc.segment(code, frequency) / osc.step_for(frequency(*code)) for _, codes in plan for code in codes)
    costs = [cost(plan) for plan in osc.chains(125.0, frequency)]
    assert max(costs) < 1.1 * min(costs)


def test_chains_run_fastest_first():
    f = table()
    f[31, 0], f[2, 127] = f[2, 127], f[31, 0]
    frequency = lambda band, fine: f[band, fine]  # noqa: E731
    own = [code for plan in osc.chains(-40.0, frequency) for temp, codes in plan if temp == -40.0 for code in codes]
    speeds = [frequency(*code) for code in own]
    assert speeds == sorted(speeds, reverse=True)
    assert own.index((31, 0)) < own.index((2, 127))


def test_chains_off_end_temperature_runs_both_ends():
    f = table()
    temps = [temp for plan in osc.chains(25.0, lambda band, fine: f[band, fine]) for temp, _ in plan]
    assert temps.count(-40.0) == 1 and temps.count(125.0) == 1 and temps.count(25.0) >= 3


# PHASE BUFFERS

def phases(frequency=4e9, stop=2.5e-9, rise=None, fall=None, step=0.25e-12, edge=8e-12, vdd=0.7):
    """Ten ring nodes 36 deg apart at the ring's swing, and buffered phases that rise rise[k] after
    the crossing of node k over node k + 5 and fall fall[k] after the opposite crossing."""
    period = 1 / frequency
    time = np.arange(0.0, stop, step)
    rise = rise or [20e-12] * 10
    fall = fall or [20e-12] * 10
    ring = [0.215 + 0.215 * np.sin(2 * np.pi * (frequency * time - k / 10)) for k in range(10)]
    buffered = []
    for k in range(10):
        points, levels = [0.0], [0.0]
        for n in range(-1, int(stop / period) + 2):
            up = (k / 10 + n) * period + rise[k]
            down = (k / 10 + 0.5 + n) * period + fall[k]
            points += [up - edge / 2, up + edge / 2, down - edge / 2, down + edge / 2]
            levels += [0.0, vdd, vdd, 0.0]
        order = np.argsort(points)
        buffered.append(np.interp(time, np.array(points)[order], np.array(levels)[order]))
    return time, ring, buffered, period


def test_buffer_skew_matched_buffers():
    time, ring, buffered, period = phases()
    skew, delay = osc.buffer_skew(time, ring, buffered, 0.7, 0.5e-9, 2.4e-9, period)
    assert skew == pytest.approx(0.0, abs=0.05e-12)
    assert delay == pytest.approx(20e-12, abs=0.05e-12)
    low, high = osc.buffer_duty(time, buffered, 0.7, 0.5e-9, 2.4e-9)
    assert low == pytest.approx(50.0, abs=0.02) and high == pytest.approx(50.0, abs=0.02)


def test_buffer_skew_sign_follows_the_late_phase():
    # Phase 2 rising late leads its pair, phase 7 rising late trails it
    rise = [20e-12] * 10
    rise[2] = 23e-12
    time, ring, buffered, period = phases(rise=rise)
    assert osc.buffer_skew(time, ring, buffered, 0.7, 0.5e-9, 2.4e-9, period)[0] == pytest.approx(3e-12, abs=0.05e-12)
    rise = [20e-12] * 10
    rise[7] = 23e-12
    time, ring, buffered, period = phases(rise=rise)
    assert osc.buffer_skew(time, ring, buffered, 0.7, 0.5e-9, 2.4e-9, period)[0] == pytest.approx(-3e-12, abs=0.05e-12)


@pytest.mark.parametrize("first, second, expected", [(3e-12, -2e-12, 3e-12), (2e-12, -3e-12, -3e-12)])
def test_buffer_skew_takes_the_largest_of_either_sign(first, second, expected):
    fall = [20e-12] * 10
    fall[6] = 20e-12 - first  # pair 1 at the rising crossing of node 1
    fall[9] = 20e-12 - second  # pair 4
    time, ring, buffered, period = phases(fall=fall)
    skew, _ = osc.buffer_skew(time, ring, buffered, 0.7, 0.5e-9, 2.4e-9, period)
    assert skew == pytest.approx(expected, abs=0.05e-12)


@pytest.mark.parametrize("wide, narrow", [(3, 8), (8, 3)])
def test_buffer_duty_extremes(wide, narrow):
    fall = [20e-12] * 10
    fall[wide] = 25e-12
    fall[narrow] = 16e-12
    time, ring, buffered, period = phases(fall=fall)
    low, high = osc.buffer_duty(time, buffered, 0.7, 0.5e-9, 2.4e-9)
    assert high == pytest.approx(50 + 5e-12 / period * 100, abs=0.02)
    assert low == pytest.approx(50 - 4e-12 / period * 100, abs=0.02)


def test_buffer_skew_stuck_phase_fails():
    time, ring, buffered, period = phases()
    buffered[4] = np.zeros(time.size)
    with pytest.raises(osc.BenchError, match="buffered phases 4 and 9"):
        osc.buffer_skew(time, ring, buffered, 0.7, 0.5e-9, 2.4e-9, period)
    with pytest.raises(osc.BenchError, match="buffered phase 4"):
        osc.buffer_duty(time, buffered, 0.7, 0.5e-9, 2.4e-9)


def test_buffer_skew_half_swing_phase_fails():
    time, ring, buffered, period = phases()
    buffered[5] = 0.5 * buffered[5]
    with pytest.raises(osc.BenchError):
        osc.buffer_skew(time, ring, buffered, 0.7, 0.5e-9, 2.4e-9, period)


def test_buffer_skew_window_without_crossings_fails():
    time, ring, buffered, period = phases()
    with pytest.raises(osc.BenchError, match="no rise crossing"):
        osc.buffer_skew(time, ring, buffered, 0.7, 2.45e-9, 2.5e-9, period)


def test_nearest_codes():
    f = table()
    codes = osc.nearest_codes(lambda band, fine: f[band, fine], (f[5, 30], f[20, 100]))
    assert codes == [(5, 30), (20, 100)]
