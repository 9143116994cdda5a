// Wake-up sequencer: raises READY on the first regulated decision after PD release.
`timescale 1ns / 1ps

module alfpump_sequencer (
    input  logic clk,    // phase block's gated clock, held high in power-down
    input  logic pd,     // power-down, asynchronous
    input  logic high,   // phase block's HIGHQ, moves 0.5 to 8 ns after each clock edge
    output logic ready
);

  logic release_meta, released;
  logic high_fall;
  logic clk_run;

  // CLOCK STOP
  // The clock is held high once READY is set. READY rises just after a rising
  // edge, while the clock is high, so the gate neither shortens nor adds a pulse.
  assign clk_run = clk | ready;

  // RESET SYNCHRONISER
  always_ff @(posedge clk_run or posedge pd)
    if (pd) {released, release_meta} <= 2'b00;
    else    {released, release_meta} <= {release_meta, 1'b1};

  // DECISIONS ON BOTH EDGES
  // At some loads the decisions alternate, and every high lands on one edge,
  // so the falling edge keeps its own sample.
  always_ff @(negedge clk_run or posedge pd)
    if (pd) high_fall <= 1'b0;
    else    high_fall <= high;

  // READY
  always_ff @(posedge clk_run or posedge pd)
    if (pd)                             ready <= 1'b0;
    else if (released && (high || high_fall)) ready <= 1'b1;

endmodule
