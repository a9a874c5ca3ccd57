import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "rtl" / "beaclk_ctrl.sdc"
TOP = ROOT / "rtl" / "beaclk_ctrl.sv"


def ports(text):
    """Port names of the module whose source is text."""
    header = re.search(r"\(\s*(input|output).*?\);", text, re.S)
    if not header:
        raise ValueError("no port list")
    return set(re.findall(r"(?:input|output)\s+logic\s+(?:\[[^\]]*\]\s*)?(\w+)", header[0]))


def named_ports(text):
    """Port names that the constraints use, without bit selects."""
    names = set()
    for group in re.findall(r"get_ports\s+(\{[^}]*\}|\S+?)\]", text):
        names |= {re.sub(r"\[\*\]$", "", name) for name in group.strip("{}").split()}
    return names


def periods(text):
    return {name: float(period) for period, name in
            re.findall(r"create_clock -name \w+ -period ([\d.]+) \[get_ports (\w+)\]", text)}


def test_every_constrained_port_exists():
    text = SDC.read_text()
    assert named_ports(text) <= ports(TOP.read_text())
    assert {"clk_ref", "clk_div", "clk_mod", "out_en", "inj_en", "fine"} <= named_ports(text)


def test_clocks_in_ps_at_their_fastest():
    found = periods(SDC.read_text())
    assert found.keys() == {"clk_ref", "clk_div", "clk_mod"}
    assert 1e6 / found["clk_ref"] == pytest.approx(250, rel=1e-3)
    assert 1e6 / found["clk_div"] == pytest.approx(5840 / 8, rel=1e-3)
    assert 1e6 / found["clk_mod"] == pytest.approx(5840 / 4, rel=1e-3)


def test_the_three_clocks_are_asynchronous():
    text = SDC.read_text()
    groups = re.search(r"set_clock_groups -asynchronous (.*)", text)
    assert groups and sorted(re.findall(r"get_clocks (\w+)", groups[1])) == ["clk_div", "clk_mod", "clk_ref"]


def test_a_misspelt_port_or_missing_list_fails():
    text = SDC.read_text().replace("[get_ports {d_main d_pol}]", "[get_ports {d_main d_pole}]")
    assert not named_ports(text) <= ports(TOP.read_text())
    with pytest.raises(ValueError):
        ports("module nothing;\nendmodule\n")
    assert periods(SDC.read_text().replace("-period 684.9", "-period 1369.9")) != periods(SDC.read_text())
