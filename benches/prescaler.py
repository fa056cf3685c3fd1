"""Benches of the 2/3 prescalers and of the kit-cell comparison divider."""

import dataclasses
import math
import re
import sys

import numpy

from ulsca import bench, characterise, liberty

frequency = bench.power_frequency
settle = 4
mode_periods = 20
search_periods = 10
mode_edge = 20e-12
ratios = {"div2": 2, "div3": 3}
window_margin = 10e-12
window_periods = 3

fmax_searches = {
    "cell": bench.Search("fmax", 1e9, 9e9, 8, passes_above=False),
    "kit": bench.Search("fmax", 0.5e9, 4.5e9, 6, passes_above=False),
}
fmin_search = bench.Search("fmin", 25e6, 1.6e9, 4, passes_above=True, logarithmic=True)
swing_steps = 5

# each search's points are volts or hertz, and its log gives them in the units of its figures
shown = {"fmax": (1e-9, "GHz"), "fmin": (1e-6, "MHz"), "swing": (1e3, "mV peak to peak")}

kit_cells = ("sg13g2_dfrbpq_1", "sg13g2_nor2_1", "sg13g2_inv_1")

# sg13g2_dfrbpq_1 is non-inverting, so OUT = Q2, D1 = Q2, N1 = NOR(not Q1, MC), D2 = NOR(Q2, N1)
kit_divider = (
    ".subckt kit_div23 clk mc out vdd vss",
    "xff1 q1 clk out vdd vdd vss sg13g2_dfrbpq_1",
    "xinv nq1 q1 vdd vss sg13g2_inv_1",
    "xnor1 n1 nq1 mc vdd vss sg13g2_nor2_1",
    "xnor2 d2 out n1 vdd vss sg13g2_nor2_1",
    "xff2 out clk d2 vdd vdd vss sg13g2_dfrbpq_1",
    ".ends kit_div23",
)


@dataclasses.dataclass(frozen=True)
class Divider:
    cell: str
    definition: tuple
    needs: tuple
    extracted: tuple
    fmax: bench.Search
    kind: characterise.Prescaler = None


def divider(name):
    if name == "kit":
        return Divider("kit_div23", kit_divider, kit_cells, kit_cells, fmax_searches["kit"])
    kind = characterise.CELLS.get(name)
    if not isinstance(kind, characterise.Prescaler):
        raise bench.BenchError(f"{name} is not a 2/3 prescaler of the library")
    return Divider(name, (), (name,), (), fmax_searches["cell"], kind)


def check_netlist(conditions, divider):
    text = conditions.netlist.read_text(errors="replace")
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    if missing := [name for name in divider.needs if name.lower() not in defined]:
        raise bench.BenchError(f"{conditions.netlist} defines no {', '.join(missing)}, so the bench's cell list must name it")
    # signoff hands over a kit cell's schematic under --schematic, and the comparison must use the extracted cells
    if plain := [name for name in divider.extracted if not re.search(rf"(?im)^\*\s*{name}, extracted by", text)]:
        raise bench.BenchError(f"{conditions.netlist} holds {', '.join(plain)} not as extracted by signoff")


def circuit(divider, sine, mode_source):
    # the load copy takes the DUT's OUT as its clock and the same MC, and its own OUT is left open
    return (
        *divider.definition,
        "vdut vdd_dut 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        sine.source("vclk", "clk"),
        mode_source,
        f"xdut clk mc out vdd_dut 0 {divider.cell}",
        f"xload out mc out_load vdd_load 0 {divider.cell}",
    )


def report(text):
    print(text, file=sys.stderr, flush=True)


@dataclasses.dataclass(frozen=True)
class ModePlan:
    period: float
    switch: float
    stop: float

    @classmethod
    def at(cls, frequency):
        period = 1 / frequency
        # MC falls at a falling CLK crossing, half a period from either rising edge
        switch = (settle + ratios["div2"] * (mode_periods + 1) + 0.75) * period
        return cls(period, switch, switch + (settle + ratios["div3"] * (mode_periods + 1)) * period)

    def source(self, vdd):
        return bench.step_source("vmc", "mc", vdd, 0.0, self.switch, mode_edge)


@dataclasses.dataclass(frozen=True)
class ModeResult:
    figures: dict
    verdicts: dict
    every: str = ""
    windows: tuple = ()

    @property
    def passed(self):
        return all(verdict.passed for verdict in self.verdicts.values()) and not self.every and all(window.passed for window in self.windows)


def sine_slew(frequency):
    """The time a full-swing sine's edge takes between Liberty's slew thresholds."""
    low, high = (math.asin(2 * share - 1) for share in (characterise.SLEW_LOW, characterise.SLEW_HIGH))
    return (high - low) / (2 * math.pi * frequency)


def edge_slew(edge):
    """The slew between Liberty's thresholds of a ramp that takes edge from rail to rail."""
    return (characterise.SLEW_HIGH - characterise.SLEW_LOW) * edge


