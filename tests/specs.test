# Heavy and light spec tests

package require tcltest 2.5
namespace import ::tcltest::*

# Keep scratch folders out of the checkout when run on its own
if {$::tcltest::testSingleFile} {
    configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] specs-[pid]]
    file mkdir [configure -tmpdir]
}

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set command [file join $root bin nunsize]
set specNames {heavy light}
set typical tt_3v30_27
set tolerance 0.10
set benchNames {dc diffloop cmloop step}
lappend auto_path [file join $root lib]
package require nunsize

# Rows that the plan predicts, with the figure of each in NAME.expect
set predicted {supply_current idd_ua dc_gain gain_db gbw gbw_mhz pm pm_deg slew slew_vus}

# Rows that the four benches measure
set measured {dc_gain gbw pm cmfb_pm slew supply_current}

# Figures held at typical: the plan's figure, the run and the run's figure
set compared {
    gm1_us  gm       gm1_us
    gm2_us  gm       gm2_us
    gbw_mhz diffloop gbw_mhz
    pm_deg  diffloop pm_deg
    slew_vus step    slew_vus
}

# Set the kit as the Makefile does
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(PDK)]} {
    set env(PDK) sky130A
}

# Run from the root, because a spec names its limits file relative to the
# folder the plan runs in, and the harness does not change folder
set startFolder [pwd]
set startTime [clock milliseconds]
cd $root

proc progress {text} {
    puts "specs: $text"
    flush stdout
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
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

proc finite {value} {
    nunsize::finite $value
}

# Run a program in a folder; return its exit status and output
proc run_in {folder arguments} {
    set program [lindex $arguments 0]
    if {[auto_execok $program] eq ""} {
        error "$program is not on PATH"
    }
    set here [pwd]
    cd $folder
    try {
        set status 0
        if {[catch {exec {*}$arguments 2>@1} output options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "$program did not run: $output"
            }
            set status [lindex $code 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
    } finally {
        cd $here
    }
    return [list $status $output]
}

proc last_lines {output {count 6}} {
    join [lrange [split [string trimright $output \n] \n] end-[expr {$count - 1}] end] \n
}

# Checks

# Return the relative error of a prediction against its simulated figure
proc relative_error {predicted simulated} {
    foreach {name value} [list predicted $predicted simulated $simulated] {
        if {![finite $value]} {
            error "the $name figure '$value' is not a number"
        }
    }
    if {$simulated == 0} {
        error "the simulated figure is 0, so no relative error can be taken"
    }
    expr {($predicted - $simulated) / abs(double($simulated))}
}

# Return 1 when a prediction lies within the tolerance of its simulated figure
proc within {predicted simulated} {
    global tolerance
    expr {abs([relative_error $predicted $simulated]) <= $tolerance}
}

# Return how a figure misses its row, or "" when it meets it
proc limit_miss {row value} {
    if {![finite $value]} {
        error "the figure '$value' is not a number"
    }
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return "$value below the least [dict get $row min]"
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return "$value above the most [dict get $row max]"
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "the row has neither min nor max"
    }
    return ""
}

# Read NAME.expect into a dict of corner to figures
proc expect_figures {path} {
    set corners [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[catch {llength $trimmed} count] || $count != 3 || [lindex $trimmed 0] ne "corner"
                || [catch {dict size [lindex $trimmed 2]}]} {
            error "$path:$number: garbled line, expected corner NAME {figure value ...}"
        }
        dict set corners [lindex $trimmed 1] [lindex $trimmed 2]
    }
    if {[dict size $corners] == 0} {
        error "$path holds no corner"
    }
    return $corners
}

# Return one figure of the plan at a corner
proc expect_value {figures corner name} {
    if {![dict exists $figures $corner]} {
        error "the plan has no corner $corner"
    }
    if {![dict exists $figures $corner $name]} {
        error "the plan has no $name at $corner"
    }
    set value [dict get $figures $corner $name]
    if {![finite $value]} {
        error "the plan's $name at $corner is '$value', not a number"
    }
    return $value
}

# Return the least (min) or greatest (max) figure and every corner that
# holds it. NAME.expect keeps six digits, so corners that the plan tells
# apart can tie there, and each of them is a worst corner.
proc worst_corners {figures name bound} {
    if {$bound ni {min max}} {
        error "bound '$bound' is neither min nor max"
    }
    set corners {}
    set worst ""
    dict for {corner values} $figures {
        set value [expect_value $figures $corner $name]
        set key [expr {$bound eq "min" ? $value : -$value}]
        if {$worst eq "" || $key < $worst} {
            set corners [list $corner]
            set worst $key
        } elseif {$key == $worst} {
            lappend corners $corner
        }
    }
    return [list [expr {$bound eq "min" ? $worst : -$worst}] $corners]
}

# Return the named figures of a signoff sim run, from its line "BENCH CORNER: name=value, ..."
proc bench_figures {output bench corner names} {
    set lines [lsearch -all -inline -glob [split $output \n] "$bench $corner: *"]
    if {[llength $lines] != 1} {
        error "[llength $lines] lines of $bench at $corner in the output, not one:\n[last_lines $output]"
    }
    set printed [dict create]
    foreach pair [split [string range [lindex $lines 0] [string length "$bench $corner: "] end] ,] {
        if {![regexp {^\s*([a-z0-9_]+)=(\S+)\s*$} $pair -> name value]} {
            error "$bench at $corner: garbled figure '[string trim $pair]'"
        }
        dict set printed $name $value
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $printed $name]} {
            error "$bench at $corner printed no $name"
        }
        if {![finite [dict get $printed $name]]} {
            error "$bench at $corner printed $name=[dict get $printed $name], not a number"
        }
        dict set figures $name [dict get $printed $name]
    }
    return $figures
}

