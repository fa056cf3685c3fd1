"""Stand-in for the flip-flop setup and hold items that signoff/pending lists as 'tool:' rows of signoff's arcs check:
at every grid point of the Liberty table, a run of the extracted netlist must work at the figure and be disturbed at a
point moved toward less margin."""

import argparse
import concurrent.futures
import dataclasses
import os
import re
import sys
import textwrap
from pathlib import Path

from ulsca import bench, characterise, hand_power, liberty

root = characterise.ROOT
settle = 2e-9
preparing_slew = 50e-12
first_edge = 1e-9
longest_step = 1e-12
options = "klu method=gear reltol=1e-4"
thresholds = {f"{name}_{edge}": value for edge in ("rise", "fall")
              for name, value in (("input_threshold_pct", 50), ("output_threshold_pct", 50),
                                  ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80))}
time_units = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
constraint_row = re.compile(r"ulsca:arcs:(?P<cell>[^/\s]+)/(?P<corner>[^/\s]+)/(?P<kind>setup|hold)/"
                            r"(?P<related>[A-Za-z_]\w*)-(?P<constrained>[A-Za-z_]\w*)/(?P<edge>rise|fall)")


class CheckError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Item:
    cell: str
    corner: str
    kind: str
    related: str
    constrained: str
    edge: str

    @property
    def name(self):
        return f"{self.cell}/{self.corner}/{self.kind}/{self.related}-{self.constrained}/{self.edge}"

    @property
    def before(self):
        """The data level before the timed data edge."""
        return 0 if self.edge == "rise" else 1

    @property
    def captured(self):
        """The data level that the timed clock edge stores: the new one for a setup, the old one for a hold."""
        return 1 - self.before if self.kind == "setup" else self.before


@dataclasses.dataclass(frozen=True)
class Outcome:
    """QN at the end of a run, and its last crossing of 50 % toward its new level from the clock's 50 % point."""

    end: float
    delay: float | None


@dataclasses.dataclass(frozen=True)
class Point:
    clock_slew: float
    data_slew: float
    figure: float
    reference: Outcome
    at_figure: Outcome
    at_disturbed: Outcome

    @property
    def disturbed(self):
        return characterise.disturbed(self.figure)


# items

