* Word line clamps
.subckt persist_wordline_clamp rwl wwl clamp vss
xclamp_rwl rwl clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclamp_wwl wwl clamp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends persist_wordline_clamp
