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
    # 9 mV/dB from the +6 dB level, equal inputs read 0.3 dB high, and -0.02 dB once trimmed
    levels = [
        {"a": 1e-3 * 10 ** (6 / 20), "b": 1e-3, "mean": 9e-3 * 6.3},
        {"a": 1e-3, "b": 1e-3, "mean": 9e-3 * 0.3},
        {"a": 1e-3, "b": 1e-3, "mean": 9e-3 * -0.02},
    ]
    stepped(levels, ["time", "v(step)", "v(ampa)", "v(ampb)", "v(vmag)", "v(vmid)"], "offset_0p3_db.txt")


def noise_spectrum_case():
    # 10 points a decade from 10 kHz to 10 MHz, falling as f^-1/4 through 12 nV/rtHz at 455 kHz
    # (exact on log scales between the points); output 1000 times the input
    with open(os.path.join(HERE, "noise_spectrum_case.txt"), "w") as handle:
        handle.write(" frequency inoise_spectrum onoise_spectrum\n")
        for k in range(31):
            frequency = 1e4 * 10 ** (k / 10)
            density = 12e-9 * (frequency / 455e3) ** -0.25
            handle.write(f" {frequency:.10e} {density:.10e} {1000 * density:.10e}\n")


def model_sweep_case():
    # A from 1 uV to 1 V in 1 dB steps against B at 3 mV, 175 mV/decade from 10 uV to 300 mV,
    # flat beyond; VMAG - VMID is zero at 3 mV
    with open(os.path.join(HERE, "model_sweep_case.txt"), "w") as handle:
        handle.write("ampa vmag\n")
        for k in range(121):
            a = 1e-6 * 10 ** (k / 20)
            ratio = 20 * math.log10(min(max(a, 1e-5), 0.3) / 3e-3)
            handle.write(f"{a:.9e} {8.75e-3 * ratio:.9e}\n")


def step_case():
    # lead-in, then levels 0 to 3 of 12 cycles at 8 points a cycle: A from -10 to +10 dB against
    # 3 mV at 90 degrees, then 10 mV each from 45 to 135 degrees. Each reading moves to its level
    # with a 2 us time constant; the ripple at 910 kHz is 3 mV peak on VMAG - VMID and 5 mV peak
    # on VPHS - VPHSN, so a last quarter reads 6 and 10 mV peak to peak.
    period = 1 / IF_HZ
    cycles = 12
    points = 8
    levels = [(1e-3, 3e-3, 90.0), (0.948683e-3, 3e-3, 90.0), (9.48683e-3, 3e-3, 90.0), (1e-2, 1e-2, 45.0), (1e-2, 1e-2, 135.0)]
    magnitude = [-0.083, -0.0875, 0.0875, 0.0, 0.0]
    phase = [0.45, 0.45, 0.45, 0.225, 0.675]
    rows = []
    for index, (a, b, degrees) in enumerate(levels):
        for point in range(cycles * points):
            since = point * period / points
            time = (index * cycles + point / points) * period
            previous = max(index - 1, 0)
            settle = math.exp(-since / 2e-6)
            ripple = math.sin(4 * math.pi * IF_HZ * time)
            vmag = magnitude[index] + (magnitude[previous] - magnitude[index]) * settle + 3e-3 * ripple
            vphs = phase[index] + (phase[previous] - phase[index]) * settle + 5e-3 * ripple
            rows.append([time, index - 1, a, b, degrees, 0.9 + vmag, 0.9, 0.9 + vphs / 2, 0.9 - vphs / 2])
    with open(os.path.join(HERE, "step_case.txt"), "w") as handle:
        handle.write("time v(step) v(ampa) v(ampb) v(phase) v(vmag) v(vmid) v(vphs) v(vphsn)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


if __name__ == "__main__":
    function_case()
    magnitude_case()
    phase_case()
    offset_case()
    noise_spectrum_case()
    model_sweep_case()
    step_case()
