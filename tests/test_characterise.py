import dataclasses
import itertools
import math
from pathlib import Path

import pytest

from ulsca import characterise, liberty
from conftest import root

CONVENTIONAL = characterise.CONVENTIONAL
MERGED = characterise.MERGED

cases = root / "tests/cases"
schematic = root / "cells/ulsca_tspc_dff/ulsca_tspc_dff.cdl"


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
            "loads": loads, "constraint_slews": slews[::2], "clock_slews": slews[::2], "arcs": {"rise": arc(60e-12), "fall": arc(40e-12)},
            "inputs": {"D": pin(2.8e-15), "CLK": pin(5.4e-15)},
            "leakage": {when: {"watts": (at + 1) * 1e-10} for at, when in enumerate(states)},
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
    lines = characterise.model_lines(slow)
    assert [line.split()[-1] for line in lines[:6]] == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_typ", "dio_ss"]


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


def probed(steps, passes):
    """Drive task steps whose probes each make one request; (the values probed in ps, the task's value)."""
    probes = []

    def judge(value, trials, results):
        probes.append(round(value * 1e12, 6))
        return passes(value)

    task = steps(lambda value: [(None, value)], judge)
    requests = next(task)
    try:
        while True:
            requests = task.send([None] * len(requests))
    except StopIteration as done:
        return probes, done.value


@pytest.mark.parametrize("boundary, probes, value", [
    (29e-12, [0, 10, 15, 17.5, 18.75, 19.375, 0, 20, 30, 25, 27.5, 28.75], 30e-12),
    (-29e-12, [0, -10, -15, -17.5, -18.75, -19.375, 0, -20, -30, -25, -27.5, -28.75], -28.75e-12),
])
def test_widening_doubles_the_bracket_about_its_middle_on_either_side(boundary, probes, value):
    found = probed(lambda make, judge: characterise.widening(-20e-12, 20e-12, make, judge, "race"), lambda gap: gap >= boundary)
    assert found[0] == probes
    assert found[1] == pytest.approx(value, abs=1e-18)


def test_widening_shifts_the_bracket_up_to_its_floor():
    found = probed(lambda make, judge: characterise.widening(0.0, 20e-12, make, judge, "pulse", floor=0.0), lambda width: width >= 24e-12)
    assert found[0] == [10, 15, 17.5, 18.75, 19.375, 19.6875, 20, 30, 25, 22.5, 23.75, 24.375]
    assert found[1] == pytest.approx(24.375e-12, abs=1e-18)


@pytest.mark.parametrize("passes, word", [(True, "failed"), (False, "passed")])
@pytest.mark.parametrize("floor, low, high, counts, bracket", [
    (None, -20e-12, 20e-12, [6, 6, 7], "between -80 and 80 ps"),
    (0.0, 0.0, 20e-12, [6, 6, 6], "between 0 and 80 ps"),
])
def test_widening_that_never_straddles_fails_after_two_widenings(passes, word, floor, low, high, counts, bracket):
    probes = []
    with pytest.raises(characterise.CharacteriseError, match=f"race: the search never {word} {bracket}"):
        probed(lambda make, judge: characterise.widening(low, high, make, judge, "race", floor=floor),
               lambda gap: probes.append(gap) or passes)
    assert len(probes) == sum(counts)

def test_stepping_doubles_its_distance_then_refines_the_last_gap_in_three_steps():
    found = probed(lambda make, judge: characterise.stepping(-10e-12, 8e-12, make, judge, "race"), lambda gap: gap >= 25e-12)
    assert found[0] == [-2, 14, 46, 30, 22, 26]
    assert found[1] == pytest.approx(26e-12, abs=1e-18)


def test_stepping_that_passes_at_once_refines_its_first_step():
    found = probed(lambda make, judge: characterise.stepping(-10e-12, 8e-12, make, judge, "race"), lambda gap: gap >= -4.5e-12)
    assert found[0] == [-2, -6, -4, -5]
    assert found[1] == pytest.approx(-4e-12, abs=1e-18)


def test_stepping_still_failing_after_six_steps_fails():
    probes = []
    with pytest.raises(characterise.CharacteriseError, match="race: still failing at 494 ps"):
        probed(lambda make, judge: characterise.stepping(-10e-12, 8e-12, make, judge, "race"), lambda gap: probes.append(gap) and False)
    assert [round(gap * 1e12, 6) for gap in probes] == [-2, 14, 46, 110, 238, 494]


@pytest.mark.parametrize("span, steps", [(10e-12, 6), (160e-12, 7), (300e-12, 8), (3000e-12, 11), (9000e-12, 12)])
def test_steps_resolve_the_span_to_the_resolution_between_six_and_twelve(span, steps):
    assert characterise.steps_for(span) == steps


def test_slew_and_load_grids():
    assert characterise.geometric(*characterise.SLEW_SPAN, characterise.TABLE_POINTS) == [1e-11, 4e-11, 1.6e-10, 6.4e-10, 2.56e-09]
    assert characterise.geometric(characterise.FIRST_SLEW, 6.68e-10, characterise.TABLE_POINTS) == [1e-11, 2.859e-11, 8.173e-11, 2.337e-10, 6.68e-10]
    assert characterise.geometric(characterise.FIRST_SLEW, 7.28e-10, characterise.TABLE_POINTS) == [1e-11, 2.921e-11, 8.532e-11, 2.492e-10, 7.28e-10]
    assert characterise.geometric(*characterise.CELLS["ulsca_tspc_dff"].loads, characterise.TABLE_POINTS) == [1e-15, 2.378e-15, 5.657e-15, 1.345e-14, 3.2e-14]
    assert characterise.geometric(1e-15, 32e-15, 1) == [3.2e-14]


@pytest.mark.parametrize("value, digits, cut", [
    (6.683352207535443e-10, 3, 6.68e-10),
    (7.288247262442796e-10, 3, 7.28e-10),
    (1.0999163507983806e-09, 3, 1.09e-09),
    (2.5051444789445146e-09, 3, 2.5e-09),
    (6.68e-10, 3, 6.68e-10),
    (9.9999e-10, 3, 9.99e-10),
    (7.288247262442796e-10, 2, 7.2e-10),
])
def test_round_down_cuts_to_its_digits(value, digits, cut):
    assert characterise.round_down(value, digits) == cut


def test_ramp_runs_from_rail_to_rail_over_the_slew_over_0p6():
    points = [float(word) for word in characterise.pwl(0, [("CLK", 1e-9, 60e-12)], "CLK", 1.2).split()]
    times, volts = points[::2], points[1::2]
    assert volts[0] == 0 and volts[-1] == pytest.approx(1.2)
    assert times[1:3] == pytest.approx([0.95e-9, 1.05e-9], rel=1e-6, abs=0)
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


def test_run_that_prints_no_measurement_fails(bench, tmp_path):
    one = characterise.trial(bench.inputs, characterise.stored_path(bench, 1, 0, 1), [("CLK", 0.0, 20e-12)], 1e-15)
    one.measures["dn"] = characterise.crossing("qn", 5.0, 1, "last", one.watch)
    with pytest.raises(characterise.CharacteriseError, match=r"session/ngspice\.log: ngspice printed no measurement"):
        characterise.simulate(bench, [one], "no measurement", tmp_path / "session")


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


# the prescaler

prescaler_schematic = root / "cells/ulsca_div23_conv/ulsca_div23_conv.cdl"
PRESCALER_NETS = ("s1a", "s2a", "q1", "s1b", "s2b", "q2", "n1", "d2")


def prescaler_bench(nodes=PRESCALER_NETS):
    return characterise.Bench("ulsca_div23_conv", characterise.CELLS["ulsca_div23_conv"], corner(), "cell.spice",
                              ["CLK", "MC", "OUT", "VDD", "VSS"], None, {}, tuple(nodes))


def drive(task, respond):
    """Run a task generator against a stand-in for ngspice: respond(trial) gives its values."""
    requests = next(task)
    try:
        while True:
            requests = task.send([respond(one) for _, one in requests])
    except StopIteration as done:
        return done.value


def clock_edges(one):
    return [at for pin, at, _ in one.events if pin == "CLK"]


def state_values(levels, vdd=1.2, dips=None):
    """Measures of a trial whose output and flip-flop outputs end at these levels, with dips as shares of the swing."""
    dips = dips or {}
    values = {}
    for prefix, level in levels.items():
        dip = dips.get(prefix, 0.0) * vdd
        values |= {f"{prefix}fin": level * vdd, f"{prefix}lo": level * vdd - dip if level else 0.0,
                   f"{prefix}hi": vdd if level else dip}
    return values


