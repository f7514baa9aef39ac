persist8t datasheet
===================

persist8t is a 16-word by 16-bit SRAM hard macro on SKY130 for the packet buffer of a duty-cycled radio. Every bit is an 8T cell with a separate two-transistor read stack, so a read never disturbs the storage nodes. In sleep the array runs from a virtual supply (VVDD) that a diode-connected PMOS clamp holds about one threshold below VDD, and the periphery is switched off behind a PMOS from VDD, with the bit lines parked at 0 and every word line clamped to VSS. The macro keeps its data through sleep and wakes to a correct read within 100 ns with CLK at 50 MHz.

The macro holds no feedback amplifier and no self-biased block, so it has no stability or start-up figure. The read path is a skewed inverter with a keeper, and the clamp is a diode-connected device on the supply, not a regulator. No noise figure applies: a read resolves a full-swing read bit line, and the retention margin is the hold static noise margin given below.

Function
--------

A read or write takes one clock cycle. With CE = 1 at the rising edge of CLK, the macro writes D to word A when WE = 1, or reads word A to Q when WE = 0. The high phase of CLK accesses the array and the low phase precharges the read bit lines.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - Periphery supply and ground, 1.62 V to 1.98 V
   * - VDDA, VSSA
     - supply
     - Array supply through the header, and array ground. Tie them to VDD and VSS outside the macro
   * - CLK
     - input
     - Clock, 50 MHz at most, 50 % duty
   * - CE
     - input
     - Access in this cycle
   * - WE
     - input
     - 1 writes, 0 reads
   * - A[3:0]
     - input
     - Word address
   * - D[15:0]
     - input
     - Write data
   * - Q[15:0]
     - output
     - Read data, valid from the read access time after the rising edge of a read until the next read starts. Forced to 0 from the sleep entry edge until READY rises. From READY until the first read, Q holds the read latch's state, which is arbitrary after a sleep
   * - SLEEP
     - input
     - 1 requests retention, 0 requests the active mode, sampled at the falling edge of CLK. No read may be issued while SLEEP is 1
   * - RST_N
     - input
     - Asynchronous reset of the power sequencer, active low. Reset gives the retention state. Hold low at power-up until a falling edge of CLK has passed
   * - READY
     - output
     - 1 while accesses are accepted

Timing
------

.. code-block:: text

           |<------- 20 ns ------->|
    CLK  __/‾‾‾‾‾‾‾‾‾‾‾\___________/‾‾‾‾‾‾‾‾‾‾‾\____
    A,D  ==X== stable =====X=====================X===
    CE,WE   |<-2 ns->|     |<1 ns>|
    Q    ========X===== read data ======================
                 |<- access ->|

.. list-table:: Timing requirements and limits
   :header-rows: 1

   * - Parameter
     - Value
   * - Clock frequency
     - 50 MHz at most
   * - A, D, CE, WE setup to the rising edge of CLK
     - 2 ns
   * - A, D, CE, WE hold after the falling edge of CLK
     - 1 ns
   * - Read access, rising edge of CLK to valid Q, ss, 1.62 V, 0 C to 70 C
     - at most 5 ns (table below)
   * - Longest high phase of CLK during a read
     - 1 ms, held by the read bit line keeper
   * - Wake request to first correct read, ss, 1.62 V, 0 C, CLK at 50 MHz
     - at most 100 ns (table below)

Sleep and wake
--------------

You request sleep by setting SLEEP to 1. At the next falling edge of CLK the sequencer clears READY, isolates Q, clamps the word lines and turns the header off, all on that one edge. A few nanoseconds later the bit lines park and the periphery's supply (VDDP) is switched off and pulled to VSS (see "Periphery in sleep" for the sequence). A write in the cycle that enters sleep is kept. A read issued while SLEEP is 1 returns 0, because Q is forced to 0 half a cycle after the read starts, and the timed model flags such a read. CLK may stop once that falling edge has passed. If CLK stops before it, the macro never enters sleep and keeps drawing standby leakage.

In sleep, VVDD decays from VDD to the clamp's retention level. The time that the decay takes is given at each corner in "Sleep current"; it is longest at ss, 369 ms.

