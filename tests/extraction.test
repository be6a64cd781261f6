# Extraction check tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] extraction-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set script [file join $root layout extraction.tcl]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
source $script

proc progress {text} {
    puts "extraction: $text"
    flush stdout
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Copy a case with the kit's folder filled in
proc with_kit {name folder} {
    global cases pdk
    set text [string map [list @PDK_ROOT@ $pdk] [read_text [file join $cases $name]]]
    return [write_text [file join $folder $name] $text]
}

# Run the script as a command and return its exit status and output
proc run_script {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $status $output]
}

test extraction-1.1 {resistors and nodes are counted in all and for each net, continuation lines included} -body {
    set result [extraction::count [file join $cases extraction_small.spice]]
    list [dict get $result resistors] [dict get $result nodes] \
        [dict get $result nets vss] [dict get $result nets vdd] [dict get $result nets a] [dict get $result nets g]
} -result {5 10 {3 4} {1 2} {1 2} {0 1}}

test extraction-1.2 {a resistor count one past the budget fails and names both, and the count at the budget passes} -body {
    set small [file join $cases extraction_small.spice]
    lassign [run_script count $small -budget 4] over overText
    lassign [run_script count $small -budget 5] at atText
    list $over [string match "*5 resistors, over the budget of 4*" $overText] \
        $at [string match "*5 resistors, within the budget of 5*" $atText]
} -result {1 1 0 1}

test extraction-1.3 {a missing, garbled, unknown or open netlist fails with its line} -body {
    lmap name {none.spice extraction_garbled.spice extraction_unknown.spice extraction_open.spice} {
        set failed [catch {extraction::count [file join $cases $name]} message]
        list $failed [regsub {^.*/} $message {}]
    }
} -result {{1 none.spice} {1 {extraction_garbled.spice:3: garbled R0: R0 vss vss__n1}} {1 {extraction_unknown.spice:4: unknown element Q0}} {1 {extraction_open.spice: no complete .subckt ... .ends}}}

test extraction-1.4 {a netlist without resistors is no resistive extraction and fails} -setup {
    set folder [makeDirectory count_plain]
    write_text [file join $folder plain.spice] ".subckt blk a vss\nC0 a vss 1e-15\n.ends\n"
} -body {
    list [catch {extraction::count [file join $folder plain.spice]} message] [string match "*no resistors*" $message]
} -cleanup {
    removeDirectory count_plain
} -result {1 1}

test extraction-2.1 {a difference just past the limit fails in either sign, one just inside passes} -body {
    set schematic {c1 1.0 c2 -2.0 c3 0.5}
    set extracted {c1 4.001 c2 -5.001 c3 3.499}
    dict get [extraction::compare $schematic $extracted 3] failed
} -result {c1 c2}

test extraction-2.2 {the largest difference is found whichever corner comes first} -body {
    set first [extraction::compare {a 0.0 b 0.0} {a 1.5 b -2.5} 3]
    set second [extraction::compare {b 0.0 a 0.0} {b -2.5 a 1.5} 3]
    set third [extraction::compare {a 0.0 b 0.0} {a -2.5 b 1.5} 3]
    list [lindex [dict get $first worst] 0] [lindex [dict get $second worst] 0] [lindex [dict get $third worst] 0]
} -result {b b a}

test extraction-2.3 {a corner missing on either side fails} -body {
    list [catch {extraction::compare {a 0.0 b 0.0} {a 1.0} 3} one] $one \
        [catch {extraction::compare {a 0.0} {a 1.0 b 1.0} 3} two] $two
} -result {1 {corner b: no extracted figure} 1 {corner b: no schematic figure}}

test extraction-2.4 {a figure that is missing, given twice or not a number fails} -body {
    lmap text [list "other = 1\n" "cm_error_mv = 1\ncm_error_mv = 2\n" "cm_error_mv = nan\n" "cm_error_mv = -1.5e+00\n"] {
        catch {extraction::figure $text cm_error_mv log} message
        set message
    }
} -result {{log: no cm_error_mv} {log: more than one cm_error_mv} {log: cm_error_mv reads 'nan'} -1.5}

test extraction-3.1 {a corner with low passives takes their models, its temperature and supply} -setup {
    set folder [makeDirectory corner_low]
} -body {
    set bench [with_kit extraction_bench.spice $folder]
    set deck [extraction::corner_deck $bench ff_2v97_125_rclow {process ff vdd 2.97 temp 125.0 res low cap low}]
    list [regexp {res_low__cap_low\.spice} $deck] [regexp {res_low__cap_low__lin\.spice} $deck] \
        [regexp {parameters_res_low\.spice} $deck] [regexp {parameters_cap_low\.spice} $deck] \
        [regexp {parameters_fet_ff\.spice} $deck] [regexp -line {^\.include.*(typical|_nom|fet_tt)} $deck] \
        [regexp -line {^\.temp 125\.0$} $deck] [llength [regexp -all -inline -line {^\.param vdd=.*$} $deck]] \
        [regexp -line {^\.param vdd=2\.97$} $deck]
} -cleanup {
    removeDirectory corner_low
} -result {1 1 1 1 1 0 1 1 1}

test extraction-3.2 {a bench without its supply parameter fails} -setup {
    set folder [makeDirectory corner_bare]
} -body {
    set bench [with_kit extraction_bench.spice $folder]
    write_text $bench [regsub -line {^\.param vdd=3\.3\n} [read_text $bench] {}]
    catch {extraction::corner_deck $bench tt {process tt vdd 3.3 temp 27.0 res nom cap nom}} message
    regsub {^.*/} $message {}
} -cleanup {
    removeDirectory corner_bare
} -result {extraction_bench.spice: expected one .param vdd and one .control block, found 0 and 1}

