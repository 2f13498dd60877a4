* truboost clock generator stress testbench
* ----------------------------------------------------------------------------
* clkgen_stress.spice  clkgen driving the pump, EN and TM_SHIFT edges
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump.spice

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* CLK is high from 10.5 to 20 ns of every 20 ns period. EN and TM_SHIFT
* change 3 ns into a half period, except the EN fall at 1200 ns, which meets
* the CLK falling edge as the rail's disable does.

.param t_edge  = 0.5n

.param t_en1r  = 113n
.param t_en1f  = 413n
.param t_en2r  = 523n
.param t_en2f  = 823n
.param t_en3r  = 903n
.param t_en3f  = 1200n
.param t_tm1r  = 1313n
.param t_tm1f  = 1423n
.param t_tm2r  = 1523n
.param t_tm2f  = 1613n
.param t_en4r  = 1703n
.param t_tm3r  = 1813n
.param t_tm3f  = 1923n
.param t_en4f  = 2013n
.param t_en5r  = 2123n
.param t_tm4r  = 2213n
.param t_en5f  = 2323n
.param t_tm4f  = 2413n
.param t_stop  = 2500n
.param i_load  = 50u

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

vdd   vdd  0  {vdd}

vclk  clk_src  0  pulse(0 {vdd} 10n {t_edge} {t_edge} 9.5n 20n)
rclk  clk_src  clk  500

ven   en_src  0  pwl(0 0
+     {t_en1r} 0 {t_en1r+t_edge} {vdd} {t_en1f} {vdd} {t_en1f+t_edge} 0
+     {t_en2r} 0 {t_en2r+t_edge} {vdd} {t_en2f} {vdd} {t_en2f+t_edge} 0
+     {t_en3r} 0 {t_en3r+t_edge} {vdd} {t_en3f} {vdd} {t_en3f+t_edge} 0
+     {t_en4r} 0 {t_en4r+t_edge} {vdd} {t_en4f} {vdd} {t_en4f+t_edge} 0
+     {t_en5r} 0 {t_en5r+t_edge} {vdd} {t_en5f} {vdd} {t_en5f+t_edge} 0)
ren   en_src  en  500

vtm   tm_src  0  pwl(0 0
+     {t_tm1r} 0 {t_tm1r+t_edge} {vdd} {t_tm1f} {vdd} {t_tm1f+t_edge} 0
+     {t_tm2r} 0 {t_tm2r+t_edge} {vdd} {t_tm2f} {vdd} {t_tm2f+t_edge} 0
+     {t_tm3r} 0 {t_tm3r+t_edge} {vdd} {t_tm3f} {vdd} {t_tm3f+t_edge} 0
+     {t_tm4r} 0 {t_tm4r+t_edge} {vdd} {t_tm4f} {vdd} {t_tm4f+t_edge} 0)
rtm   tm_src  tm_shift  500

* The tap steps 20 mV either side of the reference, so RUN toggles. Its
* 1.3 pF stands for the divider, which matches the reference capacitor.
vtap  tap_src  0  pulse(0.88 0.92 150n 1n 1n 60n 250n)
rtap  tap_src  tap  10k
ctap  tap  0  1.3p
vinn  inn_src  0  0.9
rinn  inn_src  inn  10k

* ----------------------------------------------------------------------------
* Clock generator and its loads
* ----------------------------------------------------------------------------

xgen   clk en tm_shift run ph1 ph2 clkc lclk vdd 0  clkgen
xcmp   tap inn clkc en hold run vdd 0               strongarm
xpump  ph1 ph2 v1 vout vdd 0                        pump

cclkc  clkc  0  15f
clclk  lclk  0  30f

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

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
tran 0.02n 2500n 0 0.1n
wrdata clkgen_stress.txt v(clk) v(en) v(tm_shift) v(run) v(lclk) v(clkc) v(ph1) v(ph2) i(vdd) v(vout) v(xpump.ck1a) v(xpump.ck1b) v(xpump.ck2a) v(xpump.ck2b)
write stress.raw
.endc

.end