def interpolate(table, x, y):
    """Bilinear value of a Liberty table (index_1, index_2, rows) at x on index_1 and y on index_2, within its range."""
    first, second, rows = table
    if not first or not second or len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise bench.BenchError("a constraint table whose indexes and values do not match")
    if not (first[0] <= x <= first[-1] and second[0] <= y <= second[-1]):
        raise bench.BenchError(f"slews {x:.4g} and {y:.4g} ns lie outside the table's {first[0]:g} to {first[-1]:g} and {second[0]:g} to {second[-1]:g} ns")
    i = min(max(0, int(numpy.searchsorted(first, x)) - 1), len(first) - 2)
    j = min(max(0, int(numpy.searchsorted(second, y)) - 1), len(second) - 2)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def corner_library(name):
    """The Liberty file of a corner of the library's configuration."""
    try:
        return characterise.corner_library(name)
    except characterise.CharacteriseError as error:
        raise bench.BenchError(str(error)) from None


limit_tables = {"setup": "setup_falling", "hold": "hold_rising"}
edge_tables = {"fall": "fall_constraint", "rise": "rise_constraint"}


def window_tables(path, divider):
    """{(side, MC edge): (index_1, index_2, rows)} of the MC window's Liberty tables, in ns."""
    try:
        _, cell = liberty.read_cell(path, divider.cell)
    except liberty.LibertyError as error:
        raise bench.BenchError(str(error)) from None
    pin = cell.first("pin", divider.kind.mode)
    timings = {group.get("timing_type"): group for group in (pin.all("timing") if pin else [])}
    found = {}
    for side, timing_type in limit_tables.items():
        for direction, table in edge_tables.items():
            entry = timings.get(timing_type) and timings[timing_type].table(table)
            if not entry:
                raise bench.BenchError(f"{path}: {divider.cell} has no {timing_type} {table} of {divider.kind.mode}")
            first, second, rows = entry
            if not first or not second or len(rows) != len(first) or any(len(row) != len(second) for row in rows):
                raise bench.BenchError(f"{path}: the {timing_type} {table} of {divider.cell} has indexes and values that do not match")
            found[side, direction] = entry
    return found


def window_limits(conditions, divider, path=None, edge=mode_edge):
    """{(side, MC edge): seconds} of the MC window, the setup of each MC edge before the CLK fall and its hold after
    the CLK rise, from the Liberty of the run's corner at the bench's CLK slew and the 20 to 80 % slew of an MC ramp
    that takes edge from rail to rail."""
    tables = window_tables(path or corner_library(conditions.corner), divider)
    return {key: interpolate(entry, sine_slew(frequency) * 1e9, edge_slew(edge) * 1e9) * 1e-9 for key, entry in tables.items()}


# the modes before and after each MC edge, and the CLK edge that times each side of the window, in input periods
# after the CLK rise that raised OUT
directions = {"fall": ("div2", "div3"), "rise": ("div3", "div2")}
sides = {"setup": (0.5, "fall", "before"), "hold": (1.0, "rise", "after")}
points = ("outside", "disturbed")

# A window side that one MC edge does not decide: its disturbed run is judged as the run outside is, and fails the
# bench once it decides otherwise or leaves the limits, so that the list stays short.
window_misses = {
    ("setup", "rise"): "a rise of MC pulls S3 low at any time while CLK is low, so it is seen on either side of the CLK fall",
    ("hold", "fall"): "a fall of MC after the CLK fall is seen only in the next cycle, so it is missed on either side of the CLK rise",
}


def window_names():
    """The name of every window run, in the order that the bench makes them."""
    return [f"{side}_{direction}_{point}" for direction in directions for side in sides for point in points]


@dataclasses.dataclass(frozen=True)
class Decided:
    """OUT at the CLK rise where a cycle that starts with an OUT rise shows its decided state: the delay from that CLK
    rise to OUT's last fall before its next rise (None where it does not fall), and how far OUT strays from its high
    level, as a share of VDD, from the CLK fall ahead of that rise to the CLK fall after it."""

    rise: float
    delay: float | None
    stray: float

    @property
    def switching(self):
        """Whether OUT falls through its middle between the two CLK falls, as it does where the decided state lowers it."""
        return self.stray > 0.5


def decided(waves, vdd, level, begin, clock, period):
    """The Decided of the cycle that starts with the OUT rise at begin and the CLK rise near clock, with CLK and OUT
    taken at their 50 % crossings."""
    time, output = waves.time, waves["v(out)"]
    clock_rises = bench.crossings(time, waves["v(clk)"], level)
    near = clock_rises[numpy.abs(clock_rises - clock - period) < period / 4]
    if len(near) != 1:
        raise bench.BenchError(f"CLK rises through its level {len(near)} times near {(clock + period) * 1e9:.3f} ns, once expected")
    rises = bench.crossings(time, output, vdd / 2)
    later = rises[rises > begin]
    end = later[0] if len(later) else time[-1]
    falls = bench.crossings(time, output, vdd / 2, rising=False)
    falls = falls[(falls > begin) & (falls < end)]
    _, lowest = bench.window_levels(time, output, clock + period / 2, clock + 1.5 * period)
    return Decided(float(near[0]), float(falls[-1] - near[0]) if len(falls) else None, (vdd - lowest) / vdd)


