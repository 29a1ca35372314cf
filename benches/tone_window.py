#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tone_window.py    channel gain and THD over a window of a record
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from thd import thd_pct  # noqa: E402
from waves import RecordError, fit, read_table, tone_frequency  # noqa: E402

PREAMPLIFIER_GAIN = 100.0
STEP = 1e-6
RELEASE_TOLERANCE = 1e-6


def resample(table, start, stop, columns):
    """The columns on a uniform grid over [start, stop], from a record of ngspice's own time points."""
    time = table["time"]
    if stop <= start:
        raise RecordError("the window ends before it starts")
    if time[0] > start or time[-1] < stop:
        raise RecordError(f"the record spans {time[0]:.6g} s to {time[-1]:.6g} s, not the window")
    if np.any(np.diff(time) < 0):
        raise RecordError("the record's time runs backwards")
    grid = start + STEP * np.arange(int(round((stop - start) / STEP)) + 1)
    return grid, {name: np.interp(grid, time, table[name]) for name in columns}


def release_time(table, expected):
    """The first fall of settle through half its high level, which must lie within 1 us of expected:
    the decks start their tones from the release that ctrl's timing gives."""
    time, settle = table["time"], table["settle"]
    half = 0.5 * float(np.max(settle))
    if half <= 0:
        raise RecordError("settle is never high")
    falls = np.flatnonzero((settle[:-1] >= half) & (settle[1:] < half))
    if len(falls) == 0:
        raise RecordError("settle never falls")
    k = falls[0]
    found = time[k] + (half - settle[k]) * (time[k + 1] - time[k]) / (settle[k + 1] - settle[k])
    if abs(found - expected) > RELEASE_TOLERANCE:
        raise RecordError(f"settle falls at {found:.7g} s, not at {expected:.7g} s")
    return float(found)


def gain_error_db(time, out, source, code):
    """Gain from the source to out at the source's tone, against 40 dB + 20log10(code)."""
    if code < 1:
        raise RecordError("code 0 has no coded gain")
    frequency = tone_frequency(time, source)
    drive = fit(time, source, frequency)[0][0]
    if drive <= 0:
        raise RecordError("the source holds no tone")
    gain = fit(time, out, frequency)[0][0] / drive
    if gain <= 0:
        raise RecordError("the output holds no tone")
    return 20 * math.log10(gain / (PREAMPLIFIER_GAIN * code)), frequency


def main():
    parser = argparse.ArgumentParser(description="gain error and THD of 'out' against 'src_a' over a window after the release")
    parser.add_argument("record")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--release", type=float, required=True, help="time at which settle must fall, s")
    parser.add_argument("--after", type=float, required=True, help="window start after the release, s")
    parser.add_argument("--length", type=float, default=2e-3, help="window length, s")
    args = parser.parse_args()
    try:
        table = read_table(args.record, needed=("time", "out", "src_a", "settle"))
        start = release_time(table, args.release) + args.after
        time, columns = resample(table, start, start + args.length, ("out", "src_a"))
        error, frequency = gain_error_db(time, columns["out"], columns["src_a"], args.code)
        distortion, _ = thd_pct(time, columns["out"])
    except RecordError as error:
        print(f"tone_window.py: error: {error}", file=sys.stderr)
        return 1
    print(f"tone_hz = {frequency:.6g}")
    print(f"gain_err_db = {error:.6g}")
    print(f"thd_pct = {distortion:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
