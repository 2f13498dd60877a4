* truboost clock generator stress testbench
* ----------------------------------------------------------------------------
* clkgen_stress.spice  clock generator, comparator, counter and pump
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump.spice
.include $ROOT/build/synth/startup_counter.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* CLK rises at 10 + 20k ns and falls at 20 + 20k ns. EN and TM_SHIFT edges
* come 0.2 ns after a rising edge, 0.5 ns before a falling edge, 3 ns into
* a half period, or on the falling edge (EN at 1400 ns), as the rail's
* disable does. The first window counts up to the HOLD at about 410 ns, and
* the code is then shifted out with EN high (t_rd1) and with EN low (t_rd2),
* each request held for eight cycles as the tester does.

.param t_edge  = 0.5n

.param t_rst1r = 63n
.param t_en1r  = 230.2n
.param t_rd1   = 510.2n
.param t_en1f  = 739.5n
.param t_rd2   = 810.2n
.param t_rst2f = 1003n
.param t_rst2r = 1043n
.param t_en2r  = 1079.5n
.param t_en2f  = 1190.2n
.param t_en3r  = 1263n
.param t_en3f  = 1400n
.param t_tm1r  = 1439.5n
.param t_tm1f  = 1530.2n
.param t_tm2r  = 1563n
.param t_tm2f  = 1613n
.param t_en4r  = 1703n
.param t_tm3r  = 1813n
.param t_tm3f  = 1923n
.param t_en4f  = 2013n
.param t_en5r  = 2123n
.param t_tm4r  = 2213n
.param t_en5f  = 2323n
.param t_tm4f  = 2413n
.param t_read  = 160n
.param t_stop  = 2500n
.param i_load  = 50u

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

vdd   vdd  0  {vdd}

vclk  clk_src  0  pulse(0 {vdd} 10n {t_edge} {t_edge} 9.5n 20n)
rclk  clk_src  clk  500

vrst  rst_src  0  pwl(0 0
+     {t_rst1r} 0 {t_rst1r+t_edge} {vdd}
+     {t_rst2f} {vdd} {t_rst2f+t_edge} 0 {t_rst2r} 0 {t_rst2r+t_edge} {vdd})
rrst  rst_src  rst_n  500

ven   en_src  0  pwl(0 0
+     {t_en1r} 0 {t_en1r+t_edge} {vdd} {t_en1f} {vdd} {t_en1f+t_edge} 0
+     {t_en2r} 0 {t_en2r+t_edge} {vdd} {t_en2f} {vdd} {t_en2f+t_edge} 0
+     {t_en3r} 0 {t_en3r+t_edge} {vdd} {t_en3f} {vdd} {t_en3f+t_edge} 0
+     {t_en4r} 0 {t_en4r+t_edge} {vdd} {t_en4f} {vdd} {t_en4f+t_edge} 0
+     {t_en5r} 0 {t_en5r+t_edge} {vdd} {t_en5f} {vdd} {t_en5f+t_edge} 0)
ren   en_src  en  500

vtm   tm_src  0  pwl(0 0
+     {t_rd1} 0 {t_rd1+t_edge} {vdd} {t_rd1+t_read} {vdd} {t_rd1+t_read+t_edge} 0
+     {t_rd2} 0 {t_rd2+t_edge} {vdd} {t_rd2+t_read} {vdd} {t_rd2+t_read+t_edge} 0
+     {t_tm1r} 0 {t_tm1r+t_edge} {vdd} {t_tm1f} {vdd} {t_tm1f+t_edge} 0
+     {t_tm2r} 0 {t_tm2r+t_edge} {vdd} {t_tm2f} {vdd} {t_tm2f+t_edge} 0
+     {t_tm3r} 0 {t_tm3r+t_edge} {vdd} {t_tm3f} {vdd} {t_tm3f+t_edge} 0
+     {t_tm4r} 0 {t_tm4r+t_edge} {vdd} {t_tm4f} {vdd} {t_tm4f+t_edge} 0)
rtm   tm_src  tm_shift  500

vref  vref_src  0  0.9
rref  vref_src  vref  10k

* The tap steps 20 mV either side of the reference, so RUN toggles. Its
* 1.3 pF stands for the divider, which matches the reference capacitor.
vtap  tap_src  0  pulse(0.88 0.92 150n 1n 1n 60n 250n)
rtap  tap_src  tap  10k
ctap  tap  0  1.3p

* ----------------------------------------------------------------------------
* Logic rail, clock generator, comparator, counter and pump
* ----------------------------------------------------------------------------

xldo   vdd vref en tm_shift vddl 0  ldo

xgen   clk en rst_n tm_shift run ph1 ph2 clkc lclk en_l rst_l tm_l vddl 0  clkgen
xcmp   tap vref clkc en_l hold run vddl 0                                 strongarm
xcount lclk rst_l en_l hold tm_l sdo_l vddl 0                             startup_counter
xsdo   sdo_l tm_sdo vdd 0                                                 sdodrv
xpump  ph1 ph2 v1 vout vdd 0                                              pump

cclkc   clkc    0  15f
clclk   lclk    0  20f
cen_l   en_l    0  30f

* Tester load and route
* The pin driver on VDD carries the tester's 5 pF.
ctester  tm_sdo  0  5p
cw_sdo   tm_sdo  0  20f

* ----------------------------------------------------------------------------
* Rail load
* ----------------------------------------------------------------------------

cload  vout  0  100p
bload  vout  0  i = {i_load} * min(1, max(v(vout), 0) / 0.2)

* The rail and the middle node start near their working levels. Initial
* conditions are used rather than a source through a resistor because they
* are released at the first time point, so nothing but the pump feeds the
* load afterwards.
.ic v(vout)=4.2 v(v1)=3.0

* Gear integration, because trapezoidal integration rang from step to step on
* the counter cells' stack nodes and lifted one of them to 2.4 V.
.option method=gear

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
* A 0.2 ns largest step gave the same edge times at tt within 30 ps as 0.1 ns
* with 28% fewer time points.
tran 0.02n 2500n 0 0.2n
wrdata clkgen_stress.txt v(clk) v(en) v(tm_shift) v(run) v(lclk) v(clkc) v(ph1) v(ph2) i(vdd) v(vout) v(xpump.ck1a) v(xpump.ck1b) v(xpump.ck2a) v(xpump.ck2b) v(vddl) v(hold) v(tm_l) v(tm_sdo) v(rst_n) v(en_l) v(xcount.code_0) v(xcount.code_1) v(xcount.code_2) v(xcount.code_3) v(xcount.code_4) v(xcount.code_5) v(xcount.code_6)
write stress.raw
.endc

.end
