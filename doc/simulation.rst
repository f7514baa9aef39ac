Simulation
==========

Every figure of persist8t comes from a bench that ``signoff`` runs at the corners of its row. A bench is a short ngspice deck in ``benches/``, or a command that runs several decks or a logic tool. Every transistor bench of the macro simulates the core and the column and row tiles extracted from their layouts, inside the schematic levels above them (control, the predecoders, the always-on cells and the periphery switch), with the power sequencer co-simulated in Icarus through ``d_cosim``. The write margin and the butterfly of the retention bench are the exceptions, because they simulate the schematic cell alone.

Benches
-------

Every deck includes the macro fixture ``benches/macro.sp``, which holds the macro, its ground and load supplies and the output loads, and one of two files with the VDD and VDDA sources: ideal sources in every deck but the wake bench, which feeds both through 1 ohm with no decoupling so that it gives the droop at the pins on wake. With the resistors the wake bench at ss gave its first correct read after 69.050 ns against 69.053 ns with ideal sources, and at ff a droop of 5.25 mV at 5.40 mA of inrush (``signoff sim`` runs). ``make`` generates the stimuli and the held cell states from cycle lists with ``benches/gen_decks.py`` and writes them to ``build/benches/``. Each deck keeps its measurement in its own ``.control`` block or in a post script built on ``benches/measure.py``.

Each drawn tile has a configuration of its own with one short bench on the extracted tile alone. ``benches/column_read.sp`` reads a stored 1 through 16 schematic cells and the core's extracted RBL wire (17.6 fF) and times RBL at half supply to Q at half supply into a kit inverter and 10 fF. ``benches/row_rise.sp`` and ``benches/row_level.sp`` drive one word of 16 cells with the core's extracted word line wire (15.3 fF and 19.2 fF) and give the word lines' rise to 90 % and their levels at the end of each phase. The levels have a deck of their own, so that a word line that never reaches 90 % still gives its level.

The decks reach the cells by the extracted core's flat node names (``xdut.xcore.xr0_xc0_q``). Those names exist only in the extracted netlist, so the macro benches do not run with ``--schematic``.

The function bench writes and reads the checkerboard and its inverse at trtol 7 for its bit errors and word line faults. The precharge order margin moves with the truncation tolerance, so it comes from the order bench, which runs at trtol 1 and holds only the cycles where the function runs found the least margin: after the wake, a write of word 15, a read of word 0, reads of words 14 and 15, and a write of word 0 (section "Truncation tolerance").

The retention bench is a command (``benches/retention.py``) that runs two decks in each sample. The first takes the retention level from the operating point of the whole macro asleep, with every cell held in its state. It then releases the holds for a quiet transient of 100 s with no step limit, and counts the cells whose nodes end less than half of VVDD apart or still move by 10 mV in its second half. A mismatch sample counts the cell states at the held operating point alone, because row ``retention_cell_states`` is judged on the run without mismatch. The second sweeps the butterfly of the two half cells alone at that level in 1 mV steps.

Sequencer testbenches and flow
------------------------------

``tests/sequencer_tb.sv`` is a self-checking testbench around the timed model with the RTL sequencer inside. It checks the following cases:

- sleep entry on one falling edge, with all four sequencer outputs together;
- READY on exactly the second falling edge after the header turns on, against the testbench's own count rather than the sequencer's parameter;
- SLEEP dropped and raised again during the count, and a reset during wake;
- a write in the cycle that enters sleep, and a read issued while SLEEP is 1, which the model flags;
- a clock stopped in sleep and before the entry edge.

``tests/sequencer_reset_tb.sv`` counts every sequencer output that is unknown after reset. It applies reset at power-up with CLK and SLEEP unknown, low, high or toggling, and in each state with the clock running or stopped. ``benches/sequencer.sh`` runs both testbenches in Icarus as the bench ``sequencer`` and prints ``failures`` and ``reset_unknowns``. Note that an asynchronous reset held low from time zero without an edge leaves the outputs unknown in Icarus until the first falling clock edge. The reset test therefore applies reset as an edge. RST_N held low across a falling edge of CLK, as the datasheet asks at power-up, also clears them.

