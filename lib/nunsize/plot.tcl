# Table plots

namespace eval nunsize::plot {
    # Bias and temperature of the plotted sweeps
    variable temp 27
    variable vds 1.65
    variable vsb 0

    # Corners drawn, with their gnuplot dash types
    variable corners {tt 1 ss 2 ff 3}
}

# Write the design branch of a sweep as columns gm_id, gm_gds, id_w, ft
proc nunsize::plot::write_sweep {path rows} {
    set names [lrange [nunsize::table::columns] 4 end]
    set columns [lmap name {gm_id gm_gds id_w ft} {lsearch -exact $names $name}]
    set peak [nunsize::table::branch_start $rows]
    set lines {}
    foreach row [lrange $rows $peak end] {
        lappend lines [join [lmap column $columns {lindex $row $column}] \t]
    }
    nunsize::char::write_file $path [join $lines \n]\n
}

# Check before any run that the plots can be drawn: gnuplot is there, and each
# plotted corner is made by this run or has a table already
proc nunsize::plot::check {devices corners tables} {
    if {[auto_execok gnuplot] eq ""} {
        nunsize::fail "plot: gnuplot not found on PATH (Debian package gnuplot-nox)"
    }
    foreach device $devices {
        foreach {corner dash} $nunsize::plot::corners {
            if {$corner ni $corners && ![file isfile [file join $tables $device $corner.tsv]]} {
                nunsize::usage "plot: -plot needs the $corner table of $device; add $corner to -corners"
            }
        }
    }
}

# Draw one PNG for each device from its tt, ss and ff tables
proc nunsize::plot::draw {devices tables} {
    variable temp
    variable vds
    variable vsb
    variable corners
    if {[auto_execok gnuplot] eq ""} {
        nunsize::fail "plot: gnuplot not found on PATH (Debian package gnuplot-nox)"
    }
    set folder [file join $tables plot]
    file mkdir $folder

    foreach device $devices {
        # Write the data of each corner and L
        set curves {}
        foreach {corner dash} $corners {
            set table [nunsize::table::load $tables $device $corner]
            set tempIndex [nunsize::table::exact $table temp $temp C]
            set vsbIndex [nunsize::table::exact $table vsb $vsb V]
            set vdsIndex [nunsize::table::exact $table vds $vds V]
            set lengthIndex 0
            foreach length [dict get $table grid L] {
                set rows [nunsize::table::curve $table $tempIndex $lengthIndex $vsbIndex $vdsIndex]
                set data [file join $folder $device-$corner-L$length.dat]
                write_sweep $data $rows
                lappend curves [list $data $corner $dash $length $lengthIndex]
                incr lengthIndex
            }
        }

        # Draw three panels side by side
        set png [file join $folder $device.png]
        set lines [list \
            "set terminal pngcairo size 1200,420 font ',9' noenhanced" \
            "set output '$png'" \
            "set multiplot layout 1,3 title '$device, W = 10 um in 2 fingers, $temp C,\
                VDS $vds V, VSB $vsb V (tt solid, ss dashed, ff dotted); drawn by nunsize char -plot'" \
            "set grid" "set key top right" "set xlabel 'gm/ID (1/V)'"]
        foreach {column label scale} {2 "gm/gds" linear 3 "ID/W (A/m)" log 4 "fT (Hz)" log} {
            lappend lines "set ylabel '$label'" \
                [expr {$scale eq "log" ? "set logscale y; set format y '%.0e'" : "unset logscale y; set format y '%g'"}]
            set plots {}
            foreach curve $curves {
                lassign $curve data corner dash length lengthIndex
                set title [expr {$corner eq "tt" ? "title 'L = $length um'" : "notitle"}]
                lappend plots "'$data' using 1:$column with lines dashtype $dash\
                    linecolor [expr {$lengthIndex + 1}] $title"
            }
            lappend lines "plot [join $plots {, }]"
        }
        lappend lines "unset multiplot"
        set script [nunsize::char::write_file [file join $folder $device.gp] [join $lines \n]\n]
        if {[catch {exec gnuplot $script 2>@1} message]} {
            nunsize::fail "plot: gnuplot failed on $script: [lindex [split $message \n] 0]"
        }
        if {![file isfile $png] || [file size $png] == 0} {
            nunsize::fail "plot: gnuplot wrote no $png"
        }
        puts "plot: wrote $png"
    }
}
