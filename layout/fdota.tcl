# fdota layout

set here [file dirname [file normalize [info script]]]
source [file join $here netlist_sizes.tcl]
source [file join $here draw.tcl]

# Let tests point these at copies
set netlist_path [expr {[info exists env(FDOTA_NETLIST)] ? $env(FDOTA_NETLIST) : "build/netlist/fdota.spice"}]
set out_dir [expr {[info exists env(FDOTA_LAYOUT_DIR)] ? $env(FDOTA_LAYOUT_DIR) : "build/layout"}]

# List rows bottom up: centred devices, then mirror pairs from the axis out
set floorplan {
    {center {} sides {{XM11A XM11B}}}
    {center {XMCN XRB2 XMCP} sides {}}
    {center {XMB7 XMB2 XMB1 XM0 XMB5 XME0 XRB1} sides {}}
    {center {PAIR} sides {{XM3A XM3B} {XME1A XME1B}}}
    {center {} sides {{XRZA XRZB} {XCSA XCSB} {XCCA XCCB}}}
    {center {XMX XMB3 XME2A XMB6} sides {{XM7A XM7B} {XM8A XM8B}}}
    {center {XMB3C XMB4} sides {{XM5A XM5B} {XMSA XMSB} {XM9A XM9B}}}
}
# Stand long mirror pairs upright outside the spines, from the block bottom
set columns {{XRSA XRSB}}
# Lay these resistors on their side
set turned {XRB1 XRB2}
set pair {XM1A XM1B}
set power {vdd vss}
# Pin the outputs where the common-mode sense taps them, so that no output
# current runs between the sense and the pin, and ibias at its diode
set pins {outp XRSA outn XRSB ibias XMB1}

# Exit with exit, because quit returns status 0
proc fail {message} {
    puts stderr "fdota.tcl: $message"
    exit 1
}

proc build {} {
    global netlist_path out_dir floorplan pair power columns pins

    # Remove the old GDS, so that a failed run leaves none
    file delete -force [file join $out_dir fdota.gds]
    set netlist [netlist_sizes::parse $netlist_path]
    set ports [dict get $netlist ports]

    # Check the floorplan against the netlist
    set planned $pair
    foreach row $floorplan {
        foreach name [dict get $row center] {
            if {$name ne "PAIR"} {lappend planned $name}
        }
        foreach sides [dict get $row sides] {
            lappend planned {*}$sides
        }
    }
    foreach sides $columns {
        lappend planned {*}$sides
    }
    set names [lmap device [dict get $netlist devices] {dict get $device name}]
    foreach name $names {
        if {$name ni $planned} {
            error "$netlist_path: $name has no place in the floorplan"
        }
    }
    foreach name $planned {
        if {$name ni $names} {
            error "$netlist_path: no device $name, which the floorplan places"
        }
    }
    foreach {net name} $pins {
        if {$net ni $ports} {
            error "pin $net is not a port of $netlist_path"
        }
        if {$name ni $planned} {
            error "pin $net names $name, which the floorplan does not place"
        }
    }

    file mkdir $out_dir
    set draw::scratch [file normalize [file join $out_dir cells]]
    file delete -force $draw::scratch
    file mkdir $draw::scratch

    units internal
    snap internal
    load fdota
    tech unlock *

    # Run a dry pass to learn the spine sides that track sharing needs
    set draw::dry 1
    set edge [rows $netlist]
    draw::reset $edge $power
    set draw::dry 0
    set edge [rows $netlist]

    draw::route $edge $power $ports $pins
    draw::flush_cuts

    # Write the GDS
    select top cell
    gds write [file join $out_dir fdota.gds]
    puts "fdota: wrote [file join $out_dir fdota.gds], [format {%.2f x %.2f um} \
        [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 200.0}] \
        [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}]]"
}

proc make {device} {
    global made turned
    set name [dict get $device name]
    if {![info exists made($name)]} {
        set kind [dict get $device kind]
        set turn [expr {$name in $turned}]
        if {$turn && $kind ne "res"} {
            error "$name: only resistors can be turned"
        }
        set device [dict merge $device [dict create turn $turn]]
        set made($name) [dict merge [draw::${kind}_make $device] [dict create kind $kind]]
    }
    return $made($name)
}

proc make_pair {a b} {
    global made
    if {![info exists made(PAIR)]} {
        set made(PAIR) [draw::pair_make $a $b]
    }
    return $made(PAIR)
}

