* ----------------------------------------------------------------------------
* startup_counter_cells.spice  start-up counter as its synthesised cells
* ----------------------------------------------------------------------------
* The deck that includes this file also includes build/synth/startup_counter.spice
* and leaves out startup_counter_cosim.spice, so the top level's counter is
* the transistor-level sky130_fd_sc_hd cells on the real pins and on VDDL.
* The top level's pin loads, which stand for the cells' inputs beside the
* d_cosim bridges, then count twice (28 fF in all).

.subckt startup_counter_cosim LCLK RST_N EN HOLD TM_SHIFT TM_SDO VDDL VSS
xcells  LCLK RST_N EN HOLD TM_SHIFT TM_SDO VDDL VSS  startup_counter
.ends startup_counter_cosim
