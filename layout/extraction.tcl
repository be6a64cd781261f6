# Checks of the extracted fdota

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require nunsize
source [file join $here netlist_sizes.tcl]

namespace eval extraction {
    variable usage {usage:
  tclsh layout/extraction.tcl count NETLIST ?-budget RESISTORS?
  tclsh layout/extraction.tcl cm -limits TOML -bench DECK -signoff FOLDER -out FOLDER ?-limit MV? ?-jobs N?
  tclsh layout/extraction.tcl sources -schematic NETLIST -extracted NETLIST -bench DECK -out FOLDER -references NAMES}
}

proc extraction::fail {message} {
    return -code error -errorcode EXTRACTION $message
}

proc extraction::slurp {path what} {
    if {![file isfile $path]} {
        fail "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc extraction::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Name the net of an extracted node, which Magic writes as NET__SUFFIX
proc extraction::net {node} {
    set cut [string first __ $node]
    return [expr {$cut < 0 ? $node : [string range $node 0 [expr {$cut - 1}]]}]
}

# Read the cards of the one subcircuit of an extracted netlist
proc extraction::cards {path} {
    set text [slurp $path "extracted netlist"]

    # Join continuation lines, keeping the first line number of each card
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    set cards {}
    set inside 0
    set ended 0
    foreach entry $lines {
        lassign $entry number line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$inside || $ended} {
                fail "$path:$number: a second .subckt"
            }
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$head eq ".ends"} {
            if {!$inside} {
                fail "$path:$number: .ends without .subckt"
            }
            set inside 0
            set ended 1
            continue
        }
        if {$head eq ".end"} {
            continue
        }
        if {!$inside} {
            fail "$path:$number: a card outside the subcircuit: $line"
        }
        lappend cards [list $number $words]
    }
    if {!$ended} {
        fail "$path: no complete .subckt ... .ends"
    }
    return [list $ports $cards]
}

# Return the nodes and, for a resistor, the value of one card
proc extraction::element {path number words} {
    set kind [string toupper [string index [lindex $words 0] 0]]
    switch -- $kind {
        R - C {
            if {[llength $words] < 4 || ![string is double -strict [lindex $words 3]]
                    || ![nunsize::finite [lindex $words 3]] || [lindex $words 3] <= 0} {
                fail "$path:$number: garbled [lindex $words 0]: [join $words]"
            }
            return [list $kind [lrange $words 1 2] [lindex $words 3]]
        }
        X {
            set first [lsearch -glob [lrange $words 1 end] *=*]
            set last [expr {$first < 0 ? [llength $words] - 1 : $first}]
            set nodes [lrange $words 1 [expr {$last - 1}]]
            if {[llength $nodes] < 2} {
                fail "$path:$number: garbled [lindex $words 0]: [join $words]"
            }
            return [list X $nodes [lindex $words $last]]
        }
        default {
            fail "$path:$number: unknown element [lindex $words 0]"
        }
    }
}

# Count resistors and nodes in all and for each net
proc extraction::count {path} {
    lassign [cards $path] ports cards
    set resistors [dict create]
    set nodes [dict create]
    set total 0
    foreach card $cards {
        lassign $card number words
        lassign [element $path $number $words] kind pins
        foreach node $pins {
            dict set nodes [net $node] $node 1
        }
        if {$kind eq "R"} {
            dict incr resistors [net [lindex $pins 0]]
            incr total
        }
    }
    if {$total == 0} {
        fail "$path: no resistors, so this is no resistive extraction"
    }
    set result [dict create resistors $total nodes 0 nets [dict create]]
    dict for {name list} $nodes {
        set count [dict size $list]
        dict incr result nodes $count
        dict set result nets $name [list [expr {[dict exists $resistors $name] ? [dict get $resistors $name] : 0}] $count]
    }
    return $result
}

