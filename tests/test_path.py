import os
import re
import stat
from pathlib import Path

import numpy as np
import pytest

import measure
import path
from path import BenchError

VDD = 0.7
PERIOD = 100e-12
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def square(time, period, duty=0.5, delay=0.0, edge=10e-12):
    """A trapezoidal clock from 0 to VDD with linear edges."""
    phase = np.mod(time - delay, period)
    high = duty * period
    wave = np.where(phase < edge, phase / edge, np.where(phase < high, 1.0, np.where(phase < high + edge, 1 - (phase - high) / edge, 0.0)))
    return VDD * wave


def grid(periods, steps=400):
    return np.linspace(0, periods * PERIOD, periods * steps + 1)


# CROSSINGS AND EDGES

def test_crossings_find_each_direction():
    time = grid(3)
    wave = square(time, PERIOD, delay=20e-12)
    rises = measure.level_crossings(time, wave, VDD / 2, True)
    falls = measure.level_crossings(time, wave, VDD / 2, False)
    assert rises == pytest.approx([25e-12, 125e-12, 225e-12], abs=1e-14)
    assert falls == pytest.approx([75e-12, 175e-12, 275e-12], abs=1e-14)


def test_transition_reads_each_edge_on_its_own():
    time = grid(4)
    wave = VDD * np.clip(np.mod(time, PERIOD) / 20e-12, 0, 1)
    wave = np.where(np.mod(time, PERIOD) > 50e-12, VDD * np.clip(1 - (np.mod(time, PERIOD) - 50e-12) / 40e-12, 0, 1), wave)
    assert path.transition(time, wave, VDD, True) == pytest.approx(12e-12, rel=0.02)
    assert path.transition(time, wave, VDD, False) == pytest.approx(24e-12, rel=0.02)
    with pytest.raises(BenchError):
        path.transition(time, np.zeros_like(time), VDD)


def test_delay_is_not_symmetric_in_its_arguments():
    time = grid(6)
    first = square(time, PERIOD)
    second = square(time, PERIOD, delay=15e-12)
    assert path.delay(time, first, second, VDD) == pytest.approx(15e-12, abs=1e-13)
    assert path.delay(time, second, first, VDD) == pytest.approx(85e-12, abs=1e-13)
    with pytest.raises(BenchError):
        path.delay(time, first, np.zeros_like(time), VDD)


# DIVISION

def test_divides_by_eight_and_nothing_else():
    time = grid(60)
    clock = square(time, PERIOD)
    assert path.divides_by(time, clock, square(time, 8 * PERIOD, delay=30e-12), VDD)
    assert not path.divides_by(time, clock, square(time, 4 * PERIOD, delay=30e-12), VDD)
    assert not path.divides_by(time, clock, square(time, 16 * PERIOD, delay=30e-12), VDD)


def test_divides_by_needs_enough_whole_periods():
    time = grid(30)
    clock = square(time, PERIOD)
    assert not path.divides_by(time, clock, square(time, 8 * PERIOD, delay=30e-12), VDD)


def test_divides_by_catches_one_slipped_period():
    time = grid(60)
    clock = square(time, PERIOD)
    output = square(time, 8 * PERIOD, delay=30e-12)
    slipped = np.where(time > 45 * PERIOD, square(time, 8 * PERIOD, delay=130e-12), output)
    assert not path.divides_by(time, clock, slipped, VDD)


# PULSES

def test_pulse_widths_of_a_plain_clock():
    time = grid(10)
    widths = path.pulse_widths(time, square(time, PERIOD, duty=0.4), VDD)
    assert min(widths) == pytest.approx(40e-12, abs=1e-13)
    assert max(widths) == pytest.approx(60e-12, abs=1e-13)


@pytest.mark.parametrize("where", [2, 7])
def test_pulse_widths_find_a_short_pulse_early_or_late(where):
    time = grid(10)
    wave = square(time, PERIOD)
    window = (time >= where * PERIOD) & (time < (where + 1) * PERIOD)
    wave[window] = square(time[window], PERIOD, duty=0.2)
    assert min(path.pulse_widths(time, wave, VDD)) == pytest.approx(20e-12, abs=1e-13)


