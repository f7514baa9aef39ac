Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and the fix that is now in the sources.

Sequencer bridge clocked twice per edge
---------------------------------------

The ``adc_bridge`` in front of ``d_cosim`` was first given ``in_low`` below ``in_high``. A slow CLK edge then crossed the dead band in two steps, and Icarus saw two events on one falling edge, so the wake count ran twice as fast as it should. The fix sets ``in_low`` equal to ``in_high`` at half of VDD, so each edge gives exactly one event.

Sequencer outputs unknown until the first edge
----------------------------------------------

Icarus starts every register as X, and an asynchronous reset that is released before the first simulated event leaves the outputs at X, which the bridges pass as a mid level to the kit buffers. Each bench now holds RST_N low across the first falling edge of CLK and releases it after that edge.

Initial conditions on subcircuit ports
--------------------------------------

A ``.nodeset`` on a node that is a port of the top subcircuit failed to take effect. The retention, wake and leakage decks now set the state on the nodes inside each cell (``xdut.xcore.xr<w>.xc<b>.q`` and ``.qb``).

Co-simulated sequencer after a second analysis
----------------------------------------------

The retention deck runs two operating points and a DC butterfly sweep in one session. ``d_cosim`` can run its Icarus model only once a session, so the second analysis printed "mismatched XSPICE/co-simulator input counts" and ran with a dead sequencer, and signoff rejects the log. The sequencer's XSPICE part is now a subcircuit of its own (``persist_power_sequencer_xspice``), and the retention deck includes a stand-in that holds its four outputs at 0, the value that ``d_cosim`` gives at an operating point. The wake deck keeps the co-simulated sequencer and prints the header gate and VVDD at its starting operating point, so row ``retention_header_gate`` is judged there.

Butterfly sweep through the whole macro
---------------------------------------

The butterfly half-cells share the retention deck with the macro, so every point of the DC sweep solves the whole macro again. At gmin of 1e-16 S the picoampere nodes of the sleeping array took about ten Newton iterations a point, and a 2 mV sweep ran for over an hour with the default sparse solver. The sweep was moved to the default gmin (the array state plays no part in the butterfly) and to 5 mV steps, and every bench was moved to the KLU solver, which loaded and solved the macro about three times faster in a trial operating point (28 s against 100 s at tt). The butterfly has since left the macro's deck altogether (section "Butterfly ramp rejected at the slow corner").

RBL margin sweep after the transient
------------------------------------

The RBL margin deck first took the sense inverter's trip point from a DC sweep after its 1 ms transient. That second analysis ran with the co-simulated sequencer dead, and the CI run rejected the log although it printed 921 mV. The trip point now comes from a 0.9 ms ramp on the spare column's RBL inside the same transient, which is slow enough to be a DC transfer curve. It gives the same trip point (1.0587 V at ff) and the same 921 mV margin.

Long transients with a coarse step limit
----------------------------------------

A ``tran`` line with only a step sets the largest internal step to that step, and the 1 ms read phase of ``rbl_margin`` then takes far too long. Every long transient now gives its largest step explicitly.

Metastable cells at the fast corner's operating point
------------------------------------------------------

At ff (1.98 V, 70 C) the leakage bench gave 521 % where the array should leak less in retention than in standby. Its starting operating point had every cell at q = qb = 0.376 V with VVDD at 0.752 V, so the 2.6 uA that it read was the crowbar current of 256 metastable cells, not their leakage. A single cell at the same corner, VVDD of 0.75 V and parked bit lines leaks 14 pA. The whole macro's operating point does not converge directly from the ``.nodeset`` values at ff, ngspice falls back to gmin stepping, which drops the node sets, and the symmetric cells stay on their metastable branch. At tt the same deck converges directly and every cell keeps its state.

Three changes were tried outside the benches, each on the leakage deck's operating point at ff:

- node sets at VDD - 0.6 V with a node set on VVDD and 2000 iterations allowed (``itl1``): no result within 11 minutes, stopped;
- the default gmin of 1e-12 S: still metastable (VVDD 0.752 V);
- a DC sweep of all four sequencer outputs from the active level down to 0, so that the sleep point is reached by continuation: every point of the sweep needed gmin stepping, the cells were metastable from the first (active) point on, and the run took 42 minutes.

The cause was then narrowed down at ss with the nominal models. The core alone, and the core with its 16 columns, converge directly from the node sets with every cell held. Adding either the row decoder or the control block makes the direct pass fail, and gmin stepping then drops the node sets. An ``.ic`` on the low node of each cell, in place of the node set, is kept through gmin stepping and released at the first time step of a transient. With it the core, columns and decoder give VVDD of 1.187 V at ss with every cell in its state, and the leakage bench at ff gives 4.8 % (VVDD 1.262 V, 24 nA in retention against 504 nA in standby, from ``signoff sim`` of the leakage bench at ff on the schematic). Only the low node is held, at the 0 V that it has anyway, so the high node and VVDD settle freely.

