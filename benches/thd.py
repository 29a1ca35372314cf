#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# thd.py    total harmonic distortion of a transient record
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RecordError, fit, read_table, tone_frequency, uniform_step  # noqa: E402

HARMONICS = 9


def thd_pct(time, values):
    uniform_step(time)
    step = float(time[1] - time[0])
    rough = tone_frequency(time, values)
    orders = max(2, min(HARMONICS, int(0.5 / (step * rough))))
    frequency = tone_frequency(time, values, orders)
    amplitudes, _ = fit(time, values, frequency, orders)
    if amplitudes[0] <= 0:
        raise RecordError("the fundamental is zero")
    return 100 * sum(value ** 2 for value in amplitudes[1:]) ** 0.5 / amplitudes[0], frequency


def main():
    parser = argparse.ArgumentParser(description="THD of the column 'out' of a wrdata record")
    parser.add_argument("record")
    parser.add_argument("--column", default="out")
    args = parser.parse_args()
    try:
        table = read_table(args.record, needed=("time", args.column))
        value, frequency = thd_pct(table["time"], table[args.column])
    except RecordError as error:
        print(f"thd.py: error: {error}", file=sys.stderr)
        return 1
    print(f"thd_tone_hz = {frequency:.6g}")
    print(f"thd_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
