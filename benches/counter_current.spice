* truboost counter running current testbench
* ----------------------------------------------------------------------------
* counter_current.spice  supply current of the synthesised start-up counter
* ----------------------------------------------------------------------------
* d_cosim draws nothing from its rail, so the regulation bench leaves the
* running counter out of idd_ua and efficiency_pct. This bench runs the
* synthesised counter as sky130_fd_sc_hd transistors from its own supply at
* the logic rail's set value, at 50 MHz: it
* counts from enable to the first HOLD, then stays stopped while LCLK runs
* and HOLD toggles as it does in regulation.

.include $ROOT/build/synth/startup_counter.spice

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
* LCLK rises at 10 + 20k ns; EN rises 2 ns after an edge at 203 ns, the
* first HOLD comes at 812 ns (30 cycles) and HOLD then
* toggles with a period of 400 ns, a run/hold period of the rail at 50 uA.
* Inputs change 2 ns after a rising edge, as the comparator's outputs do.

.param vddl = 1.5

vddl  vddl  0  {vddl}

vclk  clk  0  pulse(0 {vddl} 10n 0.1n 0.1n 9.9n 20n)
vrst  rst_n  0  pwl(0 0 100n 0 100.1n {vddl})
ven   en     0  pwl(0 0 212n 0 212.1n {vddl})
vhold hold_src  0  pulse(0 {vddl} 812n 0.1n 0.1n 199.9n 400n)
rhold hold_src  hold  1k
vtm   tm_shift  0  0

xcells  clk rst_n en hold tm_shift tm_sdo vddl 0  startup_counter
ctm   tm_sdo  0  5f

* Gear integration, because trapezoidal integration rang from step to step on
* the counter cells' stack nodes and lifted one of them to 2.4 V.
.option method=gear

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Counting is averaged over 20 whole cycles before the first HOLD, the
* stopped counter over 2 whole HOLD periods.

.control
set num_threads=1
tran 0.1n 1.82u
write stress.raw
meas tran i_count avg i(vddl) from=400n to=800n
meas tran i_stop  avg i(vddl) from=1012n to=1812n
let counter_count_ua = -i_count * 1e6
let counter_stop_ua  = -i_stop * 1e6
echo "counter_count_ua = $&counter_count_ua"
echo "counter_stop_ua = $&counter_stop_ua"
.endc

.end