``flow/run_flow.sh`` takes the sequencer through the kit's stock OpenROAD flow on sky130hd, from synthesis to the finished layout, in a run folder outside the sources. It then times the routed layout with OpenSTA at the slow corner (ss, 100 C, 1.60 V, max RC) and the fast corner (ff, -40 C, 1.95 V, min RC), one at a time, with a 5 % derate, and prints the router's violations and the setup and hold slack. The flow's ``make lvs`` target fails as installed, so the script leaves it out, and the sequencer's layout gets no LVS check.

Running a bench
---------------

While you design, run one bench at one corner, for example:

.. code-block:: sh

   signoff sim signoff/persist8t.toml function --corner tt

A whole-macro run peaks at about 2.7 GB (2.72 GB in a ``signoff sim`` run of the function bench at tt on the extracted tiles), and nine at once on 23 GB were killed for want of memory. ``make test`` therefore runs one a core, at most eight at once, and only as many as leave 3 GB of available memory to each after 2 GB for the core's and the tiles' configurations, which run beside them, one job each (their benches peak at 1.6 GB and 0.15 GB). On a machine with 8 cores and 23 GB that is seven macro runs at once. ``benches/bench_times.py`` prints the largest peak of each bench's runs. Each configuration's output goes to ``build/logs/`` and is printed once all have ended.

The Makefile sets ``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``, which puts ngspice's device data on transparent huge pages. Beside two other runs, a leakage run took 114 s with it and 130 s without, with the same figures.

Bench times
-----------

After ``make test``, ``.ci/run`` prints the run time of every bench and planted fault with ``benches/bench_times.py``. Each time is the sum of the runs' times, taken from their deck and log file times with eight runs at once on 8 cores (seven since the seventh run below, which sizes the runs by memory). It is therefore close to the CPU time of the runs, but includes the slowdown that the runs cause one another. Every CI run below is a ``.ci/run`` on a clean clone on 8 cores. For the first of them the faults' times were taken from the same file times in the faults' run folders, because the script printed no fault times then.

.. list-table:: CI runs, with times in run-minutes unless marked
   :header-rows: 1

   * - Run
     - Commit
     - Decks
     - ``make test``, s
     - Benches
     - Faults
     - Core's configuration
     - In all
     - Longest run, minutes
   * - First
     - "State the switch and release timing that the wake bench at ss gave, in place of estimates"
     - Before the changes to the function, wake and leakage benches
     - 3265
     - 229.3
     - 42.0
     - 1.4
     - 272.8
     - about 21 (function)
   * - Second
     - "Halve the function bench's time steps at trtol 7 with the order margin in a short bench at trtol 1, give the wake bench a 10 ns step, keep the leakage bench's sleep steps short and its cells checked at the end of a 10 s sleep, and print the faults' run time"
     - Function bench at trtol 7 with the order margin in the order bench, wake bench with a 10 ns step, and leakage bench with a sine in place of a breakpoint every nanosecond before the entry and a 10 s sleep after it
     - 2245
     - 165.9
     - 29.3
     - 1.3
     - 196.5
     - 10.1 (function)
   * - Third
     - "Keep the wake bench's largest step at 1 ns, because at 10 ns with the 1 ohm supplies cells flipped within one step with nothing driving them"
     - The second's, with the wake bench back at a 1 ns step and fed through 1 ohm
     - 1977
     - 157.8
     - 24.3
     - 1.5
     - 183.6
     - 9.3
   * - Fourth
     - "Run the function bench at a relative tolerance of 3e-3 with a 2 ns largest step, and judge the periphery switch fault on the sleep current row at the fast corner alone"
     - The third's, with the function bench at a relative tolerance of 3e-3 and a 2 ns step, and the switch fault judged at ff alone
     - 1687
     - 189.6
     - 10.2
     - 1.6
     - 201.4
     - 9.4 (function at ff)
   * - Fifth
     - "State that the other benches and faults alone took 150 to 159 run-minutes, over the budget"
     - The fourth's
     - 1271
     - 138.7
     - 9.3
     - 1.3
     - 149.3
     - 6.9 (function at ff)
   * - Sixth
     - "Give the CI run of the same decks that took 21.2 minutes and 149.3 run-minutes, and the budget analysis with both runs"
     - The fourth's
     - 1555
     - 183.4 with the faults
     -
     - 1.3
     - 184.7
     - 8.1
   * - Seventh
     - "Share the plot layer set-up and the column tile's via stack with their first copies"
     - The fourth's, on the extracted column and row tiles, with seven runs at once
     - 1754
     - 172.1
     - 10.3
     - 1.4, and 0.3 for the tiles'
     - 184.1
     - 8.2 (function)
   * - Eighth
     - "Give the CI run on the extracted tiles, judge the row tile's fault on the word line level in a deck of its own, and take the model's defaults from the extracted tiles"
     - The seventh's, with the row tile's level in a deck of its own
     - 1913
     - 164.1
     - 11.9
     - 1.2, and 0.5 for the tiles'
     - 177.7
     - 7.3 (function)

