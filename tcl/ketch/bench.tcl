namespace eval ketch::bench {
    variable boltzmann 1.380649e-23

    variable common {
        -cell lna_top -ports {in out cf0 cf1 cf2 vdd vss} -controls {cf0 cf1 cf2}
        -load 200f -rs 50 -band {0.3e9 3e9}
    }

    variable titles {
        op {supply current at each control setting}
        ac {least voltage gain over the band}
        sp {greatest S11 over the settings and least mu}
        noise {greatest noise figure over the band, 290 K source}
        startup {start-up from a supply ramp}
        tran {two-tone third-order intercept}
    }
}

proc ketch::bench::define {name args} {
    variable common
    variable titles
    switch -- $name {
        op {
            set own {-settings {}}
        }
        ac {
            set own {-setting {}}
        }
        sp {
            set own {-settings {} -stability {} -points 10 -span {10e6 20e9}}
        }
        noise {
            set own {-setting {}}
        }
        startup {
            set own {-setting {} -probes {} -ramp 1e-6 -stop 5e-6 -window 0.5e-6 -step 0.5e-9 -coupling 100p}
        }
        tran {
            set own {-setting {} -pin -30 -tones {1e9 1.01e9} -spacing 10e6 -settle 100e-9 -step 10e-12}
        }
        default {
            error "ketch::bench::define: unknown bench $name (known: [join [dict keys $titles] {, }])"
        }
    }
    set o [ketch::options "ketch::bench::define $name" [dict merge $common $own] $args]
    check $o

    set nets [dict create]
    foreach port [dict get $o -ports] {
        dict set nets $port [expr {$port eq "vss" ? 0 : $port}]
    }
    set elements [list [list vsupply vsource {vdd 0} "{vdd}"]]
    if {[dict exists $o -settings]} {
        if {![llength [dict get $o -settings]]} {
            dict set o -settings [codes [dict get $o -controls]]
        }
        set first [lindex [dict get $o -settings] 0]
    } else {
        if {![llength [dict get $o -setting]]} {
            dict set o -setting [lindex [codes [dict get $o -controls]] 0]
        }
        set first [dict get $o -setting]
    }
    foreach control [dict get $o -controls] {
        set value [dict get $first $control]
        lappend elements [list v$control vsource [list $control 0] [expr {$value eq "vdd" ? "{vdd}" : $value}]]
    }
    lappend elements [list cload capa {out 0} [dict get $o -load]]

    lassign [$name $o] added code supply
    if {$supply ne ""} {
        lset elements 0 3 $supply
    }
    dict create title "lna_top $name bench: [dict get $titles $name]" \
        dut [dict create cell [dict get $o -cell] nets $nets] \
        elements [concat $elements $added] code $code
}

