v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* clkdrv.sch  tapered driver of one flying-capacitor bottom plate
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -400 -260 0 0 0.4 0.4 {}
T {Tapered inverter chain, four stages} 0 -260 0 0 0.4 0.4 {}
T {The stage-1 pull-up is long so that OUT falls later
than it rises (0.8 ns at tt, 1.3 ns at ss_cold and 0.6 ns
at ff_hot, in the pump). This cancels most of the 1 ns
non-overlap of PH1 and PH2, because a flying node at the
stage input while its partner is still low lets both
serial PMOS conduct backwards. More skew overlaps the
phases and the cross-coupled NMOS then conduct backwards,
so L was chosen for the best current at 4.2 V across
the corners.} -20 200 0 0 0.25 0.25 {}
T {Small input load
on the clkgen output} -40 -200 0 0 0.2 0.2 {}
T {Taper about 3} 180 -200 0 0 0.2 0.2 {}
T {Pull-ups at L = 0.25 um, widened by 1.4,
because at L = 0.15 um a pfet_01v8 leaks about
0.2 uA per um at ff_hot with the rail disabled} 180 -340 0 0 0.2 0.2 {}
T {Taper about 3} 380 -200 0 0 0.2 0.2 {}
T {About 100 ohm into 6 pF,
edges 1.5 to 2 ns} 580 -200 0 0 0.2 0.2 {}
C {ipin.sym} -360 -180 0 0 {name=p1 lab=IN}
C {opin.sym} -360 -140 0 0 {name=p2 lab=OUT}
C {iopin.sym} -360 -100 0 0 {name=p3 lab=VDD}
C {iopin.sym} -360 -60 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP1
L=0.55
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=MN1
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=MP2
L=0.25
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MN2
L=0.15
W=1.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -80 0 0 {name=MP3
L=0.25
W=16
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 80 0 0 {name=MN3
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=MP4
L=0.25
W=56
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=MN4
L=0.15
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -80 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} -20 80 0 0 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -110 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 50 0 1 {name=l6 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 80 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 110 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -80 0 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 180 80 0 0 {name=l10 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 -110 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -80 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -50 0 1 {name=l13 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 50 0 1 {name=l14 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 80 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 110 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -80 0 0 {name=l17 sig_type=std_logic lab=N2}
C {lab_pin.sym} 380 80 0 0 {name=l18 sig_type=std_logic lab=N2}
C {lab_pin.sym} 420 -110 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -80 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -50 0 1 {name=l21 sig_type=std_logic lab=N3}
C {lab_pin.sym} 420 50 0 1 {name=l22 sig_type=std_logic lab=N3}
C {lab_pin.sym} 420 80 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 110 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -80 0 0 {name=l25 sig_type=std_logic lab=N3}
C {lab_pin.sym} 580 80 0 0 {name=l26 sig_type=std_logic lab=N3}
C {lab_pin.sym} 620 -110 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -80 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -50 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 50 0 1 {name=l30 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 80 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 110 0 1 {name=l32 sig_type=std_logic lab=VSS}
