package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require ketch

set cases [file join $root tests cases]
set work [file normalize [ketch::rundir test-layout]]
file delete -force $work
file mkdir $work
set magicrc [ketch::kitdir libs.tech magic ihp-sg13g2.magicrc]

proc readfile {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

proc writefile {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

# Magic in batch on a script, with KETCH_* set as given; returns {exit status, output}
proc magic {script args} {
    set saved [array get ::env KETCH_*]
    foreach {name value} $args {
        set ::env($name) $value
    }
    try {
        set failed [catch {exec magic -dnull -noconsole -rcfile $::magicrc $script < /dev/null 2>@1} output options]
    } finally {
        foreach {name value} $args {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# layout/lna.tcl on a database, drawn into its own build folder
proc draw {name database} {
    set build [file join $::work $name]
    file delete -force $build
    magic [file join $::root layout lna.tcl] KETCH_DB $database KETCH_BUILD $build
}

# {index text layer} of each port label in a .mag file
proc ports {file} {
    set found {}
    set label {}
    foreach line [split [readfile $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            rlabel - flabel {
                set label [list [lindex $words 1] [lindex $words end]]
            }
            port {
                lappend found [list [lindex $words 1] [lindex $label 1] [lindex $label 0]]
            }
        }
    }
    lsort -integer -index 0 $found
}

# rectangles of one layer in a .mag file, in um
proc rects {file layer} {
    set scale 1.0
    set inside 0
    set found {}
    foreach line [split [readfile $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {double($numerator) / $denominator}]
        } elseif {[regexp {^<< (\S+) >>} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale * 0.01}}]
        }
    }
    return $found
}

# {layer x1 y1 x2 y2} of a net's label in a .mag file, in um
proc label {file net} {
    set scale 1.0
    foreach line [split [readfile $file] \n] {
        regexp {^magscale (\d+) (\d+)} $line -> numerator denominator
        if {[info exists numerator]} {
            set scale [expr {double($numerator) / $denominator}]
        }
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] in {rlabel flabel} && [lindex $words end] eq $net} {
            return [list [lindex $words 1] {*}[lmap value [lrange $words 2 5] {expr {$value * $scale * 0.01}}]]
        }
    }
    error "no label $net in $file"
}

# x positions, every 0.1 um from x1 to x2, where the rects fail to cover y1 to y2
proc gaps {rects x1 x2 y1 y2} {
    set missed {}
    for {set x [expr {$x1 + 0.0025}]} {$x < $x2} {set x [expr {$x + 0.1}]} {
        set spans {}
        foreach rect $rects {
            lassign $rect rx1 ry1 rx2 ry2
            if {$rx1 < $x && $x < $rx2} {
                lappend spans [list $ry1 $ry2]
            }
        }
        set reach $y1
        foreach span [lsort -real -index 0 $spans] {
            lassign $span sy1 sy2
            if {$sy1 <= $reach + 1e-6} {
                set reach [expr {max($reach, $sy2)}]
            }
        }
        if {$reach < $y2 - 1e-6} {
            lappend missed [format %.2f $x]
        }
    }
    return $missed
}

proc layers {file names} {
    set found {}
    foreach name $names {
        lappend found {*}[rects $file $name]
    }
    return $found
}

proc shift {rect x y} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
}

proc bbox {rects} {
    if {![llength $rects]} {
        error "no rectangles"
    }
    set box {Inf Inf -Inf -Inf}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lassign $box bx1 by1 bx2 by2
        set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
    }
    return $box
}

# {cell x y} of each use of a cell whose name matches pattern, in um
proc placed {file pattern} {
    set found {}
    set cell ""
    foreach line [split [readfile $file] \n] {
        regexp {^use (\S+)} $line -> cell
        if {[string match $pattern $cell] && [regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} $line -> x y]} {
            lappend found [list $cell [expr {$x * 0.005}] [expr {$y * 0.005}]]
        }
    }
    return $found
}

# the via stack to the bottom plate of CC: the one cell of lna_stage1 that ends on metal5
proc platestack {dir} {
    set uses [placed [file join $dir lna_stage1.mag] lna_stage1_*_m5]
    if {[llength $uses] != 1} {
        error "[llength $uses] stacks to metal5 in lna_stage1"
    }
    return [lindex $uses 0]
}

