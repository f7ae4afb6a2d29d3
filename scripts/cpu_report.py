#!/usr/bin/env python3
# ============================================================================
# cpu_report.py  CPU seconds of each sign-off bench and fault
# ============================================================================
import json
import re
import sys
from pathlib import Path

BUDGET_MINUTES = 200
FIGURE = re.compile(r"^(cpu_[A-Za-z0-9_]+_s) = ([-+0-9.eE]+)\s*$")

if len(sys.argv) != 2:
    sys.exit("usage: cpu_report.py report.json")

report_path = Path(sys.argv[1])
with open(report_path) as handle:
    report = json.load(handle)
folder = report_path.parent


# Command benches print cpu_STEP_s figures for their own steps. signoff keeps
# each run's output in its run folder, a fault's under faults/NAME/.
def cpu_figures(log):
    steps = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            steps[match.group(1)] = float(match.group(2))
    return steps


def owner(log):
    parts = log.relative_to(folder).parts
    if parts[0] == "faults" and len(parts) > 1:
        return "fault " + parts[1], "/".join(parts[2:-1])
    if parts[0] == "spec" and len(parts) > 2:
        return "bench " + parts[1], "/".join(parts[2:-1])
    return "other", "/".join(parts[:-1])


runs = {}
for log in sorted(folder.rglob("command.log")):
    steps = cpu_figures(log)
    name, where = owner(log)
    runs.setdefault(name, []).append((where, steps))

# ---------------------------------------------------------------- wall time by check
print("== wall seconds by check")
for name, check in report.get("checks", {}).items():
    print(f"{name:12s} {check.get('seconds', 0.0):9.1f}  {check.get('status', '?')}")

# ---------------------------------------------------------------- CPU by bench and fault
print("== CPU seconds by bench and fault, from the cpu_*_s figures of each run")
total = 0.0
missing = []
for name in sorted(runs):
    seconds = 0.0
    for where, steps in runs[name]:
        if not steps:
            missing.append(f"{name} {where}")
            continue
        run_seconds = sum(steps.values())
        seconds += run_seconds
        print(f"  {name:28s} {where:24s} {run_seconds:9.1f}")
    total += seconds
    print(f"{name:30s} {'total':24s} {seconds:9.1f}  ({seconds / 60:.1f} min)")

print(f"== CPU total found: {total:.0f} s, {total / 60:.1f} of {BUDGET_MINUTES} CPU-min")
if missing:
    print("== runs with no CPU figure (deck benches and failed runs are not counted):")
    for entry in missing:
        print(f"  {entry}")
