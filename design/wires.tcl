lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ketch

set file build/signoff/lna/netlists/lna_stage1.spice
if {[llength $argv]} {
    set file [lindex $argv 0]
}

ketch::main design/wires.tcl {
    set data [ketch::pex::read $file]
    puts "wire resistance in $file, port label to device terminal"
    foreach {path net model} {
        "in to the farthest gate of M1" in sg13_lv_nmos
        "in to the nearest gate of M1" in sg13_lv_nmos
        "in to the RF head" in rppd
        "in to the CC top plate" in cap_cmim
        "n3 to the RF tail" n3 rppd
    } {
        set result [ketch::pex::resistance $data $net $model]
        set key [expr {[string match *nearest* $path] ? "least" : "greatest"}]
        puts [format "  %-32s %8.3f ohm" $path [dict get $result $key]]
    }
    puts "wiring capacitance of in, by the net on the other side"
    set total 0.0
    dict for {net value} [ketch::pex::capacitance $data in] {
        puts [format "  %-32s %8.3f fF" $net $value]
        set total [expr {$total + $value}]
    }
    puts [format "  %-32s %8.3f fF" total $total]
}
