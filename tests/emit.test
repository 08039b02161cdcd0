package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lappend auto_path [file join $root tcl]
package require ketch

set cases [file join $root tests cases]
set work [ketch::rundir test-emit]
file delete -force $work
file mkdir $work

proc readfile {file} {
    set channel [open $file r]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc writefile {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc loadcase {name} {
    ketch::db reset
    ketch::db load [file join $::cases $name]
}

proc emitted {name args} {
    set dir [file join $::work $name]
    file delete -force $dir
    ketch::emit -dir $dir {*}$args
    return $dir
}

# instance lines of one .subckt: ports, and per instance its words
proc subckt {file name} {
    set lines {}
    foreach line [split [readfile $file] \n] {
        if {[string match +* $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set ports {}
    set instances {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [llength $words] && ![string match {\**} $line]} {
            dict set instances [lindex $words 0] [lrange $words 1 end]
        }
    }
    list $ports $instances
}

proc micron {text} {
    if {[regexp {^([0-9.]+)u$} $text -> value]} {
        return $value
    }
    if {[regexp {^([0-9.]+)e-6$} $text -> value]} {
        return $value
    }
    error "size '$text' in neither u nor e-6"
}

# nets, model and sizes of one instance, sizes in um
proc device {words count} {
    set parameters {}
    foreach word [lrange $words $count+1 end] {
        lassign [split $word =] key value
        if {$key in {w l}} {
            set value [micron $value]
        }
        dict set parameters $key $value
    }
    list [lrange $words 0 $count-1] [lindex $words $count] $parameters
}

proc sameparameters {got want} {
    if {[lsort [dict keys $got]] ne [lsort [dict keys $want]]} {
        return 0
    }
    dict for {key value} $want {
        if {abs([dict get $got $key] - $value) > 1e-9} {
            return 0
        }
    }
    return 1
}

# stage-1 netlist

test emit-1.1 {stage 1: ports in the database order} -setup {
    loadcase emit/stage1.dict
} -body {
    set dir [emitted stage1]
    lindex [subckt [file join $dir lna_stage1.spice] lna_stage1] 0
} -result {in n1 n3 pb vdd vss}

test emit-1.2 {stage 1: each device with its nets, model and sizes from the case file} -setup {
    loadcase emit/stage1.dict
} -body {
    set dir [emitted stage1]
    lassign [subckt [file join $dir lna_stage1.spice] lna_stage1] ports instances
    set devices [dict get [readfile [file join $cases emit stage1.dict]] cells lna_stage1 devices]
    set wrong {}
    if {[llength [dict keys $instances]] != [dict size $devices]} {
        lappend wrong "instances [dict keys $instances]"
    }
    dict for {name spec} $devices {
        set model [dict get $spec model]
        if {$model eq "rppd"} {
            set nets [list [dict get $spec p] [dict get $spec n] vss]
            set parameters [dict create w [dict get $spec w] l [dict get $spec l] b [dict get $spec b] m 1]
        } elseif {$model eq "cap_cmim"} {
            set nets [list [dict get $spec p] [dict get $spec n]]
            set parameters [dict create w [dict get $spec w] l [dict get $spec l] m 1]
        } else {
            set nets [list [dict get $spec d] [dict get $spec g] [dict get $spec s] [dict get $spec b]]
            set parameters [dict create w [dict get $spec w] l [dict get $spec l] ng [dict get $spec ng] m 1]
        }
        if {![dict exists $instances X$name]} {
            lappend wrong "X$name missing"
            continue
        }
        lassign [device [dict get $instances X$name] [llength $nets]] gotnets gotmodel gotparameters
        if {$gotnets ne $nets || $gotmodel ne $model || ![sameparameters $gotparameters $parameters]} {
            lappend wrong "X$name: [dict get $instances X$name]"
        }
    }
    list [expr {[dict size $devices] >= 4}] $wrong
} -result {1 {}}

test emit-1.3 {stage 1: no ideal element, only kit subcircuits} -setup {
    loadcase emit/stage1.dict
} -body {
    set dir [emitted stage1]
    lassign [subckt [file join $dir lna_stage1.spice] lna_stage1] ports instances
    set odd {}
    foreach name [dict keys $instances] {
        if {![string match X* $name]} {
            lappend odd $name
        }
    }
    set odd
} -result {}

test emit-1.4 {two runs give the same .sch and .sym bytes} -setup {
    loadcase emit/stage1.dict
} -body {
    set first [emitted twice-a]
    set second [emitted twice-b]
    set texts {}
    foreach file {lna_stage1.sch lna_stage1.sym} {
        dict set texts $file [readfile [file join $second $file]]
    }
    ketch::emit -dir $second
    set same {}
    foreach file {lna_stage1.sch lna_stage1.sym} {
        lappend same [expr {[readfile [file join $first $file]] eq [dict get $texts $file]}] \
            [expr {[readfile [file join $second $file]] eq [dict get $texts $file]}]
    }
    set same
} -result {1 1 1 1}

test emit-1.5 {.sch and .sym: version first, then the generating command, no absolute path} -setup {
    loadcase emit/stage1.dict
} -body {
    set dir [emitted stage1]
    set result {}
    foreach file {lna_stage1.sch lna_stage1.sym} {
        set text [readfile [file join $dir $file]]
        set lines [split $text \n]
        lappend result [string match "v \{xschem version=* file_version=1.2" [lindex $lines 0]] \
            [string match {*ketch::emit*} [lindex $lines 1]] \
            [expr {[string first $::root $text] < 0 && [string first /opt $text] < 0}]
    }
    set result
} -result {1 1 1 1 1 1}

test emit-1.6 {default folder is the build's xschem folder} -setup {
    loadcase emit/stage1.dict
    set ::env(KETCH_BUILD) [file join $work default]
    file delete -force $::env(KETCH_BUILD)
} -body {
    ketch::emit
    file exists [file join $work default xschem lna_stage1.spice]
} -cleanup {
    unset ::env(KETCH_BUILD)
} -result 1

# one ngspice analysis in its own run folder; the values printed for the probes, or none
proc simulate {name lines analysis probes} {
    set run [file join $::work $name]
    file delete -force $run
    file mkdir $run
    file copy [ketch::kitdir libs.tech ngspice .spiceinit] $run
    set prints [lmap probe $probes {set probe "print $probe"}]
    set deck [concat [list "* $name netlist check"] $lines [list ".option threads=1" ".temp 27"] \
        [list .control "set num_threads=1" "set rndseed=1" $analysis] $prints [list .endc .end ""]]
    writefile [file join $run deck.cir] [join $deck \n]
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b deck.cir < /dev/null >& deck.log}]
    cd $here
    set log [readfile [file join $run deck.log]]
    if {$failed || [regexp -nocase -line {^\s*error} $log]} {
        return none
    }
    set values {}
    foreach probe $probes {
        set pattern [regsub -all {[][()\\.*+?^$|{}]} $probe {\\&}]
        if {![regexp -line "^$pattern = (\\S+)\$" $log -> value]} {
            return none
        }
        lappend values $value
    }
    return $values
}

proc operatingpoint {name lines probe} {
    simulate $name $lines op [list $probe]
}

# 1 where a simulated value lies within a share of its hand figure, else both
proc near {value hand share} {
    if {[string is double -strict $value] && abs($value - $hand) <= $share * abs($hand)} {
        return 1
    }
    return "$value against $hand"
}

set models [list ".lib cornerMOSlv.lib mos_tt" ".lib cornerRES.lib res_typ" ".lib cornerCAP.lib cap_typ"]

# M2R takes the design's reference, 3 mA / (32 / 2) = 187.5 uA, and n1 follows pb, so that
# M2 has the VDS of M2R and copies it by the finger ratio: 16 x 187.5 uA = 3.000 mA.
# RF, 4 um by 1 um at res_typ, 27 C: 260 x 4 / (1 + 0.012) + 2 x 35.0007 / 1 = 1027.67 + 70.00
# = 1097.67 ohm, so 0.1 V from n3 to in drives 91.10 uA into n3.
# M1 at VGS = VDS = 0.6 V, with M2 and M2R off: 21.1107 uA/um at L 0.13 um in the mos_tt
# table, times 48 um, is 1.0133 mA drawn from n1.
test emit-1.7 {the stage-1 netlist gives the mirror, RF and M1 currents worked out from the tables} -setup {
    loadcase emit/stage1.dict
} -body {
    set dir [emitted stage1]
    set cell [concat $models [list ".include [file join $dir lna_stage1.spice]" \
        "xdut in n1 n3 pb vdd vss lna_stage1" "vdd vdd 0 1.2" "vss vss 0 0"]]
    lassign [simulate op-mirror [concat $cell [list "vin in 0 0" "vn3 n3 0 0.1" "ib pb 0 187.5u" \
        "en1 n1 0 pb 0 1"]] op {i(en1) i(vn3)}] mirror rf
    set m1 [operatingpoint op-m1 [concat $cell [list "vin in 0 0.6" "vn3 n3 0 0.6" "vpb pb 0 1.2" \
        "vn1 n1 0 0.6"]] i(vn1)]
    list [near $mirror 3.0e-3 0.01] [near $rf -91.10e-6 0.01] [near $m1 -1.0133e-3 0.01]
} -result {1 1 1}

test emit-1.8 {a deck with an error gives no value} -body {
    operatingpoint op-broken [list "xdut in n1 nocell"] v(n1)
} -result none

# other cells

test emit-2.1 {several cells: ports in each database order, directions on the pins} -setup {
    loadcase emit/mix.dict
} -body {
    set dir [emitted mix]
    set sch [readfile [file join $dir emit_mix.sch]]
    set sym [readfile [file join $dir emit_mix.sym]]
    list [lindex [subckt [file join $dir emit_mix.spice] emit_mix] 0] \
        [lindex [subckt [file join $dir emit_pair.spice] emit_pair] 0] \
        [regexp {devices/ipin.sym[^\n]*lab=a\}} $sch] \
        [regexp {devices/opin.sym[^\n]*lab=b\}} $sch] \
        [regexp {devices/iopin.sym[^\n]*lab=vss\}} $sch] \
        [regexp {name=a dir=in\}} $sym] \
        [regexp {name=b dir=out\}} $sym]
} -result {{a b vss} {vdd out in vss} 1 1 1 1 1}

