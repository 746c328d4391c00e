"""headroom bench: smallest V_DS of every stacked device and the range of node X, per level."""
import os

import numpy as np

from measure.levels import MEASURED_CYCLES, level_spans
from measure.waves import PERIOD, MeasureError, load, main_guard

STAGES = range(1, 9)
TAPS = range(9)


def stage_output(channel, stage, side):
    if stage == 8:
        return f"xdut.{channel}out{side}"
    return f"xdut.x{channel}.s{stage}{side}"


def stacked_devices():
    """(device, drain node, source node) of each device whose V_DS headroom matters."""
    devices = []
    for channel in "ab":
        prefix = f"xdut.x{channel}"
        for tap in TAPS:
            for pair in ("1", "2"):
                source = f"{prefix}.xr{tap}.source{pair}"
                devices.append((f"{channel} rectifier {tap} small device {pair}", f"{prefix}.sum", source))
                devices.append((f"{channel} rectifier {tap} tail {pair}", source, "0"))
        for stage in STAGES:
            tail = f"{prefix}.xs{stage}.tail"
            devices.append((f"{channel} stage {stage} tail", tail, "0"))
            for side in "pn":
                devices.append((f"{channel} stage {stage} pair {side}", stage_output(channel, stage, side), tail))
        devices.append((f"{channel} sum cascode", f"xdut.i{channel}", f"{prefix}.sum"))
    devices += [
        ("mirror output", "vdd", "xdut.xsub.innerx"),
        ("mirror output cascode", "xdut.xsub.innerx", "xdut.ib"),
        ("mirror input cascode", "xdut.xsub.innera", "xdut.ia"),
        ("xor tail", "xdut.xphs.tail", "0"),
        ("xor lower pair 1", "xdut.xphs.drain_l1", "xdut.xphs.tail"),
        ("xor lower pair 2", "xdut.xphs.drain_l2", "xdut.xphs.tail"),
    ]
    return devices


def headroom(columns, cycles=MEASURED_CYCLES):
    time = columns["time"]
    windows = [(time >= end - cycles * PERIOD) & (time <= end) for _, end in level_spans(columns, cycles)]
    if len(windows) != 2:
        raise MeasureError(f"expected two levels, found {len(windows)}")
    inside = windows[0] | windows[1]

    def node(name):
        if name == "0":
            return np.zeros_like(time)
        if name not in columns:
            raise MeasureError(f"no column for node {name}")
        return columns[name]

    worst = None
    for device, drain, source in stacked_devices():
        # PMOS rows list the source first, so every difference is a positive headroom
        vds = float(np.min((node(drain) - node(source))[inside]))
        if worst is None or vds < worst[1]:
            worst = (device, vds)
    x = node("xdut.ib")
    figures = {"vds_min": worst[1], "x_min": float(np.min(x[inside])), "x_max": float(np.max(x[inside]))}
    print(f"smallest V_DS {worst[1]:.3f} V in {worst[0]}")
    for index, window in enumerate(windows):
        print(f"level {index}: X from {np.min(x[window]):.3f} to {np.max(x[window]):.3f} V")
    return figures


def measure(folder):
    return headroom(load(os.path.join(folder, "headroom.txt"), ["time", "step", "xdut.ib"]))


if __name__ == "__main__":
    main_guard(measure)
