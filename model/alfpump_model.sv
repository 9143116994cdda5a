// Timed real-number model of the regulated charge pump: pulse skipping, load and wake-up.
`timescale 1ns / 1ps

module alfpump_model #(
    // SUPPLY AND RAIL
    parameter real VDD          = 1.8,       // V
    parameter real C_RAIL       = 100e-12,   // F, outside the macro

    // CHARGE PER TRANSFER
    parameter real C_EFF        = 6.19e-12,  // F, flying capacitor as the headroom sees it
    parameter real V_TN         = 0.910,     // V, charge switch threshold at VOUT = VDD
    parameter real K_TN         = 0.071,     // threshold rise per volt of VOUT
    parameter real V_DROP       = 0.058,     // V, lost across the switches and plate edges
    parameter real TAU_TRANSFER = 8.7,       // ns
    parameter real T_TOGGLE     = 10.1,      // ns, clock edge to start of transfer

    // COMPARATOR AND DIVIDER
    parameter real RATIO        = 0.3999,
    parameter real VREF         = 1.2,       // V, nominal reference
    parameter real OFFSET       = -1.05e-3,  // V at FB, positive raises the threshold
    parameter real V_THRESHOLD  = 0.0,       // V at VOUT with VREF, replaces (vref + OFFSET) / RATIO if set
    parameter real T_DECIDE     = 1.1,       // ns, clock edge to EV
    parameter real T_HIGH       = 2.1,       // ns, clock edge to HIGH
    parameter int  ARM_FALLS    = 1,         // falling clock edges that arm the chain
    parameter int  RUN_RISES    = 2,         // rising clock edges from the first low decision to RUN

    // QUIESCENT CHARGE AND CURRENT
    parameter real Q_CMP        = 47e-15,    // C from VDD a decision
    parameter real Q_PHASE      = 89e-15,    // C from VDD a clock edge
    parameter real Q_OVERHEAD   = 0.46e-12,  // C from VDD a toggle beyond twice the transfer
    parameter real R_DIV        = 12.0e6,    // ohm, VOUT to ground
    parameter real I_LEAK       = 2.5e-9,    // A from VDD while running
    parameter real I_PD         = 64e-9,     // A from VDD in power-down

    parameter real T_STEP       = 1.0        // ns, rail update while running
) (
    input  logic clk,
    input  logic pd,
    input  real  iload,
    input  real  vref,
    output logic sclk,
    output logic high,
    output real  vout
);

  real  t_last;                // ns, time of the last rail update
  real  q_pending;             // C still to move from the flying capacitor
  real  q_vdd;                 // C drawn from VDD since time zero
  real  q_returned;            // C handed back to VDD by the PD switch
  logic running;               // PD low at the last rail update
  logic armed;
  logic seen;                  // a low decision since PD, releases the PD switch
  logic run;                   // pump released, RUN_RISES rising edges after seen
  int   rises;                 // rising clock edges since seen
  int   falls;                 // falling clock edges since PD release
  int   epoch;                 // counts edges and PD, voids stale decisions
  int   transfers;
  int   decisions;

  // CHARGE PER TRANSFER
  // Each charge switch is gated by the opposite top plate, which ends near VOUT,
  // so below the knee the flying capacitor is precharged only to VOUT less a
  // threshold. The rail rises while it takes the charge, which shares the
  // transfer between the flying capacitor and the rail.
  function automatic real q_transfer(input real v, input real supply);
    real precharge, q_held;
    precharge = v - V_TN - K_TN * (v - supply);
    if (precharge > supply) precharge = supply;
    q_held = C_EFF * (precharge + supply - V_DROP - v);
    if (q_held < 0.0) q_held = 0.0;
    return q_held / (1.0 + C_EFF / C_RAIL);
  endfunction

  // THRESHOLD
  // A set threshold moves with the reference's departure from VREF
  function automatic real fb_trip();
    return (V_THRESHOLD > 0.0) ? RATIO * V_THRESHOLD + vref - VREF : vref + OFFSET;
  endfunction

  // RAIL
  // Until the first low decision the PD switch holds the rail at VDD, and the
  // load and the divider draw from the supply through it.
  task automatic advance();
    real dt, dq;
    dt = ($realtime - t_last) * 1e-9;
    t_last = $realtime;
    if (!running) begin
      q_vdd += I_PD * dt;
    end else if (!seen) begin
      vout = VDD;
      q_vdd += (I_LEAK + iload + VDD / R_DIV) * dt;
    end else begin
      dq = q_pending * (1.0 - $exp(-dt * 1e9 / TAU_TRANSFER));
      q_pending -= dq;
      vout += (dq - (iload + vout / R_DIV) * dt) / C_RAIL;
      q_vdd += I_LEAK * dt;
    end
    running = (pd === 1'b0);
  endtask

  initial begin
    t_last = 0.0;
    q_pending = 0.0;
    q_vdd = 0.0;
    q_returned = 0.0;
    running = 1'b0;
    armed = 1'b0;
    seen = 1'b0;
    run = 1'b0;
    rises = 0;
    falls = 0;
    epoch = 0;
    transfers = 0;
    decisions = 0;
    vout = VDD;
    high = 1'b0;
  end

  // SEQUENCER CLOCK
  assign sclk = pd | ~clk;

  // POWER-DOWN
  // The PD switch returns the rail's charge above VDD to the supply
  always @(pd) begin
    advance();
    if (pd) begin
      q_returned += C_RAIL * (vout - VDD);
      vout = VDD;
      q_pending = 0.0;
      high = 1'b0;
      armed = 1'b0;
      seen = 1'b0;
      run = 1'b0;
      rises = 0;
      falls = 0;
      epoch += 1;
    end
  end

  always begin
    wait (!pd);
    #(T_STEP);
    if (!pd) advance();
  end

  // DECISIONS ON BOTH EDGES
  // The arming chain lets the first decision through on the first edge after a
  // falling clock edge, the second or the third edge after PD release. RUN rises
  // just after a rising edge, so the decision of that edge already toggles.
  always @(clk) begin
    if (!pd && (clk === 1'b0 || clk === 1'b1)) begin
      advance();
      epoch += 1;
      q_vdd += Q_PHASE;
      if (clk === 1'b1 && seen && !run) begin
        rises += 1;
        if (rises >= RUN_RISES) run = 1'b1;
      end
      if (armed) decide();
      if (clk === 1'b0) begin
        falls += 1;
        if (falls >= ARM_FALLS) armed = 1'b1;
      end
    end
  end

  // The decision, HIGH and the toggle each wait for their own delay after the
  // edge, and each is dropped if PD or a newer edge has come meanwhile. HIGH is
  // the phase block's HIGHQ, a high decision once a low one has been seen, and
  // a low decision toggles only once RUN is set.
  task automatic decide();
    int mine;
    mine = epoch;
    fork
      begin
        logic decision;
        #(T_DECIDE);
        if (!pd && epoch == mine) begin
          advance();
          decision = (RATIO * vout > fb_trip());
          decisions += 1;
          q_vdd += Q_CMP;
          fork
            begin
              #(T_HIGH - T_DECIDE);
              if (!pd && epoch == mine) begin
                if (!decision && !seen) begin
                  advance();
                  seen = 1'b1;
                end
                high = decision && seen;
              end
            end
            begin
              #(T_TOGGLE - T_DECIDE);
              if (!pd && epoch == mine && !decision && run) toggle();
            end
          join_none
        end
      end
    join_none
  endtask

  task automatic toggle();
    real q;
    advance();
    q = q_transfer(vout, VDD);
    q_pending += q;
    q_vdd += 2.0 * q + Q_OVERHEAD;
    transfers += 1;
  endtask

endmodule
