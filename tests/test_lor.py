import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import core
import lor
import measure

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
PERIOD = 250e-12
EDGE = 10e-12
STEP = 1e-12


def wave_from(edges, start_high=False, stop=None):
    """A 0 to VDD wave with linear edges that toggles at each listed time."""
    stop = stop or edges[-1] + 2 * PERIOD
    time = np.arange(0, stop, STEP)
    level = np.full(time.size, VDD if start_high else 0.0)
    for k, edge in enumerate(edges):
        rising = (k % 2 == 0) != start_high
        ramp = np.clip((time - edge) / EDGE + 0.5, 0, 1)
        level = level + (ramp if rising else -ramp) * VDD
    return time, level


def clock_edges(count, period=PERIOD, start=100e-12):
    return [start + k * period / 2 for k in range(2 * count)]


# SHORTEST PULSE

def test_shortest_pulse_finds_a_narrow_high_pulse():
    edges = clock_edges(8)
    edges[7] = edges[6] + 0.3 * PERIOD
    time, narrow = wave_from(edges)
    _, regular = wave_from(clock_edges(8), stop=time[-1] + STEP)
    figure = lor.shortest_pulse_pct(time, {"q0": regular[:time.size], "q1": narrow}, VDD, 0, time[-1], PERIOD)
    assert figure == pytest.approx(30, abs=0.5)


def test_shortest_pulse_finds_a_narrow_low_pulse():
    edges = clock_edges(8)
    edges[8] = edges[7] + 0.2 * PERIOD
    time, wave = wave_from(edges)
    assert lor.shortest_pulse_pct(time, {"q0": wave}, VDD, 0, time[-1], PERIOD) == pytest.approx(20, abs=0.5)


def test_shortest_pulse_of_a_clean_clock_is_half_a_period():
    time, wave = wave_from(clock_edges(8))
    assert lor.shortest_pulse_pct(time, {"q0": wave}, VDD, 0, time[-1], PERIOD) == pytest.approx(50, abs=0.5)


def test_shortest_pulse_leaves_out_a_runt_before_the_window():
    edges = clock_edges(8)
    edges[1] = edges[0] + 0.1 * PERIOD
    time, wave = wave_from(edges)
    start = edges[3] + 0.25 * PERIOD
    assert lor.shortest_pulse_pct(time, {"q0": wave}, VDD, start, time[-1], PERIOD) == pytest.approx(50, abs=0.5)


def test_shortest_pulse_fails_on_an_output_that_never_moves():
    time, wave = wave_from(clock_edges(8))
    with pytest.raises(ValueError, match="q1"):
        lor.shortest_pulse_pct(time, {"q0": wave, "q1": np.zeros(time.size)}, VDD, 0, time[-1], PERIOD)


def test_shortest_pulse_fails_on_a_garbled_wave():
    time, wave = wave_from(clock_edges(8))
    wave[500] = np.nan
    with pytest.raises(ValueError):
        lor.shortest_pulse_pct(time, {"q0": wave}, VDD, 0, time[-1], PERIOD)


# WORST OF BOTH PARTS

def test_worst_pulse_takes_the_smaller_in_either_order():
    assert lor.worst_pulse({"stop": 45.0, "sweep": 61.0}) == 45.0
    assert lor.worst_pulse({"stop": 61.0, "sweep": 45.0}) == 45.0


def test_worst_pulse_fails_without_figures():
    with pytest.raises(ValueError):
        lor.worst_pulse({})


# FLAG LATENCY

REF_PERIOD = 4e-9


def stopped_reference():
    """Rising edges of a reference that misses eight edges after its fourth."""
    return [1e-9 + k * REF_PERIOD for k in range(4)] + [1e-9 + k * REF_PERIOD + 125e-12 for k in range(12, 15)]


def test_reference_gap_spans_the_missing_edges():
    refs = stopped_reference()
    assert lor.reference_gap(refs) == pytest.approx((refs[3], refs[4]))


