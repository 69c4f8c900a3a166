// Gain stage as a weak-inversion differential pair on resistor loads: I_tail·R_L·tanh(Δv/(2·n·Vt)) around a common level.

`timescale 1ns / 1ps

module hulwake_gain #(
  parameter real SWING        = 0.25,    // I_tail·R_L, V
  parameter real SLOPE_FACTOR = 1.4,     // n of the input pair
  parameter real OFFSET       = 0.0,     // input offset, V
  parameter real LEVEL_COMMON = 0.125,   // output common level, V
  parameter real TAU_NS       = 2000.0,  // load resistor against the p-well capacitance
  parameter real TEMP_C       = 27.0,
  parameter real STEP_NS      = 5.0
) (
  input  real det_p,
  input  real det_n,
  output real gain_p,
  output real gain_n
);

  localparam real BOLTZMANN_OVER_Q = 8.617333e-5;

  real n_vt;
  real difference;
  real target;

  initial begin
    n_vt       = SLOPE_FACTOR * BOLTZMANN_OVER_Q * (TEMP_C + 273.15);
    difference = 0.0;
    gain_p     = LEVEL_COMMON;
    gain_n     = LEVEL_COMMON;
  end

  always #(STEP_NS) begin
    target     = SWING * $tanh((det_p - det_n - OFFSET) / (2.0 * n_vt));
    difference = difference + (target - difference) * (1.0 - $exp(-STEP_NS / TAU_NS));
    gain_p     = LEVEL_COMMON + 0.5 * difference;
    gain_n     = LEVEL_COMMON - 0.5 * difference;
  end

endmodule
