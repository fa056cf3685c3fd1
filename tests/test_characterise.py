import math
import os
import shutil

import pytest

from ulsca import characterise, liberty
from conftest import root

cases = root / "tests/cases"
schematic = root / "cells/ulsca_tspc_dff/ulsca_tspc_dff.cdl"
kit_ready = bool(os.environ.get("PDK_ROOT")) and shutil.which("ngspice") is not None


def corner(name="tt"):
    return {corner.name: corner for corner in characterise.corners(characterise.read_config(cases / "corners_good.toml"))}[name]


def synthetic_entry():
    slews = [10e-12, 30e-12, 90e-12, 270e-12, 800e-12]
    loads = [1e-15, 2.4e-15, 5.7e-15, 13e-15, 32e-15]

    def grid(base, count=5):
        return [[base * (1 + 0.3 * i + 0.1 * j) for j in range(count)] for i in range(count)]

    def arc(base):
        return {"delay": grid(base), "slew": grid(base / 2), "energy": grid(2e-15)}

    def pin(farads):
        return {"capacitance": farads, "rise_capacitance": farads * 1.02, "fall_capacitance": farads * 0.98,
                "rise_energy": [0.5e-15] * 5, "fall_energy": [4e-15] * 5}

    states = [f"{'' if d else '!'}D & {'' if c else '!'}CLK & {'' if q else '!'}QN" for c in (0, 1) for d in (0, 1) for q in (0, 1)]
    return {"kind": characterise.CELLS["ulsca_tspc_dff"], "area": 21.7728, "max_transition": 800e-12, "slews": slews,
            "loads": loads, "constraint_slews": slews[::2], "arcs": {"rise": arc(60e-12), "fall": arc(40e-12)},
            "inputs": {"D": pin(2.8e-15), "CLK": pin(5.4e-15)},
            "leakage": {when: {"watts": (at + 1) * 1e-10, "held": True} for at, when in enumerate(states)},
            "setup": {"rise": grid(-20e-12, 3), "fall": grid(80e-12, 3)}, "hold": {"rise": grid(50e-12, 3), "fall": grid(-50e-12, 3)},
            "pulse": {"high": [60e-12, 110e-12, 700e-12], "low": [55e-12, 100e-12, 520e-12]}}


def liberty_text(entry=None):
    return liberty.write(characterise.library_group(corner(), {"ulsca_tspc_dff": entry or synthetic_entry()})) + "\n"


def test_missing_netlist_names_the_file(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match=r"nowhere\.spice: no such netlist"):
        characterise.read_netlist(tmp_path / "nowhere.spice", "ulsca_tspc_dff")