# cuts of a via layer within a window, fewest that the via area can hold: Magic draws each
# array as one area and cuts 0.19 um squares into it 0.005 um in from its edge, at least
# 0.22 um apart (0.29 um in large arrays)
proc cuts {rects window} {
    lassign $window wx1 wy1 wx2 wy2
    set count 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set x1 [expr {max($x1, $wx1)}]
        set y1 [expr {max($y1, $wy1)}]
        set x2 [expr {min($x2, $wx2)}]
        set y2 [expr {min($y2, $wy2)}]
        if {$x2 <= $x1 || $y2 <= $y1} {
            continue
        }
        set nx [expr {int(($x2 - $x1 - 0.01 + 0.29) / 0.48 + 1e-6)}]
        set ny [expr {int(($y2 - $y1 - 0.01 + 0.29) / 0.48 + 1e-6)}]
        incr count [expr {$nx * $ny}]
    }
    return $count
}

test layout-1.1 {package require ketch works in Magic batch mode} -setup {
    set script [file join $work require.tcl]
    writefile $script [join [list \
        [list lappend auto_path [file join $root tcl]] \
        {if {[catch {package require ketch} version]} {puts "require failed: $version"; exit 1}} \
        {puts "ketch $version [info commands ::ketch::layout] [ketch::layout::inmagic] [info exists ::sg13g2::ruleset]"} \
        {quit -noprompt}] \n]
} -body {
    lassign [magic $script] status output
    list $status [regexp -inline -line {^ketch .*$} $output]
} -result {0 {{ketch 0.1 ::ketch::layout 1 1}}}

test layout-2.1 {stage1.dict draws lna_stage1 with its ports labelled on metal in the database's order} -body {
    lassign [draw stage1 [file join $cases stage1.dict]] status output
    set file [file join $work stage1 mag lna_stage1.mag]
    list $status [regexp -line {^ketch layout done$} $output] [ports $file]
} -result {0 1 {{1 in metal2} {2 n1 metal3} {3 n3 metal2} {4 pb metal2} {5 vdd metal1} {6 vss metal1}}}

test layout-2.2 {every subcell that lna_stage1 uses is written beside it} -body {
    set dir [file join $work stage1 mag]
    set missing {}
    set used {}
    foreach {- cell} [regexp -all -inline -line {^use (\S+) } [readfile [file join $dir lna_stage1.mag]]] {
        lappend used $cell
        if {![file exists [file join $dir $cell.mag]]} {
            lappend missing $cell
        }
    }
    list [lsort -unique $used] $missing
} -result {{lna_stage1_CC lna_stage1_M1 lna_stage1_M2_M2R lna_stage1_RB lna_stage1_RF lna_stage1_arrays_m2_m5 lna_stage1_via_m1_m2 lna_stage1_via_m4_m6} {}}

test layout-2.3 {the rows hold every finger of the database and a dummy at each end} -body {
    set dir [file join $work stage1 mag]
    list [llength [rects [file join $dir lna_stage1_M1.mag] nmos]] [llength [rects [file join $dir lna_stage1_M2_M2R.mag] pmos]]
} -result {54 36}

test layout-2.4 {the rppd bodies follow the database, each length on the 10 nm step of Magic's generator} -body {
    set dir [file join $work stage1 mag]
    lmap cell {RF RB} {
        lassign [lindex [rects [file join $dir lna_stage1_$cell.mag] ppolyres] 0] x1 y1 x2 y2
        format "%.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]
    }
} -result {{1.000 1.680} {0.500 19.420}}

test layout-3.1 {new sizes draw without edits: more fingers, longer resistors, a smaller capacitor} -body {
    lassign [draw wide [file join $cases layout wide.dict]] status output
    set dir [file join $work wide mag]
    lassign [lindex [rects [file join $dir lna_stage1_RF.mag] ppolyres] 0] x1 y1 x2 y2
    lassign [lindex [rects [file join $dir lna_stage1_CC.mag] mimcap] 0] c1 - c2 -
    list $status [llength [rects [file join $dir lna_stage1_M1.mag] nmos]] \
        [llength [rects [file join $dir lna_stage1_M2_M2R.mag] pmos]] \
        [format %.3f [expr {$y2 - $y1}]] [format %.2f [expr {$c2 - $c1}]] [lmap port [ports [file join $dir lna_stage1.mag]] {lindex $port 1}]
} -result {0 62 44 3.300 20.00 {in n1 n3 pb vdd vss}}

