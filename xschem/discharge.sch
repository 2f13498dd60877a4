v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
discharge.sch  VOUT and V1 discharge switches
------------------------------------------------------------} 40 -1160 0 0 0.4 0.4 {}
T {Ports} 40 -1040 0 0 0.3 0.3 {}
T {Enable inverter} 160 -820 0 0 0.3 0.3 {}
T {VOUT switch} 420 -820 0 0 0.3 0.3 {}
T {V1 switch} 700 -820 0 0 0.3 0.3 {}
T {Wire load} 960 -820 0 0 0.3 0.3 {}
T {Small inverter, the two switch
gates hold 24 um of width.} 160 -480 0 0 0.2 0.2 {}
T {20/0.5 takes 100 pF from 4.41 V
below 0.2 V in 280 ns at ss_cold and
leaks 11 nA at 4.41 V at ff_hot.} 420 -480 0 0 0.2 0.2 {}
T {4/0.5 takes V1 (12 pF) from 3.8 V
below 0.2 V in 170 ns at ss_cold.} 700 -480 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -1000 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} 60 -960 0 0 {name=p2 lab=V1}
C {devices/ipin.sym} 60 -920 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 60 -880 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -840 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -700 0 0 {name=M1
L=0.5
W=2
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
C {devices/lab_pin.sym} 220 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l4 sig_type=std_logic lab=EN_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -560 0 0 {name=M2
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
C {devices/lab_pin.sym} 220 -590 0 1 {name=l5 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l6 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -620 0 0 {name=M3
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
C {devices/lab_pin.sym} 460 -650 0 1 {name=l9 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 420 -620 0 0 {name=l10 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 460 -620 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -590 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 -620 0 0 {name=M4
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
C {devices/lab_pin.sym} 740 -650 0 1 {name=l13 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 700 -620 0 0 {name=l14 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 740 -620 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -590 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 980 -620 0 0 {name=cw_en_n
m=1
value=10f}
C {devices/lab_pin.sym} 980 -650 0 1 {name=l17 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 980 -590 0 1 {name=l18 sig_type=std_logic lab=VSS}
