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

# the sized cell at every corner and supply, the cell without its leakage shunts at tt, and its start-up at tt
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
            if {($label eq "cell" && $kind eq "op") || [string match *-tt* $name]} {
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

# corner and supply of every op run, both supplies of each corner
proc supplies {} {
    if {$::failure ne ""} {
        error $::failure
    }
    set pairs {}
    foreach corner {tt ss ff hot} {
        foreach supply [dict keys [dict get $::predict $corner]] {
            lappend pairs $corner $supply
        }
    }
    return $pairs
}

# each simulated figure within a fraction of its prediction, at every corner and supply
proc agree {bounds} {
    set result {}
    foreach {corner supply} [supplies] {
        set run [simulated cell-op-$corner-$supply]
        foreach {name key bound} $bounds {
            set value [predicted $corner $supply $key]
            lappend result {*}[within "$name at $corner, $supply V" [dict get $run $name] \
                [expr {(1.0 - $bound) * $value}] [expr {(1.0 + $bound) * $value}]]
        }
    }
    return $result
}

# sizing against ngspice

# the sinks drawn in fingers narrower than the tables' 2 um carry up to 3.4% less per um,
# which puts iph up to 1.4% under its prediction
test bias-sim-1 {the cell with its shunts against the prediction at every corner and supply: ipb and iph within 1.5%, own within 3%} -body {
    agree {ipb ipb 0.015 iph iph 0.015 own own 0.03}
} -result {}

test bias-sim-2 {the currents of both cells, the start-up chain and v(y) against the prediction at every corner and supply, within 1%} -body {
    agree {iptat iptat 0.01 ictat ictat 0.01 istart istart 0.01 vy probe 0.01}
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

# the shunts' share of each output is several times the bound of bias-sim-1, so a prediction
# that left them out would fail there
test bias-sim-6 {without MK1 to MK4 the cell delivers 5 to 15% more than the prediction at tt} -body {
    set run [simulated bare-op-tt-1.2]
    set result {}
    foreach name {ipb iph} {
        lappend result {*}[within "$name over its prediction" [expr {[dict get $run $name] / [predicted tt 1.2 $name]}] 1.05 1.15]
    }
    return $result
} -result {}

# PSP's vdss of the sinks, which sit at gm/ID 12 to 23, lies 2 to 21% above the square law's
# 2 / (gm/ID) and 5 to 12% under the 2 / (n gm/ID) + 2 UT of the prediction
test bias-margin-1 {the predicted margins of pb and ph lie under the simulated ones at every corner and supply, vdss at 0.85 to 1 of the predicted vdsat} -body {
    set result {}
    foreach {corner supply} [supplies] {
        set run [simulated cell-op-$corner-$supply]
        foreach port {pb ph} {
            set margin [predicted $corner $supply margin_$port]
            set level [predicted $corner $supply v$port]
            set where "margin_$port at $corner, $supply V"
            if {$margin > [dict get $run margin_$port]} {
                lappend result [format "%s: %.1f mV predicted over %.1f mV simulated" $where \
                    [expr {$margin * 1e3}] [expr {[dict get $run margin_$port] * 1e3}]]
            }
            lappend result {*}[within "$where, vdss over the predicted vdsat" \
                [expr {([dict get $run v$port] - [dict get $run margin_$port]) / ($level - $margin)}] 0.85 1.0]
        }
    }
    return $result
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

# KCL at x: MP4 delivers MN3's current and MK2's
test bias-hand-2 {the VGS/R cell at R2 balances with MN3's table current at v(y) and v(x), and v(y) is the current times R2} -body {
    set figures [ketch::bias::ctat $ketch::bias::defaults mos_tt 1.2 14587.27]
    set mn3 [ketch::bias::current sg13_lv_nmos mos_tt 0.5 [dict get $figures y] [dict get $figures x] 4]
    set mk2 [dict get [ketch::table shunt mos_tt -vgs 1.2 -vds [dict get $figures x]] nmos]
    concat [within "MN3 over MP4 less MK2" [expr {$mn3 / ([dict get $figures mp4] - $mk2)}] 0.999 1.001] \
        [within "v(y) over the current times R2" [expr {[dict get $figures y] / ([dict get $figures ictat] * 14587.27)}] 0.9999 1.0001]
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

# the default sizing predicts 0.1007 mA of its own at tt
test bias-limits-6 {the sizing refuses a bound just below its own prediction} -body {
    ketch::bias::size -own_max 0.1e-3
} -returnCodes error -result {ketch::bias::size: the block's own current 0.1007 mA at tt is over 0.1 mA (-own_max)}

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

# tables of another size

# the committed shunt and follower tables copied into a folder of their own, with one line of one changed
proc resized {name file from to} {
    set dir [file join $::env(KETCH_BUILD) resized $name]
    file delete -force $dir
    file mkdir $dir
    foreach table [glob -directory [file join $::root tables] shunt.*.tsv follower.*.tsv] {
        file copy $table $dir
    }
    set path [file join $dir $file]
    set text [readfile $path]
    if {[string first $from $text] < 0} {
        error "$file holds no '$from'"
    }
    set f [open $path w]
    puts -nonewline $f [string map [list $from $to] $text]
    close $f
    return $dir
}

test bias-drawn-1 {the committed tables are drawn at the cell's sizes} -body {
    ketch::bias::drawn $ketch::bias::defaults
} -result {}

test bias-drawn-2 {a shunt table of another length, or of another width, at one corner} -body {
    list [catch {ketch::bias::drawn $ketch::bias::defaults [resized length shunt.mos_ss.tsv "# shunt: w 0.15 l 10 " "# shunt: w 0.15 l 9.99 "]} one] $one \
        [catch {ketch::bias::drawn $ketch::bias::defaults [resized width shunt.mos_ff.85.tsv "# shunt: w 0.15 l 10 " "# shunt: w 0.16 l 10 "]} two] $two
} -match glob -result {1 {ketch::bias::size: */length/shunt.mos_ss.tsv is drawn at w 0.15 l 9.99 um, not at w 0.15 l 10 um of the cell's shunts (ketch::table build -shunts)} 1 {ketch::bias::size: */width/shunt.mos_ff.85.tsv is drawn at w 0.16 l 10 um, not at w 0.15 l 10 um of the cell's shunts (ketch::table build -shunts)}}

test bias-drawn-3 {the follower tables are drawn at another length than -l} -body {
    ketch::bias::size -l 0.44
} -returnCodes error -match glob -result {ketch::bias::size: */tables/follower.mos_tt.tsv is drawn at w 4 l 0.5 um, not at w 4 l 0.44 um of MN4 as -wn and -l give it (ketch::table build -follower)}

test bias-drawn-4 {a shunt table without its size line} -body {
    ketch::bias::drawn $ketch::bias::defaults [resized noline shunt.mos_tt.tsv "# shunt: w 0.15 l 10 ng 1\n" ""]
} -returnCodes error -match glob -result {ketch::bias::size: */noline/shunt.mos_tt.tsv has no '# shunt: w W l L' line}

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
