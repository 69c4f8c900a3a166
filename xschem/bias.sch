v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -760 0 1 {name=p1 lab=vdda}
C {iopin.sym} -300 320 0 1 {name=p2 lab=vssa}
C {iopin.sym} 2480 -440 0 0 {name=p3 lab=ib_env}
C {iopin.sym} 2600 -320 0 0 {name=p4 lab=ib_gain}
C {iopin.sym} 2820 -440 0 0 {name=p5 lab=ib_vtc}
C {iopin.sym} 4800 -220 0 0 {name=p6 lab=vtrip}
N -300 -760 4900 -760 {}
N -300 320 4900 320 {}
T {PMOS MIRROR} -300 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=Mpref1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -670 20 -760 {}
N 20 -640 20 -670 {}
N -20 -640 -40 -640 {}
N -40 -640 -40 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -640 0 0 {name=Mpref2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 180 -670 180 -760 {}
N 180 -640 180 -670 {}
N 140 -640 120 -640 {}
N 120 -640 120 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -640 0 0 {name=Mpdiode1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 340 -670 340 -760 {}
N 340 -640 340 -670 {}
N 300 -640 280 -640 {}
N 280 -640 280 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -640 0 0 {name=Mpdiode2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 500 -670 500 -760 {}
N 500 -640 500 -670 {}
N 460 -640 440 -640 {}
N 440 -640 440 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -640 0 0 {name=Mstart_load L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1960 -670 1960 -760 {}
N 1960 -640 1960 -670 {}
N 1920 -640 1900 -640 {}
N 1900 -640 1900 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -640 0 0 {name=Menv1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2440 -670 2440 -760 {}
N 2440 -640 2440 -670 {}
N 2400 -640 2380 -640 {}
N 2380 -640 2380 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -640 0 0 {name=Mvtc1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2600 -670 2600 -760 {}
N 2600 -640 2600 -670 {}
N 2560 -640 2540 -640 {}
N 2540 -640 2540 -560 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -640 0 0 {name=Mvtc2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2760 -670 2760 -760 {}
N 2760 -640 2760 -670 {}
N 2720 -640 2700 -640 {}
N 2700 -640 2700 -560 {}
N -200 -560 2700 -560 {}
C {lab_wire.sym} 620 -560 0 1 {name=l1 lab=pbias}
T {Mpref1, Mpref2: 50 nA unit, L = 8 for rout} -40 -740 0 0 0.2 0.2 {}
T {Mpdiode1, Mpdiode2: 50 nA unit, diode side} 300 -720 0 0 0.2 0.2 {}
N 340 -610 340 -560 {}
N 500 -610 500 -560 {}
C {capa.sym} -200 -470 0 0 {name=cw_pbias m=1 value=10f}
N -200 -500 -200 -560 {}
N -200 -440 -200 320 {}
T {wire estimate} -185 -430 0 0 0.15 0.15 {}
T {BETA MULTIPLIER, K = 8} -160 -140 0 0 0.4 0.4 {}
N 20 -610 20 -500 {}
N 20 -500 180 -500 {}
N 180 -500 180 -610 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -400 0 0 {name=Mcas L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 100 -500 100 -430 {}
N 60 -400 40 -400 {}
N 40 -400 40 -460 {}
N 40 -460 100 -460 {}
N 100 -400 200 -400 {}
C {lab_pin.sym} 200 -400 0 1 {name=l2 lab=vssa}
C {lab_wire.sym} 20 -500 0 0 {name=l3 lab=ncas}
C {sky130_fd_pr/nfet_01v8.sym} 80 -260 0 0 {name=Mdiode L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 100 -370 100 -290 {}
N 60 -260 40 -260 {}
N 40 -260 40 -320 {}
N 40 -320 100 -320 {}
N 100 -260 100 -230 {}
N 100 -230 100 320 {}
N 100 -340 280 -340 {}
N 280 -340 280 -440 {}
N 280 -520 1840 -520 {}
N 1840 -520 1840 -300 {}
C {lab_wire.sym} 200 -340 0 1 {name=l4 lab=nbias}
T {Mcas: 4/1, low Vgs} -150 -380 0 0 0.2 0.2 {}
T {for headroom} -150 -360 0 0 0.2 0.2 {}
T {Mdiode: 4/4 unit,} -150 -240 0 0 0.2 0.2 {}
T {weak inversion} -150 -220 0 0 0.2 0.2 {}
C {capa.sym} 240 -200 0 0 {name=cw_nbias m=1 value=10f}
N 240 -230 240 -340 {}
N 240 -170 240 320 {}
T {wire estimate} 260 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -440 0 0 {name=Mbeta1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 -470 340 -560 {}
N 300 -440 280 -440 {}
N 280 -440 280 -520 {}
N 340 -410 340 -380 {}
N 340 -440 410 -440 {}
C {lab_pin.sym} 410 -440 0 1 {name=l5 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 520 -440 0 0 {name=Mbeta2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 540 -470 540 -560 {}
N 500 -440 480 -440 {}
N 480 -440 480 -520 {}
N 540 -410 540 -380 {}
N 540 -440 610 -440 {}
C {lab_pin.sym} 610 -440 0 1 {name=l6 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 720 -440 0 0 {name=Mbeta3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 -470 740 -560 {}
N 700 -440 680 -440 {}
N 680 -440 680 -520 {}
N 740 -410 740 -380 {}
N 740 -440 810 -440 {}
C {lab_pin.sym} 810 -440 0 1 {name=l7 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 920 -440 0 0 {name=Mbeta4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 940 -470 940 -560 {}
N 900 -440 880 -440 {}
N 880 -440 880 -520 {}
N 940 -410 940 -380 {}
N 940 -440 1010 -440 {}
C {lab_pin.sym} 1010 -440 0 1 {name=l8 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -440 0 0 {name=Mbeta5 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1140 -470 1140 -560 {}
N 1100 -440 1080 -440 {}
N 1080 -440 1080 -520 {}
N 1140 -410 1140 -380 {}
N 1140 -440 1210 -440 {}
C {lab_pin.sym} 1210 -440 0 1 {name=l9 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -440 0 0 {name=Mbeta6 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1340 -470 1340 -560 {}
N 1300 -440 1280 -440 {}
N 1280 -440 1280 -520 {}
N 1340 -410 1340 -380 {}
N 1340 -440 1410 -440 {}
C {lab_pin.sym} 1410 -440 0 1 {name=l10 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -440 0 0 {name=Mbeta7 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1540 -470 1540 -560 {}
N 1500 -440 1480 -440 {}
N 1480 -440 1480 -520 {}
N 1540 -410 1540 -380 {}
N 1540 -440 1610 -440 {}
C {lab_pin.sym} 1610 -440 0 1 {name=l11 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -440 0 0 {name=Mbeta8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1740 -470 1740 -560 {}
N 1700 -440 1680 -440 {}
N 1680 -440 1680 -520 {}
N 1740 -410 1740 -380 {}
N 1740 -440 1810 -440 {}
C {lab_pin.sym} 1810 -440 0 1 {name=l12 lab=vssa}
N 340 -380 1800 -380 {}
N 1800 -380 1800 -240 {}
N 1800 -240 1960 -240 {}
C {lab_wire.sym} 1000 -380 0 1 {name=l13 lab=source}
T {Mbeta1 to Mbeta8: unit of K = 8} 900 -340 0 0 0.2 0.2 {}
T {CORE RESISTOR} 390 -20 0 0 0.4 0.4 {}
N 340 -380 340 -100 {}
N 340 -100 360 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 390 -100 3 0 {name=Rcore1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 390 -80 390 -60 {}
N 420 -100 460 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 490 -100 3 0 {name=Rcore2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 490 -80 490 -60 {}
N 520 -100 560 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 590 -100 3 0 {name=Rcore3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 590 -80 590 -60 {}
N 620 -100 660 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 690 -100 3 0 {name=Rcore4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 690 -80 690 -60 {}
N 720 -100 760 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 790 -100 3 0 {name=Rcore5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 790 -80 790 -60 {}
N 820 -100 860 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 890 -100 3 0 {name=Rcore6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 890 -80 890 -60 {}
N 920 -100 960 -100 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 990 -100 3 0 {name=Rcore7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 990 -80 990 -60 {}
N 1020 -100 1060 -100 {}
N 390 -60 990 -60 {}
N 1050 -100 1080 -100 {}
N 1080 -100 1080 320 {}
N 990 -60 1080 -60 {}
T {Rcore1 to Rcore7: 100 kOhm unit} 390 30 0 0 0.2 0.2 {}
T {START-UP} 2020 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -300 0 0 {name=Mstart_sense L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1960 -610 1960 -330 {}
N 1840 -300 1920 -300 {}
N 1960 -270 1960 -240 {}
N 1960 -300 2030 -300 {}
C {lab_pin.sym} 2030 -300 0 1 {name=l14 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -300 0 0 {name=Mstart_hold L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1960 -400 2260 -400 {}
N 2260 -400 2260 -330 {}
C {lab_pin.sym} 2220 -300 0 0 {name=l15 lab=pbias}
C {lab_pin.sym} 2260 -270 0 1 {name=l16 lab=ncas}
N 2260 -300 2330 -300 {}
C {lab_pin.sym} 2330 -300 0 1 {name=l17 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -640 0 0 {name=Mstart_inject L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2280 -670 2280 -760 {}
N 2280 -640 2280 -670 {}
N 2240 -640 2220 -640 {}
N 2220 -640 2220 -400 {}
N 2280 -610 2280 -470 {}
C {lab_pin.sym} 2280 -470 0 1 {name=l18 lab=nbias}
C {lab_wire.sym} 1960 -470 0 0 {name=l19 lab=startup_gate}
T {Mstart_load: quarter unit, I/8} 1860 -200 0 0 0.2 0.2 {}
T {Mstart_sense: quarter unit, I/4 at start, I/32 running} 1860 -180 0 0 0.2 0.2 {}
T {Mstart_hold: minimum size, leakage regime only} 1860 -160 0 0 0.2 0.2 {}
T {Mstart_inject: a few uA, only while starting} 1860 -140 0 0 0.2 0.2 {}
T {Mstart_sense sits on the core resistor. Near zero current it sinks twice what Mstart_load gives,} 1860 -100 0 0 0.2 0.2 {}
T {which turns the injector on. At the operating point the resistor drop cuts it to a quarter} 1860 -80 0 0 0.2 0.2 {}
T {of the load, so startup_gate sits at vdda. Mstart_hold covers the leakage regime, where the} 1860 -60 0 0 0.2 0.2 {}
T {mirrors no longer track.} 1860 -40 0 0 0.2 0.2 {}
T {OUTPUTS} 2380 -420 0 0 0.4 0.4 {}
N 2440 -610 2440 -440 {}
N 2440 -440 2480 -440 {}
N 2600 -610 2600 -460 {}
N 2600 -460 2760 -460 {}
N 2760 -460 2760 -610 {}
N 2760 -460 2760 -440 {}
N 2760 -440 2820 -440 {}
T {Menv1: one unit, 50 nA, saturated at 1.6 V} 2380 -370 0 0 0.2 0.2 {}
T {Mvtc1, Mvtc2: two units, 100 nA} 2380 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -260 0 0 {name=Mgain1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2540 -290 2540 -320 {}
N 2540 -320 2600 -320 {}
C {lab_pin.sym} 2500 -260 0 0 {name=l20 lab=nbias}
N 2540 -260 2540 -230 {}
N 2540 -230 2540 320 {}
T {Mgain1: one unit, 100 nA} 2560 -200 0 0 0.2 0.2 {}
T {TRIP LEVEL} 2900 -600 0 0 0.4 0.4 {}
N 2900 -760 2900 -380 {}
N 2900 -380 2950 -380 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2980 -380 3 0 {name=Rtrip1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 2980 -360 2980 -340 {}
N 3010 -380 3050 -380 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3080 -380 3 0 {name=Rtrip2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3080 -360 3080 -340 {}
N 3110 -380 3150 -380 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3180 -380 3 0 {name=Rtrip3 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3180 -360 3180 -340 {}
N 3210 -380 3250 -380 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3280 -380 3 0 {name=Rtrip4 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3280 -360 3280 -340 {}
N 3310 -380 3350 -380 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3380 -380 3 0 {name=Rtrip5 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3380 -360 3380 -340 {}
N 3410 -380 3450 -380 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3480 -380 3 0 {name=Rtrip6 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3480 -360 3480 -340 {}
N 3510 -380 3550 -380 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3580 -380 3 0 {name=Rtrip7 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3580 -360 3580 -340 {}
N 3610 -380 3650 -380 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3680 -380 3 0 {name=Rtrip8 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3680 -360 3680 -340 {}
N 3710 -380 3750 -380 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3780 -380 3 0 {name=Rtrip9 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3780 -360 3780 -340 {}
N 3810 -380 3850 -380 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3880 -380 3 0 {name=Rtrip10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3880 -360 3880 -340 {}
N 2980 -340 3880 -340 {}
C {lab_pin.sym} 3880 -340 0 1 {name=l21 lab=vssa}
N 3910 -380 3940 -380 {}
N 3940 -380 3940 -300 {}
N 3940 -300 2900 -300 {}
N 2900 -300 2900 -220 {}
N 2900 -220 2950 -220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2980 -220 3 0 {name=Rtrip11 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 2980 -200 2980 -180 {}
N 3010 -220 3050 -220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3080 -220 3 0 {name=Rtrip12 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3080 -200 3080 -180 {}
N 3110 -220 3150 -220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3180 -220 3 0 {name=Rtrip13 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3180 -200 3180 -180 {}
N 3210 -220 3250 -220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3280 -220 3 0 {name=Rtrip14 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3280 -200 3280 -180 {}
N 3310 -220 3350 -220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3380 -220 3 0 {name=Rtrip15 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3380 -200 3380 -180 {}
N 3410 -220 3450 -220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3480 -220 3 0 {name=Rtrip16 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3480 -200 3480 -180 {}
N 3510 -220 3550 -220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3580 -220 3 0 {name=Rtrip17 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3580 -200 3580 -180 {}
N 3610 -220 3650 -220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3680 -220 3 0 {name=Rtrip18 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3680 -200 3680 -180 {}
N 3710 -220 3750 -220 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3780 -220 3 0 {name=Rtrip19 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
N 3780 -200 3780 -180 {}
N 2980 -180 3780 -180 {}
C {lab_pin.sym} 3780 -180 0 1 {name=l22 lab=vssa}
T {Rtrip1 to Rtrip19: core unit} 2980 -150 0 0 0.2 0.2 {}
N 3810 -220 4020 -220 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -60 0 1 {name=Mtripcas1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4220 -60 0 0 {name=Mtripcas2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4080 -90 4080 -120 {}
N 4080 -120 4240 -120 {}
N 4240 -120 4240 -90 {}
N 4080 -30 4080 0 {}
N 4080 0 4240 0 {}
N 4240 0 4240 -30 {}
N 4120 -60 4200 -60 {}
C {lab_pin.sym} 4160 -60 1 0 {name=l23 lab=ncas}
N 4080 -60 4010 -60 {}
C {lab_pin.sym} 4010 -60 0 0 {name=l24 lab=vssa}
N 4240 -60 4310 -60 {}
C {lab_pin.sym} 4310 -60 0 1 {name=l25 lab=vssa}
N 4020 -220 4020 -120 {}
N 4020 -120 4240 -120 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 140 0 1 {name=Mtrip1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4220 140 0 0 {name=Mtrip2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4080 110 4080 80 {}
N 4080 80 4240 80 {}
N 4240 80 4240 110 {}
N 4080 170 4080 200 {}
N 4080 200 4240 200 {}
N 4240 200 4240 170 {}
N 4120 140 4200 140 {}
C {lab_pin.sym} 4160 140 1 0 {name=l26 lab=nbias}
N 4080 140 4010 140 {}
C {lab_pin.sym} 4010 140 0 0 {name=l27 lab=vssa}
N 4240 140 4310 140 {}
C {lab_pin.sym} 4310 140 0 1 {name=l28 lab=vssa}
N 4120 0 4120 80 {}
C {lab_wire.sym} 4120 40 0 0 {name=l29 lab=trip_mid}
N 4180 200 4180 320 {}
T {Mtripcas1, Mtripcas2: as Mcas} 4350 -40 0 0 0.2 0.2 {}
T {Mtrip1, Mtrip2: two units, I_x = 2 I_b} 4350 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4650 -150 0 0 {name=Ctrip model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 4020 -220 4650 -220 {}
N 4650 -220 4650 -180 {}
N 4650 -120 4650 320 {}
T {0.5 pF against comparator kick} 4670 -100 0 0 0.2 0.2 {}
N 4650 -220 4800 -220 {}
