# ----------------------------------------------------------------------------
# post_cts.tcl    constraints against the built tree, then repair
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(DIAXTAL_SDC_FILE)

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement after post-CTS repair failed: $message"
}
check_placement -verbose
