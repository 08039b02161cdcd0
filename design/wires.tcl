lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ketch

set file build/signoff/lna/netlists/lna_stage1.spice
if {[llength $argv]} {
    set file [lindex $argv 0]
}

ketch::main design/wires.tcl {
    set data [ketch::pex::read $file]
    puts "wire resistance in $file, port label or plate to device terminal"
    foreach {path net model reference} {
        "in to the farthest gate of M1" in sg13_lv_nmos ""
        "in to the nearest gate of M1" in sg13_lv_nmos ""
        "in to the RF head" in rppd ""
        "in to the CC top plate" in cap_cmim ""
        "n3 to the RF tail" n3 rppd ""
        "CC bottom plate to the farthest gate of M2" g2 sg13_lv_pmos cap_cmim
        "CC bottom plate to the nearest gate of M2" g2 sg13_lv_pmos cap_cmim
    } {
        set result [ketch::pex::resistance $data $net $model {*}$reference]
        set key [expr {[string match *nearest* $path] ? "least" : "greatest"}]
        puts [format "  %-44s %8.3f ohm" $path [dict get $result $key]]
    }
    foreach net {in g2} {
        puts "wiring capacitance of $net, by the net on the other side"
        set total 0.0
        dict for {other value} [ketch::pex::capacitance $data $net] {
            puts [format "  %-44s %8.3f fF" $other $value]
            set total [expr {$total + $value}]
        }
        puts [format "  %-44s %8.3f fF" total $total]
    }
}
