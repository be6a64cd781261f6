# Start-up bench tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] startup-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set netlist [file join $root build netlist fdota.spice]
set benches [file join $root build benches]
set bench [file join $benches tb_startup.spice]
set figureNames {error_mv cm_error_mv dm_mv idd_ua settle_us}

proc progress {text} {
    puts "startup: $text"
    flush stdout
}

source [file join $tests benchlib.tcl]

# Copy tb_startup into a folder, patched by a case whose parameters take the given values
proc case_deck {folder case values} {
    global bench
    set deck [copy_into $folder $bench $case]
    set_params $deck $values
    return $deck
}

# Run a passing case and return the named figures
proc passing_case {folder case values {names ""}} {
    global figureNames
    if {$names eq ""} {
        set names $figureNames
    }
    progress "tb_startup with $case $values"
    set figures [passing_figures [ngspice_run [case_deck $folder $case $values]] $names]
    progress "figures: $figures"
    return $figures
}

# Run a failing case: its values, exit and first Error line
proc failing_case {folder case values} {
    progress "tb_startup with $case $values"
    list $values {*}[failing_run [ngspice_run [case_deck $folder $case $values]]]
}

# Make a deck write the outputs, vcm and the supply current to waves.txt
proc with_waves {deck} {
    set text [read_text $deck]
    set pattern {^print error_mv .*$}
    if {[regexp -all -line $pattern $text] != 1} {
        error "[file tail $deck]: no single line that prints error_mv"
    }
    regsub -line $pattern $text "&\nwrdata waves.txt v(outp) v(outn) v(vcm) i(vsup)" text
    write_text $deck $text
    return [file join [file dirname $deck] waves.txt]
}

# Read a wrdata file of the outputs, vcm and the supply current, and return
# the output common mode less vcm and the supply current
proc read_waves {path} {
    set times {}
    set vocm {}
    set supply {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 8} {
            error "[file tail $path]: garbled line: $line"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                error "[file tail $path]: garbled line: $line"
            }
        }
        lassign $words time outp - outn - reference - current
        lappend times $time
        lappend vocm [expr {($outp + $outn) / 2 - $reference}]
        lappend supply $current
    }
    if {[llength $times] < 100} {
        error "[file tail $path]: only [llength $times] points"
    }
    return [dict create time $times vocm $vocm supply $supply]
}

# Measure the waves as the bench should: the largest distance from vcm and
# the mean supply current over the window, the common mode at the end, and
# the time from which the common mode stays within 20 mV of vcm
proc wave_figures {waves stop window} {
    set times [dict get $waves time]
    set vocm [dict get $waves vocm]
    set supply [dict get $waves supply]
    set from [expr {$stop - $window}]

    # largest distance over the window, both ends interpolated
    set distances [list [value_at $times $vocm $from] [value_at $times $vocm $stop]]
    foreach time $times value $vocm {
        if {$time > $from + 1e-15 && $time < $stop - 1e-15} {
            lappend distances $value
        }
    }
    set error [expr {1000 * max(abs([tcl::mathfunc::max {*}$distances]), abs([tcl::mathfunc::min {*}$distances]))}]

    # mean supply current by the trapezoidal rule
    set area 0
    set previous [list $from [value_at $times $supply $from]]
    foreach time [concat $times $stop] value [concat $supply [value_at $times $supply $stop]] {
        if {$time <= $from + 1e-15 || $time > $stop + 1e-15} {
            continue
        }
        lassign $previous t0 i0
        set area [expr {$area + ($time - $t0) * ($i0 + $value) / 2}]
        set previous [list $time $value]
    }

    # last crossing of 20 mV, walked back from the end
    set settle ""
    for {set i [expr {[llength $times] - 1}]} {$i > 0} {incr i -1} {
        set d1 [expr {abs([lindex $vocm $i]) - 0.02}]
        set d0 [expr {abs([lindex $vocm $i-1]) - 0.02}]
        if {$d1 > 0} {
            break
        }
        if {$d0 > 0} {
            set t0 [lindex $times $i-1]
            set settle [expr {($t0 + $d0 * ([lindex $times $i] - $t0) / ($d0 - $d1)) * 1e6}]
            break
        }
    }
    if {$settle eq ""} {
        error "the output common mode does not come within 20 mV of vcm and stay"
    }
    dict create error_mv $error cm_error_mv [expr {1000 * [value_at $times $vocm $stop]}] \
        idd_ua [expr {-1e6 * $area / $window}] settle_us $settle
}

# Return the printed figures that differ from the test's own measure by more
# than their tolerance, as text
proc figure_misses {figures measured tolerances} {
    set misses {}
    dict for {name tolerance} $tolerances {
        set printed [dict get $figures $name]
        set value [dict get $measured $name]
        progress [format "%-12s bench %12.6f   test %12.6f" $name $printed $value]
        if {abs($printed - $value) > $tolerance} {
            lappend misses "$name = $printed against [format %.6f $value]"
        }
    }
    return $misses
}

