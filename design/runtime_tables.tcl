# times one table build against the same work done as one ngspice process per bias point
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ketch

set jobs [expr {[llength $argv] ? [lindex $argv 0] : [ketch::nproc]}]
set sample 40
set lengths {0.13 0.26 0.52}
set drains {0.05 0.1 0.2 0.3 0.6 0.9 1.2}
set points [expr {[llength $lengths] * [llength $drains] * 121}]

set start [clock milliseconds]
ketch::table build -dev sg13_lv_nmos -L {0.13 0.26 0.52} -vds {0.3 0.6 0.9} -corners mos_tt \
    -dir [ketch::build runtime tables] -jobs $jobs
set whole [expr {([clock milliseconds] - $start) / 1000.0}]

# random points of the same sweep, fixed seed
expr {srand(7)}
set runs {}
for {set k 0} {$k < $sample} {incr k} {
    set length [lindex $lengths [expr {int(rand() * [llength $lengths])}]]
    set vds [lindex $drains [expr {int(rand() * [llength $drains])}]]
    set vgs [format %.2f [expr {int(rand() * 121) * 0.01}]]
    set vectors {}
    foreach quantity {ids gm gds cgg cgd cgsol cgdol} {
        lappend vectors "@n.xm.nsg13_lv_nmos\[$quantity\]"
    }
    set deck "* point $k\n[ketch::spice::models mos_tt]\n.option threads=1\n.temp 27\n"
    append deck "vg g 0 $vgs\nvd d 0 $vds\nxm d g 0 0 sg13_lv_nmos w=8u l=${length}u ng=4\n"
    append deck ".control\nop\nset wr_vecnames\noption numdgt=12\nwrdata p$k.out [join $vectors]\n.endc\n.end\n"
    lappend runs [list p$k $deck [list p$k.out]]
}
set start [clock milliseconds]
ketch::spice::batch runtime-points $runs -jobs $jobs
set each [expr {([clock milliseconds] - $start) / 1000.0 / $sample}]

set estimate [expr {$each * $points}]
puts [format "table sg13_lv_nmos mos_tt, %d points: %.2f s with %d jobs" $points $whole $jobs]
puts [format "one process a point: %.3f s a point over %d points, %.0f s for the table, %.0f times longer" \
    $each $sample $estimate [expr {$estimate / $whole}]]
