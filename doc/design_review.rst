.. ------------------------------------------------------------------------------
.. design_review.rst    failing cases of the plan and their fixes
.. ------------------------------------------------------------------------------

=======================
himpreamp design review
=======================

1. Findings
===========

The plan was read before any design work by reviewers who had no part in it. They worked concrete cases by hand from the specification, the plan, the locked limits and the kit's model files, and ran no simulation. A second reading of the plan added S1 and S2. Figures in this table come from the whole sign-off runs of the README, section 1, unless they say otherwise. The table below gives each failing case with its severity, the fix taken into the design, and the bench or row that covers it. A row that is not met yet is in signoff/pending with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A SKY130 transmission gate at mid-rail (0.81 V) at ss, 0 C and 1.62 V is tens of kOhm, and both halves are off over about 0.78 to 1.0 V. A mux in series with the input resistor, or bypass gates in a binary feedback string, carry the 1 Vpp swing through that band, giving 0.3% to 3% THD and up to +1 dB of gain error at code 1.
     - Blocks chan_thd and chan_gain at ss_cold
     - No closed switch carries the swing. Each preamplifier drives its own binary-weighted ladder whose legs are steered between the VGA's virtual ground and vret, both near Vmid. Gates are sized at ss_cold for at most 2.5 kOhm.
     - switch_ron (project row sw_ron at every corner), chan_thd, chan_gain
   * - R2
     - A model fitted at code 1 and scaled by code read high by 21·Ron/(8R) because code 1 and code 8 both carried three bypass gates, and a slip in the middle segments could not move it.
     - Blocks model_agree at ss_cold
     - No gate is in series with the feedback. Each leg's gate error is fixed by its own leg. The model's correction is fitted on codes 1 to 7, and the model-moving fault is a slip in the MSB leg.
     - The model bench at every corner (locked row model_agree, run G), and the planted fault msb_leg_unit (one of the MSB leg's two units left out), which fails model_agree and chan_gain in run G
   * - R3
     - The node between the sensor's 100 pF and C1 touches only capacitors, so every operating point is singular. A global rshunt of 1e12 pulls the pseudo-resistor nodes and inp to about 0.16 V.
     - Blocks every preamplifier and channel row
     - The sensor model carries its own 100 GOhm leakage across the 100 pF. No bench uses rshunt.
     - Every bench's operating point at every corner. pre_noise at tt with the leakage doubled (50 GOhm) read 5.2343 uVrms against 5.2323 uVrms (commit d429251, extracted core, deck edited by hand).
   * - R4
     - At ss_hot with the capacitors high, the MIM corner costs 0.23 dB and a loop error NG/A0 at 70 dB costs 0.32 dB, giving 39.45 dB before extraction. The input pair's gate-drain capacitance also feeds the first stage's signal into inp.
     - Blocks pre_gain
     - ota_pre has A0 of at least 80 dB at ss_hot with the ladder load, inp is decoupled by at least 20 pF, and C1 centres the gain at tt.
     - pre_pm prints the loop gain at every corner, pre_ac
   * - R5
     - A NOR of g[3:0] named en was high only at code 0, so codes 1 to 15 were muted and code 0 passed.
     - Blocks every channel row
     - Code 0 sends every leg to vret, so the mute needs no enable. en means only that the ladder's channel is selected.
     - chan_gain prints mute_db (project row chan_mute, at least 60 dB)
   * - R6
     - After power-up, inp and inn reach Vmid only through pseudo-resistors, which takes seconds in simulation and up to hours in silicon. Until then the nfet pair has no tail headroom and the output sits at a rail. Every bench that starts from an operating point hides this.
     - Channel unusable after power-up
     - Settle switches across the feedback and reference pseudo-resistors, driven by settle. Their leakage when open is checked against the low corner at ff_hot.
     - power_up (project row powerup_settle), pre_ac at ff_hot
   * - R7
     - The well capacitances, not the device lengths, divide the swing along a plain pseudo-resistor stack, so the element at the output sees up to 0.47 V at 1 Vpp, conducts on the peaks and walks the output down until it clips. The kit's pfet model has no well capacitance.
     - Blocks chan_thd in silicon at 1.62 V
     - C2 is split into series capacitors, one across each stack element, and pseudo_res carries the estimated well capacitances.
     - chan_thd prints the peak across each element (project row pr_swing, at most 0.15 V)
   * - R8
     - With a dead start-up the zero state is also a DC solution, so comparing the current after a ramp with the plain operating point could pass on leakage alone. A start-up that needs two thresholds in series cannot fire at ss_cold.
     - Risks a false pass of bias_startup
     - bias_start finds the on-state with .nodeset and prints the on-state current itself. The start-up fires at ss, 0 C and 1.62 V.
     - bias_start at both supply ends (project row iref_level), the planted start-up fault
   * - R9
     - A code captured bit by bit can pass through 15 or 0 on a change from 7 to 8, and the control logic never acts in a transistor run.
     - Risks the main function once the logic exists
     - rtl/ctrl.sv captures g[3:0] and sel in one register on the falling edge of the ADC clock, and chan_tran runs its gate netlist through d_cosim, clocked and reset, inside the transistor run.
     - ctrl_bench drives bit skew from 20 ns before to 20 ns after the edge (locked rows logic_bench and logic_reset, run G); the planted fault ctrl_sel_late fails logic_bench; chan_tran with the logic at every corner (func, run G)
   * - R10
     - At code 0 the VGA runs at a feedback factor near 1 into 10 pF with less margin than at gain 1, and no bench looked there.
     - Risks ringing at mute
     - ota_vga is designed stable at unity feedback into the ADC load, with Cf across Rf. vga_pm judges code 1 and code 0.
     - vga_pm at every corner
   * - R11
     - The thermal-noise line assumed gamma 2/3, but the kit's noise model gives a weak-inversion nfet an excess factor near 1.8, so a gm1 of 70 uS gave 8 to 8.6 uVrms in all.
     - Risks pre_noise
     - gm1 of at least 240 uS at tt with about 1600 um² of gate per input device.
     - pre_noise at every corner. The one-device noise deck of the plan is not written; the characterisation in doc/ covers flicker only.
   * - R12
     - .noise cannot see the pseudo-resistors' noise. At 70 C the reference path behind 2 pF of decoupling would add 2.4 to 2.9 uVrms at the source.
     - Risks pre_noise in silicon
     - At least 20 pF of decoupling on inp, and an estimate of the pseudo-resistor term beside .noise.
     - pre_noise prints the estimate (pr_noise, at most 0.8 uVrms, 0.335 uVrms worst in README run G, extracted core)
   * - R13
     - At 27 C and below gmin makes a simulated pseudo-resistor pair about 2 TOhm against about 80 TOhm in silicon, so the low corner follows gmin.
     - Minor, misleads the datasheet
     - gmin at 1e-15 lost the operating point at ss_cold, so every channel bench sets gmin to 1e-13. The simulated low corner at tt and below is then set by gmin, and the datasheet must say so. The binding low corner is at ff_hot, where the element is far below the gmin path.
     - pre_ac at every corner. At tt, f_low reads 0.0085 Hz at gmin 1e-13 and 0.0048 Hz at 5e-14 (commit 254ba35, extracted core, deck edited by hand), so the low corner at tt and below is set by gmin, as the datasheet says. Every figure is far below the 20 Hz limit.
   * - R14
     - Unused legs shunted to VSS changed the preamplifier's DC load with code and channel by up to 5.4 uA, and at about 1.6 kOhm of output impedance a channel switch at code 15 stepped the ADC input by about 100 mV, decaying over seconds.
     - Risks func at ss_cold
     - Unused legs go to vret, a follower of vmid_f, so every leg carries the same current in both states.
     - chan_step (project rows step_code and step_sel, at most 5 mV after 1 ms)
   * - R15
     - The split C2 raises the gain by about 0.14 dB, so with C1 at 128 units ff_hot lands at the upper limit before extraction.
     - Risks pre_gain at ff_hot
     - C1 is centred with the chain term and the loop error counted.
     - pre_ac at ss_hot and ff_hot. At tt the schematic gives 39.743 dB with the split C2 and with a single 0.2 pF C2 alike, because the schematic has no capacitance on the inner nodes, and the extracted core gives 40.074 dB, about 30 fF on each inner node (commit 254ba35, schematic edited by hand for the single C2).
   * - R16
     - With the VGA's reference on the bare divider the channel's supply rejection is about 41 dB at code 1.
     - Minor
     - The VGA and ota_ret take the filtered vmid_f.
     - pre_psrr prints the channel's rejection at codes 1 and 15 beside its own figure
   * - S1
     - The pseudo-resistor wells leak to the substrate, which the MOS model does not simulate. A preamplifier's reference and feedback paths drop alike, so its output returns near Vmid, but a VGA reference without a matching drop leaves the output low by (1 + code) times the drop, about 320 mV at code 15 for 20 mV.
     - Risks clipping at 1.62 V
     - Fixed in the second cut (section 3, C4): vmid_f is filtered by one pair whose well sits on vmid, and the kit's n-well junctions are simulated in well_leak. The first cut's figures were 53 mV low at ss_cold and 66 mV low at ss_hot at code 15 (the first cut's whole sign-off run, schematic).
     - offset_all (met, +10.5 mV worst, README run G on the extracted core) and well_leak at ss_hot and ff_hot
   * - S2
     - The return follower ota_ret is a feedback amplifier with no phase-margin bench, and its load changes with code and channel. An underdamped follower shows in no 1 kHz row.
     - Risks the specification's phase-margin row
     - ota_ret gets an inn port, so its loop is closed at the top level and can be broken in a bench on the real cell.
     - ret_pm at codes 0 and 15, both channels (project row ret_pm, at least 55 degrees at every corner, met with 88 degrees or more)

2. Cases that held
==================

The reviewers also worked the following cases and found that the plan held: the output range of 0.31 V to 1.31 V at 1.62 V with an nfet pair, the preamplifier's phase margin, the high corner at ss, passive mismatch, overload at ten times the range, code and channel changes settling within a sample, the mute's feedthrough once fixed, the flicker budget, the capacitive noise penalty, slew and VGA settling, the area near 0.11 mm² for the channel, and the CPU time of the sign-off.

3. Review of the first cut
===========================

The first cut was run at the locked corners, at seven crossed corners, at gmin from 1e-13 to 1e-16 and with the kit's n-well junctions, and its repairs were read again. Its cases keep their labels (C1 to C10, S1 to S5), which are separate from those of section 1. Runs G and H are those of the README, section 1, and the figures of the first cut come from its own whole sign-off run. The table below gives each case with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The mirror load of ota_pre gave 64% of the input-referred noise power at ff, 70 C, 1.62 V (8.2 uVrms).
     - Costs 40% of the noise margin
     - Mirror load 40/4, six in parallel, second stage re-ratioed (13 units).
     - pre_noise at every corner: 5.60 uVrms at worst on the extracted core (run G)
   * - C2
     - Settle switches put junctions to vss and vdd on nodes that a pseudo-resistor holds, so vmid_f fell and code 15 made -66 mV.
     - Blocks offset_all, step_sel
     - Static switches with their bodies on vmid (nfet in an isolated p-well on deep n-well), the output-to-inn switch a T-switch. The switches on inp and inn are nfets alone (design failures, note 26).
     - offset_all met at every corner (+10.5 mV worst, run G); step_sel still missed at tt (signoff/pending)
   * - C3
     - Settle closed only the chains' ends, so inner nodes charged for seconds after release.
     - Blocks powerup_settle
     - The reference chain carries copies of the C2 segments. Switches on the feedback chain's inner nodes were tried and dropped (design failures, note 14).
     - power_up, still missed at every corner (signoff/pending)
   * - C4
     - With the kit's n-well junctions, vmid_f fell 50 mV at ss_hot and the code-15 output reached the rail.
     - Blocks chan_gain at code 15 when hot
     - vmid_f is filtered by one pair whose well, and the settle switch's bodies, sit on vmid, so every junction on vmid_f is at zero bias.
     - well_leak at ss_hot and ff_hot with the junctions on the extracted well nets (well_offset -4.7 mV, well_inp -16.0 mV, run G)
   * - C5
     - Below gmin 1e-13 the cold operating point fails and ngspice silently falls back to a transient one.
     - A silent wrong operating point can pass or fail any row
     - Every channel bench prints both preamplifier outputs and vmid_f against vmid after its operating point, held at 20 mV by a row of each bench.
     - op_* rows at every corner (-9.5 mV worst, pre_pm at ss_cold, run G); gmin 1e-15 still fails at ss_cold (signoff/pending, settle_convergence)
   * - C6
     - The code-15 offset sigma was about 73 mV, mostly ota_vga's own offset, and m= copies carried one unit's mismatch.
     - Clips a 1 Vpp output in many parts
     - ota_vga pair 80/2 and load 16/4 (0.74 mV sigma); mult equal to m on every m= copy of a kit device. The settle switches on inp and inn became nfets alone, which cut the DC gain of ota_pre's offset (design failures, note 26).
     - vga_offset met; offset_spread -82.9/+76.1 mV against 150 mV, met (run G)
   * - C7
     - ota_ret had 19 to 25 dB of loop gain into the ladders.
     - Minor
     - A two-stage Miller follower.
     - ret_loop_gain at least 40 dB (60.0 dB worst, run G)
   * - C8
     - switch_ron read 2350 Ohm at fs_cold and pre_psrr 53.6 dB at sf_cold.
     - Minor
     - sf_cold is a corner of the sign-off. A reference segment on vmid later cost 23 dB of PSRR and was moved onto inp.
     - switch_ron 2014 Ohm worst (run G), 2350 Ohm at fs_cold (make crossings); pre_psrr 63.0 dB worst (run G)
   * - C9
     - Supply dips restarted bias_bm at three corners.
     - Held
     - None.
     - None needed
   * - C10
     - chan_tran started channel B's tone at 63 degrees, a step the preamplifier stored as an offset that tone_err_db did not see.
     - Hides DC errors
     - Every tone starts at zero phase; chan_tran prints the output DC over each channel's last periods.
     - tran_dc within 50 mV (-6.1 mV worst, run G, with the logic inside chan_tran)
   * - S1
     - A settle switch from the output to inn with bodies on either side forward-biases on the swing.
     - Would block chan_thd
     - T-switch: out, S1 (bodies on the rails), x held at vmid, S2 (bodies on x).
     - chan_thd 0.022 % and chan_thd15 0.014 % worst (run G)
   * - S2
     - The ps2nw junction is not in the combined library and would enter the drawn core's LVS source.
     - Would stop CI or LVS
     - cells/nwell_junction.spice wraps the kit's model; the LVS source is made without the junction subcircuit.
     - pre_core.toml LVS match (run G); well_leak
   * - S3
     - Real well leakage drops vmid_f below the preamplifier output.
     - Blocks code-15 swing when hot
     - As C4.
     - As C4
   * - S4
     - The settle loop (ota_pre at unity gain through the switch into 24 pF) had 12 to 16 degrees.
     - Would block power-up
     - A 45 um nulling resistor and small switches; a new bench opens that loop.
     - settle_pm at least 45 degrees (52.1 degrees worst, run G)
   * - S5
     - Every added settle switch adds release charge.
     - Would block powerup_settle
     - Release ramps of about 150 us made inside the cell, complementary halves; the remaining error is a drift of the inner nodes, not the release.
     - power_up, still missed (signoff/pending)

4. Faults found after the drawn core
====================================

P1 to P4 were found in whole-channel runs from power-up, with the sensor model's 100 GOhm, ctrl driving the control pins and the ADC load, which no bench of the earlier rows made. P5 breaks a rule of the kit that the sign-off's DRC does not check. The fix of each is in the design failures, notes 30 to 33.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Settle held inn, not in: the supply ramp lifted in 190 mV, and its drain through the sensor railed the preamplifier within a second.
     - Gain fails after power-up
     - settle clamps in to vss, released as 1/t
     - powerup_gain15, powerup_gain1
   * - P2
     - C1 kept a live sensor's value at the release; 10 mVpp clipped code 1 (THD 63 % at tt).
     - THD and gain fail after a release
     - As P1; in's DC follows the source's mean
     - release_thd, release_gain
   * - P3
     - The ramp left the feedback chain's inner nodes 40 mV to 60 mV low; 1 s after release code 15 railed (-8.98 dB at ff_hot).
     - Gain fails for seconds
     - A settle pfet across each element, body on its well
     - powerup_gain15_1s, powerup_gain15_10s
   * - P4
     - With well junctions at 70 C the feedback chain's inner nodes sagged faster than the reference's; code 15 lost 2.9 dB 300 ms after release.
     - Gain fails for seconds when hot
     - XCRa on vss; clamp twin on inp
     - powerup_well15_300ms, powerup_well15_1s
   * - P5
     - The nulling resistor's upper contact ran to the poly's end: npc enclosed it by 0.095 um, under licon.15's 0.1 um.
     - Breaks a rule of the kit
     - Upper head drawn as the lower head's mirror
     - A klayout.db measurement made once, not in CI (note 33)
