package require Tcl 8.6

namespace eval ketch {
    variable version 0.1
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
    variable db [dict create]
    variable kit ihp-sg13g2

    namespace export table lna notch emit layout calsweep verify
}

# the kit's .spiceinit reads PDK, and the machine's default is another kit
set ::env(PDK) $ketch::kit
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

proc ketch::path {args} {
    variable root
    file join $root {*}$args
}

proc ketch::build {args} {
    if {[info exists ::env(KETCH_BUILD)]} {
        return [file join $::env(KETCH_BUILD) {*}$args]
    }
    path build {*}$args
}

# a run folder of this process alone, so that two runs at once never share one;
# folders that a finished process left under the same step are removed first
proc ketch::rundir {step args} {
    set top [build runs]
    foreach old [glob -nocomplain -types d -directory $top $step-*] {
        set owner [string range [file tail $old] [string length $step-] end]
        if {[string is integer -strict $owner] && $owner != [pid] && ![file exists /proc/$owner]} {
            file delete -force $old
        }
    }
    file join $top $step-[pid] {*}$args
}

proc ketch::kitdir {args} {
    variable kit
    set dir [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $dir]} {
        error "kit $kit not found under PDK_ROOT ($::env(PDK_ROOT))"
    }
    file join $dir {*}$args
}

# only the one kit is supported
proc ketch::checkkit {name} {
    variable kit
    if {$name ne $kit} {
        error "unknown kit $name: ketch supports $kit only"
    }
    kitdir
    return $name
}

# tools, Tcl packages and kit files that a step needs, checked once before it starts
proc ketch::ready {tools {packages {}}} {
    variable kit
    foreach tool $tools {
        unset -nocomplain ::auto_execs($tool)
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    foreach name $packages {
        if {[catch {package require $name}]} {
            error "Tcl package $name is not installed (tcllib)"
        }
    }
    kitdir
    foreach file {
        libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib
        libs.tech/xschem/xschemrc libs.tech/magic/ihp-sg13g2.magicrc
    } {
        if {![file readable [kitdir $file]]} {
            error "kit $kit under PDK_ROOT ($::env(PDK_ROOT)) has no $file"
        }
    }
}

# a design script's body: an error prints its message alone, and its traceback
# only where KETCH_TRACE is set
proc ketch::main {name body} {
    if {[catch {uplevel #0 $body} message options]} {
        puts stderr "$name: $message"
        if {[info exists ::env(KETCH_TRACE)] && $::env(KETCH_TRACE) ni {"" 0}} {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}

proc ketch::say {text} {
    puts stdout $text
    flush stdout
}

proc ketch::nproc {} {
    if {[info exists ::env(KETCH_JOBS)]} {
        return $::env(KETCH_JOBS)
    }
    if {[catch {exec nproc} n]} {
        return 2
    }
    return $n
}

# options as a dict over their defaults; flags take no value
proc ketch::options {command defaults arguments {flags {}}} {
    set result $defaults
    foreach flag $flags {
        dict set result $flag 0
    }
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        if {$option in $flags} {
            dict set result $option 1
        } elseif {[dict exists $defaults $option]} {
            if {![llength $arguments]} {
                error "$command: $option needs a value"
            }
            set arguments [lassign $arguments value]
            dict set result $option $value
        } else {
            error "$command: unknown option $option (known: [join [lsort [concat [dict keys $defaults] $flags]] {, }])"
        }
    }
    return $result
}

# design database

proc ketch::dbfile {} {
    build design lna.dict
}

proc ketch::db {op args} {
    variable db
    switch -- $op {
        get {
            if {![dict exists $db {*}$args]} {
                error "design database has no [join $args /]"
            }
            return [dict get $db {*}$args]
        }
        exists {
            return [dict exists $db {*}$args]
        }
        set {
            dict set db {*}$args
            return [lindex $args end]
        }
        unset {
            dict unset db {*}$args
        }
        all {
            return $db
        }
        reset {
            set db [dict create]
        }
        save {
            set file [expr {[llength $args] ? [lindex $args 0] : [dbfile]}]
            file mkdir [file dirname $file]
            set tmp $file.tmp
            set f [open $tmp w]
            dict for {key value} $db {
                puts $f [list $key $value]
            }
            close $f
            file rename -force $tmp $file
            return $file
        }
        load {
            set file [expr {[llength $args] ? [lindex $args 0] : [dbfile]}]
            if {![file readable $file]} {
                error "no design database at $file (run the earlier steps first)"
            }
            set f [open $file r]
            set text [read $f]
            close $f
            if {[catch {dict size $text}]} {
                error "design database $file is not a dict"
            }
            set db $text
            return $file
        }
        default {
            error "ketch::db: unknown operation $op"
        }
    }
}

foreach part {spice table linear core bias emit layout pex bench} {
    set file [file join $ketch::home $part.tcl]
    if {[file exists $file]} {
        source $file
    }
}
unset -nocomplain part file

package provide ketch $ketch::version
