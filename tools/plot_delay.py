#!/usr/bin/env python3
"""Plot delay against overdrive from the dly tables of a sign-off run.

    plot_delay.py build/signoff/echo_comp/spec/dly doc/delay_vs_overdrive.png [SOURCE]

One panel a corner, one line a reference and direction. Needs matplotlib.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import edges  # noqa: E402

CORNERS = ("slow", "tt", "fast")
PRE_ROLL = 3e-9  # the dly bench holds the input still this long before its step


def curves(folder):
    """{(reference, direction): [(overdrive mV, delay ns)]} from tables dly_REF_SIZE_DIRECTION."""
    found = {}
    for path, table in edges.tables(str(folder), "dly"):
        level = float(Path(path).name.split("_")[1])
        direction, overdrive, delay = edges.crossing_delay(table, path, PRE_ROLL, edges.output_response)
        found.setdefault((level, direction), []).append((overdrive, delay))
    return found


def main(folder, target, source="schematic"):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for (level, direction), points in sorted(curves(Path(folder) / corner).items()):
            points.sort()
            axis.plot([p[0] for p in points], [p[1] for p in points], "-" if direction > 0 else "--",
                      color=plt.cm.viridis((level - 0.15) / 0.85), linewidth=1)
        axis.set_xscale("log")
        axis.set_title(corner)
        axis.set_xlabel("overdrive (mV)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("delay (ns)")
    figure.suptitle(f"Delay against overdrive, refs 0.15 to 0.95 V, rising solid, falling dashed ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:4])
