# Design notes

## VTC window by hand

Each channel's delay is the time its timing capacitor takes to fall from vdda to the trip level, plus the comparator's response:

t_d = C_t·ΔV / I_s + t_c, with ΔV = I_x·R_x

The trip current I_x is two units of the bias current I_b and R_x is a string of high-po units matched to the bias resistor. The discharge current I_s is five units of the vtc mirror, two of them in the body-driven p-well, and equals I_b at zero input. So the zero-input delay is close to 2·C_t·R_x, with the supply and the temperature gone, and only the R·C corner and the mirror ratios left.

With the present cell we have C_t = 4 × (21.6 um)² × 2 fF/um² plus the plates' perimeter = 3.80 pF, and R_x = 19 units of 100.5 kOhm = 1.91 MOhm (the kit's res_high_po_0p35 at L = 100 um, operating point at tt; 110 kOhm at ss_cold and 88 kOhm at ff_hot). The bias resistor is 7 of the same units, 704 kOhm, so R_x/R = 19/7, and the swing ΔV is 0.37 V at tt (0.33 V at ss_cold, 0.43 V at ff_hot). So 2·C_t·R_x = 14.5 us. The comparator switches about 41 mV before the ramp reaches the trip level, about 1.6 us on a ramp of 25 mV/us at tt, which brings the hand figure to 12.9 us. The vtc bench at tt gives 13.22 us at 1.6 V, 13.03 us at 1.8 V and 12.84 us at 2.0 V (`signoff sim signoff/hulwake.toml vtc --corner tt`, schematic), within 1 % of it. The window below starts from the simulated figures.

The R·C product moves from 0.74 to 1.29 of typical over the res and cap corners. Carrying the tt delays to the ends of the window, and setting the vtc bench's own figures beside them:

| Corner, supply | Zero-input delay by hand | vtc bench | Limit or budget |
|---|---|---|---|
| ss_cold, 1.6 V | 13.22 × 1.29 = 17.1 us | 16.18 us | longest at most 18 us, budget 17.5 us |
| ss_cold, 2.0 V | 12.84 × 1.29 = 16.6 us | 15.66 us | longest at most 18 us |
| ff_hot, 1.6 V | 13.22 × 0.74 = 9.8 us | 10.55 us | |
| ff_hot, 2.0 V | 12.84 × 0.74 = 9.5 us | 10.30 us | |

The corners do not scale the delay by R·C alone, because the comparator's early switching and the mirror ratios move with the devices too, so the bench sits inside the hand figures at both ends.

The span at tt is 7.44 us at 1.6 V and 7.17 us at 2.0 V, 56 % of the zero-input delay. The body effect in weak inversion moves the current as exp(ΔV_T/(n·V_t)), so the span fraction falls as the temperature rises. At 70 C V_t is 14 % larger than at 27 C, and we carry a fraction near 50 % to ff_hot as an estimate. That gives about 4.8 us at ff_hot and 2.0 V against the bench's 5.22 us, so the hand figure is pessimistic by about 9 %, and the fast end has only 4 % over its 5.0 us budget. The slow end has 1.3 us to spare against the 17.5 us budget on the schematic. The extracted core's delays are 18 to 22 % longer than the schematic's until its wiring is tightened, which spends that margin and more.

## Bias resistor array

The zero-input delay keeps its 2·C_t·R_x form only while the trip string R_x and the bias resistor R move together, because the trip level is I_x·R_x with I_x set by the beta multiplier through R. We therefore draw both from one unit, the kit's res_high_po_0p35 at L = 100 um folded into three fingers, and place the 7 core units (C) and the 19 trip units (T) in one row of 29 slots with dummies (D) at both ends:

```
slot  0         5         10        15        20        25     28
      D T C T T T C T T T C T T C D T T T T C T T C T T T C T D
```

The core units sit at slots 2, 6, 10, 13, 19, 22 and 26 and the trip units fill the rest, so both strings have their centroid at slot 14. With 26 units on consecutive slots the seven core positions would have to sum to a half-integer for the centroids to meet, so slot 14 holds a third dummy. A linear gradient of sheet resistance or width across the row then moves R and R_x by the same fraction, and every unit has a resistor unit or a dummy of the same shape on both sides, so the etch sees the same surroundings. Each string is wired in series along the row, with neighbours linked on metal1 and the links that pass over units of the other string on metal2 (trip) and metal3 (core).

