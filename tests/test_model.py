# ------------------------------------------------------------------------------
# test_model.py    tests of the model fit and the model itself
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
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import fit  # noqa: E402
import sweeps  # noqa: E402
from fit import RecordError  # noqa: E402


def band_pass(frequency, gain, low, high):
    return gain * np.abs((1j * frequency / low) / (1 + 1j * frequency / low) / (1 + 1j * frequency / high))


# ---- band edges ------------------------------------------------------------------

class Band(unittest.TestCase):
    frequency = np.logspace(-4, 7, 441)

    def test_known_edges(self):
        middle, low, high = fit.band_edges(self.frequency, band_pass(self.frequency, 100, 0.5, 40e3))
        self.assertAlmostEqual(middle / 100, 1.0, delta=1e-3)
        self.assertAlmostEqual(low / 0.5, 1.0, delta=0.01)
        self.assertAlmostEqual(high / 40e3, 1.0, delta=0.01)

    def test_edges_in_both_orders_of_width(self):
        narrow = fit.band_edges(self.frequency, band_pass(self.frequency, 100, 20, 25e3))
        wide = fit.band_edges(self.frequency, band_pass(self.frequency, 100, 0.01, 80e3))
        self.assertAlmostEqual(narrow[1] / 20, 1.0, delta=0.01)
        self.assertAlmostEqual(narrow[2] / 25e3, 1.0, delta=0.01)
        self.assertAlmostEqual(wide[1] / 0.01, 1.0, delta=0.01)
        self.assertAlmostEqual(wide[2] / 80e3, 1.0, delta=0.01)

    def test_upper_edge(self):
        gain = 7 / np.sqrt(1 + (self.frequency / 82e3) ** 2)
        middle, corner = fit.upper_edge(self.frequency, gain)
        self.assertAlmostEqual(middle, 7, delta=1e-3)
        self.assertAlmostEqual(corner / 82e3, 1.0, delta=0.01)

    def test_no_low_edge_fails(self):
        frequency = np.logspace(1, 7, 241)
        with self.assertRaises(RecordError):
            fit.band_edges(frequency, band_pass(frequency, 100, 0.5, 40e3))

    def test_sweep_short_of_1k_fails(self):
        frequency = np.logspace(-4, 2, 241)
        with self.assertRaises(RecordError):
            fit.band_edges(frequency, band_pass(frequency, 100, 0.5, 40e3))


# ---- preamplifier loop error --------------------------------------------------------

class Preamplifier(unittest.TestCase):
    ideal = 100e-12 * 24.8e-12 / (124.8e-12) / 0.2e-12

    def gain(self, error, low, high):
        return self.ideal * (1 - error) * fit.high_pass(1e3, low) * fit.single_pole(1e3, high)

    def test_loss_and_gain_in_both_signs(self):
        self.assertAlmostEqual(fit.pre_loop_error(self.gain(0.01, 0.01, 40e3), 0.01, 40e3), 0.01, delta=1e-9)
        self.assertAlmostEqual(fit.pre_loop_error(self.gain(-0.015, 5, 30e3), 5, 30e3), -0.015, delta=1e-9)

    def test_exact_ratio_reads_zero(self):
        self.assertAlmostEqual(fit.pre_loop_error(self.ideal, 1e-9, 1e12), 0.0, delta=1e-9)


# ---- noise ---------------------------------------------------------------------------

class Noise(unittest.TestCase):
    frequency = np.logspace(0, 5, 101)

    def density(self, white, corner):
        return white * np.sqrt(1 + corner / self.frequency)

    def test_known_floor_and_corner(self):
        white, corner = fit.noise_fit(self.frequency, self.density(27e-9, 2700))
        self.assertAlmostEqual(white / 27e-9, 1.0, delta=1e-6)
        self.assertAlmostEqual(corner / 2700, 1.0, delta=1e-6)

    def test_corner_low_and_high(self):
        low = fit.noise_fit(self.frequency, self.density(40e-9, 50))
        high = fit.noise_fit(self.frequency, self.density(10e-9, 15e3))
        self.assertAlmostEqual(low[1] / 50, 1.0, delta=1e-6)
        self.assertAlmostEqual(high[1] / 15e3, 1.0, delta=1e-6)
        self.assertAlmostEqual(high[0] / 10e-9, 1.0, delta=1e-6)

    def test_band_noise(self):
        white, corner = 27e-9, 2700
        expected = white * math.sqrt(19980 + 2700 * math.log(1000))
        self.assertAlmostEqual(fit.band_noise(white, corner) / expected, 1.0, delta=1e-12)
        self.assertAlmostEqual(fit.band_noise(30e-9, 0), 30e-9 * math.sqrt(19980), delta=1e-15)

    def test_negative_density_fails(self):
        density = self.density(27e-9, 2700)
        density[40] = -density[40]
        with self.assertRaises(RecordError):
            fit.noise_fit(self.frequency, density)

    def test_record_outside_the_band_fails(self):
        frequency = np.logspace(5, 6, 11)
        with self.assertRaises(RecordError):
            fit.noise_fit(frequency, 1e-8 * np.ones_like(frequency))


