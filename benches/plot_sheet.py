#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_sheet.py    datasheet figures from the plot benches
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RecordError, read_table, spectrum, uniform_step  # noqa: E402

OPERATING_LIMIT_MV = 20.0
CODES = (1, 2, 4, 8, 15)
BAND = (20.0, 20e3)
CORNER = "tt"


# ---- records -------------------------------------------------------------------
def read_record(path, scale, needed):
    """A plot bench's record, refused if its operating point left mid-rail."""
    table = read_table(path, scale=scale, needed=(*needed, "op_dev_mv"))
    deviation = table["op_dev_mv"]
    if not np.all(deviation == deviation[0]):
        raise RecordError(f"{path}: op_dev_mv is not constant")
    if abs(deviation[0]) > OPERATING_LIMIT_MV:
        raise RecordError(f"{path}: the operating point is {deviation[0]:.3g} mV off mid-rail, "
                          f"beyond {OPERATING_LIMIT_MV:g} mV")
    return table


def output_spectrum(time, values):
    """Frequency and amplitude in dBV (peak) of a transient record, its mean removed."""
    step = uniform_step(time)
    frequency, amplitude = spectrum(values - np.mean(values), step)
    return frequency[1:], 20 * np.log10(np.maximum(amplitude[1:], 1e-12))


# ---- figures -------------------------------------------------------------------
def figure_axes():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.grid(True, which="both", alpha=0.3)
    return plt, figure, axis


def shade_band(axis):
    axis.axvspan(*BAND, color="tab:gray", alpha=0.08, label="20 Hz to 20 kHz")


def save(plt, figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def plot_gain(table, target):
    plt, figure, axis = figure_axes()
    shade_band(axis)
    for code in CODES:
        axis.semilogx(table["frequency"], table[f"gain_code{code}"], label=f"code {code}")
    axis.set_xlabel("frequency  [Hz]")
    axis.set_ylabel("gain from the sensor source  [dB]")
    axis.set_ylim(0, 70)
    axis.set_title("Channel A gain, tt, extracted pre_core")
    axis.legend(fontsize=8, loc="lower center")
    save(plt, figure, target)


def plot_noise(table, target):
    plt, figure, axis = figure_axes()
    shade_band(axis)
    axis.loglog(table["frequency"], 1e9 * table["inoise_spectrum"], label="preamplifier A, .noise")
    axis.set_xlabel("frequency  [Hz]")
    axis.set_ylabel("noise at the sensor source  [nV/sqrt(Hz)]")
    axis.set_title("Preamplifier input-referred noise density, tt, extracted pre_core")
    axis.legend(fontsize=8)
    save(plt, figure, target)


def plot_spectrum(table, target):
    frequency, level = output_spectrum(table["time"], table["out"])
    keep = frequency <= 20e3
    plt, figure, axis = figure_axes()
    axis.plot(1e-3 * frequency[keep], level[keep], lw=1)
    axis.set_xlabel("frequency  [kHz]")
    axis.set_ylabel("output amplitude  [dBV peak]")
    axis.set_ylim(-170, 0)
    axis.set_title("Channel output at code 15, 1 Vpp, 1 kHz, tt, extracted pre_core")
    save(plt, figure, target)


# ---- command -------------------------------------------------------------------
FIGURES = (
    ("plot_gain", "plot_gain.csv", "frequency", tuple(f"gain_code{code}" for code in CODES),
     plot_gain, "channel_gain.png"),
    ("plot_noise", "plot_noise.csv", "frequency", ("inoise_spectrum",), plot_noise, "preamp_noise.png"),
    ("plot_spectrum", "plot_spectrum.csv", "time", ("out",), plot_spectrum, "output_spectrum.png"),
)


def main():
    parser = argparse.ArgumentParser(description="datasheet figures from a signoff sim run of the plot benches")
    parser.add_argument("run", help="the --out folder of signoff sim")
    parser.add_argument("--doc", default="doc", help="folder for the figures")
    arguments = parser.parse_args()

    try:
        tables = [(read_record(Path(arguments.run) / "spec" / bench / CORNER / record, scale, needed), draw, name)
                  for bench, record, scale, needed, draw, name in FIGURES]
    except RecordError as error:
        print(f"plot_sheet.py: error: {error}", file=sys.stderr)
        return 1
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print(f"plot_sheet.py: error: matplotlib is not installed for {sys.executable}", file=sys.stderr)
        return 1

    doc = Path(arguments.doc)
    doc.mkdir(parents=True, exist_ok=True)
    for table, draw, name in tables:
        draw(table, doc / name)
        print(f"wrote {doc / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
