# persist8t column tile layout

set out_dir build/layout
file mkdir $out_dir
file delete -force $out_dir/persist_column_tile.gds

source [file join [file dirname [info script]] draw.tcl]
set device_prefix persist_column_device

# Set tile frame
# The PMOS sit in a column on the left and the NMOS on the right, turned so that their gates run
# across the tile. Gate contacts sit in two lanes between the columns.
set tile_width 3.7
set tile_height 22.04
set p_edge 1.25
set n_edge 2.4
set p_lane 1.575
set n_lane 2.12
set p_drain 1.04
set n_drain 2.57
set vddp_x 0.18
set vss_x 3.475

# Generate kit devices
# The PMOS get no n-well of their own (sub_surround 0), because the generator's well reaches
# 0.31 past the diffusion and would cross the tile edge. The column's n-well covers them.
foreach {type w l} {pfet_01v8 1 0.15 pfet_01v8 0.84 0.15 pfet_01v8 0.42 0.15 pfet_01v8 0.42 1
        nfet_01v8 1 0.15 nfet_01v8 0.84 0.15 nfet_01v8 0.42 0.15} {
    set fets($type/$w/$l) [device $type w $w l $l nf 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 0 sub_surround 0]
}
load persist_column_tile -silent

proc fet {type w l} {
    global fets
    return $fets($type/$w/$l)
}

# Place device against column edge
proc pfet {name w y {l 0.15}} {
    global p_edge
    place [fet pfet_01v8 $w $l] $name [expr {$p_edge - $w / 2.0}] $y 90
}

proc nfet {name w y {l 0.15}} {
    global n_edge
    place [fet nfet_01v8 $w $l] $name [expr {$n_edge + $w / 2.0}] $y 90
}