proc extraction::count_command {arguments} {
    variable usage
    set path [lindex $arguments 0]
    set options [lrange $arguments 1 end]
    if {$path eq "" || [llength $options] % 2} {
        fail $usage
    }
    set budget ""
    foreach {key value} $options {
        switch -- $key {
            -budget {
                if {![string is integer -strict $value] || $value < 1} {
                    fail "count: -budget takes a whole number of resistors, not '$value'"
                }
                set budget $value
            }
            default {fail "count: unknown option $key\n$usage"}
        }
    }
    set result [count $path]

    # List the nets by resistors, most first
    puts "extraction: $path"
    puts [format "%-12s %9s %7s" net resistors nodes]
    set rows {}
    dict for {name record} [dict get $result nets] {
        lappend rows [list $name {*}$record]
    }
    foreach row [lsort -integer -decreasing -index 1 [lsort -index 0 $rows]] {
        puts [format "%-12s %9d %7d" {*}$row]
    }
    puts [format "%-12s %9d %7d" total [dict get $result resistors] [dict get $result nodes]]
    if {$budget ne "" && [dict get $result resistors] > $budget} {
        fail "count: [dict get $result resistors] resistors, over the budget of $budget"
    }
    if {$budget ne ""} {
        puts "extraction: [dict get $result resistors] resistors, within the budget of $budget"
    }
}

# Write the model lines of one corner of the limits file
proc extraction::corner_header {name record} {
    set text [nunsize::kit::corner_models [dict get $record process]]
    set res [dict get $record res]
    set cap [dict get $record cap]
    set typical {nom typical low low high high}
    set map [list parameters_res_nom.spice parameters_res_$res.spice \
        parameters_cap_nom.spice parameters_cap_$cap.spice \
        res_typical__cap_typical [format res_%s__cap_%s [dict get $typical $res] [dict get $typical $cap]]]
    set lines [list "* corner $name"]
    foreach line [split [string map $map $text] \n] {
        if {[regexp {^\.include\s+"([^"]+)"} $line -> file] && ![file isfile $file]} {
            fail "corner $name: the kit has no $file"
        }
        lappend lines $line
    }
    lappend lines ".temp [dict get $record temp]" ".param vdd=[dict get $record vdd]"
    return [join $lines \n]\n
}

# Put a corner's models in place of the bench's own, which are for tt only
proc extraction::corner_deck {bench name record} {
    set text [slurp $bench "bench deck"]
    set kept {}
    set vdd 0
    set control 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.(include|lib|temp)\s} $line]
                || [regexp -nocase {^\s*\.param\s+(MC_MM_SWITCH|MC_PR_SWITCH|corner_factor|process_mc_factor|mismatch_factor)\s*=} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            incr vdd
            continue
        }
        if {[regexp -nocase {^\s*\.control} $line]} {
            incr control
        }
        lappend kept $line
    }
    if {$vdd != 1 || $control != 1} {
        fail "$bench: expected one .param vdd and one .control block, found $vdd and $control"
    }
    return [join [linsert $kept 1 [corner_header $name $record]] \n]
}

