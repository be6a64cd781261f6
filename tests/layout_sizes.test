# Layout size reader tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] layout_sizes-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
source [file join $root layout netlist_sizes.tcl]

proc progress {text} {
    puts "layout_sizes: $text"
    flush stdout
}

# Return the error message of a parse, or "" when it succeeds
proc parse_error {path} {
    if {[catch {netlist_sizes::parse $path} message]} {
        return $message
    }
    return ""
}

proc magic_run {script} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set rc [file join $pdk sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1
}

# Draw the layout from a netlist into a folder of its own
proc draw_layout {netlist folder} {
    global env root
    set env(FDOTA_NETLIST) $netlist
    set env(FDOTA_LAYOUT_DIR) $folder
    try {
        set here [pwd]
        cd $root
        magic_run [file join $root layout fdota.tcl]
    } finally {
        cd $here
        unset env(FDOTA_NETLIST) env(FDOTA_LAYOUT_DIR)
    }
    return [file join $folder fdota.gds]
}

# Extract a GDS with Magic and return the device cards inside one instance
proc drawn_devices {gds instance} {
    set folder [file join [file dirname $gds] extract]
    set spice [file join $folder fdota.spice]
    if {![file exists $spice]} {
        file mkdir $folder
        set script [file join $folder extract.tcl]
        set channel [open $script w]
        puts $channel [list cd $folder]
        puts $channel [list gds read $gds]
        puts $channel "load fdota\nselect top cell\nextract all\next2spice lvs"
        puts $channel [list ext2spice -o $spice]
        puts $channel "quit -noprompt"
        close $channel
        magic_run $script
    }

    set channel [open $spice r]
    set text [string map [list "\n+" " "] [read $channel]]
    close $channel
    set cell ""
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "X$instance"} {
            set cell [lindex $line end]
        }
    }
    if {$cell eq ""} {
        error "no instance $instance in the extracted netlist"
    }
    set cards {}
    set inside 0
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt"} {
            set inside [expr {[lindex $line 1] eq $cell}]
        } elseif {$inside && [string match X* $line]} {
            lappend cards $line
        }
    }
    return $cards
}

# Add up the drawn widths inside one instance
proc drawn_width {gds instance} {
    set width 0.0
    foreach card [drawn_devices $gds $instance] {
        if {[regexp {\sw=([0-9.e+-]+)} $card -> w]} {
            set width [expr {$width + $w}]
        }
    }
    return $width
}

test layout_sizes-1.1 {every device of an xschem netlist is read, continuation lines included} -body {
    set netlist [netlist_sizes::parse [file join $cases layout_sizes_fdota.spice]]
    set device [netlist_sizes::find $netlist XMB3C]
    list [llength [dict get $netlist devices]] [dict get $netlist ports] \
        [dict get $device nets] [dict get $device model] [dict get $device sizes]
} -result {42 {inp inn outp outn vcm ibias cmsense cmin vdd vss} {vbp vbpc pb3 vdd} sky130_fd_pr__pfet_g5v0d10v5 {L 1.0 W 16.0 nf 2.0 mult 1.0 m 1.0}}

test layout_sizes-1.2 {resistor and capacitor sizes are read} -body {
    set netlist [netlist_sizes::parse [file join $cases layout_sizes_fdota.spice]]
    list [dict get [netlist_sizes::find $netlist XRZA] sizes L] \
        [dict get [netlist_sizes::find $netlist XRSA] sizes L] \
        [dict get [netlist_sizes::find $netlist XCCA] sizes W] \
        [dict get [netlist_sizes::find $netlist XCCA] nets]
} -result {9.0 144.0 27.0 {za outp}}

test layout_sizes-2.1 {a missing netlist fails and names the file} -body {
    parse_error [file join $cases no_such_netlist.spice]
} -match glob -result "netlist */tests/cases/no_such_netlist.spice: no such file*"

test layout_sizes-2.2 {a netlist without the fdota subcircuit fails} -body {
    parse_error [file join $cases layout_sizes_no_subckt.spice]
} -match glob -result "*layout_sizes_no_subckt.spice: no .subckt fdota"

test layout_sizes-2.3 {a width that is not a number fails at its card's first line} -body {
    parse_error [file join $cases layout_sizes_garbled_w.spice]
} -match glob -result "*layout_sizes_garbled_w.spice:4: XM0: W=4x5 is not a positive number"

test layout_sizes-2.4 {an unknown model fails with its line} -body {
    parse_error [file join $cases layout_sizes_unknown_model.spice]
} -match glob -result "*layout_sizes_unknown_model.spice:4: XMB2: unknown model \"sky130_fd_pr__nfet_01v8\""

test layout_sizes-2.5 {a resistor without a length fails} -body {
    parse_error [file join $cases layout_sizes_missing_l.spice]
} -match glob -result "*layout_sizes_missing_l.spice:3: XRB1: sky130_fd_pr__res_high_po_0p35 needs L"

test layout_sizes-2.6 {a parameter given twice on one card fails, whatever its case} -setup {
    set folder [makeDirectory duplicate]
    set channel [open [file join $cases layout_sizes_fdota.spice] r]
    set text [read $channel]
    close $channel
    set paths {}
    foreach {name added} {twice m=2 case M=1} {
        if {![regsub {(\nXM9A [^\n]*nf=4) } $text "\\1 $added " changed]} {
            error "XM9A nf=4 not found in the test netlist"
        }
        set path [file join $folder $name.spice]
        set channel [open $path w]
        puts -nonewline $channel $changed
        close $channel
        lappend paths $path
    }
} -body {
    lmap path $paths {
        set message [parse_error $path]
        regsub {^.*/} $message {} message
        set message
    }
} -cleanup {
    removeDirectory duplicate
} -result {{twice.spice:44: XM9A: parameter m is given twice} {case.spice:44: XM9A: parameter m is given twice}}

