#!/usr/bin/env python3
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FINE_CODES = (0, 64, 127)
STYLES = {0: "-", 64: "--", 127: ":"}
COLOURS = {-40.0: "tab:blue", 125.0: "tab:red"}


def read(paths):
    """{(temp, band, fine): f_ghz} from the osc bench's tuning.csv files. A run sweeps every
    code at its own temperature and fine 64 alone at the other end, so where two runs hold
    the same code, the one that swept that temperature wins."""
    own, other = {}, {}
    for path in paths:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
        if not rows or set(rows[0]) != {"temp", "band", "fine", "f_ghz"}:
            raise SystemExit(f"{path}: not an osc tuning table")
        table = {(float(row["temp"]), int(row["band"]), int(row["fine"])): float(row["f_ghz"]) for row in rows}
        swept = {temp for temp, _, fine in table if fine == 0}
        for key, value in table.items():
            (own if key[0] in swept else other)[key] = value
    return other | own


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot_tuning.py OUT.png TUNING.csv [TUNING.csv ...]")
    out, table = Path(sys.argv[1]), read(sys.argv[2:])
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=110)
    for temp in sorted({key[0] for key in table}):
        for fine in FINE_CODES:
            bands = sorted(band for t, band, f in table if t == temp and f == fine)
            if len(bands) < 2:
                continue
            axes.plot(bands, [table[temp, band, fine] for band in bands], STYLES[fine],
                      color=COLOURS.get(temp, "black"), linewidth=1.2, label=f"{temp:g} C, fine {fine}")
    axes.axhspan(3.5, 4.5, color="0.9", zorder=0)
    axes.set_xlabel("band")
    axes.set_ylabel("free-running frequency (GHz)")
    axes.set_xlim(0, 31)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6.5, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    main()
