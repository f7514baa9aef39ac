Periphery in sleep
==================

In sleep the periphery is switched off, so the macro's sleep current falls with its array's. Control, the predecoders, the 16 row tiles and the 16 column tiles run from VDDP, a virtual supply behind a PMOS periphery switch from VDD. Only what must act in sleep stays on VDD: the sequencer's output cells, the drivers of the array header and of the periphery switch, and the drivers of the word-line clamps, the bit-line parks and the Q isolation devices. The clamps, parks and isolation devices themselves sit in the tiles as NMOS to VSS.

Domains
-------

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Domain
     - Supply
     - Contents
   * - Array
     - VVDD, from VDDA through the header
     - 256 bit cells (``persist8t_core``)
   * - Switched periphery
     - VDDP, from VDD through the periphery switch
     - ``persist_control``, ``persist_predecoder``, the row gates and drivers of 16 ``persist_row_tile``, the read and write circuits of 16 ``persist_column_tile``
   * - Always on
     - VDD
     - Sequencer output cells, ``persist_periphery_switch`` (switch and its driver), ``persist_always_on`` (release, clamp, park and isolation drivers, VDDP pull-down)
   * - Always-on gates in the tiles
     - none (NMOS to VSS)
     - The two word-line clamps of each row tile, and the three bit-line parks and the Q isolation device of each column tile. Their gates come from the always-on drivers, so they act whatever VDDP does.

Sequence
--------

Sleep entry is one falling edge of CLK with SLEEP = 1. At that edge the sequencer clears ``ready``, ``out_en``, ``hdr_on`` and ``bl_on``, and the word-line clamps close with ``bl_on``. The release signal falls after an entry delay of three long-channel inverters, so a write whose word line is still falling at the edge ends before the bit lines park. Then, without overlap, the precharge enable and the supply of the cross-coupled write pair turn off (``release_n`` rises), the parks turn on, the periphery switch opens and an NMOS pulls VDDP to VSS.

On wake the header and the periphery switch close at the first falling edge with SLEEP = 0. The release signal rises after a wake delay of five inverters with 2 um channels, which runs from VDD alone and never looks at VDDP. The clamps then open, the parks turn off, and only after the parks are off do precharge and the write pair turn on. READY rises after the sequencer's wake count, and the release delay must end well inside it.

While the release signal is low, nothing that the switched domain drives into the array can act, whatever VDDP does:

- every word line is held at VSS by its clamp, which the always-on domain drives;
- precharge is held off, because ``release_n`` is high and its pull-down in the precharge gate of ``persist_control`` keeps ``pre_n`` at VDDP, so each precharge PMOS has no gate drive;
- the write pair has no supply, because its header PMOS takes ``release_n`` as its gate;
- the write drivers and the read latch act only in an access cycle, and ``persist_control`` starts none while READY is low;
- each Q is held at 0 by its isolation device while ``out_en`` is low.

The wake bench measures this. It starts from the retention operating point at every corner, enters sleep in the cycle of a write with the clock stopped after the entry edge, and wakes twice. Row ``sleep_wordlines`` takes the highest of the 32 word lines from 1 ns after each entry edge until READY rises, through VDDP's fall and rise.

Periphery switch
----------------

The switch is one PMOS of 240 um in 48 fingers with L = 0.25 um. Its width sets the VDDP droop in the worst access cycle at ss, which must stay within 5 % of VDD (row ``periphery_droop``), so that read access keeps within 10 % of the 1.477 ns of the macro without the switch (row ``read_access_switched``). A first cut of 200 um gave a droop of 5.02 % at ss, 0 C (see the design failures).

Its channel was chosen from single-device operating points of each candidate on the kit's models at each corner (``benches/switch_devices.py``, gmin of 1e-18 S). The table gives the off leakage with VDD across the device and the on resistance at 50 mV, both for 1 um of width.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Device
     - Leakage at ff, pA/um
     - Leakage at fs, pA/um
     - Leakage at tt, pA/um
     - On resistance at ss, ohm um
     - On resistance at ff, ohm um
   * - One PMOS, L = 0.15 um
     - 19,100
     - 23,500
     - 108
     - 4,539
     - 2,199
   * - Two PMOS in series, L = 0.15 um
     - 314
     - 729
     - 0.68
     - 9,037
     - 4,362
   * - One PMOS, L = 0.25 um (chosen)
     - 0.40
     - 1.43
     - 0.011
     - 7,565
     - 3,679
   * - One PMOS, L = 0.3 um
     - 0.14
     - 0.13
     - 0.018
     - 8,749
     - 4,515
   * - One PMOS, L = 0.5 um
     - 0.53
     - 0.060
     - 0.131
     - 13,320
     - 7,647

The stacked pair has twice the on resistance of one minimum-length device and still leaks 780 times more than L = 0.25 um at ff. L = 0.25 um leaks about 97 pA at ff and 340 pA at fs over 240 um, a small part of the macro's sleep current (datasheet, section "Sleep current"). L = 0.3 um would leak three to ten times less there for 16 % more on resistance, so 280 um of it would be needed for the same droop. Every always-on PMOS that is off in sleep also has L = 0.25 um.

The macro's sleep current in the benches leaves out the sequencer's own logic, which is co-simulated through ``d_cosim`` and draws no current. By the kit's Liberty its 31 cells from the stock flow leak about 0.09 nA at tt, 25 C and 234 nA at ff, 100 C, 1.95 V, against the sleeping array's 0.16 nA at tt and 26.6 nA at ff, 70 C. At ff that is far more than the switch leaks. A transistor-level figure of the sequencer in sleep comes with the corner block, where its cells join the macro (datasheet, section "Sleep current").
