import subprocess
import sys
from pathlib import Path

import digital

DECK = Path(__file__).resolve().with_name("model_order.sp")
VCD = "build/cosim/model_order.vcd"
STOP = 5200e-9
STOP_REF = 5000e-9
LAST_EDGE = 1249
BAND = ["band4", "band3", "band2", "band1", "band0"]
FINE = ["fine6", "fine5", "fine4", "fine3", "fine2", "fine1", "fine0"]
FLAGS = ["inj_en", "out_en", "lock", "lor", "cal_fail"]
LOR_LIMIT_PERIODS = 8

# SEARCH TRACE
# clk_div sits 0.1 % below N = 18, so every count reads on target or one low
# and every binary step clears its bit. The pick stops at band 0, which counts
# slow, and its count clears fine[6]. A strap read as any other N, or a
# reordered band or fine bus, gives another sequence.
SEARCH = [(16, 64), (8, 64), (4, 64), (2, 64), (0, 64), (0, 32), (0, 16), (0, 8), (0, 4), (0, 2)]


def edge_time(k):
    return 1e-9 + 4e-9 * k


def sample(traces, time):
    state = {"band": digital.bus(traces, BAND, time), "fine": digital.bus(traces, FINE, time),
             "pw": digital.bus(traces, ["pw1", "pw0"], time)}
    for name in FLAGS:
        state[name] = digital.bus(traces, [name], time)
    return state


def check(traces):
    """Check the run and return its figures."""
    reset = sample(traces, edge_time(2) + 2e-9)
    expected = {"band": 16, "fine": 64, "pw": 0, "inj_en": 0, "out_en": 0, "lock": 0, "lor": 0, "cal_fail": 0}
    if reset != expected:
        raise ValueError(f"in reset: outputs {reset}, {expected} expected")

    # SEARCH AND LOCK
    states = [sample(traces, edge_time(k) + 2e-9) for k in range(LAST_EDGE)]
    codes = []
    for state in states:
        if state["inj_en"]:
            break
        if not codes or codes[-1] != (state["band"], state["fine"]):
            codes.append((state["band"], state["fine"]))
    if codes != SEARCH:
        raise ValueError(f"search went through {codes}, {SEARCH} expected")
    if any(state["pw"] or state["cal_fail"] or state["lor"] for state in states):
        raise ValueError("pw, cal_fail or lor moved while the reference ran")
    inject = next((k for k, state in enumerate(states) if state["inj_en"]), None)
    lock = next((k for k, state in enumerate(states) if state["lock"]), None)
    gate = next((k for k, state in enumerate(states) if state["out_en"]), None)
    if inject is None or lock is None or gate is None or not inject < lock <= gate:
        raise ValueError(f"inj_en, lock and out_en rose at edges {inject}, {lock}, {gate}")

    # LOSS OF REFERENCE
    flagged = None
    time = STOP_REF
    while time < STOP:
        state = sample(traces, time)
        if state["lor"]:
            flagged = time
            break
        time += 0.1e-9
    if flagged is None:
        raise ValueError("lor never rose after the reference stopped")
    periods = (flagged - edge_time(LAST_EDGE)) / 4e-9
    after = sample(traces, flagged + 0.2e-9)
    if periods > LOR_LIMIT_PERIODS or after["lock"] or after["out_en"] or after["inj_en"]:
        raise ValueError(f"lor after {periods:.2f} periods with lock, out_en, inj_en = "
                         f"{after['lock']}, {after['out_en']}, {after['inj_en']}")
    return {"lock_edge": lock, "lor_periods": periods}


def build():
    subprocess.run(["make", "-s", "cosim"], cwd=digital.ROOT, check=True)


def main():
    build()
    traces = digital.run_deck(DECK, VCD, digital.ROOT / "build/cosim/model_order", "d_clk_div", STOP)
    for name, value in check(traces).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, subprocess.CalledProcessError) as failure:
        print(f"FAIL {failure}")
        sys.exit(1)
