# ------------------------------------------------------------------------------
# test_pr_noise.py    tests of the pseudo-resistor noise estimate
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import pr_noise  # noqa: E402
from waves import RecordError  # noqa: E402

from tests.test_measure import write  # noqa: E402

BOLTZMANN = 1.380649e-23
FREQUENCY = np.logspace(math.log10(20), math.log10(20e3), 61)


def record(elements, gain=1.0, kelvin=300.0, simulated=5.0):
    """Columns of a bench record: each element is (name, resistance, capacitance)."""
    columns = {"frequency": FREQUENCY, "gain": np.full_like(FREQUENCY, gain),
               "temp_k": np.full_like(FREQUENCY, kelvin), "vn_in_uvrms": np.full_like(FREQUENCY, simulated)}
    for name, resistance, capacitance in elements:
        columns[f"g_{name}"] = np.full_like(FREQUENCY, 1 / resistance)
        columns[f"z_{name}"] = 1 / (2 * math.pi * FREQUENCY * capacitance)
    return columns


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pr_noise.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def expected_uv(resistance, capacitance, kelvin=300.0, gain=1.0):
    # 4kT/R into C, integrated from 20 Hz to 20 kHz; the upper edge adds 0.1 %
    power = 4 * BOLTZMANN * kelvin / (resistance * (2 * math.pi * capacitance) ** 2) * (1 / 20 - 1 / 20e3)
    return 1e6 * math.sqrt(power) / gain


# ---- estimate -------------------------------------------------------------------

