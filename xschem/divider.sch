v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
divider.sch  switched 14/3 output divider
------------------------------------------------------------} 40 -1160 0 0 0.4 0.4 {}
T {Ports} 40 -1040 0 0 0.3 0.3 {}
T {Enable inverter} 160 -820 0 0 0.3 0.3 {}
T {Level shifter} 380 -820 0 0 0.3 0.3 {}
T {High-side switch} 760 -820 0 0 0.3 0.3 {}
T {String, 11 units above the tap} 980 -820 0 0 0.3 0.3 {}
T {String, 3 units below the tap} 980 -560 0 0 0.3 0.3 {}
T {Compensation above the tap} 980 -340 0 0 0.3 0.3 {}
T {Compensation below the tap} 980 -120 0 0 0.3 0.3 {}
T {Wire load} 2180 -300 0 0 0.3 0.3 {}
T {Enable on VDD} 160 -380 0 0 0.3 0.3 {}
T {Low-voltage switch} 400 -380 0 0 0.3 0.3 {}
T {Top clamp} 720 80 0 0 0.3 0.3 {}
T {M12 pulls TOP to VSS while EN is low.
The discharge switch empties VOUT faster
than the string empties TOP, which rose
0.54 V above VOUT at tt and forward-biased
M7's drain and M10's p-well.} 700 240 0 0 0.2 0.2 {}
T {M7 conducts only above its threshold
(about 1.2 V at ss_cold), and with the
string open the lower units drained the
tap until it did. M10 carries the string
from VOUT = 0 up to where M7 takes over.
It sits in its own p-well, tied to TOP to
avoid body effect, in a deep n-well at
VOUT. cj_pw is that p-well junction
(about 64 um2), linear until layout.} 380 -100 0 0 0.2 0.2 {}
T {Tap clamp} 720 -380 0 0 0.3 0.3 {}
T {M11 holds the tap at VSS only once
M13 sees VOUT discharged. At the EN
edge it would drain the tap before M12
has pulled TOP down. Until then the
tap discharges with the string and
both capacitor banks, driven from TOP
alone. L = 2 keeps M11's leakage at
ff_hot off the tap. M16 holds CLR at
VSS while EN is high, against the
coupling of VLOW's fall.} 700 -110 0 0 0.2 0.2 {}
T {Rail-low detect} 160 80 0 0 0.3 0.3 {}
T {VLOW rises as VOUT falls through
about 1 V. Minimum width and L = 1
keep the leakage at ff_hot small, and
with VOUT high the PMOS is off at any
VDD.} 300 130 0 0 0.2 0.2 {}
T {Pull-downs of 2/0.5 overpower the
0.42/2 pull-ups with 1.62 V of gate
drive against 4.4 V on the PMOS.} 380 -500 0 0 0.2 0.2 {}
T {10/0.5 keeps the on-resistance
near 0.6 kohm, 0.03% of the string.} 760 -640 0 0 0.2 0.2 {}
T {101.5 um units give 150 kohm each,
2.1 Mohm in all (2 uA at 4.2 V).
Every unit is its own instance so
that each one mismatches alone.} 980 -480 0 0 0.2 0.2 {}
T {6.6 um square unit capacitors set
C_top : C_bottom = 3 : 11 (0.27 pF
and 1.0 pF). C_top sits on TOP, not
VOUT, so that M12 clears both dividers
together while EN is low and an enable
from a partly charged rail starts them
from the same state. Bottom plates
face TOP and VSS.} 2180 -120 0 0 0.2 0.2 {}
T {C15 adds about 62 fF to C_top. It
supplies the charge that the string's
substrate capacitance (about 15 fF a
unit) takes from the tap while TOP
ramps. Its size is set on the rail's own
start-up ramps, where one fF moves the
tap by about 1 mV at the crossing.
When TOP steps at an enable from a
charged rail, C15 gives its charge at
once and the string takes it over some
100 ns, so the tap reads up to 10% high
(towards hold) for that time.} 1380 -260 0 0 0.2 0.2 {}
C {devices/iopin.sym} 60 -1000 0 0 {name=p1 lab=VOUT}
C {devices/opin.sym} 60 -960 0 0 {name=p2 lab=TAP}
C {devices/ipin.sym} 60 -920 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 60 -880 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -840 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -700 0 0 {name=M1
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l4 sig_type=std_logic lab=EN_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -560 0 0 {name=M2
L=0.5
W=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -700 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -730 0 1 {name=l9 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l10 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l11 sig_type=std_logic lab=GATE_N}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l12 sig_type=std_logic lab=GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -700 0 0 {name=M4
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
C {devices/lab_pin.sym} 620 -730 0 1 {name=l13 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l14 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l15 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l16 sig_type=std_logic lab=GATE_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -560 0 0 {name=M5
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l17 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -560 0 0 {name=M6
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l21 sig_type=std_logic lab=GATE_N}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l22 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -700 0 0 {name=M7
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
C {devices/lab_pin.sym} 820 -730 0 1 {name=l25 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l26 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l27 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l28 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1020 -700 0 0 {name=R1
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l29 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l30 sig_type=std_logic lab=string1}
C {devices/lab_pin.sym} 1000 -700 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1120 -700 0 0 {name=R2
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l32 sig_type=std_logic lab=string1}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l33 sig_type=std_logic lab=string2}
C {devices/lab_pin.sym} 1100 -700 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1220 -700 0 0 {name=R3
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l35 sig_type=std_logic lab=string2}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l36 sig_type=std_logic lab=string3}
C {devices/lab_pin.sym} 1200 -700 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1320 -700 0 0 {name=R4
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -730 0 1 {name=l38 sig_type=std_logic lab=string3}
C {devices/lab_pin.sym} 1320 -670 0 1 {name=l39 sig_type=std_logic lab=string4}
C {devices/lab_pin.sym} 1300 -700 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1420 -700 0 0 {name=R5
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l41 sig_type=std_logic lab=string4}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l42 sig_type=std_logic lab=string5}
C {devices/lab_pin.sym} 1400 -700 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1520 -700 0 0 {name=R6
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l44 sig_type=std_logic lab=string5}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l45 sig_type=std_logic lab=string6}
C {devices/lab_pin.sym} 1500 -700 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1620 -700 0 0 {name=R7
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l47 sig_type=std_logic lab=string6}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l48 sig_type=std_logic lab=string7}
C {devices/lab_pin.sym} 1600 -700 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1720 -700 0 0 {name=R8
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1720 -730 0 1 {name=l50 sig_type=std_logic lab=string7}
C {devices/lab_pin.sym} 1720 -670 0 1 {name=l51 sig_type=std_logic lab=string8}
C {devices/lab_pin.sym} 1700 -700 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1820 -700 0 0 {name=R9
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l53 sig_type=std_logic lab=string8}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l54 sig_type=std_logic lab=string9}
C {devices/lab_pin.sym} 1800 -700 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1920 -700 0 0 {name=R10
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -730 0 1 {name=l56 sig_type=std_logic lab=string9}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l57 sig_type=std_logic lab=string10}
C {devices/lab_pin.sym} 1900 -700 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 2020 -700 0 0 {name=R11
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l59 sig_type=std_logic lab=string10}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l60 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 2000 -700 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1020 -440 0 0 {name=R12
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l62 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1020 -410 0 1 {name=l63 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 1000 -440 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1120 -440 0 0 {name=R13
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l65 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l66 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 1100 -440 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1220 -440 0 0 {name=R14
L=101.5
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l68 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -440 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -200 0 0 {name=C1 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l71 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l72 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -200 0 0 {name=C2 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l73 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l74 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -200 0 0 {name=C3 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l75 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l76 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -200 0 0 {name=C15 model=cap_mim_m3_1 W=5.43 L=5.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l101 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l102 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -20 0 0 {name=C4 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l77 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -20 0 0 {name=C5 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l79 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1120 10 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -20 0 0 {name=C6 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l81 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -20 0 0 {name=C7 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l83 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1320 10 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -20 0 0 {name=C8 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -50 0 1 {name=l85 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1420 10 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -20 0 0 {name=C9 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l87 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1520 10 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -20 0 0 {name=C10 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l89 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1620 10 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 -20 0 0 {name=C11 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l91 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1720 10 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 -20 0 0 {name=C12 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l93 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1820 10 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -20 0 0 {name=C13 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -50 0 1 {name=l95 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 1920 10 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 -20 0 0 {name=C14 model=cap_mim_m3_1 W=6.6 L=6.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l97 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 2020 10 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2200 -200 0 0 {name=cw_tap
m=1
value=20f}
C {devices/lab_pin.sym} 2200 -230 0 1 {name=l99 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 2200 -170 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=M8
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l112 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l113 sig_type=std_logic lab=EN_H}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -180 0 0 {name=M9
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 220 -210 0 1 {name=l114 sig_type=std_logic lab=EN_H}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -180 0 0 {name=l116 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 -300 0 0 {name=M10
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l118 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l119 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l120 sig_type=std_logic lab=EN_H}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l121 sig_type=std_logic lab=TOP}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -300 0 0 {name=M11
L=2
W=0.5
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
C {devices/lab_pin.sym} 780 -330 0 1 {name=l144 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -300 0 0 {name=l146 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 780 -270 0 1 {name=l147 sig_type=std_logic lab=CLR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -180 0 0 {name=M13
L=0.5
W=0.5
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
C {devices/lab_pin.sym} 780 -210 0 1 {name=l148 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l150 sig_type=std_logic lab=VLOW}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 160 0 0 {name=M14
L=1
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
C {devices/lab_pin.sym} 220 130 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 160 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 160 0 0 {name=l154 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 220 190 0 1 {name=l155 sig_type=std_logic lab=VLOW}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 280 0 0 {name=M15
L=1
W=0.42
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
C {devices/lab_pin.sym} 220 250 0 1 {name=l156 sig_type=std_logic lab=VLOW}
C {devices/lab_pin.sym} 220 280 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 280 0 0 {name=l158 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 220 310 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 -180 0 0 {name=M16
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 900 -210 0 1 {name=l160 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 900 -180 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -180 0 0 {name=l162 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 900 -150 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 160 0 0 {name=M12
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
C {devices/lab_pin.sym} 780 130 0 1 {name=l140 sig_type=std_logic lab=TOP}
C {devices/lab_pin.sym} 780 160 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 160 0 0 {name=l142 sig_type=std_logic lab=EN_N}
C {devices/lab_pin.sym} 780 190 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 440 -160 0 0 {name=cj_pw
m=1
value=14f}
C {devices/lab_pin.sym} 440 -190 0 1 {name=l126 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l127 sig_type=std_logic lab=TOP}
