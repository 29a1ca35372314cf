.. ------------------------------------------------------------------------------
.. design_failures.rst    design failures met and their fixes
.. ------------------------------------------------------------------------------

=========================
himpreamp design failures
=========================

Each note gives a failure met while the design was built, its cause and its fix. Every figure comes from a single-bench run of ``signoff sim`` at the corner named, made while the block was designed, on the schematic netlists for notes 1 to 18 and on the extracted core from note 19 on, unless it names a commit's CI run or run 4 (the first cut's whole sign-off run).

1. Pseudo-resistor with its wells on the outer terminals
========================================================

The first pseudo_res element had each pfet's gate, source and n-well on its outer terminal. One half then always sits at zero gate drive with no forward junction, so the element was practically open and the feedback stack nodes floated to 0 V in the operating point. Both wells now sit on the shared drain node, so either polarity conducts through one diode-connected pfet and one forward source-to-well junction.

2. Preamplifier mirror load out of headroom at ss_cold
======================================================

A 4/2 pfet mirror load (three in parallel) of ota_pre needed 1.24 V of source-gate voltage, because the pfet threshold is near 1 V, and starved the input pair's headroom at ss, 0 C and 1.62 V. The load is now 10/1 (six in parallel), which keeps the drop under 1.1 V there.

3. Preamplifier OTA unstable at unity gain
==========================================

With a 3 pF Miller capacitor and a nulling resistor of 3 um of res_high_po, the zero flattened the gain and the phase at the crossing was -190 degrees. The settle switches run the OTA at unity gain, so this mattered. The Miller capacitor is now 6 pF (30 MIM units) and the resistor 2 um long.

4. VGA OTA output sink too strong
=================================

The first ota_vga output sink (12 mirror units, 24 uA nominal) drew 28 uA because of its drain voltage, which put the OTA at 34 uA. It is now 10 units, and the OTA draws 29 uA at tt.

5. Reference current moved with the supply
==========================================

Without cascodes, drain-induced barrier lowering in the 8x nfet of bias_bm moved the reference by 3.5% from 1.62 V to 1.98 V. nfet cascodes brought this to about 1%. The first pfet mirror (2/8) ran too close to the rail, with a 1.3 V source-gate drop, and was resized to 8/4.

6. Operating point lost at ss_cold
==================================

With gmin at 1e-15 S the operating point did not converge at ss, 0 C. ngspice fell back to a transient operating point, which left the pseudo-resistor nodes far from mid-rail (vmid_f at 0.24 V, the output at a rail). The same deck with gmin at 1e-13 S converges to the mid-rail solution. Every channel bench now sets gmin to 1e-13 S and carries mid-rail starting guesses (channel.spice). gmin then sets the simulated low corner at tt and below (see the datasheet note in the design review, R13). The distortion benches also dropped reltol=1e-4, under which the same failure returned at ss_cold.

7. Well leakage through the pseudo-resistors
============================================

With the kit's nearest junction model (the deep n-well diode, sky130_fd_pr__model__parasitic__diode_ps2dn) on each element's well, the preamplifier's inp fell 66 mV below vmid at tt and to 0.07 V at ss_hot, while the output stayed near vmid. The element carries less current than its own well leaks. Moving the wells to vdd takes the well leakage off the element, but then the source and drain junctions to the well leak more than the element carries, and every stack node went to vdd. The diodes are left out of pseudo_res, so this case is still open: it needs an element whose conductance is set by a bias and dominates the leakage (signoff/pending).

8. Output step after the settle switches open
=============================================

The power-up bench holds settle for 1 ms after the supply ramp. When the switches open, their charge moves the preamplifier output by about 3.6 mV, and the pseudo-resistors take far longer than 10 ms to recover, so at code 15 the channel output is 66 mV to 181 mV away from its operating point 10 ms later at tt (up to 241 mV at ss_cold in run 4). A first attempt with 0.15 um switches cut the late error at tt to 10 mV but doubled the first step. The row stays open (signoff/pending). Charge cancellation between the two switches (the reference decoupling matched to the capacitance at inn) or a staged release is the next step.

