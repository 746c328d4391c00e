"""trim bench: the DAC's current into X at every signed code, X at the ends and middle of its window."""
import os

import numpy as np

from measure.waves import MeasureError, main_guard

CODES = 31
WINDOW = {"low": 0.65, "mid": None, "high": 1.35}
UNITS_PER_LSB = 128
X_TOLERANCE = 1e-3
UNIT_DRIFT = 1e-3
LEAST_HIGH = 1.0
REQUIRED = ["x", "trim5", "into_x", "unit", "supply"]


def load_sweep(path):
    """Columns of one sweep written by wrdata with wr_singlescale and wr_vecnames, by lower-case name;
    the first column is the sweep value (the bench's code), under "code"."""
    if not os.path.exists(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"unreadable data in {path}: {error}")
    if len(names) < 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    columns = {"code": data[:, 0]}
    for index, name in enumerate(names[1:], start=1):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        columns[name] = data[:, index]
    for name in REQUIRED:
        if name not in columns:
            raise MeasureError(f"{path} lacks column {name}")
    if np.any(np.diff(columns["code"]) <= 0):
        raise MeasureError(f"{path} has a code column that does not rise")
    return columns


def signed_currents(columns):
    """Current into X at the integer codes of one sweep, as (sink, source): arrays over the magnitude
    0 to 31. The sweep's code n reads -n for n <= 0 (TRIM5 low) and +(n - 1) for n >= 1 (TRIM5 high)."""
    code = columns["code"]
    picks = {}
    for n in range(-CODES, CODES + 2):
        rows = np.flatnonzero(np.abs(code - n) < 1e-6)
        if len(rows) != 1:
            raise MeasureError(f"the sweep holds code {n} {len(rows)} times")
        picks[n] = rows[0]
    trim5 = columns["trim5"][list(picks.values())]
    if np.max(trim5) < LEAST_HIGH:
        raise MeasureError("TRIM5 is never high")
    for n, row in picks.items():
        if (columns["trim5"][row] > 0.5 * np.max(trim5)) != (n >= 1):
            raise MeasureError(f"TRIM5 is {columns['trim5'][row]:.2f} V at sweep code {n}")
    into_x = columns["into_x"]
    sink = np.array([into_x[picks[-m]] for m in range(CODES + 1)])
    source = np.array([into_x[picks[m + 1]] for m in range(CODES + 1)])
    return sink, source, picks


def signed_sequence(sink, source):
    """Currents at -31 .. -1, 0 (code 000000), +1 .. +31, in that order."""
    return np.concatenate((sink[:0:-1], [sink[0]], source[1:]))


def measure_sweeps(sweeps):
    """Figures from the three sweeps, keyed low, mid and high by the X they held."""
    for name in WINDOW:
        if name not in sweeps:
            raise MeasureError(f"no sweep with X at {name}")
    currents = {}
    for name in WINDOW:
        columns = sweeps[name]
        sink, source, picks = signed_currents(columns)
        rows = list(picks.values())
        x = columns["x"][rows]
        if np.ptp(x) > X_TOLERANCE:
            raise MeasureError(f"X moves by {np.ptp(x) * 1e3:.1f} mV within the {name} sweep")
        target = WINDOW[name]
        if target is not None and abs(x[0] - target) > X_TOLERANCE:
            raise MeasureError(f"the {name} sweep holds X at {x[0]:.3f} V, not {target} V")
        currents[name] = (sink, source, columns, rows, float(x[0]))
    if not currents["low"][4] < currents["mid"][4] < currents["high"][4]:
        raise MeasureError("VMID does not lie between the ends of the window")

    sink, source, columns, rows, _ = currents["mid"]
    unit = columns["unit"][rows]
    if np.min(unit) <= 0:
        raise MeasureError("the NBR unit carries no current")
    if np.ptp(unit) > UNIT_DRIFT * np.mean(unit):
        raise MeasureError("the NBR unit's current moves with the code")
    unit = float(np.mean(unit))
    lsb = (source[CODES] - sink[CODES]) / (2 * CODES)
    if lsb <= 0:
        raise MeasureError("the full-scale current does not rise from code -31 to +31")

    steps = [np.diff(signed_sequence(sink_x, source_x)) / lsb for sink_x, source_x, *_ in currents.values()]
    full_scale = [np.array([currents[name][1][CODES] for name in WINDOW]),
                  np.array([currents[name][0][CODES] for name in WINDOW])]
    zeros = [value for sink_x, source_x, *_ in currents.values() for value in (sink_x[0], source_x[0])]
    supply = np.concatenate([currents[name][2]["supply"][currents[name][3]] for name in WINDOW])

    return {
        "lsb_na": lsb * 1e9,
        "unit_ua": unit * 1e6,
        "lsb_error_pct": 100 * (lsb / (unit / UNITS_PER_LSB) - 1),
        "step_min_lsb": float(min(np.min(step) for step in steps)),
        "step_max_lsb": float(max(np.max(step) for step in steps)),
        "window_lsb": float(max(np.ptp(values) for values in full_scale) / lsb),
        "zero_na": float(max(zeros, key=abs)) * 1e9,
        "supply_ua": float(np.max(supply)) * 1e6,
    }


def measure(folder):
    return measure_sweeps({name: load_sweep(os.path.join(folder, f"trim_{name}.txt")) for name in WINDOW})


if __name__ == "__main__":
    main_guard(measure)
