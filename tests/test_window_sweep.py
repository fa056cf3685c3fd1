import sys

import numpy
import pytest

from conftest import root
from test_prescaler import CellModel, clock_wave, conditions, merged_liberty, output_wave, period, vdd
from ulsca import bench

sys.path.insert(0, str(root / "benches"))
import window_sweep  # noqa: E402


def sweep(monkeypatch, tmp_path, side, flips=(51e-12, -113e-12), edge=20e-12):
    monkeypatch.setattr(bench, "simulate", CellModel(*flips).simulate)
    return window_sweep.Sweep(conditions(tmp_path / "tt"), side, edge, report=lambda text: None)


@pytest.mark.parametrize("side, flips, figure", [
    ("setup", (51e-12, -113e-12), -51e-12),
    ("setup", (-20e-12, -113e-12), 20e-12),
    ("hold", (51e-12, -113e-12), -113e-12),
    ("hold", (51e-12, 40e-12), 40e-12),
])
def test_bisection_finds_the_flip_point_as_a_setup_or_hold(monkeypatch, tmp_path, side, flips, figure):
    found = sweep(monkeypatch, tmp_path, side, flips).flip(-35e-12)
    assert found.resolution == pytest.approx(500e-12 / 2 ** (window_sweep.steps + 1), rel=1e-9, abs=0)
    assert found.figure - found.resolution <= figure <= found.figure + found.resolution


@pytest.mark.parametrize("liberty, guard", [(-35e-12, 16e-12), (-60e-12, -9e-12)])
def test_guard_band_is_the_liberty_figure_less_the_flip_point_in_either_order(monkeypatch, tmp_path, liberty, guard):
    found = sweep(monkeypatch, tmp_path, "setup").flip(liberty)
    assert found.guard == pytest.approx(guard, abs=found.resolution)
    assert (found.guard > 0) == (liberty > -51e-12)


@pytest.mark.parametrize("side, flips", [("setup", (310e-12, -113e-12)), ("setup", (-210e-12, -113e-12)),
                                         ("hold", (51e-12, 110e-12)), ("hold", (51e-12, -410e-12))])
def test_flip_point_past_the_bracket_fails(monkeypatch, tmp_path, side, flips):
    with pytest.raises(bench.BracketError, match="every one of 10 steps"):
        sweep(monkeypatch, tmp_path, side, flips).flip(0.0)


def fixed_waves(counts, levels=None):
    def simulate(conditions, transient):
        time = numpy.arange(0, transient.stop, period / 100)
        output = output_wave(time, [2, 2] + counts, levels or {}, 0.15)
        return bench.Waveforms(time, {"v(clk)": clock_wave(time), "v(mc)": numpy.full_like(time, vdd), "v(out)": output})
    return simulate


@pytest.mark.parametrize("counts, levels, kept", [
    ([3, 3, 3], None, True),
    ([2, 3, 3], None, False),
    ([4, 3, 3], None, False),
    ([3, 3, 3], {2: (0.0, 0.85 * vdd)}, False),
])
def test_a_promise_is_kept_only_by_the_promised_period_with_full_swing(monkeypatch, tmp_path, counts, levels, kept):
    found = sweep(monkeypatch, tmp_path, "setup")
    monkeypatch.setattr(bench, "simulate", fixed_waves(counts, levels))
    assert found.kept((), 4.4e-9, 4.25e-9, 0.0) == kept


def test_a_run_without_a_whole_output_period_fails(monkeypatch, tmp_path):
    found = sweep(monkeypatch, tmp_path, "setup")
    monkeypatch.setattr(bench, "simulate", fixed_waves([30]))
    with pytest.raises(bench.BenchError, match="no whole output period after the MC edge"):
        found.kept((), 4.4e-9, 4.25e-9, 0.0)


def test_a_reference_run_that_does_not_divide_fails(monkeypatch, tmp_path):
    found = sweep(monkeypatch, tmp_path, "setup")
    monkeypatch.setattr(bench, "simulate", fixed_waves([1, 3, 1, 3, 1, 3, 1, 3]))
    with pytest.raises(bench.BenchError, match="the reference run does not divide by 2"):
        found.deciding()


