* ------------------------------------------------------------------------------
* vga.spice    VGA amplifier with resistive feedback
* ------------------------------------------------------------------------------

.include ota_vga.spice

* The feedback is a subcircuit of its own, so that the phase-margin bench can
* open the loop at the OTA output on this very netlist.
.subckt vga_feedback sum out vss

* feedback resistor, 16 units
XRF0  sum   f1    vss  sky130_fd_pr__res_high_po w=0.35 l=200                           $ Rf, 16 units of 200 kOhm
XRF1  f1    f2    vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF2  f2    f3    vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF3  f3    f4    vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF4  f4    f5    vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF5  f5    f6    vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF6  f6    f7    vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF7  f7    f8    vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF8  f8    f9    vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF9  f9    f10   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF10 f10   f11   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF11 f11   f12   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF12 f12   f13   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF13 f13   f14   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF14 f14   f15   vss  sky130_fd_pr__res_high_po w=0.35 l=200
XRF15 f15   out   vss  sky130_fd_pr__res_high_po w=0.35 l=200

* feedback capacitor
XCF   sum   out         sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF, 100 kHz corner

* wire load estimates
cw_f1   f1   vss 1f
cw_f2   f2   vss 1f
cw_f3   f3   vss 1f
cw_f4   f4   vss 1f
cw_f5   f5   vss 1f
cw_f6   f6   vss 1f
cw_f7   f7   vss 1f
cw_f8   f8   vss 1f
cw_f9   f9   vss 1f
cw_f10  f10  vss 1f
cw_f11  f11  vss 1f
cw_f12  f12  vss 1f
cw_f13  f13  vss 1f
cw_f14  f14  vss 1f
cw_f15  f15  vss 1f

.ends vga_feedback

.subckt vga sum out vmid_f ib vdd vss

xota  vmid_f sum out ib vdd vss  ota_vga
xfb   sum out vss                vga_feedback

.ends vga
