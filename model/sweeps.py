#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweeps.py    full-band sweeps and long records of the channel model
# ------------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import textwrap
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import fit  # noqa: E402
import thd  # noqa: E402
from fit import RecordError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ---- full-band sweep ----------------------------------------------------------------
SWEEP_TONES = (10, 20, 50, 100, 200, 500, 1000, 2000, 5000, 10000, 20000, 30000, 40000)
SWEEP_AMPLITUDE = 20e-6
SWEEP_STEP = 2e-6
SWEEP_SAMPLE = 10e-6
SWEEP_HOLD = 0.4
SWEEP_SKIP = 0.02
SWEEP_SHOWN = (10, 20, 100, 10000, 20000, 40000)

# ---- long records, sampled as the ADC samples -------------------------------------------
RATE = 32000.0
RECORD_STEP = 1.0 / (8 * RATE)
RECORD_LENGTH = 10.0
RECORD_START = 0.05
RECORD_TONES = (125, 250, 500, 1000, 2000, 4000, 8000, 12000)
RECORD_AMPLITUDE = 50e-6
RECORD_CODE = 8
NOISE_BAND = (20.0, 16000.0)
CLIP_CODE = 15
CLIP_AMPLITUDE = 1e-3
CLIP_LENGTH = 1.0


# ---- model runs -------------------------------------------------------------------------

def build(folder):
    binary = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/himpreamp.sv"),
                           str(ROOT / "model/stimulus.sv")], capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"iverilog failed: {done.stderr.strip()}")
    return binary


def run(folder, binary, name, params, tones, schedule, length, sample, seed=1):
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / "params.txt").write_text("".join(f"{key} {value:.9g}\n" for key, value in params.items()))
    (work / "tones.txt").write_text("".join(f"{frequency:g} {amplitude:g}\n" for frequency, amplitude in tones))
    (work / "schedule.txt").write_text("".join(f"{start:.9g} {sel} {code} {hold}\n" for start, sel, code, hold in schedule))
    done = subprocess.run(["vvp", "-n", str(binary), "+model_params=params.txt", "+tones=tones.txt",
                           "+schedule=schedule.txt", "+record=record.csv", f"+length={length:.9g}",
                           f"+sample={sample:.9g}", f"+seed={seed}"], cwd=work, capture_output=True, text=True)
    (work / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RecordError(f"the model run {name} failed ({work / 'model.log'})")
    return read_table(work / "record.csv", needed=("src_a", "src_b", "sel", "code", "out"))


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise RecordError(f"{path} line {number} is not 'name value'")
        try:
            params[words[0]] = float(words[1])
        except ValueError:
            raise RecordError(f"{path} line {number} holds no number") from None
    return params


def read_bench(path):
    """The code-8 figures that the model bench printed, channel A then B."""
    text = Path(path).read_text()
    found = {name: [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)]
             for name in ("chan8_db", "model8_db", "gain8_err_db")}
    if any(len(values) != 2 for values in found.values()):
        raise RecordError(f"{path} does not hold the code-8 figures of both channels")
    return found


# ---- measurements ----------------------------------------------------------------------------

def full_band(folder, binary, params):
    quiet = dict(params, noise_white=0.0, time_step=SWEEP_STEP)
    schedule = [(0.0, 0, 0, 1)]
    for code in range(16):
        schedule.append((1e-3 + code * SWEEP_HOLD, 0, code, 0))
    length = 1e-3 + 16 * SWEEP_HOLD
    table = run(folder, binary, "sweep", quiet, [(f, SWEEP_AMPLITUDE) for f in SWEEP_TONES], schedule, length,
                SWEEP_SAMPLE)
    rows = []
    for code in range(16):
        start = 1e-3 + code * SWEEP_HOLD + SWEEP_SKIP
        keep = (table["time"] >= start) & (table["time"] < 1e-3 + (code + 1) * SWEEP_HOLD)
        if keep.sum() < 1000 or np.any(table["code"][keep] != code):
            raise RecordError(f"the sweep record holds no clean stretch at code {code}")
        time, source, output = table["time"][keep], table["src_a"][keep], table["out"][keep]
        if code == 0:
            rows.append((0, float(np.max(np.abs(output - params["vmid"])))))
            continue
        gains = fit.tone_gains(time, source, output, SWEEP_TONES)
        rows.append((code, dict(zip(SWEEP_TONES, 20 * np.log10(gains)))))
    return rows


