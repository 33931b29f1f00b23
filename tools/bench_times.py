#!/usr/bin/env python3
"""ngspice analysis time of each bench in a sign-off run folder, from its logs.

    bench_times.py build/signoff/echo_comp/spec

Every run log must hold the line that `rusage time` prints; one without it stops
the report with a non-zero exit.
"""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)


def times(folder):
    found = {}
    for log in sorted(Path(folder).glob("*/*/run.log")):
        values = LINE.findall(log.read_text(errors="replace"))
        if not values:
            raise ValueError(f"{log}: no analysis time")
        bench = log.parent.parent.name
        runs, seconds = found.get(bench, (0, 0.0))
        found[bench] = (runs + 1, seconds + sum(map(float, values)))
    if not found:
        raise ValueError(f"{folder}: no run logs")
    return found


if __name__ == "__main__":
    try:
        table = times(sys.argv[1])
    except (IndexError, ValueError) as error:
        print(f"bench_times.py: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"{'bench':<14}{'runs':>6}{'cpu_s':>10}")
    for bench, (runs, seconds) in table.items():
        print(f"{bench:<14}{runs:>6}{seconds:>10.1f}")
