`timescale 1ns / 1ps

module mode_change_tb;

  localparam real CLOCK_NS      = 62.5;
  localparam int  FRAME_CLOCKS  = 320;
  localparam int  RESET_CLOCKS  = 8;
  localparam int  LONG_FRAME    = 1024;
  localparam int  PRESET        = 32;
  localparam int  MIN_CHECKS    = 100000;
  localparam int  WATCHDOG_NS   = 250_000_000;

  int checks   = 0;
  int failures = 0;

  // CLOCK AND INPUTS

  logic       clk       = 1'b0;
  logic       rst_n     = 1'b0;
  logic       test_mode = 1'b0;
  logic [8:0] threshold = 9'd16;

  always #(CLOCK_NS / 2) clk = ~clk;

  // DESIGN UNDER TEST

  int         sig_delay_ps = -1;
  int         ref_delay_ps = -1;
  bit         late_clear   = 1'b0;
  bit         sig_stuck    = 1'b0;
  bit         ref_stuck    = 1'b0;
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
    .vtc_reset    (vtc_reset),
    .sig_delay_ps (sig_delay_ps),
    .ref_delay_ps (ref_delay_ps),
    .late_clear   (late_clear),
    .sig_stuck    (sig_stuck),
    .ref_stuck    (ref_stuck),
    .sig_done     (sig_done),
    .ref_done     (ref_done)
  );

  // LONG-FRAME COPY

  // The 320-clock frame can never carry the counter up to 511, so a copy
  // with a longer frame is used to show the upper saturation.
  int         long_sig_ps = -1;
  int         long_ref_ps = -1;
  logic       long_sig_done;
  logic       long_ref_done;
  logic       long_vtc_reset;
  logic       long_test_sel;
  logic       long_wake;
  logic       long_valid;
  logic [8:0] long_count;

  hulwake_logic #(.FRAME_CLOCKS(LONG_FRAME)) long_dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .test_mode (1'b0),
    .sig_done  (long_sig_done),
    .ref_done  (long_ref_done),
    .threshold (threshold),
    .vtc_reset (long_vtc_reset),
    .test_sel  (long_test_sel),
    .count     (long_count),
    .wake      (long_wake),
    .valid     (long_valid)
  );

  vtc_model long_vtc (
    .vtc_reset    (long_vtc_reset),
    .sig_delay_ps (long_sig_ps),
    .ref_delay_ps (long_ref_ps),
    .late_clear   (1'b0),
    .sig_stuck    (1'b0),
    .ref_stuck    (1'b0),
    .sig_done     (long_sig_done),
    .ref_done     (long_ref_done)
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

  function automatic int clamp_count(input real value);
    if (value < 0.0)
      return 0;
    if (value > 511.0)
      return 511;
    return int'(value);
  endfunction

  // A count may sit one clock either side of the ideal difference because
  // each edge is sampled on its own clock. Both delays negative means no edge.
  function automatic real ideal_count(input int sig_ps, input int ref_ps);
    if (sig_ps < 0 && ref_ps < 0)
      return PRESET;
    return PRESET + (ref_ps - sig_ps) / (CLOCK_NS * 1000.0);
  endfunction

  function automatic int delay_ps(input real clocks);
    return (clocks < 0.0) ? -1 : int'(clocks * CLOCK_NS * 1000.0);
  endfunction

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

  // FRAME MONITOR

  // Every frame end is judged here against a reference of the hold rule:
  // after a test_sel change the next two results are held, and every other
  // result must be published with the count of the conversion just ended.
  bit         monitoring   = 1'b0;
  bit         framed       = 1'b0;
  int         phase        = 0;
  int         hold_left    = 0;
  real        expected     = PRESET;
  int         published    = 0;
  int         held         = 0;
  int         equal_cases  = 0;
  int         sel_changes  = 0;
  logic       last_reset   = 1'b1;
  logic       last_sel     = 1'b0;
  logic       last_wake    = 1'b0;
  logic [8:0] last_count   = '0;

  // A test_sel change clears wake on the same clock, so the wake expected
  // beside an unchanged count is the last one or, at a change, low.
  logic       held_wake;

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
          check(count >= clamp_count($ceil(expected - 1.0)) &&
                count <= clamp_count($floor(expected + 1.0)),
                $sformatf("count %0d, expected %0.2f", count, expected));
          check(wake === (count >= threshold),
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
        expected = (sig_stuck || ref_stuck) ? PRESET : ideal_count(sig_delay_ps, ref_delay_ps);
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
  endtask

  task automatic convert(input real sig_clocks, input real ref_clocks, input int level);
    frame_start();
    sig_delay_ps = delay_ps(sig_clocks);
    ref_delay_ps = delay_ps(ref_clocks);
    threshold    = level;
  endtask

  // A stuck line is set or cleared inside the precharge, like the delays.
  task automatic convert_stuck(input real sig_clocks, input real ref_clocks, input bit sig_high, input bit ref_high);
    frame_start();
    sig_delay_ps = delay_ps(sig_clocks);
    ref_delay_ps = delay_ps(ref_clocks);
    sig_stuck    = sig_high;
    ref_stuck    = ref_high;
    threshold    = 16;
  endtask

  task automatic long_convert(input real sig_clocks, input real ref_clocks);
    real ideal;

    @(posedge long_vtc_reset);
    @(negedge clk);
    #1;
    long_sig_ps = delay_ps(sig_clocks);
    long_ref_ps = delay_ps(ref_clocks);
    ideal       = ideal_count(long_sig_ps, long_ref_ps);

    @(posedge long_vtc_reset);
    @(negedge clk);
    check(long_valid === 1'b1, "no valid from the long-frame copy");
    check(long_count >= clamp_count($ceil(ideal - 1.0)) &&
          long_count <= clamp_count($floor(ideal + 1.0)),
          $sformatf("long-frame count %0d, expected %0.2f", long_count, ideal));
    check(long_wake === (long_count >= threshold), "long-frame wake");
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
      sig_delay_ps = delay_ps(odd_frame ? 60.3 : 100.6);
      ref_delay_ps = delay_ps(odd_frame ? 100.3 : 90.6);
    end
  end

  // SEQUENCE

  initial begin
    int changes_before;

    repeat (5) @(posedge clk);
    #13 rst_n = 1'b1;
    monitoring = 1'b1;

    fork
      begin
        // COUNT AGAINST DELAY, BOTH ORDERS
        convert(100.5, 150.5, 16);
        convert(150.5, 100.5, 16);
        convert(40.3, 40.3, 16);
        convert(12.2, 12.9, 16);
        convert(20.3, 288.9, 16);
        convert(288.4, 20.1, 16);
        convert(60.25, 35.75, 16);
        convert(70.1, 38.3, 16);
        convert(33.9, 4.6, 16);
        convert(5.5, 69.5, 16);
        convert(200.25, 231.75, 16);
        for (int k = 0; k < 40; k++)
          convert(120.0 + 0.13 * k, 50.0 + 0.13 * k + 3.71 * k, 16);

        // WAKE COMPARE
        convert(50.5, 100.5, 82);
        convert(50.5, 100.5, 83);
        convert(50.5, 100.5, 81);
        convert(50.5, 100.5, 0);
        convert(50.5, 100.5, 511);
        convert(100.5, 30.5, 0);
        convert(100.5, 30.5, 1);
        convert(-1.0, -1.0, 32);
        convert(-1.0, -1.0, 33);
        convert(10.5, 280.5, 302);
        convert(10.5, 280.5, 303);

        // DONE LINES THAT CLEAR 0.6 US LATE
        // The model reads late_clear at each precharge, so the first of
        // these frames still clears on time.
        late_clear = 1'b1;
        convert(100.5, 150.5, 16);
        convert(150.5, 100.5, 16);
        convert(60.5, 60.5, 16);
        convert(250.5, 90.5, 16);
        convert(90.5, 250.5, 16);
        late_clear = 1'b0;
        convert(100.5, 150.5, 16);

        // DONE LINES STUCK HIGH
        convert_stuck(100.5, 150.5, 1'b1, 1'b0);
        convert_stuck(100.5, 150.5, 1'b0, 1'b1);
        convert_stuck(150.5, 100.5, 1'b1, 1'b0);
        convert_stuck(150.5, 100.5, 1'b0, 1'b1);
        convert_stuck(-1.0, -1.0, 1'b1, 1'b1);
        convert_stuck(100.5, 150.5, 1'b0, 1'b0);
        frame_start();
      end
      begin
        // UPPER SATURATION
        long_convert(20.5, 470.5);
        long_convert(20.5, 498.5);
        long_convert(20.5, 499.5);
        long_convert(20.5, 520.5);
        long_convert(10.5, 1000.5);
        long_convert(900.5, 10.5);
      end
    join

    check(equal_cases >= 4, $sformatf("only %0d results equal to the threshold", equal_cases));

    // TEST MODE TOGGLED AT EVERY CLOCK OF A FRAME
    threshold = 50;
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
    check(published >= 100, $sformatf("only %0d published frames", published));
    finish_bench();
  end

endmodule
