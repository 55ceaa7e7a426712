# ORFS design configuration of the wake-up sequencer, read by scripts/seq_flow.sh
# through the stock flow in $(FLOW_HOME) with the ihp-sg13g2 platform.
# BINDR_ROOT is the project's root, set by the script.

export DESIGN_NAME     = bindr_seq
export DESIGN_NICKNAME = bindr_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BINDR_ROOT)/rtl/bindr_seq.sv
export SDC_FILE      = $(BINDR_ROOT)/flow/constraint.sdc
# read_slang is built into this Yosys
export SYNTH_HDL_FRONTEND = slang

# Liberty of the kit's sg13g2_stdcell (revision 0.1.4), newer than the
# platform's copies (0.1.3); the LEF and GDS stay the platform's. The flow
# repairs and times both corners at once.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# a 100 um core for about fifty cells: the platform's ring (two 5 um rails,
# 2 um apart, 4.5 um off the core) sits in the 17.5 um margin around it
export DIE_AREA  = 0 0 135 135
export CORE_AREA = 17.5 17.5 117.5 117.5
export PLACE_DENSITY = 0.3

# hold is repaired to 0.1 ns above the 5 % derate of the SDC, so that the
# routed wires that the flow estimates short still leave hold positive
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8 at most, and
# a buffer every 100 um from the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid (0.48 um sites, 3.78 um rows of 9 x 0.42 um)
# and a lighter layer adjustment than the platform's
export MAKE_TRACKS   = $(BINDR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BINDR_ROOT)/flow/fastroute.tcl

# fillers without decap, placed before detailed routing so that the router
# sees them (flow/pre_route.tcl); the flow's own filler step then has nothing to do
export FILL_CELLS =
export BINDR_FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BINDR_ROOT)/flow/pre_route.tcl
