.subckt startup_loads vdda vssa ib_env ib_gain ib_vtc vtrip

* ENVELOPE DETECTOR
Xenv_top ib_env ib_env env_mid vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xenv_bottom env_mid env_mid vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink1_top vdda ib_env sink1_mid vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink1_bottom sink1_mid env_mid vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink2_top vdda ib_env sink2_mid vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsink2_bottom sink2_mid env_mid vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GAIN STAGE
Xgain_diode1 ib_gain ib_gain vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xgain_diode2 ib_gain ib_gain vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail1 tail ib_gain vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail2 tail ib_gain vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail3 tail ib_gain vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail4 tail ib_gain vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail5 tail ib_gain vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtail_load tail tail vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VTC
Xvtc_diode ib_vtc ib_vtc vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xstarve_signal vdda ib_vtc vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xstarve_reference vdda ib_vtc vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcomparator_tail1 vdda ib_vtc vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcomparator_tail2 vdda ib_vtc vssa vssa sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xweak vdda ib_vtc vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMPARATOR GATES ON THE TRIP LEVEL
Xtrip_gate1 vssa vtrip vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtrip_gate2 vssa vtrip vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE ESTIMATES
cw_env ib_env vssa 20f
cw_gain ib_gain vssa 20f
cw_vtc ib_vtc vssa 40f
cw_trip vtrip vssa 40f

.ends
