// korq_ctrl for ngspice co-simulation
`timescale 1ns / 1ps

// d_cosim starts every output at 0 before the logic runs, so the outputs
// whose reset value is 1 cross inverted, and the deck inverts them back
// (~ on the d_cosim port): the deck's operating point is the reset state.
// ivlng maps ports by order: inputs first, then outputs.
module korq_ctrl_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic sen,
  input  logic sdi,
  input  logic cal_start,
  output logic q3_inverted,
  output logic q2,
  output logic q1,
  output logic q0,
  output logic f2_inverted,
  output logic f1,
  output logic f0,
  output logic rst_inverted,
  output logic rcm_inverted,
  output logic busy
);

  logic [3:0] q;
  logic [2:0] f;
  logic       rst;
  logic       rcm;

  korq_ctrl logic_block (.clk, .rst_n, .sen, .sdi, .cal_start, .q, .f, .rst, .rcm, .busy);

  assign q3_inverted = ~q[3];
  assign {q2, q1, q0} = q[2:0];
  assign f2_inverted = ~f[2];
  assign {f1, f0} = f[1:0];
  assign rst_inverted = ~rst;
  assign rcm_inverted = ~rcm;

endmodule
