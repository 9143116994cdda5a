// Model run of the wake-up at 10 uA into 100 pF, then of the supply current with no load.
`timescale 1ns / 1ps

module model_wakeup;

  localparam real T_RELEASE = 525.5;   // ns, PD crossing, 25 ns after a rising clock edge
  localparam real T_LIMIT   = 20000.0; // ns, a wake-up longer than this is a failure
  localparam real T_QUIET   = 500000.0;
  localparam real V_BAND    = 2.85;
  localparam int  SKIPPED   = 2;       // transfers after the first high decision
  localparam int  COUNTED   = 6;

  logic clk, pd;
  real  iload;
  real  vref = 1.2;                    // V, reference pin
  logic sclk, high;
  real  vout;

  alfpump_model #(
`include "alfpump_params.svh"
  ) dut (.clk, .pd, .iload, .vref, .sclk, .high, .vout);

  // CLOCK
  // Rising crossings at 0.5 ns and every 100 ns after, as the transistor bench's clock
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

  real t_band, q_from, t_from;

  initial begin
    pd = 1'b1;
    iload = 10e-6;
    #(T_RELEASE) pd = 1'b0;

    // WAKE-UP
    fork
      wait (vout >= V_BAND);
      #(T_LIMIT);
    join_any
    disable fork;
    if (vout < V_BAND) begin
      $display("model error: no wake-up within %0.1f us", T_LIMIT / 1000.0);
      $fatal(1);
    end
    t_band = $realtime;
    $display("wakeup_model_us = %0.4f", (t_band - T_RELEASE) / 1000.0);
    $display("transfers_wakeup = %0d", dut.transfers);

    // QUIESCENT CURRENT
    // From one transfer to a later one, each sampled as its charge is booked,
    // once the output has first reached its threshold with no load
    iload = 0.0;
    fork
      begin
        wait (high);
        repeat (SKIPPED) @(dut.transfers);
        q_from = dut.q_vdd;
        t_from = $realtime;
        repeat (COUNTED) @(dut.transfers);
        $display("iq_model_ua = %0.4f", (dut.q_vdd - q_from) / (($realtime - t_from) * 1e-9) * 1e6);
        $finish;
      end
      begin
        #(T_QUIET);
        $display("model error: fewer than %0d transfers in %0.1f us with no load", SKIPPED + COUNTED, T_QUIET / 1000.0);
        $fatal(1);
      end
    join
  end

endmodule
