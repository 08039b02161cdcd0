namespace eval ketch::layout {
    # magic layers of each model that the layout draws
    variable models {
        sg13_lv_nmos {kind mos diff ndiff contact ndc tap psd tapcontact psc well {}}
        sg13_lv_pmos {kind mos diff pdiff contact pdc tap nsd tapcontact nsc well nwell}
        rppd {kind resistor}
        cap_cmim {kind cap}
    }

    # routing sizes in um; rails, drain straps and the drain bar carry the stage current
    variable sizes {
        grid 0.005
        rail 3.0
        railgap 0.5
        railend 1.0
        tap 1.0
        tapend 0.6
        tapinset 0.07
        wellend 0.2
        wellgap 0.41
        arm 0.3
        armpitch 1.2
        padgap 0.2
        viainset 0.05
        via 0.2
        drainvia 0.36
        viaend 0.005
        endcap 0.045
        overlap 0.1
        bar 3.0
        bargap 0.6
        trunk 0.5
        trunkgap 0.5
        extblock 0.18
        column 1.0
        tab 0.6
        platein 1.0
        bus 1.0
        businset 0.5
        busohm 0.5
        ring 0.6
        ringgap 0.8
        headcuts {4 4}
        headgap 0.3
        stackcuts {8 4}
        platecuts 10
        arraygap 0.3
    }

    # ohms per square at the typical corner, as the kit's Magic extraction rules give them
    variable sheets {
        metal1 0.110
        metal2 0.088
        metal3 0.088
        metal4 0.088
        metal5 0.088
        metal6 0.018
    }
}

proc ketch::layout::size {name} {
    variable sizes
    dict get $sizes $name
}

# rounds as Magic does, by multiplying out to its 5 nm grid
proc ketch::layout::snap {value} {
    set steps [expr {round(1.0 / [size grid])}]
    expr {round($value * $steps) / double($steps)}
}

proc ketch::layout::inmagic {} {
    expr {[namespace exists ::magic] && [info commands ::magic::tech] ne ""}
}

proc ketch::layout {args} {
    if {![ketch::layout::inmagic]} {
        return [ketch::layout::run {*}$args]
    }
    if {[info commands ::sg13g2::sg13_lv_nmos_draw] eq ""} {
        error "ketch::layout: the kit's device generators are not loaded (start Magic with -rcfile [ketch::kitdir libs.tech magic ihp-sg13g2.magicrc])"
    }
    set cells $args
    if {![llength $cells]} {
        set cells [dict keys [ketch::db get cells]]
    }
    set dir [ketch::build mag]
    file mkdir $dir
    set files {}
    foreach name $cells {
        lappend files [ketch::layout::cell $name $dir]
    }
    return $files
}

# tclsh: Magic in batch on layout/lna.tcl, with the database saved beside its log

proc ketch::layout::run {args} {
    set program magic
    if {[info exists ::env(MAGIC)] && $::env(MAGIC) ne ""} {
        set program $::env(MAGIC)
    }
    # auto_execok keeps what it found under an earlier PATH
    unset -nocomplain ::auto_execs($program)
    if {[auto_execok $program] eq ""} {
        error "ketch::layout: $program is not on PATH ($::env(PATH)); the layout is drawn in Magic"
    }
    set rc [ketch::kitdir libs.tech magic ihp-sg13g2.magicrc]
    set script [ketch::path layout lna.tcl]
    set cells $args
    if {![llength $cells]} {
        set cells [dict keys [ketch::db get cells]]
    }
    foreach name $cells {
        ketch::db get cells $name
    }

    set work [ketch::rundir layout]
    file mkdir $work
    set database [ketch::db save [file join $work lna.dict]]
    set log [file join $work magic.log]
    set saved [array get ::env KETCH_*]
    set ::env(KETCH_DB) [file normalize $database]
    set ::env(KETCH_BUILD) [file normalize [ketch::build]]
    set ::env(KETCH_CELLS) $cells
    try {
        set failed [catch {exec {*}[auto_execok $program] -dnull -noconsole -rcfile $rc $script < /dev/null >& $log} message]
    } finally {
        foreach name {KETCH_DB KETCH_BUILD KETCH_CELLS} {
            unset -nocomplain ::env($name)
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            }
        }
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^ketch layout error: (.*)$} $text -> why]} {
        error "$why (log $log)"
    }
    if {$failed} {
        error "ketch::layout: Magic failed ($message), log $log"
    }
    if {![regexp -line {^ketch layout done$} $text]} {
        error "ketch::layout: Magic stopped before the end, log $log"
    }
    set files {}
    foreach name $cells {
        set file [ketch::build mag $name.mag]
        if {![file exists $file]} {
            error "ketch::layout: Magic wrote no $file, log $log"
        }
        lappend files $file
    }
    return $files
}

# database checks

proc ketch::layout::model {name device} {
    variable models
    if {![dict exists $device model]} {
        error "ketch::layout: device $name has no model"
    }
    set model [dict get $device model]
    if {![dict exists $models $model]} {
        error "ketch::layout: device $name has model $model, which the layout does not draw (it draws [join [dict keys $models] {, }])"
    }
    return [dict get $models $model]
}

proc ketch::layout::number {name device key} {
    if {![dict exists $device $key]} {
        error "ketch::layout: device $name has no $key"
    }
    set value [dict get $device $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "ketch::layout: device $name has $key '$value', not a positive number"
    }
    return $value
}

proc ketch::layout::terminals {name device keys} {
    foreach key $keys {
        if {![dict exists $device $key] || [dict get $device $key] eq ""} {
            error "ketch::layout: device $name has no net on terminal $key"
        }
    }
}

# the generators draw a size about its centre, so it lands on a 10 nm step
proc ketch::layout::centred {name device key} {
    set value [number $name $device $key]
    set drawn [expr {2 * [snap [expr {$value / 2.0}]]}]
    if {abs($drawn - $value) > 0.005 * $value} {
        error "ketch::layout: device $name has $key $value um, which Magic's generator draws as [format %g $drawn] um"
    }
    return $value
}

