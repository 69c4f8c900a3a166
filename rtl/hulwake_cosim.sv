// One-vector wrapper of hulwake_logic for ngspice d_cosim.

// Icarus under d_cosim steps in units of the time precision, and with no
// timescale it counts whole seconds and never sees a clock edge.
`timescale 1ns / 1ps

// d_cosim maps the first node of each bracket onto the top bit, so the
// instance lists din[13] first and dout[12] first.
module hulwake_cosim (
  input  [13:0] din,
  output [12:0] dout
);

  wire       vtc_reset;
  wire       test_sel;
  wire       valid;
  wire       wake;
  wire [8:0] count;

  hulwake_logic core (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .test_mode (din[2]),
    .sig_done  (din[3]),
    .ref_done  (din[4]),
    .threshold (din[13:5]),
    .vtc_reset (vtc_reset),
    .test_sel  (test_sel),
    .count     (count),
    .wake      (wake),
    .valid     (valid)
  );

  assign dout = {count, wake, valid, test_sel, vtc_reset};

endmodule
