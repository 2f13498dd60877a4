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