The changes of the second run are recorded in the design failures, section "CPU time of the sign-off". The fourth run gave the same figures as the third, because only the function bench's settings and the switch fault's row changed, and the function bench's bit errors and word line faults stayed at 0. The fifth and sixth runs gave the fourth's figures again. Before the periphery switch, earlier CI runs took 29.6 and 31.0 minutes of ``make test`` without the model, sequencer and flow benches, and 35.1, 31.9 and 32.8 minutes with them. In the third to sixth runs ``make test`` took 21.2 to 33.0 minutes. From the fourth run on it stayed within the specification's 30-minute aim, which stood in ``signoff/pending`` (``ci_time_30_min``) until then.

.. list-table:: Run-minutes of each bench in three CI runs
   :header-rows: 1

   * - Bench
     - Runs
     - First run
     - Second run
     - Fourth run
     - Longest run in the second, minutes
     - Longest run in the fourth, minutes
   * - function
     - 5
     - 101.9
     - 48.3
     - 43.7
     - 10.1
     - 9.4
   * - retention
     - 155
     - 39.1
     - 34.8
     - 40.6
     - 0.4
     - 0.4
   * - wake
     - 5
     - 28.2
     - 23.6
     - 34.4
     - 4.7
     - 7.1
   * - model
     - 5
     - 17.3
     - 15.9
     - 19.1
     - 3.3
     - 4.0
   * - leakage
     - 5
     - 23.2
     - 12.9
     - 15.7
     - 2.7
     - 3.5
   * - order
     - 5
     -
     - 12.3
     - 14.2
     - 2.6
     - 3.0
   * - read_access
     - 2
     - 10.4
     - 9.5
     - 11.8
     - 4.8
     - 5.9
   * - power
     - 1
     - 4.2
     - 3.9
     - 4.7
     - 3.9
     - 4.7
   * - rbl_margin
     - 2
     - 3.8
     - 3.5
     - 4.0
     - 1.8
     - 2.0
   * - flow
     - 1
     - 1.1
     - 1.0
     - 1.2
     - 1.0
     - 1.2
   * - write_margin
     - 5
     - 0.1
     - 0.1
     - 0.1
     - 0.0
     - 0.0
   * - sequencer
     - 1
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - Benches of ``signoff/persist8t.toml``
     -
     - 229.3
     - 165.9
     - 189.6
     -
     -
   * - Fault switch_minimum_length: leakage at every corner, at ff alone in the fourth
     - 5 (1 in the fourth)
     - 32.7
     - 21.6
     - 2.6
     - 6.7
     - 2.6
   * - Fault clamp_wire: leakage at ff
     - 1
     - 4.9
     - 2.8
     - 2.7
     - 2.8
     - 2.7
   * - Fault clamp_wire_model: model at ff
     - 1
     - 2.8
     - 3.1
     - 3.1
     - 3.1
     - 3.1
   * - Fault keeper_missing: rbl_margin at sf
     - 1
     - 1.6
     - 1.7
     - 1.8
     - 1.7
     - 1.8
   * - Fault wake_cycles_zero: sequencer
     - 1
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - Faults of ``signoff/persist8t.toml``
     -
     - 42.0
     - 29.3
     - 10.2
     -
     -
   * - core_leakage (core configuration)
     - 1
     - 1.4
     - 1.3
     - 1.6
     - 1.3
     - 1.6
   * - All configurations with their faults
     -
     - 272.8
     - 196.5
     - 201.4
     -
     -