# whether OUT falls at the deciding CLK rise of each mode, where it rose one CLK rise before
switches = {"div2": True, "div3": False}


def references(waves, vdd, level, period, plan, verdicts):
    """{mode: Decided} of the mode run's deciding cycles with MC held through the window, each the first that starts
    two input periods or more after the mode's first exact output period. The MC falls of the window runs are placed in
    the same divide-by-2 cycle."""
    spans = {"div2": (verdicts["div2"].start + 2 * period, plan.switch - 4 * period),
             "div3": (verdicts["div3"].start + 2 * period, verdicts["div3"].stop)}
    found = {}
    for mode, (after, before) in spans.items():
        begin, clock = deciding_rise(waves["v(out)"], waves.time, vdd, after, before, period)
        found[mode] = decided(waves, vdd, level, begin, clock, period)
        if found[mode].switching != switches[mode]:
            raise bench.BenchError(f"the {mode} reference's OUT {'stands' if switches[mode] else 'falls'} at the CLK rise at "
                                   f"{found[mode].rise * 1e9:.3f} ns, where it should {'fall' if switches[mode] else 'stand'}")
    return found


def reference_text(mode, edge):
    if edge.switching:
        return f"reference {mode}: OUT falls {edge.delay * 1e12:.1f} ps after the CLK rise at {edge.rise * 1e9:.3f} ns"
    return f"reference {mode}: OUT stands through the CLK rise at {edge.rise * 1e9:.3f} ns, straying {edge.stray * 100:.1f} % of VDD"


@dataclasses.dataclass(frozen=True)
class WindowCase:
    """A run that repeats the run it is placed in up to its own MC edge at `at`, against the deciding cycle that starts
    at the OUT rise `begin` and the CLK rise `clock_rise`. held names the modes of the deciding output period and of
    window_periods more where MC holds through the window, as the run outside must decide, and other those where the
    deciding period goes the other way. listed gives the reason of a listed miss, or ''."""

    name: str
    points: tuple
    at: float
    begin: float
    clock_rise: float
    period: float
    held: tuple
    other: tuple
    disturbed: bool
    stop: float
    text: str
    listed: str = ""

    def source(self):
        return mc_source(self.points)

    def judge(self, waves, vdd, level, found_references):
        """The WindowResult of a run by the rule that sets the Liberty figure. A run decides as MC held through the
        window where its deciding period holds as many input periods as that mode's, and it is disturbed where it
        decides otherwise, where OUT's edge at the deciding CLK rise comes later than in the reference of that mode by
        more than PUSH_OUT of the reference's delay, or where OUT, standing there, strays from its rail by more than
        GLITCH_MARGIN of VDD beyond the reference. A disturbed run off the list must be disturbed, and every other
        run must not."""
        _, _, found = bench.output_periods(waves.time, waves["v(clk)"], waves["v(out)"], vdd, level, start=self.clock_rise)
        periods = found[:len(self.held)]
        if not periods:
            return WindowResult(self, self.held, (), math.nan, None, "", None, "no whole output period after the MC edge")

        allowed = {ratios[self.held[0]]: self.held}
        if self.disturbed and not self.listed:
            allowed[ratios[self.other[0]]] = self.other
        modes = allowed.get(periods[0].count, self.held)
        reason = periods[0].fault(vdd, tuple(allowed))
        reason = reason or next((text for period, mode in zip(periods[1:], modes[1:]) if (text := period.fault(vdd, (ratios[mode],)))), "")
        if not reason and len(periods) < len(self.held):
            reason = f"only {len(periods)} whole output periods after the MC edge, {len(self.held)} needed"

        # the edge is compared with the reference of the mode that the deciding period shows
        shown = next((mode for mode, ratio in ratios.items() if ratio == periods[0].count), modes[0])
        edge = decided(waves, vdd, level, periods[0].begin, self.clock_rise, self.period)
        reference = found_references[shown]
        if periods[0].count != ratios[self.held[0]]:
            disturbance = "its decision"
        elif reference.switching and not characterise.on_time(edge.delay, reference.delay):
            disturbance = "a push-out"
        elif not reference.switching and edge.stray > reference.stray + characterise.GLITCH_MARGIN:
            disturbance = "a glitch"
        else:
            disturbance = ""

        if not reason and self.disturbed and not self.listed and not disturbance:
            reason = "not disturbed, since it decides as MC held through the window does and stays within both limits"
        elif not reason and (not self.disturbed or self.listed) and disturbance:
            reason = {"a push-out": f"OUT is pushed out by {push_out(edge, reference) * 100:.1f} %, more than {characterise.PUSH_OUT * 100:g} %",
                      "a glitch": f"OUT strays {edge.stray * 100:.1f} % of VDD, more than {(reference.stray + characterise.GLITCH_MARGIN) * 100:.1f} %"}[disturbance]
        if reason and self.listed and disturbance:
            reason += ", so this listed miss is now disturbed and must leave the list"
        return WindowResult(self, modes, tuple(period.count for period in periods), periods[0].begin, edge, shown, reference,
                            reason, disturbance)


