"""headroom bench: smallest V_DS of every stacked device while it conducts, and the range of node X."""
import os

import numpy as np

from measure.levels import level_spans
from measure.waves import MeasureError, load, main_guard

STAGES = range(1, 9)
TAPS = range(9)
RECTIFIER_RATIO = 7
# least share of its bias current for which a switching device counts
CONDUCTING = 0.1
# gm/ID at each pair's bias point sets the slope of its current steering
STAGE_GM_ID = 21.0
RECTIFIER_GM_ID = 23.0
XOR_GM_ID = 15.0


def stage_input(channel, stage, side):
    """Gate nodes of stage 1 to 8: the input coupling, then stage outputs, coupled before stages 3, 5 and 7."""
    prefix = f"xdut.x{channel}"
    if stage == 1:
        return f"{prefix}.in0{side}"
    if stage in (3, 5, 7):
        return f"{prefix}.c{stage}{side}"
    return f"{prefix}.s{stage - 1}{side}"


def stage_output(channel, stage, side):
    if stage == 8:
        return f"xdut.{channel}out{side}"
    return f"xdut.x{channel}.s{stage}{side}"


def tap_input(channel, tap, side):
    """Rectifier inputs: the input coupling, odd stage outputs and stage 8, and the far sides of the couplings."""
    if tap == 0:
        return f"xdut.x{channel}.in0{side}"
    if tap % 2 or tap == 8:
        return stage_output(channel, tap, side)
    return f"xdut.x{channel}.c{tap + 1}{side}"


def flattened(name):
    """A net inside the channel's sub-blocks as the extracted channel names it (x1/n becomes x1_n)."""
    parts = name.split(".")
    return ".".join(parts[:2] + ["_".join(parts[2:])]) if len(parts) > 3 else name


def pair_share(gate, other_gate, ratio, gm_id):
    """A switching device's share of its bias current, for a pair whose other device is ratio times
    wider: exp law with the pair's gm/ID, normalised to one at balance."""
    def share(x):
        return 1.0 / (1.0 + ratio * np.exp(-x * gm_id))
    return share(gate - other_gate) / share(0.0)


def stacked_devices():
    """(device, drain, source, switching) of each device whose V_DS headroom matters; switching is
    None for a device that always conducts, else (gate, other gate, ratio, gm/ID) of its pair."""
    devices = []
    for channel in "ab":
        prefix = f"xdut.x{channel}"
        for tap in TAPS:
            plus, minus = tap_input(channel, tap, "p"), tap_input(channel, tap, "n")
            for pair, gate, other in (("1", minus, plus), ("2", plus, minus)):
                source = f"{prefix}.xr{tap}.source{pair}"
                devices.append((f"{channel} rectifier {tap} small device {pair}", f"{prefix}.sum", source,
                                (gate, other, RECTIFIER_RATIO, RECTIFIER_GM_ID)))
                devices.append((f"{channel} rectifier {tap} tail {pair}", source, "0", None))
        for stage in STAGES:
            tail = f"{prefix}.xs{stage}.tail"
            devices.append((f"{channel} stage {stage} tail", tail, "0", None))
            plus, minus = stage_input(channel, stage, "p"), stage_input(channel, stage, "n")
            # XM1 takes INP and drains into OUTN
            devices.append((f"{channel} stage {stage} pair p", stage_output(channel, stage, "n"), tail,
                            (plus, minus, 1, STAGE_GM_ID)))
            devices.append((f"{channel} stage {stage} pair n", stage_output(channel, stage, "p"), tail,
                            (minus, plus, 1, STAGE_GM_ID)))
        devices.append((f"{channel} sum cascode", f"xdut.i{channel}", f"{prefix}.sum", None))
    devices += [
        ("mirror input", "vdd", "xdut.xsub.innera", None),
        ("mirror output", "vdd", "xdut.xsub.innerx", None),
        ("mirror output cascode", "xdut.xsub.innerx", "xdut.ib", None),
        ("mirror input cascode", "xdut.xsub.innera", "xdut.ia", None),
        ("xor tail", "xdut.xphs.tail", "0", None),
        ("xor lower pair 1", "xdut.xphs.drain_l1", "xdut.xphs.tail", ("xdut.boutp", "xdut.boutn", 1, XOR_GM_ID)),
        ("xor lower pair 2", "xdut.xphs.drain_l2", "xdut.xphs.tail", ("xdut.boutn", "xdut.boutp", 1, XOR_GM_ID)),
    ]
    return devices


def headroom(columns):
    time = columns["time"]
    spans = level_spans(columns)
    if len(spans) != 2:
        raise MeasureError(f"expected two levels, found {len(spans)}")
    # the settled half of each level
    windows = [(time >= end - 2 * quarter) & (time <= end) for _, end, quarter in spans]
    inside = windows[0] | windows[1]

    def node(name):
        if name == "0":
            return np.zeros_like(time)
        for spelling in (name, flattened(name)):
            if spelling in columns:
                return columns[spelling]
        raise MeasureError(f"no column for node {name}")

    margins = []
    for device, drain, source, switching in stacked_devices():
        # PMOS rows list the source first, so every difference is a positive headroom
        vds = node(drain) - node(source)
        counted = inside
        if switching:
            gate, other, ratio, gm_id = switching
            counted = inside & (pair_share(node(gate), node(other), ratio, gm_id) >= CONDUCTING)
        if not np.any(counted):
            raise MeasureError(f"{device} never conducts in the measured windows")
        index = np.flatnonzero(counted)[np.argmin(vds[counted])]
        margins.append((float(vds[index]), device, float(time[index])))
    margins.sort()
    print(f"V_DS counted while a switching device carries at least {CONDUCTING:.0%} of its bias; the smallest:")
    for vds, device, instant in margins[:5]:
        print(f"{vds:.3f} V in {device} at {instant * 1e6:.3f} us")
    small = [margin for margin in margins if is_small_device(margin[1])]
    stack = [margin for margin in margins if not is_small_device(margin[1])]
    for label, group in (("rectifier small devices", small), ("every other stacked device", stack)):
        vds, device, instant = group[0]
        print(f"worst of the {label}: {vds:.3f} V in {device} at {instant * 1e6:.3f} us")
    x = node("xdut.ib")
    figures = {"vds_min": small[0][0], "vds_stack": stack[0][0],
               "x_min": float(np.min(x[inside])), "x_max": float(np.max(x[inside]))}
    for index, window in enumerate(windows):
        print(f"level {index}: X from {np.min(x[window]):.3f} to {np.max(x[window]):.3f} V")
    return figures


def is_small_device(device):
    return "small device" in device


def measure(folder):
    return headroom(load(os.path.join(folder, "headroom.txt"), ["time", "step", "xdut.ib"]))


if __name__ == "__main__":
    main_guard(measure)
