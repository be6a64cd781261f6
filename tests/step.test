# Step bench tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] step-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases]
set netlist [file join $root build netlist fdota.spice]
set benches [file join $root build benches]
set bench [file join $benches tb_step.spice]
set figureNames {slew_vus slew_rise_vus slew_fall_vus settle_rise_ns settle_fall_ns}

proc progress {text} {
    puts "step: $text"
    flush stdout
}

source [file join $tests benchlib.tcl]

# Copy tb_step into a folder, patched by a case whose parameters take the given values
proc case_deck {folder case values} {
    global bench
    set deck [copy_into $folder $bench $case]
    set_params $deck $values
    return $deck
}

# Run a passing case and return its figures
proc passing_case {folder case values} {
    global figureNames
    progress "tb_step with $case $values"
    set figures [passing_figures [ngspice_run [case_deck $folder $case $values]] $figureNames]
    progress "figures: $figures"
    return $figures
}

# Run a failing case: its values, exit and first Error line
proc failing_case {folder case values} {
    progress "tb_step with $case $values"
    list $values {*}[failing_run [ngspice_run [case_deck $folder $case $values]]]
}

# Insert lines into a deck after its line that prints the figures
proc after_figures {deck lines} {
    set text [read_text $deck]
    set hits [regexp -all -line {^print slew_vus .*$} $text]
    if {$hits != 1} {
        error "[file tail $deck]: $hits lines print slew_vus, not one"
    }
    regsub -line {^print slew_vus .*$} $text "&\n[string map {\\ \\\\ & \\&} [join $lines \n]]" text
    write_text $deck $text
}

# Make a deck write both outputs to waves.txt after the run
proc with_waves {deck} {
    after_figures $deck [list "wrdata waves.txt v(outp) v(outn)"]
    return [file join [file dirname $deck] waves.txt]
}

# Read a wrdata file of outp and outn
proc read_waves {path} {
    set times {}
    set outp {}
    set outn {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {
            error "[file tail $path]: garbled line: $line"
        }
        lappend times [lindex $words 0]
        lappend outp [lindex $words 1]
        lappend outn [lindex $words 3]
    }
    if {[llength $times] < 100} {
        error "[file tail $path]: only [llength $times] points"
    }
    return [dict create time $times outp $outp outn $outn]
}

# Return the first time after start at which a wave crosses a level in the
# direction of its swing
proc first_crossing {times values start stop level rising} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        if {$t0 < $start - 1e-15} {
            continue
        }
        if {$t1 > $stop + 1e-15} {
            break
        }
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {($rising && $v0 < $level && $v1 >= $level) || (!$rising && $v0 > $level && $v1 <= $level)} {
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    error "no crossing of $level V between $start and $stop s"
}

# Return the last time before stop at which a wave comes within a band of a value
proc last_entry {times values start stop final band} {
    set entry ""
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t0 [lindex $times $i-1]
        set t1 [lindex $times $i]
        if {$t0 < $start - 1e-15} {
            continue
        }
        if {$t1 > $stop + 1e-15} {
            break
        }
        set d0 [expr {abs([lindex $values $i-1] - $final)}]
        set d1 [expr {abs([lindex $values $i] - $final)}]
        if {$d0 > $band && $d1 <= $band} {
            set entry [expr {$t0 + ($d0 - $band) * ($t1 - $t0) / ($d0 - $d1)}]
        }
    }
    if {$entry eq ""} {
        error "no entry into the band between $start and $stop s"
    }
    return $entry
}