def push_out(edge, reference):
    """How much later OUT's edge comes than the reference's, as a share of the reference delay, or infinity where
    OUT does not fall."""
    if edge.delay is None:
        return math.inf
    return (edge.delay - reference.delay) / abs(reference.delay)


@dataclasses.dataclass(frozen=True)
class WindowResult:
    case: WindowCase
    modes: tuple
    counts: tuple
    begin: float
    edge: Decided
    shown: str
    reference: Decided
    reason: str
    disturbance: str = ""

    @property
    def passed(self):
        return not self.reason

    def taken(self):
        """(mode, count) of each judged output period, for the mode figures."""
        return list(zip(self.modes, self.counts))

    def edge_text(self):
        if self.edge is None:
            return "no deciding output period"
        at = f"the CLK rise at {self.edge.rise * 1e9:.3f} ns"
        if self.reference.switching:
            if self.edge.delay is None:
                return f"OUT does not fall after {at}, {self.reference.delay * 1e12:.1f} ps in the {self.shown} reference"
            return (f"OUT falls {self.edge.delay * 1e12:.1f} ps after {at}, {self.reference.delay * 1e12:.1f} ps in the {self.shown} "
                    f"reference, a push-out of {push_out(self.edge, self.reference) * 100:.1f} % against a limit of "
                    f"{characterise.PUSH_OUT * 100:g} %")
        return (f"OUT stands through {at}, straying {self.edge.stray * 100:.1f} % of VDD, {self.reference.stray * 100:.1f} % in the "
                f"{self.shown} reference, against a limit of {(self.reference.stray + characterise.GLITCH_MARGIN) * 100:.1f} %")

    def __str__(self):
        if not self.passed:
            verdict = "fail: " + self.reason
        elif self.case.listed:
            verdict = f"a listed miss, which does not fail the bench: {self.case.listed}"
        elif self.case.disturbed:
            verdict = f"pass, disturbed by {self.disturbance}"
        else:
            verdict = "pass"
        counts = " ".join(str(count) for count in self.counts) or "none"
        at = f" from the OUT rise at {self.begin * 1e9:.3f} ns" if math.isfinite(self.begin) else ""
        held = " ".join(str(ratios[mode]) for mode in self.case.held)
        return f"{verdict}; {self.case.text}; periods {counts}{at}, {held} with MC held through the window; {self.edge_text()}"


window_line = re.compile(
    r"^window (?P<name>\w+): (?P<verdict>pass(?:, disturbed by (?:its decision|a push-out|a glitch))?|fail: [^;]+|"
    r"a listed miss, which does not fail the bench: [^;]+); "
    r"MC (?:falls|rises) at an? (?:setup|hold) of (?P<figure>-?\d+\.\d) ps (?:before|after) the CLK (?:fall|rise) at \d+\.\d{3} ns, "
    r"the Liberty (?P<stated>-?\d+\.\d) ps (?:plus|less) \d+\.\d ps; "
    r"periods (?:(?P<counts>\d+(?: \d+)*) from the OUT rise at \d+\.\d{3} ns|none), (?P<held>\d+(?: \d+)*) with MC held through the window; "
    r"(?P<edge>OUT falls (?P<delay>-?\d+\.\d) ps after the CLK rise at \d+\.\d{3} ns, (?P<reference>-?\d+\.\d) ps in the (?P<mode>div\d) "
    r"reference, a push-out of (?P<push>-?\d+\.\d) % against a limit of \d+ %"
    r"|OUT does not fall after the CLK rise at \d+\.\d{3} ns, -?\d+\.\d ps in the div\d reference"
    r"|OUT stands through the CLK rise at \d+\.\d{3} ns, straying (?P<stray>\d+\.\d) % of VDD, (?P<standing>\d+\.\d) % in the "
    r"(?P<standing_mode>div\d) reference, against a limit of \d+\.\d %"
    r"|no deciding output period)$")


