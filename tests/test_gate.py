import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))

import gate  # noqa: E402

FREQUENCY = np.logspace(5, 8, 31)


def write_wrdata(path, frequency, voltage, current, swap=False):
    columns = [voltage.real, voltage.imag, current.real, current.imag]
    if swap:
        columns = [voltage.imag, voltage.real, current.imag, current.real]
    lines = [" frequency           v(gate1)            v(gate1)            i(vsense1)          i(vsense1)"]
    for row in zip(frequency, *columns):
        lines.append(" ".join(f"{value: .12e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def series_rc(resistance, capacitance, frequency=FREQUENCY):
    return resistance + 1 / (2j * np.pi * frequency * capacitance)


def known_gate_file(path, swap=False):
    # a drive other than 1 V checks that the reader divides voltage by current
    voltage = np.full(FREQUENCY.shape, 0.5 * np.exp(0.5j))
    write_wrdata(path, FREQUENCY, voltage, voltage / series_rc(3.3, 4.7e-12), swap)
    return path


# known answer

def test_known_rc_is_recovered(tmp_path):
    fit = gate.fit_series_rc(*gate.read_gate_ac(known_gate_file(tmp_path / "known.dat")))
    assert fit.resistance == pytest.approx(3.3, rel=1e-3)
    assert fit.capacitance == pytest.approx(4.7e-12, rel=1e-3)


def test_gate_pole():
    assert gate.gate_pole(10e3, 5.0, 3e-12) == pytest.approx(1 / (2 * math.pi * 10005 * 3e-12), rel=1e-12)
    assert gate.gate_pole(10e3, 5.0, 3e-12) == pytest.approx(5.3026e6, rel=1e-4)


# worst case picked in both orders

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_capacitance_either_order(order):
    cases = [gate.GatePoint(0.0, 80e-6, 0.55, gate.GateFit(11.4, 2.2e-12, 0.0)),
             gate.GatePoint(5e-3, 5.08e-3, 0.87, gate.GateFit(3.9, 3.5e-12, 0.0))]
    picked = gate.largest_capacitance([cases[index] for index in order])
    assert picked.fit.capacitance == 3.5e-12
    assert picked.load == 5e-3


# contacts at one end against both ends

def test_both_end_contacts_quarter_the_analytic_resistance():
    single = gate.gate_resistance(40.0, 10e-6, 0.45e-6, 200, contacts=1)
    double = gate.gate_resistance(40.0, 10e-6, 0.45e-6, 200, contacts=2)
    assert single == pytest.approx(40.0 * 10 / (3 * 0.45 * 200), rel=1e-12)
    assert single / double == pytest.approx(4.0, rel=1e-12)


def test_both_end_contacts_quarter_the_ladder_resistance():
    r_line, c_line = 40.0 * 10 / 0.45, 17e-15
    frequency = np.logspace(6, 9, 31)
    single = gate.fit_series_rc(frequency, gate.ladder_impedance(r_line, c_line, frequency, contacts=1))
    double = gate.fit_series_rc(frequency, gate.ladder_impedance(r_line, c_line, frequency, contacts=2))

    # five sections with their capacitance at the centre give 0.34 and 0.09 of the line's resistance,
    # against 1/3 and 1/12 for the continuous line, so the ratio is 3.78 and not 4; the band from 3.6
    # to 4.0 holds it and still fails on a lost or doubled factor
    assert single.resistance == pytest.approx(0.34 * r_line, rel=1e-3)
    assert double.resistance == pytest.approx(0.09 * r_line, rel=1e-3)
    assert 3.6 < single.resistance / double.resistance < 4.0
    assert single.capacitance == pytest.approx(c_line, rel=1e-3)
    assert double.capacitance == pytest.approx(c_line, rel=1e-3)


def test_ladder_meets_the_lumped_gate_below_its_corner():
    r_line, c_line = 888.9, 17e-15
    parting = gate.ladder_parting(r_line, c_line)
    assert 5e9 < parting < 50e9
    ladder = gate.ladder_impedance(r_line, c_line, [parting / 100])
    lumped = gate.lumped_impedance(r_line / 12, c_line, [parting / 100])
    assert abs(ladder[0] / lumped[0] - 1) < 1e-3


# cell and kit

def test_pass_cell_geometry_from_netlist():
    cell = gate.parse_pass_cell((CASES / "pass_cell.sp").read_text())
    assert cell.finger_width == pytest.approx(10e-6, rel=1e-9)
    assert cell.length == pytest.approx(0.5e-6, rel=1e-9)
    assert (cell.fingers_per_instance, cell.instances, cell.rfmode, cell.fingers) == (12, 3, 1, 36)


def test_pass_cell_with_mixed_fingers_is_refused():
    text = (CASES / "pass_cell.sp").read_text().replace("ng=12 rfmode=1  ;", "ng=10 rfmode=1  ;")
    with pytest.raises(ValueError, match="differ in w, l, ng"):
        gate.parse_pass_cell(text)


def test_kit_gate_resistance():
    sheet, offset = gate.kit_gate_parameters(os.environ["PDK_ROOT"], rfmode=1)
    assert (sheet, offset) == (40.0, 15.0)
    # ngspice's show command gives rg = 18.9411 ohm for one instance of w=200u l=0.45u ng=20 rfmode=1
    cell = gate.PassCell(10e-6, 0.45e-6, 20, 1, 1)
    assert gate.kit_gate_resistance(cell, sheet, offset) == pytest.approx(18.9411, rel=2e-3)


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(gate.GateDataError, match="missing"):
        gate.read_gate_ac(tmp_path / "absent.dat")


def test_garbled_line_fails(tmp_path):
    path = known_gate_file(tmp_path / "garbled.dat")
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gate.GateDataError, match="line 8 holds a value that is not a number"):
        gate.read_gate_ac(path)


def test_truncated_file_fails(tmp_path):
    path = known_gate_file(tmp_path / "truncated.dat")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:45]]))
    with pytest.raises(gate.GateDataError, match="line 32 has 3 columns, expected 5"):
        gate.read_gate_ac(path)


