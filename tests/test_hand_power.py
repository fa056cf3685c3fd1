import math
import os
import shutil

import numpy
import pytest

from ulsca import bench, hand_power
from conftest import root

cases = root / "tests/cases"
vdd = 1.2
period = 1e-9
etspc = hand_power.flops["ulsca_etspc_dff"]
tspc = hand_power.flops["ulsca_tspc_dff"]
netlists = {"ulsca_etspc_dff": cases / "etspc_small.spice", "ulsca_tspc_dff": cases / "tspc_small.spice"}
currents = {"s1_low": 30e-6, "s2_high": 50e-6, "qn_high": 40e-6}
levels = {"s1_low": 0.1, "s2_high": 1.12, "qn_high": 1.11}
# the hand calculation of each small netlist at 1.2 V, worked out from the device constants, with the currents above
# for the ratioed states: uW
hand_totals = {"ulsca_etspc_dff": 28.37166, "ulsca_tspc_dff": 14.34091}

stand_in = """#!/bin/sh
cat "$FAKE_OP"
exit "${FAKE_EXIT:-0}"
"""


def op_text(found=currents, held=levels):
    lines = ["Circuit: * ulsca_etspc_dff ratioed states, DC operating point", "No. of Data Rows : 1"]
    for state in etspc.states:
        node = hand_power.state_pins(state)[state.node]
        lines += [f"i(v_{state.tag}) = {-found[state.tag]:.9e}", f"v({node}) = {held[state.tag]:.9e}"]
    return "\n".join(lines) + "\n"


def toggle_record(path, ratio=2, stop=26e-9):
    """A sine clock from its trough and a QN that rises 0.3 periods after every ratio-th CLK rise."""
    time = numpy.arange(0, stop + period / 200, period / 100)
    clock = vdd / 2 - vdd / 2 * numpy.cos(2 * math.pi * time / period)
    ramp = 0.05 * period
    points = [(0.0, 0.0)]
    for rise in numpy.arange(0.55 * period, stop, ratio * period):
        points += [(rise - ramp, 0.0), (rise + ramp, vdd), (rise + period - ramp, vdd), (rise + period + ramp, 0.0)]
    output = numpy.interp(time, *zip(*points))
    table = numpy.column_stack([time, clock, output, numpy.full_like(time, -2e-5)])
    numpy.savetxt(path, table, fmt="%.10e", header="time v(clk) v(qn) i(vdut)", comments="")


def command_log(folder, power_uw):
    (folder / "command.log").write_text(
        "power at 1000.00 MHz: pass: periods 2 to 2 over 12 output periods, lock 1.048 ns\n"
        f"power_uw = {power_uw:.6g}\n"
    )


