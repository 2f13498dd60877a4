* ----------------------------------------------------------------------------
* truboost.spice  regulated 4.2 V boost rail, top level
* ----------------------------------------------------------------------------
* The deck includes pump.spice beside this file and one view of the
* counter: startup_counter_cosim.spice with the d_cosim model counter_vvp,
* or the synthesised cells through startup_counter_cells.spice.

.subckt truboost VDD VSS CLK VREF EN RST_N TM_SHIFT TM_SDO VOUT

* ----------------------------------------------------------------------------
* Logic rail
* ----------------------------------------------------------------------------

xldo     VDD VREF EN TM_SHIFT VDDL VSS  ldo

* ----------------------------------------------------------------------------
* Clocks and regulation loop
* ----------------------------------------------------------------------------

*        CLK EN RST_N TM_SHIFT RUN PH1 PH2 CLKC LCLK EN_L RST_L TM_L VDDL VSS
xclkgen  CLK EN RST_N TM_SHIFT RUN PH1 PH2 CLKC LCLK EN_L RST_L TM_L VDDL VSS  clkgen
xcmp     TAP VREF CLKC EN_L HOLD RUN VDDL VSS                                  strongarm
xdiv     VOUT TAP EN_L VDD VSS                                                 divider

* ----------------------------------------------------------------------------
* Pump and discharge
* ----------------------------------------------------------------------------

xpump    PH1 PH2 V1 VOUT VDD VSS                        pump
xdis     VOUT V1 EN_L VDD VSS                           discharge

* ----------------------------------------------------------------------------
* Start-up counter
* ----------------------------------------------------------------------------

xcount   LCLK RST_L EN_L HOLD TM_L SDO_L VDDL VSS   startup_counter_cosim

* Pin driver
* The tester's 5 pF takes its charge from VDD, not from the logic rail.
xsdo     SDO_L TM_SDO VDD VSS                       sdodrv

* Counter pin loads
* The bridges load nothing, so the clock, hold and test inputs of the
* sky130_fd_sc_hd flip-flops they stand for are added here.
cin_lclk  LCLK   VSS  12f
cin_hold  HOLD   VSS  4f
cin_en    EN_L   VSS  4f
cin_rst   RST_L  VSS  4f
cin_tm    TM_L   VSS  4f

* ----------------------------------------------------------------------------
* Estimated wiring
* ----------------------------------------------------------------------------

cw_clkc   CLKC   VSS  15f
cw_hold   HOLD   VSS  10f
cw_run    RUN    VSS  10f
cw_lclk   LCLK   VSS  20f
cw_en     EN     VSS  10f
cw_en_l   EN_L   VSS  30f
cw_vddl   VDDL   VSS  50f
cw_vref   VREF   VSS  15f
cw_vout   VOUT   VSS  60f
cw_sdo_l  SDO_L  VSS  10f

.ends truboost
