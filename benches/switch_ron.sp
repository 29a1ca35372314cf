switch_ron: ladder and multiplexer gate resistance at mid-rail
* ------------------------------------------------------------------------------
* switch_ron.sp    gate on-resistance with both terminals at Vmid
* ------------------------------------------------------------------------------

* supplies
vdd    vdd    0  {vdd}

* ladder, driven 100 mV above mid-rail, both ends held at mid-rail
vin    in     0  {vdd/2 + 0.1}
vcol   col    0  {vdd/2}
vret   vret   0  {vdd/2}
xlad   in col vret g0 g1 g2 g3 en vdd 0  vga_ladder

* multiplexer, 1 uA test current into the selected column
vsum   sum    0  {vdd/2}
itest  0      col_a  1u
ishunt 0      col_b  0
xmux   col_a col_b sum sel en_a en_b vdd 0  tgmux2

* digital inputs through 1 kOhm
ven    en_s   0  {vdd}
vsel   sel_s  0  0
vg3    g3_s   0  0
vg2    g2_s   0  0
vg1    g1_s   0  0
vg0    g0_s   0  0
ren    en_s   en   1k
rsel   sel_s  sel  1k
rg3    g3_s   g3   1k
rg2    g2_s   g2   1k
rg1    g1_s   g1   1k
rg0    g0_s   g0   1k

.control
op
let high = v(vdd)
set vhigh = "$&high"

* one bit to col, then every other bit, so each leg's current is read alone
foreach bit 3 2 1 0
  alter vg0 dc = 0
  alter vg1 dc = 0
  alter vg2 dc = 0
  alter vg3 dc = 0
  alter vg{$bit} dc = $vhigh
  op
  let ron = (v(xlad.leg{$bit}) - v(col))/i(vcol)
  echo "ron_ohm = $&ron"

  alter vg0 dc = $vhigh
  alter vg1 dc = $vhigh
  alter vg2 dc = $vhigh
  alter vg3 dc = $vhigh
  alter vg{$bit} dc = 0
  op
  let ron = (v(xlad.leg{$bit}) - v(vret))/i(vret)
  echo "ron_ohm = $&ron"
end

* multiplexer series gates, channel A then channel B
op
let ron = (v(col_a) - v(sum))/1u
echo "ron_ohm = $&ron"
alter itest dc = 0
alter ishunt dc = 1u
alter vsel dc = $vhigh
op
let ron = (v(col_b) - v(sum))/1u
echo "ron_ohm = $&ron"
.endc

.end
