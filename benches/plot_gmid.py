#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_gmid.py    gm/ID and flicker figures from characterisation runs
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LENGTHS = {"l0p5": "0.5", "l1": "1", "l2": "2", "l5": "5"}
STYLES = {"tt": "-", "ss_cold": "--"}
COLOURS = {"l0p5": "tab:blue", "l1": "tab:orange", "l2": "tab:green", "l5": "tab:red"}
DEVICES = {"n": "nfet_01v8", "p": "pfet_01v8"}


# ---- run folders ---------------------------------------------------------------
# signoff leaves OUT/spec/BENCH/CORNER/ for each run. Where several out folders
# hold the same bench and corner, the newest run is taken.
def find_runs(roots):
    runs = {}
    for root in roots:
        for path in Path(root).rglob("*_l*.dat"):
            parts = path.stem.split("_", 2)
            if len(parts) != 3:
                continue
            kind, device, length = parts
            if kind not in ("gmid", "noise") or device not in DEVICES or length not in LENGTHS:
                continue
            corner = path.parent.name
            key = (kind, device, length, corner)
            if key not in runs or path.stat().st_mtime > runs[key].stat().st_mtime:
                runs[key] = path
    return runs


def read_columns(path):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            continue
    return np.array(rows)


# ---- figures -------------------------------------------------------------------
def plot_panels(runs, kind, draw, target):
    """One panel a device. draw(axis, data, style, colour, label) plots one run."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    for axis, device in zip(axes, DEVICES):
        for (found, dev, length, corner), path in sorted(runs.items()):
            if found == kind and dev == device:
                draw(axis, read_columns(path), STYLES.get(corner, ":"), COLOURS[length],
                     f"L = {LENGTHS[length]} um, {corner}")
        axis.set_title(DEVICES[device] + (", 100 nA/sq" if kind == "noise" else ""))
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    return figure, axes


def draw_gmid(axis, data, style, colour, label):
    density, gmid = data[:, 1], data[:, 2]
    keep = (density > 1e-12) & (gmid > 0)
    axis.semilogx(density[keep], gmid[keep], style, color=colour, label=label)
    axis.set_xlabel("ID / (W/L)  [A]")
    axis.set_xlim(1e-11, 1e-4)


def draw_flicker(axis, data, style, colour, label):
    axis.loglog(data[:, 0], data[:, 1] * 1e9, style, color=colour, label=label)
    axis.set_xlabel("frequency  [Hz]")


def plot_gmid(runs, target):
    figure, axes = plot_panels(runs, "gmid", draw_gmid, target)
    axes[0].set_ylabel("gm / ID  [1/V]")
    axes[0].set_ylim(0, 35)
    save(figure, target)


def plot_flicker(runs, target):
    figure, axes = plot_panels(runs, "noise", draw_flicker, target)
    axes[0].set_ylabel("sqrt(Svg) * sqrt(W*L)  [nV*um/sqrt(Hz)]")
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="gm/ID and flicker figures")
    parser.add_argument("roots", nargs="*", default=["build/signoff"],
                        help="out folders of signoff sim, searched for the runs")
    parser.add_argument("--doc", default="doc", help="folder for the two figures")
    arguments = parser.parse_args()

    runs = find_runs(arguments.roots)
    if not runs:
        sys.exit("no gmid_n or gmid_p runs under " + " ".join(arguments.roots))
    doc = Path(arguments.doc)
    doc.mkdir(parents=True, exist_ok=True)
    plot_gmid(runs, doc / "gmid.png")
    plot_flicker(runs, doc / "flicker.png")
    for (kind, device, length, corner), path in sorted(runs.items()):
        print(f"{kind} {device} {length} {corner}: {path}")


if __name__ == "__main__":
    main()