def read_window_lines(text, source):
    """{name: the named parts of its line} of every window run in a mode bench's output. A line that starts with
    'window ' and does not parse, a run that the bench does not make, one that is printed twice and one that is
    missing each fail."""
    names, found = window_names(), {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("window "):
            continue
        match = window_line.match(line.rstrip())
        if not match:
            raise bench.BenchError(f"{source}:{number}: garbled window line {line[:100]!r}")
        name = match["name"]
        if name not in names:
            raise bench.BenchError(f"{source}:{number}: window {name} is not one of the runs the bench makes")
        if name in found:
            raise bench.BenchError(f"{source}:{number}: window {name} printed twice")
        found[name] = match.groupdict()
    if missing := [name for name in names if name not in found]:
        raise bench.BenchError(f"{source}: no window line of {', '.join(missing)}")
    return {name: found[name] for name in names}


def deciding_rise(output, time, vdd, after, before, period):
    """(the first OUT rise between after and before, the CLK rise that made it). The sine rises through its middle a
    quarter period into each period."""
    rises = bench.crossings(time, output, vdd / 2)
    rises = rises[(rises >= after) & (rises < before)]
    if not len(rises):
        raise bench.BenchError(f"OUT never rises between {after * 1e9:.3f} and {before * 1e9:.3f} ns of the run it is placed in")
    clock = period / 4 + math.floor((rises[0] - period / 4) / period) * period
    if rises[0] - clock >= period / 2:
        raise bench.BenchError(f"OUT rises {(rises[0] - clock) * 1e12:.0f} ps after CLK, past the CLK fall that opens the MC window")
    return rises[0], clock


def mc_points(edges, vdd, edge=mode_edge):
    """PWL points of an MC that starts high and steps at each 50 % crossing in edges, each step edge long."""
    points, level = [(0.0, vdd)], vdd
    for at in edges:
        points += [(at - edge / 2, level), (at + edge / 2, vdd - level)]
        level = vdd - level
    return tuple(points)


def mc_source(points):
    return f"vmc mc 0 pwl({' '.join(f'{at:.12g} {level:.6g}' for at, level in points)})"


def window_cases(waves, vdd, period, limits, direction, after, before, earlier=()):
    """The window runs of one MC direction, placed against the first OUT rise of waves between after and before: at
    each side of the window an MC edge window_margin outside the Liberty figure and one at the disturbed figure. The
    run outside sees an MC edge ahead of the setup in the deciding cycle and misses one past the hold, as MC held
    through the window does, and the disturbed run must be disturbed, unless its side is a listed miss. The deciding
    period and window_periods more are judged. Each run repeats MC's earlier edges."""
    begin, clock = deciding_rise(waves["v(out)"], waves.time, vdd, after, before, period)
    old, new = directions[direction]
    verb = {"fall": "falls", "rise": "rises"}[direction]
    cases = []
    for side, (delay, clock_edge, word) in sides.items():
        timed = clock + delay * period
        sign = -1 if side == "setup" else 1
        seen = side == "setup"
        held = (new if seen else old,) + (new,) * window_periods
        other = (old if seen else new,) + (new,) * window_periods
        stated = limits[side, direction]
        for point in points:
            listed = window_misses.get((side, direction), "") if point == "disturbed" else ""
            figure = stated + window_margin if point == "outside" else characterise.disturbed(stated)
            at = timed + sign * figure
            # the run goes on one input period past the last OUT rise that either decision gives, so that a deciding
            # period one longer than expected still ends inside it
            decisions = (held, other) if point == "disturbed" and not listed else (held,)
            stop = begin + (max(sum(ratios[mode] for mode in modes) for modes in decisions) + 1.5) * period
            text = (f"MC {verb} at a {side} of {figure * 1e12:.1f} ps {word} the CLK {clock_edge} at {timed * 1e9:.3f} ns, the Liberty "
                    f"{stated * 1e12:.1f} ps {'plus' if figure > stated else 'less'} {abs(figure - stated) * 1e12:.1f} ps")
            cases.append(WindowCase(f"{side}_{direction}_{point}", mc_points((*earlier, at), vdd), at, begin, clock, period, held, other,
                                    point == "disturbed", stop, text, listed))
    return cases


def window_run(conditions, divider, sine, case, found_references):
    """(the waveforms, the judged result) of one window run."""
    run = bench.Transient(f"window_{case.name}", circuit(divider, sine, case.source()), case.stop, sine.period / bench.samples_per_period,
                          ("v(clk)", "v(mc)", "v(out)"))
    waves = bench.simulate(conditions, run)
    return waves, case.judge(waves, conditions.vdd, sine.level, found_references)


def window_results(conditions, divider, sine, waves, plan, verdicts):
    """(the references of the mode run, every window run of a merged cell). The MC falls are placed in the mode run's
    divide-by-2 periods, and the MC rises in the divide-by-3 periods of the run whose MC falls ahead of the setup,
    which reaches them sooner than the mode run does."""
    limits = window_limits(conditions, divider)
    period, vdd = sine.period, conditions.vdd
    found_references = references(waves, vdd, sine.level, period, plan, verdicts)
    falls = window_cases(waves, vdd, period, limits, "fall", verdicts["div2"].start + 2 * period, plan.switch - 4 * period)
    runs = {case.name: window_run(conditions, divider, sine, case, found_references) for case in falls}
    lead = next(case for case in falls if case.name == "setup_fall_outside")
    rises = window_cases(runs[lead.name][0], vdd, period, limits, "rise", lead.begin + period, lead.stop, (lead.at,))
    runs |= {case.name: window_run(conditions, divider, sine, case, found_references) for case in rises}
    return found_references, [result for _, result in runs.values()]


def contention_nets(conditions, divider):
    """{role: net as the netlist spells it} of flip-flop 1's output and its stage 2, whose low level turns on the
    pull-up that fights the MC NMOS."""
    nets = {"output": divider.kind.flip_flops[0][2], "stage2": divider.kind.flip_flops[0][1]}
    text = conditions.netlist.read_text(errors="replace")
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(divider.cell)}\b(.*?)^\.ends", text)
    words = {word.lower(): word for word in re.findall(r"[^\s=]+", body[1])} if body else {}
    if missing := [net for net in nets.values() if net.lower() not in words]:
        raise bench.BenchError(f"{conditions.netlist}: .subckt {divider.cell} has no net {', '.join(missing)}")
    return {role: words[net.lower()] for role, net in nets.items()}


