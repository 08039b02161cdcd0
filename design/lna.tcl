lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ketch

ketch::main design/lna.tcl {
    ketch::ready xschem
    ketch::db reset
    ketch::lna core -rs 50 -band {300e6 3e9} -vdd 1.2 -ibudget 8e-3 -gain 15
    ketch::emit
}
