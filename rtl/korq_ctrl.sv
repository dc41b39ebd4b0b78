// Korq trim register and ring-down sequencer
`timescale 1ns / 1ps

module korq_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sen,
  input  logic       sdi,
  input  logic       cal_start,
  output logic [3:0] q,
  output logic [2:0] f,
  output logic       rst,
  output logic       rcm,
  output logic       busy
);

  localparam logic [3:0] Q_MID = 4'd8;
  localparam logic [2:0] F_MID = 3'd4;
  // rst (outputs shorted, summing nodes at vcmi) for RESET_CLOCKS; rcm
  // (both refresh phases forced, outputs tied to vcmr) for the first
  // FORCE_CLOCKS of them only. The forced state opens the common-mode loop
  // and leaves Cc off by the loop's current error; with rcm low the loop is
  // closed and holds the outputs while the refresh removes about 14% of that
  // a clock: 12 clocks bring 42 mV to 7 mV (filter_trim, ss_cold)
  localparam int FORCE_CLOCKS = 2;
  localparam int RESET_CLOCKS = 14;
  localparam int RINGDOWN_CLOCKS = 96;
  localparam int LAST_COUNT = RESET_CLOCKS + RINGDOWN_CLOCKS - 1;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [2:0] in_meta;
  logic [2:0] in_sync;
  logic       sen_s;
  logic       sdi_s;
  logic       start_s;
  logic [6:0] shift;
  logic       sen_last;
  logic       start_last;
  logic [6:0] count;

  // asynchronous assertion, synchronous release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // Two-flop synchronisers on cal_start, sen and sdi, which come from a host
  // not timed to clk: each pin reaches the D input of one flop (in_meta) and
  // nothing else, and the logic below reads only the second flops
  // (in_sync). The logic acts on an input two rising edges after the edge
  // that takes it; sen and sdi pass equal chains, so the bits stay aligned.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      in_meta <= 3'b000;
      in_sync <= 3'b000;
    end else begin
      in_meta <= {cal_start, sen, sdi};
      in_sync <= in_meta;
    end
  end
  assign {start_s, sen_s, sdi_s} = in_sync;

  // serial load, first bit q[3], last bit f[0]
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      shift    <= {Q_MID, F_MID};
      sen_last <= 1'b0;
    end else begin
      sen_last <= sen_s;
      if (sen_s) shift <= {shift[5:0], sdi_s};
    end
  end

  // trim pins change once, on the falling edge of the synchronised sen
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      q <= Q_MID;
      f <= F_MID;
    end else if (sen_last && !sen_s) begin
      {q, f} <= shift;
    end
  end

  // ring-down on the synchronised cal_start's rising edge: rcm for 2 clocks,
  // rst for 14, busy for 14 + 96; in reset rst and rcm are both high
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start_last <= 1'b0;
      count      <= '0;
      busy       <= 1'b0;
      rst        <= 1'b1;
      rcm        <= 1'b1;
    end else begin
      start_last <= start_s;
      if (!busy) begin
        rst <= 1'b0;
        rcm <= 1'b0;
        if (start_s && !start_last) begin
          busy  <= 1'b1;
          rst   <= 1'b1;
          rcm   <= 1'b1;
          count <= '0;
        end
      end else begin
        count <= count + 7'd1;
        if (count == 7'(FORCE_CLOCKS - 1)) rcm <= 1'b0;
        if (count == 7'(RESET_CLOCKS - 1)) rst <= 1'b0;
        if (count == 7'(LAST_COUNT)) busy <= 1'b0;
      end
    end
  end

endmodule
