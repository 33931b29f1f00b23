import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import sine_record  # noqa: E402

RECORD = ("burst 0 30.000000 0.550000\nideal 700.0 1\nideal 1700.0 -1\n"
          "edge 704.2 1\nedge 1702.9 -1\ndone\n")


def results(slow_rise=4.0, fast_rise=2.9):
    """Bench cases and records with known delays: each record crossing answers 3 ns late."""
    found = {}
    for amplitude, frequency in sine_record.BENCH_CASES:
        for direction in (1, -1):
            delay = (slow_rise if amplitude < 0.1 else fast_rise) if direction > 0 else 3.5
            found[(amplitude, frequency, direction, 1)] = [(direction, delay)]
    for amplitude in sine_record.RECORD_AMPLITUDES:
        for frequency in sine_record.RECORD_FREQUENCIES:
            found[(amplitude, frequency, 1, 4)] = [(1, 3.0), (-1, 3.0 + amplitude), (1, 3.0), (-1, 3.0)]
    return found


class CaseDelays(unittest.TestCase):
    def test_known_delays(self):
        found = sine_record.case_delays(RECORD, 0.5, 2)
        self.assertEqual([direction for direction, _ in found], [1, -1])
        self.assertEqual([round(delay, 6) for _, delay in found], [4.2, 2.9])

    def test_edge_before_the_sine_is_left_out(self):
        found = sine_record.case_delays("edge 0.0 -1\n" + RECORD, 0.5, 2)
        self.assertEqual([round(delay, 6) for _, delay in found], [4.2, 2.9])

    def test_extra_edge_fails(self):
        with self.assertRaises(sine_record.RecordError):
            sine_record.case_delays(RECORD.replace("done", "edge 1200.0 1\nedge 1201.0 -1\ndone"), 0.5, 2)

    def test_swapped_edges_fail(self):
        with self.assertRaises(sine_record.RecordError):
            sine_record.case_delays(RECORD.replace("704.2 1", "704.2 -1").replace("1702.9 -1", "1702.9 1"), 0.5, 2)

    def test_wrong_count_fails(self):
        with self.assertRaises(sine_record.RecordError):
            sine_record.case_delays(RECORD, 0.5, 4)

    def test_garbled_record_fails(self):
        with self.assertRaises(sine_record.RecordError):
            sine_record.case_delays(RECORD.replace("704.2", "soon"), 0.5, 2)


class Figures(unittest.TestCase):
    def test_known_figures(self):
        found = sine_record.figures(results())
        self.assertAlmostEqual(found["model_delay_30mv_500khz_rise_ns"], 4.0)
        self.assertAlmostEqual(found["model_delay_300mv_10000khz_rise_ns"], 2.9)
        self.assertAlmostEqual(found["model_sine_ref_spread_ns"], 1.1)
        self.assertAlmostEqual(found["record_spread_ns"], 0.3)

    def test_worst_in_either_order(self):
        for slow, fast in ((4.5, 2.5), (2.5, 4.5)):
            self.assertAlmostEqual(sine_record.figures(results(slow, fast))["model_sine_ref_spread_ns"], 2.0)

    def test_missing_case_fails(self):
        partial = results()
        del partial[(0.3, 10.0, -1, 1)]
        with self.assertRaises(sine_record.RecordError):
            sine_record.figures(partial)

    def test_table(self):
        text = sine_record.table(results())
        self.assertIn("300 mV      3.00-3.30", text)
        self.assertEqual(len(text.splitlines()), 7)

    def test_table_with_a_missing_record_fails(self):
        partial = results()
        del partial[(0.1, 2.0, 1, 4)]
        with self.assertRaises(sine_record.RecordError):
            sine_record.table(partial)


if __name__ == "__main__":
    unittest.main()
