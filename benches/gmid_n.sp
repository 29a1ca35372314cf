gmid_n: nfet_01v8 gm/ID against inversion level, and flicker noise per area
* ------------------------------------------------------------------------------
* gmid_n.sp    nfet_01v8 gm/ID and flicker characterisation
* ------------------------------------------------------------------------------

* ---- devices, W = 20 um, VDS = VDD/2 ------------------------------------------
vd    d    0  {vdd/2}

vg1   g1   0  0 ac 1
vm1   d    d1 0
XN1   d1   g1 0 0  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
hout1 out1 0  vm1 1

vg2   g2   0  0 ac 1
vm2   d    d2 0
XN2   d2   g2 0 0  sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
hout2 out2 0  vm2 1

vg3   g3   0  0 ac 1
vm3   d    d3 0
XN3   d3   g3 0 0  sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
hout3 out3 0  vm3 1

vg4   g4   0  0 ac 1
vm4   d    d4 0
XN4   d4   g4 0 0  sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
hout4 out4 0  vm4 1

.control
set wr_singlescale
set wr_vecnames
set lengths = ( 0.5 1 2 5 )
set names   = ( l0p5 l1 l2 l5 )
set sweeps  = ( gmid_n_l0p5.dat gmid_n_l1.dat gmid_n_l2.dat gmid_n_l5.dat )
set spectra = ( noise_n_l0p5.dat noise_n_l1.dat noise_n_l2.dat noise_n_l5.dat )
set width   = 20

op
let top = 2 * v(d)
set top = "$&top"

* ---- gm/ID sweeps -------------------------------------------------------------
* The noise runs are biased at 100 nA per square, found on each sweep.
foreach k 1 2 3 4
  set name = $names[$k]
  dc vg$k 0 $top 2m
  let id = i(vm$k)
  let density = id * $lengths[$k] / $width
  let gmid = deriv(id) / id
  wrdata $sweeps[$k] density gmid
  meas dc vg_bias find v(g$k) when density=100n cross=last
  meas dc gmid_at_1n find gmid when density=1n cross=last
  meas dc gmid_at_100n find gmid when density=100n cross=last
  meas dc gmid_at_1u find gmid when density=1u cross=last
  meas dc density_at_gmid20 find density when gmid=20 cross=last
  let density_na = 1e9 * density_at_gmid20
  echo "gmid_n_at_1na_per_sq_$name = $&gmid_at_1n"
  echo "gmid_n_at_100na_per_sq_$name = $&gmid_at_100n"
  echo "gmid_n_at_1ua_per_sq_$name = $&gmid_at_1u"
  echo "idsq_n_at_gmid20_na_$name = $&density_na"
  alter vg$k dc = $&vg_bias
end

* ---- input-referred noise -----------------------------------------------------
* Flicker is the spectrum at 1 kHz less the white floor at 100 kHz, scaled by
* sqrt(W*L) to one square micron. Points 30 and 50 of the sweep are 1 kHz and
* 100 kHz.
foreach k 1 2 3 4
  set name = $names[$k]
  noise v(out$k) vg$k dec 10 1 100k
  setplot previous
  let vn_um = inoise_spectrum * sqrt($width * $lengths[$k])
  wrdata $spectra[$k] vn_um
  let sv_1k = inoise_spectrum[30]
  let sv_100k = inoise_spectrum[50]
  let flicker = 1e9 * sqrt(sv_1k^2 - sv_100k^2) * sqrt($width * $lengths[$k])
  let floor = 1e9 * sv_100k
  echo "flicker_n_1khz_nv_um_$name = $&flicker"
  echo "white_n_nv_$name = $&floor"
end
.endc

.end