You request wake by setting SLEEP to 0 with CLK running. At the next falling edge the header and the periphery switch turn on, an always-on delay later the clamps and parks let go, and after two further falling edges (the sequencer's WAKE_CYCLES) READY rises. The first access can start at the following rising edge. The wake is counted in cycles of CLK, so a slower clock lengthens it in proportion, and at 25 MHz it takes longer than 100 ns, because two and a half cycles of 40 ns pass from the wake edge to the read's rising edge.

.. code-block:: text

    CLK    _/‾\_/‾\_/‾\_ ... stopped ... _/‾\_/‾\_/‾\_/‾\_/‾\_
    SLEEP  _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________
    VVDD   ‾‾‾‾‾‾‾‾\___ retention level _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    READY  ‾‾‾‾‾‾‾\_________________________________/‾‾‾‾‾‾‾‾‾
    Q      == data\_______________ 0 _______________XXX== read

Reset (RST_N = 0) puts the sequencer in the retention state. The sequencer's state is undefined until it is reset, so hold RST_N low at power-up across a falling edge of CLK.

.. figure:: wake_ss.png

   Wake at ss, 1.62 V, 0 C: CLK, SLEEP, VVDD, READY and Q[0] (extracted core and tiles, schematic control, predecoders, always-on cells and switch).

Sleep current
-------------

The table gives the current of the whole macro (VDD and VDDA together, without the bench's sources and output loads) in sleep and in standby at each corner, split into the array (VDDA) and the periphery (VDD, which feeds the periphery switch and the always-on cells). Each current is the average over the last 20 ns of a retention window that starts from the retention operating point, and of a standby window 600 ns after the clock stops in the active state. The settle time is the time from the sleep entry edge, in a transient that enters sleep from the active state and then sleeps for 10 s with the clock stopped, until VVDD is within 10 mV of its retention level. The current falls to its sleep value only once VVDD has settled. All figures come from the leakage bench in the ``.ci/run`` of the commit "Share the plot layer set-up and the column tile's via stack with their first copies" (extracted core and tiles, schematic control, predecoders, always-on cells and switch).

.. list-table:: Sleep and standby current of the macro
   :header-rows: 1

   * - Corner
     - Array in sleep, nA
     - Periphery in sleep, nA
     - Macro in sleep, nA
     - Array in standby, nA
     - Periphery in standby, nA
     - Macro in standby, nA
     - Sleep over standby, %
     - Retention level, V
     - VVDD settle time
   * - ff, 1.98 V, 70 C
     - 26.58
     - 0.397
     - 26.98
     - 503.7
     - 6,534
     - 7,035
     - 0.38
     - 1.285
     - 0.020 ms
   * - fs, 1.62 V, 70 C
     - 42.10
     - 0.123
     - 42.23
     - 658.0
     - 1,860
     - 2,518
     - 1.68
     - 0.911
     - 0.012 ms
   * - tt, 1.80 V, 27 C
     - 0.1614
     - 0.0148
     - 0.1762
     - 3.746
     - 59.84
     - 63.56
     - 0.28
     - 1.278
     - 2.31 ms
   * - sf, 1.62 V, 0 C
     - 0.02427
     - 0.00545
     - 0.02972
     - 0.1438
     - 0.8034
     - 0.9098
     - 3.27
     - 1.009
     - 24.8 ms
   * - ss, 1.62 V, 0 C
     - 0.007233
     - 0.00293
     - 0.01016
     - 0.1732
     - 0.6980
     - 0.8711
     - 1.17
     - 1.221
     - 369 ms

At the cold corners the sleeping array leaks so little that VVDD takes 25 ms (sf) and 369 ms (ss) to reach its level: a sleep shorter than that draws more than the table's sleep current. The periphery's standby current is still falling at the end of its window, and it depends on how the clocked phases before it are integrated: it moved by 12 % at tt between trtol 1 and 7, and by 16 % at fs and ss when the bench's time steps changed (design failures, section "CPU time of the sign-off"). Take it to within about 20 %. The array's currents moved by 3 % at most.

The table leaves out the sequencer's own logic. The benches co-simulate it through ``d_cosim``, which draws no current, so only its four output cells on VDD are simulated as transistors. By the kit's Liberty the 31 cells of the sequencer's netlist from the stock flow leak about 0.09 nA at tt, 25 C, 1.80 V and 234 nA at ff, 100 C, 1.95 V (the sum of each cell's ``cell_leakage_power``, divided by the supply). The sleeping array draws 0.16 nA at tt and 26.6 nA at ff, 70 C, so at ff the sequencer may leak several times more than the array. The Liberty has no ff corner at 70 C, and at 100 C it overstates the leakage of the table's ff corner. Added whole to the macro's sleep current at ff, the estimate would raise the sleep over standby ratio from 0.38 % to about 3.7 %, still within the 20 % limit. A transistor-level figure of the sequencer in sleep comes with the corner block, where its cells join the macro.

Periphery switch and wake
-------------------------

The periphery switch is a PMOS of 240 um in 48 fingers at L = 0.25 um (``persist_periphery_switch``). On the extracted core and tiles, its VDDP droop in the worst access cycle at ss was 4.23 % of VDD at 0 C and 4.59 % at 70 C, and read access behind it 1.569 ns at 0 C. With the periphery at schematic level the same figures were 4.32 %, 4.63 % and 1.525 ns, against 1.477 ns for the macro without the switch. The figures below come from the wake bench, with CLK at 50 MHz, in the ``.ci/run`` of the commit "Share the plot layer set-up and the column tile's via stack with their first copies" (extracted core and tiles, schematic control, predecoders, always-on cells and switch). The bench starts asleep at the retention operating point, wakes with a read held on word 0, and reads back the word written in the cycle that entered sleep. The release delay is the time from the periphery switch's gate falling to the release signal rising, and the next column gives the time from the release to READY. The wake bench feeds VDD and VDDA each through 1 ohm of supply resistance with no decoupling. The inrush is the peak of the VDD and VDDA current together on wake, and the droop is the largest fall of the VDD or VDDA pin below the supply from the wake request to READY, both simulated with those resistors.

.. list-table:: Wake figures at each corner
   :header-rows: 1

   * - Corner
     - Wake request to first correct read, ns
     - Release delay, ns
     - Release to READY, ns
     - Highest word line in sleep, mV
     - Inrush peak, mA
     - Droop at the pins through 1 ohm, mV
   * - ff, 1.98 V, 70 C
     - 68.29
     - 6.59
     - 33.4
     - 21.0
     - 7.16
     - 6.93
   * - fs, 1.62 V, 70 C
     - 68.86
     - 10.77
     - 29.2
     - 23.6
     - 3.72
     - 3.62
   * - tt, 1.80 V, 27 C
     - 68.54
     - 8.47
     - 31.5
     - 23.1
     - 4.47
     - 4.36
   * - sf, 1.62 V, 0 C
     - 68.78
     - 11.68
     - 28.3
     - 13.6
     - 3.75
     - 3.72
   * - ss, 1.62 V, 0 C
     - 69.12
     - 12.69
     - 27.3
     - 19.2
     - 3.43
     - 3.38

Retention
---------

The main figure of the macro is its retention yield, the hold static noise margin (SNM) of the cell at the retention level under mismatch. The retention level is the settled VVDD from a DC operating point of the whole macro asleep. The SNM is one fixed lobe of the butterfly of the cell's two half cells at that level, taken over 30 fixed-seed mismatch samples at every corner. The limit is 60 mV for the mean minus 4 sigma. In the CI run of the commit "Add the timed model with its parameter bench, the sequencer bench and reset test, the stock flow of the sequencer, the wake_cycles_zero fault and the datasheet text", the fs corner had the lowest retention level, 0.911 V in the run without mismatch (extracted core in the schematic periphery). The sf corner, where the NMOS is fast and the PMOS slow, had the lowest hold margin, 131.7 mV for the mean minus 4 sigma, because its samples spread most (sigma 42.5 mV). In ``signoff sim`` runs of the retention bench without mismatch (``--samples 0``) at the commit "Keep only the cell comments that explain a hazard or an unusual size", the level was 0.9110 V at fs and 1.0087 V at sf. The hold SNM of those runs was lower at fs (299.7 mV) than at sf (335.9 mV), so the spread of the samples, not the nominal cell, makes sf the worst corner (schematic half cells, level from the extracted core).

.. figure:: butterfly_sf.png

   Butterfly of the two half cells at the retention level at sf, the corner with the lowest hold margin (schematic half cells, level from the extracted core).

.. figure:: snm_histogram.png

   Hold SNM of the 30 samples at each corner.

Read access against temperature
-------------------------------

.. figure:: access_temperature.png

   Read access at ss, 1.62 V, at the two temperatures of the CI run (extracted core and tiles, schematic control, predecoders, always-on cells and switch).

Figures
-------

Each row of the specification and of the project is given below with its figure at each corner and the source of the figure. The transistor figures come from the extracted core and column and row tiles, with control, the predecoders, the always-on cells and the periphery switch at schematic level and the sequencer co-simulated. The rows of the tiles alone come from their own configurations. The model's figures come from the timed SystemVerilog model with parameters from block runs at the same corner.

.. include:: datasheet_figures.rst

Layout
------

The core (the 16 x 16 array and its header) and the two periphery tiles that touch it are drawn in Magic from the kit's device generators, each by a short script that shares one file of drawing procedures. The bit cell is drawn once, with its two half cells as mirror images, and is placed 16 x 16 with rows mirrored in pairs that share the VDDA tap and n-well. The header (the 8 um switch as eight 1 um fingers, and the clamp) is placed below the array, and VVDD, VSSA and VDDA run as metal2 spines on the left. The bit lines leave the array's top edge on metal2 and the word lines its right edge on metal1, and the tiles abut those edges.

.. list-table::
   :header-rows: 1

   * - Block
     - Placed
     - Size, um
     - Area, um2
   * - Core (``persist8t_core``)
     - once
     - 63.00 x 83.54
     - 5,263
   * - Bit cell
     - 256 times, in the core
     - 3.70 x 4.79
     - 17.7
   * - Column tile (``persist_column_tile``)
     - 16 times on the top edge, at the 3.70 um pitch, never mirrored
     - 3.70 x 22.04
     - 81.6 (1,305 for the strip)
   * - Row tile (``persist_row_tile``)
     - 16 times on the right edge, at the 4.79 um pitch, odd rows flipped
     - 15.65 x 4.79
     - 75.0 (1,199 for the strip)

Sizes come from the drawing scripts' fixed outlines; signoff's ``persist8t_core.area_um2`` gives the core's area from its layout. The row tile's ``area_um2`` (80.05 um2) is larger than its outline because its n-well and p-tap implant run past the top and bottom edges into the row above and below, as the core's do.

.. image:: tiles_layout.png
   :alt: Three column tiles on the core's top edge and four row tiles on its right edge, at the core's top right corner

The column tile holds one bit's read and write circuits. The read path sits at the array edge, so RBL stays short: the RBL precharge, the keeper and the sense inverter, then the read latch, the output gate and the Q driver with the Q isolation device beside it. The write side (the bit-line precharge, the cross-coupled write pair and its supply device, the data inverter, the write pull-downs and the WBL and WBLB parks) sits above it, and Q and D leave at the top edge on metal2. The control lines cross the tile on metal3 at one track each, and VDDP and VSS run as 1 um metal3 rails, so 16 abutted tiles join them. The tile holds no metal4. The row tile holds the RWL and WWL clamps at the array edge, then the two drivers and the two row gates. rd_en, wr_en, clamp and eight tracks for the predecoded lines cross it on metal2, and each row takes its two predecoded lines through a via at the crossing of its ``low`` and ``high`` stubs, which the assembly draws.

The read path's nets were budgeted from ``signoff extract`` of the column tile, against the wire loads that the schematic carried before the tile was drawn (totals of each net's extracted capacitance, couplings included):

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate, fF
     - Extracted tile, fF
   * - RBL (in the tile; the core adds 17.6 fF)
     - 2.0
     - 2.05
   * - sense
     - 0.6
     - 2.16
   * - latch
     - 0.6
     - 1.25
   * - latch_n
     - 0.6
     - 1.51
   * - out_n
     - 0.6
     - 1.31
   * - Q
     - 1.0
     - 2.90