def run_folder(tmp_path, cell, power_uw=20.0):
    folder = tmp_path / "tt"
    folder.mkdir()
    (folder / "header.spice").write_text("* tt\n.temp 25\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text(netlists[cell].read_text())
    command_log(folder, power_uw)
    toggle_record(folder / "power.txt")
    return folder


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(stand_in)
    (folder / "ngspice").chmod(0o755)
    printed = tmp_path / "op.txt"
    printed.write_text(op_text())
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_OP", str(printed))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return printed


def run(tmp_path, cell, folder):
    out = tmp_path / "out/hand_power.txt"
    return hand_power.main(["--cell", cell, "--run", str(folder), "--out", str(out)]), out


def square_law_share(threshold):
    a, b = (vdd / 2 - threshold) / (vdd - threshold), vdd / 2 / (vdd - threshold)
    edge = math.acos(-a / b)
    return (2 * a * a * edge + 4 * a * b * math.sin(edge) + b * b * (edge + math.sin(edge) * math.cos(edge))) / (2 * math.pi)


# node bookkeeping

def device(model, **values):
    return hand_power.Device("X9", "y", "a", "vss", model, {"w": 1e-6, "l": 0.13e-6, "ad": 1e-12, "pd": 4e-6, "as": 0.0, "ps": 0.0} | values)


def femto(values):
    # pytest.approx keeps an absolute tolerance of 1e-12 beside rel, which passes any two capacitances in farads
    return [value * 1e15 for value in values]


@pytest.mark.parametrize("model, expected", [("sg13_lv_nmos", 2.55224), ("sg13_lv_pmos", 2.39395)])
def test_gate_capacitance_of_each_kind(model, expected):
    # Cox W L plus both overlaps at W 1 um, L 0.13 um: 14.094 x 0.13 + 2 x 0.36 fF NMOS, 13.030 x 0.13 + 2 x 0.35 fF PMOS
    assert femto([hand_power.gate_capacitance(device(model))]) == pytest.approx([expected], rel=1e-5)


@pytest.mark.parametrize("model, whole, bottom, edge, gate_edge", [
    ("sg13_lv_nmos", 0.932275, 0.818372, 0.0219210, 0.0262187),
    ("sg13_lv_pmos", 0.853283, 0.712461, 0.0296629, 0.0221707),
])
def test_junction_capacitance_of_each_kind(model, whole, bottom, edge, gate_edge):
    # a drain of AD 1 um2, PD 4 um and W 1 um over a reverse swing of 1.2 V, and what one more um2 of AD, one more um
    # of PD and one more um of W add, in fF
    found = hand_power.junction_capacitance(device(model), "d", 1.2)
    more = [hand_power.junction_capacitance(device(model, **{key: value}), "d", 1.2) - found
            for key, value in (("ad", 2e-12), ("pd", 5e-6), ("w", 2e-6))]
    assert femto([found, *more]) == pytest.approx([whole, bottom, edge, gate_edge], rel=1e-5)


def test_junction_capacitance_falls_with_the_swing():
    assert femto([hand_power.junction_capacitance(device("sg13_lv_nmos"), "d", 0.7)]) == pytest.approx([0.987339], rel=1e-5)


def test_etspc_nodes_of_the_toggle_pattern():
    devices, capacitors = hand_power.read_netlist(netlists["ulsca_etspc_dff"])
    table = hand_power.node_table(devices, capacitors, vdd, etspc)
    assert set(table) == {"qn", "s1", "s2"}
    assert all(activity == 0.5 and swing == vdd for *_, activity, swing in table.values())
    # QN carries its coupling to S2 and the D net of both copies, the DUT's and the load's: X2's gate twice, X5's
    # drain and X6's source
    assert femto(table["qn"][:3]) == pytest.approx([2.0, 0.765671, 0.579515], rel=1e-5)
    assert femto(table["s1"][:3]) == pytest.approx([2.0, 0.742236, 0.215251], rel=1e-5)
    assert femto(table["s2"][:3]) == pytest.approx([2.0, 2.872745, 0.579515], rel=1e-5)


def test_tspc_stack_nodes_swing_one_threshold_short():
    devices, capacitors = hand_power.read_netlist(netlists["ulsca_tspc_dff"])
    table = hand_power.node_table(devices, capacitors, vdd, tspc)
    assert {node: entry[4] for node, entry in table.items()} == pytest.approx(
        {"qn": 1.2, "s1": 1.2, "s2": 1.2, "p1": 0.73, "n2": 0.70, "n3": 0.70})
    assert {node: femto(entry[:3]) for node, entry in table.items()} == {
        "qn": pytest.approx([0.5, 8.361038, 0.939140], rel=1e-5),
        "s1": pytest.approx([1.0, 1.786565, 0.939140], rel=1e-5),
        "s2": pytest.approx([0.5, 4.180519, 0.939140], rel=1e-5),
        "p1": pytest.approx([0.0, 0.0, 0.774583], rel=1e-5),
        "n2": pytest.approx([0.0, 0.0, 0.258160], rel=1e-5),
        "n3": pytest.approx([0.0, 0.0, 0.258160], rel=1e-5),
    }


def test_missing_node_is_refused():
    devices, capacitors = hand_power.read_netlist(netlists["ulsca_etspc_dff"])
    with pytest.raises(bench.BenchError, match="the netlist has no node p1, n2, n3"):
        hand_power.node_table(devices, capacitors, vdd, tspc)


# static current bookkeeping

def test_clock_device_of_each_ratioed_state():
    devices, _ = hand_power.read_netlist(netlists["ulsca_etspc_dff"])
    found = {state.tag: hand_power.clock_device(devices, state) for state in etspc.states}
    assert {tag: (device.name, device.model) for tag, device in found.items()} == {
        "s1_low": ("X1", "sg13_lv_pmos"), "s2_high": ("X3", "sg13_lv_pmos"), "qn_high": ("X6", "sg13_lv_nmos")}


def test_share_is_the_mean_squared_overdrive_along_the_sine():
    devices, _ = hand_power.read_netlist(netlists["ulsca_etspc_dff"])
    named = {device.name: device for device in devices}
    assert hand_power.conduction_share(named["X1"], vdd) == pytest.approx(square_law_share(0.47), rel=1e-4)
    assert hand_power.conduction_share(named["X6"], vdd) == pytest.approx(square_law_share(0.50), rel=1e-4)
    assert square_law_share(0.50) == pytest.approx(0.272192, rel=1e-5)
    assert square_law_share(0.47) == pytest.approx(0.278656, rel=1e-5)


def test_static_power_counts_each_state_in_one_of_two_periods():
    devices, _ = hand_power.read_netlist(netlists["ulsca_etspc_dff"])
    values = {tag: (levels[tag], currents[tag]) for tag in currents}
    table = hand_power.static_table(etspc, devices, values, vdd)
    pmos, nmos = square_law_share(0.47), square_law_share(0.50)
    expected = {"s1_low": 0.5 * pmos * 30e-6 * vdd, "s2_high": 0.5 * pmos * 50e-6 * vdd, "qn_high": 0.5 * nmos * 40e-6 * vdd}
    assert {tag: row[-1] for tag, row in table.items()} == pytest.approx(expected, rel=1e-4)


def test_two_clock_devices_on_a_state_node_are_refused():
    devices, _ = hand_power.read_netlist(netlists["ulsca_etspc_dff"])
    extra = hand_power.Device("X9", "s1", "clk", "vss", "sg13_lv_nmos", dict(devices[0].values))
    with pytest.raises(bench.BenchError, match="2 devices with their gate on CLK switch S1"):
        hand_power.clock_device(devices + [extra], etspc.states[0])


# DC run of the ratioed states

def test_state_deck_holds_each_state(tmp_path):
    deck = hand_power.state_deck(etspc, tmp_path / "header.spice", netlists["ulsca_etspc_dff"])
    lines = deck.splitlines()
    assert lines[:2] == ["* ulsca_etspc_dff ratioed states, DC operating point", f'.include "{tmp_path / "header.spice"}"']
    assert ".subckt ulsca_etspc_dff_probe d clk qn vdd vss s1 s2" in lines
    assert "x_s1_low high 0 high vdd_s1_low 0 s1_s1_low s2_s1_low ulsca_etspc_dff_probe" in lines
    assert "x_s2_high 0 0 0 vdd_s2_high 0 s1_s2_high s2_s2_high ulsca_etspc_dff_probe" in lines
    assert "x_qn_high qn_qn_high high qn_qn_high vdd_qn_high 0 s1_qn_high 0 ulsca_etspc_dff_probe" in lines
    assert "print i(v_s1_low) v(s1_s1_low) i(v_s2_high) v(s2_s2_high) i(v_qn_high) v(qn_qn_high)" in lines
    assert "set num_threads=1" in lines and "op" in lines
    assert sum(line.startswith("X") for line in lines) == 6


def test_state_deck_refuses_other_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlists["ulsca_etspc_dff"].read_text().replace("D CLK QN VDD VSS", "CLK D QN VDD VSS"))
    with pytest.raises(bench.BenchError, match="not D CLK QN VDD VSS"):
        hand_power.state_deck(etspc, tmp_path / "header.spice", netlist)