def test_file_without_header_fails(tmp_path):
    path = known_gate_file(tmp_path / "headless.dat")
    path.write_text("\n".join(path.read_text().splitlines()[1:]))
    with pytest.raises(gate.GateDataError, match="no wrdata header"):
        gate.read_gate_ac(path)


def test_swapped_real_and_imaginary_columns_fail(tmp_path):
    path = known_gate_file(tmp_path / "swapped.dat", swap=True)
    with pytest.raises(gate.GateDataError, match="wrong phase for a series RC"):
        gate.fit_series_rc(*gate.read_gate_ac(path))


def test_current_columns_swapped_alone_fail():
    # swapping only the current's columns turns Z_in into 1/(w C) - j R, whose phase still looks capacitive
    z = series_rc(3.3, 4.7e-12)
    swapped = 1 / (1j * np.conj(1 / z))
    with pytest.raises(gate.GateDataError, match="no series RC"):
        gate.fit_series_rc(FREQUENCY, swapped)


def test_negative_resistance_fails():
    with pytest.raises(gate.GateDataError, match="wrong phase"):
        gate.fit_series_rc(FREQUENCY, series_rc(-3.3, 4.7e-12))


# ngspice

def test_simulated_known_gate(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.65\n")
    points = gate.measure(tmp_path, header, CASES / "rc_cell.sp", loads=(0.0, 5e-3))
    assert [point.current for point in points] == pytest.approx([gate.STANDING_CURRENT, 5e-3 + gate.STANDING_CURRENT])
    for point in points:
        assert point.fit.resistance == pytest.approx(3.3, rel=1e-3)
        assert point.fit.capacitance == pytest.approx(4.7e-12, rel=1e-3)
        assert point.source_gate_voltage == pytest.approx(point.current / 10e-3, rel=2e-3)


def test_failed_simulation_exits_nonzero(tmp_path):
    status = gate.main(["--standalone", "--netlist", str(CASES / "broken_cell.sp"), "--run-dir", str(tmp_path)])
    assert status == 1
    assert "unknown subckt" in (tmp_path / "gate.log").read_text()


def test_ignored_netlist_line_fails(tmp_path):
    # ngspice drops a resistor without a value, warns, and still exits with status 0
    deck = tmp_path / "ignored.sp"
    deck.write_text("ignored line\nvin a 0 1\nrload a 0 1k\nrbad a 0\n.control\nop\n.endc\n.end\n")
    with pytest.raises(gate.SimulationError, match="ignored"):
        gate.run_ngspice(deck, os.environ["PDK_ROOT"])


# loads of the loop bench

def loop_log(path, loads_ma):
    lines = []
    for index, load in enumerate(loads_ma):
        lines += [f"iload_ma = {load:.10e}", f"r_drive_ohm = {3000.0 / (1 + index):.10e}",
                  f"ugf = {1.0 + 0.5 * index:.10e}", f"phase_margin = {60.0:.10e}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def printed_loads():
    # as the loop bench's sink reads them at the slow corner
    return [1e-12, 0.1062, 0.2598, 0.5126, 1.0138, 1.5122, 2.0091, 3.0001, 5.0248]


def test_loop_figures_at_every_load(tmp_path):
    figures = gate.read_loop_figures(loop_log(tmp_path / "loop.log", printed_loads()))
    assert len(figures) == len(gate.LOADS) == 9
    assert figures[0] == pytest.approx((1e6, 3000.0))
    assert figures[-1] == pytest.approx((5e6, 3000.0 / 9))


def test_loop_log_with_the_old_four_loads_fails(tmp_path):
    path = loop_log(tmp_path / "loop.log", [0.0, 0.1062, 0.5126, 5.0248])
    with pytest.raises(gate.SimulationError, match="4 values of iload_ma, expected 9"):
        gate.read_loop_figures(path)


def test_loop_log_with_loads_out_of_order_fails(tmp_path):
    loads = printed_loads()
    loads[5], loads[6] = loads[6], loads[5]
    with pytest.raises(gate.SimulationError, match="ran at 2.009 mA where 1.5 mA was expected"):
        gate.read_loop_figures(loop_log(tmp_path / "loop.log", loads))


def test_loop_bench_sets_the_gate_loads():
    deck = (ROOT / "benches/loop.sp").read_text().splitlines()
    composed = [line.split()[3:] for line in deck if line.startswith("compose loads values")]
    assert len(composed) == 1
    set_loads = [gate.spice_number(word) for word in composed[0]]
    assert len(set_loads) == len(gate.LOADS)
    for set_load, load in zip(set_loads, gate.LOADS):
        assert set_load >= load
        assert set_load - load <= gate.LOAD_TOLERANCE * load + gate.LOAD_OFFSET
