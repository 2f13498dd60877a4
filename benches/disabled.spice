* truboost disabled supply current testbench
* ----------------------------------------------------------------------------
* disabled.spice  supply current with EN low and CLK running
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump.spice
.include $ROOT/spice/truboost.spice

* Counter as cells
* d_cosim draws nothing from its rail, so in this bench the counter is its
* synthesised sky130_fd_sc_hd cells, and its leakage is drawn from VDD
* through the logic rail.
.include $ROOT/build/synth/startup_counter.spice
.include $ROOT/spice/startup_counter_cells.spice

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
* VDD ramps up in 100 ns with EN, TM_SHIFT and RST_N low and CLK running.
* The current is averaged over the last 1 us, after 2 us of settling.

vdd   vdd  0  pwl(0 0 100n {vdd})

vclk  clk_src  0  pulse(0 {vdd} 10n 0.5n 0.5n 9.5n 20n)
rclk  clk_src  clk  500

vref  vref_src  0  0.9
rref  vref_src  vref  10k

ven   en_src   0  0
ren   en_src   en  500
vtm   tm_src   0  0
rtm   tm_src   tm_shift  500
vrst  rst_src  0  pwl(0 0 200n 0 200.5n {vdd})
rrst  rst_src  rst_n  500

xdut  vdd 0 clk vref en rst_n tm_shift tm_sdo vout  truboost

ctester  tm_sdo  0  5p
cload    vout    0  100p

* Gear integration, because trapezoidal integration rang from step to step on
* the counter cells' stack nodes and lifted one of them to 2.4 V.
.option method=gear
* The operating point is taken with VDD at 0 V, where the divider string's
* inner nodes float, and the resistor model overflowed there at tt; 1 Tohm
* from every node to ground defines them and draws about 2 pA a node.
* Starting from every node at 0 V (uic) instead left the regulator's
* standing loop settling for over 4 us (runs of 2026-12-25).
.option rshunt=1e12

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
* The largest step of 1 ns is a tenth of a CLK half period; against 0.1 ns
* the current at ff_hot moved by less than 1 nA (runs of 2026-12-25).
tran 0.1n 3u 0 1n
write stress.raw
meas tran idd_avg avg i(vdd) from=2u to=3u
let idd_off_ua = -idd_avg * 1e6
echo "idd_off_ua = $&idd_off_ua"
meas tran vout_off max v(vout) from=2u to=3u
meas tran v1_off max v(xdut.v1) from=2u to=3u
* Same run with CLK held low: CLK is stopped in the first gate, so the two
* currents must differ by less than 0.1 uA (design review, fault 5).
alter @vclk[pulse] = [ 0 0 10n 0.5n 0.5n 9.5n 20n ]
tran 0.1n 3u 0 1n
write stress2.raw
meas tran idd_low avg i(vdd) from=2u to=3u
let idd_off_clk_low_ua = -idd_low * 1e6
let idd_clock_delta_ua = tran1.idd_off_ua - idd_off_clk_low_ua
echo "idd_off_clk_low_ua = $&idd_off_clk_low_ua"
echo "idd_clock_delta_ua = $&idd_clock_delta_ua"
.endc

.end
