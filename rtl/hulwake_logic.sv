// Frame sequencer, time-difference counter and wake compare of hulwake.

`timescale 1ns / 1ps

module hulwake_logic #(
  parameter int         FRAME_CLOCKS = 320,
  parameter int         RESET_CLOCKS = 8,
  parameter logic [8:0] PRESET       = 9'd64  // a zero field reads 64, so an offset never clips at 0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_mode,
  input  logic       sig_done,
  input  logic       ref_done,
  input  logic [8:0] threshold,
  output logic       vtc_reset,
  output logic       test_sel,
  output logic [8:0] count,
  output logic       wake,
  output logic       valid
);

  localparam int                    FRAME_BITS  = $clog2(FRAME_CLOCKS);
  localparam logic [FRAME_BITS-1:0] LAST_CLOCK  = FRAME_BITS'(FRAME_CLOCKS - 1);
  localparam logic [FRAME_BITS-1:0] RESET_END   = FRAME_BITS'(RESET_CLOCKS);
  localparam logic [FRAME_BITS-1:0] COUNT_START = FRAME_BITS'(RESET_CLOCKS + 1);
  localparam logic [FRAME_BITS-1:0] ARM_START   = FRAME_BITS'(RESET_CLOCKS + 3);  // first sample that the synchronisers took after the release

  // RESET SYNCHRONISER

  logic reset_meta;
  logic reset_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end
  end

  // INPUT SYNCHRONISERS

  // Each done line is sampled on both clock edges, two flops each. The
  // falling-edge copy is retimed on the rising edge, so every clock brings
  // two samples half a clock apart: early (falling) and late (rising).
  logic [1:0] sig_rise_sync;
  logic [1:0] ref_rise_sync;
  logic [1:0] mode_sync;
  logic [1:0] sig_fall_sync;
  logic [1:0] ref_fall_sync;
  logic       sig_early;
  logic       ref_early;
  logic       sig_late;
  logic       ref_late;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      sig_rise_sync <= '0;
      ref_rise_sync <= '0;
      mode_sync     <= '0;
    end else begin
      sig_rise_sync <= {sig_rise_sync[0], sig_done};
      ref_rise_sync <= {ref_rise_sync[0], ref_done};
      mode_sync     <= {mode_sync[0], test_mode};
    end
  end

  always_ff @(negedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      sig_fall_sync <= '0;
      ref_fall_sync <= '0;
    end else begin
      sig_fall_sync <= {sig_fall_sync[0], sig_done};
      ref_fall_sync <= {ref_fall_sync[0], ref_done};
    end
  end

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      sig_early <= 1'b0;
      ref_early <= 1'b0;
    end else begin
      sig_early <= sig_fall_sync[1];
      ref_early <= ref_fall_sync[1];
    end
  end

  assign sig_late = sig_rise_sync[1];
  assign ref_late = ref_rise_sync[1];

  // FRAME SEQUENCER

  logic [FRAME_BITS-1:0] frame;  // clock within the frame
  logic [FRAME_BITS-1:0] frame_next;
  logic                  frame_end;
  logic                  converting;

  assign frame_end  = (frame == LAST_CLOCK);
  assign frame_next = frame_end ? '0 : frame + 1'b1;
  assign converting = (frame >= COUNT_START) && !frame_end;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      frame     <= '0;
      vtc_reset <= 1'b1;
    end else begin
      frame     <= frame_next;
      vtc_reset <= (frame_next < RESET_END);
    end
  end

  // MODE SELECT

  // test_sel moves at the first clock of a frame, inside the precharge, and
  // the next two frame results are held because the p-wells are still moving.
  logic [1:0] hold_frames;
  logic       mode_change;

  assign mode_change = (frame == '0) && (mode_sync[1] != test_sel);

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      test_sel    <= 1'b0;
      hold_frames <= '0;
    end else if (mode_change) begin
      test_sel    <= mode_sync[1];
      hold_frames <= 2'd2;
    end else if (frame_end && hold_frames != '0) begin
      hold_frames <= hold_frames - 1'b1;
    end
  end

  // DIFFERENCE COUNTER

  // A channel arms on a low sample taken after the release, and its edge is
  // the next high sample of either copy. A done line still high from the
  // last frame, or stuck, then arms nothing instead of starting the count.
  // Each half-clock sample in which only the signal edge has been seen adds
  // one LSB and each in which only the reference edge has been seen takes
  // one off, counted only once both channels have armed.
  logic [8:0] counter;
  logic       arming;
  logic       sig_armed, ref_armed;
  logic       sig_seen, ref_seen;
  logic       sig_armed_early, ref_armed_early;
  logic       sig_seen_early, ref_seen_early;
  logic       sig_armed_late, ref_armed_late;
  logic       sig_seen_late, ref_seen_late;
  logic [1:0] steps_up;
  logic [1:0] steps_down;
  logic [9:0] counter_sum;  // one bit over the counter, to saturate on the sum
  logic [8:0] counter_next;

  assign arming = (frame >= ARM_START);

  assign sig_armed_early = sig_armed || (arming && !sig_early);
  assign ref_armed_early = ref_armed || (arming && !ref_early);
  assign sig_seen_early  = sig_seen || (sig_armed && sig_early);
  assign ref_seen_early  = ref_seen || (ref_armed && ref_early);

  assign sig_armed_late = sig_armed_early || (arming && !sig_late);
  assign ref_armed_late = ref_armed_early || (arming && !ref_late);
  assign sig_seen_late  = sig_seen_early || (sig_armed_early && sig_late);
  assign ref_seen_late  = ref_seen_early || (ref_armed_early && ref_late);

  // The steps are added rather than chosen in an if, so an unknown flag
  // reaches the count in simulation instead of being read as false.
  assign steps_up = {1'b0, sig_armed_early && ref_armed_early && sig_seen_early && !ref_seen_early}
                  + {1'b0, sig_armed_late && ref_armed_late && sig_seen_late && !ref_seen_late};
  assign steps_down = {1'b0, sig_armed_early && ref_armed_early && ref_seen_early && !sig_seen_early}
                    + {1'b0, sig_armed_late && ref_armed_late && ref_seen_late && !sig_seen_late};

  assign counter_sum  = {1'b0, counter} + {8'd0, steps_up} - {8'd0, steps_down};
  assign counter_next = counter_sum[9] ? (steps_down != '0 ? 9'd0 : 9'd511) : counter_sum[8:0];

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      counter   <= PRESET;
      sig_armed <= 1'b0;
      ref_armed <= 1'b0;
      sig_seen  <= 1'b0;
      ref_seen  <= 1'b0;
    end else if (frame_end) begin
      counter   <= PRESET;
      sig_armed <= 1'b0;
      ref_armed <= 1'b0;
      sig_seen  <= 1'b0;
      ref_seen  <= 1'b0;
    end else if (converting) begin
      sig_armed <= sig_armed_late;
      ref_armed <= ref_armed_late;
      sig_seen  <= sig_seen_late;
      ref_seen  <= ref_seen_late;
      counter   <= counter_next;
    end
  end

  // FRAME RESULT

  // A frame in which either channel never fired publishes the preset, so a
  // done line stuck high or low reads as no field.
  logic       publish;
  logic [8:0] result;

  assign publish = frame_end && (hold_frames == '0);
  assign result  = (sig_seen && ref_seen) ? counter : PRESET;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      count <= '0;
      wake  <= 1'b0;
      valid <= 1'b0;
    end else begin
      valid <= publish;
      if (mode_change) begin
        wake <= 1'b0;  // a tester level is never carried into normal operation
      end else if (publish) begin
        count <= result;
        wake  <= (result >= threshold);
      end
    end
  end

endmodule
