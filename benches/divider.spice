truboost divider and discharge testbench

* ----------------------------------------------------------------------------
* divider.spice  divider and discharge block testbench
* ----------------------------------------------------------------------------

.param vdd = 1.8

* The enable and the comparator come from the logic rail at its set value.
.param vddl = 1.5

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------

vvdd      vdd      0  {vdd}
vvdd_ramp vdd_ramp 0  {vdd}
vvdd_comp vdd_comp 0  {vddl}

ven      en_src 0  pwl(0 {vddl}  2u {vddl}  2.0005u 0)
ren      en_src en 500

ven_ramp en_ramp_src 0  pwl(0 0  1u 0  1.0005u {vddl})
ren_ramp en_ramp_src en_ramp 500

* ----------------------------------------------------------------------------
* Divider, output held by a source
* ----------------------------------------------------------------------------

* VOUT steps by 50 mV at 1 us and returns at 1.5 us. EN falls at 2 us.
vout     vout 0  pwl(0 4.2  1u 4.2  1.001u 4.25  1.5u 4.25  1.501u 4.2)
xdiv     vout tap en vdd 0 divider

* The comparator loads the tap with its input pair. CLK is held low, so the
* kickback is left to the offset testbench.
vref     vref_src 0  0.9
rref     vref_src vref 10k
vclk     clk_src 0   0
rclk     clk_src clk 500
xcomp    tap vref clk en hold run vdd_comp 0 strongarm

* ----------------------------------------------------------------------------
* Divider, tracking the rail's own start-up
* ----------------------------------------------------------------------------
* VOUT and EN_L follow the rail at tt, ss_cold and ff_hot: the first enable
* from rest, a disable with the discharge, and the re-enable 1 us later.
* Every corner runs all three ramps and judges its own, which its supply
* picks (1.62 V at ss_cold, 1.8 V at tt, 1.98 V at ff_hot).
*
* Each ramp is VOUT against the time since its EN_L edge, read at these
* points off the regulation bench's first start-up at that corner (schematic,
* runs of 2026-12-25), with the pump's steps and the ripple after the first
* HOLD left out. Both enables take the same ramp, and the discharge takes
* the rail from its level to 0 V.

.param t_ramp_on1  = 500n
.param t_ramp_off1 = 4500n
.param t_ramp_on2  = 5500n
.param t_ramp_off2 = 8500n

*          time since EN_L (us) and VOUT (V)
.func rise_tt(x) {pwl(x*1e6,
+          0,    0.000,  0.02, 0.040,  0.05, 0.211,  0.1,  0.495,
+          0.2,  1.079,  0.3,  1.679,  0.4,  2.265,  0.5,  2.842,
+          0.6,  3.347,  0.7,  3.766,  0.75, 3.933,  0.8,  4.103,
+          0.85, 4.231,  0.875,4.293,  0.9,  4.306,  1.0,  4.350,
+          1.5,  4.220,  100,  4.220)}
.func fall_tt(x) {pwl(x*1e6,
+          0,    4.220,  0.01, 4.020,  0.02, 3.738,  0.04, 3.266,
+          0.06, 2.866,  0.1,  2.029,  0.15, 0.988,  0.2,  0.200,
+          0.25, 0.014,  0.3,  0.000,  100,  0.000)}

.func rise_ss(x) {pwl(x*1e6,
+          0,    0.000,  0.02, 0.022,  0.05, 0.103,  0.1,  0.288,
+          0.2,  0.618,  0.3,  0.989,  0.4,  1.356,  0.5,  1.728,
+          0.6,  2.077,  0.7,  2.448,  0.8,  2.777,  0.9,  3.084,
+          1.0,  3.351,  1.1,  3.575,  1.2,  3.764,  1.3,  3.918,
+          1.4,  4.035,  1.5,  4.120,  1.6,  4.181,  1.65, 4.202,
+          1.7,  4.223,  2.0,  4.200,  100,  4.200)}
.func fall_ss(x) {pwl(x*1e6,
+          0,    4.200,  0.01, 4.114,  0.02, 3.928,  0.04, 3.526,
+          0.06, 3.198,  0.1,  2.560,  0.15, 1.759,  0.2,  1.015,
+          0.25, 0.341,  0.3,  0.029,  0.4,  0.000,  100,  0.000)}

