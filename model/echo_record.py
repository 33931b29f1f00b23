#!/usr/bin/env python3
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import edges  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


class RecordError(Exception):
    pass


def read_record(text):
    """Bursts, ideal crossings and output edges, in ns, from the echo testbench's lines."""
    bursts, ideal, outputs, finished = [], [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("burst", "ideal", "edge", "done"):
            continue
        try:
            if words[0] == "done" and len(words) == 1:
                finished = True
            elif words[0] == "burst" and len(words) == 4:
                bursts.append((int(words[1]), float(words[2]), float(words[3]), len(ideal)))
            elif words[0] in ("ideal", "edge") and len(words) == 3 and words[2] in ("1", "-1"):
                (ideal if words[0] == "ideal" else outputs).append((float(words[1]), int(words[2])))
            else:
                raise ValueError
        except ValueError:
            raise RecordError(f"record line {number}: garbled ({line.strip()})") from None
    if not finished:
        raise RecordError("the record did not finish")
    if not ideal:
        raise RecordError("the record holds no crossing")
    return bursts, ideal, outputs


def crossing_delays(ideal, outputs):
    """Delay of each ideal crossing to the first output edge of its sense before the next one."""
    try:
        found = edges.delays(ideal, outputs, float("inf"))
    except edges.MeasureError as error:
        raise RecordError(str(error)) from None
    return [delay for _, _, delay, _ in found]


def simulate(parameters, bursts):
    with tempfile.TemporaryDirectory() as folder:
        image = os.path.join(folder, "echo.vvp")
        subprocess.run(["iverilog", "-g2012", f"-Ptb_echo.BURSTS={bursts}", "-o", image,
                        os.path.join(ROOT, "model", "ec_model.sv"), os.path.join(ROOT, "model", "tb_echo.sv")], check=True)
        result = subprocess.run(["vvp", "-n", image, f"+ec_model_params={parameters}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"vvp exited {result.returncode}: {result.stdout[-500:]}{result.stderr[-500:]}")
    return result.stdout


def plot(path, bursts, ideal, delays):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=120)
    for index, (_, amplitude, reference, first) in enumerate(bursts):
        last = bursts[index + 1][3] if index + 1 < len(bursts) else len(ideal)
        for (_, direction), delay in zip(ideal[first:last], delays[first:last]):
            axes.scatter(amplitude, delay, s=14, c=[reference], cmap="viridis", vmin=0.15, vmax=0.95,
                         marker="^" if direction > 0 else "v")
    axes.set_xscale("log")
    axes.set_xticks([3, 10, 30, 100])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("burst amplitude (mV)")
    axes.set_ylabel("delay from ideal crossing (ns)")
    axes.set_title("Model on an echo record, 1 MHz bursts", fontsize=10)
    colour = figure.colorbar(axes.collections[0], ax=axes)
    colour.set_label("reference (V)")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(arguments):
    if len(arguments) not in (2, 3):
        raise RecordError("usage: echo_record.py PARAMETER_FILE BURSTS [PNG]")
    parameters, count = arguments[0], int(arguments[1])
    if not os.path.isfile(parameters):
        raise RecordError(f"{parameters}: no parameter file (run the model bench first)")
    bursts, ideal, outputs = read_record(simulate(parameters, count))
    delays = crossing_delays(ideal, outputs)
    print(f"crossings = {len(delays)}")
    print(f"delay_min_ns = {min(delays):.6g}")
    print(f"delay_max_ns = {max(delays):.6g}")
    print(f"spread_ns = {max(delays) - min(delays):.6g}")
    if len(arguments) == 3:
        plot(arguments[2], bursts, ideal, delays)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"echo_record.py: {error}", file=sys.stderr)
        sys.exit(1)