# Return the named figures of an ngspice run, from its lines "name = value"
proc printed_figures {output names} {
    set figures [dict create]
    foreach name $names {
        set lines [regexp -all -inline -line "^$name = (\\S+)\\s*$" $output]
        if {[llength $lines] != 2} {
            error "[expr {[llength $lines] / 2}] lines print $name, not one:\n[last_lines $output]"
        }
        set value [lindex $lines 1]
        if {![finite $value]} {
            error "$name = $value is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Return a SPICE number in plain form
proc spice_number {text} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumk])?$} $text -> number suffix] || ![finite $number]} {
        error "'$text' is not a SPICE number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    expr {$number * $scale}
}

# Spec and plan

# Per spec: spec, limits, plan, sizes, figures, worst, folder, config, runs
set state [dict create]

# Return what an earlier case left for a spec, or fail naming that case
proc need {spec key what} {
    global state
    if {![dict exists $state $spec $key]} {
        error "$spec has no $what, because an earlier case of $spec failed"
    }
    dict get $state $spec $key
}

# Read a spec file and its limits
proc read_spec {spec} {
    global state
    set path [file join tests cases $spec.tcl]
    set values [nunsize::plan::read_spec $path]
    set limits [nunsize::limits::read [dict get $values limits]]
    dict set state $spec spec $values
    dict set state $spec limits $limits
    return $values
}

# Return the rows table that the plan prints: row to worst figure and corner
proc printed_rows {output} {
    set rows [dict create]
    foreach line [split $output \n] {
        if {[regexp {^([a-z_]+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(-?[0-9.]+)%$} $line -> row \
                unit typical worst corner aim limit margin]} {
            dict set rows $row [list $worst $corner]
        }
    }
    return $rows
}

# Read a sizes file into a dict of device to sizes, and one of testbench values
proc read_sizes {path} {
    set devices [dict create]
    set values [dict create]
    foreach line [split [read_text $path] \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[catch {llength $trimmed} count] || $count != 3} {
            error "$path: garbled line: $line"
        }
        lassign $trimmed kind name value
        switch -- $kind {
            device {dict set devices $name $value}
            testbench {dict set values $name $value}
            default {error "$path: garbled line: $line"}
        }
    }
    return [list $devices $values]
}