def test_reference_gap_fails_on_a_steady_reference():
    with pytest.raises(ValueError, match="no gap"):
        lor.reference_gap([1e-9 + k * REF_PERIOD for k in range(8)])


def test_flag_cycles_count_from_the_last_edge():
    refs = stopped_reference()
    gap = lor.reference_gap(refs)
    flag = gap[0] + 5.25 * REF_PERIOD
    time, wave = wave_from([flag], stop=60e-9)
    assert lor.cycles_to(time, wave, VDD, gap, REF_PERIOD) == pytest.approx(5.25, abs=0.01)


def test_block_cycles_read_a_falling_output():
    refs = stopped_reference()
    gap = lor.reference_gap(refs)
    time, wave = wave_from([gap[0] + 3.5 * REF_PERIOD], start_high=True, stop=60e-9)
    assert lor.cycles_to(time, wave, VDD, gap, REF_PERIOD, rising=False) == pytest.approx(3.5, abs=0.01)


def test_flag_cycles_fail_when_the_flag_never_rises():
    gap = lor.reference_gap(stopped_reference())
    time = np.arange(0, 60e-9, STEP)
    with pytest.raises(ValueError, match="did not move"):
        lor.cycles_to(time, np.zeros(time.size), VDD, gap, REF_PERIOD)


def test_flag_cycles_fail_when_the_flag_is_already_up():
    gap = lor.reference_gap(stopped_reference())
    time, wave = wave_from([2e-9], stop=60e-9)
    with pytest.raises(ValueError, match="already high"):
        lor.cycles_to(time, wave, VDD, gap, REF_PERIOD)


def test_flag_cycles_fail_when_the_flag_rises_after_the_return():
    refs = stopped_reference()
    gap = lor.reference_gap(refs)
    time, wave = wave_from([gap[1] + REF_PERIOD], stop=60e-9)
    with pytest.raises(ValueError, match="did not move"):
        lor.cycles_to(time, wave, VDD, gap, REF_PERIOD)
    late = (gap[1] + REF_PERIOD - gap[0]) / REF_PERIOD
    assert lor.cycles_to(time, wave, VDD, gap, REF_PERIOD, after_return=True) == pytest.approx(late, abs=0.01)


# AIM

@pytest.mark.parametrize("error", [-0.3, 0.15])
def test_pulse_error_of_a_known_grid(error):
    period = 250e-12
    edges = 0.1e-9 + period * np.arange(12)
    pulse = edges[8] + error * period
    assert lor.pulse_error(edges, pulse, period, 0.4e-9) == pytest.approx(error, abs=1e-6)


def test_pulse_error_leaves_out_crossings_before_start():
    period = 250e-12
    edges = np.concatenate([0.1e-9 + 210e-12 * np.arange(5), 1.2e-9 + period * np.arange(12)])
    pulse = edges[13] + 0.1 * period
    assert lor.pulse_error(edges, pulse, period, 1.1e-9) == pytest.approx(0.1, abs=1e-6)


def test_pulse_error_needs_crossings_before_the_pulse():
    period = 250e-12
    edges = 0.1e-9 + period * np.arange(12)
    with pytest.raises(ValueError, match="crossings"):
        lor.pulse_error(edges, edges[3], period, 0.4e-9)


@pytest.mark.parametrize("error, neutral, share", [(0.1, -0.07, 0.83), (-0.3, -0.07, 0.23), (-0.07, -0.07, 0.0)])
def test_edge_delay_moves_the_pulse_onto_the_neutral_point(error, neutral, share):
    period = 250e-12
    delay = lor.edge_delay(error, neutral, period)
    assert delay == pytest.approx(share * period, abs=1e-15)
    assert 0 <= delay < period


# SKIP PATTERN AND REFERENCE

def test_pattern_skips_the_second_edge_in_four():
    assert [lor.injects(edge) for edge in range(1, 11)] == [True, False, True, True, True, False, True, True, True, False]
    with pytest.raises(ValueError):
        lor.injects(0)


def test_first_and_returned_edges_are_injected_ones():
    assert lor.injects(1) and lor.injects(lor.LOCKED_EDGES + 1)


