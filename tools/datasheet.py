#!/usr/bin/env python3
"""Datasheet plots from a signoff run folder (signoff run, or signoff sim --out)."""
import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from measure import noise
from measure.levels import read_levels
from measure.waves import PERIOD, MeasureError, line_fit, load, segments

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
SIZE = (5, 3.2)
DPI = 100
UNEQUAL_PHASE = 80.0
OFFSET_CORNER = "tt"
STEP_COLUMNS = ["time", "step", "ampa", "ampb", "phase", "vmag", "vmid", "vphs", "vphsn"]
MAGNITUDE_STEP_LEVEL = 1
PHASE_STEP_LEVEL = 3
PLOTS = ("vmag", "phase", "phase_ratio", "model", "offset", "noise", "step")


# run folder

def bench_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"no run of the {bench} bench at {corner} in {run} (looked for {folder})")
    return folder


def netlist_kind(folder):
    """'extracted' or 'schematic', from the channel in the cells that the run simulated."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.exists(path):
        raise MeasureError(f"missing {path}, so the channel's netlist is unknown")
    with open(path) as handle:
        text = handle.read()
    if re.search(r"^\* channel, extracted\b", text, re.IGNORECASE | re.MULTILINE):
        return "extracted"
    if re.search(r"^\.subckt channel\s", text, re.IGNORECASE | re.MULTILINE):
        return "schematic"
    raise MeasureError(f"{path} holds no channel, so its netlist is unknown")


def netlist_words(folders):
    kinds = {netlist_kind(folder) for folder in folders}
    if len(kinds) > 1:
        raise MeasureError("the runs of one plot mix extracted and schematic channels: " + ", ".join(folders))
    return "extracted channel" if kinds == {"extracted"} else "schematic channel"


def run_conditions(folder):
    """(temperature in C, res corner, cap corner) of a deck run, from its run.sp; typical is ''."""
    path = os.path.join(folder, "run.sp")
    if not os.path.exists(path):
        raise MeasureError(f"missing {path}, so the corner's temperature and passives are unknown")
    with open(path) as handle:
        text = handle.read()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    passives = re.search(r"rescap/res_([a-z]+)__cap_([a-z]+)\.spice", text)
    if not temp or not passives:
        raise MeasureError(f"{path} names no .temp or no res and cap corner")
    try:
        celsius = float(temp.group(1))
    except ValueError:
        raise MeasureError(f"unparsed temperature in {path}: {temp.group(0)}")
    plain = lambda corner: "" if corner == "typical" else corner
    return celsius, plain(passives.group(1)), plain(passives.group(2))


def title(axis, what, netlist, label):
    axis.set_title(f"{what}\n{netlist}, {label}", fontsize=8)


def save(figure, out, name):
    path = os.path.join(out, f"datasheet_{name}.png")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# magnitude

def conformance(ratios, means):
    """Slope per dB and each level's distance in dB from the least-squares line."""
    slope, intercept = line_fit(ratios, means)
    if slope <= 0:
        raise MeasureError("VMAG - VMID does not rise with the ratio")
    error = (np.asarray(means, dtype=float) - (slope * np.asarray(ratios, dtype=float) + intercept)) / slope
    return slope, error


def magnitude_levels(folder):
    path = os.path.join(folder, "magnitude.txt")
    levels = read_levels(load(path, ["time", "step", "ampa", "ampb", "vmag", "vmid"]), "vmag", "vmid")
    if len(levels) < 3:
        raise MeasureError(f"fewer than three levels in {path}")
    return levels


def twin_legend(axis, left_words, right_words):
    handles = [plt.Line2D([], [], color=COLOURS[corner], label=corner) for corner in CORNERS]
    handles += [plt.Line2D([], [], color="grey", linestyle="-", marker="o", markersize=3, label=left_words),
                plt.Line2D([], [], color="grey", linestyle="--", marker="x", markersize=3, label=right_words)]
    axis.legend(handles=handles, fontsize=6, loc="best")


