# Common-mode step bench tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] cmstep-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set netlist [file join $root build netlist fdota.spice]
set benches [file join $root build benches]
set bench [file join $benches tb_cmstep.spice]
set loopBench [file join $benches tb_cmloop.spice]
set edges {1 2 3 4}
set figureNames [list error_mv {*}[lmap edge $edges {string cat error $edge _mv}] \
    {*}[lmap edge $edges {string cat kick $edge _mv}] {*}[lmap edge $edges {string cat tau $edge _ns}]]

proc progress {text} {
    puts "cmstep: $text"
    flush stdout
}

source [file join $tests benchlib.tcl]

# Copy tb_cmstep into a folder, patched by a case whose parameters take the given values
proc case_deck {folder case values} {
    global bench
    set deck [copy_into $folder $bench $case]
    set_params $deck $values
    return $deck
}

# Run a passing case and return its figures
proc passing_case {folder case values} {
    global figureNames
    progress "tb_cmstep with $case $values"
    set figures [passing_figures [ngspice_run [case_deck $folder $case $values]] $figureNames]
    progress "figures: $figures"
    return $figures
}

# Run a failing case: its values, exit and first Error line
proc failing_case {folder case values} {
    progress "tb_cmstep with $case $values"
    list $values {*}[failing_run [ngspice_run [case_deck $folder $case $values]]]
}

# Make a deck write the output common mode and a drive to waves.txt after the run
proc with_waves {deck} {
    set text [read_text $deck]
    set pattern {^print error_mv .*$}
    if {[regexp -all -line $pattern $text] != 1} {
        error "[file tail $deck]: no single line that prints error_mv"
    }
    regsub -line $pattern $text "&\nwrdata waves.txt vocm v(drivep)" text
    write_text $deck $text
    return [file join [file dirname $deck] waves.txt]
}

# Read a wrdata file of the output common mode and the drive
proc read_waves {path} {
    set times {}
    set vocm {}
    set drive {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 1]]} {
            error "[file tail $path]: garbled line: $line"
        }
        lappend times [lindex $words 0]
        lappend vocm [lindex $words 1]
        lappend drive [lindex $words 3]
    }
    if {[llength $times] < 100} {
        error "[file tail $path]: only [llength $times] points"
    }
    return [dict create time $times vocm $vocm drive $drive]
}

# Return the times and values of a wave from start to stop, both ends interpolated
proc stretch {times values start stop} {
    set pointTimes [list $start]
    set pointValues [list [value_at $times $values $start]]
    foreach time $times value $values {
        if {$time > $start + 1e-15 && $time < $stop - 1e-15} {
            lappend pointTimes $time
            lappend pointValues $value
        }
    }
    lappend pointTimes $stop
    lappend pointValues [value_at $times $values $stop]
    return [list $pointTimes $pointValues]
}

# Measure every edge of a run's waves: a dict from the edge number to its
# drive step in V, error and kick in mV and decay time constant in ns
proc edge_figures {waves delay window settle} {
    global edges
    set times [dict get $waves time]
    set vocm [dict get $waves vocm]
    set figures [dict create]
    foreach edge $edges {
        set start [expr {$delay + ($edge - 1) * $window}]
        set stop [expr {$start + $window}]
        set from [expr {$start + $settle}]
        set drive [expr {[value_at $times [dict get $waves drive] $stop] - [value_at $times [dict get $waves drive] $start]}]
        set before [value_at $times $vocm $start]
        set final [value_at $times $vocm $stop]

        # largest distance from vcm after the settling time
        lassign [stretch $times $vocm $from $stop] - late
        set error [expr {1000 * max(abs([tcl::mathfunc::max {*}$late]), abs([tcl::mathfunc::min {*}$late]))}]

        # kick, the largest move from the level before the step
        lassign [stretch $times $vocm $start $from] kickTimes kickValues
        set peak $before
        set peakAt $start
        foreach time $kickTimes value $kickValues {
            if {abs($value - $before) > abs($peak - $before)} {
                set peak $value
                set peakAt $time
            }
        }

        # decay of the kick to 1/e of its distance from the final level
        set decayed ""
        set previous ""
        foreach time $times value $vocm {
            if {$time < $peakAt - 1e-15 || $time > $stop + 1e-15} {
                continue
            }
            set decay [expr {($value - $final) / ($peak - $final)}]
            if {$previous ne "" && [lindex $previous 1] > exp(-1) && $decay <= exp(-1)} {
                lassign $previous t0 d0
                set decayed [expr {$t0 + ($d0 - exp(-1)) * ($time - $t0) / ($d0 - $decay)}]
                break
            }
            set previous [list $time $decay]
        }
        if {$decayed eq ""} {
            error "edge $edge: the kick does not decay to 1/e"
        }
        dict set figures $edge [dict create drive $drive error $error kick [expr {1000 * ($peak - $before)}] \
            tau [expr {($decayed - $peakAt) * 1e9}]]
    }
    return $figures
}