def test_state_deck_refuses_another_cell(tmp_path):
    with pytest.raises(bench.BenchError, match="no subcircuit ulsca_etspc_dff"):
        hand_power.state_deck(etspc, tmp_path / "header.spice", netlists["ulsca_tspc_dff"])


def test_state_values_are_read():
    values = hand_power.state_values(etspc, op_text(), vdd, "op")
    assert {tag: level for tag, (level, _) in values.items()} == pytest.approx(levels)
    assert {tag: current for tag, (_, current) in values.items()} == pytest.approx(currents)


@pytest.mark.parametrize("text, says", [
    (op_text().replace("i(v_s2_high)", "i(v_s2)"), "0 lines 'i\\(v_s2_high\\) = number'"),
    (op_text() + op_text(), "2 lines 'v\\(s1_s1_low\\) = number'"),
    (op_text().replace("= 1.110000000e+00", "= garbled"), "v\\(qn_qn_high\\) is not a number"),
    (op_text().replace("= 1.110000000e+00", "= nan"), "v\\(qn_qn_high\\) is nan"),
    (op_text(held=levels | {"s1_low": 0.9}), "S1 low \\(CLK 0, D 1\\) not held"),
    (op_text(found=currents | {"qn_high": -1e-9}), "QN high \\(CLK 1, S2 low\\) not held"),
])
def test_bad_operating_point_is_refused(text, says):
    with pytest.raises(bench.BenchError, match=says):
        hand_power.state_values(etspc, text, vdd, "op")