The retention and model benches also print the CPU time of their ngspice runs: 33.5 and 15.7 CPU minutes in the second run, against 34.8 and 15.9 run-minutes, and 39.0 and 18.9 CPU minutes in the fourth, against 40.6 and 19.1. Of the runs that the table leaves out, the third gave function 44.4, retention 32.4, wake 25.5, model 15.2, leakage 12.2 and order 11.6 run-minutes, the fifth gave function 32.8, retention 28.8, wake 25.1, model 13.8, leakage 11.6, order 10.8 and read access 8.5, and the sixth gave function 37.4, retention 35.0 and wake 32.7.

The sum moves by up to about 30 % from one CI run to the next with the same decks, so it does not measure a change smaller than that. In the fourth run the function bench took 15 % fewer Newton iterations than in the third, and its five runs took 8.1 to 9.4 minutes. The switch fault needed one leakage run instead of five, so the faults took 193 s of the run's wall time against about 10 minutes before. Yet the sum rose from 183.6 to 201.4 run-minutes, because the nine benches that did not change took 145.7 run-minutes against 113.2, 29 % more, and 8 to 35 % longer a run (retention 40.6 against 32.4, wake 34.4 against 25.5, model 19.1 against 15.2). The retention bench's own ngspice CPU time rose from 33.5 minutes in the second run to 39.0 in the fourth with the same decks, and it was 10.5 s a sample in the fifth against 14.9 s in the fourth. A run's time therefore depends on what shares the machine with it.

The second run needed 28 % fewer run-minutes than the first, the third 33 % fewer and the fifth 45 % fewer, not half. The budget of 110 run-minutes a configuration with its faults is not met (``signoff/pending``, row ``ci_run_budget``). In the sixth run ``signoff/persist8t.toml`` with its faults took 183.4 run-minutes. In the fourth to sixth runs no single run took more than 10 minutes, the budget's limit for one run. The function runs are bound by their own device evaluation, since a Newton iteration of the whole macro evaluates about 2,600 kit transistors. The retention bench's 155 runs are bound by the netlist's expansion, about 11 s of each run's 15 s. The design failures, section "CPU time of the sign-off", give the attempts and why the present benches can't reach the budget.

On a machine with fewer than eight cores, ``make test`` runs one simulation a core (``JOBS``). On 2 cores the fifth and fourth runs' 149.3 and 201.4 run-minutes would take about 75 to 101 minutes, and the seventh run's 184.1 about 92 minutes, plus a few minutes of layout, tests and flow, within CI's 120 minutes. That is an estimate from the run-minutes, not a run. The seventh run's largest peak resident size of a run was 2.7 GB (every whole-macro bench), the core's bench 1.6 GB and each tile's 0.2 GB or less, as ``benches/bench_times.py`` printed them.

Simulator settings
------------------

The benches depart from ngspice's defaults in the settings below, and each is given here with the runs that set it. A setting that shortens a run was kept only where the bench's figure held. The tolerances ``abstol`` and ``vntol``, the trapezoidal integration and the iteration limits stay at their defaults, and so does ``reltol`` except in the function bench. Trials of gear integration and of higher iteration limits on the function bench are recorded in the design failures, section "CI time of the function bench".

Solver
~~~~~~

Every bench of ``signoff/persist8t.toml`` uses the KLU sparse solver (``options = "klu"``), which loaded and solved the macro about three times faster than the default solver (design failures, section "Butterfly sweep through the whole macro").

Largest time step
~~~~~~~~~~~~~~~~~

