import os

import numpy as np
import pytest

from measure import model
from measure.waves import MeasureError

def pair_sweep(i_zero=1.7e-6, i_tail=8.1e-6, v_pair=0.042):
    difference = np.linspace(-0.4, 0.4, 801)
    return difference, model.pair_law(i_zero, i_tail, v_pair)(difference)


def test_rectifier_fit_returns_the_law_it_was_given():
    difference, current = pair_sweep()
    fit = model.fit_rectifier(difference, current)
    assert fit["i_zero"] == pytest.approx(1.7e-6, rel=1e-3)
    assert fit["i_tail"] == pytest.approx(8.1e-6, rel=1e-3)
    assert fit["v_pair"] == pytest.approx(0.042, rel=1e-3)
    assert fit["rectifier_fit_pct"] < 0.01


def test_rectifier_fit_tells_a_doubled_slope_voltage():
    difference, current = pair_sweep(v_pair=0.084)
    assert model.fit_rectifier(difference, current)["v_pair"] == pytest.approx(0.084, rel=1e-3)


def test_rectifier_fit_refuses_a_short_or_flat_sweep():
    difference, current = pair_sweep()
    inside = np.abs(difference) < 0.1
    with pytest.raises(MeasureError):
        model.fit_rectifier(difference[inside], current[inside])
    with pytest.raises(MeasureError):
        model.fit_rectifier(difference, np.full_like(difference, 1e-6))
    with pytest.raises(MeasureError):
        model.fit_rectifier(difference, -current)


def subtractor_points(r_out=14.3e3, r_filter=120e3, mirror=1.01, adc=10e6, step=10e-6, base=40e-6):
    """X and VMAG (less VMID) of the subtractor's network for the three test points."""
    load = r_filter + adc
    parallel = r_out * load / (r_out + load)
    values = {}
    for name, (a, b) in {"0": (base, base), "1": (base + step, base), "2": (base, base + step)}.items():
        x = parallel * (mirror * a - b)
        values["x" + name] = x
        values["mag" + name] = x * adc / load
    return values


def test_subtractor_returns_its_network():
    figures = model.subtractor(subtractor_points())
    assert figures["r_out"] == pytest.approx(14.3e3, rel=1e-6)
    assert figures["r_filter"] == pytest.approx(120e3, rel=1e-6)
    assert figures["mirror"] == pytest.approx(1.01, rel=1e-6)


def test_subtractor_refuses_a_swapped_sign():
    values = subtractor_points()
    swapped = {name: -value for name, value in values.items()}
    with pytest.raises(MeasureError):
        model.subtractor(swapped)


def log_sweep(slope_mv_dec, floor=None):
    amplitude = 10 ** (np.arange(-120, 1) / 20)
    relative = slope_mv_dec * 1e-3 * np.log10(amplitude / model.REFERENCE)
    if floor is not None:
        relative = slope_mv_dec * 1e-3 * np.log10(np.sqrt(amplitude ** 2 + floor ** 2) / model.REFERENCE)
    return amplitude, relative


def test_model_figures_read_slope_and_range():
    figures = model.model_figures(*log_sweep(175.0))
    assert figures["slope_mv_dec"] == pytest.approx(175.0, rel=1e-9)
    assert figures["range_db"] == pytest.approx(120.0)


def test_model_range_stops_at_the_noise_floor():
    figures = model.model_figures(*log_sweep(175.0, floor=30e-6))
    assert 60 < figures["range_db"] < 110
    assert figures["slope_mv_dec"] < 175.0


def test_renamed_channel_keeps_ports_and_body():
    text = ".include lim_stage.spice\n.subckt channel INP INN OUT\nR1 INP OUT 1k\n+ m=1\n.ends channel\n"
    renamed = model.renamed_channel(text)
    assert renamed.splitlines()[0] == ".subckt channel_blocks INP INN OUT"
    assert "R1 INP OUT 1k m=1" in renamed
    assert ".include" not in renamed
    with pytest.raises(MeasureError):
        model.renamed_channel(".subckt other A\n.ends other\n")


def test_bench_deck_points_includes_at_the_project(tmp_path):
    template = "title\n.include ../netlist/whilog.spice\n.include ../netlist/rectifier.spice\n.include adc_load.spice\n.end\n"
    text = model.bench_deck(template, "/h.spice", "/n.spice", top=str(tmp_path / "top.spice"))
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert f".include {tmp_path / 'top.spice'}" in lines
    assert f".include {os.path.join(model.ROOT, 'netlist', 'rectifier.spice')}" in lines
    assert f".include {os.path.join(model.ROOT, 'benches', 'adc_load.spice')}" in lines
    with pytest.raises(MeasureError):
        model.bench_deck(template, "/h.spice", "/n.spice")


def test_printed_needs_every_name():
    log = "gain1 = 3.16\nclip = 2.99e-01\nnoise\n"
    assert model.printed(log, ["gain1", "clip"]) == {"gain1": 3.16, "clip": 0.299}
    with pytest.raises(MeasureError):
        model.printed(log, ["gain1", "gain2"])


def test_the_run_needs_the_sign_off_environment(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        model.run(str(tmp_path))


def test_compare_levels_removes_the_offset_and_reads_the_shape(tmp_path):
    amplitude, relative = log_sweep(175.0)
    levels = 1e-4 * 2.0 ** np.arange(11)
    means = 0.175 * np.log10(levels / model.REFERENCE) - 0.004
    figures = model.compare_levels(str(tmp_path), amplitude, relative, levels, means)
    assert figures["model_level_error_db"] < 1e-6
    assert figures["transistor_range_db"] == pytest.approx(60.2, abs=0.1)
    bent = means + 0.175 * 0.05 * (np.arange(11) == 5)
    figures = model.compare_levels(str(tmp_path), amplitude, relative, levels, bent)
    assert 0.8 < figures["model_level_error_db"] < 1.2
    assert (tmp_path / "compare.txt").read_text().startswith("ampa transistor model error_db\n")


def test_bench_current_follows_the_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IBENCH", raising=False)
    assert model.bench_current() == "10u"
    monkeypatch.setenv("SIGNOFF_IBENCH", "8u")
    assert model.bench_current() == "8u"
    monkeypatch.setenv("SIGNOFF_IBENCH", "8 uA")
    with pytest.raises(MeasureError):
        model.bench_current()
