"""phase bench: deviation from the best straight line over 20 to 160 degrees, and the shift with unequal inputs."""
import os

import numpy as np

from measure.levels import local_slopes, read_levels, settled, worst_ripple
from measure.waves import MeasureError, line_fit, load, main_guard

SETTLED_DEG = 0.05


def linearity(phases, means):
    """(worst deviation in degrees, slope in V/degree) from the least-squares line."""
    slope, intercept = line_fit(phases, means)
    if slope == 0:
        raise MeasureError("phase output does not move")
    deviation = (np.asarray(means) - (slope * np.asarray(phases) + intercept)) / slope
    return float(np.max(np.abs(deviation))), slope


def unequal_shift(equal, unequal, slope):
    """Largest signed shift in degrees of an unequal-input reading from the equal-input one at its phase."""
    worst = 0.0
    for phase, mean in unequal:
        if phase not in equal:
            raise MeasureError(f"no equal-input level at {phase:.0f} degrees")
        shift = (mean - equal[phase]) / slope
        if abs(shift) > abs(worst):
            worst = shift
    return worst


def measure(folder):
    columns = load(os.path.join(folder, "phase.txt"), ["time", "step", "ampa", "ampb", "phase", "vphs", "vphsn"])
    levels = read_levels(columns, "vphs", "vphsn")
    equal_levels = [level for level in levels if abs(level["ratio_db"]) < 0.01]
    equal = [(level["phase"], level["mean"]) for level in equal_levels]
    others = [level for level in levels if abs(level["ratio_db"]) >= 0.01]
    unequal = [(round(level["phase"], 3), level["mean"]) for level in others]
    if len(equal) < 3:
        raise MeasureError("fewer than three equal-input phase levels")
    phases = [phase for phase, _ in equal]
    means = [mean for _, mean in equal]
    rising = np.all(np.diff(means) > 0) or np.all(np.diff(means) < 0)
    error, slope = linearity(phases, means)
    slopes = local_slopes(phases, means)
    settled(equal_levels, slopes, SETTLED_DEG, "degree")
    settled(others, [slope] * len(others), SETTLED_DEG, "degree")
    figures = {"error_deg": error, "slope_mv_deg": abs(slope) * 1e3, "ripple_deg": worst_ripple(equal_levels, slopes)}
    print("equal inputs: " + ("monotonic" if rising else "NOT monotonic") + " over " + ", ".join(f"{phase:.0f}" for phase in phases) + " degrees")
    if unequal:
        figures["shift_deg"] = unequal_shift({round(phase, 3): mean for phase, mean in equal}, unequal, slope)
    return figures


if __name__ == "__main__":
    main_guard(measure)
