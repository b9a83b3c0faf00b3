#!/usr/bin/env python3
# ==============================================================================
# powerup_table.py    power-up codes against the settled calibration
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sweep_table  # noqa: E402

BENCH = re.compile(r"^powerup_(\d+)us_(vddl|vdda)_first$")
CYCLES = (26, 40)
CORNERS = {"tt": 0, "ss_cold": 1, "ff_hot": 2}
ERROR = re.compile(r"(?m)^Error:\s*(.*)$")


def error_of(folder):
    """The first error line that a bench script printed, or None."""
    for name in sweep_table.LOGS:
        log = folder / name
        if log.exists():
            match = ERROR.search(log.read_text(errors="replace"))
            if match:
                return match[1].strip()
    return None


def runs(specs, bench):
    """Run folders of one bench, over every spec folder given."""
    return sorted((path for spec in specs if (spec / bench).is_dir() for path in (spec / bench).iterdir()
                   if path.is_dir()), key=lambda path: path.name)


def settled_codes(specs):
    """The code of bench cal at each corner, or the reason it has none."""
    codes = {}
    found = runs(specs, "cal")
    if not found:
        raise ValueError("no run of bench cal was found")
    for run in found:
        found = sweep_table.figures(run)
        problem = error_of(run)
        codes[run.name] = int(found["code"]) if "code" in found and problem is None else (problem or "no code")
    return codes


def rows(specs):
    settled = settled_codes(specs)
    benches = sorted({path.name for spec in specs for path in spec.iterdir() if path.is_dir() and BENCH.match(path.name)},
                     key=lambda name: (int(BENCH.match(name)[1]), BENCH.match(name)[2] != "vddl"))
    found_rows = []
    for bench in benches:
        ramp, first = BENCH.match(bench).groups()
        for run in runs(specs, bench):
            found = sweep_table.figures(run)
            reference = settled.get(run.name, "no cal run")
            row = {"corner": run.name, "ramp_us": int(ramp), "first": first.upper(), "settled": reference,
                   "code": found.get("code"), "cycles": found.get("done_cycles"),
                   "vx_v": found.get("vx_release_v"), "vddl_ma": found.get("vddl_release_ma"),
                   "cpu_s": found.get("ramp_cpu_s", 0.0) + found["tran_cpu_s"] if "tran_cpu_s" in found else None}
            row["status"] = status(row, error_of(run))
            found_rows.append(row)
    if not found_rows:
        raise ValueError("no power-up run was found")
    return found_rows


def status(row, problem):
    if problem:
        return f"fails: {problem}"
    if row["code"] is None or row["cycles"] is None:
        return "fails: no code or cycle count"
    if not isinstance(row["settled"], int):
        return f"fails: settled code missing ({row['settled']})"
    if not CYCLES[0] <= row["cycles"] <= CYCLES[1]:
        return f"fails: done after {row['cycles']:.0f} cycles"
    if row["code"] != row["settled"]:
        return f"fails: code {row['code'] - row['settled']:+.0f} from settled"
    return "pass"


def table(found_rows):
    def cell(value, form):
        return "-" if value is None else (form.format(value) if not isinstance(value, str) else value)

    lines = ["| Corner | Ramp (us) | First rail | VX at release (V) | VDDL at release (mA) | Code | Settled code "
             "| Cycles | CPU (s) | Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in found_rows:
        lines.append(f"| {row['corner']} | {row['ramp_us']} | {row['first']} | {cell(row['vx_v'], '{:.4f}')} | "
                     f"{cell(row['vddl_ma'], '{:.3f}')} | {cell(row['code'], '{:.0f}')} | "
                     f"{cell(row['settled'], '{}')} | {cell(row['cycles'], '{:.0f}')} | "
                     f"{cell(row['cpu_s'], '{:.0f}')} | {row['status']} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="tabulate make powerup against the settled calibration")
    parser.add_argument("roots", nargs="+", type=Path, help="--out folders of signoff sim")
    arguments = parser.parse_args()
    specs = [root / "spec" for root in arguments.roots]
    for spec in specs:
        if not spec.is_dir():
            raise ValueError(f"{spec.parent} holds no spec folder")
    found_rows = sorted(rows(specs), key=lambda row: CORNERS.get(row["corner"], len(CORNERS)))
    print(table(found_rows))
    failed = [row for row in found_rows if row["status"] != "pass"]
    if failed:
        print(f"powerup_table: {len(failed)} of {len(found_rows)} runs fail", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"powerup_table: {error}", file=sys.stderr)
        sys.exit(1)
