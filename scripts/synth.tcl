# ----------------------------------------------------------------------------
# synth.tcl  start-up counter onto sky130_fd_sc_hd cells
# ----------------------------------------------------------------------------
# Run as: yosys -c scripts/synth.tcl

yosys -import

set root    [file normalize [file join [file dirname [info script]] ..]]
set out     [file join $root build synth]
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
file mkdir $out

# Cells kept out of the mapping
# The stack nodes of the kit's cells couple about 0.55 V below VSS at
# ss_cold when several inputs fall together, as at the carry out of the low
# nibble. Mappings with three or more devices in series, or with the _0
# sizes, put up to 2.04 V across a device on the 1.5 V logic rail.
set tall_stacks {
    a2111* a211* a221* a222* a311* a31* a32* a41* and3* and4*
    nand3* nand4* nor3* nor4* or3* or4* o2111* o211* o221* o311*
    o31* o32* o41* maj3* fa* fah* ha* mux4* xor3* xnor3*
}
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *_0}
foreach pattern $tall_stacks {
    lappend dont_use -dont_use sky130_fd_sc_hd__$pattern
}

read_liberty -lib $liberty
read_slang [file join $root rtl startup_counter.sv]
hierarchy -check -top startup_counter
synth -top startup_counter -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty {*}$dont_use
opt_clean


check -assert
stat -liberty $liberty
write_json [file join $out startup_counter.json]
write_verilog -noattr [file join $out startup_counter.v]
