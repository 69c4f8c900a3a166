hulwake gain stage alone with its bias cell, inputs at the detector's level, then a 4 mV differential step

.include ../build/netlist/bias.spice

.param vdd=1.8
* The detector's output level at tt (438 mV; 478 mV at ss_cold, 384 mV at ff_hot).
.param det=0.44
.param step=4m

* SUPPLY
* A 0 V source in the gain stage's supply lead reads its current alone.
Vdda supply 0 PWL(0 0 2u {vdd})
Rdda supply vdda 2
Cdda vdda 0 100p
Vsense vdda vdda_gain 0

* BIAS AND STAND-INS FOR ITS OTHER CLIENTS
* The detector's and the VTC's mirror inputs, so that every bias branch carries its current.
XMenv ib_env ib_env 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 nf=4 ad=2.32 as=3.48 pd=33.16 ps=49.74
XMvtc1 ib_vtc ib_vtc 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMvtc2 ib_vtc ib_vtc 0 0 sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias vdda 0 ib_env ib_gain ib_vtc vtrip bias
cw_ib_gain ib_gain 0 15f

* INPUTS
* Each input comes from the detector's follower: 1 Mohm for its 1/gm (0.88 Mohm at tt)
* and 2 pF for its two 22 um MIM units. Both rise with the supply, and at 60 us det_p
* steps up and det_n down by half the step each.
Vdetp src_p 0 PWL(0 0 2u {det} 60u {det} 60.1u {det + step/2})
Rdetp src_p det_p 1meg
Cdetp det_p 0 2p
Vdetn src_n 0 PWL(0 0 2u {det} 60u {det} 60.1u {det - step/2})
Rdetn src_n det_n 1meg
Cdetn det_n 0 2p

* GAIN STAGE
* Its outputs carry the top level's wire estimates.
xgain vdda_gain 0 ib_gain det_p det_n gain_p gain_n gain
Cgp gain_p 0 15f
Cgn gain_n 0 15f

.save v(gain_p) v(gain_n) v(det_p) v(det_n) i(Vsense)

.control
set num_threads=1
tran 20n 100u 0 100n

* A failed measure keeps its old value, so each starts from -1 and is tested.
* Settled before the step: 40 to 60 us; after it: 80 to 100 us. The gain is taken over
* the step that reaches the inputs.
let supply_a = -1
meas tran supply_a avg i(Vsense) from=40u to=60u
if supply_a > 0
  let supply = 1e6 * supply_a
  echo "supply_ua = $&supply"
end
let levels = vector(8)
let index = 0
foreach node gain_p gain_n det_p det_n
  foreach window 40e-6 80e-6
    let level = -1
    let window_end = $window + 20e-6
    meas tran level avg v($node) from=$window to=$&window_end
    let levels[index] = level
    let index = index + 1
  end
end
if levels[0] > 0 & levels[1] > 0 & levels[2] > 0 & levels[3] > 0 & levels[4] > 0 & levels[5] > 0 & levels[6] > 0 & levels[7] > 0
  let out_step = (levels[1] - levels[3]) - (levels[0] - levels[2])
  let in_step = (levels[5] - levels[7]) - (levels[4] - levels[6])
  let gain = out_step / in_step
  let common = 1e3 * (levels[0] + levels[2]) / 2
  let offset = 1e3 * (levels[0] - levels[2])
  echo "gain = $&gain"
  echo "common_mv = $&common"
  echo "offset_mv = $&offset"
end
.endc
.end