9. Phase-margin benches on copies of the netlists
=================================================

pre_pm and vga_pm first rebuilt the preamplifier network and the VGA feedback from copied lines, so that the loop could be opened at the OTA output. The copy of the VGA feedback had lost the wire loads of the resistor string, and vga_pm read 77.9 degrees at tt where the cell gives 78.1 degrees. A copy would also have gone on measuring an old design after any change to the cell. The network of pre_core (pre_network) and the feedback of vga (vga_feedback) are now subcircuits of their own cells, and the benches open the loop between the cell's own OTA and its own network.

10. Well junctions and gmin in the schematic
============================================

With the kit's n-well junction (sky130_fd_pr__model__parasitic__diode_ps2nw) on every pseudo-resistor well and gmin at 1e-13 S, gmin across each junction drew 90 fA out of each well, far more than the junction leaks below 70 C. At tt and the cold corners that put 0.13 V to 0.5 V of DC across the feedback elements, and chan_thd read 15.3 % at tt and 9.8 % at ss_cold (single-bench runs of the schematic on the core branch, commit 4f5892d). The drawn core now stands in every channel bench, and its extracted netlist carries no well junction, as Magic extracts none. The leakage case is judged by well_leak alone, at gmin 1e-15 and the hot corners, with the kit's junction hung on each extracted well net. On the extracted core chan_thd reads 0.018 % to 0.022 % at every corner.

11. Filtered mid-rail drawn down by its own wells
=================================================

