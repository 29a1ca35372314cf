* ------------------------------------------------------------------------------
* himpreamp.spice    two-channel implant audio front end
* ------------------------------------------------------------------------------

.include pre_core.spice
.include vga_ladder.spice
.include tgmux2.spice
.include vga.spice
.include ota_ret.spice
.include bias_bm.spice
.include midrail.spice

.subckt himpreamp in_a in_b out vmid sel g0 g1 g2 g3 settle vdd vss

* preamplifiers
xpre_a  in_a pre_a vmid settle ib_a vdd vss  pre_core
xpre_b  in_b pre_b vmid settle ib_b vdd vss  pre_core

* ladders and multiplexer
xlad_a  pre_a col_a vret g0 g1 g2 g3 en_a vdd vss  vga_ladder
xlad_b  pre_b col_b vret g0 g1 g2 g3 en_b vdd vss  vga_ladder
xmux    col_a col_b sum sel en_a en_b vdd vss      tgmux2

* VGA and return follower
xvga    sum out vmid_f ib_v vdd vss  vga
xret    vmid_f vret vret ib_r vdd vss  ota_ret

* bias and mid-rail
xbias   ib_a ib_b ib_v ib_r vdd vss   bias_bm
xmid    vmid vmid_f settle vdd vss    midrail

* wire load estimates
cw_pre_a  pre_a  vss 40f
cw_pre_b  pre_b  vss 40f
cw_col_a  col_a  vss 20f
cw_col_b  col_b  vss 20f
cw_vret   vret   vss 60f
cw_sum    sum    vss 20f
cw_out    out    vss 20f
cw_vmid_f vmid_f vss 40f
cw_vmid   vmid   vss 30f
cw_ib_a   ib_a   vss 20f
cw_ib_b   ib_b   vss 20f
cw_ib_v   ib_v   vss 20f
cw_ib_r   ib_r   vss 20f
cw_en_a   en_a   vss 30f
cw_en_b   en_b   vss 30f

.ends himpreamp
