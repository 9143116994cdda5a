.include alfpump_doubler.spice
.include alfpump_clkdrv.spice
.include alfpump_phase.spice
.include alfpump_cmp.spice
.include alfpump_divider.spice
.include alfpump_pdsw.spice
.include alfpump_suptap.spice
.include ../build/sequencer/alfpump_sequencer.spice

* MACRO
* The sequencer is the synthesised netlist of the kit's cells, so its supply
* current counts in the macro's own.
.subckt alfpump VDD VSS VOUT CLK VREF PD READY
XCORE VDD VSS VOUT CLK VREF PD SCLK HIGHQ alfpump_core
XSEQ VDD VSS SCLK PD HIGHQ READY alfpump_sequencer
.ends alfpump

* ANALOG CORE
* Every block but the sequencer, which a bench may run in Icarus on SCLK and HIGHQ
.subckt alfpump_core VDD VSS VOUT CLK VREF PD SCLK HIGHQ

* CONTROL
XPHASE VDD VSS CLK PD OUTP OUTN OUTNL EV PH ARM1 ARM1B RUN KICKB SEEN SEENB SCLK HIGHQ alfpump_phase
XCMP VDD VSS FB VREF EV OUTP OUTN alfpump_cmp

* KICK LEVEL
* A second comparator decides on each low decision whether VOUT is under 1.455 VDD,
* where a toggle without the kick would forward-bias a transfer switch junction
XLVL VDD VSS FB VSUP OUTN OUTPL OUTNL alfpump_cmp
XSUP VDD VSS VSUP alfpump_suptap

* POWER STAGE
XDRV VDD VSS PH PD RUN KICKB BA BB KA KB alfpump_clkdrv
XPUMP VDD VSS VOUT BA BB KA KB alfpump_doubler

* FEEDBACK
XDIV VOUT VSS FB DIVOFF alfpump_divider
XPDSW VDD VSS VOUT ARM1 ARM1B SEEN SEENB DIVOFF alfpump_pdsw

* REFERENCE DECOUPLING
* Equal to the divider's capacitance on FB, so a comparator kick stays common-mode
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* WIRE ESTIMATES
CWFB FB VSS 5f
CWREF VREF VSS 5f
CWEV EV VSS 8f
CWPH PH VSS 5f
CWVSUP VSUP VSS 5f
CWOUTN OUTN VSS 3f ; runs to the level comparator
CWOUTNL OUTNL VSS 2f
.ends alfpump_core
