"""Benches of the 2/3 prescalers and of the kit-cell comparison divider."""

import dataclasses
import math
import re
import sys

from ulsca import bench

frequency = 1e9
settle = 4
mode_periods = 20
search_periods = 10
mode_edge = 20e-12
ratios = {"div2": 2, "div3": 3}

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


def divider(name):
    if name == "kit":
        return Divider("kit_div23", kit_divider, kit_cells, kit_cells, fmax_searches["kit"])
    return Divider(name, (), (name,), (), fmax_searches["cell"])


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

    @property
    def passed(self):
        return all(verdict.passed for verdict in self.verdicts.values())


def mode_result(waves, vdd, plan, level):
    time, clock, output = waves.time, waves["v(clk)"], waves["v(out)"]

    # the output period that holds the MC step is skipped, and divide-by-3 starts at the next OUT rise;
    # each mode's lock runs from its first CLK rise to the OUT rise that starts its first exact full-swing period
    windows = {"div2": (0.0, plan.switch), "div3": (plan.switch + mode_edge, None)}
    verdicts = {
        mode: bench.judge(time, clock, output, vdd, ratios[mode], mode_periods, level, start=start, stop=stop)
        for mode, (start, stop) in windows.items()
    }

    figures = {}
    for mode, verdict in verdicts.items():
        if verdict.counts:
            figures[f"{mode}_periods_min"] = verdict.lowest
            figures[f"{mode}_periods_max"] = verdict.highest
    if all(verdict.passed for verdict in verdicts.values()):
        figures["lock_ns"] = max(verdict.lock for verdict in verdicts.values()) * 1e9
    for mode, verdict in verdicts.items():
        if verdict.passed:
            figures[f"power_{mode}_uw"] = bench.supply_power(time, waves["i(vdut)"], vdd, verdict.start, verdict.stop) * 1e6
    for mode, verdict in verdicts.items():
        if verdict.passed:
            figures[f"clock_power_{mode}_uw"] = bench.clock_power(time, waves["i(vclk)"], clock, vdd, verdict.start, verdict.stop) * 1e6
    return ModeResult(figures, verdicts)


mode_vectors = ("v(clk)", "v(mc)", "v(out)", "i(vdut)", "i(vclk)")


def mode_bench(conditions, divider):
    sine = bench.Sine.full(frequency, conditions.vdd)
    plan = ModePlan.at(frequency)
    transient = bench.Transient("mode", circuit(divider, sine, plan.source(conditions.vdd)), plan.stop, sine.period / bench.samples_per_period, mode_vectors)
    result = mode_result(bench.simulate(conditions, transient), conditions.vdd, plan, sine.level)
    for name, verdict in result.verdicts.items():
        report(f"mode {name}: {verdict}")
    report(f"mode: MC falls at {plan.switch * 1e9:.2f} ns, and the output period that holds its edge is not counted")
    if not result.passed:
        report("mode: the run fails, so only the period counts are printed, and lock and power are left out where a mode failed")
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


benches = {"mode": mode_bench, "fmax": fmax_bench, "swing": swing_bench, "fmin": fmin_bench}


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
