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

The retention deck runs two operating points and a DC butterfly sweep in one session. ``d_cosim`` can run its Icarus model only once a session, so the second analysis printed "mismatched XSPICE/co-simulator input counts" and ran with a dead sequencer, and signoff rejects the log. The sequencer's XSPICE part is now a subcircuit of its own (``power_sequencer_xspice``), and the retention deck includes a stand-in that holds its four outputs at 0, the value that ``d_cosim`` gives at an operating point. The wake deck keeps the co-simulated sequencer and prints the header gate and VVDD at its starting operating point, so row ``retention_header_gate`` is judged there.

Butterfly sweep through the whole macro
---------------------------------------

The butterfly half-cells share the retention deck with the macro, so every point of the DC sweep solves the whole macro again. At gmin of 1e-16 S the picoampere nodes of the sleeping array took about ten Newton iterations a point, and a 2 mV sweep ran for over an hour with the default sparse solver. The sweep now runs at the default gmin (the array state plays no part in the butterfly), in 5 mV steps, and every bench uses the KLU solver, which loaded and solved the macro about three times faster in a trial operating point (28 s against 100 s at tt).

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

The wake and leakage decks now start from these held states. The retention deck still uses node sets for its operating points and its SNM samples still start from a metastable array at some corners; moving it to the initial operating point of a short transient with the same held states is the next step.

Butterfly ramp rejected at the slow corner
------------------------------------------

The butterfly is swept as a 1 us ramp. At ss the output of each half cell first rises by about 0.13 mV as the input starts to move, through the gate-drain capacitance, and the SNM measurement rejects a transfer curve that rises by more than 0.1 mV, so 29 of the 30 samples at ss gave no figure in the CI run. The rejection guards against a garbled sweep and stays. The fix is a slower ramp, which scales the coupled rise down with the slope, and is not made yet.
