# Writes the site LEF from the template: tclsh generator/write_site.tcl PATH
source [file join [file dirname [file normalize [info script]]] hcg.tcl]
hcg::write_site_lef [lindex $argv 0]
