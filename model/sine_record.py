#!/usr/bin/env python3
import concurrent.futures
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import echo_record  # noqa: E402
from echo_record import RecordError  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BENCH_CASES = ((0.03, 0.5), (0.3, 10.0))  # V, MHz: the sine bench's two sines
RECORD_AMPLITUDES = (0.03, 0.1, 0.3)
RECORD_FREQUENCIES = (0.5, 1.0, 2.0, 5.0, 10.0)
RECORD_CROSSINGS = 4
WORKERS = 2


# RECORDS

def case_delays(text, frequency, crossings):
    """[(direction, delay in ns)] of one sine's record, every crossing answered by exactly one edge."""
    _, ideal, outputs = echo_record.read_record(text)
    if len(ideal) != crossings:
        raise RecordError(f"{len(ideal)} crossings in the record, {crossings} expected")
    start = ideal[0][0] - 250.0 / frequency
    answers = [edge for edge in outputs if edge[0] > start]
    if len(answers) != crossings:
        raise RecordError(f"{len(answers)} output edges after the sine starts, {crossings} expected")
    delays = echo_record.crossing_delays(ideal, answers)
    return [(direction, delay) for (_, direction), delay in zip(ideal, delays)]


def simulate(image, parameters, amplitude, frequency, direction, crossings):
    result = subprocess.run(["vvp", "-n", image, f"+ec_model_params={parameters}", f"+amplitude={amplitude}",
                             f"+frequency={frequency}", f"+direction={direction}", f"+crossings={crossings}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"vvp exited {result.returncode}: {result.stdout[-500:]}{result.stderr[-500:]}")
    return case_delays(result.stdout, frequency, crossings)


def run_all(parameters):
    """{(amplitude, frequency, direction, crossings): [(direction, delay)]} of the bench cases and the records."""
    cases = [(amplitude, frequency, direction, 1) for amplitude, frequency in BENCH_CASES for direction in (1, -1)]
    cases += [(amplitude, frequency, 1, RECORD_CROSSINGS) for amplitude in RECORD_AMPLITUDES for frequency in RECORD_FREQUENCIES]
    with tempfile.TemporaryDirectory() as folder:
        image = os.path.join(folder, "sine.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", image, os.path.join(ROOT, "model", "ec_model.sv"),
                        os.path.join(ROOT, "model", "tb_sine.sv")], check=True)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            futures = {case: pool.submit(simulate, image, parameters, *case) for case in cases}
            return {case: future.result() for case, future in futures.items()}


# FIGURES

def case_name(amplitude, frequency, direction):
    return f"{amplitude * 1e3:g}mv_{frequency * 1e3:g}khz_{'rise' if direction > 0 else 'fall'}"


def figures(results):
    """Each bench case's delay, their spread, and the spread of every record crossing."""
    found, bench, record = {}, [], []
    for (amplitude, frequency, direction, crossings), delays in sorted(results.items()):
        if crossings == 1:
            found[f"model_delay_{case_name(amplitude, frequency, direction)}_ns"] = delays[0][1]
            bench.append(delays[0][1])
        else:
            record += [delay for _, delay in delays]
    if len(bench) != 2 * len(BENCH_CASES) or not record:
        raise RecordError("the bench cases or the records are missing")
    found["model_sine_ref_spread_ns"] = max(bench) - min(bench)
    found["record_spread_ns"] = max(record) - min(record)
    found["record_min_ns"] = min(record)
    found["record_max_ns"] = max(record)
    return found


def table(results):
    """The records as an RST table: each cell is the range of its crossings' delays in ns."""
    cells = {}
    for (amplitude, frequency, _, crossings), delays in results.items():
        if crossings > 1:
            values = [delay for _, delay in delays]
            cells[(amplitude, frequency)] = f"{min(values):.2f}-{max(values):.2f}"
    width = 11
    rule = " ".join(["=" * width] * (len(RECORD_FREQUENCIES) + 1))
    heads = ["Amplitude".ljust(width)] + [f"{frequency:g} MHz".ljust(width) for frequency in RECORD_FREQUENCIES]
    lines = [rule, " ".join(heads).rstrip(), rule]
    for amplitude in RECORD_AMPLITUDES:
        row = [f"{amplitude * 1e3:g} mV".ljust(width)]
        for frequency in RECORD_FREQUENCIES:
            if (amplitude, frequency) not in cells:
                raise RecordError(f"no record of {amplitude * 1e3:g} mV at {frequency:g} MHz")
            row.append(cells[(amplitude, frequency)].ljust(width))
        lines.append(" ".join(row).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) not in (1, 2):
        raise RecordError("usage: sine_record.py PARAMETER_FILE [RST]")
    parameters = arguments[0]
    if not os.path.isfile(parameters):
        raise RecordError(f"{parameters}: no parameter file (run the model bench first)")
    results = run_all(parameters)
    for name, value in figures(results).items():
        print(f"{name} = {value:.6g}")
    text = table(results)
    print(text, end="")
    if len(arguments) == 2:
        with open(arguments[1], "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"sine_record.py: {error}", file=sys.stderr)
        sys.exit(1)
