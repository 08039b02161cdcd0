lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]
package require ketch

ketch::main design/tables.tcl {
    ketch::ready ngspice md5
    ketch::table build -dev sg13_lv_nmos -L {0.13 0.15 0.18 0.22 0.26 0.31 0.37 0.44 0.52} -vds {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.26}
    ketch::table build -dev sg13_lv_pmos -L {0.13 0.15 0.18 0.22 0.26 0.31 0.37 0.44 0.52} -vds {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.26}
    ketch::table build -dev sg13_lv_nmos -L {0.13 0.15 0.18 0.22 0.26 0.31 0.37 0.44 0.52} -vds {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.26} -corners mos_ff -temp 85
    ketch::table build -dev sg13_lv_pmos -L {0.13 0.15 0.18 0.22 0.26 0.31 0.37 0.44 0.52} -vds {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.26} -corners mos_ff -temp 85
    ketch::table build -passives
    ketch::table build -shunts
    ketch::table build -follower
}
