#!/usr/bin/env python3
# ============================================================================
# plot_eye.py  eye at the slicer input from a lane run
# ============================================================================
import argparse
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise ValueError(f"{path}: header does not start with time")
    for name in ("vin", "clk0", "clk90", "clk180", "clk270"):
        if name not in names:
            raise ValueError(f"{path}: column {name} missing")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: short or ragged table")
    return {name: data[:, k] for k, name in enumerate(names)}


def rising(time, wave, level):
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main():
    parser = argparse.ArgumentParser(description="Fold the slicer input on the clk0 rising crossings.")
    parser.add_argument("lane_dat")
    parser.add_argument("png")
    parser.add_argument("--start-ns", type=float, default=45.0, help="skip the preamble before this time")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    table = read_table(args.lane_dat)
    time = table["time"]
    vin = table["vin"] * 1e3
    half = args.vdd / 2
    edges = {name: rising(time, table[name], half) for name in ("clk0", "clk90", "clk180", "clk270")}
    anchors = edges["clk0"][edges["clk0"] > args.start_ns * 1e-9]
    if len(anchors) < 3:
        raise ValueError("fewer than three clk0 edges after the start time")

    # sampling instants of the four phases against clk0
    offsets = {}
    for name, crossings in edges.items():
        later = [crossings[crossings >= t][0] - t for t in anchors if np.any(crossings >= t)]
        offsets[name] = float(np.median(later)) * 1e12

    # two UI around each clk0 edge, the odd eye following the even one
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=90)
    before, after = 250e-12, 750e-12
    for t in anchors:
        if t - before < time[0] or t + after > time[-1]:
            continue
        keep = (time >= t - before) & (time <= t + after)
        axes.plot((time[keep] - t) * 1e12, vin[keep], color="tab:blue", linewidth=0.5, alpha=0.35)

    styles = {"clk0": ("tab:red", "-"), "clk180": ("tab:red", "-"), "clk90": ("tab:gray", "--"), "clk270": ("tab:gray", "--")}
    for name, offset in offsets.items():
        color, line = styles[name]
        shown = offset if offset <= after * 1e12 else offset - 1000
        axes.axvline(shown, color=color, linestyle=line, linewidth=0.9)
        axes.annotate(name, (shown, 0.99), xycoords=("data", "axes fraction"), fontsize=7, ha="center", va="top")

    axes.set_xlim(-before * 1e12, after * 1e12)
    axes.set_xlabel("time after clk0 rising (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.grid(True, linewidth=0.3)
    if args.title:
        axes.set_title(args.title, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        sys.exit(1)
