"""noise bench: input-referred noise at 455 kHz and the largest contributors, from .noise."""
import os
import re

from measure.waves import MeasureError, main_guard

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
TOP = 3


def parse(path):
    if not os.path.exists(path):
        raise MeasureError(f"missing noise file {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = LINE.match(line)
            if not match:
                raise MeasureError(f"unparsed line in {path}: {line.strip()}")
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"unparsed value in {path}: {line.strip()}")
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise MeasureError(f"{path} lacks {name}")
    return values


def device_totals(values):
    """Output noise density of each device: the device's own total line, not its parts."""
    totals = {}
    for name, value in values.items():
        if name.startswith("onoise.m."):
            device = name[len("onoise.m."):]
            parts = device.split(".")
            # a device total ends with its model instance; parts add one more word (id, 1overf, rs...)
            if parts[-1].startswith("msky130"):
                totals[".".join(parts[:-1])] = value
        elif name.startswith("onoise_r") and not name.endswith(("_thermal", "_1overf")) and name != "onoise_spectrum":
            key = name[len("onoise_"):]
            key = key[2:] if key.startswith("r.") else key
            key = re.sub(r"\.(rbody|rhead)$", "", key)
            totals[key] = (totals.get(key, 0.0) ** 2 + value ** 2) ** 0.5
    return totals


def measure_file(path):
    values = parse(path)
    if abs(values["frequency"] - 455e3) > 1.0:
        raise MeasureError(f"noise taken at {values['frequency']:.0f} Hz, not 455 kHz")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    totals = device_totals(values)
    if not totals:
        raise MeasureError("no device contributions in the noise file")
    ranked = sorted(totals.items(), key=lambda item: item[1], reverse=True)[:TOP]
    figures = {"input_nv": values["inoise_spectrum"] * 1e9}
    for rank, (device, value) in enumerate(ranked, start=1):
        print(f"contributor {rank}: {device} gives {value / gain * 1e9:.2f} nV/rtHz at the input")
        figures[f"top{rank}_nv"] = value / gain * 1e9
    return figures


def measure(folder):
    return measure_file(os.path.join(folder, "noise.txt"))


if __name__ == "__main__":
    main_guard(measure)
