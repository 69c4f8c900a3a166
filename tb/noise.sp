hulwake front end at rest: noise at the VTC's p-well inputs, an estimate from .noise

.include ../spice/hulwake_analog.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/envdet.spice
.include ../build/netlist/gain.spice
.include ../build/netlist/tmux.spice
.include ../build/netlist/vtc.spice

.param vdd=1.8

* SUPPLY
Vdda supply_a 0 {vdd}
Rdda supply_a vdda 2
Cdda vdda 0 100p

* COIL WITH NO FIELD
* The EMF source is the noise analysis' input reference.
Vemf emf 0 0 ac 1
Lcoil emf coil 1u
Rcoil coil rf_in 4.26
Ctune rf_in 0 137.5p

* TESTER PAD PARKED, LISTEN MODE
Vtester tester 0 0
Rpad tester pad 1k
Cpad pad 0 1p
Vsel sel_src 0 0
Rsel sel_src test_sel 1k

* The ramps sit in their precharge, so the operating point is a defined one.
* The VTC's own noise (ramp kT/C, comparator) is estimated by hand in the datasheet.
Vreset reset_src 0 {vdd}
Rreset reset_src vtc_reset 1k

xpath vdda 0 rf_in pad test_sel vtc_reset sig_done ref_done hulwake_analog

.control
set num_threads=1
op
noise v(xpath.body_sig, xpath.body_ref) vemf dec 20 10 100meg
setplot noise2
let body_noise_uv = onoise_total * 1e6
print body_noise_uv
noise v(xpath.body_sig, xpath.body_ref) vemf dec 20 10 100k
setplot noise4
let body_noise_100k_uv = onoise_total * 1e6
print body_noise_100k_uv
.endc
.end
