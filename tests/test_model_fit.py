import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import echo_record  # noqa: E402
import fit  # noqa: E402


def write_table(folder, name, columns):
    names = list(columns)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def step_drive(rest, final, start=3e-9, edge=0.1e-9, end=8e-9, step=fit.STEP):
    grid = [index * step for index in range(int(end / step) + 1)]
    drive = [rest if time <= start else final if time >= start + edge
             else rest + (final - rest) * (time - start) / edge for time in grid]
    return grid, drive


# TABLES AND CROSSINGS

class Tables(unittest.TestCase):
    def test_missing_table_fails(self):
        with self.assertRaises(fit.FitError):
            fit.load(os.path.join(CASES, "no_such_table"))

    def test_garbled_value_fails(self):
        with self.assertRaises(fit.FitError):
            fit.load(os.path.join(CASES, "fit_transfer_garbled"))

    def test_short_row_fails(self):
        with self.assertRaises(fit.FitError):
            fit.load(os.path.join(CASES, "fit_short_row"))

    def test_missing_column_fails(self):
        with self.assertRaises(fit.FitError):
            fit.column({"time": [0, 1]}, "inp")


class Crossings(unittest.TestCase):
    def test_known_time_and_sense(self):
        time = [0.0, 1.0, 2.0, 3.0]
        values = [-1.0, -1.0, 3.0, 3.0]
        self.assertAlmostEqual(fit.crossing(time, values, 0.0, 1), 1.25)
        with self.assertRaises(fit.FitError):
            fit.crossing(time, values, 0.0, -1)

    def test_after_skips_earlier_crossing(self):
        time = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [-1.0, 1.0, -1.0, 1.0, 1.0]
        self.assertAlmostEqual(fit.crossing(time, values, 0.0, 1, 1.5), 2.5)


# RESPONSES

class Responses(unittest.TestCase):
    def test_pole_crosses_at_tau_log(self):
        # From -L to s: tau ln(1 + L/s) after the step.
        tau = 0.25e-9
        grid, drive = step_drive(-30e-6, 1.2e-6, edge=fit.STEP)
        found = fit.crossing(grid, fit.pole(drive, tau), 0.0, 1, 3e-9) - 3e-9
        self.assertAlmostEqual(found, tau * math.log(1 + 30 / 1.2), delta=5e-12)

    def test_delay_shifts_by_lag(self):
        grid, drive = step_drive(-1.0, 1.0)
        shifted = fit.delay(drive, 0.2e-9)
        self.assertAlmostEqual(fit.crossing(grid, shifted, 0.0, 1) - fit.crossing(grid, drive, 0.0, 1), 0.2e-9, delta=1e-13)

    def test_fit_recovers_tau_and_lag(self):
        tau, lag = 0.23e-9, 60e-12
        cases = []
        for final in (1.2e-6, 4e-6, 30e-6):
            for direction in (1, -1):
                grid, drive = step_drive(-30e-6 * direction, final * direction)
                response = fit.delay(fit.pole(drive, tau), lag)
                cases.append((grid, drive, direction, fit.crossing(grid, response, 0.0, direction, fit.SETTLE)))
        found_tau, found_lag, residual = fit.fit_response(cases, fit.pole)
        self.assertAlmostEqual(found_tau, tau, delta=0.01e-9)
        self.assertAlmostEqual(found_lag, lag, delta=3e-12)
        self.assertLess(residual, 2e-12)

    def test_fit_of_a_missed_step_fails(self):
        grid, drive = step_drive(-30e-6, 1.2e-6)
        with self.assertRaises(fit.FitError):
            fit.fit_response([(grid, drive, 1, 20e-9)], fit.pole)


# BLOCK FIGURES

