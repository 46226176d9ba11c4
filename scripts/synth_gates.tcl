# Synthesis onto generic gates, for XSPICE's digital simulator

yosys -import

if {$argc < 3} {
    puts stderr "usage: yosys -c scripts/synth_gates.tcl -- TOP OUT_DIR SOURCE..."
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

file mkdir $out_dir

# Read the design; the named kit cell stays a black box
read_liberty -lib $liberty
read_slang --top $top {*}$sources
hierarchy -check -top $top

# Map to simple gates and flip-flops without enables
synth -top $top -flatten
dffunmap
abc -g AND,NAND,OR,NOR,XOR,XNOR,ANDNOT,ORNOT,MUX
opt_clean
check -assert
tee -q -o $out_dir/${top}_gates.stat stat

write_json $out_dir/${top}_gates.json
