import subprocess
import sys
from pathlib import Path

import digital

DECK = Path(__file__).resolve().with_name("ftl_smoke.sp")
VCD = "build/cosim/ftl_smoke.vcd"
STOP = 1290e-9
FINE = ["fine6", "fine5", "fine4", "fine3", "fine2", "fine1", "fine0"]
BAND = ["band4", "band3", "band2", "band1", "band0"]
PW = ["pw1", "pw0"]

# DECK SCHEDULE
# Strobe k follows reference edge k at 1 ns + 4 ns k. The first section's
# reset is released between edges 4 and 5 and asserted again after edge 50, so
# edge k is the (k - 4)th after rst_n rises. The skip pattern leaves out the
# edges with k % 4 == 2, and the gap decisions are those of the edges with
# k % 4 == 3. The logic counts decisions from strobe 10 on, and in the tracking
# gear the FTL steps only on a gap decision whose ordinary decision two strobes
# before has the other sign, so the first step is on strobe 15.
FIRST_VALID = 10
FIRST_STEP = 15
SECTIONS = [(10, 20, +1), (20, 30, -1), (30, 40, +1), (40, 50, -1)]   # early = +1
FALLING_LOCK = (30, 50)
LAST_EDGE = 50
PRESET_FINE = 37
PRESET_BAND = 11
PW_TRIM = 2
LATENCY = (2, 3, 4)   # the modulator takes a new value on every third reference cycle
AVERAGE_FROM = 260e-9
AVERAGE_TO = 1280e-9
AVERAGE_EXPECTED = 37 + 22 / 32
AVERAGE_TOLERANCE = 0.01


def edge_time(k):
    return 1e-9 + 4e-9 * k


def skipped(k):
    return k % 4 == 2


def gap(k):
    return k % 4 == 3


def section_sign(k):
    return next((sign for first, last, sign in SECTIONS if first <= k < last), +1)


def early(k):
    """Decision of strobe k: a gap decision carries its section's sign, every other decision
    the other sign of the next gap decision."""
    if not FIRST_VALID <= k < LAST_EDGE:
        return True
    next_gap = k + (3 - k % 4) % 4
    return (section_sign(next_gap) > 0) == gap(k)


def main_source(shift=0):
    """The deck's Vmain line: the latch output 0.3 ns after each strobe, shift strobes late,
    inverted in the falling lock, then the second section's alternating decisions."""
    points = ["0 0.7"]
    previous = 0.7
    for k in list(range(FIRST_VALID, LAST_EDGE)) + [LAST_EDGE]:
        falling = FALLING_LOCK[0] <= k < FALLING_LOCK[1]
        value = 0.7 if early(k) != falling else 0.0
        if value != previous:
            t = 1 + 4 * (k + shift) + 0.3
            points.append(f"{t:g}n {previous:g} {t + 0.02:g}n {value:g}")
            previous = value
    points.append("225.3n 0.7 225.32n 0 229.3n 0 229.32n 0.7 233.3n 0.7 r=225.3n")
    lines = []
    line = "Vmain main 0 PWL("
    for point in points:
        if len(line) + len(point) > 95:
            lines.append(line.rstrip())
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def sample(traces, k):
    """Outputs half a period after reference edge k."""
    time = edge_time(k) + 2e-9
    return {"fine": digital.bus(traces, FINE, time), "band": digital.bus(traces, BAND, time),
            "pw": digital.bus(traces, PW, time), "inj_en": digital.bus(traces, ["inj_en"], time),
            "out_en": digital.bus(traces, ["out_en"], time)}


def check_hold(state, where):
    """With test_preset strapped, reset shows the presets with injection on."""
    expected = {"fine": PRESET_FINE, "band": PRESET_BAND, "pw": 0, "inj_en": 1, "out_en": 0}
    if state != expected:
        raise ValueError(f"{where}: outputs {state}, preset hold {expected} expected")


def expected_code(strobe):
    """Fine code after the gap decisions of the strobes before this one, one LSB each."""
    return PRESET_FINE + sum(section_sign(k) for k in range(FIRST_STEP, min(strobe, LAST_EDGE)) if gap(k))


def check(traces):
    """Check the run and return its figures."""
    check_hold(sample(traces, 2), "in reset")
    check_hold(sample(traces, LAST_EDGE + 1), "just after reset assertion")

    # PRESETS AND SKIP PATTERN
    states = {k: sample(traces, k) for k in range(FIRST_VALID - 1, LAST_EDGE)}
    for k, state in states.items():
        settings = (state["band"], state["pw"], state["inj_en"], state["out_en"])
        expected = (PRESET_BAND, PW_TRIM, 0 if skipped(k) else 1, 1)
        if settings != expected:
            raise ValueError(f"edge {k}: band, pw, inj_en, out_en read {settings}, {expected} expected")
    for k in range(FIRST_VALID - 1, FIRST_STEP + min(LATENCY)):
        if states[k]["fine"] != PRESET_FINE:
            raise ValueError(f"edge {k}: fine {states[k]['fine']} before the first decision, {PRESET_FINE} expected")

    # SIGN AND LATENCY
    # Each gap decision moves the code by one LSB; the code at edge k carries
    # the decisions of the strobes up to two to four edges before.
    for k in range(FIRST_VALID, LAST_EDGE):
        allowed = {expected_code(k - latency + 1) for latency in LATENCY}
        if states[k]["fine"] not in allowed:
            raise ValueError(f"edge {k}: fine {states[k]['fine']}, one of {sorted(allowed)} expected")
    first_move = next((k for k in range(FIRST_VALID, LAST_EDGE) if states[k]["fine"] != PRESET_FINE), None)
    if first_move is None:
        raise ValueError(f"early from strobe {FIRST_STEP} never moved fine up")
    latency = first_move - FIRST_STEP
    if latency not in LATENCY:
        raise ValueError(f"first move at edge {first_move}, {latency} cycles after strobe {FIRST_STEP}")

    # MODULATOR AVERAGE
    # The modulator runs on clk_mod, so the code is read once a clk_mod cycle, halfway through it.
    edges = [t for t in traces["d_clk_mod"].rising() if AVERAGE_FROM <= t < AVERAGE_TO]
    codes = [digital.bus(traces, FINE, t + 0.5e-9) for t in edges]
    if len(codes) < 800:
        raise ValueError(f"only {len(codes)} clk_mod cycles to average")
    if set(codes) - {37, 38}:
        raise ValueError(f"fine left 37..38 while holding: {sorted(set(codes))}")
    average = sum(codes) / len(codes)
    if abs(average - AVERAGE_EXPECTED) > AVERAGE_TOLERANCE:
        raise ValueError(f"fine averages {average:.4f}, {AVERAGE_EXPECTED:.4f} expected")
    return {"latency_cycles": latency, "fine_average": average,
            "fine_average_error": average - AVERAGE_EXPECTED}


def build():
    subprocess.run(["make", "-s", "cosim"], cwd=digital.ROOT, check=True)


def main():
    build()
    traces = digital.run_deck(DECK, VCD, digital.ROOT / "build/cosim/ftl_smoke", "d_clk_ref", STOP)
    for name, value in check(traces).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, subprocess.CalledProcessError) as failure:
        print(f"FAIL {failure}")
        sys.exit(1)
