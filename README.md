# himpreamp

himpreamp is a two-channel low-noise audio front end for a totally implantable cochlear implant, in SKY130 at 1.8 V (1.62 V to 1.98 V, 0 C to 70 C). It sits between a piezoelectric artificial basilar membrane, whose channels are voltage sources behind 100 pF with outputs of 0.1 mVpp to 10 mVpp, and the implant's ADC. Each channel has a capacitive-feedback preamplifier of 40 dB. A 2:1 multiplexer passes the selected channel to a VGA of 1 to 15 V/V, set by four gain pins, and code 0 mutes. A small control block captures the gain code and the channel on the ADC's sample clock and holds the channel muted and settling after reset. Every gain and noise figure is referred to the sensor source.

```
 sensor A -Cs- pre_core A - vga_ladder A -col_a-+
                                                +- tgmux2 -sum- vga -+- out (ADC, 10 pF)
 sensor B -Cs- pre_core B - vga_ladder B -col_b-+
                       g[3:0], sel, settle  <-  ctrl (ADC clock, rst_n)  <-  g_in[3:0], sel_in
 bias_bm: ib to every OTA     midrail: vmid, filtered vmid_f     ota_ret: vret, the ladders' return
```

Two techniques set the design apart. The input capacitor C1 (124 MIM units of 0.2 pF) is sized against the sensor's own 100 pF, which sits in series with it, and the input pair's gate area (two 320/5 nfets in weak inversion) is chosen for flicker noise against input capacitance. No closed switch of the channel carries the signal swing. Every leg of each binary-weighted ladder is steered between two nodes held near mid-rail, the VGA's virtual ground and vret, so the gates see no swing and every leg carries the same current at every code and channel.

While settle is high, each preamplifier also clamps its input node (between the sensor and C1) to vss, its DC after release. On release the clamp's conductance falls as 1/t, so the input's time constant stays about equal to the time since release and its DC follows the sensor's mean. Neither the supply ramp nor a live sensor leaves charge on C1. A pfet across each pseudo-resistor element, in the element's own well, joins the nodes of both feedback chains while settle is high, so the ramp leaves no charge on their inner nodes either. While the clamp lets go, C1 counts in full at the inverting input, and a twin of the clamp gives the non-inverting input the same slow capacitance, so that when hot the elements' well leakage moves both inputs alike after power-up.

The datasheet (doc/datasheet.rst) gives the pins, the characteristics over corners, the control logic's timing, the model and the design choices.

## 1. Results

The preamplifier core is drawn (layout/pre_core.py) and extracted by signoff, and every channel bench simulates that extracted core with the other blocks as hand-written schematics (estimated wire loads and junction areas). The phase-margin benches pre_pm and settle_pm open the preamplifier's loop on its schematic. The control logic runs inside chan_tran as its synthesised gate netlist in Icarus Verilog through d_cosim. signoff's own table labels every figure "schematic"; the last column below says which netlist each figure comes from. The figures come from these runs:

