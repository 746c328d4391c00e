#!/usr/bin/env python3
"""Channel offset breakdown: each device's one-sigma mismatch, applied alone in a patched copy of the project."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NFET = "sky130_fd_pr__nfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RES_HIGH = "sky130_fd_pr__res_high_po"

# The kit draws one threshold step per instance: A_VT / sqrt(W L m), with W the total width.
# The nfet model scales its step by a small width and length factor.
NFET_SIGMA = "3.356e-3*(0.064/({l})+0.992)*(0.245/({w})+0.965)*(0.056/(({w})*({l}))+0.999)/sqrt(({w})*({l})*({m}))"
PFET_LVT_SIGMA = "1.089e-2/sqrt(({w})*({l})*({m}))"
# res_high_po: head and body each draw their own sheet step; the body length is moved by the sum
RES_HEAD = "345.8/(({w})+0.155)*0.063/sqrt(({w})+0.1548)"
RES_BODY = "325*(({l})+0.247)/({w})*0.0206/sqrt(({w})*(({l})+0.247))"
RES_SIGMA = "sqrt(({head})*({head})+({body})*({body}))*({w})/325"

BLOCKS = {
    "rectifier": "rectifier.spice",
    "lim_stage": "lim_stage.spice",
    "channel": "channel.spice",
    "subtractor": "subtractor.spice",
    "bias": "bias.spice",
}
TOP_FILE = "whilog.spice"
CHILD_SPAN = 100
TOP_SPAN = 10000

# both inputs at 1 mV for the first level of the offset bench, read over its last quarter
IF_HZ = 455e3

DECK = """* offset sensitivity: both inputs at 1 mV, one level
.include ../netlist/whilog.spice
.include adc_load.spice

.param fif=455k

VDD vdd 0 {{vdd}}
IBIAS vdd ibias 10u

BAP sap 0 V = 0.5m*sin(2*pi*fif*time)
BAN san 0 V = -0.5m*sin(2*pi*fif*time)
BBP sbp 0 V = 0.5m*sin(2*pi*fif*time)
BBN sbn 0 V = -0.5m*sin(2*pi*fif*time)
RAP sap inap 1k
RAN san inan 1k
RBP sbp inbp 1k
RBN sbn inbn 1k

XDUT inap inan inbp inbn vmag vphs vphsn vmid psign 0 0 0 0 0 0 ibias vdd 0 whilog
XLOAD vmag vphs vphsn vmid 0 adc_load
CPSIGN psign 0 1p

.control
set num_threads=1
save v(vmag) v(vmid)
tran 20n {stop:.6g} 0 40n
meas tran mag avg v(vmag) from={start:.6g} to={stop:.6g}
meas tran mid avg v(vmid) from={start:.6g} to={stop:.6g}
let reading = 1000*(mag-mid)
print reading
.endc
.end
"""

CONFIG = """include = "signoff/whilog.toml"

[[bench]]
name = "sensitivity"
deck = "benches/sensitivity.sp"
"""


def statements(lines):
    """Groups of line indices: a line and its '+' continuations."""
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def parameter(text, key):
    match = re.search(r"(?<![\w])" + key + r"=(\{[^}]*\}|\S+)", text)
    if not match:
        return None
    return match.group(1).strip("{}")


def sigma_expression(model, text):
    w = parameter(text, "w") or "1"
    l = parameter(text, "l") or "1"
    m = parameter(text, "m") or "1"
    if model == NFET:
        return NFET_SIGMA.format(w=w, l=l, m=m)
    if model == PFET_LVT:
        return PFET_LVT_SIGMA.format(w=w, l=l, m=m)
    head = RES_HEAD.format(w=w, l=l)
    body = RES_BODY.format(w=w, l=l)
    return RES_SIGMA.format(head=head, body=body, w=w)


def step(local, sigma):
    return f"((abs(sel)==id+{local})?sgn(sel)*step_sigma*{sigma}:0)"


def patch_block(path, block):
    """Adds a gate step to every MOSFET and a length step to every res_high_po of a block, and an id
    parameter that its parent sets. Returns its devices as (local number, name, model) and its patched
    child instances as (base, name, block)."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    devices, children, inserts = [], [], {}
    inside = False
    for group in statements(lines):
        text = " ".join(lines[i].lstrip("+") for i in group)
        tokens = text.split()
        if not tokens:
            continue
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1] == block:
            inside = True
            lines[group[-1]] += " id=0"
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x"):
            continue
        name = tokens[0]
        if len(tokens) > 5 and tokens[5] in (NFET, PFET_LVT):
            local = len(devices) + 1
            devices.append((local, name, tokens[5]))
            first = lines[group[0]].split()
            gate = first[2]
            first[2] = f"os_{name.lower()}"
            lines[group[0]] = " ".join(first)
            inserts[group[-1]] = f"V{name}OS os_{name.lower()} {gate} {{{step(local, sigma_expression(tokens[5], text))}}}"
        elif len(tokens) > 4 and tokens[4] == RES_HIGH:
            local = len(devices) + 1
            devices.append((local, name, RES_HIGH))
            length = parameter(text, "l")
            shift = step(local, sigma_expression(RES_HIGH, text))
            for i in group:
                lines[i] = re.sub(r"(?<![\w])l=(\{[^}]*\}|\S+)", lambda _: f"l={{({length})+{shift}}}", lines[i])
        else:
            plain = [token for token in tokens[1:] if "=" not in token]
            if plain and plain[-1] in BLOCKS:
                base = CHILD_SPAN * (len(children) + 1)
                children.append((base, name, plain[-1]))
                lines[group[-1]] += f" id={{id+{base}}}"
    for index in sorted(inserts, reverse=True):
        lines.insert(index + 1, inserts[index])
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return devices, children


