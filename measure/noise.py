"""noise bench: input-referred noise at 455 kHz and the largest contributors from .noise, checked against the swept spectrum."""
import math
import os
import re

import numpy as np

from measure.waves import MeasureError, load, main_guard

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
TOP = 3
BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 1e3

# input coupling of each channel (netlist/channel.spice, XC0): res_xhigh_po w and l, MIM w and l in um
INPUT_BIAS_W = 0.35
INPUT_BIAS_L = 542.0
INPUT_CAP_W = 99.85
INPUT_CAP_L = 99.85
SHEET_OHMS = {"low": 1700.0, "high": 2300.0}
MIM_F_PER_UM2 = {"low": 1.78e-15, "high": 2.23e-15}
MIM_DW_UM = {"low": 0.055, "high": 0.245}

SPECTRUM_FILE = "noise_spectrum.txt"
SPECTRUM_LOW_HZ = 10e3
SPECTRUM_HIGH_HZ = 10e6
SPECTRUM_AGREE = 0.01


def input_bias_noise(temp_c, res_corner, cap_corner, frequency=455e3):
    """Input-referred density of the two input bias resistors' bodies, which the kit's res_xhigh_po
    model leaves silent in .noise. A noise current i at the coupled node refers to the input as
    i (R_source + 1/(j w C)), whatever loads that node."""
    sheet = SHEET_OHMS.get(res_corner, 2000.0)
    tc1 = -1.47e-3 - 5e-7 * sheet
    resistance = sheet * (INPUT_BIAS_L - 0.0592) / (INPUT_BIAS_W - 0.056 - 0.0672 * (0.69 - INPUT_BIAS_W))
    resistance *= 1 + tc1 * (temp_c - 25.0)
    dw = MIM_DW_UM.get(cap_corner, 0.15)
    capacitance = MIM_F_PER_UM2.get(cap_corner, 2e-15) * (INPUT_CAP_W + dw) * (INPUT_CAP_L + dw)
    current = (4 * BOLTZMANN * (temp_c + 273.15) / resistance) ** 0.5
    impedance = abs(complex(SOURCE_OHMS, -1 / (2 * 3.141592653589793 * frequency * capacitance)))
    return 2 ** 0.5 * current * impedance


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


def measure_file(path, temp_c=27.0, res_corner="", cap_corner=""):
    values = parse(path)
    if abs(values["frequency"] - 455e3) > 1.0:
        raise MeasureError(f"noise taken at {values['frequency']:.0f} Hz, not 455 kHz")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    totals = device_totals(values)
    if not totals:
        raise MeasureError("no device contributions in the noise file")
    ranked = sorted(totals.items(), key=lambda item: item[1], reverse=True)[:TOP]
    simulated = values["inoise_spectrum"]
    added = input_bias_noise(temp_c, res_corner, cap_corner, values["frequency"])
    print(f"from .noise {simulated * 1e9:.2f} nV/rtHz, input bias resistor bodies added by hand {added * 1e9:.2f} nV/rtHz")
    figures = {"input_nv": (simulated ** 2 + added ** 2) ** 0.5 * 1e9, "noise_sim_nv": simulated * 1e9}
    for rank, (device, value) in enumerate(ranked, start=1):
        print(f"contributor {rank}: {device} gives {value / gain * 1e9:.2f} nV/rtHz at the input")
        figures[f"top{rank}_nv"] = value / gain * 1e9
    return figures


def read_spectrum(path):
    """Frequency and input-referred density of the swept analysis, over at least 10 kHz to 10 MHz."""
    columns = load(path, ["frequency", "inoise_spectrum"], scale="frequency")
    frequency = columns["frequency"]
    density = columns["inoise_spectrum"]
    if frequency[0] > SPECTRUM_LOW_HZ * 1.001 or frequency[-1] < SPECTRUM_HIGH_HZ * 0.999:
        raise MeasureError(f"{path} spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not 10 kHz to 10 MHz")
    if np.any(density <= 0):
        raise MeasureError(f"{path} holds a density that is not positive")
    return frequency, density


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log scales."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the spectrum")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def check_spectrum(path, simulated):
    """The swept density at 455 kHz must agree with the single-frequency analysis, so that the
    datasheet's curve and the row's figure come from the same circuit."""
    frequency, density = read_spectrum(path)
    swept = density_at(frequency, density, 455e3)
    if abs(swept / simulated - 1) > SPECTRUM_AGREE:
        raise MeasureError(f"swept density at 455 kHz is {swept * 1e9:.2f} nV/rtHz against {simulated * 1e9:.2f} from the single frequency")
    print(f"spectrum from .noise: {density[0] * 1e9:.1f} nV/rtHz at {frequency[0] / 1e3:.0f} kHz, {swept * 1e9:.2f} at 455 kHz, "
          f"{density[-1] * 1e9:.1f} at {frequency[-1] / 1e6:.0f} MHz")


def measure(folder):
    figures = measure_file(os.path.join(folder, "noise.txt"), float(os.environ.get("SIGNOFF_TEMP", "27")),
                           os.environ.get("SIGNOFF_RES", ""), os.environ.get("SIGNOFF_CAP", ""))
    check_spectrum(os.path.join(folder, SPECTRUM_FILE), figures["noise_sim_nv"] * 1e-9)
    return figures


if __name__ == "__main__":
    main_guard(measure)
