import itertools

import numpy
import pytest

from ulsca import bench, cdl, characterise, leakage_check
from conftest import root

cases = root / "tests/cases"
etspc = cdl.subckt(root / "cells/ulsca_etspc_dff/ulsca_etspc_dff.cdl", "ulsca_etspc_dff")
tspc = cdl.subckt(root / "cells/ulsca_tspc_dff/ulsca_tspc_dff.cdl", "ulsca_tspc_dff")
rails = {"VDD": 1.2, "VSS": 0.0}
etspc_held = {"D": 1.2, "CLK": 1.2, "QN": 0.0, "S1": 0.0, "S2": 1.156} | rails
tspc_held = {"D": 0.0, "CLK": 1.2, "QN": 0.0, "p1": 1.2, "S1": -0.123, "S2": 1.132, "n2": 0.0, "n3": 0.0} | rails


def names(fed):
    return [(device.name, side) for device, side in fed]


def test_levels_of_a_when():
    assert leakage_check.levels_of("D & !CLK & QN") == {"D": 1, "CLK": 0, "QN": 1}
    with pytest.raises(leakage_check.CheckError, match="is not a pin"):
        leakage_check.levels_of("D | CLK")


def test_etspc_off_devices_fed_by_the_supply():
    assert names(leakage_check.fed_devices(etspc, etspc_held, 1.2)) == [("MP1", "source"), ("MP3", "source")]


def test_off_device_that_charges_a_floating_low_net_counts_and_one_that_drains_a_floating_high_net_does_not():
    # MP2 feeds S1, which floats low, from p1; MN2 drains S2, which floats high, and the supply gives nothing to that
    assert names(leakage_check.fed_devices(tspc, tspc_held, 1.2)) == [("MP2", "source"), ("MP4", "source")]


def test_net_without_a_level_is_refused():
    held = dict(etspc_held)
    del held["S2"]
    with pytest.raises(leakage_check.CheckError, match="no level for net S2"):
        leakage_check.fed_devices(etspc, held, 1.2)


def test_net_joined_to_both_rails_is_refused():
    # S2 low turns MP3 on against MN3, the ratioed state that draws static current by design
    with pytest.raises(leakage_check.CheckError, match="joins a net"):
        leakage_check.fed_devices(etspc, etspc_held | {"S2": 0.0}, 1.2)


def test_deck_feeds_a_pmos_well_from_the_supply_and_an_nmos_drain():
    nmos = cdl.Device("MN9", "out", "g", "VSS", "VSS", "sg13_lv_nmos", "0.74u", "0.13u")
    pmos = etspc.devices["MP3"]
    text = leakage_check.device_deck(characterise.corners(characterise.read_config(cases / "corners_good.toml"))[0], {},
                                     [(pmos, "source"), (nmos, "drain")], etspc_held | {"out": 1.2, "g": 0.0})
    assert "x0 d0 g0 s0 s0 sg13_lv_pmos w=1.24u l=0.13u m=1" in text
    assert "vs0 s0 0 1.2" in text and "vg0 g0 0 1.156" in text and "vd0 d0 0 0" in text
    assert "x1 d1 g1 s1 b1 sg13_lv_nmos" in text and "vb1 b1 0 0" in text and "vd1 d1 0 1.2" in text
    assert "print -i(vs0)" in text and "print -i(vd1)" in text


def test_currents_are_read_in_order():
    assert leakage_check.currents("-i(vs1) = 2.0e-12\n-i(vd0) = 5.0e-11\n", 2, "log") == [5e-11, 2e-12]


@pytest.mark.parametrize("text, says", [("-i(vs0) = 5.0e-11\n", "no current printed for device 1"),
                                        ("-i(vs0) = 5.0e-11\n-i(vs1) = 1.2.3\n", "garbled current")])
def test_missing_or_garbled_current_is_refused(text, says):
    with pytest.raises(leakage_check.CheckError, match=says):
        leakage_check.currents(text, 2, "log")


