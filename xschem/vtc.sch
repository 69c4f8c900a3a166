v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -420 0 1 {name=p1 lab=vdda}
C {iopin.sym} -300 400 0 1 {name=p2 lab=vssa}
C {iopin.sym} -300 170 0 1 {name=p3 lab=ib_vtc}
C {iopin.sym} -300 -320 0 1 {name=p4 lab=vtrip}
C {iopin.sym} -300 -350 0 1 {name=p5 lab=vtc_reset}
C {iopin.sym} 1680 120 0 1 {name=p6 lab=body_sig}
C {iopin.sym} 5480 120 0 1 {name=p7 lab=body_ref}
C {iopin.sym} 5180 -60 0 0 {name=p8 lab=sig_done}
C {iopin.sym} 8980 -60 0 0 {name=p9 lab=ref_done}
T {RESET} -200 -570 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MRP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 -420 220 -180 {}
N 220 -150 220 -180 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 90 220 400 {}
N 220 60 220 90 {}
N 160 -350 160 -150 {}
N 160 -150 160 -60 {}
N 160 -60 160 60 {}
N 180 -150 160 -150 {}
N 180 60 160 60 {}
N 220 -120 220 -60 {}
N 220 -60 220 30 {}
N 220 -60 300 -60 {}
N 300 -380 300 -60 {}
C {lab_wire.sym} 300 -380 0 1 {name=l1 lab=reset_b}
T {MRP, MRN: reset_b for the precharge} 240 -20 0 0 0.2 0.2 {}
T {STARVING BIAS} 440 -570 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 250 0 0 {name=MD1 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 280 500 400 {}
N 500 250 500 280 {}
N 460 250 440 250 {}
N 440 170 440 250 {}
N 500 170 500 220 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 250 0 0 {name=MD2 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 660 280 660 400 {}
N 660 250 660 280 {}
N 620 250 600 250 {}
N 600 170 600 250 {}
N 660 170 660 220 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MD3 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 280 820 400 {}
N 820 250 820 280 {}
N 780 250 760 250 {}
N 760 170 760 250 {}
N 820 170 820 220 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 250 0 0 {name=MD4 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 280 980 400 {}
N 980 250 980 280 {}
N 940 250 920 250 {}
N 920 170 920 250 {}
N 980 170 980 220 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 250 0 0 {name=MD5 L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1140 280 1140 400 {}
N 1140 250 1140 280 {}
N 1100 250 1080 250 {}
N 1080 170 1080 250 {}
N 1140 170 1140 220 {}
T {MD1 to MD5: diode, five 20 nA units, same size as the starving units} 440 310 0 0 0.2 0.2 {}
C {capa.sym} 1300 250 0 0 {name=cw_vg m=1 value=20f footprint=1206 device="wire estimate"}
N 1300 170 1300 220 {}
N 1300 280 1300 400 {}
T {wire} 1320 300 0 0 0.2 0.2 {}
T {SIGNAL CHANNEL} 1600 -570 0 0 0.4 0.4 {}
T {P-WELL} 1600 -510 0 0 0.4 0.4 {}
C {capa.sym} 1600 -60 0 0 {name=CDNW_sig m=1 value=46.6f footprint=1206 device="well junction"}
N 1600 -420 1600 -90 {}
N 1600 -30 1600 400 {}
C {capa.sym} 1760 -60 0 0 {name=CPW_sig m=1 value=46.3f footprint=1206 device="well junction"}
N 1760 -420 1760 -90 {}
N 1760 -30 1760 120 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 250 0 0 {name=CD_sig W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 1840 120 1840 220 {}
N 1840 280 1840 400 {}
C {capa.sym} 1920 250 0 0 {name=cw_body_sig m=1 value=10f footprint=1206 device="wire estimate"}
N 1920 120 1920 220 {}
N 1920 280 1920 400 {}
T {CDNW, CPW: deep n-well and p-well junctions} 1580 320 0 0 0.2 0.2 {}
T {(kit ps2dn, pw2dn cj at bias)} 1580 340 0 0 0.2 0.2 {}
T {CD: p-well filter} 1800 290 0 0 0.2 0.2 {}
T {RAMP} 2000 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -150 0 0 {name=MP_sig L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2060 -420 2060 -180 {}
N 2060 -150 2060 -180 {}
N 2020 -150 2000 -150 {}
N 2000 -380 2000 -150 {}
N 2060 -120 2060 -60 {}
C {lab_wire.sym} 2060 -60 0 1 {name=l2 lab=ramp_sig}
T {MP: precharge} 2080 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 60 0 0 {name=MS1_sig L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2220 90 2220 400 {}
N 2180 60 2160 60 {}
N 2160 60 2160 170 {}
N 2220 -60 2220 30 {}
N 2220 60 2260 60 {}
N 2260 60 2260 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 60 0 0 {name=MS2_sig L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2380 90 2380 400 {}
N 2340 60 2320 60 {}
N 2320 60 2320 170 {}
N 2380 -60 2380 30 {}
N 2380 60 2420 60 {}
N 2420 60 2420 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 60 0 0 {name=MW1_sig L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2540 90 2540 400 {}
N 2540 60 2540 90 {}
N 2500 60 2480 60 {}
N 2480 60 2480 170 {}
N 2540 -60 2540 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 2680 60 0 0 {name=MW2_sig L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2700 90 2700 400 {}
N 2700 60 2700 90 {}
N 2660 60 2640 60 {}
N 2640 60 2640 170 {}
N 2700 -60 2700 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 2840 60 0 0 {name=MW3_sig L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2860 90 2860 400 {}
N 2860 60 2860 90 {}
N 2820 60 2800 60 {}
N 2800 60 2800 170 {}
N 2860 -60 2860 30 {}
T {MS1, MS2: starving units, p-well on the input} 2160 290 0 0 0.2 0.2 {}
T {MW1 to MW3: weak units set the longest delay} 2160 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 250 0 0 {name=C1_sig W=21.6 L=21.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3020 -60 3020 220 {}
N 3020 280 3020 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3140 250 0 0 {name=C2_sig W=21.6 L=21.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3140 -60 3140 220 {}
N 3140 280 3140 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3260 250 0 0 {name=C3_sig W=21.6 L=21.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3260 -60 3260 220 {}
N 3260 280 3260 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3380 250 0 0 {name=C4_sig W=21.6 L=21.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 3380 -60 3380 220 {}
N 3380 280 3380 400 {}
T {C1 to C4: timing capacitor, MIM units} 3000 310 0 0 0.2 0.2 {}
T {HOLD} 3500 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -80 3 1 {name=MH_sig L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3500 -60 3500 -40 {}
C {lab_pin.sym} 3500 -40 3 0 {name=l3 lab=vdda}
N 2060 -60 2220 -60 {}
N 2220 -60 2380 -60 {}
N 2380 -60 2540 -60 {}
N 2540 -60 2700 -60 {}
N 2700 -60 2860 -60 {}
N 2860 -60 3020 -60 {}
N 3020 -60 3140 -60 {}
N 3140 -60 3260 -60 {}
N 3260 -60 3380 -60 {}
N 3380 -60 3470 -60 {}
N 3500 -280 3500 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -240 3 1 {name=MHT_sig L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3840 -220 3840 -200 {}
C {lab_pin.sym} 3840 -200 3 0 {name=l4 lab=vdda}
N 3810 -320 3810 -220 {}
N 3840 -280 3840 -260 {}
T {MH, MHT: both inputs held once the comparator fires,} 3500 -480 0 0 0.2 0.2 {}
T {so the other channel sees no change on vtrip} 3500 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -150 0 0 {name=MPB1_sig L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3620 -420 3620 -180 {}
N 3620 -150 3620 -180 {}
N 3620 -120 3620 -90 {}
N 3580 -150 3560 -150 {}
N 3560 -150 3560 -90 {}
C {sky130_fd_pr/pfet_01v8.sym} 3720 -150 0 0 {name=MPB2_sig L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3740 -420 3740 -180 {}
N 3740 -150 3740 -180 {}
N 3740 -120 3740 -90 {}
N 3700 -150 3680 -150 {}
N 3680 -150 3680 -90 {}
C {sky130_fd_pr/nfet_01v8.sym} 3720 250 0 0 {name=MG_sig L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3740 280 3740 400 {}
N 3740 250 3740 280 {}
N 3700 250 3680 250 {}
N 3680 170 3680 250 {}
N 3740 -90 3740 220 {}
T {COMPARATOR} 3900 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3940 60 0 0 {name=MN1_sig L=6 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4140 60 0 0 {name=MN2_sig L=6 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3960 60 4000 60 {}
C {lab_pin.sym} 4000 60 0 1 {name=l5 lab=vssa}
N 4160 60 4200 60 {}
C {lab_pin.sym} 4200 60 0 1 {name=l6 lab=vssa}
N 3960 -420 3960 30 {}
N 3530 -60 3900 -60 {}
N 3900 -60 3900 60 {}
N 3900 60 3920 60 {}
N 3870 -220 4020 -220 {}
N 4020 -220 4080 -220 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4020 -150 0 0 {name=CH_sig W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 4020 -220 4020 -180 {}
C {lab_pin.sym} 4020 -120 3 0 {name=l7 lab=vssa}
N 4080 -220 4080 60 {}
C {lab_wire.sym} 4080 -220 0 1 {name=l8 lab=trip_sig}
C {lab_wire.sym} 3900 -60 0 1 {name=l9 lab=in_sig}
C {lab_wire.sym} 3960 120 0 1 {name=l10 lab=tail_sig}
N 4080 60 4120 60 {}
C {sky130_fd_pr/pfet_01v8.sym} 4140 -150 0 0 {name=MPL1_sig L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4160 -420 4160 -180 {}
N 4160 -150 4160 -180 {}
N 4120 -150 4100 -150 {}
N 4100 -150 4100 -90 {}
N 3560 -90 3620 -90 {}
N 3620 -90 3680 -90 {}
N 3680 -90 3740 -90 {}
N 3740 -90 4100 -90 {}
N 4160 -120 4160 -60 {}
N 4160 -60 4160 30 {}
N 3960 90 3960 120 {}
N 4160 90 4160 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 3940 250 0 0 {name=MT1_sig L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3960 280 3960 400 {}
N 3960 250 3960 280 {}
N 3920 250 3900 250 {}
N 3900 170 3900 250 {}
N 3960 120 3960 220 {}
C {sky130_fd_pr/nfet_01v8.sym} 4140 250 0 0 {name=MT2_sig L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4160 280 4160 400 {}
N 4160 250 4160 280 {}
N 4120 250 4100 250 {}
N 4100 170 4100 250 {}
N 4160 120 4160 220 {}
N 3960 120 4160 120 {}
T {MN1, MN2: pair} 3980 190 0 0 0.2 0.2 {}
T {MT1, MT2: 40 nA tail} 3920 350 0 0 0.2 0.2 {}
T {MG, MPB1, MPB2, MPL1: 10 nA load, a quarter} 3560 330 0 0 0.2 0.2 {}
T {of the tail, so the pair fires ahead of balance} 3560 350 0 0 0.2 0.2 {}
T {CH: trip hold} 4050 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4260 -150 0 0 {name=MR1_sig L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4280 -420 4280 -180 {}
N 4280 -150 4280 -180 {}
N 4240 -150 4220 -150 {}
N 4220 -380 4220 -150 {}
N 4280 -120 4280 -60 {}
C {lab_wire.sym} 4280 -60 0 1 {name=l11 lab=o1_sig}
T {OUTPUT} 4400 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4440 -150 0 0 {name=MP3_sig L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4460 -420 4460 -180 {}
N 4460 -150 4460 -180 {}
C {sky130_fd_pr/nfet_01v8.sym} 4440 60 0 0 {name=MK_sig L=1.68 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4460 90 4460 400 {}
N 4460 60 4460 90 {}
N 4420 60 4400 60 {}
N 4400 60 4400 170 {}
N 4420 -150 4400 -150 {}
N 4400 -150 4400 -60 {}
N 4160 -60 4280 -60 {}
N 4280 -60 4400 -60 {}
N 4460 -120 4460 -60 {}
N 4460 -60 4460 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 60 0 0 {name=MR2_sig L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4620 90 4620 400 {}
N 4620 60 4620 90 {}
N 4580 60 4560 60 {}
N 4560 -350 4560 60 {}
N 4620 -60 4620 30 {}
N 4700 -280 4700 -60 {}
C {lab_wire.sym} 4700 -60 0 1 {name=l12 lab=o2_sig}
N 4460 -60 4620 -60 {}
N 4620 -60 4700 -60 {}
N 4700 -60 4800 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 4840 -150 0 0 {name=MB1P_sig L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 4860 -420 4860 -180 {}
N 4860 -150 4860 -180 {}
C {sky130_fd_pr/nfet_01v8.sym} 4840 60 0 0 {name=MB1N_sig L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4860 90 4860 400 {}
N 4860 60 4860 90 {}
N 4820 -150 4800 -150 {}
N 4820 60 4800 60 {}
N 4800 -150 4800 -60 {}
N 4800 -60 4800 60 {}
N 4860 -120 4860 -60 {}
N 4860 -60 4860 30 {}
C {sky130_fd_pr/pfet_01v8.sym} 5040 -150 0 0 {name=MB2P_sig L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5060 -420 5060 -180 {}
N 5060 -150 5060 -180 {}
C {sky130_fd_pr/nfet_01v8.sym} 5040 60 0 0 {name=MB2N_sig L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5060 90 5060 400 {}
N 5060 60 5060 90 {}
N 5020 -150 5000 -150 {}
N 5020 60 5000 60 {}
N 5000 -150 5000 -60 {}
N 5000 -60 5000 60 {}
N 5060 -120 5060 -60 {}
N 5060 -60 5060 30 {}
N 4860 -60 4940 -60 {}
N 4940 -60 5000 -60 {}
C {lab_wire.sym} 4940 -60 0 0 {name=l50 lab=done_b_sig}
N 5060 -60 5180 -60 {}
T {MP3: LVT, small swing on o1} 4420 -230 0 0 0.2 0.2 {}
T {MK: 20 nA pull-down} 4420 120 0 0 0.2 0.2 {}
T {MR1, MR2: cleared in reset} 4420 140 0 0 0.2 0.2 {}
T {MB1, MB2: buffer} 4820 160 0 0 0.2 0.2 {}
T {REFERENCE CHANNEL} 5400 -570 0 0 0.4 0.4 {}
T {P-WELL} 5400 -510 0 0 0.4 0.4 {}
C {capa.sym} 5400 -60 0 0 {name=CDNW_ref m=1 value=46.6f footprint=1206 device="well junction"}
N 5400 -420 5400 -90 {}
N 5400 -30 5400 400 {}
C {capa.sym} 5560 -60 0 0 {name=CPW_ref m=1 value=46.3f footprint=1206 device="well junction"}
N 5560 -420 5560 -90 {}
N 5560 -30 5560 120 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5640 250 0 0 {name=CD_ref W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 5640 120 5640 220 {}
N 5640 280 5640 400 {}
C {capa.sym} 5720 250 0 0 {name=cw_body_ref m=1 value=10f footprint=1206 device="wire estimate"}
N 5720 120 5720 220 {}
N 5720 280 5720 400 {}
T {CDNW, CPW: deep n-well and p-well junctions} 5380 320 0 0 0.2 0.2 {}
T {(kit ps2dn, pw2dn cj at bias)} 5380 340 0 0 0.2 0.2 {}
T {CD: p-well filter} 5600 290 0 0 0.2 0.2 {}
T {RAMP} 5800 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 5840 -150 0 0 {name=MP_ref L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5860 -420 5860 -180 {}
N 5860 -150 5860 -180 {}
N 5820 -150 5800 -150 {}
N 5800 -380 5800 -150 {}
N 5860 -120 5860 -60 {}
C {lab_wire.sym} 5860 -60 0 1 {name=l13 lab=ramp_ref}
T {MP: precharge} 5880 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6000 60 0 0 {name=MS1_ref L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6020 90 6020 400 {}
N 5980 60 5960 60 {}
N 5960 60 5960 170 {}
N 6020 -60 6020 30 {}
N 6020 60 6060 60 {}
N 6060 60 6060 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 6160 60 0 0 {name=MS2_ref L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6180 90 6180 400 {}
N 6140 60 6120 60 {}
N 6120 60 6120 170 {}
N 6180 -60 6180 30 {}
N 6180 60 6220 60 {}
N 6220 60 6220 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 6320 60 0 0 {name=MW1_ref L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6340 90 6340 400 {}
N 6340 60 6340 90 {}
N 6300 60 6280 60 {}
N 6280 60 6280 170 {}
N 6340 -60 6340 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 6480 60 0 0 {name=MW2_ref L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6500 90 6500 400 {}
N 6500 60 6500 90 {}
N 6460 60 6440 60 {}
N 6440 60 6440 170 {}
N 6500 -60 6500 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 6640 60 0 0 {name=MW3_ref L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6660 90 6660 400 {}
N 6660 60 6660 90 {}
N 6620 60 6600 60 {}
N 6600 60 6600 170 {}
N 6660 -60 6660 30 {}
T {MS1, MS2: starving units, p-well on the input} 5960 290 0 0 0.2 0.2 {}
T {MW1 to MW3: weak units set the longest delay} 5960 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6820 250 0 0 {name=C1_ref W=21.6 L=21.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 6820 -60 6820 220 {}
N 6820 280 6820 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6940 250 0 0 {name=C2_ref W=21.6 L=21.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 6940 -60 6940 220 {}
N 6940 280 6940 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7060 250 0 0 {name=C3_ref W=21.6 L=21.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 7060 -60 7060 220 {}
N 7060 280 7060 400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7180 250 0 0 {name=C4_ref W=21.6 L=21.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 7180 -60 7180 220 {}
N 7180 280 7180 400 {}
T {C1 to C4: timing capacitor, MIM units} 6800 310 0 0 0.2 0.2 {}
T {HOLD} 7300 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 7300 -80 3 1 {name=MH_ref L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7300 -60 7300 -40 {}
C {lab_pin.sym} 7300 -40 3 0 {name=l14 lab=vdda}
N 5860 -60 6020 -60 {}
N 6020 -60 6180 -60 {}
N 6180 -60 6340 -60 {}
N 6340 -60 6500 -60 {}
N 6500 -60 6660 -60 {}
N 6660 -60 6820 -60 {}
N 6820 -60 6940 -60 {}
N 6940 -60 7060 -60 {}
N 7060 -60 7180 -60 {}
N 7180 -60 7270 -60 {}
N 7300 -280 7300 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 7640 -240 3 1 {name=MHT_ref L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7640 -220 7640 -200 {}
C {lab_pin.sym} 7640 -200 3 0 {name=l15 lab=vdda}
N 7610 -320 7610 -220 {}
N 7640 -280 7640 -260 {}
T {MH, MHT: both inputs held once the comparator fires,} 7300 -480 0 0 0.2 0.2 {}
T {so the other channel sees no change on vtrip} 7300 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7400 -150 0 0 {name=MPB1_ref L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7420 -420 7420 -180 {}
N 7420 -150 7420 -180 {}
N 7420 -120 7420 -90 {}
N 7380 -150 7360 -150 {}
N 7360 -150 7360 -90 {}
C {sky130_fd_pr/pfet_01v8.sym} 7520 -150 0 0 {name=MPB2_ref L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7540 -420 7540 -180 {}
N 7540 -150 7540 -180 {}
N 7540 -120 7540 -90 {}
N 7500 -150 7480 -150 {}
N 7480 -150 7480 -90 {}
C {sky130_fd_pr/nfet_01v8.sym} 7520 250 0 0 {name=MG_ref L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7540 280 7540 400 {}
N 7540 250 7540 280 {}
N 7500 250 7480 250 {}
N 7480 170 7480 250 {}
N 7540 -90 7540 220 {}
T {COMPARATOR} 7700 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 7740 60 0 0 {name=MN1_ref L=6 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 7940 60 0 0 {name=MN2_ref L=6 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7760 60 7800 60 {}
C {lab_pin.sym} 7800 60 0 1 {name=l16 lab=vssa}
N 7960 60 8000 60 {}
C {lab_pin.sym} 8000 60 0 1 {name=l17 lab=vssa}
N 7760 -420 7760 30 {}
N 7330 -60 7700 -60 {}
N 7700 -60 7700 60 {}
N 7700 60 7720 60 {}
N 7670 -220 7820 -220 {}
N 7820 -220 7880 -220 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7820 -150 0 0 {name=CH_ref W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 7820 -220 7820 -180 {}
C {lab_pin.sym} 7820 -120 3 0 {name=l18 lab=vssa}
N 7880 -220 7880 60 {}
C {lab_wire.sym} 7880 -220 0 1 {name=l19 lab=trip_ref}
C {lab_wire.sym} 7700 -60 0 1 {name=l20 lab=in_ref}
C {lab_wire.sym} 7760 120 0 1 {name=l21 lab=tail_ref}
N 7880 60 7920 60 {}
C {sky130_fd_pr/pfet_01v8.sym} 7940 -150 0 0 {name=MPL1_ref L=8 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7960 -420 7960 -180 {}
N 7960 -150 7960 -180 {}
N 7920 -150 7900 -150 {}
N 7900 -150 7900 -90 {}
N 7360 -90 7420 -90 {}
N 7420 -90 7480 -90 {}
N 7480 -90 7540 -90 {}
N 7540 -90 7900 -90 {}
N 7960 -120 7960 -60 {}
N 7960 -60 7960 30 {}
N 7760 90 7760 120 {}
N 7960 90 7960 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 7740 250 0 0 {name=MT1_ref L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7760 280 7760 400 {}
N 7760 250 7760 280 {}
N 7720 250 7700 250 {}
N 7700 170 7700 250 {}
N 7760 120 7760 220 {}
C {sky130_fd_pr/nfet_01v8.sym} 7940 250 0 0 {name=MT2_ref L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7960 280 7960 400 {}
N 7960 250 7960 280 {}
N 7920 250 7900 250 {}
N 7900 170 7900 250 {}
N 7960 120 7960 220 {}
N 7760 120 7960 120 {}
T {MN1, MN2: pair} 7780 190 0 0 0.2 0.2 {}
T {MT1, MT2: 40 nA tail} 7720 350 0 0 0.2 0.2 {}
T {MG, MPB1, MPB2, MPL1: 10 nA load, a quarter} 7360 330 0 0 0.2 0.2 {}
T {of the tail, so the pair fires ahead of balance} 7360 350 0 0 0.2 0.2 {}
T {CH: trip hold} 7850 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8060 -150 0 0 {name=MR1_ref L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 8080 -420 8080 -180 {}
N 8080 -150 8080 -180 {}
N 8040 -150 8020 -150 {}
N 8020 -380 8020 -150 {}
N 8080 -120 8080 -60 {}
C {lab_wire.sym} 8080 -60 0 1 {name=l22 lab=o1_ref}
T {OUTPUT} 8200 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8240 -150 0 0 {name=MP3_ref L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 8260 -420 8260 -180 {}
N 8260 -150 8260 -180 {}
C {sky130_fd_pr/nfet_01v8.sym} 8240 60 0 0 {name=MK_ref L=1.68 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8260 90 8260 400 {}
N 8260 60 8260 90 {}
N 8220 60 8200 60 {}
N 8200 60 8200 170 {}
N 8220 -150 8200 -150 {}
N 8200 -150 8200 -60 {}
N 7960 -60 8080 -60 {}
N 8080 -60 8200 -60 {}
N 8260 -120 8260 -60 {}
N 8260 -60 8260 30 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 60 0 0 {name=MR2_ref L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8420 90 8420 400 {}
N 8420 60 8420 90 {}
N 8380 60 8360 60 {}
N 8360 -350 8360 60 {}
N 8420 -60 8420 30 {}
N 8500 -280 8500 -60 {}
C {lab_wire.sym} 8500 -60 0 1 {name=l23 lab=o2_ref}
N 8260 -60 8420 -60 {}
N 8420 -60 8500 -60 {}
N 8500 -60 8600 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} 8640 -150 0 0 {name=MB1P_ref L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 8660 -420 8660 -180 {}
N 8660 -150 8660 -180 {}
C {sky130_fd_pr/nfet_01v8.sym} 8640 60 0 0 {name=MB1N_ref L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8660 90 8660 400 {}
N 8660 60 8660 90 {}
N 8620 -150 8600 -150 {}
N 8620 60 8600 60 {}
N 8600 -150 8600 -60 {}
N 8600 -60 8600 60 {}
N 8660 -120 8660 -60 {}
N 8660 -60 8660 30 {}
C {sky130_fd_pr/pfet_01v8.sym} 8840 -150 0 0 {name=MB2P_ref L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 8860 -420 8860 -180 {}
N 8860 -150 8860 -180 {}
C {sky130_fd_pr/nfet_01v8.sym} 8840 60 0 0 {name=MB2N_ref L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8860 90 8860 400 {}
N 8860 60 8860 90 {}
N 8820 -150 8800 -150 {}
N 8820 60 8800 60 {}
N 8800 -150 8800 -60 {}
N 8800 -60 8800 60 {}
N 8860 -120 8860 -60 {}
N 8860 -60 8860 30 {}
N 8660 -60 8740 -60 {}
N 8740 -60 8800 -60 {}
C {lab_wire.sym} 8740 -60 0 0 {name=l51 lab=done_b_ref}
N 8860 -60 8980 -60 {}
T {MP3: LVT, small swing on o1} 8220 -230 0 0 0.2 0.2 {}
T {MK: 20 nA pull-down} 8220 120 0 0 0.2 0.2 {}
T {MR1, MR2: cleared in reset} 8220 140 0 0 0.2 0.2 {}
T {MB1, MB2: buffer} 8620 160 0 0 0.2 0.2 {}
N -300 -420 220 -420 {}
N 220 -420 1600 -420 {}
N 1600 -420 1760 -420 {}
N 1760 -420 2060 -420 {}
N 2060 -420 2540 -420 {}
N 2540 -420 2580 -420 {}
N 2580 -420 3620 -420 {}
N 3620 -420 3740 -420 {}
N 3740 -420 3960 -420 {}
N 3960 -420 4160 -420 {}
N 4160 -420 4280 -420 {}
N 4280 -420 4460 -420 {}
N 4460 -420 4860 -420 {}
N 4860 -420 5060 -420 {}
N 5060 -420 5400 -420 {}
N 5400 -420 5560 -420 {}
N 5560 -420 5860 -420 {}
N 5860 -420 6340 -420 {}
N 6340 -420 6380 -420 {}
N 6380 -420 7420 -420 {}
N 7420 -420 7540 -420 {}
N 7540 -420 7760 -420 {}
N 7760 -420 7960 -420 {}
N 7960 -420 8080 -420 {}
N 8080 -420 8260 -420 {}
N 8260 -420 8660 -420 {}
N 8660 -420 8860 -420 {}
N -300 400 220 400 {}
N 220 400 500 400 {}
N 500 400 660 400 {}
N 660 400 820 400 {}
N 820 400 980 400 {}
N 980 400 1140 400 {}
N 1140 400 1300 400 {}
N 1300 400 1600 400 {}
N 1600 400 1840 400 {}
N 1840 400 1920 400 {}
N 1920 400 2220 400 {}
N 2220 400 2380 400 {}
N 2380 400 2540 400 {}
N 2540 400 2700 400 {}
N 2700 400 2860 400 {}
N 2860 400 3020 400 {}
N 3020 400 3140 400 {}
N 3140 400 3260 400 {}
N 3260 400 3380 400 {}
N 3380 400 3740 400 {}
N 3740 400 3960 400 {}
N 3960 400 4160 400 {}
N 4160 400 4460 400 {}
N 4460 400 4620 400 {}
N 4620 400 4860 400 {}
N 4860 400 5060 400 {}
N 5060 400 5400 400 {}
N 5400 400 5640 400 {}
N 5640 400 5720 400 {}
N 5720 400 6020 400 {}
N 6020 400 6180 400 {}
N 6180 400 6340 400 {}
N 6340 400 6500 400 {}
N 6500 400 6660 400 {}
N 6660 400 6820 400 {}
N 6820 400 6940 400 {}
N 6940 400 7060 400 {}
N 7060 400 7180 400 {}
N 7180 400 7540 400 {}
N 7540 400 7760 400 {}
N 7760 400 7960 400 {}
N 7960 400 8260 400 {}
N 8260 400 8420 400 {}
N 8420 400 8660 400 {}
N 8660 400 8860 400 {}
N -300 170 440 170 {}
N 440 170 500 170 {}
N 500 170 600 170 {}
N 600 170 660 170 {}
N 660 170 760 170 {}
N 760 170 820 170 {}
N 820 170 920 170 {}
N 920 170 980 170 {}
N 980 170 1080 170 {}
N 1080 170 1140 170 {}
N 1140 170 1300 170 {}
N 1300 170 2160 170 {}
N 2160 170 2320 170 {}
N 2320 170 2480 170 {}
N 2480 170 2640 170 {}
N 2640 170 2800 170 {}
N 2800 170 3680 170 {}
N 3680 170 3900 170 {}
N 3900 170 4100 170 {}
N 4100 170 4400 170 {}
N 4400 170 5960 170 {}
N 5960 170 6120 170 {}
N 6120 170 6280 170 {}
N 6280 170 6440 170 {}
N 6440 170 6600 170 {}
N 6600 170 7480 170 {}
N 7480 170 7700 170 {}
N 7700 170 7900 170 {}
N 7900 170 8200 170 {}
N -300 -320 3810 -320 {}
N 3810 -320 7610 -320 {}
N -300 -350 160 -350 {}
N 160 -350 4560 -350 {}
N 4560 -350 8360 -350 {}
N 300 -380 2000 -380 {}
N 2000 -380 4220 -380 {}
N 4220 -380 5800 -380 {}
N 5800 -380 8020 -380 {}
N 1680 120 1760 120 {}
N 1760 120 1840 120 {}
N 1840 120 1920 120 {}
N 1920 120 2260 120 {}
N 2260 120 2420 120 {}
N 3500 -280 3840 -280 {}
N 3840 -280 4700 -280 {}
N 5480 120 5560 120 {}
N 5560 120 5640 120 {}
N 5640 120 5720 120 {}
N 5720 120 6060 120 {}
N 6060 120 6220 120 {}
N 7300 -280 7640 -280 {}
N 7640 -280 8500 -280 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -250 0 0 {name=MCS_sig L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2540 -280 2540 -420 {}
N 2540 -250 2540 -280 {}
N 2540 -220 2540 -190 {}
C {lab_wire.sym} 2500 -250 0 0 {name=l52 lab=done_b_sig}
N 2500 -250 2520 -250 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -160 0 0 {name=MCD_sig L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2540 -130 2540 -100 {}
N 2540 -100 2540 -60 {}
N 2520 -160 2500 -160 {}
N 2500 -160 2500 -100 {}
N 2500 -100 2540 -100 {}
N 2540 -160 2580 -160 {}
N 2580 -160 2580 -420 {}
T {MCD W2 L1: clamp at vdda - Vsg(100 nA), under the trip} 2660 -305 0 0 0.2 0.2 {}
T {MCS min switch, on once fired; keeps MS, MW out of triode} 2660 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6320 -250 0 0 {name=MCS_ref L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 6340 -280 6340 -420 {}
N 6340 -250 6340 -280 {}
N 6340 -220 6340 -190 {}
C {lab_wire.sym} 6300 -250 0 0 {name=l53 lab=done_b_ref}
N 6300 -250 6320 -250 {}
C {sky130_fd_pr/pfet_01v8.sym} 6320 -160 0 0 {name=MCD_ref L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 6340 -130 6340 -100 {}
N 6340 -100 6340 -60 {}
N 6320 -160 6300 -160 {}
N 6300 -160 6300 -100 {}
N 6300 -100 6340 -100 {}
N 6340 -160 6380 -160 {}
N 6380 -160 6380 -420 {}
T {MCD W2 L1: clamp at vdda - Vsg(100 nA), under the trip} 6460 -305 0 0 0.2 0.2 {}
T {MCS min switch, on once fired; keeps MS, MW out of triode} 6460 -290 0 0 0.2 0.2 {}
