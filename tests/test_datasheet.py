import re

import pytest

from ulsca import datasheet, liberty
from conftest import root
from test_characterise import merged_liberty_text


@pytest.fixture
def record(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    (tmp_path / "build").mkdir()
    return tmp_path / "build/check_commit.txt"


def test_stamp_names_the_commit_of_the_run(record):
    record.write_text("f53543a\n")
    assert datasheet.run_stamp() == "f53543a"


def test_stamp_marks_a_changed_tree(record):
    record.write_text("f53543a\n M ulsca/bench.py\n")
    assert datasheet.run_stamp() == "f53543a+"


@pytest.mark.parametrize("text", [None, "", "\n"])
def test_missing_or_empty_record_fails(record, text):
    if text is not None:
        record.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_stamp()


def test_unknown_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="nokit_cell: no description"):
        datasheet.text("nokit_cell", "f53543a")


def test_kit_flip_flop_places_1_19_transistors_a_site():
    devices, sites = datasheet.kit_density()
    assert (devices, sites) == (32, 27)
    assert round(devices / sites, 2) == 1.19


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(datasheet.DatasheetError, match="PDK_ROOT is not set"):
        datasheet.kit_density()


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(datasheet.DatasheetError, match="CDL is missing"):
        datasheet.kit_density()


@pytest.mark.parametrize("text, message", [
    ("MACRO cell_a\n  SIZE 4.32 BY 3.78 ;\nEND cell_a\n", None),
    ("MACRO cell_a\n  SIZE 4.3 BY 3.78 ;\nEND cell_a\n", "not a whole number of sites"),
    ("MACRO cell_a\n  SIZE wide BY 3.78 ;\nEND cell_a\n", "no SIZE"),
    ("MACRO cell_b\n  SIZE 4.32 BY 3.78 ;\nEND cell_b\n", "no SIZE"),
])
def test_sites_are_read_from_the_lef(tmp_path, text, message):
    path = tmp_path / "cell_a.lef"
    path.write_text(text)
    if message is None:
        assert datasheet.lef_sites(path, "cell_a") == 9
    else:
        with pytest.raises(datasheet.DatasheetError, match=message):
            datasheet.lef_sites(path, "cell_a")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no LEF"):
        datasheet.lef_sites(tmp_path / "cell_a.lef", "cell_a")


@pytest.mark.parametrize("watts, text", [(254.4e-12, "254 pW"), (999e-12, "999 pW"), (1e-9, "1 nW"), (3.788e-9, "3.79 nW"),
                                         (60.1e-6, "60.1 uW"), (999.4e-9, "999 nW")])
def test_power_takes_the_prefix_that_keeps_three_digits(watts, text):
    assert datasheet.power(watts) == text


def test_missing_toggle_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no toggle bench output"):
        datasheet.qn_lines("ulsca_etspc_dff")


def test_garbled_qn_levels_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    for corner in ("tt", "ss"):
        log = tmp_path / "build/signoff/ulsca/spec/toggle_etspc" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("power run QN levels in the counted periods: highest 1.32 V, lowest high V\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled QN levels"):
        datasheet.qn_lines("ulsca_etspc_dff")


def test_qn_levels_are_tabled_for_each_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    for corner, high in (("tt", 1.3210), ("ss", 1.2042)):
        log = tmp_path / "build/signoff/ulsca/spec/toggle_etspc" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"power at 1000.00 MHz: pass\npower run QN levels in the counted periods: highest {high:.4f} V, lowest -0.0312 V\n")
    lines = datasheet.qn_lines("ulsca_etspc_dff")
    assert "| tt | 1.321 | -0.031 |" in lines and "| ss | 1.204 | -0.031 |" in lines


def values_file(root, rows):
    path = root / "build/signoff/ulsca/spec/values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,layout\n" for row, where, value in rows))


def limits_file(root, rows, cell="ulsca_div23_merged"):
    path = root / "signoff/ulsca.limits.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f'[[spec]]\nname = "{row}"\nfigure = "mode.{row}"\nmax = 1\nunit = "x"\ncell = "{cell}"\n'
                            f'about = "{cell}: {row}"\n\n' for row in rows))