# Write every device of more than one finger as that many devices of one
# finger each, as the extraction writes them. The kit's corner shift of the
# threshold falls with the instance's width, so a wide device of many fingers
# moves less at a corner than its fingers drawn apart.
proc extraction::split_fingers {deck where} {
    set cards {}
    foreach line [split $deck \n] {
        if {[string index $line 0] eq "+" && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set inside 0
    set found 0
    set result {}
    foreach card $cards {
        if {[regexp -nocase {^\.subckt\s+fdota\s} $card]} {
            set inside 1
            set found 1
        } elseif {[regexp -nocase {^\.ends} $card]} {
            set inside 0
        }
        if {!$inside || ![regexp {^X\S+\s.*\snf=(\S+)} $card -> fingers]} {
            lappend result $card
            continue
        }
        set name [lindex $card 0]
        if {![string is integer -strict $fingers] || $fingers < 1
                || ![regexp {\sW=([0-9.eE+-]+)\s} "$card " -> width] || ![string is double -strict $width]} {
            fail "$where: $name: cannot split nf=$fingers into fingers"
        }
        if {$fingers == 1} {
            lappend result $card
            continue
        }
        set one [regsub {\snf=\S+} [regsub {\sW=\S+} $card " W=[expr {double($width) / $fingers}]"] " nf=1"]
        for {set index 1} {$index <= $fingers} {incr index} {
            lappend result "${name}_$index[string range $one [string length $name] end]"
        }
    }
    if {!$found} {
        fail "$where: no .subckt fdota to split"
    }
    return [join $result \n]
}

# Read one figure printed as NAME = VALUE, refusing none or two
proc extraction::figure {text name where} {
    set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        fail "$where: [expr {[llength $values] ? "more than one" : "no"}] $name"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || ![nunsize::finite $value]} {
        fail "$where: $name reads '$value'"
    }
    return [expr {double($value)}]
}

# Run decks, at most jobs at once, and return each one's exit status and
# output. The runs go through the job procedures of nunsize char.
proc extraction::run_decks {decks jobs} {
    upvar #0 nunsize::char::state state
    array unset state
    set state(running) 0
    set waiting $decks
    set started {}
    set outputs [dict create]
    while {[llength $waiting] > 0 || $state(running) > 0} {
        while {[llength $waiting] > 0 && $state(running) < $jobs} {
            lassign [lindex $waiting 0] key folder
            set waiting [lrange $waiting 1 end]
            set state(log,$key) ""
            set channel [nunsize::char::start [dict create folder $folder]]
            fileevent $channel readable [list nunsize::char::collect $key $channel]
            incr state(running)
            lappend started $key
        }
        vwait nunsize::char::state(changed)
        foreach key $started {
            if {[info exists state(status,$key)] && ![dict exists $outputs $key]} {
                dict set outputs $key [list $state(status,$key) $state(log,$key)]
            }
        }
    }
    return $outputs
}

# Hold the extracted static output common mode against the schematic's
proc extraction::compare {schematic extracted limit} {
    set rows {}
    set worst ""
    set failed {}
    foreach name [lsort [dict keys $schematic]] {
        if {![dict exists $extracted $name]} {
            fail "corner $name: no extracted figure"
        }
        set a [dict get $schematic $name]
        set b [dict get $extracted $name]
        set difference [expr {$b - $a}]
        lappend rows [list $name $a $b $difference]
        if {$worst eq "" || abs($difference) > abs([lindex $worst 3])} {
            set worst [lindex $rows end]
        }
        if {abs($difference) > $limit} {
            lappend failed $name
        }
    }
    foreach name [dict keys $extracted] {
        if {![dict exists $schematic $name]} {
            fail "corner $name: no schematic figure"
        }
    }
    return [dict create rows $rows worst $worst failed $failed]
}

proc extraction::options {arguments known} {
    if {[llength $arguments] % 2} {
        fail "an option lacks its value"
    }
    set result [dict create]
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $known $name]} {
            fail "unknown option $key"
        }
        dict set result $name $value
    }
    dict for {name default} $known {
        if {![dict exists $result $name]} {
            if {$default eq "required"} {
                fail "option -$name is required"
            }
            dict set result $name $default
        }
    }
    return $result
}

