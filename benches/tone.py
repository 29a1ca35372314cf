#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tone.py    channel gain from ADC hold samples
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RecordError, fit, read_table, tone_frequency  # noqa: E402

PREAMPLIFIER_GAIN = 100.0
COLUMNS = ("time", "held", "src_a", "src_b", "sel", "g0", "g1", "g2", "g3", "vdd")


def segments(table, skip):
    """(channel, code, rows) for each stretch of constant select and code, less its first skip rows."""
    high = {name: table[name] > table["vdd"] / 2 for name in ("sel", "g0", "g1", "g2", "g3")}
    codes = sum(high[f"g{bit}"].astype(int) << bit for bit in range(4))
    state = high["sel"].astype(int) * 16 + codes
    edges = [0, *list(np.flatnonzero(np.diff(state)) + 1), len(state)]
    for start, end in zip(edges[:-1], edges[1:]):
        rows = np.arange(start + skip, end)
        yield "b" if high["sel"][start] else "a", int(codes[start]), rows


def tone_errors(table, skip, least):
    found = []
    for channel, code, rows in segments(table, skip):
        if len(rows) < least:
            continue
        if code == 0:
            raise RecordError("a segment holds code 0, which has no coded gain")
        time, source = table["time"][rows], table[f"src_{channel}"][rows]
        frequency = tone_frequency(time, source)
        gain = fit(time, table["held"][rows], frequency)[0][0] / fit(time, source, frequency)[0][0]
        found.append((channel, code, frequency, 20 * math.log10(gain / (PREAMPLIFIER_GAIN * code))))
    if not found:
        raise RecordError(f"no segment holds {least} samples after the first {skip}")
    return found


def main():
    parser = argparse.ArgumentParser(description="tone error of each selected channel, from hold samples")
    parser.add_argument("record")
    parser.add_argument("--skip", type=int, default=32, help="samples dropped after each change")
    parser.add_argument("--least", type=int, default=64, help="samples a segment needs")
    args = parser.parse_args()
    try:
        table = read_table(args.record, needed=COLUMNS)
        found = tone_errors(table, args.skip, args.least)
    except RecordError as error:
        print(f"tone.py: error: {error}", file=sys.stderr)
        return 1
    for channel, code, frequency, error in found:
        print(f"tone_{channel}_hz = {frequency:.6g}")
        print(f"tone_{channel}_code = {code}")
        print(f"tone_err_db = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