# Return the printed figures that differ from the test's own measure by more
# than a voltage in mV or a time in ns, as text
proc figure_misses {figures measured millivolts nanoseconds} {
    set misses {}
    set largest 0
    dict for {edge values} $measured {
        foreach {key unit tolerance} [list error mv $millivolts kick mv $millivolts tau ns $nanoseconds] {
            set name $key${edge}_$unit
            set printed [dict get $figures $name]
            set value [dict get $values $key]
            progress [format "%-10s bench %9.4f   test %9.4f" $name $printed $value]
            if {abs($printed - $value) > $tolerance} {
                lappend misses "$name = $printed against [format %.4f $value]"
            }
        }
        set largest [expr {max($largest, [dict get $values error])}]
    }
    if {abs([dict get $figures error_mv] - $largest) > $millivolts} {
        lappend misses "error_mv = [dict get $figures error_mv] against [format %.4f $largest]"
    }
    return $misses
}

# Return the edges whose printed kick has another sign than the drive's step
proc sign_misses {figures measured} {
    set misses {}
    dict for {edge values} $measured {
        set kick [dict get $figures kick${edge}_mv]
        set drive [dict get $values drive]
        progress [format "edge %d: drive steps %+.3f V, printed kick %+.3f mV" $edge $drive $kick]
        if {$kick * $drive <= 0} {
            lappend misses "edge $edge: kick $kick mV against a drive step of [format %+.3f $drive] V"
        }
    }
    return $misses
}

# Run a deck that must pass with its waves, and return its figures and the
# test's own measure of its edges
proc measured_run {deck} {
    global figureNames
    set waves [with_waves $deck]
    set figures [passing_figures [ngspice_run $deck] $figureNames]
    set measured [edge_figures [read_waves $waves] [deck_time $deck delay] [deck_time $deck window] \
        [deck_time $deck settle]]
    return [list $figures $measured]
}

# Return the time constant of a single-pole loop at tb_cmloop's unity-gain
# frequency, in ns, from a run in the folder
proc loop_tau {folder} {
    global loopBench
    progress "running tb_cmloop"
    set figures [passing_figures [ngspice_run [copy_into $folder $loopBench]] {gain_db ugf_mhz pm_deg}]
    progress "tb_cmloop: $figures"
    return [expr {1e3 / (2 * acos(-1) * [dict get $figures ugf_mhz])}]
}

# Hold each edge's printed time constant against the loop's, within a ratio
proc tau_misses {figures loopTau} {
    global edges
    set misses {}
    foreach edge $edges {
        set ratio [expr {[dict get $figures tau${edge}_ns] / $loopTau}]
        progress [format "edge %d: tau %.2f ns against 1/(2 pi UGF) %.2f ns, ratio %.3f" \
            $edge [dict get $figures tau${edge}_ns] $loopTau $ratio]
        if {$ratio < 0.75 || $ratio > 1.33} {
            lappend misses [format "tau%d_ns is %.2f of 1/(2 pi UGF), outside 0.75 to 1.33" $edge $ratio]
        }
    }
    return $misses
}

