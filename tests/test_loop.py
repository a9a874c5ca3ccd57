import math
import re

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


# MEASURED LOADS

def gate_raw(loads, vdd=0.7):
    """Currents into ten capacitors driven by full-swing trapezoids at the output rate."""
    period = 1 / loop.F_OUT
    time = np.arange(0, 6 * period, 0.25e-12)
    raw = {"time": time}
    for k, load in enumerate(loads):
        phase = ((time - k * period / 10) % period) / period
        slope = vdd / loop.GATE_EDGE
        rising = phase < loop.GATE_EDGE / period
        falling = (phase >= 0.5) & (phase < 0.5 + loop.GATE_EDGE / period)
        raw[f"i(vmeter{k})"] = load * slope * (rising.astype(float) - falling)
    return raw


def test_gate_loads_known_capacitance():
    loads = [0.5e-15 + 0.1e-15 * k for k in range(10)]
    found = loop.gate_loads(gate_raw(loads), 0.7)
    assert found == pytest.approx(loads, rel=0.03)


def test_gate_loads_refuse_a_missing_or_absurd_input():
    raw = gate_raw([1e-15] * 10)
    with pytest.raises(spice.RunError):
        loop.gate_loads({"time": raw["time"][:50], **{key: value[:50] for key, value in raw.items() if key != "time"}}, 0.7)
    with pytest.raises(spice.RunError):
        loop.gate_loads(gate_raw([1e-15] * 9 + [0.0]), 0.7)
    with pytest.raises(KeyError):
        loop.gate_loads({key: value for key, value in raw.items() if key != "i(vmeter3)"}, 0.7)


def impedance(resistance, capacitance):
    return 1 / (1 / resistance + 2j * math.pi * float(loop.BUFFER_PROBE) * capacitance)


def test_buffer_loads_known_answers_both_levels():
    low, high = impedance(2000, 0.3e-15), impedance(3000, 0.2e-15)
    log = f"v(low) = {low.real:.9e},{low.imag:.9e}\nv(high) = {high.real:.9e},{high.imag:.9e}\n"
    found = loop.buffer_loads(log)
    assert found["low"] == pytest.approx((2000, 0.3e-15), rel=1e-4)
    assert found["high"] == pytest.approx((3000, 0.2e-15), rel=1e-4)


def test_buffer_loads_refuse_a_missing_or_garbled_line():
    low = impedance(2000, 0.3e-15)
    with pytest.raises(spice.RunError):
        loop.buffer_loads(f"v(low) = {low.real:.9e},{low.imag:.9e}\n")
    with pytest.raises((spice.RunError, ValueError)):
        loop.buffer_loads("v(low) = nonsense,1\nv(high) = 1,1\n")


def test_fit_core_loads_follow_each_code_level():
    loads = {"gate": [0.8e-15 + 0.1e-15 * k for k in range(10)], "buffer": {"low": (2000.0, 0.3e-15), "high": (3000.0, 0.2e-15)}}
    values = dict(re.findall(r"(\w+)=(\S+)", loop.fit_core({"band0": 0.7, "fine3": 0.0}, loads)))
    assert float(values["rb_band0"]) == 3000 and float(values["cb_band0"]) == pytest.approx(0.2e-15)
    assert float(values["rb_fine3"]) == 2000 and float(values["rb_pw1"]) == 2000
    assert float(values["cgate0"]) == pytest.approx(0.8e-15) and float(values["cgate9"]) == pytest.approx(1.7e-15)
    assert "rb_out_en" not in values


def test_fit_core_file_takes_every_load_it_is_given():
    loads = {"gate": [0.8e-15] * 10, "buffer": {"low": (2000.0, 0.3e-15), "high": (3000.0, 0.2e-15)}}
    given = set(re.findall(r"(\w+)=", loop.fit_core({}, loads)))
    used = set(re.findall(r"\{(rb_\w+|cb_\w+|cgate\d)\}", (loop.DECKS / "fit_core.sp").read_text()))
    assert given == used and len(used) == 52


def test_fit_state_leaves_out_the_gate_and_buffers():
    state = {"vdd": 0.7, "xcore.xlogic.xb_fine0.mid": 0.1, "xcore.xgate.e0": 0.0, "q3": 0.2, "xcore.ph0": 0.3,
             "xcore.out_en": 0.0, "xcore.fine0": 0.7}
    assert loop.fit_state(state) == {"vdd": 0.7, "xcore.ph0": 0.3, "xcore.fine0": 0.7}


def test_workers_from_the_given_cores(monkeypatch):
    monkeypatch.delenv("LOOP_WORKERS", raising=False)
    monkeypatch.setattr(loop.os, "sched_getaffinity", lambda pid: {0, 2, 3, 5, 7})
    assert loop.workers(3) == 3
    assert loop.workers(8) == 5
    assert loop.workers(1) == 1


def test_workers_override(monkeypatch):
    monkeypatch.setattr(loop.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setenv("LOOP_WORKERS", "2")
    assert loop.workers(3) == 2
    assert loop.workers(1) == 1
    monkeypatch.setenv("LOOP_WORKERS", "6")
    assert loop.workers(5) == 5


@pytest.mark.parametrize("given", ["", "0", "two", "-1", "1.5"])
def test_workers_garbled_override_fails(monkeypatch, given):
    monkeypatch.setenv("LOOP_WORKERS", given)
    with pytest.raises(spice.RunError):
        loop.workers(3)


def test_workers_of_no_runs_fails(monkeypatch):
    monkeypatch.setenv("LOOP_WORKERS", "2")
    with pytest.raises(ValueError):
        loop.workers(0)


class Reached(Exception):
    pass


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_bench_runs_at_every_corner(monkeypatch, tmp_path, corner):
    for name, value in {"CORNER": corner, "VDD": "0.7", "TEMP": "25", "DIR": str(tmp_path), "HEADER": "h.sp",
                        "NETLIST": "n.sp", "RES_SCALE": "1", "CAP_SCALE": "1"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    for name in ("OSDI", "COSIM"):
        path = tmp_path / name
        path.write_text("")
        monkeypatch.setattr(loop, name, path)

    def fit(setting):
        assert setting["corner"] == corner
        raise Reached

    monkeypatch.setattr(loop, "find_band", fit)
    with pytest.raises(Reached):
        loop.main()


def test_buffer_load_deck_starts_from_the_held_levels(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    setting = {"header": tmp_path / "header.spice", "netlist": netlist, "dir": tmp_path}
    text = loop.buffer_load_deck(setting)
    assert ".nodeset v(xlow.mid)={vdd} v(low)=0 v(xhigh.mid)=0 v(high)={vdd}" in text
    assert "Xlow 0 low vdd 0 logic_buffer" in text and "Xhigh vdd high vdd 0 logic_buffer" in text
