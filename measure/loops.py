"""loops bench: the bias cell's operating point, its IBIAS and load dependence, and the loop gains of
its self-biased loops, each opened at one gate in a copy of the cell (Tian's method)."""
import os
import re
import subprocess
import sys

import numpy as np

from measure.waves import MeasureError, report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "loops.sp")

# loop name: (device, terminal) moved onto the probe; a gate, because the probe takes it as the loop input
OPENINGS = {
    "cgm": ("XMP1", 1),
    "leg": ("XMPV3", 1),
    "nbs": ("XMNS", 1),
    "nbr": ("XMNR", 1),
}
# loops with positive feedback hold their state only while the gain around them stays below one
POSITIVE = ("cgm", "leg")

# ngspice settings of the sign-off runs; the sky130 models need hsa
SPICEINIT = """set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
set num_threads=1
"""


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """Header and body lines of one subcircuit."""
    lines = joined_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            for end in range(start + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return line, lines[start + 1:end]
            raise MeasureError(f"subcircuit {name} has no .ends")
    raise MeasureError(f"no subcircuit {name} in the netlist")


def same_device(words, schematic_words):
    """Whether an extracted MOS line has the schematic device's model, gate and drain and source nets.
    Extraction renumbers the devices but keeps the schematic's net names."""
    if len(words) < 6 or len(schematic_words) < 6:
        return False
    drain, gate, source = (word.lower() for word in schematic_words[1:4])
    return (words[5] == schematic_words[5] and words[2].lower() == gate
            and {words[1].lower(), words[3].lower()} == {drain, source})


def opened_copy(text, loop, device, terminal, cell="bias", schematic=None):
    """A copy of the cell named CELL_LOOP whose DEVICE has its TERMINAL on a new node; the node that
    used to drive it and the new node are two more ports, in that order. In an extracted cell, which has
    no such name, the device is the one line that connects as DEVICE does in the SCHEMATIC text."""
    header, body = subckt(text, cell)
    names = [line.split()[0].lower() if line.split() else "" for line in body]
    target = None
    if device.lower() in names:
        target = names.index(device.lower())
        net = None
    elif schematic is not None:
        wanted = next((line.split() for line in subckt(schematic, cell)[1]
                       if line.split() and line.split()[0].lower() == device.lower()), None)
        if wanted is None:
            raise MeasureError(f"no device {device} in the schematic of {cell}")
        found = [index for index, line in enumerate(body) if same_device(line.split(), wanted)]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} devices of {cell} connect as {device} does")
        target = found[0]
        net = wanted[1 + terminal].lower()
    if target is None:
        raise MeasureError(f"no device {device} in {cell}")
    driven = None
    copy = []
    for index, line in enumerate(body):
        words = line.split()
        if index == target:
            position = 1 + terminal
            if net is not None and terminal != 1:
                # drain and source may come swapped out of the extraction
                position = 1 if words[1].lower() == net else 3
            driven = words[position]
            words[position] = "loop_input"
            line = " ".join(words)
        copy.append(line)
    ports = header.split()[2:]
    # a driven node that is already a port gets a second port, tied to it outside
    extra = "loop_driven" if driven.lower() in (port.lower() for port in ports) else driven
    return "\n".join([f".subckt {cell}_{loop} {' '.join(ports)} {extra} loop_input"] + copy + [f".ends {cell}_{loop}"])


def deck(template, header, netlist, replace=None):
    """The bench with the run's models and cells. Includes of ../ paths go to the project's files,
    except those whose name REPLACE maps to another path or to None (dropped: by default bias.spice,
    since the bias cell comes from the run's netlist); includes of a bench fixture go to benches/."""
    replace = {"bias.spice": None} if replace is None else replace
    lines = template.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match and match.group(1).startswith("../"):
            path = os.path.normpath(os.path.join(ROOT, "benches", match.group(1)))
            name = os.path.basename(path)
            if name in replace:
                if replace[name] is None:
                    continue
                path = replace[name]
            line = f".include {path}"
        elif match and not os.path.isabs(match.group(1)) and os.path.exists(os.path.join(ROOT, "benches", match.group(1))):
            line = f".include {os.path.join(ROOT, 'benches', match.group(1))}"
        out.append(line)
    return "\n".join(out) + "\n"


