"""function bench: ratio read after a two-point calibration at the outer levels."""
import os

from measure.levels import read_levels, settled, worst_ripple
from measure.waves import MeasureError, load, main_guard

CALIBRATION_DB = (-20.0, 20.0)
READ_DB = (-14.0, -7.0, 0.0, 7.0, 14.0)
SETTLED_DB = 0.05


def read_error(levels):
    """Worst |read - applied| in dB over the read levels, calibrated by a line through the outer two."""
    by_ratio = {round(level["ratio_db"], 1): level["mean"] for level in levels}
    for ratio in CALIBRATION_DB + READ_DB:
        if ratio not in by_ratio:
            raise MeasureError(f"no level at {ratio:+.0f} dB")
    low, high = CALIBRATION_DB
    slope = (by_ratio[high] - by_ratio[low]) / (high - low)
    if slope <= 0:
        raise MeasureError("output does not rise with the ratio between the calibration levels")
    readings = {ratio: low + (by_ratio[ratio] - by_ratio[low]) / slope for ratio in READ_DB}
    worst = max(abs(readings[ratio] - ratio) for ratio in READ_DB)
    return worst, slope, readings


def measure(folder):
    columns = load(os.path.join(folder, "function.txt"), ["time", "step", "ampa", "ampb", "vmag", "vmid"])
    levels = read_levels(columns, "vmag", "vmid")
    worst, slope, readings = read_error(levels)
    slopes = [slope] * len(levels)
    settled(levels, slopes, SETTLED_DB, "dB")
    for ratio, reading in readings.items():
        print(f"level {ratio:+.0f} dB reads {reading:+.3f} dB")
    return {"read_error_db": worst, "cal_slope_mv_db": slope * 1e3, "ripple_db": worst_ripple(levels, slopes)}


if __name__ == "__main__":
    main_guard(measure)
