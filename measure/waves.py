"""Reading ngspice wrdata files and averaging over whole IF cycles."""
import math
import os
import re
import sys

import numpy as np

IF_HZ = 455e3
PERIOD = 1.0 / IF_HZ


class MeasureError(Exception):
    pass


def run_dir(argv):
    """Folder of the run: the first argument, else $SIGNOFF_DIR, else the working folder."""
    if len(argv) > 1:
        return argv[1]
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def load(path, required, scale="time"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    if not os.path.exists(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"unreadable data in {path}: {error}")
    names = [name.lower() for name in header]
    if not names or names[0] != scale:
        raise MeasureError(f"{path} has no {scale} column in its header")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    columns = {}
    for index, name in enumerate(names):
        # v(vmag) is also reachable as vmag
        plain = re.fullmatch(r"v\((.+)\)", name)
        columns[plain.group(1) if plain else name] = data[:, index]
    for name in required:
        if name.lower() not in columns:
            raise MeasureError(f"{path} lacks column {name}")
    if np.any(np.diff(columns[scale]) <= 0):
        raise MeasureError(f"{path} has a {scale} column that does not rise")
    return columns


def segments(time, level, tolerance=1e-9):
    """(start, end, value) of each run over which a stepped stimulus value stays constant."""
    edges = np.flatnonzero(np.abs(np.diff(level)) > tolerance * max(1.0, np.max(np.abs(level))))
    starts = np.concatenate(([0], edges + 1))
    ends = np.concatenate((edges, [len(level) - 1]))
    return [(time[s], time[e], level[s]) for s, e in zip(starts, ends) if e > s]


def window_mean(time, value, start, stop):
    """Mean of a sampled waveform over [start, stop], by trapezoids on the exact interval."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"window {start:.3e}..{stop:.3e} s lies outside the data")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


def band_entry(time, error, tolerance, what):
    """Time after which |error| stays within tolerance, interpolated at the band's edge; WHAT names the
    window in the errors raised when the error starts inside the band or never settles."""
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if len(outside) == 0:
        raise MeasureError(f"the output is within its band from the start of {what}")
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError(f"the output never settles within {tolerance:.4g} in {what}")
    edge = np.sign(error[last]) * tolerance
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def line_fit(x, y):
    """Least-squares line y = slope * x + intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2:
        raise MeasureError("a line needs two points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main_guard(measure):
    """Run a measurement, printing figures, or exit non-zero with the reason."""
    try:
        report(measure(run_dir(sys.argv)))
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
