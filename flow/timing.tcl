# Routed timing at the slow and fast corners

# Load both corners and the routed design
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
set spef $::env(RESULTS_DIR)/6_final.spef
read_spef $spef

# Read the constraints as after the tree
set ::clock_tree_built 1
source $::env(TESTER_SDC)

# Read the parasitics again, because a port load set after them is timed wrongly until then
read_spef $spef
set_cmd_units -time ns

# Report the paths for the log
report_parasitic_annotation
set clean [check_setup -verbose]
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -corner $corner -format full_clock_expanded
    report_checks -path_delay min -corner $corner -format full_clock_expanded
}

# Write the worst slacks once everything has loaded
set lines [list "time_unit ns" "check_setup [expr {$clean ? "clean" : "unclean"}]"]
foreach corner $::env(CORNERS) {
    lappend lines [format "slack %s setup %.4f" $corner [worst_slack -max -corner $corner]]
    lappend lines [format "slack %s hold %.4f" $corner [worst_slack -min -corner $corner]]
}
set path $::env(REPORTS_DIR)/7_routed_slack.txt
set handle [open $path.part w]
puts $handle [join $lines \n]
close $handle
file rename -force $path.part $path
puts [join $lines \n]
