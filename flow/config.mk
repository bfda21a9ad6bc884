# paths count from this folder
LISDRA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(LISDRA_FLOW)/../rtl/sinc3.sv
# slang, not read_verilog: Yosys's own frontend keeps the port word signed in the netlist,
# and OpenSTA's Verilog reader stops on 'output signed [21:0] word'
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(LISDRA_FLOW)/sinc3.sdc
# ORFS unsets SDC_FILE before clock tree synthesis; post_cts.tcl reads it under this name
export LISDRA_SDC    = $(SDC_FILE)

# Repair against both ends of VDDH (1.08 V at 125 C, 1.32 V at -40 C), with some hold margin
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# 128 kHz leaves microseconds of slack: synthesis aims at area
export ABC_AREA = 1

# Floorplan: about 30,000 um2 of cells; the platform's 17.5 um margin holds the power ring
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65

# The platform's tracks miss the cells' 0.48 x 0.42 grid; the stock layer adjustment
# of 0.05 leaves the global router too optimistic
export MAKE_TRACKS   = $(LISDRA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(LISDRA_FLOW)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too: small leaf clusters, and
# buffers along the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the built tree: the SDC is read again after CTS, then timing is repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LISDRA_FLOW)/post_cts.tcl

# Fillers only, no decaps; placed before detailed routing, so its report covers them
export FILL_CELLS           = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(LISDRA_FLOW)/fill.tcl