| Run | What was run |
|---|---|
| U | `bash .ci/run` on a clean clone of commit c9369c7 with an empty HOME, after the resistor heads' drawing code was simplified (the same drawn geometry): exit 0, 46 minutes, 132 tests passed, SIGNOFF OPEN for himpreamp, SIGNOFF PASS for pre_core, faults 4 of 4, and a values file identical to run T's |
| T | `bash .ci/run` on a clean clone of commit f10f331 with an empty HOME, after the nulling resistor's upper head was drawn as the mirror of its lower head (design failures, note 33): exit 0, 48 minutes, 132 tests passed, SIGNOFF OPEN for himpreamp, SIGNOFF PASS for pre_core (DRC, LVS, extraction and the drawn core's rows), faults 4 of 4; every figure of the table below reads as in run R |
| S | `bash .ci/run` on a clean clone of commit 17b56c2 with an empty HOME, after the feedback chain's place was taken from CD's width (the same drawn geometry) and comment changes: exit 0, 48 minutes, 132 tests passed, SIGNOFF OPEN for himpreamp, SIGNOFF PASS for pre_core, faults 4 of 4, and every one of the 295 figures of run R again |
| R | `bash .ci/run` on a clean clone of commit 9c57b76 with an empty HOME: exit 0, 49 minutes on 8 cores, 132 tests passed, SIGNOFF OPEN for himpreamp (every failed row is on signoff/pending), SIGNOFF PASS for pre_core, faults 4 of 4. Every row at tt, ss_cold, ss_hot, ff_hot and sf_cold, the 25-sample mismatch run at tt, and the planted faults. The figures below come from this run unless they name another |
| Q | The same command on commit 801e789, with the clamp twin but before vga_pm's noopiter: SIGNOFF FAIL (exit 2, 48 minutes), because op_vga_pm lost its operating point at sf_cold (-96.9 mV) and step_sel read +16.3 mV at tt (design failures, note 32); the figures it printed for pre_psrr, chan_offset, chan_thd_full, step_code and powerup_settle are those of run R |
| O | `bash .ci/run` on a clean clone of commit 35bb1ab with an empty HOME, after comment-only changes: exit 0, 44 minutes, 125 tests, SIGNOFF OPEN for himpreamp, SIGNOFF PASS for pre_core, faults 4 of 4, with the same figures as runs M and N |
| N | `bash .ci/run` on a clean clone of commit 0edc61e with an empty HOME: 125 tests passed, SIGNOFF OPEN for himpreamp (every failed row is on signoff/pending), SIGNOFF PASS for pre_core, faults 4 of 4, exit 0, 46 minutes on 8 cores. Every row at tt, ss_cold, ss_hot, ff_hot and sf_cold, the 25-sample mismatch run at tt, and the planted faults, with the same figures as run M |
| M | The same command on commit 6af0880, which carries the same circuits and benches: 125 tests passed, every row at tt, ss_cold, ss_hot, ff_hot and sf_cold and the 25-sample mismatch run at tt, and SIGNOFF FAIL only because step_sel was met and its pending row had not been removed (stopped by hand after the spec check) |
| L | The same command on commit b17cd4e, with the settle switches across the elements but before the wells' starting guesses and 1000 Newton iterations: SIGNOFF FAIL (exit 2, 43 minutes), because chan_gain fell back to a transient operating point in 10 of the 25 mismatch samples (design failures, note 31) |
| K | The same command on commit 5e2899f, before the settle switches across the elements: exit 0, about 20 minutes |
| H | `signoff sim` single-bench runs named in doc/design_failures.rst (notes 23 to 26 and 30 to 32), the powerup_well15_1s deck run to 5 s without its tone (note 32), `make crossings` (doc/crossings.rst), and a klayout.db measurement of the poly contacts of the cores drawn at commits a037bdc and d23ac02, made once and not part of CI (note 33) |

The table gives each row's worst figure in run R.

