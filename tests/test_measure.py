from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 250e6
N = 16
F_OUT = N * F_REF


def ring_edges(phase, periods=32):
    """Edges at k / F_OUT moved by phase(k) radians (positive = late)."""
    k = np.arange(periods * N)
    return k / F_OUT + phase(k) / (2 * np.pi * F_OUT)


# RAW FILES

@pytest.mark.parametrize("name", ["measure_rc.raw", "measure_rc_ascii.raw"])
def test_read_raw_rc_deck(name):
    data = measure.read_raw(CASES / name)
    assert sorted(data) == ["time", "v(a)", "v(b)"]
    assert data["time"].size == 132
    assert data["time"][-1] == pytest.approx(2e-9)
    assert data["v(a)"][0] == 0.0
    assert data["v(b)"][0] == pytest.approx(0.7)


def test_read_raw_binary_matches_ascii():
    binary = measure.read_raw(CASES / "measure_rc.raw")
    text = measure.read_raw(CASES / "measure_rc_ascii.raw")
    for name in binary:
        np.testing.assert_allclose(binary[name], text[name], rtol=1e-14, atol=1e-20)


def test_rc_deck_edges():
    # 0.7 V step with a 20 ps ramp into RC = 100 ps crosses 50 % at 0.2 ns + 20 ps + 59.5 ps
    data = measure.read_raw(CASES / "measure_rc.raw")
    time, a, b = data["time"], data["v(a)"], data["v(b)"]
    np.testing.assert_allclose(measure.crossings(time, a, 0.35, "rise"), [279.5e-12, 1279.5e-12], atol=1e-12)
    np.testing.assert_allclose(measure.crossings(time, b, 0.35, "fall"), [279.5e-12, 1279.5e-12], atol=1e-12)
    np.testing.assert_allclose(measure.diff_crossings(time, a, b, "rise"), [279.5e-12, 1279.5e-12], atol=1e-12)
    assert measure.diff_crossings(time, b, a, "rise")[0] > 700e-12


def test_read_raw_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("name, cut", [("measure_rc.raw", 100), ("measure_rc_ascii.raw", 200)])
def test_read_raw_truncated(tmp_path, name, cut):
    data = (CASES / name).read_bytes()
    (tmp_path / name).write_bytes(data[:-cut])
    with pytest.raises(ValueError, match="truncated"):
        measure.read_raw(tmp_path / name)


def test_read_raw_garbled(tmp_path):
    (tmp_path / "text.raw").write_text("* a netlist, not a raw file\nR1 a b 1k\n")
    with pytest.raises(ValueError, match="not an ngspice raw file"):
        measure.read_raw(tmp_path / "text.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(ValueError):
        measure.read_raw(tmp_path / "empty.raw")
    data = (CASES / "measure_rc_ascii.raw").read_bytes()
    (tmp_path / "tail.raw").write_bytes(data + b"garbage\n")
    with pytest.raises(ValueError, match="unexpected data"):
        measure.read_raw(tmp_path / "tail.raw")
    (tmp_path / "numbering.raw").write_bytes(data.replace(b"\n 5\t", b"\n 7\t"))
    with pytest.raises(ValueError, match="point 5 is numbered 7"):
        measure.read_raw(tmp_path / "numbering.raw")
    (tmp_path / "variables.raw").write_bytes(data.replace(b"No. Variables: 3", b"No. Variables: 4"))
    with pytest.raises(ValueError, match="3 variables listed"):
        measure.read_raw(tmp_path / "variables.raw")
    (tmp_path / "sweep.raw").write_bytes(data.replace(b"\ttime\ttime", b"\tv-sweep\tvoltage"))
    with pytest.raises(ValueError, match="not a transient"):
        measure.read_raw(tmp_path / "sweep.raw")


def test_read_raw_complex():
    with pytest.raises(ValueError, match="complex data .* real transient data expected"):
        measure.read_raw(CASES / "measure_rc_ac.raw")


# EDGES

def test_crossings_sine():
    time = np.linspace(0, 3.6e-9, 3601)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * time)
    np.testing.assert_allclose(measure.crossings(time, v, 0.35, "rise"), [1e-9, 2e-9, 3e-9], atol=1e-15)
    np.testing.assert_allclose(measure.crossings(time, v, 0.35, "fall"), [0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9], atol=1e-15)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 0.0])
    assert measure.crossings(time, v, 0.6, "rise") == pytest.approx([1.5])
    assert measure.crossings(time, v, 0.3, "rise") == pytest.approx([1.125])
    assert measure.crossings(time, v, 0.6, "fall") == pytest.approx([2.4])


