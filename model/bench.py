#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py    fits the channel model and compares it at code 8
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
from fit import RecordError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEVELS = ("cells/vga.spice", "cells/himpreamp.spice", "benches/channel.spice")
OP_LIMIT_MV = 20.0
VGA_CODES = range(1, 8)
TONE = 0.5e-3
SETTLE = 1e-3
STRETCH = 20e-3

# ---- decks --------------------------------------------------------------------------

TOP = """{title}
.include {header}
.include {netlist}
.include levels.spice
* Newton gets 300 iterations before gmin stepping, as in the channel benches.
.option gmin=1e-13 itl1=300

.param b0=1 b1=0 b2=0 b3=0 bsel=0 aca=1 acb=0 tone=0

* ---- supply and sensors ----------------------------------------------------------
vdd  vdd   0  {{vdd}}
vsa  src_a 0  dc 0 ac {{aca}} sin(0 {{tone}} 1k)
vsb  src_b 0  dc 0 ac {{acb}}

* ---- controls ------------------------------------------------------------------
vg0  g0d   0  {{b0*vdd}}
vg1  g1d   0  {{b1*vdd}}
vg2  g2d   0  {{b2*vdd}}
vg3  g3d   0  {{b3*vdd}}
vsel seld  0  {{bsel*vdd}}
vset setd  0  0

* ---- ADC load --------------------------------------------------------------------
radc out adc 1k
cadc adc 0   10p

.control
save all

* operating point against vmid
op
let op_pre_a = 1000*(v(xdut.pre_a) - v(vmid))
let op_pre_b = 1000*(v(xdut.pre_b) - v(vmid))
let op_vmid_f = 1000*(v(xdut.vmid_f) - v(vmid))
let mid = v(xdut.vmid_f)
echo "op_dev_mv = $&op_pre_a"
echo "op_dev_mv = $&op_pre_b"
echo "op_dev_mv = $&op_vmid_f"
echo "vmid_v = $&mid"
setplot const
set wr_singlescale
set wr_vecnames
{body}
.endc

.end
"""

BLOCKS = """
* ---- preamplifier A: band and noise ---------------------------------------------
ac dec 40 1e-4 10meg
let pre_gain = mag(v(xdut.pre_a))
wrdata pre_ac.csv pre_gain
noise v(xdut.pre_a) vsa dec 20 1 100k
setplot noise1
let density = inoise_spectrum
wrdata noise.csv density
setplot const

* ---- ladder and VGA, codes 1 to 7 ------------------------------------------------
foreach code 1 2 3 4 5 6 7
  let value = $code
  let bit0 = value - 2*floor(value/2)
  let bit1 = floor(value/2) - 2*floor(value/4)
  let bit2 = floor(value/4) - 2*floor(value/8)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  ac lin 1 1k 1k
  let ppm = 1e6*(mag(v(out)/v(xdut.pre_a))/value - 1)
  echo "vga_code_ppm $code $&ppm"
end

* ---- VGA pole at code 7 ------------------------------------------------------------
ac dec 20 100 100meg
let vga_gain = mag(v(out)/v(xdut.pre_a))
wrdata vga_ac.csv vga_gain

* ---- clipping: code 15, 10 mV tone ---------------------------------------------------
alterparam b3 = 1
alterparam tone = 10m
reset
tran 2u 3m
let out_v = v(out)
let pre_v = v(xdut.pre_a)
wrdata clip.csv out_v pre_v
"""

CHANNEL = """
* ---- channel at code 8, A then B ----------------------------------------------------
alterparam b0 = 0
alterparam b3 = 1
reset
ac lin 1 1k 1k
let gain = mag(v(out))
echo "chan8_gain a $&gain"
alterparam aca = 0
alterparam acb = 1
alterparam bsel = 1
reset
ac lin 1 1k 1k
let gain = mag(v(out))
echo "chan8_gain b $&gain"
"""


def levels_text():
    """The levels above the leaf cells, and the channel fixture, with their includes taken out."""
    parts = []
    for name in LEVELS:
        text = (ROOT / name).read_text()
        parts.append("\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")))
    return "\n".join(parts) + "\n"


def spice(folder, name, title, body):
    deck = folder / f"{name}.sp"
    deck.write_text(TOP.format(title=title, header=os.environ["SIGNOFF_HEADER"],
                               netlist=os.environ["SIGNOFF_NETLIST"], body=body))
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise RecordError(f"ngspice stopped with code {done.returncode} on {deck.name}")
    for pattern, meaning in ((r"^\s*Error", "an error"), (r"Transient op started", "a lost operating point"),
                             (r"doAnalyses: .*failed", "a failed analysis"), (r"simulation\(s\) aborted", "an abort")):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise RecordError(f"{deck.name}: the log holds {meaning}")
    return text


def op_check(text, deck):
    values = [float(value) for value in re.findall(r"^op_dev_mv = (\S+)", text, re.MULTILINE)]
    if len(values) != 3:
        raise RecordError(f"{deck}: the operating point was not printed")
    if not all(math.isfinite(value) for value in values) or max(abs(value) for value in values) > OP_LIMIT_MV:
        raise RecordError(f"{deck}: the operating point sits {max(values, key=abs):.1f} mV from vmid")
    return values


