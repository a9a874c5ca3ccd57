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
# reset is released between edges 4 and 5 and asserted again after edge 50.
FIRST_VALID = 10
SECTIONS = [(10, 20, +1), (20, 30, -1), (30, 40, +1), (40, 50, -1)]   # early = +1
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


def sample(traces, k):
    """Outputs half a period after reference edge k."""
    time = edge_time(k) + 2e-9
    return {"fine": digital.bus(traces, FINE, time), "band": digital.bus(traces, BAND, time),
            "pw": digital.bus(traces, PW, time), "inj_en": digital.bus(traces, ["inj_en"], time),
            "out_en": digital.bus(traces, ["out_en"], time)}


def check_hold(state, where):
    """With preset_start strapped, reset shows the presets with injection on."""
    expected = {"fine": PRESET_FINE, "band": PRESET_BAND, "pw": 0, "inj_en": 1, "out_en": 0}
    if state != expected:
        raise ValueError(f"{where}: outputs {state}, preset hold {expected} expected")


def expected_code(strobe):
    """Fine code after the decisions of the strobes before this one, one LSB each."""
    code = PRESET_FINE
    for first, last, direction in SECTIONS:
        code += direction * max(0, min(strobe, last) - first)
    return code


def check(traces):
    """Check the run and return its figures."""
    check_hold(sample(traces, 2), "in reset")
    check_hold(sample(traces, 50), "just after reset assertion")

    # PRESETS
    states = {k: sample(traces, k) for k in range(FIRST_VALID - 1, LAST_EDGE)}
    for k, state in states.items():
        settings = (state["band"], state["pw"], state["inj_en"], state["out_en"])
        if settings != (PRESET_BAND, PW_TRIM, 1, 1):
            raise ValueError(f"edge {k}: band, pw, inj_en, out_en read {settings}, "
                             f"{(PRESET_BAND, PW_TRIM, 1, 1)} expected")
    for k in range(FIRST_VALID - 1, FIRST_VALID + min(LATENCY)):
        if states[k]["fine"] != PRESET_FINE:
            raise ValueError(f"edge {k}: fine {states[k]['fine']} before the first decision, {PRESET_FINE} expected")

    # SIGN AND LATENCY
    # Each decision moves the code by one LSB; the code at edge k carries the
    # decisions of the strobes up to two to four edges before.
    for k in range(FIRST_VALID, LAST_EDGE):
        allowed = {expected_code(k - latency + 1) for latency in LATENCY}
        if states[k]["fine"] not in allowed:
            raise ValueError(f"edge {k}: fine {states[k]['fine']}, one of {sorted(allowed)} expected")
    first_move = next((k for k in range(FIRST_VALID, LAST_EDGE) if states[k]["fine"] != PRESET_FINE), None)
    if first_move is None:
        raise ValueError(f"early from strobe {FIRST_VALID} never moved fine up")
    latency = first_move - FIRST_VALID
    if latency not in LATENCY:
        raise ValueError(f"first move at edge {first_move}, {latency} cycles after strobe {FIRST_VALID}")

    # MODULATOR AVERAGE
    # The modulator runs on clk_div here, so the code is read once a clk_div cycle.
    edges = [t for t in traces["d_clk_div"].rising() if AVERAGE_FROM <= t < AVERAGE_TO]
    codes = [digital.bus(traces, FINE, t + 1e-9) for t in edges]
    if len(codes) < 400:
        raise ValueError(f"only {len(codes)} clk_div cycles to average")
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
