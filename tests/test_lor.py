import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import core
import loop
import lor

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


# START IN LOCK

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


# DECK

def test_reference_misses_the_stated_edges_and_returns_half_a_period_late():
    edges, stop = lor.reference_times()
    gap = lor.reference_gap(edges)
    assert (gap[1] - gap[0]) * lor.F_REF == pytest.approx(lor.MISSED_EDGES + 1 + lor.RETURN_UI * lor.F_REF / lor.F_OUT)
    assert edges.index(gap[0]) == lor.LOCKED_EDGES - 1
    assert stop > edges[-1]


def test_second_edge_delay_moves_every_later_edge():
    plain, plain_stop = lor.reference_times()
    edges, stop = lor.reference_times(100e-12)
    assert edges[0] == plain[0] == lor.FIRST_EDGE
    assert np.allclose(np.array(edges[1:]) - np.array(plain[1:]), 100e-12)
    assert stop - plain_stop == pytest.approx(100e-12)


def corner(tmp_path):
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cells.sp").write_text("* cells\n")
    return {"header": tmp_path / "header.sp", "netlist": tmp_path / "cells.sp", "dir": tmp_path, "vdd": VDD}


def test_deck_builds_from_the_loop_files_with_its_own_reference(tmp_path):
    state = {"vdd": VDD, "xcore.vring": 0.45, "xcore.ph0": 0.1}
    text, edges, stop = lor.lor_deck(corner(tmp_path), tmp_path / "stop", 7, 55, 12, state)
    assert "${" not in text and "PULSE(" not in text
    assert f'.include "{core.DECKS}/core.sp"' in text and lor.SHUNT in text
    assert text.count(f"{edges[-1]:.6e} 0") == 1 and f".tran {loop.STEP} {stop}" in text
    control = (tmp_path / "stop" / "logic.sp").read_text()
    assert str(lor.COSIM) in control and "dtrim0 dlock dlor] ctrl" in control and "${" not in control


def test_loop_builders_take_the_shunt(tmp_path):
    assert lor.SHUNT in core.sweep_deck(corner(tmp_path), 8, 64, lor.SHUNT).splitlines()
    assert lor.SHUNT not in core.sweep_deck(corner(tmp_path), 8, 64)


# LOGIC

def test_logic_flags_blocks_and_holds_a_stopped_reference(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    sources = re.search(r"RTL_SRC := (.*?)\nCOSIM_DIR", (ROOT / "Makefile").read_text(), re.S)[1].replace("\\\n", " ").split()
    program = tmp_path / "lor_stop.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "lor_stop_tb", "-o", str(program),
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
