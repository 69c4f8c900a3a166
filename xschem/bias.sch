v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=vssa}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=ib_env}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=ib_gain}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=ib_vtc}
C {iopin.sym} -500 -150 0 0 {name=p6 lab=vtrip}
T {PMOS MIRROR} -300 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=Mpref1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -270 0 1 {name=l1 lab=ncas}
C {lab_pin.sym} -180 -330 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -220 -300 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=vdda}
T {50 nA unit, L = 8 for rout} -270 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -300 0 0 {name=Mpref2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -270 0 1 {name=l5 lab=ncas}
C {lab_pin.sym} 40 -330 0 1 {name=l6 lab=vdda}
C {lab_pin.sym} 0 -300 0 0 {name=l7 lab=pbias}
C {lab_pin.sym} 40 -300 0 1 {name=l8 lab=vdda}
T {50 nA unit, L = 8 for rout} -50 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -300 0 0 {name=Mpdiode1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -270 0 1 {name=l9 lab=pbias}
C {lab_pin.sym} 260 -330 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} 220 -300 0 0 {name=l11 lab=pbias}
C {lab_pin.sym} 260 -300 0 1 {name=l12 lab=vdda}
T {50 nA unit, diode side} 170 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -300 0 0 {name=Mpdiode2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -270 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 480 -330 0 1 {name=l14 lab=vdda}
C {lab_pin.sym} 440 -300 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 480 -300 0 1 {name=l16 lab=vdda}
T {50 nA unit, diode side} 390 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 -300 0 0 {name=Menv1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -270 0 1 {name=l17 lab=ib_env}
C {lab_pin.sym} 700 -330 0 1 {name=l18 lab=vdda}
C {lab_pin.sym} 660 -300 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 700 -300 0 1 {name=l20 lab=vdda}
T {one unit, 50 nA, saturated at 1.6 V} 610 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=Mvtc1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l21 lab=ib_vtc}
C {lab_pin.sym} 920 -330 0 1 {name=l22 lab=vdda}
C {lab_pin.sym} 880 -300 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 920 -300 0 1 {name=l24 lab=vdda}
T {two units, 100 nA} 830 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -300 0 0 {name=Mvtc2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -270 0 1 {name=l25 lab=ib_vtc}
C {lab_pin.sym} 1140 -330 0 1 {name=l26 lab=vdda}
C {lab_pin.sym} 1100 -300 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 1140 -300 0 1 {name=l28 lab=vdda}
T {two units, 100 nA} 1050 -250 0 0 0.2 0.2 {}
T {BETA MULTIPLIER, K = 8} -300 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=Mdiode L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l29 lab=nbias}
C {lab_pin.sym} -180 30 0 1 {name=l30 lab=vssa}
C {lab_pin.sym} -220 0 0 0 {name=l31 lab=nbias}
C {lab_pin.sym} -180 0 0 1 {name=l32 lab=vssa}
T {4/4 unit, weak inversion} -270 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 0 0 0 {name=Mbeta1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 -30 0 1 {name=l33 lab=pbias}
C {lab_pin.sym} 40 30 0 1 {name=l34 lab=source}
C {lab_pin.sym} 0 0 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 40 0 0 1 {name=l36 lab=vssa}
T {unit of K = 8} -50 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=Mbeta2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l37 lab=pbias}
C {lab_pin.sym} 260 30 0 1 {name=l38 lab=source}
C {lab_pin.sym} 220 0 0 0 {name=l39 lab=nbias}
C {lab_pin.sym} 260 0 0 1 {name=l40 lab=vssa}
T {unit of K = 8} 170 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=Mbeta3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l41 lab=pbias}
C {lab_pin.sym} 480 30 0 1 {name=l42 lab=source}
C {lab_pin.sym} 440 0 0 0 {name=l43 lab=nbias}
C {lab_pin.sym} 480 0 0 1 {name=l44 lab=vssa}
T {unit of K = 8} 390 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=Mbeta4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l45 lab=pbias}
C {lab_pin.sym} 700 30 0 1 {name=l46 lab=source}
C {lab_pin.sym} 660 0 0 0 {name=l47 lab=nbias}
C {lab_pin.sym} 700 0 0 1 {name=l48 lab=vssa}
T {unit of K = 8} 610 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mbeta5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l49 lab=pbias}
C {lab_pin.sym} 920 30 0 1 {name=l50 lab=source}
C {lab_pin.sym} 880 0 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 920 0 0 1 {name=l52 lab=vssa}
T {unit of K = 8} 830 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=Mbeta6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 1 {name=l53 lab=pbias}
C {lab_pin.sym} 1140 30 0 1 {name=l54 lab=source}
C {lab_pin.sym} 1100 0 0 0 {name=l55 lab=nbias}
C {lab_pin.sym} 1140 0 0 1 {name=l56 lab=vssa}
T {unit of K = 8} 1050 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=Mbeta7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l57 lab=pbias}
C {lab_pin.sym} 1360 30 0 1 {name=l58 lab=source}
C {lab_pin.sym} 1320 0 0 0 {name=l59 lab=nbias}
C {lab_pin.sym} 1360 0 0 1 {name=l60 lab=vssa}
T {unit of K = 8} 1270 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=Mbeta8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l61 lab=pbias}
C {lab_pin.sym} 1580 30 0 1 {name=l62 lab=source}
C {lab_pin.sym} 1540 0 0 0 {name=l63 lab=nbias}
C {lab_pin.sym} 1580 0 0 1 {name=l64 lab=vssa}
T {unit of K = 8} 1490 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 0 0 0 {name=Mcas L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l65 lab=ncas}
C {lab_pin.sym} 1800 30 0 1 {name=l66 lab=nbias}
C {lab_pin.sym} 1760 0 0 0 {name=l67 lab=ncas}
C {lab_pin.sym} 1800 0 0 1 {name=l68 lab=vssa}
T {4/1, low Vgs for headroom} 1710 50 0 0 0.2 0.2 {}
T {NMOS OUTPUTS} -300 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 300 0 0 {name=Mgain1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 270 0 1 {name=l69 lab=ib_gain}
C {lab_pin.sym} -180 330 0 1 {name=l70 lab=vssa}
C {lab_pin.sym} -220 300 0 0 {name=l71 lab=nbias}
C {lab_pin.sym} -180 300 0 1 {name=l72 lab=vssa}
T {one unit, 100 nA} -270 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 300 0 0 {name=Mtrip1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 40 270 0 1 {name=l73 lab=trip_mid}
C {lab_pin.sym} 40 330 0 1 {name=l74 lab=vssa}
C {lab_pin.sym} 0 300 0 0 {name=l75 lab=nbias}
C {lab_pin.sym} 40 300 0 1 {name=l76 lab=vssa}
T {two units, I_x = 2 I_b} -50 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=Mtrip2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l77 lab=trip_mid}
C {lab_pin.sym} 260 330 0 1 {name=l78 lab=vssa}
C {lab_pin.sym} 220 300 0 0 {name=l79 lab=nbias}
C {lab_pin.sym} 260 300 0 1 {name=l80 lab=vssa}
T {two units, I_x = 2 I_b} 170 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=Mtripcas1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 270 0 1 {name=l81 lab=vtrip}
C {lab_pin.sym} 480 330 0 1 {name=l82 lab=trip_mid}
C {lab_pin.sym} 440 300 0 0 {name=l83 lab=ncas}
C {lab_pin.sym} 480 300 0 1 {name=l84 lab=vssa}
T {as Mcas} 390 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=Mtripcas2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l85 lab=vtrip}
C {lab_pin.sym} 700 330 0 1 {name=l86 lab=trip_mid}
C {lab_pin.sym} 660 300 0 0 {name=l87 lab=ncas}
C {lab_pin.sym} 700 300 0 1 {name=l88 lab=vssa}
T {as Mcas} 610 350 0 0 0.2 0.2 {}
T {START-UP} 900 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=Mstart_load L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l89 lab=startup_gate}
C {lab_pin.sym} 1020 270 0 1 {name=l90 lab=vdda}
C {lab_pin.sym} 980 300 0 0 {name=l91 lab=pbias}
C {lab_pin.sym} 1020 300 0 1 {name=l92 lab=vdda}
T {quarter unit, I/8} 930 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 300 0 0 {name=Mstart_sense L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 270 0 1 {name=l93 lab=startup_gate}
C {lab_pin.sym} 1240 330 0 1 {name=l94 lab=source}
C {lab_pin.sym} 1200 300 0 0 {name=l95 lab=nbias}
C {lab_pin.sym} 1240 300 0 1 {name=l96 lab=vssa}
T {quarter unit, I/4 at start, I/32 running} 1150 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 300 0 0 {name=Mstart_hold L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l97 lab=startup_gate}
C {lab_pin.sym} 1460 330 0 1 {name=l98 lab=ncas}
C {lab_pin.sym} 1420 300 0 0 {name=l99 lab=pbias}
C {lab_pin.sym} 1460 300 0 1 {name=l100 lab=vssa}
T {minimum size, leakage regime only} 1370 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 300 0 0 {name=Mstart_inject L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 330 0 1 {name=l101 lab=nbias}
C {lab_pin.sym} 1680 270 0 1 {name=l102 lab=vdda}
C {lab_pin.sym} 1640 300 0 0 {name=l103 lab=startup_gate}
C {lab_pin.sym} 1680 300 0 1 {name=l104 lab=vdda}
T {a few uA, only while starting} 1590 350 0 0 0.2 0.2 {}
T {Mstart_sense sits on the core resistor. Near zero current it sinks twice what Mstart_load gives, which turns the injector on.} 900 420 0 0 0.2 0.2 {}
T {At the operating point the resistor drop cuts it to a quarter of the load, so startup_gate sits at vdda.} 900 445 0 0 0.2 0.2 {}
T {Mstart_hold covers the leakage regime, where the mirrors no longer track.} 900 470 0 0 0.2 0.2 {}
C {capa.sym} 1960 300 0 0 {name=cw_nbias m=1 value=10f}
C {lab_pin.sym} 1960 270 0 1 {name=l105 lab=nbias}
C {lab_pin.sym} 1960 330 0 1 {name=l106 lab=vssa}
T {wire estimate} 1920 345 0 0 0.2 0.2 {}
C {capa.sym} 2120 300 0 0 {name=cw_pbias m=1 value=10f}
C {lab_pin.sym} 2120 270 0 1 {name=l107 lab=pbias}
C {lab_pin.sym} 2120 330 0 1 {name=l108 lab=vssa}
T {wire estimate} 2080 345 0 0 0.2 0.2 {}
T {CORE RESISTOR} -300 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 620 0 0 {name=Rcore1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 590 0 1 {name=l109 lab=source}
C {lab_pin.sym} -200 650 0 1 {name=l110 lab=core_r1}
C {lab_pin.sym} -220 620 0 0 {name=l111 lab=vssa}
T {100 kOhm unit} -240 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -40 620 0 0 {name=Rcore2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -40 590 0 1 {name=l112 lab=core_r1}
C {lab_pin.sym} -40 650 0 1 {name=l113 lab=core_r2}
C {lab_pin.sym} -60 620 0 0 {name=l114 lab=vssa}
T {100 kOhm unit} -80 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 620 0 0 {name=Rcore3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 590 0 1 {name=l115 lab=core_r2}
C {lab_pin.sym} 120 650 0 1 {name=l116 lab=core_r3}
C {lab_pin.sym} 100 620 0 0 {name=l117 lab=vssa}
T {100 kOhm unit} 80 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 620 0 0 {name=Rcore4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 280 590 0 1 {name=l118 lab=core_r3}
C {lab_pin.sym} 280 650 0 1 {name=l119 lab=core_r4}
C {lab_pin.sym} 260 620 0 0 {name=l120 lab=vssa}
T {100 kOhm unit} 240 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 620 0 0 {name=Rcore5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 590 0 1 {name=l121 lab=core_r4}
C {lab_pin.sym} 440 650 0 1 {name=l122 lab=core_r5}
C {lab_pin.sym} 420 620 0 0 {name=l123 lab=vssa}
T {100 kOhm unit} 400 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 620 0 0 {name=Rcore6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 590 0 1 {name=l124 lab=core_r5}
C {lab_pin.sym} 600 650 0 1 {name=l125 lab=core_r6}
C {lab_pin.sym} 580 620 0 0 {name=l126 lab=vssa}
T {100 kOhm unit} 560 665 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 620 0 0 {name=Rcore7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 590 0 1 {name=l127 lab=core_r6}
C {lab_pin.sym} 760 650 0 1 {name=l128 lab=vssa}
C {lab_pin.sym} 740 620 0 0 {name=l129 lab=vssa}
T {100 kOhm unit} 720 665 0 0 0.2 0.2 {}
T {TRIP LEVEL} -300 760 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 860 0 0 {name=Rtrip1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 830 0 1 {name=l130 lab=vdda}
C {lab_pin.sym} -200 890 0 1 {name=l131 lab=trip_r1}
C {lab_pin.sym} -220 860 0 0 {name=l132 lab=vssa}
T {core unit} -240 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -40 860 0 0 {name=Rtrip2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -40 830 0 1 {name=l133 lab=trip_r1}
C {lab_pin.sym} -40 890 0 1 {name=l134 lab=trip_r2}
C {lab_pin.sym} -60 860 0 0 {name=l135 lab=vssa}
T {core unit} -80 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 860 0 0 {name=Rtrip3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 830 0 1 {name=l136 lab=trip_r2}
C {lab_pin.sym} 120 890 0 1 {name=l137 lab=trip_r3}
C {lab_pin.sym} 100 860 0 0 {name=l138 lab=vssa}
T {core unit} 80 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 860 0 0 {name=Rtrip4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 280 830 0 1 {name=l139 lab=trip_r3}
C {lab_pin.sym} 280 890 0 1 {name=l140 lab=trip_r4}
C {lab_pin.sym} 260 860 0 0 {name=l141 lab=vssa}
T {core unit} 240 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 860 0 0 {name=Rtrip5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 830 0 1 {name=l142 lab=trip_r4}
C {lab_pin.sym} 440 890 0 1 {name=l143 lab=trip_r5}
C {lab_pin.sym} 420 860 0 0 {name=l144 lab=vssa}
T {core unit} 400 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 860 0 0 {name=Rtrip6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 830 0 1 {name=l145 lab=trip_r5}
C {lab_pin.sym} 600 890 0 1 {name=l146 lab=trip_r6}
C {lab_pin.sym} 580 860 0 0 {name=l147 lab=vssa}
T {core unit} 560 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 860 0 0 {name=Rtrip7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 830 0 1 {name=l148 lab=trip_r6}
C {lab_pin.sym} 760 890 0 1 {name=l149 lab=trip_r7}
C {lab_pin.sym} 740 860 0 0 {name=l150 lab=vssa}
T {core unit} 720 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 860 0 0 {name=Rtrip8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 920 830 0 1 {name=l151 lab=trip_r7}
C {lab_pin.sym} 920 890 0 1 {name=l152 lab=trip_r8}
C {lab_pin.sym} 900 860 0 0 {name=l153 lab=vssa}
T {core unit} 880 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 860 0 0 {name=Rtrip9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 830 0 1 {name=l154 lab=trip_r8}
C {lab_pin.sym} 1080 890 0 1 {name=l155 lab=trip_r9}
C {lab_pin.sym} 1060 860 0 0 {name=l156 lab=vssa}
T {core unit} 1040 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1240 860 0 0 {name=Rtrip10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1240 830 0 1 {name=l157 lab=trip_r9}
C {lab_pin.sym} 1240 890 0 1 {name=l158 lab=trip_r10}
C {lab_pin.sym} 1220 860 0 0 {name=l159 lab=vssa}
T {core unit} 1200 905 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 1040 0 0 {name=Rtrip11 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 1010 0 1 {name=l160 lab=trip_r10}
C {lab_pin.sym} -200 1070 0 1 {name=l161 lab=trip_r11}
C {lab_pin.sym} -220 1040 0 0 {name=l162 lab=vssa}
T {core unit} -240 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -40 1040 0 0 {name=Rtrip12 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -40 1010 0 1 {name=l163 lab=trip_r11}
C {lab_pin.sym} -40 1070 0 1 {name=l164 lab=trip_r12}
C {lab_pin.sym} -60 1040 0 0 {name=l165 lab=vssa}
T {core unit} -80 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 1040 0 0 {name=Rtrip13 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 1010 0 1 {name=l166 lab=trip_r12}
C {lab_pin.sym} 120 1070 0 1 {name=l167 lab=trip_r13}
C {lab_pin.sym} 100 1040 0 0 {name=l168 lab=vssa}
T {core unit} 80 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 280 1040 0 0 {name=Rtrip14 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 280 1010 0 1 {name=l169 lab=trip_r13}
C {lab_pin.sym} 280 1070 0 1 {name=l170 lab=trip_r14}
C {lab_pin.sym} 260 1040 0 0 {name=l171 lab=vssa}
T {core unit} 240 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 440 1040 0 0 {name=Rtrip15 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 440 1010 0 1 {name=l172 lab=trip_r14}
C {lab_pin.sym} 440 1070 0 1 {name=l173 lab=trip_r15}
C {lab_pin.sym} 420 1040 0 0 {name=l174 lab=vssa}
T {core unit} 400 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 1040 0 0 {name=Rtrip16 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1010 0 1 {name=l175 lab=trip_r15}
C {lab_pin.sym} 600 1070 0 1 {name=l176 lab=trip_r16}
C {lab_pin.sym} 580 1040 0 0 {name=l177 lab=vssa}
T {core unit} 560 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 760 1040 0 0 {name=Rtrip17 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 1010 0 1 {name=l178 lab=trip_r16}
C {lab_pin.sym} 760 1070 0 1 {name=l179 lab=trip_r17}
C {lab_pin.sym} 740 1040 0 0 {name=l180 lab=vssa}
T {core unit} 720 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 1040 0 0 {name=Rtrip18 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 920 1010 0 1 {name=l181 lab=trip_r17}
C {lab_pin.sym} 920 1070 0 1 {name=l182 lab=trip_r18}
C {lab_pin.sym} 900 1040 0 0 {name=l183 lab=vssa}
T {core unit} 880 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1040 0 0 {name=Rtrip19 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1010 0 1 {name=l184 lab=trip_r18}
C {lab_pin.sym} 1080 1070 0 1 {name=l185 lab=vtrip}
C {lab_pin.sym} 1060 1040 0 0 {name=l186 lab=vssa}
T {core unit} 1040 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1040 0 0 {name=Ctrip model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1010 0 1 {name=l187 lab=vtrip}
C {lab_pin.sym} 1400 1070 0 1 {name=l188 lab=vssa}
T {0.5 pF against comparator kick} 1360 1085 0 0 0.2 0.2 {}
