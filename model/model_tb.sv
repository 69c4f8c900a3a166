// Testbench that plays a schedule of carrier, tester level and mode into the model and logs every release, edge and frame result.

`timescale 1ns / 1ps

`include "model_parameters.svh"

module model_tb;

  localparam real CLOCK_PERIOD_NS = 62.5;
  localparam real RESET_RELEASE_NS = 200.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_mode = 1'b0;
  logic [8:0] threshold = 9'd96;
  real        rf_amplitude = 0.0;
  real        test_in = 0.0;

  logic [8:0] count;
  logic       wake;
  logic       valid;
  logic       vtc_reset;
  logic       test_sel;
  logic       sig_done;
  logic       ref_done;
  real        body_sig;
  real        body_ref;

  hulwake_model #(`MODEL_PARAMETERS) dut (.*);

  // CLOCK AND RESET
  always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

  initial #(RESET_RELEASE_NS) rst_n = 1'b1;

  // SCHEDULE
  // Each line holds: time_ns rf_amplitude_v test_in_v test_mode.
  // The run stops at +stop_ns.
  string schedule_path;
  real   stop_ns;
  int    schedule;
  int    fields;
  real   moment;
  real   amplitude;
  real   level;
  int    mode;
  int    log_file;
  string log_path;

  initial begin
    if (!$value$plusargs("schedule=%s", schedule_path) || !$value$plusargs("stop_ns=%f", stop_ns)
        || !$value$plusargs("log=%s", log_path)) begin
      $display("model_tb: give +schedule=FILE +stop_ns=TIME +log=FILE");
      $fatal(1);
    end
    if (!$value$plusargs("threshold=%d", threshold))
      threshold = 9'd96;
    log_file = $fopen(log_path, "w");
    schedule = $fopen(schedule_path, "r");
    if (schedule == 0 || log_file == 0) begin
      $display("model_tb: cannot open %s or %s", schedule_path, log_path);
      $fatal(1);
    end
    fork
      begin
        #(stop_ns);
        $fclose(log_file);
        $finish;
      end
      begin
        while (!$feof(schedule)) begin
          fields = $fscanf(schedule, "%f %f %f %d\n", moment, amplitude, level, mode);
          if (fields == 4) begin
            if (moment > $realtime)
              #(moment - $realtime);
            rf_amplitude = amplitude;
            test_in      = level;
            test_mode    = mode[0];
          end else if (fields != -1) begin
            $display("model_tb: bad schedule line in %s", schedule_path);
            $fatal(1);
          end
        end
      end
    join
  end

  // LOG
  always @(negedge vtc_reset) $fdisplay(log_file, "release %.3f", $realtime);
  always @(posedge sig_done)  $fdisplay(log_file, "sig_done %.3f %.6f", $realtime, body_sig);
  always @(posedge ref_done)  $fdisplay(log_file, "ref_done %.3f %.6f", $realtime, body_ref);
  always @(posedge wake)      $fdisplay(log_file, "wake_rise %.3f", $realtime);
  always @(negedge wake)      $fdisplay(log_file, "wake_fall %.3f", $realtime);
  always @(posedge clk) if (valid) $fdisplay(log_file, "result %.3f %0d %0d", $realtime, count, wake);

endmodule
