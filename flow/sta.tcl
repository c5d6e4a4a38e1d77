foreach name {STA_LIB STA_ODB STA_SDC STA_SPEF} {
  if { ![info exists ::env($name)] || ![file readable $::env($name)] } {
    puts stderr "sta: $name is unset or unreadable"
    exit 1
  }
}

# DESIGN
# One Liberty corner in the session, as at sign-off. The SPEF is the flow's own extraction of the
# routed block, with one RC set for both corners.
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# CHECKS
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
