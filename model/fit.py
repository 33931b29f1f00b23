#!/usr/bin/env python3
import glob
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import edges  # noqa: E402

STEP = 2e-12          # s, resampling step of the fitted responses, as in the model
SETTLE = 3e-9         # s of pre-roll before each step
STAGES = 6
SLOPE_SPAN = 1e-3     # V either side of the trip point for the input stage's gm
LIMIT_LEVEL = 0.1     # V, where the input stage's tanh is pinned
GAIN_SPAN = 0.5e-6    # A either side of zero for a stage's gain
TAU_RANGE = (1e-12, 3e-9)
LAG_LIMIT = 0.5e-9    # s, a longer dead time means the fit has gone wrong


class FitError(Exception):
    pass


# TABLES

def load(path):
    """Columns of an ngspice wrdata table by name, its first column rising."""
    try:
        table = edges.columns(path)
    except edges.MeasureError as error:
        raise FitError(str(error)) from None
    names = list(table)
    scale = table[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise FitError(f"{path}: the first column does not rise")
    return table


def column(table, name, path=""):
    if name not in table:
        raise FitError(f"{path}: no column {name}")
    return table[name]


def tables(folder, prefix):
    paths = sorted(glob.glob(os.path.join(folder, f"{prefix}_*")))
    if not paths:
        raise FitError(f"{folder}: no {prefix}_* table")
    return paths


def suffix_numbers(path, prefix):
    """The numbers in a table's name after its prefix: step_0.55_0.003_-1 gives [0.55, 0.003, -1]."""
    words = os.path.basename(path)[len(prefix) + 1:].split("_")
    try:
        return [float(word.rstrip("u")) * (1e-6 if word.endswith("u") else 1) for word in words]
    except ValueError:
        raise FitError(f"{path}: name does not end in numbers") from None


# CROSSINGS

def crossing(time, values, level, direction, after=0.0):
    """First time after `after` at which values pass level in direction (+1 up, -1 down)."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before = (values[index - 1] - level) * direction
        now = (values[index] - level) * direction
        if before < 0 <= now:
            share = before / (before - now)
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise FitError(f"no {'rising' if direction > 0 else 'falling'} crossing of {level:g} after {after * 1e9:g} ns")


def value_at(scale, values, point):
    """values linearly interpolated at point, which must lie within scale."""
    if not scale[0] <= point <= scale[-1]:
        raise FitError(f"{point:g} lies outside {scale[0]:g} to {scale[-1]:g}")
    low, high = 0, len(scale) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if scale[middle] <= point:
            low = middle
        else:
            high = middle
    share = (point - scale[low]) / (scale[high] - scale[low]) if scale[high] > scale[low] else 0.0
    return values[low] + share * (values[high] - values[low])


def resample(time, values, step=STEP):
    count = int((time[-1] - time[0]) / step)
    grid = [time[0] + index * step for index in range(count + 1)]
    return grid, [value_at(time, values, point) for point in grid]


# RESPONSES

def pole(drive, tau, step=STEP, start=None):
    """One pole driven by a waveform that moves linearly between samples, as in the model."""
    decay = math.exp(-step / tau)
    state = drive[0] if start is None else start
    response = [state]
    for before, after in zip(drive, drive[1:]):
        slope = (after - before) / step
        state = after - slope * tau + (state - before + slope * tau) * decay
        response.append(state)
    return response


def clip(current, rise, fall):
    """A stage's limiter: linear with unit slope at zero, and flat at rise or -fall."""
    limit = rise if current >= 0 else fall
    return limit * math.tanh(current / limit)


def delay(waveform, lag, step=STEP):
    """The waveform lag later, holding its first value and reading between samples."""
    back = lag / step
    whole = int(back)
    share = back - whole
    padded = [waveform[0]] * (whole + 1) + waveform
    return [padded[index + 1] * (1 - share) + padded[index] * share for index in range(len(waveform))]


def golden(cost, low, high, rounds=48):
    """Minimum of a cost with one valley in [low, high], searched on a log scale."""
    ratio = (math.sqrt(5) - 1) / 2
    low, high = math.log(low), math.log(high)
    first = high - ratio * (high - low)
    second = low + ratio * (high - low)
    cost_first, cost_second = cost(math.exp(first)), cost(math.exp(second))
    for _ in range(rounds):
        if cost_first < cost_second:
            high, second, cost_second = second, first, cost_first
            first = high - ratio * (high - low)
            cost_first = cost(math.exp(first))
        else:
            low, first, cost_first = first, second, cost_second
            second = low + ratio * (high - low)
            cost_second = cost(math.exp(second))
    return math.exp((low + high) / 2)


def fit_response(cases, respond, with_lag=True):
    """The time constant and dead time that best match the measured crossings.

    cases: (grid, drive, direction, measured crossing time) a step. respond(drive, tau)
    gives the model's response to a drive without dead time. For each time constant the
    dead time is the mean lateness of the crossings, and never negative."""
    def errors(tau):
        found = []
        for grid, drive, direction, measured in cases:
            try:
                found.append(crossing(grid, respond(drive, tau), 0.0, direction, SETTLE) - measured)
            except FitError:
                found.append(1e-6)
        lag = max(0.0, -sum(found) / len(found)) if with_lag else 0.0
        return [error + lag for error in found], lag

    def cost(tau):
        return sum(error ** 2 for error in errors(tau)[0])

    tau = golden(cost, *TAU_RANGE)
    if min(abs(tau - bound) / bound for bound in TAU_RANGE) < 0.05:
        raise FitError(f"time constant {tau:.3g} s at the edge of its range")
    found, lag = errors(tau)
    if lag > LAG_LIMIT:
        raise FitError(f"dead time {lag * 1e9:.3g} ns")
    residual = math.sqrt(sum(error ** 2 for error in found) / len(found))
    if residual > 0.1e-9:
        raise FitError(f"crossings missed by {residual * 1e9:.3g} ns rms")
    return tau, lag, residual


# INPUT STAGE

def tanh_limit(gm, level, current):
    """The limit L of L tanh(gm x / L) that passes through current at x = level."""
    if not 0 < current < gm * level:
        raise FitError(f"{current * 1e6:.3g} uA at {level * 1e3:.3g} mV does not fit a tanh of slope {gm * 1e3:.3g} mA/V")
    low, high = current, current * 1e3
    for _ in range(200):
        middle = (low + high) / 2
        if middle * math.tanh(gm * level / middle) < current:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def transfer_figures(table, path=""):
    """Offset, gm and the two limits of one reference's DC transfer."""
    difference = column(table, "input", path)
    current = column(table, "difference", path)
    offset = crossing(difference, current, 0.0, 1, difference[0] - 1)
    gm = (value_at(difference, current, offset + SLOPE_SPAN) - value_at(difference, current, offset - SLOPE_SPAN)) / (2 * SLOPE_SPAN)
    if gm <= 0:
        raise FitError(f"{path}: gm {gm:.3g} A/V")
    rise = tanh_limit(gm, LIMIT_LEVEL, value_at(difference, current, offset + LIMIT_LEVEL))
    fall = tanh_limit(gm, LIMIT_LEVEL, -value_at(difference, current, offset - LIMIT_LEVEL))
    return {"offset": offset, "gm": gm, "limit_rise": rise, "limit_fall": fall}


def input_current(difference, figures):
    difference -= figures["offset"]
    limit = figures["limit_rise"] if difference >= 0 else figures["limit_fall"]
    return limit * math.tanh(figures["gm"] * difference / limit)


def input_cases(paths, figures):
    cases = []
    for path in paths:
        table = load(path)
        time = column(table, "time", path)
        inp, ref = column(table, "inp", path), column(table, "ref", path)
        difference = column(table, "difference", path)
        direction = 1 if suffix_numbers(path, "step")[-1] > 0 else -1
        start = crossing(time, [a - b for a, b in zip(inp, ref)], 0.0, direction, SETTLE)
        measured = crossing(time, difference, 0.0, direction, start)
        grid, applied = resample(time, [a - b for a, b in zip(inp, ref)])
        drive = [input_current(value, figures) for value in applied]
        cases.append((grid, drive, direction, measured))
    return cases


def fit_input(folder):
    found = []
    for path in tables(folder, "transfer"):
        level = suffix_numbers(path, "transfer")[0]
        figures = transfer_figures(load(path), path)
        steps = tables(folder, f"step_{level:g}")
        figures["tau"], figures["lag"], figures["residual"] = fit_response(input_cases(steps, figures), pole)
        figures["reference"] = level
        found.append(figures)
    found.sort(key=lambda figures: figures["reference"])
    return found


# CHAIN

def stage_figures(table, path=""):
    current = column(table, "input", path)
    output = column(table, "output", path)
    gain = (value_at(current, output, GAIN_SPAN) - value_at(current, output, -GAIN_SPAN)) / (2 * GAIN_SPAN)
    if gain <= 0:
        raise FitError(f"{path}: gain {gain:.3g}")
    rise, fall = max(output), -min(output)
    ends = [(output[-1] - output[-11]) / (current[-1] - current[-11]), (output[10] - output[0]) / (current[10] - current[0])]
    if rise <= 0 or fall <= 0 or max(ends) > 0.2 * gain:
        raise FitError(f"{path}: the stage does not limit within the sweep")
    return {"gain": gain, "limit_rise": rise / gain, "limit_fall": fall / gain}


def threshold(table, path=""):
    current = column(table, "input", path)
    cmp = column(table, "cmp", path)
    vdd = column(table, "vdd", path)[0]
    return crossing(current, cmp, vdd / 2, 1, current[0] - 1)


NODES = ["receive", "link1", "link2", "link3", "link4", "link5", "decide"]


def fit_chain(folder, stages, compare_threshold):
    """Receiver and stage time constants from the chain's crossings, then the comparator's delays."""
    steps = []
    for path in tables(folder, "chain"):
        table = load(path)
        time = column(table, "time", path)
        direction = 1 if suffix_numbers(path, "chain")[-1] > 0 else -1
        start = crossing(time, column(table, "drive", path), 0.0, direction, SETTLE)
        marks = {name: crossing(time, column(table, name, path), 0.0, direction, start) for name in NODES}
        vdd = column(table, "vdd", path)[0]
        decided = crossing(time, column(table, "decide", path), compare_threshold, direction, start)
        marks["compare"] = crossing(time, column(table, "cmp", path), vdd / 2, direction, start) - decided
        marks["buffer"] = crossing(time, column(table, "out", path), vdd / 2, direction, start) - (marks["compare"] + decided)
        grid, drive = resample(time, column(table, "drive", path))
        steps.append((grid, drive, direction, marks))

    fitted = []
    drives = [drive for _, drive, _, _ in steps]
    for position, name in enumerate(NODES):
        if position == 0:
            respond = pole
        else:
            figures = stages[position - 1]

            def respond(drive, tau, figures=figures):
                return pole([figures["gain"] * clip(value, figures["limit_rise"], figures["limit_fall"]) for value in drive], tau)
        cases = [(grid, drive, direction, marks[name]) for (grid, _, direction, marks), drive in zip(steps, drives)]
        tau, lag, residual = fit_response(cases, respond, position > 0)
        fitted.append((tau, lag, residual))
        drives = [delay(respond(drive, tau), lag) for drive in drives]

    delays = {}
    for direction, name in ((1, "rise"), (-1, "fall")):
        chosen = [marks for _, _, sense, marks in steps if sense == direction]
        if not chosen:
            raise FitError(f"{folder}: no {name} step")
        delays[f"compare_delay_{name}"] = sum(marks["compare"] for marks in chosen) / len(chosen)
        delays[f"buffer_delay_{name}"] = sum(marks["buffer"] for marks in chosen) / len(chosen)
    return fitted, delays


# TEST LOOP

def fit_loop(path):
    """Divider, delay and time constant from the buffer's output edge to the input."""
    table = load(path)
    time = column(table, "time", path)
    inp, out = column(table, "inp", path), column(table, "out", path)
    vdd = column(table, "vdd", path)[0]
    edges = [crossing(time, out, vdd / 2, 1, 0.0)]
    edges.append(crossing(time, out, vdd / 2, -1, edges[0]))
    high = value_at(time, inp, edges[0] - 0.1e-9)
    low = value_at(time, inp, edges[1] - 0.1e-9)
    if abs(value_at(time, inp, edges[1] - 5e-9) - low) > 1e-3:
        raise FitError(f"{path}: the loop node has not settled before the second edge")
    swing = high - low
    if swing <= 0:
        raise FitError(f"{path}: the loop node does not follow outb")
    taus, delays = [], []
    for edge, start, direction in ((edges[0], high, -1), (edges[1], low, 1)):
        early = crossing(time, inp, start + direction * 0.2 * swing, direction, edge)
        late = crossing(time, inp, start + direction * 0.8 * swing, direction, edge)
        tau = (late - early) / math.log(4)
        taus.append(tau)
        delays.append(early - edge - tau * math.log(1 / 0.8))
    return {"loop_divider": swing / vdd, "loop_tau": sum(taus) / 2, "loop_delay": max(0.0, sum(delays) / 2)}


# PARAMETER FILE

def fit(folder, supply):
    inputs = fit_input(os.path.join(folder, "input"))
    stage_folder = os.path.join(folder, "stage")
    stages = [stage_figures(load(path), path) for path in tables(stage_folder, "stage")]
    if len(stages) != STAGES:
        raise FitError(f"{stage_folder}: {len(stages)} stage tables, {STAGES} expected")
    compare_path = os.path.join(stage_folder, "compare")
    compare_threshold = threshold(load(compare_path), compare_path)
    fitted, delays = fit_chain(os.path.join(folder, "chain"), stages, compare_threshold)
    loop = fit_loop(os.path.join(folder, "loop", "loop"))

    entries = [("input_points", len(inputs))]
    for index, figures in enumerate(inputs, 1):
        for name in ("reference", "offset", "gm", "limit_rise", "limit_fall", "tau", "lag"):
            entries.append((f"input_{name}_{index}", figures[name]))
    entries.append(("receiver_tau", fitted[0][0]))
    for index, (figures, (tau, lag, _)) in enumerate(zip(stages, fitted[1:]), 1):
        entries += [(f"stage_gain_{index}", figures["gain"]), (f"stage_limit_rise_{index}", figures["limit_rise"]),
                    (f"stage_limit_fall_{index}", figures["limit_fall"]), (f"stage_tau_{index}", tau),
                    (f"stage_lag_{index}", lag)]
    entries.append(("compare_threshold", compare_threshold))
    entries += sorted(delays.items())
    entries.append(("supply", supply))
    entries += sorted(loop.items())
    notes = [f"input stage at {figures['reference']:g} V misses its crossings by {figures['residual'] * 1e12:.1f} ps rms"
             for figures in inputs]
    notes += [f"{name} misses its crossings by {residual * 1e12:.1f} ps rms" for name, (_, _, residual) in zip(NODES, fitted)]
    return entries, notes


def write(path, entries, comment):
    with open(path, "w") as handle:
        handle.write(f"# {comment}\n")
        for name, value in entries:
            handle.write(f"{name} {value:.9g}\n")


def main(arguments):
    if len(arguments) != 3:
        raise FitError("usage: fit.py DIR SUPPLY PARAMETER_FILE")
    folder, supply, target = arguments[0], float(arguments[1]), arguments[2]
    entries, notes = fit(folder, supply)
    write(target, entries, f"ec_model parameters, written by model/fit.py from the block benches in {folder}")
    for note in notes:
        print(note)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FitError, ValueError) as error:
        print(f"fit.py: {error}", file=sys.stderr)
        sys.exit(1)