test emit-2.2 {internal net, resistor body on vss, MIM} -setup {
    loadcase emit/mix.dict
} -body {
    set dir [emitted mix]
    lassign [subckt [file join $dir emit_mix.spice] emit_mix] ports instances
    lassign [device [dict get $instances XR1] 3] rnets rmodel rparameters
    lassign [device [dict get $instances XC1] 2] cnets cmodel cparameters
    list $rnets $rmodel [sameparameters $rparameters {w 0.5 l 2.0 b 2 m 1}] \
        $cnets $cmodel [sameparameters $cparameters {w 5.0 l 5.0 m 1}]
} -result {{a mid vss} rppd 1 {mid b} cap_cmim 1}

test emit-2.3 {-cells picks cells} -setup {
    loadcase emit/mix.dict
} -body {
    set dir [emitted pick -cells emit_pair]
    list [file exists [file join $dir emit_pair.spice]] [file exists [file join $dir emit_mix.sch]]
} -result {1 0}

test emit-2.4 {-xschem writes a top page with each cell's symbol, pins in port order} -setup {
    loadcase emit/mix.dict
} -body {
    set dir [file join $work top]
    file delete -force $dir
    ketch::emit -dir $dir -xschem [file join $dir top.sch]
    ketch::emit::xschem [file join $dir top.log] -n -s -o $dir -N top.spice [file join $dir top.sch]
    set lines [split [readfile [file join $dir top.spice]] \n]
    list [lsearch -inline -glob $lines {x1 *}] [lsearch -inline -glob $lines {x2 *}]
} -result {{x1 emit_mix_a emit_mix_b emit_mix_vss emit_mix} {x2 emit_pair_vdd emit_pair_out emit_pair_in emit_pair_vss emit_pair}}