The wake, leakage and retention decks now all start from these held states, and each counts the cells whose two nodes are less than half of VVDD apart (rows ``retention_cell_states``, ``wake_cell_states`` and ``leakage_cell_states``, which must stay at 0). The holds are no longer ``.ic`` lines, for the reason given under "Held cell states cost 30 s an operating point".

Butterfly ramp rejected at the slow corner
------------------------------------------

The butterfly was first swept as a 1 us ramp. At ss the output of each half cell first rises by about 0.13 mV as the input starts to move, through the gate-drain capacitance, and the SNM measurement rejects a transfer curve that rises by more than 0.1 mV, so 29 of the 30 samples at ss gave no figure in the CI run. The rejection guards against a garbled sweep and stays. The butterfly is now a DC sweep in 1 mV steps of the two half cells alone, in a deck of its own at the level that the macro's operating point gave, so no capacitive coupling enters it. All 150 samples over the five corners gave a figure.

Held cell states cost 30 s an operating point
---------------------------------------------

With an ``.ic`` on the low node of each of the 256 cells, the starting operating point of the sleeping macro took 26 to 35 s at ss, and ``rusage`` put 29 of those seconds in the matrix load, about 150 ms a Newton iteration against 6 ms in the transient that follows. ngspice applies each ``.ic`` (and each ``.nodeset``) in ``CKTload`` through ``ZeroNoncurRow``, which looks up every circuit node of the matrix for every held node at every iteration. The macro has 16,566 equations, so 256 held nodes cost about four million look-ups a load. A whole retention bench of 155 such runs, each with a second operating point for the gmin check, would have taken about 160 CPU minutes.

Each low node is now held by a B-source ``i=v(node)*(time > 0 ? 0 : 1)``, a 1 S conductance to ground that exists only at time 0, where the node sits at about 0 V anyway, and that the first time step removes. The operating point then took 2.8 s and the gmin check 2.7 s at ss, with the same level to within the solver's tolerance (1.1965 V against 1.1967 V with ``.ic``, both at gmin of 1e-16 S). The whole retention bench, 155 runs, took 38 CPU minutes on the schematic core (``signoff sim`` of the retention bench, four runs at a time).

Cold leakage still biased at gmin of 1e-15 S
--------------------------------------------

At ss the whole sleeping array leaks about 6 pA. With gmin at 1e-15 S the retention level came out at 1.187 V and moved by 9.7 mV when gmin dropped to 1e-16 S, which misses the 5 mV of ``retention_gmin``. At 1e-16 S the level is 1.198 V and moves by at most 1.7 mV down to 1e-17 S, and at 1e-18 S by 0.4 mV more. The decks that simulate the sleeping array now set gmin to 1e-16 S, and the retention deck checks it against 1e-17 S (simulation guide, section "Minimum conductance").

Missing keeper invisible at the fast corner
-------------------------------------------

The keeper fault, one column's keeper left out, was planted to fail ``rbl_margin`` at ff, where the specification sets that row. In a ``signoff sim`` run of a patched copy at ff, made on the schematic core while the bench still wrote its 16 words, it gave 902.5 mV against 921.3 mV clean, far above the 100 mV limit. At ff and 70 C the off RBL precharge PMOS and the park device leak more into RBL than the 15 unselected read stacks draw out of it, so RBL stays near VDD for the whole 1 ms read phase with or without a keeper. At sf and 0 C, where the NMOS is fast and the PMOS slow, the read stacks win, and RBL of the column without its keeper falls below the sense trip point. In the CI run of the commit "Add the timed model with its parameter bench, the sequencer bench and reset test, the stock flow of the sequencer, the wake_cycles_zero fault and the datasheet text", the fault gave -53.9 mV there and the clean column 899.6 mV. The keeper therefore matters at the cold corners. A project row ``rbl_margin_cold`` holds the same bench at sf to 100 mV, and the keeper fault aims at it.

Cell nodes of the extracted core not found by name
---------------------------------------------------

Once the core was drawn and simulated from its extracted netlist, the decks' holds and probes on ``xdut.xcore.xr0.xc0.q`` found no node. ngspice ignored every ``.ic`` on them ("IC on non-existent node"), the cells started metastable, and the leakage bench at ff read 528 %. The B-source holds created new floating nodes of the same name and ngspice stopped with a singular matrix. The extracted core is flat, so its cell nodes are ``xr0_xc0_q``, and signoff maps the schematic's names only for a cell placed at the top of a deck, not for the core inside the macro's subcircuit. The generated holds and the decks' state checks now use the flat names (``xdut.xcore.xr0_xc0_q``), which exist only on the extracted core, so a bench run on the schematic core with ``--schematic`` no longer finds its cells.

