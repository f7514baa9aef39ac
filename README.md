persist8t
=========

persist8t is a 16-word by 16-bit SRAM hard macro on SKY130 for the packet buffer of a duty-cycled radio. Every bit is an 8T cell whose read port is a separate two-transistor stack, so a read never loads the storage nodes and the cell is sized for hold and write alone. In sleep the array runs from a virtual supply (VVDD) that a diode-connected PMOS clamp holds about one threshold below VDD, and the macro wakes to a correct read within 100 ns. A SystemVerilog power-mode sequencer drops the header, isolates the outputs and, on wake, counts clock cycles before it accepts accesses again.

The circuits are hand-written SPICE on `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, simulated in ngspice 45 with the sequencer co-simulated in Icarus through `d_cosim`.

## Block diagram

```
 CLK --+--> control: clock buffer, early and late taps, phase enables -- rd_en, wr_en, pre_n, park
       |        ^ CE, WE               ^ ready, bl_on
       +--> power_sequencer (SystemVerilog, falling edge) <-- SLEEP, RST_N
                 |  hdr_on, bl_on, out_en, ready (all 0 = sleep)
                 v
 A[3:0] --> row_decoder: predecode, row gates, inverter drivers --> RWL[15:0], WWL[15:0]
                                                                         |
 VDDA --> header: wide PMOS (gate ~hdr_on) + diode PMOS clamp --> VVDD --> array 16 x 16 8T
                                                                         |  RBL, WBL, WBLB [15:0]
 D[15:0] --> column x16: precharge, cross-coupled write driver,          |
             skewed sense inverter + keeper, read latch, out_en gate --> Q[15:0]