@pytest.mark.parametrize("n", [14, 16, 18])
@pytest.mark.parametrize("missed", lor.MISSED)
def test_reference_misses_the_stated_edges_and_returns_half_a_ring_period_late(n, missed):
    edges, stop = lor.reference_times(1.9e-9, missed, n)
    gap = lor.reference_gap(edges)
    assert (gap[1] - gap[0]) * lor.F_REF == pytest.approx(missed + 1 + lor.RETURN_UI / n)
    assert edges[0] == 1.9e-9 and edges.index(gap[0]) == lor.LOCKED_EDGES - 1
    assert stop - gap[1] == pytest.approx(lor.AFTER_RETURN / lor.F_REF) and stop > edges[-1]


def test_reference_source_rises_on_each_edge_and_falls_half_a_period_later():
    text = lor.reference_source([2e-9, 6e-9], 0.7)
    assert text.startswith("PWL(0 0 2.000000e-09 0 2.025000e-09 0.7")
    assert "3.975000e-09 0.7 4.000000e-09 0" in text and text.endswith("8.000000e-09 0)")


def test_enable_sweep_walks_its_edge_over_one_period():
    n = 18
    period = 1 / (n * lor.F_REF)
    times, stop = lor.enable_times(n)
    shares = sorted(((moment - times[0]) / period) % 1.0 for moment in times)
    assert len(times) == lor.EVENTS and shares[0] == pytest.approx(0) and shares[-1] == pytest.approx(0.95)
    assert np.allclose(np.diff(shares), 1 / lor.EVENTS)
    assert stop > times[-1] and times[0] > lor.SWEEP_START


# RUN FIGURES
# A made-up run at N = 16: a ring locked to the reference, four locked edges, the watchdog's block and
# gate close 1.3 periods after the last edge, the flag at 3.8, and the reference back after three
# missed edges. The outputs toggle with the ring until the gate closes.

N = 16
UI = REF_PERIOD / N


def made_up_run(slow=0.0, close=1.3, flag=3.8, narrow=None):
    edges, stop = lor.reference_times(2e-9, 3, N)
    gap = (edges[lor.LOCKED_EDGES - 1], edges[lor.LOCKED_EDGES])
    time = np.arange(0, stop, STEP)

    def square(period, start, end=None, offset=0.0):
        level = (((time - start - offset) / period) % 1.0 < 0.5) & (time >= start)
        return np.where(level if end is None else level & (time < end), VDD, 0.0)

    ring = 1 / (N * lor.F_REF * (1 - slow))
    ref_in = np.zeros(time.size)
    for edge in edges:
        ref_in[(time >= edge) & (time < edge + 0.5 * REF_PERIOD)] = VDD
    raw = {"time": time, "v(ref_in)": ref_in,
           "v(xcore.ph0)": square(ring, 0, offset=-0.3 * ring), "v(xcore.ph5)": square(ring, 0, offset=0.2 * ring),
           "v(clk_div)": square(8 * ring, 0, offset=-0.3 * ring)}
    raw["v(xcore.inj)"] = np.zeros(time.size)
    for edge in edges[:lor.LOCKED_EDGES]:
        if lor.injects(edges.index(edge) + 1):
            raw["v(xcore.inj)"][(time >= edge + 30e-12) & (time < edge + 50e-12)] = VDD
    raw["v(xcore.injb)"] = VDD - raw["v(xcore.inj)"]
    for name, moves, high in (("v(out_en_l)", [3e-9, gap[0] + close * REF_PERIOD], False),
                              ("v(inj_en_l)", [gap[0] + close * REF_PERIOD], True), ("v(lor_l)", [gap[0] + flag * REF_PERIOD], False)):
        moved, wave = wave_from(moves, start_high=high, stop=stop)
        raw[name] = np.interp(time, moved, wave)
    shut = gap[0] + close * REF_PERIOD + 0.1 * REF_PERIOD
    for k in range(10):
        offset = k * UI / 10
        raw[f"v(q{k})"] = square(UI, 2.5e-9, 2.5e-9 + offset + (np.floor((shut - 2.5e-9) / UI) + 0.75) * UI, offset=offset)
    if narrow:
        raw["v(q4)"][(time > gap[0] + 2 * REF_PERIOD) & (time < gap[0] + 2 * REF_PERIOD + narrow * UI)] = VDD
    return raw, edges, gap


