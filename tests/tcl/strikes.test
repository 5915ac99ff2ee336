# Single strikes of 100 fC on the latch's schematic at sf, 1.60 V, -40 C,
# where a struck write driver once flipped the 38-transistor latch: every
# net from each of its diffusions, both stored values, D equal and opposite
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hcg_strikes_[pid]]
file mkdir $::scratch

proc strike_figures {deck} {
    exec tclsh [file join $::root characterise spiceinit.tcl] $::scratch
    set log [exec sh -c "cd '$::scratch' && ngspice -b '$deck' 2>&1"]
    if {![regexp -line {^deck_complete = 1$} $log]} {
        error "$deck did not finish"
    }
    set figures [dict create]
    foreach name {strikes upsets} {
        if {![regexp -line "^$name = (\\d+)\$" $log -> value]} {
            error "$deck printed no $name"
        }
        dict set figures $name $value
    }
    set struck {}
    foreach {line site} [regexp -all -inline -line {^store[01]_d_(?:equal|opposite)_(\w+)_upset = [01]$} $log] {
        lappend struck $site
    }
    dict set figures sites [lsort -unique $struck]
    return $figures
}

test latch-strikes-sf-cold "no single strike of 100 fC on any net of the latch, da, dc and the stacks' middle nodes among them, upsets it at sf, 1.60 V, -40 C" -body {
    set figures [strike_figures [file join $::root studies latch pairs strikes_sf_n40C_1v60.sp]]
    set reached [lmap site {da_nfet da_pfet dc_nfet dc_pfet w0_nfet w1_nfet w2_nfet w3_nfet} {expr {$site in [dict get $figures sites]}}]
    list [dict get $figures strikes] [dict get $figures upsets] $reached
} -result {88 0 {1 1 1 1 1 1 1 1}}

file delete -force $::scratch
cleanupTests
