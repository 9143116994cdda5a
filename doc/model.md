# Real-number model

The model in `model/alfpump_model.sv` is a timed SystemVerilog model of the macro for Icarus (`iverilog -g2012`). It follows the rail through pulse skipping, load steps, power-down and wake-up, and books the charge that each event takes from VDD. It has the ports of the analog core as the sequencer sees them, so the sequencer's bench and our own runs put the RTL sequencer beside it.

| Port | Direction | Type | Function |
|---|---|---|---|
| `clk` | input | logic | CLK pin, 10 MHz |
| `pd` | input | logic | PD pin, active high |
| `iload` | input | real | Load current on VOUT, in amperes |
| `vref` | input | real | VREF pin, in volts |
| `sclk` | output | logic | Sequencer clock: the inverse of `clk`, held high while `pd` |
| `high` | output | logic | The phase block's HIGHQ: low from PD until a low decision has been seen, then the decision of each edge |
| `vout` | output | real | VOUT in volts, held at VDD while `pd` and until the first low decision |

## Equations

The rail is one capacitor. Between events the model integrates

    C_RAIL dVOUT/dt = i_transfer - iload - VOUT / R_DIV

in steps of T_STEP (1 ns) while PD is low. In power-down VOUT is VDD, and the charge of the rail above VDD goes back to the supply through the PD switch at PD entry. After PD release the switch stays on until the first low decision, so VOUT stays at VDD and the load, the divider and I_LEAK are drawn from the supply through it.

Each charge switch of the doubler is gated by the opposite top plate, which ends a transfer near VOUT. Below VDD + V_TN the switch cannot pull its flying capacitor up to VDD, so the precharge is

    v_pre = min(VDD, VOUT - V_TN - K_TN (VOUT - VDD))

and the charge of one transfer into a held output is

    q_held = C_EFF (v_pre + VDD - V_DROP - VOUT)

A real rail rises while it takes the charge, so the transfer is shared between the flying capacitor and the rail:

    q = q_held / (1 + C_EFF / C_RAIL)

The charge arrives as q (1 - exp(-(t - T_TOGGLE) / TAU_TRANSFER)) after the clock edge.

The comparator decides on both clock edges. T_DECIDE after an edge it compares RATIO VOUT with vref + OFFSET. A run that sets V_THRESHOLD compares RATIO VOUT with RATIO V_THRESHOLD + vref - VREF instead, so the threshold still follows a reference that is late. T_HIGH after the edge the model updates its low-seen flag and HIGH, and a low decision toggles the pump T_TOGGLE after the edge. A decision, its HIGH and its toggle are dropped if PD rises in between.

HIGH is the phase block's HIGHQ, a high decision once a low one has been seen since PD. A reference that is late at release gives high decisions that raise nothing. The first low decision sets the flag and releases the PD switch. RUN follows on the RUN_RISES-th rising clock edge after it (two, as the phase bench's `run_edges` rows hold), and only low decisions from that edge on toggle the pump. RUN rises just after its edge, so the decision of that edge toggles already.

After PD release the arming chain lets the first decision through on the first edge that follows a falling clock edge. Released while CLK is low, that is the third edge; released while CLK is high, the second. The transistor runs show both: the decision deck releases PD with CLK low and sees the first EV on the third edge, and the whole-circuit wake-up releases it with CLK high and sees the first toggle 10 ns after the second edge.

Supply charge is booked as follows:

- Q_PHASE on every clock edge while PD is low, for the phase logic.
- Q_CMP for every decision, for the comparator.
- 2 q + Q_OVERHEAD for every toggle, for the doubler and its drivers.
- I_LEAK while running and I_PD in power-down.

## Parameters

The model's defaults are the typical values below. The bench writes each corner's set as `alfpump_params.svh`, a list of named parameter values that a bench includes in the model's parameter list.