```

## Results

The figures below come from the `.ci/run` of the commit "Add the timed model with its parameter bench, the sequencer bench and reset test, the stock flow of the sequencer, the wake_cycles_zero fault and the datasheet text" on a clean clone. The transistor figures come from the periphery at schematic level around the extracted core (the drawn array and header, with its extracted wire capacitance), with the sequencer co-simulated, except the write margin, which comes from the schematic bit cell alone. The model rows come from the timed model, with parameters from block runs at the same corner. In that run both `signoff/persist8t.toml` and `signoff/persist8t_core.toml` ended in SIGNOFF PASS, and the four planted faults were caught: `keeper_missing` at -53.9 mV of RBL margin at sf, `clamp_wire` at 150531 % retention leakage at ff, `clamp_wire_model` at 99.7 % model retention leakage at ff, and `wake_cycles_zero` with 14 failed checks of the sequencer bench. The layout fault `header_source_on_vvdd` failed LVS of the core. `doc/datasheet.rst` gives every row at each corner with its source.

| Row (limit) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Function bit errors, checkerboard and inverse at 50 MHz (0) | 0 | 0 | 0 | 0 | 0 |
| Word line faults in reads (0) | 0 | 0 | 0 | 0 | 0 |
| Precharge order margin, ns (at least 0) | 0.121 | 0.194 | 0.080 | 0.150 | 0.165 |
| Retention level VVDD, V (nominal run) | 1.278 | 1.221 | 1.285 | 1.009 | 0.911 |
| Hold SNM mean, 30 samples, mV | 534.1 | 528.6 | 520.4 | 301.8 | 304.9 |
| Hold SNM sigma, 30 samples, mV | 33.9 | 33.9 | 30.7 | 42.5 | 32.5 |
| Hold SNM mean - 4 sigma, mV (at least 60) | 398.4 | 392.9 | 397.6 | 131.7 | 174.8 |
| VVDD shift for gmin 1e-16 to 1e-17 S, mV (at most 5) | 0.013 | 1.980 | 0.0006 | 0.005 | 0.0003 |
| Cells out of state in the retention, wake and leakage benches (0) | 0 | 0 | 0 | 0 | 0 |
| Header gate below VDD where the wake bench starts, mV (at most 50) | 0 | 0 | 0 | 0 | 0 |
| Write margin, mV (at least 100) | 706 | 543 | 868 | 748 | 443 |
| Bit errors after a 1 us sleep, all 16 words (0) | 0 | 0 | 0 | 0 | 0 |
| Wake request to first correct read, ns (at most 100 at ss) | | 69.0 | | | |
| RBL distance from the sense trip point after a 1 ms read phase, mV (at least 100) | | | 921.3 | 899.6 | |
| Read access, ns (at most 5, stretch 3.2) | | 1.477 (0 C), 1.465 (70 C) | | | |
| Array leakage in retention over standby, % (at most 40, stretch 25) | | | 5.28 | | |
| Power at 50 MHz, mW (at most 0.4) | 0.162 | | | | |
| Model read access against the transistors, % (at most 10) | 2.90 | 3.73 | 2.15 | 4.06 | 3.33 |
| Model retention leakage over standby, % (at most 40) | | | 5.28 | | |
| Sequencer bench failed checks, reset unknowns (0, 0) | 0, 0 | | | | |
| Sequencer flow: router violations (0), setup and hold slack at slow and fast, ns (at least 0) | 0; 4.459, 0.560; 5.788, 0.202 | | | | |

The RBL margin at sf is a row of the project (`rbl_margin_cold`), because only at the cold corners does a missing keeper show. The leakage cell-state check runs at ff alone. `doc/crossings.rst` records the shortest bench of each block at the crossings of the supply and temperature ranges, where no block missed a row.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | Periphery supply and ground, 1.62 V to 1.98 V |
| VDDA, VSSA | supply | Core supply (the header's source) and ground. Tie them to VDD and VSS outside the macro |
| CLK | input | Clock, 50 MHz at most, 50 % duty. The high phase accesses, the low phase precharges |
| CE | input | Access enable for the cycle |
| WE | input | 1 writes D to word A, 0 reads word A to Q |
| A[3:0] | input | Word address |
| D[15:0] | input | Write data |
| Q[15:0] | output | Read data, valid from the access time after a read's rising edge until the next read starts, and forced to 0 while the macro is isolated |
| SLEEP | input | 1 requests retention, 0 requests the active mode, synchronous to CLK. No read may be issued while SLEEP is 1, because the falling edge that enters sleep forces Q to 0 half a cycle after the read started. A write in the cycle that enters sleep is kept. CLK must give one falling edge after SLEEP rises, and must run during wake |
| RST_N | input | Asynchronous reset of the sequencer, active low. Reset gives the retention state |
| READY | output | 1 while accesses are accepted |

A, D, CE and WE must be stable from 2 ns before the rising edge of CLK until 1 ns after its falling edge. CLK may stop in sleep. A read phase may last up to 1 ms, because the keeper on each read bit line holds it against the leakage of the unselected cells.

## Sleep and wake

At the first falling edge of CLK with SLEEP = 1 the sequencer clears `ready`, `out_en`, `hdr_on` and `bl_on` together. The header PMOS turns off and the clamp holds VVDD, the bit lines are parked at 0 once the word lines are off, and Q is forced to 0. At the first falling edge with SLEEP = 0 the header turns on, and after `WAKE_CYCLES` further falling edges (2 by default) READY rises and the next rising edge can start an access.

## Building and testing

You need ngspice 45, Icarus Verilog, Magic and Netgen (for the core layout, its extraction and LVS), OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys and OpenROAD (for the sequencer's flow), Python 3 with NumPy and pytest (and matplotlib for `make datasheet`), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the project against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make        # sequencer for d_cosim, core layout, generated netlists and bench includes
make test   # measurement tests, signoff run on each configuration, then the pending list
```

While designing, run one bench at one corner, for example `signoff sim signoff/persist8t.toml function --corner tt`. A whole-macro run holds about 2.3 GB, so `make test` runs at most eight of them at once, with `signoff/persist8t_core.toml` beside them on one core, and each configuration's output goes to `build/logs/` and is printed when both have ended. The Makefile sets `GLIBC_TUNABLES=glibc.malloc.hugetlb=1`, which puts ngspice's device data on transparent huge pages: beside two other runs a leakage run took 114 s instead of 130 s, with the same figures.

