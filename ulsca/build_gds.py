"""Builds each slice's GDS from its PCell, with the sizes read from the cell's CDL."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from ulsca import cdl, pcells
from ulsca.pcells import base
from ulsca.draw import LayoutError, dbu


def sizes_from_cdl(name, declaration, path):
    schematic = cdl.subckt(path, name)
    wanted = set(declaration.devices)
    found = set(schematic.devices)
    if wanted - found:
        raise cdl.CdlError(f"{path}: subcircuit {name} lacks device(s) {', '.join(sorted(wanted - found))} that the layout draws")
    if found - wanted:
        raise cdl.CdlError(f"{path}: subcircuit {name} has device(s) {', '.join(sorted(found - wanted))} that the layout does not draw")
    parameters = {}
    for device, (kind, _, _) in declaration.devices.items():
        entry = schematic.device(device)
        if entry.kind != kind:
            raise cdl.CdlError(f"{path}: {device} is {entry.model}, the layout draws it as {kind}MOS")
        if entry.m != 1:
            raise cdl.CdlError(f"{path}: {device} has m={entry.m}; the layout draws m=1")
        parameters[f"w_{device}"] = entry.w
        parameters[f"l_{device}"] = entry.l
    return parameters


def build(name, out, schematic=None):
    declaration = pcells.cells[name]
    schematic = schematic or Path("cells") / name / f"{name}.cdl"
    parameters = sizes_from_cdl(name, declaration, schematic)
    declaration.validate(parameters)
    pcells.register()
    scratch = db.Layout()
    scratch.dbu = dbu
    base.failures.clear()
    variant = scratch.create_cell(name, "ulsca", parameters)
    if base.failures:
        raise LayoutError(f"the PCell failed: {base.failures[0]}")
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(name)
    top.copy_tree(variant)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.stem + ".part.gds")
    layout.write(str(temporary))
    os.replace(temporary, out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.build_gds")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in pcells.cells:
            print(f"build_gds: no PCell for {name}", file=sys.stderr)
            return 2
        try:
            path = build(name, Path(args.out) / f"{name}.gds")
        except (cdl.CdlError, LayoutError) as error:
            print(f"build_gds: {name}: {error}", file=sys.stderr)
            return 1
        print(f"build_gds: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
