import dataclasses

import pytest

from ulsca import characterise, constraint_check, hand_power
from ulsca.constraint_check import CheckError, Item, Outcome, Point
from conftest import root

cases = root / "tests/cases"
corners = {corner.name: corner for corner in characterise.corners(characterise.read_config(cases / "corners_good.toml"))}
cells = ["ulsca_tspc_dff", "ulsca_etspc_dff", "ulsca_div23_conv", "ulsca_div23_merged"]
etspc = characterise.CELLS["ulsca_etspc_dff"]
setup_rise = Item("ulsca_etspc_dff", "tt", "setup", "CLK", "D", "rise")
small = cases / "constraint_small.lib"
ps = 1e-12


def level_at(start, edges, pin, time):
    """The level that a pin has reached once every edge whose 50 % point lies before time has passed."""
    level = start[pin]
    for name, at, _, new in sorted(edges, key=lambda edge: edge[1]):
        if name == pin and at < time:
            level = new
    return level


# the disturbed point

@pytest.mark.parametrize("figure, moved", [
    (100, 70), (2, -8), (0, -10), (-50, -65),
    (33.0, 23.0), (33.6, 23.52), (-33.0, -43.0), (-33.6, -43.68),
])
def test_disturbed_point_moves_by_the_larger_of_30_percent_and_10_ps(figure, moved):
    assert characterise.disturbed(figure * ps) == pytest.approx(moved * ps)


@pytest.mark.parametrize("kind_name", ["setup", "hold"])
@pytest.mark.parametrize("figure", [40, 1, -40])
def test_disturbed_point_moves_the_data_toward_less_margin(kind_name, figure):
    item = Item("ulsca_etspc_dff", "tt", kind_name, "CLK", "D", "rise")

    def data_after_clock(gap):
        _, edges, clock_at, _, _ = constraint_check.stimulus(item, etspc, 20 * ps, 20 * ps, gap)
        return edges[-2][1] - clock_at

    moved = data_after_clock(characterise.disturbed(figure * ps)) - data_after_clock(figure * ps)
    assert moved > 0 if kind_name == "setup" else moved < 0


# the stimulus

