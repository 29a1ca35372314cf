# ------------------------------------------------------------------------------
# test_measure.py    tests of the THD and tone measurements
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

import loop  # noqa: E402
import thd  # noqa: E402
import tone  # noqa: E402
import tone_window  # noqa: E402
import waves  # noqa: E402


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def run(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name.strip(), []).append(float(value))
    return found


# ---- THD -----------------------------------------------------------------------

class Thd(unittest.TestCase):
    time = np.arange(0, 3e-3, 1e-6) + 1e-3

    def tone(self, second, third, drift=0.0):
        phase = 2 * math.pi * 1000 * self.time + 0.3
        return 0.9 + 0.5 * np.sin(phase) + 0.5 * second * np.sin(2 * phase + 1) + 0.5 * third * np.cos(3 * phase) \
            + drift * (self.time - self.time[0])

    def test_known_harmonics(self):
        value, frequency = thd.thd_pct(self.time, self.tone(0.01, 0.005))
        self.assertAlmostEqual(value, 100 * math.hypot(0.01, 0.005), delta=1e-4)
        self.assertAlmostEqual(frequency, 1000, delta=0.01)

    def test_second_harmonic_alone(self):
        value, _ = thd.thd_pct(self.time, self.tone(0.004, 0))
        self.assertAlmostEqual(value, 0.4, delta=1e-4)

    def test_pure_tone_with_drift(self):
        value, _ = thd.thd_pct(self.time, self.tone(0, 0, drift=5.0))
        self.assertLess(value, 1e-4)

    def test_tone_off_the_bin_grid(self):
        time = np.arange(0, 2.37e-3, 1e-6)
        phase = 2 * math.pi * 1130 * time
        value, frequency = thd.thd_pct(time, np.sin(phase) + 0.02 * np.sin(3 * phase))
        self.assertAlmostEqual(value, 2.0, delta=1e-3)
        self.assertAlmostEqual(frequency, 1130, delta=0.01)

    def test_command_prints_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "thd.csv"
            write(path, {"time": self.time, "out": self.tone(0.003, 0.004)})
            done = run("thd.py", path)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures(done.stdout)["thd_pct"][0], 0.5, delta=1e-4)

    def test_case_file(self):
        done = run("thd.py", CASES / "thd_two_percent.csv")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertAlmostEqual(figures(done.stdout)["thd_pct"][0], 2.0, delta=1e-3)

    def test_missing_file_fails(self):
        done = run("thd.py", CASES / "no_such_record.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("thd_pct", done.stdout)

    def test_garbled_file_fails(self):
        done = run("thd.py", CASES / "garbled_record.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("thd_pct", done.stdout)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "thd.csv"
            write(path, {"time": self.time, "other": self.tone(0, 0)})
            done = run("thd.py", path)
        self.assertNotEqual(done.returncode, 0)

    def test_flat_record_fails(self):
        with self.assertRaises(waves.RecordError):
            thd.thd_pct(self.time, np.full_like(self.time, 0.9))

    def test_uneven_grid_fails(self):
        time = np.sort(np.random.default_rng(7).uniform(0, 1e-3, 500))
        with self.assertRaises(waves.RecordError):
            thd.thd_pct(time, np.sin(2 * math.pi * 1000 * time))


# ---- tone error ----------------------------------------------------------------

class Tone(unittest.TestCase):
    period = 1 / 32000

    def record(self, gain_a=1.0, gain_b=1.0, code_a=4, code_b=4):
        time = np.arange(0, 10e-3, self.period) + 3e-6
        second = time >= 5e-3
        in_a = 0.9 + 1e-3 * np.sin(2 * math.pi * 1000 * time)
        in_b = 0.9 + 1e-3 * np.sin(2 * math.pi * 1250 * time + 1.1)
        code = np.where(second, code_b, code_a)
        gain = np.where(second, gain_b, gain_a) * 100 * code
        selected = np.where(second, in_b, in_a)
        out = 0.9 + gain * (selected - 0.9) * 1 + 0.01 * np.sin(2 * math.pi * 1000 * time + 0.2) * second
        bits = {f"g{bit}": 1.8 * ((code >> bit) & 1) for bit in range(4)}
        return {"time": time, "held": out, "src_a": in_a, "src_b": in_b, "sel": 1.8 * second, **bits,
                "vdd": np.full_like(time, 1.8)}

    def test_exact_gain_reads_zero(self):
        found = tone.tone_errors(self.record(), 32, 64)
        self.assertEqual([(channel, code) for channel, code, *_ in found], [("a", 4), ("b", 4)])
        for *_, error in found:
            self.assertAlmostEqual(error, 0.0, delta=0.02)

    def test_channel_errors_in_both_orders(self):
        first = tone.tone_errors(self.record(gain_a=1.1, gain_b=0.5), 32, 64)
        second = tone.tone_errors(self.record(gain_a=0.5, gain_b=1.1), 32, 64)
        self.assertAlmostEqual(first[0][3], 20 * math.log10(1.1), delta=0.02)
        self.assertAlmostEqual(first[1][3], 20 * math.log10(0.5), delta=0.02)
        self.assertAlmostEqual(second[0][3], 20 * math.log10(0.5), delta=0.02)
        self.assertAlmostEqual(second[1][3], 20 * math.log10(1.1), delta=0.02)

    def test_code_is_read_from_the_bits(self):
        found = tone.tone_errors(self.record(code_a=3, code_b=12), 32, 64)
        self.assertEqual([code for _, code, *_ in found], [3, 12])
        for *_, error in found:
            self.assertAlmostEqual(error, 0.0, delta=0.02)

    def test_selected_input_is_used(self):
        found = tone.tone_errors(self.record(), 32, 64)
        self.assertAlmostEqual(found[0][2], 1000, delta=1)
        self.assertAlmostEqual(found[1][2], 1250, delta=1)

    def test_command_prints_each_channel(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tone.csv"
            write(path, self.record(gain_a=2.0))
            done = run("tone.py", path)
        self.assertEqual(done.returncode, 0, done.stderr)
        errors = figures(done.stdout)["tone_err_db"]
        self.assertEqual(len(errors), 2)
        self.assertAlmostEqual(errors[0], 20 * math.log10(2.0), delta=0.02)
        self.assertAlmostEqual(errors[1], 0.0, delta=0.02)

    def test_code_zero_fails(self):
        with self.assertRaises(waves.RecordError):
            tone.tone_errors(self.record(code_b=0), 32, 64)

    def test_short_record_fails(self):
        with self.assertRaises(waves.RecordError):
            tone.tone_errors(self.record(), 32, 1000)

    def test_missing_file_fails(self):
        done = run("tone.py", CASES / "no_such_record.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("tone_err_db", done.stdout)

    def test_garbled_file_fails(self):
        done = run("tone.py", CASES / "garbled_record.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("tone_err_db", done.stdout)



# ---- gain and THD over a window ------------------------------------------------

class ToneWindow(unittest.TestCase):
    release = 1.0615e-3
    start, stop = 151.0615e-3, 153.0615e-3

    def record(self, gain=1.0, code=15, third=0.0, amplitude=0.3e-3, falls=1.0615e-3):
        # The release on a 1 us grid, then ngspice's own uneven time points up to the tone
        steps = np.random.default_rng(3).uniform(2e-6, 9e-6, 2000)
        time = np.concatenate([np.arange(0, 2e-3, 1e-6), 148e-3 + np.concatenate([[0.0], np.cumsum(steps)])])
        time = time[time < 153.5e-3]
        phase = 2 * math.pi * 1000 * (time - self.start)
        source = np.where(time >= self.start, amplitude * np.sin(phase), 0.0)
        swing = gain * 100 * code * source
        out = 0.9 + swing + third * (np.abs(swing).max() or 1) * np.sin(3 * phase) * (time >= self.start)
        settle = np.interp(time, [0, falls, falls + 10e-9, 1], [1.8, 1.8, 0.0, 0.0])
        return {"time": time, "out": out, "src_a": source, "settle": settle}

    def measure(self, table, code=15, start=None, stop=None):
        time, columns = tone_window.resample(table, start or self.start, stop or self.stop, ("out", "src_a"))
        error, frequency = tone_window.gain_error_db(time, columns["out"], columns["src_a"], code)
        return error, frequency, thd.thd_pct(time, columns["out"])[0]

    def command(self, table, *options):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tone.csv"
            write(path, table)
            return run("tone_window.py", path, *options)

    def test_exact_gain_reads_zero(self):
        error, frequency, distortion = self.measure(self.record())
        self.assertAlmostEqual(error, 0.0, delta=0.005)
        self.assertAlmostEqual(frequency, 1000, delta=0.5)
        self.assertLess(distortion, 0.01)

    def test_gain_errors_in_both_directions(self):
        self.assertAlmostEqual(self.measure(self.record(gain=2.0))[0], 6.0206, delta=0.01)
        self.assertAlmostEqual(self.measure(self.record(gain=0.5))[0], -6.0206, delta=0.01)

    def test_code_sets_the_expected_gain(self):
        self.assertAlmostEqual(self.measure(self.record(code=1), code=1)[0], 0.0, delta=0.005)
        self.assertAlmostEqual(self.measure(self.record(code=1), code=15)[0], -20 * math.log10(15), delta=0.01)

    def test_known_third_harmonic(self):
        self.assertAlmostEqual(self.measure(self.record(third=0.02))[2], 2.0, delta=0.05)

    def test_window_outside_the_record_fails(self):
        with self.assertRaises(waves.RecordError):
            self.measure(self.record(), start=152e-3, stop=154e-3)

    def test_swapped_window_fails(self):
        with self.assertRaises(waves.RecordError):
            self.measure(self.record(), start=self.stop, stop=self.start)

    def test_window_before_the_tone_fails(self):
        with self.assertRaises(waves.RecordError):
            self.measure(self.record(), start=148.5e-3, stop=150.5e-3)

    def test_code_zero_fails(self):
        with self.assertRaises(waves.RecordError):
            self.measure(self.record(), code=0)

    def test_release_found_on_the_falling_edge(self):
        found = tone_window.release_time(self.record(), self.release)
        self.assertAlmostEqual(found, self.release + 5e-9, delta=1e-8)

    def test_late_or_early_release_fails(self):
        for falls in (self.release + 3e-6, self.release - 3e-6):
            with self.assertRaises(waves.RecordError):
                tone_window.release_time(self.record(falls=falls), self.release)

    def test_rising_settle_is_no_release(self):
        table = self.record()
        table["settle"] = 1.8 - table["settle"]
        with self.assertRaises(waves.RecordError):
            tone_window.release_time(table, self.release)

    def test_command_prints_figures(self):
        done = self.command(self.record(gain=0.5, code=1, third=0.01),
                            "--code", 1, "--release", self.release, "--after", 150e-3)
        self.assertEqual(done.returncode, 0, done.stderr)
        found = figures(done.stdout)
        self.assertAlmostEqual(found["gain_err_db"][0], -6.0206, delta=0.01)
        self.assertAlmostEqual(found["thd_pct"][0], 1.0, delta=0.05)

    def test_command_with_a_late_release_fails(self):
        done = self.command(self.record(falls=1.2e-3), "--code", 15, "--release", self.release, "--after", 150e-3)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain_err_db", done.stdout)

    def test_missing_file_fails(self):
        done = run("tone_window.py", CASES / "no_such_record.csv", "--code", 1, "--release", 1e-3, "--after", 1e-3)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain_err_db", done.stdout)

    def test_garbled_file_fails(self):
        done = run("tone_window.py", CASES / "garbled_record.csv", "--code", 1, "--release", 1e-3, "--after", 1e-3)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain_err_db", done.stdout)

    def test_missing_settle_column_fails(self):
        table = self.record()
        del table["settle"]
        done = self.command(table, "--code", 15, "--release", self.release, "--after", 150e-3)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("gain_err_db", done.stdout)


# ---- loop gain and phase margin ----------------------------------------------

def two_pole(frequency, gain, first, second):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def tian_record(frequency, forward, output_ohm, load_farad):
    """The two injections of a loop whose amplifier has an output resistance and drives a capacitive network."""
    ratio = 2j * math.pi * frequency * load_farad * output_ohm
    feedback = 1 / (1 + forward + ratio)
    current = -(output_ohm / (1 + forward + ratio)) * 2j * math.pi * frequency * load_farad
    return {"frequency": frequency, "fb_re": feedback.real, "fb_im": feedback.imag,
            "amp_re": (feedback - 1).real, "amp_im": (feedback - 1).imag,
            "inj_re": current.real, "inj_im": current.imag}


def exact_margin(frequency_of, low=1.0, high=1e9):
    """Bisection on |T| = 1, apart from the code under test."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(frequency_of(middle)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    return 180 + math.degrees(np.angle(frequency_of(crossing))), crossing


class Loop(unittest.TestCase):
    frequency = np.logspace(0, 9, 1801)

    def check(self, gain, first, second, output_ohm, load_farad):
        forward = two_pole(self.frequency, gain, first, second)
        table = tian_record(self.frequency, forward, output_ohm, load_farad)
        found, crossing, low = loop.margin(self.frequency, loop.return_ratio(table))

        def true_loop(value):
            return two_pole(value, gain, first, second) / (1 + 2j * math.pi * value * load_farad * output_ohm)

        expected, expected_crossing = exact_margin(true_loop)
        self.assertAlmostEqual(found, expected, delta=0.2)
        self.assertAlmostEqual(crossing / expected_crossing, 1, delta=0.005)
        self.assertAlmostEqual(low, 20 * math.log10(abs(true_loop(1.0))), delta=0.01)
        return found, table

    def test_one_dominant_pole(self):
        found, _ = self.check(1e4, 100, 1e8, 1e3, 1e-12)
        self.assertGreater(found, 80)

    def test_two_poles_near_crossing(self):
        found, _ = self.check(1e3, 1e3, 5e5, 1e3, 1e-12)
        self.assertLess(found, 60)

    def test_output_resistance_counts(self):
        # A heavy output pole: the voltage ratio alone would read the margin wrong.
        found, table = self.check(1e3, 1e3, 1e9, 2e5, 5e-12)
        alone = -(table["amp_re"] + 1j * table["amp_im"]) / (table["fb_re"] + 1j * table["fb_im"])
        wrong, _, _ = loop.margin(self.frequency, alone)
        self.assertGreater(abs(found - wrong), 5)

    def test_gain_at_chosen_frequency(self):
        forward = two_pole(self.frequency, 3162.3, 10, 1e9)
        table = tian_record(self.frequency, forward, 1e3, 1e-12)
        _, _, low = loop.margin(self.frequency, loop.return_ratio(table), at=1000)
        self.assertAlmostEqual(low, 20 * math.log10(abs(two_pole(1000, 3162.3, 10, 1e9))), delta=0.02)

    def test_records_print_in_order(self):
        first = tian_record(self.frequency, two_pole(self.frequency, 1e4, 100, 1e8), 1e3, 1e-12)
        second = tian_record(self.frequency, two_pole(self.frequency, 1e3, 1e3, 2e6), 1e3, 1e-12)
        with tempfile.TemporaryDirectory() as folder:
            for order in ((first, second), (second, first)):
                paths = []
                for index, table in enumerate(order):
                    paths.append(Path(folder) / f"loop{index}.csv")
                    write(paths[-1], table)
                done = run("loop.py", *paths)
                self.assertEqual(done.returncode, 0, done.stderr)
                margins = figures(done.stdout)["pm_deg"]
                self.assertEqual(len(margins), 2)
                self.assertEqual(margins[0] > margins[1], order[0] is first)

    def test_no_crossing_fails(self):
        table = tian_record(self.frequency, two_pole(self.frequency, 0.5, 100, 1e8), 1e3, 1e-12)
        with self.assertRaises(waves.RecordError):
            loop.margin(self.frequency, loop.return_ratio(table))

    def test_missing_file_fails(self):
        done = run("loop.py", CASES / "no_such_record.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("pm_deg", done.stdout)

    def test_garbled_file_fails(self):
        done = run("loop.py", CASES / "garbled_record.csv")
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("pm_deg", done.stdout)


if __name__ == "__main__":
    unittest.main()