def read_items(path, corners, cells):
    """The items of every setup and hold row of signoff/pending whose reason starts with 'tool:', each corner named
    for itself, in the order of the rows and the configuration's corners."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no pending list")
    found = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith("ulsca:arcs:") or not re.search(r"\b(setup|hold)\b", words[0]):
            continue
        key, reason = words[0], words[1].strip() if len(words) > 1 else ""
        if not reason:
            raise CheckError(f"{path}:{number}: {key} has no reason")
        if not reason.startswith("tool:"):
            continue
        match = constraint_row.fullmatch(key)
        if not match:
            raise CheckError(f"{path}:{number}: {key} is not ulsca:arcs:CELL/CORNER/setup|hold/RELATED-CONSTRAINED/rise|fall")
        if match["cell"] not in cells:
            raise CheckError(f"{path}:{number}: {key} names the cell {match['cell']}, which the configuration does not have")
        if match["corner"] != "*" and match["corner"] not in corners:
            raise CheckError(f"{path}:{number}: {key} names the corner {match['corner']}, where the configuration has "
                             f"{', '.join(corners)}")
        for corner in corners if match["corner"] == "*" else [match["corner"]]:
            item = Item(match["cell"], corner, match["kind"], match["related"], match["constrained"], match["edge"])
            if item not in found:
                found.append(item)
    if not found:
        raise CheckError(f"{path}: no 'tool:' row of a setup or hold, so there is nothing to stand in for")
    return found


def flip_flop(item):
    kind = characterise.CELLS.get(item.cell)
    if kind is None:
        raise CheckError(f"{item.name}: the characteriser has no description of {item.cell}")
    if not isinstance(kind, characterise.FlipFlop):
        raise CheckError(f"{item.name}: {item.cell} is a {type(kind).__name__.lower()}, and this check judges the "
                         "constraints of flip-flops alone")
    if (item.related, item.constrained) != (kind.clock, kind.data):
        raise CheckError(f"{item.name}: {item.cell} has its data on {kind.data} against the clock {kind.clock}, not "
                         f"{item.constrained} against {item.related}")
    return kind


def time_unit(top, path):
    unit = str(top.get("time_unit", "")).replace(" ", "").lower()
    if unit not in time_units:
        raise CheckError(f"{path}: time_unit {unit!r} is not one of {', '.join(time_units)}")
    return time_units[unit]


def stated_table(path, item, corner):
    """(the related pin's slews, the constrained pin's slews, [[figure]]) of the item's Liberty table, in seconds."""
    try:
        top, cell = liberty.read_cell(path, item.cell)
        scale = time_unit(top, path)
        if (wrong := {key: top.get(key) for key, value in thresholds.items() if top.get(key) is None or float(top.get(key)) != value}):
            raise CheckError(f"{path}: {', '.join(f'{key} {value}' for key, value in wrong.items())}, where the edges of this "
                             "check are timed at 50 % with slews from 20 to 80 %")
        if float(top.get("slew_derate_from_library", 1)) != 1:
            raise CheckError(f"{path}: slew_derate_from_library is not 1")
        if abs(top.number("nom_voltage") - corner.vdd) > 1e-9:
            raise CheckError(f"{path}: nom_voltage {top.get('nom_voltage')} is not the {corner.vdd:g} V of corner {corner.name}")
        pin = cell.first("pin", item.constrained)
        if pin is None:
            raise CheckError(f"{path}: {item.cell} has no pin {item.constrained}")
        timings = [group for group in pin.all("timing")
                   if group.get("related_pin") == item.related and group.get("timing_type") == f"{item.kind}_rising"]
        if len(timings) != 1:
            raise CheckError(f"{path}: pin {item.constrained} of {item.cell} has {len(timings)} timing groups of "
                             f"{item.kind}_rising against {item.related}, where one is wanted")
        table = timings[0].table(f"{item.edge}_constraint")
        if table is None:
            raise CheckError(f"{path}: the {item.kind}_rising of {item.cell} pin {item.constrained} has no {item.edge}_constraint")
        first, second, rows = table
    except liberty.LibertyError as error:
        raise CheckError(str(error)) from None
    except ValueError as error:
        raise CheckError(f"{path}: {item.name}: {error}") from None
    if not first or not second or len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise CheckError(f"{path}: the {item.edge}_constraint of {item.name} is not {len(first)} rows of {len(second)} values")
    return [value * scale for value in first], [value * scale for value in second], [[value * scale for value in row] for row in rows]


# runs

def stimulus(item, kind, clock_slew, data_slew, gap):
    """(the inputs' levels at power-up, [(pin, 50 % time, slew, new level)], the timed clock edge's 50 % time, the time
    from which QN is watched, the end of the run). A rising clock first stores the level opposite to the one captured,
    the data takes its level before the timed edge while the clock is still high, and the clock falls. gap is the data
    edge's lead on the clock for a setup and its lag for a hold. The reference (gap None) has the data at the captured
    level long before the clock: a setup's data edge ends a settling time before the clock edge begins, and a hold's
    data makes no timed edge. The run ends a settling time and the longer timed ramp after the later timed edge's 50 %
    point, as the characteriser's trials do."""
    clock_ramp, data_ramp = characterise.ramp(clock_slew), characterise.ramp(data_slew)
    stored = 1 - item.captured
    edges = [(kind.clock, first_edge, preparing_slew, 1)]
    if item.before != stored:
        edges.append((kind.data, first_edge + settle / 2, preparing_slew, item.before))
    edges.append((kind.clock, first_edge + settle, preparing_slew, 0))
    opened = first_edge + settle + characterise.ramp(preparing_slew) / 2 + settle
    if gap is None:
        offset = -(data_ramp / 2 + settle + clock_ramp / 2) if item.kind == "setup" else None
    else:
        offset = -gap if item.kind == "setup" else gap
    if offset is None:
        clock_at = opened + clock_ramp / 2
        end = clock_at + clock_ramp + settle
    else:
        clock_at = opened + max(clock_ramp / 2, data_ramp / 2 - offset)
        end = clock_at + max(offset, 0.0) + max(clock_ramp, data_ramp) + settle
        edges.append((kind.data, clock_at + offset, data_slew, 1 - item.before))
    edges.append((kind.clock, clock_at, clock_slew, 1))
    return {kind.data: stored, kind.clock: 0}, edges, clock_at, opened, end


