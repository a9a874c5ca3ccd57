import pytest

import flow

CASES = flow.ROOT / "tests" / "cases"


def timing(corner):
    return (CASES / f"flow_timing_{corner}.log").read_text()


def test_timing_known_answer():
    figures = flow.parse_timing(timing("slow"))
    assert figures["setup_slack_ps"] == -431.2
    assert figures["hold_slack_ps"] == 12.5
    assert figures["cells"] == 1234
    assert figures["area_um2"] == 310.55
    assert figures["power_w"] == pytest.approx(3.12e-4)


def test_worst_corner_in_both_orders():
    slow = flow.parse_timing(timing("slow"))
    fast = flow.parse_timing(timing("fast"))
    assert flow.worst({"slow": slow, "fast": fast}, "setup_slack_ps") == (-431.2, "slow")
    assert flow.worst({"fast": fast, "slow": slow}, "setup_slack_ps") == (-431.2, "slow")
    assert flow.worst({"slow": slow, "fast": fast}, "hold_slack_ps") == (-4.3, "fast")
    assert flow.worst({"fast": fast, "slow": slow}, "hold_slack_ps") == (-4.3, "fast")


@pytest.mark.parametrize("change", [
    ("beaclk: hold_slack_ps = 12.50\n", ""),
    ("beaclk: cells = 1234\n", ""),
    ("= -431.20", "= nan"),
    ("= -431.20", "= INF"),
    ("= -431.20", "= 1e+30"),
    ("= -431.20", "-431.20"),
    ("beaclk: endpoints = 412", "beaclk: endpoints = 0"),
    ("beaclk: power_w = 3.1200e-04\n", "beaclk: power_w = 3.1200e-04\nbeaclk: power_w = 3.1200e-04\n"),
    ("[INFO ODB-0227]", "[WARNING STA-0337] port 'd_pole' not found.\n[INFO ODB-0227]"),
    ("[INFO ODB-0227]", "[ERROR STA-0400] read_spef failed.\n[INFO ODB-0227]"),
])
def test_garbled_timing_fails(change):
    text = timing("slow")
    assert change[0] in text
    with pytest.raises(flow.BenchError):
        flow.parse_timing(text.replace(*change))


def test_missing_timing_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_timing("")


def test_route_known_answer():
    assert flow.parse_route((CASES / "flow_route.log").read_text()) == 3


@pytest.mark.parametrize("change", [
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("Number of violations = ", "Number of violations: "),
])
def test_garbled_route_fails(change):
    text = (CASES / "flow_route.log").read_text()
    assert change[0] in text
    with pytest.raises(flow.BenchError):
        flow.parse_route(text.replace(*change))


def test_missing_route_fails():
    with pytest.raises(flow.BenchError):
        flow.parse_route("")
