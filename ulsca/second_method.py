"""Second method for the mode bench of a 2/3 prescaler: output periods and lock read again from the saved waveform,
and clock power from the Liberty CLK capacitance."""

import argparse
import re
import sys
from pathlib import Path

import numpy

from ulsca import bench, characterise, liberty

ratios = {"div2": 2, "div3": 3}
clock_band = (0.25, 0.75)
output_band = (0.1, 0.9)
lock_tolerance = 0.025e-9
clock_power_band = (0.75, 1.33)
capacitance_units = {"ff": 1e-15, "pf": 1e-12}


class MethodError(RuntimeError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise MethodError(f"{path}: no waveform, run signoff sim for the mode bench at tt first")
    lines = path.read_text(errors="replace").splitlines()
    names = lines[0].split() if lines else []
    wanted = ("time", "v(clk)", "v(mc)", "v(out)")
    if missing := [name for name in wanted if name not in names]:
        raise MethodError(f"{path}: no column {', '.join(missing)}")
    try:
        table = numpy.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MethodError(f"{path}: unreadable data ({error})") from None
    if table.shape[1] != len(names) or not numpy.all(numpy.isfinite(table)) or len(table) < 2:
        raise MethodError(f"{path}: {table.shape} values where {len(names)} finite columns are expected")
    return {name: table[:, names.index(name)] for name in wanted}


def number(word, name, source):
    try:
        value = float(word)
    except ValueError:
        raise MethodError(f"{source}: {name} is not a number: {word!r}") from None
    if not numpy.isfinite(value):
        raise MethodError(f"{source}: {name} is {word}")
    return value


def run_values(folder):
    header = folder / "header.spice"
    log = folder / "command.log"
    for path in (header, log):
        if not path.is_file():
            raise MethodError(f"{path}: missing, run signoff sim for the mode bench at tt first")
    text = header.read_text(errors="replace")
    found = re.findall(r"(?m)^\.param vdd=(\S+)$", text)
    if len(found) != 1 or not text.startswith("* tt\n"):
        raise MethodError(f"{header} is not the plain tt corner")

    printed = log.read_text(errors="replace")
    try:
        shown = bench.printed_figures(printed, log)
    except bench.BenchError as error:
        raise MethodError(str(error)) from None
    figures = {}
    names = ("div2_periods_min", "div2_periods_max", "div3_periods_min", "div3_periods_max", "lock_ns",
             "clock_power_div2_uw", "clock_power_div3_uw")
    for name in names:
        if name not in shown:
            raise MethodError(f"{log}: no line '{name} = number'")
        figures[name] = shown[name]
    for mode in ratios:
        counted = re.findall(rf"(?m)^mode {mode}: pass: .* over (\d+) output periods", printed)
        if len(counted) != 1:
            raise MethodError(f"{log}: no passing {mode} verdict with its period count")
        figures[f"{mode}_periods"] = int(counted[0])
    return number(found[0], "vdd", header), figures


def clock_capacitance(path, cell, vdd):
    """CLK pin capacitance of a cell in farads, from a Liberty file of the run's supply."""
    path = Path(path)
    try:
        top, group = liberty.read_cell(path, cell)
        unit = top.get("capacitive_load_unit")
        if not isinstance(unit, list) or len(unit) != 2 or unit[1].lower() not in capacitance_units:
            raise MethodError(f"{path}: capacitive_load_unit is {unit!r}, where a number and ff or pf are expected")
        scale = float(unit[0]) * capacitance_units[unit[1].lower()]
        nominal = top.number("nom_voltage")
        pin = group.first("pin", "CLK")
        if pin is None:
            raise MethodError(f"{path}: no pin CLK of cell {cell}")
        value = pin.number("capacitance") * scale
    except liberty.LibertyError as error:
        raise MethodError(str(error)) from None
    except ValueError as error:
        raise MethodError(f"{path}: {error}") from None
    if abs(nominal - vdd) > 1e-6:
        raise MethodError(f"{path}: nom_voltage {nominal:g} V is not the run's {vdd:g} V")
    if not numpy.isfinite(value) or value <= 0:
        raise MethodError(f"{path}: CLK capacitance of {cell} is {value:g} F")
    return value


def clock_power_lines(printed, capacitance, vdd):
    """(agree, report lines) for the printed clock power against C VDD^2 f of the Liberty CLK pin."""
    expected = capacitance * vdd ** 2 * bench.power_frequency * 1e6
    low, high = clock_power_band
    lines = [f"Clock power from the Liberty CLK capacitance of {capacitance * 1e15:.3f} fF is C VDD^2 f = {expected:.2f} uW "
             f"at {vdd:g} V and {bench.power_frequency / 1e9:g} GHz. The bench's figure must lie within {low:g} to {high:g} times it.", "",
             "| mode | bench uW | Liberty uW | ratio |", "|---|---|---|---|"]
    agree = True
    for mode in ratios:
        value = printed[f"clock_power_{mode}_uw"]
        ratio = value / expected
        agree &= low <= ratio <= high
        lines.append(f"| {mode} | {value:.2f} | {expected:.2f} | {ratio:.3f} |")
    return agree, lines


def rising_events(values, low, high):
    """Sample index of each rise through the middle of a band, counted only once the band's top is reached."""
    events, armed, middle = [], values[0] < low, (low + high) / 2
    for index in range(len(values)):
        if values[index] < low:
            armed = True
        elif armed and values[index] > high:
            start = index
            while start > 0 and values[start - 1] >= middle:
                start -= 1
            events.append(start)
            armed = False
    return numpy.array(events, dtype=int)


def read_mode(time, clock_rises, output_rises, ratio, begin, end):
    edges = time[output_rises[(time[output_rises] > begin) & (time[output_rises] <= end)]]
    clocks = time[clock_rises[time[clock_rises] > begin]]
    counts = [int(numpy.sum((clocks > start) & (clocks <= stop))) for start, stop in zip(edges[:-1], edges[1:])]
    if ratio not in counts:
        raise MethodError(f"no output period of {ratio} input periods after {begin * 1e9:.3f} ns")
    first = counts.index(ratio)
    return counts[first:], edges[first] - clocks[0]


def compare(folder, liberty_path, cell):
    vdd, printed = run_values(folder)
    capacitance = clock_capacitance(liberty_path, cell, vdd)
    waves = load(folder / "mode.txt")
    time, clock, output, mode = waves["time"], waves["v(clk)"], waves["v(out)"], waves["v(mc)"]
    clock_rises = rising_events(clock, clock_band[0] * vdd, clock_band[1] * vdd)
    output_rises = rising_events(output, output_band[0] * vdd, output_band[1] * vdd)
    below = numpy.flatnonzero(mode < vdd / 2)
    if not len(below):
        raise MethodError("MC never falls in the saved run")
    switch = time[below[0]]

    read = {
        "div2": read_mode(time, clock_rises, output_rises, 2, 0.0, switch),
        "div3": read_mode(time, clock_rises, output_rises, 3, switch, time[-1]),
    }
    lock = max(found[1] for found in read.values())

    lines = [f"Mode bench, second method ({folder})", ""]
    lines.append(f"MC falls at {switch * 1e9:.3f} ns. CLK rises {len(clock_rises)} times through a band of 25 to 75 % of VDD, and OUT")
    lines.append(f"rises {len(output_rises)} times through a band of 10 to 90 %, each rise timed at the first sample past VDD/2.")
    lines.append("")
    lines.append("| mode | periods (bench) | periods (waveform) | lowest and highest (bench) | lowest and highest (waveform) | lock ns |")
    lines.append("|---|---|---|---|---|---|")
    agree = True
    for name, (counts, mode_lock) in read.items():
        bench_range = (int(printed[f"{name}_periods_min"]), int(printed[f"{name}_periods_max"]))
        own_range = (min(counts), max(counts))
        agree &= bench_range == own_range and printed[f"{name}_periods"] == len(counts)
        lines.append(f"| {name} | {printed[f'{name}_periods']} | {len(counts)} | {bench_range[0]} to {bench_range[1]} | "
                     f"{own_range[0]} to {own_range[1]} | {mode_lock * 1e9:.3f} |")
    difference = abs(lock - printed["lock_ns"] * 1e-9)
    agree &= difference <= lock_tolerance
    lines.append("")
    lines.append(f"lock_ns printed by the bench is {printed['lock_ns']:.4f} ns, and the waveform gives {lock * 1e9:.4f} ns, "
                 f"{difference * 1e12:.1f} ps apart (at most {lock_tolerance * 1e12:.0f} ps, two samples).")
    lines.append("")
    clock_agree, clock_lines = clock_power_lines(printed, capacitance, vdd)
    agree &= clock_agree
    lines += clock_lines
    lines.append("")
    lines.append(f"The methods {'agree' if agree else 'disagree'}.")
    return agree, "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.second_method")
    parser.add_argument("--run", default="build/signoff/ulsca.sim.mode_conv/spec/mode_conv/tt")
    parser.add_argument("--out", default="build/bench/second_method.txt")
    parser.add_argument("--liberty", help="the Liberty file; the typical corner's in lib/ by default")
    parser.add_argument("--cell", default="ulsca_div23_conv")
    args = parser.parse_args(argv)
    try:
        liberty_path = Path(args.liberty) if args.liberty else characterise.corner_library("tt")
        agree, text = compare(Path(args.run), liberty_path, args.cell)
    except (MethodError, OSError, characterise.CharacteriseError) as error:
        print(f"second method failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