test layout-3.2 {the stage without current reuse draws, with pb on the mirror's arm} -body {
    lassign [draw plain [file join $cases layout plain.dict]] status output
    list $status [ports [file join $work plain mag lna_stage1.mag]]
} -result {0 {{1 in metal2} {2 n1 metal3} {3 n3 metal2} {4 pb metal2} {5 vdd metal1} {6 vss metal1}}}

test layout-4.1 {a device model that the layout does not draw fails with a clear error} -body {
    lassign [draw badmodel [file join $cases layout badmodel.dict]] status output
    list $status [regexp -inline -line {^ketch layout error: .*$} $output] [file exists [file join $work badmodel mag lna_stage1.mag]]
} -result {1 {{ketch layout error: ketch::layout: device M1 has model sg13_hv_nmos, which the layout does not draw (it draws sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim)}} 0}

test layout-4.2 {an odd finger count fails, since a row takes units of two fingers} -body {
    lassign [draw oddng [file join $cases layout oddng.dict]] status output
    list $status [regexp -inline -line {^ketch layout error: .*$} $output]
} -result {1 {{ketch layout error: ketch::layout: device M1 has ng 51; a row takes units of two fingers, so ng must be even}}}

test layout-4.3 {a garbled database fails} -body {
    set file [file join $cases layout garbled.dict]
    lassign [draw garbled $file] status output
    list $status [regexp -inline -line {^ketch layout error: .*$} $output]
} -result [list 1 [list "ketch layout error: design database [file join $cases layout garbled.dict] is not a dict"]]

test layout-4.4 {a missing database fails} -body {
    set file [file join $work nosuch.dict]
    lassign [draw missing $file] status output
    list $status [regexp -inline -line {^ketch layout error: .*$} $output]
} -result [list 1 [list "ketch layout error: no design database at [file join $work nosuch.dict] (run the earlier steps first)"]]

test layout-4.5 {fingers just under 0.5 um fail, since the drain vias need them; 0.5 um fingers draw} -body {
    lassign [draw narrow [file join $cases layout narrow.dict]] status output
    lassign [draw finest [file join $cases layout finest.dict]] finest -
    list $status [regexp -inline -line {^ketch layout error: .*$} $output] $finest
} -result {1 {{ketch layout error: ketch::layout: fingers of lna_stage1_M1 are 0.49 um wide; the drain vias and their metal need 0.5 um}} 0}

test layout-4.6 {a length that the generator would draw more than 0.5% off fails, one just inside passes} -setup {
    ketch::db reset
    ketch::db load [file join $cases stage1.dict]
} -body {
    set results {}
    foreach l {1.005 0.995 0.135} {
        ketch::db set cells lna_stage1 devices RF l $l
        lappend results [catch {ketch::layout::passive RF [ketch::db get cells lna_stage1 devices RF] resistor} message] $message
    }
    set results
} -result {0 {name RF kind resistor model rppd w 1.0 l 1.005 p in n n3} 1 {ketch::layout: device RF has l 0.995 um, which Magic's generator draws as 1 um} 1 {ketch::layout: device RF has l 0.135 um, which Magic's generator draws as 0.14 um}}

test layout-5.1 {from tclsh, ketch::layout runs Magic and returns the cell it wrote} -setup {
    set saved [array get env KETCH_*]
    set env(KETCH_BUILD) [file join $work tclsh]
    ketch::db reset
    ketch::db load [file join $cases stage1.dict]
} -body {
    set files [ketch::layout lna_stage1]
    list $files [file exists [lindex $files 0]]
} -cleanup {
    unset -nocomplain env(KETCH_BUILD)
    array set env $saved
} -result [list [list [file join $work tclsh mag lna_stage1.mag]] 1]

test layout-5.2 {from tclsh, Magic's error on the database comes back as the error of ketch::layout} -setup {
    set saved [array get env KETCH_*]
    set env(KETCH_BUILD) [file join $work tclshbad]
    ketch::db reset
    ketch::db load [file join $cases layout badmodel.dict]
} -body {
    catch {ketch::layout lna_stage1} message
    regsub { \(log [^)]*\)$} $message {} message
    set message
} -cleanup {
    unset -nocomplain env(KETCH_BUILD)
    array set env $saved
} -result {ketch::layout: device M1 has model sg13_hv_nmos, which the layout does not draw (it draws sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim)}

