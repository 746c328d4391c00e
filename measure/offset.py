"""offset bench: channel-to-channel magnitude offset at equal inputs, in dB of the local slope, before
and after the bench's trim search."""
import os

from measure.levels import read_levels, settled
from measure.waves import MeasureError, load, main_guard

STEP_DB = 6.0
# A 6 dB up for the local slope, equal inputs, then equal again with the trim code set
RATIOS = (STEP_DB, 0.0, 0.0)
# The equal-input levels must settle to a tenth of the thinnest margin of the rows that read them
# (trimmed_offset, 0.048 dB at typical). The side level sets only the slope: 0.03 dB there moves an
# offset below 1 dB by at most 0.005 dB.
SETTLED_DB = 0.004
SIDE_SETTLED_DB = 0.03


def offset(levels):
    """Signed offset in dB: the equal-input reading over the slope from the +6 dB level."""
    by_ratio = {}
    for level in levels:
        by_ratio.setdefault(round(level["ratio_db"], 1), level["mean"])
    for ratio in (0.0, STEP_DB):
        if ratio not in by_ratio:
            raise MeasureError(f"no level at {ratio:+.0f} dB")
    slope = (by_ratio[STEP_DB] - by_ratio[0.0]) / STEP_DB
    if slope <= 0:
        raise MeasureError("output does not rise with the ratio")
    return by_ratio[0.0] / slope, slope


def measure(folder):
    columns = load(os.path.join(folder, "offset.txt"), ["time", "step", "ampa", "ampb", "vmag", "vmid"])
    levels = read_levels(columns, "vmag", "vmid")
    ratios = tuple(round(level["ratio_db"], 1) for level in levels)
    if ratios != RATIOS:
        raise MeasureError(f"levels at {ratios} dB, expected {RATIOS}")
    value, slope = offset(levels[:2])
    settled(levels[:1], [slope], SIDE_SETTLED_DB, "dB")
    settled(levels[1:], [slope] * 2, SETTLED_DB, "dB")
    return {"offset_db": value, "trimmed_db": levels[2]["mean"] / slope, "local_slope_mv_db": slope * 1e3}


if __name__ == "__main__":
    main_guard(measure)