Clamp fault planted in the schematic of a drawn block
-----------------------------------------------------

The fault ``clamp_wire`` replaces the clamp by a 1 ohm strap in ``cells/persist_header.sp``. It was caught while the macro simulated the schematic core (99.7 % retention leakage at ff). Once the core was drawn, every bench simulates its extracted netlist, and ``cells/persist_header.sp`` is only the schematic that LVS compares the layout with. In the CI run of the commit "Complete the crossings record, and describe the drawn core and the bench layout in the README" the patched leakage run stopped with "Timestep too small" at its first time point, and signoff did not count a run without a figure as a catch. The fault entry is taken out and the fault is listed in ``signoff/pending`` until it is drawn in ``layout/core.tcl``.

Clamp fault drawn in the layout, and a leakage bench that needed the schematic's names
--------------------------------------------------------------------------------------

The fault ``clamp_wire`` now patches ``layout/core.tcl``: the clamp's drain strap runs up to the VDDA rail, so metal ties VVDD to VDDA beside the clamp. In a ``signoff sim`` run of the leakage bench at ff on a patched copy the run stopped again with "Timestep too small" at its first time point. Cause: the short makes the drawn core differ from its schematic, and signoff then leaves the extracted nets with names taken from their place in the drawing (``net_8_225_15_26``) instead of the schematic's (``xr0_xc0_q``). The bench's 256 cell holds then sat on nodes that nothing else touched, and each was released to a zero conductance, which left the matrix singular. Fix: each hold keeps 1e-18 S after its release (1.3 aA at the retention level, against the array's nanoamperes at ff), and the leakage bench writes its saved nodes to an ascii raw file from which ``benches/post_leakage.py`` counts the cell states, counting a cell whose nodes are not in the netlist as a failure, and every cell when VVDD is not. The next run of the patched copy at ff gave a figure: 150532 % retention leakage and 256 cell-state failures, so the fault is caught by ``retention_leakage``. Tests: ``tests/test_measure.py`` (raw file reader, cell-state count with missing nodes, the post script), and the ``clamp_wire`` fault in ``signoff/persist8t.toml``.

Retention checks that could not fail
------------------------------------

Row ``retention_cell_states`` counted the cells whose nodes were less than half of VVDD apart at the held operating point and 10 ns after the release of the holds. The holds force every cell's state at time 0, and at ss the whole sleeping array leaks about 6 pA, about 23 fA a cell, so a storage node without a second stable state moves by microvolts in 10 ns. The row would therefore have passed a cell that cannot hold, and only the hold SNM rows stood behind the retention of data.

This was shown on two bit cells of the schematic on the kit's ss models at 0 C, held as the benches hold them, in a plain ngspice deck (``tests/test_retention_release.py``). With the cell and its n-well at 50 mV, both cells kept a gap of 50 mV through a 10 ns release, so the old count passed them. After a release of 100 s their nodes were 34 uV apart. The low node rose by 6 mV in the first 1.3 ms and the nodes met after about 0.2 s, so even a release of 1 ms would have passed them. With the n-well on VDD (1.62 V), as in the array, the same 50 mV cells held a gap of 109 mV, because the n-well's junction leakage then holds the high node at 133 mV. The test therefore supplies the n-well at 50 mV too.

Fix: the retention deck now releases the holds for a quiet transient of 100 s with no step limit, and ``benches/retention.py`` counts from its raw file. A cell fails when its nodes are less than half of VVDD apart at the held point or at the end, or when one of them moves by 10 mV or more in the second half, and every cell fails when VVDD moves that much. Once nothing moves, ngspice's truncation error caps the step near 2.6 s, so the transient takes 77 time points. The bench prints the smallest gap at the end (``release_gap_min_v``) and the largest move in the second half (``release_drift_mv``). The mismatch samples still count at the held point alone, because the row is judged on the run without mismatch. The wake and leakage rows look at the held states within 200 ns of the hold, so they still confirm only that the bench holds the intended pattern.

The figures below come from ``signoff sim`` of the retention bench, one run at a time, on the extracted core in the schematic periphery, run without mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - VVDD (V)
     - Smallest gap at 100 s (V)
     - Largest move in the second half (mV)
     - Cells out of state
   * - tt
     - 1.2777
     - 1.2777
     - 0.021
     - 0
   * - ss
     - 1.2208
     - 1.2208
     - 1.676
     - 0
   * - ff
     - 1.2851
     - 1.2851
     - 0.0001
     - 0
   * - sf
     - 1.0087
     - 1.0087
     - 0.048
     - 0
   * - fs
     - 0.9110
     - 0.9110
     - 0.00003
     - 0

