import os
import shutil

import numpy as np
import pytest

from measure import function, headroom, levels, magnitude, noise, offset, phase, waves
from measure.waves import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def bench_folder(tmp_path, case, name):
    shutil.copy(os.path.join(CASES, case), tmp_path / f"{name}.txt")
    return str(tmp_path)


# waveform reading

def test_window_mean_removes_ripple():
    time = np.linspace(0, 10 * waves.PERIOD, 2001)
    value = 0.25 + 0.1 * np.sin(2 * np.pi * 455e3 * time) + 0.05 * np.sin(4 * np.pi * 455e3 * time)
    assert waves.window_mean(time, value, time[-1] - 6 * waves.PERIOD, time[-1]) == pytest.approx(0.25, abs=1e-5)


def test_window_outside_data_fails():
    time = np.linspace(0, waves.PERIOD, 11)
    with pytest.raises(MeasureError):
        waves.window_mean(time, time, time[-1] - 6 * waves.PERIOD, time[-1])


# levels read in quarters

def stepped_columns(values, cycles=20, points=40, first_step=0):
    """One level a value; each value is a function of the time since the level began."""
    period = waves.PERIOD
    time, step, output = [], [], []
    for index, value in enumerate(values):
        for point in range(cycles * points):
            since = point * period / points
            time.append(index * cycles * period + since)
            step.append(index + first_step)
            output.append(value(since))
    count = len(time)
    return {"time": np.array(time), "step": np.array(step, dtype=float), "ampa": np.full(count, 1e-3),
            "ampb": np.full(count, 1e-3), "out": np.array(output), "ref": np.zeros(count)}


def test_levels_read_last_quarter_and_ripple():
    ripple = lambda since: 0.3 + 0.01 * np.sin(4 * np.pi * 455e3 * since)
    drift = lambda since: 0.1 + 0.02 * np.exp(-since / 5e-6)
    read = levels.read_levels(stepped_columns([ripple, drift]), "out", "ref")
    assert read[0]["mean"] == pytest.approx(0.3, abs=1e-5)
    assert read[0]["ripple"] == pytest.approx(0.02, rel=2e-3)
    # the drift's last quarter is the five cycles before the level ends, its third the five before those
    end = 20 * waves.PERIOD - waves.PERIOD / 40
    quarter = 5 * waves.PERIOD
    expected = 0.1 + 0.02 * 5e-6 / quarter * (np.exp(-(end - quarter) / 5e-6) - np.exp(-end / 5e-6))
    assert read[1]["mean"] == pytest.approx(expected, rel=1e-6)
    assert read[1]["third"] > read[1]["mean"]


def test_unsettled_level_is_refused():
    slow = lambda since: 0.1 + 0.02 * np.exp(-since / 20e-6)
    read = levels.read_levels(stepped_columns([slow]), "out", "ref")
    # at 0.01 V/dB the last two quarters differ by 0.217 dB
    with pytest.raises(MeasureError):
        levels.settled(read, [0.01], 0.2, "dB")
    levels.settled(read, [0.01], 0.25, "dB")


def test_lead_in_level_is_not_read():
    read = levels.read_levels(stepped_columns([lambda since: 0.5, lambda since: 0.2], first_step=-1), "out", "ref")
    assert len(read) == 1
    assert read[0]["mean"] == pytest.approx(0.2)


def test_short_level_is_refused():
    with pytest.raises(MeasureError):
        levels.read_levels(stepped_columns([lambda since: 0.1], cycles=7), "out", "ref")


@pytest.mark.parametrize("ripples, worst", [((0.002, 0.004), 0.4), ((0.004, 0.002), 0.4)])
def test_worst_ripple_either_order(ripples, worst):
    read = [{"ripple": ripple} for ripple in ripples]
    assert levels.worst_ripple(read, [0.01, -0.01]) == pytest.approx(worst)


def test_local_slopes_of_a_bend():
    assert list(levels.local_slopes([0, 1, 2], [0, 1, 3])) == pytest.approx([1.0, 1.5, 2.0])


# headroom

def test_pair_share_known_answers():
    # balanced: the whole bias; 100 mV below a 7 times wider partner at gm/ID 23: 8 / (1 + 7 e^2.3) = 0.1130
    assert headroom.pair_share(0.0, 0.0, 7, 23.0) == pytest.approx(1.0)
    assert headroom.pair_share(-0.1, 0.0, 7, 23.0) == pytest.approx(0.1130, abs=1e-4)
    # 100 mV above an equal partner at gm/ID 21: 2 / (1 + e^-2.1)
    assert headroom.pair_share(0.1, 0.0, 1, 21.0) == pytest.approx(1.7818, abs=1e-4)


