#!/usr/bin/env tclsh
# fdota schematic writer

proc fail {message} {
    puts stderr "draw_fdota: $message"
    exit 1
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh xschem/draw_fdota.tcl SIZES (for example build/plan/fdota.sizes)"
    exit 2
}

# Read the sizes with the reader of nunsize emit
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require nunsize
if {[catch {nunsize::emit::read_sizes [lindex $argv 0]} plan]} {
    fail $plan
}
set sizes [dict map {name record} [dict get $plan devices] {dict get $record sizes}]

# Devices: name, kind, group, column, row, pins
set devices {
    MB3   pfet bias 1 0 {S vdd D pb3 G vbp B vdd}
    RB1   rhi035 bias 2 0 {M vdd P rb1 B vss}
    MB6   pfet bias 3 0 {S vdd D vbnc G vbp B vdd}
    MB3C  pfet bias 1 1 {S pb3 D vbp G vbpc B vdd}
    MB4   pfet bias 2 1 {S rb1 D vbpc G vbpc B vdd}
    MB7   nfet bias 3 2 {D vbnc G vbnc S rb2 B vss}
    MB1   nfet bias 0 3 {D ibias G ibias S vss B vss}
    MB2   nfet bias 1 3 {D vbp G ibias S vss B vss}
    MB5   nfet bias 2 3 {D vbpc G ibias S vss B vss}
    RB2   rhi035 bias 3 3 {M rb2 P tail B vss}

    M8A   pfet stage1 0 0 {S vdd D p1a G vcmfb B vdd}
    M7A   pfet stage1 1 0 {S vdd D p1a G vbp B vdd}
    M7B   pfet stage1 2 0 {S vdd D p1b G vbp B vdd}
    M8B   pfet stage1 3 0 {S vdd D p1b G vcmfb B vdd}
    M5A   pfet stage1 1 1 {S p1a D o1a G vbpc B vdd}
    M5B   pfet stage1 2 1 {S p1b D o1b G vbpc B vdd}
    M3A   nfet stage1 1 2 {D o1a G vbnc S n1a B vss}
    M3B   nfet stage1 2 2 {D o1b G vbnc S n1b B vss}
    M1A   nfet stage1 1 3 {D n1a G inp S tail B vss}
    M1B   nfet stage1 2 3 {D n1b G inn S tail B vss}
    M0    nfet stage1 1.5 4 {D tail G ibias S vss B vss}

    M9A   pfet stage2 0 0 {S vdd D outp G o1a B vdd}
    M9B   pfet stage2 1 0 {S vdd D outn G o1b B vdd}
    M11A  nfet stage2 0 1 {D outp G ibias S vss B vss}
    M11B  nfet stage2 1 1 {D outn G ibias S vss B vss}

    RZA   rhi  comp 0 0 {M o1a P za B vss}
    RZB   rhi  comp 1 0 {M o1b P zb B vss}
    CCA   mim  comp 0 1 {c0 za c1 outp}
    CCB   mim  comp 1 1 {c0 zb c1 outn}

    RSA   rxhi sense 0 0 {M outp P cmsense B vss}
    RSB   rxhi sense 1 0 {M outn P cmsense B vss}
    CSA   mim  sense 2 0 {c0 cmsense c1 outp}
    CSB   mim  sense 3 0 {c0 cmsense c1 outn}
    MCN   nfet sense 0 1.5 {D vdd G vcm S cmsense B vss}
    MCP   pfet sense 1 1.5 {S cmsense D vss G vcm B vdd}

    ME2A  pfet cmfb 0 0 {S vdd D vcmfb G vcmfb B vdd}
    MX    pfet cmfb 1 0 {S vdd D ve2 G vbp B vdd}
    ME1A  nfet cmfb 0 1 {D vcmfb G cmin S te B vss}
    ME1B  nfet cmfb 1 1 {D ve2 G vcm S te B vss}
    ME0   nfet cmfb 0.5 2 {D te G ibias S vss B vss}

    MSA   pfet startup 0 0 {S vdd D outp G ve2 B vdd}
    MSB   pfet startup 1 0 {S vdd D outn G ve2 B vdd}
}

# Groups: name, title, origin
set groups {
    bias    {Bias                            0    0}
    stage1  {{First stage}                   1500 0}
    stage2  {{Second stage}                  2900 0}
    comp    {Compensation                    2900 600}
    sense   {{Common-mode sense and clamps}  3700 0}
    cmfb    {{CMFB amplifier}                0    1000}
    startup {Start-up                        1500 1200}
}

set ports {
    inp ipin inn ipin outp opin outn opin vcm ipin ibias ipin
    cmsense opin cmin ipin vdd iopin vss iopin
}

