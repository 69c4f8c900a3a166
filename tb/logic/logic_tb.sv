`timescale 1ns / 1ps

module logic_tb;

  localparam real CLOCK_NS     = 62.5;
  localparam int  FRAME_CLOCKS = 320;
  localparam int  RESET_CLOCKS = 8;
  localparam int  LONG_FRAME   = 640;
  localparam int  PRESET       = 32;
  localparam int  NEVER        = 1_000_000;  // edge clock of a line that never rises in the frame
  localparam int  WATCHDOG_NS  = 100_000_000;

  // VTC channel parameters, the model's own defaults
  localparam real CAPACITANCE      = 3.6e-12;
  localparam real LONG_CAPACITANCE = 7.2e-12;  // the long-frame copy needs an edge later than 28.9 us
  localparam real LEVEL_START      = 1.8;
  localparam real LEVEL_TRIP       = 1.4;
  localparam real CURRENT_WEAK     = 50.0e-9;
  localparam real CURRENT_STARVE   = 35.0e-9;
  localparam real BODY_GAIN        = 0.3;
  localparam real SURFACE          = 0.8;
  localparam real COMPARATOR_NS    = 50.0;
  localparam real LATE_CLEAR_NS    = 600.0;
  localparam real TEMP_C           = 27.0;
  localparam real BODY_COMMON      = 0.125;  // both p-wells with no field
  localparam real BODY_NONE        = -1.0;   // 28.7 us (57.4 us in the long copy), past the window

  // CHECKS AND CASES

  int    checks   = 0;
  int    failures = 0;
  string case_names[$];
  int    case_minimum[$];
  int    case_checks[$];
  int    case_results[$];  // frame results judged
  int    current_case = 0;
  int    long_case    = 0;

  function automatic void check(input bit ok, input string what, input int owner = -1);
    int index;

    index = (owner < 0) ? current_case : owner;
    checks++;
    case_checks[index]++;
    if (!ok) begin
      failures++;
      if (failures <= 30)
        $display("FAIL at %0.1f ns, %s: %s", $realtime, case_names[index], what);
    end
  endfunction

  task automatic begin_case(input string name, input int minimum);
    case_names.push_back(name);
    case_minimum.push_back(minimum);
    case_checks.push_back(0);
    case_results.push_back(0);
    current_case = case_names.size() - 1;
  endtask

  // CLOCK AND INPUTS

  logic       clk            = 1'b0;
  logic       rst_n          = 1'b0;
  logic       long_rst_n     = 1'b0;
  logic       test_mode      = 1'b0;
  logic [8:0] threshold      = 9'd48;
  logic [8:0] long_threshold = 9'd511;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  // P-WELLS AND DONE LINES

  real field_sig     = BODY_COMMON;
  real field_ref     = BODY_COMMON;
  real test_level    = 0.0;
  real body_sig;
  real body_ref;
  real long_body_sig = BODY_COMMON;
  real long_body_ref = BODY_COMMON;
  bit  sig_stuck     = 1'b0;
  bit  ref_stuck     = 1'b0;
  bit  late_clear    = 1'b0;
  bit  sig_late;
  bit  ref_late;

  logic vtc_reset;
  logic test_sel;
  logic channel_sig_done;
  logic channel_ref_done;
  logic sig_done;
  logic ref_done;
  real  ramp_sig;
  real  ramp_ref;

  // The mux of the model: the pad drives the signal p-well in test mode and
  // the reference p-well is held at vssa.
  always @(test_sel or test_level or field_sig or field_ref) begin
    body_sig = (test_sel === 1'b1) ? test_level : field_sig;
    body_ref = (test_sel === 1'b1) ? 0.0 : field_ref;
  end

  hulwake_vtc_channel #(
    .CAPACITANCE(CAPACITANCE), .LEVEL_START(LEVEL_START), .LEVEL_TRIP(LEVEL_TRIP),
    .CURRENT_WEAK(CURRENT_WEAK), .CURRENT_STARVE(CURRENT_STARVE), .BODY_GAIN(BODY_GAIN),
    .SURFACE(SURFACE), .COMPARATOR_NS(COMPARATOR_NS), .TEMP_C(TEMP_C)
  ) vtc_sig (
    .vtc_reset(vtc_reset), .body(body_sig), .done(channel_sig_done), .ramp(ramp_sig)
  );

  hulwake_vtc_channel #(
    .CAPACITANCE(CAPACITANCE), .LEVEL_START(LEVEL_START), .LEVEL_TRIP(LEVEL_TRIP),
    .CURRENT_WEAK(CURRENT_WEAK), .CURRENT_STARVE(CURRENT_STARVE), .BODY_GAIN(BODY_GAIN),
    .SURFACE(SURFACE), .COMPARATOR_NS(COMPARATOR_NS), .TEMP_C(TEMP_C)
  ) vtc_ref (
    .vtc_reset(vtc_reset), .body(body_ref), .done(channel_ref_done), .ramp(ramp_ref)
  );

  // The channel's own LATE_CLEAR never clears a done line while the
  // precharge is shorter than the late clear, because the release restarts
  // its wait. The bench therefore holds each line high for 600 ns after
  // vtc_reset rises instead.
  int precharges = 0;

  always @(posedge vtc_reset) begin
    int started;

    precharges++;
    started  = precharges;
    sig_late = late_clear && channel_sig_done;
    ref_late = late_clear && channel_ref_done;
    #(LATE_CLEAR_NS);
    if (started == precharges) begin
      sig_late = 1'b0;
      ref_late = 1'b0;
    end
  end

  assign sig_done = channel_sig_done || sig_late || sig_stuck;
  assign ref_done = channel_ref_done || ref_late || ref_stuck;

  // DESIGN UNDER TEST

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

  // LONG-FRAME COPY

  // A 320-clock frame cannot carry the counter to 511, so a copy with a
  // 640-clock frame and slower channels shows the upper saturation. It is
  // held in reset outside its case.
  logic       long_vtc_reset;
  logic       long_test_sel;
  logic       long_sig_done;
  logic       long_ref_done;
  logic       long_wake;
  logic       long_valid;
  logic [8:0] long_count;
  real        long_ramp_sig;
  real        long_ramp_ref;

  hulwake_vtc_channel #(
    .CAPACITANCE(LONG_CAPACITANCE), .LEVEL_START(LEVEL_START), .LEVEL_TRIP(LEVEL_TRIP),
    .CURRENT_WEAK(CURRENT_WEAK), .CURRENT_STARVE(CURRENT_STARVE), .BODY_GAIN(BODY_GAIN),
    .SURFACE(SURFACE), .COMPARATOR_NS(COMPARATOR_NS), .TEMP_C(TEMP_C)
  ) long_vtc_sig (
    .vtc_reset(long_vtc_reset), .body(long_body_sig), .done(long_sig_done), .ramp(long_ramp_sig)
  );

  hulwake_vtc_channel #(
    .CAPACITANCE(LONG_CAPACITANCE), .LEVEL_START(LEVEL_START), .LEVEL_TRIP(LEVEL_TRIP),
    .CURRENT_WEAK(CURRENT_WEAK), .CURRENT_STARVE(CURRENT_STARVE), .BODY_GAIN(BODY_GAIN),
    .SURFACE(SURFACE), .COMPARATOR_NS(COMPARATOR_NS), .TEMP_C(TEMP_C)
  ) long_vtc_ref (
    .vtc_reset(long_vtc_reset), .body(long_body_ref), .done(long_ref_done), .ramp(long_ramp_ref)
  );

  hulwake_logic #(.FRAME_CLOCKS(LONG_FRAME)) long_dut (
    .clk       (clk),
    .rst_n     (long_rst_n),
    .test_mode (1'b0),
    .sig_done  (long_sig_done),
    .ref_done  (long_ref_done),
    .threshold (long_threshold),
    .vtc_reset (long_vtc_reset),
    .test_sel  (long_test_sel),
    .count     (long_count),
    .wake      (long_wake),
    .valid     (long_valid)
  );

  // REFERENCE

  function automatic real thermal_voltage();
    return 8.617333e-5 * (TEMP_C + 273.15);
  endfunction

  // Delay from the release to done for a p-well bias, by the channel's law
  function automatic real delay_of(input real body, input real capacitance);
    real bias;
    real lowered;
    real current;

    bias    = (body < SURFACE - 0.05) ? body : SURFACE - 0.05;
    lowered = BODY_GAIN * ($sqrt(SURFACE) - $sqrt(SURFACE - bias));
    current = CURRENT_WEAK + CURRENT_STARVE * $exp(lowered / thermal_voltage());
    return (LEVEL_START - LEVEL_TRIP) * capacitance / current * 1.0e9 + COMPARATOR_NS;
  endfunction

  // P-well bias that gives a delay, the inverse of delay_of
  function automatic real body_for(input real delay_ns, input real capacitance);
    real current;
    real lowered;
    real root;

    current = (LEVEL_START - LEVEL_TRIP) * capacitance / ((delay_ns - COMPARATOR_NS) * 1.0e-9);
    lowered = thermal_voltage() * $ln((current - CURRENT_WEAK) / CURRENT_STARVE);
    root    = $sqrt(SURFACE) - lowered / BODY_GAIN;
    return SURFACE - root * root;
  endfunction

  // Frame clock at which the counter first sees a line's edge. The edge is
  // sampled on the next clock, passes two synchroniser flops and sets the
  // seen flag, so it acts four clocks after the clock it fell in.
  function automatic int edge_clock(input real delay_ns, input int frame_clocks);
    if (delay_ns >= (frame_clocks - RESET_CLOCKS) * CLOCK_NS)
      return NEVER;
    return RESET_CLOCKS - 1 + int'($floor(delay_ns / CLOCK_NS)) + 4;
  endfunction

  // A line arms only on a low sample taken two clocks or more after the
  // release, so a stuck line or one that rises within two clocks arms nothing.
  function automatic bit arms(input real delay_ns, input bit stuck);
    return !stuck && delay_ns > 2.0 * CLOCK_NS;
  endfunction

  // Counting runs on frame clocks 9 to frame_clocks - 2, up while only the
  // signal edge has been seen and down while only the reference edge has.
  function automatic int reference_count(input real sig_delay_ns, input real ref_delay_ns,
                                         input bit sig_high, input bit ref_high,
                                         input int frame_clocks);
    int first;
    int second;
    int steps;

    if (!arms(sig_delay_ns, sig_high) || !arms(ref_delay_ns, ref_high))
      return PRESET;
    first  = edge_clock(sig_delay_ns, frame_clocks);
    second = edge_clock(ref_delay_ns, frame_clocks);
    if (first > frame_clocks - 1)
      first = frame_clocks - 1;
    if (second > frame_clocks - 1)
      second = frame_clocks - 1;
    steps = second - first;
    if (PRESET + steps > 511)
      return 511;
    if (PRESET + steps < 0)
      return 0;
    return PRESET + steps;
  endfunction

  // FRAME MONITOR

  // Every clock is judged at the falling edge: vtc_reset high for 8 of 320
  // clocks, test_sel moving only at clock 1, and each frame end either
  // publishing the reference count or, in the two frames after a test_sel
  // change, holding count and wake.
  bit         monitoring  = 1'b0;
  bit         framed      = 1'b0;
  bit         converted   = 1'b0;
  int         phase       = 0;
  int         frame_ends  = 0;
  int         published   = 0;
  int         held        = 0;
  int         sel_changes = 0;
  int         hold_left   = 0;
  int         frame_case  = 0;
  int         expected_count;
  bit         expected_wake;
  bit         late_frame;
  real        release_time;
  real        expected_sig_ns;
  real        expected_ref_ns;
  logic       last_reset  = 1'b1;
  logic       last_sel    = 1'b0;
  logic       last_wake   = 1'b0;
  logic [8:0] last_count  = '0;

  always @(negedge clk) begin
    if (monitoring) begin
      if (test_sel !== last_sel) begin
        check(vtc_reset === 1'b1 && phase == 0, $sformatf("test_sel moved at clock %0d", phase + 1));
        check(wake === 1'b0, "wake not cleared at a test_sel change");
        last_wake = 1'b0;
        hold_left = 2;
        sel_changes++;
      end

      if (vtc_reset === 1'b1 && last_reset === 1'b0) begin
        check(!framed || phase == FRAME_CLOCKS - 1, $sformatf("frame of %0d clocks", phase + 1));
        if (converted) begin
          if (hold_left > 0) begin
            check(valid === 1'b0, "valid in a held frame", frame_case);
            check(count === last_count && wake === last_wake,
                  $sformatf("count %0d wake %b moved in a held frame", count, wake), frame_case);
            hold_left--;
            held++;
          end else begin
            check(valid === 1'b1, "no valid at a frame end", frame_case);
            check(count === expected_count,
                  $sformatf("count %0d, reference %0d (delays %0.1f and %0.1f ns)",
                            count, expected_count, expected_sig_ns, expected_ref_ns), frame_case);
            check(wake === expected_wake,
                  $sformatf("wake %b with count %0d and threshold %0d", wake, count, threshold),
                  frame_case);
            published++;
          end
          frame_ends++;
          case_results[frame_case]++;
        end
        framed = 1'b1;
        phase  = 0;
      end else begin
        phase++;
        check(valid === 1'b0, "valid inside a frame");
        check(count === last_count && wake === last_wake,
              $sformatf("count %0d wake %b moved inside a frame", count, wake));
      end

      if (vtc_reset === 1'b0 && last_reset === 1'b1) begin
        check(!framed || phase == RESET_CLOCKS, $sformatf("vtc_reset high for %0d clocks", phase));
        release_time    = $realtime - CLOCK_NS / 2.0;
        expected_sig_ns = delay_of(body_sig, CAPACITANCE);
        expected_ref_ns = delay_of(body_ref, CAPACITANCE);
        expected_count  = reference_count(expected_sig_ns, expected_ref_ns, sig_stuck, ref_stuck,
                                          FRAME_CLOCKS);
        expected_wake   = expected_count >= threshold;
        frame_case      = current_case;
        converted       = 1'b1;
        if (late_frame)
          check(sig_done === 1'b1 && ref_done === 1'b1, "done lines low at a late-clear release");
      end
    end

    last_reset = vtc_reset;
    last_sel   = test_sel;
    last_wake  = wake;
    last_count = count;
  end

  always @(posedge vtc_reset) late_frame = late_clear && channel_sig_done && channel_ref_done;

  // The channels themselves are held to the law the reference uses, so a
  // count failure always points at the logic.
  always @(posedge channel_sig_done)
    if (monitoring && converted && vtc_reset === 1'b0)
      check($realtime - release_time > expected_sig_ns - 0.01
            && $realtime - release_time < expected_sig_ns + 0.01,
            $sformatf("signal channel delay %0.3f ns, law %0.3f ns",
                      $realtime - release_time, expected_sig_ns));

  always @(posedge channel_ref_done)
    if (monitoring && converted && vtc_reset === 1'b0)
      check($realtime - release_time > expected_ref_ns - 0.01
            && $realtime - release_time < expected_ref_ns + 0.01,
            $sformatf("reference channel delay %0.3f ns, law %0.3f ns",
                      $realtime - release_time, expected_ref_ns));

  // STIMULUS TASKS

  // Inputs change 1 ns after the falling edge that follows vtc_reset rising,
  // inside the precharge and after the monitor has judged the frame end.
  task automatic frame_start();
    @(posedge vtc_reset);
    @(negedge clk);
    #1;
  endtask

  // Delays are given in clocks from the release.
  task automatic convert(input real sig_clocks, input real ref_clocks, input int level);
    frame_start();
    field_sig = (sig_clocks < 0.0) ? BODY_NONE : body_for(sig_clocks * CLOCK_NS, CAPACITANCE);
    field_ref = (ref_clocks < 0.0) ? BODY_NONE : body_for(ref_clocks * CLOCK_NS, CAPACITANCE);
    threshold = level;
  endtask

  task automatic convert_bodies(input real sig_body, input real ref_body, input int level);
    frame_start();
    field_sig = sig_body;
    field_ref = ref_body;
    threshold = level;
  endtask

  task automatic wait_published();
    int waited = 0;

    do begin
      @(negedge clk);
      #1;
      waited++;
    end while (!(vtc_reset === 1'b1 && phase == 0 && valid === 1'b1) && waited < 6 * FRAME_CLOCKS);
    check(valid === 1'b1, "no published result within six frames");
  endtask

  task automatic wait_phase(input int target);
    do begin
      @(negedge clk);
      #1;
    end while (phase != target);
  endtask

  // test_mode moves at a clock of the frame that follows a published result.
  // Two synchroniser flops delay it, so a move up to clock 318 reaches the
  // next frame start and one at clock 319 the start after.
  task automatic toggle_at(input int target, input logic level);
    int ends_before;
    int changes_before;
    int waited = 0;

    wait_published();
    if (target > 0)
      wait_phase(target);
    #((target * 7) % 29);
    ends_before    = frame_ends;
    changes_before = sel_changes;
    test_mode      = level;
    while (sel_changes == changes_before && waited < 3 * FRAME_CLOCKS) begin
      @(negedge clk);
      #1;
      waited++;
    end
    check(test_sel === level && frame_ends == ends_before + ((target <= FRAME_CLOCKS - 2) ? 1 : 2),
          $sformatf("test_sel %b after a move at clock %0d, %0d frame ends later",
                    test_sel, target, frame_ends - ends_before));
  endtask

  task automatic long_convert(input real sig_clocks, input real ref_clocks, input int level);
    real sig_ns;
    real ref_ns;
    int  expected;

    @(posedge long_vtc_reset);
    @(negedge clk);
    #1;
    long_body_sig  = (sig_clocks < 0.0) ? BODY_NONE : body_for(sig_clocks * CLOCK_NS, LONG_CAPACITANCE);
    long_body_ref  = (ref_clocks < 0.0) ? BODY_NONE : body_for(ref_clocks * CLOCK_NS, LONG_CAPACITANCE);
    long_threshold = level;
    sig_ns         = delay_of(long_body_sig, LONG_CAPACITANCE);
    ref_ns         = delay_of(long_body_ref, LONG_CAPACITANCE);
    expected       = reference_count(sig_ns, ref_ns, 1'b0, 1'b0, LONG_FRAME);

    @(posedge long_vtc_reset);
    @(negedge clk);
    check(long_valid === 1'b1, "no valid from the long-frame copy", long_case);
    check(long_count === expected,
          $sformatf("long-frame count %0d, reference %0d (delays %0.1f and %0.1f ns)",
                    long_count, expected, sig_ns, ref_ns), long_case);
    check(long_wake === (expected >= level),
          $sformatf("long-frame wake %b, threshold %0d", long_wake, level), long_case);
    case_results[long_case]++;
  endtask

  task automatic finish_bench();
    for (int index = 0; index < case_names.size(); index++) begin
      if (case_results[index] < case_minimum[index]) begin
        failures++;
        $display("FAIL: %s judged %0d frame results, at least %0d expected",
                 case_names[index], case_results[index], case_minimum[index]);
      end
      $display("case %-26s %5d frame results %8d checks",
               case_names[index], case_results[index], case_checks[index]);
    end
    $display("frames = %0d", frame_ends);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #(WATCHDOG_NS);
    failures++;
    $display("FAIL: watchdog expired in %s", case_names[current_case]);
    finish_bench();
  end

  // SEQUENCE

  int levels[5] = '{48, 33, 32, 100, 300};
  int stops[3]  = '{150, 5, 318};

  initial begin
    begin_case("saturation at 511", 7);
    long_case = current_case;
    begin_case("power-on reset", 0);
    repeat (5) @(posedge clk);
    check(vtc_reset === 1'b1 && test_sel === 1'b0 && count === 9'd0 && wake === 1'b0
          && valid === 1'b0, "outputs not at their reset values");
    #13 rst_n = 1'b1;
    long_rst_n = 1'b1;
    monitoring = 1'b1;

    fork
      begin
        // NO FIELD
        begin_case("no field", 18);
        for (int step = 0; step < 6; step++)
          convert_bodies(0.05 * step, 0.05 * step, 48);
        for (int step = 0; step < 12; step++)
          convert(40.3 + 19.05 * step, 39.5 + 19.2 * step, 48);
        frame_start();
        check(count >= PRESET - 1 && count <= PRESET + 1, $sformatf("no-field count %0d", count));

        // THRESHOLD EDGES
        // Each threshold meets counts one under, equal and one over.
        begin_case("threshold edges", 22);
        foreach (levels[index])
          for (int offset = -1; offset <= 1; offset++)
            convert(12.5, 12.5 + levels[index] + offset - PRESET, levels[index]);
        for (int offset = -1; offset <= 1; offset++)
          convert(60.5 + PRESET - 31 - offset, 60.5, 31);
        convert(100.5, 40.5, 0);
        convert(100.5, 40.5, 1);
        convert(-1.0, -1.0, 32);
        convert(-1.0, -1.0, 33);

        // LOWER SATURATION
        begin_case("saturation at 0", 6);
        convert(60.5, 29.5, 48);
        convert(60.5, 28.5, 48);
        convert(60.5, 27.5, 48);
        convert(200.5, 3.5, 48);
        convert(-1.0, 20.5, 48);
        convert(20.5, 300.5, 48);

        // MISSING EDGES
        begin_case("missing done edge", 11);
        convert(-1.0, 150.5, 48);
        convert(-1.0, 290.5, 48);
        convert(150.5, -1.0, 48);
        convert(270.5, -1.0, 48);
        convert(-1.0, -1.0, 48);
        convert(1.5, 40.5, 48);     // an edge inside two clocks of the release arms nothing
        convert(40.5, 1.5, 48);
        convert(300.5, -1.0, 48);
        convert(311.5, -1.0, 48);   // inside the window, seen after counting stops
        convert(311.5, 311.5, 48);
        convert(100.5, 100.5, 48);

        // LATE CLEAR
        // The flag is read at each precharge, so the first frame after it is
        // set still clears on time.
        begin_case("done cleared 0.6 us late", 7);
        late_clear = 1'b1;
        convert(100.5, 150.5, 48);
        convert(150.5, 100.5, 48);
        convert(60.5, 76.5, 48);
        convert(60.5, 75.5, 48);
        convert(2.5, 40.5, 48);
        convert(250.5, 20.5, 48);
        late_clear = 1'b0;
        convert(100.5, 150.5, 48);

        // STUCK HIGH
        begin_case("done stuck high", 10);
        convert(100.5, 150.5, 48);
        sig_stuck = 1'b1;
        convert(100.5, 150.5, 0);
        convert(100.5, 150.5, 33);
        convert(150.5, 100.5, 48);
        sig_stuck = 1'b0;
        ref_stuck = 1'b1;
        convert(100.5, 150.5, 32);
        convert(150.5, 100.5, 48);
        sig_stuck = 1'b1;
        convert(-1.0, -1.0, 48);
        sig_stuck = 1'b0;
        ref_stuck = 1'b0;
        convert(100.5, 150.5, 48);
        convert(150.5, 100.5, 48);
        frame_start();
      end
      begin
        // UPPER SATURATION
        long_convert(20.5, 60.5, 511);
        long_convert(20.5, 497.5, 511);
        long_convert(20.5, 498.5, 511);
        long_convert(20.5, 499.5, 511);
        long_convert(10.5, 576.5, 511);
        long_convert(10.5, -1.0, 510);
        long_convert(600.5, 10.5, 0);
        long_rst_n = 1'b0;
      end
    join

    // LEAVING TEST MODE WITH WAKE SET
    // 250 mV on the signal p-well against the reference at vssa reads near
    // 214, far over the threshold, and the field reads 40 or 60.
    begin_case("test mode exit", 22);
    test_level = 0.25;
    convert(50.5, 58.5, 48);
    test_mode = 1'b1;
    repeat (4) convert(50.5, 58.5, 48);
    wait_published();
    check(test_sel === 1'b1 && wake === 1'b1 && count > 200,
          $sformatf("test mode read count %0d wake %b", count, wake));
    toggle_at(40, 1'b0);
    check(wake === 1'b0, "wake still set after leaving test mode");
    repeat (3) convert(50.5, 58.5, 48);
    check(count === 9'd40 && wake === 1'b0, $sformatf("normal count %0d wake %b", count, wake));
    toggle_at(200, 1'b1);
    repeat (3) convert(50.5, 78.5, 48);
    toggle_at(319, 1'b0);
    repeat (3) convert(50.5, 78.5, 48);
    check(count === 9'd60 && wake === 1'b1, $sformatf("normal count %0d wake %b", count, wake));

    // RESET IN MID-FRAME
    begin_case("mid-frame reset", 15);
    foreach (stops[index]) begin
      repeat (2) convert(50.5, 78.5, 48);
      wait_phase(stops[index]);
      #17;
      monitoring = 1'b0;
      rst_n      = 1'b0;
      #2;
      check(vtc_reset === 1'b1 && test_sel === 1'b0 && count === 9'd0 && wake === 1'b0
            && valid === 1'b0,
            $sformatf("outputs %b %b %0d %b %b 2 ns into a reset at clock %0d",
                      vtc_reset, test_sel, count, wake, valid, stops[index]));
      repeat (4) begin
        @(negedge clk);
        check(vtc_reset === 1'b1 && test_sel === 1'b0 && count === 9'd0 && wake === 1'b0
              && valid === 1'b0, "outputs left their reset values while rst_n was low");
      end
      #9 rst_n = 1'b1;
      framed     = 1'b0;
      converted  = 1'b0;
      hold_left  = 0;
      last_reset = vtc_reset;
      last_count = count;
      last_wake  = wake;
      last_sel   = test_sel;
      monitoring = 1'b1;
      repeat (2) convert(50.5, 78.5, 48);
      frame_start();
      check(count === 9'd60 && wake === 1'b1, $sformatf("count %0d wake %b after the reset", count, wake));
    end

    // TEST MODE MOVED AT EVERY CLOCK
    begin_case("test_mode at every clock", 8 * FRAME_CLOCKS);
    field_sig  = body_for(50.5 * CLOCK_NS, CAPACITANCE);
    field_ref  = body_for(58.5 * CLOCK_NS, CAPACITANCE);
    test_level = 0.25;
    for (int target = 0; target < FRAME_CLOCKS; target++) begin
      toggle_at(target, 1'b1);
      toggle_at(target, 1'b0);
    end
    wait_published();
    check(sel_changes == 2 * FRAME_CLOCKS + 4, $sformatf("%0d test_sel changes", sel_changes));
    check(held >= 2 * sel_changes, $sformatf("only %0d held frames", held));

    finish_bench();
  end

endmodule
