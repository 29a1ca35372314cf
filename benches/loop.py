#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    loop gain and phase margin by Tian's method
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RecordError, read_table  # noqa: E402

COLUMNS = ("frequency", "fb_re", "fb_im", "amp_re", "amp_im", "inj_re", "inj_im")


def return_ratio(table):
    """Tian's loop gain from the two injections at the break.

    fb and amp are the network and amplifier sides of the break with the voltage
    injected (fb minus amp is the source), inj is the current through that source
    with the current injected into amp.
    """
    feedback = table["fb_re"] + 1j * table["fb_im"]
    amplifier = table["amp_re"] + 1j * table["amp_im"]
    current = table["inj_re"] + 1j * table["inj_im"]
    if np.any(feedback == 0) or np.any(current == 0):
        raise RecordError("an injection left a zero at the break")
    voltage_ratio = -amplifier / feedback
    current_ratio = -(1 + current) / current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, loop, at=None):
    """(phase margin in degrees, crossing frequency, loop gain in dB at the chosen frequency)."""
    if len(frequency) < 4 or np.any(np.diff(frequency) <= 0):
        raise RecordError("the sweep is not rising in frequency")
    decibels = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    falls = np.flatnonzero((decibels[:-1] >= 0) & (decibels[1:] < 0))
    if not len(falls):
        raise RecordError("the loop gain never falls through 0 dB")
    index = falls[0]
    share = decibels[index] / (decibels[index] - decibels[index + 1])
    logs = np.log10(frequency[index:index + 2])
    crossing = 10 ** (logs[0] + share * (logs[1] - logs[0]))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    where = frequency[0] if at is None else at
    if not frequency[0] <= where <= frequency[-1]:
        raise RecordError(f"{where:g} Hz is outside the sweep")
    low = float(np.interp(math.log10(where), np.log10(frequency), decibels))
    return 180 + phase_at, crossing, low


def main():
    parser = argparse.ArgumentParser(description="phase margin of each loop record, in the order given")
    parser.add_argument("records", nargs="+")
    parser.add_argument("--at", type=float, help="frequency of the printed loop gain (default: the sweep's first)")
    args = parser.parse_args()
    found = []
    try:
        for record in args.records:
            table = read_table(record, scale="frequency", needed=COLUMNS)
            found.append(margin(table["frequency"], return_ratio(table), args.at))
    except RecordError as error:
        print(f"loop.py: error: {error}", file=sys.stderr)
        return 1
    for phase_margin, crossing, low in found:
        print(f"f_cross_hz = {crossing:.6g}")
        print(f"loop_gain_db = {low:.6g}")
        print(f"pm_deg = {phase_margin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
