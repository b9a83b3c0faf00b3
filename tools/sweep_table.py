#!/usr/bin/env python3
# ==============================================================================
# sweep_table.py    one table from the run folders of a bench sweep
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("command.log", "run.log", "post.log")


def figures(folder):
    """The figures a run printed as 'name = number'; the last one of a name counts."""
    found = {}
    for name in LOGS:
        log = folder / name
        if log.exists():
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match[1]] = float(match[2])
    return found


def collect(roots, wanted):
    """One row a run: bench, where, and each wanted figure of that bench or 'failed'."""
    rows = []
    for root in roots:
        spec = root / "spec"
        if not spec.is_dir():
            raise ValueError(f"{root} holds no spec folder")
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            if bench.name not in wanted:
                continue
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                found = figures(run)
                cells = [f"{found[name]:.4g}" if name in found else "failed" for name in wanted[bench.name]]
                rows.append([bench.name, run.name.replace("_", " "), *cells])
    if not rows:
        raise ValueError("no run of the wanted benches was found")
    return rows


def table(rows, wanted):
    width = max(len(names) for names in wanted.values())
    lines = ["| Bench | Where | " + " | ".join(f"Figure {k + 1}" for k in range(width)) + " |",
             "|" + "---|" * (width + 2)]
    for bench, where, *cells in rows:
        named = [f"{name} {value}" for name, value in zip(wanted[bench], cells)]
        lines.append(f"| {bench} | {where} | " + " | ".join(named + [""] * (width - len(named))) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="tabulate figures from signoff sim run folders")
    parser.add_argument("roots", nargs="+", type=Path, help="--out folders of signoff sim")
    parser.add_argument("--figure", action="append", required=True, metavar="BENCH=NAME,NAME",
                        help="the figures of one bench to list")
    arguments = parser.parse_args()
    wanted = {}
    for item in arguments.figure:
        bench, _, names = item.partition("=")
        if not bench or not names:
            raise ValueError(f"--figure {item} is not BENCH=NAME,NAME")
        wanted[bench] = names.split(",")
    print(table(collect(arguments.roots, wanted), wanted))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"sweep_table: {error}", file=sys.stderr)
        sys.exit(1)
