# Make runs in the stock flow's folder, so every path is absolute
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = alfpump_sequencer
export DESIGN_NICKNAME = alfpump_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/alfpump_sequencer.sv
export SDC_FILE = $(PROJECT_DIR)/flow/alfpump_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# The stock grid needs room for its met5 straps, so the die is 100 um square
# although four flops would fit in a tenth of it.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90
export PLACE_DENSITY = 0.30

# CORNERS
# Both corners are cold. Among the kit's ss and ff libraries a flop's clock to
# output is longest at ss and -40 C and shortest at ff and -40 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# LEAKAGE
# Every cell leaks in power-down, and the sequencer's share there is 40 nA.
# Left alone, the flow added three clkbuf_16 to the tree and a delay buffer on
# each port, about 150 nW in the kit's fast library at 100 C. The ports are
# wired to the phase block next to it, so they go unbuffered, and the tree
# gets the smallest clock buffer.
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1
