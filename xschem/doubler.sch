v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* doubler.sch  cross-coupled voltage doubler stage with gate inverters
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -640 -560 0 0 0.4 0.4 {}
T {Cross-coupled NMOS} -40 -560 0 0 0.4 0.4 {}
T {24/0.5 in four fingers, about 200 ohm with
the G*VDD gate drive of the opposite node} -40 -520 0 0 0.2 0.2 {}
T {Flying capacitors} 560 -560 0 0 0.4 0.4 {}
T {Four 29.5 um units, 7.0 pF, for at least 80 uA
at 4.2 V at ss_cold with capacitors low (6.0 pF gave 88 uA)} 560 -520 0 0 0.2 0.2 {}
T {Estimated parasitics} 960 -560 0 0 0.4 0.4 {}
T {Wiring on the flying nodes, bottom plate
and wiring on the clock nodes} 960 -520 0 0 0.2 0.2 {}
T {Serial PMOS} -40 -260 0 0 0.4 0.4 {}
T {30/0.5 in six fingers, about 250 ohm
with 2VDD of gate drive} -40 -230 0 0 0.2 0.2 {}
T {Bulk switches} -40 20 0 0 0.4 0.4 {}
T {24/0.5 in four fingers. WA follows the higher of FA and VOUT, WB the
higher of FB and VOUT. At 2/0.5 the well lagged the flying node's 0.3 ns
edge at an enable by up to 0.9 V at ff_hot. 24 um brings that to 0.7 V,
and twice that width costs pump current at ss_cold for 0.2 V more.
WA and WB are plain n-wells, so neither needs a switch to VIN.} -40 160 0 0 0.2 0.2 {}
T {Gate inverters} -40 260 0 0 0.4 0.4 {}
T {8/0.5 up in two fingers, 4/0.5 down. Each serial
gate (about 70 fF) follows its flying node's edge,
which raises the pump current at 4.2 V at ss_cold
from 100 to 120 uA against 2/0.5 and 1/0.5.
Each NMOS sits in its own p-well and deep
n-well, both tied to its source LA or LB.} -40 620 0 0 0.2 0.2 {}
T {Well junctions} 560 200 0 0 0.4 0.4 {}
T {MNA and MNB sit in one p-well whose deep n-well and ring are tied to
VIN with it, as for the gate inverters, so no p-well to deep n-well
junction exists. WA and WB are plain n-wells in the substrate and are
ports. Their junctions and those of the deep n-wells are kit diodes in
the pump, outside this cell, so that LVS of the drawn cell has no device
to match for them.} 560 400 0 0 0.2 0.2 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -460 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=CKA}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=CKB}
C {iopin.sym} -600 -340 0 0 {name=p5 lab=FA}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=FB}
C {ipin.sym} -600 -260 0 0 {name=p7 lab=IA}
C {ipin.sym} -600 -220 0 0 {name=p8 lab=IB}
C {iopin.sym} -600 -180 0 0 {name=p9 lab=LA}
C {iopin.sym} -600 -140 0 0 {name=p10 lab=LB}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=VSS}
C {iopin.sym} -600 -60 0 0 {name=p12 lab=WA}
C {iopin.sym} -600 -20 0 0 {name=p13 lab=WB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -400 0 0 {name=MNA
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=FA}
C {lab_pin.sym} 20 -370 0 1 {name=l2 sig_type=std_logic lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=FB}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=MNB
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 -430 0 1 {name=l5 sig_type=std_logic lab=FB}
C {lab_pin.sym} 320 -370 0 1 {name=l6 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 280 -400 0 0 {name=l7 sig_type=std_logic lab=FA}
C {lab_pin.sym} 320 -400 0 1 {name=l8 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -150 0 0 {name=MPA
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l9 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 -120 0 1 {name=l10 sig_type=std_logic lab=FA}
C {lab_pin.sym} -20 -150 0 0 {name=l11 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 -150 0 1 {name=l12 sig_type=std_logic lab=WA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -150 0 0 {name=MPB
L=0.5
W=30
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 -180 0 1 {name=l13 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 320 -120 0 1 {name=l14 sig_type=std_logic lab=FB}
C {lab_pin.sym} 280 -150 0 0 {name=l15 sig_type=std_logic lab=GB}
C {lab_pin.sym} 320 -150 0 1 {name=l16 sig_type=std_logic lab=WB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 100 0 0 {name=MWA1
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l17 sig_type=std_logic lab=WA}
C {lab_pin.sym} 20 130 0 1 {name=l18 sig_type=std_logic lab=FA}
C {lab_pin.sym} -20 100 0 0 {name=l19 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 20 100 0 1 {name=l20 sig_type=std_logic lab=WA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 100 0 0 {name=MWA2
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 70 0 1 {name=l21 sig_type=std_logic lab=WA}
C {lab_pin.sym} 220 130 0 1 {name=l22 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 180 100 0 0 {name=l23 sig_type=std_logic lab=FA}
C {lab_pin.sym} 220 100 0 1 {name=l24 sig_type=std_logic lab=WA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 100 0 0 {name=MWB1
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l29 sig_type=std_logic lab=WB}
C {lab_pin.sym} 620 130 0 1 {name=l30 sig_type=std_logic lab=FB}
C {lab_pin.sym} 580 100 0 0 {name=l31 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 620 100 0 1 {name=l32 sig_type=std_logic lab=WB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 100 0 0 {name=MWB2
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 70 0 1 {name=l33 sig_type=std_logic lab=WB}
C {lab_pin.sym} 820 130 0 1 {name=l34 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 780 100 0 0 {name=l35 sig_type=std_logic lab=FB}
C {lab_pin.sym} 820 100 0 1 {name=l36 sig_type=std_logic lab=WB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 350 0 0 {name=MIPA
L=0.5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 320 0 1 {name=l37 sig_type=std_logic lab=FB}
C {lab_pin.sym} 20 380 0 1 {name=l38 sig_type=std_logic lab=GA}
C {lab_pin.sym} -20 350 0 0 {name=l39 sig_type=std_logic lab=IA}
C {lab_pin.sym} 20 350 0 1 {name=l40 sig_type=std_logic lab=WB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MINA
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l41 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 530 0 1 {name=l42 sig_type=std_logic lab=LA}
C {lab_pin.sym} -20 500 0 0 {name=l43 sig_type=std_logic lab=IA}
C {lab_pin.sym} 20 500 0 1 {name=l44 sig_type=std_logic lab=LA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 350 0 0 {name=MIPB
L=0.5
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 320 0 1 {name=l45 sig_type=std_logic lab=FA}
C {lab_pin.sym} 320 380 0 1 {name=l46 sig_type=std_logic lab=GB}
C {lab_pin.sym} 280 350 0 0 {name=l47 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 350 0 1 {name=l48 sig_type=std_logic lab=WA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=MINB
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 470 0 1 {name=l49 sig_type=std_logic lab=GB}
C {lab_pin.sym} 320 530 0 1 {name=l50 sig_type=std_logic lab=LB}
C {lab_pin.sym} 280 500 0 0 {name=l51 sig_type=std_logic lab=IB}
C {lab_pin.sym} 320 500 0 1 {name=l52 sig_type=std_logic lab=LB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -400 0 0 {name=CA model=cap_mim_m3_1 W=29.5 L=29.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 1 {name=l53 sig_type=std_logic lab=FA}
C {lab_pin.sym} 600 -370 0 1 {name=l54 sig_type=std_logic lab=CKA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -400 0 0 {name=CB model=cap_mim_m3_1 W=29.5 L=29.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 800 -430 0 1 {name=l55 sig_type=std_logic lab=FB}
C {lab_pin.sym} 800 -370 0 1 {name=l56 sig_type=std_logic lab=CKB}
C {capa.sym} 1000 -400 0 0 {name=cw_fa m=1 value=50f}
C {lab_pin.sym} 1000 -430 0 1 {name=l57 sig_type=std_logic lab=FA}
C {lab_pin.sym} 1000 -370 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {capa.sym} 1100 -400 0 0 {name=cw_fb m=1 value=50f}
C {lab_pin.sym} 1100 -430 0 1 {name=l59 sig_type=std_logic lab=FB}
C {lab_pin.sym} 1100 -370 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {capa.sym} 1200 -400 0 0 {name=cw_cka m=1 value=60f}
C {lab_pin.sym} 1200 -430 0 1 {name=l61 sig_type=std_logic lab=CKA}
C {lab_pin.sym} 1200 -370 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 -400 0 0 {name=cw_ckb m=1 value=60f}
C {lab_pin.sym} 1300 -430 0 1 {name=l63 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1300 -370 0 1 {name=l64 sig_type=std_logic lab=VSS}
