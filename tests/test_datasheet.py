import pytest

from ulsca import datasheet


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
    with pytest.raises(Exception, match="nokit_cell"):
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


def test_comparison_takes_each_variant_of_a_row(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    values_file(tmp_path, [("fmax_div2_merged_tt", "tt", 4.9), ("fmax_div2_conv_tt", "tt", 4.1), ("fmax_div2_kit_tt", "tt", 2.5),
                           ("power_div2_merged", "ss", 48.0), ("power_div2_merged", "tt", 80.8),
                           ("area_merged", "the bounding box of ulsca_div23_merged", 40.04)])
    lines = datasheet.comparison_lines("ulsca_div23_merged")
    assert "| fmax divide-by-2, tt (GHz) | 4.9 | 4.1 | 2.5 |" in lines
    assert "| supply power divide-by-2, 1 GHz, tt (uW) | 80.8 | - | - |" in lines
    assert "| area, bounding box (um2) | 40.04 | - | - |" in lines


def test_comparison_without_values_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="no spec values"):
        datasheet.comparison_lines("ulsca_div23_merged")


@pytest.mark.parametrize("count", [2, 4])
def test_window_lines_need_three_runs_at_each_corner(tmp_path, monkeypatch, count):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    for corner in ("tt", "ss"):
        log = tmp_path / "build/signoff/ulsca/spec/mode_merged" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("".join(f"window run{at}: pass\n" for at in range(count)))
    from test_characterise import merged_liberty_text
    from ulsca import liberty as reader
    group = reader.parse(merged_liberty_text()).first("cell", "ulsca_div23_merged")
    with pytest.raises(datasheet.DatasheetError, match=f"{count} window lines"):
        datasheet.window_lines("ulsca_div23_merged", {"tt": (None, group), "ss": (None, group)})


def test_window_lines_need_both_window_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "root", tmp_path)
    from test_characterise import merged_liberty_text
    from ulsca import liberty as reader
    text = merged_liberty_text().replace("timing_type : hold_rising;", "timing_type : recovery_rising;")
    group = reader.parse(text).first("cell", "ulsca_div23_merged")
    with pytest.raises(datasheet.DatasheetError, match="no Liberty table for MC hold after the CLK rise"):
        datasheet.window_lines("ulsca_div23_merged", {"tt": (None, group), "ss": (None, group)})