# Draw gate contact
proc gate_pad {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    cut pc $x $y
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc gate_poly {x1 x2 y} {
    rect poly $x1 [expr {$y - 0.075}] $x2 [expr {$y + 0.075}]
}

proc li_line {x1 y1 x2 y2} {
    rect li [expr {min($x1, $x2) - 0.085}] [expr {min($y1, $y2) - 0.085}] \
        [expr {max($x1, $x2) + 0.085}] [expr {max($y1, $y2) + 0.085}]
}

# Draw metal1 line
# The ends reach 0.145 past an mcon centre, for its 0.06 enclosure in one direction.
proc m1_line {x1 y1 x2 y2} {
    if {$y1 == $y2} {
        set dx 0.145
        set dy 0.115
    } else {
        set dx 0.115
        set dy 0.145
    }
    rect m1 [expr {min($x1, $x2) - $dx}] [expr {min($y1, $y2) - $dy}] \
        [expr {max($x1, $x2) + $dx}] [expr {max($y1, $y2) + $dy}]
}

proc m2_line {x1 y1 x2 y2} {
    rect m2 [expr {min($x1, $x2) - 0.07}] [expr {min($y1, $y2) - 0.07}] \
        [expr {max($x1, $x2) + 0.07}] [expr {max($y1, $y2) + 0.07}]
}

# Tie source rows to spines
proc vddp_row {y} {
    global vddp_x p_edge
    rect li [expr {$vddp_x - 0.085}] [expr {$y - 0.085}] [expr {$p_edge - 0.2}] [expr {$y + 0.085}]
    cut mcon $vddp_x $y
}

proc vss_row {y} {
    global vss_x n_edge
    rect li [expr {$n_edge + 0.2}] [expr {$y - 0.085}] [expr {$vss_x + 0.085}] [expr {$y + 0.085}]
    cut mcon $vss_x $y
}

# Contact drain row
proc drain {x y} {
    cut mcon $x $y
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Draw via1 for vertical metal2
proc via1_up {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Stack mcon and via1
proc stack {x y} {
    cut mcon $x $y
    via1_up $x $y
}

# Draw metal3 track
proc track {y} {
    global tile_width
    rect m3 0 [expr {$y - 0.2}] $tile_width [expr {$y + 0.2}]
}

# Place RBL precharge and park
pfet precharge_rbl 1 0.76
nfet park_rbl 0.42 0.76
vddp_row 0.54
vss_row 0.54

# Drop precharge and park gates
gate_pad $p_lane 0.76
gate_pad $n_lane 0.76
gate_poly 1.3 $p_lane 0.76
gate_poly $n_lane 2.35 0.76
li_line $p_lane 0.46 $p_lane 0.76
stack 1.53 0.46
li_line $n_lane 0.46 $n_lane 0.76
li_line 1.97 0.46 $n_lane 0.46
stack 1.97 0.46

# Route RBL drains to the bit line
drain $p_drain 0.98
m1_line $p_drain 0.98 $p_drain 1.545
drain $n_drain 0.98
m1_line $n_drain 0.98 2.95 0.98
m1_line $p_drain 1.545 2.95 1.545
via1_up 3.08 0.98
via1_up 3.08 1.545
rect m2 2.95 0 3.21 1.705

# keeper
pfet keeper 0.42 2.19 1
vddp_row 2.835
cut mcon $p_drain 1.545
gate_pad $p_lane 2.52
rect poly 1.3 2.385 $p_lane 2.655
li_line $p_lane 2.52 $p_lane 3.84
cut mcon $p_lane 3.84

# Place sense inverter
pfet sense_up_0 1 3.62
pfet sense_up_1 1 4.06
pfet sense_up_2 1 4.50
nfet sense_down 0.42 3.62
vddp_row 3.40
vddp_row 4.28
vss_row 3.40
gate_poly 1.3 2.35 3.62
rect poly 1.33 3.545 1.48 4.575
gate_pad $n_lane 3.62
cut mcon $n_lane 1.545
li_line $n_lane 1.545 $n_lane 3.62

# Join sense drains
drain $p_drain 3.84
drain $p_drain 4.72
drain $n_drain 3.84
m1_line $p_drain 3.84 $n_drain 3.84

# Name sense
# The label keeps the node's name in an extraction that does not match the schematic, so that a
# bench's probe still finds it in a planted fault's run.
box [grid 1.8] [grid 3.84] [grid 1.8] [grid 3.84]
label sense c m1

# Place read latch
# Each column is one diffusion, so the pass and hold devices share their latch and feedback nodes.
# The pass pair has opposite enables, so the P column runs pass, hold enable, hold and the N column
# hold, hold enable, pass, which puts both latch nodes on one row. The N column's VSS row is on
# metal1, because sense climbs on li beside the column.
pfet pass_p 0.42 5.50
pfet hold_up_enable 0.42 5.94
pfet hold_up 0.42 6.38
nfet hold_down 0.42 5.06
nfet hold_down_enable 0.42 5.50
nfet pass_n 0.42 5.94
gate_poly 1.3 2.35 5.50
gate_poly 1.3 2.35 5.94
vddp_row 6.60
cut mcon $n_drain 4.84
rect m1 2.425 4.725 3.6 4.955

# Carry sense to the pass gates
# The N side climbs on li beside the N column, clear of the latch_n line over the column.
drain $p_drain 5.28
m1_line $p_drain 3.84 $p_drain 5.28
li_line 2.7 3.84 3.1 3.84
li_line 3.1 3.84 3.1 6.16
li_line 2.7 6.16 3.1 6.16

# Join latch nodes
li_line 1.185 5.72 2.465 5.72

# Drop latch_en_n and latch_en gates
# The latch_en_n pad hangs below its gate line and the latch_en pad sits beyond the P column,
# so that neither touches the latch row between them.
rect poly 1.41 5.105 1.74 5.44
gate_pad $p_lane 5.24
stack $p_lane 5.24
gate_poly 0.51 1.3 5.94
gate_pad 0.51 5.94
rect li 0.425 5.775 0.635 6.105
cut mcon 0.55 5.94
rect m1 0.435 5.795 0.665 6.085
rect m1 0.435 5.825 1.705 6.055
via1_up $p_lane 5.94

# Feed latch_n to the hold gates
gate_pad $n_lane 5.06
gate_poly $n_lane 2.35 5.06
cut mcon $n_lane 5.06
rect m1 1.975 4.945 2.265 5.325
rect m1 1.975 5.095 2.685 5.325
m1_line $n_drain 5.24 $n_drain 7.16
gate_poly 1.3 $p_lane 6.38
gate_pad $p_lane 6.38
li_line $p_lane 6.38 $p_lane 7.28
li_line 1.185 7.28 $p_lane 7.28
cut mcon $p_lane 7.28
rect m1 1.43 7.045 2.715 7.395
cut mcon $n_drain 7.16

# Place latch inverter and output gate
nfet latch_down 0.42 6.94
vss_row 6.72
pfet latch_up 0.84 7.50
pfet gate_up_data 0.84 7.94
pfet gate_up_enable 0.84 8.38
nfet gate_down_data 0.84 7.94
nfet gate_down_enable 0.84 8.38
gate_poly 1.3 2.35 7.94
gate_poly 1.3 2.35 8.38
vddp_row 7.72
vddp_row 8.60
vss_row 8.60

# Feed latch to its gates
li_line $n_lane 5.72 $n_lane 6.89
gate_pad $n_lane 6.89
rect poly 2.16 6.865 2.31 8.015
rect poly 1.33 7.425 1.48 8.015

# Raise out_en gate
gate_pad $n_lane 8.38
li_line $n_lane 8.38 $n_lane 8.89
rect li 1.965 8.805 2.205 8.975
stack 2.05 8.89

# Join out_n
# The N drain climbs over its own gate to the P drain's row, which keeps out_n off the latch poly
# in the lane.
li_line 1.185 8.16 $p_lane 8.16
li_line $p_lane 8.16 $p_lane 9.38
cut mcon $p_lane 8.16
cut mcon $n_drain 7.72
m1_line $n_drain 7.72 $n_drain 8.16
m1_line $p_lane 8.16 $n_drain 8.16

# Place Q driver
pfet drive_up_0 1 9.38
pfet drive_up_1 1 9.82
nfet drive_down 1 9.38
vddp_row 9.16
vddp_row 10.04
vss_row 9.16
gate_poly 1.3 2.35 9.38
rect poly 1.33 9.305 1.48 9.895
gate_pad $p_lane 9.38

# Place Q isolation
nfet isolate 0.42 10.38
vss_row 10.60
gate_pad $n_lane 10.38
gate_poly $n_lane 2.35 10.38
cut mcon $n_lane 10.38
m1_line 1.5 10.38 $n_lane 10.38
via1_up 1.5 10.38

# Join Q
drain $p_drain 9.60
drain $n_drain 9.60
m1_line $p_drain 9.60 $n_drain 9.60
li_line $n_drain 9.60 $n_drain 10.16
via1_up 1.95 9.60

# Shift write side
# The write side sits above the read path, so its drawing is offset as a whole.
set write_shift 1.76
set dy $write_shift

# Place WBL precharge and cross-coupled pair
pfet precharge_wbl 1 9.06
pfet precharge_wblb 1 9.50
pfet cross_wblb 1 9.94
pfet cross_wbl 1 10.38
vddp_row 9.28

# Join precharge gates
gate_poly 1.3 1.48 9.06
gate_poly 1.3 1.48 9.50
rect poly 1.33 8.985 1.48 9.575
gate_pad $p_lane 9.28
stack $p_lane 9.28
m2_line 1.05 9.28 $p_lane 9.28

# Connect WBL and its cross gate
cut mcon 0.6 8.84
via1_up 0.6 8.84
cut mcon 0.6 10.60
via1_up 0.6 10.60
gate_poly 1.3 $p_lane 9.94
gate_pad $p_lane 9.94
li_line $p_lane 9.94 $p_lane 10.60
li_line 1.2 10.60 $p_lane 10.60

# Connect WBLB and its cross gate
drain $p_drain 9.72
m1_line $p_drain 9.72 2.71 9.72
via1_up 2.71 9.72
gate_poly 1.3 $n_lane 10.38
gate_pad $n_lane 10.38
cut mcon $n_lane 10.38
m1_line $n_lane 9.72 $n_lane 10.38
rect m1 2.005 9.56 2.6 9.88

# Place pair supply
pfet write_supply_0 1 11.38
pfet write_supply_1 1 11.82
vddp_row 11.60
gate_poly 1.3 1.48 11.38
gate_poly 1.3 1.48 11.82
rect poly 1.33 11.305 1.48 11.895
gate_pad $p_lane 11.60
stack $p_lane 11.60
drain $p_drain 10.16
drain $p_drain 11.16
drain $p_drain 12.04
m1_line $p_drain 10.16 $p_drain 12.04

# Place data inverter
pfet data_up 0.84 13.0
nfet data_down 0.42 13.0
gate_poly 1.3 2.35 13.0
vddp_row 12.78
vss_row 12.78
gate_pad $p_lane 13.0
li_line $p_lane 12.4 $p_lane 13.0
stack $p_lane 12.4
m2_line 1.05 12.4 $p_lane 12.4
drain $p_drain 13.22
drain $n_drain 13.22
m1_line $p_drain 13.22 $n_drain 13.22

# Place write pull-downs
# Each diffusion runs stack, enable, bit line, enable, stack, data, vss, data, stack (mirrored for
# WBLB), so that the two fingers on each gate are neighbours and join with a short poly bar.
set write_gates {
    write_wbl_enable_0 write_wbl_enable_1 write_wbl_data_0 write_wbl_data_1
    write_wblb_data_0 write_wblb_data_1 write_wblb_enable_0 write_wblb_enable_1
}
set write_y {14.0 14.44 14.88 15.32 16.32 16.76 17.20 17.64}

# These diffusions sit 0.015 left of the column edge, to keep the data joints 0.075 from them.
set n_edge 2.385
foreach name $write_gates y $write_y {
    nfet $name 1 $y
}
set n_edge 2.4
vss_row 15.10
vss_row 16.54

# Join enable pairs
foreach {bottom top} {14.0 14.44 17.20 17.64} {
    gate_poly 1.74 2.35 $bottom
    gate_poly 1.74 2.35 $top
    rect poly 1.74 [expr {$bottom - 0.075}] 1.89 [expr {$top + 0.075}]
    gate_pad $p_lane [expr {($bottom + $top) / 2.0}]
}
li_line $p_lane 14.22 $p_lane 17.42
stack $p_lane 15.54

# Join data pairs
foreach {bottom top} {14.88 15.32 16.32 16.76} {
    rect poly 2.16 [expr {$bottom - 0.075}] 2.31 [expr {$top + 0.075}]
    gate_pad 2.11 [expr {($bottom + $top) / 2.0}]
}
li_line 2.11 13.22 2.11 15.10
cut mcon 2.11 13.22
cut mcon 2.11 16.54
m1_line 1.05 16.54 2.11 16.54
via1_up 1.05 16.54

# Join stack nodes
foreach {bottom middle top} {13.78 14.66 15.54 16.10 16.98 17.86} {
    foreach y [list $bottom $middle $top] {
        cut mcon 3.05 $y
    }
    m1_line 3.05 $bottom 3.05 $top
}

# Connect bit lines
via1_up 0.6 14.22
drain $n_drain 14.22
m1_line 0.6 14.22 $n_drain 14.22
drain $n_drain 17.42
via1_up 2.47 17.42

# Place bit-line parks
nfet park_wbl 0.42 18.64
nfet park_wblb 0.42 19.08
vss_row 18.86
rect poly 2.16 18.565 2.31 19.155
gate_pad 2.11 18.86
cut mcon 2.11 18.86
m1_line 2.11 18.86 2.95 18.86
via1_up 3.08 18.86
via1_up 0.6 18.42
drain $n_drain 18.42
m1_line 0.6 18.42 $n_drain 18.42
drain $n_drain 19.30
via1_up 2.47 19.30

set dy 0.0

# Run bit lines
# WBL steps 0.07 right above the core's stubs, so that its vias clear the VDDP spine. WBLB steps
# 0.24 right past the RBL stub and back below its write vias, to keep clear of the Q line.
set top_of_write [expr {$write_shift + 19.46}]
rect m2 0.40 0 0.66 0.9
rect m2 0.47 0.7 0.73 [expr {$write_shift + 18.58}]
rect m2 2.34 0 2.60 2.16
rect m2 2.34 1.90 2.84 2.16
rect m2 2.58 1.90 2.84 [expr {$write_shift + 16.90}]
rect m2 2.34 [expr {$write_shift + 16.64}] 2.84 [expr {$write_shift + 16.90}]
rect m2 2.34 [expr {$write_shift + 16.64}] 2.60 $top_of_write

# Run long lines
# pre_n and park have gates both at the array edge and on the write side, so each climbs on
# metal2 from its track. park runs over the VSS spine, clear of the read path.
set park_top [expr {$write_shift + 18.86}]
m2_line 1.53 0.46 1.53 1.1
m2_line 1.05 1.1 1.05 [expr {$write_shift + 9.28}]
m2_line 1.97 0.46 1.97 2.1
m2_line 3.47 2.1 3.47 $park_top
m2_line 3.08 $park_top 3.47 $park_top
rect m2 0.98 [expr {$write_shift + 12.33}] 1.12 $tile_height
rect m2 1.88 9.60 2.02 $tile_height

# Draw control tracks
set tracks [list \
    pre_n 1.1 {1.53 1.05} \
    park 2.1 {1.97 3.47} \
    latch_en_n 5.24 {1.575} \
    latch_en 5.94 {1.575} \
    out_en 8.89 {2.05} \
    isolate 10.38 {1.5} \
    release_n [expr {$write_shift + 11.60}] {1.575} \
    wd_en [expr {$write_shift + 15.54}] {1.575} \
]
foreach {name y columns} $tracks {
    track $y
    foreach x $columns {
        via2 $x $y
    }
}

# Draw supply spines and rails
# The VSS rail drops beside the spine, because park's metal2 runs over it.
set vss_rail 3.2
set vddp_rail [expr {$write_shift + 19.5}]
rect m1 0.065 0.395 0.295 [expr {$vddp_rail + 0.16}]
rect m1 3.355 0.395 3.6 [expr {$write_shift + 19.1}]
rect m3 0 [expr {$vss_rail - 0.5}] $tile_width [expr {$vss_rail + 0.5}]
rect m3 0 [expr {$vddp_rail - 0.5}] $tile_width [expr {$vddp_rail + 0.5}]
rect m1 2.99 3.04 3.6 3.36
via1_up 3.12 $vss_rail
via2 3.12 $vss_rail
via1_up 0.2 $vddp_rail
via2 0.2 $vddp_rail

# Add well taps
# The tap beside the keeper keeps the PMOS at the array edge within reach of an n-tap.
rect nsd 0.3 1.6 0.56 2.6
foreach y {1.85 2.35} {
    cut nsc 0.43 $y
}
rect li 0.345 1.685 0.515 2.515
rect li 0.095 2.015 0.515 2.185
cut mcon $vddp_x 2.1
foreach y [list [expr {$write_shift + 15.1}] [expr {$write_shift + 19.0}]] {
    rect nsd 0.3 [expr {$y - 0.22}] 1.2 [expr {$y + 0.22}]
    foreach x {0.5 0.85} {
        cut nsc $x $y
    }
    rect li 0.095 [expr {$y - 0.085}] 1.015 [expr {$y + 0.085}]
    cut mcon $vddp_x $y
}
foreach y [list 2.5 [expr {$write_shift + 11.1}]] {
    rect psd 2.55 [expr {$y - 0.22}] 3.3 [expr {$y + 0.22}]
    foreach x {2.75 3.1} {
        cut psc $x $y
    }
    rect li 2.585 [expr {$y - 0.085}] 3.56 [expr {$y + 0.085}]
    cut mcon $vss_x $y
}

# Cover PMOS column with n-well
rect nwell 0.07 0.2 1.43 [expr {$write_shift + 19.43}]

# Label ports
label_port wbl m2 0.40 0 0.66 0.6
label_port wblb m2 2.34 0 2.60 0.6
label_port rbl m2 2.95 0 3.21 0.6
label_port d m2 0.98 [expr {$tile_height - 0.6}] 1.12 $tile_height
label_port q m2 1.88 [expr {$tile_height - 0.6}] 2.02 $tile_height
foreach {name y columns} $tracks {
    label_port $name m3 0 [expr {$y - 0.2}] 0.4 [expr {$y + 0.2}]
}
label_port vss m3 0 [expr {$vss_rail - 0.5}] 0.4 [expr {$vss_rail + 0.5}]
label_port vddp m3 0 [expr {$vddp_rail - 0.5}] 0.4 [expr {$vddp_rail + 0.5}]

box 0 0 [grid $tile_width] [grid $tile_height]
property FIXED_BBOX "0 0 [grid $tile_width] [grid $tile_height]"

check_and_write persist_column_tile $out_dir/persist_column_tile.gds
quit -noprompt
