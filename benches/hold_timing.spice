* truboost hold timing testbench
* ----------------------------------------------------------------------------
* hold_timing.spice  counter's stop against HOLD's arrival before LCLK
* ----------------------------------------------------------------------------

.include $ROOT/build/synth/startup_counter.spice

.include $ROOT/build/stress/hold_timing.save

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* CLK rises at 10 + 20k ns. Every 200 ns the rail is enabled 3 ns after a
* CLK rising edge for 170 ns, and HOLD rises about five cycles after the
* enable's CLK edge. The HOLD pulse repeats 0.5 ns later than the enable
* in each window, so over the windows it slides from 5.5 ns before a CLK
* rising edge to 3 ns after it. LCLK rises 1.3 to 2.3 ns after CLK at the
* three corners, so HOLD reaches the counter from more than 6 ns before
* an LCLK rising edge to just after one.

.param t_edge    = 0.5n
.param t_rst     = 63n
.param t_en      = 293n
.param t_on      = 170n
.param t_window  = 200n
.param t_hold    = 384.5n
.param t_held    = 85n
.param t_slide   = 0.5n
.param windows   = 18

.csparam t_en     = {t_en}
.csparam t_window = {t_window}
.csparam windows  = {windows}

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

vdd   vdd  0  {vdd}

vclk  clk_src  0  pulse(0 {vdd} 10n {t_edge} {t_edge} 9.5n 20n)
rclk  clk_src  clk  500

vrst  rst_src  0  pwl(0 0 {t_rst} 0 {t_rst+t_edge} {vdd})
rrst  rst_src  rst_n  500

ven   en_src  0  pulse(0 {vdd} {t_en} {t_edge} {t_edge} {t_on} {t_window})
ren   en_src  en  500

vtm   tm_src  0  0
rtm   tm_src  tm_shift  500

vref  vref_src  0  0.9
rref  vref_src  vref  10k

* The tap sits 20 mV below the reference, so the comparator decides to run
* on every CLKC pulse and loads CLKC, RUN and the logic rail as in the
* rail's start-up.
vtap  tap_src  0  0.88
rtap  tap_src  tap  10k
ctap  tap  0  1.3p

* HOLD in place of the comparator
* The source follows VDDL, as the comparator's output stage does, and
* drives the counter through 5 kOhm and the route's 10 fF.
vslide  slide  0  pulse(0 1 {t_hold} 0.2n 0.2n {t_held} {t_window+t_slide})
bhold   hold_src  0  v = v(vddl) * v(slide)
rhold   hold_src  hold  5k
chold   hold  0  10f

* ----------------------------------------------------------------------------
* Logic rail, clock generator, comparator, counter and drivers
* ----------------------------------------------------------------------------

xldo   vdd vref en tm_shift vddl 0  ldo

xgen   clk en rst_n tm_shift run ph1 ph2 clkc lclk en_l rst_l tm_l vddl 0  clkgen
xcmp   tap vref clkc en_l hold_cmp run vddl 0                             strongarm
xcount lclk rst_l en_l hold tm_l sdo_l vddl 0                             startup_counter
xsdo   sdo_l tm_sdo vdd 0                                                 sdodrv

* Plate drivers' inputs
* Each phase drives two UP and two DOWN inputs of clkdrv, 8.1 um2 of
* g5v0d10v5 gate, about 30 fF with the route. The drivers themselves run
* from VDD, so they are left out.
cph1    ph1  0  30f
cph2    ph2  0  30f

* Estimated wiring
cclkc     clkc      0  15f
clclk     lclk      0  20f
cen_l     en_l      0  30f
chold_cmp hold_cmp  0  10f
crun      run       0  10f
cvddl     vddl      0  50f
ctester   tm_sdo    0  5p

* Gear integration, as in the tester_pin bench, because trapezoidal
* integration rang on the counter cells' stack nodes.
.option method=gear

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
let t_stop = $&t_en + $&windows * $&t_window
tran 0.02n $&t_stop 0 0.2n
rusage time
wrdata hold_timing.txt v(clk) v(en) v(lclk) v(hold) v(vddl) v(sdo_l) v(xcount.code_6) v(xcount.code_5) v(xcount.code_4) v(xcount.code_3) v(xcount.code_2) v(xcount.code_1) v(xcount.code_0)
write stress.raw
.endc

.end
