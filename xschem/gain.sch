v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -370 0 0 {name=p1 lab=vdda}
C {iopin.sym} -700 -340 0 0 {name=p2 lab=vssa}
C {ipin.sym} -700 -310 0 0 {name=p3 lab=ib_gain}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=det_p}
C {ipin.sym} -700 -250 0 0 {name=p5 lab=det_n}
C {opin.sym} -700 -220 0 0 {name=p6 lab=gain_p}
C {opin.sym} -700 -190 0 0 {name=p7 lab=gain_n}
T {TAIL MIRROR} -360 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -250 0 0 {name=M1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -280 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -320 -250 0 0 {name=l2 lab=ib_gain}
C {lab_pin.sym} -280 -220 0 1 {name=l3 lab=ib_gain}
C {lab_pin.sym} -280 -250 0 1 {name=l4 lab=vdda}
T {diode unit, 50 nA each} -230 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -80 -250 0 0 {name=M2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -280 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} -100 -250 0 0 {name=l6 lab=ib_gain}
C {lab_pin.sym} -60 -220 0 1 {name=l7 lab=ib_gain}
C {lab_pin.sym} -60 -250 0 1 {name=l8 lab=vdda}
T {diode unit, 50 nA each} -10 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -250 0 0 {name=M3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -280 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 230 -250 0 0 {name=l10 lab=ib_gain}
C {lab_pin.sym} 270 -220 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 270 -250 0 1 {name=l12 lab=vdda}
T {tail unit, five make 250 nA} 320 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 470 -250 0 0 {name=M4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 -280 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 450 -250 0 0 {name=l14 lab=ib_gain}
C {lab_pin.sym} 490 -220 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 490 -250 0 1 {name=l16 lab=vdda}
T {tail unit, five make 250 nA} 540 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 690 -250 0 0 {name=M5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 710 -280 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 670 -250 0 0 {name=l18 lab=ib_gain}
C {lab_pin.sym} 710 -220 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 710 -250 0 1 {name=l20 lab=vdda}
T {tail unit, five make 250 nA} 760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 910 -250 0 0 {name=M6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 930 -280 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 890 -250 0 0 {name=l22 lab=ib_gain}
C {lab_pin.sym} 930 -220 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 930 -250 0 1 {name=l24 lab=vdda}
T {tail unit, five make 250 nA} 980 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1130 -250 0 0 {name=M7 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1150 -280 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1110 -250 0 0 {name=l26 lab=ib_gain}
C {lab_pin.sym} 1150 -220 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1150 -250 0 1 {name=l28 lab=vdda}
T {tail unit, five make 250 nA} 1200 -310 0 0 0.2 0.2 {}
T {INPUT PAIR} -360 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 50 0 0 {name=M8 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 20 0 1 {name=l29 lab=tail}
C {lab_pin.sym} -320 50 0 0 {name=l30 lab=det_n}
C {lab_pin.sym} -280 80 0 1 {name=l31 lab=gain_p}
C {lab_pin.sym} -280 50 0 1 {name=l32 lab=vdda}
T {LVT, short L, well on vdda, low n} -230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 50 0 0 {name=M9 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 70 20 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 30 50 0 0 {name=l34 lab=det_n}
C {lab_pin.sym} 70 80 0 1 {name=l35 lab=gain_p}
C {lab_pin.sym} 70 50 0 1 {name=l36 lab=vdda}
T {unit 2 of 4, gate det_n} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 50 0 0 {name=M10 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 380 50 0 0 {name=l38 lab=det_n}
C {lab_pin.sym} 420 80 0 1 {name=l39 lab=gain_p}
C {lab_pin.sym} 420 50 0 1 {name=l40 lab=vdda}
T {unit 3 of 4, gate det_n} 470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 50 0 0 {name=M11 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 20 0 1 {name=l41 lab=tail}
C {lab_pin.sym} 730 50 0 0 {name=l42 lab=det_n}
C {lab_pin.sym} 770 80 0 1 {name=l43 lab=gain_p}
C {lab_pin.sym} 770 50 0 1 {name=l44 lab=vdda}
T {unit 4 of 4, gate det_n} 820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 250 0 0 {name=M12 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 220 0 1 {name=l45 lab=tail}
C {lab_pin.sym} -320 250 0 0 {name=l46 lab=det_p}
C {lab_pin.sym} -280 280 0 1 {name=l47 lab=gain_n}
C {lab_pin.sym} -280 250 0 1 {name=l48 lab=vdda}
T {LVT, short L, well on vdda, low n} -230 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 250 0 0 {name=M13 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 70 220 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 30 250 0 0 {name=l50 lab=det_p}
C {lab_pin.sym} 70 280 0 1 {name=l51 lab=gain_n}
C {lab_pin.sym} 70 250 0 1 {name=l52 lab=vdda}
T {unit 2 of 4, gate det_p} 120 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=M14 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 380 250 0 0 {name=l54 lab=det_p}
C {lab_pin.sym} 420 280 0 1 {name=l55 lab=gain_n}
C {lab_pin.sym} 420 250 0 1 {name=l56 lab=vdda}
T {unit 3 of 4, gate det_p} 470 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 250 0 0 {name=M15 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 220 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 730 250 0 0 {name=l58 lab=det_p}
C {lab_pin.sym} 770 280 0 1 {name=l59 lab=gain_n}
C {lab_pin.sym} 770 250 0 1 {name=l60 lab=vdda}
T {unit 4 of 4, gate det_p} 820 190 0 0 0.2 0.2 {}
T {LOADS} -360 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -300 550 0 0 {name=R1 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -300 520 0 0 {name=l61 lab=gain_p}
C {lab_pin.sym} -300 580 0 0 {name=l62 lab=gain_p_1}
C {lab_pin.sym} -320 550 0 0 {name=l63 lab=vssa}
T {R_L unit, 125 mV common level} -260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -50 550 0 0 {name=R2 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -50 520 0 0 {name=l64 lab=gain_p_1}
C {lab_pin.sym} -50 580 0 0 {name=l65 lab=vssa}
C {lab_pin.sym} -70 550 0 0 {name=l66 lab=vssa}
T {R_L unit} -10 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 550 0 0 {name=R3 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 520 0 0 {name=l67 lab=gain_n}
C {lab_pin.sym} 200 580 0 0 {name=l68 lab=gain_n_1}
C {lab_pin.sym} 180 550 0 0 {name=l69 lab=vssa}
T {R_L unit, 125 mV common level} 240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 550 0 0 {name=R4 L=502 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 520 0 0 {name=l70 lab=gain_n_1}
C {lab_pin.sym} 450 580 0 0 {name=l71 lab=vssa}
C {lab_pin.sym} 430 550 0 0 {name=l72 lab=vssa}
T {R_L unit} 490 490 0 0 0.2 0.2 {}
C {capa.sym} 800 550 0 0 {name=cw_tail m=1 value=3f}
C {lab_pin.sym} 800 520 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 800 580 0 0 {name=l74 lab=vssa}
T {wire estimate} 830 540 0 0 0.15 0.15 {}