def printed(log):
    """Figures printed as name = value."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def load_complex(path):
    """Frequency and complex columns of an ac wrdata file (real and imaginary part a vector)."""
    if not os.path.exists(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        header = [name.lower() for name in handle.readline().split()]
        data = np.loadtxt(handle, ndmin=2)
    # wr_vecnames names a complex vector twice, once over each of its two columns
    names = header[1::2]
    if not header or header[0] != "frequency" or header[1::2] != header[2::2]:
        raise MeasureError(f"{path} is not an ac file of complex vectors")
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise MeasureError(f"{path} has {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    frequency = data[:, 0]
    columns = {}
    for index, name in enumerate(names):
        columns[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return frequency, columns


def loop_gain(v_driven, v_input, i_driven):
    """Loop gain T, with the sign of a negative-feedback loop, from two runs at the break: a unit series
    voltage (v_input - v_driven = 1) and a unit shunt current into the input side, of which i_driven
    flows on into the driving side. Tv = -v_driven / v_input, Ti = i_driven / (1 - i_driven) and
    T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    voltage = -v_driven / v_input
    current = i_driven / (1.0 - i_driven)
    return (voltage * current - 1.0) / (voltage + current + 2.0)


def phase_margin(frequency, gain):
    """Phase margin in degrees where |T| first falls through one, and that frequency."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("the loop gain starts below one, so it has no crossing")
    below = np.flatnonzero(magnitude < 1.0)
    if not len(below):
        raise MeasureError("the loop gain never falls below one")
    k = below[0]
    fraction = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    crossing = np.exp(np.log(frequency[k - 1]) + fraction * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    return 180.0 + at - 360.0 * round(phase[0] / 360.0), float(crossing)


def loop_figures(voltage_run, current_run):
    frequency, first = voltage_run
    _, second = current_run
    figures = {}
    for loop in OPENINGS:
        gain = loop_gain(first[f"v({loop}x)"], first[f"v({loop}y)"], second[f"i(vp{loop})"])
        if loop in POSITIVE:
            figures[f"{loop}_loop_gain"] = float(-gain[0].real)
            figures[f"{loop}_loop_peak"] = float(np.max(np.abs(gain)))
        else:
            margin, crossing = phase_margin(frequency, gain)
            figures[f"{loop}_dc_gain_db"] = float(20 * np.log10(abs(gain[0])))
            figures[f"{loop}_pm_deg"] = float(margin)
            figures[f"{loop}_crossing_mhz"] = crossing / 1e6
    return figures


def derived(op):
    figures = {}
    spread = max(abs(op["inbr_8_ua"] / op["inbr_ua"] - 1), abs(op["inbr_12_ua"] / op["inbr_ua"] - 1))
    figures["inbr_ibias_pct"] = 100 * spread
    figures["vmid_load_mv"] = 1000 * max(abs(op["vmid_sink_v"] - op["vmid_v"]), abs(op["vmid_source_v"] - op["vmid_v"]))
    return figures


def run(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's models and cells")
    with open(netlist) as handle:
        cells = handle.read()
    with open(os.path.join(ROOT, "netlist", "bias.spice")) as handle:
        schematic = handle.read()
    with open(os.path.join(folder, "loops_opened.spice"), "w") as handle:
        for loop, (device, terminal) in OPENINGS.items():
            handle.write(opened_copy(cells, loop, device, terminal, schematic=schematic) + "\n")
    with open(TEMPLATE) as handle:
        text = deck(handle.read(), header, netlist)
    with open(os.path.join(folder, "loops.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "loops.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise MeasureError(f"ngspice failed, see {folder}/loops.log")
    op = printed(result.stdout)
    needed = ["inbs_ua", "inbr_ua", "inbr_x_r_mv", "vmid_v", "inbr_8_ua", "inbr_12_ua", "vmid_sink_v", "vmid_source_v"]
    missing = [name for name in needed if name not in op]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    figures = dict(op)
    figures.update(derived(op))
    figures.update(loop_figures(load_complex(os.path.join(folder, "loops_voltage.txt")),
                                load_complex(os.path.join(folder, "loops_current.txt"))))
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        report(run(folder))
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
