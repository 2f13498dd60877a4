* ----------------------------------------------------------------------------
* truboost.spice  regulated 4.2 V boost rail, top level
* ----------------------------------------------------------------------------
* The deck defines the d_cosim model counter_vvp and includes
* startup_counter_cosim.spice and pump.spice beside this file.

.subckt truboost VDD VSS CLK VREF EN RST_N TM_SHIFT TM_SDO VOUT

* ----------------------------------------------------------------------------
* Clocks and regulation loop
* ----------------------------------------------------------------------------

xclkgen  CLK EN TM_SHIFT RUN PH1 PH2 CLKC LCLK VDD VSS  clkgen
xcmp     TAP VREF CLKC EN HOLD RUN VDD VSS              strongarm
xdiv     VOUT TAP EN VDD VSS                            divider

* ----------------------------------------------------------------------------
* Pump and discharge
* ----------------------------------------------------------------------------

xpump    PH1 PH2 V1 VOUT VDD VSS                        pump
xdis     VOUT V1 EN VDD VSS                             discharge

* ----------------------------------------------------------------------------
* Start-up counter
* ----------------------------------------------------------------------------

xcount   LCLK RST_N EN HOLD TM_SHIFT_D TM_SDO VDD VSS   startup_counter_cosim

* Shift request hold delay
* The tester launches TM_SHIFT just after a CLK rising edge, while LCLK
* follows CLK through the clock gate, so the counter would take the request
* at the launching edge. Two delay cells hold it back past that edge.
xtmdly1  TM_SHIFT   VSS VSS VDD VDD TM_SHIFT_H  sky130_fd_sc_hd__dlygate4sd3_1
xtmdly2  TM_SHIFT_H VSS VSS VDD VDD TM_SHIFT_D  sky130_fd_sc_hd__dlygate4sd3_1

* Counter pin loads
* The bridges load nothing, so the clock, hold and test inputs of the
* sky130_fd_sc_hd flip-flops they stand for are added here.
cin_lclk  LCLK     VSS  12f
cin_hold  HOLD     VSS  4f
cin_en    EN       VSS  4f
cin_tm    TM_SHIFT_D VSS  4f

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------

cw_clkc   CLKC   VSS  15f
cw_hold   HOLD   VSS  10f
cw_run    RUN    VSS  10f
cw_lclk   LCLK   VSS  20f
cw_en     EN     VSS  30f
cw_vref   VREF   VSS  15f
cw_vout   VOUT   VSS  60f
cw_v1     V1     VSS  40f

.ends truboost
