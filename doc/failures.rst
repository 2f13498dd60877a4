.. ----------------------------------------------------------------------------
.. failures.rst  design failures met while building truboost
.. ----------------------------------------------------------------------------

Design failures
===============

Each entry gives the failure as it was seen in simulation, its cause and the
fix that was made.

1. Divider tap short after an output step
-----------------------------------------

With the 3 : 11 compensation capacitors alone, the divider tap was 13% short
of 3/14 of a 50 mV output step 100 ns after the step (divider block bench,
tt). Each res_xhigh_po unit carries about 15 fF to the substrate, so the
upper string pulls about 27 fF of charge per volt out of the tap. A 59 fF
capacitor (C15) was added from VOUT to the tap, which brings the error to
-0.7% at tt.

2. Ringing in the nanoampere figures of the divider bench
---------------------------------------------------------

At ss_cold the trapezoidal integrator rang by about 800 nA on the VOUT
source current and swamped the off-state figures, and the tap's capacitive
tail lasted about 1 us after EN fell. The divider bench uses Gear
integration and measures the off currents 12 us after EN falls.

3. Clock-generator net shorted to the EN port
---------------------------------------------

An internal clkgen net named ``en`` was the same node as the port ``EN``,
because SPICE names ignore case, so a gate output drove the enable input.
The internal nets were renamed ``gate`` and ``ungate``.

4. Logic leakage over the disabled budget
-----------------------------------------

pfet_01v8 at L = 0.15 um leaks about 0.2 uA per um of width at ff_hot, so
clkgen drew 3.6 uA and the comparator 1.1 uA with EN low, against 0.5 uA in
the budget. Every logic PMOS was lengthened to L = 0.25 um, which brings both
to a few nA.

5. Clock-gate latch stuck at mid-rail
-------------------------------------

The first clock-gate latch pitted PMOS set stacks against keepers. With the
longer PMOS its output stuck at 0.45 V and reset took 3.5 ns. It was replaced
by a NOR SR latch that is open only while CLK is low, with
set = NOR(ungate, CLK) and reset = NOR(q_b, gate, CLK).

6. Comparator hysteresis from the SR latch load
-----------------------------------------------

With the NAND SR latch wired straight to the StrongARM outputs, the load on
the latch nodes depended on the stored state, so the threshold moved by about
5 mV with the previous decision. Inverter pairs now isolate the SR latch, and
the threshold sits near -0.3 mV at tt.

7. Offset window missed by the tap lag
--------------------------------------

The divider tap lags a fast output ramp by about 1.4 mV, so a fine search
window placed from VOUT missed the threshold. The offset bench places the
window from the settled ratio of tap to VOUT.

8. Overshoot on 1.8 V devices
-----------------------------

Fast edges pushed internal nodes past the rails, up to 2.44 V across a
device at tt. The causes were long-L delay inverters driven by fast edges,
PMOS stack nodes pushed above VDD and the input pair lifting the StrongARM
x nodes at the start of evaluation. MIM loads on the delay stages, minimum
inverters in the non-overlap feedback, switching inputs placed at the output
end of each stack and gate capacitors on the x nodes bring the worst case to
1.979 V at tt. At ff_hot it is still 2.18 V (strongarm x nodes).

9. Kit well-diode models stall the whole-rail run
-------------------------------------------------

With the kit's p-well to deep n-well and deep n-well to substrate diodes in
each doubler, the whole-rail run took about 3.3 times as many Newton
iterations as without them (0.9 us of the regulation testbench at tt: 78 s
against 24 s of CPU). The kit's n+ to p-well diode was slower still. The
junctions are reverse biased in normal operation, so the doubler models them
by their capacitance at about 2.5 V of reverse bias, computed from the
kit's diodes with the estimated areas.
Superseded by entry 58: with each deep n-well tied to its own p-well only
the deep n-well to substrate junctions remain, and as the kit's diodes
they add no time points.

10. Driver leakage with the rail disabled
-----------------------------------------

The disabled testbench read 200 uA at ff_hot. Two causes were found. The
synthesised counter had its clock and hold inputs on nodes named after inner
nets of the top level, which ngspice took as new floating nodes, so its
cells drew crowbar current. Those inputs are now tied low, as LCLK and HOLD
are while EN is low. The other 37 uA came from the four bottom-plate
drivers, whose pfet_01v8 pull-ups at L = 0.15 um leak about 0.2 uA per um of
width at ff_hot (0.04 nA per um at L = 0.25 um). The pull-ups are now
L = 0.25 um and 1.4 times as wide.

11. Tester code read one bit early with EN high
-----------------------------------------------

The second code of the regulation testbench read 100 for a start-up of 50
cycles. The tester launches TM_SHIFT 0.2 ns after a CLK rising edge, while
LCLK reaches the counter through the clock gate about 0.5 ns after that
edge, so the counter took the request at the launching edge, a hold
violation. With EN low the latched clock gate already held that edge back.
Two sky130_fd_sc_hd delay cells now hold TM_SHIFT back at the counter.

12. Serial switches conducting backwards in the non-overlap gap
---------------------------------------------------------------

The gate inverter pulls the off switch's gate to the opposite flying node,
which sits at the stage input while both phases are low. Both serial PMOS
then conducted backwards for about 1 ns every half cycle, and the pump gave
100 uA at 4.2 V at tt instead of 276 uA. The bottom-plate driver now falls
later than it rises, so the flying-node edges cross near mid-swing.

13. Driver skew too large
-------------------------

With the stage-1 pull-up at L = 1.4 um the skew inside the pump was 2.0,
3.1 and 1.5 ns at tt, ss_cold and ff_hot, so the phases overlapped and the
cross-coupled NMOS conducted backwards (-35 uA at 4.2 V at ss_cold). A
driver loaded by a grounded 6.2 pF had shown only half that skew.
L = 0.55 um gives 0.8, 1.3 and 0.6 ns and the most current over the
corners. A pull-up of the off gate from VOUT, gated by FA, was tried first
and dropped, because its positive feedback latched the serial PMOS on and
the pump sank 63 uA from VOUT.

14. Wells forward biased while disabled
---------------------------------------

While disabled, WA followed FA down to about 1.3 V, below the stage-1
p-well at 1.8 V, and the stage-2 inverter p-wells at FA1 and FB1 forward
biased into the shared deep n-well (1.31 V against 1.04 V). MWA3 (VIN to
WA, gated by VOUT) now holds WA at VIN while VOUT is low, and each
inverter NMOS sits in its own p-well and deep n-well tied to its source.
MWA3 was later removed, when the deep n-well was tied to the p-well at
VIN (entry 58).

