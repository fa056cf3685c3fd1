"""Clock-stopped states of every cell: the supply current while each state is held, and how long each dynamic node
keeps its level."""

import concurrent.futures
import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import numpy

from ulsca import bench, characterise

root = characterise.ROOT
folder = root / "build/holding"
cells = ("ulsca_tspc_dff", "ulsca_etspc_dff", "ulsca_div23_conv", "ulsca_div23_merged")
watched = 20e-6
band = 0.1
longest_step = 20e-9


@dataclasses.dataclass(frozen=True)
class Case:
    cell: str
    label: str
    corner: characterise.Corner
    state: str
    clock: int
    start: dict
    edges: list
    set_at: float

    @property
    def name(self):
        return f"{self.cell}_{self.label}_{self.state}".replace(" ", "").replace("&", "_").replace("!", "n")


def conditions(corners):
    """(label, corner) of each condition: tt at its own temperature and at 125 C, and ss at 125 C."""
    typical, slow = corners["tt"], corners["ss"]
    chosen = [typical, dataclasses.replace(typical, temp=125.0), dataclasses.replace(slow, temp=125.0)]
    return [(f"{corner.name} {corner.temp:g} C", corner) for corner in chosen]


def cases(cell, label, corner):
    """Each clock-stopped state of the cell, reached by the path on which the characteriser takes its leakage."""
    kind = characterise.CELLS[cell]
    found = []
    if isinstance(kind, characterise.Prescaler):
        for clock in (0, 1):
            for mode in (0, 1):
                for state in kind.reachable:
                    path = characterise.reaching_path(kind, state, clock, mode)
                    one = characterise.trial(kind.inputs, path, [], kind.loads[0], spacing=characterise.HELD_SPACING)
                    text = f"{'' if clock else '!'}CLK & {'' if mode else '!'}MC & state {state[0]}{state[1]}"
                    found.append(Case(cell, label, corner, text, clock, one.start, one.edges, (len(path) - 1) * characterise.HELD_SPACING))
        return found
    for clock in (0, 1):
        for data in (0, 1):
            for stored in (0, 1):
                path = characterise.switched_path(kind, stored, clock, data)
                one = characterise.trial(kind.inputs, path, [], kind.loads[0], spacing=characterise.HELD_SPACING)
                text = f"{'' if data else '!'}D & {'' if clock else '!'}CLK & {'' if stored else '!'}QN"
                found.append(Case(cell, label, corner, text, clock, one.start, one.edges, (len(path) - 1) * characterise.HELD_SPACING))
    return found


def deck(case, netlist, nodes, spice, data):
    kind = characterise.CELLS[case.cell]
    corner, vdd = case.corner, case.corner.vdd
    ports = characterise.read_netlist(netlist, case.cell)
    names = {port: characterise.node(port) for port in ports}
    supplies = {port: 0.0 if port.upper().startswith(("VSS", "GND")) else vdd for port in ports if port not in (*kind.inputs, kind.output)}
    probes = [f"v(xdut.{net})" for net in nodes] + [f"v({names[kind.output]})", f"i(v{names['VDD']})"]
    lines = [f"* {case.cell} {case.state} held at {case.label}", *characterise.header(corner, spice), f'.include "{netlist}"',
             f"xdut {' '.join(names[port] for port in ports)} {case.cell}"]
    sources = {port: f"{volts:.9g}" for port, volts in supplies.items()}
    sources |= {pin: f"pwl({characterise.pwl(case.start[pin], case.edges, pin, vdd)})" for pin in kind.inputs}
    # every source drives its pin through the characteriser's held series resistance, as in its leakage runs, since
    # at the held tolerances an input edge across the extracted pin capacitors cut ngspice's step below delmin
    for port, value in sources.items():
        lines += [f"v{names[port]} {names[port]}_source 0 {value}",
                  f"r{names[port]} {names[port]}_source {names[port]} {characterise.HELD_SERIES:g}"]
    lines += [f"cload {names[kind.output]} 0 {kind.loads[0]:.9g}"]
    lines += [f".option noinit {characterise.HELD_OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(probes)}",
              f"tran 1e-11 {case.set_at + watched:.9g} 0 {longest_step:.6g}",
              f"wrdata {data} {' '.join(probes)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), probes


def run(case, netlist, nodes, spice):
    place = folder / case.name
    place.mkdir(parents=True, exist_ok=True)
    text, probes = deck(case, netlist, nodes, spice, "data.txt")
    (place / "deck.sp").write_text(text)
    (place / ".spiceinit").write_text(characterise.spiceinit(spice))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(place), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, errors="replace", stdin=subprocess.DEVNULL)
    (place / "ngspice.log").write_text(done.stdout)
    if done.returncode or (error := bench.ngspice_errors.search(done.stdout)):
        cause = f"exit code {done.returncode}" if done.returncode else error.group(0).strip()
        raise bench.BenchError(f"{place / 'deck.sp'}: ngspice failed ({cause})")
    waves = bench.read_waveforms(place / "data.txt", probes)
    return measure(case, waves, nodes)


