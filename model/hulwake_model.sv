// Real-number model of the hulwake path from the carrier amplitude at rf_in to the count and wake flag, around the RTL logic.

`timescale 1ns / 1ps

module hulwake_model #(
  // DETECTOR
  parameter real DET_SLOPE_FACTOR  = 1.3,
  parameter real DET_COUPLING      = 1.0,
  parameter real DET_LEVEL_ZERO    = 0.8,
  parameter real DET_RISE_TAU_NS   = 1000.0,
  parameter real DET_FALL_SLEW     = 25.0e-6,
  parameter real DET_BIAS_ON_NS    = 0.0,
  parameter real DET_BIAS_WIDTH_NS = 1.0,
  // GAIN STAGE
  parameter real GAIN_SWING        = 0.25,
  parameter real GAIN_SLOPE_FACTOR = 1.4,
  parameter real GAIN_OFFSET       = 0.0,
  parameter real GAIN_LEVEL_COMMON = 0.125,
  parameter real GAIN_TAU_NS       = 2000.0,
  // VTC, SIGNAL CHANNEL
  parameter real SIG_CAPACITANCE    = 3.6e-12,
  parameter real SIG_CURRENT_WEAK   = 50.0e-9,
  parameter real SIG_CURRENT_STARVE = 35.0e-9,
  parameter real SIG_BODY_GAIN      = 0.3,
  parameter real SIG_SURFACE        = 0.8,
  parameter real SIG_SLOPE_DRAIN    = 0.0,
  // VTC, REFERENCE CHANNEL
  parameter real REF_CAPACITANCE    = 3.6e-12,
  parameter real REF_CURRENT_WEAK   = 50.0e-9,
  parameter real REF_CURRENT_STARVE = 35.0e-9,
  parameter real REF_BODY_GAIN      = 0.3,
  parameter real REF_SURFACE        = 0.8,
  parameter real REF_SLOPE_DRAIN    = 0.0,
  // VTC, SHARED
  parameter real VTC_LEVEL_START   = 1.8,
  parameter real VTC_LEVEL_TRIP    = 1.4,
  parameter real VTC_LEVEL_MIDDLE  = 1.6,
  parameter real VTC_COMPARATOR_NS = 50.0,
  parameter real VTC_CLEAR_NS      = 20.0,
  parameter bit  VTC_LATE_CLEAR    = 1'b0,
  parameter real TEST_TAU_NS       = 10.0,  // pad resistance against the p-well capacitance
  parameter real TEMP_C            = 27.0,
  parameter real STEP_NS           = 5.0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  real        rf_amplitude,
  input  real        test_in,
  input  logic       test_mode,
  input  logic [8:0] threshold,
  output logic [8:0] count,
  output logic       wake,
  output logic       valid,
  output logic       vtc_reset,
  output logic       test_sel,
  output logic       sig_done,
  output logic       ref_done,
  output real        body_sig,
  output real        body_ref
);

  real det_p;
  real det_n;
  real gain_p;
  real gain_n;
  real ramp_sig;
  real ramp_ref;

  // DETECTOR AND GAIN
  hulwake_envdet #(
    .SLOPE_FACTOR(DET_SLOPE_FACTOR), .COUPLING(DET_COUPLING), .LEVEL_ZERO(DET_LEVEL_ZERO),
    .RISE_TAU_NS(DET_RISE_TAU_NS), .FALL_SLEW(DET_FALL_SLEW), .BIAS_ON_NS(DET_BIAS_ON_NS),
    .BIAS_WIDTH_NS(DET_BIAS_WIDTH_NS), .TEMP_C(TEMP_C), .STEP_NS(STEP_NS)
  ) envdet (
    .rf_amplitude(rf_amplitude), .det_p(det_p), .det_n(det_n)
  );

  hulwake_gain #(
    .SWING(GAIN_SWING), .SLOPE_FACTOR(GAIN_SLOPE_FACTOR), .OFFSET(GAIN_OFFSET),
    .LEVEL_COMMON(GAIN_LEVEL_COMMON), .TAU_NS(GAIN_TAU_NS), .TEMP_C(TEMP_C), .STEP_NS(STEP_NS)
  ) gain (
    .det_p(det_p), .det_n(det_n), .gain_p(gain_p), .gain_n(gain_n)
  );

  // MUX
  // In test mode the pad drives the signal p-well and the reference p-well
  // is held at vssa.
  always #(STEP_NS) begin
    if (test_sel) begin
      body_sig = body_sig + (test_in - body_sig) * (1.0 - $exp(-STEP_NS / TEST_TAU_NS));
      body_ref = body_ref * $exp(-STEP_NS / TEST_TAU_NS);
    end else begin
      body_sig = gain_p;
      body_ref = gain_n;
    end
  end

  initial begin
    body_sig = GAIN_LEVEL_COMMON;
    body_ref = GAIN_LEVEL_COMMON;
  end

  // VTC PAIR
  hulwake_vtc_channel #(
    .CAPACITANCE(SIG_CAPACITANCE), .LEVEL_START(VTC_LEVEL_START), .LEVEL_TRIP(VTC_LEVEL_TRIP),
    .CURRENT_WEAK(SIG_CURRENT_WEAK), .CURRENT_STARVE(SIG_CURRENT_STARVE), .BODY_GAIN(SIG_BODY_GAIN),
    .SURFACE(SIG_SURFACE), .SLOPE_DRAIN(SIG_SLOPE_DRAIN), .LEVEL_MIDDLE(VTC_LEVEL_MIDDLE),
    .COMPARATOR_NS(VTC_COMPARATOR_NS), .CLEAR_NS(VTC_CLEAR_NS), .LATE_CLEAR(VTC_LATE_CLEAR),
    .TEMP_C(TEMP_C), .STEP_NS(STEP_NS)
  ) vtc_sig (
    .vtc_reset(vtc_reset), .body(body_sig), .done(sig_done), .ramp(ramp_sig)
  );

  hulwake_vtc_channel #(
    .CAPACITANCE(REF_CAPACITANCE), .LEVEL_START(VTC_LEVEL_START), .LEVEL_TRIP(VTC_LEVEL_TRIP),
    .CURRENT_WEAK(REF_CURRENT_WEAK), .CURRENT_STARVE(REF_CURRENT_STARVE), .BODY_GAIN(REF_BODY_GAIN),
    .SURFACE(REF_SURFACE), .SLOPE_DRAIN(REF_SLOPE_DRAIN), .LEVEL_MIDDLE(VTC_LEVEL_MIDDLE),
    .COMPARATOR_NS(VTC_COMPARATOR_NS), .CLEAR_NS(VTC_CLEAR_NS), .LATE_CLEAR(VTC_LATE_CLEAR),
    .TEMP_C(TEMP_C), .STEP_NS(STEP_NS)
  ) vtc_ref (
    .vtc_reset(vtc_reset), .body(body_ref), .done(ref_done), .ramp(ramp_ref)
  );

  // LOGIC
  hulwake_logic logic_core (
    .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .sig_done(sig_done), .ref_done(ref_done),
    .threshold(threshold), .vtc_reset(vtc_reset), .test_sel(test_sel), .count(count), .wake(wake),
    .valid(valid)
  );

endmodule
