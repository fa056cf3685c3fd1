import importlib.util
import re

import pytest

from ulsca import bench, characterise
from conftest import root

corners = {corner.name: corner for corner in characterise.corners(characterise.read_config(root / "tests/cases/corners_good.toml"))}


def load():
    spec = importlib.util.spec_from_file_location("etspc_states", root / "benches/etspc_states.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


states = load()


def printed(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


good = {"s1_low": "4.5e-02", "s1_low_amps": "-1.15e-04", "s2_high": "1.15e+00", "s2_high_amps": "-9.8e-05", "qn_high": "1.16e+00",
        "qn_high_amps": "-1.1e-04"}


def test_import_reads_no_configuration_and_needs_no_kit(monkeypatch):
    def refuse(path):
        raise AssertionError(f"configuration {path} read at import")

    monkeypatch.setattr(characterise, "read_config", refuse)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert load().hold == 5e-9


def source_points(deck, name):
    words = re.search(rf"(?m)^{name} \S+ 0 pwl\((.*)\)$", deck).group(1).split()
    return [(float(time), float(volts)) for time, volts in zip(words[::2], words[1::2])]


def test_deck_reads_each_current_at_the_time_of_its_level_before_the_edge_that_ends_it():
    deck = states.levels_deck(corners["tt"], {})
    read = {name: (probe, float(at)) for name, probe, at in re.findall(r"(?m)^meas tran (\w+) find (\S+) at=(\S+)$", deck)}
    assert read["s1_low"] == ("v(xdut.s1)", pytest.approx(4.9e-9)) and read["s1_low_amps"][0] == "i(vvdd)"
    for state in states.states:
        assert read[state.tag][1] == read[f"{state.tag}_amps"][1]
        assert read[f"{state.tag}_amps"][0] == "i(vvdd)"
    # D falls to end S1 low, CLK rises to end S2 high, and the run ends QN high
    d_fall = [time for (time, volts), (_, after) in zip(source_points(deck, "vd"), source_points(deck, "vd")[1:]) if volts > after][0]
    clk_rise = [time for (time, volts), (_, after) in zip(source_points(deck, "vclk"), source_points(deck, "vclk")[1:]) if volts < after][0]
    stop = float(re.search(r"(?m)^tran \S+ (\S+)", deck).group(1))
    assert read["s1_low"][1] < d_fall < read["s2_high"][1] < clk_rise < read["qn_high"][1] < stop


def test_held_levels_and_currents():
    found = states.held(corners["tt"], printed(good), "levels.sp")
    assert found["s1_low"] == (pytest.approx(0.045), pytest.approx(115e-6))
    assert found["qn_high"] == (pytest.approx(1.16), pytest.approx(110e-6))


@pytest.mark.parametrize("tag, value", [("s1_low", "0.599"), ("s2_high", "0.601"), ("qn_high", "0.601")])
def test_level_just_inside_its_half_of_the_supply_is_held(tag, value):
    assert states.held(corners["tt"], printed(good | {tag: value}), "levels.sp")[tag][0] == pytest.approx(float(value))


@pytest.mark.parametrize("tag, value", [("s1_low", "0.601"), ("s2_high", "0.599"), ("qn_high", "0.599"), ("s2_high_amps", "1e-06"),
                                        ("qn_high_amps", "0")])
def test_state_not_held_fails(tag, value):
    with pytest.raises(bench.BenchError, match="levels.sp: .* not held at tt"):
        states.held(corners["tt"], printed(good | {tag: value}), "levels.sp")


@pytest.mark.parametrize("values, message", [
    ({name: value for name, value in good.items() if name != "s2_high_amps"}, "0 lines 's2_high_amps = number'"),
    (good | {"qn_high": "high"}, "qn_high is not a number"),
    (good | {"s1_low": "nan"}, "s1_low is nan"),
])
def test_missing_or_garbled_measure_fails_naming_the_deck(values, message):
    with pytest.raises(bench.BenchError, match=f"levels.sp: {message}"):
        states.held(corners["tt"], printed(values), "levels.sp")


def test_printed_twice_fails():
    with pytest.raises(bench.BenchError, match="2 lines 's1_low = number'"):
        states.held(corners["tt"], printed(good) + "s1_low = 4.5e-02\n", "levels.sp")


@pytest.fixture
def ngspice(fake_ngspice, tmp_path, monkeypatch):
    monkeypatch.setattr(states, "folder", tmp_path / "decks")
    return fake_ngspice


def test_run_through_ngspice_takes_the_printed_measures(ngspice):
    ngspice(printed(good), "", 0)
    assert states.held_levels(corners["tt"], {})["s2_high"] == (pytest.approx(1.15), pytest.approx(98e-6))


@pytest.mark.parametrize("stdout, stderr, code", [
    (printed(good), "", 1),
    (printed({name: value for name, value in good.items() if name != "qn_high"}),
     "Error: measure  qn_high  find(AT) : out of interval\n", 0),
    ("", "Error: unknown subckt: xdut d clk qn vdd vss ulsca_etspc_dff\n", 0),
])
def test_ngspice_failure_on_either_stream_fails_naming_the_deck(ngspice, stdout, stderr, code):
    ngspice(stdout, stderr, code)
    with pytest.raises(bench.BenchError, match=r"ngspice failed on \S*levels_tt/levels\.sp"):
        states.held_levels(corners["tt"], {})


def test_table_is_stamped_with_the_command_and_the_commit_the_run_started_at(tmp_path, monkeypatch):
    found = bench.Found(2e6, 1.4e6, 2e6, ())
    head = {"commit": "abc1234+"}

    def levels(corner, spice):
        head["commit"] = "def5678"
        return states.held(corner, printed(good), "levels.sp")

    monkeypatch.setattr(states, "held_levels", levels)
    monkeypatch.setattr(states, "square_fmin", lambda corner, spice: (found, []))
    monkeypatch.setattr(states, "netlist", tmp_path / "ulsca_etspc_dff.spice")
    monkeypatch.setattr(states, "folder", tmp_path / "decks")
    monkeypatch.setattr(states, "out", tmp_path / "states.md")
    monkeypatch.setattr(bench, "commit_stamp", lambda: head["commit"])
    (tmp_path / "ulsca_etspc_dff.spice").write_text("* netlist\n")
    states.main()
    text = (tmp_path / "states.md").read_text()
    assert "| S1 low (CLK 0, D 1) | ss | 0.0450 | 115.0 |" in text
    assert "| tt | 2 MHz (fails at 1.4 MHz) |" in text
    assert text.endswith("\nRun by `python benches/etspc_states.py` at commit abc1234+.\n")


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(states, "netlist", tmp_path / "ulsca_etspc_dff.spice")
    with pytest.raises(bench.BenchError, match="ulsca_etspc_dff.spice: missing"):
        states.main()
