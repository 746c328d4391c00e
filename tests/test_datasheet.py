import os
import shutil
import sys

import matplotlib.image
import numpy as np
import pytest

from measure import noise
from measure.waves import MeasureError, load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
EXTRACTED = "* The cells of bench {bench}\n* channel, extracted by the project\n* channel\n.subckt channel INP INN\n.ends channel\n"
SCHEMATIC = "* The cells of bench {bench}\n* channel\n.subckt channel INP INN\n.ends channel\n"
PASSIVES = {"tt": (27, "typical"), "ss_cold": (-20, "high"), "ff_hot": (85, "low")}
OFFSETS = (0.1, -0.3, 0.2)


def corner_folder(run, bench, corner, files, cells=EXTRACTED):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    for case, name in files.items():
        shutil.copy(os.path.join(CASES, case), folder / name)
    (folder / "cells.spice").write_text(cells.format(bench=bench))
    return folder


def synthetic_run(tmp_path):
    """Every bench at every corner from the cases, with three offset samples."""
    run = tmp_path / "run"
    for corner in datasheet.CORNERS:
        corner_folder(run, "magnitude", corner, {"magnitude_54_db.txt": "magnitude.txt"})
        corner_folder(run, "phase", corner, {"phase_1p5_deg.txt": "phase.txt"})
        corner_folder(run, "model", corner, {"model_sweep_case.txt": "model_sweep.txt", "magnitude_54_db.txt": "magnitude.txt"})
        corner_folder(run, "step", corner, {"step_case.txt": "step.txt"})
        folder = corner_folder(run, "noise", corner, {"noise_spectrum_case.txt": noise.SPECTRUM_FILE})
        temp, passives = PASSIVES[corner]
        (folder / "run.sp").write_text(f"* run at {corner}\n.include /pdk/combined/rescap/res_{passives}__cap_{passives}.spice\n.temp {temp}\n")
    for sample, value in enumerate(OFFSETS, start=1):
        folder = corner_folder(run, "offset", f"tt_sample_{sample}", {})
        (folder / "post.log").write_text(f"offset_db = {value}\ntrimmed_db = {value / 10}\nlocal_slope_mv_db = 8.5\n")
    return run


# readers and figures

def test_conformance_pattern_and_sign():
    # a pattern with no mean and no tilt leaves the line alone, so the errors are the pattern
    ratios = [0.0, 6.0, 12.0, 18.0]
    pattern = np.array([0.5, -0.5, -0.5, 0.5])
    slope, error = datasheet.conformance(ratios, 8.75e-3 * (np.array(ratios) + pattern))
    assert slope == pytest.approx(8.75e-3)
    assert list(error) == pytest.approx(list(pattern), abs=1e-9)
    with pytest.raises(MeasureError):
        datasheet.conformance(ratios, -np.array(ratios))


def test_phase_linearity_and_ratio_readings():
    columns = load(os.path.join(CASES, "phase_1p5_deg.txt"), ["time", "step", "ampa", "ampb", "phase", "vphs", "vphsn"])
    levels = datasheet.read_levels(columns, "vphs", "vphsn")
    equal = [level for level in levels if abs(level["ratio_db"]) < 0.01]
    unequal = [level for level in levels if abs(level["ratio_db"]) >= 0.01]
    slope, intercept, error = datasheet.linearity(equal)
    assert slope == pytest.approx(-5e-3, rel=1e-3)
    # the case reads 1.5 degrees high at 20, low at 40 and 60, high at 80
    assert list(error) == pytest.approx([1.5, -1.5, -1.5, 1.5, 1.5, -1.5, -1.5, 1.5], abs=2e-3)
    ratios, readings = datasheet.ratio_readings(equal, unequal, slope, intercept)
    # A at 100 uV reads 2 degrees above the equal level, A at 100 mV 1 degree below
    assert ratios == pytest.approx([-29.54, 0.0, 30.46], abs=0.01)
    assert readings == pytest.approx([83.5, 81.5, 80.5], abs=2e-3)


def test_model_sweep_reader(tmp_path):
    folder = corner_folder(tmp_path, "model", "tt", {"model_sweep_case.txt": "model_sweep.txt"})
    amplitude, vmag = datasheet.model_sweep(str(folder))
    assert len(amplitude) == 121
    assert amplitude[0] == pytest.approx(1e-6) and amplitude[-1] == pytest.approx(1.0)
    # 175 mV/decade through zero at 3 mV
    assert np.interp(np.log10(3e-3), np.log10(amplitude), vmag) == pytest.approx(0.0, abs=1e-4)
    assert np.interp(-3.0, np.log10(amplitude), vmag) == pytest.approx(-0.175 * np.log10(3.0), abs=1e-4)