class Blocks(unittest.TestCase):
    def test_input_transfer(self):
        gm, rise, fall, offset = 0.45e-3, 36e-6, 33e-6, 1e-3
        difference = [-0.15 + index * 0.5e-3 for index in range(601)]
        current = [(rise if value >= offset else fall) * math.tanh(gm * (value - offset) / (rise if value >= offset else fall))
                   for value in difference]
        figures = fit.transfer_figures({"input": difference, "difference": current})
        self.assertAlmostEqual(figures["offset"], offset, delta=1e-5)
        self.assertAlmostEqual(figures["gm"], gm, delta=0.005 * gm)
        self.assertAlmostEqual(figures["limit_rise"], rise, delta=0.01 * rise)
        self.assertAlmostEqual(figures["limit_fall"], fall, delta=0.01 * fall)

    def test_falling_transfer_fails(self):
        difference = [-0.15 + index * 0.5e-3 for index in range(601)]
        with self.assertRaises(fit.FitError):
            fit.transfer_figures({"input": difference, "difference": [-1e-4 * value for value in difference]})

    def test_stage_gain_and_limits(self):
        current = [-50e-6 + index * 0.1e-6 for index in range(1001)]
        output = [(28e-6 if value > 0 else 26e-6) * math.tanh(2.0 * value / (28e-6 if value > 0 else 26e-6)) for value in current]
        figures = fit.stage_figures({"input": current, "output": output})
        self.assertAlmostEqual(figures["gain"], 2.0, delta=0.01)
        self.assertAlmostEqual(figures["limit_rise"] * figures["gain"], 28e-6, delta=0.2e-6)
        self.assertAlmostEqual(figures["limit_fall"] * figures["gain"], 26e-6, delta=0.2e-6)

    def test_stage_that_does_not_limit_fails(self):
        current = [-50e-6 + index * 0.1e-6 for index in range(1001)]
        with self.assertRaises(fit.FitError):
            fit.stage_figures({"input": current, "output": [2 * value for value in current]})

    def test_comparator_threshold(self):
        current = [-2e-6 + index * 0.01e-6 for index in range(401)]
        cmp = [1.2 if value > 0.5e-6 else 0.0 for value in current]
        found = fit.threshold({"input": current, "cmp": cmp, "vdd": [1.2] * len(current)})
        self.assertAlmostEqual(found, 0.5e-6, delta=0.02e-6)

    def test_loop(self):
        vdd, tau, delay, ref = 1.2, 1.2e-9, 0.3e-9, 0.55
        high, low = ref + 0.06, ref - 0.055
        time = [index * 10e-12 for index in range(5501)]
        rise, fall = 5.05e-9, 30.05e-9
        out, inp = [], []
        for stamp in time:
            out.append(vdd if rise <= stamp < fall else 0.0)
            if stamp < rise + delay:
                inp.append(high)
            elif stamp < fall + delay:
                inp.append(low + (high - low) * math.exp(-(stamp - rise - delay) / tau))
            else:
                start = low + (high - low) * math.exp(-(fall - rise) / tau)
                inp.append(high + (start - high) * math.exp(-(stamp - fall - delay) / tau))
        with tempfile.TemporaryDirectory() as folder:
            write_table(folder, "loop", {"time": time, "inp": inp, "ref": [ref] * len(time), "out": out, "vdd": [vdd] * len(time)})
            figures = fit.fit_loop(os.path.join(folder, "loop"))
        self.assertAlmostEqual(figures["loop_divider"], (high - low) / vdd, delta=0.002)
        self.assertAlmostEqual(figures["loop_tau"], tau, delta=0.03e-9)
        self.assertAlmostEqual(figures["loop_delay"], delay, delta=0.03e-9)


# MODEL AGAINST CIRCUIT

class ModelOutput(unittest.TestCase):
    def test_delays_read(self):
        found = bench.model_delays("delay 0.1500 3.0000 1 3.5\ndelay 0.1500 3.0000 -1 3.25\ndone\n")
        self.assertEqual(found, {(0.15, 3.0, 1): 3.5, (0.15, 3.0, -1): 3.25})

    def test_garbled_line_fails(self):
        with open(os.path.join(CASES, "model_grid_garbled.txt")) as handle:
            with self.assertRaises(bench.BenchError):
                bench.model_delays(handle.read())

    def test_missed_edge_fails(self):
        with open(os.path.join(CASES, "model_grid_missed.txt")) as handle:
            with self.assertRaises(bench.BenchError):
                bench.model_delays(handle.read())

    def test_unfinished_run_fails(self):
        with open(os.path.join(CASES, "model_grid_unfinished.txt")) as handle:
            with self.assertRaises(bench.BenchError):
                bench.model_delays(handle.read())

    def test_spread_in_both_orders(self):
        first = {(0.15, 3.0, 1): 3.7, (0.95, 100.0, -1): 2.5, (0.55, 10.0, 1): 3.1}
        second = {(0.15, 3.0, 1): 2.5, (0.95, 100.0, -1): 3.7, (0.55, 10.0, 1): 3.1}
        self.assertAlmostEqual(bench.grid_spread(first), 1.2)
        self.assertAlmostEqual(bench.grid_spread(second), 1.2)

    def test_worst_error_in_both_orders(self):
        model = {(0.15, 10.0, 1): 3.2, (0.55, 10.0, -1): 3.0}
        self.assertAlmostEqual(bench.delay_error(model, {(0.15, 10.0, 1): 3.3, (0.55, 10.0, -1): 3.4}), 0.4)
        self.assertAlmostEqual(bench.delay_error(model, {(0.15, 10.0, 1): 2.8, (0.55, 10.0, -1): 3.1}), 0.4)

    def test_missing_model_point_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.delay_error({(0.15, 10.0, 1): 3.2}, {(0.35, 10.0, 1): 3.3})

    def test_half_period(self):
        self.assertAlmostEqual(bench.half_period("half_period_ns 3.77\n"), 3.77)
        with self.assertRaises(bench.BenchError):
            bench.half_period("half_period_ns x\n")


