"""recovery bench: the time after A drops by 60 dB until VMAG, VPHS - VPHSN and PSIGN read the new level."""
import math
import os

import numpy as np

from measure.sign import expected_bit
from measure.waves import PERIOD, MeasureError, load, main_guard, segments, window_mean

COLUMNS = ["time", "step", "ampa", "ampb", "phase", "vdd", "vmag", "vmid", "vphs", "vphsn", "psign"]

DROP_DB = 60.0
DROP_TOLERANCE_DB = 0.5
SETTLED_DB = 0.1
SETTLED_DEG = 1.0
PHASE_SCALE = 5.0e-3
PSIGN_BAND = 0.1

# The final values are the mean of the last TAIL_CYCLES of the run. Its two halves must agree to a
# tenth of each band, and every output must have recovered before the tail starts.
TAIL_CYCLES = 8
TAIL_SHARE = 0.1

# a log amp's slope, so that a falling or flat VMAG cannot pass as a short recovery
SLOPE_RANGE_MV_DEC = (100.0, 250.0)


def two_levels(columns):
    """(start, end) of the level before the drop (step 0) and of the drop level (step 1)."""
    found = {int(round(step)): (start, end) for start, end, step in segments(columns["time"], columns["step"])}
    if 0 not in found or 1 not in found:
        raise MeasureError(f"the run holds steps {sorted(found)}, not a level before the drop and the drop")
    return found[0], found[1]


def value_at(columns, name, start, end):
    time = columns["time"]
    middle = np.searchsorted(time, 0.5 * (start + end))
    return float(columns[name][middle])


def cycle_mean(time, value):
    """Mean over the IF cycle centred on each sample, NaN where that cycle runs off the data. It takes
    out the 455 and 910 kHz ripple, which the ripple rows judge on their own."""
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    early = time - 0.5 * PERIOD
    late = time + 0.5 * PERIOD
    mean = (np.interp(late, time, integral) - np.interp(early, time, integral)) / PERIOD
    mean[(early < time[0]) | (late > time[-1])] = np.nan
    return mean


