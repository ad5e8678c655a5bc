#!/usr/bin/env python3
# ==============================================================================
# tuning_plot.py            tuning curves of the tune bench's runs
# ==============================================================================
"""Plot frequency against band at fine 0 and fine 63 from the tuning.csv of
tune bench runs (make tuning-curves), one pair of curves a corner."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}


def read(path):
    """{band: (f at fine 0, f at fine 63)} in GHz from a tuning.csv; the
    extreme bands' single readings are left out."""
    table = {}
    with open(path) as stream:
        for row in csv.DictReader(stream):
            if row["f_fine0_hz"] and row["f_fine63_hz"]:
                table[int(row["band"])] = (float(row["f_fine0_hz"]) / 1e9, float(row["f_fine63_hz"]) / 1e9)
    if len(table) < 2:
        raise ValueError(f"{path}: fewer than two bands with both fine ends")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER of a tune run with tuning.csv")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=110)
    for item in args.runs:
        name, _, folder = item.partition("=")
        table = read(Path(folder) / "tuning.csv")
        bands = sorted(table)
        colour = COLOURS.get(name)
        axes.plot(bands, [table[b][0] for b in bands], "-", color=colour, lw=1.2, label=f"{name}, fine 0")
        axes.plot(bands, [table[b][1] for b in bands], "--", color=colour, lw=1.0, label=f"{name}, fine 63")
    axes.axhspan(3.90, 4.10, color="0.9", zorder=0)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
