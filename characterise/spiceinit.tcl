# The kit's ngspice start-up, read from libs.tech/ngspice/spinit, followed by
# one thread and a fixed seed. Every ngspice process of the project starts
# with it, as sign-off's do: without it BSIM4's parameter check clamps A1 and
# A2 and the kit's compatibility mode is off, which slows edges at ff, -40 C
# by up to 5.5 %.
#
#   tclsh characterise/spiceinit.tcl FOLDER    writes FOLDER/.spiceinit

namespace eval char::spiceinit {}

proc char::spiceinit::path {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's ngspice start-up cannot be read"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit]
}

# The kit's commands, without its comments, then our own two
proc char::spiceinit::lines {} {
    set path [path]
    if {![file readable $path]} {
        error "no ngspice start-up at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set commands {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^set\s+\w+} $line]} {
            error "$path: a line that is not a set command: $line"
        }
        lappend commands $line
    }
    if {![llength $commands]} {
        error "$path holds no command"
    }
    return [concat $commands [list "set num_threads=1" "set rndseed=1"]]
}

# A batch run reads .spiceinit from its working folder before its deck
proc char::spiceinit::write {folder} {
    set lines [lines]
    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "* written by characterise/spiceinit.tcl from [path]"
    puts $handle [join $lines "\n"]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh characterise/spiceinit.tcl FOLDER"
        exit 2
    }
    if {[catch {char::spiceinit::write [lindex $argv 0]} message]} {
        puts stderr "spiceinit: $message"
        exit 1
    }
}
