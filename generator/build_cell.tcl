# Builds one cell in batch Magic: HCG_FAMILY, HCG_DRIVE and HCG_BUILD from the environment
source [file join [file dirname [file normalize [info script]]] hcg.tcl]

set options {}
if {[info exists ::env(HCG_BUILD)]} {
    lappend options -build $::env(HCG_BUILD)
}
if {[info exists ::env(HCG_TOPOLOGY)]} {
    lappend options -topology $::env(HCG_TOPOLOGY)
}
if {[catch {hcg::generate $::env(HCG_FAMILY) $::env(HCG_DRIVE) {*}$options} message]} {
    puts stderr "hcg: $message"
    exit 1
}
puts "hcg: built $message"
quit -noprompt
