"""trim drift bench: one mismatch sample trimmed at 27 C by the offset bench's own search, then read at
-20 and 85 C with the same code, in one ngspice run so that the sample keeps its mismatch."""
import os

from measure.levels import read_levels
from measure.loops import printed
from measure.model import bench_deck, run_ngspice, top_cell
from measure import offset as offset_bench
from measure.offset import RATIOS, offset
from measure.waves import MeasureError, load, main_guard

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OFFSET = os.path.join(ROOT, "benches", "offset.sp")
COLUMNS = ["time", "step", "ampa", "ampb", "vmag", "vmid"]
# the drift runs repeat the untrimmed schedule (+6 dB, then equal) with the code held
TEMPERATURES = {"cold": -20, "hot": 85}

READS = """
* the same code read at both ends of the temperature range
option temp={temp}
tran 20n $&trimmed_start 0 80n
wrdata offset_{name}.txt v(step) v(ampa) v(ampb) v(vmag) v(vmid)
"""


def drift_deck(text):
    """The offset deck with the drift reads after its trimmed level."""
    if text.count("\n.endc") != 1:
        raise MeasureError("the offset deck has no single control section")
    reads = "".join(READS.format(temp=temp, name=name) for name, temp in TEMPERATURES.items())
    return text.replace("\n.endc", reads + ".endc", 1)


def trimmed_reading(path):
    """Offset in dB of a drift read: the equal-input level over the slope from the +6 dB level."""
    levels = read_levels(load(path, COLUMNS), "vmag", "vmid")
    ratios = tuple(round(level["ratio_db"], 1) for level in levels)
    if ratios != RATIOS[:2]:
        raise MeasureError(f"{path}: levels at {ratios} dB, expected {RATIOS[:2]}")
    return offset(levels)[0]


def measure(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's models and cells")
    with open(os.path.join(ROOT, "netlist", "whilog.spice")) as handle:
        top = top_cell(handle.read())
    top_path = os.path.join(folder, "whilog_top.spice")
    with open(top_path, "w") as handle:
        handle.write(top)
    with open(OFFSET) as handle:
        text = drift_deck(bench_deck(handle.read(), header, netlist, top=top_path))
    with open(os.path.join(folder, "trim_drift.sp"), "w") as handle:
        handle.write(text)
    log = run_ngspice(folder, "trim_drift.sp", "trim_drift.log")

    at_27 = offset_bench.measure(folder)
    figures = {"untrimmed_db": at_27["offset_db"], "trimmed_db": at_27["trimmed_db"]}
    code = printed(log).get("trim_code")
    if code is None:
        raise MeasureError("the deck printed no trim_code")
    figures["trim_code"] = code
    for name in TEMPERATURES:
        figures[f"{name}_db"] = trimmed_reading(os.path.join(folder, f"offset_{name}.txt"))
    return figures


if __name__ == "__main__":
    main_guard(measure)