test emit-2.5 {-xschem with a plain name writes into the folder} -setup {
    loadcase emit/mix.dict
} -body {
    set dir [emitted topname -xschem top.sch]
    file exists [file join $dir top.sch]
} -result 1

test emit-2.6 {-xschem in another folder fails before writing} -setup {
    loadcase emit/mix.dict
} -body {
    set dir [file join $work topelsewhere]
    file delete -force $dir
    list [catch {ketch::emit -dir $dir -xschem [file join $work top.sch]} message] $message \
        [glob -nocomplain -directory $dir *.sch]
} -match glob -result {1 {ketch::emit: the top page * must be in *, beside the cell symbols} {}}

# R1 has two bends, which the kit's rppd subcircuit counts as length: with weff = 0.506 um,
# leff = 3 x 2 + 2 x (2 / 1.85 x 0.506 + 0.18) = 7.454 um, and at res_typ
# R1 = 260 x 7.454 / 0.512 + 2 x 35.0007 / 0.5 = 3785.26 + 140.00 = 3925.26 ohm.
# C1 at cap_typ: 1.5 fF/um2 x 25 um2 + 0.04 fF/um x 20 um = 38.3 fF, 4155.48 ohm at 1 GHz.
# in series, Y = (3925.26 + j 4155.48) / 32.676e6 = 120.13 + j 127.17 uS into b.
# a sits at 0 V, so that M1 is off and adds no current at b.
test emit-2.7 {resistor with bends and MIM in series pass the admittance worked out from their sizes} -setup {
    loadcase emit/mix.dict
} -body {
    set dir [emitted mix]
    lassign [simulate ac-mix [concat $models [list ".include [file join $dir emit_mix.spice]" \
        "xdut a b vss emit_mix" "vss vss 0 0" "va a 0 0 ac 1" "vb b 0 0"]] \
        "ac lin 1 1e9 1e9" {real(i(vb)) imag(i(vb))}] conductance susceptance
    list [near $conductance 120.13e-6 0.02] [near $susceptance 127.17e-6 0.02]
} -result {1 1}

# bad databases

test emit-3.1 {a database without cells} -setup {
    loadcase emit/nocells.dict
} -body {
    emitted none
} -returnCodes error -result {design database has no cells}

test emit-3.2 {an unknown model names the device and the model} -setup {
    loadcase emit/badmodel.dict
} -body {
    emitted none
} -returnCodes error -match glob -result {*device M1 has unknown model 'sg13_lv_nfet'*}

test emit-3.3 {a net neither port nor internal net} -setup {
    loadcase emit/badnet.dict
} -body {
    emitted none
} -returnCodes error -match glob -result {*device M2R terminal g is on net 'bias'*}

test emit-3.4 {a garbled device} -setup {
    loadcase emit/garbled.dict
} -body {
    emitted none
} -returnCodes error -match glob -result {*device M2 is not a dict*}

test emit-3.5 {a missing database} -setup {
    ketch::db reset
    set ::env(KETCH_BUILD) [file join $work nodatabase]
    file delete -force $::env(KETCH_BUILD)
} -body {
    ketch::emit -dir [file join $work none]
} -cleanup {
    unset ::env(KETCH_BUILD)
} -returnCodes error -match glob -result {no design database at *}

test emit-3.6 {cells that are no dict} -setup {
    ketch::db reset
    ketch::db set cells {lna_stage1 {ports} x}
} -body {
    emitted none
} -returnCodes error -result {design database: cells is not a dict}

test emit-3.7 {a cell that the database lacks} -setup {
    loadcase emit/stage1.dict
} -body {
    emitted none -cells {lna_stage1 lna_stage2}
} -returnCodes error -result {design database has no cell lna_stage2}

test emit-3.8 {nothing is written when one cell is bad, and the bad cell is the reason} -setup {
    loadcase emit/mix.dict
    ketch::db set cells emit_pair devices MP model nokit_pmos
} -body {
    set dir [file join $work halfbad]
    file delete -force $dir
    list [catch {ketch::emit -dir $dir} message] $message [glob -nocomplain -directory $dir *]
} -result {1 {cell emit_pair: device MP has unknown model 'nokit_pmos' (known: sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim)} {}}

test emit-3.9 {a port that no device uses} -setup {
    loadcase emit/stage1.dict
    ketch::db set cells lna_stage1 ports {in n1 n3 pb vdd vss spare}
} -body {
    emitted none
} -returnCodes error -match glob -result {*port spare connects to no device}

test emit-3.10 {a port listed twice} -setup {
    loadcase emit/stage1.dict
    ketch::db set cells lna_stage1 ports {in n1 n3 pb vdd vss in}
} -body {
    emitted none
} -returnCodes error -match glob -result {*port in is listed twice}

test emit-3.11 {a missing size} -setup {
    loadcase emit/stage1.dict
    ketch::db unset cells lna_stage1 devices M2 l
} -body {
    emitted none
} -returnCodes error -match glob -result {*device M2 (sg13_lv_pmos) has no l}

test emit-3.12 {a resistor body on vss in a cell without vss} -setup {
    loadcase emit/mix.dict
    ketch::db set cells emit_pair ports {vdd out in vsub}
    ketch::db set cells emit_pair devices MN {model sg13_lv_nmos d out g in s vsub b vsub w 2.0 l 0.13 ng 2}
    ketch::db set cells emit_pair devices RB {model rppd p in n out w 1.0 l 1.0 b 0}
} -body {
    emitted none -cells emit_pair
} -returnCodes error -match glob -result {*device RB terminal body is on net 'vss'*}

test emit-3.13 {a resistor body named in the database} -setup {
    loadcase emit/mix.dict
    ketch::db set cells emit_pair devices RB {model rppd p in n out body vdd w 1.0 l 1.0 b 0}
} -body {
    set dir [emitted body -cells emit_pair]
    lassign [subckt [file join $dir emit_pair.spice] emit_pair] ports instances
    lrange [dict get $instances XRB] 0 2
} -result {in out vdd}
ketch::db reset

# limits, one step either side

proc checked {path value} {
    set cell [dict get [readcell] lna_stage1]
    dict set cell {*}$path $value
    ketch::emit::check lna_stage1 $cell
    return ok
}

