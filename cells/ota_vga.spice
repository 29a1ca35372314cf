* ------------------------------------------------------------------------------
* ota_vga.spice    two-stage Miller OTA of the VGA
* ------------------------------------------------------------------------------

.subckt ota_vga inp inn out ib vdd vss

* bias mirror
XMR   ib    ib    vss   vss  sky130_fd_pr__nfet_01v8  w=4  l=2   nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 2 uA reference
XMT   tail  ib    vss   vss  sky130_fd_pr__nfet_01v8  w=8  l=2   nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87  $ 2x mirror, 4 uA tail
XMS   out   ib    vss   vss  sky130_fd_pr__nfet_01v8  w=40 l=2   nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45  $ 10x mirror, output sink

* input pair
XM1   d1    inn   tail  vss  sky130_fd_pr__nfet_01v8  w=80 l=2   nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9  $ 160 um2 for 0.5 mV sigma, gm/ID 24
XM2   o1    inp   tail  vss  sky130_fd_pr__nfet_01v8  w=80 l=2   nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9  $ 160 um2 for 0.5 mV sigma, gm/ID 24

* active load
XM3   d1    d1    vdd   vdd  sky130_fd_pr__pfet_01v8  w=16 l=4   nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 64 um2 at low gm/ID, d1 0.44 V at ss_cold
XM4   o1    d1    vdd   vdd  sky130_fd_pr__pfet_01v8  w=16 l=4   nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 64 um2 at low gm/ID, d1 0.44 V at ss_cold

* output stage
XM6   out   o1    vdd   vdd  sky130_fd_pr__pfet_01v8  w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ width for the least systematic offset

* Miller compensation
XRZ   o1    zc    vss        sky130_fd_pr__res_high_po w=0.35 l=5    $ 6 kOhm nulling
XCC   zc    out              sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF, GBW 2 MHz

* wire load estimates
cw_tail  tail  vss 5f
cw_d1    d1    vss 5f
cw_o1    o1    vss 10f
cw_zc    zc    vss 5f

.ends ota_vga
