# persist8t core layout

set words 16
set bits 16
set out_dir build/layout
file mkdir $out_dir
file delete -force $out_dir/persist8t_core.gds

source [file join [file dirname [info script]] draw.tcl]

# Kit devices, generated once each
set nfet_gate_up [device nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0]
set nfet_gate_down [device nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 full_metal 0]
set read_gate_up [device nfet_01v8 w 0.55 l 0.15 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0]
set read_gate_down [device nfet_01v8 w 0.55 l 0.15 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 full_metal 0]
set pfet_plain [device pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0]
set switch_cell [device pfet_01v8 w 1.0 l 0.15 nf 8 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0]
set clamp_cell [device pfet_01v8 w 0.42 l 1 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0]
load persist_bitcell8t -silent

# Bit cell
# Row origin is the pull-down row. The cell spans y -2.49 to 2.30 around it, and is moved up
# by 2.49 so that its bottom edge is at 0. The latch is mirrored about x = 1.5.
set cell_width 3.7
set cell_height 4.79
set dy 2.49
set left 0.75
set right 2.25
set read 3.3
set access_y -1.5
set read_access_y -1.565
set pullup_y 1.2

place $pfet_plain pu_left $left $pullup_y
place $pfet_plain pu_right $right $pullup_y
place $nfet_gate_up pd_left $left 0
place $nfet_gate_up pd_right $right 0
place $read_gate_up read_data $read 0
place $nfet_gate_down access_left $left $access_y
place $nfet_gate_down access_right $right $access_y
place $read_gate_down read_access $read $read_access_y

# inverter gates
foreach x [list $left $right] {
    rect poly [expr {$x - 0.075}] 0.4 [expr {$x + 0.075}] 0.9
}

# storage nodes: q on the left, qb on the right, metal1 from pull-down to pull-up drain
foreach {x side} [list $left 1 $right -1] {
    set drain [expr {$x + $side * 0.22}]
    rect li [expr {$drain - 0.085}] [expr {$pullup_y - 0.23}] [expr {$drain + 0.085}] [expr {$pullup_y + 0.23}]
    mcon $drain -0.205
    mcon $drain $pullup_y
    rect m1 [expr {$drain - 0.145}] -0.35 [expr {$drain + 0.145}] [expr {$pullup_y + 0.145}]
    # access drain up to the pull-down drain
    rect li [expr {$drain - 0.085}] [expr {$access_y - 0.075}] [expr {$drain + 0.085}] 0.075
}

# cross-couple: qb to the left gate (lower li), q to the right gate and read stack (upper li)
rect li [expr {$left - 0.165}] 0.245 1.85 0.415
mcon 1.765 0.33
rect m1 1.62 0.185 2.0 0.475
rect li 1.15 0.585 [expr {$read + 0.165}] 0.755
mcon 1.235 0.67
rect m1 1.0 0.525 1.38 0.815
rect li [expr {$right - 0.165}] 0.245 [expr {$right + 0.165}] 0.755
rect li [expr {$read - 0.165}] 0.31 [expr {$read + 0.165}] 0.755

# read stack middle node
rect li [expr {$read + 0.135}] [expr {$read_access_y - 0.14}] [expr {$read + 0.305}] 0.14

# ground rail with the substrate tap
rect m1 0 -0.91 $cell_width -0.49
foreach {x top} [list [expr {$left - 0.22}] 0.075 [expr {$right + 0.22}] 0.075 [expr {$read - 0.22}] 0.14] {
    rect li [expr {$x - 0.085}] -0.83 [expr {$x + 0.085}] $top
    cut mcon $x -0.705
}
rect psd 1.385 -0.91 1.615 -0.5
cut psc 1.5 -0.705
rect li 1.415 -0.87 1.585 -0.54
cut mcon 1.5 -0.705

# VVDD rail on the pull-up sources
rect m1 0 1.5 $cell_width 1.79
foreach x [list [expr {$left - 0.22}] [expr {$right + 0.22}]] {
    rect li [expr {$x - 0.085}] [expr {$pullup_y - 0.23}] [expr {$x + 0.085}] 1.73
    cut mcon $x 1.645
}

