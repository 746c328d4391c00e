import numpy as np
import pytest

from measure import slope
from measure.waves import MeasureError

LEVEL = 20 / 455e3


def test_transistor_slope_over_the_window_only():
    amplitude = 1e-4 * 2.0 ** np.arange(11)
    means = 0.172 * np.log10(amplitude / slope.REFERENCE)
    assert slope.window_slope(amplitude, means) == pytest.approx(172.0, rel=1e-9)
    outside = np.concatenate((amplitude, [1.0]))
    assert slope.window_slope(outside, np.concatenate((means, [5.0]))) == pytest.approx(172.0, rel=1e-9)
    with pytest.raises(MeasureError):
        slope.window_slope(amplitude[:3], means[:3])


def stepped(settle_s, levels=3, slope=8.6e-3):
    """VMAG - VMID over stepped levels, each settling by exp(-t / settle_s) to 6 dB more than the last."""
    time = np.arange(0, (levels + 1) * LEVEL, 20e-9)
    step = np.floor(time / LEVEL) - 1
    final = slope * 6 * step
    since = time - (step + 1) * LEVEL
    previous = slope * 6 * (step - 1)
    vmag = 1.0 + final + (previous - final) * np.exp(-since / settle_s)
    return {"time": time, "step": step, "ampa": 1e-4 * 2.0 ** np.maximum(step, 0), "ampb": np.full_like(time, 3e-3),
            "vmag": vmag, "vmid": np.full_like(time, 1.0)}, [slope * 6 / 6.02] * levels


def test_settled_halves_passes_a_fast_output():
    columns, slopes = stepped(3e-6)
    slope.settled_halves(columns, slopes, 0.05)


def test_settled_halves_refuses_a_slow_output():
    columns, slopes = stepped(15e-6)
    with pytest.raises(MeasureError):
        slope.settled_halves(columns, slopes, 0.05)


def write_levels(path, slope_v_dec, levels=6, points=100):
    """A settled slope bench output: six 12 dB levels of 20 cycles with a lead-in."""
    time = np.arange(0, (levels + 1) * LEVEL, LEVEL / points)
    step = np.floor(time / LEVEL + 1e-9) - 1
    ampa = 1e-4 * 10 ** (12 * np.clip(step, 0, levels - 1) / 20)
    vmag = 0.9 + slope_v_dec * np.log10(ampa / 3e-3) + 1e-3 * np.sin(4 * np.pi * 455e3 * time)
    with open(path, "w") as handle:
        handle.write("time v(step) v(ampa) v(ampb) v(vmag) v(vmid)\n")
        for row in zip(time, step, ampa, np.full_like(time, 3e-3), vmag, np.full_like(time, 0.9)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_slope_of_a_straight_output(tmp_path):
    write_levels(tmp_path / "slope.txt", 0.175)
    assert slope.measure(str(tmp_path))["slope_mv_dec"] == pytest.approx(175.0, rel=1e-3)
    write_levels(tmp_path / "slope.txt", 0.350)
    assert slope.measure(str(tmp_path))["slope_mv_dec"] == pytest.approx(350.0, rel=1e-3)


def test_slope_needs_its_file(tmp_path):
    with pytest.raises(MeasureError):
        slope.measure(str(tmp_path))
