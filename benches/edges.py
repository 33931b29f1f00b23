#!/usr/bin/env python3
"""Edge and delay figures from the waveforms that the whole-circuit benches write.

    edges.py func    DIR   errors       missed, wrong or extra output decisions, and the
                           sequencer test's wrong or missing verdicts
    edges.py dly     DIR   variation_ns, delay_10mv_ns and each direction's spread
    edges.py step    DIR   the same figures, prefixed step_, for the zero crossing of a
                           differential current (column difference, in A)
    edges.py chatter DIR   extra_edges, and the probes' ringing
    edges.py noisy   DIR   noisy_extra_edges, of the run with a random input
    edges.py probe   DIR   NODE_spread_min_ns, NODE_spread_max_ns, NODE_ls_min and
                           NODE_ls_max of each node along the signal
    edges.py rest    DIR   delay_from_Nmv_ns at 10 mV after each rest distance N, and
                           rest_spread_ns over all of them
    edges.py sine    DIR   delay_trip_CASE_ns and delay_ref_CASE_ns of each sine, and
                           sine_spread_ns and sine_ref_spread_ns over all of them

Each bench writes its runs as ngspice wrdata tables (wr_singlescale, wr_vecnames)
named BENCH_* in DIR, with the columns time, inp, ref, out and vdd (chatter adds
trip and the probes it watches for ringing). A dly or step table holds one step
from its operating point. Every column must hold still up to settle_ns, the input
crosses once after it, and DIR/run.log must show no transient operating point.
Any missing or garbled table, or an edge that cannot be measured, stops with a
non-zero exit and no figure.

func also reads the sequencer runs, sequencer_*, with the columns time, clk, test_en,
out, vdd, done, pass and fail of the sequencers a, b and c, and win_lo and win_hi.
Sequencer a holds the window win_lo..win_hi and drives test_en, b holds the window just
above it and c the one just below. Both runs, sequencer_wide and sequencer_around, must
be there.

probe reads one-step tables probe_* that add the differential voltage of each node in
PROBE_NODES. At each reference and direction it pairs the 3 mV step with the 100 mV
step: a node's spread is how much later it crosses zero after the 3 mV step, counted
from the input crossing, and its L/s is its level under the pre-step over its final
level after the 3 mV step.

rest reads one-step tables rest_* of a 10 mV step from several rest distances on the far
side of the reference, each distance in both directions.

sine reads tables sine_* that add the column trip, the DC trip level of the crossing's
direction. The input rests at a peak up to settle and then follows the sine, so it
crosses the reference once, a quarter period later, and the output switches once.
CASE names the amplitude, the frequency (from the quarter period) and the direction,
as in 30mv_500khz_rise.
"""

import glob
import math
import os
import sys

INPUT_BAND = 0.5e-3  # V either side of the reference; the smallest step is 3 mV
OUTPUT_BAND = 0.2    # share of vdd either side of vdd/2
SETTLED = 5e-9       # the overdrive is read this long after its crossing
CURRENT_BAND = 0.2e-6  # A either side of zero; 3 mV gives about 1.8 uA
VOLTAGE_DRIFT = 1e-3   # V a node may move before a single step
CURRENT_DRIFT = 20e-9  # A, the same for a current
DEADLINE = 50e-9     # a decision must follow its crossing within this, inside the 60 ns hold
EARLY = 20e-9        # a slow crossing may switch this early, since the trip level comes from a DC sweep
WINDOW_OPEN = 8      # clk edges after test_en rises: the settling time, then a 16-clock window
WINDOW_CLOSE = 24
COUNT_FULL = 1023    # a saturated count, which fails like a count of 0
FEWEST_EDGES = 3     # below this the loop did not oscillate
SAME_TIME = 1e-9     # test_en falls with done
SEQUENCER_RUNS = ("sequencer_around", "sequencer_wide")
PROBE_NODES = ("receiver", "link1", "link2", "link3", "link4", "link5", "decide")
PROBE_SMALL = 3.0    # mV
PROBE_LARGE = 100.0
PROBE_BAND = 0.25    # share of the smaller of a node's two levels
REST_OVERDRIVE = 10.0  # mV
SINE_BAND = 0.1e-3   # V either side of the level; the slow sine moves 1 mV in 10 ns
SINE_SLOPE_SPAN = 1e-9  # s either side of the crossing over which the slope is read
SINE_AGREEMENT = 0.05   # the slope's frequency against the quarter period's