@pytest.mark.parametrize("kind_name", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_edges_store_the_level_opposite_to_the_captured_one(kind_name, edge):
    item = Item("ulsca_etspc_dff", "tt", kind_name, "CLK", "D", edge)
    start, edges, clock_at, opened, _ = constraint_check.stimulus(item, etspc, 20 * ps, 20 * ps, 30 * ps)
    clock = [(at, new) for pin, at, _, new in edges if pin == "CLK"]
    assert start["CLK"] == 0 and [new for _, new in clock] == [1, 0, 1] and clock[1][0] < opened
    assert level_at(start, edges, "D", clock[0][0]) == 1 - item.captured
    assert level_at(start, edges, "D", opened) == item.before
    assert level_at(start, edges, "D", clock_at + 1e-9) == 1 - item.before
    _, edges, clock_at, _, _ = constraint_check.stimulus(item, etspc, 20 * ps, 20 * ps, None)
    assert level_at(start, edges, "D", clock_at) == item.captured == level_at(start, edges, "D", clock_at + 1e-9)


@pytest.mark.parametrize("clock_slew, data_slew", [(668, 10), (10, 668)])
@pytest.mark.parametrize("kind_name, gap", [("setup", 30), ("setup", -30), ("hold", 30), ("hold", -30), ("setup", None)])
def test_timed_edges_begin_as_the_window_opens_and_the_run_ends_after_the_longer_ramp(clock_slew, data_slew, kind_name, gap):
    item = Item("ulsca_etspc_dff", "tt", kind_name, "CLK", "D", "rise")
    _, edges, clock_at, opened, end = constraint_check.stimulus(item, etspc, clock_slew * ps, data_slew * ps,
                                                                None if gap is None else gap * ps)
    timed = edges[-2:]
    assert timed[-1] == ("CLK", clock_at, clock_slew * ps, 1) and timed[0][0] == "D"
    assert min(at - characterise.ramp(slew) / 2 for _, at, slew, _ in timed) == pytest.approx(opened)
    assert end == pytest.approx(max(at for _, at, _, _ in timed) + characterise.ramp(668 * ps) + constraint_check.settle)


def test_hold_reference_makes_no_timed_data_edge():
    item = Item("ulsca_etspc_dff", "tt", "hold", "CLK", "D", "rise")
    _, edges, clock_at, opened, end = constraint_check.stimulus(item, etspc, 100 * ps, 20 * ps, None)
    assert [pin for pin, *_ in edges].count("D") == 1 and edges[-1] == ("CLK", clock_at, 100 * ps, 1)
    assert clock_at - characterise.ramp(100 * ps) / 2 == pytest.approx(opened)
    assert end == pytest.approx(clock_at + characterise.ramp(100 * ps) + constraint_check.settle)


def test_edges_are_straight_ramps_over_the_slew_over_0_6_centred_on_their_50_percent_point():
    points = constraint_check.source_points(0, [("D", 1e-9, 60e-12, 1), ("CLK", 2e-9, 60e-12, 1)], "D", 1.2)
    assert points == "0 0 9.5e-10 0 1.05e-09 1.2"


def test_overlapping_edges_of_one_pin_are_refused():
    with pytest.raises(CheckError, match="does not follow the one before it"):
        constraint_check.source_points(0, [("D", 1e-9, 60e-12, 1), ("D", 1.05e-9, 60e-12, 0)], "D", 1.2)


def deck_text(ports=("D", "CLK", "QN", "VDD", "VSS")):
    return constraint_check.deck(setup_rise, etspc, corners["tt"], {}, cases / "etspc_small.spice", ports, 10 * ps,
                                 20 * ps, 30 * ps, "a title")[0]


def test_deck_drives_the_inputs_by_pwl_from_power_up_and_loads_qn_with_the_first_load():
    text = deck_text()
    assert text.startswith("* ulsca_etspc_dff at tt: a title, written by ulsca.constraint_check\n")
    assert "xdut d clk qn vdd vss ulsca_etspc_dff" in text and "cload qn 0 1e-15" in text
    assert "vd d 0 pwl(0 0 " in text and "vclk clk 0 pwl(0 0 " in text and "vvdd vdd 0 1.2" in text and "vvss vss 0 0" in text
    assert ".ic" not in text and "wrdata waves.txt v(clk) v(d) v(qn)" in text


def test_deck_refuses_a_port_that_is_no_pin_and_no_supply():
    with pytest.raises(CheckError, match="port EN of ulsca_etspc_dff is neither"):
        deck_text(("D", "CLK", "QN", "EN", "VDD", "VSS"))


# the judge

@pytest.mark.parametrize("level, end, settled", [(0, 0.119, True), (0, 0.121, False), (1, 1.081, True), (1, 1.079, False)])
def test_qn_must_end_within_10_percent_of_its_rail(level, end, settled):
    assert constraint_check.works(Outcome(end, 50 * ps), 50 * ps, level, 1.2) is settled


@pytest.mark.parametrize("delay, on_time", [(109.9, True), (110.1, False), (80, True)])
def test_delay_may_be_pushed_out_by_at_most_10_percent(delay, on_time):
    assert constraint_check.works(Outcome(0.0, delay * ps), 100 * ps, 0, 1.2) is on_time


@pytest.mark.parametrize("delay, on_time", [(-18.1, True), (-17.9, False), (-25, True)])
def test_negative_reference_allows_a_tenth_of_its_magnitude_later(delay, on_time):
    assert constraint_check.works(Outcome(0.0, delay * ps), -20 * ps, 0, 1.2) is on_time


def test_qn_that_never_crossed_does_not_work():
    assert not constraint_check.works(Outcome(0.0, None), 50 * ps, 0, 1.2)


reference = Outcome(0.0, 50 * ps)
working = Outcome(0.01, 52 * ps)
held = Outcome(0.36, 51 * ps)


@pytest.mark.parametrize("first, at_figure, at_disturbed, passed, says", [
    (reference, working, held, True, ""),
    (reference, held, held, False, "disturbed at the figure"),
    (reference, working, working, False, "still works at the disturbed point"),
    (Outcome(0.6, 50 * ps), working, held, False, "the reference run leaves QN wrong"),
    (Outcome(0.0, None), working, held, False, "the reference run leaves QN wrong"),
])
def test_point_works_at_the_figure_and_is_disturbed_short_of_it(first, at_figure, at_disturbed, passed, says):
    assert constraint_check.verdict(Point(10 * ps, 20 * ps, 30 * ps, first, at_figure, at_disturbed), 0, 1.2) == (passed, says)


def test_report_names_the_item_and_every_figure_of_a_point():
    points = [Point(10 * ps, 20 * ps, 30 * ps, reference, working, held), Point(10 * ps, 200 * ps, 5 * ps, reference, held, held)]
    passed, lines = constraint_check.item_lines(setup_rise, etspc, corners["tt"], "lib/a.lib", "build/a.spice", points)
    assert not passed and lines[0] == "ulsca_etspc_dff/tt/setup/CLK-D/rise: fail"
    assert lines[1].endswith("QN falls and works when it ends at or below 0.12 V")
    assert lines[4] == "| 10.00 | 20.00 | 50.00 | 30.00 | 0.0100 | 52.00 | +4.0 | 20.00 | 0.3600 | 51.00 | +2.0 | pass |"
    assert lines[5].startswith("| 10.00 | 200.00 | 50.00 | 5.00 | 0.3600 | 51.00 | +2.0 | -5.00 | ") and lines[5].endswith("fail: disturbed at the figure |")
    rising = constraint_check.item_lines(Item("ulsca_etspc_dff", "ss", "setup", "CLK", "D", "fall"), etspc, corners["ss"], "lib/a.lib",
                                         "build/a.spice", points)[1]
    assert rising[1].endswith("QN rises and works when it ends at or above 0.972 V")


def fake_runs(monkeypatch, outcomes):
    jobs = []

    def fake(job):
        jobs.append(job)
        return outcomes[job.run]

    monkeypatch.setattr(constraint_check, "simulate", fake)
    return jobs


def checked(tmp_path, item=setup_rise):
    return constraint_check.check([item], corners, {"tt": small, "ss": small}, {}, str(cases / "etspc_small.spice"), tmp_path, 1)


def test_every_grid_point_runs_a_reference_the_figure_and_the_disturbed_point(tmp_path, monkeypatch):
    jobs = fake_runs(monkeypatch, {"reference": reference, "figure": working, "disturbed": held})
    good, lines = checked(tmp_path)
    assert good and lines[0] == "ulsca_etspc_dff/tt/setup/CLK-D/rise: pass"
    assert len(jobs) == 12 and len({job.folder for job in jobs}) == 12
    gaps = {(round(job.clock_slew / ps), round(job.data_slew / ps), job.run): job.gap for job in jobs}
    assert gaps[10, 200, "reference"] is None
    assert gaps[100, 200, "figure"] == pytest.approx(130 * ps)
    assert gaps[100, 200, "disturbed"] == pytest.approx(91 * ps)
    assert gaps[10, 20, "disturbed"] == pytest.approx(-5 * ps)


@pytest.mark.parametrize("at_figure, at_disturbed, says", [(held, held, "fail: disturbed at the figure"),
                                                           (working, working, "fail: still works at the disturbed point")])
def test_a_disturbed_figure_or_a_working_disturbed_point_fails_the_item(tmp_path, monkeypatch, at_figure, at_disturbed, says):
    fake_runs(monkeypatch, {"reference": reference, "figure": at_figure, "disturbed": at_disturbed})
    good, lines = checked(tmp_path)
    assert not good and lines[0].endswith(": fail") and all(line.endswith(f"{says} |") for line in lines[4:8])


def test_missing_netlist_fails(tmp_path, monkeypatch):
    fake_runs(monkeypatch, {})
    with pytest.raises(characterise.CharacteriseError, match="no such netlist"):
        constraint_check.check([setup_rise], corners, {"tt": small}, {}, str(tmp_path / "none.spice"), tmp_path, 1)


# waveforms

def run_job(tmp_path):
    return constraint_check.Job(setup_rise, corners["tt"], {}, cases / "etspc_small.spice", ("D", "CLK", "QN", "VDD", "VSS"),
                                10 * ps, 20 * ps, 30 * ps, "figure", tmp_path / "run")


def writes(monkeypatch, text):
    def fake(deck, work, name="states"):
        if text is not None:
            (work / "waves.txt").write_text(text)
        return "", work / f"{name}.sp"

    monkeypatch.setattr(hand_power, "operating_point", fake)


def waves(end, rows):
    return " time v(clk) v(d) v(qn)\n" + "".join(f" {time:.12e} 0 0 {value}\n" for time, value in rows + [(end, rows[-1][1])])


def test_delay_is_taken_at_the_last_crossing_after_the_window_opens(tmp_path, monkeypatch):
    _, _, clock_at, opened, end = constraint_check.stimulus(setup_rise, etspc, 10 * ps, 20 * ps, 30 * ps)
    rows = [(0.0, 0.0), (opened - 2e-10, 1.2), (opened - 1e-10, 0.0), (opened - 0.5e-10, 1.2), (clock_at, 1.2),
            (clock_at + 20 * ps, 0.0), (clock_at + 30 * ps, 1.2), (clock_at + 50 * ps, 1.2), (clock_at + 70 * ps, 0.1)]
    writes(monkeypatch, waves(end, rows))
    found = constraint_check.simulate(run_job(tmp_path))
    assert found.end == pytest.approx(0.1) and found.delay == pytest.approx(60 * ps)


def test_qn_that_never_falls_after_the_window_opens_has_no_delay(tmp_path, monkeypatch):
    _, _, clock_at, opened, end = constraint_check.stimulus(setup_rise, etspc, 10 * ps, 20 * ps, 30 * ps)
    writes(monkeypatch, waves(end, [(0.0, 1.2), (opened - 1e-10, 0.0), (opened - 0.5e-10, 1.2), (clock_at, 1.2)]))
    assert constraint_check.simulate(run_job(tmp_path)) == Outcome(1.2, None)


@pytest.mark.parametrize("text, says", [
    (None, "no waveform file"),
    (" time v(clk) v(d) v(qn)\n 0 0 0 x\n", "garbled line"),
    (" time v(clk) v(d)\n 0 0 0\n", "lacks the vector v\\(qn\\)"),
    (" time v(clk) v(d) v(qn)\n 0 0 0 1.2\n 1e-9 0 0 1.2\n", "the run stops at 1.0000 ns"),
])
def test_missing_garbled_or_short_waveforms_fail(tmp_path, monkeypatch, text, says):
    writes(monkeypatch, text)
    with pytest.raises(CheckError, match=says):
        constraint_check.simulate(run_job(tmp_path))


def test_a_real_reference_run_switches_qn(tmp_path):
    found = constraint_check.simulate(dataclasses.replace(run_job(tmp_path), gap=None, run="reference"))
    assert found.end < 0.12 and 5 * ps < found.delay < 200 * ps


# the pending rows

def test_tool_rows_of_setup_and_hold_are_items_and_a_star_takes_every_corner():
    items = constraint_check.read_items(cases / "pending_constraints.txt", ["tt", "ss"], cells)
    assert [item.name for item in items] == ["ulsca_etspc_dff/tt/setup/CLK-D/rise", "ulsca_etspc_dff/ss/setup/CLK-D/rise"]
    assert items[0].captured == 1 and items[0].before == 0


def pending(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text("ulsca:spec:area_balanced*  not built yet: the cell does not exist\n" + row + "\n")
    return path


@pytest.mark.parametrize("row, says", [
    ("ulsca:arcs:ulsca_etspc_dff/*/setup/CLKD/rise tool: a reason", "is not ulsca:arcs:CELL/CORNER"),
    ("ulsca:arcs:ulsca_etspc_dff/*/setup/CLK-D/up tool: a reason", "is not ulsca:arcs:CELL/CORNER"),
    ("ulsca:arcs:ulsca_etspc_dff/setup/CLK-D/rise tool: a reason", "is not ulsca:arcs:CELL/CORNER"),
    ("ulsca:arcs:ulsca_etspc_dff/*/setup/CLK-D/rise", "has no reason"),
    ("ulsca:arcs:ulsca_nand2/tt/setup/CLK-D/rise tool: a reason", "names the cell ulsca_nand2, which the configuration does not have"),
    ("ulsca:arcs:ulsca_etspc_dff/ff/hold/CLK-D/fall tool: a reason", "names the corner ff, where the configuration has tt, ss"),
    ("ulsca:arcs:ulsca_etspc_dff/tt/hold/CLK-D/fall too large, no tool row", "no 'tool:' row of a setup or hold"),
])
def test_garbled_row_unknown_cell_or_corner_and_no_row_fail(tmp_path, row, says):
    with pytest.raises(CheckError, match=says):
        constraint_check.read_items(pending(tmp_path, row), ["tt", "ss"], cells)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(CheckError, match="no pending list"):
        constraint_check.read_items(tmp_path / "pending", ["tt", "ss"], cells)


@pytest.mark.parametrize("item, says", [
    (Item("ulsca_div23_merged", "tt", "setup", "CLK", "MC", "fall"), "ulsca_div23_merged is a prescaler, and this check judges"),
    (Item("ulsca_outbuf", "tt", "setup", "CLK", "D", "rise"), "no description of ulsca_outbuf"),
    (Item("ulsca_etspc_dff", "tt", "setup", "CLK", "E", "rise"), "data on D against the clock CLK, not E against CLK"),
    (Item("ulsca_etspc_dff", "tt", "setup", "D", "CLK", "rise"), "not CLK against D"),
])
def test_prescaler_unknown_cell_or_unknown_pin_fails(item, says):
    with pytest.raises(CheckError, match=says):
        constraint_check.flip_flop(item)


# the Liberty table

def test_table_is_read_in_seconds():
    first, second, rows = constraint_check.stated_table(small, setup_rise, corners["tt"])
    assert first == pytest.approx([10 * ps, 100 * ps]) and second == pytest.approx([20 * ps, 200 * ps])
    assert rows == [pytest.approx([5 * ps, 30 * ps]), pytest.approx([15 * ps, 130 * ps])]
    fall = constraint_check.stated_table(small, Item("ulsca_etspc_dff", "tt", "setup", "CLK", "D", "fall"), corners["tt"])[2]
    assert fall[1] == pytest.approx([120 * ps, -40 * ps])


def variant(tmp_path, old, new):
    text = small.read_text()
    assert old in text
    path = tmp_path / "variant.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, says", [
    ("rise_constraint (constraint_small)", "rise_power (constraint_small)", "has no rise_constraint"),
    ('values ("0.005, 0.03", "0.015, 0.13")', 'values ("0.005, 0.03", "0.015")', "is not 2 rows of 2 values"),
    ('values ("0.005, 0.03", "0.015, 0.13")', 'values ("0.005, 0.03", "0.015, fast")', "could not convert"),
    ('time_unit : "1ns"', 'time_unit : "1 parsec"', "time_unit '1parsec'"),
    ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 10", "slew_lower_threshold_pct_rise 10"),
    ("  slew_upper_threshold_pct_fall : 80;\n", "", "slew_upper_threshold_pct_fall None"),
    ("nom_voltage : 1.2", "nom_voltage : 1.08", "nom_voltage 1.08 is not the 1.2 V of corner tt"),
    ("cell (ulsca_etspc_dff)", "cell (ulsca_tspc_dff)", "no cell ulsca_etspc_dff"),
    ("values (", "values (((", "cannot read|expected"),
])
def test_missing_or_garbled_table_fails(tmp_path, old, new, says):
    with pytest.raises(CheckError, match=says):
        constraint_check.stated_table(variant(tmp_path, old, new), setup_rise, corners["tt"])


def test_missing_hold_table_fails():
    with pytest.raises(CheckError, match="0 timing groups of hold_rising against CLK"):
        constraint_check.stated_table(small, Item("ulsca_etspc_dff", "tt", "hold", "CLK", "D", "rise"), corners["tt"])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(CheckError, match="no Liberty file"):
        constraint_check.stated_table(tmp_path / "none.lib", setup_rise, corners["tt"])


def test_command_fails_on_a_garbled_row(tmp_path, capsys):
    path = pending(tmp_path, "ulsca:arcs:ulsca_etspc_dff/*/setup/CLK-D/up tool: a reason")
    assert constraint_check.main(["--pending", str(path), "--out", str(tmp_path / "report.txt")]) == 1
    assert "constraint check failed:" in capsys.readouterr().err and not (tmp_path / "report.txt").exists()
