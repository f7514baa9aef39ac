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

Every figure below is from the schematic (periphery and array at transistor level, the sequencer co-simulated, estimated `cw_*` wire loads), not from an extracted layout. Figures marked CI come from the `.ci/run` of the commit "Hold the sequencer asleep in the retention deck, delay the row enables behind precharge, and fix the RBL margin sweep" on a clean clone (signoff run, 7247 s). Figures marked sim come from `signoff sim` runs of the wake, leakage and RBL margin benches after those decks were changed, on the same schematics. Rows that miss are listed in `signoff/pending`.

| Row (limit) | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|
| Function bit errors, checkerboard and inverse at 50 MHz (0) | 0 | 0 | 0 | 0 | 0 | CI |
| Word line faults in reads (0) | 0 | 0 | 0 | 0 | 0 | CI |
| Precharge order margin, ns (at least 0) | 0.108 | 0.174 | 0.071 | 0.131 | 0.149 | CI |
| Hold SNM mean, 30 samples, mV (at least 60) | 522.9 | no value | 339.1 | no value | 211.6 | CI |
| Hold SNM sigma, 30 samples, mV | 32.6 | no value | 88.4 | no value | 71.1 | CI |
| Hold SNM mean - 4 sigma, mV (at least 60) | 392.6 | no value | -14.4 | no value | -72.8 | CI |
| Retention level VVDD in the retention bench, V | 1.252 | 0.781 | 0.752 | 1.008 | 0.673 | CI |
| VVDD shift for gmin 1e-15 to 1e-16 S, mV (at most 5) | 0.063 | no value | 0.0003 | 0.066 | 0.0003 | CI |
| Write margin, mV (at least 100) | 706 | 543 | 868 | 748 | 443 | CI |
| Read access, ns (at most 5, stretch 3.2) | | 1.311 (0 C), 1.303 (70 C) | | | | CI |
| Power at 50 MHz, mW (at most 0.4) | 0.139 | | | | | CI |
| Bit errors after a 1 us sleep, all 16 words (0) | 0 | 0 | 0 | 0 | 0 | sim |
| Wake request to first correct read, ns (at most 100 at ss) | 68.4 | 68.8 | 68.1 | 68.5 | 68.6 | sim |
| Header gate below VDD at the starting operating point, mV (at most 50) | 0 | 0 | 0 | 0 | 0 | sim |
| Retention level VVDD with held cell states (wake bench start), V | 1.252 | 1.187 | 1.262 | 1.008 | 0.890 | sim |
| Array leakage in retention over standby, % (at most 40, stretch 25) | | | 4.8 | | | sim |
| RBL distance from the sense trip point after a 1 ms read phase, mV (at least 100) | | | 921.3 | | | sim |

The retention levels at ss, ff and fs (and 29 of 30 samples at ss, 29 at ff and 3 at fs) come from an operating point in which every cell sat metastable at half of VVDD, so the hold SNM figures at those corners are not the design's. The wake and leakage benches now hold the cell states through the operating point and give the true level (1.187 V at ss and 1.262 V at ff). The retention bench has not been moved to that method yet. The design failure notes in `doc/` give the cause, under "Metastable cells at the fast corner's operating point".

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

You need ngspice 45, Icarus Verilog, Magic and Netgen (for the core layout, its extraction and LVS), Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the project against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make        # sequencer for d_cosim, core layout, generated netlists and bench includes
make test   # measurement tests, signoff run on each configuration, then the pending list
```

While designing, run one bench at one corner, for example `signoff sim signoff/persist8t.toml function --corner tt`. A whole-macro run holds about 2.5 GB, so `make test` runs at most seven simulations at once.

A whole CI run took 7247 s (about 2 hours) on 8 cores, far past the 30-minute aim. The retention bench (155 runs, 521 CPU minutes) and the function and wake benches (about 25 minutes a corner each) take most of it.

## Core layout

The core (the 16 x 16 array and its header) is drawn by `layout/core.tcl` in Magic from the kit's device generators, and `make` writes its GDS under `build/layout/`. The bit cell is drawn once, 3.70 um wide and 4.79 um tall (17.7 um2), with its two half cells as mirror images, and is placed 16 x 16 with rows mirrored in pairs that share the VDDA tap and n-well. The header (the 8 um switch as eight 1 um fingers, and the clamp) sits below the array, and VVDD, VSSA and VDDA run as metal2 spines on the left. The core measures 63.00 um by 83.54 um, 5,263 um2, from signoff's `persist8t_core.area_um2`. The periphery is not drawn, and its wire loads are estimated from the drawn cell pitch.

![Core layout](doc/core_layout.png)

`signoff/persist8t_core.toml` checks the core alone: DRC, LVS against `cells/persist8t_core.sp`, extraction, and the retention leakage of the extracted core (bench `core_leakage`). Every transistor bench of `signoff/persist8t.toml` simulates the extracted core inside the schematic periphery. The decks reach the cells by the extracted core's flat node names (`xdut.xcore.xr0_xc0_q`), so they do not run on the schematic core.

## Benches

Every deck in `benches/` is short and includes the macro fixture `benches/macro.sp` (macro, supplies, output loads). Stimuli and held cell states are generated from cycle lists by `benches/gen_decks.py` into `build/benches/`, and each deck keeps its measurement in its own `.control` block or in a post script built on `benches/measure.py`. The retention bench is a command (`benches/retention.py`) that runs two decks in each sample. The first takes the retention level from the operating point of the whole macro asleep, with every cell held in its state, and counts the cells that lose their state in 10 ns after the release. The second sweeps the butterfly of the two half cells alone at that level in 1 mV steps.

The largest transient step is 1 ns. Against a 100 ps step, read access at ss moved by 0.2 % (1.4766 ns against 1.4800 ns at 0 C) and power at tt by 0.02 % (0.16098 mW against 0.16102 mW), in `signoff sim` runs on the extracted core.

## Layout of the repository

| Folder | Holds |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the generators of the core and top netlists |
| `layout/` | Magic script of the core and the script that draws its picture |
| `rtl/` | The power-mode sequencer |
| `benches/` | ngspice decks, their generator and the measurement code |
| `signoff/` | The locked limits, the configurations of the macro and of the drawn core, and `pending` |
| `tests/` | Tests of the measurement code, the cases written here in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Design review table, design failure notes, crossings record and the layout picture |
