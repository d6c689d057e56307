# Run as: openroad -no_init -exit logic/pnr_sta.tcl, with LIBERTY, ODB, SPEF, SDC and CORNER in the
# environment. One corner is loaded, so every latency and derate is that corner's own.
foreach name {LIBERTY ODB SPEF SDC CORNER} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "pnr_sta.tcl: $name is not set"
    exit 1
  }
  if {$name ne "CORNER" && ![file readable $::env($name)]} {
    puts stderr "pnr_sta.tcl: cannot read $::env($name)"
    exit 1
  }
}

# LOAD
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# ROUTING
# Detailed routing leaves its last violations as the block's DRC markers.
set block [ord::get_db_block]
set drc ""
foreach category [$block getMarkerCategories] {
  if {[$category getName] eq "DRC"} { set drc [$category getMarkerCount] }
}
if {$drc eq ""} {
  puts stderr "pnr_sta.tcl: the design holds no DRC markers of detailed routing"
  exit 1
}
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "drc_markers: $drc"
puts "unrouted_nets: $unrouted"
puts "antenna_nets: [check_antennas]"

# TIMING
# The worst path of every group: each clock, the reset release (asynchronous) and the bounded
# crossings (path delay). Setup and recovery are max paths, hold and removal min paths.
puts "corner: $::env(CORNER)"
puts "liberty: [file tail $::env(LIBERTY)]"
report_checks -path_delay max -group_path_count 1 -format full -digits 3
report_checks -path_delay min -group_path_count 1 -format full -digits 3
report_design_area
set cells 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}
puts "logic_cells: $cells"
puts "end of report"
