hulwake test multiplexer alone: p-wells on the gain outputs, then on the tester level and ground

.param vdd=1.8
* The gain outputs under the 100 mV carrier at tt (125 mV common level, 104 mV apart,
* gain bench) and the tester's top level.
.param signal=0.18 reference=0.07 tester=0.25

* SUPPLY
* A 0 V source in the multiplexer's supply lead reads its current alone.
Vdda supply 0 {vdd}
Vsense supply vdda 0

* INPUTS
* Each gain output comes through its load string (two 2.87 Mohm high-po units in series),
* the tester level through its pad.
Vgp src_p 0 {signal}
Rgp src_p gain_p 5.7meg
Vgn src_n 0 {reference}
Rgn src_n gain_n 5.7meg
Vtest tester 0 {tester}
Rpad tester test_in 1k
Cpad test_in 0 1p

* SELECT
* The transient starts from the operating point in normal mode, so that the p-wells need
* not charge through the load strings first. Test mode follows at 50 us.
Vsel test_sel 0 PWL(0 0 50u 0 50.1u {vdd})

* MULTIPLEXER
xtmux vdda 0 test_sel gain_p gain_n test_in body_sig body_ref tmux

* P-WELL LOADS
* Each p-well as the VTC schematic draws it: the 30 um MIM decoupling capacitor (about
* 1.9 pF), 46 fF of junction to the deep n-well on the supply and 10 fF of wire. The
* junction's leakage is stood in for by 100 Gohm from the supply (18 pA), well above what
* a p-well of that size leaks at 70 C.
Cds body_sig 0 1.9p
Cjs supply body_sig 46f
Cws body_sig 0 10f
Rjs supply body_sig 100g
Cdr body_ref 0 1.9p
Cjr supply body_ref 46f
Cwr body_ref 0 10f
Rjr supply body_ref 100g

.csparam signal={signal} reference={reference} tester={tester}
.save v(body_sig) v(body_ref) v(gain_p) v(gain_n) v(test_in) i(Vsense)

.control
set num_threads=1
tran 20n 100u

* A failed measure keeps its old value, so each starts from -1 and is tested.
* Normal mode is read from 30 to 50 us, test mode from 80 to 100 us.
let supplies = vector(2)
let index = 0
foreach window 30e-6 80e-6
  let current = -1
  let window_end = $window + 20e-6
  meas tran current avg i(Vsense) from=$window to=$&window_end
  let supplies[index] = current
  let index = index + 1
end
if supplies[0] > 0 & supplies[1] > 0
  let supply_normal_ua = 1e6 * supplies[0]
  let supply_test_ua = 1e6 * supplies[1]
  let supply_ua = supply_normal_ua
  if supply_test_ua > supply_ua
    let supply_ua = supply_test_ua
  end
  echo "supply_ua = $&supply_ua"
  echo "supply_normal_ua = $&supply_normal_ua"
  echo "supply_test_ua = $&supply_test_ua"
end

* Levels are read against the source that each p-well should follow: the gain outputs'
* sources in normal mode, the tester level and ground in test mode.
let levels = vector(4)
let index = 0
foreach window 30e-6 80e-6
  foreach node body_sig body_ref
    let level = -1
    let window_end = $window + 20e-6
    meas tran level avg v($node) from=$window to=$&window_end
    let levels[index] = level
    let index = index + 1
  end
end
if levels[0] > -0.5 & levels[1] > -0.5 & levels[2] > -0.5 & levels[3] > -0.5
  let body_sig_normal_mv = 1e3 * levels[0]
  let body_ref_normal_mv = 1e3 * levels[1]
  let body_sig_test_mv = 1e3 * levels[2]
  let body_ref_test_mv = 1e3 * levels[3]
  let body_sig_normal_error_uv = 1e6 * (levels[0] - signal)
  let body_ref_normal_error_uv = 1e6 * (levels[1] - reference)
  let body_sig_test_error_uv = 1e6 * (levels[2] - tester)
  let body_ref_test_error_uv = 1e6 * levels[3]
  echo "body_sig_normal_mv = $&body_sig_normal_mv"
  echo "body_ref_normal_mv = $&body_ref_normal_mv"
  echo "body_sig_test_mv = $&body_sig_test_mv"
  echo "body_ref_test_mv = $&body_ref_test_mv"
  echo "body_sig_normal_error_uv = $&body_sig_normal_error_uv"
  echo "body_ref_normal_error_uv = $&body_ref_normal_error_uv"
  echo "body_sig_test_error_uv = $&body_sig_test_error_uv"
  echo "body_ref_test_error_uv = $&body_ref_test_error_uv"
end
.endc
.end
