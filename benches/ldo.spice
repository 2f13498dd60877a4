* truboost logic-rail regulator testbench
* ----------------------------------------------------------------------------
* ldo.spice  loop gain, power-up, enable and read-out of VDDL
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------
* VDD ramps from 0 in 100 ns with EN low, and VDDL must follow it and stop
* at its set value. EN then rises with the logic's load and falls, and the
* code is read out with EN low and TM_SHIFT high. A second transient repeats
* the power-up with an 8 us ramp. Run at VDD 1.62 V (--at vdd=1.62), the
* loaded window gives the dropout figure.

.param t_ramp   = 100n
.param t_slow   = 8u
.param t_en_r   = 10u
.param t_en_f   = 14u
.param t_tm_r   = 16u
.param t_tm_f   = 18u
.param t_stop   = 20u
.param t_edge   = 0.5n

* Load profile of clkgen, strongarm and the counter on VDDL, measured at
* 1.6 V and ff_hot and kept for the 1.5 V set value as the larger: 0.6 pC in
* about 1 ns after every CLK edge with EN high, 0.36 pC with EN low and
* TM_SHIFT high, so 60 and 36 uA on average.
.param i_peak_on  = 1m
.param i_peak_tm  = 0.6m
.param i_small    = 0
.param i_large    = 60u

.csparam vdd_v    = {vdd}
.csparam t_ramp   = {t_ramp}
.csparam t_slow   = {t_slow}
.csparam i_small  = {i_small}
.csparam i_large  = {i_large}
.csparam t_set    = {t_en_r-5u}
.csparam t_en_r   = {t_en_r}
.csparam t_on     = {t_en_f-2u}
.csparam t_en_f   = {t_en_f}
.csparam t_tm_r   = {t_tm_r}
.csparam t_stop   = {t_stop}

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

vdd   vdd  0  dc {vdd}  pwl(0 0 {t_ramp} {vdd})

ven   en_src  0  dc {vdd}  pwl(0 0 {t_en_r} 0 {t_en_r+t_edge} {vdd} {t_en_f} {vdd} {t_en_f+t_edge} 0)
ren   en_src  en  500

vtm   tm_src  0  dc 0  pwl(0 0 {t_tm_r} 0 {t_tm_r+t_edge} {vdd} {t_tm_f} {vdd} {t_tm_f+t_edge} 0)
rtm   tm_src  tm_shift  500

vref  vref_src  0  0.9
rref  vref_src  vref  10k

* ----------------------------------------------------------------------------
* Regulator
* ----------------------------------------------------------------------------

xdut  vdd vref en tm_shift vddl 0  ldo

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* The AC runs use the DC sink alone. In the transient, the edge charges
* follow CLK edges only inside the EN and TM_SHIFT windows, and the sink
* fades below 0.2 V so that it never pulls VDDL negative at power-up.

vsense  vddl  vload  0
cload   vload  0  2p
iload   vload  0  dc {i_small}

vtrain  train  0  pulse(0 1 10n 0.4n 0.4n 0.2n 10n)
vwin    win    0  pwl(0 0 {t_en_r+3n} 0 {t_en_r+3.1n} {i_peak_on} {t_en_f} {i_peak_on} {t_en_f+0.1n} 0
+                     {t_tm_r} 0 {t_tm_r+0.1n} {i_peak_tm} {t_tm_f} {i_peak_tm} {t_tm_f+0.1n} 0)
bedge   vload  0  i = v(win) * v(train) * min(1, max(v(vload), 0) / 0.2)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Loop gain
* The probe source in the regulator sits between the divider tap and the
* amplifier's gate. The tap's capacitive divider keeps its impedance far
* below the gate's up to the crossover, so one voltage injection suffices.
let margins = vector(3)
let loads = vector(2)
let loads[0] = $&i_small
let loads[1] = $&i_large
alter @v.xdut.vloop[acmag] = 1
let k = 0
while k < 3
  if k < 2
    alter iload dc = loads[k]
  else
    alter iload dc = $&i_small
    alter ven dc = 0
  end
  ac dec 40 10 1g
  let loop = -v(xdut.fbd) / v(xdut.fb)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  meas ac f_unity when loop_db = 0 fall = 1
  meas ac ph_unity find loop_ph at = f_unity
  let margins[k] = 180 + ph_unity
  let k = k + 1
end
alter ven dc = $&vdd_v
alter iload dc = 0
alter @v.xdut.vloop[acmag] = 0

let pm_small = margins[0]
let pm_large = margins[1]
let pm_low_power = margins[2]
let phase_margin_deg = min(pm_small, pm_large)
echo "pm_small_deg = $&pm_small"
echo "pm_large_deg = $&pm_large"
echo "pm_low_power_deg = $&pm_low_power"
echo "phase_margin_deg = $&phase_margin_deg"

* Power-up and enable
tran 1n $&t_stop uic
let i_own = -i(vdd) - i(vsense)
let t_check = t_ramp + 0.4u
meas tran vddl_at_0p5us_v find v(vddl) at = $&t_check
meas tran vddl_powerup_max_v max v(vddl) from = 0 to = $&t_en_r
meas tran vddl_set_v avg v(vddl) from = $&t_set to = $&t_en_r
meas tran vddl_enable_min_v min v(vddl) from = $&t_en_r to = $&t_en_f
meas tran vddl_enable_max_v max v(vddl) from = $&t_en_r to = $&t_en_f
meas tran vddl_loaded_v avg v(vddl) from = $&t_on to = $&t_en_f
meas tran vddl_on_low min v(vddl) from = $&t_on to = $&t_en_f
meas tran vddl_on_high max v(vddl) from = $&t_on to = $&t_en_f
let vddl_on_pp_mv = (vddl_on_high - vddl_on_low) * 1e3
echo "vddl_on_pp_mv = $&vddl_on_pp_mv"
meas tran vddl_disable_max_v max v(vddl) from = $&t_en_f to = $&t_tm_r
meas tran vddl_disable_min_v min v(vddl) from = $&t_en_f to = $&t_tm_r
meas tran vddl_readout_min_v min v(vddl) from = $&t_tm_r to = $&t_stop
meas tran vddl_readout_max_v max v(vddl) from = $&t_tm_r to = $&t_stop
meas tran i_on avg i_own from = $&t_on to = $&t_en_f
meas tran i_off avg i_own from = $&t_set to = $&t_en_r
meas tran i_load_on avg i(vsense) from = $&t_on to = $&t_en_f
let idd_on_ua = i_on * 1e6
let idd_off_ua = i_off * 1e6
let load_on_ua = i_load_on * 1e6
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "load_on_ua = $&load_on_ua"
write stress.raw

* Slow ramp
* The run stops at t_en_r, so EN stays low throughout.
alter @vdd[pwl] = [ 0 0 $&t_slow $&vdd_v ]
tran 2n $&t_en_r uic
let t_slow_end = t_slow + 0.4u
meas tran vddl_slow_max_v max v(vddl) from = 0 to = $&t_en_r
meas tran vddl_slow_settled_v find v(vddl) at = $&t_slow_end
.endc

.end
