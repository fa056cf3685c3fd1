import concurrent.futures
import dataclasses
import os
import sys

from ulsca import bench, characterise, hand_power

root = characterise.ROOT
folder = root / "build/etspc/decks"
netlist = root / "build/extracted/ulsca_etspc_dff.spice"
out = root / "build/etspc/states.md"
hold = 5e-9
edge = 20e-12
before = 0.1e-9


@dataclasses.dataclass(frozen=True)
class State:
    label: str
    tag: str
    probe: str
    high: bool
    until: float

    @property
    def at(self):
        """When the level and the current are read: just before the edge that ends the state."""
        return self.until - before


# D high with CLK low (S1 ratioed low), D low with CLK low (S2 ratioed high), then CLK high (QN ratioed high)
states = (State("S1 low (CLK 0, D 1)", "s1_low", "v(xdut.s1)", False, hold),
          State("S2 high (CLK 0, D 0)", "s2_high", "v(xdut.s2)", True, 2 * hold),
          State("QN high (CLK 1, stored 0)", "qn_high", "v(qn)", True, 3 * hold))


def pwl(points, vdd):
    return " ".join(f"{time:.12g} {level * vdd:.6g}" for time, level in points)


def levels_deck(corner, spice):
    vdd = corner.vdd
    d = [(0, 1), (hold, 1), (hold + edge, 0)]
    clk = [(0, 0), (2 * hold, 0), (2 * hold + edge, 1)]
    lines = [f"* ulsca_etspc_dff ratioed levels and static currents at {corner.name}", *characterise.header(corner, spice),
             f'.include "{netlist}"',
             "xdut d clk qn vdd vss ulsca_etspc_dff", "xload qn clk qn_load vdd_load vss ulsca_etspc_dff",
             f"vvdd vdd 0 {vdd}", f"vvdd_load vdd_load 0 {vdd}", "vvss vss 0 0",
             f"vd d 0 pwl({pwl(d, vdd)})", f"vclk clk 0 pwl({pwl(clk, vdd)})",
             ".option noinit klu method=gear", ".control", f"tran 10p {states[-1].until:.6g} 0 50p"]
    for state in states:
        lines += [f"meas tran {state.tag} find {state.probe} at={state.at:.6g}", f"meas tran {state.tag}_amps find i(vvdd) at={state.at:.6g}"]
    lines += [f"print {name}" for state in states for name in (state.tag, f"{state.tag}_amps")]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def held(corner, text, deck):
    """{tag: (level, current drawn from VDD)} of each ratioed state, from the printed measures of its deck."""
    found = {}
    for state in states:
        level = hand_power.printed_value(text, state.tag, deck)
        current = -hand_power.printed_value(text, f"{state.tag}_amps", deck)
        if (level > corner.vdd / 2) != state.high or current <= 0:
            raise bench.BenchError(f"{deck}: {state.label} not held at {corner.name}, {state.probe} at {level:.3f} V "
                                   f"drawing {current * 1e6:.2f} uA")
        found[state.tag] = (level, current)
    return found


def held_levels(corner, spice):
    text, deck = hand_power.operating_point(levels_deck(corner, spice), folder / f"levels_{corner.name}", "levels")
    return held(corner, text, deck)


def square_circuit(cell, frequency):
    period = 1 / frequency
    return (
        "vdut vdd_dut 0 {vdd}",
        "vload vdd_load 0 {vdd}",
        f"vclk clk 0 pulse(0 {{vdd}} {period / 4:.6g} {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
        f"xdut qn clk qn vdd_dut 0 {cell}",
        f"xload qn clk qn_load vdd_load 0 {cell}",
    )


def square_fmin(corner, spice):
    hot = dataclasses.replace(corner, temp=125.0)
    (folder / f"header_{corner.name}.lib").write_text("\n".join(characterise.header(hot, spice)) + "\n")
    place = folder / f"square_{corner.name}"
    place.mkdir(exist_ok=True)
    (place / ".spiceinit").write_text(characterise.spiceinit(spice))
    conditions = bench.Conditions(corner.name, hot.vdd, hot.temp, place, folder / f"header_{corner.name}.lib", netlist)
    counter = iter(range(1, 100))
    record = []

    def passes(frequency):
        period = 1 / frequency
        name = f"square_{corner.name}_{next(counter)}"
        stop = (4 + 2 * 11) * period
        transient = bench.Transient(name, square_circuit("ulsca_etspc_dff", frequency), stop, min(period / 200, 0.5e-9), ("v(clk)", "v(qn)"))
        waves = bench.simulate(conditions, transient)
        verdict = bench.judge(waves.time, waves["v(clk)"], waves["v(qn)"], hot.vdd, 2, 10, hot.vdd / 2)
        record.append(f"{name} at {frequency / 1e6:.4g} MHz: {verdict}")
        return verdict.passed

    found = bench.bisect(bench.Search("square fmin", 10e3, 1e9, 10, passes_above=True, logarithmic=True), passes)
    return found, record


def tables(levels, squares):
    lines = ["| state | corner | level (V) | static current (uA) |", "|---|---|---|---|"]
    for name, found in levels.items():
        for state in states:
            level, current = found[state.tag]
            lines.append(f"| {state.label} | {name} | {level:.4f} | {current * 1e6:.1f} |")
    lines += ["", "| corner | lowest square clock at 125 C, 20 ps edges |", "|---|---|"]
    for name, (found, _) in squares.items():
        lines.append(f"| {name} | {found.value / 1e6:.4g} MHz (fails at {found.low / 1e6:.4g} MHz) |")
    return "\n".join(lines) + "\n"


def main():
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    config = characterise.read_config(root / "signoff/ulsca.toml")
    spice = config.get("spice", {})
    corners = characterise.corners(config)
    if not netlist.is_file():
        raise bench.BenchError(f"{netlist}: missing, run make extract first")
    # the stamp names the code that runs, so it is taken before a commit made during the run can move HEAD
    stamp = bench.commit_stamp()
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        levels = dict(zip([corner.name for corner in corners], pool.map(lambda corner: held_levels(corner, spice), corners)))
        squares = dict(zip([corner.name for corner in corners], pool.map(lambda corner: square_fmin(corner, spice), corners)))
    for _, record in squares.values():
        print("\n".join(record), file=sys.stderr)
    text = tables(levels, squares) + f"\nRun by `python benches/etspc_states.py` at commit {stamp}.\n"
    out.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, characterise.CharacteriseError) as error:
        print(f"E-TSPC states bench failed: {error}", file=sys.stderr)
        sys.exit(1)
