#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    """(time in ns, phase error in ps, fine code, trim code) from the loop bench's lock_transient.csv."""
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.dtype.names != ("time_s", "phase_error_s", "fine_code", "trim_code") or data.size < 8:
        raise SystemExit(f"{path}: not a loop bench lock transient")
    return data["time_s"] * 1e9, data["phase_error_s"] * 1e12, data["fine_code"], data["trim_code"]


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py OUT.png LOCK_TRANSIENT.csv TITLE")
    out, (time, phase, code, trim), title = Path(sys.argv[1]), read(sys.argv[2]), sys.argv[3]

    # The phase is shown against its settled mean, which holds the pulse generator's own delay.
    settled = phase[-64:].mean()
    figure, (upper, lower, bottom) = plt.subplots(3, 1, sharex=True, figsize=(5.2, 5.0), dpi=110)
    upper.plot(time, phase - settled, ".-", markersize=2.5, linewidth=0.8, color="tab:blue")
    upper.set_ylabel("phase error (ps)")
    upper.grid(alpha=0.3)
    lower.step(time, code, where="post", linewidth=0.8, color="tab:red")
    lower.set_ylabel("fine code")
    lower.grid(alpha=0.3)
    bottom.step(time, trim, where="post", linewidth=0.8, color="tab:green")
    bottom.set_ylabel("strobe trim")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
