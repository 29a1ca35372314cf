release_live: channel distortion and gain at code 1, 150 ms after a release with the sensor live
* ------------------------------------------------------------------------------
* release_live.sp    10 mVpp from power-up, its peak in the release
* ------------------------------------------------------------------------------

* The tone runs from time 0, with its peak 65 us after settle falls at
* 1.0615 ms: 360 deg x 1 kHz x 1.1265 ms + 44.46 deg is 450 deg.
.param code=1 amplitude=5m phase=44.46 tstart=0
.include powerup.spice

.control
save out src_a settle xdut.pre_a vmid in_a
tran 5u 153.1m 0 5u
meas tran release_s when v(settle)=0.5 fall=1
let release_ms = 1000*release_s
echo "release_ms = $&release_ms"
* preamplifier A's mean over one period, against vmid
meas tran mid_end find v(vmid) at=150m
meas tran pre_10 avg v(xdut.pre_a) from=10m to=11m
meas tran pre_100 avg v(xdut.pre_a) from=100m to=101m
meas tran pre_150 avg v(xdut.pre_a) from=150m to=151m
foreach mean pre_10 pre_100 pre_150
  let pre_mv = 1000*($mean - mid_end)
  echo "pre_dc_mv = $&pre_mv"
end
set wr_singlescale
set wr_vecnames
wrdata tone.csv out src_a settle
.endc

.end
