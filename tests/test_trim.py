import os

import numpy as np
import pytest

from measure import trim
from measure.waves import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
LSB = 31e-9
UNIT = 128 * LSB * 1.02
X = {"low": 0.65, "mid": 1.11, "high": 1.35}
SUPPLY = 2e-6


def sweep(name, sign=1.0, shift=None, unit=UNIT, x=None, trim5_high=1.8):
    """Columns of one sweep in the bench's code order, an ideal DAC of LSB 31 nA; shift maps a signed
    code to an added current in LSB."""
    code = np.arange(-31, 33, dtype=float)
    signed = np.where(code <= 0, code, code - 1)
    current = sign * signed * LSB
    for target, amount in (shift or {}).items():
        current[signed == target] += amount * LSB
    return {
        "code": code,
        "x": np.full(len(code), X[name] if x is None else x),
        "trim5": np.where(code >= 1, trim5_high, 0.0),
        "into_x": current,
        "unit": np.full(len(code), unit),
        "supply": np.where(code >= 1, SUPPLY * np.abs(signed) / 31, 1e-12),
    }


def sweeps(**changes):
    return {name: sweep(name, **changes.get(name, {})) for name in X}


def write(folder, columns, name):
    with open(os.path.join(folder, f"trim_{name}.txt"), "w") as handle:
        handle.write(" v-sweep v(x) v(trim5) into_x unit supply\n")
        np.savetxt(handle, np.column_stack([columns[key] for key in ["code", "x", "trim5", "into_x", "unit", "supply"]]),
                   fmt="%.10e")


def test_ideal_dac(tmp_path):
    for name, columns in sweeps().items():
        write(tmp_path, columns, name)
    figures = trim.measure(str(tmp_path))
    assert figures["lsb_na"] == pytest.approx(31.0)
    # the unit is 2 % above 128 LSB
    assert figures["lsb_error_pct"] == pytest.approx(100 * (1 / 1.02 - 1), abs=1e-6)
    assert figures["step_min_lsb"] == pytest.approx(1.0)
    assert figures["step_max_lsb"] == pytest.approx(1.0)
    assert figures["window_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["zero_na"] == pytest.approx(0.0, abs=1e-9)
    assert figures["supply_ua"] == pytest.approx(2.0)


def test_half_unit_reads_half_lsb():
    figures = trim.measure_sweeps(sweeps(low={"unit": 2 * UNIT}, mid={"unit": 2 * UNIT}, high={"unit": 2 * UNIT}))
    assert figures["lsb_error_pct"] == pytest.approx(100 * (1 / 2.04 - 1), abs=1e-6)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_steps_from_either_sweep(order):
    # +16 raised by 0.3 LSB in one sweep, -8 raised by 0.1 LSB in the other
    big, small = order
    figures = trim.measure_sweeps(sweeps(**{big: {"shift": {16: 0.3}}, small: {"shift": {-8: 0.1}}}))
    assert figures["step_max_lsb"] == pytest.approx(1.3)
    assert figures["step_min_lsb"] == pytest.approx(0.7)


def test_step_through_zero():
    # code 000000 at +0.4 LSB: -1 to 0 is 1.4 LSB, 0 to +1 is 0.6 LSB
    figures = trim.measure_sweeps(sweeps(mid={"shift": {0: 0.4}}))
    assert figures["step_max_lsb"] == pytest.approx(1.4)
    assert figures["step_min_lsb"] == pytest.approx(0.6)


def test_missing_unit_cells_read_as_negative_step():
    # bit 4 on half its cells: +16 to +31 lose 8 LSB
    figures = trim.measure_sweeps(sweeps(**{name: {"shift": {code: -8 for code in range(16, 32)}} for name in X}))
    lsb = (23 + 31) / 62
    assert figures["step_min_lsb"] == pytest.approx(-7 / lsb)
    assert figures["lsb_error_pct"] == pytest.approx(100 * (lsb / 1.02 - 1), abs=1e-6)


@pytest.mark.parametrize("sides", [(31, -31), (-31, 31)])
def test_window_takes_the_larger_full_scale_change(sides):
    larger, smaller = sides
    figures = trim.measure_sweeps(sweeps(high={"shift": {larger: -0.3}}, low={"shift": {smaller: 0.2}}))
    assert figures["window_lsb"] == pytest.approx(0.3)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_zero_keeps_the_sign_of_the_larger_leak(order):
    first, second = order
    figures = trim.measure_sweeps(sweeps(**{first: {"shift": {0: 0.5e-9 / LSB}}, second: {"shift": {0: -2e-9 / LSB}}}))
    assert figures["zero_na"] == pytest.approx(-2.0)


def test_swapped_sign_fails():
    with pytest.raises(MeasureError):
        trim.measure_sweeps(sweeps(low={"sign": -1.0}, mid={"sign": -1.0}, high={"sign": -1.0}))


@pytest.mark.parametrize("changes", [
    {"mid": {"unit": UNIT * 1.01}},
    {"low": {"x": 0.75}},
    {"high": {"trim5_high": 0.0}},
    {"mid": {"x": 1.4}},
])
def test_inconsistent_bench_fails(changes):
    with pytest.raises(MeasureError):
        trim.measure_sweeps(sweeps(**changes))


def test_missing_code_fails():
    data = sweeps()
    data["mid"] = {key: np.delete(values, 40) for key, values in data["mid"].items()}
    with pytest.raises(MeasureError):
        trim.measure_sweeps(data)


def test_missing_sweep_fails(tmp_path):
    for name, columns in sweeps().items():
        if name != "high":
            write(tmp_path, columns, name)
    with pytest.raises(MeasureError):
        trim.measure(str(tmp_path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "trim_mid.txt"
    path.write_text(" v-sweep v(x) v(trim5) into_x unit\n-31 1.1 0 -9.6e-7 4e-6\n-30 1.1 0 -9.3e-7 4e-6\n")
    with pytest.raises(MeasureError):
        trim.load_sweep(str(path))


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        trim.load_sweep(os.path.join(CASES, "trim_garbled.txt"))
