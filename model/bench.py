#!/usr/bin/env python3
import glob
import os
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import edges  # noqa: E402
import fit  # noqa: E402

DECKS = ["input", "stage", "chain", "loop", "whole"]
WHOLE_OVERDRIVE = 10.0  # mV
WHOLE_LEVELS = (0.15, 0.35, 0.55, 0.75, 0.95)  # V, the references of model_whole.sp
SETTLE = 3e-9
MODEL_SOURCES = ["model/ec_model.sv"]


class BenchError(Exception):
    pass


# MODEL OUTPUT

def model_delays(text):
    """{(reference, overdrive in mV, direction): delay in ns} from the grid testbench's lines."""
    found = {}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "done" and len(words) == 1:
            finished = True
        elif words[0] == "missed":
            raise BenchError(f"model line {number}: no output edge ({line.strip()})")
        elif words[0] == "delay":
            if len(words) != 5:
                raise BenchError(f"model line {number}: garbled ({line.strip()})")
            try:
                level, overdrive, direction, delay = float(words[1]), float(words[2]), int(words[3]), float(words[4])
            except ValueError:
                raise BenchError(f"model line {number}: garbled ({line.strip()})") from None
            if direction not in (1, -1) or not 0 < delay < 100:
                raise BenchError(f"model line {number}: out of range ({line.strip()})")
            found[(round(level, 4), round(overdrive, 4), direction)] = delay
    if not finished:
        raise BenchError("the model run did not finish")
    if not found:
        raise BenchError("the model gave no delay")
    return found


def grid_spread(delays):
    """Largest minus smallest delay of the grid."""
    chosen = list(delays.values())
    if len(chosen) < 2:
        raise BenchError("the grid holds fewer than two delays")
    return max(chosen) - min(chosen)


def delay_error(model, circuit):
    """Worst absolute difference between model and circuit delays at the circuit's points."""
    if not circuit:
        raise BenchError("no circuit delay")
    worst = 0.0
    for key, delay in circuit.items():
        if key not in model:
            raise BenchError(f"the model has no delay at {key}")
        worst = max(worst, abs(model[key] - delay))
    return worst


def half_period(text):
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "half_period_ns":
            try:
                return float(words[1])
            except ValueError:
                break
    raise BenchError("the loop run gave no half period")


# CIRCUIT

def circuit_delays(folder):
    edges.operating_point(folder)
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "whole_*"))):
        level = fit.suffix_numbers(path, "whole")[0]
        direction, overdrive, delay = edges.crossing_delay(edges.load(path), path, SETTLE, edges.output_response)
        if abs(overdrive - WHOLE_OVERDRIVE) > 1:
            raise BenchError(f"{path}: overdrive {overdrive:.2f} mV")
        found[(round(level, 4), WHOLE_OVERDRIVE, direction)] = delay
    missing = [f"{level} V {'rising' if direction > 0 else 'falling'}" for level in WHOLE_LEVELS
               for direction in (1, -1) if (round(level, 4), WHOLE_OVERDRIVE, direction) not in found]
    if missing:
        raise BenchError(f"{folder}: no whole-circuit table at {', '.join(missing)}")
    if len(found) != 2 * len(WHOLE_LEVELS):
        raise BenchError(f"{folder}: {len(found)} whole-circuit tables, {2 * len(WHOLE_LEVELS)} expected")
    return found


# RUNS

def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode} (see {os.path.join(folder, log)})")
    with open(os.path.join(folder, log), errors="replace") as handle:
        return handle.read()


def chain_text(root, netlist):
    """The decks' ec_chain.spice: empty where the netlist brings the chain, as a drawn cell does."""
    with open(netlist) as handle:
        drawn = any(line.split()[:2] == [".subckt", "ec_chain"] for line in map(str.lower, handle))
    if drawn:
        return "* ec_chain comes with the cells\n"
    with open(os.path.join(root, "spice", "ec_chain.spice")) as handle:
        return handle.read()


def simulate(root, folder, header, netlist):
    """Each block deck in a folder of its own, one after another."""
    with open(os.path.join(root, "spice", "echo_comp.spice")) as handle:
        whole = "".join(line for line in handle if not line.lower().startswith(".include"))
    chain = chain_text(root, netlist)
    for deck in DECKS:
        place = os.path.join(folder, deck)
        os.makedirs(place, exist_ok=True)
        shutil.copy(header, os.path.join(place, "header.spice"))
        shutil.copy(netlist, os.path.join(place, "cells.spice"))
        with open(os.path.join(place, "ec_chain.spice"), "w") as handle:
            handle.write(chain)
        with open(os.path.join(place, "echo_comp.spice"), "w") as handle:
            handle.write(whole)
        shutil.copy(os.path.join(root, "benches", f"model_{deck}.sp"), os.path.join(place, "run.sp"))
        text = run(["ngspice", "-b", "run.sp"], place, "run.log")
        for line in text.splitlines():
            if line.lower().startswith("error") or "simulation interrupted" in line.lower():
                raise BenchError(f"{place}/run.log: {line.strip()}")
        edges.operating_point(place)


def run_model(root, folder, parameters):
    place = os.path.join(folder, "model")
    os.makedirs(place, exist_ok=True)
    sources = [os.path.join(root, path) for path in MODEL_SOURCES]
    texts = {}
    for bench in ("grid", "loop"):
        run(["iverilog", "-g2012", "-o", f"{bench}.vvp", *sources, os.path.join(root, "model", f"tb_{bench}.sv")],
            place, f"{bench}.build.log")
        texts[bench] = run(["vvp", "-n", f"{bench}.vvp", f"+ec_model_params={parameters}"], place, f"{bench}.log")
    return texts


def main(arguments):
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    supply = os.environ.get("SIGNOFF_VDD")
    if not all((folder, header, netlist, supply)):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")

    simulate(root, folder, header, netlist)
    parameters = os.path.join(folder, "ec_model.params")
    entries, notes = fit.fit(folder, float(supply))
    fit.write(parameters, entries, f"ec_model parameters at corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                                   "written by model/fit.py from the block benches of the model bench")
    with open(os.path.join(folder, "fit.log"), "w") as handle:
        handle.write("\n".join(notes) + "\n")

    texts = run_model(root, folder, parameters)
    model = model_delays(texts["grid"])
    circuit = circuit_delays(os.path.join(folder, "whole"))
    tens = {key: delay for key, delay in model.items() if key in circuit}
    print(f"delay_error_ns = {delay_error(model, circuit):.6g}")
    print(f"grid_spread_ns = {grid_spread(model):.6g}")
    print(f"model_delay_10mv_ns = {max(tens.values()):.6g}")
    print(f"circuit_delay_10mv_ns = {max(circuit.values()):.6g}")
    print(f"model_half_period_ns = {half_period(texts['loop']):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, fit.FitError, edges.MeasureError, OSError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        sys.exit(1)