At ss VVDD wanders by up to 1.7 mV in the quiet transient, within the solver's voltage tolerance of about 1.2 mV a step. The release costs 1.7 s of ngspice CPU in the run without mismatch at ss (15.6 s against 13.9 s at the commit "Keep only the cell comments that explain a hazard or an unusual size") and 2.1 s at ff (19.9 s against 17.8 s), with the two runs of each pair side by side. The whole bench at one corner, 31 runs one at a time, took 494 s at ss (467 s before) and 441 s at ff (593 s before), with other simulations sharing the machine, so those totals move with the load more than with the release.

CI time of the function bench
-----------------------------

The five function runs need about 110 CPU minutes of the 8 x 30 core minutes that the 30-minute aim allows, and with them the whole of ``make test`` took 29.6 minutes in one CI run and 31.0 minutes in the next (commits "Shorten the wake and RBL margin stimuli, use device bypass where the figures hold, and run eight simulations at once" and "State which runs the bypass and trtol comments of the wake and power decks come from"). Cause: each Newton iteration evaluates about 2,600 kit transistors. The kit's ``nfet_01v8`` and ``pfet_01v8`` are subcircuits whose model parameters depend on each instance's width, so every instance carries its own copy of the binned models (2.4 GB a run), and its body resistor network and drain and source resistances add five internal nodes (16,601 equations). The matrix load takes 15 ms an iteration, and the bench takes 60,000 iterations over 15,719 time points at trtol 1, which ngspice sets for the whole circuit because of the co-simulated sequencer.

Each attempt below is a plain ``ngspice -b`` run, one thread, of the deck that signoff wrote for the function bench at tt in the CI run of the second commit above (extracted core, schematic periphery).

1. A looser truncation error test. The runs were shorter, but the precharge order margin moved by more than 1 %, so the bench keeps trtol 1. The simulation guide gives the figures and times (section "Truncation tolerance").
2. Device bypass. The margin held and the plain run was shorter, but the CI run with it was no shorter. It is kept (simulation guide, section "Device bypass").
3. More Newton iterations a time point (``itl4`` of 30, and ``itl4`` of 100 with ``itl3`` of 20) over the first 500 ns. Every run took exactly the same 20,123 iterations, 5,315 time points and 1,278 rejected points as the plain deck, so no point is rejected for want of iterations. The rejections come from the truncation error test itself.
4. Gear integration over the first 500 ns took 26,222 iterations and 505 s against 20,123 iterations and 395 s with the trapezoidal rule.
5. A largest step of 2 ns or 5 ns instead of 1 ns. The runs were no shorter, because the clock and data edges set the steps, not the limit (simulation guide, section "Largest time step").

The 30-minute aim is therefore not met reliably. With the model, sequencer and flow benches added, the CI run of the commit "Add the timed model with its parameter bench, the sequencer bench and reset test, the stock flow of the sequencer, the wake_cycles_zero fault and the datasheet text" took 35.1 minutes of ``make test``. The aim stays in ``signoff/pending`` with these records, and the CI log prints each bench's run time. In the CI run of the commit "Run the function bench at a relative tolerance of 3e-3 with a 2 ns largest step, and judge the periphery switch fault on the sleep current row at the fast corner alone" ``make test`` took 28.1 minutes, within the aim (21.2 minutes in the next CI run, with the same decks), mainly because the switch fault then needed one leakage run instead of five (section "CPU time of the sign-off", item 10), and the aim left ``signoff/pending``.

Always-on cells missing from the bench netlists
-----------------------------------------------

The first cut of the always-on domain kept the word-line clamp and the bit-line park as small subcircuits inside ``cells/persist_always_on.sp``. The first ``signoff sim`` run of the wake bench at tt stopped with "unknown subckt: ... persist_always_on_row", because signoff copies a listed cell with only the subcircuits that it uses itself, and the top level instantiates the clamp and park directly. Each is now a block of its own file (``persist_wordline_clamp``, ``persist_bitline_park``) and a cell of the configuration's library.

Periphery switch short of the droop budget
------------------------------------------

The periphery switch was first 200 um in 40 fingers at L = 0.25 um. In a ``signoff sim`` run of the read access bench at ss, 0 C, VDDP dropped 5.02 % below VDD in the worst cycle, above the 5 % that row ``periphery_droop`` allows, with a read access of 1.534 ns. At 240 um in 48 fingers the same bench gave 4.32 % at 0 C and 4.63 % at 70 C, with read access of 1.525 ns and 1.506 ns. Both runs were made on the tree of the commit "Put the periphery behind a switch from VDD, with an always-on release, clamps, parks and isolation, and measure the macro's sleep current, the word lines in sleep and the switch's droop".

