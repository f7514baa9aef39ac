Crossings of the supply and temperature ranges
==============================================

CI judges persist8t at the five corners of its configuration (tt, ss, ff, sf and fs). The persist8t specification asks, before the corners count as closed, that the shortest testbench of each block is also run once where its ranges cross (supply 1.62 to 1.98 V, 0 to 70 C), and that a block that stops working or misses a row there is recorded. These runs are made with ``signoff sim`` outside CI, so you repeat them by hand after a change to the block that a bench stands for.

Every figure below comes from the command in its row. Except in ``write_margin``, each run simulates the schematic periphery (column, control, row decoder and the top netlist with its estimated ``cw_*`` wire loads) around the core extracted from its layout. ``write_margin`` simulates the half cell schematic alone, and the hold SNM of ``retention`` is a butterfly of the half cell schematics at the level that the macro run gives.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Models
     - Supply
     - Temperature
     - Options of ``signoff sim``
   * - Fast and hot at low supply
     - ff
     - 1.62 V
     - 70 C
     - ``--corner ff --at vdd=1.62`` (``read_access`` adds ``--at temp=70``)
   * - sf hot
     - sf
     - 1.62 V
     - 70 C
     - ``--corner sf --at temp=70``
   * - fs cold
     - fs
     - 1.62 V
     - 0 C
     - ``--corner fs --at temp=0``
   * - Fast and cold at high supply
     - ff
     - 1.98 V
     - 0 C
     - ``--corner ff --at temp=0``
   * - Slow and cold
     - ss
     - 1.62 V
     - 0 C
     - none
   * - Wire loads against the transistors
     - ss and ff
     - 1.62 V and 1.98 V
     - corner's own
     - ``--corner ss`` or ``--corner ff`` with the wire loads scaled

The slow and cold crossing is the ss corner of the persist8t configuration on transistors, which CI runs for every row, so it needs no run of its own.

``read_access`` runs at 0 C and at 70 C unless ``--at temp=`` fixes one, so the temperature is fixed at the first three crossings. At ss it keeps both temperatures of its row.

For the wire-load crossing, every estimated ``cw_*`` capacitor of the periphery (in ``cells/persist_column.sp``, ``cells/persist_control.sp`` and ``cells/persist_row_decoder.sp`` as they stood then, and the four that ``cells/gen_top.py`` writes into ``cells/persist8t.sp``; the column and row tiles have since lost theirs to extraction) is scaled by 0.8 for the ss run and by 1.2 for the ff runs, and ``make cells/persist8t.sp`` regenerates the top netlist. The core's wires come from its extraction and are not scaled. ``signoff sim`` copies the netlists into each run's folder while it sets the run up, so you can check the scaled values in ``run.sp`` and ``cells.spice`` there. Restore the committed netlists with ``git checkout`` and ``make`` afterwards, because this edit is never committed.

Results
-------

Every command is run from the project's root after ``make``. A bench run outside its row's corner may print "not judged" or judge the row anyway, so each figure is compared with its limit by hand.

