v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -580 0 1 {name=p1 lab=vdda}
C {iopin.sym} -300 360 0 1 {name=p2 lab=vssa}
C {ipin.sym} 410 -100 0 0 {name=p3 lab=rf_in}
C {ipin.sym} -300 -300 0 0 {name=p4 lab=ib_env}
C {opin.sym} 1010 50 0 0 {name=p5 lab=det_p}
C {opin.sym} 2140 50 0 0 {name=p6 lab=det_n}
N -300 -580 2000 -580 {}
N -300 360 2000 360 {}
T {GATE BIAS STACK} -300 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=1 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2 L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -300 -300 20 -300 {}
N 20 -300 20 -130 {}
N -20 -100 -40 -100 {}
N -40 -100 -40 -160 {}
N -40 -160 20 -160 {}
N 20 -100 20 -70 {}
N 20 -70 20 50 {}
N -20 80 -40 80 {}
N -40 80 -40 0 {}
N -40 0 20 0 {}
N 20 80 20 110 {}
N 20 110 20 360 {}
T {M1: W/L of M3A and M3B together,} -280 -60 0 0 0.2 0.2 {}
T {own p-well} -280 -40 0 0 0.2 0.2 {}
T {M2: sets det level,} -280 120 0 0 0.2 0.2 {}
T {72 um2 unit for matching} -280 140 0 0 0.2 0.2 {}
N 20 0 60 0 {}
N 60 0 100 0 {}
N 100 0 100 180 {}
N 100 180 720 180 {}
N 720 180 720 240 {}
C {lab_wire.sym} 160 180 0 1 {name=l1 lab=mirror}
T {SIGNAL FOLLOWER} 460 -500 0 0 0.4 0.4 {}
N 20 -300 40 -300 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 70 -300 3 0 {name=R1 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
N 70 -280 70 -260 {}
N 100 -300 140 -300 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 170 -300 3 0 {name=R2 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
N 170 -280 170 -260 {}
N 200 -300 630 -300 {}
N 70 -260 170 -260 {}
C {lab_pin.sym} 170 -260 0 1 {name=l2 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 690 -100 0 0 {name=M3A L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=M3B L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 840 -130 840 -580 {}
N 840 -100 840 -70 {}
N 840 -70 840 50 {}
N 630 -200 780 -200 {}
N 780 -200 780 -100 {}
N 780 -100 800 -100 {}
N 710 -130 710 -580 {}
N 710 -100 710 -70 {}
N 630 -300 630 -100 {}
N 630 -100 670 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 690 240 0 0 {name=M4 L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 710 -70 710 210 {}
N 710 240 710 270 {}
N 710 270 710 360 {}
N 670 240 650 240 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 830 110 0 0 {name=C2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 710 50 770 50 {}
N 770 50 830 50 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 770 110 0 0 {name=C5 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 770 50 770 80 {}
N 770 140 770 360 {}
N 830 50 830 80 {}
N 830 140 830 360 {}
N 830 50 890 50 {}
N 890 50 1010 50 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 530 -100 1 0 {name=C1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 560 -100 630 -100 {}
N 410 -100 500 -100 {}
N 650 240 630 240 {}
N 630 240 630 180 {}
C {capa.sym} 630 40 0 0 {name=cw_gate_p m=1 value=3f}
N 630 10 630 -100 {}
C {lab_pin.sym} 630 70 0 0 {name=l3 lab=vssa}
T {wire estimate} 645 60 0 0 0.15 0.15 {}
C {lab_wire.sym} 630 -200 0 0 {name=l4 lab=gate_p}
T {C1: about 1 pF,} 300 -70 0 0 0.2 0.2 {}
T {HP far below carrier} 300 -50 0 0 0.2 0.2 {}
T {M3A, M3B: regular Vt, two W20 L1 units in their own tubs,} 720 -340 0 0 0.2 0.2 {}
T {interleaved A B B A with M5A, M5B against gradients} 720 -320 0 0 0.2 0.2 {}
T {40 um2 for a pair Vt sigma of 0.77 mV} 720 -300 0 0 0.2 0.2 {}
T {larger loads C1 and cuts the 100 mV output} 720 -280 0 0 0.2 0.2 {}
T {M4: unit of M2, 50 nA} 710 290 0 0 0.2 0.2 {}
T {C2, C5: 2 pF in two 22 um units,} 830 180 0 0 0.2 0.2 {}
T {ripple 4 mVpp} 830 200 0 0 0.2 0.2 {}
T {R1, R2: two units, 1.0 MOhm} 70 -240 0 0 0.2 0.2 {}
T {gate settles in about 1 us} 70 -220 0 0 0.2 0.2 {}
T {REPLICA FOLLOWER} 1090 -500 0 0 0.4 0.4 {}
C {lab_pin.sym} 1130 -300 0 0 {name=l5 lab=ib_env}
N 1130 -300 1150 -300 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1180 -300 3 0 {name=R3 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1180 -280 1180 -260 {}
N 1210 -300 1250 -300 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 -300 3 0 {name=R4 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1280 -280 1280 -260 {}
N 1310 -300 1740 -300 {}
N 1180 -260 1280 -260 {}
C {lab_pin.sym} 1280 -260 0 1 {name=l6 lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M5A L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1930 -100 0 0 {name=M5B L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1950 -130 1950 -580 {}
N 1950 -100 1950 -70 {}
N 1950 -70 1950 50 {}
N 1740 -200 1890 -200 {}
N 1890 -200 1890 -100 {}
N 1890 -100 1910 -100 {}
N 1820 -130 1820 -580 {}
N 1820 -100 1820 -70 {}
N 1740 -300 1740 -100 {}
N 1740 -100 1780 -100 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 240 0 0 {name=M6 L=6 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1820 -70 1820 210 {}
N 1820 240 1820 270 {}
N 1820 270 1820 360 {}
N 1780 240 1760 240 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 110 0 0 {name=C4 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1820 50 1880 50 {}
N 1880 50 1940 50 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 110 0 0 {name=C6 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1880 50 1880 80 {}
N 1880 140 1880 360 {}
N 1940 50 1940 80 {}
N 1940 140 1940 360 {}
N 1940 50 2000 50 {}
N 2000 50 2140 50 {}
C {lab_pin.sym} 1740 240 0 0 {name=l7 lab=mirror}
N 1760 240 1740 240 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 0 0 0 {name=C3 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1620 -30 1620 -100 {}
N 1620 -100 1740 -100 {}
N 1620 30 1620 360 {}
C {capa.sym} 1500 0 0 0 {name=cw_gate_n m=1 value=3f}
N 1500 -30 1500 -100 {}
N 1500 -100 1620 -100 {}
N 1500 30 1500 360 {}
T {wire estimate} 1520 30 0 0 0.15 0.15 {}
C {lab_wire.sym} 1740 -200 0 0 {name=l8 lab=gate_n}
T {C3: copy of C1,} 1640 60 0 0 0.2 0.2 {}
T {bottom plate to vssa} 1640 80 0 0 0.2 0.2 {}
T {M5A, M5B: copies of M3A, M3B, zero-field level} 1830 -170 0 0 0.2 0.2 {}
T {M6: unit of M2, 50 nA} 1820 290 0 0 0.2 0.2 {}
T {C4, C6: copies of C2, C5} 1940 180 0 0 0.2 0.2 {}
T {R3, R4: as R1, R2} 1180 -240 0 0 0.2 0.2 {}
T {M1 and each unit of M3 and M5 sit in their own p-well inside deep n-well on vdda, with body on source.} -300 400 0 0 0.25 0.25 {}
T {Their junctions are drawn as capacitors with the kit pw2dn and ps2dn cj and cjsw at the working reverse bias,} -300 430 0 0 0.25 0.25 {}
T {because the kit diode models give a false DC current of microamps in ngspice at some areas.} -300 460 0 0 0.25 0.25 {}
T {Drawn tubs at 1.35 V and vdda: each follower unit p-well 74.7 um2 and 37.7 um, deep n-well 136.8 um2 and 49.2 um; M1 131.3 um2 and 57.7 um, 222.0 um2 and 69.2 um.} -300 490 0 0 0.25 0.25 {}
C {capa.sym} 60 -30 0 0 {name=CPW1 m=1 value=49f footprint=1206 device="well junction"}
C {lab_pin.sym} 60 -60 0 1 {name=l9 lab=vdda}
C {capa.sym} -120 270 0 0 {name=CDNW1 m=1 value=51f footprint=1206 device="well junction"}
C {lab_pin.sym} -120 240 0 1 {name=l10 lab=vdda}
C {lab_pin.sym} -120 300 0 1 {name=l11 lab=vssa}
T {CPW1, CDNW1: wells of M1} -100 320 0 0 0.2 0.2 {}
C {capa.sym} 890 -20 0 0 {name=CPW3A m=1 value=29f footprint=1206 device="well junction"}
C {lab_pin.sym} 890 -50 0 1 {name=l12 lab=vdda}
N 890 10 890 50 {}
C {capa.sym} 960 -20 0 0 {name=CPW3B m=1 value=29f footprint=1206 device="well junction"}
C {lab_pin.sym} 960 -50 0 1 {name=l24 lab=vdda}
N 960 10 960 50 {}
C {capa.sym} 1010 280 0 0 {name=CDNW3A m=1 value=35f footprint=1206 device="well junction"}
C {lab_pin.sym} 1010 250 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 1010 310 0 1 {name=l14 lab=vssa}
C {capa.sym} 1090 280 0 0 {name=CDNW3B m=1 value=35f footprint=1206 device="well junction"}
C {lab_pin.sym} 1090 250 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1090 310 0 1 {name=l26 lab=vssa}
T {CPW3A, CPW3B, CDNW3A, CDNW3B:} 900 -130 0 0 0.2 0.2 {}
T {tubs of M3A and M3B} 900 -110 0 0 0.2 0.2 {}
C {capa.sym} 2010 -20 0 0 {name=CPW5A m=1 value=29f footprint=1206 device="well junction"}
C {lab_pin.sym} 2010 -50 0 1 {name=l15 lab=vdda}
N 2010 10 2010 50 {}
C {capa.sym} 2080 -20 0 0 {name=CPW5B m=1 value=29f footprint=1206 device="well junction"}
C {lab_pin.sym} 2080 -50 0 1 {name=l27 lab=vdda}
N 2080 10 2080 50 {}
C {capa.sym} 2120 280 0 0 {name=CDNW5A m=1 value=35f footprint=1206 device="well junction"}
C {lab_pin.sym} 2120 250 0 1 {name=l16 lab=vdda}
C {lab_pin.sym} 2120 310 0 1 {name=l17 lab=vssa}
C {capa.sym} 2200 280 0 0 {name=CDNW5B m=1 value=35f footprint=1206 device="well junction"}
C {lab_pin.sym} 2200 250 0 1 {name=l28 lab=vdda}
C {lab_pin.sym} 2200 310 0 1 {name=l29 lab=vssa}
T {CPW5A, CPW5B, CDNW5A, CDNW5B:} 2010 -130 0 0 0.2 0.2 {}
T {tubs of M5A and M5B} 2010 -110 0 0 0.2 0.2 {}
T {START-UP BOOST} -700 -640 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -470 2 0 {name=C7 W=5.5 L=5.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N -600 -500 -600 -520 {}
N -600 -520 -460 -520 {}
N -460 -520 -460 -410 {}
C {lab_pin.sym} -600 -520 0 0 {name=l18 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 -380 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -460 -380 -420 -380 {}
C {lab_pin.sym} -420 -380 0 1 {name=l19 lab=vssa}
N -460 -350 -460 -320 {}
C {lab_pin.sym} -460 -320 0 1 {name=l20 lab=ib_env}
N -600 -440 -600 -380 {}
N -600 -380 -500 -380 {}
N -600 -380 -600 -290 {}
C {lab_wire.sym} -600 -410 0 0 {name=l21 lab=kick}
C {sky130_fd_pr/nfet_01v8.sym} -620 -260 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -600 -260 -600 -230 {}
N -600 -230 -600 -200 {}
C {lab_pin.sym} -600 -200 0 0 {name=l22 lab=vssa}
N -680 -260 -640 -260 {}
C {lab_pin.sym} -680 -260 0 0 {name=l23 lab=mirror}
T {C7: 65 fF, the supply ramp} -700 -150 0 0 0.2 0.2 {}
T {couples kick up} -700 -130 0 0 0.2 0.2 {}
T {M7: LVT, lifts ib_env near its level} -700 -100 0 0 0.2 0.2 {}
T {at ss_cold and 1.6 V, no overshoot at ff_hot} -700 -80 0 0 0.2 0.2 {}
T {M8: clears kick once the sinks conduct,} -700 -50 0 0 0.2 0.2 {}
T {then carries no current} -700 -30 0 0 0.2 0.2 {}
T {The 50 nA alone took 29 us at tt and 44 us at ss_cold to charge the gate bias (about 3.5 pF).} -300 520 0 0 0.25 0.25 {}