# Place and wire each row, lay its channel, return the half width
proc rows {netlist} {
    global floorplan pair power columns
    set waiting $columns
    # Start the columns clear of the spines that the dry pass found
    set draw::column_reach [expr {$draw::spine_reach + [draw::u 1.5]}]
    set y 0
    set edge 0
    set index 0
    foreach row $floorplan {
        incr index
        set entries {}
        foreach name [dict get $row center] {
            if {$name eq "PAIR"} {
                lappend entries [make_pair [netlist_sizes::find $netlist [lindex $pair 0]] \
                    [netlist_sizes::find $netlist [lindex $pair 1]]]
            } else {
                lappend entries [make [netlist_sizes::find $netlist $name]]
            }
        }
        set kinds [lmap entry $entries {dict get $entry kind}]
        foreach name [concat {*}[dict get $row sides]] {
            lappend kinds [dict get [make [netlist_sizes::find $netlist $name]] kind]
        }

        # Keep MIM caps 1.34 um from unrelated metal3 below (capm.11)
        if {"cap" in $kinds} {
            incr y [draw::u 1.0]
        }
        set width [expr {-$draw::gap * 2}]
        foreach entry $entries {
            incr width [expr {2 * [dict get $entry half] + 2 * $draw::gap}]
        }
        set width [expr {max($width, 0)}]

        # Place the centre group, then the pairs outward
        set placed {}
        set x [expr {-$width / 2}]
        foreach entry $entries {
            set half [dict get $entry half]
            lappend placed [dict merge $entry [dict create x [expr {$x + $half}] flip 0]]
            set x [expr {$x + 2 * $half + 2 * $draw::gap}]
        }
        set reach [expr {$width / 2 + ($width > 0 ? 2 * $draw::gap : $draw::gap)}]
        foreach sides [dict get $row sides] {
            lassign $sides left right
            set a [make [netlist_sizes::find $netlist $left]]
            set b [make [netlist_sizes::find $netlist $right]]
            set half [expr {max([dict get $a half], [dict get $b half])}]
            set x [expr {$reach + $half}]
            lappend placed [dict merge $a [dict create x [expr {-$x}] flip 0]]
            lappend placed [dict merge $b [dict create x $x flip 1]]
            set reach [expr {$x + $half + 2 * $draw::gap}]
        }
        set edge [expr {max($edge, $reach)}]

        set top $y
        set wells {}
        foreach entry $placed {
            if {[dict get $entry kind] eq "pair"} {
                set draw::owner [dict get $entry a name]
                set top [expr {max($top, [draw::pair_draw $entry $index $y])}]
                continue
            }
            lassign [lindex [dict get $entry shapes bbox] 0] x1 y1 x2 y2
            set entry [dict merge $entry [dict create y [expr {$y - $y1}]]]
            draw::place [dict get $entry name] [dict get $entry def] [dict get $entry x] [dict get $entry y] \
                [dict get $entry flip] [dict get $entry turn]
            set draw::owner [dict get $entry name]
            draw::[dict get $entry kind]_wire $entry $index
            set top [expr {max($top, [dict get $entry y] + $y2)}]
            if {[dict exists $entry shapes nwell]} {
                lappend wells [list [expr {[dict get $entry x] - [dict get $entry half]}] $y \
                    [expr {[dict get $entry x] + [dict get $entry half]}] [expr {[dict get $entry y] + $y2}]]
            }
        }

        # Merge the row's wells to avoid well spacing
        if {[llength $wells] > 1} {
            set box [lindex $wells 0]
            foreach well $wells {
                set box [draw::union $box $well]
            }
            draw::rect nwell {*}$box
        }

        # Keep the channel's via pads 1.34 um above MIM caps too (capm.11)
        if {"cap" in $kinds} {
            incr top [draw::u 0.5]
        }
        set waiting [stand $netlist $waiting $index $top [expr {$index == [llength $floorplan]}]]
        set y [draw::channel $index $top $power]
    }

    return $edge
}

# Stand each waiting column pair whose top clears this row's channel, or
# any left on the last row, and return those still waiting
proc stand {netlist waiting row top last} {
    set still {}
    foreach sides $waiting {
        set entries [lmap name $sides {make [netlist_sizes::find $netlist $name]}]
        set height 0
        set half 0
        foreach entry $entries {
            lassign [lindex [dict get $entry shapes bbox] 0] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
            set half [expr {max($half, [dict get $entry half])}]
        }
        if {$height > $top && !$last} {
            lappend still $sides
            continue
        }

        # Sink the column below the block bottom when no channel clears it
        set bottom [expr {min(0, $top - $height)}]
        set x [expr {$draw::column_reach + $half}]
        foreach entry $entries sign {-1 1} {
            set y1 [lindex [dict get $entry shapes bbox] 0 1]
            set entry [dict merge $entry [dict create x [expr {$sign * $x}] \
                y [expr {$bottom - $y1}] flip [expr {$sign > 0}]]]
            draw::place [dict get $entry name] [dict get $entry def] [dict get $entry x] [dict get $entry y] \
                [dict get $entry flip] [dict get $entry turn]
            set draw::owner [dict get $entry name]
            draw::[dict get $entry kind]_wire $entry $row
        }
        set draw::column_reach [expr {$x + $half + 2 * $draw::gap}]
    }
    return $still
}

if {[catch build message]} {
    fail "$message"
}
quit -noprompt
