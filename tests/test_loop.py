import math
import re
from pathlib import Path

import numpy as np
import pytest

import core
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


# TEN-CYCLE RUNS

VDD = 0.7
REF = 1 / loop.F_REF
T_REF = 1.1e-9


def dsm(level, clocks):
    """A first-order modulator's integer codes at each clock for a level that may change between clocks."""
    residue, codes = 0.0, []
    for moment in clocks:
        value = level(moment)
        whole, residue = divmod(residue + value, 1.0)
        codes.append(int(whole))
    return np.array(codes)


def ten_cycle_raw(level, dropped=None, skipped=(1, 5, 9)):
    """A whole-deck run of ten counted cycles after one lead cycle: ring, reference, pulses on every edge but
    the skipped ones (counted from the first edge), clk_div, decisions and the fine pins of a level modulated
    on ring/4."""
    stop = T_REF + (loop.LEAD_CYCLES + loop.TRANSISTOR_CYCLES + 0.25) * REF
    time = np.arange(0, stop, 1e-12)
    ring = np.sin(2 * np.pi * loop.F_OUT * (time - T_REF - 30e-12))
    if dropped is not None:
        inside = (time > T_REF + dropped * REF + 1e-9) & (time < T_REF + dropped * REF + 1e-9 + 1 / loop.F_OUT)
        ring[inside] = -1.0
    raw = {"time": time, "v(xcore.ph0)": 0.2 + 0.2 * ring, "v(xcore.ph5)": 0.2 - 0.2 * ring}
    raw["v(ref_in)"] = VDD * (((time - T_REF) % REF < REF / 2) & (time >= T_REF))
    pulse = np.zeros(time.size)
    for k in range(loop.LEAD_CYCLES + loop.TRANSISTOR_CYCLES + 1):
        if k not in skipped:
            pulse[(time > T_REF + k * REF + 20e-12) & (time < T_REF + k * REF + 45e-12)] = 0.5
    raw["v(xcore.inj)"], raw["v(xcore.injb)"] = pulse, 0.5 - pulse
    raw["v(clk_div)"] = VDD * ((np.floor((time - 0.1e-9) * loop.F_OUT / 4) % 2) == 0)
    raw["v(d_main)"] = np.full(time.size, VDD)
    raw["v(d_pol)"] = np.full(time.size, VDD)
    clocks = 0.1e-9 + np.arange(0, stop, 4 / loop.F_OUT)
    codes = dsm(level, clocks)
    code = codes[np.clip(np.searchsorted(clocks, time, side="right") - 1, 0, None)]
    for k in range(7):
        raw[f"v(fine{k}_l)"] = VDD * ((code >> k) & 1).astype(float)
    return raw


def stepped(preset, step):
    """The preset to counted cycle 4, then one step at counted cycle 5 and another at counted cycle 9."""
    start = T_REF + loop.LEAD_CYCLES * REF
    return lambda moment: preset + step * (int(moment >= start + 4 * REF) + int(moment >= start + 8 * REF))


SETTING = {"vdd": VDD}


@pytest.mark.parametrize("name, intended, step, errors", [
    ("fast", 54.5, 0.25, 0), ("slow", 56.5, -0.25, 0),
    ("fast", 54.5, 0.0, 1), ("slow", 56.5, 0.0, 1),
    ("fast", 54.5, -0.25, 1), ("slow", 56.5, 0.25, 1)])
def test_ten_cycle_run_judges_the_code_move(name, intended, step, errors):
    offset = -1 if name == "fast" else 1
    found = loop.ten_cycle_figures(SETTING, ten_cycle_raw(stepped(intended, step)), name, intended, offset)
    assert found["errors"] == errors
    assert found[f"transistor_{name}_move_lsb"] == pytest.approx(2 * step * -offset, abs=0.13)
    assert found[f"transistor_{name}_code_start"] == pytest.approx(intended, abs=0.1)
    assert found[f"transistor_{name}_count_errors"] == 0 and found[f"transistor_{name}_divider_errors"] == 0


def test_ten_cycle_run_with_a_fractional_preset_moves_half_an_lsb():
    for intended in (54.23, 54.71):
        found = loop.ten_cycle_figures(SETTING, ten_cycle_raw(stepped(loop.preset_value(intended), 0.25)), "fast",
                                       intended, -1)
        assert 0.25 < found["transistor_fast_move_lsb"] < 0.75 and found["errors"] == 0