# agreement with the bench

@pytest.mark.parametrize("cell", sorted(netlists))
@pytest.mark.parametrize("ratio, code", [(1.5 * 1.01, 1), (1.5 * 0.99, 0), (0.67 * 1.01, 0), (0.67 * 0.99, 1)])
def test_agreement_limits(tmp_path, ngspice, cell, ratio, code):
    folder = run_folder(tmp_path, cell)
    command_log(folder, hand_totals[cell] / ratio)
    found, out = run(tmp_path, cell, folder)
    assert found == code
    text = out.read_text()
    assert f"{'inside' if code == 0 else 'outside'} 0.67 to 1.5," in text
    assert "The methods agree." in text


def test_etspc_report_adds_the_ratioed_states(tmp_path, ngspice):
    folder = run_folder(tmp_path, "ulsca_etspc_dff")
    command_log(folder, hand_totals["ulsca_etspc_dff"])
    found, out = run(tmp_path, "ulsca_etspc_dff", folder)
    assert found == 0
    text = out.read_text()
    assert "| S1 low (CLK 0, D 1) | 0.1000 | 30.0 | X1 (PMOS W 0.3 um L 0.3 um) | 0.279 | 0.5 |" in text
    assert "| QN high (CLK 1, S2 low) | 1.1100 | 40.0 | X6 (NMOS W 0.15 um L 0.3 um) | 0.272 | 0.5 |" in text
    assert "overdrive relative to its square at the rail (|Vt| 0.47 V PMOS, 0.50 V NMOS)." in text
    assert "Hand over bench: 1.00, inside" in text
    assert (tmp_path / "out/hand_power_states/states.sp").is_file()


def test_tspc_report_has_no_static_part(tmp_path, ngspice):
    folder = run_folder(tmp_path, "ulsca_tspc_dff")
    command_log(folder, hand_totals["ulsca_tspc_dff"])
    found, out = run(tmp_path, "ulsca_tspc_dff", folder)
    assert found == 0
    text = out.read_text()
    assert "ratioed" not in text
    assert "Hand over bench: 1.00, inside" in text
    assert ("Cox is 3.9 eps0 over the electrical oxide thickness, 14.09 fF/um2 NMOS (TGOXNW 2.45 nm) and 13.03 fF/um2 "
            "PMOS (TGOXPW 2.65 nm),\nand the overlap on each side is 0.36 fF/um NMOS (CMILLERN) and 0.35 fF/um PMOS (CMILLERP),\n"
            "both of the SG13G2 process specification.") in text
    assert not (tmp_path / "out/hand_power_states").exists()