def test_tap_inputs_follow_the_channel():
    assert headroom.tap_input("a", 0, "p") == "xdut.xa.in0p"
    assert headroom.tap_input("a", 2, "n") == "xdut.xa.c3n"
    assert headroom.tap_input("b", 7, "p") == "xdut.xb.s7p"
    assert headroom.tap_input("b", 8, "n") == "xdut.boutn"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        function.measure(str(tmp_path))


def test_garbled_wave_fails(tmp_path):
    with pytest.raises(MeasureError):
        waves.load(os.path.join(CASES, "garbled_wave.txt"), ["time", "step"])


def test_missing_column_fails(tmp_path):
    folder = bench_folder(tmp_path, "offset_0p3_db.txt", "function")
    with pytest.raises(MeasureError):
        waves.load(os.path.join(folder, "function.txt"), ["time", "phase"])


# function

def test_function_case_reads_half_db(tmp_path):
    figures = function.measure(bench_folder(tmp_path, "function_half_db.txt", "function"))
    assert figures["read_error_db"] == pytest.approx(0.5, abs=1e-3)
    assert figures["cal_slope_mv_db"] == pytest.approx(8.75, rel=1e-3)
    # 20 mV peak to peak over 8.75 mV/dB
    assert figures["ripple_db"] == pytest.approx(2.286, rel=2e-3)


@pytest.mark.parametrize("errors, worst", [({-14: 0.3, 7: -0.6}, 0.6), ({-14: -0.6, 7: 0.3}, 0.6)])
def test_function_worst_in_either_order(errors, worst):
    levels = [{"ratio_db": float(r), "mean": 0.009 * (r + errors.get(r, 0.0))} for r in (-20, -14, -7, 0, 7, 14, 20)]
    assert function.read_error(levels)[0] == pytest.approx(worst, abs=1e-9)


def test_function_falling_output_fails():
    levels = [{"ratio_db": float(r), "mean": -0.009 * r} for r in (-20, -14, -7, 0, 7, 14, 20)]
    with pytest.raises(MeasureError):
        function.read_error(levels)


# magnitude

def magnitude_folder(tmp_path, case):
    folder = bench_folder(tmp_path, case, "magnitude")
    shutil.copy(os.path.join(CASES, "tapnoise_case.txt"), tmp_path / "tapnoise.txt")
    shutil.copy(os.path.join(CASES, "tapgain_case.txt"), tmp_path / "tapgain.txt")
    return folder