class MeasureError(Exception):
    pass


# TABLES

def columns(path):
    """Columns of an ngspice wrdata table (wr_singlescale, wr_vecnames) by name."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in rows[0]]
    table = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, header has {len(names)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            table[name].append(value)
    return table


def load(path):
    table = columns(path)
    time = table.get("time")
    if time is None or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: no rising time column")
    return table


def column(table, name, path=""):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def tables(folder, bench):
    paths = sorted(glob.glob(os.path.join(folder, f"{bench}_*")))
    if not paths:
        raise MeasureError(f"{folder}: no {bench}_* table")
    return [(path, load(path)) for path in paths]


# CROSSINGS

def crossings(time, values, level, band, from_inside=False):
    """(time, +1 or -1) each time values leave the band about level on the other side.

    The time is that of the last pass through level before the band was left. With
    from_inside, a start within the band counts as the other side of the first departure."""
    found, state, last = [], None, None
    for index in range(len(time)):
        value = values[index] - level[index] if isinstance(level, list) else values[index] - level
        if index and previous * value <= 0 and previous != value:
            share = previous / (previous - value)
            last = time[index - 1] + share * (time[index] - time[index - 1])
        previous = value
        side = 1 if value > band else -1 if value < -band else 0
        if side and side != state:
            if state is not None or from_inside and index and abs(values[0] - (level[0] if isinstance(level, list) else level)) <= band:
                found.append((last if last is not None else time[index], side))
            state = side
    return found


def input_crossings(table, path=""):
    return crossings(column(table, "time"), column(table, "inp", path), column(table, "ref", path), INPUT_BAND)


def output_edges(table, path=""):
    return crossings(column(table, "time"), *output_response(table, path))


def difference_at(table, before):
    """inp - ref at the last sample before a time."""
    time, inp, ref = table["time"], table["inp"], table["ref"]
    index = max(0, sum(1 for stamp in time if stamp < before) - 1)
    return inp[index] - ref[index]


# FIGURES

def decision_errors(inputs, outputs, settle, end, deadline=DEADLINE):
    """Missed, wrong and extra output edges against the input crossings after settle.

    The decision is the first edge of the crossing's sense within the deadline. Every
    other edge before the next crossing is wrong or extra."""
    inputs = [crossing for crossing in inputs if crossing[0] >= settle]
    bounds = [crossing[0] for crossing in inputs] + [end]
    errors = sum(1 for stamp, _ in outputs if settle <= stamp < bounds[0])
    for (start, direction), stop in zip(inputs, bounds[1:]):
        inside = [(stamp, sense) for stamp, sense in outputs if start <= stamp < stop]
        decided = any(sense == direction and stamp - start <= deadline for stamp, sense in inside)
        errors += len(inside) + 1 - 2 * decided
    return errors


def delays(inputs, outputs, end):
    """Delay of each input crossing to the first output edge of its sense before the next crossing."""
    found = []
    bounds = [crossing[0] for crossing in inputs[1:]] + [end]
    for (start, direction), stop in zip(inputs, bounds):
        edge = next((stamp for stamp, sense in outputs if start <= stamp < stop and sense == direction), None)
        if edge is None:
            raise MeasureError(f"no output edge for the {'rising' if direction > 0 else 'falling'} input at {start * 1e9:.2f} ns")
        found.append((start, direction, edge - start, stop))
    return found


def decisions(folder, settle):
    total = 0
    for path, table in tables(folder, "func"):
        inputs = input_crossings(table, path)
        if not any(crossing[0] >= settle for crossing in inputs):
            raise MeasureError(f"{path}: no input crossing after {settle * 1e9:g} ns")
        total += decision_errors(inputs, output_edges(table, path), settle, table["time"][-1])
    return total


def func(folder, settle):
    return {"errors": decisions(folder, settle) + sequencer(folder)}


# SEQUENCER

def passes(count, window):
    return 0 < count < COUNT_FULL and window[0] <= count <= window[1]


def needed(count, window):
    """+1 where the sequencer must pass, -1 where it must fail, 0 where either is right.

    The sequencer's own count may differ from the bench's by one edge."""
    verdicts = {passes(near, window) for near in (count - 1, count, count + 1)}
    return 0 if len(verdicts) > 1 else 1 if verdicts.pop() else -1


def window_pins(table, path):
    """Windows of the sequencers a, b and c, from the pins of a."""
    found = []
    for name in ("win_lo", "win_hi"):
        values = column(table, name, path)
        value = round(values[0])
        if any(abs(other - value) > 1e-6 for other in values) or not 0 <= value <= COUNT_FULL:
            raise MeasureError(f"{path}: {name} is not one whole number from 0 to {COUNT_FULL}")
        found.append(value)
    low, high = found
    return {"a": (low, high), "b": (high + 1, COUNT_FULL - 1), "c": (1, low - 1)}


def rises(table, name, path):
    time, vdd = column(table, "time"), column(table, "vdd", path)
    edges = crossings(time, column(table, name, path), [value / 2 for value in vdd], OUTPUT_BAND * vdd[0])
    return [stamp for stamp, sense in edges if sense > 0], [stamp for stamp, sense in edges if sense < 0]


def level_at_end(table, name, path):
    values, vdd = column(table, name, path), column(table, "vdd", path)
    return values[-1] > vdd[-1] / 2


def window_edges(table, path=""):
    """Rising out edges between the clk edges that open and close the counter's window."""
    enable, _ = rises(table, "test_en", path)
    if not enable:
        raise MeasureError(f"{path}: test_en never rises")
    clocks = [stamp for stamp in rises(table, "clk", path)[0] if stamp > enable[0]]
    if len(clocks) < WINDOW_CLOSE:
        raise MeasureError(f"{path}: {len(clocks)} clk edges after test_en rises, {WINDOW_CLOSE} needed")
    start, stop = clocks[WINDOW_OPEN - 1], clocks[WINDOW_CLOSE - 1]
    return sum(1 for stamp in rises(table, "out", path)[0] if start < stamp < stop)


