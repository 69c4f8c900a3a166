`timescale 1ns / 1ps

module vtc_model (
  input  logic vtc_reset,
  input  int   sig_delay_ps,    // negative: no edge in this conversion
  input  int   ref_delay_ps,
  input  bit   late_clear,      // done lines clear 0.6 us after vtc_reset rises
  input  bit   sig_stuck_high,
  input  bit   sig_stuck_low,
  input  bit   ref_stuck_high,
  input  bit   ref_stuck_low,
  output logic sig_done,
  output logic ref_done
);

  localparam real LATE_CLEAR_NS = 600.0;

  logic sig_line  = 1'b0;  // comparator outputs ahead of the stuck faults
  logic ref_line  = 1'b0;
  int   ramp      = 0;
  int   precharge = 0;

  assign sig_done = !sig_stuck_low && (sig_line || sig_stuck_high);
  assign ref_done = !ref_stuck_low && (ref_line || ref_stuck_high);

  // PRECHARGE

  always @(posedge vtc_reset) begin
    int started;

    ramp++;
    precharge++;
    started = precharge;
    if (late_clear)
      #(LATE_CLEAR_NS);
    if (started == precharge) begin
      sig_line = 1'b0;
      ref_line = 1'b0;
    end
  end

  // CONVERSION

  // Every edge carries the ramp number it was armed on, so an edge that
  // outlives its conversion never lands in the next one.
  always @(negedge vtc_reset) begin
    ramp++;
    fork
      trip(ramp, sig_delay_ps, 1'b1);
      trip(ramp, ref_delay_ps, 1'b0);
    join_none
  end

  task automatic trip(input int armed, input int delay_ps, input bit signal_channel);
    if (delay_ps >= 0) begin
      #(delay_ps / 1000.0);
      if (armed == ramp && vtc_reset === 1'b0) begin
        if (signal_channel)
          sig_line = 1'b1;
        else
          ref_line = 1'b1;
      end
    end
  endtask

endmodule