def test_prescaler_divides_by_two_and_three_from_every_state():
    for mode, period in ((1, 2), (0, 3)):
        for start in ((0, 0), (0, 1), (1, 0), (1, 1)):
            state, outputs = start, []
            for _ in range(12):
                state = CONVENTIONAL.next_state(state, mode)
                outputs.append(state[1])
            assert all(outputs[at] == outputs[at + period] for at in range(2, len(outputs) - period))
            assert sum(outputs[2:2 + period]) == 1
    after = {CONVENTIONAL.next_state(state, mode) for state in ((0, 0), (0, 1), (1, 0), (1, 1)) for mode in (0, 1)}
    assert after == set(CONVENTIONAL.reachable)


def test_prescaler_cases():
    assert characterise.switching_cases(CONVENTIONAL, 1) == [((0, 0), 0), ((0, 0), 1), ((1, 0), 1)]
    assert characterise.switching_cases(CONVENTIONAL, 0) == [((0, 1), 0), ((0, 1), 1)]
    assert characterise.deciding_states(CONVENTIONAL) == [(1, 0)]
    moves = [(state, CONVENTIONAL.next_state(state, mode)) for state, mode in characterise.pulse_cases(CONVENTIONAL)]
    assert moves == [((0, 0), (0, 1)), ((0, 1), (1, 0)), ((1, 0), (0, 1))]


def test_power_up_sets_every_flip_flop_node_with_the_clock_high():
    bench = prescaler_bench()
    initial, path = characterise.holding(bench, (1, 0), 0, 1)
    assert initial == {"xdut.s1a": 0.0, "xdut.s2a": 1.2, "xdut.q1": 0.0, "xdut.s1b": 0.0, "xdut.s2b": 0.0, "xdut.q2": 1.2}
    assert path == [{"CLK": 1, "MC": 1}, {"CLK": 0, "MC": 1}]
    initial, path = characterise.holding(bench, (1, 0), 1, 0)
    assert initial["xdut.s1b"] == 1.2 and initial["xdut.s1a"] == 0.0 and path == [{"CLK": 1, "MC": 0}]
    one = characterise.prescaler_trial(bench, (0, 1), 0, 0, [("CLK", 0.0, 20e-12)], 1e-15)
    assert one.initial["xdut.q2"] == 0.0 and one.start == {"CLK": 1, "MC": 0}
    assert [(pin, at) for pin, at, _ in one.edges[:1]] == [("CLK", characterise.STEP)]


def test_missing_flip_flop_net_is_refused():
    bench = prescaler_bench(nodes=[net for net in PRESCALER_NETS if net != "s2b"])
    with pytest.raises(characterise.CharacteriseError, match=r"cell\.spice: \.subckt ulsca_div23_conv has no net S2B"):
        characterise.power_up(bench, (0, 0), 0)


