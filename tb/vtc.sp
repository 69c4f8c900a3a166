hulwake VTC in test mode, 65 static levels from the tester pad, logic by d_cosim

.include ../spice/hulwake_analog.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/envdet.spice
.include ../build/netlist/gain.spice
.include ../build/netlist/tmux.spice
.include ../build/netlist/vtc.spice

.param vdd=1.8

* CLOCK DUTY
* Both clock edges are counted, so the duty sets the two half-clock LSBs.
* The 2 ns edges cross vdd/2 halfway, so the high time is duty times 62.5 ns.
.param duty=0.5

* SUPPLIES
Vdda supply_a 0 PWL(0 0 2u {vdd})
Rdda supply_a vdda 2
Cdda vdda 0 100p
Vccd supply_d 0 PWL(0 0 2u {vdd})
Rccd supply_d vccd 2
Cccd vccd 0 100p

* RF INPUT PARKED
Rrf rf_in 0 50

* TESTER LEVELS THROUGH THE PAD
* Frame k starts at 0.3125 us + k*20 us. Frames 1 and 2 are held after the mode change, so frame 3
* takes 0 mV, and each later frame steps 250/64 mV 0.1 us into its precharge, well before the release.
Vtest tester 0 PWL(0 0
+ 80.4125u 0m 80.4325u 3.90625m  100.4125u 3.90625m 100.4325u 7.8125m
+ 120.4125u 7.8125m 120.4325u 11.7188m  140.4125u 11.7188m 140.4325u 15.625m
+ 160.4125u 15.625m 160.4325u 19.5312m  180.4125u 19.5312m 180.4325u 23.4375m
+ 200.4125u 23.4375m 200.4325u 27.3438m  220.4125u 27.3438m 220.4325u 31.25m
+ 240.4125u 31.25m 240.4325u 35.1562m  260.4125u 35.1562m 260.4325u 39.0625m
+ 280.4125u 39.0625m 280.4325u 42.9688m  300.4125u 42.9688m 300.4325u 46.875m
+ 320.4125u 46.875m 320.4325u 50.7812m  340.4125u 50.7812m 340.4325u 54.6875m
+ 360.4125u 54.6875m 360.4325u 58.5938m  380.4125u 58.5938m 380.4325u 62.5m
+ 400.4125u 62.5m 400.4325u 66.4062m  420.4125u 66.4062m 420.4325u 70.3125m
+ 440.4125u 70.3125m 440.4325u 74.2188m  460.4125u 74.2188m 460.4325u 78.125m
+ 480.4125u 78.125m 480.4325u 82.0312m  500.4125u 82.0312m 500.4325u 85.9375m
+ 520.4125u 85.9375m 520.4325u 89.8438m  540.4125u 89.8438m 540.4325u 93.75m
+ 560.4125u 93.75m 560.4325u 97.6562m  580.4125u 97.6562m 580.4325u 101.562m
+ 600.4125u 101.562m 600.4325u 105.469m  620.4125u 105.469m 620.4325u 109.375m
+ 640.4125u 109.375m 640.4325u 113.281m  660.4125u 113.281m 660.4325u 117.188m
+ 680.4125u 117.188m 680.4325u 121.094m  700.4125u 121.094m 700.4325u 125m
+ 720.4125u 125m 720.4325u 128.906m  740.4125u 128.906m 740.4325u 132.812m
+ 760.4125u 132.812m 760.4325u 136.719m  780.4125u 136.719m 780.4325u 140.625m
+ 800.4125u 140.625m 800.4325u 144.531m  820.4125u 144.531m 820.4325u 148.438m
+ 840.4125u 148.438m 840.4325u 152.344m  860.4125u 152.344m 860.4325u 156.25m
+ 880.4125u 156.25m 880.4325u 160.156m  900.4125u 160.156m 900.4325u 164.062m
+ 920.4125u 164.062m 920.4325u 167.969m  940.4125u 167.969m 940.4325u 171.875m
+ 960.4125u 171.875m 960.4325u 175.781m  980.4125u 175.781m 980.4325u 179.688m
+ 1000.4125u 179.688m 1000.4325u 183.594m  1020.4125u 183.594m 1020.4325u 187.5m
+ 1040.4125u 187.5m 1040.4325u 191.406m  1060.4125u 191.406m 1060.4325u 195.312m
+ 1080.4125u 195.312m 1080.4325u 199.219m  1100.4125u 199.219m 1100.4325u 203.125m
+ 1120.4125u 203.125m 1120.4325u 207.031m  1140.4125u 207.031m 1140.4325u 210.938m
+ 1160.4125u 210.938m 1160.4325u 214.844m  1180.4125u 214.844m 1180.4325u 218.75m
+ 1200.4125u 218.75m 1200.4325u 222.656m  1220.4125u 222.656m 1220.4325u 226.562m
+ 1240.4125u 226.562m 1240.4325u 230.469m  1260.4125u 230.469m 1260.4325u 234.375m
+ 1280.4125u 234.375m 1280.4325u 238.281m  1300.4125u 238.281m 1300.4325u 242.188m
+ 1320.4125u 242.188m 1320.4325u 246.094m  1340.4125u 246.094m 1340.4325u 250m)
Rpad tester test_in 1k
Cpad test_in 0 1p