proc ketch::bench::check {o} {
    set ports [dict get $o -ports]
    foreach port {in out vdd vss} {
        if {$port ni $ports} {
            error "ketch::bench::define: -ports lacks $port"
        }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "ketch::bench::define: -ports names a port twice"
    }
    foreach control [dict get $o -controls] {
        if {$control ni $ports || $control in {in out vdd vss}} {
            error "ketch::bench::define: control $control is not a control port of [dict get $o -cell]"
        }
    }
    set settings {}
    if {[dict exists $o -settings]} {
        set settings [dict get $o -settings]
    }
    if {[dict exists $o -setting] && [llength [dict get $o -setting]]} {
        lappend settings [dict get $o -setting]
    }
    foreach setting $settings {
        if {[catch {dict size $setting}]} {
            error "ketch::bench::define: setting '$setting' is not a dict"
        }
        if {[lsort [dict keys $setting]] ne [lsort [dict get $o -controls]]} {
            error "ketch::bench::define: setting '$setting' does not give exactly the controls [dict get $o -controls]"
        }
        dict for {control value} $setting {
            if {$value ne "vdd" && ![ketch::table::isnumber $value]} {
                error "ketch::bench::define: $control must be volts or vdd, not '$value'"
            }
        }
    }
    set band [dict get $o -band]
    if {[llength $band] != 2 || ![ketch::table::isnumber [lindex $band 0]] || ![ketch::table::isnumber [lindex $band 1]]
            || [lindex $band 0] <= 0 || [lindex $band 0] >= [lindex $band 1]} {
        error "ketch::bench::define: -band must be two rising frequencies, not '$band'"
    }
    foreach option {-points -ramp -stop -window -step -pin -spacing -settle} {
        if {[dict exists $o $option] && ![ketch::table::isnumber [dict get $o $option]]} {
            error "ketch::bench::define: $option must be a number, not '[dict get $o $option]'"
        }
    }
    foreach option {-span -tones} {
        if {[dict exists $o $option] && ([llength [dict get $o $option]] != 2
                || ![ketch::table::isnumber [lindex [dict get $o $option] 0]] || ![ketch::table::isnumber [lindex [dict get $o $option] 1]])} {
            error "ketch::bench::define: $option must be two frequencies, not '[dict get $o $option]'"
        }
    }

    # probe names become vectors of the deck beside its own
    if {[dict exists $o -probes]} {
        foreach probe [dict get $o -probes] {
            if {[llength $probe] != 3 || ![regexp {^[a-z]\w*$} [lindex $probe 0]] || ![ketch::table::isnumber [lindex $probe 2]]} {
                error "ketch::bench::define: probe '$probe' is not {NAME EXPRESSION FLOOR}"
            }
            if {[lindex $probe 0] in {idd last supply supply_current idd_end window ripple settled idd_ma}} {
                error "ketch::bench::define: probe name [lindex $probe 0] is taken by the bench itself"
            }
        }
    }
}

# every combination of the controls low and high, the first control as the lowest bit
proc ketch::bench::codes {controls} {
    set result {}
    for {set code 0} {$code < (1 << [llength $controls])} {incr code} {
        set setting [dict create]
        set bit 0
        foreach control $controls {
            dict set setting $control [expr {($code >> $bit) & 1 ? "vdd" : 0}]
            incr bit
        }
        lappend result $setting
    }
    return $result
}

# control-language lines that set the control sources, the supply read through .csparam
proc ketch::bench::apply {setting} {
    set lines {}
    dict for {control value} $setting {
        lappend lines "alter v$control dc = [expr {$value eq "vdd" ? {$&supply} : $value}]"
    }
    join $lines \n
}

# lines that fold the scalar vector into the variable, keeping the greater (max) or lesser (min)
proc ketch::bench::fold {variable vector sense} {
    set compare [dict get {max > min <} $sense]
    return "if $vector $compare \$$variable\n  set $variable = \"\$&$vector\"\nend"
}

proc ketch::bench::start {variable sense} {
    return "set $variable = [dict get {max -1e30 min 1e30} $sense]"
}

proc ketch::bench::head {} {
    return ".option threads=1\n.csparam supply = {vdd}\n.control"
}

proc ketch::bench::op {o} {
    set lines [list [head] [start worst max]]
    foreach setting [dict get $o -settings] {
        lappend lines [apply $setting] op "let idd = -1000*i(vsupply)" [fold worst idd max]
    }
    lappend lines {let idd_ma = $worst} {print idd_ma} .endc
    list {} [join $lines \n]
}

# the 50 ohm source through the ideal DC block; ngspice has no ideal block, so 1 F stands in
proc ketch::bench::source {o value} {
    list [list vsource vsource {src 0} $value] \
        [list rsource res {src feed} "[dict get $o -rs] noisy=0"] \
        [list cblock capa {feed in} 1]
}

# least or greatest of the vector over a sweep's points inside the band, whose ends need not be points
proc ketch::bench::inband {vector band sense} {
    lassign $band low high
    set fill [dict get {max -1e30 min 1e30} $sense]
    return "let inside = (real(frequency) ge $low) and (real(frequency) le $high)\nlet extreme = vec$sense\($vector * inside + $fill * (1 - inside))"
}

