`timescale 1ns / 1ps

module reset_tb;

  localparam real CLOCK_NS     = 62.5;
  localparam int  FRAME_CLOCKS = 320;
  localparam int  MIN_EDGES    = 10000;
  localparam int  WATCHDOG_NS  = 20_000_000;

  int edges    = 0;
  int unknowns = 0;
  int checks   = 0;
  int errors   = 0;
  int pulses   = 0;

  // CLOCK AND INPUTS

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b0;
  logic       test_mode = 1'b0;
  logic [8:0] threshold = 9'd96;
  int         sig_delay_ps = 1_893_750;  // 30.3 clocks
  int         ref_delay_ps = 5_643_750;  // 90.3 clocks
  bit         late_clear   = 1'b0;

  always #(CLOCK_NS / 2) clk = ~clk;

  // DESIGN UNDER TEST

  logic       sig_done;
  logic       ref_done;
  logic       vtc_reset;
  logic       test_sel;
  logic       wake;
  logic       valid;
  logic [8:0] count;

  hulwake_logic dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test_mode (test_mode),
    .sig_done  (sig_done),
    .ref_done  (ref_done),
    .threshold (threshold),
    .vtc_reset (vtc_reset),
    .test_sel  (test_sel),
    .count     (count),
    .wake      (wake),
    .valid     (valid)
  );

  vtc_model vtc (
    .vtc_reset      (vtc_reset),
    .sig_delay_ps   (sig_delay_ps),
    .ref_delay_ps   (ref_delay_ps),
    .late_clear     (late_clear),
    .sig_stuck_high (1'b0),
    .sig_stuck_low  (1'b0),
    .ref_stuck_high (1'b0),
    .ref_stuck_low  (1'b0),
    .sig_done       (sig_done),
    .ref_done       (ref_done)
  );

  // UNKNOWN OUTPUTS

  bit released = 1'b0;

  always @(posedge clk or negedge clk) begin
    if (released) begin
      edges++;
      unknowns += $isunknown(vtc_reset) + $isunknown(test_sel) + $isunknown(count)
                + $isunknown(wake) + $isunknown(valid);
      if (unknowns > 0 && unknowns <= 5)
        $display("UNKNOWN at %0.1f ns: vtc_reset %b test_sel %b count %b wake %b valid %b",
                 $realtime, vtc_reset, test_sel, count, wake, valid);
    end
  end

  always @(posedge clk)
    if (released && valid === 1'b1)
      pulses++;

  // RESET VALUES

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      if (errors <= 20)
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic check_reset_values(input string when);
    check(vtc_reset === 1'b1 && test_sel === 1'b0 && count === 9'd0 && wake === 1'b0
          && valid === 1'b0,
          $sformatf("%s: vtc_reset %b test_sel %b count %b wake %b valid %b",
                    when, vtc_reset, test_sel, count, wake, valid));
  endtask

  // Outputs are read 2 ns after rst_n falls, with no clock edge in between,
  // so only the asynchronous path can have cleared them.
  task automatic assert_reset(input string when);
    rst_n = 1'b0;
    #2;
    check_reset_values(when);
  endtask

  task automatic hold_reset(input int clocks);
    repeat (clocks) begin
      @(negedge clk);
      check_reset_values("reset held");
    end
  endtask

  task automatic run_frames(input int frames, input string phase_name);
    int pulses_before;

    pulses_before = pulses;
    repeat (frames * FRAME_CLOCKS) @(posedge clk);
    check(pulses > pulses_before, $sformatf("no valid pulse %s", phase_name));
  endtask

  task automatic finish_bench();
    if (edges < MIN_EDGES) begin
      errors++;
      $display("FAIL: only %0d clock edges were checked", edges);
    end
    $display("reset_edges = %0d", edges);
    $display("reset_errors = %0d", errors);
    $display("reset_unknowns = %0d", unknowns);
    $finish_and_return(unknowns > 0 || errors > 0);
  endtask

  initial begin
    #(WATCHDOG_NS);
    errors++;
    $display("FAIL: watchdog expired");
    finish_bench();
  end

  // SEQUENCE

  initial begin
    // POWER-ON RESET
    hold_reset(10);
    #17 rst_n = 1'b1;
    released = 1'b1;
    run_frames(3, "after power-on reset");
    test_mode = 1'b1;
    run_frames(4, "after test_mode rose");
    check(test_sel === 1'b1 && wake === 1'b1 && count != 9'd0,
          "outputs not set before the mid-frame reset");

    // MID-FRAME RESET, DURING A CONVERSION
    @(negedge vtc_reset);
    repeat (150) @(posedge clk);
    #23;
    assert_reset("mid-frame reset");
    hold_reset(5);
    #9 rst_n = 1'b1;
    run_frames(5, "after the mid-frame reset");

    // RESET IN THE VALID CYCLE
    @(posedge valid);
    #5;
    assert_reset("reset on valid");
    hold_reset(3);
    @(posedge clk);
    rst_n = 1'b1;
    test_mode = 1'b0;
    run_frames(5, "after the reset on valid");

    // PULSE SHORTER THAN A CLOCK
    @(negedge clk);
    #3;
    assert_reset("short reset pulse");
    #10 rst_n = 1'b1;
    run_frames(3, "after the short reset pulse");

    finish_bench();
  end

endmodule
