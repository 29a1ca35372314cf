#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pr_noise.py    pseudo-resistor, input clamp and clamp twin noise estimate
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waves import RecordError, read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND = (20.0, 20e3)
SIGNAL = 1e3


CLAMP = "clamp"
TWIN = "twin"          # the clamp's twin on inp, counted with the clamp


def elements(names):
    """Pseudo-resistor element names that have both a conductance and a transimpedance column."""
    found = sorted(name[2:] for name in names if name.startswith("g_") and f"z_{name[2:]}" in names)
    found = [name for name in found if name not in (CLAMP, TWIN)]
    if not found:
        raise RecordError("the record holds no element (columns g_NAME and z_NAME)")
    return found


def constant(table, name):
    values = table[name]
    if not np.allclose(values, values[0], rtol=1e-9, atol=0):
        raise RecordError(f"{name} is not constant over the sweep")
    return float(values[0])


def band_power(frequency, density):
    """Integral of a density over the band, trapezoidal in log frequency."""
    if frequency[0] > BAND[0] * 1.0001 or frequency[-1] < BAND[1] * 0.9999:
        raise RecordError(f"the sweep does not cover {BAND[0]:g} Hz to {BAND[1]:g} Hz")
    inside = (frequency >= BAND[0] * 0.9999) & (frequency <= BAND[1] * 1.0001)
    logs = np.log(frequency[inside])
    weighted = density[inside] * frequency[inside]
    return float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * np.diff(logs)))


def estimate(table, clamp=False, twin=False):
    """(pseudo-resistor noise, input clamp noise, .noise figure, quadrature sum of the three),
    in uVrms at the source. The clamp term is zero unless clamp is set, and then it must be there.
    With twin set, the clamp twin's term must be there too and adds to the clamp's in power."""
    frequency = table["frequency"]
    if len(frequency) < 4 or np.any(np.diff(frequency) <= 0):
        raise RecordError("the sweep is not rising in frequency")
    kelvin = constant(table, "temp_k")
    if kelvin <= 0:
        raise RecordError(f"temperature {kelvin:g} K")
    gain = float(np.interp(math.log10(SIGNAL), np.log10(frequency), table["gain"]))
    if gain <= 0:
        raise RecordError("the signal gain at 1 kHz is not positive")

    def referred_uv(names):
        density = np.zeros_like(frequency)
        for name in names:
            conductance = constant(table, f"g_{name}")
            if conductance < 0:
                raise RecordError(f"element {name} has a negative conductance")
            density += 4 * BOLTZMANN * kelvin * conductance * table[f"z_{name}"] ** 2
        return 1e6 * math.sqrt(band_power(frequency, density)) / gain

    estimate_uv = referred_uv(elements(table.keys()))
    clamp_uv = 0.0
    if twin and not clamp:
        raise RecordError("the clamp twin is counted only with the input clamp")
    if clamp:
        terms = [CLAMP, TWIN] if twin else [CLAMP]
        for name in terms:
            if f"g_{name}" not in table or f"z_{name}" not in table:
                raise RecordError(f"the record holds no {name} term (columns g_{name} and z_{name})")
        clamp_uv = referred_uv(terms)
    simulated_uv = constant(table, "vn_in_uvrms")
    if simulated_uv <= 0:
        raise RecordError("the .noise figure is not positive")
    return estimate_uv, clamp_uv, simulated_uv, math.sqrt(estimate_uv ** 2 + clamp_uv ** 2 + simulated_uv ** 2)


def main():
    parser = argparse.ArgumentParser(description="pseudo-resistor noise of each record, in the order given")
    parser.add_argument("records", nargs="+")
    parser.add_argument("--clamp", action="store_true", help="each record must hold the input clamp's term")
    parser.add_argument("--twin", action="store_true", help="with --clamp, each record must hold the clamp twin's term too")
    args = parser.parse_args()
    found = []
    try:
        for record in args.records:
            table = read_table(record, scale="frequency", needed=("temp_k", "gain", "vn_in_uvrms"))
            found.append(estimate(table, args.clamp, args.twin))
    except RecordError as error:
        print(f"pr_noise.py: error: {error}", file=sys.stderr)
        return 1
    for estimate_uv, clamp_uv, _, total_uv in found:
        print(f"pr_noise_uvrms = {estimate_uv:.6g}")
        if args.clamp:
            print(f"clamp_noise_uvrms = {clamp_uv:.6g}")
        print(f"vn_total_uvrms = {total_uv:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
