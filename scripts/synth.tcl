# Synthesis onto sky130_fd_sc_hd

yosys -import

if {$argc < 3} {
    puts stderr "usage: yosys -c scripts/synth.tcl -- TOP OUT_DIR SOURCE..."
    exit 1
}
set top [lindex $argv 0]
set out_dir [lindex $argv 1]
set sources [lrange $argv 2 end]
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Keep out the low-power cells, which carry extra supply pins (KAPWR, VPWRIN, LOWLVPWR), and the probe cells
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

file mkdir $out_dir

# Read the cell library and the design
read_liberty -lib $liberty
read_slang --top $top {*}$sources
hierarchy -check -top $top

# Map generic logic and flip-flops
synth -top $top -flatten
dfflibmap -liberty $liberty {*}$dont_use
opt_clean
abc -liberty $liberty {*}$dont_use
opt_clean

# Tie constants and buffer port-to-port connections
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_2 A X

# Drop unused library cells, then check and report
hierarchy -top $top -purge_lib
check -assert -mapped
tee -q -o $out_dir/$top.stat stat -liberty $liberty
set report [open $out_dir/$top.stat]
puts [read $report]
close $report

# Write the netlist
write_json $out_dir/$top.json
write_verilog -noattr $out_dir/$top.v
