#!/usr/bin/env python3
"""Figures of the cal bench from its table cal_run in DIR.

    cal.py DIR    residual_mv, cal_us, code_changed and code

The table holds time, inp, ref, out, vdd, cal_start, cal_done, test_en, done, pass and the
code t8 ... t0. residual_mv is the trip found by the closing ramp less the level that inp was
held at through the calibration, cal_us runs from cal_start to cal_done, code is the code
read just after cal_done, and code_changed is 1 if any later row reads another code. A
missing or garbled table, a calibration or test window that did not finish, or a ramp that
does not cross out once each way stops with a non-zero exit and no figure.
"""

import os
import sys

import edges
from edges import MeasureError

BITS = ("t8", "t7", "t6", "t5", "t4", "t3", "t2", "t1", "t0")
LOGIC_BAND = 0.4     # share of vdd either side of vdd/2 that a logic level must clear
CODE_DELAY = 50e-9   # the code is read this long after cal_done rises
STEP_BAND = 0.1e-3   # V above the ramp's low step that still counts as the step
RETURN_TIME = 200e-9  # for the tester to bring inp back after the test window


def first_edge(time, values, vdd, sense, after, name, path):
    for stamp, side in edges.crossings(time, values, vdd / 2, 0.1 * vdd):
        if side == sense and stamp > after:
            return stamp
    raise MeasureError(f"{path}: {name} does not {'rise' if sense > 0 else 'fall'} after {after * 1e9:.1f} ns")


def code_at(table, index, vdd, path, strict=True):
    code = 0
    for name in BITS:
        level = edges.column(table, name, path)[index]
        if strict and abs(level - vdd / 2) < LOGIC_BAND * vdd:
            raise MeasureError(f"{path}: {name} at {level:.3f} V is no logic level at {table['time'][index] * 1e9:.1f} ns")
        code = 2 * code + (level > vdd / 2)
    return code


def trip_crossing(time, inp, out, vdd, start, stop, sense, path):
    """inp where out passes vdd/2 in the given sense, once only, between start and stop."""
    found = []
    for index in range(1, len(time)):
        if time[index - 1] < start or time[index] > stop:
            continue
        before, after = out[index - 1] - vdd / 2, out[index] - vdd / 2
        if before * after < 0 or after == 0 and before != 0:
            share = before / (before - after)
            found.append((1 if after > before else -1, inp[index - 1] + share * (inp[index] - inp[index - 1])))
    if len(found) != 1 or found[0][0] != sense:
        raise MeasureError(f"{path}: out passes vdd/2 {len(found)} times between {start * 1e9:.0f} and "
                           f"{stop * 1e9:.0f} ns, once {'rising' if sense > 0 else 'falling'} expected")
    return found[0][1]


def cal(folder):
    path = os.path.join(folder, "cal_run")
    table = edges.load(path)
    time = table["time"]
    vdd = edges.column(table, "vdd", path)[0]
    inp = edges.column(table, "inp", path)
    out = edges.column(table, "out", path)

    # CALIBRATION
    started = first_edge(time, edges.column(table, "cal_start", path), vdd, 1, 0.0, "cal_start", path)
    finished = first_edge(time, edges.column(table, "cal_done", path), vdd, 1, started, "cal_done", path)
    read = next((index for index, stamp in enumerate(time) if stamp >= finished + CODE_DELAY), None)
    if read is None:
        raise MeasureError(f"{path}: ends before the code is read")
    code = code_at(table, read, vdd, path)
    held = inp[read]

    # TEST WINDOW
    test_en = edges.column(table, "test_en", path)
    opened = first_edge(time, test_en, vdd, 1, finished, "test_en", path)
    closed = first_edge(time, test_en, vdd, -1, opened, "test_en", path)
    first_edge(time, edges.column(table, "done", path), vdd, 1, opened, "done", path)

    # RAMP
    # It rises from the end of the low step after the test window to the highest inp and comes
    # back down. out falls at the start of the low step where the trip lies below the held level.
    # The test loop leaves inp anywhere in its swing when test_en falls, so the search starts once
    # the tester has brought it back.
    after = [index for index, stamp in enumerate(time) if stamp > closed + RETURN_TIME]
    if not after:
        raise MeasureError(f"{path}: ends with the test window")
    top = max(after, key=lambda index: inp[index])
    lowest = min(inp[index] for index in after if index <= top)
    bottom = max(index for index in after if index <= top and inp[index] <= lowest + STEP_BAND)
    if not time[bottom] < time[top] < time[-1]:
        raise MeasureError(f"{path}: no ramp up and down after the test window")
    rising = trip_crossing(time, inp, out, vdd, time[bottom], time[top], 1, path)
    falling = trip_crossing(time, inp, out, vdd, time[top], time[-1], -1, path)

    # A bit caught on its edge reads as a change too.
    changed = any(code_at(table, index, vdd, path, strict=False) != code for index in range(read, len(time)))
    return {
        "residual_mv": abs((rising + falling) / 2 - held) * 1e3,
        "cal_us": (finished - started) * 1e6,
        "code_changed": int(changed),
        "code": code,
    }


def main(arguments):
    if len(arguments) != 1:
        raise MeasureError("usage: cal.py DIR")
    return cal(arguments[0])


if __name__ == "__main__":
    try:
        for name, value in main(sys.argv[1:]).items():
            print(f"{name} = {value:.6g}")
    except (MeasureError, ValueError) as error:
        print(f"cal.py: {error}", file=sys.stderr)
        sys.exit(1)
