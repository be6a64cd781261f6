# Sizes and testbench values into xschem schematics

namespace eval nunsize::emit {
    # Keys that a device line may size
    variable sizeKeys {W L nf MF}

    # Keys that take a whole number
    variable wholeKeys {nf MF}

    # Characters that separate attributes in xschem, the empty string standing for the end
    variable separators [list " " "\t" "\n" ";" ""]

    # Code block of a testbench that holds the plan's values
    variable planBlock PLAN
    variable codeSymbols {code.sym code_shown.sym}

    # Scale factors of SPICE numbers
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# Return the error of one size, or "" when it is good
proc nunsize::emit::size_error {key value} {
    variable wholeKeys
    if {$key in $wholeKeys} {
        if {![regexp {^[1-9][0-9]*$} $value]} {
            return "$key '$value' is not a positive integer"
        }
        return ""
    }
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        || ![nunsize::finite $value] || $value <= 0} {
        return "$key '$value' is not a positive finite number"
    }
    return ""
}

# Return the value of a SPICE number such as 2p or 1.5meg, or "" for anything else
proc nunsize::emit::spice_value {text} {
    variable scales
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)(t|g|meg|k|mil|m|u|n|p|f|a)?$} \
            $text -> mantissa - - suffix]} {
        return ""
    }
    set scale 1
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    if {![nunsize::finite $mantissa] || ![nunsize::finite [expr {double($mantissa) * $scale}]]} {
        return ""
    }
    return [expr {double($mantissa) * $scale}]
}

# Return a list of key and value pairs, refusing an odd count and a key given twice
proc nunsize::emit::pairs {where what words} {
    if {[catch {llength $words} count] || $count % 2 != 0} {
        nunsize::fail "$where: $what: '$words' is not a list of keys and values"
    }
    if {$count == 0} {
        nunsize::fail "$where: $what: no key and value given"
    }
    set seen {}
    foreach {key value} $words {
        if {$key in $seen} {
            nunsize::fail "$where: $what: $key is given twice"
        }
        lappend seen $key
    }
    return $words
}

# Read a sizes file into its devices and its testbench values
proc nunsize::emit::read_sizes {path} {
    variable sizeKeys
    if {![file isfile $path]} {
        nunsize::fail "sizes file $path: no such file"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    set devices [dict create]
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set row [string trim $line]
        if {$row eq "" || [string index $row 0] eq "#"} {
            continue
        }
        set where $path:$number
        if {[catch {llength $row} count]} {
            nunsize::fail "$where: garbled line, not a Tcl list: $line"
        }
        set kind [lindex $row 0]
        switch -- $kind {
            device {
                if {$count != 3} {
                    nunsize::fail "$where: garbled line, a device line has 3 words\
                        (device NAME {KEY VALUE ...}), this one has $count"
                }
                lassign $row - name sizes
                if {![regexp {^[[:alnum:]_]+$} $name]} {
                    nunsize::fail "$where: garbled line, '$name' is not an instance name"
                }
                if {[dict exists $devices $name]} {
                    nunsize::fail "$where: $name is sized twice (first on line [dict get $devices $name line])"
                }
                foreach {key value} [pairs $where $name $sizes] {
                    if {$key ni $sizeKeys} {
                        nunsize::fail "$where: $name: unknown key '$key' (keys: [join $sizeKeys {, }])"
                    }
                    set problem [size_error $key $value]
                    if {$problem ne ""} {
                        nunsize::fail "$where: $name: $problem"
                    }
                }
                dict set devices $name [dict create sizes $sizes line $number]
            }
            testbench {
                if {$count != 3} {
                    nunsize::fail "$where: garbled line, a testbench line has 3 words\
                        (testbench NAME VALUE), this one has $count"
                }
                lassign $row - name value
                if {![regexp {^[[:alpha:]_][[:alnum:]_]*$} $name]} {
                    nunsize::fail "$where: garbled line, '$name' is not a parameter name"
                }
                if {[spice_value $value] eq ""} {
                    nunsize::fail "$where: testbench $name: '$value' is not a SPICE number such as 2p or 10u"
                }
                set key [string tolower $name]
                if {[dict exists $values $key]} {
                    nunsize::fail "$where: testbench value $name is given twice\
                        (first on line [dict get $values $key line])"
                }
                dict set values $key [dict create name $name value $value line $number]
            }
            bench {
                nunsize::fail "$where: bench lines are no longer read, a plan gives its testbench values\
                    as testbench NAME VALUE; run nunsize plan again"
            }
            default {
                nunsize::fail "$where: garbled line, '$kind' is neither device nor testbench"
            }
        }
    }
    return [dict create devices $devices values $values]
}

