#!/usr/bin/env python3
# ============================================================================
# cpu_report.py  seconds of each sign-off check and bench step
# ============================================================================
import json
import sys

if len(sys.argv) != 2:
    sys.exit("usage: cpu_report.py report.json")

with open(sys.argv[1]) as handle:
    report = json.load(handle)

print("== seconds by check (wall)")
for name, check in report["checks"].items():
    print(f"{name:12s} {check.get('seconds', 0.0):9.1f}  {check.get('status', '?')}")


# bench steps that print their own CPU seconds (cpu_*_s figures)
def walk(node, path):
    if isinstance(node, dict):
        for key, value in node.items():
            yield from walk(value, path + [str(key)])
    elif isinstance(node, list):
        for index, value in enumerate(node):
            yield from walk(value, path + [str(index)])
    elif isinstance(node, (int, float)) and path and path[-1].startswith("cpu_"):
        yield ".".join(path), node


rows = list(walk(report.get("figures", {}), []))
if rows:
    print("== CPU seconds printed by the benches")
    for name, value in rows:
        print(f"{name:60s} {value:9.1f}")
