# The specification's corners, read from the locked limits file

namespace eval char::corners {
    variable limits [file join $char::root signoff hcg.limits.toml]
}

proc char::corners::all {} {
    variable limits
    if {![file readable $limits]} {
        error "no limits file at $limits"
    }
    set handle [open $limits r]
    set lines [split [read $handle] "\n"]
    close $handle
    set corners {}
    set current ""
    set inside 0
    foreach line $lines {
        set text [string trim $line]
        if {[string match {\[*} $text]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$text eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $text -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend corners $current
    }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of $limits has no $key"
            }
        }
    }
    return $corners
}

proc char::corners::find {name} {
    foreach corner [all] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner named $name in the specification"
}
