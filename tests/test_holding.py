import importlib.util
import math

import numpy
import pytest

from ulsca import bench, characterise
from conftest import root

spec = importlib.util.spec_from_file_location("holding", root / "benches/holding.py")
holding = importlib.util.module_from_spec(spec)
spec.loader.exec_module(holding)

vdd = 1.2
corners = {corner.name: corner for corner in characterise.corners(characterise.read_config(root / "tests/cases/corners_good.toml"))}


def test_conditions_are_tt_cold_and_hot_and_ss_hot():
    found = holding.conditions(corners)
    assert [label for label, _ in found] == ["tt 25 C", "tt 125 C", "ss 125 C"]
    assert [corner.temp for _, corner in found] == [25.0, 125.0, 125.0]
    assert [corner.vdd for _, corner in found] == [1.2, 1.2, 1.08]


def test_measure_takes_the_mean_supply_current_of_the_span_and_of_its_last_nanosecond():
    case = holding.Case("ulsca_tspc_dff", "tt 25 C", corners["tt"], "a", 0, {}, [], 2e-9)
    time = numpy.array([0.0, 2e-9, 3e-9, 11e-9, 12e-9])
    # the supply delivers 4 nA falling to 1 nA over the span, so ngspice reads the current negative
    supply = -numpy.array([0.0, 4e-9, 4e-9, 1e-9, 1e-9])
    waves = bench.Waveforms(time, {"i(vvdd)": supply, "v(qn)": numpy.zeros(5)})
    found = holding.measure(case, waves, [])
    # 2.5 nA for 8 ns and 1 nA for 1 ns
    assert found["amps"] == pytest.approx(21e-18 / 9e-9, rel=1e-6, abs=0)
    assert found["late"] == pytest.approx(1e-9, rel=1e-6, abs=0)


def test_measure_outside_the_run_is_refused():
    case = holding.Case("ulsca_tspc_dff", "tt 25 C", corners["tt"], "a", 0, {}, [], 2e-9)
    waves = bench.Waveforms(numpy.array([0.0, 5e-9]), {"i(vvdd)": numpy.zeros(2), "v(qn)": numpy.zeros(2)})
    with pytest.raises(bench.BenchError, match="outside the run"):
        holding.measure(case, waves, [])


def test_decay_of_a_high_node_is_where_it_leaves_the_band():
    time = numpy.array([0.0, 1e-9, 100e-9, 200e-9])
    volts = numpy.array([1.2, 1.2, 1.1, 1.0])
    # 1.08 V lies 0.2 of the way from 1.1 V at 100 ns to 1.0 V at 200 ns
    assert holding.decay(time, volts, 1e-9, vdd) == pytest.approx(120e-9 - 1e-9, rel=1e-6, abs=0)


def test_decay_of_a_low_node_and_of_one_pushed_past_its_rail():
    time = numpy.array([0.0, 1e-9, 50e-9, 150e-9])
    assert holding.decay(time, numpy.array([0.0, -0.1, 0.0, 0.24]), 1e-9, vdd) == pytest.approx(100e-9 - 1e-9, rel=1e-6, abs=0)
    assert holding.decay(time, numpy.array([1.3, 1.32, 1.2, 1.0]), 1e-9, vdd) == pytest.approx(50e-9 + 0.6 * 100e-9 - 1e-9, rel=1e-6, abs=0)


def test_node_just_inside_the_band_is_kept_and_one_just_past_it_is_not():
    time = numpy.array([0.0, 1e-9, 1e-6])
    assert holding.decay(time, numpy.array([1.2, 1.2, 1.081]), 1e-9, vdd) == math.inf
    assert holding.decay(time, numpy.array([1.2, 1.2, 1.079]), 1e-9, vdd) < 1e-6


def test_node_between_the_bands_has_no_decay_time():
    time = numpy.array([0.0, 1e-9, 1e-6])
    assert holding.decay(time, numpy.array([0.6, 0.6, 0.6]), 1e-9, vdd) is None


def test_units():
    assert holding.quantity(3.5e-12) == "3.5 pA" and holding.quantity(4.44e-9) == "4.44 nA" and holding.quantity(50.1e-6) == "50.1 uA"
    assert holding.duration(36.6e-9) == "36.6 ns" and holding.duration(1.23e-6) == "1.23 us"
    assert holding.duration(math.inf) == "beyond 20 us"