proc readcell {} {
    dict get [readfile [file join $::cases emit stage1.dict]] cells
}

test emit-4.1 {ng 1 passes} -body {
    checked {devices M1 ng} 1
} -result ok

test emit-4.2 {ng 0 fails} -body {
    checked {devices M1 ng} 0
} -returnCodes error -match glob -result {*M1 ng '0' is not a whole number of at least 1}

test emit-4.3 {ng 2.5 fails} -body {
    checked {devices M1 ng} 2.5
} -returnCodes error -match glob -result {*M1 ng '2.5'*}

test emit-4.4 {bends 0 passes, -1 fails} -body {
    list [checked {devices RF b} 0] [catch {checked {devices RF b} -1} message] $message
} -match glob -result {ok 1 {*RF b '-1' is not a whole number of at least 0}}

test emit-4.5 {m 1 passes} -body {
    checked {devices M2 m} 1
} -result ok

test emit-4.6 {m 2 fails} -body {
    checked {devices M2 m} 2
} -returnCodes error -match glob -result {*M2 has m=2; repeat the device instead}

test emit-4.7 {w above zero passes, zero fails} -body {
    list [checked {devices M1 w} 0.000001] [catch {checked {devices M1 w} 0} message] $message
} -match glob -result {ok 1 {*M1 w '0' is not a size above zero in um}}

test emit-4.8 {w on a 1 pm step passes, finer fails} -body {
    list [checked {devices M1 w} 1.000001] [catch {checked {devices M1 w} 1.0000001} message] $message
} -match glob -result {ok 1 {*M1 w 1.0000001 is finer than 1 pm}}

test emit-4.9 {a size that is no number fails} -body {
    checked {devices M1 l} 0.13u
} -returnCodes error -match glob -result {*M1 l '0.13u' is not a size*}

test emit-4.10 {a missing terminal fails} -body {
    set cell [dict get [readcell] lna_stage1]
    dict unset cell devices M1 b
    ketch::emit::check lna_stage1 $cell
} -returnCodes error -match glob -result {*device M1 (sg13_lv_nmos) has no terminal b}

test emit-4.11 {an unknown direction fails} -body {
    checked {directions} {n1 output}
} -returnCodes error -match glob -result {*port n1 has direction 'output'*}

# netlist check against the database

proc netlistcase {name old new} {
    set cell [ketch::emit::check lna_stage1 [dict get [readcell] lna_stage1]]
    set text [readfile [file join $::work stage1 lna_stage1.spice]]
    if {[string first $old $text] < 0} {
        error "netlist holds no '$old'"
    }
    set file [file join $::work netlists $name.spice]
    file mkdir [file dirname $file]
    writefile $file [string map [list $old $new] $text]
    ketch::emit::compare $cell $file
}

test emit-5.1 {the emitted netlist matches} -setup {
    loadcase emit/stage1.dict
    emitted stage1
} -body {
    expr {[netlistcase same XM1 XM1] == [dict size [dict get [readcell] lna_stage1 devices]]}
} -result 1

test emit-5.2 {ports out of order} -body {
    netlistcase order ".subckt lna_stage1 in n1" ".subckt lna_stage1 n1 in"
} -returnCodes error -match glob -result {*ports are 'n1 in n3 pb vdd vss', not 'in n1 n3 pb vdd vss'}

test emit-5.3 {an ideal resistor} -body {
    netlistcase ideal XRF "R1 in n3 1k\nXRF"
} -returnCodes error -match glob -result {*not a kit device: R1 in n3 1k}

test emit-5.4 {a missing device} -body {
    netlistcase missing "XM2R pb pb" "*XM2R pb pb"
} -returnCodes error -match glob -result {*device M2R is missing}

test emit-5.5 {a size that differs} -body {
    netlistcase size "w=64.0u" "w=64.5u"
} -returnCodes error -match glob -result {*M2 w=64.5u, not 64.0u}

test emit-5.6 {m other than 1} -body {
    netlistcase multiplier "ng=2 m=1" "ng=2 m=2"
} -returnCodes error -match glob -result {*M2R m=2, not 1}

test emit-5.7 {a swapped net} -body {
    netlistcase nets "XM1 n1 in" "XM1 in n1"
} -returnCodes error -match glob -result {*M1 nets are 'in n1 vss vss', not 'n1 in vss vss'}

test emit-5.8 {a garbled word} -body {
    netlistcase garbled "ng=24" "ng=24 \{x"
} -returnCodes error -match glob -result {*unparsed word*}

test emit-5.9 {no .subckt} -body {
    netlistcase nosubckt ".subckt lna_stage1" "**.subckt lna_stage1"
} -returnCodes error -match glob -result {*line outside the subcircuit*}

test emit-5.10 {an unknown instance} -body {
    netlistcase extra XM1 "XM9 n1 in vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1\nXM1"
} -returnCodes error -match glob -result {*instance XM9 is not in the database}

test emit-5.11 {an empty netlist} -body {
    set cell [ketch::emit::check lna_stage1 [dict get [readcell] lna_stage1]]
    set file [file join $::work netlists empty.spice]
    writefile $file ""
    ketch::emit::compare $cell $file
} -returnCodes error -match glob -result {*has no complete .subckt lna_stage1}

# options

test emit-6.1 {an empty bench list is accepted} -setup {
    loadcase emit/stage1.dict
} -body {
    dict keys [ketch::emit -dir [file join $work bench] -bench {}]
} -result lna_stage1

test emit-6.2 {a bench names itself as not written yet} -setup {
    loadcase emit/stage1.dict
} -body {
    ketch::emit -dir [file join $work bench] -bench {ac}
} -returnCodes error -result {ketch::emit: bench ac has no writer yet; only cells are emitted}

test emit-6.3 {an unknown option} -body {
    ketch::emit -out x
} -returnCodes error -match glob -result {ketch::emit: unknown option -out*}

# xschem

