// korq_ctrl bench against a reference model
`timescale 1ns / 1ps

module korq_ctrl_tb;

  localparam realtime PERIOD = 125ns;
  localparam int PERIOD_PS = 125000;
  localparam int SEED = 20260511;
  localparam int RANDOM_CLOCKS = 6000;
  localparam int FORCE_CLOCKS = 2;
  localparam int RESET_CLOCKS = 14;
  localparam int BUSY_CLOCKS = RESET_CLOCKS + 96;
  // clocks from the edge that takes an input to the edge on which the logic acts on it
  localparam int SYNC_CLOCKS = 2;
  localparam int REPORTS = 20;
  // "near" an edge: within 1 ns of it
  localparam int NEAR_PS = 1000;

  // the inputs, indexed in the arrays below
  localparam int SEN = 0;
  localparam int SDI = 1;
  localparam int START = 2;
  localparam int RSTN = 3;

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

  // ---- Inputs: each change logged with its time and the value before it ----
  // Inputs change either on a rising edge itself or 2 ps or more after one,
  // never in the 1 ps after an edge, when the model steps. `was` keeps the
  // value an input had before the instant of its last change.
  realtime changed_at[4] = '{-1.0, -1.0, -1.0, -1.0};
  logic    was[4];
  int      on_edge[4], just_after[4], just_before[4], elsewhere[4];

  function automatic logic level(input int pin);
    case (pin)
      SEN: return sen;
      SDI: return sdi;
      START: return cal_start;
      default: return rst_n;
    endcase
  endfunction

  // Set an input at `offset` ps after the last rising edge (the caller waits)
  task automatic drive(input int pin, input logic value, input int offset);
    if (value === level(pin)) return;
    if (changed_at[pin] != $realtime) was[pin] = level(pin);
    changed_at[pin] = $realtime;
    if (offset == 0 || offset == PERIOD_PS) on_edge[pin]++;
    else if (offset <= NEAR_PS) just_after[pin]++;
    else if (offset >= PERIOD_PS - NEAR_PS) just_before[pin]++;
    else elsewhere[pin]++;
    case (pin)
      SEN: sen = value;
      SDI: sdi = value;
      START: cal_start = value;
      default: rst_n = value;
    endcase
  endtask

  // ---- Reference model: the behaviour as specified, one step a rising edge ----
  // Each rising edge takes every input as it was just before the edge; an
  // input that changes on the edge itself may be taken by that edge or by the
  // next (as a real flop's may), and the model reads which from the first
  // flop that the input reaches. rst_n is released through two flops; cal_start,
  // sen and sdi pass two flops, and the logic acts on them two edges after the
  // edge that took them. The logic keeps the history of shifted bits and
  // counts clocks since a calibration started.
  bit [1:0]   reset_taken;  // rst_n through its two flops, the first in bit 0
  bit [2:0]   meta;         // sen, sdi and cal_start (bits SEN, SDI, START) as the last edge took them
  bit [2:0]   synced;       // and as the edge before took them: what the logic reads
  bit         history[$];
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
  int taken_now[4], taken_later[4];

  // Reset the model; every flop of the synchronisers reads low, and the
  // register holds the mid codes, q = 8 and f = 4, as its last seven bits
  function automatic void model_reset();
    history = '{1, 0, 0, 0, 1, 0, 0};
    reset_taken = '0;
    meta = '0;
    synced = '0;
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

  // The first flop that each input reaches in the design
  function automatic logic first_flop(input int pin);
    case (pin)
      SEN: return dut.in_meta[1];
      SDI: return dut.in_meta[0];
      START: return dut.in_meta[2];
      default: return dut.reset_sync[0];
    endcase
  endfunction

  // The value of an input that the rising edge at rise_time took, read 1 ps
  // after it; a first flop that holds neither value counts as wrong
  int wrong_first;

  function automatic bit taken(input int pin, input realtime rise_time);
    logic first;
    if (changed_at[pin] != rise_time) return level(pin);
    first = first_flop(pin);
    if (first !== was[pin] && first !== level(pin)) wrong_first++;
    if (first === level(pin)) taken_now[pin]++;
    else taken_later[pin]++;
    return first;
  endfunction

  // The logic's step on a rising edge, reading the synchronised inputs
  function automatic void logic_step(input bit sen_s, input bit sdi_s, input bit start_s);
    bit sen_fell = sen_before && !sen_s;
    bit start_rose = start_s && !start_before;
    if (sen_s) begin
      history.push_back(sdi_s);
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
    sen_before = sen_s;
    start_before = start_s;
  endfunction

  task automatic model_edge(input realtime rise_time);
    bit running;
    bit [2:0] now;
    // rst_n low now: the model was reset when it fell
    if (rst_n !== 1'b1) return;
    if (!taken(RSTN, rise_time)) return;
    // the logic and the input synchronisers leave reset one edge after
    // the second flop of rst_n's synchroniser goes high
    running = reset_taken[1];
    reset_taken = {reset_taken[0], 1'b1};
    if (!running) return;
    for (int pin = SEN; pin <= START; pin++) now[pin] = taken(pin, rise_time);
    logic_step(synced[SEN], synced[SDI], synced[START]);
    synced = meta;
    meta = now;
  endtask

  always @(posedge clk) begin : stepping
    realtime rise_time;
    rise_time = $realtime;
    #1ps;
    model_edge(rise_time);
    check("clock");
    if (wrong_first > 0) begin
      fail("clock", "a first flop", 4'bx, 4'bx);
      wrong_first = 0;
    end
  end

  always @(negedge rst_n) begin : resetting
    model_reset();
    #1ps check("reset asserted");
  end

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

  // ---- Stimulus: each input changes at its own offset within a clock ----
  int seed = SEED;

  function automatic int pick(input int low, input int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic logic coin();
    return pick(0, 1) == 1;
  endfunction

  // An offset after a rising edge, in ps: on that edge itself, on the next
  // one (a change the simulator reaches from a delay, where it may come
  // before the flops take their inputs), just after the edge, just before
  // the next, or anywhere between
  function automatic int any_offset();
    case (pick(0, 9))
      0: return 0;
      1: return PERIOD_PS;
      2: return pick(2, NEAR_PS);
      3: return pick(PERIOD_PS - NEAR_PS, PERIOD_PS - 1);
      default: return pick(2, PERIOD_PS - 1);
    endcase
  endfunction

  // The offset at which each input changes, ps after a rising edge: fixed,
  // as from a host clocked at clk's rate, or -1 for a new offset each change,
  // as from a host with a clock of its own
  int phase[4] = '{-1, -1, -1, -1};

  function automatic void set_phases(input int sen_at, input int sdi_at, input int start_at, input int rst_n_at);
    phase[SEN] = sen_at;
    phase[SDI] = sdi_at;
    phase[START] = start_at;
    phase[RSTN] = rst_n_at;
  endfunction

  // One clock: wait for a rising edge, then change each input at its offset
  // (a change at PERIOD_PS lands on the next edge, and the next slot may then
  // start on that edge or on the one after it)
  int slot_at[4];
  task automatic slot(input logic next_sen, input logic next_sdi, input logic next_start, input logic next_rst_n);
    logic [3:0] next;
    bit [3:0] done;
    int elapsed = 0;
    next[SEN] = next_sen;
    next[SDI] = next_sdi;
    next[START] = next_start;
    next[RSTN] = next_rst_n;
    for (int pin = 0; pin < 4; pin++) begin
      slot_at[pin] = phase[pin] < 0 ? any_offset() : phase[pin];
      done[pin] = 0;
    end
    @(posedge clk);
    // an input that has just changed on this edge keeps its value through it
    for (int pin = 0; pin < 4; pin++) if (slot_at[pin] == 0 && changed_at[pin] == $realtime) slot_at[pin] = 2;
    for (int n = 0; n < 4; n++) begin
      int first = -1;
      for (int pin = 0; pin < 4; pin++)
        if (!done[pin] && (first < 0 || slot_at[pin] < slot_at[first])) first = pin;
      done[first] = 1;
      #((slot_at[first] - elapsed) * 1ps);
      elapsed = slot_at[first];
      drive(first, next[first], slot_at[first]);
    end
  endtask

  task automatic clock(input logic next_sen, input logic next_sdi, input logic next_start);
    slot(next_sen, next_sdi, next_start, rst_n);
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

  // Assert rst_n in one clock, hold it for some more, release it in a later
  // one, at the offsets given (-1: any); low for at least a period
  task automatic reset_pulse(input int clocks, input int assert_at, input int release_at);
    int kept = phase[RSTN];
    if (assert_at < 0) assert_at = any_offset();
    if (release_at < 0) release_at = any_offset();
    if (want_busy) resets_busy++;
    if (sen) resets_loading++;
    if (clocks == 0 && release_at < assert_at) release_at = assert_at;
    phase[RSTN] = assert_at;
    slot(coin(), coin(), coin(), 1'b0);
    repeat (clocks) slot(coin(), coin(), coin(), 1'b0);
    phase[RSTN] = release_at;
    slot(1'b0, coin(), 1'b0, 1'b1);
    phase[RSTN] = kept;
  endtask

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
      if (pick(0, 299) == 0) begin
        reset_pulse(pick(0, 4), -1, -1);
        sen_left = 0;
        start_left = 0;
      end else begin
        clock(sen_left > 0, coin(), start_left > 0);
      end
    end
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    model_reset();

    // reset at power-up, released on a rising edge itself
    #10ns drive(RSTN, 1'b0, 10000);
    set_phases(PERIOD_PS / 2, PERIOD_PS / 2, PERIOD_PS / 2, 0);
    idle(3);
    slot(1'b0, 1'b0, 1'b0, 1'b1);
    idle(4);

    // a whole load with sen and sdi changing on the rising edge, then a
    // calibration run to its end with cal_start changing just before one
    set_phases(0, 0, PERIOD_PS - 1, -1);
    load(7'b1010_011, 7);
    idle(2);
    calibrate(1);
    idle(30);
    calibrate(2);              // while busy: ignored
    idle(BUSY_CLOCKS + SYNC_CLOCKS);
    set_phases(2, PERIOD_PS - 1, 2, -1);
    calibrate(1);
    calibrate(150);            // held high across the end of busy: no second run
    idle(10);

    // longer and shorter sen pulses, back to back loads, a load while busy;
    // sen just before an edge, sdi on one, cal_start just after one
    load(12'b1111_0000_1011, 12);
    load(7'b0000_001, 7);
    idle(1);
    load(3'b110, 3);
    set_phases(PERIOD_PS - 1, 0, 0, -1);
    idle(3);
    load(1'b1, 1);
    idle(2);
    calibrate(1);
    load(7'b0110_101, 7);
    idle(BUSY_CLOCKS + SYNC_CLOCKS);

    // reset during a load and during a calibration, inputs at any offset
    set_phases(-1, -1, -1, -1);
    clock(1'b1, 1'b1, 1'b0);
    clock(1'b1, 1'b0, 1'b0);
    reset_pulse(2, -1, 0);
    idle(5);
    calibrate(1);
    idle(20);
    reset_pulse(1, -1, PERIOD_PS);
    idle(5);

    random_traffic(RANDOM_CLOCKS);
    idle(BUSY_CLOCKS + SYNC_CLOCKS + 2);

    // every case reached
    checks++;
    if (loads < 100 || long_loads < 20 || short_loads < 20 || starts < 20 || ignored_starts < 20
        || resets_busy < 2 || resets_loading < 2) begin
      failures++;
      $display("coverage short: loads %0d, long %0d, short %0d, starts %0d, ignored %0d, resets busy %0d, loading %0d",
               loads, long_loads, short_loads, starts, ignored_starts, resets_busy, resets_loading);
    end
    // changes in every part of a clock, and a change on an edge taken both
    // by that edge and by the next; rst_n changes far less often
    for (int pin = SEN; pin <= RSTN; pin++) begin
      int least, both;
      least = pin == RSTN ? 2 : 20;
      both = pin == RSTN ? 1 : 5;
      checks++;
      if (on_edge[pin] < least || just_after[pin] < least || just_before[pin] < least || elsewhere[pin] < least
          || taken_now[pin] < both || taken_later[pin] < both) begin
        failures++;
        $display("coverage short on input %0d", pin);
      end
    end
    $display("coverage: loads %0d (long %0d, short %0d), starts %0d, ignored starts %0d, resets busy %0d, loading %0d",
             loads, long_loads, short_loads, starts, ignored_starts, resets_busy, resets_loading);
    $display("changes (sen, sdi, cal_start, rst_n): on a rising edge %0d %0d %0d %0d, within 1 ns after one %0d %0d %0d %0d, within 1 ns before one %0d %0d %0d %0d, elsewhere %0d %0d %0d %0d",
             on_edge[SEN], on_edge[SDI], on_edge[START], on_edge[RSTN],
             just_after[SEN], just_after[SDI], just_after[START], just_after[RSTN],
             just_before[SEN], just_before[SDI], just_before[START], just_before[RSTN],
             elsewhere[SEN], elsewhere[SDI], elsewhere[START], elsewhere[RSTN]);
    $display("changes on an edge taken by it (by the next): sen %0d (%0d), sdi %0d (%0d), cal_start %0d (%0d), rst_n %0d (%0d)",
             taken_now[SEN], taken_later[SEN], taken_now[SDI], taken_later[SDI],
             taken_now[START], taken_later[START], taken_now[RSTN], taken_later[RSTN]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
