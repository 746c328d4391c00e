"""model bench: the envelope model's parameters from block simulations, its long sweep, and its slope
against the transistors' magnitude levels at the same corner."""
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

from measure.levels import local_slopes, read_levels, settled
from measure.loops import SPICEINIT, deck, subckt
from measure.loops import printed as loop_printed
from measure.magnitude import longest_run, tap_noise_rms
from measure.slope import levels as slope_levels
from measure.slope import window_slope
from measure.waves import MeasureError, line_fit, load, report

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHAIN = os.path.join(ROOT, "benches", "model_chain.sp")
BLOCKS = os.path.join(ROOT, "benches", "model_blocks.sp")
MAGNITUDE = os.path.join(ROOT, "benches", "magnitude.sp")
SLOPE = os.path.join(ROOT, "benches", "slope.sp")
SOURCE = os.path.join(ROOT, "model", "whilog.va")
OSDI = os.path.join(ROOT, "build", "model", "whilog.osdi")
SCHEMATIC = os.path.join(ROOT, "netlist")

REFERENCE = 3e-3
SWEEP_DB = (-120, 0)
SLOPE_WINDOW = (1e-4, 0.1)
SETTLED_DB = 0.05
# the ADC load of benches/adc_load.spice, 10 MOhm from VMAG to VMID
ADC_OHMS = 10e6
# sine average of the rectifier law: points of a quarter wave, as in model/whilog.va
QUADRATURE = 32
# the subtractor's test step on each sum
STEP_AMPS = 10e-6

def printed(log, names):
    """Values that ngspice printed as 'name = value'; every name must be there."""
    values = loop_printed(log)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing)}")
    return values


def run_ngspice(folder, deck, log):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"^\s*error", result.stderr, re.IGNORECASE | re.MULTILINE):
        raise MeasureError(f"ngspice failed on {deck}, see {os.path.join(folder, log)}")
    return result.stdout


def bench_deck(template, header, netlist, top=None):
    """A bench deck with the run's models and cells, whose whilog.spice include becomes TOP (the top
    cell alone, the rest being the run's cells); the other blocks come from netlist/."""
    if top is None and re.search(r"^\.include\s+\S*whilog\.spice", template, re.IGNORECASE | re.MULTILINE):
        raise MeasureError("the deck includes the whole IP but no top cell was given")
    return deck(template, header, netlist, {} if top is None else {"whilog.spice": top})


def renamed_channel(text):
    """The schematic channel as channel_blocks, so that it sits beside the run's own channel."""
    header, body = subckt(text, "channel")
    ports = header.split()[2:]
    return "\n".join([f".subckt channel_blocks {' '.join(ports)}"] + body + [".ends channel_blocks"]) + "\n"


def top_cell(text):
    header, body = subckt(text, "whilog")
    return "\n".join([header] + body + [".ends whilog"]) + "\n"


def sine_mean(law, amplitude, points=QUADRATURE):
    """Mean of an even law over one sine of each peak amplitude, at the midpoints of a quarter wave."""
    angles = np.pi * (np.arange(points) + 0.5) / (2 * points)
    return np.array([np.mean(law(a * np.sin(angles))) for a in np.atleast_1d(amplitude)])


def pair_law(i_zero, i_tail, v_pair):
    """Output current of the two crossed unbalanced pairs against the differential input."""
    ratio = 2 * i_tail / i_zero - 1

    def law(v):
        return i_tail * (1 / (1 + ratio * np.exp(v / v_pair)) + 1 / (1 + ratio * np.exp(-v / v_pair)))
    return law


