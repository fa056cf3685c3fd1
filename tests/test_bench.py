import math
import subprocess
from pathlib import Path

import numpy
import pytest

from ulsca import bench
from conftest import root

cases = root / "tests/cases"
vdd = 1.2
period = 1e-9
vectors = ("v(clk)", "v(qn)", "i(vdut)")


def record(counts, levels=None, delay=0.3, tail=1.5):
    """A sine clock and an output whose k-th whole period holds counts[k] input periods."""
    levels = levels or {}
    ramp = 0.05 * period
    clock_edges = period / 4 + period * numpy.arange(sum(counts) + 8)
    rises = clock_edges[1 + numpy.concatenate(([0], numpy.cumsum(counts)))] + delay * period
    points, low = [(0.0, 0.0)], 0.0
    for index, (start, end) in enumerate(zip(rises[:-1], rises[1:])):
        bottom, top = levels.get(index, (0.0, vdd))
        middle = (start + end) / 2
        points += [(start - ramp, low), (start + ramp, top), (middle - ramp, top), (middle + ramp, bottom)]
        low = bottom
    last = rises[-1]
    points += [(last - ramp, low), (last + ramp, vdd), (last + period / 2 - ramp, vdd), (last + period / 2 + ramp, 0.0)]
    time = numpy.arange(0, last + tail * period, period / 200)
    clock = vdd / 2 - vdd / 2 * numpy.cos(2 * math.pi * time / period)
    output = numpy.interp(time, *zip(*points))
    return time, clock, output


def judged(counts, levels=None, periods=10, **options):
    time, clock, output = record(counts, levels, **options)
    return bench.judge(time, clock, output, vdd, 2, periods, vdd / 2)


# parser

def test_reads_waveforms():
    waves = bench.read_waveforms(cases / "waves_good.txt", vectors)
    assert len(waves.time) == 3
    assert waves["i(vdut)"][0] == pytest.approx(-6.4147600456e-08)


def test_garbled_line_is_refused():
    with pytest.raises(bench.BenchError, match=r"waves_garbled\.txt:3: garbled line"):
        bench.read_waveforms(cases / "waves_garbled.txt", vectors)


def test_short_line_is_refused():
    with pytest.raises(bench.BenchError, match=r"waves_short\.txt:3: garbled line"):
        bench.read_waveforms(cases / "waves_short.txt", vectors)


def test_missing_measurement_is_refused():
    with pytest.raises(bench.BenchError, match=r"lacks the vector i\(vdut\)"):
        bench.read_waveforms(cases / "waves_missing.txt", vectors)


def test_empty_run_is_refused():
    with pytest.raises(bench.BenchError, match="empty run"):
        bench.read_waveforms(cases / "waves_empty.txt", vectors)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(bench.BenchError, match="no waveform file"):
        bench.read_waveforms(tmp_path / "none.txt", vectors)


def test_ngspice_failures_are_recognised():
    assert bench.ngspice_errors.search('doAnalyses: TRAN:  Timestep too small; time = 2.2e-05: trouble with node "xdut.p1"')
    assert bench.ngspice_errors.search("Error: unknown subckt: xdut qn clk qn vdd_dut 0 nokit_dff")
    assert not bench.ngspice_errors.search("No. of Data Rows : 2608")


# judge

def test_exact_division_passes():
    verdict = judged([2] * 12)
    assert verdict.passed, verdict.reason
    assert (verdict.lowest, verdict.highest) == (2, 2)
    assert len(verdict.counts) == 12
    assert verdict.lock == pytest.approx(1.3 * period, abs=0.02 * period)


@pytest.mark.parametrize("counts", [[2, 2, 3, 2, 2, 1] + [2] * 6, [2, 2, 1, 2, 2, 3] + [2] * 6])
def test_lowest_and_highest_in_either_order(counts):
    verdict = judged(counts)
    assert not verdict.passed
    assert (verdict.lowest, verdict.highest) == (1, 3)


