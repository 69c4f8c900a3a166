v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vssa}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=test_sel}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=gain_p}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=gain_n}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=test_in}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=body_sig}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=body_ref}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=sel_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=test_sel}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdda}
T {select inverter} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=sel_b}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=test_sel}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vssa}
T {select inverter} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=gain_p}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=sel_b}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=body_sig}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vssa}
T {normal path, long L cuts leakage at 70 C} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=gain_p}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=test_sel}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=body_sig}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdda}
T {normal path, PMOS half} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=test_in}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=test_sel}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=body_sig}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vssa}
T {tester path} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=test_in}
C {lab_pin.sym} 380 160 0 0 {name=l22 lab=sel_b}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=body_sig}
C {lab_pin.sym} 420 160 0 1 {name=l24 lab=vdda}
T {tester path, PMOS half} 460 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l25 lab=gain_n}
C {lab_pin.sym} 780 160 0 0 {name=l26 lab=sel_b}
C {lab_pin.sym} 820 190 0 1 {name=l27 lab=body_ref}
C {lab_pin.sym} 820 160 0 1 {name=l28 lab=vssa}
T {normal path, reference well} 860 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=MP3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l29 lab=gain_n}
C {lab_pin.sym} 1180 160 0 0 {name=l30 lab=test_sel}
C {lab_pin.sym} 1220 130 0 1 {name=l31 lab=body_ref}
C {lab_pin.sym} 1220 160 0 1 {name=l32 lab=vdda}
T {normal path, PMOS half} 1260 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=body_ref}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=test_sel}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vssa}
T {reference well to ground in test} 60 360 0 0 0.2 0.2 {}
