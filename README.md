# truboost

truboost is a regulated 4.2 V boost rail for a SKY130 automotive sensor-interface chip. It is generated from the 1.8 V core supply (1.62 to 1.98 V, -40 to 125 C) by a two-stage cross-coupled charge pump clocked at 50 MHz, after the cascaded voltage doublers of Favrat as described in "Charge Pump Circuits for Low-Voltage Applications". Each stage is a cross-coupled NMOS doubler whose serial PMOS switches are driven by forward-controlled dynamic inverters, after "A New CMOS Charge Pump for Low Voltage Applications" (sections II and III), so the ideal output is 3VDD. Every pump device is g5v0d10v5, and each stage's NMOS sit in an isolated p-well in deep n-well tied to the stage input. The flying capacitors are 7 pF. Their bottom plates are driven by g5v0d10v5 drivers on VDD whose pull-up follows the plate's own phase and whose pull-down follows the other phase, so both plates of a stage switch on the same clock edge and cross near mid-swing at every corner. A StrongARM comparator compares the output, divided by 14/3 in a res_xhigh_po string, with the 0.9 V reference at every CLK edge and freezes the pump clock while the output is above 4.2 V. A discharge switch pulls the rail and the middle node down while the block is disabled, and an 8-bit counter in SystemVerilog records the clock cycles from enable to the first hold decision for the production tester. Every switching 1.8 V device (clkgen, the comparator and the counter) runs from the internal logic rail VDDL, set to 1.5 V (VREF times 5/3) by the regulator leaf `ldo`, because a switching gate on VDD overshoots its rails at ff_hot, where VDD is 1.98 V itself, and the stack nodes of the counter's kit cells are coupled about 0.44 V below VSS. The pins that swing to VDD meet only g5v0d10v5 gates on VDDL, and g5v0d10v5 gates on VDD take the VDDL-level enable EN_L.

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
      └─ LCLK ─[startup_counter]─ TM_SDO      (EN_L, RST_L, TM_L from clkgen, HOLD in)