Leakage bench with a 100 ms sleep
---------------------------------

The time that VVDD needs after sleep entry to come within 10 mV of its retention level is measured in the leakage bench, in a last phase that enters sleep from standby and stops the clock for 100 ms. A largest step of 1 ns would need 10^8 steps, so the transient's largest step became 1 ms. In the first ``signoff sim`` run at ss the averages over the 20 ns windows of retention and standby then read 0, because no time point fell inside them. A source that drives nothing now sets a time point every nanosecond up to the entry. With points only inside the two windows the run at ss read a standby current of -56 nA from VDD and a ratio of 0.008 %, the trapezoidal rule ringing after the long steps of the clocked wake, so the grid covers the whole clocked part. At ff the array's ratio is then 5.2775 % against 5.27709 % with the old 1 ns step. The bench takes about 6 minutes a corner (5.6 at ss, 6.0 at ff) against about 2 before, and it now runs at every corner for row ``macro_sleep_current``.

Leakage bench without a settle crossing
---------------------------------------

The leakage bench first measured the VVDD settle time in its control block, with a ``meas ... when`` on ``v(xdut.xcore.vvdd)`` falling to 10 mV above its level at the retention point. In the CI run of the commit "State the switch and release timing that the wake bench at ss gave, in place of estimates", the planted fault ``clamp_wire`` gave no leakage figure at ff: the measure found no crossing, and signoff failed the row for a run without a value, not for the leakage that the fault causes. The short ties VVDD to VDDA, so the extracted core has no net of that name, and a VVDD held at the supply never falls. Fix: ``benches/post_leakage.py`` takes the settle time from the raw file, gives 0 when VVDD is already within the band at the entry, fails the run when VVDD never reaches it, and leaves the figure out with a note when the netlist has no VVDD (the cell-state count then fails every cell). In ``signoff sim`` runs of the leakage bench, the patched copy at ff gave 99.82 % retention leakage (row ``retention_leakage`` missed) and 256 cell-state failures, and the clean tree gave the same figures as the CI run at tt (settle 147.25 us) and at sf (907.89 us). Tests: ``tests/test_measure.py`` (settle time from the raw file, 0 at the level, a VVDD that never settles, no VVDD).

Cells lost in one long step of the leakage bench's sleep
--------------------------------------------------------

In the CI run of the commit "State the switch and release timing that the wake bench at ss gave, in place of estimates", the leakage bench's 100 ms sleep after the entry from standby took steps of up to 1 ms, and at tt one step went from 37 us to 154 us after the entry. After it, VVDD sat at 0.930 V for the rest of the sleep instead of falling to its level of 1.278 V, the array drew 156 nA from VDDA, and the cells' nodes were as little as 42 mV apart. At ss and sf VVDD fell below its level and came back up within the sleep. The settle times that the bench printed at tt, ss and sf (147, 27 and 908 us) were therefore wrong, and no check saw it, because the cell states were counted only at the end of the retention window, before the entry. Cause: the trapezoidal rule at trtol 7 took steps far longer than the decay of VVDD, and the Newton iteration after the longest step settled on the crowbar state of the cells. Fix: the inputs' time grid now holds 20 points a decade from 10 ns after the entry to the end of the sleep, which bounds each step to about 12 % of the time since the entry, and the leakage post script counts the cell states at the end of the sleep as well (row ``leakage_cell_states``). In a ``signoff sim`` run at tt VVDD then fell smoothly to 1.2777 V, within 10 mV of its level 2.32 ms after the entry, with every cell in its state at the end. The same run at trtol 1 gave 2.316 ms and the same array currents, but a periphery standby current of 44.4 nA against 39.6 nA at trtol 7, so that figure is known to within about 12 % at tt. At ss VVDD was then still 116 mV above its level after 100 ms, and the post script failed the run, so the sleep now lasts 10 s with a largest step of 100 ms. In ``signoff sim`` runs of that bench VVDD came within 10 mV of its level after 19.7 us at ff, 12.2 us at fs, 2.32 ms at tt, 24.9 ms at sf and 375 ms at ss, with every cell in its state at the end of the sleep. Test: ``tests/test_measure.py`` (cells closed at the end of the sleep).

CPU time of the sign-off
------------------------

The CI run of the commit "State the switch and release timing that the wake bench at ss gave, in place of estimates" needed 229.3 run-minutes of benches for ``signoff/persist8t.toml``, 42.0 for its faults and 1.4 for the core's configuration, 272.8 in all, and each of its five function runs took 19 to 21 minutes. The budget is 110 run-minutes a configuration with its faults and 10 minutes a run. The changes below were each measured in one ``signoff sim`` run at one corner, beside three to six other runs, so their times move with the load: a Newton iteration of the function bench took 21 ms beside four runs and 28 ms beside six.

