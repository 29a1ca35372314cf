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

RESULTS_TABLE

Rows not met, and parts not yet built, are listed in signoff/pending with their best figures and reasons.

## 2. Use

Two commands do all the set-up and the work on a machine with the tools below:

| Command | What it does |
|---|---|
| `make` | Runs every bench of the specification's transistor rows at tt and prints the table of rows |
| `make test` | Runs the project's own tests, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make gmid` reruns the device characterisation behind doc/characterisation.rst. CI runs .ci/run, which installs what it uses and calls `make test`.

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