# n-well and its VDDA tap, shared with the mirrored row above
# the n-well runs 0.2 past the shared edge so that the cell alone meets the tap overlap rule
rect nwell 0 0.48 $cell_width 2.5
rect nsd 0.4 1.9 3.3 2.3
rect m1 0 1.93 $cell_width 2.3
foreach x {1.0 2.6} {
    cut nsc $x 2.1
    rect li [expr {$x - 0.085}] 1.935 [expr {$x + 0.085}] 2.3
    cut mcon $x 2.1
}

# write bit lines on the access sources, read bit line on the read access source
foreach {x y low high} [list [expr {$left - 0.22}] -1.345 -1.575 -1.115 \
        [expr {$right + 0.22}] -1.345 -1.575 -1.115 [expr {$read - 0.22}] -1.33 -1.705 -1.115] {
    rect li [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high
    cut mcon $x $y
    via1 $x $y
    rect m2 [expr {$x - 0.13}] -2.49 [expr {$x + 0.13}] 2.3
}

# word lines: WWL on the access gates, RWL below it on the read access gate
rect m1 0 -1.975 $cell_width -1.685
foreach x [list $left $right] {
    rect li [expr {$x - 0.165}] [expr {$access_y - 0.415}] [expr {$x + 0.165}] [expr {$access_y - 0.245}]
    cut mcon $x [expr {$access_y - 0.33}]
}
rect m1 0 -2.42 $cell_width -2.13
rect li [expr {$read - 0.165}] [expr {$read_access_y - 0.48}] [expr {$read + 0.165}] [expr {$read_access_y - 0.31}]
rect li [expr {$read - 0.085}] -2.36 [expr {$read + 0.085}] [expr {$read_access_y - 0.31}]
cut mcon $read -2.275
set dy 0.0
box 0 0 [grid $cell_width] [grid $cell_height]
property FIXED_BBOX "0 0 [grid $cell_width] [grid $cell_height]"

# Header: switch fingers and clamp in one n-well, below the array
load persist8t_core -silent
set header_y -4.0
set switch_x 2.9
set clamp_x 6.3
set dy $header_y
place $switch_cell header_switch $switch_x 0
place $clamp_cell header_clamp $clamp_x 0

# switch gates: top and bottom heads joined round the left end
set gate_left [expr {$switch_x - 2.5}]
rect li $gate_left 0.735 [expr {$switch_x + 1.845}] 0.905
rect li $gate_left -0.905 [expr {$switch_x + 1.365}] -0.735
rect li $gate_left -0.905 [expr {$gate_left + 0.17}] 0.905
mcon [expr {$gate_left + 0.085}] 0
set gate_pad [list [expr {$gate_left - 0.06}] -0.145 [expr {$gate_left + 0.23}] 0.145]

# switch sources up to VDDA, drains down to VVDD
for {set finger 0} {$finger <= 8} {incr finger} {
    set x [expr {$switch_x - 1.92 + 0.48 * $finger}]
    rect li [expr {$x - 0.085}] -0.52 [expr {$x + 0.085}] 0.52
    mcon $x 0
    if {$finger % 2 == 0} {
        rect m1 [expr {$x - 0.145}] 0 [expr {$x + 0.145}] 1.5
    } else {
        rect m1 [expr {$x - 0.145}] -1.5 [expr {$x + 0.145}] 0
    }
}

# clamp: source to VDDA, gate and drain to VVDD
set source [expr {$clamp_x - 0.645}]
set drain [expr {$clamp_x + 0.645}]
rect poly [expr {$clamp_x - 0.5}] 0.3 [expr {$clamp_x + 0.5}] 0.72
cut pc $clamp_x 0.55
rect li [expr {$clamp_x - 0.165}] 0.465 [expr {$drain + 0.085}] 0.635
rect li [expr {$drain - 0.085}] -0.23 [expr {$drain + 0.085}] 0.635
rect li [expr {$source - 0.085}] -0.23 [expr {$source + 0.085}] 0.23
mcon $source 0
mcon $drain 0
rect m1 [expr {$source - 0.145}] 0 [expr {$source + 0.145}] 1.5
rect m1 [expr {$drain - 0.145}] -1.5 [expr {$drain + 0.145}] 0

# header rails, n-well and its tap
set header_left [expr {$gate_left - 0.5}]
set header_right [expr {$clamp_x + 1.3}]
rect m1 $header_left 1.3 $header_right 1.9
rect m1 $header_left -1.9 $header_right -1.3
rect nwell $header_left -1.3 $header_right 2.3
rect nsd [expr {$header_left + 0.3}] 1.45 [expr {$header_right - 0.3}] 1.75
for {set x [expr {$header_left + 0.6}]} {$x < $header_right - 0.5} {set x [expr {$x + 0.8}]} {
    cut nsc $x 1.6
    rect li [expr {$x - 0.085}] 1.435 [expr {$x + 0.085}] 1.765
    cut mcon $x 1.6
}
set dy 0.0

# Array: rows mirrored in pairs so that they share the VDDA tap and n-well
for {set word 0} {$word < $words} {incr word} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x [expr {$bit * $cell_width}]
        if {$word % 2 == 0} {
            box [grid $x] [grid [expr {$word * $cell_height}]] [grid $x] [grid [expr {$word * $cell_height}]]
            getcell persist_bitcell8t child 0 0
        } else {
            box [grid $x] [grid [expr {($word + 1) * $cell_height}]] [grid $x] [grid [expr {($word + 1) * $cell_height}]]
            getcell persist_bitcell8t v child 0 0
        }
        identify r${word}_c${bit}
    }
}
set array_width [expr {$bits * $cell_width}]
set array_height [expr {$words * $cell_height}]