def tagged(text, tag, count):
    found = re.findall(rf"^{tag} (\S+) (\S+)$", text, re.MULTILINE)
    if len(found) != count:
        raise RecordError(f"the log holds {len(found)} lines of {tag}, not {count}")
    try:
        return [(key, float(value)) for key, value in found]
    except ValueError:
        raise RecordError(f"a line of {tag} is not a number") from None


# ---- fit -----------------------------------------------------------------------------

def fit_blocks(folder, text):
    params = {}
    found = re.search(r"^vmid_v = (\S+)", text, re.MULTILINE)
    if not found:
        raise RecordError("blocks.sp did not print vmid_v")
    params["vmid"] = float(found.group(1))

    pre = read_table(folder / "pre_ac.csv", scale="frequency", needed=("pre_gain",))
    gain_1k, f_low, f_high = fit.band_edges(pre["frequency"], pre["pre_gain"])
    params["f_low"], params["f_high"] = f_low, f_high
    params["pre_loop_error"] = fit.pre_loop_error(gain_1k, f_low, f_high)

    noise = read_table(folder / "noise.csv", scale="frequency", needed=("density",))
    params["noise_white"], params["noise_corner"] = fit.noise_fit(noise["frequency"], noise["density"])

    vga = read_table(folder / "vga_ac.csv", scale="frequency", needed=("vga_gain",))
    params["f_vga"] = fit.upper_edge(vga["frequency"], vga["vga_gain"])[1]
    codes = tagged(text, "vga_code_ppm", len(VGA_CODES))
    gains = [int(code) * (1 + 1e-6 * ppm) / fit.single_pole(1e3, params["f_vga"]) for code, ppm in codes]
    scale, gate_error, loop_error = fit.vga_fit([int(code) for code, _ in codes], gains)
    params["vga_scale"], params["gate_error"], params["vga_loop_error"] = scale, gate_error, loop_error

    clip = read_table(folder / "clip.csv", needed=("out_v", "pre_v"))
    last = clip["time"] >= clip["time"][-1] - 1e-3
    params["out_low"], params["out_high"] = float(clip["out_v"][last].min()), float(clip["out_v"][last].max())
    params["pre_low"], params["pre_high"] = float(clip["pre_v"][last].min()), float(clip["pre_v"][last].max())
    if params["out_high"] - params["out_low"] < 0.5 or params["pre_high"] - params["pre_low"] < 0.5:
        raise RecordError("the clipping run did not drive the outputs into their rails")

    return params, gain_1k


# ---- model run -------------------------------------------------------------------------

def model_gains(folder, params_path):
    (folder / "tones.txt").write_text(f"1000 {TONE:g}\n")
    (folder / "schedule.txt").write_text(f"0 0 8 1\n{SETTLE:g} 0 8 0\n{SETTLE + STRETCH:g} 1 8 0\n")
    binary = folder / "model.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/himpreamp.sv"),
                            str(ROOT / "model/stimulus.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise RecordError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params_path}", "+tones=tones.txt",
                          "+schedule=schedule.txt", "+record=model.csv", f"+length={SETTLE + 2 * STRETCH:g}",
                          "+sample=5e-6"], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise RecordError("the model run failed (model.log)")
    table = read_table(folder / "model.csv", needed=("src_a", "src_b", "sel", "code", "out"))
    return {channel: fit.record_gain(table, channel, 8, 1e3, skip=5e-3) for channel in ("a", "b")}


def main():
    argparse.ArgumentParser(description="fit the channel model from block runs and compare it at code 8").parse_args()
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"):
            if not os.environ.get(name):
                raise RecordError(f"{name} is not set")
        folder = Path(os.environ["SIGNOFF_DIR"])
        (folder / "levels.spice").write_text(levels_text())

        text = spice(folder, "blocks", "model blocks: preamplifier, ladder and VGA, clipping", BLOCKS)
        op_check(text, "blocks.sp")
        params, pre_gain_1k = fit_blocks(folder, text)

        lines = [f"{name} {value:.9g}" for name, value in params.items()]
        params_path = folder / "model_params.txt"
        params_path.write_text("\n".join(lines) + "\n")

        text = spice(folder, "channel", "model channel: code 8 on transistors", CHANNEL)
        op_check(text, "channel.sp")
        transistors = dict(tagged(text, "chan8_gain", 2))
        model = model_gains(folder, params_path)
    except (RecordError, OSError, ValueError) as error:
        print(f"bench.py: error: {error}", file=sys.stderr)
        return 1

    print(f"pre_gain_db = {20 * math.log10(pre_gain_1k):.6g}")
    print(f"vn_fit_uvrms = {1e6 * fit.band_noise(params['noise_white'], params['noise_corner']):.6g}")
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    for channel in ("a", "b"):
        print(f"chan8_db = {20 * math.log10(transistors[channel]):.6g}")
        print(f"model8_db = {20 * math.log10(model[channel]):.6g}")
        print(f"gain8_err_db = {20 * math.log10(model[channel] / transistors[channel]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
