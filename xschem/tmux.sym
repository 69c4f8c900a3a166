v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 180 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdda dir=inout}
L 4 -120 10 -100 10 {}
T {vdda} -95 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vssa dir=inout}
L 4 -120 30 -100 30 {}
T {vssa} -95 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=test_sel dir=inout}
L 4 -120 50 -100 50 {}
T {test_sel} -95 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=gain_p dir=inout}
L 4 -120 70 -100 70 {}
T {gain_p} -95 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=gain_n dir=inout}
L 4 -120 90 -100 90 {}
T {gain_n} -95 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=test_in dir=inout}
L 4 -120 110 -100 110 {}
T {test_in} -95 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=body_sig dir=inout}
L 4 -120 130 -100 130 {}
T {body_sig} -95 124 0 0 0.2 0.2 {}
B 5 -102.5 147.5 -97.5 152.5 {name=body_ref dir=inout}
L 4 -120 150 -100 150 {}
T {body_ref} -95 144 0 0 0.2 0.2 {}
T {@symname} -40 185 0 0 0.3 0.3 {}
T {@name} -40 -30 0 0 0.3 0.3 {}
