"""adc_sample bench: what a SAR ADC's 2 pF sampling capacitor, reset to VSS, reads of VMAG and of VPHS - VPHSN."""
import os

import numpy as np

from measure.waves import PERIOD, MeasureError, band_entry, load, main_guard, window_mean

COLUMNS = ["time", "vmag", "vmid", "vphs", "vphsn", "samplem", "samplep", "samplen"]

# acquisitions of the deck, and the quiet window before each that gives the undisturbed output
MAG_ACQUIRE = (150e-6, 190e-6)
PHASE_ACQUIRE = (250e-6, 290e-6)
REFERENCE_CYCLES = 12
SHORT_ACQUISITION = 1e-6

# typical scales, 172 mV a decade and 4.8 mV a degree, to express errors in dB and degrees
MAG_V_DB = 172e-3 / 20
PHASE_V_DEG = 4.8e-3
MAG_BAND_DB = 0.1
PHASE_BAND_DEG = 0.5


def cycle_mean(time, value):
    """Mean over one IF cycle centred on each point (the 910 kHz ripple is a row of its own), on a
    uniform 20 ns grid."""
    grid = np.arange(time[0], time[-1], 20e-9)
    sampled = np.interp(grid, time, value)
    points = int(round(PERIOD / 20e-9))
    kernel = np.ones(points) / points
    return grid, np.convolve(sampled, kernel, mode="same")


def acquisition_time(time, error, start, stop, band):
    """Time from the acquisition's start after which the cycle mean of the error stays within band,
    interpolated at its edge."""
    time, error = cycle_mean(time, error)
    inside = (time >= start + PERIOD / 2) & (time <= stop - PERIOD / 2)
    return band_entry(time[inside], error[inside], band, f"the acquisition at {start * 1e6:.1f} us") - start


def sampled(time, output, sample, window):
    """Error of the sample against the output's mean over whole cycles before the acquisition; output
    and sample are both taken against the same reference (VMID, or the other line of the pair)."""
    start, stop = window
    reference = window_mean(time, output, start - REFERENCE_CYCLES * PERIOD, start)
    return sample - reference, start, stop


def measure(folder):
    columns = load(os.path.join(folder, "adc_sample.txt"), COLUMNS)
    time = columns["time"]
    if time[-1] < PHASE_ACQUIRE[1]:
        raise MeasureError(f"the data end at {time[-1] * 1e6:.1f} us, before the last acquisition")

    # a pseudo-differential ADC reads the VMAG sample against VMID at the same instant
    mag_error, start, stop = sampled(time, columns["vmag"] - columns["vmid"], columns["samplem"] - columns["vmid"],
                                     MAG_ACQUIRE)
    phase_error, pstart, pstop = sampled(time, columns["vphs"] - columns["vphsn"],
                                         columns["samplep"] - columns["samplen"], PHASE_ACQUIRE)
    vmid_before = window_mean(time, columns["vmid"], start - REFERENCE_CYCLES * PERIOD, start)
    during = (time >= start) & (time <= stop)
    return {
        "vmag_1us_db": float(np.interp(start + SHORT_ACQUISITION, time, mag_error)) / MAG_V_DB,
        "vmag_acquire_us": acquisition_time(time, mag_error, start, stop, MAG_BAND_DB * MAG_V_DB) * 1e6,
        "vphs_1us_deg": float(np.interp(pstart + SHORT_ACQUISITION, time, phase_error)) / PHASE_V_DEG,
        "vphs_acquire_us": acquisition_time(time, phase_error, pstart, pstop, PHASE_BAND_DEG * PHASE_V_DEG) * 1e6,
        "vmid_kick_mv": float(np.max(np.abs(columns["vmid"][during] - vmid_before))) * 1e3,
    }


if __name__ == "__main__":
    main_guard(measure)
