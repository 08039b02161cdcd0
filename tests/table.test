package require tcltest
namespace import tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ketch

set cases [file join $root tests cases table]
set scratch [ketch::rundir test-table]
file mkdir $scratch

proc run {name deck {outputs {}}} {
    lindex [ketch::spice::batch test-table [list [list $name $deck $outputs]] -jobs 1] 0
}

# wrdata of an operating point: names on the first line, values on the second
proc opvalues {file} {
    set f [open $file r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set values [dict create]
    foreach name [lrange [lindex $lines 0] 1 end] value [lrange [lindex $lines 1] 1 end] {
        dict set values $name $value
    }
    return $values
}

proc sources {device vgs vds {ac ""} {k ""}} {
    if {$device eq "sg13_lv_pmos"} {
        return "vg$k 0 g$k dc $vgs $ac\nvd$k 0 d$k $vds\n"
    }
    return "vg$k g$k 0 dc $vgs $ac\nvd$k d$k 0 $vds\n"
}

proc ratio {a b} {
    expr {abs($a / double($b) - 1.0)}
}

proc readfile {file} {
    set f [open $file r]
    fconfigure $f -translation binary
    set text [read $f]
    close $f
    return $text
}

# runner

test spice-models {whole paths of the corner libraries} -body {
    set lines [split [ketch::spice::models {mos_tt res_wcs cap_bcs}] \n]
    set dir [ketch::kitdir libs.tech ngspice models]
    list [llength $lines] \
        [expr {[lindex $lines 0] eq ".lib [file join $dir cornerMOSlv.lib] mos_tt"}] \
        [expr {[lindex $lines 1] eq ".lib [file join $dir cornerRES.lib] res_wcs"}] \
        [expr {[lindex $lines 2] eq ".lib [file join $dir cornerCAP.lib] cap_bcs"}]
} -result {3 1 1 1}

test spice-models-unknown {a corner the library lacks} -body {
    ketch::spice::models {mos_tt mos_xx}
} -returnCodes error -match glob -result {unknown corner mos_xx*}

test spice-models-kind {a corner of no known library} -body {
    ketch::spice::models nokit_tt
} -returnCodes error -match glob -result {unknown corner nokit_tt*}

test spice-errorline {error lines and figures named error} -body {
    list [ketch::spice::errorline "Circuit: x\nError on line 5 or its substitute:\n"] \
        [ketch::spice::errorline "Error: unknown subckt: x1 a 0 foo"] \
        [ketch::spice::errorline "error = 0.1\nerror_db = -20"] \
        [ketch::spice::errorline "Warning: gmin stepping failed"]
} -result {{Error on line 5 or its substitute:} {Error: unknown subckt: x1 a 0 foo} {} {}}

test spice-batch-good {a run leaves deck, spiceinit, log and output} -body {
    set deck "* good\n.option threads=1\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nwrdata good.out i(v1)\n.endc\n.end\n"
    set dir [run good $deck good.out]
    list [expr {$dir eq [file join $scratch good]}] \
        [file exists $dir/good.sp] [file exists $dir/.spiceinit] [file exists $dir/good.log] \
        [file exists $dir/good.out]
} -output "test-table: good done*" -match glob -result {1 1 1 1 1}

test spice-batch-errorline {an error line in the log fails the run} -body {
    run bad "* bad\n.option threads=1\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nosuchvec\n.endc\n.end\n"
} -returnCodes error -match glob -result "ngspice run bad reported 'Error: RHS \"nosuchvec\" invalid': deck */test-table-[pid]/bad/bad.sp, log */test-table-[pid]/bad/bad.log"

test spice-batch-exit-line {a non-zero exit names the error line too} -body {
    run broken "* broken\n.option threads=1\nv1 a 0 1\nx1 a 0 nosuchcell\n.op\n.end\n"
} -returnCodes error -match glob -result "ngspice run broken failed (exit 1, 'Error: unknown subckt*'): deck */broken.sp, log */broken.log"

test spice-batch-exit {a non-zero exit fails the run} -body {
    run quit "* quit\n.option threads=1\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit 3\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice run quit failed (exit 3)*quit.log}

test spice-batch-output {a missing output fails the run} -body {
    run quiet "* quiet\n.option threads=1\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n" quiet.out
} -returnCodes error -match glob -result {ngspice run quiet left no quiet.out*quiet.log}

test spice-batch-threads {a deck without one thread is refused} -body {
    run threads "* threads\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
} -returnCodes error -result {deck threads sets neither .option threads=1 nor num_threads=1}

test spice-batch-jobs {-jobs must be positive} -body {
    ketch::spice::batch test-table {} -jobs 0
} -returnCodes error -match glob -result {*-jobs must be a positive integer*}

test spice-batch-noengine {no ngspice on PATH} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join $scratch nobin]
    array unset ::auto_execs
} -body {
    run none "* none\n.option threads=1\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {ngspice not found on PATH}

test spice-batch-first {one failure among parallel runs stops the batch} -body {
    set good "* good\n.option threads=1\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
    set bad "* bad\n.option threads=1\nv1 a 0 1\nx1 a 0 nosuchcell\n.op\n.end\n"
    ketch::spice::batch test-table [list [list one $good] [list two $bad] [list three $good]] -jobs 2
} -returnCodes error -match glob -output * -result {ngspice run two failed (exit 1, 'Error: unknown subckt*}

# two processes in one build folder, each with the same step and run names
test spice-batch-private {two batches at once each read their own runs} -setup {
    set shared [file join $scratch shared]
    file delete -force $shared
    set script [file join $scratch race.tcl]
    set f [open $script w]
    puts $f [list lappend auto_path [file join $root tcl]]
    puts $f {
        package require ketch
        set volts [lindex $argv 0]
        set runs {}
        foreach name {a b c d e f} {
            set deck "* race\n.option threads=1\nv1 p 0 $volts\nr1 p 0 1k\n.control\nop\nwrdata v.out v(p)\n.endc\n.end\n"
            lappend runs [list $name $deck v.out]
        }
        set seen {}
        set folders [ketch::spice::batch race $runs -jobs 3]
        foreach folder $folders {
            set channel [open [file join $folder v.out]]
            lappend seen [format %g [lindex [split [string trim [read $channel]] \n] end end]]
            close $channel
        }
        puts "seen [lsort -unique $seen]"
        puts "in [lsort -unique [lmap folder $folders {file tail [file dirname $folder]}]]"
    }
    close $f
} -body {
    set saved [array get ::env KETCH_BUILD]
    set ::env(KETCH_BUILD) $shared
    set pipes {}
    foreach volts {0.25 0.75} {
        lappend pipes [open |[list [info nameofexecutable] $script $volts 2>@1] r]
    }
    unset ::env(KETCH_BUILD)
    array set ::env $saved
    set results {}
    foreach pipe $pipes {
        set text [read $pipe]
        set status [catch {close $pipe}]
        lappend results $status [regexp -inline -line {^seen .*$} $text]
        regexp -line {^in (race-\d+)$} $text -> printed($pipe)
    }
    # a process that ends first may have its folder cleared by the other, so the folders
    # are compared as each process printed them, not counted afterwards
    set names [lmap pipe $pipes {set printed($pipe)}]
    list $results [llength [lsort -unique $names]]
} -result {{0 {{seen 0.25}} 0 {{seen 0.75}}} 2}

# simulation output

proc writeout {name text} {
    set file [file join $::scratch $name]
    set f [open $file w]
    puts -nonewline $f $text
    close $f
    return $file
}

test table-readdata-good {output with the vectors asked for} -body {
    set file [writeout good.out " v-sweep a b\n 0.0e+00 1.0e-01 2.0e+00\n 1.0e-02 1.5e-01 2.5e+00\n"]
    ketch::table::readdata $file {a b} 2
} -result {{0.0e+00 1.0e-01 2.0e+00} {1.0e-02 1.5e-01 2.5e+00}}

foreach {name text pattern} {
    names  " v-sweep a c\n 0 1 2\n 1 1 2\n"   {*names.out: columns are not the vectors asked for}
    short  " v-sweep a b\n 0 1 2\n"            {*short.out: 1 rows where 2 were expected}
    values " v-sweep a b\n 0 1 2\n 1 1\n"     {*values.out line 3: 2 values where 3 were expected}
    nan    " v-sweep a b\n 0 1 2\n 1 nan 2\n" {*nan.out line 3: 'nan' is not a number}
} {
    test table-readdata-$name "garbled simulation output: $name" -body {
        ketch::table::readdata [writeout $name.out [subst $text]] {a b} 2
    } -returnCodes error -match glob -result $pattern
}

test table-readdata-missing {no simulation output} -body {
    ketch::table::readdata [file join $scratch none.out] {a b} 2
} -returnCodes error -match glob -result {simulation output */none.out is missing}

# tables against a second simulation

# corner temperatures of the specification, kept apart from the generator's own list
set cornertemps {mos_tt 27 mos_ss 85}

# a table name CORNER.TEMP simulates the corner at TEMP C
proc deckhead {title corner} {
    if {![regexp {^(mos_[a-z]+)\.(-?[0-9]+)$} $corner -> corner temp]} {
        set temp [dict get $::cornertemps $corner]
    }
    return "* $title\n[ketch::spice::models $corner]\n.option threads=1\n.temp $temp\n"
}

proc boundmisses {label figures direct bounds} {
    set misses {}
    dict for {figure bound} $bounds {
        set error [ratio [dict get $figures $figure] [dict get $direct $figure]]
        if {!($error <= $bound)} {
            lappend misses [format "%s: %s off by %.1f%%" $label $figure [expr {100 * $error}]]
        }
    }
    return $misses
}

# every column of a lookup at gm/ID = 12 on table columns of L and VDS,
# against an operating point at the VGS that the lookup returns
proc opmisses {device corner dir columns} {
    set deck [deckhead "op $device $corner" $corner]
    set points {}
    set vectors {}
    set k 0
    foreach column $columns {
        lassign $column length vds
        set point [ketch::table lookup $device $corner -L $length -vds $vds -gmid 12 -dir $dir]
        lappend points $point
        append deck [sources $device [format %.6f [dict get $point vgs]] $vds "" $k]
        append deck "xm$k d$k g$k 0 0 $device w=8u l=${length}u ng=4\n"
        foreach quantity {ids gm gds cgg cgd cgsol cgdol fug} {
            lappend vectors "@n.xm$k.n$device\[$quantity\]"
        }
        incr k
    }
    append deck ".control\nop\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append deck "wrdata op.out [join $vectors]\n.endc\n.end\n"
    set folder [run op.$device.$corner $deck op.out]
    set values [dict values [opvalues $folder/op.out]]
    if {[llength $values] != [llength $vectors]} {
        error "[llength $values] operating-point values for [llength $vectors] vectors"
    }

    set misses {}
    foreach column $columns point $points {ids gm gds cgg cgd cgsol cgdol fug} $values {
        set ids [expr {abs($ids)}]
        set gm [expr {abs($gm)}]
        set gds [expr {abs($gds)}]
        set direct [dict create \
            id_w [expr {$ids / 8.0}] \
            gmid [expr {$gm / $ids}] \
            gm_gds [expr {$gm / $gds}] \
            ft $fug \
            cgg_w [expr {abs($cgg + $cgsol + $cgdol) / 8.0}] \
            cgd_w [expr {abs($cgd + $cgdol) / 8.0}] \
            gds_w [expr {$gds / 8.0}]]
        lappend misses {*}[boundmisses "$corner L [lindex $column 0] VDS [lindex $column 1]" $point $direct \
            {id_w 0.02 gmid 0.02 gm_gds 0.02 ft 0.02 cgg_w 0.02 cgd_w 0.02 gds_w 0.02}]
    }
    return $misses
}

# cgd is read from the gate current of a second device whose drain alone is driven,
# because the drain current of the first, driven from the gate, reads 25% to 45% higher.
# Near fT the drain current also carries the gate-drain feedthrough, so |id/ig|
# reaches 1 at ft / sqrt(1 - (cgd/cgg)^2), 11% above ft at L = 0.13 um.
proc acmisses {device corner dir} {
    set point [ketch::table lookup $device $corner -L 0.13 -vds 0.6 -gmid 12 -dir $dir]
    set vgs [format %.6f [dict get $point vgs]]
    set deck [deckhead "ac $device $corner" $corner]
    append deck [sources $device $vgs 0.6 "ac 1"]
    append deck "xm d g 0 0 $device w=8u l=0.13u ng=4\n"
    append deck [sources $device $vgs "dc 0.6 ac 1" "" n]
    append deck "xmn dn gn 0 0 $device w=8u l=0.13u ng=4\n"
    append deck ".control\nac dec 100 1e8 1e12\nlet h21 = mag(i(vd) / i(vg))\n"
    append deck "meas ac unity when h21=1\nlet slope = h21\[100\] * 1e9\n"
    append deck "let gate = i(vg)\nlet cgg = real(abs(imag(gate\[0\])) / (2 * pi * 1e8))\n"
    append deck "let feedback = i(vgn)\nlet cgd = real(abs(imag(feedback\[0\])) / (2 * pi * 1e8))\n"
    append deck "echo \"unity = \$&unity\" > ft.txt\n"
    foreach name {slope cgg cgd} {
        append deck "echo \"$name = \$&$name\" >> ft.txt\n"
    }
    append deck ".endc\n.end\n"
    set folder [run ac.$device.$corner $deck ft.txt]
    set values [ketch::spice::values $folder/ft.txt {unity slope cgg cgd}]

    set ft [dict get $point ft]
    set share [expr {[dict get $point cgd_w] / [dict get $point cgg_w]}]
    set figures [dict create slope $ft unity [expr {$ft / sqrt(1.0 - $share * $share)}] \
        cgg [expr {8.0 * [dict get $point cgg_w]}] cgd [expr {8.0 * [dict get $point cgd_w]}]]
    set misses [boundmisses "$corner L 0.13" $figures $values {slope 0.02 unity 0.10 cgg 0.02 cgd 0.02}]
    if {!([dict get $values unity] < 1.5 * $ft)} {
        lappend misses "$corner L 0.13: unity gain at [dict get $values unity] Hz, past 1.5 ft"
    }
    return $misses
}

foreach device {sg13_lv_nmos sg13_lv_pmos} {
    test table-op-$device "$device table against an operating point" -body {
        opmisses $device mos_tt "" {{0.13 0.6}}
    } -output "*done*" -match glob -result {}
}

test table-ft-ac {table fT against an AC current-gain run} -body {
    acmisses sg13_lv_nmos mos_tt ""
} -output "*done*" -match glob -result {}

# a small table of each device at mos_ss, built once for the tests that read it
proc freshtables {} {
    set dir [file join $::scratch fresh]
    if {[info exists ::freshbuilt]} {
        return $dir
    }
    file delete -force $dir
    set saved [array get ::env KETCH_BUILD]
    set ::env(KETCH_BUILD) [file join $::scratch build]
    try {
        foreach device {sg13_lv_nmos sg13_lv_pmos} {
            ketch::table build -dev $device -L {0.13 0.15} -vds 0.6 -corners mos_ss -dir $dir
        }
    } finally {
        unset ::env(KETCH_BUILD)
        array set ::env $saved
    }
    set ::freshbuilt 1
    return $dir
}

test table-fresh-build {a fresh mos_ss table holds its own corner, temperature and columns} -body {
    set dir [freshtables]
    set result {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        set table [ketch::table load $device mos_ss -dir $dir]
        lappend result [dict get $table meta corner] [dict get $table meta temp] \
            [dict get $table lengths] [dict get $table drains]
    }
    set result
} -output "*done*" -match glob -result {mos_ss 85 {0.13 0.15} {0.05 0.1 0.2 0.6 1.2} mos_ss 85 {0.13 0.15} {0.05 0.1 0.2 0.6 1.2}}

foreach device {sg13_lv_nmos sg13_lv_pmos} {
    test table-fresh-op-$device "fresh $device table against operating points at mos_ss" -body {
        opmisses $device mos_ss [freshtables] {{0.13 0.6} {0.15 0.6} {0.13 0.1}}
    } -output "*done*" -match glob -result {}

    test table-fresh-ac-$device "fresh $device table against an AC run at mos_ss" -body {
        acmisses $device mos_ss [freshtables]
    } -output "*done*" -match glob -result {}
}

# the hot corner, mos_ff at 85 C beside the mos_ff table at its own -40 C

proc hottables {} {
    set dir [file join $::scratch hot]
    if {[info exists ::hotbuilt]} {
        return $dir
    }
    file delete -force $dir
    set saved [array get ::env KETCH_BUILD]
    set ::env(KETCH_BUILD) [file join $::scratch build]
    try {
        foreach device {sg13_lv_nmos sg13_lv_pmos} {
            ketch::table build -dev $device -L {0.13 0.15} -vds 0.6 -corners mos_ff -dir $dir
            ketch::table build -dev $device -L {0.13 0.15} -vds 0.6 -corners mos_ff -temp 85 -dir $dir
        }
    } finally {
        unset ::env(KETCH_BUILD)
        array set ::env $saved
    }
    set ::hotbuilt 1
    return $dir
}

test table-hot-build {a build at 85 C is filed as mos_ff.85 and leaves the -40 C table} -body {
    set dir [hottables]
    set result [list [lsort [glob -tails -directory $dir *.tsv]]]
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        foreach name {mos_ff mos_ff.85} {
            set table [ketch::table load $device $name -dir $dir]
            lappend result [file tail [dict get $table file]] [dict get $table meta corner] \
                [dict get $table meta temp] [string match "* -temp 85 *" [dict get $table meta generator]]
        }
    }
    set result
} -output "*done*" -match glob -result {{sg13_lv_nmos.mos_ff.85.tsv sg13_lv_nmos.mos_ff.tsv sg13_lv_pmos.mos_ff.85.tsv sg13_lv_pmos.mos_ff.tsv} sg13_lv_nmos.mos_ff.tsv mos_ff -40 0 sg13_lv_nmos.mos_ff.85.tsv mos_ff 85 1 sg13_lv_pmos.mos_ff.tsv mos_ff -40 0 sg13_lv_pmos.mos_ff.85.tsv mos_ff 85 1}

test table-hot-committed {the committed hot tables name mos_ff and 85 C and share the grid of mos_ff} -body {
    set result {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        set hot [ketch::table load $device mos_ff.85]
        set cold [ketch::table load $device mos_ff]
        lappend result [file tail [dict get $hot file]] [dict get $hot meta corner] [dict get $hot meta temp] \
            [expr {[dict get $hot lengths] eq [dict get $cold lengths]}] \
            [expr {[dict get $hot drains] eq [dict get $cold drains]}]
    }
    set result
} -result {sg13_lv_nmos.mos_ff.85.tsv mos_ff 85 1 1 sg13_lv_pmos.mos_ff.85.tsv mos_ff 85 1 1}

foreach device {sg13_lv_nmos sg13_lv_pmos} {
    test table-hot-op-$device "committed $device table at mos_ff.85 against an operating point at mos_ff and 85 C" -body {
        opmisses $device mos_ff.85 "" {{0.13 0.6}}
    } -output "*done*" -match glob -result {}

    test table-hot-fresh-$device "fresh $device table at mos_ff.85 against operating points at mos_ff and 85 C" -body {
        opmisses $device mos_ff.85 [hottables] {{0.13 0.6} {0.15 0.6}}
    } -output "*done*" -match glob -result {}
}

# at equal gm/ID the device is further into strong inversion at -40 C, where the thermal
# voltage is smaller and the mobility larger, so ID/W is higher there and so is VGS,
# the threshold being higher at low temperature as well
test table-hot-direction {mos_ff at -40 C against mos_ff.85, committed tables} -body {
    set result {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} {
        set cold [ketch::table lookup $device mos_ff -L 0.13 -vds 0.6 -gmid 12]
        set hot [ketch::table lookup $device mos_ff.85 -L 0.13 -vds 0.6 -gmid 12]
        lappend result [expr {[dict get $cold id_w] > [dict get $hot id_w]}] \
            [expr {[dict get $cold vgs] > [dict get $hot vgs]}]
    }
    set result
} -result {1 1 1 1}

test table-hot-names {the corner's own temperature names the plain table, and the temperature is read as a number} -body {
    lmap name {mos_ff mos_ff.-40 mos_ff.85 mos_ff.85.0 mos_ff.+85} {
        file tail [dict get [ketch::table load sg13_lv_nmos $name] file]
    }
} -result {sg13_lv_nmos.mos_ff.tsv sg13_lv_nmos.mos_ff.tsv sg13_lv_nmos.mos_ff.85.tsv sg13_lv_nmos.mos_ff.85.tsv sg13_lv_nmos.mos_ff.85.tsv}

foreach {name corner message} {
    unit   mos_ff.85C {table name mos_ff.85C: '85C' after the corner is not a temperature in C}
    word   mos_ff.hot {table name mos_ff.hot: 'hot' after the corner is not a temperature in C}
    empty  mos_ff.    {table name mos_ff.: '' after the corner is not a temperature in C}
    corner .85        {table name .85: no corner before the temperature}
} {
    test table-hot-garbled-$name "a garbled table name: $corner" -body {
        ketch::table lookup sg13_lv_nmos $corner -L 0.13 -vds 0.6 -gmid 12
    } -returnCodes error -result $message
}

test table-hot-missing {a temperature that has no table} -body {
    ketch::table lookup sg13_lv_nmos mos_ff.125 -L 0.13 -vds 0.6 -gmid 12
} -returnCodes error -match glob -result {no table for sg13_lv_nmos at mos_ff.125: */tables/sg13_lv_nmos.mos_ff.125.tsv is missing}

test table-hot-passive {a passive table holds every temperature and takes no temperature in its name} -body {
    ketch::table rppd res_typ.85 -temp 85
} -returnCodes error -result {no table for rppd at res_typ.85: rppd tables hold every temperature, so name the corner alone}

foreach {name corner pattern} {
    wrongtemp mos_tt.85 {*wrongtemp/sg13_lv_nmos.mos_tt.85.tsv: comment lines do not name temp 85}
    notemp    mos_tt.85 {*notemp/sg13_lv_nmos.mos_tt.85.tsv: comment lines do not name temp 85}
    plaintemp mos_tt    {*plaintemp/sg13_lv_nmos.mos_tt.tsv: comment lines do not name temp 27}
} {
    test table-hot-$name "a temperature line that disagrees with the name: $name" -body {
        ketch::table load sg13_lv_nmos $corner -dir [file join $cases $name]
    } -returnCodes error -match glob -result $pattern
}

# lookups between L columns against operating points at the VGS they return,
# every point of a device and corner as one instance of a single deck
set offgrid {
    sg13_lv_nmos {{0.19 0.45 19} {0.34 0.75 8} {0.14 0.6 12}}
    sg13_lv_pmos {{0.19 0.9 6} {0.29 0.4 11} {0.47 0.6 4.5}}
}

foreach device {sg13_lv_nmos sg13_lv_pmos} {
    test table-offgrid-$device "$device between L columns against operating points at mos_tt and mos_ss" -body {
        set runs {}
        set lookups {}
        foreach corner {mos_tt mos_ss} {
            set deck [deckhead "offgrid $device $corner" $corner]
            set vectors {}
            set k 0
            foreach point [dict get $offgrid $device] {
                lassign $point length vds gmid
                set found [ketch::table lookup $device $corner -L $length -vds $vds -gmid $gmid]
                lappend lookups [list $corner $point $found]
                set vgs [format %.6f [dict get $found vgs]]
                append deck [sources $device $vgs $vds "" $k]
                append deck "xm$k d$k g$k 0 0 $device w=8u l=${length}u ng=4\n"
                foreach quantity {ids gm fug} {
                    lappend vectors "@n.xm$k.n$device\[$quantity\]"
                }
                incr k
            }
            append deck ".control\nop\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            append deck "wrdata op.out [join $vectors]\n.endc\n.end\n"
            lappend runs [list offgrid.$device.$corner $deck op.out]
        }
        set values {}
        foreach folder [ketch::spice::batch test-table $runs] {
            lappend values {*}[dict values [opvalues $folder/op.out]]
        }
        if {[llength $values] != 3 * [llength $lookups]} {
            error "[llength $values] operating-point values for [llength $lookups] lookups"
        }
        set misses {}
        foreach entry $lookups {ids gm fug} $values {
            lassign $entry corner point found
            set ids [expr {abs($ids)}]
            set gm [expr {abs($gm)}]
            set direct [dict create id_w [expr {$ids / 8.0}] gmid [expr {$gm / $ids}] ft $fug]
            lappend misses {*}[boundmisses [format "%s L %s VDS %s gm/ID %s" $corner {*}$point] $found $direct \
                {id_w 0.05 gmid 0.05 ft 0.10}]
        }
        set misses
    } -output "*done*" -match glob -result {}
}

set accuracy [file join $root design lookup_accuracy.tcl]

test table-accuracy-script {the accuracy study at one length and corner} -body {
    set output [exec [info nameofexecutable] $accuracy -lengths 0.19 -corners mos_tt]
    set rows [regexp -all -line {^sg13_lv_[np]mos\s+mos_tt\s+4[05] points\s+0 refused\s+id_w} $output]
    set within {}
    foreach {figure bound} {id_w 5 gmid 5 ft 10} {
        if {![regexp -line "^worst $figure +(\\S+)% at" $output -> error]} {
            error "no worst $figure in:\n$output"
        }
        lappend within [expr {abs($error) < $bound}]
    }
    list $rows $within
} -result {2 {1 1 1}}

# the point of largest error magnitude, from a sort rather than the study's running pick
proc largest {points column} {
    lindex [lsort -command [list apply {{column a b} {
        set x [expr {abs([lindex $a $column])}]
        set y [expr {abs([lindex $b $column])}]
        expr {$x > $y ? -1 : $x < $y}
    }} $column] $points] 0
}

# the study's worst lines against its own points, which hold errors of both signs
test table-accuracy-worst {each row's worst and the overall worst are the largest magnitudes of the points} -body {
    set file [file join $scratch accuracy.points]
    file delete $file
    set output [split [exec [info nameofexecutable] $accuracy -lengths {0.19 0.4} -corners mos_tt -points $file] \n]
    set points [split [string trim [readfile $file]] \n]
    set faults {}
    foreach figure {id_w gmid ft} column {5 6 7} {
        set values [lmap point $points {lindex $point $column}]
        if {[tcl::mathfunc::min {*}$values] >= 0 || [tcl::mathfunc::max {*}$values] <= 0} {
            lappend faults "$figure errors all of one sign"
        }
        foreach device {sg13_lv_nmos sg13_lv_pmos} {
            set point [largest [lsearch -all -inline -index 0 $points $device] $column]
            lassign $point - - length vds gmid
            set want [format "%-4s %+6.1f%% (L %s, VDS %s, gm/ID %s)" $figure [expr {100 * [lindex $point $column]}] $length $vds $gmid]
            if {[string first "  $want" [lsearch -inline -glob $output "$device *"]] < 0} {
                lappend faults "$device: $want"
            }
        }
        set point [largest $points $column]
        lassign $point device corner length vds gmid
        set want [format "worst %-4s %+6.1f%% at %s %s, L %s um, VDS %s V, gm/ID %s" \
            $figure [expr {100 * [lindex $point $column]}] $device $corner $length $vds $gmid]
        if {$want ni $output} {
            lappend faults $want
        }
    }
    list [llength $points] $faults
} -result {170 {}}

foreach {name arguments pattern} {
    option  {-bogus 1}          {*unknown option -bogus*}
    pairs   {-lengths}          {*-lengths needs a value*}
    missing {-tables nowhere}   {*no table for sg13_lv_nmos at mos_tt:*nowhere/sg13_lv_nmos.mos_tt.tsv is missing*}
} {
    test table-accuracy-$name "the accuracy study refuses: $name" -body {
        exec [info nameofexecutable] $accuracy {*}$arguments
    } -returnCodes error -match glob -result $pattern
}

# lookup in hand-made tables

set good [file join $cases good]

test table-lookup-vgs {gm/ID inverted between two VGS rows} -body {
    set point [ketch::table lookup sg13_lv_nmos mos_tt -L 0.1 -vds 0.2 -gmid 19.5 -dir $good]
    list [format %.6g [dict get $point vgs]] [format %.6g [dict get $point id_w]]
} -result {0.325 1.25e-06}

test table-lookup-vds {VDS between two columns, rising and falling columns} -body {
    set point [ketch::table lookup sg13_lv_nmos mos_tt -L 0.1 -vds 0.3 -gmid 17 -dir $good]
    set result {}
    foreach key {vgs id_w cgd_w gm_gds gmid} {
        lappend result [format %.6g [dict get $point $key]]
    }
    set result
} -result {0.45 3.125e-06 3.5e-16 12.5 17}

# the columns lie 1.21 apart, so L = 0.11 sits halfway in log L and takes geometric means
test table-lookup-L {L between two columns, rising and falling columns} -body {
    set point [ketch::table lookup sg13_lv_nmos mos_tt -L 0.11 -vds 0.2 -gmid 17 -dir $good]
    set result {}
    foreach key {vgs id_w gm_gds ft cgd_w} {
        lappend result [format %.6g [dict get $point $key]]
    }
    set result
} -result {0.45 1.76777e-06 17.3205 2e+10 5.65685e-16}

# VDS linear in each column (4.375e-06 and 2.1875e-06, 17.5 and 52.5), then
# t = ln(1.05) / ln(1.21) = 0.255955 of the way from L = 0.1 in log L
test table-lookup-both {L and VDS both between columns} -body {
    set point [ketch::table lookup sg13_lv_nmos mos_tt -L 0.105 -vds 0.5 -gmid 17 -dir $good]
    list [format %.7g [dict get $point id_w]] [format %.6g [dict get $point gm_gds]]
} -result {3.663769e-06 23.1825}

set span [file join $cases span]

# t = ln(1.1) / ln(1.2499) = 0.427278, VGS 0.45 and 0.55 in the two columns
test table-lookup-logvgs {VGS linear in log L, the other figures as powers of L} -body {
    set point [ketch::table lookup sg13_lv_nmos mos_tt -L 0.11 -vds 0.6 -gmid 17 -dir $span]
    set result {}
    foreach key {vgs id_w gm_gds ft cgg_w} {
        lappend result [format %.6g [dict get $point $key]]
    }
    set result
} -result {0.492728 2.14661e-06 13.4469 2.97465e+10 1.08102e-15}

test table-lookup-span {columns 1.2499 apart are used, 1.2501 apart are refused} -body {
    set inside [ketch::table lookup sg13_lv_nmos mos_tt -L 0.1249 -vds 0.6 -gmid 17 -dir $span]
    set column [ketch::table lookup sg13_lv_nmos mos_tt -L 0.15625 -vds 0.6 -gmid 17 -dir $span]
    catch {ketch::table lookup sg13_lv_nmos mos_tt -L 0.125 -vds 0.6 -gmid 17 -dir $span} past
    list [format %.6g [dict get $inside vgs]] [format %.6g [dict get $column vgs]] $past
} -result {0.549677 0.55 {sg13_lv_nmos mos_tt: L = 0.125 um falls between the columns 0.12499 and 0.15625 um, too far apart to interpolate (ratio 1.2501, at most 1.25)}}

test table-lookup-nonpositive {a figure taken in log that is zero in one column} -body {
    ketch::table lookup sg13_lv_nmos mos_tt -L 0.105 -vds 0.6 -gmid 19 -dir [file join $cases nonpositive]
} -returnCodes error -result {sg13_lv_nmos mos_tt: ft is not positive at L = 0.1 or 0.11 um (4e+10, 0), so it has no logarithm}

test table-lookup-edges {exact edges of the table are inside} -body {
    set a [ketch::table lookup sg13_lv_nmos mos_tt -L 0.1 -vds 0.2 -gmid 20 -dir $good]
    set b [ketch::table lookup sg13_lv_nmos mos_tt -L 0.121 -vds 0.6 -gmid 14 -dir $good]
    list [format %.6g [dict get $a vgs]] [format %.6g [dict get $b vgs]]
} -result {0.3 0.6}

test table-lookup-peak {the falling branch after the gm/ID peak} -body {
    set point [ketch::table lookup sg13_lv_nmos mos_tt -L 0.13 -vds 0.6 -gmid 19 -dir [file join $cases peak]]
    list [format %.6g [dict get $point vgs]] [format %.6g [dict get $point ft]]
} -result {0.425 2.25e+10}

foreach {name option value pattern} {
    vds-low   -vds  0.1999 {*VDS = 0.1999 V is outside the table (0.2 to 0.6 V)}
    vds-high  -vds  0.6001 {*VDS = 0.6001 V is outside the table (0.2 to 0.6 V)}
    L-low     -L    0.0999 {*L = 0.0999 um is outside the table (0.1 to 0.121 um)}
    L-high    -L    0.1211 {*L = 0.1211 um is outside the table (0.1 to 0.121 um)}
    gmid-high -gmid 20.01  {*gm/ID = 20.01 is above the weak-inversion maximum (20 at VGS = 0.3 V*}
    gmid-low  -gmid 13.99  {*gm/ID = 13.99 is below the least in the table (14 at VGS = 0.6 V*}
} {
    test table-lookup-$name "just past the table: $option $value" -body {
        set point [dict create -L 0.11 -vds 0.4 -gmid 17]
        dict set point $option $value
        ketch::table lookup sg13_lv_nmos mos_tt {*}$point -dir $good
    } -returnCodes error -match glob -result "sg13_lv_nmos mos_tt: $pattern"
}

test table-lookup-real-edges {just past the committed nmos table} -body {
    set messages {}
    foreach {option value} {-L 0.129 -L 0.521 -vds 0.0499 -vds 1.2001 -gmid 40 -gmid 1} {
        set point [dict create -L 0.13 -vds 0.6 -gmid 12]
        dict set point $option $value
        catch {ketch::table lookup sg13_lv_nmos mos_tt {*}$point} message
        lappend messages [string match "*= $value *" $message]
    }
    set messages
} -result {1 1 1 1 1 1}

# broken tables

foreach {name pattern} {
    columns    {*columns/sg13_lv_nmos.mos_tt.tsv line 14: 9 columns where 10 were expected}
    nan        {*nan/sg13_lv_nmos.mos_tt.tsv line 18: 'nan' is not a number}
    missingrow {*missingrow/sg13_lv_nmos.mos_tt.tsv line 14: VGS 0.5 where 0.4 was expected*}
    truncated  {*truncated/sg13_lv_nmos.mos_tt.tsv line 22: L = 0.3, VDS = 0.6 ends after 2 of 4 VGS rows (truncated)}
    headeronly {*headeronly/sg13_lv_nmos.mos_tt.tsv: header without rows (truncated)}
    cutline    {*cutline/sg13_lv_nmos.mos_tt.tsv: last line is cut off*}
} {
    test table-load-$name "a broken table: $name" -body {
        ketch::table load sg13_lv_nmos mos_tt -dir [file join $cases $name]
    } -returnCodes error -match glob -result $pattern
}

test table-load-missing {a missing table} -body {
    ketch::table load sg13_lv_nmos mos_ss -dir $good
} -returnCodes error -match glob -result {no table for sg13_lv_nmos at mos_ss: */good/sg13_lv_nmos.mos_ss.tsv is missing}

test table-load-device {an unknown device} -body {
    ketch::table load sg13_hv_nmos mos_tt -dir $good
} -returnCodes error -match glob -result {unknown device sg13_hv_nmos*}

test table-lookup-device {an unknown device in a lookup} -body {
    ketch::table lookup nfet mos_tt -L 0.13 -vds 0.6 -gmid 12
} -returnCodes error -match glob -result {unknown device nfet*}

test table-build-device {an unknown device in a build} -body {
    ketch::table build -dev sg13_hv_nmos -L 0.13 -vds 0.6
} -returnCodes error -match glob -result {unknown device sg13_hv_nmos*}

test table-build-kit {a kit that is not on the machine} -body {
    ketch::table build -dev sg13_lv_nmos -L 0.13 -vds 0.6 -kit nokit
} -returnCodes error -result {unknown kit nokit: ketch supports ihp-sg13g2 only}

test table-load-kit {a kit that is not on the machine, when loading} -body {
    ketch::table load sg13_lv_nmos mos_tt -kit nokit
} -returnCodes error -result {unknown kit nokit: ketch supports ihp-sg13g2 only}

test table-build-corner {a corner with no temperature of its own} -body {
    ketch::table build -dev sg13_lv_nmos -L 0.13 -vds 0.6 -corners mos_sf
} -returnCodes error -result {corner mos_sf has no temperature in the specification: give -temp}

# builds

test table-build-small {a one-corner build holds the extra VDS columns and repeats exactly} -setup {
    set ::env(KETCH_BUILD) [file join $scratch build]
    set dir [file join $scratch small]
    file delete -force $dir
} -body {
    set file [ketch::table build -dev sg13_lv_nmos -L 0.13 -vds 0.6 -corners mos_tt -dir $dir -jobs 1]
    set first [readfile $file]
    ketch::table build -dev sg13_lv_nmos -L 0.13 -vds 0.6 -corners mos_tt -dir $dir -jobs 1
    set table [ketch::table load sg13_lv_nmos mos_tt -dir $dir]
    list [expr {$first eq [readfile $file]}] [dict get $table drains] [dict get $table lengths] \
        [string match "# generator: ketch::table build -dev sg13_lv_nmos -L 0.13 -vds 0.6 -wf 2 *" $first]
} -cleanup {
    unset ::env(KETCH_BUILD)
} -output "*done*" -match glob -result {1 {0.05 0.1 0.2 0.6 1.2} 0.13 1}

test table-build-failed {a failed build leaves the existing table as it was} -setup {
    set plant [file join $scratch plant]
    file delete -force $plant
    file mkdir [file join $plant tcl] [file join $plant tables]
    file copy [ketch::path tcl ketch] [file join $plant tcl ketch]

    set code [readfile [file join $plant tcl ketch table.tcl]]
    set table [file join $plant tables sg13_lv_nmos.mos_tt.tsv]
    file copy [file join $good sg13_lv_nmos.mos_tt.tsv] $table
    set before [readfile $table]
    set f [open [file join $plant build.tcl] w]
    puts $f [list lappend auto_path [file join $plant tcl]]
    puts $f {package require ketch}
    puts $f [list set dir [file join $plant tables]]
    puts $f {
        if {[catch {ketch::table build -dev sg13_lv_nmos -L 0.13 -vds 0.6 -corners mos_tt -dir $dir -jobs 1} message]} {
            puts "failed: $message"
        } else {
            puts "built"
        }
    }
    close $f
    set ::env(KETCH_BUILD) [file join $plant build]
} -body {
    exec /usr/bin/patch --batch --forward --fuzz=0 --no-backup-if-mismatch --reject-file=- \
        [file join $plant tcl ketch table.tcl] [file join $cases nosuchsource.patch]
    set broken [readfile [file join $plant tcl ketch table.tcl]]
    set output [exec [info nameofexecutable] [file join $plant build.tcl]]
    list [expr {$code ne $broken}] \
        [string match "failed: ngspice run sg13_lv_nmos.mos_tt failed (exit 1, 'Fatal error: *vnosuch*'): deck *, log *" $output] \
        [expr {[readfile $table] eq $before}] \
        [glob -nocomplain -directory [file join $plant tables] *.tmp]
} -cleanup {
    unset ::env(KETCH_BUILD)
} -result {1 1 1 {}}

# passives

test table-rppd-sheet {rppd sheet resistance at res_typ and 27 C} -body {
    set figures [ketch::table rppd res_typ -temp 27]
    expr {[ratio [dict get $figures rsh] 260.0] < 0.05}
} -result 1

foreach {corner temp w l} {res_typ 27 2 7 res_wcs 85 0.8 15} {
    test table-rppd-$corner "a resistor from the table against ngspice at $corner, $temp C" -body {
        set figures [ketch::table rppd $corner -temp $temp -w $w -l $l]
        set deck "* rppd\n[ketch::spice::models $corner]\n.option threads=1\n.temp $temp\n"
        append deck "v1 p 0 0.1\nxr p 0 0 rppd w=${w}u l=${l}u\n"
        append deck ".control\nop\nlet r = 0.1 / -i(v1)\necho \"r = \$&r\" > r.txt\n.endc\n.end\n"
        set dir [run rppd.$corner $deck r.txt]
        expr {[ratio [dict get $figures r] [dict get [ketch::spice::values $dir/r.txt r] r]] < 0.02}
    } -output "*done*" -match glob -result 1
}

test table-cmim {a capacitor from the table against ngspice} -body {
    set figures [ketch::table cmim cap_wcs -w 20 -l 15]
    set deck "* cmim\n[ketch::spice::models cap_wcs]\n.option threads=1\n"
    append deck "v1 p 0 dc 0 ac 1\nxc p 0 cap_cmim w=20u l=15u\n"
    append deck ".control\nac lin 1 1e6 1e6\nlet c = real(imag(-i(v1)) / (2 * pi * 1e6))\n"
    append deck "echo \"c = \$&c\" > c.txt\n.endc\n.end\n"
    set dir [run cmim $deck c.txt]
    expr {[ratio [dict get $figures c] [dict get [ketch::spice::values $dir/c.txt c] c]] < 0.02}
} -output "*done*" -match glob -result 1

test table-rppd-temp {temperature between rows, rising and falling columns} -body {
    set a [ketch::table rppd res_typ -temp 56 -dir $good]
    set b [ketch::table rppd res_typ -temp -6.5 -dir $good -w 2 -l 10]
    list [format %.6g [dict get $a rsh]] [format %.6g [dict get $a rend]] \
        [format %.6g [dict get $b rsh]] [format %.6g [dict get $b rend]] [format %.6g [dict get $b r]]
} -result {270 32.5 255 37.5 1306.16}

foreach {name temp} {high 85.01 low -40.01} {
    test table-rppd-$name "temperature just past the table: $temp" -body {
        ketch::table rppd res_typ -temp $temp -dir $good
    } -returnCodes error -result "rppd res_typ: temperature = $temp C is outside the table (-40 to 85 C)"
}

test table-rppd-notemp {rppd needs a temperature} -body {
    ketch::table rppd res_typ
} -returnCodes error -result {ketch::table rppd: -temp is needed}

# the bias cell's shunt and follower tables

set sweep [file join $cases sweep]

# vgs 0.9 lies halfway between the blocks, and vds 0.45 halfway between rows in each
test table-sweep-lookup {a shunt between blocks and rows, a follower between rows} -body {
    set shunt [ketch::table shunt mos_tt -vgs 0.9 -vds 0.45 -dir [file join $sweep good]]
    set follower [ketch::table follower mos_tt -vsb 0.3 -dir [file join $sweep good]]
    list [format %.6g [dict get $shunt nmos]] [format %.6g [dict get $shunt pmos]] [format %.6g [dict get $shunt chain]] \
        [format %.6g [dict get $follower vgs]] [format %.6g [dict get $follower shift]]
} -result {2e-06 5.75e-07 2e-07 0.49 0.04}

# 1e-6 / 0.3 A/V from vds 0, 0.4e-6 / 0.3 A/V back from vds 1.2 at vgs 1.2
test table-sweep-inside {lookups at and just inside each end} -body {
    set good [file join $sweep good]
    set result {}
    foreach {vgs vds} {0.6 0 0.6 0.0001 1.2 1.2 1.2 1.1999 0.6 0.6 1.2 0} {
        lappend result [format %.6g [dict get [ketch::table shunt mos_tt -vgs $vgs -vds $vds -dir $good] nmos]]
    }
    foreach vsb {0 0.0001 0.4 0.3999} {
        lappend result [format %.6g [dict get [ketch::table follower mos_tt -vsb $vsb -dir $good] shift]]
    }
    set result
} -result {0 3.33333e-10 4.4e-06 4.39987e-06 2e-06 0 0 1.5e-05 0.05 0.04999}

foreach {name kind arguments message} {
    vds-low     shunt    {-vgs 1.2 -vds -0.0001}   {shunt mos_tt: VDS = -0.0001 V is outside the table (0 to 1.2 V)}
    vds-high    shunt    {-vgs 1.2 -vds 1.2001}    {shunt mos_tt: VDS = 1.2001 V is outside the table (0 to 1.2 V)}
    vds-block   shunt    {-vgs 0.6 -vds 0.6001}    {shunt mos_tt: VDS = 0.6001 V is outside the table (0 to 0.6 V)}
    vds-between shunt    {-vgs 0.9 -vds 0.9}       {shunt mos_tt: VDS = 0.9 V is outside the table (0 to 0.6 V)}
    vgs-low     shunt    {-vgs 0.5999 -vds 0.3}    {shunt mos_tt: VGS = 0.5999 V is outside the table (0.6 to 1.2 V)}
    vgs-high    shunt    {-vgs 1.2001 -vds 0.3}    {shunt mos_tt: VGS = 1.2001 V is outside the table (0.6 to 1.2 V)}
    vsb-low     follower {-vsb -0.0001}            {follower mos_tt: VSB = -0.0001 V is outside the table (0 to 0.4 V)}
    vsb-high    follower {-vsb 0.4001}             {follower mos_tt: VSB = 0.4001 V is outside the table (0 to 0.4 V)}
} {
    test table-sweep-past-$name "a lookup just past the table: $kind $arguments" -body {
        ketch::table $kind mos_tt {*}$arguments -dir [file join $sweep good]
    } -returnCodes error -result $message
}

foreach {name kind pattern} {
    nan         shunt    {*/nan/shunt.mos_tt.tsv line 13: 'nan' is not a number}
    columns     shunt    {*/columns/shunt.mos_tt.tsv line 14: 4 columns where 5 were expected}
    missingrow  shunt    {*/missingrow/shunt.mos_tt.tsv line 14: vds 0.9 where 0.6 was expected (a row is missing or out of order)}
    truncated   shunt    {*/truncated/shunt.mos_tt.tsv line 15: vgs = 1.2 ends at vds = 0.9, short of 1.2 (truncated)}
    shortblock  shunt    {*/shortblock/shunt.mos_tt.tsv line 11: vgs = 0.6 ends at vds = 0.3, short of 0.6 (truncated)}
    blockorder  shunt    {*/blockorder/shunt.mos_tt.tsv line 14: vgs 0.6 does not follow 1.2 in rising order}
    headeronly  shunt    {*/headeronly/shunt.mos_tt.tsv: header without rows (truncated)}
    empty       shunt    {*/empty/shunt.mos_tt.tsv: empty}
    cutline     shunt    {*/cutline/shunt.mos_tt.tsv: last line is cut off (no newline at the end)}
    nostep      shunt    {*/nostep/shunt.mos_tt.tsv: no '# step: V' line}
    followercut follower {*/followercut/follower.mos_tt.tsv line 10: the sweep ends at vsb = 0.2, short of 0.4 (truncated)}
    missing     shunt    {no table for shunt at mos_tt: */missing/shunt.mos_tt.tsv is missing}
} {
    test table-sweep-broken-$name "a broken $kind table: $name" -body {
        ketch::table::loadsweep $kind mos_tt -dir [file join $sweep $name]
    } -returnCodes error -match glob -result $pattern
}

test table-sweep-committed {the committed shunt and follower tables name the bias corners and hold every supply} -body {
    set result {}
    foreach name {mos_tt mos_ss mos_ff mos_ff.85} {
        set shunt [ketch::table::loadsweep shunt $name]
        set follower [ketch::table::loadsweep follower $name]
        lappend result [file tail [dict get $shunt file]] [dict get $shunt meta corner] [dict get $shunt meta temp] \
            [dict get $shunt keys] [dict get $follower meta corner] [dict get $follower meta temp]
    }
    set result
} -result {shunt.mos_tt.tsv mos_tt 27 {1.14 1.2 1.26} mos_tt 27 shunt.mos_ss.tsv mos_ss 85 {1.14 1.2 1.26} mos_ss 85 shunt.mos_ff.tsv mos_ff -40 {1.14 1.2 1.26} mos_ff -40 shunt.mos_ff.85.tsv mos_ff 85 {1.14 1.2 1.26} mos_ff 85}

foreach {name arguments message} {
    dev     {-shunts -dev sg13_lv_nmos}   {ketch::table build: -dev does not apply to -shunts}
    both    {-shunts -follower}           {ketch::table build: -shunts and -follower build different tables, so give one}
    empty   {-follower -corners {}}       {ketch::table build: -corners is empty}
    notemp  {-shunts -corners mos_sf}     {corner mos_sf has no temperature in the specification: name the table mos_sf.TEMP}
    passive {-shunts -corners res_typ}    {corner res_typ is not a MOS corner}
} {
    test table-sweep-build-$name "a shunt or follower build refused: $name" -body {
        ketch::table build {*}$arguments -dir [file join $scratch refused]
    } -returnCodes error -result $message
}

# the shunt and follower tables at mos_ss, built once for the tests that read them
proc freshsweeps {} {
    set dir [file join $::scratch sweeps]
    if {[info exists ::sweepsbuilt]} {
        return $dir
    }
    file delete -force $dir
    set saved [array get ::env KETCH_BUILD]
    set ::env(KETCH_BUILD) [file join $::scratch build]
    try {
        ketch::table build -shunts -corners mos_ss -dir $dir
        ketch::table build -follower -corners mos_ss -dir $dir
    } finally {
        unset ::env(KETCH_BUILD)
        array set ::env $saved
    }
    set ::sweepsbuilt 1
    return $dir
}

# each device of the cell's size wired on its own, half a table step off the rows
test table-sweep-fresh-shunt {a fresh mos_ss shunt table against operating points of the shunts and the chain at two VDS} -body {
    set dir [freshsweeps]
    set deck [deckhead "shunts at mos_ss" mos_ss]
    append deck "vsupply sup 0 1.14\n"
    set size "w=0.15u l=10u ng=1"
    set names {}
    foreach vds {0.335 0.875} k {1 2} {
        append deck "vn$k n$k 0 $vds\nxn$k n$k sup 0 0 sg13_lv_nmos $size\n"
        append deck "vp$k p$k 0 [expr {1.14 - $vds}]\nxp$k p$k 0 sup sup sg13_lv_pmos $size\n"
        append deck "vc$k c$k 0 [expr {1.14 - $vds}]\n"
        append deck "xc${k}a c$k 0 c${k}1 sup sg13_lv_pmos $size\nxc${k}b c${k}1 0 c${k}2 sup sg13_lv_pmos $size\n"
        append deck "xc${k}c c${k}2 0 c${k}3 sup sg13_lv_pmos $size\nxc${k}d c${k}3 0 sup sup sg13_lv_pmos $size\n"
        lappend names nmos$k pmos$k chain$k
    }
    append deck ".control\nset num_threads=1\nop\n"
    foreach k {1 2} {
        append deck "let nmos$k = -i(vn$k)\nlet pmos$k = i(vp$k)\nlet chain$k = i(vc$k)\n"
    }
    append deck "print [join $names] > shunt.txt\n.endc\n.end\n"
    set values [ketch::spice::values [file join [run shunt.mos_ss $deck shunt.txt] shunt.txt] $names]
    set misses {}
    foreach vds {0.335 0.875} k {1 2} {
        set figures [ketch::table shunt mos_ss -vgs 1.14 -vds $vds -dir $dir]
        lappend misses {*}[boundmisses "VDS $vds" $figures \
            [dict create nmos [dict get $values nmos$k] pmos [dict get $values pmos$k] chain [dict get $values chain$k]] \
            {nmos 0.002 pmos 0.002 chain 0.002}]
    }
    set misses
} -output "*done*" -match glob -result {}

# MN4 at vsb 0.35 and at its gate less the shift with its source at 0 carries the same current
test table-sweep-fresh-follower {a fresh mos_ss follower table against operating points of MN4 with and without its source raised} -body {
    set dir [freshsweeps]
    set figures [ketch::table follower mos_ss -vsb 0.35 -dir $dir]
    set vgs [dict get $figures vgs]
    set deck [deckhead "follower at mos_ss" mos_ss]
    append deck "vs1 s1 0 0.35\nvg1 g1 0 [expr {0.35 + $vgs}]\nvd1 d1 0 0.55\nxm1 d1 g1 s1 0 sg13_lv_nmos w=4u l=0.5u ng=2\n"
    append deck "vg2 g2 0 [expr {$vgs - [dict get $figures shift]}]\nvd2 d2 0 0.2\nxm2 d2 g2 0 0 sg13_lv_nmos w=4u l=0.5u ng=2\n"
    append deck ".control\nset num_threads=1\nop\nlet raised = -i(vd1)\nlet grounded = -i(vd2)\nprint raised grounded > follower.txt\n.endc\n.end\n"
    set values [ketch::spice::values [file join [run follower.mos_ss $deck follower.txt] follower.txt] {raised grounded}]
    boundmisses "vsb 0.35" $values {raised 28e-6 grounded 28e-6} {raised 0.002 grounded 0.002}
} -output "*done*" -match glob -result {}

cleanupTests