```

## 2. Results

The figures below come from the CI sign-off run of commit 6dc25b0 (2026-12-25, `.ci/run` on a clean clone, schematic netlists), with the logic on VDDL at 1.5 V from the regulator. The ldo bench runs at three supplies per corner, and its phase margin is the worse of VDD 1.8 and 1.98 V. The clkgen_stress bench holds the regulator and the counter's extracted cells. Single-bench sign-off simulations of the same design (`signoff sim`, runs of 2026-12-25) gave the same values. The pump figures come from the CI sign-off run of commit 237f773, which the logic rail does not touch. Two values are the two load windows (50 uA, 0 uA) or the two enables of the regulation bench. A row marked pending is on the pending list with its best figure and reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_tt, vout_band | 3.99 to 4.41 V | 4.223, 4.224 V | 4.195, 4.213 V | 4.244, 4.242 V | regulation |
| ripple | at most 200 mV | 146, 59 mV | 45, 27 mV | 123, 94 mV | regulation |
| startup | at most 3 us | 0.768, 0.756 us | 1.359, 1.296 us | 0.535, 0.533 us | regulation |
| supply_current | at most 400 uA at tt | 279.0 uA | | | regulation |
| tester_code | -2 to 2 cycles | +0.78, -0.66 | +2.00, +1.11 | +0.06, -0.77 | regulation |
| efficiency (stretch) | at least 50% at tt | 42.0% (missed) | | | regulation |
| stress_lv | at most 1.98 V | 1.676 V | 1.809 V | 1.692 V | regulation |
| stress_hv | at most 5.5 V | 4.443 V | 4.411 V | 4.491 V | regulation |
| ldo_phase_margin | at least 45 degrees at VDD 1.8 and 1.98 V | 54.9 degrees (1.98 V) | 51.3 degrees (1.98 V) | 46.5 degrees (1.8 V) | ldo |
| disabled_current | at most 5 uA at ff_hot | | | 3.16 uA | disabled |
| disabled_clock_delta (project) | within 0.1 uA | 0.001 uA | 0.001 uA | 0.000 uA | disabled |
| pump_current (project) | at least 80 uA at 4.2 V | 333.7 uA | 114.1 uA | 554.5 uA | doubler_current |
| pump_supply_ratio (project) | at most 7 at tt | 4.46 | | | doubler_current |
| phase_nonoverlap (project) | at least 0 ns | 1.047 ns | 1.403 ns | 0.779 ns | clkgen_stress |
| plate_skew (project) | at most 0.5 ns | 0.201 ns | 0.375 ns | 0.124 ns | clkgen_stress |
| stress_lv_clkgen_stress (project) | at most 1.98 V | 1.853 V | 1.903 V | 1.719 V | clkgen_stress |
| model_startup, logic_bench, logic_reset, flow rows | | not built yet (pending) | | | |

The first enable at ss_cold comes 0.4 us after the supply ramp; the regulator now has VDDL at 1.48 V by then, and that code reads +2.00 cycles, inside the limit with almost no margin. At every corner the first hold decisions come while the divider's tap is still 15 to 18 mV below VOUT times 3/14 after the ramp, so the output overshoots after start-up (4.35 V at tt) and the tt ripple of the 50 uA window, which includes that overshoot, is 146 mV. A scratch run with VDDL from an ideal 1.5 V source showed the same tap error and an overshoot to 4.30 V (runs of 2026-12-25); the divider's tracking is the next piece of work. The rows that the sign-off run judges but the table leaves out (the mismatch samples, the comparator offset and the stress rows of the other benches) are in its own table, `build/signoff/truboost/spec/table.md`.

The logic rail's regulator holds VDDL with 12 to 14 mV of ripple at 60 uA, 1.41 to 1.45 V on average, and draws 12.3 to 14.8 uA with EN high and 0.48 to 0.98 uA with EN low (ldo bench, same runs). From rest VDDL is 1.46 to 1.50 V 0.4 us after a 100 ns supply ramp and 1.42 to 1.48 V 0.4 us after an 8 us ramp. It does not yet meet all of its own design targets, which the pending list gives.

The project rows hold the pump's headroom and timing. pump_current is the pump's current with its output held at 4.2 V, which must cover the 50 uA load with margin at the weakest corner, and pump_supply_ratio is the supply current drawn per unit of that current, which sets the supply current in regulation. plate_skew is the largest time between the two bottom plates of a stage crossing VDD/2 at a phase change, with clkgen driving the real pump. The rising plate always leads slightly.

Every bench with transistors prints `stress_lv_v` and `stress_hv_v`, the largest voltage over time across any two terminals of any 1.8 V or g5v0d10v5 MOS in the netlist that ran, with the device, terminal pair and time of the worst. The MOS inside the kit's standard cells count as 1.8 V devices. The deck writes each transient with all node voltages as `stress.raw`, `stress2.raw` and so on (regulation saves only the MOS terminals, from the list that `scripts/save_nodes.tcl` generates), and its post script is `scripts/stress_post.tcl` or one that calls it. The script flattens the simulated `run.sp`, fails if its MOS differ from those in ngspice's expanded listing of the same netlist or if a node pair cannot be formed from a raw file, and deletes the raw files after measuring. A bench without devices of one class prints a line saying so in place of that figure.

The regulation bench logs the CPU time of its ngspice analysis as `cpu_min`. In the CI run of 6dc25b0 it took 27.8 minutes at tt, 24.8 at ss_cold and 28.7 at ff_hot, and the whole of CI took 67 minutes, against a budget of 8 minutes and 8.8 to 10.1 minutes in the CI run of 237f773 with the logic on VDD. The first cut logged 7.84 minutes with the machine otherwise idle and up to 18.7 minutes in a CI run, so `regulation_cpu` stays on the pending list.

## 3. Use

Two commands do all the set-up on a machine that has the tools below, and build the netlists from the xschem schematics, the counter for d_cosim and its cell netlist on the way:

    make sim      # the regulation testbench at the typical corner
    make test     # the measurement scripts' own tests

`make sim` runs the regulation testbench once, without mismatch samples, in about 15 minutes on one core (14.2 CPU minutes of analysis at tt, run of 2026-12-25). `make test` needs no build and no PDK. `make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. `CORNER=ss_cold make sim` runs another corner. `make crossings` runs the block testbenches at the corner crossings, whose results are recorded in the document Corner crossings, and `make schematics` types out the generated schematics again.

## 4. Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (iverilog and the ivlng library of ngspice), xschem, Yosys with read_slang, Magic (which extracts the counter's kit cells from the kit's layouts, with their junction areas), Tcl 8.6 with tcltest and tcllib, GNU make, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges every figure against the specification's limits in `signoff/truboost.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts that are not met yet are listed in `signoff/pending`, which CI prints.

## 5. Layout of the repository

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: clkgen, clkdrv, doubler, strongarm, divider, discharge, ldo; clkgen, ldo and strongarm are typed out by the Tcl generators in `xschem/generate/` |
| `spice/` | hand-written levels above the leaves: pump, truboost, the d_cosim wrapper of the counter |
| `rtl/` | start-up counter in SystemVerilog |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl build steps and measurement scripts |
| `tests/` | tcltest tests of the measurement scripts, with their synthetic waveforms in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `crossings/` | configuration of the corner crossings, run outside CI |
| `doc/` | design review and design failures |
