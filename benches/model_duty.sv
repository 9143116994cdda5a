// Duty-cycled model run: a wake-up every millisecond, READY, a short use, then power-down.
`timescale 1ns / 1ps

module model_duty #(
    parameter real I_LOAD = 10e-6      // A while awake
);

  localparam real V_HIGH   = 3.055;    // V, threshold 3 sigma high
  localparam real V_LOW    = 2.945;    // V, threshold 3 sigma low
  localparam int  CYCLES   = 10;
  localparam real T_PERIOD = 1e6;      // ns between releases
  localparam real T_LIMIT  = 25000.0;  // ns, READY must come within this
  localparam real T_USE    = 10000.0;  // ns awake after READY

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

  // READY
  real t_ready [2];
  real v_ready [2];
  real v_low [2];              // lowest output while in use

  for (genvar i = 0; i < 2; i++) begin : watch
    always @(posedge ready[i]) begin
      t_ready[i] = $realtime;
      v_ready[i] = vout[i];
    end
  end

  // CYCLES
  real t_release, t_start, t_awake;
  real q_start [2];
  real r_start [2];
  int  missing;

  initial begin
    pd = 1'b1;
    iload = I_LOAD;
    missing = 0;
    t_awake = 0.0;
    #(T_PERIOD - 1000.0);
    t_start = $realtime;
    for (int i = 0; i < 2; i++) begin
      q_start[i] = (i ? model_low.q_vdd : model_high.q_vdd);
      r_start[i] = (i ? model_low.q_returned : model_high.q_returned);
    end
    $display("%-6s %-9s %-9s %-9s %-9s", "cycle", "vth_v", "ready_us", "vready_v", "vlow_v");

    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk);
      #25 pd = 1'b0;
      t_release = $realtime;
      for (int i = 0; i < 2; i++) begin
        t_ready[i] = -1.0;
        v_low[i] = 10.0;
      end

      // Awake until both are READY and used, or until the limit
      fork
        wait (ready[0] && ready[1]);
        #(T_LIMIT);
      join_any
      disable fork;
      repeat (int'(T_USE / 10.0)) begin
        #10;
        for (int i = 0; i < 2; i++) if (ready[i] && vout[i] < v_low[i]) v_low[i] = vout[i];
      end
      pd = 1'b1;
      t_awake += $realtime - t_release;

      for (int i = 0; i < 2; i++) begin
        if (t_ready[i] < 0.0) begin
          missing += 1;
          $display("%-6d %-9.3f %-9s %-9s %-9s", cycle, i ? V_LOW : V_HIGH, "none", "-", "-");
        end else begin
          $display("%-6d %-9.3f %-9.3f %-9.4f %-9.4f", cycle, i ? V_LOW : V_HIGH,
                   (t_ready[i] - t_release) / 1000.0, v_ready[i], v_low[i]);
        end
      end
      #(t_release + T_PERIOD - 50.0 - $realtime);
    end

    // SUPPLY CURRENT
    // Averaged over whole periods; the PD switch hands the rail's charge above
    // VDD back to the supply, which a supply that cannot sink current loses.
    for (int i = 0; i < 2; i++) begin
      real span, drawn, returned;
      span = ($realtime - t_start) * 1e-9;
      drawn = (i ? model_low.q_vdd : model_high.q_vdd) - q_start[i];
      returned = (i ? model_low.q_returned : model_high.q_returned) - r_start[i];
      $display("vth_v = %0.3f: i_supply_ua = %0.4f, i_net_ua = %0.4f", i ? V_LOW : V_HIGH,
               drawn / span * 1e6, (drawn - returned) / span * 1e6);
    end
    $display("awake_pct = %0.3f", 100.0 * t_awake / ($realtime - t_start));
    $display("ready_missing = %0d", missing);
    if (missing > 0) $fatal(1, "READY missing in %0d wake-ups", missing);
    $finish;
  end

endmodule
