import numpy as np
import pytest

from measure import loops
from measure.waves import MeasureError

CELL = """* a cell
.subckt bias IBIAS NBS VDD VSS
XMP1 drain gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4
XMN1 NBS NBS VSS VSS sky130_fd_pr__nfet_01v8 w=6
+ l=2
.ends bias
"""


def unilateral_runs(gain, z_input, z_output):
    """Break-point voltages and current of a loop of voltage gain GAIN, driven from Z_OUTPUT into Z_INPUT."""
    ratio = z_output / z_input
    v_input = 1.0 / (1.0 - gain + ratio)
    v_driven = v_input - 1.0
    common = 1.0 / ((1.0 - gain) / z_output + 1.0 / z_input)
    i_driven = (1.0 - gain) * common / z_output
    return v_driven, v_input, i_driven


def test_opened_copy_moves_one_gate():
    text = loops.opened_copy(CELL, "cgm", "XMP1", 1)
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_cgm IBIAS NBS VDD VSS gate_p loop_input"
    assert lines[1].split()[:5] == ["XMP1", "drain", "loop_input", "VDD", "VDD"]
    assert lines[-1] == ".ends bias_cgm"


def test_opened_copy_of_a_port_adds_its_own_port():
    text = loops.opened_copy(CELL, "nbs", "XMN1", 1)
    assert text.splitlines()[0] == ".subckt bias_nbs IBIAS NBS VDD VSS loop_driven loop_input"
    assert "XMN1 NBS loop_input VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2" in text


EXTRACTED = """* the same cell as extracted
.subckt bias IBIAS NBS VDD VSS
XM0 NBS NBS VSS VSS sky130_fd_pr__nfet_01v8 l=2 nf=1 w=6
XM1 VDD gate_p drain VDD sky130_fd_pr__pfet_01v8_lvt l=4 nf=4 w=80
.ends bias
"""


def test_opened_copy_finds_an_extracted_device_by_its_nets():
    text = loops.opened_copy(EXTRACTED, "cgm", "XMP1", 1, schematic=CELL)
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_cgm IBIAS NBS VDD VSS gate_p loop_input"
    assert lines[2].split()[:4] == ["XM1", "VDD", "loop_input", "drain"]


def test_opened_copy_needs_one_matching_device():
    doubled = EXTRACTED.replace(".ends", "XM2 VDD gate_p drain VDD sky130_fd_pr__pfet_01v8_lvt l=4\n.ends")
    with pytest.raises(MeasureError):
        loops.opened_copy(doubled, "cgm", "XMP1", 1, schematic=CELL)


def test_opened_copy_needs_the_device():
    with pytest.raises(MeasureError):
        loops.opened_copy(CELL, "leg", "XMV4", 0)


def test_deck_takes_the_bias_cell_from_the_run():
    template = "title\n.include ../netlist/bias.spice\n.include ../netlist/rectifier.spice\n.include loops_opened.spice\n"
    text = loops.deck(template, "/run/header.spice", "/run/cells.spice").splitlines()
    assert text[:3] == ["title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("bias.spice" in line for line in text)
    assert text[3].endswith("netlist/rectifier.spice") and text[3].split()[1].startswith("/")
    assert text[4] == ".include loops_opened.spice"


def test_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency v(a) v(a) i(vp) i(vp)\n 1 0.5 -0.5 1e-6 0\n 10 0.25 -0.75 2e-6 1e-6\n")
    frequency, columns = loops.load_complex(str(path))
    assert list(frequency) == [1, 10]
    assert columns["v(a)"][1] == pytest.approx(0.25 - 0.75j)
    assert columns["i(vp)"][0] == pytest.approx(1e-6)


def test_unilateral_loop_gain():
    gain, z_input, z_output = -40.0, 1e5, 2e4
    measured = loops.loop_gain(*unilateral_runs(gain, z_input, z_output))
    assert measured == pytest.approx(-gain * z_input / (z_input + z_output))


def test_positive_feedback_reads_negative():
    measured = loops.loop_gain(*unilateral_runs(0.4, 1e6, 1e3))
    assert measured == pytest.approx(-0.4 * 1e6 / (1e6 + 1e3))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(0, 9, 901)
    gain = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 2e7))
    margin, crossing = loops.phase_margin(frequency, gain)
    exact_crossing = frequency[np.argmin(abs(abs(gain) - 1))]
    assert crossing == pytest.approx(exact_crossing, rel=0.03)
    assert margin == pytest.approx(180 - 90 - np.degrees(np.arctan(crossing / 2e7)), abs=0.5)


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasureError):
        loops.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def test_ibias_and_load_figures():
    op = {"inbr_ua": 4.0, "inbr_8_ua": 4.02, "inbr_12_ua": 3.99, "vmid_v": 1.05,
          "vmid_sink_v": 1.04, "vmid_source_v": 1.062}
    figures = loops.derived(op)
    assert figures["inbr_ibias_pct"] == pytest.approx(0.5)
    assert figures["vmid_load_mv"] == pytest.approx(12.0)