def test_output_that_divides_by_3_disagrees(tmp_path, ngspice):
    folder = run_folder(tmp_path, "ulsca_etspc_dff")
    command_log(folder, hand_totals["ulsca_etspc_dff"])
    toggle_record(folder / "power.txt", ratio=3)
    found, out = run(tmp_path, "ulsca_etspc_dff", folder)
    assert found == 1
    assert "The methods disagree." in out.read_text()


# inputs that keep the check from running

def spoil_line(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def garble_waveform(folder):
    lines = (folder / "power.txt").read_text().splitlines()
    lines[40] = lines[40][:30] + " abc"
    (folder / "power.txt").write_text("\n".join(lines) + "\n")


spoils = {
    "no run folder": (lambda folder, printed: shutil.rmtree(folder), "tt: no bench run"),
    "no netlist": (lambda folder, printed: (folder / "cells.spice").unlink(), "cells.spice: no netlist"),
    "netlist with an unread line": (lambda folder, printed: spoil_line(folder / "cells.spice", "Cw0 ", "R0 "), "cells.spice:9: unread line"),
    "netlist with a device of no known kind": (lambda folder, printed: spoil_line(folder / "cells.spice", "sg13_lv_nmos", "sg13_hv_nmos"), "cells.spice:4: unread line"),
    "netlist with a garbled width": (lambda folder, printed: spoil_line(folder / "cells.spice", "w=0.3u", "w=0.3.u"), "'0.3.u' is no number"),
    "netlist without widths": (lambda folder, printed: spoil_line(folder / "cells.spice", " w=0.3u", ""), "a device without W"),
    "no waveform": (lambda folder, printed: (folder / "power.txt").unlink(), "no waveform file"),
    "garbled waveform": (lambda folder, printed: garble_waveform(folder), "power.txt:41: garbled line"),
    "short waveform": (lambda folder, printed: toggle_record(folder / "power.txt", stop=3e-9), "too short for its spectrum"),
    "no bench log": (lambda folder, printed: (folder / "command.log").unlink(), "command.log: no bench run"),
    "garbled power": (lambda folder, printed: spoil_line(folder / "command.log", "power_uw = ", "power_uw = n/a"), "power_uw is not a number"),
    "no power run at 1 GHz": (lambda folder, printed: spoil_line(folder / "command.log", "1000.00 MHz", "2000.00 MHz"), "no single passing power run"),
    "another corner": (lambda folder, printed: spoil_line(folder / "header.spice", "* tt", "* ss"), "not the plain tt corner"),
    "another temperature": (lambda folder, printed: spoil_line(folder / "header.spice", ".temp 25", ".temp 125"), "not the plain tt corner at 25 C"),
    "no vdd": (lambda folder, printed: spoil_line(folder / "header.spice", ".param vdd=1.2", ""), "0 lines '.param vdd=number'"),
    "garbled operating point": (lambda folder, printed: spoil_line(printed, "i(v_s2_high) = ", "i(v_s2_high) = ?"), "i(v_s2_high) is not a number"),
    "ngspice error": (lambda folder, printed: printed.write_text("Error: unknown subckt: x_s1_low\n" + op_text()), "ngspice failed"),
}


@pytest.mark.parametrize("spoil", sorted(spoils))
def test_spoiled_input_fails(tmp_path, ngspice, capsys, spoil):
    folder = run_folder(tmp_path, "ulsca_etspc_dff")
    command_log(folder, hand_totals["ulsca_etspc_dff"])
    change, says = spoils[spoil]
    change(folder, ngspice)
    found, out = run(tmp_path, "ulsca_etspc_dff", folder)
    assert found == 1
    error = capsys.readouterr().err
    assert error.startswith("hand power failed:") and says in error
    assert not out.exists()


def test_failing_ngspice_fails(tmp_path, ngspice, monkeypatch, capsys):
    folder = run_folder(tmp_path, "ulsca_etspc_dff")
    monkeypatch.setenv("FAKE_EXIT", "1")
    found, _ = run(tmp_path, "ulsca_etspc_dff", folder)
    assert found == 1
    assert "exit code 1" in capsys.readouterr().err
