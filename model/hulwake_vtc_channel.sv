// One body-driven VTC channel: C_t discharged from its precharge level to the trip level by the starving and weak devices, then the comparator.

`timescale 1ns / 1ps

module hulwake_vtc_channel #(
  parameter real CAPACITANCE    = 3.6e-12,  // timing capacitor and its node, F
  parameter real LEVEL_START    = 1.8,      // ramp just after the release, V
  parameter real LEVEL_TRIP     = 1.4,      // V
  parameter real CURRENT_WEAK   = 50.0e-9,  // always-on device, A
  parameter real CURRENT_STARVE = 35.0e-9,  // starving devices at zero body bias, A
  parameter real BODY_GAIN      = 0.3,      // γ/n of the starving devices, V^0.5
  parameter real SURFACE        = 0.8,      // 2·φF, V
  parameter real SLOPE_DRAIN    = 0.0,      // relative current change per volt of ramp, 1/V
  parameter real LEVEL_MIDDLE   = 1.6,      // ramp level where the law was taken, V
  parameter real COMPARATOR_NS  = 50.0,     // trip crossing to done
  parameter real CLEAR_NS       = 20.0,     // vtc_reset rise to done low
  parameter real LATE_CLEAR_NS  = 600.0,
  parameter bit  LATE_CLEAR     = 1'b0,     // done clears only LATE_CLEAR_NS after vtc_reset rises
  parameter real TEMP_C         = 27.0,
  parameter real STEP_NS        = 5.0
) (
  input  logic vtc_reset,
  input  real  body,  // p-well forward bias, V
  output logic done,
  output real  ramp
);

  localparam real BOLTZMANN_OVER_Q = 8.617333e-5;

  real thermal_voltage;
  int  conversion = 0;
  int  precharge  = 0;  // the release counts conversions, so a late clear keeps its own count

  initial begin
    thermal_voltage = BOLTZMANN_OVER_Q * (TEMP_C + 273.15);
    done            = 1'b0;
    ramp            = LEVEL_START;
  end

  // DISCHARGE LAW
  // Weak inversion with the body effect: the threshold falls by
  // γ·(√(2φF) − √(2φF − V_b)), which scales the starving current by the
  // exponential of that over n·Vt.
  function automatic real discharge(input real body_bias, input real level);
    real lowered;
    lowered = BODY_GAIN * ($sqrt(SURFACE) - $sqrt(SURFACE - ((body_bias < SURFACE - 0.05) ? body_bias : SURFACE - 0.05)));
    return (CURRENT_WEAK + CURRENT_STARVE * $exp(lowered / thermal_voltage))
           * (1.0 + SLOPE_DRAIN * (level - LEVEL_MIDDLE));
  endfunction

  // PRECHARGE
  always @(posedge vtc_reset) begin
    int started;
    conversion++;
    precharge++;
    started = precharge;
    ramp = LEVEL_START;
    #(LATE_CLEAR ? LATE_CLEAR_NS : CLEAR_NS);
    if (started == precharge)
      done = 1'b0;
  end

  // CONVERSION
  always @(negedge vtc_reset) begin
    conversion++;
    fork
      convert(conversion);
    join_none
  end

  // Euler steps on the ramp. The step that would cross the trip level is
  // cut at the crossing, so the delay is not rounded to the step.
  task automatic convert(input int armed);
    real current;
    real next;
    ramp = LEVEL_START;
    while (armed == conversion) begin
      current = discharge(body, ramp);
      next    = ramp - current * STEP_NS * 1.0e-9 / CAPACITANCE;
      if (next <= LEVEL_TRIP) begin
        #((ramp - LEVEL_TRIP) * CAPACITANCE / current * 1.0e9);
        if (armed != conversion)
          return;
        ramp = LEVEL_TRIP;
        #(COMPARATOR_NS);
        if (armed == conversion)
          done = 1'b1;
        return;
      end
      #(STEP_NS);
      if (armed == conversion)
        ramp = next;
    end
  endtask

endmodule