def test_run_figures_of_a_clean_stop():
    raw, edges, gap = made_up_run()
    figures, flag = lor.stop_figures(raw, edges, 3, N, VDD)
    assert figures["count_errors"] == 0 and figures["divider_errors"] == 0
    assert figures["gate_close_cycles"] == pytest.approx(1.3, abs=0.01)
    assert figures["block_cycles"] == pytest.approx(1.3, abs=0.01)
    assert figures["gate_open_cycles"] == pytest.approx((gap[0] - 3e-9) / REF_PERIOD, abs=0.01)
    assert flag == pytest.approx(3.8, abs=0.01)
    assert figures["out_en_at_return"] == 0 and figures["inj_en_at_return"] == 0
    assert figures["pulses_after_return"] == 0 and figures["output_edges_after_return"] == 0
    assert 45 <= figures["min_pulse_pct"] <= 50


def test_run_figures_find_a_narrow_output_pulse():
    raw, edges, _ = made_up_run(narrow=0.2)
    figures, _ = lor.stop_figures(raw, edges, 3, N, VDD)
    assert figures["min_pulse_pct"] < 25
    assert figures["min_pulse_at_cycles"] == pytest.approx(2, abs=0.01)
    assert figures["min_pulse_gap_pct"] == figures["min_pulse_pct"]


def test_run_figures_tell_the_last_injection_from_the_gap():
    raw, edges, gap = made_up_run()
    time = raw["time"]
    raw["v(q4)"][(time > gap[0] + 0.05 * REF_PERIOD) & (time < gap[0] + 0.05 * REF_PERIOD + 0.3 * UI)] = VDD
    figures, _ = lor.stop_figures(raw, edges, 3, N, VDD)
    assert figures["min_pulse_pct"] < 35 and figures["min_pulse_gap_pct"] > 45
    assert figures["min_pulse_at_cycles"] < lor.LAST_PULSE_SETTLED


def test_shortest_pulse_start_in_either_output():
    edges = clock_edges(8)
    edges[7] = edges[6] + 0.3 * PERIOD
    time, narrow = wave_from(edges)
    _, regular = wave_from(clock_edges(8), stop=time[-1] + STEP)
    for outputs in ({"q0": regular[:time.size], "q1": narrow}, {"q0": narrow, "q1": regular[:time.size]}):
        assert lor.shortest_pulse_start(time, outputs, VDD, 0, time[-1]) == pytest.approx(edges[6], abs=2e-12)
    with pytest.raises(ValueError):
        lor.shortest_pulse_start(time, {"q0": np.zeros(time.size)}, VDD, 0, time[-1])


def test_run_figures_count_a_ring_off_its_lock():
    raw, edges, _ = made_up_run(slow=0.08)
    figures, _ = lor.stop_figures(raw, edges, 3, N, VDD)
    assert figures["count_errors"] >= 1 and figures["divider_errors"] >= 0


def test_run_figures_read_a_flag_after_the_return_or_none():
    raw, edges, _ = made_up_run(flag=4.5)
    assert lor.stop_figures(raw, edges, 3, N, VDD)[1] == pytest.approx(4.5, abs=0.01)
    raw, edges, _ = made_up_run(flag=40)
    assert lor.stop_figures(raw, edges, 3, N, VDD)[1] is None


def test_run_figures_fail_when_the_gate_stays_open_through_the_gap():
    raw, edges, _ = made_up_run(close=4.5, flag=3.0)
    with pytest.raises(ValueError, match="did not move"):
        lor.stop_figures(raw, edges, 3, N, VDD)


