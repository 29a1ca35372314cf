.. ------------------------------------------------------------------------------
.. datasheet.rst    himpreamp two-channel implant audio front end
.. ------------------------------------------------------------------------------

===================
himpreamp datasheet
===================

1. Description
==============

himpreamp is a two-channel low-noise audio front end for a totally implantable cochlear implant, in SKY130 at 1.8 V. It takes two channels of a piezoelectric sensor, each a voltage source of 0.1 to 10 mVpp behind 100 pF, and drives the implant's ADC (10 pF behind a 1 kOhm switch, 32 kS/s). Each channel has a capacitive-feedback preamplifier of 40 dB. A 2:1 multiplexer passes the selected channel to a VGA of 1 to 15 V/V, set by g[3:0], and code 0 mutes. Gain and noise figures are referred to the sensor source.

The block diagram shows the signal path of each channel and the shared blocks.

::

   sensor A --100 pF--> in_a -- pre_core A -- vga_ladder A --col_a--+
                                                                    +-- tgmux2 --sum-- vga --+-- out --> ADC
   sensor B --100 pF--> in_b -- pre_core B -- vga_ladder B --col_b--+                       |
                                                                                            10 pF behind 1 kOhm
             g[3:0] --> both ladders           sel --> tgmux2          settle --> pre_core A and B, midrail

   bias_bm    2 uA to each OTA (ota_pre A and B, ota_vga, ota_ret)
   midrail    vmid = VDD/2 from a res_high_po divider, and vmid_f behind one pseudo-resistor element
   ota_ret    vret, a follower of vmid_f that takes the current of the unused ladder legs

The input capacitor C1 (124 MIM units, 24.8 pF) acts in series with the sensor's own 100 pF, and the preamplifier's feedback C2 is split into four series segments of 0.8 pF (0.2 pF in all), each across its own pseudo-resistor element. While settle is high, a clamp holds the node between the sensor and C1 at vss, its DC after release, and on release the clamp lets go as 1/t (section 2). A twin of the clamp on the OTA's non-inverting input gives it the slow capacitance that C1 gives the inverting one while the clamp holds, so that the elements' well leakage moves both inputs alike after power-up when hot (section 9.3). Each preamplifier drives its own binary-weighted res_high_po ladder. Each leg is steered between the VGA's virtual ground and vret, both held near mid-rail. No closed switch of the channel then carries the signal swing, and each leg carries the same current at any code and channel. The VGA is an inverting amplifier with a feedback resistor of 16 units, so the gain is the code.

2. Pins
=======

The pins of himpreamp are listed below. Controls are CMOS levels on vdd and vss.

=========  =========  ==========================================  ====================================================================
Pin        Direction  Level                                       Driven by or loads
=========  =========  ==========================================  ====================================================================
in_a       input      0.1 to 10 mVpp from the sensor              Sensor channel A (source behind 100 pF, 100 GOhm across it), into C1 and the input clamp
in_b       input      0.1 to 10 mVpp from the sensor              Sensor channel B, as in_a
out        output     vmid +-0.5 V (0.31 to 1.31 V at 1.62 V)     The ADC sampling capacitor, 10 pF behind a 1 kOhm switch
vmid       output     VDD/2, 150 kOhm source impedance            Driven by the divider of midrail. Nothing but a probe may load it.
sel        input      CMOS, low selects channel A                 One minimum inverter in tgmux2
g0 to g3   input      CMOS, code = g3 g2 g1 g0, code 0 mutes      Two NAND gates a pin, one in each ladder
settle     input      CMOS, high closes the settle switches       The release-ramp inverters of both pre_core and the switch of midrail
                                                                  and the input clamps
vdd        supply     1.62 to 1.98 V                              160 uA at tt, 1.8 V and 27 C
vss        ground     0 V                                         Substrate, and the nfet bodies outside the isolated p-wells
=========  =========  ==========================================  ====================================================================

Inside the IP, vmid also feeds both preamplifiers' reference chains and the settle switches, which draw no DC current. settle is held high after power-up while vdd and the reference settle (for 1 ms after the supply ramp in the power_up bench, 32 clocks of ctrl). While it is high, each pre_core clamps its in node to vss through ten 0.42/4 um nfet fingers, whose junctions sit at zero bias, so that neither the supply ramp nor the sensor's signal leaves charge on C1, and a 0.42/0.15 um pfet across each pseudo-resistor element joins the feedback chain's and the reference chain's nodes, so that the ramp leaves no charge on their inner nodes either. On release, each pre_core opens its switches over about 130 us on internal ramps, so that the loop takes up their channel charge. The clamp's gate (8 pF) then discharges through one equal finger, whose current falls as 1/t, so the clamp's conductance falls as 1/t and in's time constant stays about the time since release (1.04 times it at tt on the schematic, design failures, note 30). The low corner of the in node is therefore about 100 Hz 1.5 ms after release, 10 Hz at 15 ms and 1 Hz at 150 ms, and in's DC follows the sensor's mean through the release. Once the release has run its course, in's DC path is the sensor's own leakage and the clamp's residual conductance, 0.09 nS to 0.35 nS over the corners in run CI, which sets the preamplifier's low corner (section 10).

3. Operating conditions
=======================

