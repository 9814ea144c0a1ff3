#!/usr/bin/env python3
"""The lab-7 rejects, each one change to the reference netlist (gen_gf16.py's output):
  xnor.v           one XOR turned into an XNOR (its OUT and OUT_B exchanged)      -> function
  missing_buf.v    one pad BUF removed, its reader wired to the BUF's own input   -> phase
  pc_from_logic.v  one gate's PC pin on a logic cell's output, not a pc[k] input  -> power-clocks
  mixed_rails.v    one gate's A_B taken from another gate than its A               -> dual rail
  foreign_cell.v   one pad BUF replaced by the static CMOS wcl__buf_1              -> library cells
  make_rejects.py REFERENCE.v OUTDIR"""
import re
import sys

ref, out = sys.argv[1], sys.argv[2]
text = open(ref).read()
lines = text.splitlines(keepends=True)


def first(pattern):
    for i, line in enumerate(lines):
        m = re.search(pattern, line)
        if m:
            return i, m
    sys.exit(f"make_rejects: no line matching {pattern} in {ref}")


def write(name, new_lines):
    if "".join(new_lines) == text:
        sys.exit(f"make_rejects: {name} equals the reference")
    open(f"{out}/{name}", "w").writelines(new_lines)
    print(f"make_rejects: {out}/{name}")


# XNOR: the first XOR of stage 2 with its output rails exchanged.
i, m = first(r"wcl__wcs_xor2_1 \S+ .*\.OUT\((\w+)\), \.OUT_B\((\w+)\)\);  // stage 2")
x = lines[:]
x[i] = x[i].replace(f".OUT({m.group(1)}), .OUT_B({m.group(2)})", f".OUT({m.group(2)}), .OUT_B({m.group(1)})")
write("xnor.v", x)

# Missing pad BUF: the first BUF of stage 2 removed; whoever read it reads its input instead.
i, m = first(r"wcl__wcs_buf_1 \S+ \(\.PC\(pc\[2\]\), \.A\((\w+)\), \.A_B\((\w+)\), \.OUT\((\w+)\), \.OUT_B\((\w+)\)\);")
a, a_b, o, o_b = m.groups()
x = [l for k, l in enumerate(lines) if k != i]
x = [re.sub(rf"\(({o})\)", f"({a})", re.sub(rf"\(({o_b})\)", f"({a_b})", l)) for l in x]
write("missing_buf.v", x)

# PC from logic: the first gate of stage 3 takes its power-clock from a stage-2 gate's output.
i, m = first(r"\.PC\(pc\[3\]\)")
_, src = first(r"\.PC\(pc\[2\]\).*\.OUT\((\w+)\)")
x = lines[:]
x[i] = x[i].replace(".PC(pc[3])", f".PC({src.group(1)})", 1)
write("pc_from_logic.v", x)

# Mixed rails: the first XOR of stage 3 takes A_B from its B source's false rail.
i, m = first(r"wcl__wcs_xor2_1 \S+ \(\.PC\(pc\[3\]\), \.A\((\w+)\), \.A_B\((\w+)\), \.B\((\w+)\), \.B_B\((\w+)\)")
x = lines[:]
x[i] = x[i].replace(f".A_B({m.group(2)})", f".A_B({m.group(4)})", 1)
write("mixed_rails.v", x)

# Foreign cell: the first pad BUF of stage 1 as the library's static buffer (one rail, no PC).
i, m = first(r"wcl__wcs_buf_1 (\S+) \(\.PC\(pc\[1\]\), \.A\((\w+)\), \.A_B\((\w+)\), \.OUT\((\w+)\), \.OUT_B\((\w+)\)\);")
x = lines[:]
x[i] = f"  wcl__buf_1 {m.group(1)} (.A({m.group(2)}), .Y({m.group(4)}));\n"
write("foreign_cell.v", x)
