# ngspice sessions in pipe mode, one thread each, started with the kit's own
# initialisation and no user's or local .spiceinit.
#
# A session loads its deck once (the models take seconds) and then runs many
# points. Three hazards of pipe mode are handled here and nowhere else: every
# point starts with `destroy all`, because after a failed reset ngspice keeps
# the old vectors and `meas` prints the last point's value again; any line
# that starts with "Error" or "could not find" fails the point and restarts
# the session, because later `alterparam` commands in a failed session are
# ignored; and the temperature is a deck parameter, since an `option temp`
# sent before `reset` is undone.

source [file join [file dirname [file normalize [info script]]] spiceinit.tcl]

namespace eval char::session {
    variable marker __hcg_done__
    # a point that prints nothing for this long has hung: it fails
    variable patience_ms 600000
}

proc char::session::start {deck} {
    if {![file readable $deck]} {
        error "no deck at $deck"
    }
    set init [char::spiceinit::lines]
    set folder [file dirname [file normalize $deck]]
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -n -p 2>@1" r+]
    cd $here
    fconfigure $channel -buffering line -blocking 0
    set session [dict create channel $channel deck [file normalize $deck] folder $folder serial 0]
    set result [send $session [concat $init [list "set noaskquit" "source [file tail $deck]"]]]
    if {[dict get $result status] ne "ok"} {
        close_session $session
        error "ngspice cannot load [file tail $deck]: [join [dict get $result errors] {; }]"
    }
    return $session
}

# Sends commands and reads until they are done: a dict of status (ok or
# failed), lines and errors
proc char::session::send {session commands} {
    variable marker
    variable patience_ms
    set channel [dict get $session channel]
    set end "$marker[clock microseconds]"
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo $end"
    flush $channel

    set lines {}
    set errors {}
    set waited 0
    while {1} {
        set count [gets $channel line]
        if {$count < 0} {
            if {[eof $channel]} {
                lappend errors "ngspice ended"
                break
            }
            if {$waited >= $patience_ms} {
                lappend errors "no answer within [expr {$patience_ms / 1000}] s"
                break
            }
            after 5
            incr waited 5
            continue
        }
        if {[string trim $line] eq $end} {
            break
        }
        set text [string trimleft $line]
        if {[regexp -nocase {^(error|could not find)} $text] || [regexp -nocase {^\s*stderr\s+error} $text]} {
            lappend errors $text
        }
        lappend lines $line
    }
    return [dict create status [expr {[llength $errors] ? "failed" : "ok"}] lines $lines errors $errors]
}

# Closing in blocking mode waits for ngspice to exit, so that its CPU time
# reaches the job's own accounting
proc char::session::close_session {session} {
    set channel [dict get $session channel]
    catch {
        puts $channel "quit"
        flush $channel
    }
    catch {fconfigure $channel -blocking 1}
    catch {close $channel}
}

# One point: clears the vectors, sets the parameters, resets and runs the
# commands. A failed point closes the session and opens a fresh one, which
# it returns beside the result.
proc char::session::point {session parameters commands} {
    set lines [list "destroy all"]
    dict for {name value} $parameters {
        lappend lines "alterparam $name=$value"
    }
    lappend lines reset {*}$commands
    set result [send $session $lines]
    if {[dict get $result status] ne "ok"} {
        set deck [dict get $session deck]
        close_session $session
        set session [start $deck]
    }
    return [list $session $result]
}

# "name = value" lines of meas and print, as a dict
proc char::session::values {lines} {
    set found [dict create]
    foreach line $lines {
        if {[regexp {^\s*([A-Za-z_][\w.()#]*)\s*=\s*([-+0-9.eE]+)} $line -> name value] && [string is double -strict $value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}
