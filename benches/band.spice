* truboost output band testbench
* ----------------------------------------------------------------------------
* band.spice  whole rail: one enable, 50 uA, step to 0 uA
* ----------------------------------------------------------------------------

.include $ROOT/spice/startup_counter_cosim.spice
.include $ROOT/spice/pump.spice
.include $ROOT/spice/truboost.spice
.model counter_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/startup_counter.vvp"]

.csparam vsup = {vdd}
.include $ROOT/build/stress/band.save

* XSPICE devices would otherwise cut trtol to 1 and double the run time.
* Gear integration damps the step-to-step ringing that trapezoidal
* integration showed on HOLD and TM_SHIFT.
.option xtrtol=7 method=gear

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* The regulation bench's first enable, its 50 uA window cut to end at
* t_arm, and the step to 0 uA on the next HOLD rising edge. The run stops
* at the HOLD rising edge after that, which ends one whole hold period at
* 0 uA, whatever its length in the sample. The 50 uA window holds about
* five hold periods at tt, and its mean reads about 14 mV above the
* regulation bench's longer window, because the start-up overshoot has
* not quite decayed.

.param t_rst   = 100n
.param t_en1   = 503n
.param t_arm   = 2500n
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

ven   en_src  0  pwl(0 0 {t_en1} 0 {t_en1+t_edge} {vdd})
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
* Load and its step
* ----------------------------------------------------------------------------
* The sink holds i_load above 0.2 V and falls linearly to zero below it.
* It drops to zero at the first HOLD rising edge after t_arm, so the 0 uA
* window starts on a whole hold period. The next HOLD rising edge sets
* DONE, which stops the run 5 ns later.

.model bench_adc adc_bridge (in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model bench_dac  dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model bench_done dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=10n t_fall=10n)
.model bench_dff d_dff (clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

varm   arm_src   0  pwl(0 0 {t_arm} 0 {t_arm+1n} {vdd})
aarm   [arm_src xdut.hold] [arm_d hold_d] bench_adc
astep  arm_d hold_d null null step_d step_n bench_dff
adone  step_d hold_d null null done_d null bench_dff
asel   [step_n] [load_on] bench_dac
adac   [done_d] [done] bench_done

vload  vout  sink  0
bload  sink  0  i = {i_load} * v(load_on) * min(1, max(v(vout), 0) / 0.2)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
* The largest step is 1 ns, as in the regulation bench. The stop time only
* bounds a sample whose 0 uA window never closes, which the post script
* then fails. A sample that enters the 0 uA window near 4.35 V holds for
* about 8 us, because the rail then discharges only through the divider.
stop when v(done) > 0.5
tran 0.1n 16u 0 1n uic
rusage time
wrdata band.txt v(vout) v(xdut.hold) v(en) v(load_on)
write stress.raw
.endc

.end
