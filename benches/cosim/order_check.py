import subprocess
import sys
from pathlib import Path

import digital

DECK = Path(__file__).resolve().with_name("order_check.sp")
VCD = "build/cosim/order_check.vcd"
STOP = 120e-9
CLEAR_RELEASE = 10.5e-9
COUNT = ["q5", "q4", "q3", "q2", "q1", "q0"]


def check(traces):
    """Return the number of clock edges checked. The counter steps by the
    increment 01 on every clock edge after the clear, and the two marker bits
    read 10, so a swapped input or a reversed output vector fails."""
    edges = traces["d_clk"].rising()
    expected = 0
    checked = 0
    for edge in edges:
        sample = edge + 2e-9
        if sample > STOP:
            break
        marker = digital.bus(traces, ["m1", "m0"], sample)
        if marker != 0b10:
            raise ValueError(f"marker reads {marker:02b} at {sample:.4g} s, 10 expected")
        count = digital.bus(traces, COUNT, sample)
        if edge > CLEAR_RELEASE:
            expected = (expected + 1) % 64
        if count != expected:
            raise ValueError(f"count reads {count} at {sample:.4g} s, {expected} expected")
        checked += 1
    if expected < 20:
        raise ValueError(f"only {expected} counts seen")
    return checked


def build():
    subprocess.run(["make", "-s", "build/cosim/logic_counter.so"], cwd=digital.ROOT, check=True)


def main():
    build()
    traces = digital.run_deck(DECK, VCD, digital.ROOT / "build/cosim/order_check", "d_clk", STOP)
    print(f"order_edges = {check(traces)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, subprocess.CalledProcessError) as failure:
        print(f"FAIL {failure}")
        sys.exit(1)