# Return the start of an edge's error window in a deck, in seconds
proc error_start {deck edge} {
    expr {[deck_time $deck delay] + ($edge - 1) * [deck_time $deck window] + [deck_time $deck settle]}
}

test cmstep-1.1 {a missing built file fails and names the step that makes it} -setup {
    set folder [makeDirectory missing]
} -body {
    catch {built [file join $folder tb_cmstep.spice]} message
    set message
} -cleanup {
    removeDirectory missing
} -match glob -result "*/tb_cmstep.spice is missing: run make netlist first"

test cmstep-1.2 {tb_cmstep carries the block netlist's devices unchanged} -body {
    expr {[block_cards [built $bench]] eq [block_cards [built $netlist]]}
} -result 1

test cmstep-1.3 {the figure reader fails a garbled, missing or refused figure} -body {
    set good ""
    foreach name $::figureNames {
        append good "$name = 1.5e+00\n"
    }
    set outputs [list \
        garbled [list 0 [string map {"error_mv = 1.5e+00" "error_mv = 1.5e+00x"} $good]] \
        nan [list 0 [string map {"error_mv = 1.5e+00" "error_mv = nan"} $good]] \
        missing [list 0 [string map {"tau4_ns = 1.5e+00\n" ""} $good]] \
        exit [list 1 $good] \
        error [list 0 "${good}Error: not the working state: outputs 412.5 mV apart\n"] \
        good [list 0 $good]]
    set results {}
    foreach {name run} $outputs {
        if {[catch {passing_figures $run $::figureNames} message]} {
            lappend results "$name: [lindex [split $message \n] 0]"
        } else {
            lappend results "$name: read"
        }
    }
    set results
} -result {{garbled: no number printed for error_mv:} {nan: no number printed for error_mv:}\
    {missing: no number printed for tau4_ns:} {exit: ngspice exited 1:} {error: ngspice exited 0:} {good: read}}

test cmstep-1.4 {the test's own wave reader fails a garbled or short file} -setup {
    set folder [makeDirectory waves]
} -body {
    set results {}
    set lines {}
    for {set index 0} {$index < 200} {incr index} {
        lappend lines [format "%g %g %g %g" [expr {$index * 1e-9}] 0.001 [expr {$index * 1e-9}] 1.65]
    }
    set good [join $lines \n]
    foreach {name text} [list short [join [lrange [split $good \n] 0 10] \n] \
            garbled [string map {" 0.001 " " x "} $good] good $good] {
        set path [write_text [file join $folder $name.txt] $text]
        if {[catch {read_waves $path} message]} {
            lappend results "$name: [lindex [split $message :] 1]"
        } else {
            lappend results "$name: read"
        }
    }
    set results
} -cleanup {
    removeDirectory waves
} -result {{short:  only 11 points} {garbled:  garbled line} {good: read}}

test cmstep-2.1 {tb_cmstep passes at the typical corner and prints sane figures} -setup {
    set folder [run_folder pass]
} -body {
    progress "running tb_cmstep"
    set figures [passing_figures [ngspice_run [copy_into $folder $bench]] $figureNames]
    progress "figures: $figures"
    set bounds {error_mv 0 20}
    foreach edge $edges {
        lappend bounds error${edge}_mv 0 20 tau${edge}_ns 5 200
    }
    lappend bounds kick1_mv 1 50 kick2_mv -50 -1 kick3_mv -50 -1 kick4_mv 1 50
    out_of_bounds $figures $bounds
} -cleanup {
    removeDirectory pass
} -result {}

test cmstep-3.1 {the printed figures match the test's own measure of the same waves} -setup {
    set folder [run_folder waves]
} -body {
    progress "running tb_cmstep with its waves written"
    lassign [measured_run [copy_into $folder $bench]] figures measured
    figure_misses $figures $measured 0.01 0.5
} -cleanup {
    removeDirectory waves
} -result {}

