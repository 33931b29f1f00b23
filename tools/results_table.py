#!/usr/bin/env python3
"""Markdown table of results for the README from a finished sign-off run.

    results_table.py build/signoff/echo_comp          Markdown, for the README
    results_table.py build/signoff/echo_comp --rst    reStructuredText, for the datasheet

Takes the rows of spec/table.md and the row names of report.json, which list the
rows in the same order.
"""

import json
import sys
from pathlib import Path


# Rows whose figure comes from elsewhere than the schematic of the whole circuit or a block
SOURCES = {
    "model_agreement": "model against the schematic",
    "model_grid_spread": "model fitted to the schematic",
    "seq_bench": "RTL and model in Icarus",
    "seq_reset": "RTL in Icarus",
    "seq_setup_slack": "routed sequencer",
    "seq_hold_slack": "routed sequencer",
    "seq_violations": "routed sequencer",
}


def rows(folder):
    folder = Path(folder)
    names = [item["name"] for item in json.loads((folder / "report.json").read_text())["checks"]["spec"]["items"]]
    lines = (folder / "spec" / "table.md").read_text().strip().split("\n")[2:]
    rows = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    stretch = [row for row in rows if "(stretch)" in row[-1]]
    binding = [row for row in rows if "(stretch)" not in row[-1]]
    if len(binding) != len(names):
        raise ValueError(f"{len(binding)} binding rows in table.md, {len(names)} in report.json")
    return names, binding, stretch


def table(folder):
    names, binding, stretch = rows(folder)
    out = ["| Row | Limit | Worst | Unit | Where | Status |", "|---|---|---|---|---|---|"]
    for name, (about, limit, worst, unit, where, least, greatest, status) in zip(names, binding):
        out.append(f"| {name} | {limit} | {worst or '-'} | {unit} | {where or '-'} | {status} |")
    for about, limit, worst, unit, where, least, greatest, status in stretch:
        out.append(f"| {about} | {limit} | {worst or '-'} | {unit} | {where or '-'} | {status} |")
    return "\n".join(out)


def rst_table(folder):
    names, binding, stretch = rows(folder)
    out = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Worst",
           "     - Unit", "     - Where", "     - Source", "     - Status"]
    for name, (about, limit, worst, unit, where, least, greatest, status) in zip(names, binding):
        source = SOURCES.get(name, "schematic" if "schematic" in status else "-")
        verdict = status.replace(" on the schematic", "")
        cells = (name, limit, worst or "-", unit or "-", where or "-", source, verdict)
        out.extend(("   * - " if index == 0 else "     - ") + cell for index, cell in enumerate(cells))
    return "\n".join(out)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[2] == "--rst":
        print(rst_table(sys.argv[1]))
    elif len(sys.argv) == 2:
        print(table(sys.argv[1]))
    else:
        raise SystemExit(__doc__)