def library(path, unit="1pW", entries=(("D & CLK & !QN", 200.0),)):
    groups = "\n".join(f'    leakage_power () {{ when : "{when}"; value : {value}; related_pg_pin : VDD; }}' for when, value in entries)
    path.write_text(f'library (test) {{\n  leakage_power_unit : "{unit}";\n  cell (ulsca_etspc_dff) {{\n{groups}\n  }}\n}}\n')
    return path


@pytest.mark.parametrize("unit, scale", [("1pW", 1e-12), ("1nW", 1e-9), ("10pW", 1e-11)])
def test_stated_leakage_takes_the_unit(tmp_path, unit, scale):
    path = library(tmp_path / "a.lib", unit)
    assert leakage_check.stated_leakage(path, "ulsca_etspc_dff", "D & CLK & !QN") == pytest.approx(200 * scale)


@pytest.mark.parametrize("unit, entries, says", [
    ("1pW", (), "0 leakage_power groups"),
    ("1pW", (("D & CLK & !QN", 1.0), ("D & CLK & !QN", 2.0)), "2 leakage_power groups"),
    ("1 parsec", (("D & CLK & !QN", 1.0),), "leakage_power_unit"),
])
def test_missing_repeated_or_garbled_leakage_is_refused(tmp_path, unit, entries, says):
    with pytest.raises(leakage_check.CheckError, match=says):
        leakage_check.stated_leakage(library(tmp_path / "a.lib", unit, entries), "ulsca_etspc_dff", "D & CLK & !QN")


def test_missing_library_is_refused(tmp_path):
    with pytest.raises(leakage_check.CheckError, match="no Liberty file"):
        leakage_check.stated_leakage(tmp_path / "none.lib", "ulsca_etspc_dff", "D & CLK & !QN")


