hulwake bias start-up and settling

.include ../build/netlist/bias.spice
.include ../build/netlist/envdet.spice
.include ../build/netlist/gain.spice
.include ../build/netlist/tmux.spice
.include ../build/netlist/vtc.spice

.param vdd=1.8
.param zero_state=0
.param vstart={zero_state*vdd}

* Gear integration, because the trapezoidal rule rings in the current through the
* ib_vtc sense source at the supply's breakpoint (1 to 2 % at 10 us in the run from
* zero current, which held its settling time at exactly 10 us).
.option method=gear

* SUPPLY
Vsupply supply 0 DC {vdd} PWL(0 {vstart} 10u {vdd})
Rsupply supply vdda 5

* BIAS AND ITS CLIENTS
xbias vdda 0 ib_env ib_gain ib_vtc_out vtrip bias
Vivtc ib_vtc_out ib_vtc 0
xenvdet vdda 0 rf_in ib_env det_p det_n envdet
xgain vdda 0 ib_gain det_p det_n gain_p gain_n gain
xtmux vdda 0 test_sel gain_p gain_n test_in body_sig body_ref tmux
xvtc vdda 0 ib_vtc vtrip vtc_reset body_sig body_ref sig_done ref_done vtc
Rrf rf_in 0 50
Rtest test_in 0 1k
Rsel test_sel 0 10k
* VTC held in reset, its precharge on, as at every frame start
Rreset vtc_reset vdda 10k
Csig sig_done 0 5f
Cref ref_done 0 5f
cw_ib_env ib_env 0 15f
cw_ib_gain ib_gain 0 15f
cw_ib_vtc ib_vtc 0 25f
cw_vtrip vtrip 0 25f

* START-UP BRANCH REPLICA
* Device currents inside the drawn bias can't be probed, so a copy of the start-up load
* and of the injector sees its device's terminal voltages through unity buffers, and a
* 0 V source reads each copy's drain current, at the operating point at full supply.
Eload_gate load_gate 0 xbias.pbias 0 1
Eload_drain load_drain 0 xbias.startup_gate 0 1
Vload load_drain load_sense 0
XMload load_sense load_gate vdda vdda sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Einject_gate inject_gate 0 xbias.startup_gate 0 1
Einject_drain inject_drain 0 xbias.nbias 0 1
Vinject inject_drain inject_sense 0
XMinject inject_sense inject_gate vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ZERO-CURRENT STATE
* The ramp run keeps zero_state=0, so these are the 0 V that it starts from anyway.
.ic v(vdda)={vstart} v(xbias.pbias)={vstart} v(xbias.nbias)=0 v(xbias.ncas)=0

* PROBES
.save i(Vivtc) i(Vload) i(Vinject)
.save v(xenvdet.gate_p) v(xenvdet.gate_n)

.control
set num_threads=1

let tstop = 300u
let ramp = 10u
let band = 0.01

* AFTER A 10 US RAMP
op
let iref = abs(i(Vivtc))
set iref_ramp = $&iref
let istart = abs(i(Vload)) + abs(i(Vinject))
set startup_op = $&istart
tran 0.1u $&tstop 0 0.1u
let iref = $iref_ramp
let ivtc = abs(i(Vivtc))
let outside = abs(ivtc - iref) gt band*iref
let last = length(time) - 1
let settle = vecmax(time*outside) - ramp
if settle lt 0
  let settle = 0
end
if iref lt 10n or time[last] lt 0.999*tstop or outside[last] gt 0
  let settle = tstop
end
set settle_ramp = $&settle

* DETECTOR GATE BIAS AFTER THE RAMP
* Settled once both follower gates stay within 1 % of their level at the end of the run.
let gate_p = v(xenvdet.gate_p)
let gate_n = v(xenvdet.gate_n)
let outside = (abs(gate_p - gate_p[last]) gt band*gate_p[last]) or (abs(gate_n - gate_n[last]) gt band*gate_n[last])
let det_settle = vecmax(time*outside) - ramp
if det_settle lt 0
  let det_settle = 0
end
if gate_p[last] lt 0.3 or gate_n[last] lt 0.3 or time[last] lt 0.999*tstop
  let det_settle = tstop
end
set det_settle_ramp = $&det_settle
let det_gate = 1e3*(gate_p[last] + gate_n[last])/2
set det_gate_ramp = $&det_gate

* FROM THE ZERO-CURRENT STATE
* The reference is solved again after the reset, because plain ngspice draws mismatch anew there.
alterparam zero_state=1
reset
op
let iref = abs(i(Vivtc))
set iref_zero = $&iref
tran 0.1u $&tstop 0 0.1u uic
let iref = $iref_zero
let ivtc = abs(i(Vivtc))
let outside = abs(ivtc - iref) gt band*iref
let last = length(time) - 1
let settle = vecmax(time*outside)
if iref lt 10n or time[last] lt 0.999*tstop or outside[last] gt 0
  let settle = tstop
end

* FIGURES
let settle_ramp_us = 1e6*$settle_ramp
let settle_zero_us = 1e6*settle
let settle_us = settle_zero_us
if settle_ramp_us gt settle_zero_us
  let settle_us = settle_ramp_us
end
let iref_na = 1e9*$iref_ramp
let startup_na = 1e9*$startup_op
let det_settle_us = 1e6*$det_settle_ramp
let det_gate_mv = $det_gate_ramp
print settle_us settle_ramp_us settle_zero_us iref_na startup_na det_settle_us det_gate_mv
.endc

.end
