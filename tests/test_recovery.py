import math
import os
import shutil

import pytest

from measure import recovery
from measure.waves import MeasureError
from tests.cases import recovery_waves

CASES = os.path.join(os.path.dirname(__file__), "cases")


def run(folder, **options):
    recovery_waves.write(folder / "recovery.txt", **options)
    return recovery.measure(str(folder))


def test_known_case(tmp_path):
    shutil.copy(os.path.join(CASES, "recovery_case.txt"), tmp_path / "recovery.txt")
    figures = recovery.measure(str(tmp_path))
    # VMAG 4 us ln 600, the 0.2 mV ripple adding under 0.6 us; phase 6 us ln 10; PSIGN wrong until 20 us
    assert figures["vmag_us"] == pytest.approx(4 * math.log(600), abs=0.6)
    assert figures["phase_us"] == pytest.approx(6 * math.log(10), abs=0.2)
    assert figures["psign_us"] == pytest.approx(20, abs=0.3)
    assert figures["recovery_us"] == figures["vmag_us"]
    assert figures["slope_mv_dec"] == pytest.approx(172, rel=0.01)


@pytest.mark.parametrize("options, slowest", [
    ({"mag_tau": 2e-6, "phase_tau": 12e-6}, "phase_us"),
    ({"mag_tau": 2e-6, "phase_tau": 2e-6, "psign_until": 30e-6}, "psign_us"),
    ({"mag_tau": 6e-6, "phase_tau": 2e-6}, "vmag_us"),
])
def test_overall_is_the_slowest_part(tmp_path, options, slowest):
    figures = run(tmp_path, **options)
    assert figures["recovery_us"] == figures[slowest]
    assert figures["recovery_us"] == max(figures["vmag_us"], figures["phase_us"], figures["psign_us"])


def test_phase_of_either_sign_reads_the_same(tmp_path):
    figures = run(tmp_path, phase_sign=-1.0)
    assert figures["phase_us"] == pytest.approx(6 * math.log(10), abs=0.2)


def test_rising_magnitude_fails(tmp_path):
    with pytest.raises(MeasureError, match="slope"):
        run(tmp_path, mag_sign=-1.0)


@pytest.mark.parametrize("options", [{"mag_tau": 15e-6}, {"phase_tau": 40e-6}, {"psign_until": 1e-3}])
def test_run_ending_before_recovery_fails(tmp_path, options):
    with pytest.raises(MeasureError):
        run(tmp_path, **options)


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="psign"):
        run(tmp_path, drop="v(psign)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        recovery.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "recovery_garbled.txt"), tmp_path / "recovery.txt")
    with pytest.raises(MeasureError, match="unreadable"):
        recovery.measure(str(tmp_path))
