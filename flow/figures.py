import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CLOCKS = ("clk", "osc")

# The kit deck's chip-level density rules, which it runs only with densityRules set. The global
# densities and the 800 um windows belong to the chip that holds the block and its fill, so
# they are counted apart from the block's own violations.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d", "LBE.i",
}

DRV_KEYS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)


class FlowError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: not a finite number: {text!r}")
    return value


def count(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or value != int(value):
        raise FlowError(f"{where}: not a count: {value!r}")
    return int(value)


# SLACK BY CORNER

def corner_slack(path):
    slack = {}
    for line_number, line in enumerate(Path(path).read_text().splitlines(), 1):
        where = f"{path}:{line_number}"
        words = line.split()
        if not words:
            continue
        if len(words) == 3:
            words.insert(2, None)
        if len(words) != 4 or words[0] not in CHECKS or words[1] not in CORNERS or words[2] not in (None,) + CLOCKS:
            raise FlowError(f"{where}: unread line {line!r}")

        check, corner, clock, value = words
        if (check, clock, corner) in slack:
            raise FlowError(f"{where}: given twice")
        if value == "none":
            raise FlowError(f"{where}: no {check} path timed on {clock} at {corner}")
        slack[(check, clock, corner)] = number(value, where)

    worst = {}
    for check in CHECKS:
        for clock in (None,) + CLOCKS:
            missing = [corner for corner in CORNERS if (check, clock, corner) not in slack]
            if missing:
                raise FlowError(f"{path}: no {check} slack of {clock or 'the design'} at {', '.join(missing)}")
            worst[(check, clock)] = min(slack[(check, clock, corner)] for corner in CORNERS)
    return worst


# METRICS

def metrics(path, keys):
    try:
        table = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(table, dict):
        raise FlowError(f"{path}: not a table of metrics")
    missing = [key for key in keys if key not in table]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return {key: count(table[key], f"{path}: {key}") for key in keys}


# KLAYOUT DRC

def drc_items(path):
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database")

    rules, density = 0, 0
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None:
            raise FlowError(f"{path}: an item without a category")
        where = f"{path}: item of {category}"
        weight = count(number(item.findtext("multiplicity", "1"), where), where)
        if category.strip().strip("'") in DENSITY_RULES:
            density += weight
        else:
            rules += weight
    return rules, density


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    for path in (reports / "6_corner_slack.rpt", reports / "6_drc.lyrdb",
                 logs / "6_report.json", logs / "5_2_route.json"):
        if not path.is_file():
            raise FlowError(f"{path}: missing, so the flow did not finish")

    worst = corner_slack(reports / "6_corner_slack.rpt")
    drv = metrics(logs / "6_report.json", DRV_KEYS)
    route = metrics(logs / "5_2_route.json", ROUTE_KEYS)
    rules, density = drc_items(reports / "6_drc.lyrdb")

    found = {
        "setup_slack_ns": worst[("setup", None)],
        "hold_slack_ns": worst[("hold", None)],
        "violations": sum(route.values()) + rules + sum(drv.values()),
        "route_drc": route["detailedroute__route__drc_errors"],
        "antenna_nets": route["detailedroute__antenna__violating__nets"],
        "drc_items": rules,
        "density_items": density,
        "max_slew_cap_fanout": sum(drv.values()),
    }
    for check in CHECKS:
        for clock in CLOCKS:
            found[f"{clock}_{check}_slack_ns"] = worst[(check, clock)]
    return found


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: figures.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        sys.exit(2)
    try:
        found = figures(sys.argv[1], sys.argv[2])
    except (FlowError, OSError) as error:
        print(f"figures.py: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
