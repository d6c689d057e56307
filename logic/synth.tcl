# Run as: yosys -c logic/synth.tcl, with TOP, VERILOG_FILES, NETLIST, STAT and ABC_PERIOD_PS in the
# environment. The steps are those of the stock flow's synthesis with SYNTH_ARGS = -noabc on
# sky130hd, so the netlist is the logic as the flow maps it.
yosys -import

foreach name {TOP VERILOG_FILES NETLIST STAT ABC_PERIOD_PS FLOW_HOME} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "synth.tcl: $name is not set"
  }
}

set platform $::env(FLOW_HOME)/platforms/sky130hd
set lib      $platform/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set lcu_map  $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
set abc_script $::env(FLOW_HOME)/scripts/abc_speed.script
foreach file [list $lib $lcu_map $abc_script $platform/cells_adders_hd.v $platform/cells_latch_hd.v] {
  if {![file readable $file]} { error "synth.tcl: cannot read $file" }
}
set dont_use {-dont_use *probe* -dont_use *lpflow*}

# READ
foreach file $::env(VERILOG_FILES) {
  read_verilog -defer -sv $file
}
if {[info exists ::env(TOP_PARAMS)]} {
  foreach {key value} $::env(TOP_PARAMS) { chparam -set $key $value $::env(TOP) }
}
hierarchy -check -top $::env(TOP)
opt_clean -purge
read_liberty -overwrite -setattr liberty_cell -lib $lib
read_liberty -overwrite -setattr liberty_cell -unit_delay -wb -ignore_miss_func -ignore_buses $lib
hierarchy -check -top $::env(TOP)

# COARSE AND FINE SYNTHESIS
synth -flatten -run :fine -noabc -extra-map $lcu_map
synth -top $::env(TOP) -run fine: -noabc -extra-map $lcu_map
chformal -remove
delete t:\$print
opt -purge

# ADDERS, LATCHES, FLOPS
extract_fa
techmap -map $platform/cells_adders_hd.v
techmap
opt -fast -purge
techmap -map $platform/cells_latch_hd.v
dfflibmap -liberty $lib {*}$dont_use
opt
setundef -zero

# GATES
set constr $::env(NETLIST).abc.constr
set fh [open $constr w]
puts $fh "set_driving_cell sky130_fd_sc_hd__buf_1"
puts $fh "set_load 5"
close $fh
abc -script $abc_script -liberty $lib {*}$dont_use -constr $constr -D $::env(ABC_PERIOD_PS)
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X

check -assert -mapped
tee -o $::env(STAT) stat -liberty $lib
write_verilog -noattr -nohex -nodec $::env(NETLIST)

# OpenSTA's netlist reader refuses "signed" (STA-0171); it means nothing on mapped wires.
set fh [open $::env(NETLIST) r]
set text [read $fh]
close $fh
regsub -all {(input|output|wire) signed } $text {\1 } text
set fh [open $::env(NETLIST) w]
puts -nonewline $fh $text
close $fh