def test_a_runt_counts_as_zero():
    time = grid(10)
    wave = np.zeros_like(time)
    bump = (time > 300e-12) & (time < 340e-12)
    wave[bump] = 0.4 * VDD
    wave = np.maximum(wave, square(time, PERIOD) * (time > 600e-12))
    widths = path.pulse_widths(time, wave, VDD)
    assert min(widths) == 0.0
    assert max(widths) == pytest.approx(50e-12, abs=1e-13)


def test_pulse_widths_ignore_what_comes_before_start():
    time = grid(10)
    wave = square(time, PERIOD)
    wave[(time > 100e-12) & (time < 200e-12)] = square(time[(time > 100e-12) & (time < 200e-12)], PERIOD, duty=0.2)
    assert min(path.pulse_widths(time, wave, VDD, start=300e-12)) == pytest.approx(50e-12, abs=1e-13)


# GATE FUNCTION

def gated(time, enabled_periods, latency, delay=30e-12):
    """A clock that pulses only in the listed periods, shifted by a whole latency."""
    wave = square(time, PERIOD, delay=delay)
    keep = np.zeros_like(time, dtype=bool)
    for n in enabled_periods:
        keep |= (time >= (n + latency) * PERIOD) & (time < (n + latency + 1) * PERIOD)
    return np.where(keep, wave, 0.0)


def test_follow_errors_zero_for_a_clean_gate():
    time = grid(20)
    clock = square(time, PERIOD)
    enable = np.where((time > 3.5 * PERIOD) & (time < 9.5 * PERIOD), VDD, 0.0)
    samples = path.sample(time, clock, enable, VDD)
    out = gated(time, range(4, 10), 2)
    assert path.follow_errors(samples, path.pulses(time, square(time, PERIOD, delay=10e-12), out, VDD)) == 0


def test_follow_errors_count_a_dropped_and_an_extra_pulse():
    time = grid(20)
    clock = square(time, PERIOD)
    enable = np.where((time > 3.5 * PERIOD) & (time < 9.5 * PERIOD), VDD, 0.0)
    samples = path.sample(time, clock, enable, VDD)
    reference = square(time, PERIOD, delay=10e-12)
    assert path.follow_errors(samples, path.pulses(time, reference, gated(time, [4, 5, 7, 8, 9], 2), VDD)) == 1
    assert path.follow_errors(samples, path.pulses(time, reference, gated(time, range(4, 11), 2), VDD)) == 1


def test_follow_errors_leave_out_pulses_before_start():
    time = grid(20)
    clock = square(time, PERIOD)
    enable = np.where((time > 5.5 * PERIOD) & (time < 11.5 * PERIOD), VDD, 0.0)
    samples = path.sample(time, clock, enable, VDD)
    reference = square(time, PERIOD, delay=10e-12)
    powered_up = gated(time, [0, 1, *range(6, 12)], 2)
    assert path.follow_errors(samples, path.pulses(time, reference, powered_up, VDD)) == 2
    assert path.follow_errors(samples, path.pulses(time, reference, powered_up, VDD), start=5 * PERIOD) == 0
    dropped = gated(time, [0, 1, 6, 7, 9, 10, 11], 2)
    assert path.follow_errors(samples, path.pulses(time, reference, dropped, VDD), start=5 * PERIOD) == 1


def test_follow_errors_need_an_edge_after_start():
    time = grid(6)
    clock = square(time, PERIOD)
    samples = path.sample(time, clock, np.zeros_like(time), VDD)
    outputs = path.pulses(time, square(time, PERIOD, delay=10e-12), np.zeros_like(time), VDD)
    with pytest.raises(ValueError):
        path.follow_errors(samples, outputs, start=10 * PERIOD)


def test_sample_marks_an_enable_edge_at_the_clock_edge():
    time = grid(6)
    clock = square(time, PERIOD)
    enable = np.where(time > 205e-12, VDD, 0.0)
    levels = [level for _, level in path.sample(time, clock, enable, VDD)]
    assert levels[:2] == [False, False] and levels[2] is None and levels[3:] == [True] * (len(levels) - 3)


def test_follow_errors_need_edges():
    with pytest.raises(ValueError):
        path.follow_errors([], [(0.0, True)])


# SUPPLY AND CHARGE

