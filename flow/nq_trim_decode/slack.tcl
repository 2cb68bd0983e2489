# ==============================================================================
# slack.tcl  routed decoder's worst slack at one corner
# ==============================================================================

set corner  $::env(CORNER)
set results $::env(RESULTS)
set libs    $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules   $::env(PDK_ROOT)/sky130A/libs.tech/openlane

# ------------------------------------------------------------------------------
# Corner views
# ------------------------------------------------------------------------------

array set liberty {
  slow sky130_fd_sc_hd__ss_100C_1v60.lib
  fast sky130_fd_sc_hd__ff_n40C_1v95.lib
}
array set extraction {
  slow rules.openrcx.sky130A.max.calibre
  fast rules.openrcx.sky130A.min.calibre
}
if {![info exists liberty($corner)]} {
  error "unknown corner $corner"
}

# ------------------------------------------------------------------------------
# Routed design
# ------------------------------------------------------------------------------

read_db      $results/6_final.odb
read_liberty $libs/$liberty($corner)
read_sdc     $::env(SDC)

define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $rules/$extraction($corner)
write_spef $results/6_final_$corner.spef
read_spef  $results/6_final_$corner.spef

# ------------------------------------------------------------------------------
# Derate and report
# ------------------------------------------------------------------------------

set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4

puts "== $corner setup"
report_worst_slack -max -digits 4
puts "== $corner hold"
report_worst_slack -min -digits 4
