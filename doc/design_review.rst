.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their coverage
.. ----------------------------------------------------------------------------

Design review
=============

1. Method
---------

The plan was read against the specification before design work, once for
ordinary operation, once for limits, errors and mode changes, once for the
budgets and once in general. Each reading worked concrete cases by reading from
the kit's model cards and Liberty, and nothing was simulated at that stage. A
second reading of the plan added the cases R1 to R3. The first cut was then
read again with its regulation waveforms, and the rows 15, 17 and 25 come
from that reading. The rows 16, 18 to 20, 23 and 24 come from the reading
of the change that put the logic on its own rail, and the rows 26 to 30
from the reading of the whole rail in the CI run of commit f85bdc9. The
rows 31 and 32 come from a reading of the regulation waveforms of commit
9403063 with the pump's wells and flying nodes written out. Every fault
changed the plan and none eased a requirement.

2. Faults
---------

The table below gives each fault with its severity, the fix, the test or run
that covers it and the result so far. A result names the run that made it.
Figures of the regulation, disabled, doubler_current and clkgen_stress
benches come from single-bench sign-off simulations of 2026-12-24 of the
design with g5v0d10v5 bottom-plate drivers and 7 pF flying capacitors, at
the corners as now locked (capacitors low at ss_cold and high at ff_hot),
on schematic netlists. The offset and counter_current figures, which that
change does not touch, are from the CI sign-off run and single-bench runs of
the same day on the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - A 1.8 V cross-coupled pair sees G·VDD + q/C, 2.1 V at tt and 2.5 V
       at ff_hot, above the 1.98 V limit.
     - high
     - Every pump device is g5v0d10v5, in an isolated p-well in deep n-well.
     - stress_lv_v and stress_hv_v of the regulation bench, with the worst
       device, pair and time. At tt, ss_cold and ff_hot
       stress_hv_v was 4.48, 4.42 and 4.50 V against 5.5 V, worst in the
       divider's high-side switch XM3 (drain to source) at the first
       disable; no pump or driver device is a 1.8 V device (regulation
       bench, schematic, runs of 2026-12-24).
   * - 2
     - A serial PMOS gated by the opposite flying node stops at
       V_in + |Vtp|, which caps a stage near 190 uA and slows start-up at
       ss_cold to 3 to 5 us.
     - high
     - Forward-controlled gate inverters give about 2VDD of gate drive,
       stage 2 runs in antiphase and the flying capacitors are 7 pF.
     - doubler_current bench at tt and ss_cold with the output held at 0,
       2, 3.5 and 4.2 V. The pump delivered 674, 672, 542 and 334 uA at tt
       and 451, 462, 322 and 114 uA at ss_cold, with open-circuit outputs
       of 5.03 and 4.48 V (doubler_current bench, schematic, runs of
       2026-12-24). The whole rail entered the band 0.73 us after enable
       at tt and 1.25 us at ss_cold.
   * - 3
     - The tester code misses ±2 cycles at ss_cold, because the output
       crosses 4.2 V at only 3.9 mV a cycle.
     - high
     - R_out of 3.8 kΩ for about 10 mV a cycle, 1.3 pF on VREF and a
       counter start value that centres the latency.
     - code_error_cycles and slope_mv_per_cycle of the regulation bench.
       The VREF +1 mV run is listed as pending. The slope at the first
       crossing was 37.5, 8.1 and 62.4 mV a cycle at tt, ss_cold and
       ff_hot. The code errors were -0.45 and +0.55 cycles at tt, +0.73
       and +1.15 at ss_cold and -1.13 and -0.05 at ff_hot, against ±2
       (regulation bench, schematic, runs of 2026-12-24). The first cut
       missed at ss_cold (+5.37 and +2.86).
       With the divider tracking the start-up ramp (row 26) and the kit's
       junction diodes in the pump, the code errors were -0.31 and -1.17
       cycles at tt, -0.41 and -0.10 at ss_cold and +0.11 and -0.28 at
       ff_hot, at 36.6, 3.1 and 57.8 mV a cycle (regulation bench,
       schematic, signoff sim runs of 2026-12-25).
   * - 4
     - Kickback moves VREF behind 10 kΩ by about 20 mV, always early.
     - high
     - 1.3 pF MIM on the VREF input inside the comparator.
     - offset bench with the real networks on both inputs, printing the
       mean offset beside sigma, and vout_mean at 0 uA. The mean offset was -0.32 mV at
       tt with a delay of 1.40 ns, and 30 samples gave a sigma of 2.73 mV
       against 5 mV; the CI sign-off run of 2026-12-24 gave 2.91 mV (offset bench, schematic). vout_mean at 0 uA was
       4.218 V at tt (regulation bench, runs of 2026-12-24).
   * - 5
     - With CLK running and EN low the clock-gate latch toggles, so the
       disabled current reaches 5 to 6 uA.
     - high
     - CLK is stopped in the first gate, ahead of any node that toggles.
     - disabled bench at ff_hot, with the counter's cells on the real pins,
       run once with CLK running and once with CLK held low. idd_off_ua
       was 2.92 uA against 5 uA, and the two runs differed by 0.06 nA
       against 0.1 uA (disabled bench, schematic, run of 2026-12-24).
   * - 6
     - With both phases low a cross-gated serial PMOS conducts backwards
       from V1 into VDD during every hold.
     - high
     - Hold stops the pump with one phase high, and while EN is low the
       gate inverters hold every serial switch off and V1 and VOUT are
       discharged.
     - v1_droop_mv of the regulation bench and the stress figures.
       V1 fell by 645 mV over the 0 uA
       window at tt while VOUT held 4.223 V, so V1 still loses charge
       during a hold; the path of that charge has not been traced yet and
       is on the pending list (regulation bench, schematic, run of
       2026-12-24).
   * - 7
     - A second enable reports the first window's code again, because the
       EN synchroniser never samples 0.
     - high
     - The synchroniser flip-flops are cleared asynchronously while EN is
       low.
     - The second enable of the regulation bench with its own
       code_error_cycles. The logic bench with two windows is listed as
       pending. The second window gave its own code at each corner: 48
       then 47 at tt, 77 then 74 at ss_cold and 39 then 38 at ff_hot, each
       judged against its own crossing (regulation bench, schematic, runs
       of 2026-12-24).
   * - 8
     - After a disable V1 stays near 3.84 V, so the next enable puts
       5.7 V across a stage-2 serial PMOS.
     - high
     - The discharge block pulls V1 down together with VOUT.
     - The regulation bench re-enables 1 us after a disable, judged by
       stress_hv_v. stress_hv_v over the whole run,
       re-enable included, was 4.48 V at tt and 4.50 V at ff_hot against
       5.5 V (regulation bench, schematic, runs of 2026-12-24).
   * - 9
     - A 13 us run measures a cut sawtooth at 0 uA, with the mean up to
       50 mV high.
     - medium
     - About 21 us of simulated time, the load step on a HOLD edge and
       means over whole hold periods.
     - The extractor test on a sawtooth cut mid-period fails as it must
       (tests/measure.test, period-4), and the tt run logs its CPU time and
       hold periods. The tests pass, including that case. The tt run
       measured 44 whole hold periods at 50 uA and 3 at 0 uA, and logged
       7.84 CPU minutes of analysis with the machine otherwise idle
       (regulation bench, schematic, run of 2026-12-24); later runs of the
       same deck on the same day logged 12.1 to 18.7 minutes for the same
       152,858 time points, so the 8-minute budget stays on the pending
       list as regulation_cpu.
   * - 10
     - 250 uA at 1.8 V gives only 46.7% efficiency.
     - medium
     - The supply-current target is 230 uA.
     - idd_ua and efficiency_pct at tt. idd_ua was 270.0 uA at tt against
       400 uA, with the counter's running current included as described in
       R3; efficiency_pct was 43.4%, below the 50% stretch goal, and fell
       from 46.65% with the g5v0d10v5 drivers of row 17 (regulation bench,
       schematic, run of 2026-12-24).
   * - 11
     - 0.35 um res_xhigh_po units give about 100 mV of 3 sigma ratio error
       at the output.
     - medium
     - Units at least 1.41 um wide.
     - The divider block bench with 30 mismatch samples gave a ratio sigma
       of 0.0107, about 29 mV of 3 sigma at the output against 21 mV in the
       budget. vout_band_mismatch judges the whole rail:
       over 10 fixed-seed samples at tt vout_mean ran from 4.200 to
       4.237 V (sigma 11.5 mV) against 3.99 to 4.41 V, and the code errors
       from -0.56 to +0.83 cycles (regulation bench, schematic, run of
       2026-12-24).
   * - 12
     - One decision a cycle lets three to four 80 mV transfers pass at
       ff_hot, 240 to 320 mV of ripple.
     - medium
     - The comparator decides after each CLK edge, except where the CLKC
       pulses of two edges run together, which happens on some edges at tt
       and more at ss_cold; that edge makes no new decision. A freeze latch
       stops the pump at the next edge.
     - ripple_mv at every corner at 0 and 50 uA. At 50 and 0 uA the ripple
       was 92 and 63 mV at tt, 34 and 24 mV at ss_cold and 131 and 100 mV
       at ff_hot with capacitors high, against 200 mV (regulation bench,
       schematic, runs of 2026-12-24).
   * - 13
     - At ff_hot VDD equals the 1.98 V limit, so any overshoot on a 1.8 V
       device misses stress_lv.
     - medium
     - The pump is wholly g5v0d10v5. The figure stays the plain maximum.
     - stress_lv_v at ff_hot. stress_lv_v was 2.34 V at
       ff_hot, missed; the row is pending, see R1 and 15.
   * - 14
     - The res_xhigh_po body term and kickback are systematic and were
       left out of the mean budget.
     - low
     - Both are in the systematic line of the mean and code budgets.
     - vout_mean and code_error_cycles at every corner. At 50 and 0 uA
       vout_mean was 4.220 and 4.223 V at tt, 4.196 and 4.204 V at ss_cold
       and 4.244 and 4.244 V at ff_hot; the code errors are given under
       fault 3
       (regulation bench, schematic, runs of 2026-12-24).
   * - R1
     - The 1.8 V logic runs from VDD, so edge overshoot at ff_hot puts an
       inverter's NMOS at 2.0 V or more.
     - high
     - Not decided yet. The clkgen and strongarm pins
       now reach inverters only, EN sits at the output end of every
       stack, and seven stack nodes carry MIM capacitors. Meeting ff_hot
       needs devices rated above 1.98 V on the ringing nodes or a logic
       supply held below VDD.
     - stress_lv_v at ff_hot. Missed: 2.34 V at ff_hot and
       2.14 V at tt, worst in the internal node of the kit's delay cell
       on TM_SHIFT; the clkgen_stress bench gave 1.976 V (clkgen) and
       1.986 V (strongarm) at tt. The row is pending with these attempts
       (runs of 2026-12-24). Superseded by row 15.
   * - R2
     - TM_SHIFT launched from a CLK rising edge while EN is low opens the
       first gate while CLK is high, so the code is read one bit early.
     - medium
     - The gate enable is held by a latch that is transparent only while
       CLK is low, and the counter takes the request from a second latch
       (TM_L) that is open only while the gated clock is low, so the first
       shift comes one cycle after the launching edge with EN high or low.
     - The regulation bench reads its first code with EN low and TM_SHIFT
       launched 0.2 ns after a CLK rising edge. That read gave 48 at tt,
       77 at ss_cold and 39 at ff_hot, close to the reads with EN high in
       the second window (47, 74 and 38) and not the doubled value that a
       lost first bit gives (regulation bench, schematic, runs of
       2026-12-24).
   * - R3
     - The counter runs in d_cosim and draws nothing from VDD, so its
       leakage is missing from idd_off_ua and its running current from
       idd_ua and efficiency_pct.
     - medium
     - The disabled bench places the synthesised counter as
       sky130_fd_sc_hd transistors on the same pins. The counter_current
       bench runs the same cells at 50 MHz, and the regulation bench draws
       the largest result, 70 fF switched at 50 MHz, from VDD while EN is
       high.
     - idd_off_ua of the disabled bench, the counter_current bench at
       every corner and idd_ua of the regulation bench. idd_off_ua was
       2.79 uA at ff_hot with the cells included; the running counter drew
       5.70, 4.85 and 6.93 uA at tt, ss_cold and ff_hot (counter_current
       bench, schematic, runs of 2026-12-24), and 6.3 uA of it is in the
       270.0 uA of idd_ua at tt. With the cells extracted from the kit's
       layouts and on VDDL at 1.5 V the stopped counter drew 11.5 uA at
       tt and 11.4 uA at ss_cold (counter_current bench, runs of
       2026-12-24), so the regulation bench draws the stopped counter's
       switched capacitance at 50 MHz from VDDL.
   * - 15
     - A chain of the kit's inverters at ff, 125 C and 1.98 V peaks at
       2.07 V by gate-drain feedthrough, so no switching 1.8 V gate on VDD
       holds stress_lv at ff_hot; the first cut gave 2.344 V.
     - stop
     - The bottom-plate drivers are g5v0d10v5 on VDD. clkgen, the
       comparator and the counter run from the logic rail VDDL at 1.5 V,
       made by the regulator leaf ldo, and the pins that swing to VDD meet
       only g5v0d10v5 gates.
     - stress_lv_v of every bench with transistors at every corner. A
       chain of five inv_1 at ff and 125 C reached 2.12 V across a device
       at 1.98 V and 1.74 V at 1.60 V (run of 2026-12-24). stress_lv_v of
       the regulation bench was 1.676, 1.809 and 1.692 V at tt, ss_cold and
       ff_hot (regulation bench, schematic, signoff sim runs of
       2026-12-25; 1.662, 1.812 and 1.694 V, worst in clkgen, in the CI
       run of commit c28ac62), against 2.14 and 2.34 V at tt and ff_hot with the
       logic on VDD.
   * - 16
     - With VDDL at 1.70 V the first cut's own overshoot (0.36 V on a
       StrongARM precharge node) still gives 2.0 to 2.1 V.
     - stop
     - A PMOS equaliser joins the comparator's output nodes during
       precharge, and MIM capacitors hold the stack nodes of clkgen. The
       kit cells of the counter couple a stack node to about -0.44 V (design
       failures, entry 49), which no sizing of the project's own can
       reach, so VDDL is set to 1.5 V, below the plan's 1.55 to 1.70 V.
     - stress_lv_v of clkgen_stress with VDDL from the regulator: 1.903,
       1.853 and 1.719 V at ss_cold, tt and ff_hot, worst in a counter cell;
       clkgen alone 1.815 V and the comparator 1.646 V at ss_cold, and 1.645
       and 1.622 V at ff_hot (signoff sim runs of 2026-12-25). With VDDL held
       at 1.5 V by a bench source they were 1.959, 1.893 and 1.772 V (runs of
       2026-12-24). counter_current at 1.5 V: 1.935 V at ss_cold and 1.808 V
       at tt (same day).
   * - 17
     - g5v0d10v5 drivers of the first cut's strength draw about 440 uA of
       gate charge at tt, and a plain thick chain leaves the pump at
       -120 uA at 4.2 V at ss_cold.
     - stop
     - Each plate's pull-up is driven from its own phase and its pull-down
       from the other phase, so both plates of a stage switch on one PH
       edge and cross near mid-swing at every corner, with no crowbar
       current in the output stage. A delayed keeper rests the plates low
       while both phases are low. Five driver designs were tried (design
       failures, entries 20 to 24).
     - pump_supply_ratio (doubler_current, tt, at most 7) and
       supply_current. The ratio was 4.46 at tt, and idd_ua was 270.0 uA
       at tt against 400 uA. The plate skew at VDD/2 was at most 0.13,
       0.33 and 0.05 ns at tt, ss_cold and ff_hot with PH1 and PH2 from
       clkgen and the real pump as load, against 0.5 ns (plate_skew,
       clkgen_stress bench), and the phase gap at least 0.50 ns
       (doubler_current, regulation and clkgen_stress benches, schematic,
       runs of 2026-12-24).
   * - 18
     - A g5v0d10v5 CLK gate ahead of the enable NAND toggles while
       disabled and costs 0.5 to 1 uA at ff_hot.
     - must fix
     - The first gate is a g5v0d10v5 NAND of CLK with EN or TM_SHIFT or
       the latched gate, with CLK at the VSS end of its stack.
     - disabled_clock_delta (project row, ff_hot, within 0.1 uA). With the
       regulator the delta was 0.0002 uA at ff_hot and 0.0013 uA at tt, and
       the disabled current 3.16 uA at ff_hot (disabled bench, signoff sim
       runs of 2026-12-25); with a stand-in rail it was 0.008 uA (run of
       2026-12-24).
   * - 19
     - RST_N, EN and TM_SHIFT drive the counter's cells on VDDL with 0 to
       1.98 V edges, and the counter's cells escape the stress figure in
       d_cosim.
     - must fix
     - Each pin meets one g5v0d10v5 inverter in clkgen, which passes
       EN_L, RST_L and TM_L on VDDL to the counter. The clkgen_stress
       bench runs the counter as its cells, extracted from the kit's
       layouts, with EN, RST_N and TM_SHIFT toggling.
     - stress_lv_clkgen_stress and stress_lv_counter_current (project
       rows), figures in row 16.
   * - 20
     - A 1.8 V pass device or amplifier output in the regulator sits at
       1.98 V at ff_hot with its gate at 0 and fails on any undershoot.
     - must fix
     - The pass device, the amplifier's loads and output stage, the mode
       switch and the EN and TM_SHIFT gate are g5v0d10v5. Thin devices
       sit only below VREF or on VDDL.
     - stress_lv_ldo and stress_hv_ldo (project rows) through power-up,
       both EN changes and the read-out.
   * - 23
     - Two kit delay cells on TM_SHIFT hold it past the launching LCLK
       edge, outside the flow's timing, and were the worst stress site.
     - must fix
     - The cells are removed. clkgen latches TM_SHIFT into TM_L while the
       gated clock is low, so TM_L changes only in the CLK-low half.
       Sampling on the falling LCLK edge in the counter's RTL was not
       used, because LCLK is stopped low with EN low and its first falling
       edge comes a cycle after the request, so the read order would
       differ between EN high and EN low.
     - clkgen_stress reads a held code with EN high and with EN low: 8
       shifts and the right code in both, at every corner, with TM_L 2.5
       to 5.2 ns of setup and 9.8 to 10.0 ns of hold and HOLD 6.7 to
       8.0 ns of setup and 1.2 to 2.2 ns of hold at the counter's cells
       (VDDL from the regulator, signoff sim runs of 2026-12-25; with VDDL
       held at 1.5 V the TM_L setup was 3.0 to 5.4 ns, runs of
       2026-12-24). The flow's hold slack waits for the flow.
   * - 24
     - One let vector for every terminal pair lets a node that was not
       saved repeat the previous pair's figure, and an unknown subcircuit
       is skipped.
     - must fix
     - One vector per pair, an unknown subcircuit is an error, and the
       MOS measured must match ngspice's own listing of the netlist.
     - tests/stress.test: each of the three tests failed on the earlier
       script and passes now. The check also found the kit's special
       1.8 V devices inside the flip-flops, which the earlier script had
       skipped.
   * - 25
     - With capacitors low at ss_cold the first cut gave 69 uA at 4.2 V
       and regulated only at 4.192 V, and at ff_hot with capacitors high the
       0 uA ripple grows.
     - stop
     - The corners now put capacitors low at ss_cold and high at ff_hot.
       The flying capacitors are 7 pF and the pump must give at least
       80 uA at 4.2 V at every corner.
     - pump_current (doubler_current), then startup, vout_band and
       tester_code at ss_cold and ripple and stress_hv at ff_hot. The pump
       gave 114 uA at ss_cold (334 uA at tt, 555 uA at ff_hot). At ss_cold
       the rail started in 1.25 us, held 4.196 V at 50 uA and gave code
       errors of +0.73 and +1.15 cycles at 8.1 mV a cycle. At ff_hot the
       ripple was 131 mV at 50 uA and stress_hv_v 4.50 V. The unloaded
       pump reaches 5.54 V at ff_hot, which is listed as pending
       (doubler_current and regulation benches, schematic, runs of
       2026-12-24).
   * - 26
     - The divider's tap sits about 1% low during start-up, so the first
       hold comes at 4.25 V at ss_cold and the code reads +5.37 cycles
       there; the string's capacitance, compensation set at tt and a
       high-side switch that conducts only above its threshold.
     - high
     - An NMOS carries the string from VOUT = 0, a clamp holds the tap at
       VSS and a pull-down holds the string's top at VSS while EN is low,
       and C15 is set on the rail's own ramps (design failures, entries 56
       and 57).
     - tap_error (project row, divider bench on the regulation bench's
       ramps, both enables, within 1 mV): -0.57 and -0.54 mV at tt, +0.24
       and +0.18 mV at ss_cold, +0.03 and +0.06 mV at ff_hot. Codes in
       row 3. The VREF +1 mV run is on the pending list (divider and
       regulation benches, runs of 2026-12-25).
   * - 27
     - The serial PMOS well switches MWA1 and MWA3 share the gate VOUT and
       conduct together at start-up, and linear well capacitors cannot
       show a forward-biased well.
     - high
     - Each deep n-well is tied to its own p-well at the stage input, so
       no p-well junction remains and MWA3 goes. The deep n-well
       junctions are the kit's diodes in the pump netlist (entry 58).
     - well_forward (project row, regulation bench, whole run, at most
       0.3 V): 0.024, 0.024 and 0.020 V at tt, ss_cold and ff_hot, worst at
       stage 2's deep n-well at the first enable (runs of 2026-12-25). The
       figure then covered the kit diodes alone (row 31).
   * - 28
     - The V1 droop figure mixes the burst's charge sharing with leakage.
     - low
     - None needed. V1's slope while HOLD is high is -0.09, -0.12 and
       -0.96 mV per us at tt, ss_cold and ff_hot, a few nA on 14 pF. The
       0.7 V droop figure is a 2 ns dip at stage 2's first transfer.
     - Least-squares slope over each HOLD-high span of the 0 uA window
       from the regulation waveforms (scratch script, runs of
       2026-12-25). V1's wire load is counted once, in the pump.
   * - 29
     - The efficiency multiplies VOUT by a typed 50 uA, so a 10 uA run
       read 114.3%, and the post script keeps a second typed copy of the
       sequence.
     - medium
     - A probe in series with the sink records the load current, and the
       sequence times and clock period are read from the deck as run
       (entry 54).
     - tests/regulation.test: the supply current's sign, the efficiency
       at two loads, the load windows, the pairing of reads with enables
       and the CPU line. A 10 uA run at ff_hot reads 21.04% (regulation
       bench, run of 2026-12-25).
   * - 30
     - The regulation bench takes 152,858 time points and CI 67 minutes
       against 40 planned, make test builds everything, and the schematic
       generators and the start-up of CI are not Tcl.
     - medium
     - The sequence is 4.4 us shorter, the regulator's long resistor
       strings are simulated as a few segments (entry 55), make test needs
       no build or PDK, CI builds once, and the generators are Tcl.
     - 107,232 time points and 14.2 CPU minutes at tt (regulation bench,
       run of 2026-12-25). CI took 51.2 minutes against the 45 aimed at
       (CI run of commit 487f22f). With the mismatch samples of the
       output band on the shorter band bench and a 0.2 ns largest step in
       clkgen_stress, CI took 32.4 minutes (CI run of commit b5cfc10);
       the regulation bench's 17.6 CPU minutes at tt stay on the pending
       list.
   * - 31
     - The serial PMOS n-wells lag their flying nodes at each enable, so
       XMPA's drain junction is forward-biased by 1.02 V at tt, and the
       junction figure covers only the deep n-well diodes, whose cathodes
       never fall below VSS. The serial wells and the divider's p-well are
       linear capacitors.
     - high
     - The junction figure covers every MOS source and drain junction to
       its bulk and every kit diode. The serial PMOS n-wells are ports with
       the kit's pd2nw diodes in the pump netlist, the well switches are
       24/0.5 and the stage-2 gate inverters 8/0.5 and 4/0.5 (entry 61).
       The divider keeps its linear p-well capacitor, because the kit's
       pw2dn diode with its anode off ground stops ngspice (entry 60).
     - tests/stress.test: a forward NMOS and a forward PMOS junction found
       with their signs in either device order, every junction reverse
       reading negative, a missing terminal failing. well_forward
       (regulation bench, whole run): 1.096, 1.153 and 0.946 V at tt,
       ss_cold and ff_hot against 0.3 V, at the stage-2 gate-inverter
       PMOS drain above its serial PMOS well during start-up; the serial
       wells lag by at most 0.70 V at tt against 1.02 V (runs of
       2026-12-25, design of commit f4390df). Three attempts (entries 61
       to 63) left four junctions over the limit, which need a change of
       the pump's rest state and well arrangement, so the row is on the
       pending list.
   * - 32
     - The pump current is measured with VDD-level phases, while clkgen
       drives the clock drivers from VDDL (1.30 to 1.45 V).
     - medium
     - None needed. The stage pair still covers the 50 uA load with
       margin at the weakest corner.
     - doubler_current bench at ss_cold with 1.40 V phases (scratch copy,
       outside CI): 114.9 uA at 4.2 V against 120.5 uA with VDD-level
       phases and the 80 uA row (runs of 2026-12-25, design of commit
       f4390df); 97.6 uA with the pump of commit 9403063.
   * - 33
     - An enable 20 to 100 ns after a disable reached 5.25 V at ff_hot,
       because C_top on VOUT kept the rail's charge.
     - high
     - C_top on TOP; tap clamped once VOUT is low.
     - reenable bench: 4.339 V at most against 4.41 V (CI run of commit
       af3da2d).
   * - 34
     - HOLD 1 to 4.4 ns before an LCLK edge corrupted the code.
     - high
     - HOLD enters one flip-flop; start value 1.
     - hold_timing: code held plus one at every HOLD time and corner (CI
       run of 6eb15cc); startup_cells at crossings.
   * - 35
     - At ss_cold TM_SDO reached 80% of VDD up to 11.0 ns after its
       shifting edge, past the falling-edge sample.
     - medium
     - Sample 1 ns before each CLK rising edge.
     - startup_cells: no bit wrong at tt, ss_cold and ff_hot (runs of
       2026-12-26).