class Estimate(unittest.TestCase):

    def test_known_resistor_and_capacitor(self):
        value, _, _, _ = pr_noise.estimate(record([("fb1", 1e12, 1e-12)]))
        answer = 1e6 * math.sqrt(4 * BOLTZMANN * 300 / (1e12 * (2 * math.pi * 1e-12) ** 2 * 20))
        self.assertAlmostEqual(value, answer, delta=0.01 * answer)

    def test_gain_refers_to_the_source(self):
        value, _, _, _ = pr_noise.estimate(record([("fb1", 1e12, 1e-12)], gain=100))
        self.assertAlmostEqual(value, expected_uv(1e12, 1e-12, gain=100), delta=0.005 * value)

    def test_elements_add_in_power(self):
        single, _, _, _ = pr_noise.estimate(record([("fb1", 1e12, 1e-12)]))
        both, _, _, _ = pr_noise.estimate(record([("fb1", 1e12, 1e-12), ("ref1", 1e12, 1e-12)]))
        self.assertAlmostEqual(both, math.sqrt(2) * single, delta=0.001 * both)

    def test_half_the_resistance_doubles_the_power(self):
        high, _, _, _ = pr_noise.estimate(record([("fb1", 2e12, 1e-12)]))
        low, _, _, _ = pr_noise.estimate(record([("fb1", 1e12, 1e-12)]))
        self.assertAlmostEqual(low / high, math.sqrt(2), delta=0.001)

    def test_temperature_counts(self):
        cold, _, _, _ = pr_noise.estimate(record([("fb1", 1e12, 1e-12)], kelvin=273.15))
        self.assertAlmostEqual(cold, expected_uv(1e12, 1e-12, kelvin=273.15), delta=0.005 * cold)

    def test_sum_with_the_simulated_noise(self):
        value, clamp, simulated, total = pr_noise.estimate(record([("fb1", 1e12, 1e-12)], simulated=5.0))
        self.assertEqual(simulated, 5.0)
        self.assertEqual(clamp, 0.0)
        self.assertAlmostEqual(total, math.hypot(value, 5.0), delta=1e-9)

    def test_clamp_is_a_term_of_its_own(self):
        columns = record([("fb1", 1e12, 1e-12), ("clamp", 4e12, 1e-12)], simulated=5.0)
        value, clamp, _, total = pr_noise.estimate(columns, clamp=True)
        self.assertAlmostEqual(value, expected_uv(1e12, 1e-12), delta=0.005 * value)
        self.assertAlmostEqual(clamp, expected_uv(4e12, 1e-12), delta=0.005 * clamp)
        self.assertAlmostEqual(total, math.sqrt(value ** 2 + clamp ** 2 + 25.0), delta=1e-9)

    def test_clamp_and_element_in_both_orders(self):
        first = pr_noise.estimate(record([("fb1", 1e12, 1e-12), ("clamp", 4e12, 1e-12)]), clamp=True)
        second = pr_noise.estimate(record([("fb1", 4e12, 1e-12), ("clamp", 1e12, 1e-12)]), clamp=True)
        self.assertAlmostEqual(first[0], second[1], delta=1e-6 * first[0])
        self.assertAlmostEqual(first[1], second[0], delta=1e-6 * first[1])

    def test_twin_adds_to_the_clamp_in_power(self):
        columns = record([("fb1", 1e12, 1e-12), ("clamp", 4e12, 1e-12), ("twin", 1e12, 2e-12)], simulated=5.0)
        value, clamp, _, total = pr_noise.estimate(columns, clamp=True, twin=True)
        self.assertAlmostEqual(value, expected_uv(1e12, 1e-12), delta=0.005 * value)
        answer = math.hypot(expected_uv(4e12, 1e-12), expected_uv(1e12, 2e-12))
        self.assertAlmostEqual(clamp, answer, delta=0.005 * answer)
        self.assertAlmostEqual(total, math.sqrt(value ** 2 + clamp ** 2 + 25.0), delta=1e-9)

    def test_twin_left_out_unless_asked(self):
        columns = record([("fb1", 1e12, 1e-12), ("clamp", 4e12, 1e-12), ("twin", 1e12, 1e-12)])
        _, clamp, _, _ = pr_noise.estimate(columns, clamp=True)
        self.assertAlmostEqual(clamp, expected_uv(4e12, 1e-12), delta=0.005 * clamp)

    def test_twin_and_element_in_both_orders(self):
        first = pr_noise.estimate(record([("fb1", 1e12, 1e-12), ("clamp", 1e15, 1e-12), ("twin", 4e12, 1e-12)]),
                                  clamp=True, twin=True)
        second = pr_noise.estimate(record([("fb1", 4e12, 1e-12), ("clamp", 1e15, 1e-12), ("twin", 1e12, 1e-12)]),
                                   clamp=True, twin=True)
        self.assertGreater(first[0], second[0])
        self.assertGreater(second[1], first[1])
        self.assertAlmostEqual(first[0] / second[0], 2.0, delta=0.01)

    def test_missing_twin_fails_when_asked(self):
        with self.assertRaises(RecordError):
            pr_noise.estimate(record([("fb1", 1e12, 1e-12), ("clamp", 4e12, 1e-12)]), clamp=True, twin=True)

    def test_twin_without_the_clamp_fails(self):
        with self.assertRaises(RecordError):
            pr_noise.estimate(record([("fb1", 1e12, 1e-12), ("clamp", 4e12, 1e-12), ("twin", 1e12, 1e-12)]),
                              twin=True)

    def test_twin_alone_is_no_element(self):
        with self.assertRaises(RecordError):
            pr_noise.estimate(record([("clamp", 1e12, 1e-12), ("twin", 1e12, 1e-12)]), clamp=True, twin=True)

    def test_missing_clamp_fails_when_asked(self):
        with self.assertRaises(RecordError):
            pr_noise.estimate(record([("fb1", 1e12, 1e-12)]), clamp=True)

    def test_clamp_alone_is_no_element(self):
        with self.assertRaises(RecordError):
            pr_noise.estimate(record([("clamp", 1e12, 1e-12)]), clamp=True)

    def test_record_without_elements_fails(self):
        columns = record([])
        with self.assertRaises(RecordError):
            pr_noise.estimate(columns)

    def test_narrow_sweep_fails(self):
        columns = {name: values[5:] for name, values in record([("fb1", 1e12, 1e-12)]).items()}
        with self.assertRaises(RecordError):
            pr_noise.estimate(columns)

    def test_conductance_that_moves_fails(self):
        columns = record([("fb1", 1e12, 1e-12)])
        columns["g_fb1"] = columns["g_fb1"] * np.linspace(1, 2, len(FREQUENCY))
        with self.assertRaises(RecordError):
            pr_noise.estimate(columns)

    def test_negative_conductance_fails(self):
        columns = record([("fb1", 1e12, 1e-12)])
        columns["g_fb1"] = -columns["g_fb1"]
        with self.assertRaises(RecordError):
            pr_noise.estimate(columns)