def test_crossings_no_edge_at_start():
    time = np.linspace(0, 2e-9, 2001)
    v = np.cos(2 * np.pi * 1e9 * time)
    np.testing.assert_allclose(measure.crossings(time, v, 0.0, "rise"), [0.75e-9, 1.75e-9], atol=1e-15)
    np.testing.assert_allclose(measure.crossings(time, v, 0.0, "fall"), [0.25e-9, 1.25e-9], atol=1e-15)
    assert measure.crossings(time, -v, 0.0, "fall")[0] == pytest.approx(0.75e-9)


def test_crossings_hysteresis():
    # Rising ramp with a ripple that crosses 0.5 five times near t = 1
    time = np.linspace(0, 2, 2001)
    v = 0.5 * time + 0.02 * np.sin(2 * np.pi * 20 * time)
    plain = measure.crossings(time, v, 0.5, "rise")
    assert plain.size == 3
    assert measure.crossings(time, v, 0.5, "fall").size == 2
    assert measure.crossings(time, v, 0.5, "rise", hysteresis=0.1) == pytest.approx(plain[-1:])
    assert measure.crossings(time, v, 0.5, "fall", hysteresis=0.1).size == 0

    # A dip to 0.48 after the edge must not arm a second one, nor a rise to 0.52 a fall
    time = np.arange(6.0)
    assert measure.crossings(time, [0.0, 0.6, 0.48, 0.6, 0.0, 0.0], 0.5, "rise", 0.1) == pytest.approx([0.8333333])
    assert measure.crossings(time, [1.0, 0.4, 0.52, 0.4, 1.0, 1.0], 0.5, "fall", 0.1) == pytest.approx([0.8333333])


@pytest.mark.parametrize("time, v, edge, message", [
    ([0, 1, 2], [0, 1], "rise", "same length"),
    ([0, 2, 1], [0, 1, 0], "rise", "decrease"),
    ([0, 1, 2], [0, np.nan, 1], "rise", "NaN"),
    ([0, 1, 2], [0, 1, 0], "up", "edge"),
])
def test_crossings_bad_input(time, v, edge, message):
    with pytest.raises(ValueError, match=message):
        measure.crossings(time, v, 0.5, edge)


