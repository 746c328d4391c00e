"""trim bench: the DAC's current into X at every signed code, X at the ends and middle of its window."""
import os

import numpy as np

from measure.waves import MeasureError, main_guard

CODES = 31
UNITS_PER_LSB = 128
# X for each sweep; the middle one is VMID, which only has to lie between the others
WINDOW = {"low": 0.65, "mid": None, "high": 1.35}
X_TOLERANCE = 2e-3
UNIT_DRIFT = 1e-3
LEAST_HIGH = 1.0
REQUIRED = ["x", "trim5", "into_x", "unit", "supply"]


def load_sweep(path):
    """Columns of one DC sweep written by wrdata with wr_singlescale and wr_vecnames, by lower-case
    name; the first column, the swept code, is under "code"."""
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


def pick_codes(columns):
    """Row of each sweep code -31 .. 32. Code n stands for -n with TRIM5 low when n <= 0, and for
    +(n - 1) with TRIM5 high when n >= 1, so that both zeros are read."""
    code = columns["code"]
    rows = {}
    for n in range(-CODES, CODES + 2):
        found = np.flatnonzero(np.abs(code - n) < 1e-6)
        if len(found) != 1:
            raise MeasureError(f"the sweep holds code {n} {len(found)} times")
        rows[n] = found[0]
    trim5 = columns["trim5"][list(rows.values())]
    high = np.max(trim5)
    if high < LEAST_HIGH:
        raise MeasureError("TRIM5 is never high")
    for n, row in rows.items():
        if (columns["trim5"][row] > 0.5 * high) != (n >= 1):
            raise MeasureError(f"TRIM5 is {columns['trim5'][row]:.2f} V at sweep code {n}")
    return rows


def read_sweep(name, columns):
    """Currents into X by magnitude 0 .. 31, sinking and sourcing, with the X, unit and supply
    readings at those codes."""
    rows = pick_codes(columns)
    into_x = columns["into_x"]
    sink = np.array([into_x[rows[-m]] for m in range(CODES + 1)])
    source = np.array([into_x[rows[m + 1]] for m in range(CODES + 1)])
    picked = list(rows.values())
    x = columns["x"][picked]
    if np.ptp(x) > X_TOLERANCE:
        raise MeasureError(f"X moves by {np.ptp(x) * 1e3:.1f} mV within the {name} sweep")
    if WINDOW[name] is not None and abs(x[0] - WINDOW[name]) > X_TOLERANCE:
        raise MeasureError(f"the {name} sweep holds X at {x[0]:.3f} V, not {WINDOW[name]} V")
    return {"sink": sink, "source": source, "x": float(np.mean(x)),
            "unit": columns["unit"][picked], "supply": columns["supply"][picked]}


def signed(sweep):
    """Currents at -31 .. -1, 0 (code 000000), +1 .. +31."""
    return np.concatenate((sweep["sink"][:0:-1], sweep["sink"][:1], sweep["source"][1:]))


def measure_sweeps(sweeps):
    """Figures from the three sweeps, keyed low, mid and high by the X they held."""
    for name in WINDOW:
        if name not in sweeps:
            raise MeasureError(f"no sweep with X at {name}")
    read = {name: read_sweep(name, sweeps[name]) for name in WINDOW}
    if not read["low"]["x"] < read["mid"]["x"] < read["high"]["x"]:
        raise MeasureError("VMID does not lie between the ends of the window")

    units = np.concatenate([sweep["unit"] for sweep in read.values()])
    if np.min(units) <= 0:
        raise MeasureError("the NBR unit carries no current")
    if np.ptp(units) > UNIT_DRIFT * np.mean(units):
        raise MeasureError("the NBR unit's current moves between codes or sweeps")
    unit = float(np.mean(units))

    mid = read["mid"]
    lsb = (mid["source"][CODES] - mid["sink"][CODES]) / (2 * CODES)
    if lsb <= 0:
        raise MeasureError("the current does not rise from code -31 to +31")

    steps = np.concatenate([np.diff(signed(sweep)) for sweep in read.values()]) / lsb
    full_scale = [np.array([sweep[side][CODES] for sweep in read.values()]) for side in ("sink", "source")]
    zeros = np.array([sweep[side][0] for sweep in read.values() for side in ("sink", "source")])
    supply = np.concatenate([sweep["supply"] for sweep in read.values()])

    return {
        "lsb_na": lsb * 1e9,
        "unit_ua": unit * 1e6,
        "lsb_error_pct": 100 * (lsb * UNITS_PER_LSB / unit - 1),
        "step_min_lsb": float(np.min(steps)),
        "step_max_lsb": float(np.max(steps)),
        "window_lsb": float(max(np.ptp(values) for values in full_scale) / lsb),
        "zero_na": float(zeros[np.argmax(np.abs(zeros))]) * 1e9,
        "supply_ua": float(np.max(supply)) * 1e6,
    }


def measure(folder):
    return measure_sweeps({name: load_sweep(os.path.join(folder, f"trim_{name}.txt")) for name in WINDOW})


if __name__ == "__main__":
    main_guard(measure)