The `.ci/run` of the commit named under Results took 2107 s (35.1 minutes) of `make test` on 8 cores, with `signoff/persist8t_core.toml` run beside `signoff/persist8t.toml`. The spec check of the macro took 1884 s and its four planted faults 216 s after it. The bench times that it printed are below. Each is the sum of the runs' times from their deck and log file times, with eight runs at once on eight cores, so it is close to each run's CPU time but includes the slowdown that the runs cause one another. The retention and model benches also print the CPU time of their ngspice runs, which the CI log sums.

| Bench | Runs | Run minutes | ngspice CPU minutes | Longest run, minutes |
|---|---|---|---|---|
| function | 5 | 118.7 | | 24.5 |
| retention | 155 | 41.3 | 39.5 | 0.4 |
| wake | 5 | 36.5 | | 7.8 |
| model | 5 | 19.0 | 18.8 | 4.0 |
| read_access | 2 | 11.4 | | 5.7 |
| power | 1 | 4.3 | | 4.3 |
| rbl_margin | 2 | 4.3 | | 2.4 |
| leakage | 1 | 2.3 | | 2.3 |
| flow | 1 | 1.2 | | 1.2 |
| write_margin | 5 | 0.1 | | 0.0 |
| sequencer | 1 | 0.0 | | 0.0 |
| core_leakage (core configuration) | 1 | 1.7 | | 1.7 |

The run misses the 30-minute aim, and the aim stands in `signoff/pending`. The benches need about 240 minutes of run time, 30 minutes on eight cores before the faults start, and the five function runs alone need about 110 CPU minutes at the truncation tolerance that their order margin needs. Each function run is bound by its own device evaluation rather than by the other runs: two plain ngspice runs of the function deck at tt with the same 15719 time points took 1300 s beside one other run and 1326 s beside four. The attempts to shorten the function runs are recorded in the design failures, section "CI time of the function bench". Two earlier CI runs, before the model, sequencer and flow benches were added, took 29.6 and 31.0 minutes of `make test`.

## Core layout

The core (the 16 x 16 array and its header) is drawn by `layout/core.tcl` in Magic from the kit's device generators, and `make` writes its GDS under `build/layout/`. The bit cell is drawn once, 3.70 um wide and 4.79 um tall (17.7 um2), with its two half cells as mirror images, and is placed 16 x 16 with rows mirrored in pairs that share the VDDA tap and n-well. The header (the 8 um switch as eight 1 um fingers, and the clamp) sits below the array, and VVDD, VSSA and VDDA run as metal2 spines on the left. The core measures 63.00 um by 83.54 um, 5,263 um2, from signoff's `persist8t_core.area_um2`. The periphery is not drawn, and its wire loads are estimated from the drawn cell pitch.

![Core layout](doc/core_layout.png)

`signoff/persist8t_core.toml` checks the core alone: DRC, LVS against `cells/persist8t_core.sp`, extraction, and the retention leakage of the extracted core (bench `core_leakage`). Every transistor bench of `signoff/persist8t.toml` simulates the extracted core inside the schematic periphery. The decks reach the cells by the extracted core's flat node names (`xdut.xcore.xr0_xc0_q`), so they do not run on the schematic core.

## Benches

Every deck in `benches/` is short and includes the macro fixture `benches/macro.sp` (macro, supplies, output loads). Stimuli and held cell states are generated from cycle lists by `benches/gen_decks.py` into `build/benches/`, and each deck keeps its measurement in its own `.control` block or in a post script built on `benches/measure.py`. The retention bench is a command (`benches/retention.py`) that runs two decks in each sample. The first takes the retention level from the operating point of the whole macro asleep, with every cell held in its state. It then releases the holds for a quiet transient of 100 s and counts the cells whose nodes end less than half of VVDD apart or still move by 10 mV in its second half. The second sweeps the butterfly of the two half cells alone at that level in 1 mV steps.

