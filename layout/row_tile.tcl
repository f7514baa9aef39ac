# persist8t row tile

set out_dir build/layout
file mkdir $out_dir
file delete -force $out_dir/persist_row_tile.gds

source [file join [file dirname [info script]] draw.tcl]
set device_prefix persist_row_device

# Generate single-finger devices
# The generator puts gate contacts on both ends of every multi-finger device at l = 0.15,
# so fingers and series stacks are placed here at the 0.44 contact pitch and share columns.
set options {l 0.15 nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0}
set clamp_cell [device nfet_01v8 w 0.42 {*}$options]
set write_drive_nmos [device nfet_01v8 w 0.5 {*}$options]
set write_drive_pmos [device pfet_01v8 w 1.6 {*}$options]
set read_drive_nmos [device nfet_01v8 w 0.42 {*}$options]
set read_drive_pmos [device pfet_01v8 w 1.2 {*}$options]
set nand_nmos [device nfet_01v8 w 1.0 {*}$options]
set nand_pmos [device pfet_01v8 w 0.5 {*}$options]
load persist_row_tile -silent

set height 4.79
set width 15.65
set finger_pitch 0.44

# Contact a gate up to a metal1 pad
proc gate_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    cut pc $x $y
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    mcon $x $y
}

# Draw a source or drain column in li
proc li_column {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Stack via1 and via2 from a metal1 pad to metal3
proc via_stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Draw the vss and vddp rails with their taps
# The rails, taps and n-well are shared with the mirrored neighbour across each edge, and
# the tap contacts sit 0.095 from the edge to keep their spacing to the mirrored ones.
rect m1 0.75 0 14.4 0.33
rect psd 0.95 0 14.4 0.31
rect li 0.95 0 14.4 0.31
for {set x 1.2} {$x < 14.2} {set x [expr {$x + 0.5}]} {
    cut psc $x 0.18
    cut mcon $x 0.18
}
rect m1 2.7 4.45 15.5 4.79
rect nwell 2.605 2.2 8.895 4.99
rect nsd 2.8 4.45 8.7 4.79
rect li 2.8 4.45 8.7 4.79
for {set x 3.05} {$x < 8.5} {set x [expr {$x + 0.5}]} {
    cut nsc $x 4.61
    cut mcon $x 4.61
}

# Lift the word lines to metal2 at the array edge
via1 0.3 0.23
rect m1 0 0.515 0.88 0.805
via1 0.72 0.66
rect m2 0.17 0.07 0.43 1.31
rect m2 0.17 0.99 5.03 1.31
rect m2 0.59 0.5 3.53 0.82

# Place the clamps
set clamp_y 2.22
set rwl_clamp_x 0.9
set wwl_clamp_x 1.9
set clamp_line_y 1.65
set word_bar_y 1.15
place $clamp_cell clamp_rwl $rwl_clamp_x $clamp_y
place $clamp_cell clamp_wwl $wwl_clamp_x $clamp_y

# Tie the drains to word line bars
rect li 0.455 1.065 0.645 2.45
cut mcon 0.54 $word_bar_y
rect m1 0.14 [expr {$word_bar_y - 0.145}] 1.1 [expr {$word_bar_y + 0.145}]
via1 0.3 $word_bar_y
rect li 2.155 0.575 2.345 2.45
cut mcon 2.26 $word_bar_y
rect m1 1.755 [expr {$word_bar_y - 0.145}] 2.405 [expr {$word_bar_y + 0.145}]
cut mcon 2.24 0.66
via1 2.24 0.66

# Tie the shared sources to the p-tap
rect li 1.155 0 1.645 2.45

# Run the clamp line up to metal3
rect m1 0.755 [expr {$clamp_line_y - 0.145}] 2.045 [expr {$clamp_line_y + 0.145}]
via_stack 1.4 $clamp_line_y
rect m3 1.2 [expr {$clamp_line_y - 0.2}] 9.2 [expr {$clamp_line_y + 0.2}]

# Extend both gates under the word line bars
# A fault patch can then move either gate contact below from the clamp line onto its bar.
foreach x [list $rwl_clamp_x $wwl_clamp_x] {
    rect poly [expr {$x - 0.075}] [expr {$word_bar_y - 0.165}] [expr {$x + 0.075}] 2.01
}

# Contact the RWL clamp gate
set contact_y $clamp_line_y
rect poly 0.765 [expr {$contact_y - 0.165}] 1.035 [expr {$contact_y + 0.165}]
cut pc $rwl_clamp_x $contact_y
rect li 0.815 [expr {$contact_y - 0.165}] 0.985 [expr {$contact_y + 0.165}]
cut mcon $rwl_clamp_x $contact_y
rect m1 0.755 [expr {$contact_y - 0.115}] 1.045 [expr {$contact_y + 0.115}]

# Contact the WWL clamp gate
set contact_y $clamp_line_y
rect poly 1.765 [expr {$contact_y - 0.165}] 2.035 [expr {$contact_y + 0.165}]
cut pc $wwl_clamp_x $contact_y
rect li 1.815 [expr {$contact_y - 0.165}] 1.985 [expr {$contact_y + 0.165}]
cut mcon $wwl_clamp_x $contact_y
rect m1 1.755 [expr {$contact_y - 0.115}] 2.045 [expr {$contact_y + 0.115}]

# Place the drivers, two fingers each around the output column
set gate_y 1.8
set nmos_bottom 0.58
set pmos_top 4.15
foreach {name x nmos_cell nmos_top pmos_cell pmos_bottom word_y} [list \
        write 3.4 $write_drive_nmos 1.08 $write_drive_pmos 2.55 0.66 \
        read 4.9 $read_drive_nmos 1.0 $read_drive_pmos 2.95 1.15] {
    set nmos_y [expr {($nmos_bottom + $nmos_top) / 2.0}]
    set pmos_y [expr {($pmos_bottom + $pmos_top) / 2.0}]
    foreach side {-1 1} {
        set finger [expr {$x + $side * $finger_pitch / 2.0}]
        place $nmos_cell ${name}_drive_nmos$side $finger $nmos_y
        place $pmos_cell ${name}_drive_pmos$side $finger $pmos_y
        rect poly [expr {$finger - 0.075}] [expr {$nmos_top + 0.13}] [expr {$finger + 0.075}] [expr {$pmos_bottom - 0.13}]

        # Tie the sources to the rails
        set column [expr {$x + $side * $finger_pitch}]
        li_column $column 0.1 $nmos_top
        li_column $column $pmos_bottom 4.79
    }

    # Strap the output to its word line
    set nmos_contact [expr {$word_y < $nmos_y ? $nmos_top - 0.16 : $nmos_y}]
    cut mcon $x $nmos_contact
    cut mcon $x $pmos_y
    rect m1 [expr {$x - 0.145}] [expr {min($word_y, $nmos_contact) - 0.145}] [expr {$x + 0.145}] [expr {$pmos_y + 0.145}]
    via1 $x $word_y

    # Join the gates beside the right finger
    set contact_x [expr {$x + 0.6}]
    rect poly [expr {$x - 0.295}] [expr {$gate_y - 0.165}] $contact_x [expr {$gate_y + 0.165}]
    gate_contact $contact_x $gate_y
    via1 $contact_x $gate_y
}

# Bring write_n down to the WWL driver gate
rect m2 3.87 [expr {$gate_y - 0.16}] 4.13 4.47

# Place both NAND3 gates in one diffusion
# From the read output on the left the gates are rd_en, low, high, high, low, wr_en, and
# the vss column in the middle is shared.
set nand_x 7.25
set nand_nmos_y 1.08
set nand_pmos_y 3.87
set columns {}
for {set column 0} {$column < 7} {incr column} {
    lappend columns [expr {$nand_x + ($column - 3) * $finger_pitch}]
}
for {set finger 0} {$finger < 6} {incr finger} {
    set x [expr {$nand_x + ($finger - 2.5) * $finger_pitch}]
    place $nand_nmos nand_nmos$finger $x $nand_nmos_y
    place $nand_pmos nand_pmos$finger $x $nand_pmos_y
    rect poly [expr {$x - 0.075}] 1.71 [expr {$x + 0.075}] 3.49
}
lassign $columns read_out - read_inner shared write_inner - write_out
li_column $shared 0.1 1.58
foreach column [list [lindex $columns 1] $shared [lindex $columns 5]] {
    li_column $column 4.12 4.79
}

# Lift the outputs to metal2
foreach {out inner} [list $read_out $read_inner $write_out $write_inner] {
    cut mcon $out 1.3
    via1 $out 1.3
    cut mcon $out $nand_pmos_y
    cut mcon $inner $nand_pmos_y
    rect m1 [expr {min($out, $inner) - 0.145}] [expr {$nand_pmos_y - 0.145}] [expr {max($out, $inner) + 0.145}] [expr {$nand_pmos_y + 0.145}]
    via1 $out $nand_pmos_y
}
rect m2 [expr {$read_out - 0.13}] 1.14 [expr {$read_out + 0.13}] [expr {$nand_pmos_y + 0.16}]
rect m2 [expr {$write_out - 0.13}] 1.14 [expr {$write_out + 0.13}] 4.47

# Route read_n to the RWL driver and write_n along the top
rect m2 5.37 [expr {$gate_y - 0.16}] [expr {$read_out + 0.13}] [expr {$gate_y + 0.16}]
rect m2 3.87 4.17 [expr {$write_out + 0.13}] 4.47

# Contact the gates, one input at each height
set rd_en_y 1.86
set low_y 2.34
set high_y 2.82
set wr_en_y 3.3
foreach {finger y} [list 0 $rd_en_y 1 $low_y 4 $low_y 5 $wr_en_y] {
    gate_contact [expr {$nand_x + ($finger - 2.5) * $finger_pitch}] $y
}
gate_contact [expr {$nand_x - 0.22}] $high_y
gate_contact [expr {$nand_x + 0.22}] $high_y
rect poly [expr {$nand_x - 0.22}] [expr {$high_y - 0.165}] [expr {$nand_x + 0.22}] [expr {$high_y + 0.165}]
rect li [expr {$nand_x - 0.22}] [expr {$high_y - 0.085}] [expr {$nand_x + 0.22}] [expr {$high_y + 0.085}]

# Draw the predecoded tracks beside clamp, rd_en and wr_en
set pitch 0.42
set clamp_x 9.0
set rd_en_x [expr {$clamp_x + $pitch}]
set wr_en_x [expr {$clamp_x + 2 * $pitch}]
set low_tracks {}
set high_tracks {}
for {set track 0} {$track < 4} {incr track} {
    lappend low_tracks [expr {$clamp_x + (3 + $track) * $pitch}]
    lappend high_tracks [expr {$clamp_x + (7 + $track) * $pitch}]
}
foreach x [concat $low_tracks $high_tracks] {
    rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
}

# Run the inputs out to their tracks
via2 $clamp_x $clamp_line_y
rect m1 [expr {$nand_x - 1.265}] [expr {$rd_en_y - 0.145}] [expr {$rd_en_x + 0.16}] [expr {$rd_en_y + 0.145}]
via1 $rd_en_x $rd_en_y
rect m1 [expr {$nand_x + 0.955}] [expr {$wr_en_y - 0.145}] [expr {$wr_en_x + 0.16}] [expr {$wr_en_y + 0.145}]
via1 $wr_en_x $wr_en_y
rect m1 [expr {$nand_x - 0.805}] [expr {$low_y - 0.145}] [expr {[lindex $low_tracks 0] - 0.2}] [expr {$low_y + 0.145}]
rect m1 [expr {$nand_x - 0.385}] [expr {$high_y - 0.145}] [expr {[lindex $high_tracks 0] - 0.2}] [expr {$high_y + 0.145}]

# Tie the metal3 supply rails to metal1
set vss_x 14.0
set vddp_x 15.1
foreach offset {-0.2 0.2} {
    via_stack [expr {$vss_x + $offset}] 0.2
    via_stack [expr {$vddp_x + $offset}] 4.58
}
rect m2 [expr {$vss_x - 0.34}] 0 [expr {$vss_x + 0.34}] 0.385
rect m2 [expr {$vddp_x - 0.34}] 4.395 [expr {$vddp_x + 0.34}] $height

# Label the ports
label_port rwl m1 0 0.07 0.6 0.36
label_port wwl m1 0 0.515 0.6 0.805
label_port low m1 [expr {[lindex $low_tracks 0] - 0.2}] [expr {$low_y - 0.145}] [expr {[lindex $low_tracks 3] + 0.2}] [expr {$low_y + 0.145}]
label_port high m1 [expr {[lindex $high_tracks 0] - 0.2}] [expr {$high_y - 0.145}] [expr {[lindex $high_tracks 3] + 0.2}] [expr {$high_y + 0.145}]
foreach {name x} [list clamp $clamp_x rd_en $rd_en_x wr_en $wr_en_x] {
    label_port $name m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $height
}
label_port vss m3 [expr {$vss_x - 0.4}] 0 [expr {$vss_x + 0.4}] $height
label_port vddp m3 [expr {$vddp_x - 0.4}] 0 [expr {$vddp_x + 0.4}] $height

# Check and write
box 0 0 [grid $width] [grid $height]
property FIXED_BBOX "0 0 [grid $width] [grid $height]"
check_and_write persist_row_tile $out_dir/persist_row_tile.gds
quit -noprompt