15. Model bin failure of nfet_g5v0d10v5
---------------------------------------

nfet_g5v0d10v5 between W = 15 and 20 um with three or more fingers fails
the model's parameter check (Pclm negative). The cross-coupled pair uses
W = 24 um in four fingers.

16. Runs made without the kit's compatibility mode
--------------------------------------------------

Plain ngspice runs outside the sign-off command ignored the kit's scale
option, because the run folder had no .spiceinit with
``set ngbehavior=hsa``, so every device was a million times too large and
the first pump runs stalled at a few picoseconds. Every plain run folder
now holds that file.

17. Time step stopped at a disable on a CLK edge
------------------------------------------------

The regulation testbench at tt stopped at 20.8 us with "timestep too small",
where the second disable fell exactly on a CLK falling edge. Gear
integration did not help, and ff_hot ran through the same point. Both
disables now sit 3 ns off the clock grid, as the enables already did, and
Gear integration was kept because it removed the step-to-step ringing that
the first run showed on HOLD and TM_SHIFT.

18. False operating point of the whole rail
-------------------------------------------

After the stack-node fixes of the clock generator and the comparator, the
regulation testbench at tt stopped advancing at 0.90 us. The saved
waveforms showed VOUT at 7.0 V at time zero with EN low, the divider string
between -1700 V and +2300 V and the tap at -1012 V: with VDD applied at
once, the operating-point solver had settled on a false solution of the
res_xhigh_po string, whose voltage coefficient turns a unit's resistance
negative at such voltages. The pump then drove VOUT to 23 V and the time
step collapsed. The regulation testbench now ramps VDD up from rest in
100 ns, as at power-up, so every node starts at 0 V; the rail then starts
normally (tt, gear and trapezoidal integration both run through).

With the ramp alone, two of ten fixed-seed mismatch samples at tt still
failed before the first time step ("out of range for ^" in the kit's
resistor model): with VDD at 0, VOUT, V1 and the divider string sit behind
off switches and float in the operating-point solution. The run now starts
from every node at 0 V without an operating point (uic), which is the state
of the rail at power-up, and both samples start normally.

19. Comparator port list without RUN
------------------------------------

The plan's port list for the comparator gives HOLD alone, while the freeze
latch in the clock generator is enabled by RUN, the inverse of HOLD. An
inverter in the clock generator would have delayed RUN behind HOLD and let
the two overlap for a moment at each decision. RUN is therefore taken from
the other output of the comparator's SR latch and is a port of the
comparator (INP INN CLK EN HOLD RUN VDD VSS); the SR latch forces it high
while EN is low, as the plan requires.

20. Plain g5v0d10v5 chain in place of clkdrv
---------------------------------------------

The 1.8 V drivers overshoot the 1.98 V limit at ff_hot, so the bottom-plate
drivers were rebuilt from g5v0d10v5 devices. A plain four-stage chain with
a taper of 4 and a 60/240 um final stage delivered 108 uA at 4.2 V at tt for
a supply ratio of 10.4, and -112 uA at ss_cold (30/120 um: 84 uA and 10.8 at
tt, -105 uA at ss_cold). The 1.8 V drivers gave 251 uA at a ratio of 4.27
and 69 uA. The waveforms showed the cause. The thick PMOS makes each plate
rise about 1.2 ns after the other plate of its stage has fallen, so both
serial PMOS conduct backwards in that gap, as in entry 12. All figures in
entries 20 to 25 come from the doubler_current bench with the output held
at 4.2 V alone, schematic, with ideal phases through 500 ohm (runs of
2026-12-24), unless another run is named.

21. Chain with a slow first pull-up
-----------------------------------

A long first-stage PMOS delays the falling plate, as in the 1.8 V driver.
With L = 1.5 um the chain gave 276 uA at tt at a ratio of 4.82, but 0 uA at
ss_cold, and with L = 1.0 um 83 uA at ss_cold but 199 uA and a ratio of
6.17 at tt. The plate skew at VDD/2 (rising plate less falling plate)
moved by about 1 ns between ss_cold and ff_hot for every L from 0.8 to
2.5 um, while the pump loses half its current at ss_cold with 0.5 ns of
skew either way. No single L served all three corners.

22. Bootstrapped NMOS pull-up
-----------------------------

A driver with a 40 um NMOS pull-up, its gate lifted to about 2VDD from a
rail made by a small doubler of its own (two 0.8 pF capacitors into 3 pF),
and an 80 um NMOS pull-down gave 232 uA at a ratio of 5.88 at tt and 72 uA
at ss_cold with 6 pF flying capacitors (108 uA with 7.5 pF). Its own pump
took about 65 uA of a stage-1 driver's supply at tt, its boosted rail
needed about 200 ns to recover after the input had been held low, and the
plate skew still spread by about 0.5 ns between ss_cold and ff_hot. It was
dropped in favour of entry 23.

23. Keeper that acts in the phase gap
-------------------------------------

The driver was split so that each plate rises on its own phase (UP) and
falls on the other (DOWN). Both plates of a stage then move on one PH edge,
the skew spread fell to about 0.1 ns across the corners, and with 6 pF the
pump gave 280 uA at a ratio of 4.76 at tt, 86 uA at ss_cold and 479 uA at
ff_hot. With both phases low the output floats, so a keeper NMOS gated by
the inverted UP was added to rest the plate low after a disable. It also
conducts in the PH gap and starts the falling plate early: 2, 4 and 8 um
keepers gave 79, 63 and 33 uA at ss_cold. The keeper's gate is now driven
by an inverter with a 2 um long pull-up, which turns it on a few ns after
UP falls. The current at 4.2 V is then unchanged (88 uA at ss_cold with
6 pF), while a 0.5 um long pull-up cost 8% at ff_hot with 7 pF.

24. Plates left floating after a disable
----------------------------------------

A disable cuts the running phase to about 2 ns, so with the split driver
one plate of each stage was left high and another part-way down, and the
first 0.42 um keeper took about 0.4 us to rest them at ss_cold. A floating
low plate was coupled down to -0.18 V while the flying nodes discharged
(clkgen_stress bench, ss_cold, run of 2026-12-24). The delayed keeper is
8 um wide and brings the plates below 0.5 V within about 15 ns at ss_cold,
but a plate that was already low still dips to -0.28 V for about 20 ns
while the flying nodes discharge (same bench and corner). That dip is
listed with the well-junction check. The clkgen_stress bench measures the
plate skew over each enabled window alone, because the rest after a
disable is no phase change of the running pump.