Magic extracts every one of the 26 units at L = 99.99 um and W = 0.35 um (`make layout-lvs-bias`), so the drawn R_x/R is 19/7 = 2.714, the ratio that the vtc bench's delays rest on (design-review finding 16). The three dummies have both heads on vssa.

## Detector start-up

A carrier may already be at the coil when the supply comes up, so the followers' gate bias must be there within the first frame after the ramp. The bias reaches the gates from `ib_env`, whose node carries the gate bias stack, the three sink gates and, through the gate resistors, the two 1 pF gate capacitors, about 3.5 pF in all at some 0.8 V. The 50 nA of `ib_env` alone charges that in about 55 us, and the followers only conduct once their gates pass about 0.5 V, which took 31 us at tt and 47 us at ss_cold after a 10 us ramp (doc/failures.md).

The detector therefore carries a start-up boost of three devices. C7 (65 fF MIM, top plate on `kick`) is coupled up by the supply ramp, M7 (LVT, W1 L1) follows `kick` and lifts `ib_env` towards kick less its threshold, and M8 (W1 L1, gate on the sinks' mirror) clears `kick` once the sinks carry current. Once `kick` is at vssa, M7 has its gate 0.7 V or more below its source and M8 has no drain voltage, so the boost draws no current in operation, and a supply step of 50 mV couples only about 45 mV onto `kick`, far from turning M7 on. An LVT device is used because a regular one, with its body effect at an 0.8 V source, cannot lift `ib_env` past about 0.82 V at ss_cold, where it settles at 0.88 V. The kick capacitor is the size that brings `ib_env` close to its level without passing it at tt and ff_hot, because an overshoot of the detector outputs is pulled back only by the 50 nA sinks (a 134 fF capacitor overshot `det_n` by 18 to 24 mV at tt and ff_hot, and a 77 fF one by 6 mV). The gate resistors went from six 0.5 MOhm units a side to two, so the gates follow `ib_env` with a time constant of about 1 us. The high-pass corner moves from about 50 to 150 kHz, still two decades under the carrier, and the gate noise stays at kT/C.

The startup bench prints the time after the end of the ramp at which both follower gates are within 1 % of their final level (row det_settle, at most 20 us).

## Carrier start

The wake latency depends on when the carrier starts. A carrier that starts early enough before a conversion is read by it, and the slowest case is the latest start that the next conversion no longer reads, so the set waits for one more whole frame. Because a carrier may be there as the supply comes up, `make start-sweep` starts the 100 mV carrier from the end of the 10 us supply ramp, over the first two frames and the settled ones, finer around each conversion start (frame k converts from 0.81 us + k·20 us, so 10.8, 30.8 and 50.8 us after the ramp ends).

Every block is drawn and extracted in these sweeps.

- tt (doc/records/start_sweep_tt.txt): frame 1 reads the carrier up to a start 10.7 us after the ramp (96) and not from 10.75 us (95), so the slowest start is 10.75 us with wake set in 39.57 us. A carrier from the end of the ramp sets wake in 30.32 us. In settled frames the edge lies about 1.5 us after a conversion start (32 us reads 99, 33 us reads 90), with wake in 37.3 us.
- ss_cold (doc/records/start_sweep_ss_cold.txt): frame 1 reads up to 15.5 us (97), and the slowest start found is 35 us, in settled frames, with 35.32 us.
- ff_hot (doc/records/start_sweep_ff_hot.txt): frame 1 reads up to 9.8 us (97) and not from 10.0 us (95), so the slowest start is 10.0 us with 40.32 us. In settled frames a carrier that starts at a conversion start is not read by it (91), with 39.52 us.

With the bias drawn the edge at tt moved from 10.55 to 10.7 us and at ff_hot from 10.0 to 9.8 us, against the sweeps with the bias schematic.

The wake bench starts its carrier 10.75 us after the ramp, the slowest start at tt, so the typical row and every corner row judge that start. No single start is the slowest at every corner, and the ff_hot case stays a recorded run, 9.68 us inside the 50 us limit. Frame 1 is weaker than the settled frames because of the trip level's first-conversion dip, not the detector (doc/failures.md). The model does not carry that dip, so its start record finds the slowest start at 12.5 us with 37.78 us, and settled frames at 1.75 us after a conversion start with 37.75 us (`make model-start`, doc/records/model_start_tt.txt).
