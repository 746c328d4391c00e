"""slope bench: least-squares slope of VMAG - VMID over the 12 dB levels from 100 uV to 100 mV."""
import os

import numpy as np

from measure.levels import level_spans, local_slopes, read_levels
from measure.waves import MeasureError, line_fit, load, main_guard, window_mean

REFERENCE = 3e-3
WINDOW = (1e-4, 0.1)
# The levels last 20 cycles, so their third quarter may still be settling; the check compares the two
# halves of the last quarter (2 cycles each) instead. What is left is about the same at every level
# after a step and does not move the slope.
SETTLED_DB = 0.05


def settled_halves(columns, slopes, tolerance):
    """Refuse any level whose last quarter's two halves differ by more than the tolerance, in dB."""
    time = columns["time"]
    difference = columns["vmag"] - columns["vmid"]
    spans = level_spans(columns)
    if len(spans) != len(slopes):
        raise MeasureError("levels and slopes do not pair up")
    for (start, end, quarter), slope in zip(spans, slopes):
        middle = end - quarter / 2
        drift = abs(window_mean(time, difference, middle, end) - window_mean(time, difference, end - quarter, middle))
        if drift > tolerance * abs(slope):
            raise MeasureError(f"level at {start * 1e6:.1f} us has not settled: the halves of its last quarter "
                               f"differ by {drift / abs(slope):.3f} dB")


def window_slope(amplitude, means):
    """Least-squares slope in mV per decade over the levels between 100 uV and 100 mV."""
    amplitude = np.asarray(amplitude, dtype=float)
    inside = (amplitude >= WINDOW[0] * 0.999) & (amplitude <= WINDOW[1] * 1.001)
    if np.count_nonzero(inside) < 5:
        raise MeasureError("fewer than five levels between 100 uV and 100 mV")
    slope, _ = line_fit(20 * np.log10(amplitude[inside] / REFERENCE), np.asarray(means)[inside])
    return slope * 20e3


def levels(folder, name="slope.txt"):
    """Amplitudes of A and VMAG - VMID of each settled level."""
    columns = load(os.path.join(folder, name), ["time", "step", "ampa", "ampb", "vmag", "vmid"])
    found = read_levels(columns, "vmag", "vmid")
    ratios = [level["ratio_db"] for level in found]
    means = [level["mean"] for level in found]
    settled_halves(columns, local_slopes(ratios, means), SETTLED_DB)
    return np.array([level["a"] for level in found]), np.array(means)


def measure(folder):
    amplitude, means = levels(folder)
    return {"slope_mv_dec": window_slope(amplitude, means)}


if __name__ == "__main__":
    main_guard(measure)