test emit-7.1 {package require ketch in xschem batch mode prints the version} -body {
    set home [file join $work xschemhome]
    file delete -force $home
    file mkdir [file join $home .xschem]
    set saved $::env(HOME)
    set ::env(HOME) $home
    try {
        set command "lappend auto_path [list [file join $root tcl]]; puts \"ketch \[package require ketch\]\""
        set output [exec xschem -q -x -r --command $command < /dev/null 2>@1]
    } finally {
        set ::env(HOME) $saved
    }
    regexp -line {^ketch (\S+)$} $output -> version
    set version
} -result $ketch::version

test emit-7.2 {package require ketch through the batch helper} -body {
    set log [file join $work helper.log]
    ketch::emit::xschem $log --command {puts "ketch [package require ketch]"}
    regexp -line -inline {^ketch \S+$} [readfile $log]
} -result [list "ketch $ketch::version"]

proc child {path script} {
    set file [file join $::work child.tcl]
    writefile $file "lappend auto_path [list [file join $::root tcl]]\npackage require ketch\n$script\n"
    set saved $::env(PATH)
    set ::env(PATH) $path
    try {
        set code [catch {exec [info nameofexecutable] $file 2>@1} output options]
    } finally {
        set ::env(PATH) $saved
    }
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    } else {
        set status 0
    }
    list $status [string trim $output]
}

proc pathwithout {program} {
    set kept {}
    foreach dir [split $::env(PATH) :] {
        if {![file executable [file join $dir $program]]} {
            lappend kept $dir
        }
    }
    join $kept :
}

proc fake {name body} {
    set dir [file join $::work fake$name]
    file delete -force $dir
    file mkdir $dir
    writefile [file join $dir xschem] "#!/bin/sh\n$body\n"
    file attributes [file join $dir xschem] -permissions 0755
    return $dir
}

set emitscript {
    ketch::db load [lindex $argv 0]
    if {[catch {ketch::emit -dir [lindex $argv 1]} message]} {
        puts $message
        exit 3
    }
}

proc emitchild {path dir {fresh 1}} {
    if {$fresh} {
        file delete -force $dir
    }
    child $path [string map [list {[lindex $argv 0]} [list [file join $::cases emit stage1.dict]] \
        {[lindex $argv 1]} [list $dir]] $::emitscript]
}

test emit-7.3 {without xschem on PATH, emit fails and says so} -body {
    set dir [file join $work noxschem]
    lassign [emitchild [pathwithout xschem] $dir] status output
    list $status [string match {emit: netlist of cell lna_stage1: xschem not found on PATH*} $output] \
        [file exists [file join $dir lna_stage1.spice]]
} -result {3 1 0}

test emit-7.4 {an xschem that exits 1 fails emit, naming the cell and the log} -body {
    set dir [file join $work xschemfails]
    lassign [emitchild [fake exit "exit 1"]:[pathwithout xschem] $dir] status output
    list $status [string match "emit: netlist of cell lna_stage1: xschem failed (exit 1), log *lna_stage1.xschem.log" $output]
} -result {3 1}

test emit-7.5 {an xschem that writes no netlist fails emit} -body {
    set dir [file join $work xschemsilent]
    lassign [emitchild [fake silent "exit 0"]:[pathwithout xschem] $dir] status output
    list $status [string match "emit: xschem wrote no netlist for cell lna_stage1, log *" $output]
} -result {3 1}

test emit-7.6 {a stale netlist does not pass for a new one} -body {
    set dir [file join $work xschemstale]
    set first [emitchild $::env(PATH) $dir]
    lassign [emitchild [fake stale "exit 0"]:[pathwithout xschem] $dir 0] status output
    list $first [file exists [file join $dir lna_stage1.sch]] $status [string match "emit: xschem wrote no netlist*" $output]
} -match glob -result {{0 {emit: lna_stage1 -> *}} 1 3 1}

test emit-7.7 {an xschem that misses a symbol fails emit though it exits 0} -body {
    set dir [file join $work xschemnosymbol]
    lassign [emitchild [fake nosymbol "echo 'l_s_d(): Symbol not found: sg13g2_pr/sg13_lv_nmos.sym'"]:[pathwithout xschem] $dir] status output
    list $status [string match "emit: netlist of cell lna_stage1: xschem found no symbol sg13g2_pr/sg13_lv_nmos.sym, log *" $output]
} -result {3 1}

# drawing

proc attributes {text} {
    set result {}
    foreach {whole key value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)=(\S*)} $text] {
        dict set result $key $value
    }
    return $result
}

# instances with their pins, body and text boxes, and the wires, read back from a .sch
proc drawing {file} {
    set instances {}
    set wires {}
    foreach line [split [readfile $file] \n] {
        switch -- [string index $line 0] {
            C {
                if {[catch {lassign $line kind symbol x y rot flip text}] || ![string is double -strict $x]
                        || ![string is double -strict $y] || $rot ni {0 1 2 3} || $flip ni {0 1}} {
                    error "$file: unparsed instance line: $line"
                }
                set attributes [attributes $text]
                if {![dict exists $attributes name]} {
                    error "$file: instance without a name: $line"
                }
                set geometry [ketch::emit::geometry $symbol $x $y $rot $flip $attributes]
                dict set instances [dict get $attributes name] [dict merge $geometry [dict create attributes $attributes]]
            }
            N {
                if {[catch {lrange $line 1 4} wire] || [llength $wire] != 4} {
                    error "$file: unparsed wire line: $line"
                }
                foreach value $wire {
                    if {![string is double -strict $value]} {
                        error "$file: unparsed wire line: $line"
                    }
                }
                lappend wires $wire
            }
        }
    }
    if {![dict size $instances]} {
        error "$file holds no instance"
    }
    list $instances $wires
}

# texts on texts or bodies of other instances, and bodies on bodies
proc crowding {file} {
    lassign [drawing $file] instances wires
    set clashes {}
    set names [dict keys $instances]
    foreach a $names {
        foreach b $names {
            if {$a eq $b} {
                continue
            }
            set body [dict get $instances $b body]
            foreach entry [dict get $instances $a texts] {
                lassign $entry text box
                if {[llength $body] && [ketch::emit::overlap $box $body]} {
                    lappend clashes "$a '$text' on the body of $b"
                }
                if {[string compare $a $b] < 0} {
                    foreach other [dict get $instances $b texts] {
                        if {[ketch::emit::overlap $box [lindex $other 1]]} {
                            lappend clashes "$a '$text' on $b '[lindex $other 0]'"
                        }
                    }
                }
            }
            if {[string compare $a $b] < 0 && [llength $body] && [llength [dict get $instances $a body]]
                    && [ketch::emit::overlap $body [dict get $instances $a body]]} {
                lappend clashes "the body of $a on the body of $b"
            }
        }
    }
    lsort -unique $clashes
}

