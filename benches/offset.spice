offset  StrongARM threshold on the divider tap
* ----------------------------------------------------------------------------
* offset.spice  comparator threshold through the real tap network
* ----------------------------------------------------------------------------

* clkgen and the comparator run from the logic rail at its set value.
.param vddl = 1.5
.csparam vsup={vddl}

* ----------------------------------------------------------------------------
* Ramp settings
* ----------------------------------------------------------------------------

.param vlo    = 4.08
.param vhi    = 4.32
.param tstart = 150n
.param tramp  = 520n
.param tstop  = 700n

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------

vdd_clk  vdd_clk  0 {vddl}
vdd_cmp  vdd_cmp  0 {vddl}
vdd_div  vdd_div  0 {vdd}

vclk  clk_src 0 pulse(0 {vdd} 5n 0.5n 0.5n 9.5n 20n)
rclk  clk_src clk 500
ven   en_src  0 {vdd}
ren   en_src  en  500
vtm   tm_src  0 0
rtm   tm_src  tm_shift 500
vref  vref_src 0 0.9
rref  vref_src inn 10k

* A coarse pass ramps the tap by 1 mV per decision. The fine pass ramps by
* 0.16 mV per decision from 4 mV below to 4 mV above the coarse result, then
* drops the tap about 13 mV and raises it to the window's top for the delay.
vout  vout 0 pwl(0 {vlo} {tstart} {vlo} {tstart+tramp} {vhi}
+                {tstart+tramp+5n} {vhi-0.06} {tstart+tramp+68n} {vhi-0.06}
+                {tstart+tramp+69n} {vhi} {tstop} {vhi})

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

xdiv  vout tap en vdd_div 0 divider
xclk  clk en en tm_shift run ph1 ph2 clkc lclk en_l rst_l tm_l vdd_clk 0 clkgen
xcmp  tap inn clkc en_l hold run vdd_cmp 0 strongarm

* Loads as at the top level
cph1     ph1   0  20f
cph2     ph2   0  20f
cin_lclk lclk  0  12f
cin_hold hold  0  4f
cw_clkc  clkc  0  15f
cw_hold  hold  0  10f
cw_run   run   0  10f
cw_lclk  lclk  0  20f
cw_vref  inn   0  15f
cw_en_l  en_l  0  30f

.control
set num_threads=1
set fail = 0
save all

* ----------------------------------------------------------------------------
* Coarse pass
* ----------------------------------------------------------------------------

tran 0.1n 700n
write stress.raw
let half = vsup / 2
let t_hold = -1
meas tran hold_start find v(hold) at=140n
meas tran t_hold when v(hold)=$&half rise=1 from=140n
if hold_start > half
  set fail = 1
end
if t_hold < 200e-9
  set fail = 1
end

* The inputs are read at the CLK edge ahead of the first HOLD, where both have
* recovered from the previous kick.
let t_edge = 5e-9 + 10e-9 * floor((t_hold - 5e-9) / 10e-9)
meas tran vout_edge find v(vout) at=$&t_edge
meas tran vtap_edge find v(tap) at=$&t_edge
meas tran vinn_edge find v(inn) at=$&t_edge
let coarse = 1000 * (vtap_edge - vinn_edge)
meas tran vtap_settled find v(tap) at=135n
meas tran vout_settled find v(vout) at=135n
let ratio = vtap_settled / vout_settled
if abs(coarse) > 22
  set fail = 1
end
meas tran idd_cmp avg i(vdd_cmp) from=200n to=600n
let icmp = -1e6 * idd_cmp
set icmp_ua = "$&icmp"

* ----------------------------------------------------------------------------
* Fine pass
* ----------------------------------------------------------------------------

* The tap lags a fast ramp, so the fine window is placed by the settled ratio.
* Near 4.2 V the settled ratio at 4.08 V misplaces the tap by -0.7 to
* +3.9 mV (ss_cold to ff_hot), so the window spans 4 mV either side of the
* coarse result.
let vbot = (vtap_edge - 0.004) / ratio
let vtop = (vtap_edge + 0.004) / ratio
alterparam vlo = $&vbot
alterparam vhi = $&vtop
alterparam tramp = 500n
alterparam tstop = 780n
reset
tran 0.1n 780n
write stress2.raw
let half = vsup / 2
let high = 0.9 * vsup
let t_hold = -1
meas tran hold_start find v(hold) at=140n
meas tran t_hold when v(hold)=$&half rise=1 from=140n
if hold_start > half
  set fail = 1
end
* A first HOLD near either end of the window means the window missed the
* threshold, so the figure fails.
if t_hold < 170e-9
  set fail = 1
end
if t_hold > 640e-9
  set fail = 1
end
let t_edge = 5e-9 + 10e-9 * floor((t_hold - 5e-9) / 10e-9)
meas tran vtap_edge find v(tap) at=$&t_edge
meas tran vinn_edge find v(inn) at=$&t_edge
let vos = 1000 * (vtap_edge - vinn_edge)

* delay at 3 mV of overdrive
let t_up_clkc = -1
let t_up_hold = -1
meas tran t_up_clkc when v(clkc)=$&half rise=1 from=719n to=735n
meas tran t_up_hold when v(hold)=$&high rise=1 from=719n
let tdelay = 1e9 * (t_up_hold - t_up_clkc)
meas tran vtap_up find v(tap) at=725n
meas tran vinn_up find v(inn) at=725n
let overdrive = 1000 * (vtap_up - vinn_up) - vos
if t_up_clkc < 0
  set fail = 1
end
if tdelay < 0
  set fail = 1
end
if tdelay > 10
  set fail = 1
end

if $fail = 0
  let vos_vout = vos * 14 / 3
  echo "vos_mv = $&vos"
  echo "vos_vout_mv = $&vos_vout"
  echo "tdelay_ns = $&tdelay"
  echo "overdrive_mv = $&overdrive"
  echo "icmp_ua = $icmp_ua"
else
  echo "offset: no clean first HOLD on the ramp"
  echo "vos_mv = fail"
end
.endc

.end
