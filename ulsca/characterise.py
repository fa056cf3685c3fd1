"""Characterises the library's cells from their extracted netlists and writes one Liberty file for each corner."""

import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import liberty
from .liberty import Group, Quoted, row_text

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")

# signoff's rig: the least settling time of a cell with a Liberty view, the slew of the edges that lead up
# to a measurement, its light load for abstol, and its transient options
STEP = 2e-9
QUICK = 50e-12
RIG_LOAD = 2e-15
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

# liberty's slew thresholds, as shares of the swing
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
FIRST_SLEW = 10e-12
SLEW_SPAN = (FIRST_SLEW, 2.56e-9)
SLEW_STEPS = 8
CONSTRAINT_POINTS = 3
TABLE_POINTS = 5
PUSH_OUT = 0.10
# a constraint that signoff does not simulate is judged disturbed at its figure moved by the larger of these toward less
# margin, so that near-zero and negative figures have a defined point
DISTURBED_SHARE = 0.30
DISTURBED_LEAST = 10e-12
GLITCH_MARGIN = 0.10
SETTLED = 0.10
RESOLUTION = 2e-12
# a flip-flop's constraint is confirmed at this longest step where it is in doubt, since signoff's step of a
# twentieth of the watched span left a ratioed output's end level 2 mV off
FINE_STEP = 1e-12
# a race nearer its limits than these, as shares of VDD and of the reference delay, is run again at FINE_STEP; the
# coarse step moved a ratioed level by 0.2 % of VDD and its delay by 0.06 % of the reference
LEVEL_DOUBT = 0.005
PUSH_OUT_DOUBT = 0.002
# a prescaler's constraint is confirmed at this longest step, since signoff's step of a twentieth of the watched
# span moved the merged cell's MC hold by 1.8 ps at tt and 2.9 ps at ss, and halving this one moved no MC figure by
# more than RESOLUTION
CONSTRAINT_STEP = 10e-12
MOST_STEPS = 12
FEWEST_TRIALS = 6
SESSION_MINUTES = 10

# leakage: the span after the edge that set a state, and tolerances far below its off currents, at which the mean
# current moves by less than 3 % when they are tightened tenfold
HELD_FROM = 1e-9
HELD_TO = 10e-9
HELD_OPTIONS = "klu method=gear reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-18 trtol=1"
# a held state's path puts its vectors this far apart, half a step, since every vector of a prescaler's path from
# power-up is run at HELD_OPTIONS
HELD_SPACING = 1e-9
# every source drives its pin through this resistance in a held state's run: with ideal sources the extracted
# capacitors between pins lie across them, and at HELD_OPTIONS ngspice cut its step below delmin at the corner of an
# edge on the way to a held state
HELD_SERIES = 1.0
# rising edges at MC = 1 ahead of a prescaler's synchronising sequence, which holds only from logic levels
WARM_UP = 1


class CharacteriseError(Exception):
    pass


# corners

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: tuple = ()


def read_config(path):
    """The configuration with its included files merged, as signoff reads it."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such configuration")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    included = config.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        other = read_config(ROOT / name)
        for key, value in other.items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = config[key] + value
            elif isinstance(value, dict) and isinstance(config.get(key), dict):
                config[key] = {**value, **config[key]}
            else:
                config.setdefault(key, value)
    config["path"] = str(path)
    return config


def corners(config):
    where = config.get("path", "the configuration")
    if config.get("kit") != KIT:
        raise CharacteriseError(f"{where}: kit is {config.get('kit')!r}; the characteriser knows only {KIT}")
    found = []
    for entry in config.get("corner", []):
        name = entry.get("name", "?")
        process = entry.get("process", name)
        if process not in PROCESSES:
            raise CharacteriseError(f"{where}: corner {name}: process {process!r} is not one of {', '.join(PROCESSES)}")
        for part in ("res", "cap", "hbt"):
            if entry.get(part, "typ") not in PASSIVES:
                raise CharacteriseError(f"{where}: corner {name}: {part} {entry.get(part)!r} is not one of {', '.join(PASSIVES)}")
        if "vdd" not in entry or "temp" not in entry:
            raise CharacteriseError(f"{where}: corner {name} needs vdd and temp")
        libs = entry.get("lib", [])
        if len(libs) != 1:
            raise CharacteriseError(f"{where}: corner {name} names {len(libs)} lib files; the characteriser writes exactly one")
        found.append(Corner(name, process, float(entry["vdd"]), float(entry["temp"]), Path(libs[0]).stem,
                            entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"),
                            tuple(entry.get("params", {}).items())))
    if not found:
        raise CharacteriseError(f"{where}: no [[corner]] with a lib")
    return found


def corner_library(name, folder="lib", config_path=None):
    """The Liberty file of a corner of the library's configuration, in lib/ or in build/lib."""
    chosen = [corner for corner in corners(read_config(config_path or ROOT / "signoff/ulsca.toml")) if corner.name == name]
    if len(chosen) != 1:
        raise CharacteriseError(f"the configuration has no corner {name}")
    return ROOT / folder / f"{chosen[0].library}.lib"


def model_lines(corner):
    """The kit's model sections, as signoff's re-simulation loads them."""
    if corner.process not in PROCESSES:
        raise CharacteriseError(f"corner {corner.name}: process {corner.process!r} is not one of {', '.join(PROCESSES)}")
    folder = f"{pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}",
                "DIO": f"dio_{corner.process if corner.process in ('ss', 'ff') else 'tt'}"}
    return [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()] + [f".include {folder}/sg13g2_bondpad.lib"]


def header(corner, spice):
    lines = model_lines(corner)
    lines += [f".option seed=1 {spice.get('options', '')}".rstrip(), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {name}={value}" for name, value in corner.params]
    lines += [f'.include "{ROOT / os.path.expandvars(path)}"' for path in spice.get("include", [])]
    return lines


def spiceinit(spice):
    root = pdk_root()
    osdi = sorted(Path(root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi] + [f"osdi '{ROOT / os.path.expandvars(path)}'" for path in spice.get("osdi", [])]
    lines += [f"setcs sourcepath = ( $sourcepath '{ROOT}' )", *map(str, spice.get("init", []))]
    return "\n".join(lines) + "\n"


def pdk_root():
    if not os.environ.get("PDK_ROOT"):
        raise CharacteriseError("PDK_ROOT is not set")
    return os.environ["PDK_ROOT"]


# cells

@dataclasses.dataclass(frozen=True)
class FlipFlop:
    """A positive-edge flip-flop whose output is the complement of the data it stored. A ratioed flip-flop draws a
    standing current in some states, which makes its energies hang on ngspice's exact time steps, so its trials follow
    signoff's rig to the step."""

    data: str = "D"
    clock: str = "CLK"
    output: str = "QN"
    loads: tuple = (1e-15, 32e-15)
    ratioed: bool = False

    @property
    def inputs(self):
        return [self.data, self.clock]

    @property
    def constrained(self):
        return self.data


@dataclasses.dataclass(frozen=True)
class Prescaler:
    """A 2/3 prescaler of two positive-edge inverting flip-flops with no reset. IQ1 and IQ2 are the data that the
    flip-flops stored, so their output nets are Q1 = !IQ1 and Q2 = !IQ2, and OUT = IQ2. A rising clock takes IQ1 = IQ2
    and, in the conventional cell, IQ2 = !IQ2 & (!IQ1 | MC). In the merged cell an NMOS on MC pulls flip-flop 1's
    output S3 low, and flip-flop 2 samples NOR(S3, Q2), so IQ2 = !IQ2 | (!IQ1 & !MC). MC = 1 divides by 2, MC = 0 by 3.
    flip_flops names the stage 1, stage 2 and output net of each flip-flop."""

    clock: str = "CLK"
    mode: str = "MC"
    output: str = "OUT"
    flip_flops: tuple = (("S1A", "S2A", "Q1"), ("S1B", "S2B", "Q2"))
    loads: tuple = (1e-15, 32e-15)
    ratioed: bool = False
    merged: bool = False

    @property
    def inputs(self):
        return [self.clock, self.mode]

    @property
    def constrained(self):
        return self.mode

    def next_state(self, state, mode):
        first, second = state
        if self.merged:
            return second, int(not second or (not first and not mode))
        return second, int(not second and (not first or mode))

    @property
    def reachable(self):
        """The states that a rising clock can lead to; the others occur only at power-up."""
        return tuple(sorted({self.next_state(state, mode) for state in ((0, 0), (0, 1), (1, 0), (1, 1)) for mode in (0, 1)}))

    @property
    def window(self):
        """{'setup': MC edge, 'hold': MC edge} of a cell whose MC must stand still from a setup before the clock's fall
        to a hold after the next rise, naming the MC edge that sets each side of that window, or None where MC is
        sampled at the rising edge alone. A merged cell's S3, once pulled low by MC while the clock is low, stays low
        until the next rising edge, so a fall of MC sets the window's lead and a rise its trail."""
        return {"setup": 0, "hold": 1} if self.merged else None

    def shown(self, mode):
        """The flip-flop outputs that show the stored state under this mode; MC = 1 holds a merged cell's S3 low."""
        return (1, 2) if not (self.merged and mode) else (2,)


CONVENTIONAL = Prescaler()
MERGED = Prescaler(flip_flops=(("S1A", "S2A", "S3"), ("S1B", "S2B", "Q2")), ratioed=True, merged=True)
CELLS = {"ulsca_tspc_dff": FlipFlop(), "ulsca_etspc_dff": FlipFlop(ratioed=True), "ulsca_div23_conv": CONVENTIONAL,
         "ulsca_div23_merged": MERGED}


def node(port):
    return re.sub(r"\W", "_", port.lower())


def read_netlist(path, name):
    """The ports of the .subckt NAME in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such netlist (run `signoff extract signoff/ulsca.toml {name}`)")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacteriseError(f"{path}: no .subckt {name}")


def inner_nodes(text, name, ports):
    """The nets of the .subckt NAME that are not its ports."""
    found, inside = set(), False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or words[0].startswith((".", "+")):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        found |= set(plain[:2] if words[0][0].lower() in "rcl" else plain[:-1])
    return sorted(net for net in found - set(ports) if net != "0")


def solvable(text):
    """signoff's copy of a netlist: resistors under 0.05 ohm raised, and no '#' in node names."""
    def raise_resistor(match):
        value = spice_number(match[2])
        return f"{match[1]}0.05" if value is not None and value < 0.05 else match[0]

    return re.sub(r"(?im)^(r\S* +\S+ +\S+ +)(\S+)", raise_resistor, text).replace("#", "_h")


def spice_number(word):
    scales = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", word.lower())
    return float(match[1]) * scales[match[2]] if match else None


def lef_area(cell, paths):
    for path in paths:
        if path.is_file():
            text = path.read_text()
            macro = re.search(rf"(?s)\bMACRO\s+{re.escape(cell)}\b(.*?)\bEND\s+{re.escape(cell)}\b", text)
            size = macro and re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1])
            if not size:
                raise CharacteriseError(f"{path}: no MACRO {cell} with a SIZE")
            return float(size[1]) * float(size[2])
    raise CharacteriseError(f"no LEF for {cell}: looked for {', '.join(str(path) for path in paths)}")