def test_average_current_sign_and_window():
    time = np.linspace(0, 1e-9, 101)
    current = np.where(time < 0.5e-9, -1e-3, -3e-3)
    assert path.average_current(time, current, 0, 0.4e-9) == pytest.approx(1e-3, rel=1e-3)
    assert path.average_current(time, current, 0.6e-9, 1e-9) == pytest.approx(3e-3, rel=1e-3)
    with pytest.raises(BenchError):
        path.average_current(time, current, 0, 2e-9)


def test_edge_charge_of_a_known_capacitor():
    time = np.linspace(0, 100e-12, 1001)
    voltage = VDD * np.clip((time - 10e-12) / 20e-12, 0, 1)
    current = -2e-15 * np.gradient(voltage, time)
    assert path.edge_charge(time, current, 0, 50e-12) == pytest.approx(2e-15 * VDD, rel=1e-3)


def capacitor_current(time, capacitance, delay=0.0):
    """Source current (ngspice sign) into a capacitor driven by the square clock."""
    return -capacitance * np.gradient(square(time, PERIOD, delay=delay), time)


def test_input_capacitance_of_a_known_capacitor():
    time = grid(6, 2000)
    found = path.input_capacitance(time, capacitor_current(time, 0.3e-15, 5e-12), 0, PERIOD, 5, VDD)
    assert found == pytest.approx(0.3e-15, rel=2e-3)


def test_input_capacitance_ignores_a_steady_leak():
    time = grid(6, 2000)
    current = capacitor_current(time, 0.3e-15, 5e-12) - 2e-6
    assert path.input_capacitance(time, current, 0, PERIOD, 5, VDD) == pytest.approx(0.3e-15, rel=2e-3)


def test_input_capacitance_refuses_swapped_edges_or_sign():
    time = grid(6, 2000)
    current = capacitor_current(time, 0.3e-15, 5e-12)
    with pytest.raises(BenchError):
        path.input_capacitance(time, current, PERIOD / 2, PERIOD, 5, VDD)
    with pytest.raises(BenchError):
        path.input_capacitance(time, -current, 0, PERIOD, 5, VDD)


def test_input_capacitance_refuses_a_short_run_or_no_period():
    time = grid(6, 2000)
    current = capacitor_current(time, 0.3e-15, 5e-12)
    with pytest.raises(BenchError):
        path.input_capacitance(time, current, 0, PERIOD, 8, VDD)
    with pytest.raises(BenchError):
        path.input_capacitance(time, current, 0, PERIOD, 0, VDD)


def test_copy_error_is_signed_and_relative_to_the_real_input():
    assert path.copy_error_pct(0.33, 0.30) == pytest.approx(10.0)
    assert path.copy_error_pct(0.30, 0.33) == pytest.approx(-9.0909, abs=1e-3)
    with pytest.raises(BenchError):
        path.copy_error_pct(0.3, 0.0)
    with pytest.raises(BenchError):
        path.copy_error_pct(-0.3, 0.3)


def test_stays_low_from_the_start_on():
    time = grid(4)
    wave = np.where(time < PERIOD, VDD, 0.02)
    assert path.stays_low(time, wave, PERIOD, VDD)
    assert not path.stays_low(time, wave, 0, VDD)
    assert not path.stays_low(time, wave, 5 * PERIOD, VDD)