test cmstep-3.2 {each edge's kick decays with the time constant of the CMFB loop's unity-gain frequency from tb_cmloop} -setup {
    set folder [run_folder loop]
} -body {
    set loopTau [loop_tau $folder]
    progress "running tb_cmstep"
    tau_misses [passing_figures [ngspice_run [copy_into $folder $bench]] $figureNames] $loopTau
} -cleanup {
    removeDirectory loop
} -result {}

test cmstep-3.3 {the loop's time constant catches every decay timed to 1/e^2} -setup {
    set folder [run_folder decay_squared]
} -body {
    set loopTau [loop_tau $folder]
    progress "running tb_cmstep with its decay timed to 1/e^2"
    set figures [passing_figures [ngspice_run [copy_into $folder $bench cmstep_decay_squared.patch]] $figureNames]
    llength [tau_misses $figures $loopTau]
} -cleanup {
    removeDirectory decay_squared
} -result 4

test cmstep-3.4 {every edge's kick follows the sense of its drive step} -setup {
    set folder [run_folder signs]
} -body {
    progress "running tb_cmstep with its waves written"
    lassign [measured_run [copy_into $folder $bench]] figures measured
    sign_misses $figures $measured
} -cleanup {
    removeDirectory signs
} -result {}

test cmstep-3.5 {the drive's sense catches edges measured in each other's windows} -setup {
    set folder [run_folder edges_swapped]
} -body {
    progress "running tb_cmstep with its edges measured in their neighbours' windows"
    lassign [measured_run [copy_into $folder $bench cmstep_edges_swapped.patch]] figures measured
    lmap miss [sign_misses $figures $measured] {lrange $miss 0 1}
} -cleanup {
    removeDirectory edges_swapped
} -result {{edge 1:} {edge 2:} {edge 3:} {edge 4:}}

test cmstep-3.6 {the loop's time constant catches every time constant printed at twice or half its value} -setup {
    set folder [run_folder tau_scaled]
} -body {
    set loopTau [loop_tau $folder]
    set results {}
    foreach scale {2 0.5} {
        set figures [passing_case $folder cmstep_tau_scaled.patch [dict create tau_scale $scale]]
        lappend results [list $scale [llength [tau_misses $figures $loopTau]]]
    }
    set results
} -cleanup {
    removeDirectory tau_scaled
} -result {{2 4} {0.5 4}}

# A bump of 50 mV that ends 2 ns before the error window or starts 2 ns into
# it, on either side of vcm
test cmstep-4.1 {the error counts a bump from 2 ns after the settling time and not one that ends 2 ns before it} -setup {
    set folder [run_folder window_start]
} -body {
    set from [error_start $bench 1]
    set results {}
    foreach {name at} [list before [expr {$from - 24e-9}] after [expr {$from + 2e-9}]] {
        foreach size {50 -50} {
            set figures [passing_case $folder cmstep_bumps.patch \
                [dict create bump1_at $at bump1_mv $size bump2_at 5e-6 bump2_mv 0]]
            lappend results [list $name $size [expr {[dict get $figures error1_mv] > 40 ? "counted" : "not counted"}]]
        }
    }
    set results
} -cleanup {
    removeDirectory window_start
} -result {{before 50 {not counted}} {before -50 {not counted}} {after 50 counted} {after -50 counted}}

test cmstep-4.2 {the error counts a bump that ends 2 ns before the window's end and not one that starts 2 ns after it} -setup {
    set folder [run_folder window_end]
} -body {
    set stop [expr {[deck_time $bench delay] + [deck_time $bench window]}]
    set results {}
    foreach {name at} [list inside [expr {$stop - 24e-9}] outside [expr {$stop + 2e-9}]] {
        set figures [passing_case $folder cmstep_bumps.patch \
            [dict create bump1_at $at bump1_mv 50 bump2_at 5.5e-6 bump2_mv 0]]
        lappend results [list $name [expr {[dict get $figures error1_mv] > 40 ? "counted" : "not counted"}] \
            [expr {[dict get $figures error2_mv] > 40 ? "counted in edge 2" : "not in edge 2"}]]
    }
    set results
} -cleanup {
    removeDirectory window_end
} -result {{inside counted {not in edge 2}} {outside {not counted} {not in edge 2}}}