# stimulus

def ramp(slew):
    """How long a straight 0 to 100 % edge lasts whose SLEW_LOW to SLEW_HIGH slew is this."""
    return slew / (SLEW_HIGH - SLEW_LOW)


@dataclasses.dataclass
class Trial:
    """One transient run: the inputs start at `start`, then each edge crosses 50 % at its time. `initial` holds the
    .ic of inner nets, {net: volts}, and series the resistance through which each source drives its pin, or 0."""

    start: dict
    edges: list
    load: float
    watch: float
    end: float
    events: list
    measures: dict = dataclasses.field(default_factory=dict)
    optional: set = dataclasses.field(default_factory=set)
    info: dict = dataclasses.field(default_factory=dict)
    vectors: dict = dataclasses.field(default_factory=dict)
    initial: dict = dataclasses.field(default_factory=dict)
    options: str = ""
    step: float = 0.0
    series: float = 0.0

    @property
    def longest(self):
        """signoff's longest time step, a twentieth of the watched span."""
        return (self.end - self.watch) / 20

    @property
    def saved(self):
        """When the saved waveforms begin."""
        return max(0.0, self.watch - self.longest)


def trial(inputs, path, events, load, settle=STEP, spacing=STEP):
    """signoff's trial: the path's vectors spacing apart (a step, as signoff takes them) from the operating point of
    the first, then the events, each (pin, time after the first, slew). With no events, the last 0.5 ns of a spacing
    after the path is watched."""
    edges = [(pin, at * spacing, QUICK) for at in range(1, len(path)) for pin in inputs if path[at][pin] != path[at - 1][pin]]
    if not events:
        end = len(path) * spacing
        return Trial(dict(path[0]), edges, load, end - 0.5e-9, end, [])
    longest = max(ramp(slew) for _, _, slew in events)
    watch = (len(path) if len(path) > 1 else 0.02) * STEP
    first = watch + longest - min(offset for _, offset, _ in events)
    timed = [(pin, first + offset, slew) for pin, offset, slew in events]
    end = max(at for _, at, _ in edges + timed) + longest + settle
    return Trial(dict(path[0]), edges + timed, load, watch, end, timed)


def pwl(start, edges, pin, vdd, exact=False):
    """The source's points: the sum of each edge's ramp, clipped to the rails. exact rounds each corner to 0.1 fs
    as signoff's rig does, so that ngspice takes the same time steps."""
    shapes, level = [], start
    for _, at, slew in sorted(edge for edge in edges if edge[0] == pin):
        level = 1 - level
        half = ramp(slew) / 2
        begin, end = (round(at - half, 16), round(at + half, 16)) if exact else (at - half, at + half)
        shapes.append((begin, end, 1 if level else -1))
    times = sorted({0.0, *(time for shape in shapes for time in shape[:2])})

    def share(time):
        total = start
        for begin, end, sign in shapes:
            total += sign * min(1.0, max(0.0, (time - begin) / (end - begin)))
        return min(1.0, max(0.0, total))

    return " ".join(f"{time:.12g} {share(time) * vdd:.9g}" for time in times + [1e3])


# ngspice sessions

@dataclasses.dataclass
class Bench:
    """One cell at one corner: what a deck needs."""

    cell: str
    kind: FlipFlop
    corner: Corner
    netlist: Path
    ports: list
    folder: Path
    spice: dict
    nodes: tuple = ()

    @property
    def inputs(self):
        return self.kind.inputs

    def supply(self, port):
        if re.fullmatch(r"(?i)vdd\w*", port):
            return self.corner.vdd
        if re.fullmatch(r"(?i)(vss|gnd)\w*", port):
            return 0.0
        return None


_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
                    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit")
