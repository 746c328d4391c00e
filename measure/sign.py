"""sign bench: the flip-flop's bit in 6-cycle levels, PSIGN's settling after a sign change and the
uncertain band at 100 uV estimated from .noise. The threshold reading serves the sign_threshold bench."""
import math
import os
from statistics import NormalDist

import numpy as np

from measure.waves import IF_HZ, PERIOD, MeasureError, load, main_guard

CLOCK = "xdut.xsgn.clock"
BIT = "xdut.xsgn.bit"
AVERAGE = "xdut.xsgn.average"
COLUMNS = ["time", "step", "kind", "ampa", "ampb", "phase", "psign", CLOCK, BIT, AVERAGE]
NOISE_COLUMNS = ["frequency", "onoise_spectrum", "inoise_spectrum"]

# unit kinds written by the deck
NOT_READ, LEVEL, RAMP_ZERO, RAMP_HALF = 0, 1, 2, 3

# bits are read from the first clock edge 4.5 cycles into a level, after the eased change and the
# chain's delay, each a quarter cycle after its edge
EASED_CYCLES = 4.5
READ_DELAY = PERIOD / 4
SETTLE_BAND = 0.1
SIGMAS = 3


def units(columns):
    """(step, kind, start, end, phase, a, b) of each run of constant step, the lead-in included."""
    time = columns["time"]
    step = np.round(columns["step"]).astype(int)
    edges = np.flatnonzero(np.diff(step) != 0)
    starts = np.concatenate(([0], edges + 1))
    ends = np.concatenate((edges, [len(step) - 1]))
    found = []
    for first, last in zip(starts, ends):
        if last <= first:
            continue
        middle = (first + last) // 2
        found.append({"step": int(step[first]), "kind": int(round(columns["kind"][middle])),
                      "start": float(time[first]), "end": float(time[last]), "phase": float(columns["phase"][middle]),
                      "a": float(columns["ampa"][middle]), "b": float(columns["ampb"][middle])})
    if not found:
        raise MeasureError("no units in the data")
    return found


def rail(value):
    """High logic level: the median of the samples above half the largest."""
    high = value[value > 0.5 * np.max(value)]
    level = float(np.median(high)) if len(high) else 0.0
    if level < 1.0:
        raise MeasureError(f"the logic high level is {level:.3f} V, not a supply rail")
    return level


def crossings(time, value, threshold, rising=True):
    """Interpolated times where value crosses threshold upward (or downward)."""
    above = value > threshold
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampled_bits(time, clock, bit, high):
    """Rising clock edges and the bit read a quarter cycle after each."""
    edges = crossings(time, clock, 0.5 * high)
    edges = edges[edges + READ_DELAY <= time[-1]]
    if len(edges) == 0:
        raise MeasureError("the flip-flop's clock never rises")
    bits = (np.interp(edges + READ_DELAY, time, bit) > 0.5 * high).astype(int)
    return edges, bits


def expected_bit(phase):
    """1 while A leads (0 < PHASE < 180 degrees after wrapping), 0 while it lags."""
    wrapped = (phase + 180.0) % 360.0 - 180.0
    if min(abs(wrapped), 180.0 - abs(wrapped)) < 1.0:
        raise MeasureError(f"a level at {phase:.1f} degrees has no definite sign")
    return 1 if wrapped > 0 else 0


def count_errors(levels, edges, bits):
    """Wrong bits over the read part of each level, and the number read."""
    errors = 0
    read = 0
    for level in levels:
        inside = (edges >= level["start"] + EASED_CYCLES * PERIOD) & (edges <= level["end"] - READ_DELAY)
        if not np.any(inside):
            raise MeasureError(f"no clock edge in the read part of the level at {level['start'] * 1e6:.1f} us")
        expected = expected_bit(level["phase"])
        wrong = int(np.sum(bits[inside] != expected))
        if wrong:
            print(f"level at {level['phase']:+.0f} degrees, A {level['a'] * 1e3:g} mV, B {level['b'] * 1e3:g} mV: "
                  f"{wrong} of {int(np.sum(inside))} bits wrong")
        errors += wrong
        read += int(np.sum(inside))
    return errors, read


