import dataclasses
import importlib.util
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from ulsca import bench, cdl, characterise, liberty, second_method
from conftest import root

spec = importlib.util.spec_from_file_location("prescaler", root / "benches/prescaler.py")
prescaler = importlib.util.module_from_spec(spec)
spec.loader.exec_module(prescaler)

vdd = 1.2
period = 1e-9
plan = prescaler.ModePlan.at(1 / period)
first_div3_edge = 49
schematic = root / "cells/ulsca_div23_conv/ulsca_div23_conv.cdl"
kit_library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def output_wave(time, counts, levels, delay):
    """OUT rises a delay after CLK rise 0 and then once every counts[k] CLK rises, high for half of each period."""
    ramp = 0.05 * period
    rises = period * (0.25 + delay + numpy.concatenate(([0], numpy.cumsum(counts))))
    points, low = [(0.0, 0.0)], 0.0
    for index, (start, end) in enumerate(zip(rises[:-1], rises[1:])):
        bottom, top = levels.get(index, (0.0, vdd))
        middle = (start + end) / 2
        points += [(start - ramp, low), (start + ramp, top), (middle - ramp, top), (middle + ramp, bottom)]
        low = bottom
    last = rises[-1]
    points += [(last - ramp, low), (last + ramp, vdd), (last + period / 2 - ramp, vdd), (last + period / 2 + ramp, 0.0)]
    return numpy.interp(time, *zip(*points))


def clock_wave(time):
    return vdd / 2 - vdd / 2 * numpy.cos(2 * math.pi * time / period)


clock_capacitance = 15e-15


def clock_current(time):
    """The sine source's own current into an ideal capacitor on CLK, read from its + terminal through it."""
    return -clock_capacitance * math.pi * vdd / period * numpy.sin(2 * math.pi * time / period)


def mode_waves(div2, div3, hold=None, levels=None, currents=(20e-6, 15e-6), delay=0.3):
    """A mode run: div2 periods, the period that holds the MC step, then div3 periods."""
    hold = first_div3_edge - sum(div2) if hold is None else hold
    assert sum(div2) + delay + 0.25 < plan.switch / period < sum(div2) + hold + 0.25
    time = numpy.arange(0, plan.stop, period / 100)
    output = output_wave(time, [*div2, hold, *div3], levels or {}, delay)
    before = time < plan.switch
    columns = {
        "v(clk)": clock_wave(time),
        "v(mc)": numpy.where(before, vdd, 0.0),
        "v(out)": output,
        "i(vdut)": numpy.where(before, -currents[0], -currents[1]),
        "i(vclk)": clock_current(time),
    }
    return bench.Waveforms(time, columns)


def figures(div2, div3, **options):
    return prescaler.mode_result(mode_waves(div2, div3, **options), vdd, plan, vdd / 2).figures


exact2 = [2] * 23
exact3 = [3] * 21


# mode bench

def test_exact_mode_run():
    found = figures(exact2, exact3)
    assert set(found) == {"div2_periods_min", "div2_periods_max", "div3_periods_min", "div3_periods_max", "lock_ns",
                          "power_div2_uw", "power_div3_uw", "clock_power_div2_uw", "clock_power_div3_uw"}
    assert (found["div2_periods_min"], found["div2_periods_max"]) == (2, 2)
    assert (found["div3_periods_min"], found["div3_periods_max"]) == (3, 3)
    assert found["lock_ns"] == pytest.approx(2.3, abs=0.02)


@pytest.mark.parametrize("count, name, after", [(1, "div2_periods_min", 17), (3, "div2_periods_max", 16)])
def test_wrong_period_in_divide_by_2(count, name, after):
    found = figures([2] * 5 + [count] + [2] * after, exact3)
    assert found[name] == count
    assert "lock_ns" not in found and "power_div2_uw" not in found and "clock_power_div2_uw" not in found
    assert "power_div3_uw" in found and "clock_power_div3_uw" in found


@pytest.mark.parametrize("count, name", [(2, "div3_periods_min"), (4, "div3_periods_max")])
def test_wrong_period_in_divide_by_3(count, name):
    found = figures(exact2, [3] * 10 + [count] + [3] * 10)
    assert found[name] == count
    assert "lock_ns" not in found and "power_div3_uw" not in found and "clock_power_div3_uw" not in found
    assert "power_div2_uw" in found and "clock_power_div2_uw" in found


@pytest.mark.parametrize("div2", [[2] * 10 + [1] + [2] * 5 + [3] + [2] * 6, [2] * 10 + [3] + [2] * 5 + [1] + [2] * 6])
def test_lowest_and_highest_of_divide_by_2_in_either_order(div2):
    found = figures(div2, exact3)
    assert (found["div2_periods_min"], found["div2_periods_max"]) == (1, 3)


@pytest.mark.parametrize("div3", [[3] * 8 + [2] + [3] * 4 + [4] + [3] * 7, [3] * 8 + [4] + [3] * 4 + [2] + [3] * 7])
def test_lowest_and_highest_of_divide_by_3_in_either_order(div3):
    found = figures(exact2, div3)
    assert (found["div3_periods_min"], found["div3_periods_max"]) == (2, 4)


swing_cases = [
    ((0.105 * vdd, vdd), False),
    ((0.095 * vdd, vdd), True),
    ((0.0, 0.895 * vdd), False),
    ((0.0, 0.905 * vdd), True),
]


@pytest.mark.parametrize("index, mode", [(5, "div2"), (len(exact2) + 1 + 5, "div3")])
@pytest.mark.parametrize("level, passes", swing_cases)
def test_swing_limits_in_each_mode(index, mode, level, passes):
    found = figures(exact2, exact3, levels={index: level})
    assert (f"power_{mode}_uw" in found) == passes
    assert ("lock_ns" in found) == passes
    assert (found[f"{mode}_periods_min"], found[f"{mode}_periods_max"]) == ((2, 2) if mode == "div2" else (3, 3))


@pytest.mark.parametrize("div2, div3, lock", [
    ([1, 3] + [2] * 21, exact3, 4.3),
    (exact2, [2, 2] + [3] * 20, 6.3),
])
def test_lock_is_the_worse_mode_in_either_order(div2, div3, lock):
    found = figures(div2, div3)
    assert found["lock_ns"] == pytest.approx(lock, abs=0.02)
    assert (found["div2_periods_min"], found["div3_periods_max"]) == (2, 3)


@pytest.mark.parametrize("hold", [2, 3])
def test_period_that_holds_the_mode_step_is_not_counted(hold):
    result = prescaler.mode_result(mode_waves(exact2, exact3, hold=hold), vdd, plan, vdd / 2)
    assert result.passed and not result.every
    assert len(result.verdicts["div2"].counts) == 23
    assert len(result.verdicts["div3"].counts) == 21
    assert result.figures["lock_ns"] == pytest.approx(hold - 0.7, abs=0.02)


@pytest.mark.parametrize("hold", [1, 4])
def test_period_that_holds_the_mode_step_must_hold_2_or_3(hold):
    result = prescaler.mode_result(mode_waves(exact2, exact3, hold=hold), vdd, plan, vdd / 2)
    assert not result.passed
    assert f"holds {hold} input period" in result.every and "not 2 or 3" in result.every
    assert result.verdicts["div2"].passed and result.verdicts["div3"].passed
    assert "lock_ns" not in result.figures and "power_div2_uw" in result.figures
    assert (result.figures["div2_periods_min"], result.figures["div3_periods_max"]) == (2, 3)


def test_period_that_holds_the_mode_step_needs_full_swing():
    result = prescaler.mode_result(mode_waves(exact2, exact3, hold=2, levels={len(exact2): (0.0, 0.85 * vdd)}), vdd, plan, vdd / 2)
    assert not result.passed and "OUT swings only from" in result.every


def test_too_few_periods_in_divide_by_3_fail():
    found = figures(exact2, [3] * 19)
    assert "lock_ns" not in found and "power_div3_uw" not in found


def test_power_of_each_mode_over_whole_periods():
    found = figures(exact2, exact3, currents=(20e-6, 15e-6))
    assert found["power_div2_uw"] == pytest.approx(24.0)
    assert found["power_div3_uw"] == pytest.approx(18.0)


def test_clock_power_of_each_mode_over_whole_periods():
    found = figures(exact2, exact3)
    expected = clock_capacitance * vdd ** 2 / period * 1e6
    assert found["clock_power_div2_uw"] == pytest.approx(expected, rel=0.01)
    assert found["clock_power_div3_uw"] == pytest.approx(expected, rel=0.01)


def test_flat_output_prints_no_figure():
    waves = mode_waves(exact2, exact3)
    waves.columns["v(out)"] = numpy.zeros_like(waves.time)
    assert prescaler.mode_result(waves, vdd, plan, vdd / 2).figures == {}


def test_mode_source_steps_mc_from_vdd_to_0_at_the_switch():
    source = plan.source(vdd)
    assert source.startswith("vmc mc 0 pwl(")
    numbers = [float(word) for word in re.search(r"pwl\(([^)]*)\)", source)[1].split()]
    times, levels = numbers[0::2], numbers[1::2]
    at = [0.0, plan.switch - 1e-12, plan.switch + prescaler.mode_edge / 2, plan.switch + prescaler.mode_edge, plan.stop]
    assert list(numpy.interp(at, times, levels)) == pytest.approx([vdd, vdd, vdd / 2, 0.0, 0.0], rel=1e-9, abs=1e-12)


def mode_waves_with_a_rise_at(at, delay=0.3):
    """A mode run whose clock, a triangle, rises through its middle exactly at the sample `at`: 22 output periods of 2,
    the period of 3 that holds the MC step, and 21 of 3."""
    rises = at + period * numpy.arange(-60, 80)
    knots = numpy.stack([rises, rises + period / 4, rises + period / 2, rises + 3 * period / 4], axis=1).ravel()
    values = numpy.tile([vdd / 2, vdd, vdd / 2, 0.0], len(rises))
    time = numpy.union1d(numpy.arange(0, plan.stop, period / 100), [at])
    first = at - math.floor(at / period) * period
    before = time < plan.switch
    columns = {
        "v(clk)": numpy.interp(time, knots, values),
        "v(mc)": numpy.where(before, vdd, 0.0),
        "v(out)": output_wave(time, [2] * 22 + [3] + [3] * 21, {}, first / period - 0.25 + delay),
        "i(vdut)": numpy.where(before, -20e-6, -15e-6),
        "i(vclk)": clock_current(time),
    }
    return bench.Waveforms(time, columns)


@pytest.mark.parametrize("at, lock", [(plan.switch + prescaler.mode_edge, 1.3), (plan.switch, 0.3)])
def test_lock_counts_a_clock_rise_at_the_end_of_the_mc_step_and_not_one_at_its_start(at, lock):
    waves = mode_waves_with_a_rise_at(at)
    assert at in waves.time and numpy.interp(at, waves.time, waves["v(clk)"]) == vdd / 2
    result = prescaler.mode_result(waves, vdd, plan, vdd / 2)
    assert result.passed, result.every
    assert result.verdicts["div2"].lock == pytest.approx(0.3e-9, rel=1e-6, abs=0)
    assert result.verdicts["div3"].lock == pytest.approx(lock * 1e-9, rel=1e-6, abs=0)
    assert result.figures["lock_ns"] == pytest.approx(lock, rel=1e-6, abs=0)


