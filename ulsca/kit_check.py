"""Judges the kit-cell comparison rows from the figures that mode_kit and fmax_kit print in a signoff run.

signoff runs these benches but judges no binding row of a bench that holds only kit cells, so this check stands in
for the spec rows of the kit divider and computes the goals that combine them.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

from ulsca import bench

root = Path(__file__).resolve().parents[1]
benches = ("mode_kit", "fmax_kit")
corners = ("tt", "ss")
goal_term = re.compile(r"spec\.([a-z0-9_]+)")


class KitCheckError(RuntimeError):
    pass


def printed(path):
    """{name: value} of the figures a bench printed in a run."""
    if not path.is_file():
        raise KitCheckError(f"{path}: no bench output; signoff run must run mode_kit and fmax_kit first")
    try:
        found = bench.printed_figures(path.read_text(), path)
    except bench.BenchError as error:
        raise KitCheckError(str(error)) from None
    if not found:
        raise KitCheckError(f"{path}: the bench printed no figure")
    return found


def kit_rows(limits):
    return [row for row in limits.get("spec", []) if row["figure"].split(".")[0] in benches]


def judge(rows, figures):
    """Each row at each of its corners: (row name, corner, value, bound text, met). A missing figure is a failure."""
    results = []
    for row in rows:
        bench, name = row["figure"].split(".")
        for corner in row.get("corners", corners):
            key = (bench, corner)
            if key not in figures or name not in figures[key]:
                raise KitCheckError(f"{row['name']}: {bench} printed no {name} at {corner}")
            value = figures[key][name]
            met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
            bound = " and ".join(f"{word} {row[key_]:g}" for key_, word in (("min", "at least"), ("max", "at most")) if key_ in row)
            results.append((row["name"], corner, value, bound, met))
    return results


def margin(row, value):
    """Distance inside the row's bounds; negative outside."""
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    return min(sides) if sides else 0.0


def worst(row, values):
    """The value of least margin, as signoff takes a row's figure for its goals."""
    return min(values, key=lambda value: margin(row, value))


def goals(limits, results, measured):
    """Goals that name a kit row, evaluated where every term is known: (figure, value or None, bound text)."""
    rows = {row["name"]: row for row in limits.get("spec", [])}
    kit = {}
    for name, corner, value, bound, met in results:
        kit.setdefault(name, []).append(value)
    known = {name: worst(rows[name], values) for name, values in {**measured, **kit}.items() if name in rows and values}
    found = []
    for goal in limits.get("goal", []):
        terms = goal_term.findall(goal.get("value", ""))
        if not any(term in kit for term in terms):
            continue
        bound = " and ".join(f"{word} {goal[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in goal)
        if any(term not in known for term in terms):
            found.append((goal["figure"], None, bound))
            continue
        expression = goal_term.sub(lambda match: repr(known[match[1]]), goal["value"])
        found.append((goal["figure"], eval(expression, {"__builtins__": {}}), bound))
    return found


def measured_rows(path):
    """{row: [values]} from signoff's spec/values.csv, for the project's own rows."""
    values = {}
    if not path.is_file():
        return values
    with open(path) as stream:
        for row in csv.DictReader(stream):
            values.setdefault(row["row"], []).append(float(row["value"]))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.kit_check")
    parser.add_argument("--run", default="build/signoff/ulsca", help="the signoff run folder")
    parser.add_argument("--limits", default="signoff/ulsca.limits.toml")
    args = parser.parse_args(argv)
    run = root / args.run
    try:
        with open(root / args.limits, "rb") as stream:
            limits = tomllib.load(stream)
        rows = kit_rows(limits)
        if not rows:
            raise KitCheckError(f"{args.limits}: no row of {' or '.join(benches)}")
        figures = {(bench, corner): printed(run / "spec" / bench / corner / "command.log") for bench in benches for corner in corners}
        results = judge(rows, figures)
    except (KitCheckError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"kit_check: {error}", file=sys.stderr)
        return 1
    print("| row | corner | value | limit | met |")
    print("|---|---|---|---|---|")
    for name, corner, value, bound, met in results:
        print(f"| {name} | {corner} | {value:g} | {bound} | {'yes' if met else 'NO'} |")
    for figure, value, bound in goals(limits, results, measured_rows(run / "spec" / "values.csv")):
        shown = "not measured" if value is None else f"{value:.4g}"
        print(f"goal {figure} = {shown} ({bound or 'recorded'})")
    unmet = [f"{name} at {corner}" for name, corner, _, _, met in results if not met]
    if unmet:
        print(f"kit_check: FAIL: {', '.join(unmet)}")
        return 1
    print(f"kit_check: PASS: {len(results)} kit row values within the specification's limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
