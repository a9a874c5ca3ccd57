import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "cosim"))
import digital
import model_order
import order_check

INSTANCE = "Acounter [d_clk d_clear_n d_inc1 d_inc0] [q5 q4 q3 q2 q1 q0 m1 m0] counter"


@pytest.fixture(scope="module")
def library():
    order_check.build()


def run_variant(tmp_path, old, new):
    text = order_check.DECK.read_text()
    assert old in text
    deck = tmp_path / "order_check.sp"
    deck.write_text(text.replace(old, new))
    return digital.run_deck(deck, order_check.VCD, tmp_path / "run", "d_clk", order_check.STOP)


def test_counter_reads_in_order(library, tmp_path):
    traces = digital.run_deck(order_check.DECK, order_check.VCD, tmp_path, "d_clk", order_check.STOP)
    assert order_check.check(traces) >= 25


def test_reversed_output_list_fails(library, tmp_path):
    traces = run_variant(tmp_path, INSTANCE,
                         "Acounter [d_clk d_clear_n d_inc1 d_inc0] [m0 m1 q0 q1 q2 q3 q4 q5] counter")
    with pytest.raises(ValueError, match="marker"):
        order_check.check(traces)


def test_swapped_input_bits_fail(library, tmp_path):
    traces = run_variant(tmp_path, INSTANCE,
                         "Acounter [d_clk d_clear_n d_inc0 d_inc1] [q5 q4 q3 q2 q1 q0 m1 m0] counter")
    with pytest.raises(ValueError, match="count reads 2 "):
        order_check.check(traces)


def test_missing_library_fails(library, tmp_path):
    with pytest.raises(RuntimeError):
        run_variant(tmp_path, "build/cosim/logic_counter.so", "build/cosim/nothing_here.so")


def test_short_run_fails(library, tmp_path):
    with pytest.raises(RuntimeError, match="end of the analysis"):
        run_variant(tmp_path, ".tran 10p 120n", ".tran 10p 60n")


def test_garbled_vcd_fails():
    good = "$timescale 1 fs $end\n$var wire 1 ! clk $end\n$enddefinitions $end\n#0\n0!\n#1000\n1!\n"
    assert digital.read_vcd(good)["clk"].rising() == [pytest.approx(1e-12)]
    with pytest.raises(ValueError):
        digital.read_vcd(good.replace("1!", "7!"))
    with pytest.raises(ValueError):
        digital.read_vcd(good.replace("#1000", "#1k"))
    with pytest.raises(ValueError):
        digital.read_vcd("")
    with pytest.raises(ValueError):
        digital.read_vcd(good.replace("1 fs", "1 parsec"))


# MODEL WRAPPER

MODEL_OUTPUTS = ["inj_en", "out_en", "band4", "band3", "band2", "band1", "band0", "fine6", "fine5", "fine4",
                 "fine3", "fine2", "fine1", "fine0", "pw1", "pw0", "lock", "lor", "cal_fail"]
MODEL_TRIM = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]


@pytest.fixture(scope="module")
def model_library():
    model_order.build()


def run_model_variant(tmp_path, old, new):
    text = model_order.DECK.read_text()
    assert text.count(old) == 1
    deck = tmp_path / "model_order.sp"
    deck.write_text(text.replace(old, new))
    return digital.run_deck(deck, model_order.VCD, tmp_path / "run", "d_clk_div", model_order.STOP)


def test_model_wrapper_reads_in_order(model_library, tmp_path):
    traces = digital.run_deck(model_order.DECK, model_order.VCD, tmp_path, "d_clk_div", model_order.STOP)
    figures = model_order.check(traces)
    assert 800 < figures["lock_edge"] < 1250
    assert 4 <= figures["lor_periods"] <= 8


def test_model_reversed_strap_fails(model_library, tmp_path):
    # 01001 is N = 9, which the register refuses, so N stays 16 and the ring counts fast
    traces = run_model_variant(tmp_path, "d_pol d_one d_zero d_zero d_one d_zero]",
                               "d_pol d_zero d_one d_zero d_zero d_one]")
    with pytest.raises(ValueError, match=r"search went through \[\(16, 64\), \(24, 64\)"):
        model_order.check(traces)


def test_model_swapped_clocks_fail(model_library, tmp_path):
    traces = run_model_variant(tmp_path, "[d_clk_ref d_clk_div d_clk_mod", "[d_clk_ref d_clk_mod d_clk_div")
    with pytest.raises(ValueError, match="search went through"):
        model_order.check(traces)


def test_model_reversed_outputs_fail(model_library, tmp_path):
    outputs = MODEL_OUTPUTS + MODEL_TRIM
    traces = run_model_variant(tmp_path, "+ [" + " ".join(MODEL_OUTPUTS) + "\n+ " + " ".join(MODEL_TRIM) + "] ctrl",
                               "+ [" + " ".join(reversed(outputs)) + "] ctrl")
    with pytest.raises(ValueError, match="in reset"):
        model_order.check(traces)
