// korq_ctrl bench against a reference model
`timescale 1ns / 1ps

module korq_ctrl_tb;

  localparam realtime PERIOD = 125ns;
  localparam int SEED = 20260511;
  localparam int RANDOM_CLOCKS = 6000;
  localparam int FORCE_CLOCKS = 2;
  localparam int RESET_CLOCKS = 14;
  localparam int BUSY_CLOCKS = RESET_CLOCKS + 96;
  localparam int REPORTS = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       sen = 1'b0;
  logic       sdi = 1'b0;
  logic       cal_start = 1'b0;
  logic [3:0] q;
  logic [2:0] f;
  logic       rst;
  logic       rcm;
  logic       busy;

  korq_ctrl dut (.clk, .rst_n, .sen, .sdi, .cal_start, .q, .f, .rst, .rcm, .busy);

  always #(PERIOD / 2) clk = ~clk;

  // ---- Reference model: the behaviour as specified, one step a rising edge ----
  // It keeps the history of shifted bits, counts clocks since a calibration
  // started, and counts rising edges since the reset was released.
  bit         history[$];
  int         release_edges;
  int         since_start;
  bit         sen_before;
  bit         start_before;
  logic [3:0] want_q;
  logic [2:0] want_f;
  logic       want_rst;
  logic       want_rcm;
  logic       want_busy;

  // coverage of the cases the bench means to reach
  int loads, long_loads, short_loads, starts, ignored_starts, resets_busy, resets_loading;

  // Reset the model; the previous sen and cal_start read as low, and the
  // register holds the mid codes, q = 8 and f = 4, as its last seven bits
  function automatic void model_reset();
    history = '{1, 0, 0, 0, 1, 0, 0};
    release_edges = 0;
    since_start = -1;
    sen_before = 0;
    start_before = 0;
    want_q = 4'd8;
    want_f = 3'd4;
    want_rst = 1'b1;
    want_rcm = 1'b1;
    want_busy = 1'b0;
  endfunction

  function automatic logic [6:0] last_seven();
    logic [6:0] value = '0;
    for (int i = history.size() - 7; i < history.size(); i++) value = {value[5:0], history[i]};
    return value;
  endfunction

  // Step the model on a rising edge, with the inputs as they were just before it
  function automatic void model_step();
    bit sen_fell = sen_before && !sen;
    bit start_rose = cal_start && !start_before;
    if (sen) begin
      history.push_back(sdi);
      if (history.size() > 7) void'(history.pop_front());
    end
    if (sen_fell) {want_q, want_f} = last_seven();
    if (want_busy) begin
      since_start++;
      if (start_rose) ignored_starts++;
      want_rst = since_start < RESET_CLOCKS;
      want_rcm = since_start < FORCE_CLOCKS;
      want_busy = since_start < BUSY_CLOCKS;
    end else if (start_rose) begin
      since_start = 0;
      starts++;
      want_rst = 1'b1;
      want_rcm = 1'b1;
      want_busy = 1'b1;
    end else begin
      want_rst = 1'b0;
      want_rcm = 1'b0;
    end
    sen_before = sen;
    start_before = cal_start;
  endfunction

  // The synchroniser holds the logic in reset for two rising edges after release
  always @(posedge clk) begin
    if (rst_n !== 1'b1) model_reset();
    else if (release_edges < 2) release_edges++;
    else model_step();
  end

  always @(negedge rst_n) model_reset();

  // ---- Checks ----
  int checks, failures;

  task automatic check(input string where);
    if (q !== want_q) fail(where, "q", q, want_q);
    if (f !== want_f) fail(where, "f", f, want_f);
    if (rst !== want_rst) fail(where, "rst", rst, want_rst);
    if (rcm !== want_rcm) fail(where, "rcm", rcm, want_rcm);
    if (busy !== want_busy) fail(where, "busy", busy, want_busy);
    checks += 5;
  endtask

  task automatic fail(input string where, input string name, input logic [3:0] got, input logic [3:0] want);
    failures++;
    if (failures <= REPORTS) $display("mismatch at %t (%s): %s = %0d, expected %0d", $realtime, where, name, got, want);
  endtask

  // The trim pins may change only on a rising clock edge or on reset
  realtime last_rise = -1, last_reset = -1;
  always @(posedge clk) last_rise = $realtime;
  always @(negedge rst_n) last_reset = $realtime;
  always @(q or f) begin
    checks++;
    if ($realtime != last_rise && $realtime != last_reset) begin
      failures++;
      if (failures <= REPORTS) $display("mismatch at %t: q/f changed away from a clock edge", $realtime);
    end
  end

  // ---- Stimulus: inputs change on the falling edge, half a period from sampling ----
  int seed = SEED;

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic logic coin();
    return pick(0, 1) == 1;
  endfunction

  // Check at the falling edge, then drive the next inputs
  task automatic clock(input logic next_sen, input logic next_sdi, input logic next_start);
    @(negedge clk);
    check("clock");
    sen = next_sen;
    sdi = next_sdi;
    cal_start = next_start;
  endtask

  task automatic idle(input int clocks);
    repeat (clocks) clock(1'b0, coin(), 1'b0);
  endtask

  // Shift bits in, first bit first, with sen high for as many clocks as bits
  task automatic load(input logic [15:0] bits, input int count);
    loads++;
    if (count > 7) long_loads++;
    if (count < 7) short_loads++;
    for (int i = count - 1; i >= 0; i--) clock(1'b1, bits[i], cal_start);
    clock(1'b0, coin(), cal_start);
  endtask

  task automatic calibrate(input int width);
    repeat (width) clock(sen, sdi, 1'b1);
    clock(sen, sdi, 1'b0);
  endtask

  // Assert rst_n at a time within a period (ns after the falling edge, away
  // from the rising edge), hold it for some clocks, release it likewise
  task automatic reset_pulse(input int assert_at, input int clocks, input int release_at);
    if (want_busy) resets_busy++;
    if (sen) resets_loading++;
    #(assert_at * 1ns);
    rst_n = 1'b0;
    #1ns;
    check("reset asserted");
    repeat (clocks) clock(coin(), coin(), coin());
    #(release_at * 1ns);
    rst_n = 1'b1;
  endtask

  function automatic int away_from_rise();
    int at = pick(5, 115);
    return (at > 57 && at < 68) ? at + 11 : at;
  endfunction

  // Random traffic: loads of 1 to 12 bits, cal_start pulses of 1 to 4 clocks, resets
  task automatic random_traffic(input int clocks);
    int sen_left = 0;
    int start_left = 0;
    for (int n = 0; n < clocks; n++) begin
      if (sen_left > 0) sen_left--;
      else if (!sen && pick(0, 5) == 0) begin
        sen_left = pick(1, 12);
        loads++;
        if (sen_left > 7) long_loads++;
        if (sen_left < 7) short_loads++;
      end
      if (start_left > 0) start_left--;
      else if (!cal_start && pick(0, 39) == 0) start_left = pick(1, 4);
      if (pick(0, 599) == 0) begin
        reset_pulse(away_from_rise(), pick(0, 4), away_from_rise());
        sen_left = 0;
        start_left = 0;
      end else begin
        clock(sen_left > 0, coin(), start_left > 0);
      end
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    model_reset();

    // reset at power-up, released half a period from the rising edge
    #10ns rst_n = 1'b0;
    #1ns check("reset asserted");
    idle(3);
    rst_n = 1'b1;
    idle(4);

    // a whole load, then a calibration run to its end
    load(7'b1010_011, 7);
    idle(2);
    calibrate(1);
    idle(30);
    calibrate(2);              // while busy: ignored
    idle(BUSY_CLOCKS);
    calibrate(1);
    calibrate(150);            // held high across the end of busy: no second run
    idle(10);

    // longer and shorter sen pulses, back to back loads, a load while busy
    load(12'b1111_0000_1011, 12);
    load(7'b0000_001, 7);
    idle(1);
    load(3'b110, 3);
    idle(3);
    load(1'b1, 1);
    idle(2);
    calibrate(1);
    load(7'b0110_101, 7);
    idle(BUSY_CLOCKS);

    // reset during a load and during a calibration
    clock(1'b1, 1'b1, 1'b0);
    clock(1'b1, 1'b0, 1'b0);
    reset_pulse(20, 2, 30);
    idle(5);
    calibrate(1);
    idle(20);
    reset_pulse(90, 1, 80);
    idle(5);

    random_traffic(RANDOM_CLOCKS);
    idle(BUSY_CLOCKS + 2);

    // every case reached
    checks++;
    if (loads < 100 || long_loads < 20 || short_loads < 20 || starts < 20 || ignored_starts < 20
        || resets_busy < 2 || resets_loading < 2) begin
      failures++;
      $display("coverage short: loads %0d, long %0d, short %0d, starts %0d, ignored %0d, resets busy %0d, loading %0d",
               loads, long_loads, short_loads, starts, ignored_starts, resets_busy, resets_loading);
    end
    $display("coverage: loads %0d (long %0d, short %0d), starts %0d, ignored starts %0d, resets busy %0d, loading %0d",
             loads, long_loads, short_loads, starts, ignored_starts, resets_busy, resets_loading);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