# Measure every edge of a run's waves: a dict from "outp rise" and the like
# to its 20 to 80 % rate in V/us and its 0.1 % settling time in ns
proc edge_figures {waves delay window} {
    set times [dict get $waves time]
    set edges [dict create]
    foreach output {outp outn} {
        set values [dict get $waves $output]
        foreach edge {1 2} {
            set start [expr {$delay + ($edge - 1) * $window}]
            set stop [expr {$start + $window}]
            set initial [value_at $times $values $start]
            set final [value_at $times $values $stop]
            set swing [expr {$final - $initial}]
            set rising [expr {$swing > 0}]
            set time20 [first_crossing $times $values $start $stop [expr {$initial + 0.2 * $swing}] $rising]
            set time80 [first_crossing $times $values $start $stop [expr {$initial + 0.8 * $swing}] $rising]
            set rate [expr {0.6 * abs($swing) / ($time80 - $time20) / 1e6}]
            set settled [last_entry $times $values $start $stop $final [expr {0.001 * abs($swing)}]]
            set key "$output [expr {$rising ? "rise" : "fall"}]"
            if {[dict exists $edges $key]} {
                error "$output swings the same way on both edges"
            }
            dict set edges $key [dict create rate $rate settle [expr {($settled - $start) * 1e9}]]
        }
    }
    return $edges
}

# Return the bench's five figures as the edges give them
proc expected_figures {edges} {
    set figures [dict create]
    foreach direction {rise fall} {
        set rates {}
        set settles {}
        foreach output {outp outn} {
            lappend rates [dict get $edges "$output $direction" rate]
            lappend settles [dict get $edges "$output $direction" settle]
        }
        dict set figures slew_${direction}_vus [tcl::mathfunc::min {*}$rates]
        dict set figures settle_${direction}_ns [tcl::mathfunc::max {*}$settles]
    }
    dict set figures slew_vus [expr {min([dict get $figures slew_rise_vus], [dict get $figures slew_fall_vus])}]
    return $figures
}

# Return the figures that differ from the expected ones by more than a
# relative tolerance (rates) or a time (settling), as text
proc figure_misses {figures expected slewTolerance settleNs} {
    set misses {}
    dict for {name value} $expected {
        set printed [dict get $figures $name]
        if {[string match slew_* $name]} {
            set off [expr {abs($printed / $value - 1)}]
            set bad [expr {$off > $slewTolerance}]
        } else {
            set off [expr {abs($printed - $value)}]
            set bad [expr {$off > $settleNs}]
        }
        progress [format "%-15s bench %9.4f   test %9.4f" $name $printed $value]
        if {$bad} {
            lappend misses "$name = $printed against [format %.4f $value]"
        }
    }
    return $misses
}

# Return the output whose edge in a direction has the least rate or the
# longest settling
proc slower_output {edges direction key} {
    set p [dict get $edges "outp $direction" $key]
    set n [dict get $edges "outn $direction" $key]
    if {$key eq "rate"} {
        return [expr {$p < $n ? "outp" : "outn"}]
    }
    return [expr {$p > $n ? "outp" : "outn"}]
}

# Print the operating point that the hand calculation needs. The run ends with
# the drives and the settled outputs back at their values before the step.
set handLines {
    "let itail_ua = @m.xdut.xm0.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6"
    "let cc_ff = @c.xdut.xcca.c1[capacitance] * 1e15"
    "let cgd_ff = (@m.xdut.xm9a.msky130_fd_pr__pfet_g5v0d10v5[cgdo] - @m.xdut.xm9a.msky130_fd_pr__pfet_g5v0d10v5[cgd]) * 1e15"
    "print itail_ua cc_ff cgd_ff"
}

# Hold slew_vus against Itail / (2 (Cc + Cgd2)). The hand figure is an upper
# bound, because part of the current of M0 comes from the cascode bias branch
# through XRB2, and the tail node falls during an edge and supplies more of it,
# which slows the rising output. The band still holds out a rate off by a
# factor of 2 or of the wrong sign.
proc hand_misses {figures} {
    set hand [expr {[dict get $figures itail_ua] / (2 * ([dict get $figures cc_ff] + [dict get $figures cgd_ff])) * 1e3}]
    set ratio [expr {[dict get $figures slew_vus] / $hand}]
    progress [format "Itail %.3f uA, Cc %.1f fF, Cgd2 %.2f fF: hand %.3f V/us, slew_vus %.3f V/us, ratio %.3f" \
        [dict get $figures itail_ua] [dict get $figures cc_ff] [dict get $figures cgd_ff] $hand \
        [dict get $figures slew_vus] $ratio]
    if {$ratio < 0.6 || $ratio > 1.02} {
        return [list [format "slew_vus is %.3f of the hand figure, outside 0.6 to 1.02" $ratio]]
    }
    return {}
}

