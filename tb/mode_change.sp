hulwake leaving test mode mid-frame after a 250 mV tester level, no field, logic by d_cosim

.include ../spice/hulwake_analog.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/envdet.spice
.include ../build/netlist/gain.spice
.include ../build/netlist/tmux.spice
.include ../build/netlist/vtc.spice

.param vdd=1.8

* FRAME TIMING
* Frame k starts at 0.3125 us + k*20 us and converts from 0.5 us later.
* test_mode is high from the start, so test_sel rises at frame 1 and frames
* 1 and 2 are held. Frames 3 and 4 read the 250 mV tester level. test_mode
* falls 10 us into frame 5's conversion, test_sel falls at frame 6, frames 6
* and 7 are held, and frame 8 is the first result in normal operation.
.param tframe0=0.3125u tframe=20u
.param texit={tframe0+5*tframe+10.5u} tstop={tframe0+9*tframe+0.5u}

* SUPPLIES
Vdda sup_a 0 PWL(0 0 2u {vdd})
Rdda sup_a vdda 2
Cdda vdda 0 100p
Vccd sup_d 0 PWL(0 0 2u {vdd})
Rccd sup_d vccd 2
Cccd vccd 0 100p

* COIL, NO FIELD
Lcoil coil 0 1u
Rcoil coil rf_in 4.26
Ctune rf_in 0 137.5p

* TESTER PAD AT 250 MV
Vtester tester 0 PWL(0 0 1u 0.25)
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
Vclk clk_src 0 PULSE(0 {vdd} 0 2n 2n 29.25n 62.5n)
Rclk clk_src clk 50
Cclk clk 0 5f
Vrst rstn 0 PWL(0 0 200n 0 202n {vdd})
Vmode mode_src 0 PWL(0 {vdd} {texit} {vdd} {texit+2n} 0)
Rmode mode_src mode 1k
Vlow low 0 0
Vhigh high 0 {vdd}

.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hulwake_cosim.vvp"]

* threshold[8:0] = 0 0 1 1 0 0 0 0 0
abridge [clk rstn mode sig_in ref_in low low high high low low low low low]
+ [dclk drst dmode dsig dref th8 th7 th6 th5 th4 th3 th2 th1 th0] to_digital
alogic [th8 th7 th6 th5 th4 th3 th2 th1 th0 dref dsig dmode drst dclk]
+ [c8 c7 c6 c5 c4 c3 c2 c1 c0 dwake dvalid dsel dreset] logic
aout [dreset dsel dvalid dwake c0 c1 c2 c3 c4 c5 c6 c7 c8]
+ [reset_dig sel_dig valid wake q0 q1 q2 q3 q4 q5 q6 q7 q8] to_analog

* COUNT READ-BACK
Bcount count 0 V=(v(q0)+2*v(q1)+4*v(q2)+8*v(q3)+16*v(q4)+32*v(q5)+64*v(q6)+128*v(q7)+256*v(q8))/{vdd}

* VALUES FOR THE CONTROL BLOCK
.csparam vdd={vdd} tframe0={tframe0} tframe={tframe} texit={texit} tstop={tstop}

.save v(wake) v(valid) v(count) v(test_sel) v(xpath.body_ref) v(xpath.body_sig)

.control
set num_threads=1
tran 10n $&tstop 0 20n

let half = vdd/2

* TEST MODE BEFORE THE EXIT
let tread = tframe0 + 5*tframe + 0.1u
meas tran test_count find v(count) at=$&tread
meas tran test_wake find v(wake) at=$&tread

* FROM THE EXIT TO THE END
* Wake must fall with test_sel and stay low, and no valid may come in the
* two held frames (6 and 7).
let sel_fall = -1
meas tran sel_fall when v(test_sel)=$&half fall=1 td=$&texit
let held_from = tframe0 + 6*tframe + 0.2u
let held_to = tframe0 + 8*tframe + 0.2u
let late_from = sel_fall + 0.1u
meas tran wake_after max v(wake) from=$&late_from to=$&tstop
meas tran valid_held max v(valid) from=$&held_from to=$&held_to
let tfirst = tframe0 + 9*tframe + 0.1u
meas tran first_count find v(count) at=$&tfirst

* FIGURES
let wake_after_exit = 1
if sel_fall gt texit and wake_after lt half
  let wake_after_exit = 0
end
let valid_in_held = 0
if valid_held gt half
  let valid_in_held = 1
end
let count_after_exit = first_count
let count_in_test = test_count
print count_in_test test_wake wake_after_exit valid_in_held count_after_exit
.endc
.end