def expected_noise(params, band, rate, step):
    """Input-referred rms that the fitted density gives in band once the record folds at rate/2.

    The model's own noise is white up to half its step rate, and its output is
    sampled at rate, so every image below that limit lands in the band.
    """
    frequency = np.linspace(band[0], band[1], 4000)
    middle = 1.0 / math.sqrt((1 + (1e3 / params["f_high"]) ** 2) * (1 + (1e3 / params["f_vga"]) ** 2))
    total = np.zeros_like(frequency)
    limit = 0.5 / step
    for image in range(0, int(limit / rate) + 2):
        for sign in (1, -1) if image else (1,):
            f = image * rate + sign * frequency
            inside = (f > 0) & (f < limit)
            shape = 1.0 / ((1 + (f / params["f_high"]) ** 2) * (1 + (f / params["f_vga"]) ** 2))
            density = params["noise_white"] ** 2 * (1 + params["noise_corner"] / np.maximum(f, 1e-3))
            total += np.where(inside, shape * density, 0.0)
    area = float(np.sum(0.5 * (total[1:] + total[:-1]) * np.diff(frequency)))
    return math.sqrt(area) / middle


def long_record(folder, binary, params):
    recorded = dict(params, time_step=RECORD_STEP)
    schedule = [(0.0, 0, RECORD_CODE, 1), (1e-3, 0, RECORD_CODE, 0)]
    table = run(folder, binary, "tones", recorded, [(f, RECORD_AMPLITUDE) for f in RECORD_TONES], schedule,
                RECORD_START + RECORD_LENGTH, 1.0 / RATE)
    count = int(round(RECORD_LENGTH * RATE))
    time, source, output = (table[name][-count:] for name in ("time", "src_a", "out"))
    if len(time) != count or abs(fit.uniform_step(time) * RATE - 1) > 1e-6:
        raise RecordError("the long record is not 10 s at 32 kS/s")
    gains = fit.tone_gains(time, source, output, RECORD_TONES)
    middle = gains[RECORD_TONES.index(1000)]
    noise = fit.band_rms(output, RATE, RECORD_TONES, NOISE_BAND) / middle
    return {"gains": dict(zip(RECORD_TONES, 20 * np.log10(gains))), "noise": noise,
            "expected": expected_noise(params, NOISE_BAND, RATE, RECORD_STEP),
            "unfolded": fit.band_noise(params["noise_white"], params["noise_corner"], NOISE_BAND)}


def clipping(folder, binary, params):
    recorded = dict(params, time_step=RECORD_STEP)
    schedule = [(0.0, 0, CLIP_CODE, 1), (1e-3, 0, CLIP_CODE, 0)]
    table = run(folder, binary, "clip", recorded, [(1000, CLIP_AMPLITUDE)], schedule, CLIP_LENGTH, 1.0 / RATE)
    keep = table["time"] >= 0.1
    time, output = table["time"][keep], table["out"][keep]
    distortion, _ = thd.thd_pct(time, output)
    return {"low": float(output.min()), "high": float(output.max()), "thd": distortion}


# ---- document ---------------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()  # noqa: E731
    return "\n".join([rule, line(header), rule, *[line(row) for row in rows], rule])


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=80)