# wires through a text, or through the inside of a body
proc crossings {file} {
    lassign [drawing $file] instances wires
    set found {}
    foreach wire $wires {
        lassign $wire x1 y1 x2 y2
        set line [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
        dict for {name instance} $instances {
            foreach entry [dict get $instance texts] {
                if {[ketch::emit::overlap $line [lindex $entry 1]]} {
                    lappend found "wire $wire through $name '[lindex $entry 0]'"
                }
            }
            set body [dict get $instance body]
            if {[llength $body]} {
                lassign $body a1 b1 a2 b2
                lassign $line c1 d1 c2 d2
                if {$c1 < $a2 && $c2 > $a1 && $d1 < $b2 && $d2 > $b1
                        || ($c1 == $c2 && $c1 > $a1 && $c1 < $a2 && $d1 < $b2 && $d2 > $b1)
                        || ($d1 == $d2 && $d1 > $b1 && $d1 < $b2 && $c1 < $a2 && $c2 > $a1)} {
                    lappend found "wire $wire through the body of $name"
                }
            }
        }
    }
    lsort -unique $found
}

proc representative {name} {
    upvar parents parents
    while {$parents($name) ne $name} {
        set name $parents($name)
    }
    return $name
}

proc unite {a b} {
    upvar parents parents
    set parents([representative $a]) [representative $b]
}

proc onwire {x y wire} {
    lassign $wire x1 y1 x2 y2
    expr {$x >= min($x1, $x2) && $x <= max($x1, $x2) && $y >= min($y1, $y2) && $y <= max($y1, $y2)
          && ($x1 == $x2 || $y1 == $y2)}
}

# groups of pins ("M1 G", or "port in") that wires alone join, labels left out
proc joined {file groups} {
    lassign [drawing $file] instances wires
    array set parents {}
    foreach wire $wires {
        lassign $wire x1 y1 x2 y2
        foreach point [list "$x1 $y1" "$x2 $y2"] {
            if {![info exists parents($point)]} {
                set parents($point) $point
            }
        }
        unite "$x1 $y1" "$x2 $y2"
    }
    foreach wire $wires {
        foreach point [array names parents] {
            if {[onwire {*}$point $wire]} {
                unite $point "[lindex $wire 0] [lindex $wire 1]"
            }
        }
    }
    set result {}
    foreach group $groups {
        set roots {}
        foreach member $group {
            lassign $member name pin
            if {$name eq "port"} {
                set found ""
                dict for {instance entry} $instances {
                    if {[dict exists $entry attributes lab] && [dict get $entry attributes lab] eq $pin
                            && [string match p* $instance]} {
                        set found $instance
                    }
                }
                set name $found
                set pin p
            }
            if {![dict exists $instances $name pins $pin]} {
                lappend roots "no $member"
                continue
            }
            lassign [dict get $instances $name pins $pin] x y
            set touched ""
            foreach wire $wires {
                if {[onwire $x $y $wire]} {
                    set touched [representative "[lindex $wire 0] [lindex $wire 1]"]
                    break
                }
            }
            lappend roots [expr {$touched eq "" ? "$member unwired" : $touched}]
        }
        lappend result [expr {[llength [lsort -unique $roots]] == 1 && ![string match *unwired* $roots]
                              && ![string match "no *" $roots] ? 1 : $roots}]
    }
    return $result
}

set signalpath {{{port in} {M1 G} {RF P} {CC c0}} {{M1 D} {M2 D} {port n1}} {{RF M} {port n3}} {{M2R G} {M2R D}}}

# a stage-1 cell as ketch::core::cell makes it, from the sizes of the committed view
proc corecell {reuse} {
    set options [ketch::core::options {}]
    set figures [dict create w1 104.0 l1 0.13 ng1 52 w2 64.0 l2 0.13 ng2 32 ng2r 2 rf_length 1.67 reuse $reuse \
        cc_side 29.41 rb_length 19.42]
    ketch::db reset
    ketch::db set cells lna_stage1 [ketch::core::cell $options $figures]
}

set view [file join $root xschem lna_stage1.sch]

test emit-8.1 {committed stage-1 view: no text on another text or on a body, no body on a body} -body {
    crowding $view
} -result {}

test emit-8.2 {committed stage-1 view: no wire through a text or a body} -body {
    crossings $view
} -result {}

test emit-8.3 {committed stage-1 view: wires join in to M1, RF and CC, the drains to n1, RF to n3, M2R's gate to its drain} -body {
    joined $view $signalpath
} -result {1 1 1 1}

test emit-8.4 {a cell from ketch::core::cell with current reuse: wired signal path, nothing crowded} -setup {
    corecell 1
} -body {
    set dir [emitted core-reuse]
    set file [file join $dir lna_stage1.sch]
    list [joined $file $signalpath] [crowding $file] [crossings $file]
} -result {{1 1 1 1} {} {}}

test emit-8.5 {a cell from ketch::core::cell without current reuse: wired signal path, nothing crowded} -setup {
    corecell 0
} -body {
    set dir [emitted core-plain]
    set file [file join $dir lna_stage1.sch]
    list [joined $file {{{port in} {M1 G} {RF P}} {{M1 D} {M2 D} {port n1}} {{RF M} {port n3}}}] \
        [crowding $file] [crossings $file]
} -result {{1 1 1} {} {}}

test emit-8.6 {cells without placement hints emit in rows, with nothing crowded} -body {
    set result {}
    foreach {case cells} {stage1 lna_stage1 mix {emit_mix emit_pair}} {
        loadcase emit/$case.dict
        set dir [emitted hintless-$case]
        foreach cell $cells {
            set file [file join $dir $cell.sch]
            lappend result [file exists [file join $dir $cell.spice]] [crowding $file] [crossings $file]
        }
    }
    set result
} -result {1 {} {} 1 {} {} 1 {} {}}

test emit-8.7 {the placed cell gives the same bytes twice} -setup {
    corecell 1
} -body {
    set first [readfile [file join [emitted twice-core-a] lna_stage1.sch]]
    set second [readfile [file join [emitted twice-core-b] lna_stage1.sch]]
    expr {$first eq $second}
} -result 1

test emit-8.8 {a view with a label moved onto a device text is found crowded} -body {
    set text [readfile $view]
    if {![regexp -line {^C \{sg13g2_pr/sg13_lv_nmos.sym\} (\S+) (\S+) .*name=M1 } $text -> x y]} {
        error "no M1 in $view"
    }
    set file [file join $work crowded.sch]
    writefile $file "$text\nC {devices/lab_pin.sym} [expr {$x + 40}] [expr {$y - 20}] 0 1 {name=l99 sig_type=std_logic lab=vss}\n"
    crowding $file
} -match glob -result {*{M1 'w=104.0u' on l99 'vss'}*}

test emit-8.9 {a wire through a body is found} -body {
    set text [readfile $view]
    regexp -line {^C \{sg13g2_pr/sg13_lv_nmos.sym\} (\S+) (\S+) .*name=M1 } $text -> x y
    set file [file join $work crossed.sch]
    writefile $file "$text\nN [expr {$x - 40}] $y [expr {$x + 10}] $y {lab=in}\n"
    lsearch -all -inline [crossings $file] "*body of M1"
} -match glob -result {{wire * through the body of M1}}

test emit-8.10 {a label alone does not join a pin to the path} -body {
    set text [readfile $view]
    set file [file join $work unwired.sch]
    writefile $file [join [lsearch -all -inline -not -regexp [split $text \n] {^N .*lab=n3\}}] \n]
    joined $file {{{RF M} {port n3}}}
} -match glob -result {{*unwired*}}