vmid_f sat behind four pseudo-resistor elements whose wells leaked to the substrate (the junctions' gmin in simulation), so it fell 304 mV at tt, and the VGA put the code-15 output at the rail. vmid_f is now filtered by one back-to-back pair whose well, and the settle switch's bodies, sit on vmid itself. Every junction on vmid_f is then at zero bias, and vmid_f stays within 3 uV of vmid at every corner (schematic, commit c53abd9).

12. Operating point lost at the cold corners once the VGA left saturation
==========================================================================

With the output no longer at the rail, the last gmin step of the operating point failed at one code at ss_cold and five at sf_cold, and ngspice fell back to a transient operating point, so those codes read about -80 dB. More Newton iterations (itl1 of 300 in chan_gain, chan_step and ret_pm, 1000 in vga_pm) fixed it. The operating-point rows now print both preamplifier outputs and vmid_f against vmid in every channel bench, so a fall-back of this kind fails a row.

13. Settle loop unstable with the larger mirror load
====================================================

With the 40/4 mirror load, settle_pm read 0.3 degrees at tt: the switch resistance into the 25 pF at inn, with the load's mirror pole near 2 MHz, left no phase. Wider switches moved the crossing further into that pole. The nulling resistor of ota_pre is now 45 um of res_high_po, a zero near 1 MHz, with small settle switches, and settle_pm reads 51.7 degrees or more at every corner.

14. Reference inner-node switches and the cold operating point
==============================================================

Switches on the reference chain's inner nodes, with bodies on vmid, tied those nodes to vmid through their junctions' gmin, which the feedback chain's inner nodes could not match, so the output railed at ss_cold and sf_cold. The reference chain instead carries a copy of the C2 segments, which hold its inner nodes with inp through the supply ramp. A later trial put the same switches on both chains' inner nodes (commit beb38a3 with six more switch pairs, drawn and matched by LVS): the release kicked the preamplifier output by 17 mV and the steady operating point of power_up was lost at tt, so it was dropped.

15. A long minimum-width nfet has no usable model
=================================================

An nfet of 0.42/20 um for the release ramp failed in the ss model bin (a negative channel-length modulation parameter). Two 0.42/8 um devices in series take its place.

16. Reference segment on vmid bypassed the pseudo-resistors
===========================================================

The reference chain's segments first ran from vmid to inp, so 0.2 pF carried vmid's ripple straight past the elements onto the 20 pF at inp, and pre_psrr fell to 45.8 dB at tt (extracted core, commit 2201622 before the fix). The first segment then ended on inp, so the segments closed on inp at both ends, and pre_psrr read 62.8 dB or more at every corner. Since note 32 the first segment ends on vss, which keeps vmid's ripple off the chain as well.

17. Pseudo-resistor noise at ff_hot
===================================

At L = 0.27 um the eight elements gave 1.19 uVrms at ff_hot (estimate beside .noise, schematic), over the project's 0.8 uVrms row, shared almost equally among them. The elements are now 0.42/0.5 um, which reads 0.34 uVrms at ff_hot on the extracted core and keeps the low corner at 0.26 Hz.

18. Pseudo-resistor conductance on the extracted core
=====================================================

The noise estimate first read each element's conductance from its devices' operating-point parameters by instance name. The extracted netlist renumbers devices, so the names no longer exist. Each chain ends on a gate with no DC path, so a current driven across one element returns through that element alone, and pre_noise now takes the conductance as the real part of the admittance across the element at 1 uHz. With the earlier 0.27 um elements at tt, this gave 0.115 uVrms on the extracted core, where the device parameters had given 0.116 uVrms on the schematic.

19. Layout rule failures met while drawing the core
===================================================

KLayout's deck and Magic's full rules found these, each mended in layout/pre_core.py: two risers of one net 0.9 um apart whose via2 arrays merged into an over-long cut (risers of one net are now at least 1 um apart unless they share an x); inn led out on met3 0.7 um from a dummy's capm (bottom plates now rise by via3 and leave on met5); n-diffusion in the 20 um pair rows over 15 um from a p-tap (a substrate tap now runs between the rows); cut arrays rounded edge by edge to 0.165 um and 0.175 um cuts (arrays are now placed in whole nanometres); and a p-tap's implant over a neighbouring n-well (tap bars stop short, and p groups are 4 um apart). LVS also found inn shorted to vss where a spare C1 position became a corner dummy on inn's exit unit, and the reference chain's inner nodes left unpinned once the chain gained capacitors.

20. Gain of the drawn core near the upper limit
===============================================

With the first placement of the final cells, the extracted gain at ff_hot was 40.42 dB, within 0.1 dB of the limit, because the wider switch block had pushed the feedback chain 100 um away from its capacitor exits. The switches are now split into a T-switch block and a release-ramp block, the chain sits under its exits, and the gain reads 40.37 dB at ff_hot with C1 at 124 units.

21. VGA OTA systematic offset
=============================

With the long mirror load of the new ota_vga, an output device of 24/0.5 um left 0.56 mV to 0.67 mV of systematic offset, which code 15 multiplies by 16. At 16/0.5 um it is 0.26 mV to 0.41 mV (vga_offset, schematic).

22. Open: output after power-up
===============================

The drawn core left the feedback chain's inner nodes about 37 mV to 60 mV below vmid at the end of the supply ramp, because they have capacitance to the substrate and to in that the C2 segments do not hold, and the elements take seconds to pull them back. Switches on the inner nodes to vmid (note 14), switches on the wells and a gmin of 1e-15 were tried and did not close it. The settle switches across the elements (note 31) now hold the inner nodes through the ramp. powerup_settle is met in 4 of its 20 cases, and its worst case is the 10 ms ramp at tt and 1.98 V, where the preamplifier sits 16.3 mV off its operating point 10 ms after release (within 5.4 mV after the 10 us ramps), which code 15 multiplies to 244 mV (run M of the README, commit 6af0880, extracted core). The row stays in signoff/pending.

23. Open: step rows
===================

chan_step compares the output 1 ms after a step (code 0 to 15, then channel A to B at code 15) with a separate operating point of the new state. At tt the step rows miss, and the attempts were:

- reltol 1e-4 and then 3e-4 in place of 1e-3, which lost the operating point at the cold corners. With the settle switches of note 31, reltol 1e-4 loses it at tt as well.
- abstol 1e-15 in place of 1e-12 (commit 4d51a2d, option changed by hand), which left step_code at -11.1 mV and step_sel at -9.8 mV at tt, so the miss is not the solver's tolerance on the femtoampere currents of the pseudo-resistor nodes.

A rerun of chan_step at tt by hand on commit b17cd4e (extracted core), printing both preamplifier outputs, places the miss. Through the transient both preamplifiers hold their DC within 0.01 mV across each step. The separate operating points of the three states place preamplifier A at +0.74, -0.26 and -0.13 mV and preamplifier B at +0.51, +0.85 and -0.63 mV against vmid, and a starting guess on the two outputs alone moves the first by 0.11 mV and 0.23 mV. The preamplifier's DC at tt is therefore resolved to about 1 mV by the operating point, and code 15 multiplies that. On commit b17cd4e step_code read -15.0 mV at tt and +6.3 mV at sf_cold, and step_sel -17.2 mV at tt (0.86 mV in run K). With 1000 Newton iterations and starting guesses at the wells (note 31), run M reads step_code -5.8 mV at tt and +6.8 mV at sf_cold, and meets step_sel at every corner (+2.99 mV at tt), although the channel and the steps are the same. step_code stays in signoff/pending.

24. Voltage across the element at the output, on the drawn core
================================================================

The exits of the C2 segments' top plates ran down on met5 over three rows of C1, whose top plates are the in net, and every inner node of the feedback chain had about 30 fF to in and vss against 0.84 pF of segment. The element at the output then took about 12 % more than a quarter of the swing, and pr_swing read 0.1507 V at ff_hot (limit 0.15 V). The C2 block now sits one row lower in C1's array, so each exit crosses two C1 units instead of three. chan_thd at ff_hot reads 0.1486 V and pre_ac 39.73 to 40.36 dB at sf_cold and ff_hot (commit 6e3f580, extracted core), and signoff/pre_core.toml still ends SIGNOFF PASS.

25. Operating point of vga_pm at sf_cold
========================================

With the VGA's loop broken at its OTA output, the operating point of vga_pm at sf_cold failed gmin and source stepping and fell back to a transient one, leaving both preamplifier outputs 128 mV to 181 mV off vmid. Starting guesses for the preamplifier's nodes and 1000 Newton iterations did not help. Starting guesses of vdd/2 at the VGA's own nodes (sum, out, the OTA output, vret and both ladder columns) mend it: op_vga_pm reads 0.93 mV and vga_pm 74.2 degrees at sf_cold (commit f540c5f, extracted core). The same guesses in the channel benches' shared netlist leave chan_gain unchanged at sf_cold and ss_cold (commit 1263209) and shrink the operating-point loss at the crossed corner fs_cold from nine codes to six.

26. Spread of the code-15 offset
================================

offset_spread missed by 16 mV (mean minus three sigma -166 mV over the 25 samples at tt, CI run on commit 635d0e9). The preamplifier's output spread with about 3 mV sigma, and code 15 multiplies it by 15. Reruns of samples 2, 10, 17 and 18 of that run by hand on its extracted netlist, printing the preamplifier's inner nodes, found the cause in the feedback chain's DC drop. With mismatch the output of sample 18 sat 6.1 mV below inn, without it 0.5 mV above, while ota_pre's own input offset was 0.37 mV. The pfet half of S2 leaked from inn to x, which is held at vmid, against the chain's own conductance, which raised the DC gain of the OTA's offset to about ten. The attempts were:

- ota_vga resized for 0.74 mV sigma (note 21), which made its share small and left the row missed.
- chan_gain at gmin 1e-14, which lost the operating point at ss_cold and sf_cold at every code (commit d429251, option changed by hand).
- S2 as an nfet alone. By hand on the four samples the preamplifier output moved from 7.40, -2.72, 4.46 and -6.79 mV to 0.39, 0.41, 1.42 and 0.56 mV, and an nfet dummy in the pfet's place made it worse (8.52 to -12.22 mV). On commit 7169797 (drawn and matched by LVS) chan_gain over the 25 samples at tt gave -126.6 mV and +59.8 mV, but the CI run on commit ef29a38 failed three rows that had been met: well_offset read -862 mV at ff_hot, because inp kept two leaking junctions to vmid and inn only one; tran_dc read -59 mV at ff_hot, because the release of S2N was no longer balanced on inp; and pre_pm lost its operating point at ss_cold.

The fix kept is both switches as nfets alone, S2 on inn and XSIN on inp, so that both inputs see the same junctions and the same release charge (commit 5b4472b). By hand the four samples read 2.04, 2.02, -0.12 and -4.37 mV. chan_gain over the 25 samples at tt gives -82.9 mV and +76.1 mV (sigma 26.5 mV), and offset_all reads +10.5 mV at tt. well_offset reads -4.7 mV at ff_hot, pre_pm 93.2 degrees at ss_cold, and tran_dc -4.4 mV at tt and -2.2 mV at ff_hot (single-bench runs on commit 5b4472b, extracted core).

27. Open: sensor signal at the release of settle
================================================

With the sensor tones running through settle, chan_tran's output DC read +159 mV and +394 mV at tt after the logic released settle. C1 holds the source's value at the instant of release, so the preamplifier keeps 100 times that value as a DC offset, which decays only through the pseudo-resistors (seconds at tt and below). A live sensor of 10 mVpp at power-up can leave up to 0.5 V at the preamplifier output, which clips the output at the higher codes until it decays. chan_tran now starts its tones at zero phase at 1.25 ms, after the release ramp. The channel itself is not changed, and the datasheet states the limitation. The input clamp of note 30 mends the channel itself.

28. Standard cells inside the transistor run
============================================

ctrl's gate netlist on the kit's cells inside chan_tran released settle after 17 clocks instead of 34 at gmin 1e-13, because ngspice stepped across the master-slave handover of the flip-flops in one step and dropped counts. Breakpoints every 0.5 ns on the clock edges made the cells count correctly, but chan_tran then took 15 min a corner against 1 min without the logic. chan_tran runs the same gate netlist through d_cosim in Icarus Verilog instead (92 s at tt). Four traps of that set-up were met: after a separate op command the logic kept its first outputs through the transient, so the operating-point guard now reads the transient's first point; a reset held low from time 0 was never seen, so it now falls at 1 ns; an adc_bridge with two thresholds read the clock's edge as unknown and set every flip-flop unknown, so it has one threshold at vdd/2; and Icarus's $isunknown gave wrong answers on a concatenation of nets, so the testbench uses a reduction XOR.

29. Datasheet curves
====================

The first noise deck saved only its DC nodes, and ngspice stopped with "no data saved for Noise analysis", so plot_noise saves every node before .noise as pre_noise does. chan_thd15 keeps two periods, so its spectrum has 500 Hz bins in which the window's skirt of the fundamental (-81 dBV at 2 kHz) lies above the second harmonic (-89 dBV). plot_spectrum runs the same circuit over ten periods, and the plot script removes the mean before the window, whose skirt would otherwise read about -75 dBV at 2 kHz.

30. Input node left charged by settle
=====================================

While settle was high the T-switch held inn near vmid, and nothing held in, the node between the sensor's 100 pF and C1. The supply ramp lifted in by about 190 mV through C1, and in then drained through the sensor's own 100 GOhm with a time constant of about 12.5 s, which the loop integrated on C2. With the sensors quiet, preamplifier A read +186 mV 100 ms after release and +890 mV 1 s after, and the power-up rows read -85.6 dB at code 15 (150 ms) and -53.0 dB at code 1 (1 s). A 10 mVpp tone whose peak fell in the release left its instantaneous value on C1 as well, and release_thd read 63.0 % at code 1 150 ms later (single-bench runs at tt on commit a353c62, extracted core). The channel benches had not shown it, because they start from an operating point or read within milliseconds of the release.

The fix holds in at vss, its DC after release, and lets it go slowly. Ten nfet fingers of 0.42/4 um (XMC) clamp in, with their junctions at zero bias. XMCP holds their gate at vdd until rp is most of the way up, after the T-switch has opened, and the gate's 8 pF then discharges through one finger of the same size (XMCR). A diode discharging a capacitor passes a current that falls as 1/t, so the clamp's conductance falls as 1/t and in's time constant stays about the time since release (1.04 times it at tt, schematic). in's DC then follows the source's mean through the release. The attempts before it were:

- A 0.42/0.15 um clamp against a replica of two 0.42/8 um devices in series and 2 pF. in froze 3.7 mV off at the live release and the preamplifier sat 458 mV high, because the thresholds of the two lengths differ and the conductance ratio fell far below W/L. Equal devices mend it.
- XCT of 4 pF: the preamplifier was still 18 mV off 16 ms after the live release, against -13 mV with 8 pF.
- XMCP of 0.42/1 um: its leakage into the gate at ff_hot put the clamp's own corner at about 0.9 Hz and its noise near 1.3 uVrms. At 0.42/4 um the clamp's estimate reads 0.92 uVrms at ff_hot.

All three were single-bench runs on the schematic. With the 8 pF clamp, in's mean settled 0.12 mV above vss under the 10 mVpp tone and the preamplifier's mean 13 mV below vmid, because a device in weak inversion conducts more when its drain goes below its source than above it, and in's mean moves until the clamp carries no net current. The offset grows with the square of the input. .noise does not see the clamp's conductance, so pre_noise estimates its noise beside .noise as it does each element's. With the default 20 Newton iterations the operating point of power_up at tt and 1.98 V fell back to a transient one once the clamp was in, so the channel benches give Newton 300.

After the fix, the power-up rows read +0.011 dB (tt) to -0.361 dB (sf_cold) at code 15 and -0.300 dB to +0.343 dB at code 1, and release_live 0.020 % to 0.027 % and -0.303 dB to +0.340 dB (single-bench runs at the five corners on commit 4a846d9, extracted core). What remains after power-up is the inner-node drift of note 22: preamplifier A moves by up to +36.8 mV 150 ms after release and +74.7 mV 1 s after at ff_hot, so at code 15 a 0.9 Vpp output clips there 150 ms after release (THD 1.9 %, gain +0.17 dB).

31. Feedback chain's inner nodes left off by the supply ramp
============================================================

With in clamped (note 30), the drift of note 22 was what remained after power-up. At code 15 the output reached the rail for seconds. 1 s after release preamplifier A was +74.7 mV off vmid at ff_hot and the code-15 gain error read -8.98 dB (THD 58.5 %). At tt it was +64.6 mV 10 s after release and the gain error -7.52 dB (single-bench runs of powerup_gain15_1s and powerup_gain15_10s on commit 126556b, extracted core). powerup_gain15 read at 150 ms, before the drift peaks, and powerup_gain1 at code 1, so no earlier row showed it.

The fix puts a settle switch across each element of both chains. It is a 0.42/0.15 um pfet from a to b with its body on the element's own well and its gate on rp, so while settle is high out, fb1 to fb3 and inn are joined, and so are vmid, ref1 to ref3 and inp. rp rises over the release ramp, so the switches open slowly with the T-switch, and their junctions repeat the element's own in the same well. Two trials came first, on the extracted core of commit 4444bf5 with the devices added to its netlist by hand:

- One 0.42/0.15 um pfet from a to b, as drawn now. powerup_gain15_1s read +0.32 dB at ff_hot, +0.02 dB at tt, -0.31 dB at ss_hot, -0.36 dB at sf_cold and -0.35 dB at ss_cold, with preamplifier A between -7.1 mV (ff_hot, 10 ms after release) and +3.3 mV (sf_cold) from 10 ms to 1 s.
- Two 0.42/0.5 um pfets, from a to the well and from the well to b, which also set the wells. The gain held, but the release left preamplifier A 20 mV to 29 mV high at tt, ss_cold and sf_cold, because the larger gates put more charge on the chain and on the small wells. It was dropped.

On the drawn core (commit b17cd4e, single-bench runs) powerup_gain15_1s reads +0.34 dB at ff_hot and powerup_gain15_10s +0.03 dB at tt, with preamplifier A within -5.7 mV to +1.1 mV of vmid over the 10 s.


The first CI run with the switches (run L of the README, commit b17cd4e) failed chan_gain_mismatch (-67.6 dB at sample 14) and offset_spread (-580 mV), because the operating point fell back to a transient one in 10 of the 25 mismatch samples, at one to four codes each, and the transient one railed the output. The same samples converge without the switches. By hand on the failing samples, 0.42/0.5 um switches still lost it in three samples, 2000 Newton iterations with 50 gmin and source steps lost it at 16 to 18 codes, and 100 iterations at more codes. Starting guesses at vdd/2 on the elements' wells, with 300 iterations, left 6 samples with one fallback each (one of them railed), and with 1000 iterations samples 3, 12 and 16 converged at every code. The channel benches now carry both (benches/channel.spice). In run M (commit 6af0880) no operating point of any mismatch sample or corner falls back, chan_gain_mismatch reads -0.009 dB to +0.092 dB and offset_spread -66.0 mV and +78.8 mV.


32. Inputs drifting apart after power-up when the element wells leak
====================================================================

The settle switches of note 31 leave both chains' inner nodes at vmid at the release. With the kit's n-well junction on each element's well (the well_leak rows' setting, gmin 1e-15), the wells leak more at 70 C than the elements carry, so after the release the inner nodes sag towards their own DC, tens of millivolts below vmid, over seconds. The feedback chain's nodes sagged further and faster than the reference chain's: 1 s after release at ss_hot fb1 to fb3 sat at -48.0, -44.7 and -29.6 mV and ref1 to ref3 at -18.9, -25.2 and -19.8 mV. The reference chain's first segment closed on inp, where the feedback chain's ends on the output that the loop holds, so the two chains did not sit alike. Preamplifier A fell to -46.1 mV 0.6 s after release at ss_hot, and at code 15 powerup_well15_300ms read -2.86 dB at ss_hot (THD 22.6 %) and -1.66 dB at ff_hot, and powerup_well15_1s -2.81 dB at ss_hot (commit 179b734, extracted core with the junctions). The power-up rows of note 31 run the extracted core, which carries no well junction, and the well_leak rows read the operating point only, so neither showed it.

