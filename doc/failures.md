# Design failures

Each failure met in simulation, with its cause and its fix. Figures name the run that showed them.

## Count frozen at the preset

- Seen: the whole-path deck at tt read 32 in every frame, with a 100 mV and with a 10 mV carrier, so wake never set (schematic, first cut of the logic).
- Cause: `sig_done` and `ref_done` fell about 50 ns after `vtc_reset` fell, because the comparators were still overdriven from the last frame. Both lines were high at the first counting clock, both edges were taken as seen together, and the counter never moved.
- Fix: a channel now arms only on a low sample of its synchronised done line taken from clock 11, and counts its next rise. After the fix the wake bench at tt reads 93 with the 100 mV carrier and 33 with the 10 mV carrier (schematic, `signoff sim signoff/hulwake.toml wake --corner tt`). The comparators must still recover inside the precharge, which is a circuit repair of its own (below).

## Two logic instances in one deck

- Seen: the first wake deck held a 100 mV path and a 10 mV path, each with its own d_cosim instance of the same Icarus image. The second instance stopped with "This VVP simulation has already run and can not be reused", and no figure was printed.
- Cause: Icarus under d_cosim runs once per ngspice process.
- Fix: the wake deck holds one path, one logic instance and one transient: a 100 mV carrier from zero field, the field removed for two frames, then a 10 mV carrier for 62 us.

## Logic supply not following the swept supply

- Seen: the first decks fed the logic and its interface cells from a `vccd` parameter that a sweep of `vdd` did not move, so a 1.6 V analog path ran against 2.0 V logic.
- Cause: two parameters for one rail.
- Fix: every deck feeds `vdda` and `vccd` from `{vdd}` through sources of their own, so the analog current is still read apart.

## Comparator stuck high at ss_cold and 1.6 V

- Seen: in a test-mode probe of bias, tmux and vtc at ss_cold and 1.6 V, no conversion happened. During the precharge the comparator's tail sat at 0.649 V and its diode node at 0.650 V (schematic).
- Cause: the NMOS input pair on a PMOS diode load has no headroom when both inputs sit within 0.4 V of a 1.6 V supply at the slow corner, so the pair runs in triode and `o1` stays high.
- Fix: open. The comparator is being redesigned for inputs from vdda down to 0.1 V below the trip level at ss_cold and 1.6 V; until then the VTC rows at ss_cold stand in signoff/pending.
