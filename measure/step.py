"""step bench: settling time and ripple of VMAG after a 20 dB step and of VPHS - VPHSN after a 90 degree step."""
import os

import numpy as np

from measure.levels import level_spans, read_levels, settled
from measure.waves import MeasureError, band_entry, load, main_guard

COLUMNS = ["time", "step", "ampa", "ampb", "phase", "vmag", "vmid", "vphs", "vphsn"]
LEVELS = 4
SETTLED_DB = 0.1
SETTLED_DEG = 1.0


def settling_time(time, value, span, target, tolerance):
    """Time from the level's start until value stays within tolerance of target, interpolated at the
    band's edge. It must fall before the last quarter, over which target is averaged."""
    start, end, quarter = span
    inside = (time >= start) & (time <= end)
    settle = band_entry(time[inside], value[inside] - target, tolerance, f"the level at {start * 1e6:.1f} us")
    if settle > end - quarter:
        raise MeasureError(f"the output settles only {(settle - start) * 1e6:.1f} us into the level at "
                           f"{start * 1e6:.1f} us, inside the last quarter it is read against")
    return float(settle - start)


def four_levels(columns, output, reference):
    levels = read_levels(columns, output, reference)
    if len(levels) != LEVELS:
        raise MeasureError(f"{len(levels)} levels in the data, expected {LEVELS}")
    return levels


def measure(folder):
    columns = load(os.path.join(folder, "step.txt"), COLUMNS)
    time = columns["time"]
    spans = level_spans(columns)

    # magnitude step, levels 0 to 1
    low, high = four_levels(columns, "vmag", "vmid")[0:2]
    if high["ratio_db"] - low["ratio_db"] < 1:
        raise MeasureError("level 1 is no step up in ratio from level 0")
    slope_db = (high["mean"] - low["mean"]) / (high["ratio_db"] - low["ratio_db"])
    if slope_db <= 0:
        raise MeasureError("VMAG - VMID does not rise with the ratio")
    settled([low, high], [slope_db] * 2, SETTLED_DB, "dB")
    vmag_settle = settling_time(time, columns["vmag"] - columns["vmid"], spans[1], high["mean"], SETTLED_DB * slope_db)

    # phase step, levels 2 to 3
    before, after = four_levels(columns, "vphs", "vphsn")[2:4]
    if after["phase"] - before["phase"] < 1:
        raise MeasureError("level 3 is no step up in phase from level 2")
    slope_deg = (after["mean"] - before["mean"]) / (after["phase"] - before["phase"])
    if slope_deg == 0:
        raise MeasureError("VPHS - VPHSN does not move with the phase")
    settled([before, after], [slope_deg] * 2, SETTLED_DEG, "degree")
    vphs_settle = settling_time(time, columns["vphs"] - columns["vphsn"], spans[3], after["mean"], SETTLED_DEG * abs(slope_deg))

    # both times include the stimulus's eased change, four IF cycles (8.8 us) from the level's start
    return {
        "vmag_settle_us": vmag_settle * 1e6,
        "vphs_settle_us": vphs_settle * 1e6,
        "vmag_ripple_db": high["ripple"] / slope_db,
        "vphs_ripple_deg": after["ripple"] / abs(slope_deg),
    }


if __name__ == "__main__":
    main_guard(measure)
