#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py    writes the generated measurement test records
# ------------------------------------------------------------------------------

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent


def thd_two_percent():
    """1.5 kHz at 0.4 V peak with a second harmonic of 8 mV: 2.0 % THD, three cycles at 2 us."""
    lines = ["time out"]
    for step in range(1000):
        time = step * 2e-6
        phase = 2 * math.pi * 1500 * time
        value = 0.8 + 0.4 * math.sin(phase) + 0.008 * math.sin(2 * phase)
        lines.append(f" {time:.8e} {value:.8e}")
    (HERE / "thd_two_percent.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    thd_two_percent()
