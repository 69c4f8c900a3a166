`timescale 1ns / 1ps

module mode_change_tb;

  localparam real CLOCK_NS      = 62.5;
  localparam int  FRAME_CLOCKS  = 320;
  localparam int  RESET_CLOCKS  = 8;
  localparam int  ARM_CLOCK     = RESET_CLOCKS + 3;                    // first clock that counts samples
  localparam int  SAMPLES       = 2 * (FRAME_CLOCKS - 1 - ARM_CLOCK);  // half-clock samples a frame can use
  localparam int  PRESET        = 64;
  localparam int  THRESHOLD     = 96;
  localparam real NEVER_NS      = 1.0e9;
  localparam real GUARD_NS      = 0.05;  // closest a done edge may come to a clock edge and still be judged
  localparam real LATE_CLEAR_NS = 600.0;
  localparam int  MIN_CHECKS    = 100000;
  localparam int  WATCHDOG_NS   = 250_000_000;

  int checks   = 0;
  int failures = 0;

  // CLOCK AND INPUTS

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b0;
  logic       test_mode = 1'b0;
  logic [8:0] threshold = THRESHOLD;
  real        duty      = 0.5;  // high share of the period
  real        next_duty = 0.5;

  // Each phase's length is fixed when it starts, so a duty change made while
  // the clock is low keeps every rising edge on the 62.5 ns grid.
  always begin
    #(CLOCK_NS * (1.0 - duty)) clk = 1'b1;
    #(CLOCK_NS * duty) clk = 1'b0;
  end

  // DESIGN UNDER TEST

  int         sig_delay_ps   = -1;
  int         ref_delay_ps   = -1;
  bit         late_clear     = 1'b0;
  bit         sig_stuck_high = 1'b0;
  bit         sig_stuck_low  = 1'b0;
  bit         ref_stuck_high = 1'b0;
  bit         ref_stuck_low  = 1'b0;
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
    .sig_stuck_high (sig_stuck_high),
    .sig_stuck_low  (sig_stuck_low),
    .ref_stuck_high (ref_stuck_high),
    .ref_stuck_low  (ref_stuck_low),
    .sig_done       (sig_done),
    .ref_done       (ref_done)
  );

  // CHECKS

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic finish_bench();
    check(checks >= MIN_CHECKS, $sformatf("only %0d checks ran", checks));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish_and_return(failures > 0);
  endtask

  initial begin
    #(WATCHDOG_NS);
    check(1'b0, "watchdog expired");
    finish_bench();
  end

  // REFERENCE

  `include "half_clock_reference.svh"  // reads CLOCK_NS, SAMPLES, PRESET and GUARD_NS

  function automatic int delay_ps(input real clocks);
    return (clocks < 0.0) ? -1 : int'(clocks * CLOCK_NS * 1000.0);
  endfunction

  // FRAME MONITOR

  // Every frame end is judged here: after a test_sel change the next two
  // results are held, and every other result must be the reference count of
  // the conversion just ended.
  bit         monitoring   = 1'b0;
  bit         framed       = 1'b0;
  int         phase        = 0;
  int         hold_left    = 0;
  int         expected     = PRESET;
  int         published    = 0;
  int         held         = 0;
  int         equal_cases  = 0;
  int         sel_changes  = 0;
  real        release_time;
  real        late_start;
  bit         sig_held;
  bit         ref_held;
  real        sig_rise_ns;
  real        ref_rise_ns;
  real        sig_clear_ns;
  real        ref_clear_ns;
  logic       last_reset   = 1'b1;
  logic       last_sel     = 1'b0;
  logic       last_wake    = 1'b0;
  logic [8:0] last_count   = '0;

  // A test_sel change clears wake on the same clock, so the wake expected
  // beside an unchanged count is the last one or, at a change, low.
  logic       held_wake;

  // The model clears a late line only 600 ns after this edge, so its level
  // here is the one it keeps into the release.
  always @(posedge vtc_reset) begin
    late_start = $realtime;
    sig_held   = late_clear && vtc.sig_line;
    ref_held   = late_clear && vtc.ref_line;
  end

  always @(negedge vtc_reset) release_time = $realtime;

  always @(negedge clk) begin
    if (monitoring) begin
      held_wake = last_wake;
      if (test_sel !== last_sel) begin
        check(last_reset === 1'b1 && vtc_reset === 1'b1,
              "test_sel moved while vtc_reset was low");
        check(wake === 1'b0, "wake not cleared by a test_sel change");
        held_wake = 1'b0;
        hold_left = 2;
        sel_changes++;
      end

      if (vtc_reset === 1'b1 && last_reset === 1'b0) begin
        check(!framed || phase == FRAME_CLOCKS - 1, $sformatf("frame of %0d clocks", phase + 1));
        framed = 1'b1;
        phase  = 0;
        if (hold_left > 0) begin
          check(valid === 1'b0, "valid in a held frame");
          check(count === last_count && wake === held_wake,
                "count or wake moved in a held frame");
          hold_left--;
          held++;
        end else begin
          check(valid === 1'b1, "no valid at a frame end");
          check(count === expected,
                $sformatf("count %0d, reference %0d (edges %0.3f and %0.3f ns, duty %0.2f)",
                          count, expected, sig_rise_ns, ref_rise_ns, duty));
          check(wake === (expected >= threshold),
                $sformatf("wake %b with count %0d and threshold %0d", wake, count, threshold));
          if (count == threshold)
            equal_cases++;
          published++;
        end
      end else begin
        phase++;
        check(valid === 1'b0, "valid inside a frame");
        check(count === last_count && wake === held_wake,
              "count or wake moved inside a frame");
      end

      if (vtc_reset === 1'b0 && last_reset === 1'b1) begin
        check(!framed || phase == RESET_CLOCKS, $sformatf("vtc_reset high for %0d clocks", phase));
        sig_rise_ns  = (sig_stuck_low || sig_delay_ps < 0) ? NEVER_NS : sig_delay_ps / 1000.0;
        ref_rise_ns  = (ref_stuck_low || ref_delay_ps < 0) ? NEVER_NS : ref_delay_ps / 1000.0;
        sig_clear_ns = sig_stuck_low ? -NEVER_NS : sig_stuck_high ? NEVER_NS
                     : sig_held ? late_start + LATE_CLEAR_NS - release_time : -NEVER_NS;
        ref_clear_ns = ref_stuck_low ? -NEVER_NS : ref_stuck_high ? NEVER_NS
                     : ref_held ? late_start + LATE_CLEAR_NS - release_time : -NEVER_NS;
        check(!near_sample(sig_rise_ns, duty) && !near_sample(ref_rise_ns, duty)
              && !near_sample(sig_clear_ns, duty) && !near_sample(ref_clear_ns, duty),
              $sformatf("a done edge within %0.2f ns of a clock edge (%0.3f and %0.3f ns)",
                        GUARD_NS, sig_rise_ns, ref_rise_ns));
        expected = reference_count(sig_rise_ns, sig_clear_ns, ref_rise_ns, ref_clear_ns, duty);
      end
    end

    last_reset = vtc_reset;
    last_sel   = test_sel;
    last_wake  = wake;
    last_count = count;
  end

  // STIMULUS TASKS

  // Inputs change one nanosecond after the negedge that follows vtc_reset
  // rising, so the monitor has already judged the frame end.
  task automatic frame_start();
    @(posedge vtc_reset);
    @(negedge clk);
    #1;
    duty = next_duty;
  endtask

  task automatic convert(input real sig_clocks, input real ref_clocks, input int level);
    frame_start();
    sig_delay_ps = delay_ps(sig_clocks);
    ref_delay_ps = delay_ps(ref_clocks);
    threshold    = level;
  endtask

  // Each edge lands offset_ns from half-clock sample index, and a negative
  // index never fires.
  task automatic convert_near(input int sig_index, input real sig_offset_ns,
                              input int ref_index, input real ref_offset_ns, input int level);
    frame_start();
    sig_delay_ps = (sig_index < 0) ? -1 : int'((sample_ns(sig_index, duty) + sig_offset_ns) * 1000.0);
    ref_delay_ps = (ref_index < 0) ? -1 : int'((sample_ns(ref_index, duty) + ref_offset_ns) * 1000.0);
    threshold    = level;
  endtask

  // A stuck line is set or cleared inside the precharge, like the delays.
  task automatic convert_stuck(input real sig_clocks, input real ref_clocks, input logic [3:0] pattern);
    convert(sig_clocks, ref_clocks, THRESHOLD);
    {sig_stuck_high, sig_stuck_low, ref_stuck_high, ref_stuck_low} = pattern;
  endtask

  task automatic wait_published();
    int waited = 0;

    do begin
      @(negedge clk);
      waited++;
    end while (valid !== 1'b1 && waited < 6 * FRAME_CLOCKS);
    check(valid === 1'b1, "no published result within six frames");
    #1;
  endtask

  task automatic wait_phase(input int target);
    do begin
      @(negedge clk);
      #1;
    end while (phase != target);
  endtask

  task automatic toggle_at(input int target, input logic level);
    int waited = 0;

    wait_published();
    wait_phase(target);
    #((target * 7) % 29);
    test_mode = level;

    while (test_sel !== level && waited < 2 * FRAME_CLOCKS + 8) begin
      @(negedge clk);
      #1;
      waited++;
    end
    check(test_sel === level, $sformatf("test_sel did not follow a toggle at clock %0d", target));
  endtask

  // Frames alternate between the signal edge first by 40 clocks and the
  // reference edge first by 10, so a result that leaks through a held frame
  // always moves count and wake.
  bit alternate = 1'b0;
  bit odd_frame = 1'b0;

  always @(posedge vtc_reset) begin
    if (alternate) begin
      @(negedge clk);
      #1;
      odd_frame    = !odd_frame;
      sig_delay_ps = delay_ps(odd_frame ? 60.3 : 100.7);
      ref_delay_ps = delay_ps(odd_frame ? 100.3 : 90.7);
    end
  end

  // SEQUENCE

  real        duties[3]   = '{0.5, 0.45, 0.55};
  real        offsets[4]  = '{-0.9, -0.2, 0.2, 0.9};
  logic [3:0] stuck[9]    = '{4'b1000, 4'b0100, 4'b0010, 4'b0001, 4'b1010, 4'b0101, 4'b1001,
                              4'b0110, 4'b0000};  // signal high, signal low, reference high, reference low

  initial begin
    int changes_before;

    repeat (5) @(posedge clk);
    #13 rst_n = 1'b1;
    monitoring = 1'b1;

    foreach (duties[run]) begin
      next_duty = duties[run];

      // COUNT AGAINST DELAY, BOTH ORDERS
      convert(100.3, 150.3, THRESHOLD);
      convert(150.3, 100.3, THRESHOLD);
      convert(40.3, 40.3, THRESHOLD);
      convert(12.2, 12.9, THRESHOLD);
      convert(20.3, 288.9, THRESHOLD);
      convert(288.4, 20.1, THRESHOLD);
      convert(60.25, 35.75, THRESHOLD);
      convert(70.1, 38.3, THRESHOLD);
      convert(33.9, 4.6, THRESHOLD);
      convert(5.3, 69.3, THRESHOLD);
      convert(200.25, 231.75, THRESHOLD);
      for (int step = 0; step < 40; step++)
        convert(120.05 + 0.11 * step, 50.09 + 3.8 * step, THRESHOLD);

      // EDGES BESIDE CLOCK EDGES
      foreach (offsets[which]) begin
        convert_near(150, offsets[which], 250, -5.0, THRESHOLD);
        convert_near(151, offsets[which], 250, -5.0, THRESHOLD);
        convert_near(150, -5.0, 250, offsets[which], THRESHOLD);
        convert_near(150, -5.0, 251, offsets[which], THRESHOLD);
      end

      // WAKE COMPARE
      convert_near(50, -3.0, 50 + THRESHOLD - PRESET - 1, -3.0, THRESHOLD);
      convert_near(50, -3.0, 50 + THRESHOLD - PRESET, -3.0, THRESHOLD);
      convert_near(50, -3.0, 50 + THRESHOLD - PRESET + 1, -3.0, THRESHOLD);
      convert_near(50, -3.0, 50 + THRESHOLD - PRESET, -3.0, 0);
      convert_near(50, -3.0, 50 + THRESHOLD - PRESET, -3.0, 511);
      convert_near(50 + PRESET, -3.0, 50, -3.0, 0);
      convert_near(50 + PRESET - 1, -3.0, 50, -3.0, 1);
      convert(-1.0, -1.0, PRESET);
      convert(-1.0, -1.0, PRESET + 1);
      convert_near(10, -3.0, 10 + 511 - PRESET - 1, -3.0, 511);
      convert_near(10, -3.0, 10 + 511 - PRESET, -3.0, 511);

      // SATURATION FROM 510 AND FROM 1
      convert_near(20, -3.0, 20 + 448, -3.0, 511);
      convert_near(21, -3.0, 21 + 449, -3.0, 511);
      convert_near(21 + 65, -3.0, 21, -3.0, 1);
      convert_near(20 + 65, -3.0, 20, -3.0, 1);

      // DONE LINES THAT CLEAR 0.6 US LATE
      // The model reads late_clear at each precharge, so the first of
      // these frames still clears on time.
      late_clear = 1'b1;
      convert(100.3, 150.3, THRESHOLD);
      convert(150.3, 100.3, THRESHOLD);
      convert(60.3, 60.3, THRESHOLD);
      convert(1.3, 60.3, THRESHOLD);
      convert(250.3, 90.3, THRESHOLD);
      convert(90.3, 250.3, THRESHOLD);
      late_clear = 1'b0;
      convert(100.3, 150.3, THRESHOLD);

      // DONE LINES STUCK HIGH OR LOW
      foreach (stuck[pattern]) begin
        convert_stuck(100.3, 150.3, stuck[pattern]);
        convert(150.3, 100.3, THRESHOLD);
        convert(100.3, 100.3, THRESHOLD);
      end
    end

    next_duty = 0.5;
    frame_start();
    check(equal_cases >= 15, $sformatf("only %0d results equal to the threshold", equal_cases));

    // TEST MODE TOGGLED AT EVERY CLOCK OF A FRAME
    threshold = THRESHOLD;
    alternate = 1'b1;
    for (int target = 0; target < FRAME_CLOCKS; target++) begin
      toggle_at(target, 1'b1);
      toggle_at(target, 1'b0);
    end

    // SHORT PULSE INSIDE ONE FRAME
    changes_before = sel_changes;
    wait_published();
    wait_phase(100);
    test_mode = 1'b1;
    wait_phase(200);
    test_mode = 1'b0;
    repeat (3) wait_published();
    check(sel_changes == changes_before && test_sel === 1'b0, "a pulse inside one frame moved test_sel");

    // TOGGLE BACK DURING A HOLD
    toggle_at(50, 1'b1);
    test_mode = 1'b0;
    while (test_sel !== 1'b0) begin
      @(negedge clk);
      #1;
    end
    repeat (2) wait_published();

    check(sel_changes == 2 * FRAME_CLOCKS + 2,
          $sformatf("%0d test_sel changes", sel_changes));
    check(held >= 2 * 2 * FRAME_CLOCKS, $sformatf("only %0d held frames", held));
    check(published >= 300, $sformatf("only %0d published frames", published));
    finish_bench();
  end

endmodule
