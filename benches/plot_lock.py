#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    """(time in ns, phase error in ps, fine code) from the loop bench's lock_transient.csv."""
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.dtype.names != ("time_s", "phase_error_s", "fine_code") or data.size < 8:
        raise SystemExit(f"{path}: not a loop bench lock transient")
    return data["time_s"] * 1e9, data["phase_error_s"] * 1e12, data["fine_code"]


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py OUT.png LOCK_TRANSIENT.csv TITLE")
    out, (time, phase, code), title = Path(sys.argv[1]), read(sys.argv[2]), sys.argv[3]

    # The phase is shown against its settled mean, which holds the pulse generator's own delay.
    settled = phase[-64:].mean()
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(5.2, 3.8), dpi=110)
    upper.plot(time, phase - settled, ".-", markersize=2.5, linewidth=0.8, color="tab:blue")
    upper.set_ylabel("phase error (ps)")
    upper.grid(alpha=0.3)
    lower.step(time, code, where="post", linewidth=0.8, color="tab:red")
    lower.set_ylabel("fine code")
    lower.set_xlabel("time (ns)")
    lower.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