def test_model_sweep_without_vmag_fails(tmp_path):
    folder = corner_folder(tmp_path, "model", "tt", {})
    (folder / "model_sweep.txt").write_text("ampa relative\n1e-6 -0.5\n1e-5 -0.4\n")
    with pytest.raises(MeasureError):
        datasheet.model_sweep(str(folder))


def test_offset_samples_and_spread(tmp_path):
    run = synthetic_run(tmp_path)
    folders, offsets = datasheet.sample_offsets(str(run))
    assert list(offsets) == pytest.approx(list(OFFSETS))
    mean, three_sigma = datasheet.spread(offsets)
    assert mean == pytest.approx(0.0, abs=1e-12)
    # sample deviation sqrt((0.01 + 0.09 + 0.04) / 2)
    assert three_sigma == pytest.approx(3 * 0.07 ** 0.5)


def test_trimmed_samples(tmp_path):
    run = synthetic_run(tmp_path)
    _, trimmed = datasheet.sample_offsets(str(run), figure="trimmed_db")
    assert list(trimmed) == pytest.approx([value / 10 for value in OFFSETS])


def test_offset_sample_twice_printed_fails(tmp_path):
    run = synthetic_run(tmp_path)
    (run / "spec" / "offset" / "tt_sample_2" / "post.log").write_text("offset_db = 0.1\noffset_db = 0.2\n")
    with pytest.raises(MeasureError):
        datasheet.sample_offsets(str(run))


def test_noise_total_per_corner(tmp_path):
    run = synthetic_run(tmp_path)
    totals = {}
    for corner in datasheet.CORNERS:
        frequency, simulated, total = datasheet.noise_density(os.path.join(run, "spec", "noise", corner))
        totals[corner] = np.exp(np.interp(np.log(455e3), np.log(frequency), np.log(total)))
    # 12 nV/rtHz from .noise and 1.599 nV/rtHz of bias resistor bodies at tt, more when hot with low
    # sheet resistance, less when cold with high
    assert totals["tt"] * 1e9 == pytest.approx((12.0 ** 2 + 1.599 ** 2) ** 0.5, abs=2e-3)
    assert totals["ff_hot"] > totals["tt"] > totals["ss_cold"]
    assert datasheet.run_conditions(os.path.join(run, "spec", "noise", "ff_hot")) == (85.0, "low", "low")
    assert datasheet.run_conditions(os.path.join(run, "spec", "noise", "tt")) == (27.0, "", "")


def test_step_traces_show_the_ripple():
    columns = load(os.path.join(CASES, "step_case.txt"), datasheet.STEP_COLUMNS)
    time, reading, last_time, ripple = datasheet.step_traces(columns, 1, "vmag", "vmid")
    # from -10 to +10 dB at 8.75 mV/dB, starting a quarter level (3 cycles) before the step
    assert time[0] == pytest.approx(-3 / 455e3, abs=0.13 / 455e3)
    assert reading[-1] == pytest.approx(0.0875, abs=4e-3)
    assert np.ptp(ripple) * 1e3 == pytest.approx(6.0, rel=1e-2)
    assert np.mean(ripple) == pytest.approx(0.0, abs=1e-9)
    _, reading, _, ripple = datasheet.step_traces(columns, 3, "vphs", "vphsn")
    assert reading[0] == pytest.approx(0.225, abs=6e-3) and reading[-1] == pytest.approx(0.675, abs=6e-3)
    assert np.ptp(ripple) * 1e3 == pytest.approx(10.0, rel=1e-2)


def test_step_without_its_level_fails():
    columns = load(os.path.join(CASES, "step_case.txt"), datasheet.STEP_COLUMNS)
    with pytest.raises(MeasureError):
        datasheet.step_traces(columns, 4, "vphs", "vphsn")


def test_netlist_kind(tmp_path):
    extracted = corner_folder(tmp_path, "noise", "tt", {})
    schematic = corner_folder(tmp_path, "noise", "ff_hot", {}, cells=SCHEMATIC)
    assert datasheet.netlist_kind(str(extracted)) == "extracted"
    assert datasheet.netlist_kind(str(schematic)) == "schematic"
    with pytest.raises(MeasureError):
        datasheet.netlist_words([str(extracted), str(schematic)])
    (extracted / "cells.spice").unlink()
    with pytest.raises(MeasureError):
        datasheet.netlist_kind(str(extracted))


# the whole generator

