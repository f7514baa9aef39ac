persist8t
=========

persist8t is a 16-word by 16-bit SRAM hard macro on SKY130 for the packet buffer of a duty-cycled radio. Every bit is an 8T cell whose read port is a separate two-transistor stack, so a read never loads the storage nodes and the cell is sized for hold and write alone. In sleep the array runs from a virtual supply (VVDD) that a diode-connected PMOS clamp holds about one threshold below VDD, and the periphery (control, the predecoders, and the row and column tiles) is switched off behind a PMOS from VDD, so the macro's sleep current falls with its array's. The macro wakes to a correct read within 100 ns with CLK at 50 MHz. A SystemVerilog power-mode sequencer drops the header, isolates the outputs and, on wake, counts clock cycles before it accepts accesses again.

The circuits are hand-written SPICE on `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, simulated in ngspice 45 with the sequencer co-simulated in Icarus through `d_cosim`.

## Block diagram

```
 CLK --+--> control: clock buffer, early and late taps, phase enables -- rd_en, wr_en, pre_n
       |        ^ CE, WE               ^ ready, release_n
       +--> persist_power_sequencer (SystemVerilog, falling edge) <-- SLEEP, RST_N
                 |  hdr_on, bl_on, out_en, ready (all 0 = sleep)
                 v
 VDD --> always on: periphery switch and its driver, release delays, VDDP pull-down,
         clamp, park and isolation drivers                  --> VDDP, clamp, park, isolate
                                                                         |
 A[3:0] --> persist_predecoder (on VDDP): two 2-to-4 predecoders --> low[3:0], high[3:0]
                                                                         |
 persist_row_tile x16, one a word (on VDDP): row gates, RWL and WWL drivers,
             word line clamps                              --> RWL[15:0], WWL[15:0]
                                                                         |
 VDDA --> header: wide PMOS (gate ~hdr_on) + diode PMOS clamp --> VVDD --> array 16 x 16 8T
                                                                         |  RBL, WBL, WBLB [15:0]
 D[15:0] --> persist_column_tile x16, one a bit (on VDDP): precharge, cross-coupled
             write driver, skewed sense inverter + keeper, read latch, out_en gate,
             bit line parks, Q isolation                                --> Q[15:0]