def sequencer_errors(table, path=""):
    """(errors, decided): wrong or missing verdicts of a run, and how many verdicts it decided.

    test_en must rise once and fall with a's done, every sequencer must raise done with
    exactly one of pass and fail, and that verdict must match the bench's own count
    wherever one edge either way does not change it."""
    windows = window_pins(table, path)
    count = window_edges(table, path)
    errors, decided = 0, 0
    if count < FEWEST_EDGES:
        errors += 1
    elif not windows["a"][0] <= count <= windows["a"][1]:
        raise MeasureError(f"{path}: {count} edges, outside the window {windows['a']} that the bench set")
    enable_up, enable_down = rises(table, "test_en", path)
    done_up, _ = rises(table, "done_a", path)
    if len(enable_up) != 1 or len(enable_down) != 1 or not done_up or abs(done_up[0] - enable_down[0]) > SAME_TIME:
        errors += 1
    for name, window in windows.items():
        done, good, bad = (level_at_end(table, f"{signal}_{name}", path) for signal in ("done", "pass", "fail"))
        if not done or good == bad:
            errors += 1
            continue
        verdict = needed(count, window)
        decided += verdict != 0
        errors += verdict > 0 and not good or verdict < 0 and not bad
    return errors, decided


def sequencer(folder):
    errors, decided = 0, 0
    found = tables(folder, "sequencer")
    names = sorted(os.path.basename(path) for path, _ in found)
    if names != sorted(SEQUENCER_RUNS):
        raise MeasureError(f"{folder}: sequencer runs {', '.join(names)}, expected {', '.join(SEQUENCER_RUNS)}")
    for path, table in found:
        found = sequencer_errors(table, path)
        errors += found[0]
        decided += found[1]
    if not decided:
        raise MeasureError(f"{folder}: no sequencer window decides a verdict")
    return errors


