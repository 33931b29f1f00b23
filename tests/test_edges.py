import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import edges  # noqa: E402

STEP = 0.05e-9
VDD = 1.2
REF = 0.55


def waveform(segments, out_delays, extra_edges=()):
    """Rows of a table: inp steps to ref + each segment's level, out follows after its delay.

    segments: (duration, level above ref in V). out_delays: one delay a segment, None
    for no response. extra_edges: (time, level) glitches added to out."""
    rows, time, inp_level = [], 0.0, segments[0][1]
    changes = []
    start = 0.0
    for (duration, level), delay in zip(segments, out_delays):
        if delay is not None:
            changes.append((start + delay, VDD if level > 0 else 0.0))
        start += duration
    out_level = VDD if segments[0][1] > 0 else 0.0
    index = 0
    bounds, total = [], 0.0
    for duration, level in segments:
        bounds.append((total, level))
        total += duration
    while time < total:
        inp = REF + [level for begin, level in bounds if begin <= time][-1]
        while index < len(changes) and changes[index][0] <= time:
            out_level = changes[index][1]
            index += 1
        out = out_level
        for stamp, level in extra_edges:
            if stamp <= time < stamp + 1e-9:
                out = level
        rows.append((time, inp, REF, out, VDD))
        time += STEP
    return rows


def write(folder, name, rows, header="time inp ref out vdd"):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


class Crossings(unittest.TestCase):
    def test_sense_and_time(self):
        time = [0, 1, 2, 3, 4, 5]
        values = [0, 0, 1, 1, 0, 0]
        found = edges.crossings(time, values, 0.5, 0.1)
        self.assertEqual([sense for _, sense in found], [1, -1])
        self.assertAlmostEqual(found[0][0], 1.5)
        self.assertAlmostEqual(found[1][0], 3.5)

    def test_noise_inside_band_is_no_edge(self):
        time = list(range(8))
        values = [0, 0.55, 0.45, 0.55, 0.45, 1, 1, 1]
        self.assertEqual([sense for _, sense in edges.crossings(time, values, 0.5, 0.1)], [1])


CASES = os.path.join(os.path.dirname(__file__), "cases")
PRE_ROLL = 3e-9
FINE = 0.01e-9


def single_step(direction, overdrive, delay, respond=True, pre_roll=PRE_ROLL, drift=0.0, distance=0.1):
    """Rows of a one-step table: inp rests distance on the far side, steps at pre_roll, out follows after delay.

    The input crossing falls distance / (distance + overdrive) of a sample after pre_roll.
    drift is added to out, scaled by the time, to spoil the rest."""
    rows, index = [], 0
    crossing = pre_roll + FINE * distance / (distance + overdrive)
    while index * FINE <= 25e-9:
        time = index * FINE
        inp = REF + (direction * overdrive if time > pre_roll else -direction * distance)
        high = (direction > 0) == (respond and time >= crossing + delay)
        rows.append((time, inp, REF, (VDD if high else 0.0) + drift * time / 25e-9, VDD))
        index += 1
    return rows


def clean_log(folder):
    shutil.copy(os.path.join(CASES, "dly_clean.log"), os.path.join(folder, "run.log"))


