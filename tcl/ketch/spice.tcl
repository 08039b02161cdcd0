namespace eval ketch::spice {
    variable libraries {
        mos cornerMOSlv.lib
        res cornerRES.lib
        cap cornerCAP.lib
        hbt cornerHBT.lib
        dio cornerDIO.lib
    }
    variable sections [dict create]
}

proc ketch::spice::modeldir {} {
    ketch::kitdir libs.tech ngspice models
}

proc ketch::spice::libsections {file} {
    variable sections
    if {[dict exists $sections $file]} {
        return [dict get $sections $file]
    }
    if {![file readable $file]} {
        error "corner library $file not found"
    }
    set f [open $file r]
    set names {}
    while {[gets $f line] >= 0} {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name]} {
            lappend names $name
        }
    }
    close $f
    dict set sections $file $names
    return $names
}

proc ketch::spice::models {corners} {
    variable libraries
    set lines {}
    foreach corner $corners {
        set kind [lindex [split $corner _] 0]
        if {![dict exists $libraries $kind]} {
            error "unknown corner $corner: corners start with [join [dict keys $libraries] {_, }]_"
        }
        set file [file join [modeldir] [dict get $libraries $kind]]
        if {$corner ni [libsections $file]} {
            error "unknown corner $corner: $file has no section of that name"
        }
        lappend lines ".lib $file $corner"
    }
    join $lines \n
}

proc ketch::spice::spiceinit {} {
    set file [ketch::kitdir libs.tech ngspice .spiceinit]
    if {![file readable $file]} {
        error "the kit's .spiceinit is missing ($file)"
    }
    return $file
}

# a testbench line for a device of a cell, its nets renamed through map and vss as ground
proc ketch::spice::instance {name device {map {}}} {
    set pins [expr {[dict exists $device d] ? {d g s b} : {p n}}]
    set nets [lmap pin $pins {
        set net [dict get $device $pin]
        if {[dict exists $map $net]} {
            set net [dict get $map $net]
        }
        expr {$net eq "vss" ? 0 : $net}
    }]
    set model [dict get $device model]
    set sizes "w=[dict get $device w]u l=[dict get $device l]u"
    switch -- $model {
        sg13_lv_nmos - sg13_lv_pmos {
            append sizes " ng=[dict get $device ng]"
        }
        rppd {
            lappend nets 0
            append sizes " b=[dict get $device b]"
        }
        cap_cmim {
        }
        default {
            error "no instance line for model $model"
        }
    }
    return "x[string tolower $name] [join $nets] $model $sizes"
}

# the name = number lines that an ngspice print left in file, every name asked for
proc ketch::spice::values {file names} {
    if {![file exists $file]} {
        error "no output $file"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    set result [dict create]
    foreach name $names {
        if {![regexp -line -- "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![ketch::table::isnumber $value]} {
            error "$file: no number for $name"
        }
        dict set result $name $value
    }
    return $result
}

# lines that mean a run is void even when ngspice exits with 0
proc ketch::spice::errorline {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(fatal\s+)?error(\s*:|\s*\(|\s+on\s+line|\s+opening\s|\s+in\s)} $line]
            || [regexp -nocase {simulation interrupted due to error|simulation\(s\) aborted|no simulations run} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc ketch::spice::onethread {text} {
    regexp -nocase -line {^\s*(\.options?\s.*\mthreads\s*=\s*1\M|set\s+num_threads\s*=\s*1\M)} $text
}

proc ketch::spice::batch {step runs args} {
    set jobs [ketch::nproc]
    foreach {option value} $args {
        switch -- $option {
            -jobs {
                set jobs $value
            }
            default {
                error "ketch::spice::batch: unknown option $option"
            }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "ketch::spice::batch: -jobs must be a positive integer, not '$jobs'"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    set init [spiceinit]

    # write every deck before the first starts
    set queue {}
    set folders {}
    foreach run $runs {
        lassign $run name deck outputs
        if {$name eq "" || [regexp {[/\s]} $name]} {
            error "ketch::spice::batch: bad run name '$name'"
        }
        if {![onethread $deck]} {
            error "deck $name sets neither .option threads=1 nor num_threads=1"
        }
        set dir [ketch::rundir $step $name]
        file delete -force $dir
        file mkdir $dir
        set f [open [file join $dir $name.sp] w]
        puts $f $deck
        close $f
        file copy -force $init [file join $dir .spiceinit]
        lappend queue [list $name $dir $outputs]
        lappend folders $dir
    }

    variable state
    set state [dict create running {} failure ""]
    set here [pwd]
    while {[llength $queue] || [dict size [dict get $state running]]} {
        while {[llength $queue] && [dict size [dict get $state running]] < $jobs
                && [dict get $state failure] eq ""} {
            set queue [lassign $queue next]
            start $step {*}$next $here
        }
        if {[dict get $state failure] ne ""} {
            stop
            error [dict get $state failure]
        }
        if {![dict size [dict get $state running]]} {
            break
        }
        vwait ketch::spice::state
    }
    if {[dict get $state failure] ne ""} {
        error [dict get $state failure]
    }
    return $folders
}

proc ketch::spice::start {step name dir outputs here} {
    variable state
    set log [open [file join $dir $name.log] w]
    cd $dir
    try {
        set pipe [open |[list ngspice -b $name.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $pipe -blocking 0 -translation auto
    dict set state running $pipe [dict create step $step name $name dir $dir \
        outputs $outputs log $log start [clock milliseconds]]
    fileevent $pipe readable [list ketch::spice::collect $pipe]
}

# an error here would otherwise leave vwait waiting for ever
proc ketch::spice::collect {pipe} {
    variable state
    set run [dict get $state running $pipe]
    if {[catch {finish $pipe} message]} {
        catch {close $pipe}
        catch {close [dict get $run log]}
        dict unset state running $pipe
        if {[dict get $state failure] eq ""} {
            dict set state failure "ngspice run [dict get $run name]: $message"
        }
    }
}

proc ketch::spice::finish {pipe} {
    variable state
    set run [dict get $state running $pipe]
    set log [dict get $run log]
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }

    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
            }
            CHILDKILLED {
                set status "killed by [lindex $code 2]"
            }
            default {
                set status $message
            }
        }
    }
    close $log
    dict unset state running $pipe

    dict with run {}
    set logfile [file join $dir $name.log]
    set f [open $logfile r]
    set line [errorline [read $f]]
    close $f
    set failure ""
    if {$status ne "0"} {
        set failure "ngspice run $name failed (exit $status"
        if {$line ne ""} {
            append failure ", '$line'"
        }
        append failure "): deck [file join $dir $name.sp], log $logfile"
    } elseif {$line ne ""} {
        set failure "ngspice run $name reported '$line': deck [file join $dir $name.sp], log $logfile"
    }
    if {$failure eq ""} {
        foreach output $outputs {
            if {![file exists [file join $dir $output]]} {
                set failure "ngspice run $name left no $output: deck [file join $dir $name.sp], log $logfile"
                break
            }
        }
    }
    if {$failure ne ""} {
        if {[dict get $state failure] eq ""} {
            dict set state failure $failure
        }
    } else {
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        ketch::say [format "%s: %s done (%.1f s)" $step $name $seconds]
    }
    set state $state
}

# a failed batch ends the runs it started, so nothing writes into the folders later
proc ketch::spice::stop {} {
    variable state
    dict for {pipe run} [dict get $state running] {
        foreach id [pid $pipe] {
            catch {exec kill $id}
        }
        catch {close $pipe}
        catch {close [dict get $run log]}
    }
    dict set state running {}
}
