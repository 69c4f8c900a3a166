hulwake whole path from the coil, 100 mV and 10 mV carriers, logic by d_cosim

.include ../spice/hulwake_analog.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/envdet.spice
.include ../build/netlist/gain.spice
.include ../build/netlist/tmux.spice
.include ../build/netlist/vtc.spice

.param vdd=1.8 vccd=1.8
* The carrier starts 4 us after the second conversion starts (frame 1 begins near 20.3 us).
.param ton=24.8u window=62u
.param fcarrier=13.56meg lcoil=1u rcoil=4.26 ctune=137.5p
* EMF for 100 mV and 10 mV peak at rf_in with Q = 20
.param emf_hi=5.03m emf_lo=0.503m

* SUPPLIES
Vdda_hi sup_hi 0 PWL(0 0 2u {vdd})
Rdda_hi sup_hi vdda_hi 2
Cdda_hi vdda_hi 0 100p
Vdda_lo sup_lo 0 PWL(0 0 2u {vdd})
Rdda_lo sup_lo vdda_lo 2
Cdda_lo vdda_lo 0 100p
Vccd vccd 0 PWL(0 0 2u {vccd})

* COIL AND TUNING
Vemf_hi emf_hi 0 SIN(0 {emf_hi} {fcarrier} {ton})
Lcoil_hi emf_hi coil_hi {lcoil}
Rcoil_hi coil_hi rf_hi {rcoil}
Ctune_hi rf_hi 0 {ctune}
Vemf_lo emf_lo 0 SIN(0 {emf_lo} {fcarrier} {ton})
Lcoil_lo emf_lo coil_lo {lcoil}
Rcoil_lo coil_lo rf_lo {rcoil}
Ctune_lo rf_lo 0 {ctune}

* TESTER PAD, PARKED
Rpad_hi test_hi pad_hi 1k
Cpad_hi pad_hi 0 1p
Vpad_hi test_hi 0 0
Rpad_lo test_lo pad_lo 1k
Cpad_lo pad_lo 0 1p
Vpad_lo test_lo 0 0

* ANALOG PATHS
xpath_hi vdda_hi 0 rf_hi pad_hi sel_hi reset_hi sig_hi ref_hi hulwake_analog
xpath_lo vdda_lo 0 rf_lo pad_lo sel_lo reset_lo sig_lo ref_lo hulwake_analog

* LOGIC INTERFACE CELLS ON VCCD
xdrv_reset_hi reset_dig_hi 0 0 vccd vccd reset_hi sky130_fd_sc_hd__buf_1
xdrv_sel_hi sel_dig_hi 0 0 vccd vccd sel_hi sky130_fd_sc_hd__buf_1
xrcv_sig_hi sig_hi 0 0 vccd vccd sig_in_hi sky130_fd_sc_hd__buf_1
xrcv_ref_hi ref_hi 0 0 vccd vccd ref_in_hi sky130_fd_sc_hd__buf_1
xdrv_reset_lo reset_dig_lo 0 0 vccd vccd reset_lo sky130_fd_sc_hd__buf_1
xdrv_sel_lo sel_dig_lo 0 0 vccd vccd sel_lo sky130_fd_sc_hd__buf_1
xrcv_sig_lo sig_lo 0 0 vccd vccd sig_in_lo sky130_fd_sc_hd__buf_1
xrcv_ref_lo ref_lo 0 0 vccd vccd ref_in_lo sky130_fd_sc_hd__buf_1

* CLOCK, RESET, MODE AND THRESHOLD 48 (32 for no field, plus 16)
Vclk clk 0 PULSE(0 {vccd} 0 2n 2n 29.25n 62.5n)
Vrst rstn 0 PWL(0 0 200n 0 202n {vccd})
Vlo lo 0 0
Vhi hi 0 {vccd}

.model to_dig adc_bridge(in_low=0.9 in_high=0.9)
.model to_ana dac_bridge(out_low=0 out_high={vccd} out_undef=0.9 t_rise=1n t_fall=1n)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hulwake_cosim.vvp"]

abridge_hi [clk rstn lo sig_in_hi ref_in_hi lo lo lo hi hi lo lo lo lo] [dclk_hi drst_hi dmode_hi dsig_hi dref_hi th8_hi th7_hi th6_hi th5_hi th4_hi th3_hi th2_hi th1_hi th0_hi] to_dig
alogic_hi [th8_hi th7_hi th6_hi th5_hi th4_hi th3_hi th2_hi th1_hi th0_hi dref_hi dsig_hi dmode_hi drst_hi dclk_hi] [c8_hi c7_hi c6_hi c5_hi c4_hi c3_hi c2_hi c1_hi c0_hi dwake_hi dvalid_hi dsel_hi dreset_hi] logic
aout_hi [dreset_hi dsel_hi dvalid_hi dwake_hi c0_hi c1_hi c2_hi c3_hi c4_hi c5_hi c6_hi c7_hi c8_hi] [reset_dig_hi sel_dig_hi valid_hi wake_hi q0_hi q1_hi q2_hi q3_hi q4_hi q5_hi q6_hi q7_hi q8_hi] to_ana