def fit_rectifier(difference, current):
    """i_zero, i_tail and v_pair of the model's DC law, fitted to the measured law's sine means over
    the amplitudes that the DC sweep covers, and the fit's worst error over the full-scale swing."""
    order = np.argsort(difference)
    difference = np.asarray(difference, dtype=float)[order]
    current = np.asarray(current, dtype=float)[order]
    if len(difference) < 20 or difference[0] > -0.2 or difference[-1] < 0.2:
        raise MeasureError("the rectifier sweep does not reach +/-0.2 V")
    if np.any(current <= 0):
        raise MeasureError("the rectifier sweep holds a current that is not positive")

    def measured(v):
        return 0.5 * (np.interp(v, difference, current) + np.interp(-v, difference, current))
    i_zero = float(measured(0.0))
    reach = min(-difference[0], difference[-1])
    amplitudes = np.linspace(0.0, reach, 81)
    target = sine_mean(measured, amplitudes)
    if not target[-1] > 1.5 * i_zero:
        raise MeasureError(f"the rectifier does not rise from {i_zero:.3g} A with its input")

    def residual(parameters):
        i_tail, v_pair = parameters
        return (sine_mean(pair_law(i_zero, i_tail, v_pair), amplitudes) - target) / target[-1]
    start = (float(np.max(current)), 0.04)
    fit = least_squares(residual, start, bounds=([i_zero * 0.51, 1e-3], [10 * np.max(current), 0.5]))
    i_tail, v_pair = (float(value) for value in fit.x)
    worst = float(np.max(np.abs(residual(fit.x)))) * target[-1] / (target[-1] - i_zero)
    return {"i_zero": i_zero, "i_tail": i_tail, "v_pair": v_pair, "rectifier_fit_pct": 100 * worst}


def subtractor(values, adc_ohms=ADC_OHMS, step=STEP_AMPS):
    """Mirror ratio, R_out and the filter resistance from X and VMAG (each less VMID) at equal sums
    (0), with A's sum up a step (1), and with B's up a step (2). X sees R_out in parallel with the
    filter and the ADC load, and VMAG is X divided by the filter against the ADC load."""
    x_b = values["x2"] - values["x0"]
    mag_b = values["mag2"] - values["mag0"]
    if not x_b < 0 or not mag_b < 0:
        raise MeasureError("X and VMAG do not fall as B's sum rises")
    parallel = -x_b / step
    mirror = (values["x1"] - values["x0"]) / (parallel * step)
    r_filter = adc_ohms * (x_b / mag_b - 1)
    r_out = 1 / (1 / parallel - 1 / (r_filter + adc_ohms))
    if not (r_filter >= 0 and r_out > 0 and mirror > 0):
        raise MeasureError(f"subtractor figures out of sense: R_out {r_out:.4g}, filter {r_filter:.4g}, mirror {mirror:.4g}")
    return {"mirror": mirror, "r_out": r_out, "r_filter": r_filter}


def bench_current():
    """IBIAS of the run: the row's ibench where it sets one, else 10 uA as in the benches."""
    value = os.environ.get("SIGNOFF_IBENCH", "10u")
    if not re.fullmatch(r"\d+(\.\d+)?u", value):
        raise MeasureError(f"unreadable bench current {value}")
    return value


def block_parameters(folder, header, netlist):
    """Every parameter of the model from two decks: the schematic chain (gains, couplings, its sum
    node at rest, tap noise), then the stage types' clip, the rectifier law and the subtractor."""
    with open(os.path.join(SCHEMATIC, "channel.spice")) as handle:
        channel = renamed_channel(handle.read())
    with open(os.path.join(folder, "channel_blocks.spice"), "w") as handle:
        handle.write(channel)
    with open(CHAIN) as handle:
        text = bench_deck(handle.read(), header, netlist)
    text = text.replace("\n.control", f"\n.param ibench={bench_current()}\n.control", 1)
    with open(os.path.join(folder, "model_chain.sp"), "w") as handle:
        handle.write(text)
    bias_names = ["vsum_rest", "nbs_v", "nbr_v", "vcm_v", "vmid_v"]
    chain_names = bias_names + ["couple_in", "gain1", "gain2", "couple3", "gain3", "gain4", "couple5", "gain5",
                   "gain6", "couple7", "gain7", "gain8"]
    values = printed(run_ngspice(folder, "model_chain.sp", "model_chain.log"), chain_names)
    parameters = {name: values[name] for name in chain_names[len(bias_names):]}
    for name, value in parameters.items():
        if not 0 < value < 10:
            raise MeasureError(f"{name} = {value:.4g} is out of sense")
    parameters["sigma"] = tap_noise_rms(folder)

    with open(BLOCKS) as handle:
        text = bench_deck(handle.read(), header, netlist)
    held = " ".join(f"{name}={values[name]:.9g}" for name in bias_names)
    text = text.replace("\n", f"\n.param {held}\n", 1)
    parameters["v_mid"] = values["vmid_v"]
    with open(os.path.join(folder, "model_blocks.sp"), "w") as handle:
        handle.write(text)
    block_names = ["clip1", "clip2", "clip", "i_full", "x0", "mag0", "x1", "mag1", "x2", "mag2"]
    values = printed(run_ngspice(folder, "model_blocks.sp", "model_blocks.log"), block_names)
    for name in ("clip1", "clip2", "clip"):
        if not 0.05 < values[name] < 1:
            raise MeasureError(f"{name} = {values[name]:.4g} V is out of sense")
        parameters[name] = values[name]
    rectifier = load(os.path.join(folder, "rectifier.txt"), ["rdiff", "irect"], scale="v-sweep")
    parameters.update(fit_rectifier(rectifier["rdiff"], rectifier["irect"]))
    parameters["i_full"] = values["i_full"]
    if not parameters["i_zero"] < parameters["i_full"] < 2 * parameters["i_tail"]:
        raise MeasureError(f"full-scale current {values['i_full']:.4g} A is out of sense")
    parameters.update(subtractor(values))
    return parameters


