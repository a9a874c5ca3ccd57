import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "rtl" / "beaclk_ctrl.sdc"
DESIGN = "beaclk_ctrl"
TIMEOUT = 3600

# The kit's own lists, so that a config that drops a corner is still timed at both.
CORNERS = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES", "typical": "TC_NLDM_LIB_FILES"}
TIMING_NAMES = ("setup_slack_ps", "hold_slack_ps", "endpoints", "cells", "area_um2", "power_w")

FIGURE_LINE = re.compile(r"beaclk: (\w+) = (\S+)$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?$")
SDC_PROBLEM = re.compile(r"\[(ERROR|WARNING) (STA|ORD|ODB)-\d+\].*")


class BenchError(Exception):
    pass


def run(command, folder, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=out, stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT, env=env)
    text = Path(log).read_text()
    if result.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} exited {result.returncode}, see {log}:\n{text[-3000:]}")
    return text


def sources():
    """The logic's sources, in the top Makefile's order."""
    text = subprocess.run(["make", "-s", "--no-print-directory", "-C", ROOT, "rtl-sources"],
                          capture_output=True, text=True, check=True).stdout
    files = [ROOT / name for name in text.split()]
    if not files or not all(path.is_file() for path in files) or files[-1].name != f"{DESIGN}.sv":
        raise BenchError(f"the Makefile lists no usable RTL_SRC: {text!r}")
    return files


def flow_make(work, *targets, log):
    env = dict(os.environ, BEACLK_ROOT=str(ROOT), BEACLK_RTL=" ".join(str(path) for path in sources()))
    command = ["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *targets]
    return run(command, work, log, env)


def libraries(work):
    """The kit's Liberty files of each corner, as the flow's platform lists them."""
    text = flow_make(work, *(f"print-{name}" for name in CORNERS.values()), log=work / "libraries.log")
    found = {}
    for corner, name in CORNERS.items():
        match = re.search(rf"^{name}: (.+)$", text, re.M)
        if not match or not all(Path(path).is_file() for path in match[1].split()):
            raise BenchError(f"the flow printed no usable {name}")
        found[corner] = match[1].split()
    return found


def parse_timing(text):
    """Figures of one corner's OpenSTA session. Each must be printed once as a
    finite number, and the SDC must have been read without a warning."""
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        problem = SDC_PROBLEM.match(line)
        if problem:
            raise BenchError(f"timing session: {line}")
        if line.startswith("beaclk:"):
            figure = FIGURE_LINE.match(line)
            if not figure:
                raise BenchError(f"unparsed timing line: {line}")
            try:
                value = float(figure[2])
            except ValueError:
                raise BenchError(f"unparsed timing line: {line}") from None
            if figure[1] in figures or not math.isfinite(value):
                raise BenchError(f"timing line repeated or not finite: {line}")
            figures[figure[1]] = value
    missing = [name for name in TIMING_NAMES if name not in figures]
    if missing:
        raise BenchError(f"timing session printed no {', '.join(missing)}")
    # An unconstrained design reads as a slack of about 1e30.
    if abs(figures["setup_slack_ps"]) > 1e6 or abs(figures["hold_slack_ps"]) > 1e6 or figures["endpoints"] <= 0:
        raise BenchError("timing session found no constrained path")
    if figures["cells"] <= 0 or figures["area_um2"] <= 0 or figures["power_w"] <= 0:
        raise BenchError("timing session found no logic")
    return figures


def parse_route(text):
    """Violations after the detailed router's last iteration."""
    counts = [int(match[1]) for match in map(VIOLATIONS_LINE.search, text.splitlines()) if match]
    if not counts or "Complete detail routing" not in text:
        raise BenchError("detailed routing log holds no final violation count")
    return counts[-1]


def worst(figures, name):
    """Worst value of name over the corners, and the corner that has it."""
    corner = min(figures, key=lambda key: figures[key][name])
    return figures[corner][name], corner


def time_corner(work, results, corner, files):
    reports = work / "timing" / corner
    reports.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, BEACLK_LIBS=" ".join(files), BEACLK_ODB=str(results / "6_final.odb"),
               BEACLK_SPEF=str(results / "6_final.spef"), BEACLK_SDC=str(SDC), BEACLK_REPORTS=str(reports))
    text = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", TIMING], work,
               reports / "timing.log", env)
    return parse_timing(text)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    start = time.monotonic()

    flow_make(work, "finish", log=work / "flow.log")
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name}")
    route = logs / "5_2_route.log"
    if not route.is_file():
        raise BenchError(f"the flow left no {route.name}")
    violations = parse_route(route.read_text())

    files = libraries(work)
    figures = {corner: time_corner(work, results, corner, files[corner]) for corner in ("slow", "fast")}
    typical = time_corner(work, results, "typical", files["typical"])
    wall = time.monotonic() - start

    setup, setup_corner = worst(figures, "setup_slack_ps")
    hold, hold_corner = worst(figures, "hold_slack_ps")
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}", file=sys.stderr)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {setup / 1000:.4f}")
    print(f"hold_slack_ns = {hold / 1000:.4f}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup_slack_ps'] / 1000:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold_slack_ps'] / 1000:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {typical['cells']:g}")
    print(f"area_um2 = {typical['area_um2']:.2f}")
    print(f"power_typical_mw = {typical['power_w'] * 1e3:.4f}")
    print(f"power_slow_mw = {figures['slow']['power_w'] * 1e3:.4f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {children.ru_utime + children.ru_stime:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
