* Sequencer co-simulated in Icarus
.include $ROOT/cells/power_sequencer_xspice.sp
.model power_sequencer_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/power_sequencer.vvp"] delay=300p
