foreach name {JALCAR_CHECK JALCAR_RESULTS JALCAR_REPORTS} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    puts stderr "report.tcl: $name is not set"
    exit 1
  }
}
set check $::env(JALCAR_CHECK)
set results $::env(JALCAR_RESULTS)
set reports $::env(JALCAR_REPORTS)

# antennas on the routed design
if { $check == "antenna" } {
  read_db $results/6_final.odb
  check_antennas -report_file $reports/antenna.rpt
  exit 0
}

if { $check == "setup" } {
  set path_delay max
} elseif { $check == "hold" } {
  set path_delay min
} else {
  puts stderr "report.tcl: unknown check $check"
  exit 1
}

# one corner, final netlist and parasitics
# The port budgets take their reference register from the built tree, so the
# parasitics are read before the SDC. They are read again after it because
# OpenSTA times a load set after them wrongly until then.
read_liberty $::env(JALCAR_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(JALCAR_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

check_setup -verbose
report_checks -path_delay $path_delay -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 > $reports/$check.rpt
report_worst_slack -$path_delay -digits 3 > $reports/${check}_slack.rpt
exit 0
