"""Second methods for the toggle bench of the TSPC and E-TSPC flip-flops: hand-calculated power and an independent edge count."""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

from ulsca import bench, characterise
from ulsca.devices import kinds

frequency = bench.power_frequency
tolerance = (0.67, 1.5)
nmos, pmos = kinds["sg13_lv_nmos"], kinds["sg13_lv_pmos"]


@dataclasses.dataclass(frozen=True)
class State:
    tag: str
    label: str
    node: str
    high: bool
    activity: float
    pins: dict


@dataclasses.dataclass(frozen=True)
class Flop:
    cell: str
    bench: str
    out: str
    activities: dict
    drops: dict
    states: tuple = ()


flops = {
    # toggle pattern with D = QN, traced over two clock periods: QN, S1 and S2 each charge and discharge once, P1 falls
    # to one PMOS threshold above VSS while D is high and CLK low, N2 and N3 rise to one NMOS threshold below VDD through
    # the NMOS stacks in the clock phase where S1 or QN is high
    "ulsca_tspc_dff": Flop(
        "ulsca_tspc_dff", "toggle_tspc", "build/bench/hand_power.txt",
        {"qn": 0.5, "s1": 0.5, "s2": 0.5, "p1": 0.5, "n2": 0.5, "n3": 0.5},
        {"p1": pmos.threshold, "n2": nmos.threshold, "n3": nmos.threshold},
    ),
    # toggle pattern with D = QN, traced over two clock periods. After the edge that raises QN, S2 falls, QN is ratioed
    # high until CLK falls, D discharges S1, and S1 is ratioed low while CLK is low. After the edge that lowers QN, S1
    # floats low until CLK falls, then charges, and S2 is ratioed high while CLK is low. Over the two periods the charge
    # that S1, S2 and QN each draw from VDD adds up to one swing from VSS to VDD, the ratioed levels included.
    "ulsca_etspc_dff": Flop(
        "ulsca_etspc_dff", "toggle_etspc", "build/bench/hand_power_etspc.txt",
        {"qn": 0.5, "s1": 0.5, "s2": 0.5}, {},
        (
            State("s1_low", "S1 low (CLK 0, D 1)", "s1", False, 0.5, {"d": "high", "clk": "0", "qn": "high"}),
            State("s2_high", "S2 high (CLK 0, D 0)", "s2", True, 0.5, {"d": "0", "clk": "0", "qn": "0"}),
            State("qn_high", "QN high (CLK 1, S2 low)", "qn", True, 0.5, {"clk": "high", "s2": "0"}),
        ),
    ),
}
probe_ports = ("d", "clk", "qn", "vdd", "vss", "s1", "s2")


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    values: dict


def si(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([munpf]?)", word.lower())
    if not match:
        raise bench.BenchError(f"{word!r} is no number")
    return float(match[1]) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match[2]]


def read_line(words):
    if words[0][0] in "xX" and len(words) > 5 and words[5] in kinds:
        pairs = [word.partition("=") for word in words[6:]]
        values = {key.lower(): si(value) for key, sign, value in pairs if sign and key != "pre_layout"}
        if not all(sign for _, sign, _ in pairs) or not {"w", "l", "ad", "pd", "as", "ps"} <= set(values):
            raise bench.BenchError("a device without W, L, AD, PD, AS and PS")
        return Device(words[0], words[1].lower(), words[2].lower(), words[3].lower(), words[5], values)
    if words[0][0] in "cC" and len(words) == 4:
        return words[1].lower(), words[2].lower(), si(words[3])
    raise bench.BenchError("unread line")


def read_netlist(path):
    if not Path(path).is_file():
        raise bench.BenchError(f"{path}: no netlist")
    devices, capacitors = [], []
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        try:
            found = read_line(words)
        except bench.BenchError as error:
            raise bench.BenchError(f"{path}:{number}: {error} {line[:60]!r}") from None
        (devices if isinstance(found, Device) else capacitors).append(found)
    if not devices:
        raise bench.BenchError(f"{path}: no device")
    return devices, capacitors


def gate_capacitance(device):
    kind, width = kinds[device.model], device.values["w"]
    return width * (device.values["l"] * kind.oxide_capacitance + 2 * kind.overlap)


def junction_capacitance(device, side, swing):
    kind, width = kinds[device.model], device.values["w"]
    area, perimeter = device.values[f"a{side}"], device.values[f"p{side}"]
    # JUNCAP2 with SWJUNEXP = 0 takes the whole perimeter as isolation edge and adds the gate edge W
    return (kind.bottom.per_unit * area * kind.bottom.charge_factor(swing)
            + kind.isolation.per_unit * perimeter * kind.isolation.charge_factor(swing)
            + kind.gate_edge.per_unit * width * kind.gate_edge.charge_factor(swing))


