import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "cosim"))
import digital
import ftl_smoke

POL = "Vpol pol 0 PWL(0 0.7 121.3n 0.7 121.32n 0 204n 0 204.02n 0.7)"
FRACTION = "+ d_frac d_zero d_frac d_frac d_zero"


@pytest.fixture(scope="module")
def library():
    ftl_smoke.build()


def run_variant(tmp_path, old, new):
    text = ftl_smoke.DECK.read_text()
    assert text.count(old) == 1
    deck = tmp_path / "ftl_smoke.sp"
    deck.write_text(text.replace(old, new))
    return digital.run_deck(deck, ftl_smoke.VCD, tmp_path / "run", "d_clk_ref", ftl_smoke.STOP)


def test_smoke_deck(library, tmp_path):
    traces = digital.run_deck(ftl_smoke.DECK, ftl_smoke.VCD, tmp_path, "d_clk_ref", ftl_smoke.STOP)
    figures = ftl_smoke.check(traces)
    assert figures["latency_cycles"] == 4
    assert figures["fine_average"] == pytest.approx(37.6875, abs=0.01)


def test_inverted_decision_fails(library, tmp_path):
    traces = run_variant(tmp_path, POL, "Vpol pol 0 PWL(0 0 121.3n 0 121.32n 0.7 204n 0.7 204.02n 0)")
    with pytest.raises(ValueError, match=r"edge 19: fine 36, one of \[38\]"):
        ftl_smoke.check(traces)


def test_reordered_fraction_fails(library, tmp_path):
    traces = run_variant(tmp_path, FRACTION, "+ d_zero d_frac d_frac d_zero d_frac")
    with pytest.raises(ValueError, match="averages 37.4"):
        ftl_smoke.check(traces)


def test_one_cycle_late_fails(library, tmp_path):
    traces = run_variant(tmp_path, ftl_smoke.main_source(), ftl_smoke.main_source(shift=1))
    with pytest.raises(ValueError, match=r"edge 19: fine 37, one of \[38\]"):
        ftl_smoke.check(traces)


def test_deck_detector_matches_its_schedule():
    assert ftl_smoke.main_source() in ftl_smoke.DECK.read_text()
    assert [k for k in range(10, 50) if ftl_smoke.gap(k)][:2] == [11, 15]
    assert ftl_smoke.early(15) and not ftl_smoke.early(13) and not ftl_smoke.early(23) and ftl_smoke.early(21)


def test_missing_output_fails(library, tmp_path):
    text = ftl_smoke.DECK.read_text().replace(" pw1 pw0 > build", " > build")
    deck = tmp_path / "ftl_smoke.sp"
    deck.write_text(text)
    traces = digital.run_deck(deck, ftl_smoke.VCD, tmp_path / "run", "d_clk_ref", ftl_smoke.STOP)
    with pytest.raises(KeyError, match="pw1"):
        ftl_smoke.check(traces)


def test_hold_check_rejects_other_values():
    ftl_smoke.check_hold({"fine": 37, "band": 11, "pw": 0, "inj_en": 1, "out_en": 0}, "reset")
    with pytest.raises(ValueError):
        ftl_smoke.check_hold({"fine": 37, "band": 11, "pw": 0, "inj_en": 0, "out_en": 0}, "reset")
    with pytest.raises(ValueError):
        ftl_smoke.check_hold({"fine": 64, "band": 16, "pw": 0, "inj_en": 1, "out_en": 0}, "reset")