@pytest.mark.parametrize("ratio, agree", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_agreement_band(tmp_path, monkeypatch, ratio, agree):
    # the second method sums two devices of 40 and 60 pA at 1.2 V to 120 pW
    monkeypatch.setattr(leakage_check, "held_levels", lambda *args: {net.lower(): volts for net, volts in etspc_held.items()})
    monkeypatch.setattr(leakage_check, "simulate", lambda text, work, name: "-i(vs0) = 4.0e-11\n-i(vs1) = 6.0e-11\n")
    path = library(tmp_path / "a.lib", entries=(("D & CLK & !QN", 120.0 * ratio),))
    corner = characterise.corners(characterise.read_config(cases / "corners_good.toml"))[0]
    found, lines = leakage_check.check("ulsca_etspc_dff", "D & CLK & !QN", corner, {}, path, tmp_path)
    assert found is agree
    assert "VDD times their sum: 120 pW" in lines[-1]


def test_negative_device_current_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(leakage_check, "held_levels", lambda *args: {net.lower(): volts for net, volts in etspc_held.items()})
    monkeypatch.setattr(leakage_check, "simulate", lambda text, work, name: "-i(vs0) = 4.0e-11\n-i(vs1) = -6.0e-11\n")
    corner = characterise.corners(characterise.read_config(cases / "corners_good.toml"))[0]
    with pytest.raises(leakage_check.CheckError, match="where an off current is positive"):
        leakage_check.check("ulsca_etspc_dff", "D & CLK & !QN", corner, {}, library(tmp_path / "a.lib"), tmp_path)


def test_library_without_the_cell_is_refused(tmp_path):
    with pytest.raises(leakage_check.CheckError, match="no cell ulsca_tspc_dff"):
        leakage_check.stated_leakage(library(tmp_path / "a.lib"), "ulsca_tspc_dff", "D & CLK & !QN")


def test_deck_numbers_devices_from_its_first():
    pmos = etspc.devices["MP3"]
    text = leakage_check.device_deck(characterise.corners(characterise.read_config(cases / "corners_good.toml"))[0], {},
                                     [(pmos, "source")], etspc_held, first=3)
    assert "x3 d3 g3 s3 s3 sg13_lv_pmos" in text and "print -i(vs3)" in text and "x0 " not in text
    assert ".option klu abstol=1e-16 reltol=1e-6" in text
    assert leakage_check.currents("-i(vs3) = 5.0e-11\n", 4, "log", 3) == [5e-11]
    with pytest.raises(leakage_check.CheckError, match="no current printed for device 3"):
        leakage_check.currents("-i(vs0) = 5.0e-11\n", 4, "log", 3)


@pytest.mark.parametrize("agree, listed, passed, says", [
    (True, False, True, ""),
    (False, False, False, ""),
    (False, True, True, "a listed miss, which does not fail the check"),
    (True, True, False, "take it off the list"),
])
def test_listed_miss_is_reported_and_an_agreeing_one_fails(agree, listed, passed, says):
    misses = {("ulsca_tspc_dff", "!D & CLK & !QN"): "a reason"} if listed else {}
    found, verdict = leakage_check.judged("ulsca_tspc_dff", "!D & CLK & !QN", agree, misses)
    assert found == passed and says in verdict


def test_every_listed_miss_is_a_checked_state():
    assert set(leakage_check.misses) <= set(leakage_check.checked)


def test_stepping_failure_is_no_operating_point(tmp_path, monkeypatch):
    from ulsca import hand_power
    import subprocess

    class Done:
        returncode = 0

    def fake(*args, **kwargs):
        kwargs["stdout"].write("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\n"
                               "-i(vs0) = -2.2e-09\n")
        return Done()

    monkeypatch.setattr(subprocess, "run", fake)
    with pytest.raises(leakage_check.CheckError, match="did not converge"):
        leakage_check.simulate("* deck\n", tmp_path)


# the stand-in for signoff's leakage items

corners = {corner.name: corner for corner in characterise.corners(characterise.read_config(cases / "corners_good.toml"))}
standin_library = cases / "leakage_standin.lib"


def items_of(name):
    return leakage_check.standing_items((cases / name).read_text(), list(corners), characterise.CELLS, name)


def test_pending_rows_give_the_leakage_tool_items_in_order():
    items, problems = items_of("leakage_pending.txt")
    assert problems == []
    assert [item.name for item in items][:2] == ["ulsca_tspc_dff/tt/leakage/D&CLK&!QN", "ulsca_tspc_dff/tt/leakage/!D&CLK&QN"]
    assert len(items) == 10 and "ulsca_tspc_dff/tt/leakage/!D&CLK&!QN" not in [item.name for item in items]


@pytest.mark.parametrize("row, says", [
    ("ulsca_tspc_dff/leakage/D&CLK&!QN", "is not a leakage item"),
    ("ulsca_nand9/tt/leakage/A&B&Y", "ulsca_nand9, which is no cell of the library"),
    ("ulsca_tspc_dff/ff/leakage/D&CLK&!QN", "the corner ff, which the configuration lacks"),
    ("ulsca_tspc_dff/tt/leakage/D|CLK|QN", "is not a leakage item"),
])
def test_garbled_row_unknown_cell_and_unknown_corner_fail(row, says):
    _, problems = items_of("leakage_pending_bad.txt")
    assert len(problems) == 4
    assert any(row in problem and says in problem for problem in problems)


def test_every_corner_row_stands_for_each_configured_corner():
    items, _ = items_of("leakage_pending_bad.txt")
    assert [(item.name, item.row) for item in items] == [
        ("ulsca_etspc_dff/tt/leakage/D&CLK&!QN", "ulsca_etspc_dff/*/leakage/D&CLK&!QN"),
        ("ulsca_etspc_dff/ss/leakage/D&CLK&!QN", "ulsca_etspc_dff/*/leakage/D&CLK&!QN")]


def test_problem_rows_fail_the_stand_in(tmp_path):
    good, lines = leakage_check.stand_in([], ["a problem"], {}, corners, {}, tmp_path, 2)
    assert not good and lines == ["FAIL: a problem"]


def test_stated_leakage_reads_the_when_without_spaces():
    assert leakage_check.stated_leakage(standin_library, "ulsca_tspc_dff", "D&CLK&!QN") == pytest.approx(1e-9)


def whens(cell):
    kind = characterise.CELLS[cell]
    return ["&".join(f"{'' if level else '!'}{pin}" for pin, level in zip(kind.inputs + [kind.output], levels))
            for levels in itertools.product((0, 1), repeat=3)]


def rising_levels(plan, clock, pin):
    """The pin's level at each rising clock edge of the plan's path."""
    vectors = [dict(vector) for vector in plan.path]
    return tuple(after[pin] for before, after in zip(vectors, vectors[1:]) if after[clock] and not before[clock])


@pytest.mark.parametrize("machine", [characterise.CONVENTIONAL, characterise.MERGED])
def test_synchronising_sequence_brings_every_start_state_to_one(machine):
    levels, state = characterise.synchronising(machine)
    assert len(levels) == 3 and levels[0] == 1
    for start in itertools.product((0, 1), repeat=2):
        assert characterise.machine_state(machine, start, levels) == state


@pytest.mark.parametrize("cell", ["ulsca_div23_conv", "ulsca_div23_merged"])
def test_each_plan_leads_every_start_state_to_the_wanted_state(cell):
    kind = characterise.CELLS[cell]
    synced, _ = characterise.synchronising(kind)
    for clock, mode, out in itertools.product((0, 1), repeat=3):
        plans = leakage_check.plans_of(cell, f"{'' if clock else '!'}CLK&{'' if mode else '!'}MC&{'' if out else '!'}OUT")
        assert sorted(plan.state for plan in plans) == [state for state in kind.reachable if state[1] == out]
        for plan in plans:
            levels = rising_levels(plan, "CLK", "MC")
            assert levels[:characterise.WARM_UP + len(synced)] == (1,) * characterise.WARM_UP + synced
            for start in itertools.product((0, 1), repeat=2):
                assert characterise.machine_state(kind, start, levels) == plan.state
            assert plan.path[-1] == (("CLK", clock), ("MC", mode))


@pytest.mark.parametrize("cell", ["ulsca_tspc_dff", "ulsca_etspc_dff", "ulsca_div23_conv", "ulsca_div23_merged"])
def test_stand_in_takes_the_characterisers_vectors(cell):
    kind = characterise.CELLS[cell]
    for when in whens(cell):
        levels = leakage_check.levels_of(when.replace("&", " & "))
        for plan in leakage_check.plans_of(cell, when):
            if isinstance(kind, characterise.Prescaler):
                path = characterise.reaching_path(kind, plan.state, levels["CLK"], levels["MC"])
            else:
                path = characterise.switched_path(kind, levels["QN"], levels["CLK"], levels["D"])
            start, edges, _ = leakage_check.timing(plan, kind.clock)
            replayed, now = [dict(start)], dict(start)
            for pin, _, level in edges:
                now[pin] = level
                replayed.append(dict(now))
            assert replayed == path


def test_merged_cell_shows_flip_flop_1_only_with_mc_low():
    high = leakage_check.plans_of("ulsca_div23_merged", "CLK&MC&OUT")
    low = leakage_check.plans_of("ulsca_div23_merged", "CLK&!MC&OUT")
    assert {plan.state: plan.wanted for plan in high} == {(0, 1): (("OUT", 1), ("Q2", 0)), (1, 1): (("OUT", 1), ("Q2", 0))}
    assert {plan.state: plan.wanted for plan in low} == {(0, 1): (("OUT", 1), ("S3", 1), ("Q2", 0)),
                                                         (1, 1): (("OUT", 1), ("S3", 0), ("Q2", 0))}


def test_flip_flop_plan_switches_the_output_at_the_last_edge_and_leaves_the_inputs_at_the_state():
    plan, = leakage_check.plans_of("ulsca_tspc_dff", "!D&!CLK&QN")
    assert rising_levels(plan, "CLK", "D") == (1, 0) and plan.path[-1] == (("D", 0), ("CLK", 0)) and plan.wanted == (("QN", 1),)
    plan, = leakage_check.plans_of("ulsca_tspc_dff", "!D&CLK&!QN")
    assert rising_levels(plan, "CLK", "D") == (0, 1) and plan.path[-1] == (("D", 0), ("CLK", 1)) and plan.wanted == (("QN", 0),)
    assert leakage_check.described(plan, "CLK") == "D at the rising edges 0 1, then 0, CLK stopped high"


@pytest.mark.parametrize("cell, when", [("ulsca_tspc_dff", "D&CLK"), ("ulsca_tspc_dff", "D&MC&QN"), ("ulsca_div23_conv", "CLK&MC&QN")])
def test_when_that_misses_or_mistakes_a_pin_is_refused(cell, when):
    with pytest.raises(leakage_check.CheckError, match="where the cell's are"):
        leakage_check.plans_of(cell, when)


@pytest.mark.parametrize("cell", ["ulsca_tspc_dff", "ulsca_div23_conv", "ulsca_div23_merged"])
def test_stepped_pin_moves_only_while_the_clock_is_high(cell):
    kind = characterise.CELLS[cell]
    clock = kind.clock
    stepped = kind.inputs[0] if kind.inputs[1] == clock else kind.inputs[1]
    for when in whens(cell):
        for plan in leakage_check.plans_of(cell, when):
            start, edges, set_at = leakage_check.timing(plan, clock)
            rises = [at for pin, at, level in edges if pin == clock and level]
            falls = [at for pin, at, level in edges if pin == clock and not level]
            assert len(rises) == len(rising_levels(plan, clock, stepped)) and start == dict(plan.path[0]) and start[clock] == 0
            assert rises == pytest.approx([leakage_check.period / 2 + at * leakage_check.period for at in range(len(rises))])
            for pin, at, level in edges:
                if pin == stepped:
                    rise = max(edge for edge in rises if edge < at)
                    assert at - rise == pytest.approx(leakage_check.moved_after)
                    after = [fall for fall in falls if fall > rise]
                    assert not after or min(after) - at == pytest.approx(leakage_check.period / 2 - leakage_check.moved_after)
            assert set_at == edges[-1][1] and (dict(plan.path[-1])[clock] or edges[-1][0] == clock)


def flip_flop_vectors(*levels):
    return tuple((("D", data), ("CLK", clock)) for data, clock in levels)


@pytest.mark.parametrize("levels, says", [
    (((0, 1), (0, 0)), "starts with CLK at 1"),
    (((0, 0), (1, 0)), "moves D while CLK is low"),
    (((0, 0), (0, 1), (1, 1), (0, 1)), "moves D twice while CLK is high"),
    (((0, 0), (1, 1)), "moves D, CLK at one step"),
    (((0, 0), (0, 0)), "moves nothing at one step"),
    (((0, 0),), "moves no input"),
])
def test_path_that_the_stand_in_cannot_time_is_refused(levels, says):
    with pytest.raises(leakage_check.CheckError, match=says):
        leakage_check.timing(leakage_check.Plan(flip_flop_vectors(*levels), (("QN", 0),)), "CLK")


def waves(qn, current=-1e-9):
    time = numpy.linspace(0, 20e-9, 201)
    return bench.Waveforms(time, {"i(vvdd)": numpy.full(201, current), "v(qn)": numpy.full(201, qn)})


def test_held_figures_are_the_supply_power_over_the_span():
    plan, = leakage_check.plans_of("ulsca_tspc_dff", "D&CLK&!QN")
    held = leakage_check.measured(waves(0.01), plan, {"": "i(vvdd)", "QN": "v(qn)"}, 2e-9, 1.2)
    assert held.watts == pytest.approx(1.2e-9) and held.first == pytest.approx(1.2e-9) and held.last == pytest.approx(1.2e-9)


@pytest.mark.parametrize("qn", [1.19, 0.6, 0.121])
def test_reached_state_confirmation_refuses_a_wrong_state(qn):
    plan, = leakage_check.plans_of("ulsca_tspc_dff", "D&CLK&!QN")
    with pytest.raises(leakage_check.CheckError, match="did not reach the wanted state"):
        leakage_check.measured(waves(qn), plan, {"": "i(vvdd)", "QN": "v(qn)"}, 2e-9, 1.2)


def test_state_lost_before_the_end_of_the_span_is_refused():
    plan, = leakage_check.plans_of("ulsca_tspc_dff", "D&CLK&!QN")
    lost = waves(0.0)
    lost.columns["v(qn)"][115:] = 0.6
    with pytest.raises(leakage_check.CheckError, match="at the end of the span"):
        leakage_check.measured(lost, plan, {"": "i(vvdd)", "QN": "v(qn)"}, 2e-9, 1.2)


def test_held_deck_reaches_the_state_by_edges_at_the_held_tolerances(tmp_path):
    kind = characterise.CELLS["ulsca_div23_merged"]
    rig = characterise.Bench("ulsca_div23_merged", kind, corners["tt"], tmp_path / "netlist.spice", ["CLK", "MC", "OUT", "VDD", "VSS"],
                             tmp_path, {}, ("q2", "s1a", "s3"))
    plan = next(plan for plan in leakage_check.plans_of("ulsca_div23_merged", "CLK&!MC&OUT") if plan.state == (1, 1))
    text, probes, set_at = leakage_check.held_deck(rig, plan, "test", "held.txt")
    assert probes == {"": "i(vvdd)", "OUT": "v(out)", "S3": "v(xdut.s3)", "Q2": "v(xdut.q2)"}
    assert ".ic" not in text and f".option noinit {characterise.HELD_OPTIONS}" in text
    assert "vmc mc_source 0 pwl(0 1.2 " in text and "rmc mc_source mc 1" in text and "vvdd vdd_source 0 1.2" in text
    assert "wrdata held.txt i(vvdd) v(out) v(xdut.s3) v(xdut.q2)" in text
    # state 11 lies on the divide-by-3 cycle, so the path ends with the rising edge that enters it at MC = 0, while
    # with MC held high MC moves after that edge
    rises = len(rising_levels(plan, "CLK", "MC"))
    assert set_at == pytest.approx(leakage_check.period / 2 + (rises - 1) * leakage_check.period)
    plan = next(plan for plan in leakage_check.plans_of("ulsca_div23_merged", "CLK&MC&OUT") if plan.state == (1, 1))
    _, _, set_at = leakage_check.held_deck(rig, plan, "test", "held.txt")
    rises = len(rising_levels(plan, "CLK", "MC"))
    assert set_at == pytest.approx(leakage_check.period / 2 + (rises - 1) * leakage_check.period + leakage_check.moved_after)


def fake_runs(monkeypatch, conventional):
    """Every flip-flop state draws 1 nW; the conventional prescaler's states draw as conventional says."""
    def run(cell, corner, plan, spice, folder):
        watts = conventional[plan.state] if plan.state else 1e-9
        return leakage_check.Held(watts, watts, watts)
    monkeypatch.setattr(leakage_check, "held_run", run)


@pytest.mark.parametrize("conventional", [{(0, 0): 100e-12, (1, 0): 300e-12}, {(0, 0): 300e-12, (1, 0): 100e-12}])
def test_stand_in_judges_each_item_against_its_liberty_figure(tmp_path, monkeypatch, conventional):
    fake_runs(monkeypatch, conventional)
    items, problems = items_of("leakage_pending.txt")
    good, lines = leakage_check.stand_in(items, problems, {"tt": standin_library}, corners, {}, tmp_path, 2)
    heads = {line.split(" at ")[0].split(":")[0]: line for line in lines if not line.startswith("  ")}
    verdicts = {name: ("pass" if line.endswith(", pass") else "FAIL") for name, line in heads.items()}
    assert not good
    assert verdicts == {
        "ulsca_tspc_dff/tt/leakage/D&CLK&!QN": "pass",
        "ulsca_tspc_dff/tt/leakage/!D&CLK&QN": "FAIL",
        "ulsca_tspc_dff/tt/leakage/!D&!CLK&QN": "FAIL",
        "ulsca_tspc_dff/tt/leakage/D&!CLK&QN": "pass",
        "ulsca_tspc_dff/tt/leakage/D&!CLK&!QN": "FAIL",
        "ulsca_tspc_dff/tt/leakage/!D&!CLK&!QN": "pass",
        "ulsca_tspc_dff/tt/leakage/D&CLK&QN": "FAIL",
        "ulsca_div23_conv/tt/leakage/!CLK&MC&!OUT": "pass",
        "ulsca_div23_conv/tt/leakage/CLK&MC&!OUT": "FAIL",
        "ulsca_div23_conv/tt/leakage/CLK&!MC&!OUT": "FAIL",
    }
    assert "0 leakage_power groups of ulsca_tspc_dff" in heads["ulsca_tspc_dff/tt/leakage/D&CLK&QN"]
    assert "Liberty 200 pW, re-simulated 200 pW (mean of 2 states), ratio 1.000, pass" in heads["ulsca_div23_conv/tt/leakage/!CLK&MC&!OUT"]


@pytest.mark.parametrize("ratio, passed", [(1.349, True), (1.351, False), (1 / 1.349, True), (1 / 1.351, False)])
def test_stand_in_factor_is_signoffs(ratio, passed):
    plan, = leakage_check.plans_of("ulsca_tspc_dff", "D&CLK&!QN")
    item = leakage_check.Item("ulsca_tspc_dff/tt/leakage/D&CLK&!QN", "ulsca_tspc_dff", "tt", "D&CLK&!QN")
    found, lines = leakage_check.judge_item(item, corners["tt"], 1e-9 * ratio, [plan], [leakage_check.Held(1e-9, 1e-9, 1e-9)])
    assert found is passed and characterise.HAND_FACTOR == 1.35


def test_mean_that_is_not_positive_fails():
    plans = leakage_check.plans_of("ulsca_div23_conv", "!CLK&MC&!OUT")
    item = leakage_check.Item("x", "ulsca_div23_conv", "tt", "!CLK&MC&!OUT")
    found, lines = leakage_check.judge_item(item, corners["tt"], 1e-10, plans,
                                            [leakage_check.Held(-2e-10, 0, 0), leakage_check.Held(1e-10, 0, 0)])
    assert not found and "draws no mean current" in lines[0]


def test_failed_run_fails_its_item(tmp_path, monkeypatch):
    def run(cell, corner, plan, spice, folder):
        raise leakage_check.CheckError("ngspice failed")
    monkeypatch.setattr(leakage_check, "held_run", run)
    item = leakage_check.Item("ulsca_tspc_dff/tt/leakage/D&CLK&!QN", "ulsca_tspc_dff", "tt", "D&CLK&!QN")
    good, lines = leakage_check.stand_in([item], [], {"tt": standin_library}, corners, {}, tmp_path, 1)
    assert not good and lines == ["ulsca_tspc_dff/tt/leakage/D&CLK&!QN: FAIL, ngspice failed"]


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_corner_option_takes_each_configured_corner(name):
    assert leakage_check.chosen_corner(corners, name).name == name


def test_unknown_corner_is_refused(capsys):
    with pytest.raises(leakage_check.CheckError, match="no corner ff"):
        leakage_check.chosen_corner(corners, "ff")
    assert leakage_check.main(["--corner", "ff"]) == 1
    assert "no corner ff" in capsys.readouterr().err


def test_corner_option_runs_both_parts_at_that_corner(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(leakage_check, "second_method", lambda corner, spice, library, out: seen.update(second=(corner.name, library.name)) or True)

    def stand_in(items, problems, libraries, corners, spice, work, jobs):
        seen.update(items=[item.name for item in items], jobs=jobs)
        return True, ["a line"]

    monkeypatch.setattr(leakage_check, "stand_in", stand_in)
    out = tmp_path / "standin.txt"
    assert leakage_check.main(["--corner", "ss", "--pending", "tests/cases/leakage_pending_bad.txt", "--standin-out", str(out), "--jobs", "2"]) == 0
    assert seen == {"second": ("ss", "ulsca_slow_1p08V_125C.lib"), "items": ["ulsca_etspc_dff/ss/leakage/D&CLK&!QN"], "jobs": 2}
    assert out.read_text().startswith("Written by `python -m ulsca.leakage_check --corner ss") and out.read_text().endswith("a line\n")
