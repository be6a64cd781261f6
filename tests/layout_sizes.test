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
            set nets [lrange $line 1 end-1]
        }
    }
    if {$cell eq ""} {
        error "no instance $instance in the extracted netlist"
    }

    # Name each node on a port of the cell by the instance's net
    set cards {}
    set inside 0
    foreach line [split $text \n] {
        if {[lindex $line 0] eq ".subckt"} {
            set inside [expr {[lindex $line 1] eq $cell}]
            set ports [lrange $line 2 end]
        } elseif {$inside && [string match X* $line]} {
            lappend cards [lmap word $line {
                set index [lsearch -exact $ports $word]
                if {$index < 0} {set word} else {lindex $nets $index}
            }]
        }
    }
    return $cards
}

# Return a MIM's plate count, their sizes, how many terminal pairs they
# use, the first pair's bottom plate net and whether its top plate differs
proc drawn_plates {gds instance} {
    set cards [drawn_devices $gds $instance]
    set sizes {}
    set pairs {}
    foreach card $cards {
        if {![regexp {\sw=([0-9.]+)} $card -> w] || ![regexp {\sl=([0-9.]+)} $card -> l]} {
            error "$instance: no w or l in the extracted card $card"
        }
        lappend sizes "$w x $l"
        lappend pairs [lrange $card 1 2]
    }
    set pairs [lsort -unique $pairs]
    lassign [lindex $pairs 0] top bottom
    list [llength $cards] [lsort -unique $sizes] [llength $pairs] $bottom [expr {$top ne $bottom}]
}

# Write a copy of the test netlist with each pattern replaced, and return its path
proc netlist_variant {folder name edits} {
    global cases
    set channel [open [file join $cases layout_sizes_fdota.spice] r]
    set text [read $channel]
    close $channel
    foreach {pattern replacement} $edits {
        if {![regsub $pattern $text $replacement text]} {
            error "$name: $pattern not found in the test netlist"
        }
    }
    file mkdir [file join $folder $name]
    set path [file join $folder $name fdota.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Draw a netlist that must fail, and return whether it failed, the line and
# message of its error, and whether a GDS was left
proc layout_failure {netlist} {
    set folder [file dirname $netlist]
    set failed [catch {draw_layout $netlist $folder} message]
    set where none
    regexp {:(\d+: X\w+: [^\n]*)} $message -> where
    list $failed $where [file exists [file join $folder fdota.gds]]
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

test layout_sizes-3.4 {a multiplier of 2 on a resistor or a transistor fails the layout with its line and leaves no GDS} -setup {
    set folder [makeDirectory layout_multiplier]
    set variants {}
    foreach {name pattern replacement} {
        XRZA {(\nXRZA [^\n]* m=)1\n} "\\12\n"
        XM9A {(\nXM9A [^\n]*\n\+[^\n]* m=)1\n} "\\12\n"
    } {
        lappend variants $name [netlist_variant $folder $name [list $pattern $replacement]]
    }
} -body {
    lmap {name netlist} $variants {
        progress "drawing the test netlist with a multiplier of 2 on $name"
        layout_failure $netlist
    }
} -cleanup {
    removeDirectory layout_multiplier
} -result {{1 {52: XRZA: m other than 1 is not drawn} 0} {1 {44: XM9A: m other than 1 is not drawn} 0}}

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

test layout_sizes-3.6 {each Miller capacitor with MF=2 and m=2 is drawn as two plates of its size in parallel} -setup {
    set folder [makeDirectory layout_plates]
    set netlist [netlist_variant $folder two {
        {(\nXCCA [^\n]*) W=27 L=27 MF=1 m=1\n} "\\1 W=22 L=22 MF=2 m=2\n"
        {(\nXCCB [^\n]*) W=27 L=27 MF=1 m=1\n} "\\1 W=22 L=22 MF=2 m=2\n"
    }]
} -body {
    progress "drawing the test netlist with two 22 um plates for each Miller capacitor"
    set gds [draw_layout $netlist [file dirname $netlist]]
    progress "extracting the plates of XCCA and XCCB"
    lmap instance {XCCA XCCB} {drawn_plates $gds $instance}
} -cleanup {
    removeDirectory layout_plates
} -result {{2 {{22 x 22}} 1 outp 1} {2 {{22 x 22}} 1 outn 1}}

test layout_sizes-3.7 {a side outside what Magic's generator draws fails the layout with its line and leaves no GDS} -setup {
    set folder [makeDirectory layout_side]
    set variants {}
    foreach {name replacement} {
        wide {W=30.5 L=27}
        long {W=27 L=30.5}
        narrow {W=1.5 L=27}
    } {
        lappend variants $replacement [netlist_variant $folder $name \
            [list {(\nXCCA [^\n]*) W=27 L=27 } "\\1 $replacement "]]
    }
} -body {
    lmap {sides netlist} $variants {
        progress "drawing the test netlist with XCCA at $sides"
        layout_failure $netlist
    }
} -cleanup {
    removeDirectory layout_side
} -result {{1 {54: XCCA: W=30.5 is above 30 um, the largest side that Magic's generator draws} 0} {1 {54: XCCA: L=30.5 is above 30 um, the largest side that Magic's generator draws} 0} {1 {54: XCCA: W=1.5 is below 2 um, the smallest side that Magic's generator draws} 0}}

test layout_sizes-3.8 {a Miller capacitor at the generator's largest side, 30 um, is drawn at that size} -setup {
    set folder [makeDirectory layout_largest]
    set netlist [netlist_variant $folder largest {
        {(\nXCCA [^\n]*) W=27 L=27 } "\\1 W=30 L=30 "
        {(\nXCCB [^\n]*) W=27 L=27 } "\\1 W=30 L=30 "
    }]
} -body {
    progress "drawing the test netlist with 30 um Miller capacitors"
    set gds [draw_layout $netlist [file dirname $netlist]]
    lmap instance {XCCA XCCB} {drawn_plates $gds $instance}
} -cleanup {
    removeDirectory layout_largest
} -result {{1 {{30 x 30}} 1 outp 1} {1 {{30 x 30}} 1 outn 1}}

test layout_sizes-3.9 {an MF that is not a whole positive number, or an m that differs from it, fails the layout with its line and leaves no GDS} -setup {
    set folder [makeDirectory layout_plate_count]
    set variants {}
    foreach {name replacement} {
        single_m {MF=2 m=1}
        zero {MF=0 m=0}
        garbled {MF=2x m=2}
        half {MF=1.5 m=1.5}
    } {
        lappend variants $replacement [netlist_variant $folder $name \
            [list {(\nXCCA [^\n]*) MF=1 m=1\n} "\\1 $replacement\n"]]
    }
} -body {
    lmap {counts netlist} $variants {
        progress "drawing the test netlist with XCCA at $counts"
        layout_failure $netlist
    }
} -cleanup {
    removeDirectory layout_plate_count
} -result {{1 {54: XCCA: m=1 differs from MF=2, the number of plates drawn} 0} {1 {54: XCCA: MF=0 is not a positive number} 0} {1 {54: XCCA: MF=2x is not a positive number} 0} {1 {54: XCCA: MF=1.5 is not a whole number of plates} 0}}

cleanupTests
if {$::tcltest::testSingleFile} {
    file delete -force [configure -tmpdir]
}