# Return the text of a file as bytes, so that writing it back changes none
proc nunsize::emit::read_bytes {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Split the attribute string of one instance the way xschem's get_tok_value
# does. Return a list of key, unquoted value, and first and last index of the
# value in the string (-1 for a key without a value).
proc nunsize::emit::tokens {attributes} {
    variable separators
    set result {}
    set state begin
    set quote 0
    set escape 0
    set key ""
    set value ""
    set first -1
    set length [string length $attributes]
    for {set index 0} {$index <= $length} {incr index} {
        set char [string index $attributes $index]
        set space [expr {$char in $separators}]

        # Step the state machine
        if {$state in {begin endtoken} && !$space && $char ne "="} {
            if {$state eq "endtoken"} {
                lappend result $key "" -1 -1
            }
            set state token
            set key ""
        } elseif {$state eq "token" && $space && !$quote && !$escape} {
            set state endtoken
        } elseif {$state in {token endtoken} && $char eq "="} {
            set state separator
        } elseif {$state eq "separator" && !$space} {
            set state value
            set value ""
            set first $index
        } elseif {$state eq "value" && $space && !$quote && !$escape} {
            lappend result $key $value $first [expr {$index - 1}]
            set state begin
        }

        # Collect the key and the unquoted value
        if {$char eq "\"" && !$escape} {
            set quote [expr {!$quote}]
        }
        if {$state eq "token"} {
            append key $char
        } elseif {$state eq "value" && ($escape || ($char ne "\\" && $char ne "\""))} {
            append value $char
        }
        set escape [expr {$char eq "\\" && !$escape}]
    }
    if {$state in {token endtoken separator}} {
        lappend result $key "" -1 -1
    }
    return $result
}

# Return the instances of a schematic: for each its line, symbol, name and
# attributes, each attribute with its value and the first and last byte of
# the value in the file
proc nunsize::emit::instances {text path} {
    set instances {}
    set length [string length $text]
    set index 0
    set line 1
    set depth 0
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\n"} {
            incr line
            incr index
            continue
        }
        if {[string is space $char]} {
            incr index
            continue
        }

        # Read one record: its type, then words and brace groups to the end of the line
        set recordLine $line
        set type $char
        incr index
        set fields {}
        while {$index < $length} {
            set char [string index $text $index]
            if {$char eq "\n"} {
                break
            }
            if {[string is space $char]} {
                incr index
                continue
            }
            if {$char eq "\{"} {
                set open $index
                set close -1
                incr index
                while {$index < $length} {
                    set char [string index $text $index]
                    if {$char eq "\\"} {
                        if {[string index $text $index+1] eq "\n"} {
                            incr line
                        }
                        incr index 2
                        continue
                    }
                    if {$char eq "\n"} {
                        incr line
                    } elseif {$char eq "\}"} {
                        set close $index
                        incr index
                        break
                    }
                    incr index
                }
                if {$close < 0} {
                    nunsize::fail "emit: $path:$recordLine: a brace opened on this line is never closed"
                }
                lappend fields [list brace [expr {$open + 1}] [expr {$close - 1}]]
                continue
            }
            set start $index
            while {$index < $length && ![string is space [string index $text $index]]
                    && [string index $text $index] ne "\{"} {
                incr index
            }
            lappend fields [list word $start [expr {$index - 1}]]
        }

        # Skip the records of an embedded symbol
        if {$type eq "\["} {
            incr depth
            continue
        }
        if {$type eq "\]"} {
            incr depth -1
            continue
        }
        if {$type ne "C" || $depth > 0} {
            continue
        }
        if {[llength $fields] != 6 || [lindex $fields 0 0] ne "brace" || [lindex $fields 5 0] ne "brace"} {
            nunsize::fail "emit: $path:$recordLine: garbled instance record"
        }
        lassign [lindex $fields 0] - symbolFirst symbolLast
        lassign [lindex $fields 5] - first last
        lappend instances [instance $text $recordLine \
            [unescape [string range $text $symbolFirst $symbolLast]] $first $last]
    }
    return $instances
}