# ---- command -------------------------------------------------------------------

class Command(unittest.TestCase):

    def test_records_print_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            first, second = Path(folder) / "pr_a.csv", Path(folder) / "pr_b.csv"
            write(first, record([("fb1", 1e12, 1e-12)], gain=100, simulated=5.0))
            write(second, record([("fb1", 4e12, 1e-12)], gain=100, simulated=6.0))
            done = run(first, second)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = [line.split(" = ") for line in done.stdout.splitlines()]
        estimates = [float(value) for name, value in lines if name == "pr_noise_uvrms"]
        totals = [float(value) for name, value in lines if name == "vn_total_uvrms"]
        self.assertAlmostEqual(estimates[0], expected_uv(1e12, 1e-12, gain=100), delta=0.005 * estimates[0])
        self.assertAlmostEqual(estimates[1], expected_uv(4e12, 1e-12, gain=100), delta=0.005 * estimates[1])
        self.assertAlmostEqual(totals[0], math.hypot(estimates[0], 5.0), delta=1e-4)
        self.assertAlmostEqual(totals[1], math.hypot(estimates[1], 6.0), delta=1e-4)

    def test_clamp_figure_printed_when_asked(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pr_a.csv"
            write(path, record([("fb1", 1e12, 1e-12), ("clamp", 2e12, 1e-12)], gain=100, simulated=5.0))
            done = run("--clamp", path)
        self.assertEqual(done.returncode, 0, done.stderr)
        lines = dict(line.split(" = ") for line in done.stdout.splitlines())
        clamp = float(lines["clamp_noise_uvrms"])
        self.assertAlmostEqual(clamp, expected_uv(2e12, 1e-12, gain=100), delta=0.005 * clamp)
        self.assertAlmostEqual(float(lines["vn_total_uvrms"]),
                               math.sqrt(float(lines["pr_noise_uvrms"]) ** 2 + clamp ** 2 + 25.0), delta=1e-4)

    def test_missing_clamp_fails_the_command(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pr_a.csv"
            write(path, record([("fb1", 1e12, 1e-12)], gain=100))
            done = run("--clamp", path)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("vn_total_uvrms", done.stdout)

    def test_missing_twin_fails_the_command(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pr_a.csv"
            write(path, record([("fb1", 1e12, 1e-12), ("clamp", 2e12, 1e-12)], gain=100))
            done = run("--clamp", "--twin", path)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("vn_total_uvrms", done.stdout)

    def test_missing_file_fails(self):
        done = run(CASES / "no_such_record.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_garbled_file_fails(self):
        done = run(CASES / "garbled_record.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_broken_number_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pr_a.csv"
            write(path, record([("fb1", 1e12, 1e-12)]))
            lines = path.read_text().splitlines()
            lines[7] = lines[7].replace("e", "x", 1)
            path.write_text("\n".join(lines) + "\n")
            done = run(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pr_a.csv"
            columns = record([("fb1", 1e12, 1e-12)])
            del columns["temp_k"]
            write(path, columns)
            done = run(path)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")

    def test_one_bad_record_prints_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pr_a.csv"
            write(path, record([("fb1", 1e12, 1e-12)]))
            done = run(path, CASES / "garbled_record.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
