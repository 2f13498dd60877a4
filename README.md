# truboost

truboost is a regulated 4.2 V boost rail for a SKY130 automotive sensor-interface chip. It is generated from the 1.8 V core supply (1.62 to 1.98 V, -40 to 125 C) by a two-stage cross-coupled charge pump clocked at 50 MHz, after the cascaded voltage doublers of Favrat as described in "Charge Pump Circuits for Low-Voltage Applications". Each stage is a cross-coupled NMOS doubler whose serial PMOS switches are driven by forward-controlled dynamic inverters, after "A New CMOS Charge Pump for Low Voltage Applications" (sections II and III), so the ideal output is 3VDD. Every pump device is g5v0d10v5, and each stage's NMOS sit in an isolated p-well in deep n-well tied to the stage input. The flying capacitors are 7 pF. Their bottom plates are driven by g5v0d10v5 drivers on VDD whose pull-up follows the plate's own phase and whose pull-down follows the other phase, so both plates of a stage switch on the same clock edge and cross near mid-swing at every corner. A StrongARM comparator compares the output, divided by 14/3 in a res_xhigh_po string, with the 0.9 V reference after each CLK edge, except where the CLKC pulses of two edges run together, which happens on some edges at tt and more at ss_cold; that edge makes no new decision. The comparator freezes the pump clock while the output is above 4.2 V. A discharge switch pulls the rail and the middle node down while the block is disabled. The divider's compensation capacitors sit behind its high-side switch with the string, and its tap is clamped to VSS only once the discharge has emptied the rail, so an enable soon after a disable, with the rail still partly charged, finds the tap at 3/14 of the output or, for about 100 ns, up to 10% above it. An 8-bit counter in SystemVerilog records the clock cycles from enable to the first hold decision for the production tester. HOLD is asynchronous to the counter's clock, so it enters one flip-flop and the rest of the counter uses that flip-flop's output. The code therefore counts one cycle past the decision, which its start value of 1 takes up. Every switching 1.8 V device (clkgen, the comparator and the counter) runs from the internal logic rail VDDL, set to 1.5 V (VREF times 5/3) by the regulator leaf `ldo`, because a switching gate on VDD overshoots its rails at ff_hot, where VDD is 1.98 V itself, and the stack nodes of the counter's kit cells are coupled up to about 0.55 V below VSS. For the same reason the counter is mapped onto kit cells with at most two devices in series and none of the _0 sizes. The pins that swing to VDD meet only g5v0d10v5 gates on VDDL, and g5v0d10v5 gates on VDD take the VDDL-level enable EN_L. The tester pin TM_SDO is driven from VDD by a taper of g5v0d10v5 inverters (`sdodrv`), because the tester's 5 pF drew about 7 pC from VDDL at each rising edge and slowed the shift past the tester's sample at ss_cold, so TM_SDO swings to VDD. To read the code, the tester raises TM_SHIFT just after a CLK rising edge (0.2 ns after it in the tester_pin testbench) and holds it for exactly eight CLK periods. TM_SDO shows bit 7 before the first rising edge with TM_SHIFT high and the next lower bit after each such edge (bit 7 again after the eighth), and is read 1 ns before each of those eight rising edges, because at ss_cold a new bit reaches 80% of VDD up to 11.0 ns after the edge that shifts it. A TM_SHIFT raised after a CLK falling edge can miss the first rising edge at ss_cold, and the code then reads and stays rotated by one bit.

## 1. Block diagram

The signal flow is shown below.

```
 VDD ─[ldo]─ VDDL (clkgen, strongarm, counter)
 CLK ─┬─[clkgen: CLK gated in the first gate ─ edge pulse CLKC ─ freeze latch (RUN) ─ non-overlap]─ PH1,PH2 ─[pump: 4 x clkdrv, 2 x doubler]─┬─ VOUT
      │                    │ CLKC               ▲ RUN                                                          V1 ──┤
      │                    ▼                    │                                                                   │
      │   [strongarm + SR latch]── HOLD, RUN ───┘                                                                   │
      │     ▲ TAP          ▲ VREF (1.3 pF on chip)                                                                  │
      │     └─[divider 11:3, high-side switch, 3:11 compensation]───────────────────────────────────────────────────┤
      │                                          [discharge: VOUT and V1]───────────────────────────────────────────┘
      └─ LCLK ─[startup_counter]─[sdodrv on VDD]─ TM_SDO      (EN_L, RST_L, TM_L from clkgen, HOLD in)
```

