# himpreamp

himpreamp is a two-channel low-noise audio front end for a totally implantable cochlear implant, in SKY130 at 1.8 V (1.62 V to 1.98 V, 0 C to 70 C). It sits between a piezoelectric artificial basilar membrane, whose channels are voltage sources behind 100 pF with outputs of 0.1 mVpp to 10 mVpp, and the implant's ADC. Each channel has a capacitive-feedback preamplifier of 40 dB. A 2:1 multiplexer passes the selected channel to a VGA of 1 to 15 V/V, set by four gain pins, and code 0 mutes. Every gain and noise figure is referred to the sensor source.

```
 sensor A -Cs- pre_core A - vga_ladder A -col_a-+
                                                +- tgmux2 -sum- vga -+- out (ADC, 10 pF)
 sensor B -Cs- pre_core B - vga_ladder B -col_b-+
                       g[3:0], sel
 bias_bm: ib to every OTA     midrail: vmid, filtered vmid_f     ota_ret: vret, the ladders' return
```

Two techniques set the design apart. The input capacitor C1 (124 MIM units of 0.2 pF) is sized against the sensor's own 100 pF, which sits in series with it, and the input pair's gate area (two 320/5 nfets in weak inversion) is chosen for flicker noise against input capacitance. No closed switch of the channel carries the signal swing. Every leg of each binary-weighted ladder is steered between two nodes held near mid-rail, the VGA's virtual ground and vret, so the gates see no swing and every leg carries the same current at every code and channel.

## 1. Results

The table gives each figure with the run and the netlist that made it. Every figure comes from the schematic netlists in cells/ (hand-written SPICE with estimated wire loads and junction areas), simulated by `signoff sim signoff/himpreamp.toml BENCH --corner CORNER --samples 0` on the benches in benches/. Nothing is drawn yet, so no figure comes from an extracted layout, and there is no behavioural model yet. The full sign-off (`make test`) runs every row at every corner and the mismatch run, and its last line is the verdict.

Run 4 is one whole sign-off, `signoff run signoff/himpreamp.toml -j 8` (the sign-off step of `make test`), on the netlists of commit acc2c14, at the four corners of the locked limits (tt, ss_cold, ss_hot, ff_hot) and with 25 fixed-seed mismatch samples at tt. It ended SIGNOFF OPEN: every item that failed is on signoff/pending. The table gives each row's worst figure from that run.

