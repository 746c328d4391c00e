"""Per-level readings of a stepped transient: each level is a run of constant `step`, read in its last quarter."""
import math

import numpy as np

from measure.waves import MeasureError, PERIOD, window_mean, segments

QUARTERS = 4
LEAST_QUARTER_CYCLES = 2


def level_spans(columns):
    """(start, end, quarter) of each level; a quarter is a whole number of IF cycles, at least two.
    Levels whose step is negative lead in to the first measured one and are not read."""
    spans = []
    for start, end, step in segments(columns["time"], columns["step"]):
        if step < 0:
            continue
        cycles = int(round((end - start) / PERIOD))
        quarter = cycles // QUARTERS
        if quarter < LEAST_QUARTER_CYCLES:
            raise MeasureError(f"level at {start:.3e} s lasts {cycles} cycles, too short to read in quarters")
        spans.append((start, end, quarter * PERIOD))
    return spans


def read_levels(columns, output, reference):
    """For each level: A and B amplitudes, phase, and output minus reference averaged over the last
    quarter (mean) and the one before it (third), with the peak-to-peak ripple of the last quarter."""
    time = columns["time"]
    difference = columns[output] - columns[reference]
    levels = []
    for start, end, quarter in level_spans(columns):
        middle = np.searchsorted(time, 0.5 * (start + end))
        last = (time >= end - quarter) & (time <= end)
        levels.append({
            "a": float(columns["ampa"][middle]),
            "b": float(columns["ampb"][middle]),
            "phase": float(columns["phase"][middle]) if "phase" in columns else 0.0,
            "mean": window_mean(time, difference, end - quarter, end),
            "third": window_mean(time, difference, end - 2 * quarter, end - quarter),
            "ripple": float(np.ptp(difference[last])),
        })
    if not levels:
        raise MeasureError("no levels in the data")
    for level in levels:
        if level["a"] <= 0 or level["b"] <= 0:
            raise MeasureError("a level has no input amplitude")
        level["ratio_db"] = 20 * math.log10(level["a"] / level["b"])
    return levels


def local_slopes(x, y):
    """Slope of y against x at each point, from its neighbours."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2:
        raise MeasureError("a slope needs two levels")
    return np.gradient(y, x)


def settled(levels, slopes, tolerance, unit):
    """Refuse any level whose last two quarters differ by more than the tolerance, in the reading's unit."""
    for level, slope in zip(levels, slopes):
        if slope == 0:
            raise MeasureError("the output does not move between levels")
        drift = abs(level["mean"] - level["third"]) / abs(slope)
        if drift > tolerance:
            raise MeasureError(f"level at {level['ratio_db']:+.1f} dB, {level['phase']:.0f} degrees has not settled: "
                               f"its last two quarters differ by {drift:.3f} {unit}")


def worst_ripple(levels, slopes):
    """Largest peak-to-peak ripple of the last quarters, in the reading's unit."""
    return max(level["ripple"] / abs(slope) for level, slope in zip(levels, slopes))