def test_run_figures_need_the_flag_in_the_longest_stop():
    raw, edges, _ = made_up_run(flag=4.5)
    with pytest.raises(ValueError, match="did not move"):
        lor.stop_figures(raw, edges, max(lor.MISSED), N, VDD)


def test_run_figures_fail_on_a_missing_reference_edge():
    raw, edges, _ = made_up_run()
    with pytest.raises(lor.spice.RunError, match="edges"):
        lor.stop_figures(raw, edges + [edges[-1] + REF_PERIOD], 3, N, VDD)


def test_run_figures_fail_on_a_missing_vector():
    raw, edges, _ = made_up_run()
    del raw["v(lor_l)"]
    with pytest.raises(KeyError):
        lor.stop_figures(raw, edges, 3, N, VDD)


# FLAG OVER THE RUNS

def test_worst_flag_takes_the_latest_in_either_order():
    assert lor.worst_flag({8: 4.2, 3: 4.6, 2: None, 1: None}) == 4.6
    assert lor.worst_flag({8: 4.6, 3: 4.2, 2: None, 1: None}) == 4.6


def test_worst_flag_needs_the_longest_stop_to_flag():
    with pytest.raises(ValueError, match="8 missed"):
        lor.worst_flag({8: None, 3: 4.2})
    with pytest.raises(ValueError):
        lor.worst_flag({})


def test_level_at_reads_a_logic_output():
    time, wave = wave_from([1e-9, 2e-9], stop=3e-9)
    assert lor.level_at(time, wave, VDD, 1.5e-9) == 1 and lor.level_at(time, wave, VDD, 2.5e-9) == 0
    with pytest.raises(ValueError, match="outside"):
        lor.level_at(time, wave, VDD, 5e-9)


def test_pulses_between_counts_inside_the_window():
    assert lor.pulses_between([1e-9, 2e-9, 3e-9], 1.5e-9, 3e-9) == 2
    assert lor.pulses_between([], 0, 1) == 0


# ENABLE SWEEP

def gated_outputs(enable_at, latency=2, runt=None, taken_at=None):
    """Ten phases of a 4 GHz clock, gated on whole periods by an enable that the gate samples at ph3,
    or at the moments taken_at where given."""
    stop = 40 * UI
    time = np.arange(0, stop, STEP)
    raw = {"time": time}
    enable = np.zeros(time.size)
    for start, end in enable_at:
        enable[(time >= start) & (time < end)] = VDD
    raw["v(out_en)"] = enable
    for k in range(10):
        offset = k * UI / 10
        phase = np.where(((time - offset) / UI) % 1.0 < 0.5, VDD, 0.0) * (time >= offset)
        raw[f"v(xtaps.bph{k})"] = phase
        cycle = np.floor((time - offset) / UI)
        gate = np.zeros(time.size)
        for start, end in taken_at or enable_at:
            opened = np.ceil((start - 3 * UI / 10) / UI) + latency
            closed = np.ceil((end - 3 * UI / 10) / UI) + latency
            gate[(cycle >= opened) & (cycle < closed)] = 1
        raw[f"v(q{k})"] = phase * gate
    if runt:
        raw["v(q2)"][(time > runt) & (time < runt + 0.2 * UI)] = VDD
    return raw


def test_sweep_figures_of_a_clean_gate():
    raw = gated_outputs([(4.05 * UI, 10.1 * UI), (16.2 * UI, 25.3 * UI)])
    figures = lor.sweep_figures(raw, [4.05 * UI, 10.1 * UI, 16.2 * UI, 25.3 * UI], VDD, N)
    assert figures["sweep_errors"] == 0
    assert figures["sweep_min_pulse_pct"] == pytest.approx(50, abs=1)


