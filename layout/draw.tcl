# Placement and channel routing in Magic

namespace eval draw {
    # Keep every coordinate in internal units of 5 nm, so that all are integers
    variable per_um 200
    variable scratch ""
    variable cells [dict create]
    variable cuts {}
    variable stubs [dict create]
    variable rows {}
    variable slot_pitch 200
    variable gap 300
    variable port_index 0
    variable dry 0
    variable spine_sides [dict create]
    variable spine_reach 0
    variable column_reach 0
    variable owner ""
    variable ring_cover 10
    variable supply_stub 140
    variable supply_track 400
    variable supply_spine 400
}

proc draw::u {microns} {
    variable per_um
    return [expr {int(round($microns * $per_um))}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    variable dry
    if {$dry} return
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint via cuts last, so that no later wire paints over a contact
proc draw::cut {layer x1 y1 x2 y2} {
    variable cuts
    variable dry
    if {$dry} return
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

proc draw::flush_cuts {} {
    variable cuts
    foreach one $cuts {
        rect {*}$one
    }
    set cuts {}
}

proc draw::mcon {x y} {
    rect li [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    rect m1 [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
    cut viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}

proc draw::via12 {x y} {
    rect m1 [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
    rect m2 [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
    cut via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc draw::via23 {x y} {
    rect m2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    rect m3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    cut via2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
}

proc draw::via34 {x y} {
    rect m3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    rect m4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    cut via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# Paint a via over a whole area, which Magic cuts into an array. Use it
# where supply current passes, because a single cut is several ohms.
proc draw::via_area {kind x1 y1 x2 y2} {
    set enclosures [dict create via12 {m1 8 m2 8 via1} via23 {m2 10 m3 10 via2} via34 {m3 18 m4 8 via3}]
    set spec [dict get $enclosures $kind]
    foreach {layer margin} [lrange $spec 0 3] {
        rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }
    cut [lindex $spec 4] $x1 $y1 $x2 $y2
}

# Read a generated cell's rectangles by layer from its saved .mag
proc draw::shapes {def} {
    variable cells
    variable scratch
    if {[dict exists $cells $def]} {
        return [dict get $cells $def]
    }
    set here [pwd]
    cd $scratch
    writeall force $def
    cd $here

    set channel [open [file join $scratch $def.mag] r]
    set text [::read $channel]
    close $channel
    # Magic leaves out the magscale line and writes whole lambdas, two
    # internal units each, when every coordinate of the cell allows it
    set layers [dict create]
    set layer ""
    set scale 2
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            if {$num != 1 || $den != 2} {
                error "$def.mag: unexpected magscale $num $den"
            }
            set scale 1
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
        }
    }

    # Find the bounding box of the drawn layers
    set box {}
    dict for {name list} $layers {
        if {$name eq "checkpaint"} {
            continue
        }
        foreach r $list {
            set box [expr {$box eq "" ? $r : [union $box $r]}]
        }
    }
    dict set layers bbox [list $box]
    dict set cells $def $layers
    return $layers
}

proc draw::union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] \
                 [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# Merge rectangles that share an x range, as a split contact
proc draw::columns {list} {
    set merged [dict create]
    foreach r $list {
        lassign $r x1 y1 x2 y2
        set key "$x1 $x2"
        if {[dict exists $merged $key]} {
            dict set merged $key [union [dict get $merged $key] $r]
        } else {
            dict set merged $key $r
        }
    }
    return [lsort -integer -index 0 [dict values $merged]]
}

proc draw::layer {shapes names} {
    foreach name $names {
        if {[dict exists $shapes $name]} {
            return [dict get $shapes $name]
        }
    }
    return {}
}

# Generate a device cell with the kit's generator
proc draw::generate {instance model parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$model $instance {*}$parameters
    set def [instance list celldef $instance]
    if {$def eq ""} {
        error "$instance: the generator made no cell for $model"
    }
    select cell $instance
    delete
    return $def
}

# Turn means a quarter turn clockwise, ahead of the flip
proc draw::place {instance def x y flip {turn 0}} {
    variable dry
    if {$dry} return
    set orient [expr {$turn ? 90 : 0}][expr {$flip ? "h" : ""}]
    getcell $def $orient child 0 0 parent $x $y
    identify $instance
    select clear
}

# Map a placed device's coordinates to the parent's
proc draw::tx {device x} {
    expr {[dict get $device x] + ([dict get $device flip] ? -$x : $x)}
}

proc draw::ty {device y} {
    expr {[dict get $device y] + $y}
}

proc draw::trect {device layer x1 y1 x2 y2} {
    rect $layer [tx $device $x1] [ty $device $y1] [tx $device $x2] [ty $device $y2]
}

proc draw::tvia {device kind x y} {
    $kind [tx $device $x] [ty $device $y]
}

# Tie a ring to metal1 at the middle of its one contact strip, and run
# metal1 along the strip to x
proc draw::tie {device strip x} {
    lassign $strip x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    tvia $device mcon $middle $y
    trect $device m1 [expr {min($middle, $x) - 34}] [expr {$y - 34}] [expr {max($middle, $x) + 34}] [expr {$y + 34}]
}

proc draw::tvia_area {device kind x1 y1 x2 y2} {
    via_area $kind [tx $device $x1] [ty $device $y1] [tx $device $x2] [ty $device $y2]
}

# Record a stub, the vertical wire up to the net's track
proc draw::stub {row net x y {layer m3} {width 80}} {
    variable stubs
    variable owner
    dict lappend stubs $row [list $net $x $y $layer $width $owner]
}

# Spread the stubs of one device around its origin
proc draw::slots {count} {
    variable slot_pitch
    set list {}
    for {set k 0} {$k < $count} {incr k} {
        lappend list [expr {int(round(($k - ($count - 1) / 2.0) * $slot_pitch))}]
    }
    return $list
}

# Draw a MOS transistor

proc draw::mos_make {device} {
    variable ring_cover
    set sizes [dict get $device sizes]
    set fingers [expr {[dict exists $sizes nf] ? int([dict get $sizes nf]) : 1}]
    single $device {m mult}
    set width [expr {[dict get $sizes W] / $fingers}]
    set def [generate [dict get $device name] [dict get $device model] [list \
        w [format %.3f $width] l [format %.3f [dict get $sizes L]] nf $fingers \
        guard 1 glc 0 grc 0 gbc 0 tbcov $ring_cover topc 1 botc 0 full_metal 1 viagt 0 viagb 0]]
    set shapes [shapes $def]

    lassign [dict get $device nets] d g s b
    set groups [dict create]
    foreach terminal {g d s b} net [list $g $d $s $b] {
        dict lappend groups $net $terminal
    }
    dict for {net terminals} $groups {
        if {[llength $terminals] > 1 && [lsort $terminals] ni {{d g} {b s}}} {
            error "[dict get $device where]: [dict get $device name]: terminals $terminals share $net, which the layout does not join"
        }
    }
    set half [expr {max(-[lindex [dict get $shapes bbox] 0 0], [lindex [dict get $shapes bbox] 0 2])}]
    set span [expr {[lindex [slots [dict size $groups]] end] + 60}]
    return [dict merge $device [dict create def $def shapes $shapes groups $groups \
        half [expr {max($half, $span)}]]]
}

proc draw::mos_wire {device row} {
    set shapes [dict get $device shapes]
    set name [dict get $device name]
    set stripes [columns [layer $shapes {mvndiffc mvpdiffc}]]
    set gates [layer $shapes {polycont}]
    set taps [lsort -integer -index 1 [layer $shapes {mvpsubdiffcont mvnsubdiffcont}]]
    if {[llength $stripes] < 2 || [llength $gates] < 1 || [llength $taps] != 1} {
        error "$name: the generated cell lacks contacts"
    }

    # Lay source and drain bars over the diffusion
    set low [lindex $stripes 0 1]
    set high [lindex $stripes 0 3]
    set bar [expr {min(100, ($high - $low - 60) / 2)}]
    if {$bar < 80} {
        error "$name: finger width [format %.2f [expr {($high - $low) / 200.0}]] um is too narrow for two bars"
    }
    set dbar [list [expr {$high - $bar}] $high]
    set sbar [list $low [expr {$low + $bar}]]
    set dy [expr {$high - $bar / 2}]
    set sy [expr {$low + $bar / 2}]

    # Find the gate contacts and the guard ring
    set gx1 [lindex [lsort -integer -index 0 $gates] 0 0]
    set gx2 [lindex [lsort -integer -index 2 $gates] end 2]
    set gy1 [expr {[lindex $gates 0 1] - 6}]
    set gy2 [expr {[lindex $gates 0 3] + 6}]
    set gatey [expr {$gy1 + 34}]
    set top [lindex $taps end]
    set topy [expr {([lindex $top 1] + [lindex $top 3]) / 2}]

    # Contact drains and sources on alternate stripes
    set dxs {}
    set sxs {}
    set index 0
    foreach stripe $stripes {
        set x [expr {([lindex $stripe 0] + [lindex $stripe 2]) / 2}]
        if {$index % 2} {lappend dxs $x} else {lappend sxs $x}
        incr index
    }

    foreach x $dxs {tvia $device via12 $x $dy}
    foreach x $sxs {tvia $device via12 $x $sy}

    # Take each net out at its own slot. Stubs only run upward, so a drain
    # joins its gate on metal2.
    variable supply_stub
    set groups [dict get $device groups]
    foreach net [dict keys $groups] x [slots [dict size $groups]] {
        set terminals [dict get $groups $net]
        if {"g" in $terminals} {
            set gx1 [expr {min($gx1, $x - 34)}]
            set gx2 [expr {max($gx2, $x + 34)}]
            trect $device m1 [expr {$x - 34}] $gy1 [expr {$x + 34}] [expr {$gy1 + 68}]
            tvia $device via12 $x $gatey
            tvia $device via23 $x $gatey
            stub $row $net [tx $device $x] [ty $device $gatey]
            if {"d" in $terminals} {
                lappend dxs $x
                trect $device m2 [expr {$x - 40}] $dy [expr {$x + 40}] $gatey
            }
        } elseif {"d" in $terminals} {
            lappend dxs $x
            tvia $device via23 $x $dy
            stub $row $net [tx $device $x] [ty $device $dy]
        } elseif {"b" in $terminals} {
            tie $device $top $x
            tvia $device via12 $x $topy
            tvia $device via23 $x $topy
            if {"s" in $terminals} {
                # Take the source straight up from its bar and tie the ring
                # to that stub, so that no source current runs through the ring
                lappend sxs $x
                tvia_area $device via23 [expr {$x - 100}] [expr {$sy - 30}] [expr {$x + 100}] [expr {$sy + 30}]
                stub $row $net [tx $device $x] [ty $device $sy] m3 $supply_stub
            } else {
                stub $row $net [tx $device $x] [ty $device $topy]
            }
        } else {
            lappend sxs $x
            tvia $device via23 $x $sy
            stub $row $net [tx $device $x] [ty $device $sy]
        }
    }
    # Join the gates, then the bars out to their slots
    trect $device m1 $gx1 $gy1 $gx2 $gy2
    trect $device m2 [expr {[tcl::mathfunc::min {*}$dxs] - 40}] [lindex $dbar 0] \
        [expr {[tcl::mathfunc::max {*}$dxs] + 40}] [lindex $dbar 1]
    trect $device m2 [expr {[tcl::mathfunc::min {*}$sxs] - 40}] [lindex $sbar 0] \
        [expr {[tcl::mathfunc::max {*}$sxs] + 40}] [lindex $sbar 1]
}

# Refuse a multiplier, which the drawing does not repeat

proc draw::single {device keys} {
    foreach key $keys {
        if {[dict exists $device sizes $key] && [dict get $device sizes $key] != 1} {
            error "[dict get $device where]: [dict get $device name]: $key other than 1 is not drawn"
        }
    }
}

# Draw a poly resistor, upright with its first node at the top, or turned
# with its first node on the right

proc draw::res_make {device} {
    variable ring_cover
    set sizes [dict get $device sizes]
    single $device {m mult}

    # Contact the ring on the side that ends up on top
    if {[dict get $device turn]} {
        set contacts [list glc 1 grc 0 gtc 0 gbc 0 rlcov $ring_cover]
    } else {
        set contacts [list glc 0 grc 0 gtc 1 gbc 0 tbcov $ring_cover]
    }
    set def [generate [dict get $device name] [dict get $device model] [list \
        l [format %.3f [dict get $sizes L]] guard 1 {*}$contacts full_metal 1 viagt 0]]
    set shapes [shapes $def]

    # Turn the shapes as place turns the cell
    if {[dict get $device turn]} {
        set shapes [dict map {layer list} $shapes {
            lmap r $list {
                lassign $r x1 y1 x2 y2
                list $y1 [expr {-$x2}] $y2 [expr {-$x1}]
            }
        }]
    }
    set half [expr {max(-[lindex [dict get $shapes bbox] 0 0], [lindex [dict get $shapes bbox] 0 2])}]
    variable slot_pitch
    return [dict merge $device [dict create def $def shapes $shapes \
        half [expr {max($half, $slot_pitch + 60)}]]]
}

proc draw::res_wire {device row} {
    variable slot_pitch
    set shapes [dict get $device shapes]
    set ends [layer $shapes {xpolycontact}]
    set taps [lsort -integer -index 1 [layer $shapes {psubdiffcont mvpsubdiffcont}]]
    if {[llength $ends] != 2 || [llength $taps] != 1} {
        error "[dict get $device name]: the generated resistor lacks contacts"
    }
    lassign [dict get $device nets] first second body
    set top [lindex $taps end]
    set ringy [expr {([lindex $top 1] + [lindex $top 3]) / 2}]

    if {[dict get $device turn]} {
        # Take both ends straight up, and the ring out at the middle
        set ends [lsort -integer -index 0 $ends]
        foreach end [lreverse $ends] net [list $first $second] {
            set x [expr {([lindex $end 0] + [lindex $end 2]) / 2}]
            set y [expr {([lindex $end 1] + [lindex $end 3]) / 2}]
            tvia $device via12 $x $y
            tvia $device via23 $x $y
            stub $row $net [tx $device $x] [ty $device $y]
        }
        tie $device $top 0
        tvia $device via12 0 $ringy
        tvia $device via23 0 $ringy
        stub $row $body [tx $device 0] [ty $device $ringy]
        return
    }

    set ends [lsort -integer -index 1 $ends]
    set ty [expr {([lindex $ends 1 1] + [lindex $ends 1 3]) / 2}]
    set by [expr {([lindex $ends 0 1] + [lindex $ends 0 3]) / 2}]

    tvia $device via12 0 $ty
    tvia $device via23 0 $ty
    stub $row $first [tx $device 0] [ty $device $ty]

    tvia $device via12 0 $by
    trect $device m2 0 [expr {$by - 40}] $slot_pitch [expr {$by + 40}]
    tvia $device via23 $slot_pitch $by
    stub $row $second [tx $device $slot_pitch] [ty $device $by]

    set x [expr {-$slot_pitch}]
    tie $device $top $x
    tvia $device via12 $x $ringy
    tvia $device via23 $x $ringy
    stub $row $body [tx $device $x] [ty $device $ringy]
}

# Draw a MIM capacitor, top plate out on metal4, as MF equal plates in
# parallel. The generator joins the plates of each column. The bottom plates
# of a row are joined on metal3, and the columns' top plates by a metal4 bar
# above the grid, because each column's bottom contact lies between them.

proc draw::cap_make {device} {
    set sizes [dict get $device sizes]
    single $device {mult}
    set count [plate_count $device]
    plate_sides $device
    lassign [plate_grid $count] across down
    set def [generate [dict get $device name] [dict get $device model] [list \
        w [format %.3f [dict get $sizes W]] l [format %.3f [dict get $sizes L]] nx $across ny $down]]
    set shapes [shapes $def]

    # Take the joins into the bounding box
    set joins [cap_joins $shapes]
    set box [lindex [dict get $shapes bbox] 0]
    foreach join $joins {
        set box [union $box [lrange $join 1 end]]
    }
    dict set shapes bbox [list $box]
    set half [expr {max(-[lindex $box 0], [lindex $box 2])}]
    return [dict merge $device [dict create def $def shapes $shapes joins $joins half $half]]
}

# Return the plate count, which MF gives and m must repeat
proc draw::plate_count {device} {
    set where "[dict get $device where]: [dict get $device name]"
    set sizes [dict get $device sizes]
    set count [expr {[dict exists $sizes MF] ? [dict get $sizes MF] : 1.0}]
    set multiplier [expr {[dict exists $sizes m] ? [dict get $sizes m] : 1.0}]
    if {$count != round($count)} {
        error "$where: MF=[format %g $count] is not a whole number of plates"
    }
    if {$multiplier != $count} {
        error "$where: m=[format %g $multiplier] differs from MF=[format %g $count], the number of plates drawn"
    }
    return [expr {int($count)}]
}

# Refuse a side that the generator would clip to its limits
proc draw::plate_sides {device} {
    set where "[dict get $device where]: [dict get $device name]"
    set limits [sky130::[dict get $device model]_defaults]
    foreach key {W L} side {w l} {
        set value [dict get $device sizes $key]
        set largest [dict get $limits ${side}max]
        set smallest [dict get $limits ${side}min]
        if {$value > $largest} {
            error "$where: $key=[format %g $value] is above [format %g $largest] um, the largest side that Magic's generator draws"
        }
        if {$value < $smallest} {
            error "$where: $key=[format %g $value] is below [format %g $smallest] um, the smallest side that Magic's generator draws"
        }
    }
}

# Split the plates into the fewest rows that hold them evenly, with no
# more rows than columns
proc draw::plate_grid {count} {
    for {set across 1} {$across < $count} {incr across} {
        if {$count % $across == 0 && $across * $across >= $count} break
    }
    return [list $across [expr {$count / $across}]]
}

# Return the joins of a generated grid, each a layer and a rectangle
proc draw::cap_joins {shapes} {
    set joins {}

    # Bridge the metal3 gaps along each row
    set rows [dict create]
    foreach box [islands [concat [dict get $shapes metal3] [layer $shapes via3]]] {
        dict lappend rows [list [lindex $box 1] [lindex $box 3]] $box
    }
    dict for {span boxes} $rows {
        set boxes [lsort -integer -index 0 $boxes]
        foreach left [lrange $boxes 0 end-1] right [lrange $boxes 1 end] {
            lappend joins [list m3 [lindex $left 2] [lindex $left 1] [lindex $right 0] [lindex $left 3]]
        }
    }

    # Rise from each column's top plate to a bar one metal4 space above the
    # bottom contacts
    set tops [dict create]
    foreach plate [dict get $shapes mimcapcontact] {
        set key [list [lindex $plate 0] [lindex $plate 2]]
        if {![dict exists $tops $key] || [lindex $plate 3] > [lindex [dict get $tops $key] 3]} {
            dict set tops $key $plate
        }
    }
    if {[dict size $tops] < 2} {
        return $joins
    }
    set bar [expr {[tcl::mathfunc::max {*}[lmap r [dict get $shapes metal4] {lindex $r 3}]] + [u 0.3]}]
    set xs {}
    dict for {key plate} $tops {
        set x [expr {[lindex $plate 0] + 100}]
        lappend xs $x
        lappend joins [list m4 [expr {$x - 40}] [expr {[lindex $plate 3] - 40}] [expr {$x + 40}] [expr {$bar + 80}]]
    }
    lappend joins [list m4 [expr {[tcl::mathfunc::min {*}$xs] - 40}] $bar \
        [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$bar + 80}]]
    return $joins
}

# Return the bounding box of each group of touching rectangles
proc draw::islands {list} {
    set boxes {}
    foreach r $list {
        set merged $r
        set again 1
        while {$again} {
            set again 0
            set rest {}
            foreach box $boxes {
                lassign $box x1 y1 x2 y2
                lassign $merged mx1 my1 mx2 my2
                if {$x1 <= $mx2 && $mx1 <= $x2 && $y1 <= $my2 && $my1 <= $y2} {
                    set merged [union $box $merged]
                    set again 1
                } else {
                    lappend rest $box
                }
            }
            set boxes $rest
        }
        lappend boxes $merged
    }
    return $boxes
}

proc draw::cap_wire {device row} {
    set shapes [dict get $device shapes]
    set plates [lsort -integer -index 0 [lsort -integer -decreasing -index 3 [dict get $shapes mimcapcontact]]]
    set plate [lindex $plates 0]
    set mim [lindex [columns [dict get $shapes mimcap]] end]
    set bottom {}
    foreach r [dict get $shapes metal3] {
        set bottom [expr {$bottom eq "" ? $r : [union $bottom $r]}]
    }
    lassign [dict get $device nets] upper lower

    foreach join [dict get $device joins] {
        trect $device {*}$join
    }

    # Take the top plate out from the first column's top plate
    set x [expr {[lindex $plate 0] + 100}]
    set y [expr {[lindex $plate 3] - 40}]
    trect $device m4 [expr {$x - 40}] $y [expr {$x + 40}] [lindex $plate 3]
    stub $row $upper [tx $device $x] [ty $device $y] m4

    # Take the bottom plate out beside the last column's contact
    set x [expr {([lindex $mim 2] + [lindex $bottom 2]) / 2}]
    set y [expr {[lindex $bottom 3] - 40}]
    stub $row $lower [tx $device $x] [ty $device $y]
}

# Assign the tracks of one row's channel and return its top
proc draw::channel {row y power} {
    variable stubs
    variable rows
    variable supply_track
    set nets [dict create]
    foreach one [expr {[dict exists $stubs $row] ? [dict get $stubs $row] : {}}] {
        lassign $one net x
        dict lappend nets $net $x
    }

    # Order tracks by distance from the axis, so that mirrored nets pair up
    set keys {}
    dict for {net xs} $nets {
        set near [tcl::mathfunc::min {*}[lmap x $xs {expr {abs($x)}}]]
        set far [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
        set side [side $xs]
        lappend keys [list $net $side $near $far [llength $xs]]
    }
    set keys [lsort -index 0 $keys]
    set keys [lsort -integer -index 3 $keys]
    set keys [lsort -integer -index 2 $keys]

    # Share a track between mirrored nets unless one runs to a spine across the axis
    variable spine_sides
    set keys [lmap key $keys {
        lassign $key net side
        if {$side ne "both" && [dict exists $spine_sides $net]
                && [lsearch -inline -not [dict get $spine_sides $net] $side] ne ""} {
            lset key 1 both
        }
        set key
    }]
    set tracks {}
    set done {}
    foreach key $keys {
        lassign $key net side near far count
        if {$net in $done} continue
        set group [list $net]
        lappend done $net
        if {$side ne "both"} {
            foreach other $keys {
                lassign $other name oside onear ofar ocount
                if {$name ni $done && $oside ne "both" && $oside ne $side \
                        && $onear == $near && $ofar == $far && $ocount == $count && $near >= 100} {
                    lappend group $name
                    lappend done $name
                    break
                }
            }
        }
        lappend tracks $group
    }

    set y [expr {$y + [u 1.0]}]
    set placed {}
    foreach group $tracks {
        set width [expr {[lindex $group 0] in $power ? $supply_track : [u 0.4]}]
        set y [expr {$y + $width / 2}]
        foreach net $group {
            lappend placed [list $net $y $width]
        }
        set y [expr {$y + $width / 2 + [u 0.45]}]
    }
    lappend rows [list $row $placed]
    return [expr {$y + [u 0.55]}]
}

proc draw::side {xs} {
    set left [llength [lmap x $xs {if {$x < 0} {set x} else continue}]]
    set right [llength [lmap x $xs {if {$x > 0} {set x} else continue}]]
    if {$left == [llength $xs]} {return left}
    if {$right == [llength $xs]} {return right}
    return both
}

# Place spines for nets that reach more than one channel
proc draw::spines {edge power} {
    variable stubs
    variable rows
    variable supply_spine
    set where [dict create]
    set xs [dict create]
    foreach entry $rows {
        lassign $entry row placed
        foreach track $placed {
            dict lappend where [lindex $track 0] $row
        }
        foreach one [dict get $stubs $row] {
            dict lappend xs [lindex $one 0] [lindex $one 1]
        }
    }
    set left {}
    set right {}
    dict for {net list} $where {
        if {[llength [lsort -unique $list]] < 2} continue
        set side [side [dict get $xs $net]]
        set near [tcl::mathfunc::min {*}[lmap x [dict get $xs $net] {expr {abs($x)}}]]
        set key [list $net [lindex $list 0] $near [expr {$net in $power ? 0 : 1}]]
        if {$side ne "right"} {lappend left $key}
        if {$side ne "left"} {lappend right $key}
    }

    # Order spines alike on both sides, power outermost
    set spines [dict create]
    foreach list [list $left $right] sign {-1 1} {
        set list [lsort -index 0 $list]
        set list [lsort -integer -index 2 $list]
        set list [lsort -integer -index 1 $list]
        set list [lsort -integer -index 3 -decreasing $list]
        set x [expr {$edge + [u 1.5]}]
        foreach key $list {
            set net [lindex $key 0]
            set width [expr {$net in $power ? $supply_spine : [u 0.4]}]
            set x [expr {$x + $width / 2}]
            dict lappend spines $net [list [expr {$sign * $x}] $width]
            set x [expr {$x + $width / 2 + [u 0.6]}]
        }
    }
    return $spines
}

# Keep the spine sides of a dry pass and start over
proc draw::reset {edge power} {
    variable spine_sides
    variable stubs
    variable rows
    variable cuts
    variable spine_reach
    set spines [spines $edge $power]
    set spine_sides [dict map {net list} $spines {
        lmap spine $list {expr {[lindex $spine 0] < 0 ? "left" : "right"}}
    }]

    # Note how far the spines and their via pads reach
    set spine_reach $edge
    dict for {net list} $spines {
        foreach spine $list {
            lassign $spine x width
            set spine_reach [expr {max($spine_reach, abs($x) + max($width / 2, 50))}]
        }
    }
    set stubs [dict create]
    set rows {}
    set cuts {}
}

# Label each port at the stub of the device that pins lists for it, or
# else at the left end of its lowest track
proc draw::route {edge power ports pins} {
    variable stubs
    variable rows
    set spines [spines $edge $power]

    # Draw tracks and their junctions, then stubs
    set levels [dict create]
    set labelled {}
    foreach entry $rows {
        lassign $entry row placed
        set ys [dict create]
        foreach track $placed {
            lassign $track net y width
            dict set ys $net $y
            set list [lmap one [dict get $stubs $row] {
                if {[lindex $one 0] eq $net} {lindex $one 1} else continue
            }]
            if {[dict exists $spines $net]} {
                foreach spine [dict get $spines $net] {
                    lassign $spine x spine_width
                    lappend list $x
                    junction $x $y $spine_width $width
                    dict lappend levels $net $y
                }
            }
            set x1 [expr {[tcl::mathfunc::min {*}$list] - 40}]
            set x2 [expr {[tcl::mathfunc::max {*}$list] + 40}]
            rect m2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
            if {$net ni $ports || $net in $labelled} continue
            if {[dict exists $pins $net]} {
                set at [lsearch -inline -index 5 [lsearch -all -inline -index 0 [dict get $stubs $row] $net] [dict get $pins $net]]
                if {$at eq ""} continue
                set x [lindex $at 1]
                port_label $net [expr {$x - 40}] [expr {$y - $width / 2}] [expr {$x + 40}] [expr {$y + $width / 2}]
            } else {
                port_label $net $x1 [expr {$y - $width / 2}] [expr {$x1 + 80}] [expr {$y + $width / 2}]
            }
            lappend labelled $net
        }
        foreach one [dict get $stubs $row] {
            lassign $one net x y layer stub_width
            set top [dict get $ys $net]
            set half [expr {$stub_width / 2}]
            if {$layer eq "m4"} {
                rect m4 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$top + 40}]
                via34 $x $top
                via23 $x $top
            } elseif {$stub_width > 80} {
                rect m3 [expr {$x - $half}] [expr {$y - 40}] [expr {$x + $half}] [expr {$top + 40}]
                set track_half [expr {[lindex [lsearch -inline -index 0 $placed $net] 2] / 2}]
                via_area via23 [expr {$x - $half + 10}] [expr {$top - $track_half + 20}] \
                    [expr {$x + $half - 10}] [expr {$top + $track_half - 20}]
            } else {
                rect m3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$top + 40}]
                via23 $x $top
            }
        }
    }
    dict for {net list} $spines {
        set ys [dict get $levels $net]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        foreach spine [lsort -unique $list] {
            lassign $spine x width
            rect m4 [expr {$x - $width / 2}] [expr {$y1 - 40}] [expr {$x + $width / 2}] [expr {$y2 + 40}]
        }
    }
    foreach net $ports {
        if {$net ni $labelled} {
            if {[dict exists $pins $net]} {
                error "port $net has no stub of [dict get $pins $net] to label"
            }
            error "port $net has no track to label"
        }
    }
    return $spines
}

# Join a track to a spine, with a via array where both are wide
proc draw::junction {x y spine_width track_width} {
    if {$spine_width <= 80 || $track_width <= 80} {
        via23 $x $y
        via34 $x $y
        return
    }
    set dx [expr {$spine_width / 2 - 20}]
    set dy [expr {$track_width / 2 - 20}]
    via_area via23 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    via_area via34 [expr {$x - $dx + 10}] [expr {$y - $dy + 10}] [expr {$x + $dx - 10}] [expr {$y + $dy - 10}]
}

proc draw::port_label {net x1 y1 x2 y2} {
    variable port_index
    incr port_index
    box values $x1 $y1 $x2 $y2
    label $net c m2
    port make $port_index
}

# Draw the common-centroid input pair

proc draw::pair_make {a b} {
    set name [dict get $a name]
    foreach key {W L nf} {
        set one [expr {[dict exists $a sizes $key] ? [dict get $a sizes $key] : 1}]
        set other [expr {[dict exists $b sizes $key] ? [dict get $b sizes $key] : 1}]
        if {$one != $other} {
            error "[dict get $b where]: [dict get $b name]: $key differs from $name, so the pair cannot be common-centroid"
        }
    }
    if {[dict get $a model] ne [dict get $b model]} {
        error "[dict get $b where]: [dict get $b name]: model differs from $name"
    }
    foreach device [list $a $b] {
        single $device {m mult}
    }
    set fingers [expr {[dict exists $a sizes nf] ? int([dict get $a sizes nf]) : 1}]
    if {$fingers % 2} {
        error "[dict get $a where]: $name: nf=$fingers must be even to split over two rows"
    }
    set parameters [list w [format %.3f [expr {[dict get $a sizes W] / $fingers}]] \
        l [format %.3f [dict get $a sizes L]] nf 1 guard 0]
    set lower [generate ${name}_lower [dict get $a model] [list {*}$parameters topc 1 botc 0]]
    set upper [generate ${name}_upper [dict get $a model] [list {*}$parameters topc 0 botc 1]]
    set ls [shapes $lower]
    set us [shapes $upper]
    lassign [lindex [dict get $ls bbox] 0] x1 y1 x2 y2
    set pitch [expr {$x2 - $x1 + [u 0.6]}]
    set count [expr {$fingers + 2}]
    set reach [expr {($count - 1) * $pitch / 2 + max(-$x1, $x2)}]
    set ring [u 0.5]
    return [dict create kind pair a $a b $b lower $lower upper $upper ls $ls us $us \
        pitch $pitch count $count ring $ring half [expr {$reach + [u 0.7] + $ring}]]
}

proc draw::pair_draw {pair row y0} {
    dict with pair {}
    set nets_a [dict get $a nets]
    set nets_b [dict get $b nets]
    lassign $nets_a drain_a gate_a tail
    lassign $nets_b drain_b gate_b
    set name_a [dict get $a name]
    set name_b [dict get $b name]

    # Stack the rows and the middle bars
    set lbox [lindex [dict get $ls bbox] 0]
    set ubox [lindex [dict get $us bbox] 0]
    set lgate [lindex [dict get $ls polycont] 0]
    set ugate [lindex [dict get $us polycont] 0]
    set lower_y [expr {$y0 + $ring + [u 0.7] - [lindex $lbox 1]}]
    # Give each input one bar beside its row's gates and one inner bar, so
    # that both see alike capacitance
    set b_outer [expr {$lower_y + [lindex $lgate 3] + 6 + [u 0.55]}]
    set a_inner [expr {$b_outer + [u 0.9]}]
    set b_inner [expr {$a_inner + [u 0.9]}]
    set a_outer [expr {$b_inner + [u 0.9]}]
    set upper_y [expr {$a_outer + [u 0.55] - ([lindex $ugate 1] - 6)}]
    set ring_top [expr {$upper_y + [lindex $ubox 3] + [u 0.7] + $ring}]

    set x_tail 0
    set x_drain [u 1.0]
    set x_gate [u 2.0]
    set x_ring [u 3.0]
    if {$half - $ring < $x_ring + [u 0.5]} {
        error "$name_a: the pair is too narrow for its stubs"
    }

    # Spell the rows as mirror images
    set upper_letters D
    set lower_letters D
    for {set k 0} {$k < $count - 2} {incr k} {
        lappend upper_letters [expr {$k % 2 ? "B" : "A"}]
        lappend lower_letters [expr {$k % 2 ? "A" : "B"}]
    }
    lappend upper_letters D
    lappend lower_letters D

    set bars [dict create]
    set serial [dict create A 0 B 0 D 0]
    foreach level {lower upper} letters [list $lower_letters $upper_letters] \
            def [list $lower $upper] shapes [list $ls $us] y [list $lower_y $upper_y] {
        set stripes [columns [layer $shapes {mvndiffc mvpdiffc}]]
        set gate [lindex [dict get $shapes polycont] 0]
        set low [lindex $stripes 0 1]
        set high [lindex $stripes 0 3]
        set step [expr {($high - $low) / 4}]
        set ys [dict create $tail [expr {$y + $low + $step}] \
            $drain_a [expr {$y + $low + 2 * $step}] $drain_b [expr {$y + $low + 3 * $step}]]
        dict set bars $level $ys
        set xs [dict create $tail [list $x_tail] $drain_a [list [expr {-$x_drain}]] $drain_b [list $x_drain]]

        for {set k 0} {$k < $count} {incr k} {
            set letter [lindex $letters $k]
            set x [expr {int(round(($k - ($count - 1) / 2.0) * $pitch))}]
            dict incr serial $letter
            set instance [dict get [dict create A $name_a B $name_b D XDUMMY] $letter]_[dict get $serial $letter]
            place $instance $def $x $y 0
            set left [expr {$x + ([lindex $stripes 0 0] + [lindex $stripes 0 2]) / 2}]
            set right [expr {$x + ([lindex $stripes 1 0] + [lindex $stripes 1 2]) / 2}]
            set gy1 [expr {$y + [lindex $gate 1] - 6}]
            set gy2 [expr {$y + [lindex $gate 3] + 6}]

            if {$letter eq "D"} {
                # Tie the dummy's gate to its source and drain
                dict lappend xs $tail $left $right
                via12 $left [dict get $ys $tail]
                via12 $right [dict get $ys $tail]
                if {$level eq "lower"} {
                    rect m1 [expr {$x + [lindex $stripes 0 0] - 6}] [expr {$y + $high - 60}] \
                        [expr {$x + [lindex $stripes 1 2] + 6}] $gy2
                } else {
                    rect m1 [expr {$x + [lindex $stripes 0 0] - 6}] $gy1 \
                        [expr {$x + [lindex $stripes 1 2] + 6}] [expr {$y + $low + 60}]
                }
                continue
            }
            set drain [expr {$letter eq "A" ? $drain_a : $drain_b}]
            lassign [expr {$x < 0 ? [list $right $left] : [list $left $right]}] dx sx
            dict lappend xs $drain $dx
            dict lappend xs $tail $sx
            via12 $dx [dict get $ys $drain]
            via12 $sx [dict get $ys $tail]

            # Run the gate to its middle bar
            if {$level eq "lower"} {
                set target [expr {$letter eq "A" ? $a_inner : $b_outer}]
                rect m1 [expr {$x - 30}] $gy1 [expr {$x + 30}] [expr {$target + 34}]
            } else {
                set target [expr {$letter eq "A" ? $a_outer : $b_inner}]
                rect m1 [expr {$x - 30}] [expr {$target - 34}] [expr {$x + 30}] $gy2
            }
            via12 $x $target
            dict lappend gatexs [expr {$letter eq "A" ? "A" : "B"}] $x
        }
        dict for {net list} $xs {
            set yc [dict get $ys $net]
            rect m2 [expr {[tcl::mathfunc::min {*}$list] - 40}] [expr {$yc - 50}] \
                [expr {[tcl::mathfunc::max {*}$list] + 40}] [expr {$yc + 50}]
        }
        via23 $x_tail [dict get $ys $tail]
        via23 [expr {-$x_drain}] [dict get $ys $drain_a]
        via23 $x_drain [dict get $ys $drain_b]
    }

    # Lay the middle bars
    set axs [concat [dict get $gatexs A] [expr {-$x_gate}]]
    set bxs [concat [dict get $gatexs B] $x_gate]
    foreach xs [list $axs $axs $bxs $bxs] yc [list $a_inner $a_outer $b_outer $b_inner] \
            x [list [expr {-$x_gate}] [expr {-$x_gate}] $x_gate $x_gate] {
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 40}] [expr {$yc - 40}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 40}] [expr {$yc + 40}]
        via23 $x $yc
    }

    # Draw the substrate ring
    set outer [list [expr {-$half}] $y0 $half $ring_top]
    lassign $outer rx1 ry1 rx2 ry2
    set c [expr {$ring / 2}]
    set sides [list \
        [list $rx1 $ry1 $rx2 [expr {$ry1 + $ring}] h] \
        [list $rx1 [expr {$ry2 - $ring}] $rx2 $ry2 h] \
        [list $rx1 $ry1 [expr {$rx1 + $ring}] $ry2 v] \
        [list [expr {$rx2 - $ring}] $ry1 $rx2 $ry2 v]]
    # Contact the diffusion to local interconnect all round, and that to
    # metal1 only where the ring is tied, which keeps the extraction small
    foreach side $sides {
        lassign $side x1 y1 x2 y2 direction
        rect mvpsd $x1 $y1 $x2 $y2
        if {$direction eq "h"} {
            set yc [expr {($y1 + $y2) / 2}]
            rect li $x1 [expr {$yc - 33}] $x2 [expr {$yc + 33}]
            cut mvpsc [expr {$x1 + $ring + 40}] [expr {$yc - 17}] [expr {$x2 - $ring - 40}] [expr {$yc + 17}]
        } else {
            set xc [expr {($x1 + $x2) / 2}]
            rect li [expr {$xc - 33}] $y1 [expr {$xc + 33}] $y2
            cut mvpsc [expr {$xc - 17}] [expr {$y1 + $ring + 40}] [expr {$xc + 17}] [expr {$y2 - $ring - 40}]
        }
    }
    set ring_y [expr {$ry2 - $c}]
    set body [lindex $nets_a 3]
    foreach x [list [expr {-$x_ring}] $x_ring] {
        mcon $x $ring_y
        via12 $x $ring_y
        via23 $x $ring_y
        stub $row $body $x $ring_y
    }

    stub $row $tail $x_tail [dict get $bars lower $tail]
    stub $row $drain_a [expr {-$x_drain}] [dict get $bars lower $drain_a]
    stub $row $drain_b $x_drain [dict get $bars lower $drain_b]
    stub $row $gate_a [expr {-$x_gate}] $a_inner
    stub $row $gate_b $x_gate $b_outer
    return $ring_top
}