# search trials

def search_waves(ratio, counts, levels=None):
    time = numpy.arange(0, (prescaler.settle + ratio * (prescaler.search_periods + 1)) * period, period / 100)
    return bench.Waveforms(time, {"v(clk)": clock_wave(time), "v(out)": output_wave(time, counts, levels or {}, 0.3)})


def conditions(folder, netlist=None):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* tt\n.param vdd={vdd}\n")
    if netlist is None:
        netlist = folder / "cells.spice"
        netlist.write_text(".subckt ulsca_div23_conv CLK MC OUT VDD VSS\n.ends\n")
    return bench.Conditions("tt", vdd, 25.0, folder, header, netlist)


def run_trial(monkeypatch, tmp_path, mode, counts, levels=None):
    monkeypatch.setattr(bench, "simulate", lambda conditions, transient: search_waves(prescaler.ratios[mode], counts, levels))
    return prescaler.trial(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_conv"), "fmax_1", mode, bench.Sine.full(1 / period, vdd))


@pytest.mark.parametrize("mode, counts, passes", [
    ("div2", [2] * 12, True),
    ("div2", [2] * 5 + [1] + [2] * 6, False),
    ("div2", [2] * 5 + [3] + [2] * 5, False),
    ("div3", [3] * 11, True),
    ("div3", [3] * 5 + [2] + [3] * 6, False),
    ("div3", [3] * 5 + [4] + [3] * 5, False),
])
def test_trial_needs_the_exact_ratio(monkeypatch, tmp_path, mode, counts, passes):
    assert run_trial(monkeypatch, tmp_path, mode, counts) == passes


@pytest.mark.parametrize("mode, counts", [("div2", [2] * 12), ("div3", [3] * 11)])
@pytest.mark.parametrize("level, passes", swing_cases)
def test_trial_needs_full_swing(monkeypatch, tmp_path, mode, counts, level, passes):
    assert run_trial(monkeypatch, tmp_path, mode, counts, {6: level}) == passes


def test_trial_with_too_few_periods_fails(monkeypatch, tmp_path):
    assert not run_trial(monkeypatch, tmp_path, "div3", [3] * 9)


def test_fmin_refuses_a_plain_run(tmp_path):
    with pytest.raises(bench.BenchError, match="only in the runs"):
        prescaler.fmin_bench(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_conv"))


def test_swing_bench_logs_each_sine_and_its_bracket_in_mv_peak_to_peak(monkeypatch, tmp_path, capsys):
    def simulate(conditions, transient):
        source = next(line for line in transient.circuit if line.startswith("vclk "))
        level, amplitude = (float(word) for word in re.search(r"sin\((\S+) (\S+) ", source).groups())
        ratio = prescaler.ratios[transient.name.split("_")[1]]
        wrong = [ratio] * 5 + [ratio - 1] + [ratio] * 6
        return search_waves(ratio, [ratio] * 12 if 2 * amplitude >= 0.41 else wrong)

    monkeypatch.setattr(bench, "simulate", simulate)
    figures = prescaler.swing_bench(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_conv"))
    assert figures == {"swing_div2_mv": pytest.approx(412.5), "swing_div3_mv": pytest.approx(412.5)}
    log = capsys.readouterr().err
    for mode in prescaler.ratios:
        trials = re.findall(rf"(?m)^swing_{mode}_\d at 1000\.00 MHz, (\S+) mV peak to peak: (pass|fail)", log)
        assert trials == [("600.0", "pass"), ("300.0", "fail"), ("450.0", "pass"), ("375.0", "fail"), ("412.5", "pass")]
        assert f"swing in {mode} lies between 375 and 412.5 mV peak to peak\n" in log


def test_fmax_bench_logs_its_bracket_in_ghz(monkeypatch, tmp_path, capsys):
    def simulate(conditions, transient):
        source = next(line for line in transient.circuit if line.startswith("vclk "))
        frequency = float(re.search(r"sin\(\S+ \S+ (\S+) ", source)[1])
        ratio = prescaler.ratios[transient.name.split("_")[1]]
        wrong = [ratio] * 5 + [ratio - 1] + [ratio] * 6
        waves = search_waves(ratio, [ratio] * 12 if frequency < 5.2e9 else wrong)
        return bench.Waveforms(waves.time / (frequency * period), waves.columns)

    monkeypatch.setattr(bench, "simulate", simulate)
    figures = prescaler.fmax_bench(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_conv"))
    assert figures == {"fmax_div2_ghz": pytest.approx(5.1875), "fmax_div3_ghz": pytest.approx(5.1875)}
    log = capsys.readouterr().err
    for mode in prescaler.ratios:
        trials = re.findall(rf"(?m)^fmax_{mode}_\d at (\S+) MHz, 1200\.0 mV peak to peak: (pass|fail)", log)
        assert trials == [("5000.00", "pass"), ("7000.00", "fail"), ("6000.00", "fail"), ("5500.00", "fail"),
                          ("5250.00", "fail"), ("5125.00", "pass"), ("5187.50", "pass"), ("5218.75", "fail")]
        assert f"fmax in {mode} lies between 5.1875 and 5.21875 GHz\n" in log


# netlist

def kit_netlist(folder, marked=True, cells=prescaler.kit_cells):
    text = "".join(f"{'* ' + name + ', extracted by Magic' if marked else '*'}\n.subckt {name} A\n.ends {name}\n" for name in cells)
    (folder / "cells.spice").write_text(text)
    return folder / "cells.spice"


def test_kit_netlist_is_accepted(tmp_path):
    prescaler.check_netlist(conditions(tmp_path, kit_netlist(tmp_path)), prescaler.divider("kit"))


def test_kit_netlist_without_a_cell_is_refused(tmp_path):
    netlist = kit_netlist(tmp_path, cells=prescaler.kit_cells[:2])
    with pytest.raises(bench.BenchError, match="defines no sg13g2_inv_1"):
        prescaler.check_netlist(conditions(tmp_path, netlist), prescaler.divider("kit"))


def test_kit_schematic_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="not as extracted"):
        prescaler.check_netlist(conditions(tmp_path, kit_netlist(tmp_path, marked=False)), prescaler.divider("kit"))


def test_cell_missing_from_the_netlist_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="defines no ulsca_div23_merged"):
        prescaler.check_netlist(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_merged"))


# whole bench with a stand-in for ngspice

stand_in = """#!/bin/sh
deck=$2
data=$(sed -n 's/^wrdata \\([^ ]*\\) .*/\\1/p' "$deck")
case "$FAKE_RUN" in
good) cp "$FAKE_WAVES" "$data" ;;
garbled) head -c 40000 "$FAKE_WAVES" > "$data"; echo "1.0e-9 0.6 1.2 nan" >> "$data" ;;
error) cp "$FAKE_WAVES" "$data"; echo 'Error: unknown subckt: xdut clk mc out vdd_dut 0 nokit_div23' ;;
missing) ;;
esac
exit 0
"""


@pytest.fixture(scope="module")
def mode_record(tmp_path_factory):
    waves = mode_waves(exact2, exact3)
    path = tmp_path_factory.mktemp("record") / "mode.txt"
    names = ["time", *prescaler.mode_vectors]
    table = numpy.column_stack([waves.time, *(waves[name] for name in prescaler.mode_vectors)])
    numpy.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments="")
    return path


def run_bench(tmp_path, record, kind):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "ngspice").write_text(stand_in)
    (bin_folder / "ngspice").chmod(0o755)
    told = conditions(tmp_path / "tt")
    environment = os.environ | {
        "PATH": f"{bin_folder}:{os.environ['PATH']}", "PYTHONPATH": str(root), "FAKE_RUN": kind, "FAKE_WAVES": str(record),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(told.folder),
        "SIGNOFF_HEADER": str(told.header), "SIGNOFF_NETLIST": str(told.netlist),
    }
    return subprocess.run([sys.executable, str(root / "benches/prescaler.py"), "mode", "ulsca_div23_conv"],
                          env=environment, cwd=root, capture_output=True, text=True, timeout=120)


def test_bench_prints_only_its_figures(tmp_path, mode_record):
    done = run_bench(tmp_path, mode_record, "good")
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["div2_periods_min", "div2_periods_max", "div3_periods_min", "div3_periods_max", "lock_ns",
                     "power_div2_uw", "power_div3_uw", "clock_power_div2_uw", "clock_power_div3_uw"]
    assert all(float(line.split(" = ")[1]) > 0 for line in done.stdout.splitlines())


@pytest.mark.parametrize("kind, says", [
    ("missing", "no waveform file"),
    ("garbled", "garbled line"),
    ("error", "ngspice failed"),
])
def test_bad_ngspice_output_fails_the_bench(tmp_path, mode_record, kind, says):
    done = run_bench(tmp_path, mode_record, kind)
    assert done.returncode == 1
    assert done.stdout == ""
    assert says in done.stderr


clock_liberty = root / "tests/cases/clock_pin.lib"


def second_run(tmp_path, folder, liberty=clock_liberty):
    return second_method.main(["--run", str(folder), "--out", str(tmp_path / "second.txt"), "--liberty", str(liberty)])


def test_second_method_agrees_with_the_bench(tmp_path, mode_record):
    done = run_bench(tmp_path, mode_record, "good")
    log = tmp_path / "tt/command.log"
    log.write_text(done.stderr + done.stdout)
    assert second_run(tmp_path, log.parent) == 0
    assert "The methods agree." in (tmp_path / "second.txt").read_text()

    log.write_text(re.sub(r"(?m)^lock_ns = .*$", "lock_ns = 2.35", done.stderr + done.stdout))
    assert second_run(tmp_path, log.parent) == 1


def test_second_method_without_a_run_fails(tmp_path):
    assert second_run(tmp_path, tmp_path / "tt") == 1


def bench_log(tmp_path, record):
    done = run_bench(tmp_path, record, "good")
    log = tmp_path / "tt/command.log"
    log.write_text(done.stderr + done.stdout)
    return log


@pytest.mark.parametrize("offset, code", [(0.024, 0), (0.026, 1), (-0.024, 0), (-0.026, 1)])
def test_second_method_lock_limit(tmp_path, mode_record, offset, code):
    log = bench_log(tmp_path, mode_record)
    agree, text = second_method.compare(log.parent, clock_liberty, "ulsca_div23_conv")
    assert agree
    lock = float(re.search(r"the waveform gives (\S+) ns", text)[1])
    log.write_text(re.sub(r"(?m)^lock_ns = .*$", f"lock_ns = {lock + offset:.4f}", log.read_text()))
    assert second_run(tmp_path, log.parent) == code


@pytest.mark.parametrize("pattern, replacement", [
    (r"div2: pass: (.*) over 23 output periods", r"div2: pass: \1 over 22 output periods"),
    (r"(?m)^div2_periods_min = .*$", "div2_periods_min = 1"),
    (r"(?m)^div3_periods_max = .*$", "div3_periods_max = 4"),
])
def test_second_method_needs_the_same_counts(tmp_path, mode_record, pattern, replacement):
    log = bench_log(tmp_path, mode_record)
    text, changes = re.subn(pattern, replacement, log.read_text())
    assert changes == 1
    log.write_text(text)
    assert second_run(tmp_path, log.parent) == 1
    assert "The methods disagree." in (tmp_path / "second.txt").read_text()


liberty_clock_power = 15e-15 * vdd ** 2 * 1e9 * 1e6


@pytest.mark.parametrize("mode", ["div2", "div3"])
@pytest.mark.parametrize("ratio, code", [(0.749, 1), (0.751, 0), (1.329, 0), (1.331, 1), (0.5, 1), (2.0, 1)])
def test_second_method_clock_power_band(tmp_path, mode_record, mode, ratio, code):
    log = bench_log(tmp_path, mode_record)
    name = f"clock_power_{mode}_uw"
    text, changes = re.subn(rf"(?m)^{name} = .*$", f"{name} = {ratio * liberty_clock_power:.6g}", log.read_text())
    assert changes == 1
    log.write_text(text)
    assert second_run(tmp_path, log.parent) == code
    report = (tmp_path / "second.txt").read_text()
    assert f"| {mode} | {ratio * liberty_clock_power:.2f} | {liberty_clock_power:.2f} | {ratio:.3f} |" in report
    assert ("The methods agree." in report) == (code == 0)


def liberty_copy(tmp_path, old, new):
    path = tmp_path / "clock_pin.lib"
    text = clock_liberty.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


liberty_spoils = {
    "no Liberty": (lambda tmp_path: tmp_path / "none.lib", "no Liberty file"),
    "garbled Liberty": (lambda tmp_path: liberty_copy(tmp_path, "pin (MC) {", "pin (MC) {{"), "expected word"),
    "no capacitance": (lambda tmp_path: liberty_copy(tmp_path, "capacitance : 15;", ""), "has no capacitance"),
    "no such cell": (lambda tmp_path: liberty_copy(tmp_path, "cell (ulsca_div23_conv)", "cell (ulsca_div23_merged)"), "no cell ulsca_div23_conv"),
    "no CLK pin": (lambda tmp_path: liberty_copy(tmp_path, "pin (CLK)", "pin (CK)"), "no pin CLK"),
    "another supply": (lambda tmp_path: liberty_copy(tmp_path, "nom_voltage : 1.2;", "nom_voltage : 1.08;"), "not the run's"),
    "unknown unit": (lambda tmp_path: liberty_copy(tmp_path, "(1, ff)", "(1, nf)"), "capacitive_load_unit"),
}


@pytest.mark.parametrize("spoil", sorted(liberty_spoils))
def test_second_method_refuses_a_spoiled_liberty(tmp_path, mode_record, capsys, spoil):
    log = bench_log(tmp_path, mode_record)
    make, says = liberty_spoils[spoil]
    liberty = make(tmp_path)
    capsys.readouterr()
    assert second_run(tmp_path, log.parent, liberty) == 1
    error = capsys.readouterr().err
    assert error.startswith("second method failed:") and says in error, error


def test_liberty_capacitance_scales_with_its_unit(tmp_path):
    assert second_method.clock_capacitance(clock_liberty, "ulsca_div23_conv", vdd) == pytest.approx(15e-15, rel=1e-6, abs=0)
    picofarads = liberty_copy(tmp_path, "(1, ff)", "(1, pf)")
    assert second_method.clock_capacitance(picofarads, "ulsca_div23_conv", vdd) == pytest.approx(15e-12, rel=1e-6, abs=0)


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def garble_row(path, row, word):
    lines = path.read_text().splitlines()
    lines[row] = " ".join(lines[row].split()[:2] + [word] + lines[row].split()[3:])
    path.write_text("\n".join(lines) + "\n")


second_spoils = {
    "no waveform": (lambda folder: (folder / "mode.txt").unlink(), "no waveform"),
    "garbled waveform": (lambda folder: garble_row(folder / "mode.txt", 300, "abc"), "unreadable data"),
    "non-finite waveform": (lambda folder: garble_row(folder / "mode.txt", 300, "nan"), "finite columns"),
    "waveform without OUT": (lambda folder: rewrite(folder / "mode.txt", "v(out)", "v(o)"), "no column v(out)"),
    "garbled lock": (lambda folder: rewrite(folder / "command.log", "lock_ns = ", "lock_ns = x"), "lock_ns is not a number"),
    "no div2 clock power": (lambda folder: rewrite(folder / "command.log", "clock_power_div2_uw = ", "clock_power_uw = "),
                            "no line 'clock_power_div2_uw = number'"),
    "no div3 clock power": (lambda folder: rewrite(folder / "command.log", "clock_power_div3_uw = ", "clock_power_uw = "),
                            "no line 'clock_power_div3_uw = number'"),
    "garbled clock power": (lambda folder: rewrite(folder / "command.log", "clock_power_div3_uw = ", "clock_power_div3_uw = 2x"),
                            "clock_power_div3_uw is not a number"),
    "no verdict": (lambda folder: rewrite(folder / "command.log", "mode div3: pass", "mode div3: fail"), "no passing div3 verdict"),
    "another corner": (lambda folder: rewrite(folder / "header.spice", "* tt", "* ss"), "not the plain tt corner"),
}


@pytest.mark.parametrize("spoil", sorted(second_spoils))
def test_second_method_refuses_a_spoiled_run(tmp_path, mode_record, capsys, spoil):
    log = bench_log(tmp_path, mode_record)
    change, says = second_spoils[spoil]
    change(log.parent)
    capsys.readouterr()
    assert second_run(tmp_path, log.parent) == 1
    error = capsys.readouterr().err
    assert error.startswith("second method failed:") and says in error


def test_second_method_times_each_rise_at_the_first_sample_past_the_middle():
    time = numpy.arange(24) * 10e-12
    output = numpy.array([0.0, 0.0, 0.0, 0.0, 0.2, 0.5, 0.7, 1.0, 1.2, 1.2, 0.7, 0.4, 0.0, 0.0, 0.65, 0.3, 0.55, 0.61,
                          1.1, 1.2, 1.2, 1.2, 1.2, 1.2])
    rises = second_method.rising_events(output, 0.1 * vdd, 0.9 * vdd)
    assert time[rises] == pytest.approx([60e-12, 170e-12], abs=1e-15)


def test_second_method_counts_no_rise_before_the_band_bottom_is_reached():
    time = numpy.arange(12) * 10e-12
    clock = numpy.array([1.2, 1.2, 0.7, 0.2, 0.2, 0.4, 0.7, 1.2, 0.8, 0.5, 0.62, 1.2])
    rises = second_method.rising_events(clock, 0.25 * vdd, 0.75 * vdd)
    assert time[rises] == pytest.approx([60e-12], abs=1e-15)


# switch-level models over every start state

class ConventionalEquations:
    """OUT = not q2, D1 = OUT, N1 = NOR(q1, MC), D2 = NOR(OUT, N1), with inverting flip-flops (q = not D)."""

    @staticmethod
    def step(state, mode):
        q1, q2 = state
        out = 1 - q2
        n1 = 1 - (q1 | mode)
        d2 = 1 - (out | n1)
        return (1 - out, 1 - d2)

    @staticmethod
    def out(state):
        return 1 - state[1]


class KitEquations:
    """OUT = Q2, D1 = Q2, N1 = NOR(not Q1, MC), D2 = NOR(Q2, N1), with non-inverting flip-flops (Q = D)."""

    @staticmethod
    def step(state, mode):
        q1, q2 = state
        n1 = 1 - ((1 - q1) | mode)
        return (q2, 1 - (q2 | n1))

    @staticmethod
    def out(state):
        return state[1]


kit_ports = {"sg13g2_dfrbpq_1": "Q CLK D RESET_B VDD VSS", "sg13g2_nor2_1": "Y A B VDD VSS", "sg13g2_inv_1": "Y A VDD VSS"}


def kit_cell_ports():
    return {words[1]: " ".join(words[2:]) for line in kit_library.read_text().splitlines()
            if (words := line.split()) and words[0].lower() == ".subckt" and words[1] in kit_ports}


def test_kit_ports_match_the_kit():
    assert kit_cell_ports() == kit_ports


class DeckModel:
    """The bench's own kit divider netlist, with each kit cell as its logic function."""

    def __init__(self):
        lines = [line.split() for line in prescaler.kit_divider if line.startswith("x")]
        self.instances = [(words[-1], dict(zip(kit_ports[words[-1]].lower().split(), words[1:-1]))) for words in lines]
        self.registers = [pins["q"] for cell, pins in self.instances if cell == "sg13g2_dfrbpq_1"]

    def nets(self, state, mode):
        values = {"vdd": 1, "vss": 0, "mc": mode, **dict(zip(self.registers, state))}
        for _ in range(len(self.instances)):
            for cell, pins in self.instances:
                if cell == "sg13g2_nor2_1" and pins["a"] in values and pins["b"] in values:
                    values[pins["y"]] = 1 - (values[pins["a"]] | values[pins["b"]])
                elif cell == "sg13g2_inv_1" and pins["a"] in values:
                    values[pins["y"]] = 1 - values[pins["a"]]
        return values

    def step(self, state, mode):
        values = self.nets(state, mode)
        flops = {pins["q"]: pins for cell, pins in self.instances if cell == "sg13g2_dfrbpq_1"}
        return tuple(values[flops[name]["d"]] & values[flops[name]["reset_b"]] for name in self.registers)

    def out(self, state):
        return state[self.registers.index("out")]


class SwitchModel:
    """The schematic's transistors as switches: a node follows a conducting path to a rail and keeps its charge without one."""

    def __init__(self, path):
        self.devices = list(cdl.subckt(path, "ulsca_div23_conv").devices.values())
        self.nodes = sorted({node for device in self.devices for node in (device.drain, device.source, device.gate)} - {"VDD", "VSS", "CLK", "MC"})

    def reached(self, rail, values):
        found, waiting = {rail}, [rail]
        while waiting:
            node = waiting.pop()
            for device in self.devices:
                if values[device.gate] == (device.kind == "n") and node in (device.drain, device.source):
                    other = device.source if node == device.drain else device.drain
                    if other not in found and other not in ("CLK", "MC"):
                        found.add(other)
                        if other not in ("VDD", "VSS"):
                            waiting.append(other)
        return found

    def settle(self, values):
        for _ in range(4 * len(self.nodes)):
            high, low = self.reached("VDD", values), self.reached("VSS", values)
            assert not {"VDD", "VSS"} & (high & low), "a rail-to-rail path"
            changed = {node: int(node in high) for node in self.nodes if (node in high) != (node in low)}
            if all(values[node] == value for node, value in changed.items()):
                assert not (high & low) - {"VDD", "VSS"}, f"{sorted(high & low)} driven both ways"
                return values
            values = values | changed
        raise AssertionError("the nodes never settle")

    def start(self, q1, q2, fill):
        return self.settle({node: fill for node in self.nodes} | {"VDD": 1, "VSS": 0, "CLK": 0, "MC": 1, "Q1": q1, "Q2": q2})

    def step(self, values, mode):
        low = self.settle(values | {"CLK": 0, "MC": mode})
        return self.settle(low | {"CLK": 1})

    def out(self, values):
        return values["OUT"]


def conventional_model():
    return SwitchModel(schematic)


def starts_of(name):
    if name == "switches":
        model = conventional_model()
        return model, [model.start(q1, q2, fill) for q1, q2, fill in itertools.product((0, 1), repeat=3)]
    model = {"conventional": ConventionalEquations, "kit": KitEquations, "deck": DeckModel()}[name]
    return model, list(itertools.product((0, 1), repeat=2))


def run(model, state, modes):
    states, outs = [], []
    for mode in modes:
        state = model.step(state, mode)
        states.append(state)
        outs.append(model.out(state))
    return states, outs


def periods_of(outs):
    rises = [index for index in range(1, len(outs)) if outs[index] and not outs[index - 1]]
    return [end - start for start, end in zip(rises, rises[1:])]


def cycle(states):
    last = states[-1]
    return next(length for length in range(1, len(states)) if states[-1 - length] == last)


models = ["conventional", "kit", "deck", "switches"]


@pytest.mark.parametrize("name", models)
@pytest.mark.parametrize("mode, ratio", [(1, 2), (0, 3)])
def test_every_start_state_settles_to_the_ratio(name, mode, ratio):
    model, starts = starts_of(name)
    for start in starts:
        states, outs = run(model, start, [mode] * 14)
        assert cycle(states) == ratio
        assert set(periods_of(outs)) == {ratio}


@pytest.mark.parametrize("name", models)
@pytest.mark.parametrize("before, after, ratio", [(1, 0, 3), (0, 1, 2)])
def test_mode_change_gives_only_periods_of_2_or_3(name, before, after, ratio):
    model, starts = starts_of(name)
    for start in starts:
        for held in range(6, 12):
            states, outs = run(model, start, [before] * held + [after] * 14)
            found = periods_of(outs)
            assert set(found) <= {2, 3}, (start, held, found)
            assert set(periods_of(outs[held + 4:])) == {ratio}


# the merged cell's MC window runs and contention

def constraint_table():
    return [0.01, 0.1, 0.7], [0.01, 0.1, 0.7], [[0.05, 0.06, 0.08], [0.07, 0.09, 0.12], [0.2, 0.25, 0.3]]


@pytest.mark.parametrize("x, y, value", [(0.01, 0.01, 0.05), (0.7, 0.7, 0.3), (0.1, 0.01, 0.07), (0.055, 0.01, 0.06),
                                         (0.1, 0.055, 0.08), (0.055, 0.055, (0.05 + 0.06 + 0.07 + 0.09) / 4)])
def test_interpolate_is_bilinear_on_each_axis(x, y, value):
    assert prescaler.interpolate(constraint_table(), x, y) == pytest.approx(value, rel=1e-9, abs=0)


@pytest.mark.parametrize("x, y", [(0.009, 0.05), (0.71, 0.05), (0.05, 0.009), (0.05, 0.71)])
def test_interpolate_refuses_a_point_past_the_table(x, y):
    with pytest.raises(bench.BenchError, match="outside the table"):
        prescaler.interpolate(constraint_table(), x, y)


def test_interpolate_refuses_a_garbled_table():
    first, second, rows = constraint_table()
    with pytest.raises(bench.BenchError, match="do not match"):
        prescaler.interpolate((first, second, rows[:2]), 0.05, 0.05)


def test_sine_slew_at_1_ghz():
    # 20 to 80 % of a full-swing sine: 2 asin(0.6) / (2 pi f)
    assert prescaler.sine_slew(1e9) == pytest.approx(204.8e-12, rel=1e-3, abs=0)


def merged_liberty(tmp_path, setup=61e-12, hold=-33e-12, setup_rise=None, hold_fall=None):
    """A Liberty of the merged cell whose window tables are flat, the setup of an MC rise and the hold of an MC fall
    being copies of the other edge's unless given."""
    from test_characterise import corner, synthetic_merged_entry
    from ulsca import characterise, liberty
    entry = synthetic_merged_entry()
    figures = {"setup": {"fall": setup, "rise": setup if setup_rise is None else setup_rise},
               "hold": {"rise": hold, "fall": hold if hold_fall is None else hold_fall}}
    for kind_name, edges in figures.items():
        entry[kind_name] = {edge: [[figure] * 3] * 3 for edge, figure in edges.items()}
    path = tmp_path / "merged.lib"
    path.write_text(liberty.write(characterise.library_group(corner(), {"ulsca_div23_merged": entry})) + "\n")
    return path


def test_window_limits_come_from_the_liberty_of_the_corner(tmp_path):
    path = merged_liberty(tmp_path, 61e-12, -33e-12, 52e-12, -41e-12)
    found = prescaler.window_limits(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_merged"), path)
    assert found == pytest.approx({("setup", "fall"): 61e-12, ("setup", "rise"): 52e-12, ("hold", "rise"): -33e-12,
                                   ("hold", "fall"): -41e-12}, rel=1e-6, abs=0)
    assert prescaler.corner_library("tt") == root / "lib/ulsca_typ_1p20V_25C.lib"
    assert prescaler.corner_library("ss") == root / "lib/ulsca_slow_1p08V_125C.lib"
    with pytest.raises(bench.BenchError, match="no corner nokit"):
        prescaler.corner_library("nokit")


@pytest.mark.parametrize("timing_type", ["setup_falling", "hold_rising"])
def test_window_limits_refuse_a_liberty_without_one_of_them(tmp_path, timing_type):
    path = merged_liberty(tmp_path)
    path.write_text(path.read_text().replace(f"timing_type : {timing_type};", "timing_type : recovery_rising;"))
    with pytest.raises(bench.BenchError, match=f"no {timing_type} "):
        prescaler.window_limits(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_merged"), path)


@pytest.mark.parametrize("timing_type, table", [("setup_falling", "rise_constraint"), ("hold_rising", "fall_constraint")])
def test_window_limits_refuse_a_liberty_without_the_copy_for_the_other_edge(tmp_path, timing_type, table):
    path = merged_liberty(tmp_path)
    text = path.read_text()
    start = text.index(f"timing_type : {timing_type};")
    at = text.index(f"{table} (", start)
    path.write_text(text[:at] + "timing_sense_" + text[at:])
    with pytest.raises(bench.BenchError, match=f"no {timing_type} {table} of MC"):
        prescaler.window_limits(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_merged"), path)


def test_window_limits_refuse_a_missing_liberty(tmp_path):
    with pytest.raises(bench.BenchError, match="no Liberty file"):
        prescaler.window_limits(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_merged"), tmp_path / "none.lib")


def test_deciding_rise_finds_the_first_out_rise_and_its_clock_edge():
    time = numpy.arange(0, 12e-9, period / 100)
    output = output_wave(time, [2] * 5, {}, 0.15)
    begin, clock = prescaler.deciding_rise(output, time, vdd, 3e-9, 9e-9, period)
    assert begin == pytest.approx(4.4e-9, abs=2e-12) and clock == pytest.approx(4.25e-9, abs=1e-15)
    with pytest.raises(bench.BenchError, match="OUT never rises between"):
        prescaler.deciding_rise(output, time, vdd, 4.5e-9, 6.3e-9, period)
    late = output_wave(time, [2] * 5, {}, 0.6)
    with pytest.raises(bench.BenchError, match="past the CLK fall that opens the MC window"):
        prescaler.deciding_rise(late, time, vdd, 3e-9, 9e-9, period)


@pytest.mark.parametrize("figure, moved", [
    (61e-12, 42.7e-12),
    (34e-12, 23.8e-12),
    (33e-12, 23e-12),
    (2.14e-12, -7.86e-12),
    (0.0, -10e-12),
    (-33e-12, -43e-12),
    (-34e-12, -44.2e-12),
    (-81.5e-12, -105.95e-12),
])
def test_disturbed_point_moves_by_the_larger_of_30_percent_and_10_ps(figure, moved):
    assert characterise.disturbed(figure) == pytest.approx(moved, rel=1e-9, abs=0)


def flat_limits(setup, hold):
    return {("setup", "fall"): setup, ("setup", "rise"): setup, ("hold", "rise"): hold, ("hold", "fall"): hold}


def falls_and_rises(limits, flips=None):
    """The window cases of both MC directions, the falls placed in a mode run and the rises in the lead run that a cell
    model gives."""
    waves = mode_waves(exact2, exact3, delay=0.15)
    verdicts = prescaler.mode_result(waves, vdd, plan, vdd / 2).verdicts
    falls = prescaler.window_cases(waves, vdd, period, limits, "fall", verdicts["div2"].start + 2 * period, plan.switch - 4 * period)
    lead = next(case for case in falls if case.name == "setup_fall_outside")
    lead_waves = CellModel(*(flips or (51e-12, -113e-12))).waves(lead.source(), lead.stop)
    rises = prescaler.window_cases(lead_waves, vdd, period, limits, "rise", lead.begin + period, lead.stop, (lead.at,))
    return verdicts, {case.name: case for case in falls + rises}


def crossings_of(case):
    return [(begin + end) / 2 for (begin, _), (end, _) in zip(case.points[1::2], case.points[2::2])]


def test_window_cases_sit_outside_the_liberty_window_by_the_margin_and_at_the_disturbed_point():
    # each MC edge takes its own figure, though the Liberty states copies
    limits = {("setup", "fall"): 70e-12, ("setup", "rise"): 60e-12, ("hold", "rise"): -20e-12, ("hold", "fall"): -30e-12}
    verdicts, cases = falls_and_rises(limits)
    assert list(cases) == prescaler.window_names()
    assert sorted(cases) == sorted(f"{side}_{direction}_{point}" for side in ("setup", "hold") for direction in ("fall", "rise")
                                   for point in ("outside", "disturbed"))
    margin = prescaler.window_margin
    fall = cases["setup_fall_outside"].clock_rise + period / 2
    rise = cases["setup_fall_outside"].clock_rise + period
    assert cases["setup_fall_outside"].clock_rise < cases["setup_fall_outside"].begin < fall
    assert cases["setup_fall_outside"].begin >= verdicts["div2"].start + 2 * period
    assert crossings_of(cases["setup_fall_outside"]) == pytest.approx([fall - 70e-12 - margin], rel=1e-12, abs=0)
    assert crossings_of(cases["setup_fall_disturbed"]) == pytest.approx([fall - 49e-12], rel=1e-12, abs=0)
    assert crossings_of(cases["hold_fall_outside"]) == pytest.approx([rise - 30e-12 + margin], rel=1e-12, abs=0)
    assert crossings_of(cases["hold_fall_disturbed"]) == pytest.approx([rise - 40e-12], rel=1e-12, abs=0)

    lead = cases["setup_fall_outside"]
    later = cases["setup_rise_outside"]
    assert later.begin == pytest.approx(lead.begin + 3 * period, rel=1e-6, abs=0)
    fall, rise = later.clock_rise + period / 2, later.clock_rise + period
    assert crossings_of(later) == pytest.approx([lead.at, fall - 60e-12 - margin], rel=1e-12, abs=0)
    assert crossings_of(cases["setup_rise_disturbed"]) == pytest.approx([lead.at, fall - 42e-12], rel=1e-12, abs=0)
    assert crossings_of(cases["hold_rise_outside"]) == pytest.approx([lead.at, rise - 20e-12 + margin], rel=1e-12, abs=0)
    assert crossings_of(cases["hold_rise_disturbed"]) == pytest.approx([lead.at, rise - 30e-12], rel=1e-12, abs=0)
    assert cases["setup_fall_outside"].source().startswith("vmc mc 0 pwl(0 1.2 ")


def periods_of_modes(modes):
    return sum(prescaler.ratios[mode] for mode in modes)


def test_window_runs_last_one_input_period_past_the_last_out_rise_of_either_decision_they_may_show():
    _, cases = falls_and_rises(flat_limits(70e-12, -20e-12))
    for case in cases.values():
        decisions = (case.held, case.other) if case.disturbed and not case.listed else (case.held,)
        longest = max(periods_of_modes(modes) for modes in decisions)
        assert case.stop == pytest.approx(case.begin + (longest + 1.5) * period, rel=1e-12, abs=0)
    assert cases["setup_fall_disturbed"].stop == pytest.approx(cases["setup_fall_outside"].stop, rel=1e-12, abs=0)
    assert cases["hold_rise_disturbed"].stop == pytest.approx(cases["hold_rise_outside"].stop, rel=1e-12, abs=0)


def test_window_cases_hold_the_decision_of_mc_held_through_the_window_and_the_other_one():
    _, cases = falls_and_rises(flat_limits(70e-12, -20e-12))
    div2, div3 = "div2", "div3"
    expected = {
        "setup_fall": ((div3,) * 4, (div2,) + (div3,) * 3), "hold_fall": ((div2,) + (div3,) * 3, (div3,) * 4),
        "setup_rise": ((div2,) * 4, (div3,) + (div2,) * 3), "hold_rise": ((div3,) + (div2,) * 3, (div2,) * 4),
    }
    for name, case in cases.items():
        pair, point = name.rsplit("_", 1)
        assert (case.held, case.other) == expected[pair], name
        assert case.disturbed == (point == "disturbed"), name
    assert {name for name, case in cases.items() if case.listed} == {"setup_rise_disturbed", "hold_fall_disturbed"}
    assert set(prescaler.window_misses) == {("setup", "rise"), ("hold", "fall")}


def test_window_case_text_gives_the_clock_edge_and_figures():
    _, cases = falls_and_rises(flat_limits(70e-12, -20e-12))
    fall = cases["setup_fall_outside"].clock_rise + period / 2
    rise = cases["hold_fall_outside"].clock_rise + period
    assert cases["setup_fall_outside"].text == f"MC falls at a setup of 80.0 ps before the CLK fall at {fall * 1e9:.3f} ns, the Liberty 70.0 ps plus 10.0 ps"
    assert cases["setup_fall_disturbed"].text == f"MC falls at a setup of 49.0 ps before the CLK fall at {fall * 1e9:.3f} ns, the Liberty 70.0 ps less 21.0 ps"
    assert cases["hold_fall_outside"].text == f"MC falls at a hold of -10.0 ps after the CLK rise at {rise * 1e9:.3f} ns, the Liberty -20.0 ps plus 10.0 ps"
    assert cases["hold_fall_disturbed"].text == f"MC falls at a hold of -30.0 ps after the CLK rise at {rise * 1e9:.3f} ns, the Liberty -20.0 ps less 10.0 ps"
    assert f"{fall * 1e9:.3f}" != f"{rise * 1e9:.3f}"


model_delay = 0.15 * period


def cell_output(time, cycles, delay=model_delay):
    """OUT of the cell model, one output period for each (count, push, dips) in cycles from CLK rise 0 on, and a last
    rise that closes them. OUT rises delay after a CLK rise, falls delay plus push after the CLK rise ahead of its next
    rise, and dips by each (seconds after the CLK rise that raised it, share of VDD) in dips."""
    ramp, notch = 0.05 * period, 0.02 * period
    rise, points = period / 4, [(0.0, 0.0)]
    for count, push, dips in cycles:
        up, down = rise + delay, rise + (count - 1) * period + delay + push
        points += [(up - ramp, 0.0), (up + ramp, vdd)]
        for at, depth in sorted(dips):
            points += [(rise + at - 2 * notch, vdd), (rise + at - notch, (1 - depth) * vdd), (rise + at + notch, (1 - depth) * vdd),
                       (rise + at + 2 * notch, vdd)]
        points += [(down - ramp, vdd), (down + ramp, 0.0)]
        rise += count * period
    points += [(rise + delay - ramp, 0.0), (rise + delay + ramp, vdd)]
    return numpy.interp(time, *zip(*points))


class CellModel:
    """The merged cell at the level of its output periods. After OUT rises at a CLK rise, the output period holds 3
    input periods where MC is low both at the flip point of a fall, after the CLK fall, and at that of a rise, after
    the next CLK rise; otherwise it holds 2. glitch = (zone, depth) dips OUT by depth, a share of VDD, at the deciding
    CLK rise of a period of 3 where an MC edge lies within zone of either flip point, and late = (start, end, share)
    pushes OUT's fall in a period of 2 out by share of its delay where an MC edge lies between start and end after the
    CLK rise that raised OUT."""

    def __init__(self, fall, rise, glitch=None, late=None):
        self.fall, self.rise, self.glitch, self.late = fall, rise, glitch, late

    def waves(self, source, stop):
        numbers = [float(word) for word in re.search(r"pwl\(([^)]*)\)", source)[1].split()]
        points = (numbers[0::2], numbers[1::2])
        # each MC ramp crosses the middle halfway along
        edges = [(begin + end) / 2 for begin, end, before, after in zip(points[0], points[0][1:], points[1], points[1][1:]) if before != after]
        time = numpy.arange(0, stop, period / 100)
        cycles, rise = [], period / 4
        while rise < stop + 3 * period:
            flips = (rise + period / 2 + self.fall, rise + period + self.rise)
            count = 3 if all(numpy.interp(at, *points) < vdd / 2 for at in flips) else 2
            push, dips = 0.0, ()
            if count == 3 and self.glitch and any(abs(edge - flip) < self.glitch[0] for edge in edges for flip in flips):
                dips = ((period + model_delay, self.glitch[1]),)
            if count == 2 and self.late and any(rise + self.late[0] <= edge <= rise + self.late[1] for edge in edges):
                push = self.late[2] * model_delay
            cycles.append((count, push, dips))
            rise += count * period
        columns = {"v(clk)": clock_wave(time), "v(mc)": numpy.interp(time, *points), "v(out)": cell_output(time, cycles)}
        return bench.Waveforms(time, columns)

    def simulate(self, conditions, transient):
        source = next(line for line in transient.circuit if line.startswith("vmc "))
        return self.waves(source, transient.stop)


def run_windows(monkeypatch, tmp_path, setup, hold, flips=(51e-12, -113e-12), **disturbances):
    """The window runs of the bench against a cell model and a Liberty that states setup and hold, and the mode result
    that they join."""
    library = merged_liberty(tmp_path, setup, hold)
    monkeypatch.setattr(prescaler, "corner_library", lambda name: library)
    model = CellModel(*flips, **disturbances)
    monkeypatch.setattr(bench, "simulate", model.simulate)
    waves = mode_waves(exact2, exact3, delay=0.15)
    verdicts = prescaler.mode_result(waves, vdd, plan, vdd / 2).verdicts
    told = conditions(tmp_path / "tt")
    found, windows = prescaler.window_results(told, prescaler.divider("ulsca_div23_merged"), bench.Sine.full(1 / period, vdd), waves, plan, verdicts)
    assert set(found) == {"div2", "div3"}
    return {window.case.name: window for window in windows}, prescaler.mode_result(waves, vdd, plan, vdd / 2, windows)


def test_window_runs_pass_where_the_liberty_lies_between_the_outside_and_the_disturbed_point(monkeypatch, tmp_path):
    windows, result = run_windows(monkeypatch, tmp_path, -45e-12, -100e-12)
    assert all(window.passed for window in windows.values()), [str(window) for window in windows.values()]
    assert windows["setup_fall_disturbed"].counts == (2, 3, 3, 3) and windows["hold_rise_disturbed"].counts == (2, 2, 2, 2)
    assert windows["setup_fall_outside"].counts == (3, 3, 3, 3) and windows["hold_rise_outside"].counts == (3, 2, 2, 2)
    assert str(windows["setup_fall_disturbed"]).startswith("pass, disturbed by its decision; ")
    assert str(windows["setup_fall_outside"]).startswith("pass; ")
    assert "a listed miss, which does not fail the bench" in str(windows["hold_fall_disturbed"])
    assert "a listed miss" not in str(windows["hold_fall_outside"])
    assert result.passed and "lock_ns" in result.figures
    assert (result.figures["div2_periods_max"], result.figures["div3_periods_min"]) == (2, 3)


def test_window_runs_report_the_deciding_edge_against_its_reference(monkeypatch, tmp_path):
    windows, _ = run_windows(monkeypatch, tmp_path, -45e-12, -100e-12)
    outside = windows["setup_fall_outside"]
    rise = outside.case.clock_rise + period
    assert outside.shown == "div3" and outside.edge.rise == pytest.approx(rise, rel=1e-9, abs=0)
    assert str(outside).endswith(f"; periods 3 3 3 3 from the OUT rise at {outside.begin * 1e9:.3f} ns, 3 3 3 3 with MC held through the "
                                 f"window; OUT stands through the CLK rise at {rise * 1e9:.3f} ns, straying 0.0 % of VDD, 0.0 % in the div3 "
                                 "reference, against a limit of 10.0 %")
    listed = windows["hold_fall_disturbed"]
    assert listed.shown == "div2" and listed.edge.delay == pytest.approx(model_delay, rel=1e-6, abs=0)
    assert str(listed).endswith(f"OUT falls 150.0 ps after the CLK rise at {rise * 1e9:.3f} ns, 150.0 ps in the div2 reference, a push-out "
                                "of 0.0 % against a limit of 10 %")
    assert windows["setup_fall_disturbed"].shown == "div2"


# the model's flip points lie 51 ps after the CLK fall and 113 ps ahead of the CLK rise, so a setup passes from
# -61 ps (outside) to -40 ps (disturbed, -52 ps) and a hold from -123 ps (outside) to -87 ps (disturbed, -113.1 ps)
@pytest.mark.parametrize("setup, hold, failed", [
    (-45e-12, 300e-12, "hold_rise_disturbed"),
    (-45e-12, -87e-12, None),
    (-45e-12, -86e-12, "hold_rise_disturbed"),
    (300e-12, -100e-12, "setup_fall_disturbed"),
    (-40e-12, -100e-12, None),
    (-39e-12, -100e-12, "setup_fall_disturbed"),
    (-60e-12, -100e-12, None),
    (-62e-12, -100e-12, "setup_fall_outside"),
    (-45e-12, -122e-12, None),
    (-45e-12, -124e-12, "hold_rise_outside"),
])
def test_liberty_figures_pass_only_between_the_run_outside_and_the_disturbed_point(monkeypatch, tmp_path, setup, hold, failed):
    windows, result = run_windows(monkeypatch, tmp_path, setup, hold)
    assert [name for name, window in windows.items() if not window.passed] == ([failed] if failed else [])
    assert result.passed == (failed is None) and ("lock_ns" in result.figures) == (failed is None)
    if failed and failed.endswith("disturbed"):
        assert windows[failed].counts == windows[failed.replace("disturbed", "outside")].counts
        assert windows[failed].reason.startswith("not disturbed, since it decides as MC held through the window does")
    if failed and failed.endswith("outside"):
        assert "input periods, not" in windows[failed].reason


@pytest.mark.parametrize("setup, hold, flips, failed", [
    (-45e-12, -400e-12, (51e-12, -455e-12), "setup_rise_disturbed"),
    (-370e-12, -100e-12, (390e-12, -113e-12), "hold_fall_disturbed"),
])
def test_a_listed_miss_that_decides_otherwise_fails(monkeypatch, tmp_path, setup, hold, flips, failed):
    # a rise that must come 455 ps ahead of the CLK rise has a flip point 45 ps after the CLK fall, and a fall seen
    # until 390 ps after the CLK fall has one 110 ps ahead of the CLK rise
    windows, result = run_windows(monkeypatch, tmp_path, setup, hold, flips)
    assert windows[failed.replace("disturbed", "outside")].passed
    assert not windows[failed].passed and "must leave the list" in windows[failed].reason
    assert not result.passed and "lock_ns" not in result.figures


# with a setup of -37 ps the disturbed MC fall lands 48.1 ps after the CLK fall, 2.9 ps short of the model's flip
# point, so that the model dips OUT where it is given a zone of 5 ps
@pytest.mark.parametrize("depth, passed", [(0.101, True), (0.099, False)])
def test_a_disturbed_run_that_decides_as_held_passes_by_a_glitch_just_past_its_margin(monkeypatch, tmp_path, depth, passed):
    windows, result = run_windows(monkeypatch, tmp_path, -37e-12, -100e-12, glitch=(5e-12, depth))
    run = windows["setup_fall_disturbed"]
    assert run.counts == (3, 3, 3, 3) and run.edge.stray == pytest.approx(depth, rel=1e-6, abs=0)
    assert run.passed == passed and result.passed == passed
    assert [name for name, window in windows.items() if not window.passed] == ([] if passed else ["setup_fall_disturbed"])
    if passed:
        assert str(run).startswith("pass, disturbed by a glitch; ")
    assert f"straying {depth * 100:.1f} % of VDD, 0.0 % in the div3 reference, against a limit of 10.0 %" in str(run)


def test_a_run_outside_that_glitches_past_its_margin_fails(monkeypatch, tmp_path):
    # the MC fall outside lands 35 ps after the CLK fall, 16 ps ahead of the flip point
    windows, result = run_windows(monkeypatch, tmp_path, -45e-12, -100e-12, glitch=(20e-12, 0.2))
    assert [name for name, window in windows.items() if not window.passed] == ["setup_fall_outside"]
    assert windows["setup_fall_outside"].counts == (3, 3, 3, 3)
    assert windows["setup_fall_outside"].reason == "OUT strays 20.0 % of VDD, more than 10.0 %"
    assert not result.passed and "lock_ns" not in result.figures


# with a hold of -100 ps the MC fall of the listed hold run lands 130 ps ahead of the CLK rise, and the run outside
# 90 ps ahead of it
@pytest.mark.parametrize("share, passed", [(0.09, True), (0.11, False)])
def test_a_listed_miss_that_is_pushed_out_past_the_limit_must_leave_the_list(monkeypatch, tmp_path, share, passed):
    windows, result = run_windows(monkeypatch, tmp_path, -45e-12, -100e-12, late=(period - 140e-12, period - 120e-12, share))
    listed = windows["hold_fall_disturbed"]
    assert listed.counts == (2, 3, 3, 3) and listed.passed == passed and result.passed == passed
    assert f"a push-out of {share * 100:.1f} % against a limit of 10 %" in str(listed)
    if not passed:
        assert listed.reason == f"OUT is pushed out by {share * 100:.1f} %, more than 10 %, so this listed miss is now disturbed and must leave the list"
    assert windows["hold_rise_disturbed"].passed and windows["hold_rise_disturbed"].disturbance == "its decision"


def test_a_run_outside_that_is_pushed_out_past_the_limit_fails(monkeypatch, tmp_path):
    windows, result = run_windows(monkeypatch, tmp_path, -45e-12, -100e-12, late=(period - 95e-12, period - 85e-12, 0.11))
    assert [name for name, window in windows.items() if not window.passed] == ["hold_fall_outside"]
    assert windows["hold_fall_outside"].reason == "OUT is pushed out by 11.0 %, more than 10 %"
    assert not result.passed


def judge_waves(cycles):
    """Waves of a run whose deciding output period, the third, starts at the OUT rise 4.4 ns, raised by the CLK rise at
    4.25 ns, and whose deciding CLK rise is at 5.25 ns."""
    time = numpy.arange(0, 20e-9, period / 100)
    return bench.Waveforms(time, {"v(clk)": clock_wave(time), "v(out)": cell_output(time, [(2, 0.0, ()), (2, 0.0, ()), *cycles])})


def plain(*counts):
    return [(count, 0.0, ()) for count in counts]


def window_case(held, other=None, disturbed=False, listed=""):
    return prescaler.WindowCase("setup_fall_outside", ((0.0, vdd),), 4.8e-9, 4.4e-9, 4.25e-9, period, tuple(held), tuple(other or held),
                                disturbed, 20e-9, "MC falls", listed)


found_references = {"div2": prescaler.Decided(5.25e-9, model_delay, 1.0), "div3": prescaler.Decided(5.25e-9, period + model_delay, 0.0)}


def judged(case, cycles):
    return case.judge(judge_waves(cycles), vdd, vdd / 2, found_references)


def test_window_run_passes_with_the_expected_periods():
    found = judged(window_case(["div3"] * 3), plain(3, 3, 3))
    assert found.passed and found.counts == (3, 3, 3)
    assert found.taken() == [("div3", 3)] * 3
    assert str(found).startswith("pass; MC falls; periods 3 3 3 from the OUT rise at 4.4")


@pytest.mark.parametrize("counts, says", [((2, 3, 3), "holds 2 input periods, not 3"), ((3, 3, 4), "holds 4 input periods, not 3"),
                                          ((3, 3), "only 2 whole output periods")])
def test_window_run_fails_on_a_wrong_or_missing_period(counts, says):
    found = judged(window_case(["div3"] * 3), plain(*counts))
    assert not found.passed and says in found.reason


def test_window_run_needs_full_swing():
    time = numpy.arange(0, 20e-9, period / 100)
    waves = bench.Waveforms(time, {"v(clk)": clock_wave(time), "v(out)": output_wave(time, [2, 2, 3, 3, 3], {3: (0.0, 0.85 * vdd)}, 0.15)})
    found = window_case(["div3"] * 3).judge(waves, vdd, vdd / 2, found_references)
    assert not found.passed and "OUT swings only" in found.reason


def test_window_run_without_any_output_period_fails():
    time = numpy.arange(0, 20e-9, period / 100)
    waves = bench.Waveforms(time, {"v(clk)": clock_wave(time), "v(out)": numpy.zeros_like(time)})
    found = window_case(["div3"] * 3).judge(waves, vdd, vdd / 2, found_references)
    assert not found.passed and found.reason == "no whole output period after the MC edge"
    assert str(found).endswith("periods none, 3 3 3 with MC held through the window; no deciding output period")


def test_disturbed_run_that_decides_as_the_run_outside_within_the_limits_fails():
    disturbed = judged(window_case(["div3"] * 3, ["div2", "div3", "div3"], disturbed=True), plain(3, 3, 3))
    assert not disturbed.passed and disturbed.reason.startswith("not disturbed")
    result = prescaler.mode_result(mode_waves(exact2, exact3), vdd, plan, vdd / 2, [disturbed])
    assert not result.passed and "lock_ns" not in result.figures
    assert (result.figures["div2_periods_max"], result.figures["div3_periods_min"]) == (2, 3)


def test_disturbed_run_that_decides_the_other_way_passes_and_takes_the_other_modes():
    disturbed = judged(window_case(["div3"] * 3, ["div2", "div3", "div3"], disturbed=True), plain(2, 3, 3))
    assert disturbed.passed and disturbed.disturbance == "its decision"
    assert disturbed.taken() == [("div2", 2), ("div3", 3), ("div3", 3)]
    assert disturbed.shown == "div2" and prescaler.push_out(disturbed.edge, disturbed.reference) == pytest.approx(0.0, abs=1e-6)


# a switching decision held through the window, as an MC rise ahead of the setup makes, with its deciding OUT fall
# pushed out by a share of the reference delay
@pytest.mark.parametrize("share, passed", [(0.09, False), (0.11, True)])
def test_disturbed_run_with_the_same_decision_passes_only_with_a_push_out_past_the_limit(share, passed):
    case = window_case(["div2"] * 3, ["div3", "div2", "div2"], disturbed=True)
    found = judged(case, [(2, share * model_delay, ())] + plain(2, 2))
    assert found.counts == (2, 2, 2) and found.passed == passed
    assert found.edge.delay == pytest.approx((1 + share) * model_delay, rel=1e-6, abs=0)
    assert f"OUT falls {(1 + share) * model_delay * 1e12:.1f} ps after the CLK rise at 5.250 ns, 150.0 ps in the div2 reference, a push-out of {share * 100:.1f} %" in str(found)
    assert str(found).startswith("pass, disturbed by a push-out; " if passed else "fail: not disturbed")


@pytest.mark.parametrize("share, passed", [(0.09, True), (0.11, False)])
def test_run_outside_passes_only_with_a_push_out_within_the_limit(share, passed):
    found = judged(window_case(["div2"] * 3), [(2, share * model_delay, ())] + plain(2, 2))
    assert found.passed == passed
    if not passed:
        assert found.reason == "OUT is pushed out by 11.0 %, more than 10 %"


def test_push_out_is_taken_against_a_reference_of_either_sign():
    later = prescaler.Decided(0.0, 165.1e-12, 1.0)
    assert prescaler.push_out(later, prescaler.Decided(0.0, 150e-12, 1.0)) == pytest.approx(0.10067, rel=1e-3, abs=0)
    # a negative reference delay still allows a later edge by a tenth of its size
    assert prescaler.push_out(prescaler.Decided(0.0, -9e-12, 1.0), prescaler.Decided(0.0, -10e-12, 1.0)) == pytest.approx(0.1, rel=1e-9, abs=0)
    assert prescaler.push_out(prescaler.Decided(0.0, None, 0.0), prescaler.Decided(0.0, 150e-12, 1.0)) == math.inf


# a standing OUT that strays a share of VDD at the deciding CLK rise, against a reference that strays 2 %
@pytest.mark.parametrize("depth, disturbed_passes, outside_passes", [(0.119, False, True), (0.121, True, False)])
def test_standing_level_just_inside_and_just_past_its_margin(depth, disturbed_passes, outside_passes):
    references = dict(found_references, div3=prescaler.Decided(5.25e-9, period + model_delay, 0.02))
    cycles = [(3, 0.0, ((period + model_delay, depth),))] + plain(3, 3)
    disturbed = window_case(["div3"] * 3, ["div2", "div3", "div3"], disturbed=True).judge(judge_waves(cycles), vdd, vdd / 2, references)
    outside = window_case(["div3"] * 3).judge(judge_waves(cycles), vdd, vdd / 2, references)
    assert disturbed.edge.stray == pytest.approx(depth, rel=1e-6, abs=0)
    assert (disturbed.passed, outside.passed) == (disturbed_passes, outside_passes)
    assert "2.0 % in the div3 reference, against a limit of 12.0 %" in str(outside)


@pytest.mark.parametrize("first, second", [(0.06, 0.03), (0.03, 0.06)])
def test_standing_level_takes_the_deepest_dip_in_either_order(first, second):
    dips = ((0.6 * period, first), (1.3 * period, second))
    edge = prescaler.decided(judge_waves([(3, 0.0, dips)] + plain(3, 3)), vdd, vdd / 2, 4.4e-9, 4.25e-9, period)
    assert edge.stray == pytest.approx(0.06, rel=1e-6, abs=0) and not edge.switching


def test_standing_level_is_read_from_the_clk_fall_ahead_to_the_clk_fall_after_the_deciding_rise():
    # a dip just ahead of the window's CLK fall and one just after the next are left out
    dips = ((0.45 * period, 0.3), (1.55 * period, 0.3), (1.0 * period, 0.05))
    edge = prescaler.decided(judge_waves([(3, 0.0, dips)] + plain(3, 3)), vdd, vdd / 2, 4.4e-9, 4.25e-9, period)
    assert edge.stray == pytest.approx(0.05, rel=1e-6, abs=0)


def test_deciding_edge_needs_its_clk_rise():
    time = numpy.arange(0, 20e-9, period / 100)
    waves = bench.Waveforms(time, {"v(clk)": numpy.zeros_like(time), "v(out)": cell_output(time, plain(2, 2, 2))})
    with pytest.raises(bench.BenchError, match="CLK rises through its level 0 times near 5.250 ns, once expected"):
        prescaler.decided(waves, vdd, vdd / 2, 4.4e-9, 4.25e-9, period)


def test_references_are_the_deciding_cycles_of_each_mode_in_the_mode_run():
    waves = mode_waves(exact2, exact3, delay=0.15)
    verdicts = prescaler.mode_result(waves, vdd, plan, vdd / 2).verdicts
    found = prescaler.references(waves, vdd, vdd / 2, period, plan, verdicts)
    assert found["div2"].switching and found["div2"].delay == pytest.approx(model_delay, rel=1e-6, abs=0)
    assert found["div2"].rise == pytest.approx(3.25e-9, rel=1e-9, abs=0)
    assert not found["div3"].switching and found["div3"].stray == pytest.approx(0.0, abs=1e-12)
    assert found["div3"].rise > plan.switch
    assert prescaler.reference_text("div2", found["div2"]) == "reference div2: OUT falls 150.0 ps after the CLK rise at 3.250 ns"
    assert prescaler.reference_text("div3", found["div3"]).startswith("reference div3: OUT stands through the CLK rise at ")


@pytest.mark.parametrize("div2, div3, says", [
    (exact2, [2] * 31, "the div3 reference's OUT falls at the CLK rise"),
    ([3] * 15, exact3, "the div2 reference's OUT stands at the CLK rise"),
])
def test_references_refuse_a_mode_run_whose_deciding_edge_is_the_other_mode_s(div2, div3, says):
    verdicts = prescaler.mode_result(mode_waves(exact2, exact3, delay=0.15), vdd, plan, vdd / 2).verdicts
    with pytest.raises(bench.BenchError, match=says):
        prescaler.references(mode_waves(div2, div3, delay=0.15), vdd, vdd / 2, period, plan, verdicts)


def test_listed_miss_passes_while_it_decides_as_the_run_outside_and_fails_once_it_does_not():
    listed = window_case(["div2"] * 3, ["div3", "div2", "div2"], disturbed=True, listed="no flip point")
    same = judged(listed, plain(2, 2, 2))
    assert same.passed and str(same).startswith("a listed miss, which does not fail the bench: no flip point; MC falls")
    other = judged(listed, plain(3, 2, 2))
    assert not other.passed and "must leave the list" in other.reason
    result = prescaler.mode_result(mode_waves(exact2, exact3), vdd, plan, vdd / 2, [other])
    assert not result.passed and result.figures["div2_periods_max"] == 3
    time = numpy.arange(0, 20e-9, period / 100)
    swing = listed.judge(bench.Waveforms(time, {"v(clk)": clock_wave(time), "v(out)": output_wave(time, [2, 2, 2, 2, 2], {3: (0.0, 0.85 * vdd)}, 0.15)}),
                         vdd, vdd / 2, found_references)
    assert not swing.passed and "must leave the list" not in swing.reason


@pytest.mark.parametrize("counts, low, high", [((2, 3, 3), 2, 3), ((3, 3, 4), 3, 4)])
def test_window_periods_join_the_mode_figures(counts, low, high):
    window = judged(window_case(["div3"] * 3), plain(*counts))
    result = prescaler.mode_result(mode_waves(exact2, exact3), vdd, plan, vdd / 2, [window])
    assert (result.figures["div3_periods_min"], result.figures["div3_periods_max"]) == (low, high)
    assert not result.passed and "lock_ns" not in result.figures


def test_hold_window_periods_join_both_modes():
    window = judged(window_case(["div3", "div2", "div2", "div2"]), plain(3, 2, 1, 2))
    result = prescaler.mode_result(mode_waves(exact2, exact3), vdd, plan, vdd / 2, [window])
    assert (result.figures["div2_periods_min"], result.figures["div3_periods_min"]) == (1, 3)


def window_log(windows):
    return "".join(f"window {window.case.name}: {window}\n" for window in windows.values())


def test_window_lines_read_back_every_run(monkeypatch, tmp_path):
    windows, _ = run_windows(monkeypatch, tmp_path, -45e-12, 300e-12)
    text = "mode div2: pass\nreference div2: OUT falls 150.0 ps after the CLK rise at 3.250 ns\n" + window_log(windows)
    found = prescaler.read_window_lines(text, "command.log")
    assert list(found) == prescaler.window_names()
    assert (found["setup_fall_outside"]["figure"], found["setup_fall_outside"]["stated"]) == ("-35.0", "-45.0")
    assert found["setup_fall_outside"]["counts"] == "3 3 3 3" and found["setup_fall_outside"]["stray"] == "0.0"
    assert found["hold_fall_outside"]["delay"] == "150.0" and found["hold_fall_outside"]["push"] == "0.0"
    assert found["hold_rise_disturbed"]["verdict"].startswith("fail: not disturbed")
    assert found["setup_fall_disturbed"]["verdict"] == "pass, disturbed by its decision"
    assert found["hold_fall_disturbed"]["verdict"].startswith("a listed miss")


def test_window_line_without_a_deciding_period_reads_back():
    time = numpy.arange(0, 20e-9, period / 100)
    case = dataclasses.replace(window_case(["div3"] * 3), text="MC falls at a setup of -25.0 ps before the CLK fall at 2.750 ns, the Liberty -35.0 ps plus 10.0 ps")
    found = case.judge(bench.Waveforms(time, {"v(clk)": clock_wave(time), "v(out)": numpy.zeros_like(time)}), vdd, vdd / 2, found_references)
    text = "".join(f"window {name}: {found}\n" for name in prescaler.window_names())
    read = prescaler.read_window_lines(text, "command.log")
    assert read["setup_fall_outside"]["counts"] is None and read["setup_fall_outside"]["edge"] == "no deciding output period"


def spoiled_log(monkeypatch, tmp_path):
    windows, _ = run_windows(monkeypatch, tmp_path, -45e-12, -100e-12)
    return window_log(windows)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("window hold_rise_outside: ", "window hold_rise_inside: ", 1), "window hold_rise_inside is not one of the runs"),
    (lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("window hold_rise_outside")),
     "no window line of hold_rise_outside"),
    (lambda text: text + text.splitlines(True)[0], "window setup_fall_outside printed twice"),
    (lambda text: text.replace("periods 3 3 3 3", "periods 3 3 x 3", 1), "garbled window line"),
    (lambda text: text.replace("a push-out of", "a push out of", 1), "garbled window line"),
    (lambda text: text.replace("straying 0.0 %", "straying nan %", 1), "garbled window line"),
    (lambda text: "", "no window line of setup_fall_outside"),
])
def test_window_lines_refuse_a_missing_garbled_or_unknown_run(monkeypatch, tmp_path, change, says):
    with pytest.raises(bench.BenchError, match=says):
        prescaler.read_window_lines(change(spoiled_log(monkeypatch, tmp_path)), "command.log")


def contention_waves(fought_first, level=0.46, current=190e-6):
    time = numpy.arange(0, 12e-9, period / 100)
    # S2A low in every second clock-high phase, S3 at its fought level then, and a standing 20 uA otherwise
    phase = numpy.floor(time / period).astype(int) % 2 == (0 if fought_first else 1)
    high = numpy.sin(2 * math.pi * (time / period - 0.25)) > 0
    fought = phase & high
    columns = {
        "v(xdut.s3)": numpy.where(fought, level, 0.0),
        "v(xdut.s2a)": numpy.where(fought, 0.0, vdd),
        "i(vdut)": -numpy.where(fought, current + 20e-6, 20e-6),
    }
    return bench.Waveforms(time, columns)


@pytest.mark.parametrize("fought_first", [True, False])
def test_contention_reads_level_and_current_in_the_fought_periods(fought_first):
    waves = contention_waves(fought_first)
    verdict = bench.Judgement(2, (2,) * 4, 0.0, 1.1e-9, 10.9e-9, "")
    found = prescaler.contention(waves, vdd, bench.Sine.full(1e9, vdd), {"output": "s3", "stage2": "s2a"}, verdict)
    assert (found.fought, found.free) == (4, 4)
    assert found.level == pytest.approx(0.46) and found.highest == pytest.approx(0.46) and found.gate == pytest.approx(0.0)
    assert found.current == pytest.approx(190e-6, rel=1e-6)
    assert "S3 at 460.0 mV with S2A at 0.0 mV" in str(found) and "190.00 uA" in str(found)


def test_contention_takes_the_highest_fought_level_in_either_order():
    waves = contention_waves(True)
    for first, second in ((0.40, 0.50), (0.50, 0.40)):
        levels = waves["v(xdut.s3)"].copy()
        levels[(waves.time > 2.3e-9) & (waves.time < 2.4e-9)] = first
        levels[(waves.time > 4.3e-9) & (waves.time < 4.4e-9)] = second
        spoiled = bench.Waveforms(waves.time, dict(waves.columns, **{"v(xdut.s3)": levels}))
        verdict = bench.Judgement(2, (2,) * 4, 0.0, 1.1e-9, 10.9e-9, "")
        found = prescaler.contention(spoiled, vdd, bench.Sine.full(1e9, vdd), {"output": "s3", "stage2": "s2a"}, verdict)
        assert found.highest == pytest.approx(0.50) and found.level == pytest.approx(0.46)


def test_contention_needs_both_kinds_of_period():
    waves = contention_waves(True)
    waves.columns["v(xdut.s2a)"] = numpy.full_like(waves.time, vdd)
    verdict = bench.Judgement(2, (2,) * 4, 0.0, 1.1e-9, 10.9e-9, "")
    with pytest.raises(bench.BenchError, match="S2A is high in every input period"):
        prescaler.contention(waves, vdd, bench.Sine.full(1e9, vdd), {"output": "s3", "stage2": "s2a"}, verdict)
    with pytest.raises(bench.BenchError, match="no whole input period"):
        prescaler.contention(waves, vdd, bench.Sine.full(1e9, vdd), {"output": "s3", "stage2": "s2a"},
                             bench.Judgement(2, (2,), 0.0, 1.6e-9, 3.4e-9, ""))


def test_contention_nets_follow_the_netlist_spelling(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ulsca_div23_merged CLK MC OUT VDD VSS\nX0 s3 MC VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n"
                       "X1 n3a s2a VSS VSS sg13_lv_nmos w=0.6u l=0.13u\n.ends\n")
    told = conditions(tmp_path / "tt", netlist)
    assert prescaler.contention_nets(told, prescaler.divider("ulsca_div23_merged")) == {"output": "s3", "stage2": "s2a"}
    netlist.write_text(netlist.read_text().replace("s2a", "s2x"))
    with pytest.raises(bench.BenchError, match="has no net S2A"):
        prescaler.contention_nets(told, prescaler.divider("ulsca_div23_merged"))


# hold bench

def pwl_points(line):
    words = re.search(r"pwl\(([^)]*)\)", line)[1].split()
    return [float(word) for word in words[0::2]], [float(word) for word in words[1::2]]


def fake_hold_cell(boundary, shift=None, count=None):
    """A stand-in merged cell in divide-by-3 whose OUT rises 100 ps after CLK rises 1, 4, 7 and so on, and takes an MC
    rise whose 50 % point comes before the CLK rise after an OUT rise plus boundary (plus shift(step) where given). count
    replaces the period of the deciding cycle."""

    def simulate(conditions, transient):
        lines = {line.split()[0]: line for line in transient.circuit if line.split() and line.split()[0] in ("vclk", "vmc")}
        times, levels = pwl_points(lines["vclk"])
        time = numpy.arange(0.0, transient.stop, 2e-12)
        clock = numpy.interp(time, times, levels)
        rises = bench.crossings(time, clock, vdd / 2)
        mode = None
        if "pwl(" in lines["vmc"]:
            points, _ = pwl_points(lines["vmc"])
            mode = (points[1] + points[2]) / 2
        edges, at = [], 1
        while at < len(rises):
            edges.append(at)
            deciding = at + 1
            taken = mode is not None and deciding < len(rises) and mode < rises[deciding] + boundary + (shift(transient.step) if shift else 0.0)
            at += count if count and mode is not None and deciding < len(rises) and abs(mode - rises[deciding]) < 1e-9 else 2 if taken else 3
        points = [(0.0, 0.0)]
        for index in edges:
            start = rises[index] + 100e-12
            points += [(start - 20e-12, 0.0), (start + 20e-12, vdd), (start + 1.5e-9, vdd), (start + 1.54e-9, 0.0)]
        output = numpy.interp(time, *zip(*points))
        return bench.Waveforms(time, {"v(clk)": clock, "v(out)": output})

    return simulate


def hold_run(monkeypatch, tmp_path, hold, simulate, cell="ulsca_div23_merged"):
    path = merged_liberty(tmp_path, hold=hold)
    monkeypatch.setattr(prescaler, "corner_library", lambda name: path)
    monkeypatch.setattr(bench, "simulate", simulate)
    return prescaler.hold_bench(conditions(tmp_path / "tt"), prescaler.divider(cell))


@pytest.mark.parametrize("boundary, taken", [(-99e-12, 1), (-101e-12, 0)])
def test_hold_bench_fails_a_figure_just_past_the_cell(monkeypatch, tmp_path, boundary, taken):
    found = hold_run(monkeypatch, tmp_path, -100e-12, fake_hold_cell(boundary))
    assert found == {"mc_taken_at_hold": taken, "mc_taken_at_disturbed": 1}


def test_hold_bench_shows_a_figure_too_far_from_the_cell_at_its_disturbed_point(monkeypatch, tmp_path):
    # the disturbed point of -100 ps lies 30 ps earlier
    assert hold_run(monkeypatch, tmp_path, -100e-12, fake_hold_cell(-129e-12))["mc_taken_at_disturbed"] == 1
    assert hold_run(monkeypatch, tmp_path, -100e-12, fake_hold_cell(-131e-12))["mc_taken_at_disturbed"] == 0


def test_hold_bench_fails_where_halving_the_step_changes_the_decision(monkeypatch, tmp_path):
    for shift in (lambda step: 2e-12 if step > 1.5e-12 else 0.0, lambda step: 0.0 if step > 1.5e-12 else 2e-12):
        with pytest.raises(bench.BenchError, match="changes when the step is halved"):
            hold_run(monkeypatch, tmp_path, -100e-12, fake_hold_cell(-101e-12, shift))


def test_hold_bench_takes_the_last_entry_of_the_table(tmp_path):
    path = merged_liberty(tmp_path, hold=-50e-12)
    text = path.read_text()
    start = text.index("timing_type : hold_rising;")
    at = text.index("values", text.index("rise_constraint (", start))
    end = text.index(");", at)
    # only the last value of the last row moves
    cut = text.rindex("-0.05", at, end)
    path.write_text(text[:cut] + "-0.123" + text[cut + len("-0.05"):])
    point = prescaler.hold_point(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_merged"), path)
    first, second, _ = liberty.read_cell(path, "ulsca_div23_merged")[1].first("pin", "MC").all("timing")[1].table("rise_constraint")
    assert point.figure == pytest.approx(-123e-12, rel=1e-9, abs=0)
    assert (point.clock_slew, point.mode_slew) == pytest.approx((first[-1] * 1e-9, second[-1] * 1e-9), rel=1e-12, abs=0)


def test_hold_bench_refuses_a_liberty_without_the_table_or_with_a_garbled_one(monkeypatch, tmp_path):
    path = merged_liberty(tmp_path)
    text = path.read_text()
    path.write_text(text.replace("timing_type : hold_rising;", "timing_type : removal_rising;"))
    with pytest.raises(bench.BenchError, match="no hold_rising (rise|fall)_constraint of MC"):
        prescaler.hold_point(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_merged"), path)
    start = text.index("timing_type : hold_rising;")
    at = text.index("index_2", text.index("rise_constraint (", start))
    end = text.index(");", at)
    path.write_text(text[:at] + 'index_2 ("0.01, 0.1")' + text[end + 1:])
    with pytest.raises(bench.BenchError, match="do not match"):
        prescaler.hold_point(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_merged"), path)
    with pytest.raises(bench.BenchError, match="no Liberty file"):
        prescaler.hold_point(conditions(tmp_path / "tt"), prescaler.divider("ulsca_div23_merged"), tmp_path / "none.lib")


def test_hold_bench_refuses_a_cell_without_a_window_and_a_wrong_period(monkeypatch, tmp_path):
    with pytest.raises(bench.BenchError, match="no MC window"):
        hold_run(monkeypatch, tmp_path, -100e-12, fake_hold_cell(-101e-12), "ulsca_div23_conv")
    with pytest.raises(bench.BenchError, match="holds 1 input period, not 2 or 3"):
        hold_run(monkeypatch, tmp_path, -100e-12, fake_hold_cell(-101e-12, count=1))
    with pytest.raises(bench.BenchError, match="OUT does not rise again within 3 input periods of its rise at"):
        hold_run(monkeypatch, tmp_path, -100e-12, fake_hold_cell(-101e-12, count=4))


def test_hold_bench_fails_where_out_never_rises(monkeypatch, tmp_path):
    def still(conditions, transient):
        time = numpy.arange(0.0, transient.stop, 5e-12)
        return bench.Waveforms(time, {"v(clk)": numpy.zeros_like(time), "v(out)": numpy.zeros_like(time)})

    with pytest.raises(bench.BenchError, match="OUT never rises from CLK rise 4 to 6 with MC low"):
        hold_run(monkeypatch, tmp_path, -100e-12, still)


def test_ramp_clock_crosses_its_middle_at_each_rise_with_the_slew_asked():
    slew = 945e-12
    line, rises = prescaler.ramp_clock(slew, 3, vdd)
    times, levels = pwl_points(line)
    time = numpy.arange(0.0, times[-1], 0.1e-12)
    clock = numpy.interp(time, times, levels)
    assert bench.crossings(time, clock, vdd / 2) == pytest.approx(rises, abs=0.2e-12)
    low, high = (bench.crossings(time, clock, share * vdd) for share in (characterise.SLEW_LOW, characterise.SLEW_HIGH))
    assert high - low == pytest.approx([slew] * 3, abs=0.3e-12)
    phase = characterise.clock_phase(slew)
    assert numpy.diff(rises) == pytest.approx([2 * phase] * 2, rel=1e-9, abs=0)
    assert bench.crossings(time, clock, vdd / 2, rising=False) == pytest.approx([rise + phase for rise in rises], abs=0.2e-12)