test layout_sizes-3.1 {the layout script fails on a missing netlist and leaves no GDS} -setup {
    set folder [makeDirectory layout_missing]
} -body {
    progress "drawing from a missing netlist"
    list [catch {draw_layout [file join $folder none.spice] $folder} message] \
        [string match "*netlist */none.spice: no such file*" $message] \
        [file exists [file join $folder fdota.gds]]
} -cleanup {
    removeDirectory layout_missing
} -result {1 1 0}

test layout_sizes-3.2 {a wider device in the netlist is drawn wider} -setup {
    set folder [makeDirectory layout_width]
    set channel [open [file join $cases layout_sizes_fdota.spice] r]
    set text [read $channel]
    close $channel
    if {![regsub {(\nXM11A [^\n]* W=)110 } $text {\1132 } wider]} {
        error "XM11A W=110 not found in the test netlist"
    }
    file mkdir [file join $folder base] [file join $folder wide]
    set channel [open [file join $folder wide fdota.spice] w]
    puts -nonewline $channel $wider
    close $channel
} -body {
    progress "drawing the test netlist"
    set base [drawn_width [draw_layout [file join $cases layout_sizes_fdota.spice] [file join $folder base]] XM11A]
    progress "drawing it again with XM11A at W=132"
    set wide [drawn_width [draw_layout [file join $folder wide fdota.spice] [file join $folder wide]] XM11A]
    progress "XM11A drawn at W=$base, then W=$wide"
    list [format %.2f $base] [format %.2f $wide]
} -cleanup {
    removeDirectory layout_width
} -result {110.00 132.00}

test layout_sizes-3.3 {each sense resistor is drawn as one device of its full length} -setup {
    set folder [makeDirectory layout_sense]
} -body {
    progress "drawing the test netlist to check the sense resistors"
    set gds [draw_layout [file join $cases layout_sizes_fdota.spice] $folder]
    lmap instance {XRSA XRSB} {
        set cards [drawn_devices $gds $instance]
        set length none
        regexp {\sl=([0-9.]+)} [lindex $cards 0] -> length
        list [llength $cards] $length
    }
} -cleanup {
    removeDirectory layout_sense
} -result {{1 144} {1 144}}

test layout_sizes-3.4 {a multiplier of 2 on a device fails the layout with its line and leaves no GDS} -setup {
    set folder [makeDirectory layout_multiplier]
    set channel [open [file join $cases layout_sizes_fdota.spice] r]
    set text [read $channel]
    close $channel
    set variants {}
    foreach {name pattern replacement} {
        XCCA {(\nXCCA [^\n]* MF=)1 } {\12 }
        XRZA {(\nXRZA [^\n]* m=)1\n} "\\12\n"
        XM9A {(\nXM9A [^\n]*\n\+[^\n]* m=)1\n} "\\12\n"
    } {
        if {![regsub $pattern $text $replacement changed]} {
            error "$name: pattern not found in the test netlist"
        }
        file mkdir [file join $folder $name]
        set channel [open [file join $folder $name fdota.spice] w]
        puts -nonewline $channel $changed
        close $channel
        lappend variants $name
    }
} -body {
    lmap name $variants {
        progress "drawing the test netlist with a multiplier of 2 on $name"
        set out [file join $folder $name]
        set failed [catch {draw_layout [file join $out fdota.spice] $out} message]
        set where none
        regexp {:(\d+: \S+: (?:m|MF|mult) other than 1 is not drawn)} $message -> where
        list $failed $where [file exists [file join $out fdota.gds]]
    }
} -cleanup {
    removeDirectory layout_multiplier
} -result {{1 {54: XCCA: MF other than 1 is not drawn} 0} {1 {52: XRZA: m other than 1 is not drawn} 0} {1 {44: XM9A: m other than 1 is not drawn} 0}}

test layout_sizes-3.5 {a pin at a device that the floorplan does not place fails the layout and leaves no GDS} -setup {
    set folder [makeDirectory layout_pin]
    set copy [file join $folder layout]
    file mkdir $copy
    foreach path [glob [file join $root layout *.tcl]] {
        file copy $path $copy
    }
    exec patch -s -d $copy -p0 < [file join $cases layout_pin_unplaced.patch]
} -body {
    progress "drawing with ibias pinned at a device that is not placed"
    global env
    set env(FDOTA_NETLIST) [file join $cases layout_sizes_fdota.spice]
    set env(FDOTA_LAYOUT_DIR) $folder
    try {
        set here [pwd]
        cd $root
        set failed [catch {magic_run [file join $copy fdota.tcl]} message]
    } finally {
        cd $here
        unset env(FDOTA_NETLIST) env(FDOTA_LAYOUT_DIR)
    }
    list $failed [string match "*pin ibias names XMB9, which the floorplan does not place*" $message] \
        [file exists [file join $folder fdota.gds]]
} -cleanup {
    removeDirectory layout_pin
} -result {1 1 0}

cleanupTests
if {$::tcltest::testSingleFile} {
    file delete -force [configure -tmpdir]
}
