package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ketch

set study [file join $root design noise_study.tcl]
set env(KETCH_BUILD) [ketch::rundir test-noise]
file delete -force $env(KETCH_BUILD)
file mkdir $env(KETCH_BUILD)

# the study at tt and the bottom of the band, where the input capacitance moves Re Zin by under 1%
set failure ""
if {[catch {exec [info nameofexecutable] $study -corners mos_tt -frequencies 300e6 2>@1} output]} {
    set failure "the study failed: $output"
}
set options [ketch::core::options {}]

# the line after the one that starts with title, and the rest of the first line below that starts with prefix
proc row {title prefix} {
    if {$::failure ne ""} {
        error $::failure
    }
    set lines [split $::output \n]
    set start [lsearch -glob $lines "$title*"]
    if {$start < 0} {
        error "no table $title in:\n$::output"
    }
    foreach line [lrange $lines $start+1 end] {
        if {[regexp "^$prefix\\s+(.*)$" $line -> rest]} {
            return [list [lindex $lines $start+1] $rest]
        }
    }
    error "no row '$prefix' under $title in:\n$::output"
}

proc point {} {
    lassign [row corner {mos_tt\s+0\.300}] - rest
    set names {nf_model nf_sim f_model f_sim zre rp cin stage loop i1}
    if {[llength $rest] != [llength $names]} {
        error "row '$rest' has [llength $rest] numbers, not [llength $names]"
    }
    set result [dict create]
    foreach name $names value $rest {
        dict set result $name $value
    }
    return $result
}

proc within {label value low high} {
    if {$value >= $low && $value <= $high} {
        return {}
    }
    list [format "%s %.6g is outside %.6g to %.6g" $label $value $low $high]
}

test noise-match {Re Zin of the bench against the source resistance} -body {
    set rs [dict get $options -rs]
    within "Re Zin" [dict get [point] zre] [expr {0.98 * $rs}] [expr {1.02 * $rs}]
} -result {}

test noise-gain {stage gain and loop gain of the bench against -a1 and -a0} -body {
    set a1 [dict get $options -a1]
    set a0 [dict get $options -a0]
    # the load is solved from two runs, so the stage gain lands on -a1 to the printed three places
    concat [within "stage gain" [dict get [point] stage] [expr {0.999 * $a1}] [expr {1.001 * $a1}]] \
        [within "loop gain" [dict get [point] loop] [expr {0.995 * $a0}] [expr {1.005 * $a0}]]
} -result {}

test noise-shares {every device's share is above zero and the shares sum to F - 1} -body {
    set factor [dict get [point] f_sim]
    lassign [row "F - 1 by device" {mos_tt\s+0\.300\s+sim}] header shares
    set devices [lrange $header 2 end]
    set faults {}
    if {[lsort $devices] ne [lsort {M1 M2 M2R RF CC RB}]} {
        lappend faults "devices $devices"
    }
    foreach device $devices share $shares {
        if {![string is double -strict $share] || $share <= 0} {
            lappend faults "$device share '$share'"
        }
    }
    set sum [tcl::mathop::+ {*}$shares]
    concat $faults [within "sum of shares" $sum [expr {0.99 * ($factor - 1.0)}] [expr {1.01 * ($factor - 1.0)}]]
} -result {}

test noise-option {an unknown option fails} -body {
    exec [info nameofexecutable] $study -bogus 1
} -returnCodes error -match glob -result {*unknown option -bogus*}

# ngspice that exits cleanly and writes nothing
set fake [file join $env(KETCH_BUILD) fake]
file mkdir $fake
set f [open [file join $fake ngspice] w]
puts $f "#!/bin/sh\nexit 0"
close $f
file attributes [file join $fake ngspice] -permissions 0755

test noise-output {a run that leaves no output fails and names it} -body {
    set path $env(PATH)
    set env(PATH) $fake:$path
    try {
        exec [info nameofexecutable] $study -corners mos_tt -frequencies 300e6
    } finally {
        set env(PATH) $path
    }
} -returnCodes error -match glob -result {*ngspice run load-mos_tt-? left no gain.txt: deck *}

unset env(KETCH_BUILD)

cleanupTests