1. Function at trtol 7, with the precharge order margin in a short bench at trtol 1. At tt the function bench kept 0 bit errors and 0 word line faults with 7802 time points and 34,035 iterations against 15,719 points at trtol 1, in 729 s. Its order margin at trtol 7 was 0.1101 ns, against 0.1213 ns at trtol 1 in the CI run, so that figure moved to the order bench, which holds the cycles where the function runs found the least margin at every corner (a read of word 15 after word 14 before a write of word 0, and a read of word 0 after a write of word 15). At tt it gave 0.1200 ns in 187 s, 1 % below the function bench's margin at trtol 1, so it still finds the least margin.
2. Function with a relative tolerance of 2e-3 as well. Both figures stayed at 0 at tt, with 6133 time points and 27,544 iterations, in 773 s beside six runs. A function run therefore still takes 10 to 13 minutes on a loaded machine, over the 10 minutes a run.
3. Wake with a largest step of 10 ns instead of 1 ns: 2,777 time points against 3,949 at ss, with every figure within 1.4 % there, and the highest word line in sleep moved from 24.1 to 19.8 mV at tt in the next CI run. The step was taken back. Once the wake bench fed VDD and VDDA through 1 ohm, the CI run of the commit "Feed VDD and VDDA of the wake bench through 1 ohm, and take the wake droop at the pins from the simulation instead of the peak current times 1 ohm" failed row ``sleep_data`` at tt with 12 bit errors in the two words written before the entry. A ``signoff sim`` run with the cells of those words saved showed each flipped cell fall from 1.8 V to 0.06 V within one step of about 0.8 ns, 6 ns after VDDP came back, while every word line sat at 0 V under its clamp, the parks held the bit lines at 0 and the release was still low, so nothing drove them. The same deck with a 1 ns largest step kept every cell and gave the same first correct read (68.529 ns). Cause: a numerical one of the long steps, with device bypass on, not a path in the circuit; it was not narrowed down further.
4. Leakage with a sine instead of a breakpoint every nanosecond before the entry. Each breakpoint cut the next step to a tenth of the gap, so the grid cost about 4.7 time points a nanosecond; the sine's truncation error holds the steps near 1 ns without breakpoints. At tt and ff every figure stayed within 0.01 % of the 1 ns grid, except the settle time, which moved by 1 % at ff. At fs and ss the periphery's standby current moved by 16 % (1341 to 1127 nA at fs, 0.635 to 0.734 nA at ss) and at ss the array's retention current by 3 %. That current is still falling at the end of the standby window, and it moved by 12 % at tt between trtol 1 and 7 as well, so it depends on the integration of the clocked phases before it; row ``macro_sleep_current`` moved from 2.11 % to 2.37 % at fs and from 1.22 % to 1.11 % at ss, against its 20 % limit. The five corners took 218 to 238 s each, beside four other runs, against 250 to 583 s in the CI run.
5. The retention bench's 155 runs take about 15 s each, and 11 s of that is the netlist's subcircuit and parameter expansion of the macro's 2,600 kit transistors (``rusage`` of a mismatch sample at ss: 10.9 s of expansion, 3.3 s of analysis). Without ngspice's ``hsa`` behaviour, which signoff sets, the expansion took 200 s. No change was made there.

In the CI run of the commit "Halve the function bench's time steps at trtol 7 with the order margin in a short bench at trtol 1, give the wake bench a 10 ns step, keep the leakage bench's sleep steps short and its cells checked at the end of a 10 s sleep, and print the faults' run time", which has changes 1 to 4, the benches took 165.9 run-minutes, the faults 29.3 and the core's configuration 1.3, 196.5 in all against 272.8, 28 % less. ``make test`` took 2245 s against 3265 s. The function runs took 48.3 run-minutes against 101.9, but the longest of them took 10.1 minutes. Every row held: the order margin came within 1.0 % of the function bench's margin at trtol 1 at every corner and below it, and the figures that moved by more than 2 % are the periphery's standby current and the highest word line in sleep, given above. The budget and the 10 minutes a run stand in ``signoff/pending`` until they are met.

The attempts below followed that run. Each was measured in one ``signoff sim`` run at one corner, beside one to three other runs, and is compared by its Newton iterations and time points, which do not move with the load.

