"""Checks of the Liberty leakage of held states. The stand-in re-simulates every state that a leakage 'tool:' row of
signoff/pending names, reached by clock edges from power-up along the characteriser's own path in a deck and timing of
its own, and holds its Liberty figure to the supply's mean current over the characteriser's span within signoff's own
factor. The second method adds the off currents of the devices that the supply feeds in one state of each cell, each
from a single-device ngspice run at the levels that the held state's nets stand at."""

import argparse
import concurrent.futures
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy

from ulsca import bench, cdl, characterise, hand_power, liberty

root = characterise.ROOT
band = (1 / 1.5, 1.5)
power_units = {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6, "mw": 1e-3}
rails = {"VDD": 1, "VSS": 0}
checked = [("ulsca_etspc_dff", "D & CLK & !QN"), ("ulsca_tspc_dff", "!D & CLK & !QN"),
           ("ulsca_div23_conv", "CLK & MC & OUT"), ("ulsca_div23_merged", "!CLK & !MC & !OUT")]
# states whose two figures are known to disagree, reported without failing the check
misses = {("ulsca_div23_merged", "!CLK & !MC & !OUT"):
          "the held current falls from 28 nW over the span's first nanosecond to 5 nW over its last, so the Liberty mean "
          "lies above the off currents at the levels of the span's middle",
          ("ulsca_div23_conv", "CLK & MC & OUT"):
          "the held current falls from 52 nW over the span's first nanosecond to 8 nW over its last while P1A, X1, X2 and "
          "N3A still settle, so the Liberty mean lies above the off currents at the levels of the span's middle"}


class CheckError(RuntimeError):
    pass