25. Flying capacitors sized for the slow corner
-----------------------------------------------

With the split driver the pump current at 4.2 V at ss_cold was 86, 101,
112 and 123 uA with flying capacitors of 6.0, 6.5, 7.0 and 7.4 pF, and the
supply ratio at tt fell from 4.76 to 4.41. A stage-1 capacitor of 9 pF with
6 pF in stage 2 gave the same current as 7.5 pF in both (with the 1.8 V
drivers, 107 uA at ss_cold). The capacitors are 7.0 pF, four 29.5 um units,
which keeps 40% above the 80 uA needed at ss_cold and the four flying
capacitors inside the 15,000 um2 of MIM planned (13,900 um2), while the
ripple at ff_hot with capacitors high rises with the capacitor (131 mV at
50 uA, regulation bench, schematic, CI sign-off run of commit 237f773).

26. Delay cells on the shift request
------------------------------------

Two sky130_fd_sc_hd__dlygate4sd3_1 cells on VDD held TM_SHIFT back past the
CLK edge that launches it. Their internal long-channel node reached 2.14 V
across a device at tt and 2.34 V at ff_hot (regulation bench), and a delay
leaves the counter's setup time to the corner. The cells were removed.
clkgen now latches the request into TM_L while the gated clock is low, so
TM_L changes only in the CLK-low half and the counter samples it at the next
LCLK rising edge with about half a cycle of setup and hold.

27. Gate-enable stack node below VSS
------------------------------------

The first gate-enable NAND of the VDDL clkgen had en_b at the output end,
then tm_b and q_b. With EN high and q set, both lower devices were off, so
the falling tm_b coupled the floating stack node to -0.46 V and put 2.05 V
across XM14 (clkgen_stress bench, tt). tm_b, which switches while the stack
is held off, is now at the output end, where its node precharges to VDDL less
a threshold, and both stack nodes carry a 2 um MIM capacitor.

28. Shift-out bit lost on a tester load
---------------------------------------

With the counter's cells driving 5 pF on TM_SDO straight from the dfrtp_1
that holds code[7], the output rose only to 0.35 V within a cycle, so the
rotation fed a 0 back into code[0] and the code read 0 with EN high
(clkgen_stress bench, tt). The synthesised counter has no output buffer on
TM_SDO. The bench now loads TM_SDO with 20 fF of route, and the tester load
needs a pad buffer, which is on the pending list.

29. Comparator output node lifted above its rail at precharge
-------------------------------------------------------------

At the start of each precharge the losing output node and both x nodes rise
from 0 V to the rail, and through the gate-drain capacitance of the
cross-coupled pair they lifted the winning output node, which only the
0.5 um precharge device held, above the rail. On VDD the node rose 0.36 V
above the rail at ff_hot, and on VDDL it still rose 0.15 V above it at tt
(clkgen_stress bench). A 0.42 um PMOS gated by clk_i now joins the two
output nodes during precharge, so the rising loser pulls the winner down
instead. Both output nodes then stay within 0.06 V of VDDL at tt and
ff_hot (same bench).

30. Clock-gate latch input racing the first gate
------------------------------------------------

With an 8 fF MIM capacitor on ungate, the enable reached the set input of
the clock-gate latch only 0.13 ns after ck rose at ss_cold, when EN rose with
CLK high (clkgen_stress bench). A closer race would set q while ck is high
and cut the first gated pulse short. The capacitor is now 18 fF, and set
trails ck by 0.76, 0.93 and 1.22 ns at ss_cold, tt and ff_hot (same bench).

31. Gated-clock stack node below VSS
------------------------------------

In the NAND of ck and q, q turns off after the last ck edge of a window, so
the stack node between the two devices floated and was coupled below VSS.
XM53 saw 1.94 V at tt in the regulation bench with the stand-in regulator,
0.34 V more than VDDL. A 2 um MIM capacitor now holds that node, as on the
other stack nodes.

32. Loop gain read at the divider tap
-------------------------------------

The first ldo bench injected a series voltage between the resistor divider
and the amplifier's gate, and the loop gain at 60 uA stayed at +12 dB up to
1 GHz (tt, 1.8 V). The tap's source impedance of 0.79 Mohm equals the
impedance of the gate capacitance (about 70 fF) near 3 MHz, so above that
frequency the gate side no longer dwarfs the divider side and the single
injection is wrong. The same capacitance gave the tap a pole near the
crossover. Thin MOS capacitors in the ratio of the string (9 : 7) now sit
across it, so the tap is a capacitive divider of about 1 pF at high
frequency with no pole of its own.

33. Phase margin lost at the largest VDDL load
----------------------------------------------

With the pass device mirrored from a diode and an undegenerated driver
transistor, the margin was 67 degrees at 0 uA and -3 degrees at 60 uA,
with the crossover at 10 MHz (tt, 1.8 V), and the enable step rang between
1.45 and 1.73 V. The pass device works in weak inversion, so its
transconductance and the loop gain grow almost in proportion to the load.
A 100 kohm resistor in the source of the driver transistor caps its
transconductance at large loads, and the zero resistor was cut to 126 kohm
with a 12 pF integrating capacitor. A 200 kohm resistor left the driver in
its linear region at 60 uA, and VDDL settled at 0.18 V.

34. Slow power-up with the standing bias
----------------------------------------

At power-up the amplifier output starts at 0 V and charges the 12 to 24 pF
integrating capacitor from the 0.1 uA standing bias, so VDDL was still at
0.39 V 60 us after the ramp (tt, 1.8 V). A start-up path now pulls the pass
gate down while VDDL is a PMOS threshold below VDD, and stops by itself. It
acts on the pass gate and not on the amplifier output, because an output
pulled up during the ramp would have to slew back after VDDL passes its set
value, and VDDL would follow VDD meanwhile.

35. VDDL collapse at enable
---------------------------

When the 60 uA load started with EN, VDDL fell from 1.58 to 0.37 V and then
rose to 1.78 V (tt, 1.8 V). The integrating capacitor limits the slew of
the amplifier output to about 0.1 V per us, while the 50 pF of decoupling
holds VDDL for less than 1 us. Two fast paths now take the difference of
the input-pair currents with a dead band and pull the pass gate on or off
directly while the error is large.

36. Read-out with EN low in the standing mode
---------------------------------------------