test layout-5.3 {a cell that the database lacks fails before Magic runs} -setup {
    ketch::db reset
    ketch::db load [file join $cases stage1.dict]
} -body {
    catch {ketch::layout nocell} message
    set message
} -result {design database has no cells/nocell}

test layout-5.4 {Magic not on PATH makes ketch::layout fail with a clear error} -setup {
    set savedpath $env(PATH)
    set saved [array get env MAGIC]
    set savedbuild [array get env KETCH_BUILD]
    unset -nocomplain env(MAGIC)
    set env(KETCH_BUILD) [file join $work nomagic]
    set empty [file join $work emptybin]
    file mkdir $empty
    set env(PATH) $empty
    ketch::db reset
    ketch::db load [file join $cases stage1.dict]
} -body {
    catch {ketch::layout lna_stage1} message
    set message
} -cleanup {
    set env(PATH) $savedpath
    unset env(KETCH_BUILD)
    array set env $saved
    array set env $savedbuild
} -result "ketch::layout: magic is not on PATH ([file join $work emptybin]); the layout is drawn in Magic"

test layout-6.1 {the input bus runs from the in label past the last finger of M1 as wide as its length asks, metal3 and metal4 held 0.5 um off the row} -body {
    set file [file join $work stage1 mag lna_stage1.mag]
    lassign [label $file in] layer x1 y1 x2 y2
    lassign [label $file vss] - - - end -
    lassign [bbox [rects [file join $work stage1 mag lna_stage1_M1.mag] nmos]] - - far -

    # metal2 W wide, metal3 and metal4 W - 0.5 wide, all at 0.088 ohm/sq, at most 0.5 ohm from
    # the label to the end of the rail: W >= (L / 0.5 + 2 x 0.5 / 0.088) / (3 / 0.088)
    set length [expr {$end - $x1}]
    set needed [expr {($length / 0.5 + 2 * 0.5 / 0.088) / (3 / 0.088)}]
    set top [expr {$y1 + $needed}]
    list $layer [expr {$y2 - $y1 >= $needed}] [expr {$far < $end}] \
        [llength [gaps [layers $file {metal2 via1 via2}] $x1 $end $y1 $top]] \
        [llength [gaps [layers $file {metal3 via2 via3}] $x1 $end [expr {$y1 + 0.5}] $top]] \
        [llength [gaps [layers $file {metal4 via3}] $x1 $end [expr {$y1 + 0.5}] $top]]
} -result {metal2 1 1 0 0 0}

test layout-6.5 {the longer row of the wide case gets a wider bus, and Magic's log gives its length and resistance} -body {
    lassign [draw wide [file join $cases layout wide.dict]] status output
    lassign [label [file join $work stage1 mag lna_stage1.mag] in] - - y1 - y2
    lassign [label [file join $work wide mag lna_stage1.mag] in] - - w1 - w2
    regexp -line {^ketch layout: bus in of lna_stage1, (\S+) um long and (\S+) um wide, (\S+) ohm end to end$} $output -> length width ohms
    list $status [expr {$w2 - $w1 > $y2 - $y1}] [format %.2f [expr {$w2 - $w1}]] $width [expr {$ohms <= 0.5}] \
        [format %.2f [ketch::layout::buswidth $length]]
} -result {0 1 2.90 2.90 1 2.90}

test layout-6.2 {bus resistance by hand at one point; the width the layout picks meets 0.5 ohm and 0.05 um less does not} -body {
    # 39.19 um of metal2 2.65 um wide and of metal3 and metal4 2.15 um wide, 0.088 ohm/sq each:
    # 39.19 / (2.65 / 0.088 + 2 x 2.15 / 0.088) = 39.19 / 78.977 = 0.4962 ohm
    list [format %.4f [ketch::layout::busresistance 39.19 {metal2 2.65 metal3 2.15 metal4 2.15}]] \
        [ketch::layout::buswidth 39.19] \
        [format %.4f [ketch::layout::busresistance 39.19 [ketch::layout::strips 2.60]]]
} -result {0.4962 2.65 0.5072}