def test_diff_crossings():
    time = np.linspace(0, 3e-9, 3001)
    swing = 0.2 * np.sin(2 * np.pi * 1e9 * time)
    vp, vn = 0.3 + swing, 0.3 - swing
    np.testing.assert_allclose(measure.diff_crossings(time, vp, vn, "rise"), [1e-9, 2e-9], atol=1e-15)
    np.testing.assert_allclose(measure.diff_crossings(time, vn, vp, "rise"), [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-15)
    np.testing.assert_allclose(measure.diff_crossings(time, vp, vn, "fall"), [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-15)


# FREQUENCY AND PHASE

def test_freq_error_sign_and_size():
    edges = np.arange(2000) / (F_OUT * (1 + 100e-6))
    assert measure.freq_error_ppm(edges, F_OUT, 64 / F_REF) == pytest.approx(100, abs=1e-3)
    edges = np.arange(2000) / (F_OUT * (1 - 200e-6))
    assert measure.freq_error_ppm(edges, F_OUT, 64 / F_REF) == pytest.approx(-200, abs=1e-3)


def test_freq_error_window():
    # 1000 ppm fast at first, then 40 ppm slow over the last 100 reference cycles
    early = np.arange(1000) / (F_OUT * (1 + 1000e-6))
    late = early[-1] + np.arange(1, 100 * N + 1) / (F_OUT * (1 - 40e-6))
    edges = np.concatenate([early, late])
    assert measure.freq_error_ppm(edges, F_OUT, 64 / F_REF) == pytest.approx(-40, abs=0.01)
    assert measure.freq_error_ppm(edges, F_OUT, 2000 / F_OUT) > 100


def test_freq_error_window_keeps_whole_cycles():
    # A 2 ps ripple at f_ref must not bias a window of whole reference cycles, even with
    # the edge one window back slightly early
    edges = ring_edges(lambda k: 0.05 * np.sin(2 * np.pi * k / N + 0.4), periods=100)
    edges[-1] += 1e-15
    assert measure.freq_error_ppm(edges, F_OUT, 64 / F_REF) == pytest.approx(0, abs=0.01)


def test_freq_error_short_record():
    with pytest.raises(ValueError, match="shorter"):
        measure.freq_error_ppm(np.arange(100) / F_OUT, F_OUT, 64 / F_REF)
    with pytest.raises(ValueError, match="at least 2"):
        measure.freq_error_ppm([1e-9], F_OUT, 64 / F_REF)


def reference_and_ring(offsets, periods=8):
    """Reference edges at 4 ns and N ring edges a cycle, moved by offsets[k] seconds."""
    refs = np.arange(periods + 1) / F_REF
    grid = (np.arange(periods * N) / F_OUT)
    return refs, grid + np.resize(offsets, grid.size)


def test_phase_error_late_and_early():
    refs, ring = reference_and_ring([3e-12])
    np.testing.assert_allclose(measure.phase_error(ring, refs, N), 3e-12, atol=1e-18)
    np.testing.assert_allclose(measure.phase_error(ring, refs, N, "ui"), 3e-12 * F_OUT, atol=1e-9)
    refs, ring = reference_and_ring([-5e-12])
    np.testing.assert_allclose(measure.phase_error(ring, refs, N), -5e-12, atol=1e-18)


def test_phase_error_cycle_mean():
    # Edges 4 ps late and 2 ps early in turn, plus 1 ps more each cycle
    refs, ring = reference_and_ring([4e-12, -2e-12])
    ring = ring + np.repeat(np.arange(8) * 1e-12, N)
    np.testing.assert_allclose(measure.phase_error(ring, refs, N), 1e-12 + np.arange(8) * 1e-12, atol=1e-18)


def test_phase_error_near_half_period():
    # 0.47 and 0.51 UI in turn: nearest-grid offsets would give -0.01 UI
    ui = 1 / F_OUT
    refs, ring = reference_and_ring([0.47 * ui, 0.51 * ui])
    np.testing.assert_allclose(measure.phase_error(ring, refs, N, "ui"), 0.49, atol=1e-9)
    refs, ring = reference_and_ring([0.51 * ui, 0.47 * ui])
    np.testing.assert_allclose(measure.phase_error(ring, refs, N, "ui"), 0.49, atol=1e-9)


def test_phase_error_missing_edges():
    refs, ring = reference_and_ring([0.0])
    ring = ring[(ring < 2 / F_REF) | (ring >= 3 / F_REF)]
    with pytest.raises(ValueError, match="cycle 2"):
        measure.phase_error(ring, refs, N)
    refs, ring = reference_and_ring([0.0])
    with pytest.raises(ValueError, match="unit"):
        measure.phase_error(ring, refs, N, "deg")


def test_phase_drift():
    phase = np.concatenate([np.full(36, 50e-12), np.full(32, 1e-12), np.full(32, 3e-12)])
    assert measure.phase_drift_ps(phase) == pytest.approx(2.0)
    assert measure.phase_drift_ps(phase[::-1][:64]) == pytest.approx(2.0)
    assert measure.phase_drift_ps(phase, cycles=8) == pytest.approx(0.0)


def test_phase_drift_short():
    with pytest.raises(ValueError, match="64 cycles"):
        measure.phase_drift_ps(np.zeros(63))
    with pytest.raises(ValueError, match="even"):
        measure.phase_drift_ps(np.zeros(100), cycles=63)


# REFERENCE SPUR

def test_spur_sine_at_f_ref():
    edges = ring_edges(lambda k: 0.02 * np.sin(2 * np.pi * k / N + 0.3))
    assert measure.spur_dbc(edges, F_REF, F_OUT) == pytest.approx(20 * np.log10(0.01), abs=0.3)


def test_spur_double_amplitude():
    one = measure.spur_dbc(ring_edges(lambda k: 0.01 * np.cos(2 * np.pi * k / N)), F_REF, F_OUT)
    two = measure.spur_dbc(ring_edges(lambda k: 0.02 * np.cos(2 * np.pi * k / N)), F_REF, F_OUT)
    assert two - one == pytest.approx(6.02, abs=0.05)


def test_spur_harmonic_both_orders():
    def tones(first, second):
        return lambda k: first * np.sin(2 * np.pi * k / N) + second * np.sin(4 * np.pi * k / N + 1.0)

    levels = measure.sidebands_dbc(ring_edges(tones(0.004, 0.03)), F_REF, F_OUT)
    assert levels[0] == pytest.approx(20 * np.log10(0.002), abs=0.3)
    assert levels[1] == pytest.approx(20 * np.log10(0.015), abs=0.3)
    assert measure.spur_dbc(ring_edges(tones(0.004, 0.03)), F_REF, F_OUT) == pytest.approx(20 * np.log10(0.015), abs=0.3)
    assert measure.spur_dbc(ring_edges(tones(0.03, 0.004)), F_REF, F_OUT) == pytest.approx(20 * np.log10(0.015), abs=0.3)


def test_spur_at_half_the_output_rate():
    # Alternate edges 0.02 rad late and early: a tone at N / 2 times f_ref with no image
    levels = measure.sidebands_dbc(ring_edges(lambda k: 0.02 * np.cos(np.pi * k)), F_REF, F_OUT)
    assert levels[N // 2 - 1] == pytest.approx(20 * np.log10(0.01), abs=0.05)
    assert np.argmax(levels) == N // 2 - 1


def test_spur_sawtooth():
    # Sampled ramp of height A over one reference period: harmonic h has peak A / (N sin(pi h / N))
    height = 0.1
    levels = measure.sidebands_dbc(ring_edges(lambda k: height * (k % N) / N), F_REF, F_OUT)
    for h in (1, 2, 3):
        assert levels[h - 1] == pytest.approx(20 * np.log10(height / (2 * N * np.sin(np.pi * h / N))), abs=0.05)
    assert np.argmax(levels) == 0


def test_spur_ignores_frequency_offset():
    def phase(k):
        return 0.02 * np.sin(2 * np.pi * k / N) + 2 * np.pi * 30e-6 * k

    edges = ring_edges(phase)
    assert measure.spur_dbc(edges, F_REF, F_OUT) == pytest.approx(20 * np.log10(0.01), abs=0.3)


def test_spur_partial_period():
    # 2.5 periods are cut to the last two whole ones, which leaves out the start-up step
    def phase(k):
        return 0.02 * np.sin(2 * np.pi * k / N) + 0.5 * (k < N)

    edges = ring_edges(phase, periods=3)[N // 2:]
    assert measure.spur_dbc(edges, F_REF, F_OUT) == pytest.approx(20 * np.log10(0.01), abs=0.3)


def test_spur_bad_input():
    with pytest.raises(ValueError, match="fewer than two"):
        measure.spur_dbc(np.arange(2 * N - 1) / F_OUT, F_REF, F_OUT)
    with pytest.raises(ValueError, match="not an integer"):
        measure.spur_dbc(np.arange(10 * N) / F_OUT, F_REF, 16.5 * F_REF)
    both_edges = np.arange(20 * N) / (2 * F_OUT)
    with pytest.raises(ValueError, match="edge rate"):
        measure.spur_dbc(both_edges, F_REF, F_OUT)
    with pytest.raises(ValueError, match="no phase modulation"):
        measure.spur_dbc(np.arange(4 * N) * 0.25, 0.25, 4.0)


# WORST CASE

def test_worst_both_orders():
    assert measure.worst([1.0, 3.0]) == 3.0
    assert measure.worst([3.0, 1.0]) == 3.0
    assert measure.worst([1.0, 3.0], larger_is_worse=False) == 1.0
    assert measure.worst([3.0, 1.0], larger_is_worse=False) == 1.0


def test_worst_by_key():
    figures = {"tt": -38.0, "ss": -33.5, "ff": -41.0}
    assert measure.worst(figures.items(), key=lambda item: item[1]) == ("ss", -33.5)
    assert measure.worst(reversed(list(figures.items())), key=lambda item: item[1]) == ("ss", -33.5)
    assert measure.worst(figures.items(), key=lambda item: item[1], larger_is_worse=False) == ("ff", -41.0)


def test_worst_bad_input():
    with pytest.raises(ValueError, match="no values"):
        measure.worst([])
    with pytest.raises(ValueError, match="NaN"):
        measure.worst([1.0, float("nan"), 2.0])


# RING WAVEFORM

def ring_node(time, shift, crossing_level):
    """A 4 GHz node from 0.02 to 0.42 V with straight 20 ps edges, ph5 when shift is half a period.
    crossing_level moves its high time, so complementary nodes meet there."""
    phase = ((time - shift) * F_OUT) % 1.0
    edge = 20e-12 / 0.6 * F_OUT  # 20-80 % in 20 ps
    duty = 0.5 + 2 * (crossing_level - 0.22) / 0.4 * edge
    up = np.clip((phase - 0.25 + 0.5 * edge) / edge, 0, 1)
    down = np.clip((0.25 + duty + 0.5 * edge - phase) / edge, 0, 1)
    return 0.02 + 0.4 * np.minimum(up, down)


@pytest.mark.parametrize("level", [0.18, 0.26])
def test_ring_waveform_levels_and_edges(level):
    time = np.arange(0, 3e-9, 0.1e-12)
    node = ring_node(time, 0.0, level)
    other = ring_node(time, 0.5 / F_OUT, level)
    found = measure.ring_waveform(time, node, other)
    assert found["high"] == pytest.approx(0.42, abs=1e-3)
    assert found["low"] == pytest.approx(0.02, abs=1e-3)
    assert found["crossing"] == pytest.approx(level, abs=2e-3)
    assert found["rise"] == pytest.approx(20e-12, rel=0.01)
    assert found["fall"] == pytest.approx(20e-12, rel=0.01)


def test_ring_waveform_refuses_a_flat_node():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError, match="crossings"):
        measure.ring_waveform(time, np.full(time.size, 0.2), np.full(time.size, 0.1))
    with pytest.raises(ValueError, match="same length"):
        measure.ring_waveform(time, time[:-1], time)


# DETECTOR POINT

def test_nearest_offsets_sign():
    edges = np.arange(10) * 250e-12
    offsets = measure.nearest_offsets(edges, [1.02e-9, 0.98e-9, 1.2e-9])
    assert offsets == pytest.approx([-20e-12, 20e-12, 50e-12])


def test_nearest_offsets_outside():
    with pytest.raises(ValueError, match="outside"):
        measure.nearest_offsets(np.arange(10) * 250e-12, [3e-9])
    with pytest.raises(ValueError, match="non-empty"):
        measure.nearest_offsets(np.arange(10) * 250e-12, [])


# SKIP TONES

def test_skip_tone_of_a_known_tone():
    # One tone at f_ref / 4 and a larger one at f_ref, which is the reference spur and not a skip tone
    def phase(k):
        return 0.01 * np.sin(2 * np.pi * k / (4 * N)) + 0.05 * np.sin(2 * np.pi * k / N)

    tones = measure.skip_tones_dbc(ring_edges(phase, periods=8), F_REF, F_OUT, 4)
    assert tones.size == 2 * N - N // 2
    assert tones.max() == pytest.approx(20 * np.log10(0.005), abs=0.3)
    assert tones[0] == pytest.approx(20 * np.log10(0.005), abs=0.3)


def test_skip_tone_worst_both_orders():
    def tones(first, second):
        return lambda k: first * np.sin(2 * np.pi * k / (4 * N)) + second * np.sin(6 * np.pi * k / (4 * N) + 0.4)

    for first, second in ((0.004, 0.02), (0.02, 0.004)):
        levels = measure.skip_tones_dbc(ring_edges(tones(first, second), periods=8), F_REF, F_OUT, 4)
        assert measure.worst(levels) == pytest.approx(20 * np.log10(0.01), abs=0.3)
        assert levels[0] == pytest.approx(20 * np.log10(first / 2), abs=0.3)
        assert levels[2] == pytest.approx(20 * np.log10(second / 2), abs=0.3)


def test_skip_tone_of_one_cycle_in_four():
    # A phase step of a held for one reference cycle in four: a rectangle of duty 1/4, whose
    # harmonic h peaks at 2 a sin(pi h / 4) / (pi h), with f_ref itself left out
    step = 0.02
    levels = measure.skip_tones_dbc(ring_edges(lambda k: step * ((k % (4 * N)) >= 3 * N), periods=8), F_REF, F_OUT, 4)
    for h, level in zip((1, 2, 3, 5), levels):
        assert level == pytest.approx(20 * np.log10(step * abs(np.sin(np.pi * h / 4)) / (np.pi * h)), abs=0.1)


def test_skip_tone_bad_input():
    edges = ring_edges(lambda k: 0.01 * np.sin(2 * np.pi * k / (4 * N)), periods=8)
    with pytest.raises(ValueError, match="whole number"):
        measure.skip_tones_dbc(edges, F_REF, F_OUT, 2.5)
    with pytest.raises(ValueError, match="fewer than two"):
        measure.skip_tones_dbc(edges[:6 * N], F_REF, F_OUT, 4)
    with pytest.raises(ValueError, match="not f_out"):
        measure.skip_tones_dbc(edges * 1.05, F_REF, F_OUT, 4)


# EDGE MATCH

def test_edge_mismatch_of_known_offsets_both_orders():
    base = 1e-9 + 250e-12 * np.arange(12)
    shifted = base + np.where(np.arange(12) == 5, 0.3e-12, 0.1e-12)
    for first, second in ((base, shifted), (shifted, base)):
        assert measure.edge_mismatch(first, second, 1.2e-9, 3.5e-9) == pytest.approx(0.3e-12, abs=1e-18)


def test_edge_mismatch_takes_the_worst_sign_and_place():
    base = 1e-9 + 250e-12 * np.arange(12)
    early = base - np.where(np.arange(12) == 3, 0.5e-12, 0.2e-12)
    late = base + np.where(np.arange(12) == 8, 0.4e-12, 0.0)
    assert measure.edge_mismatch(base, early, 1.2e-9, 3.5e-9) == pytest.approx(0.5e-12, abs=1e-18)
    assert measure.edge_mismatch(late, base, 1.2e-9, 3.5e-9) == pytest.approx(0.4e-12, abs=1e-18)


def test_edge_mismatch_pairs_across_the_window_ends():
    base = 1e-9 + 250e-12 * np.arange(12)
    # The partner of the first edge in the window lies just before the window start
    assert measure.edge_mismatch(base + 0.2e-12, base, base[2] + 0.1e-12, 3.5e-9) == pytest.approx(0.2e-12, abs=1e-18)


def test_edge_mismatch_fails_on_a_missing_or_extra_edge():
    base = 1e-9 + 250e-12 * np.arange(12)
    with pytest.raises(ValueError, match="no partner"):
        measure.edge_mismatch(base, np.delete(base, 6), 1.2e-9, 3.5e-9)
    with pytest.raises(ValueError, match="no partner"):
        measure.edge_mismatch(np.delete(base, 6), base, 1.2e-9, 3.5e-9)
    with pytest.raises(ValueError, match="no partner"):
        measure.edge_mismatch(np.sort(np.append(base, base[6] + 125e-12)), base, 1.2e-9, 3.5e-9)


def test_edge_mismatch_fails_on_garbled_input():
    base = 1e-9 + 250e-12 * np.arange(12)
    with pytest.raises(ValueError):
        measure.edge_mismatch(base[::-1], base, 1.2e-9, 3.5e-9)
    with pytest.raises(ValueError):
        measure.edge_mismatch(base, base[:2], 1.2e-9, 3.5e-9)
    with pytest.raises(ValueError, match="empty"):
        measure.edge_mismatch(base, base, 3.5e-9, 1.2e-9)
    with pytest.raises(ValueError, match="in the window"):
        measure.edge_mismatch(base, base, 5e-9, 6e-9)


# DIVIDER COUNT

def divided_edges(n, cycles, phase=0.3):
    """Rising edges of a ring of n cycles a reference period divided by 8, from a reference edge at 0."""
    period = 1 / (n * F_REF) * 8
    return (phase + np.arange(int(n * cycles / 8) + 2)) * period


REFS = np.arange(11) / F_REF


@pytest.mark.parametrize("n", [14, 16, 18])
def test_divider_errors_of_an_unbroken_clock(n):
    for phase in (0.01, 0.3, 0.99):
        assert measure.divider_errors(divided_edges(n, 10, phase), REFS, n / 8) == 0


def test_divider_errors_at_n18_count_two_and_three():
    edges = divided_edges(18, 10)
    counts = np.histogram(edges, bins=REFS)[0]
    assert set(counts) == {2, 3}
    assert measure.divider_errors(edges, REFS, 18 / 8) == 0
    assert measure.divider_errors(edges, REFS, 2) > 0


def test_divider_errors_count_a_missing_and_an_extra_edge():
    edges = divided_edges(16, 10)
    inside = np.flatnonzero(edges > REFS[6])[0]
    assert measure.divider_errors(np.delete(edges, inside), REFS, 2) == 4
    extra = np.sort(np.append(edges, edges[inside] + 0.5e-9))
    assert measure.divider_errors(extra, REFS, 2) == 4


def test_divider_errors_fail_on_garbled_input():
    edges = divided_edges(16, 10)
    with pytest.raises(ValueError):
        measure.divider_errors(edges[::-1], REFS, 2)
    with pytest.raises(ValueError):
        measure.divider_errors(edges, REFS[::-1], 2)
    with pytest.raises(ValueError, match="positive"):
        measure.divider_errors(edges, REFS, 0)
    with pytest.raises(ValueError):
        measure.divider_errors(np.append(edges, np.nan), REFS, 2)