The tile's own row ``column_rbl_to_q`` (RBL at half supply to Q at half supply into a kit inverter and 10 fF) gives 0.517 ns at ss on the extracted tile, against 0.467 ns for the schematic without wire. The extracted rows also load rd_en with 41 fF and pre_n with 59 fF of wire in all 16 tiles, against estimates of 8 fF and 11.8 fF, so their drivers in the control block were widened (design failures, section "Read access on the first drawn column tile").

VDDP reaches the columns along the column tiles' metal3 rail, which is 59.2 um long and 1 um wide: 59.2 squares, or 2.78 ohm at Magic's 0.047 ohm a square. About 3 mA of precharge current flows in the worst access cycle. Spread evenly along the rail and fed from the corner at one end, it drops 3 mA x 2.78 ohm / 2 = 4.2 mV at the far column, which the capacitance-only extraction does not show. A metal4 strap 5 um wide over the column strip (11.8 squares, 0.56 ohm) in parallel with the rail gives 0.46 ohm and 0.7 mV. Switch fingers in every column tile (three of 5 um) would instead need a VDD rail and a VDD n-well, 1.27 um from the VDDP well, in every tile. The column tile therefore carries the rail and leaves its metal4 free, and the assembly draws the strap. VSS has the same rail and the same strap. In the CI run of the commit "Share the plot layer set-up and the column tile's via stack with their first copies", row ``periphery_droop`` gave 4.59 % at ss, 70 C, 0.41 points or 6.6 mV under the 5 % limit, on the extracted tiles without rail resistance: the rail alone would leave 2.4 mV of that and the rail with the strap 5.9 mV. The far column's droop through the drawn strap is simulated once the assembly is drawn.

The corner block (control, the predecoders, the always-on cells, the periphery switch and the sequencer's cells) is not drawn yet. The drawn core and tiles take 7,767 um2. The corner holds about 230 transistors, about 600 um2 at the core's density of 2.56 um2 a transistor, and the sequencer's cells take 393 um2 in the stock flow's layout, so the whole macro is estimated at about 8,800 um2 before the assembly sets its outline.

Timed model
-----------

``model/persist8t.sv`` is a behavioural model with the macro's ports for your testbench. Its read access is the sum of the clock buffer, word line, read bit line discharge, sense and output delays, and its wake time is the header's settling of VVDD, bounded below by the sequencer's wake count. It charges retention or standby leakage, returns X for a word read before VVDD has settled or after a sleep below the cell's data retention voltage, and flags a read issued while SLEEP is 1. Its parameters come from the model bench, which measures them at each corner. The model's agreement with the transistors is a row of the table above.