.func rise_ff(x) {pwl(x*1e6,
+          0,    0.000,  0.02, 0.063,  0.05, 0.318,  0.1,  0.739,
+          0.2,  1.565,  0.3,  2.388,  0.4,  3.173,  0.5,  3.796,
+          0.55, 4.062,  0.6,  4.298,  0.8,  4.337,  1.2,  4.250,
+          100,  4.250)}
.func fall_ff(x) {pwl(x*1e6,
+          0,    4.250,  0.01, 3.985,  0.02, 3.621,  0.04, 3.101,
+          0.06, 2.640,  0.1,  1.657,  0.15, 0.598,  0.2,  0.067,
+          0.25, 0.007,  0.3,  0.000,  100,  0.000)}

bramp_tt  vramp_tt      0  v = time < t_ramp_on1 ? 0 : time < t_ramp_off1 ? rise_tt(time - t_ramp_on1)
+         : time < t_ramp_on2 ? fall_tt(time - t_ramp_off1) : time < t_ramp_off2 ? rise_tt(time - t_ramp_on2)
+         : fall_tt(time - t_ramp_off2)
bramp_ss  vramp_ss_cold 0  v = time < t_ramp_on1 ? 0 : time < t_ramp_off1 ? rise_ss(time - t_ramp_on1)
+         : time < t_ramp_on2 ? fall_ss(time - t_ramp_off1) : time < t_ramp_off2 ? rise_ss(time - t_ramp_on2)
+         : fall_ss(time - t_ramp_off2)
bramp_ff  vramp_ff_hot  0  v = time < t_ramp_on1 ? 0 : time < t_ramp_off1 ? rise_ff(time - t_ramp_on1)
+         : time < t_ramp_on2 ? fall_ff(time - t_ramp_off1) : time < t_ramp_off2 ? rise_ff(time - t_ramp_on2)
+         : fall_ff(time - t_ramp_off2)

* EN_L of the three ramps, 0.5 ns edges
vramp_en  ramp_en_src 0  pwl(0 0
+         {t_ramp_on1}  0 {t_ramp_on1+0.5n}  {vddl} {t_ramp_off1} {vddl} {t_ramp_off1+0.5n} 0
+         {t_ramp_on2}  0 {t_ramp_on2+0.5n}  {vddl} {t_ramp_off2} {vddl} {t_ramp_off2+0.5n} 0)
rramp_tt  ramp_en_src ramp_en_tt      500
rramp_ss  ramp_en_src ramp_en_ss_cold 500
rramp_ff  ramp_en_src ramp_en_ff_hot  500

.csparam vsup = {vdd}

xtrack_tt  vramp_tt tap_tt ramp_en_tt vdd 0 divider
rref_tt    vref_src vref_tt 10k
xcomp_tt   tap_tt vref_tt clk ramp_en_tt hold_tt run_tt vdd_comp 0 strongarm

xtrack_ss  vramp_ss_cold tap_ss_cold ramp_en_ss_cold vdd 0 divider
rref_ss    vref_src vref_ss 10k
xcomp_ss   tap_ss_cold vref_ss clk ramp_en_ss_cold hold_ss run_ss vdd_comp 0 strongarm

xtrack_ff  vramp_ff_hot tap_ff_hot ramp_en_ff_hot vdd 0 divider
rref_ff    vref_src vref_ff 10k
xcomp_ff   tap_ff_hot vref_ff clk ramp_en_ff_hot hold_ff run_ff vdd_comp 0 strongarm

* ----------------------------------------------------------------------------
* Discharge, output and V1 pre-charged
* ----------------------------------------------------------------------------

* The 100 pF is the off-chip load. V1 carries the two 7 pF stage-1 flying
* capacitors as kit MIM devices and 0.3 pF of estimated pump parasitics.
cload    vout_dis 0  100p
xcfly1   v1_dis 0 sky130_fd_pr__cap_mim_m3_1 W=59 L=59 MF=1 m=1
xcfly2   v1_dis 0 sky130_fd_pr__cap_mim_m3_1 W=59 L=59 MF=1 m=1
cpar_v1  v1_dis 0  0.3p
xdis     vout_dis v1_dis en vdd 0 discharge

.ic v(vout_dis)=4.41 v(v1_dis)=3.8

* ----------------------------------------------------------------------------
* Discharge, off-state leakage
* ----------------------------------------------------------------------------

