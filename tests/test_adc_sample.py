import math

import numpy as np
import pytest

from measure import adc_sample
from measure.adc_sample import MAG_ACQUIRE, MAG_BAND_DB, MAG_V_DB, PHASE_ACQUIRE, PHASE_BAND_DEG, PHASE_V_DEG
from measure.waves import MeasureError

STEP = 10e-9
END = 300e-6


def settling(time, window, start_error, tau):
    """A sample that sits at VSS before its acquisition and then settles from start_error (V) with tau."""
    start, stop = window
    error = np.zeros_like(time)
    during = (time >= start) & (time <= stop)
    error[during] = start_error * np.exp(-(time[during] - start) / tau)
    return error, during


def write_case(folder, mag_tau=6e-6, phase_tau=2e-6, drop=None):
    time = np.arange(0, END, STEP)
    vmid = np.full_like(time, 1.05)
    vmag = vmid + 0.17
    vphs = np.full_like(time, 1.2)
    vphsn = np.full_like(time, 0.9)
    mag_error, mag_on = settling(time, MAG_ACQUIRE, -0.15, mag_tau)
    phase_error, phase_on = settling(time, PHASE_ACQUIRE, -0.2, phase_tau)
    samplem = np.where(mag_on, vmag + mag_error, 0.0)
    samplep = np.where(phase_on, vphs + phase_error, 0.0)
    samplen = np.where(phase_on, vphsn, 0.0)
    columns = {"time": time, "v(vmag)": vmag, "v(vmid)": vmid, "v(vphs)": vphs, "v(vphsn)": vphsn,
               "v(samplem)": samplem, "v(samplep)": samplep, "v(samplen)": samplen}
    if drop:
        del columns[drop]
    with open(folder / "adc_sample.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(folder)


def test_settling_times(tmp_path):
    figures = adc_sample.measure(write_case(tmp_path))
    assert figures["vmag_acquire_us"] == pytest.approx(6 * math.log(0.15 / (MAG_BAND_DB * MAG_V_DB)), rel=0.02)
    assert figures["vphs_acquire_us"] == pytest.approx(2 * math.log(0.2 / (PHASE_BAND_DEG * PHASE_V_DEG)), rel=0.02)
    assert figures["vmag_1us_db"] == pytest.approx(-0.15 * math.exp(-1 / 6) / MAG_V_DB, rel=1e-3)
    assert figures["vphs_1us_deg"] == pytest.approx(-0.2 * math.exp(-1 / 2) / PHASE_V_DEG, rel=1e-3)


def test_slower_magnitude_takes_longer(tmp_path):
    fast = adc_sample.measure(write_case(tmp_path, mag_tau=3e-6))["vmag_acquire_us"]
    slow = adc_sample.measure(write_case(tmp_path, mag_tau=6e-6))["vmag_acquire_us"]
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_unsettled_sample_fails(tmp_path):
    with pytest.raises(MeasureError):
        adc_sample.measure(write_case(tmp_path, mag_tau=40e-6))


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError):
        adc_sample.measure(write_case(tmp_path, drop="v(samplen)"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        adc_sample.measure(str(tmp_path))
