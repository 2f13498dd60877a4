* truboost re-enable testbench
* ----------------------------------------------------------------------------
* reenable.spice  whole rail: enables from a partly discharged output
* ----------------------------------------------------------------------------

.include $ROOT/spice/startup_counter_cosim.spice
.include $ROOT/spice/pump.spice
.include $ROOT/spice/truboost.spice
.model counter_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/startup_counter.vvp"]

.csparam vsup = {vdd}
.include $ROOT/build/stress/reenable.save

* XSPICE devices would otherwise cut trtol to 1 and double the run time.
* Gear integration damps the step-to-step ringing that trapezoidal
* integration showed on HOLD and TM_SHIFT.
.option xtrtol=7 method=gear

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* The first enable starts from rest and regulates for about 0.6 us at
* ss_cold before its disable. Each later enable follows a disable by 20,
* 50, 100 and 300 ns, while the discharge switch is still emptying the
* rail, and stays on for 4.6 us, which leaves 3 us after the band entry of
* a full start-up at ss_cold. CLK rises at 10 + 20k ns, and every EN edge
* sits off the clock grid.

.param t_rst   = 100n
.param t_en1   = 503n
.param t_dis1  = 2503n
.param t_en2   = 2523n
.param t_dis2  = 7123n
.param t_en3   = 7173n
.param t_dis3  = 11773n
.param t_en4   = 11873n
.param t_dis4  = 16473n
.param t_en5   = 16773n
.param t_edge  = 0.5n
.param i_load  = 50u

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

* VDD ramps up from rest in 100 ns and the run starts from every node at
* 0 V (uic), as in the regulation bench, whose operating point settled on
* a false solution with the divider string at hundreds of volts.
vdd   vdd  0  pwl(0 0 100n {vdd})

vclk  clk_src  0  pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rclk  clk_src  clk  500

.param vref_v = 0.9
vref  vref_src  0  {vref_v}
rref  vref_src  vref  10k

vrst  rst_src  0  pwl(0 0 {t_rst} 0 {t_rst+t_edge} {vdd})
rrst  rst_src  rst_n  500

ven   en_src  0  pwl(0 0
+     {t_en1} 0 {t_en1+t_edge} {vdd}
+     {t_dis1} {vdd} {t_dis1+t_edge} 0
+     {t_en2} 0 {t_en2+t_edge} {vdd}
+     {t_dis2} {vdd} {t_dis2+t_edge} 0
+     {t_en3} 0 {t_en3+t_edge} {vdd}
+     {t_dis3} {vdd} {t_dis3+t_edge} 0
+     {t_en4} 0 {t_en4+t_edge} {vdd}
+     {t_dis4} {vdd} {t_dis4+t_edge} 0
+     {t_en5} 0 {t_en5+t_edge} {vdd})
ren   en_src  en  500

vtm   tm_src  0  0
rtm   tm_src  tm_shift  500

* ----------------------------------------------------------------------------
* Rail under test
* ----------------------------------------------------------------------------

xdut  vdd 0 clk vref en rst_n tm_shift tm_sdo vout  truboost

ctester  tm_sdo  0  5p
cload    vout    0  100p

* Running counter
* d_cosim draws nothing from the logic rail, so the counter's running
* current is drawn here from VDDL as its switched capacitance at 50 MHz
* while EN is high, 168 fF as in the regulation bench.
* The ramp over the middle 40% of the EN swing keeps the source smooth.

.param c_counter = 168f
bcounter  xdut.vddl  0  i = {c_counter * 50e6} * v(xdut.vddl)
+         * min(1, max(0, (v(en) - 0.3 * {vdd}) / (0.4 * {vdd})))

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* A constant sink of i_load above 0.2 V, falling linearly to zero below it

bload  vout  0  i = {i_load} * min(1, max(v(vout), 0) / 0.2)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
* The largest step is 1 ns, as in the regulation bench, and the run ends
* 4.6 us after the last enable.
tran 0.1n 21.373u 0 1n uic
rusage time
wrdata reenable.txt v(vout) v(xdut.hold) v(en) v(xdut.tap) v(vref) v(xdut.v1)
write stress.raw
.endc

.end