## 2. Results

The figures below come from the CI run of commit fcf378f (2026-12-26, `.ci/run` on a clean clone with HOME unset, 58.3 minutes of wall time on eight cores), on schematic netlists, with the logic on VDDL at 1.5 V from the regulator, the kit's junction diodes on the pump's deep n-wells and serial PMOS n-wells, and TM_SDO driven from VDD. The run ended SIGNOFF OPEN: every row that is built was met at every corner but the junction figure, the counter cells' stress in the startup_cells bench at ss_cold and the stretch efficiency, the planted divider fault was caught, the ten samples of the band bench gave output means of 4.206 to 4.274 V, and the comparator offset sigma was 2.58 mV. The open rows are the model, logic and flow rows, the stretch efficiency, the junction figure and stress_lv_startup_cells; all but the stretch row are on the pending list. The ldo bench runs at three supplies per corner, and its phase margin is the worse of VDD 1.8 and 1.98 V. Two values are the two load windows (50 uA, 0 uA) or the two enables of the regulation bench, and the reenable row gives the worse of its two loads.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_tt, vout_band | 3.99 to 4.41 V | 4.222, 4.226 V | 4.197, 4.215 V | 4.245, 4.248 V | regulation |
| ripple | at most 200 mV | 70, 57 mV | 46, 32 mV | 115, 99 mV | regulation |
| startup | at most 3 us | 0.774, 0.751 us | 1.369, 1.296 us | 0.534, 0.523 us | regulation |
| supply_current | at most 400 uA at tt | 286.3 uA | | | regulation |
| tester_code | -2 to 2 cycles | -0.30, -0.18 | -0.49, -0.00 | +0.19, -0.28 | regulation |
| efficiency (stretch) | at least 50% at tt | 41.0% (missed) | | | regulation |
| stress_lv | at most 1.98 V | 1.653 V | 1.806 V | 1.674 V | regulation |
| stress_hv | at most 5.5 V | 4.433 V | 4.417 V | 4.496 V | regulation |
| reenable_band (project) | at most 4.41 V | 4.257 V | 4.227 V | 4.308 V | reenable |
| stress_lv_reenable, stress_hv_reenable (project) | 1.98 V, 5.5 V | 1.659, 4.540 V | 1.811, 4.439 V | 1.668, 4.522 V | reenable |
| well_forward (project) | at most 0.3 V | 1.094 V (pending) | 1.152 V (pending) | 0.946 V (pending) | regulation |
| tap_error (project) | within 1 mV | -0.73, -0.73 mV | +0.47, +0.47 mV | -0.32, -0.32 mV | divider |
| ldo_phase_margin | at least 45 degrees at VDD 1.8 and 1.98 V | 54.9 degrees (1.98 V) | 51.3 degrees (1.98 V) | 46.5 degrees (1.8 V) | ldo |
| disabled_current | at most 5 uA at ff_hot | | | 2.03 uA, 2 to 3 us after a power-up with EN low | disabled |
| disabled_clock_delta (project) | within 0.1 uA | 0.001 uA | 0.001 uA | 0.000 uA | disabled |
| pump_current (project) | at least 80 uA at 4.2 V | 335.3 uA | 120.5 uA | 555.1 uA | doubler_current |
| pump_supply_ratio (project) | at most 7 at tt | 4.46 | | | doubler_current |
| phase_nonoverlap (project) | at least 0 ns | 1.071 ns | 1.405 ns | 0.799 ns | clkgen_stress |
| plate_skew (project) | at most 0.5 ns | 0.218 ns | 0.391 ns | 0.142 ns | clkgen_stress |
| stress_lv_clkgen_stress (project) | at most 1.98 V | 1.883 V | 1.951 V | 1.745 V | clkgen_stress |
| stress_lv_counter_current (project) | at most 1.98 V | 1.892 V | 1.962 V | 1.757 V | counter_current |
| tester_pin_bits (project) | 0 bits | 0 | 0 | 0 | tester_pin |
| tester_pin_rail (project) | 0 bits | 0 | 0 | 0 | startup_cells |
| tester_code_cells (project) | -2 to 2 cycles | -0.91, -0.70 | -1.27, -0.85 | -0.39, -1.11 | startup_cells |
| stress_lv_startup_cells, stress_hv_startup_cells (project) | 1.98 V, 5.5 V | 1.862, 4.468 V | 2.017 V (pending), 4.401 V | 1.741, 4.497 V | startup_cells |
| hold_stop_counts (project) | 0 to 1 | 1 | 1 | 1 | hold_timing |
| hold_stop_spread (project) | at most 1 | 0 | 0 | 0 | hold_timing |
| model_startup, logic_bench, logic_reset, flow rows | | not built yet (pending) | | | |

