.. ----------------------------------------------------------------------------
.. crossings.rst  block testbenches at the corner crossings
.. ----------------------------------------------------------------------------

Corner crossings
================

1. Corners
----------

The sign-off corners pair slow devices with cold and the low supply, and
fast devices with hot and the high supply. The specification's ranges also
allow the crossings below, which `make crossings` runs with each block's
shortest testbench and with the whole rail's startup_cells testbench.
Their configuration lies outside `signoff/`, so CI does not run it. The
table lists the four corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_hot_lv
     - ss
     - 1.62 V
     - 125 C
     - typical
   * - ff_cold_lv
     - ff
     - 1.62 V
     - -40 C
     - typical
   * - ss_cold_rc_high
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot_rc_low
     - ff
     - 1.98 V
     - 125 C
     - low

2. Run
------

The figures below come from one `signoff run` of the crossings
configuration on 2026-12-25, with the design of commit d0b8ba2 on schematic
netlists. It took 1,308 s on the eight cores beside three regulation runs,
and its verdict was SIGNOFF FAIL, with 13 of 25 rows met. Three changes to
the configuration came after that run: the counter_current row got the
reason that its deck has no VDD, without which the counter bench was not
run at all, the tap error got a row of its own (its figures below are from
the divider testbench of that run), and the clock generator's well figure,
which is negative while every junction is reverse-biased, is taken as
printed. The regulation testbench, which is the whole rail and not a
block's shortest testbench, was not run at the crossings.

3. Results
----------

The table gives each block's figures at the four crossings, with the limit
of its row. A dash marks a run that gave no figure.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (testbench)
     - Limit
     - ss_hot_lv
     - ff_cold_lv
     - ss_cold_rc_high
     - ff_hot_rc_low
   * - phase gap, ns (clkgen_stress)
     - at least 0
     - 1.087
     - 0.961
     - \-
     - 0.805
   * - plate skew, ns (clkgen_stress)
     - at most 0.5
     - 0.340
     - 0.184
     - \-
     - 0.125
   * - read errors (clkgen_stress)
     - 0
     - 0
     - 0
     - \-
     - 0
   * - stress_lv_v, V (clkgen_stress)
     - at most 1.98
     - 1.817
     - 1.816
     - \-
     - 1.733
   * - well forward bias, V (clkgen_stress)
     - at most 0.3
     - -1.384
     - -1.285
     - \-
     - -1.543
   * - pump current at 4.2 V, uA (doubler_current)
     - at least 80
     - 107.6
     - 132.7
     - 145.5
     - 447.9
   * - well forward bias, V (doubler_current)
     - at most 0.3
     - 0.018
     - 0.029
     - 0.021
     - 0.009
   * - threshold error at VOUT, mV (offset)
     - within 10
     - -4.80
     - -5.18
     - \-
     - -2.28
   * - tap error, both enables, mV (divider)
     - within 1
     - -0.51, -0.59
     - -0.49, -0.57
     - -1.98, -2.13
     - +1.55, +1.59
   * - divider ratio (divider)
     - 4.62 to 4.71
     - 4.6643
     - 4.6637
     - 4.6636
     - 4.6645
   * - phase margin at VDD 1.8 and 1.98 V, degrees (ldo)
     - at least 45
     - 46.6, 46.4
     - 80.2, 54.7
     - 35.7, 51.2
     - 45.4, 47.5
   * - disabled current, uA (disabled)
     - at most 5
     - 0.635
     - 0.458
     - 0.416
     - 1.228
   * - clock delta disabled, uA (disabled)
     - within 0.1
     - 0.0006
     - 0.0014
     - 0.0031
     - 0.0006

Every stress figure that was measured held its limit, the largest being
4.601 V across a g5v0d10v5 device (doubler_current) and 1.817 V across a
1.8 V device (clkgen_stress).

4. Misses
---------

Two crossings show misses, and both stand on the pending list. At
ss_cold_rc_high the clock generator's CLKC pulse grows with the slow
devices and the high resistors, so the clkgen_stress post script found a
bottom-plate edge with no partner and the offset testbench found no CLKC
edge in its delay window; neither gave its figures. At that crossing the
regulator's phase margin is 35.7 degrees at VDD 1.8 V, and the divider's
tap lags by about 2 mV. At ff_hot_rc_low the tap leads by about 1.6 mV.
The divider's compensation is set at nominal passives, where the string's
own capacitance against its resistance is balanced by C15, so a skew of the
resistors and capacitors together moves that balance. None of these was
mended yet.

5. Whole rail with the counter as cells
---------------------------------------

The startup_cells testbench runs the whole rail with the counter as its
synthesised sky130_fd_sc_hd cells in place of the d_cosim model, so that
the first HOLD meets the counter's own flip-flops. VDD ramps up in 100 ns
from rest, RST_N rises at 0.2 us and EN at 0.61 us, with 100 pF and 50 uA
on VOUT. CLK comes through 300 Ohm with 0.2 ns edges and the logic pins
through 1 kOhm. The code is shifted out with EN high from 3.01 us, with
TM_SHIFT raised 0.2 ns after a CLK rising edge and TM_SDO read at the CLK
falling edges. The bench also prints the code kept in the flip-flops just
before the readout (code_held) and its error against the same crossing.
The figures below come from signoff sim runs of 2026-12-26 of the counter
with its HOLD register and its present cell mapping, on schematic
netlists, one for each crossing.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - Limit
     - ss_hot_lv
     - ff_cold_lv
     - ss_cold_rc_high
     - ff_hot_rc_low
   * - enable to first 4.2 V crossing, us
     -
     - 1.459
     - 1.229
     - 1.431
     - 0.696
   * - first HOLD ahead of the next LCLK rising edge, ns
     -
     - 17.78
     - 15.10
     - 4.31
     - 18.33
   * - code kept, error in cycles (held_code)
     - within 2
     - 73, +0.04
     - 61, -0.47
     - 71, -0.57
     - 34, -0.77
   * - tester code, error in cycles (tester_code)
     - within 2
     - 73, +0.04
     - 61, -0.47
     - \-
     - 34, -0.77
   * - stress_lv_v, V
     - at most 1.98
     - 1.735
     - 1.754
     - 1.780
     - 1.686

At ss_cold_rc_high the logic rail stands at about 1.38 V, LCLK rises 2.7
ns after CLK with a 10-90% edge of 2.4 ns, and TM_SDO reaches 80% or 20%
of VDD into the tester's 5 pF 0.4 to 1.8 ns after the CLK falling edge at
which it is read (0.73 V of 1.62 V at the second bit). The tester code is
therefore not read at that crossing, and the miss is on the pending list,
while the code kept in the flip-flops is within 0.6 cycle.
