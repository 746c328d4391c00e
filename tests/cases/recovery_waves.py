#!/usr/bin/env python3
"""Writes recovery_case.txt, a synthetic recovery run with a known answer, and variants for the tests.

A drops from 100 mV to 100 uV at the start of step 1, at +30 degrees against B at 3 mV. VMAG - VMID
falls by 60 dB at 8.6 mV/dB with time constant mag_tau, so it is within 0.1 dB after mag_tau ln 600
(25.6 us at 4 us). VPHS - VPHSN starts 10 degrees off and decays with phase_tau, within 1 degree after
phase_tau ln 10 (13.8 us at 6 us). PSIGN and the sampled bit are wrong from psign_from to psign_until
(20 us). The recovery is the longest of the three, 25.6 us.
"""
import math
import os

import numpy as np

IF_HZ = 455e3
PERIOD = 1 / IF_HZ
POINTS = 10
RAIL = 1.8
SLOPE_V_DB = 8.6e-3
LEVELS = [(-1, 8, 100e-3), (0, 16, 100e-3), (1, 48, 100e-6)]
B = 3e-3
PHASE = 30.0
HERE = os.path.dirname(os.path.abspath(__file__))
COLUMNS = ["time", "v(step)", "v(ampa)", "v(ampb)", "v(phase)", "v(vdd)", "v(vmag)", "v(vmid)", "v(vphs)",
           "v(vphsn)", "v(psign)", "v(xdut.xsgn.clock)", "v(xdut.xsgn.bit)"]


def waves(mag_tau=4e-6, phase_tau=6e-6, psign_from=5e-6, psign_until=20e-6, mag_sign=1.0, phase_sign=1.0):
    steps = np.concatenate([np.full(cycles * POINTS, step) for step, cycles, _ in LEVELS]).astype(float)
    amplitude = np.concatenate([np.full(cycles * POINTS, a) for _, cycles, a in LEVELS])
    time = np.arange(len(steps)) * PERIOD / POINTS
    drop = sum(cycles for _, cycles, _ in LEVELS[:2]) * PERIOD
    since = np.maximum(time - drop, 0)
    after = time >= drop

    # outputs
    high = SLOPE_V_DB * 20 * math.log10(100e-3 / B)
    low = SLOPE_V_DB * 20 * math.log10(100e-6 / B)
    magnitude = np.where(after, low + (high - low) * np.exp(-since / mag_tau), high)
    magnitude = mag_sign * magnitude + 0.1e-3 * np.sin(4 * math.pi * IF_HZ * time)
    final = 5e-3 * (90 - PHASE)
    reading = phase_sign * (final + 5e-3 * 10 * np.where(after, np.exp(-since / phase_tau), 1.0))
    wrong = after & (since >= psign_from) & (since < psign_until)
    psign = np.where(wrong, 0.0, RAIL)

    # clock rising an eighth of a cycle into each cycle, the bit held from each edge
    phase_in_cycle = (time / PERIOD) % 1
    clock = np.where((phase_in_cycle >= 0.125) & (phase_in_cycle < 0.625), RAIL, 0.0)
    edges = (np.floor(time / PERIOD - 0.125) + 0.125) * PERIOD
    edge_wrong = (edges >= drop + psign_from) & (edges < drop + psign_until)
    bit = np.where(edge_wrong, 0.0, RAIL)

    return {
        "time": time,
        "v(step)": steps,
        "v(ampa)": amplitude,
        "v(ampb)": np.full(len(time), B),
        "v(phase)": np.full(len(time), PHASE),
        "v(vdd)": np.full(len(time), RAIL),
        "v(vmag)": 1.11 + magnitude,
        "v(vmid)": np.full(len(time), 1.11),
        "v(vphs)": 1.0 + 0.5 * reading,
        "v(vphsn)": 1.0 - 0.5 * reading,
        "v(psign)": psign,
        "v(xdut.xsgn.clock)": clock,
        "v(xdut.xsgn.bit)": bit,
    }


def write(path, drop=None, **options):
    columns = waves(**options)
    if drop:
        del columns[drop]
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.6e")


if __name__ == "__main__":
    write(os.path.join(HERE, "recovery_case.txt"))
