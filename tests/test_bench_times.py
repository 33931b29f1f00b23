import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_times  # noqa: E402


def log(folder, bench, run, text):
    path = Path(folder, bench, run)
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


class BenchTimes(unittest.TestCase):
    def test_sums_runs_of_a_bench(self):
        folder = tempfile.mkdtemp()
        log(folder, "dly", "tt", "Total analysis time (seconds) = 12.5\n")
        log(folder, "dly", "slow", "x\nTotal analysis time (seconds) = 20\n")
        log(folder, "pwr", "tt", "Total analysis time (seconds) = 1.25\n")
        found = bench_times.times(folder)
        self.assertEqual(found["dly"], (2, 32.5))
        self.assertEqual(found["pwr"], (1, 1.25))

    def test_log_without_time_fails(self):
        folder = tempfile.mkdtemp()
        log(folder, "dly", "tt", "Total analysis time (seconds) = 12.5\n")
        log(folder, "dly", "slow", "ngspice stopped\n")
        with self.assertRaises(ValueError):
            bench_times.times(folder)

    def test_empty_folder_fails(self):
        with self.assertRaises(ValueError):
            bench_times.times(tempfile.mkdtemp())

    def test_garbled_number_fails(self):
        folder = tempfile.mkdtemp()
        log(folder, "dly", "tt", "Total analysis time (seconds) = twelve\n")
        with self.assertRaises(ValueError):
            bench_times.times(folder)


if __name__ == "__main__":
    unittest.main()