# Kinds: symbol, pin offsets and label stubs {pin x y stub_x stub_y label_flip}
set kinds {
    nfet {sky130_fd_pr/nfet_g5v0d10v5.sym {{D 20 -30 20 -50 1} {G -20 0 -20 0 0} {S 20 30 20 50 1} {B 20 0 120 0 1}}}
    pfet {sky130_fd_pr/pfet_g5v0d10v5.sym {{S 20 -30 20 -50 1} {G -20 0 -20 0 0} {D 20 30 20 50 1} {B 20 0 120 0 1}}}
    rxhi {sky130_fd_pr/res_xhigh_po_0p35.sym {{M 0 30 0 50 1} {P 0 -30 0 -50 1} {B -20 0 -20 0 0}}}
    rhi  {sky130_fd_pr/res_high_po_1p41.sym {{M 0 30 0 50 1} {P 0 -30 0 -50 1} {B -20 0 -20 0 0}}}
    rhi035 {sky130_fd_pr/res_high_po_0p35.sym {{M 0 30 0 50 1} {P 0 -30 0 -50 1} {B -20 0 -20 0 0}}}
    mim  {sky130_fd_pr/cap_mim_m3_1.sym {{c0 0 -30 0 -50 1} {c1 0 30 0 50 1}}}
}

set pitch_x 320
set pitch_y 200

proc attributes {name kind size} {
    set keys [dict get {nfet {W L nf} pfet {W L nf} rxhi L rhi L rhi035 L mim {W L MF}} $kind]
    foreach key [dict keys $size] {
        if {$key ni $keys} {fail "$name has $key, which a $kind does not take"}
    }
    switch $kind {
        nfet - pfet {
            set model [expr {$kind eq "nfet" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
            foreach key {W L nf} {
                if {![dict exists $size $key]} {fail "$name has no $key"}
            }
            return [join [list "name=$name" "L=[dict get $size L]" "W=[dict get $size W]" "nf=[dict get $size nf]" mult=1 \
                {ad="'int((nf+1)/2) * W/nf * 0.29'"} {pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"} \
                {as="'int((nf+2)/2) * W/nf * 0.29'"} {ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"} \
                {nrd="'0.29 / W'"} {nrs="'0.29 / W'"} "sa=0 sb=0 sd=0" "model=$model" spiceprefix=X] "\n"]
        }
        rxhi - rhi - rhi035 {
            if {![dict exists $size L]} {fail "$name has no L"}
            set model [dict get {rxhi res_xhigh_po_0p35 rhi res_high_po_1p41 rhi035 res_high_po_0p35} $kind]
            return "name=$name L=[dict get $size L] model=$model spiceprefix=X mult=1"
        }
        mim {
            foreach key {W L MF} {
                if {![dict exists $size $key]} {fail "$name has no $key"}
            }
            return "name=$name model=cap_mim_m3_1 W=[dict get $size W] L=[dict get $size L] MF=[dict get $size MF] spiceprefix=X"
        }
    }
    fail "$name: unknown kind $kind"
}

# Check the tables against each other
set seen {}
foreach {name kind group column row pins} $devices {
    if {[dict exists $seen $name]} {fail "$name is listed twice"}
    dict set seen $name 1
    if {![dict exists $sizes $name]} {fail "$name has no size in [lindex $argv 0]"}
    if {![dict exists $kinds $kind]} {fail "$name: unknown kind $kind"}
    if {![dict exists $groups $group]} {fail "$name: unknown group $group"}
    set expected [lsort [lmap pin [lindex [dict get $kinds $kind] 1] {lindex $pin 0}]]
    if {[lsort [dict keys $pins]] ne $expected} {fail "$name: pins [dict keys $pins], want $expected"}
}
foreach name [dict keys $sizes] {
    if {![dict exists $seen $name]} {fail "[lindex $argv 0] sizes $name, which fdota does not have"}
}

# Write the schematic
set lines [list "v {xschem version=3.4.7 file_version=1.2 * Generated by xschem/draw_fdota.tcl from the sizes of nunsize plan, and nunsize emit writes new sizes into it}" \
    "G {}" "K {}" "V {}" "S {}" "E {}"]
set label 0

dict for {group place} $groups {
    lassign $place title x y
    lappend lines "T {$title} [expr {$x - 60}] [expr {$y - 140}] 0 0 0.6 0.6 {}"
}

set y 0
foreach {net kind} $ports {
    lappend lines "C {devices/$kind.sym} -500 $y 0 0 {name=p[incr label] lab=$net}"
    incr y 40
}

foreach {name kind group column row pins} $devices {
    lassign [dict get $kinds $kind] symbol offsets
    set origin [lrange [dict get $groups $group] 1 2]
    set x [expr {round([lindex $origin 0] + $column * $pitch_x)}]
    set y [expr {round([lindex $origin 1] + $row * $pitch_y)}]
    lappend lines "C {$symbol} $x $y 0 0 {[attributes $name $kind [dict get $sizes $name]]}"
    foreach offset $offsets {
        lassign $offset pin pin_x pin_y stub_x stub_y flip
        set net [dict get $pins $pin]
        set x1 [expr {$x + $pin_x}]
        set y1 [expr {$y + $pin_y}]
        set x2 [expr {$x + $stub_x}]
        set y2 [expr {$y + $stub_y}]
        if {$x1 != $x2 || $y1 != $y2} {
            lappend lines "N $x1 $y1 $x2 $y2 {lab=$net}"
        }
        lappend lines "C {devices/lab_pin.sym} $x2 $y2 0 $flip {name=l[incr label] lab=$net}"
    }
}

set path [file join $here fdota.sch]
set file [open $path w]
puts $file [join $lines "\n"]
close $file
puts "draw_fdota: wrote $path with [expr {[llength $devices] / 6}] devices"
