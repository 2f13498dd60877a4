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
the first HOLD meets the counter's own flip-flops and the tester reads the
flip-flops through the pin driver. VDD ramps up in 100 ns from rest, RST_N
rises at 0.2 us and EN at 0.61 us, with 100 pF and 50 uA on VOUT. CLK
comes through 300 Ohm with 0.2 ns edges and the logic pins through 1 kOhm.
The code is read with EN high from 3.01 us, EN falls at 3.2 us and the
code is read again from 3.51 us. The rail is enabled again at 4.21 us with
no load, from an empty rail, and read in the same two ways from 6.01 and
6.51 us. Each read raises TM_SHIFT 0.2 ns after a CLK rising edge and
samples TM_SDO 1 ns before each of the next eight rising edges. The bench
also prints the code kept in the flip-flops at each read (code_held) and
its error against the same crossing. The figures below come from signoff
sim runs of 2026-12-26, on schematic netlists, one for each crossing. Two
values are those after the enables at 50 and 0 uA.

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
     - 1.459, 1.178
     - 1.229, 1.032
     - 1.432, 1.127
     - 0.696, 0.634
   * - first HOLD ahead of the next LCLK rising edge, ns
     -
     - 17.46, 17.60
     - 15.73, 15.25
     - 4.29, 13.59
     - 18.37, 8.30
   * - code kept, error in cycles (held_code)
     - within 2
     - 73, +0.04; 59, +0.11
     - 62, +0.53; 51, -0.59
     - 71, -0.58; 57, +0.64
     - 34, -0.78; 31, -0.71
   * - tester code, error in cycles (tester_code)
     - within 2
     - 73, +0.04; 59, +0.11
     - 62, +0.53; 51, -0.59
     - 71, -0.58; 57, +0.64
     - 34, -0.78; 31, -0.71
   * - bits read wrong over the four reads (tester_pin_rail)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - latest time to the new bit's level after its CLK rising edge, ns
     -
     - 9.38
     - 8.71
     - 11.71
     - 5.52
   * - stress_lv_v, V
     - at most 1.98
     - 1.783
     - 1.862
     - 1.916
     - 1.793

At ss_cold_rc_high the logic rail falls to 1.35 V during the read after
the first disable, and TM_SDO reaches 80% or 20% of VDD up to 11.7 ns
after the rising edge that shifts it, so it has settled 7.3 ns before its
sample. Every bit at every crossing stands at 0 or 100% of VDD at its
sample.