* ANALOG PATH
xpath vdda 0 rf_in test_in test_sel vtc_reset sig_done ref_done hulwake_analog

* LOGIC INTERFACE CELLS
xdrv_reset reset_dig 0 0 vccd vccd vtc_reset sky130_fd_sc_hd__buf_1
xdrv_sel sel_dig 0 0 vccd vccd test_sel sky130_fd_sc_hd__buf_1
xrcv_sig sig_done 0 0 vccd vccd sig_in sky130_fd_sc_hd__buf_1
xrcv_ref ref_done 0 0 vccd vccd ref_in sky130_fd_sc_hd__buf_1

* CLOCK, RESET, TEST MODE AND THRESHOLD 0
Vclk clock 0 PULSE(0 {vdd} 0 2n 2n {duty*62.5n-2n} 62.5n)
Rclk clock clk 50
Vrst reset_src 0 PWL(0 0 200n 0 202n {vdd})
Rrst reset_src rstn 1k
Vlo lo 0 0
Vhi hi 0 {vdd}

* LOGIC
.model to_dig adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_ana dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hulwake_cosim.vvp"]

abridge [clk rstn hi sig_in ref_in lo lo lo lo lo lo lo lo lo] [dclk drst dmode dsig dref th8 th7 th6 th5 th4 th3 th2 th1 th0] to_dig
alogic [th8 th7 th6 th5 th4 th3 th2 th1 th0 dref dsig dmode drst dclk] [c8 c7 c6 c5 c4 c3 c2 c1 c0 dwake dvalid dsel dreset] logic
aout [dreset dsel dvalid c0 c1 c2 c3 c4 c5 c6 c7 c8] [reset_dig sel_dig valid q0 q1 q2 q3 q4 q5 q6 q7 q8] to_ana

* COUNT READ-BACK
Bcount count 0 V=(v(q0)+2*v(q1)+4*v(q2)+8*v(q3)+16*v(q4)+32*v(q5)+64*v(q6)+128*v(q7)+256*v(q8))/{vdd}

.save v(vdda) v(test_in) v(vtc_reset) v(sig_done) v(ref_done) v(valid) v(count)

.control
set num_threads=1
tran 20n 1360.6u 0 50n
set wr_singlescale
set wr_vecnames
* tb/vtc_figures.py finds every edge and count in this file.
wrdata vtc_waves.txt v(vdda) v(test_in) v(vtc_reset) v(sig_done) v(ref_done) v(valid) v(count)
.endc
.end
