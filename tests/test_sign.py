import math
import os
import shutil
from statistics import NormalDist

import numpy as np
import pytest

from measure import sign, waves
from measure.waves import MeasureError

PERIOD = waves.PERIOD
UNIT = 6 * PERIOD
POINTS = 64
RAIL = 1.8
CASES = os.path.join(os.path.dirname(__file__), "cases")

# lead-in and units of the synthetic run: kind, phase at the start and at the end, A, B
PLAN = [(0, 10, 10, 10e-3, 10e-3),
        (1, 10, 10, 10e-3, 10e-3), (1, 90, 90, 10e-3, 10e-3), (1, -90, -90, 10e-3, 10e-3),
        (1, -10, -10, 10e-3, 10e-3), (1, -150, -150, 10e-3, 10e-3),
        (1, 30, 30, 100e-3, 3e-3), (0, 30, 30, 100e-6, 3e-3),
        (1, 30, 30, 100e-6, 3e-3), (1, -30, -30, 100e-6, 3e-3)]
CHANGE_UNIT = 3


def clock_edge_times(count):
    """Rising edges an eighth of a cycle into each cycle."""
    return (np.arange(count) + 0.125) * PERIOD


def write_sign(folder, zero=0.7, half=-1.2, tau=20e-6, upper=0.57, lower=0.33, invert=False, flips=(), drop=None,
               plan=PLAN, name="sign.txt"):
    """A run whose bit changes at `zero` and at 180 + `half` degrees, averaged with time constant tau
    and sliced at `upper` and `lower` of the rail. flips: edge indices whose bit is wrong."""
    cycles = 6 * len(plan)
    time = np.arange(cycles * POINTS) * PERIOD / POINTS
    unit = np.minimum((time / UNIT).astype(int), len(plan) - 1)
    since = time - unit * UNIT
    kind = np.array([plan[k][0] for k in unit], dtype=float)
    start_phase = np.array([plan[k][1] for k in unit], dtype=float)
    end_phase = np.array([plan[k][2] for k in unit], dtype=float)
    drive = start_phase + (end_phase - start_phase) * since / UNIT

    # bit after each edge, from the phase at the edge
    edges = clock_edge_times(cycles)
    edge_phase = np.interp(edges, time, drive)
    wrapped = (edge_phase - zero) % 360.0
    edge_bits = (wrapped < 180.0 + half - zero).astype(int)
    if invert:
        edge_bits = 1 - edge_bits
    for index in flips:
        edge_bits[index] = 1 - edge_bits[index]
    held = np.searchsorted(edges, time, side="right") - 1
    bit = np.where(held >= 0, edge_bits[np.maximum(held, 0)], edge_bits[0]).astype(float)
    clock = ((since % PERIOD) >= 0.125 * PERIOD) & ((since % PERIOD) < 0.625 * PERIOD)

    # exact RC average of the held bit, then the Schmitt trigger
    average = np.empty_like(time)
    average[0] = RAIL * bit[0]
    for i in range(1, len(time)):
        target = RAIL * bit[i - 1]
        average[i] = target + (average[i - 1] - target) * math.exp(-(time[i] - time[i - 1]) / tau)
    psign = np.empty_like(time)
    state = bit[0]
    for i, value in enumerate(average):
        if value > upper * RAIL:
            state = 1
        elif value < lower * RAIL:
            state = 0
        psign[i] = RAIL * state

    columns = {
        "time": time,
        "v(step)": unit - 1.0,
        "v(kind)": kind,
        "v(ampa)": np.array([plan[k][3] for k in unit]),
        "v(ampb)": np.array([plan[k][4] for k in unit]),
        "v(phase)": start_phase,
        "v(drivep)": drive,
        "v(psign)": psign,
        "v(xdut.xsgn.clock)": RAIL * clock,
        "v(xdut.xsgn.bit)": RAIL * bit,
        "v(xdut.xsgn.average)": average,
    }
    if drop:
        del columns[drop]
    with open(folder / name, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")
    shutil.copy(os.path.join(CASES, "sign_noise_case.txt"), folder / "sign_noise.txt")
    return str(folder)


def first_edge_after(time):
    edges = clock_edge_times(6 * len(PLAN))
    return edges[edges >= time][0]


def test_known_run(tmp_path):
    figures = sign.measure(write_sign(tmp_path))
    assert figures["errors"] == 0
    assert figures["tau_us"] == pytest.approx(20.0, rel=0.01)
    # PSIGN falls where the average, starting at the rail, reaches 0.33 of it
    change = CHANGE_UNIT * UNIT
    expected = first_edge_after(change) - change + 20e-6 * math.log(1 / 0.33)
    assert figures["psign_settle_us"] == pytest.approx(expected * 1e6, abs=0.05)
    assert "zero_deg" not in figures


def test_slower_average(tmp_path):
    figures = sign.measure(write_sign(tmp_path, tau=10e-6))
    assert figures["tau_us"] == pytest.approx(10.0, rel=0.01)


def test_wrong_bits_counted_only_after_the_ease(tmp_path):
    edges = clock_edge_times(6 * len(PLAN))
    # unit 2 (+90): its last edge; unit 9 (-30 at 100 uV): its last edge; unit 4: its first edge, in the
    # ease; unit 7, the unread unit after the drop to 100 uV: its last edge
    last_of_2 = int(np.flatnonzero(edges < 3 * UNIT)[-1])
    last_of_9 = int(np.flatnonzero(edges < 10 * UNIT)[-1])
    first_of_4 = int(np.flatnonzero(edges >= 4 * UNIT)[0])
    last_of_7 = int(np.flatnonzero(edges < 8 * UNIT)[-1])
    figures = sign.measure(write_sign(tmp_path, flips=(last_of_2, last_of_9, first_of_4, last_of_7)))
    assert figures["errors"] == 2


def test_inverted_bit_is_all_wrong(tmp_path):
    figures = sign.measure(write_sign(tmp_path, invert=True))
    levels = sum(1 for plan in PLAN if plan[0] == 1)
    assert figures["errors"] >= levels


def test_input_noise_of_flat_case():
    # 1e-4 V/rtHz at the output and a gain of 1e4, flat from 10 kHz to 10 MHz
    rms = sign.input_noise(os.path.join(CASES, "sign_noise_case.txt"))
    assert rms == pytest.approx(1e-8 * math.sqrt(10e6 - 10e3), rel=1e-6)


def test_band_against_closed_form():
    noise = 12.6e-6
    tau = 20e-6
    half_width, jitter, edges = sign.band(noise, 100e-6, 3e-3, 0.6, 0.4, tau)
    assert jitter == pytest.approx(math.degrees(math.hypot(0.126, noise / 3e-3)), rel=1e-9)
    assert edges == pytest.approx(2 * 455e3 * tau)
    # holding binds: q - 0.4 = 3 sqrt(q (1 - q) / N) for the right fraction q
    k = 9 / edges
    a, b, c = 1 + k, -(0.8 + k), 0.16
    q = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    assert half_width == pytest.approx(NormalDist().inv_cdf(q) * jitter, rel=1e-6)


def test_band_either_threshold_worse():
    # reaching the right state binds here, at 0.8 of the rail either way
    upper_worse = sign.band(12.6e-6, 100e-6, 3e-3, 0.8, 0.4, 20e-6)[0]
    lower_worse = sign.band(12.6e-6, 100e-6, 3e-3, 0.6, 0.2, 20e-6)[0]
    symmetric = sign.band(12.6e-6, 100e-6, 3e-3, 0.6, 0.4, 20e-6)[0]
    assert upper_worse == pytest.approx(lower_worse, rel=1e-9)
    assert upper_worse == pytest.approx(NormalDist().inv_cdf(0.8) * math.degrees(math.hypot(0.126, 12.6e-6 / 3e-3)))
    assert upper_worse > symmetric


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        sign.measure(str(tmp_path))


def test_missing_column(tmp_path):
    with pytest.raises(MeasureError):
        sign.measure(write_sign(tmp_path, drop="v(xdut.xsgn.clock)"))


def test_missing_noise(tmp_path):
    folder = write_sign(tmp_path)
    os.remove(os.path.join(folder, "sign_noise.txt"))
    with pytest.raises(MeasureError):
        sign.measure(folder)


def test_garbled_noise(tmp_path):
    folder = write_sign(tmp_path)
    shutil.copy(os.path.join(CASES, "sign_noise_garbled.txt"), os.path.join(folder, "sign_noise.txt"))
    with pytest.raises(MeasureError):
        sign.measure(folder)