def threshold(ramp, edges, bits, phases, name):
    """Phase where the bit changes on a ramp: the middle of the phases at the edges on either side of
    each change, averaged when the bit changes more than once. Which way it changes is left to the
    count of wrong bits."""
    inside = (edges >= ramp[0]["start"]) & (edges <= ramp[-1]["end"])
    ramp_bits = bits[inside]
    ramp_phases = phases[inside]
    if len(ramp_bits) < 4:
        raise MeasureError(f"too few clock edges on the ramp through {name}")
    if ramp_bits[0] == ramp_bits[-1]:
        raise MeasureError(f"the bit reads {ramp_bits[0]} at both ends of the ramp through {name}")
    changes = np.flatnonzero(np.diff(ramp_bits) != 0)
    middles = 0.5 * (ramp_phases[changes] + ramp_phases[changes + 1])
    if len(changes) > 1:
        print(f"the bit changes {len(changes)} times on the ramp through {name}, "
              f"over {np.min(middles):.2f} to {np.max(middles):.2f} degrees")
    return float(np.mean(middles))


def thresholds(found, edges, bits, phases):
    """Phases where the bit changes on the ramps through 0 and through 180 degrees, the latter less 180."""
    ramps = {kind: [unit for unit in found if unit["kind"] == kind] for kind in (RAMP_ZERO, RAMP_HALF)}
    for kind, name in ((RAMP_ZERO, "0 degrees"), (RAMP_HALF, "180 degrees")):
        if not ramps[kind]:
            raise MeasureError(f"no ramp through {name} in the data")
    zero = threshold(ramps[RAMP_ZERO], edges, bits, phases, "0 degrees")
    half = threshold(ramps[RAMP_HALF], edges, bits, phases, "180 degrees") - 180.0
    return zero, half


def settling(columns, found, high):
    """Time from the start of the -90 degree level after +90 until PSIGN stays within 10 % of the rail
    around its final level, which is read at the end of the run of negative levels. Also the span
    from the change to that end."""
    for index in range(1, len(found)):
        previous, change = found[index - 1], found[index]
        if previous["kind"] == LEVEL and change["kind"] == LEVEL and previous["phase"] > 0 > change["phase"] \
                and abs(previous["phase"] - 90) < 1 and abs(change["phase"] + 90) < 1:
            break
    else:
        raise MeasureError("no level at -90 degrees right after one at +90")
    last = index
    while last + 1 < len(found) and found[last + 1]["kind"] == LEVEL and found[last + 1]["phase"] < 0:
        last += 1
    end = found[last]["end"]
    time = columns["time"]
    psign = columns["psign"]
    before = (time >= previous["end"] - 2 * PERIOD) & (time <= previous["end"])
    after = (time >= end - 2 * PERIOD) & (time <= end)
    initial = float(np.mean(psign[before]))
    final = float(np.mean(psign[after]))
    if abs(initial - final) < 0.5 * high:
        raise MeasureError(f"PSIGN reads {initial:.3f} V before the sign change and {final:.3f} V at the end, "
                           "no change between rails")
    window = (time >= change["start"]) & (time <= end)
    t = time[window]
    error = psign[window] - final
    outside = np.flatnonzero(np.abs(error) > SETTLE_BAND * high)
    if len(outside) == 0:
        raise MeasureError("PSIGN is at its final level from the start of the sign change")
    last_out = outside[-1]
    if last_out == len(t) - 1:
        raise MeasureError("PSIGN never settles after the sign change")
    edge = np.sign(error[last_out]) * SETTLE_BAND * high
    fraction = (error[last_out] - edge) / (error[last_out] - error[last_out + 1])
    settle = t[last_out] + fraction * (t[last_out + 1] - t[last_out])
    return float(settle - change["start"]), change["start"], end


def time_constant(columns, start, end):
    """The average's time constant after the sign change, from its passage through 70 % and 30 % of
    the way from its value at the change to the level of the new bit."""
    time = columns["time"]
    average = columns[AVERAGE]
    window = (time >= start) & (time <= end)
    t = time[window]
    value = average[window]
    initial = float(value[0])
    target = float(np.mean(columns[BIT][window][t >= end - 2 * PERIOD]))
    if abs(initial - target) < 0.5:
        raise MeasureError(f"the average starts {abs(initial - target):.3f} V from the new bit's level at the sign change")
    falling = target < initial
    early = crossings(t, value, target + 0.7 * (initial - target), rising=not falling)
    late = crossings(t, value, target + 0.3 * (initial - target), rising=not falling)
    if len(early) == 0 or len(late) == 0 or late[0] <= early[0]:
        raise MeasureError("the average does not pass 70 % and 30 % of its way after the sign change")
    return float((late[0] - early[0]) / math.log(0.7 / 0.3))


