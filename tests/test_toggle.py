import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy
import pytest

from ulsca import bench
from conftest import root

spec = importlib.util.spec_from_file_location("toggle", root / "benches/toggle.py")
toggle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(toggle)

vdd = 1.2
cell = "ulsca_etspc_dff"
exact = [2] * 12
wrong = [2] * 5 + [3] + [2] * 6

# QN of the 1 GHz power run: a dip before the first counted rise, an overshoot and a dip in the counted
# periods, and an overshoot after the last counted rise, at times in ns
power_marks = ((0.8, -0.2), (8.0, 1.321), (13.0, -0.0312), (25.9, 1.5))


def toggle_waves(frequency, stop, step, counts, marks=()):
    """A sine clock from its trough, and QN rising 0.3 clock periods after CLK rise 1 and then once every counts[k]
    CLK rises, high for one clock period each time. marks set single samples of QN, (ns, volts)."""
    period = 1 / frequency
    time = numpy.arange(0, stop, step)
    clock = vdd / 2 - vdd / 2 * numpy.cos(2 * math.pi * time / period)
    edges = period / 4 + period * numpy.arange(sum(counts) + 2)
    rises = edges[1 + numpy.concatenate(([0], numpy.cumsum(counts)))] + 0.3 * period
    ramp = 0.05 * period
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - ramp, 0.0), (rise + ramp, vdd), (rise + period - ramp, vdd), (rise + period + ramp, 0.0)]
    qn = numpy.interp(time, *zip(*points))
    for at, level in marks:
        qn[round(at * 1e-9 / step)] = level
    return bench.Waveforms(time, {"v(clk)": clock, "v(qn)": qn, "i(vdut)": numpy.full_like(time, -25e-6)})


def stand_in(passes, probes):
    """A stand-in for ngspice that reads the clock frequency from the deck's sine and divides exactly where passes(frequency)."""
    def simulate(conditions, transient):
        source = next(line for line in transient.circuit if line.startswith("vclk "))
        frequency = float(re.fullmatch(r"vclk clk 0 sin\(\S+ \S+ (\S+) 0 0 -90\)", source)[1])
        probes.append((transient.name, frequency))
        marks = power_marks if transient.name == "power" else ()
        return toggle_waves(frequency, transient.stop, transient.step, exact if passes(frequency) else wrong, marks)

    return simulate


def signoff_environment(monkeypatch, folder):
    folder.mkdir(parents=True)
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* tt\n")
    told = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": str(vdd), "SIGNOFF_TEMP": "25", "SIGNOFF_DIR": str(folder),
            "SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice")}
    for name, value in told.items():
        monkeypatch.setenv(name, value)
    return told


def test_plain_run_searches_fmax_then_measures_power_and_qn_levels(monkeypatch, tmp_path, capsys):
    probes = []
    monkeypatch.setattr(bench, "simulate", stand_in(lambda frequency: frequency < 5.2e9, probes))
    signoff_environment(monkeypatch, tmp_path / "tt")
    toggle.main([cell])
    assert [name for name, _ in probes] == [f"fmax_{step}" for step in range(1, 9)] + ["power"]
    assert [frequency for _, frequency in probes] == [7e9, 4e9, 5.5e9, 4.75e9, 5.125e9, 5.3125e9, 5.21875e9, 5.171875e9, 1e9]
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(": ")[0:2] for line in lines if re.match(r"fmax_\d at", line)] == [
        ["fmax_1 at 7000.00 MHz", "fail"], ["fmax_2 at 4000.00 MHz", "pass"], ["fmax_3 at 5500.00 MHz", "fail"],
        ["fmax_4 at 4750.00 MHz", "pass"], ["fmax_5 at 5125.00 MHz", "pass"], ["fmax_6 at 5312.50 MHz", "fail"],
        ["fmax_7 at 5218.75 MHz", "fail"], ["fmax_8 at 5171.88 MHz", "pass"]]
    assert lines[8:] == [
        "fmax lies between 5171.88 and 5218.75 MHz",
        "fmax_ghz = 5.17188",
        "power at 1000.00 MHz: pass: periods 2 to 2 over 12 output periods, lock 1.300 ns",
        "power run QN levels in the counted periods: highest 1.3210 V, lowest -0.0312 V",
        "power_uw = 30",
    ]
    assert bench.printed_qn_levels("\n".join(lines)) == (1.321, -0.0312)
    assert bench.printed_figures("\n".join(lines), "log") == {"fmax_ghz": 5.17188, "power_uw": 30.0}


def test_conditioned_run_searches_fmin_on_a_log_scale_and_only_fmin(monkeypatch, tmp_path, capsys):
    probes = []
    monkeypatch.setattr(bench, "simulate", stand_in(lambda frequency: frequency >= 70e6, probes))
    signoff_environment(monkeypatch, tmp_path / "tt_temp_125")
    toggle.main([cell])
    assert [name for name, _ in probes] == ["fmin_1", "fmin_2", "fmin_3", "fmin_4"]
    assert [frequency for _, frequency in probes] == pytest.approx([200e6, 70.71068e6, 42.04482e6, 54.52539e6], rel=1e-6)
    out = capsys.readouterr().out
    assert re.findall(r"(?m)^fmin_\d at (\S+) MHz: (pass|fail)", out) == [
        ("200.00", "pass"), ("70.71", "pass"), ("42.04", "fail"), ("54.53", "fail")]
    assert bench.printed_figures(out, "log") == {"fmin_mhz": 70.7107}
    assert "QN levels" not in out


def test_fmax_search_that_never_passes_prints_no_figure(monkeypatch, tmp_path, capsys):
    probes = []
    monkeypatch.setattr(bench, "simulate", stand_in(lambda frequency: False, probes))
    signoff_environment(monkeypatch, tmp_path / "tt")
    with pytest.raises(bench.BracketError, match="every one of 8 steps failed"):
        toggle.main([cell])
    assert len(probes) == 8
    assert bench.printed_figures(capsys.readouterr().out, "log") == {}


def test_power_of_a_failing_toggle_is_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "simulate", stand_in(lambda frequency: frequency > 1e9, []))
    conditions = bench.conditions(signoff_environment(monkeypatch, tmp_path / "tt"))
    with pytest.raises(bench.BenchError, match="the toggle fails at 1 GHz, so its power is no figure"):
        toggle.power(conditions, cell)
    assert "QN levels" not in capsys.readouterr().out


def test_run_outside_signoff_is_refused(monkeypatch, tmp_path):
    probes = []
    monkeypatch.setattr(bench, "simulate", stand_in(lambda frequency: True, probes))
    signoff_environment(monkeypatch, tmp_path / "tt")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(bench.BenchError, match="not run by signoff: SIGNOFF_NETLIST unset"):
        toggle.main([cell])
    assert probes == []


def test_bench_outside_signoff_fails_with_no_figure():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(root / "benches/toggle.py"), cell], env=environment | {"PYTHONPATH": str(root)},
                          cwd=root, capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("toggle bench failed: not run by signoff")


def test_bench_needs_exactly_one_cell():
    with pytest.raises(bench.BenchError, match="usage"):
        toggle.main([])
