"""Spec benches on the extracted netlists: decks, the waveform judge, supply and clock power and bounded searches."""

import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

root = Path(__file__).resolve().parents[1]
low_fraction = 0.1
high_fraction = 0.9
samples_per_period = 100

ngspice_errors = re.compile(
    r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
    r"unable to open|could not find|unknown subckt|singular matrix|^\s*too (few|many) parameters"
)


class BenchError(RuntimeError):
    pass


class BracketError(BenchError):
    pass


@dataclasses.dataclass(frozen=True)
class Conditions:
    corner: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @property
    def conditioned(self):
        # signoff names a run's folder after its corner and then any condition of a row's `at`
        # (tt, tt_temp_125), and no variable tells the two apart, so the folder name is read.
        return self.folder.name != self.corner


def conditions(environment=None):
    environment = os.environ if environment is None else environment
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    if missing := [name for name in names if not environment.get(name)]:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    found = Conditions(
        environment["SIGNOFF_CORNER"],
        float(environment["SIGNOFF_VDD"]),
        float(environment["SIGNOFF_TEMP"]),
        Path(environment["SIGNOFF_DIR"]),
        Path(environment["SIGNOFF_HEADER"]),
        Path(environment["SIGNOFF_NETLIST"]),
    )
    for path in (found.header, found.netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return found


@dataclasses.dataclass(frozen=True)
class Sine:
    frequency: float
    level: float
    swing: float

    @classmethod
    def full(cls, frequency, vdd):
        return cls(frequency, vdd / 2, vdd)

    @property
    def period(self):
        return 1 / self.frequency

    def source(self, name, node):
        # a phase of -90 degrees starts the sine at its trough, so the operating point is taken with CLK low
        return f"{name} {node} 0 sin({self.level:.6g} {self.swing / 2:.6g} {self.frequency:.9g} 0 0 -90)"


def step_source(name, node, before, after, at, edge=20e-12):
    return f"{name} {node} 0 pwl(0 {before:.6g} {at:.6g} {before:.6g} {at + edge:.6g} {after:.6g})"


@dataclasses.dataclass(frozen=True)
class Transient:
    name: str
    circuit: tuple
    stop: float
    step: float
    vectors: tuple


def deck(conditions, transient, data):
    lines = [
        f"* {transient.name} at {conditions.corner}, {conditions.vdd:g} V, {conditions.temp:g} C",
        f'.include "{conditions.header}"',
        f'.include "{conditions.netlist}"',
        *transient.circuit,
        # with trapezoidal integration a floating node of a PMOS stack drove the step to 1e-21 s at 125 C
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {transient.step:.6g} {transient.stop:.6g} 0 {transient.step:.6g}",
        f"wrdata {data} {' '.join(transient.vectors)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(conditions, transient):
    folder = conditions.folder
    path, data, log = (folder / f"{transient.name}{suffix}" for suffix in (".sp", ".txt", ".log"))
    data.unlink(missing_ok=True)
    path.write_text(deck(conditions, transient, data.name))
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or (error := ngspice_errors.search(text)):
        cause = error.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {path} ({cause}); see {log}")
    return read_waveforms(data, transient.vectors)


@dataclasses.dataclass(frozen=True)
class Waveforms:
    time: numpy.ndarray
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


def read_waveforms(path, vectors):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveform file, so ngspice wrote no data")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise BenchError(f"{path}: empty run, no header and no data")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise BenchError(f"{path}:1: header {lines[0][:60]!r} does not start with time")
    if missing := [name for name in vectors if name not in header]:
        raise BenchError(f"{path}: lacks the vector {', '.join(missing)} that the bench measures")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled line {line[:60]!r}") from None
        if len(values) != len(header) or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}:{number}: garbled line {line[:60]!r}, {len(header)} finite numbers expected")
        rows.append(values)
    if not rows:
        raise BenchError(f"{path}: empty run, a header and no data")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return Waveforms(table[:, 0], {name: table[:, header.index(name)] for name in vectors})


def crossings(time, values, level, rising=True):
    above = values > level
    index = numpy.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    before, after = values[index], values[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


@dataclasses.dataclass(frozen=True)
class Judgement:
    ratio: int
    counts: tuple
    lock: float
    start: float
    stop: float
    reason: str

    @property
    def passed(self):
        return not self.reason

    @property
    def lowest(self):
        return min(self.counts) if self.counts else 0

    @property
    def highest(self):
        return max(self.counts) if self.counts else 0

    def __str__(self):
        counts = f"periods {self.lowest} to {self.highest} over {len(self.counts)} output periods"
        lock = f", lock {self.lock * 1e9:.3f} ns" if math.isfinite(self.lock) else ""
        return ("pass: " if self.passed else f"fail: {self.reason}; ") + counts + lock


@dataclasses.dataclass(frozen=True)
class Period:
    begin: float
    end: float
    count: int
    bottom: float
    top: float

    def fault(self, vdd, ratios):
        """Why this output period is not exact with full swing for any of the ratios, or ''."""
        if self.count not in ratios:
            wanted = " or ".join(str(ratio) for ratio in ratios)
            return f"the output period at {self.begin * 1e9:.3f} ns holds {self.count} input period{'s' * (self.count != 1)}, not {wanted}"
        if self.bottom >= low_fraction * vdd or self.top <= high_fraction * vdd:
            return f"OUT swings only from {self.bottom:.3f} to {self.top:.3f} V in the output period at {self.begin * 1e9:.3f} ns"
        return ""


def output_periods(time, clock, output, vdd, clock_level, start=0.0, stop=None):
    """(the CLK rises from start on, the OUT rises between start and stop, and every whole output period from one
    OUT rise to the next)."""
    stop = time[-1] if stop is None else stop
    clock_edges = crossings(time, clock, clock_level)
    clock_edges = clock_edges[clock_edges >= start]
    output_edges = crossings(time, output, vdd / 2)
    output_edges = output_edges[(output_edges >= start) & (output_edges <= stop)]
    found = []
    for begin, end in zip(output_edges[:-1], output_edges[1:]):
        inside = (time >= begin) & (time <= end)
        found.append(Period(begin, end, int(numpy.count_nonzero((clock_edges > begin) & (clock_edges <= end))),
                            output[inside].min(), output[inside].max()))
    return clock_edges, output_edges, found


def judge(time, clock, output, vdd, ratio, periods, clock_level, start=0.0, stop=None):
    stop = time[-1] if stop is None else stop
    clock_edges, output_edges, found = output_periods(time, clock, output, vdd, clock_level, start, stop)
    if not len(clock_edges):
        return Judgement(ratio, (), math.inf, start, stop, "CLK never rises through its level")
    if len(output_edges) < 2:
        return Judgement(ratio, (), math.inf, start, stop, f"OUT rises {len(output_edges)} times, so no whole output period")

    counts = [period.count for period in found]
    reasons = [period.fault(vdd, (ratio,)) for period in found]
    good = [not reason for reason in reasons]

    if not any(good):
        return Judgement(ratio, tuple(counts), math.inf, start, stop, f"no output period is exact with full swing ({reasons[0]})")
    first = good.index(True)
    counted = counts[first:]
    lock = output_edges[first] - clock_edges[0]
    begin, end = output_edges[first], output_edges[-1]

    reason = next((text for text in reasons[first:] if text), "")
    tail = int(numpy.count_nonzero((clock_edges > end) & (clock_edges <= stop)))
    if not reason and tail > ratio:
        reason = f"OUT stops rising after {end * 1e9:.3f} ns, {tail} input periods before the end"
    if not reason and len(counted) < periods:
        reason = f"only {len(counted)} output periods after lock, {periods} needed"
    return Judgement(ratio, tuple(counted), lock, begin, end, reason)


def supply_power(time, current, vdd, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"power window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    times = numpy.concatenate(([start], time[inside], [stop]))
    currents = numpy.concatenate(([numpy.interp(start, time, current)], current[inside], [numpy.interp(stop, time, current)]))
    charge = numpy.sum((currents[1:] + currents[:-1]) * numpy.diff(times)) / 2
    # ngspice gives a source's current from its + terminal through it, so a supply that delivers charge reads negative
    return -charge / (stop - start) * vdd


def window_levels(time, values, start, stop):
    """(highest, lowest) of a waveform over the window from start to stop, whose ends are taken between samples."""
    time, values = (numpy.asarray(column, dtype=float) for column in (time, values))
    if time.ndim != 1 or values.shape != time.shape:
        raise BenchError(f"levels need time and values of one length, not {time.shape} and {values.shape}")
    if len(time) < 2:
        raise BenchError(f"levels need at least two samples, not {len(time)}")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise BenchError("levels: the waveform holds a value that is not a finite number")
    if numpy.any(numpy.diff(time) <= 0):
        raise BenchError("levels: time does not rise from sample to sample")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"level window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    window = numpy.concatenate(([numpy.interp(start, time, values)], values[inside], [numpy.interp(stop, time, values)]))
    return float(window.max()), float(window.min())


def clock_power(time, current, voltage, vdd, start, stop):
    """Charge that a clock source delivers while its voltage rises, per second of the window, times VDD.

    An ideal source takes back on the falling half what it gave on the rising half, so the net charge would read
    near zero, while a real clock driver draws the rising half from its own supply.
    """
    time, current, voltage = (numpy.asarray(values, dtype=float) for values in (time, current, voltage))
    if time.ndim != 1 or current.shape != time.shape or voltage.shape != time.shape:
        raise BenchError(f"clock power needs time, current and voltage of one length, not {time.shape}, {current.shape} and {voltage.shape}")
    if len(time) < 2:
        raise BenchError(f"clock power needs at least two samples, not {len(time)}")
    if not all(numpy.all(numpy.isfinite(values)) for values in (time, current, voltage)):
        raise BenchError("clock power: the waveform holds a value that is not a finite number")
    if numpy.any(numpy.diff(time) <= 0):
        raise BenchError("clock power: time does not rise from sample to sample")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"clock power window {start:.4g} to {stop:.4g} s lies outside the run")

    inside = (time > start) & (time < stop)
    times = numpy.concatenate(([start], time[inside], [stop]))
    currents = numpy.concatenate(([numpy.interp(start, time, current)], current[inside], [numpy.interp(stop, time, current)]))
    voltages = numpy.concatenate(([numpy.interp(start, time, voltage)], voltage[inside], [numpy.interp(stop, time, voltage)]))
    rising = numpy.diff(voltages) > 0
    charge = numpy.sum(((currents[1:] + currents[:-1]) * numpy.diff(times))[rising]) / 2
    return -charge / (stop - start) * vdd


@dataclasses.dataclass(frozen=True)
class Search:
    name: str
    lower: float
    upper: float
    steps: int
    passes_above: bool
    logarithmic: bool = False

    def middle(self, low, high):
        return math.sqrt(low * high) if self.logarithmic else (low + high) / 2


@dataclasses.dataclass(frozen=True)
class Found:
    value: float
    low: float
    high: float
    trials: tuple


def bisect(search, passes):
    if not search.lower < search.upper or search.steps < 1 or search.logarithmic and search.lower <= 0:
        raise BenchError(f"{search.name}: bracket {search.lower:g} to {search.upper:g} with {search.steps} steps is no search")
    low, high, trials = search.lower, search.upper, []
    for _ in range(search.steps):
        point = search.middle(low, high)
        passed = bool(passes(point))
        trials.append((point, passed))
        if passed == search.passes_above:
            high = point
        else:
            low = point

    # The bracket's ends are never simulated, so a search whose own points do not straddle pass and fail raises
    # rather than print an edge, because signoff judges every number printed under a figure's name and reads no flag.
    passing = [point for point, passed in trials if passed]
    if not passing or len(passing) == len(trials):
        word = "passed" if passing else "failed"
        beyond = "upper" if bool(passing) != search.passes_above else "lower"
        raise BracketError(
            f"{search.name}: every one of {search.steps} steps {word} in the bracket {search.lower:g} to {search.upper:g}, "
            f"so the threshold lies past its {beyond} end or within one step of it"
        )
    value = min(passing) if search.passes_above else max(passing)
    return Found(value, low, high, tuple(trials))


def commit_stamp():
    """The commit that a run is made at, with + where the tree has changes to tracked files."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise BenchError(f"git cannot name the commit of the run: {error}") from None
    return head + "+" * bool(changed)


def report_cpu(stream=sys.stderr):
    """The core-seconds this bench process and its ngspice runs used, for the budget table of CI."""
    used = sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))
    print(f"bench core-seconds: {used:.1f}", file=stream, flush=True)


figure_line = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def printed_figures(text, source):
    """{name: value} of the 'name = number' lines a bench printed; each must be a finite number, printed once."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = figure_line.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{source}:{number}: {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}:{number}: {name} is {word}")
        if name in found:
            raise BenchError(f"{source}:{number}: {name} printed twice")
        found[name] = value
    return found


# QN rises above VDD by clock feed-through in the E-TSPC cell, so the toggle bench prints QN's levels in a
# sentence, which signoff does not take for a figure
qn_levels_start = "power run QN levels in the counted periods:"
qn_levels_line = re.compile(rf"^{re.escape(qn_levels_start)} highest (\S+) V, lowest (\S+) V$")


def qn_levels_text(highest, lowest):
    return f"{qn_levels_start} highest {highest:.4f} V, lowest {lowest:.4f} V"


def printed_qn_levels(text, source="the bench log"):
    """(highest, lowest) in volts from the toggle bench's line of QN levels, which must be printed once."""
    found = [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1) if line.strip().startswith(qn_levels_start)]
    if not found:
        raise BenchError(f"{source}: no line '{qn_levels_start} highest ... V, lowest ... V'")
    if len(found) > 1:
        raise BenchError(f"{source}:{found[1][0]}: QN levels printed twice")
    number, line = found[0]
    garbled = BenchError(f"{source}:{number}: garbled QN levels {line[:100]!r}")
    match = qn_levels_line.match(line)
    if not match:
        raise garbled
    try:
        highest, lowest = (float(word) for word in match.groups())
    except ValueError:
        raise garbled from None
    if not (math.isfinite(highest) and math.isfinite(lowest) and lowest <= highest):
        raise garbled
    return highest, lowest
