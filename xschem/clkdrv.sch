v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* clkdrv.sch  bottom-plate driver with split pull-up and pull-down
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -700 -460 0 0 0.4 0.4 {}
T {Pull-up path from UP, three inversions, taper 4} -440 -460 0 0 0.4 0.4 {}
T {Pull-down path from DOWN, two inversions, taper 6} -440 80 0 0 0.4 0.4 {}
T {Output stage} 260 -460 0 0 0.4 0.4 {}
T {UP is this plate's own phase and DOWN the other
plate's, so at each phase change this plate's pull-up
and the other plate's pull-down start from the same
PH edge. The two plates of a stage then cross near
mid-swing at every corner, whatever the non-overlap
gap of PH1 and PH2, and the gap itself keeps the
output pair from conducting together.} 260 -220 0 0 0.25 0.25 {}
T {The pull-down path is one stage shorter and tapered
more steeply, so the falling plate lags the rising
one by a fraction of an edge. A small overlap costs
less than a gap, in which both serial PMOS conduct
backwards.} -440 560 0 0 0.25 0.25 {}
T {Small inputs, about 5 fF
each on a PH line} -440 -400 0 0 0.2 0.2 {}
T {Pulls GP down fast
to turn MPO on} -40 -400 0 0 0.2 0.2 {}
T {240 um, because a g5v0d10v5 PMOS gives
about 14 uA per um at ss_cold; the plate
rises in 0.3 ns and falls in 0.6 ns there
(10 to 90%, pump output at 4.2 V)} 260 -400 0 0 0.2 0.2 {}
T {NMOS about four times
stronger per um} 260 470 0 0 0.2 0.2 {}
T {Delayed keeper} 460 -200 0 0 0.4 0.4 {}
T {Rests the plate low once UP has been low for a few ns,
as after a disable, which cuts the running phase short
and leaves both phases low. MKP at L = 2 um delays the
turn-on past the PH gap, because a keeper that acts in
the gap starts the falling plate early (2 um without
the delay cost 8% of the current at 4.2 V at ss_cold,
and L = 0.5 um cost 8% at ff_hot).} 460 560 0 0 0.2 0.2 {}
C {ipin.sym} -660 -400 0 0 {name=p1 lab=UP}
C {ipin.sym} -660 -360 0 0 {name=p2 lab=DOWN}
C {opin.sym} -660 -320 0 0 {name=p3 lab=OUT}
C {iopin.sym} -660 -280 0 0 {name=p4 lab=VDD}
C {iopin.sym} -660 -240 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -300 0 0 {name=MU1P
L=0.5
W=2.5
nf=1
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
C {lab_pin.sym} -380 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l2 sig_type=std_logic lab=UP}
C {lab_pin.sym} -380 -270 0 1 {name=l3 sig_type=std_logic lab=U1}
C {lab_pin.sym} -380 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -100 0 0 {name=MU1N
L=0.5
W=1.25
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
C {lab_pin.sym} -380 -130 0 1 {name=l5 sig_type=std_logic lab=U1}
C {lab_pin.sym} -420 -100 0 0 {name=l6 sig_type=std_logic lab=UP}
C {lab_pin.sym} -380 -70 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -300 0 0 {name=MU2P
L=0.5
W=10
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
C {lab_pin.sym} -180 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -300 0 0 {name=l10 sig_type=std_logic lab=U1}
C {lab_pin.sym} -180 -270 0 1 {name=l11 sig_type=std_logic lab=U2}
C {lab_pin.sym} -180 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -100 0 0 {name=MU2N
L=0.5
W=5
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
C {lab_pin.sym} -180 -130 0 1 {name=l13 sig_type=std_logic lab=U2}
C {lab_pin.sym} -220 -100 0 0 {name=l14 sig_type=std_logic lab=U1}
C {lab_pin.sym} -180 -70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MU3P
L=0.5
W=40
nf=8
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
C {lab_pin.sym} 20 -330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l18 sig_type=std_logic lab=U2}
C {lab_pin.sym} 20 -270 0 1 {name=l19 sig_type=std_logic lab=GP}
C {lab_pin.sym} 20 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -100 0 0 {name=MU3N
L=0.5
W=20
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
C {lab_pin.sym} 20 -130 0 1 {name=l21 sig_type=std_logic lab=GP}
C {lab_pin.sym} -20 -100 0 0 {name=l22 sig_type=std_logic lab=U2}
C {lab_pin.sym} 20 -70 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 200 0 0 {name=MD1P
L=0.5
W=1.1
nf=1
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
C {lab_pin.sym} -380 170 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 200 0 0 {name=l26 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} -380 230 0 1 {name=l27 sig_type=std_logic lab=D1}
C {lab_pin.sym} -380 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 400 0 0 {name=MD1N
L=0.5
W=0.55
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
C {lab_pin.sym} -380 370 0 1 {name=l29 sig_type=std_logic lab=D1}
C {lab_pin.sym} -420 400 0 0 {name=l30 sig_type=std_logic lab=DOWN}
C {lab_pin.sym} -380 430 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 200 0 0 {name=MD2P
L=0.5
W=6.6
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
C {lab_pin.sym} -180 170 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 200 0 0 {name=l34 sig_type=std_logic lab=D1}
C {lab_pin.sym} -180 230 0 1 {name=l35 sig_type=std_logic lab=GN}
C {lab_pin.sym} -180 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 400 0 0 {name=MD2N
L=0.5
W=3.3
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
C {lab_pin.sym} -180 370 0 1 {name=l37 sig_type=std_logic lab=GN}
C {lab_pin.sym} -220 400 0 0 {name=l38 sig_type=std_logic lab=D1}
C {lab_pin.sym} -180 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -300 0 0 {name=MPO
L=0.5
W=240
nf=48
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
C {lab_pin.sym} 320 -330 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l42 sig_type=std_logic lab=GP}
C {lab_pin.sym} 320 -270 0 1 {name=l43 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 400 0 0 {name=MNO
L=0.5
W=60
nf=12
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
C {lab_pin.sym} 320 370 0 1 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 400 0 0 {name=l46 sig_type=std_logic lab=GN}
C {lab_pin.sym} 320 430 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -100 0 0 {name=MKP
L=2
W=0.42
nf=1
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
C {lab_pin.sym} 520 -130 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -100 0 0 {name=l50 sig_type=std_logic lab=UP}
C {lab_pin.sym} 520 -70 0 1 {name=l51 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 520 -100 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 100 0 0 {name=MKN
L=0.5
W=1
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
C {lab_pin.sym} 520 70 0 1 {name=l53 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 480 100 0 0 {name=l54 sig_type=std_logic lab=UP}
C {lab_pin.sym} 520 130 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 400 0 0 {name=MNK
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 520 370 0 1 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 480 400 0 0 {name=l58 sig_type=std_logic lab=KEEP}
C {lab_pin.sym} 520 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