def test_rises_are_decided_in_divide_by_3_periods(monkeypatch, tmp_path):
    moves, begin, clock = sweep(monkeypatch, tmp_path, "hold").deciding()
    # MC falls a quarter period ahead of the CLK fall of the deciding cycle in divide-by-2, and the rise is decided in
    # the divide-by-3 period that follows
    assert len(moves) == 1 and clock - moves[0] == pytest.approx(2.75 * period, rel=1e-9, abs=0)
    assert begin - clock == pytest.approx(0.15 * period, rel=1e-6, abs=0)


def project(tmp_path, corners=("tt", "ss")):
    (tmp_path / "signoff").mkdir(parents=True)
    text = (root / "tests/cases/corners_good.toml").read_text()
    if corners == ("tt",):
        text = text[:text.index('[[corner]]\nname = "ss"')]
    (tmp_path / "signoff/ulsca.toml").write_text(text)
    return tmp_path


def test_main_needs_the_extracted_netlist(monkeypatch, tmp_path):
    monkeypatch.setattr(window_sweep, "root", project(tmp_path))
    with pytest.raises(bench.BenchError, match="missing, run make extract first"):
        window_sweep.main([])


def test_main_needs_both_corners(monkeypatch, tmp_path):
    monkeypatch.setattr(window_sweep, "root", project(tmp_path, ("tt",)))
    with pytest.raises(bench.BenchError, match="corners tt are not tt and ss"):
        window_sweep.main([])


def test_main_refuses_arguments():
    with pytest.raises(bench.BenchError, match="usage"):
        window_sweep.main(["ss"])


def test_main_writes_the_table_and_the_run_line(monkeypatch, tmp_path, capsys):
    place = project(tmp_path / "project")
    (place / "build/extracted").mkdir(parents=True)
    (place / "build/extracted/ulsca_div23_merged.spice").write_text(".subckt ulsca_div23_merged CLK MC OUT VDD VSS\n.ends\n")
    library = merged_liberty(tmp_path, -35e-12, -81.5e-12)
    monkeypatch.setattr(window_sweep, "root", place)
    monkeypatch.setattr(window_sweep, "folder", place / "build/window")
    monkeypatch.setattr(window_sweep.prescaler, "corner_library", lambda name: library)
    monkeypatch.setattr(window_sweep.prescaler, "report", lambda text: None)
    monkeypatch.setattr(bench, "simulate", CellModel(51e-12, -113e-12).simulate)
    monkeypatch.setattr(bench, "commit_stamp", lambda: "abc1234")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    window_sweep.main([])
    lines = (place / "build/window/ulsca_div23_merged.md").read_text().splitlines()
    assert lines[0].startswith("| corner | MC edge | MC slew | flip point (ps) | Liberty figure (ps) | guard band")
    rows = [line.split(" | ") for line in lines[2:10]]
    assert [(row[0], row[1]) for row in rows] == [(f"| {corner}", label) for corner in ("tt", "ss") for _ in (20, 50)
                                                 for label in ("fall, setup before the CLK fall", "rise, hold after the CLK rise")]
    assert rows[0][2] == "20 ps, 0 to 100 % (12 ps, 20 to 80 %)" and rows[2][2] == "50 ps, 0 to 100 % (30 ps, 20 to 80 %)"
    for row, flip, liberty in ((rows[0], -51.0, -35.0), (rows[1], -113.0, -81.5)):
        figure, resolution = (float(word) for word in row[3].split(" ± "))
        assert abs(figure - flip) <= resolution + 0.05 and float(row[4]) == liberty
        assert float(row[5].rstrip(" |")) == pytest.approx(liberty - figure, rel=0, abs=0.11)
    assert lines[10:] == ["", "Run by `python benches/window_sweep.py` at commit abc1234."]
    assert capsys.readouterr().out.splitlines() == lines