@pytest.mark.parametrize("count", [1, 3])
def test_one_wrong_period_fails(count):
    verdict = judged([2] * 5 + [count] + [2] * 6)
    assert not verdict.passed
    assert f"holds {count} input period" in verdict.reason


@pytest.mark.parametrize("bottom, top, passes", [
    (0.105 * vdd, vdd, False),
    (0.095 * vdd, vdd, True),
    (0.0, 0.895 * vdd, False),
    (0.0, 0.905 * vdd, True),
])
def test_swing_limits(bottom, top, passes):
    verdict = judged([2] * 12, {5: (bottom, top)})
    assert verdict.passed == passes, verdict.reason
    assert passes or "swings only" in verdict.reason


def test_lock_is_the_first_exact_period():
    verdict = judged([1, 3] + [2] * 11)
    assert verdict.passed, verdict.reason
    assert len(verdict.counts) == 11
    assert verdict.lock == pytest.approx(5.3 * period, abs=0.02 * period)


def test_too_few_periods_after_lock_fail():
    verdict = judged([2] * 6)
    assert not verdict.passed
    assert "only 6 output periods after lock, 10 needed" in verdict.reason


def test_output_that_stops_fails():
    verdict = judged([2] * 12, tail=6)
    assert not verdict.passed
    assert "stops rising" in verdict.reason


def test_flat_output_fails():
    time, clock, _ = record([2] * 12)
    verdict = bench.judge(time, clock, numpy.full_like(time, vdd), vdd, 2, 10, vdd / 2)
    assert not verdict.passed
    assert verdict.counts == ()


def test_window_leaves_out_earlier_periods():
    time, clock, output = record([3, 3] + [2] * 12)
    verdict = bench.judge(time, clock, output, vdd, 2, 10, vdd / 2, start=7 * period)
    assert verdict.passed, verdict.reason
    assert verdict.start >= 7 * period


def test_clock_rise_on_an_output_rise_is_counted_in_exactly_one_period():
    # both waveforms step from 0 to VDD between the same two samples, so their crossings fall on one instant
    samples = 100
    index = numpy.arange(12 * samples)
    time = index * (period / samples)
    clock = numpy.where(index % samples >= 26, vdd, 0.0) * (index % samples < 76)
    output = numpy.where(index % (2 * samples) >= 26, vdd, 0.0) * (index % (2 * samples) < 126)
    clock_edges, output_edges, found = bench.output_periods(time, clock, output, vdd, vdd / 2)
    assert len(numpy.intersect1d(clock_edges, output_edges)) == len(output_edges) == 6
    assert [output_period.count for output_period in found] == [2] * 5
    inside = (clock_edges > output_edges[0]) & (clock_edges <= output_edges[-1])
    assert sum(output_period.count for output_period in found) == numpy.count_nonzero(inside)


# supply power

def test_power_of_a_constant_current():
    time = numpy.linspace(0, 10e-9, 101)
    current = numpy.full_like(time, -2e-3)
    assert bench.supply_power(time, current, vdd, 1.05e-9, 8.95e-9) == pytest.approx(2.4e-3)


def test_power_window_cuts_between_samples():
    time = numpy.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    current = numpy.array([0.0, 0.0, -1e-3, -1e-3, -1e-3])
    assert bench.supply_power(time, current, 1.0, 1.5e-9, 3.5e-9) == pytest.approx((0.5 * 0.75 + 1.5) / 2 * 1e-3)


def test_power_window_outside_the_run_is_refused():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(bench.BenchError, match="outside the run"):
        bench.supply_power(time, numpy.zeros_like(time), vdd, 0.5e-9, 2e-9)


# levels in a window

level_time = numpy.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
level_values = numpy.array([0.0, 1.32, 0.4, -0.03, 0.6])


@pytest.mark.parametrize("start, stop, highest, lowest", [
    (0.5e-9, 2.5e-9, 1.32, 0.185),
    (1.5e-9, 1.75e-9, 0.86, 0.63),
    (1e-9, 3e-9, 1.32, -0.03),
    (0.0, 4e-9, 1.32, -0.03),
])
def test_levels_window_cuts_between_samples(start, stop, highest, lowest):
    assert bench.window_levels(level_time, level_values, start, stop) == pytest.approx((highest, lowest))