proc extraction::cm_command {arguments} {
    set options [options $arguments {limits required bench required signoff required out required limit 3 jobs 2}]
    dict with options {}
    if {![string is double -strict $limit] || $limit <= 0} {
        fail "cm: -limit takes millivolts above 0, not '$limit'"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "cm: -jobs takes a whole number, not '$jobs'"
    }
    if {[auto_execok ngspice] eq ""} {
        fail "cm: ngspice not found on PATH"
    }
    set corners [dict get [nunsize::limits::read $limits] corners]

    # Read the extracted figures that the sign-off run left
    set extracted [dict create]
    dict for {name record} $corners {
        set log [file join $signoff $name run.log]
        dict set extracted $name [figure [slurp $log "sign-off log"] cm_error_mv $log]
    }

    # Simulate the schematic at every corner, as drawn and finger by finger
    set decks {}
    set init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    dict for {name record} $corners {
        set deck [corner_deck $bench $name $record]
        foreach kind {schematic fingers} text [list $deck [split_fingers $deck $bench]] {
            set folder [file join $out $name $kind]
            file mkdir $folder
            spill [file join $folder deck.spice] $text
            spill [file join $folder .spiceinit] $init
            lappend decks [list "$name $kind" $folder]
        }
    }
    puts "cm: $bench at [dict size $corners] corners, as drawn and finger by finger, $jobs at once"
    flush stdout
    set figures [dict create schematic {} fingers {}]
    dict for {key result} [run_decks $decks $jobs] {
        lassign $key name kind
        lassign $result status text
        set log [file join $out $name $kind run.log]
        spill $log $text
        if {$status ne "0"} {
            fail "corner $name: ngspice exited $status, see $log"
        }
        dict set figures $kind $name [figure $text cm_error_mv $log]
    }

    # Hold the wiring to the limit and print what the fingers alone change
    set schematic [dict get $figures schematic]
    set fingers [dict get $figures fingers]
    set result [compare $fingers $extracted $limit]
    puts [format "%-22s %10s %10s %10s %10s %10s" corner schematic fingers extracted wiring devices]
    foreach row [dict get $result rows] {
        lassign $row name a b difference
        set drawn [dict get $schematic $name]
        puts [format "%-22s %10.3f %10.3f %10.3f %10.3f %10.3f" $name $drawn $a $b $difference [expr {$a - $drawn}]]
    }
    set devices [compare $schematic $fingers 1e9]
    lassign [dict get $devices worst] name a b difference
    puts [format "cm: fingers drawn apart move the schematic's figure by up to %.3f mV, at %s" $difference $name]
    set whole [compare $schematic $extracted 1e9]
    lassign [dict get $whole worst] name a b difference
    puts [format "cm: the extracted figure lies up to %.3f mV from the schematic's as drawn, at %s" $difference $name]
    lassign [dict get $result worst] name a b difference
    puts [format "cm: largest wiring difference %.3f mV at %s (finger by finger %.3f mV, extracted %.3f mV)" \
        $difference $name $a $b]
    set failed [dict get $result failed]
    if {[llength $failed] > 0} {
        fail "cm: [llength $failed] corners where the wiring moves the output common mode over $limit mV: [join $failed {, }]"
    }
    puts "cm: at every corner the wiring moves the output common mode by $limit mV or less"
}

