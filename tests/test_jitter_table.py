import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import jitter_table  # noqa: E402


def runs(values, extra=""):
    """An nse output folder with one run log per (folder name, noise_uv)."""
    folder = tempfile.mkdtemp()
    for name, value in values.items():
        os.makedirs(os.path.join(folder, name))
        with open(os.path.join(folder, name, "run.log"), "w") as handle:
            handle.write(f"Circuit: * nse\nnoise_uv = {value}\n{extra}")
    return folder


class Jitter(unittest.TestCase):
    def test_known_jitter(self):
        # 70 uV over 30 mV at 0.5 MHz, whose slope is 0.0942 mV/ns
        self.assertAlmostEqual(jitter_table.slope(30, 0.5), 0.094248, places=5)
        self.assertAlmostEqual(jitter_table.jitter_ns(70, jitter_table.slope(30, 0.5)), 0.7427, places=3)
        self.assertAlmostEqual(jitter_table.jitter_ns(70, jitter_table.slope(300, 10)), 0.003714, places=5)

    def test_worst_reference_in_either_order(self):
        for low, high in ((50, 70), (70, 50)):
            folder = runs({"tt_vref_0.15": low, "tt_vref_0.95": high, "slow_vref_0.55": 60, "fast_vref_0.55": 65})
            self.assertEqual(jitter_table.worst_noise(folder)["tt"], 70)

    def test_table_rows(self):
        text = jitter_table.table({"tt": 70, "slow": 60, "fast": 80})
        self.assertIn("30 mV       0.5 MHz     0.0942 mV/ns  0.743        0.637        0.849", text)
        self.assertEqual(len(text.splitlines()), len(jitter_table.SINES) + 4)

    def test_missing_corner_fails(self):
        with self.assertRaises(jitter_table.JitterError):
            jitter_table.worst_noise(runs({"tt": 70, "slow": 60}))

    def test_missing_figure_fails(self):
        folder = runs({"tt": 70, "slow": 60, "fast": 65})
        with open(os.path.join(folder, "fast", "run.log"), "w") as handle:
            handle.write("Error: no noise at the chain nodes\n")
        with self.assertRaises(jitter_table.JitterError):
            jitter_table.worst_noise(folder)

    def test_garbled_figure_fails(self):
        with self.assertRaises(jitter_table.JitterError):
            jitter_table.worst_noise(runs({"tt": "nan", "slow": 60, "fast": 65}))
        with self.assertRaises(jitter_table.JitterError):
            jitter_table.worst_noise(runs({"tt": "7O", "slow": 60, "fast": 65}))

    def test_zero_noise_fails(self):
        with self.assertRaises(jitter_table.JitterError):
            jitter_table.worst_noise(runs({"tt": 0, "slow": 60, "fast": 65}))


if __name__ == "__main__":
    unittest.main()
