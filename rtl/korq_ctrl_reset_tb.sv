// korq_ctrl reset from unknown inputs
`timescale 1ns / 1ps

module korq_ctrl_reset_tb;

  localparam realtime PERIOD = 125ns;
  localparam int SEED = 20260512;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       sen = 1'bx;
  logic       sdi = 1'bx;
  logic       cal_start = 1'bx;
  logic [3:0] q;
  logic [2:0] f;
  logic       rst;
  logic       rcm;
  logic       busy;
  bit         running = 0;

  korq_ctrl dut (.clk, .rst_n, .sen, .sdi, .cal_start, .q, .f, .rst, .rcm, .busy);

  always #(PERIOD / 2) if (running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  int checks, unknown, seed = SEED;

  // Count the output bits that are X or Z
  task automatic check(input string where);
    logic [9:0] outputs = {q, f, rst, rcm, busy};
    int found = 0;
    for (int i = 0; i < 10; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    checks++;
    unknown += found;
    if (found > 0) $display("unknown at %t (%s): q = %b, f = %b, rst = %b, rcm = %b, busy = %b", $realtime, where, q, f, rst, rcm,
                            busy);
  endtask

  function automatic logic any_value();
    case ($unsigned($random(seed)) % 3)
      0: return 1'b0;
      1: return 1'b1;
      default: return 1'bx;
    endcase
  endfunction

  task automatic scramble();
    sen = any_value();
    sdi = any_value();
    cal_start = any_value();
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // every input unknown, the clock too; assert rst_n with the clock stopped
    #100ns rst_n = 1'b0;
    #1ns check("asserted, clock unknown");

    // clock running, other inputs unknown or toggling, rst_n held low
    #100ns clk = 1'b0;
    running = 1;
    repeat (8) begin
      @(negedge clk) check("in reset");
      scramble();
      @(posedge clk) #1ns check("in reset, after a rising edge");
    end

    // release with sen and cal_start low, sdi still unknown
    @(negedge clk);
    sen = 1'b0;
    cal_start = 1'b0;
    sdi = 1'bx;
    rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk) #1ns check("released");
      @(negedge clk) check("released");
    end

    // a load and a calibration, then unknown inputs and rst_n asserted mid-run
    sen = 1'b1;
    repeat (7) begin
      sdi = 1'($random(seed));
      @(negedge clk) check("loading");
    end
    sen = 1'b0;
    @(negedge clk) cal_start = 1'b1;
    @(negedge clk) cal_start = 1'b0;
    repeat (3) @(negedge clk) check("busy");
    rst_n = 1'bx;
    scramble();
    #20ns rst_n = 1'b0;
    #1ns check("asserted mid-run");
    repeat (4) begin
      @(negedge clk) check("in reset");
      scramble();
    end
    @(negedge clk);
    sen = 1'b0;
    cal_start = 1'b0;
    rst_n = 1'b1;
    repeat (6) @(negedge clk) check("released");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
