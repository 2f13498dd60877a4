* truboost start-up testbench with the counter as cells
* ----------------------------------------------------------------------------
* startup_cells.spice  whole rail with transistor counter: start-up, readout
* ----------------------------------------------------------------------------

.include $ROOT/build/synth/startup_counter.spice
.include $ROOT/spice/startup_counter_cells.spice
.include $ROOT/spice/pump.spice
.include $ROOT/spice/truboost.spice

.include $ROOT/build/stress/startup_cells.save

.option method=gear

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* One enable at 50 uA from a power-up, then a readout with EN high once the
* rail has settled at every corner. TM_SHIFT is raised 0.2 ns after a CLK
* rising edge and held for eight periods, as the tester does.

.param t_rst   = 200n
.param t_en    = 610n
.param t_shift = 3010.2n
.param t_stop  = 3200n
.param t_edge  = 0.2n
.param i_load  = 50u

.csparam t_stop = {t_stop}

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

* VDD ramps up from rest in 100 ns and the run starts from every node at
* 0 V (uic), as in the regulation bench.
vdd   vdd  0  pwl(0 0 100n {vdd})

vclk  clk_src  0  pulse(0 {vdd} 10n {t_edge} {t_edge} 9.8n 20n)
rclk  clk_src  clk  300

vref  vref_src  0  0.9
rref  vref_src  vref  10k

vrst  rst_src  0  pwl(0 0 {t_rst} 0 {t_rst+t_edge} {vdd})
rrst  rst_src  rst_n  1k

ven   en_src  0  pwl(0 0 {t_en} 0 {t_en+t_edge} {vdd})
ren   en_src  en  1k

vtm   tm_src  0  pwl(0 0
+     {t_shift} 0 {t_shift+t_edge} {vdd}
+     {t_shift+160n} {vdd} {t_shift+160n+t_edge} 0)
rtm   tm_src  tm_shift  1k

* ----------------------------------------------------------------------------
* Rail under test
* ----------------------------------------------------------------------------

xdut  vdd 0 clk vref en rst_n tm_shift tm_sdo vout  truboost

ctester  tm_sdo  0  5p
cload    vout    0  100p

* The sink holds i_load above 0.2 V and falls linearly to zero below it.
vload  vout  sink  0
bload  sink  0  i = {i_load} * min(1, max(v(vout), 0) / 0.2)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
tran 0.1n $&t_stop 0 1n uic
rusage time
wrdata startup_cells.txt v(vout) v(xdut.hold) v(en) v(clk) v(tm_shift) v(tm_sdo) v(xdut.lclk) v(xdut.vddl) v(xdut.sdo_l) v(xdut.xcount.xcells.code_6) v(xdut.xcount.xcells.code_5) v(xdut.xcount.xcells.code_4) v(xdut.xcount.xcells.code_3) v(xdut.xcount.xcells.code_2) v(xdut.xcount.xcells.code_1) v(xdut.xcount.xcells.code_0)
write stress.raw
.endc

.end
