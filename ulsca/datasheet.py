"""Writes a cell's datasheet, cells/CELL/README.md, from its views, the Liberty files and signoff's spec values."""

import argparse
import csv
import importlib.util
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from ulsca import bench, cdl, characterise, hand_power, leakage_check, liberty, template
from ulsca.characterise import HAND_FACTOR, HELD_FROM, HELD_TO, RAIL, hand_check, wiring_capacitance

root = Path(__file__).resolve().parents[1]
values_path = "build/signoff/ulsca/spec/values.csv"
values_columns = ("row", "where", "value", "unit")
kit_cell = "sg13g2_dfrbpq_1"
conventional_cell = "ulsca_div23_conv"
# the E-TSPC states in which no stage fights, so that their leakage is the off-state leakage alone
quiet_states = {"ulsca_etspc_dff": ("D & CLK & !QN", "!D & CLK & !QN")}


def gigahertz(hertz):
    return f"{hertz / 1e9:g} GHz"

about = {
    "ulsca_tspc_dff": (
        "A positive-edge true-single-phase-clock flip-flop with an inverting output: QN = not D after a rising CLK edge. "
        "Three stages of three devices each precharge on the low clock phase and evaluate on the high phase. "
        "The stored state is dynamic, so the clock must keep running and its edges must stay within CLK max_transition. "
        "A CLK edge slower than that limit lets both clock devices of a stage conduct and loses a stored 1. "
        "QN = 1 dips on every rising CLK edge while stage 2 evaluates, because stage 3 sees the precharged S2 first, "
        "so QN must be sampled by edge-triggered logic only. "
        "Setup and hold are tables over CLK and D slew, since the hold time grows with the CLK slew."
    ),
    "ulsca_etspc_dff": (
        "A positive-edge extended true-single-phase-clock flip-flop with an inverting output: QN = not D after a rising "
        "CLK edge. Each of its three stages has two devices and is ratioed, so it draws static current while both "
        "conduct: the NMOS wins in stage 1 (MN1 against MP1) and the PMOS in stages 2 and 3 (MP2 against MN2, MP3 against MN3). "
        "The weak device of each stage has a longer gate. The ratioed levels stay within 10 % of the rail at tt and ss. "
        "A stored 0 leaves its band within tens of nanoseconds at tt and 125 C with the clock stopped low, so the clock must keep running. "
        "The cell is the candidate netlist of the architecture, unchanged."
    ),
    "ulsca_div23_conv": (
        "A 2/3 prescaler of two TSPC flip-flops with static NOR gates between them, at the constant widths of the "
        "TSPC prescaler study (every NMOS 0.6 um, every PMOS 1.0 um). With Q1 and Q2 the flip-flop outputs, "
        "OUT = not Q2, D1 = OUT, N1 = NOR(Q1, MC) and D2 = NOR(OUT, N1). MC = 1 divides CLK by 2 and MC = 0 by 3. "
        "The cell has no reset, and it reaches its cycle within three clock periods from any state. "
        "The Liberty describes the two bits with a statetable whose variables IQ1 and IQ2 are the data the flip-flops "
        "stored (Q1 = not IQ1, Q2 = not IQ2, OUT = IQ2), and MC has setup and hold against the rising CLK."
    ),
    "ulsca_div23_merged": (
        "A 2/3 prescaler of two TSPC flip-flops in which the first NOR is merged into flip-flop 1 and the second into "
        "stage 1 of flip-flop 2, at the constant widths of the conventional cell (every NMOS 0.6 um, every PMOS 1.0 um). "
        "An NMOS with its gate on MC pulls flip-flop 1's output S3 low, so S3 = Q1 and not MC, flip-flop 2 samples "
        "NOR(S3, Q2), and D1 = OUT = not Q2. MC = 1 divides CLK by 2 and MC = 0 by 3. The cell has {devices} devices where "
        "the conventional cell has {conventional}. In divide-by-2 the MC NMOS fights flip-flop 1's stage-3 pull-up in every second "
        "clock-high phase, so S3 is a ratioed low there and the cell draws a static current while it lasts. "
        "The Liberty statetable uses the data the flip-flops stored (S3 = not IQ1 while MC = 0, Q2 = not IQ2, OUT = IQ2)."
    ),
}
constraint_labels = (("setup_rising", "setup"), ("setup_falling", "setup before the CLK fall"), ("hold_rising", "hold"))
loop_frequencies = (1e9, 2e9, 3e9)
window_figures = (("MC setup before the CLK fall (the window's lead)", "setup_falling"),
                  ("MC hold after the CLK rise (the window's trail)", "hold_rising"))


class DatasheetError(RuntimeError):
    pass


