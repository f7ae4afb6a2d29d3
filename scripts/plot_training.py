#!/usr/bin/env python3
# ============================================================================
# plot_training.py  phase code, thresholds and state during training
# ============================================================================
import argparse
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

COLUMNS = ["time_us", "state", "p", "data_code",
           "thr_even_p_mv", "thr_even_m_mv", "thr_odd_p_mv", "thr_odd_m_mv"]
STATES = {0: "reset", 1: "null", 2: "acquire", 3: "scan", 4: "run", 15: "fault"}


def read_trace(path):
    with open(path) as handle:
        names = handle.readline().split()
    if names != COLUMNS:
        raise ValueError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: short or ragged trace")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace")
    parser.add_argument("png")
    args = parser.parse_args()
    trace = read_trace(args.trace)
    t = trace["time_us"]

    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True,
                                gridspec_kw={"height_ratios": [2, 2, 1]})
    axes[0].plot(t, trace["p"], lw=0.8, label="CDR code p")
    axes[0].plot(t, trace["data_code"], lw=0.8, label="data mixer code")
    axes[0].set_ylabel("code")
    axes[0].set_ylim(-2, 66)
    axes[0].legend(loc="upper right", fontsize=8)

    for name, label in (("thr_even_p_mv", "even +h1"), ("thr_even_m_mv", "even -h1"),
                        ("thr_odd_p_mv", "odd +h1"), ("thr_odd_m_mv", "odd -h1")):
        axes[1].plot(t, trace[name], lw=0.8, label=label)
    axes[1].set_ylabel("threshold (mV)")
    axes[1].legend(loc="upper right", fontsize=8, ncol=2)

    axes[2].step(t, trace["state"], where="post", lw=0.8, color="k")
    used = sorted({int(s) for s in trace["state"]})
    axes[2].set_yticks(used)
    axes[2].set_yticklabels([STATES.get(s, str(s)) for s in used], fontsize=8)
    axes[2].set_xlabel("time after reset (us)")

    axes[0].set_title("Training at tt, model (0 ppm)", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        sys.exit(1)