def patch_top(path, step_sigma):
    """Sets the block ids on the top's instances. The selection defaults to no step at all."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    lines.insert(1, f".param sel=0 step_sigma={step_sigma}")
    children = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].upper().startswith("X") and tokens[-1] in BLOCKS:
            base = TOP_SPAN * (len(children) + 1)
            children.append((base, tokens[0], tokens[-1]))
            lines[index] = line + f" id={base}"
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return children


def group_of(block, name):
    name = name.upper()
    if block == "rectifier":
        return "rectifier tails" if name.startswith("XMTAIL") else "rectifier pairs"
    if block == "lim_stage":
        if name in ("XM1", "XM2"):
            return "stage pairs"
        return "stage tails" if name.startswith("XMT") else "stage resistors"
    if block == "channel":
        return "sum cascodes" if name == "XMC" else "channel, other"
    if block == "subtractor":
        if name.startswith("XMMAIN"):
            return "subtractor mirror"
        if name.startswith("XMCASIN") or name.startswith("XMCASOUT"):
            return "subtractor cascodes"
        return "subtractor bias and resistors"
    return "bias cell (shared)"


def expand(base, path, block, tables, found):
    devices, children = tables[block]
    for local, name, model in devices:
        found.append({"id": base + local, "path": f"{path}.{name}", "block": block, "model": model,
                      "group": group_of(block, name)})
    for child_base, child, child_block in children:
        expand(base + child_base, f"{path}.{child}", child_block, tables, found)


def make_copy(project, folder, blocks, step_sigma):
    ignore = shutil.ignore_patterns("build", ".git", "__pycache__")
    shutil.copytree(project, folder, ignore=ignore)
    netlist = os.path.join(folder, "netlist")
    tables = {block: patch_block(os.path.join(netlist, BLOCKS[block]), block) for block in BLOCKS}
    found = []
    for base, instance, block in patch_top(os.path.join(netlist, TOP_FILE), step_sigma):
        if block in blocks:
            expand(base, instance, block, tables, found)
    with open(os.path.join(folder, "benches", "offset.sp")) as handle:
        level = re.search(r"^\.param level=\{(\d+)/fif\}", handle.read(), re.MULTILINE)
    if not level:
        raise SystemExit("no level length in benches/offset.sp")
    cycles = int(level.group(1))
    period = 1.0 / IF_HZ
    stop = cycles * period
    start = (cycles - cycles // 4) * period
    with open(os.path.join(folder, "benches", "sensitivity.sp"), "w") as handle:
        handle.write(DECK.format(start=start, stop=stop))
    with open(os.path.join(folder, "signoff", "sweeps", "sensitivity.toml"), "w") as handle:
        handle.write(CONFIG)
    return found


def signoff(folder, arguments):
    result = subprocess.run(["signoff", "sim", "--schematic"] + arguments, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 and "Not a sign-off" not in result.stdout:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit("signoff sim failed")
    return result.stdout


def nominal_slope(folder, jobs):
    """Offset and local slope of the unchanged offset bench, from the copy (steps at zero)."""
    output = signoff(folder, ["signoff/whilog.toml", "offset", "--corner", "tt", "--samples", "0",
                              "--at", "sel=0", "-j", str(jobs), "--out", "build/nominal"])
    offset = re.search(r"offset_db=([-\d.eE+]+)", output)
    slope = re.search(r"local_slope_mv_db=([-\d.eE+]+)", output)
    if not offset or not slope:
        sys.stderr.write(output)
        raise SystemExit("no offset or slope from the offset bench")
    return float(offset.group(1)), float(slope.group(1))


def readings(folder, selections, jobs):
    values = ",".join(str(value) for value in selections)
    signoff(folder, ["signoff/sweeps/sensitivity.toml", "sensitivity", "--corner", "tt", "--samples", "0",
                     "--at", f"sel={values}", "-j", str(jobs),
                     "--out", "build/sensitivity"])
    found = {}
    runs = os.path.join(folder, "build", "sensitivity", "spec", "sensitivity")
    for run in os.listdir(runs):
        match = re.search(r"sel_(-?\d+)", run)
        if not match:
            continue
        with open(os.path.join(runs, run, "run.log")) as handle:
            value = re.search(r"^reading\s*=\s*([-\d.eE+]+)", handle.read(), re.MULTILINE)
        if value:
            found[int(match.group(1))] = float(value.group(1))
    missing = [value for value in selections if value not in found]
    if missing:
        raise SystemExit(f"no reading for sel={missing[:10]}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--project", default=ROOT, help="tree to copy, this project by default")
    parser.add_argument("--blocks", default="channel,subtractor",
                        help="blocks of the top to step, from channel, subtractor, bias")
    parser.add_argument("--both-channels", action="store_true",
                        help="step channel B's devices too, rather than counting A's twice")
    parser.add_argument("--step-sigma", type=float, default=1.0, help="size of each step, in sigma")
    parser.add_argument("--keep", help="folder for the copy, kept afterwards")
    parser.add_argument("--devices", type=int, default=12, help="largest devices to list")
    arguments = parser.parse_args()

    folder = arguments.keep or tempfile.mkdtemp(prefix="offset_sensitivity_")
    if arguments.keep and os.path.exists(folder):
        raise SystemExit(f"{folder} exists")
    copy = os.path.join(folder, "copy") if not arguments.keep else folder
    devices = make_copy(arguments.project, copy, arguments.blocks.split(","), arguments.step_sigma)
    if not arguments.both_channels:
        devices = [device for device in devices if not device["path"].startswith("XB.")]
    selections = [0] + [sign * device["id"] for device in devices for sign in (1, -1)]

    offset_db, slope = nominal_slope(copy, arguments.jobs)
    reading = readings(copy, selections, arguments.jobs)
    zero = reading[0]
    scale = arguments.step_sigma
    for device in devices:
        # Channel B's device is distributed as channel A's and acts with the opposite sign.
        copies = 2 if device["path"].startswith("XA.") and not arguments.both_channels else 1
        up = (reading[device["id"]] - zero) / slope
        down = (reading[-device["id"]] - zero) / slope
        device["copies"] = copies
        device["linear"] = (up - down) / (2 * scale)
        device["square"] = (up + down) / (2 * scale * scale)
        # y = a x + b x^2 with x ~ N(0, 1) has variance a^2 + 2 b^2
        device["variance"] = copies * (device["linear"] ** 2 + 2 * device["square"] ** 2)

    groups = {}
    for device in devices:
        entry = groups.setdefault(device["group"], {"count": 0, "variance": 0.0})
        entry["count"] += device["copies"]
        entry["variance"] += device["variance"]
    total = sum(entry["variance"] for entry in groups.values())

    print(f"offset bench, steps at zero: offset {offset_db:+.4f} dB, local slope {slope:.4f} mV/dB")
    print(f"short bench, steps at zero: {zero / slope:+.4f} dB")
    print()
    print("| group | devices | sigma (dB) | share of variance |")
    print("|---|---|---|---|")
    for name, entry in sorted(groups.items(), key=lambda item: -item[1]["variance"]):
        print(f"| {name} | {entry['count']} | {math.sqrt(entry['variance']):.3f} | "
              f"{100 * entry['variance'] / total:.1f} % |")
    print(f"| all | {sum(entry['count'] for entry in groups.values())} | {math.sqrt(total):.3f} | 100 % |")
    print()
    print("largest devices, dB for one sigma (first and second order):")
    for device in sorted(devices, key=lambda item: -item["variance"])[:arguments.devices]:
        print(f"  {device['path']:28s} {device['linear']:+.4f} {device['square']:+.4f}")
    if not arguments.keep:
        shutil.rmtree(folder)


if __name__ == "__main__":
    main()