class Delays(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        clean_log(self.folder)

    def write_set(self, rising, falling, prefix="dly_0.55"):
        for direction, chosen in ((1, rising), (-1, falling)):
            for overdrive, delay in chosen.items():
                write(self.folder, f"{prefix}_{overdrive:g}_{direction}", single_step(direction, overdrive, delay))

    def figures(self):
        return edges.dly(self.folder, PRE_ROLL)

    def test_known_spread(self):
        self.write_set({3e-3: 4.0e-9, 10e-3: 3.5e-9, 100e-3: 3.0e-9}, {3e-3: 4.4e-9, 10e-3: 3.6e-9, 100e-3: 3.2e-9})
        found = self.figures()
        self.assertAlmostEqual(found["variation_ns"], 1.4, delta=0.02)
        self.assertAlmostEqual(found["delay_10mv_ns"], 3.6, delta=0.02)
        self.assertAlmostEqual(found["rise_spread_ns"], 1.0, delta=0.02)
        self.assertAlmostEqual(found["fall_spread_ns"], 1.2, delta=0.02)
        self.assertAlmostEqual(found["delay_min_ns"], 3.0, delta=0.02)
        self.assertAlmostEqual(found["delay_max_ns"], 4.4, delta=0.02)

    def test_worst_in_either_order(self):
        self.write_set({3e-3: 3e-9, 10e-3: 5e-9, 100e-3: 3e-9}, {3e-3: 3e-9, 10e-3: 3e-9, 100e-3: 2e-9})
        first = self.figures()
        shutil.rmtree(self.folder)
        self.setUp()
        self.write_set({3e-3: 2e-9, 10e-3: 3e-9, 100e-3: 3e-9}, {3e-3: 3e-9, 10e-3: 5e-9, 100e-3: 3e-9})
        second = self.figures()
        for found in (first, second):
            self.assertAlmostEqual(found["delay_10mv_ns"], 5.0, delta=0.02)
            self.assertAlmostEqual(found["variation_ns"], 3.0, delta=0.02)
            self.assertAlmostEqual(found["delay_min_ns"], 2.0, delta=0.02)
        self.assertAlmostEqual(first["rise_spread_ns"], 2.0, delta=0.02)
        self.assertAlmostEqual(second["fall_spread_ns"], 2.0, delta=0.02)

    def test_worst_over_tables(self):
        self.write_set({3e-3: 3e-9, 10e-3: 3e-9, 100e-3: 3e-9}, {3e-3: 3e-9, 10e-3: 3e-9, 100e-3: 3e-9}, "dly_0.15")
        self.write_set({3e-3: 3e-9, 10e-3: 6e-9, 100e-3: 3e-9}, {3e-3: 3e-9, 10e-3: 3e-9, 100e-3: 3e-9}, "dly_0.95")
        self.assertAlmostEqual(self.figures()["delay_10mv_ns"], 6.0, delta=0.02)

    def test_missing_edge_fails(self):
        self.write_set({10e-3: 3e-9}, {})
        write(self.folder, "dly_0.55_0.01_-1", single_step(-1, 10e-3, 3e-9, respond=False))
        with self.assertRaises(edges.MeasureError):
            self.figures()

    def test_wrong_sense_fails(self):
        self.write_set({10e-3: 3e-9}, {10e-3: 3e-9})
        rows = [(time, inp, ref, VDD - out, vdd) for time, inp, ref, out, vdd in single_step(1, 10e-3, 3e-9)]
        write(self.folder, "dly_0.55_0.01_1", rows)
        with self.assertRaises(edges.MeasureError):
            self.figures()

    def test_moving_before_the_step_fails(self):
        self.write_set({10e-3: 3e-9}, {10e-3: 3e-9})
        write(self.folder, "dly_0.55_0.01_1", single_step(1, 10e-3, 3e-9, drift=0.05))
        with self.assertRaises(edges.MeasureError):
            self.figures()

    def test_step_inside_the_pre_roll_fails(self):
        self.write_set({10e-3: 3e-9}, {10e-3: 3e-9})
        write(self.folder, "dly_0.55_0.01_1", single_step(1, 10e-3, 3e-9, pre_roll=1e-9))
        with self.assertRaises(edges.MeasureError):
            self.figures()

    def test_two_crossings_fail(self):
        self.write_set({10e-3: 3e-9}, {10e-3: 3e-9})
        rows = single_step(1, 10e-3, 3e-9)
        rows = [(time, inp if time < 15e-9 else REF - 0.1, ref, out, vdd) for time, inp, ref, out, vdd in rows]
        write(self.folder, "dly_0.55_0.01_1", rows)
        with self.assertRaises(edges.MeasureError):
            self.figures()

    def test_transient_operating_point_fails(self):
        self.write_set({10e-3: 3e-9}, {10e-3: 3e-9})
        shutil.copy(os.path.join(CASES, "dly_transient_op.log"), os.path.join(self.folder, "run.log"))
        with self.assertRaises(edges.MeasureError):
            self.figures()

    def test_missing_log_fails(self):
        self.write_set({10e-3: 3e-9}, {10e-3: 3e-9})
        os.remove(os.path.join(self.folder, "run.log"))
        with self.assertRaises(edges.MeasureError):
            self.figures()

    def test_no_table_fails(self):
        with self.assertRaises(edges.MeasureError):
            self.figures()

    def test_garbled_table_fails(self):
        self.write_set({10e-3: 3e-9}, {10e-3: 3e-9})
        with open(os.path.join(self.folder, "dly_0.55_0.03_1"), "w") as handle:
            handle.write("time inp ref out vdd\n0 0.5 0.55 0 1.2\n1e-9 0.5 0.55 nonsense 1.2\n2e-9 0.5 0.55 0 1.2\n")
        with self.assertRaises(edges.MeasureError):
            self.figures()

    def test_short_row_fails(self):
        self.write_set({10e-3: 3e-9}, {10e-3: 3e-9})
        with open(os.path.join(self.folder, "dly_0.55_0.03_1"), "w") as handle:
            handle.write("time inp ref out vdd\n0 0.5 0.55 0 1.2\n1e-9 0.5 0.55 1.2\n2e-9 0.5 0.55 0 1.2\n")
        with self.assertRaises(edges.MeasureError):
            self.figures()


class CurrentSteps(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        clean_log(self.folder)

    def write_current(self, direction, overdrive, delay):
        rows = [(time, inp, ref, (out - VDD / 2) * 1e-5, vdd) for time, inp, ref, out, vdd in single_step(direction, overdrive, delay)]
        write(self.folder, f"step_0.55_{overdrive:g}_{direction}", rows, "time inp ref difference vdd")

    def test_known_spread_of_a_current(self):
        for overdrive, late in ((3e-3, 1.5e-9), (10e-3, 1.0e-9), (100e-3, 0.5e-9)):
            self.write_current(1, overdrive, late)
            self.write_current(-1, overdrive, late + 0.2e-9)
        found = edges.step(self.folder, PRE_ROLL)
        self.assertAlmostEqual(found["step_variation_ns"], 1.2, delta=0.02)
        self.assertAlmostEqual(found["step_delay_max_ns"], 1.7, delta=0.02)
        self.assertAlmostEqual(found["step_rise_spread_ns"], 1.0, delta=0.02)
        self.assertAlmostEqual(found["step_delay_10mv_ns"], 1.2, delta=0.02)

    def test_current_moving_before_the_step_fails(self):
        self.write_current(1, 10e-3, 1e-9)
        rows = [(time, inp, ref, (out - VDD / 2) * 1e-5 + 1e-6 * time / 25e-9, vdd)
                for time, inp, ref, out, vdd in single_step(-1, 10e-3, 1e-9)]
        write(self.folder, "step_0.55_0.01_-1", rows, "time inp ref difference vdd")
        with self.assertRaises(edges.MeasureError):
            edges.step(self.folder, PRE_ROLL)


class RestLevel(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        clean_log(self.folder)

    def write_rest(self, distance, rising, falling, overdrive=10e-3):
        for direction, delay in ((1, rising), (-1, falling)):
            write(self.folder, f"rest_{distance:g}_{direction}",
                  single_step(direction, overdrive, delay, distance=distance))

    def test_known_delays(self):
        self.write_rest(0.005, 2.5e-9, 2.7e-9)
        self.write_rest(0.1, 3.4e-9, 3.3e-9)
        found = edges.rest(self.folder, PRE_ROLL)
        self.assertAlmostEqual(found["delay_from_5mv_ns"], 2.7, delta=0.02)
        self.assertAlmostEqual(found["delay_from_100mv_ns"], 3.4, delta=0.02)
        self.assertAlmostEqual(found["rest_spread_ns"], 0.9, delta=0.02)

    def test_worst_in_either_order(self):
        for near, far in ((2.5e-9, 3.5e-9), (3.5e-9, 2.5e-9)):
            shutil.rmtree(self.folder)
            self.setUp()
            self.write_rest(0.01, near, 3.0e-9)
            self.write_rest(0.4, far, 3.0e-9)
            self.assertAlmostEqual(edges.rest(self.folder, PRE_ROLL)["rest_spread_ns"], 1.0, delta=0.02)

    def test_missing_direction_fails(self):
        self.write_rest(0.01, 3e-9, 3e-9)
        write(self.folder, "rest_0.1_1", single_step(1, 10e-3, 3e-9))
        with self.assertRaises(edges.MeasureError):
            edges.rest(self.folder, PRE_ROLL)

    def test_wrong_overdrive_fails(self):
        self.write_rest(0.01, 3e-9, 3e-9)
        self.write_rest(0.1, 3e-9, 3e-9, overdrive=3e-3)
        with self.assertRaises(edges.MeasureError):
            edges.rest(self.folder, PRE_ROLL)

    def test_no_table_fails(self):
        with self.assertRaises(edges.MeasureError):
            edges.rest(self.folder, PRE_ROLL)


class Decisions(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.segments = [(60e-9, -0.1), (60e-9, 3e-3), (60e-9, 0.1), (60e-9, -3e-3), (60e-9, -0.1)]

    def errors(self, delays, extra=()):
        write(self.folder, "func_a.dat", waveform(self.segments, delays, extra))
        return edges.decisions(self.folder, 30e-9)

    def test_no_crossing_fails(self):
        self.segments = [(60e-9, -0.1), (60e-9, -0.1)]
        with self.assertRaises(edges.MeasureError):
            self.errors([None, None])

    def test_clean_run(self):
        self.assertEqual(self.errors([None, 12e-9, None, 12e-9, None]), 0)

    def test_missed_decision(self):
        self.assertEqual(self.errors([None, None, None, 12e-9, None]), 2)

    def test_late_decision_is_missed_and_extra(self):
        self.segments = [(60e-9, -0.1), (60e-9, 3e-3), (60e-9, 0.1), (60e-9, -0.1)]
        self.assertEqual(self.errors([None, None, 5e-9, 12e-9]), 2)

    def test_extra_edges(self):
        self.assertEqual(self.errors([None, 12e-9, None, 12e-9, None], [(90e-9, 0.0)]), 2)

    def test_glitch_before_first_crossing(self):
        self.assertEqual(self.errors([None, 12e-9, None, 12e-9, None], [(40e-9, 1.2)]), 2)


SEQUENCER_COLUMNS = ("time clk test_en out vdd done_a pass_a fail_a done_b pass_b fail_b "
                     "done_c pass_c fail_c win_lo win_hi")
SEQUENCER_STEP = 0.1e-9
ENABLE = 35.3e-9     # test_en rises after the clk edge at 35 ns; the window is 235 to 635 ns
FINISH = 710.3e-9


def sequencer_rows(period, window, counts, done=(True, True, True), swapped=(), enable_end=FINISH):
    """Rows of a sequencer run: a 40 MHz clk from 10 ns, out oscillating while test_en is high.

    counts: the count that each of a, b and c reports, which sets its pass and fail at
    FINISH from its window (b just above a's, c just below). swapped: sequencers whose
    pass and fail are exchanged."""
    low, high = window
    windows = {"a": (low, high), "b": (high + 1, 1022), "c": (1, low - 1)}
    rows, index = [], 0
    while index * SEQUENCER_STEP <= 740e-9:
        time = index * SEQUENCER_STEP
        clk = VDD if time >= 10e-9 and (time - 10e-9) % 25e-9 < 12.5e-9 else 0.0
        enabled = ENABLE <= time < enable_end
        out = VDD if enabled and (time - ENABLE - 2e-9) % period < period / 2 and time > ENABLE + 2e-9 else 0.0
        row = [time, clk, VDD if enabled else 0.0, out, VDD]
        for position, name in enumerate("abc"):
            finished = done[position] and time >= FINISH
            good = edges.passes(counts[position], windows[name]) != (name in swapped)
            row += [VDD if finished else 0.0, VDD if finished and good else 0.0, VDD if finished and not good else 0.0]
        rows.append(tuple(row + [low, high]))
        index += 1
    return rows


class Sequencer(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def run_errors(self, name="sequencer_around", period=10e-9, window=(39, 41), counts=(40, 40, 40), **options):
        """Errors of a run under test, written beside a clean run of the other name."""
        partner = "sequencer_wide" if name == "sequencer_around" else "sequencer_around"
        write(self.folder, partner, sequencer_rows(10e-9, (1, 1022), (40, 40, 40)), SEQUENCER_COLUMNS)
        write(self.folder, name, sequencer_rows(period, window, counts, **options), SEQUENCER_COLUMNS)
        return edges.sequencer(self.folder)

    def test_known_count(self):
        write(self.folder, "sequencer_a", sequencer_rows(10e-9, (1, 1022), (40, 40, 40)), SEQUENCER_COLUMNS)
        self.assertEqual(edges.window_edges(edges.load(os.path.join(self.folder, "sequencer_a"))), 40)

    def test_known_count_at_half_the_rate(self):
        write(self.folder, "sequencer_a", sequencer_rows(20e-9, (1, 1022), (20, 20, 20)), SEQUENCER_COLUMNS)
        self.assertEqual(edges.window_edges(edges.load(os.path.join(self.folder, "sequencer_a"))), 20)

    def test_clean_runs(self):
        self.assertEqual(self.run_errors("sequencer_wide", window=(1, 1022)), 0)
        self.assertEqual(self.run_errors(), 0)

    def test_one_edge_off_is_no_error(self):
        self.assertEqual(self.run_errors(counts=(41, 41, 41)), 0)
        self.assertEqual(self.run_errors(counts=(39, 39, 39)), 0)

    def test_two_edges_off(self):
        self.assertEqual(self.run_errors(counts=(42, 42, 42)), 2)
        shutil.rmtree(self.folder)
        self.setUp()
        self.assertEqual(self.run_errors(counts=(38, 38, 38)), 2)

    def test_swapped_verdicts(self):
        self.assertEqual(self.run_errors(swapped=("a",)), 1)
        shutil.rmtree(self.folder)
        self.setUp()
        self.assertEqual(self.run_errors(swapped=("b", "c")), 2)

    def test_saturated_and_zero_counts_fail(self):
        self.assertEqual(self.run_errors(window=(1, 1022), counts=(1023, 0, 0)), 1)

    def test_no_done(self):
        self.assertEqual(self.run_errors(done=(False, True, True)), 2)
        shutil.rmtree(self.folder)
        self.setUp()
        self.assertEqual(self.run_errors(done=(True, False, True)), 1)

    def test_test_en_left_high(self):
        self.assertEqual(self.run_errors(enable_end=740e-9 + 1e-9), 1)

    def test_window_away_from_the_count_fails(self):
        with self.assertRaises(edges.MeasureError):
            self.run_errors(window=(50, 52), counts=(50, 50, 50))

    def test_only_undecided_windows_fail(self):
        for name in ("sequencer_wide", "sequencer_around"):
            write(self.folder, name, sequencer_rows(10e-9, (40, 40), (40, 40, 40)), SEQUENCER_COLUMNS)
        with self.assertRaises(edges.MeasureError):
            edges.sequencer(self.folder)

    def test_no_table_fails(self):
        with self.assertRaises(edges.MeasureError):
            edges.sequencer(self.folder)

    def test_missing_run_fails(self):
        for name in ("sequencer_wide", "sequencer_around"):
            write(self.folder, name, sequencer_rows(10e-9, (1, 1022), (40, 40, 40)), SEQUENCER_COLUMNS)
            with self.assertRaises(edges.MeasureError):
                edges.sequencer(self.folder)
            os.remove(os.path.join(self.folder, name))

    def test_unknown_run_fails(self):
        self.run_errors()
        write(self.folder, "sequencer_third", sequencer_rows(10e-9, (1, 1022), (40, 40, 40)), SEQUENCER_COLUMNS)
        with self.assertRaises(edges.MeasureError):
            edges.sequencer(self.folder)

    def test_garbled_table_fails(self):
        self.run_errors()
        with open(os.path.join(self.folder, "sequencer_wide"), "w") as handle:
            handle.write(SEQUENCER_COLUMNS + "\n" + "0 " * 16 + "\n" + "1e-9 " + "x " * 15 + "\n")
        with self.assertRaises(edges.MeasureError):
            edges.sequencer(self.folder)

    def test_missing_column_fails(self):
        rows = [row[:-1] for row in sequencer_rows(10e-9, (39, 41), (40, 40, 40))]
        write(self.folder, "sequencer_around", rows, SEQUENCER_COLUMNS.rsplit(" ", 1)[0])
        with self.assertRaises(edges.MeasureError):
            edges.sequencer(self.folder)

    def test_func_needs_the_sequencer(self):
        segments = [(60e-9, -0.1), (60e-9, 3e-3), (60e-9, 0.1)]
        write(self.folder, "func_a.dat", waveform(segments, [None, 12e-9, None]))
        with self.assertRaises(edges.MeasureError):
            edges.func(self.folder, 30e-9)
        write(self.folder, "sequencer_around", sequencer_rows(10e-9, (39, 41), (42, 42, 42)), SEQUENCER_COLUMNS)
        write(self.folder, "sequencer_wide", sequencer_rows(10e-9, (1, 1022), (40, 40, 40)), SEQUENCER_COLUMNS)
        self.assertEqual(edges.func(self.folder, 30e-9)["errors"], 2)


PROBE_COLUMNS = "time inp ref out vdd " + " ".join(edges.PROBE_NODES)


def probe_rows(direction, overdrive, reference, lags, levels):
    """Rows of a probe table: each node ramps linearly through zero lag seconds after the input.

    levels: (level under the pre-step, final level) of every node, signed for a rising input."""
    rows, index = [], 0
    crossing = PRE_ROLL + FINE * 0.1 / (0.1 + overdrive)
    while index * FINE <= 25e-9:
        time = index * FINE
        inp = reference + (direction * overdrive if time > PRE_ROLL else -direction * 0.1)
        row = [time, inp, reference, VDD if (direction > 0) == (time >= crossing + 1e-9) else 0.0, VDD]
        for lag, (before, after) in zip(lags, levels):
            share = min(1.0, max(0.0, (time - crossing - lag) / 0.2e-9 + abs(before) / (abs(before) + abs(after))))
            row.append(direction * (before + (after - before) * share))
        rows.append(tuple(row))
        index += 1
    return rows


class Probe(unittest.TestCase):
    LEVELS = [(-0.15, 0.006), (-0.12, 0.01), (-0.1, 0.02), (-0.08, 0.04), (-0.06, 0.05), (-0.05, 0.05), (-0.05, 0.05)]
    FAST = [0.2e-9, 0.4e-9, 0.6e-9, 0.8e-9, 1.0e-9, 1.2e-9, 1.4e-9]

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        clean_log(self.folder)

    def write_pair(self, reference, direction, extra, large=True):
        slow = [lag + added for lag, added in zip(self.FAST, extra)]
        write(self.folder, f"probe_{reference}_0.003_{direction}", probe_rows(direction, 3e-3, reference, slow, self.LEVELS), PROBE_COLUMNS)
        if large:
            write(self.folder, f"probe_{reference}_0.1_{direction}", probe_rows(direction, 0.1, reference, self.FAST, self.LEVELS), PROBE_COLUMNS)

    def test_known_spread_and_ratio(self):
        self.write_pair(0.55, 1, [0.8e-9, 1.0e-9, 1.1e-9, 1.2e-9, 1.25e-9, 1.3e-9, 1.3e-9])
        found = edges.probe(self.folder, PRE_ROLL)
        self.assertAlmostEqual(found["receiver_spread_max_ns"], 0.8, delta=0.02)
        self.assertAlmostEqual(found["link1_spread_min_ns"], 1.0, delta=0.02)
        self.assertAlmostEqual(found["decide_spread_max_ns"], 1.3, delta=0.02)
        self.assertAlmostEqual(found["receiver_ls_max"], 25.0, delta=0.1)
        self.assertAlmostEqual(found["link2_ls_min"], 5.0, delta=0.05)

    def test_worst_in_either_order(self):
        for first, second in ((0.5e-9, 0.9e-9), (0.9e-9, 0.5e-9)):
            shutil.rmtree(self.folder)
            self.setUp()
            self.write_pair(0.15, 1, [first] * 7)
            self.write_pair(0.95, -1, [second] * 7)
            found = edges.probe(self.folder, PRE_ROLL)
            self.assertAlmostEqual(found["link3_spread_min_ns"], 0.5, delta=0.02)
            self.assertAlmostEqual(found["link3_spread_max_ns"], 0.9, delta=0.02)

    def test_falling_step_is_the_same(self):
        self.write_pair(0.55, -1, [0.7e-9] * 7)
        self.assertAlmostEqual(edges.probe(self.folder, PRE_ROLL)["link5_spread_max_ns"], 0.7, delta=0.02)

    def test_missing_partner_fails(self):
        self.write_pair(0.55, 1, [0.5e-9] * 7, large=False)
        with self.assertRaises(edges.MeasureError):
            edges.probe(self.folder, PRE_ROLL)

    def test_node_that_never_crosses_fails(self):
        self.write_pair(0.55, 1, [0.5e-9] * 7)
        rows = [row[:-1] + (-0.05,) for row in probe_rows(1, 3e-3, 0.55, self.FAST, self.LEVELS)]
        write(self.folder, "probe_0.55_0.003_1", rows, PROBE_COLUMNS)
        with self.assertRaises(edges.MeasureError):
            edges.probe(self.folder, PRE_ROLL)

    def test_missing_node_fails(self):
        self.write_pair(0.55, 1, [0.5e-9] * 7)
        rows = [row[:-1] for row in probe_rows(1, 3e-3, 0.55, self.FAST, self.LEVELS)]
        write(self.folder, "probe_0.55_0.003_1", rows, PROBE_COLUMNS.rsplit(" ", 1)[0])
        with self.assertRaises(edges.MeasureError):
            edges.probe(self.folder, PRE_ROLL)

    def test_garbled_table_fails(self):
        self.write_pair(0.55, 1, [0.5e-9] * 7)
        with open(os.path.join(self.folder, "probe_0.55_0.1_1"), "w") as handle:
            handle.write(PROBE_COLUMNS + "\n" + "0 " * 12 + "\n" + "1e-9 " + "x " * 11 + "\n")
        with self.assertRaises(edges.MeasureError):
            edges.probe(self.folder, PRE_ROLL)

    def test_no_table_fails(self):
        with self.assertRaises(edges.MeasureError):
            edges.probe(self.folder, PRE_ROLL)


class Chatter(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write_chatter(self, probe):
        rows = []
        for row, value in zip(waveform([(60e-9, -0.1), (60e-9, 3e-3), (60e-9, -3e-3)], [None, 10e-9, 10e-9]), probe):
            rows.append((*row, row[2], value))
        write(self.folder, "chatter_a.dat", rows, "time inp ref out vdd trip tail")

    def test_quiet_probe(self):
        self.write_chatter([1e-5] * 4000)
        found = edges.chatter(self.folder, 30e-9, [("tail", 1e-6, 100e-9, 170e-9)])
        self.assertEqual(found["extra_edges"], 0)

    def test_ringing_probe(self):
        import math
        self.write_chatter([1e-5 + 3e-6 * math.sin(2 * math.pi * index * STEP / 10e-9) for index in range(4000)])
        found = edges.chatter(self.folder, 30e-9, [("tail", 1e-6, 100e-9, 170e-9)])
        self.assertGreaterEqual(found["extra_edges"], 12)

    def test_early_edge_on_a_slow_crossing_is_no_extra(self):
        rows = []
        for row in waveform([(60e-9, -0.1), (60e-9, 3e-3), (60e-9, -3e-3)], [None, -10e-9, -10e-9]):
            rows.append((*row, row[2], 1e-5))
        write(self.folder, "chatter_a.dat", rows, "time inp ref out vdd trip tail")
        self.assertEqual(edges.chatter(self.folder, 30e-9, [])["extra_edges"], 0)

    def test_start_at_the_trip_level(self):
        rows = []
        for row in waveform([(60e-9, 0.0), (60e-9, 3e-3), (60e-9, -3e-3), (60e-9, 3e-3)], [None, 5e-9, 5e-9, 5e-9], [(150e-9, 1.2)]):
            rows.append((*row, row[2], 1e-5))
        write(self.folder, "chatter_a.dat", rows, "time inp ref out vdd trip tail")
        self.assertEqual(edges.chatter(self.folder, 30e-9, [])["extra_edges"], 2)

    def test_missing_probe_fails(self):
        self.write_chatter([1e-5] * 4000)
        with self.assertRaises(edges.MeasureError):
            edges.chatter(self.folder, 30e-9, [("gate", 1e-6, 100e-9, 170e-9)])


SINE_SETTLE = 5e-9


def sine_rows(amplitude, frequency, direction, delay, trip_offset=0.0, start_angle=0.0, sense=None, extra=None):
    """Rows of a sine table: the input rests at a peak up to SINE_SETTLE and then follows the sine.

    out ramps through vdd/2 delay after the input reaches ref + trip_offset, in the sense of the
    crossing unless sense says otherwise. start_angle moves the rest off the peak, and
    extra adds a second output edge at that time."""
    quarter = 0.25 / frequency
    crossing = SINE_SETTLE + quarter
    omega = 2 * math.pi * frequency
    trip_time = SINE_SETTLE + (math.acos(-direction * trip_offset / amplitude) - start_angle) / omega
    edge = trip_time + delay
    sense = direction if sense is None else sense
    times, time = [], 0.0
    while time <= crossing + 10e-9:
        times.append(time)
        time += 1e-9 if time < crossing - 25e-9 else 0.02e-9
    rows = []
    for time in times:
        angle = start_angle + (omega * (time - SINE_SETTLE) if time > SINE_SETTLE else 0.0)
        inp = REF - direction * amplitude * math.cos(angle)
        rise = min(1.0, max(0.0, (time - edge) / 0.1e-9 + 0.5))
        level = rise if sense > 0 else 1.0 - rise
        if extra is not None and extra <= time < extra + 1e-9:
            level = 1.0 - level
        rows.append((time, inp, REF, VDD * level, VDD, REF + trip_offset))
    return rows


class Sines(unittest.TestCase):
    SLOW = (30e-3, 0.5e6)
    FAST = (0.3, 10e6)

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        clean_log(self.folder)

    def write_case(self, sine, direction, delay, **options):
        name = f"sine_{sine[0]:g}_{direction}"
        write(self.folder, name, sine_rows(sine[0], sine[1], direction, delay, **options), "time inp ref out vdd trip")

    def write_all(self, delays, trip_offset=0.0):
        for (sine, direction), delay in delays.items():
            self.write_case(sine, direction, delay, trip_offset=trip_offset)

    def test_known_delays_and_spreads(self):
        # 47 uV over the slow sine's 0.0942 mV/ns is 0.499 ns, over the fast one's 18.8 mV/ns 0.0025 ns
        self.write_all({(self.SLOW, 1): 2.0e-9, (self.SLOW, -1): 1.6e-9,
                        (self.FAST, 1): 1.1e-9, (self.FAST, -1): 1.2e-9}, trip_offset=47e-6)
        found = edges.sine(self.folder, SINE_SETTLE)
        self.assertAlmostEqual(found["delay_trip_30mv_500khz_rise_ns"], 2.0, delta=0.01)
        self.assertAlmostEqual(found["delay_ref_30mv_500khz_rise_ns"], 2.499, delta=0.01)
        self.assertAlmostEqual(found["delay_ref_30mv_500khz_fall_ns"], 1.101, delta=0.01)
        self.assertAlmostEqual(found["delay_trip_300mv_10000khz_fall_ns"], 1.2, delta=0.01)
        self.assertAlmostEqual(found["delay_ref_300mv_10000khz_rise_ns"], 1.1025, delta=0.01)
        self.assertAlmostEqual(found["sine_spread_ns"], 0.9, delta=0.01)
        self.assertAlmostEqual(found["sine_ref_spread_ns"], 1.398, delta=0.01)

    def test_worst_in_either_order(self):
        for slow, fast in ((2.4e-9, 1.0e-9), (1.0e-9, 2.4e-9)):
            shutil.rmtree(self.folder)
            self.setUp()
            self.write_all({(self.SLOW, 1): slow, (self.SLOW, -1): 1.5e-9,
                            (self.FAST, 1): fast, (self.FAST, -1): 1.5e-9})
            found = edges.sine(self.folder, SINE_SETTLE)
            self.assertAlmostEqual(found["sine_spread_ns"], 1.4, delta=0.01)
            self.assertAlmostEqual(found["sine_ref_spread_ns"], 1.4, delta=0.01)

    def write_three(self):
        self.write_case(self.SLOW, 1, 2e-9)
        self.write_case(self.SLOW, -1, 2e-9)
        self.write_case(self.FAST, 1, 1e-9)

    def test_rest_off_the_peak_fails(self):
        self.write_three()
        self.write_case(self.FAST, -1, 1e-9, start_angle=0.5)
        with self.assertRaises(edges.MeasureError):
            edges.sine(self.folder, SINE_SETTLE)

    def test_wrong_sense_fails(self):
        self.write_three()
        self.write_case(self.FAST, -1, 1e-9, sense=1)
        with self.assertRaises(edges.MeasureError):
            edges.sine(self.folder, SINE_SETTLE)

    def test_extra_edge_fails(self):
        self.write_three()
        self.write_case(self.FAST, -1, 1e-9, extra=20e-9)
        with self.assertRaises(edges.MeasureError):
            edges.sine(self.folder, SINE_SETTLE)

    def test_missing_edge_fails(self):
        self.write_three()
        self.write_case(self.FAST, -1, 50e-9)
        with self.assertRaises(edges.MeasureError):
            edges.sine(self.folder, SINE_SETTLE)

    def test_missing_direction_fails(self):
        self.write_three()
        with self.assertRaises(edges.MeasureError):
            edges.sine(self.folder, SINE_SETTLE)

    def test_missing_trip_column_fails(self):
        self.write_three()
        rows = [row[:5] for row in sine_rows(0.3, 10e6, -1, 1e-9)]
        write(self.folder, "sine_0.3_-1", rows)
        with self.assertRaises(edges.MeasureError):
            edges.sine(self.folder, SINE_SETTLE)

    def test_garbled_table_fails(self):
        self.write_three()
        self.write_case(self.FAST, -1, 1e-9)
        with open(os.path.join(self.folder, "sine_0.3_-1"), "a") as handle:
            handle.write("4.1e-08 0.55 garbage 1.2 1.2 0.55\n")
        with self.assertRaises(edges.MeasureError):
            edges.sine(self.folder, SINE_SETTLE)

    def test_no_table_fails(self):
        with self.assertRaises(edges.MeasureError):
            edges.sine(self.folder, SINE_SETTLE)


class CommandLine(unittest.TestCase):
    def test_bad_folder_exits_nonzero(self):
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "edges.py")
        done = subprocess.run([sys.executable, script, "dly", tempfile.mkdtemp()], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
