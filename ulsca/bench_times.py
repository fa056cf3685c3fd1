"""Prints the core-seconds of each spec bench of a signoff run, from what the bench scripts report."""

import argparse
import re
import sys
from pathlib import Path

line = re.compile(r"^bench core-seconds: ([0-9.]+)$", re.M)


def times(spec):
    """{bench: {run folder: core-seconds}}; a run with no report is an error."""
    found = {}
    logs = sorted(spec.glob("*/*/command.log"))
    if not logs:
        raise ValueError(f"{spec}: no bench run")
    for log in logs:
        reported = line.findall(log.read_text(errors="replace"))
        if len(reported) != 1:
            raise ValueError(f"{log}: {len(reported)} core-second reports, not 1")
        found.setdefault(log.parent.parent.name, {})[log.parent.name] = float(reported[0])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulsca.bench_times")
    parser.add_argument("--spec", default="build/signoff/ulsca/spec")
    args = parser.parse_args(argv)
    try:
        found = times(Path(args.spec))
    except (ValueError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    print("| bench | runs | core-minutes |")
    print("|---|---|---|")
    for name, runs in sorted(found.items()):
        print(f"| {name} | {', '.join(sorted(runs))} | {sum(runs.values()) / 60:.2f} |")
    print(f"| all benches | {sum(len(runs) for runs in found.values())} | {sum(sum(runs.values()) for runs in found.values()) / 60:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