def recovered(time, error, tolerance, start, tail_start, what):
    """Time from start until |error| stays within tolerance, interpolated at the band's edge. Zero
    when it never leaves the band; a failure when it is still outside once the tail begins."""
    inside = (time >= start) & np.isfinite(error)
    t = time[inside]
    e = error[inside]
    outside = np.flatnonzero(np.abs(e) > tolerance)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if t[last] >= tail_start or last == len(t) - 1:
        raise MeasureError(f"{what} is still outside its band {(t[last] - start) * 1e6:.1f} us after the drop, "
                           f"inside the tail its final value is read from: the run ends before it recovers")
    edge = np.sign(e[last]) * tolerance
    fraction = (e[last] - edge) / (e[last] - e[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def settled_mean(time, value, start, end, tolerance, what):
    """Mean over [start, end], refused when its two halves differ by more than TAIL_SHARE of tolerance."""
    middle = 0.5 * (start + end)
    early = window_mean(time, value, start, middle)
    late = window_mean(time, value, middle, end)
    if abs(late - early) > TAIL_SHARE * tolerance:
        raise MeasureError(f"{what} has not settled: the halves of its last {(end - start) * 1e6:.1f} us differ by "
                           f"{abs(late - early) / tolerance:.2f} of its band")
    return 0.5 * (early + late)


def measure(folder):
    columns = load(os.path.join(folder, "recovery.txt"), COLUMNS)
    time = columns["time"]
    (before_start, before_end), (drop, end) = two_levels(columns)

    # stimulus
    a_before = value_at(columns, "ampa", before_start, before_end)
    a_after = value_at(columns, "ampa", drop, end)
    b_before = value_at(columns, "ampb", before_start, before_end)
    b_after = value_at(columns, "ampb", drop, end)
    phase = value_at(columns, "phase", drop, end)
    if min(a_before, a_after, b_before, b_after) <= 0:
        raise MeasureError("a level has no input amplitude")
    drop_db = 20 * math.log10(a_before / a_after)
    if abs(drop_db - DROP_DB) > DROP_TOLERANCE_DB or abs(b_after - b_before) > 1e-3 * b_before:
        raise MeasureError(f"A drops by {drop_db:.2f} dB and B moves from {b_before:g} to {b_after:g} V, "
                           f"not a {DROP_DB:g} dB drop of A alone")
    if abs(value_at(columns, "phase", before_start, before_end) - phase) > 0.01:
        raise MeasureError("the phase changes with the drop")
    expected = expected_bit(phase)
    rail = float(np.median(columns["vdd"]))
    if rail < 1.0:
        raise MeasureError(f"VDD reads {rail:.3f} V")

    # settled readings before the drop and at the end of the run
    tail_start = end - TAIL_CYCLES * PERIOD
    quarter = math.floor((before_end - before_start) / PERIOD / 4) * PERIOD
    if tail_start - drop < 8 * PERIOD or quarter < 2 * PERIOD:
        raise MeasureError("the levels are too short to read")
    magnitude = columns["vmag"] - columns["vmid"]
    reading = columns["vphs"] - columns["vphsn"]
    nominal = SETTLED_DB * 172e-3 / 20
    vmag_before = settled_mean(time, magnitude, before_end - 2 * quarter, before_end, nominal, "VMAG at 100 mV")
    vmag_final = settled_mean(time, magnitude, tail_start, end, nominal, "VMAG after the drop")
    slope = (vmag_before - vmag_final) / drop_db
    slope_mv_dec = slope * 20e3
    if not SLOPE_RANGE_MV_DEC[0] <= slope_mv_dec <= SLOPE_RANGE_MV_DEC[1]:
        raise MeasureError(f"VMAG - VMID moves by {slope_mv_dec:.1f} mV/decade over the drop, not a log amp's slope")
    phase_tolerance = SETTLED_DEG * PHASE_SCALE
    phase_final = settled_mean(time, reading, tail_start, end, phase_tolerance, "VPHS - VPHSN after the drop")
    reads_deg = 90.0 - abs(phase_final) / PHASE_SCALE
    if abs(reads_deg - min(abs(phase), 180 - abs(phase))) > 15:
        raise MeasureError(f"VPHS - VPHSN reads {phase_final * 1e3:.1f} mV, far from {phase:g} degrees at the "
                           f"nominal {PHASE_SCALE * 1e3:g} mV a degree")
    psign_error = columns["psign"] - expected * rail
    before = (time >= before_end - 2 * PERIOD) & (time <= before_end)
    if np.any(np.abs(psign_error[before]) > PSIGN_BAND * rail):
        raise MeasureError("PSIGN is not right at the end of the level before the drop")

    # Recovery of each output from the start of the eased drop. The flip-flop's single bits are the sign
    # bench's, which runs with Gear; this run is trapezoidal, where its floating nodes ring at clock edges.
    magnitude = cycle_mean(time, magnitude)
    reading = cycle_mean(time, reading)
    vmag_time = recovered(time, magnitude - vmag_final, SETTLED_DB * slope, drop, tail_start, "VMAG")
    if vmag_time == 0:
        raise MeasureError("VMAG never leaves its final band after a 60 dB drop")
    phase_time = recovered(time, reading - phase_final, phase_tolerance, drop, tail_start, "VPHS - VPHSN")
    psign_time = recovered(time, psign_error, PSIGN_BAND * rail, drop, tail_start, "PSIGN")
    overall = max(vmag_time, phase_time, psign_time)
    print(f"A from {a_before * 1e3:g} mV to {a_after * 1e6:g} uV against B at {b_after * 1e3:g} mV at {phase:+g} degrees: "
          f"slope over the drop {slope_mv_dec:.1f} mV/decade, phase reading {phase_final * 1e3:.1f} mV")
    psign_words = f"{psign_time * 1e6:.1f} us" if psign_time else "right throughout"
    print(f"recovered after the drop: VMAG {vmag_time * 1e6:.1f} us, phase {phase_time * 1e6:.1f} us, PSIGN {psign_words}")
    return {
        "recovery_us": overall * 1e6,
        "vmag_us": vmag_time * 1e6,
        "phase_us": phase_time * 1e6,
        "psign_us": psign_time * 1e6,
        "slope_mv_dec": slope_mv_dec,
    }


if __name__ == "__main__":
    main_guard(measure)