6. Function at a relative tolerance of 3e-3 and a largest step of 2 ns (kept). At tt both figures stayed at 0 with 23,333 iterations over 4830 time points, against 27,544 over 6133 at 2e-3 and 1 ns; at sf they stayed at 0 with 23,259 iterations over 4653 points. The 2 ns step alone, at 2e-3, gave 26,379 iterations over 5740 points at tt. In the CI run of the commit "Run the function bench at a relative tolerance of 3e-3 with a 2 ns largest step, and judge the periphery switch fault on the sleep current row at the fast corner alone" the five function runs read 0 bit errors and 0 word line faults and took 8.1 to 9.4 minutes, against a longest run of 9.3 and of 10.4 minutes in the two CI runs before at 2e-3 and 1 ns.
7. Wake at a relative tolerance of 2e-3 (taken back). At ss the run read 6 bit errors in the reads after the sleep, and at tt the highest word line in sleep moved from 25.5 to 19.0 mV and the inrush from 4.01 to 3.10 mA, with 12 to 13 % fewer accepted time points (3429 against 3962 at ss, 3537 against 4008 at tt). This is the second time that looser numerics lost cells in this bench (item 3); the cause was not narrowed down, and the bench keeps 1e-3 and 1 ns.
8. Device bypass in the read access bench at ss and in the model bench's short macro read at tt (not kept). The access moved from 1.52538 to 1.52591 ns at 0 C (0.03 %) and from 0.993022 to 0.99324 ns (0.02 %), and the VDDP droop stayed the same to four digits. The runs took 284 s and 275 s (read access at 0 C and 70 C) and 137 s (model read) beside three other runs, against about 306 s, 294 s and 141 s in the CI run of the commit "Give the wake figures, bench times and sums of the CI run with the wake bench at 1 ns and 1 ohm supplies" beside seven (a run that the end of a session stopped while its faults ran), so no gain could be told apart from the load.
9. The retention sample's operating point (not kept). With ``gminsteps`` of 1 it took the same 159 iterations to the same level as with the default, and the analysis takes about 2 s of a run of about 14 s. With ngspice's ``hs`` behaviour instead of ``hsa`` the expansion took 8.2 s against 9.5 s, with the same level to six digits, in one plain run each; signoff sets ``hsa`` for its own decks, and one run each does not tell 1.3 s from the load.
10. The switch fault on a row of its own at ff (kept). A planted fault reruns its row at every corner of that row, and the fault runs share the cores, one each, so ``switch_minimum_length`` took five leakage runs one after another, about 13 minutes of the run's wall time. Row ``macro_sleep_current_fast`` holds the same ratio at ff alone, where the open switch leaks most; the fault fails it at 69.549 %, as it failed ``macro_sleep_current`` at ff, in one run of 2.6 minutes. The faults then took 193 s of the CI run above, and ``make test`` 1687 s (28.1 minutes) against 1977 s.

In that CI run the benches took 189.6 run-minutes, the faults 10.2 and the core's configuration 1.6, 201.4 in all, against 183.6 in the run before. The nine benches that did not change took 145.7 run-minutes against 113.2, and the 15 % fewer iterations of the function bench do not show in the sum. The next CI run, of the commit "State that the other benches and faults alone took 150 to 159 run-minutes, over the budget", ran the same decks and gave the same figures, and took 1271 s of ``make test``, 138.7 run-minutes of benches, 9.3 of faults and 1.3 for the core's configuration, 149.3 in all, with its longest run at 6.9 minutes (function at ff). The retention bench's ngspice CPU time was 10.5 s a sample there against 14.9 s in the run before, with the same decks, so the machine itself ran about a quarter faster. The sum therefore moves by up to about 30 % from one CI run to the next, and a change smaller than that can't be told from it. A third CI run of the same decks, of the commit "Give the CI run of the same decks that took 21.2 minutes and 149.3 run-minutes, and the budget analysis with both runs", took 184.7 run-minutes and 1555 s of ``make test``, with its longest run at 8.1 minutes. Against the 272.8 run-minutes of the reference run, 149.3 is 45 % less, not half.

Why the budget of 110 run-minutes is out of reach with these benches:

- A whole-macro run spends about 10 to 15 s before its analysis starts (a retention sample at ff in a plain run on an idle machine: 1.1 s of loading, 9.5 s of subcircuit and parameter expansion and 3.6 s of parsing, 2.5 GB). Every instance of the kit's ``nfet_01v8`` and ``pfet_01v8`` is a subcircuit whose 48 binned model cards depend on the instance's width and mismatch draw, so ngspice copies them for each instance: 500 instances of ``nfet_01v8`` alone took 1.1 s of expansion and 400 MB.
- The retention bench runs the whole macro 155 times: the nominal run and the specification's 30 mismatch samples at each of the five corners. Each sample takes its level from the macro with its own mismatch; at sf the samples' mean level was 63 mV below the nominal run's, so a level shared by all samples would change the hold SNM that the row judges. It took 28.8 and 40.6 run-minutes in the last two CI runs (10.5 and 14.9 s of ngspice CPU a sample).
- The function bench reads and writes 64 words at 50 MHz after the wake. At 3e-3 it still takes about 23,300 iterations, each evaluating about 2,600 kit transistors with five internal nodes each (14.5 ms an iteration in a profiled run at tt) and factoring the matrix (4.5 ms); it took 32.8 and 43.7 run-minutes in the last two CI runs.
- The wake bench lost cells with a 10 ns step and with a relative tolerance of 2e-3 (items 3 and 7); at 1e-3 and 1 ns it took 25.1 and 34.4 run-minutes in the last two CI runs.

