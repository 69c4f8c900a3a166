v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vssa}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=ib_vtc}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vtrip}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vtc_reset}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=body_sig}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=body_ref}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=sig_done}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=ref_done}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_vtc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_vtc}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vssa}
T {mirror diode, five units for 100 nA} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MD2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=ib_vtc}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib_vtc}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vssa}
T {diode unit} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MD3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ib_vtc}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ib_vtc}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vssa}
T {diode unit} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MD4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=ib_vtc}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib_vtc}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vssa}
T {diode unit} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MD5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=ib_vtc}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=ib_vtc}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vssa}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vssa}
T {diode unit} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MRP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=reset_b}
C {lab_pin.sym} 380 160 0 0 {name=l22 lab=vtc_reset}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 420 160 0 1 {name=l24 lab=vdda}
T {reset inverter, drives two gates} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l25 lab=reset_b}
C {lab_pin.sym} 780 160 0 0 {name=l26 lab=vtc_reset}
C {lab_pin.sym} 820 190 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 820 160 0 1 {name=l28 lab=vssa}
T {reset inverter} 860 200 0 0 0.2 0.2 {}
C {capa.sym} 1200 160 0 0 {name=cw_vg m=1 value=20f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 130 0 0 {name=l29 lab=ib_vtc}
C {lab_pin.sym} 1200 190 0 0 {name=l30 lab=vssa}
T {wire estimate, starving gate line} 1260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=C1_sig W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l31 lab=ramp_sig}
C {lab_pin.sym} 0 350 0 0 {name=l32 lab=vssa}
T {timing cap unit, 4 x 0.9 pF for 12 us} 60 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=C2_sig W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 290 0 0 {name=l33 lab=ramp_sig}
C {lab_pin.sym} 400 350 0 0 {name=l34 lab=vssa}
T {timing cap unit} 460 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=C3_sig W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l35 lab=ramp_sig}
C {lab_pin.sym} 800 350 0 0 {name=l36 lab=vssa}
T {timing cap unit} 860 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=C4_sig W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l37 lab=ramp_sig}
C {lab_pin.sym} 1200 350 0 0 {name=l38 lab=vssa}
T {timing cap unit} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP_sig L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l39 lab=ramp_sig}
C {lab_pin.sym} -20 480 0 0 {name=l40 lab=reset_b}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 20 480 0 1 {name=l42 lab=vdda}
T {precharge, 3.6 pF in 0.2 us} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MS1_sig L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l43 lab=ramp_sig}
C {lab_pin.sym} 380 480 0 0 {name=l44 lab=ib_vtc}
C {lab_pin.sym} 420 510 0 1 {name=l45 lab=vssa}
C {lab_pin.sym} 420 480 0 1 {name=l46 lab=body_sig}
T {starving unit, own p-well in deep n-well} 460 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 480 0 0 {name=MS2_sig L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 450 0 1 {name=l47 lab=ramp_sig}
C {lab_pin.sym} 780 480 0 0 {name=l48 lab=ib_vtc}
C {lab_pin.sym} 820 510 0 1 {name=l49 lab=vssa}
C {lab_pin.sym} 820 480 0 1 {name=l50 lab=body_sig}
T {starving unit, 40 nA with body at 0} 860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MW1_sig L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 1 {name=l51 lab=ramp_sig}
C {lab_pin.sym} 1180 480 0 0 {name=l52 lab=ib_vtc}
C {lab_pin.sym} 1220 510 0 1 {name=l53 lab=vssa}
C {lab_pin.sym} 1220 480 0 1 {name=l54 lab=vssa}
T {always-on unit, 1.5 x starving straightens delay} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MW2_sig L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l55 lab=ramp_sig}
C {lab_pin.sym} -20 640 0 0 {name=l56 lab=ib_vtc}
C {lab_pin.sym} 20 670 0 1 {name=l57 lab=vssa}
C {lab_pin.sym} 20 640 0 1 {name=l58 lab=vssa}
T {always-on unit} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 640 0 0 {name=MW3_sig L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l59 lab=ramp_sig}
C {lab_pin.sym} 380 640 0 0 {name=l60 lab=ib_vtc}
C {lab_pin.sym} 420 670 0 1 {name=l61 lab=vssa}
C {lab_pin.sym} 420 640 0 1 {name=l62 lab=vssa}
T {always-on unit} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 640 0 0 {name=CD_sig W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 610 0 0 {name=l63 lab=body_sig}
C {lab_pin.sym} 800 670 0 0 {name=l64 lab=vssa}
T {p-well decoupling 2 pF, 2 us with 1 MOhm} 860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=MT1_sig L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 610 0 1 {name=l65 lab=tail_sig}
C {lab_pin.sym} 1180 640 0 0 {name=l66 lab=ib_vtc}
C {lab_pin.sym} 1220 670 0 1 {name=l67 lab=vssa}
C {lab_pin.sym} 1220 640 0 1 {name=l68 lab=vssa}
T {comparator tail unit, 2 x 20 nA} 1260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MT2_sig L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l69 lab=tail_sig}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=ib_vtc}
C {lab_pin.sym} 20 830 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=l72 lab=vssa}
T {comparator tail unit} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN1_sig L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l73 lab=d1_sig}
C {lab_pin.sym} 380 800 0 0 {name=l74 lab=ramp_sig}
C {lab_pin.sym} 420 830 0 1 {name=l75 lab=tail_sig}
C {lab_pin.sym} 420 800 0 1 {name=l76 lab=vssa}
T {input pair, large for offset} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN2_sig L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l77 lab=o1_sig}
C {lab_pin.sym} 780 800 0 0 {name=l78 lab=vtrip}
C {lab_pin.sym} 820 830 0 1 {name=l79 lab=tail_sig}
C {lab_pin.sym} 820 800 0 1 {name=l80 lab=vssa}
T {input pair, trip side} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MP1_sig L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 1 {name=l81 lab=d1_sig}
C {lab_pin.sym} 1180 800 0 0 {name=l82 lab=d1_sig}
C {lab_pin.sym} 1220 770 0 1 {name=l83 lab=vdda}
C {lab_pin.sym} 1220 800 0 1 {name=l84 lab=vdda}
T {mirror load diode} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP2_sig L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l85 lab=o1_sig}
C {lab_pin.sym} -20 960 0 0 {name=l86 lab=d1_sig}
C {lab_pin.sym} 20 930 0 1 {name=l87 lab=vdda}
C {lab_pin.sym} 20 960 0 1 {name=l88 lab=vdda}
T {mirror load output} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=MP3_sig L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l89 lab=o2_sig}
C {lab_pin.sym} 380 960 0 0 {name=l90 lab=o1_sig}
C {lab_pin.sym} 420 930 0 1 {name=l91 lab=vdda}
C {lab_pin.sym} 420 960 0 1 {name=l92 lab=vdda}
T {second stage, o1 low is only 1 V} 460 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 960 0 0 {name=MN3_sig L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l93 lab=o2_sig}
C {lab_pin.sym} 780 960 0 0 {name=l94 lab=ib_vtc}
C {lab_pin.sym} 820 990 0 1 {name=l95 lab=vssa}
C {lab_pin.sym} 820 960 0 1 {name=l96 lab=vssa}
T {second stage sink, 20 nA} 860 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=MB1P_sig L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 990 0 1 {name=l97 lab=o2b_sig}
C {lab_pin.sym} 1180 960 0 0 {name=l98 lab=o2_sig}
C {lab_pin.sym} 1220 930 0 1 {name=l99 lab=vdda}
C {lab_pin.sym} 1220 960 0 1 {name=l100 lab=vdda}
T {long buffer, small crowbar on slow edge} 1260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MB1N_sig L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l101 lab=o2b_sig}
C {lab_pin.sym} -20 1120 0 0 {name=l102 lab=o2_sig}
C {lab_pin.sym} 20 1150 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 20 1120 0 1 {name=l104 lab=vssa}
T {long buffer} 60 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1120 0 0 {name=MB2P_sig L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1150 0 1 {name=l105 lab=sig_done}
C {lab_pin.sym} 380 1120 0 0 {name=l106 lab=o2b_sig}
C {lab_pin.sym} 420 1090 0 1 {name=l107 lab=vdda}
C {lab_pin.sym} 420 1120 0 1 {name=l108 lab=vdda}
T {output buffer to logic} 460 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=MB2N_sig L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l109 lab=sig_done}
C {lab_pin.sym} 780 1120 0 0 {name=l110 lab=o2b_sig}
C {lab_pin.sym} 820 1150 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 820 1120 0 1 {name=l112 lab=vssa}
T {output buffer to logic} 860 1160 0 0 0.2 0.2 {}
C {capa.sym} 1200 1120 0 0 {name=cw_body_sig m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 1090 0 0 {name=l113 lab=body_sig}
C {lab_pin.sym} 1200 1150 0 0 {name=l114 lab=vssa}
T {wire estimate, p-well line} 1260 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1280 0 0 {name=C1_ref W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1250 0 0 {name=l115 lab=ramp_ref}
C {lab_pin.sym} 0 1310 0 0 {name=l116 lab=vssa}
T {timing cap unit, 4 x 0.9 pF for 12 us} 60 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1280 0 0 {name=C2_ref W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 1250 0 0 {name=l117 lab=ramp_ref}
C {lab_pin.sym} 400 1310 0 0 {name=l118 lab=vssa}
T {timing cap unit} 460 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1280 0 0 {name=C3_ref W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 1250 0 0 {name=l119 lab=ramp_ref}
C {lab_pin.sym} 800 1310 0 0 {name=l120 lab=vssa}
T {timing cap unit} 860 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1280 0 0 {name=C4_ref W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1250 0 0 {name=l121 lab=ramp_ref}
C {lab_pin.sym} 1200 1310 0 0 {name=l122 lab=vssa}
T {timing cap unit} 1260 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MP_ref L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l123 lab=ramp_ref}
C {lab_pin.sym} -20 1440 0 0 {name=l124 lab=reset_b}
C {lab_pin.sym} 20 1410 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 20 1440 0 1 {name=l126 lab=vdda}
T {precharge, 3.6 pF in 0.2 us} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MS1_ref L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1410 0 1 {name=l127 lab=ramp_ref}
C {lab_pin.sym} 380 1440 0 0 {name=l128 lab=ib_vtc}
C {lab_pin.sym} 420 1470 0 1 {name=l129 lab=vssa}
C {lab_pin.sym} 420 1440 0 1 {name=l130 lab=body_ref}
T {starving unit, own p-well in deep n-well} 460 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1440 0 0 {name=MS2_ref L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1410 0 1 {name=l131 lab=ramp_ref}
C {lab_pin.sym} 780 1440 0 0 {name=l132 lab=ib_vtc}
C {lab_pin.sym} 820 1470 0 1 {name=l133 lab=vssa}
C {lab_pin.sym} 820 1440 0 1 {name=l134 lab=body_ref}
T {starving unit, 40 nA with body at 0} 860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MW1_ref L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 1 {name=l135 lab=ramp_ref}
C {lab_pin.sym} 1180 1440 0 0 {name=l136 lab=ib_vtc}
C {lab_pin.sym} 1220 1470 0 1 {name=l137 lab=vssa}
C {lab_pin.sym} 1220 1440 0 1 {name=l138 lab=vssa}
T {always-on unit, 1.5 x starving straightens delay} 1260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MW2_ref L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l139 lab=ramp_ref}
C {lab_pin.sym} -20 1600 0 0 {name=l140 lab=ib_vtc}
C {lab_pin.sym} 20 1630 0 1 {name=l141 lab=vssa}
C {lab_pin.sym} 20 1600 0 1 {name=l142 lab=vssa}
T {always-on unit} 60 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MW3_ref L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 1 {name=l143 lab=ramp_ref}
C {lab_pin.sym} 380 1600 0 0 {name=l144 lab=ib_vtc}
C {lab_pin.sym} 420 1630 0 1 {name=l145 lab=vssa}
C {lab_pin.sym} 420 1600 0 1 {name=l146 lab=vssa}
T {always-on unit} 460 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1600 0 0 {name=CD_ref W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l147 lab=body_ref}
C {lab_pin.sym} 800 1630 0 0 {name=l148 lab=vssa}
T {p-well decoupling 2 pF, 2 us with 1 MOhm} 860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MT1_ref L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l149 lab=tail_ref}
C {lab_pin.sym} 1180 1600 0 0 {name=l150 lab=ib_vtc}
C {lab_pin.sym} 1220 1630 0 1 {name=l151 lab=vssa}
C {lab_pin.sym} 1220 1600 0 1 {name=l152 lab=vssa}
T {comparator tail unit, 2 x 20 nA} 1260 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MT2_ref L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l153 lab=tail_ref}
C {lab_pin.sym} -20 1760 0 0 {name=l154 lab=ib_vtc}
C {lab_pin.sym} 20 1790 0 1 {name=l155 lab=vssa}
C {lab_pin.sym} 20 1760 0 1 {name=l156 lab=vssa}
T {comparator tail unit} 60 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1760 0 0 {name=MN1_ref L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1730 0 1 {name=l157 lab=d1_ref}
C {lab_pin.sym} 380 1760 0 0 {name=l158 lab=ramp_ref}
C {lab_pin.sym} 420 1790 0 1 {name=l159 lab=tail_ref}
C {lab_pin.sym} 420 1760 0 1 {name=l160 lab=vssa}
T {input pair, large for offset} 460 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1760 0 0 {name=MN2_ref L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1730 0 1 {name=l161 lab=o1_ref}
C {lab_pin.sym} 780 1760 0 0 {name=l162 lab=vtrip}
C {lab_pin.sym} 820 1790 0 1 {name=l163 lab=tail_ref}
C {lab_pin.sym} 820 1760 0 1 {name=l164 lab=vssa}
T {input pair, trip side} 860 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1760 0 0 {name=MP1_ref L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l165 lab=d1_ref}
C {lab_pin.sym} 1180 1760 0 0 {name=l166 lab=d1_ref}
C {lab_pin.sym} 1220 1730 0 1 {name=l167 lab=vdda}
C {lab_pin.sym} 1220 1760 0 1 {name=l168 lab=vdda}
T {mirror load diode} 1260 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1920 0 0 {name=MP2_ref L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l169 lab=o1_ref}
C {lab_pin.sym} -20 1920 0 0 {name=l170 lab=d1_ref}
C {lab_pin.sym} 20 1890 0 1 {name=l171 lab=vdda}
C {lab_pin.sym} 20 1920 0 1 {name=l172 lab=vdda}
T {mirror load output} 60 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1920 0 0 {name=MP3_ref L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1950 0 1 {name=l173 lab=o2_ref}
C {lab_pin.sym} 380 1920 0 0 {name=l174 lab=o1_ref}
C {lab_pin.sym} 420 1890 0 1 {name=l175 lab=vdda}
C {lab_pin.sym} 420 1920 0 1 {name=l176 lab=vdda}
T {second stage, o1 low is only 1 V} 460 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1920 0 0 {name=MN3_ref L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1890 0 1 {name=l177 lab=o2_ref}
C {lab_pin.sym} 780 1920 0 0 {name=l178 lab=ib_vtc}
C {lab_pin.sym} 820 1950 0 1 {name=l179 lab=vssa}
C {lab_pin.sym} 820 1920 0 1 {name=l180 lab=vssa}
T {second stage sink, 20 nA} 860 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1920 0 0 {name=MB1P_ref L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 1 {name=l181 lab=o2b_ref}
C {lab_pin.sym} 1180 1920 0 0 {name=l182 lab=o2_ref}
C {lab_pin.sym} 1220 1890 0 1 {name=l183 lab=vdda}
C {lab_pin.sym} 1220 1920 0 1 {name=l184 lab=vdda}
T {long buffer, small crowbar on slow edge} 1260 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MB1N_ref L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l185 lab=o2b_ref}
C {lab_pin.sym} -20 2080 0 0 {name=l186 lab=o2_ref}
C {lab_pin.sym} 20 2110 0 1 {name=l187 lab=vssa}
C {lab_pin.sym} 20 2080 0 1 {name=l188 lab=vssa}
T {long buffer} 60 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2080 0 0 {name=MB2P_ref L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2110 0 1 {name=l189 lab=ref_done}
C {lab_pin.sym} 380 2080 0 0 {name=l190 lab=o2b_ref}
C {lab_pin.sym} 420 2050 0 1 {name=l191 lab=vdda}
C {lab_pin.sym} 420 2080 0 1 {name=l192 lab=vdda}
T {output buffer to logic} 460 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2080 0 0 {name=MB2N_ref L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2050 0 1 {name=l193 lab=ref_done}
C {lab_pin.sym} 780 2080 0 0 {name=l194 lab=o2b_ref}
C {lab_pin.sym} 820 2110 0 1 {name=l195 lab=vssa}
C {lab_pin.sym} 820 2080 0 1 {name=l196 lab=vssa}
T {output buffer to logic} 860 2120 0 0 0.2 0.2 {}
C {capa.sym} 1200 2080 0 0 {name=cw_body_ref m=1 value=10f footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1200 2050 0 0 {name=l197 lab=body_ref}
C {lab_pin.sym} 1200 2110 0 0 {name=l198 lab=vssa}
T {wire estimate, p-well line} 1260 2120 0 0 0.2 0.2 {}