abridge_lo [clk rstn lo sig_in_lo ref_in_lo lo lo lo hi hi lo lo lo lo] [dclk_lo drst_lo dmode_lo dsig_lo dref_lo th8_lo th7_lo th6_lo th5_lo th4_lo th3_lo th2_lo th1_lo th0_lo] to_dig
alogic_lo [th8_lo th7_lo th6_lo th5_lo th4_lo th3_lo th2_lo th1_lo th0_lo dref_lo dsig_lo dmode_lo drst_lo dclk_lo] [c8_lo c7_lo c6_lo c5_lo c4_lo c3_lo c2_lo c1_lo c0_lo dwake_lo dvalid_lo dsel_lo dreset_lo] logic
aout_lo [dreset_lo dsel_lo dvalid_lo dwake_lo c0_lo c1_lo c2_lo c3_lo c4_lo c5_lo c6_lo c7_lo c8_lo] [reset_dig_lo sel_dig_lo valid_lo wake_lo q0_lo q1_lo q2_lo q3_lo q4_lo q5_lo q6_lo q7_lo q8_lo] to_ana

* COUNT READ-BACK
Bcount_hi count_hi 0 V=(v(q0_hi)+2*v(q1_hi)+4*v(q2_hi)+8*v(q3_hi)+16*v(q4_hi)+32*v(q5_hi)+64*v(q6_hi)+128*v(q7_hi)+256*v(q8_hi))/{vccd}
Bcount_lo count_lo 0 V=(v(q0_lo)+2*v(q1_lo)+4*v(q2_lo)+8*v(q3_lo)+16*v(q4_lo)+32*v(q5_lo)+64*v(q6_lo)+128*v(q7_lo)+256*v(q8_lo))/{vccd}

.save v(wake_hi) v(wake_lo) v(valid_hi) v(valid_lo) v(count_hi) v(count_lo) v(rf_hi) v(rf_lo)
.save v(xpath_hi.det_p) v(xpath_hi.det_n) v(xpath_lo.det_p) v(xpath_lo.det_n) i(Vdda_hi)

.control
set num_threads=1
tran 4n 86.8u 0 4n

* CARRIER AT RF_IN
meas tran rf_peak_hi_v max v(rf_hi) from=30u to=32u
meas tran rf_peak_lo_v max v(rf_lo) from=30u to=32u
let rf_peak_hi_mv = 1e3*rf_peak_hi_v
let rf_peak_lo_mv = 1e3*rf_peak_lo_v

* DETECTOR DIFFERENCE, SETTLED
meas tran det_hi_v avg v(xpath_hi.det_p,xpath_hi.det_n) from=80u to=86u
meas tran det_lo_v avg v(xpath_lo.det_p,xpath_lo.det_n) from=80u to=86u
let det_hi_mv = 1e3*det_hi_v
let det_lo_mv = 1e3*det_lo_v

* ANALOG SUPPLY OVER ONE FRAME WITH THE 100 MV CARRIER
meas tran idda avg i(Vdda_hi) from=40.316u to=60.316u
let analog_supply_ua = -1e6*idda

* WAKE BEFORE THE CARRIER
meas tran wake_hi_at_on find v(wake_hi) at=24.8u
meas tran wake_lo_at_on find v(wake_lo) at=24.8u

* FIRST WAKE AFTER THE CARRIER STARTS
let twake_hi = -1
let twake_lo = -1
meas tran twake_hi when v(wake_hi)=0.9 rise=1 td=24.8u
meas tran twake_lo when v(wake_lo)=0.9 rise=1 td=24.8u
let set_us = 62
if twake_hi gt 0 and wake_hi_at_on lt 0.9
  let set_us = 1e6*(twake_hi - 24.8u)
end
let clear_us = 62
if twake_lo gt 0 or wake_lo_at_on gt 0.9
  let clear_us = 1e6*(twake_lo - 24.8u)
end
if wake_lo_at_on gt 0.9
  let clear_us = 0
end

* COUNT OF EACH FRAME
let frame = 0
while frame lt 4
  let tread = 40.35e-6 + frame*20e-6
  meas tran count_hi find v(count_hi) at=$&tread
  meas tran count_lo find v(count_lo) at=$&tread
  echo frame $&frame count_100mv $&count_hi count_10mv $&count_lo
  let frame = frame + 1
end

print rf_peak_hi_mv rf_peak_lo_mv det_hi_mv det_lo_mv
print analog_supply_ua set_us clear_us
.endc
.end
