# ------------------------------------------------------------------------------
# test_sheet.py    tests of the datasheet spectrum and record checks
# ------------------------------------------------------------------------------

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import plot_sheet  # noqa: E402
import waves  # noqa: E402
from tests.test_measure import run, write  # noqa: E402


def level_at(frequency, level, target):
    return float(level[int(np.argmin(np.abs(frequency - target)))])


# ---- spectrum ------------------------------------------------------------------

class Spectrum(unittest.TestCase):
    step = 1e-6
    time = 2e-3 + np.arange(10000) * 1e-6

    def record(self, second=0.0, third=0.0):
        phase = 2 * math.pi * 1000 * self.time
        return 0.9 + 0.5 * np.sin(phase) + 0.5 * second * np.sin(2 * phase + 0.4) + 0.5 * third * np.cos(3 * phase)

    def test_tone_amplitude(self):
        frequency, level = plot_sheet.output_spectrum(self.time, self.record())
        self.assertAlmostEqual(level_at(frequency, level, 1000), 20 * math.log10(0.5), delta=0.01)

    def test_harmonics_in_place(self):
        frequency, level = plot_sheet.output_spectrum(self.time, self.record(second=1e-3, third=1e-4))
        self.assertAlmostEqual(level_at(frequency, level, 2000), 20 * math.log10(0.5e-3), delta=0.15)
        self.assertAlmostEqual(level_at(frequency, level, 3000), 20 * math.log10(0.5e-4), delta=0.15)
        self.assertLess(level_at(frequency, level, 2500), -120)

    def test_harmonics_swapped(self):
        frequency, level = plot_sheet.output_spectrum(self.time, self.record(second=1e-4, third=1e-3))
        self.assertAlmostEqual(level_at(frequency, level, 2000), 20 * math.log10(0.5e-4), delta=0.15)
        self.assertAlmostEqual(level_at(frequency, level, 3000), 20 * math.log10(0.5e-3), delta=0.15)

    def test_mean_is_removed(self):
        frequency, level = plot_sheet.output_spectrum(self.time, self.record())
        self.assertGreater(frequency[0], 0)
        self.assertLess(level_at(frequency, level, 100), -120)

    def test_bins_follow_the_step(self):
        frequency, amplitude = waves.spectrum(np.sin(2 * math.pi * 1000 * self.time), self.step)
        self.assertAlmostEqual(frequency[1], 100, delta=1e-9)
        self.assertEqual(int(np.argmax(amplitude)), 10)
        self.assertAlmostEqual(amplitude[10], 1.0, delta=1e-3)

    def test_uneven_grid_fails(self):
        time = np.sort(np.random.default_rng(3).uniform(0, 1e-2, 1000))
        with self.assertRaises(waves.RecordError):
            plot_sheet.output_spectrum(time, np.sin(2 * math.pi * 1000 * time))


# ---- records of the plot benches -------------------------------------------------

class Record(unittest.TestCase):
    frequency = np.logspace(0, 5, 101)

    def table(self, folder, deviation):
        path = Path(folder) / "plot_noise.csv"
        if np.isscalar(deviation):
            deviation = np.full_like(self.frequency, deviation)
        write(path, {"frequency": self.frequency, "inoise_spectrum": 1e-8 + 0 * self.frequency,
                     "op_dev_mv": deviation})
        return path

    def read(self, deviation):
        with tempfile.TemporaryDirectory() as folder:
            return plot_sheet.read_record(self.table(folder, deviation), "frequency", ("inoise_spectrum",))

    def test_operating_point_inside(self):
        table = self.read(1.5)
        self.assertEqual(len(table["frequency"]), 101)

    def test_operating_point_high_fails(self):
        with self.assertRaises(waves.RecordError):
            self.read(25.0)

    def test_operating_point_low_fails(self):
        with self.assertRaises(waves.RecordError):
            self.read(-25.0)

    def test_changing_operating_point_fails(self):
        with self.assertRaises(waves.RecordError):
            self.read(np.linspace(0, 1, 101))

    def test_missing_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "plot_noise.csv"
            write(path, {"frequency": self.frequency, "inoise_spectrum": 1e-8 + 0 * self.frequency})
            with self.assertRaises(waves.RecordError):
                plot_sheet.read_record(path, "frequency", ("inoise_spectrum",))

    def test_garbled_record_fails(self):
        with self.assertRaises(waves.RecordError):
            plot_sheet.read_record(CASES / "garbled_record.csv", "time", ("out",))


# ---- command -------------------------------------------------------------------

class Command(unittest.TestCase):
    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = run("plot_sheet.py", Path(folder) / "no_such_run", "--doc", folder)
            self.assertNotEqual(done.returncode, 0)
            self.assertEqual(list(Path(folder).glob("*.png")), [])

    def test_one_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for bench, record in (("plot_gain", "plot_gain.csv"), ("plot_noise", "plot_noise.csv"),
                                  ("plot_spectrum", "plot_spectrum.csv")):
                target = Path(folder) / "run" / "spec" / bench / "tt"
                target.mkdir(parents=True)
                shutil.copy(CASES / "garbled_record.csv", target / record)
            done = run("plot_sheet.py", Path(folder) / "run", "--doc", folder)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("error", done.stderr)
            self.assertEqual(list(Path(folder).glob("*.png")), [])


if __name__ == "__main__":
    unittest.main()
