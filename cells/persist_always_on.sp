* Always-on periphery
* Every PMOS that is off in sleep has L = 0.25 um, because a 0.15 um PMOS leaks about 19 nA/um
* at ff, 70 C, and this domain stays on VDD in sleep.

* Inverter with a long channel, for the release delays
.subckt persist_always_on_delay in out vdd vss length=1
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={length} ad=0.122 as=0.122 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={length} ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends persist_always_on_delay

* Release, park, isolation and the VDDP pull-down
.subckt persist_always_on bl_on out_en switch_off vddp release clamp park release_n isolate vdd vss

* entry delay
* Three L = 1 um stages hold release for about 2.5 ns at ss after bl_on falls, so a write whose
* word line is still falling at the entry edge ends before the bit lines park.
xentry1 bl_on entry1 vdd vss persist_always_on_delay length=1
xentry2 entry1 entry2 vdd vss persist_always_on_delay length=1
xentry_n entry2 entry_n vdd vss persist_always_on_delay length=1

* wake delay
* Five L = 2 um stages hold release for about 12.5 ns at ss after bl_on rises, so VDDP and the
* switched logic have settled before the clamps open, well inside the two-cycle wake count.
* The delay depends on VDD alone, never on VDDP.
xwake1 bl_on wake1 vdd vss persist_always_on_delay length=2
xwake2 wake1 wake2 vdd vss persist_always_on_delay length=2
xwake3 wake2 wake3 vdd vss persist_always_on_delay length=2
xwake4 wake3 wake4 vdd vss persist_always_on_delay length=2
xwake_n wake4 wake_n vdd vss persist_always_on_delay length=2

* release
* NOR2: it rises after the longer delay and falls after the shorter one
xrelease_a release entry_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrelease_b release wake_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrelease_c release_stack entry_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrelease_d release wake_n release_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrelease_inv_n release_inv release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrelease_inv_p release_inv release vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26

* word line clamps
* The clamps close at the entry edge with bl_on, ahead of the parks, and open on wake only once
* release has risen. NAND2: clamp_set = not (bl_on and release)
xclamp_set_a clamp_set bl_on clamp_set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclamp_set_b clamp_set_stack release vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclamp_set_c clamp_set bl_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclamp_set_d clamp_set release vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclamp_b_n clamp_b clamp_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_b_p clamp_b clamp_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
* driver: 32 clamp gates and about 140 um of wire
xclamp_n clamp clamp_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xclamp_p clamp clamp_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.580 as=0.580 pd=4.58 ps=4.58

* park and enable without overlap
* Park rises only once release_n has risen, and release_n falls only once park has fallen,
* each through two more stages, so the parks never fight the precharge or the write pair.
* NOR2: park_set = not (release or enable_late)
xpark_set_a park_set release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark_set_b park_set enable_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark_set_c park_set_stack release vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpark_set_d park_set enable_late park_set_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpark_b_n park_b park_set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark_b_p park_b park_set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
* driver: 48 park gates and about 70 um of wire
xpark_n park park_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xpark_p park park_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.580 as=0.580 pd=4.58 ps=4.58
xpark_late1_n park_late1 park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark_late1_p park_late1 park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpark_late_n park_late park_late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark_late_p park_late park_late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NOR2: enable_set = not (release_inv or park_late)
xenable_set_a enable_set release_inv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenable_set_b enable_set park_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenable_set_c enable_set_stack release_inv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenable_set_d enable_set park_late enable_set_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
* driver: 16 write-pair supply gates, the precharge gate in control and about 70 um of wire
xrelease_n_n release_n enable_set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
xrelease_n_p release_n enable_set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.580 as=0.580 pd=4.58 ps=4.58
xenable_late1_n enable_late1 release_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenable_late1_p enable_late1 release_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenable_late2_n enable_late2 enable_late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenable_late2_p enable_late2 enable_late1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenable_late_n enable_late enable_late2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xenable_late_p enable_late enable_late2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26

* isolation
* driver: 16 isolation gates and about 60 um of wire
xisolate_n isolate out_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xisolate_p isolate out_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26

* pull VDDP down while the switch is open
* 1 um takes VDDP below 10 % of VDD about 6 ns after release falls at ss (wake bench), so the
* switched domain never idles half powered
xvddp_down vddp switch_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58

* wire loads, 0.2 fF/um
* The row and column tiles draw each line's run along its strip (76.6 um of clamp, 59.2 um of
* the others), so only the route from this block to the strip is estimated here.
cw_clamp clamp 0 12.7f
cw_park park 0 2.2f
cw_release_n release_n 0 2.2f
cw_isolate isolate 0 0.2f
.ends persist_always_on
