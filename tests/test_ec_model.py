import math
import os
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def simulate(parameters):
    """(exit code, output) of the step testbench on a parameter file."""
    with tempfile.TemporaryDirectory() as folder:
        image = os.path.join(folder, "step.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", image, os.path.join(ROOT, "model", "ec_model.sv"),
                        os.path.join(ROOT, "tests", "tb_model_step.sv")], check=True)
        result = subprocess.run(["vvp", "-n", image, f"+ec_model_params={parameters}"],
                                capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def delays(output):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("rise", "fall"):
            found[words[0]] = float(words[1])
    return found


class StageResponse(unittest.TestCase):
    def test_one_pole_one_limit(self):
        # The first stage (gain 2, soft limit 10 uA, 1 ns) sets the crossing, every other pole
        # is 1 ps. The input stage gives -20 uA under the pre-step and 20 tanh(0.15) uA at 3 mV.
        code, output = simulate(os.path.join(CASES, "model_step.params"))
        self.assertEqual(code, 0, output)
        found = delays(output)
        start = 20 * math.tanh(20 * math.tanh(5) / 10)
        final = 20 * math.tanh(20 * math.tanh(0.15) / 10)
        crossing = 1.0 * math.log(1 + start / final)
        self.assertAlmostEqual(found["rise"], crossing + 0.5 + 0.1, delta=0.03)
        self.assertAlmostEqual(found["fall"], crossing + 0.2 + 0.05, delta=0.03)


class Verilator(unittest.TestCase):
    def test_lint(self):
        # Verilator reads the model too; reference is a C++ word, which it only warns about.
        result = subprocess.run(["verilator", "--lint-only", "--timing", "-Wno-SYMRSVDWORD", "--top-module", "ec_model",
                                 os.path.join(ROOT, "model", "ec_model.sv")], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)


class ParameterFile(unittest.TestCase):
    def test_missing_file_fails(self):
        code, output = simulate(os.path.join(CASES, "no_such.params"))
        self.assertNotEqual(code, 0)
        self.assertIn("cannot open", output)

    def test_missing_parameter_fails(self):
        code, output = simulate(os.path.join(CASES, "model_missing.params"))
        self.assertNotEqual(code, 0)
        self.assertIn("stage_tau_3", output)

    def test_garbled_value_fails(self):
        code, output = simulate(os.path.join(CASES, "model_garbled.params"))
        self.assertNotEqual(code, 0)
        self.assertIn("expected 'name value'", output)

    def test_extra_word_fails(self):
        code, output = simulate(os.path.join(CASES, "model_extra_word.params"))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