proc ketch::bench::ac {o} {
    lassign [dict get $o -band] low high
    set lines [list [head] [start least min]]
    lappend lines "ac dec 20 10meg 10g" "let gain = db(v(out)/v(in))" [inband gain [dict get $o -band] min] [fold least extreme min]
    # lin 2 gives a single point in ngspice, so the band ends come from lin 3
    lappend lines "ac lin 3 $low $high" "let extreme = vecmin(db(v(out)/v(in)))" [fold least extreme min]
    lappend lines {let gain_min_db = $least} {print gain_min_db} .endc
    list [source $o {dc 0 ac 1}] [join $lines \n]
}

proc ketch::bench::sp {o} {
    lassign [dict get $o -band] low high
    lassign [dict get $o -span] first last
    set elements [list \
        [list vport1 vsource {port1 0} "dc 0 ac 1 portnum 1 z0 [dict get $o -rs]"] \
        [list cblock1 capa {port1 in} 1] \
        [list vport2 vsource {port2 0} {dc 0 ac 1 portnum 2 z0 1e6}] \
        [list cblock2 capa {port2 out} 1]]

    set lines [list [head] [start s11 max]]
    foreach setting [dict get $o -settings] {
        lappend lines [apply $setting] "sp lin [dict get $o -points] $low $high" \
            "let extreme = vecmax(db(s_1_1))" [fold s11 extreme max]
    }
    lappend lines {let s11_max_db = $s11} {print s11_max_db}

    set stability [dict get $o -stability]
    if {![llength $stability]} {
        set stability [dict get $o -settings]
    }
    set mu "(1 - mag(s_1_1)^2) / (mag(s_2_2 - (s_1_1*s_2_2 - s_1_2*s_2_1) * (real(s_1_1) - j(imag(s_1_1)))) + mag(s_1_2*s_2_1))"
    lappend lines "alter vport2 z0 = [dict get $o -rs]" [start mu min]
    foreach setting $stability {
        lappend lines [apply $setting]
        foreach sweep [list "dec 20 $first $last" "lin 3 $first $last"] {
            lappend lines "sp $sweep" "let extreme = vecmin($mu)" [fold mu extreme min]
        }
    }
    lappend lines {let mu_min = $mu} {print mu_min} .endc
    list $elements [join $lines \n]
}

proc ketch::bench::noise {o} {
    variable boltzmann
    lassign [dict get $o -band] low high
    set source "4 * $boltzmann * 290 * [dict get $o -rs]"
    set lines [list [head] [start worst max]]
    foreach sweep [list "dec 20 $low $high" "lin 3 $low $high"] {
        lappend lines "noise v(out) vsource $sweep" "setplot previous" \
            "let extreme = vecmax(10 * log10(1 + inoise_spectrum^2 / ($source)))" [fold worst extreme max]
    }
    lappend lines {let nf_max_db = $worst} {print nf_max_db} .endc
    list [source $o {dc 0 ac 1}] [join $lines \n]
}

proc ketch::bench::startup {o} {
    set ramp [dict get $o -ramp]
    set stop [dict get $o -stop]
    set step [dict get $o -step]
    set elements [list \
        [list vsource vsource {src 0} {dc 0}] \
        [list rsource res {src feed} [dict get $o -rs]] \
        [list ccouple capa {feed in} [dict get $o -coupling]]]

    set lines [list [head] op {let idd = -i(vsupply)} {set idd_op = "$&idd"}]
    foreach probe [dict get $o -probes] {
        lassign $probe name expression
        lappend lines "let $name = $expression" "set ${name}_op = \"\$&$name\""
    }

    lappend lines "tran $step $stop 0 $step"
    lappend lines {let last = length(time) - 1} {let supply_current = -i(vsupply)} \
        {let idd_end = supply_current[last]} \
        "let window = time ge [expr {$stop - [dict get $o -window]}]" \
        {let ripple = vecmax(v(out) * window - 1e30 * (1 - window)) - vecmin(v(out) * window + 1e30 * (1 - window))} \
        {let settled = 1} \
        {if abs(idd_end - ($idd_op)) > 0.05 * abs($idd_op)} {  let settled = 0} end \
        {if ripple >= 1e-3} {  let settled = 0} end
    foreach probe [dict get $o -probes] {
        lassign $probe name expression floor
        lappend lines "let $name = $expression" "let ${name}_end = ${name}\[last\]" \
            "if ${name}_end <= 0.5 * (\$${name}_op)" {  let settled = 0} end \
            "if (\$${name}_op) <= $floor" {  let settled = 0} end
    }
    lappend lines {let idd_ma = 1000 * $idd_op} {print settled} {print idd_ma} .endc

    # the supply holds vdd for .op and ramps from zero in the transient
    list $elements [join $lines \n] "dc {vdd} pwl(0 0 $ramp {vdd})"
}

