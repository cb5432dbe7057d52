# ----------------------------------------------------------------------------
# final_report.tcl    per-corner slack, violations, cells and power
# ----------------------------------------------------------------------------

# The flow sources this file inside a procedure, so the helpers live in a
# namespace of their own.
namespace eval ::diaxtal_report {
  variable file $::env(REPORTS_DIR)/6_figures.rpt

  proc section { title } {
    variable file
    set handle [open $file a]
    puts $handle "\n=========================================================================="
    puts $handle $title
    puts $handle "--------------------------------------------------------------------------"
    close $handle
  }

  proc line { text } {
    variable file
    set handle [open $file a]
    puts $handle $text
    close $handle
  }
}

close [open $::diaxtal_report::file w]

# ----------------------------------------------------------------------------
# Slack and power at each corner
# ----------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
  ::diaxtal_report::section "finish $corner setup slack"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 \
    >> $::diaxtal_report::file

  ::diaxtal_report::section "finish $corner hold slack"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 \
    >> $::diaxtal_report::file

  ::diaxtal_report::section "finish $corner report_power"
  report_power -scene $corner -digits 4 >> $::diaxtal_report::file
}

# ----------------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------------

# The detailed router leaves its last violations as DRC markers in the
# database. No section is written without them, so a run that skipped
# detailed routing has no count.
set drc_category [[ord::get_db_block] findMarkerCategory DRC]
if { $drc_category ne "NULL" } {
  ::diaxtal_report::section "finish detailed route markers"
  ::diaxtal_report::line "drc violations [$drc_category getMarkerCount]"
}

::diaxtal_report::section "finish check_antennas"
tee -file $::diaxtal_report::file -append -quiet { check_antennas }

# ----------------------------------------------------------------------------
# Cells and area
# ----------------------------------------------------------------------------

::diaxtal_report::section "finish report_cell_usage"
tee -file $::diaxtal_report::file -append -quiet { report_cell_usage }

set block [ord::get_db_block]
set core [$block getCoreArea]
set microns [$block getDbUnitsPerMicron]
set core_area [expr { double([$core dx]) * [$core dy] / ($microns * $microns) }]
::diaxtal_report::section "finish core area"
::diaxtal_report::line [format "core area %.4f um^2" $core_area]