def test_every_plot_from_a_synthetic_run(tmp_path, capsys):
    run = synthetic_run(tmp_path)
    out = tmp_path / "out"
    assert datasheet.main([str(run), str(out), "--label", "synthetic"]) == 0
    for name in datasheet.PLOTS:
        image = matplotlib.image.imread(out / f"datasheet_{name}.png")
        assert image.shape[1] == 500
    assert capsys.readouterr().out.count("wrote ") == len(datasheet.PLOTS)


def test_missing_file_fails(tmp_path, capsys):
    run = synthetic_run(tmp_path)
    (run / "spec" / "step" / "ss_cold" / "step.txt").unlink()
    assert datasheet.main([str(run), str(tmp_path / "out"), "--label", "synthetic"]) == 1
    error = capsys.readouterr().err
    assert "step plot failed" in error and "step.txt" in error
    assert not (tmp_path / "out" / "datasheet_step.png").exists()


def test_missing_corner_fails(tmp_path, capsys):
    run = synthetic_run(tmp_path)
    shutil.rmtree(run / "spec" / "magnitude" / "ff_hot")
    assert datasheet.main([str(run), str(tmp_path / "out"), "--label", "synthetic", "--only", "vmag"]) == 1
    assert "ff_hot" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    run = synthetic_run(tmp_path)
    shutil.copy(os.path.join(CASES, "magnitude_54_db.txt"), run / "spec" / "phase" / "tt" / "phase.txt")
    assert datasheet.main([str(run), str(tmp_path / "out"), "--label", "synthetic", "--only", "phase,phase_ratio"]) == 1
    assert capsys.readouterr().err.count("lacks column") == 2


def test_missing_samples_fail(tmp_path, capsys):
    run = synthetic_run(tmp_path)
    shutil.rmtree(run / "spec" / "offset")
    assert datasheet.main([str(run), str(tmp_path / "out"), "--label", "synthetic", "--only", "offset"]) == 1
    assert "mismatch samples" in capsys.readouterr().err


def test_not_a_run_folder_fails(tmp_path):
    assert datasheet.main([str(tmp_path), str(tmp_path / "out"), "--label", "synthetic"]) == 1


def values_csv(folder, drop=None):
    os.makedirs(os.path.join(folder, "spec"), exist_ok=True)
    lines = ["row,where,value,unit,netlist"]
    for index, (row, _, _) in enumerate(datasheet.CHARACTERISTICS):
        if row == drop:
            continue
        for corner, value in (("tt", 2.0 + index), ("ss_cold", 1.0 + index), ("ff_hot", 3.0 + index)):
            lines.append(f"{row},{corner},{value},dB,schematic")
    lines.append('channel_offset,"tt, 3sigma of 3 samples",-0.5,dB,schematic')
    with open(os.path.join(folder, "spec", "values.csv"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    for sample, value in enumerate((-0.1, 0.1, 0.3), start=1):
        sample_folder = os.path.join(folder, "spec", "offset", f"tt_sample_{sample}")
        os.makedirs(sample_folder, exist_ok=True)
        with open(os.path.join(sample_folder, "post.log"), "w") as handle:
            handle.write(f"offset_db = {value}\ntrimmed_db = {value / 4}\n")


def test_characteristics_table_takes_min_typical_and_max(tmp_path):
    values_csv(str(tmp_path))
    document = tmp_path / "sheet.md"
    document.write_text(f"intro\n{datasheet.TABLE_START}\nPLACEHOLDER\n{datasheet.TABLE_END}\nafter\n")
    datasheet.write_table(str(tmp_path), str(document), "test run")
    text = document.read_text()
    assert "PLACEHOLDER" not in text and text.startswith("intro\n") and text.endswith("after\n")
    assert "| ratio range within +/-1 dB | 1 | 2 | 3 | dB | extracted |" in text
    mean, spread = 0.1, 3 * 0.2
    assert f"| {mean - spread:+.2f} | {mean:+.2f} | {mean + spread:+.2f} |" in text
    mean, spread = 0.025, 3 * 0.05
    assert f"| {mean - spread:+.3f} | {mean:+.3f} | {mean + spread:+.3f} |" in text


def test_characteristics_table_fails_on_a_missing_row(tmp_path):
    values_csv(str(tmp_path), drop="slope")
    document = tmp_path / "sheet.md"
    document.write_text(f"{datasheet.TABLE_START}\n{datasheet.TABLE_END}\n")
    with pytest.raises(MeasureError):
        datasheet.write_table(str(tmp_path), str(document), "test run")
    values_csv(str(tmp_path))
    document.write_text("no markers\n")
    with pytest.raises(MeasureError):
        datasheet.write_table(str(tmp_path), str(document), "test run")
