# usrail's Tcl entry point, run by bin/usrail (which ends the whole run on an interrupt).
set ::usrail_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $::usrail_root lib usrail main.tcl]
exit [usrail::main $argv]