test layout-6.3 {bus resistance fails on a layer without a sheet resistance and on a strip of no width} -body {
    list [catch {ketch::layout::busresistance 10 {metal2 1.0 metal9 1.0}} one] $one \
        [catch {ketch::layout::busresistance 10 {metal2 0}} two] $two
} -result {1 {ketch::layout: no sheet resistance for metal9} 1 {ketch::layout: a metal2 strip of width 0}}

test layout-6.4 {both ends of RF reach metal2 through a via array beside the head; n3 is labelled on its array and the in end lies on the bus} -body {
    set dir [file join $work stage1 mag]
    set file [file join $dir lna_stage1.mag]
    lassign [lindex [rects [file join $dir lna_stage1_via_m1_m2.mag] via1] 0] vx1 vy1 vx2 vy2
    set ends {}
    set cell ""
    foreach line [split [readfile $file] \n] {
        regexp {^use (\S+)} $line -> cell
        if {$cell eq "lna_stage1_via_m1_m2" && [regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} $line -> x y]} {
            lappend ends [list [expr {$vx1 + $x * 0.005}] [expr {$vy1 + $y * 0.005}] [expr {$vx2 + $x * 0.005}] [expr {$vy2 + $y * 0.005}]]
        }
    }
    set on {}
    foreach net {n3 in} {
        lassign [label $file $net] - lx1 ly1 lx2 ly2
        if {$net eq "in"} {
            set lx2 [lindex [label $file vss] 3]
        }
        set count 0
        foreach cut $ends {
            lassign $cut cx1 cy1 cx2 cy2
            if {$cx1 >= $lx1 && $cx2 <= $lx2 && $cy1 < $ly2 && $cy2 > $ly1} {
                incr count
            }
        }
        lappend on $count
    }
    list [llength $ends] [format %.2f [expr {($vx2 - $vx1) * ($vy2 - $vy1)}]] $on
} -result {2 2.69 {1 1}}

test layout-6.6 {g2 runs as a bus from the stack at the bottom plate of CC past the last finger of M2 as wide as its length asks, metal3 and metal4 held 0.5 um off the row} -body {
    set dir [file join $work stage1 mag]
    set file [file join $dir lna_stage1.mag]
    lassign [platestack $dir] - x y
    lassign [label $file vdd] - - - end -
    lassign [bbox [rects [file join $dir lna_stage1_M2_M2R.mag] pmos]] - - far -

    # the same rule as the input bus, from the centre of the stack to the end of the rail
    set length [expr {$end - $x}]
    set needed [expr {($length / 0.5 + 2 * 0.5 / 0.088) / (3 / 0.088)}]
    set y1 [expr {$y - $needed / 2.0}]
    set y2 [expr {$y + $needed / 2.0}]
    list [expr {$far < $end}] \
        [llength [gaps [layers $file {metal2 via1 via2}] $x $end $y1 $y2]] \
        [llength [gaps [layers $file {metal3 via2 via3}] $x $end $y1 [expr {$y2 - 0.5}]]] \
        [llength [gaps [layers $file {metal4 via3}] $x $end $y1 [expr {$y2 - 0.5}]]]
} -result {1 0 0 0}

test layout-6.7 {the bottom plate of CC reaches the metal2 of g2 through more than one cut on every via level of its stack} -body {
    set dir [file join $work stage1 mag]
    set file [file join $dir lna_stage1.mag]
    lassign [platestack $dir] cell x y
    set stack [file join $dir $cell.mag]
    set window [shift [bbox [layers $stack {metal2 metal3 metal4 metal5 via2 via3 via4}]] $x $y]
    lmap layer {via2 via3 via4} {
        set rects [concat [rects $file $layer] [lmap rect [rects $stack $layer] {shift $rect $x $y}]]
        expr {[cuts $rects $window] > 1}
    }
} -result {1 1 1}

