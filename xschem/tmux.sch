v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -120 -400 0 1 {name=p1 lab=vdda}
C {iopin.sym} -120 400 0 1 {name=p2 lab=vssa}
C {iopin.sym} -120 0 0 1 {name=p3 lab=test_sel}
C {iopin.sym} 320 -220 0 1 {name=p4 lab=gain_p}
C {iopin.sym} 920 -220 0 1 {name=p5 lab=gain_n}
C {iopin.sym} 320 220 0 1 {name=p6 lab=test_in}
C {iopin.sym} 760 0 0 0 {name=p7 lab=body_sig}
C {iopin.sym} 1420 -220 0 0 {name=p8 lab=body_ref}
N -120 -400 1420 -400 {}
N -120 400 1420 400 {}
T {SELECT INVERTER} -100 -490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -60 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 60 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 80 -90 80 -400 {}
N 80 -60 80 -90 {}
N 80 90 80 400 {}
N 80 60 80 90 {}
N 40 -60 20 -60 {}
N 20 -60 20 60 {}
N 20 60 40 60 {}
N -120 0 20 0 {}
N 80 -30 80 30 {}
N 80 0 160 0 {}
C {lab_pin.sym} 160 0 0 1 {name=l1 lab=sel_b}
T {select inverter} 100 110 0 0 0.2 0.2 {}
T {SIGNAL WELL} 360 -490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -260 1 1 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -180 3 1 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 490 -280 460 -280 {}
N 460 -280 460 -160 {}
N 460 -160 490 -160 {}
N 550 -280 580 -280 {}
N 580 -280 580 -160 {}
N 580 -160 550 -160 {}
C {lab_pin.sym} 520 -240 0 1 {name=l2 lab=test_sel}
C {lab_pin.sym} 520 -200 0 1 {name=l3 lab=sel_b}
N 520 -280 520 -400 {}
N 520 -160 520 -60 {}
C {lab_pin.sym} 520 -60 0 1 {name=l4 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 520 180 1 1 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 3 1 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 490 160 460 160 {}
N 460 160 460 280 {}
N 460 280 490 280 {}
N 550 160 580 160 {}
N 580 160 580 280 {}
N 580 280 550 280 {}
C {lab_pin.sym} 520 200 0 1 {name=l5 lab=sel_b}
C {lab_pin.sym} 520 240 0 1 {name=l6 lab=test_sel}
N 520 280 520 400 {}
N 520 160 520 60 {}
C {lab_pin.sym} 520 60 0 1 {name=l7 lab=vdda}
N 320 -220 460 -220 {}
N 320 220 460 220 {}
N 580 -220 660 -220 {}
N 660 -220 660 220 {}
N 660 220 580 220 {}
N 660 0 760 0 {}
T {MN1: normal path,} 230 -180 0 0 0.2 0.2 {}
T {long L cuts leakage} 230 -160 0 0 0.2 0.2 {}
T {at 70 C} 230 -140 0 0 0.2 0.2 {}
T {MP1: PMOS half} 230 -120 0 0 0.2 0.2 {}
T {MN2: tester path} 230 260 0 0 0.2 0.2 {}
T {MP2: PMOS half} 230 280 0 0 0.2 0.2 {}
T {REFERENCE WELL} 960 -490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -260 1 1 {name=MP3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -180 3 1 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1090 -280 1060 -280 {}
N 1060 -280 1060 -160 {}
N 1060 -160 1090 -160 {}
N 1150 -280 1180 -280 {}
N 1180 -280 1180 -160 {}
N 1180 -160 1150 -160 {}
C {lab_pin.sym} 1120 -240 0 1 {name=l8 lab=test_sel}
C {lab_pin.sym} 1120 -200 0 1 {name=l9 lab=sel_b}
N 1120 -280 1120 -400 {}
N 1120 -160 1120 -60 {}
C {lab_pin.sym} 1120 -60 0 1 {name=l10 lab=vssa}
N 920 -220 1060 -220 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 60 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 -220 1280 -220 {}
N 1280 -220 1280 30 {}
N 1280 90 1280 400 {}
N 1280 60 1280 90 {}
C {lab_pin.sym} 1240 60 0 0 {name=l11 lab=test_sel}
N 1280 -220 1420 -220 {}
T {MN3: normal path,} 830 -180 0 0 0.2 0.2 {}
T {reference well} 830 -160 0 0 0.2 0.2 {}
T {MP3: PMOS half} 830 -140 0 0 0.2 0.2 {}
T {MN4: reference well to ground in test} 1010 110 0 0 0.2 0.2 {}
