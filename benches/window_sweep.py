"""Flip points of the merged prescaler's MC window with the mode bench's 1 GHz sine, found by bisection at 20 and 50 ps
MC edges, against the Liberty figures at the same slews."""

import concurrent.futures
import dataclasses
import os
import sys

import prescaler
from ulsca import bench, characterise

root = characterise.ROOT
folder = root / "build/window"
cell = "ulsca_div23_merged"
# MC ramps from rail to rail in each edge, whose slew between Liberty's thresholds is prescaler.edge_slew of it
edges = (20e-12, 50e-12)
steps = 10

# the MC edge that sets each side of the window, the CLK edge that times that side (in input periods after the CLK
# rise that raised OUT), the bracket of MC's offset from that CLK edge, and whether the Liberty promises that an edge
# outside that side is seen in the deciding cycle: an MC fall ahead of the setup is seen, and an MC rise past the hold
# is not
sides = {
    "setup": ("fall", 0.5, bench.Search("setup", -200e-12, 300e-12, steps, passes_above=False), True),
    "hold": ("rise", 1.0, bench.Search("hold", -400e-12, 100e-12, steps, passes_above=True), False),
}
labels = {"setup": "fall, setup before the CLK fall", "hold": "rise, hold after the CLK rise"}


@dataclasses.dataclass(frozen=True)
class Flip:
    corner: str
    side: str
    edge: float
    figure: float
    resolution: float
    liberty: float

    @property
    def guard(self):
        """How much longer the Liberty figure holds MC than the cell needs; negative where the cell needs more."""
        return self.liberty - self.figure


class Sweep:
    """One side of the window at one corner and MC edge, in its own run folder."""

    def __init__(self, conditions, side, edge, report=None):
        self.conditions, self.side, self.edge = conditions, side, edge
        self.direction, self.delay, self.search, self.promise = sides[side]
        self.sine = bench.Sine.full(prescaler.frequency, conditions.vdd)
        self.divider = prescaler.divider(cell)
        self.report = report or prescaler.report
        self.runs = 0

    def simulate(self, name, moves, stop):
        self.runs += 1
        source = prescaler.mc_source(prescaler.mc_points(moves, self.conditions.vdd, self.edge))
        transient = bench.Transient(f"{name}_{self.runs}", prescaler.circuit(self.divider, self.sine, source), stop,
                                    self.sine.period / bench.samples_per_period, ("v(clk)", "v(mc)", "v(out)"))
        return bench.simulate(self.conditions, transient)

    def deciding(self):
        """(MC's earlier moves, the deciding OUT rise, the CLK rise that raised it). An MC fall is decided in the
        divide-by-2 periods, placed as the mode bench places it, and an MC rise in the divide-by-3 periods of a run
        whose MC falls a quarter period ahead of the CLK fall."""
        period, vdd = self.sine.period, self.conditions.vdd
        # a stop on the print grid ended some runs with ngspice's 'timestep too small' at their last point, so this one,
        # unlike those placed after a measured OUT rise, is moved off it by half a print step
        stop = (prescaler.settle + 2 * prescaler.ratios["div3"] + 0.5 + 0.5 / bench.samples_per_period) * period
        waves = self.simulate("reference", (), stop)
        verdict = bench.judge(waves.time, waves["v(clk)"], waves["v(out)"], vdd, prescaler.ratios["div2"], 1, self.sine.level)
        if not verdict.passed:
            raise bench.BenchError(f"{self.name}: the reference run does not divide by 2 ({verdict.reason})")
        begin, clock = prescaler.deciding_rise(waves["v(out)"], waves.time, vdd, verdict.start + 2 * period, stop, period)
        if self.direction == "fall":
            return (), begin, clock
        moves = (clock + period / 4,)
        stop = begin + (prescaler.ratios["div3"] + 1.5) * period
        waves = self.simulate("reference", moves, stop)
        begin, clock = prescaler.deciding_rise(waves["v(out)"], waves.time, vdd, begin + period, stop, period)
        return moves, begin, clock

    @property
    def name(self):
        return f"{self.conditions.corner} {self.side} at {self.edge * 1e12:.0f} ps"

    def kept(self, moves, begin, clock, offset):
        """Whether an MC edge offset from the CLK edge of this side gives the deciding period that the Liberty promises
        outside the window, with full swing. Near the flip point OUT can stay short of a rail, and such a period keeps
        no promise."""
        period, vdd = self.sine.period, self.conditions.vdd
        old, new = (prescaler.ratios[mode] for mode in prescaler.directions[self.direction])
        promised = new if self.promise else old
        stop = begin + (2 * prescaler.ratios["div3"] + 1.5) * period
        waves = self.simulate("trial", (*moves, clock + self.delay * period + offset), stop)
        _, _, found = bench.output_periods(waves.time, waves["v(clk)"], waves["v(out)"], vdd, self.sine.level, start=clock)
        if not found:
            raise bench.BenchError(f"{self.name}: no whole output period after the MC edge at {offset * 1e12:+.2f} ps")
        fault = found[0].fault(vdd, (promised,))
        self.report(f"{self.name}: MC {self.direction} {offset * 1e12:+.2f} ps from the CLK edge, "
                    f"{fault or f'the output period holds {promised} input periods'}, promise {'broken' if fault else 'kept'}")
        return not fault

    def flip(self, liberty):
        moves, begin, clock = self.deciding()
        found = bench.bisect(self.search, lambda offset: self.kept(moves, begin, clock, offset))
        middle = (found.low + found.high) / 2
        figure = -middle if self.side == "setup" else middle
        return Flip(self.conditions.corner, self.side, self.edge, figure, (found.high - found.low) / 2, liberty)


