#!/usr/bin/env python3
"""Plots of a typical run: VMAG - VMID over the function levels and VPHS - VPHSN over phase."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure.levels import read_levels
from measure.waves import load


def line_plot(x, y, xlabel, ylabel, title, out):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(x, y, "o-")
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out)


def magnitude_plot(folder, name, out, title):
    columns = load(os.path.join(folder, name), ["time", "step", "ampa", "ampb", "vmag", "vmid"])
    levels = read_levels(columns, "vmag", "vmid")
    line_plot([level["ratio_db"] for level in levels], [level["mean"] * 1e3 for level in levels],
              "20 log10(A/B) (dB), B at 3 mV", "VMAG - VMID (mV)", title, out)


def phase_plot(folder, out, title):
    columns = load(os.path.join(folder, "phase.txt"), ["time", "step", "ampa", "ampb", "phase", "vphs", "vphsn"])
    levels = [level for level in read_levels(columns, "vphs", "vphsn") if abs(level["ratio_db"]) < 0.01]
    line_plot([level["phase"] for level in levels], [level["mean"] * 1e3 for level in levels],
              "phase of A against B (degrees), both at 10 mV", "VPHS - VPHSN (mV)", title, out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("function_run")
    parser.add_argument("phase_run")
    parser.add_argument("out")
    parser.add_argument("--magnitude_run")
    parser.add_argument("--label", default="", help="the run that made the data, for the titles")
    args = parser.parse_args()
    suffix = f", {args.label}" if args.label else ""
    os.makedirs(args.out, exist_ok=True)
    magnitude_plot(args.function_run, "function.txt", os.path.join(args.out, "function_tt.png"), f"function bench, extracted channel, tt{suffix}")
    phase_plot(args.phase_run, os.path.join(args.out, "phase_tt.png"), f"phase bench, extracted channel, tt{suffix}")
    if args.magnitude_run:
        magnitude_plot(args.magnitude_run, "magnitude.txt", os.path.join(args.out, "magnitude_tt.png"), f"magnitude bench, extracted channel, tt{suffix}")


if __name__ == "__main__":
    main()
