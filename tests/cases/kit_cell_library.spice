* stand-in for a kit standard-cell netlist, with the kit's cell and device names
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