test layout-7.1 {a ptap ring encloses M1, closed on four sides, its metal1 joined to the vss rail} -body {
    set file [file join $work stage1 mag lna_stage1.mag]
    set taps [layers $file {ptapdiff ptapdiffcont}]
    lassign [bbox $taps] x1 y1 x2 y2
    set sides {}
    foreach {ya yb} [list $y1 [expr {$y1 + 0.1}] [expr {$y2 - 0.1}] $y2] {
        lappend sides [gaps $taps $x1 $x2 $ya $yb]
    }
    set turned [lmap rect $taps {lassign $rect a b c d; list $b $a $d $c}]
    foreach {xa xb} [list $x1 [expr {$x1 + 0.1}] [expr {$x2 - 0.1}] $x2] {
        lappend sides [gaps $turned $y1 $y2 $xa $xb]
    }
    lassign [bbox [rects [file join $work stage1 mag lna_stage1_M1.mag] nmos]] mx1 my1 mx2 my2
    set enclosed [expr {$mx1 > $x1 + 0.6 && $my1 > $y1 + 0.6 && $mx2 < $x2 - 0.6 && $my2 < $y2 - 0.6}]
    lassign [label $file vss] layer rx1 ry1 rx2 ry2
    set metal [lmap rect [layers $file {metal1 ptapdiffcont psubdiffcont via1}] {lassign $rect a b c d; list $b $a $d $c}]
    set middle [expr {($rx1 + $rx2) / 2.0}]
    set strap [gaps $metal $y1 [expr {$ry1 + 0.1}] $middle [expr {$middle + 0.1}]]
    list $sides $enclosed $layer $strap
} -result {{{} {} {} {}} 1 metal1 {}}

# row plan

# a row's fingers as runs of one device: name and unit count of each run
proc runs {row} {
    set result {}
    foreach name [dict get $row sequence] {
        if {[llength $result] && [lindex $result end-1] eq $name} {
            lset result end [expr {[lindex $result end] + 1}]
        } else {
            lappend result $name 1
        }
    }
    return $result
}

proc rowdevices {} {
    dict get [readfile [file join $::cases stage1.dict]] cells lna_stage1 devices
}

test layout-8.1 {the device with most units fills the row and the other sits in its middle, in either listing order} -body {
    lmap names {{M2 M2R} {M2R M2}} {
        runs [ketch::layout::row lna_stage1 $names [rowdevices]]
    }
} -result {{M2 8 M2R 1 M2 8} {M2 8 M2R 1 M2 8}}

test layout-8.2 {of two devices with equal units, the first listed fills the row} -body {
    set devices [rowdevices]
    dict set devices M2 w 8.0
    dict set devices M2 ng 4
    dict set devices M2R w 8.0
    dict set devices M2R ng 4
    lmap names {{M2 M2R} {M2R M2}} {
        runs [ketch::layout::row lna_stage1 $names $devices]
    }
} -result {{M2 1 M2R 2 M2 1} {M2R 1 M2 2 M2R 1}}

test layout-8.3 {three devices: the most units fill the row, the others sit in its middle from most to fewest} -body {
    set devices [rowdevices]
    dict set devices M3 {model sg13_lv_pmos d n1 g g2 s vdd b vdd w 8.0 l 0.13 ng 4}
    lmap names {{M2R M3 M2} {M2 M2R M3} {M3 M2 M2R}} {
        runs [ketch::layout::row lna_stage1 $names $devices]
    }
} -result {{M2 8 M3 2 M2R 1 M2 8} {M2 8 M3 2 M2R 1 M2 8} {M2 8 M3 2 M2R 1 M2 8}}

# bus name, length, width and resistance from the lines that Magic's log gives for each bus
proc buses {output} {
    set found {}
    foreach {- net length width ohms} [regexp -all -inline -line {^ketch layout: bus (\S+) of \S+, (\S+) um long and (\S+) um wide, (\S+) ohm end to end$} $output] {
        lappend found [list $net $length $width $ohms]
    }
    return $found
}

test layout-8.4 {every bus is as wide as its longest bus asks, whether that bus is drawn first (in) or last (g2)} -body {
    lmap {name file} [list stage1 [file join $cases stage1.dict] longmirror [file join $cases layout longmirror.dict]] {
        lassign [draw bus-$name $file] status output
        set found [buses $output]
        if {$status || ![llength $found]} {
            list $status [regexp -inline -line {^ketch layout error: .*$} $output]
        } else {
            set longest [lindex [lsort -real -decreasing -index 1 $found] 0]
            set widths [lsort -unique [lmap bus $found {lindex $bus 2}]]
            list $status [llength $found] [lindex $longest 0] $widths \
                [expr {$widths == [ketch::layout::buswidth [lindex $longest 1]]}]
        }
    }
} -result {{0 2 in 2.65 1} {0 2 g2 3.50 1}}

