"""offset bench: channel-to-channel magnitude offset at equal inputs, in dB of the local slope, before
and after the bench's trim search."""
import os

from measure.levels import read_levels, settled
from measure.waves import MeasureError, load, main_guard

STEP_DB = 6.0
SETTLED_DB = 0.05
# equal inputs, A 6 dB up, A 6 dB down, then equal again with the trim code set
RATIOS = (0.0, STEP_DB, -STEP_DB, 0.0)


def offset(levels):
    """Signed offset in dB: the equal-input reading over the slope between the +/-6 dB levels."""
    by_ratio = {round(level["ratio_db"], 1): level["mean"] for level in levels}
    for ratio in (-STEP_DB, 0.0, STEP_DB):
        if ratio not in by_ratio:
            raise MeasureError(f"no level at {ratio:+.0f} dB")
    slope = (by_ratio[STEP_DB] - by_ratio[-STEP_DB]) / (2 * STEP_DB)
    if slope <= 0:
        raise MeasureError("output does not rise with the ratio")
    return by_ratio[0.0] / slope, slope


def measure(folder):
    columns = load(os.path.join(folder, "offset.txt"), ["time", "step", "ampa", "ampb", "vmag", "vmid"])
    levels = read_levels(columns, "vmag", "vmid")
    ratios = tuple(round(level["ratio_db"], 1) for level in levels)
    if ratios != RATIOS:
        raise MeasureError(f"levels at {ratios} dB, expected {RATIOS}")
    value, slope = offset(levels[:3])
    settled(levels, [slope] * len(levels), SETTLED_DB, "dB")
    return {"offset_db": value, "trimmed_db": levels[3]["mean"] / slope, "local_slope_mv_db": slope * 1e3}


if __name__ == "__main__":
    main_guard(measure)
