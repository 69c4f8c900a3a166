`timescale 1ns / 1ps

module logic_tb;

  localparam real CLOCK_NS     = 62.5;
  localparam int  FRAME_CLOCKS = 320;
  localparam int  RESET_CLOCKS = 8;
  localparam int  ARM_CLOCK    = RESET_CLOCKS + 3;                    // first clock that counts samples
  localparam int  SAMPLES      = 2 * (FRAME_CLOCKS - 1 - ARM_CLOCK);  // half-clock samples a frame can use
  localparam int  PRESET       = 64;
  localparam int  THRESHOLD    = 96;
  localparam real NEVER_NS     = 1.0e9;
  localparam real GUARD_NS     = 0.05;  // closest a done edge may come to a clock edge and still be judged
  localparam int  WATCHDOG_NS  = 150_000_000;

  // VTC channel parameters, the model's own defaults
  localparam real CAPACITANCE    = 3.6e-12;
  localparam real LEVEL_START    = 1.8;
  localparam real LEVEL_TRIP     = 1.4;
  localparam real CURRENT_WEAK   = 50.0e-9;
  localparam real CURRENT_STARVE = 35.0e-9;
  localparam real BODY_GAIN      = 0.3;
  localparam real SURFACE        = 0.8;
  localparam real COMPARATOR_NS  = 50.0;
  localparam real LATE_CLEAR_NS  = 600.0;
  localparam real TEMP_C         = 27.0;
  localparam real BODY_COMMON    = 0.125;  // both p-wells with no field
  localparam real BODY_NONE      = -1.0;   // 28.7 us, past the frame

  // CHECKS AND CASES

  int    checks   = 0;
  int    failures = 0;
  string case_names[$];
  int    case_minimum[$];
  int    case_checks[$];
  int    case_results[$];  // frame results judged
  int    current_case = 0;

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

  // P-WELLS AND DONE LINES

  real field_sig      = BODY_COMMON;
  real field_ref      = BODY_COMMON;
  real test_level     = 0.0;
  real body_sig;
  real body_ref;
  bit  sig_stuck_high = 1'b0;
  bit  ref_stuck_high = 1'b0;
  bit  sig_stuck_low  = 1'b0;
  bit  ref_stuck_low  = 1'b0;
  bit  late_clear     = 1'b0;
  bit  sig_late;
  bit  ref_late;
  real sig_late_until;  // end of the hold, fixed when vtc_reset rises
  real ref_late_until;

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
  // its wait. The bench therefore holds each line high itself, 600 ns after
  // vtc_reset rises unless a case asks for longer.
  int  precharges  = 0;
  real sig_hold_ns = LATE_CLEAR_NS;
  real ref_hold_ns = LATE_CLEAR_NS;

  always @(posedge vtc_reset) begin
    int started;

    precharges++;
    started        = precharges;
    sig_late       = late_clear && channel_sig_done;
    ref_late       = late_clear && channel_ref_done;
    sig_late_until = $realtime + sig_hold_ns;
    ref_late_until = $realtime + ref_hold_ns;
    fork
      begin
        #(sig_late_until - $realtime);
        if (started == precharges)
          sig_late = 1'b0;
      end
      begin
        #(ref_late_until - $realtime);
        if (started == precharges)
          ref_late = 1'b0;
      end
    join
  end

  assign sig_done = !sig_stuck_low && (channel_sig_done || sig_late || sig_stuck_high);
  assign ref_done = !ref_stuck_low && (channel_ref_done || ref_late || ref_stuck_high);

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

  // CHANNEL LAW

  function automatic real thermal_voltage();
    return 8.617333e-5 * (TEMP_C + 273.15);
  endfunction

  // Delay from the release to done for a p-well bias
  function automatic real delay_of(input real body);
    real bias;
    real lowered;
    real current;

    bias    = (body < SURFACE - 0.05) ? body : SURFACE - 0.05;
    lowered = BODY_GAIN * ($sqrt(SURFACE) - $sqrt(SURFACE - bias));
    current = CURRENT_WEAK + CURRENT_STARVE * $exp(lowered / thermal_voltage());
    return (LEVEL_START - LEVEL_TRIP) * CAPACITANCE / current * 1.0e9 + COMPARATOR_NS;
  endfunction

  // P-well bias that gives a delay, the inverse of delay_of
  function automatic real body_for(input real delay_ns);
    real current;
    real lowered;
    real root;

    current = (LEVEL_START - LEVEL_TRIP) * CAPACITANCE / ((delay_ns - COMPARATOR_NS) * 1.0e-9);
    lowered = thermal_voltage() * $ln((current - CURRENT_WEAK) / CURRENT_STARVE);
    root    = $sqrt(SURFACE) - lowered / BODY_GAIN;
    return SURFACE - root * root;
  endfunction

  // REFERENCE

  `include "half_clock_reference.svh"  // reads CLOCK_NS, SAMPLES, PRESET and GUARD_NS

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
  real        release_time;
  real        release_duty;
  real        sig_rise_ns;
  real        ref_rise_ns;
  real        sig_clear_ns;
  real        ref_clear_ns;
  real        sig_law_ns;
  real        ref_law_ns;
  logic       last_reset  = 1'b1;
  logic       last_sel    = 1'b0;
  logic       last_wake   = 1'b0;
  logic [8:0] last_count  = '0;

  always @(negedge vtc_reset) release_time = $realtime;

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
                  $sformatf("count %0d, reference %0d (edges %0.3f and %0.3f ns, duty %0.2f)",
                            count, expected_count, sig_rise_ns, ref_rise_ns, release_duty),
                  frame_case);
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

      // A stuck-low line never rises, and a stuck-high line is high before
      // a clear that never comes.
      if (vtc_reset === 1'b0 && last_reset === 1'b1) begin
        check(!framed || phase == RESET_CLOCKS, $sformatf("vtc_reset high for %0d clocks", phase));
        release_duty = duty;
        sig_law_ns   = delay_of(body_sig);
        ref_law_ns   = delay_of(body_ref);
        sig_rise_ns  = sig_stuck_low ? NEVER_NS : sig_law_ns;
        ref_rise_ns  = ref_stuck_low ? NEVER_NS : ref_law_ns;
        sig_clear_ns = sig_stuck_low ? -NEVER_NS : sig_stuck_high ? NEVER_NS
                     : sig_late ? sig_late_until - release_time : -NEVER_NS;
        ref_clear_ns = ref_stuck_low ? -NEVER_NS : ref_stuck_high ? NEVER_NS
                     : ref_late ? ref_late_until - release_time : -NEVER_NS;
        check(!near_sample(sig_rise_ns, duty) && !near_sample(ref_rise_ns, duty)
              && !near_sample(sig_clear_ns, duty) && !near_sample(ref_clear_ns, duty),
              $sformatf("a done edge within %0.2f ns of a clock edge (%0.3f and %0.3f ns)",
                        GUARD_NS, sig_rise_ns, ref_rise_ns));
        expected_count = reference_count(sig_rise_ns, sig_clear_ns, ref_rise_ns, ref_clear_ns, duty);
        expected_wake  = expected_count >= threshold;
        frame_case     = current_case;
        converted      = 1'b1;
      end
    end

    last_reset = vtc_reset;
    last_sel   = test_sel;
    last_wake  = wake;
    last_count = count;
  end

  // The channels themselves are held to the law the reference uses, so a
  // count failure always points at the logic.
  always @(posedge channel_sig_done)
    if (monitoring && converted && vtc_reset === 1'b0)
      check($realtime - release_time > sig_law_ns - 0.01
            && $realtime - release_time < sig_law_ns + 0.01,
            $sformatf("signal channel delay %0.3f ns, law %0.3f ns",
                      $realtime - release_time, sig_law_ns));

  always @(posedge channel_ref_done)
    if (monitoring && converted && vtc_reset === 1'b0)
      check($realtime - release_time > ref_law_ns - 0.01
            && $realtime - release_time < ref_law_ns + 0.01,
            $sformatf("reference channel delay %0.3f ns, law %0.3f ns",
                      $realtime - release_time, ref_law_ns));

  // STIMULUS TASKS

  // Inputs change 1 ns after the falling edge that follows vtc_reset rising,
  // inside the precharge and after the monitor has judged the frame end.
  task automatic frame_start();
    @(posedge vtc_reset);
    @(negedge clk);
    #1;
    duty = next_duty;
  endtask

  // Delays are given in clocks from the release, and a negative one never fires.
  task automatic convert(input real sig_clocks, input real ref_clocks, input int level);
    frame_start();
    field_sig = (sig_clocks < 0.0) ? BODY_NONE : body_for(sig_clocks * CLOCK_NS);
    field_ref = (ref_clocks < 0.0) ? BODY_NONE : body_for(ref_clocks * CLOCK_NS);
    threshold = level;
  endtask

  task automatic convert_bodies(input real sig_body, input real ref_body, input int level);
    frame_start();
    field_sig = sig_body;
    field_ref = ref_body;
    threshold = level;
  endtask

  // Each edge lands offset_ns from half-clock sample index, and the frame
  // must read the intended count. A negative index never fires.
  task automatic convert_near(input int sig_index, input real sig_offset_ns,
                              input int ref_index, input real ref_offset_ns,
                              input int level, input int intended);
    real sig_ns;
    real ref_ns;
    int  reference;

    frame_start();
    sig_ns    = (sig_index < 0) ? delay_of(BODY_NONE) : sample_ns(sig_index, duty) + sig_offset_ns;
    ref_ns    = (ref_index < 0) ? delay_of(BODY_NONE) : sample_ns(ref_index, duty) + ref_offset_ns;
    field_sig = (sig_index < 0) ? BODY_NONE : body_for(sig_ns);
    field_ref = (ref_index < 0) ? BODY_NONE : body_for(ref_ns);
    threshold = level;
    reference = reference_count(sig_ns, -NEVER_NS, ref_ns, -NEVER_NS, duty);
    check(reference == intended,
          $sformatf("edges at samples %0d%+0.1f ns and %0d%+0.1f ns read %0d, intended %0d",
                    sig_index, sig_offset_ns, ref_index, ref_offset_ns, reference, intended));
  endtask

  // The line stays stuck from this precharge on.
  task automatic convert_stuck(input real sig_clocks, input real ref_clocks, input bit sig_high,
                               input bit sig_low, input bit ref_high, input bit ref_low);
    convert(sig_clocks, ref_clocks, THRESHOLD);
    sig_stuck_high = sig_high;
    sig_stuck_low  = sig_low;
    ref_stuck_high = ref_high;
    ref_stuck_low  = ref_low;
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

  task automatic finish_bench();
    for (int index = 0; index < case_names.size(); index++) begin
      if (case_results[index] < case_minimum[index]) begin
        failures++;
        $display("FAIL: %s judged %0d frame results, at least %0d expected",
                 case_names[index], case_results[index], case_minimum[index]);
      end
      $display("case %-36s %5d frame results %8d checks",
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

  real duties[3]  = '{0.5, 0.45, 0.55};
  real offsets[4] = '{-0.9, -0.2, 0.2, 0.9};
  int  levels[6]  = '{THRESHOLD, PRESET, 0, 1, 200, 511};
  int  stops[3]   = '{150, 5, 318};
  // signal high, signal low, reference high, reference low
  logic [3:0] stuck[8] = '{4'b1000, 4'b0100, 4'b0010, 4'b0001, 4'b1010, 4'b0101, 4'b1001, 4'b0110};

  initial begin
    begin_case("power-on reset", 0);
    repeat (5) @(posedge clk);
    check(vtc_reset === 1'b1 && test_sel === 1'b0 && count === 9'd0 && wake === 1'b0
          && valid === 1'b0, "outputs not at their reset values");
    #13 rst_n = 1'b1;
    monitoring = 1'b1;

    // NO FIELD
    begin_case("no field", 54);
    foreach (duties[run]) begin
      next_duty = duties[run];
      for (int step = 0; step < 6; step++)
        convert_bodies(0.05 * step, 0.05 * step, THRESHOLD);
      for (int step = 0; step < 12; step++)
        convert(40.3 + 19.01 * step, 39.62 + 19.16 * step, THRESHOLD);
    end
    frame_start();
    check(count >= PRESET - 2 && count <= PRESET + 2 && wake === 1'b0,
          $sformatf("no-field count %0d wake %b", count, wake));

    // EDGES BESIDE CLOCK EDGES
    // Samples 200 and 300 are falling edges, 201 and 301 rising edges. The
    // partner edge sits inside a half clock, 7 ns before its sample.
    begin_case("edges beside clock edges", 48);
    foreach (duties[run]) begin
      next_duty = duties[run];
      foreach (offsets[which])
        for (int index = 200; index <= 201; index++) begin
          convert_near(index, offsets[which], 301, -7.0, THRESHOLD,
                       PRESET + 301 - index - (offsets[which] > 0.0));
          convert_near(100, -7.0, index, offsets[which], THRESHOLD,
                       PRESET + index + (offsets[which] > 0.0) - 100);
        end
    end

    // THRESHOLD EDGES
    // Each threshold meets counts one under, equal and one over.
    begin_case("threshold edges", 48);
    foreach (duties[run]) begin
      next_duty = duties[run];
      foreach (levels[which])
        for (int offset = -1; offset <= 1; offset++)
          if (levels[which] + offset >= 0 && levels[which] + offset <= 511) begin
            if (levels[which] + offset >= PRESET)
              convert_near(40, -3.0, 40 + levels[which] + offset - PRESET, -3.0, levels[which],
                           levels[which] + offset);
            else
              convert_near(41 + PRESET - levels[which] - offset, -3.0, 41, -3.0, levels[which],
                           levels[which] + offset);
          end
    end

    // UPPER SATURATION
    // A signal edge seen on a falling-edge sample steps 64, 66 .. 510 and
    // then holds at 511 on the +2 step; one seen on a rising-edge sample
    // steps 65, 67 .. 509, 511 and holds on the next +2.
    begin_case("saturation at 511", 36);
    foreach (duties[run]) begin
      next_duty = duties[run];
      convert_near(20, -3.0, 20 + 446, -3.0, 511, 510);
      convert_near(20, -3.0, 20 + 447, -3.0, 511, 511);
      convert_near(20, -3.0, 20 + 448, -3.0, 511, 511);
      convert_near(20, -3.0, 20 + 449, -3.0, 511, 511);
      convert_near(20, -3.0, 600, -3.0, 511, 511);
      convert_near(21, -3.0, 21 + 446, -3.0, 511, 510);
      convert_near(21, -3.0, 21 + 447, -3.0, 511, 511);
      convert_near(21, -3.0, 21 + 448, -3.0, 511, 511);
      convert_near(21, -3.0, 21 + 449, -3.0, 511, 511);
      convert_near(21, -3.0, 21 + 460, -3.0, 511, 511);
      convert_near(21, -3.0, SAMPLES - 1, -0.2, 511, 511);
      convert_near(1, -3.0, 500, -3.0, 510, 511);
    end

    // LOWER SATURATION
    // A reference edge seen on a rising-edge sample steps 63, 61 .. 1 and
    // then holds at 0 on the -2 step; one seen on a falling-edge sample
    // steps 62, 60 .. 0 and holds.
    begin_case("saturation at 0", 30);
    foreach (duties[run]) begin
      next_duty = duties[run];
      convert_near(21 + 63, -3.0, 21, -3.0, 1, 1);
      convert_near(21 + 64, -3.0, 21, -3.0, 1, 0);
      convert_near(21 + 65, -3.0, 21, -3.0, 1, 0);
      convert_near(21 + 66, -3.0, 21, -3.0, 1, 0);
      convert_near(21 + 300, -3.0, 21, -3.0, 1, 0);
      convert_near(20 + 63, -3.0, 20, -3.0, 1, 1);
      convert_near(20 + 64, -3.0, 20, -3.0, 0, 0);
      convert_near(20 + 65, -3.0, 20, -3.0, 1, 0);
      convert_near(SAMPLES - 1, -0.2, 1, -3.0, 1, 0);
      convert_near(-1, 0.0, 20, -3.0, 1, PRESET);
    end

    // FRAME START AND END
    // An edge before the first sample arms nothing, and one after the last
    // leaves its channel unfired, so the frame publishes the preset.
    begin_case("first and last samples", 45);
    foreach (duties[run]) begin
      next_duty = duties[run];
      convert_near(0, -0.2, 40, -3.0, THRESHOLD, PRESET);
      convert_near(0, 0.2, 40, -3.0, THRESHOLD, PRESET + 39);
      convert_near(40, -3.0, 0, -0.9, THRESHOLD, PRESET);
      convert_near(40, -3.0, 0, 0.9, THRESHOLD, PRESET - 39);
      convert_near(1, 0.2, 2, 0.2, THRESHOLD, PRESET + 1);
      convert_near(580, -3.0, SAMPLES - 1, -0.2, THRESHOLD, PRESET + 35);
      convert_near(580, -3.0, SAMPLES - 1, 0.2, THRESHOLD, PRESET);
      convert_near(SAMPLES - 1, -0.9, 580, -3.0, THRESHOLD, PRESET - 35);
      convert_near(SAMPLES - 1, 0.9, 580, -3.0, THRESHOLD, PRESET);
      convert_near(SAMPLES - 1, -0.2, SAMPLES - 1, -0.9, THRESHOLD, PRESET);
      convert_near(-1, 0.0, 150, -3.0, THRESHOLD, PRESET);
      convert_near(150, -3.0, -1, 0.0, THRESHOLD, PRESET);
      convert_near(-1, 0.0, -1, 0.0, 0, PRESET);
      convert_near(30, -3.0, -1, 0.0, PRESET, PRESET);
      convert_near(30, -3.0, -1, 0.0, PRESET + 1, PRESET);
    end

    // LATE CLEAR
    // The flag is read at each precharge, so the first frame after it is
    // set still clears on time.
    begin_case("done cleared 0.6 us late", 21);
    foreach (duties[run]) begin
      next_duty  = duties[run];
      late_clear = 1'b1;
      convert(100.25, 150.25, THRESHOLD);
      convert(150.25, 100.25, THRESHOLD);
      convert(60.25, 76.25, THRESHOLD);
      convert(60.25, 75.75, THRESHOLD);
      convert(1.3, 40.25, THRESHOLD);  // rises while still held, so it never arms
      convert(250.25, 20.25, THRESHOLD);
      late_clear = 1'b0;
      convert(100.25, 150.25, THRESHOLD);
    end

    // DONE CLEARED INSIDE THE CONVERSION
    // One line is held 3 us past the release, after the other has fired.
    // Counting waits for it to arm, and a line whose own edge comes while it
    // is still held never arms.
    begin_case("done cleared inside the conversion", 15);
    foreach (duties[run]) begin
      next_duty   = duties[run];
      late_clear  = 1'b1;
      ref_hold_ns = 3520.0;
      convert(16.25, 80.25, THRESHOLD);
      convert(16.25, 40.25, THRESHOLD);
      convert(16.25, 50.25, THRESHOLD);
      ref_hold_ns = LATE_CLEAR_NS;
      sig_hold_ns = 3520.0;
      convert(64.25, 16.25, THRESHOLD);
      sig_hold_ns = LATE_CLEAR_NS;
      late_clear  = 1'b0;
      convert(64.25, 16.25, THRESHOLD);
    end

    // STUCK DONE LINES
    // Every pattern of a line stuck high or low, with no field and with a
    // field that would read far over the threshold, publishes the preset.
    begin_case("done stuck high or low", 35);
    next_duty = 0.5;
    convert(50.25, 150.25, THRESHOLD);
    foreach (stuck[pattern]) begin
      convert_stuck(-1.0, -1.0, stuck[pattern][3], stuck[pattern][2], stuck[pattern][1],
                    stuck[pattern][0]);
      convert(delay_of(BODY_COMMON) / CLOCK_NS, delay_of(BODY_COMMON) / CLOCK_NS, THRESHOLD);
      convert(50.25, 150.25, THRESHOLD);
      convert(150.25, 50.25, THRESHOLD);
    end
    convert_stuck(50.25, 150.25, 1'b0, 1'b0, 1'b0, 1'b0);
    convert(150.25, 50.25, THRESHOLD);
    frame_start();

    // LEAVING TEST MODE WITH WAKE SET
    // 250 mV on the signal p-well against the reference at vssa reads near
    // 426, far over the threshold, and the field reads 80 or 120.
    begin_case("test mode exit", 22);
    test_level = 0.25;
    convert(50.25, 58.25, THRESHOLD);
    test_mode = 1'b1;
    repeat (4) convert(50.25, 58.25, THRESHOLD);
    wait_published();
    check(test_sel === 1'b1 && wake === 1'b1 && count > 400,
          $sformatf("test mode read count %0d wake %b", count, wake));
    toggle_at(40, 1'b0);
    check(wake === 1'b0, "wake still set after leaving test mode");
    repeat (3) convert(50.25, 58.25, THRESHOLD);
    check(count === 9'd80 && wake === 1'b0, $sformatf("normal count %0d wake %b", count, wake));
    toggle_at(200, 1'b1);
    repeat (3) convert(50.25, 78.25, THRESHOLD);
    toggle_at(319, 1'b0);
    repeat (3) convert(50.25, 78.25, THRESHOLD);
    check(count === 9'd120 && wake === 1'b1, $sformatf("normal count %0d wake %b", count, wake));

    // RESET IN MID-FRAME
    begin_case("mid-frame reset", 15);
    foreach (stops[index]) begin
      repeat (2) convert(50.25, 78.25, THRESHOLD);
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
      repeat (2) convert(50.25, 78.25, THRESHOLD);
      frame_start();
      check(count === 9'd120 && wake === 1'b1,
            $sformatf("count %0d wake %b after the reset", count, wake));
    end

    // TEST MODE MOVED AT EVERY CLOCK
    begin_case("test_mode at every clock", 8 * FRAME_CLOCKS);
    field_sig  = body_for(50.25 * CLOCK_NS);
    field_ref  = body_for(58.25 * CLOCK_NS);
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
