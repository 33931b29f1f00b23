import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cal  # noqa: E402
import edges  # noqa: E402

VDD = 1.2
REF = 0.55
HELD = REF + 0.005
TRIP = HELD + 0.12e-3
LAG = 20e-9          # out follows inp's side of the trip this late, 0.08 mV of the ramp
STEP = 1e-9
COLUMNS = ("inp", "ref", "out", "vdd", "cal_start", "cal_done", "test_en", "done", "pass") + cal.BITS


def level(high):
    return VDD if high else 0.0


def inp_at(time):
    """Held, swinging with the test loop, held again, then 2 mV below, up 4 mV in 1 us and down again."""
    start = 6e-6
    if 4.5e-6 <= time < 5.21e-6:
        return REF + (0.06 if int(time / 4e-9) % 2 else -0.06)
    if time < start:
        return HELD
    if time < start + 110e-9:
        return HELD - 2e-3
    if time < start + 1110e-9:
        return HELD - 2e-3 + 4e-3 * (time - start - 110e-9) / 1e-6
    return HELD + 2e-3 - 4e-3 * (min(time, start + 2110e-9) - start - 1110e-9) / 1e-6


def rows(code=219, later_code=None, out_at=None, mid_bit_at=None, no_cal_done=False):
    """Rows of a cal table: calibration 0.1 to 4.2 us, test window 4.5 to 5.2 us, ramp from 6 us."""
    table = []
    for step in range(8200):
        time = step * STEP
        if out_at:
            out = out_at(time)
        else:
            out = level(inp_at(max(time - LAG, 0.0)) > TRIP)
        present = later_code if later_code is not None and time > 4.8e-6 else code
        if time < 4.2e-6:
            present = 256
        bits = [level(present >> (8 - index) & 1) for index in range(9)]
        if mid_bit_at is not None and abs(time - mid_bit_at) < 0.5e-9:
            bits[4] = VDD / 2
        table.append([time, inp_at(time), REF, out, VDD,
                      level(time >= 100e-9), level(time >= 4.2e-6 and not no_cal_done),
                      level(4.5e-6 <= time < 5.2e-6), level(time >= 5.2e-6), level(time >= 5.2e-6)] + bits)
    return table


def write(folder, table, name="cal_run"):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(("time",) + COLUMNS) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


class CalFigures(unittest.TestCase):

    def figures(self, table, name="cal_run"):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, table, name)
            return cal.cal(folder)

    def test_known_answer(self):
        found = self.figures(rows())
        self.assertAlmostEqual(found["residual_mv"], 0.12, delta=0.005)
        self.assertAlmostEqual(found["cal_us"], 4.1, delta=0.002)
        self.assertEqual(found["code"], 219)
        self.assertEqual(found["code_changed"], 0)

    def test_trip_below_held_level(self):
        global TRIP
        saved, TRIP = TRIP, HELD - 0.07e-3
        try:
            found = self.figures(rows())
        finally:
            TRIP = saved
        self.assertAlmostEqual(found["residual_mv"], 0.07, delta=0.005)

    def test_code_is_read_msb_first(self):
        self.assertEqual(self.figures(rows(code=3))["code"], 3)
        self.assertEqual(self.figures(rows(code=384))["code"], 384)

    def test_code_changed_in_test_mode(self):
        self.assertEqual(self.figures(rows(code=219, later_code=218))["code_changed"], 1)

    def test_bit_on_its_edge_after_the_read(self):
        self.assertEqual(self.figures(rows(mid_bit_at=5.0e-6))["code_changed"], 1)

    def test_missing_table(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(edges.MeasureError):
                cal.cal(folder)

    def test_garbled_table(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, rows()[:100])
            with open(os.path.join(folder, "cal_run"), "a") as handle:
                handle.write("1e-6 0.55 garbled\n")
            with self.assertRaises(edges.MeasureError):
                cal.cal(folder)

    def test_no_cal_done(self):
        with self.assertRaises(edges.MeasureError):
            self.figures(rows(no_cal_done=True))

    def test_bit_between_levels(self):
        with self.assertRaises(edges.MeasureError):
            self.figures(rows(mid_bit_at=4.25e-6))

    def test_second_crossing_on_the_ramp(self):
        def chattering(time):
            if 6.5e-6 < time < 6.52e-6:
                return VDD
            return level(inp_at(max(time - LAG, 0.0)) > TRIP)
        with self.assertRaises(edges.MeasureError):
            self.figures(rows(out_at=chattering))

    def test_no_crossing(self):
        with self.assertRaises(edges.MeasureError):
            self.figures(rows(out_at=lambda time: 0.0))

    def test_command_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, rows())
            result = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "benches", "cal.py"),
                                     folder], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("code = 219", result.stdout)
            empty = tempfile.mkdtemp()
            result = subprocess.run([sys.executable, os.path.join(os.path.dirname(__file__), "..", "benches", "cal.py"),
                                     empty], capture_output=True, text=True)
            os.rmdir(empty)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