| Parameter | Meaning | tt | ss_cold_lowrc | Taken from |
|---|---|---|---|---|
| VDD | Supply | 1.8 V | 1.62 V | Corner |
| C_RAIL | Rail capacitor | 100.1 pF | 89.0 pF | MIM rail of the whole-circuit benches, charged by 1 uA |
| C_EFF | Flying capacitance seen by the headroom | 6.19 pF | 6.05 pF | Charge at 2.9 and 3.1 V |
| V_DROP | Headroom lost in the switches and plate edges | 58 mV | 86 mV | Charge at 2.9 V |
| V_TN | Charge switch threshold at VOUT = VDD | 0.910 V | 1.097 V | Charge at 1.9 V |
| K_TN | Threshold rise per volt of VOUT | 0.071 | 0.053 | Charge at 1.9 and 2.5 V |
| TAU_TRANSFER | Transfer time constant | 8.73 ns | 8.76 ns | 50% and 90% of one transfer |
| T_TOGGLE | Clock edge to start of transfer | 10.10 ns | 11.85 ns | Same transfer |
| RATIO | Divider ratio | 0.3999 | 0.3999 | FB over VOUT, resistor ratio |
| OFFSET | Comparator offset at FB | -1.05 mV | -0.98 mV | Threshold ramp |
| T_DECIDE | Clock edge to EV | 1.10 ns | 1.75 ns | Decision deck |
| T_HIGH | Clock edge to HIGHQ, mean of both senses | 2.09 ns | 3.37 ns | Decision deck |
| ARM_FALLS | Falling edges that arm the chain | 1 | 1 | First EV after PD release |
| RUN_RISES | Rising edges from the first low decision to RUN | 2 | 2 | The phase logic's design, held by the phase bench |
| Q_CMP | Comparator charge a decision | 46.9 fC | 40.9 fC | High decisions, own supply |
| Q_PHASE | Phase logic charge an edge | 89.3 fC | 72.6 fC | High decisions, own supply |
| Q_OVERHEAD | Toggle charge beyond 2 q | 0.46 pC | 0.48 pC | Low decisions, stage supply |
| R_DIV | Divider resistance | 12.0 Mohm | 10.2 Mohm | Divider current at 3.05 V |
| I_LEAK | Drivers and doubler between toggles | 2.5 nA | 0.04 nA | High decisions, stage supply |
| I_PD | Power-down current | 64 nA | 64 nA | Not simulated here |