# ---- ladder and VGA -------------------------------------------------------------------------

class Vga(unittest.TestCase):
    codes = list(range(1, 8))

    def gains(self, scale, gate, loop):
        return [fit.vga_gain(code, scale, gate, loop) for code in self.codes]

    def test_known_answer_predicts_code_8(self):
        scale, gate, loop = fit.vga_fit(self.codes, self.gains(1.001, 5e-4, 3e-4))
        self.assertAlmostEqual(scale, 1.001, delta=1e-6)
        self.assertAlmostEqual(gate, 5e-4, delta=1e-6)
        self.assertAlmostEqual(loop, 3e-4, delta=1e-6)
        self.assertAlmostEqual(fit.vga_gain(8, scale, gate, loop) / fit.vga_gain(8, 1.001, 5e-4, 3e-4), 1.0,
                               delta=1e-6)

    def test_gate_and_loop_terms_kept_apart(self):
        gate_only = fit.vga_fit(self.codes, self.gains(1.0, 2e-3, 0.0))
        loop_only = fit.vga_fit(self.codes, self.gains(1.0, 0.0, 2e-3))
        self.assertAlmostEqual(gate_only[1], 2e-3, delta=1e-6)
        self.assertAlmostEqual(gate_only[2], 0.0, delta=1e-6)
        self.assertAlmostEqual(loop_only[1], 0.0, delta=1e-6)
        self.assertAlmostEqual(loop_only[2], 2e-3, delta=1e-6)

    def test_leg_weights(self):
        self.assertEqual([fit.vga_gain(code, 1, 0, 0) for code in (1, 2, 4, 8, 15)], [1, 2, 4, 8, 15])
        self.assertLess(fit.vga_gain(8, 1, 1e-3, 0), 8 / (1 + 8e-3) + 1e-12)

    def test_msb_code_refused(self):
        with self.assertRaises(RecordError):
            fit.vga_fit([1, 2, 3, 8], [1, 2, 3, 8])

    def test_too_few_codes_fail(self):
        with self.assertRaises(RecordError):
            fit.vga_fit([1, 2, 3], [1, 2, 3])

    def test_bad_gain_fails(self):
        gains = self.gains(1, 0, 0)
        gains[3] = float("nan")
        with self.assertRaises(RecordError):
            fit.vga_fit(self.codes, gains)

    def test_gains_the_form_cannot_follow_fail(self):
        gains = self.gains(1, 0, 0)
        gains[2] *= 1.05
        with self.assertRaises(RecordError):
            fit.vga_fit(self.codes, gains)


# ---- model record ---------------------------------------------------------------------------

class Record(unittest.TestCase):

    def table(self, gain_a, gain_b):
        time = np.arange(0, 40e-3, 5e-6)
        second = time >= 20e-3
        source = 0.5e-3 * np.sin(2 * math.pi * 1e3 * time)
        gain = np.where(second, gain_b, gain_a)
        return {"time": time, "src_a": source, "src_b": source, "sel": second.astype(float),
                "code": np.full_like(time, 8), "out": 0.9 + gain * source}

    def test_gains_in_both_orders(self):
        table = self.table(800, 640)
        self.assertAlmostEqual(fit.record_gain(table, "a", 8, 1e3, 5e-3), 800, delta=1e-6)
        self.assertAlmostEqual(fit.record_gain(table, "b", 8, 1e3, 5e-3), 640, delta=1e-6)
        table = self.table(640, 800)
        self.assertAlmostEqual(fit.record_gain(table, "a", 8, 1e3, 5e-3), 640, delta=1e-6)
        self.assertAlmostEqual(fit.record_gain(table, "b", 8, 1e3, 5e-3), 800, delta=1e-6)

    def test_missing_code_fails(self):
        with self.assertRaises(RecordError):
            fit.record_gain(self.table(800, 800), "a", 9, 1e3, 5e-3)

    def test_short_stretch_fails(self):
        with self.assertRaises(RecordError):
            fit.record_gain(self.table(800, 800), "a", 8, 1e3, 18e-3)


# ---- bench log ----------------------------------------------------------------------------

