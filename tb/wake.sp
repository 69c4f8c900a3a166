hulwake whole path from the coil: 100 mV carrier, field off, 10 mV carrier, logic by d_cosim

.include ../spice/hulwake_analog.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/envdet.spice
.include ../build/netlist/gain.spice
.include ../build/netlist/tmux.spice
.include ../build/netlist/vtc.spice

.param vdd=1.8

* FRAME TIMING
* rst_n is released at 0.2 us, early in the supply ramp, so frame k starts at
* 0.3125 us + k*20 us and converts from 0.5 us later, and frame 1 is the first
* whole frame after the ramp. The digital timing is the same at every corner.
.param tframe0=0.3125u tframe=20u tconvert={tframe0+0.5u}

* CARRIER SCHEDULE
* start: the 100 mV carrier's start after the end of the 10 us supply ramp,
* the slowest that the start sweep (make start-sweep) finds at tt, just after
* the last start that frame 1 still reads. That edge moves with the corner, so
* the sweeps at ss_cold and ff_hot are recorded beside it. The carrier is
* given 56 us to set wake. After it is removed, three
* frames pass with no field, and the 10 mV carrier starts for 62 us.
.param ramp=10u start=10.75u
.param ton_hi={ramp+start} ton_off={ton_hi+3*tframe} ton_lo={ton_hi+6*tframe}
.param set_window=56u clear_window=62u tstop={ton_lo+clear_window}

* COIL
* Series L and R with Q = 20 at 13.56 MHz, tuned by Ctune. EMF of 5.170 mV
* and 0.5172 mV give 100 mV and 10 mV peak at rf_in with the IP's load.
.param fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=137.5p
.param emf_hi=5.170m emf_lo=0.5172m

* SUPPLIES
Vdda sup_a 0 PWL(0 0 {ramp} {vdd})
Rdda sup_a vdda 2
Cdda vdda 0 100p
Vccd sup_d 0 PWL(0 0 {ramp} {vdd})
Rccd sup_d vccd 2
Cccd vccd 0 100p

* FIELD
Venvelope envelope 0 PWL(0 0 {ton_hi} 0 {ton_hi+1n} {emf_hi} {ton_off} {emf_hi} {ton_off+1n} 0
+ {ton_lo} 0 {ton_lo+1n} {emf_lo})
Bemf emf 0 V=v(envelope)*sin(6.283185307*{fcarrier}*time)
Lcoil emf coil {lcoil}
Rcoil coil rf_in {rcoil}
Ctune rf_in 0 {ctune}

* TESTER PAD, PARKED
Vtester tester 0 0
Rpad tester pad 1k
Cpad pad 0 1p

* ANALOG PATH
xpath vdda 0 rf_in pad test_sel vtc_reset sig_done ref_done hulwake_analog

* LOGIC INTERFACE CELLS
xdrive_reset reset_dig 0 0 vccd vccd vtc_reset sky130_fd_sc_hd__buf_1
xdrive_sel sel_dig 0 0 vccd vccd test_sel sky130_fd_sc_hd__buf_1
xsense_sig sig_done 0 0 vccd vccd sig_in sky130_fd_sc_hd__buf_1
xsense_ref ref_done 0 0 vccd vccd ref_in sky130_fd_sc_hd__buf_1

* CLOCK, RESET, MODE AND THRESHOLD 96
* The clock comes from the bench with 2 ns edges through 50 Ohm.
Vclk clk_src 0 PULSE(0 {vdd} 0 2n 2n 29.25n 62.5n)
Rclk clk_src clk 50
Cclk clk 0 5f
Vrst rstn 0 PWL(0 0 200n 0 202n {vdd})
Vlow low 0 0
Vhigh high 0 {vdd}

.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hulwake_cosim.vvp"]

* threshold[8:0] = 0 0 1 1 0 0 0 0 0
abridge [clk rstn low sig_in ref_in low low high high low low low low low]
+ [dclk drst dmode dsig dref th8 th7 th6 th5 th4 th3 th2 th1 th0] to_digital
alogic [th8 th7 th6 th5 th4 th3 th2 th1 th0 dref dsig dmode drst dclk]
+ [c8 c7 c6 c5 c4 c3 c2 c1 c0 dwake dvalid dsel dreset] logic
aout [dreset dsel dvalid dwake c0 c1 c2 c3 c4 c5 c6 c7 c8]
+ [reset_dig sel_dig valid wake q0 q1 q2 q3 q4 q5 q6 q7 q8] to_analog