I_PD is the power-down figure of the whole circuit at ff_hot (the README's results table), used as a bound at every corner. A 0.2 us power-down window after a run still carried over 1 uA of settling current from the stage supply, so a short transient cannot give the leakage itself.

## Extraction

The `model` bench (`signoff/include/model.toml`) runs `benches/model.py` once at tt. It copies three decks from `benches/` into its run folder, replaces their cell includes with the corner's header and netlist, and runs them with ngspice, two at a time:

- `model_pump.sp` holds VOUT with a source at 1.9, 2.5, 2.9 and 3.1 V, and at 2.2 V with VDD 10% high, each behind its own clock drivers and doubler with PH toggling every 50 ns and the well kick running as in wake-up. It takes the charge of eight transfers into each source after four settling toggles, and the capacitance of the MIM rail that the whole-circuit benches use.
- `model_phase.sp` has the phase logic, comparator, level comparator with its supply tap, drivers, doubler and divider, each on a supply of its own (the level comparator and the tap on the stage's), with VOUT held by a source and the divider connected from the operating point on. VOUT sits 50 mV under the threshold from release, so that the first low decision releases the pump, over it for one decision, which clears the kick, under it for the toggles, over it for the quiescent charge, and then ramps from 2.94 to 3.06 V in 3.75 mV a decision. The deck gives the charge per edge and per decision, the idle stage current, the divider ratio and current, the charge, shape and overhead of four toggles, the delays of EV, HIGHQ and the comparator, and the threshold at the first high decision of the ramp.
- `model_wakeup.sp` is the whole analog core released from PD at 10 uA into the 100 pF MIM rail, with `.options reltol=1e-4`, a 0.4 ns maximum step and the divider string started at 0 V. It stops when VOUT passes 2.9 V.

The script fits the charge equation: C_EFF and V_DROP from the two points above the knee, V_TN and K_TN from the two below it. It checks the fit at the high-supply point and prints the worst error as `q_fit_error_pct`. It then writes the parameters, compiles the model with `benches/model_wakeup.sv`, runs the same wake-up (PD released 25 ns after a rising clock edge, 10 uA, with C_RAIL from the deck), lets the load fall to zero, and takes the supply current over six transfers after the first high decision. It exits non-zero if a deck, a measure, the compile or the model run fails.

The measurements live in `benches/model_pump.inc`, `model_phase.inc` and `model_wakeup.inc`. `python3 tests/run_measures.py` (`make unit`) runs them on known waveforms in `tests/cases/model_*.sp`, six cases, three of which must fail for a missing input.

## Results at typical

Command: `signoff sim signoff/alfpump.toml model --corner tt --samples 0`, on the tree with the second control (low seen, RUN and the level-armed kick, `doc/notes/control-second-version.md`). The figures of the first control with the same 5.9 pF doubler are in brackets.

| Figure | Value |
|---|---|
| `wakeup_transistor_us` | 1.491 (1.291) |
| `wakeup_model_us` | 1.587 (1.345) |
| `wakeup_error_pct` (row `model_wakeup`, at most 15%) | 6.45 (4.20) |
| `threshold_v` (row `model_threshold`, 2.9875 to 3.0125 V) | 3.002 (2.998) |
| `cmp_offset_mv` | 0.25 (-1.05) |
| `q_transfer_1v9_pc`, `2v5`, `2v9`, `3v1` | 5.086, 4.835, 3.949, 2.710 (5.105, 4.842, 3.975, 2.737) |
| `q_transfer_vddhigh_pc` (2.2 V, 1.98 V supply) | 6.163 (6.163) |
| `q_fit_error_pct` | 0.20 (0.05) |
| `q_transfer_2v95_pc` (decision deck) | 3.694 (3.720) |
| `q_overhead_pc` | 0.522 (0.46) |
| `i_leak_na` | 31.5 (2.5) |
| `cmp_delay_ns` at the threshold | 0.99 (1.08) |
| `high_fall_ns`, `high_rise_ns` | 2.21, 2.29 (1.90, 2.28) |
| `iq_model_ua`, no load | 3.31 (3.27) |

Both wake-ups are about 200 ns longer than with the first control. The first decision now only sets the low-seen flag, and the pump starts on the second rising edge after it. The model reaches 2.85 V 96 ns after the transistors, about two transfers, where it was one transfer behind before. We have not traced the second one.

The decision deck now holds the level comparator and the supply tap on the stage supply, so both land in the stage's figures. The tap draws about 19 nA at 1.8 V, most of the 29 nA rise in the idle current, and we take the rest to be the level comparator in reset. The level comparator decides on every low decision, and we take that to be most of the 0.06 pC rise in the overhead a toggle. Neither share was simulated on its own. The threshold moved up by 4 mV, within its row. The level comparator's input device loads FB and kicks it on each low decision, and we have not separated the two.

HIGHQ moves 2.2 to 2.3 ns after the clock edge at tt in this deck, measured on the CLK pin. The phase bench measures it from GCLKB, the sequencer's clock, at 1.02 to 1.28 ns at ff_hot and 2.18 to 3.02 ns at ss_cold. The sequencer's constraints take 0.5 ns as the minimum and 8 ns as the maximum (`flow/alfpump_sequencer.sdc`). The first constraints of 3 to 15 ns did not hold the early side (`doc/notes/high-timing-window.md`).

The records below come from the first control and were not rerun with the second.

At ss_cold_lowrc the same bench (`signoff sim signoff/crossings/alfpump_model_corners.toml model --corner ss_cold_lowrc`, `make model-params`) gave 3.040 us for the transistors against 3.193 us for the model with the 5.9 pF doubler, an error of 5.0%, with a fit error of 3.1% at the high-supply point. With the 5 pF doubler it gave 3.887 us against 4.044 us, an error of 4.0%. The first run at that corner took the rail as 100 pF and gave 15.6%. The MIM rail is 89 pF there, and the model now takes the rail's capacitance from the deck.

## Load sweep at slow and cold

`benches/model_sweep.sv` runs two models with two RTL sequencers from `rtl/alfpump_sequencer.sv`, one with the threshold at 3.055 V and one at 2.945 V, the 3 sigma limits. The parameters are those of ss_cold_lowrc (1.62 V, -40 C, low MIM and resistors). The load steps from 0 to 10 uA by 0.1 uA. Each step is a release 25 ns after a rising clock edge, after 1 us of power-down, and lasts 25 us. Every decision from READY to the end of the run is sorted by edge.

    signoff sim signoff/crossings/alfpump_model_corners.toml model --corner ss_cold_lowrc
    iverilog -g2012 -I build/signoff/alfpump_model_corners.sim.model/spec/model/ss_cold_lowrc \
        -o build/model/ss_cold_lowrc/sweep.vvp model/alfpump_model.sv rtl/alfpump_sequencer.sv benches/model_sweep.sv
    vvp -n build/model/ss_cold_lowrc/sweep.vvp

With the 5.9 pF doubler (`make model-params model-sweep`) the run ends with `ready_missing = 0` and `one_edge_highs = 5`.

| Threshold | Loads with READY | READY after PD release | Loads without READY |
|---|---|---|---|
| 2.945 V | 0 to 10 uA, all 101 | 2.9 to 3.7 us | none |
| 3.055 V | 0 to 10 uA, all 101 | 3.4 to 5.7 us | none |

With the 5 pF doubler READY came at all 101 loads with the threshold low, and with the threshold high only up to 8.4 uA. Above that the rail settled below 3.055 V, because the pump delivered less than the load and the divider take. A scratch run of two held-output sites at 3.055 V gave 9.51 uA with the well kick on, as it is from PD release to the first high decision, which left about 8.7 uA for the load after the rail's share of each transfer and the divider's 0.3 uA. The 5.9 pF doubler gives 12.77 uA flat out there in the crossing row `doubler_strength_lowcap`.

At some loads all high decisions after READY land on one edge, and a sequencer that sampled one edge alone would miss half of them or all. The sequencer samples both edges, and READY came at each of these loads.

| Threshold | Load | Highs on rising edges | Highs on falling edges |
|---|---|---|---|
| 3.055 V | 5.4 uA | 0 | 208 |
| 3.055 V | 5.5 uA | 0 | 208 |
| 3.055 V | 8.4 uA | 0 | 100 |
| 3.055 V | 9.4 uA | 0 | 65 |
| 3.055 V | 9.9 uA | 0 | 48 |

## Duty-cycled runs

`benches/model_duty.sv` wakes the same pair every millisecond for ten cycles. Each wake-up is held until both models have READY, or 25 us, then for 10 us of use at the load, and then PD rises until the next millisecond. The supply current is averaged over the ten whole periods. The net figure subtracts the rail's charge that the PD switch returns to VDD, which a supply that cannot sink current does not recover.

    iverilog -g2012 -Pmodel_duty.I_LOAD=10e-6 -I build/signoff/alfpump_model_corners.sim.model/spec/model/ss_cold_lowrc \
        -o build/model/ss_cold_lowrc/duty.vvp model/alfpump_model.sv rtl/alfpump_sequencer.sv benches/model_duty.sv
    vvp -n build/model/ss_cold_lowrc/duty.vvp

| Corner | Load | Threshold | READY after release | VOUT at READY | Lowest VOUT in use | Supply current | Net of return |
|---|---|---|---|---|---|---|---|
| ss_cold_lowrc | 10 uA | 3.055 V | 5.725 us every cycle | 3.0508 V | 3.0485 V | 0.818 uA | 0.690 uA |
| ss_cold_lowrc | 10 uA | 2.945 V | 3.725 us every cycle | 2.9439 V | 2.9384 V | 0.744 uA | 0.625 uA |
| ss_cold_lowrc | 1 uA | 3.055 V | 3.525 us every cycle | 3.0556 V | 3.0542 V | 0.428 uA | 0.301 uA |
| ss_cold_lowrc | 1 uA | 2.945 V | 2.925 us every cycle | 2.9518 V | 2.9442 V | 0.397 uA | 0.279 uA |
| tt | 10 uA | 3.055 V | 1.825 us every cycle | 3.0548 V | 3.0491 V | 0.622 uA | 0.496 uA |
| tt | 10 uA | 2.945 V | 1.625 us every cycle | 2.9489 V | 2.9395 V | 0.596 uA | 0.480 uA |

These runs used the parameters of the 5.9 pF doubler (`make model-duty MODEL_LOAD=10e-6` and `MODEL_LOAD=1e-6`). The tt rows used the parameter set of the tt bench run above (`make model-duty MODEL_CORNER=tt MODEL_PARAMS=build/signoff/alfpump.sim.model/spec/model/tt`). The cycles repeat exactly, since the model has no noise and each cycle starts from power-down at the same clock phase. I_PD contributes 64 nA to every figure.

With the 5 pF doubler, at 10 uA with the threshold high at ss_cold_lowrc, every cycle failed for the reason of the sweep and stayed awake for 35 us, at 1.437 uA of supply current.

## Open points

- The charge per transfer is taken with the well kick on, the wake-up condition. In regulation the kick is off, and at ss_cold_lowrc that gave about 5% more charge at 3.055 V with the 5 pF doubler, so the model is slightly pessimistic in regulation.
- Between the knee and 2 VDD at ss_cold_lowrc the fit is a line through two points, and the high-supply point sits 3.1% off it.
- I_PD is a bound, not a simulated figure at each corner. It predates the supply tap, which stays connected in power-down.
- The level-armed kick is not modelled. Its charge is in Q_OVERHEAD, and the charge per transfer is taken with the kick on.
- Decisions have no noise and no mismatch. The 3 sigma thresholds stand in for the mismatch.