The channel is specified and simulated over the conditions below.

==========================  =========================================================================
Condition                   Range
==========================  =========================================================================
Supply vdd                  1.62 to 1.98 V, 1.8 V typical
Temperature                 0 to 70 C, 27 C typical
Sensor, each channel        Voltage source behind 100 pF with 100 GOhm across it, 0.1 to 10 mVpp
Load on out                 10 pF behind a 1 kOhm switch (modelled closed throughout)
Control edges               Through 1 kOhm, 10 ns edges
Gain code                   0 (mute) and 1 to 15
==========================  =========================================================================

The sign-off corners are listed below. Passives follow the transistors. The crossed corners (ss at 1.98 V, passives against the transistors, ff hot at 1.62 V, fs cold) are run outside CI and are reported in the crossed-corner document.

=======  =======  ======  ===========  ========
Corner   Process  vdd     Temperature  Passives
=======  =======  ======  ===========  ========
tt       tt       1.8 V   27 C         typical
ss_cold  ss       1.62 V  0 C          high
ss_hot   ss       1.62 V  70 C         high
ff_hot   ff       1.98 V  70 C         low
sf_cold  sf       1.62 V  0 C          high
=======  =======  ======  ===========  ========

4. Electrical characteristics
=============================

4.1 Runs and netlists
---------------------

The figures of this section come from the runs below.

=====  ============================================================================================================
Run    What was run
=====  ============================================================================================================
CI     ``bash .ci/run`` on a clean clone of commit 9c57b76 (run R of the README), whose figures runs S, T and U on commits 17b56c2, f10f331 and c9369c7 repeat: every row at tt, ss_cold, ss_hot, ff_hot and sf_cold, the 25-sample mismatch run at tt, the planted faults and signoff/pre_core.toml
P      ``make plots`` on commit 6af0880, before the settle switches across the elements and the clamp twin: plot_gain, plot_noise and plot_spectrum at tt (section 7)
H      Single-bench runs of ``signoff sim`` named in the design failures, notes 23 to 26 and 30 to 32, and the powerup_well15_1s deck run to 5 s without its tone at ss_hot and ff_hot on commit e88cea9 (note 32)
=====  ============================================================================================================

signoff's values file labels every figure "schematic". In fact every channel bench simulates the extracted pre_core, probing its extracted net names (such as xnet_fb1), with the other blocks as hand-written schematics that carry estimated wire loads. The phase-margin benches pre_pm and settle_pm open the preamplifier's loop on its schematic. bias_start, switch_ron and vga_offset simulate schematics only. The Netlist column below says which applies. The channel benches run at gmin 1e-13 (section 10).

In the tables, a limit marked (S) is the specification's, (St) is the specification's stretch row, and (P) is a row of the project's own. Worst is the figure nearest its limit over the five corners, and Typical is the figure at tt. Where a bench prints several values (two preamplifiers, fifteen codes), the range is given.

4.2 Preamplifier
----------------

The preamplifier rows are taken from the sensor source to each preamplifier output, with the channel loaded as in section 3.

=============================================  ===================  ====================  ============  ==============  ===
Parameter                                      Limit                Worst (corner)        Typical (tt)  Netlist         Run
=============================================  ===================  ====================  ============  ==============  ===
Mid-band gain at 1 kHz                         39.5 to 40.5 dB (S)  40.37 dB (ff_hot)     40.08 dB      extracted core  CI
                                                                    39.73 dB (sf_cold)
Low -3 dB corner                               20 Hz max (S)        0.715 Hz (ff_hot)     0.213 Hz      extracted core  CI
High -3 dB corner                              20 kHz min (S)       31.6 kHz (sf_cold)    39.2 kHz      extracted core  CI
Input-referred noise, 20 Hz to 20 kHz, .noise  10 uVrms max (S)     5.73 uVrms (ff_hot)   5.36 uVrms    extracted core  CI
Pseudo-resistor noise, estimate beside .noise  0.8 uVrms max (P)    0.290 uVrms (ff_hot)  0.057 uVrms   extracted core  CI
Input clamp and twin, estimate beside .noise   none                 1.56 uVrms (ff_hot)   0.95 uVrms    extracted core  CI
Noise with both estimates in quadrature        10 uVrms max (P)     5.95 uVrms (ff_hot)   5.44 uVrms    extracted core  CI
PSRR at 1 kHz, input-referred                  60 dB min (St)       61.3 dB (sf_cold)     72.0 dB       extracted core  CI
OTA phase margin in its own loop               55 deg min (S)       93.0 deg (ss_cold)    94.5 deg      schematic       CI
Settle-loop phase margin, switch closed        45 deg min (P)       50.8 deg (ff_hot)     58.7 deg      schematic       CI
Peak across each feedback element at 1 Vpp     0.15 V max (P)       0.1496 V (ff_hot)     0.143 V       extracted core  CI
=============================================  ===================  ====================  ============  ==============  ===

