# Proof that every power-clock still runs straight from its port to PC pins only.
set block [ord::get_db_block]
set found 0
foreach net [$block getNets] {
  if {![regexp {^(pc\[[0-3]\]|pc_sine)$} [$net getName]]} continue
  incr found
  if {![$net isDoNotTouch]} { error "post_cts: [$net getName] lost dont_touch" }
  foreach it [$net getITerms] {
    if {[[$it getMTerm] getName] ne "PC" || [[$it getMTerm] getSigType] ne "CLOCK"} {
      error "post_cts: [$net getName] reaches [[$it getInst] getName]/[[$it getMTerm] getName]"
    }
  }
  puts "post_cts: [$net getName] port -> [llength [$net getITerms]] PC pins, no buffer"
}
# pc[0..3] in every design, pc_sine where the design has that port (the block, not the capstone)
set want [expr {4 + ([$block findBTerm pc_sine] ne "NULL")}]
if {$found != $want} { error "post_cts: found $found power-clock nets, expected $want" }
