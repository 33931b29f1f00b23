#!/usr/bin/env python3
"""Datasheet curves from the tables of a sign-off run. Needs matplotlib.

    plot_datasheet.py reference DLY_FOLDER PNG SOURCE   delay against reference, one panel a corner
    plot_datasheet.py offset SPEC_FOLDER PNG            offset histogram, one panel a corner
    plot_datasheet.py noise SPEC_FOLDER PNG             input noise density at the trip point
    plot_datasheet.py model SPEC_FOLDER PNG             the model's delay against the transistors' dly runs
    plot_datasheet.py rest SPEC_FOLDER PNG              delay at 10 mV against the input's rest level
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import edges  # noqa: E402
import plot_delay  # noqa: E402

CORNERS = plot_delay.CORNERS


def delay_against_reference(folder, target, source):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        by_overdrive = {}
        for (level, direction), points in plot_delay.curves(Path(folder) / corner).items():
            for overdrive, delay in points:
                key = (round(overdrive), direction)
                by_overdrive.setdefault(key, []).append((level, delay))
        if not by_overdrive:
            raise SystemExit(f"{folder}/{corner}: no dly tables")
        overdrives = sorted({key[0] for key in by_overdrive})
        for (overdrive, direction), points in sorted(by_overdrive.items()):
            points.sort()
            axis.plot([p[0] for p in points], [p[1] for p in points], "-" if direction > 0 else "--",
                      color=plt.cm.tab10(overdrives.index(overdrive)), linewidth=1,
                      label=f"{overdrive} mV" if direction > 0 else None)
        axis.set_title(corner)
        axis.set_xlabel("reference (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("delay (ns)")
    axes[-1].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"Delay against reference, rising solid, falling dashed ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def offsets(folder):
    """{corner: [offset mV]} from the ofs runs' logs, every reference and sample."""
    found = {}
    for log in sorted(Path(folder, "ofs").glob("*/run.log")):
        corner = log.parent.name.split("_vref_")[0]
        values = re.findall(r"^offset_mv\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
        if len(values) != 1:
            raise SystemExit(f"{log}: {len(values)} offset_mv lines, one expected")
        found.setdefault(corner, []).append(float(values[0]))
    if not found:
        raise SystemExit(f"{folder}/ofs: no runs")
    return found


def offset_histogram(folder, target):
    found = offsets(folder)
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.0), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        values = found.get(corner)
        if not values:
            raise SystemExit(f"{folder}/ofs: no runs at {corner}")
        axis.hist(values, bins=range(-16, 17, 2), color="tab:blue", edgecolor="white")
        axis.set_title(f"{corner}, {len(values)} runs")
        axis.set_xlabel("offset (mV)")
    axes[0].set_ylabel("runs")
    figure.suptitle("Input offset, refs 0.15, 0.55 and 0.95 V, 30 mismatch samples each (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def density(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()[1:] if line.strip()]
    if not rows or any(len(row) != 2 for row in rows):
        raise SystemExit(f"{path}: not a two-column noise table")
    return [float(row[0]) for row in rows], [float(row[1]) * 1e9 for row in rows]


def noise_density(folder, target):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    paths = sorted(Path(folder, "nse").glob("*/nse_density"))
    if not paths:
        raise SystemExit(f"{folder}/nse: no density tables")
    for path in paths:
        frequency, values = density(path)
        axis.loglog(frequency, values, linewidth=1, label=path.parent.name.replace("_vref_", ", ref ") + " V")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=3)
    axis.set_title("Input-referred noise at the trip point (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def model_grid(path):
    """{(reference, direction): [(overdrive mV, delay ns)]} from the model bench's grid log."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0] != "delay":
            continue
        if len(words) != 5:
            raise SystemExit(f"{path}: garbled line {line!r}")
        level, overdrive, direction, delay = float(words[1]), float(words[2]), int(words[3]), float(words[4])
        found.setdefault((round(level, 3), direction), []).append((overdrive, delay))
    if not found:
        raise SystemExit(f"{path}: no delays")
    return found


def model_against_transistors(folder, target):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        model = model_grid(Path(folder, "model", corner, "model", "grid.log"))
        circuit = plot_delay.curves(Path(folder, "dly", corner))
        for index, level in enumerate((0.15, 0.55, 0.95)):
            colour = plt.cm.tab10(index)
            for direction, style, marker in ((1, "-", "o"), (-1, "--", "s")):
                points = sorted(model[(level, direction)])
                axis.plot([p[0] for p in points], [p[1] for p in points], style, color=colour, linewidth=1,
                          label=f"model, {level} V" if direction > 0 else None)
                points = sorted(circuit[(level, direction)])
                axis.plot([p[0] for p in points], [p[1] for p in points], marker, color=colour, markersize=3,
                          fillstyle="none", label=f"transistors, {level} V" if direction > 0 else None)
        axis.set_xscale("log")
        axis.set_title(corner)
        axis.set_xlabel("overdrive (mV)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("delay (ns)")
    axes[-1].legend(fontsize=6)
    figure.suptitle("Model (lines) against the whole circuit with the core extracted (marks), rising solid and circles, falling dashed and squares", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def rest_delays(folder):
    """{direction: [(rest distance mV, delay ns)]} of one corner's rest tables."""
    found = {}
    for path in sorted(Path(folder).glob("rest_*")):
        table = edges.load(str(path))
        direction, _, delay = edges.crossing_delay(table, str(path), 3e-9, edges.output_response)
        distance = abs(edges.difference_at(table, 0.0)) * 1e3
        found.setdefault(direction, []).append((distance, delay))
    if not found:
        raise SystemExit(f"{folder}: no rest tables")
    return found


def delay_against_rest(folder, target):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for index, corner in enumerate(CORNERS):
        for direction, points in sorted(rest_delays(Path(folder, "rest", corner)).items()):
            points.sort()
            axis.plot([p[0] for p in points], [p[1] for p in points], "-o" if direction > 0 else "--s",
                      color=plt.cm.tab10(index), linewidth=1, markersize=3, fillstyle="none",
                      label=f"{corner}, {'rising' if direction > 0 else 'falling'}")
    axis.set_xscale("log")
    axis.set_xlabel("rest distance from ref before the crossing (mV)")
    axis.set_ylabel("delay at 10 mV (ns)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6)
    axis.set_title("Delay at 10 mV overdrive against the rest level, ref 0.55 V (extracted core)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    commands = {"reference": (delay_against_reference, 3), "offset": (offset_histogram, 2),
                "noise": (noise_density, 2), "model": (model_against_transistors, 2),
                "rest": (delay_against_rest, 2)}
    if len(sys.argv) < 2 or sys.argv[1] not in commands or len(sys.argv) != 2 + commands[sys.argv[1]][1]:
        raise SystemExit(__doc__)
    function, _ = commands[sys.argv[1]]
    function(*sys.argv[2:])
