v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -240 -420 0 1 {name=p1 lab=vdda}
C {iopin.sym} -240 520 0 1 {name=p2 lab=vssa}
C {ipin.sym} -240 -240 0 0 {name=p3 lab=ib_gain}
C {ipin.sym} -240 150 0 0 {name=p4 lab=det_p}
C {ipin.sym} -240 110 0 0 {name=p5 lab=det_n}
C {opin.sym} 940 230 0 0 {name=p6 lab=gain_p}
C {opin.sym} 1860 230 0 0 {name=p7 lab=gain_n}
N -240 -420 1940 -420 {}
N -240 520 1940 520 {}
T {TAIL MIRROR} -240 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -310 0 0 {name=M1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 -340 420 -420 {}
N 420 -310 420 -340 {}
N 380 -310 360 -310 {}
N 360 -310 360 -240 {}
N 420 -280 420 -240 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -310 0 0 {name=M2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -340 620 -420 {}
N 620 -310 620 -340 {}
N 580 -310 560 -310 {}
N 560 -310 560 -240 {}
N 620 -280 620 -240 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -310 0 0 {name=M3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 -340 820 -420 {}
N 820 -310 820 -340 {}
N 780 -310 760 -310 {}
N 760 -310 760 -240 {}
N 820 -280 820 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -310 0 0 {name=M4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 -340 1020 -420 {}
N 1020 -310 1020 -340 {}
N 980 -310 960 -310 {}
N 960 -310 960 -240 {}
N 1020 -280 1020 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -310 0 0 {name=M5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -340 1220 -420 {}
N 1220 -310 1220 -340 {}
N 1180 -310 1160 -310 {}
N 1160 -310 1160 -240 {}
N 1220 -280 1220 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -310 0 0 {name=M6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1420 -340 1420 -420 {}
N 1420 -310 1420 -340 {}
N 1380 -310 1360 -310 {}
N 1360 -310 1360 -240 {}
N 1420 -280 1420 -200 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -310 0 0 {name=M7 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1620 -340 1620 -420 {}
N 1620 -310 1620 -340 {}
N 1580 -310 1560 -310 {}
N 1560 -310 1560 -240 {}
N 1620 -280 1620 -200 {}
N -240 -240 1560 -240 {}
N 820 -200 1620 -200 {}
T {M1, M2: diode unit, 50 nA each} 360 -190 0 0 0.2 0.2 {}
T {M3 to M7: tail unit, five make 250 nA} 1220 -190 0 0 0.2 0.2 {}
N 920 -200 920 -70 {}
C {lab_wire.sym} 920 -120 0 1 {name=l1 lab=tail}
C {capa.sym} 1100 -130 0 0 {name=cw_tail m=1 value=3f}
N 1100 -160 920 -160 {}
C {lab_pin.sym} 1100 -100 0 0 {name=l2 lab=vssa}
T {wire estimate} 1115 -105 0 0 0.15 0.15 {}
T {INPUT PAIR} -240 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 0 0 0 {name=M8 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 180 -30 180 -70 {}
N 180 30 180 70 {}
N 140 0 120 0 {}
N 120 0 120 110 {}
N 180 0 250 0 {}
C {lab_pin.sym} 250 0 0 1 {name=l3 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=M9 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 380 -30 380 -70 {}
N 380 30 380 70 {}
N 340 0 320 0 {}
N 320 0 320 110 {}
N 380 0 450 0 {}
C {lab_pin.sym} 450 0 0 1 {name=l4 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=M10 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 580 -30 580 -70 {}
N 580 30 580 70 {}
N 540 0 520 0 {}
N 520 0 520 110 {}
N 580 0 650 0 {}
C {lab_pin.sym} 650 0 0 1 {name=l5 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 0 0 0 {name=M11 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 780 -30 780 -70 {}
N 780 30 780 70 {}
N 740 0 720 0 {}
N 720 0 720 110 {}
N 780 0 850 0 {}
C {lab_pin.sym} 850 0 0 1 {name=l6 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=M12 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1100 -30 1100 -70 {}
N 1100 30 1100 70 {}
N 1060 0 1040 0 {}
N 1040 0 1040 150 {}
N 1100 0 1170 0 {}
C {lab_pin.sym} 1170 0 0 1 {name=l7 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=M13 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1300 -30 1300 -70 {}
N 1300 30 1300 70 {}
N 1260 0 1240 0 {}
N 1240 0 1240 150 {}
N 1300 0 1370 0 {}
C {lab_pin.sym} 1370 0 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 0 0 0 {name=M14 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1500 -30 1500 -70 {}
N 1500 30 1500 70 {}
N 1460 0 1440 0 {}
N 1440 0 1440 150 {}
N 1500 0 1570 0 {}
C {lab_pin.sym} 1570 0 0 1 {name=l9 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=M15 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1700 -30 1700 -70 {}
N 1700 30 1700 70 {}
N 1660 0 1640 0 {}
N 1640 0 1640 150 {}
N 1700 0 1770 0 {}
C {lab_pin.sym} 1770 0 0 1 {name=l10 lab=tail}
N 180 -70 1700 -70 {}
N 180 70 820 70 {}
N 1100 70 1740 70 {}
N -240 110 720 110 {}
N -240 150 1640 150 {}
T {M8 to M11 from det_n, M12 to M15 from det_p, four units a side:} -200 190 0 0 0.2 0.2 {}
T {LVT, 80 um2 unit for matching, n-well on tail so that the gates} -200 210 0 0 0.2 0.2 {}
T {do not couple det_p and det_n to vdda at power-up} -200 230 0 0 0.2 0.2 {}
T {LOADS} -240 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 300 0 0 {name=R1 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 400 0 0 {name=R2 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
N 820 70 820 270 {}
N 820 330 820 370 {}
N 820 430 820 520 {}
N 800 300 780 300 {}
N 780 300 780 520 {}
N 800 400 780 400 {}
N 820 230 940 230 {}
T {R_L units, 125 mV common level} 840 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 300 0 0 {name=R3 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1740 400 0 0 {name=R4 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1740 70 1740 270 {}
N 1740 330 1740 370 {}
N 1740 430 1740 520 {}
N 1720 300 1700 300 {}
N 1700 300 1700 520 {}
N 1720 400 1700 400 {}
N 1740 230 1860 230 {}
T {R_L units, 125 mV common level} 1760 330 0 0 0.2 0.2 {}
N 1300 -160 1100 -160 {}
C {capa.sym} 1300 -130 0 0 {name=CNW m=1 value=150f footprint=1206 device="well junction"}
C {lab_pin.sym} 1300 -100 0 0 {name=l11 lab=vssa}
T {CNW: pair n-well to substrate,} 1400 -150 0 0 0.2 0.2 {}
T {kit nwell cj, cjsw at 0.8 V} 1400 -130 0 0 0.2 0.2 {}
