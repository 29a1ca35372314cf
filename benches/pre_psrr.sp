pre_psrr: input-referred supply rejection
* ------------------------------------------------------------------------------
* pre_psrr.sp    supply rejection at 1 kHz, preamplifier and channel
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

.param b0=1 b1=0 b2=0 b3=0

vdd  vdd  0  dc {vdd} ac 0
vsa  src_a   0  dc 0 ac 1
vsb  src_b   0  dc 0
vg0  g0d  0  {b0*vdd}
vg1  g1d  0  {b1*vdd}
vg2  g2d  0  {b2*vdd}
vg3  g3d  0  {b3*vdd}
vsel seld 0  0
vset setd 0  0

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0   10p

* Gains from the source and from the supply, each referred to the source. The
* channel figures are printed beside the preamplifier's and judged by no row.
.control
save xdut.pre_a out xdut.pre_b xdut.vmid_f vmid

* operating point against vmid
op
let op_pre_a = 1000*(v(xdut.pre_a) - v(vmid))
let op_pre_b = 1000*(v(xdut.pre_b) - v(vmid))
let op_vmid_f = 1000*(v(xdut.vmid_f) - v(vmid))
echo "op_dev_mv = $&op_pre_a"
echo "op_dev_mv = $&op_pre_b"
echo "op_dev_mv = $&op_vmid_f"
foreach code 1 15
  alterparam b1 = 0
  alterparam b2 = 0
  alterparam b3 = 0
  if $code = 15
    alterparam b1 = 1
    alterparam b2 = 1
    alterparam b3 = 1
  end
  reset
  alter vsa acmag = 1
  alter vdd acmag = 0
  ac lin 1 1k 1k
  let pre = mag(v(xdut.pre_a))
  let chan = mag(v(out))
  set pre = $&pre
  set chan = $&chan
  alter vsa acmag = 0
  alter vdd acmag = 1
  ac lin 1 1k 1k
  let pre_supply = mag(v(xdut.pre_a))
  let chan_supply = mag(v(out))
  if $code = 1
    let psrr_db = db($pre / pre_supply)
    echo "psrr_db = $&psrr_db"
  end
  let chan_psrr_db = db($chan / chan_supply)
  echo "chan_psrr_db = $&chan_psrr_db"
end
.endc

.end