| Row | Limit | Worst figure | Where | Status | Run | Netlist |
|---|---|---|---|---|---|---|
| Preamplifier mid-band gain at 1 kHz, from the sensor source, each preamplifier | at least 39.5, at most 40.5 dB | 40.396 dB | ff_hot | met | run 4 | schematic |
| Preamplifier low -3 dB corner, each preamplifier | at most 20 Hz | 9.3761 Hz | ff_hot | met | run 4 | schematic |
| Preamplifier high -3 dB corner, each preamplifier | at least 20000 Hz | 37632 Hz | ss_cold | met | run 4 | schematic |
| Preamplifier input-referred noise, 20 Hz to 20 kHz, from .noise, each preamplifier | at most 10 uVrms | 8.1285 uVrms | ff_hot | met | run 4 | schematic |
| Preamplifier PSRR at 1 kHz, input-referred | at least 60 dB | 59.236 dB | ss_cold | missed (stretch) | run 4 | schematic |
| Channel gain error against 40 dB + 20log10(code), codes 1 to 15, each channel | at least -0.7, at most 0.7 dB | -0.45292 dB | ss_cold | met | run 4 | schematic |
| Channel gain error, codes 1 to 15, each channel, every mismatch sample | at least -0.7, at most 0.7 dB | -0.1636 dB | tt sample 5 | met | run 4 | schematic |
| Channel output offset from the mid-rail at code 15, channel A, untrimmed: mean -3 and +3 sigma | no limit mV | -357.9 mV | tt, 3sigma of 25 samples | measured (stretch) | run 4 | schematic |
| Channel THD at 1 kHz, 10 mVpp sensor input, code 1 | at most 0.5 % | 0.098786 % | ff_hot | met | run 4 | schematic |
| Channel THD at 1 kHz, 1 Vpp output, code 15 | at most 0.5 % | 0.022147 % | ff_hot | met (stretch) | run 4 | schematic |
| Channel supply power, both preamplifiers, mux, VGA, reference and mid-rail | at most 500 uW | 273.5 uW | tt | met | run 4 | schematic |
| Main function in a transient: the selected channel's tone at the ADC load, against its coded gain, each channel | at least -0.7, at most 0.7 dB | -0.12549 dB | tt | met | run 4 | schematic |
| Main function in a transient at every corner, each channel | at least -0.7, at most 0.7 dB | -0.41175 dB | ss_cold | met | run 4 | schematic |
| Preamplifier OTA phase margin in its own loop, each preamplifier | at least 55 deg | 90.737 deg | tt | met | run 4 | schematic |
| VGA OTA phase margin in its own loop at gain 1, with the ADC load | at least 55 deg | 76.06 deg | ff_hot | met | run 4 | schematic |
| Reference current after slow and fast supply ramps, against its on-state operating point | at least -10, at most 10 % | -0.070913 % | tt vdd=1.62 | met | run 4 | schematic |
| Model channel gain at code 8 less the transistors', same corner | at least -0.3, at most 0.3 dB | none | - | not measured | not run (not built) | none |
| Failed checks of the control logic's self-checking bench | at most 0 | none | - | not measured | not run (not built) | none |
| Outputs unknown after reset | at most 0 | none | - | not measured | not run (not built) | none |
| Violations left by the router | at most 0 | none | - | not measured | not run (not built) | none |
| Worst setup slack at the slow and the fast corner, 5% derate | at least 0 ns | none | - | not measured | not run (not built) | none |
| Worst hold slack at the slow and the fast corner, 5% derate | at least 0 ns | none | - | not measured | not run (not built) | none |
| Drawn preamplifier core, bounding box | no limit um2 | none | - | not measured (stretch) | not run (not built) | none |
| Each ladder and multiplexer gate's resistance with both ends at Vmid | at most 2500 Ohm | 2013.7 Ohm | ss_cold | met | run 4 | schematic |
| Output DC 1 ms after a code step from 0 to 15, against its operating point | at least -5, at most 5 mV | -1.9009 mV | ss_cold | met | run 4 | schematic |
| Output DC 1 ms after a channel switch at code 15, against its operating point | at least -5, at most 5 mV | -8.9718 mV | ss_cold | missed | run 4 | schematic |
| Peak voltage across each feedback pseudo-resistor element at 1 Vpp | at most 0.15 V | 0.14218 V | ff_hot | met | run 4 | schematic |
| Reference output current, at least half its designed 2 uA | at least 1 uA | 1.6489 uA | ss_cold vdd=1.62 | met | run 4 | schematic |
| Code 0 below code 1 at 1 kHz | at least 60 dB | 76.161 dB | ff_hot | met | run 4 | schematic |
| Separation between channels at 1 kHz, code 15 | at least 60 dB | 75.323 dB | ff_hot | met | run 4 | schematic |
| Output offset from the mid-rail at code 15, channel A, every corner | at least -50, at most 50 mV | -65.583 mV | ss_hot | missed | run 4 | schematic |
| Output 10 ms after settle is released, after 10 us and 10 ms supply ramps, against its operating point | at least -10, at most 10 mV | -241.27 mV | ss_cold vdd=1.98 | missed | run 4 | schematic |
| Return follower phase margin in its own loop, codes 0 and 15 | at least 55 deg | 88.043 deg | ff_hot | met | run 4 | schematic |

The untrimmed output offset at code 15 spans -358 mV to +308 mV (mean minus and plus three sigma over the 25 samples of run 4), which would clip a 1 Vpp output at 1.62 V. It is a stretch row, reported and not judged, and together with the pseudo-resistor rows below it is the largest open problem of the first cut.

Rows not met, and parts not yet built, are listed in signoff/pending with their best figures and reasons.

## 2. Use

Two commands do all the set-up and the work on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | Runs every bench of the specification's transistor rows at tt and prints the table of rows |
| `make test` | Runs the project's own tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

Both first run .ci/setup, which installs the Debian and Python packages that the project uses (make, patch, rsync, NumPy) where they are missing and stops if ngspice, `signoff` or the PDK is absent. `make gmid` reruns the device characterisation behind doc/characterisation.rst and needs matplotlib besides. CI runs .ci/run, which calls .ci/setup and `make test`.

## 3. Tools

The project needs these tools, which it does not build:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at every corner and the mismatch run and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending. |
| ngspice | Every simulation, through `signoff` |
| The sky130A PDK under $PDK_ROOT | Device models (sky130_fd_pr, combined models) |
| Python 3 with NumPy | The THD and tone measurements in benches/ and their tests |
| GNU make, patch, rsync | The Makefile, the planted faults and the lock copy |

## 4. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One block a file, a hand-written SPICE subcircuit |
| benches/ | ngspice decks, one for each bench of signoff/himpreamp.toml, and the measurement scripts |
| signoff/ | The configuration, the locked limits and the list of open items (pending) |
| tests/ | Tests of the measurement scripts (tests/cases/ holds their inputs) and the planted faults (tests/faults/) |
| doc/ | The design review, the device characterisation and the notes on design failures |