# one row: transistors of one model, length, finger width, source and body,
# in units of two fingers (source, drain, source) with a dummy finger at each end
proc ketch::layout::row {cell names devices} {
    if {![llength $names]} {
        error "ketch::layout: $cell has an empty row"
    }
    set first [lindex $names 0]
    set units {}
    foreach name $names {
        if {![dict exists $devices $name]} {
            error "ketch::layout: $cell row {$names} names $name, which is no device of $cell"
        }
        set device [dict get $devices $name]
        if {[dict get [model $name $device] kind] ne "mos"} {
            error "ketch::layout: $cell row {$names} holds $name, which is no transistor"
        }
        terminals $name $device {d g s b}
        set w [number $name $device w]
        set l [centred $name $device l]
        set ng [number $name $device ng]
        if {![string is integer -strict $ng] || $ng % 2} {
            error "ketch::layout: device $name has ng $ng; a row takes units of two fingers, so ng must be even"
        }
        set wf [expr {2 * [snap [expr {double($w) / $ng / 2.0}]]}]
        if {$wf < 0.15 || abs($wf * $ng - $w) > 0.005 * $w} {
            error "ketch::layout: device $name has fingers of [format %g [expr {double($w) / $ng}]] um, which Magic's generator draws as [format %g $wf] um (at least 0.15 um)"
        }
        if {[dict get $device s] ne [dict get $device b]} {
            error "ketch::layout: device $name has source [dict get $device s] and body [dict get $device b]; the layout taps each row to its source"
        }
        set shape [list model [dict get $device model] l [format %g $l] wf [format %g $wf] s [dict get $device s]]
        if {$name eq $first} {
            set common $shape
        } elseif {$shape ne $common} {
            error "ketch::layout: $cell row {$names} mixes $first ($common) and $name ($shape); a row shares model, l, finger width and source"
        }
        dict set units $name [expr {$ng / 2}]
    }

    # the device with most units fills the row, the first listed of equals, and the others
    # sit in its middle, most units first
    set order [lsort -decreasing -integer -index 1 [lmap name $names {list $name [dict get $units $name]}]]
    lassign [lindex $order 0] main count
    set middle {}
    foreach pair [lrange $order 1 end] {
        lassign $pair name n
        lappend middle {*}[lrepeat $n $name]
    }
    set half [expr {$count / 2}]
    set sequence [concat [lrepeat $half $main] $middle [lrepeat [expr {$count - $half}] $main]]

    set gates {}
    set drains {}
    set gatenets {}
    foreach name $sequence {
        set gate [dict get $devices $name g]
        lappend gates $gate
        lappend drains [dict get $devices $name d]
        if {$gate ni $gatenets} {
            lappend gatenets $gate
        }
    }
    foreach name $names {
        set drain [dict get $devices $name d]
        if {$drain in $gatenets && $drain ne [dict get $devices $name g]} {
            error "ketch::layout: device $name drains onto $drain, a gate of another device in its row; the layout joins a drain only to its own gate"
        }
        if {$drain eq [dict get $devices $name s]} {
            error "ketch::layout: device $name has drain and source on $drain"
        }
    }
    return [dict merge $common [dict create names $names sequence $sequence gates $gates drains $drains gatenets $gatenets]]
}

proc ketch::layout::passive {name device kind} {
    terminals $name $device {p n}
    set w [centred $name $device w]
    set l [centred $name $device l]
    set result [dict create name $name kind $kind model [dict get $device model] w $w l $l p [dict get $device p] n [dict get $device n]]
    if {$kind eq "resistor"} {
        set bends 0
        if {[dict exists $device b]} {
            set bends [dict get $device b]
        }
        if {![string is integer -strict $bends] || $bends < 0} {
            error "ketch::layout: device $name has b '$bends', not a count of bends"
        }
        if {$bends != 0} {
            error "ketch::layout: device $name has $bends bends; the layout draws straight resistors only"
        }
    }
    return $result
}

# magic helpers, in um
# Magic's commands are called bare, as Magic 8.3 fails them under a :: prefix;
# so no proc of this namespace may take the name of one (box, paint, label, select)

