# ----------------------------------------------------------------------------
# sta.tcl    timing, area and power of the routed kitspan_ctrl
# ----------------------------------------------------------------------------
# One corner a session, named in KITSPAN_STA_CORNER with its Liberty files
# in KITSPAN_STA_LIBS, on the routed design in KITSPAN_STA_RESULTS
set corner  $::env(KITSPAN_STA_CORNER)
set libs    $::env(KITSPAN_STA_LIBS)
set results $::env(KITSPAN_STA_RESULTS)
if {[llength $libs] == 0} { error "no Liberty files for corner $corner" }

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
foreach lib $libs {
    read_liberty $lib
}
read_db    $results/6_final.odb
read_sdc   [file dirname [info script]]/constraint.sdc
read_spef  $results/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
puts "corner $corner"
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_checks -path_delay max -fields {slew cap} -digits 1
report_checks -path_delay min -fields {slew cap} -digits 1
report_design_area
report_cell_usage

# In lock fb runs at the reference frequency, so power is taken there, with
# OpenSTA's default activity on the inputs.
create_clock -name fb -period [get_property [get_clocks ref] period] [get_ports fb]
set_propagated_clock [get_clocks fb]
report_power -digits 6