class Log(unittest.TestCase):

    def test_tagged_lines(self):
        text = "noise\nvga_code_ppm 1 -659.9\nvga_code_ppm 2 -1089.8\n"
        self.assertEqual(bench.tagged(text, "vga_code_ppm", 2), [("1", -659.9), ("2", -1089.8)])

    def test_missing_line_fails(self):
        with self.assertRaises(RecordError):
            bench.tagged("vga_code_ppm 1 -659.9\n", "vga_code_ppm", 2)

    def test_garbled_number_fails(self):
        with self.assertRaises(RecordError):
            bench.tagged("chan8_gain a 80x.1\nchan8_gain b 803.7\n", "chan8_gain", 2)

    def test_operating_point(self):
        text = "op_dev_mv = 0.3\nop_dev_mv = -0.8\nop_dev_mv = 0.001\n"
        self.assertEqual(bench.op_check(text, "deck"), [0.3, -0.8, 0.001])
        with self.assertRaises(RecordError):
            bench.op_check(text.replace("-0.8", "-181"), "deck")
        with self.assertRaises(RecordError):
            bench.op_check("op_dev_mv = 0.3\n", "deck")
        with self.assertRaises(RecordError):
            bench.op_check(text.replace("0.001", "nan"), "deck")


# ---- the model in Icarus -----------------------------------------------------------------

class Model(unittest.TestCase):
    """A noiseless tone through the compiled model, against the model's own equations."""

    params = {"noise_white": 0.0, "pre_loop_error": 0.01, "vga_scale": 1.002, "gate_error": 1e-3,
              "vga_loop_error": 5e-4, "f_low": 0.01, "f_high": 40e3, "f_vga": 80e3}

    def run_model(self, folder, params_text, code=5, sel=0, tones="1000 0.2e-3\n", release=0.001, length=0.012):
        folder = Path(folder)
        (folder / "params.txt").write_text(params_text)
        (folder / "tones.txt").write_text(tones)
        (folder / "schedule.txt").write_text(f"0 {sel} {code} 1\n{release} {sel} {code} 0\n")
        build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "m.vvp"), str(ROOT / "model/himpreamp.sv"),
                                str(ROOT / "model/stimulus.sv")], capture_output=True, text=True)
        self.assertEqual(build.returncode, 0, build.stderr)
        return subprocess.run(["vvp", "-n", str(folder / "m.vvp"), "+model_params=params.txt", "+tones=tones.txt",
                               "+schedule=schedule.txt", "+record=model.csv", f"+length={length}", "+sample=5e-6"],
                              cwd=folder, capture_output=True, text=True)

    def expected(self, code):
        p = self.params
        pre = 100e-12 * 24.8e-12 / 124.8e-12 / 0.2e-12 * (1 - p["pre_loop_error"])
        pre *= fit.high_pass(1e3, p["f_low"]) * fit.single_pole(1e3, p["f_high"])
        return pre * fit.vga_gain(code, p["vga_scale"], p["gate_error"], p["vga_loop_error"]) \
            * fit.single_pole(1e3, p["f_vga"])

    def test_gain_follows_the_equations(self):
        text = "".join(f"{name} {value}\n" for name, value in self.params.items())
        for code, sel in ((5, 0), (8, 1)):
            with tempfile.TemporaryDirectory() as folder:
                done = self.run_model(folder, text, code, sel)
                self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
                self.assertNotIn("FATAL", done.stdout)
                table = fit.read_table(Path(folder) / "model.csv", needed=("out",))
            gain = fit.record_gain(table, "b" if sel else "a", code, 1e3, 2e-3)
            self.assertAlmostEqual(gain / self.expected(code), 1.0, delta=2e-4)

    def release_offset(self, release_k):
        # 2 mVpp at code 1, released at the tone's peak; the output's mean 50 ms later
        text = "".join(f"{name} {value}\n" for name, value in self.params.items()) + f"release_k {release_k}\n"
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_model(folder, text, code=1, tones="1000 1e-3\n", release=0.00125, length=0.052)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            table = fit.read_table(Path(folder) / "model.csv", needed=("out",))
        late = table["time"] >= 0.05
        return float(np.mean(table["out"][late])) - 0.9

    def test_release_follows_the_source_mean(self):
        self.assertLess(abs(self.release_offset(1.04)), 0.001)

    def test_slow_release_keeps_the_source_value(self):
        # A clamp ten thousand times too weak freezes C1 at the peak: Cser/C2 (1 - 0.01) times -1 mV.
        self.assertAlmostEqual(self.release_offset(1.04e4), -0.0984, delta=0.002)

    def test_unknown_parameter_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_model(folder, (CASES / "model_params_garbled.txt").read_text())
        self.assertIn("FATAL", done.stdout + done.stderr)


