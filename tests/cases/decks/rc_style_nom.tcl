# decks case rc_style_nom.tcl: the hrlc extraction script asking Magic for the nominal style
if {[catch {

addpath BUILD/rclamp_mim/layout
load rclamp_mim
flatten rclamp_mim_pex
load rclamp_mim_pex
select top cell
extract style ngspice()
puts "USRAIL_STYLE_READBACK"
extract style
extract path .
extract do resistance
extract all
extresist all
ext2spice subcircuit top on
ext2spice extresist on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o rclamp_mim_pex.raw.spice

} err]} { puts "USRAIL_ERROR $err" }
quit -noprompt