def instances(text):
    """(name, nodes, cell) of every instance and capacitor of a netlist."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            found.append((words[0], words[1:-1], words[-1]))
        elif words and words[0][0] in "Cc":
            found.append((words[0], words[1:3], "capacitor"))
    return found


def test_every_buffered_phase_of_the_core_carries_one_load_of_each_kind():
    taps = instances((ROOT / "netlists" / "beaclk_taps.sp").read_text())
    for k in range(10):
        net = f"bph{k}"
        cells = [cell for _, nodes, cell in taps if net in nodes]
        detectors = [cell for cell in cells if cell in ("bbpd", "bbpd_input")]
        clocks = [cell for cell in cells if cell in ("prescaler", "prescaler_input")]
        assert len(detectors) == 1, net
        assert len(clocks) == (0 if k == 3 else 1), net
        assert cells.count("out_gate") == 1 and cells.count("capacitor") == 1, net
    assert ("Xdiv", ["bph4", "div", "mod", "vdd", "vss"], "prescaler") in taps
    assert ("Xpd_main", ["bph0", "bph5", "strobe", "d_main", "vdd", "vss"], "bbpd") in taps
    assert ("Xpd_pol", ["bph7", "bph2", "strobe", "d_pol", "vdd", "vss"], "bbpd") in taps


# FILES AND RUNS

def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n")
    assert path.read_wrdata(good)["v(a)"] == pytest.approx([0.1, 0.2])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 0.1\n 1e-12 nonsense\n")
    with pytest.raises(ValueError):
        path.read_wrdata(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(a) v(b)\n 0 0.1\n 1e-12 0.2\n")
    with pytest.raises(BenchError):
        path.read_wrdata(short)
    with pytest.raises(OSError):
        path.read_wrdata(tmp_path / "missing.txt")


KIT = """
.subckt PM_INVx1_ASAP7_75t_R%A vss 3 1 2
c1 1 vss 0.01f $X=0.1
r1 3 1 0.0001 $w=1e-08
r2 1 2 10.5
.ends
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
M1 Y N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08
+ nfin=3 $X=0.071
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g PM_INVx1_ASAP7_75t_R%A
cc_1 A Y 0.02f
.ends
"""


def test_kit_cell_shorts_resistors_and_keeps_capacitors():
    text = path.kit_cell(KIT, "INVx1_ASAP7_75t_R")
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt INVx1_ASAP7_75t_R vss vdd a y"
    assert "NM0 y a vss vss nmos_rvt l=2e-08 nfin=3" in lines
    assert "NM1 y a vdd vdd pmos_rvt l=2e-08 nfin=3" in lines
    assert any(line.split()[1:] == ["a", "vss", "0.01f"] for line in lines)
    assert any(line.split()[1:] == ["a", "y", "0.02f"] for line in lines)
    assert "w=" not in text.lower() and "$" not in text


def test_kit_cell_missing():
    with pytest.raises(BenchError):
        path.kit_cell(KIT, "nokit_INVx1")


def fake_ngspice(folder, body):
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)


@pytest.fixture
def decks(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    (tmp_path / "decks").mkdir()
    (tmp_path / "decks" / "probe.sp").write_text("probe\n.tran 1p ${tstop}\n* ${output}\n.end\n")
    monkeypatch.setattr(path, "DECKS", tmp_path / "decks")
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_run_deck_returns_the_waveform(decks):
    fake_ngspice(decks / "bin", 'printf " time v(a)\\n 0 0\\n 1e-09 0.7\\n" > wave.txt\n')
    data = path.run_deck(decks / "runs", "probe.sp", "probe", 1e-9)
    assert data["v(a)"][-1] == pytest.approx(0.7)


def test_run_deck_fails_on_a_short_run(decks):
    fake_ngspice(decks / "bin", 'printf " time v(a)\\n 0 0\\n 4e-10 0.7\\n" > wave.txt\n')
    with pytest.raises(BenchError, match="stopped"):
        path.run_deck(decks / "runs", "probe.sp", "probe", 1e-9)


def test_run_deck_fails_on_an_error_that_exits_zero(decks):
    fake_ngspice(decks / "bin", 'echo "doAnalyses: TRAN:  Timestep too small"\nprintf " time v(a)\\n 0 0\\n 1e-09 0.7\\n" > wave.txt\n')
    with pytest.raises(BenchError, match="ngspice failed"):
        path.run_deck(decks / "runs", "probe.sp", "probe", 1e-9)


def test_run_deck_fails_without_a_waveform(decks):
    fake_ngspice(decks / "bin", "exit 0\n")
    with pytest.raises(BenchError, match="no waveform"):
        path.run_deck(decks / "runs", "probe.sp", "probe", 1e-9)


def test_bench_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError):
        path.Bench()


def test_phase_after_reads_the_lag_behind_the_clock():
    time = grid(8)
    clock = square(time, PERIOD)
    early = np.where((time > 230e-12) & (time < 530e-12), VDD, 0.0)
    late = np.where((time > 280e-12) & (time < 580e-12), VDD, 0.0)
    assert path.phase_after(time, clock, early, VDD, PERIOD) == pytest.approx([90, 90], abs=1)
    assert path.phase_after(time, clock, late, VDD, PERIOD) == pytest.approx([270, 270], abs=1)


def test_phase_after_skips_moves_before_start():
    time = grid(8)
    clock = square(time, PERIOD)
    signal = np.where((time > 30e-12) & (time < 530e-12), VDD, 0.0)
    assert path.phase_after(time, clock, signal, VDD, PERIOD, start=100e-12) == pytest.approx([90], abs=1)


def test_a_window_that_opens_on_an_edge_adds_no_runt():
    time = grid(6)
    wave = square(time, PERIOD)
    widths = path.pulse_widths(time, wave, VDD, start=52e-12)
    assert min(widths) == pytest.approx(50e-12, abs=1e-13)


# RING-LIKE SOURCES

def ring_pair(time, delay=0.0, swing=0.43):
    """A ring node and its complement at the ring's swing, crossing at delay and every half period after."""
    phase = 2 * np.pi * (time - delay) / PERIOD
    return swing / 2 * (1 + np.sin(phase)), swing / 2 * (1 - np.sin(phase))


