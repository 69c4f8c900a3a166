hulwake front end at rest: noise at the VTC's p-well inputs and as a count, an estimate from .noise

.include ../spice/hulwake_analog.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/envdet.spice
.include ../build/netlist/gain.spice
.include ../build/netlist/tmux.spice
.include ../build/netlist/vtc.spice

.param vdd=1.8
.param lsb=31.25n
.param delta=10m

* SUPPLY
Vdda supply_a 0 {vdd}
Rdda supply_a vdda 2
Cdda vdda 0 100p

* COIL WITH NO FIELD
* The EMF source is the noise analysis' input reference.
Vemf emf 0 0 ac 1
Lcoil emf coil 1u
Rcoil coil rf_in 4.26
Ctune rf_in 0 137.5p

* TESTER PAD AND MODE
* Listen mode for the noise analysis. The delay gain runs afterwards in test mode,
* with test_sel and the tester level altered between the transients.
Vtester tester 0 0
Rpad tester pad 1k
Cpad pad 0 1p
Vsel sel_src 0 0
Rsel sel_src test_sel 1k

* RAMP RELEASE
* High at the operating point, so the ramps sit in their precharge and the noise
* analysis has a defined one. Each transient then releases them at 2 us.
* The VTC's own noise (ramp kT/C, comparator) is estimated by hand in the datasheet.
Vreset reset_src 0 dc {vdd} PWL(0 {vdd} 2u {vdd} 2.002u 0)
Rreset reset_src vtc_reset 1k

xpath vdda 0 rf_in pad test_sel vtc_reset sig_done ref_done hulwake_analog

.csparam vdd={vdd} lsb={lsb} delta={delta}

.control
set num_threads=1

* Each analysis makes a new plot, and a vector is seen only in its own, so
* the results are carried between analyses in variables.

* ZERO-FIELD P-WELL LEVEL
op
let body_zero = v(xpath.body_sig)
set body_zero = "$&body_zero"

* P-WELL NOISE
noise v(xpath.body_sig, xpath.body_ref) vemf dec 20 10 100meg
setplot noise2
let body_noise = onoise_total
set body_noise = "$&body_noise"
noise v(xpath.body_sig, xpath.body_ref) vemf dec 20 10 100k
setplot noise4
let body_noise_100k = onoise_total
set body_noise_100k = "$&body_noise_100k"

* DELAY GAIN
* The signal channel's delay, from the release to sig_done, at the zero-field
* p-well level less and plus delta, in test mode so that the tester sets it.
* The nodes are saved here, because a .save line leaves the noise analysis
* with nothing to save.
save v(vtc_reset) v(sig_done)
let sel_high = vdd
let level_low = $body_zero - delta
let level_high = $body_zero + delta
set level_high = "$&level_high"
alter vsel = $&sel_high
alter vtester = $&level_low
tran 5n 21u 0 5n
let half = vdd/2
let release = -1
let edge = -1
meas tran release when v(vtc_reset)=$&half fall=1
meas tran edge when v(sig_done)=$&half rise=1 td=2u
meas tran done_at_release find v(sig_done) at=1.9u
let delay = -1
if release gt 1.9u and edge gt release and done_at_release lt half
  let delay = edge - release
end
set delay_low = "$&delay"

alter vtester = $level_high
tran 5n 21u 0 5n
let half = vdd/2
let release = -1
let edge = -1
meas tran release when v(vtc_reset)=$&half fall=1
meas tran edge when v(sig_done)=$&half rise=1 td=2u
meas tran done_at_release find v(sig_done) at=1.9u
let delay = -1
if release gt 1.9u and edge gt release and done_at_release lt half
  let delay = edge - release
end
let delay_low = $delay_low
let delay_high = delay

* COUNT NOISE
* Estimated: the p-well noise is that of the front end at rest with the ramps
* precharged, taken over the whole band, while a conversion averages it over
* the ramp. Both channels have the same delay gain, so the count moves by the
* gain times the p-well difference, over one LSB.
let body_noise = $body_noise
if delay_low gt 0 and delay_high gt 0 and delay_low gt delay_high and body_noise gt 0
  let body_zero_mv = 1e3*$body_zero
  let body_noise_uv = 1e6*body_noise
  let body_noise_100k_uv = 1e6*$body_noise_100k
  let delay_gain = (delay_low - delay_high)/(2*delta)
  let delay_gain_us_per_v = 1e6*delay_gain
  let delay_zero_us = 1e6*(delay_low + delay_high)/2
  let count_noise_lsb = delay_gain*body_noise/lsb
  print body_zero_mv body_noise_uv body_noise_100k_uv
  print delay_zero_us delay_gain_us_per_v count_noise_lsb
else
  echo noise: no delay gain, delays $&delay_low s and $&delay_high s
end
.endc
.end
