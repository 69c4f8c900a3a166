v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -370 0 0 {name=p1 lab=vdda}
C {iopin.sym} -700 -340 0 0 {name=p2 lab=vssa}
C {ipin.sym} -700 -310 0 0 {name=p3 lab=rf_in}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=ib_env}
C {opin.sym} -700 -250 0 0 {name=p5 lab=det_p}
C {opin.sym} -700 -220 0 0 {name=p6 lab=det_n}
T {GATE BIAS STACK} -360 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -250 0 0 {name=M1 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l1 lab=ib_env}
C {lab_pin.sym} -320 -250 0 0 {name=l2 lab=ib_env}
C {lab_pin.sym} -280 -220 0 1 {name=l3 lab=mirror}
C {lab_pin.sym} -280 -250 0 1 {name=l4 lab=mirror}
T {copy of M3 and M5, own p-well} -230 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -50 0 0 {name=M2 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -80 0 1 {name=l5 lab=mirror}
C {lab_pin.sym} -320 -50 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} -280 -20 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} -280 -50 0 1 {name=l8 lab=vssa}
T {sets det level, long L to match} -230 -110 0 0 0.2 0.2 {}
T {SIGNAL FOLLOWER} 40 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -250 0 0 {name=C1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 100 -280 0 0 {name=l9 lab=gate_p}
C {lab_pin.sym} 100 -220 0 0 {name=l10 lab=rf_in}
T {about 1 pF, HP far below carrier} 140 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -250 0 0 {name=M3 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 280 -250 0 0 {name=l12 lab=gate_p}
C {lab_pin.sym} 320 -220 0 1 {name=l13 lab=det_p}
C {lab_pin.sym} 320 -250 0 1 {name=l14 lab=det_p}
T {W/L 20, deep weak inversion at 50 nA} 370 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -50 0 0 {name=M4 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l15 lab=det_p}
C {lab_pin.sym} 280 -50 0 0 {name=l16 lab=mirror}
C {lab_pin.sym} 320 -20 0 1 {name=l17 lab=vssa}
C {lab_pin.sym} 320 -50 0 1 {name=l18 lab=vssa}
T {unit of M2, 50 nA} 370 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -50 0 0 {name=C2 W=31.5 L=31.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 560 -80 0 0 {name=l19 lab=det_p}
C {lab_pin.sym} 560 -20 0 0 {name=l20 lab=vssa}
T {about 2 pF, ripple 4 mVpp} 600 -130 0 0 0.2 0.2 {}
T {REPLICA FOLLOWER} 740 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -250 0 0 {name=C3 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 -280 0 0 {name=l21 lab=gate_n}
C {lab_pin.sym} 800 -220 0 0 {name=l22 lab=vssa}
T {copy of C1, bottom plate to vssa} 840 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=M5 L=1 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 1 {name=l23 lab=vdda}
C {lab_pin.sym} 980 -250 0 0 {name=l24 lab=gate_n}
C {lab_pin.sym} 1020 -220 0 1 {name=l25 lab=det_n}
C {lab_pin.sym} 1020 -250 0 1 {name=l26 lab=det_n}
T {copy of M3, zero-field level} 1070 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=M6 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 1 {name=l27 lab=det_n}
C {lab_pin.sym} 980 -50 0 0 {name=l28 lab=mirror}
C {lab_pin.sym} 1020 -20 0 1 {name=l29 lab=vssa}
C {lab_pin.sym} 1020 -50 0 1 {name=l30 lab=vssa}
T {unit of M2, 50 nA} 1070 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -50 0 0 {name=C4 W=31.5 L=31.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1260 -80 0 0 {name=l31 lab=det_n}
C {lab_pin.sym} 1260 -20 0 0 {name=l32 lab=vssa}
T {copy of C2} 1300 -130 0 0 0.2 0.2 {}
T {M1, M3 and M5 sit in separate p-wells inside deep n-well on vdda, with body on source.} -360 110 0 0 0.25 0.25 {}
T {The well junctions are not drawn as kit diodes, because their 1e-9 Ohm series} -360 140 0 0 0.25 0.25 {}
T {resistance corrupts the operating point of these 50 nA nodes in ngspice.} -360 170 0 0 0.25 0.25 {}
T {GATE BIAS RESISTORS} -360 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 450 0 0 {name=R1 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 420 0 0 {name=l33 lab=ib_env}
C {lab_pin.sym} -300 480 0 0 {name=l34 lab=gate_p_1}
C {lab_pin.sym} -320 450 0 0 {name=l35 lab=vssa}
T {6 units, HP corner near 50 kHz} -260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -50 450 0 0 {name=R2 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -50 420 0 0 {name=l36 lab=gate_p_1}
C {lab_pin.sym} -50 480 0 0 {name=l37 lab=gate_p_2}
C {lab_pin.sym} -70 450 0 0 {name=l38 lab=vssa}
T {0.5 MOhm unit} -10 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 450 0 0 {name=R3 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 420 0 0 {name=l39 lab=gate_p_2}
C {lab_pin.sym} 200 480 0 0 {name=l40 lab=gate_p_3}
C {lab_pin.sym} 180 450 0 0 {name=l41 lab=vssa}
T {0.5 MOhm unit} 240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 450 0 0 {name=R4 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 420 0 0 {name=l42 lab=gate_p_3}
C {lab_pin.sym} 450 480 0 0 {name=l43 lab=gate_p_4}
C {lab_pin.sym} 430 450 0 0 {name=l44 lab=vssa}
T {0.5 MOhm unit} 490 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 450 0 0 {name=R5 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 420 0 0 {name=l45 lab=gate_p_4}
C {lab_pin.sym} 700 480 0 0 {name=l46 lab=gate_p_5}
C {lab_pin.sym} 680 450 0 0 {name=l47 lab=vssa}
T {0.5 MOhm unit} 740 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 450 0 0 {name=R6 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 950 420 0 0 {name=l48 lab=gate_p_5}
C {lab_pin.sym} 950 480 0 0 {name=l49 lab=gate_p}
C {lab_pin.sym} 930 450 0 0 {name=l50 lab=vssa}
T {0.5 MOhm unit} 990 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 650 0 0 {name=R7 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 620 0 0 {name=l51 lab=ib_env}
C {lab_pin.sym} -300 680 0 0 {name=l52 lab=gate_n_1}
C {lab_pin.sym} -320 650 0 0 {name=l53 lab=vssa}
T {6 units, HP corner near 50 kHz} -260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -50 650 0 0 {name=R8 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -50 620 0 0 {name=l54 lab=gate_n_1}
C {lab_pin.sym} -50 680 0 0 {name=l55 lab=gate_n_2}
C {lab_pin.sym} -70 650 0 0 {name=l56 lab=vssa}
T {0.5 MOhm unit} -10 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 650 0 0 {name=R9 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 620 0 0 {name=l57 lab=gate_n_2}
C {lab_pin.sym} 200 680 0 0 {name=l58 lab=gate_n_3}
C {lab_pin.sym} 180 650 0 0 {name=l59 lab=vssa}
T {0.5 MOhm unit} 240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 650 0 0 {name=R10 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 620 0 0 {name=l60 lab=gate_n_3}
C {lab_pin.sym} 450 680 0 0 {name=l61 lab=gate_n_4}
C {lab_pin.sym} 430 650 0 0 {name=l62 lab=vssa}
T {0.5 MOhm unit} 490 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 650 0 0 {name=R11 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 620 0 0 {name=l63 lab=gate_n_4}
C {lab_pin.sym} 700 680 0 0 {name=l64 lab=gate_n_5}
C {lab_pin.sym} 680 650 0 0 {name=l65 lab=vssa}
T {0.5 MOhm unit} 740 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 950 650 0 0 {name=R12 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 950 620 0 0 {name=l66 lab=gate_n_5}
C {lab_pin.sym} 950 680 0 0 {name=l67 lab=gate_n}
C {lab_pin.sym} 930 650 0 0 {name=l68 lab=vssa}
T {0.5 MOhm unit} 990 590 0 0 0.2 0.2 {}
C {capa.sym} 1200 150 0 0 {name=cw_gate_p m=1 value=3f}
C {lab_pin.sym} 1200 120 0 0 {name=l69 lab=gate_p}
C {lab_pin.sym} 1200 180 0 0 {name=l70 lab=vssa}
T {wire estimate} 1230 140 0 0 0.15 0.15 {}
C {capa.sym} 1350 150 0 0 {name=cw_gate_n m=1 value=3f}
C {lab_pin.sym} 1350 120 0 0 {name=l71 lab=gate_n}
C {lab_pin.sym} 1350 180 0 0 {name=l72 lab=vssa}
T {wire estimate} 1380 140 0 0 0.15 0.15 {}