# a 5 um bus asks (5 / 0.5 + 2 x 0.5 / 0.088) / (3 / 0.088) = 0.63 um, under the 1 um floor
test layout-8.5 {the bus width is the floor for a short bus and the width its length asks for a long one} -body {
    list [ketch::layout::buswidth 5.0] [ketch::layout::buswidth 39.19]
} -result {1.0 2.65}

test layout-8.6 {the union of two rectangles holds both, in either order} -body {
    list [ketch::layout::union {0 0 2 2} {1 -1 3 1}] [ketch::layout::union {1 -1 3 1} {0 0 2 2}] \
        [ketch::layout::union {Inf Inf -Inf -Inf} {1 -1 3 1}]
} -result {{0 -1 3 2} {0 -1 3 2} {1 -1 3 1}}

# stage1.dict with CC of the given side and plates
proc capcase {name side top bottom} {
    set text [readfile [file join $::cases stage1.dict]]
    set old "CC {model cap_cmim p in n g2 w 29.41 l 29.41}"
    if {[string first $old $text] < 0} {
        error "stage1.dict holds no '$old'"
    }
    set file [file join $::work $name.dict]
    writefile $file [string map [list $old "CC {model cap_cmim p $top n $bottom w $side l $side}"] $text]
    return $file
}

# a 13 um capacitor level with the bottom of the rows misses the upper arm, so it is centred
# between the arms; at 12 um it cannot reach both
test layout-8.7 {a capacitor that reaches both arms only when centred is centred, with its top plate on the lower or the upper arm, and 1 um less is refused} -body {
    set result {}
    foreach {top bottom} {in g2 g2 in} {
        lassign [draw cap13-$top [capcase cap13-$top 13.0 $top $bottom]] status output
        set dir [file join $work cap13-$top mag]
        set file [file join $dir lna_stage1.mag]
        if {$status} {
            lappend result $status [regexp -inline -line {^ketch layout error: .*$} $output]
            continue
        }
        lassign [lindex [placed $file lna_stage1_CC] 0] - - y
        lassign [bbox [rects [file join $dir lna_stage1_CC.mag] mimcap]] - y1 - y2
        set arms [lmap use [concat [placed $file lna_stage1_*_m5] [placed $file lna_stage1_*_m6]] {lindex $use 2}]
        set reached [lmap arm $arms {expr {$arm > $y + $y1 && $arm < $y + $y2}}]
        lappend result $status [llength $arms] $reached
    }
    foreach {top bottom} {in g2 g2 in} {
        lassign [draw cap12-$top [capcase cap12-$top 12.0 $top $bottom]] status output
        lappend result $status [regexp -inline -line {^ketch layout error: .*$} $output]
    }
    set result
} -result {0 2 {1 1} 0 2 {1 1} 1 {{ketch layout error: ketch::layout: capacitor CC of lna_stage1 is too small to reach the arms of in and g2}} 1 {{ketch layout error: ketch::layout: capacitor CC of lna_stage1 is too small to reach the arms of g2 and in}}}

# the arms of in and g2 lie more than a column apart, so both plate stacks of CC take one column
test layout-8.8 {the plate stacks of CC share a column, right sides level, with its top plate on the lower arm or the upper} -body {
    lmap {top bottom} {in g2 g2 in} {
        lassign [draw stacks-$top [capcase stacks-$top 29.41 $top $bottom]] status output
        set dir [file join $work stacks-$top mag]
        set edges {}
        foreach use [concat [placed [file join $dir lna_stage1.mag] lna_stage1_*_m5] [placed [file join $dir lna_stage1.mag] lna_stage1_*_m6]] {
            lassign $use cell x
            lassign [bbox [layers [file join $dir $cell.mag] {metal2 metal3 metal4 metal5 metal6}]] - - x2
            lappend edges [format %.3f [expr {$x + $x2}]]
        }
        list $status [llength $edges] [llength [lsort -unique $edges]]
    }
} -result {{0 2 1} {0 2 1}}

cleanupTests