fight_phase = 0.7


@dataclasses.dataclass(frozen=True)
class Contention:
    fought: int
    free: int
    level: float
    gate: float
    current: float
    highest: float

    def __str__(self):
        return (f"at {fight_phase * 100:.0f} % of the {self.fought} input periods with S2A low, S3 at {self.level * 1e3:.1f} mV with "
                f"S2A at {self.gate * 1e3:.1f} mV, and the supply current less that of the {self.free} others: {self.current * 1e6:.2f} uA; "
                f"S3's highest level while CLK is high in those periods: {self.highest * 1e3:.1f} mV")


def contention(waves, vdd, sine, nets, verdict):
    """S3's level and the fighting current in the divide-by-2 periods counted. In each input period S2A is either low
    while CLK is high, so that flip-flop 1's stage-3 pull-up fights the MC NMOS, or high, and the supply current of the
    other periods is what the cell draws without the fight. Levels and currents are read at fight_phase of the period,
    where CLK is still high and OUT has settled; S3's highest level is taken over the whole high half of the sine."""
    time, period = waves.time, sine.period
    output, stage2 = (waves[f"v(xdut.{nets[role]})"] for role in ("output", "stage2"))
    first = math.ceil(verdict.start / period)
    starts = [k * period for k in range(first, first + 10000) if (k + 1) * period <= verdict.stop]
    if len(starts) < 2:
        raise bench.BenchError("no whole input period inside the divide-by-2 periods counted")
    samples = [start + fight_phase * period for start in starts]
    levels = numpy.interp(samples, time, output)
    gates = numpy.interp(samples, time, stage2)
    lows = gates < vdd / 2
    currents = -numpy.interp(samples, time, waves["i(vdut)"])
    if not lows.any() or lows.all():
        raise bench.BenchError(f"S2A is {'low' if lows.all() else 'high'} in every input period, so the fight cannot be told from the rest")
    highest = max(bench.window_levels(time, output, start + period / 4, start + 3 * period / 4)[0]
                  for start, low in zip(starts, lows) if low)
    return Contention(int(lows.sum()), int((~lows).sum()), float(levels[lows].mean()), float(gates[lows].mean()),
                      float(currents[lows].mean() - currents[~lows].mean()), highest)


def mode_result(waves, vdd, plan, level, windows=()):
    time, clock, output = waves.time, waves["v(clk)"], waves["v(out)"]

    # the output period that holds the MC step is left out of the figures, and divide-by-3 starts at the next OUT rise;
    # each mode's lock runs from its first CLK rise to the OUT rise that starts its first exact full-swing period
    spans = {"div2": (0.0, plan.switch), "div3": (plan.switch + mode_edge, None)}
    verdicts = {
        mode: bench.judge(time, clock, output, vdd, ratios[mode], mode_periods, level, start=start, stop=stop)
        for mode, (start, stop) in spans.items()
    }

    # every output period from the first exact one on, the one that holds the MC step too, is of 2 or 3
    every = ""
    if verdicts["div2"].passed:
        _, _, found = bench.output_periods(time, clock, output, vdd, level, start=verdicts["div2"].start)
        every = next((text for period in found if (text := period.fault(vdd, tuple(ratios.values())))), "")

    counts = {mode: list(verdict.counts) for mode, verdict in verdicts.items()}
    for window in windows:
        for mode, count in window.taken():
            counts[mode].append(count)

    figures = {}
    for mode in ratios:
        if counts[mode]:
            figures[f"{mode}_periods_min"] = min(counts[mode])
            figures[f"{mode}_periods_max"] = max(counts[mode])
    passed = all(verdict.passed for verdict in verdicts.values()) and not every and all(window.passed for window in windows)
    if passed:
        figures["lock_ns"] = max(verdict.lock for verdict in verdicts.values()) * 1e9
    for mode, verdict in verdicts.items():
        if verdict.passed:
            figures[f"power_{mode}_uw"] = bench.supply_power(time, waves["i(vdut)"], vdd, verdict.start, verdict.stop) * 1e6
    for mode, verdict in verdicts.items():
        if verdict.passed:
            figures[f"clock_power_{mode}_uw"] = bench.clock_power(time, waves["i(vclk)"], clock, vdd, verdict.start, verdict.stop) * 1e6
    return ModeResult(figures, verdicts, every, tuple(windows))


mode_vectors = ("v(clk)", "v(mc)", "v(out)", "i(vdut)", "i(vclk)")