MODEL_NAMES = ["gain1", "gain2", "gain3", "gain4", "gain5", "gain6", "gain7", "gain8", "clip1", "clip2", "clip",
               "couple_in", "couple3", "couple5", "couple7", "i_zero", "i_tail", "v_pair", "i_full", "mirror", "r_out",
               "r_filter", "v_mid", "sigma"]


def model_deck(parameters, osdi, adc_load):
    cards = " ".join(f"{name}={parameters[name]:.9g}" for name in MODEL_NAMES)
    first, last = SWEEP_DB
    return f"""whilog envelope model: A from 1 uV to 1 V in 1 dB steps, B at 3 mV
.include {adc_load}
.model whilog_envelope whilog {cards}

VDB db 0 0
BA ampa 0 V = pow(10, v(db)/20)
VB ampb 0 {REFERENCE}
NMODEL ampa ampb vmag vmid whilog_envelope
XADC vmag vphs vphsn vmid 0 adc_load

.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
dc VDB {first} {last} 1
let relative = v(vmag) - v(vmid)
wrdata model_raw.txt v(ampa) relative
.endc
.end
"""


def model_sweep(folder, parameters):
    if not os.path.exists(OSDI):
        raise MeasureError(f"missing {OSDI}: build the model with make model")
    if os.path.getmtime(OSDI) < os.path.getmtime(SOURCE):
        raise MeasureError(f"{OSDI} is older than {SOURCE}: build the model with make model")
    with open(os.path.join(folder, "model_sweep.sp"), "w") as handle:
        handle.write(model_deck(parameters, OSDI, os.path.join(ROOT, "benches", "adc_load.spice")))
    run_ngspice(folder, "model_sweep.sp", "model_sweep.log")
    columns = load(os.path.join(folder, "model_raw.txt"), ["v-sweep", "ampa", "relative"], scale="v-sweep")
    amplitude, relative = columns["ampa"], columns["relative"]
    expected = SWEEP_DB[1] - SWEEP_DB[0] + 1
    if len(amplitude) != expected:
        raise MeasureError(f"the model sweep has {len(amplitude)} points, not {expected}")
    with open(os.path.join(folder, "model_sweep.txt"), "w") as handle:
        handle.write("ampa vmag\n")
        for a, v in zip(amplitude, relative):
            handle.write(f"{a:.9e} {v:.9e}\n")
    return amplitude, relative


def model_figures(amplitude, relative):
    """Slope over the window in mV per decade, and the longest run within +/-1 dB in dB."""
    amplitude = np.asarray(amplitude, dtype=float)
    relative = np.asarray(relative, dtype=float)
    ratio_db = 20 * np.log10(amplitude / REFERENCE)
    inside = (amplitude >= SLOPE_WINDOW[0] * 0.999) & (amplitude <= SLOPE_WINDOW[1] * 1.001)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("the model sweep has too few points between 100 uV and 100 mV")
    slope, _ = line_fit(ratio_db[inside], relative[inside])
    span, _, _ = longest_run(ratio_db, relative)
    return {"slope_mv_dec": slope * 20e3, "range_db": span}


