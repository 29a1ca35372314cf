.. ------------------------------------------------------------------------------
.. crossings.rst    results at the crossed corners
.. ------------------------------------------------------------------------------

==============================
himpreamp crossed corners
==============================

1. Run
======

``make crossings`` runs each block's shortest bench (pre_ac, pre_pm, vga_pm, ret_pm, switch_ron, bias_start and chan_gain) once at the six crossed corners of benches/crossings.toml, outside CI. The table below is its run on commit 9741346, with the input clamp, on the extracted preamplifier core and the schematics of the other blocks. The corners are ss at 0 C and 1.98 V (ss_cold_hv), ss at 0 C and 1.62 V with passives low (ss_cold_plow), ff at 0 C and at 70 C with 1.62 V and passives low (ff_cold_lv, ff_hot_lv), ff at 70 C and 1.98 V with passives high (ff_hot_phigh), and fs at 0 C and 1.62 V with passives high (fs_cold). sf at 0 C and 1.62 V is a corner of the sign-off (sf_cold).

2. Results
==========

The table gives each row's worst figure over the six corners, as signoff sim printed it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Status
   * - Preamplifier mid-band gain at 1 kHz, from the sensor source, each preamplifier
     - at least 39.5, at most 40.5
     - 40.309
     - dB
     - ff_hot_lv
     - met
   * - Preamplifier low -3 dB corner, each preamplifier
     - at most 20
     - 0.92761
     - Hz
     - ss_cold_hv
     - met
   * - Preamplifier high -3 dB corner, each preamplifier
     - at least 20000
     - 32211
     - Hz
     - ff_hot_phigh
     - met
   * - Channel gain error against 40 dB + 20log10(code), codes 1 to 15, each channel
     - at least -0.7, at most 0.7
     - -86.535
     - dB
     - fs_cold
     - missed
   * - Preamplifier OTA phase margin in its own loop, each preamplifier
     - at least 55
     - 92.618
     - deg
     - ss_cold_plow
     - met
   * - VGA OTA phase margin in its own loop at gain 1, with the ADC load
     - at least 55
     - 69.96
     - deg
     - ss_cold_plow
     - met
   * - Reference current after slow and fast supply ramps, against its on-state operating point
     - at least -10, at most 10
     - -0.059643
     - %
     - ff_cold_lv vdd=1.62
     - met
   * - Each ladder and multiplexer gate's resistance with both ends at Vmid
     - at most 2500
     - 2349.5
     - Ohm
     - fs_cold
     - met
   * - Reference output current, at least half its designed 2 uA
     - at least 1
     - 1.5996
     - uA
     - fs_cold vdd=1.62
     - met
   * - Code 0 below code 1 at 1 kHz
     - at least 60
     - 93.396
     - dB
     - ff_cold_lv
     - met
   * - Separation between channels at 1 kHz, code 15
     - at least 60
     - 92.976
     - dB
     - ff_cold_lv
     - met
   * - Output offset from the mid-rail at code 15, channel A, every corner
     - at least -50, at most 50
     - -809.6
     - mV
     - fs_cold
     - missed
   * - Return follower phase margin in its own loop, codes 0 and 15
     - at least 55
     - 65.79
     - deg
     - ff_hot_lv
     - met
   * - Preamplifier outputs and vmid_f against vmid at the operating point of pre_ac
     - at least -20, at most 20
     - 1.3881
     - mV
     - fs_cold
     - met
   * - Preamplifier outputs and vmid_f against vmid at the operating point of chan_gain
     - at least -20, at most 20
     - 1.3881
     - mV
     - fs_cold
     - met
   * - Preamplifier outputs and vmid_f against vmid at the operating point of pre_pm
     - at least -20, at most 20
     - -20.616
     - mV
     - ss_cold_plow
     - missed
   * - Preamplifier outputs and vmid_f against vmid at the operating point of vga_pm
     - at least -20, at most 20
     - -393.67
     - mV
     - fs_cold
     - missed
   * - Preamplifier outputs and vmid_f against vmid at the operating point of ret_pm
     - at least -20, at most 20
     - 1.9615
     - mV
     - fs_cold
     - met
   * - Return follower loop gain at 1 Hz, codes 0 and 15, each channel
     - at least 40
     - 61.054
     - dB
     - ss_cold_plow
     - met

3. Failures
===========

At fs_cold the operating point of channel A is lost at nine codes of chan_gain, ngspice falls back to a transient operating point, and those codes read about -88 dB, while channel B holds. vga_pm loses its operating point there too, and its loop gain then never falls through 0 dB. Starting guesses for the drawn core's inner nets by their extracted names did not help. Every other row is met at every crossed corner.

Three later attempts were run on chan_gain at fs_cold alone, on commit 1263209 (``signoff sim benches/crossings.toml chan_gain --corner fs_cold``, with the deck edited by hand for the second and third):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Codes of channel A lost
     - Kept
   * - Starting guesses at the VGA's nodes (sum, out, vret, col_a, col_b) in benches/channel.spice
     - 6 of 15 (codes 4 to 9)
     - yes; vga_pm's own guesses also mend its operating point at sf_cold
   * - As the first, with 1000 Newton iterations (itl1) in place of 300
     - 11 of 15
     - no
   * - As the first, at gmin 1e-12 in place of 1e-13
     - none; gain error -0.33 dB worst, code-15 offset -18.3 mV
     - no, because a larger gmin moves the simulated leakage further from the junctions it stands in for

A rerun of ``make crossings`` on commit d629c06, with the settle switches on inp and inn as nfets alone, met every row of chan_gain at fs_cold (gain error -0.324 dB worst, operating point within 0.92 mV, code-15 offset -15.1 mV). vga_pm still lost its operating point there (-104 mV to -263 mV off vmid after ngspice's transient fallback), so its margin was not measured. The closest figure was pre_pm's operating point at ss_cold_plow, -19.6 mV against 20 mV.

In the run of section 2, with the input clamp, channel A's operating point is lost again at six codes of chan_gain at fs_cold (codes 5, 8, 9, 10, 11 and 15 read -67.8 dB to -86.5 dB, and the code-15 offset -809.6 mV), while channel B holds at every code. vga_pm loses its operating point there as before (-393.7 mV), so the margin that it prints at fs_cold rests on a wrong operating point and is not a measurement. pre_pm's operating point at ss_cold_plow reads -20.6 mV, just outside its 20 mV guard. Two attempts on chan_gain at fs_cold, with its run deck edited by hand, lost the same codes: starting guesses of 0.15 V at both clamps' gates, and the same with guesses of 0 V at in_a, in_b and the replicas' enable nodes. The cases stay in signoff/pending (crossings).