def test_ten_cycle_run_refuses_a_preset_off_the_intended_code():
    with pytest.raises(spice.RunError, match="counted cycles 1 to 4"):
        loop.ten_cycle_figures(SETTING, ten_cycle_raw(stepped(54.7, 0.25)), "fast", 54.5, -1)


def test_ten_cycle_run_counts_a_missing_ring_cycle():
    found = loop.ten_cycle_figures(SETTING, ten_cycle_raw(stepped(54.5, 0.25), dropped=6), "fast", 54.5, -1)
    assert found["transistor_fast_count_errors"] == 1 and found["errors"] == 1


def test_ten_cycle_run_refuses_gaps_in_other_cycles():
    with pytest.raises(spice.RunError, match="gap decisions"):
        loop.ten_cycle_figures(SETTING, ten_cycle_raw(stepped(54.5, 0.25), skipped=(2, 6, 10)), "fast", 54.5, -1)


def test_move_toward_balance_follows_the_side():
    assert loop.move_toward_balance("fast", 54.5, 55.0) == pytest.approx(0.5)
    assert loop.move_toward_balance("slow", 56.5, 56.0) == pytest.approx(0.5)
    assert loop.move_toward_balance("fast", 54.5, 54.0) == pytest.approx(-0.5)
    assert loop.move_toward_balance("slow", 56.5, 57.0) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        loop.move_toward_balance("balanced", 55.0, 55.0)


def test_run_errors_add_counts_divider_and_move():
    counts = [loop.N] * loop.TRANSISTOR_CYCLES
    assert loop.run_errors(counts, 0, 0.5) == 0
    assert loop.run_errors(counts, 0, 0.2) == 1
    assert loop.run_errors([loop.N + 1] + counts[1:], 3, 0.5) == 4
    with pytest.raises(ValueError):
        loop.run_errors(counts[:9], 0, 0.5)
    with pytest.raises(ValueError):
        loop.run_errors(counts, 0, float("nan"))


def test_straps_end_with_the_test_start_and_long_skip():
    levels = core.straps(7, 55, 12, 0, 1, 16, lock=1, long=0).split()
    assert len(levels) == 35 and levels[-2:] == ["d_one", "d_zero"]
    assert core.straps(7, 55, 12, 0, 1, 16, lock=0, long=1).split()[-2:] == ["d_zero", "d_one"]
    assert core.straps(7, 55, 12, 0, 1, 16).split()[-8:-2] == ["d_zero", "d_one", "d_zero", "d_zero", "d_zero", "d_zero"]


def test_settle_cycles_follow_the_model_lock_at_each_corner():
    assert loop.settle_cycles("tt") == 330 + loop.LOCK_MARGIN
    assert loop.settle_cycles("ss") == 345 + loop.LOCK_MARGIN
    assert loop.settle_cycles("ff") == 428 + loop.LOCK_MARGIN
    with pytest.raises(spice.RunError):
        loop.settle_cycles("nokit")


# BUFFER MATCH

def match_raw(shifts):
    """Buffered phases of both decks as 0 to VDD trapezoids, the core's moved by shifts[(phase, edge)]."""
    time = np.arange(0, 4e-9, 0.25e-12)
    raw = {"time": time}
    for k in loop.MATCH_PHASES:
        for taps in ("xsettling", "xtaps"):
            rise = shifts.get((k, "rise"), 0.0) if taps == "xtaps" else 0.0
            fall = shifts.get((k, "fall"), 0.0) if taps == "xtaps" else 0.0
            phase = (time - k * 25e-12) % 250e-12
            wave = np.clip((phase - 20e-12 - rise) / 10e-12, 0, 1) - np.clip((phase - 145e-12 - fall) / 10e-12, 0, 1)
            raw[f"v({taps}.bph{k})"] = VDD * wave
    return raw


def test_buffer_match_finds_the_worst_phase_and_edge():
    assert loop.buffer_match(match_raw({}), VDD) == pytest.approx(0.0, abs=1e-6)
    assert loop.buffer_match(match_raw({(7, "fall"): 0.3e-12, (0, "rise"): -0.1e-12}), VDD) == pytest.approx(0.3, abs=0.01)
    assert loop.buffer_match(match_raw({(2, "rise"): -0.45e-12, (5, "fall"): 0.2e-12}), VDD) == pytest.approx(0.45, abs=0.01)


def test_buffer_match_fails_on_a_missing_phase():
    raw = match_raw({})
    del raw["v(xtaps.bph5)"]
    with pytest.raises(KeyError):
        loop.buffer_match(raw, VDD)
    raw = match_raw({})
    raw["v(xtaps.bph7)"] = np.zeros(raw["time"].size)
    with pytest.raises(ValueError):
        loop.buffer_match(raw, VDD)