def test_sweep_figures_leave_a_move_at_the_retiming_edge_unjudged():
    start = 6.3 * UI - 20e-12
    raw = gated_outputs([(start, 12.1 * UI)], taken_at=[(start + 25e-12, 12.1 * UI)])
    figures = lor.sweep_figures(raw, [start, 12.1 * UI], VDD, N)
    assert figures["sweep_errors"] == 0
    samples = measure.sample(raw["time"], raw["v(xtaps.bph3)"], raw["v(out_en)"], VDD)
    assert measure.follow_errors(samples, measure.pulses(raw["time"], raw["v(xtaps.bph0)"], raw["v(q0)"], VDD)) == 1


def test_sweep_figures_catch_a_runt_and_a_dropped_pulse():
    raw = gated_outputs([(4.05 * UI, 10.1 * UI)], runt=30.05 * UI)
    figures = lor.sweep_figures(raw, [4.05 * UI, 10.1 * UI], VDD, N)
    assert figures["sweep_min_pulse_pct"] < 25 and figures["sweep_errors"] >= 1


def test_sweep_figures_fail_on_outputs_that_never_move():
    raw = gated_outputs([])
    with pytest.raises(ValueError):
        lor.sweep_figures(raw, [4 * UI, 8 * UI], VDD, N)


# MOVED MEASURES

def test_pulse_widths_of_a_clock_and_a_runt():
    time, wave = wave_from(clock_edges(6))
    assert min(measure.pulse_widths(time, wave, VDD)) == pytest.approx(PERIOD / 2, abs=1e-13)
    wave[(time > 1.5e-9) & (time < 1.52e-9)] = 0.5 * VDD
    wave[(time > 2e-9) & (time < 2.01e-9)] = np.where(wave[(time > 2e-9) & (time < 2.01e-9)] > VDD / 2, 0.3, 0.4) * VDD
    assert 0.0 in measure.pulse_widths(time, wave, VDD)


def test_follow_errors_need_edges():
    with pytest.raises(ValueError):
        measure.follow_errors([], [(0.0, True)])


# BAND

def swept(found):
    return lambda setting, points, options="": ({point: found[point[0]] for point in points if point[0] in found}, 1.0)


def test_find_band_takes_band_0_for_a_target_above_it_only_when_asked(monkeypatch):
    monkeypatch.setattr(core, "sweep", swept({band: 4.05e9 * 0.9 ** (band / 4) for band in range(0, 32, 4)}))
    assert core.find_band({}, n=18, ends=True) == (0, 1.0)
    with pytest.raises(lor.spice.RunError, match="outside"):
        core.find_band({}, n=18)
    assert core.find_band({}, n=14, ends=True) == core.find_band({}, n=14)
    assert core.find_band({}, n=14)[0] == 6


def test_find_band_ends_need_band_0_to_have_run(monkeypatch):
    monkeypatch.setattr(core, "sweep", swept({band: 4.05e9 * 0.9 ** (band / 4) for band in range(4, 32, 4)}))
    with pytest.raises(lor.spice.RunError, match="outside"):
        core.find_band({}, n=18, ends=True)


# CONFIGURATION

def test_corner_n_and_its_logic():
    assert [lor.corner_n(corner) for corner in ("tt", "ss", "ff")] == [16, 18, 14]
    assert lor.cosim(18).parent.name == "lor_n18"
    with pytest.raises(lor.spice.RunError):
        lor.corner_n("nokit")


def test_missed_counts_from_the_environment(monkeypatch):
    monkeypatch.delenv("LOR_MISSED", raising=False)
    assert lor.missed_counts() == lor.MISSED
    monkeypatch.setenv("LOR_MISSED", "1")
    assert lor.missed_counts() == (1,)
    for garbled in ("one", "5", ""):
        monkeypatch.setenv("LOR_MISSED", garbled)
        if garbled:
            with pytest.raises(lor.spice.RunError):
                lor.missed_counts()


# DECKS

def corner(tmp_path):
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cells.sp").write_text("* cells\n")
    return {"header": tmp_path / "header.sp", "netlist": tmp_path / "cells.sp", "dir": tmp_path, "vdd": VDD}