# ---- multi-tone records ------------------------------------------------------------------------

class MultiTone(unittest.TestCase):
    rate = 32000.0
    time = np.arange(32000) / 32000.0
    tones = [125.0, 1000.0, 8000.0]

    def record(self, gains):
        source = sum(50e-6 * np.sin(2 * math.pi * f * self.time) for f in self.tones)
        output = 0.9 + sum(g * 50e-6 * np.sin(2 * math.pi * f * self.time + 0.4) for g, f in zip(gains, self.tones))
        return source, output

    def test_gains_of_unequal_tones_in_both_orders(self):
        for gains in ((800, 790, 400), (400, 790, 800)):
            source, output = self.record(gains)
            np.testing.assert_allclose(fit.tone_gains(self.time, source, output, self.tones), gains, rtol=1e-9)

    def test_missing_source_tone_fails(self):
        source = 50e-6 * np.sin(2 * math.pi * 1000 * self.time)
        with self.assertRaises(RecordError):
            fit.tone_gains(self.time, source, source, [1000.0, 2000.0])

    def test_band_rms_of_white_noise(self):
        noise = np.random.default_rng(3).normal(0, 1e-3, len(self.time))
        tones = sum(0.1 * np.sin(2 * math.pi * f * self.time) for f in self.tones)
        value = fit.band_rms(noise + tones, self.rate, self.tones, (20, 16000))
        self.assertAlmostEqual(value / (1e-3 * math.sqrt((16000 - 20) / 16000)), 1.0, delta=0.02)
        doubled = fit.band_rms(2 * noise + tones, self.rate, self.tones, (20, 16000))
        self.assertAlmostEqual(doubled / value, 2.0, delta=1e-5)
        half_band = fit.band_rms(noise + tones, self.rate, self.tones, (20, 8000))
        self.assertAlmostEqual(half_band / value, math.sqrt(0.5), delta=0.02)

    def test_slow_wander_stays_out_of_the_band(self):
        noise = np.random.default_rng(5).normal(0, 1e-3, len(self.time))
        wander = 0.05 * self.time + 0.02 * np.sin(2 * math.pi * 0.3 * self.time)
        value = fit.band_rms(noise + wander, self.rate, self.tones, (20, 16000))
        self.assertAlmostEqual(value / (1e-3 * math.sqrt((16000 - 20) / 16000)), 1.0, delta=0.03)

    def test_tone_off_the_bins_fails(self):
        with self.assertRaises(RecordError):
            fit.band_rms(np.sin(2 * math.pi * 1000.5 * self.time), self.rate, [1000.5], (20, 16000))

    def test_band_above_nyquist_fails(self):
        with self.assertRaises(RecordError):
            fit.band_rms(np.sin(2 * math.pi * 1000 * self.time), self.rate, [1000.0], (20, 20000))


# ---- sweep inputs and the folded noise ----------------------------------------------------

class Sweeps(unittest.TestCase):
    log = "pre_gain_db = 40.07\nchan8_db = 58.1019\nmodel8_db = 58.1054\ngain8_err_db = 0.0035\n" \
          "chan8_db = 58.2\nmodel8_db = 58.1\ngain8_err_db = -0.1\n"

    def test_bench_figures_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "command.log"
            path.write_text(self.log)
            found = sweeps.read_bench(path)
        self.assertEqual(found["gain8_err_db"], [0.0035, -0.1])
        self.assertEqual(found["chan8_db"], [58.1019, 58.2])

    def test_bench_log_short_of_a_channel_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "command.log"
            path.write_text(self.log.split("chan8_db = 58.2")[0])
            with self.assertRaises(RecordError):
                sweeps.read_bench(path)

    def test_garbled_params_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            path.write_text("f_low 0.01\nf_high forty\n")
            with self.assertRaises(RecordError):
                sweeps.read_params(path)

    def test_folded_white_noise(self):
        params = {"noise_white": 30e-9, "noise_corner": 0.0, "f_high": 1e15, "f_vga": 1e15}
        width = 16000 - 20
        alone = sweeps.expected_noise(params, (20, 16000), 32000, 1 / 32000)
        folded = sweeps.expected_noise(params, (20, 16000), 32000, 1 / 256000)
        self.assertAlmostEqual(alone / (30e-9 * math.sqrt(width)), 1.0, delta=1e-3)
        self.assertAlmostEqual(folded / (30e-9 * math.sqrt(8 * width)), 1.0, delta=1e-3)


if __name__ == "__main__":
    unittest.main()
