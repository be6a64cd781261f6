# Sizes into xschem schematics

namespace eval nunsize::emit {
    # Keys that a device line may size
    variable sizeKeys {W L nf}

    # Characters that separate attributes in xschem, the empty string standing for the end
    variable separators [list " " "\t" "\n" ";" ""]
}

# Return the error of one size, or "" when it is good
proc nunsize::emit::size_error {key value} {
    if {$key eq "nf"} {
        if {![regexp {^[1-9][0-9]*$} $value]} {
            return "nf '$value' is not a positive integer"
        }
        return ""
    }
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        || ![nunsize::finite $value] || $value <= 0} {
        return "$key '$value' is not a positive finite number"
    }
    return ""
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

# Read a sizes file into its devices and its bench attributes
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
    set benches {}
    set benchLines [dict create]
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
            bench {
                if {$count != 4} {
                    nunsize::fail "$where: garbled line, a bench line has 4 words\
                        (bench SCHEMATIC INSTANCE {ATTRIBUTE VALUE ...}), this one has $count"
                }
                lassign $row - schematic instance attributes
                if {![regexp {^[[:alnum:]_][[:alnum:]_.-]*$} $schematic] || [string match *.sch $schematic]} {
                    nunsize::fail "$where: garbled line, '$schematic' is not a schematic name such as tb_dc"
                }
                if {![regexp {^[[:alnum:]_]+$} $instance]} {
                    nunsize::fail "$where: garbled line, '$instance' is not an instance name"
                }
                foreach {attribute value} [pairs $where "$schematic $instance" $attributes] {
                    if {![regexp {^[[:alpha:]_][[:alnum:]_]*$} $attribute] || $attribute eq "name"} {
                        nunsize::fail "$where: $schematic $instance: '$attribute' is not an attribute that a bench line can set"
                    }
                    set key [list $schematic $instance $attribute]
                    if {[dict exists $benchLines $key]} {
                        nunsize::fail "$where: $schematic $instance $attribute is set twice\
                            (first on line [dict get $benchLines $key])"
                    }
                    dict set benchLines $key $number
                    lappend benches [dict create schematic $schematic instance $instance \
                        attribute $attribute value $value line $number]
                }
            }
            default {
                nunsize::fail "$where: garbled line, '$kind' is neither device nor bench"
            }
        }
    }
    return [dict create devices $devices benches $benches]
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
        differences {} count 0]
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

# Write the planned sizes into a cell's schematic and its testbenches, or
# compare them with -check; return 1 when written or when they agree
proc nunsize::emit::command {options} {
    variable sizeKeys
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

    # Check every planned device against the cell's schematic
    set cellPath [file join $folder $cell.sch]
    set files [dict create $cellPath [load $cellPath schematic]]
    set byName [dict get $files $cellPath byName]
    set devices [dict get $plan devices]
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
                note files $cellPath differences "$name $key is $committed in $cellPath, the plan has $value"
                note files $cellPath edits [list [dict get $attribute first] [dict get $attribute last] $value]
            }
        }
    }
    dict set files $cellPath count $count

    # Set the bench attributes
    foreach bench [dict get $plan benches] {
        dict with bench {}
        set where $planPath:$line
        set path [file join $folder $schematic.sch]
        if {$path eq $cellPath} {
            nunsize::fail "emit: $where: $schematic is the cell itself, whose sizes are set by device lines"
        }
        if {![dict exists $files $path]} {
            if {![file isfile $path]} {
                nunsize::fail "emit: $where: testbench $path: no such file"
            }
            dict set files $path [load $path testbench]
        }
        if {![dict exists $files $path byName $instance]} {
            nunsize::fail "emit: $where: $instance is not in $path"
        }
        set record [dict get $files $path byName $instance]
        if {![dict exists $record attributes $attribute]} {
            nunsize::fail "emit: $where: $instance in $path has no attribute $attribute"
        }
        set held [held_attribute $record $attribute $path]
        dict set files $path count [expr {[dict get $files $path count] + 1}]
        if {[agrees [dict get $held value] $value]} {
            continue
        }
        note files $path differences "$instance $attribute is [attribute_text [dict get $held value]]\
            in $path, the plan has [attribute_text $value]"
        set replacement [escape [encoding convertto utf-8 [attribute_text $value]]]
        note files $path edits [list [dict get $held first] [dict get $held last] $replacement]
    }

    # Compare only
    if {$check} {
        set differing 0
        dict for {path file} $files {
            foreach difference [dict get $file differences] {
                puts "emit: $difference"
                incr differing
            }
        }
        if {$differing > 0} {
            puts "emit: $differing planned values differ from the schematics, and nunsize emit without -check writes them"
            return 0
        }
        dict for {path file} $files {
            puts "emit: $path holds the planned [expr {$path eq $cellPath ? "sizes" : "bench values"}]"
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
        set changed [llength [dict get $file edits]]
        if {$path eq $cellPath} {
            set what "[dict get $file count] devices, $changed sizes changed"
        } else {
            set what "[dict get $file count] bench values, $changed changed"
        }
        if {$changed > 0} {
            puts "emit: wrote $path ($what)"
        } else {
            puts "emit: $path unchanged ($what)"
        }
    }
    return 1
}
