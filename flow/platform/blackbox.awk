# A cell's blackbox for synthesis and place-and-route, from its behavioural model: the module
# line and port declarations only.   awk -f blackbox.awk cells/<c>/<c>.v > <c>.bb.v
/^module / {
  print "// Blackbox of " $2 " for synthesis and place-and-route, from its model: ports only."
  print "`timescale 1ns/1ps"; print "(* blackbox *)"; print; inside = 1; next
}
inside && /^ *(input|output|inout) / { print; next }
inside && /^endmodule/ { print; inside = 0 }