def mode_bench(conditions, divider):
    sine = bench.Sine.full(frequency, conditions.vdd)
    plan = ModePlan.at(frequency)
    merged = divider.kind is not None and divider.kind.merged
    inner = contention_nets(conditions, divider) if merged else {}
    vectors = mode_vectors + tuple(f"v(xdut.{net})" for net in inner.values())
    transient = bench.Transient("mode", circuit(divider, sine, plan.source(conditions.vdd)), plan.stop, sine.period / bench.samples_per_period, vectors)
    waves = bench.simulate(conditions, transient)
    first = mode_result(waves, conditions.vdd, plan, sine.level)

    found_references, windows = window_results(conditions, divider, sine, waves, plan, first.verdicts) if merged and first.passed else ({}, [])
    result = mode_result(waves, conditions.vdd, plan, sine.level, windows)

    for name, verdict in result.verdicts.items():
        report(f"mode {name}: {verdict}")
    report(f"mode: MC falls at {plan.switch * 1e9:.2f} ns, and the output period that holds its edge is left out of the figures")
    if result.every:
        report(f"mode: every output period must hold 2 or 3 input periods with full swing, but {result.every}")
    for mode, edge in found_references.items():
        report(reference_text(mode, edge))
    for window in result.windows:
        report(f"window {window.case.name}: {window}")
    if merged and first.verdicts["div2"].passed:
        found = contention(waves, conditions.vdd, sine, inner, first.verdicts["div2"])
        report(f"contention: {found}")
    if not result.passed:
        report("mode: the run fails, so lock is left out, and power where a mode failed")
    return result.figures


def trial(conditions, divider, name, mode, sine):
    ratio = ratios[mode]
    level = conditions.vdd if mode == "div2" else 0.0
    stop = (settle + ratio * (search_periods + 1)) * sine.period
    source = f"vmc mc 0 {level:.6g}"
    transient = bench.Transient(name, circuit(divider, sine, source), stop, sine.period / bench.samples_per_period, ("v(clk)", "v(out)"))
    waves = bench.simulate(conditions, transient)
    verdict = bench.judge(waves.time, waves["v(clk)"], waves["v(out)"], conditions.vdd, ratio, search_periods, sine.level)
    report(f"{name} at {sine.frequency / 1e6:.2f} MHz, {sine.swing * 1e3:.1f} mV peak to peak: {verdict}")
    return verdict.passed


def search(conditions, divider, plan, mode, sine_at):
    trials = iter(range(1, plan.steps + 1))
    found = bench.bisect(plan, lambda point: trial(conditions, divider, f"{plan.name}_{mode}_{next(trials)}", mode, sine_at(point)))
    scale, unit = shown[plan.name]
    report(f"{plan.name} in {mode} lies between {found.low * scale:.6g} and {found.high * scale:.6g} {unit}")
    return found.value


def fmax_bench(conditions, divider):
    return {f"fmax_{mode}_ghz": search(conditions, divider, divider.fmax, mode, lambda point: bench.Sine.full(point, conditions.vdd)) / 1e9 for mode in ratios}


def swing_bench(conditions, divider):
    plan = bench.Search("swing", 0.0, conditions.vdd, swing_steps, passes_above=True)
    return {
        f"swing_{mode}_mv": search(conditions, divider, plan, mode, lambda point: bench.Sine(frequency, conditions.vdd / 2, point)) * 1e3
        for mode in ratios
    }


def fmin_bench(conditions, divider):
    if not conditions.conditioned:
        raise bench.BenchError("fmin is measured only in the runs that a row's `at` sets to 125 C")
    return {f"fmin_{mode}_mhz": search(conditions, divider, fmin_search, mode, lambda point: bench.Sine.full(point, conditions.vdd)) / 1e6 for mode in ratios}


# the MC hold at the last point of both slew indexes, where the clock edges are slowest
hold_steps = (2e-12, 1e-12)
hold_warm_up = 3


@dataclasses.dataclass(frozen=True)
class HoldPoint:
    clock_slew: float
    mode_slew: float
    figure: float


def hold_point(conditions, divider, path=None):
    """The HoldPoint of the last entry of the hold_rising rise_constraint table of MC in the Liberty of the run's
    corner, in seconds."""
    first, second, rows = window_tables(path or corner_library(conditions.corner), divider)["hold", "rise"]
    return HoldPoint(first[-1] * 1e-9, second[-1] * 1e-9, rows[-1][-1] * 1e-9)


def ramp_clock(slew, count, vdd):
    """(the PWL source of a CLK that rises count times, every edge a straight ramp of this slew and each one
    characterise.clock_phase after the last, the 50 % points of its rises)."""
    phase, half = characterise.clock_phase(slew), characterise.ramp(slew) / 2
    rises = [phase * (1 + 2 * k) for k in range(count)]
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - half, 0.0), (rise + half, vdd), (rise + phase - half, vdd), (rise + phase + half, 0.0)]
    return f"vclk clk 0 pwl({' '.join(f'{at:.12g} {level:.6g}' for at, level in points)})", rises