def vmag_plot(run, out, label):
    folders = [bench_folder(run, "magnitude", corner) for corner in CORNERS]
    figure, axis = plt.subplots(figsize=SIZE)
    error_axis = axis.twinx()
    for corner, folder in zip(CORNERS, folders):
        levels = magnitude_levels(folder)
        ratios = [level["ratio_db"] for level in levels]
        means = [level["mean"] for level in levels]
        _, error = conformance(ratios, means)
        axis.plot(ratios, np.array(means) * 1e3, "o-", color=COLOURS[corner], markersize=3)
        error_axis.plot(ratios, error, "x--", color=COLOURS[corner], markersize=4, linewidth=0.8)
    axis.set_xlabel("20 log10(A/B) (dB), B at 3 mV")
    axis.set_ylabel("VMAG - VMID (mV)")
    error_axis.set_ylabel("conformance error (dB)")
    axis.grid(True, alpha=0.4)
    twin_legend(axis, "VMAG - VMID", "error")
    title(axis, "VMAG over the ratio, magnitude bench", netlist_words(folders), label)
    figure.tight_layout()
    return save(figure, out, "vmag")


# phase

def phase_levels(folder):
    columns = load(os.path.join(folder, "phase.txt"), ["time", "step", "ampa", "ampb", "phase", "vphs", "vphsn"])
    levels = read_levels(columns, "vphs", "vphsn")
    equal = [level for level in levels if abs(level["ratio_db"]) < 0.01]
    unequal = [level for level in levels if abs(level["ratio_db"]) >= 0.01]
    if len(equal) < 3:
        raise MeasureError(f"fewer than three equal-input levels in {folder}")
    return equal, unequal


def linearity(equal):
    """Slope and intercept of the least-squares line over the equal-input levels, and each level's
    distance from it in degrees."""
    phases = np.array([level["phase"] for level in equal])
    means = np.array([level["mean"] for level in equal])
    slope, intercept = line_fit(phases, means)
    if slope == 0:
        raise MeasureError("VPHS - VPHSN does not move with the phase")
    return slope, intercept, (means - (slope * phases + intercept)) / slope


def ratio_readings(equal, unequal, slope, intercept):
    """(ratio in dB, phase read on the equal-input line in degrees) of the levels at 80 degrees,
    the equal-input one included, in order of the ratio."""
    at = [level for level in equal + unequal if abs(level["phase"] - UNEQUAL_PHASE) < 1e-3]
    if not any(abs(level["ratio_db"]) >= 0.01 for level in at) or not any(abs(level["ratio_db"]) < 0.01 for level in at):
        raise MeasureError("the phase run has no equal and unequal levels at 80 degrees")
    points = sorted((level["ratio_db"], (level["mean"] - intercept) / slope) for level in at)
    return [point[0] for point in points], [point[1] for point in points]


def phase_plot(run, out, label):
    folders = [bench_folder(run, "phase", corner) for corner in CORNERS]
    figure, axis = plt.subplots(figsize=SIZE)
    error_axis = axis.twinx()
    for corner, folder in zip(CORNERS, folders):
        equal, _ = phase_levels(folder)
        _, _, error = linearity(equal)
        phases = [level["phase"] for level in equal]
        axis.plot(phases, [level["mean"] * 1e3 for level in equal], "o-", color=COLOURS[corner], markersize=3)
        error_axis.plot(phases, error, "x--", color=COLOURS[corner], markersize=4, linewidth=0.8)
    axis.set_xlabel("phase of A against B (degrees), both at 10 mV")
    axis.set_ylabel("VPHS - VPHSN (mV)")
    error_axis.set_ylabel("linearity error (degrees)")
    axis.grid(True, alpha=0.4)
    twin_legend(axis, "VPHS - VPHSN", "error")
    title(axis, "VPHS - VPHSN over phase, phase bench", netlist_words(folders), label)
    figure.tight_layout()
    return save(figure, out, "phase")


