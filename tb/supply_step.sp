hulwake whole path from the coil: supply steps between the two edges of a frame, 100 mV carrier, logic by d_cosim

.include ../spice/hulwake_analog.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/envdet.spice
.include ../build/netlist/gain.spice
.include ../build/netlist/tmux.spice
.include ../build/netlist/vtc.spice

.param vdd=1.8

* FRAME TIMING
* rst_n is released at 0.2 us, so frame k starts at 0.3125 us + k*20 us and
* its ramps are released 0.5 us later.
.param tframe0=0.3125u tframe=20u trelease0={tframe0+0.5u}

* STEP SCHEDULE
* The 100 mV carrier runs from the start. Frames 1 and 2 settle, and every
* even frame from 4 to 10 carries one supply step: +small, -small, +large,
* -large, so the supply is back at vdd after each pair. Odd frames from 3 to
* 11 are the unstepped readings on either side. A step lands step_delay after
* its frame's release, 0.6 us after the signal edge at tt (7.9 us), where the
* reference ramp is still about 100 mV above the trip, so that a large upward
* step does not trip it at once.
.param step_small=20m step_large=50m step_delay=8.5u step_edge=10n
.param tstep4={trelease0+4*tframe+step_delay} tstep6={trelease0+6*tframe+step_delay}
.param tstep8={trelease0+8*tframe+step_delay} tstep10={trelease0+10*tframe+step_delay}
.param tstop={tframe0+12*tframe+0.2u}

* COIL
* Series L and R with Q = 20 at 13.56 MHz, tuned by Ctune. An EMF of 5.170 mV
* gives 100 mV peak at rf_in with the IP's load.
.param fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=137.5p emf_hi=5.170m

* SUPPLIES
* vdda and vccd are one rail, so both take the steps.
Vdda sup_a 0 PWL(0 0 2u {vdd}
+ {tstep4} {vdd} {tstep4+step_edge} {vdd+step_small}
+ {tstep6} {vdd+step_small} {tstep6+step_edge} {vdd}
+ {tstep8} {vdd} {tstep8+step_edge} {vdd+step_large}
+ {tstep10} {vdd+step_large} {tstep10+step_edge} {vdd})
Rdda sup_a vdda 2
Cdda vdda 0 100p
Vccd sup_d 0 PWL(0 0 2u {vdd}
+ {tstep4} {vdd} {tstep4+step_edge} {vdd+step_small}
+ {tstep6} {vdd+step_small} {tstep6+step_edge} {vdd}
+ {tstep8} {vdd} {tstep8+step_edge} {vdd+step_large}
+ {tstep10} {vdd+step_large} {tstep10+step_edge} {vdd})
Rccd sup_d vccd 2
Cccd vccd 0 100p

* FIELD
Venvelope envelope 0 PWL(0 0 1u 0 1.001u {emf_hi})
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
.csparam vdd={vdd} tframe0={tframe0} tframe={tframe} trelease0={trelease0} tstop={tstop}
.csparam step_small={step_small} step_large={step_large} step_delay={step_delay} step_edge={step_edge}

.save v(count) v(vtc_reset) v(sig_done) v(ref_done) v(vdda)

.control
set num_threads=1
tran 4n $&tstop 0 4n

let half = vdd/2
let step_delay_us = 1e6*step_delay
print step_delay_us

* COUNT OF EACH FRAME
* Read 0.1 us after each frame's result is written at its last clock.
let counts = vector(12)
let frame = 1
while frame lt 12
  let tread = tframe0 + (frame + 1)*tframe + 0.1u
  let framecount = -1
  meas tran framecount find v(count) at=$&tread
  let counts[frame] = framecount
  let count_frame = framecount
  echo count_frame$&frame = $&count_frame
  let frame = frame + 1
end

* STEPPED FRAMES
* Each stepped frame is held against the mean of the frames on either side.
* Its edges are measured from the release, and its figures are printed only
* where the step fell between them.
let steps_mv = vector(4)
let steps_mv[0] = 1e3*step_small
let steps_mv[1] = -1e3*step_small
let steps_mv[2] = 1e3*step_large
let steps_mv[3] = -1e3*step_large
let index = 0
foreach case up_small down_small up_large down_large
  let frame = 4 + 2*index
  let step_mv = steps_mv[index]
  let frame_start = tframe0 + frame*tframe
  let frame_end = frame_start + tframe
  let release = -1
  let sig_edge = -1
  let ref_edge = -1
  meas tran release when v(vtc_reset)=$&half fall=1 td=$&frame_start
  meas tran sig_edge when v(sig_done)=$&half rise=1 td=$&release
  meas tran ref_edge when v(ref_done)=$&half rise=1 td=$&release
  let tstep = trelease0 + frame*tframe + step_delay
  let unstepped = (counts[frame - 1] + counts[frame + 1])/2
  let stepped = counts[frame]
  let sensitivity = (stepped - unstepped)/step_mv
  let sig_us = 1e6*(sig_edge - release)
  let ref_us = 1e6*(ref_edge - release)
  let read = counts[frame - 1] ge 0 and counts[frame] ge 0 and counts[frame + 1] ge 0
  if read and release gt frame_start and sig_edge gt release and sig_edge lt tstep and ref_edge gt tstep + step_edge and ref_edge lt frame_end
    echo {$case}_step_mv = $&step_mv
    echo {$case}_sig_us = $&sig_us
    echo {$case}_ref_us = $&ref_us
    echo {$case}_unstepped = $&unstepped
    echo {$case}_stepped = $&stepped
    echo {$case}_lsb_per_mv = $&sensitivity
  else
    echo supply_step: the $case step in frame $&frame has no count or missed its edges with the signal edge at $&sig_us us and the reference edge at $&ref_us us after the release
  end
  let index = index + 1
end
.endc
.end