def test_comparison_takes_each_variant_of_a_row(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    # the specification has no row for the dashes
    limits_file(tmp_path, ["fmax_div2_merged_tt", "fmax_div2_conv_tt", "fmax_div2_kit_tt", "power_div2_merged", "area_merged"])
    values_file(tmp_path, [("fmax_div2_merged_tt", "tt", 4.9), ("fmax_div2_conv_tt", "tt", 4.1), ("fmax_div2_kit_tt", "tt", 2.5),
                           ("power_div2_merged", "ss", 48.0), ("power_div2_merged", "tt", 80.8),
                           ("area_merged", "the bounding box of ulsca_div23_merged", 40.04)])
    lines = datasheet.comparison_lines("ulsca_div23_merged")
    assert "| fmax divide-by-2, tt (GHz) | 4.9 | 4.1 | 2.5 |" in lines
    assert "| supply power divide-by-2, 1 GHz, tt (uW) | 80.8 | - | - |" in lines
    assert "| area, bounding box (um2) | 40.04 | - | - |" in lines


def test_comparison_without_values_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    limits_file(tmp_path, ["area_merged"])
    with pytest.raises(datasheet.DatasheetError, match="values.csv: no spec values"):
        datasheet.comparison_lines("ulsca_div23_merged")


window_log = (root / "tests/cases/mode_merged_windows.txt").read_text()


def window_section(tmp_path, monkeypatch, log=window_log):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    mode_logs(tmp_path, log)
    sweep_file(tmp_path)
    return datasheet.window_lines("ulsca_div23_merged", window_groups(), [])


def drop_line(text, start):
    return "".join(line for line in text.splitlines(True) if not line.startswith(start))


@pytest.mark.parametrize("change, says", [
    (lambda text: drop_line(text, "window hold_rise_disturbed"), "command.log: no window line of hold_rise_disturbed"),
    (lambda text: drop_line(text, "window "), "command.log: no window line of setup_fall_outside, setup_fall_disturbed"),
    (lambda text: text.replace("window setup_fall_outside:", "window inside:", 1), "command.log:6: window inside is not one of the runs"),
    (lambda text: text + text.splitlines(True)[-1], "command.log:14: window hold_rise_disturbed printed twice"),
    (lambda text: text.replace("straying 3.6 %", "straying 3,6 %", 1), "command.log:6: garbled window line"),
    (lambda text: text.replace("window setup_fall_outside: pass;", "window setup_fall_outside: pass", 1), "command.log:6: garbled window line"),
])
def test_window_lines_need_every_run_of_the_bench_once_and_whole(tmp_path, monkeypatch, change, says):
    with pytest.raises(datasheet.DatasheetError, match=re.escape(says)):
        window_section(tmp_path, monkeypatch, change(window_log))


def test_window_lines_need_the_mode_bench_output_of_each_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    sweep_file(tmp_path)
    log = tmp_path / "build/signoff/ulsca/spec/mode_merged/tt/command.log"
    log.parent.mkdir(parents=True)
    log.write_text(window_log)
    with pytest.raises(datasheet.DatasheetError, match="mode_merged/ss/command.log: no mode bench output"):
        datasheet.window_lines("ulsca_div23_merged", window_groups(), [])


def test_window_runs_are_tabled_with_their_deciding_edges(tmp_path, monkeypatch):
    lines = window_section(tmp_path, monkeypatch)
    assert lines.count("| corner | run | Liberty figure (ps) | MC edge at (ps) | periods | periods with MC held | OUT at the deciding CLK rise | verdict |") == 1
    rows = [line for line in lines if line.startswith(("| tt | setup, MC", "| tt | hold, MC", "| ss | setup, MC", "| ss | hold, MC"))]
    assert len(rows) == 16
    assert "| tt | setup, MC fall, outside | -35.0 | -25.0 | 3 3 3 3 | 3 3 3 3 | stands, straying 3.6 % of VDD (0.4 % in div3) | pass |" in rows
    assert ("| tt | hold, MC fall, disturbed | -81.5 | -106.0 | 2 3 3 3 | 2 3 3 3 | falls 205.0 ps after CLK (205.3 ps in div2), a push-out "
            "of -0.1 % | listed miss |") in rows
    assert any(row.startswith("| tt | hold, MC rise, disturbed | -81.5 | -106.0 | 3 2 2 2 | 3 2 2 2 | stands, straying 0.4 % of VDD (0.4 % in div3) "
                              "| fail: not disturbed") for row in rows)


def test_window_runs_are_described_with_the_figures_of_their_homes(tmp_path, monkeypatch):
    text = "\n".join(window_section(tmp_path, monkeypatch))
    assert ("once 10 ps outside the Liberty figure and once at its disturbed point, where the figure is moved by the larger of 30 % of "
            "its magnitude and 10 ps") in text
    assert "the bench's 1 GHz sine and 20 ps MC edges" in text and "Its deciding output period and 3 more" in text
    assert "by more than 10 % of the reference's CLK to OUT delay" in text and "plus 10 % of VDD" in text
    assert "The setup of an MC rise has no flip point, because a rise of MC pulls S3 low" in text
    assert "10 ps ahead of the setup" not in text and "A third run" not in text
    for owner, name, value in ((datasheet.prescaler, "window_margin", 12e-12), (datasheet.characterise, "DISTURBED_SHARE", 0.25),
                               (datasheet.characterise, "DISTURBED_LEAST", 15e-12), (datasheet.prescaler, "mode_edge", 30e-12),
                               (datasheet.prescaler, "window_periods", 4), (datasheet.bench, "power_frequency", 2e9),
                               (datasheet.characterise, "PUSH_OUT", 0.05), (datasheet.characterise, "GLITCH_MARGIN", 0.2)):
        monkeypatch.setattr(owner, name, value)
    text = "\n".join(window_section(tmp_path, monkeypatch))
    assert "once 12 ps outside" in text and "larger of 25 % of its magnitude and 15 ps" in text
    assert "the bench's 2 GHz sine and 30 ps MC edges" in text and "Its deciding output period and 4 more" in text
    assert "by more than 5 % of the reference's CLK to OUT delay" in text and "plus 20 % of VDD" in text


def test_window_lines_need_both_window_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    text = merged_liberty_text().replace("timing_type : hold_rising;", "timing_type : recovery_rising;")
    group = liberty.parse(text).first("cell", "ulsca_div23_merged")
    with pytest.raises(datasheet.DatasheetError, match="no Liberty table for MC hold after the CLK rise"):
        datasheet.window_lines("ulsca_div23_merged", {"tt": (None, group), "ss": (None, group)}, [])


sweep = """| corner | MC edge | MC slew (ns) | flip point (ns) | Liberty (ns) | guard band (ps) |
|---|---|---|---|---|---|
| tt | fall | 0.012 | -0.0118 | 0.00214 | 13.9 |

Run by `python benches/window_sweep.py` at commit 2c04032.
"""


def sweep_file(root, text=sweep):
    path = root / "build/window/ulsca_div23_merged.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_stamped_report_is_taken_whole(tmp_path):
    path = sweep_file(tmp_path)
    assert datasheet.stamped(path, "python benches/window_sweep.py") == sweep.strip().splitlines()


@pytest.mark.parametrize("text, message", [
    (None, "missing; run benches/window_sweep.py first"),
    ("\n\n", "empty; run benches/window_sweep.py first"),
    ("| tt | fall |\n", "0 lines 'Run by `python benches/window_sweep.py` at commit ...', one expected"),
    (sweep + "Run by `python benches/window_sweep.py` at commit 2c04032.\n", "2 lines"),
    (sweep.replace("2c04032", "HEAD"), "0 lines"),
    (sweep.replace("window_sweep", "holding"), "0 lines"),
])
def test_missing_empty_or_unstamped_report_fails(tmp_path, text, message):
    path = tmp_path / "build/window/ulsca_div23_merged.md"
    if text is not None:
        sweep_file(tmp_path, text)
    with pytest.raises(datasheet.DatasheetError, match=f"{path}: {re.escape(message)}"):
        datasheet.stamped(path, "python benches/window_sweep.py")


def test_spec_values_pair_each_value_of_the_cell_with_its_row(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    limits_file(tmp_path, ["power_uw", "fmax_ghz"], cell="ulsca_tspc_dff")
    values_file(tmp_path, [("fmax_ghz", "tt", 9.1), ("fmax_div2_conv_tt", "tt", 4.1), ("fmax_ghz", "ss", 5.5), ("power_uw", "tt", 20)])
    found = [(row["row"], row["where"], row["value"], limit["name"]) for row, limit in datasheet.spec_values("ulsca_tspc_dff")]
    assert found == [("fmax_ghz", "tt", 9.1, "fmax_ghz"), ("fmax_ghz", "ss", 5.5, "fmax_ghz"), ("power_uw", "tt", 20.0, "power_uw")]


def test_missing_spec_values_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    limits_file(tmp_path, ["power_uw"], cell="ulsca_tspc_dff")
    with pytest.raises(datasheet.DatasheetError, match=f"{tmp_path}/build/signoff/ulsca/spec/values.csv: no spec values"):
        datasheet.spec_values("ulsca_tspc_dff")


@pytest.mark.parametrize("text, message", [
    ("row,where,unit\npower_uw,tt,uW\n", "no column value"),
    ("row,where,value,unit\npower_uw,tt,fast,uW\n", ":2: garbled row"),
    ("row,where,value,unit\npower_uw,tt,20,uW\npower_uw,ss,nan,uW\n", ":3: garbled row"),
    ("row,where,value,unit\npower_uw,tt\n", ":2: garbled row"),
    ("row,where,value,unit\n,tt,20,uW\n", ":2: garbled row"),
    ("row,where,value,unit\n", "no rows"),
    ("", "no column row, where, value, unit"),
])
def test_garbled_spec_values_fail(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    limits_file(tmp_path, ["power_uw"], cell="ulsca_tspc_dff")
    path = tmp_path / "build/signoff/ulsca/spec/values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=f"values.csv{re.escape(message)}" if message.startswith(":") else message):
        datasheet.spec_values("ulsca_tspc_dff")


def test_row_of_the_cell_without_a_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    limits_file(tmp_path, ["power_uw", "fmax_ghz", "fmin_mhz"], cell="ulsca_tspc_dff")
    values_file(tmp_path, [("fmax_ghz", "tt", 9.1)])
    with pytest.raises(datasheet.DatasheetError, match="no value of ulsca_tspc_dff's row fmin_mhz, power_uw"):
        datasheet.spec_values("ulsca_tspc_dff")


def test_spec_rows_of_the_project_files_join_those_of_the_specification(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    limits_file(tmp_path, ["fmax_div2_merged_tt"])
    own = tmp_path / "signoff/benches_div23.toml"
    own.write_text('[[bench]]\nname = "hold_merged"\n\n[[spec]]\nname = "mc_hold_merged"\nfigure = "hold_merged.mc_taken_at_hold"\n'
                   'max = 0\ncell = "ulsca_div23_merged"\n')
    assert sorted(datasheet.spec_rows()) == ["fmax_div2_merged_tt", "mc_hold_merged"]
    own.write_text(own.read_text() + '\n[[spec]]\nname = "fmax_div2_merged_tt"\nfigure = "x.y"\nmax = 1\n')
    with pytest.raises(datasheet.DatasheetError, match="spec row fmax_div2_merged_tt stands in another file too"):
        datasheet.spec_rows()
    own.write_text("[[spec]\n")
    with pytest.raises(datasheet.DatasheetError, match="benches_div23.toml"):
        datasheet.spec_rows()
    (tmp_path / "signoff/ulsca.limits.toml").unlink()
    own.unlink()
    with pytest.raises(datasheet.DatasheetError, match="no specification limits"):
        datasheet.spec_rows()


def test_cell_without_rows_in_the_specification_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    limits_file(tmp_path, ["power_uw"], cell="ulsca_tspc_dff")
    values_file(tmp_path, [("power_uw", "tt", 20)])
    with pytest.raises(datasheet.DatasheetError, match="ulsca_etspc_dff: no row of the specification names this cell"):
        datasheet.spec_values("ulsca_etspc_dff")


def test_comparison_row_of_the_specification_without_a_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    limits_file(tmp_path, ["fmax_div2_merged_tt", "fmax_div2_kit_tt"])
    values_file(tmp_path, [("fmax_div2_merged_tt", "tt", 4.9)])
    with pytest.raises(datasheet.DatasheetError, match="no value of the specification's row fmax_div2_kit_tt"):
        datasheet.comparison_lines("ulsca_div23_merged")


def test_comparison_row_of_two_corners_without_tt_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    limits_file(tmp_path, ["power_div2_merged"])
    values_file(tmp_path, [("power_div2_merged", "ss", 48.0), ("power_div2_merged", "ff", 90.0)])
    with pytest.raises(datasheet.DatasheetError, match="row power_div2_merged has values at ss, ff and none at tt"):
        datasheet.comparison_lines("ulsca_div23_merged")


def hand_power_file(root, cell, first):
    path = root / ("build/bench/hand_power.txt" if cell == "ulsca_tspc_dff" else "build/bench/hand_power_etspc.txt")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(first + "\n\n| node | wiring fF |\n")
    return path


@pytest.mark.parametrize("cell", ["ulsca_tspc_dff", "ulsca_etspc_dff"])
def test_hand_power_report_of_each_flip_flop_is_required(tmp_path, monkeypatch, cell):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="missing; no hand check of the toggle power"):
        datasheet.hand_power_lines(cell)
    other = "ulsca_etspc_dff" if cell == "ulsca_tspc_dff" else "ulsca_tspc_dff"
    hand_power_file(tmp_path, cell, f"Toggle power of {other} at tt (1.2 V, 25 C) and a 1 GHz sine clock")
    with pytest.raises(datasheet.DatasheetError, match=f"not the hand check of {cell}'s toggle power"):
        datasheet.hand_power_lines(cell)
    hand_power_file(tmp_path, cell, f"Toggle power of {cell} at tt (1.2 V, 25 C) and a 1 GHz sine clock")
    lines = datasheet.hand_power_lines(cell)
    assert lines[0] == "## Hand check of the toggle power" and f"Toggle power of {cell} at tt (1.2 V, 25 C) and a 1 GHz sine clock" in lines


def leakage_groups(ss_states=("!D & CLK & !QN", "D & CLK & QN")):
    groups = {}
    for corner, states in (("tt", ("!D & CLK & !QN", "D & CLK & QN")), ("ss", ss_states)):
        body = "".join(f'leakage_power () {{ when : "{when}"; value : {at + 1}; }}' for at, when in enumerate(states))
        groups[corner] = (None, liberty.parse(f"cell (ulsca_tspc_dff) {{ {body} }}"))
    return groups


holding_report = "| condition | clock stopped low |\n|---|---|\n| tt 25 C | 1 nA |\n\nRun by `python benches/holding.py` at commit 2c04032.\n"
leakage_block = ("ulsca_tspc_dff, !D & CLK & !QN, at tt (1.2 V, 25 C): off devices fed by the supply\n"
                 "  VDD times their sum: 1 pW; Liberty: 1 pW; ratio 1.000, inside 0.667 to 1.5")
other_block = leakage_block.replace("ulsca_tspc_dff", "ulsca_etspc_dff")


@pytest.fixture
def holding_run(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    path = tmp_path / "build/holding/ulsca_tspc_dff.md"
    path.parent.mkdir(parents=True)
    path.write_text(holding_report)
    check = tmp_path / "build/bench/leakage_check.txt"
    check.parent.mkdir(parents=True)
    return check


def test_leakage_section_takes_the_holding_report_and_the_cells_block(holding_run):
    holding_run.write_text(other_block + "\n\n" + leakage_block + "\n")
    lines = datasheet.leakage_lines("ulsca_tspc_dff", leakage_groups())
    assert "| !D & CLK & !QN | 1 pW | 1 pW |" in lines and "| D & CLK & QN | 2 pW | 2 pW |" in lines
    assert "| tt 25 C | 1 nA |" in lines and "Run by `python benches/holding.py` at commit 2c04032." in lines
    assert lines[-3] == leakage_block.splitlines()[-1] and other_block.splitlines()[0] not in lines


@pytest.mark.parametrize("text, message", [
    (None, "leakage_check.txt: missing; no second method of the leakage"),
    (other_block + "\n", "0 blocks of ulsca_tspc_dff in the state !D & CLK & !QN, one expected"),
    (leakage_block.replace("!D & CLK & !QN", "D & CLK & QN") + "\n", "0 blocks of ulsca_tspc_dff in the state !D & CLK & !QN"),
    (leakage_block + "\n\n" + leakage_block + "\n", "2 blocks of ulsca_tspc_dff"),
])
def test_leakage_block_of_a_checked_cell_is_required(holding_run, text, message):
    if text is not None:
        holding_run.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(message)):
        datasheet.leakage_lines("ulsca_tspc_dff", leakage_groups())


def test_leakage_section_needs_the_holding_report(holding_run, tmp_path):
    holding_run.write_text(leakage_block + "\n")
    (tmp_path / "build/holding/ulsca_tspc_dff.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="ulsca_tspc_dff.md: missing; run benches/holding.py first"):
        datasheet.leakage_lines("ulsca_tspc_dff", leakage_groups())


def test_leakage_states_that_differ_between_corners_fail(holding_run):
    holding_run.write_text(leakage_block + "\n")
    with pytest.raises(datasheet.DatasheetError, match="leakage states differ"):
        datasheet.leakage_lines("ulsca_tspc_dff", leakage_groups(ss_states=("!D & CLK & !QN",)))


def test_states_section_needs_the_stamped_states_report(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="states.md: missing; run benches/etspc_states.py first"):
        datasheet.states_lines()
    path = tmp_path / "build/etspc/states.md"
    path.parent.mkdir(parents=True)
    path.write_text("| state | corner | level (V) | static current (uA) |\n")
    with pytest.raises(datasheet.DatasheetError, match="0 lines 'Run by `python benches/etspc_states.py`"):
        datasheet.states_lines()
    path.write_text("| S1 low (CLK 0, D 1) | tt | 0.0450 | 115.0 |\n\nRun by `python benches/etspc_states.py` at commit 2c04032+.\n")
    assert "| S1 low (CLK 0, D 1) | tt | 0.0450 | 115.0 |" in datasheet.states_lines()


def test_second_method_section_needs_its_report(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="second_method.txt: missing; no second method of the mode bench"):
        datasheet.second_method_lines()


def mode_logs(root, text):
    for corner in ("tt", "ss"):
        log = root / "build/signoff/ulsca/spec/mode_merged" / corner / "command.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)


def test_contention_section_needs_the_mode_bench_and_the_second_method(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="mode_merged/tt/command.log: no mode bench output"):
        datasheet.contention_lines("ulsca_div23_merged")
    mode_logs(tmp_path, "contention: at 70 % of the 22 input periods with S2A low\n")
    with pytest.raises(datasheet.DatasheetError, match="contention_check.txt: missing; no second method of the contention"):
        datasheet.contention_lines("ulsca_div23_merged")


def window_groups():
    group = liberty.parse(merged_liberty_text()).first("cell", "ulsca_div23_merged")
    return {"tt": (None, group), "ss": (None, group)}


def test_window_section_includes_the_sweep_whole_with_its_guard_band(tmp_path, monkeypatch):
    lines = window_section(tmp_path, monkeypatch)
    text = "\n".join(lines)
    assert "\n" + sweep.strip() + "\n" in text
    assert "The guard band is the distance between the decision's flip point and the Liberty figure, which the characteriser sets by its push-out rule" in text
    assert text.index("| MC setup before the CLK fall") < text.index(sweep.splitlines()[0]) < text.index("| input frequency (GHz)")


def test_window_section_without_the_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    mode_logs(tmp_path, window_log)
    with pytest.raises(datasheet.DatasheetError, match="build/window/ulsca_div23_merged.md: missing; run benches/window_sweep.py first"):
        datasheet.window_lines("ulsca_div23_merged", window_groups(), [])


def timing(kind, **tables):
    """A pin with one timing group of this type, each table given as (index_1, index_2 or None, rows)."""
    body = ""
    for name, (first, second, rows) in tables.items():
        indices = f'index_1 ("{", ".join(map(str, first))}");' + (f' index_2 ("{", ".join(map(str, second))}");' if second else "")
        values = ", ".join(f'"{", ".join(map(str, row))}"' for row in rows)
        body += f"{name} (t) {{ {indices} values ({values}); }} "
    return f'timing () {{ related_pin : "CLK"; timing_type : {kind}; {body}}} '


def pin(*timings):
    return liberty.parse(f"pin (D) {{ {''.join(timings)} }}")


square = ([0.01, 0.1], [0.01, 0.1])


@pytest.mark.parametrize("rise, fall", [
    ([[0.01, 0.02], [0.03, 0.09]], [[0.04, 0.05], [0.06, 0.07]]),
    ([[0.04, 0.05], [0.06, 0.07]], [[0.09, 0.02], [0.03, 0.01]]),
    ([[0.09, 0.05], [0.06, 0.07]], [[0.04, 0.02], [0.03, 0.01]]),
    ([[0.04, 0.05], [0.06, 0.07]], [[0.01, 0.02], [0.09, 0.03]]),
])
def test_worst_constraint_is_the_largest_entry_wherever_it_stands(rise, fall):
    found = pin(timing("setup_rising", rise_constraint=(*square, rise), fall_constraint=(*square, fall)))
    assert datasheet.worst_constraint(found, "setup_rising") == 0.09


@pytest.mark.parametrize("order", [1, -1])
def test_worst_constraint_takes_every_timing_of_its_type_in_either_order(order):
    timings = [timing("hold_rising", rise_constraint=(*square, [[-0.3, -0.2], [-0.5, -0.4]])),
               timing("hold_rising", fall_constraint=(*square, [[-0.1, -0.6], [-0.7, -0.8]])),
               timing("setup_rising", rise_constraint=(*square, [[0.5, 0.5], [0.5, 0.5]]))]
    assert datasheet.worst_constraint(pin(*timings[::order]), "hold_rising") == -0.1
    assert datasheet.worst_constraint(pin(*timings[::order]), "hold_falling") is None


def test_table_at_takes_the_middle_of_each_index():
    rows = [[10 * i + j for j in range(3)] for i in range(5)]
    found = pin(timing("rising_edge", cell_rise=([1, 2, 3, 4, 5], [1, 2, 3], rows),
                       cell_fall=([1, 2, 3], None, [[7, 8, 9]]), rise_transition=([1, 2, 3], None, [[4], [5], [6]])))
    group = found.first("timing")
    assert datasheet.table_at(group, "cell_rise") == 21
    assert datasheet.table_at(group, "cell_fall") == 8
    assert datasheet.table_at(group, "rise_transition") == 5
    with pytest.raises(datasheet.DatasheetError, match="no fall_transition table in the rising_edge timing from CLK"):
        datasheet.table_at(group, "fall_transition")


@pytest.mark.parametrize("table", [
    '(t) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("1, x", "3, 4"); }',
    '(t) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("1, 2", "3"); }',
    '(t) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("1, 2", "3, 4", "5, 6"); }',
    '(t) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); values ("1, 2", "3, nan"); }',
    '(t) { index_1 ("0.01, 0.1"); index_2 ("0.01, 0.1"); }',
    '(t) { index_1 ("0.01, 0.1, 0.5"); values ("1, 2"); }',
    '(t) { index_1 ("0.01, fast"); values ("1, 2"); }',
    '(t) { values ("1, 2"); }',
])
def test_garbled_table_fails(table):
    found = liberty.parse(f'pin (D) {{ timing () {{ related_pin : "CLK"; timing_type : rising_edge; cell_rise {table} '
                          f'rise_constraint {table} }} }}')
    with pytest.raises(datasheet.DatasheetError, match="garbled cell_rise table in the rising_edge timing from CLK"):
        datasheet.table_at(found.first("timing"), "cell_rise")
    with pytest.raises(datasheet.DatasheetError, match="garbled rise_constraint table in the rising_edge timing from CLK"):
        datasheet.worst_constraint(found, "rising_edge")


@pytest.mark.parametrize("kinds, message", [(("setup_rising", "hold_rising"), "at tt and none at ss"),
                                             (("hold_rising", "setup_rising"), "at ss and none at tt")])
def test_constraint_at_one_corner_only_fails(kinds, message):
    groups = {corner: (None, liberty.parse(f"cell (c) {{ pin (D) {{ {timing(kind, rise_constraint=(*square, [[1, 2], [3, 4]]))} }} }}"))
              for corner, kind in zip(("tt", "ss"), kinds)}
    with pytest.raises(datasheet.DatasheetError, match=f"D has a setup_rising table {message}"):
        datasheet.corner_constraints(groups, "D", "setup_rising")
    assert datasheet.corner_constraints(groups, "D", "setup_falling") == {"tt": None, "ss": None}


def test_merged_cell_gives_both_device_counts_from_the_cdls():
    assert "The cell has 23 devices where the conventional cell has 28." in datasheet.description("ulsca_div23_merged")


def test_device_counts_follow_the_cdls(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    for cell, count in (("ulsca_div23_merged", 2), ("ulsca_div23_conv", 3)):
        path = tmp_path / "cells" / cell / f"{cell}.cdl"
        path.parent.mkdir(parents=True)
        devices = "".join(f"MN{at} OUT CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n" for at in range(count))
        path.write_text(f".SUBCKT {cell} CLK MC OUT VDD VSS\n{devices}.ENDS\n")
    assert "The cell has 2 devices where the conventional cell has 3." in datasheet.description("ulsca_div23_merged")
    (tmp_path / "cells/ulsca_div23_conv/ulsca_div23_conv.cdl").unlink()
    with pytest.raises(datasheet.cdl.CdlError, match="ulsca_div23_conv.cdl: no such schematic"):
        datasheet.description("ulsca_div23_merged")


def port_groups(pins):
    body = "".join(f"pin ({pin}) {{ direction : input; capacitance : 1.5; max_transition : 0.9; }} " for pin in pins)
    group = liberty.parse(f"cell (ulsca_div23_conv) {{ {body} }}")
    return {"tt": (None, group), "ss": (None, group)}


def test_ports_list_each_pin_and_supply():
    circuit = datasheet.cdl.Subckt("ulsca_div23_conv", ["CLK", "MC", "OUT", "VDD", "VSS"])
    lines = datasheet.port_lines("ulsca_div23_conv", circuit, port_groups(["CLK", "MC", "OUT"]), {"CLK": 3e-15, "MC": 1e-15, "OUT": 2e-15})
    assert "| MC | input | 1.5 | 1.5 | 1.00 | 0.9 / 0.9 |" in lines and "| VSS | supply | - | - | - | - |" in lines


@pytest.mark.parametrize("ports, pins, unmatched", [(["CLK", "MC", "OUT", "VDD", "VSS"], ["CLK", "OUT"], "MC"),
                                                    (["CLK", "OUT", "VDD", "VSS"], ["CLK", "MC", "OUT"], "MC"),
                                                    (["CLK", "MC", "OUT", "VDD"], ["CLK", "MC", "OUT", "VSS"], "VSS")])
def test_port_that_is_not_a_pin_or_pin_that_is_not_a_port_fails(ports, pins, unmatched):
    circuit = datasheet.cdl.Subckt("ulsca_div23_conv", ports)
    with pytest.raises(datasheet.DatasheetError, match=f"ulsca_div23_conv: {unmatched} not both a CDL port and a Liberty pin"):
        datasheet.port_lines("ulsca_div23_conv", circuit, port_groups(pins), {pin: 1e-15 for pin in pins})
