#!/usr/bin/env python3
# ============================================================================
# plot_bathtub.py  statistical bathtub of the even and odd paths
# ============================================================================
import argparse
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_bathtub(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names != ["path", "offset_ui", "ber"]:
        raise ValueError(f"{path}: header is not 'path offset_ui ber'")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 4 or data.shape[1] != 3:
        raise ValueError(f"{path}: short or ragged table")
    if not set(np.unique(data[:, 0])) <= {0.0, 1.0}:
        raise ValueError(f"{path}: path other than 0 or 1")
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bathtub")
    parser.add_argument("png")
    parser.add_argument("--ber", type=float, default=1e-12)
    args = parser.parse_args()
    data = read_bathtub(args.bathtub)

    figure, axis = plt.subplots(figsize=(6, 4))
    for path, name in ((0, "even"), (1, "odd")):
        rows = data[data[:, 0] == path]
        axis.semilogy(rows[:, 1], np.maximum(rows[:, 2], 1e-30), lw=1, label=f"{name} path")
    axis.axhline(args.ber, color="k", lw=0.6, ls="--")
    axis.set_ylim(1e-20, 1)
    axis.set_xlabel("sampling offset from the best instant (UI)")
    axis.set_ylabel("bit error rate (estimate)")
    axis.set_title("Bathtub at tt with 5% DCD, model", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(True, which="major", lw=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        sys.exit(1)
