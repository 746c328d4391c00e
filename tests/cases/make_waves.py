#!/usr/bin/env python3
"""Writes the synthetic bench outputs in this folder, each with a known answer."""
import math
import os


IF_HZ = 455e3
CYCLES = 14
POINTS = 8
HERE = os.path.dirname(os.path.abspath(__file__))


def stepped(levels, columns, path, ripple=0.01):
    """levels: dicts of column values held for 14 cycles; 'mean' goes to the output named first in columns."""
    period = 1 / IF_HZ
    rows = []
    for index, level in enumerate(levels):
        for point in range(CYCLES * POINTS):
            time = (index * CYCLES + point / POINTS) * period
            output = level["mean"] + ripple * math.sin(4 * math.pi * IF_HZ * time)
            row = [time, index, level["a"], level["b"]]
            if "v(phase)" in columns:
                row.append(level["phase"])
            row += [output, 0.0]
            rows.append(row)
    with open(os.path.join(HERE, path), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def function_case():
    # +0.5 dB error at +7 dB, -0.3 dB at -14 dB; slope 8.75 mV/dB
    errors = {-14: -0.3, 7: 0.5}
    levels = []
    for ratio in (-20, -14, -7, 0, 7, 14, 20):
        a = 3e-3 * 10 ** (ratio / 20)
        levels.append({"a": a, "b": 3e-3, "mean": 8.75e-3 * (ratio + errors.get(ratio, 0.0))})
    stepped(levels, ["time", "v(step)", "v(ampa)", "v(ampb)", "v(vmag)", "v(vmid)"], "function_half_db.txt")


def magnitude_case():
    # straight at 175 mV/decade except the lowest level, 2 dB high: range 54 dB
    levels = []
    for k in range(11):
        a = 1e-4 * 10 ** (0.3 * k)
        ratio = 20 * math.log10(a / 3e-3)
        levels.append({"a": a, "b": 3e-3, "mean": 8.75e-3 * (ratio + (2.0 if k == 0 else 0.0))})
    stepped(levels, ["time", "v(step)", "v(ampa)", "v(ampb)", "v(vmag)", "v(vmid)"], "magnitude_54_db.txt")


def phase_case():
    # -5 mV/degree with a +/-1.5 degree pattern orthogonal to the line, so the error is 1.5 degrees;
    # the unequal levels read 2 degrees high and 1 degree low at 80 degrees
    pattern = [1, -1, -1, 1, 1, -1, -1, 1]
    levels = []
    for index, phase in enumerate(range(20, 180, 20)):
        levels.append({"a": 1e-2, "b": 1e-2, "phase": phase, "mean": -5e-3 * (phase + 1.5 * pattern[index])})
    equal_80 = -5e-3 * (80 + 1.5 * pattern[3])
    levels.append({"a": 1e-4, "b": 3e-3, "phase": 80, "mean": equal_80 - 5e-3 * 2.0})
    levels.append({"a": 1e-1, "b": 3e-3, "phase": 80, "mean": equal_80 + 5e-3 * 1.0})
    stepped(levels, ["time", "v(step)", "v(ampa)", "v(ampb)", "v(phase)", "v(vphs)", "v(vphsn)"], "phase_1p5_deg.txt")


def offset_case():
    # equal inputs read 0.3 dB high, 9 mV/dB
    levels = [
        {"a": 1e-3, "b": 1e-3, "mean": 9e-3 * 0.3},
        {"a": 1e-3 * 10 ** (6 / 20), "b": 1e-3, "mean": 9e-3 * 6.3},
        {"a": 1e-3 * 10 ** (-6 / 20), "b": 1e-3, "mean": 9e-3 * -5.7},
    ]
    stepped(levels, ["time", "v(step)", "v(ampa)", "v(ampb)", "v(vmag)", "v(vmid)"], "offset_0p3_db.txt")


if __name__ == "__main__":
    function_case()
    magnitude_case()
    phase_case()
    offset_case()
