# truboost

truboost is a regulated 4.2 V boost rail for a SKY130 automotive sensor-interface chip. It is generated from the 1.8 V core supply (1.62 to 1.98 V, -40 to 125 C) by a two-stage cross-coupled charge pump clocked at 50 MHz, after the cascaded voltage doublers of Favrat as described in "Charge Pump Circuits for Low-Voltage Applications". Each stage is a cross-coupled NMOS doubler whose serial PMOS switches are driven by forward-controlled dynamic inverters, after "A New CMOS Charge Pump for Low Voltage Applications" (sections II and III), so the ideal output is 3VDD. Every pump device is g5v0d10v5, and each stage's NMOS sit in an isolated p-well in deep n-well tied to the stage input. A StrongARM comparator compares the output, divided by 14/3 in a res_xhigh_po string, with the 0.9 V reference at every CLK edge and freezes the pump clock while the output is above 4.2 V. A discharge switch pulls the rail and the middle node down while the block is disabled, and an 8-bit counter in SystemVerilog records the clock cycles from enable to the first hold decision for the production tester.

## 1. Block diagram

The signal flow is shown below.

```
 CLK ─┬─[clkgen: latched EN/TM gate ─ edge pulse CLKC ─ freeze latch (RUN) ─ non-overlap]─ PH1,PH2 ─[pump: 4 x clkdrv, 2 x doubler]─┬─ VOUT
      │                    │ CLKC               ▲ RUN                                                      V1 ──┤
      │                    ▼                    │                                                               │
      │   [strongarm + SR latch]── HOLD, RUN ───┘                                                               │
      │     ▲ TAP          ▲ VREF (1.3 pF on chip)                                                              │
      │     └─[divider 11:3, high-side switch, 3:11 compensation]───────────────────────────────────────────────┤
      │                                          [discharge: VOUT and V1]───────────────────────────────────────┘
      └─ LCLK ─[startup_counter]─ TM_SDO      (EN, RST_N, TM_SHIFT, HOLD in)
```

## 2. Results

The figures below are from the CI sign-off run of 2026-12-24 (`.ci/run` on a clean clone, `signoff run signoff/truboost.toml`, schematic netlists, verdict SIGNOFF OPEN); the bench and corner of each figure are named in its row and column. Two values are the two load windows (50 uA, 0 uA) or the two enables of the regulation bench. A row marked pending is on the pending list with its best figure and reason.

| Row | Specification's limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| function_tt, vout_band | 3.99 to 4.41 V | 4.214, 4.218 V | 4.205, 4.205 V | 4.222, 4.224 V | regulation |
| vout_band_mismatch | 3.99 to 4.41 V, 10 samples | 4.191 to 4.227 V over 10 samples, both windows | | | regulation, 10 samples |
| ripple | at most 200 mV | 74, 51 mV | 52, 21 mV | 82, 72 mV | regulation |
| startup | at most 3 us | 0.854, 0.860 us | 1.183, 1.174 us | 0.711, 0.717 us | regulation |
| supply_current | at most 400 uA at tt | 250.9 uA | | | regulation |
| disabled_current | at most 5 uA at ff_hot | | | 2.79 uA | disabled |
| tester_code | -2 to 2 cycles | +0.82, -0.49 | +5.37, +2.86 (pending) | +0.26, -0.97 | regulation |
| efficiency (stretch) | at least 50% at tt | 46.65% (missed) | | | regulation |
| stress_lv | at most 1.98 V | 2.14 V (pending) | 1.841 V | 2.344 V (pending) | regulation |
| stress_hv | at most 5.5 V | 4.432 V | 4.413 V | 4.486 V | regulation |
| comparator_offset | sigma at most 5 mV, 30 samples | 2.91 mV | | | offset, 30 samples |
| model_startup, logic_bench, logic_reset, flow rows | | not built yet (pending) | | | |

The regulation bench logs the CPU time of its ngspice analysis as `cpu_min`. At tt it took 7.84 minutes on one thread with the machine otherwise idle, against a budget of 8 minutes (run of 2026-12-24). The same deck, with the same 152,858 time points, has since logged 15.3 minutes in a plain ngspice run of the sign-off deck alone on the idle machine (`.spiceinit` with ngbehavior=hsa and one thread), 12.1 minutes beside the ten mismatch samples, and 18.7 minutes in the CI sign-off run of commit 5ea5a40 (9.6 minutes in the earlier CI run of d57f463), all on 2026-12-24. Equal time-point counts point to the machine's speed rather than the solver's work as the cause of the spread (step counts and iterations were not compared), but the budget is met in one run only, and `regulation_cpu` stays on the pending list.

## 3. Use

Two commands do all the set-up on a machine that has the tools below, and build the netlists from the xschem schematics, the counter for d_cosim and its cell netlist on the way:

    make sim      # the regulation testbench at the typical corner
    make test     # the measurement scripts' own tests

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs. `CORNER=ss_cold make sim` runs another corner.

## 4. Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog 13 (iverilog and the ivlng library of ngspice), xschem, Yosys with read_slang, Tcl 8.6 with tcltest and tcllib, GNU make, the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff`. `signoff` judges every figure against the specification's limits in `signoff/truboost.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts that are not met yet are listed in `signoff/pending`, which CI prints.

## 5. Layout of the repository

The sources are arranged as follows.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: clkgen, clkdrv, doubler, strongarm, divider, discharge |
| `spice/` | hand-written levels above the leaves: pump, truboost, the d_cosim wrapper of the counter |
| `rtl/` | start-up counter in SystemVerilog |
| `benches/` | ngspice testbenches |
| `scripts/` | Tcl build steps and measurement scripts |
| `tests/` | tcltest tests of the measurement scripts, with their synthetic waveforms in `tests/cases/` |
| `signoff/` | sign-off configuration, the specification's limits and the pending list |
| `doc/` | design review and design failures |