_FAILED = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
_MEASURED = re.compile(r"^\s*(m\d+_\w+)\s*=\s*(\S*)")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def deck(bench, trials, title):
    corner, kind = bench.corner, bench.kind
    names = {port: node(port) for port in bench.ports}
    lines = [f"* {bench.cell} at {corner.name}: {title}", *header(corner, bench.spice), f'.include "{bench.netlist}"',
             f"xdut {' '.join(names[port] for port in bench.ports)} {bench.cell}"]
    first = trials[0]
    exact = kind.ratioed
    sources = [(names[port], f"{bench.supply(port):.9g}") for port in bench.ports if bench.supply(port) is not None]
    sources += [(names[pin], f"pwl({pwl(first.start[pin], first.edges, pin, corner.vdd, exact)})") for pin in bench.inputs]
    for name, value in sources:
        if first.series:
            lines += [f"v{name} {name}_source 0 {value}", f"r{name} {name}_source {name} {first.series:g}"]
        else:
            lines.append(f"v{name} {name} 0 {value}")
    output = names[kind.output]
    lines += [f"cload_{output} {output} 0 {first.load:.9g}"]
    lines += [f".ic v({net})={volts:.9g}" for net, volts in first.initial.items()]
    abstol = RIG_LOAD * corner.vdd / STEP / 1000
    supplies = [names[port] for port in bench.ports if bench.supply(port) is not None]
    probes = [f"v({names[pin]})" for pin in bench.inputs + [kind.output]] + [f"i(v{name})" for name in [names[pin] for pin in bench.inputs] + supplies]
    probes += sorted({probe for one in trials for text in one.measures.values() for probe in re.findall(r"\bv\(xdut\.[^)]+\)", text)})
    lines += [f".option noinit {first.options or f'{OPTIONS} abstol={abstol:.3g}'}", ".control", f"save {' '.join(probes)}"]
    for at, one in enumerate(trials):
        if at:
            lines += [f"alter @v{names[pin]}[pwl] = [ {pwl(one.start[pin], one.edges, pin, corner.vdd, exact)} ]" for pin in bench.inputs]
            lines += [f"alter cload_{output} = {one.load:.9g}"]
        step = one.step or one.longest
        lines += [f"tran {step / 10:.6g} {one.end:.12g} {one.saved:.12g} {step:.6g}"]
        lines += [f"let m{at}_{name} = {text}" for name, text in one.vectors.items()]
        lines += [f"meas tran m{at}_{name} {text.format(trial=f'm{at}')}" for name, text in one.measures.items()]
        lines += ["destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def parse(text, trials, log):
    """[{name: value}] for each trial. A measure in optional may fail and is then None."""
    found, failed = [{} for _ in trials], set()
    for number, line in enumerate(text.splitlines(), 1):
        if (match := _FAILED.match(line)) and (name := (match[1] or match[2]).lower()).startswith("m"):
            failed.add(name)
            continue
        if _ERROR.search(line):
            raise CharacteriseError(f"{log}:{number}: ngspice: {line.strip()[:160]}")
        if not (match := _MEASURED.match(line)):
            continue
        name = match[1].lower()
        at, _, key = name[1:].partition("_")
        if not at.isdigit() or int(at) >= len(trials) or key not in trials[int(at)].measures:
            raise CharacteriseError(f"{log}:{number}: a measurement that no trial asked for: {line.strip()[:120]}")
        if not _NUMBER.fullmatch(match[2]) or not math.isfinite(float(match[2])):
            raise CharacteriseError(f"{log}:{number}: garbled measurement line: {line.strip()[:120]}")
        found[int(at)][key] = float(match[2])
    if not any(found):
        raise CharacteriseError(f"{log}: ngspice printed no measurement")
    for at, (one, values) in enumerate(zip(trials, found)):
        for key in one.measures:
            if key in values:
                continue
            if key in one.optional and f"m{at}_{key}" in failed:
                values[key] = None
            else:
                raise CharacteriseError(f"{log}: ngspice printed no measurement m{at}_{key}" + " (the measure failed)" * (f"m{at}_{key}" in failed))
    return found


def simulate(bench, trials, title, folder):
    """Run the trials in one ngspice session of one thread, in a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*"):
        stale.unlink()
    (folder / "deck.sp").write_text(deck(bench, trials, title))
    (folder / ".spiceinit").write_text(spiceinit(bench.spice))
    log = folder / "ngspice.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK=KIT, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=SESSION_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{log}: ngspice ran past {SESSION_MINUTES} minutes") from None
    log.write_text(done.stdout)
    results = parse(done.stdout, trials, log)
    if done.returncode:
        raise CharacteriseError(f"{log}: ngspice exited with {done.returncode}")
    return results


class Pool:
    """Runs every request of a round at once, spread over sessions and worker processes."""

    def __init__(self, jobs):
        self.jobs = jobs
        self.executor = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
        self.sessions = 0

    def drive(self, tasks):
        """Run generators that yield lists of (bench, trial) and receive their {name: value} results. A trial that
        several tasks ask for in one round is run once."""
        asked = {}
        for task in tasks:
            self._advance(task, None, asked)
        try:
            self._rounds(asked)
        except BaseException:
            self.executor.shutdown(wait=True, cancel_futures=True)
            raise

    def _rounds(self, asked):
        round_ = 0
        while asked:
            round_ += 1
            groups, wanted = {}, {}
            for task, requests in asked.items():
                for at, (bench, one) in enumerate(requests):
                    key = (bench.cell, bench.corner.name, signature(one))
                    if key not in wanted:
                        # .ic, the options and the sources hold for every run of a session, so each power-up state, each set of
                        # options and each source resistance has sessions of its own
                        group = (bench.cell, bench.corner.name, one.options, one.series, tuple(sorted(one.initial.items())))
                        groups.setdefault(group, (bench, []))[1].append((key, one))
                    wanted.setdefault(key, []).append((task, at))
            futures, answers = [], {task: [None] * len(requests) for task, requests in asked.items()}
            total = sum(len(items) for _, items in groups.values())
            for bench, items in groups.values():
                # about one session for each worker in a round, since each session first spends 0.2 s reading the models
                parts = max(1, min(-(-len(items) // FEWEST_TRIALS), round(self.jobs * len(items) / total)))
                for part in range(parts):
                    chunk = items[part::parts]
                    self.sessions += 1
                    folder = bench.folder / f"session{self.sessions:04d}"
                    futures.append((chunk, self.executor.submit(simulate, bench, [one for _, one in chunk], f"round {round_}", folder)))
            for chunk, future in futures:
                for (key, _), values in zip(chunk, future.result()):
                    for task, at in wanted[key]:
                        answers[task][at] = values
            current, asked = asked, {}
            for task in current:
                self._advance(task, answers[task], asked)

    def close(self):
        self.executor.shutdown(wait=True)

    @staticmethod
    def _advance(task, answer, asked):
        try:
            requests = task.send(answer)
        except StopIteration:
            return
        if not requests:
            raise CharacteriseError("a task asked for no trial")
        asked[task] = requests


def signature(one):
    return (tuple(sorted(one.start.items())), tuple(one.edges), one.load, one.watch, one.end,
            tuple(sorted(one.measures.items())), tuple(sorted(one.vectors.items())),
            tuple(sorted(one.initial.items())), one.options, one.step, one.series)


# measures

def crossing(net, volts, edge, which, since):
    return f"when v({net})={volts:.9g} {'rise' if edge else 'fall'}={which} from={since:.12g}"


def edge_measures(bench, one, edge, since):
    """The output's crossings of 50 % for delay and of 20 and 80 % for slew, first and last."""
    net, vdd = node(bench.kind.output), bench.corner.vdd
    one.measures |= {"d1": crossing(net, vdd / 2, edge, 1, since), "dn": crossing(net, vdd / 2, edge, "last", since)}
    low, high = (SLEW_LOW, SLEW_HIGH) if edge else (SLEW_HIGH, SLEW_LOW)
    one.measures |= {"a1": crossing(net, low * vdd, edge, 1, since), "an": crossing(net, low * vdd, edge, "last", since),
                     "b1": crossing(net, high * vdd, edge, 1, since), "bn": crossing(net, high * vdd, edge, "last", since)}


def charge_measures(bench, one, source):
    """The charge that a source delivers over the saved span, and its standing current at the end. ngspice's own
    meas integ resamples the current and misses a tenth of a short pulse at the trial's coarse steps, so the charge is
    the trapezoid sum over the simulated points, as signoff takes it."""
    one.vectors[f"qv_{source}"] = f"integ(i(v{source}))"
    one.measures |= {f"q_{source}": f"find {{trial}}_qv_{source} at={finish(one):.12g}",
                     f"i_{source}": f"find i(v{source}) at={finish(one):.12g}"}
    if bench.kind.ratioed:
        # the first saved point lands up to a step after the span opens, and a ratioed cell's standing current makes
        # the charge depend on it, so the end current comes off the span that was simulated
        one.vectors[f"sv_{source}"] = "time - time[0]"
        one.measures[f"s_{source}"] = f"find {{trial}}_sv_{source} at={finish(one):.12g}"


def finish(one):
    """A time just inside the end of the run, which rounding cannot put past its last point."""
    return one.end - 1e-13


def delivered(values, one, source):
    """Charge delivered by the source, less its standing current over the span that the charge covers."""
    span = values[f"s_{source}"] if f"s_{source}" in one.measures else finish(one) - one.saved
    return -(values[f"q_{source}"] - values[f"i_{source}"] * span)


def level_measures(bench, one, since, net=None, prefix=""):
    net = net or node(bench.kind.output)
    one.measures |= {f"{prefix}lo": f"min v({net}) from={since:.12g} to={finish(one):.12g}",
                     f"{prefix}hi": f"max v({net}) from={since:.12g} to={finish(one):.12g}",
                     f"{prefix}fin": f"find v({net}) at={finish(one):.12g}"}


def worst(values, key=None):
    """The greatest of the values, in whatever order they come."""
    values = list(values)
    if not values:
        raise CharacteriseError("no value to take the worst of")
    return max(values, key=key)


def least(values):
    values = list(values)
    if not values:
        raise CharacteriseError("no value to take the least of")
    return min(values)


def mean(values):
    values = list(values)
    if not values:
        raise CharacteriseError("no value to take the mean of")
    return sum(values) / len(values)


def search(failing, passing, steps, make, judge):
    """Task steps: bisection between a failing and a passing value, either way round, in a fixed number of steps.
    make(value) gives the requests for a probe and judge(value, trials, results) its verdict.
    Returns (the last passing value, whether any probe failed, whether any passed)."""
    failed = passed = False
    for _ in range(steps):
        middle = (failing + passing) / 2
        requests = make(middle)
        results = yield requests
        if judge(middle, [one for _, one in requests], results):
            passing, passed = middle, True
        else:
            failing, failed = middle, True
    return passing, failed, passed


def widening(low, high, make, judge, what, floor=None, most=2):
    """Task steps: bisect between low (failing) and high (passing), widening the bracket about its middle, but not
    below the floor, up to `most` times where no probe failed or none passed."""
    for widened in range(most + 1):
        if widened:
            middle, half = (low + high) / 2, (high - low)
            low, high = middle - half, middle + half
            if floor is not None and low < floor:
                low, high = floor, high + floor - low
        value, failed, passed = yield from search(low, high, steps_for(abs(high - low)), make, judge)
        if failed and passed:
            return value
    raise CharacteriseError(f"{what}: the search never {'failed' if not failed else 'passed'} between {low * 1e12:.0f} and {high * 1e12:.0f} ps")


def stepping(failing, step, make, judge, what, most=6, refine=3):
    """Task steps: from a failing value, probe at doubling distances until one passes, then bisect the last gap."""
    for _ in range(most):
        probe = failing + step
        requests = make(probe)
        if judge(probe, [one for _, one in requests], (yield requests)):
            value, _, _ = yield from search(failing, probe, refine, make, judge)
            return value
        failing, step = probe, 2 * step
    raise CharacteriseError(f"{what}: still failing at {failing * 1e12:.0f} ps")


def steps_for(span):
    return min(MOST_STEPS, max(6, math.ceil(math.log2(span / RESOLUTION))))


def round_down(value, digits=3):
    """The value cut, not rounded, to so many significant digits, so that a limit found to pass stays inside."""
    scale = 10 ** (math.floor(math.log10(value)) - digits + 1)
    return float(f"{math.floor(value / scale + 1e-9) * scale:.{digits}g}")


def geometric(first, last, count, digits=4):
    if count == 1:
        return [float(f"{last:.{digits}g}")]
    return [float(f"{first * (last / first) ** (at / (count - 1)):.{digits}g}") for at in range(count)]


# the flip-flop's sequences

def vector(kind, data, clock):
    return {kind.data: data, kind.clock: clock}


def stored_path(bench, stored, clock, data):
    """The path from power-up to a state that signoff's breadth-first search takes: a rising clock stores the
    output's level, the data then changes while the clock is still high, and the clock falls last."""
    captured = 1 - stored
    path = [vector(bench.kind, captured, 0), vector(bench.kind, captured, 1)]
    if data != captured:
        path.append(vector(bench.kind, data, 1))
    if clock == 0:
        path.append(vector(bench.kind, data, 0))
    return path


def switched_path(kind, stored, clock, data):
    """The path from power-up to a held state, in which the output switches at the edge that sets it, as it does in
    operation: a rising clock stores the other level, the data moves to its complement while the clock is still high,
    and the next rising clock stores this one. The data then moves to its own level while the clock is high, and the
    clock falls last. Every stored level can also follow an edge at which the output stands, and the switching edge
    is taken, since a standing output keeps the level that it floated to before the edge: after power-up that level
    lies short of VDD and leaves stage 2 higher than operation does, and a low output couples stage 2 above VDD."""
    captured = 1 - stored
    path = [vector(kind, stored, 0), vector(kind, stored, 1), vector(kind, captured, 1), vector(kind, captured, 0),
            vector(kind, captured, 1)]
    if data != captured:
        path.append(vector(kind, data, 1))
    if clock == 0:
        path.append(vector(kind, data, 0))
    return path


def settles(bench, values, level, prefix=""):
    """Whether the output ends no further than SETTLED of the swing from the rail of this level. Coupling may push a
    floating output past its rail, which is no loss."""
    vdd = bench.corner.vdd
    return values[f"{prefix}fin"] >= (1 - SETTLED) * vdd if level else values[f"{prefix}fin"] <= SETTLED * vdd


def deviation(bench, values, level, prefix=""):
    """How far an output that should stand at this level strays toward the other rail, as a share of the swing."""
    vdd = bench.corner.vdd
    return (vdd - values[f"{prefix}lo"]) / vdd if level else values[f"{prefix}hi"] / vdd


def delay_of(values, one):
    return None if values.get("dn") is None else values["dn"] - one.info["reference"]


def on_time(delay, limit):
    """Whether the output made its edge no later than PUSH_OUT of the reference delay's size after it. On a slow clock
    a ratioed output can cross 50 % before the clock does, and a negative reference still allows a later edge."""
    if delay is None or limit is None:
        return False
    return delay <= ((1 + PUSH_OUT) * limit if limit >= 0 else (1 - PUSH_OUT) * limit)


def reference_trial(bench, captured, stored, slew):
    """A rising clock edge long after the data settled: the delay and the glitch that the races are judged against."""
    one = trial(bench.inputs, stored_path(bench, stored, 0, captured), [(bench.kind.clock, 0.0, slew)], bench.kind.loads[0])
    since = one.events[0][1] - ramp(slew) / 2
    one.info = {"reference": one.events[0][1]}
    level_measures(bench, one, since)
    edge_measures(bench, one, 1 - captured, since)
    one.optional |= {"d1", "dn", "a1", "an", "b1", "bn"}
    return one


# the prescaler's sequences

def levels(kind, clock, mode):
    return {kind.clock: clock, kind.mode: mode}


def flip_flop_nets(bench):
    """[(stage 1, stage 2, output)] of each flip-flop, as the netlist spells them, for .ic and probes."""
    spelt = {net.lower(): net for net in bench.nodes}
    wanted = [net for nets in bench.kind.flip_flops for net in nets]
    if missing := [net for net in wanted if net.lower() not in spelt]:
        raise CharacteriseError(f"{bench.netlist}: .subckt {bench.cell} has no net {', '.join(missing)}")
    return [tuple(f"xdut.{spelt[net.lower()]}" for net in nets) for nets in bench.kind.flip_flops]


def stored_nets(bench):
    return [output for _, _, output in flip_flop_nets(bench)]


def power_up(bench, state, mode):
    """The .ic of every flip-flop node with the clock high, just after a rising edge stored this state. Stage 2 holds
    the stored data and the output its complement. Stage 1 holds the complement too, unless the data input is now
    high and pulls it low. An output that MC holds low starts low."""
    kind = bench.kind
    data = kind.next_state(state, mode)
    held = {}
    for at, ((first, second, output), stored, level) in enumerate(zip(flip_flop_nets(bench), state, data), 1):
        held |= {first: 0 if level else 1 - stored, second: stored, output: (1 - stored) * (at in kind.shown(mode))}
    return {net: level * bench.corner.vdd for net, level in held.items()}


def holding(bench, state, clock, mode):
    """(the .ic, the path) after which the cell holds this state with these inputs. The state is set with the clock
    high, and a clock that should be low falls once, which stores nothing but leaves the floating outputs where a
    falling clock leaves them in operation, past the rails by their coupling."""
    path = [levels(bench.kind, 1, mode)] + [levels(bench.kind, 0, mode)] * (not clock)
    return power_up(bench, state, mode), path


def prescaler_trial(bench, state, clock, mode, events, load):
    initial, path = holding(bench, state, clock, mode)
    one = trial(bench.inputs, path, events, load)
    one.initial = initial
    return one


def machine_state(kind, state, modes):
    """The prescaler's state after a rising clock edge at each MC level."""
    for mode in modes:
        state = kind.next_state(state, mode)
    return state


def synchronising(kind):
    """(MC levels, the state they lead to): the shortest sequence whose rising edges bring every state of the machine
    to one state, with MC = 1 tried first."""
    everything = frozenset(itertools.product((0, 1), repeat=2))
    queue, seen = [(everything, ())], {everything}
    while queue:
        states, modes = queue.pop(0)
        if len(states) == 1:
            return modes, next(iter(states))
        for mode in (1, 0):
            after = frozenset(kind.next_state(state, mode) for state in states)
            if after not in seen:
                seen.add(after)
                queue.append((after, modes + (mode,)))
    raise CharacteriseError(f"{kind}: no MC sequence brings every state to one")


def passes(kind, start, mode):
    """The states that the machine runs through from start with MC held at this level, in order, start last."""
    found, state = [], start
    for _ in range(4):
        state = kind.next_state(state, mode)
        found.append(state)
        if state == start:
            return found
    raise CharacteriseError(f"{kind}: state {start} does not return to itself with {kind.mode} = {mode}")


def edge_modes(kind, state, mode):
    """The MC level at each rising edge of the path to a held state, and the level that the clock ran at last."""
    synced, start = synchronising(kind)
    run = mode if state in passes(kind, start, mode) else 1 - mode
    cycle = passes(kind, start, run)
    if state not in cycle:
        raise CharacteriseError(f"{kind}: state {state} is on the cycle of neither {kind.mode} level")
    return (1,) * WARM_UP + synced + (run,) * (cycle.index(state) + 1), run


def reaching_path(kind, state, clock, mode):
    """The path from power-up to a held state, by clock edges alone. WARM_UP rising edges at MC = 1 bring the
    flip-flop outputs to the rails from the operating point at power-up, the synchronising MC sequence then brings
    every start state to one, and the clock runs on at one MC level until the state is entered, at least one edge, so
    that the last edge leaves a known state. That level is the held one where the machine passes the state at it,
    so that the last edges move the cell as divide-by-2 or divide-by-3 operation does, and the other level
    otherwise, with MC moving to the held level after the last edge. A state entered from more than one predecessor
    is thus entered from the one that precedes it at that level. The output switches at the last edge wherever a
    predecessor lets it: only the conventional cell's (0, 0) and the merged cell's (1, 1) are entered with OUT
    standing, and they have no other way in. MC moves only while the clock is high, never between a fall and the
    next rise, which keeps it out of the merged cell's window, and the clock falls last."""
    modes, run = edge_modes(kind, state, mode)
    path = [levels(kind, 0, modes[0])]
    for at, level in enumerate(modes):
        if at and level != modes[at - 1]:
            path.append(levels(kind, 1, level))
        if at:
            path.append(levels(kind, 0, level))
        path.append(levels(kind, 1, level))
    if mode != run:
        path.append(levels(kind, 1, mode))
    if not clock:
        path.append(levels(kind, 0, mode))
    return path


def expected_levels(kind, state, mode):
    """{measure prefix: level} of the output and of the flip-flop outputs that show the state under this mode."""
    return {"": state[1], **{f"q{at}_": 1 - state[at - 1] for at in kind.shown(mode)}}


def state_measures(bench, one, since):
    level_measures(bench, one, since)
    for at, net in enumerate(stored_nets(bench), 1):
        level_measures(bench, one, since, net, f"q{at}_")


def keeps(bench, values, state, mode, glitches=None, standing=()):
    """Whether every watched net ends at the state's level, and each that should stand strays by no more than
    GLITCH_MARGIN beyond its glitch in glitches."""
    wanted = expected_levels(bench.kind, state, mode)
    return (all(settles(bench, values, level, prefix) for prefix, level in wanted.items())
            and all(deviation(bench, values, wanted[prefix], prefix) <= glitches[prefix] + GLITCH_MARGIN for prefix in standing))


def switching_cases(kind, edge):
    """The reachable (state, mode) whose rising clock makes the output's edge."""
    return [(state, mode) for state in kind.reachable for mode in (0, 1) if state[1] != edge and kind.next_state(state, mode)[1] == edge]


def pulse_cases(kind):
    """One (state, mode) for each distinct move of the two flip-flops that switches the output."""
    found = {}
    for state in kind.reachable:
        for mode in (0, 1):
            after = kind.next_state(state, mode)
            if after[1] != state[1]:
                found.setdefault((state, after), (state, mode))
    return list(found.values())


def deciding_states(kind):
    """The reachable states in which MC decides the output's next level."""
    return [state for state in kind.reachable if kind.next_state(state, 0)[1] != kind.next_state(state, 1)[1]]


# tasks

def max_transition_task(bench, edge, found):
    """The largest clock slew of this edge at which the output keeps its state, by bisection on a log scale. Kept means
    that it ends within SETTLED of its rail, and that an output which should stand strays toward the other rail by no
    more than GLITCH_MARGIN beyond what it does at the fastest edge. In a TSPC flip-flop a rising clock dips a
    standing 1 at any speed, since the precharged S2 holds the last stage's pull-down on until S2 discharges."""
    kind, load = bench.kind, bench.kind.loads[0]
    cases = [(stored, data) for stored in (0, 1) for data in (0, 1)]

    def make(slew):
        requests = []
        for stored, data in cases:
            one = trial(bench.inputs, stored_path(bench, stored, 1 - edge, data), [(kind.clock, 0.0, slew)], load)
            expected = 1 - data if edge else stored
            one.info = {"expected": expected, "standing": expected == stored}
            level_measures(bench, one, one.events[0][1] - ramp(slew) / 2)
            requests.append((bench, one))
        return requests

    fastest = yield make(SLEW_SPAN[0])
    glitches = [deviation(bench, values, expected) for values, (stored, data) in zip(fastest, cases)
                for expected in [1 - data if edge else stored]]

    def judge(_, trials, results):
        return all(settles(bench, values, one.info["expected"])
                   and (not one.info["standing"] or deviation(bench, values, one.info["expected"]) <= glitch + GLITCH_MARGIN)
                   for one, values, glitch in zip(trials, results, glitches))

    low, high = (math.log(value) for value in SLEW_SPAN)
    value, failed, passed = yield from search(high, low, SLEW_STEPS, lambda scaled: make(math.exp(scaled)), judge)
    if not passed:
        raise CharacteriseError(f"{bench.cell} at {bench.corner.name}: the output loses its state at every "
                                f"{('falling', 'rising')[edge]} clock slew down to {SLEW_SPAN[0] * 1e12:g} ps")
    found[("fall", "rise")[edge]] = {"slew": math.exp(value), "bounded": failed,
                                     "glitch_at_fastest": max(glitch for glitch, (stored, data) in zip(glitches, cases)
                                                              if (1 - data if edge else stored) == stored)}


def arc_task(bench, edge, slews, loads, found):
    """Delay, slew and energy of the output's edge from the rising clock, over clock slew and load."""
    kind, vdd = bench.kind, bench.corner.vdd
    path = stored_path(bench, 1 - edge, 0, 1 - edge)
    requests = []
    for slew in slews:
        for load in loads:
            one = trial(bench.inputs, path, [(kind.clock, 0.0, slew)], load)
            one.info = {"reference": one.events[0][1]}
            edge_measures(bench, one, edge, one.watch)
            charge_measures(bench, one, node(supply_port(bench)))
            requests.append((bench, one))
    results = yield requests
    table = {"delay": [], "slew": [], "energy": []}
    for at, (one, values) in enumerate(zip((one for _, one in requests), results)):
        if at % len(loads) == 0:
            for rows in table.values():
                rows.append([])
        timed = timed_edge(values, one)
        if timed is None:
            raise CharacteriseError(f"{bench.cell} at {bench.corner.name}: {kind.output} never made its {('fall', 'rise')[edge]} "
                                    f"at clock slew {slews[at // len(loads)] * 1e12:g} ps, load {one.load * 1e15:g} fF")
        energy = vdd * delivered(values, one, node(supply_port(bench))) - (one.load * vdd ** 2 if edge else 0.0)
        for key, value in zip(("delay", "slew", "energy"), (*timed, energy)):
            table[key][-1].append(value)
    found[("fall", "rise")[edge]] = table


def timed_edge(values, one):
    """(delay, slew) by the last crossings, or None where the output never made the edge."""
    if any(values.get(key) is None for key in ("dn", "an", "bn")):
        return None
    return values["dn"] - one.info["reference"], abs(values["bn"] - values["an"])


def supply_port(bench):
    return next(port for port in bench.ports if bench.supply(port) == bench.corner.vdd and bench.supply(port))


def input_task(bench, slews, found):
    """Pin capacitance (charge over swing at the quick slew) and the energy of edges that leave the output standing."""
    kind, vdd = bench.kind, bench.corner.vdd
    supply = node(supply_port(bench))
    cases = {kind.data: [(1, stored_path(bench, 1, clock, 0)) for clock in (0, 1)] + [(0, stored_path(bench, 0, clock, 1)) for clock in (0, 1)],
             kind.clock: [(1, stored_path(bench, 1, 0, 0)), (1, stored_path(bench, 0, 0, 1)),
                          (0, stored_path(bench, 1, 1, 0)), (0, stored_path(bench, 0, 1, 1))]}
    requests = []
    for pin, paths in cases.items():
        for slew in [QUICK, *slews]:
            for edge, path in paths:
                requests.append((pin, edge, slew, path, True))
    requests += [(kind.clock, 1, QUICK, stored_path(bench, stored, 0, stored), False) for stored in (0, 1)]
    trials = []
    for pin, edge, slew, path, quiet in requests:
        one = trial(bench.inputs, path, [(pin, 0.0, slew)], kind.loads[0])
        one.info = {"pin": pin, "edge": edge, "slew": slew, "quiet": quiet}
        charge_measures(bench, one, node(pin))
        charge_measures(bench, one, supply)
        trials.append(one)
    results = yield [(bench, one) for one in trials]
    for pin in cases:
        runs = [(one, values) for one, values in zip(trials, results) if one.info["pin"] == pin]
        found[pin] = pin_figures(runs, pin, slews, vdd, supply)


def pin_figures(runs, pin, slews, vdd, supply):
    """Capacitance from the charge of the quick edges, and energy from the quiet edges at each slew."""
    quick = {edge: [abs(delivered(values, one, node(pin))) / vdd for one, values in runs
                    if one.info["slew"] == QUICK and one.info["edge"] == edge] for edge in (0, 1)}
    energy = {edge: [mean(vdd * delivered(values, one, supply) for one, values in runs
                          if one.info["quiet"] and one.info["slew"] == slew and one.info["edge"] == edge) for slew in slews]
              for edge in (0, 1)}
    return {"capacitance": mean(quick[0] + quick[1]), "rise_capacitance": mean(quick[1]), "fall_capacitance": mean(quick[0]),
            "span": [least(quick[0] + quick[1]), worst(quick[0] + quick[1])], "rise_energy": energy[1], "fall_energy": energy[0]}


def held_trial(bench, path, levels, nets=()):
    """The path run on to HELD_TO after its last edge, the one that set the state (or after the start, for a path of one
    vector): the supply's mean current from HELD_FROM to HELD_TO, and the levels of the output and of nets at both
    ends of that span. levels is {measure prefix: the level that net must hold}."""
    one = trial(bench.inputs, path, [], bench.kind.loads[0], spacing=HELD_SPACING)
    edge = (len(path) - 1) * HELD_SPACING
    one = dataclasses.replace(one, watch=edge + HELD_FROM, end=edge + HELD_TO, options=HELD_OPTIONS, series=HELD_SERIES,
                              info={"levels": levels})
    supply = node(supply_port(bench))
    one.measures = {"i": f"avg i(v{supply}) from={one.watch:.12g} to={finish(one):.12g}"}
    for prefix, net in [("", node(bench.kind.output)), *nets]:
        one.measures |= {f"{prefix}first": f"find v({net}) at={one.watch:.12g}", f"{prefix}fin": f"find v({net}) at={finish(one):.12g}"}
    return one


def held(bench, values, one):
    """Whether each watched net stands within SETTLED of its rail at both ends of the span."""
    return all(settles(bench, values, level, prefix) and settles(bench, {f"{prefix}fin": values[f"{prefix}first"]}, level, prefix)
               for prefix, level in one.info["levels"].items())


def leakage_task(bench, found):
    """Static power of each input level and stored value: the supply's mean current over a span from 1 to 10 ns after
    the edge that set the state, while the output holds it. Each state is reached by switched_path, so that the output
    switched at the rising edge that stored it. A ratioed state's fighting current is part of it."""
    kind, vdd = bench.kind, bench.corner.vdd
    states = [(data, clock, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]
    trials = [held_trial(bench, switched_path(kind, stored, clock, data), {"": stored}) for data, clock, stored in states]
    results = yield [(bench, one) for one in trials]
    for (data, clock, stored), one, values in zip(states, trials, results):
        when = " & ".join(f"{'' if level else '!'}{pin}" for pin, level in ((kind.data, data), (kind.clock, clock), (kind.output, stored)))
        if not held(bench, values, one):
            raise CharacteriseError(f"{bench.cell} at {bench.corner.name}: {when} is not held from {HELD_FROM * 1e9:g} to "
                                    f"{HELD_TO * 1e9:g} ns after the edge that set it ({kind.output} {values['first']:.3f} V, then {values['fin']:.3f} V)")
        found[when] = {"watts": -vdd * values["i"]}


def constraint_task(bench, kind_name, data_edge, clock_slew, data_slew, found, key):
    """Setup or hold of a data edge against the rising clock: the least gap at which the output ends right with its
    delay pushed out by at most PUSH_OUT. Where the output should stand, its glitch may grow by at most GLITCH_MARGIN;
    that race is checked at the switching race's figure and searched on from there only if it fails. The references
    are the races themselves with the data a whole STEP clear of the clock, so that the stored state meets the clock
    edge as it does in a race. Where the switching race at the figure lies so near its limits that the coarse step
    may have decided it (doubtful), the figure is confirmed at FINE_STEP against a reference at that step, and searched
    on from there if it fails."""
    kind = bench.kind
    captured = data_edge if kind_name == "setup" else 1 - data_edge
    expected = 1 - captured
    what = f"{bench.cell} at {bench.corner.name}: the {kind_name} of {kind.data} {('fall', 'rise')[data_edge]}"

    def make(gap, switching, step=0.0):
        path = stored_path(bench, captured if switching else expected, 0, 1 - data_edge)
        if kind_name == "setup":
            events = [(kind.data, 0.0, data_slew), (kind.clock, gap, clock_slew)]
        else:
            events = [(kind.clock, 0.0, clock_slew), (kind.data, gap, data_slew)]
        one = dataclasses.replace(trial(bench.inputs, path, events, bench.kind.loads[0]), step=step)
        since = min(at - ramp(slew) / 2 for _, at, slew in one.events)
        one.info = {"reference": next(at for pin, at, _ in one.events if pin == kind.clock), "switching": switching}
        level_measures(bench, one, since)
        if switching:
            edge_measures(bench, one, expected, since)
            one.optional |= {"d1", "dn", "a1", "an", "b1", "bn"}
        return [(bench, one)]

    def references(step=0.0):
        requests = make(STEP, True, step) + make(STEP, False, step)
        values = yield requests
        if not all(settles(bench, entry, expected) for entry in values) or delay_of(values[0], requests[0][1]) is None:
            raise CharacteriseError(f"{what}: the clock edge alone leaves the output wrong")
        return delay_of(values[0], requests[0][1]), deviation(bench, values[1], expected)

    def judging(limit, glitch):
        def judge(_, trials, results):
            one, values = trials[0], results[0]
            if not settles(bench, values, expected):
                return False
            if one.info["switching"]:
                return on_time(delay_of(values, one), limit)
            return deviation(bench, values, expected) <= glitch + GLITCH_MARGIN
        return judge

    limit, glitch = yield from references()
    judge = judging(limit, glitch)
    span = (ramp(clock_slew) + ramp(data_slew)) / 4 + 150e-12
    value = yield from widening(-span, span, lambda gap: make(gap, True), judge, what)
    requests = make(value, False)
    if not judge(value, [requests[0][1]], (yield requests)):
        value = yield from stepping(value, 4 * RESOLUTION, lambda gap: make(gap, False), judge, what + " with the output standing")

    requests = make(value, True)
    coarse, = yield requests
    if doubtful(bench, coarse, requests[0][1], expected, limit):
        fine = judging(*(yield from references(FINE_STEP)))
        requests = make(value, True, FINE_STEP)
        if not fine(value, [requests[0][1]], (yield requests)):
            value = yield from stepping(value, RESOLUTION, lambda gap: make(gap, True, FINE_STEP), fine, what + " at the fine step")
    found[key] = value


def disturbed(figure):
    """A setup or hold moved to its disturbed point, by the larger of DISTURBED_SHARE of its magnitude and
    DISTURBED_LEAST toward less margin: later data for a setup, earlier for a hold, a smaller figure in both."""
    return figure - max(DISTURBED_SHARE * abs(figure), DISTURBED_LEAST)


def doubtful(bench, values, one, expected, limit):
    """Whether a switching race that passes lies so near the level or the push-out limit that signoff's coarse step
    may have decided it: its end level within LEVEL_DOUBT of the SETTLED bound, or its delay within PUSH_OUT_DOUBT of
    the reference's size of the PUSH_OUT bound."""
    vdd, delay = bench.corner.vdd, delay_of(values, one)
    bound = (1 - SETTLED) * vdd if expected else SETTLED * vdd
    if abs(values["fin"] - bound) < LEVEL_DOUBT * vdd or delay is None or limit is None:
        return True
    allowed = limit + PUSH_OUT * abs(limit)
    return allowed - delay < PUSH_OUT_DOUBT * abs(limit)


def pulse_task(bench, high, slew, data, found, key):
    """The least clock pulse, high or low, after which the output takes the new value with its delay pushed out by at most PUSH_OUT."""
    kind = bench.kind
    path = stored_path(bench, data, 0 if high else 1, data)
    expected = 1 - data

    def make(width):
        one = trial(bench.inputs, path, [(kind.clock, 0.0, slew), (kind.clock, width, slew)], kind.loads[0])
        rise = one.events[0][1] if high else one.events[1][1]
        since = one.events[0][1] - ramp(slew) / 2
        one.info = {"reference": rise}
        level_measures(bench, one, since)
        edge_measures(bench, one, expected, since)
        one.optional |= {"d1", "dn", "a1", "an", "b1", "bn"}
        return [(bench, one)]

    requests = [(bench, reference_trial(bench, data, data, slew))]
    reference, = yield requests
    limit = delay_of(reference, requests[0][1])
    if not settles(bench, reference, expected) or limit is None:
        raise CharacteriseError(f"{bench.cell} at {bench.corner.name}: the clock edge alone leaves the output wrong")

    def judge(_, trials, results):
        delay = delay_of(results[0], trials[0])
        return settles(bench, results[0], expected) and on_time(delay, limit)

    span = ramp(slew) + 250e-12
    found[key] = yield from widening(0.0, span, make, judge, f"{bench.cell} at {bench.corner.name}: the {'high' if high else 'low'} pulse", floor=0.0)


def prescaler_max_transition_task(bench, edge, found):
    """As for the flip-flop, from every reachable state and mode, judged on the output and on both flip-flop outputs,
    since a flip-flop that loses its state may not show at the output until the next edge. A falling edge follows a
    rising one of the same slew that stores the state, since max_transition holds for both edges at once: a state set
    by .ic alone kept its stage-3 output through a slower fall than the same state stored by a slow rising edge."""
    kind, load = bench.kind, bench.kind.loads[0]
    cases = [(state, mode) for state in kind.reachable for mode in (0, 1)]

    def make(slew):
        requests = []
        for state, mode in cases:
            after = kind.next_state(state, mode)
            if edge:
                one = prescaler_trial(bench, state, 0, mode, [(kind.clock, 0.0, slew)], load)
                before = state
            else:
                one = prescaler_trial(bench, state, 0, mode, [(kind.clock, 0.0, slew), (kind.clock, STEP, slew)], load)
                before = after
            before, wanted = expected_levels(kind, before, mode), expected_levels(kind, after, mode)
            one.info = {"after": after, "mode": mode, "standing": [prefix for prefix in wanted if before[prefix] == wanted[prefix]]}
            state_measures(bench, one, one.events[-1][1] - ramp(slew) / 2)
            requests.append((bench, one))
        return requests

    requests = make(SLEW_SPAN[0])
    fastest = yield requests
    glitches = [{prefix: deviation(bench, values, level, prefix) for prefix, level in expected_levels(kind, one.info["after"], one.info["mode"]).items()}
                for (_, one), values in zip(requests, fastest)]

    def judge(_, trials, results):
        return all(keeps(bench, values, one.info["after"], one.info["mode"], glitch, one.info["standing"])
                   for one, values, glitch in zip(trials, results, glitches))

    low, high = (math.log(value) for value in SLEW_SPAN)
    value, failed, passed = yield from search(high, low, SLEW_STEPS, lambda scaled: make(math.exp(scaled)), judge)
    if not passed:
        raise CharacteriseError(f"{bench.cell} at {bench.corner.name}: the cell loses its state at every "
                                f"{('falling', 'rising')[edge]} clock slew down to {SLEW_SPAN[0] * 1e12:g} ps")
    found[("fall", "rise")[edge]] = {"slew": math.exp(value), "bounded": failed,
                                     "glitch_at_fastest": worst(glitch[prefix] for glitch, (_, one) in zip(glitches, requests) for prefix in one.info["standing"])}


def prescaler_arc_task(bench, edge, slews, loads, found):
    """Delay, slew and energy of the output's edge from the rising clock, over clock slew and load. Liberty's arc names
    no side state, so delay and slew are the worst of the states and modes that make the edge, and energy their mean."""
    kind, vdd = bench.kind, bench.corner.vdd
    supply = node(supply_port(bench))
    cases = switching_cases(kind, edge)
    requests = []
    for slew in slews:
        for load in loads:
            for state, mode in cases:
                one = prescaler_trial(bench, state, 0, mode, [(kind.clock, 0.0, slew)], load)
                one.info = {"reference": one.events[0][1]}
                edge_measures(bench, one, edge, one.watch)
                charge_measures(bench, one, supply)
                requests.append((bench, one))
    results = iter(zip((one for _, one in requests), (yield requests)))
    table = {"delay": [], "slew": [], "energy": []}
    for slew in slews:
        for rows in table.values():
            rows.append([])
        for load in loads:
            timed, energies = [], []
            for state, mode in cases:
                one, values = next(results)
                if (edge_time := timed_edge(values, one)) is None:
                    raise CharacteriseError(f"{bench.cell} at {bench.corner.name}: {kind.output} never made its {('fall', 'rise')[edge]} "
                                            f"from state {state} with {kind.mode}={mode} at clock slew {slew * 1e12:g} ps, load {load * 1e15:g} fF")
                timed.append(edge_time)
                energies.append(vdd * delivered(values, one, supply) - (load * vdd ** 2 if edge else 0.0))
            table["delay"][-1].append(worst(delay for delay, _ in timed))
            table["slew"][-1].append(worst(edge_slew for _, edge_slew in timed))
            table["energy"][-1].append(mean(energies))
    found[("fall", "rise")[edge]] = table


def prescaler_input_task(bench, slews, found):
    """Pin capacitance (charge over swing at the quick slew, from every reachable state with the clock low and high)
    and the energy of edges that leave the output standing."""
    kind, vdd = bench.kind, bench.corner.vdd
    supply = node(supply_port(bench))
    cases = []
    for state in kind.reachable:
        for mode in (0, 1):
            cases.append((kind.clock, 1, state, 0, mode, kind.next_state(state, mode)[1] == state[1]))
            cases.append((kind.clock, 0, state, 1, mode, True))
        for clock in (0, 1):
            cases += [(kind.mode, 1, state, clock, 0, True), (kind.mode, 0, state, clock, 1, True)]
    runs = [(case, QUICK) for case in cases] + [(case, slew) for case in cases if case[-1] for slew in slews]
    trials = []
    for (pin, edge, state, clock, mode, quiet), slew in runs:
        one = prescaler_trial(bench, state, clock, mode, [(pin, 0.0, slew)], kind.loads[0])
        one.info = {"pin": pin, "edge": edge, "slew": slew, "quiet": quiet}
        charge_measures(bench, one, node(pin))
        charge_measures(bench, one, supply)
        trials.append(one)
    results = yield [(bench, one) for one in trials]
    for pin in kind.inputs:
        runs = [(one, values) for one, values in zip(trials, results) if one.info["pin"] == pin]
        found[pin] = pin_figures(runs, pin, slews, vdd, supply)


def prescaler_leakage_task(bench, found):
    """Static power of each input level and reachable state, as for the flip-flop, from 1 to 10 ns after the last
    input moved on reaching_path, whose clock edges from power-up enter the state as operation does. Liberty's when
    can name pins only, so states that show the same output share one entry, the mean of theirs."""
    kind, vdd = bench.kind, bench.corner.vdd
    states = [(clock, mode, state) for clock in (0, 1) for mode in (0, 1) for state in kind.reachable]
    nets = [(f"q{at}_", net) for at, net in enumerate(stored_nets(bench), 1)]
    trials = []
    for clock, mode, state in states:
        shown = expected_levels(kind, state, mode)
        watched = [(prefix, net) for prefix, net in nets if prefix in shown]
        trials.append(held_trial(bench, reaching_path(kind, state, clock, mode), shown, watched))
    results = yield [(bench, one) for one in trials]
    shared = {}
    for (clock, mode, state), one, values in zip(states, trials, results):
        when = " & ".join(f"{'' if level else '!'}{pin}" for pin, level in ((kind.clock, clock), (kind.mode, mode), (kind.output, state[1])))
        if not held(bench, values, one):
            raise CharacteriseError(f"{bench.cell} at {bench.corner.name}: state {state} with {when} is not held from "
                                    f"{HELD_FROM * 1e9:g} to {HELD_TO * 1e9:g} ns after it was set")
        shared.setdefault(when, []).append(-vdd * values["i"])
    for when, entries in shared.items():
        found[when] = {"watts": mean(entries)}


def clock_phase(slew):
    """The time from one clock edge's 50 % point to the next in a prescaler's constraint trial: STEP, or half a STEP
    past the end of a ramp of this slew where that is longer."""
    return max(STEP, ramp(slew) + STEP / 2)


def prescaler_constraint_task(bench, kind_name, mode_edge, clock_slew, mode_slew, found, key):
    """Setup or hold of an MC edge against the clock edge that times it, in each state where MC decides the output's
    next level, by the flip-flop's rule: where the output switches, its delay is pushed out by at most PUSH_OUT, and
    where it stands, its glitch grows by at most GLITCH_MARGIN. The worst of those states. Every clock edge of the trial
    has the table's clock slew, as a clock net of that slew gives in operation: the state is stored from its
    predecessor by a rising edge, the clock then stays high, and after its fall low, each for clock_phase, and the timed
    edge is the fall or the next rise. A state set by .ic, or a clock that falls at QUICK ahead of the timed rise,
    leaves the floating S3 and Q2 of a merged cell off the levels that operation leaves. The search runs at signoff's
    step, and its figure is confirmed at CONSTRAINT_STEP against a reference at that step, and searched on from there
    if it fails."""
    kind, load = bench.kind, bench.kind.loads[0]
    captured = mode_edge if kind_name == "setup" else 1 - mode_edge
    falling = kind.window is not None and kind_name == "setup"
    phase = clock_phase(clock_slew)
    clock_edges = [(kind.clock, 0.0, clock_slew)] + [(kind.clock, phase, clock_slew)] * falling
    storing = [(kind.clock, -phase, clock_slew)] if falling else [(kind.clock, -2 * phase, clock_slew), (kind.clock, -phase, clock_slew)]
    limits = []
    for state in deciding_states(kind):
        expected = kind.next_state(state, captured)[1]
        switching = expected != state[1]
        what = (f"{bench.cell} at {bench.corner.name}: the {kind_name} of {kind.mode} {('fall', 'rise')[mode_edge]} "
                f"against the {'falling' if falling else 'rising'} clock from state {state}")
        before = [earlier for earlier in kind.reachable if all(kind.next_state(earlier, mode) == state for mode in (0, 1))]
        if not before:
            raise CharacteriseError(f"{what}: no state leads to it with MC at either level")
        start = before[0]

        def make(gap, step=0.0, start=start, expected=expected, switching=switching):
            shift, mode_at = (gap, 0.0) if kind_name == "setup" else (0.0, gap)
            early = [(pin, shift + at, slew) for pin, at, slew in storing]
            timed = [(pin, shift + at, slew) for pin, at, slew in clock_edges] + [(kind.mode, mode_at, mode_slew)]
            one = dataclasses.replace(prescaler_trial(bench, start, 0, 1 - mode_edge, early + timed, load), step=step)
            since = min(at - ramp(slew) / 2 for _, at, slew in one.events[len(early):])
            one.info = {"reference": max(at for pin, at, _ in one.events if pin == kind.clock)}
            level_measures(bench, one, since)
            if switching:
                edge_measures(bench, one, expected, since)
                one.optional |= {"d1", "dn", "a1", "an", "b1", "bn"}
            return [(bench, one)]

        def references(step=0.0, start=start, expected=expected, switching=switching, what=what):
            one = dataclasses.replace(prescaler_trial(bench, start, 0, captured, storing + clock_edges, load), step=step)
            one.info = {"reference": one.events[-1][1]}
            since = one.events[len(storing)][1] - ramp(clock_slew) / 2
            level_measures(bench, one, since)
            edge_measures(bench, one, expected, since)
            one.optional |= {"d1", "dn", "a1", "an", "b1", "bn"}
            values, = yield [(bench, one)]
            limit = delay_of(values, one)
            if not settles(bench, values, expected) or switching and limit is None:
                raise CharacteriseError(f"{what}: the clock edge alone leaves the output wrong")
            return limit, deviation(bench, values, expected)

        def judging(limit, glitch, expected=expected, switching=switching):
            def judge(_, trials, results):
                one, values = trials[0], results[0]
                if not settles(bench, values, expected):
                    return False
                if switching:
                    return on_time(delay_of(values, one), limit)
                return deviation(bench, values, expected) <= glitch + GLITCH_MARGIN
            return judge

        judge = judging(*(yield from references()))
        span = (ramp(clock_slew) + ramp(mode_slew)) / 4 + 150e-12
        value = yield from widening(-span, span, make, judge, what)

        fine = judging(*(yield from references(CONSTRAINT_STEP)))
        requests = make(value, CONSTRAINT_STEP)
        if not fine(value, [requests[0][1]], (yield requests)):
            value = yield from stepping(value, RESOLUTION, lambda gap: make(gap, CONSTRAINT_STEP), fine, what + " at the confirming step")
        limits.append(value)
    found[key] = worst(limits)


def prescaler_pulse_task(bench, high, slew, case, found, key):
    """The least clock pulse, high or low, after which the output takes its new value with its delay pushed out by at
    most PUSH_OUT and both flip-flop outputs end at their new levels."""
    kind, load = bench.kind, bench.kind.loads[0]
    state, mode = case
    after = kind.next_state(state, mode)

    def make(width):
        one = prescaler_trial(bench, state, 0 if high else 1, mode, [(kind.clock, 0.0, slew), (kind.clock, width, slew)], load)
        one.info = {"reference": one.events[0][1] if high else one.events[1][1]}
        since = one.events[0][1] - ramp(slew) / 2
        state_measures(bench, one, since)
        edge_measures(bench, one, after[1], since)
        one.optional |= {"d1", "dn", "a1", "an", "b1", "bn"}
        return [(bench, one)]

    reference = prescaler_trial(bench, state, 0, mode, [(kind.clock, 0.0, slew)], load)
    reference.info = {"reference": reference.events[0][1]}
    state_measures(bench, reference, reference.events[0][1] - ramp(slew) / 2)
    edge_measures(bench, reference, after[1], reference.watch)
    reference.optional |= {"d1", "dn", "a1", "an", "b1", "bn"}
    values, = yield [(bench, reference)]
    limit = delay_of(values, reference)
    if not keeps(bench, values, after, mode) or limit is None:
        raise CharacteriseError(f"{bench.cell} at {bench.corner.name}: the clock edge alone leaves the state wrong from {state}")

    def judge(_, trials, results):
        delay = delay_of(results[0], trials[0])
        return keeps(bench, results[0], after, mode) and on_time(delay, limit)

    span = ramp(slew) + 250e-12
    what = f"{bench.cell} at {bench.corner.name}: the {'high' if high else 'low'} pulse from state {state}"
    found[key] = yield from widening(0.0, span, make, judge, what, floor=0.0)


# liberty

def ns(seconds):
    return seconds * 1e9


def ff(farads):
    return farads * 1e15


def fj(joules):
    return joules * 1e15


def table_group(kind, template, index_1, rows, index_2=None, scale=ns):
    group = Group(kind, template).complex("index_1", row_text(index_1))
    if index_2 is not None:
        group.complex("index_2", row_text(index_2))
    return group.complex("values", *(row_text([scale(value) for value in row]) for row in rows))


def library_group(corner, cells):
    """The whole library of one corner: header, templates and cells."""
    top = Group("library", corner.library)
    top.set("comment", Quoted("Ulsca TSPC slices, characterised from the extracted netlists by ulsca.characterise"))
    top.set("delay_model", "table_lookup")
    top.complex("technology", "cmos")
    top.set("time_unit", Quoted("1ns")).set("voltage_unit", Quoted("1V")).set("current_unit", Quoted("1uA"))
    top.set("pulling_resistance_unit", Quoted("1kohm")).set("leakage_power_unit", Quoted("1pW"))
    top.complex("capacitive_load_unit", 1, "ff")
    top.set("nom_process", 1).set("nom_temperature", corner.temp).set("nom_voltage", corner.vdd)
    top.complex("voltage_map", "VDD", corner.vdd).complex("voltage_map", "VSS", 0)
    for edge in ("rise", "fall"):
        top.set(f"input_threshold_pct_{edge}", 50).set(f"output_threshold_pct_{edge}", 50)
        top.set(f"slew_lower_threshold_pct_{edge}", round(100 * SLEW_LOW)).set(f"slew_upper_threshold_pct_{edge}", round(100 * SLEW_HIGH))
    top.set("slew_derate_from_library", 1)
    top.set("default_cell_leakage_power", 0).set("default_fanout_load", 1)
    top.set("default_inout_pin_cap", 0).set("default_input_pin_cap", 0).set("default_output_pin_cap", 0)
    top.set("default_max_transition", ns(min(cell["max_transition"] for cell in cells.values())))
    top.set("default_operating_conditions", corner.library)
    top.add(Group("operating_conditions", corner.library).set("process", 1).set("temperature", corner.temp).set("voltage", corner.vdd)
            .set("tree_type", "balanced_tree"))
    templates = {}
    for name, cell in cells.items():
        templates[f"delay_{name}"] = ("lu_table_template", [("input_net_transition", cell["slews"]), ("total_output_net_capacitance", cell["loads"])])
        templates[f"constraint_{name}"] = ("lu_table_template", [("related_pin_transition", cell["clock_slews"]),
                                                                  ("constrained_pin_transition", cell["constraint_slews"])])
        templates[f"pulse_{name}"] = ("lu_table_template", [("related_pin_transition", cell["constraint_slews"])])
        templates[f"energy_{name}"] = ("power_lut_template", [("input_transition_time", cell["slews"]), ("total_output_net_capacitance", cell["loads"])])
        templates[f"pin_energy_{name}"] = ("power_lut_template", [("input_transition_time", cell["slews"])])
    for name, (kind, axes) in templates.items():
        group = Group(kind, name)
        for at, (variable, _) in enumerate(axes, 1):
            group.set(f"variable_{at}", variable)
        for at, (variable, index) in enumerate(axes, 1):
            group.complex(f"index_{at}", row_text([ff(value) if "capacitance" in variable else ns(value) for value in index]))
        top.add(group)
    for name, cell in cells.items():
        top.add(cell_group(name, cell))
    return top


def cell_group(name, cell):
    kind = cell["kind"]
    slews, loads, constraint_slews = cell["slews"], cell["loads"], cell["constraint_slews"]
    loads_ff = [ff(load) for load in loads]
    group = Group("cell", name).set("area", round(cell["area"], 4))
    group.set("cell_leakage_power", round(mean(state["watts"] for state in cell["leakage"].values()) * 1e12, 4))
    for when, state in cell["leakage"].items():
        group.add(Group("leakage_power").set("when", Quoted(when)).set("value", round(state["watts"] * 1e12, 4)).set("related_pg_pin", "VDD"))
    group.add(Group("pg_pin", "VDD").set("voltage_name", "VDD").set("pg_type", "primary_power"))
    group.add(Group("pg_pin", "VSS").set("voltage_name", "VSS").set("pg_type", "primary_ground"))
    group.add(storage_group(kind))

    def input_pin(pin, clock):
        found = cell["inputs"][pin]
        one = Group("pin", pin).set("direction", "input").set("related_power_pin", "VDD").set("related_ground_pin", "VSS")
        if clock:
            one.set("clock", "true")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            one.set(key, round(ff(found[key]), 5))
        one.set("max_transition", ns(cell["max_transition"]))
        one.add(Group("internal_power").set("related_pg_pin", "VDD")
                .add(table_group("rise_power", f"pin_energy_{name}", [ns(slew) for slew in slews], [found["rise_energy"]], scale=fj))
                .add(table_group("fall_power", f"pin_energy_{name}", [ns(slew) for slew in slews], [found["fall_energy"]], scale=fj)))
        return one

    data = input_pin(kind.constrained, False)
    for kind_name in ("setup", "hold"):
        timing = Group("timing").set("related_pin", Quoted(kind.clock)).set("timing_type", f"{kind_name}_{clock_edge(kind, kind_name)}")
        for edge in ("rise", "fall"):
            timing.add(table_group(f"{edge}_constraint", f"constraint_{name}", [ns(slew) for slew in cell["clock_slews"]],
                                   cell[kind_name][edge], [ns(slew) for slew in constraint_slews]))
        data.add(timing)
    clock = input_pin(kind.clock, True)
    pulse = Group("timing").set("related_pin", Quoted(kind.clock)).set("timing_type", "min_pulse_width")
    for edge, level in (("rise", "high"), ("fall", "low")):
        pulse.add(table_group(f"{edge}_constraint", f"pulse_{name}", [ns(slew) for slew in constraint_slews], [cell["pulse"][level]]))
    clock.add(pulse)
    output = Group("pin", kind.output).set("direction", "output").set(*output_function(kind))
    output.set("related_power_pin", "VDD").set("related_ground_pin", "VSS").set("max_capacitance", round(loads_ff[-1], 4))
    timing = Group("timing").set("related_pin", Quoted(kind.clock)).set("timing_type", "rising_edge")
    power = Group("internal_power").set("related_pin", Quoted(kind.clock)).set("related_pg_pin", "VDD")
    slews_ns = [ns(slew) for slew in slews]
    for edge in ("rise", "fall"):
        arc = cell["arcs"][edge]
        timing.add(table_group(f"cell_{edge}", f"delay_{name}", slews_ns, arc["delay"], loads_ff))
        timing.add(table_group(f"{edge}_transition", f"delay_{name}", slews_ns, arc["slew"], loads_ff))
        power.add(table_group(f"{edge}_power", f"energy_{name}", slews_ns, arc["energy"], loads_ff, scale=fj))
    output.add(timing, power)
    group.add(data, clock, output)
    return group


def clock_edge(kind, kind_name):
    """The clock edge that a setup or hold is timed against: a windowed prescaler's setup against the falling clock,
    which opens its window, every other against the rising clock."""
    return "falling" if isinstance(kind, Prescaler) and kind.window is not None and kind_name == "setup" else "rising"


def storage_group(kind):
    """The flip-flop's ff group, or the prescaler's statetable with a row for every state and mode."""
    if isinstance(kind, FlipFlop):
        return Group("ff", "IQ, IQN").set("clocked_on", Quoted(kind.clock)).set("next_state", Quoted(kind.data))
    letter = "LH"
    rows = [f"R {letter[mode]} : {letter[first]} {letter[second]} : {' '.join(letter[level] for level in kind.next_state((first, second), mode))}"
            for mode in (0, 1) for first in (0, 1) for second in (0, 1)]
    rows.append("~R - : - - : N N")
    return Group("statetable", f'"{kind.clock} {kind.mode}", "IQ1 IQ2"').set("table", Quoted(",\n".join(rows)))


def output_function(kind):
    return ("function", Quoted("IQN")) if isinstance(kind, FlipFlop) else ("state_function", Quoted("IQ2"))


def write_atomically(path, text):
    """Replace the file only once the new text is whole on disk."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


# hand check

# signoff's factor for pin capacitance, leakage and energy, which the hand check and the leakage stand-in hold to
HAND_FACTOR = 1.35
RAIL = re.compile(r"(?i)vdd\w*|(vss|gnd)\w*")


def hand_check(cell, schematic, stated, wiring=None):
    """Pin capacitance from the gate area that each input drives and the wiring on its net, against the characterised
    figure. A swing to VDD puts channel charge on a gate only above threshold, so each gate counts
    Cox W L (VDD - |Vt|) / VDD, plus its overlap on both sides. A gate in a series stack (neither source nor drain on a
    rail) gets channel charge only while the device between it and the rail conducts, so it counts its overlap alone.
    stated is {corner: (vdd, {pin: farads})}, wiring {pin: farads} from the extracted netlist.
    Returns (the text, the pins out of bounds)."""
    from . import cdl
    from .devices import kinds
    nmos, pmos = kinds["sg13_lv_nmos"], kinds["sg13_lv_pmos"]
    try:
        circuit = cdl.subckt(schematic, cell)
    except cdl.CdlError as error:
        raise CharacteriseError(str(error)) from None
    wiring = wiring or {}
    lines = [f"{cell}: input capacitance from the gate areas and wiring in {schematic.relative_to(ROOT) if schematic.is_relative_to(ROOT) else schematic}"
             + " and the wiring in the extracted netlist" * bool(wiring),
             f"Cox = 3.9 eps0 / TGOX: nmos {nmos.oxide_capacitance * 1e3:.2f} fF/um2 (TGOXNW {nmos.electrical_oxide * 1e9:g} nm), "
             f"pmos {pmos.oxide_capacitance * 1e3:.2f} fF/um2 (TGOXPW {pmos.electrical_oxide * 1e9:g} nm)",
             f"overlap on each side: CMILLERN {nmos.overlap * 1e9:g} fF/um, CMILLERP {pmos.overlap * 1e9:g} fF/um; "
             f"thresholds VTN10x013 {nmos.threshold:g} V, |VTP10x013| {pmos.threshold:g} V (SG13G2 process specification)",
             f"each gate: Cox W L (VDD - |Vt|) / VDD + 2 Cmiller W, in a stack 2 Cmiller W; pass within a factor {HAND_FACTOR:g} of Liberty", ""]
    wrong = []
    pins = sorted({pin for _, figures in stated.values() for pin in figures})
    for pin in pins:
        devices = [device for device in circuit.devices.values() if device.gate == pin]
        if not devices:
            raise CharacteriseError(f"{schematic}: no device of {cell} has its gate on {pin}")
        sizes = {}
        for device in devices:
            w, l = (cdl.length_um(value, schematic) * 1e-6 for value in (device.w, device.l))
            stacked = not any(RAIL.fullmatch(net) for net in (device.drain, device.source))
            kind = kinds[device.model]
            sizes[device.name] = (kind, w * device.m, l, stacked)
            lines.append(f"  {pin}: {device.name} {device.model} W {w * 1e6:g} um L {l * 1e6:g} um m {device.m}: gate area "
                         f"{w * l * device.m * 1e12:.4f} um2, Cox W L {kind.oxide_capacitance * w * l * device.m * 1e15:.3f} fF, "
                         f"overlap {2 * kind.overlap * w * device.m * 1e15:.3f} fF" + ", in a stack" * stacked)
        if pin in wiring:
            lines.append(f"  {pin}: wiring {wiring[pin] * 1e15:.3f} fF")
        for corner, (vdd, figures) in stated.items():
            hand = wiring.get(pin, 0.0) + sum(
                (0.0 if stacked else kind.oxide_capacitance * width * l * max(0.0, vdd - kind.threshold) / vdd)
                + 2 * kind.overlap * width for kind, width, l, stacked in sizes.values())
            ratio = figures[pin] / hand
            good = 1 / HAND_FACTOR <= ratio <= HAND_FACTOR
            wrong += [] if good else [f"{pin} at {corner} ({ratio:.2f})"]
            lines.append(f"  {pin} at {corner}, VDD {vdd:g} V: hand {hand * 1e15:.3f} fF, Liberty {figures[pin] * 1e15:.3f} fF, "
                         f"ratio {ratio:.2f} ({'pass' if good else 'FAIL'})")
        lines.append("")
    return "\n".join(lines), wrong


def wiring_capacitance(path, name, pins):
    """{pin: farads} of the capacitors of the .subckt NAME that touch each pin."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such netlist")
    found, inside = dict.fromkeys(pins, 0.0), False
    for number_, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
            continue
        if not inside or words[0][0].lower() != "c":
            continue
        farads = spice_number(words[3]) if len(words) >= 4 else None
        if farads is None:
            raise CharacteriseError(f"{path}:{number_}: garbled capacitor: {line.strip()[:120]}")
        for pin in {*words[1:3]} & set(pins):
            found[pin] += farads
    return found


# command

def bench_for(cell, corner, netlist_pattern, spice):
    if cell not in CELLS:
        raise CharacteriseError(f"{cell}: the characteriser has no description of this cell (known: {', '.join(CELLS)})")
    kind = CELLS[cell]
    source = ROOT / netlist_pattern.format(cell=cell)
    ports = read_netlist(source, cell)
    for pin in (*kind.inputs, kind.output):
        if pin not in ports:
            raise CharacteriseError(f"{source}: .subckt {cell} has no port {pin}")
    folder = ROOT / "build/char" / cell
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    text = solvable(source.read_text(errors="replace"))
    netlist.write_text(text)
    shutil.rmtree(folder / corner.name, ignore_errors=True)
    bench = Bench(cell, kind, corner, netlist, ports, folder / corner.name, spice, tuple(inner_nodes(text, cell, ports)))
    if strangers := [port for port in ports if port not in (*kind.inputs, kind.output) and bench.supply(port) is None]:
        raise CharacteriseError(f"{source}: port {', '.join(strangers)} of {cell} is neither a pin of its description nor a supply")
    if isinstance(kind, Prescaler):
        flip_flop_nets(bench)
    return bench


def clock_limit(edges):
    """The clock's max_transition: the lesser of the two edges' limits, cut to three digits."""
    return round_down(least(entry["slew"] for entry in edges.values()))


def clock_axis(kind, slews, constraint_slews):
    """The clock slews of a cell's constraint tables. A window's figures bend with the clock slew between the three
    constraint points, so its tables take every slew of the delay tables on the clock's axis."""
    return slews if isinstance(kind, Prescaler) and kind.window else constraint_slews


def constraint_table(results, rows, columns):
    return [[results[i, j] for j in range(columns)] for i in range(rows)]


def pulse_row(results, high, count):
    """A pulse width for each clock slew: the worst of its cases (for the flip-flop, storing either level)."""
    return [worst(value for key, value in results.items() if key[:2] == (high, i)) for i in range(count)]


def flip_flop_tasks(bench, results):
    slews, loads, constraint_slews = results["slews"], results["loads"], results["constraint_slews"]
    tasks = [arc_task(bench, edge, slews, loads, results["arcs"]) for edge in (0, 1)]
    tasks += [input_task(bench, slews, results["inputs"]), leakage_task(bench, results["leakage"])]
    for kind_name in ("setup", "hold"):
        for data_edge in (0, 1):
            for i, clock_slew in enumerate(constraint_slews):
                for j, data_slew in enumerate(constraint_slews):
                    tasks.append(constraint_task(bench, kind_name, data_edge, clock_slew, data_slew, results[kind_name], (data_edge, i, j)))
    for high in (True, False):
        for i, slew in enumerate(constraint_slews):
            for data in (0, 1):
                tasks.append(pulse_task(bench, high, slew, data, results["pulse"], (high, i, data)))
    return tasks


def prescaler_tasks(bench, results):
    slews, loads, constraint_slews = results["slews"], results["loads"], results["constraint_slews"]
    tasks = [prescaler_arc_task(bench, edge, slews, loads, results["arcs"]) for edge in (0, 1)]
    tasks += [prescaler_input_task(bench, slews, results["inputs"]), prescaler_leakage_task(bench, results["leakage"])]
    for kind_name in ("setup", "hold"):
        for mode_edge in (bench.kind.window[kind_name],) if bench.kind.window else (0, 1):
            for i, clock_slew in enumerate(results["clock_slews"]):
                for j, mode_slew in enumerate(constraint_slews):
                    tasks.append(prescaler_constraint_task(bench, kind_name, mode_edge, clock_slew, mode_slew, results[kind_name], (mode_edge, i, j)))
    for high in (True, False):
        for i, slew in enumerate(constraint_slews):
            for at, case in enumerate(pulse_cases(bench.kind)):
                tasks.append(prescaler_pulse_task(bench, high, slew, case, results["pulse"], (high, i, at)))
    return tasks


def entry_for(kind, area, results):
    """What the Liberty writer needs of one cell at one corner."""
    count = len(results["constraint_slews"])
    entry = {"kind": kind, "area": area, "max_transition": results["limit"], "slews": results["slews"], "loads": results["loads"],
             "constraint_slews": results["constraint_slews"], "clock_slews": results["clock_slews"], "arcs": results["arcs"],
             "inputs": results["inputs"], "leakage": results["leakage"]}
    window = kind.window if isinstance(kind, Prescaler) else None
    for kind_name in ("setup", "hold"):
        # a window holds for both MC edges, with the figure of the edge that sets its side
        entry[kind_name] = {edge: constraint_table({key[1:]: value for key, value in results[kind_name].items()
                                                    if key[0] == (window[kind_name] if window else data_edge)},
                                               len(results["clock_slews"]), count)
                            for edge, data_edge in (("rise", 1), ("fall", 0))}
    entry["pulse"] = {level: pulse_row(results["pulse"], high, count) for level, high in (("high", True), ("low", False))}
    return entry


def characterise(cells, jobs, config_path, netlist_pattern, lef_patterns):
    """Run every cell at every corner. Returns (the corners, {corner: {cell: entry}}, the raw results, the hand check
    text, the number of sessions)."""
    config = read_config(config_path)
    chosen = corners(config)
    spice = config.get("spice", {})
    benches = {(cell, corner.name): bench_for(cell, corner, netlist_pattern, spice) for cell in cells for corner in chosen}
    areas = {cell: lef_area(cell, [ROOT / pattern.format(cell=cell) for pattern in lef_patterns]) for cell in cells}
    schematics = {cell: ROOT / "cells" / cell / f"{cell}.cdl" for cell in cells}
    for cell, path in schematics.items():
        hand_check(cell, path, {})
    found = {key: {"max_transition": {}, "arcs": {}, "inputs": {}, "leakage": {}, "setup": {}, "hold": {}, "pulse": {}} for key in benches}
    pool = Pool(jobs)
    try:
        pool.drive([(prescaler_max_transition_task if isinstance(bench.kind, Prescaler) else max_transition_task)(bench, edge, found[key]["max_transition"])
                    for key, bench in benches.items() for edge in (0, 1)])
        tasks = []
        for key, bench in benches.items():
            results = found[key]
            limit = clock_limit(results["max_transition"])
            slews = geometric(FIRST_SLEW, limit, TABLE_POINTS)
            constraint_slews = slews[::(TABLE_POINTS - 1) // (CONSTRAINT_POINTS - 1)]
            clock_slews = clock_axis(bench.kind, slews, constraint_slews)
            loads = geometric(*bench.kind.loads, TABLE_POINTS)
            results |= {"limit": limit, "slews": slews, "constraint_slews": constraint_slews, "clock_slews": clock_slews, "loads": loads}
            tasks += (prescaler_tasks if isinstance(bench.kind, Prescaler) else flip_flop_tasks)(bench, results)
        pool.drive(tasks)
    finally:
        pool.close()
    libraries = {corner.name: {} for corner in chosen}
    for (cell, corner_name), results in found.items():
        libraries[corner_name][cell] = entry_for(benches[cell, corner_name].kind, areas[cell], results)
    checks = []
    for cell in cells:
        stated = {corner.name: (corner.vdd, {pin: figures["capacitance"] for pin, figures in libraries[corner.name][cell]["inputs"].items()})
                  for corner in chosen}
        bench = benches[cell, chosen[0].name]
        text, wrong = hand_check(cell, schematics[cell], stated, wiring_capacitance(bench.netlist, cell, bench.kind.inputs))
        checks.append(text)
        if wrong:
            write_atomically(ROOT / "build/char/hand_check.txt", "\n".join(checks))
            raise CharacteriseError(f"{cell}: pin capacitance is more than a factor {HAND_FACTOR:g} from the gate-area estimate "
                                    f"for {', '.join(wrong)}; see build/char/hand_check.txt")
    return chosen, libraries, found, "\n".join(checks), pool.sessions


def report(found):
    """The raw figures, for the datasheets, with keys made readable."""
    def plain(value):
        if isinstance(value, dict):
            return {" ".join(map(str, key)) if isinstance(key, tuple) else str(key): plain(item) for key, item in value.items()}
        if isinstance(value, (list, tuple)):
            return [plain(item) for item in value]
        if isinstance(value, (FlipFlop, Prescaler)):
            return dataclasses.asdict(value)
        return value

    return json.dumps({f"{cell}/{corner}": plain(results) for (cell, corner), results in found.items()}, indent=1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.characterise", description="Characterise cells into build/lib/*.lib.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="ngspice sessions at once (default: nproc)")
    parser.add_argument("--config", default=None, help="signoff configuration (default: signoff/ulsca.toml)")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice", help="netlist of each cell, {cell} for its name")
    parser.add_argument("--lef", action="append", default=None, help="LEF of each cell, {cell} for its name; the first that exists")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")
    config = Path(args.config) if args.config else ROOT / "signoff/ulsca.toml"
    lefs = args.lef or ["build/lef/{cell}.lef", "cells/{cell}/{cell}.lef"]
    started = time.monotonic()
    try:
        chosen, libraries, found, checks, sessions = characterise(args.cells, args.jobs, config, args.netlist, lefs)
        texts = {corner.library: liberty.write(library_group(corner, libraries[corner.name])) + "\n" for corner in chosen}
    except (CharacteriseError, liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name, text in texts.items():
        write_atomically(ROOT / "build/lib" / f"{name}.lib", text)
        print(f"wrote build/lib/{name}.lib")
    write_atomically(ROOT / "build/char/hand_check.txt", checks)
    write_atomically(ROOT / "build/char/results.json", report(found) + "\n")
    for (cell, corner_name), results in found.items():
        edges = results["max_transition"]
        print(f"{cell} {corner_name}: clock max_transition {results['limit'] * 1e12:.0f} ps "
              f"(falling edge {edges['fall']['slew'] * 1e12:.0f} ps, rising edge {edges['rise']['slew'] * 1e12:.0f} ps"
              + "".join(f"; the {edge} edge held at every slew tried" for edge, entry in edges.items() if not entry["bounded"]) + ")")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(one.ru_utime + one.ru_stime for one in usage)
    print(f"characterised {len(args.cells)} cell(s) at {len(chosen)} corners in {sessions} ngspice sessions: "
          f"wall {time.monotonic() - started:.1f} s, {cpu:.1f} core-seconds on {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
