* doubler_current
* ----------------------------------------------------------------------------
* doubler_current.spice  pump current, open-circuit output and stress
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
* rhold is raised to 1e15 for the open-circuit run
rhold   vout  vhold 1
vhold   vhold 0     pwl(0 0 20n 0 220n 0)

* V1 and VOUT start discharged, as the discharge block leaves them while disabled
vdis    dis 0 pwl(0 {vsup_bench} 15n {vsup_bench} 16n 0)
xmdis1  v1   dis 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmdis2  vout dis 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Zero-volt reference for the stress pairs that end on VSS
vground ground 0 0

.save v(vout) v(v1) v(vdd) i(vhold) i(vdd) v(ground)
+ v(xpump.fa1) v(xpump.fb1) v(xpump.x1.ga) v(xpump.x1.gb) v(xpump.x1.wa) v(xpump.x1.wb)
+ v(xpump.ck1a) v(xpump.ck1b)
+ v(xpump.fa2) v(xpump.fb2) v(xpump.x2.ga) v(xpump.x2.gb) v(xpump.x2.wa) v(xpump.x2.wb)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Held output levels
* ----------------------------------------------------------------------------

set levels = ( 0 2 3.5 4.2 )
set index = 1
foreach name 0v 2v 3p5v 4p2v
  alter @vhold[pwl] = [ 0 0 20n 0 220n $levels[$index] ]
  tran 0.1n 800n 0 0.1n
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
  let index = $index + 1
  set index = "$&index"
  destroy all
end

* ----------------------------------------------------------------------------
* Open-circuit output
* ----------------------------------------------------------------------------

alter rhold = 1e15
tran 0.1n 3.5u 0 0.1n
meas tran vend  avg v(vout) from=3.3u to=3.5u
meas tran vprev avg v(vout) from=2.9u to=3.1u
meas tran vone  avg v(v1)   from=3.3u to=3.5u
let drift_mv = (vend - vprev)*1e3
echo "voc_v = $&vend"
echo "voc_drift_mv = $&drift_mv"
echo "v1_oc_v = $&vone"

* Every pair of terminals of every g5v0d10v5 device in both stages
set terma = ( xpump.fa1 xpump.fa1 xpump.fb1 xpump.fa1 xpump.fa1 xpump.fa1 xpump.x1.ga xpump.x1.ga v1 xpump.fb1 xpump.fb1 xpump.fb1 xpump.x1.gb xpump.x1.gb v1 vdd vdd xpump.x1.ga xpump.x1.ga xpump.ck1a xpump.ck1a xpump.x1.ga xpump.ck1a xpump.x1.gb xpump.x1.gb xpump.ck1b xpump.ck1b xpump.x1.gb xpump.ck1b )
set termb = ( xpump.fb1 vdd vdd xpump.x1.ga v1 xpump.x1.wa v1 xpump.x1.wa xpump.x1.wa xpump.x1.gb v1 xpump.x1.wb v1 xpump.x1.wb xpump.x1.wb v1 xpump.x1.wa xpump.ck1a xpump.fb1 xpump.fb1 xpump.x1.wb ground ground xpump.ck1b xpump.fa1 xpump.fa1 xpump.x1.wa ground ground )
set terma2 = ( xpump.fa2 xpump.fa2 xpump.fb2 xpump.fa2 xpump.fa2 xpump.fa2 xpump.x2.ga xpump.x2.ga vout xpump.fb2 xpump.fb2 xpump.fb2 xpump.x2.gb xpump.x2.gb vout v1 v1 xpump.x2.ga xpump.x2.ga xpump.fb1 xpump.fb1 xpump.x2.ga xpump.fb1 xpump.x2.gb xpump.x2.gb xpump.fa1 xpump.fa1 xpump.x2.gb xpump.fa1 )
set termb2 = ( xpump.fb2 v1 v1 xpump.x2.ga vout xpump.x2.wa vout xpump.x2.wa xpump.x2.wa xpump.x2.gb vout xpump.x2.wb vout xpump.x2.wb xpump.x2.wb vout xpump.x2.wa xpump.fb1 xpump.fb2 xpump.fb2 xpump.x2.wb xpump.fa1 xpump.fa1 xpump.fa1 xpump.fa2 xpump.fa2 xpump.x2.wa xpump.fb1 xpump.fb1 )
let hv = 0
let i = 1
while i <= 29
  let d1 = vecmax(abs(v($terma[$&i]) - v($termb[$&i])))
  let d2 = vecmax(abs(v($terma2[$&i]) - v($termb2[$&i])))
  let hv = (hv + d1 + abs(hv - d1))/2
  let hv = (hv + d2 + abs(hv - d2))/2
  let i = i + 1
end
echo "stress_hv_v = $&hv"
.endc
.end
