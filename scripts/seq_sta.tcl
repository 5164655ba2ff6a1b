# Times seq's routed design at one corner (openroad session; scripts/seq_flow.sh sets the env):
# the flow's final ODB, the corner's Liberty alone, the committed SDC (5 % derate), the flow's
# OpenRCX SPEF, clocks propagated. Prints the corner's figures as `name = number` for
# scripts/seq_flow_figures.py.
foreach v {SEQ_ODB SEQ_SPEF SEQ_SDC SEQ_LIB SEQ_CORNER} {
  if { ![info exists ::env($v)] || ![file exists $::env($v)] && $v ne "SEQ_CORNER" } {
    puts "seq_sta: $v missing"
    exit 1
  }
}
set corner $::env(SEQ_CORNER)
read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# For the log: unconstrained endpoints or unclocked registers would leave the slacks short of
# the design.
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
report_parasitic_annotation
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Worst slack over every check of each kind, in the Liberty's unit (ns).
puts "setup_slack_${corner}_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_${corner}_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