def fake(label, clock, state, amps, decay):
    case = holding.Case("ulsca_tspc_dff", label, corners["tt"], state, clock, {}, [], 2e-9)
    return case, {"amps": amps, "late": amps / 2, "decay": decay}


@pytest.mark.parametrize("order", [1, -1])
def test_tables_take_the_mean_and_greatest_current_and_the_least_time_in_either_order(order):
    results = [fake("tt 25 C", 0, "a", 1e-9, {"s2": 2e-6, "n2": None}), fake("tt 25 C", 0, "b", 3e-9, {"s2": 1e-6, "n2": None}),
               fake("tt 25 C", 1, "c", 5e-9, {"s2": math.inf, "n2": None}), fake("tt 25 C", 1, "d", 7e-9, {"s2": 4e-6, "n2": None})]
    text = holding.tables("ulsca_tspc_dff", results[::order], ["tt 25 C"])
    assert "| tt 25 C | 2 nA (3 nA) | 1 nA | 6 nA (7 nA) | 3 nA |" in text
    assert "| S2 | 1 us (b) |" in text
    assert "N2" not in text


def test_node_held_in_no_state_says_so():
    results = [fake(label, clock, "a", 1e-9, {"s2": math.inf if label == "tt 25 C" else None})
               for label in ("tt 25 C", "ss 125 C") for clock in (0, 1)]
    text = holding.tables("ulsca_tspc_dff", results, ["tt 25 C", "ss 125 C"])
    assert "| S2 | beyond 20 us | not held at a rail |" in text


def test_condition_without_a_state_at_a_clock_level_is_refused():
    with pytest.raises(bench.BenchError, match="no state at tt 25 C with the clock stopped high"):
        holding.tables("ulsca_tspc_dff", [fake("tt 25 C", 0, "a", 1e-9, {})], ["tt 25 C"])


def test_unknown_cell_is_refused():
    with pytest.raises(bench.BenchError, match="no holding bench for nokit_dff"):
        holding.main(["nokit_dff"])


def replayed(case):
    """The input levels of a case after each edge, in time order, from its levels at power-up."""
    levels, found = dict(case.start), [dict(case.start)]
    for pin, _, _ in sorted(case.edges, key=lambda edge: edge[1]):
        levels[pin] = 1 - levels[pin]
        found.append(dict(levels))
    return found


@pytest.mark.parametrize("cell", ["ulsca_div23_conv", "ulsca_div23_merged"])
def test_prescaler_cases_stop_the_clock_low_and_high_in_each_mode_and_reachable_state(cell):
    kind = characterise.CELLS[cell]
    found = holding.cases(cell, "tt 25 C", corners["tt"])
    assert sorted(case.state for case in found) == sorted(f"{clock}CLK & {mode}MC & state {state[0]}{state[1]}" for clock in ("", "!")
                                                          for mode in ("", "!") for state in kind.reachable)
    for case in found:
        clock, mode = (int(not term.startswith("!")) for term in case.state.split(" & ")[:2])
        state = tuple(int(digit) for digit in case.state.split()[-1])
        # every state is reached by clock edges from power-up, as the characteriser reaches it for its leakage, and is
        # held from the last edge of that path
        path = characterise.reaching_path(kind, state, clock, mode)
        assert replayed(case) == path and case.clock == clock
        assert case.start == {"CLK": 0, "MC": 1} and case.set_at == pytest.approx((len(path) - 1) * characterise.HELD_SPACING, rel=1e-9, abs=0)
        assert max(at for _, at, _ in case.edges) == pytest.approx(case.set_at)