The low corner is set mostly by the input clamp's residual conductance (section 10). .noise does not see that conductance, nor that of the clamp twin on inp (section 9.3), so pre_noise estimates their noise beside .noise from the conductance and the transimpedance to the output, as it does each element's. CN and the clamp twin raised .noise at ff_hot from 5.61 uVrms (run M) to 5.73 uVrms and the clamp's estimate from 0.92 uVrms to 1.56 uVrms with the twin's term, and the reference chain's first segment on vss lowered the pseudo-resistor estimate from 0.448 uVrms to 0.290 uVrms (design failures, note 32). The peak across the feedback elements is met since the C2 block sits one row lower in C1's array, with shorter exits (design failures, note 24). The settle pfets across the elements add capacitance at the inner nodes, and the peak at ff_hot rose from 0.1488 V to 0.1496 V with them.

4.3 Channel
-----------

The channel rows are taken from the sensor source to out, through the ADC load. The rows from an operating point start with settle low. The power-up and release rows ramp the supply from 0 V in 10 us with no initial condition and let ctrl's gate netlist (through d_cosim) reset the channel, hold settle for 32 clocks and load the code, with the sensor model's 100 GOhm.

================================================  ================  ====================  ===================  ==============  ===
Parameter                                         Limit             Worst (corner)        Typical (tt)         Netlist         Run
================================================  ================  ====================  ===================  ==============  ===
Gain error, codes 1 to 15, each channel           +-0.7 dB (S)      +0.368 dB (ff_hot)    +0.034 to +0.073 dB  extracted core  CI
Gain error, 25 mismatch samples at tt             +-0.7 dB (S)      +0.095 dB (no. 14)    +0.001 to +0.095 dB  extracted core  CI
Gain error after power-up, code 15, 150 ms        +-0.7 dB (P)      -0.343 dB (sf_cold)   +0.033 dB            extracted core  CI
Gain error after power-up, code 15, 1 s           +-0.7 dB (P)      -0.343 dB (sf_cold)   +0.033 dB            extracted core  CI
Gain error after power-up, code 15, 10 s at tt    +-0.7 dB (P)      +0.033 dB (tt)        +0.033 dB            extracted core  CI
Gain error after power-up, code 1, 1 s            +-0.7 dB (P)      +0.368 dB (ff_hot)    +0.073 dB            extracted core  CI
The same, code 15, 300 ms, with well junctions    +-0.7 dB (P)      +0.371 dB (ff_hot)    -                    core, wells     CI
The same, code 15, 1 s, with well junctions       +-0.7 dB (P)      +0.372 dB (ff_hot)    -                    core, wells     CI
THD, 1 kHz, 10 mVpp in, code 1                    0.5 % max (S)     0.024 % (ss_hot)      0.021 %              extracted core  CI
THD, 10 mVpp peak in the release, code 1, 150 ms  0.5 % max (P)     0.034 % (ss_hot)      0.025 %              extracted core  CI
Gain error, same run                              +-0.7 dB (P)      +0.364 dB (ff_hot)    +0.070 dB            extracted core  CI
THD, 1 kHz, 1 Vpp out, code 15                    0.5 % max (St)    0.016 % (sf_cold)     0.011 %              extracted core  CI
Tone at the ADC in a transient, each channel      +-0.7 dB (S)      +0.360 dB (ff_hot)    +0.058 to +0.061 dB  extracted core  CI
Output DC in that transient, against vmid         +-50 mV (P)       -26.1 mV (tt)         -26.1 to -10.4 mV    extracted core  CI
Code 0 below code 1 at 1 kHz                      60 dB min (P)     94.5 dB (ff_hot)      96.2 dB              extracted core  CI
Separation between channels, 1 kHz, code 15       60 dB min (P)     94.1 dB (ff_hot)      95.7 dB              extracted core  CI
Code-15 offset from vmid, channel A               +-50 mV (P)       -10.0 mV (tt)         -10.0 mV             extracted core  CI
VGA OTA phase margin, codes 1 and 0               55 deg min (S)    70.4 deg (ff_hot)     72.5 to 75.7 deg     extracted core  CI
Return follower phase margin, codes 0 and 15      55 deg min (P)    64.8 deg (ff_hot)     68.8 to 73.4 deg     extracted core  CI
Return follower loop gain at 1 Hz                 40 dB min (P)     60.0 dB (sf_cold)     63.2 to 68.2 dB      extracted core  CI
Gate resistance at vmid, ladders and multiplexer  2500 Ohm max (P)  2014 Ohm (ss_cold)    361 to 540 Ohm       schematic       CI
VGA OTA offset sigma, follower of vmid_f          1 mV max (P)      0.74 mV (25 samples)  -                    schematic       CI
Code-15 offset, mean -3 and +3 sigma, 25 samples  +-150 mV (P)      -74.1 mV, +69.7 mV    -                    extracted core  CI
================================================  ================  ====================  ===================  ==============  ===