def test_deck_holds_the_ic_of_its_trials(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    bench = prescaler_bench()
    one = characterise.prescaler_trial(bench, (1, 0), 0, 1, [("CLK", 0.0, 20e-12)], 1e-15)
    text = characterise.deck(bench, [one], "one edge")
    assert ".ic v(xdut.q1)=0" in text.splitlines() and ".ic v(xdut.q2)=1.2" in text.splitlines()
    assert ".ic" not in characterise.deck(prescaler_bench(), [characterise.trial(["CLK", "MC"], [{"CLK": 0, "MC": 0}], [], 1e-15)], "none")


def test_each_power_up_state_has_sessions_of_its_own(monkeypatch):
    sessions = []

    def simulate(bench, trials, title, folder):
        sessions.append([tuple(sorted(one.initial.items())) for one in trials])
        return [{} for _ in trials]

    monkeypatch.setattr(characterise, "simulate", simulate)
    bench = dataclasses.replace(prescaler_bench(), folder=Path("/nowhere"))

    def task():
        yield [(bench, characterise.prescaler_trial(bench, state, 0, 0, [("CLK", 0.0, slew)], 1e-15))
               for state in ((0, 0), (1, 0)) for slew in (10e-12, 20e-12, 30e-12)]

    pool = characterise.Pool(1)
    try:
        pool.drive([task()])
    finally:
        pool.close()
    assert len(sessions) == 2 and all(len(set(session)) == 1 for session in sessions)


def test_keeps_fails_just_past_settling_and_glitch_margin():
    bench = prescaler_bench()
    after = (0, 1)
    wanted = characterise.expected_levels(CONVENTIONAL, after, 0)
    assert characterise.keeps(bench, state_values(wanted), after, 0)
    edge = state_values(wanted)
    edge["fin"] = 1.2 * (1 - characterise.SETTLED) + 1e-6
    assert characterise.keeps(bench, edge, after, 0)
    edge["fin"] = 1.2 * (1 - characterise.SETTLED) - 1e-6
    assert not characterise.keeps(bench, edge, after, 0)
    glitches = {"": 0.0, "q1_": 0.2, "q2_": 0.0}
    inside = state_values(wanted, dips={"q1_": 0.2 + characterise.GLITCH_MARGIN - 1e-3})
    past = state_values(wanted, dips={"q1_": 0.2 + characterise.GLITCH_MARGIN + 1e-3})
    assert characterise.keeps(bench, inside, after, 0, glitches, ["q1_"])
    assert not characterise.keeps(bench, past, after, 0, glitches, ["q1_"])


def stored_state(one, first="xdut.q1"):
    """The state that a trial's .ic sets: each flip-flop output is the complement of its data."""
    return tuple(int(one.initial[net] < 0.6) for net in (first, "xdut.q2"))


def test_prescaler_arc_takes_the_worst_state_in_either_order():
    bench = prescaler_bench()
    for delays in ((120e-12, 130e-12, 125e-12), (130e-12, 120e-12, 125e-12)):
        by_case = dict(zip(characterise.switching_cases(CONVENTIONAL, 1), delays))

        def respond(one):
            delay = by_case[stored_state(one), one.start["MC"]]
            slew, start = 40e-12 + delay / 10, clock_edges(one)[0]
            return {"d1": start + delay, "dn": start + delay, "a1": start + delay - slew / 2, "an": start + delay - slew / 2,
                    "b1": start + delay + slew / 2, "bn": start + delay + slew / 2, "q_vdd": -delay / 50, "i_vdd": 0.0}

        found = {}
        drive(characterise.prescaler_arc_task(bench, 1, [10e-12, 100e-12], [1e-15, 10e-15], found), respond)
        table = found["rise"]
        assert table["delay"] == [[pytest.approx(130e-12, rel=1e-6, abs=0)] * 2] * 2
        assert table["slew"] == [[pytest.approx(53e-12, rel=1e-6, abs=0)] * 2] * 2
        assert table["energy"][0][0] == pytest.approx(1.2 * 125e-12 / 50 - 1e-15 * 1.2 ** 2, rel=1e-6, abs=0)


def test_prescaler_arc_that_never_switches_fails():
    bench = prescaler_bench()
    with pytest.raises(characterise.CharacteriseError, match=r"OUT never made its fall from state \(0, 1\) with MC=0"):
        drive(characterise.prescaler_arc_task(bench, 0, [10e-12], [1e-15], {}),
              lambda one: {"d1": None, "dn": None, "a1": None, "an": None, "b1": None, "bn": None, "q_vdd": 0.0, "i_vdd": 0.0})


def test_pulse_row_takes_the_worst_of_the_prescaler_cases():
    for widths in ((50e-12, 90e-12, 70e-12), (90e-12, 70e-12, 50e-12)):
        results = {(True, 0, at): width for at, width in enumerate(widths)} | {(False, 0, at): 10e-12 for at in range(3)}
        assert characterise.pulse_row(results, True, 1) == [90e-12]
    with pytest.raises(characterise.CharacteriseError, match="no value"):
        characterise.pulse_row({}, True, 1)


def held_values(one, amps, spoil=None):
    """Measures of a held-state trial whose nets stand at their levels at both ends, with spoil as {measure: volts}."""
    values = {"i": amps} | {f"{prefix}{end}": 1.2 * level for prefix, level in one.info["levels"].items() for end in ("first", "fin")}
    return values | (spoil or {})


def test_prescaler_leakage_shares_a_when_by_the_mean():
    bench = prescaler_bench()
    states = [(clock, mode, state) for clock in (0, 1) for mode in (0, 1) for state in CONVENTIONAL.reachable]
    asked = iter(states)

    def respond(one):
        clock, mode, state = next(asked)
        return held_values(one, -(1 + 10 * clock + 100 * mode + state[0]) * 1e-9)

    found = {}
    drive(characterise.prescaler_leakage_task(bench, found), respond)
    whens = {f"{'' if clock else '!'}CLK & {'' if mode else '!'}MC & {'' if out else '!'}OUT" for clock in (0, 1) for mode in (0, 1) for out in (0, 1)}
    assert set(found) == whens
    assert found["!CLK & !MC & !OUT"]["watts"] == pytest.approx(1.2e-9 * mean_of(1, 2), rel=1e-6, abs=0)
    assert found["!CLK & !MC & OUT"]["watts"] == pytest.approx(1.2e-9, rel=1e-6, abs=0)
    assert found["CLK & MC & !OUT"]["watts"] == pytest.approx(1.2e-9 * mean_of(111, 112), rel=1e-6, abs=0)


@pytest.mark.parametrize("spoil", [{"q2_fin": 0.6}, {"q1_first": 0.6}, {"first": 1.0}])
def test_prescaler_state_whose_flip_flop_output_moves_fails(spoil):
    bench = prescaler_bench()
    found = {}
    with pytest.raises(characterise.CharacteriseError, match=r"state \(0, 0\) with !CLK & !MC & !OUT is not held"):
        drive(characterise.prescaler_leakage_task(bench, found), lambda one: held_values(one, -1e-9, spoil))


def test_leakage_is_the_mean_supply_current_of_each_held_state():
    bench = flip_flop_bench("ulsca_tspc_dff")
    asked = []

    def respond(one):
        asked.append(one)
        return held_values(one, -len(asked) * 1e-10)

    found = {}
    drive(characterise.leakage_task(bench, found), respond)
    assert len(found) == 8 and len(asked) == 8
    assert found["!D & !CLK & !QN"]["watts"] == pytest.approx(1.2e-10, rel=1e-6, abs=0)
    assert found["D & CLK & QN"]["watts"] == pytest.approx(8 * 1.2e-10, rel=1e-6, abs=0)
    for one in asked:
        last = max(at for _, at, _ in one.edges)
        assert one.watch == pytest.approx(last + 1e-9, rel=1e-6, abs=0) and one.end == pytest.approx(last + 10e-9, rel=1e-6, abs=0)
        assert one.measures["i"] == f"avg i(vvdd) from={last + 1e-9:.12g} to={last + 10e-9 - 1e-13:.12g}"
        assert "reltol=1e-6" in one.options


@pytest.mark.parametrize("first, final, lost", [(1.08, 1.08, False), (1.07, 1.2, True), (1.2, 1.07, True)])
def test_state_that_leaves_its_rail_within_the_span_fails(first, final, lost):
    bench = flip_flop_bench("ulsca_tspc_dff")

    def respond(one):
        level = one.info["levels"][""]
        return held_values(one, -1e-10, {"first": first, "fin": final} if level else {})

    found = {}
    if lost:
        with pytest.raises(characterise.CharacteriseError, match=r"& QN is not held"):
            drive(characterise.leakage_task(bench, found), respond)
    else:
        drive(characterise.leakage_task(bench, found), respond)
        assert len(found) == 8


def steps(path):
    """(vector before, vector after, the pin that moved) of each step of a path, refusing a step that moves no pin or two."""
    found = []
    for before, after in zip(path, path[1:]):
        moved = [pin for pin in after if after[pin] != before[pin]]
        assert len(moved) == 1, f"{before} to {after} moves {moved}"
        found.append((before, after, moved[0]))
    return found


@pytest.mark.parametrize("cell", ["ulsca_tspc_dff", "ulsca_etspc_dff"])
@pytest.mark.parametrize("stored, clock, data", list(itertools.product((0, 1), repeat=3)))
def test_flip_flop_leakage_path_switches_the_output_at_the_edge_that_stores_it(cell, stored, clock, data):
    kind = characterise.CELLS[cell]
    path = characterise.switched_path(kind, stored, clock, data)
    assert path[0]["CLK"] == 0 and path[-1] == {"D": data, "CLK": clock}
    output, switched = None, []
    for before, after, pin in steps(path):
        if pin == "D":
            assert before["CLK"] == after["CLK"] == 1, "D moves while the clock is low"
        elif after["CLK"]:
            switched.append(output is not None and output != 1 - after["D"])
            output = 1 - after["D"]
    # a flip-flop stores the complement of D at each rising edge, and the first edge stores the other level
    assert output == stored and switched == [False, True]


@pytest.mark.parametrize("machine", [CONVENTIONAL, MERGED])
def test_prescaler_leakage_path_leads_every_start_state_to_the_state_from_one_predecessor(machine):
    for clock, mode, state in itertools.product((0, 1), (0, 1), machine.reachable):
        path = characterise.reaching_path(machine, state, clock, mode)
        assert path[0]["CLK"] == 0 and path[-1] == {"CLK": clock, "MC": mode}
        modes = []
        for before, after, pin in steps(path):
            if pin == "MC":
                assert before["CLK"] == after["CLK"] == 1, "MC moves while the clock is low"
            elif after["CLK"]:
                modes.append(after["MC"])
        assert modes[:characterise.WARM_UP] == [1] * characterise.WARM_UP
        ends = {characterise.machine_state(machine, start, modes) for start in itertools.product((0, 1), repeat=2)}
        before = {characterise.machine_state(machine, start, modes[:-1]) for start in itertools.product((0, 1), repeat=2)}
        assert ends == {state} and len(before) == 1
        predecessor, = before
        held = [earlier for earlier in machine.reachable if machine.next_state(earlier, mode) == state]
        switching = [(earlier, level) for earlier in machine.reachable for level in (0, 1)
                     if machine.next_state(earlier, level) == state and earlier[1] != state[1]]
        # the last edge switches OUT wherever any predecessor allows it, and sees MC at its held level where the
        # machine passes the state at that level
        assert (predecessor[1] != state[1]) == bool(switching)
        assert (modes[-1] == mode) == (state in characterise.passes(machine, characterise.synchronising(machine)[1], mode))
        assert modes[-1] != mode or predecessor in held


@pytest.mark.parametrize("machine, state, mode, modes, last", [
    (CONVENTIONAL, (0, 1), 1, (1, 1, 0, 1, 1, 1), 1),
    (CONVENTIONAL, (0, 1), 0, (1, 1, 0, 1, 0, 0, 0), 0),
    (CONVENTIONAL, (0, 0), 1, (1, 1, 0, 1, 0, 0), 0),
    (MERGED, (1, 0), 1, (1, 1, 0, 1, 1, 1), 1),
    (MERGED, (1, 0), 0, (1, 1, 0, 1, 0, 0, 0), 0),
    (MERGED, (1, 1), 1, (1, 1, 0, 1, 0, 0), 0),
])
def test_prescaler_state_is_entered_from_its_predecessor_in_the_held_mode_or_else_in_the_other(machine, state, mode, modes, last):
    assert characterise.edge_modes(machine, state, mode) == (modes, last)


def test_leakage_tasks_reach_each_state_by_its_path_without_ic():
    asked = []

    def respond(one):
        asked.append(one)
        return held_values(one, -1e-10)

    bench = flip_flop_bench("ulsca_tspc_dff")
    drive(characterise.leakage_task(bench, {}), respond)
    states = [(data, clock, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]
    paths = [characterise.switched_path(bench.kind, stored, clock, data) for data, clock, stored in states]
    spacing = characterise.HELD_SPACING
    assert [one.edges for one in asked] == [characterise.trial(bench.inputs, path, [], 1e-15, spacing=spacing).edges for path in paths]
    asked.clear()
    bench = prescaler_bench()
    drive(characterise.prescaler_leakage_task(bench, {}), respond)
    states = [(clock, mode, state) for clock in (0, 1) for mode in (0, 1) for state in CONVENTIONAL.reachable]
    assert [(one.start, one.edges) for one in asked] == [
        (path[0], characterise.trial(bench.inputs, path, [], 1e-15, spacing=spacing).edges)
        for path in (characterise.reaching_path(CONVENTIONAL, state, clock, mode) for clock, mode, state in states)]
    assert not any(one.initial for one in asked)


def test_held_trials_drive_every_pin_through_the_series_resistance_in_sessions_of_their_own(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    bench = flip_flop_bench("ulsca_tspc_dff")
    held = characterise.held_trial(bench, characterise.switched_path(bench.kind, 0, 1, 1), {"": 0})
    edge = characterise.trial(bench.inputs, characterise.stored_path(bench, 1, 0, 1), [("CLK", 0.0, 20e-12)], 1e-15)
    lines = characterise.deck(bench, [held], "held").splitlines()
    assert held.series == characterise.HELD_SERIES == 1.0
    assert {"vvdd vdd_source 0 1.2", "rvdd vdd_source vdd 1", "vvss vss_source 0 0", "rvss vss_source vss 1", "rclk clk_source clk 1",
            "rd d_source d 1"} <= set(lines)
    assert any(line.startswith("vclk clk_source 0 pwl(0 0 ") for line in lines)
    lines = characterise.deck(bench, [edge], "edge").splitlines()
    assert "vvdd vdd 0 1.2" in lines and not any("_source" in line for line in lines)
    sessions = []
    monkeypatch.setattr(characterise, "simulate", lambda bench, trials, title, folder: sessions.append(trials) or [{} for _ in trials])

    bench = dataclasses.replace(bench, folder=Path("/nowhere"))

    def task():
        yield [(bench, held), (bench, dataclasses.replace(held, series=0.0))]

    pool = characterise.Pool(1)
    try:
        pool.drive([task()])
    finally:
        pool.close()
    assert sorted(one.series for session in sessions for one in session) == [0.0, 1.0] and len(sessions) == 2


def mean_of(*values):
    return sum(values) / len(values)


def fake_race(kind_name, boundary, delay=150e-12):
    """A stand-in cell in state (1, 0). Setup: an MC edge that leads the clock by more than boundary is taken.
    Hold: the old MC is kept where its edge trails the clock by more than boundary. Within 20 ps of the boundary the
    output's edge is pushed out by 20 % and a standing output dips to 80 %."""

    def respond(one):
        clock = clock_edges(one)[-1]
        moves = [at for pin, at, _ in one.events if pin == "MC"]
        taken, near = one.start["MC"], False
        if moves:
            gap = clock - moves[0] if kind_name == "setup" else moves[0] - clock
            late = gap <= boundary
            taken = (1 - taken if not late else taken) if kind_name == "setup" else (1 - taken if late else taken)
            near = gap < boundary + 20e-12
        level = CONVENTIONAL.next_state((1, 0), taken)[1]
        crossing = clock + delay * (1.2 if near else 1.0) if level else None
        return state_values({"": level}) | {"hi": 1.2 if level else 0.8 if near else 0.02} | {
            key: crossing for key in ("d1", "dn", "a1", "an", "b1", "bn")}

    return respond


@pytest.mark.parametrize("kind_name, mode_edge", [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)])
def test_prescaler_constraint_lands_just_past_the_fake_boundary(kind_name, mode_edge):
    bench = prescaler_bench()
    boundary = 80e-12 if kind_name == "setup" else -40e-12
    found = {}
    drive(characterise.prescaler_constraint_task(bench, kind_name, mode_edge, 20e-12, 20e-12, found, "key"), fake_race(kind_name, boundary))
    assert boundary + 20e-12 <= found["key"] <= boundary + 20e-12 + 2 * characterise.RESOLUTION


def test_prescaler_constraint_whose_reference_is_wrong_fails():
    bench = prescaler_bench()
    with pytest.raises(characterise.CharacteriseError, match=r"the setup of MC rise against the rising clock from state \(1, 0\): the clock edge alone leaves the output wrong"):
        drive(characterise.prescaler_constraint_task(bench, "setup", 1, 20e-12, 20e-12, {}, "key"),
              lambda one: state_values({"": 0}) | dict.fromkeys(("d1", "dn", "a1", "an", "b1", "bn")))


def fake_pulse(least_width, delay=150e-12):
    """A stand-in cell that moves from (0, 0) to the next state after a clock pulse of at least least_width."""

    def respond(one):
        edges = clock_edges(one)
        width = edges[1] - edges[0] if len(edges) > 1 else math.inf
        after = CONVENTIONAL.next_state((0, 0), 0) if width >= least_width else (0, 0)
        before = one.start["CLK"] ^ sum(1 for pin, at, _ in one.edges if pin == "CLK" and at < edges[0]) % 2
        rise = edges[0] if before == 0 else edges[1]
        crossing = rise + delay if after != (0, 0) else None
        return state_values(characterise.expected_levels(CONVENTIONAL, after, 0)) | {key: crossing for key in ("d1", "dn", "a1", "an", "b1", "bn")}

    return respond


@pytest.mark.parametrize("high", [True, False])
def test_prescaler_pulse_lands_just_past_the_fake_boundary(high):
    bench = prescaler_bench()
    found = {}
    drive(characterise.prescaler_pulse_task(bench, high, 20e-12, ((0, 0), 0), found, "key"), fake_pulse(90e-12))
    assert 90e-12 <= found["key"] <= 90e-12 + 2 * characterise.RESOLUTION


def test_prescaler_max_transition_stops_where_a_standing_output_dips():
    bench = prescaler_bench()
    limit = 500e-12

    def respond(one):
        slew = one.events[-1][2]
        after = one.info["after"]
        dip = 0.25 + (0.15 if slew > limit else 0.0)
        return state_values(characterise.expected_levels(CONVENTIONAL, after, 0), dips={prefix: dip for prefix in one.info["standing"]})

    for edge in (0, 1):
        found = {}
        drive(characterise.prescaler_max_transition_task(bench, edge, found), respond)
        entry = found[("fall", "rise")[edge]]
        assert limit / 1.03 <= entry["slew"] <= limit and entry["bounded"] and entry["glitch_at_fastest"] == pytest.approx(0.25)
    with pytest.raises(characterise.CharacteriseError, match="loses its state at every rising clock slew"):
        drive(characterise.prescaler_max_transition_task(bench, 1, {}), lambda one: state_values(characterise.expected_levels(CONVENTIONAL, (1, 1), 0)))


def test_prescaler_falling_clock_follows_a_storing_edge_of_its_slew():
    bench = prescaler_bench()
    seen = []

    def respond(one):
        seen.append(one)
        return state_values(characterise.expected_levels(CONVENTIONAL, one.info["after"], 0))

    drive(characterise.prescaler_max_transition_task(bench, 0, {}), respond)
    for one in seen:
        (first, at, rising), (second, later, slew) = one.events
        assert (first, second) == ("CLK", "CLK") and rising == slew and later - at == pytest.approx(characterise.STEP, rel=1e-9, abs=0)
        assert one.start["CLK"] == 1 and [pin for pin, _, _ in one.edges[:1]] == ["CLK"]
        assert stored_state(one) in CONVENTIONAL.reachable
        assert one.info["after"] == CONVENTIONAL.next_state(stored_state(one), one.start["MC"])
        assert set(one.info["standing"]) == {"", "q1_", "q2_"}


def test_prescaler_pin_capacitance_and_energy():
    bench = prescaler_bench()
    found = {}
    slews = [10e-12, 100e-12]

    def respond(one):
        pin, edge = one.info["pin"], one.info["edge"]
        farads = {"CLK": 15e-15, "MC": 9e-15}[pin] * (1.1 if edge else 0.9)
        return {f"q_{pin.lower()}": (-1 if edge else 1) * farads * 1.2, f"i_{pin.lower()}": 0.0, "q_vdd": -3e-15, "i_vdd": 0.0}

    drive(characterise.prescaler_input_task(bench, slews, found), respond)
    assert found["CLK"]["capacitance"] == pytest.approx(15e-15, rel=1e-6, abs=0) and found["MC"]["rise_capacitance"] == pytest.approx(9.9e-15, rel=1e-6, abs=0)
    assert found["MC"]["span"] == [pytest.approx(8.1e-15, rel=1e-6, abs=0), pytest.approx(9.9e-15, rel=1e-6, abs=0)]
    assert found["CLK"]["rise_energy"] == [pytest.approx(3.6e-15, rel=1e-6, abs=0)] * 2 and len(found["MC"]["fall_energy"]) == 2


def synthetic_prescaler_entry():
    entry = synthetic_entry()
    states = [f"{'' if c else '!'}CLK & {'' if m else '!'}MC & {'' if o else '!'}OUT" for c in (0, 1) for m in (0, 1) for o in (0, 1)]
    entry |= {"kind": characterise.CELLS["ulsca_div23_conv"], "area": 68.9472, "max_transition": 515e-12,
              "inputs": {"MC": entry["inputs"]["D"] | {"capacitance": 9.4e-15}, "CLK": entry["inputs"]["CLK"] | {"capacitance": 15.6e-15}},
              "leakage": {when: {"watts": (at + 1) * 1e-9} for at, when in enumerate(states)},
              "setup": {"rise": [[140e-12] * 3] * 3, "fall": [[190e-12] * 3] * 3},
              "hold": {"rise": [[-110e-12] * 3] * 3, "fall": [[-180e-12] * 3] * 3},
              "pulse": {"high": [127e-12, 150e-12, 600e-12], "low": [55e-12, 100e-12, 450e-12]}}
    return entry


def prescaler_liberty_text():
    cells = {"ulsca_tspc_dff": synthetic_entry(), "ulsca_div23_conv": synthetic_prescaler_entry()}
    return liberty.write(characterise.library_group(corner(), cells)) + "\n"


def test_prescaler_liberty_states_the_machine_as_a_statetable():
    text = prescaler_liberty_text()
    assert liberty.write(liberty.parse(text, "round.lib")) + "\n" == text
    top = liberty.parse(text)
    cell = top.first("cell", "ulsca_div23_conv")
    table = cell.first("statetable")
    assert table.name == '"CLK MC", "IQ1 IQ2"'
    rows = table.get("table").split(",\n")
    assert rows[0] == "R L : L L : L H" and rows[2] == "R L : H L : L L" and rows[6] == "R H : H L : L H" and rows[-1] == "~R - : - - : N N"
    assert 'R H : H H : H L, \\\n               ~R - : - - : N N";' in text
    assert cell.first("pin", "OUT").get("state_function") == "IQ2" and cell.first("pin", "OUT").get("function") is None
    kinds = [group.get("timing_type") for group in cell.first("pin", "MC").all("timing")]
    assert kinds == ["setup_rising", "hold_rising"] and cell.first("pin", "CLK").get("clock") == "true"
    assert top.number("default_max_transition") == pytest.approx(0.515)
    assert liberty_text().split("  cell (ulsca_tspc_dff)")[1] == text.split("  cell (ulsca_tspc_dff)")[1].split("  cell (ulsca_div23_conv)")[0] + "}\n"


def test_liberty_keeps_quoted_group_names_with_spaces():
    group = liberty.parse('library (x) {\n  cell ("y") {\n    statetable ("A B", "Q") {\n    }\n  }\n}\n')
    assert group.first("cell").name == "y" and group.first("cell").first("statetable").name == '"A B", Q'


def test_hand_check_adds_wiring_and_counts_stacked_gates_by_overlap(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ulsca_div23_conv CLK MC OUT VDD VSS\nX0 n1 MC VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n"
                       "Cw0 CLK MC 3.9e-15\nCw1 n1 MC 1.4f\nCw2 OUT VDD 1e-15\n.ends\n")
    wiring = characterise.wiring_capacitance(netlist, "ulsca_div23_conv", ["CLK", "MC"])
    assert {pin: value * 1e15 for pin, value in wiring.items()} == {"CLK": pytest.approx(3.9), "MC": pytest.approx(5.3)}
    text, wrong = characterise.hand_check("ulsca_div23_conv", prescaler_schematic, {"tt": (1.2, {"MC": 1e-15})}, wiring)
    assert "MP32 sg13_lv_pmos W 1 um L 0.13 um m 1: gate area 0.1300 um2, Cox W L 1.694 fF, overlap 0.700 fF, in a stack" in text
    assert "MN32 sg13_lv_nmos W 0.6 um L 0.13 um m 1: gate area 0.0780 um2, Cox W L 1.099 fF, overlap 0.432 fF\n" in text
    hand = float(text.split("MC at tt, VDD 1.2 V: hand ")[1].split()[0]) * 1e-15
    assert hand * 1e15 == pytest.approx(5.3 + 0.700 + 1.099 * 0.7 / 1.2 + 0.432, rel=1e-3)
    for factor, failing in ((1.349, False), (1.351, True), (1 / 1.349, False), (1 / 1.351, True)):
        _, wrong = characterise.hand_check("ulsca_div23_conv", prescaler_schematic, {"tt": (1.2, {"MC": hand * factor})}, wiring)
        assert bool(wrong) == failing


def test_hand_check_names_its_constants():
    text, _ = characterise.hand_check("ulsca_tspc_dff", schematic, {"tt": (1.2, {"D": 2.8e-15})})
    assert text.splitlines()[1:4] == [
        "Cox = 3.9 eps0 / TGOX: nmos 14.09 fF/um2 (TGOXNW 2.45 nm), pmos 13.03 fF/um2 (TGOXPW 2.65 nm)",
        "overlap on each side: CMILLERN 0.36 fF/um, CMILLERP 0.35 fF/um; thresholds VTN10x013 0.5 V, |VTP10x013| 0.47 V "
        "(SG13G2 process specification)",
        "each gate: Cox W L (VDD - |Vt|) / VDD + 2 Cmiller W, in a stack 2 Cmiller W; pass within a factor 1.35 of Liberty",
    ]


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt ulsca_div23_conv CLK MC OUT VDD VSS\nCw0 CLK MC\nCw1 CLK MC lots\n.ends\n")
    with pytest.raises(characterise.CharacteriseError, match=r"cell\.spice:2: garbled capacitor: Cw0 CLK MC"):
        characterise.wiring_capacitance(netlist, "ulsca_div23_conv", ["CLK"])
    netlist.write_text(".subckt ulsca_div23_conv CLK MC OUT VDD VSS\nCw1 CLK MC lots\n.ends\n")
    with pytest.raises(characterise.CharacteriseError, match=r"cell\.spice:2: garbled capacitor"):
        characterise.wiring_capacitance(netlist, "ulsca_div23_conv", ["CLK"])
    with pytest.raises(characterise.CharacteriseError, match=r"nowhere\.spice: no such netlist"):
        characterise.wiring_capacitance(tmp_path / "nowhere.spice", "ulsca_div23_conv", ["CLK"])


@pytest.fixture
def prescaler_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    lines = ["* derived from the CDL"]
    for line in prescaler_schematic.read_text().splitlines():
        lines.append(("X" + line) if line.startswith("M") else line)
    (tmp_path / "cell.spice").write_text("\n".join(lines) + "\n")
    return tmp_path / "cell.spice"


def test_bench_refuses_a_prescaler_netlist_without_its_flip_flop_nets(prescaler_netlist):
    prescaler_netlist.write_text(prescaler_netlist.read_text().replace("S2B", "S2X"))
    with pytest.raises(characterise.CharacteriseError, match=r"has no net S2B"):
        characterise.bench_for("ulsca_div23_conv", corner(), "cell.spice", {})


def test_ic_state_moves_by_the_machine_on_one_clock_edge(prescaler_netlist, tmp_path):
    bench = characterise.bench_for("ulsca_div23_conv", corner(), "cell.spice", {})
    trials = []
    for state, mode in (((0, 1), 0), ((1, 0), 1)):
        one = characterise.prescaler_trial(bench, state, 0, mode, [("CLK", 0.0, 20e-12)], 1e-15)
        characterise.state_measures(bench, one, one.events[0][1] - 20e-12)
        trials.append(one)
    for one, (state, mode) in zip(trials, (((0, 1), 0), ((1, 0), 1))):
        values, = characterise.simulate(bench, [one], "one edge", tmp_path / f"session{state}")
        assert characterise.keeps(bench, values, CONVENTIONAL.next_state(state, mode), mode)


# the ratioed flip-flop

etspc_schematic = root / "cells/ulsca_etspc_dff/ulsca_etspc_dff.cdl"


def flip_flop_bench(cell="ulsca_etspc_dff"):
    return characterise.Bench(cell, characterise.CELLS[cell], corner(), "cell.spice", ["D", "CLK", "QN", "VDD", "VSS"], None, {})


def test_only_the_etspc_flip_flop_is_ratioed():
    assert characterise.CELLS["ulsca_etspc_dff"].ratioed
    assert not characterise.CELLS["ulsca_tspc_dff"].ratioed and not characterise.CELLS["ulsca_div23_conv"].ratioed


@pytest.mark.parametrize("limit", [50e-12, -30e-12])
def test_on_time_allows_a_push_out_of_a_tenth_of_the_reference_either_side_of_the_clock(limit):
    allowed = limit + characterise.PUSH_OUT * abs(limit)
    assert characterise.on_time(limit, limit)
    assert characterise.on_time(allowed - 1e-15, limit)
    assert not characterise.on_time(allowed + 1e-15, limit)
    assert not characterise.on_time(None, limit) and not characterise.on_time(limit, None)


def levels_at(times, start, moves):
    """The level of an input at each time, from its start and the times of its edges."""
    return [start ^ (sum(1 for at in moves if at < time) % 2) for time in times]


def fake_flip_flop(kind_name, boundary, delay):
    """A stand-in flip-flop whose output crosses 50 % delay after the clock, ahead of it where delay is negative.
    Setup: a D edge that leads the clock by more than boundary is taken. Hold: the old D is kept where its edge trails
    the clock by more than boundary. Within 20 ps of the boundary the output's edge is 10 ps late and a standing
    output dips by two thirds of the swing."""

    def respond(one):
        clocks = sorted(at for pin, at, _ in one.edges if pin == "CLK")
        rises = [at for at, level in zip(clocks, levels_at([at + 1e-15 for at in clocks], one.start["CLK"], clocks)) if level]
        moves = sorted(at for pin, at, _ in one.edges if pin == "D")
        clock = rises[-1]
        before = 1 - levels_at([rises[-2]], one.start["D"], moves)[0] if len(rises) > 1 else None
        taken, = levels_at([clock - boundary if kind_name == "setup" else clock + boundary], one.start["D"], moves)
        gaps = [clock - at if kind_name == "setup" else at - clock for pin, at, _ in one.events if pin == "D"]
        near = any(boundary < gap < boundary + 20e-12 for gap in gaps)
        level = 1 - taken
        crossing = clock + delay + 10e-12 * near if level != before else None
        return {"fin": 1.2 * level, "lo": 0.4 if level and near else 1.2 * level, "hi": 0.8 if not level and near else 1.2 * level,
                **{key: crossing for key in ("d1", "dn", "a1", "an", "b1", "bn")}}

    return respond


@pytest.mark.parametrize("kind_name, data_edge", [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)])
@pytest.mark.parametrize("delay", [60e-12, -30e-12])
def test_constraint_lands_just_past_the_fake_boundary_with_the_output_on_either_side_of_the_clock(kind_name, data_edge, delay):
    bench = flip_flop_bench()
    boundary = 80e-12 if kind_name == "setup" else -40e-12
    found = {}
    drive(characterise.constraint_task(bench, kind_name, data_edge, 20e-12, 20e-12, found, "key"), fake_flip_flop(kind_name, boundary, delay))
    assert boundary + 20e-12 <= found["key"] <= boundary + 20e-12 + 2 * characterise.RESOLUTION


@pytest.mark.parametrize("kind_name", ["setup", "hold"])
def test_constraint_steps_on_where_the_fine_step_moves_the_boundary(kind_name):
    bench = flip_flop_bench()
    boundary = 80e-12 if kind_name == "setup" else -40e-12
    coarse, fine = fake_flip_flop(kind_name, boundary, 60e-12), fake_flip_flop(kind_name, boundary + 6e-12, 60e-12)
    steps = set()

    def respond(one):
        steps.add(one.step)
        if one.step:
            return fine(one)
        # an output that ends 3 mV inside its bound, which leaves the coarse verdict in doubt
        values = coarse(one)
        return values | {"fin": 0.117 if values["fin"] < 0.6 else 1.083}

    found = {}
    drive(characterise.constraint_task(bench, kind_name, 1, 20e-12, 20e-12, found, "key"), respond)
    assert steps == {0.0, characterise.FINE_STEP}
    assert boundary + 26e-12 <= found["key"] <= boundary + 26e-12 + 2 * characterise.RESOLUTION


def test_constraint_references_are_races_with_the_data_a_step_clear_of_the_clock():
    bench = flip_flop_bench()
    asked = []

    def respond(one):
        asked.append(one)
        return fake_flip_flop("setup", 80e-12, 60e-12)(one)

    drive(characterise.constraint_task(bench, "setup", 1, 20e-12, 20e-12, {}, "key"), respond)
    first, second = asked[:2]
    for one in (first, second):
        (data, at_data, _), (clock, at_clock, _) = one.events
        assert (data, clock) == ("D", "CLK") and at_clock - at_data == pytest.approx(characterise.STEP, rel=1e-9, abs=0)
    assert first.info["switching"] and not second.info["switching"]
    path = [[edge for edge in one.edges if edge[1] < one.watch] for one in (first, asked[2])]
    assert first.start == asked[2].start and path[0] == path[1] and path[0]


@pytest.mark.parametrize("delay", [60e-12, -30e-12])
def test_pulse_lands_just_past_the_fake_boundary_with_the_output_on_either_side_of_the_clock(delay):
    bench = flip_flop_bench()

    def respond(one):
        edges = [at for pin, at, _ in one.events if pin == "CLK"]
        wide = len(edges) == 1 or edges[1] - edges[0] >= 90e-12
        stored = 1 - levels_at([0.0], one.start["D"], [])[0]
        crossing = edges[0] + delay if wide else None
        return {"fin": 1.2 * (1 - stored if wide else stored), "lo": 0.0, "hi": 1.2, **{key: crossing for key in ("d1", "dn", "a1", "an", "b1", "bn")}}

    found = {}
    drive(characterise.pulse_task(bench, True, 20e-12, 1, found, "key"), respond)
    assert 90e-12 <= found["key"] <= 90e-12 + 2 * characterise.RESOLUTION


def test_ratioed_charge_loses_the_end_current_over_the_simulated_span():
    values = {"q_vdd": -3e-15, "i_vdd": -50e-6, "s_vdd": 2.0e-9}
    for cell, span in (("ulsca_etspc_dff", 2.0e-9), ("ulsca_tspc_dff", None)):
        bench = flip_flop_bench(cell)
        one = characterise.trial(bench.inputs, characterise.stored_path(bench, 1, 0, 1), [("CLK", 0.0, 20e-12)], 1e-15)
        characterise.charge_measures(bench, one, "vdd")
        span = span or characterise.finish(one) - one.saved
        assert ("s_vdd" in one.measures) == bench.kind.ratioed
        assert characterise.delivered(values, one, "vdd") == pytest.approx(-(-3e-15 + 50e-6 * span), rel=1e-6, abs=0)


def test_ratioed_charge_without_its_span_fails():
    bench = flip_flop_bench()
    one = characterise.trial(bench.inputs, characterise.stored_path(bench, 1, 0, 1), [("CLK", 0.0, 20e-12)], 1e-15)
    characterise.charge_measures(bench, one, "vdd")
    with pytest.raises(characterise.CharacteriseError, match=r"run\.log: ngspice printed no measurement m0_s_vdd"):
        characterise.parse("m0_q_vdd = -1e-15\nm0_i_vdd = -5e-05\n", [one], "run.log")
    with pytest.raises(characterise.CharacteriseError, match=r"run\.log:3: garbled measurement line"):
        characterise.parse("m0_q_vdd = -1e-15\nm0_i_vdd = -5e-05\nm0_s_vdd = 2.0.1e-09\n", [one], "run.log")


def test_exact_edges_round_their_corners_to_a_tenth_of_a_femtosecond(monkeypatch, tmp_path):
    edges = [("CLK", 4e-9, 50e-12)]
    assert characterise.pwl(0, edges, "CLK", 1.2, exact=True).split()[2:6] == ["3.9583333e-09", "0", "4.0416667e-09", "1.2"]
    assert characterise.pwl(0, edges, "CLK", 1.2).split()[2:6] == ["3.95833333333e-09", "0", "4.04166666667e-09", "1.2"]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    for cell, corner_text in (("ulsca_etspc_dff", "1.9583333e-09"), ("ulsca_tspc_dff", "1.95833333333e-09")):
        bench = flip_flop_bench(cell)
        one = characterise.trial(bench.inputs, characterise.stored_path(bench, 1, 0, 1), [("CLK", 0.0, 50e-12)], 1e-15)
        later = characterise.trial(bench.inputs, characterise.stored_path(bench, 0, 0, 0), [("CLK", 0.0, 50e-12)], 1e-15)
        text = characterise.deck(bench, [one, later], "two edges")
        clock = [line for line in text.splitlines() if line.startswith(("vclk", "alter @vclk"))]
        assert len(clock) == 2 and all(f" {corner_text} " in line for line in clock)


@pytest.fixture
def etspc_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "ROOT", tmp_path)
    lines = ["* derived from the CDL"]
    for line in etspc_schematic.read_text().splitlines():
        lines.append(("X" + line) if line.startswith("M") else line)
    (tmp_path / "cell.spice").write_text("\n".join(lines) + "\n")
    return characterise.bench_for("ulsca_etspc_dff", corner(), "cell.spice", {})


