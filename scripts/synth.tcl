# ----------------------------------------------------------------------------
# synth.tcl  start-up counter onto sky130_fd_sc_hd cells
# ----------------------------------------------------------------------------
# Run as: yosys -c scripts/synth.tcl

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set out     [file join $root build synth]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
file mkdir $out

read_liberty -lib $liberty
read_slang [file join $root rtl startup_counter.sv]
hierarchy -check -top startup_counter
synth -top startup_counter -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean


check -assert
stat -liberty $liberty
write_json [file join $out startup_counter.json]
write_verilog -noattr [file join $out startup_counter.v]
