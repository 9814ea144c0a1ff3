# Magic on the flow's merged GDS: full DRC of the flattened block, or LVS extraction.
#   env: WCL_GDS (6_final.gds), WCL_TOP (top cell), WCL_MODE = drc | extract | rcx, WCL_OUT
# drc prints "MAGIC_BBOX ...", "MAGIC_DRC <top> <count>", "WHY ..."; extract writes
# <top>_lvs.spice in WCL_OUT, rcx <top>_rcx.spice (devices, R and C, for simulation); each
# prints "EXTRACT_DONE".
set top $::env(WCL_TOP)
set mode $::env(WCL_MODE)
cd $::env(WCL_OUT)
# Our cells come from the GDS the flow merged in (not from .mag files): what is checked is
# exactly what the flow wrote.
gds readonly true
if {[catch {gds read $::env(WCL_GDS)} err]} { puts "MAGIC_ERROR cannot read $::env(WCL_GDS): $err"; quit -noprompt }
if {[cellname list exists $top] == 0} { puts "MAGIC_ERROR no cell $top in $::env(WCL_GDS)"; quit -noprompt }
load $top -silent
select top cell
set bb [box values]
puts "MAGIC_BBOX $bb"
if {[lindex $bb 0] == [lindex $bb 2] || [lindex $bb 1] == [lindex $bb 3]} { puts "MAGIC_ERROR $top is empty"; quit -noprompt }
if {$mode eq "drc"} {
  # Flatten so every interaction between cells and routing is checked in one cell.
  flatten ${top}_flat
  load ${top}_flat -silent
  select top cell
  drc style drc(full)
  drc check
  drc catchup
  set n [drc list count total]
  puts "MAGIC_DRC $top $n"
  foreach {msg boxes} [drc listall why] {
    puts "WHY $msg ([llength $boxes]) first at [lindex $boxes 0] (5 nm units)"
  }
} elseif {$mode eq "rcx"} {
  # Devices, parasitic C and the wires' resistance (extresist), for simulation.
  extract path [pwd]
  extract do resistance
  extract all
  ext2sim labels on
  ext2sim
  extresist tolerance 10
  extresist all
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice extresist on
  ext2spice -o ${top}_rcx.spice
  puts "EXTRACT_DONE $top rcx"
} else {
  extract path [pwd]
  extract all
  ext2spice lvs
  ext2spice -o ${top}_lvs.spice
  puts "EXTRACT_DONE $top"
}
quit -noprompt