vout_leak vout_leak 0  4.41
vv1_leak  v1_leak   0  {2*vdd}
xleak     vout_leak v1_leak en_ramp vdd_ramp 0 discharge

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
save all
* Gear integration avoids the trapezoidal ringing that swamps nA currents.
option method=gear
tran 1n 21u 0 5n
write stress.raw

* A failed meas keeps the value set here, so every figure built on one fails.
let unset = -1
let tap_ratio = unset
let idiv_ua = unset
let idiv_off_na = unset
let tap_step_error_pct = unset
let t_discharge_ns = unset
let t_discharge_v1_ns = unset
let idd_off_na = unset
let ileak_na = unset
let ileak_v1_na = unset
let vout_dc = unset
let tap_dc = unset
let iout_dc = unset
let vout_step = unset
let tap_step = unset
let iout_off = unset
let idd_off = unset
let iout_leak = unset
let iv1_leak = unset
let t_en_fall = unset
let t_vout_low = unset
let t_v1_low = unset

* DC ratio and string current before the step
meas tran vout_dc   find v(vout) at=0.95u
meas tran tap_dc    find v(tap)  at=0.95u
meas tran iout_dc   avg  i(vout) from=0.5u to=0.95u
if tap_dc > 0.1
  let tap_ratio = vout_dc / tap_dc
end
if iout_dc < 0
  let idiv_ua = -iout_dc * 1e6
end

* Tap step 100 ns after a 50 mV output step
meas tran vout_step find v(vout) at=1.101u
meas tran tap_step  find v(tap)  at=1.101u
let step_expected = (vout_step - vout_dc) * 3 / 14
if step_expected > 1m
  let tap_step_error_pct = ((tap_step - tap_dc) / step_expected - 1) * 100
end

* Off state with EN low and VOUT still at 4.2 V
* The window starts 12 us after the EN fall, so the tap has decayed and only
* leakage remains.
meas tran iout_off avg i(vout) from=14u to=16u
meas tran idd_off  avg i(vvdd) from=14u to=16u
let idiv_off_na = -iout_off * 1e9
let idd_off_na = -idd_off * 1e9

* Discharge switches off, VOUT at 4.41 V and V1 at twice VDD
meas tran iout_leak avg i(vout_leak) from=14u to=16u
meas tran iv1_leak  avg i(vv1_leak)  from=14u to=16u
let ileak_na = -iout_leak * 1e9
let ileak_v1_na = -iv1_leak * 1e9

* Tap error at the first 4.2 V crossing of each enable, against 3/14 of
* VOUT, first enable ahead of the second. A case that cannot be measured
* prints 1000 mV, so it fails.
set ramp = tt
if vsup < 1.7
  set ramp = ss_cold
end
if vsup > 1.9
  set ramp = ff_hot
end
foreach enable 1 2
  let t_on = unset
  let t_cross = unset
  let v_cross = unset
  let tap_cross = unset
  let tap_error_mv = 1000
  meas tran t_on when v(ramp_en_$ramp)=0.75 rise=$enable
  if t_on > 0
    meas tran t_cross when v(vramp_$ramp)=4.2 rise=1 td=$&t_on
  end
  if t_cross > t_on
    meas tran v_cross find v(vramp_$ramp) at=$&t_cross
    meas tran tap_cross find v(tap_$ramp) at=$&t_cross
    if v_cross > 4
      let tap_error_mv = (tap_cross - v_cross * 3 / 14) * 1e3
    end
  end
  echo "tap_error_mv = $&tap_error_mv"
end

* Discharge from the EN fall
meas tran t_en_fall  when v(en)=0.9 fall=1
meas tran t_vout_low when v(vout_dis)=0.2 fall=1
meas tran t_v1_low   when v(v1_dis)=0.2 fall=1
if t_vout_low > t_en_fall
  let t_discharge_ns = (t_vout_low - t_en_fall) * 1e9
end
if t_v1_low > t_en_fall
  let t_discharge_v1_ns = (t_v1_low - t_en_fall) * 1e9
end

echo "tap_ratio = $&tap_ratio"
echo "idiv_ua = $&idiv_ua"
echo "idiv_off_na = $&idiv_off_na"
echo "tap_step_error_pct = $&tap_step_error_pct"
echo "t_discharge_ns = $&t_discharge_ns"
echo "t_discharge_v1_ns = $&t_discharge_v1_ns"
echo "idd_off_na = $&idd_off_na"
echo "ileak_na = $&ileak_na"
echo "ileak_v1_na = $&ileak_v1_na"
.endc

.end