def table(flips):
    lines = ["| corner | MC edge | MC slew | flip point (ps) | Liberty figure (ps) | guard band, Liberty less flip point (ps) |",
             "|---|---|---|---|---|---|"]
    for flip in flips:
        slew = f"{flip.edge * 1e12:.0f} ps, 0 to 100 % ({prescaler.edge_slew(flip.edge) * 1e12:.0f} ps, 20 to 80 %)"
        lines.append(f"| {flip.corner} | {labels[flip.side]} | {slew} | {flip.figure * 1e12:.1f} ± {flip.resolution * 1e12:.1f} | "
                     f"{flip.liberty * 1e12:.1f} | {flip.guard * 1e12:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if argv:
        raise bench.BenchError("usage: benches/window_sweep.py")
    stamp = bench.commit_stamp()
    config = characterise.read_config(root / "signoff/ulsca.toml")
    spice = config.get("spice", {})
    corners = [corner for corner in characterise.corners(config) if corner.name in ("tt", "ss")]
    if [corner.name for corner in corners] != ["tt", "ss"]:
        raise bench.BenchError(f"the configuration's corners {', '.join(corner.name for corner in corners) or 'none'} are not tt and ss")
    source = root / f"build/extracted/{cell}.spice"
    if not source.is_file():
        raise bench.BenchError(f"{source}: missing, run make extract first")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(characterise.solvable(source.read_text(errors="replace")))
    (folder / ".spiceinit").write_text(characterise.spiceinit(spice))
    os.environ["SPICE_USERINIT_DIR"] = str(folder)

    work = []
    for corner in corners:
        header = folder / f"{corner.name}.spice"
        header.write_text("\n".join(characterise.header(corner, spice)) + "\n")
        for edge in edges:
            for side in sides:
                place = folder / f"{corner.name}_{side}_{edge * 1e12:.0f}ps"
                place.mkdir(exist_ok=True)
                conditions = bench.Conditions(corner.name, corner.vdd, corner.temp, place, header, netlist)
                liberty = prescaler.window_limits(conditions, prescaler.divider(cell), edge=edge)[side, sides[side][0]]
                work.append((Sweep(conditions, side, edge), liberty))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        flips = list(pool.map(lambda item: item[0].flip(item[1]), work))

    text = table(flips) + f"\nRun by `python benches/window_sweep.py` at commit {stamp}.\n"
    (folder / f"{cell}.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (bench.BenchError, characterise.CharacteriseError) as error:
        print(f"window sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