# Rail heights within a row, measured from its bottom edge
proc row_y {word y} {
    global cell_height
    if {$word % 2 == 0} {
        return [expr {$word * $cell_height + $y}]
    }
    return [expr {($word + 1) * $cell_height - $y}]
}

# Supply spines left of the array: VVDD nearest, then VSSA, then VDDA
set vvdd_spine -0.9
set vssa_spine -1.9
set vdda_spine -2.9
set spine_bottom [expr {$header_y - 1.9}]
foreach x [list $vvdd_spine $vssa_spine $vdda_spine] {
    rect m2 [expr {$x - 0.3}] $spine_bottom [expr {$x + 0.3}] [expr {$array_height + 1.0}]
}

# row rails out to the spines
for {set word 0} {$word < $words} {incr word} {
    foreach {spine low high} [list $vvdd_spine 3.99 4.28 $vssa_spine 1.58 2.0 $vdda_spine 4.42 4.79] {
        set y1 [row_y $word $low]
        set y2 [row_y $word $high]
        if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
        rect m1 [expr {$spine - 0.3}] $y1 0 $y2
        via1 $spine [expr {($y1 + $y2) / 2.0}]
    }
}

# header rails onto the spines
set dy $header_y
rect m1 [expr {$vvdd_spine - 0.3}] -1.9 $header_left -1.3
via1 $vvdd_spine -1.6
rect m1 [expr {$vdda_spine - 0.3}] 1.3 $header_left 1.9
via1 $vdda_spine 1.6
set dy 0.0

# Ports: word lines at the right edge, bit lines at the top edge
for {set word 0} {$word < $words} {incr word} {
    foreach {name low high} [list wwl 0.515 0.805 rwl 0.07 0.36] {
        set y1 [row_y $word $low]
        set y2 [row_y $word $high]
        if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
        label_port $name$word m1 $array_width $y1 [expr {$array_width + 0.6}] $y2
    }
}
for {set bit 0} {$bit < $bits} {incr bit} {
    foreach {name offset} {wbl 0.53 wblb 2.47 rbl 3.08} {
        set x [expr {$bit * $cell_width + $offset}]
        label_port $name$bit m2 [expr {$x - 0.13}] $array_height [expr {$x + 0.13}] [expr {$array_height + 0.6}]
    }
}
set top [expr {$array_height + 1.0}]
label_port vdda m2 [expr {$vdda_spine - 0.3}] [expr {$top - 0.6}] [expr {$vdda_spine + 0.3}] $top
label_port vssa m2 [expr {$vssa_spine - 0.3}] [expr {$top - 0.6}] [expr {$vssa_spine + 0.3}] $top
lassign $gate_pad x1 y1 x2 y2
label_port hdr_gate m1 $x1 [expr {$y1 + $header_y}] $x2 [expr {$y2 + $header_y}]

# Check and write
check_and_write persist8t_core $out_dir/persist8t_core.gds
quit -noprompt
