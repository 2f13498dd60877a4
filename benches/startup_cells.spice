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
* A power-up and an enable at 50 uA, then a second enable at 0 uA once the
* discharge has emptied the rail. After each enable the code is read with
* EN high while the rail regulates, and again soon after the disable.
* TM_SHIFT is raised 0.2 ns after a CLK rising edge and held for eight
* periods, as the tester does. Enables and disables sit off the clock grid.

.param t_rst   = 200n
.param t_en1   = 610n
.param t_sh1   = 3010.2n
.param t_dis1  = 3203n
.param t_sh2   = 3510.2n
.param t_en2   = 4213n
.param t_sh3   = 6010.2n
.param t_dis2  = 6203n
.param t_sh4   = 6510.2n
.param t_stop  = 6700n
.param t_read  = 160n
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

ven   en_src  0  pwl(0 0
+     {t_en1} 0 {t_en1+t_edge} {vdd}
+     {t_dis1} {vdd} {t_dis1+t_edge} 0
+     {t_en2} 0 {t_en2+t_edge} {vdd}
+     {t_dis2} {vdd} {t_dis2+t_edge} 0)
ren   en_src  en  1k

vtm   tm_src  0  pwl(0 0
+     {t_sh1} 0 {t_sh1+t_edge} {vdd} {t_sh1+t_read} {vdd} {t_sh1+t_read+t_edge} 0
+     {t_sh2} 0 {t_sh2+t_edge} {vdd} {t_sh2+t_read} {vdd} {t_sh2+t_read+t_edge} 0
+     {t_sh3} 0 {t_sh3+t_edge} {vdd} {t_sh3+t_read} {vdd} {t_sh3+t_read+t_edge} 0
+     {t_sh4} 0 {t_sh4+t_edge} {vdd} {t_sh4+t_read} {vdd} {t_sh4+t_read+t_edge} 0)
rtm   tm_src  tm_shift  1k

* ----------------------------------------------------------------------------
* Rail under test
* ----------------------------------------------------------------------------

xdut  vdd 0 clk vref en rst_n tm_shift tm_sdo vout  truboost

ctester  tm_sdo  0  5p
cload    vout    0  100p

* The sink holds i_load above 0.2 V and falls linearly to zero below it,
* and is off from just before the second enable.
vload  vout  sink  0
vlevel level  0  pwl(0 1 {t_en2-20n} 1 {t_en2-10n} 0)
bload  sink  0  i = {i_load} * v(level) * min(1, max(v(vout), 0) / 0.2)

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