def source_points(start, edges, pin, vdd):
    """The PWL points of one input: straight ramps from 0 to 100 % over the slew divided by 0.6, centred on their 50 %
    time."""
    points, level, free = [(0.0, start)], start, 0.0
    for _, at, slew, new in sorted(edge for edge in edges if edge[0] == pin):
        half = characterise.ramp(slew) / 2
        if at - half < free or new == level:
            raise CheckError(f"{pin}: the edge to {new} at {at * 1e12:.1f} ps does not follow the one before it")
        points += [(at - half, level), (at + half, new)]
        level, free = new, at + half
    return " ".join(f"{time:.15g} {value * vdd:.9g}" for time, value in points)


def rail(port, vdd):
    if re.fullmatch(r"(?i)vdd\w*", port):
        return vdd
    if re.fullmatch(r"(?i)(vss|gnd)\w*", port):
        return 0.0
    return None


def deck(item, kind, corner, spice, netlist, ports, clock_slew, data_slew, gap, title):
    """(the deck, the timed clock edge's 50 % time, the time from which QN is watched, the end of the run)."""
    start, edges, clock_at, opened, end = stimulus(item, kind, clock_slew, data_slew, gap)
    lines = [f"* {item.cell} at {corner.name}: {title}, written by ulsca.constraint_check", *characterise.header(corner, spice), f'.include "{netlist}"',
             f"xdut {' '.join(port.lower() for port in ports)} {item.cell}"]
    for port in ports:
        if port in start:
            lines.append(f"v{port.lower()} {port.lower()} 0 pwl({source_points(start[port], edges, port, corner.vdd)})")
        elif port == kind.output:
            lines.append(f"cload {port.lower()} 0 {kind.loads[0]:.9g}")
        elif (level := rail(port, corner.vdd)) is not None:
            lines.append(f"v{port.lower()} {port.lower()} 0 {level:.9g}")
        else:
            raise CheckError(f"{netlist}: port {port} of {item.cell} is neither a pin of the flip-flop nor a supply")
    probes = " ".join(f"v({pin.lower()})" for pin in (kind.clock, kind.data, kind.output))
    lines += [f".option {options}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {longest_step / 10:.6g} {end:.15g} 0 {longest_step:.6g}", f"wrdata waves.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", clock_at, opened, end


def outcome(path, output, level, clock_at, opened, end, vdd):
    """QN's level at the end and its delay, from the waveforms that ngspice wrote."""
    waves = bench.read_waveforms(path, [f"v({output})"])
    time, values = waves.time, waves[f"v({output})"]
    if abs(time[-1] - end) > longest_step:
        raise CheckError(f"{path}: the run stops at {time[-1] * 1e9:.4f} ns, not at its end {end * 1e9:.4f} ns")
    crossed = bench.crossings(time, values, vdd / 2, rising=bool(level))
    crossed = crossed[crossed >= opened]
    return Outcome(float(values[-1]), float(crossed[-1] - clock_at) if len(crossed) else None)


@dataclasses.dataclass(frozen=True)
class Job:
    item: Item
    corner: characterise.Corner
    spice: dict
    netlist: Path
    ports: tuple
    clock_slew: float
    data_slew: float
    gap: float | None
    run: str
    folder: Path

    @property
    def title(self):
        return (f"{self.item.name}, {self.item.related} {self.clock_slew * 1e12:g} ps, {self.item.constrained} "
                f"{self.data_slew * 1e12:g} ps, {self.run}")


def simulate(job):
    kind = characterise.CELLS[job.item.cell]
    text, clock_at, opened, end = deck(job.item, kind, job.corner, job.spice, job.netlist, job.ports, job.clock_slew,
                                       job.data_slew, job.gap, job.title)
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / "waves.txt").unlink(missing_ok=True)
    try:
        hand_power.operating_point(text, job.folder, "run")
        return outcome(job.folder / "waves.txt", kind.output.lower(), 1 - job.item.captured, clock_at, opened, end, job.corner.vdd)
    except bench.BenchError as error:
        raise CheckError(str(error)) from None


