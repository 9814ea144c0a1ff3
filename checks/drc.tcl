# Magic full DRC of one cell and everything under it.
#   env: WCL_CELL, WCL_MAGDIR. Prints "MAGIC_BBOX ...", "MAGIC_DRC <cell> <count>", "WHY ...".
addpath $::env(WCL_MAGDIR)
set cell $::env(WCL_CELL)
if {[catch {load $cell -silent} err]} { puts "MAGIC_ERROR cannot load $cell: $err"; quit -noprompt }
select top cell
set bb [box values]
puts "MAGIC_BBOX $bb"
# A count of 0 on an empty cell means nothing: refuse it. A cell with nothing in it leaves the
# box where it was (not a zero-area box), so ask what lies under the box: paint, labels, subcells.
select area
set contents [join [what -list] ""]
select clear
if {[lindex $bb 0] == [lindex $bb 2] || [lindex $bb 1] == [lindex $bb 3] || $contents eq ""} {
  puts "MAGIC_ERROR $cell is empty"; quit -noprompt
}
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts "MAGIC_DRC $cell $n"
foreach {msg boxes} [drc listall why] {
  puts "WHY $msg ([llength $boxes]) first at [lindex $boxes 0] (5 nm units)"
}
quit -noprompt