test emit-8.11 {a missing view, or a garbled line, cannot be checked} -body {
    set file [file join $work garbled.sch]
    writefile $file "C {sg13g2_pr/sg13_lv_nmos.sym} x 0 0 0 {name=M1}\n"
    list [catch {crowding [file join $work none.sch]}] [catch {crowding $file} message] $message
} -match glob -result {1 1 {*unparsed instance line*}}

# xschem's own boxes hold the pin squares and the empty voltage texts of its stock
# symbols as well, which the model leaves out, so 6 units are allowed on each side
test emit-8.12 {the text model holds every instance box that xschem computes for the committed view} -body {
    set script [file join $work boxes.tcl]
    writefile $script {
        for {set i 0} {$i < [xschem get instances]} {incr i} {
            set name [xschem getprop instance $i name]
            puts "box $name [lrange [lindex [split [xschem instance_bbox $name] \n] 0] 1 4]"
        }
    }
    set log [file join $work boxes.log]
    ketch::emit::xschem $log --command [list source $script] $view
    lassign [drawing $view] instances
    set counted 0
    set outside {}
    foreach line [split [readfile $log] \n] {
        if {![regexp {^box (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> name x1 y1 x2 y2]} {
            continue
        }
        incr counted
        set entry [dict get $instances $name]
        set box [dict get $entry body]
        dict for {pin point} [dict get $entry pins] {
            set box [ketch::emit::cover $box [concat $point $point]]
        }
        foreach text [dict get $entry texts] {
            set box [ketch::emit::cover $box [lindex $text 1]]
        }
        lassign $box a1 b1 a2 b2
        if {$x1 < $a1 - 6 || $y1 < $b1 - 6 || $x2 > $a2 + 6 || $y2 > $b2 + 6} {
            lappend outside "$name xschem {$x1 $y1 $x2 $y2} model {$box}"
        }
    }
    list [expr {$counted == [dict size $instances]}] $outside
} -result {1 {}}

# placement hint

test emit-9.1 {a spot for every device and port is required} -body {
    set cell [dict get [readcell] lna_stage1]
    dict set cell place {M1 {1 1} M2 {1 0} M2R {2 0} in {0 1} n1 {3 1} n3 {3 2} pb {0 0} vdd {1 -1} vss {1 2}}
    ketch::emit::check lna_stage1 $cell
} -returnCodes error -match glob -result {*place has no spot for RF}

test emit-9.2 {a spot for something that is neither device nor port} -body {
    set cell [dict get [readcell] lna_stage1]
    dict set cell place {M9 {1 1}}
    ketch::emit::check lna_stage1 $cell
} -returnCodes error -match glob -result {*place names M9, which is neither a device nor a port}

test emit-9.3 {a turn of 4 or a flip of 2 fails, 3 and 1 pass} -body {
    set cell [dict get [readcell] lna_stage1]
    dict set cell place {M1 {1 1} M2 {1 0} M2R {2 0} RF {0 2 3 1} in {0 1} n1 {3 1} n3 {3 2} pb {0 0} vdd {1 -1} vss {1 2}}
    set passed [dict size [dict get [ketch::emit::check lna_stage1 $cell] place]]
    dict set cell place RF {0 2 4 0}
    lappend passed [catch {ketch::emit::check lna_stage1 $cell} message] $message
    dict set cell place RF {0 2 0 2}
    lappend passed [catch {ketch::emit::check lna_stage1 $cell} message] $message
} -match glob -result {10 1 {*RF turns by '4'*} 1 {*flips by '2'*}}

test emit-9.4 {a spot that is no pair of numbers} -body {
    set cell [dict get [readcell] lna_stage1]
    dict set cell place M1 {left 1}
    ketch::emit::check lna_stage1 $cell
} -returnCodes error -match glob -result {*place of M1 is 'left 1', not numbers}

test emit-9.5 {wires on an unknown net, or joining a device the net misses} -body {
    set cell [dict get [readcell] lna_stage1]
    dict set cell wires {in bias}
    lappend result [catch {ketch::emit::check lna_stage1 $cell} message] $message
    dict set cell wires {{n1 M2R}}
    lappend result [catch {ketch::emit::check lna_stage1 $cell} message] $message
} -match glob -result {1 {*wires names 'bias'*} 1 {*wires joins M2R to n1, which M2R does not touch}}

test emit-9.6 {two devices on one spot are refused before a file is written} -setup {
    loadcase emit/stage1.dict
    ketch::db set cells lna_stage1 place {M1 {1 1} M2 {1 1} M2R {2 0} RF {3 1} in {0 1} n1 {4 1} n3 {4 2} pb {0 0} vdd {1 -1} vss {1 2}}
} -body {
    set dir [file join $work stacked]
    file delete -force $dir
    list [catch {ketch::emit -dir $dir} message] $message [glob -nocomplain -directory $dir *]
} -result {1 {cell lna_stage1: M1 and M2 overlap at their spots} {}}

test emit-9.7 {a wire that joins only some pins of a net leaves the rest to labels, and the netlist still matches} -setup {
    corecell 1
    ketch::db set cells lna_stage1 wires {{in M1 RF} n1 n3 {pb M2R} g2}
} -body {
    set dir [emitted partial]
    set file [file join $dir lna_stage1.sch]
    lassign [joined $file {{{M1 G} {RF P}} {{CC c0} {M1 G}}}] together apart
    list $together [expr {$apart ne "1"}] [crowding $file] [crossings $file]
} -result {1 1 {} {}}

# hand figure of the kit's rppd expression: 70e-6 / 1e-6 + 260 * 1.67e-6 / 1.006e-6 = 70 + 431.61 ohm
test emit-10.1 {a symbol value given as expr_eng is worked out from the instance} -body {
    list [ketch::emit::engineering sg13g2_pr/rppd.sym {w 1.0e-6 l 1.67e-6 b 0 m 1}] \
        [ketch::emit::engineering sg13g2_pr/rppd.sym {w 0.5e-6 l 19.42e-6 b 0 m 1}] \
        [ketch::emit::engineering sg13g2_pr/sg13_lv_nmos.sym {w 1u l 0.13u ng 1 m 1}]
} -result {501.6 10.12k {}}

test emit-10.2 {a value that needs an attribute the instance lacks fails} -body {
    ketch::emit::engineering sg13g2_pr/rppd.sym {w 1.0e-6 l 1.67e-6 m 1}
} -returnCodes error -result {kit symbol sg13g2_pr/rppd.sym: its value needs b, which the instance lacks}

# picks of a greatest or least

test emit-11.1 {inout pins fill the shorter side of a symbol, whichever side is longer, and the left on a tie} -body {
    lmap directions {{a in b in c inout} {a out b out c inout} {a in b out c inout}} {
        ketch::emit::sides [dict create directions $directions]
    }
} -result {{{a b} c} {c {a b}} {{a c} b}}

test emit-11.2 {a symbol is as tall as its longer side, left or right} -body {
    lmap directions {{a in b in c in d out} {a in b out c out d out}} {
        lrange [ketch::emit::placement [dict create directions $directions]] 1 2
    }
} -result {{-40 40} {-40 40}}

test emit-11.3 {the room for a text is its longest line, first or last} -body {
    list [ketch::emit::textsize "a\nmmmm" 1.0] [ketch::emit::textsize "mmmm\na" 1.0]
} -result {{200.0 122.0} {200.0 122.0}}

# items on column 0 reach 10 left and 5 right, or 3 left and 20 right, in either order
test emit-11.4 {a column is as wide as the widest reach of its items on each side, in either order} -body {
    lmap extents {{-1 2 2 0 10 5 0 3 20 1 4 4} {-1 2 2 0 3 20 0 10 5 1 4 4}} {
        ketch::emit::axes $extents 10
    }
} -result {{-1 0.0 0 22.0 1 56.0} {-1 0.0 0 22.0 1 56.0}}

# 1.5 lies between the axes of 1 and 2: 34 + 0.5 x (60 - 34) = 47
test emit-11.5 {a spot between columns is placed between the nearest column on each side, in either key order} -body {
    list [ketch::emit::axis {0 0.0 1 34.0 2 60.0 3 100.0} 1.5] [ketch::emit::axis {3 100.0 2 60.0 1 34.0 0 0.0} 1.5]
} -result {47.0 47.0}

# the device columns span 1 to 3, so the middle is 2 whether they are listed rising or falling
test emit-11.6 {a port faces away from the middle of the device columns, columns listed rising or falling} -body {
    set result {}
    foreach {columns spot} {{3 2 1 2} 2.2 {3 2 1 2} 1.8 {1 2 3 2} 2.2 {1 2 3 2} 1.8} {
        set cell [dict get [readcell] lna_stage1]
        set place {}
        foreach device {M1 M2 M2R RF} column $columns row {1 0 -1 2} {
            dict set place $device [list $column $row]
        }
        dict set place pb [list $spot 3]
        foreach port {in n1 n3 vdd vss} row {0 1 2 4 5} {
            dict set place $port [list 0 $row]
        }
        dict set cell place $place
        lappend result [lindex [dict get [ketch::emit::items [ketch::emit::check lna_stage1 $cell]] pb spot] 3]
    }
    set result
} -result {0 1 0 1}

test emit-11.7 {a cover holds both boxes, given in either order and with corners in either order} -body {
    list [ketch::emit::cover {} {5 6 1 2}] [ketch::emit::cover {0 0 2 2} {3 -1 1 1}] \
        [ketch::emit::cover {0 0 2 2} {1 1 3 -1}] [ketch::emit::cover {-1 -1 3 1} {0 0 2 2}]
} -result {{1 2 5 6} {0 -1 3 2} {0 -1 3 2} {-1 -1 3 2}}

# a quarter turn takes the corner 4 2 to -2 4, so x runs from 10 - 2 to 10 and y from 20 to 20 + 4
test emit-11.8 {a turned box is ordered low corner first for every turn} -body {
    lmap turn {0 1 2 3} {
        ketch::emit::turnbox {0 0 4 2} 10 20 $turn 0
    }
} -result {{10 20 14 22} {8 20 10 24} {6 18 10 20} {10 16 12 20}}

cleanupTests