def test_magnitude_case_loses_lowest_level(tmp_path):
    figures = magnitude.measure(magnitude_folder(tmp_path, "magnitude_54_db.txt"))
    assert figures["range_db"] == pytest.approx(54.0, abs=1e-6)
    assert figures["slope_mv_dec"] == pytest.approx(175.0, rel=1e-4)
    # 10 mV rms at the tap over a gain of 1000
    assert figures["noise_floor_uv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["range_noise_db"] == pytest.approx(54.0, abs=1e-6)


def test_magnitude_missing_noise_fails(tmp_path):
    with pytest.raises(MeasureError):
        magnitude.measure(bench_folder(tmp_path, "magnitude_54_db.txt", "magnitude"))


def test_noise_shift_known_answer():
    # 20 uV rms against 100 uV peak: 10 log10(1.08)
    assert magnitude.noise_shift_db(1e-4, 2e-5) == pytest.approx(0.3342, abs=1e-4)
    assert magnitude.noise_shift_db(1e-1, 2e-5) == pytest.approx(0.0, abs=1e-6)


def test_noise_shift_costs_the_lowest_level():
    ratios = np.arange(11) * 6.0 - 29.5
    amplitudes = 3e-3 * 10 ** (ratios / 20)
    clean = 0.00875 * ratios
    shifted = clean + 0.00875 * magnitude.noise_shift_db(amplitudes, 1e-4)
    assert magnitude.longest_run(ratios, clean)[0] == pytest.approx(60.0)
    assert magnitude.longest_run(ratios, shifted)[0] == pytest.approx(54.0)


def test_magnitude_bump_at_either_end():
    ratios = np.arange(11) * 6.0 - 29.5
    low = 0.00875 * (ratios + np.where(np.arange(11) == 0, 2.0, 0.0))
    high = 0.00875 * (ratios + np.where(np.arange(11) == 10, 2.0, 0.0))
    assert magnitude.longest_run(ratios, low)[0] == pytest.approx(54.0)
    assert magnitude.longest_run(ratios, high)[0] == pytest.approx(54.0)
    assert magnitude.longest_run(ratios, 0.00875 * ratios)[0] == pytest.approx(60.0)


def test_magnitude_falling_output_fails():
    ratios = np.arange(5) * 6.0
    with pytest.raises(MeasureError):
        magnitude.longest_run(ratios, -ratios)


# phase

def test_phase_case(tmp_path):
    figures = phase.measure(bench_folder(tmp_path, "phase_1p5_deg.txt", "phase"))
    assert figures["error_deg"] == pytest.approx(1.5, abs=1e-3)
    assert figures["slope_mv_deg"] == pytest.approx(5.0, rel=1e-3)
    assert figures["shift_deg"] == pytest.approx(2.0, abs=1e-3)
    # 20 mV peak to peak over the flattest local slope, 5 mV/degree x 17/20 at 20 degrees
    assert figures["ripple_deg"] == pytest.approx(4.706, abs=1e-3)


def unsettle(folder, step, degrees):
    """Move the last quarter of one level of the phase case by DEGREES at its 5 mV a degree."""
    path = os.path.join(folder, "phase.txt")
    with open(path) as handle:
        header = handle.readline()
    data = np.loadtxt(path, skiprows=1)
    level = data[:, 1] == step
    end = data[level, 0].max()
    data[level & (data[:, 0] >= end - 3 * waves.PERIOD), 5] -= 5e-3 * degrees
    np.savetxt(path, data, header=header.strip(), comments="")


def test_phase_unsettled_level_fails(tmp_path):
    folder = bench_folder(tmp_path, "phase_1p5_deg.txt", "phase")
    unsettle(folder, 9, 0.07)
    with pytest.raises(MeasureError):
        phase.measure(folder)


def test_phase_level_within_tolerance_reads(tmp_path):
    folder = bench_folder(tmp_path, "phase_1p5_deg.txt", "phase")
    unsettle(folder, 2, 0.03)
    assert phase.measure(folder)["error_deg"] == pytest.approx(1.5, abs=0.05)


def test_phase_shift_signs_and_order():
    equal = {80.0: 0.4}
    slope = -0.005
    assert phase.unequal_shift(equal, [(80.0, 0.4 + 0.005), (80.0, 0.4 - 0.015)], slope) == pytest.approx(3.0)
    assert phase.unequal_shift(equal, [(80.0, 0.4 - 0.015), (80.0, 0.4 + 0.005)], slope) == pytest.approx(3.0)
    assert phase.unequal_shift(equal, [(80.0, 0.4 + 0.015)], slope) == pytest.approx(-3.0)


# offset

def test_offset_case(tmp_path):
    figures = offset.measure(bench_folder(tmp_path, "offset_0p3_db.txt", "offset"))
    assert figures["offset_db"] == pytest.approx(0.3, abs=1e-4)
    assert figures["trimmed_db"] == pytest.approx(-0.02, abs=1e-4)
    assert figures["local_slope_mv_db"] == pytest.approx(9.0, rel=1e-4)


def test_offset_without_trimmed_level_fails(tmp_path):
    folder = bench_folder(tmp_path, "offset_0p3_db.txt", "offset")
    path = os.path.join(folder, "offset.txt")
    with open(path) as handle:
        lines = handle.readlines()
    # drop the last level, 14 cycles of 8 points
    with open(path, "w") as handle:
        handle.writelines(lines[:-14 * 8])
    with pytest.raises(MeasureError):
        offset.measure(folder)


def test_offset_sign():
    levels = [{"ratio_db": 6.0, "mean": 0.0513}, {"ratio_db": 0.0, "mean": -0.0027}]
    assert offset.offset(levels)[0] == pytest.approx(-0.3, abs=1e-6)
    assert offset.offset(levels[::-1])[0] == pytest.approx(-0.3, abs=1e-6)


# noise

def test_noise_case():
    figures = noise.measure_file(os.path.join(CASES, "noise_case.txt"))
    assert figures["noise_sim_nv"] == pytest.approx(12.0)
    assert figures["input_nv"] == pytest.approx((12.0 ** 2 + 1.599 ** 2) ** 0.5, abs=2e-3)
    # output gain 1000: rap 5 uV, xm2 4 uV, xm1 3 uV at the output
    assert figures["top1_nv"] == pytest.approx(5.0)
    assert figures["top2_nv"] == pytest.approx(4.0)
    assert figures["top3_nv"] == pytest.approx(3.0)


def test_noise_garbled_fails():
    with pytest.raises(MeasureError):
        noise.measure_file(os.path.join(CASES, "noise_garbled.txt"))


def test_noise_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.measure(str(tmp_path))


def noise_folder(tmp_path, spectrum="noise_spectrum_case.txt"):
    shutil.copy(os.path.join(CASES, "noise_case.txt"), tmp_path / "noise.txt")
    if spectrum:
        shutil.copy(os.path.join(CASES, spectrum), tmp_path / noise.SPECTRUM_FILE)
    return str(tmp_path)


def test_noise_with_spectrum(tmp_path):
    figures = noise.measure(noise_folder(tmp_path))
    assert figures["noise_sim_nv"] == pytest.approx(12.0)
    assert figures["top1_nv"] == pytest.approx(5.0)


def test_spectrum_read_on_log_scales():
    frequency, density = noise.read_spectrum(os.path.join(CASES, "noise_spectrum_case.txt"))
    assert len(frequency) == 31
    # the case falls as f^-1/4 through 12 nV/rtHz at 455 kHz, which is no point of the sweep
    assert noise.density_at(frequency, density, 455e3) == pytest.approx(12e-9, rel=1e-6)
    assert noise.density_at(frequency, density, 20e3) == pytest.approx(12e-9 * (20e3 / 455e3) ** -0.25, rel=1e-6)
    with pytest.raises(MeasureError):
        noise.density_at(frequency, density, 20e6)


def test_spectrum_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.measure(noise_folder(tmp_path, spectrum=None))


def test_spectrum_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.measure(noise_folder(tmp_path, spectrum="garbled_wave.txt"))


def test_spectrum_short_of_the_band_fails(tmp_path):
    folder = noise_folder(tmp_path)
    lines = open(os.path.join(CASES, "noise_spectrum_case.txt")).read().splitlines()
    (tmp_path / noise.SPECTRUM_FILE).write_text("\n".join(lines[:1] + lines[3:]) + "\n")
    with pytest.raises(MeasureError):
        noise.measure(folder)


@pytest.mark.parametrize("scale", [1.03, 0.97])
def test_spectrum_off_the_single_frequency_fails(tmp_path, scale):
    folder = noise_folder(tmp_path)
    rows = np.loadtxt(os.path.join(CASES, "noise_spectrum_case.txt"), skiprows=1)
    rows[:, 1] *= scale
    np.savetxt(tmp_path / noise.SPECTRUM_FILE, rows, header="frequency inoise_spectrum onoise_spectrum", comments="")
    with pytest.raises(MeasureError):
        noise.measure(folder)


def test_input_bias_noise_known_answer():
    # 4 MOhm at 27 C: 64.3 fA/rtHz into 1 kOhm + 1/(j w 20 pF), 1.13 nV/rtHz a side, two sides
    assert noise.input_bias_noise(27.0, "", "") * 1e9 == pytest.approx(1.599, abs=0.01)
    # low sheet and hot gives more noise, high and cold less
    assert noise.input_bias_noise(85.0, "low", "low") > noise.input_bias_noise(27.0, "", "")
    assert noise.input_bias_noise(-20.0, "high", "high") < noise.input_bias_noise(27.0, "", "")


def test_input_bias_constants_match_netlist():
    root = os.path.dirname(CASES).rsplit(os.sep, 1)[0]
    channel = open(os.path.join(root, "netlist", "channel.spice")).read()
    coupling = open(os.path.join(root, "netlist", "ac_couple.spice")).read()
    assert f"ac_couple res_l={noise.INPUT_BIAS_L:g}" in channel
    assert f"cap_w={noise.INPUT_CAP_W:g} cap_l={noise.INPUT_CAP_L:g} res_w={noise.INPUT_BIAS_W:g}" in coupling


def test_flattened_names_of_the_extracted_channel():
    assert headroom.flattened("xdut.xa.xr0.source1") == "xdut.xa.xr0_source1"
    assert headroom.flattened("xdut.xb.xs3.tail") == "xdut.xb.xs3_tail"
    assert headroom.flattened("xdut.xa.sum") == "xdut.xa.sum"
    assert headroom.flattened("xdut.xsub.innerx") == "xdut.xsub.innerx"
