`timescale 1ns / 1ps

module sequencer_reset;

  logic clk, pd, high;  // every input starts unknown
  logic ready;

  alfpump_sequencer dut (
      .clk  (clk),
      .pd   (pd),
      .high (high),
      .ready(ready)
  );

  int unknown_outputs = 0;
  int failures = 0;
  int samples = 0;

  // OUTPUT CHECK
  task automatic expect_ready(input logic value, input string when);
    samples += 1;
    if (ready === 1'bx || ready === 1'bz) begin
      unknown_outputs += 1;
      $display("UNKNOWN at %0.3f ns: READY is %b %s", $realtime, ready, when);
    end else if (ready !== value) begin
      failures += 1;
      $display("FAIL at %0.3f ns: READY is %b %s", $realtime, ready, when);
    end
  endtask

  logic levels[4] = '{1'b0, 1'b1, 1'bx, 1'bz};

  initial begin
    // Unknown inputs, then PD
    #20;
    pd = 1'b1;
    #5;
    expect_ready(1'b0, "with PD high, clock and HIGH unknown");

    // Clock and HIGH through every level under PD
    foreach (levels[i]) begin
      foreach (levels[j]) begin
        clk = levels[i];
        high = levels[j];
        #5;
        expect_ready(1'b0, $sformatf("with PD high, clock %b, HIGH %b", clk, high));
      end
    end

    // Clock running under PD with HIGH unknown and high
    high = 1'bx;
    repeat (8) begin
      clk = 1'b0;
      #50;
      expect_ready(1'b0, "with PD high, clock low, HIGH unknown");
      clk = 1'b1;
      #50;
      expect_ready(1'b0, "with PD high, clock high, HIGH unknown");
    end
    high = 1'b1;
    repeat (4) begin
      clk = 1'b0;
      #50;
      clk = 1'b1;
      #50;
      expect_ready(1'b0, "with PD high and HIGH high");
    end

    // Release with known inputs and low decisions
    high = 1'b0;
    #10;
    pd = 1'b0;
    repeat (8) begin
      clk = 1'b0;
      #50;
      expect_ready(1'b0, "after release, decisions low, clock low");
      clk = 1'b1;
      #50;
      expect_ready(1'b0, "after release, decisions low, clock high");
    end

    // A high decision sets READY, and PD clears it
    high = 1'b1;
    repeat (4) begin
      clk = 1'b0;
      #50;
      clk = 1'b1;
      #50;
    end
    expect_ready(1'b1, "after a high decision");
    pd = 1'b1;
    #5;
    expect_ready(1'b0, "when PD rose again");

    $display("samples %0d, wrong outputs %0d", samples, failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
