"""Second method for the merged prescaler's contention figures: S3's level and the fighting current from a DC operating
point of the two devices that fight, against what the mode bench read late in the clock-high phases of its divide-by-2
run."""

import argparse
import re
import sys
from pathlib import Path

from ulsca import bench, cdl, characterise, hand_power

root = characterise.ROOT
cell = "ulsca_div23_merged"
pull_up, pull_down = "MP14", "MN16"
band = (0.85, 1 / 0.85)
printed = re.compile(r"(?m)^contention: at \d+ % of the \d+ input periods with S2A low, S3 at (\S+) mV with S2A at (\S+) mV, "
                     r"and the supply current less that of the \d+ others: (\S+) uA; S3's highest level while CLK is high in those "
                     r"periods: \S+ mV$")


class CheckError(RuntimeError):
    pass


def bench_figures(log):
    """(S3's level, S2A's level, the fighting current) that the mode bench printed, in volts and amperes."""
    log = Path(log)
    if not log.is_file():
        raise CheckError(f"{log}: missing, run the mode bench of {cell} first")
    found = printed.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise CheckError(f"{log}: {len(found)} contention lines, one expected")
    try:
        level, gate, current = (float(word) for word in found[0])
    except ValueError:
        raise CheckError(f"{log}: garbled contention line") from None
    if not (0 < level and 0 < current):
        raise CheckError(f"{log}: contention figures {level:g} mV and {current:g} uA, where both must be positive")
    return level * 1e-3, gate * 1e-3, current * 1e-6


def fight_deck(header, vdd, gate, devices):
    """The pull-up with its gate at S2A's level and the MC NMOS with its gate at VDD, both on S3, with the run's own
    header."""
    lines = ["* ulsca_div23_merged S3 contention, DC operating point", f'.include "{header}"', f"vsupply vdd 0 {vdd:.9g}",
             f"vgate s2a 0 {gate:.9g}"]
    for device in devices:
        gate_net, source = ("s2a", "vdd") if device.kind == "p" else ("vdd", "0")
        lines.append(f"x{device.name.lower()} s3 {gate_net} {source} {source} {device.model} w={device.w} l={device.l} m={device.m}")
    return "\n".join(lines + [".option klu reltol=1e-6", ".control", "op", "print v(s3)", "print -i(vsupply)", "quit", ".endc", ".end", ""])


def operating_figures(text, source):
    try:
        return hand_power.printed_value(text, "v(s3)", source), hand_power.printed_value(text, "-i(vsupply)", source)
    except bench.BenchError as error:
        raise CheckError(str(error)) from None


def run_vdd(header):
    header = Path(header)
    if not header.is_file():
        raise CheckError(f"{header}: missing, run the mode bench of {cell} first")
    found = re.findall(r"(?m)^\.param vdd=(\S+)$", header.read_text(errors="replace"))
    if len(found) != 1:
        raise CheckError(f"{header}: {len(found)} lines '.param vdd=', one expected")
    try:
        return float(found[0])
    except ValueError:
        raise CheckError(f"{header}: vdd is not a number: {found[0]!r}") from None


def check(folder, work):
    """(agree, report lines) for the mode bench's run in folder."""
    folder = Path(folder)
    level, gate, current = bench_figures(folder / "command.log")
    vdd = run_vdd(folder / "header.spice")
    circuit = cdl.subckt(root / "cells" / cell / f"{cell}.cdl", cell)
    devices = [circuit.device(name) for name in (pull_up, pull_down)]
    try:
        text, _ = hand_power.operating_point(fight_deck((folder / "header.spice").resolve(), vdd, gate, devices), Path(work), "contention")
    except bench.BenchError as error:
        raise CheckError(str(error)) from None
    dc_level, dc_current = operating_figures(text, Path(work) / "contention.log")
    ratios = {"level": level / dc_level, "current": current / dc_current}
    agree = all(band[0] <= ratio <= band[1] for ratio in ratios.values())
    lines = [f"{cell} contention, {folder.name} ({vdd:g} V): {pull_up} with its gate at S2A's {gate * 1e3:.1f} mV against {pull_down} "
             "with its gate at VDD, both on S3, at a DC operating point",
             f"  S3: {level * 1e3:.1f} mV in the mode bench, {dc_level * 1e3:.1f} mV at the operating point, ratio {ratios['level']:.3f}",
             f"  current: {current * 1e6:.2f} uA in the mode bench, {dc_current * 1e6:.2f} uA at the operating point, ratio {ratios['current']:.3f}",
             f"  both ratios must lie within {band[0]:.3f} to {band[1]:.3f}: {'they do' if agree else 'they do not'}"]
    return agree, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.contention_check", description=__doc__)
    parser.add_argument("--run", action="append", default=None, help="mode bench run folders (default: tt and ss of signoff run)")
    parser.add_argument("--out", default="build/bench/contention_check.txt")
    args = parser.parse_args(argv)
    runs = args.run or [f"build/signoff/ulsca/spec/mode_merged/{corner}" for corner in ("tt", "ss")]
    lines, good = [], True
    try:
        for run in runs:
            agree, text = check(root / run, root / "build/contention_check" / Path(run).name)
            good &= agree
            lines += text + [""]
    except (CheckError, cdl.CdlError, characterise.CharacteriseError) as error:
        print(f"contention check failed: {error}", file=sys.stderr)
        return 1
    out = root / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print("\n".join(lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
