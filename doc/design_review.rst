Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. A second set of cases came later from a reading of the plan alone, without simulation, and a third from the landed benches and the planted faults. The plan's change that switches the periphery off in sleep was reviewed in the same way as the first plan, and a reading of the landed netlists and benches gave a fourth set. Each finding below is a failing case against the plan, with the fix that went into the design and the test or run in this project that covers it. Where the part that covers a finding is not built yet, the finding names that part, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - One row select gated by "read or write" raises WWL in every read, with WBL and WBLB floating high. That is a 6T read on a cell sized for hold and write alone.
     - high
     - Each row has one gate with ``rd_en`` for RWL and a separate gate with ``wr_en`` for WWL (``persist_row_decoder`` then, each row's ``persist_row_tile`` now).
     - ``function`` bench, row ``function_wordlines`` at every corner: no WWL above 0.1 V in a read cycle and no unselected word line above 0.1 V.
   * - 2
     - Precharge from one delayed clock tap overlaps the word lines at the rising edge, so the read stack fights the precharge and every write burns crowbar current.
     - medium
     - Non-overlapping precharge in ``persist_control``: off from an early tap at the rising edge, on from a late tap at the falling edge.
     - ``function`` bench, row ``function_precharge_order`` at every corner (precharge off before a word line reaches 10 %, word line off and latch closed before precharge on), and ``read_access`` at ss.
   * - 3
     - The read latch opens while RBL is still precharged, so Q dips at the start of a read, and a first-crossing access measure times the dip.
     - medium
     - Access is the last 50 % crossing of Q towards its new value, worst over bits and over 0-after-1, 1-after-0 and 1-after-1.
     - The access measurement's own tests in ``tests/test_measure.py``, with a synthetic Q that dips through 50 % before it settles.
   * - 4
     - In a 10 ns read phase the adverse cells move RBL by microvolts, so ``rbl_margin`` passes with or without the keeper.
     - high
     - ``rbl_margin`` holds CLK high for 1 ms before the latch closes.
     - ``rbl_margin`` at ff, and ``rbl_margin_cold`` at sf, which the planted fault ``keeper_missing`` fails (see the third review, case 5).
   * - 5
     - ``d_cosim`` holds its outputs at 0 during the operating point, so active-high sleep controls would judge retention at full supply.
     - high
     - Every sequencer output is an active-high enable whose 0 is sleep. The header gate is driven through a kit inverter.
     - ``wake`` starts from the operating point of the whole macro with the co-simulated sequencer and prints the header gate voltage there, row ``retention_header_gate`` (within 50 mV of VDD) at every corner. The retention deck holds the sequencer outputs at that same value 0, because ``d_cosim`` cannot run again for its later analyses.
   * - 6
     - A ``WAKE_CYCLES`` of 0 still gives a correct read, so the wake rows cannot catch that fault.
     - high
     - The fault aims at the sequencer bench, which checks READY on the third falling edge from its own count.
     - ``tests/sequencer_tb.sv`` (bench ``sequencer``, row ``sequencer_bench``) checks READY against its own count of 2 after every wake, and the fault ``wake_cycles_zero`` sets the sequencer's default to 0 in a copy, which the bench fails (14 of 42 checks in a ``signoff sim`` run of a patched copy).
   * - 7
     - With staggered sleep entry, a host that stops the clock once READY falls leaves the array at full supply.
     - medium
     - All four sequencer outputs fall together at the first falling edge with SLEEP = 1 (``rtl/persist_power_sequencer.sv``).
     - ``wake`` stops the clock right after the entry edge, and ``tests/sequencer_tb.sv`` checks all four outputs on that one edge and stops the clock both in sleep and before the entry edge.
   * - 8
     - At ss and sf, 0 C, the default gmin of 1e-12 S carries more current than the array leaks, and the retention level comes out about 0.1 V low.
     - medium
     - The decks that simulate the sleeping array set gmin to 1e-16 S (simulation guide, section "Minimum conductance").
     - Row ``retention_gmin`` at every corner: the retention level moves by less than 5 mV when gmin drops to 1e-17 S.
   * - 9
     - This kit's ``sf`` section makes the NMOS fast and the PMOS slow, so a write margin sized at sf is sized at its easiest corner.
     - high
     - Write margin is sized at fs and hold at sf.
     - ``write_margin`` DC bench at every corner, row ``write_margin``, and the ``function`` row at fs.
   * - 10
     - The CPU estimate left out faults and the core's own configuration, and a whole run misses the 30-minute aim on 2 cores.
     - medium
     - The clock stops during sleep, and faults aim at one-corner rows.
     - The CI log prints each bench's time, and the simulation guide gives the measured total (section "Bench times").

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - At sleep entry the falling edge clears ``bl_on`` while a write's WWL is still high for about 1 ns. Parking both write bit lines at 0 then pulls the stored 1 down through the open access devices.
     - high
     - ``park`` rises only when ``bl_on`` is 0 and the late clock tap is low, which is after the word lines are off.
     - ``wake`` writes word 14, then word 15 in the cycle that enters sleep, and reads words 13 to 15 back after the wake (row ``sleep_data`` at every corner).
   * - 2
     - Taking the smaller butterfly lobe in each sample folds the distribution, so mean minus 4 sigma overstates the hold margin.
     - high
     - ``retention`` reports the same lobe (upper left) in every sample.
     - The lobe tests in ``tests/test_measure.py`` with unequal lobes in both orders.
   * - 3
     - ``read_access`` runs on the schematic core, so once the core is drawn and its ``cw_*`` loads go, the row would pass without wire load.
     - medium
     - The core is drawn, loses its ``cw_*`` loads, and every transistor bench of the macro simulates its extracted netlist. The periphery's estimated loads were re-derived from the drawn cell (3.70 um by 4.79 um).
     - ``read_access`` at ss on the extracted core. Its held cell states use the extracted core's flat node names, so on the schematic core the deck stops with an error and gives no figure.
   * - 4
     - A read accepted in the cycle that enters sleep has Q forced to 0 half a cycle later, so a host that captures Q at the next rising edge takes 0.
     - medium
     - The port table forbids a read while SLEEP = 1, and the timed model is to flag one.
     - The datasheet's port table states the rule, and the timed model counts and reports such a read, which ``tests/sequencer_tb.sv`` checks.

Third review
------------

These cases came from reading the landed benches and from planting the circuit faults. The failing run is named in each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The retention bench took its level from node sets, which ngspice drops under gmin stepping, so every cell sat at half of VVDD at ss, ff and fs, and the hold SNM was judged at a level 0.4 V too low.
     - high
     - The level comes from the starting operating point of a short transient with each cell's low node held, and the bench counts the cells that lose their state.
     - Rows ``retention_cell_states``, ``wake_cell_states`` and ``leakage_cell_states`` (0 cells) at their corners.
   * - 2
     - The retention bench swept the butterfly as a 1 us transient of the whole macro, 155 times, 521 CPU minutes in the CI run.
     - high
     - A command bench runs two decks: the macro's operating point, and a DC sweep of the two half cells alone at that level.
     - The retention bench's time in the CI log (38 CPU minutes for 155 runs in a ``signoff sim`` on the schematic core).
   * - 3
     - The butterfly ramp's coupled rise of 0.13 mV made the measurement reject 29 of 30 samples at ss.
     - medium
     - The butterfly is a DC sweep in 1 mV steps, with no capacitive coupling.
     - Rows ``hold_snm_mean_*`` and ``hold_snm_sigma_*`` at every corner, 30 samples each.
   * - 4
     - One CI run took 7,247 s, past the 120-minute limit of a CI run and far from the 30-minute aim.
     - high
     - Held states without ``.ic``, the retention bench rebuilt, the largest transient step at 1 ns, trtol back at 7 and device bypass where the figures hold, shorter wake and RBL margin stimuli, eight runs at once on transparent huge pages, and the two configurations side by side.
     - ``.ci/run`` prints the wall time and each bench's time, and the simulation guide gives the measured table (section "Bench times").
   * - 5
     - The keeper fault was to fail ``rbl_margin`` at ff, but at ff the off precharge and park devices leak more into RBL than the adverse read stacks draw, so a column without its keeper still gave 902.5 mV in a ``signoff sim`` run of a patched copy on the schematic core.
     - high
     - A project row ``rbl_margin_cold`` runs the same bench at sf, 0 C, where in the CI run of the commit "Add the timed model with its parameter bench, the sequencer bench and reset test, the stock flow of the sequencer, the wake_cycles_zero fault and the datasheet text" the clean column gave 899.6 mV and the column without its keeper -53.9 mV.
     - ``[[fault]] keeper_missing`` against ``spec:rbl_margin_cold``.
   * - 6
     - The clamp fault, once drawn in the layout, made the drawn core differ from its schematic, so the extracted cells lost their schematic names; the leakage bench's cell holds then sat on nodes that nothing else touched, and the run stopped with "Timestep too small" instead of giving a figure.
     - medium
     - Each hold keeps 1e-18 S after its release, and the leakage bench counts cell states from a raw file of the nodes that exist, counting a missing cell as a failure.
     - ``[[fault]] clamp_wire`` against ``spec:retention_leakage`` (150532 % at ff in a ``signoff sim`` run of a patched copy), and the raw-file tests in ``tests/test_measure.py``.
   * - 7
     - The sequencer's d_cosim model and its bridges are XSPICE devices, and ngspice lowers the truncation tolerance of the whole circuit from 7 to 1 for them, so every macro bench took about twice the time points that its analog nodes need.
     - medium
     - The wake, power, leakage and RBL margin benches set the tolerance back to 7 (``set xtrtol=7``), and the function and read access benches keep 1, each as its comparison run showed.
     - The simulation guide, section "Simulator settings", names the comparison run of each bench, and ``.ci/run`` prints each bench's time.

Review of the periphery change
------------------------------

These cases were worked by hand from the plan's figures and the kit's junction parameters. The same review's cases on the 10T variant are not entered here, because the variant is not built (row ``persist10t`` of ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - Wake at ss from the retention point. ``bl_on`` rises, and the control block on the rising periphery supply (VDDP) turns the precharge and the cross-coupled write pair on while the parks still hold the 48 bit lines at 0. About 5 mA flows through a 35 to 110 ohm switch and VDDP sits at 66 to 89 % of VDD, so a release that waits for 90 % never comes, READY rises anyway and the first read fails. A comparison of VDDP with VDD would also chatter on the first precharge.
     - high
     - One always-on release signal gates the parks, the precharge enable and the write pair's supply together. It rises after an always-on delay sized at ss, never from a comparison of VDDP with VDD. The delay is a chain of five inverters with 2 um channels on VDD from the sequencer's registered ``bl_on``, not a latch (fifth review, case 4).
     - The wake bench starts from the retention operating point at every corner and checks its first read. The release signal comes from the always-on delay and never from VDDP. Row ``sleep_wordlines`` holds every word line below 0.1 V in sleep and while VDDP falls and rises.
   * - 2
     - Two macros at 150 to 240 CPU minutes of benches each, with their faults and core configurations, need 350 to 530 CPU minutes, 44 to 66 minutes on 8 cores with perfect packing. The new periphery rows had no CPU estimate, and at ss VDDP would take milliseconds of simulated time to fall by leakage.
     - medium
     - Each configuration has a measured budget of at most 110 CPU minutes with its faults, and no run over 10 minutes. The periphery hazards run as phases of the wake transient, and an always-on pull-down ends the fall of VDDP within about 100 ns. The 10T variant joins ``signoff/`` only once the measured sum fits.
     - The CI time rows of ``signoff/pending`` (``ci_run_budget`` and ``persist10t``, and ``ci_time_30_min`` until ``make test`` took 28.1 minutes in the CI run of the commit "Run the function bench at a relative tolerance of 3e-3 with a 2 ns largest step, and judge the periphery switch fault on the sleep current row at the fast corner alone"), and the bench and fault times that ``.ci/run`` prints.

Fourth review
-------------

These cases came from a reading of the landed netlists, benches and documents.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The retention checks could not fail. Each cell's state was forced at time 0, and the checks looked at 10 ns (retention) or at time 0 (wake). At ss the sleeping array leaks about 6 pA, about 23 fA a cell, so a storage node without a second stable state would move by microvolts before it was looked at.
     - high
     - Each cell's state is checked where its holds cannot help it, with the holds released.
     - The retention bench's released-state check at every corner.
   * - 2
     - The core leakage deck released each hold to a zero conductance, so on a renamed net it would stop with a singular matrix rather than fail, as the leakage bench once did (third review, case 6).
     - medium
     - Each hold of the core leakage deck keeps 1e-18 S after its release, as in the leakage bench.
     - Bench ``core_leakage`` of ``signoff/persist8t_core.toml``.
   * - 3
     - The crossings record was silent on the control block and the row decoder. In a reduced deck the precharge order margin at ff, 1.98 V, 0 C was 64 ps.
     - medium
     - The function bench, whose precharge order the two blocks set, is run at ff, 1.98 V, 0 C and at ff, 1.62 V, 70 C.
     - The crossings record, from ``signoff sim`` runs of ``function`` at the commit "Keep only the cell comments that explain a hazard or an unusual size": order margin 78 ps and 121 ps, no bit error and no word line fault.
   * - 4
     - The datasheet named sf as the corner with the lowest retention level, but fs has it (0.911 V against 1.009 V at sf in the CI run of the commit "Add the timed model with its parameter bench, the sequencer bench and reset test, the stock flow of the sequencer, the wake_cycles_zero fault and the datasheet text").
     - low
     - The datasheet names fs for the lowest retention level and sf for the lowest hold margin, each with the run that gave it.
     - ``signoff sim`` runs of the retention bench without mismatch at fs and sf at the commit "Keep only the cell comments that explain a hazard or an unusual size" (0.9110 V and 1.0087 V), and the figure table of the CI run.
   * - 5
     - The documents gave two figures for the keeper fault at sf (-104.4 mV from a run before the RBL margin bench started from held states, and -53.9 mV).
     - low
     - Every document gives -53.9 mV from the CI run of the commit "Add the timed model with its parameter bench, the sequencer bench and reset test, the stock flow of the sequencer, the wake_cycles_zero fault and the datasheet text", and the 902.5 mV at ff names its own run.
     - ``[[fault]] keeper_missing`` against ``spec:rbl_margin_cold``, whose figure every CI run prints.
   * - 6
     - The row ``extracted_inner_names`` of ``signoff/pending`` did not say which probe names signoff maps to the extracted core, nor that the decks no longer run with ``--schematic``.
     - low
     - The row gives the rule, the error, and what the extracted netlist shows of each cell's flat nodes.
     - The extracted netlist of the core from the ``function`` runs of the crossings record, in which each cell's flat ``q`` and ``qb`` sit on its own write word line and write bit lines, and ``q`` drives its own read stack on its read word line and read bit line.
   * - 7
     - The macro's subcircuits, layout cells and sequencer module had generic names (``column``, ``header``, ``power_sequencer``), which can clash with cells of the same name in a design that places the macro.
     - low
     - Every subcircuit, layout cell and RTL module of the macro is named ``persist8t``, ``persist8t_core`` or ``persist_`` and a name, in the commit "Prefix every subcircuit, layout cell and RTL module of the macro with persist\_".
     - Every bench and the core's LVS stop on a name that no netlist defines. The ``function`` and ``retention`` runs at the commit "Keep only the cell comments that explain a hazard or an unusual size" ran on the renamed netlists, and the core extracted in them matched its schematic uniquely.
   * - 8
     - The README mixed the user guide with bench times, simulator settings and a second port table, which worded SLEEP and Q differently from the datasheet, and the reasons for the simulator settings stood in three documents.
     - low
     - The README is a short user guide. The simulation guide holds the bench times and every simulator setting with its runs, and the datasheet holds the one port table.
     - No test checks the documents. They were parsed with docutils without a warning when they were changed.
   * - 9
     - The cell netlists explained routine sizes at length, so the few comments that mark a hazard or an unusual size were hard to find.
     - low
     - Routine sizes lost their comments, and long channels, skews, orderings and sizes set by a corner or a budget kept a sentence, in the commit "Keep only the cell comments that explain a hazard or an unusual size". No device, size or connection changed, and the ``keeper_missing`` patch was rebuilt on the new column text.
     - The ``function`` and ``retention`` runs at that commit (crossings record and datasheet), and the core's LVS match in them.

Fifth review
------------

These cases came from a reading of the periphery change's benches and of the waveforms of the CI run of the commit "State the switch and release timing that the wake bench at ss gave, in place of estimates".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - The leakage bench's 100 ms sleep took steps of up to 1 ms. At tt one step of 117 us left VVDD at 0.930 V and cells 42 mV apart for the rest of the sleep, and the settle times printed at tt, ss and sf were wrong. No check looked at the cells after the entry.
     - high
     - The time grid bounds each step after the entry to about 12 % of the time since the entry, the sleep lasts 10 s so that ss settles within it, and the cell states are counted at the end of the sleep too (design failures, section "Cells lost in one long step of the leakage bench's sleep").
     - Row ``leakage_cell_states`` at every corner, ``tests/test_measure.py`` (cells closed at the end of the sleep, a VVDD that never settles), and the CI run of the commit "Halve the function bench's time steps at trtol 7 with the order margin in a short bench at trtol 1, give the wake bench a 10 ns step, keep the leakage bench's sleep steps short and its cells checked at the end of a 10 s sleep, and print the faults' run time".
   * - 2
     - The fault ``clamp_wire`` failed its row only because the leakage run gave no value: the settle measure found no VVDD net and no crossing, so the row's figure was never shown.
     - medium
     - The settle time comes from the post script, which gives 0 when VVDD starts within the band and leaves the figure out when the netlist has no VVDD.
     - ``[[fault]] clamp_wire`` (131,028 % retention leakage at ff in the CI run of the commit "Halve the function bench's time steps at trtol 7 with the order margin in a short bench at trtol 1, give the wake bench a 10 ns step, keep the leakage bench's sleep steps short and its cells checked at the end of a 10 s sleep, and print the faults' run time") and ``tests/test_measure.py``.
   * - 3
     - The wake droop through 1 ohm was the peak current times 1 ohm, not a simulation, so it left out the macro's own capacitance.
     - low
     - The wake bench feeds VDD and VDDA each through 1 ohm and reads the droop at the pins.
     - ``tests/test_measure.py`` (droop at the pins within the wake window) and ``signoff sim`` runs of the wake bench at ss and ff (2.78 mV and 5.25 mV).
   * - 4
     - The release delay on wake is a chain of inverters from the sequencer's registered ``bl_on``, not a latch in the always-on domain, so a glitch on ``bl_on`` would pass through it.
     - low
     - Not changed. ``bl_on`` comes from a flip-flop of the sequencer through a kit buffer and does not feed back from VDDP, so the release cannot chatter on VDDP, which is what the plan's review case 15 asks.
     - Not tested: no bench puts a glitch on ``bl_on``.


Review of the drawn-periphery plan
----------------------------------

One reviewer who had no part in the plan's section "The whole macro drawn" read the specification, the plan and the landed project and worked the cases by reading, without simulation. The plan was fixed and no limit was eased. The column and row tiles are drawn now; the corner block and the assembly follow, so the cases that belong to the assembly are covered only in part here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 20
     - The core taps the p-substrate with VSSA in every cell and the periphery's NMOS tap it with VSS. Magic extracts two grounds that tap one substrate as one net, so the drawn macro's LVS would short VSS to VSSA.
     - high
     - The core is to be drawn inside the kit's substrate-isolation marker, with capacitance-only extraction, and VSSA stays its own pin.
     - Not covered yet. The case belongs to the assembly, which is the next step. Each tile and the core are extracted and matched alone (LVS of ``signoff/persist8t_core.toml``, ``signoff/persist8t_column_tile.toml`` and ``signoff/persist8t_row_tile.toml``), where each holds one ground only.
   * - 21
     - The first floorplan put the sense inverter 15 to 20 um up the column and the Q isolation 40 um from its driver, an estimated 90 to 170 ps on a read access with 100 ps of headroom.
     - high
     - The column tile has the RBL precharge, keeper and sense inverter at the array edge and the Q isolation beside the Q driver, every column drawn the same way round. The read path's nets are budgeted from the tile's extraction against the schematic's estimates (datasheet, section "Layout").
     - Row ``read_access_switched`` at ss, 0 C on the extracted core and tiles (1.569 ns against 1.625 ns in the CI run of the commit "Share the plot layer set-up and the column tile's via stack with their first copies"), and the column tile's own row ``column_rbl_to_q`` at ss (0.517 ns against 0.8 ns). The first drawn tile missed the row (design failures, section "Read access on the first drawn column tile").
   * - 22
     - Listing the assembly as the macro's drawn leaf would hide the core's layout, float every hold and probe that moves into a drawn block, and leave the model's block decks on schematics without wire loads.
     - high
     - ``signoff/persist8t.toml`` lists the core, the column tile and the row tile as drawn leaves, and the decks include the levels above them. No deck holds or probes a node inside a tile, and the model's block decks run on the same extracted tiles.
     - The model rows and the sleep and leakage rows at every corner on the extracted tiles (model read access within 5.5 to 8.2 % of the transistors, macro sleep current 0.28 to 3.27 % of standby, in the CI run of the commit "Share the plot layer set-up and the column tile's via stack with their first copies"). The assembly's own analog configuration comes with the assembly.
   * - 23
     - About 3 mA of precharge current reaches the far column through some 75 um of VDDP rail from a switch in the corner, an estimated 4 to 10 mV more droop that a capacitance-only extraction never shows, against 6 mV left under the 5 % limit at ss, 70 C.
     - medium
     - A squares calculation of the drawn rails chose a 1 um metal3 VDDP rail in every column tile and leaves the column strip free of metal4 for a 5 um VDDP strap that the assembly drops onto it (datasheet, section "Layout").
     - Row ``periphery_droop`` at ss on the extracted tiles, which holds no rail resistance (4.59 % at 70 C in the CI run of the commit "Share the plot layer set-up and the column tile's via stack with their first copies"), with the calculation beside it. The far column's droop through the drawn strap belongs to the assembly and is not simulated yet.
   * - 24
     - The planted faults in blocks that get drawn patch schematics, so once the blocks are drawn they break only LVS and are no longer caught by their rows.
     - medium
     - ``keeper_missing`` is a patch of the column tile's script, with a build step that draws the tile again, and the new layout fault ``row_clamp_gate_on_wordline`` moves the RWL clamp's gate contact of the row tile onto the word line. ``switch_minimum_length`` and ``clamp_wire`` patch the periphery switch's schematic and the core's script, which are not redrawn by this step.
     - The faults stage of CI: ``keeper_missing`` on row ``rbl_margin_cold`` (-44.6 mV at sf in the CI run of the commit "Share the plot layer set-up and the column tile's via stack with their first copies") and ``row_clamp_gate_on_wordline`` on the row tile's ``row_rwl_level`` (88.8 % against at least 98 % in a ``signoff sim`` run at ss on a patched copy), each tried on a copy with ``signoff sim`` first.

Findings on the user documents
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 25
     - The pin tables promised Q at 0 until the first read, the 100 ns wake left out its 50 MHz clock, and reset read as a simulator matter.
     - medium
     - The README and datasheet state all three.
     - None, documents only.