proc ketch::bench::tran {o} {
    set rs [dict get $o -rs]
    lassign [dict get $o -tones] low high
    set spacing [dict get $o -spacing]
    set settle [dict get $o -settle]
    set step [dict get $o -step]
    set pin [dict get $o -pin]

    # the open-circuit amplitude that makes pin dBm available into rs
    set amplitude [format %.6g [expr {sqrt(8 * $rs * 1e-3 * 10 ** ($pin / 10.0))}]]
    set elements [list \
        [list vtone1 vsource {src mid} "dc 0 sin(0 $amplitude $low)"] \
        [list vtone2 vsource {mid 0} "dc 0 sin(0 $amplitude $high)"] \
        [list rsource res {src feed} $rs] \
        [list cblock capa {feed in} 1]]

    # a window of exactly one period of the tone spacing on a uniform grid, where every
    # product is a whole number of cycles, so a plain correlation picks each line exactly
    set window [expr {1.0 / $spacing}]
    set count [expr {round($window / $step)}]
    if {abs($count * $step - $window) > 1e-6 * $window} {
        error "ketch::bench::define tran: -step $step does not divide the period of -spacing $spacing"
    }
    set lines [list [head] "tran $step [expr {$settle + $window}] $settle $step" "linearize v(out)" \
        "let t = time\[0,[expr {$count - 1}]\]" "let y = v(out)\[0,[expr {$count - 1}]\]"]
    foreach {name frequency} [list fundamental_low $low fundamental_high $high \
            product_low [format %.9g [expr {2 * $low - $high}]] product_high [format %.9g [expr {2 * $high - $low}]]] {
        lappend lines "let phase = 2 * pi * $frequency * t" \
            "let $name = 2 * sqrt(mean(y * cos(phase))^2 + mean(y * sin(phase))^2)"
    }
    lappend lines [start least min] \
        "let extreme = $pin + 10 * log10(fundamental_low / product_low)" [fold least extreme min] \
        "let extreme = $pin + 10 * log10(fundamental_high / product_high)" [fold least extreme min] \
        {let iip3_dbm = $least} {print iip3_dbm} .endc
    list $elements [join $lines \n]
}

proc ketch::bench::deck {definition} {
    foreach key {title dut elements code} {
        if {![dict exists $definition $key]} {
            error "ketch::bench::deck: definition has no $key"
        }
    }
    set lines [list [dict get $definition title]]
    set dut [dict get $definition dut]
    lappend lines "xdut [join [dict values [dict get $dut nets]]] [dict get $dut cell]"
    foreach element [dict get $definition elements] {
        lassign $element name kind nets value
        if {$kind ni {vsource isource res capa ind}} {
            error "ketch::bench::deck: element $name has unknown kind $kind"
        }
        lappend lines "$name [join $nets] $value"
    }
    lappend lines [dict get $definition code] .end
    join $lines \n
}