The largest transient step is 1 ns, except in the retention bench's quiet transient, which has no step limit. Against a 100 ps step, read access at ss moved by 0.2 % (1.4766 ns against 1.4800 ns at 0 C) and power at tt by 0.02 % (0.16098 mW against 0.16102 mW), in `signoff sim` runs on the extracted core. ngspice lowers the truncation tolerance `trtol` from 7 to 1 for the whole circuit when it holds an XSPICE device, here the sequencer's `d_cosim` model and its bridges. The wake, power, leakage and RBL margin benches set it back to 7 (`set xtrtol=7`), where their figures moved by 0.6 % or less in `signoff sim` runs on the extracted core: the first correct read after wake from 68.969 ns to 69.000 ns at ss, power from 0.16098 mW to 0.16195 mW at tt, the leakage ratio from 5.27709 % to 5.27705 % at ff, and the RBL margin not at all (921.274 mV at ff). The function and read access benches keep 1, because there the figures moved by more than 1 %: the precharge order margin at tt from 0.1209 ns to 0.1197 ns with `xtrtol=2`, and the read access at ss, 0 C from 1.4766 ns to 1.5139 ns with `xtrtol=7`. The function, wake and power benches also skip the evaluation of a transistor whose voltages have not moved beyond the tolerances (`option bypass=1`): the order margin at tt moved from 0.120944 ns to 0.120923 ns and a plain function run took 1142 s against 1300 s without it, each beside one other run, the first correct read after wake stayed at 69.013 ns at ss, and the power moved from 0.16195 mW to 0.16160 mW at tt. The wake bench rewrites two words before its second sleep, the last in the cycle that enters sleep, and reads three back, and the RBL margin bench starts from held cell states instead of 16 writes, which gave the same margins (921.27 mV at ff, 899.63 mV at sf). A mismatch sample of the retention bench leaves out the level deck's quiet transient and its second operating point at the lower gmin, and counts the cell states at the held operating point alone, since the `retention_cell_states` and `retention_gmin` rows are judged on the run without mismatch at each corner, and both operating points go straight to gmin stepping (`noopiter`), because plain Newton never reached them in 100 iterations.

## Sequencer as logic

`tests/sequencer_tb.sv` is a self-checking testbench around the timed model with the RTL sequencer inside. It checks sleep entry on one falling edge with all four sequencer outputs together, READY on exactly the second falling edge after the header turns on (against its own count, not the sequencer's parameter), SLEEP dropped and raised again during the count, reset during wake, a write in the cycle that enters sleep, a read issued while SLEEP = 1, which the model flags, and a clock stopped in sleep and before the entry edge. `tests/sequencer_reset_tb.sv` counts every sequencer output that is unknown after reset, at power-up with CLK and SLEEP unknown, low, high or toggling, and after a reset in each state with the clock running or stopped. `benches/sequencer.sh` runs both in Icarus as the bench `sequencer` and prints `failures` and `reset_unknowns`. An asynchronous reset held low from time zero without an edge leaves the outputs unknown in Icarus until the first falling clock edge, so the reset test applies reset as an edge, and the datasheet asks for one.

`flow/run_flow.sh` takes the sequencer through the kit's stock OpenROAD flow on sky130hd, from synthesis to the finished layout, in a run folder outside the sources. It then times the routed layout with OpenSTA at the slow (ss, 100 C, 1.60 V, max RC) and fast (ff, -40 C, 1.95 V, min RC) Liberty corners, one at a time, with a 5 % derate, and prints the router's violations and the setup and hold slack. In a `signoff sim` run of the flow bench the layout had 0 router violations, with setup and hold slack of 4.459 ns and 0.560 ns at the slow corner and 5.788 ns and 0.202 ns at the fast corner. The flow's `make lvs` target fails as installed, so the script leaves it out, and the sequencer's layout gets no LVS check.

## Datasheet

`doc/datasheet.rst` is the user guide of the macro, with the table of every row at each corner and its source. `make datasheet` (needs matplotlib) writes its plots and its table, `doc/datasheet_figures.rst`, from the output of the last `make test`.

## Layout of the repository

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
| `doc/` | Datasheet with its plots and their generators, design review table, design failure notes and crossings record |