def node_table(devices, capacitors, vdd, flop):
    table = {}
    for node, activity in flop.activities.items():
        swing = vdd - flop.drops.get(node, 0.0)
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


def clock_device(devices, state):
    found = [device for device in devices if device.gate == "clk" and state.node in (device.drain, device.source)]
    if len(found) != 1:
        raise bench.BenchError(f"{len(found)} devices with their gate on CLK switch {state.node.upper()}, one expected")
    return found[0]


def conduction_share(device, vdd):
    # a ratioed state's current follows its clock device's square-law current along the full-swing sine, so the state
    # counts its DC current, taken with CLK at the rail, for this share of the period
    phase = numpy.linspace(0, 2 * math.pi, 4096, endpoint=False)
    clock = vdd / 2 - vdd / 2 * numpy.cos(phase)
    if device.model == "sg13_lv_pmos":
        overdrive, full = vdd - clock - pmos.threshold, vdd - pmos.threshold
    else:
        overdrive, full = clock - nmos.threshold, vdd - nmos.threshold
    return float(numpy.mean(numpy.clip(overdrive, 0, None) ** 2)) / full ** 2


def state_pins(state):
    pins = {"vdd": f"vdd_{state.tag}", "vss": "0"} | state.pins
    for port in ("qn", "s1", "s2"):
        pins.setdefault(port, f"{port}_{state.tag}")
    pins.setdefault("d", pins["qn"])
    return pins


