import os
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


class Delays(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def figures(self, rising, falling, name="dly_a.dat"):
        segments, delays = [(60e-9, -0.1)], [None]
        for overdrive in (3e-3, 10e-3, 100e-3):
            segments += [(60e-9, overdrive), (60e-9, 0.1), (60e-9, -overdrive), (60e-9, -0.1)]
            delays += [rising[overdrive], None, falling[overdrive], None]
        write(self.folder, name, waveform(segments, delays))
        return edges.dly(self.folder, 30e-9)

    def test_known_spread(self):
        found = self.figures({3e-3: 14e-9, 10e-3: 13e-9, 100e-3: 12e-9}, {3e-3: 15e-9, 10e-3: 13.5e-9, 100e-3: 12.5e-9})
        self.assertAlmostEqual(found["variation_ns"], 3.0, delta=0.06)
        self.assertAlmostEqual(found["delay_10mv_ns"], 13.5, delta=0.06)
        self.assertAlmostEqual(found["rise_spread_ns"], 2.0, delta=0.06)
        self.assertAlmostEqual(found["fall_spread_ns"], 2.5, delta=0.06)

    def test_worst_in_either_order(self):
        first = self.figures({3e-3: 12e-9, 10e-3: 16e-9, 100e-3: 12e-9}, {3e-3: 12e-9, 10e-3: 12e-9, 100e-3: 12e-9}, "dly_b.dat")
        os.remove(os.path.join(self.folder, "dly_b.dat"))
        second = self.figures({3e-3: 12e-9, 10e-3: 12e-9, 100e-3: 12e-9}, {3e-3: 12e-9, 10e-3: 16e-9, 100e-3: 12e-9}, "dly_b.dat")
        for found in (first, second):
            self.assertAlmostEqual(found["delay_10mv_ns"], 16.0, delta=0.06)
            self.assertAlmostEqual(found["variation_ns"], 4.0, delta=0.06)

    def test_worst_over_tables(self):
        self.figures({3e-3: 12e-9, 10e-3: 12e-9, 100e-3: 12e-9}, {3e-3: 12e-9, 10e-3: 12e-9, 100e-3: 12e-9}, "dly_a.dat")
        found = self.figures({3e-3: 12e-9, 10e-3: 20e-9, 100e-3: 12e-9}, {3e-3: 12e-9, 10e-3: 12e-9, 100e-3: 12e-9}, "dly_b.dat")
        self.assertAlmostEqual(found["delay_10mv_ns"], 20.0, delta=0.06)

    def test_missing_edge_fails(self):
        segments = [(60e-9, -0.1), (60e-9, 10e-3), (60e-9, 0.1), (60e-9, -10e-3)]
        write(self.folder, "dly_a.dat", waveform(segments, [None, 10e-9, None, None]))
        with self.assertRaises(edges.MeasureError):
            edges.dly(self.folder, 30e-9)

    def test_no_table_fails(self):
        with self.assertRaises(edges.MeasureError):
            edges.dly(self.folder, 30e-9)

    def test_garbled_table_fails(self):
        with open(os.path.join(self.folder, "dly_a.dat"), "w") as handle:
            handle.write("time inp ref out vdd\n0 0.5 0.55 0 1.2\n1e-9 0.5 0.55 nonsense 1.2\n2e-9 0.5 0.55 0 1.2\n")
        with self.assertRaises(edges.MeasureError):
            edges.dly(self.folder, 0)

    def test_short_row_fails(self):
        with open(os.path.join(self.folder, "dly_a.dat"), "w") as handle:
            handle.write("time inp ref out vdd\n0 0.5 0.55 0 1.2\n1e-9 0.5 0.55 1.2\n2e-9 0.5 0.55 0 1.2\n")
        with self.assertRaises(edges.MeasureError):
            edges.dly(self.folder, 0)


class CurrentSteps(unittest.TestCase):
    def test_known_spread_of_a_current(self):
        folder = tempfile.mkdtemp()
        segments, delays = [(60e-9, -0.1)], [None]
        for overdrive, late in ((3e-3, 1.5e-9), (10e-3, 1.0e-9), (100e-3, 0.5e-9)):
            segments += [(60e-9, overdrive), (60e-9, 0.1), (60e-9, -overdrive), (60e-9, -0.1)]
            delays += [late, None, late, None]
        rows = [(time, inp, ref, (out - VDD / 2) * 1e-5, vdd) for time, inp, ref, out, vdd in waveform(segments, delays)]
        write(folder, "step_a.dat", rows, "time inp ref difference vdd")
        found = edges.step(folder, 30e-9)
        self.assertAlmostEqual(found["step_variation_ns"], 1.0, delta=0.06)
        self.assertAlmostEqual(found["step_delay_max_ns"], 1.5, delta=0.06)


class Decisions(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.segments = [(60e-9, -0.1), (60e-9, 3e-3), (60e-9, 0.1), (60e-9, -3e-3), (60e-9, -0.1)]

    def errors(self, delays, extra=()):
        write(self.folder, "func_a.dat", waveform(self.segments, delays, extra))
        return edges.func(self.folder, 30e-9)["errors"]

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


class CommandLine(unittest.TestCase):
    def test_bad_folder_exits_nonzero(self):
        script = os.path.join(os.path.dirname(__file__), "..", "benches", "edges.py")
        done = subprocess.run([sys.executable, script, "dly", tempfile.mkdtemp()], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
