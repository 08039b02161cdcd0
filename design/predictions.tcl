# the sizing's stored predictions against ngspice on the emitted lna_top, at each corner and frequency
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ketch

set settings [ketch::options predictions {-corners {tt ss ff}} $argv]

# corner of the specification, its models, temperature and supply
set conditions {
    tt {mos_tt {mos_tt res_typ cap_typ} 27 1.2}
    ss {mos_ss {mos_ss res_wcs cap_wcs} 85 1.14}
    ff {mos_ff {mos_ff res_bcs cap_bcs} -40 1.26}
}

proc readfile {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

proc reflection {zre zim rs} {
    ketch::linear::magnitude [ketch::linear::divide [list [expr {$zre - $rs}] $zim] [list [expr {$zre + $rs}] $zim]]
}

proc row {corner freq figure predicted simulated} {
    lassign [ketch::core::judge $figure $predicted $simulated] error kind bound verdict
    format "%-4s %-7s %-7s %12.5g %12.5g %9.4f %-5s %5.2f  %s" $corner $freq $figure $predicted $simulated $error $kind $bound $verdict
}

ketch::main design/predictions.tcl {
    ketch::db load
    set netlist [ketch::build xschem lna_top.spice]
    if {![file readable $netlist]} {
        error "no emitted lna_top in [ketch::build xschem]: run make first"
    }
    set o [ketch::db get core options]
    set rs [dict get $o -rs]
    set code [ketch::db get core predict whole cf_code]
    set idd [ketch::db get core predict idd_corners]
    set figures [ketch::db get core predict figures]
    dict for {mos points} $figures {
        if {[lsort -real [dict keys $points]] ne {3e+08 1e+09 3e+09}} {
            error "predictions: the deck reads 0.3, 1 and 3 GHz, and the predictions at $mos are at [join [dict keys $points] {, }] Hz"
        }
    }
    set deck [file join [file dirname [file dirname [file normalize [info script]]]] tests cases whole points.sp]
    set text [readfile $deck]
    set lines [split $text \n]
    set params [lmap bit {0 1 2} {expr {"bit$bit=[expr {($code >> $bit) & 1}]"}}]
    set text [join [linsert $lines 1 ".param [join $params]"] \n]

    puts [format "%-4s %-7s %-7s %12s %12s %9s %-5s %5s  %s" corner Hz figure predicted simulated error kind bound verdict]
    set misses 0
    set count 0
    foreach corner [dict get $settings -corners] {
        if {![dict exists $conditions $corner]} {
            error "predictions: corner $corner is not one of [join [dict keys $conditions] {, }]"
        }
        lassign [dict get $conditions $corner] mos models temp vdd
        set dir [ketch::build runs predictions $corner]
        file mkdir $dir
        set case [file join $dir points.sp]
        set f [open $case w]
        puts -nonewline $f $text
        close $f
        set sim [ketch::bench::run $case -corner $models -temp $temp -vdd $vdd -dut $netlist -dir [file join $dir run]]

        set rows {}
        lappend rows [row $corner - idd [expr {[dict get $idd $corner [format %g $vdd]] * 1e3}] [dict get $sim idd_ma]]
        foreach freq [lsort -real [dict keys [dict get $figures $mos]]] index {0 1 2} {
            set point [dict get $figures $mos $freq]
            lassign [dict get $point zin] zre zim
            set gain [ketch::linear::magnitude [dict get $point gain]]
            set excess [expr {10 ** ([dict get $point nf_db] / 10.0) - 1.0}]
            set s11 [expr {10 ** ([dict get $point s11_db] / 20.0)}]
            set szre [dict get $sim zre_$index]
            set szim [dict get $sim zim_$index]
            set sgain [expr {hypot([dict get $sim gre_$index], [dict get $sim gim_$index])}]
            set sexcess [expr {[dict get $sim f_$index] - 1.0}]
            lappend rows [row $corner $freq zre $zre $szre] [row $corner $freq zim $zim $szim] \
                [row $corner $freq gain $gain $sgain] [row $corner $freq excess $excess $sexcess] \
                [row $corner $freq s11 $s11 [reflection $szre $szim $rs]]
        }
        foreach line $rows {
            puts $line
            incr count
            if {[string match "* miss" $line]} {
                incr misses
            }
        }
    }
    puts "$count figures, $misses outside their bounds"
}
