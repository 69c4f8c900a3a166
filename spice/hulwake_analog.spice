.subckt hulwake_analog vdda vssa rf_in test_in test_sel vtc_reset sig_done ref_done
xbias vdda vssa ib_env ib_gain ib_vtc vtrip bias
xenvdet vdda vssa rf_in ib_env det_p det_n envdet
xgain vdda vssa ib_gain det_p det_n gain_p gain_n gain
xtmux vdda vssa test_sel gain_p gain_n test_in body_sig body_ref tmux
xvtc vdda vssa ib_vtc vtrip vtc_reset body_sig body_ref sig_done ref_done vtc

* WIRE ESTIMATES
cw_ib_env ib_env vssa 15f
cw_ib_gain ib_gain vssa 15f
cw_ib_vtc ib_vtc vssa 25f
cw_vtrip vtrip vssa 25f
cw_det_p det_p vssa 10f
cw_det_n det_n vssa 10f
cw_gain_p gain_p vssa 15f
cw_gain_n gain_n vssa 15f
cw_body_sig body_sig vssa 15f
cw_body_ref body_ref vssa 15f
.ends
