* ----------------------------------------------------------------------------
* startup_counter_cosim.spice  start-up counter in Icarus through d_cosim
* ----------------------------------------------------------------------------
* The deck that includes this file defines the model counter_vvp, for example
*   .model counter_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/startup_counter.vvp"]
* because only the deck itself knows the project's root.

* Logic rail level
* The bridges cannot follow the VDDL port, so they take its set value. A
* deck can override it.
.param vddl = 1.5

.subckt startup_counter_cosim LCLK RST_N EN HOLD TM_SHIFT TM_SDO VDDL VSS

* Bridges
* Thresholds at mid-rail; 10 ps bridge delays stand for the cells' own,
* which the Liberty of sky130_fd_sc_hd puts near 0.3 ns, so timing margins
* in the bench are looser than in silicon.
.model counter_adc adc_bridge (in_low={0.5*vddl} in_high={0.5*vddl}
+                              rise_delay=10p fall_delay=10p)
.model counter_dac dac_bridge (out_low=0 out_high={vddl} out_undef={0.5*vddl}
+                              t_rise=200p t_fall=200p)

aadc   [LCLK RST_N EN HOLD TM_SHIFT] [d_clk d_rst_n d_en d_hold d_tm_shift] counter_adc
acount [d_clk d_rst_n d_en d_hold d_tm_shift] [d_tm_sdo] counter_vvp
adac   [d_tm_sdo] [TM_SDO] counter_dac

.ends startup_counter_cosim
