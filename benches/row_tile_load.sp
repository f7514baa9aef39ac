* Row tile bench circuit: the tile driving one word of 16 cells

.include $ROOT/cells/persist_bitcell8t.sp
.include $ROOT/cells/persist_halfcell.sp

vvdd vdd 0 {vdd}
vvss vss 0 0

* row tile selected by its predecoded lines, the clamps off
xrow rwl wwl low high rd_en wr_en clamp vdd vss persist_row_tile
vlow low 0 {vdd}
vhigh high 0 {vdd}
vclamp clamp 0 0

* a read phase, then a write phase, each through 100 ohm
vrd_en rd_en_src 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
rrd_en rd_en_src rd_en 100
vwr_en wr_en_src 0 pwl(0 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0)
rwr_en wr_en_src wr_en 100

* the 16 cells of the word, with the bit lines precharged
xcell0 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell1 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell2 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell3 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell4 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell5 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell6 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell7 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell8 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell9 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell10 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell11 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell12 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell13 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell14 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t
xcell15 wwl rwl vdd vdd vdd vdd vss vdd persist_bitcell8t

* the word lines' wire in the core, from signoff extract of the drawn core (RWL0 15.3 fF, WWL0 19.2 fF)
cw_rwl rwl 0 15.3f
cw_wwl wwl 0 19.2f
