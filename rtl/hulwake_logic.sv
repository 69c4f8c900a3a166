// Frame sequencer, time-difference counter and wake compare of hulwake.

`timescale 1ns / 1ps

module hulwake_logic #(
  parameter int         FRAME_CLOCKS = 320,
  parameter int         RESET_CLOCKS = 8,
  parameter logic [8:0] PRESET       = 9'd32  // a zero field reads 32, so an offset never clips at 0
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

  logic [1:0] sig_sync;
  logic [1:0] ref_sync;
  logic [1:0] mode_sync;

  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      sig_sync  <= '0;
      ref_sync  <= '0;
      mode_sync <= '0;
    end else begin
      sig_sync  <= {sig_sync[0], sig_done};
      ref_sync  <= {ref_sync[0], ref_done};
      mode_sync <= {mode_sync[0], test_mode};
    end
  end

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
  // the next rise. A done line still high from the last frame, or stuck,
  // then arms nothing instead of starting the count at the release.
  logic [8:0] counter;
  logic       sig_armed;
  logic       ref_armed;
  logic       sig_seen;
  logic       ref_seen;
  logic       arming;
  logic       count_up;
  logic       count_down;

  // The step is added rather than chosen in an if, so an unknown flag
  // reaches the count in simulation instead of being read as false.
  // Nothing is counted until both channels have armed, so a done line that
  // never falls leaves the frame at the preset instead of a full count.
  assign count_up   = sig_armed && ref_armed && sig_seen && !ref_seen && (counter != '1);
  assign count_down = sig_armed && ref_armed && ref_seen && !sig_seen && (counter != '0);
  assign arming     = (frame >= ARM_START);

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
      sig_armed <= sig_armed || (arming && !sig_sync[1]);
      ref_armed <= ref_armed || (arming && !ref_sync[1]);
      sig_seen  <= sig_seen || (sig_armed && sig_sync[1]);
      ref_seen  <= ref_seen || (ref_armed && ref_sync[1]);
      counter   <= counter + {8'd0, count_up} - {8'd0, count_down};
    end
  end

  // FRAME RESULT

  logic publish;

  assign publish = frame_end && (hold_frames == '0);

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
        count <= counter;
        wake  <= (counter >= threshold);
      end
    end
  end

endmodule
