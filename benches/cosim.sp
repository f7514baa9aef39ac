* Sequencer co-simulated in Icarus
.include $ROOT/cells/persist_power_sequencer_xspice.sp
.model persist_power_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/persist_power_sequencer.vvp"] delay=300p