test startup-1.1 {tb_startup carries the block netlist's devices unchanged} -body {
    expr {[block_cards [built $bench]] eq [block_cards [built $netlist]]}
} -result 1

test startup-1.2 {tb_startup takes no initial conditions, nodesets or transient operating point} -body {
    set text [read_text [built $bench]]
    lmap {word pattern} {.ic {^\s*\.ic\M} .nodeset {^\s*\.nodeset\M} optran {^[^*]*\moptran\M} uic {^[^*]*\muic\M}} {
        expr {[regexp -nocase -line $pattern $text] ? "$word used" : "no $word"}
    }
} -result {{no .ic} {no .nodeset} {no optran} {no uic}}

test startup-1.3 {the figure reader fails a garbled, missing or refused figure} -body {
    set good ""
    foreach name $::figureNames {
        append good "$name = 2.5e+00\n"
    }
    set outputs [list \
        garbled [list 0 [string map {"error_mv = 2.5e+00" "error_mv = 2.5e+0o"} $good]] \
        nan [list 0 [string map {"error_mv = 2.5e+00" "error_mv = nan"} $good]] \
        missing [list 0 [string map {"error_mv = 2.5e+00\n" ""} $good]] \
        exit [list 1 $good] \
        error [list 0 "${good}Error: the run never leaves zero: no source or output moves 1 mV from 0 V\n"] \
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
    {missing: no number printed for error_mv:} {exit: ngspice exited 1:} {error: ngspice exited 0:} {good: read}}

test startup-1.4 {the test's own wave reader fails a garbled or short file} -setup {
    set folder [makeDirectory waves]
} -body {
    set results {}
    set lines {}
    for {set index 0} {$index < 200} {incr index} {
        set time [expr {$index * 1e-7}]
        lappend lines [format "%g %g %g %g %g %g %g %g" $time 1.66 $time 1.64 $time 1.65 $time -0.00027]
    }
    set good [join $lines \n]
    foreach {name text} [list short [join [lrange [split $good \n] 0 10] \n] \
            garbled [string map {" -0.00027" " -0.00027x"} $good] good $good] {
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

test startup-2.1 {tb_startup powers fdota up at the typical corner and prints sane figures} -setup {
    set folder [run_folder pass]
} -body {
    progress "running tb_startup"
    set figures [passing_figures [ngspice_run [copy_into $folder $bench]] $figureNames]
    progress "figures: $figures"
    out_of_bounds $figures {error_mv 0 20 cm_error_mv -20 20 dm_mv -5 5 idd_ua 100 400 settle_us 1 28}
} -cleanup {
    removeDirectory pass
} -result {}

test startup-3.1 {the printed figures match the test's own measure of the same waves} -setup {
    set folder [run_folder waves]
} -body {
    progress "running tb_startup with its waves written"
    set deck [copy_into $folder $bench]
    set waves [with_waves $deck]
    set figures [passing_figures [ngspice_run $deck] $figureNames]
    set measured [wave_figures [read_waves $waves] [deck_time $deck stop] [deck_time $deck window]]
    figure_misses $figures $measured {error_mv 0.01 cm_error_mv 0.01 idd_ua 0.01 settle_us 0.01}
} -cleanup {
    removeDirectory waves
} -result {}

# A bump of 50 mV that ends 2 ns before the window or starts 2 ns into it, on
# either side of vcm
test startup-4.1 {the error counts a bump from 2 ns into the window and not one that ends 2 ns before it} -setup {
    set folder [run_folder window_start]
} -body {
    set stop [deck_time $bench stop]
    set from [expr {$stop - [deck_time $bench window]}]
    set results {}
    foreach {name at} [list before [expr {$from - 24e-9}] after [expr {$from + 2e-9}]] {
        foreach size {50 -50} {
            set figures [passing_case $folder startup_bumps.patch \
                [dict create bump1_at $at bump1_mv $size bump2_at [expr {$stop - 0.5e-6}] bump2_mv 0]]
            lappend results [list $name $size [expr {[dict get $figures error_mv] > 40 ? "counted" : "not counted"}]]
        }
    }
    set results
} -cleanup {
    removeDirectory window_start
} -result {{before 50 {not counted}} {before -50 {not counted}} {after 50 counted} {after -50 counted}}

test startup-4.2 {error_mv is the larger of two unequal excursions of either sign, in either order} -setup {
    set folder [run_folder worst]
} -body {
    set stop [deck_time $bench stop]
    set first [expr {$stop - 1.5e-6}]
    set second [expr {$stop - 0.5e-6}]
    set results {}
    foreach {size1 size2} {30 -60 -60 30 60 -30 -30 60} {
        set figures [passing_case $folder startup_bumps.patch \
            [dict create bump1_at $first bump1_mv $size1 bump2_at $second bump2_mv $size2]]
        set error [dict get $figures error_mv]
        lappend results [list $size1 $size2 [expr {$error > 50 && $error < 70 ? "the larger" : "error_mv $error"}]]
    }
    set results
} -cleanup {
    removeDirectory worst
} -result {{30 -60 {the larger}} {-60 30 {the larger}} {60 -30 {the larger}} {-30 60 {the larger}}}

test startup-5.1 {tb_startup refuses a source whose ramp ends 20 ns after the ramp's end, and not one that ends 20 ns before} -setup {
    set folder [run_folder ramps]
} -body {
    set ramp [deck_time $bench ramp]
    set late [expr {$ramp + 20e-9}]
    set early [expr {$ramp - 20e-9}]
    set results {}
    foreach source {vdd vcm iref} {
        set values [dict create vdd_ramp $ramp vcm_ramp $ramp iref_ramp $ramp]
        dict set values ${source}_ramp $late
        lappend results [lrange [failing_case $folder startup_ramps.patch $values] 1 end]
    }
    passing_case $folder startup_ramps.patch [dict create vdd_ramp $early vcm_ramp $early iref_ramp $early]
    lappend results "all early: passed"
} -cleanup {
    removeDirectory ramps
} -match glob -result {{{exit non-zero} {Error: the sources had not reached their final values at the end of the ramp: vdd 3.29* V vcm 1.65 V iref 10 uA}}\
    {{exit non-zero} {Error: the sources had not reached their final values at the end of the ramp: vdd 3.3 V vcm 1.64* V iref 10 uA}}\
    {{exit non-zero} {Error: the sources had not reached their final values at the end of the ramp: vdd 3.3 V vcm 1.65 V iref 9.9* uA}}\
    {all early: passed}}

test startup-5.2 {tb_startup refuses a run that never leaves zero} -setup {
    set folder [run_folder zero]
} -body {
    progress "running tb_startup with every source held at zero"
    failing_run [ngspice_run [copy_into $folder $bench startup_zero.patch]]
} -cleanup {
    removeDirectory zero
} -result {{exit non-zero} {Error: the run never leaves zero: no source or output moves 1 mV from 0 V}}

# Return a pinned case's refusal, or its figures when it runs
proc pinned_case {folder case offset} {
    progress "tb_startup with $case pin_offset $offset"
    set run [ngspice_run [case_deck $folder $case [dict create pin_offset $offset]]]
    if {[lindex $run 0] != 0 || [error_line [lindex $run 1]] ne ""} {
        return [list $offset {*}[failing_run $run]]
    }
    set error [dict get [passing_figures $run {error_mv}] error_mv]
    list $offset "reported, error_mv [format %.0f $error]"
}

test startup-5.3 {tb_startup refuses outp 15 mV above vdd and reports outp 5 mV above vdd} -setup {
    set folder [run_folder outp_pinned]
} -body {
    list [pinned_case $folder startup_outp_pinned.patch 0.015] [pinned_case $folder startup_outp_pinned.patch 0.005]
} -cleanup {
    removeDirectory outp_pinned
} -match glob -result {{0.015 {exit non-zero} {Error: outputs outside the rails: outp * to 3.315 V outn *}}\
    {0.005 {reported, error_mv *}}}

test startup-5.4 {tb_startup refuses outn 15 mV below ground and reports outn 5 mV below ground} -setup {
    set folder [run_folder outn_pinned]
} -body {
    list [pinned_case $folder startup_outn_pinned.patch -0.015] [pinned_case $folder startup_outn_pinned.patch -0.005]
} -cleanup {
    removeDirectory outn_pinned
} -match glob -result {{-0.015 {exit non-zero} {Error: outputs outside the rails: outp * outn -0.015 to -0.015 V vdd *}}\
    {-0.005 {reported, error_mv *}}}

test startup-6.1 {tb_startup reports fdota without its start-up devices as all off, with about vdd/2 of error, and does not refuse it} -setup {
    set folder [run_folder branch_removed]
} -body {
    progress "running tb_startup on fdota without XMSA and XMSB"
    set run [ngspice_run [copy_into $folder $bench startup_branch_removed.patch]]
    set figures [passing_figures $run {error_mv cm_error_mv idd_ua}]
    progress "figures: $figures"
    set notes [lsearch -all -inline -glob [split [lindex $run 1] \n] {Note: no settling time*}]
    list [expr {abs([dict get $figures error_mv] - 1650) < 50 ? "about vdd/2" : "error_mv [dict get $figures error_mv]"}] \
        [expr {[dict get $figures cm_error_mv] < 0 ? "below vcm" : "above vcm"}] [llength $notes]
} -cleanup {
    removeDirectory branch_removed
} -result {{about vdd/2} {below vcm} 1}

cleanupTests
if {$::tcltest::testSingleFile} {
    file delete -force [configure -tmpdir]
}