* COUNT READ-BACK
Bcount count 0 V=(v(q0)+2*v(q1)+4*v(q2)+8*v(q3)+16*v(q4)+32*v(q5)+64*v(q6)+128*v(q7)+256*v(q8))/{vdd}

* VALUES FOR THE CONTROL BLOCK
.csparam vdd={vdd} tframe0={tframe0} tframe={tframe} ton_hi={ton_hi} ton_off={ton_off} ton_lo={ton_lo}
.csparam ramp={ramp} set_window={set_window} clear_window={clear_window} tstop={tstop}

.save v(wake) v(valid) v(count) v(rf_in) v(vtc_reset) v(sig_done) v(ref_done) i(Vdda)
.save v(xpath.det_p) v(xpath.det_n) v(xpath.gain_p) v(xpath.gain_n)

.control
set num_threads=1
tran 4n $&tstop 0 4n

let half = vdd/2
let hi_from = ton_off - 2u
let lo_from = tstop - 2u
let hi_settled = ton_off - 6u
let lo_settled = tstop - 6u
let zero_settled = ton_lo - 6u

* CARRIER AT RF_IN, STEADY STATE
meas tran rf_hi_max max v(rf_in) from=$&hi_from to=$&ton_off
meas tran rf_hi_min min v(rf_in) from=$&hi_from to=$&ton_off
meas tran rf_lo_max max v(rf_in) from=$&lo_from to=$&tstop
meas tran rf_lo_min min v(rf_in) from=$&lo_from to=$&tstop
let rf_peak_hi_mv = 500*(rf_hi_max - rf_hi_min)
let rf_peak_lo_mv = 500*(rf_lo_max - rf_lo_min)

* DETECTOR AND GAIN DIFFERENCE, SETTLED
let det_diff = v(xpath.det_p) - v(xpath.det_n)
let gain_diff = v(xpath.gain_p) - v(xpath.gain_n)
meas tran det_hi avg det_diff from=$&hi_settled to=$&ton_off
meas tran det_lo avg det_diff from=$&lo_settled to=$&tstop
meas tran det_zero avg det_diff from=$&zero_settled to=$&ton_lo
meas tran gain_hi avg gain_diff from=$&hi_settled to=$&ton_off
meas tran gain_lo avg gain_diff from=$&lo_settled to=$&tstop
let det_hi_mv = 1e3*(det_hi - det_zero)
let det_lo_mv = 1e3*(det_lo - det_zero)
let gain_hi_mv = 1e3*gain_hi
let gain_lo_mv = 1e3*gain_lo

* ANALOG SUPPLY, ONE FRAME WITH THE 100 MV CARRIER
* The first whole frame that starts 20 us or more after the carrier.
let frame_a = tframe0 + ceil((ton_hi + tframe - tframe0)/tframe)*tframe
let frame_b = frame_a + tframe
meas tran idda avg i(Vdda) from=$&frame_a to=$&frame_b
let analog_supply_ua = -1e6*idda

* WAKE AT EACH CARRIER START
meas tran wake_at_hi find v(wake) at=$&ton_hi
meas tran wake_at_lo find v(wake) at=$&ton_lo

* SET TIME
* A failed meas keeps the value set before it, so each is preset to -1.
let twake_set = -1
meas tran twake_set when v(wake)=$&half rise=1 td=$&ton_hi
let set_us = 1e6*set_window
if twake_set gt ton_hi and twake_set lt ton_hi + set_window and wake_at_hi lt half
  let set_us = 1e6*(twake_set - ton_hi)
end

* CLEAR TIME
let twake_clear = -1
meas tran twake_clear when v(wake)=$&half rise=1 td=$&ton_lo
let clear_us = 1e6*clear_window
if twake_clear gt ton_lo
  let clear_us = 1e6*(twake_clear - ton_lo)
end
if wake_at_lo gt half
  let clear_us = 0
end

* COUNT OF EACH FRAME
* Read 0.1 us after each frame's result is written at its last clock.
let frame = 0
let frames = floor((tstop - tframe0)/tframe) - 1
while frame le frames
  let tread = tframe0 + (frame + 1)*tframe + 0.1u
  meas tran framecount find v(count) at=$&tread
  let count_frame = framecount
  echo count_frame$&frame = $&count_frame
  let frame = frame + 1
end

print rf_peak_hi_mv rf_peak_lo_mv det_hi_mv det_lo_mv gain_hi_mv gain_lo_mv
print analog_supply_ua set_us clear_us
.endc
.end