The transient benches of the macro limit the internal step to 1 ns, except the function bench (2 ns, section "Relative tolerance") and the RBL margin and leakage benches (below). Against a 100 ps limit, read access at ss moved by 0.2 % (1.4766 ns against 1.4800 ns at 0 C) and power at tt by 0.02 % (0.16098 mW against 0.16102 mW), in ``signoff sim`` runs on the extracted core. On the first cut of the macro the 1 ns limit brought the function bench at tt from 13.7 to 8.7 minutes and the wake bench at ss from 15.3 to 8.0 minutes, with the same figures. A looser limit gave no shorter function run, because the clock and data edges set the steps there. In plain ``ngspice -b`` runs at tt of the deck that signoff wrote for the CI run of the commit "State which runs the bypass and trtol comments of the wake and power decks come from", a limit of 2 ns and 5 ns gave 15,406 and 15,324 time points and took 1294 and 1310 s, against 15,719 time points at 1 ns. At trtol 7 and a relative tolerance of 2e-3, a 2 ns limit at tt gave 5740 time points and 26,379 iterations against 6133 and 27,544 at 1 ns.

The RBL margin bench allows a step of 1 us, because its 1 ms high phase has no events and its clock edges are breakpoints.

The wake bench keeps the 1 ns limit. A 10 ns limit cut its time points from 3,949 to 2,777 at ss with every figure within 1.4 %, and it ran so in one CI run. Once the bench fed VDD and VDDA through 1 ohm, the run at tt with the 10 ns limit flipped 12 cells of the two words written before the sleep entry, each within one step of about 0.8 ns during the wake, while every word line was clamped at 0 V, the bit lines were parked and nothing drove the cells. With the 1 ns limit the same deck kept every cell (``signoff sim`` runs at tt; design failures, section "CPU time of the sign-off").

The leakage bench allows a step of 100 ms, because its last phase sleeps for 10 s. Before the entry, a 100 MHz sine on 1 pF that ends 10 ns after the entry holds the steps near 1 ns through its truncation error, and a source that drives nothing sets a time point every nanosecond in the two current windows and 20 points a decade after the entry (design failures, sections "Leakage bench with a 100 ms sleep", "Cells lost in one long step of the leakage bench's sleep" and "CPU time of the sign-off").

Truncation tolerance
~~~~~~~~~~~~~~~~~~~~

ngspice lowers the truncation tolerance ``trtol`` from 7 to 1 for the whole circuit when it holds an XSPICE device, here the sequencer's ``d_cosim`` model and its bridges. A bench sets it back to 7 (``set xtrtol=7``) where its figure moved by less than 1 % in the comparison below, and keeps 1 elsewhere. The model bench's short read keeps 1, as the read access bench does.

.. list-table:: Figures at trtol 1 and at a looser tolerance
   :header-rows: 1

   * - Bench
     - Kept
     - Figure
     - At 1
     - Looser
     - Run
   * - wake
     - 7
     - First correct read after wake, ss
     - 68.969 ns
     - 69.000 ns at 7
     - ``signoff sim`` at ss, with an earlier stimulus that rewrote and read back all 16 words after the second sleep
   * - power
     - 7
     - Power, tt
     - 0.16098 mW
     - 0.16195 mW at 7
     - ``signoff sim`` at tt
   * - leakage
     - 7
     - Retention over standby leakage, ff
     - 5.27709 %
     - 5.27705 % at 7
     - ``signoff sim`` at ff
   * - rbl_margin
     - 7
     - RBL margin, ff
     - 921.274 mV
     - 921.274 mV at 7
     - ``signoff sim`` at ff
   * - function (before the order bench)
     - 1
     - Precharge order margin, tt
     - 0.1209 ns
     - 0.1197 ns at 2, 0.1186 ns at 3, 0.1106 ns at 7
     - Plain ``ngspice -b`` runs at tt of the deck that signoff wrote for the CI run of the commit "State which runs the bypass and trtol comments of the wake and power decks come from" (1321 s at 1, and 1159, 1014 and 635 s looser)
   * - function
     - 7
     - Bit errors and word line faults, tt
     - 0 and 0 (CI run of the commit "State the switch and release timing that the wake bench at ss gave, in place of estimates", 12,005 rows)
     - 0 and 0 at 7 (6,602 rows, 7,802 time points)
     - ``signoff sim`` at tt, 729 s beside four other runs
   * - order
     - 1
     - Precharge order margin, tt
     - 0.1213 ns in the function bench at 1 (same CI run)
     - 0.1101 ns in the function bench at 7; the order bench at 1 gave 0.1200 ns
     - ``signoff sim`` at tt, 187 s beside four other runs
   * - read_access
     - 1
     - Read access, ss, 0 C
     - 1.4766 ns
     - 1.5139 ns at 7
     - ``signoff sim`` at ss