Two changes were made, each run at ss_hot and ff_hot on the extracted core with the junctions:

- The reference chain's first segment XCRa ends on vss, as XC2a ends on the held output, and the reference chain is drawn in the feedback chain's order from the OTA input so that rp couples alike into both. That cost supply rejection (pre_psrr 59.1 dB at sf_cold), and CN, three units from inn to vss in C1's ring of dummies, brings it back (61.2 dB; six units gave 63.9 dB but a larger drift). powerup_well15_300ms read -0.279 dB (ss_hot) and +0.355 dB (ff_hot) and powerup_well15_1s -0.289 dB and +0.353 dB, but the powerup_well15_1s deck run to 3 s without its tone left preamplifier A -21.7 mV off vmid 2.5 s after release at ss_hot and -21.0 mV 2 s after at ff_hot. While the clamp holds in, C1 counts at inn in full and not in series with the sensor, so at slow times inn carries about 5.6 pF more than inp, and equal leakage moves inp faster.
- A clamp twin on inp: XCX from inp to a node ins, and XMCS from ins to vss with its gate on the clamp's gate, 1/20 of the clamp as XCX is of C1 and the sensor, so ins lets go as in does and inp carries the same slow capacitance as inn. With the devices added to the extracted netlist by hand, the same 3 s runs stayed within 2.1 mV of vmid with 26 units and 0.42/8 um, 1.9 mV with 26 units and two 0.42/4 um in series, 2.2 mV with 30 units and 0.42/7 um, and 1.9 mV (ss_hot) and 1.0 mV (ff_hot) with 30 units and 0.42/8 um, which is drawn.

