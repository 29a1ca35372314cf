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

The preamplifier core is drawn (layout/pre_core.py) and extracted by signoff, and every channel bench simulates that extracted core with the other blocks as hand-written schematics (estimated wire loads and junction areas). The phase-margin benches open the preamplifier's loop on its schematic, as the specification's row asks. There is no behavioural model yet. The figures below come from these runs, each on the netlists named in its last column:

| Run | What was run |
|---|---|
| A | `signoff sim signoff/himpreamp.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot,sf_cold --samples 0` over every bench, on commit 2201622 (the operating-point rows of the benches that gained them later come from single-bench runs at tt on commit 5d50120) |
| B | `signoff sim signoff/himpreamp.toml chan_gain vga_offset --corner tt --samples 25`, on commit 2201622 |
| C | The operating-point guards of chan_gain, chan_step, power_up, pre_pm, settle_pm, vga_pm and ret_pm at tt, on commit 5d50120 |
| E | `bash .ci/run` on a clean clone of commit 5d50120 with an empty HOME: SIGNOFF FAIL on one row not yet in signoff/pending (op_vga_pm), SIGNOFF PASS for pre_core |
| F | `bash .ci/run` on a clean clone of commit 831eaf2 with an empty HOME: 44 tests passed, SIGNOFF OPEN for himpreamp (every failed item is on signoff/pending), SIGNOFF PASS for pre_core, exit 0. The rows it failed carry the figures of the table below; the met rows were not compared one by one with runs A to C |
| D | `signoff run signoff/pre_core.toml -j 2` on the final core cells (SIGNOFF PASS: DRC in both decks, LVS, core_gain, core_dc and the planted layout fault) |

The full sign-off (`make test`) runs every row at tt, ss_cold, ss_hot, ff_hot and sf_cold, the 25-sample mismatch run and the planted faults, and its last line is the verdict. The table gives each row's worst figure.

| Row | Limit | Worst figure | Where | Status | Run | Netlist |
|---|---|---|---|---|---|---|
| Preamplifier mid-band gain at 1 kHz, each preamplifier | 39.5 to 40.5 dB | 39.72 to 40.37 dB | sf_cold, ff_hot | met | A | extracted core |
| Preamplifier low -3 dB corner | at most 20 Hz | 0.26 Hz | ff_hot | met | A | extracted core |
| Preamplifier high -3 dB corner | at least 20 kHz | 32.4 kHz | sf_cold | met | A | extracted core |
| Preamplifier input-referred noise, 20 Hz to 20 kHz, .noise | at most 10 uVrms | 5.60 uVrms | ff_hot | met | A | extracted core |
| Pseudo-resistor noise, estimate beside .noise (project row) | at most 0.8 uVrms | 0.34 uVrms | ff_hot | met | A | extracted core |
| Noise with the estimate in quadrature (project row) | at most 10 uVrms | 5.61 uVrms | ff_hot | met | A | extracted core |
| Preamplifier PSRR at 1 kHz (stretch) | at least 60 dB | 62.8 dB | sf_cold | met | A | extracted core |
| Channel gain error, codes 1 to 15, each channel | within 0.7 dB | 0.36 dB | ff_hot | met | A | extracted core |
| Channel gain error, 25 mismatch samples at tt | within 0.7 dB | 0.093 dB | tt | met | B | extracted core |
| Code-15 offset, mean -3 and +3 sigma, 25 samples (stretch) | no limit | -166 / +159 mV | tt | measured | B | extracted core |
| Code-15 offset, mean -3 and +3 sigma (project row offset_spread) | within 150 mV | -166 mV | tt | missed | B | extracted core |
| VGA OTA offset sigma, 25 samples (project row) | at most 1 mV | 0.74 mV | tt | met | B | schematic |
| Channel THD, 10 mVpp in, code 1 | at most 0.5 % | 0.022 % | ss_hot | met | A | extracted core |
| Channel THD, 1 Vpp out, code 15 (stretch) | at most 0.5 % | 0.013 % | sf_cold | met | A | extracted core |
| Channel supply power | at most 500 uW | 288 uW | tt | met | A | extracted core |
| Main function in a transient, each channel | within 0.7 dB | 0.35 dB | ff_hot | met | A | extracted core |
| Output DC in chan_tran against vmid (project row) | within 50 mV | -3.2 mV | tt | met | A | extracted core |
| Preamplifier OTA phase margin | at least 55 deg | 93.8 deg | ss_cold | met | A | schematic |
| Settle-loop phase margin (project row) | at least 45 deg | 51.7 deg | ff_hot | met | A | schematic |
| VGA OTA phase margin, codes 1 and 0 | at least 55 deg | 70.4 deg | ff_hot | met | A | extracted core |
| Return follower phase margin and loop gain (project rows) | 55 deg, 40 dB | 64.8 deg, 60.0 dB | ff_hot, sf_cold | met | A | extracted core |
| Reference current after supply ramps | within 10 % | 0.071 % | tt, 1.62 V | met | A | schematic |
| Reference current, at least half of 2 uA | at least 1 uA | 1.60 uA | sf_cold, 1.62 V | met | A | schematic |
| Gate resistance at Vmid (project row) | at most 2500 Ohm | 2014 Ohm | ss_cold | met | A | schematic |
| Code 0 below code 1; separation between channels | at least 60 dB | 94.5 dB; 94.1 dB | ff_hot | met | A | extracted core |
| Code-15 offset from vmid, every corner (project row) | within 50 mV | -24.0 mV | ss_cold | met | A | extracted core |
| Operating point of every channel bench but vga_pm (project rows) | within 20 mV | 5.2 mV | tt (pre_pm) | met | A and C | extracted core |
| Operating point of vga_pm (project row) | within 20 mV | -181 mV | sf_cold | missed | E | extracted core |
| Well leakage: code-15 offset, inp (project rows, gmin 1e-15) | 150 mV, 100 mV | -6.5 mV, -10.8 mV | ff_hot | met | A | extracted core with the kit's well junctions |
| Peak across each feedback element at 1 Vpp (project row) | at most 0.15 V | 0.1507 V | ff_hot | missed | A | extracted core |
| Output 1 ms after a code step 0 to 15 (project row) | within 5 mV | -7.98 mV | ss_cold | missed | A | extracted core |
| Output 1 ms after a channel switch at code 15 (project row) | within 5 mV | 17.3 mV | tt | missed | A | extracted core |
| Output 10 ms after settle release, both ramps and supplies (project row) | within 10 mV | -498 mV | tt, 1.98 V | missed | A | extracted core |
| Drawn core alone, gain at 1 kHz (pre_core.toml) | 39.5 to 40.5 dB | 39.71 to 40.35 dB | sf_cold, ff_hot | met | D | extracted core |
| Drawn core, bounding box (stretch) | no limit | 136,905 um2 | - | measured | D | layout |
| Model agreement, logic bench, reset test, flow rows | various | none | - | not built | - | none |

The untrimmed output offset at code 15 spans -166 mV to +159 mV (mean minus and plus three sigma over the 25 samples of run B), against -358 mV to +308 mV in the first cut. The crossed corners (make crossings, doc/crossings.rst) meet every row but at fs_cold, where the operating point of channel A is lost at nine codes.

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
