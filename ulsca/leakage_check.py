"""Second method for the Liberty leakage of a held state: the off currents of the devices that the supply feeds, each
from a single-device ngspice run at the levels that the held state's nets stand at."""

import argparse
import re
import sys
from pathlib import Path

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
          "lies above the off currents at the levels of the span's middle"}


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


def stated_leakage(path, cell, when):
    """The Liberty leakage_power of the cell in this state, in watts."""
    path = Path(path)
    try:
        top, group = liberty.read_cell(path, cell)
        unit = str(top.get("leakage_power_unit", "")).lower()
        match = re.fullmatch(r"(\d+(?:\.\d*)?)(pw|nw|uw|mw)", unit)
        if not match:
            raise CheckError(f"{path}: leakage_power_unit {unit!r} is not a number and pW, nW, uW or mW")
        values = [entry.number("value") for entry in group.all("leakage_power") if entry.get("when") == when]
    except liberty.LibertyError as error:
        raise CheckError(str(error)) from None
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    if len(values) != 1:
        raise CheckError(f"{path}: {len(values)} leakage_power groups of {cell} for when {when!r}, where one is wanted")
    return values[0] * float(match[1]) * power_units[match[2]]


def held_levels(cell, when, corner, spice, work):
    """{net: volts} of every net of the extracted cell halfway through the span in which the characteriser takes the
    state's leakage."""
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
        initial, path = characterise.holding(bench, states[0], state[kind.clock], state[kind.mode])
        one = characterise.held_trial(bench, path, {"": state[kind.output]})
        one.initial = initial
    else:
        path = characterise.stored_path(bench, state[kind.output], state[kind.clock], state[kind.data])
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.leakage_check", description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--library", default="lib/ulsca_typ_1p20V_25C.lib")
    parser.add_argument("--out", default="build/bench/leakage_check.txt")
    args = parser.parse_args(argv)
    try:
        config = characterise.read_config(root / "signoff/ulsca.toml")
        corner = {corner.name: corner for corner in characterise.corners(config)}.get(args.corner)
        if corner is None:
            raise CheckError(f"no corner {args.corner} in signoff/ulsca.toml")
        lines, good = [], True
        for cell, when in checked:
            agree, text = check(cell, when, corner, config.get("spice", {}), root / args.library, root / "build/leakage_check")
            passed, verdict = judged(cell, when, agree)
            good &= passed
            lines += text + ([f"  {verdict}"] if verdict else []) + [""]
    except (CheckError, cdl.CdlError, characterise.CharacteriseError) as error:
        print(f"leakage check failed: {error}", file=sys.stderr)
        return 1
    out = root / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print("\n".join(lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