# Undo xschem's escapes of a brace group
proc nunsize::emit::unescape {raw} {
    regsub -all {\\(.)} $raw {\1} decoded
    return $decoded
}

# Return one instance, its attributes placed in the file
proc nunsize::emit::instance {text line symbol first last} {
    # Decode the brace group, keeping each character's bytes in the file
    set decoded ""
    set starts {}
    set ends {}
    for {set index $first} {$index <= $last} {incr index} {
        set start $index
        if {[string index $text $index] eq "\\"} {
            incr index
        }
        append decoded [string index $text $index]
        lappend starts $start
        lappend ends $index
    }

    set attributes [dict create]
    set twice {}
    set name ""
    foreach {key value valueFirst valueLast} [tokens $decoded] {
        if {[dict exists $attributes $key]} {
            lappend twice $key
            continue
        }
        if {$valueFirst < 0} {
            dict set attributes $key [dict create value "" first -1 last -1]
        } else {
            dict set attributes $key [dict create value [encoding convertfrom utf-8 $value] \
                first [lindex $starts $valueFirst] last [lindex $ends $valueLast]]
        }
        if {$key eq "name"} {
            set name $value
        }
    }
    return [dict create line $line symbol $symbol name $name attributes $attributes twice $twice]
}

# Return 1 for an instance of a sized device of the PDK
proc nunsize::emit::sized {instance} {
    variable sizeKeys
    if {![regexp {(^|/)sky130_fd_pr/[^/]+\.sym$} [dict get $instance symbol]]} {
        return 0
    }
    foreach key $sizeKeys {
        if {[dict exists $instance attributes $key]} {
            return 1
        }
    }
    return 0
}

# Return the instances of a schematic by name, refusing a name given twice
proc nunsize::emit::by_name {instances path} {
    set result [dict create]
    set lines [dict create]
    foreach instance $instances {
        set name [dict get $instance name]
        set line [dict get $instance line]
        if {$name eq ""} {
            if {[sized $instance]} {
                nunsize::fail "emit: $path:$line: a sized [file rootname [file tail [dict get $instance symbol]]] has no name"
            }
            continue
        }
        set upper [string toupper $name]
        if {[dict exists $lines $upper]} {
            nunsize::fail "emit: $path: instance name $name occurs twice (lines [dict get $lines $upper] and $line)"
        }
        dict set lines $upper $line
        dict set result $name $instance
    }
    return $result
}

