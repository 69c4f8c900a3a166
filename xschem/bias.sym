v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 100 -60 120 -60 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdda dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=vssa dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=ib_env dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=ib_gain dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=ib_vtc dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=vtrip dir=inout}
T {vdda} -95 -46 0 0 0.2 0.2 {}
T {vssa} -95 34 0 0 0.2 0.2 {}
T {ib_env} 95 -46 0 1 0.2 0.2 {}
T {ib_gain} 95 -6 0 1 0.2 0.2 {}
T {ib_vtc} 95 34 0 1 0.2 0.2 {}
T {vtrip} 95 -66 0 1 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 100 -100 0 0 0.2 0.2 {}
