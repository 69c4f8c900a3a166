hulwake envelope detector alone on the coil, loaded by the gain stage: zero field, then the 100 mV carrier

.include ../build/netlist/bias.spice
.include ../build/netlist/gain.spice

.param vdd=1.8

* TIMING
* The carrier starts at ton, once the gate bias has settled at every corner. Zero field
* is read over the 20 us before it and the carrier over the last 20 us.
.param ton=60u tstop=100u window=20u

* COIL
* Series L and R with Q = 20 at 13.56 MHz, tuned by Ctune. An EMF of 5.170 mV gives
* 100 mV peak at rf_in.
.param fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=137.5p emf=5.170m

* SUPPLIES
* The detector has its own source, so that its current is read apart from the bias
* cell's and the gain stage's.
Vdda sup_a 0 PWL(0 0 10u {vdd})
Rdda sup_a vdda 2
Cdda vdda 0 100p
Vdet sup_d 0 PWL(0 0 10u {vdd})
Rdet sup_d vdda_det 2
Cdet vdda_det 0 10p

* BIAS
* The VTC's mirror input stands in as the bias cell's third client.
XMvtc1 ib_vtc ib_vtc 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvtc2 ib_vtc ib_vtc 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias vdda 0 ib_env ib_gain ib_vtc vtrip bias
cw_ib_env ib_env 0 15f
cw_ib_gain ib_gain 0 15f

* FIELD
Venvelope envelope 0 PWL(0 0 {ton} 0 {ton+1n} {emf})
Bemf emf 0 V=v(envelope)*sin(6.283185307*{fcarrier}*time)
Lcoil emf coil {lcoil}
Rcoil coil rf_in {rcoil}
Ctune rf_in 0 {ctune}

* DETECTOR AND ITS LOAD
* The gain stage's outputs carry the top level's wire estimates.
xenvdet vdda_det 0 rf_in ib_env det_p det_n envdet
xgain vdda 0 ib_gain det_p det_n gain_p gain_n gain
Cgp gain_p 0 15f
Cgn gain_n 0 15f

.csparam ton={ton} tstop={tstop} window={window}
.save v(rf_in) v(det_p) v(det_n) v(gain_p) v(gain_n) i(Vdet)

.control
set num_threads=1
tran 4n $&tstop 0 4n

let zero_from = ton - window
let on_from = tstop - window
let rf_from = tstop - 2u

* A failed measure keeps its old value, so each starts from an impossible value and is
* tested. The detector's source delivers current, so its own reads negative.
let idet = 1
meas tran idet avg i(Vdet) from=$&on_from to=$&tstop
if idet < 0
  let supply_ua = -1e6 * idet
  echo "supply_ua = $&supply_ua"
end

let levels = vector(4)
let index = 0
foreach node det_p det_n
  foreach start $&zero_from $&on_from
    let level = -1
    let stop = $start + window
    meas tran level avg v($node) from=$start to=$&stop
    let levels[index] = level
    let index = index + 1
  end
end
if levels[0] > 0 & levels[1] > 0 & levels[2] > 0 & levels[3] > 0
  let det_zero_mv = 1e3 * (levels[0] - levels[2])
  let det_diff_mv = 1e3 * (levels[1] - levels[3])
  let det_level_mv = 1e3 * levels[2]
  echo "det_diff_mv = $&det_diff_mv"
  echo "det_zero_mv = $&det_zero_mv"
  echo "det_level_mv = $&det_level_mv"
end

let rf_max = -1
let rf_min = 1
meas tran rf_max max v(rf_in) from=$&rf_from to=$&tstop
meas tran rf_min min v(rf_in) from=$&rf_from to=$&tstop
if rf_max > 0 & rf_min < 0
  let rf_peak_mv = 500 * (rf_max - rf_min)
  echo "rf_peak_mv = $&rf_peak_mv"
end
.endc
.end