# SKIP PATTERN

REF_PERIOD = 4e-9


def test_injected_cycles_finds_the_skipped_edges():
    refs = 1e-9 + REF_PERIOD * np.arange(9)
    found = np.delete(refs[:-1], [1, 5]) + 40e-12
    assert core.injected_cycles(found, refs).tolist() == [1, 0, 1, 1, 1, 0, 1, 1]


def test_injected_cycles_ignores_a_pulse_late_in_the_cycle():
    refs = 1e-9 + REF_PERIOD * np.arange(3)
    assert core.injected_cycles([refs[0] + 3e-9, refs[1] + 30e-12], refs).tolist() == [0, 1]


def test_gap_cycles_follow_each_skip():
    injected = [1, 0, 1, 1, 1, 0, 1, 1, 1, 0, 1]
    assert core.gap_cycles(injected).tolist() == [2, 6, 10]
    assert core.gap_cycles([0, 1, 1, 1]).tolist() == [1]
    assert core.gap_cycles([1, 1, 1, 0]).tolist() == []


def test_injected_cycles_refuses_garbled_references():
    with pytest.raises(ValueError):
        core.injected_cycles([1e-9], [1e-9])
    with pytest.raises(ValueError):
        core.injected_cycles([1e-9], [5e-9, 1e-9])


# MEASURED LOADS

def gate_raw(loads, vdd=0.7):
    """Currents into ten capacitors driven by full-swing trapezoids at the output rate."""
    period = 1 / loop.F_OUT
    time = np.arange(0, 6 * period, 0.25e-12)
    raw = {"time": time}
    for k, load in enumerate(loads):
        phase = ((time - k * period / 10) % period) / period
        slope = vdd / core.GATE_EDGE
        rising = phase < core.GATE_EDGE / period
        falling = (phase >= 0.5) & (phase < 0.5 + core.GATE_EDGE / period)
        raw[f"i(vmeter{k})"] = load * slope * (rising.astype(float) - falling)
    return raw


def test_gate_loads_known_capacitance():
    loads = [0.5e-15 + 0.1e-15 * k for k in range(10)]
    found = core.gate_loads(gate_raw(loads), 0.7)
    assert found == pytest.approx(loads, rel=0.03)


def test_gate_loads_refuse_a_missing_or_absurd_input():
    raw = gate_raw([1e-15] * 10)
    with pytest.raises(spice.RunError):
        core.gate_loads({"time": raw["time"][:50], **{key: value[:50] for key, value in raw.items() if key != "time"}}, 0.7)
    with pytest.raises(spice.RunError):
        core.gate_loads(gate_raw([1e-15] * 9 + [0.0]), 0.7)
    with pytest.raises(KeyError):
        core.gate_loads({key: value for key, value in raw.items() if key != "i(vmeter3)"}, 0.7)


def impedance(resistance, capacitance):
    return 1 / (1 / resistance + 2j * math.pi * float(core.BUFFER_PROBE) * capacitance)


def test_buffer_loads_known_answers_both_levels():
    low, high = impedance(2000, 0.3e-15), impedance(3000, 0.2e-15)
    log = f"v(low) = {low.real:.9e},{low.imag:.9e}\nv(high) = {high.real:.9e},{high.imag:.9e}\n"
    found = core.buffer_loads(log)
    assert found["low"] == pytest.approx((2000, 0.3e-15), rel=1e-4)
    assert found["high"] == pytest.approx((3000, 0.2e-15), rel=1e-4)


def test_buffer_loads_refuse_a_missing_or_garbled_line():
    low = impedance(2000, 0.3e-15)
    with pytest.raises(spice.RunError):
        core.buffer_loads(f"v(low) = {low.real:.9e},{low.imag:.9e}\n")
    with pytest.raises((spice.RunError, ValueError)):
        core.buffer_loads("v(low) = nonsense,1\nv(high) = 1,1\n")


def test_fit_core_loads_follow_each_code_level():
    loads = {"gate": [0.8e-15 + 0.1e-15 * k for k in range(10)], "buffer": {"low": (2000.0, 0.3e-15), "high": (3000.0, 0.2e-15)}}
    values = dict(re.findall(r"(\w+)=(\S+)", core.fit_core({"band0": 0.7, "fine3": 0.0}, loads)))
    assert float(values["rb_band0"]) == 3000 and float(values["cb_band0"]) == pytest.approx(0.2e-15)
    assert float(values["rb_fine3"]) == 2000 and float(values["rb_pw1"]) == 2000
    assert float(values["cgate0"]) == pytest.approx(0.8e-15) and float(values["cgate9"]) == pytest.approx(1.7e-15)
    assert "rb_out_en" not in values