@pytest.mark.parametrize("values", [[0.6, 1.32, 0.6, -0.03, 0.6], [0.6, -0.03, 0.6, 1.32, 0.6]])
def test_levels_in_either_order(values):
    assert bench.window_levels(level_time, numpy.array(values), 0.0, 4e-9) == (1.32, -0.03)


@pytest.mark.parametrize("start, stop", [(0.5e-9, 4.01e-9), (-0.01e-9, 2e-9), (2e-9, 2e-9), (3e-9, 1e-9)])
def test_levels_window_outside_the_run_is_refused(start, stop):
    with pytest.raises(bench.BenchError, match="outside the run"):
        bench.window_levels(level_time, level_values, start, stop)


@pytest.mark.parametrize("time, values, says", [
    (level_time, [0.0, 1.32, math.nan, -0.03, 0.6], "not a finite number"),
    (level_time, [0.0, 1.32, 0.4, -0.03], "of one length"),
    ([0.0, 2e-9, 1e-9, 3e-9, 4e-9], level_values, "does not rise"),
    ([0.0], [0.0], "at least two samples"),
])
def test_levels_of_a_garbled_waveform_are_refused(time, values, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.window_levels(numpy.array(time), numpy.array(values), 0.0, 1e-9)


toggle_log = """power at 1000.00 MHz: pass: periods 2 to 2 over 12 output periods, lock 1.038 ns
power run QN levels in the counted periods: highest 1.3210 V, lowest -0.0312 V
power_uw = 30.616
"""


def test_printed_qn_levels_are_read_in_volts():
    assert bench.printed_qn_levels(toggle_log) == (1.321, -0.0312)
    assert bench.printed_qn_levels(bench.qn_levels_text(1.25, 0.002)) == (1.25, 0.002)


@pytest.mark.parametrize("old, new, says", [
    ("power run QN levels", "power run QN level", "no line"),
    ("highest 1.3210 V", "highest 1.3x V", "garbled QN levels"),
    ("highest 1.3210 V", "highest nan V", "garbled QN levels"),
    (", lowest -0.0312 V", "", "garbled QN levels"),
    ("lowest -0.0312 V", "lowest -0.0312 mV", "garbled QN levels"),
    ("highest 1.3210 V, lowest -0.0312 V", "highest -0.0312 V, lowest 1.3210 V", "garbled QN levels"),
    ("power_uw", "power run QN levels in the counted periods: highest 1.3210 V, lowest -0.0312 V\npower_uw", "printed twice"),
])
def test_printed_qn_levels_refuse_a_missing_or_garbled_line(old, new, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.printed_qn_levels(toggle_log.replace(old, new), "command.log")


def test_qn_levels_are_no_figure():
    assert bench.printed_figures(toggle_log, "command.log") == {"power_uw": 30.616}


# clock power

clock_capacitance = 15e-15


def driven_capacitor(periods=12, samples=100):
    time = numpy.arange(periods * samples + 1) * period / samples
    voltage = vdd / 2 - vdd / 2 * numpy.cos(2 * math.pi * time / period)
    slope = math.pi * vdd / period * numpy.sin(2 * math.pi * time / period)
    # the source's own current runs from its + terminal through it, against the capacitor's charging current
    return time, -clock_capacitance * slope, voltage, slope


@pytest.mark.parametrize("start, stop", [(2e-9, 10e-9), (2.37e-9, 9.37e-9), (1.5e-9, 11.5e-9)])
def test_clock_power_of_a_capacitor_is_c_vdd_squared_f(start, stop):
    time, current, voltage, _ = driven_capacitor()
    found = bench.clock_power(time, current, voltage, vdd, start, stop)
    assert found == pytest.approx(clock_capacitance * vdd ** 2 / period, rel=0.01)


def test_clock_power_counts_the_rising_half_only():
    time, current, voltage, _ = driven_capacitor()
    assert bench.supply_power(time, current, vdd, 2e-9, 10e-9) == pytest.approx(0.0, abs=1e-3 * clock_capacitance * vdd ** 2 / period)
    doubled = bench.clock_power(time, 2 * current, voltage, vdd, 2e-9, 10e-9)
    assert doubled == pytest.approx(2 * clock_capacitance * vdd ** 2 / period, rel=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_source_charged_only_while_falling_gives_no_clock_power(sign):
    time, _, voltage, slope = driven_capacitor()
    current = numpy.where(slope < 0, sign * clock_capacitance * numpy.abs(slope), 0.0)
    found = bench.clock_power(time, current, voltage, vdd, 2e-9, 10e-9)
    assert found == pytest.approx(0.0, abs=1e-3 * clock_capacitance * vdd ** 2 / period)


@pytest.mark.parametrize("start, stop", [(-0.1e-9, 5e-9), (2e-9, 12.1e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_clock_power_window_outside_the_run_is_refused(start, stop):
    time, current, voltage, _ = driven_capacitor()
    with pytest.raises(bench.BenchError, match="outside the run"):
        bench.clock_power(time, current, voltage, vdd, start, stop)


def spoil_clock(kind):
    time, current, voltage, _ = driven_capacitor()
    if kind == "short current":
        current = current[:-1]
    elif kind == "short voltage":
        voltage = voltage[1:]
    elif kind == "nan":
        current = current.copy()
        current[300] = math.nan
    elif kind == "infinite voltage":
        voltage = voltage.copy()
        voltage[300] = math.inf
    elif kind == "time backwards":
        time = time.copy()
        time[300], time[301] = time[301], time[300]
    elif kind == "one sample":
        time, current, voltage = time[:1], current[:1], voltage[:1]
    return time, current, voltage


@pytest.mark.parametrize("kind, says", [
    ("short current", "one length"),
    ("short voltage", "one length"),
    ("nan", "not a finite number"),
    ("infinite voltage", "not a finite number"),
    ("time backwards", "does not rise"),
    ("one sample", "two samples"),
])
def test_garbled_clock_waveform_is_refused(kind, says):
    time, current, voltage = spoil_clock(kind)
    with pytest.raises(bench.BenchError, match=says):
        bench.clock_power(time, current, voltage, vdd, 0.0, time[-1] if len(time) > 1 else 1e-9)


# bisection

def counted(threshold, passes_above):
    calls = []

    def passes(point):
        calls.append(point)
        return point >= threshold if passes_above else point < threshold

    return calls, passes


def test_fmax_stops_after_eight_steps():
    search = bench.Search("fmax", 1e9, 13e9, 8, passes_above=False)
    calls, passes = counted(5.2e9, False)
    found = bench.bisect(search, passes)
    assert len(calls) == 8
    assert found.value <= 5.2e9 < found.value + 12e9 / 256 + 1
    assert found.high - found.low == pytest.approx(12e9 / 256)


def test_fmin_stops_after_four_steps_on_a_log_scale():
    search = bench.Search("fmin", 25e6, 1.6e9, 4, passes_above=True, logarithmic=True)
    calls, passes = counted(70e6, True)
    found = bench.bisect(search, passes)
    assert len(calls) == 4
    assert found.value >= 70e6 > found.low
    assert found.high / found.low == pytest.approx(64 ** (1 / 16))


def test_swing_stops_after_five_steps():
    search = bench.Search("swing", 0.0, vdd, 5, passes_above=True)
    calls, passes = counted(0.41, True)
    found = bench.bisect(search, passes)
    assert len(calls) == 5
    assert found.value - vdd / 32 < 0.41 <= found.value


linear = bench.Search("fmax", 0.0, 256.0, 8, passes_above=False)
logarithmic = bench.Search("fmin", 1.0, 2.0 ** 16, 4, passes_above=True, logarithmic=True)


@pytest.mark.parametrize("search, threshold, end", [
    (linear, 257.0, "upper"),
    (linear, -1.0, "lower"),
    (logarithmic, 0.5, "lower"),
    (logarithmic, 2.0 ** 17, "upper"),
])
def test_one_step_past_the_bracket_is_refused(search, threshold, end):
    calls, passes = counted(threshold, search.passes_above)
    with pytest.raises(bench.BracketError, match=f"past its {end} end"):
        bench.bisect(search, passes)
    assert len(calls) == search.steps


@pytest.mark.parametrize("search, threshold, value", [
    (linear, 254.5, 254.0),
    (linear, 1.5, 1.0),
    (logarithmic, 3.0, 4.0),
    (logarithmic, 2.0 ** 14 + 1, 2.0 ** 15),
])
def test_one_step_inside_the_bracket_is_found(search, threshold, value):
    _, passes = counted(threshold, search.passes_above)
    assert bench.bisect(search, passes).value == value


def test_empty_bracket_is_refused():
    with pytest.raises(bench.BenchError, match="is no search"):
        bench.bisect(bench.Search("fmax", 2.0, 1.0, 8, passes_above=False), lambda point: True)


# run conditions and deck

def environment(folder):
    return {
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "125", "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(cases / "waves_good.txt"), "SIGNOFF_NETLIST": str(cases / "waves_good.txt"),
    }


def test_plain_and_conditioned_runs(tmp_path):
    assert not bench.conditions(environment(tmp_path / "tt")).conditioned
    assert bench.conditions(environment(tmp_path / "tt_temp_125")).conditioned


def test_run_outside_signoff_is_refused(tmp_path):
    told = environment(tmp_path / "tt")
    del told["SIGNOFF_HEADER"]
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER unset"):
        bench.conditions(told)


def test_deck_reads_header_and_netlist(tmp_path):
    conditions = bench.conditions(environment(tmp_path / "tt"))
    sine = bench.Sine.full(1e9, vdd)
    text = bench.deck(conditions, bench.Transient("power", (sine.source("vclk", "clk"),), 26e-9, 1e-11, vectors), "power.txt")
    assert text.startswith("* power at tt")
    assert f'.include "{cases / "waves_good.txt"}"' in text
    assert "vclk clk 0 sin(0.6 0.6 1e+09 0 0 -90)" in text
    assert "set num_threads=1" in text
    assert "tran 1e-11 2.6e-08 0 1e-11" in text
    assert "wrdata power.txt v(clk) v(qn) i(vdut)" in text
    assert Path(text.splitlines()[1].split('"')[1]).is_file()


def test_mode_input_steps_with_its_edge():
    line = bench.step_source("vmc", "mc", 1.2, 0.0, 20e-9)
    assert line == "vmc mc 0 pwl(0 1.2 2e-08 1.2 2.002e-08 0)"


def test_printed_figures_reads_each_name_once():
    found = bench.printed_figures("mode div2: pass\nlock_ns = 2.2\npower_div2_uw = 53\n", "log")
    assert found == {"lock_ns": 2.2, "power_div2_uw": 53.0}


@pytest.mark.parametrize("text, says", [
    ("lock_ns = x\n", "lock_ns is not a number"),
    ("lock_ns = nan\n", "lock_ns is nan"),
    ("lock_ns = 2\nlock_ns = 3\n", "printed twice"),
])
def test_printed_figures_refuses_a_garbled_or_repeated_line(text, says):
    with pytest.raises(bench.BenchError, match=says):
        bench.printed_figures(text, "log")


def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=bench", "-c", "user.email=bench@localhost", *words], cwd=folder, check=True,
                   capture_output=True)


def test_stamp_names_the_commit_and_marks_a_changed_tree(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "root", tmp_path)
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("* one\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "one")
    head = bench.commit_stamp()
    assert len(head) >= 7 and not head.endswith("+")
    (tmp_path / "other.sp").write_text("* untracked\n")
    assert bench.commit_stamp() == head
    (tmp_path / "deck.sp").write_text("* two\n")
    assert bench.commit_stamp() == head + "+"


def test_stamp_outside_a_repository_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "root", tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    with pytest.raises(bench.BenchError, match="git cannot name the commit"):
        bench.commit_stamp()