def bench_script(name):
    """A bench script of benches/, for the figures and line formats that it owns."""
    spec = importlib.util.spec_from_file_location(name, characterise.ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


prescaler = bench_script("prescaler")
holding = bench_script("holding")


def run_stamp():
    """The commit that make check ran at, with + where its tree had changes."""
    path = root / "build/check_commit.txt"
    if not path.is_file():
        raise DatasheetError(f"{path}: no record of the make check run; run make check first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise DatasheetError(f"{path}: names no commit")
    return lines[0].strip() + ("+" if len(lines) > 1 and lines[1].strip() else "")


def lef_sites(path, name):
    """Width of a cell's LEF abstract in sites."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no LEF")
    found = re.search(rf"(?ms)^MACRO {name}\b.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", path.read_text())
    if not found:
        raise DatasheetError(f"{path}: no SIZE for {name}")
    sites = float(found.group(1)) / template.site_width
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{path}: {name} is {found.group(1)} um wide, not a whole number of sites")
    return round(sites)


def kit_density():
    """(transistors, sites) of the kit's flip-flop, from the kit's own CDL and LEF."""
    if not os.environ.get("PDK_ROOT"):
        raise DatasheetError("PDK_ROOT is not set, so the kit's cells cannot be read")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    cdl_path, lef_path = kit / "cdl/sg13g2_stdcell.cdl", kit / "lef/sg13g2_stdcell.lef"
    if not cdl_path.is_file():
        raise DatasheetError(f"{cdl_path}: the kit's CDL is missing")
    found = re.search(rf"(?ms)^\.SUBCKT {kit_cell} .*?^\.ENDS", cdl_path.read_text())
    if not found:
        raise DatasheetError(f"{cdl_path}: no subcircuit {kit_cell}")
    devices = sum(1 for line in found.group(0).splitlines() if line.startswith("M"))
    return devices, lef_sites(lef_path, kit_cell)


def cell_group(path, name):
    try:
        return liberty.read_cell(root / path, name)
    except liberty.LibertyError as error:
        raise DatasheetError(str(error)) from None


def pin_group(group, name, corner):
    found = group.first("pin", name)
    if found is None:
        raise DatasheetError(f"no pin {name} in the {corner} Liberty")
    return found


def timing_group(pin, related, sort, corner):
    for timing in pin.all("timing"):
        if timing.get("related_pin") == related and timing.get("timing_type") == sort:
            return timing
    raise DatasheetError(f"no {sort} timing of {pin.name} from {related} in the {corner} Liberty")


def table(group, kind):
    """(index_1, index_2 or None, rows) of a table in a timing group, or None where it has none. A table whose values
    are not numbers or do not fill its indices fails."""
    garbled = DatasheetError(f"garbled {kind} table in the {group.get('timing_type')} timing from {group.get('related_pin')}")
    try:
        found = group.table(kind)
    except (TypeError, ValueError):
        raise garbled from None
    if found is None:
        return None
    first, second, rows = found
    lengths = [len(row) for row in rows]
    if second:
        fits = lengths == [len(second)] * len(first)
    elif first:
        fits = lengths in ([len(first)], [1] * len(first))
    else:
        fits = lengths == [1]
    if not fits or not all(math.isfinite(value) for row in rows for value in row):
        raise garbled
    return found


def table_at(group, kind):
    """The middle entry of a table: middle slew and middle load of a delay table."""
    found = table(group, kind)
    if found is None:
        raise DatasheetError(f"no {kind} table in the {group.get('timing_type')} timing from {group.get('related_pin')}")
    first, second, values = found
    i = len(first) // 2
    j = len(second) // 2 if second else 0
    return values[i][j] if second else values[0][i] if len(values) == 1 else values[i][0]


def worst_constraint(pin, kind):
    """The largest entry of every rise and fall constraint table of this timing type, or None where there is none."""
    worst = None
    for timing in pin.all("timing"):
        if timing.get("timing_type") == kind:
            for name in ("rise_constraint", "fall_constraint"):
                found = table(timing, name)
                if found:
                    value = max(max(row) for row in found[2])
                    worst = value if worst is None else max(worst, value)
    return worst


def corner_constraints(groups, pin_name, kind):
    """{corner: worst_constraint} of a pin, where a table at one corner must have its partner at the other."""
    found = {corner: worst_constraint(pin_group(group, pin_name, corner), kind) for corner, (_, group) in groups.items()}
    if None in found.values() and set(found.values()) != {None}:
        raise DatasheetError(f"{pin_name} has a {kind} table at {', '.join(corner for corner, value in found.items() if value is not None)} "
                             f"and none at {', '.join(corner for corner, value in found.items() if value is None)}")
    return found


def spec_rows():
    """The spec rows of the specification's limits and of the project's other configuration files in signoff/, by
    row name."""
    path = root / "signoff/ulsca.limits.toml"
    if not path.is_file():
        raise DatasheetError(f"{path}: no specification limits")
    found = {}
    for path in sorted((root / "signoff").glob("*.toml")):
        try:
            with open(path, "rb") as stream:
                rows = tomllib.load(stream).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        for row in rows:
            if row["name"] in found:
                raise DatasheetError(f"{path}: spec row {row['name']} stands in another file too")
            found[row["name"]] = row
    return found


def read_values():
    """The rows of signoff's spec/values.csv of the last make check, each value a finite number."""
    path = root / values_path
    if not path.is_file():
        raise DatasheetError(f"{path}: no spec values; run make check first")
    rows = []
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if missing := [column for column in values_columns if column not in (reader.fieldnames or [])]:
            raise DatasheetError(f"{path}: no column {', '.join(missing)}")
        for row in reader:
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not (math.isfinite(value) and row["row"] and row["where"]):
                raise DatasheetError(f"{path}:{reader.line_num}: garbled row {row}")
            rows.append(row | {"value": value})
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def spec_values(name):
    """[(value row, specification row)] of every row of the specification that names this cell, each of which must
    have a value."""
    rows = {row_name: row for row_name, row in spec_rows().items() if row.get("cell") == name}
    if not rows:
        raise DatasheetError(f"{name}: no row of the specification names this cell")
    found = [(row, rows[row["row"]]) for row in read_values() if row["row"] in rows]
    if missing := sorted(set(rows) - {row["row"] for row, _ in found}):
        raise DatasheetError(f"{root / values_path}: no value of {name}'s row {', '.join(missing)}")
    return found


def report(path, hint):
    """The lines of a report that a check or bench of the project wrote."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing; {hint}")
    lines = path.read_text(errors="replace").strip().splitlines()
    if not lines:
        raise DatasheetError(f"{path}: empty; {hint}")
    return lines


def stamped(path, command):
    """The lines of a bench's report, which must name its command and commit once."""
    lines = report(path, f"run {command.removeprefix('python ')} first")
    found = [line for line in lines if re.fullmatch(rf"Run by `{re.escape(command)}` at commit [0-9a-f]{{7,40}}\+?\.", line)]
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines 'Run by `{command}` at commit ...', one expected")
    return lines


def device_count(cell):
    return len(cdl.subckt(root / "cells" / cell / f"{cell}.cdl", cell).devices)


def description(name):
    """The cell's paragraph, with its device counts taken from the CDLs."""
    if name not in about:
        raise DatasheetError(f"{name}: no description; the datasheet writer knows {', '.join(about)}")
    counts = {key: device_count(cell) for key, cell in (("devices", name), ("conventional", conventional_cell))
              if f"{{{key}}}" in about[name]}
    return about[name].format(**counts)


def power(watts):
    """A power with a prefix that keeps three significant digits readable."""
    for scale, unit in ((1e-6, "uW"), (1e-9, "nW")):
        if abs(watts) >= scale:
            return f"{watts / scale:.3g} {unit}"
    return f"{watts / 1e-12:.3g} pW"


def state_leakage(group):
    """{when: watts} of a Liberty cell group, whose leakage unit is 1 pW."""
    return {entry.get("when"): entry.number("value") * 1e-12 for entry in group.all("leakage_power")}


def leakage_lines(name, groups):
    held = f"{HELD_FROM * 1e9:g} to {HELD_TO * 1e9:g} ns"
    lines = ["## Leakage and retention", "",
             f"The Liberty leakage of a state is VDD times the supply's mean current from {held} after the edge that set "
             "the state, while the cell holds it. A ratioed state's fighting current is part of it, since that current is "
             "the state's static power. Each state is reached by clock edges from power-up, as in operation: a flip-flop's "
             "by a rising edge at which its output switches, a prescaler's through a synchronising MC sequence and the edges "
             "that enter the state, with MC moving only while CLK is high. Where several states of a prescaler show the same "
             "pins, the figure is the mean of theirs.", "", "| state | tt | ss |", "|---|---|---|"]
    found = {corner: state_leakage(group) for corner, (_, group) in groups.items()}
    if set(found["tt"]) != set(found["ss"]) or not found["tt"]:
        raise DatasheetError(f"{name}: the leakage states differ between tt ({', '.join(found['tt']) or 'none'}) and ss "
                             f"({', '.join(found['ss']) or 'none'})")
    for when in found["tt"]:
        lines.append(f"| {when} | {power(found['tt'][when])} | {power(found['ss'][when])} |")
    lines.append("")
    if name in quiet_states:
        if missing := [when for when in quiet_states[name] if when not in found["tt"]]:
            raise DatasheetError(f"{name}: no Liberty leakage of the state {', '.join(missing)}")
        lines += ["The off-state leakage alone is that of the states in which no stage fights: "
                  + " and ".join(f"{when} ({power(found['tt'][when])} at tt, {power(found['ss'][when])} at ss)" for when in quiet_states[name]) + ".", ""]
    lines += ["The holding bench (`python benches/holding.py`) sets each state as the characteriser does and stops the clock. "
              f"The first table gives the supply current {held} after the state was set, as the mean and the greatest over "
              "the states, and over its last nanosecond. Where the current over the last nanosecond is the lower, a node "
              "that a device in weak inversion charges is still settling, and the Liberty figure of those states lies above "
              f"their current once settled. The second gives, for each dynamic node that stands within {holding.band * 100:g} % of a rail, the least time over "
              "the states until it leaves that band. The Liberty leakage holds only within that time, since a node that "
              "leaves its band can turn on both devices of the stage it drives.", ""]
    lines += stamped(root / "build/holding" / f"{name}.md", "python benches/holding.py") + [""]
    checked = [when for cell, when in leakage_check.checked if cell == name]
    if checked:
        path = root / "build/bench/leakage_check.txt"
        blocks = "\n".join(report(path, "no second method of the leakage; run make check first")).split("\n\n")
        for when in checked:
            part = [block for block in blocks if block.startswith(f"{name}, {when}, ")]
            if len(part) != 1:
                raise DatasheetError(f"{path}: {len(part)} blocks of {name} in the state {when}, one expected")
            lines += ["The second method (`python -m ulsca.leakage_check` in `make check`) adds the off currents of the devices "
                      "that the supply feeds in one state, each from a single-device run at the levels that the held state's nets stand at.",
                      "", "```", *part[0].splitlines(), "```", ""]
    return lines


def liberty_files():
    """{corner: its Liberty file in lib/, relative to the project} of every corner of the configuration."""
    try:
        return {corner.name: characterise.corner_library(corner.name).relative_to(characterise.ROOT)
                for corner in characterise.corners(characterise.read_config(characterise.ROOT / "signoff/ulsca.toml"))}
    except characterise.CharacteriseError as error:
        raise DatasheetError(str(error)) from None


def qn_lines(name):
    """QN's highest and lowest level over the counted periods of the toggle bench's power run."""
    rows = []
    for corner in liberty_files():
        log = root / "build/signoff/ulsca/spec" / hand_power.flops[name].bench / corner / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: no toggle bench output; run make check first")
        try:
            highest, lowest = bench.printed_qn_levels(log.read_text(errors="replace"), str(log))
        except bench.BenchError as error:
            raise DatasheetError(str(error)) from None
        rows.append(f"| {corner} | {highest:.3f} | {lowest:.3f} |")
    return ["## Output levels", "",
            f"QN's highest and lowest level over the counted periods of the toggle bench's power run at {gigahertz(bench.power_frequency)}, with QN fed back "
            "to D and loaded by a second copy. Clock feed-through can carry QN past the rails.", "",
            "| corner | highest (V) | lowest (V) |", "|---|---|---|", *rows, ""]


def hand_power_lines(name):
    path = root / hand_power.flops[name].out
    found = report(path, "no hand check of the toggle power; run make check first")
    if not found[0].startswith(f"Toggle power of {name} "):
        raise DatasheetError(f"{path}: not the hand check of {name}'s toggle power")
    return ["## Hand check of the toggle power", "", "Written by `python -m ulsca.hand_power` after the toggle bench.", "", "```",
            *found, "```", ""]


window_benches = {"ulsca_div23_merged": "mode_merged"}
hold_bench = "hold_merged"


def bench_log_path(name, corner):
    return root / "build/signoff/ulsca/spec" / window_benches[name] / corner / "command.log"


def bench_log(name, corner):
    log = bench_log_path(name, corner)
    if not log.is_file():
        raise DatasheetError(f"{log}: no mode bench output; run make check first")
    return log.read_text(errors="replace")


def fmax_values(measured):
    """{(mode, corner): GHz} of a cell's fmax rows among its spec values."""
    found = {}
    for row, limit in measured:
        if limit.get("figure", "").split(".")[-1] in ("fmax_div2_ghz", "fmax_div3_ghz"):
            found[limit["figure"].split(".")[-1][5:9], row["where"].split()[0]] = row["value"]
    return found


compared_rows = (("fmax_div2_{}_tt", "fmax divide-by-2, tt (GHz)"), ("fmax_div2_{}_ss", "fmax divide-by-2, ss (GHz)"),
                 ("fmax_div3_{}_tt", "fmax divide-by-3, tt (GHz)"), ("fmax_div3_{}_ss", "fmax divide-by-3, ss (GHz)"),
                 ("power_div2_{}", f"supply power divide-by-2, {gigahertz(bench.power_frequency)}, tt (uW)"),
                 ("power_div3_{}", f"supply power divide-by-3, {gigahertz(bench.power_frequency)}, tt (uW)"),
                 ("clock_power_div2_{}", f"clock power divide-by-2, {gigahertz(bench.power_frequency)}, tt (uW)"), ("area_{}", "area, bounding box (um2)"))


def comparison_lines(name):
    """The cell's main figures beside those of the conventional cell and the kit-cell divider, from the same run. A
    figure that the specification has no row for is a dash, and a row without a value fails."""
    rows = spec_rows()
    found = {}
    for row in read_values():
        found.setdefault(row["row"], {})[row["where"].split()[0]] = row["value"]
    short = name.rsplit("_", 1)[-1]
    lines = ["## Against the conventional cell and the kit divider", "",
             "Figures of the same run, all after extraction and with the same drive and pass rule, each divider driving the "
             "CLK input of a copy of itself. The kit divider "
             "is built from sg13g2_dfrbpq_1, sg13g2_nor2_1 and sg13g2_inv_1, and its fmax search has its own bracket.", "",
             f"| figure | {name} | {conventional_cell} | kit divider |", "|---|---|---|---|"]
    for row, label in compared_rows:
        values = []
        for variant in (short, "conv", "kit"):
            key = row.format(variant)
            if key not in rows:
                values.append("-")
                continue
            if key not in found:
                raise DatasheetError(f"{root / values_path}: no value of the specification's row {key}")
            # a row of one corner, or of none as the area, has a single value
            entry = found[key]
            value = entry.get("tt", next(iter(entry.values())) if len(entry) == 1 else None)
            if value is None:
                raise DatasheetError(f"{root / values_path}: row {key} has values at {', '.join(entry)} and none at tt")
            values.append(f"{value:.4g}")
        lines.append(f"| {label} | {' | '.join(values)} |")
    return lines + [""]


def window_lines(name, groups, measured):
    """The MC window: its Liberty figures, the window sweep's guard band, the longest MC loop delay and the mode bench's
    runs at its edges."""
    figures = {label: corner_constraints(groups, "MC", kind) for label, kind in window_figures}
    if missing := [f"{label} at {corner}" for label, values in figures.items() for corner, value in values.items() if value is None]:
        raise DatasheetError(f"{name}: no Liberty table for {', '.join(missing)}")
    setups = figures[window_figures[0][0]]
    delays = {corner: table_at(timing_group(pin_group(group, "OUT", corner), "CLK", "rising_edge", corner), "cell_rise")
              for corner, (_, group) in groups.items()}
    lines = ["## MC window", "",
             "S3 is pulled low by the MC NMOS, and once CLK falls nothing raises it until the next rising edge. A fall of MC "
             "while CLK is low is therefore not seen in that cycle, and the cell divides by 2 where the statetable divides by 3. "
             "In the state that follows a rise of OUT, MC must settle before the CLK fall and hold through the next rising edge. "
             "The Liberty states this window for both MC edges: setup_falling gives its lead, the setup of an MC fall before "
             "the CLK fall, and hold_rising its trail, the hold of an MC rise after the CLK rise. Each is the figure of the "
             "MC edge that sets that side of the window, and it is taken for the other edge too, which needs less. The "
             "Verilog model makes OUT unknown when MC moves inside the window.", "",
             "| figure, largest over the slews (ns) | tt | ss |", "|---|---|---|",
             *(f"| {label} | {values['tt']:.4g} | {values['ss']:.4g} |" for label, values in figures.items()),
             f"| CLK to OUT rise delay, middle of the table (ns) | {delays['tt']:.4g} | {delays['ss']:.4g} |", ""]
    lines += [f"The MC tables are taken with every CLK edge at the table's CLK slew. A rising edge stores the state from its "
              f"predecessor, and CLK falls and rises again, each edge {characterise.STEP * 1e9:g} ns after the last, or "
              f"{characterise.STEP / 2 * 1e9:g} ns past the end of its ramp where that is later. A CLK that stays low longer "
              "before the timed rise lets the floating S3 droop and Q2 fall further below ground, which moves the hold later.", "",
              f"The hold bench (`{hold_bench}`) runs the cell in divide-by-3 from power-up on such a clock at the last point of "
              f"both slew indexes of the hold table, with {characterise.MERGED.loads[0] * 1e15:g} fF on OUT. MC rises once at "
              "the Liberty hold and once at its disturbed point, against the CLK rise that ends the state after a rise of OUT, "
              f"and each run is made at a {prescaler.hold_steps[0] * 1e12:g} ps and a {prescaler.hold_steps[1] * 1e12:g} ps "
              "longest step, which must decide alike. The cell must not take the MC rise at the hold and must take it at the "
              "disturbed point. Its rows are in the bench figures.", ""]
    lines += ["The window sweep (`python benches/window_sweep.py`) finds the flip point of each MC edge at each corner and MC "
              "slew, the time of that edge against the clock edge of its Liberty figure at which the output periods first "
              "differ from those of the mode held through the window. The guard band is the distance between the decision's "
              "flip point and the Liberty figure, which the characteriser sets by its push-out rule, or by its glitch rule "
              "where OUT stands, as it does on both sides of this window.", "",
              *stamped(root / "build/window" / f"{name}.md", "python benches/window_sweep.py"), ""]
    fmax = fmax_values(measured)
    frequencies = sorted(set(loop_frequencies) | {value * 1e9 for (mode, corner), value in fmax.items()})
    lines += ["A loop that changes MC from the CLK rise that raises OUT (a counter clocked by OUT) must bring MC to the "
              "cell within half an input period less the setup. The table gives that longest loop delay, and what is left "
              "of it after the cell's own CLK to OUT delay; a negative figure means that no loop fits.", "",
              "| input frequency (GHz) | longest MC loop delay tt (ps) | after CLK to OUT tt (ps) | longest MC loop delay ss (ps) | after CLK to OUT ss (ps) |",
              "|---|---|---|---|---|"]
    for frequency in frequencies:
        half = 0.5 / frequency * 1e9
        cells = [f"{(half - setups[corner]) * 1e3:.0f} | {(half - setups[corner] - delays[corner]) * 1e3:.0f}" for corner in ("tt", "ss")]
        names = [f"fmax_{mode} {corner}" for (mode, corner), value in fmax.items() if abs(value * 1e9 - frequency) < 1]
        lines.append(f"| {frequency / 1e9:.4g}{' (' + ', '.join(names) + ')' if names else ''} | {cells[0]} | {cells[1]} |")
    runs = {corner: window_runs(name, corner) for corner in ("tt", "ss")}
    lines += ["", f"The mode bench repeats its run for each side of the window with an MC fall and an MC rise, once "
              f"{prescaler.window_margin * 1e12:g} ps outside the Liberty figure and once at its disturbed point, where the figure is "
              f"moved by the larger of {characterise.DISTURBED_SHARE * 100:g} % of its magnitude and {characterise.DISTURBED_LEAST * 1e12:g} ps "
              f"in the direction that shortens the margin. The runs use the bench's {gigahertz(bench.power_frequency)} sine and "
              f"{prescaler.mode_edge * 1e12:g} ps MC edges, and the Liberty figures are read at their slews. The MC falls are placed in "
              "the divide-by-2 periods of the mode run, and the MC rises in the divide-by-3 periods that follow an MC fall ahead "
              "of the setup.", "",
              f"Each run is judged by the rule that sets the Liberty figure. Its deciding output period and "
              f"{prescaler.window_periods} more are counted, and OUT at the CLK rise that shows the decision is compared with the "
              "same edge of the mode run's cycle of that mode, in which MC holds through the window. A run is disturbed when its "
              "deciding period differs from that of the run outside, when OUT's edge there comes later than in the reference by "
              f"more than {characterise.PUSH_OUT * 100:g} % of the reference's CLK to OUT delay, or when OUT, standing there, "
              f"strays from its rail by more than in the reference plus {characterise.GLITCH_MARGIN * 100:g} % of VDD. Delays are "
              "taken at 50 % of CLK and OUT. The run outside must decide as MC held through the window does and stay within "
              "both limits, and the disturbed run must be disturbed. The output periods of every run join the mode's period "
              "figures.", "",
              *(f"The {side} of an MC {direction} has no flip point, because {reason}. Its disturbed run is a listed miss, judged "
                "as the run outside is." for (side, direction), reason in prescaler.window_misses.items()), "",
              "| corner | run | Liberty figure (ps) | MC edge at (ps) | periods | periods with MC held | OUT at the deciding CLK rise | verdict |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, found in runs.items():
        lines += [window_row(corner, run, parts) for run, parts in found.items()]
    return lines + [""]


def window_runs(name, corner):
    """{run: the parts of its line} of the mode bench's window runs at a corner, each run of the bench exactly once."""
    try:
        return prescaler.read_window_lines(bench_log(name, corner), bench_log_path(name, corner))
    except bench.BenchError as error:
        raise DatasheetError(str(error)) from None


def window_row(corner, run, parts):
    side, direction, point = run.split("_")
    if parts["delay"] is not None:
        edge = f"falls {parts['delay']} ps after CLK ({parts['reference']} ps in {parts['mode']}), a push-out of {parts['push']} %"
    elif parts["stray"] is not None:
        edge = f"stands, straying {parts['stray']} % of VDD ({parts['standing']} % in {parts['standing_mode']})"
    else:
        edge = parts["edge"]
    verdict = "listed miss" if parts["verdict"].startswith("a listed miss") else parts["verdict"]
    return (f"| {corner} | {side}, MC {direction}, {point} | {parts['stated']} | {parts['figure']} | {parts['counts'] or 'none'} | "
            f"{parts['held']} | {edge} | {verdict} |")


def contention_lines(name):
    rows = []
    for corner in ("tt", "ss"):
        found = re.findall(r"(?m)^contention: (.*)$", bench_log(name, corner))
        if len(found) != 1:
            raise DatasheetError(f"{name} at {corner}: {len(found)} contention lines in the mode bench's output, one expected")
        rows.append(f"{corner}: {found[0]}")
    lines = ["## Contention in divide-by-2", "",
             "With MC = 1, flip-flop 1's stage-3 pull-up (gate S2A) turns on against the MC NMOS in every second clock-high "
             "phase. The mode bench reads S3 and the supply current in its divide-by-2 run at 70 % of each input period, "
             "where CLK is still above VDD/2 and OUT has settled, and takes the fighting current as the difference between the periods with S2A low "
             "and the others.", "", "```", *rows, "```", ""]
    check = report(root / "build/bench/contention_check.txt", "no second method of the contention; run make check first")
    lines += ["The second method (`python -m ulsca.contention_check` in `make check`) solves the DC operating point of the "
              "two devices alone, with the pull-up's gate at the S2A level that the bench read.", "", "```", *check, "```", ""]
    return lines


def port_lines(name, circuit, groups, wiring):
    """The ports table. Every CDL port but the supplies must be a Liberty pin, and every Liberty pin a CDL port."""
    pins = {pin.name: pin for pin in groups["tt"][1].all("pin")}
    if unmatched := sorted((set(circuit.ports) ^ set(pins)) - {port for port in circuit.ports if RAIL.fullmatch(port)}):
        raise DatasheetError(f"{name}: {', '.join(unmatched)} not both a CDL port and a Liberty pin")
    lines = ["## Ports", "",
             "The wiring capacitance is the sum of the extracted netlist's capacitors on the pin's net, to every other net.", "",
             "| port | direction | capacitance tt (fF) | capacitance ss (fF) | wiring (fF) | max transition tt / ss (ns) |",
             "|---|---|---|---|---|---|"]
    for port in circuit.ports:
        if port in pins:
            pin = pins[port]
            slow = pin_group(groups["ss"][1], port, "ss")
            capacitance = [pin.get("capacitance"), slow.get("capacitance")]
            limits = [pin.get("max_transition"), slow.get("max_transition")]
            lines.append(f"| {port} | {pin.get('direction')} | {capacitance[0] or '-'} | {capacitance[1] or '-'} | "
                         f"{wiring[port] * 1e15:.2f} | {limits[0] or '-'} / {limits[1] or '-'} |")
        else:
            lines.append(f"| {port} | supply | - | - | - | - |")
    return lines + [""]


def states_lines():
    return ["## Ratioed states and square clock", "",
            "Measured on the extracted netlist by `python benches/etspc_states.py`: each ratioed state's level and static "
            "current, and the lowest square clock at which the toggle still divides by 2 at 125 C.", "",
            *stamped(root / "build/etspc/states.md", "python benches/etspc_states.py"), ""]


def second_method_lines():
    return ["## Second method of the mode bench", "",
            "Written by `python -m ulsca.second_method` in `make check`, from the waveform of the tt mode run.", "", "```",
            *report(root / "build/bench/second_method.txt", "no second method of the mode bench; run make check first"), "```", ""]


def text(name, stamp):
    lines = [f"# {name}", "", description(name), ""]
    schematic = root / "cells" / name / f"{name}.cdl"
    circuit = cdl.subckt(schematic, name)
    groups = {corner: cell_group(path, name) for corner, path in liberty_files().items()}
    _, typical = groups["tt"]
    pins = {pin.name: pin for pin in typical.all("pin")}
    measured = spec_values(name)

    netlist = root / "build/extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise DatasheetError(f"{netlist}: no extracted netlist; run make extract first")
    lines += port_lines(name, circuit, groups, wiring_capacitance(netlist, name, list(pins)))

    lines += ["## Devices", "", "| device | model | drain | gate | source | W | L |", "|---|---|---|---|---|---|---|"]
    for device in circuit.devices.values():
        lines.append(f"| {device.name} | {device.model} | {device.drain} | {device.gate} | {device.source} | {device.w} | {device.l} |")
    sites = lef_sites(root / "cells" / name / f"{name}.lef", name)
    kit_devices, kit_sites = kit_density()
    count = len(circuit.devices)
    area = f"Area: {typical.number('area'):.2f} um2 by the cell outline ({sites} sites of {template.site_width:g} um by {template.height:g} um), the figure of the LEF SIZE and of the Liberty area."
    for row, limit in measured:
        if limit.get("figure", "").endswith(".area_um2"):
            area += (f" The specification's row {row['row']} is judged on signoff's own figure, {row['value']:.2f} um2, the bounding "
                     "box of every drawn layer, which reaches past the outline where the supply rails, the N-well and the taps extend into the neighbouring row and cells, as they do in the kit's cells.")
    lines += ["", area, "",
              f"Density: {count} transistors in {sites} sites, {count / sites:.2f} a site. The kit's {kit_cell} places "
              f"{kit_devices} in {kit_sites} sites, {kit_devices / kit_sites:.2f} a site.", ""]

    lines += ["## Timing", "",
              "Delays are at the middle point of the tables (input slew and load), constraints are the largest entry of each table.", "",
              "| figure | tt | ss |", "|---|---|---|"]
    rows = []
    for pin in typical.all("pin"):
        for timing in pin.all("timing"):
            if timing.get("timing_type") in ("rising_edge", "falling_edge"):
                related = timing.get("related_pin")
                for kind, label in (("cell_rise", "rise"), ("cell_fall", "fall")):
                    rows.append((f"{related} to {pin.name} {label} delay (ns)", pin.name, related, timing.get("timing_type"), kind))
    for label, pin_name, related, sort, kind in rows:
        values = [table_at(timing_group(pin_group(groups[corner][1], pin_name, corner), related, sort, corner), kind) for corner in groups]
        lines.append(f"| {label} | {values[0]:.4g} | {values[1]:.4g} |")
    for pin_name in pins:
        for kind, label in constraint_labels:
            found = corner_constraints(groups, pin_name, kind)
            if found["tt"] is not None:
                lines.append(f"| {pin_name} {label}, worst over the slews (ns) | {found['tt']:.4g} | {found['ss']:.4g} |")
    leakage = [groups[corner][1].number("cell_leakage_power") * 1e-12 for corner in groups]
    lines += [f"| cell leakage, mean of the states | {power(leakage[0])} | {power(leakage[1])} |", ""]
    lines += leakage_lines(name, groups)
    if name in hand_power.flops:
        lines += qn_lines(name)

    lines += ["## Bench figures", "", "Measured by signoff's spec check on the extracted netlist, against each row's limit.", ""]
    if isinstance(characterise.CELLS.get(name), characterise.Prescaler):
        lines += ["The bench figures are measured with a full-swing sine from an ideal source and OUT driving the CLK input of "
                  "one more cell of the same kind, whose MC is at the same level. OUT also drives the cell's own first "
                  "flip-flop, so a heavier OUT load lowers fmax and moves fmin. With 32 fF, the Liberty's max_capacitance, and "
                  "a flip-flop on OUT, the conventional cell in both modes and the merged cell in divide-by-3 fail the "
                  "specification's fmax limits at tt and ss.", ""]
    lines += ["| row | figure | corner | value | limit |", "|---|---|---|---|---|"]
    for row, limit in measured:
        bound = " and ".join(f"{word} {limit[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in limit)
        lines.append(f"| {row['row']} | {limit.get('about', '').split(': ', 1)[-1]} | {row['where']} | "
                     f"{row['value']:.4g} {row['unit']}".rstrip() + f" | {bound} {row['unit']}".rstrip() + " |")
    lines.append("")

    stated = {corner: (groups[corner][0].number("nom_voltage"),
                       {pin: pin_group(groups[corner][1], pin, corner).number("capacitance") * 1e-15
                        for pin in pins if pins[pin].get("direction") == "input"})
              for corner in groups}
    inputs = [pin for pin in pins if pins[pin].get("direction") == "input"]
    check, wrong = hand_check(name, schematic, stated, wiring_capacitance(netlist, name, inputs))
    lines += ["## Hand check of the input capacitance", "",
              "Each gate counts Cox W L (VDD - |Vt|) / VDD plus its overlap on both sides, with the electrical oxide thickness, "
              "overlap capacitance and thresholds of the SG13G2 process specification, and the pin's net adds the wiring "
              "capacitance of the extracted netlist. A gate inside a series stack counts its overlap alone. "
              f"The characteriser refuses a Liberty whose pin capacitance is more than a factor {HAND_FACTOR:g} from this figure.", "", "```"]
    lines += [line for line in check.splitlines() if line.strip() and "input capacitance from" not in line]
    lines += ["```", ""]
    if wrong:
        raise DatasheetError(f"{name}: hand check out of bounds for {', '.join(wrong)}")
    if name == "ulsca_etspc_dff":
        lines += states_lines()
    if name in window_benches:
        lines += comparison_lines(name)
        lines += window_lines(name, groups, measured)
        lines += contention_lines(name)
    if name == conventional_cell:
        lines += second_method_lines()
    if name in hand_power.flops:
        lines += hand_power_lines(name)
    lines += ["## Run", "",
              f"Generated by `python -m ulsca.datasheet {name}` from lib/ (written by `make lib`) and {values_path}, "
              f"written by `make check` at commit {stamp}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.datasheet")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        stamp = run_stamp()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for name in args.cells:
        try:
            body = text(name, stamp)
        except (DatasheetError, cdl.CdlError, liberty.LibertyError) as error:
            print(f"datasheet: {name}: {error}", file=sys.stderr)
            return 1
        out = root / "cells" / name / "README.md"
        temporary = out.with_name("README.md.part")
        temporary.write_text(body)
        os.replace(temporary, out)
        print(f"datasheet: wrote {out.relative_to(root)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
