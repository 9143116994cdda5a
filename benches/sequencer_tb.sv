`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 100.0;        // ns, 10 MHz CLK pin
  localparam real WAKE_LIMIT = 25000.0;  // ns
  localparam real PD_HOLD = 2000.0;      // ns before each release
  localparam real VOUT_MIN = 2.85;
  localparam real VOUT_MAX = 3.15;
  localparam real PHASE_STEP = 2.0;      // ns
  localparam int  PATTERN_EDGE_LIMIT = 24;
  localparam real VREF = 1.2;

  // CLOCK
  logic clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  // MODEL AND SEQUENCER
  // PD starts unknown and rises after time zero. A level held from time zero
  // makes no edge, and the flops' asynchronous reset would never be seen.
  logic pd;
  initial #1 pd = 1'b1;
  real  iload = 0.0;
  real  vref = VREF;
  logic sclk, high, ready;
  real  vout;

  alfpump_model model (
      .clk  (clk),
      .pd   (pd),
      .iload(iload),
      .vref (vref),
      .sclk (sclk),
      .high (high),
      .vout (vout)
  );

  alfpump_sequencer dut (
      .clk  (sclk),
      .pd   (pd),
      .high (high),
      .ready(ready)
  );

  // SEQUENCER ON A DECISION PATTERN
  // The gated clock is rebuilt here as the phase block makes it, the inverse of
  // CLK held high in power-down, so that HIGH can follow any pattern.
  logic pattern_pd;
  initial #1 pattern_pd = 1'b1;
  logic pattern_high = 1'b0;
  logic pattern_sclk, pattern_ready;
  assign pattern_sclk = pattern_pd | ~clk;

  alfpump_sequencer pattern_dut (
      .clk  (pattern_sclk),
      .pd   (pattern_pd),
      .high (pattern_high),
      .ready(pattern_ready)
  );

  // CHECK COUNTERS
  int failures = 0;
  int checks = 0;

  task automatic check(input bit pass, input string what);
    checks += 1;
    if (!pass) begin
      failures += 1;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // READY AND HIGH EVENTS
  real t_release, t_ready, vout_at_ready, t_fresh;
  bit  fresh_seen;

  always @(posedge ready) begin
    t_ready = $realtime;
    vout_at_ready = vout;
    check(!pd, "READY rose during power-down");
  end

  always @(posedge high)
    if (!pd && !fresh_seen) begin
      fresh_seen = 1'b1;
      t_fresh = $realtime;
    end

  always @(negedge ready) check(pd, "READY fell while PD was low");

  // CLOCK STOP
  // Any edge at the flops' clock while READY is high and PD low is a failure.
  int late_edges = 0;
  int pattern_late_edges = 0;

  always @(dut.clk_run)
    if (ready === 1'b1 && pd === 1'b0) begin
      late_edges += 1;
      check(1'b0, "clock edge reached the sequencer's flops after READY");
    end

  always @(pattern_dut.clk_run)
    if (pattern_ready === 1'b1 && pattern_pd === 1'b0) begin
      pattern_late_edges += 1;
      check(1'b0, "clock edge reached the pattern sequencer's flops after READY");
    end

  // WAKE-UP SUMMARY
  real wake_min = 1e9, wake_max = 0.0, vout_min = 1e9, vout_max = 0.0;

  // WAKE-UP FROM POWER-DOWN
  // PD is released at a given time after a rising CLK edge, and the wake-up is
  // judged on READY's first rise.
  task automatic wake(input real phase, input real load, input string name);
    int steps;
    iload = load;
    pd = 1'b1;
    #(PD_HOLD);
    check(ready === 1'b0, {name, ": READY not low in power-down"});
    check(high === 1'b0, {name, ": HIGH not low in power-down"});
    @(posedge clk);
    #(phase);
    check(high === 1'b0, {name, ": HIGH not low at release"});
    fresh_seen = 1'b0;
    t_ready = -1.0;
    pd = 1'b0;
    t_release = $realtime;
    for (steps = 0; steps < int'(WAKE_LIMIT) && ready !== 1'b1; steps++) #1;
    if (ready !== 1'b1) begin
      check(1'b0, $sformatf("%s: no READY within %0.0f us", name, WAKE_LIMIT / 1000.0));
    end else begin
      check(t_ready - t_release <= WAKE_LIMIT, {name, ": READY later than the limit"});
      check(vout_at_ready >= VOUT_MIN && vout_at_ready <= VOUT_MAX,
            $sformatf("%s: VOUT %0.4f V when READY rose", name, vout_at_ready));
      check(fresh_seen && t_ready > t_fresh,
            {name, ": READY rose before the first fresh high decision"});
      if (t_ready - t_release < wake_min) wake_min = t_ready - t_release;
      if (t_ready - t_release > wake_max) wake_max = t_ready - t_release;
      if (vout_at_ready < vout_min) vout_min = vout_at_ready;
      if (vout_at_ready > vout_max) vout_max = vout_at_ready;
    end
  endtask

  // POWER-DOWN AFTER READY
  // PD rises away from the clock edges and READY must fall in the same instant.
  int sclk_edges = 0;
  always @(sclk) sclk_edges += 1;

  task automatic power_down_after_ready(input real delay_after_edge, input string name);
    int edges_before;
    @(posedge clk);
    #(delay_after_edge);
    check(ready === 1'b1, {name, ": READY not high before PD"});
    edges_before = sclk_edges;
    pd = 1'b1;
    #0.001;
    check(ready === 1'b0, {name, ": READY did not fall at once when PD rose"});
    if (clk === 1'b0)
      check(sclk_edges == edges_before, {name, ": the sequencer clock moved when PD rose"});
  endtask

  // DECISIONS ON ONE CLOCK EDGE ONLY
  // From the third CLK edge after release, each edge makes a decision that
  // reaches HIGH a fixed time later. Only edges of the chosen kind decide high.
  typedef enum int {
    NONE,
    RISING,
    FALLING
  } edge_kind_t;
  edge_kind_t pattern_kind = NONE;
  real pattern_delay = 3.0;
  int  pattern_edges = 0;

  always @(clk)
    if (!pattern_pd) begin
      pattern_edges += 1;
      if (pattern_edges >= 3)
        pattern_high <= #(pattern_delay)
            (clk === 1'b1) ? (pattern_kind == RISING) : (pattern_kind == FALLING);
    end

  task automatic one_edge(input edge_kind_t kind, input real delay, input real phase);
    string name;
    int edges;
    bit high_seen;
    name = $sformatf("%s-edge highs, HIGH %0.0f ns after the edge, release %0.3f ns after CLK rose",
                     kind.name(), delay, phase);
    pattern_pd = 1'b1;
    #(PERIOD * 2);
    pattern_high = 1'b0;
    pattern_kind = kind;
    pattern_delay = delay;
    pattern_edges = 0;
    @(posedge clk);
    #(phase);
    pattern_pd = 1'b0;
    high_seen = 1'b0;
    for (edges = 0; edges < PATTERN_EDGE_LIMIT && pattern_ready !== 1'b1; edges++) begin
      @(clk);
      #(delay + 1.0);
      if (pattern_high === 1'b1) high_seen = 1'b1;
      if (pattern_ready === 1'b1 && !high_seen)
        check(1'b0, {name, ": READY rose before any high decision"});
    end
    if (kind == NONE)
      check(pattern_ready === 1'b0, {name, ": READY rose with no high decision"});
    else
      check(pattern_ready === 1'b1,
            $sformatf("%s: no READY within %0d CLK edges", name, PATTERN_EDGE_LIMIT));
    #(PERIOD * 3);
    pattern_pd = 1'b1;
    #0.001;
    check(pattern_ready === 1'b0, {name, ": READY did not fall at once when PD rose"});
  endtask

  // STALE DECISION AT RELEASE
  // The model regulates with HIGH stored, and PD rises briefly at a set time
  // after a rising CLK edge, on a period whose last decision was high.
  task automatic stale_high(input real pd_width, input real phase, input string name);
    int periods;
    for (periods = 0; periods < 1000; periods++) begin
      @(posedge clk);
      #(phase);
      if (high === 1'b1) break;
    end
    check(high === 1'b1, {name, ": no stored high decision before PD"});
    pd = 1'b1;
    #(pd_width);
    check(high === 1'b0, {name, ": stale HIGH at release"});
    fresh_seen = 1'b0;
    t_ready = -1.0;
    pd = 1'b0;
    t_release = $realtime;
    for (periods = 0; periods < int'(WAKE_LIMIT / PERIOD) && ready !== 1'b1; periods++) #(PERIOD);
    check(ready === 1'b1, {name, ": no READY after the fresh decisions"});
    if (ready === 1'b1)
      check(fresh_seen && t_ready > t_fresh, {name, ": READY rose on a stale decision"});
  endtask

  // LATE REFERENCE
  // The reference is still at 0 V at release, so every decision is high. The
  // phase block passes no high decision on until it has seen a low one, and
  // until then the PD switch holds VOUT at VDD and the pump does not run.
  real t_low_seen;
  always @(posedge model.seen) t_low_seen = $realtime;

  task automatic late_reference(input real late, input real phase, input real load, input string name);
    int transfers_before, steps;
    iload = load;
    pd = 1'b1;
    vref = 0.0;
    #(PD_HOLD);
    @(posedge clk);
    #(phase);
    fresh_seen = 1'b0;
    t_ready = -1.0;
    t_low_seen = -1.0;
    transfers_before = model.transfers;
    pd = 1'b0;
    t_release = $realtime;
    #(late);
    check(ready === 1'b0, {name, ": READY rose with only high decisions"});
    check(!fresh_seen, {name, ": HIGH rose before any low decision"});
    check(t_low_seen < 0.0, {name, ": a low decision was seen with the reference at 0 V"});
    check(model.transfers == transfers_before, {name, ": the pump toggled before a low decision"});
    check(vout == model.VDD, $sformatf("%s: VOUT %0.4f V before a low decision", name, vout));
    vref = VREF;
    if (late < WAKE_LIMIT) begin
      for (steps = 0; steps < int'(WAKE_LIMIT) && ready !== 1'b1; steps++) #1;
      check(ready === 1'b1, $sformatf("%s: no READY within %0.0f us of the reference", name,
                                      WAKE_LIMIT / 1000.0));
      if (ready === 1'b1)
        check(t_low_seen > 0.0 && fresh_seen && t_fresh > t_low_seen && t_ready > t_fresh,
              {name, ": READY rose before a high decision that follows a low one"});
    end
  endtask

  // CASES
  real phase;
  real loads[3] = '{0.0, 5e-6, 10e-6};
  real edge_phases[4] = '{0.001, 49.999, 50.001, 99.999};
  int  wakes = 0;

  initial begin
    // PD released at every phase of the clock
    for (phase = 0.0; phase < PERIOD; phase += PHASE_STEP) begin
      wake(phase, loads[wakes % 3], $sformatf("release %0.3f ns after CLK rose", phase));
      wakes += 1;
    end
    foreach (edge_phases[i]) begin
      wake(edge_phases[i], loads[wakes % 3],
           $sformatf("release %0.3f ns after CLK rose", edge_phases[i]));
      wakes += 1;
    end

    // PD raised after READY, CLK high and CLK low
    #(PERIOD * 7);
    power_down_after_ready(20.0, "PD after READY with CLK high");
    wake(30.0, 5e-6, "wake before PD with CLK low");
    #(PERIOD * 7);
    power_down_after_ready(70.0, "PD after READY with CLK low");

    // Stale high decision at release
    foreach (loads[i]) begin
      wake(10.0, loads[i], "wake before a stale high");
      stale_high(30.0, 20.0, $sformatf("stale high, PD for 30 ns, load %0.0f uA", loads[i] * 1e6));
      stale_high(500.0, 70.0, $sformatf("stale high, PD for 500 ns, load %0.0f uA", loads[i] * 1e6));
    end

    // Reference late by a few decisions, by microseconds, and never up
    late_reference(220.0, 25.0, 0.0, "reference 0.2 us late, no load");
    late_reference(3000.0, 75.0, 10e-6, "reference 3 us late, 10 uA");
    late_reference(WAKE_LIMIT, 25.0, 5e-6, "reference at 0 V for 25 us, 5 uA");

    // High decisions on one clock edge only, and none at all
    foreach (edge_phases[i]) begin
      one_edge(RISING, 3.0 + 6.0 * (i % 3), edge_phases[i]);
      one_edge(FALLING, 3.0 + 6.0 * (i % 3), edge_phases[i]);
    end
    one_edge(RISING, 15.0, 25.0);
    one_edge(FALLING, 15.0, 75.0);
    one_edge(NONE, 3.0, 25.0);

    $display("wake-ups %0d, READY after %0.2f to %0.2f us, VOUT %0.4f to %0.4f V at READY",
             wakes, wake_min / 1000.0, wake_max / 1000.0, vout_min, vout_max);
    $display("checks %0d, clock edges after READY %0d and %0d", checks, late_edges,
             pattern_late_edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
