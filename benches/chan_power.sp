chan_power: channel supply power with a tone
* ------------------------------------------------------------------------------
* chan_power.sp    mean supply power, code 1, 10 mVpp at 1 kHz
* ------------------------------------------------------------------------------

.include channel.spice
.option gmin=1e-13

* ---- supply ------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- sensors -------------------------------------------------------------------
vsa src_a 0 dc 0 sin(0 5m 1k)
vsb src_b 0 dc 0

* ---- controls -----------------------------------------------------------------
vg0  g0d  0 {vdd}
vg1  g1d  0 0
vg2  g2d  0 0
vg3  g3d  0 0
vsel seld 0 0
vset setd 0 0

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0 10p

.tran 2u 2m
.meas tran supply_ua avg par('-1e6*i(vdd)') from=1m to=2m
.meas tran power_uw param='supply_ua*vdd'

.end
