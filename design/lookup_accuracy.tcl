# table lookups off the L grid against direct operating points at the returned VGS
set here [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $here tcl]
package require ketch

set settings [ketch::options lookup_accuracy [list -tables [file join $here tables] -lengths {} -columns {} -span {} \
    -corners {mos_tt mos_ss mos_ff} -points {}] $argv]

# a wider span studies the refusal limit itself
if {[dict get $settings -span] ne ""} {
    set ketch::table::span [dict get $settings -span]
}

# tables of other L columns, built aside
if {[llength [dict get $settings -columns]]} {
    set dir [ketch::build accuracy tables]
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        ketch::table build -dev $device -L [dict get $settings -columns] -vds {0.3 0.6 0.9} \
            -corners [dict get $settings -corners] -dir $dir
    }
    dict set settings -tables $dir
}

set quantities {ids gm fug sid sfl cdg cgdol rg}
set gmids {sg13_lv_nmos {6 8 10 12 14 16 18 20} sg13_lv_pmos {4 5 6 7 8 9 10 11 12}}
set drains {0.3 0.45 0.6 0.75 0.9}

# off-grid lengths: six log-spaced points inside every interval of the table
proc offgrid {columns} {
    set lengths {}
    foreach a [lrange $columns 0 end-1] b [lrange $columns 1 end] {
        for {set k 1} {$k <= 6} {incr k} {
            lappend lengths [format %.4g [expr {$a * pow($b / double($a), $k / 7.0)}]]
        }
    }
    return $lengths
}

proc ratio {a b} {
    expr {$a / double($b) - 1.0}
}

# keeps the entry of the larger error magnitude under figure
proc worse {name figure error args} {
    upvar 1 $name worst
    if {![dict exists $worst $figure] || abs($error) > abs([lindex [dict get $worst $figure] 0])} {
        dict set worst $figure [list $error {*}$args]
    }
}

set worst [dict create]
set runs {}
set points [dict create]
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    foreach corner [dict get $settings -corners] {
        set table [ketch::table load $device $corner -dir [dict get $settings -tables]]
        set lengths [dict get $settings -lengths]
        if {![llength $lengths]} {
            set lengths [offgrid [dict get $table lengths]]
        }
        set name $device.$corner
        set deck "* lookup accuracy $device $corner\n[ketch::spice::models $corner]\n.option threads=1\n"
        append deck ".temp [dict get $table meta temp]\n"
        set vectors {}
        set list {}
        set refused 0
        set k 0
        foreach length $lengths {
            foreach vds $drains {
                foreach gmid [dict get $gmids $device] {
                    if {[catch {ketch::table lookup $device $corner -L $length -vds $vds -gmid $gmid \
                            -dir [dict get $settings -tables]} point]} {
                        incr refused
                        continue
                    }
                    set vgs [format %.6f [dict get $point vgs]]

                    # pmos sources are reversed, so every value is a magnitude
                    if {$device eq "sg13_lv_pmos"} {
                        append deck "vg$k 0 g$k $vgs\nvd$k 0 d$k $vds\n"
                    } else {
                        append deck "vg$k g$k 0 $vgs\nvd$k d$k 0 $vds\n"
                    }
                    append deck "xm$k d$k g$k 0 0 $device w=8u l=${length}u ng=4\n"
                    foreach quantity $quantities {
                        lappend vectors "@n.xm$k.n$device\[$quantity\]"
                    }
                    lappend list [list $length $vds $gmid $point]
                    incr k
                }
            }
        }
        if {!$k} {
            puts [format "%-13s %-6s every one of %d points refused" $device $corner $refused]
            continue
        }
        append deck ".control\nop\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"

        # wrdata refuses some 10000 vectors, so the points are written in parts
        set parts {}
        for {set first 0} {$first < [llength $vectors]} {incr first 4000} {
            set part $name.[llength $parts].out
            append deck "wrdata $part [join [lrange $vectors $first [expr {$first + 3999}]]]\n"
            lappend parts $part
        }
        append deck ".endc\n.end\n"
        lappend runs [list $name $deck $parts]
        dict set points $name [list $list $refused]
    }
}

set folders [ketch::spice::batch accuracy $runs]

set figures {id_w gmid ft sid_w sfl_w cdg_w rgw}
set overall [dict create]
set pointfile {}
if {[dict get $settings -points] ne ""} {
    set pointfile [open [dict get $settings -points] w]
}
foreach run $runs folder $folders {
    lassign $run name - parts
    lassign [split $name .] device corner
    lassign [dict get $points $name] list refused
    set values {}
    foreach part $parts {
        set f [open [file join $folder $part] r]
        set lines [split [string trim [read $f]] \n]
        close $f
        lappend values {*}[lrange [lindex $lines 1] 1 end]
    }
    if {[llength $values] != [llength $quantities] * [llength $list]} {
        error "$name: [llength $values] values for [llength $list] points"
    }
    set worst [dict create]
    foreach entry $list $quantities $values {
        lassign $entry length vds gmid point
        set ids [expr {abs($ids)}]
        set gm [expr {abs($gm)}]
        set errors [list [ratio [dict get $point id_w] [expr {$ids / 8.0}]] \
            [ratio [dict get $point gmid] [expr {$gm / $ids}]] [ratio [dict get $point ft] $fug] \
            [ratio [dict get $point sid_w] [expr {abs($sid) / 8.0}]] \
            [ratio [dict get $point sfl_w] [expr {abs($sfl) / 8.0}]] \
            [ratio [dict get $point cdg_w] [expr {abs($cdg + $cgdol) / 8.0}]] \
            [ratio [dict get $point rgw] [expr {abs($rg) * 8.0}]]]
        foreach figure $figures error $errors {
            worse worst $figure $error $length $vds $gmid
            worse overall $figure $error $device $corner $length $vds $gmid
        }
        if {$pointfile ne ""} {
            puts $pointfile [list $device $corner $length $vds $gmid {*}$errors]
        }
    }
    set line [format "%-13s %-6s %4d points %3d refused" $device $corner [llength $list] $refused]
    foreach figure $figures {
        lassign [dict get $worst $figure] error length vds gmid
        append line [format "  %-5s %+6.1f%% (L %s, VDS %s, gm/ID %s)" $figure [expr {100 * $error}] $length $vds $gmid]
    }
    puts $line
}
if {$pointfile ne ""} {
    close $pointfile
}
foreach figure [dict keys $overall] {
    lassign [dict get $overall $figure] error device corner length vds gmid
    puts [format "worst %-5s %+6.1f%% at %s %s, L %s um, VDS %s V, gm/ID %s" \
        $figure [expr {100 * $error}] $device $corner $length $vds $gmid]
}
