.. ----------------------------------------------------------------------------
.. design_review.rst  faults found in the plan and their coverage
.. ----------------------------------------------------------------------------

Design review
=============

1. Method
---------

The plan was read against the specification before design work, once for
ordinary operation, once for limits, errors and mode changes, once for the
budgets and once in general. Each reading worked concrete cases by hand from
the kit's model cards and Liberty, and nothing was simulated at that stage. A
second reading of the plan added the cases R1 to R3. Every fault changed the
plan and none eased a requirement.

2. Faults
---------

The table below gives each fault with its severity, the fix, the test or run
that covers it and the result so far. A result names the run that made it. Figures of
the regulation, disabled and offset benches at the three corners are those
of the CI sign-off run of 2026-12-24 (schematic netlists, verdict SIGNOFF
OPEN); the counter_current and doubler_current figures, the run with CLK
held low and the idle CPU time come from single-bench runs of the same day.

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
       stress_hv_v was 4.43, 4.41 and 4.49 V against 5.5 V, worst in the
       divider's high-side switch XM3 (drain to source) at the first
       disable; no pump device is a 1.8 V device (regulation bench,
       schematic, CI sign-off run of 2026-12-24).
   * - 2
     - A serial PMOS gated by the opposite flying node stops at
       V_in + |Vtp|, which caps a stage near 190 uA and slows start-up at
       ss_cold to 3 to 5 us.
     - high
     - Forward-controlled gate inverters give about 2VDD of gate drive,
       stage 2 runs in antiphase and the flying capacitors are 6 pF.
     - doubler_current bench at tt and ss_cold with the output held at 0,
       2, 3.5 and 4.2 V. One doubler delivered 583, 584, 453 and 251 uA at tt and
       468, 482, 340 and 110 uA at ss_cold, with open-circuit outputs of
       4.89 and 4.44 V (doubler_current bench, schematic, runs of
       2026-12-24). The whole rail entered the band 0.86 us after enable
       at tt and 1.18 us at ss_cold.
   * - 3
     - The tester code misses ±2 cycles at ss_cold, because the output
       crosses 4.2 V at only 3.9 mV a cycle.
     - high
     - R_out of 3.8 kΩ for about 10 mV a cycle, 1.3 pF on VREF and a
       counter start value that centres the latency.
     - code_error_cycles and slope_mv_per_cycle of the regulation bench.
       The VREF +1 mV run is listed as pending. The slope at the first
       crossing was 28.9, 10.3 and 37.7 mV a cycle at tt, ss_cold and
       ff_hot. The code errors were met at tt (+0.82 and -0.49 cycles) and
       ff_hot (+0.26 and -0.97) and missed at ss_cold (+5.37 and +2.86),
       where the first HOLD comes 3 to 5 cycles after the crossing; that
       row is pending (regulation bench, schematic, runs of 2026-12-24).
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
       was 2.79 uA against 5 uA, and the two runs differed by 0.04 nA
       against 0.1 uA (disabled bench, schematic, run of 2026-12-24).
   * - 6
     - With both phases low a cross-gated serial PMOS conducts backwards
       from V1 into VDD during every hold.
     - high
     - Hold stops the pump with one phase high, and while EN is low the
       gate inverters hold every serial switch off and V1 and VOUT are
       discharged.
     - v1_droop_mv of the regulation bench and the stress figures.
       V1 fell by 891 mV over the 0 uA
       window at tt while VOUT held 4.218 V, so V1 still loses charge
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
       re-enable included, was 4.43 V at tt and 4.49 V at ff_hot against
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
     - idd_ua and efficiency_pct at tt. idd_ua was 250.9 uA at tt against
       400 uA, with the counter's running current included as described in
       R3; efficiency_pct was 46.65%, below the 50% stretch goal (regulation
       bench, schematic, run of 2026-12-24).
   * - 11
     - 0.35 um res_xhigh_po units give about 100 mV of 3 sigma ratio error
       at the output.
     - medium
     - Units at least 1.41 um wide.
     - The divider block bench with 30 mismatch samples gave a ratio sigma
       of 0.0107, about 29 mV of 3 sigma at the output against 21 mV in the
       budget. vout_band_mismatch judges the whole rail:
       over 10 fixed-seed samples at tt vout_mean ran from 4.191 to
       4.227 V (sigma 11.5 mV) against 3.99 to 4.41 V, and the code errors
       from -0.55 to +1.49 cycles (regulation bench, schematic, run of
       2026-12-24).
   * - 12
     - One decision a cycle lets three to four 80 mV transfers pass at
       ff_hot, 240 to 320 mV of ripple.
     - medium
     - The comparator decides at every CLK edge and a freeze latch stops
       the pump at the next edge.
     - ripple_mv at every corner at 0 and 50 uA. At 50 and 0 uA the ripple was 74
       and 51 mV at tt, 52 and 21 mV at ss_cold and 82 and 72 mV at
       ff_hot, against 200 mV (regulation bench, schematic, runs of
       2026-12-24).
   * - 13
     - At ff_hot VDD equals the 1.98 V limit, so any overshoot on a 1.8 V
       device misses stress_lv.
     - medium
     - The pump is wholly g5v0d10v5. The figure stays the plain maximum.
     - stress_lv_v at ff_hot. stress_lv_v was 2.344 V at
       ff_hot, missed; the row is pending, see R1.
   * - 14
     - The res_xhigh_po body term and kickback are systematic and were
       left out of the mean budget.
     - low
     - Both are in the systematic line of the mean and code budgets.
     - vout_mean and code_error_cycles at every corner. At 50 and 0 uA vout_mean was
       4.214 and 4.218 V at tt, 4.205 and 4.205 V at ss_cold and 4.222 and
       4.224 V at ff_hot; the code errors are given under fault 3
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
     - stress_lv_v at ff_hot. Missed: 2.344 V at ff_hot and
       2.14 V at tt, worst in the internal node of the kit's delay cell
       on TM_SHIFT; the clkgen_stress bench gave 1.976 V (clkgen) and
       1.986 V (strongarm) at tt. The row is pending with these attempts
       (runs of 2026-12-24).
   * - R2
     - TM_SHIFT launched from a CLK rising edge while EN is low opens the
       first gate while CLK is high, so the code is read one bit early.
     - medium
     - The gate enable is held by a latch that is transparent only while
       CLK is low.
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
       250.9 uA of idd_ua at tt.
