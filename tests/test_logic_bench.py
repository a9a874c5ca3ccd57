import shutil

import pytest

import logic

HARNESS_TEXT = """PASS lock_n16_lock_time (lock 4.629 us after reset)
MISS band_end_13_fast_band (band 12 chosen, 2.90 % off; nearest 13, 1.44 % off)
lock_n16_time_us = 4.629
checks = 2
failures = 1
"""


def test_harness_known_answer():
    checks, figures = logic.parse_checks(HARNESS_TEXT)
    assert checks["lock_n16_lock_time"][0] is True
    assert checks["band_end_13_fast_band"] == (False, "band 12 chosen, 2.90 % off; nearest 13, 1.44 % off")
    assert figures == {"lock_n16_time_us": 4.629, "checks": 2, "failures": 1}


@pytest.mark.parametrize("text", [
    HARNESS_TEXT.replace("failures = 1", "failures = 0"),
    HARNESS_TEXT.replace("checks = 2", "checks = 3"),
    HARNESS_TEXT.replace("failures = 1\n", ""),
    HARNESS_TEXT.replace("PASS lock_n16", "PAS lock_n16"),
    HARNESS_TEXT + "Segmentation fault\n",
    HARNESS_TEXT.replace("MISS band_end_13_fast_band", "MISS lock_n16_lock_time"),
    "",
])
def test_harness_garbled_or_missing_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_checks(text)


def test_reset_known_answer():
    text = "UNKNOWN ports 0000000000000000001\noutputs_checked = 91\nsamples = 404\nunknown_outputs = 1\n"
    assert logic.parse_reset(text)["unknown_outputs"] == 1


@pytest.mark.parametrize("text", [
    "outputs_checked = 91\n",
    "unknown_outputs = 0\n",
    "outputs_checked = 0\nunknown_outputs = 0\n",
    "outputs_checked = 91\nunknown_outputs = x\n",
])
def test_reset_garbled_or_missing_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_reset_test_passes_on_the_controller(tmp_path):
    figures = logic.parse_reset(logic.reset_test(tmp_path))
    assert figures["unknown_outputs"] == 0
    assert figures["outputs_checked"] == 121


def test_reset_test_counts_an_unknown_bit(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(logic.ROOT / "rtl", rtl)
    regs = rtl / "beaclk_regs.sv"
    text = regs.read_text()
    assert text.count("REG_FINE:     reg_rdata = {1'b0, fine};") == 1
    regs.write_text(text.replace("REG_FINE:     reg_rdata = {1'b0, fine};", "REG_FINE:     reg_rdata = {1'bx, fine};"))
    figures = logic.parse_reset(logic.reset_test(tmp_path, rtl))
    assert figures["unknown_outputs"] == 1


def test_missing_sources_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.sources(tmp_path)