With EN low the amplifier runs from about 0.1 uA, and the fast paths can
pull the pass gate by at most 20 times that. The read-out load of 36 uA
pulled VDDL down to 0.55 V (tt, 1.8 V). No way was found inside the 1 uA
standing bias, so the regulator has a TM_SHIFT input, and a g5v0d10v5 OR
of EN and TM_SHIFT selects the full bias.

37. Fast paths loading the amplifier
------------------------------------

Fast paths with current copies twice the size of the amplifier's loads cut
the margin at 60 uA and 1.98 V to 25 to 36 degrees (tt and ss_cold), with
the crossover near 5 to 7 MHz, because the copies add gate capacitance to
the amplifier's internal nodes. The copies are now the size of the loads
and the dead band is 30%.

38. Operating point of the shorted zero resistor
------------------------------------------------

One of three fixed-seed mismatch samples at tt stopped the ldo bench with
"out of range for ^" in the kit's resistor model, while the operating point
for the 60 uA loop gain was sought. The standing-mode part of the zero
resistor was a string of nine units, and with the mode switch on, the
string's inner nodes are tied to nothing else, so the solver let them run
away. That part is now one unit of the same total length. With the one
unit the margin at ss_cold and 1.98 V fell from 45.2 to 44.5 degrees, so
the zero resistor in full mode was cut from 137 to 126 kohm.

39. 1.8 V logic on VDD past the stress limit
--------------------------------------------