def phase_ratio_plot(run, out, label):
    folders = [bench_folder(run, "phase", corner) for corner in CORNERS]
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in zip(CORNERS, folders):
        equal, unequal = phase_levels(folder)
        slope, intercept, _ = linearity(equal)
        ratios, readings = ratio_readings(equal, unequal, slope, intercept)
        axis.plot(ratios, readings, "o-", color=COLOURS[corner], markersize=4, label=corner)
    axis.axhline(UNEQUAL_PHASE, color="grey", linewidth=0.8)
    axis.set_xlabel("20 log10(A/B) (dB)")
    axis.set_ylabel("phase read at 80 degrees (degrees)")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=6)
    title(axis, "phase reading against the ratio, phase bench", netlist_words(folders), label)
    figure.tight_layout()
    return save(figure, out, "phase_ratio")


# model

def model_sweep(folder):
    """A and VMAG - VMID of the model's long sweep."""
    columns = load(os.path.join(folder, "model_sweep.txt"), ["ampa", "vmag"], scale="ampa")
    if np.any(columns["ampa"] <= 0):
        raise MeasureError(f"{os.path.join(folder, 'model_sweep.txt')} holds an amplitude that is not positive")
    return columns["ampa"], columns["vmag"]


def model_plot(run, out, label):
    folders = [bench_folder(run, "model", corner) for corner in CORNERS]
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in zip(CORNERS, folders):
        amplitude, vmag = model_sweep(folder)
        levels = magnitude_levels(folder)
        axis.semilogx(amplitude, vmag * 1e3, "-", color=COLOURS[corner], linewidth=1, label=f"model, {corner}")
        axis.semilogx([level["a"] for level in levels], [level["mean"] * 1e3 for level in levels], "o",
                      color=COLOURS[corner], markersize=3, label=f"transistors, {corner}")
    axis.set_xlabel("A (V peak), B at 3 mV")
    axis.set_ylabel("VMAG - VMID (mV)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    title(axis, "envelope model's sweep, transistor levels as points", f"model with {netlist_words(folders)} points", label)
    figure.tight_layout()
    return save(figure, out, "model")


# offset

def sample_offsets(run, corner=OFFSET_CORNER, figure="offset_db"):
    """FIGURE (offset_db, or trimmed_db after the trim search) of each mismatch sample, in order of
    the sample's number, from its post.log."""
    base = os.path.join(run, "spec", "offset")
    found = []
    if os.path.isdir(base):
        for name in os.listdir(base):
            match = re.fullmatch(rf"{corner}_sample_(\d+)", name)
            if match:
                found.append((int(match.group(1)), os.path.join(base, name)))
    if len(found) < 2:
        raise MeasureError(f"fewer than two mismatch samples of the offset bench at {corner} in {run}")
    offsets = []
    for _, folder in sorted(found):
        path = os.path.join(folder, "post.log")
        if not os.path.exists(path):
            raise MeasureError(f"missing {path}")
        with open(path) as handle:
            values = re.findall(rf"^{figure} = (\S+)\s*$", handle.read(), re.MULTILINE)
        if len(values) != 1:
            raise MeasureError(f"{path} prints {figure} {len(values)} times")
        try:
            offsets.append(float(values[0]))
        except ValueError:
            raise MeasureError(f"unparsed {figure} in {path}: {values[0]}")
    return [folder for _, folder in sorted(found)], np.array(offsets)


def spread(offsets):
    """Mean and three times the sample standard deviation, as the channel_offset row takes them."""
    return float(np.mean(offsets)), 3 * float(np.std(offsets, ddof=1))


def offset_plot(run, out, label):
    folders, offsets = sample_offsets(run)
    mean, three_sigma = spread(offsets)
    figure, axis = plt.subplots(figsize=SIZE)
    samples = np.arange(1, len(offsets) + 1)
    axis.plot(samples, offsets, "o", color=COLOURS[OFFSET_CORNER], markersize=4, label="sample, untrimmed")
    _, trimmed = sample_offsets(run, figure="trimmed_db")
    if len(trimmed) != len(offsets):
        raise MeasureError(f"{len(trimmed)} trimmed readings for {len(offsets)} samples")
    axis.plot(samples, trimmed, "x", color="black", markersize=4, label="the same sample, trimmed")
    axis.axhline(mean, color="black", linewidth=1, label=f"mean {mean:+.3f} dB")
    for edge in (mean - three_sigma, mean + three_sigma):
        axis.axhline(edge, color="black", linestyle="--", linewidth=0.8)
    axis.plot([], [], "k--", linewidth=0.8, label=f"3 sigma {three_sigma:.3f} dB: {mean - three_sigma:+.3f} to {mean + three_sigma:+.3f}")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("channel offset (dB)")
    axis.set_xticks(samples)
    axis.tick_params(axis="x", labelsize=6)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=6)
    title(axis, f"channel offset, {len(offsets)} mismatch samples at {OFFSET_CORNER}, both inputs at 1 mV",
          netlist_words(folders), label)
    figure.tight_layout()
    return save(figure, out, "offset")