def test_a_ratioed_edge_counts_its_charge_over_the_span_that_ngspice_saved(etspc_bench, tmp_path):
    bench = etspc_bench
    one = characterise.trial(bench.inputs, characterise.stored_path(bench, 0, 0, 0), [("CLK", 0.0, 20e-12)], 1e-15)
    one.info["reference"] = one.events[0][1]
    characterise.edge_measures(bench, one, 1, one.watch)
    characterise.charge_measures(bench, one, "vdd")
    values, = characterise.simulate(bench, [one], "one edge", tmp_path / "session")
    whole = characterise.finish(one) - one.saved
    assert whole - one.longest <= values["s_vdd"] <= whole
    assert values["i_vdd"] < -10e-6 and math.isfinite(characterise.delivered(values, one, "vdd"))


# the merged prescaler

MERGED_NETS = ("s1a", "s2a", "s3", "s1b", "s2b", "q2", "n2a", "n3a")


def merged_bench():
    return characterise.Bench("ulsca_div23_merged", MERGED, corner(), "cell.spice", ["CLK", "MC", "OUT", "VDD", "VSS"], None, {}, MERGED_NETS)


def test_merged_machine_divides_by_two_and_three_from_every_state():
    for mode, period in ((1, 2), (0, 3)):
        for start in ((0, 0), (0, 1), (1, 0), (1, 1)):
            state, outputs = start, []
            for _ in range(12):
                state = MERGED.next_state(state, mode)
                outputs.append(state[1])
            assert all(outputs[at] == outputs[at + period] for at in range(2, len(outputs) - period))
            assert sum(outputs[2:2 + period]) == period - 1
    assert MERGED.reachable == ((0, 1), (1, 0), (1, 1))
    assert CONVENTIONAL.reachable == ((0, 0), (0, 1), (1, 0))