def transistor_levels(folder, header, netlist, fine=False):
    """Amplitudes and VMAG - VMID of the transistors' levels: the slope bench's 12 dB levels, or in the
    fine sweep the magnitude bench with 1 dB steps at its own 32 cycles a level."""
    with open(os.path.join(SCHEMATIC, "whilog.spice")) as handle:
        top = top_cell(handle.read())
    top_path = os.path.join(folder, "whilog_top.spice")
    with open(top_path, "w") as handle:
        handle.write(top)
    template = MAGNITUDE if fine else SLOPE
    with open(template) as handle:
        text = bench_deck(handle.read(), header, netlist, top=top_path)
    if "\n.control" not in text:
        raise MeasureError(f"{template} has no control section")
    overrides = ".param stepdb=1 levels=61 " if fine else ".param "
    text = text.replace("\n.control", f"\n{overrides}ibench={bench_current()}\n.control", 1)
    name = os.path.basename(template)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)
    run_ngspice(folder, name, name.replace(".sp", ".log"))
    if not fine:
        return slope_levels(folder)
    columns = load(os.path.join(folder, "magnitude.txt"), ["time", "step", "ampa", "ampb", "vmag", "vmid"])
    levels = read_levels(columns, "vmag", "vmid")
    ratios = [level["ratio_db"] for level in levels]
    means = [level["mean"] for level in levels]
    settled(levels, local_slopes(ratios, means), SETTLED_DB, "dB")
    return np.array([level["a"] for level in levels]), np.array(means)


def compare_levels(folder, amplitude, relative, levels_a, levels_mean):
    """The model read at each transistor level, both less their own mean over the window, in dB of
    the transistors' slope; written to compare.txt for doc/sweeps.md."""
    model_at = np.interp(np.log(levels_a), np.log(amplitude), relative)
    inside = (levels_a >= SLOPE_WINDOW[0] * 0.999) & (levels_a <= SLOPE_WINDOW[1] * 1.001)
    slope, _ = line_fit(20 * np.log10(levels_a[inside] / REFERENCE), levels_mean[inside])
    offset = np.mean(model_at[inside] - levels_mean[inside])
    error_db = (model_at - levels_mean - offset) / slope
    with open(os.path.join(folder, "compare.txt"), "w") as handle:
        handle.write("ampa transistor model error_db\n")
        for row in zip(levels_a, levels_mean, model_at, error_db):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    span, _, worst = longest_run(20 * np.log10(levels_a / REFERENCE), levels_mean)
    return {"model_level_error_db": float(np.max(np.abs(error_db[inside]))), "transistor_range_db": span,
            "transistor_conformance_db": worst}


def run(folder, fine=False):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's models and cells")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)

    parameters = block_parameters(folder, header, netlist)
    amplitude, relative = model_sweep(folder, parameters)
    figures = model_figures(amplitude, relative)
    levels_a, levels_mean = transistor_levels(folder, header, netlist, fine)
    transistors = window_slope(levels_a, levels_mean)
    figures["transistor_slope_mv_dec"] = transistors

    # the model's slope for the comparison is read at the transistors' own levels
    model_at = np.interp(np.log(levels_a), np.log(amplitude), relative)
    figures["level_slope_mv_dec"] = window_slope(levels_a, model_at)
    figures["slope_error_pct"] = 100 * abs(figures["level_slope_mv_dec"] - transistors) / transistors
    figures.update(compare_levels(folder, amplitude, relative, levels_a, levels_mean))

    # the model's parameters as read, in the units of the datasheet
    for index in range(1, 9):
        figures[f"gain{index}_db"] = 20 * math.log10(parameters[f"gain{index}"])
    for name in ("couple_in", "couple3", "couple5", "couple7"):
        figures[f"{name}_db"] = 20 * math.log10(parameters[name])
    figures.update({"clip1_mv": parameters["clip1"] * 1e3, "clip2_mv": parameters["clip2"] * 1e3,
                    "clip_mv": parameters["clip"] * 1e3, "i_zero_ua": parameters["i_zero"] * 1e6,
                    "i_tail_ua": parameters["i_tail"] * 1e6, "i_full_ua": parameters["i_full"] * 1e6, "v_pair_mv": parameters["v_pair"] * 1e3,
                    "rectifier_fit_pct": parameters["rectifier_fit_pct"], "mirror": parameters["mirror"],
                    "r_out_kohm": parameters["r_out"] * 1e-3, "r_filter_kohm": parameters["r_filter"] * 1e-3,
                    "sigma_uv": parameters["sigma"] * 1e6})
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    try:
        report(run(folder, fine="--fine" in sys.argv[1:]))
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
