chan_gain: channel gain at every code, both channels
* ------------------------------------------------------------------------------
* chan_gain.sp    channel gain, mute and separation at 1 kHz
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

.param b0=1 b1=0 b2=0 b3=0 bsel=0 aca=1 acb=0

* ---- supply ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- sensors -------------------------------------------------------------------
vsa src_a 0 dc 0 ac {aca}
vsb src_b 0 dc 0 ac {acb}

* ---- controls -----------------------------------------------------------------
vg0  g0d  0 {b0*vdd}
vg1  g1d  0 {b1*vdd}
vg2  g2d  0 {b2*vdd}
vg3  g3d  0 {b3*vdd}
vsel seld 0 {bsel*vdd}
vset setd 0 0

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0 10p

.control
save out vmid xdut.pre_a xdut.pre_b xdut.vmid_f

* operating point against vmid
op
let op_pre_a = 1000*(v(xdut.pre_a) - v(vmid))
let op_pre_b = 1000*(v(xdut.pre_b) - v(vmid))
let op_vmid_f = 1000*(v(xdut.vmid_f) - v(vmid))
echo "op_dev_mv = $&op_pre_a"
echo "op_dev_mv = $&op_pre_b"
echo "op_dev_mv = $&op_vmid_f"

* the loop's vectors belong to no analysis
setplot const

* codes 1 to 15, channel A then B
foreach channel 0 1
  foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let value = $code
    let bit0 = value - 2*floor(value/2)
    let bit1 = floor(value/2) - 2*floor(value/4)
    let bit2 = floor(value/4) - 2*floor(value/8)
    let bit3 = floor(value/8)
    let other = 1 - $channel
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    alterparam b3 = $&bit3
    alterparam bsel = $channel
    alterparam aca = $&other
    alterparam acb = $channel
    reset
    ac lin 1 1k 1k
    let gain = real(vdb(out))
    let error = gain - 40 - 20*log10(value)
    echo "gain_err_db = $&error"
  end
end

* offset at code 15, channel A
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam bsel = 0
alterparam aca = 1
alterparam acb = 0
reset
op
let offset = 1000*(v(out) - v(vmid))
echo "out_offset_mv = $&offset"

* separation: channel A selected, tone on B
ac lin 1 1k 1k
let selected = real(vdb(out))
set selected = $&selected
alterparam aca = 0
alterparam acb = 1
reset
ac lin 1 1k 1k
let leaked = real(vdb(out))
let separation = $selected - leaked
echo "separation_db = $&separation"

* mute: code 0 against code 1
alterparam b1 = 0
alterparam b2 = 0
alterparam b3 = 0
alterparam aca = 1
alterparam acb = 0
reset
ac lin 1 1k 1k
let coded = real(vdb(out))
set coded = $&coded
alterparam b0 = 0
reset
ac lin 1 1k 1k
let muted = real(vdb(out))
let mute = $coded - muted
echo "mute_db = $&mute"
.endc

.end
