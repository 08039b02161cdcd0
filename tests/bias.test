package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ketch

set env(KETCH_BUILD) [ketch::rundir test-bias]
file delete -force $env(KETCH_BUILD)

proc readfile {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

proc within {label value low high} {
    if {$value >= $low && $value <= $high} {
        return {}
    }
    list [format "%s %.6g is outside %.6g to %.6g" $label $value $low $high]
}

# the typical runs of the sized cell: as sized, without the leakage shunts, and its start-up
set failure ""
if {[catch {
    ketch::db reset
    set sized [ketch::bias::size]
    set cell [dict get $sized cell]
    set predict [dict get $sized predict]
    set bare $cell
    foreach name {MK1 MK2 MK3 MK4} {
        dict unset bare devices $name
    }
    set runs {}
    foreach {label subject kind} [list cell $cell op bare $bare op cell $cell startup] {
        foreach run [ketch::bias::benches $subject $kind] {
            lassign $run name deck outputs
            if {[string match *-tt* $name] || ($label eq "cell" && [string match op-*-1.2 $name])} {
                lappend runs [list $label-$name $deck $outputs]
            }
        }
    }
    set folders [ketch::spice::batch bias $runs -jobs [ketch::nproc]]
} message]} {
    set failure "sizing or benches failed: $message"
}

proc simulated {run} {
    if {$::failure ne ""} {
        error $::failure
    }
    foreach folder $::folders {
        if {[file tail $folder] eq $run} {
            set kind [lindex [split $run -] 1]
            set names [expr {$kind eq "op" ? {ipb iph total own iptat ictat vy istart inject vpb vph margin_pb margin_ph} : {vy_op total_op vy_end total_end vs_end}}]
            return [ketch::spice::values [file join $folder $kind.txt] $names]
        }
    }
    error "no run $run in the batch"
}

proc predicted {args} {
    if {$::failure ne ""} {
        error $::failure
    }
    dict get $::predict {*}$args
}

# sizing against ngspice

# the tables interpolate ID/W to within 5% of a direct operating point
test bias-sim-1 {the cell without its leakage shunts against the table prediction at tt} -body {
    set run [simulated bare-op-tt-1.2]
    set result {}
    foreach name {ipb iph iptat ictat vy own} key {ipb iph iptat ictat probe own} {
        set value [predicted tt 1.2 $key]
        lappend result {*}[within $name [dict get $run $name] [expr {0.95 * $value}] [expr {1.05 * $value}]]
    }
    return $result
} -result {}

# the four shunts (MK1 to MK4, L = 10 um) lie outside the tables and take about 8% of each output at tt
test bias-sim-2 {the cell as sized against the table prediction at tt} -body {
    set run [simulated cell-op-tt-1.2]
    set result {}
    foreach name {ipb iph} {
        set value [predicted tt 1.2 $name]
        lappend result {*}[within $name [dict get $run $name] [expr {0.88 * $value}] [expr {1.05 * $value}]]
    }
    return $result
} -result {}

test bias-sim-3 {the block's own current at tt stays under 0.2 mA} -body {
    within own [dict get [simulated cell-op-tt-1.2] own] 0 0.2e-3
} -result {}

test bias-sim-4 {the start-up branch carries under 1% of the reference once the cell conducts} -body {
    set run [simulated cell-op-tt-1.2]
    set reference [expr {[dict get $run iptat] + [dict get $run ictat]}]
    concat [within "pull-up chain" [dict get $run istart] 0 [expr {0.01 * $reference}]] \
        [within "injection" [dict get $run inject] 0 [expr {0.01 * $reference}]]
} -result {}

test bias-sim-5 {the cell starts from a 1 us supply ramp at tt} -body {
    set run [simulated cell-startup-tt]
    concat [within "v(y) at 5 us over its operating point" [expr {[dict get $run vy_end] / [dict get $run vy_op]}] 0.99 1.01] \
        [within "output at 5 us over its operating point" [expr {[dict get $run total_end] / [dict get $run total_op]}] 0.99 1.01]
} -result {}

# the idd row is taken at 1.2 V at every corner, and the core's mirrors follow these outputs
test bias-corner-1 {the summed output at every corner at 1.2 V stays within 1.2 times its tt value} -body {
    set typical [dict get [simulated cell-op-tt-1.2] total]
    set result {}
    foreach corner {ss ff hot} {
        set ratio [expr {[dict get [simulated cell-op-$corner-1.2] total] / $typical}]
        lappend result {*}[within "$corner over tt" $ratio [expr {1.0 / 1.2}] 1.2]
    }
    return $result
} -result {}

# hand figures

# res_typ at 27 C: rsh 260, rend 35.0007, dw 0.012, so R2 of 0.5 x 28.45 um is
# 260 * 28.45 / 0.512 + 2 * 35.0007 / 0.5 = 14447.27 + 140.00 = 14587.27 ohm
test bias-hand-1 {an rppd from the table} -body {
    format %.2f [ketch::bias::resistance res_typ 27 0.5 28.45]
} -result 14587.27

test bias-hand-2 {the VGS/R cell returns a current that puts VGS3 across R2} -body {
    lassign [ketch::bias::ctat $ketch::bias::defaults mos_tt 14587.27] current vgs
    within "current times R2 over VGS3" [expr {$current * 14587.27 / $vgs}] 0.9999 1.0001
} -result {}

# 16.62 um in fingers of at most 2 um is 9 fingers; 4 um is exactly 2
test bias-hand-3 {fingers no wider than -wf} -body {
    list [dict get [ketch::bias::mos $ketch::bias::defaults -nmos pb pd vss vss 16.62 0.5] ng] \
        [dict get [ketch::bias::mos $ketch::bias::defaults -nmos pb pd vss vss 4 0.5] ng]
} -result {9 2}

# limits, on figures made up for the purpose

# hot takes the typical total unless given
proc figures {tt ss ff margin own {hot {}}} {
    if {$hot eq ""} {
        set hot $tt
    }
    dict create tt [dict create 1.2 [dict create total $tt own $own]] \
        ss [dict create 1.2 [dict create total $ss] 1.14 [dict create total [expr {0.5 * $ss}] margin_pb $margin]] \
        ff [dict create 1.2 [dict create total $ff] 1.26 [dict create total [expr {2.0 * $ff}]]] \
        hot [dict create 1.2 [dict create total $hot] 1.14 [dict create total [expr {0.5 * $hot}]]]
}

test bias-limits-1 {a spread just inside 1.2 at both ends passes} -body {
    ketch::bias::limits $ketch::bias::defaults [figures 1.0 0.8334 1.1999 0.05 0.2e-3]
} -result {}

test bias-limits-2 {a spread just past 1.2, high at ff or at ss} -body {
    list [catch {ketch::bias::limits $ketch::bias::defaults [figures 1.0 0.9 1.2001 0.06 0.1e-3]} one] $one \
        [catch {ketch::bias::limits $ketch::bias::defaults [figures 1.0 1.2001 0.9 0.06 0.1e-3]} two] $two
} -result {1 {ketch::bias::size: the summed output at ff is 1.200 times its typical value, beyond 1.2 (-spread)} 1 {ketch::bias::size: the summed output at ss is 1.200 times its typical value, beyond 1.2 (-spread)}}

test bias-limits-3 {a spread just past 1.2 downward, low at ss or at ff} -body {
    list [catch {ketch::bias::limits $ketch::bias::defaults [figures 1.0 0.8332 1.0 0.06 0.1e-3]} one] $one \
        [catch {ketch::bias::limits $ketch::bias::defaults [figures 1.0 1.0 0.8332 0.06 0.1e-3]} two] $two
} -result {1 {ketch::bias::size: the summed output at ss is 0.833 times its typical value, beyond 1.2 (-spread)} 1 {ketch::bias::size: the summed output at ff is 0.833 times its typical value, beyond 1.2 (-spread)}}

test bias-limits-7 {a spread just past 1.2 at hot alone, high and low} -body {
    list [catch {ketch::bias::limits $ketch::bias::defaults [figures 1.0 1.0 1.0 0.06 0.1e-3 1.2001]} one] $one \
        [catch {ketch::bias::limits $ketch::bias::defaults [figures 1.0 1.0 1.0 0.06 0.1e-3 0.8332]} two] $two
} -result {1 {ketch::bias::size: the summed output at hot is 1.200 times its typical value, beyond 1.2 (-spread)} 1 {ketch::bias::size: the summed output at hot is 0.833 times its typical value, beyond 1.2 (-spread)}}

test bias-limits-4 {pb sink margin just under 50 mV at ss} -body {
    ketch::bias::limits $ketch::bias::defaults [figures 1.0 1.0 1.0 0.049 0.1e-3]
} -returnCodes error -result {ketch::bias::size: the pb sinks have 49 mV of saturation margin at ss, under 50 mV (-margin)}

test bias-limits-5 {own current just over 0.2 mA at tt} -body {
    ketch::bias::limits $ketch::bias::defaults [figures 1.0 1.0 1.0 0.06 0.2001e-3]
} -returnCodes error -result {ketch::bias::size: the block's own current 0.2001 mA at tt is over 0.2 mA (-own_max)}

# the default sizing predicts 0.1043 mA of its own at tt
test bias-limits-6 {the sizing refuses a bound just below its own prediction} -body {
    ketch::bias::size -own_max 0.104e-3
} -returnCodes error -result {ketch::bias::size: the block's own current 0.1043 mA at tt is over 0.104 mA (-own_max)}

# options

test bias-option-1 {an option without its value} -body {
    ketch::bias::size -ipb
} -returnCodes error -result {ketch::bias::size: -ipb needs a value}

test bias-option-2 {a garbled current} -body {
    ketch::bias::size -iph 0.1mA
} -returnCodes error -result {ketch::bias::size: -iph must be a number, not '0.1mA'}

test bias-option-3 {a current of zero} -body {
    ketch::bias::size -ipb 0
} -returnCodes error -result {ketch::bias::size: -ipb must be above zero, not 0 A}

test bias-option-4 {an unknown option} -body {
    ketch::bias::size -ibias 1e-4
} -returnCodes error -match glob -result {ketch::bias::size: unknown option -ibias (known: *)}

test bias-option-5 {a share at either end of 0 to 1} -body {
    list [catch {ketch::bias::size -share 1} one] $one [catch {ketch::bias::size -share 0} two] $two
} -result {1 {ketch::bias::size: -share must lie between 0 and 1, not 1} 1 {ketch::bias::size: -share must lie between 0 and 1, not 0}}

test bias-option-6 {a pair ratio of 1 and a load without its length} -body {
    list [catch {ketch::bias::size -k 1} one] $one [catch {ketch::bias::size -pb_load 4} two] $two
} -result {1 {ketch::bias::size: -k must be above 1, not 1} 1 {ketch::bias::size: -pb_load takes a width and a length, not '4'}}

test bias-option-7 {a device of another kit} -body {
    ketch::bias::size -nmos nokit_nmos
} -returnCodes error -result {ketch::bias::size: -nmos must be sg13_lv_nmos, not 'nokit_nmos'}

test bias-option-8 {a negative margin} -body {
    ketch::bias::size -margin -0.001
} -returnCodes error -result {ketch::bias::size: -margin must not be negative, not -0.001 V}

# zero state

# a copy of the package without MS7 and MS8, its typical start-up and zero-state runs printed as a dict
proc unstarted {} {
    if {[info exists ::unstarted]} {
        return $::unstarted
    }
    set copy [file join $::env(KETCH_BUILD) unstarted]
    file delete -force $copy
    file mkdir $copy
    foreach part {tcl tables} {
        file copy [file join $::root $part] $copy
    }
    exec patch --batch --forward --fuzz=0 --no-backup-if-mismatch --reject-file=- -p1 -d $copy \
        -i [file join $::root tests cases bias no-startup.patch]
    set script [file join $copy run.tcl]
    set f [open $script w]
    puts $f [list lappend auto_path [file join $copy tcl]]
    puts $f {
        package require ketch
        set cell [dict get [ketch::bias::size] cell]
        if {[dict exists $cell devices MS7] || [dict exists $cell devices MS8]} {
            error "the copy still holds its start-up injection"
        }
        set runs {}
        foreach kind {startup zero} {
            lappend runs {*}[lsearch -all -inline -index 0 [ketch::bias::benches $cell $kind] $kind-tt]
        }
        puts "result [ketch::bias::results [ketch::spice::batch unstarted $runs]]"
    }
    close $f
    set output [exec [info nameofexecutable] $script 2>@1]
    if {![regexp -line {^result (.*)$} $output -> result]} {
        error "no result from the copy:\n$output"
    }
    set ::unstarted $result
}

test bias-zero-1 {without MS7 and MS8 the cell stays at zero through the ramp at tt} -body {
    set run [dict get [unstarted] startup-tt]
    concat [within "v(y) at 5 us" [dict get $run vy_end] 0 0.01] [within "output at 5 us" [dict get $run total_end] 0 1e-6]
} -result {}

test bias-zero-2 {without MS7 and MS8 the operating point holds the zero state at tt} -body {
    set run [dict get [unstarted] zero-tt]
    concat [within "v(y)" [dict get $run vy_op] 0 0.01] [within "output" [dict get $run total_op] 0 1e-6]
} -result {}

cleanupTests