def test_fit_core_file_takes_every_load_it_is_given():
    loads = {"gate": [0.8e-15] * 10, "buffer": {"low": (2000.0, 0.3e-15), "high": (3000.0, 0.2e-15)}}
    given = set(re.findall(r"(\w+)=", core.fit_core({}, loads)))
    used = set(re.findall(r"\{(rb_\w+|cb_\w+|cgate\d)\}", (core.DECKS / "fit_core.sp").read_text()))
    assert given == used and len(used) == 52


def test_fit_state_leaves_out_the_gate_and_buffers():
    state = {"vdd": 0.7, "xcore.xlogic.xb_fine0.mid": 0.1, "xcore.xtaps.xgate.e0": 0.0, "q3": 0.2, "xcore.ph0": 0.3,
             "xcore.out_en": 0.0, "xcore.fine0": 0.7}
    assert core.fit_state(state) == {"vdd": 0.7, "xcore.ph0": 0.3, "xcore.fine0": 0.7}


def test_workers_from_the_given_cores(monkeypatch):
    monkeypatch.delenv("LOOP_WORKERS", raising=False)
    monkeypatch.setattr(core.os, "sched_getaffinity", lambda pid: {0, 2, 3, 5, 7})
    assert core.workers(3) == 3
    assert core.workers(8) == 5
    assert core.workers(1) == 1


def test_workers_override(monkeypatch):
    monkeypatch.setattr(core.os, "sched_getaffinity", lambda pid: set(range(8)))
    monkeypatch.setenv("LOOP_WORKERS", "2")
    assert core.workers(3) == 2
    assert core.workers(1) == 1
    monkeypatch.setenv("LOOP_WORKERS", "6")
    assert core.workers(5) == 5


@pytest.mark.parametrize("given", ["", "0", "two", "-1", "1.5"])
def test_workers_garbled_override_fails(monkeypatch, given):
    monkeypatch.setenv("LOOP_WORKERS", given)
    with pytest.raises(spice.RunError):
        core.workers(3)


def test_workers_of_no_runs_fails(monkeypatch):
    monkeypatch.setenv("LOOP_WORKERS", "2")
    with pytest.raises(ValueError):
        core.workers(0)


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

    monkeypatch.setattr(core, "find_band", fit)
    with pytest.raises(Reached):
        loop.main()


