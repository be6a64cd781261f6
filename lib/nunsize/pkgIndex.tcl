# nunsize package index

package ifneeded nunsize 0.1 [list apply {{dir} {
    foreach file {cli.tcl kit.tcl char.tcl table.tcl spot.tcl plot.tcl limits.tcl passive.tcl plan.tcl emit.tcl proof.tcl rzsweep.tcl} {
        source -encoding utf-8 [file join $dir $file]
    }
    package provide nunsize 0.1
}} $dir]
