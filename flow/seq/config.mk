# seq through the kit's stock OpenROAD-flow-scripts (platform ihp-sg13g2).
# Run from the project root by flow/run.py:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/seq/config.mk \
#        WORK_HOME=build/flow/main SYNTH_NETLIST_FILES=build/flow/main/seq_netlist.v
# Every output (results, logs, reports, objects) lands under WORK_HOME.

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

# The gate netlist laid out is the one the project simulates: flow/run.py writes the
# seq subcircuit of $SIGNOFF_NETLIST (or of build/seq/seq.spice, from `make seq`:
# synth/seq.tcl on rtl/seq.sv) as structural Verilog, and the flow starts from it
# in place of its own synthesis. The RTL stays named for the flow's dependencies,
# and read with slang (SystemVerilog: typedef enum, unique case) if the netlist is
# not given. The netlist holds the kit clock gate sg13g2_lgcp_1, which the platform
# lists as dont_use: that keeps the resizer from adding or resizing one, not from
# placing the instance the netlist names.
export SYNTH_NETLIST_FILES ?= $(WORK_HOME)/seq_netlist.v
export VERILOG_FILES        = rtl/seq.sv
export SYNTH_HDL_FRONTEND   = slang
export SDC_FILE             = flow/seq/constraint.sdc

# Repair and time both corners, not the typical one alone (signoff help closing,
# "every kit"): the flow's last slack then lands within ~25 ps of a one-corner STA.
# The kit's own Liberty (revision 0.1.4), the views flow/run.py times with; the
# platform's copies are revision 0.1.3, with other pin capacitance ranges.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold repaired to 0.1 ns above zero and setup to 0.2 ns: the flow repairs on
# estimated parasitics, and its last slack differs from the one-corner timing on
# the routed SPEF by up to ~25 ps (signoff help closing).
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Floorplan: 31 cells in the netlist. The platform's grid puts TopMetal2 straps at
# a 75.6 um pitch from 13.6 um, which needs a core wider than ~54 um (PDN-0185 at
# 26% utilisation, a 52.9 um core): 20% gives 58.9 um, and a 93.9 um die with
# the platform's 17.5 um ring margin.
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.60

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1-Metal5) and a
# global-route layer adjustment of 0.3 (signoff help closing, ihp-sg13g2).
export MAKE_TRACKS   = flow/seq/make_tracks.tcl
export FASTROUTE_TCL = flow/seq/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the tree, so at most 8 sinks a
# cluster, and a root buffer every 100 um (50-200 served, signoff help closing).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler cells only, no decap cells (signoff help closing, ihp-sg13g2).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No metal density fill in the block: density is met where the block sits in the IP.
export USE_FILL = 0