The first drawing put XMCS in the clamp's block, so the ins track ran beside inp under the signal risers and carried 1.8 fF from inn and 0.6 fF from out onto inp through XCX. pre_gain rose to 40.41 dB and pr_swing to 0.15016 V at ff_hot. XMCS now has a block of its own under XCX's exit, with a short ins track between vmid and ref1, and the feedback chain's block moves 37.5 um right with CD's wider array, since the longer fb tracks had raised the gain by a further 0.05 dB. On the drawn core (commit e88cea9) pre_gain reads 40.372 dB and pr_swing 0.14956 V at ff_hot, and pre_psrr 61.30 dB at sf_cold. powerup_well15_300ms reads -0.267 dB (ss_hot) and +0.371 dB (ff_hot) and powerup_well15_1s -0.267 dB and +0.372 dB, with preamplifier A between +0.51 mV and +2.52 mV of vmid from 10 ms to 1 s. The powerup_well15_1s deck run to 5 s without its tone holds it between +0.71 mV and +2.52 mV (at 1 s, ss_hot), and at +1.32 mV (ss_hot) and +1.19 mV (ff_hot) 5 s after release. The twin's conductance adds noise at inp, which pre_noise counts with the clamp's. The powerup_well15_1s deck with pre_core's schematic in place of the extracted core, each element carrying its own junction as cells/pseudo_res.spice defines it, holds preamplifier A between -0.73 mV and +3.41 mV of vmid from 10 ms to 1 s after the release, and reads -0.532 dB (ss_hot) and -0.019 dB (ff_hot) at code 15 1 s after it (the cells of commit 9c57b76, netlist changed by hand, tone read by tone_window.py).

