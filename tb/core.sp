hulwake VTC core with its bias cell, signal p-well at 0 and 250 mV from the tester pad

.include ../build/netlist/bias.spice

.param vdd=1.8

* SUPPLY
Vdda supply 0 PWL(0 0 2u {vdd})
Rdda supply vdda 2
Cdda vdda 0 100p

* BIAS CLIENTS
* Stand-ins for the detector's and gain stage's mirror inputs, so that every bias branch carries its current.
XMenv ib_env ib_env 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 nf=4 ad=2.32 as=3.48 pd=33.16 ps=49.74
XMgain1 ib_gain ib_gain vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgain2 ib_gain ib_gain vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias vdda 0 ib_env ib_gain ib_vtc vtrip bias

* P-WELL LEVELS THROUGH THE PAD
* Frames start at 10 us, 30 us and 50 us. The first is a warm-up at 0 mV, and the
* level steps to 250 mV 0.1 us into the third frame's precharge.
Vtest tester 0 PWL(0 0 50.1u 0 50.12u 0.25)
Rpad tester body_sig 1k
Rref body_ref 0 1k

* PRECHARGE
* vtc_reset is high until 10 us, then 0.5 us high at the start of each 20 us frame.
Vreset reset_src 0 PWL(0 0 2u {vdd} 10u {vdd} 10.002u 0
+ 30u 0 30.002u {vdd} 30.5u {vdd} 30.502u 0
+ 50u 0 50.002u {vdd} 50.5u {vdd} 50.502u 0)
Rreset reset_src vtc_reset 1k

* CORE
xvtc vdda 0 ib_vtc vtrip vtc_reset body_sig body_ref sig_done ref_done vtc
Csig sig_done 0 5f
Cref ref_done 0 5f

.save v(vdda) v(vtc_reset) v(sig_done) v(ref_done) v(body_sig) v(vtrip)

.control
set num_threads=1
tran 10n 70u 0 20n
let half = v(vdda)[length(v(vdda)) - 1] / 2

* A failed measure keeps its old value, so each starts from -1 and is tested. An edge
* later than the 19.5 us conversion window belongs to the next frame and is refused.
let zero = -1
let full = -1
let trip = -1
meas tran trip avg v(vtrip) from=25u to=30u
if trip > 0
  let trip_mv = trip * 1e3
  echo "vtrip_mv = $&trip_mv"
end
meas tran zero trig v(vtc_reset) val=$&half fall=1 td=30u targ v(sig_done) val=$&half rise=1 td=30.5u
meas tran full trig v(vtc_reset) val=$&half fall=1 td=50u targ v(sig_done) val=$&half rise=1 td=50.5u
if zero > 0 & zero < 19.5e-6
  if full > 0 & full < 19.5e-6
    let span = abs(zero - full) * 1e6
    let zero_us = zero * 1e6
    let full_us = full * 1e6
    echo "delay0_us = $&zero_us"
    echo "delay250_us = $&full_us"
    echo "span_us = $&span"
  end
end
.endc
.end
