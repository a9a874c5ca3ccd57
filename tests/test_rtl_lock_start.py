import shutil
import subprocess
from pathlib import Path

import pytest

import logic

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "logic_lock_start_tb.sv"
FAULTS = ROOT / "tests" / "faults"
CASES = ROOT / "tests" / "cases"
TOP = "logic_lock_start_tb"
NS = range(14, 19)
LOCK_PRESETS = ["55_0", "55_7", "55_16", "55_31", "70_4"]
CHECKS = 343

# The modulator runs on clk_mod (ring/4), four samples a reference cycle at N = 16. Every check
# passes, so none is listed as a miss.
LISTED_MISSES = set()


def lock_checks(kind):
    """Names of one kind of check over the starts in lock in the first gear, both directions."""
    return {f"{kind}_{direction}_n{n}_{preset}" for direction in ("early", "late") for n in NS
            for preset in LOCK_PRESETS}


def simulator_lines(text):
    """The testbench's own lines, without Verilator's closing report."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("- "))


def icarus(folder, rtl):
    program = folder / "lock_start.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TOP, "-o", str(program),
                            str(rtl / "beaclk_cosim.v"), *map(str, logic.sources(rtl)), str(BENCH)],
                           cwd=folder, capture_output=True, text=True, timeout=300)
    assert built.returncode == 0, built.stdout + built.stderr
    assert "warning" not in built.stderr.lower(), built.stderr
    return logic.parse_checks(logic.run(["vvp", "-n", program], folder))


def patched(tmp_path, patch):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)], check=True, timeout=60)
    return copy / "rtl"


def missed(checks):
    return {name for name, (passed, _) in checks.items() if not passed}


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    return icarus(tmp_path_factory.mktemp("clean"), ROOT / "rtl")


def test_start_in_lock_passes_but_the_listed_misses(clean):
    checks, figures = clean
    assert figures["checks"] == CHECKS
    assert missed(checks) == LISTED_MISSES


def test_known_answer_of_one_start(clean):
    # 55 + 0/32 at N = 16: the code is whole until the first gap decision reaches it in counted
    # cycle 6. A quarter LSB repeats every two cycles there, and half an LSB every cycle from the
    # second decision on, in cycle 9.
    _, figures = clean
    for direction, sign in (("early", 1), ("late", -1)):
        means = [figures[f"cycle_mean_{direction}_n16_55_0_{cycle}"] for cycle in range(1, 11)]
        assert means[:5] == [55.0] * 5
        assert (means[5] + means[6]) / 2 == 55 + sign * 0.25
        assert means[8:] == [55 + sign * 0.5] * 2


def test_same_figures_under_verilator(clean, tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    rtl = ROOT / "rtl"
    logic.run(["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-Wno-TIMESCALEMOD", "--top-module", TOP, "-Mdir", tmp_path / "build", "-o", "bench",
               rtl / "beaclk_cosim.v", *logic.sources(rtl), BENCH], tmp_path)
    printed = logic.run([tmp_path / "build" / "bench"], tmp_path)
    assert logic.parse_checks(simulator_lines(printed)) == clean


def test_frozen_ftl_misses(tmp_path):
    checks, _ = icarus(tmp_path, patched(tmp_path, FAULTS / "ftl_frozen.patch"))
    misses = missed(checks)
    assert lock_checks("arrival") <= misses
    assert {"long_ftl_n16", "ftl_hold_n16_55_7", "move_falling_early_n16_55_0"} <= misses
    assert {f"move_{direction}_n{n}_55_{fraction}" for direction in ("early", "late") for n in NS
            for fraction in (0, 16)} <= misses
    assert not lock_checks("mean") & misses - LISTED_MISSES


def test_inverted_ftl_misses(tmp_path):
    checks, figures = icarus(tmp_path, patched(tmp_path, FAULTS / "ftl_inverted.patch"))
    misses = missed(checks)
    assert lock_checks("move") <= misses
    assert {"long_ftl_n16", "ftl_hold_n16_55_7", "move_falling_early_n16_55_0"} <= misses
    assert figures["cycle_mean_early_n16_55_0_10"] == 54.5
    assert not lock_checks("mean") & misses - LISTED_MISSES


def test_quarter_lsb_off_misses(tmp_path):
    checks, _ = icarus(tmp_path, patched(tmp_path, CASES / "lock_start_quarter_off.patch"))
    misses = missed(checks)
    assert lock_checks("mean") <= misses
    assert lock_checks("arrival") <= misses


def test_swapped_straps_miss(tmp_path):
    checks, _ = icarus(tmp_path, patched(tmp_path, CASES / "lock_start_swapped_straps.patch"))
    misses = missed(checks)
    assert lock_checks("injection") <= misses
    assert lock_checks("arrival") <= misses
    assert not {"long_skips_n16", "long_gear_n16", "long_ftl_n16", "long_trim_n16"} & misses


def test_missing_wrapper_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "beaclk_cosim.v").unlink()
    with pytest.raises(AssertionError):
        icarus(tmp_path, rtl)


def test_garbled_or_short_output_fails():
    text = "PASS long_skips_n16 (0 of edges 0 to 41 off)\nchecks = 1\nfailures = 0\n"
    assert logic.parse_checks(simulator_lines(text + "- Verilator: $finish at 11us\n"))[1]["checks"] == 1
    for broken in (text.replace("failures = 0\n", ""), text + "%Error: something\n", text.replace("checks = 1", "checks = 2"),
                   text.replace("PASS", "PAS")):
        with pytest.raises(logic.BenchError):
            logic.parse_checks(simulator_lines(broken))
