* ------------------------------------------------------------------------------
* powerup.spice    channel and logic from a supply ramp, ADC load
* ------------------------------------------------------------------------------

* A deck sets code, the sensor A tone (amplitude, start, phase) and includes
* this file. The supply ramps from 0 V in 10 us with no initial condition.
* Reset falls at 1 ns and rises at 20 us; settle then falls on the 34th falling
* clock edge, at 1.0615 ms, and the code is loaded on the next one.
.include channel.spice
.include logic.spice
.option gmin=1e-13

* ---- supply ramp -------------------------------------------------------------
vdd vdd 0 pwl(0 0 10u {vdd})

* ---- sensors: A toned, B quiet ---------------------------------------------------
vsa  src_a 0 dc 0 sin(0 {amplitude} 1k {tstart} 0 {phase})
vsb  src_b 0 dc 0

* ---- ADC sample clock --------------------------------------------------------------
* It stops after 36 periods. The logic's outputs do not change after the code is
* loaded and no analog node sees the clock, so the long runs keep their time step.
vclk clk 0 pulse(0 {vdd} 28.25u 10n 10n 2u 31.25u 36)

* ---- logic inputs --------------------------------------------------------------------
vq0   q0d   0 {vdd*(code - 2*floor(code/2))}
vq1   q1d   0 {vdd*(floor(code/2) - 2*floor(code/4))}
vq2   q2d   0 {vdd*(floor(code/4) - 2*floor(code/8))}
vq3   q3d   0 {vdd*(floor(code/8) - 2*floor(code/16))}
vqsel qseld 0 0
vrst  rstd  0 pwl(0 {vdd} 1n {vdd} 11n 0 20u 0 20.01u {vdd})

* ---- ADC load ------------------------------------------------------------------
radc out adc 1k
cadc adc 0 10p
