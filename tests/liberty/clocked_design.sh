#!/usr/bin/env bash
# Writes module wcl_clocked: one instance of every power-clocked cell (a pin with
# "clock : true") in the Liberty files given, all clocked by port pc, every other pin on a
# port of its own (<instance>_<pin>) of the pin's direction. Prints "CLOCKED inst cell" on
# stderr for each instance.
#   clocked_design.sh LIB...
set -euo pipefail
ports="pc"; decl="  input pc;"$'\n'; body=""; n=0
for f in "$@"; do
  grep -q "clock : true" "$f" || continue
  cell=$(sed -n '/^ *cell ("\([^"]*\)").*/{s//\1/p;q}' "$f")
  [ -n "$cell" ] || { echo "clocked_design: no cell in $f" >&2; exit 1; }
  # name direction clock? for every signal pin, in file order
  pins=$(awk '/^ *pin \("/{if(p!="")print p,d,c; p=$0; sub(/.*pin \("/,"",p); sub(/".*/,"",p); d=""; c=0}
              /direction :/{if(d==""){d=$3; sub(/;/,"",d)}} /clock : true/{c=1} END{if(p!="")print p,d,c}' "$f")
  inst=c$n; n=$((n + 1)); conns=""
  while read -r pin dir clk; do
    if [ "$clk" = 1 ]; then conns+="${conns:+, }.$pin(pc)"; continue; fi
    [ "$dir" = input ] || [ "$dir" = output ] || { echo "clocked_design: $cell pin $pin has direction '$dir'" >&2; exit 1; }
    ports+=", ${inst}_$pin"; decl+="  $dir ${inst}_$pin;"$'\n'; conns+="${conns:+, }.$pin(${inst}_$pin)"
  done <<< "$pins"
  body+="  $cell $inst ($conns);"$'\n'
  echo "CLOCKED $inst $cell" >&2
done
echo "// Written by tests/liberty/clocked_design.sh from the Liberty files under test."
echo "module wcl_clocked ($ports);"
printf '%s%s' "$decl" "$body"
echo "endmodule"
