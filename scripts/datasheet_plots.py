#!/usr/bin/env python3
"""The datasheet's plots from the model records that `make model-records` leaves in build/model."""
import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def read_columns(path):
    with open(path) as handle:
        return np.array([[float(field) for field in line.split()] for line in handle if line.strip()])


def read_csv(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def transfer_plot(records, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        path = os.path.join(records, corner, "sweeps", "transfer.txt")
        data = read_columns(path)
        axis.plot(data[:, 0], 1e3 * (data[:, 1] - data[:, 0]), ".", markersize=2, label=corner)
    axis.set_xlabel("differential input at the hold edge (V)")
    axis.set_ylabel("held output - input (mV)")
    axis.set_title("held output error, 19.5 kHz full-scale tone, model")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, markerscale=4)
    figure.tight_layout()
    figure.savefig(out)


def spectrum_plot(records, out, count=4096, carrier=1967):
    data = read_columns(os.path.join(records, "tt", "sfdr", "held.txt"))[:, 1]
    if len(data) != count:
        raise SystemExit(f"datasheet_plots: {len(data)} samples, expected {count}")
    spectrum = np.abs(np.fft.rfft(data - data.mean()))
    decibel = 20 * np.log10(np.maximum(spectrum, 1e-300) / spectrum[carrier])
    frequency = np.arange(len(spectrum)) * 5e6 / count
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(frequency[1:] / 1e6, decibel[1:], linewidth=0.6)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBc")
    axis.set_title(f"held output, 4096 samples of a {frequency[carrier] / 1e6:.3f} MHz tone, tt, model")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def rejection_plot(records, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    for corner in CORNERS:
        rows = read_csv(os.path.join(records, corner, "sweeps", "rejection_code.csv"))
        left.plot([int(row["code"]) for row in rows], [float(row["rejection_db"]) for row in rows], marker=".",
                  label=corner)
        rows = read_csv(os.path.join(records, corner, "sweeps", "rejection_frequency.csv"))
        right.plot([float(row["frequency_hz"]) / 1e6 for row in rows], [float(row["rejection_db"]) for row in rows],
                   marker=".", label=corner)
    left.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    right.axhline(50, color="grey", linestyle="--", linewidth=0.8)
    left.set_xlabel("code")
    left.set_ylabel("rejection (dB)")
    left.set_title("1 MHz ripple, forced code", fontsize=9)
    right.set_xlabel("ripple frequency (MHz)")
    right.set_title("at code 19", fontsize=9)
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
    left.legend(fontsize=7)
    figure.suptitle("side p's Cs 0.28 % large, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def residual_plot(records, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    bins = np.linspace(-0.1, 0.1, 41)
    for corner in CORNERS:
        rows = read_csv(os.path.join(records, corner, "draws", "draws.csv"))
        residuals = [float(row["residual_pct"]) for row in rows if row["status"] == "0"]
        axis.hist(residuals, bins=bins, histtype="step", label=f"{corner} ({len(residuals)} trimmed)")
    axis.set_xlabel("ratio mismatch after trim (%)")
    axis.set_ylabel("draws")
    axis.set_title("1000 capacitor mismatch draws a corner, model")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--records", default="build/model")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        transfer_plot(args.records, os.path.join(args.out, "model_transfer.png"))
        spectrum_plot(args.records, os.path.join(args.out, "model_spectrum.png"))
        rejection_plot(args.records, os.path.join(args.out, "model_rejection.png"))
        residual_plot(args.records, os.path.join(args.out, "model_residual.png"))
    except (OSError, ValueError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