test cmstep-4.3 {error_mv is the larger of two unequal errors, on edge 1 or on edge 3} -setup {
    set folder [run_folder worst]
} -body {
    set at1 [expr {[error_start $bench 1] + 100e-9}]
    set at3 [expr {[error_start $bench 3] + 100e-9}]
    set results {}
    foreach {size1 size3} {30 -60 -60 30} {
        set figures [passing_case $folder cmstep_bumps.patch \
            [dict create bump1_at $at1 bump1_mv $size1 bump2_at $at3 bump2_mv $size3]]
        set worst [expr {[dict get $figures error1_mv] > [dict get $figures error3_mv] ? 1 : 3}]
        lappend results [list $size1 $size3 "edge $worst" \
            [expr {[dict get $figures error_mv] == [dict get $figures error${worst}_mv] ? "error_mv is its error" : "error_mv [dict get $figures error_mv]"}]]
    }
    set results
} -cleanup {
    removeDirectory worst
} -result {{30 -60 {edge 3} {error_mv is its error}} {-60 30 {edge 1} {error_mv is its error}}}

# Return a run's note lines and whether the named figures can be read from it
proc unread_figures {run names} {
    lassign $run status output
    set notes [lsearch -all -inline -glob [split $output \n] {Note: edge *}]
    set read [expr {[catch {passing_figures $run $names} message] ? [lindex [split $message \n] 0] : "read"}]
    list [expr {$status == 0 ? "exit 0" : "exit non-zero"}] $notes $read
}

test cmstep-5.1 {tb_cmstep prints no time constant for an output common mode that does not move, and reading it fails} -setup {
    set folder [run_folder flat]
} -body {
    progress "running tb_cmstep on a flat output common mode"
    set run [ngspice_run [copy_into $folder $bench cmstep_flat.patch]]
    list {*}[unread_figures $run $figureNames] [lindex [unread_figures $run {error_mv error1_mv kick1_mv}] 2]
} -cleanup {
    removeDirectory flat
} -result {{exit 0} {{Note: edge 1 prints no time constant because its kick does not decay}\
    {Note: edge 2 prints no time constant because its kick does not decay}\
    {Note: edge 3 prints no time constant because its kick does not decay}\
    {Note: edge 4 prints no time constant because its kick does not decay}}\
    {no number printed for tau1_ns:} read}

test cmstep-5.2 {tb_cmstep prints no time constant for a kick whose decay it cannot time, and reading it fails} -setup {
    set folder [run_folder unreachable]
} -body {
    progress "running tb_cmstep with its decay timed to a level that it never reaches"
    set run [ngspice_run [copy_into $folder $bench cmstep_decay_unreachable.patch]]
    lassign [unread_figures $run $figureNames] status notes read
    list $status [llength $notes] [lindex $notes 0] $read
} -cleanup {
    removeDirectory unreachable
} -result {{exit 0} 4 {Note: edge 1 prints no time constant because its kick does not decay to 1/e}\
    {no number printed for tau1_ns:}}

test cmstep-5.3 {tb_cmstep reports the outputs of a CMFB of the wrong sense as its error, and does not refuse them} -setup {
    set folder [run_folder cmfb_swapped]
} -body {
    progress "running tb_cmstep on fdota with the inputs of its CMFB amplifier swapped"
    set run [ngspice_run [copy_into $folder $bench cmstep_cmfb_swapped.patch]]
    set figures [passing_figures $run {error_mv error1_mv error2_mv error3_mv error4_mv}]
    progress "figures: $figures"
    expr {[dict get $figures error_mv] > 1000 ? "error over 1 V" : "error_mv [dict get $figures error_mv]"}
} -cleanup {
    removeDirectory cmfb_swapped
} -result {error over 1 V}