.. list-table::
   :header-rows: 1
   :widths: 10 12 34 24 12 8

   * - Bench
     - Crossing
     - Command
     - Figures
     - Limit
     - Result
   * - ``write_margin``
     - Fast and hot at low supply
     - ``signoff sim signoff/persist8t.toml write_margin --corner ff --at vdd=1.62 --out build/signoff/cross_write_margin_ff_1v62``
     - ``margin_mv`` = 628.6 mV (half cell schematic)
     - at least 100 mV
     - met
   * - ``retention``
     - Fast and hot at low supply
     - ``signoff sim signoff/persist8t.toml retention --samples 0 --corner ff --at vdd=1.62 --out build/signoff/cross_retention_ff_1v62``
     - ``snm_mv`` = 405.2 mV, ``vret_v`` = 0.9718 V, ``cell_state_failures`` = 0 (schematic periphery, extracted core)
     - hold SNM at least 60 mV, no cell-state failure
     - met
   * - ``leakage``
     - Fast and hot at low supply
     - ``signoff sim signoff/persist8t.toml leakage --corner ff --at vdd=1.62 --out build/signoff/cross_leakage_ff_1v62``
     - ``ratio_pct`` = 5.418 %, ``vret_v`` = 0.9718 V, ``cell_state_failures`` = 0 (schematic periphery, extracted core)
     - at most 40 %, no cell-state failure
     - met
   * - ``rbl_margin``
     - Fast and hot at low supply
     - ``signoff sim signoff/persist8t.toml rbl_margin --corner ff --at vdd=1.62 --out build/signoff/cross_rbl_margin_ff_1v62``
     - ``margin_mv`` = 751.9 mV (schematic periphery, extracted core)
     - at least 100 mV
     - met
   * - ``read_access``
     - Fast and hot at low supply
     - ``signoff sim signoff/persist8t.toml read_access --corner ff --at vdd=1.62 --at temp=70 --out build/signoff/cross_read_access_ff_1v62``
     - ``access_ns`` = 0.9758 ns (schematic periphery, extracted core)
     - at most 5 ns
     - met
   * - ``write_margin``
     - sf hot
     - ``signoff sim signoff/persist8t.toml write_margin --corner sf --at temp=70 --out build/signoff/cross_write_margin_sf_70c``
     - ``margin_mv`` = 741.5 mV (half cell schematic)
     - at least 100 mV
     - met
   * - ``retention``
     - sf hot
     - ``signoff sim signoff/persist8t.toml retention --samples 0 --corner sf --at temp=70 --out build/signoff/cross_retention_sf_70c``
     - ``snm_mv`` = 327 mV, ``vret_v`` = 0.9559 V, ``cell_state_failures`` = 0 (schematic periphery, extracted core)
     - hold SNM at least 60 mV, no cell-state failure
     - met
   * - ``leakage``
     - sf hot
     - ``signoff sim signoff/persist8t.toml leakage --corner sf --at temp=70 --out build/signoff/cross_leakage_sf_70c``
     - ``ratio_pct`` = 31.22 %, ``vret_v`` = 0.9559 V, ``cell_state_failures`` = 0 (schematic periphery, extracted core)
     - at most 40 %, no cell-state failure
     - met
   * - ``rbl_margin``
     - sf hot
     - ``signoff sim signoff/persist8t.toml rbl_margin --corner sf --at temp=70 --out build/signoff/cross_rbl_margin_sf_70c``
     - ``margin_mv`` = 846.6 mV (schematic periphery, extracted core)
     - at least 100 mV
     - met
   * - ``read_access``
     - sf hot
     - ``signoff sim signoff/persist8t.toml read_access --corner sf --at temp=70 --out build/signoff/cross_read_access_sf_70c``
     - ``access_ns`` = 1.144 ns (schematic periphery, extracted core)
     - at most 5 ns
     - met
   * - ``write_margin``
     - fs cold
     - ``signoff sim signoff/persist8t.toml write_margin --corner fs --at temp=0 --out build/signoff/cross_write_margin_fs_0c``
     - ``margin_mv`` = 447.6 mV (half cell schematic)
     - at least 100 mV
     - met
   * - ``retention``
     - fs cold
     - ``signoff sim signoff/persist8t.toml retention --samples 0 --corner fs --at temp=0 --out build/signoff/cross_retention_fs_0c``
     - ``snm_mv`` = 365.8 mV, ``vret_v`` = 0.9997 V, ``cell_state_failures`` = 0 (schematic periphery, extracted core)
     - hold SNM at least 60 mV, no cell-state failure
     - met
   * - ``leakage``
     - fs cold
     - ``signoff sim signoff/persist8t.toml leakage --corner fs --at temp=0 --out build/signoff/cross_leakage_fs_0c``
     - ``ratio_pct`` = 3.603 %, ``vret_v`` = 0.9997 V, ``cell_state_failures`` = 0 (schematic periphery, extracted core)
     - at most 40 %, no cell-state failure
     - met
   * - ``rbl_margin``
     - fs cold
     - ``signoff sim signoff/persist8t.toml rbl_margin --corner fs --at temp=0 --out build/signoff/cross_rbl_margin_fs_0c``
     - ``margin_mv`` = 713.1 mV (schematic periphery, extracted core)
     - at least 100 mV
     - met
   * - ``read_access``
     - fs cold
     - ``signoff sim signoff/persist8t.toml read_access --corner fs --at temp=0 --out build/signoff/cross_read_access_fs_0c``
     - ``access_ns`` = 1.249 ns (schematic periphery, extracted core)
     - at most 5 ns
     - met
   * - ``function``
     - Fast and hot at low supply
     - ``signoff sim signoff/persist8t.toml function --corner ff --at vdd=1.62 --out build/signoff/cross_function_ff_1v62``
     - ``order_margin_ns`` = 0.1210 ns, ``bit_errors`` = 0, ``wordline_faults`` = 0 (schematic periphery, extracted core)
     - order margin at least 0 ns, no bit error, no word line fault
     - met
   * - ``function``
     - Fast and cold at high supply
     - ``signoff sim signoff/persist8t.toml function --corner ff --at temp=0 --out build/signoff/cross_function_ff_0c``
     - ``order_margin_ns`` = 0.07826 ns, ``bit_errors`` = 0, ``wordline_faults`` = 0 (schematic periphery, extracted core)
     - order margin at least 0 ns, no bit error, no word line fault
     - met
   * - ``read_access``
     - Wire loads 0.8 at ss
     - ``signoff sim signoff/persist8t.toml read_access --corner ss --out build/signoff/cross_wires08_read_access_ss``
     - ss 0 C: ``access_ns`` = 1.458 ns; ss 70 C: ``access_ns`` = 1.446 ns (schematic periphery, extracted core)
     - at most 5 ns
     - met
   * - ``rbl_margin``
     - Wire loads 1.2 at ff
     - ``signoff sim signoff/persist8t.toml rbl_margin --corner ff --out build/cross_w12_rbl``
     - ``margin_mv`` = 921.3 mV (schematic periphery, extracted core)
     - at least 100 mV
     - met
   * - ``read_access``
     - Wire loads 1.2 at ff
     - ``signoff sim signoff/persist8t.toml read_access --corner ff --at temp=70 --out build/signoff/cross_wires12_read_access_ff``
     - ``access_ns`` = 0.7283 ns (schematic periphery, extracted core)
     - at most 5 ns
     - met

