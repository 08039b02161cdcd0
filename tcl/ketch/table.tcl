namespace eval ketch::table {
    variable mos {sg13_lv_nmos sg13_lv_pmos}
    variable passives {rppd cap_cmim}
    variable columns {
        mos {L vds vgs id_w gmid gm_gds ft cgg_w cgd_w gds_w sid_w sfl_w cdg_w rgw}
        rppd {temp rsh rend dw}
        cap_cmim {temp ca cp}
    }
    variable cornertemp {mos_tt 27 mos_ss 85 mos_ff -40}
    variable passivetemps {-40 27 85}
    variable extravds {0.05 0.1 0.2 1.2}
    variable sweep {0 1.2 0.01}
    variable fingers 4
    variable quantities {ids gm gds cgg cgd cgsol cgdol sid sfl cdg rg}
    variable logcolumns {id_w gm_gds ft cgg_w cgd_w gds_w sid_w sfl_w cdg_w rgw}

    # lookups interpolate only between L columns at most this ratio apart, because columns 1.3
    # apart put ID/W 4.8% off a direct operating point against a 5% bound, and 1.41 apart 6.5%
    # (tclsh design/lookup_accuracy.tcl -columns LIST -span 1.42)
    variable span 1.25

    variable cache [dict create]

    namespace export build load lookup rppd cmim
    namespace ensemble create
}

