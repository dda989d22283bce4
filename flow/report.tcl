# slack of each corner on the extracted final layout
set timing $::env(REPORTS_DIR)/6_corners.rpt
close [open $timing w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set fid [open $timing a]
    puts $fid "corner $corner $check"
    close $fid
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap} -digits 4 >> $timing
  }
}

# placement and antenna checks of the final layout
package require json
set markers $::env(REPORTS_DIR)/6_placement.json
file delete -force $markers
set failed [catch {check_placement -verbose -report_file_name $markers}]
set placement 0
if {[file exists $markers]} {
  set fid [open $markers]
  dict for {tool categories} [json::json2dict [read $fid]] {
    dict for {name category} [dict get $categories category] {
      incr placement [llength [dict get $category violations]]
    }
  }
  close $fid
}
if {$failed && !$placement} {
  error "check_placement failed without a marker"
}
check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.rpt
set fid [open $::env(REPORTS_DIR)/6_checks.rpt w]
puts $fid "placement violations $placement"
puts $fid "antenna violations [ant::antenna_violation_count]"
close $fid
