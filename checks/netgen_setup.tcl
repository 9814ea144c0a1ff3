# netgen setup for every LVS of the project (cells, lab candidates, routed blocks): the kit's
# sky130A setup, then one change. The kit merges parallel fets of equal L into one device
# whose W is the sum, so three fets in the layout where the schematic has four of the same
# size differ only by W, and three wider ones whose widths add up to the four match outright.
# Here W must be equal too before fets merge ("critical"), and netgen then counts the merged
# devices in their multiplier M, which it compares with no tolerance: four parallel fets
# against three is a property error on M ("M circuit1: 3   circuit2: 4").
#   netgen -batch lvs "layout.spice CELL" "schematic.spice CELL" netgen_setup.tcl report
source [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]

foreach circuit {1 2} {
  foreach dev [cells list -all -circuit$circuit] {
    if {[regexp {^sky130_fd_pr__(special_)?[np]fet_} $dev]} {
      property "-circuit$circuit $dev" parallel {w critical}
    }
  }
}
