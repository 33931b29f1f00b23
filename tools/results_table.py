#!/usr/bin/env python3
"""Markdown table of results for the README from a finished sign-off run.

    results_table.py build/signoff/echo_comp          Markdown, for the README
    results_table.py build/signoff/echo_comp --rst    reStructuredText, for the datasheet
    results_table.py build/signoff/echo_comp --rst trim_range,cal_time   those rows only, in that order

Takes the rows of spec/table.md and the row names of report.json, which list the
rows in the same order.
"""

import json
import sys
from pathlib import Path


# Where each row's figure comes from. signoff calls every simulated figure "on the schematic" in
# its status, also where the configuration keys the drawn core, so the view is named here.
EXTRACTED = "whole circuit, core extracted"
SOURCES = {
    "function_tt": EXTRACTED, "function": EXTRACTED, "delay_variation": EXTRACTED,
    "delay_10mv": EXTRACTED, "power": EXTRACTED, "stability": EXTRACTED, "startup": EXTRACTED,
    "bias_startup": EXTRACTED, "bias_running": EXTRACTED, "delay_variation_fast_low_supply": EXTRACTED,
    "delay_variation_slow_hot_low_supply": EXTRACTED, "delay_variation_typical_hot_low_supply": EXTRACTED,
    "model_agreement": "model against the whole circuit, core extracted",
    "model_grid_spread": "model fitted to block benches",
    "seq_bench": "RTL and model in Icarus",
    "seq_reset": "RTL in Icarus",
    "seq_setup_slack": "routed sequencer",
    "seq_hold_slack": "routed sequencer",
    "seq_violations": "routed sequencer",
    "delay_variation_trimmed": EXTRACTED, "rest_level_spread": EXTRACTED,
    "cal_residual": "whole circuit and sequencer, core extracted",
    "cal_residual_below": "whole circuit and sequencer, core extracted",
    "cal_time": "whole circuit and sequencer, core extracted",
    "cal_code_held": "whole circuit and sequencer, core extracted",
}
SOURCES.update({f"probe_{node}_{kind}": EXTRACTED
                for node in ("receiver", "link1", "link2", "link3") for kind in ("spread", "ratio")})


def source(name):
    return SOURCES.get(name, "schematic")


def verdict(status):
    return status.replace(" on the schematic", "")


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
    out = ["| Row | Limit | Worst | Unit | Where | Source | Status |", "|---|---|---|---|---|---|---|"]
    for name, (about, limit, worst, unit, where, least, greatest, status) in zip(names, binding):
        out.append(f"| {name} | {limit} | {worst or '-'} | {unit} | {where or '-'} | {source(name)} | {verdict(status)} |")
    for about, limit, worst, unit, where, least, greatest, status in stretch:
        out.append(f"| {about} | {limit} | {worst or '-'} | {unit} | {where or '-'} | - | {verdict(status)} |")
    return "\n".join(out)


def rst_table(folder, only=None):
    names, binding, stretch = rows(folder)
    pairs = list(zip(names, binding))
    if only is not None:
        found = dict(pairs)
        missing = [name for name in only if name not in found]
        if missing:
            raise ValueError(f"no row {', '.join(missing)} in report.json")
        pairs = [(name, found[name]) for name in only]
    out = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit", "     - Worst",
           "     - Unit", "     - Where", "     - Source", "     - Status"]
    for name, (about, limit, worst, unit, where, least, greatest, status) in pairs:
        cells = (name, limit, worst or "-", unit or "-", where or "-", source(name), verdict(status))
        out.extend(("   * - " if index == 0 else "     - ") + cell for index, cell in enumerate(cells))
    return "\n".join(out)


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[2] == "--rst":
        print(rst_table(sys.argv[1]))
    elif len(sys.argv) == 4 and sys.argv[2] == "--rst":
        print(rst_table(sys.argv[1], sys.argv[3].split(",")))
    elif len(sys.argv) == 2:
        print(table(sys.argv[1]))
    else:
        raise SystemExit(__doc__)
