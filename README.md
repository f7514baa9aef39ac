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

RESULTS_TABLE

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

You need ngspice 45, Icarus Verilog, Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges the project against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make        # sequencer for d_cosim, generated netlists and decks
make test   # measurement tests, signoff run on each configuration, then the pending list
```

While designing, run one bench at one corner, for example `signoff sim signoff/persist8t.toml function --corner tt`. A whole-macro run holds about 2.5 GB, so `make test` runs at most seven simulations at once.

CI_TIME

## Layout of the repository

| Folder | Holds |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the generators of the core and top netlists |
| `rtl/` | The power-mode sequencer |
| `benches/` | ngspice decks, their generator and the measurement code |
| `signoff/` | The locked limits, the project's configuration and `pending` |
| `tests/` | Tests of the measurement code, with the cases written here in `tests/cases/` |
| `doc/` | Design review table and design failure notes |
