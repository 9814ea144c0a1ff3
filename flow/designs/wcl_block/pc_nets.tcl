# Power-clock nets pc[0..3] and, where the design has one, pc_sine (sourced before floorplan, kept in the database for every later
# stage): each carries the supply current of its gates, so it is
#  - dont_touch: no buffer, no resizing, no repair may cut it;
#  - a CLOCK net (sig type) routed alone from its port to the PC pins;
#  - routed with a wide rule (pc_wide): twice the minimum width on met1/met2 (0.28 um) and
#    met3/met4 (0.60 um), met5 at its minimum 1.6 um, twice the minimum spacing; li1 stays at its
#    minimum (pins only: routing starts at met1). Why: the net's resistance is in series with
#    every node the power-clock charges and recovers, so it adds straight to the adiabatic loss
#    (E ~ RC/T * C V^2); doubling the width halves it at little cost in a block this small, and
#    the doubled spacing keeps neighbouring signals' coupling off the supply. Not wider: with
#    0.37 / 0.48 um met1 / met2 pitches each wire already blocks the track beside it, and at the
#    PC pins (li1 on track 7) the router tapers to the minimum width anyway.
# A design without the single-rail ADCL gate (the capstone multiplier) has no pc_sine.
set block [ord::get_db_block]
set pc_nets {}
set four 0
foreach net [$block getNets] {
  if {[regexp {^pc\[[0-3]\]$} [$net getName]]} { lappend pc_nets $net; incr four }
  if {[$net getName] eq "pc_sine"} { lappend pc_nets $net }
}
if {$four != 4} { error "pc_nets: expected the 4 power-clock nets pc\[0..3\], found $four" }
create_ndr -name pc_wide \
  -width   { li1 0.17 met1 0.28 met2 0.28 met3 0.6 met4 0.6 met5 1.6 } \
  -spacing { li1 0.17 met1 0.28 met2 0.28 met3 0.6 met4 0.6 met5 1.6 }
# The dual-rail nets between adiabatic gates are power-clocked too (charged from one stage's
# power-clock, read by the next): a CMOS buffer on VPWR would break the charge recovery, so they
# are dont_touch as well (DIS inputs are conventional logic and may be repaired).
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set adiabatic 0
  foreach mt [$m getMTerms] { if {[$mt getSigType] eq "CLOCK"} { set adiabatic 1 } }
  if {!$adiabatic} continue
  foreach it [$inst getITerms] {
    set n [$it getNet]
    if {$n eq "NULL" || [[$it getMTerm] getName] in {DIS PC} || [$n getSigType] ne "SIGNAL"} continue
    $n setDoNotTouch 1
  }
}
foreach net $pc_nets {
  $net setSigType CLOCK
  $net setDoNotTouch 1
  assign_ndr -ndr pc_wide -net [$net getName]
  puts "pc_nets: [$net getName] CLOCK dont_touch ndr pc_wide, [llength [$net getITerms]] pins"
}

# The pass-through y = x is mapped by synthesis to wcl__buf_1 (insbuf); floorplan's
# unbuffering would remove it and join two ports, so its output net is kept.
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ne "wcl__buf_1"} continue
  set n [[$inst findITerm Y] getNet]
  if {$n ne "NULL"} { $n setDoNotTouch 1; puts "pc_nets: keep [$inst getName] (wcl__buf_1) driving [$n getName]" }
}