def test_missing_netlist_keeps_the_good_liberty(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    good = tmp_path / "build/lib/ulsca_typ_1p20V_25C.lib"
    good.parent.mkdir(parents=True)
    good.write_text("the last good library\n")
    assert characterise.main(["--config", str(cases / "corners_good.toml"), "ulsca_tspc_dff"]) == 1
    assert "build/extracted/ulsca_tspc_dff.spice: no such netlist" in capsys.readouterr().err
    assert good.read_text() == "the last good library\n"
    assert sorted(path.name for path in good.parent.iterdir()) == ["ulsca_typ_1p20V_25C.lib"]


def test_nokit_is_refused():
    with pytest.raises(characterise.CharacteriseError, match=r"corners_nokit_kit\.toml: kit is 'nokit'"):
        characterise.corners(characterise.read_config(cases / "corners_nokit_kit.toml"))
    with pytest.raises(characterise.CharacteriseError, match=r"corners_nokit_process\.toml: corner ss: process 'nokit'"):
        characterise.corners(characterise.read_config(cases / "corners_nokit_process.toml"))
    with pytest.raises(characterise.CharacteriseError, match=r"corner nokit: process 'nokit'"):
        characterise.model_lines(characterise.Corner("nokit", "nokit", 1.2, 25, "nokit"))


def test_corners_take_the_kit_sections_and_library_names():
    slow = corner("ss")
    assert slow.library == "ulsca_slow_1p08V_125C"
    lines = characterise.model_lines(slow) if os.environ.get("PDK_ROOT") else []
    assert not lines or [line.split()[-1] for line in lines[:6]] == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_typ", "dio_ss"]


def trials_with(*names, optional=()):
    one = characterise.Trial({}, [], 1e-15, 0.0, 1e-9, [])
    one.measures = {name: "" for name in names}
    one.optional = set(optional)
    return [one]


def test_garbled_measurement_line_names_file_and_line():
    text = "Circuit: x\nm0_dn               =  1.2.3e-10\n"
    with pytest.raises(characterise.CharacteriseError, match=r"run\.log:2: garbled measurement line"):
        characterise.parse(text, trials_with("dn"), "run.log")
    with pytest.raises(characterise.CharacteriseError, match=r"run\.log:1: garbled measurement line"):
        characterise.parse("m0_dn = nan\n", trials_with("dn"), "run.log")


def test_missing_and_failed_measures():
    with pytest.raises(characterise.CharacteriseError, match=r"run\.log: ngspice printed no measurement$"):
        characterise.parse("Circuit: x\nngspice-45 done\n", trials_with("dn"), "run.log")
    failed = "m0_fin = 1.2\nError: measure  m0_dn  when(WHEN) : out of interval\n meas tran m0_dn when v(qn)=0.6 fall=last failed!\n"
    with pytest.raises(characterise.CharacteriseError, match=r"printed no measurement m0_dn \(the measure failed\)"):
        characterise.parse(failed, trials_with("fin", "dn"), "run.log")
    assert characterise.parse(failed, trials_with("fin", "dn", optional=["dn"]), "run.log") == [{"fin": 1.2, "dn": None}]
    with pytest.raises(characterise.CharacteriseError, match=r"run\.log:1: a measurement that no trial asked for"):
        characterise.parse("m3_dn = 1e-10\n", trials_with("dn"), "run.log")


def test_worst_and_least_in_either_order():
    assert characterise.worst([3e-12, 7e-12]) == characterise.worst([7e-12, 3e-12]) == 7e-12
    assert characterise.least([3e-12, 7e-12]) == characterise.least([7e-12, 3e-12]) == 3e-12
    for first, second in ((40e-12, 65e-12), (65e-12, 40e-12)):
        widths = {(True, 0, 0): first, (True, 0, 1): second}
        assert characterise.pulse_row(widths, True, 1) == [65e-12]
        edges = {"fall": {"slew": first * 10}, "rise": {"slew": second * 10}}
        assert characterise.clock_limit(edges) == 400e-12


def test_search_finds_the_same_boundary_either_way_round():
    def bisect(failing, passing):
        def judge(value, trials, results):
            return (value >= 37e-12) == (passing > failing)

        task = characterise.search(failing, passing, 10, lambda value: [(None, value)], judge)
        requests = next(task)
        try:
            while True:
                requests = task.send([None])
        except StopIteration as done:
            return done.value

    step = 100e-12 / 2 ** 10
    rising, falling = bisect(0.0, 100e-12), bisect(100e-12, 0.0)
    assert rising[1:] == falling[1:] == (True, True)
    assert 37e-12 <= rising[0] <= 37e-12 + step and 37e-12 - step <= falling[0] < 37e-12


def test_ramp_runs_from_rail_to_rail_over_the_slew_over_0p6():
    points = [float(word) for word in characterise.pwl(0, [("CLK", 1e-9, 60e-12)], "CLK", 1.2).split()]
    times, volts = points[::2], points[1::2]
    assert volts[0] == 0 and volts[-1] == pytest.approx(1.2)
    assert times[1:3] == pytest.approx([0.95e-9, 1.05e-9])
    assert volts[1:3] == pytest.approx([0.0, 1.2])


def test_paths_follow_signoffs_search():
    bench = characterise.Bench("ulsca_tspc_dff", characterise.CELLS["ulsca_tspc_dff"], corner(), None, [], None, {})
    path = characterise.stored_path(bench, 1, 0, 1)
    assert [(vector["D"], vector["CLK"]) for vector in path] == [(0, 0), (0, 1), (1, 1), (1, 0)]


def test_liberty_round_trip():
    text = liberty_text()
    again = liberty.write(liberty.parse(text, "round.lib")) + "\n"
    assert again == text
    cell = liberty.parse(text).first("cell", "ulsca_tspc_dff")
    arc = next(group for group in cell.first("pin", "QN").all("timing") if group.get("timing_type") == "rising_edge")
    slews, loads, rows = arc.table("cell_fall")
    assert slews == pytest.approx([0.01, 0.03, 0.09, 0.27, 0.8]) and loads[-1] == pytest.approx(32)
    assert rows[1][2] == pytest.approx(40e-12 * 1.5 * 1e9)
    assert cell.first("ff").get("next_state") == "D" and cell.first("pin", "QN").get("function") == "IQN"
    assert cell.first("pin", "CLK").get("clock") == "true" and float(cell.first("pin", "CLK").get("max_transition")) == pytest.approx(0.8)


def test_liberty_header():
    top = liberty.parse(liberty_text())
    assert top.name == "ulsca_typ_1p20V_25C"
    assert (top.number("nom_voltage"), top.number("nom_temperature"), top.number("nom_process")) == (1.2, 25, 1)
    assert top.get("slew_lower_threshold_pct_rise") == "20" and top.get("slew_upper_threshold_pct_fall") == "80"
    assert top.get("input_threshold_pct_rise") == "50" and top.get("output_threshold_pct_fall") == "50"
    assert top.first("operating_conditions", "ulsca_typ_1p20V_25C").number("voltage") == 1.2


def test_liberty_is_replaced_whole(tmp_path):
    path = tmp_path / "lib/x.lib"
    characterise.write_atomically(path, "first\n")
    characterise.write_atomically(path, "second\n")
    assert path.read_text() == "second\n" and [item.name for item in path.parent.iterdir()] == ["x.lib"]


def test_hand_check_catches_a_factor_of_two():
    stated = {"tt": (1.2, {"D": 2.8e-15, "CLK": 5.4e-15})}
    _, wrong = characterise.hand_check("ulsca_tspc_dff", schematic, stated)
    assert wrong == []
    for factor in (2, 0.5):
        scaled = {"tt": (1.2, {"D": 2.8e-15 * factor, "CLK": 5.4e-15})}
        _, wrong = characterise.hand_check("ulsca_tspc_dff", schematic, scaled)
        assert [entry.split()[0] for entry in wrong] == ["D"]


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    lines = ["* derived from the CDL"]
    for line in schematic.read_text().splitlines():
        lines.append(("X" + line) if line.startswith("M") else line)
    (tmp_path / "cell.spice").write_text("\n".join(lines) + "\n")
    return characterise.bench_for("ulsca_tspc_dff", corner(), "cell.spice", {})


@pytest.mark.skipif(not kit_ready, reason="needs ngspice and PDK_ROOT")
def test_run_that_prints_no_measurement_fails(bench, tmp_path):
    one = characterise.trial(bench.inputs, characterise.stored_path(bench, 1, 0, 1), [("CLK", 0.0, 20e-12)], 1e-15)
    one.measures["dn"] = characterise.crossing("qn", 5.0, 1, "last", one.watch)
    with pytest.raises(characterise.CharacteriseError, match=r"session/ngspice\.log: ngspice printed no measurement"):
        characterise.simulate(bench, [one], "no measurement", tmp_path / "session")


@pytest.mark.skipif(not kit_ready, reason="needs ngspice and PDK_ROOT")
def test_a_clock_edge_gives_a_delay_and_an_energy(bench, tmp_path):
    path = characterise.stored_path(bench, 1, 0, 1)
    one = characterise.trial(bench.inputs, path, [("CLK", 0.0, 20e-12)], 2e-15)
    one.info["reference"] = one.events[0][1]
    characterise.edge_measures(bench, one, 0, one.watch)
    characterise.charge_measures(bench, one, "vdd")
    values, = characterise.simulate(bench, [one], "one edge", tmp_path / "session")
    delay, slew = characterise.timed_edge(values, one)
    assert 5e-12 < delay < 200e-12 and 5e-12 < slew < 200e-12
    assert math.isfinite(characterise.delivered(values, one, "vdd"))