# noise

def noise_density(folder):
    """Frequency, the density from .noise and the total with the input bias resistor bodies,
    which the kit's model leaves silent, added at the run's temperature and passives."""
    frequency, simulated = noise.read_spectrum(os.path.join(folder, noise.SPECTRUM_FILE))
    celsius, res, cap = run_conditions(folder)
    added = np.array([noise.input_bias_noise(celsius, res, cap, f) for f in frequency])
    return frequency, simulated, np.sqrt(simulated ** 2 + added ** 2)


def noise_plot(run, out, label):
    folders = [bench_folder(run, "noise", corner) for corner in CORNERS]
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, folder in zip(CORNERS, folders):
        frequency, simulated, total = noise_density(folder)
        axis.loglog(frequency, total * 1e9, "-", color=COLOURS[corner], label=f"{corner}, total")
        axis.loglog(frequency, simulated * 1e9, ":", color=COLOURS[corner], linewidth=0.8, label=f"{corner}, .noise alone")
    axis.axvline(455e3, color="grey", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    title(axis, "input-referred noise density, 1 kOhm sources, noise bench", netlist_words(folders), label)
    figure.tight_layout()
    return save(figure, out, "noise")


# step

def step_window(columns, level):
    """(start, end, quarter) of a level of the step bench, in seconds; the quarter is a whole
    number of IF cycles as in the measurements."""
    for start, end, step in segments(columns["time"], columns["step"]):
        if abs(step - level) < 1e-6:
            quarter = int(round((end - start) / PERIOD)) // 4 * PERIOD
            if quarter <= 0:
                raise MeasureError(f"level {level} of the step run is shorter than four IF cycles")
            return start, end, quarter
    raise MeasureError(f"the step run has no level {level}")


def step_traces(columns, level, output, reference):
    """Time from the level's start and the reading, from a quarter before the level to its end,
    and the last quarter's time and reading less its mean, for the ripple."""
    start, end, quarter = step_window(columns, level)
    # the plot reaches back into the level before, which must be there
    step_window(columns, level - 1)
    time = columns["time"]
    reading = columns[output] - columns[reference]
    around = (time >= start - quarter) & (time <= end)
    last = (time >= end - quarter) & (time <= end)
    return (time[around] - start, reading[around], time[last] - (end - quarter),
            reading[last] - np.mean(reading[last]))


def step_plot(run, out, label):
    folders = [bench_folder(run, "step", corner) for corner in CORNERS]
    figure, axes = plt.subplots(2, 2, figsize=(SIZE[0], SIZE[1] * 1.25), gridspec_kw={"width_ratios": [2, 1]})
    rows = [(MAGNITUDE_STEP_LEVEL, "vmag", "vmid", "VMAG - VMID (mV)", "20 dB step"),
            (PHASE_STEP_LEVEL, "vphs", "vphsn", "VPHS - VPHSN (mV)", "90 degree step")]
    for corner, folder in zip(CORNERS, folders):
        columns = load(os.path.join(folder, "step.txt"), STEP_COLUMNS)
        for (level, output, reference, _, _), (wide, zoom) in zip(rows, axes):
            time, reading, last_time, ripple = step_traces(columns, level, output, reference)
            wide.plot(time * 1e6, reading * 1e3, color=COLOURS[corner], linewidth=0.8, label=corner)
            zoom.plot(last_time * 1e6, ripple * 1e3, color=COLOURS[corner], linewidth=0.8)
    for (_, _, _, unit, words), (wide, zoom) in zip(rows, axes):
        wide.set_ylabel(unit, fontsize=7)
        wide.set_title(words, fontsize=7)
        zoom.set_title("last quarter, less its mean", fontsize=7)
        for axis in (wide, zoom):
            axis.tick_params(labelsize=6)
            axis.grid(True, alpha=0.4)
    axes[1][0].set_xlabel("time from the step (us)", fontsize=7)
    axes[1][1].set_xlabel("time (us)", fontsize=7)
    axes[0][0].legend(fontsize=6)
    figure.suptitle(f"step bench\n{netlist_words(folders)}, {label}", fontsize=8)
    figure.tight_layout()
    return save(figure, out, "step")


MAKERS = {"vmag": vmag_plot, "phase": phase_plot, "phase_ratio": phase_ratio_plot, "model": model_plot,
          "offset": offset_plot, "noise": noise_plot, "step": step_plot}



# characteristics table

# row of the sign-off configuration, words, and what was simulated: the blocks as extracted (the whole IP,
# or the trim DAC with the bias cell) or the model
CHARACTERISTICS = [
    ("ratio_range", "ratio range within +/-1 dB", "extracted"),
    ("slope", "slope", "extracted"),
    ("function", "ratio read error after a two-point calibration, -14 to +14 dB", "extracted"),
    ("range_noise", "ratio range with the tap noise added", "extracted"),
    ("magnitude_ripple", "VMAG ripple, one ADC sample", "extracted"),
    ("vmag_settle", "VMAG settling to 0.1 dB after a 20 dB step", "extracted"),
    ("input_noise", "input noise density at 455 kHz", "extracted"),
    ("phase_linearity", "phase linearity error, 20 to 160 degrees", "extracted"),
    ("phase_unequal", "phase reading shift at 80 degrees, A at 100 uV and 100 mV with B at 3 mV", "extracted"),
    ("phase_ripple", "VPHS - VPHSN ripple, one ADC sample", "extracted"),
    ("vphs_settle", "VPHS settling to 1 degree after a 90 degree step", "extracted"),
    ("offset_nominal", "channel offset with no mismatch, both at 1 mV", "extracted"),
    ("supply_current", "supply current", "extracted"),
    ("startup", "supply current 20 us after power-up", "extracted"),
    ("phase_scale", "phase scale, 20 to 160 degrees", "extracted"),
    ("sign_zero_deg", "phase where PSIGN changes about 0 degrees, equal 10 mV inputs", "extracted"),
    ("sign_half_deg", "phase less 180 degrees where PSIGN changes about 180 degrees", "extracted"),
    ("sign_band", "uncertain band of PSIGN at A = 100 uV, half-width, an estimate from .noise", "extracted"),
    ("psign_settle", "PSIGN settling after a sign change", "extracted"),
    ("overload_recovery", "recovery after A drops from 100 mV to 100 uV: VMAG to 0.1 dB, phase to 1 degree, PSIGN right", "extracted"),
    ("trim_lsb", "trim step against its design ratio (one 128th of the NBR unit)", "extracted"),
    ("supply_ramp", "largest supply current over a slow supply ramp", "extracted"),
    ("model_own_slope", "model slope", "model"),
    ("model_slope", "model slope against the transistors' slope, difference", "model"),
    ("model_range", "model ratio range with the noise floor", "model"),
]
OFFSET_ROW = ("channel_offset", "channel offset, mean and 3 sigma about it, 20 mismatch samples at tt", "extracted")
TRIMMED_ROW = ("trimmed_offset", "channel offset after the trim search, the same samples", "extracted")
TABLE_START = "<!-- characteristics: written by tools/datasheet.py from a sign-off run -->"
TABLE_END = "<!-- end of characteristics -->"


def row_values(run):
    """Values of each row at each corner or sample, with units, from the run's values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        raise MeasureError(f"missing {path}")
    values, units = {}, {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:4] != ["row", "where", "value", "unit"]:
        raise MeasureError(f"{path} has an unknown header")
    for fields in rows[1:]:
        if len(fields) < 4:
            raise MeasureError(f"unparsed line in {path}: {','.join(fields)}")
        try:
            values.setdefault(fields[0], {})[fields[1]] = float(fields[2])
        except ValueError:
            raise MeasureError(f"unparsed value in {path}: {','.join(fields)}")
        units[fields[0]] = fields[3]
    return values, units


def figure_text(value):
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.3g}" if abs(value) >= 1 else f"{value:.2g}"


def characteristics(run, label):
    """Markdown table: minimum, typical and maximum over the three corners of each row."""
    values, units = row_values(run)
    lines = [TABLE_START, "", f"From the {label}. Typical is tt; minimum and maximum are over tt, ss_cold and ff_hot.", "",
             "| characteristic | min | typ | max | unit | from |", "|---|---|---|---|---|---|"]
    for row, words, source in CHARACTERISTICS:
        if row not in values:
            raise MeasureError(f"the run has no row {row}")
        found = {corner: values[row][corner] for corner in CORNERS if corner in values[row]}
        if "tt" not in found:
            raise MeasureError(f"the run has row {row} but not at tt")
        if len(found) == 1:
            low, high = "", ""
        else:
            low, high = figure_text(min(found.values())), figure_text(max(found.values()))
        lines.append(f"| {words} | {low} | {figure_text(found['tt'])} | {high} | {units[row]} | {source} |")
    row, words, source = OFFSET_ROW
    _, samples = sample_offsets(run)
    mean, three_sigma = spread(samples)
    lines.append(f"| {words} | {mean - three_sigma:+.2f} | {mean:+.2f} | {mean + three_sigma:+.2f} | dB | {source} |")
    row, words, source = TRIMMED_ROW
    _, samples = sample_offsets(run, figure="trimmed_db")
    mean, three_sigma = spread(samples)
    lines.append(f"| {words} | {mean - three_sigma:+.3f} | {mean:+.3f} | {mean + three_sigma:+.3f} | dB | {source} |")
    lines += ["", TABLE_END]
    return "\n".join(lines)


def write_table(run, document, label):
    """Replace the characteristics between their markers in the document."""
    if not os.path.exists(document):
        raise MeasureError(f"missing {document}")
    with open(document) as handle:
        text = handle.read()
    start, end = text.find(TABLE_START), text.find(TABLE_END)
    if start < 0 or end < start:
        raise MeasureError(f"{document} has no characteristics markers")
    text = text[:start] + characteristics(run, label) + text[end + len(TABLE_END):]
    with open(document, "w") as handle:
        handle.write(text)
    return document


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="output folder of signoff run or signoff sim --out")
    parser.add_argument("out")
    parser.add_argument("--label", required=True, help="the run that made the data, for the titles")
    parser.add_argument("--only", help="comma-separated plots to make, of " + ", ".join(PLOTS))
    parser.add_argument("--table", help="a document whose characteristics table is rewritten from the run")
    args = parser.parse_args(argv)
    chosen = args.only.split(",") if args.only else list(PLOTS)
    unknown = [name for name in chosen if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    if not os.path.isdir(os.path.join(args.run, "spec")):
        print(f"datasheet: {args.run} holds no spec folder of a signoff run", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    failed = []
    for name in chosen:
        try:
            print(f"wrote {MAKERS[name](args.run, args.out, args.label)}")
        except MeasureError as error:
            plt.close("all")
            print(f"datasheet: {name} plot failed: {error}", file=sys.stderr)
            failed.append(name)
    if args.table:
        try:
            print(f"wrote {write_table(args.run, args.table, args.label)}")
        except MeasureError as error:
            print(f"datasheet: characteristics table failed: {error}", file=sys.stderr)
            failed.append("table")
    if failed:
        print(f"datasheet: {len(failed)} of {len(chosen)} plots not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
