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

# TM_SDO pin driver
# The tester loads TM_SDO with 5 pF, which the dfrtp_1 of code[7] cannot
# swing within a cycle, so the driver is placed here, in the macro's own
# netlist, where place and route keeps it. The flop then drives only the
# driver and the rotate-back into code[0].
# Each rising edge takes its 5 pF of charge from the regulator's
# decoupling on VDDL, so the droop is the same for any driver size, and a
# smaller driver only settles later. Four buf_16 are kept because the
# slow corner leaves none of the half cycle to spare: at ss_cold the first
# bit reaches 80% of VDDL 9.3 ns after the CLK rising edge, 4.6 ns of it
# in the driver, against the tester's sample 10 ns after it. The price is
# a peak pin current of 9.9 mA at ff_hot, about twice that of two.
# Their outputs are tied on purpose, which check reports as conflicting
# drivers, so the logic is checked before they are added.
set drivers 4
set map [file join $out tm_sdo_driver.v]
set fh [open $map w]
puts $fh "module tm_sdo_driver (input A, output X);"
for {set index 0} {$index < $drivers} {incr index} {
    puts $fh "    sky130_fd_sc_hd__buf_16 drive$index (.A(A), .X(X));"
}
puts $fh "endmodule"
close $fh
iopadmap -bits -outpad tm_sdo_driver A:X startup_counter/w:tm_sdo
techmap -map $map
opt_clean

stat -liberty $liberty
write_json [file join $out startup_counter.json]
write_verilog -noattr [file join $out startup_counter.v]