The first CI run with the twin (run Q of the README, commit 801e789) met the rows of this note and every other row met before, but three. op_vga_pm lost its operating point at sf_cold: plain Newton, gmin stepping and source stepping failed, and the transient op left vmid_f 91 mV low. Starting guesses at the element wells and at ins, gminsteps, srcsteps, 5000 Newton iterations, pivrel and pivtol did not help; the same deck converged with the twin's lines taken out and failed with XCX alone on vss, so the loss rides on the matrix, not on the twin's DC. vga_pm now starts with gmin stepping (noopiter), which converges at all five corners. step_sel read +16.3 mV at tt, against +2.99 mV in run M, and step_code +20.2 mV at tt, both met at the other corners: the end state's operating point resolves the preamplifier's DC to about 1 mV (note 23), and noopiter on the tt deck gave +7.2 mV and -35.8 mV. step_sel is now in signoff/pending with step_code. In powerup_settle's worst case, tt at 1.98 V with the 10 ms ramp, the preamplifier sat 31.1 mV below its operating point 10 ms after release, against 16.3 mV in run M; after the 10 us ramp the same case reads +1.6 mV. With run Q's deck changed by hand, that case read +3.3 mV with the twin taken out, -15.3 mV with XCX on vss, -5.1 mV with 15 of XCX's units, and -29.8 mV with 15 units on two XMCS in series, so the release after the slow ramp moves with inp's capacitance by steps that no trial made smooth. The row was open before and stays in signoff/pending.


33. Contact of the nulling resistor's upper head at the poly's end
==================================================================

The upper head of the OTA's nulling resistor (res_high_po, 0.35 um wide) was drawn with the lower head's offsets measured from its own base, so its 0.19 x 2 um contact ran to the end of the poly: npc enclosed it by 0.095 um, under the 0.1 um of the kit's rule licon.15, and the poly did not enclose it at that end (a klayout.db measurement of the core drawn at commit a037bdc). The sign-off's DRC makes neither check. The upper head is now the mirror of the lower: its contact sits 0.08 um in from the poly's end and 0.175 um inside npc, and the resistor's body and pins are where they were. A klayout.db measurement of every poly contact of the core drawn at commit d23ac02, made once and not part of CI, finds each of them enclosed by npc by at least 0.100 um, the gate pads' enclosure, and by poly by at least 0.080 um.