# WHOLE CIRCUIT AND CHAIN

def whole_step(level, direction, delay, step=0.01e-9):
    """Columns of a whole_* table: inp steps from 100 mV away to 10 mV over at 3 ns, out follows."""
    grid = [index * step for index in range(int(12e-9 / step) + 1)]
    inp = [level + (direction * 0.01 if time > 3e-9 else -direction * 0.1) for time in grid]
    crossing = 3e-9 + step * 0.1 / 0.11
    out = [1.2 if (direction > 0) == (time >= crossing + delay) else 0.0 for time in grid]
    return {"time": grid, "inp": inp, "ref": [level] * len(grid), "out": out, "vdd": [1.2] * len(grid)}


class WholeCircuit(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        with open(os.path.join(CASES, "dly_clean.log")) as source, open(os.path.join(self.folder, "run.log"), "w") as log:
            log.write(source.read())

    def write_all(self, skip=None):
        for level in bench.WHOLE_LEVELS:
            for direction in (1, -1):
                if (level, direction) != skip:
                    delay = 3.0e-9 + 0.5e-9 * (direction < 0) + level * 1e-9
                    write_table(self.folder, f"whole_{level}_{direction}", whole_step(level, direction, delay))

    def test_known_delays(self):
        self.write_all()
        found = bench.circuit_delays(self.folder)
        self.assertAlmostEqual(found[(0.15, 10.0, 1)], 3.15, delta=0.02)
        self.assertAlmostEqual(found[(0.95, 10.0, -1)], 4.45, delta=0.02)

    def test_missing_table_fails(self):
        self.write_all(skip=(0.55, -1))
        with self.assertRaises(bench.BenchError):
            bench.circuit_delays(self.folder)

    def test_extra_table_fails(self):
        self.write_all()
        write_table(self.folder, "whole_0.45_1", whole_step(0.45, 1, 3e-9))
        with self.assertRaises(bench.BenchError):
            bench.circuit_delays(self.folder)


class Chain(unittest.TestCase):
    def netlist(self, text):
        path = os.path.join(tempfile.mkdtemp(), "cells.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_schematic_chain_is_included(self):
        text = bench.chain_text(ROOT, self.netlist(".subckt ec_limamp a b\n.ends\n"))
        self.assertIn(".subckt ec_chain", text)

    def test_drawn_chain_is_not_included_twice(self):
        text = bench.chain_text(ROOT, self.netlist(".SUBCKT ec_chain vdd vss vbn vbp iip iin iop ion\n.ends\n"))
        self.assertNotIn(".subckt", text.lower())

    def test_missing_netlist_fails(self):
        with self.assertRaises(OSError):
            bench.chain_text(ROOT, os.path.join(tempfile.mkdtemp(), "cells.spice"))


# ECHO RECORD

class EchoRecord(unittest.TestCase):
    RECORD = ("edge 0.0 -1\nburst 0 10.0 0.55\nideal 250.0 1\nideal 750.0 -1\n"
              "edge 253.5 1\nedge 752.8 -1\ndone\n")

    def test_delays_of_each_sense(self):
        bursts, ideal, outputs = echo_record.read_record(self.RECORD)
        self.assertEqual(bursts, [(0, 10.0, 0.55, 0)])
        delays = echo_record.crossing_delays(ideal, outputs)
        self.assertAlmostEqual(delays[0], 3.5)
        self.assertAlmostEqual(delays[1], 2.8)

    def test_swapped_edge_fails(self):
        _, ideal, _ = echo_record.read_record(self.RECORD)
        with self.assertRaises(echo_record.RecordError):
            echo_record.crossing_delays(ideal, [(253.5, -1), (752.8, 1)])

    def test_garbled_record_fails(self):
        with open(os.path.join(CASES, "echo_record_garbled.txt")) as handle:
            with self.assertRaises(echo_record.RecordError):
                echo_record.read_record(handle.read())

    def test_unfinished_record_fails(self):
        with self.assertRaises(echo_record.RecordError):
            echo_record.read_record(self.RECORD.replace("done\n", ""))


if __name__ == "__main__":
    unittest.main()
