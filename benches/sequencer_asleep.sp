* Sequencer held asleep
* Stand-in for cells/persist_power_sequencer_xspice.sp in the retention deck. The deck runs three
* analyses, and d_cosim can run its Icarus model only once a session, so every later
* analysis would see a dead sequencer. Its outputs are held at 0, which is the value that
* d_cosim gives at an operating point and after reset; the wake deck shows that state
* with the co-simulated sequencer.

.subckt persist_power_sequencer_xspice clk rst_n sleep hdr_on_raw bl_on_raw out_en_raw ready_raw
vhdr_on hdr_on_raw 0 0
vbl_on bl_on_raw 0 0
vout_en out_en_raw 0 0
vready ready_raw 0 0
.ends persist_power_sequencer_xspice