def decay(time, volts, start, vdd):
    """How long after start a node that stands within band of a rail takes to leave that band: None for a node that
    does not stand near a rail, infinity for one that stays in the band to the end."""
    level = float(numpy.interp(start, time, volts))
    if band * vdd < level < (1 - band) * vdd:
        return None
    high = level >= (1 - band) * vdd
    edge = (1 - band) * vdd if high else band * vdd
    after = numpy.flatnonzero(time >= start)
    out = after[(volts[after] < edge) if high else (volts[after] > edge)]
    if not len(out):
        return numpy.inf
    at = out[0]
    if at == 0 or time[at - 1] < start:
        return float(time[at] - start)
    share = (edge - volts[at - 1]) / (volts[at] - volts[at - 1])
    return float(time[at - 1] + share * (time[at] - time[at - 1]) - start)


def measure(case, waves, nodes):
    vdd, kind = case.corner.vdd, characterise.CELLS[case.cell]
    supply = waves[f"i(v{characterise.node('VDD')})"]
    amps = bench.supply_power(waves.time, supply, 1.0, case.set_at + characterise.HELD_FROM, case.set_at + characterise.HELD_TO)
    late = bench.supply_power(waves.time, supply, 1.0, case.set_at + characterise.HELD_TO - 1e-9, case.set_at + characterise.HELD_TO)
    times = {}
    for net, probe in [(net, f"v(xdut.{net})") for net in nodes] + [(kind.output, f"v({characterise.node(kind.output)})")]:
        times[net] = decay(waves.time, waves[probe], case.set_at + characterise.HELD_FROM, vdd)
    return {"amps": amps, "late": late, "decay": times}


def quantity(amps):
    if abs(amps) >= 1e-6:
        return f"{amps * 1e6:.3g} uA"
    if abs(amps) >= 1e-9:
        return f"{amps * 1e9:.3g} nA"
    return f"{amps * 1e12:.3g} pA"


def duration(seconds):
    if seconds == numpy.inf:
        return f"beyond {watched * 1e6:g} us"
    if seconds >= 1e-6:
        return f"{seconds * 1e6:.3g} us"
    return f"{seconds * 1e9:.3g} ns"


def tables(cell, results, labels):
    """The cell's markdown: the current with the clock stopped at each level, over the span of the Liberty leakage and
    over its last nanosecond, and each dynamic node's least decay time."""
    lines = ["| condition | clock stopped low, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean | "
             "clock stopped high, 1 to 10 ns, mean (greatest) | 9 to 10 ns, mean |", "|---|---|---|---|---|"]
    for label in labels:
        cells_ = []
        for clock in (0, 1):
            found = [entry for case, entry in results if case.label == label and case.clock == clock]
            if not found:
                raise bench.BenchError(f"{cell}: no state at {label} with the clock stopped {('low', 'high')[clock]}")
            amps = [entry["amps"] for entry in found]
            cells_.append(f"{quantity(sum(amps) / len(amps))} ({quantity(max(amps))})")
            cells_.append(quantity(sum(entry["late"] for entry in found) / len(found)))
        lines.append(f"| {label} | {' | '.join(cells_)} |")
    nodes = sorted({net for _, found in results for net, seconds in found["decay"].items() if seconds is not None})
    lines += ["", "| node | " + " | ".join(f"{label}, least time (state)" for label in labels) + " |", "|---|" + "---|" * len(labels)]
    for net in nodes:
        row = []
        for label in labels:
            timed = [(found["decay"][net], case.state) for case, found in results if case.label == label and found["decay"].get(net) is not None]
            if not timed:
                row.append("not held at a rail")
                continue
            seconds, state = min(timed)
            row.append(duration(seconds) + ("" if seconds == numpy.inf else f" ({state})"))
        lines.append(f"| {net.upper()} | {' | '.join(row)} |")
    return "\n".join(lines) + "\n"


def main(argv):
    chosen = list(argv) or list(cells)
    if unknown := [cell for cell in chosen if cell not in cells]:
        raise bench.BenchError(f"no holding bench for {', '.join(unknown)}")
    config = characterise.read_config(root / "signoff/ulsca.toml")
    spice = config.get("spice", {})
    corners = {corner.name: corner for corner in characterise.corners(config)}
    # the stamp names the code that runs, so it is taken before a commit made during the run can move HEAD
    stamp = bench.commit_stamp()
    folder.mkdir(parents=True, exist_ok=True)
    work, netlists, nodes = [], {}, {}
    for cell in chosen:
        source = root / f"build/extracted/{cell}.spice"
        if not source.is_file():
            raise bench.BenchError(f"{source}: missing, run make extract first")
        text = characterise.solvable(source.read_text(errors="replace"))
        netlists[cell] = folder / f"{cell}.spice"
        netlists[cell].write_text(text)
        nodes[cell] = characterise.inner_nodes(text, cell, characterise.read_netlist(netlists[cell], cell))
        for label, corner in conditions(corners):
            work += cases(cell, label, corner)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        found = list(pool.map(lambda case: run(case, netlists[case.cell], nodes[case.cell], spice), work))
    labels = [label for label, _ in conditions(corners)]
    for cell in chosen:
        results = [(case, result) for case, result in zip(work, found) if case.cell == cell]
        text = tables(cell, results, labels) + f"\nRun by `python benches/holding.py` at commit {stamp}.\n"
        (folder / f"{cell}.md").write_text(text)
        print(f"{cell}\n{text}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (bench.BenchError, characterise.CharacteriseError) as error:
        print(f"holding bench failed: {error}", file=sys.stderr)
        sys.exit(1)
