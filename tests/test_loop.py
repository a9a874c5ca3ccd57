import math

import numpy as np
import pytest

import loop
import spice

PERIOD = 250e-12


def grid(count=12, period=PERIOD, start=2e-9):
    return start + period * np.arange(count)


def test_error_at_pulse_early_and_late():
    edges = grid()
    early = loop.error_at_pulse(edges, edges[10] + 0.25 * PERIOD, PERIOD)
    late = loop.error_at_pulse(edges, edges[10] - 0.25 * PERIOD, PERIOD)
    assert early == pytest.approx(math.pi / 2, abs=1e-9)
    assert late == pytest.approx(-math.pi / 2, abs=1e-9)


def test_error_at_pulse_takes_the_period_from_the_edges():
    edges = grid(period=2 * PERIOD)
    assert loop.error_at_pulse(edges, edges[8] + 0.25 * PERIOD, 2 * PERIOD) == pytest.approx(math.pi / 4, abs=1e-9)


def test_error_at_pulse_ignores_crossings_after_the_pulse():
    edges = grid()
    moved = edges.copy()
    moved[9:] += 40e-12
    assert loop.error_at_pulse(moved, edges[9] + 0.1 * PERIOD, PERIOD) == pytest.approx(0.2 * math.pi, abs=1e-9)


def test_error_at_pulse_needs_crossings_before_the_pulse():
    edges = grid(count=3)
    with pytest.raises(spice.RunError):
        loop.error_at_pulse(edges, edges[-1] + 0.2 * PERIOD, PERIOD)


def test_wrong_sign_follows_the_start_offset():
    assert loop.wrong_sign("fast", 0.9) == 0
    assert loop.wrong_sign("slow", 0.9) == 1
    assert loop.wrong_sign("fast", 0.1) == 1
    assert loop.wrong_sign("slow", 0.1) == 0
    assert loop.wrong_sign("fast", 0.5) == 1
    assert loop.wrong_sign("slow", 0.5) == 1


def test_wrong_sign_refuses_a_garbled_run():
    with pytest.raises(ValueError):
        loop.wrong_sign("fats", 0.9)
    with pytest.raises(ValueError):
        loop.wrong_sign("fast", 1.5)


# SKIP PATTERN

REF_PERIOD = 4e-9


def test_injected_cycles_finds_the_skipped_edges():
    refs = 1e-9 + REF_PERIOD * np.arange(9)
    found = np.delete(refs[:-1], [1, 5]) + 40e-12
    assert loop.injected_cycles(found, refs).tolist() == [1, 0, 1, 1, 1, 0, 1, 1]


def test_injected_cycles_ignores_a_pulse_late_in_the_cycle():
    refs = 1e-9 + REF_PERIOD * np.arange(3)
    assert loop.injected_cycles([refs[0] + 3e-9, refs[1] + 30e-12], refs).tolist() == [0, 1]


def test_gap_cycles_follow_each_skip():
    injected = [1, 0, 1, 1, 1, 0, 1, 1, 1, 0, 1]
    assert loop.gap_cycles(injected).tolist() == [2, 6, 10]
    assert loop.gap_cycles([0, 1, 1, 1]).tolist() == [1]
    assert loop.gap_cycles([1, 1, 1, 0]).tolist() == []


def test_injected_cycles_refuses_garbled_references():
    with pytest.raises(ValueError):
        loop.injected_cycles([1e-9], [1e-9])
    with pytest.raises(ValueError):
        loop.injected_cycles([1e-9], [5e-9, 1e-9])