def test_deck_starts_in_lock_with_the_corner_logic(tmp_path):
    start = {"band": 7, "fine": 55, "frac": 12, "state": {"vdd": VDD, "xcore.vring": 0.45, "xcore.ph0": 0.1}}
    edges, stop = lor.reference_times(1.9e-9, 2, 18)
    text = lor.lor_deck(corner(tmp_path), tmp_path / "stop", start, 18, edges, stop)
    assert "${" not in text and "PULSE(" not in text
    assert f'.include "{core.DECKS}/core.sp"' in text and lor.SHUNT in text
    assert text.count(f"{edges[-1]:.6e} 0") == 1 and f".tran {lor.BOUND} {stop}" in text
    control = (tmp_path / "stop" / "logic.sp").read_text()
    assert str(lor.cosim(18)) in control and "dtrim0 dlock dlor] ctrl" in control and "${" not in control
    straps = re.search(r"dd_pol (.*)\]", control)[1].split()
    assert straps[0] == "d_one" and straps[-2:] == ["d_one", "d_zero"]


def test_sweep_deck_holds_the_codes_and_the_enable(tmp_path):
    text, times, stop = lor.sweep_deck(corner(tmp_path), 7, 55, 16)
    assert "${" not in text and f".tran {core.STEP} {stop}" in text
    assert "Vband0 band0 0 0.7" in text and "Vband3 band3 0 0" in text and "Vfine6 fine6 0 0" in text
    assert text.count(f"{times[-1]:.6e}") == 1


# LOGIC

@pytest.mark.parametrize("n", [14, 16, 18])
def test_logic_flags_blocks_and_holds_a_stopped_reference(tmp_path, n):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    sources = re.search(r"RTL_SRC := (.*?)\nCOSIM_DIR", (ROOT / "Makefile").read_text(), re.S)[1].replace("\\\n", " ").split()
    program = tmp_path / "lor_stop.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "lor_stop_tb", f"-Plor_stop_tb.NDIV={n}", "-o", str(program),
                    "rtl/beaclk_lor_cosim.v", *sources, "tests/cases/lor_stop_tb.sv"], cwd=ROOT, check=True)
    printed = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True).stdout
    events = [line.split() for line in printed.splitlines() if line and line.split()[0] in ("ref", "inj_en", "out_en", "lock", "lor")]
    refs = [float(event[1]) for event in events if event[0] == "ref"]
    gap = lor.reference_gap(np.array(refs) * 1e-9)
    gap = (gap[0] * 1e9, gap[1] * 1e9)

    def moves(name, level):
        return [float(event[2]) for event in events if event[0] == name and event[1] == str(level) and float(event[2]) > 0.1]

    # Lock and the gate come from the preset lock, before the reference stops.
    assert moves("lock", 1) and moves("lock", 1)[0] < moves("out_en", 1)[0] < gap[0]

    # Injection, the gate and lock drop together on the overdue edge, before the flag. Before the stop
    # inj_en falls only for the skip pattern's edges, one in four.
    skips = [time for time in moves("inj_en", 0) if time < gap[0]]
    assert skips and all(abs((later - earlier) - 4 * 4.0) < 0.01 for earlier, later in zip(skips, skips[1:]))
    block = next(time for time in moves("inj_en", 0) if time > gap[0])
    flag = moves("lor", 1)[0]
    assert gap[0] < block < flag < gap[1]
    assert 4 <= (flag - gap[0]) / 4.0 <= 8
    assert moves("out_en", 0)[0] == block and moves("lock", 0)[0] == block

    # The flag is held past the return, and neither lock nor the gate comes back.
    assert moves("lor", 0)[0] > gap[1]
    assert len(moves("out_en", 1)) == 1 and len(moves("lock", 1)) == 1


def test_whole_deck_runs_start_fine_at_ff_alone(monkeypatch):
    monkeypatch.delenv("LOR_BOUND", raising=False)
    assert lor.first_bound("ff") == core.STEP == "1.25p"
    assert lor.first_bound("tt") == lor.first_bound("ss") == lor.BOUND
    monkeypatch.setenv("LOR_BOUND", "2.5p")
    assert lor.first_bound("ff") == lor.BOUND