def test_flip_flop_cases_are_set_when_the_last_input_moves():
    found = {case.state: case for case in holding.cases("ulsca_tspc_dff", "tt 25 C", corners["tt"])}
    assert len(found) == 8
    # QN stores 0 with D high at the rising edge at 1 ns, D falls at 2 ns and CLK at 3 ns, QN rises to 1 at the rising
    # edge at 4 ns, D rises at 5 ns, and CLK falls at 6 ns
    assert found["D & !CLK & QN"].set_at == pytest.approx(6e-9, rel=1e-9, abs=0)
    assert [(pin, pytest.approx(at, rel=1e-9, abs=0), slew) for pin, at, slew in found["D & !CLK & QN"].edges] == [
        ("CLK", 1e-9, 50e-12), ("D", 2e-9, 50e-12), ("CLK", 3e-9, 50e-12), ("CLK", 4e-9, 50e-12), ("D", 5e-9, 50e-12), ("CLK", 6e-9, 50e-12)]
    assert found["D & !CLK & QN"].start == {"D": 1, "CLK": 0}
    assert found["!D & CLK & QN"].set_at == pytest.approx(4e-9, rel=1e-9, abs=0) and found["!D & CLK & QN"].clock == 1


def prescaler_netlist(tmp_path):
    path = tmp_path / "ulsca_div23_conv.spice"
    path.write_text(".subckt ulsca_div23_conv CLK MC OUT VDD VSS\nX1 OUT CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n.ends\n")
    return path


def deck_sources(text):
    return {words[0]: words for words in (line.split(maxsplit=3) for line in text.splitlines()) if words[0].startswith(("v", "c", "r"))}


@pytest.mark.parametrize("corner, volts", [("tt", 1.2), ("ss", 1.08)])
def test_deck_feeds_the_supplies_and_drives_the_inputs_of_the_case(tmp_path, corner, volts):
    case = next(case for case in holding.cases("ulsca_div23_conv", corner, corners[corner]) if case.state == "!CLK & MC & state 01")
    text, probes = holding.deck(case, prescaler_netlist(tmp_path), ["s1a"], {}, "data.txt")
    sources = deck_sources(text)
    assert sources["vvdd"] == ["vvdd", "vdd_source", "0", f"{volts:.9g}"] and sources["vvss"] == ["vvss", "vss_source", "0", "0"]
    assert sources["rvdd"] == ["rvdd", "vdd_source", "vdd", f"{characterise.HELD_SERIES:g}"]
    assert sources["rclk"] == ["rclk", "clk_source", "clk", f"{characterise.HELD_SERIES:g}"]
    assert sources["vmc"][:3] == ["vmc", "mc_source", "0"] and sources["cload"] == ["cload", "out", "0", "1e-15"]
    clock = [float(word) for word in sources["vclk"][3].removeprefix("pwl(").removesuffix(")").split()]
    points = list(zip(clock[::2], clock[1::2]))
    ramp = 50e-12 / 0.6
    assert points[0] == (0, 0) and points[1] == (pytest.approx(characterise.HELD_SPACING - ramp / 2, rel=1e-9, abs=0), 0)
    assert points[2] == (pytest.approx(characterise.HELD_SPACING + ramp / 2, rel=1e-9, abs=0), pytest.approx(volts)) and points[-1][1] == 0
    mode = [float(word) for word in sources["vmc"][3].removeprefix("pwl(").removesuffix(")").split()]
    assert mode[1] == pytest.approx(volts) and mode[-1] == pytest.approx(volts)
    # the state is reached by edges from the operating point at power-up, never set by .ic
    assert not [line for line in text.splitlines() if line.startswith(".ic")]
    assert f"tran 1e-11 {case.set_at + 20e-6:.9g} 0 2e-08" in text
    assert probes == ["v(xdut.s1a)", "v(out)", "i(vvdd)"]


@pytest.mark.parametrize("stdout, stderr, code", [("", "", 1), ("", "Error: unknown subckt ulsca_div23_conv\n", 0),
                                                  ("Error: no such vector v(out)\n", "", 0)])
def test_run_fails_naming_the_deck_when_ngspice_fails(tmp_path, monkeypatch, fake_ngspice, stdout, stderr, code):
    fake_ngspice(stdout, stderr, code)
    monkeypatch.setattr(holding, "folder", tmp_path / "holding")
    case = holding.cases("ulsca_div23_conv", "tt 25 C", corners["tt"])[0]
    with pytest.raises(bench.BenchError, match=rf"{tmp_path}/holding/{case.name}/deck\.sp: ngspice failed"):
        holding.run(case, prescaler_netlist(tmp_path), ["s1a"], {})
