# Sign-off timing and checks of the routed band_cal, one corner a session:
#   openroad -no_init -exit report.tcl   with CORNER (slow|fast), LIB, SDC, ODB, RCX_RULES, OUT
# Reads 6_final.odb, that corner's Liberty alone and the committed SDC (with its 5% derate),
# extracts the routed wires afresh, and writes "name = number" lines to OUT. Any figure
# that can't be read stops the session with an error.

foreach var {CORNER LIB SDC ODB RCX_RULES OUT} {
  if { ![info exists ::env($var)] || $::env($var) eq "" } { error "report.tcl: $var unset" }
}
set corner $::env(CORNER)
set figures {}
proc figure { name value } {
  if { ![string is double -strict $value] } { error "report.tcl: $name is not a number: '$value'" }
  lappend ::figures $name $value
}
proc ns { seconds } { return [format "%.4f" [expr { $seconds * 1e9 }]] }

read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Layout checks, corner-independent: in the slow session only, and before extraction
# (after extract_parasitics, check_drc finds hundreds of false shorts and min-area faults).
if { $corner eq "slow" } {
  set block [ord::get_db_block]
  # the detailed router's own markers, kept in the odb
  set router ""
  foreach c [$block getMarkerCategories] {
    if { [$c getName] eq "DRC" } { set router [$c getMarkerCount] }
  }
  if { $router eq "" } { error "report.tcl: no DRC markers of the detailed router in the odb" }
  figure drc_router $router
  # a fresh check of the final layout, fill cells included
  drt::check_drc -output_file [file rootname $::env(OUT)]_drc.rpt -marker_name final
  set final ""
  foreach c [$block getMarkerCategories] {
    if { [$c getName] eq "final" } { set final [$c getMarkerCount] }
  }
  if { $final eq "" } { error "report.tcl: check_drc left no markers category" }
  figure drc_final $final
  # signal nets with two pins or more and no wire
  set unrouted 0
  foreach net [$block getNets] {
    if { [lsearch {SIGNAL CLOCK RESET} [$net getSigType]] < 0 } { continue }
    if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } { continue }
    if { [$net getWire] eq "NULL" } { incr unrouted; puts "unrouted: [$net getName]" }
  }
  figure unrouted_nets $unrouted
  figure antenna_violations [check_antennas]
  # cells other than fill, and their area
  set dbu [$block getDbUnitsPerMicron]
  set cells 0
  set area 0.0
  set flops 0
  foreach inst [$block getInsts] {
    set m [$inst getMaster]
    if { [$m isFiller] } { continue }
    incr cells
    set area [expr { $area + double([$m getWidth]) * [$m getHeight] / $dbu / $dbu }]
    if { [$m isSequential] } { incr flops }
  }
  figure cells $cells
  figure flops $flops
  figure cell_area_um2 [format "%.1f" $area]
  set core [$block getCoreArea]
  figure core_area_um2 [format "%.1f" [expr { double([$core dx]) * [$core dy] / $dbu / $dbu }]]
}

# Parasitics from the routed wires (the flow's OpenRCX rules); every net must carry them.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef [file rootname $::env(OUT)].spef
write_spef $spef
read_spef $spef
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if { ![regexp {Found (\d+) unannotated drivers.\n(.*)Found (\d+) partially} $annotation \
        -> listed pins partial] } {
  error "report.tcl: parasitic annotation not read:\n$annotation"
}
# A driver with no load (a clock tree's dummy load cell, clkload*) has no wire to annotate.
set unannotated $partial
foreach pin [string trim $pins] {
  set net [[sta::sta_to_db_pin [get_pins $pin]] getNet]
  if { $net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 } {
    incr unannotated
  }
}
figure unannotated_drivers_$corner $unannotated

# Constraint holes: unclocked registers, unconstrained endpoints, loops.
sta::redirect_string_begin
check_setup -verbose
set setup_check [string trim [sta::redirect_string_end]]
set holes [expr { $setup_check eq "" ? 0 : [llength [split $setup_check "\n"]] }]
if { $holes } { puts $setup_check }
figure constraint_warnings_$corner $holes

# Slack, worst over each clock's endpoints (registers, ports, recovery checks, max delays).
proc worst { min_max clk } {
  set paths [find_timing_paths -path_delay $min_max -to [get_clocks $clk] \
               -group_path_count 1 -endpoint_path_count 1]
  if { [llength $paths] == 0 } { error "report.tcl: no $min_max path to $clk" }
  set w 1.0
  foreach p $paths { set w [expr { min($w, [$p slack]) }] }
  if { $w >= 1.0 } { error "report.tcl: no constrained $min_max path to $clk" }
  return $w
}
foreach {kind min_max} {setup max hold min} {
  set all 1.0
  foreach {tag clk} {div clk_div ref clk_ref} {
    set w [worst $min_max $clk]
    figure ${kind}_slack_${tag}_${corner}_ns [ns $w]
    set all [expr { min($all, $w) }]
  }
  set all [expr { min($all, [sta::worst_slack_cmd $min_max]) }]
  figure ${kind}_slack_${corner}_ns [ns $all]
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

# Violation counts. report_check_types first: sta::max_fanout_violation_count crashes in a
# fresh session until it has run (OpenROAD 26Q2).
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure setup_violations_$corner [sta::endpoint_violation_count max]
figure hold_violations_$corner [sta::endpoint_violation_count min]
figure slew_violations_$corner [sta::max_slew_violation_count]
figure cap_violations_$corner [sta::max_capacitance_violation_count]
figure fanout_violations_$corner [sta::max_fanout_violation_count]

set f [open $::env(OUT) w]
foreach {name value} $figures { puts $f "$name = $value" }
close $f