# Plan a spec into the scratch folder; return exit status, output and what
# differs between the printed rows and the worst corners of NAME.expect
proc plan_spec {spec} {
    global command state predicted typical
    read_spec $spec
    set out [makeDirectory plan]
    set path [file join tests cases $spec.tcl]
    set start [clock milliseconds]
    lassign [run_in [pwd] [list [info nameofexecutable] $command plan $path -out $out]] status output
    progress "nunsize plan $path -out $out: exit $status, [expr {([clock milliseconds] - $start) / 1000}] s"
    if {$status != 0} {
        progress [last_lines $output]
        return [list $status {} {}]
    }
    set sizesPath [file join $out $spec.sizes]
    set expectPath [file join $out $spec.expect]
    lassign [read_sizes $sizesPath] devices values
    set figures [expect_figures $expectPath]

    # Take each row's worst corner from NAME.expect, and hold the printed table to it
    set limits [dict get $state $spec limits]
    set printed [printed_rows $output]
    set worst [dict create]
    set differ {}
    foreach {row figure} $predicted {
        set bound [expr {[dict exists $limits rows $row min] ? "min" : "max"}]
        lassign [worst_corners $figures $figure $bound] value corners
        dict set worst $row [list $corners $value]
        progress "$spec: $row worst $value at [join $corners {, }] in $spec.expect"
        if {![dict exists $printed $row] || [lindex [dict get $printed $row] 1] ni $corners} {
            lappend differ "$row: printed [expr {[dict exists $printed $row] ? [dict get $printed $row] : "nothing"}],\
                expect $value at [join $corners {, }]"
        }
    }
    dict set state $spec plan $out
    dict set state $spec sizes $devices
    dict set state $spec values $values
    dict set state $spec figures $figures
    dict set state $spec worst $worst

    # Print the chosen sizes and the plan's rows
    set cc [dict get $devices CCA]
    progress "$spec: Cc [dict get $cc W] um a side, [dict get $cc MF] [expr {[dict get $cc MF] == 1 ? "plate" : "plates"}]\
        ([expect_value $figures $typical cc_pf] pF at typical), tail M0 [dict get $devices M0],\
        sink M11A [dict get $devices M11A], M9A [dict get $devices M9A]\
        at gm/ID [expect_value $figures $typical gm_id9] at typical"
    foreach line [split $output \n] {
        if {[regexp {^row +unit +typical|^[a-z_]+ +\S+ +\S+ +\S+ +\S+ +\S+ +\S+ +-?[0-9.]+%$|^plan: gives way} $line]} {
            progress "$spec: $line"
        }
    }
    return [list $status [lsort [dict keys $devices]] $differ]
}

# Netlists

# Return the device cards of fdota in a netlist, by lower-case name
proc device_cards {path} {
    set text [string map [list "\n+" " "] [read_text $path]]
    set cards [dict create]
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "fdota"} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            return $cards
        } elseif {$inside && [string match {x*} $first]} {
            dict set cards $first $words
        }
    }
    error "$path: no complete .subckt fdota"
}

# Return how a netlist's cards differ from the planned sizes
proc cards_differ {path devices} {
    set cards [device_cards $path]
    set differ {}
    dict for {name sizes} $devices {
        set key x[string tolower $name]
        if {![dict exists $cards $key]} {
            lappend differ "$name: no card"
            continue
        }
        dict for {size value} $sizes {
            set words [lsearch -all -inline -glob [dict get $cards $key] "$size=*"]
            set held [string range [lindex $words 0] [string length $size=] end]
            if {[llength $words] != 1 || ![finite $held] || abs($held - $value) > 1e-9 * abs($value)} {
                lappend differ "$name: $size is '$held', planned $value"
            }
        }
    }
    return $differ
}

