#!/usr/bin/env python3
# ============================================================================
# cpu_report.py  CPU seconds of each bench and fault of sign-off runs
# ============================================================================
import json
import re
import sys
from pathlib import Path

BUDGET_MINUTES = 200
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A deck prints "cpu_deck_s: N" (benches/lib/deck_cpu.sh). A command bench
# prints "cpu_STEP_s = N" for each step and "cpu_bench_total = N".
CPU_LINE = re.compile(r"^\s*cpu_\w*\s*[:=]")
STEP = re.compile(rf"^\s*(cpu_\w+_s)\s*[:=]\s*({NUMBER})\s*$")
TOTAL = re.compile(rf"^\s*cpu_bench_total\s*=\s*({NUMBER})\s*$")


class Missing(Exception):
    pass


# ---------------------------------------------------------------- one run
def run_seconds(point):
    """CPU seconds of one bench run, from the log in its folder."""
    logs = [point / name for name in ("run.log", "command.log") if (point / name).is_file()]
    if len(logs) != 1:
        raise Missing(f"{point}: {'no run.log or command.log' if not logs else 'both run.log and command.log'}")
    log = logs[0]

    steps, totals = [], []
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if not CPU_LINE.match(line):
            continue
        step, total = STEP.match(line), TOTAL.match(line)
        if step and float(step[2]) >= 0:
            steps.append(float(step[2]))
        elif total and float(total[1]) >= 0:
            totals.append(float(total[1]))
        else:
            raise Missing(f"{log}:{number}: garbled CPU line {line.strip()[:80]!r}")

    if not steps:
        raise Missing(f"{log}: no CPU figure")
    seconds = sum(steps)
    if len(totals) > 1:
        raise Missing(f"{log}: cpu_bench_total printed {len(totals)} times")
    # Each step is rounded to 0.1 s on its own, so the total may differ from
    # their sum by up to 0.05 s a step.
    if totals and abs(totals[0] - seconds) > 0.05 * len(steps) + 0.05:
        raise Missing(f"{log}: cpu_bench_total {totals[0]:.1f} s against {seconds:.1f} s in its steps")
    return seconds


# ---------------------------------------------------------------- one sign-off run
def condition(point):
    """The point's folder name without its sample, so that samples add up."""
    return re.sub(r"_sample_\d+$", "", point.name)


def read_folder(folder):
    """The report, {(owner, bench, condition): (runs, CPU seconds)}, {fault that ran
    no bench: wall seconds of its checks} and the runs that lack a figure."""
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise Missing(f"{folder}: no report.json, so this is no finished sign-off run")
    try:
        report = json.loads(report_path.read_text())
        checks = report["checks"]
    except (ValueError, KeyError, TypeError) as error:
        raise Missing(f"{report_path}: unreadable ({error})") from None

    # signoff keeps a bench run in spec/BENCH/POINT, and the rerun of a
    # planted fault in faults/FAULT/run, a sign-off run of its own. A check
    # rerun without a fault, in faults/clean-CHECK/run, is signoff's own
    # reference for the faults.
    roots = [("", folder)]
    for root in sorted(folder.glob("faults/*/run")):
        name = root.parent.name
        roots.append((f"clean rerun of {name[6:]}" if name.startswith("clean-") else f"fault {name}", root))
    rows, problems, seen = {}, [], set()
    for owner, root in roots:
        for point in sorted(path for path in root.glob("spec/*/*") if path.is_dir()):
            key = (owner or f"bench {point.parent.name}", point.parent.name, condition(point))
            seen.add(key[0])
            try:
                seconds = run_seconds(point)
            except Missing as error:
                problems.append(str(error))
                continue
            runs, total = rows.get(key, (0, 0.0))
            rows[key] = (runs + 1, total + seconds)

    wall = {}
    faults = checks.get("faults", {}).get("items", [])
    for item in faults:
        name = item.get("name", "")
        if not name or name.startswith("pending/") or name == "run":
            continue
        if f"fault {name}" in seen:
            continue
        inner = folder / "faults" / name / "run" / "report.json"
        try:
            wall[name] = sum(check["seconds"] for check in json.loads(inner.read_text())["checks"].values())
        except (OSError, ValueError, KeyError, TypeError, AttributeError):
            problems.append(f"{inner}: fault {name} reran no bench, and its report is missing or unreadable")
    return report, rows, wall, problems


# ---------------------------------------------------------------- table
def main(folders):
    if not folders:
        print("usage: cpu_report.py build/signoff/NAME [build/signoff/OTHER ...]", file=sys.stderr)
        return 2

    grand, problems = 0.0, []
    for folder in map(Path, folders):
        try:
            report, rows, wall, found = read_folder(folder)
        except Missing as error:
            problems.append(str(error))
            continue
        problems += found

        print(f"== {folder} ({report.get('name', '?')}, verdict {report.get('verdict', '?')})")
        print("Wall seconds by check:")
        for name, check in report["checks"].items():
            print(f"  {name:16s} {check.get('seconds', 0.0):9.1f}  {check.get('status', '?')}")

        print("CPU seconds by bench and fault, samples added up:")
        print(f"  {'Bench or fault':32s} {'Bench':12s} {'Condition':20s} {'Runs':>5s} {'CPU s':>9s}")
        owners = {}
        for (owner, bench, where), (runs, seconds) in sorted(rows.items()):
            print(f"  {owner:32s} {bench:12s} {where:20s} {runs:5d} {seconds:9.1f}")
            owners[owner] = owners.get(owner, 0.0) + seconds
        print("CPU seconds by bench and fault:")
        for owner, seconds in sorted(owners.items()):
            print(f"  {owner:32s} {seconds:9.1f} s {seconds / 60:7.1f} min")
        for name, seconds in sorted(wall.items()):
            print(f"  fault {name:26s} no bench run, {seconds:.1f} s wall in its checks")
        total = sum(owners.values())
        grand += total
        print(f"  {'total':32s} {total:9.1f} s {total / 60:7.1f} min")

    print(f"== CPU of every bench and fault run: {grand:.1f} s, {grand / 60:.1f} of {BUDGET_MINUTES} CPU-min "
          f"({'within' if grand <= BUDGET_MINUTES * 60 else 'over'} the budget)")
    if problems:
        print(f"== {len(problems)} runs without a CPU figure, so the total is short:")
        for problem in problems:
            print(f"  {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