# Run a deck that must pass with its waves and the hand values, and return
# its figures and the test's own measure of its edges
proc measured_run {deck} {
    global figureNames handLines
    set waves [with_waves $deck]
    after_figures $deck $handLines
    set figures [passing_figures [ngspice_run $deck] [list {*}$figureNames itail_ua cc_ff cgd_ff]]
    set edges [edge_figures [read_waves $waves] [deck_time $deck delay] [deck_time $deck window]]
    dict for {key values} $edges {
        progress [format "%-10s %8.3f V/us  settles in %7.2f ns" $key [dict get $values rate] [dict get $values settle]]
    }
    return [list $figures $edges]
}

test step-1.1 {a missing built file fails and names the step that makes it} -setup {
    set folder [makeDirectory missing]
} -body {
    catch {built [file join $folder tb_step.spice]} message
    set message
} -cleanup {
    removeDirectory missing
} -match glob -result "*/tb_step.spice is missing: run make netlist first"

test step-1.2 {tb_step carries the block netlist's devices unchanged} -body {
    set block [block_cards [built $netlist]]
    progress "block netlist holds [llength $block] devices"
    expr {[block_cards [built $bench]] eq $block}
} -result 1

test step-1.3 {the figure reader fails a garbled, missing or refused figure} -body {
    set good "slew_vus = 1.2e+01\nslew_rise_vus = 1.2e+01\nslew_fall_vus = 1.4e+01\nsettle_rise_ns = 1.4e+02\nsettle_fall_ns = 1.4e+02\n"
    set outputs [list \
        garbled [list 0 [string map {"= 1.2e+01\nslew_rise" "= 1.2e+01x\nslew_rise"} $good]] \
        nan [list 0 [string map {"slew_vus = 1.2e+01" "slew_vus = nan"} $good]] \
        infinite [list 0 [string map {"slew_vus = 1.2e+01" "slew_vus = inf"} $good]] \
        missing [list 0 [string map {"settle_fall_ns = 1.4e+02\n" ""} $good]] \
        exit [list 1 $good] \
        error [list 0 "${good}Error: no 20 to 80 % rise of outp on edge 1\n"] \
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
} -result {{garbled: no number printed for slew_vus:} {nan: no number printed for slew_vus:}\
    {infinite: no number printed for slew_vus:}\
    {missing: no number printed for settle_fall_ns:} {exit: ngspice exited 1:} {error: ngspice exited 0:} {good: read}}

test step-2.1 {tb_step passes at the typical corner and prints sane figures} -setup {
    set folder [run_folder pass]
} -body {
    progress "running tb_step"
    set figures [passing_figures [ngspice_run [copy_into $folder $bench]] $figureNames]
    progress "figures: $figures"
    set misses {}
    foreach {name low high} {slew_vus 5 40 slew_rise_vus 5 40 slew_fall_vus 5 40 settle_rise_ns 20 450 settle_fall_ns 20 450} {
        set value [dict get $figures $name]
        if {$value < $low || $value > $high} {
            lappend misses "$name = $value, outside $low to $high"
        }
    }
    set misses
} -cleanup {
    removeDirectory pass
} -result {}

test step-3.1 {slew_vus agrees with the hand figure Itail / (2 (Cc + Cgd2)) from the same run} -setup {
    set folder [run_folder hand]
} -body {
    progress "running tb_step with its operating point printed"
    lassign [measured_run [copy_into $folder $bench]] figures
    hand_misses $figures
} -cleanup {
    removeDirectory hand
} -result {}

test step-3.2 {the hand calculation catches every rate halved} -setup {
    set folder [run_folder rate_halved]
} -body {
    progress "running tb_step with its rates halved"
    lassign [measured_run [copy_into $folder $bench step_rate_halved.patch]] figures
    hand_misses $figures
} -cleanup {
    removeDirectory rate_halved
} -match glob -result {{slew_vus is 0.* of the hand figure, outside 0.6 to 1.02}}

test step-3.3 {the printed figures match the test's own measure of the same waves} -setup {
    set folder [run_folder waves]
} -body {
    progress "running tb_step with its waves written"
    lassign [measured_run [copy_into $folder $bench]] figures edges
    figure_misses $figures [expected_figures $edges] 0.002 0.5
} -cleanup {
    removeDirectory waves
} -result {}

test step-3.4 {the test's own measure catches rising and falling edges reported under each other's names} -setup {
    set folder [run_folder labels_swapped]
} -body {
    progress "running tb_step with its edge names swapped"
    lassign [measured_run [copy_into $folder $bench step_labels_swapped.patch]] figures edges
    lsort [lmap miss [figure_misses $figures [expected_figures $edges] 0.002 0.5] {lindex $miss 0}]
} -cleanup {
    removeDirectory labels_swapped
} -result {settle_fall_ns settle_rise_ns slew_fall_vus slew_rise_vus}

test step-3.5 {a run at an eighth of the time step moves the rates by under 1 % and the settling by under 2 ns} -setup {
    set folder [run_folder fine]
} -body {
    progress "running tb_step"
    set coarse [passing_figures [ngspice_run [copy_into $folder $bench]] $figureNames]
    set deck [copy_into $folder $bench]
    set text [read_text $deck]
    if {[regsub -all -lineanchor {^tran 4n } $text {tran 0.5n } text] != 1} {
        error "tb_step.spice: no single line tran 4n"
    }
    write_text $deck $text
    progress "running tb_step at a time step of 0.5 ns, with its waves written"
    lassign [measured_run $deck] fine edges
    set misses [figure_misses $coarse [expected_figures $edges] 0.01 2]
    lappend misses {*}[figure_misses $fine [expected_figures $edges] 0.002 0.5]
} -cleanup {
    removeDirectory fine
} -result {}

test step-4.1 {each direction's rate and settling come from its slower output, whichever side is slowed} -setup {
    set folder [run_folder wider_cc]
} -body {
    set results {}
    foreach side {extra_a extra_b} {
        set deck [case_deck $folder step_wider_cc.patch [dict create $side 0.3e-12]]
        progress "running tb_step with 0.3 pF across the Miller capacitor of $side"
        lassign [measured_run $deck] figures edges
        lappend results [list $side [slower_output $edges rise rate] [slower_output $edges fall rate] \
            [slower_output $edges rise settle] [slower_output $edges fall settle] \
            [figure_misses $figures [expected_figures $edges] 0.002 0.5]]
    }
    set results
} -cleanup {
    removeDirectory wider_cc
} -result {{extra_a outp outp outp outn {}} {extra_b outn outn outn outp {}}}

test step-4.2 {slew_vus is the falling rate when the outputs are pulled up and the rising one when not} -setup {
    set folder [run_folder pull_up]
} -body {
    set results {}
    foreach pull {0 25} {
        set figures [passing_case $folder step_pull_up.patch [dict create pull_ua $pull]]
        set rise [dict get $figures slew_rise_vus]
        set fall [dict get $figures slew_fall_vus]
        set slowest [dict get $figures slew_vus]
        lappend results [list $pull [expr {$rise < $fall ? "rise slower" : "fall slower"}] \
            [expr {$slowest == min($rise, $fall) ? "slew_vus is the slower" : "slew_vus $slowest"}]]
    }
    set results
} -cleanup {
    removeDirectory pull_up
} -result {{0 {rise slower} {slew_vus is the slower}} {25 {fall slower} {slew_vus is the slower}}}

test step-5.1 {tb_step fails an edge timed on the wrong output} -setup {
    set folder [run_folder wrong_output]
} -body {
    progress "running tb_step with both outputs timed on outp"
    failing_run [ngspice_run [copy_into $folder $bench step_wrong_output.patch]]
} -cleanup {
    removeDirectory wrong_output
} -match glob -result {{exit non-zero} {Error: no 20 to 80 % fall of outn on edge 1}}

test step-5.2 {tb_step fails an edge timed in the wrong direction} -setup {
    set folder [run_folder wrong_direction]
} -body {
    progress "running tb_step with each edge timed against its swing"
    failing_run [ngspice_run [copy_into $folder $bench step_wrong_direction.patch]]
} -cleanup {
    removeDirectory wrong_direction
} -match glob -result {{exit non-zero} {Error: no 20 to 80 % fall of outp on edge 1}}

test step-5.3 {tb_step fails an edge timed backwards from 80 to 20 %} -setup {
    set folder [run_folder levels_swapped]
} -body {
    progress "running tb_step with its 20 and 80 % levels swapped"
    failing_run [ngspice_run [copy_into $folder $bench step_levels_swapped.patch]]
} -cleanup {
    removeDirectory levels_swapped
} -match glob -result {{exit non-zero} {Error: no 20 to 80 % rise of outp on edge 1}}

# An output drifting at 0.001 V / hold leaves the 0.1 % band of its 1 V swing
# exactly one hold before the end of its window. The drive's drift reaches each
# output halved.
test step-6.1 {tb_step refuses a drift 10 % over its settling limit and times one 10 % under it} -setup {
    set folder [run_folder creep]
} -body {
    set hold [deck_time $bench hold]
    set window [deck_time $bench window]
    set limit [expr {2 * 0.001 / $hold}]
    set over [failing_case $folder step_creep.patch [dict create creep [expr {1.1 * $limit}]]]
    set figures [passing_case $folder step_creep.patch [dict create creep [expr {0.9 * $limit}]]]
    set expected [expr {($window - $hold / 0.9) * 1e9}]
    progress [format "settling expected at %.2f ns" $expected]
    set settles {}
    foreach name {settle_rise_ns settle_fall_ns} {
        set off [expr {[dict get $figures $name] - $expected}]
        lappend settles [expr {abs($off) < 3 ? "$name as expected" : "$name off by $off ns"}]
    }
    list [lrange $over 1 end] $settles
} -cleanup {
    removeDirectory creep
} -match glob -result {{{exit non-zero} {Error: outp is within 0.1 % of its final value for only the last 13* ns of its window on edge 1}}\
    {{settle_rise_ns as expected} {settle_fall_ns as expected}}}

test step-6.2 {tb_step refuses a step that never settles} -setup {
    set folder [run_folder never]
} -body {
    set limit [expr {2 * 0.001 / [deck_time $bench hold]}]
    lrange [failing_case $folder step_creep.patch [dict create creep [expr {10 * $limit}]]] 1 end
} -cleanup {
    removeDirectory never
} -match glob -result {{exit non-zero} {Error: outp is within 0.1 % of its final value for only the last * ns of its window on edge 1}}

test step-6.3 {tb_step refuses a swing just over 10 % from gain -1 either way and passes one just under} -setup {
    set folder [run_folder gain_error]
} -body {
    set results {}
    foreach value {0.11 -0.11} {
        lappend results [failing_case $folder step_gain_error.patch [dict create gain_error $value]]
    }
    foreach value {0.09 -0.09} {
        passing_case $folder step_gain_error.patch [dict create gain_error $value]
        lappend results [list $value passed]
    }
    set results
} -cleanup {
    removeDirectory gain_error
} -match glob -result {{{gain_error 0.11} {exit non-zero} {Error: outp moved 1.1* V against 1 V at gain -1 on edge 1}}\
    {{gain_error -0.11} {exit non-zero} {Error: outp moved 0.8* V against 1 V at gain -1 on edge 1}}\
    {0.09 passed} {-0.09 passed}}

test step-7.1 {tb_step refuses the latched state of fdota with its inputs swapped} -setup {
    set folder [run_folder inputs_swapped]
} -body {
    progress "running tb_step with the fdota inputs swapped"
    failing_run [ngspice_run [copy_into $folder $bench step_inputs_swapped.patch]]
} -cleanup {
    removeDirectory inputs_swapped
} -match glob -result {{exit non-zero} {Error: not the working state: *}}

test step-7.2 {tb_step refuses an output common mode just over 300 mV from vcm on either side} -setup {
    set folder [run_folder cm_shift]
} -body {
    set results {}
    foreach value {0.31 -0.31} {
        lappend results [failing_case $folder step_cm_shift.patch [dict create cm_shift $value]]
    }
    foreach value {0.29 -0.29} {
        passing_case $folder step_cm_shift.patch [dict create cm_shift $value]
        lappend results [list $value passed]
    }
    set results
} -cleanup {
    removeDirectory cm_shift
} -match glob -result {{{cm_shift 0.31} {exit non-zero} {Error: not the working state: output common mode -3* mV from vcm*}}\
    {{cm_shift -0.31} {exit non-zero} {Error: not the working state: output common mode 3* mV from vcm*}}\
    {0.29 passed} {-0.29 passed}}

test step-7.3 {tb_step refuses a differential output just over 300 mV from gain -1 either way} -setup {
    set folder [run_folder dm_shift]
} -body {
    set results {}
    foreach value {0.31 -0.31} {
        lappend results [failing_case $folder step_dm_shift.patch [dict create dm_shift $value]]
    }
    foreach value {0.29 -0.29} {
        passing_case $folder step_dm_shift.patch [dict create dm_shift $value]
        lappend results [list $value passed]
    }
    set results
} -cleanup {
    removeDirectory dm_shift
} -match glob -result {{{dm_shift 0.31} {exit non-zero} {Error: not the working state: * differential output -3* mV from gain -1}}\
    {{dm_shift -0.31} {exit non-zero} {Error: not the working state: * differential output 3* mV from gain -1}}\
    {0.29 passed} {-0.29 passed}}

test step-7.4 {tb_step reports outp 10 mV above vdd as out of bounds, and outp 10 mV below vdd as not out of bounds} -setup {
    set folder [run_folder outp_pinned]
} -body {
    list [failing_case $folder step_outp_pinned.patch [dict create pin_offset 0.01]] \
        [failing_case $folder step_outp_pinned.patch [dict create pin_offset -0.01]]
} -cleanup {
    removeDirectory outp_pinned
} -match glob -result {{{pin_offset 0.01} {exit non-zero} {Error: operating point out of bounds: outp 3.31 V *}}\
    {{pin_offset -0.01} {exit non-zero} {Error: not the working state: *}}}

test step-7.5 {tb_step reports outn 10 mV below ground as out of bounds, and outn 10 mV above ground as not out of bounds} -setup {
    set folder [run_folder outn_pinned]
} -body {
    list [failing_case $folder step_outn_pinned.patch [dict create pin_offset -0.01]] \
        [failing_case $folder step_outn_pinned.patch [dict create pin_offset 0.01]]
} -cleanup {
    removeDirectory outn_pinned
} -match glob -result {{{pin_offset -0.01} {exit non-zero} {Error: operating point out of bounds: * outn -0.01 V *}}\
    {{pin_offset 0.01} {exit non-zero} {Error: not the working state: *}}}

cleanupTests
if {$::tcltest::testSingleFile} {
    file delete -force [configure -tmpdir]
}
