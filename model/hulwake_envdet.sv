// Envelope detector pair as its peak-rectifier law, with the hold capacitor's rise, its 50 nA discharge and the bias start-up.

`timescale 1ns / 1ps

module hulwake_envdet #(
  parameter real SLOPE_FACTOR  = 1.3,          // n of the followers in weak inversion
  parameter real COUPLING      = 1.0,          // share of the rf_in amplitude that reaches the follower gate
  parameter real LEVEL_ZERO    = 0.8,          // follower output with no field, V
  parameter real RISE_TAU_NS   = 1000.0,
  parameter real FALL_SLEW     = 25.0e-6,      // bias current over the hold capacitor, V/ns
  parameter real BIAS_ON_NS    = 0.0,          // followers' bias at half its level, from the supply ramp
  parameter real BIAS_WIDTH_NS = 1.0,
  parameter real TEMP_C        = 27.0,
  parameter real STEP_NS       = 5.0
) (
  input  real rf_amplitude,  // carrier peak at rf_in, V
  output real det_p,
  output real det_n
);

  localparam real BOLTZMANN_OVER_Q = 8.617333e-5;

  real n_vt;
  real target;
  real share;

  initial begin
    n_vt   = SLOPE_FACTOR * BOLTZMANN_OVER_Q * (TEMP_C + 273.15);
    target = LEVEL_ZERO;
    det_p  = LEVEL_ZERO;
    det_n  = LEVEL_ZERO;
  end

  // ln(I0(x)), by its series below 30 and its asymptotic form above
  function automatic real ln_bessel_i0(input real x);
    real term;
    real sum;
    if (x < 1.0e-9)
      return 0.0;
    if (x > 30.0)
      return x - 0.5 * $ln(2.0 * 3.141592653589793 * x) + $ln(1.0 + 1.0 / (8.0 * x) + 9.0 / (128.0 * x * x));
    term = 1.0;
    sum  = 1.0;
    for (int k = 1; k < 120; k++) begin
      term = term * (x / (2.0 * k)) * (x / (2.0 * k));
      sum  = sum + term;
    end
    return $ln(sum);
  endfunction

  // RECTIFIED LEVEL
  // The series is summed only when the amplitude changes, because it is
  // far slower than a step.
  always @(rf_amplitude)
    target = LEVEL_ZERO + n_vt * ln_bessel_i0(COUPLING * rf_amplitude / n_vt);

  // HOLD CAPACITOR
  // The follower charges the hold capacitor through its own gm and only
  // the 50 nA bias discharges it, so a falling carrier is slew limited.
  // Both run at the share of the bias that has come up since the supply
  // ramp, which is small for the first 20 us or so.
  always #(STEP_NS) begin
    share = 1.0 / (1.0 + $exp(-($realtime - BIAS_ON_NS) / BIAS_WIDTH_NS));
    if (target > det_p)
      det_p = det_p + (target - det_p) * (1.0 - $exp(-STEP_NS * share / RISE_TAU_NS));
    else if (det_p - target > FALL_SLEW * share * STEP_NS)
      det_p = det_p - FALL_SLEW * share * STEP_NS;
    else
      det_p = target;
  end

endmodule