The two values of the startup_cells rows are those after its enables at 50 and 0 uA. In that bench the counter's cells reach 2.017 V at ss_cold, across an o21ai_1 at the LCLK rising edge that takes the second enable's first HOLD, and that miss is on the pending list.

The junction figure well_forward is the largest forward bias over time of every MOS source and drain junction to its bulk and of every kit diode in the netlist, printed with the worst device, its terminals and the time. It reads about 1 V at every corner, at the stage-2 gate-inverter PMOS drain above its serial PMOS well during start-up, while V1 is still below VDD. The serial PMOS wells themselves now lag their flying nodes by at most 0.70 V at tt, against 1.02 V before their switches were widened to 24/0.5, and the cross-coupled NMOS drains, the resting stage-1 flying nodes and stage 2's resting gate nodes are also over the limit. Three recorded attempts showed that sizing cannot bring these within 0.3 V, and the fix needs a change of the pump's rest state and well arrangement, so the row stays on the pending list with the attempts. The other benches that print the figure read 0.27 to 0.34 V (divider), 0.27 to 0.41 V (counter_current), 0.42 to 0.47 V (tester_pin, inside the kit's flip-flops just after EN falls), 0.43 to 0.49 V (hold_timing), 0.66 to 0.86 V (disabled), 0.66 to 1.06 V (clkgen_stress), 0.96 to 1.17 V (doubler_current), 0.95 to 1.16 V (reenable) and 1.09 to 1.10 V (band), same CI run. The divider's p-well junction is still a linear capacitor, because the kit's pw2dn diode with its anode off ground stops ngspice.

The wider well switches and the stage-2 gate inverters of 8/0.5 and 4/0.5 raise the pump current at 4.2 V at ss_cold from 103.6 to 120.5 uA, and with the 1.40 V phases that clkgen gives from VDDL it is 114.9 uA (doubler_current at ss_cold with its phases set to 1.40 V in a scratch copy, run of 2026-12-25). The disabled current at ff_hot rose from 1.12 to 2.03 uA with the change of the wells. After a disable, and after a power-up from rest, the disabled current is higher for several microseconds while the logic rail's standing loop settles (4.76 uA 2 to 3 us after a power-up from rest, from the pending list). VOUT still rises to about 4.32 V after the first hold at tt and ff_hot, whose cause is not yet traced. The 50 uA ripple at tt and ff_hot reads 70 and 115 mV. It read 122 and 130 mV in the CI run of commit b5cfc10, before the divider's compensation moved behind its switch, and which part of that change lowered it was not traced.

The tester pin TM_SDO swings to VDD through `sdodrv`. The tester_pin bench holds the code 01010101 in the transistor counter and reads it through 5 pF with EN high and with EN low, sampling 1 ns before each CLK rising edge as the tester does. Every bit is read correctly and stands at 0 or 100% of VDD at its sample at every corner, VDDL droops by 40 to 78 mV over a read, and the peak pin current is 2.3 to 5.8 mA (CI run of commit fcf378f). Its tap holds HOLD high through both reads, so the pump is frozen and puts no load on VDDL.

The startup_cells bench reads the code from the whole rail with the counter as its cells. It enables the rail at 50 uA and reads the code with EN high while the rail regulates and again 0.3 us after the disable, then does the same after an enable at 0 uA from an empty rail. The rows tester_pin_rail and tester_code_cells judge these reads. TM_SDO reaches the new bit's level (80% or 20% of VDD) at most 6.96, 11.04 and 5.61 ns after the CLK rising edge that shifts it at tt, ss_cold and ff_hot, and leaves the old level no sooner than 4.67, 7.11 and 3.59 ns after it, so the sample 1 ns before the next rising edge has 8.0 ns to spare at ss_cold and 4.6 ns at ff_hot. Every code read equals the code kept in the flip-flops and lies 0.39 to 1.27 cycles below the cycles to the first 4.2 V crossing (CI run of commit fcf378f), where the regulation bench with the d_cosim counter gives -0.49 to +0.19 cycles.

The hold_timing bench runs the counter's cells with the logic rail's regulator, clkgen and the comparator, and drives the counter's HOLD from a source that follows VDDL, through 5 kOhm, in place of the comparator's output. It enables the counter 18 times, and in each window HOLD rises 0.5 ns later against CLK, so it reaches the counter from just after an LCLK rising edge to about 6 ns ahead of one. The bench reads the code held just before the first LCLK rising edge after HOLD and the code kept at the end of the window. hold_stop_counts is the fewest counts from the one to the other over the windows and hold_stop_spread the most less the fewest. Every window kept the code held plus one at every corner (CI run of commit fcf378f). How late in the cycle HOLD comes is set by the comparator's overdrive at its first decision, which nothing controls.

The reenable bench enables the whole rail from rest, disables it about 0.6 us after the band entry at ss_cold, and enables it again after each of four disables, 20, 50, 100 and 300 ns later, while the discharge switch is still emptying the rail, at 0 and at 50 uA. Each later enable stays on for 4.6 us, and the post script fails unless at least 3 us follow its band entry. reenable_band is the largest 200 ns mean of VOUT from each band entry to the next disable. The rail held 1.7 to 3.9 V at the enables 20 to 100 ns after a disable. The largest mean at each corner came at 0 uA after the 300 ns gap, which is a start-up from rest and carries the overshoot after the first hold that every start-up shows. The bench also prints VOUT at each enable, the tap less 3/14 of VOUT at the first hold after it, and the peak of VOUT.

The logic rail's regulator holds VDDL with 12 to 14 mV of ripple at 60 uA, 1.41 to 1.45 V on average, and draws 12.3 to 14.8 uA with EN high and 0.48 to 0.98 uA with EN low (ldo bench, runs of 2026-12-24 and 2026-12-25). From rest VDDL is 1.46 to 1.50 V 0.4 us after a 100 ns supply ramp and 1.42 to 1.48 V 0.4 us after an 8 us ramp. It does not yet meet all of its own design targets, which the pending list gives.

The project rows hold the pump's headroom and timing, the divider's tracking, the tester pin and the wells. pump_current is the pump's current with its output held at 4.2 V, which must cover the 50 uA load with margin at the weakest corner, and pump_supply_ratio is the supply current drawn per unit of that current, which sets the supply current in regulation. plate_skew is the largest time between the two bottom plates of a stage crossing VDD/2 at a phase change, with clkgen driving the real pump. The rising plate always leads slightly. tap_error is the tap less 3/14 of VOUT at the first 4.2 V crossing of each enable, with the divider driven by start-up ramps that the divider bench defines for each corner from the shape of the rail's own start-up.

Every bench with transistors prints `stress_lv_v` and `stress_hv_v`, the largest voltage over time across any two terminals of any 1.8 V or g5v0d10v5 MOS in the netlist that ran, with the device, terminal pair and time of the worst, and the junction figure `well_forward_v`. The MOS inside the kit's standard cells count as 1.8 V devices. The deck writes each transient with all node voltages as `stress.raw`, `stress2.raw` and so on (regulation, band, reenable, hold_timing and startup_cells save only the MOS and diode terminals, from the lists that `scripts/save_nodes.tcl` generates), and its post script is `scripts/stress_post.tcl` or one that calls it. The script flattens the simulated `run.sp`, fails if its MOS or diodes differ from those in ngspice's expanded listing of the same netlist or if a node pair cannot be formed from a raw file, and deletes the raw files after measuring. A bench without devices of one class prints a line saying so in place of that figure.

The ten mismatch samples of the output band run the band bench, the whole circuit with one enable at 50 uA, the step to 0 uA on a HOLD rising edge and one whole hold period at 0 uA, after which the run stops. A sample took 2.3 to 8.7 CPU minutes in the CI run, against 15.1, 12.7 and 15.0 minutes for the regulation bench at tt, ss_cold and ff_hot, which is still over its budget of 8 minutes, so `regulation_cpu` stays on the pending list. Its 50 uA mean reads up to about 15 mV above the regulation bench's, because its window is shorter and the overshoot after the first hold has not quite decayed. In the tenth sample the comparator decided to run with the tap 12 to 22 mV above VREF in the 0.15 us before the step to 0 uA, with CLKC's reset between decisions 1 to 5 ns long or missing, so VOUT rose to 4.35 V and the 0 uA hold lasted about 8 us. The bench therefore runs up to 16 us, and the wrong decisions are on the pending list (comparator_reset). The clkgen_stress bench takes a largest step of 0.2 ns, which gave the same edge times within 30 ps as 0.1 ns with 28% fewer time points at tt (runs of 2026-12-25). Each of the six reenable runs, 21.4 us of the whole rail, took 14.9 to 20.2 CPU minutes, each of the three startup_cells runs, 6.7 us of the whole rail with the counter's cells, 22.1 to 23.4 CPU minutes, and each of the three hold_timing runs, 3.9 us of the regulator, clkgen, the comparator and the counter's cells, 11.2 to 13.7 CPU minutes. In the CI run the regulation and band runs started first, the reenable runs followed, the startup_cells runs ended last, and the whole of CI took 58.3 minutes of wall time on the eight cores, against 69.8 minutes in the CI run of commit 6eb15cc and the 40 minutes of the budget, so `ci_time` is on the pending list.

The block testbenches were also run at the crossings of the specification's ranges (slow and hot or fast and cold at 1.62 V, and the passives against the transistors). The slow, cold crossing with resistors and capacitors high stops two testbenches and misses the regulator's phase margin and the divider's tracking, and the fast, hot crossing with them low misses the divider's tracking. The document Corner crossings gives the run and its table, and the misses are on the pending list. The block testbenches were run there on the design of commit 487f22f and have not been run again since. The whole rail with the counter as its cells (startup_cells bench) was run at the four crossings (signoff sim runs of 2026-12-26). Every bit of its four reads is read right, and the codes are within 0.78 cycle of the first 4.2 V crossing at every crossing.

## 3. Use

Two commands do all the set-up on a machine that has the tools below, and build the netlists from the xschem schematics, the counter for d_cosim and its cell netlist on the way:

    make sim      # the regulation testbench at the typical corner
    make test     # the measurement scripts' own tests

`make sim` runs the regulation testbench once, without mismatch samples, in about 20 to 25 minutes on one core (24.0 CPU minutes of analysis at tt in the CI run of commit af3da2d, with eight simulations at once). `make test` needs no build and no PDK. `make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. `CORNER=ss_cold make sim` runs another corner. `make crossings` runs the block testbenches at the corner crossings, whose results are recorded in the document Corner crossings, and `make schematics` types out the generated schematics again.

## 4. Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (iverilog and the ivlng library of ngspice), xschem, Yosys with read_slang, Magic (which extracts the counter's kit cells from the kit's layouts, with their junction areas), Tcl 8.6 with tcltest and tcllib, GNU make, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges every figure against the specification's limits in `signoff/truboost.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts that are not met yet are listed in `signoff/pending`, which CI prints.

## 5. Layout of the repository

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: clkgen, clkdrv, doubler, strongarm, divider, discharge, ldo, sdodrv; clkgen, ldo, strongarm and sdodrv are typed out by the Tcl generators in `xschem/generate/` |
| `spice/` | hand-written levels above the leaves: pump, truboost, the counter's d_cosim wrapper and its cell view |
| `rtl/` | start-up counter in SystemVerilog |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl build steps and measurement scripts |
| `tests/` | tcltest tests of the measurement scripts, with their synthetic waveforms in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `crossings/` | configuration of the corner crossings, run outside CI |
| `doc/` | design review and design failures |