def test_merged_machine_follows_its_netlist_equations():
    # S3 = Q1 & !MC with Q1 = !IQ1, Q2 samples NOR(S3, Q2) with Q2 = !IQ2, and D1 = OUT = IQ2
    for first, second, mode in ((a, b, m) for a in (0, 1) for b in (0, 1) for m in (0, 1)):
        s3, q2 = (1 - first) and not mode, 1 - second
        assert MERGED.next_state((first, second), mode) == (second, 1 - int(not (s3 or q2)))


def test_merged_mc_decides_only_after_out_rose():
    assert characterise.deciding_states(MERGED) == [(0, 1)]
    assert MERGED.next_state((1, 0), 0)[1] == 1 and MERGED.next_state((1, 0), 1)[1] == 1
    assert MERGED.window == {"setup": 0, "hold": 1} and CONVENTIONAL.window is None
    assert characterise.clock_edge(MERGED, "setup") == "falling" and characterise.clock_edge(MERGED, "hold") == "rising"
    assert characterise.clock_edge(CONVENTIONAL, "setup") == "rising" and characterise.clock_edge(characterise.CELLS["ulsca_tspc_dff"], "setup") == "rising"


def test_merged_s3_shows_the_state_only_with_mc_low():
    assert characterise.expected_levels(MERGED, (0, 1), 0) == {"": 1, "q1_": 1, "q2_": 0}
    assert characterise.expected_levels(MERGED, (0, 1), 1) == {"": 1, "q2_": 0}
    assert characterise.expected_levels(CONVENTIONAL, (0, 1), 1) == {"": 1, "q1_": 1, "q2_": 0}
    initial, _ = characterise.holding(merged_bench(), (0, 1), 0, 1)
    assert initial["xdut.s3"] == 0.0 and initial["xdut.q2"] == 0.0
    initial, _ = characterise.holding(merged_bench(), (0, 1), 0, 0)
    assert initial["xdut.s3"] == 1.2