def test_ring_delay_from_the_crossing_not_from_half_the_supply():
    time = grid(6)
    ring, complement = ring_pair(time)
    rising = square(time, PERIOD, delay=12e-12 - 5e-12)
    assert path.ring_delay(time, ring, complement, rising, VDD, True) == pytest.approx(12e-12, abs=1e-13)
    assert path.ring_delay(time, ring, complement, rising, VDD, False) == pytest.approx(12e-12, abs=1e-13)
    late_fall = square(time, PERIOD, duty=0.55, delay=12e-12 - 5e-12)
    assert path.ring_delay(time, ring, complement, late_fall, VDD, False) == pytest.approx(17e-12, abs=1e-13)
    assert path.ring_delay(time, complement, ring, late_fall, VDD, True) == pytest.approx(62e-12, abs=1e-13)


def test_ring_delay_needs_edges():
    time = grid(6)
    ring, complement = ring_pair(time)
    with pytest.raises(BenchError):
        path.ring_delay(time, ring, complement, np.zeros_like(time), VDD)
    with pytest.raises(BenchError):
        path.ring_delay(time, ring, ring, square(time, PERIOD), VDD)


@pytest.mark.parametrize("share", [0.45, 0.55])
def test_duty_of_a_known_clock(share):
    time = grid(8)
    assert path.duty(time, square(time, PERIOD, duty=share, delay=3e-12), VDD) == pytest.approx(share * 100, abs=0.01)


def test_duty_refuses_a_flat_or_stuck_wave():
    time = grid(8)
    with pytest.raises(BenchError):
        path.duty(time, np.zeros_like(time), VDD)
    with pytest.raises(BenchError):
        path.duty(time, np.where(time > 2 * PERIOD, VDD, 0.0), VDD)


# COMPLEMENT SKEW

def test_complement_skew_pairs_each_lane_with_the_lane_half_the_ring_away():
    rises = [30e-12 + k * 1e-12 for k in range(10)]
    falls = [30e-12 + ((k + 5) % 10) * 1e-12 for k in range(10)]
    assert path.complement_skew(rises, falls) == pytest.approx(0.0, abs=1e-18)
    assert abs(path.complement_skew(rises, rises)) == pytest.approx(5e-12)


@pytest.mark.parametrize("lane", [1, 8])
@pytest.mark.parametrize("sign", [1, -1])
def test_complement_skew_keeps_the_sign_of_the_largest(lane, sign):
    rises = [30e-12] * 10
    falls = [30e-12] * 10
    rises[lane] += sign * 2e-12
    rises[(lane + 3) % 10] -= sign * 1e-12
    assert path.complement_skew(rises, falls) == pytest.approx(sign * 2e-12)


def test_complement_skew_refuses_lanes_that_do_not_pair():
    with pytest.raises(BenchError):
        path.complement_skew([1e-12] * 9, [1e-12] * 9)
    with pytest.raises(BenchError):
        path.complement_skew([1e-12] * 10, [1e-12] * 8)
    with pytest.raises(BenchError):
        path.complement_skew([], [])
