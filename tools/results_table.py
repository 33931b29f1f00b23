#!/usr/bin/env python3
"""Markdown table of results for the README from a finished sign-off run.

    results_table.py build/signoff/echo_comp

Takes the rows of spec/table.md and the row names of report.json, which list the
rows in the same order.
"""

import json
import sys
from pathlib import Path


def table(folder):
    folder = Path(folder)
    names = [item["name"] for item in json.loads((folder / "report.json").read_text())["checks"]["spec"]["items"]]
    lines = (folder / "spec" / "table.md").read_text().strip().split("\n")[2:]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    stretch = [row for row in rows if "(stretch)" in row[-1]]
    binding = [row for row in rows if "(stretch)" not in row[-1]]
    if len(binding) != len(names):
        raise ValueError(f"{len(binding)} binding rows in table.md, {len(names)} in report.json")
    out = ["| Row | Limit | Worst | Unit | Where | Status |", "|---|---|---|---|---|---|"]
    for name, (about, limit, worst, unit, where, least, greatest, status) in zip(names, binding):
        out.append(f"| {name} | {limit} | {worst or '-'} | {unit} | {where or '-'} | {status} |")
    for about, limit, worst, unit, where, least, greatest, status in stretch:
        out.append(f"| {about} | {limit} | {worst or '-'} | {unit} | {where or '-'} | {status} |")
    return "\n".join(out)


if __name__ == "__main__":
    print(table(sys.argv[1]))