After power-up, with the sensor quiet, the power-up rows read the gain at code 15 150 ms and 1 s after the release, and 10 s after it at tt, and at code 1 1 s after it, and a 10 mVpp tone whose peak falls in the release reads THD and gain at code 1 150 ms later. The rows marked "core, wells" run the same power-up with the kit's n-well junction on each element's extracted well, at gmin 1e-15 as the well_leak rows run, at ss_hot and ff_hot and at code 15 300 ms and 1 s after the release. No other code or time after power-up is read by a row. The settle switches across the pseudo-resistor elements hold both chains' inner nodes through the supply ramp, so preamplifier A stays between +0.11 mV (sf_cold) and +2.30 mV (tt) of vmid from 10 ms to 1 s after the release, and between +1.56 mV and +2.30 mV over 10 s at tt, in run CI, whose other power-up rows carry no well junction, since Magic extracts none. With the junctions, code 15 reads -0.267 dB (ss_hot) and +0.371 dB (ff_hot) 300 ms after the release and -0.267 dB and +0.372 dB 1 s after it, with preamplifier A between +0.51 mV and +2.52 mV of vmid over that time (run CI), so code 15 fails at no corner after power-up. These rows follow the 10 us ramp. After a 10 ms ramp at tt and 1.98 V, preamplifier A sits 31.1 mV below its operating point 10 ms after the release, which code 15 multiplies to 465 mV (powerup_settle, section 12).

4.4 Reference and start-up
--------------------------

The reference rows are taken after supply ramps of 10 us and 10 ms, at 1.62 V and 1.98 V at each corner.

=================================================  ============  =========================  ===================  =========  ===
Parameter                                          Limit         Worst (corner)             Typical (tt)         Netlist    Run
=================================================  ============  =========================  ===================  =========  ===
Reference current after the ramps, against its op  +-10 % (S)    -0.071 % (tt, 1.62 V)      -0.071 to -0.0003 %  schematic  CI
Reference output current, designed 2 uA            1 uA min (P)  1.60 uA (sf_cold, 1.62 V)  1.98 to 2.00 uA      schematic  CI
=================================================  ============  =========================  ===================  =========  ===

The start-up fault planted in bias_bm (the start-up on a wrong node) was caught by the reference row in run CI.

5. Control logic
================

The control logic (rtl/ctrl.sv) sits between the implant's controller and the channel's control pins. It captures g[3:0] and sel together in one register on the falling edge of the ADC sample clock, where the ADC ends its track and holds its sample, so that no code is applied half-changed and each new code has a whole conversion to settle. After reset it mutes the channel, selects channel A and holds settle high for 32 clocks, then releases settle and applies the captured code. Synthesised on the kit's tt Liberty it takes 30 cells (13 flip-flops) and 459 um2.

The ports of ctrl are listed below.

=========  =========  ===========================================================================
Port       Direction  Function
=========  =========  ===========================================================================
clk        input      ADC sample clock, 31.25 us, high (track) for 2 us; every register runs on its falling edge
rst_n      input      Reset, asserted low asynchronously and released through a two-flop synchroniser
g_in[3:0]  input      Requested gain code, sampled with sel_in at every falling edge of clk
sel_in     input      Requested channel, low for channel A
g[3:0]     output     Gain code to the channel, straight from flip-flops
sel        output     Channel to the channel, from the same register as g
settle     output     High from reset until the settle count ends, from a flip-flop
=========  =========  ===========================================================================

The timing after the release of rst_n is given below, in falling edges of clk.

=====================================  ===========  =================
Event                                  Edge         Time at 32 kS/s
=====================================  ===========  =================
Reset synchroniser released            2            62.5 us
settle falls (32-clock count ends)     34           1.06 ms
First captured code and channel out    35           1.09 ms
Later codes                            each edge    every 31.25 us
=====================================  ===========  =================