def constraint_run(kind_name, mode_edge, bench, boundary):
    """Drives one constraint task against a stand-in whose cell takes MC as captured once MC leads its timing clock
    edge by more than boundary (setup) or trails it by more than boundary (hold). Returns the found limit and the
    trials."""
    kind = bench.kind
    captured = mode_edge if kind_name == "setup" else 1 - mode_edge
    seen = []

    def respond(one):
        seen.append(one)
        clocks = sorted(at for pin, at, _ in one.events if pin == "CLK")
        moves = [at for pin, at, _ in one.events if pin == "MC"]
        timed = clocks[-2] if kind_name == "setup" else clocks[-1]
        if not moves:
            taken = captured
        else:
            gap = timed - moves[0] if kind_name == "setup" else moves[0] - timed
            taken = captured if gap > boundary else 1 - captured
        level = kind.next_state((0, 1), taken)[1]
        stored = clocks[-1]
        return {"lo": 1.2 * level, "hi": 1.2 * level, "fin": 1.2 * level} | {
            key: (stored + 100e-12 if level != 1 else None) for key in ("d1", "dn", "a1", "an", "b1", "bn")}

    found = {}
    drive(characterise.prescaler_constraint_task(bench, kind_name, mode_edge, 20e-12, 20e-12, found, "key"), respond)
    return found["key"], seen


