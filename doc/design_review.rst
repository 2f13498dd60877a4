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
that covers it and the result so far. A result names the run that made it.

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
       device, pair and time. RESULT_1
   * - 2
     - A serial PMOS gated by the opposite flying node stops at
       V_in + |Vtp|, which caps a stage near 190 uA and slows start-up at
       ss_cold to 3 to 5 us.
     - high
     - Forward-controlled gate inverters give about 2VDD of gate drive,
       stage 2 runs in antiphase and the flying capacitors are 6 pF.
     - doubler_current bench at tt and ss_cold with the output held at 0,
       2, 3.5 and 4.2 V. RESULT_2
   * - 3
     - The tester code misses ±2 cycles at ss_cold, because the output
       crosses 4.2 V at only 3.9 mV a cycle.
     - high
     - R_out of 3.8 kΩ for about 10 mV a cycle, 1.3 pF on VREF and a
       counter start value that centres the latency.
     - code_error_cycles and slope_mv_per_cycle of the regulation bench.
       The VREF +1 mV run is listed as pending. RESULT_3
   * - 4
     - Kickback moves VREF behind 10 kΩ by about 20 mV, always early.
     - high
     - 1.3 pF MIM on the VREF input inside the comparator.
     - offset bench with the real networks on both inputs, printing the
       mean offset beside sigma, and vout_mean at 0 uA. RESULT_4
   * - 5
     - With CLK running and EN low the clock-gate latch toggles, so the
       disabled current reaches 5 to 6 uA.
     - high
     - CLK is stopped in the first gate, ahead of any node that toggles.
     - disabled bench at ff_hot. The run with CLK held low is listed as
       pending. RESULT_5
   * - 6
     - With both phases low a cross-gated serial PMOS conducts backwards
       from V1 into VDD during every hold.
     - high
     - Hold stops the pump with one phase high, and while EN is low the
       gate inverters hold every serial switch off and V1 and VOUT are
       discharged.
     - v1_droop_mv of the regulation bench and the stress figures.
       RESULT_6
   * - 7
     - A second enable reports the first window's code again, because the
       EN synchroniser never samples 0.
     - high
     - The synchroniser flip-flops are cleared asynchronously while EN is
       low.
     - The second enable of the regulation bench with its own
       code_error_cycles. The logic bench with two windows is listed as
       pending. RESULT_7
   * - 8
     - After a disable V1 stays near 3.84 V, so the next enable puts
       5.7 V across a stage-2 serial PMOS.
     - high
     - The discharge block pulls V1 down together with VOUT.
     - The regulation bench re-enables 1 us after a disable, judged by
       stress_hv_v. RESULT_8
   * - 9
     - A 13 us run measures a cut sawtooth at 0 uA, with the mean up to
       50 mV high.
     - medium
     - About 21 us of simulated time, the load step on a HOLD edge and
       means over whole hold periods.
     - The extractor test on a sawtooth cut mid-period fails as it must
       (tests/measure.test, period-4), and the tt run logs its CPU time and
       hold periods. RESULT_9
   * - 10
     - 250 uA at 1.8 V gives only 46.7% efficiency.
     - medium
     - The supply-current target is 230 uA.
     - idd_ua and efficiency_pct at tt. RESULT_10
   * - 11
     - 0.35 um res_xhigh_po units give about 100 mV of 3 sigma ratio error
       at the output.
     - medium
     - Units at least 1.41 um wide.
     - The divider block bench with 30 mismatch samples gave a ratio sigma
       of 0.0107, about 29 mV of 3 sigma at the output against 21 mV in the
       budget. vout_band_mismatch judges the whole rail. RESULT_11
   * - 12
     - One decision a cycle lets three to four 80 mV transfers pass at
       ff_hot, 240 to 320 mV of ripple.
     - medium
     - The comparator decides at every CLK edge and a freeze latch stops
       the pump at the next edge.
     - ripple_mv at every corner at 0 and 50 uA. RESULT_12
   * - 13
     - At ff_hot VDD equals the 1.98 V limit, so any overshoot on a 1.8 V
       device misses stress_lv.
     - medium
     - The pump is wholly g5v0d10v5. The figure stays the plain maximum.
     - stress_lv_v at ff_hot. RESULT_13
   * - 14
     - The res_xhigh_po body term and kickback are systematic and were
       left out of the mean budget.
     - low
     - Both are in the systematic line of the mean and code budgets.
     - vout_mean and code_error_cycles at every corner. RESULT_14
   * - R1
     - The 1.8 V logic runs from VDD, so edge overshoot at ff_hot puts an
       inverter's NMOS at 2.0 V or more.
     - high
     - RESULT_R1_FIX
     - stress_lv_v at ff_hot. RESULT_R1
   * - R2
     - TM_SHIFT launched from a CLK rising edge while EN is low opens the
       first gate while CLK is high, so the code is read one bit early.
     - medium
     - The gate enable is held by a latch that is transparent only while
       CLK is low.
     - The regulation bench reads its first code with EN low and TM_SHIFT
       launched 0.2 ns after a CLK rising edge. RESULT_R2
   * - R3
     - The counter runs in d_cosim and draws nothing from VDD, so its
       leakage is missing from idd_off_ua and its running current from
       idd_ua and efficiency_pct.
     - medium
     - The disabled bench places the synthesised counter as
       sky130_fd_sc_hd transistors on the same pins.
     - idd_off_ua of the disabled bench. The running current is listed as
       pending. RESULT_R3
