.. ------------------------------------------------------------------------------
.. characterisation.rst    gm/ID and flicker noise of the core devices
.. ------------------------------------------------------------------------------

=====================================
himpreamp device characterisation
=====================================

1. Conditions
=============

The OTAs of the channel are sized by gm/ID on sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8. Each device is 20 um wide in two fingers, at L = 0.5, 1, 2 and 5 um, with its source and body tied and |VDS| = VDD/2. The gate is swept from 0 to VDD in 2 mV steps, and gm is the derivative of the drain current along the sweep. The inversion level is ID/(W/L), in amperes per square.

The figures are from the PDK's schematic-level SPICE models, with no extraction, at the two corners below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
   * - tt
     - tt
     - 1.8 V
     - 27 C
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C

2. gm/ID
========

.. figure:: gmid.png

   gm/ID against inversion level, tt solid and ss_cold dashed.

The nfet reaches gm/ID of about 26 at tt and 29 at ss_cold in weak inversion, almost independent of L. It stays above 20 up to about 400 nA per square at tt, which is the bound for an input pair that must keep gm/ID above 20. The table gives the nfet figures at tt, with ss_cold in parentheses.

.. list-table::
   :header-rows: 1

   * - L (um)
     - gm/ID at 1 nA/sq
     - gm/ID at 100 nA/sq
     - gm/ID at 1 uA/sq
     - ID/(W/L) at gm/ID 20 (nA)
   * - 0.5
     - 26.0 (28.4)
     - 22.2 (23.9)
     - 16.9 (17.7)
     - 373 (552)
   * - 1
     - 26.4 (28.9)
     - 22.7 (24.4)
     - 17.2 (18.1)
     - 432 (620)
   * - 2
     - 26.2 (28.7)
     - 22.9 (24.8)
     - 17.6 (18.7)
     - 504 (741)
   * - 5
     - 26.4 (28.9)
     - 23.0 (24.9)
     - 17.4 (18.5)
     - 496 (714)

The pfet leaves weak inversion at far lower currents per square. Its gm/ID falls below 20 at about 2 nA per square and then holds a plateau near 17 to 18 from 10 to 200 nA per square. A pfet input device at 11 uA and gm/ID above 20 would need a W/L of several thousand. The table gives the pfet figures at tt, with ss_cold in parentheses.

.. list-table::
   :header-rows: 1

   * - L (um)
     - gm/ID at 1 nA/sq
     - gm/ID at 100 nA/sq
     - gm/ID at 1 uA/sq
     - ID/(W/L) at gm/ID 20 (nA)
   * - 0.5
     - 22.1 (21.9)
     - 16.8 (18.2)
     - 10.5 (10.9)
     - 2.4 (2.4)
   * - 1
     - 22.4 (22.3)
     - 16.9 (18.3)
     - 10.5 (11.1)
     - 2.7 (2.8)
   * - 2
     - 21.6 (21.4)
     - 17.1 (18.5)
     - 10.5 (11.1)
     - 1.9 (2.0)
   * - 5
     - 20.7 (20.5)
     - 17.0 (18.5)
     - 10.5 (11.1)
     - 1.4 (1.3)

3. Flicker noise
================

.. figure:: flicker.png

   Input-referred noise density scaled by sqrt(W*L), at 100 nA per square, tt solid and ss_cold dashed.

Each device is biased at 100 nA per square for .noise, and its input-referred spectrum is scaled by sqrt(W*L) to one square micron. The flicker figure at 1 kHz is the spectrum there less the white floor at 100 kHz, taken in quadrature. The white floor does not scale with area, so the long devices flatten earlier in the figure. The input-referred noise of a device of area A follows as the figure divided by sqrt(A). For example, an nfet of 320/5 um (1600 um2) gives about 25 nV/sqrt(Hz) at 1 kHz. The table gives the flicker figure in nV*um/sqrt(Hz) at 1 kHz.

.. list-table::
   :header-rows: 1

   * - L (um)
     - nfet, tt
     - nfet, ss_cold
     - pfet, tt
     - pfet, ss_cold
   * - 0.5
     - 888
     - 863
     - 367
     - 346
   * - 1
     - 942
     - 914
     - 440
     - 417
   * - 2
     - 964
     - 930
     - 482
     - 457
   * - 5
     - 989
     - 957
     - 515
     - 488

Note that the pfet has about half the nfet's flicker per unit area in this model set, but the pfet's lower gm/ID makes it the weaker choice for the input pair.

4. Runs
=======

The figures were made by the testbenches gmid_n and gmid_p under ``signoff sim`` at tt and ss_cold, on the schematic-level models. Each run writes its sweeps (gmid_n_l1.dat and so on) and spectra (noise_n_l1.dat and so on) into its own run folder, and benches/plot_gmid.py reads them from there and draws both figures. doc/gmid.png and doc/flicker.png are generated files: ``make gmid`` makes them again.