def test_merged_setup_is_timed_against_the_falling_clock():
    bench = merged_bench()
    for boundary in (30e-12, -40e-12):
        limit, seen = constraint_run("setup", MERGED.window["setup"], bench, boundary)
        assert limit == pytest.approx(boundary, abs=characterise.RESOLUTION)
        for one in seen:
            # the predecessor (1, 0) is set with the clock high, the clock falls, and a rising edge stores (0, 1)
            assert one.start["CLK"] == 1 and stored_state(one, "xdut.s3") == (1, 0)
            clocks = sorted(at for pin, at, _ in one.events if pin == "CLK")
            assert len(clocks) == 3 and one.events[0][0] == "CLK"
            assert clocks[1] - clocks[0] == pytest.approx(characterise.STEP) and clocks[2] - clocks[1] == pytest.approx(characterise.STEP)
            assert one.info["reference"] == clocks[2]


def test_merged_hold_is_timed_against_the_rising_clock():
    bench = merged_bench()
    for boundary in (-20e-12, 25e-12):
        limit, seen = constraint_run("hold", MERGED.window["hold"], bench, boundary)
        assert limit == pytest.approx(boundary, abs=characterise.RESOLUTION)
        for one in seen:
            # the predecessor (1, 0) is set with the clock high, the clock falls, a rising edge stores (0, 1), the
            # clock falls again and the timed edge rises, every edge of the clock's slew
            assert one.start["CLK"] == 1 and one.edges[0][0] == "CLK" and stored_state(one, "xdut.s3") == (1, 0)
            clocks = [(at, slew) for pin, at, slew in one.events if pin == "CLK"]
            assert len(clocks) == 3 and all(slew == 20e-12 for _, slew in clocks)
            assert [later - at for (at, _), (later, _) in zip(clocks, clocks[1:])] == pytest.approx([characterise.STEP] * 2)
            assert one.info["reference"] == clocks[2][0] and one.step in (0.0, characterise.CONSTRAINT_STEP)


@pytest.mark.parametrize("moved", [5e-12, -5e-12])
def test_merged_hold_is_confirmed_at_the_confirming_step(moved):
    """The stand-in's boundary lies moved later at CONSTRAINT_STEP than at signoff's step: a later one is searched
    on at the confirming step, and an earlier one leaves the figure that the coarse search found."""
    bench = merged_bench()
    boundary, seen = -20e-12, []

    def respond(one):
        seen.append(one.step)
        clocks = sorted(at for pin, at, _ in one.events if pin == "CLK")
        moves = [at for pin, at, _ in one.events if pin == "MC"]
        taken = 0 if not moves or moves[0] - clocks[-1] > boundary + (moved if one.step else 0.0) else 1
        level = MERGED.next_state((0, 1), taken)[1]
        return {"lo": 1.2 * level, "hi": 1.2 * level, "fin": 1.2 * level} | {
            key: (clocks[-1] + 100e-12 if level != 1 else None) for key in ("d1", "dn", "a1", "an", "b1", "bn")}

    found = {}
    drive(characterise.prescaler_constraint_task(bench, "hold", 1, 20e-12, 20e-12, found, "key"), respond)
    assert set(seen) == {0.0, characterise.CONSTRAINT_STEP}
    if moved > 0:
        assert boundary + moved <= found["key"] <= boundary + moved + 2 * characterise.RESOLUTION
        assert seen.count(characterise.CONSTRAINT_STEP) > 2
    else:
        assert boundary <= found["key"] <= boundary + characterise.RESOLUTION
        assert seen.count(characterise.CONSTRAINT_STEP) == 2


