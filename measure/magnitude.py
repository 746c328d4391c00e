"""magnitude bench: longest run of 6 dB steps within +/-1 dB of its own least-squares line."""
import os

import numpy as np

from measure.levels import local_slopes, read_levels, settled, worst_ripple
from measure.waves import MeasureError, line_fit, load, main_guard

CONFORMANCE_DB = 1.0
SETTLED_DB = 0.05
IF_HZ = 455e3


def noise_shift_db(amplitude, noise_rms):
    """Rise of a level's reading from noise at the taps: the taps see signal power A^2/2 plus
    noise power, so the reading rises by 10 log10(1 + 2 sigma^2 / A^2)."""
    return 10 * np.log10(1 + 2 * noise_rms ** 2 / np.asarray(amplitude, dtype=float) ** 2)


def tap_noise_rms(folder):
    """Input-referred rms noise at the taps: integrated output noise over the IF gain at 455 kHz."""
    path = os.path.join(folder, "tapnoise.txt")
    if not os.path.exists(path):
        raise MeasureError(f"missing noise file {path}")
    total = None
    with open(path) as handle:
        for line in handle:
            if line.strip().startswith("onoise_total"):
                try:
                    total = float(line.split("=")[1])
                except (IndexError, ValueError):
                    raise MeasureError(f"unparsed line in {path}: {line.strip()}")
    if total is None:
        raise MeasureError(f"{path} lacks onoise_total")
    gain = load(os.path.join(folder, "tapgain.txt"), ["frequency", "gain"], scale="frequency")
    at_if = float(np.exp(np.interp(np.log(IF_HZ), np.log(gain["frequency"]), np.log(gain["gain"]))))
    if not at_if > 0:
        raise MeasureError("no gain to the tap at 455 kHz")
    return total / at_if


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
    slopes = local_slopes(ratios, means)
    settled(levels, slopes, SETTLED_DB, "dB")

    # the same range with each level moved by its noise shift (A's less B's), since transient devices are silent
    noise = tap_noise_rms(folder)
    shifts = noise_shift_db([level["a"] for level in levels], noise) - noise_shift_db([level["b"] for level in levels], noise)
    noisy = [mean + all_slope * shift for mean, shift in zip(means, shifts)]
    noisy_span, _, _ = longest_run(ratios, noisy)
    for ratio, mean, shift in zip(ratios, means, shifts):
        print(f"level {ratio:+.1f} dB: {mean * 1e3:+.2f} mV, {(mean - all_slope * ratio - all_intercept) / all_slope:+.3f} dB off the whole line, noise shift {shift:+.3f} dB")
    return {"range_db": span, "slope_mv_dec": slope * 20 * 1e3, "conformance_db": deviation,
            "noise_floor_uv": noise * 1e6, "range_noise_db": noisy_span, "ripple_db": worst_ripple(levels, slopes)}


if __name__ == "__main__":
    main_guard(measure)
