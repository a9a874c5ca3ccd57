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
FIRST_VALID = 9
SECTIONS = [(9, 20, +1), (20, 30, -1), (30, 40, +1), (40, 50, -1)]   # early = +1
LAST_EDGE = 49
PRESET_FINE = 37
PRESET_BAND = 11
PW_TRIM = 2
LATENCY = 3
AVERAGE_EDGES = range(64, 320)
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


def check(traces):
    """Check the run and return its figures."""
    check_hold(sample(traces, 2), "in reset")
    check_hold(sample(traces, 50), "just after reset assertion")

    # PRESETS
    fine = {k: sample(traces, k) for k in range(FIRST_VALID - 1, LAST_EDGE + 1)}
    for k, state in fine.items():
        settings = (state["band"], state["pw"], state["inj_en"], state["out_en"])
        if settings != (PRESET_BAND, PW_TRIM, 1, 1):
            raise ValueError(f"edge {k}: band, pw, inj_en, out_en read {settings}, "
                             f"{(PRESET_BAND, PW_TRIM, 1, 1)} expected")
    for k in range(FIRST_VALID - 1, FIRST_VALID + LATENCY):
        if fine[k]["fine"] != PRESET_FINE:
            raise ValueError(f"edge {k}: fine {fine[k]['fine']} before the first decision, {PRESET_FINE} expected")

    # SIGN AND LATENCY
    # Each decision moves the code by one LSB in the first gear.
    step = {k: fine[k]["fine"] - fine[k - 1]["fine"] for k in range(FIRST_VALID, LAST_EDGE + 1)}
    latencies = []
    for first, last, direction in SECTIONS:
        turn = next((k for k in range(first, LAST_EDGE + 1) if step[k] == direction), None)
        if turn is None:
            word = "early" if direction > 0 else "late"
            raise ValueError(f"{word} from strobe {first} never moved fine {'up' if direction > 0 else 'down'}")
        latencies.append(turn - first)
        for k in range(first + LATENCY, min(last + LATENCY, LAST_EDGE + 1)):
            if step[k] != direction:
                raise ValueError(f"edge {k}: fine stepped {step[k]:+d} for the decision at strobe "
                                 f"{k - LATENCY}, {direction:+d} expected")
    if any(latency != LATENCY for latency in latencies):
        raise ValueError(f"latency {latencies} cycles, {LATENCY} expected")

    # MODULATOR AVERAGE
    codes = [sample(traces, k)["fine"] for k in AVERAGE_EDGES]
    if set(codes) - {37, 38}:
        raise ValueError(f"fine left 37..38 while holding: {sorted(set(codes))}")
    average = sum(codes) / len(codes)
    if abs(average - AVERAGE_EXPECTED) > AVERAGE_TOLERANCE:
        raise ValueError(f"fine averages {average:.4f}, {AVERAGE_EXPECTED:.4f} expected")
    return {"latency_cycles": max(latencies), "fine_average": average,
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
