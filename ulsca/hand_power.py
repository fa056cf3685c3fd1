"""Second methods for the toggle bench of ulsca_tspc_dff: switched-capacitance power and an independent edge count."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy

from ulsca import bench

epsilon_oxide = 3.9 * 8.854e-12
frequency = 1e9
tolerance = (0.67, 1.5)


@dataclasses.dataclass(frozen=True)
class Junction:
    per_unit: float
    built_in: float
    grading: float

    def charge_factor(self, swing):
        # large-signal capacitance over a reverse bias from 0 to swing, as a fraction of the zero-bias value
        exponent = 1 - self.grading
        return self.built_in / (exponent * swing) * ((1 + swing / self.built_in) ** exponent - 1)


@dataclasses.dataclass(frozen=True)
class Kind:
    oxide: float
    overlap_oxide: float
    overlap: float
    bottom: Junction
    isolation: Junction
    gate_edge: Junction


# typical lv MOS constants of the kit's sg13g2_moslv_parm.lib (PSP 103.6), LOV with pre_layout=0 as extracted
kinds = {
    "sg13_lv_nmos": Kind(2.2404e-9, 2.2404e-9, 2.9423e-8 - 9e-9,
                         Junction(9.7636e-4, 0.70829, 0.31309), Junction(2.5279e-11, 0.79368, 0.27362), Junction(3e-11, 2.0, 0.5424)),
    "sg13_lv_pmos": Kind(1.9704e-9, 1.9704e-9, 2.5254e-8 - 8.85e-9,
                         Junction(8.6306e-4, 0.7686, 0.3618), Junction(3.1915e-11, 1.7036, 0.2548), Junction(2.7474e-11, 1.399, 0.6475)),
}

# toggle pattern of the TSPC flip-flop with D = QN, traced over two clock periods: QN, S1 and S2 each charge and
# discharge once, P1 falls to one PMOS threshold above VSS while D is high and CLK low, N2 and N3 rise to one NMOS
# threshold below VDD through the NMOS stacks in the clock phase where S1 or QN is high
threshold_nmos = 0.45
threshold_pmos = 0.40
activities = {"qn": 0.5, "s1": 0.5, "s2": 0.5, "p1": 0.5, "n2": 0.5, "n3": 0.5}
rails = {"vdd", "vss", "clk"}


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    values: dict


def si(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([munpf]?)", word.lower())
    if not match:
        raise bench.BenchError(f"{word!r} is no number")
    return float(match[1]) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2]]


def read_netlist(path):
    devices, capacitors = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "xX" and len(words) > 5 and words[5] in kinds:
            values = {key.lower(): si(value) for key, value in (word.split("=") for word in words[6:]) if key != "pre_layout"}
            devices.append(Device(words[0], words[1].lower(), words[2].lower(), words[3].lower(), words[5], values))
        elif words[0][0] in "cC" and len(words) == 4:
            capacitors.append((words[1].lower(), words[2].lower(), si(words[3])))
        else:
            raise bench.BenchError(f"{path}:{number}: unread line {line[:60]!r}")
    if not devices:
        raise bench.BenchError(f"{path}: no device")
    return devices, capacitors


def gate_capacitance(device):
    kind, width = kinds[device.model], device.values["w"]
    return epsilon_oxide * width * (device.values["l"] / kind.oxide + 2 * kind.overlap / kind.overlap_oxide)


def junction_capacitance(device, side, swing):
    kind, width = kinds[device.model], device.values["w"]
    area, perimeter = device.values[f"a{side}"], device.values[f"p{side}"]
    # JUNCAP2 with SWJUNEXP = 0 takes the whole perimeter as isolation edge and adds the gate edge W
    return (kind.bottom.per_unit * area * kind.bottom.charge_factor(swing)
            + kind.isolation.per_unit * perimeter * kind.isolation.charge_factor(swing)
            + kind.gate_edge.per_unit * width * kind.gate_edge.charge_factor(swing))


def node_table(devices, capacitors, vdd):
    swings = {"p1": vdd - threshold_pmos, "n2": vdd - threshold_nmos, "n3": vdd - threshold_nmos}
    table = {}
    for node, activity in activities.items():
        swing = swings.get(node, vdd)
        names = {node, "d"} if node == "qn" else {node}
        wiring = sum(value for first, second, value in capacitors for end in (first, second) if end in names)
        gates = sum(gate_capacitance(device) for device in devices if device.gate in names)
        junctions = sum(junction_capacitance(device, side, swing) for device in devices
                        for side, net in (("d", device.drain), ("s", device.source)) if net in names)
        if node == "qn":
            # the load copy's D net: its wiring and its gates hang on the DUT's QN
            wiring += sum(value for first, second, value in capacitors for end in (first, second) if end == "d")
            gates += sum(gate_capacitance(device) for device in devices if device.gate == "d")
        table[node] = (wiring, gates, junctions, activity, swing)
    if missing := [node for node, (wiring, gates, junctions, *_) in table.items() if wiring + gates + junctions == 0]:
        raise bench.BenchError(f"the netlist has no node {', '.join(missing)}")
    return table


def bench_power(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise bench.BenchError(f"{log}: no bench run, run signoff sim for toggle_tspc at tt first")
    found = re.findall(r"(?m)^power_uw = (\S+)$", log.read_text())
    if len(found) != 1:
        raise bench.BenchError(f"{log}: {len(found)} lines 'power_uw = number', one expected")
    return float(found[0]) * 1e-6


def header_vdd(folder):
    header = folder / "header.spice"
    if not header.is_file():
        raise bench.BenchError(f"{folder}: no bench run, run signoff sim for toggle_tspc at tt first")
    text = header.read_text()
    found = re.findall(r"(?m)^\.param vdd=(\S+)$", text)
    if len(found) != 1 or text.splitlines()[0] != "* tt":
        raise bench.BenchError(f"{header} is not the plain tt corner")
    return float(found[0])


def schmitt_rises(values, low, high):
    rises, state = 0, values[0] > high
    for value in values:
        if state and value < low:
            state = False
        elif not state and value > high:
            state, rises = True, rises + 1
    return rises


def spectrum_peak(time, values, start, stop):
    grid = numpy.linspace(start, stop, 4096, endpoint=False)
    sampled = numpy.interp(grid, time, values)
    magnitude = numpy.abs(numpy.fft.rfft(sampled - sampled.mean()))
    return numpy.argmax(magnitude) / (stop - start)


def edge_lines(folder, vdd):
    waves = bench.read_waveforms(folder / "power.txt", ("v(clk)", "v(qn)"))
    time, clock, output = waves.time, waves["v(clk)"], waves["v(qn)"]
    verdict = bench.judge(time, clock, output, vdd, 2, 10, vdd / 2)
    clock_rises = schmitt_rises(clock, 0.25 * vdd, 0.75 * vdd)
    output_rises = schmitt_rises(output, 0.1 * vdd, 0.9 * vdd)
    whole = math.floor(time[-1] * frequency - 4) / frequency
    peak = spectrum_peak(time, output, time[-1] - whole, time[-1])
    agree = abs(clock_rises - 2 * output_rises) <= 2 and abs(peak - frequency / 2) < 0.02 * frequency and verdict.passed
    return agree, [
        "Output edges",
        "",
        f"The judge counts {len(verdict.counts)} output periods after lock, each of {verdict.lowest} to {verdict.highest} input periods.",
        f"A Schmitt trigger at 25 and 75 % of VDD counts {clock_rises} CLK rises over the whole record, and one at 10 and 90 %",
        f"counts {output_rises} QN rises, so QN rises once in {clock_rises / output_rises:.3f} clock periods.",
        f"The spectrum of QN over the last {whole * 1e9:.0f} ns peaks at {peak / 1e6:.1f} MHz for a {frequency / 1e6:.0f} MHz clock.",
        f"The methods {'agree' if agree else 'disagree'}.",
    ]


def report(netlist, folder):
    vdd = header_vdd(folder)
    devices, capacitors = read_netlist(netlist)
    table = node_table(devices, capacitors, vdd)
    measured = bench_power(folder)

    lines = [
        f"Toggle power of ulsca_tspc_dff at tt ({vdd:g} V, 25 C) and a {frequency / 1e9:g} GHz sine clock",
        "",
        f"Each node's energy from VDD is activity x C x VDD x swing per clock period. C is taken from {netlist}:",
        "the extracted capacitors counted at every switching end, the gate capacitance Cox W L plus both overlaps (LOV),",
        "and the junctions of the drains and sources from their AD, PD, AS and PS, averaged over the node's swing.",
        "QN carries the D net of the DUT and the D net and D gates of the load copy. CLK is driven by the clock source,",
        "so its own capacitance is excluded, as in the bench.",
        "",
        "| node | wiring fF | gates fF | junctions fF | activity | swing V | power uW |",
        "|---|---|---|---|---|---|---|",
    ]
    total = 0.0
    for node, (wiring, gates, junctions, activity, swing) in table.items():
        power = activity * (wiring + gates + junctions) * vdd * swing * frequency
        total += power
        lines.append(f"| {node.upper()} | {wiring * 1e15:.2f} | {gates * 1e15:.2f} | {junctions * 1e15:.2f} | {activity:g} | {swing:.2f} | {power * 1e6:.2f} |")
    ratio = total / measured
    within = tolerance[0] <= ratio <= tolerance[1]
    lines += [
        "",
        f"Switched-capacitance power: {total * 1e6:.2f} uW",
        f"Bench power (power_uw, {folder}): {measured * 1e6:.2f} uW",
        f"Hand over bench: {ratio:.2f}, {'inside' if within else 'outside'} {tolerance[0]:g} to {tolerance[1]:g}, a range that a factor of 2 in either method would leave",
        "",
    ]
    agree, edges = edge_lines(folder, vdd)
    return within and agree, "\n".join(lines + edges) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.hand_power")
    parser.add_argument("--run", default="build/signoff/ulsca.sim.toggle_tspc/spec/toggle_tspc/tt")
    parser.add_argument("--netlist", help="the extracted netlist, by default the one that the run simulated")
    parser.add_argument("--out", default="build/bench/hand_power.txt")
    args = parser.parse_args(argv)
    try:
        agree, text = report(Path(args.netlist or Path(args.run) / "cells.spice"), Path(args.run))
    except (bench.BenchError, OSError) as error:
        print(f"hand power failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
