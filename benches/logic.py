import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "logic" / "harness.cpp"
PROBES = ROOT / "benches" / "logic" / "probes.vlt"
RESET_BENCH = ROOT / "tests" / "cases" / "logic_reset_tb.sv"
PACKAGE = ROOT / "rtl" / "beaclk_pkg.sv"
TIMEOUT = 1200

CHECK_LINE = re.compile(r"(PASS|MISS) (\w[\w.]*) \((.*)\)$")
FIGURE_LINE = re.compile(r"(\w+) = (-?\d+(?:\.\d+)?)$")


class BenchError(Exception):
    pass


def sources(folder=ROOT / "rtl"):
    """The controller's RTL, package first."""
    package = Path(folder) / PACKAGE.name
    others = sorted(path for path in Path(folder).glob("*.sv") if path != package)
    if not package.exists() or not others:
        raise BenchError(f"{folder} holds no controller sources")
    return [package] + others


def run(command, folder):
    result = subprocess.run([str(part) for part in command], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} exited {result.returncode}:\n"
                         f"{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout


def parse_checks(text):
    """Checks and figures of the Verilator harness. Every line must be a check
    or a figure, the counts at the end must agree with the lines, and a name
    may appear once."""
    checks = {}
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        check = CHECK_LINE.match(line)
        figure = FIGURE_LINE.match(line)
        if check:
            if check[2] in checks:
                raise BenchError(f"check {check[2]} printed twice")
            checks[check[2]] = (check[1] == "PASS", check[3])
        elif figure:
            figures[figure[1]] = float(figure[2])
        else:
            raise BenchError(f"unparsed harness line: {line}")
    for name in ("checks", "failures"):
        if name not in figures:
            raise BenchError(f"harness printed no '{name} = ' line")
    misses = [name for name, (passed, _) in checks.items() if not passed]
    if not checks or figures["checks"] != len(checks) or figures["failures"] != len(misses):
        raise BenchError(f"harness counts {figures['checks']:g} checks and {figures['failures']:g} failures, "
                         f"its lines {len(checks)} and {len(misses)}")
    return checks, figures


def parse_reset(text):
    """Unknown output bits of the Icarus reset test, which must also say how
    many it checked."""
    figures = {}
    for line in text.splitlines():
        figure = FIGURE_LINE.match(line.strip())
        if figure:
            figures[figure[1]] = float(figure[2])
        elif line.strip().startswith("UNKNOWN "):
            continue
        elif line.strip():
            raise BenchError(f"unparsed reset-test line: {line.strip()}")
    if "unknown_outputs" not in figures or figures.get("outputs_checked", 0) <= 0:
        raise BenchError("reset test printed no unknown_outputs or checked no output")
    return figures


def harness(folder):
    objects = folder / "verilator"
    run(["verilator", "--cc", "--exe", "--build", "-j", "2", "--top-module", "beaclk_ctrl", "-Mdir", objects,
         "-o", "logic_bench", PROBES, *sources(), HARNESS], folder)
    return run([objects / "logic_bench"], folder)


def reset_test(folder, rtl=ROOT / "rtl"):
    image = folder / "logic_reset_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "logic_reset_tb", "-o", image, *sources(rtl),
         RESET_BENCH], folder)
    return run(["vvp", "-n", image], folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    text = harness(folder)
    (folder / "harness.log").write_text(text)
    checks, figures = parse_checks(text)
    for name, (passed, detail) in checks.items():
        if not passed:
            print(f"logic: MISS {name} ({detail})", file=sys.stderr)

    reset = reset_test(folder)
    (folder / "reset.log").write_text(reset)
    unknown = parse_reset(reset)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {figures['failures']:g}")
    print(f"checks = {figures['checks']:g}")
    for name, value in figures.items():
        if name not in ("checks", "failures"):
            print(f"{name} = {value:g}")
    print(f"unknown_outputs = {unknown['unknown_outputs']:g}")
    print(f"logic_cpu_s = {children.ru_utime + children.ru_stime:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
