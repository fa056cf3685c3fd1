"""Toggle bench: a flip-flop with QN fed back to D divides the sine clock by 2."""

import sys

from ulsca import bench

ratio = 2
periods = 10
settle = 4
fmax_search = bench.Search("fmax", 1e9, 13e9, 8, passes_above=False)
fmin_search = bench.Search("fmin", 25e6, 1.6e9, 4, passes_above=True, logarithmic=True)


def circuit(cell, sine):
    # the load copy samples the DUT's QN on the same clock and its own QN is left open
    return (
        "vdut vdd_dut 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        sine.source("vclk", "clk"),
        f"xdut qn clk qn vdd_dut 0 {cell}",
        f"xload qn clk qn_load vdd_load 0 {cell}",
    )


def toggle(conditions, cell, name, frequency):
    sine = bench.Sine.full(frequency, conditions.vdd)
    stop = (settle + ratio * (periods + 1)) * sine.period
    transient = bench.Transient(name, circuit(cell, sine), stop, sine.period / bench.samples_per_period, ("v(clk)", "v(qn)", "i(vdut)"))
    waves = bench.simulate(conditions, transient)
    verdict = bench.judge(waves.time, waves["v(clk)"], waves["v(qn)"], conditions.vdd, ratio, periods, sine.level)
    print(f"{name} at {frequency / 1e6:.2f} MHz: {verdict}", flush=True)
    return waves, verdict


def search(conditions, cell, plan):
    trials = iter(range(1, plan.steps + 1))
    found = bench.bisect(plan, lambda frequency: toggle(conditions, cell, f"{plan.name}_{next(trials)}", frequency)[1].passed)
    print(f"{plan.name} lies between {found.low / 1e6:.2f} and {found.high / 1e6:.2f} MHz", flush=True)
    return found.value


def power(conditions, cell):
    waves, verdict = toggle(conditions, cell, "power", bench.power_frequency)
    if not verdict.passed:
        raise bench.BenchError(f"the toggle fails at {bench.power_frequency / 1e9:g} GHz, so its power is no figure: {verdict.reason}")
    print(bench.qn_levels_text(*bench.window_levels(waves.time, waves["v(qn)"], verdict.start, verdict.stop)), flush=True)
    return bench.supply_power(waves.time, waves["i(vdut)"], conditions.vdd, verdict.start, verdict.stop)


def main(argv):
    if len(argv) != 1:
        raise bench.BenchError("usage: benches/toggle.py CELL")
    cell = argv[0]
    conditions = bench.conditions()

    # only the fmin row sets conditions through `at`, so each run measures the figures of its own rows
    if conditions.conditioned:
        print(f"fmin_mhz = {search(conditions, cell, fmin_search) / 1e6:.6g}")
    else:
        print(f"fmax_ghz = {search(conditions, cell, fmax_search) / 1e9:.6g}")
        print(f"power_uw = {power(conditions, cell) * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
        bench.report_cpu()
    except bench.BenchError as error:
        print(f"toggle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
