"""Per-level means of a stepped transient: each level is a run of constant `step`."""
import math

import numpy as np

from measure.waves import MeasureError, PERIOD, cycle_mean, segments

MEASURED_CYCLES = 6


def level_spans(columns, cycles=MEASURED_CYCLES):
    """(start, end) of each level, every one long enough for its measured cycles."""
    spans = []
    for start, end, _ in segments(columns["time"], columns["step"]):
        if end - start < cycles * PERIOD * 0.999:
            raise MeasureError(f"level at {start:.3e} s is shorter than {cycles} cycles")
        spans.append((start, end))
    return spans


def read_levels(columns, output, reference, cycles=MEASURED_CYCLES):
    """For each level: A and B amplitudes, phase and the mean of output minus reference."""
    time = columns["time"]
    difference = columns[output] - columns[reference]
    levels = []
    for start, end in level_spans(columns, cycles):
        middle = np.searchsorted(time, 0.5 * (start + end))
        levels.append({
            "a": float(columns["ampa"][middle]),
            "b": float(columns["ampb"][middle]),
            "phase": float(columns["phase"][middle]) if "phase" in columns else 0.0,
            "mean": cycle_mean(time, difference, end, cycles),
        })
    if not levels:
        raise MeasureError("no levels in the data")
    for level in levels:
        if level["a"] <= 0 or level["b"] <= 0:
            raise MeasureError("a level has no input amplitude")
        level["ratio_db"] = 20 * math.log10(level["a"] / level["b"])
    return levels