# Return a value written as xschem writes it in an attribute
proc nunsize::emit::attribute_text {value} {
    if {$value ne "" && ![regexp {[[:space:];"\\]} $value]} {
        return $value
    }
    return "\"[string map [list \\ \\\\ \" \\\"] $value]\""
}

# Return text escaped for a brace group of the file
proc nunsize::emit::escape {text} {
    return [string map [list \\ \\\\ \{ \\\{ \} \\\}] $text]
}

# Return 1 when a committed value agrees with a planned one
proc nunsize::emit::agrees {committed planned} {
    if {[string is double -strict $committed] && [string is double -strict $planned]} {
        return [expr {$committed == $planned}]
    }
    return [expr {$committed eq $planned}]
}

# Apply edits {first last text} to a text, from the end backwards
proc nunsize::emit::apply_edits {text edits} {
    foreach edit [lsort -integer -decreasing -index 0 $edits] {
        lassign $edit first last replacement
        set text [string replace $text $first $last $replacement]
    }
    return $text
}

# Write files through a temporary file in the same folder each, then rename
# them all. Every temporary file is written before any rename, so that a
# failed write leaves every schematic as it was.
proc nunsize::emit::write_all {texts} {
    set temporaries {}
    try {
        dict for {path text} $texts {
            set temporary [file join [file dirname $path] .[file tail $path].emit-[pid]]
            lappend temporaries $temporary $path
            set channel [open $temporary wb]
            puts -nonewline $channel $text
            close $channel
            catch {file attributes $temporary -permissions [file attributes $path -permissions]}
        }
    } on error {message} {
        foreach {temporary path} $temporaries {
            file delete -force $temporary
        }
        nunsize::fail "emit: cannot write next to $path, no schematic was changed: $message"
    }
    foreach {temporary path} $temporaries {
        file rename -force $temporary $path
    }
}

# Load a schematic, failing on a missing file
proc nunsize::emit::load {path what} {
    if {![file isfile $path]} {
        nunsize::fail "emit: $what $path: no such file"
    }
    set text [read_bytes $path]
    return [dict create text $text byName [by_name [instances $text $path] $path] edits {} \
        changes {} count 0]
}

# Append an item to a list held two keys deep in a dict
proc nunsize::emit::note {dictName path field item} {
    upvar 1 $dictName files
    set items [dict get $files $path $field]
    lappend items $item
    dict set files $path $field $items
}

# Return an attribute of an instance that must hold exactly one value
proc nunsize::emit::held_attribute {instance key path} {
    set where $path:[dict get $instance line]
    set name [dict get $instance name]
    if {$key in [dict get $instance twice]} {
        nunsize::fail "emit: $where: $name has $key twice"
    }
    set attribute [dict get $instance attributes $key]
    if {[dict get $attribute first] < 0} {
        nunsize::fail "emit: $where: $name has $key without a value"
    }
    return $attribute
}

# Return the cell's schematic with the edits and changes that give it the planned sizes
proc nunsize::emit::size_cell {cellPath devices planPath} {
    variable sizeKeys
    set files [dict create $cellPath [load $cellPath schematic]]
    set byName [dict get $files $cellPath byName]

    # Check every planned device against the schematic
    dict for {name record} $devices {
        set where $planPath:[dict get $record line]
        if {![dict exists $byName $name]} {
            nunsize::fail "emit: $where: $name is not in $cellPath"
        }
        if {![sized [dict get $byName $name]]} {
            nunsize::fail "emit: $where: $name in $cellPath is not a sized device of sky130_fd_pr"
        }
    }

    # Size each device of the schematic
    set count 0
    dict for {name instance} $byName {
        if {![sized $instance]} {
            continue
        }
        incr count
        set line [dict get $instance line]
        if {![dict exists $devices $name]} {
            nunsize::fail "emit: $cellPath:$line: $name is sized in the schematic but not in $planPath"
        }
        set sizes [dict get $devices $name sizes]
        foreach key $sizeKeys {
            set planned [dict exists $sizes $key]
            set held [dict exists $instance attributes $key]
            if {$planned && !$held} {
                nunsize::fail "emit: $cellPath:$line: $name has no $key for the plan's $key [dict get $sizes $key]"
            }
            if {$held && !$planned} {
                nunsize::fail "emit: $planPath:[dict get $devices $name line]: $name has no $key,\
                    which it has in $cellPath"
            }
            if {!$planned} {
                continue
            }
            set value [dict get $sizes $key]
            set attribute [held_attribute $instance $key $cellPath]
            set committed [dict get $attribute value]
            if {![agrees $committed $value]} {
                note files $cellPath changes [list $name $key $committed $value]
                note files $cellPath edits [list [dict get $attribute first] [dict get $attribute last] $value]
            }
        }
    }
    dict set files $cellPath count $count
    return [dict get $files $cellPath]
}

# Return the testbenches of a cell in a folder, loaded: every tb_*.sch that
# places the cell's symbol
proc nunsize::emit::testbenches {folder cell cellPath} {
    set result [dict create]
    foreach path [lsort [glob -nocomplain -types f -directory $folder tb_*.sch]] {
        if {[file normalize $path] eq [file normalize $cellPath]} {
            continue
        }
        set text [read_bytes $path]
        set instances [instances $text $path]
        set places 0
        foreach instance $instances {
            if {[file tail [dict get $instance symbol]] eq "$cell.sym"} {
                set places 1
                break
            }
        }
        if {!$places} {
            continue
        }
        dict set result $path [dict create text $text byName [by_name $instances $path] edits {} \
            changes {} count 0]
    }
    return $result
}

# Return the assignments of the .param lines of a code block's value: for
# each its name, value, and first and last index of the value
proc nunsize::emit::block_parameters {value where} {
    set parameterName {[[:alpha:]_][[:alnum:]_]*}
    set assignment "($parameterName)\[\[:space:\]\]*=\[\[:space:\]\]*(\[^\[:space:\]=\]+)"
    set result {}
    set offset 0
    foreach line [split $value \n] {
        set lineStart $offset
        incr offset [expr {[string length $line] + 1}]
        set row [string trim $line]
        if {$row eq "" || [string index $row 0] eq "*"} {
            continue
        }

        # Refuse a line other than .param NAME=VALUE ...
        if {![regexp -nocase -indices {^[[:space:]]*\.param[[:space:]]+} $line head]} {
            nunsize::fail "$where: '$row' is not a .param line"
        }
        set restStart [expr {[lindex $head 1] + 1}]
        set rest [string range $line $restStart end]
        if {![regexp "^(\[\[:space:\]\]*$assignment)+\[\[:space:\]\]*\$" $rest]} {
            nunsize::fail "$where: '$row' is not a .param line of NAME=VALUE assignments"
        }

        # Place each assignment in the value
        foreach {whole key number} [regexp -all -inline -indices $assignment $rest] {
            lassign $number first last
            lappend result [dict create name [string range $rest {*}$key] \
                value [string range $rest $first $last] \
                first [expr {$lineStart + $restStart + $first}] last [expr {$lineStart + $restStart + $last}]]
        }
    }
    return $result
}

# Return 1 when a testbench value agrees with the planned one
proc nunsize::emit::value_agrees {held planned} {
    set heldValue [spice_value $held]
    set plannedValue [spice_value $planned]
    if {$heldValue eq "" || $plannedValue eq ""} {
        return [expr {$held eq $planned}]
    }
    if {$plannedValue == 0} {
        return [expr {$heldValue == 0}]
    }
    return [expr {abs($heldValue - $plannedValue) <= 1e-12 * abs($plannedValue)}]
}

# Note the edit and the changes that give a testbench's plan block the planned values
proc nunsize::emit::set_values {cell path file values planPath} {
    variable planBlock
    variable codeSymbols

    # Find the plan block
    set block ""
    dict for {name instance} [dict get $file byName] {
        if {[string toupper $name] eq $planBlock} {
            set block $instance
        }
    }
    set planned [join [lmap key [dict keys $values] {
        string cat [dict get $values $key name] = [dict get $values $key value]
    }] " "]
    if {$block eq ""} {
        nunsize::fail "emit: $path: no $planBlock block, which every testbench of $cell needs:\
            a devices/code_shown.sym instance named $planBlock whose value is \".param $planned\""
    }
    set name [dict get $block name]
    set where $path:[dict get $block line]
    if {[file tail [dict get $block symbol]] ni $codeSymbols} {
        nunsize::fail "emit: $where: $name is a [dict get $block symbol], not a code block\
            ([join $codeSymbols { or }])"
    }
    if {![dict exists $block attributes value]} {
        nunsize::fail "emit: $where: $name has no value; it must hold \".param $planned\""
    }
    set attribute [held_attribute $block value $path]
    set text [dict get $attribute value]

    # Match the block's parameters with the plan's
    set held [dict create]
    foreach parameter [block_parameters $text "emit: $where: $name"] {
        set key [string tolower [dict get $parameter name]]
        if {[dict exists $held $key]} {
            nunsize::fail "emit: $where: $name sets [dict get $parameter name] twice"
        }
        if {![dict exists $values $key]} {
            nunsize::fail "emit: $where: $name sets [dict get $parameter name], which $planPath does not give"
        }
        dict set held $key $parameter
    }
    dict for {key record} $values {
        if {![dict exists $held $key]} {
            nunsize::fail "emit: $where: $name lacks [dict get $record name], which\
                $planPath:[dict get $record line] gives (testbench [dict get $record name] [dict get $record value])"
        }
    }

    # Refuse a planned value that another code block sets too
    dict for {other instance} [dict get $file byName] {
        if {$other eq $name || [file tail [dict get $instance symbol]] ni $codeSymbols
                || ![dict exists $instance attributes value]} {
            continue
        }
        foreach line [split [dict get $instance attributes value value] \n] {
            if {![regexp -nocase {^[[:space:]]*\.param[[:space:]]+(.*)$} $line -> rest]} {
                continue
            }
            foreach {- key} [regexp -all -inline {([[:alpha:]_][[:alnum:]_]*)[[:space:]]*=} $rest] {
                if {[dict exists $values [string tolower $key]]} {
                    nunsize::fail "emit: $path:[dict get $instance line]: $other sets $key too,\
                        which only $name may set"
                }
            }
        }
    }

    # Replace the values that differ
    set changes {}
    set valueEdits {}
    dict for {key record} $values {
        set parameter [dict get $held $key]
        set value [dict get $record value]
        if {[value_agrees [dict get $parameter value] $value]} {
            continue
        }
        lappend changes [list $name [dict get $parameter name] [dict get $parameter value] $value]
        lappend valueEdits [list [dict get $parameter first] [dict get $parameter last] $value]
    }
    dict set file count [dict size $values]
    dict set file changes $changes
    if {[llength $changes] > 0} {
        set updated [apply_edits $text $valueEdits]
        set replacement [escape [encoding convertto utf-8 [attribute_text $updated]]]
        dict set file edits [list [list [dict get $attribute first] [dict get $attribute last] $replacement]]
    }
    return $file
}

# Write the planned sizes into a cell's schematic and the planned values into
# its testbenches, or compare them with -check; return 1 when written or when
# they agree
proc nunsize::emit::command {options} {
    set cell [dict get $options -xschem]
    if {![regexp {^[[:alnum:]_][[:alnum:]_.-]*$} $cell] || [string match *.sch $cell]} {
        nunsize::usage "emit: -xschem takes a cell name such as fdota, not '$cell'"
    }
    set folder xschem
    if {[dict exists $options -folder]} {
        set folder [dict get $options -folder]
    }
    set planPath [file join build plan $cell.sizes]
    if {[dict exists $options -plan]} {
        set planPath [dict get $options -plan]
    }
    set check [dict exists $options -check]

    # Read the plan
    if {![file isfile $planPath]} {
        nunsize::fail "emit: no plan $planPath: run nunsize plan spec/$cell.tcl first"
    }
    try {
        set plan [read_sizes $planPath]
    } trap {NUNSIZE} {message} {
        nunsize::fail "emit: $message"
    }
    set values [dict get $plan values]

    # Size the cell
    set cellPath [file join $folder $cell.sch]
    set files [dict create $cellPath [size_cell $cellPath [dict get $plan devices] $planPath]]

    # Set the values of every testbench
    set benches [testbenches $folder $cell $cellPath]
    if {[dict size $benches] == 0 && [dict size $values] > 0} {
        nunsize::fail "emit: $planPath gives testbench values, but no $folder/tb_*.sch places $cell.sym"
    }
    dict for {path file} $benches {
        dict set files $path [set_values $cell $path $file $values $planPath]
    }

    # Compare only
    if {$check} {
        set differing 0
        dict for {path file} $files {
            foreach change [dict get $file changes] {
                puts "emit: [change_text $change $path]"
                incr differing
            }
        }
        if {$differing > 0} {
            puts "emit: $differing planned values differ from the schematics, and nunsize emit without -check writes them"
            return 0
        }
        dict for {path file} $files {
            puts "emit: $path holds the planned [expr {$path eq $cellPath ? "sizes" : "testbench values"}]"
        }
        return 1
    }

    # Write every changed file at once
    set texts [dict create]
    dict for {path file} $files {
        if {[llength [dict get $file edits]] > 0} {
            dict set texts $path [apply_edits [dict get $file text] [dict get $file edits]]
        }
    }
    write_all $texts
    dict for {path file} $files {
        set changed [llength [dict get $file changes]]
        foreach change [dict get $file changes] {
            puts "emit: [change_text $change $path]"
        }
        if {$path eq $cellPath} {
            set what "[dict get $file count] devices, $changed sizes changed"
        } else {
            set what "[dict get $file count] testbench values, $changed changed"
        }
        if {$changed > 0} {
            puts "emit: wrote $path ($what)"
        } else {
            puts "emit: $path unchanged ($what)"
        }
    }
    return 1
}

# Return one change as NAME KEY OLD -> NEW (PATH)
proc nunsize::emit::change_text {change path} {
    lassign $change name key old new
    return "$name $key $old -> $new ($path)"
}
