# worst setup and hold slack of the routed sequencer at each of the flow's
# corners, from the flow's database and extraction with the committed SDC
# (and its 5 % derate) read again. Run by scripts/seq_flow.sh with
# BINDR_ROOT and BINDR_RESULTS (the flow's results folder) set.
set results $::env(BINDR_RESULTS)
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

define_corners slow fast
read_liberty -corner slow $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(BINDR_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
# the platform has one set of extraction rules, so both corners take its SPEF
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

foreach corner {slow fast} {
  foreach {check min_max} {setup max hold min} {
    set slack [sta::worst_slack -corner $corner -$min_max]
    puts [format "corner %s %s_slack %.4f" $corner $check $slack]
  }
}
# the paths behind the figures, for the log
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
