* truboost disabled supply current testbench
* ----------------------------------------------------------------------------
* disabled.spice  supply current with EN low and CLK running
* ----------------------------------------------------------------------------

.include $ROOT/spice/startup_counter_cosim.spice
.include $ROOT/spice/pump.spice
.include $ROOT/spice/truboost.spice
.model counter_vvp d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/startup_counter.vvp"]

* Counter as cells
* d_cosim draws nothing from VDD, so the synthesised counter is added as
* transistors for its leakage. Its clock and hold inputs are tied low, as
* LCLK and HOLD are while EN is low.
.include $ROOT/build/synth/startup_counter.spice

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
xcells  0 rst_n en 0 tm_shift tm_sdo_cells vdd 0  startup_counter

ctester  tm_sdo  0  5p
cload    vout    0  100p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
tran 0.1n 3u
meas tran idd_avg avg i(vdd) from=2u to=3u
let idd_off_ua = -idd_avg * 1e6
echo "idd_off_ua = $&idd_off_ua"
meas tran vout_off max v(vout) from=2u to=3u
meas tran v1_off max v(xdut.v1) from=2u to=3u
.endc

.end
