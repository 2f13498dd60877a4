# truboost

truboost is a regulated 4.2 V boost rail for a SKY130 automotive sensor-interface chip. It is generated from the 1.8 V core supply (1.62 to 1.98 V, -40 to 125 C) by a two-stage cross-coupled charge pump clocked at 50 MHz, after the cascaded voltage doublers of Favrat as described in "Charge Pump Circuits for Low-Voltage Applications". Each stage is a cross-coupled NMOS doubler whose serial PMOS switches are driven by forward-controlled dynamic inverters, after "A New CMOS Charge Pump for Low Voltage Applications" (sections II and III), so the ideal output is 3VDD. Every pump device is g5v0d10v5, and each stage's NMOS sit in an isolated p-well in deep n-well tied to the stage input. The flying capacitors are 7 pF. Their bottom plates are driven by g5v0d10v5 drivers on VDD whose pull-up follows the plate's own phase and whose pull-down follows the other phase, so both plates of a stage switch on the same clock edge and cross near mid-swing at every corner. A StrongARM comparator compares the output, divided by 14/3 in a res_xhigh_po string, with the 0.9 V reference at every CLK edge and freezes the pump clock while the output is above 4.2 V. A discharge switch pulls the rail and the middle node down while the block is disabled, and an 8-bit counter in SystemVerilog records the clock cycles from enable to the first hold decision for the production tester. Every switching 1.8 V device (clkgen, the comparator and the counter) runs from the internal logic rail VDDL, set to 1.5 V (VREF times 5/3) by the regulator leaf `ldo`, because a switching gate on VDD overshoots its rails at ff_hot, where VDD is 1.98 V itself, and the stack nodes of the counter's kit cells are coupled about 0.44 V below VSS. The pins that swing to VDD meet only g5v0d10v5 gates on VDDL, and g5v0d10v5 gates on VDD take the VDDL-level enable EN_L. The tester pin TM_SDO is driven from VDD by a taper of g5v0d10v5 inverters (`sdodrv`), because the tester's 5 pF drew about 7 pC from VDDL at each rising edge and slowed the shift past the tester's sample at ss_cold, so TM_SDO swings to VDD.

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

The figures below come from single-bench sign-off simulations (`signoff sim`, runs of 2026-12-25) of the design of commit d0b8ba2 on schematic netlists, with the logic on VDDL at 1.5 V from the regulator and the kit's junction diodes on the pump's deep n-wells. The CI run of commit 487f22f (2026-12-25, `.ci/run` on a clean clone with HOME unset) gave the same value for every figure of the table that it judges, with 31 of 37 items met (the six open ones are the model, logic and flow rows), the planted divider fault caught, a mismatch-sample output mean of 4.192 to 4.245 V and a comparator offset sigma of 2.63 mV. The ldo bench runs at three supplies per corner, and its phase margin is the worse of VDD 1.8 and 1.98 V. Two values are the two load windows (50 uA, 0 uA) or the two enables of the regulation bench. A row marked pending is on the pending list with its best figure and reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_tt, vout_band | 3.99 to 4.41 V | 4.220, 4.223 V | 4.194, 4.211 V | 4.243, 4.242 V | regulation |
| ripple | at most 200 mV | 66, 58 mV | 47, 27 mV | 113, 94 mV | regulation |
| startup | at most 3 us | 0.774, 0.745 us | 1.387, 1.298 us | 0.534, 0.523 us | regulation |
| supply_current | at most 400 uA at tt | 290.7 uA | | | regulation |
| tester_code | -2 to 2 cycles | -0.31, -1.17 | -0.41, -0.10 | +0.11, -0.28 | regulation |
| efficiency (stretch) | at least 50% at tt | 40.3% (missed) | | | regulation |
| stress_lv | at most 1.98 V | 1.662 V | 1.811 V | 1.698 V | regulation |
| stress_hv | at most 5.5 V | 4.442 V | 4.412 V | 4.496 V | regulation |
| well_forward (project) | at most 0.3 V | 0.024 V | 0.025 V | 0.020 V | regulation |
| tap_error (project) | within 1 mV | -0.57, -0.54 mV | +0.24, +0.18 mV | +0.03, +0.06 mV | divider |
| ldo_phase_margin | at least 45 degrees at VDD 1.8 and 1.98 V | 54.9 degrees (1.98 V) | 51.3 degrees (1.98 V) | 46.5 degrees (1.8 V) | ldo |
| disabled_current | at most 5 uA at ff_hot | | | 1.12 uA | disabled |
| disabled_clock_delta (project) | within 0.1 uA | 0.001 uA | | 0.000 uA | disabled |
| pump_current (project) | at least 80 uA at 4.2 V | 327.1 uA | 103.6 uA | 550.4 uA | doubler_current |
| pump_supply_ratio (project) | at most 7 at tt | 4.53 | | | doubler_current |
| phase_nonoverlap (project) | at least 0 ns | 1.047 ns | 1.403 ns | 0.779 ns | clkgen_stress |
| plate_skew (project) | at most 0.5 ns | 0.209 ns | 0.394 ns | 0.129 ns | clkgen_stress |
| stress_lv_clkgen_stress (project) | at most 1.98 V | 1.853 V | 1.915 V | 1.719 V | clkgen_stress |
| model_startup, logic_bench, logic_reset, flow rows | | not built yet (pending) | | | |

