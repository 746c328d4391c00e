"""magnitude bench: longest run of 6 dB steps within +/-1 dB of its own least-squares line."""
import os

import numpy as np

from measure.levels import read_levels
from measure.waves import MeasureError, line_fit, load, main_guard

CONFORMANCE_DB = 1.0


def longest_run(ratios_db, means, conformance=CONFORMANCE_DB):
    """(range_db, slope per dB, worst deviation in dB) of the widest run of consecutive levels
    whose deviations from their own least-squares line stay within the conformance."""
    order = np.argsort(ratios_db)
    x = np.asarray(ratios_db, dtype=float)[order]
    y = np.asarray(means, dtype=float)[order]
    best = None
    for first in range(len(x)):
        for last in range(first + 1, len(x)):
            slope, intercept = line_fit(x[first:last + 1], y[first:last + 1])
            if slope <= 0:
                continue
            deviation = np.max(np.abs((y[first:last + 1] - (slope * x[first:last + 1] + intercept)) / slope))
            if deviation > conformance:
                continue
            candidate = (x[last] - x[first], -deviation, slope)
            if best is None or candidate[:2] > best[:2]:
                best = candidate
    if best is None:
        raise MeasureError("no two neighbouring levels rise with the ratio")
    return best[0], best[2], -best[1]


def measure(folder):
    columns = load(os.path.join(folder, "magnitude.txt"), ["time", "step", "ampa", "ampb", "vmag", "vmid"])
    levels = read_levels(columns, "vmag", "vmid")
    if len(levels) < 3:
        raise MeasureError("fewer than three levels")
    ratios = [level["ratio_db"] for level in levels]
    means = [level["mean"] for level in levels]
    span, slope, deviation = longest_run(ratios, means)
    all_slope, all_intercept = line_fit(ratios, means)
    for ratio, mean in zip(ratios, means):
        print(f"level {ratio:+.1f} dB: {mean * 1e3:+.2f} mV, {(mean - all_slope * ratio - all_intercept) / all_slope:+.3f} dB off the whole line")
    return {"range_db": span, "slope_mv_dec": slope * 20 * 1e3, "conformance_db": deviation}


if __name__ == "__main__":
    main_guard(measure)