These three took 86.7 run-minutes in the faster of the last two CI runs and 118.7 in the slower. Without the retention bench at all, the other benches and the faults took 119.2, 159.2 and 149.7 run-minutes in the last three CI runs, so no change to the retention bench alone could bring the configuration within 110; of the others, the order, read access and model benches keep trtol 1 because their timing figures move with it (simulation guide, section "Truncation tolerance"). A configuration with its faults within 110 run-minutes would need fewer whole-macro runs (fewer samples or corners, or a retention level not taken from the macro under each sample's mismatch), which would drop part of what the rows judge, or a cheaper model set than the kit's, which signoff supplies. The budget stays in ``signoff/pending`` (``ci_run_budget``) as out of reach, with these records.

Read access on the first drawn column tile
------------------------------------------

The first cut of the column tile (3.70 um by 23.60 um) followed the plan's order to the letter: the read path at the array edge, the write side above it, and the output gate and Q driver at the top, beside Q. The latch node then ran about 14 um on metal2 from the latch to the output gate. Its extraction gave 4.15 fF of wire on the latch node and 2.06 fF on sense, against the schematic's estimates of 0.6 fF each, and the tile's own row ``column_rbl_to_q`` gave 0.636 ns at ss against 0.467 ns for the schematic without wire. A ``signoff sim`` run of the read access bench at ss on the extracted core and first-cut tiles gave 1.755 ns at 0 C, against the project's limit of 1.625 ns and 1.525 ns with the periphery at schematic.

The second cut (3.70 um by 21.60 um) puts the whole read path together at the array edge: precharge, keeper and sense inverter, then the latch, the output gate and the Q driver with the Q isolation beside it. The write side sits above, and Q runs up on metal2 to the top edge, where the 2 um Q driver can afford the wire. The latch node fell to 1.25 fF and ``column_rbl_to_q`` to 0.550 ns at ss. With all wire on the six read nets removed, the same netlist gives 0.443 ns, so the rest is not recoverable by routing in a 3.70 um tile. The read access bench at ss then gave 1.670 ns at 0 C, still over the limit.

A run with probes on the read path at ss, 0 C showed where the cycle goes: rd_en at half supply 0.44 ns after the clock, RWL at 90 % at 0.85 ns, RBL at half supply at 1.08 ns, sense at 1.29 ns, latch at 1.39 ns, out_n at 1.51 ns and Q at 1.66 ns. The extracted row and column tiles load rd_en with 41 fF of wire and pre_n with 57 fF, where the schematic had estimated 8 fF and 11.8 fF. The fixes below were each measured in a ``signoff sim`` run of the read access bench at ss, items 1, 2 and 4 on copies of the project:

1. rd_en's driver from 5 um to 8 um (pull-down 2 to 3 um), and pre_n's from 10 um to 14 um (3 to 4 um) so that precharge still turns off before a word line opens: 1.624 ns at 0 C, inside the limit by 1 ps. The order bench at ff gave a margin of 0.083 ns, against 0.069 ns with the old drivers on the same tiles.
2. The same, with the sense inverter's pull-up from 2 um to 3 um, which raises its trip point, so a falling RBL is seen earlier (tried by widening the two drawn fingers in a copy of the extracted netlist): 1.593 ns at 0 C and 1.572 ns at 70 C, with the VDDP droop at 4.25 % and 4.60 %.
3. The sense pull-up drawn as three 1 um fingers, with everything above it in the tile moved up by 0.44 um (3.70 um by 22.04 um): ``column_rbl_to_q`` 0.517 ns at ss, and the read access 1.602 ns at 0 C with the drivers of item 1.
4. With that tile, the read phase gate's pull-downs from 2 to 3 um, rd_en's driver to 10 um (pull-down 4 um) and pre_n's to 16 um: 1.569 ns at 0 C and 1.546 ns at 70 C, with the VDDP droop at 4.23 % and 4.59 %. The order bench at ff gave a margin of 0.071 ns.

Items 3 and 4 are kept. The RBL margin rows at ff and sf, which hold the raised sense trip point against a leaking RBL, had 921 and 900 mV of margin before the change; their figures on the drawn tiles are in the datasheet.
