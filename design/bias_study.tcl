#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ketch

ketch::main bias_study {
    ketch::ready ngspice
    set sized [ketch::bias::size {*}$argv]
    set cell [dict get $sized cell]
    set predict [dict get $sized predict]
    set runs [concat [ketch::bias::benches $cell op] [ketch::bias::benches $cell startup] \
        [ketch::bias::benches [ketch::bias::without $cell] zero]]
    set folders [ketch::spice::batch bias $runs]
    set results [ketch::bias::results $folders]
    set tt [dict get $results op-tt-1.2 total]

    ketch::say [format "\n%-6s %5s %8s %8s %8s %6s %9s %7s %7s %7s %7s %7s %7s %7s %7s" \
        corner vdd ipb iph total "/tt" predicted own iptat ictat "v(y)" istart "v(pb)" "pb mgn" "ph mgn"]
    foreach run [lsort -dictionary [dict keys $results op-*]] {
        lassign [split $run -] kind corner vdd
        set figures [dict get $results $run]
        set guess -
        if {[dict exists $predict $corner $vdd total]} {
            set guess [format %.2f [expr {[dict get $predict $corner $vdd total] * 1e6}]]
        }
        ketch::say [format "%-6s %5s %8.2f %8.2f %8.2f %6.3f %9s %7.2f %7.3f %7.3f %7.4f %7.3f %7.3f %7.3f %7.3f" $corner $vdd \
            [expr {[dict get $figures ipb] * 1e6}] [expr {[dict get $figures iph] * 1e6}] \
            [expr {[dict get $figures total] * 1e6}] [expr {[dict get $figures total] / $tt}] $guess \
            [expr {[dict get $figures own] * 1e6}] [expr {[dict get $figures iptat] * 1e6}] \
            [expr {[dict get $figures ictat] * 1e6}] [dict get $figures vy] [expr {[dict get $figures istart] * 1e6}] \
            [dict get $figures vpb] [dict get $figures margin_pb] [dict get $figures margin_ph]]
    }
    ketch::say "\ncurrents in uA, voltages in V; own is the supply current less ipb and iph, and a margin is VDS less the model's vdss"

    ketch::say [format "\n%-10s %12s %12s %12s %12s %12s" "start-up" "v(y) op" "v(y) 5 us" "total op" "total 5 us" "v(s) 5 us"]
    foreach kind {startup zero} {
        foreach run [lsort -dictionary [dict keys $results $kind-*]] {
            set figures [dict get $results $run]
            ketch::say [format "%-10s %12.4f %12.4f %12.2f %12.2f %12.4f" $run [dict get $figures vy_op] [dict get $figures vy_end] \
                [expr {[dict get $figures total_op] * 1e6}] [expr {[dict get $figures total_end] * 1e6}] [dict get $figures vs_end]]
        }
    }
    ketch::say "\nzero-* runs have MS7 and MS8 removed and their operating point started from the zero state (.nodeset)"
}
