`timescale 1ns / 1ps

module penrix_seq_tb;

  localparam int SETTLE_US = 16;
  localparam int BREAK_CYCLES = 4;
  localparam int LONGEST_COUNT = 63;
  localparam real SETTLE_MIN_NS = 15140.0;
  localparam real RETURN_LIMIT_NS = 20000.0;
  localparam real BYPASS_NS = 1000.0;
  localparam real TOLERANCE_NS = 0.001;
  localparam int WAIT_CYCLES = 3000;
  localparam int WATCHDOG_CYCLES = 400000;
  localparam int SHOWN_FAILURES = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic byp_req = 1'b0;
  logic [5:0] clk_mhz = 6'd20;
  logic byp_on, core_en, ready;
  logic drain_settled, path_settled;

  // every port by its own name
  penrix_seq dut (.*);
  analog_side analog (.*);

  // clock
  real period_ns = 50.0;

  initial forever #(period_ns / 2.0) clk = ~clk;

  // phase of the run
  int phase = 0;
  int clock_mhz = 20;
  bit armed = 1'b0;
  bit setting_matches = 1'b1;
  bit low_setting = 1'b0;

  // counts
  int checks = 0;
  int failures = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= SHOWN_FAILURES)
        $display("FAIL at %0.3f ns, %0d MHz, clk_mhz %0d: %s", $realtime, clock_mhz, clk_mhz, what);
    end
  endfunction

  // seeded edge offsets
  integer seed = 5251;

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) % 1000001) / 1000000.0;
  endfunction

  // request edges
  bit request_rose = 1'b0;
  bit request_fell = 1'b0;
  bit response_pending = 1'b0;
  real request_ns = 0.0;
  real request_rise_ns = 0.0;
  real request_fall_ns = 0.0;

  // output edges
  logic core_last = 1'bx;
  logic bypass_last = 1'bx;
  logic ready_last = 1'bx;
  real core_rise_ns = -1.0e9;
  real core_fall_ns = -1.0e9;
  real bypass_fall_ns = -1.0e9;

  // figures, one of each at 20 and at 50 MHz
  real return_worst_ns [2];
  real settle_least_ns [2];
  real entry_worst_ns [2];
  real settle_low_least_ns [2];
  real sync_least_cycles [2];
  real sync_most_cycles [2];
  int returns_seen [2];
  int settles_seen [2];
  int entries_seen [2];
  int low_settles_seen [2];
  int syncs_seen [2];

  initial
    for (int index = 0; index < 2; index++) begin
      returns_seen[index] = 0;
      settles_seen[index] = 0;
      entries_seen[index] = 0;
      low_settles_seen[index] = 0;
      syncs_seen[index] = 0;
    end

  function automatic bit known(input logic value);
    known = value === 1'b0 || value === 1'b1;
  endfunction

  // every output change, read 1 ps later. A zero-delay gate netlist passes an
  // unknown through its delta cycles as reset strikes, which no real output shows
  always @(core_en or byp_on or ready) begin
    #0.001;
    if (armed) observe();
    core_last = core_en;
    bypass_last = byp_on;
    ready_last = ready;
  end

  function automatic void observe;
    real now;
    real cycles;
    bit core_rose, core_fell, bypass_rose, bypass_fell, ready_rose;

    now = $realtime;
    core_rose = core_last === 1'b0 && core_en === 1'b1;
    core_fell = core_last === 1'b1 && core_en === 1'b0;
    bypass_rose = bypass_last === 1'b0 && byp_on === 1'b1;
    bypass_fell = bypass_last === 1'b1 && byp_on === 1'b0;
    ready_rose = ready_last === 1'b0 && ready === 1'b1;

    // each output is tested alone, because Icarus 13's $isunknown returns 1 for a known
    // three-bit concatenation
    check(known(core_en) && known(byp_on) && known(ready), "an output is unknown");
    check(!(core_en === 1'b1 && byp_on === 1'b1), "byp_on and core_en high together");
    if (core_en !== core_last || byp_on !== bypass_last)
      check(ready === 1'b0, "ready still high when byp_on or core_en moved");

    if (core_fell) core_fall_ns = now;
    if (bypass_fell) bypass_fall_ns = now;
    if (core_rose) core_rise_ns = now;

    // breaks, except where reset sets core_en and clears byp_on in one step
    if (bypass_rose)
      check(now - core_fall_ns >= BREAK_CYCLES * period_ns - TOLERANCE_NS,
            $sformatf("byp_on rose %0.3f ns after core_en fell", now - core_fall_ns));
    if (core_rose && rst_n === 1'b1)
      check(now - bypass_fall_ns >= BREAK_CYCLES * period_ns - TOLERANCE_NS,
            $sformatf("core_en rose %0.3f ns after byp_on fell", now - bypass_fall_ns));

    if (ready_rose) begin
      check(core_en !== byp_on, "ready rose with neither mode or both");
      if (core_en === 1'b1) amplify_ready(now);
      if (byp_on === 1'b1) bypass_ready(now);
    end

    // synchroniser latency
    if (response_pending) begin
      response_pending = 1'b0;
      cycles = (now - request_ns) / period_ns;
      check(cycles >= 2.0 - TOLERANCE_NS / period_ns && cycles <= 3.0 + TOLERANCE_NS / period_ns,
            $sformatf("outputs moved %0.3f cycles after a request edge", cycles));
      if (syncs_seen[phase] == 0 || cycles < sync_least_cycles[phase]) sync_least_cycles[phase] = cycles;
      if (syncs_seen[phase] == 0 || cycles > sync_most_cycles[phase]) sync_most_cycles[phase] = cycles;
      syncs_seen[phase]++;
    end
  endfunction

  function automatic void amplify_ready(input real now);
    real settle_ns;
    real return_ns;

    settle_ns = now - core_rise_ns;
    check(drain_settled === 1'b1, "ready rose in amplify before the drain settled");
    check(settle_ns >= SETTLE_MIN_NS - TOLERANCE_NS, $sformatf("settle of %0.3f us", settle_ns / 1000.0));

    if (low_setting) begin
      check(settle_ns >= SETTLE_US * LONGEST_COUNT * period_ns - TOLERANCE_NS,
            $sformatf("settle of %0.3f us with clk_mhz under 20", settle_ns / 1000.0));
      if (low_settles_seen[phase] == 0 || settle_ns < settle_low_least_ns[phase])
        settle_low_least_ns[phase] = settle_ns;
      low_settles_seen[phase]++;
    end else begin
      if (settles_seen[phase] == 0 || settle_ns < settle_least_ns[phase])
        settle_least_ns[phase] = settle_ns;
      settles_seen[phase]++;
    end

    if (request_fell && byp_req === 1'b0 && setting_matches) begin
      return_ns = now - request_fall_ns;
      check(return_ns <= RETURN_LIMIT_NS, $sformatf("return of %0.3f us", return_ns / 1000.0));
      if (returns_seen[phase] == 0 || return_ns > return_worst_ns[phase])
        return_worst_ns[phase] = return_ns;
      returns_seen[phase]++;
    end
  endfunction

  function automatic void bypass_ready(input real now);
    real entry_ns;

    check(path_settled === 1'b1, "ready rose in bypass before the path settled");
    if (request_rose && byp_req === 1'b1 && setting_matches) begin
      entry_ns = now - request_rise_ns;
      if (entries_seen[phase] == 0 || entry_ns > entry_worst_ns[phase])
        entry_worst_ns[phase] = entry_ns;
      entries_seen[phase]++;
    end
  endfunction

  // watchdog
  int cycles_run = 0;

  always @(posedge clk) begin
    cycles_run++;
    if (cycles_run > WATCHDOG_CYCLES) begin
      check(1'b0, $sformatf("watchdog, %0d cycles", WATCHDOG_CYCLES));
      report();
      $finish;
    end
  end

  // stimulus helpers
  task automatic request(input logic value, input bit timed);
    byp_req = value;
    request_ns = $realtime;
    if (value) begin
      request_rose = 1'b1;
      request_rise_ns = request_ns;
    end else begin
      request_fell = 1'b1;
      request_fall_ns = request_ns;
    end
    response_pending = timed;
  endtask

  task automatic expect_response;
    #(3.0 * period_ns + 1.0);
    check(!response_pending, "no output moved within 3 cycles of a request edge");
    response_pending = 1'b0;
  endtask

  task automatic settle_into(input logic bypass);
    int waited;

    repeat (BREAK_CYCLES) @(posedge clk);
    waited = 0;
    while (!(ready === 1'b1 && byp_on === bypass && core_en === !bypass) && waited < WAIT_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    check(waited < WAIT_CYCLES, $sformatf("not ready in %s after %0d cycles",
                                          bypass ? "bypass" : "amplify", WAIT_CYCLES));
    #(uniform(0.0, 2.0 * period_ns));
  endtask

  // asynchronous reset, then a new clock and clk_mhz setting while it is held
  task automatic restart(input int mhz, input logic [5:0] setting);
    #(uniform(0.0, period_ns));
    rst_n = 1'b0;
    armed = 1'b1;
    byp_req = 1'b0;
    request_rose = 1'b0;
    request_fell = 1'b0;
    #(TOLERANCE_NS);
    check(core_en === 1'b1 && byp_on === 1'b0 && ready === 1'b0, "outputs not at once in reset");

    clock_mhz = mhz;
    period_ns = 1000.0 / mhz;
    clk_mhz = setting;
    setting_matches = setting == mhz;
    low_setting = setting < 20;
    repeat (3) @(posedge clk);
    #(uniform(0.0, period_ns));
    rst_n = 1'b1;
    settle_into(1'b0);
  endtask

  // sequences from amplify with ready
  task automatic round_trip;
    request(1'b1, 1'b1);
    expect_response();
    settle_into(1'b1);
    #(uniform(100.0, 3000.0));
    request(1'b0, 1'b1);
    expect_response();
    settle_into(1'b0);
    #(uniform(100.0, 3000.0));
  endtask

  task automatic flip_in_amplify_settle(input real into_ns);
    request(1'b1, 1'b0);
    settle_into(1'b1);
    request(1'b0, 1'b0);
    wait (core_en === 1'b1);
    #(into_ns);
    request(1'b1, 1'b1);
    expect_response();
    settle_into(1'b1);
    request(1'b0, 1'b0);
    settle_into(1'b0);
  endtask

  task automatic flip_in_bypass_settle(input real into_ns);
    request(1'b1, 1'b0);
    wait (byp_on === 1'b1);
    #(into_ns);
    request(1'b0, 1'b1);
    expect_response();
    settle_into(1'b0);
  endtask

  task automatic flip_in_entry_break(input real into_ns);
    request(1'b1, 1'b0);
    wait (core_en === 1'b0);
    #(into_ns);
    request(1'b0, 1'b0);
    settle_into(1'b0);
  endtask

  task automatic flip_in_return_break(input real into_ns);
    request(1'b1, 1'b0);
    settle_into(1'b1);
    request(1'b0, 1'b0);
    wait (byp_on === 1'b0);
    #(into_ns);
    request(1'b1, 1'b0);
    settle_into(1'b1);
    request(1'b0, 1'b1);
    expect_response();
    settle_into(1'b0);
  endtask

  task automatic pulse(input real width_ns);
    request(1'b1, 1'b0);
    #(width_ns);
    request(1'b0, 1'b0);
    settle_into(1'b0);
  endtask

  task automatic toggle(input int edges);
    repeat (edges) begin
      request(!byp_req, 1'b0);
      #(uniform(0.2 * period_ns, 3.0 * period_ns));
    end
    settle_into(byp_req);
    if (byp_req) begin
      request(1'b0, 1'b0);
      settle_into(1'b0);
    end
  endtask

  // one clock frequency
  task automatic run_clock(input int mhz);
    real break_ns;

    restart(mhz, 6'(mhz));
    break_ns = BREAK_CYCLES * period_ns;
    repeat (4) round_trip();

    flip_in_amplify_settle(uniform(0.0, period_ns));
    flip_in_amplify_settle(uniform(1000.0, 8000.0));
    flip_in_amplify_settle(uniform(SETTLE_US * 1000.0 - break_ns - period_ns, SETTLE_US * 1000.0 - break_ns));
    flip_in_bypass_settle(uniform(0.0, period_ns));
    flip_in_bypass_settle(uniform(period_ns, BYPASS_NS - 3.0 * period_ns));
    flip_in_entry_break(uniform(0.0, period_ns));
    flip_in_entry_break(uniform(period_ns, break_ns));
    flip_in_return_break(uniform(0.0, period_ns));
    flip_in_return_break(uniform(period_ns, break_ns));

    pulse(uniform(0.1 * period_ns, 0.9 * period_ns));
    pulse(uniform(period_ns, break_ns));
    pulse(uniform(break_ns, 2.0 * break_ns));
    pulse(uniform(300.0, BYPASS_NS));
    toggle(40);
    toggle(41);

    // reset from bypass, then settings under 20
    request(1'b1, 1'b0);
    settle_into(1'b1);
    restart(mhz, 6'd0);
    round_trip();
    restart(mhz, 6'd19);
    round_trip();
  endtask

  // figures
  task automatic report;
    string name;

    for (int index = 0; index < 2; index++) begin
      name = index == 0 ? "20mhz" : "50mhz";
      check(returns_seen[index] > 0, {"no return measured at ", name});
      check(settles_seen[index] > 0, {"no settle measured at ", name});
      check(entries_seen[index] > 0, {"no entry measured at ", name});
      check(low_settles_seen[index] > 0, {"no settle measured with clk_mhz under 20 at ", name});
      check(syncs_seen[index] > 0, {"no synchroniser latency measured at ", name});
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    for (int index = 0; index < 2; index++) begin
      name = index == 0 ? "20mhz" : "50mhz";
      if (returns_seen[index] > 0) $display("return_us_%s = %0.4f", name, return_worst_ns[index] / 1000.0);
      if (settles_seen[index] > 0) $display("settle_us_%s = %0.4f", name, settle_least_ns[index] / 1000.0);
      if (entries_seen[index] > 0) $display("entry_us_%s = %0.4f", name, entry_worst_ns[index] / 1000.0);
      if (low_settles_seen[index] > 0)
        $display("settle_low_us_%s = %0.4f", name, settle_low_least_ns[index] / 1000.0);
      if (syncs_seen[index] > 0) begin
        $display("sync_min_cycles_%s = %0.4f", name, sync_least_cycles[index]);
        $display("sync_max_cycles_%s = %0.4f", name, sync_most_cycles[index]);
      end
    end
  endtask

  initial begin
    #(uniform(10.0, 100.0));
    phase = 0;
    run_clock(20);
    phase = 1;
    run_clock(50);
    report();
    $finish;
  end

endmodule