```

The periphery is split into the predecoders, one row tile for each word and one column tile for each bit. A row tile holds the word's two row gates, its RWL and WWL drivers and the clamps of both word lines. A column tile holds the bit's read and write circuits with the parks of its three bit lines and the isolation device on its Q. The clamps, parks and isolation devices are NMOS to VSS whose gates come from the always-on drivers, so they act while VDDP is off. The predecoders, control, the always-on cells and the periphery switch are schematics.

## Pins

Every pin of the macro is listed here. The datasheet gives the timing of the inputs (section "Timing") and the rules for SLEEP, CLK and RST_N (section "Sleep and wake").

| Pin | Direction | Domain or supply | Function |
|---|---|---|---|
| VDD | supply | Always-on cells and the sequencer, and VDDP through the periphery switch | Periphery supply, 1.62 V to 1.98 V |
| VSS | supply | Periphery and always-on cells | Periphery ground |
| VDDA | supply | Array, as VVDD through the header | Array supply, tied to VDD outside the macro. It is a pin of its own so that the array current can be measured |
| VSSA | supply | Array | Array ground, tied to VSS outside the macro |
| CLK | input | VDDP (control) and VDD (sequencer) | Clock, 50 MHz at most, 50 % duty. The high phase accesses the array and the low phase precharges the read bit lines |
| CE | input | VDDP (control) | 1 starts an access in this cycle |
| WE | input | VDDP (control) | 1 writes D to word A, 0 reads word A to Q |
| A[3:0] | input | VDDP (predecoders) | Word address |
| D[15:0] | input | VDDP (column tiles) | Write data |
| Q[15:0] | output | VDDP (column tiles), with an isolation device on an always-on gate | Read data, valid from the read access time after the rising edge of a read until the next read starts. Forced to 0 from the sleep entry edge until READY rises. From READY until the first read, Q holds the read latch's state, which is arbitrary after a sleep |
| SLEEP | input | VDD (sequencer) | 1 requests retention and 0 the active mode, sampled at the falling edge of CLK. No read may be issued while SLEEP is 1 |
| RST_N | input | VDD (sequencer) | Asynchronous reset of the power sequencer, active low. Reset gives the retention state. Hold low at power-up until a falling edge of CLK has passed |
| READY | output | VDD (sequencer's output cell) | 1 while accesses are accepted |

## Results

The figures below come from the CI run (`.ci/run` on a clean clone) of the commit "Share the plot layer set-up and the column tile's via stack with their first copies", with the core and the 16 column and 16 row tiles simulated from their extracted layouts. In that run every planted fault failed its row: `keeper_missing` gave an RBL margin of -44.6 mV at sf, `clamp_wire` a retention leakage of 131,255 % at ff, `clamp_wire_model` a model retention leakage of 99.7 % at ff, `wake_cycles_zero` 14 failed checks of the sequencer bench, `switch_minimum_length` a macro sleep current of 58.7 % of standby at ff, `header_source_on_vvdd` the core's LVS, and `row_clamp_gate_on_wordline` the row tile's word line level.

Every configuration in `signoff/` ended in SIGNOFF PASS. The transistor figures come from the extracted core and tiles, with control, the predecoders, the always-on cells and the periphery switch at schematic level with their estimated wire loads, and with the sequencer co-simulated. The write margin comes from the schematic bit cell alone. The model rows come from the timed model, with parameters from block runs on the same extracted core and tiles at each corner. In that run the fault `row_clamp_gate_on_wordline` failed its row because the rise and level measures then shared one deck, whose rise measure found no crossing. The level now has a deck of its own, and the CI run of the next commit, "Give the CI run on the extracted tiles, judge the row tile's fault on the word line level in a deck of its own, and take the model's defaults from the extracted tiles", gave every figure of the table again and 88.8 % for the fault (limit at least 98 %).

| Row (limit) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Function bit errors, checkerboard and inverse at 50 MHz (0) | 0 | 0 | 0 | 0 | 0 |
| Word line faults in reads (0) | 0 | 0 | 0 | 0 | 0 |
| Precharge order margin, ns, order bench at trtol 1 (at least 0) | 0.109 | 0.177 | 0.071 | 0.132 | 0.149 |
| Retention level VVDD, V (nominal run) | 1.278 | 1.221 | 1.285 | 1.009 | 0.911 |
| Hold SNM mean, 30 samples, mV | 533.8 | 528.1 | 520.3 | 302.5 | 305.2 |
| Hold SNM sigma, 30 samples, mV | 33.5 | 33.4 | 30.4 | 42.2 | 31.7 |
| Hold SNM mean - 4 sigma, mV (at least 60) | 399.7 | 394.6 | 398.8 | 133.7 | 178.5 |
| VVDD shift for gmin 1e-16 to 1e-17 S, mV (at most 5) | 0.006 | 1.939 | 0.004 | 0.003 | 0.0002 |
| Cells out of state: held point and 100 s after the release of the holds (0) | 0 | 0 | 0 | 0 | 0 |
| Cells out of state where the wake bench starts, and at the end of the leakage bench's retention window and of its sleep (0, 0) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Header gate below VDD where the wake bench starts, mV (at most 50) | 0 | 0 | 0 | 0 | 0 |
| Write margin, mV (at least 100) | 706 | 543 | 868 | 748 | 443 |
| Bit errors after a 1 us sleep, all 16 words (0) | 0 | 0 | 0 | 0 | 0 |
| Wake request to first correct read with CLK at 50 MHz, ns (at most 100 at ss) | | 69.1 | | | |
| Highest word line in sleep, through VDDP's fall and rise, mV (at most 100) | 23.1 | 19.2 | 21.0 | 13.6 | 23.6 |
| RBL distance from the sense trip point after a 1 ms read phase, mV (at least 100) | | | 864.2 | 880.6 | |
| Read access, ns (at most 5, stretch 3.2; behind the switch at most 1.625) | | 1.569 (0 C), 1.546 (70 C) | | | |
| VDDP below VDD in the worst access cycle, % (at most 5) | | 4.23 (0 C), 4.59 (70 C) | | | |
| Array leakage in retention over standby, % (at most 40, stretch 25) | | | 5.28 | | |
| Macro current in sleep over standby, VDD and VDDA, % (at most 20) | 0.28 | 1.17 | 0.38 | 3.27 | 1.68 |
| Power at 50 MHz, mW (at most 0.4) | 0.191 | | | | |
| Model read access against the transistors, % (at most 10) | 6.45 | 7.34 | 5.54 | 8.25 | 6.68 |
| Model retention leakage over standby, % (at most 40) | | | 5.28 | | |
| Sequencer bench failed checks, reset unknowns (0, 0) | 0, 0 | | | | |
| Sequencer flow: router violations (0), setup and hold slack at slow and fast, ns (at least 0) | 0; 4.459, 0.560; 5.788, 0.202 | | | | |
| Column tile alone: RBL to Q, ns (at most 0.8) | | 0.517 | | | |
| Row tile alone: RWL and WWL rise to 90 %, ns (at most 0.8); their levels at the end of the phase, % (at least 98) | | 0.320, 0.347; 100, 100 | | | |

The RBL margin at sf is a row of the project (`rbl_margin_cold`), because a missing keeper shows only at the cold corners. The drawn tiles' wire made the read access slower than the 1.525 ns that the schematic periphery gave at ss, 0 C; the read path was redrawn and widened to bring it back within 1.625 ns (datasheet, section "Layout"). The crossings record gives the shortest bench of each block where the supply and temperature ranges cross, with the periphery at schematic level.

The macro's current in sleep in the table leaves out the sequencer's own logic, because the benches co-simulate it through `d_cosim`, which draws no current. By the kit's Liberty the 31 cells of its stock-flow netlist leak about 0.09 nA at tt, 25 C and 234 nA at ff, 100 C, 1.95 V, against the sleeping array's 0.16 nA at tt and 26.6 nA at ff, 70 C. Added whole to the macro's sleep current at ff (27.0 nA against 7,035 nA in standby), that estimate would raise the ratio there from 0.38 % to about 3.7 %, still within the 20 % limit. A transistor-level figure of the sequencer in sleep comes with the corner block, where its cells join the macro (datasheet, section "Sleep current").

## Building and testing

You need these tools:

- ngspice 45, Icarus Verilog, and Python 3 with NumPy and pytest (matplotlib as well for `make datasheet`);
- Magic and Netgen, for the layouts of the core and the periphery tiles, their extraction and LVS;
- OpenROAD-flow-scripts in `$FLOW_HOME`, with Yosys and OpenROAD, for the sequencer's flow;
- the SKY130 PDK under `$PDK_ROOT`;
- `signoff`, the sign-off command that judges the project against the specification's limits.

```
make        # sequencer for d_cosim, core and tile layouts, generated netlists and bench includes
make test   # measurement tests, signoff run on each configuration, then the pending list
```

CI runs `.ci/run`, which checks that these tools are installed, runs `make test` and then prints each bench's run time. Each configuration in `signoff/` ends its log with a verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

`make test` takes about 21 to 33 minutes on 8 cores (simulation guide, section "Bench times").

```
signoff sim signoff/persist8t.toml function --corner tt
```

The simulation guide describes the benches, their run times and the simulator settings that they use.

## Using the macro

A read or write takes one cycle of CLK. Set SLEEP to 1 to put the macro to sleep and to 0 to wake it, and start an access only while READY is 1. The pins are listed in the section "Pins" above. The datasheet holds the timing, the rules for SLEEP, CLK and RST_N (section "Sleep and wake") and every figure at each corner with its source. For a simulation of your own design, use the timed model `model/persist8t.sv` (datasheet, section "Timed model").

## Core layout

The core (the 16 x 16 array and its header) is drawn by `layout/core.tcl` in Magic, and `make` writes its GDS under `build/layout/`. The row and column tiles of the periphery are drawn in the same way, and each is checked by a configuration of its own in `signoff/`. The datasheet describes the drawing, the tiles and the area (section "Layout").

![Core layout](doc/core_layout.png)

`signoff/persist8t_core.toml` checks the core alone: DRC, LVS against `cells/persist8t_core.sp`, extraction, and the retention leakage of the extracted core (bench `core_leakage`). Every transistor bench of `signoff/persist8t.toml` now simulates the extracted core and tiles inside the schematic levels above them.

## Where things are

| Folder | Holds |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the generators of the core and top netlists |
| `layout/` | Magic scripts of the core and the periphery tiles, the drawing procedures they share, and the scripts that draw their pictures |
| `rtl/` | The power-mode sequencer |
| `model/` | The timed SystemVerilog model |
| `flow/` | Stock OpenROAD flow settings of the sequencer and the script that runs and times it |
| `benches/` | ngspice decks, their generator and the measurement code |
| `signoff/` | The locked limits, the configurations of the macro, of the drawn core and of the drawn tiles, and `pending` |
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