def dly(folder, settle):
    return spread(folder, settle, "dly", output_response)


def step(folder, settle):
    """The zero crossing of a differential current, for a block ahead of the output."""
    found = spread(folder, settle, "step", current_response)
    return {f"step_{name}": value for name, value in found.items()}


# SINGLE CROSSINGS

def output_response(table, path=""):
    vdd = column(table, "vdd", path)
    return column(table, "out", path), [value / 2 for value in vdd], OUTPUT_BAND * vdd[0]


def current_response(table, path=""):
    return column(table, "difference", path), 0.0, CURRENT_BAND


def operating_point(folder):
    """Fails on a log in which ngspice fell back to a transient operating point."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        if "transient op" in line.lower() or "operating point could not" in line.lower():
            raise MeasureError(f"{path}: no operating point ({line.strip()})")


def settled(table, path, settle):
    """Fails unless every column holds its first value up to settle."""
    time = table["time"]
    count = sum(1 for stamp in time if stamp <= settle)
    if count < 2:
        raise MeasureError(f"{path}: no samples before {settle * 1e9:g} ns")
    for name, values in table.items():
        if name == "time":
            continue
        allowed = CURRENT_DRIFT if name == "difference" else VOLTAGE_DRIFT
        drift = max(abs(value - values[0]) for value in values[:count])
        if drift > allowed:
            raise MeasureError(f"{path}: {name} moves by {drift:.3g} before {settle * 1e9:g} ns")


def crossing_delay(table, path, settle, response_of):
    """(direction, overdrive in mV, delay in ns) of a table that holds one step.

    The input must cross the reference once, after settle, and the response must start
    on the input's side and take the crossing's side before it takes the other again."""
    settled(table, path, settle)
    inputs = input_crossings(table, path)
    if len(inputs) != 1 or inputs[0][0] < settle:
        raise MeasureError(f"{path}: {len(inputs)} input crossings, one after {settle * 1e9:g} ns expected")
    start, direction = inputs[0]
    values, level, band = response_of(table, path)
    offset = values[0] - (level[0] if isinstance(level, list) else level)
    if offset * direction > -band:
        raise MeasureError(f"{path}: the response does not start on the input's side")
    time = column(table, "time")
    if time[-1] < start + SETTLED:
        raise MeasureError(f"{path}: ends {(time[-1] - start) * 1e9:.2f} ns after the crossing")
    edges = crossings(time, values, level, band)
    if not edges or edges[0][1] != direction or edges[0][0] < start:
        raise MeasureError(f"{path}: no response to the {'rising' if direction > 0 else 'falling'} input at {start * 1e9:.2f} ns")
    overdrive = abs(difference_at(table, start + SETTLED)) * 1e3
    return direction, overdrive, (edges[0][0] - start) * 1e9


def spread(folder, settle, bench, response_of):
    operating_point(folder)
    rows = [crossing_delay(table, path, settle, response_of) for path, table in tables(folder, bench)]
    every = [delay for _, _, delay in rows]
    tens = [delay for _, overdrive, delay in rows if abs(overdrive - 10) < 2]
    if not tens:
        raise MeasureError("no crossing at 10 mV overdrive")
    figures = {"variation_ns": max(every) - min(every), "delay_10mv_ns": max(tens),
               "delay_min_ns": min(every), "delay_max_ns": max(every)}
    for direction, name in ((1, "rise"), (-1, "fall")):
        chosen = [delay for sense, _, delay in rows if sense == direction]
        if not chosen:
            raise MeasureError(f"no {name} crossing")
        figures[f"{name}_spread_ns"] = max(chosen) - min(chosen)
    return figures


# PATH PROBE

def node_crossing(table, path, name, start):
    """(time, L/s) of a differential node's zero crossing after start.

    The node must rest on one side of zero and end on the other."""
    time, values = column(table, "time"), column(table, name, path)
    before, after = values[0], values[-1]
    if before * after >= 0:
        raise MeasureError(f"{path}: {name} does not cross zero")
    band = PROBE_BAND * min(abs(before), abs(after))
    sense = 1 if after > 0 else -1
    found = [stamp for stamp, side in crossings(time, values, 0.0, band) if side == sense and stamp >= start]
    if not found:
        raise MeasureError(f"{path}: {name} crosses zero before the input")
    return found[0], abs(before) / abs(after)


def probe_run(table, path, settle):
    """(reference, direction, step in mV, {node: (delay in ns, L/s)}) of one probe table."""
    settled(table, path, settle)
    inputs = input_crossings(table, path)
    if len(inputs) != 1 or inputs[0][0] < settle:
        raise MeasureError(f"{path}: {len(inputs)} input crossings, one after {settle * 1e9:g} ns expected")
    start, direction = inputs[0]
    overdrive = abs(difference_at(table, start + SETTLED)) * 1e3
    step = next((size for size in (PROBE_SMALL, PROBE_LARGE) if abs(overdrive - size) < 0.1 * size + 0.5), None)
    if step is None:
        raise MeasureError(f"{path}: overdrive {overdrive:.2f} mV, neither {PROBE_SMALL:g} nor {PROBE_LARGE:g} mV")
    nodes = {}
    for name in PROBE_NODES:
        stamp, ratio = node_crossing(table, path, name, start)
        nodes[name] = ((stamp - start) * 1e9, ratio)
    return round(column(table, "ref", path)[0], 3), direction, step, nodes


def probe(folder, settle):
    operating_point(folder)
    runs = {}
    for path, table in tables(folder, "probe"):
        reference, direction, step, nodes = probe_run(table, path, settle)
        if (reference, direction, step) in runs:
            raise MeasureError(f"{path}: a second {step:g} mV step at {reference} V")
        runs[(reference, direction, step)] = nodes
    spreads = {name: [] for name in PROBE_NODES}
    ratios = {name: [] for name in PROBE_NODES}
    for reference, direction, step in runs:
        if step != PROBE_SMALL:
            continue
        large = runs.get((reference, direction, PROBE_LARGE))
        if large is None:
            raise MeasureError(f"{folder}: no {PROBE_LARGE:g} mV step beside the {PROBE_SMALL:g} mV one at {reference} V")
        for name in PROBE_NODES:
            spreads[name].append(runs[(reference, direction, step)][name][0] - large[name][0])
            ratios[name].append(runs[(reference, direction, step)][name][1])
    if not spreads[PROBE_NODES[0]] or len(spreads[PROBE_NODES[0]]) * 2 != len(runs):
        raise MeasureError(f"{folder}: probe steps do not pair up")
    figures = {}
    for name in PROBE_NODES:
        figures[f"{name}_spread_min_ns"] = min(spreads[name])
        figures[f"{name}_spread_max_ns"] = max(spreads[name])
        figures[f"{name}_ls_min"] = min(ratios[name])
        figures[f"{name}_ls_max"] = max(ratios[name])
    return figures


# REST LEVEL

def rest(folder, settle):
    operating_point(folder)
    delays = {}
    for path, table in tables(folder, "rest"):
        direction, overdrive, delay = crossing_delay(table, path, settle, output_response)
        if abs(overdrive - REST_OVERDRIVE) > 1:
            raise MeasureError(f"{path}: overdrive {overdrive:.2f} mV, {REST_OVERDRIVE:g} mV expected")
        distance = round(abs(difference_at(table, 0.0)) * 1e3, 1)
        if (distance, direction) in delays:
            raise MeasureError(f"{path}: a second step from {distance:g} mV")
        delays[(distance, direction)] = delay
    distances = sorted({distance for distance, _ in delays})
    if len(distances) < 2 or len(delays) != 2 * len(distances):
        raise MeasureError(f"{folder}: rest distances {distances} without both directions each")
    figures = {f"delay_from_{distance:g}mv_ns": max(delays[(distance, 1)], delays[(distance, -1)]) for distance in distances}
    figures["rest_spread_ns"] = max(delays.values()) - min(delays.values())
    return figures


# SINES

def level_crossings(time, values, level, start):
    return [crossing for crossing in crossings(time, values, level, SINE_BAND) if crossing[0] >= start]


def value_at(time, values, stamp):
    index = next((index for index, later in enumerate(time) if later >= stamp), None)
    if index is None or index == 0:
        raise MeasureError(f"no sample around {stamp * 1e9:.2f} ns")
    share = (stamp - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def sine_case(table, path, settle):
    """(amplitude in mV, frequency in kHz, direction, delay from the trip level, delay from ref) in ns.

    The frequency comes from the quarter period and must agree with the slope at the
    crossing, which it does only for a sine that left a peak at settle."""
    settled(table, path, settle)
    time, inp = column(table, "time"), column(table, "inp", path)
    ref, trip = column(table, "ref", path), column(table, "trip", path)
    at_ref = level_crossings(time, inp, ref, settle)
    at_trip = level_crossings(time, inp, trip, settle)
    if len(at_ref) != 1 or len(at_trip) != 1:
        raise MeasureError(f"{path}: {len(at_ref)} crossings of ref and {len(at_trip)} of the trip level, one each expected")
    (start, direction), (trip_start, trip_direction) = at_ref[0], at_trip[0]
    if trip_direction != direction:
        raise MeasureError(f"{path}: the input crosses ref and the trip level in opposite senses")
    amplitude = abs(inp[0] - ref[0])
    if amplitude < 10 * SINE_BAND:
        raise MeasureError(f"{path}: the input rests {amplitude * 1e3:.3f} mV from ref")
    frequency = 1 / (4 * (start - settle))
    slope = (value_at(time, inp, start + SINE_SLOPE_SPAN) - value_at(time, inp, start - SINE_SLOPE_SPAN)) / (2 * SINE_SLOPE_SPAN)
    if abs(abs(slope) / (2 * math.pi * amplitude * frequency) - 1) > SINE_AGREEMENT:
        raise MeasureError(f"{path}: slope {abs(slope) * 1e-6:.4g} mV/ns at the crossing does not fit a sine of "
                           f"{amplitude * 1e3:.4g} mV from a peak at {settle * 1e9:g} ns")
    values, level, band = output_response(table, path)
    if (values[0] - level[0]) * direction > -band:
        raise MeasureError(f"{path}: the output does not start on the input's side")
    outputs = [edge for edge in crossings(time, values, level, band) if edge[0] >= settle]
    if len(outputs) != 1 or outputs[0][1] != direction:
        raise MeasureError(f"{path}: {len(outputs)} output edges, one {'rising' if direction > 0 else 'falling'} edge expected")
    edge = outputs[0][0]
    if edge <= trip_start:
        raise MeasureError(f"{path}: the output switches before the input reaches the trip level")
    return amplitude * 1e3, frequency * 1e-3, direction, (edge - trip_start) * 1e9, (edge - start) * 1e9


def rounded(value):
    return float(f"{value:.2g}")


def sine(folder, settle):
    operating_point(folder)
    cases = {}
    for path, table in tables(folder, "sine"):
        amplitude, frequency, direction, from_trip, from_ref = sine_case(table, path, settle)
        name = f"{rounded(amplitude):g}mv_{rounded(frequency):g}khz_{'rise' if direction > 0 else 'fall'}"
        if name in cases:
            raise MeasureError(f"{path}: a second case {name}")
        cases[name] = (from_trip, from_ref)
    for name in cases:
        partner = name.replace("_rise", "_fall") if name.endswith("_rise") else name.replace("_fall", "_rise")
        if partner not in cases:
            raise MeasureError(f"{folder}: {name} without {partner}")
    if len(cases) < 4:
        raise MeasureError(f"{folder}: {len(cases)} sine cases, at least two sines in both directions expected")
    figures = {}
    for name, (from_trip, from_ref) in sorted(cases.items()):
        figures[f"delay_trip_{name}_ns"] = from_trip
        figures[f"delay_ref_{name}_ns"] = from_ref
    trips = [from_trip for from_trip, _ in cases.values()]
    refs = [from_ref for _, from_ref in cases.values()]
    figures["sine_spread_ns"] = max(trips) - min(trips)
    figures["sine_ref_spread_ns"] = max(refs) - min(refs)
    return figures


def ringing(time, values, start, stop, band):
    """Passes through the mean of [start, stop] that leave a band about it: 0 for a settled node."""
    chosen = [index for index, stamp in enumerate(time) if start <= stamp <= stop]
    if len(chosen) < 2:
        raise MeasureError(f"no samples between {start * 1e9:g} and {stop * 1e9:g} ns")
    part = [values[index] for index in chosen]
    mean = sum(part) / len(part)
    return len(crossings([time[index] for index in chosen], part, mean, band))


def chatter(folder, settle, probes, bench="chatter"):
    """Extra output edges against the trip-level crossings, plus any ringing of the probes.

    Each crossing owns the time from EARLY before it to EARLY before the next one, and
    may have one edge of its own sense there. The input starts at the trip level, so its
    first departure counts as a crossing. probes is a list of (column, band, start,
    stop): after a disturbance the column must stay within band of its own mean."""
    extra = 0
    for path, table in tables(folder, bench):
        time = column(table, "time")
        trip = column(table, "trip", path)
        inputs = [crossing for crossing in crossings(time, column(table, "inp", path), trip, INPUT_BAND, True) if crossing[0] >= settle]
        if not inputs:
            raise MeasureError(f"{path}: the input never crosses the trip level after {settle * 1e9:g} ns")
        outputs = [edge for edge in output_edges(table, path) if edge[0] >= settle]
        bounds = [crossing[0] - EARLY for crossing in inputs] + [time[-1]]
        extra += sum(1 for stamp, _ in outputs if stamp < bounds[0])
        for (_, direction), start, stop in zip(inputs, bounds, bounds[1:]):
            inside = [sense for stamp, sense in outputs if start <= stamp < stop]
            extra += len(inside) - min(1, sum(1 for sense in inside if sense == direction))
        for name, band, start, stop in probes:
            extra += ringing(time, column(table, name, path), start, stop, band)
    return {"extra_edges" if bench == "chatter" else f"{bench}_extra_edges": extra}


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("func", "dly", "step", "chatter", "noisy", "probe", "rest", "sine"):
        raise MeasureError("usage: edges.py func|dly|step|chatter|noisy|probe|rest|sine DIR [settle_ns] [probe:band:start_ns:stop_ns ...]")
    settle = float(arguments[2]) * 1e-9 if len(arguments) > 2 else 0.0
    if arguments[0] == "chatter":
        probes = []
        for word in arguments[3:]:
            name, band, start, stop = word.split(":")
            probes.append((name.lower(), float(band), float(start) * 1e-9, float(stop) * 1e-9))
        return chatter(arguments[1], settle, probes)
    if arguments[0] == "noisy":
        return chatter(arguments[1], settle, [], "noisy")
    return {"func": func, "dly": dly, "step": step, "probe": probe, "rest": rest, "sine": sine}[arguments[0]](arguments[1], settle)


if __name__ == "__main__":
    try:
        for name, value in main(sys.argv[1:]).items():
            print(f"{name} = {value:.6g}")
    except (MeasureError, ValueError) as error:
        print(f"edges.py: {error}", file=sys.stderr)
        sys.exit(1)