The first cut ran clkgen, the comparator and the counter from VDD, and
stress_lv_v of the regulation bench was 2.14 V at tt and 2.34 V at ff_hot.
The cause is the gates themselves, not the design's sizing. A chain of five
sky130_fd_sc_hd__inv_1 driven through 500 ohm at the ff corner and 125 C
lifts its inner nodes to 2.07 and 2.12 V and pulls them to -0.05 and
-0.08 V at 1.98 V, so 2.12 V lies across one device's drain and source. At
1.60 V the same nodes reach 1.70 and 1.74 V and -0.06 and -0.10 V (ngspice
with the kit's ff models, run of 2026-12-24). Every switching 1.8 V device
now runs from VDDL, and the pins that swing to VDD meet only g5v0d10v5
gates.

40. Counter cells with no junctions
-----------------------------------

The kit's netlists of sky130_fd_sc_hd cells give no diffusion areas, so the
node between two stacked transistors has no junction capacitance and no
diode. In the counter_current bench such a node in an a21oi_1 jumped to
3.36 V on a clock edge and stayed there, and in the disabled bench a node
of an a22o_1 rested 40 to 80 mV below VSS (runs of 2026-12-24). The cells
that the counter uses are now extracted from the kit's own layouts in Magic
at build time, with their junction areas and parasitic capacitance. An
a32o_1 stack node still reached 2.36 V at tt, because trapezoidal
integration rang from step to step after a fast edge. The benches with the
counter's cells use Gear integration, and that node then stays below
1.30 V (counter_current bench, tt, same day). With the extracted cells the
stopped counter draws about 2.5 times the current that the kit's netlists
gave, from the clock load of its flip-flops.

41. Power-up held by the reference filter
-----------------------------------------

With VDD ramped from 0 to 1.8 V in 100 ns, VDDL was 0.52 V at 0.5 us and
1.56 V at 60 us (tt). The 4 Mohm, 2.6 pF reference filter set a 10 us
time constant, and the 0.1 uA standing bias needed about 1 us to bring
nbias up at all. The filter is now 0.25 Mohm with 0.2 pF (about 50 ns),
and a boost adds about 8 uA of bias while the start-up path or the fast
path that pulls the pass device on carries current.

42. Power-up overshoot from the MOS capacitor divider
-----------------------------------------------------

With the fast reference VDDL ran up to VDD (1.80 V, tt). The MOS
capacitors across the divider are not inverted during the ramp, so the
tap sat at 0.47 of VDDL instead of 0.5625, and the resistors need about
0.8 us to correct it. MIM capacitors (cap_mim_m3_1, 6 um by 6 um units)
now form the divider, 10 units over 6 because the amplifier's gate on the
tap adds about one unit to the lower side.

43. Amplifier output wound up at power-up
-----------------------------------------

VDDL still reached 1.70 V (tt) because A rose to its clamp through the
1.26 Mohm standing-mode zero resistor and held the pass gate down after
the tap crossed the reference. The boost now shorts that resistor as the
mode switch does, so A stays on the integrating capacitor.

44. Switches on the source side at ss_cold
------------------------------------------

At ss_cold with VDD 1.62 V, VDDL was 0.31 V at 0.5 us, and it fell to
0.52 V at the enable step. The boost and mode switches were NMOS devices
between the bias resistors and nbias, with their gates at VDD and their
sources near 0.6 V, and they hardly conducted. Both are now PMOS devices
on the VDD side, gated by the active-low nodes hb and mode_b.

45. Boost released before VDDL was up
-------------------------------------

At ss_cold VDDL stalled at 0.80 V for 0.6 us. The start-up current held
the boost on until VDDL came within a PMOS threshold of VDD, and the
fast path alone could not keep it on from the standing bias. The hb pull-up
is now 2 Mohm and its pull-down copies the fast path 120 times, so the
boost holds itself on until the error is inside the dead band.

46. Mirror ceiling in dropout
-----------------------------

At ss_cold, 1.62 V and 60 uA the diode that mirrors the pass device held
the pass gate at 0.33 V, and VDDL settled at 1.45 V. A PMOS switch now
opens the diode while the boost is on, so the fast path can take the pass
gate to VSS. VDDL settles at 1.58 V. Opening the diode at power-up also
made VDDL slew faster, which the divider ratio of entry 42 absorbs.

47. Margin lost with the MIM divider
------------------------------------

The MIM divider feeds back more of VDDL at high frequency than the MOS
capacitors did, and the margin at 60 uA fell from 49 to 34 degrees at
ss_cold and 1.98 V. A 171 kohm degeneration resistor restored it at
ss_cold but left the driver short of headroom at tt, with A at its clamp
and the fast path carrying the load. The zero resistor in full mode is
now 74 kohm instead of 126 kohm, and the worst margin is 48 degrees.

48. Sawtooth on VDDL with EN high
---------------------------------

With the boost started by the pull-on fast path and the mirror diode opened
during the boost, VDDL never settled with EN high. It ran between 1.35 and
1.72 V with a period of about 0.3 us at tt, in the ldo bench and in the
whole rail (regulation bench, runs of 2026-12-25). Each load edge fired the
boost, the opened diode let the pass gate fall to VSS, and the overshoot
that followed drove the gate back to VDD, so the amplifier output never
reached the driver's threshold. The boost is now started by the start-up
path alone and the diode stays connected. The set value of 1.5 V leaves
120 mV of dropout at ss_cold, which the mirror covers. VDDL then averages
1.43 V at 60 uA with 12 mV of ripple at tt (ldo bench, run of 2026-12-25).
The remaining misses of the regulator's own targets are on the pending
list.

49. Logic rail set from the kit cells' stack nodes
--------------------------------------------------

With VDDL at 1.6 V the counter's extracted kit cells put 2.04 V across an
off NMOS at tt and 2.06 V at ss_cold (counter_current bench, runs of
2026-12-24). When the upper input of a two-high NMOS stack falls while the
lower device is off, the stack node is coupled to about -0.44 V and stays
there until leakage restores it, because its junction is not forward biased
at that level, while the output rises to VDDL. Restricting synthesis to
cells with at most two devices in series did not help, since a nand2_1 does
the same. The plan put VDDL between 1.55 and 1.70 V, but this undershoot
sets the rail at 1.5 V (VREF times 5/3). The counter's cells then give 1.81
and 1.94 V at tt and ss_cold (same bench), and clkgen and the comparator
still run at every corner (clkgen_stress bench with VDDL held at 1.5 V,
runs of 2026-12-24).

50. Logic rail crept up after the start-up path let go
------------------------------------------------------

At ss_cold with VDD 1.62 V, VDDL was 0.90 V 0.4 us after the supply ramp
and rose at about 65 mV/us from there, and after an 8 us ramp it stood at
0.59 V (ldo bench, run of 2026-12-25 before this fix). The start-up path
and its boost stop once VDDL is a g5v0d10v5 PMOS threshold below VDD,
about 0.5 V here. After that only the standing bias of about 0.1 uA
drives the pass gate: a scratch run of the regulator alone showed the pass
gate at 0.51 V, the pull-on fast path sinking 0.59 uA, and the pass device
carrying 4.4 uA, 7.5 times the mirror diode's current instead of 40,
because both sit barely above threshold at -40 C. In the whole rail the
first enable came while VDDL was still low, and that code read -5.40
cycles. A copy of the pull-on path into the boost's control node, as in
note 45, held the boost half on (hb at 0.94 V) and fired it again every
1.5 us, because in the standing mode at ss_cold the fast path carries the
regulation itself. The boost is now held by a current comparator of its
own: the reference side of the input pair against four times the feedback
side, so it releases once FB is within about 40 mV of VREF, and only in
the standing mode, so a load step with EN high never boosts (note 48).
VDDL is now 1.50, 1.48 and 1.46 V 0.4 us after a 100 ns ramp at tt,
ss_cold and ff_hot, and 1.42 to 1.48 V 0.4 us after an 8 us ramp (ldo
bench, runs of 2026-12-25). The first-enable code at ss_cold reads +2.00
cycles (regulation bench, run of 2026-12-25).

51. Slew help on the amplifier output rang
------------------------------------------

With EN high and 60 uA, VDDL sat 60 to 80 mV below its set value for
several microseconds after the enable step, because the amplifier output
A rests near 0.2 V in the standing mode and its 1.2 uA charges the 12 pF
compensation capacitor at about 0.1 V/us towards its loaded level near
1.45 V, while the fast path carries the load with the error it needs (scratch
runs of the regulator with a 60 uA step, 2026-12-25). A mirror that fed A
with 10, 40 and 100 times the pull-on path's current raised VDDL 4 us
after the step from 1.420 to 1.432, 1.461 and 1.480 V at tt, but at 100
times VDDL settled into a 3.5 MHz oscillation of 100 mV with A swinging
0.6 V. It was removed; the slow settling after enable stays on the pending
list.

52. Operating point of the disabled bench overflowed
----------------------------------------------------

With the regulator's boost comparator, the disabled bench at tt stopped
with an overflow in a divider resistor's model during the operating point,
which is taken with VDD at 0 V and the divider string's inner nodes
floating (run of 2026-12-25). Starting the transient from every node at
0 V instead (uic, as in the regulation bench) avoided it, but the
regulator's standing loop then settled for over 4 us: after the boost
released, VDDL fell back through the set value and the pull-on path held
up to 2.3 uA more, so the current at ff_hot read 4.76 uA over the window
from 2 to 3 us, 3.42 uA from 4 to 5 us and 2.95 uA from 5 to 6 us, and
the CLK-held-low run differed by 0.18 uA (scratch runs of 2026-12-25).
The bench keeps its operating point and adds 1 Tohm from every node to
ground (rshunt), which defines the floating nodes and draws about 2 pA a
node.

53. Offset bench's fine window missed the threshold at ss_cold
---------------------------------------------------------------

With clkgen and the comparator on a 1.5 V rail, the offset bench found no
HOLD in its fine pass at ss_cold (CI run of commit 7a1540c). The fine
window was placed from the coarse result with the tap's settled ratio at
4.08 V, which misplaces the tap near 4.2 V by -0.7 mV at ss_cold, +3.2 mV
at tt and +3.9 mV at ff_hot, and the window reached only 0.5 mV above the
coarse result.
The window now spans 4 mV either side of it (0.16 mV per decision), and
the dip ahead of the delay step is 13 mV at the tap so that HOLD falls
at every corner. The one-sigma offset over the 30 samples at tt read
3.158 mV against 3.214 mV before (runs of 2026-12-25).

54. Efficiency from a typed load current
----------------------------------------

With the deck's sink at 10 uA (ff_hot) the post script printed an
efficiency of 114.3%, and at 25 uA (tt) 78.4%, because it multiplied VOUT
by a typed 50 uA. A 0 V source in series with the sink now records the load
current, and the efficiency is the mean of VOUT times the load current over
VDD times the mean supply current in the 50 uA window. The 10 uA case at
ff_hot reads 21.04% and tt at 50 uA reads 41.14% (regulation runs of
2026-12-25). The post script also reads the sequence times and the clock
period from the deck as run, instead of a second typed copy.

55. Regulation bench too long for CI
------------------------------------

The regulation bench at tt took 135,374 time points and 25.7 CPU minutes,
and CI 67 minutes (CI run of commit 6dc25b0). The time points fall at about
6,000 per microsecond in every phase, 120 per clock cycle, around each CLK
edge and the comparator's evaluate and reset. Looser step control was tried
on a 3 us scratch run at tt: chgtol at 1e-13 halved the points but moved the
mean output from 4.226 to 4.358 V, and trtol at 14 cut the points by 30%
with no gain in time and moved the mean by 28 mV (runs of 2026-12-25).
Neither was kept. The sequence is 4.4 us shorter instead: 3 us at 50 uA
after the slowest start-up, 8 us at 0 uA, which still holds one whole hold
period at ff_hot (5.8 us), and the second code read 2.3 us after its enable.
That gave 107,143 points at tt with every figure within its resolution of
the longer run (regulation runs of 2026-12-25).
The same scratch runs showed that the regulator's 30 string units of
res_xhigh_po cost a quarter of the analysis time, since each kit resistor
evaluates two voltage-dependent expressions at every iteration. The long
strings are now simulated as a few long segments with the same resistance
and ratio, which LVS merges with the drawn units. That took the 3 us run
from 196 to 166 s with the same waveform, and the ldo bench's phase
margins and power-up peak are unchanged (46.46 degrees and 1.566 V at
worst, runs of 2026-12-25).

56. Divider tap low during start-up
-----------------------------------

The first hold decisions came while the tap sat 15 to 18 mV below VOUT
times 3/14, so the code at ss_cold read +2.00 cycles and VOUT overshot to
4.35 V at tt (CI run of commit 6dc25b0). Run alone on the rail's own
start-up ramps, the divider showed three causes. The high-side PMOS
conducts only above about 1 V, and until then the lower units drained the
tap (21 mV low at tt when the switch took over). After a disable the
string's stored charge left the tap tens of mV off at the re-enable 1 us
later. C15, sized on a 100 ns step, was about 3 fF short on the real ramp,
where one fF moves the tap by about 1 mV. Larger compensation was tried at
two and three times and made ss_cold worse, because the tap then recovers
from the switch gap more slowly. An NMOS in its own p-well now carries the
string from VOUT = 0, a clamp holds the tap at VSS while EN is low, and C15
is 5.43 um square. The tap error at the first 4.2 V crossing is within
0.6 mV at every corner and both enables, and the code errors are -0.23 and
-0.68 cycles at tt and -0.12 and -0.09 at ss_cold (divider and regulation
benches, runs of 2026-12-25).

57. Divider top above VOUT after a disable
------------------------------------------

The discharge switch empties VOUT faster than the string empties its top
node, which then sat up to 0.54 V above VOUT at tt and forward-biased the
high-side PMOS's drain junction and the new NMOS's p-well (regulation run
of 2026-12-25). An NMOS now pulls TOP to VSS while EN is low. The tap error
moved by less than 0.05 mV (divider bench, same day).

58. Stage-2 p-well forward-biased into its deep n-well
------------------------------------------------------

With the kit's diodes in place of the linear well capacitors and the deep
n-well tied to the switched PMOS well WA, the stage-2 p-well junction
reached 0.32 V of forward bias in the first transfers at ss_cold, and the
run stopped (doubler_current bench). MWA1 (WA to FA) and MWA3 (WA to VIN)
share the gate VOUT, so both conduct while FA is above VOUT by a threshold
during start-up. No node inside the doubler tells a start-up transfer from
the disabled state, and a weak 0.42/8 MWA3 let WA fall further behind V1.
The kit's p-well diode also cost 13.6 times the time points at the 3.5 V
level. Each stage's deep n-well is now tied to its own p-well at the stage
input, as the stage-2 gate inverters' already were, so no p-well junction
remains, MWA3 is removed and WA is a plain n-well like WB. The deep n-well
to substrate junctions are the kit's ps2dn diodes in the pump netlist,
outside the drawn doubler. The largest forward bias over the whole
regulation run is 0.024 V at every corner, and the pump gives 103.6 uA at
4.2 V at ss_cold against 114.1 uA before, the extra sidewall capacitance
being the likely cause (regulation and doubler_current benches, runs of
2026-12-25).

59. Kit junction diodes stop the transient in forward bias
----------------------------------------------------------

A single kit pw2dn or ps2dn diode with a perimeter, behind 1 kohm, stops
ngspice with a time step too small once it is forward-biased by about
0.27 V at 27 C (0.32 V at -40 C), about half its sidewall built-in
voltage; with area only it runs (scratch decks of 2026-12-25). A forward
bias past that point therefore ends a run instead of giving a figure, so
the well_forward row can only fail, never pass falsely. Every junction
that remains is reverse-biased in normal operation. The divider's NMOS
p-well keeps a linear capacitor for the same reason, and the pull-down of
entry 57 keeps it reverse-biased.

60. Kit diode with its anode off ground
---------------------------------------

The kit's pw2dn diode placed on the divider's TOP (anode) and VOUT
(cathode), in place of the linear capacitor cj_pw, stopped the divider
bench at 22 fs with a time step too small (tt, 2026-12-25). Alone behind
1 kohm, every kit diode tried (pw2dn, pd2nw, ps2dn) behaves in ngspice as
if a negative conductance of about 0.55 uS ran from its anode to ground:
at zero bias with the anode at 4.2 V it pushes the anode 2.3 mV up, and
the transient stops once the anode sits above about 1 V. With the anode on
ground, as for every well diode of the pump, the diodes run. The divider
keeps cj_pw, and the pump's n-wells WA and WB get pd2nw diodes from VSS,
which the doubler_current bench runs (ss_cold, same day).

61. Serial PMOS wells and stage-2 gate nodes lag the flying nodes
-----------------------------------------------------------------

The whole junction figure of the regulation bench was 1.082 V at tt (run of
2026-12-25, kit diodes on WA and WB), at the drain of stage 2's
gate-inverter PMOS. A scratch deck of the pump alone with the rail's enable
sequence at ff_hot showed the serial PMOS wells 0.82 to 0.89 V behind their
flying nodes on the 0.3 ns plate edges, and the stage-2 gate nodes 1.0 V
above their n-wells. The well switches were widened from 2/0.5 to 24/0.5
(0.70 V in the same deck, 0.52 V at 48/0.5, which costs pump current at
ss_cold), and the gate inverters from 2/0.5 and 1/0.5 to 8/0.5 and 4/0.5. In
the regulation bench the serial PMOS wells now lag by at most 0.70 V at tt
(FA1 to WA1 at the first enable, against 1.02 V at the second enable in the
earlier design) and the pump gives 120.5 uA at 4.2 V at ss_cold against
103.0 uA (doubler_current bench). The supply current in regulation at tt
went from 282.3 to 286.6 uA, and the disabled current at ff_hot from 1.12 to
2.02 uA (disabled bench). The figure itself did not move: 1.096 V at tt,
1.153 V at ss_cold and 0.946 V at ff_hot, each at the drain of a stage-2
gate-inverter PMOS against the serial PMOS well (regulation bench, same
day). Stage 2's gate inverter pulls its output down to the stage-1 flying
node, which is never much below VDD, while the n-well of its PMOS is the
serial PMOS well, which follows FB2 and VOUT. Until V1 and VOUT pass VDD,
that well falls below the inverter's low rail on every cycle, and no size
changes that.

62. Stage-2 gate-inverter p-well on VDD
---------------------------------------

To stop the stage-2 gate node following the stage-1 flying node's edges
through its own p-well, the inverter NMOS's p-well was tied to VDD (stage
1's input) in the pump scratch deck at ff_hot, with the sizes of entry 61.
The gate node still rose 1.0 V above the serial PMOS well (GB2 to WA2),
since the inverter's low rail, not its p-well, sets that level, and the
stage-1 flying nodes then sat 0.73 V below the new p-well at the start-up
edges (scratch run of 2026-12-25). The change was not kept.

63. Stage-2 gate-inverter PMOS in its own switched n-well
---------------------------------------------------------

The inverter PMOS was given its own n-well, tied to the higher of its two
rails (the other flying node of its stage and the stage-1 flying node) by
two cross-coupled 8/0.5 switches, so that its drain could not rise above
its well at start-up. The well swings with both rails, which move together
on the same plate edge, and lagged them as the serial PMOS wells do: 0.90 V
(GA2 to its well) in the pump scratch deck at ff_hot (2026-12-25). The
change was not kept.

Four junctions remain over the 0.3 V limit for reasons that sizing does not
reach (regulation bench at tt, sizes of entry 61). Stage 2's gate node stays
above its PMOS well by up to 1.10 V while V1 is below VDD (entry 61). The
cross-coupled NMOS drains fall below their p-well at the stage input by up
to 0.87 V at the first falling plate edges, because each transfer into the
empty V1 drains the flying node far below its input plus VDD. And while the
rail is disabled the stage-1 flying nodes are held only by those drain
junctions, since both of the pair's gates then sit at the same level, so
they rest 0.44 V below VDD, and 0.57 V before the first enable, charged
through the junction at power-up. Stage 2's gate node, left between such a
flying node and its discharged n-well, rests 0.69 V above that well. These
need an architecture change, such as a rest state with the flying nodes held
at the stage input and stage 2's wells above the stage-1 flying nodes, and a
start-up that limits the first transfers.

64. TM_SDO read one bit late at ss_cold
---------------------------------------

With four buf_16 on VDDL driving the tester's 5 pF, the code 01010101 was
read back as 01001010 at ss_cold, with EN high and with EN low (tester_pin
bench, ss_cold, run of 2026-12-25). The same bench read it without error
at tt and ff_hot. Each rising edge of TM_SDO takes about 7 pC from the
regulator's decoupling, which the regulator restores only over some
100 ns, so the four rising edges of one read pull VDDL from 1.46 to 1.21 V
at ss_cold (and by 402 mV at tt). At 1.21 V every stage of the readout
path slows. LCLK follows the CLK rising edge by 5.9 ns instead of 2.2 ns,
code[7] by 11.5 ns instead of 4.7 ns, and a rising TM_SDO reaches 80% of
VDDL up to 20 ns after the edge, while the tester samples on the CLK
falling edge 10 ns after it. From the fourth bit on, each sample reads the
bit before. A larger driver cannot help, because the droop is set by the
charge and code[7] itself switches after the sample, and eight buf_16
still read 9 bits wrong (scratch run of the same day). The pin's charge
now comes from VDD (entry 66).

65. Transistor counter miscounts with a 1 ns largest step
---------------------------------------------------------

With a largest time step of 1 ns in place of 0.1 ns, the synthesised
counter in the tester_pin bench jumped from 51 to 116 and from 145 to 150
while counting at ff_hot and held 153 in place of 85 (scratch runs of
2026-12-25). At tt both steps gave the same code and the same figures, and
the 1 ns step saved only 6% of the CPU time. The cause inside the cells
was not traced. The tester_pin bench keeps the 0.1 ns step.

66. TM_SDO driver moved to VDD
------------------------------

The four buf_16 of entry 64 were removed from the counter's netlist, and
TM_SDO is driven from VDD by a taper of four g5v0d10v5 inverters
(sdodrv, output stage 128/0.5 and 32/0.5) at the top level, as the pump's
clock drivers are, so the pin's charge no longer comes from VDDL. The
counter's code[7] flop drives only the taper's 2/0.5 and 1/0.5 input. The
tester_pin bench reads 01010101 without a wrong bit at tt, ss_cold and
ff_hot with EN high and with EN low, VDDL droops by 40 to 77 mV over a
read against 288 to 414 mV before, and the peak pin current is 2.3 to
5.8 mA (runs of 2026-12-25). At ss_cold the first bit still reaches only
84% of VDD at the tester's sample on the CLK falling edge, 10 ns after the
shifting edge, because the thick-oxide taper adds about 3.5 ns at 1.62 V.

67. Enable from a charged rail overshoots to 5.25 V
---------------------------------------------------

An enable 20 to 100 ns after a disable, while the discharge switch was
still emptying the rail, took the 200 ns mean of VOUT to 4.67 to 4.84 V at
tt and 4.77 to 5.25 V at ff_hot at 0 uA, where it stayed for the whole
window, and stress_hv reached 5.434 V at ff_hot (reenable bench, schematic,
runs of 2026-12-26). C_top and C15 sat between the tap and VOUT, so while
the tap was clamped to VSS they kept the rail's charge. At the enable the
tap started from VSS whatever VOUT held and recovered only through the
string, in about 1 us, while the comparator saw the rail far below 4.2 V
and the pump ran on. The first hold came with the tap still 94 to 223 mV
below 3/14 of VOUT. The regulation bench could not show it, because it
enables again 1 us after a disable, when VOUT and the tap are both at
0 V. C_top and C15 now sit between the tap and TOP, behind the high-side
switch, so that the top clamp clears both dividers together. C15 then
gives its charge at once while the string takes it over about 100 ns, so
just after an enable from a charged rail the tap reads up to 10% high,
towards hold.

68. Tap clamp drains the tap before the top falls
-------------------------------------------------

With C_top on TOP, an enable 20 ns after a disable still found the tap 35
to 40 mV low at the first hold, and the 200 ns mean of VOUT reached
4.438 V at ff_hot and 0 uA (reenable bench, runs of 2026-12-26). The tap
clamp and the top clamp turned on at the same EN edge, and for the few ns
before M12 had pulled TOP down, M11 drained the tap from 0.9 V. The
capacitive divider then took the tap to about -0.1 V, and 20 ns was too
short for the string to return the lost charge. Without the tap clamp the
divider is one network driven from TOP alone, and in a scratch deck of the
divider every enable after 20 to 300 ns off read high, towards hold. The
slow tail of the disable then left the tap 1.30 mV high at the first
crossing of an enable 1 us after a disable at ff_hot, against 1 mV
(divider bench, run of the same day), and without M11 the tap also lost
the kick of its gate, to which C15 had been set. M11 now reaches VSS
through M13, which an inverter on VOUT turns on once the rail is below
about 1 V, so the clamp cannot race M12 and still clears the slow tail
before a later enable. M16 holds the node between M11 and M13 at VSS
while EN is high, because the fall of M13's gate had coupled it 0.22 V
below VSS. The largest 200 ns mean after the enables 20 to 300 ns after a
disable is 4.203 to 4.339 V over every corner and both loads, and the tap
error at the first crossing -0.73, +0.47 and -0.32 mV at tt, ss_cold and
ff_hot (CI run of commit af3da2d).

69. Late HOLD corrupts the start-up code
----------------------------------------

With the counter as its transistor cells in the whole rail at the slow,
cold crossing with resistors and capacitors high, the first HOLD reached
the counter 4.34 ns before an LCLK rising edge, and the code went from 71
to 66 at that edge and kept 66 against 71.3 cycles from enable to the
first 4.2 V crossing, -5.29 cycles against ±2 (startup_cells bench,
ss_cold_rc_high, run of 2026-12-26). HOLD is asynchronous to LCLK, since
the comparator resolves later the smaller its overdrive, and the counter
took it straight into its window state and into the next-state logic of
every code bit. Inside the setup window those flip-flops took different
values of it, so the counter loaded its start value again or updated only
some bits. The hold_timing bench slides HOLD across the LCLK edge and
showed the window at every corner: HOLD 1.1 to 1.6 ns ahead of the edge at
tt, 2.1 to 3.1 ns at ss_cold and 1.2 ns at ff_hot left codes one below or
three above the code held when HOLD arrived (runs of the same day). The
d_cosim benches could not show it, because the bridge hands one value of
HOLD to every flip-flop at the edge, and the tester_pin bench steps its
tap well clear of the edge. HOLD now enters one flip-flop, and every other
flip-flop uses its output. The code counts one cycle more, so the start
value went from 2 to 1. Every one of the 18 HOLD times then kept the code
held plus one at tt, ss_cold and ff_hot (CI run of commit 4f3f962, the
ss_cold run through its post script again), and the crossing kept 71
against 71.6 cycles (-0.57, startup_cells run of 2026-12-26).

70. Counter cells over 1.98 V after the HOLD register
-----------------------------------------------------

The first synthesis of the counter with its HOLD register put 2.022 V
across the top NMOS of a nand3_1 at ss_cold in the counter_current bench,
against 1.935 V before, and 2.019 V at tt (signoff sim runs of
2026-12-26). All three inputs of that gate fall together at the carry out
of the low nibble, and its two stack nodes, both at VSS, are coupled to
-0.52 V while the output rises to the 1.5 V rail. With a largest step of
0.02 ns against the bench's 0.1 ns the figure rose to 2.044 V, so it is
not a step artefact. The mapping changes with any edit of the RTL, and the
worst device moves with it. Four other mappings read 2.007 V (no nand3 or
nand4, an and4_1), 2.016 V (the flip-flop in a module of its own, a
nand3_1), 1.996 V (no cell with three or more devices in series, an
o21ai_0) and 1.984 V (the same without o21ai, a nor2_1 at tt). The
synthesis now keeps out the cells with three or more devices in series on
either side and the _0 sizes, and the counter takes 67 cells. The
counter_current bench then reads 1.892, 1.962 and 1.757 V at tt, ss_cold
and ff_hot (same day), so the margin is 18 mV and depends on the mapping.

71. Counter cell netlist in a different order at each build
-----------------------------------------------------------

Two builds of the same commit gave counter netlists with the same 599
parasitic capacitors in different orders, and with the two nodes of a
capacitor swapped, because Magic writes them in an order that changes from
one extraction to the next. ngspice's results move with the order of the
cards: on the same commit the hold_timing bench at tt read stress_lv
1.895 V on one build and 1.841 V on another (signoff sim run and CI run
of commit fd36d18, 2026-12-26), and clkgen_stress, which loads clkgen with
the counter's cells, moved by up to 5 mV between the CI runs of commits
fd36d18 and 6eb15cc, which differ only in this order. The generator of the
counter's netlist now puts each capacitor's nodes in order, sorts the
capacitors of each cell and renumbers them, so every build gives the same
netlist byte for byte. The spread shows how much a stress figure of the
counter's cells can move with nothing in the circuit changed, against the
18 mV margin of counter_current at ss_cold.

72. Tester sample ahead of TM_SDO at ss_cold
--------------------------------------------

The tester read TM_SDO at the CLK falling edge, 10 ns after the rising
edge that shifts it. A new bit reaches the pin only after LCLK's delay in
clkgen, the flip-flop's clock-to-output on VDDL and the sdodrv taper into
5 pF, and in the whole rail with the counter as cells at ss_cold it
reached 80% of VDD 10.4 to 11.0 ns after that edge. Over four reads, with
EN high and low after enables at 50 and 0 uA, 8 bits stood at 0.60 to
0.73 of VDD at the sample and no code was read (startup_cells bench,
signoff sim runs of 2026-12-26). The tester_pin bench had passed, because
its tap holds HOLD high, so the pump puts no load on VDDL, and the
regulation bench reads the d_cosim counter, whose bridge switches at once.
The tester now samples TM_SDO 1 ns before each of the eight CLK rising
edges of a read. TM_SDO leaves its old level no sooner than 3.59 ns after
a rising edge (ff_hot), and every bit of the four reads stands at 0 or
100% of VDD at its sample at tt, ss_cold and ff_hot and at the four
crossings (signoff sim runs of the same day with the new sample times).