The settle count covers the clamped nodes, which reach vmid within tens of microseconds (the slowest is vmid_f, 22 pF behind the divider's 150 kOhm). The sensor may be live at the release: the input clamps hold in at vss through it and then let go as 1/t (section 2), so the preamplifier does not keep the sensor's value at the release. With a 10 mVpp tone the preamplifier's mean sits 8 mV to 21 mV below vmid 10 ms after the release in run CI, and by 150 ms it has moved to 55 mV below at ff_hot and 48 mV below at ss_hot (8 mV to 16 mV at the other corners). Before the settle switches across the elements it sat 1 mV to 18 mV below, which was taken as the clamp's rectification of the tone. The larger shift when hot has not been traced to its cause. In run CI, with ctrl driving the pins after a supply ramp, the channel reads within 0.37 dB of its coded gain at code 15 150 ms and 1 s after the release and at code 1 1 s after it, with the sensors quiet, and a 10 mVpp tone whose peak falls 65 us after settle falls reads 0.034 % THD at most and a gain within 0.37 dB 150 ms later, at every corner. For the first milliseconds the clamp still sets a low corner on in, about 100 Hz 1.5 ms after the release and 10 Hz at 15 ms, so tones below a few hundred hertz reach their full gain only some tens of milliseconds after the release. The output 10 ms after the release, which powerup_settle holds, is in section 12.

The checks of the logic are listed below, from run CI.

===============================================  ================  ================================================  ======================
Check                                            Limit             Result                                            Netlist
===============================================  ================  ================================================  ======================
Testbench failures (ctrl_bench, 2243 checks)     0 (S)             0                                                 RTL and gate netlist
Outputs unknown after reset                      0 (S)             0                                                 RTL and gate netlist
Router violations (ctrl_flow)                    0 (S)             0                                                 routed, sky130hd
Setup slack, slow and fast corners, 5 % derate   0 ns min (S)      30247.2 ns (slow), 30248.8 ns (fast)              routed, sky130hd
Hold slack, slow and fast corners, 5 % derate    0 ns min (S)      0.820 ns (slow), 0.092 ns (fast)                  routed, sky130hd
Planted fault (sel captured a clock late)        caught            caught by the testbench                           RTL
===============================================  ================  ================================================  ======================

ctrl_bench runs a self-checking testbench in Icarus Verilog around ctrl and the channel model. It changes g_in and sel_in from 20 ns before to 20 ns after the sampling edge, checks every clock period that the model's output follows the captured code on the captured channel, checks the mute and settle sequence after reset and after a reset asserted mid-period, and samples the outputs for unknown values every 250 ns. It runs once on the RTL and once on the gate netlist on the kit's functional cell models. ctrl_flow takes ctrl through the stock OpenROAD flow on sky130hd with the ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, and times the routed design with its extracted parasitics at both corners with a 5 % derate.

In chan_tran the same gate netlist runs through ngspice's d_cosim in Icarus Verilog, clocked by the ADC clock, reset at the start, with its inputs through 1 kOhm and 10 ns edges and its outputs on the channel's control pins. On the kit's standard cells the same run took 15 min a corner against 1.5 min through d_cosim (design failures, note 28).

6. Behavioural model
====================

model/himpreamp.sv is a real-number SystemVerilog model of the channel pair for Icarus Verilog. It is written as the channel's equations: the preamplifier's gain Cser/C2 with its loop error, its band edges as first-order poles, the VGA gain as the sum over the set bits of each leg's weight against Rf, with a correction for gate resistance and loop gain, the VGA's own pole, input-referred noise from a seeded source shaped to the white level and flicker corner of .noise, and clipping at the output levels that the transistors reach. While settle is high the model passes nothing to the preamplifier, as the input clamp does, and after the release its high-pass corner is 1/(2*pi*release_k*t) until it falls to f_low, with release_k = 1.04 taken from the schematic at tt (design failures, note 30). The model bench fits every parameter from its own block runs at its corner (the preamplifier's gain, band and noise, the ladder and VGA at codes 1 to 7, the output's clipping levels), runs the model at code 8, and compares it with the transistor channel at code 8. Codes 1 to 7 use no MSB leg, so a slip in that leg moves the transistors and not the model.

The table gives the model's agreement at code 8 in run CI, on the extracted core.

=======  ===================  ===============================
Corner   Transistors, code 8  Model less transistors, A and B
=======  ===================  ===============================
tt       58.109 dB            +0.0048 dB, +0.0086 dB
ss_cold  57.751 dB            +0.0045 dB, +0.0081 dB
ss_hot   57.786 dB            +0.0049 dB, +0.0089 dB
ff_hot   58.411 dB            +0.0052 dB, +0.0093 dB
sf_cold  57.740 dB            +0.0045 dB, +0.0081 dB
=======  ===================  ===============================

The planted fault msb_leg_unit (one of the MSB leg's two units left out) reads about -6 dB at code 8 and fails both model_agree and chan_gain in run CI. The model's sweeps over the full band at every code and on a 10 s multi-tone record at 32 kS/s, with their results, are in the model-sweep document (``make model-sweeps``, outside CI).

7. Typical performance curves
=============================

The curves below were drawn by benches/plot_sheet.py from run P, at tt, on the extracted pre_core with the other blocks as schematics. ``make plots`` makes them again. They were not drawn again for the settle switches across the elements, CN or the clamp twin, since matplotlib is not installed on the machine of run CI; at tt these moved the code-1 gain by under 0.01 dB, the high corner from 40.1 kHz to 39.2 kHz and the noise of .noise from 5.24 uVrms to 5.36 uVrms (runs M and CI).

.. figure:: channel_gain.png

   Channel A gain from the sensor source at codes 1, 2, 4, 8 and 15 (plot_gain, .ac).

At 1 kHz the gain reads 40.08 dB at code 1 and 63.56 dB at code 15, which is +0.075 dB and +0.036 dB against 40 dB plus 20log10(code), as chan_gain reads at tt. The upper -3 dB corner falls from about 40 kHz at code 1 to about 32 kHz at code 15, where the VGA's loop runs at a feedback factor of 1/16. The low corner at tt lies near 0.2 Hz, where the input clamp's residual conductance sets it (section 10).

.. figure:: preamp_noise.png

   Input-referred noise density of preamplifier A at the sensor source (plot_noise, .noise).

The density is 290 nV/sqrt(Hz) at 20 Hz, 56.5 nV/sqrt(Hz) at 1 kHz and 26.9 nV/sqrt(Hz) at 20 kHz, and flattens near 24 nV/sqrt(Hz) at 100 kHz. Flicker noise dominates over most of the band. The curve holds .noise alone, so the pseudo-resistor and input clamp terms of section 4.2 are not in it.

.. figure:: output_spectrum.png

   Output spectrum at code 15, 1 kHz and 1 Vpp, Hann window over ten periods (plot_spectrum).

plot_spectrum is chan_thd15 run over ten periods, because the two periods that chan_thd15 keeps give 500 Hz bins in which the window's skirt of the fundamental lies above the second harmonic. The harmonics read -85.3 dBV (second) and -95.2 dBV (third) against -6.0 dBV at 1 kHz. thd.py reads 0.011 % from the same record, as chan_thd15 reads at tt in run CI.

8. Power
========

The channel draws 288 uW (160 uA) at tt, 1.8 V and 27 C, against the specification's 500 uW. chan_power takes it as the mean supply current of a transient with a tone, on the extracted core (run CI). The row holds at tt alone, so no other corner was run. The split below is the design budget of the architecture, not a measurement.

============================================  =======
Block                                         Current
============================================  =======
Two preamplifier OTAs, 22 uA and 30 uA each   104 uA
VGA OTA and return follower                   40 uA
Reference and its mirrors                     10 uA
Mid-rail divider                              3 uA
Total (budget)                                157 uA
============================================  =======

9. Design choices
=================

9.1 Headroom at 1.62 V
----------------------

At ss, 0 C and 1.62 V a pfet input pair leaves its tail no headroom, and a pfet reaches gm/ID of 20 only below about 2 nA per square (the device characterisation, section 2), so a pfet pair at 11 uA would need a W/L of several thousand. ota_pre therefore has an nfet pair, two 320/5 um devices at 11 uA each with gm/ID near 23. Its pfet mirror load must drop under 1.1 V of source-gate voltage at ss_cold, which set its W/L at 10 (40/4 um, six in parallel).

The channel swings 1 Vpp around vmid at both OTA outputs, from 0.31 V to 1.31 V at 1.62 V. A SKY130 transmission gate near mid-rail is tens of kOhm at ss_cold, and both halves are off over about 0.78 to 1.0 V there, so no closed switch carries the swing. Every ladder gate sits between two nodes near vmid, sized for at most 2.5 kOhm at ss_cold. The feedback pseudo-resistor stack carries the swing across four elements, each held under 0.15 V by its own C2 segment. The table gives the margins at the low-supply corners in the CI run.

=========================================  ==============  =================  =================
Row                                        Limit           ss_cold            sf_cold
=========================================  ==============  =================  =================
Preamplifier gain at 1 kHz                 39.5 dB min     39.77 dB           39.73 dB
Preamplifier high corner                   20 kHz min      32.8 kHz           31.6 kHz
Preamplifier OTA phase margin              55 deg min      93.0 deg           94.0 deg
Settle-loop phase margin                   45 deg min      56.8 deg           62.5 deg
THD at 1 Vpp out, code 15                  0.5 % max       0.011 %            0.016 %
Gate resistance at vmid                    2500 Ohm max    2014 Ohm           986 Ohm
Code-15 offset from vmid                   50 mV max       +1.7 mV            +1.5 mV
Reference output current at 1.62 V         1 uA min        1.65 uA            1.60 uA
=========================================  ==============  =================  =================

At fs, 0 C and 1.62 V the gate resistance reads 2350 Ohm, 94 % of its row (make crossings, crossed-corner document).

9.2 SKY130 flicker noise
------------------------

SKY130's nfet has about 990 nV*um/sqrt(Hz) of flicker noise at 1 kHz, scaled to one square micron, at L = 5 um (the device characterisation, section 3). Each input device has 1600 um2 of gate (320/5 um in 16 fingers), which gives about 25 nV/sqrt(Hz) a device at 1 kHz and about 4 pF of input capacitance. That capacitance and C2 add to the series capacitance of the sensor and C1 (19.9 pF), which raises the input-referred noise by their ratio, so the gate area is a trade between flicker noise and this penalty.

In the first cut the pfet mirror load (10/1 um, six in parallel, 60 um2 a side) gave 64 % of the input-referred noise power at ff, 70 C and 1.62 V, and pre_noise read 8.2 uVrms there on the schematic (the design review, section 3, C1). The load is now 40/4 um, six in parallel, 960 um2 a side at the same W/L, and the second stage was re-ratioed to it. The pfet has about half the nfet's flicker per unit area, but its low gm/ID keeps it out of the input pair.

The noise rows now read 5.36 uVrms at tt and 5.73 uVrms at ff_hot, the worst corner, on the extracted core (run CI), against the specification's 10 uVrms. The density of section 7 shows flicker noise above the white floor up to about 5 kHz.

9.3 Pseudo-resistor leakage when hot
------------------------------------

Each pseudo-resistor element is two 0.42/0.5 um pfets back to back, both n-wells on the shared middle node, with its settle pfet (0.42/0.15 um, from one end to the other) in the same well, so that the settle pfet's junctions repeat the element's own. Each element's well leaks to the substrate through the kit's n-well junction (sky130_fd_pr__model__parasitic__diode_ps2nw, 8.4 um2 with 11.6 um of edge). A well of 3 um2 leaks about 15 fA at 70 C and under 0.1 fA at 27 C, and the drawn wells are about three times that area. An element carries less current than its well leaks when hot, so three choices keep the DC of the channel at mid-rail at its operating point:

- The reference chain on inp copies the feedback chain, segments included, with its first segment on vss as the feedback chain's is on the output that the loop holds, so the two chains drop alike and the preamplifier output stays at vmid.
- vmid_f is filtered by one element whose well, and the settle switch's bodies, sit on vmid, so the junctions on vmid_f are at zero bias and nothing pulls vmid_f from vmid.
- Each settle switch on a filtered node has its bodies on vmid (the nfet in an isolated p-well), or is a T-switch held at vmid. The switches on inp and inn are nfets alone, so that both inputs see the same junctions and the same release charge. A pfet half on inn alone raised the DC gain of ota_pre's offset to about ten (design failures, note 26).

After power-up the settle switches leave both chains' inner nodes at vmid, and the wells pull them towards that DC over seconds. While the input clamp holds in, C1 counts at inn in full and not in series with the sensor, so inn then carries about 5.6 pF more than inp, and equal leakage would move inp faster than inn (design failures, note 32). A clamp twin on inp gives inp the same slow capacitance: XCX, 6 pF from inp to ins, whose far plate XMCS holds with 1/20 of the clamp on the clamp's own gate, so that ins lets go as in does. With the junctions, preamplifier A stays within 2.6 mV of vmid from 10 ms to 5 s after the release at ss_hot and ff_hot on the extracted core (section 4.3, and the powerup_well15_1s deck run to 5 s without its tone, run H), so when hot the DC takes no time after power-up to reach mid-rail that these runs resolve.

Magic extracts no well diode, so the extracted core carries none. The well_leak bench hangs the kit's junction on each extracted well net, runs at gmin 1e-15 so that the junctions and not gmin set the leakage, and is held at the hot corners, as are the power-up rows with the junctions (section 4.3). The table gives its rows, and two rows that the elements' conductance sets when hot, in run CI.

=======================================  ==============  ============  ============
Row                                      Limit           ss_hot        ff_hot
=======================================  ==============  ============  ============
Code-15 output offset, channel A         +-150 mV (P)    -0.5 mV       +0.9 mV
inp against vmid, each preamplifier      +-100 mV (P)    -17.6 mV      -17.6 mV
Preamplifier low -3 dB corner            20 Hz max       0.532 Hz      0.715 Hz
Pseudo-resistor noise estimate           0.8 uVrms max   0.227 uVrms   0.290 uVrms
=======================================  ==============  ============  ============

The low corner and the pseudo-resistor noise are taken without the junctions, at gmin 1e-13. The elements' own conductance rises when hot, and so does the input clamp's leakage, which together put the low corner at 0.715 Hz at ff_hot, far inside its row. The settle pfets' junctions in each element's well raise the element's conductance, which moved the corner from 0.561 Hz and the pseudo-resistor noise from 0.335 uVrms at ff_hot. The elements are 0.5 um long because at 0.27 um the eight elements gave 1.19 uVrms of noise at ff_hot (design failures, note 17).

10. Figures that rest on gmin
=============================

ngspice puts gmin across each junction, so a pseudo-resistor element in simulation has gmin's path in parallel with it. At gmin 1e-15 the operating point is lost at ss_cold and sf_cold, so the channel benches run at gmin 1e-13. Each element then has about 10 TOhm of gmin across it, which at 27 C and below conducts more than the device itself. The figures below rest on that path:

- The preamplifier's low corner (0.213 Hz at tt, 0.170 Hz at ss_cold and 0.118 Hz at sf_cold in run CI) is set by the input clamp's residual conductance, 0.09 nS to 0.16 nS there. At 27 C and below the clamp's gate is held by femtoamps, among them gmin times the reverse voltage across XMCP's drain junction, so in silicon the corner lies lower. At ss_hot and ff_hot the clamp's and the elements' own leakage set the corner (0.532 Hz and 0.715 Hz), and they bound the row.
- The DC of the pseudo-resistor nodes at the cold corners is held by gmin. Each channel bench prints both preamplifier outputs and vmid_f against vmid after its operating point, held within 20 mV by a row of its own. In run CI the worst is -7.8 mV (pre_pm at ss_cold). vga_pm starts its operating point with gmin stepping (noopiter), since with the clamp twin plain Newton lost it at sf_cold (design failures, note 32). The channel benches give Newton 1000 iterations and start the elements' wells at vdd/2, without which chan_gain fell back to a transient operating point in 10 of the 25 mismatch samples once the settle pfets were in (design failures, note 31).
- The leakage rows of section 9.3 run at gmin 1e-15 and at the hot corners only.

The loss of the operating point at gmin 1e-15 at ss_cold and sf_cold is listed in signoff/pending as settle_convergence.

11. Untrimmed offset
====================

The output offset is untrimmed. At code 15 it is the preamplifier's DC output error times 15 and the VGA OTA's offset times 16. The table gives the code-15 offset of channel A from vmid at each corner in run CI, against the project's 50 mV row.

=======  ========
Corner   Offset
=======  ========
tt       -10.0 mV
ss_cold  +1.7 mV
ss_hot   +1.6 mV
ff_hot   +1.8 mV
sf_cold  +1.5 mV
=======  ========

Over the 25 mismatch samples at tt (run CI) the code-15 offset has a mean of -2.2 mV and a sigma of 24.0 mV, and the samples span -42.2 mV to +51.6 mV. The mean minus and plus three sigma is -74.1 mV and +69.7 mV, inside the project's 150 mV row (offset_spread). The VGA OTA's own offset sigma is 0.74 mV (vga_offset, schematic), about 12 mV at the output. The rest is the preamplifier's DC output, which follows ota_pre's own offset through the feedback chain at DC, and which the junctions of the settle switches on inn once multiplied by about ten (design failures, note 26). A part at the three-sigma offset keeps a 1 Vpp output at code 15 inside the 0.31 V to 1.31 V range at 1.62 V with about 0.4 V of margin at each rail.

12. Rows not met
================

The rows below miss their limits in run CI, as signoff/pending lists them. Each gives its worst figure, and the corners where it is met.

==============  ==============  ============================================  ========================================================================================================================================
Row             Limit           Figure (run CI, extracted core)               Cause
==============  ==============  ============================================  ========================================================================================================================================
step_code       +-5 mV (P)      +20.2 mV (tt),                                The end state's operating point places the preamplifier's DC up to 1 mV from where the transient holds it through the step, and code 15
                                met at the other corners                      multiplies that
step_sel        +-5 mV (P)      +16.3 mV (tt),                                As step_code; met at every corner in run M of the README
                                met at the other corners
powerup_settle  +-10 mV (P)     +465 mV (tt, 1.98 V, 10 ms ramp),             The preamplifier is 31.1 mV off its operating point 10 ms after the release that follows the 10 ms ramp at tt and 1.98 V, and code 15
                                met in 1 of the 20 cases                      multiplies that
==============  ==============  ============================================  ========================================================================================================================================

In powerup_settle the preamplifier is within 9.8 mV of its operating point 10 ms after the release in every case but the worst, and within 4.8 mV after the 10 us ramps. In the worst case the release after the slow ramp moves with the capacitance on inp by steps: +3.3 mV with the clamp twin taken out, -15.3 mV with its 6 pF on vss, -31.1 mV as drawn (design failures, note 32). The settle switches across the elements hold both chains' inner nodes through the ramp (design failures, note 31), and what remains is their release and the slower ramp's own error. In step_code the preamplifiers hold their DC within 0.01 mV through the steps, and the separate operating point of the end state resolves the preamplifier's DC at tt to about 1 mV only, so the step rows move by tens of millivolts between netlists whose channel behaves the same (notes 23 and 32): with the clamp twin step_sel went from +2.99 mV to +16.3 mV at tt and step_code from -5.8 mV to +20.2 mV, while both fell under 1.7 mV at the other corners. Tighter reltol and abstol were tried on step_code, and switches on the wells and on the inner nodes to vmid and gmin 1e-15 on powerup_settle (notes 14, 22 and 23). Two further items stand open. The crossed corners have not been run since the settle switches across the elements and the clamp twin. Before them, at the crossed corner fs_cold (fs, 0 C, 1.62 V, passives high) the operating point of vga_pm was lost, and with the input clamp so was channel A's operating point at six codes of chan_gain, so neither was measured there, and at ss_cold_plow pre_pm's operating point read -20.6 mV against its 20 mV guard (crossed-corner document). The operating point is lost at gmin 1e-15 at ss_cold and sf_cold (settle_convergence, section 10).

13. Drawn core
==============

pre_core is drawn by layout/pre_core.py with klayout.db. Its bounding box is 657.05 um by 260.61 um, 171,234 um2 (core_area, run CI). The input pair is a common-centroid array of the two devices' fingers with dummy fingers at both ends. C1, the C2 segments, CN, the reference segments, the 20 pF decoupling on inp and the clamp twin's 6 pF are arrays of equal MIM units of 0.2 pF with a ring of dummies, the C2 block inside C1's array and CN in its ring, and the inn and out wires are kept apart, because every fF between them adds to C2. Both pseudo-resistor chains run in the same order from the OTA input, so that rp couples alike into their nodes. The clamp twin's nfet sits under its capacitor's exit, so that the ins track is short and no signal riser crosses it: whatever couples to ins reaches inp through the 6 pF, and a longer track beside inp raised the gain by 0.05 dB at ff_hot (design failures, note 32). The input clamp's ten fingers and its replica are equal single fingers, so that their ratio holds whatever the narrow-channel effect, and its 8 pF is an array of its own. Each pseudo-resistor element's settle pfet sits under the element's well tap, inside the same well, and the settle pfets' gates share one rp bus a chain. The other blocks are not drawn.

.. figure:: pre_core_layout.png

   The drawn pre_core (``make snapshot``).

The table gives the checks of the drawn core alone in run CI (signoff/pre_core.toml, SIGNOFF PASS).

============================================  =================  =======================
Check                                         Limit              Result
============================================  =================  =======================
DRC, KLayout and Magic decks                  no error           met
LVS against the schematic less well diodes    match              met
Gain at 1 kHz, extracted core alone           39.5 to 40.5 dB    39.73 to 40.37 dB
Output against vmid at its operating point    +-20 mV (P)        +0.08 to +0.74 mV
Planted fault (a C2 segment unit), by LVS     caught             caught
============================================  =================  =======================

The sign-off's DRC does not check the enclosure of a poly contact by npc (the kit's rule licon.15, 0.1 um) or by poly. A klayout.db measurement of every poly contact of the core drawn at commit d23ac02, made once and not part of CI, finds each of them enclosed by npc by at least 0.100 um, the gate pads' enclosure, and by poly by at least 0.080 um (design failures, note 33).