proc ketch::bench::readfile {file} {
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

proc ketch::bench::run {deck args} {
    set o [ketch::options ketch::bench::run {-corner {mos_tt res_typ cap_typ} -temp 27 -vdd 1.2 -dut "" -dir ""} $args]
    if {![file isfile $deck] || ![file readable $deck]} {
        error "bench deck $deck not found"
    }
    foreach option {-temp -vdd} {
        ketch::table::number "ketch::bench::run $option" [dict get $o $option]
    }
    set name [file rootname [file tail $deck]]
    set dir [dict get $o -dir]
    if {$dir eq ""} {
        set dir [ketch::build runs bench $name]
    }
    set dir [file normalize $dir]

    set head [list [ketch::spice::models [dict get $o -corner]] ".temp [dict get $o -temp]" ".param vdd=[dict get $o -vdd]"]
    set dut [dict get $o -dut]
    if {$dut ne ""} {
        if {![file readable $dut]} {
            error "bench deck $deck: netlist $dut not found"
        }
        lappend head ".include [file normalize $dut]"
    }
    set lines [split [string trimright [readfile $deck] \n] \n]
    set text [join [concat [lrange $lines 0 0] $head [lrange $lines 1 end]] \n]
    if {![ketch::spice::onethread $text]} {
        error "bench deck $deck sets neither .option threads=1 nor num_threads=1"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }

    file delete -force $dir
    file mkdir $dir
    set file [file join $dir $name.sp]
    set f [open $file w]
    puts $f $text
    close $f
    file copy -force [ketch::spice::spiceinit] [file join $dir .spiceinit]

    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec ngspice -b $name.sp >& $name.log} message options]
    } finally {
        cd $here
    }
    set where "bench deck $deck (run $file, log $log)"
    if {$status} {
        error "$where: ngspice failed ([lindex [dict get $options -errorcode] end])"
    }
    figures [readfile $log] $where
}

# the name = number lines of a log; a meas line may carry its at= and similar fields after the number
proc ketch::bench::figures {text where} {
    set line [ketch::spice::errorline $text]
    if {$line ne ""} {
        error "$where: ngspice reported '$line'"
    }
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\S*error\s*:|^\s*meas\s.*\mfailed\M|^warning from checkvalid} $line]} {
            error "$where: ngspice reported '[string trim $line]'"
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name rest]} {
            continue
        }
        set value [lindex [split $rest] 0]
        if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
            error "$where: $name printed as $value"
        }
        if {![regexp {^(\S+)((\s+\w+=\s*\S+)*)$} $rest -> value fields] || ![ketch::table::isnumber $value]} {
            error "$where: unparsed figure line '[string trim $line]'"
        }
        if {[dict exists $result $name]} {
            error "$where: $name printed twice"
        }
        dict set result $name $value
    }
    if {![dict size $result]} {
        error "$where: no figure printed"
    }
    return $result
}

# the benches that signoff/lna.toml names, set from the design database
proc ketch::bench::standard {} {
    set predict [ketch::db get core predict]
    set options [ketch::db get core options]
    set bits [dict get $options -cf_bits]
    set controls [lmap bit [lrange {0 1 2 3 4 5 6 7} 0 $bits-1] {set bit cf$bit}]
    set ports [concat in out $controls vdd vss]
    set common [list -ports $ports -controls $controls -band [dict get $options -band] \
        -rs [dict get $options -rs] -load [dict get $options -cload]]

    # notch off: the CF code that the sizing assigned
    set off [lindex [codes $controls] [dict get $predict whole cf_code]]

    # each self-biased cell by the voltage across its resistor, held above half its sized value
    set bias [ketch::db get bias predict]
    set typical [dict get $bias tt [format %g [dict get $options -vdd]]]
    set ctat [dict get $bias probe value]
    set ptat [expr {[dict get $typical iptat] * [dict get $bias r1]}]
    set probes [list \
        [list vgsr "v(xdut.xbias.[dict get $bias probe net])" [expr {0.5 * $ctat}]] \
        [list beta "v(vdd,xdut.xbias.pr)" [expr {0.5 * $ptat}]]]

    set benches [dict create]
    dict set benches op [define op {*}$common]
    dict set benches ac [define ac {*}$common -setting $off]
    dict set benches sp [define sp {*}$common -settings [list $off] -stability [codes $controls]]
    dict set benches noise [define noise {*}$common -setting $off]
    dict set benches startup [define startup {*}$common -setting $off -probes $probes]
    dict set benches tran [define tran {*}$common -setting $off]
    ketch::db set benches $benches
    return [dict keys $benches]
}