# judging

def works(run, reference, level, vdd):
    """Whether QN ended within SETTLED of the rail of its new level, having crossed 50 % with its delay pushed out by at
    most PUSH_OUT of the reference delay's magnitude past the reference."""
    near = run.end >= (1 - characterise.SETTLED) * vdd if level else run.end <= characterise.SETTLED * vdd
    return near and run.delay is not None and run.delay - reference <= characterise.PUSH_OUT * abs(reference)


def verdict(point, level, vdd):
    """(whether the point passes, why not)."""
    reference = point.reference
    if reference.delay is None or not works(reference, reference.delay, level, vdd):
        return False, "the reference run leaves QN wrong"
    if not works(point.at_figure, reference.delay, level, vdd):
        return False, "disturbed at the figure"
    if works(point.at_disturbed, reference.delay, level, vdd):
        return False, "still works at the disturbed point"
    return True, ""


def rule():
    text = (f"Each grid point of a table is run three times on the extracted netlist: a reference with the data at its captured "
            f"level long before the clock, a run at the Liberty figure, and a run at the disturbed point, the figure less the "
            f"larger of {characterise.DISTURBED_SHARE * 100:g} % of its magnitude and {characterise.DISTURBED_LEAST * 1e12:g} ps. A run works when QN ends within "
            f"{characterise.SETTLED * 100:g} % of its rail and its delay from the clock's 50 % point is pushed out past the "
            f"reference's by at most {characterise.PUSH_OUT * 100:g} % of the reference's magnitude. A point passes when the "
            "run at the figure works and the disturbed run does not.")
    return textwrap.wrap(text, 120)


def picoseconds(value):
    return "none" if value is None else f"{value * 1e12:.2f}"


def push_out(run, reference):
    if run.delay is None or reference.delay is None or reference.delay == 0:
        return "none"
    return f"{(run.delay - reference.delay) / abs(reference.delay) * 100:+.1f}"


