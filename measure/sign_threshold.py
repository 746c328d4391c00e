"""sign_threshold bench: where the flip-flop's bit changes on slow phase ramps through 0 and 180 degrees."""
import os

import numpy as np

from measure import sign
from measure.waves import load, main_guard

COLUMNS = ["time", "step", "kind", "ampa", "ampb", "phase", "drivep", sign.CLOCK, sign.BIT]


def measure(folder):
    columns = load(os.path.join(folder, "sign_threshold.txt"), COLUMNS)
    time = columns["time"]
    found = sign.units(columns)
    high = sign.rail(columns[sign.BIT])
    edges, bits = sign.sampled_bits(time, columns[sign.CLOCK], columns[sign.BIT], high)
    phases = np.interp(edges, time, columns["drivep"])
    zero, half = sign.thresholds(found, edges, bits, phases)
    return {"zero_deg": zero, "half_deg": half}


if __name__ == "__main__":
    main_guard(measure)