test cmstep-6.1 {tb_cmstep refuses the latched state of fdota with its inputs swapped} -setup {
    set folder [run_folder inputs_swapped]
} -body {
    progress "running tb_cmstep with the fdota inputs swapped"
    failing_run [ngspice_run [copy_into $folder $bench cmstep_inputs_swapped.patch]]
} -cleanup {
    removeDirectory inputs_swapped
} -match glob -result {{exit non-zero} {Error: not the working state: *}}

test cmstep-6.2 {tb_cmstep reports an output common mode 310 mV from vcm on either side as its error} -setup {
    set folder [run_folder cm_shift]
} -body {
    set results {}
    foreach value {0.31 -0.31} {
        set figures [passing_case $folder cmstep_cm_shift.patch [dict create cm_shift $value]]
        set error [dict get $figures error_mv]
        lappend results [list $value [expr {abs($error - 310) < 30 ? "reported" : "error_mv $error"}]]
    }
    set results
} -cleanup {
    removeDirectory cm_shift
} -result {{0.31 reported} {-0.31 reported}}

test cmstep-6.3 {tb_cmstep refuses outputs just over 300 mV apart either way} -setup {
    set folder [run_folder dm_shift]
} -body {
    set results {}
    foreach value {0.31 -0.31} {
        lappend results [failing_case $folder cmstep_dm_shift.patch [dict create dm_shift $value]]
    }
    foreach value {0.29 -0.29} {
        passing_case $folder cmstep_dm_shift.patch [dict create dm_shift $value]
        lappend results [list $value passed]
    }
    set results
} -cleanup {
    removeDirectory dm_shift
} -match glob -result {{{dm_shift 0.31} {exit non-zero} {Error: not the working state: outputs -3* mV apart}}\
    {{dm_shift -0.31} {exit non-zero} {Error: not the working state: outputs 3* mV apart}}\
    {0.29 passed} {-0.29 passed}}

# Return a pinned case's refusal, or its error figure when it runs
proc pinned_case {folder case offset} {
    global figureNames
    progress "tb_cmstep with $case pin_offset $offset"
    set run [ngspice_run [case_deck $folder $case [dict create pin_offset $offset]]]
    if {[lindex $run 0] != 0 || [error_line [lindex $run 1]] ne ""} {
        return [list $offset {*}[failing_run $run]]
    }
    set error [dict get [passing_figures $run {error_mv}] error_mv]
    list $offset [expr {$error > 1000 ? "error over 1 V" : "error_mv $error"}]
}

test cmstep-6.4 {tb_cmstep refuses outp 10 mV above vdd as out of bounds, and reports outp 10 mV below vdd as its error} -setup {
    set folder [run_folder outp_pinned]
} -body {
    list [pinned_case $folder cmstep_outp_pinned.patch 0.01] [pinned_case $folder cmstep_outp_pinned.patch -0.01]
} -cleanup {
    removeDirectory outp_pinned
} -match glob -result {{0.01 {exit non-zero} {Error: operating point out of bounds: outp 3.31 V *}}\
    {-0.01 {error over 1 V}}}

test cmstep-6.5 {tb_cmstep refuses outn 10 mV below ground as out of bounds, and outn 10 mV above ground as outputs latched apart} -setup {
    set folder [run_folder outn_pinned]
} -body {
    list [pinned_case $folder cmstep_outn_pinned.patch -0.01] [pinned_case $folder cmstep_outn_pinned.patch 0.01]
} -cleanup {
    removeDirectory outn_pinned
} -match glob -result {{-0.01 {exit non-zero} {Error: operating point out of bounds: * outn -0.01 V *}}\
    {0.01 {exit non-zero} {Error: not the working state: outputs * mV apart}}}

cleanupTests
if {$::tcltest::testSingleFile} {
    file delete -force [configure -tmpdir]
}
