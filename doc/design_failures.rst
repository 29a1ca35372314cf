.. ------------------------------------------------------------------------------
.. design_failures.rst    design failures met and their fixes
.. ------------------------------------------------------------------------------

========================
himpreamp design failures
========================

Each note gives a failure met while the first cut was designed, its cause and its fix. Every figure comes from a single-bench run of ``signoff sim`` on the schematic netlists at the corner named, made while the block was designed, unless it names run 4 (the whole sign-off run of README section 1).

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