The control block and the row decoder set the precharge order of the function bench (row ``function_precharge_order``), so their shortest bench is ``function``, which was run at the two fast crossings. The order margin was 78 ps at ff, 1.98 V, 0 C, below the 80 ps of the ff corner in the CI run named in the datasheet's figure table, and 121 ps at ff, 1.62 V, 70 C. Each run took about 22 minutes. The two function runs were made at the commit "Keep only the cell comments that explain a hazard or an unusual size", when the function bench still gave the order margin at trtol 1. That row now comes from the order bench (simulation guide, section "Benches"), and the crossings were not run again with it. The other runs of the table were recorded with the commits "Record the crossing runs of each block's shortest bench at the specification's supply and temperature ranges" and "Complete the crossings record, and describe the drawn core and the bench layout in the README".

Every block kept working and met its rows at the crossings. The retention leakage at sf and 70 C came closest to its limit, 31.2 % against 40 %, because the standby leakage of the array falls to 7.1 nA there while the retention leakage stays at 2.2 nA.

The first runs of both ``function`` crossings were ended by the operating system's out-of-memory killer after about 16 minutes, while other simulations filled the machine's memory (ngspice exit code -9). Second runs, started when the memory was free, gave the figures in the table.

The first two runs of ``rbl_margin`` with the wire loads scaled by 1.2 at ff were ended by the operating system's out-of-memory killer while other simulations filled the machine's memory (ngspice exit code -9). A third run, alone on the machine, gave the figure in the table. RBL stays at VDD there, as without the scaling, because at ff the off precharge device holds it up.