def test_conventional_constraint_stores_its_state_on_a_clock_of_the_table_slew():
    bench = prescaler_bench()
    seen = []

    def respond(one):
        seen.append(one)
        return state_values({"": 1}) | {key: clock_edges(one)[-1] + 100e-12 for key in ("d1", "dn", "a1", "an", "b1", "bn")}

    slew = 1.5e-9
    try:
        drive(characterise.prescaler_constraint_task(bench, "hold", 1, slew, 20e-12, {}, "key"), respond)
    except characterise.CharacteriseError:
        pass
    assert seen
    for one in seen:
        # (0, 1) leads to the deciding state (1, 0) at either MC level
        assert stored_state(one) == (0, 1)
        clocks = [(at, edge) for pin, at, edge in one.events if pin == "CLK"]
        assert len(clocks) == 3 and all(edge == slew for _, edge in clocks)
        phase = characterise.ramp(slew) + characterise.STEP / 2
        assert [later - at for (at, _), (later, _) in zip(clocks, clocks[1:])] == pytest.approx([phase] * 2)
        assert one.step == 0.0 and characterise.CONSTRAINT_STEP < one.longest


def test_slow_clock_stretches_the_falling_setup_trial():
    bench = merged_bench()
    seen = []

    def respond(one):
        seen.append(one)
        return {"lo": 1.2, "hi": 1.2, "fin": 1.2} | {key: None for key in ("d1", "dn", "a1", "an", "b1", "bn")}

    slew = 1.5e-9
    try:
        drive(characterise.prescaler_constraint_task(bench, "setup", 0, slew, 20e-12, {}, "key"), respond)
    except characterise.CharacteriseError:
        pass
    clocks = sorted(at for pin, at, _ in seen[0].events if pin == "CLK")
    assert clocks[1] - clocks[0] == pytest.approx(characterise.ramp(slew) + characterise.STEP / 2)
    assert clocks[2] - clocks[1] == pytest.approx(characterise.ramp(slew) + characterise.STEP / 2)


def synthetic_merged_entry():
    entry = synthetic_prescaler_entry()
    entry["kind"] = MERGED
    entry["setup"] = {edge: [[60e-12] * 3] * 3 for edge in ("rise", "fall")}
    entry["hold"] = {edge: [[-30e-12] * 3] * 3 for edge in ("rise", "fall")}
    return entry


def merged_liberty_text():
    return liberty.write(characterise.library_group(corner(), {"ulsca_div23_merged": synthetic_merged_entry()})) + "\n"


def test_merged_liberty_states_the_mc_window():
    cell = liberty.parse(merged_liberty_text()).first("cell", "ulsca_div23_merged")
    timings = {group.get("timing_type"): group for group in cell.first("pin", "MC").all("timing")}
    assert sorted(timings) == ["hold_rising", "setup_falling"]
    for timing_type, value in (("setup_falling", 0.06), ("hold_rising", -0.03)):
        group = timings[timing_type]
        assert group.get("related_pin") == "CLK"
        for edge in ("rise", "fall"):
            assert group.table(f"{edge}_constraint")[2][1][1] == pytest.approx(value, rel=1e-6, abs=0)
    rows = cell.first("statetable").get("table").split(",\n")
    assert rows[:4] == ["R L : L L : L H", "R L : L H : H H", "R L : H L : L H", "R L : H H : H L"]
    assert rows[4:8] == ["R H : L L : L H", "R H : L H : H L", "R H : H L : L H", "R H : H H : H L"]


def test_window_entry_takes_each_side_from_its_own_mc_edge():
    results = {"constraint_slews": [1e-11, 1e-10, 1e-9], "clock_slews": [1e-11, 3e-11, 1e-10, 3e-10, 1e-9], "limit": 1e-9,
               "slews": [1e-11], "loads": [1e-15], "arcs": {}, "inputs": {},
               "leakage": {}, "pulse": {(high, i, 0): 50e-12 for high in (True, False) for i in range(3)}}
    results["setup"] = {(0, i, j): (10 * i + j) * 1e-12 for i in range(5) for j in range(3)} | {(1, 1, 1): 99e-12}
    results["hold"] = {(1, i, j): -(10 * i + j) * 1e-12 for i in range(5) for j in range(3)} | {(0, 1, 1): 99e-12}
    entry = characterise.entry_for(MERGED, 1.0, results)
    assert entry["setup"]["rise"] == entry["setup"]["fall"] == [[(10 * i + j) * 1e-12 for j in range(3)] for i in range(5)]
    assert entry["hold"]["rise"] == entry["hold"]["fall"] == [[-(10 * i + j) * 1e-12 for j in range(3)] for i in range(5)]
    with pytest.raises(KeyError):
        characterise.entry_for(MERGED, 1.0, {**results, "setup": {(1, i, j): 0.0 for i in range(3) for j in range(3)}})


def test_conventional_liberty_times_both_mc_edges_against_the_rising_clock():
    cell = liberty.parse(prescaler_liberty_text()).first("cell", "ulsca_div23_conv")
    timings = [group.get("timing_type") for group in cell.first("pin", "MC").all("timing")]
    assert timings == ["setup_rising", "hold_rising"]


def test_corner_library_follows_the_configuration():
    assert characterise.corner_library("tt") == characterise.ROOT / "lib/ulsca_typ_1p20V_25C.lib"
    assert characterise.corner_library("ss", "build/lib") == characterise.ROOT / "build/lib/ulsca_slow_1p08V_125C.lib"
    with pytest.raises(characterise.CharacteriseError, match="no corner nokit"):
        characterise.corner_library("nokit")


def test_a_trial_with_a_step_of_its_own_runs_at_that_step(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    bench = flip_flop_bench("ulsca_tspc_dff")
    one = characterise.trial(bench.inputs, characterise.stored_path(bench, 1, 0, 1), [("CLK", 0.0, 20e-12)], 1e-15)
    fine = dataclasses.replace(one, step=characterise.FINE_STEP)
    lines = [line for line in characterise.deck(bench, [one, fine], "steps").splitlines() if line.startswith("tran ")]
    assert lines[0].endswith(f" {one.longest:.6g}") and lines[1].endswith(" 1e-12") and lines[1].startswith("tran 1e-13 ")
    assert characterise.signature(one) != characterise.signature(fine)


def test_a_constraint_far_from_its_limits_runs_no_fine_trial():
    steps = set()

    def respond(one):
        steps.add(one.step)
        return fake_flip_flop("setup", 80e-12, 60e-12)(one)

    drive(characterise.constraint_task(flip_flop_bench(), "setup", 1, 20e-12, 20e-12, {}, "key"), respond)
    assert steps == {0.0}


@pytest.mark.parametrize("level, delay, doubtful", [
    (0.0, 60e-12, False), (0.1139, 60e-12, False), (0.1141, 60e-12, True), (1.2, 60e-12, False),
    (0.0, 65.8e-12, False), (0.0, 65.9e-12, True), (0.0, None, True)])
def test_doubt_lies_within_a_share_of_vdd_of_the_level_bound_and_of_the_reference_of_the_push_out_bound(level, delay, doubtful):
    bench = flip_flop_bench()
    one = characterise.trial(bench.inputs, characterise.stored_path(bench, 1, 0, 1), [("CLK", 0.0, 20e-12)], 1e-15)
    one.info = {"reference": 1e-9}
    values = {"fin": level, "dn": None if delay is None else 1e-9 + delay}
    # a low output with the bound at 0.12 V and doubt below 6 mV from it; a 60 ps reference allows 66 ps, doubt within 0.12 ps
    assert characterise.doubtful(bench, values, one, 0 if level < 0.6 else 1, 60e-12) == doubtful


def test_only_a_window_takes_every_slew_on_the_clock_axis_of_its_constraints():
    slews, constraint_slews = [1e-11, 3e-11, 1e-10, 3e-10, 1e-9], [1e-11, 1e-10, 1e-9]
    assert characterise.clock_axis(MERGED, slews, constraint_slews) == slews
    for cell in ("ulsca_tspc_dff", "ulsca_etspc_dff", "ulsca_div23_conv"):
        assert characterise.clock_axis(characterise.CELLS[cell], slews, constraint_slews) == constraint_slews