def hysteresis(columns, high):
    """The Schmitt trigger's thresholds as fractions of the rail: the average where PSIGN rises and
    where it falls."""
    time = columns["time"]
    psign = columns["psign"]
    average = columns[AVERAGE]
    rises = crossings(time, psign, 0.5 * high, rising=True)
    falls = crossings(time, psign, 0.5 * high, rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasureError("PSIGN does not both rise and fall, so the thresholds cannot be read")
    upper = float(np.median(np.interp(rises, time, average))) / high
    lower = float(np.median(np.interp(falls, time, average))) / high
    if not 0 < lower < upper < 1:
        raise MeasureError(f"thresholds at {lower:.3f} and {upper:.3f} of the rail are no hysteresis")
    return upper, lower


def input_noise(path):
    """Input-referred rms noise of channel A over the chain's band: the integrated output noise at
    stage 8 over the gain at 455 kHz."""
    columns = load(path, NOISE_COLUMNS, scale="frequency")
    frequency = columns["frequency"]
    output = columns["onoise_spectrum"]
    referred = columns["inoise_spectrum"]
    if np.any(output <= 0) or np.any(referred <= 0):
        raise MeasureError(f"{path} holds a density that is not positive")
    if not frequency[0] <= IF_HZ <= frequency[-1]:
        raise MeasureError(f"{path} does not span 455 kHz")
    gain = float(np.exp(np.interp(math.log(IF_HZ), np.log(frequency), np.log(output / referred))))
    return math.sqrt(float(np.trapezoid(output ** 2, frequency))) / gain


def band(noise_rms, a, b, upper, lower, tau):
    """Half-width in degrees of the phases where PSIGN can read either sign, an estimate.
    Each edge moves by noise over slew, which in phase is noise over amplitude (radians), A's and B's
    in quadrature. A bit is wrong with probability p = Q(phase / jitter). The RC averages about
    2 f tau bits, so its value has a mean 1 - p of the rail for the right state and a spread
    sqrt(p (1 - p) / (2 f tau)). PSIGN is right and stays right where the mean clears the threshold
    that sets the right state and the mean less three spreads clears the one that would undo it."""
    jitter = math.degrees(math.hypot(noise_rms / a, noise_rms / b))
    edges = 2 * IF_HZ * tau
    reach = max(upper, 1 - lower)
    hold = max(lower, 1 - upper)

    def clear(p):
        spread = math.sqrt(p * (1 - p) / edges)
        return min(1 - p - reach, 1 - p - SIGMAS * spread - hold)

    if clear(1e-12) <= 0:
        raise MeasureError("the thresholds leave no phase where PSIGN is certain")
    low, high = 1e-12, 0.5
    for _ in range(60):
        middle = 0.5 * (low + high)
        if clear(middle) > 0:
            low = middle
        else:
            high = middle
    return NormalDist().inv_cdf(1 - low) * jitter, jitter, edges


def measure(folder):
    columns = load(os.path.join(folder, "sign.txt"), COLUMNS)
    time = columns["time"]
    found = units(columns)
    high = rail(columns[BIT])
    edges, bits = sampled_bits(time, columns[CLOCK], columns[BIT], high)

    # wrong bits
    levels = [unit for unit in found if unit["kind"] == LEVEL]
    if len(levels) < 2:
        raise MeasureError(f"{len(levels)} sign levels in the data")
    errors, read = count_errors(levels, edges, bits)
    print(f"{read} bits read over {len(levels)} levels, {errors} wrong")

    # settling and the average's own figures
    settle, start, end = settling(columns, found, high)
    tau = time_constant(columns, start, end)
    upper, lower = hysteresis(columns, high)

    # band at the smallest A, from .noise
    smallest = min(levels, key=lambda level: level["a"])
    noise_rms = input_noise(os.path.join(folder, "sign_noise.txt"))
    half_width, jitter, averaged = band(noise_rms, smallest["a"], smallest["b"], upper, lower, tau)
    print(f"band at A = {smallest['a'] * 1e6:g} uV, B = {smallest['b'] * 1e3:g} mV, an estimate from .noise "
          f"(no device noise in the transient): {noise_rms * 1e6:.2f} uV rms at A's input, edge jitter "
          f"{jitter:.2f} degrees rms, RC over {averaged:.1f} bits (tau {tau * 1e6:.1f} us), Schmitt thresholds "
          f"{lower:.2f} and {upper:.2f} of the rail: half-width {half_width:.2f} degrees")

    return {
        "errors": float(errors),
        "psign_settle_us": settle * 1e6,
        "band_deg": half_width,
        "jitter_deg": jitter,
        "tau_us": tau * 1e6,
    }


if __name__ == "__main__":
    main_guard(measure)