def document(corner, commit, params, bench, sweep, record, clip):
    nominal = {code: 40 + 20 * math.log10(code) for code in range(1, 16)}
    sweep_rows, misses = [], []
    for code, result in sweep:
        if code == 0:
            mute = "exactly zero" if result == 0 else f"{result:.3g} V peak"
            continue
        middle = result[1000]
        error = middle - nominal[code]
        edges = [result[f] - middle for f in SWEEP_SHOWN]
        flat = result[20] - middle > -3 and result[20000] - middle > -3
        verdict = "met" if abs(error) <= 0.7 and flat else "missed"
        if verdict == "missed":
            misses.append(code)
        sweep_rows.append([code, f"{middle:.3f}", f"{error:+.3f}", *[f"{edge:+.3f}" for edge in edges], verdict])

    tone_rows = [[f"{frequency:g}", f"{gain:.3f}", f"{gain - record['gains'][1000]:+.3f}"]
                 for frequency, gain in record["gains"].items()]
    param_rows = [[name, f"{value:.6g}"] for name, value in params.items()]
    bench_rows = [[channel, f"{bench['chan8_db'][index]:.3f}", f"{bench['model8_db'][index]:.3f}",
                   f"{bench['gain8_err_db'][index]:+.4f}"] for index, channel in enumerate("AB")]
    failures = ("Every code met both checks." if not misses else
                "Codes " + ", ".join(str(code) for code in misses) + " missed a check and are kept in the table.")

    intro = paragraph(f"""The real-number model of the channel (model/himpreamp.sv) is run here over
        the full band at every gain code and on long records sampled as the ADC samples. Every
        figure below is from the model, with its parameters fitted by one run of the model bench at
        corner {corner} on commit {commit}. The sweeps are not part of CI and are rerun with
        ``make model-sweeps CORNER={corner}``.""")
    fitted = paragraph(f"""The model bench fitted these parameters from its own block runs at
        {corner} (extracted preamplifier core, the other blocks as schematics).""")
    agreement = paragraph("""In the same run the model bench compared the model with the
        transistors at code 8 and 1 kHz (gains from the source, in dB).""")
    swept = paragraph(f"""Thirteen tones of {SWEEP_AMPLITUDE * 1e6:g} uV each, from {SWEEP_TONES[0]} Hz
        to {SWEEP_TONES[-1] // 1000} kHz, were applied to channel A together, with the model's noise
        turned off and a time step of {SWEEP_STEP * 1e6:g} us. Each code was held for
        {SWEEP_HOLD:g} s and measured after {SWEEP_SKIP * 1e3:g} ms. A code is met when its 1 kHz
        gain is within 0.7 dB of 40 dB plus 20log10(code) and its response at 20 Hz and 20 kHz is
        within 3 dB of its 1 kHz gain. {failures} At code 0 the output deviation from vmid was
        {mute}.""")
    swept_table = paragraph("""The table gives the gain at 1 kHz, its error, and the response at
        the other tones relative to 1 kHz (all in dB).""")
    recorded = paragraph(f"""Eight tones of {RECORD_AMPLITUDE * 1e6:g} uV each were applied to
        channel A at code {RECORD_CODE}, with the model's noise on (seed 1) and a time step of
        {RECORD_STEP * 1e6:.4g} us. The output was sampled at {RATE / 1e3:g} kS/s for
        {RECORD_LENGTH:g} s, so every tone falls on a bin. The table gives each tone's gain and its
        departure from the 1 kHz tone.""")
    noise = paragraph(f"""The noise between the tones, from {NOISE_BAND[0]:g} Hz to
        {NOISE_BAND[1] / 1e3:g} kHz and referred to the source by the 1 kHz gain, was
        {record['noise'] * 1e6:.3f} uVrms (Hann window, each tone's bin and its neighbours left
        out). The fitted density gives {record['unfolded'] * 1e6:.3f} uVrms over the same band, and
        {record['expected'] * 1e6:.3f} uVrms once the noise above {RATE / 2e3:g} kHz is folded into
        the band by the sampling. The channel has no filter below its 40 kHz corner, so the ADC
        folds that noise too.""")
    clipped = paragraph(f"""A {CLIP_AMPLITUDE * 1e3:g} mV tone at 1 kHz at code {CLIP_CODE} drives
        the output into both clipping levels. Over {CLIP_LENGTH:g} s sampled at {RATE / 1e3:g} kS/s
        the output spanned {clip['low']:.4f} V to {clip['high']:.4f} V against the fitted levels of
        {params['out_low']:.4f} V and {params['out_high']:.4f} V, with a THD of
        {clip['thd']:.1f} %.""")

    return f"""..
   Generated by model/sweeps.py (make model-sweeps). Edit the generator, not this file.

===============================
himpreamp channel model, sweeps
===============================

{intro}

1. Fitted parameters
====================

{fitted}

{table(["Parameter", "Value"], param_rows)}

{agreement}

{table(["Channel", "Transistors", "Model", "Model less transistors"], bench_rows)}

2. Gain over the full band
==========================

{swept}

{swept_table}

{table(["Code", "1 kHz", "Error", *[f"{f:g} Hz" for f in SWEEP_SHOWN], "Status"], sweep_rows)}

3. Long multi-tone record
=========================

{recorded}

{table(["Tone (Hz)", "Gain (dB)", "Against 1 kHz"], tone_rows)}

{noise}

4. Output clipping
==================

{clipped}
"""


def main():
    parser = argparse.ArgumentParser(description="full-band sweeps and long records of the channel model")
    parser.add_argument("params", help="parameter file written by the model bench")
    parser.add_argument("bench_log", help="the model bench's own output, for its code-8 figures")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--work", default="build/model-sweeps")
    parser.add_argument("--doc", default="doc/model_sweeps.rst")
    args = parser.parse_args()
    try:
        params = read_params(args.params)
        bench = read_bench(args.bench_log)
        folder = Path(args.work).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        binary = build(folder)
        with ThreadPoolExecutor(max_workers=2) as pool:
            sweep = pool.submit(full_band, folder, binary, params)
            record = pool.submit(long_record, folder, binary, params)
            sweep, record = sweep.result(), record.result()
        clip = clipping(folder, binary, params)
    except (RecordError, OSError) as error:
        print(f"sweeps.py: error: {error}", file=sys.stderr)
        return 1
    Path(args.doc).write_text(document(args.corner, args.commit, params, bench, sweep, record, clip))
    print(f"sweeps.py: wrote {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