def state_deck(flop, header, netlist):
    text = Path(netlist).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{flop.cell}\s+([^\n]*)\n(.*?)^\.ends\b", text)
    if not match:
        raise bench.BenchError(f"{netlist}: no subcircuit {flop.cell}")
    if match[1].lower().split() != list(probe_ports[:5]):
        raise bench.BenchError(f"{netlist}: {flop.cell} has the ports {match[1].strip()}, not D CLK QN VDD VSS")
    body = match[2]
    if missing := [node for node in ("s1", "s2") if not re.search(rf"(?im)\s{node}\s", body)]:
        raise bench.BenchError(f"{netlist}: {flop.cell} has no node {', '.join(missing)}")

    # S1 and S2 become ports so that QN high can be held with S2 low, as after the edge that raises QN
    lines = [
        f"* {flop.cell} ratioed states, DC operating point",
        f'.include "{Path(header).resolve()}"',
        f".subckt {flop.cell}_probe {' '.join(probe_ports)}",
        *body.rstrip("\n").splitlines(),
        f".ends {flop.cell}_probe",
        "vhigh high 0 {vdd}",
    ]
    for state in flop.states:
        pins = state_pins(state)
        lines.append(f"v_{state.tag} vdd_{state.tag} 0 {{vdd}}")
        lines.append(f"x_{state.tag} {' '.join(pins[port] for port in probe_ports)} {flop.cell}_probe")
    printed = " ".join(f"i(v_{state.tag}) v({state_pins(state)[state.node]})" for state in flop.states)
    lines += [".control", "set num_threads=1", "op", f"print {printed}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(deck, work, name="states"):
    work.mkdir(parents=True, exist_ok=True)
    config = characterise.read_config(characterise.ROOT / "signoff/ulsca.toml")
    (work / ".spiceinit").write_text(characterise.spiceinit(config.get("spice", {})))
    path, log = work / f"{name}.sp", work / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(work), OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (error := bench.ngspice_errors.search(text)):
        cause = error.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise bench.BenchError(f"ngspice failed on {path} ({cause}); see {log}")
    # after gmin and source stepping fail, ngspice settles the circuit by a transient and prints that point as the
    # operating point, which is no solution of the DC equations
    if re.search(r"(?im)^\s*warning: source stepping failed", text):
        raise bench.BenchError(f"the operating point of {path} did not converge; see {log}")
    return text, path


def printed_value(text, quantity, source, sign=" = "):
    found = re.findall(rf"(?m)^{re.escape(quantity + sign)}(\S+)$", text)
    if len(found) != 1:
        raise bench.BenchError(f"{source}: {len(found)} lines '{quantity}{sign}number', one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise bench.BenchError(f"{source}: {quantity} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise bench.BenchError(f"{source}: {quantity} is {found[0]}")
    return value


def state_values(flop, text, vdd, source):
    values = {}
    for state in flop.states:
        level = printed_value(text, f"v({state_pins(state)[state.node]})", source)
        current = -printed_value(text, f"i(v_{state.tag})", source)
        if (level > vdd / 2) != state.high or current <= 0:
            raise bench.BenchError(f"{source}: {state.label} not held, {state.node.upper()} at {level:.3f} V drawing {current * 1e6:.2f} uA")
        values[state.tag] = (level, current)
    return values


def static_table(flop, devices, values, vdd):
    table = {}
    for state in flop.states:
        device = clock_device(devices, state)
        level, current = values[state.tag]
        share = conduction_share(device, vdd)
        table[state.tag] = (state, device, level, current, share, state.activity * share * current * vdd)
    return table


def bench_power(flop, folder):
    log = folder / "command.log"
    if not log.is_file():
        raise bench.BenchError(f"{log}: no bench run, run signoff sim for {flop.bench} at tt first")
    text = log.read_text(errors="replace")
    run = re.findall(r"(?m)^power at (\S+) MHz: pass", text)
    if run != [f"{frequency / 1e6:.2f}"]:
        raise bench.BenchError(f"{log}: no single passing power run at {frequency / 1e6:.2f} MHz")
    power = printed_value(text, "power_uw", log) * 1e-6
    if power <= 0:
        raise bench.BenchError(f"{log}: power_uw is {power * 1e6:g}")
    return power


def header_vdd(flop, folder):
    header = folder / "header.spice"
    if not header.is_file():
        raise bench.BenchError(f"{folder}: no bench run, run signoff sim for {flop.bench} at tt first")
    text = header.read_text(errors="replace")
    if not text.startswith("* tt\n") or printed_value(text, ".temp", header, sign=" ") != 25:
        raise bench.BenchError(f"{header} is not the plain tt corner at 25 C")
    return printed_value(text, ".param vdd", header, sign="=")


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
    whole = math.floor(time[-1] * frequency - 4) / frequency
    if whole <= 0:
        raise bench.BenchError(f"{folder / 'power.txt'}: {time[-1] * 1e9:.3g} ns of record, too short for its spectrum")
    verdict = bench.judge(time, clock, output, vdd, 2, 10, vdd / 2)
    clock_rises = schmitt_rises(clock, 0.25 * vdd, 0.75 * vdd)
    output_rises = schmitt_rises(output, 0.1 * vdd, 0.9 * vdd)
    peak = spectrum_peak(time, output, time[-1] - whole, time[-1])
    agree = abs(clock_rises - 2 * output_rises) <= 2 and abs(peak - frequency / 2) < 0.02 * frequency and verdict.passed
    rate = f"so QN rises once in {clock_rises / output_rises:.3f} clock periods" if output_rises else "so QN never rises"
    return agree, [
        "Output edges",
        "",
        f"The judge counts {len(verdict.counts)} output periods after lock, each of {verdict.lowest} to {verdict.highest} input periods.",
        f"A Schmitt trigger at 25 and 75 % of VDD counts {clock_rises} CLK rises over the whole record, and one at 10 and 90 %",
        f"counts {output_rises} QN rises, {rate}.",
        f"The spectrum of QN over the last {whole * 1e9:.0f} ns peaks at {peak / 1e6:.1f} MHz for a {frequency / 1e6:.0f} MHz clock.",
        f"The methods {'agree' if agree else 'disagree'}.",
    ]


def static_lines(flop, folder, netlist, devices, vdd, work):
    text, deck = operating_point(state_deck(flop, folder / "header.spice", netlist), work)
    table = static_table(flop, devices, state_values(flop, text, vdd, work / "states.log"), vdd)
    lines = [
        "",
        "Each ratioed state draws a DC current while the clock device of its stage conducts, in one of the two clock periods",
        f"of the toggle pattern. The currents are taken from a DC operating point of the same netlist at tt ({deck}),",
        "with one instance for each state, D tied to QN as in the bench, CLK at the rail and, for QN high, S2 held at VSS",
        "as after the edge that raises QN. Along the sine a state's current follows the square-law current of its clock",
        "device, so each state counts its DC current for a share of the clock period, the mean over the period of the squared",
        f"overdrive relative to its square at the rail (|Vt| {pmos.threshold:.2f} V PMOS, {nmos.threshold:.2f} V NMOS).",
        "",
        "| state | level V | DC current uA | clock device | share of the period | activity | power uW |",
        "|---|---|---|---|---|---|---|",
    ]
    total = 0.0
    for state, device, level, current, share, power in table.values():
        total += power
        kind = "PMOS" if device.model == "sg13_lv_pmos" else "NMOS"
        size = f"W {device.values['w'] * 1e6:g} um L {device.values['l'] * 1e6:g} um"
        lines.append(f"| {state.label} | {level:.4f} | {current * 1e6:.1f} | {device.name} ({kind} {size}) | {share:.3f} | {state.activity:g} | {power * 1e6:.2f} |")
    return total, lines


def report(flop, netlist, folder, work):
    vdd = header_vdd(flop, folder)
    devices, capacitors = read_netlist(netlist)
    if not re.search(rf"(?im)^\.subckt\s+{flop.cell}\s", Path(netlist).read_text(errors="replace")):
        raise bench.BenchError(f"{netlist}: no subcircuit {flop.cell}")
    table = node_table(devices, capacitors, vdd, flop)
    measured = bench_power(flop, folder)

    lines = [
        f"Toggle power of {flop.cell} at tt ({vdd:g} V, 25 C) and a {frequency / 1e9:g} GHz sine clock",
        "",
        f"Each node's energy from VDD is activity x C x VDD x swing per clock period. C is taken from {netlist}:",
        "the extracted capacitors counted at every switching end, the gate capacitance Cox W L plus the overlap on both sides,",
        "and the junctions of the drains and sources from their AD, PD, AS and PS, averaged over the node's swing.",
        f"Cox is 3.9 eps0 over the electrical oxide thickness, {nmos.oxide_capacitance * 1e3:.2f} fF/um2 NMOS (TGOXNW "
        f"{nmos.electrical_oxide * 1e9:g} nm) and {pmos.oxide_capacitance * 1e3:.2f} fF/um2 PMOS (TGOXPW {pmos.electrical_oxide * 1e9:g} nm),",
        f"and the overlap on each side is {nmos.overlap * 1e9:g} fF/um NMOS (CMILLERN) and {pmos.overlap * 1e9:g} fF/um PMOS (CMILLERP),",
        "both of the SG13G2 process specification. The junctions take the kit model card's CJORBOT, CJORSTI and CJORGAT",
        "with their built-in voltages and grading coefficients.",
        "QN carries the D net of the DUT and the D net and D gates of the load copy. CLK is driven by the clock source,",
        "so its own capacitance is excluded, as in the bench.",
        "",
        "| node | wiring fF | gates fF | junctions fF | activity | swing V | power uW |",
        "|---|---|---|---|---|---|---|",
    ]
    switched = 0.0
    for node, (wiring, gates, junctions, activity, swing) in table.items():
        power = activity * (wiring + gates + junctions) * vdd * swing * frequency
        switched += power
        lines.append(f"| {node.upper()} | {wiring * 1e15:.2f} | {gates * 1e15:.2f} | {junctions * 1e15:.2f} | {activity:g} | {swing:.2f} | {power * 1e6:.2f} |")
    total = switched
    if flop.states:
        static, added = static_lines(flop, folder, netlist, devices, vdd, work)
        total += static
        lines += added
    ratio = total / measured
    within = tolerance[0] <= ratio <= tolerance[1]
    lines += ["", f"Switched-capacitance power: {switched * 1e6:.2f} uW"]
    if flop.states:
        lines += [f"Static power of the ratioed states: {static * 1e6:.2f} uW", f"Hand calculation: {total * 1e6:.2f} uW"]
    lines += [
        f"Bench power (power_uw, {folder}): {measured * 1e6:.2f} uW",
        f"Hand over bench: {ratio:.2f}, {'inside' if within else 'outside'} {tolerance[0]:g} to {tolerance[1]:g}, a range that a factor of 2 in either method would leave",
        "",
    ]
    agree, edges = edge_lines(folder, vdd)
    return within and agree, "\n".join(lines + edges) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.hand_power")
    parser.add_argument("--cell", choices=sorted(flops), default="ulsca_tspc_dff")
    parser.add_argument("--run", help="the toggle bench's tt run folder, by default that of signoff sim for the cell's bench")
    parser.add_argument("--netlist", help="the extracted netlist, by default the one that the run simulated")
    parser.add_argument("--out", help="the report, by default under build/bench")
    args = parser.parse_args(argv)
    flop = flops[args.cell]
    folder = Path(args.run or f"build/signoff/ulsca.sim.{flop.bench}/spec/{flop.bench}/tt")
    out = Path(args.out or flop.out)
    try:
        agree, text = report(flop, Path(args.netlist or folder / "cells.spice"), folder, out.parent / f"{out.stem}_states")
    except (bench.BenchError, characterise.CharacteriseError, OSError) as error:
        print(f"hand power failed: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(text, end="")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
