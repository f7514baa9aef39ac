# Drawing procedures shared by the layout scripts

snap internal
drc off

# Magic's internal grid is 5 nm, so every coordinate is in um and scaled here
proc grid {um} {
    return [expr {int(round($um * 200.0))}]
}

# Offset added to every y, so a cell's drawing can use its own row origin
set dy 0.0

# Prefix of the generated device cells, set by each script so that two layouts never
# hold different devices under one cell name
set device_prefix persist_device

proc rect {layer x1 y1 x2 y2} {
    global dy
    box [grid $x1] [grid [expr {$y1 + $dy}]] [grid $x2] [grid [expr {$y2 + $dy}]]
    paint $layer
}

# Square contact of side 0.17 at a centre
proc cut {layer x y} {
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Via1 (drawn 0.26) on a horizontal metal1 and a vertical metal2
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Via2 (drawn 0.28) on a vertical metal2 and a horizontal metal3
proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Via3 (drawn 0.32) on a metal3 and a metal4
proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Mcon with a metal1 pad that meets both enclosure rules
proc mcon {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    cut mcon $x $y
}

# Generate one kit device in the scratch cell and return its cell name.
# The instance stays there, because Magic drops a generated cell whose last use is deleted.
# The generator names its cell from a hash of the parameters, so the cell is renamed with the
# script's prefix to keep it apart from the same device drawn by another block of the chip.
proc device {type args} {
    global device_prefix
    set scratch ${device_prefix}_scratch
    load $scratch -silent
    set before [cellname list children $scratch]
    set name $device_prefix[llength $before]
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
    foreach child [cellname list children $scratch] {
        if {[lsearch -exact $before $child] < 0} {
            cellname rename $child $name
            return $name
        }
    }
    error "no cell generated for $type $args"
}

# Place a generated device with its gate centre at (x, y)
proc place {cell name x y {orient 0}} {
    global dy
    box [grid $x] [grid [expr {$y + $dy}]] [grid $x] [grid [expr {$y + $dy}]]
    if {$orient eq "0"} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
    identify $name
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Check the cell in the window for DRC errors and write its GDS; exits 1 on any error
proc check_and_write {cell path} {
    select top cell
    # Check with the full rules, because the default style leaves out the n-tap distance (LU.3)
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc listall count total]
    puts "$cell: DRC errors $errors"
    if {$errors > 0} {
        foreach {rule boxes} [drc listall why] {
            puts "  $rule ([llength $boxes] places, first at [lindex $boxes 0])"
        }
        exit 1
    }
    gds write $path
    puts "$cell: wrote $path"
}
