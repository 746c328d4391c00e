import math

import numpy as np
import pytest

from measure import step, waves
from measure.waves import MeasureError

CYCLES = 32
POINTS = 40
PERIOD = waves.PERIOD
LEVEL = CYCLES * PERIOD

# the deck's levels after the lead-in: A, B, phase
STIMULUS = [(0.948683e-3, 3e-3, 90.0), (0.948683e-3, 3e-3, 90.0), (9.48683e-3, 3e-3, 90.0), (10e-3, 10e-3, 45.0),
            (10e-3, 10e-3, 135.0)]
MAG_V_DB = 8.75e-3
PHASE_V_DEG = 4.8e-3


def first_order(targets, tau, ripple):
    """Output that moves to each level's target with time constant tau from the level's start, plus a
    910 kHz ripple of the given peak-to-peak."""
    time = np.arange(len(targets) * CYCLES * POINTS) * PERIOD / POINTS
    index = np.minimum((time / LEVEL).astype(int), len(targets) - 1)
    since = time - index * LEVEL
    previous = np.array([targets[max(k - 1, 0)] for k in index])
    target = np.array([targets[k] for k in index])
    value = target + (previous - target) * np.exp(-since / tau)
    return time, index, value + 0.5 * ripple * np.sin(4 * np.pi * waves.IF_HZ * time)


def write_step(folder, mag_tau=4e-6, phase_tau=3e-6, mag_sign=1.0, phase_sign=1.0, drop=None):
    ratios = [20 * math.log10(a / b) for a, b, _ in STIMULUS]
    phases = [phase for _, _, phase in STIMULUS]
    time, index, vmag = first_order([mag_sign * MAG_V_DB * ratio for ratio in ratios], mag_tau, 0.02 * MAG_V_DB)
    _, _, vphs = first_order([phase_sign * PHASE_V_DEG * (phase - 90) for phase in phases], phase_tau, 0.2 * PHASE_V_DEG)
    columns = {
        "time": time,
        "v(step)": index - 1.0,
        "v(ampa)": np.array([STIMULUS[k][0] for k in index]),
        "v(ampb)": np.array([STIMULUS[k][1] for k in index]),
        "v(phase)": np.array([STIMULUS[k][2] for k in index]),
        "v(vmag)": 0.9 + vmag,
        "v(vmid)": np.full(len(time), 0.9),
        "v(vphs)": 0.9 + 0.5 * vphs,
        "v(vphsn)": 0.9 - 0.5 * vphs,
    }
    if drop:
        del columns[drop]
    with open(folder / "step.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")
    return str(folder)


def test_first_order_settling(tmp_path):
    figures = step.measure(write_step(tmp_path))
    # 20 dB into 0.1 dB: tau ln 200; 90 degrees into 1 degree: tau ln 90; the ripple moves each by
    # under 0.5 us
    assert figures["vmag_settle_us"] == pytest.approx(4 * math.log(200), abs=0.5)
    assert figures["vphs_settle_us"] == pytest.approx(3 * math.log(90), abs=0.5)
    assert figures["vmag_ripple_db"] == pytest.approx(0.02, rel=0.01)
    assert figures["vphs_ripple_deg"] == pytest.approx(0.2, rel=0.01)


def test_swapped_phase_sign_reads_the_same(tmp_path):
    figures = step.measure(write_step(tmp_path, phase_sign=-1.0))
    assert figures["vphs_settle_us"] == pytest.approx(3 * math.log(90), abs=0.5)
    assert figures["vphs_ripple_deg"] == pytest.approx(0.2, rel=0.01)


def test_falling_magnitude_fails(tmp_path):
    with pytest.raises(MeasureError):
        step.measure(write_step(tmp_path, mag_sign=-1.0))


@pytest.mark.parametrize("taus", [{"mag_tau": 30e-6}, {"phase_tau": 30e-6}, {"mag_tau": 11e-6}])
def test_unsettled_output_fails(tmp_path, taus):
    # 30 us never settles within the 70 us level; 11 us moves by 0.3 dB between its last two quarters
    with pytest.raises(MeasureError):
        step.measure(write_step(tmp_path, **taus))


@pytest.mark.parametrize("column", ["v(vmid)", "v(phase)", "v(vphsn)"])
def test_missing_column_fails(tmp_path, column):
    with pytest.raises(MeasureError):
        step.measure(write_step(tmp_path, drop=column))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        step.measure(str(tmp_path))


def test_settling_time_interpolates_the_band_edge():
    time = np.linspace(0, 8e-6, 9)
    value = np.array([-4.0, -3.0, -2.0, -1.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    # leaves |error| > 1.5 between 2 and 3 us
    assert step.settling_time(time, value, (0.0, 8e-6, 2e-6), 0.0, 1.5) == pytest.approx(2.5e-6)


def test_excursion_in_the_last_quarter_fails():
    time = np.linspace(0, 8e-6, 9)
    value = np.array([-4.0, -3.0, -2.0, -1.0, 0.0, 0.0, 0.0, 2.0, 0.0])
    with pytest.raises(MeasureError):
        step.settling_time(time, value, (0.0, 8e-6, 2e-6), 0.0, 1.5)
