import os
import re
import subprocess
import tempfile
import unittest

DECK = os.path.join(os.path.dirname(__file__), "..", "benches", "tloop.sp")


def window_block():
    """The deck's own window arithmetic, from its WINDOW label to the next section."""
    with open(DECK) as handle:
        text = handle.read()
    match = re.search(r"^\* WINDOW\n(.*?)^\* TEST MODE\n", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise AssertionError(f"{DECK}: no WINDOW section ahead of TEST MODE")
    return match.group(1)


def window(rise_ns, fall_ns):
    """(window_stop in ns or None, ngspice output) for the given normal-mode delays."""
    lines = ["* tloop window arithmetic", ".param enable=260n", ".csparam enable={enable}",
             "vdummy node 0 0", "rdummy node 0 1k", ".control", "op"]
    if rise_ns is not None:
        lines.append(f"let delay_rise_ns = {rise_ns}")
    if fall_ns is not None:
        lines.append(f"let delay_fall_ns = {fall_ns}")
    lines += [window_block(), "print window_stop", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "window.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, timeout=60)
    output = done.stdout + done.stderr
    found = re.search(r"^window_stop\s*=\s*(\S+)", output, re.MULTILINE)
    stop = float(found.group(1)) * 1e9 if found and "error" not in output.lower() else None
    return stop, output


class Window(unittest.TestCase):
    def test_known_windows(self):
        for rise, fall, stop in ((3.0, 3.5, 417.5), (4.0, 3.0, 440.0), (4.9, 5.1, 489.5)):
            found, output = window(rise, fall)
            self.assertIsNotNone(found, output)
            self.assertAlmostEqual(found, stop, delta=0.01)

    def test_slower_delay_in_either_order(self):
        self.assertAlmostEqual(window(3.2, 3.8)[0], window(3.8, 3.2)[0], delta=1e-6)
        self.assertAlmostEqual(window(3.8, 3.2)[0], 260 + 45 * 3.8, delta=0.01)

    def test_no_positive_delay_fails(self):
        for rise, fall in ((0.0, 3.0), (3.0, -1.0)):
            self.assertIsNone(window(rise, fall)[0])

    def test_missing_delay_fails(self):
        self.assertIsNone(window(3.0, None)[0])


if __name__ == "__main__":
    unittest.main()