proc ketch::table::isnumber {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc ketch::table::number {what value} {
    if {![isnumber $value]} {
        error "$what must be a number, not '$value'"
    }
    return $value
}

proc ketch::table::rounded {value} {
    format %.6g $value
}

proc ketch::table::kind {device} {
    variable mos
    variable passives
    if {$device in $mos} {
        return mos
    }
    if {$device in $passives} {
        return $device
    }
    error "unknown device $device: tables exist for [join [concat $mos $passives] {, }]"
}

proc ketch::table::options {command defaults arguments {flags {}}} {
    ketch::options "ketch::table $command" $defaults $arguments $flags
}

proc ketch::table::kitversion {files} {
    package require md5
    set text $ketch::kit
    set changes [ketch::kitdir CHANGELOG.md]
    if {[file readable $changes]} {
        set f [open $changes r]
        while {[gets $f line] >= 0} {
            if {[regexp {^##\s+(\[.*)$} $line -> heading]} {
                append text " $heading (CHANGELOG.md)"
                break
            }
        }
        close $f
    }
    set sums {}
    foreach file $files {
        set path [file join [ketch::spice::modeldir] $file]
        lappend sums "$file md5 [string tolower [md5::md5 -hex -file $path]]"
    }
    list $text [join $sums {, }]
}

# a table at its corner's own temperature is named by the corner, any other by CORNER.TEMP
proc ketch::table::tablename {corner temp} {
    variable cornertemp
    if {[dict exists $cornertemp $corner] && abs([dict get $cornertemp $corner] - $temp) < 1e-9} {
        return $corner
    }
    return $corner.[rounded $temp]
}

# corner and temperature of a table name, the temperature empty where the corner has none
proc ketch::table::splitname {name} {
    variable cornertemp
    set dot [string first . $name]
    if {$dot < 0} {
        if {[dict exists $cornertemp $name]} {
            return [list $name [dict get $cornertemp $name]]
        }
        return [list $name ""]
    }
    set corner [string range $name 0 $dot-1]
    set temp [string range $name $dot+1 end]
    if {$corner eq ""} {
        error "table name $name: no corner before the temperature"
    }
    if {![isnumber $temp]} {
        error "table name $name: '$temp' after the corner is not a temperature in C"
    }
    list $corner $temp
}

proc ketch::table::writetable {file text} {
    file mkdir [file dirname $file]
    set tmp $file.tmp
    set f [open $tmp w]
    fconfigure $f -translation lf
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $file
    return $file
}

# build

proc ketch::table::build {args} {
    set settings [options build {
        -dev "" -L {} -vds {} -corners {mos_tt mos_ss mos_ff} -temp "" -wf 2
        -dir "" -jobs "" -kit ""
    } $args {-passives -shunts -follower}]
    if {[dict get $settings -kit] eq ""} {
        dict set settings -kit $ketch::kit
    }
    ketch::checkkit [dict get $settings -kit]
    set dir [dict get $settings -dir]
    if {$dir eq ""} {
        set dir [ketch::build tables]
    }
    set jobs [dict get $settings -jobs]
    if {$jobs eq ""} {
        set jobs [ketch::nproc]
    }
    set flags [lmap flag {-passives -shunts -follower} {
        if {![dict get $settings $flag]} continue
        set flag
    }]
    if {[llength $flags] > 1} {
        error "ketch::table build: [join $flags { and }] build different tables, so give one"
    }
    if {[llength $flags]} {
        set flag [lindex $flags 0]
        foreach option {-dev -L -vds -temp} {
            if {[dict get $settings $option] ne ""} {
                error "ketch::table build: $option does not apply to $flag"
            }
        }
        if {$flag eq "-passives"} {
            return [buildpassives $dir $jobs]
        }

        # -corners names tables as the gm/ID tables do, and the bias cell's own are built unless it is given
        set corners ""
        if {[lsearch -exact $args -corners] >= 0} {
            set corners [dict get $settings -corners]
            if {![llength $corners]} {
                error "ketch::table build: -corners is empty"
            }
        }
        return [build[string range $flag 1 end] $corners $dir $jobs]
    }
    buildmos $settings $dir $jobs
}

proc ketch::table::buildmos {settings dir jobs} {
    variable cornertemp
    variable extravds
    variable sweep
    variable fingers
    variable columns

    set device [dict get $settings -dev]
    if {$device eq ""} {
        error "ketch::table build: -dev or -passives is needed"
    }
    if {[kind $device] ne "mos"} {
        error "unknown device $device for a gm/ID table: use sg13_lv_nmos or sg13_lv_pmos"
    }

    # sweep values, checked against the model's range
    set lengths {}
    foreach value [dict get $settings -L] {
        number "L" $value
        if {$value < 0.13 || $value > 10} {
            error "L = $value um is outside the kit's model range (0.13 to 10 um)"
        }
        lappend lengths [rounded $value]
    }
    set lengths [lsort -real -unique $lengths]
    set asked {}
    foreach value [dict get $settings -vds] {
        number "VDS" $value
        if {$value <= 0 || $value > 1.5} {
            error "VDS = $value V is outside 0 to 1.5 V"
        }
        lappend asked [rounded $value]
    }
    if {![llength $lengths] || ![llength $asked]} {
        error "ketch::table build: -L and -vds each need at least one value"
    }
    set drains [lsort -real -unique [concat $asked $extravds]]
    set wf [number "-wf" [dict get $settings -wf]]
    if {$wf < 0.15 || $wf > 10} {
        error "finger width $wf um is outside the kit's model range (0.15 to 10 um)"
    }
    set width [expr {$fingers * $wf}]
    set temp [dict get $settings -temp]
    if {$temp ne ""} {
        number "-temp" $temp
    }

    set corners [dict get $settings -corners]
    if {![llength $corners]} {
        error "ketch::table build: -corners is empty"
    }
    set temps {}
    foreach corner $corners {
        if {![string match mos_* $corner]} {
            error "corner $corner is not a MOS corner"
        }
        ketch::spice::models [list $corner]
        if {$temp ne ""} {
            dict set temps $corner $temp
        } elseif {[dict exists $cornertemp $corner]} {
            dict set temps $corner [dict get $cornertemp $corner]
        } else {
            error "corner $corner has no temperature in the specification: give -temp"
        }
    }

    set generator "ketch::table build -dev $device -L [list $lengths] -vds [list [lsort -real -unique $asked]] -wf [rounded $wf]"
    if {$temp ne ""} {
        append generator " -temp [rounded $temp]"
    }
    lassign [kitversion {cornerMOSlv.lib sg13g2_moslv_mod.lib sg13g2_moslv_parm.lib}] kit models

    # one deck per corner, every L and VDS in parallel on one VGS sweep
    set runs {}
    foreach corner $corners {
        set name $device.[tablename $corner [dict get $temps $corner]]
        lappend runs [list $name [mosdeck $device $corner [dict get $temps $corner] \
            $lengths $drains $wf] [list $device.$corner.out]]
    }
    set folders [ketch::spice::batch table $runs -jobs $jobs]

    set texts {}
    foreach corner $corners folder $folders {
        set name $device.$corner
        set rows [mosrows $device [file join $folder $name.out] $lengths $drains $width]
        set text ""
        append text "# generator: $generator (tcl/ketch/table.tcl)\n"
        append text "# device: $device\n"
        append text "# corner: $corner\n"
        append text "# temp: [rounded [dict get $temps $corner]]\n"
        append text "# wf: [rounded $wf]\n"
        append text "# ng: $fingers\n"
        append text "# kit: $kit\n"
        append text "# models: $models\n"
        append text "# vgs: $sweep\n"
        append text "# units: L um, vds V, vgs V, id_w A/um, gmid 1/V, ft Hz, cgg_w F/um, cgd_w F/um, gds_w S/um,\
            sid_w A^2/Hz/um, sfl_w A^2/Hz/um at 1 Hz, cdg_w F/um, rgw ohm um\n"
        append text "# per um of total width w = ng * wf, vsb = 0, pmos as magnitudes\n"
        append text "# cgg_w and cgd_w hold the overlap terms, ft = gm / (2 pi (cgg + cgsol + cgdol))\n"
        append text "# drain noise sid_w + sfl_w / f, cdg_w = (cdg + cgdol) / w, rgw = rg w\n"
        append text [join [dict get $columns mos] \t]\n
        foreach row $rows {
            append text [join $row \t]\n
        }
        dict set texts $device.[tablename $corner [dict get $temps $corner]] $text
    }

    writeall $dir $texts
}

proc ketch::table::writeall {dir texts} {
    set written {}
    dict for {name text} $texts {
        lappend written [writetable [file join $dir $name.tsv] $text]
    }
    return $written
}

proc ketch::table::instance {device i j} {
    return "@n.xm${i}_$j.n$device"
}

proc ketch::table::mosdeck {device corner temp lengths drains wf} {
    variable sweep
    variable fingers
    variable quantities
    set width [expr {$fingers * $wf}]
    set pmos [expr {$device eq "sg13_lv_pmos"}]

    set deck "* ketch table $device $corner\n"
    append deck [ketch::spice::models [list $corner]]\n
    append deck ".option threads=1\n"
    append deck ".temp $temp\n"

    # pmos sources are reversed, so the sweep runs over magnitudes
    if {$pmos} {
        append deck "vg 0 g 0\n"
    } else {
        append deck "vg g 0 0\n"
    }
    set j 0
    foreach vds $drains {
        if {$pmos} {
            append deck "vd$j 0 d$j $vds\n"
        } else {
            append deck "vd$j d$j 0 $vds\n"
        }
        incr j
    }
    set vectors {}
    set i 0
    foreach length $lengths {
        set j 0
        foreach vds $drains {
            append deck "xm${i}_$j d$j g 0 0 $device w=[rounded $width]u l=${length}u ng=$fingers\n"
            foreach quantity $quantities {
                lappend vectors "[instance $device $i $j]\[$quantity\]"
            }
            incr j
        }
        incr i
    }
    lassign $sweep start stop step
    append deck ".dc vg $start $stop $step\n"
    append deck ".control\n"
    foreach vector $vectors {
        append deck "save $vector\n"
    }
    append deck "run\n"
    append deck "set wr_singlescale\n"
    append deck "set wr_vecnames\n"
    append deck "option numdgt=12\n"
    append deck "wrdata $device.$corner.out [join $vectors]\n"
    append deck ".endc\n"
    append deck ".end\n"
    return $deck
}

proc ketch::table::readdata {file names count} {
    if {![file readable $file]} {
        error "simulation output $file is missing"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    set lines [split [string trim $text] \n]
    set header [lrange [lindex $lines 0] 1 end]
    if {$header ne $names} {
        error "$file: columns are not the vectors asked for"
    }
    set data [lrange $lines 1 end]
    if {[llength $data] != $count} {
        error "$file: [llength $data] rows where $count were expected"
    }
    set rows {}
    set lineno 1
    foreach line $data {
        incr lineno
        if {[llength $line] != [llength $names] + 1} {
            error "$file line $lineno: [llength $line] values where [expr {[llength $names] + 1}] were expected"
        }
        foreach value $line {
            if {![isnumber $value]} {
                error "$file line $lineno: '$value' is not a number"
            }
        }
        lappend rows [lrange $line 0 end]
    }
    return $rows
}

proc ketch::table::mosrows {device file lengths drains width} {
    variable sweep
    variable quantities
    lassign $sweep start stop step
    set count [expr {round(($stop - $start) / $step) + 1}]
    set names {}
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        for {set j 0} {$j < [llength $drains]} {incr j} {
            foreach quantity $quantities {
                lappend names [string tolower "[instance $device $i $j]\[$quantity\]"]
            }
        }
    }
    set data [readdata $file $names $count]

    set pi [expr {acos(-1)}]
    set rows {}
    set i 0
    foreach length $lengths {
        set j 0
        foreach vds $drains {
            set first [expr {1 + ($i * [llength $drains] + $j) * [llength $quantities]}]
            set k 0
            foreach line $data {
                set vgs [expr {$start + $k * $step}]
                if {abs([lindex $line 0] - $vgs) > 1e-6} {
                    error "$file: sweep point $k is at [lindex $line 0] V, not $vgs V"
                }
                lassign [lrange $line $first [expr {$first + [llength $quantities] - 1}]] \
                    ids gm gds cgg cgd cgsol cgdol sid sfl cdg rg
                set ids [expr {abs($ids)}]
                set gm [expr {abs($gm)}]
                set gds [expr {abs($gds)}]
                set ctotal [expr {abs($cgg + $cgsol + $cgdol)}]
                set cgdtotal [expr {abs($cgd + $cgdol)}]
                set cdgtotal [expr {abs($cdg + $cgdol)}]
                set sid [expr {abs($sid)}]
                set sfl [expr {abs($sfl)}]
                set rg [expr {abs($rg)}]
                if {$ids <= 0 || $gds <= 0 || $ctotal <= 0} {
                    error "$file: no current, output conductance or gate capacitance at L = $length, VDS = $vds, VGS = $vgs"
                }
                if {$sid <= 0 || $sfl <= 0 || $cdgtotal <= 0 || $rg <= 0} {
                    error "$file: no drain noise, transcapacitance or gate resistance at L = $length, VDS = $vds, VGS = $vgs"
                }
                lappend rows [list $length $vds [rounded $vgs] \
                    [rounded [expr {$ids / $width}]] \
                    [rounded [expr {$gm / $ids}]] \
                    [rounded [expr {$gm / $gds}]] \
                    [rounded [expr {$gm / (2 * $pi * $ctotal)}]] \
                    [rounded [expr {$ctotal / $width}]] \
                    [rounded [expr {$cgdtotal / $width}]] \
                    [rounded [expr {$gds / $width}]] \
                    [rounded [expr {$sid / $width}]] \
                    [rounded [expr {$sfl / $width}]] \
                    [rounded [expr {$cdgtotal / $width}]] \
                    [rounded [expr {$rg * $width}]]]
                incr k
            }
            incr j
        }
        incr i
    }
    return $rows
}

# passives

proc ketch::table::rppdsizes {} {
    return {{1 2} {1 20} {4 2} {4 20}}
}

proc ketch::table::cmimsizes {} {
    return {{10 10} {30 30}}
}

proc ketch::table::passivedeck {device corner} {
    variable passivetemps
    set deck "* ketch table $device $corner\n"
    append deck [ketch::spice::models [list $corner]]\n
    append deck ".option threads=1\n"
    set k 0
    if {$device eq "rppd"} {
        foreach size [rppdsizes] {
            lassign $size w l
            append deck "v$k p$k 0 0.1\n"
            append deck "xr$k p$k 0 0 rppd w=${w}u l=${l}u\n"
            incr k
        }
    } else {
        foreach size [cmimsizes] {
            lassign $size w l
            append deck "v$k p$k 0 dc 0 ac 1\n"
            append deck "xc$k p$k 0 cap_cmim w=${w}u l=${l}u\n"
            incr k
        }
    }
    append deck ".control\n"
    append deck "set wr_singlescale\n"
    append deck "set wr_vecnames\n"
    append deck "set appendwrite\n"
    append deck "option numdgt=12\n"
    append deck "foreach t $passivetemps\n"
    append deck "  option temp=\$t\n"
    if {$device eq "rppd"} {
        append deck "  op\n"
    } else {
        append deck "  ac lin 1 1e6 1e6\n"
    }
    append deck "  let temp = \$t\n"
    set names temp
    for {set i 0} {$i < $k} {incr i} {
        if {$device eq "rppd"} {
            append deck "  let value$i = 0.1 / -i(v$i)\n"
        } else {
            append deck "  let value$i = real(imag(-i(v$i)) / (2 * pi * 1e6))\n"
        }
        lappend names value$i
    }
    append deck "  wrdata $device.$corner.out [join $names]\n"
    append deck "  unset wr_vecnames\n"
    append deck "end\n"
    append deck ".endc\n"
    append deck ".end\n"
    return $deck
}

# rppd: R = rsh l / (w + dw) + 2 rend / w, from two lengths at each of two widths
proc ketch::table::fitrppd {values} {
    lassign [rppdsizes] a b c d
    lassign $values ra rb rc rd
    set w1 [lindex $a 0]
    set w2 [lindex $c 0]
    set slope1 [expr {($rb - $ra) / ([lindex $b 1] - [lindex $a 1])}]
    set slope2 [expr {($rd - $rc) / ([lindex $d 1] - [lindex $c 1])}]
    set end1 [expr {$ra - $slope1 * [lindex $a 1]}]
    set end2 [expr {$rc - $slope2 * [lindex $c 1]}]
    set rsh [expr {($w2 - $w1) / (1.0 / $slope2 - 1.0 / $slope1)}]
    set dw [expr {$rsh / $slope1 - $w1}]
    set rend [expr {($end1 * $w1 + $end2 * $w2) / 4.0}]
    list $rsh $rend $dw
}

# cmim: C = ca * w * l + cp * 2 (w + l)
proc ketch::table::fitcmim {values} {
    lassign [cmimsizes] a b
    lassign $values c1 c2
    set area1 [expr {[lindex $a 0] * [lindex $a 1]}]
    set area2 [expr {[lindex $b 0] * [lindex $b 1]}]
    set edge1 [expr {2.0 * ([lindex $a 0] + [lindex $a 1])}]
    set edge2 [expr {2.0 * ([lindex $b 0] + [lindex $b 1])}]
    set det [expr {$area1 * $edge2 - $area2 * $edge1}]
    set ca [expr {($c1 * $edge2 - $c2 * $edge1) / $det}]
    set cp [expr {($area1 * $c2 - $area2 * $c1) / $det}]
    list $ca $cp
}

proc ketch::table::buildpassives {dir jobs} {
    variable passivetemps
    variable columns
    set corners {rppd {res_typ res_bcs res_wcs} cap_cmim {cap_typ cap_bcs cap_wcs}}
    set runs {}
    dict for {device list} $corners {
        foreach corner $list {
            lappend runs [list $device.$corner [passivedeck $device $corner] [list $device.$corner.out]]
        }
    }
    set folders [ketch::spice::batch table $runs -jobs $jobs]
    lassign [kitversion {cornerRES.lib resistors_mod.lib}] kit resmodels
    lassign [kitversion {cornerCAP.lib capacitors_mod.lib}] kit capmodels

    set texts {}
    set k 0
    dict for {device list} $corners {
        foreach corner $list {
            set name $device.$corner
            set folder [lindex $folders $k]
            incr k
            if {$device eq "rppd"} {
                set sizes [rppdsizes]
            } else {
                set sizes [cmimsizes]
            }
            set names temp
            for {set i 0} {$i < [llength $sizes]} {incr i} {
                lappend names value$i
            }
            set data [readdata [file join $folder $name.out] $names [llength $passivetemps]]

            set text ""
            append text "# generator: ketch::table build -passives (tcl/ketch/table.tcl)\n"
            append text "# device: $device\n"
            append text "# corner: $corner\n"
            append text "# kit: $kit\n"
            if {$device eq "rppd"} {
                append text "# models: $resmodels\n"
                append text "# sizes w l (um): [join $sizes {, }], 0.1 V across, body at 0\n"
                append text "# units: temp C, rsh ohm/sq, rend ohm*um per end, dw um\n"
                append text "# R = rsh * l / (w + dw) + 2 * rend / w, with w and l in um\n"
            } else {
                append text "# models: $capmodels\n"
                append text "# sizes w l (um): [join $sizes {, }], at 1 MHz\n"
                append text "# units: temp C, ca F/um^2, cp F/um\n"
                append text "# C = ca * w * l + cp * 2 * (w + l), with w and l in um\n"
            }
            append text [join [dict get $columns $device] \t]\n
            foreach line $data expect $passivetemps {
                set temp [lindex $line 1]
                if {abs($temp - $expect) > 1e-6} {
                    error "[file join $folder $name.out]: temperature $temp where $expect was expected"
                }
                set values [lrange $line 2 end]
                if {$device eq "rppd"} {
                    set fit [fitrppd $values]
                } else {
                    set fit [fitcmim $values]
                }
                set row [list [rounded $temp]]
                foreach value $fit {
                    lappend row [rounded $value]
                }
                append text [join $row \t]\n
            }
            dict set texts $name $text
        }
    }

    writeall $dir $texts
}

# load

proc ketch::table::load {device corner args} {
    variable cache
    set settings [options load [list -dir "" -kit $ketch::kit] $args]
    ketch::checkkit [dict get $settings -kit]
    set kind [kind $device]
    set dir [dict get $settings -dir]
    if {$dir eq ""} {
        set dir [ketch::path tables]
    }
    lassign [splitname $corner] base temp
    if {$kind ne "mos" && $base ne $corner} {
        error "no table for $device at $corner: $device tables hold every temperature, so name the corner alone"
    }
    set name $base
    if {$temp ne ""} {
        set name [tablename $base $temp]
    }
    set file [file normalize [file join $dir $device.$name.tsv]]
    if {![file exists $file]} {
        error "no table for $device at $corner: $file is missing"
    }
    set stamp [list [file mtime $file] [file size $file]]
    if {[dict exists $cache $file] && [dict get $cache $file stamp] eq $stamp} {
        return [dict get $cache $file table]
    }
    set table [parse $file $kind $device $base $temp [expr {$name ne $base}]]
    dict set cache $file [dict create stamp $stamp table $table]
    return $table
}

proc ketch::table::parse {file kind device corner {temp ""} {named 0}} {
    variable columns
    set names [dict get $columns $kind]
    set f [open $file r]
    set text [read $f]
    close $f
    if {[string index $text end] ne "\n"} {
        error "$file: last line is cut off (no newline at the end)"
    }

    set meta [dict create]
    set header ""
    set rows {}
    set lineno 0
    foreach line [split [string range $text 0 end-1] \n] {
        incr lineno
        if {$header eq ""} {
            if {[string match #* $line]} {
                if {[regexp {^#\s*([a-z]+):\s*(.*)$} $line -> key value]} {
                    dict set meta $key [string trim $value]
                }
                continue
            }
            if {[split $line \t] ne $names} {
                error "$file line $lineno: header '[join [split $line \t]]' is not '[join $names]'"
            }
            set header $line
            continue
        }
        set values [split $line \t]
        if {[llength $values] != [llength $names]} {
            error "$file line $lineno: [llength $values] columns where [llength $names] were expected"
        }
        foreach value $values {
            if {![isnumber $value]} {
                error "$file line $lineno: '$value' is not a number"
            }
        }
        lappend rows [list $lineno $values]
    }
    if {$header eq ""} {
        error "$file: no header line"
    }
    if {![llength $rows]} {
        error "$file: header without rows (truncated)"
    }
    foreach {key value} [list device $device corner $corner] {
        if {![dict exists $meta $key] || [dict get $meta $key] ne $value} {
            error "$file: comment lines do not name $key $value"
        }
    }

    # a temperature line must agree with the name, and a name that carries a temperature needs one
    if {$temp ne "" && ([dict exists $meta temp] || $named)} {
        if {![dict exists $meta temp] || ![isnumber [dict get $meta temp]]
                || abs([dict get $meta temp] - $temp) > 1e-6} {
            error "$file: comment lines do not name temp [rounded $temp]"
        }
    }
    if {$kind eq "mos"} {
        return [parsemos $file $meta $rows]
    }

    set temps {}
    set data {}
    set last ""
    foreach row $rows {
        lassign $row lineno values
        set temp [lindex $values 0]
        if {$last ne "" && $temp <= $last} {
            error "$file line $lineno: temperature $temp does not follow $last in rising order"
        }
        set last $temp
        lappend temps $temp
        lappend data $values
    }
    dict create kind $kind device $device corner $corner file $file meta $meta \
        columns $names temps $temps rows $data
}

proc ketch::table::parsemos {file meta rows} {
    if {![dict exists $meta vgs] || [llength [dict get $meta vgs]] != 3} {
        error "$file: no '# vgs: start stop step' line"
    }
    lassign [dict get $meta vgs] start stop step
    foreach value [list $start $stop $step] {
        if {![isnumber $value]} {
            error "$file: VGS sweep '[dict get $meta vgs]' is not three numbers"
        }
    }
    if {$step <= 0 || $stop <= $start} {
        error "$file: VGS sweep '[dict get $meta vgs]' does not rise"
    }
    set count [expr {round(($stop - $start) / $step) + 1}]

    # rows come in blocks of one L and VDS, each a whole VGS sweep
    set blocks [dict create]
    set lengths {}
    set drains {}
    set key ""
    set k 0
    foreach row $rows {
        lassign $row lineno values
        lassign $values length vds vgs
        set next [list $length $vds]
        if {$next ne $key} {
            if {$key ne "" && $k != $count} {
                error "$file line $lineno: L = [lindex $key 0], VDS = [lindex $key 1] ends after $k of $count VGS rows (truncated)"
            }
            if {[dict exists $blocks $next]} {
                error "$file line $lineno: L = $length, VDS = $vds appears twice"
            }
            set key $next
            set k 0
            if {$length ni $lengths} {
                lappend lengths $length
            }
            if {$vds ni $drains} {
                lappend drains $vds
            }
        }
        set expect [expr {$start + $k * $step}]
        if {abs($vgs - $expect) > 1e-6 * max(1.0, abs($step))} {
            error "$file line $lineno: VGS $vgs where [rounded $expect] was expected (a row is missing or out of order)"
        }
        dict lappend blocks $key $values
        incr k
    }
    if {$k != $count} {
        error "$file line $lineno: L = [lindex $key 0], VDS = [lindex $key 1] ends after $k of $count VGS rows (truncated)"
    }
    foreach length $lengths {
        foreach vds $drains {
            if {![dict exists $blocks [list $length $vds]]} {
                error "$file: no rows for L = $length, VDS = $vds (truncated)"
            }
        }
    }
    dict create kind mos device [dict get $meta device] corner [dict get $meta corner] \
        file $file meta $meta lengths [lsort -real $lengths] drains [lsort -real $drains] \
        blocks $blocks branches [branches $blocks]
}

# each block's gm/ID from its peak to the end of the sweep, with the peak's row and whether the
# branch never rises, so that a lookup can search it by halving
proc ketch::table::branches {blocks} {
    set result {}
    dict for {key block} $blocks {
        set gmids [lmap row $block {lindex $row 4}]
        set peak 0
        for {set i 1} {$i < [llength $gmids]} {incr i} {
            if {[lindex $gmids $i] > [lindex $gmids $peak]} {
                set peak $i
            }
        }
        set branch [lrange $gmids $peak end]
        set falling 1
        for {set i 1} {$i < [llength $branch]} {incr i} {
            if {[lindex $branch $i] > [lindex $branch $i-1]} {
                set falling 0
                break
            }
        }
        dict set result $key [list $peak $falling $branch]
    }
    return $result
}

# lookup

# the one or two table values around x, with their weights
proc ketch::table::bracket {values x what unit device corner} {
    set low [lindex $values 0]
    set high [lindex $values end]
    foreach value $values {
        if {abs($value - $x) <= 1e-9} {
            return [list [list $value 1.0]]
        }
    }
    if {$x < $low || $x > $high} {
        error "$device $corner: $what = $x $unit is outside the table ($low to $high $unit)"
    }
    for {set i 0} {$i < [llength $values] - 1} {incr i} {
        set a [lindex $values $i]
        set b [lindex $values $i+1]
        if {$x > $a && $x < $b} {
            set t [expr {($x - $a) / double($b - $a)}]
            return [list [list $a [expr {1.0 - $t}]] [list $b $t]]
        }
    }
    error "$device $corner: $what = $x $unit falls in no interval of the table"
}

# VGS on the branch from the gm/ID peak up to the end of the sweep; the first interval that holds
# gmid is taken, found by halving where the branch never rises
proc ketch::table::invert {block branch gmid device corner length vds} {
    lassign $branch peak falling gmids
    set most [lindex $gmids 0]
    set least [lindex $gmids end]
    set where "L = $length um, VDS = $vds V"
    if {$gmid > $most} {
        error "$device $corner: gm/ID = $gmid is above the weak-inversion maximum ($most at VGS = [lindex $block $peak 2] V, $where)"
    }
    if {$gmid < $least} {
        error "$device $corner: gm/ID = $gmid is below the least in the table ($least at VGS = [lindex $block end 2] V, $where)"
    }
    set last [expr {[llength $gmids] - 2}]
    set found -1
    if {$falling && $last >= 0} {
        set low 0
        set high [expr {$last + 1}]
        while {$low < $high} {
            set middle [expr {($low + $high) / 2}]
            if {[lindex $gmids $middle] <= $gmid} {
                set high $middle
            } else {
                set low [expr {$middle + 1}]
            }
        }
        set found [expr {max($low - 1, 0)}]
    } else {
        for {set i 0} {$i <= $last} {incr i} {
            if {$gmid <= [lindex $gmids $i] && $gmid >= [lindex $gmids $i+1]} {
                set found $i
                break
            }
        }
    }
    if {$found < 0 || $found > $last} {
        error "$device $corner: gm/ID = $gmid not found on the falling branch ($where)"
    }
    set a [lindex $gmids $found]
    set b [lindex $gmids $found+1]
    set t [expr {$a == $b ? 0.0 : ($a - $gmid) / double($a - $b)}]
    set row {}
    set i [expr {$peak + $found}]
    foreach x [lindex $block $i] y [lindex $block $i+1] {
        lappend row [expr {$x + $t * ($y - $x)}]
    }
    return $row
}

# between L columns VGS is linear in log L, and the other figures follow a power of L
proc ketch::table::across {device corner length short long first second} {
    variable columns
    variable logcolumns
    variable span
    if {$long / double($short) > $span * (1 + 1e-9)} {
        error "$device $corner: L = $length um falls between the columns $short and $long um, too far apart\
            to interpolate (ratio [rounded [expr {$long / double($short)}]], at most $span)"
    }
    set t [expr {log($length / double($short)) / log($long / double($short))}]
    set row {}
    foreach name [dict get $columns mos] a $first b $second {
        if {$name in $logcolumns} {
            if {$a <= 0 || $b <= 0} {
                error "$device $corner: $name is not positive at L = $short or $long um ([rounded $a], [rounded $b]), so it has no logarithm"
            }
            lappend row [expr {exp((1.0 - $t) * log($a) + $t * log($b))}]
        } else {
            lappend row [expr {(1.0 - $t) * $a + $t * $b}]
        }
    }
    return $row
}

proc ketch::table::lookup {device corner args} {
    variable columns
    set settings [options lookup {-L "" -vds "" -gmid "" -dir ""} $args]
    if {[kind $device] ne "mos"} {
        error "ketch::table lookup: $device has no gm/ID table"
    }
    foreach {option what} {-L L -vds VDS -gmid gm/ID} {
        if {[dict get $settings $option] eq ""} {
            error "ketch::table lookup: $option is needed"
        }
        number $what [dict get $settings $option]
    }
    set table [load $device $corner -dir [dict get $settings -dir]]
    set length [dict get $settings -L]
    set vds [dict get $settings -vds]
    set gmid [dict get $settings -gmid]

    # VDS linear inside each L column, then across the two L columns
    set rows {}
    set picks [bracket [dict get $table lengths] $length L um $device $corner]
    foreach pickL $picks {
        set columnL [lindex $pickL 0]
        set sum {}
        foreach name [dict get $columns mos] {
            lappend sum 0.0
        }
        foreach pickV [bracket [dict get $table drains] $vds VDS V $device $corner] {
            lassign $pickV columnV weight
            set key [list $columnL $columnV]
            set row [invert [dict get $table blocks $key] [dict get $table branches $key] $gmid $device $corner $columnL $columnV]
            set next {}
            foreach total $sum value $row {
                lappend next [expr {$total + $weight * $value}]
            }
            set sum $next
        }
        lappend rows $sum
    }
    if {[llength $picks] == 2} {
        set sum [across $device $corner $length [lindex $picks 0 0] [lindex $picks 1 0] {*}$rows]
    }
    set result [dict create]
    foreach name [dict get $columns mos] value $sum {
        dict set result $name $value
    }
    dict set result L $length
    dict set result vds $vds
    dict set result gmid $gmid
    return $result
}

# passive figures

proc ketch::table::attemp {device corner table temp} {
    set temps [dict get $table temps]
    set rows [dict get $table rows]
    set pick [bracket $temps $temp temperature C $device $corner]
    set result {}
    foreach name [lrange [dict get $table columns] 1 end] {
        lappend result 0.0
    }
    foreach item $pick {
        lassign $item at weight
        set row [lrange [lindex $rows [lsearch -exact $temps $at]] 1 end]
        set next {}
        foreach total $result value $row {
            lappend next [expr {$total + $weight * $value}]
        }
        set result $next
    }
    set figures [dict create temp $temp]
    foreach name [lrange [dict get $table columns] 1 end] value $result {
        dict set figures $name $value
    }
    return $figures
}

# a drawn size given with -w and -l, both positive
proc ketch::table::drawn {command settings widthname lengthname} {
    upvar 1 $widthname w $lengthname l
    set w [dict get $settings -w]
    set l [dict get $settings -l]
    if {$w eq "" && $l eq ""} {
        return 0
    }
    number -w $w
    number -l $l
    if {$w <= 0 || $l <= 0} {
        error "ketch::table $command: w and l must be positive"
    }
    return 1
}

proc ketch::table::rppd {corner args} {
    set settings [options rppd {-temp "" -w "" -l "" -dir ""} $args]
    set temp [dict get $settings -temp]
    if {$temp eq ""} {
        error "ketch::table rppd: -temp is needed"
    }
    number -temp $temp
    set table [load rppd $corner -dir [dict get $settings -dir]]
    set figures [attemp rppd $corner $table $temp]
    if {[drawn rppd $settings w l]} {
        dict with figures {
            set r [expr {$rsh * $l / ($w + $dw) + 2.0 * $rend / $w}]
        }
        dict set figures r $r
    }
    return $figures
}

proc ketch::table::cmim {corner args} {
    set settings [options cmim {-temp 27 -w "" -l "" -dir ""} $args]
    set temp [number -temp [dict get $settings -temp]]
    set table [load cap_cmim $corner -dir [dict get $settings -dir]]
    set figures [attemp cap_cmim $corner $table $temp]
    if {[drawn cmim $settings w l]} {
        dict with figures {
            set c [expr {$ca * $w * $l + 2.0 * $cp * ($w + $l)}]
        }
        dict set figures c $c
    }
    return $figures
}

# the bias cell's devices outside the gm/ID tables

namespace eval ketch::table {
    # columns of each kind, the column that keys a block (the gate voltage) and the swept column
    variable sweeps {
        shunt    {columns {vgs vds nmos pmos chain} block vgs swept vds}
        follower {columns {vsb vgs shift} block "" swept vsb}
    }
    variable sweepstep 0.01

    # MN4 sits at VDS 0.08 to 0.3 V in the cell, over which its shift at 0.4 V moves by 3 mV
    variable followervds 0.2
    variable followerstop 0.6

    namespace export shunt follower
}

# table name, MOS corner and temperature of each table, the bias cell's own where none are named
proc ketch::table::sweepcorners {names} {
    if {![llength $names]} {
        dict for {label corner} $ketch::bias::corners {
            if {[dict get $corner mos] ni $names} {
                lappend names [dict get $corner mos]
            }
        }
    }
    set result {}
    foreach name $names {
        lassign [splitname $name] corner temp
        if {![string match mos_* $corner]} {
            error "corner $corner is not a MOS corner"
        }
        ketch::spice::models [list $corner]
        if {$temp eq ""} {
            error "corner $corner has no temperature in the specification: name the table $corner.TEMP"
        }
        lappend result [list [tablename $corner $temp] $corner $temp]
    }
    return $result
}

proc ketch::table::sweephead {kind corner temp} {
    set deck "* ketch table $kind $corner\n"
    append deck [ketch::spice::models [list $corner]]\n
    append deck ".option threads=1\n"
    append deck ".temp $temp\n"
}

proc ketch::table::sweeptext {kind flag corner temp lines columns rows} {
    lassign [kitversion {cornerMOSlv.lib sg13g2_moslv_mod.lib sg13g2_moslv_parm.lib}] kit models
    set text ""
    append text "# generator: ketch::table build $flag (tcl/ketch/table.tcl)\n"
    append text "# device: $kind\n"
    append text "# corner: $corner\n"
    append text "# temp: [rounded $temp]\n"
    append text "# kit: $kit\n"
    append text "# models: $models\n"
    foreach line $lines {
        append text "# $line\n"
    }
    append text [join $columns \t]\n
    foreach row $rows {
        append text [join $row \t]\n
    }
    return $text
}

# shunts: the gate at each supply of the bias corners, VDS from 0 to the supply

proc ketch::table::shuntsupplies {} {
    set supplies [list [dict get $ketch::bias::defaults -vdd]]
    dict for {label corner} $ketch::bias::corners {
        lappend supplies [dict get $corner vdd]
    }
    lmap supply [lsort -real -unique $supplies] {rounded $supply}
}

proc ketch::table::shuntdeck {corner temp supplies} {
    variable sweepstep
    set o $ketch::bias::defaults
    set size [list [dict get $ketch::bias::shunt w] [dict get $ketch::bias::shunt l]]
    set lines {}

    # one source sets VDS of all three: the nmos drain, and through unit followers the pmos drain and
    # the bottom of the chain below the supply
    lappend lines "vsupply sup 0 [lindex $supplies 0]" "vds v 0 0" "ep sup p v 0 1" "ec sup c0 v 0 1"
    lappend lines [ketch::spice::instance mn [ketch::bias::mos $o -nmos v sup vss vss {*}$size]]
    lappend lines [ketch::spice::instance mp [ketch::bias::mos $o -pmos p vss sup sup {*}$size]]
    foreach k {1 2 3 4} {
        set drain c[expr {$k - 1}]
        set source [expr {$k == 4 ? "sup" : "c$k"}]
        lappend lines [ketch::spice::instance mc$k [ketch::bias::mos $o -pmos $drain vss $source sup {*}$size]]
    }

    set deck [sweephead shunt $corner $temp]
    append deck [join $lines \n]\n
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    foreach supply $supplies {
        append deck "alter vsupply dc = $supply\n"
        append deck "dc vds 0 $supply $sweepstep\n"
        append deck "let nmos = -i(vds)\nlet pmos = -i(ep)\nlet chain = -i(ec)\n"
        append deck "wrdata shunt.$supply.out nmos pmos chain\n"
    }
    append deck ".endc\n.end\n"
}

proc ketch::table::buildshunts {names dir jobs} {
    variable sweeps
    variable sweepstep
    set corners [sweepcorners $names]
    set supplies [shuntsupplies]
    set runs {}
    foreach item $corners {
        lassign $item name corner temp
        lappend runs [list shunt.$name [shuntdeck $corner $temp $supplies] [lmap supply $supplies {set supply shunt.$supply.out}]]
    }
    set folders [ketch::spice::batch table $runs -jobs $jobs]

    set w [dict get $ketch::bias::shunt w]
    set l [dict get $ketch::bias::shunt l]
    set ng [dict get [ketch::bias::mos $ketch::bias::defaults -nmos d g s b $w $l] ng]
    set texts {}
    foreach item $corners folder $folders {
        lassign $item name corner temp
        set rows {}
        foreach supply $supplies {
            set count [expr {round($supply / $sweepstep) + 1}]
            set k 0
            foreach line [readdata [file join $folder shunt.$supply.out] {nmos pmos chain} $count] {
                set vds [expr {$k * $sweepstep}]
                if {abs([lindex $line 0] - $vds) > 1e-6} {
                    error "[file join $folder shunt.$supply.out]: sweep point $k is at [lindex $line 0] V, not [rounded $vds] V"
                }
                lappend rows [list $supply [rounded $vds] {*}[lmap value [lrange $line 1 end] {rounded $value}]]
                incr k
            }
        }
        set lines [list "shunt: w [rounded $w] l [rounded $l] ng $ng" "chain: 4" "step: $sweepstep" \
            "units: vgs V, vds V, nmos A, pmos A, chain A" \
            "the nmos with its gate at vgs, source and body at 0 and its drain at vds" \
            "the pmos with its source and body at vgs, gate at 0 and drain at vgs - vds, as a magnitude" \
            "the chain of four pmos of that size in series from vgs down to vgs - vds, gates at 0, bodies at vgs"]
        dict set texts shunt.$name [sweeptext shunt -shunts $corner $temp $lines [dict get $sweeps shunt columns] $rows]
    }
    writeall $dir $texts
}

# follower: the rise of VGS with the source above the body, at the cell's drawn MN4 and its current

proc ketch::table::followerdeck {corner temp} {
    variable sweepstep
    variable followervds
    variable followerstop
    set o $ketch::bias::defaults
    set deck [sweephead follower $corner $temp]
    append deck "vsb s 0 0\nvref r s $followervds\nifollower 0 d [dict get $o -ictat]\n"

    # the gate follows the drain's distance from its reference, bounded to 0 to 2 V because an
    # unbounded loop also settles with the gate far above the supply
    append deck "bgate g 0 v = 1 + tanh(1e4 * (v(d) - v(r)))\n"
    append deck [ketch::spice::instance mf [ketch::bias::mos $o -nmos d g s vss [dict get $o -wn] [dict get $o -l]]]\n
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    append deck "dc vsb 0 $followerstop $sweepstep\n"
    append deck "let vgs = v(g) - v(s)\nlet vds = v(d) - v(s)\n"
    append deck "wrdata follower.out vgs vds\n"
    append deck ".endc\n.end\n"
}

proc ketch::table::buildfollower {names dir jobs} {
    variable sweeps
    variable sweepstep
    variable followervds
    variable followerstop
    set corners [sweepcorners $names]
    set runs {}
    foreach item $corners {
        lassign $item name corner temp
        lappend runs [list follower.$name [followerdeck $corner $temp] follower.out]
    }
    set folders [ketch::spice::batch table $runs -jobs $jobs]

    set o $ketch::bias::defaults
    set device [ketch::bias::mos $o -nmos d g s b [dict get $o -wn] [dict get $o -l]]
    set count [expr {round($followerstop / $sweepstep) + 1}]
    set texts {}
    foreach item $corners folder $folders {
        lassign $item name corner temp
        set file [file join $folder follower.out]
        set rows {}
        set k 0
        foreach line [readdata $file {vgs vds} $count] {
            lassign $line vsb vgs vds
            if {abs($vsb - $k * $sweepstep) > 1e-6} {
                error "$file: sweep point $k is at $vsb V, not [rounded [expr {$k * $sweepstep}]] V"
            }
            if {abs($vds - $followervds) > 1e-3} {
                error "$file: the drain sits at $vds V above the source at vsb = [rounded $vsb] V, not $followervds V"
            }
            if {$k == 0} {
                set base $vgs
            }
            lappend rows [list [rounded [expr {$k * $sweepstep}]] [rounded $vgs] [rounded [expr {$vgs - $base}]]]
            incr k
        }
        set lines [list "follower: w [rounded [dict get $device w]] l [rounded [dict get $device l]] ng [dict get $device ng]" \
            "current: [rounded [dict get $o -ictat]]" "vds: $followervds" "vsb: 0 $followerstop $sweepstep" "step: $sweepstep" \
            "units: vsb V, vgs V, shift V" \
            "sg13_lv_nmos with its body at 0, its source at vsb and its drain vds above the source, at the current above" \
            "shift is vgs less its value at vsb = 0"]
        dict set texts follower.$name [sweeptext follower -follower $corner $temp $lines [dict get $sweeps follower columns] $rows]
    }
    writeall $dir $texts
}

# load

proc ketch::table::loadsweep {kind corner args} {
    variable cache
    variable sweeps
    set settings [options $kind [list -dir "" -kit $ketch::kit] $args]
    ketch::checkkit [dict get $settings -kit]
    if {![dict exists $sweeps $kind]} {
        error "unknown table kind $kind: the bias cell's tables are [join [dict keys $sweeps] {, }]"
    }
    set dir [dict get $settings -dir]
    if {$dir eq ""} {
        set dir [ketch::path tables]
    }
    lassign [splitname $corner] base temp
    set name $base
    if {$temp ne ""} {
        set name [tablename $base $temp]
    }
    set file [file normalize [file join $dir $kind.$name.tsv]]
    if {![file exists $file]} {
        error "no table for $kind at $corner: $file is missing"
    }
    set stamp [list [file mtime $file] [file size $file]]
    if {[dict exists $cache $file] && [dict get $cache $file stamp] eq $stamp} {
        return [dict get $cache $file table]
    }
    set table [parsesweep $file $kind $base $temp]
    dict set cache $file [dict create stamp $stamp table $table]
    return $table
}

proc ketch::table::parsesweep {file kind corner temp} {
    variable sweeps
    set names [dict get $sweeps $kind columns]
    set f [open $file r]
    set text [read $f]
    close $f
    if {$text eq ""} {
        error "$file: empty"
    }
    if {[string index $text end] ne "\n"} {
        error "$file: last line is cut off (no newline at the end)"
    }

    set meta [dict create]
    set header ""
    set rows {}
    set lineno 0
    foreach line [split [string range $text 0 end-1] \n] {
        incr lineno
        if {$header eq ""} {
            if {[string match #* $line]} {
                if {[regexp {^#\s*([a-z]+):\s*(.*)$} $line -> key value]} {
                    dict set meta $key [string trim $value]
                }
                continue
            }
            if {[split $line \t] ne $names} {
                error "$file line $lineno: header '[join [split $line \t]]' is not '[join $names]'"
            }
            set header $line
            continue
        }
        set values [split $line \t]
        if {[llength $values] != [llength $names]} {
            error "$file line $lineno: [llength $values] columns where [llength $names] were expected"
        }
        foreach value $values {
            if {![isnumber $value]} {
                error "$file line $lineno: '$value' is not a number"
            }
        }
        lappend rows [list $lineno $values]
    }
    if {$header eq ""} {
        error "$file: no header line"
    }
    if {![llength $rows]} {
        error "$file: header without rows (truncated)"
    }
    foreach {key value} [list device $kind corner $corner] {
        if {![dict exists $meta $key] || [dict get $meta $key] ne $value} {
            error "$file: comment lines do not name $key $value"
        }
    }
    if {$temp ne "" && (![dict exists $meta temp] || ![isnumber [dict get $meta temp]]
            || abs([dict get $meta temp] - $temp) > 1e-6)} {
        error "$file: comment lines do not name temp [rounded $temp]"
    }
    if {![dict exists $meta step] || ![isnumber [dict get $meta step]] || [dict get $meta step] <= 0} {
        error "$file: no '# step: V' line"
    }
    set step [dict get $meta step]

    # blocks of one gate voltage (one block where the kind has none), each swept from 0 in steps up to its end
    set block [dict get $sweeps $kind block]
    set swept [dict get $sweeps $kind swept]
    if {$block eq ""} {
        if {![dict exists $meta $swept] || [llength [dict get $meta $swept]] != 3
                || ![isnumber [lindex [dict get $meta $swept] 1]]} {
            error "$file: no '# $swept: start stop step' line"
        }
        set stop [lindex [dict get $meta $swept] 1]
    }
    set keys {}
    set blocks [dict create]
    set key ""
    set k 0
    set last ""
    foreach row $rows {
        lassign $row lineno values
        set next [expr {$block eq "" ? 0 : [lindex $values 0]}]
        set x [lindex $values [expr {$block eq "" ? 0 : 1}]]
        if {$key eq "" || $next != $key} {
            if {$key ne ""} {
                sweepend $file $lineno $block $key $swept $last [expr {$block eq "" ? $stop : $key}]
                if {$next <= $key} {
                    error "$file line $lineno: $block $next does not follow $key in rising order"
                }
            }
            set key $next
            lappend keys $key
            set k 0
        }
        set expect [expr {$k * $step}]
        if {abs($x - $expect) > 1e-6} {
            error "$file line $lineno: $swept $x where [rounded $expect] was expected (a row is missing or out of order)"
        }
        dict lappend blocks $key $values
        set last $x
        incr k
    }
    sweepend $file $lineno $block $key $swept $last [expr {$block eq "" ? $stop : $key}]
    dict create kind $kind corner $corner file $file meta $meta columns $names keys $keys blocks $blocks
}

proc ketch::table::sweepend {file lineno block key swept last stop} {
    if {abs($last - $stop) > 1e-6} {
        set what [expr {$block eq "" ? "the sweep" : "$block = $key"}]
        error "$file line $lineno: $what ends at $swept = $last, short of [rounded $stop] (truncated)"
    }
}

# lookup, linear inside the table only

proc ketch::table::sweeplookup {kind corner table key x} {
    variable sweeps
    set block [dict get $sweeps $kind block]
    set swept [dict get $sweeps $kind swept]
    set column [expr {$block eq "" ? 0 : 1}]
    set sum [lmap name [dict get $table columns] {expr {0.0}}]
    set picks [list [list 0 1.0]]
    if {$block ne ""} {
        set picks [bracket [dict get $table keys] $key [string toupper $block] V $kind $corner]
    }
    foreach pick $picks {
        lassign $pick at weight
        set rows [dict get $table blocks $at]
        set values [lmap row $rows {lindex $row $column}]
        foreach inner [bracket $values $x [string toupper $swept] V $kind $corner] {
            lassign $inner value share
            set row [lindex $rows [lsearch -exact -real $values $value]]
            set sum [lmap total $sum item $row {expr {$total + $weight * $share * $item}}]
        }
    }
    set result [dict create]
    foreach name [dict get $table columns] value $sum {
        dict set result $name $value
    }
    return $result
}

proc ketch::table::shunt {corner args} {
    set settings [options shunt {-vgs "" -vds "" -dir ""} $args]
    foreach {option what} {-vgs VGS -vds VDS} {
        if {[dict get $settings $option] eq ""} {
            error "ketch::table shunt: $option is needed"
        }
        number $what [dict get $settings $option]
    }
    set table [loadsweep shunt $corner -dir [dict get $settings -dir]]
    sweeplookup shunt $corner $table [dict get $settings -vgs] [dict get $settings -vds]
}

proc ketch::table::follower {corner args} {
    set settings [options follower {-vsb "" -dir ""} $args]
    if {[dict get $settings -vsb] eq ""} {
        error "ketch::table follower: -vsb is needed"
    }
    number VSB [dict get $settings -vsb]
    set table [loadsweep follower $corner -dir [dict get $settings -dir]]
    sweeplookup follower $corner $table "" [dict get $settings -vsb]
}
