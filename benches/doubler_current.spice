* doubler_current
* ----------------------------------------------------------------------------
* doubler_current.spice  pump current and open-circuit output
* ----------------------------------------------------------------------------

.include $ROOT/spice/pump.spice

.param vsup_bench={vdd}
.csparam vsup={vdd}

* ----------------------------------------------------------------------------
* Supply and phases
* ----------------------------------------------------------------------------

vdd     vdd  0  {vsup_bench}
vph1    ph1s 0  pulse(0 {vsup_bench} 20.5n 0.5n 0.5n 8.5n 20n)
vph2    ph2s 0  pulse(0 {vsup_bench} 30.5n 0.5n 0.5n 8.5n 20n)
rph1    ph1s ph1 500
rph2    ph2s ph2 500

* ----------------------------------------------------------------------------
* Pump and output
* ----------------------------------------------------------------------------

xpump   ph1 ph2 v1 vout vdd 0 pump

cout    vout  0     100p
rhold   vout  vhold 1
vhold   vhold 0     pwl(0 0 20n 0 220n 0)

* V1 and VOUT start discharged, as the discharge block leaves them while disabled
vdis    dis 0 pwl(0 {vsup_bench} 15n {vsup_bench} 16n 0)
xmdis1  v1   dis 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmdis2  vout dis 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.save all

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Held output levels
* ----------------------------------------------------------------------------

set levels = ( 0 2 3.5 4.2 4.6 )
set index = 1
set iout_last_ua = 0
foreach name 0v 2v 3p5v 4p2v 4p6v
  alter @vhold[pwl] = [ 0 0 20n 0 220n $levels[$index] ]
  tran 0.1n 800n 0 0.1n
  write stress{$index}.raw
  meas tran iout avg i(vhold) from=600n to=800n
  meas tran idd  avg i(vdd)   from=600n to=800n
  meas tran vone avg v(v1)    from=600n to=800n
  let iout_ua = iout*1e6
  let idd_ua  = -idd*1e6
  let ratio   = idd_ua/iout_ua
  echo "iout_{$name}_ua = $&iout_ua"
  echo "idd_{$name}_ua = $&idd_ua"
  echo "supply_ratio_{$name} = $&ratio"
  echo "v1_{$name}_v = $&vone"
  set iout_before_ua = "$iout_last_ua"
  set iout_last_ua = "$&iout_ua"
  let index = $index + 1
  set index = "$&index"
  destroy all
end

* ----------------------------------------------------------------------------
* Open-circuit output
* ----------------------------------------------------------------------------
* V_oc is the zero-current point of the line through the last two held
* levels, 4.2 V and 4.6 V. An unloaded run would take VOUT to 5.54 V at
* ff_hot, past the g5v0d10v5 limit of the discharge NMOS on VOUT.

let voc = 4.6 + 0.4 * $iout_last_ua / ($iout_before_ua - $iout_last_ua)
echo "voc_v = $&voc"
.endc
.end
