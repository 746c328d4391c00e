import os

import numpy as np
import pytest

from measure import sign_threshold
from measure.waves import MeasureError
from tests.test_sign import write_sign

# lead-in, the ramp through 0 degrees, the jump and the ramp through 180 degrees
PLAN = [(0, -4, -4, 10e-3, 10e-3),
        (2, -4, -2, 10e-3, 10e-3), (2, -2, 0, 10e-3, 10e-3), (2, 0, 2, 10e-3, 10e-3), (2, 2, 4, 10e-3, 10e-3),
        (0, 176, 176, 10e-3, 10e-3),
        (3, 176, 178, 10e-3, 10e-3), (3, 178, 180, 10e-3, 10e-3), (3, 180, 182, 10e-3, 10e-3),
        (3, 182, 184, 10e-3, 10e-3)]


def write(folder, **options):
    return write_sign(folder, plan=PLAN, name="sign_threshold.txt", **options)


def test_known_thresholds(tmp_path):
    figures = sign_threshold.measure(write(tmp_path))
    # the ramps run at 1/3 degree a cycle, so the change is found within 1/6 degree
    assert figures["zero_deg"] == pytest.approx(0.7, abs=0.17)
    assert figures["half_deg"] == pytest.approx(-1.2, abs=0.17)


def test_swapped_signs(tmp_path):
    figures = sign_threshold.measure(write(tmp_path, zero=-1.5, half=2.0))
    assert figures["zero_deg"] == pytest.approx(-1.5, abs=0.17)
    assert figures["half_deg"] == pytest.approx(2.0, abs=0.17)


def test_far_thresholds(tmp_path):
    figures = sign_threshold.measure(write(tmp_path, zero=-3.4, half=3.4))
    assert figures["zero_deg"] == pytest.approx(-3.4, abs=0.17)
    assert figures["half_deg"] == pytest.approx(3.4, abs=0.17)


def test_repeated_change_is_averaged(tmp_path):
    # one wrong bit just past the change through 0 degrees makes three changes about it
    edges = (np.arange(6 * len(PLAN)) + 0.125) / 455e3
    unit = 6 / 455e3
    phases = -4 + (edges - unit) / unit * 2
    index = int(np.flatnonzero(phases > 1.5)[0])
    figures = sign_threshold.measure(write(tmp_path, zero=0.7, flips=(index,)))
    assert 0.7 < figures["zero_deg"] < 1.6


def test_threshold_outside_ramp(tmp_path):
    with pytest.raises(MeasureError):
        sign_threshold.measure(write(tmp_path, zero=6.0))


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        sign_threshold.measure(str(tmp_path))


def test_missing_column(tmp_path):
    with pytest.raises(MeasureError):
        sign_threshold.measure(write(tmp_path, drop="v(drivep)"))


def test_garbled_file(tmp_path):
    folder = write(tmp_path)
    path = os.path.join(folder, "sign_threshold.txt")
    with open(path) as handle:
        lines = handle.readlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].split()[0] + " 1.0\n"
    with open(path, "w") as handle:
        handle.writelines(lines)
    with pytest.raises(MeasureError):
        sign_threshold.measure(folder)