proc ketch::layout::setbox {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc ketch::layout::fill {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc ketch::layout::extent {layers {window {}}} {
    if {$window eq ""} {
        select top cell
        set window [box values]
    }
    select clear
    setbox {*}$window
    select area $layers
    set found [select bbox]
    select clear
    if {[llength $found] != 4} {
        error "ketch::layout: no $layers in [cellname list self] within $window"
    }
    return $found
}

proc ketch::layout::newcell {name} {
    if {[cellname list exists $name]} {
        error "ketch::layout: cell $name is already in this Magic session"
    }
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc ketch::layout::place {cell x y} {
    getcell $cell child 0 0 parent [snap $x]um [snap $y]um
    select clear
}

proc ketch::layout::shift {rect x y} {
    lassign $rect x1 y1 x2 y2
    list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
}

proc ketch::layout::centre {rect} {
    lassign $rect x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# generator cells

# a row is one generator call with every finger, gates contacted on one side only
proc ketch::layout::drawrow {name row gateside} {
    variable models
    set model [dict get $row model]
    set layers [dict get $models $model]
    set fingers [expr {2 * [llength [dict get $row sequence]] + 2}]
    newcell $name
    set parameters [dict merge [::sg13g2::${model}_defaults] [dict create \
        w [dict get $row wf] l [dict get $row l] nf $fingers m 1 \
        guard 0 gate_ring 0 conn_gates 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0 \
        topc [expr {$gateside eq "above"}] botc [expr {$gateside eq "below"}]]]
    set parameters [::sg13g2::${model}_check $parameters]
    ::sg13g2::${model}_draw $parameters
    save $name

    set contact [dict get $layers contact]
    lassign [extent $contact] cx1 cy1 cx2 cy2
    set surround [dict get $::sg13g2::ruleset diff_surround]
    if {$cy2 - $cy1 < [size drainvia]} {
        error "ketch::layout: fingers of $name are [dict get $row wf] um wide; the drain vias and their metal need [format %g [expr {[size drainvia] + 2 * $surround}]] um"
    }
    lassign [extent [dict get $layers diff],$contact] - dy1 - dy2
    lassign [extent pc] px1 py1 px2 py2
    set rules $::sg13g2::ruleset
    set cut [dict get $rules contact_size]
    set pitch [expr {($cx2 - $cx1 - $cut) / $fingers}]
    set x0 [expr {$cx1 + $cut / 2.0}]

    # half width of the metal over a gate contact
    set middle [expr {$x0 + $pitch / 2.0}]
    lassign [extent m1 [list [expr {$middle - $pitch / 2.0}] $py1 [expr {$middle + $pitch / 2.0}] $py2]] mx1 - mx2 -
    set padhalf [expr {max($middle - $mx1, $mx2 - $middle)}]
    set metalhalf [expr {$cut / 2.0 + [dict get $rules metal_surround]}]
    if {$pitch - 2 * $padhalf < [dict get $rules metal_spacing] - 1e-6} {
        error "ketch::layout: gate contacts of $name are closer than the metal spacing"
    }
    return [dict merge $row [dict create cell $name fingers $fingers pitch $pitch x0 $x0 \
        diff [list $dy1 $dy2] contacts [list $cy1 $cy2] pads [list $py1 $py2] \
        padhalf $padhalf metalhalf $metalhalf gateside $gateside]]
}

proc ketch::layout::drawresistor {name part} {
    newcell $name
    set parameters [dict merge [::sg13g2::rppd_defaults] [dict create \
        w [dict get $part w] l [dict get $part l] m 1 nx 1 \
        guard 0 bar 0 doports 0]]
    set parameters [::sg13g2::rppd_check $parameters]
    ::sg13g2::rppd_draw $parameters

    # Magic writes no EXTBlock for rppd; a mask hint over the body and heads gives it
    select top cell
    lassign [box values] x1 y1 x2 y2
    set grow [size extblock]
    set outline [list [snap [expr {$x1 - $grow}]] [snap [expr {$y1 - $grow}]] [snap [expr {$x2 + $grow}]] [snap [expr {$y2 + $grow}]]]
    property dimension MASKHINTS_EXTBLOCK {*}$outline
    save $name

    set middle [expr {($y1 + $y2) / 2.0}]
    return [dict merge $part [dict create cell $name outline $outline \
        top [extent m2 [list $x1 $middle $x2 $y2]] bottom [extent m2 [list $x1 $y1 $x2 $middle]]]]
}

proc ketch::layout::drawcap {name part} {
    newcell $name
    set parameters [dict merge [::sg13g2::cap_cmim_defaults] [dict create \
        w [dict get $part w] l [dict get $part l] nx 1 ny 1 doports 0]]
    set parameters [::sg13g2::cap_cmim_check $parameters]
    ::sg13g2::cap_cmim_draw $parameters
    save $name
    return [dict merge $part [dict create cell $name \
        top [extent m6,mimcc] bottom [extent m5] outline [extent m5,mimcap,m6,mimcc]]]
}

# a via stack between two metals, with nx by ny cuts on each level (a list gives one a level)
proc ketch::layout::drawstack {name bottom top {nx 1} {ny 1}} {
    newcell $name
    ::sg13g2::via_draw [dict merge [::sg13g2::via_defaults] [dict create metalbot $bottom metaltop $top nxcuts $nx nycuts $ny]]
    save $name
    set metals {metal1 m1 metal2 m2 metal3 m3 metal4 m4 metal5 m5 metal6 m6}
    set first [lsearch [dict keys $metals] $bottom]
    set last [lsearch [dict keys $metals] $top]
    set layers {}
    for {set level $first} {$level <= $last} {incr level} {
        lappend layers [lindex [dict values $metals] $level]
        if {$level < $last} {
            lappend layers via[expr {$level + 1}]
        }
    }
    return [dict create cell $name head [extent [lindex $layers end],[lindex $layers end-1]] \
        foot [extent [lindex $layers 0]] outline [extent [join $layers ,]]]
}

# ends of the feedback resistor RF and so the nets drawn as RF wiring
proc ketch::layout::rfnets {devices} {
    if {![dict exists $devices RF]} {
        return {}
    }
    list [dict get $devices RF p] [dict get $devices RF n]
}

# nets that carry the input signal and are drawn as buses: the ends of RF and, with
# current reuse, both plates of the coupling capacitor CC
proc ketch::layout::busnets {devices} {
    set nets [rfnets $devices]
    if {[dict exists $devices CC]} {
        foreach plate {p n} {
            set net [dict get $devices CC $plate]
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# contact i of a row, and the centre of finger j
proc ketch::layout::contactx {row i} {
    expr {[dict get $row x0] + $i * [dict get $row pitch]}
}

proc ketch::layout::fingerx {row j} {
    expr {[dict get $row x0] + ($j + 0.5) * [dict get $row pitch]}
}

# arm levels of a row: the first gate net next to the gate contacts;
# a bus net is drawn as a bus, the others as arms, with the arm gap between
proc ketch::layout::levels {row y} {
    set space [expr {[size armpitch] - [size arm]}]
    set gap [size padgap]
    lassign [dict get $row pads] py1 py2
    set result {}
    set offset 0.0
    foreach net [dict get $row gatenets] {
        set width [armwidth $row $net]
        if {[dict get $row gateside] eq "above"} {
            set y1 [expr {$py2 + $y + $gap + $offset}]
            set y2 [expr {$y1 + $width}]
        } else {
            set y2 [expr {$py1 + $y - $gap - $offset}]
            set y1 [expr {$y2 - $width}]
        }
        dict set result $net [list $y1 $y2]
        set offset [expr {$offset + $width + $space}]
    }
    return $result
}

proc ketch::layout::armwidth {row net} {
    if {[dict exists $row busnets] && $net in [dict get $row busnets]} {
        return [dict get $row buswidth]
    }
    size arm
}

# an nmos row that takes an RF net on its gates gets a substrate tap ring
proc ketch::layout::guarded {row} {
    if {[dict get $row model] ne "sg13_lv_nmos" || ![dict exists $row rfnets]} {
        return 0
    }
    foreach net [dict get $row gatenets] {
        if {$net in [dict get $row rfnets]} {
            return 1
        }
    }
    return 0
}

# the tap ring encloses the row, its rail and its arms; its metal1 joins the rail
# along one side and at both rail ends
proc ketch::layout::guardring {row part} {
    if {![guarded $row]} {
        return $part
    }
    set band [size ring]
    set gap [size ringgap]
    lassign [dict get $part rail] rx1 ry1 rx2 ry2
    set ys {}
    foreach rect [dict values [dict get $part arms]] {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set x1 [expr {$rx1 - $gap - $band}]
    set x2 [expr {$rx2 + $gap + $band}]
    if {[dict get $row gateside] eq "above"} {
        set y1 [expr {$ry1 - $band}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + $gap + $band}]
    } else {
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - $gap - $band}]
        set y2 [expr {$ry2 + $band}]
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $band}]] \
        [list $x1 [expr {$y2 - $band}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $band}] $y2] \
        [list [expr {$x2 - $band}] $y1 $x2 $y2]]
    set inset [size tapinset]
    foreach side $sides {
        fill ptap {*}$side
        fill m1 {*}$side
    }

    # contacts after every side is painted, so that no corner is left without them
    foreach side $sides {
        lassign $side sx1 sy1 sx2 sy2
        fill ptapc [expr {$sx1 + $inset}] [expr {$sy1 + $inset}] [expr {$sx2 - $inset}] [expr {$sy2 - $inset}]
    }
    fill m1 [expr {$x1 + $band}] $ry1 $rx1 $ry2
    fill m1 $rx2 $ry1 [expr {$x2 - $band}] $ry2

    lassign [dict get $part outline] ox1 oy1 ox2 oy2
    dict set part ring [list $x1 $y1 $x2 $y2]
    dict set part outline [list [expr {min($ox1, $x1)}] [expr {min($oy1, $y1)}] [expr {max($ox2, $x2)}] [expr {max($oy2, $y2)}]]
    return $part
}

# rail, taps, well, sources, dummies, gate segments and drain runs of one placed row
proc ketch::layout::route {row y} {
    variable models
    set layers [dict get $models [dict get $row model]]
    set fingers [dict get $row fingers]
    set half [dict get $row metalhalf]
    set padhalf [dict get $row padhalf]
    set up [expr {[dict get $row gateside] eq "above"}]
    lassign [dict get $row diff] dy1 dy2
    lassign [dict get $row contacts] cy1 cy2
    lassign [dict get $row pads] py1 py2
    foreach name {dy1 dy2 cy1 cy2 py1 py2} {
        set $name [expr {[set $name] + $y}]
    }
    set left [contactx $row 0]
    set right [contactx $row $fingers]
    set railx1 [expr {$left - [size railend]}]
    set railx2 [expr {$right + [size railend]}]

    # rail on the far side from the gates, taps under it
    set rail [size rail]
    if {$up} {
        set railtop [expr {$dy1 - [size railgap]}]
        set rect [list $railx1 [expr {$railtop - $rail}] $railx2 $railtop]
    } else {
        set railbottom [expr {$dy2 + [size railgap]}]
        set rect [list $railx1 $railbottom $railx2 [expr {$railbottom + $rail}]]
    }
    fill m1 {*}$rect
    lassign [centre $rect] - middle
    set tap [expr {[size tap] / 2.0}]
    set inset [size tapinset]
    set tapx1 [expr {$left - [size tapend]}]
    set tapx2 [expr {$right + [size tapend]}]
    fill [dict get $layers tap] $tapx1 [expr {$middle - $tap}] $tapx2 [expr {$middle + $tap}]
    fill [dict get $layers tapcontact] [expr {$tapx1 + $inset}] [expr {$middle - $tap + $inset}] \
        [expr {$tapx2 - $inset}] [expr {$middle + $tap - $inset}]
    set outline [list [expr {$railx1 - [size wellend]}] 0 [expr {$railx2 + [size wellend]}] 0]
    if {$up} {
        lset outline 1 [lindex $rect 1]
        lset outline 3 [expr {$dy2 + [size wellgap]}]
    } else {
        lset outline 1 [expr {$dy1 - [size wellgap]}]
        lset outline 3 [lindex $rect 3]
    }
    if {[dict get $layers well] ne ""} {
        fill [dict get $layers well] {*}$outline
    }

    # sources, and the outer contacts of the dummies, to the rail
    set sources [list 0 $fingers]
    for {set i 1} {$i < $fingers} {incr i 2} {
        lappend sources $i
    }
    foreach i $sources {
        set x [contactx $row $i]
        if {$up} {
            fill m1 [expr {$x - $half}] [expr {[lindex $rect 3] - [size overlap]}] [expr {$x + $half}] $cy1
        } else {
            fill m1 [expr {$x - $half}] $cy2 [expr {$x + $half}] [expr {[lindex $rect 1] + [size overlap]}]
        }
    }

    # dummy gates tied to their outer contact
    foreach {i j} [list 0 0 $fingers [expr {$fingers - 1}]] {
        set x [contactx $row $i]
        set pad [fingerx $row $j]
        if {$up} {
            fill m1 [expr {$x - $half}] $cy2 [expr {$x + $half}] $py2
        } else {
            fill m1 [expr {$x - $half}] $py1 [expr {$x + $half}] $cy1
        }
        fill m1 [expr {min($x - $half, $pad - $padhalf)}] $py1 [expr {max($x + $half, $pad + $padhalf)}] $py2
    }

    # gate segments: metal1 over the gate contacts out to the arm of their net
    set arms [levels $row $y]
    set segments {}
    set k 0
    foreach net [dict get $row gates] {
        incr k
        if {[llength $segments] && [lindex $segments end 0] eq $net} {
            lset segments end 2 $k
        } else {
            lappend segments [list $net $k $k]
        }
    }
    set inner [size viainset]
    foreach segment $segments {
        lassign $segment net first last
        set x1 [expr {[fingerx $row [expr {2 * $first - 1}]] - $padhalf}]
        set x2 [expr {[fingerx $row [expr {2 * $last}]] + $padhalf}]
        lassign [dict get $arms $net] ay1 ay2
        if {$up} {
            fill m1 $x1 $py1 $x2 $ay2
        } else {
            fill m1 $x1 $ay1 $x2 $py2
        }
        fill via1 [expr {$x1 + $inner}] [expr {$ay1 + $inner}] [expr {$x2 - $inner}] [expr {$ay2 - $inner}]
    }

    # drains: diodes join their gate segment, the rest go up to metal2 and metal3 in runs
    set via [expr {[size via] / 2.0}]
    set vy1 [expr {$cy1 + [size viaend]}]
    set vy2 [expr {$cy2 - [size viaend]}]
    set endcap [size endcap]
    set runs {}
    set previous ""
    set k 0
    foreach net [dict get $row drains] gate [dict get $row gates] {
        incr k
        set x [contactx $row [expr {2 * $k}]]
        if {$net eq $gate} {
            if {$up} {
                fill m1 [expr {$x - $half}] $cy2 [expr {$x + $half}] [expr {$py1 + [size overlap]}]
            } else {
                fill m1 [expr {$x - $half}] [expr {$py2 - [size overlap]}] [expr {$x + $half}] $cy1
            }
            set previous ""
            continue
        }
        fill via1 [expr {$x - $via}] $vy1 [expr {$x + $via}] $vy2
        fill m1 [expr {$x - $via - $endcap}] [expr {$vy1 - [size viaend]}] [expr {$x + $via + $endcap}] [expr {$vy2 + [size viaend]}]
        if {$net eq $previous} {
            lset runs end 2 $x
        } else {
            lappend runs [list $net $x $x]
        }
        set previous $net
    }
    set nets {}
    foreach run $runs {
        lassign $run net x1 x2
        fill m2 [expr {$x1 - $via}] [expr {$vy1 - $endcap}] [expr {$x2 + $via}] [expr {$vy2 + $endcap}]
        fill via2 [expr {$x1 - $via}] $vy1 [expr {$x2 + $via}] $vy2
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    if {[llength $nets] > 1} {
        error "ketch::layout: row {[dict get $row names]} has drains on [join $nets {, }]; the layout joins one drain net a row besides diodes"
    }

    # metal3 strap over the drain runs and the rail
    set strap {}
    if {[llength $runs]} {
        set x1 [expr {[lindex $runs 0 1] - $via}]
        set x2 [expr {[lindex $runs end 2] + $via}]
        if {$up} {
            set strap [list $x1 [lindex $rect 1] $x2 [expr {$vy2 + $endcap}]]
        } else {
            set strap [list $x1 [expr {$vy1 - $endcap}] $x2 [lindex $rect 3]]
        }
    }

    set armrects {}
    dict for {net span} $arms {
        dict set armrects $net [list $railx1 [lindex $span 0] $railx2 [lindex $span 1]]
    }
    set ys [list [lindex $rect 1] [lindex $rect 3] [lindex $outline 1] [lindex $outline 3]]
    dict for {net span} $arms {
        lappend ys {*}$span
    }
    return [dict create rail $rect railnet [dict get $row s] arms $armrects \
        drainnet [lindex $nets 0] strap $strap \
        outline [list [lindex $outline 0] [tcl::mathfunc::min {*}$ys] [lindex $outline 2] [tcl::mathfunc::max {*}$ys]]]
}

proc ketch::layout::portlabel {net index layer rect} {
    setbox {*}$rect
    label $net c $layer
    port make $index
}

proc ketch::layout::via2 {x y} {
    set half [expr {[size via] / 2.0}]
    fill via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ketch::layout::cell {name dir} {
    set cell [ketch::db get cells $name]
    foreach key {ports devices rows} {
        if {![dict exists $cell $key]} {
            error "ketch::layout: cell $name has no $key"
        }
    }
    set devices [dict get $cell devices]

    # rows and passives from the database
    set rows {}
    set placed {}
    foreach names [dict get $cell rows] {
        foreach device $names {
            if {$device in $placed} {
                error "ketch::layout: $name places $device in two rows"
            }
            lappend placed $device
        }
        lappend rows [dict merge [row $name $names $devices] [dict create rfnets [rfnets $devices] busnets [busnets $devices]]]
    }
    if {[llength $rows] < 1 || [llength $rows] > 2} {
        error "ketch::layout: $name has [llength $rows] rows; the layout stacks one or two"
    }
    set passives {}
    dict for {device data} $devices {
        set kind [dict get [model $device $data] kind]
        if {$kind eq "mos" && $device ni $placed} {
            error "ketch::layout: transistor $device of $name is in no row"
        }
        if {$kind ne "mos"} {
            lappend passives [passive $device $data $kind]
        }
    }

    # cells written, so that no stale one is read back
    set cells [list $name]
    foreach row $rows {
        lappend cells ${name}_[join [dict get $row names] _]
    }
    foreach part $passives {
        lappend cells ${name}_[dict get $part name]
    }
    lappend cells ${name}_via_m2_m5 ${name}_via_m2_m6 ${name}_arrays_m2_m5 ${name}_via_m4_m6 ${name}_via_m1_m2

    set here [pwd]
    cd $dir
    try {
        foreach cellname $cells {
            file delete -force $cellname.mag
        }
        set base [dict create name $name ports [dict get $cell ports] rfnets [rfnets $devices] busnets [busnets $devices]]
        drawparts base $rows $passives

        # trial cells give each bus its length, which sets its width; the width moves the
        # rows apart and with them the capacitor's stacks, which can change the lengths, so
        # trials go on until the buses ask for the width they were drawn with
        set width [size bus]
        set trials 0
        while 1 {
            set plan [drawplan $base trial $width ${name}_trial]
            cellname delete ${name}_trial
            incr trials
            set asked [size bus]
            foreach bus [dict values [dict get $plan buses]] {
                set asked [expr {max($asked, [buswidth [dict get $bus length]])}]
            }
            if {abs($asked - $width) < 1e-6} {
                break
            }
            if {$trials == 4} {
                set width [expr {max($width, $asked)}]
                break
            }
            set width $asked
        }
        set plan [drawplan $base final $width $name]
        foreach {net bus} [dict get $plan buses] {
            puts "ketch layout: bus $net of $name, [format %.2f [dict get $bus length]] um long and [format %.2f $width] um wide, [format %.3f [dict get $bus ohms]] ohm end to end"
        }
        select top cell
        save $name
        set gds [file join [file dirname $dir] gds]
        file mkdir $gds
        gds write [file join $gds $name.gds]
    } finally {
        cd $here
    }
    return [file join $dir $name.mag]
}

# one drawing of the cell with every bus of the given width
proc ketch::layout::drawplan {base pass width cellname} {
    set plan [dict merge $base [dict create pass $pass]]
    dict set plan rows [lmap row [dict get $base rows] {dict merge $row [dict create buswidth $width]}]
    newcell $cellname
    stackrows plan
    drainstraps plan
    resistors plan
    capacitors plan
    extendarms plan
    labels plan
    if {![dict exists $plan buses]} {
        dict set plan buses {}
    }
    return $plan
}

# generator cells: rows with their gates on the side facing the other row
proc ketch::layout::drawparts {planname rows passives} {
    upvar 1 $planname plan
    set name [dict get $plan name]
    set drawn {}
    set index 0
    foreach row $rows {
        set side [expr {$index == 0 ? "above" : "below"}]
        lappend drawn [drawrow ${name}_[join [dict get $row names] _] $row $side]
        incr index
    }
    set parts {}
    set stacks {}
    set rfnets [dict get $plan rfnets]
    set busnets [dict get $plan busnets]
    foreach part $passives {
        set cellname ${name}_[dict get $part name]
        if {[dict get $part kind] eq "resistor"} {
            lappend parts [drawresistor $cellname $part]
            if {([dict get $part p] in $rfnets || [dict get $part n] in $rfnets) && ![dict exists $stacks head]} {
                lassign [size headcuts] nx ny
                dict set stacks head [drawstack ${name}_via_m1_m2 metal1 metal2 $nx $ny]
            }
            continue
        }
        lappend parts [drawcap $cellname $part]
        set cuts [size stackcuts]
        if {[dict get $part p] in $busnets} {
            if {![dict exists $stacks bus]} {
                dict set stacks bus [drawstack ${name}_via_m4_m6 metal4 metal6 $cuts $cuts]
            }
        } elseif {![dict exists $stacks metal6]} {
            dict set stacks metal6 [drawstack ${name}_via_m2_m6 metal2 metal6]
        }
        if {[dict get $part n] in $busnets} {
            if {![dict exists $stacks plate]} {
                set cuts [size platecuts]
                dict set stacks plate [drawstack ${name}_arrays_m2_m5 metal2 metal5 $cuts $cuts]
            }
        } elseif {![dict exists $stacks metal5]} {
            dict set stacks metal5 [drawstack ${name}_via_m2_m5 metal2 metal5]
        }
    }
    dict set plan rows $drawn
    dict set plan parts $parts
    dict set plan stacks $stacks
}

# rows stacked with their gate arms facing, the outer arms one pitch apart
proc ketch::layout::stackrows {planname} {
    upvar 1 $planname plan
    set name [dict get $plan name]
    set drawn [dict get $plan rows]
    set routed {}
    set row [lindex $drawn 0]
    place [dict get $row cell] 0 0
    lappend routed [guardring $row [route $row 0]]
    if {[llength $drawn] == 2} {
        lassign [dict get [lindex $routed 0] outline] - - - below
        set row [lindex $drawn 1]
        set outer [tcl::mathfunc::min {*}[lmap span [dict values [levels $row 0]] {lindex $span 0}]]
        if {[guarded $row]} {
            set outer [expr {$outer - [size ringgap] - [size ring]}]
        }
        set y [snap [expr {$below + [size armpitch] - [size arm] - $outer}]]
        place [dict get $row cell] 0 $y
        lappend routed [guardring $row [route $row $y]]
    }

    set arms {}
    set armrows {}
    set rails {}
    set straps {}
    set index 0
    foreach part $routed {
        dict for {net rect} [dict get $part arms] {
            if {[dict exists $arms $net]} {
                error "ketch::layout: gate net $net of $name is in both rows; the layout draws an arm a net"
            }
            dict set arms $net $rect
            dict set armrows $net $index
        }
        set net [dict get $part railnet]
        if {[dict exists $rails $net]} {
            error "ketch::layout: both rows of $name have their sources on $net; the layout draws a rail a row"
        }
        dict set rails $net [dict get $part rail]
        set net [dict get $part drainnet]
        if {$net ne ""} {
            dict lappend straps $net [dict get $part strap]
        }
        incr index
    }
    foreach net [concat [dict keys $arms] [dict keys $straps]] {
        if {[dict exists $rails $net] || ([dict exists $arms $net] && [dict exists $straps $net])} {
            error "ketch::layout: net $net of $name is a rail, a gate or a drain at once; the layout does not join those"
        }
    }

    set outline {Inf Inf -Inf -Inf}
    foreach part $routed {
        set outline [union $outline [dict get $part outline]]
    }
    set reach {}
    dict for {net rect} $arms {
        dict set reach $net [lindex $rect 0]
    }
    dict set plan arms $arms
    dict set plan armrows $armrows
    dict set plan reach $reach
    dict set plan rails $rails
    dict set plan straps $straps
    dict set plan outline $outline
    dict set plan left [lindex $outline 0]
    dict set plan ends {}
}

proc ketch::layout::union {a b} {
    lassign $a a1 b1 a2 b2
    lassign $b x1 y1 x2 y2
    list [expr {min($a1, $x1)}] [expr {min($b1, $y1)}] [expr {max($a2, $x2)}] [expr {max($b2, $y2)}]
}

# drain straps on metal3; a bar right of the rows joins the straps of a net
proc ketch::layout::drainstraps {planname} {
    upvar 1 $planname plan
    set outline [dict get $plan outline]
    set drains {}
    dict for {net rects} [dict get $plan straps] {
        if {[llength $rects] == 1} {
            fill m3 {*}[lindex $rects 0]
            dict set drains $net [lindex $rects 0]
            continue
        }
        set x1 [expr {[lindex $outline 2] + [size bargap]}]
        set x2 [expr {$x1 + [size bar]}]
        set ys {}
        foreach rect $rects {
            lassign $rect rx1 ry1 - ry2
            fill m3 $rx1 $ry1 $x2 $ry2
            lappend ys $ry1 $ry2
        }
        set bar [list $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]]
        fill m3 {*}$bar
        dict set drains $net $bar
        set outline [union $outline $bar]
    }
    dict set plan drains $drains
    dict set plan outline $outline
}

# resistors in columns left of the rows: the head on an arm's net level with that arm and the
# body away from the middle; a far end on another arm goes to it by a metal3 trunk
proc ketch::layout::resistors {planname} {
    upvar 1 $planname plan
    set name [dict get $plan name]
    set arms [dict get $plan arms]
    foreach part [dict get $plan parts] {
        if {[dict get $part kind] ne "resistor"} {
            continue
        }
        lassign [terminalsof $name $part "resistor" "ends"] resistor p n
        foreach net [list $p $n] {
            if {[dict exists $plan rails $net] || [dict exists $plan drains $net]} {
                error "ketch::layout: resistor $resistor of $name ends on $net; the layout joins resistors to gate arms and ports only"
            }
        }
        if {[dict exists $arms $p] || ![dict exists $arms $n]} {
            lassign [list $p $n] near far
        } else {
            lassign [list $n $p] near far
        }
        set armed [dict exists $arms $near]
        set trunk [dict exists $arms $far]

        lassign [dict get $part outline] ox1 oy1 ox2 oy2
        set width [expr {$trunk ? [size trunkgap] + [size trunk] : 0.0}]
        set x [snap [expr {[dict get $plan left] - [size column] - $width - $ox2}]]
        set downward [expr {!$armed || [dict get $plan armrows $near] == 0}]
        set head [dict get $part [expr {$downward ? "top" : "bottom"}]]
        set tail [dict get $part [expr {$downward ? "bottom" : "top"}]]
        lassign [centre $head] hx hy
        if {$armed} {
            lassign [dict get $arms $near] - ay1 - ay2
            set y [snap [expr {($ay1 + $ay2) / 2.0 - $hy}]]
        } else {
            set y [snap [expr {[lindex [dict get $plan outline] 3] - $oy2}]]
        }
        place [dict get $part cell] $x $y
        set head [shift $head $x $y]
        set tail [shift $tail $x $y]
        set extra {}
        if {$near in [dict get $plan rfnets]} {
            set head [headvias plan $head [expr {$downward ? 1 : -1}]]
            lappend extra $head
        }
        if {$far in [dict get $plan rfnets]} {
            set tail [headvias plan $tail [expr {$downward ? -1 : 1}]]
            lappend extra $tail
        }
        if {$armed} {
            dict set plan reach $near [expr {min([dict get $plan reach $near], $hx + $x)}]
        } else {
            addend plan $near $head
        }
        if {$trunk} {
            set tx1 [expr {$x + $ox2 + [size trunkgap]}]
            set tx2 [expr {$tx1 + [size trunk]}]
            set tx [expr {($tx1 + $tx2) / 2.0}]
            lassign $tail - fy1 - fy2
            set fy [expr {($fy1 + $fy2) / 2.0}]
            lassign [dict get $arms $far] - ay1 - ay2
            set ay [expr {($ay1 + $ay2) / 2.0}]
            set stub [expr {max(($fy2 - $fy1) / 2.0, [size arm] / 2.0)}]
            fill m2 [lindex [centre $tail] 0] [expr {$fy - $stub}] $tx2 [expr {$fy + $stub}]
            fill m3 $tx1 [expr {min($fy, $ay) - [size via]}] $tx2 [expr {max($fy, $ay) + [size via]}]
            via2 $tx $fy
            via2 $tx $ay
            dict set plan reach $far [expr {min([dict get $plan reach $far], $tx1)}]
        } else {
            addend plan $far $tail
        }
        set outline [shift [dict get $part outline] $x $y]
        foreach rect $extra {
            set outline [union $outline $rect]
        }
        dict set plan left [lindex $outline 0]
        dict set plan outline [union [dict get $plan outline] $outline]
    }
}

# a via array beside a resistor head, on the side away from the body, so that the head
# reaches metal2 through more cuts than its own two; returns the metal2 of head and array
proc ketch::layout::headvias {planname head direction} {
    upvar 1 $planname plan
    set via [dict get $plan stacks head]
    lassign [dict get $via foot] vx1 vy1 vx2 vy2
    lassign $head hx1 hy1 hx2 hy2
    set x [snap [expr {($hx1 + $hx2) / 2.0 - ($vx1 + $vx2) / 2.0}]]
    # the cuts stay clear of the head's own, and metal bridges the gap
    if {$direction > 0} {
        set y [snap [expr {$hy2 + [size headgap] - $vy1}]]
        set bridge [list $hx1 [expr {$hy2 - [size overlap]}] $hx2 [expr {$y + $vy1 + [size overlap]}]]
    } else {
        set y [snap [expr {$hy1 - [size headgap] - $vy2}]]
        set bridge [list $hx1 [expr {$y + $vy2 - [size overlap]}] $hx2 [expr {$hy1 + [size overlap]}]]
    }
    place [dict get $via cell] $x $y
    fill m1 {*}$bridge
    fill m2 {*}$bridge
    union $head [shift [dict get $via head] $x $y]
}

# a two-terminal part's name and nets, which must differ
proc ketch::layout::terminalsof {cell part kind ends} {
    set p [dict get $part p]
    set n [dict get $part n]
    if {$p eq $n} {
        error "ketch::layout: $kind [dict get $part name] of $cell has both $ends on $p"
    }
    list [dict get $part name] $p $n
}

proc ketch::layout::addend {planname net rect} {
    upvar 1 $planname plan
    set ends [dict get $plan ends]
    dict lappend ends $net $rect
    dict set plan ends $ends
}

# capacitors left of the resistors, each plate tied by a via stack to the arm of its net,
# the top plate's stack nearer the rows unless the two share a column; a bus net takes a
# stack of via arrays and a tab as wide as the stack
proc ketch::layout::capacitors {planname} {
    upvar 1 $planname plan
    set name [dict get $plan name]
    set arms [dict get $plan arms]
    set stacks [dict get $plan stacks]
    foreach part [dict get $plan parts] {
        if {[dict get $part kind] ne "cap"} {
            continue
        }
        lassign [terminalsof $name $part "capacitor" "plates"] cap p n
        foreach net [list $p $n] {
            if {![dict exists $arms $net]} {
                error "ketch::layout: capacitor $cap of $name ends on $net, which is no gate arm; the layout joins capacitors to gate arms only"
            }
        }
        set top [expr {$p in [dict get $plan busnets] ? "bus" : "metal6"}]
        set bottom [expr {$n in [dict get $plan busnets] ? "plate" : "metal5"}]
        set ys {}
        set spans {}
        foreach net [list $p $n] stack [list $top $bottom] {
            lassign [centre [dict get $arms $net]] - ay
            set ay [snap $ay]
            lappend ys $ay
            lassign [dict get $stacks $stack outline] - sy1 - sy2
            lappend spans [list [expr {$ay + $sy1}] [expr {$ay + $sy2}]]
        }

        # the two stacks share a column, right sides level, when they lie a column gap
        # apart, else the bottom plate's stack goes left of the other
        lassign [lsort -real -index 0 $spans] lower upper
        set shared [expr {[lindex $lower 1] + [size column] <= [lindex $upper 0]}]
        set tabs {}
        set start [dict get $plan left]
        foreach net [list $p $n] stack [list $top $bottom] ay $ys {
            set via [dict get $stacks $stack]
            lassign [dict get $via outline] sx1 - sx2 -
            if {$shared} {
                set sx [snap [expr {$start - [size column] - $sx2}]]
            } else {
                set sx [snap [expr {[dict get $plan left] - [size column] - $sx2}]]
            }
            place [dict get $via cell] $sx $ay
            dict set plan reach $net [expr {min([dict get $plan reach $net], $sx)}]
            dict set tabs $net [list $sx $ay [dict get $via head]]
            dict set plan left [expr {min([dict get $plan left], $sx + $sx1)}]
            if {$stack eq "plate"} {
                dict set plan arraystart $net [expr {$sx + $sx2 + [size arraygap]}]
            }
        }

        # bottom of the capacitor level with the rest, unless its plates would miss an arm
        lassign [dict get $part outline] ox1 oy1 ox2 oy2
        lassign [dict get $part top] tx1 ty1 tx2 ty2
        set x [snap [expr {[dict get $plan left] - [size column] - $ox2}]]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        set margin 0.0
        foreach stack [list $top $bottom] {
            lassign [dict get $stacks $stack head] - hy1 - hy2
            set margin [expr {max($margin, ($hy2 - $hy1) / 2.0 + [size tab])}]
        }
        set y [snap [expr {[lindex [dict get $plan outline] 1] - $oy1}]]
        if {$low < $y + $ty1 + $margin || $high > $y + $ty2 - $margin} {
            set y [snap [expr {($low + $high) / 2.0 - ($ty1 + $ty2) / 2.0}]]
        }
        if {$low < $y + $ty1 + $margin || $high > $y + $ty2 - $margin} {
            error "ketch::layout: capacitor $cap of $name is too small to reach the arms of $p and $n"
        }
        place [dict get $part cell] $x $y

        # top plate tab on metal6, bottom plate tab on metal5
        lassign [dict get $tabs $p] sx sy head
        lassign [shift $head $sx $sy] - hy1 hx2 hy2
        fill m6 [expr {$x + $tx2 - [size platein]}] $hy1 $hx2 $hy2
        lassign [dict get $tabs $n] sx sy head
        if {$bottom eq "plate"} {
            lassign [shift $head $sx $sy] - hy1 hx2 hy2
            fill m5 [expr {$x + $ox2 - [size platein]}] $hy1 $hx2 $hy2
        } else {
            set tab [expr {[size tab] / 2.0}]
            fill m5 [expr {$x + $ox2 - [size platein]}] [expr {$sy - $tab}] $sx [expr {$sy + $tab}]
        }
        dict set plan left [expr {$x + $ox1}]
        dict set plan outline [union [dict get $plan outline] [shift [dict get $part outline] $x $y]]
    }
}

# arms on metal2 from the rows to their leftmost joint, and resistor ends on no arm
proc ketch::layout::extendarms {planname} {
    upvar 1 $planname plan
    set arms [dict get $plan arms]
    dict for {net rect} $arms {
        lset rect 0 [expr {min([lindex $rect 0], [dict get $plan reach $net])}]
        dict set arms $net $rect
        fill m2 {*}$rect
        if {$net in [dict get $plan busnets]} {
            bus plan $net $rect
        }
    }
    dict set plan arms $arms
    dict for {net heads} [dict get $plan ends] {
        if {[llength $heads] > 1} {
            error "ketch::layout: net $net of [dict get $plan name] joins [llength $heads] resistor ends and no arm; the layout does not join those"
        }
        fill m2 {*}[lindex $heads 0]
    }
}

# metal3 and metal4 over a bus, held back from the side that faces the drains of its
# row, because a drain there (n1) has the stage gain and would multiply the coupling
proc ketch::layout::bus {planname net rect} {
    upvar 1 $planname plan
    lassign $rect x1 y1 x2 y2

    # the trial pass only measures
    if {[dict get $plan pass] eq "trial"} {
        dict set plan buses $net [dict create rect $rect length [expr {$x2 - $x1}]]
        return
    }
    set inset [size businset]
    if {[dict get $plan armrows $net] == 0} {
        set strap [list $x1 [expr {$y1 + $inset}] $x2 $y2]
    } else {
        set strap [list $x1 $y1 $x2 [expr {$y2 - $inset}]]
    }
    lassign $strap sx1 sy1 sx2 sy2
    set inner [size viainset]

    # the arrays start clear of a stack's own, because the cut grids of two cells do not line up
    set vx1 [expr {$sx1 + $inner}]
    if {[dict exists $plan arraystart $net]} {
        set vx1 [expr {max($vx1, [dict get $plan arraystart $net])}]
    }
    foreach layer {m3 m4} cut {via2 via3} {
        fill $layer {*}$strap
        fill $cut $vx1 [expr {$sy1 + $inner}] [expr {$sx2 - $inner}] [expr {$sy2 - $inner}]
    }

    set length [expr {$x2 - $x1}]
    set ohms [busresistance $length [strips [expr {$y2 - $y1}]]]
    if {$ohms > [size busohm]} {
        error "ketch::layout: the $net bus of [dict get $plan name] is [format %.2f $length] um long and [format %.2f [expr {$y2 - $y1}]] um wide, with [format %.3f $ohms] ohm end to end, over [size busohm] ohm"
    }
    dict set plan buses $net [dict create rect $rect length $length ohms $ohms]
}

# the strips of a bus of the given width: metal2 whole, metal3 and metal4 held back
proc ketch::layout::strips {width} {
    set held [expr {$width - [size businset]}]
    list metal2 $width metal3 $held metal4 $held
}

# the least bus width, on a 0.05 um step, that keeps a bus of this length within busohm
proc ketch::layout::buswidth {length} {
    variable sheets
    set held 0.0
    set siemens 0.0
    foreach {layer width} [strips 0.0] {
        set siemens [expr {$siemens + 1.0 / [dict get $sheets $layer]}]
        set held [expr {$held - $width / [dict get $sheets $layer]}]
    }
    set width [expr {($length / [size busohm] + $held) / $siemens}]
    snap [expr {max([size bus], ceil($width / 0.05 - 1e-9) * 0.05)}]
}

# end-to-end resistance of parallel strips of one length, from the sheet resistances
proc ketch::layout::busresistance {length strips} {
    variable sheets
    set siemens 0.0
    foreach {layer width} $strips {
        if {![dict exists $sheets $layer]} {
            error "ketch::layout: no sheet resistance for $layer"
        }
        if {$width <= 0} {
            error "ketch::layout: a $layer strip of width $width"
        }
        set siemens [expr {$siemens + $width / double([dict get $sheets $layer])}]
    }
    if {$siemens == 0} {
        error "ketch::layout: a bus with no strips"
    }
    expr {$length / $siemens}
}

# port labels on metal, in the database's order
proc ketch::layout::labels {planname} {
    upvar 1 $planname plan
    set index 0
    foreach port [dict get $plan ports] {
        incr index
        if {[dict exists $plan rails $port]} {
            portlabel $port $index metal1 [dict get $plan rails $port]
        } elseif {[dict exists $plan buses $port]} {
            lassign [dict get $plan buses $port rect] x1 y1 x2 y2
            portlabel $port $index metal2 [list $x1 $y1 [expr {$x1 + $y2 - $y1}] $y2]
        } elseif {[dict exists $plan arms $port]} {
            portlabel $port $index metal2 [dict get $plan arms $port]
        } elseif {[dict exists $plan drains $port]} {
            portlabel $port $index metal3 [dict get $plan drains $port]
        } elseif {[dict exists $plan ends $port]} {
            portlabel $port $index metal2 [lindex [dict get $plan ends $port] 0]
        } else {
            error "ketch::layout: port $port of [dict get $plan name] is on no drawn net"
        }
    }
}
