.include alfpump_doubler.spice
.include alfpump_clkdrv.spice
.include alfpump_phase.spice
.include alfpump_cmp.spice
.include alfpump_divider.spice
.include alfpump_pdsw.spice
.include ../build/sequencer/alfpump_sequencer.spice

* MACRO
* The sequencer is the synthesised netlist of the kit's cells, so its supply
* current counts in the macro's own.
.subckt alfpump VDD VSS VOUT CLK VREF PD READY
XCORE VDD VSS VOUT CLK VREF PD SCLK HIGH alfpump_core
XSEQ VDD VSS SCLK PD HIGH READY alfpump_sequencer
.ends alfpump

* ANALOG CORE
* Every block but the sequencer, which a bench may run in Icarus on SCLK and HIGH
.subckt alfpump_core VDD VSS VOUT CLK VREF PD SCLK HIGH

* CONTROL
XPHASE VDD VSS CLK PD OUTP OUTN EV PH ARMED KICKB SCLK HIGH alfpump_phase
XCMP VDD VSS FB VREF EV OUTP OUTN alfpump_cmp

* POWER STAGE
XDRV VDD VSS PH PD ARMED KICKB BA BB KA KB alfpump_clkdrv
XPUMP VDD VSS VOUT BA BB KA KB alfpump_doubler

* FEEDBACK
XDIV VOUT VSS FB DIVOFF alfpump_divider
XPDSW VDD VSS VOUT PD DIVOFF alfpump_pdsw

* REFERENCE DECOUPLING
* Equal to the divider's capacitance on FB, so a comparator kick stays common-mode
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* WIRE ESTIMATES
CWFB FB VSS 5f
CWREF VREF VSS 5f
CWEV EV VSS 8f
CWPH PH VSS 5f
.ends alfpump_core