Every ``signoff sim`` run above simulated the extracted core.

Relative tolerance
~~~~~~~~~~~~~~~~~~

The function bench alone runs at a relative tolerance of 3e-3 instead of 1e-3, with a largest step of 2 ns instead of 1 ns, because its figures are bit errors and word line faults. Both stayed at 0 at tt and at sf, with 23,333 Newton iterations over 4830 time points at tt, against 27,544 over 6133 at 2e-3 and 1 ns, and 34,035 over 7802 at 1e-3 and 1 ns (``signoff sim`` runs at tt and sf, design failures, section "CPU time of the sign-off"). The wake bench keeps 1e-3: at 2e-3 its run at ss read 6 bit errors after the sleep, and its highest word line in sleep at tt moved from 25.5 to 19.0 mV.

Device bypass
~~~~~~~~~~~~~

The function, order, wake and power benches skip the evaluation of a transistor whose voltages have not moved beyond the tolerances (``option bypass=1``). The other benches run without it.

.. list-table:: Figures without and with device bypass
   :header-rows: 1

   * - Bench
     - Figure
     - Without
     - With
     - Run
   * - function
     - Precharge order margin, tt
     - 0.120944 ns
     - 0.120923 ns
     - Plain ``ngspice -b`` runs at tt of the same deck, each beside one other run (1300 s without, 1142 s with)
   * - wake
     - First correct read after wake, ss
     - 69.013 ns
     - 69.013 ns
     - ``signoff sim`` at ss
   * - power
     - Power, tt
     - 0.16195 mW
     - 0.16160 mW
     - ``signoff sim`` at tt, in the same run that dropped the two write and read pairs after the measured window, so the change includes both

Note that the plain function run was shorter with bypass, but the CI run with it was no shorter.

Minimum conductance
~~~~~~~~~~~~~~~~~~~

The decks that simulate the sleeping array (the retention level deck, the wake, leakage and core leakage decks, and the model's core deck) set gmin to 1e-16 S. The array leaks only picoamperes at the cold corners, so the default of 1e-12 S would carry more current than the array, and 1e-15 S still moved the retention level at ss by more than row ``retention_gmin`` allows. The runs that set the value are recorded in the design failures, section "Cold leakage still biased at gmin of 1e-15 S". Row ``retention_gmin`` checks the value at every corner against a second operating point at 1e-17 S. In the CI run of the commit "Add the timed model with its parameter bench, the sequencer bench and reset test, the stock flow of the sequencer, the wake_cycles_zero fault and the datasheet text" the largest shift was 1.98 mV, at ss, against the limit of 5 mV.

The half-cell decks (the butterfly of the retention bench, and the model bench's hold and cell decks) set gmin to 1e-15 S. They hold no sleeping array, and no run that compares this value with another was recorded.

Retention operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~

Both operating points of the retention level deck go straight to gmin stepping (``noopiter``), because plain Newton never reached them in 100 iterations. Going straight there gave the same level with about a quarter fewer iterations. The figures of that comparison were not kept.

``reltol`` stays at its default of 1e-3 in the benches that simulate the sleeping array. A value of 1e-4, tried to bring the retention level below the solver's voltage tolerance of about 1.2 mV, made gmin stepping and source stepping fail at ss, and the fallback to a transient operating point had not finished after 10 minutes. Row ``retention_gmin`` therefore carries up to about 2 mV of solver tolerance within its limit.

Row ``retention_gmin`` is judged on the run without mismatch at each corner. A mismatch sample of the retention bench therefore leaves out the level deck's second operating point at 1e-17 S, which is a third of that deck's time.

Shortened stimuli
~~~~~~~~~~~~~~~~~

The wake bench rewrites two words before its second sleep, the second of them in the cycle that enters sleep, and reads three words back. The RBL margin bench starts from held cell states instead of 16 writes, which gave the same margins (921.27 mV at ff, 899.63 mV at sf).