def levels_of(when):
    """{pin: level} of a Liberty when such as 'D & !CLK & QN'."""
    found = {}
    for term in when.split("&"):
        term = term.strip()
        if not re.fullmatch(r"!?[A-Za-z_]\w*", term):
            raise CheckError(f"when {when!r}: {term!r} is not a pin or its negation")
        found[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return found


def conducts(device, levels):
    return bool(levels[device.gate]) if device.kind == "n" else not levels[device.gate]


def driven(circuit, levels):
    """{net: rail level} of every net that a chain of conducting devices joins to a rail, with the gates at levels. A
    net joined to both rails is refused."""
    found = dict(rails)
    changed = True
    while changed:
        changed = False
        for device in circuit.devices.values():
            if not conducts(device, levels):
                continue
            for near, far in ((device.drain, device.source), (device.source, device.drain)):
                if near in found and far not in found:
                    found[far], changed = found[near], True
                elif near in found and far in found and found[near] != found[far]:
                    raise CheckError(f"{circuit.name}: {device.name} joins a net at {found[near]} to one at {found[far]}")
    return found


def fed_devices(circuit, volts, vdd):
    """[(device, the terminal on the supply's side)] of the devices that are off with one side joined to VDD and the
    other side low, driven or floating. An off device between a floating high net and VSS drains that net and draws
    nothing from the supply."""
    if missing := sorted({net for device in circuit.devices.values() for net in (device.drain, device.gate, device.source)}
                         - set(volts) - set(rails)):
        raise CheckError(f"{circuit.name}: no level for net {', '.join(missing)}")
    logic = {net: int(level > vdd / 2) for net, level in volts.items()} | rails
    found = driven(circuit, logic)
    fed = []
    for device in circuit.devices.values():
        if conducts(device, logic):
            continue
        for high, low in (("drain", "source"), ("source", "drain")):
            if found.get(getattr(device, high)) == 1 and logic[getattr(device, low)] == 0:
                fed.append((device, high))
    return fed


def device_deck(corner, spice, fed, volts, first=0):
    """One instance for each device, numbered from first, each terminal at its net's level from its own source, the
    bulk at its rail (on the supply's source for a PMOS, whose well is VDD). The supply current is that of the source
    on the fed side."""
    lines = [f"* single-device off currents at {corner.name}", *characterise.header(corner, spice)]
    control = []
    for at, (device, high) in enumerate(fed, first):
        terminals = {"drain": f"d{at}", "gate": f"g{at}", "source": f"s{at}"}
        for terminal, name in terminals.items():
            lines.append(f"v{name} {name} 0 {volts[getattr(device, terminal)]:.9g}")
        bulk = terminals[high] if device.kind == "p" else f"b{at}"
        if device.kind == "n":
            lines.append(f"v{bulk} {bulk} 0 0")
        lines.append(f"x{at} {terminals['drain']} {terminals['gate']} {terminals['source']} {bulk} {device.model} "
                     f"w={device.w} l={device.l} m={device.m}")
        control.append(f"print -i(v{terminals[high]})")
    return "\n".join(lines + [".option klu abstol=1e-16 reltol=1e-6", ".control", "op", *control, "quit", ".endc", ".end", ""])


def simulate(text, work, name="devices"):
    try:
        return hand_power.operating_point(text, work, name)[0]
    except bench.BenchError as error:
        raise CheckError(str(error)) from None


def currents(text, count, source, first=0):
    """The printed supply current of each device from first to count - 1, in order."""
    found = {}
    for line in text.splitlines():
        if match := re.match(r"^\s*-i\(v[ds](\d+)\)\s*=\s*(\S+)\s*$", line):
            try:
                found[int(match[1])] = float(match[2])
            except ValueError:
                raise CheckError(f"{source}: garbled current {line.strip()!r}") from None
    if missing := [at for at in range(first, count) if at not in found]:
        raise CheckError(f"{source}: no current printed for device {', '.join(map(str, missing))}")
    return [found[at] for at in range(first, count)]


def spaceless(when):
    return re.sub(r"\s+", "", str(when))


def stated_leakage(path, cell, when):
    """The Liberty leakage_power of the cell in this state, in watts."""
    path = Path(path)
    try:
        top, group = liberty.read_cell(path, cell)
        unit = str(top.get("leakage_power_unit", "")).lower()
        match = re.fullmatch(r"(\d+(?:\.\d*)?)(pw|nw|uw|mw)", unit)
        if not match:
            raise CheckError(f"{path}: leakage_power_unit {unit!r} is not a number and pW, nW, uW or mW")
        values = [entry.number("value") for entry in group.all("leakage_power") if spaceless(entry.get("when")) == spaceless(when)]
    except liberty.LibertyError as error:
        raise CheckError(str(error)) from None
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    if len(values) != 1:
        raise CheckError(f"{path}: {len(values)} leakage_power groups of {cell} for when {when!r}, where one is wanted")
    return values[0] * float(match[1]) * power_units[match[2]]


def held_levels(cell, when, corner, spice, work):
    """{net: volts} of every net of the extracted cell halfway through the span in which the characteriser takes the
    state's leakage, after the characteriser's path to it."""
    kind = characterise.CELLS[cell]
    state = levels_of(when)
    source = root / f"build/extracted/{cell}.spice"
    if not source.is_file():
        raise CheckError(f"{source}: missing, run make extract first")
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "netlist.spice"
    text = characterise.solvable(source.read_text(errors="replace"))
    netlist.write_text(text)
    ports = characterise.read_netlist(netlist, cell)
    bench = characterise.Bench(cell, kind, corner, netlist, ports, work, spice, tuple(characterise.inner_nodes(text, cell, ports)))
    if isinstance(kind, characterise.Prescaler):
        # a prescaler's when names OUT alone, so only a when that one reachable state shows is checked
        states = [found for found in kind.reachable if found[1] == state[kind.output]]
        if len(states) != 1:
            raise CheckError(f"{cell}: {len(states)} reachable states show {when}, where the check takes exactly one")
        path = characterise.reaching_path(kind, states[0], state[kind.clock], state[kind.mode])
    else:
        path = characterise.switched_path(kind, state[kind.output], state[kind.clock], state[kind.data])
    one = characterise.held_trial(bench, path, {"": state[kind.output]})
    middle = (one.watch + one.end) / 2
    one.measures |= {f"n{at}": f"find v(xdut.{net}) at={middle:.12g}" for at, net in enumerate(bench.nodes)}
    values = characterise.simulate(bench, [one], "held levels", work / "session")[0]
    volts = {net: values[f"n{at}"] for at, net in enumerate(bench.nodes)}
    volts |= {pin: level * corner.vdd for pin, level in state.items()} | {"VDD": corner.vdd, "VSS": 0.0}
    return {net.lower(): level for net, level in volts.items()}


def check(cell, when, corner, spice, library, work):
    """(agree, report lines) for one cell and state."""
    circuit = cdl.subckt(root / "cells" / cell / f"{cell}.cdl", cell)
    volts = held_levels(cell, when, corner, spice, work / cell)
    spelt = {net.lower(): net for device in circuit.devices.values() for net in (device.drain, device.gate, device.source)}
    volts = {spelt.get(net, net): level for net, level in volts.items()}
    fed = fed_devices(circuit, volts, corner.vdd)
    if not fed:
        raise CheckError(f"{cell}: no off device of the state {when} is fed by the supply")
    # one operating point for each device: with all of them in one deck the direct solution failed to converge, and
    # ngspice's transient fallback gave nanoamperes of the wrong sign where the devices draw tens of picoamperes
    amps = []
    for at, entry in enumerate(fed):
        text = simulate(device_deck(corner, spice, [entry], volts, at), work / cell, f"device{at}")
        amps.append(currents(text, at + 1, work / cell / f"device{at}.log", at)[0])
    if any(value <= 0 for value in amps):
        raise CheckError(f"{cell}: a device draws {min(amps):.3g} A from its supply, where an off current is positive")
    hand = corner.vdd * sum(amps)
    stated = stated_leakage(library, cell, when)
    ratio = stated / hand
    agree = band[0] <= ratio <= band[1]
    lines = [f"{cell}, {when}, at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C): off devices fed by the supply, at the "
             "levels of the held state"]
    for (device, high), amp in zip(fed, amps):
        low = "source" if high == "drain" else "drain"
        lines.append(f"  {device.name} {device.model} W {device.w} L {device.l}, gate {device.gate} {volts[device.gate]:.3f} V, "
                     f"{high} {getattr(device, high)} {volts[getattr(device, high)]:.3f} V, {low} {getattr(device, low)} "
                     f"{volts[getattr(device, low)]:.3f} V: {amp * 1e12:.4g} pA")
    lines += [f"  VDD times their sum: {hand * 1e12:.4g} pW; Liberty: {stated * 1e12:.4g} pW; ratio {ratio:.3f}, "
              f"{'inside' if agree else 'outside'} {band[0]:.3f} to {band[1]:g}"]
    return agree, lines


def judged(cell, when, agree, listed=None):
    """(whether the check passes, a verdict line or '') for a state's agreement: a listed miss that disagrees is
    reported and passes, and one that agrees fails, so that the list is kept short."""
    listed = misses if listed is None else listed
    reason = listed.get((cell, when))
    if reason is None:
        return agree, ""
    if agree:
        return False, "a listed miss, but the two figures agree: take it off the list"
    return True, f"a listed miss, which does not fail the check: {reason}"


# the stand-in for signoff's leakage items

period = 2 * characterise.STEP
moved_after = 0.5e-9
leakage_row = re.compile(r"(?P<project>[^:\s]+):arcs:(?P<item>(?P<cell>\w+)/(?P<corner>\w+|\*)/leakage/(?P<when>!?\w+(?:&!?\w+)*))")


@dataclasses.dataclass(frozen=True)
class Item:
    """A state that a leakage 'tool:' row stands for, at one corner. row is the pending key's item."""

    row: str
    cell: str
    corner: str
    when: str

    @property
    def name(self):
        return f"{self.cell}/{self.corner}/leakage/{self.when}"


def standing_items(text, corners, cells, source="signoff/pending", project="ulsca"):
    """([Item], [problem]) of the leakage 'tool:' rows of a pending list, in its order. A * corner stands for every
    corner. A row that cannot be read or names an unknown cell or corner is a problem."""
    items, problems = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if len(words) < 2 or not words[1].startswith("tool:") or "leakage" not in words[0]:
            continue
        match = leakage_row.fullmatch(words[0])
        if not match or match["project"] != project:
            problems.append(f"{source}:{number}: {words[0]!r} is not a leakage item {project}:arcs:CELL/CORNER/leakage/WHEN")
        elif match["cell"] not in cells:
            problems.append(f"{source}:{number}: {match['item']} names {match['cell']}, which is no cell of the library")
        elif match["corner"] != "*" and match["corner"] not in corners:
            problems.append(f"{source}:{number}: {match['item']} names the corner {match['corner']}, which the configuration lacks")
        else:
            for corner in corners if match["corner"] == "*" else [match["corner"]]:
                item = Item(match["item"], match["cell"], corner, match["when"])
                if item.name not in {other.name for other in items}:
                    items.append(item)
    return items, problems


@dataclasses.dataclass(frozen=True)
class Plan:
    """How a held state is reached from power-up: path is the characteriser's path to it, ((pin, level), ...) for
    each vector, wanted ((net, level), ...) of the output and of each flip-flop output that shows the state, and state
    the prescaler's (IQ1, IQ2)."""

    path: tuple
    wanted: tuple
    state: tuple = ()


def plans_of(cell, when):
    """The plans of the states whose mean current the Liberty states for this when, each on the path by which the
    characteriser reaches it."""
    kind = characterise.CELLS[cell]
    levels = levels_of(when.replace("&", " & "))
    pins = set(kind.inputs) | {kind.output}
    if set(levels) != pins:
        raise CheckError(f"{cell}: when {when} names {', '.join(sorted(levels))}, where the cell's are {', '.join(sorted(pins))}")
    if not isinstance(kind, characterise.Prescaler):
        stored = levels[kind.output]
        path = characterise.switched_path(kind, stored, levels[kind.clock], levels[kind.data])
        return [Plan(tuple(tuple(vector.items()) for vector in path), ((kind.output, stored),))]
    plans = []
    for state in kind.reachable:
        if state[1] != levels[kind.output]:
            continue
        path = characterise.reaching_path(kind, state, levels[kind.clock], levels[kind.mode])
        shown = tuple((kind.flip_flops[at - 1][2], 1 - state[at - 1]) for at in kind.shown(levels[kind.mode]))
        plans.append(Plan(tuple(tuple(vector.items()) for vector in path), ((kind.output, state[1]),) + shown, state))
    if not plans:
        raise CheckError(f"{cell}: no reachable state shows {when}")
    return plans


def timing(plan, clock):
    """(the levels at power-up {pin: level}, [(pin, time, level)] of every edge in time order, when the last edge
    crosses 50 %) of the plan's path. The clock rises once a period and falls half a period later, and D or MC moves
    moved_after past the rising edge before it, while the clock is high, which keeps MC out of the merged cell's window
    from the fall that follows an OUT rise to the next rise. A path that moves an input while the clock is low, moves
    one twice in a clock phase or two at once is refused."""
    vectors = [dict(vector) for vector in plan.path]
    if vectors[0].get(clock) != 0:
        raise CheckError(f"the path starts with {clock} at {vectors[0].get(clock)}, where power-up has it low")
    edges, rise, moved = [], None, False
    for before, after in zip(vectors, vectors[1:]):
        changed = [pin for pin in after if after[pin] != before.get(pin)]
        if len(changed) != 1:
            raise CheckError(f"the path moves {', '.join(changed) or 'nothing'} at one step, where one input moves at a time")
        pin, = changed
        if pin == clock and after[pin]:
            rise, moved = (period / 2 if rise is None else rise + period), False
            edges.append((clock, rise, 1))
        elif pin == clock:
            edges.append((clock, rise + period / 2, 0))
        elif not before[clock]:
            raise CheckError(f"the path moves {pin} while {clock} is low")
        elif moved:
            raise CheckError(f"the path moves {pin} twice while {clock} is high")
        else:
            edges.append((pin, rise + moved_after, after[pin]))
            moved = True
    if not edges:
        raise CheckError("the path moves no input")
    return vectors[0], edges, edges[-1][1]


def points(level, edges, vdd):
    half = characterise.ramp(characterise.QUICK) / 2
    found = [(0.0, level)]
    for at, new in edges:
        found += [(at - half, level), (at + half, new)]
        level = new
    return " ".join(f"{at:.12g} {value * vdd:.9g}" for at, value in found)


def probe(rig, net):
    if net in rig.ports:
        return f"v({characterise.node(net)})"
    spelt = {name.lower(): name for name in rig.nodes}
    if net.lower() not in spelt:
        raise CheckError(f"{rig.netlist}: .subckt {rig.cell} has no net {net}")
    return f"v(xdut.{spelt[net.lower()]})"


def held_deck(rig, plan, title, data):
    """(the deck, {net: probe} with the supply's current under '', when the last edge crosses 50 %): the plan's edges
    from the operating point at power-up, then the span, each waveform written to data."""
    kind, corner = rig.kind, rig.corner
    start, edges, set_at = timing(plan, kind.clock)
    names = {port: characterise.node(port) for port in rig.ports}
    probes = {"": f"i(v{names[characterise.supply_port(rig)]})"} | {net: probe(rig, net) for net, _ in plan.wanted}
    lines = [f"* {rig.cell} at {corner.name}: {title}", *characterise.header(corner, rig.spice), f'.include "{rig.netlist}"',
             f"xdut {' '.join(names[port] for port in rig.ports)} {rig.cell}"]
    sources = {port: f"{rig.supply(port):.9g}" for port in rig.ports if rig.supply(port) is not None}
    sources |= {pin: f"pwl({points(start[pin], [(at, level) for name, at, level in edges if name == pin], corner.vdd)})"
                for pin in kind.inputs}
    # every source drives its pin through 1 ohm: with ideal sources the extracted capacitors between pins lie across
    # them, and at HELD_OPTIONS ngspice cut its step below delmin at the corner of an MC edge
    for port, value in sources.items():
        lines += [f"v{names[port]} {names[port]}_source 0 {value}", f"r{names[port]} {names[port]}_source {names[port]} 1"]
    lines += [f"cload {names[kind.output]} 0 {kind.loads[0]:.9g}"]
    stop = set_at + characterise.HELD_TO
    lines += [f".option noinit {characterise.HELD_OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(probes.values())}",
              f"tran 1e-11 {stop + characterise.QUICK:.12g} 0 {(characterise.HELD_TO - characterise.HELD_FROM) / 20:.6g}",
              f"wrdata {data} {' '.join(probes.values())}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), probes, set_at


@dataclasses.dataclass(frozen=True)
class Held:
    """VDD times the supply's mean current over the span, over its first and over its last nanosecond."""

    watts: float
    first: float
    last: float


def confirmed(found, wanted, vdd, when):
    """Refuse a net that stands further than SETTLED of the swing from the rail of its wanted level."""
    wrong = [f"{net} {volts:.3f} V" for net, volts in found.items()
             if not (volts >= (1 - characterise.SETTLED) * vdd if wanted[net] else volts <= characterise.SETTLED * vdd)]
    if wrong:
        levels = ", ".join(f"{net} {'high' if level else 'low'}" for net, level in wanted.items())
        raise CheckError(f"{when} the edges did not reach the wanted state ({levels}): {', '.join(wrong)}")


def measured(waves, plan, probes, set_at, vdd):
    """The plan's Held figures, once the flip-flop outputs show the wanted state at both ends of the span."""
    start, stop = set_at + characterise.HELD_FROM, set_at + characterise.HELD_TO
    for at, label in ((start, "at the start of the span"), (stop, "at the end of the span")):
        found = {net: float(numpy.interp(at, waves.time, waves[probes[net]])) for net, _ in plan.wanted}
        confirmed(found, dict(plan.wanted), vdd, label)
    current = waves[probes[""]]
    return Held(bench.supply_power(waves.time, current, vdd, start, stop), bench.supply_power(waves.time, current, vdd, start, start + 1e-9),
                bench.supply_power(waves.time, current, vdd, stop - 1e-9, stop))


def held_run(cell, corner, plan, spice, folder):
    """The plan's Held figures from its own ngspice run in folder."""
    source = root / f"build/extracted/{cell}.spice"
    if not source.is_file():
        raise CheckError(f"{source}: missing, run make extract first")
    folder.mkdir(parents=True, exist_ok=True)
    text = characterise.solvable(source.read_text(errors="replace"))
    netlist = folder / "netlist.spice"
    netlist.write_text(text)
    ports = characterise.read_netlist(netlist, cell)
    rig = characterise.Bench(cell, characterise.CELLS[cell], corner, netlist, ports, folder, spice,
                             tuple(characterise.inner_nodes(text, cell, ports)))
    deck, probes, set_at = held_deck(rig, plan, f"leakage stand-in, {described(plan, rig.kind.clock)}", "held.txt")
    (folder / "held.txt").unlink(missing_ok=True)
    simulate(deck, folder, "held")
    try:
        waves = bench.read_waveforms(folder / "held.txt", list(probes.values()))
        return measured(waves, plan, probes, set_at, corner.vdd)
    except bench.BenchError as error:
        raise CheckError(str(error)) from None


def described(plan, clock):
    vectors = [dict(vector) for vector in plan.path]
    pin = next(name for name in vectors[0] if name != clock)
    rises = [after[pin] for before, after in zip(vectors, vectors[1:]) if after[clock] and not before[clock]]
    text = (f"{pin} at the rising edges {' '.join(map(str, rises))}, then {vectors[-1][pin]}, {clock} stopped "
            f"{('low', 'high')[vectors[-1][clock]]}")
    return (f"state IQ1 IQ2 = {plan.state[0]} {plan.state[1]}, " if plan.state else "") + text


def folder_name(item, plan):
    name = item.when.replace("!", "n").replace("&", "_")
    return name + (f"_state{plan.state[0]}{plan.state[1]}" if plan.state else "")


def picowatts(watts):
    return f"{watts * 1e12:.4g} pW"


def judge_item(item, corner, stated, plans, helds, factor=characterise.HAND_FACTOR):
    """(whether the item passes, its report lines): the Liberty figure against the mean of its states' figures."""
    mean = characterise.mean(held.watts for held in helds)
    ratio = stated / mean if mean > 0 else None
    passed = ratio is not None and 1 / factor <= ratio <= factor
    head = f"{item.name}" + (f" (row {item.row})" if item.row != item.name else "")
    verdict = f"ratio {ratio:.3f}, {'pass' if passed else 'FAIL'}" if ratio is not None else "FAIL, the supply draws no mean current"
    lines = [f"{head} at {corner.vdd:g} V, {corner.temp:g} C: Liberty {picowatts(stated)}, re-simulated {picowatts(mean)}"
             + (f" (mean of {len(helds)} states)" if len(helds) > 1 else "") + f", {verdict}"]
    clock = characterise.CELLS[item.cell].clock
    for plan, held in zip(plans, helds):
        lines.append(f"  {described(plan, clock)}: {picowatts(held.watts)}, {held.watts / corner.vdd * 1e9:.4g} nA "
                     f"(first nanosecond {picowatts(held.first)}, last {picowatts(held.last)})")
    return passed, lines


def stand_in(items, problems, libraries, corners, spice, work, jobs):
    """(whether every item passes, the report lines). Each state runs in a folder of its own, jobs at a time."""
    good, lines = not problems, [f"FAIL: {problem}" for problem in problems]
    chosen, refused = {}, {}
    for item in items:
        try:
            chosen[item] = (stated_leakage(libraries[item.corner], item.cell, item.when), plans_of(item.cell, item.when))
        except (CheckError, characterise.CharacteriseError) as error:
            refused[item] = error

    def run(task):
        item, plan = task
        try:
            return held_run(item.cell, corners[item.corner], plan, spice, work / item.cell / item.corner / folder_name(item, plan))
        except (CheckError, characterise.CharacteriseError) as error:
            return error

    tasks = [(item, plan) for item, (_, plans) in chosen.items() for plan in plans]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(tasks, pool.map(run, tasks)))
    for item in items:
        errors = [refused[item]] if item in refused else [results[item, plan] for plan in chosen[item][1]
                                                          if isinstance(results[item, plan], Exception)]
        if errors:
            good = False
            lines.append(f"{item.name}: FAIL, {'; '.join(map(str, errors))}")
            continue
        stated, plans = chosen[item]
        passed, text = judge_item(item, corners[item.corner], stated, plans, [results[item, plan] for plan in plans])
        good &= passed
        lines += text
    if not items and not problems:
        lines.append("no leakage 'tool:' row stands in the pending list, so no state is re-simulated")
    return good, lines


def second_method(corner, spice, library, out):
    try:
        lines, good = [], True
        for cell, when in checked:
            agree, text = check(cell, when, corner, spice, library, root / "build/leakage_check")
            passed, verdict = judged(cell, when, agree)
            good &= passed
            lines += text + ([f"  {verdict}"] if verdict else []) + [""]
    except (CheckError, cdl.CdlError, characterise.CharacteriseError) as error:
        print(f"leakage check failed: {error}", file=sys.stderr)
        return False
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print("\n".join(lines))
    return good


def chosen_corner(corners, name):
    if name not in corners:
        raise CheckError(f"no corner {name} in signoff/ulsca.toml, whose corners are {', '.join(corners)}")
    return corners[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.leakage_check", description=__doc__)
    parser.add_argument("--corner", help="one configured corner for both checks (default: the second method at tt, the "
                                         "stand-in at every corner that its rows name)")
    parser.add_argument("--library", help="the Liberty of that corner (default: its file in lib/)")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="build/bench/leakage_check.txt")
    parser.add_argument("--standin-out", default="build/bench/leakage_standin.txt")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice runs at a time, one thread each")
    args = parser.parse_args(argv)
    try:
        config = characterise.read_config(root / "signoff/ulsca.toml")
        corners = {corner.name: corner for corner in characterise.corners(config)}
        chosen = chosen_corner(corners, args.corner or "tt")
        if args.jobs < 1:
            raise CheckError(f"--jobs {args.jobs}: at least one run must go at a time")
        pending = root / args.pending
        if not pending.is_file():
            raise CheckError(f"{pending}: no pending list")
        stamp = bench.commit_stamp()
    except (CheckError, bench.BenchError, characterise.CharacteriseError) as error:
        print(f"leakage check failed: {error}", file=sys.stderr)
        return 1
    libraries = {name: characterise.corner_library(name) for name in corners}
    if args.library:
        libraries[chosen.name] = root / args.library
    spice = config.get("spice", {})
    good = second_method(chosen, spice, libraries[chosen.name], root / args.out)

    items, problems = standing_items(pending.read_text(errors="replace"), list(corners), characterise.CELLS, args.pending)
    items = [item for item in items if args.corner is None or item.corner == args.corner]
    passed, lines = stand_in(items, problems, libraries, corners, spice, root / "build/leakage_standin", args.jobs)
    lines = [f"Written by `python -m ulsca.leakage_check{''.join(f' {word}' for word in (sys.argv[1:] if argv is None else argv))}` at commit {stamp}. "
             f"Each state that a leakage 'tool:' row of {args.pending} names is reached by clock edges from power-up, and VDD "
             f"times the supply's mean current from {characterise.HELD_FROM * 1e9:g} to {characterise.HELD_TO * 1e9:g} ns after "
             f"the edge that set it must lie within a factor {characterise.HAND_FACTOR:g} of the Liberty leakage_power; the ratio "
             "is Liberty over re-simulated.", ""] + lines
    out = root / args.standin_out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if good and passed else 1


if __name__ == "__main__":
    sys.exit(main())