| Row | Limit | Worst figure | Where | Status | Netlist |
|---|---|---|---|---|---|
| Preamplifier mid-band gain at 1 kHz, each preamplifier | 39.5 to 40.5 dB | 39.73 to 40.37 dB | sf_cold, ff_hot | met | extracted core |
| Preamplifier low -3 dB corner | at most 20 Hz | 0.715 Hz | ff_hot | met | extracted core |
| Preamplifier high -3 dB corner | at least 20 kHz | 31.6 kHz | sf_cold | met | extracted core |
| Preamplifier input-referred noise, 20 Hz to 20 kHz, .noise | at most 10 uVrms | 5.73 uVrms | ff_hot | met | extracted core |
| Pseudo-resistor noise, estimate beside .noise (project row) | at most 0.8 uVrms | 0.290 uVrms | ff_hot | met | extracted core |
| Noise with the pseudo-resistor and input clamp estimates in quadrature (project row) | at most 10 uVrms | 5.95 uVrms | ff_hot | met | extracted core |
| Preamplifier PSRR at 1 kHz (stretch) | at least 60 dB | 61.3 dB | sf_cold | met | extracted core |
| Channel gain error, codes 1 to 15, each channel, from the operating point | within 0.7 dB | +0.368 dB | ff_hot | met | extracted core |
| Channel gain error, 25 mismatch samples at tt | within 0.7 dB | +0.095 dB | tt | met | extracted core |
| Channel gain error after power-up, sensors quiet, ctrl in charge: code 15 at 150 ms and code 1 at 1 s after release (project rows) | within 0.7 dB | -0.343 dB; +0.368 dB | sf_cold; ff_hot | met | extracted core, logic through d_cosim |
| The same at code 15, 1 s after release, and at tt 10 s after release (project rows) | within 0.7 dB | -0.343 dB; +0.033 dB | sf_cold; tt | met | extracted core, logic through d_cosim |
| The same at code 15, 300 ms and 1 s after release, with the kit's n-well junction on each element's well at gmin 1e-15, ss_hot and ff_hot (project rows powerup_well15_300ms, powerup_well15_1s) | within 0.7 dB | +0.371 dB; +0.372 dB | ff_hot | met | extracted core with the kit's well junctions, logic through d_cosim |
| Channel THD and gain error at code 1, 10 mVpp with its peak in the release of settle, 150 ms later (project rows) | 0.5 %; within 0.7 dB | 0.034 %; +0.364 dB | ss_hot; ff_hot | met | extracted core, logic through d_cosim |
| Code-15 offset, mean -3 and +3 sigma, 25 samples (stretch, and project row offset_spread within 150 mV) | within 150 mV | -74.1 / +69.7 mV | tt | met | extracted core |
| VGA OTA offset sigma, 25 samples (project row) | at most 1 mV | 0.74 mV | tt | met | schematic |
| Channel THD, 10 mVpp in, code 1, from the operating point | at most 0.5 % | 0.024 % | ss_hot | met | extracted core |
| Channel THD, 1 Vpp out, code 15 (stretch) | at most 0.5 % | 0.016 % | sf_cold | met | extracted core |
| Channel supply power | at most 500 uW | 288 uW | tt | met | extracted core |
| Main function in a transient, logic inside, tones from 1.25 ms to 10 ms, each channel | within 0.7 dB | +0.360 dB | ff_hot | met | extracted core, logic through d_cosim |
| Output DC in chan_tran against vmid (project row) | within 50 mV | -26.1 mV | tt | met | extracted core, logic through d_cosim |
| Preamplifier OTA phase margin | at least 55 deg | 93.0 deg | ss_cold | met | schematic |
| Settle-loop phase margin (project row) | at least 45 deg | 50.8 deg | ff_hot | met | schematic |
| VGA OTA phase margin, codes 1 and 0 | at least 55 deg | 70.4 deg | ff_hot | met | extracted core |
| Return follower phase margin and loop gain (project rows) | 55 deg, 40 dB | 64.8 deg, 60.0 dB | ff_hot, sf_cold | met | extracted core |
| Reference current after supply ramps | within 10 % | 0.071 % | tt, 1.62 V | met | schematic |
| Reference current, at least half of 2 uA | at least 1 uA | 1.60 uA | sf_cold, 1.62 V | met | schematic |
| Gate resistance at Vmid (project row) | at most 2500 Ohm | 2014 Ohm | ss_cold | met | schematic |
| Code 0 below code 1; separation between channels | at least 60 dB | 94.5 dB; 94.1 dB | ff_hot | met | extracted core |
| Code-15 offset from vmid, every corner (project row) | within 50 mV | -10.0 mV | tt | met | extracted core |
| Operating point of every channel bench (project rows) | within 20 mV | -7.8 mV | ss_cold (pre_pm) | met | extracted core, schematic for pre_pm and settle_pm |
| Well leakage: code-15 offset, inp (project rows, gmin 1e-15) | 150 mV, 100 mV | +0.9 mV, -17.6 mV | ff_hot, ss_hot | met | extracted core with the kit's well junctions |
| Peak across each feedback element at 1 Vpp (project row) | at most 0.15 V | 0.1496 V | ff_hot | met | extracted core |
| Model gain at code 8 less the transistors' | within 0.3 dB | +0.0093 dB | ff_hot | met | model against extracted core |
| Control logic testbench failures; outputs unknown after reset | 0; 0 | 0; 0 | - | met | RTL and gate netlist |
| Router violations; setup and hold slack, slow and fast, 5 % derate | 0; 0 ns | 0; 30247 ns and 0.092 ns | fast (hold) | met | routed on sky130hd |
| Output 1 ms after a channel switch at code 15 (project row) | within 5 mV | +16.3 mV | tt | missed | extracted core |
| Output 1 ms after a code step 0 to 15 (project row) | within 5 mV | +20.2 mV | tt | missed | extracted core |
| Output 10 ms after settle release, both ramps and supplies (project row) | within 10 mV | +465 mV | tt, 1.98 V, 10 ms ramp | missed | extracted core |
| Drawn core alone, gain at 1 kHz (pre_core.toml) | 39.5 to 40.5 dB | 39.73 to 40.37 dB | sf_cold, ff_hot | met | extracted core |
| Drawn core, npc around each poly contact (kit rule licon.15, which the sign-off's DRC does not check) | at least 0.1 um | 0.100 um (run H) | gate pads | met | layout |
| Drawn core, bounding box (stretch) | no limit | 171,234 um2 | - | measured | layout |

After power-up with the sensors quiet, the power-up rows above read the channel's gain at code 15 150 ms and 1 s after ctrl releases settle, and 10 s after it at tt, and at code 1 1 s after it, on the extracted core, which carries no well junction. The powerup_well15 rows read code 15 300 ms and 1 s after the release at ss_hot and ff_hot with the kit's n-well junction on each element's well. The release rows read THD and gain at code 1 150 ms after a release with a 10 mVpp tone running. No other code or time after power-up is read by a row. Run H read preamplifier A up to 5 s after the release with the junctions at ss_hot and ff_hot (within +0.71 mV to +2.52 mV of vmid), and powerup_settle reads the output 10 ms after the release at every corner.

Every planted fault was caught in run R: a start-up injector on the wrong node (bias_startup), one unit left out of the MSB ladder leg (model_agree and chan_gain), sel captured a clock late in ctrl.sv (logic_bench), and a C2 segment drawn with five units (LVS of pre_core). The crossed corners were last run before the settle switches across the elements and the clamp twin and have not been rerun since. make crossings on commit 9741346 (doc/crossings.rst) met every row but three: at fs_cold channel A's operating point was lost at six codes of chan_gain, and vga_pm's too, and at ss_cold_plow pre_pm's operating point read -20.6 mV against its 20 mV guard.

Rows not met, with their best figures, reasons and attempts, are listed in signoff/pending, which CI prints.

## 2. Use

Two commands do all the set-up and the work on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | Runs every bench of the specification's transistor rows at tt and prints the table of rows |
| `make test` | Runs the project's own tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

Both first run .ci/setup, which installs the Debian and Python packages that the project uses (make, patch, rsync, NumPy) where they are missing, and stops if ngspice, `signoff`, the PDK, Icarus Verilog, Yosys, OpenROAD or the OpenROAD flow is absent. CI runs .ci/run, which calls .ci/setup and `make test`.

These targets are outside CI, and their results are recorded in doc/:

| Command | What it does |
|---|---|
| `make plots` | The datasheet's curves at tt (doc/channel_gain.png, preamp_noise.png, output_spectrum.png); needs matplotlib |
| `make snapshot` | The picture of the drawn core (doc/pre_core_layout.png) |
| `make model-sweeps CORNER=tt` | The model over the full band at every code and on long multi-tone records (doc/model_sweeps.rst) |
| `make crossings` | Each block's shortest bench at the six crossed corners (doc/crossings.rst) |
| `make gmid` | The device characterisation (doc/characterisation.rst); needs matplotlib |

## 3. Tools

The project needs these tools, which it does not build:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at every corner and the mismatch run, and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending. |
| ngspice with its Icarus Verilog library (ivlng) | Every simulation, through `signoff`, and the control logic inside chan_tran through d_cosim |
| The sky130A PDK under $PDK_ROOT | Device models (sky130_fd_pr, combined models), the sky130_fd_sc_hd cells |
| Icarus Verilog | The channel model, the control logic's testbench, the co-simulated logic |
| Yosys | Synthesis of the control logic |
| OpenROAD and its flow at $FLOW_HOME | Place and route of the control logic on sky130hd |
| KLayout's Python module (PYTHON_EXE) | The drawn core |
| Python 3 with NumPy | The measurement scripts in benches/ and model/, and their tests |
| GNU make, patch, rsync | The Makefile, the planted faults and the lock copy |

## 4. Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One block a file, a hand-written SPICE subcircuit |
| benches/ | ngspice decks, one for each bench of signoff/himpreamp.toml, the logic's testbench, and the measurement and plot scripts |
| layout/ | The drawn preamplifier core and its snapshot script |
| model/ | The real-number channel model, its bench, fit and sweeps |
| rtl/ | The control logic |
| flow/ | The OpenROAD flow script of the control logic and its report reader |
| signoff/ | The configurations, the locked limits and the list of open items (pending) |
| tests/ | Tests of the measurement scripts (tests/cases/ holds their inputs) and the planted faults (tests/faults/) |
| doc/ | The datasheet, the design review, the design failures, the crossed corners, the model sweeps and the device characterisation |