# Netlist a schematic in a folder with xschem, as make netlist does
proc xschem_netlist {folder schematic out tcl} {
    global env
    file mkdir [file join $env(HOME) .xschem] [file join $folder $out]
    set name [file rootname [file tail $schematic]].spice
    set deck [file join $folder $out $name]
    lassign [run_in $folder [list xschem -n -s -q -x --rcfile xschem/xschemrc --tcl $tcl -o $out -N $name \
        $schematic]] status output
    if {$status != 0} {
        error "xschem exited $status on $schematic:\n[last_lines $output]"
    }
    if {![file isfile $deck] || [file size $deck] == 0} {
        error "xschem wrote no deck for $schematic"
    }
    if {[string match "*IS MISSING*" [read_text $deck]]} {
        error "$deck names a missing symbol"
    }
    progress "xschem netlisted $schematic into $out/$name"
    return $deck
}

# Emit a spec's plan into a scratch copy of the schematics, netlist it, and
# write a scratch copy of the sign-off configuration; return what differs
proc emit_spec {spec} {
    global root command state benchNames
    set devices [need $spec sizes "sizes"]
    set folder [makeDirectory $spec]
    file copy [file join $root xschem] [file join $folder xschem]
    set sizesPath [file join [dict get $state $spec plan] $spec.sizes]
    lassign [run_in $root [list [info nameofexecutable] $command emit -xschem fdota -plan $sizesPath \
        -folder [file join $folder xschem]]] status output
    progress "nunsize emit -xschem fdota -plan $sizesPath -folder $folder/xschem: exit $status"
    if {$status != 0} {
        error "emit exited $status:\n[last_lines $output]"
    }

    # Netlist the block and the benches
    set netlist [xschem_netlist $folder xschem/fdota.sch netlist {set undo_type memory; set top_is_subckt 1}]
    set differ [cards_differ $netlist $devices]
    foreach bench $benchNames {
        set deck [xschem_netlist $folder xschem/tb_$bench.sch benches {set undo_type memory}]
        if {![regexp -line {^\.param cload=(\S+)} [read_text $deck] -> cload]} {
            lappend differ "tb_$bench: no .param cload"
        } elseif {abs([spice_number $cload] - [dict get $state $spec spec load]) > 1e-6 * [dict get $state $spec spec load]} {
            lappend differ "tb_$bench: cload $cload, spec load [dict get $state $spec spec load]"
        }
    }
    write_text [file join $folder benches .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

    # Point a copy of the sign-off configuration at the scratch files
    set text [read_text [file join $root signoff fdota.toml]]
    set limitsPath [file normalize [dict get $state $spec spec limits]]
    set edits [list \
        {include = "signoff/fdota.limits.toml"} "include = \"$limitsPath\"\nname = \"specs-$spec\"" \
        {schematic = "build/netlist/fdota.spice"} "schematic = \"$netlist\""]
    foreach bench $benchNames {
        lappend edits "deck = \"build/benches/tb_$bench.spice\"" "deck = \"[file join $folder benches tb_$bench.spice]\""
    }
    foreach {old new} $edits {
        set first [string first $old $text]
        if {$first < 0 || [string first $old $text [expr {$first + 1}]] >= 0} {
            error "signoff/fdota.toml does not hold '$old' exactly once"
        }
        set text [string map [list $old $new] $text]
    }
    append text "\n\[spice\]\ninit = \[\"set num_threads=1\"\]\n"
    set config [write_text [file join $folder $spec.toml] $text]
    dict set state $spec folder $folder
    dict set state $spec config $config
    return $differ
}

# Runs

# Run a bench on the scratch schematic netlist at a corner with signoff sim,
# once per spec, bench and corner; return its figures
proc simulate {spec bench corner names} {
    global state
    if {[dict exists $state $spec runs $bench $corner]} {
        return [bench_figures [dict get $state $spec runs $bench $corner] $bench $corner $names]
    }
    set folder [need $spec folder "scratch netlist"]
    set config [need $spec config "scratch configuration"]
    lassign [run_in $folder [list signoff sim $config $bench --schematic --corner $corner]] status output
    progress "signoff sim $spec.toml $bench --schematic --corner $corner: exit $status"
    if {[string match "*SIGNOFF ERROR*" $output]} {
        error "signoff sim failed on $bench at $corner:\n[last_lines $output]"
    }

    # A missed row exits 1 and still prints its figures, which the check holds itself
    if {$status != 0 && !($status == 1 && [string match "*missed on the schematic*" $output])} {
        error "signoff sim exited $status on $bench at $corner:\n[last_lines $output]"
    }
    dict set state $spec runs $bench $corner $output
    return [bench_figures $output $bench $corner $names]
}

# Write the gm deck: the built tb_dc with its control block replaced by the
# same transient operating point and a print of gm of M1A and M9A
proc gm_deck {spec} {
    set folder [need $spec folder "scratch netlist"]
    set text [read_text [file join $folder benches tb_dc.spice]]
    set start [string first "\n.control\n" $text]
    set end [string first "\n.endc\n" $text]
    if {$start < 0 || $end < $start || [string first "\n.control\n" $text [expr {$start + 1}]] >= 0} {
        error "tb_dc.spice has not exactly one .control block"
    }
    if {![regexp -line {^optran .*$} [string range $text $start $end] optran]} {
        error "tb_dc.spice has no optran line"
    }
    set control [join [list .control $optran op \
        "let gm1_us = @m.xdut.xm1a.msky130_fd_pr__nfet_g5v0d10v5\[gm\] * 1e6" \
        "let gm2_us = @m.xdut.xm9a.msky130_fd_pr__pfet_g5v0d10v5\[gm\] * 1e6" \
        "print gm1_us gm2_us" .endc] \n]
    set run [file join $folder gm]
    file mkdir $run
    write_text [file join $run .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_text [file join $run tb_gm.spice] [string replace $text [expr {$start + 1}] [expr {$end + 5}] $control]
}

# Run the gm deck at typical; return gm1_us and gm2_us
proc simulate_gm {spec} {
    global state
    if {[dict exists $state $spec runs gm]} {
        return [dict get $state $spec runs gm]
    }
    set deck [gm_deck $spec]
    lassign [run_in [file dirname $deck] [list ngspice -b [file tail $deck]]] status output
    progress "ngspice -b tb_gm.spice ($spec): exit $status"
    if {$status != 0} {
        error "ngspice exited $status on the gm deck:\n[last_lines $output]"
    }
    if {![string match "*Transient op finished successfully*" $output]} {
        error "the gm deck did not finish its transient operating point:\n[last_lines $output]"
    }
    set figures [printed_figures $output {gm1_us gm2_us}]
    dict set state $spec runs gm $figures
    return $figures
}

# Return the runs of a spec: every bench at typical, each predicted row's
# bench at its worst corner, and cmloop at every worst corner, because the
# plan predicts no cmfb_pm
proc run_list {spec} {
    global typical benchNames predicted state
    set worst [need $spec worst "plan"]
    set limits [dict get $state $spec limits]
    set runs {}
    foreach bench $benchNames {
        lappend runs [list $bench $typical]
    }
    foreach {row figure} $predicted {
        foreach corner [lindex [dict get $worst $row] 0] {
            lappend runs [list [lindex [split [dict get $limits rows $row figure] .] 0] $corner] [list cmloop $corner]
        }
    }
    return [lsort -unique $runs]
}

# Hold every measured row at every run of a spec; return the misses
proc rows_missed {spec} {
    global state measured typical
    set limits [dict get $state $spec limits]
    set worst [dict get $state $spec worst]
    set rows [dict create]
    dict for {row record} [dict get $limits rows] {
        if {![dict get $record stretch] && $row in $measured} {
            dict set rows $row $record
        }
    }
    if {[lsort [dict keys $rows]] ne [lsort $measured]} {
        error "the limits hold the binding rows [lsort [dict keys $rows]], not [lsort $measured]"
    }
    set misses {}
    set checked [dict create]
    foreach run [run_list $spec] {
        lassign $run bench corner
        set held [dict filter $rows script {row record} {string match $bench.* [dict get $record figure]}]
        set names [lmap record [dict values $held] {lindex [split [dict get $record figure] .] 1}]
        if {[catch {simulate $spec $bench $corner $names} figures]} {
            lappend misses "$bench at $corner: $figures"
            continue
        }
        dict for {row record} $held {
            set value [dict get $figures [lindex [split [dict get $record figure] .] 1]]
            set bound [expr {[dict exists $record min] ? "at least [dict get $record min]" : "at most [dict get $record max]"}]
            set planned ""
            if {[dict exists $worst $row] && $corner in [lindex [dict get $worst $row] 0]} {
                set planned " (plan's worst [lindex [dict get $worst $row] 1])"
            }
            set miss [limit_miss $record $value]
            dict lappend checked $row $corner
            progress [format "%s: %-15s %-22s %-10s %s%s%s" $spec $row $corner $value $bound $planned \
                [expr {$miss eq "" ? "" : ", MISSED"}]]
            if {$miss ne ""} {
                lappend misses "$row at $corner: $miss"
            }
        }
    }

    # Fail a row that no run held where it must be held
    foreach row $measured {
        set corners [list $typical]
        if {[dict exists $worst $row]} {
            lappend corners {*}[lindex [dict get $worst $row] 0]
        }
        foreach corner $corners {
            if {![dict exists $checked $row] || $corner ni [dict get $checked $row]} {
                lappend misses "$row was not held at $corner"
            }
        }
    }
    return $misses
}

# Hold the plan's figures at typical against the simulated ones; return the misses
proc predictions_missed {spec} {
    global state compared typical tolerance
    set figures [need $spec figures "plan"]
    need $spec folder "scratch netlist"
    set misses {}
    foreach {figure run name} $compared {
        if {[catch {
            set planned [expect_value $figures $typical $figure]
            if {$run eq "gm"} {
                set simulated [dict get [simulate_gm $spec] $name]
            } else {
                set simulated [dict get [simulate $spec $run $typical [list $name]] $name]
            }
            set deviation [relative_error $planned $simulated]
            set held [within $planned $simulated]
        } message]} {
            lappend misses "$figure: $message"
            continue
        }
        progress [format "%s: %-9s planned %-10.4g simulated %-10.4g error %+.1f %%%s" $spec $figure $planned \
            $simulated [expr {100 * $deviation}] [expr {$held ? "" : ", MISSED"}]]
        if {!$held} {
            lappend misses [format "%s: planned %.4g, simulated %.4g, %+.1f %% (tolerance %.0f %%)" $figure \
                $planned $simulated [expr {100 * $deviation}] [expr {100 * $tolerance}]]
        }
    }
    return $misses
}

# The checks themselves

test specs-1.1 {a prediction 10.1 % off fails and 9.9 % off passes, above and below, and on degrees} -body {
    list [within 110.1 100] [within 109.9 100] [within 89.9 100] [within 90.1 100] \
        [within 66.06 60] [within 65.94 60] [within 53.94 60] [within 54.06 60]
} -result {0 1 0 1 0 1 0 1}

test specs-1.2 {a figure just past a least or a most misses its row, and just inside meets it} -body {
    list [expr {[limit_miss {min 10.0} 9.99] ne ""}] [expr {[limit_miss {min 10.0} 10.01] ne ""}] \
        [expr {[limit_miss {max 400.0} 400.1] ne ""}] [expr {[limit_miss {max 400.0} 399.9] ne ""}]
} -result {1 0 1 0}

# Return error and its message, or ok and the result
proc outcome {script} {
    if {[catch {uplevel 1 $script} message]} {
        return [list error $message]
    }
    return [list ok $message]
}

test specs-1.3 {a missing figure, figure file or plan fails} -body {
    set folder [makeDirectory missing]
    set expect [write_text [file join $folder light.expect] \
        "# light figures\ncorner tt_3v30_27 {gm1_us 482.0 gbw_mhz 64.18}\n"]
    set results {}
    foreach script {
        {bench_figures "diffloop tt_3v30_27: gain_db=111.98, pm_deg=77.72" diffloop tt_3v30_27 {gain_db gbw_mhz pm_deg}}
        {expect_value [expect_figures $expect] tt_3v30_27 gm2_us}
        {expect_value [expect_figures $expect] ss_2v97_125 gm1_us}
        {expect_figures [file join $folder none.expect]}
        {printed_figures "gm1_us = 4.255565e+02\n" {gm1_us gm2_us}}
        {within "" 100}
        {limit_miss {min 10.0} ""}
        {need nokit worst "plan"}
    } {
        lassign [outcome $script] result message
        progress "$result: $message"
        lappend results $result
    }
    set results
} -result {error error error error error error error error}

test specs-1.4 {a garbled bench output or figure file fails} -body {
    set folder [makeDirectory garbled]
    set expect [write_text [file join $folder light.expect] "corner tt_3v30_27 \{gm1_us 482.0 gbw_mhz\n"]
    set results {}
    foreach script {
        {bench_figures "diffloop tt_3v30_27: gain_db=111.98, gbw_mhz=2O.9, pm_deg=77.72" diffloop tt_3v30_27 gbw_mhz}
        {bench_figures "diffloop tt_3v30_27: gain_db=111.98, gbw_mhz=nan, pm_deg=77.72" diffloop tt_3v30_27 gbw_mhz}
        {bench_figures "diffloop tt_3v30_27: gain_db=111.98 gbw_mhz=20.9" diffloop tt_3v30_27 gbw_mhz}
        {bench_figures "diffloop ss_2v97_125: gbw_mhz=20.9" diffloop tt_3v30_27 gbw_mhz}
        {bench_figures "diffloop tt_3v30_27: gbw_mhz=20.9\ndiffloop tt_3v30_27: gbw_mhz=21.9" diffloop tt_3v30_27 gbw_mhz}
        {bench_figures "" step tt_3v30_27 slew_vus}
        {bench_figures "step tt_3v30_27: slew_vus=7.38..8.05" step tt_3v30_27 slew_vus}
        {printed_figures "gm1_us = 4.2e+O2\ngm2_us = 8.98e+02\n" {gm1_us gm2_us}}
        {expect_figures $expect}
        {within 20.9 2O.9}
    } {
        lassign [outcome $script] result message
        progress "$result: $message"
        lappend results $result
    }
    set results
} -result {error error error error error error error error error error}

test specs-1.5 {a missing tool fails the run that needs it} -body {
    set folder [makeDirectory tool]
    lassign [outcome {run_in $folder {no-such-simulator -b deck.spice}}] result message
    progress "$result: $message"
    list $result $message
} -result {error {no-such-simulator is not on PATH}}

test specs-1.6 {the worst corner is the least or the greatest figure, and a tie keeps every corner} -body {
    set figures {a {gbw_mhz 30.5 idd_ua 321.2} b {gbw_mhz 27.8 idd_ua 315.4} c {gbw_mhz 27.8 idd_ua 300.1}}
    list [worst_corners $figures gbw_mhz min] [worst_corners $figures idd_ua max] \
        [lindex [outcome {worst_corners $figures pm_deg min}] 0] [lindex [outcome {worst_corners $figures idd_ua most}] 0]
} -result {{27.8 {b c}} {321.2 a} error error}

test specs-1.7 {the check passes on figures of the shape that signoff sim and ngspice print} -body {
    set bench [bench_figures "step tt_3v30_27: initial=1.1484..2.1484, slew_vus=7.3802, slew_rise_vus=7.3802" \
        step tt_3v30_27 {slew_vus slew_rise_vus}]
    set gm [printed_figures "No. of Data Rows : 1\ngm1_us = 4.255565e+02\ngm2_us = 8.984930e+02\n" {gm1_us gm2_us}]
    list $bench $gm [spice_number 5p] [spice_number 1000f]
} -result {{slew_vus 7.3802 slew_rise_vus 7.3802} {gm1_us 4.255565e+02 gm2_us 8.984930e+02} 5e-12 1e-12}

# The specs against fdota's

test specs-2.1 {each spec keeps fdota's statements but its limits, load and Cc range, with fdota's wiring and loss} -body {
    set fdota [nunsize::plan::read_spec spec/fdota.tcl]
    set result {}
    foreach spec $specNames {
        set values [read_spec $spec]
        set differ {}
        foreach key [lsort -unique [concat [dict keys $fdota] [dict keys $values]]] {
            if {$key in {path given reasons}} {
                continue
            }
            if {![dict exists $values $key] || ![dict exists $fdota $key]
                    || [dict get $values $key] ne [dict get $fdota $key]} {
                lappend differ $key
            }
        }
        progress "$spec: load [dict get $values load], cc [dict get $values cc], limits [dict get $values limits]"
        lappend result $spec $differ
    }
    set result
} -result {heavy {cc limits load} light {cc limits load}}

test specs-2.2 {each spec's limits hold fdota's 85 corners and rows, with only its own limits changed} -body {
    set fdota [nunsize::limits::read signoff/fdota.limits.toml]
    set result {}
    foreach spec $specNames {
        set limits [dict get $state $spec limits]
        set differ {}
        dict for {row record} [dict get $fdota rows] {
            if {![dict exists $limits rows $row]} {
                lappend differ "$row missing"
                continue
            }
            dict for {key value} [dict get $limits rows $row] {
                if {![dict exists $record $key] || [dict get $record $key] ne $value} {
                    lappend differ $row $key $value
                }
            }
        }
        lappend result $spec [dict size [dict get $limits corners]] \
            [expr {[dict get $limits corners] eq [dict get $fdota corners]}] \
            [expr {[lsort [dict keys [dict get $limits rows]]] eq [lsort [dict keys [dict get $fdota rows]]]}] $differ
    }
    set result
} -result {heavy 85 1 1 {gbw min 10.0 slew min 5.0} light 85 1 1 {gbw min 40.0}}

# Plans

foreach spec $specNames number {1 2} {
    test specs-3.$number "$spec plans and writes its sizes and its figures at every corner" -body {
        lassign [plan_spec $spec] status devices differ
        set corners [expr {$status == 0 ? [dict size [dict get $state $spec figures]] : 0}]
        set expected [lsort [concat [dict keys $nunsize::plan::devices] [dict keys $nunsize::plan::resistors] \
            $nunsize::plan::capacitors]]
        list $status [expr {$devices eq $expected}] $corners $differ
    } -result {0 1 85 {}}
}

# Netlists

foreach spec $specNames number {1 2} {
    test specs-4.$number "$spec is emitted into a copy of the schematics, which xschem netlists with its sizes and load" -body {
        emit_spec $spec
    } -result {}
}

# Rows on the schematic

foreach spec $specNames number {1 2} {
    test specs-5.$number "$spec meets every measured row on the schematic at typical and at the plan's worst corners" -body {
        rows_missed $spec
    } -result {}
}

# Predictions at typical

foreach spec $specNames number {1 2} {
    test specs-6.$number "$spec's gm1, gm2, GBW, phase margin and slew at typical are within 10 % of ngspice" -body {
        predictions_missed $spec
    } -result {}
}

progress "[expr {([clock milliseconds] - $startTime) / 1000}] s wall"
cd $startFolder
cleanupTests
