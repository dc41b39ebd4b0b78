// korq_ctrl reset from unknown inputs
`timescale 1ns / 1ps

module korq_ctrl_reset_tb;

  localparam realtime PERIOD = 125ns;
  localparam int PERIOD_PS = 125000;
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

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  // An offset after a rising edge, in ps: on the edge itself, within 1 ns
  // after it or before the next, or anywhere between
  function automatic int any_offset();
    case (pick(0, 3))
      0: return 0;
      1: return pick(2, 1000);
      2: return pick(PERIOD_PS - 1000, PERIOD_PS - 1);
      default: return pick(2, PERIOD_PS - 1);
    endcase
  endfunction

  // Wait for a rising edge and then for an offset: the inputs come from a
  // host that is not timed to clk
  task automatic after_edge(input int offset);
    @(posedge clk);
    #(offset * 1ps);
  endtask

  task automatic scramble();
    sen = any_value();
    sdi = any_value();
    cal_start = any_value();
  endtask

  int phase;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    // every input unknown, the clock too; assert rst_n with the clock stopped
    #100ns rst_n = 1'b0;
    #1ns check("asserted, clock unknown");

    // clock running, other inputs unknown or toggling at any offset, rst_n held low
    #100ns clk = 1'b0;
    running = 1;
    repeat (8) begin
      after_edge(any_offset());
      scramble();
      #1ps check("in reset, inputs changed");
      @(negedge clk) check("in reset");
    end

    // sen and cal_start low, then release at any offset, sdi still unknown
    after_edge(any_offset());
    sen = 1'b0;
    cal_start = 1'b0;
    sdi = 1'bx;
    after_edge(any_offset());
    rst_n = 1'b1;
    repeat (8) begin
      @(posedge clk) #1ns check("released");
      @(negedge clk) check("released");
    end

    // a load and a calibration from a host at one offset in every clock:
    // sdi known a clock before sen rises, sen high for seven bits
    phase = any_offset();
    after_edge(phase);
    sdi = 1'($random(seed));
    repeat (7) begin
      after_edge(phase);
      sen = 1'b1;
      sdi = 1'($random(seed));
      #1ps check("loading");
    end
    after_edge(phase);
    sen = 1'b0;
    after_edge(any_offset());
    cal_start = 1'b1;
    after_edge(any_offset());
    @(posedge clk) #1ps check("starting");
    cal_start = 1'b0;
    repeat (5) @(negedge clk) check("busy");

    // unknown inputs and rst_n asserted mid-run
    rst_n = 1'bx;
    scramble();
    #20ns rst_n = 1'b0;
    #1ns check("asserted mid-run");
    repeat (4) begin
      after_edge(any_offset());
      scramble();
      @(negedge clk) check("in reset");
    end
    after_edge(any_offset());
    sen = 1'b0;
    cal_start = 1'b0;
    after_edge(any_offset());
    rst_n = 1'b1;
    repeat (6) @(negedge clk) check("released");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