# Run the bench once with the extracted netlist and read the source node of
# every finger at the end of its run
proc extraction::source_voltages {extracted bench out fingers} {
    set text [slurp $bench "bench deck"]
    set start [string first "\n.subckt fdota " $text]
    set end [string first "\n.ends" $text $start]
    set stop [string first "\n.endc" $text]
    if {$start < 0 || $end < 0 || $stop < 0 || $stop > $start} {
        fail "$bench: expected a control block and then .subckt fdota ... .ends"
    }
    set nodes [lsort -unique [concat {*}[dict values $fingers]]]
    set prints [list "let last = length(time) - 1" "let s_rail = v(vdd)\[last\]" "print s_rail"]
    foreach node $nodes {
        lappend prints "let s_[string tolower $node] = v(xdut.$node)\[last\]" "print s_[string tolower $node]"
    }
    set deck [string range $text 0 $stop]
    append deck [join $prints \n] [string range $text $stop $start]
    append deck "\n.include [file normalize $extracted]" [string range $text [expr {$end + 6}] end]
    file mkdir $out
    spill [file join $out deck.spice] $deck
    spill [file join $out .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    dict for {key result} [run_decks [list [list tt $out]] 1] {
        lassign $result status output
    }
    spill [file join $out run.log] $output
    if {$status ne "0"} {
        fail "sources: ngspice exited $status, see [file join $out run.log]"
    }
    set voltages [dict create]
    foreach node $nodes {
        dict set voltages $node [figure $output "s_[string tolower $node]" [file join $out run.log]]
    }
    return $voltages
}

# Map the extracted fingers to the schematic's devices by model, gate and
# the other two nets, and check that the widths add up
proc extraction::fingers {schematic extracted} {
    set netlist [netlist_sizes::parse $schematic]
    set devices [dict get $netlist devices]
    set byKey [dict create]
    foreach device $devices {
        if {[dict get $device kind] ne "mos"} continue
        lassign [dict get $device nets] d g s
        set key [list [dict get $device model] $g [lsort [list $d $s]]]
        dict lappend byKey $key [dict get $device name]
    }
    lassign [cards $extracted] ports cards
    set found [dict create]
    set widths [dict create]
    foreach card $cards {
        lassign $card number words
        lassign [element $extracted $number $words] kind pins model
        if {$kind ne "X" || [llength $pins] != 4} continue
        lassign [lmap node $pins {net $node}] d g s
        set key [list $model $g [lsort [list $d $s]]]
        if {![dict exists $byKey $key] || [llength [dict get $byKey $key]] != 1} continue
        set name [dict get $byKey $key]
        set source [lindex $pins 2]
        set rail [dict get [netlist_sizes::find $netlist $name] nets]
        if {[net [lindex $pins 0]] eq [lindex $rail 2]} {
            set source [lindex $pins 0]
        }
        dict lappend found $name $source
        regexp {\sw=([0-9.e+-]+)} " [join $words]" -> w
        dict set widths $name [expr {([dict exists $widths $name] ? [dict get $widths $name] : 0) + $w}]
    }
    foreach device $devices {
        set name [dict get $device name]
        if {![dict exists $found $name]} continue
        set drawn [dict get $widths $name]
        set wanted [dict get $device sizes W]
        if {abs($drawn - $wanted) > 1e-6 * $wanted} {
            fail "$name: the extracted fingers add up to W = $drawn, the schematic has $wanted"
        }
    }
    return $found
}

proc extraction::sources_command {arguments} {
    set options [options $arguments {schematic required extracted required bench required out required references required}]
    dict with options {}
    if {[auto_execok ngspice] eq ""} {
        fail "sources: ngspice not found on PATH"
    }
    set netlist [netlist_sizes::parse $schematic]
    set found [fingers $schematic $extracted]

    # Group each reference with the devices that share its gate and source
    set groups {}
    foreach reference $references {
        if {![dict exists $found $reference]} {
            fail "sources: no extracted fingers of $reference"
        }
        lassign [dict get [netlist_sizes::find $netlist $reference] nets] d g s
        set members [list $reference]
        foreach device [dict get $netlist devices] {
            set name [dict get $device name]
            if {$name eq $reference || [dict get $device kind] ne "mos"} continue
            if {[lindex [dict get $device nets] 1] eq $g && [lindex [dict get $device nets] 2] eq $s} {
                if {![dict exists $found $name]} {
                    fail "sources: no extracted fingers of $name"
                }
                lappend members $name
            }
        }
        lappend groups [list $g $s $members]
    }
    set wanted [dict create]
    foreach group $groups {
        foreach name [lindex $group 2] {
            dict set wanted $name [dict get $found $name]
        }
    }
    set voltages [source_voltages $extracted $bench $out $wanted]
    set vdd [figure [slurp [file join $out run.log] "run log"] s_rail [file join $out run.log]]

    # Measure each source from its own rail, so that a positive shift lowers |VGS|
    puts [format "%-8s %-6s %-6s %8s %10s %10s" gate device fingers source_mv spread_mv shift_mv]
    set result {}
    foreach group $groups {
        lassign $group g s members
        set means [dict create]
        foreach name $members {
            set values [lmap node [dict get $found $name] {
                set v [expr {1000.0 * [dict get $voltages $node]}]
                expr {$s eq "vss" ? $v : 1000.0 * $vdd - $v}
            }]
            dict set means $name [list [expr {[tcl::mathop::+ {*}$values] / [llength $values]}] \
                [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}] [llength $values]]
        }
        set base [lindex [dict get $means [lindex $members 0]] 0]
        foreach name $members {
            lassign [dict get $means $name] mean spread count
            puts [format "%-8s %-6s %6d %8.3f %10.3f %10.3f" $g $name $count $mean $spread [expr {$mean - $base}]]
            lappend result [list $g $name $mean [expr {$mean - $base}]]
        }
    }
    return $result
}

proc extraction::main {arguments} {
    variable usage
    set command [lindex $arguments 0]
    switch -- $command {
        count {count_command [lrange $arguments 1 end]}
        cm {cm_command [lrange $arguments 1 end]}
        sources {sources_command [lrange $arguments 1 end]}
        default {fail $usage}
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {extraction::main $argv} message options]} {
        set code [dict get $options -errorcode]
        if {$code ne "EXTRACTION" && [lindex $code 0] ne "NUNSIZE"} {
            puts stderr [dict get $options -errorinfo]
        }
        puts stderr "extraction: $message"
        exit 1
    }
}
