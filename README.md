persist8t
=========

persist8t is a 16-word by 16-bit SRAM hard macro on SKY130 for the packet buffer of a duty-cycled radio. Every bit is an 8T cell whose read port is a separate two-transistor stack, so a read never loads the storage nodes and the cell is sized for hold and write alone. In sleep the array runs from a virtual supply (VVDD) that a diode-connected PMOS clamp holds about one threshold below VDD, and the periphery (control, row decoder and columns) is switched off behind a PMOS from VDD, so the macro's sleep current falls with its array's. The macro wakes to a correct read within 100 ns. A SystemVerilog power-mode sequencer drops the header, isolates the outputs and, on wake, counts clock cycles before it accepts accesses again.

The circuits are hand-written SPICE on `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, simulated in ngspice 45 with the sequencer co-simulated in Icarus through `d_cosim`.

## Block diagram

```
 CLK --+--> control: clock buffer, early and late taps, phase enables -- rd_en, wr_en, pre_n
       |        ^ CE, WE               ^ ready, release_n
       +--> persist_power_sequencer (SystemVerilog, falling edge) <-- SLEEP, RST_N
                 |  hdr_on, bl_on, out_en, ready (all 0 = sleep)
                 v
 VDD --> always on: periphery switch and its driver, release delays, VDDP pull-down,
         word line clamps, bit line parks, Q isolation             --> VDDP, clamp, park
                                                                         |
 A[3:0] --> row_decoder (on VDDP): predecode, row gates, drivers --> RWL[15:0], WWL[15:0]
                                                                         |
 VDDA --> header: wide PMOS (gate ~hdr_on) + diode PMOS clamp --> VVDD --> array 16 x 16 8T
                                                                         |  RBL, WBL, WBLB [15:0]
 D[15:0] --> column x16 (on VDDP): precharge, cross-coupled write driver,
             skewed sense inverter + keeper, read latch, out_en gate --> Q[15:0]