The divider's tap now tracks the start-up ramp to within 0.6 mV at the first 4.2 V crossing, so every code error is within 1.2 cycles, where ss_cold read +2.00 before (CI run of commit 6dc25b0). The output still overshoots to about 4.34 V at tt after the first hold, because HOLD falls for single cycles while VDDL dips to about 1.40 V at the enable step (the regulator's targets on the pending list). The deep n-well of each doubler stage is tied to its own p-well at the stage input, not to the switched PMOS well as first planned, so no p-well junction remains and the largest forward bias of any well junction over the whole regulation run is 25 mV. The kit's diodes cost the pump about 10 uA at ss_cold and add about 9 uA of supply current at tt, most likely from their sidewall capacitance. The disabled current at ff_hot fell from 3.16 to 1.12 uA with the divider's and the wells' changes; which part of the change lowered it was not traced. The rows that the sign-off run judges but the table leaves out (the mismatch samples, the comparator offset and the stress rows of the other benches) are in its own table, `build/signoff/truboost/spec/table.md`.

The logic rail's regulator holds VDDL with 12 to 14 mV of ripple at 60 uA, 1.41 to 1.45 V on average, and draws 12.3 to 14.8 uA with EN high and 0.48 to 0.98 uA with EN low (ldo bench, runs of 2026-12-25). From rest VDDL is 1.46 to 1.50 V 0.4 us after a 100 ns supply ramp and 1.42 to 1.48 V 0.4 us after an 8 us ramp. It does not yet meet all of its own design targets, which the pending list gives.

The project rows hold the pump's headroom and timing, the divider's tracking and the wells. pump_current is the pump's current with its output held at 4.2 V, which must cover the 50 uA load with margin at the weakest corner, and pump_supply_ratio is the supply current drawn per unit of that current, which sets the supply current in regulation. plate_skew is the largest time between the two bottom plates of a stage crossing VDD/2 at a phase change, with clkgen driving the real pump. The rising plate always leads slightly. tap_error is the tap less 3/14 of VOUT at the first 4.2 V crossing of each enable, with the divider driven by the regulation bench's own start-up waveforms at each corner, and well_forward is the largest anode-to-cathode voltage over time of every junction diode in the netlist.

Every bench with transistors prints `stress_lv_v` and `stress_hv_v`, the largest voltage over time across any two terminals of any 1.8 V or g5v0d10v5 MOS in the netlist that ran, with the device, terminal pair and time of the worst. The MOS inside the kit's standard cells count as 1.8 V devices. The deck writes each transient with all node voltages as `stress.raw`, `stress2.raw` and so on (regulation saves only the MOS and diode terminals, from the list that `scripts/save_nodes.tcl` generates), and its post script is `scripts/stress_post.tcl` or one that calls it. The script flattens the simulated `run.sp`, fails if its MOS or diodes differ from those in ngspice's expanded listing of the same netlist or if a node pair cannot be formed from a raw file, and deletes the raw files after measuring. A bench without devices of one class prints a line saying so in place of that figure.

The regulation bench takes 107,298 accepted time points at tt and logs the CPU time of its ngspice analysis as `cpu_min`: 14.2 minutes at tt with one other simulation beside it before the junction diodes were added (107,232 points), and 23.9, 21.9 and 24.1 minutes at tt, ss_cold and ff_hot with 14 simulations on the eight cores (runs of 2026-12-25), against a budget of 8 minutes, so `regulation_cpu` stays on the pending list. In that CI run the regulation bench took 17.3, 14.3 and 16.1 CPU minutes at tt, ss_cold and ff_hot and 16.6 to 18.9 for the ten mismatch samples, and the whole of CI took 51.2 minutes of wall time on the eight cores (67 in the CI run of commit 6dc25b0), over the 45 minutes aimed at. The regulation runs fill the cores for the first 35 minutes, and the three clkgen_stress runs of about 14 minutes each start only after them, so `ci_time` is on the pending list.

The block testbenches were also run at the crossings of the specification's ranges (slow and hot or fast and cold at 1.62 V, and the passives against the transistors). The slow, cold crossing with resistors and capacitors high stops two testbenches and misses the regulator's phase margin and the divider's tracking, and the fast, hot crossing with them low misses the divider's tracking. The document Corner crossings gives the run and its table, and the misses are on the pending list.

## 3. Use

Two commands do all the set-up on a machine that has the tools below, and build the netlists from the xschem schematics, the counter for d_cosim and its cell netlist on the way:

    make sim      # the regulation testbench at the typical corner
    make test     # the measurement scripts' own tests

`make sim` runs the regulation testbench once, without mismatch samples, in about 15 minutes on one core (14.2 CPU minutes of analysis at tt, run of 2026-12-25 before the junction diodes were added). `make test` needs no build and no PDK. `make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. `CORNER=ss_cold make sim` runs another corner. `make crossings` runs the block testbenches at the corner crossings, whose results are recorded in the document Corner crossings, and `make schematics` types out the generated schematics again.

## 4. Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (iverilog and the ivlng library of ngspice), xschem, Yosys with read_slang, Magic (which extracts the counter's kit cells from the kit's layouts, with their junction areas), Tcl 8.6 with tcltest and tcllib, GNU make, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges every figure against the specification's limits in `signoff/truboost.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts that are not met yet are listed in `signoff/pending`, which CI prints.

## 5. Layout of the repository

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: clkgen, clkdrv, doubler, strongarm, divider, discharge, ldo, sdodrv; clkgen, ldo, strongarm and sdodrv are typed out by the Tcl generators in `xschem/generate/` |
| `spice/` | hand-written levels above the leaves: pump, truboost, the d_cosim wrapper of the counter |
| `rtl/` | start-up counter in SystemVerilog |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl build steps and measurement scripts |
| `tests/` | tcltest tests of the measurement scripts, with their synthetic waveforms in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `crossings/` | configuration of the corner crossings, run outside CI |
| `doc/` | design review and design failures |
