set results $::env(FTS_RESULTS)
set out $::env(FTS_STA_DIR)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

set setup_libraries {ss_100C_1v60 ss_n40C_1v60}
set hold_libraries {ff_n40C_1v95 ff_100C_1v95}
set libraries [concat $setup_libraries $hold_libraries]

# ROUTED DESIGN AT FOUR LIBRARIES
define_corners {*}$libraries
foreach library $libraries {
  read_liberty -corner $library $lib_dir/sky130_fd_sc_hd__$library.lib
}
read_db $results/6_final.odb
read_sdc $::env(FTS_SDC)
set_propagated_clock [all_clocks]
foreach library $libraries {
  read_spef -corner $library $results/6_final.spef
}

# ANNOTATION
# Drivers of the wide adders' unused outputs have no net, so only a driver
# that has a load and no parasitics fails the run.
set annotation [file join $out annotation.txt]
report_parasitic_annotation -report_unannotated > $annotation
set stream [open $annotation]
gets $stream
set bare 0
while { [gets $stream line] >= 0 } {
  set pin [get_pins -quiet [string trim $line]]
  if { $pin eq "" } {
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if { $net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 } {
    incr bare
  }
}
close $stream
if { $bare > 0 } {
  error "$bare loaded drivers have no parasitics, see $annotation"
}

# ANTENNAS
check_antennas

# REPORTS
# The limit counts are taken from report_check_types, one line for each
# violating pin, because sta::max_fanout_violation_count crashes in this build.
proc count_violators { library check } {
  set file [file join $::out $library.$check.txt]
  report_check_types -scenes $library -violators -$check > $file
  set count 0
  set stream [open $file]
  while { [gets $stream line] >= 0 } {
    if { [string match "*(VIOLATED)*" $line] } {
      incr count
    }
  }
  close $stream
  return $count
}

foreach library $libraries {
  set check [expr { $library in $setup_libraries ? "setup" : "hold" }]
  set path_delay [expr { $check eq "setup" ? "max" : "min" }]
  set file [file join $out $library.rpt]

  set stream [open $file w]
  puts $stream "== $check"
  close $stream
  report_checks -path_delay $path_delay -scenes $library -group_path_count 1 \
    -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $file

  set stream [open $file a]
  puts $stream "== limits"
  foreach limit {max_slew max_capacitance max_fanout} {
    puts $stream "$limit = [count_violators $library $limit]"
  }
  close $stream
}
