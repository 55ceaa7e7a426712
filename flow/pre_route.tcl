# fillers of the sequencer's flow, placed before detailed routing so that
# the router's violation count covers them
filler_placement $::env(BINDR_FILL_CELLS)
check_placement -verbose
