// Load sweep of the model and the wake-up sequencer with the threshold at its 3 sigma limits.
`timescale 1ns / 1ps

module model_sweep;

  localparam real V_HIGH   = 3.055;    // V, threshold 3 sigma high
  localparam real V_LOW    = 2.945;    // V, threshold 3 sigma low
  localparam int  STEPS    = 100;      // 0.1 uA steps
  localparam real I_MAX    = 10e-6;    // A
  localparam real T_OFF    = 1000.0;   // ns in power-down before each release
  localparam real T_RUN    = 25000.0;  // ns, READY must come within this
  localparam real T_SAMPLE = 20.0;     // ns after an edge, where HIGH holds that edge's decision

  logic       clk, pd;
  real        iload;
  real        vref = 1.2;      // V, reference pin
  logic [1:0] sclk, high, ready;
  real        vout [2];

  // DEVICES
  // Index 0 has the threshold 3 sigma high, index 1 3 sigma low
  alfpump_model #(
`include "alfpump_params.svh"
      , .V_THRESHOLD(V_HIGH)
  ) model_high (.clk, .pd, .iload, .vref, .sclk(sclk[0]), .high(high[0]), .vout(vout[0]));

  alfpump_model #(
`include "alfpump_params.svh"
      , .V_THRESHOLD(V_LOW)
  ) model_low (.clk, .pd, .iload, .vref, .sclk(sclk[1]), .high(high[1]), .vout(vout[1]));

  alfpump_sequencer sequencer_high (.clk(sclk[0]), .pd, .high(high[0]), .ready(ready[0]));
  alfpump_sequencer sequencer_low (.clk(sclk[1]), .pd, .high(high[1]), .ready(ready[1]));

  // CLOCK
  initial begin
    clk = 1'b0;
    #0.5;
    forever begin
      clk = 1'b1;
      #50;
      clk = 1'b0;
      #50;
    end
  end

  // READY AND DECISIONS
  // Decisions are counted by edge from READY to the end of the run, so a load
  // whose high decisions all land on one edge shows up.
  real t_release;
  real t_ready [2];
  real v_ready [2];
  int  highs_rising [2];
  int  highs_falling [2];
  int  decisions [2];

  for (genvar i = 0; i < 2; i++) begin : watch
    always @(posedge ready[i]) begin
      t_ready[i] = $realtime;
      v_ready[i] = vout[i];
    end

    always @(clk) begin
      logic rising;
      rising = clk;
      #(T_SAMPLE);
      if (!pd && ready[i]) begin
        decisions[i] += 1;
        if (high[i] && rising) highs_rising[i] += 1;
        if (high[i] && !rising) highs_falling[i] += 1;
      end
    end
  end

  // SWEEP
  int failures;
  int one_edge;

  initial begin
    pd = 1'b1;
    iload = 0.0;
    failures = 0;
    one_edge = 0;
    $display("%-8s %-9s %-9s %-9s %-8s %-8s %-9s", "iload_ua", "vth_v", "ready_us", "vready_v",
             "rising", "falling", "decisions");
    for (int step = 0; step <= STEPS; step++) begin
      pd = 1'b1;
      iload = I_MAX * step / STEPS;
      for (int i = 0; i < 2; i++) begin
        t_ready[i] = -1.0;
        highs_rising[i] = 0;
        highs_falling[i] = 0;
        decisions[i] = 0;
      end
      #(T_OFF);

      // Release 25 ns after a rising edge, as the transistor wake-up does
      @(posedge clk);
      #25 pd = 1'b0;
      t_release = $realtime;
      #(T_RUN);

      for (int i = 0; i < 2; i++) begin
        if (t_ready[i] < 0.0) begin
          failures += 1;
          $display("%-8.2f %-9.3f %-9s %-9s %-8d %-8d %-9d", iload * 1e6, i ? V_LOW : V_HIGH, "none", "-",
                   highs_rising[i], highs_falling[i], decisions[i]);
        end else begin
          if ((highs_rising[i] == 0) != (highs_falling[i] == 0)) one_edge += 1;
          $display("%-8.2f %-9.3f %-9.3f %-9.4f %-8d %-8d %-9d", iload * 1e6, i ? V_LOW : V_HIGH,
                   (t_ready[i] - t_release) / 1000.0, v_ready[i], highs_rising[i], highs_falling[i],
                   decisions[i]);
        end
      end
    end

    $display("runs = %0d", 2 * (STEPS + 1));
    $display("ready_missing = %0d", failures);
    $display("one_edge_highs = %0d", one_edge);
    if (failures > 0) $fatal(1, "READY missing in %0d runs", failures);
    $finish;
  end

endmodule