def hold_circuit(divider, clock, mode):
    # at a 2 ps step and the bench's own options, ngspice cut its step below delmin at the corner where a slow CLK
    # ramp starts, so the runs take the characteriser's solver options
    return (*divider.definition, "vdut vdd_dut 0 {vdd}", clock, mode, f"xdut clk mc out vdd_dut 0 {divider.cell}",
            f"cout out 0 {divider.kind.loads[0]:.6g}", f".option {characterise.OPTIONS}")


def hold_taken(waves, vdd, begin, period):
    """Whether the cell took the MC rise at the CLK rise after the OUT rise at begin: the output period that starts
    there holds 2 input periods where it did and 3 where it did not, each with full swing."""
    _, _, found = bench.output_periods(waves.time, waves["v(clk)"], waves["v(out)"], vdd, vdd / 2, start=begin - period / 4)
    if not found or abs(found[0].begin - begin) > period / 4:
        raise bench.BenchError(f"OUT does not rise again within {ratios['div3']} input periods of its rise at {begin * 1e9:.3f} ns")
    if reason := found[0].fault(vdd, (ratios["div2"], ratios["div3"])):
        raise bench.BenchError(reason)
    return found[0].count == ratios["div2"]


def hold_bench(conditions, divider):
    """The merged cell in divide-by-3 from power-up on a clock whose edges all have the table's last CLK slew, with MC
    rising once near the CLK rise that ends the state after an OUT rise: at the Liberty hold and at its disturbed point,
    each at both steps of hold_steps, which must decide alike. OUT carries the characteriser's load alone."""
    if divider.kind is None or not divider.kind.window:
        raise bench.BenchError(f"{divider.cell} samples MC at the rising edge alone and has no MC window to hold")
    point = hold_point(conditions, divider)
    vdd, phase = conditions.vdd, characterise.clock_phase(point.clock_slew)
    clock, rises = ramp_clock(point.clock_slew, hold_warm_up + 6, vdd)
    low = "vmc mc 0 0"
    reference = bench.simulate(conditions, bench.Transient("hold_reference", hold_circuit(divider, clock, low), rises[hold_warm_up + 3],
                                                           hold_steps[0], ("v(clk)", "v(out)")))
    out_rises = bench.crossings(reference.time, reference["v(out)"], vdd / 2)
    out_rises = out_rises[out_rises > rises[hold_warm_up] - phase / 2]
    if not len(out_rises):
        raise bench.BenchError(f"OUT never rises from CLK rise {hold_warm_up + 1} to {hold_warm_up + 3} with MC low")
    begin = out_rises[0]
    # OUT rises again one period after the deciding CLK rise where the cell takes the MC rise and two where it does not
    deciding = next(rise for rise in rises if rise > begin + phase / 2)
    stop = deciding + 5 * phase
    report(f"hold: CLK slew {point.clock_slew * 1e12:.1f} ps, MC slew {point.mode_slew * 1e12:.1f} ps, Liberty hold "
           f"{point.figure * 1e12:.1f} ps; OUT rises at {begin * 1e9:.3f} ns and the CLK rise at {deciding * 1e9:.3f} ns decides")

    figures = {}
    for name, figure in (("mc_taken_at_hold", point.figure), ("mc_taken_at_disturbed", characterise.disturbed(point.figure))):
        edge = characterise.ramp(point.mode_slew)
        mode = bench.step_source("vmc", "mc", 0.0, vdd, deciding + figure - edge / 2, edge)
        decisions = []
        for step in hold_steps:
            run = bench.Transient(f"hold_{name}_{step * 1e12:g}ps", hold_circuit(divider, clock, mode), stop, step, ("v(clk)", "v(out)"))
            decisions.append(hold_taken(bench.simulate(conditions, run), vdd, begin, 2 * phase))
            report(f"hold: MC rises {figure * 1e12:.1f} ps from the deciding CLK rise, at a {step * 1e12:g} ps step: "
                   f"{'taken' if decisions[-1] else 'not taken'}")
        if len(set(decisions)) != 1:
            raise bench.BenchError(f"the decision at an MC rise {figure * 1e12:.1f} ps from the CLK rise changes when the step is halved")
        figures[name] = int(decisions[0])
    return figures


benches = {"mode": mode_bench, "fmax": fmax_bench, "swing": swing_bench, "fmin": fmin_bench, "hold": hold_bench}


def main(argv):
    if len(argv) != 2 or argv[0] not in benches:
        raise bench.BenchError(f"usage: benches/prescaler.py {{{','.join(benches)}}} CELL|kit")
    conditions = bench.conditions()
    chosen = divider(argv[1])
    check_netlist(conditions, chosen)
    figures = benches[argv[0]](conditions, chosen)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise bench.BenchError(f"{name} is {value}, not a finite number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
        bench.report_cpu()
    except bench.BenchError as error:
        print(f"prescaler bench failed: {error}", file=sys.stderr)
        sys.exit(1)