def item_lines(item, kind, corner, library, netlist, points):
    """(whether every point passes, the report lines of the item)."""
    level = 1 - item.captured
    judged = [verdict(point, level, corner.vdd) for point in points]
    passed = all(good for good, _ in judged)
    limit = (1 - characterise.SETTLED) * corner.vdd if level else characterise.SETTLED * corner.vdd
    lines = [f"{item.name}: {'pass' if passed else 'fail'}",
             f"{library} against {netlist} at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), {kind.output} loaded with "
             f"{kind.loads[0] * 1e15:g} fF, {kind.output} {('falls', 'rises')[level]} and works when it ends "
             f"{('at or below', 'at or above')[level]} {limit:.4g} V",
             f"| {item.related} slew ps | {item.constrained} slew ps | reference delay ps | figure ps | {kind.output} V | delay ps | "
             f"push-out % | disturbed ps | {kind.output} V | delay ps | push-out % | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point, (good, reason) in zip(points, judged):
        runs = [(point.figure, point.at_figure), (point.disturbed, point.at_disturbed)]
        cells = [picoseconds(point.clock_slew), picoseconds(point.data_slew), picoseconds(point.reference.delay)]
        cells += [part for at, run in runs for part in (picoseconds(at), f"{run.end:.4f}", picoseconds(run.delay), push_out(run, point.reference))]
        cells.append("pass" if good else f"fail: {reason}")
        lines.append(f"| {' | '.join(cells)} |")
    return passed, lines


# command

def shown_path(path):
    path = root / path
    return path.relative_to(root) if path.is_relative_to(root) else path


def check(items, corners, libraries, spice, netlist_pattern, work, jobs):
    """(whether every item passes, the report lines)."""
    netlists, tables, runs = {}, {}, {}
    for item in items:
        kind = flip_flop(item)
        if item.cell not in netlists:
            source = root / netlist_pattern.format(cell=item.cell)
            ports = characterise.read_netlist(source, item.cell)
            if missing := [pin for pin in (kind.clock, kind.data, kind.output) if pin not in ports]:
                raise CheckError(f"{source}: .subckt {item.cell} has no port {', '.join(missing)}")
            copy = work / item.cell / "netlist.spice"
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_text(characterise.solvable(source.read_text(errors="replace")))
            netlists[item.cell] = (copy, tuple(ports), source)
        tables[item] = stated_table(root / libraries[item.corner], item, corners[item.corner])
    for item, (first, second, rows) in tables.items():
        folder = work / item.cell / item.corner / f"{item.kind}_{item.related}_{item.constrained}_{item.edge}"
        for i, clock_slew in enumerate(first):
            for j, data_slew in enumerate(second):
                for run, gap in (("reference", None), ("figure", rows[i][j]), ("disturbed", characterise.disturbed(rows[i][j]))):
                    runs[item, i, j, run] = Job(item, corners[item.corner], spice, *netlists[item.cell][:2], clock_slew, data_slew,
                                                gap, run, folder / f"point{i}_{j}_{run}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = dict(zip(runs, pool.map(simulate, runs.values())))
    lines, good = [], True
    for item, (first, second, rows) in tables.items():
        points = [Point(first[i], second[j], rows[i][j], *(outcomes[item, i, j, run] for run in ("reference", "figure", "disturbed")))
                  for i in range(len(first)) for j in range(len(second))]
        shown = [shown_path(path) for path in (libraries[item.corner], netlists[item.cell][2])]
        passed, text = item_lines(item, characterise.CELLS[item.cell], corners[item.corner], *shown, points)
        good &= passed
        lines += text + [""]
    return good, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.constraint_check", description=__doc__)
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at once (default: nproc)")
    parser.add_argument("--config", default="signoff/ulsca.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist of each cell, {cell} for its name")
    parser.add_argument("--out", default="build/bench/constraint_check.txt")
    args = parser.parse_args(argv)
    command = " ".join(["python -m ulsca.constraint_check", *(sys.argv[1:] if argv is None else argv)])
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    try:
        stamp = bench.commit_stamp()
        config = characterise.read_config(root / args.config)
        corners = {corner.name: corner for corner in characterise.corners(config)}
        libraries = {name: characterise.corner_library(name, config_path=root / args.config).relative_to(characterise.ROOT) for name in corners}
        cells = config.get("library", {}).get("cells", [])
        items = read_items(root / args.pending, list(corners), cells)
        good, lines = check(items, corners, libraries, config.get("spice", {}), args.netlist, root / "build/constraint_check", args.jobs)
        lines = [*rule(), "", *lines]
        lines.append(f"Run by `{command}` at commit {stamp}.")
    except (CheckError, characterise.CharacteriseError, bench.BenchError) as error:
        print(f"constraint check failed: {error}", file=sys.stderr)
        return 1
    out = root / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
