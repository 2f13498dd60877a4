* truboost regulation testbench
* ----------------------------------------------------------------------------
* regulation.spice  whole rail: start-up, load step, readout, re-enable
* ----------------------------------------------------------------------------

.include $ROOT/spice/startup_counter_cosim.spice
.include $ROOT/spice/pump.spice
.include $ROOT/spice/truboost.spice
.model counter_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/startup_counter.vvp"]

.csparam vsup = {vdd}
.include $ROOT/build/stress/regulation.save

* XSPICE devices would otherwise cut trtol to 1 and double the run time.
* Gear integration damps the step-to-step ringing that trapezoidal
* integration showed on HOLD and TM_SHIFT.
.option xtrtol=7 method=gear

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* CLK rises at 10 + 20k ns. Enables and disables sit off the clock grid
* (a disable on a CLK edge stopped the time step at tt), and TM_SHIFT is
* launched 0.2 ns after a CLK rising edge, as the tester does.

.param t_rst   = 100n
.param t_en1   = 503n
.param t_arm   = 5000n
.param t_dis1  = 13003n
.param t_sh1   = 13310.2n
.param t_en2   = 14013n
.param t_sh2   = 16310.2n
.param t_dis2  = 16603n
.param t_edge  = 0.5n
.param i_load  = 50u

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

* VDD ramps up from rest in 100 ns, as at power-up, and the run starts
* from every node at 0 V (uic) instead of an operating point: with VDD
* applied at once the operating point settled on a false solution with the
* divider string at hundreds of volts, and with VDD at 0 the nodes behind
* off switches float, so two of ten mismatch samples overflowed in the
* kit's resistor model.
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
+     {t_dis2} {vdd} {t_dis2+t_edge} 0)
ren   en_src  en  500

vtm   tm_src  0  pwl(0 0
+     {t_sh1} 0 {t_sh1+t_edge} {vdd}
+     {t_sh1+160n} {vdd} {t_sh1+160n+t_edge} 0
+     {t_sh2} 0 {t_sh2+t_edge} {vdd}
+     {t_sh2+160n} {vdd} {t_sh2+160n+t_edge} 0)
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
* while EN is high. The counter_current bench gave 12.59, 12.46 and
* 12.73 uA at tt, ss_cold and ff_hot for the stopped counter's extracted
* cells with LCLK running on 1.5 V, 168, 166 and 170 fF; 168 fF is taken
* at every corner.
* The ramp over the middle 40% of the EN swing keeps the source smooth.

.param c_counter = 168f
bcounter  xdut.vddl  0  i = {c_counter * 50e6} * v(xdut.vddl)
+         * min(1, max(0, (v(en) - 0.3 * {vdd}) / (0.4 * {vdd})))

* ----------------------------------------------------------------------------
* Load and its step
* ----------------------------------------------------------------------------
* The sink holds i_load above 0.2 V and falls linearly to zero below it.
* It drops to zero at the first HOLD rising edge after t_arm, so the 0 uA
* window starts on a whole hold period, and returns at t_dis1.

.model bench_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model bench_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model bench_dff d_dff (clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

varm   arm_src   0  pwl(0 0 {t_arm} 0 {t_arm+1n} {vdd})
vclear clear_src 0  pwl(0 0 {t_dis1} 0 {t_dis1+1n} {vdd})
aarm   [arm_src clear_src xdut.hold] [arm_d clear_d hold_d] bench_adc
astep  arm_d hold_d null clear_d step_d step_n bench_dff
asel   [step_n] [load_on] bench_dac

* The sink's current is read through vload, so the efficiency uses the
* current drawn, not i_load.

vload  vout  sink  0
bload  sink  0  i = {i_load} * v(load_on) * min(1, max(v(vout), 0) / 0.2)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
* The largest step is 1 ns, a tenth of a CLK half period; the step control
* still resolves every edge. Against the default of 0.1 ns at tt, the means
* moved by 1 mV, the ripple by 1.3 mV, the supply current by 1.5 uA and one
* code by one cycle, and the sign-off command's run with post-processing
* fell from 10.9 to 8.7 CPU minutes (runs of 2026-12-24).
tran 0.1n 16.9u 0 1n uic
rusage time
wrdata regulation.txt v(vout) v(xdut.hold) i(vdd) v(en) v(clk) v(tm_shift) v(tm_sdo) v(xdut.v1) v(load_on) v(xdut.vddl) i(vload)
write stress.raw
.endc

.end