```

## Results

The figures below come from the `.ci/run` of the commit "Run the function bench at a relative tolerance of 3e-3 with a 2 ns largest step, and judge the periphery switch fault on the sleep current row at the fast corner alone" on a clean clone (`make test` took 1687 s on 8 cores). Every figure of that run equals the one of the CI run before it (commit "Keep the wake bench's largest step at 1 ns, because at 10 ns with the 1 ohm supplies cells flipped within one step with nothing driving them"); only the function bench's settings changed, and its bit errors and word line faults stayed at 0. The transistor figures come from the periphery at schematic level around the extracted core (the drawn array and header, with its extracted wire capacitance), with the sequencer co-simulated, except the write margin, which comes from the schematic bit cell alone. The model rows come from the timed model, with parameters from block runs at the same corner. In that run both `signoff/persist8t.toml` and `signoff/persist8t_core.toml` ended in SIGNOFF PASS, and the five planted faults of the macro failed their rows:

- `keeper_missing`: -56.3 mV of RBL margin at sf;
- `clamp_wire`: 131,028 % retention leakage at ff (in the CI run before it, the leakage run gave no value, because its VVDD settle measure found no net and no crossing with VVDD tied to VDDA; the settle time has since moved to the post script, design failures, section "Leakage bench without a settle crossing");
- `clamp_wire_model`: 99.7 % model retention leakage at ff;
- `wake_cycles_zero`: 14 failed checks of the sequencer bench;
- `switch_minimum_length`: macro sleep current at 69.5 % of standby at ff, in row `macro_sleep_current_fast` (the same ratio at ff alone, so that the fault needs one leakage run instead of five; in the CI run before, row `macro_sleep_current` was above 20 % at 4 of the 5 corners with this fault).

The layout fault `header_source_on_vvdd` failed LVS of the core. The datasheet gives every row at each corner with its source, the sleep and standby current of the whole macro split into array and periphery, and the time that VVDD takes to settle after the sleep entry.

| Row (limit) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Function bit errors, checkerboard and inverse at 50 MHz (0) | 0 | 0 | 0 | 0 | 0 |
| Word line faults in reads (0) | 0 | 0 | 0 | 0 | 0 |
| Precharge order margin, ns, order bench at trtol 1 (at least 0) | 0.120 | 0.197 | 0.079 | 0.150 | 0.166 |
| Retention level VVDD, V (nominal run) | 1.278 | 1.221 | 1.285 | 1.009 | 0.911 |
| Hold SNM mean, 30 samples, mV | 533.8 | 528.1 | 520.3 | 302.5 | 305.2 |
| Hold SNM sigma, 30 samples, mV | 33.5 | 33.4 | 30.4 | 42.2 | 31.7 |
| Hold SNM mean - 4 sigma, mV (at least 60) | 399.7 | 394.6 | 398.8 | 133.7 | 178.5 |
| VVDD shift for gmin 1e-16 to 1e-17 S, mV (at most 5) | 0.010 | 1.294 | 0.004 | 0.006 | 0.0002 |
| Cells out of state: held point and 100 s after the release of the holds (0) | 0 | 0 | 0 | 0 | 0 |
| Cells out of state where the wake bench starts, and at the end of the leakage bench's retention window and of its 10 s sleep (0, 0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Header gate below VDD where the wake bench starts, mV (at most 50) | 0 | 0 | 0 | 0 | 0 |
| Write margin, mV (at least 100) | 706 | 543 | 868 | 748 | 443 |
| Bit errors after a 1 us sleep, all 16 words (0) | 0 | 0 | 0 | 0 | 0 |
| Wake request to first correct read, ns (at most 100 at ss) | | 69.1 | | | |
| Highest word line in sleep, through VDDP's fall and rise, mV (at most 100) | 25.5 | 13.7 | 23.6 | 14.7 | 18.7 |
| RBL distance from the sense trip point after a 1 ms read phase, mV (at least 100) | | | 921.2 | 899.6 | |
| Read access, ns (at most 5, stretch 3.2; behind the switch at most 1.625) | | 1.525 (0 C), 1.506 (70 C) | | | |
| VDDP below VDD in the worst access cycle, % (at most 5) | | 4.32 (0 C), 4.63 (70 C) | | | |
| Array leakage in retention over standby, % (at most 40, stretch 25) | | | 5.28 | | |
| Macro current in sleep over standby, VDD and VDDA, % (at most 20) | 0.41 | 1.11 | 0.45 | 3.52 | 2.37 |
| Power at 50 MHz, mW (at most 0.4) | 0.161 | | | | |
| Model read access against the transistors, % (at most 10) | 5.54 | 6.68 | 4.69 | 7.13 | 5.74 |
| Model retention leakage over standby, % (at most 40) | | | 5.28 | | |
| Sequencer bench failed checks, reset unknowns (0, 0) | 0, 0 | | | | |
| Sequencer flow: router violations (0), setup and hold slack at slow and fast, ns (at least 0) | 0; 4.459, 0.560; 5.788, 0.202 | | | | |

The RBL margin at sf is a row of the project (`rbl_margin_cold`), because a missing keeper shows only at the cold corners. The model's read access moved from 2.2 to 4.1 % in the CI run before the periphery switch to 4.7 to 7.1 % in this one, because the model's blocks are measured at VDD and the transistors now read through the switch. The crossings record gives the shortest bench of each block where the supply and temperature ranges cross, and every block met its rows there.

## Building and testing

You need these tools:

- ngspice 45, Icarus Verilog, and Python 3 with NumPy and pytest (matplotlib as well for `make datasheet`);
- Magic and Netgen, for the core layout, its extraction and LVS;
- OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys and OpenROAD, for the sequencer's flow;
- the SKY130 PDK under `$PDK_ROOT`;
- `signoff`, the sign-off command that judges the project against the specification's limits.

```
make        # sequencer for d_cosim, core layout, generated netlists and bench includes
make test   # measurement tests, signoff run on each configuration, then the pending list
```

CI runs `.ci/run`, which checks that these tools are installed, runs `make test` and then prints each bench's run time. Each configuration in `signoff/` ends its log with a verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

`make test` took 1687 s (28.1 minutes) on 8 cores in the run above, within the specification's 30-minute aim, against 1977 s in the CI run before it and 3265 s in the run before the changes to the function, wake and leakage benches (simulation guide, section "Bench times"). In the run above the benches of `signoff/persist8t.toml` took 189.6 run-minutes and its planted faults 10.2, and `signoff/persist8t_core.toml` 1.6, 201.4 in all, and the longest run took 9.4 minutes (a function run at ff). In the CI run before it the same sums were 157.8, 24.3 and 1.5, 183.6 in all, against 272.8 in the run before the changes. The function bench needed 15 % fewer Newton iterations and the switch fault four fewer runs, yet the nine benches that did not change took 29 % longer in sum under the same eight-run load, so the sum moves by that much from one CI run to the next. The next CI run, of the commit "State that the other benches and faults alone took 150 to 159 run-minutes, over the budget", ran the same decks with the same figures and took 1271 s (21.2 minutes) of `make test`, 138.7 run-minutes of benches, 9.3 of faults and 1.3 for the core's configuration, 149.3 in all, with its longest run at 6.9 minutes. A third CI run of the same decks, of the commit "Give the CI run of the same decks that took 21.2 minutes and 149.3 run-minutes, and the budget analysis with both runs", took 1555 s of `make test` and 184.7 run-minutes in all (183.4 for `signoff/persist8t.toml` with its faults), with its longest run at 8.1 minutes and the same figures. The aim of half of 272.8, and of at most 110 run-minutes a configuration with its faults, is not met (`signoff/pending`, row `ci_run_budget`); design failures, section "CPU time of the sign-off", gives the attempts and why the present benches can't reach it. On a machine with 2 cores, `make test` runs two simulations at once and would take about 149.3 / 2 = 75 to 201.4 / 2 = 101 minutes of simulation, plus a few minutes of layout, tests and flow, an estimate from the run-minutes above that was not run.

```
signoff sim signoff/persist8t.toml function --corner tt
```

The simulation guide describes the benches, their run times and the simulator settings that they use.

## Using the macro

A read or write takes one cycle of CLK. Set SLEEP to 1 to put the macro to sleep and to 0 to wake it, and start an access only while READY is 1. The datasheet holds the port table (section "Function"), the timing, the rules for SLEEP, CLK and RST_N (section "Sleep and wake") and every figure at each corner with its source. For a simulation of your own design, use the timed model `model/persist8t.sv` (datasheet, section "Timed model").

## Core layout

The core (the 16 x 16 array and its header) is drawn by `layout/core.tcl` in Magic, and `make` writes its GDS under `build/layout/`. The periphery is not drawn. The datasheet describes the drawing and its area (section "Area").

![Core layout](doc/core_layout.png)

`signoff/persist8t_core.toml` checks the core alone: DRC, LVS against `cells/persist8t_core.sp`, extraction, and the retention leakage of the extracted core (bench `core_leakage`). Every transistor bench of `signoff/persist8t.toml` simulates the extracted core inside the schematic periphery.

## Where things are

| Folder | Holds |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the generators of the core and top netlists |
| `layout/` | Magic script of the core and the script that draws its picture |
| `rtl/` | The power-mode sequencer |
| `model/` | The timed SystemVerilog model |
| `flow/` | Stock OpenROAD flow settings of the sequencer and the script that runs and times it |
| `benches/` | ngspice decks, their generator and the measurement code |
| `signoff/` | The locked limits, the configurations of the macro and of the drawn core, and `pending` |
| `tests/` | Tests of the measurement code, the sequencer and model testbenches, the cases written here in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The documents below, with the datasheet's plots and their generators |

| Document | File | Contents |
|---|---|---|
| Datasheet | `doc/datasheet.rst` | Ports, timing, sleep and wake, retention, area, the timed model, and every figure at each corner with its source. `make datasheet` regenerates its plots and its figure table (`doc/datasheet_figures.rst`) from the output of the last `make test` |
| Periphery in sleep | `doc/periphery.rst` | The switched periphery, its always-on cells, the sleep and wake sequence, and the choice of the periphery switch |
| Simulation guide | `doc/simulation.rst` | The benches, the sequencer's testbenches and flow, bench run times, and the simulator settings with the runs that set them |
| Crossings record | `doc/crossings.rst` | The shortest bench of each block at the crossings of the supply and temperature ranges |
| Design review | `doc/design_review.rst` | The review findings, each with its fix and the test or run that covers it |
| Design failures | `doc/design_failures.rst` | Failures met during bring-up, with their causes and fixes |
