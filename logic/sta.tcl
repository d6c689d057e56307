# Run as: sta -no_splash -exit logic/sta.tcl, with NETLIST, TOP, LIBERTY and CLOCKS in the
# environment; CLOCKS lists port=period_ns pairs, e.g. "fb=9.5 clk_ref=20".
foreach name {NETLIST TOP LIBERTY CLOCKS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# CLOCKS
# The clocks are unrelated, and the inputs are quasi-static registers of the other domain, so only
# register-to-register paths inside each domain are timed.
set groups {}
foreach spec $::env(CLOCKS) {
  lassign [split $spec =] port period
  if {[llength [get_ports -quiet $port]] != 1 || ![string is double -strict $period]} {
    puts stderr "sta.tcl: bad clock $spec"
    exit 1
  }
  create_clock -name $port -period $period [get_ports $port]
  lappend groups -group $port
}
if {[llength $::env(CLOCKS)] > 1} {
  set_clock_groups -asynchronous {*}$groups
}
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# REPORT
# Setup is judged with recovery checks off. The reset release net is not buffered before the flow's
# repair, so its recovery slack is printed apart and says nothing of the finished block.
foreach spec $::env(CLOCKS) {
  set port [lindex [split $spec =] 0]

  set sta_recovery_removal_checks_enabled 0
  set paths [find_timing_paths -path_delay max -to [get_clocks $port] -group_path_count 1]
  if {[llength $paths] == 0} {
    puts stderr "sta.tcl: no timed path ends on $port"
    exit 1
  }
  set setup [get_property [lindex $paths 0] slack]
  report_checks -path_delay max -to [get_clocks $port] -format full -digits 3

  set sta_recovery_removal_checks_enabled 1
  set paths [find_timing_paths -path_delay max -to [get_clocks $port] -group_path_count 1 \
    -path_group asynchronous]
  set recovery [expr {[llength $paths] ? [get_property [lindex $paths 0] slack] : "none"}]

  puts [format "%s_setup_slack_ns = %.3f" $port $setup]
  puts "${port}_recovery_slack_unbuffered_ns: $recovery"
}
