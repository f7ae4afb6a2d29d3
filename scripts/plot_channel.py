#!/usr/bin/env python3
# ============================================================================
# plot_channel.py  channel SDD21 from the channel test sweep
# ============================================================================
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_sweep(path):
    with open(path) as handle:
        header = handle.readline().split()
    if header != ["frequency", "s21_re", "s21_im"]:
        raise SystemExit(f"{path}: header is not 'frequency s21_re s21_im'")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 3:
        raise SystemExit(f"{path}: expected three columns and at least three rows")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_channel.py channel_ac.dat channel_loss.png")
    frequency, s21 = read_sweep(sys.argv[1])

    band = (frequency >= 10e6) & (frequency <= 5e9)
    if not band.any():
        raise SystemExit(f"{sys.argv[1]}: no points between 10 MHz and 5 GHz")
    sdd21_db = 20 * np.log10(np.abs(s21[band]))
    at_1ghz = 20 * np.log10(np.abs(np.interp(1e9, frequency, s21.real) + 1j * np.interp(1e9, frequency, s21.imag)))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency[band] / 1e9, sdd21_db, color="tab:blue")
    axes.plot([1.0], [at_1ghz], "o", color="tab:red")
    axes.annotate(f"{at_1ghz:.2f} dB at 1 GHz", (1.0, at_1ghz), xytext=(8, 8), textcoords="offset points")
    axes.set_xlim(0.01, 5)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_title("Channel differential insertion loss")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
