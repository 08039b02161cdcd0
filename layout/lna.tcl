lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tcl]

if {[catch {
    package require ketch
    drc off
    ketch::db reset
    if {[info exists env(KETCH_DB)] && $env(KETCH_DB) ne ""} {
        ketch::db load $env(KETCH_DB)
    } else {
        ketch::db load
    }
    set cells lna_stage1
    if {[info exists env(KETCH_CELLS)] && $env(KETCH_CELLS) ne ""} {
        set cells $env(KETCH_CELLS)
    }
    foreach file [ketch::layout {*}$cells] {
        puts "wrote $file"
    }
} message]} {
    puts "ketch layout error: $message"
    if {[info exists env(KETCH_TRACE)] && $env(KETCH_TRACE) ni {"" 0}} {
        puts stderr $::errorInfo
    }
    flush stdout
    exit 1
}
puts "ketch layout done"
flush stdout
quit -noprompt
