# ----------------------------------------------------------------------------
# Makefile  build, test and sign-off targets of truboost
# ----------------------------------------------------------------------------

TCLSH   ?= tclsh
SIGNOFF ?= signoff
MAGIC   ?= magic
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNER  ?= tt

REGULATION_VECTORS = 'v(vout)' 'v(xdut.hold)' 'i(vdd)' 'v(en)' 'v(clk)' 'v(tm_shift)' \
                     'v(tm_sdo)' 'v(xdut.v1)' 'v(load_on)' 'v(xdut.vddl)' \
                     'i(vload)'
BAND_VECTORS       = 'v(vout)' 'v(xdut.hold)' 'v(en)' 'v(load_on)' 'v(done)'
REENABLE_VECTORS   = 'v(vout)' 'v(xdut.hold)' 'v(en)' 'v(xdut.tap)' 'v(vref)' 'v(xdut.v1)'
CELLS_VECTORS      = 'v(vout)' 'v(xdut.hold)' 'v(en)' 'v(clk)' 'v(tm_shift)' 'v(tm_sdo)' \
                     'v(xdut.lclk)' 'v(xdut.vddl)'
HOLD_VECTORS       = 'v(clk)' 'v(en)' 'v(lclk)' 'v(hold)' 'v(vddl)' 'v(sdo_l)' \
                     'v(xcount.code_6)' 'v(xcount.code_5)' 'v(xcount.code_4)' \
                     'v(xcount.code_3)' 'v(xcount.code_2)' 'v(xcount.code_1)' \
                     'v(xcount.code_0)'

.PHONY: all schematics netlist rtl synth stress test sim signoff crossings clean

all: netlist rtl synth stress

# The typed-out schematics are committed, so the build does not run this.
schematics:
	$(TCLSH) xschem/generate/clkgen.tcl xschem/clkgen.sch
	$(TCLSH) xschem/generate/ldo.tcl xschem/ldo.sch
	$(TCLSH) xschem/generate/strongarm.tcl xschem/strongarm.sch
	$(TCLSH) xschem/generate/sdodrv.tcl xschem/sdodrv.sch

netlist:
	$(TCLSH) scripts/netlist.tcl

rtl:
	$(TCLSH) scripts/rtl.tcl

synth:
	TMPDIR=/tmp yosys -q -l build/synth.log -c scripts/synth.tcl
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/cells.tcl > build/cells.log 2>&1
	$(TCLSH) scripts/counter_spice.tcl

stress: netlist synth
	$(TCLSH) scripts/save_nodes.tcl regulation $(REGULATION_VECTORS)
	$(TCLSH) scripts/save_nodes.tcl band $(BAND_VECTORS)
	$(TCLSH) scripts/save_nodes.tcl reenable $(REENABLE_VECTORS)
	$(TCLSH) scripts/save_nodes.tcl startup_cells $(CELLS_VECTORS)
	$(TCLSH) scripts/save_nodes.tcl hold_timing $(HOLD_VECTORS)

# The tests read only their own cases, so they need no build
test:
	$(TCLSH) tests/all.tcl

sim: all
	$(SIGNOFF) sim signoff/truboost.toml regulation --corner $(CORNER) --samples 0

signoff: all
	$(SIGNOFF) run signoff/truboost.toml

crossings: all
	$(SIGNOFF) run crossings/crossings.toml --out build/crossings

clean:
	$(TCLSH) scripts/clean.tcl
