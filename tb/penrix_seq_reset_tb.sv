`timescale 1ns / 1ps

module penrix_seq_reset_case #(
  parameter int CLOCK_MHZ = 20,
  parameter bit CLOCK_STOPPED = 1'b0,
  parameter integer SEED = 1
);

  localparam int SETTLE_US = 16;
  localparam real PERIOD_NS = 1000.0 / CLOCK_MHZ;
  localparam real SETTLE_NS = SETTLE_US * 1000.0;
  localparam int WAIT_PERIODS = 2 * SETTLE_US * CLOCK_MHZ;
  localparam int SHOWN_FAILURES = 10;

  logic clk = 1'b0;
  logic clock_on = !CLOCK_STOPPED;
  logic rst_n = 1'b1;
  logic byp_req = 1'b0;
  logic [5:0] clk_mhz = 6'(CLOCK_MHZ);
  logic byp_on, core_en, ready;
  logic drain_settled, path_settled;

  // every port by its own name
  penrix_seq dut (.*);
  analog_side analog (.*);

  always begin
    if (clock_on) #(PERIOD_NS / 2.0) clk = ~clk;
    else @(posedge clock_on);
  end

  // counts
  int checks = 0;
  int failures = 0;
  int unknowns = 0;
  real settle_ns = 0.0;
  bit settle_seen = 1'b0;
  bit done = 1'b0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= SHOWN_FAILURES)
        $display("FAIL at %0.3f ns, %0d MHz, clock %s: %s", $realtime, CLOCK_MHZ,
                 CLOCK_STOPPED ? "stopped" : "running", what);
    end
  endfunction

  function automatic bit known(input logic value);
    known = value === 1'b0 || value === 1'b1;
  endfunction

  // every output sampled; an unknown one counts once per sample
  function automatic void sample;
    logic [2:0] outputs;

    outputs = {core_en, byp_on, ready};
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      checks++;
      if (!known(outputs[bit_index])) unknowns++;
    end
  endfunction

  integer seed = SEED;

  function automatic real uniform(input real low, input real high);
    uniform = low + (high - low) * ($unsigned($random(seed)) % 1000001) / 1000000.0;
  endfunction

  // outputs must stay known from one cycle after reset asserts
  bit obliged = 1'b0;
  bit released = 1'b0;
  real running_from_ns = 0.0;

  always #(PERIOD_NS / 4.0) if (obliged && !done) sample();

  always @(core_en or byp_on or ready) if (obliged) sample();

  always @(core_en or byp_on or ready)
    if (obliged && !released)
      check(core_en === 1'b1 && byp_on === 1'b0 && ready === 1'b0, "outputs left their reset values in reset");

  always @(posedge ready) if (obliged) begin
    check(released, "ready rose before reset was released");
    check($realtime - running_from_ns >= SETTLE_NS,
          $sformatf("ready rose %0.3f us after release", ($realtime - running_from_ns) / 1000.0));
    check(drain_settled === 1'b1, "ready rose before the drain settled");
    check(core_en === 1'b1 && byp_on === 1'b0, "ready rose outside amplify");
    if (!settle_seen || $realtime - running_from_ns < settle_ns) settle_ns = $realtime - running_from_ns;
    settle_seen = 1'b1;
  end

  initial begin
    int waited;

    // power-up with every flop unknown. With the clock running, reset asserts before the
    // first rising edge, because an unknown state decodes to AMP_SETTLE in simulation.
    if (CLOCK_STOPPED) #(uniform(3.0 * PERIOD_NS, 5.0 * PERIOD_NS));
    else #(uniform(0.1 * PERIOD_NS, 0.45 * PERIOD_NS));
    check(!known(core_en) && !known(byp_on) && !known(ready), "outputs known before reset");

    rst_n = 1'b0;
    #(PERIOD_NS);
    obliged = 1'b1;
    sample();
    check(core_en === 1'b1 && byp_on === 1'b0 && ready === 1'b0, "reset values not reached in one cycle");
    #(uniform(10.0 * PERIOD_NS, 12.0 * PERIOD_NS));

    // release; with the clock stopped it starts only after release
    rst_n = 1'b1;
    running_from_ns = $realtime;
    if (CLOCK_STOPPED) begin
      #(uniform(5.0 * PERIOD_NS, 6.0 * PERIOD_NS));
      check(core_en === 1'b1 && byp_on === 1'b0 && ready === 1'b0, "outputs moved with the clock stopped");
      clock_on = 1'b1;
      running_from_ns = $realtime;
    end
    repeat (2) @(posedge clk);
    released = 1'b1;

    waited = 0;
    while (ready !== 1'b1 && waited < WAIT_PERIODS) begin
      @(posedge clk);
      waited++;
    end
    check(ready === 1'b1, $sformatf("ready not high %0d cycles after release", WAIT_PERIODS));
    repeat (20) @(posedge clk);
    check(core_en === 1'b1 && byp_on === 1'b0 && ready === 1'b1, "not in amplify with ready after release");
    done = 1'b1;
  end

endmodule

module penrix_seq_reset_tb;

  localparam int WATCHDOG_NS = 200000;

  penrix_seq_reset_case #(.CLOCK_MHZ(20), .CLOCK_STOPPED(1'b0), .SEED(311)) running_20 ();
  penrix_seq_reset_case #(.CLOCK_MHZ(20), .CLOCK_STOPPED(1'b1), .SEED(523)) stopped_20 ();
  penrix_seq_reset_case #(.CLOCK_MHZ(50), .CLOCK_STOPPED(1'b0), .SEED(769)) running_50 ();
  penrix_seq_reset_case #(.CLOCK_MHZ(50), .CLOCK_STOPPED(1'b1), .SEED(947)) stopped_50 ();

  int checks;
  int failures;
  int unknowns;

  task automatic report(input bit finished);
    checks = running_20.checks + stopped_20.checks + running_50.checks + stopped_50.checks;
    failures = running_20.failures + stopped_20.failures + running_50.failures + stopped_50.failures;
    unknowns = running_20.unknowns + stopped_20.unknowns + running_50.unknowns + stopped_50.unknowns;
    checks += 2;
    if (!finished) begin
      $display("FAIL at %0.3f ns: watchdog", $realtime);
      failures++;
    end
    if (!(running_20.settle_seen && stopped_20.settle_seen && running_50.settle_seen && stopped_50.settle_seen)) begin
      $display("FAIL at %0.3f ns: a case measured no settle", $realtime);
      failures++;
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknowns);
    if (running_20.settle_seen && stopped_20.settle_seen)
      $display("settle_us_20mhz = %0.4f", (running_20.settle_ns < stopped_20.settle_ns ?
                                          running_20.settle_ns : stopped_20.settle_ns) / 1000.0);
    if (running_50.settle_seen && stopped_50.settle_seen)
      $display("settle_us_50mhz = %0.4f", (running_50.settle_ns < stopped_50.settle_ns ?
                                          running_50.settle_ns : stopped_50.settle_ns) / 1000.0);
  endtask

  initial begin
    fork
      wait (running_20.done && stopped_20.done && running_50.done && stopped_50.done);
      #(WATCHDOG_NS);
    join_any
    report(running_20.done && stopped_20.done && running_50.done && stopped_50.done);
    $finish;
  end

endmodule