def test_buffer_load_deck_starts_from_the_held_levels(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    setting = {"header": tmp_path / "header.spice", "netlist": netlist, "dir": tmp_path}
    text = core.buffer_load_deck(setting)
    assert ".nodeset v(xlow.mid)={vdd} v(low)=0 v(xhigh.mid)=0 v(high)={vdd}" in text
    assert "Xlow 0 low vdd 0 logic_buffer" in text and "Xhigh vdd high vdd 0 logic_buffer" in text


# DECK FILES

def corner(tmp_path):
    (tmp_path / "header.sp").write_text("* header\n")
    (tmp_path / "cells.sp").write_text("* cells\n")
    return {"header": tmp_path / "header.sp", "netlist": tmp_path / "cells.sp", "dir": tmp_path, "vdd": VDD, "corner": "tt"}


FIT = {"band": 7, "f0": 4.01e9, "kf": -5.1e6, "k2": 1200.0, "code": 55.48}
SHOT = {"model": (3.4e10, 0.45, 0.12, 1.1e9, 0.01, -0.02, 0.003, 0.004, -0.001, 0.0005),
        "ring": {"frequency": 4.01e9, "rise": 20e-12, "fall": 22e-12, "crossing": 0.21, "low": 0.01, "high": 0.43,
                 "supply": 0.45}}
STATE = {"vdd": VDD, "xcore.vring": 0.45, "xcore.ph0": 0.1, "xcore.xtaps.xgate.e0": 0.0}
LOADS = {"gate": [0.8e-15] * 10, "buffer": {"low": (969.0, 0.22e-15), "high": (1330.0, 0.22e-15)}}


def included(text, folder):
    """Every file that a deck includes, and those that its includes from benches/loop include in turn."""
    paths = [Path(path) for path in re.findall(r'(?m)^\.include "([^"]+)"', text)]
    return paths + [inner for path in paths if path.is_file() and (core.DECKS in path.parents or folder in path.parents)
                    for inner in included(path.read_text(), folder)]


def all_decks(tmp_path):
    setting = corner(tmp_path)
    bias = {f"xbias.{node}": 0.2 for node in core.BIAS_NODES} | {"vbn": 0.3}
    return {"bias": core.bias_deck(setting), "gate": core.gate_load_deck(setting), "buffer": core.buffer_load_deck(setting),
            "sweep": core.sweep_deck(setting, 7, 64), "state": core.sweep_deck(setting, 7, 64, whole=True),
            "start": core.start_deck(setting, 7, STATE, bias), "free": core.free_deck(setting, 7, 32, STATE),
            "free fit": core.free_deck(setting, 7, 32, STATE, LOADS),
            "strength": core.strength_deck(setting, FIT, 1.2e-9, STATE, LOADS),
            "settling": loop.settling_deck(setting, tmp_path / "settling", FIT, SHOT, bias, 0.3)[0],
            "match": loop.match_deck(setting, tmp_path / "match", FIT, SHOT),
            "transistor": loop.transistor_deck(setting, tmp_path / "transistor", 7, 54.48, 16, STATE, 1.1e-9, 4e-8)}


def test_every_deck_fills_its_slots_and_includes_files_that_exist(tmp_path):
    for name, text in all_decks(tmp_path).items():
        assert "${" not in text and "$" not in text.replace("$sourcepath", ""), name
        for path in included(text, tmp_path):
            assert path.is_file() or path.name in ("header.sp", "cells_solvable.spice"), (name, path)
            if path.is_file():
                assert "${" not in path.read_text(), (name, path)
        assert text.rstrip().endswith(".end") and "quit\n.endc" in text, name


def test_deck_slot_left_empty_fails():
    with pytest.raises(KeyError):
        core.fill("transistor.sp", header="h", cells="c")


def test_transistor_deck_starts_in_lock(tmp_path):
    loop.transistor_deck(corner(tmp_path), tmp_path, 7, 54.48, 16, STATE, 1.1e-9, 4e-8, gear=0, long=1)
    control = (tmp_path / "logic.sp").read_text()
    straps = re.search(r"Actrl \[dclk_ref dclk_div dclk_mod drst_n dd_main dd_pol ([^\]]*)\]", control)[1].split()
    assert len(straps) == 35 and straps[-2:] == ["d_one", "d_one"] and straps[2:4] == ["d_zero", "d_zero"]


def element_lines(text, name):
    """Element lines of one subcircuit, continuation lines joined and whitespace made single."""
    body = re.search(rf"(?ms)^\.subckt {name}\b[^\n]*\n(?:\+[^\n]*\n)*(.*?)^\.ends", text)[1]
    lines = []
    for line in body.splitlines():
        line = " ".join(line.split(";")[0].split())
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def test_fit_core_keeps_every_other_instance_of_the_core():
    whole = element_lines((core.NETLISTS / "beaclk_core.sp").read_text(), "beaclk_core")
    fit = element_lines((core.DECKS / "fit_core.sp").read_text(), "beaclk_core_fit")
    buffers = element_lines((core.NETLISTS / "logic_buf.sp").read_text(), "logic_buf")
    replaced = {line for line in fit if re.search(r"\{(rb|cb)_\w+\}", line)}
    clocks = {line for line in fit if line.split()[0] in ("Xb_ref", "Xb_div", "Xb_mod", "Cw_clk_ref", "Cw_clk_div", "Cw_clk_mod")}
    wires = {line for line in fit if re.fullmatch(r"Cw_(\w+) \1 vss \{0\.15f\*cap_scale\}", line)
             and line.split()[1] in {name for name in core.LOGIC_OUTPUTS if name != "out_en"}}
    assert len(replaced) == 42 and len(clocks) == 6 and len(wires) == 21
    assert {line.lower() for line in clocks | wires} <= {line.lower() for line in buffers}

    # The taps lose the gate's enable and outputs, and nothing else.
    taps = [line for line in fit if line.startswith("Xtaps ")]
    core_taps = [line for line in whole if line.startswith("Xtaps ")]
    assert len(taps) == 1 and len(core_taps) == 1
    dropped = ["out_en"] + [f"ph_out{k}" for k in range(10)]
    assert taps[0].split()[:-1] == [word for word in core_taps[0].split()[:-1] if word not in dropped]
    assert taps[0].split()[-1] == "beaclk_taps_fit" and core_taps[0].split()[-1] == "beaclk_taps"
    kept = [line for line in fit if line not in replaced | clocks | wires | set(taps)]
    assert sorted(kept) == sorted(line for line in whole if line.split()[0] not in ("Xlogic", "Xtaps"))


def test_fit_taps_keep_every_other_instance_of_the_taps():
    taps = element_lines((core.NETLISTS / "beaclk_taps.sp").read_text(), "beaclk_taps")
    fit = element_lines((core.DECKS / "fit_core.sp").read_text(), "beaclk_taps_fit")
    loads = [line for line in fit if re.fullmatch(r"Cgate(\d) bph\1 vss \{cgate\1\}", line)]
    assert len(loads) == 10
    assert sorted(line for line in fit if line not in loads) == sorted(line for line in taps if not line.startswith("Xgate "))


def test_settling_taps_carry_the_core_taps_loads():
    taps = element_lines((core.NETLISTS / "beaclk_taps.sp").read_text(), "beaclk_taps")
    settling = element_lines((core.DECKS / "settling_taps.sp").read_text(), "settling_taps")
    for k in loop.MATCH_PHASES:
        node = f"bph{k}"

        def cells(lines, gate):
            found = []
            for line in lines:
                words = line.split()
                if node in words[1:-1] or (words[0].startswith("C") and node in words[1:3]):
                    found.append("capacitor " + words[-1] if words[0].startswith("C") else gate.get(words[-1], words[-1]))
            return sorted(found)

        assert cells(settling, {}) == cells(taps, {"out_gate": "out_gate_input"}), node
    shared = [line for line in settling if line.split()[0].startswith(("Xbuf", "Xpd_", "Cw_"))]
    assert len(shared) == 10 and set(shared) <= set(taps)


# STALLED RUNS

def stub_runs(monkeypatch, failure):
    calls = []

    def run(folder, name, text, minutes=30):
        bound = re.search(r"(?m)^\.tran (\S+)", text)[1]
        calls.append(bound)
        if bound == loop.POWER_STEP and failure:
            raise spice.RunError(f"transistor failed (exit 0): {failure}; see {folder}")
        return "", {"time": np.array([0.0, 1.0])}, 10.0

    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(core, "reached", lambda raw, stop, name: None)
    monkeypatch.setattr(loop, "ten_cycle_figures", lambda *args: {"errors": 0})
    monkeypatch.setattr(loop, "balanced_figures", lambda *args: {"power_mw": 1.0})
    return calls


START = {"grid": (1.0e-9, 250e-12), "lock_error_ui": -0.05, "delay": 30e-12, "band": 7, "balanced": 55.5, "trim": 27,
         "state": STATE}


def test_a_stalled_run_is_made_again_at_the_fine_bound(monkeypatch, tmp_path):
    calls = stub_runs(monkeypatch, "doAnalyses: TRAN:  Timestep too small; time = 3.09e-09")
    figures = loop.transistor_runs(corner(tmp_path), START, ("balanced",))
    assert calls == [loop.POWER_STEP, loop.STEP]
    assert figures["transistor_balanced_bound_ps"] == 1.25 and figures["transistor_balanced_cpu_s"] == 10.0


def test_a_run_that_fails_otherwise_is_not_made_again(monkeypatch, tmp_path):
    calls = stub_runs(monkeypatch, "Error: unknown subckt")
    with pytest.raises(spice.RunError, match="unknown subckt"):
        loop.transistor_runs(corner(tmp_path), START, ("balanced",))
    assert calls == [loop.POWER_STEP]


def test_a_run_that_goes_through_keeps_its_bound(monkeypatch, tmp_path):
    calls = stub_runs(monkeypatch, "")
    figures = loop.transistor_runs(corner(tmp_path), START, ("fast", "slow"))
    assert calls == [loop.STEP] * 2 and figures["transistor_slow_bound_ps"] == 1.25
    assert figures["transistor_errors"] == 0


def test_the_runs_one_lsb_off_take_the_fine_bound_and_the_power_run_the_coarse_one():
    bounds = {name: step for name, *_, step in loop.plan("tt")}
    assert bounds == {"fast": loop.STEP, "slow": loop.STEP, "balanced": loop.POWER_STEP}
    assert {name: step for name, *_, step in loop.plan("ss")}["balanced"] == loop.STEP
    assert {name: step for name, *_, step in loop.plan("ff")}["balanced"] == loop.STEP
