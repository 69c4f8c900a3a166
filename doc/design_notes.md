# Design notes

## VTC window by hand

Each channel's delay is the time its timing capacitor takes to fall from vdda to the trip level, plus the comparator's response:

t_d = C_t·ΔV / I_s + t_c, with ΔV = I_x·R_x

The trip current I_x is two units of the bias current I_b and R_x is a string of high-po units matched to the bias resistor. The discharge current I_s is five units of the vtc mirror, two of them in the body-driven p-well, and equals I_b at zero input. So the zero-input delay is close to 2·C_t·R_x, with the supply and the temperature gone, and only the R·C corner and the mirror ratios left.

With the present cell we have C_t = 4 × (21 um)² × 2 fF/um² = 3.53 pF and R_x = 19 units of about 111 kOhm = 2.11 MOhm, so 2·C_t·R_x = 14.9 us. The vtc bench at tt gives 13.11 us at 1.6 V, 12.92 us at 1.8 V and 12.67 us at 2.0 V (`signoff sim signoff/hulwake.toml vtc --corner tt --at vdd=1.6,1.8,2.0`, schematic). The simulated delay is 12 % under the hand figure. We have not split that between the mirrors' output resistance, the unit resistor's true value and the comparator's trip point, and the window below starts from the simulated figures.

The R·C product moves from 0.74 to 1.29 of typical over the res and cap corners. Carrying the tt delays to the ends of the window:

| Corner, supply | Zero-input delay | Limit or budget |
|---|---|---|
| ss_cold, 1.6 V | 13.11 × 1.29 = 16.9 us | longest at most 18 us, budget 17.5 us |
| ss_cold, 2.0 V | 12.67 × 1.29 = 16.3 us | longest at most 18 us |
| ff_hot, 1.6 V | 13.11 × 0.74 = 9.7 us | |
| ff_hot, 2.0 V | 12.67 × 0.74 = 9.4 us | |

The span at tt is 7.41 us at 1.6 V and 7.14 us at 2.0 V, 56 % of the zero-input delay. The body effect in weak inversion moves the current as exp(ΔV_T/(n·V_t)), so the span fraction falls as the temperature rises. At 70 C V_t is 14 % larger than at 27 C, and the starving devices' share of the current at 250 mV is correspondingly smaller, so we carry a fraction near 50 % to ff_hot. That gives about 4.7 us at ff_hot and 2.0 V, under the 5.0 us budget and over the 4 us limit. The first-circuit review measured 5.2 us there on the schematic, so the hand figure is pessimistic by about 10 %, and the margin at the fast end is thin either way. The ss_cold end is covered with about 0.6 us to spare against the budget.

Both ends hold only if the comparator fires at ss_cold and 1.6 V, which the present cell does not do. Any new comparator's response time adds straight to the longest delay and adds nothing to the span, so it must stay well under 0.6 us at ss_cold.

## Carrier start phase

The wake latency depends on where the carrier starts within a frame. A carrier that starts early in a conversion is caught by the same frame, and the slowest case is the one where the frame under way reads just under the threshold, so the set waits for the next whole frame. `make phase-sweep` at tt (doc/records/phase_sweep_tt.txt) finds that edge at 3.1 us after a conversion start, where the frame under way reads 47 against 48 and wake sets after 36.4 us. The wake deck uses that phase.
