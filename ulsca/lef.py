"""LEF abstracts read back from the finished slice layouts."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from ulsca import cdl, template
from ulsca.layers import layers

metals = ("Metal1", "Metal2")
supplies = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(ValueError):
    pass


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rectangles(region):
    """Manhattan region as rectangles, in horizontal slabs."""
    pieces = region.merged().decompose_trapezoids_to_region()
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise LefError(f"a shape at {polygon.bbox()} is not Manhattan")
        boxes.append(polygon.bbox())
    return boxes


def pins_and_obstructions(layout, cell, path):
    dbu = layout.dbu
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*layers["prBoundary"])))
    if boundary.is_empty():
        raise LefError(f"{path}: {cell.name} has no prBoundary")
    pins = {}
    obstructions = {}
    for metal in metals:
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*layers[metal]))).merged()
        taken = db.Region()
        texts = cell.begin_shapes_rec(layout.layer(*layers[f"{metal}.text"]))
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text():
                point = shape.text.trans.disp
                point = texts.trans() * db.Point(point.x, point.y)
                name = shape.text.string
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                under = drawn.interacting(probe)
                if under.is_empty():
                    raise LefError(f"{path}: pin label {name} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) "
                                   f"has no {metal} under it")
                pins.setdefault(name, {}).setdefault(metal, db.Region())
                pins[name][metal] += under
                taken += under
            texts.next()
        rest = drawn - taken
        if not rest.is_empty():
            obstructions[metal] = rest

    # a router that sees no cut in the abstract drops its own Via1 onto a pin beside the cell's, and the two merge
    cuts = db.Region(cell.begin_shapes_rec(layout.layer(*layers["Via1"])))
    for name, shapes in pins.items():
        under = cuts.interacting(sum(shapes.values(), db.Region()))
        if not under.is_empty():
            shapes["Via1"] = under
            cuts -= under
    if not cuts.is_empty():
        obstructions["Via1"] = cuts
    return boundary.bbox(), pins, obstructions


def write(name, gds, out, schematic):
    gds = Path(gds)
    if not gds.is_file():
        raise LefError(f"{gds}: no such layout")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise LefError(f"{gds}: no cell {name}")
    ports = cdl.subckt(schematic, name).ports
    box, pins, obstructions = pins_and_obstructions(layout, cell, gds)
    missing = [port for port in ports if port not in pins]
    if missing:
        raise LefError(f"{gds}: port(s) {', '.join(missing)} of {schematic} have no pin label in {name}")
    extra = [pin for pin in pins if pin not in ports]
    if extra:
        raise LefError(f"{gds}: pin label(s) {', '.join(extra)} are not ports of {schematic}")
    dbu = layout.dbu
    directions = pin_directions(schematic, name)
    width, height = box.width() * dbu, box.height() * dbu
    if abs(height - template.height) > 1e-6 or abs(width / template.site_width - round(width / template.site_width)) > 1e-6:
        raise LefError(f"{gds}: {name} is {width:.3f} by {height:.3f} um, not a whole number of {template.site} sites")
    lines = [
        "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
        f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;", "  SYMMETRY X Y ;", f"  SITE {template.site} ;",
    ]
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {directions.get(port, 'INOUT')} ;")
        lines.append(f"    USE {supplies.get(port, 'SIGNAL')} ;")
        if port in supplies:
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, region in pins[port].items():
            lines.append(f"      LAYER {metal} ;")
            lines += [f"        RECT {um(r.left * dbu)} {um(r.bottom * dbu)} {um(r.right * dbu)} {um(r.top * dbu)} ;"
                      for r in sorted(rectangles(region), key=lambda r: (r.left, r.bottom))]
        lines.append("    END")
        lines.append(f"  END {port}")
    lines.append("  OBS")
    for metal, region in obstructions.items():
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      RECT {um(r.left * dbu)} {um(r.bottom * dbu)} {um(r.right * dbu)} {um(r.top * dbu)} ;"
                  for r in sorted(rectangles(region), key=lambda r: (r.left, r.bottom))]
    lines.append("  END")
    lines.append(f"END {name}")
    lines.append("")
    lines.append("END LIBRARY")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(out.name + ".part")
    temporary.write_text("\n".join(lines) + "\n")
    os.replace(temporary, out)
    return out


def pin_directions(schematic, name):
    """Directions from the CDL's *.PININFO line."""
    directions = {}
    inside = False
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if words[:1] and words[0].upper() == ".SUBCKT":
            inside = words[1:2] == [name]
        elif inside and words[:1] and words[0].upper() == "*.PININFO":
            for word in words[1:]:
                pin, _, sort = word.partition(":")
                directions[pin] = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}.get(sort.upper(), "INOUT")
    return directions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.lef")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/lef")
    args = parser.parse_args(argv)
    for name in args.cells:
        try:
            path = write(name, Path(args.gds) / f"{name}.gds", Path(args.out) / f"{name}.lef",
                         Path("cells") / name / f"{name}.cdl")
        except (LefError, cdl.CdlError) as error:
            print(f"lef: {error}", file=sys.stderr)
            return 1
        print(f"lef: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