test extraction-3.3 {the corner deck at typical gives the bench's own figure, and so does the deck finger by finger, where the kit shifts no threshold (second method)} -setup {
    set folder [makeDirectory corner_tt]
    set bench [file join $root build benches tb_dc.spice]
    if {![file isfile $bench]} {
        error "$bench is missing: run make netlist first"
    }
    set init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    foreach name {own built fingers} {
        file mkdir [file join $folder $name]
        write_text [file join $folder $name .spiceinit] $init
    }
    file copy $bench [file join $folder own deck.spice]
    set deck [extraction::corner_deck $bench tt_3v30_27 {process tt vdd 3.3 temp 27.0 res nom cap nom}]
    write_text [file join $folder built deck.spice] $deck
    write_text [file join $folder fingers deck.spice] [extraction::split_fingers $deck $bench]
} -body {
    progress "tb_dc at typical, as written, with the corner header, and finger by finger"
    set outputs [extraction::run_decks [lmap name {own built fingers} {list $name [file join $folder $name]}] 2]
    set figures [lmap name {own built fingers} {
        lassign [dict get $outputs $name] status text
        if {$status ne "0"} {error "$name: ngspice exited $status"}
        extraction::figure $text cm_error_mv $name
    }]
    progress "cm_error_mv [join $figures {, }]"
    lassign $figures own built fingers
    list [expr {abs($own - $built) < 1e-3}] [expr {abs($fingers - $own) < 0.1}] [expr {abs($own) < 50}]
} -cleanup {
    removeDirectory corner_tt
} -result {1 1 1}

test extraction-3.5 {a device of three fingers becomes three of one finger, each a third as wide} -body {
    set deck [extraction::split_fingers [read_text [file join $cases extraction_split.spice]] split]
    lmap line [split $deck \n] {
        if {![string match X* $line]} continue
        list [lindex $line 0] [regexp -inline {W=\S+} $line] [regexp -inline {nf=\S+} $line] [lindex [regexp -inline {as='[^']*'} $line] 0]
    }
} -result {{XM1_1 W=4.0 nf=1 {as='int((nf+2)/2) * W/nf * 0.29'}} {XM1_2 W=4.0 nf=1 {as='int((nf+2)/2) * W/nf * 0.29'}} {XM1_3 W=4.0 nf=1 {as='int((nf+2)/2) * W/nf * 0.29'}} {XM2 W=4 nf=1 {}}}

test extraction-3.6 {a finger count that is no whole number, or a deck without the block, fails} -body {
    set text [read_text [file join $cases extraction_split.spice]]
    list [catch {extraction::split_fingers [string map {nf=3 nf=2.5} $text] split} one] $one \
        [catch {extraction::split_fingers [string map {".subckt fdota" ".subckt other"} $text] split} two] $two
} -result {1 {split: XM1: cannot split nf=2.5 into fingers} 1 {split: no .subckt fdota to split}}

test extraction-3.4 {the cm check fails on a missing sign-off log and names it} -setup {
    set folder [makeDirectory cm_missing]
    write_text [file join $folder limits.toml] [join {
        {kind = "analog"} {kit = "sky130"}
        {[[corner]]} {name = "tt_3v30_27"} {process = "tt"} {vdd = 3.3} {temp = 27}
        {[[spec]]} {name = "supply_current"} {figure = "dc.idd_ua"} {max = 400} {unit = "uA"}
    } \n]\n
    file mkdir [file join $folder signoff]
} -body {
    lassign [run_script cm -limits [file join $folder limits.toml] -bench [file join $cases extraction_bench.spice] \
        -signoff [file join $folder signoff] -out [file join $folder out]] status output
    list $status [string match "*no sign-off log */signoff/tt_3v30_27/run.log*" $output]
} -cleanup {
    removeDirectory cm_missing
} -result {1 1}

test extraction-4.1 {a source shift matches the current times the source resistance by hand} -setup {
    set folder [makeDirectory sources_mirror]
    set bench [with_kit extraction_mirror_bench.spice $folder]
} -body {
    progress "mirror bench with 1 kohm in the copy's source"
    set rows [extraction::sources_command [list -schematic [file join $cases extraction_mirror.spice] \
        -extracted [file join $cases extraction_mirror_extracted.spice] -bench $bench \
        -out [file join $folder run] -references XMB1]]
    set current [extraction::figure [read_text [file join $folder run run.log]] iout_ua log]
    set shift [lindex [lsearch -inline -index 1 $rows XM0] 3]
    progress [format "XM0 source %.3f mV above XMB1's, %.3f uA times 1 kohm is %.3f mV" $shift $current $current]
    list [expr {$shift > 0}] [expr {abs($shift / $current - 1.0) < 0.02}] [lindex [lsearch -inline -index 1 $rows XMB1] 3]
} -cleanup {
    removeDirectory sources_mirror
} -result {1 1 0.0}

test extraction-4.2 {fingers whose widths do not add up to the schematic's fail} -setup {
    set folder [makeDirectory sources_short]
    write_text [file join $folder short.spice] \
        [regsub {(\nX3 [^\n]* )w=5 } [read_text [file join $cases extraction_mirror_extracted.spice]] {\1w=2.5 }]
} -body {
    catch {extraction::fingers [file join $cases extraction_mirror.spice] [file join $folder short.spice]} message
    set message
} -cleanup {
    removeDirectory sources_short
} -result {XM0: the extracted fingers add up to W = 7.5, the schematic has 10.0}

cleanupTests
