"""Checks build/labs.md as labs_table wrote it: one row per lab spec, frequency (1, 10, 100 MHz)
and corner (tt, ss); no run breaks its truth table (a FAIL row names its cycle and rail, and
none is known for our references - unlike the paper's SPGAL, ours holds at every corner here);
every tt row carries the paper's Table I figures; and, as the WCS-QuAL paper claims, each
WCS-QuAL 2-input gate has a lower %NED than the EE-SPFAL and SPGAL AND/NAND at every
frequency and corner.
   python3 labs_table_check.py LABS_MD CASES_DIR   (the specs: CASES_DIR/lab<N>_<gate>/spec.txt)"""
import glob
import os
import sys

table, cases = sys.argv[1], sys.argv[2]
# Layout labs only (a cell's spec.txt); the netlist lab 7 (lab.txt) has no row in the table.
spec_dirs = sorted(os.path.dirname(p) for p in glob.glob(os.path.join(cases, "lab[0-9]*_*", "spec.txt")))
if not spec_dirs:
    sys.exit(f"labs_table_check: no lab specs under {cases}")
rows = [l.strip().strip("|").split("|") for l in open(table) if l.startswith("| ") and not l.startswith("| lab ")]
rows = [[c.strip() for c in r] for r in rows]
bad = []
cells = {}
for d in spec_dirs:
    for line in open(os.path.join(d, "spec.txt")):
        t = line.split()
        if t and t[0] == "title":
            cells[" ".join(t[1:])] = os.path.basename(d)
seen = {}
for r in rows:
    lab, title, sites, mhz, corner = r[:5]
    seen[(title, mhz, corner)] = r
    if r[5].startswith("FAIL"):
        bad.append(f"{title} {mhz} MHz {corner}: {r[5]}")
    elif corner == "tt" and not r[10]:
        bad.append(f"{title} {mhz} MHz tt: no Table I figures beside it")
for title in cells:
    for mhz in ("1", "10", "100"):
        for corner in ("tt", "ss"):
            if (title, mhz, corner) not in seen:
                bad.append(f"{title}: no row for {mhz} MHz {corner}")
for title in cells:
    if "WCS-QuAL" not in title or "NOT/BUF" in title:
        continue
    for other in ("EE-SPFAL AND/NAND", "SPGAL AND/NAND"):
        for mhz in ("1", "10", "100"):
            for corner in ("tt", "ss"):
                a, b = seen.get((title, mhz, corner)), seen.get((other, mhz, corner))
                if not a or not b or a[5].startswith("FAIL") or b[5].startswith("FAIL"):
                    continue
                print(f"NED {title} {mhz} MHz {corner}: {a[8]} % vs {other} {b[8]} %")
                if float(a[8]) >= float(b[8]):
                    bad.append(f"{title} {mhz} MHz {corner}: %NED {a[8]} not below {other}'s {b[8]}")
print(f"labs_table_check: {len(rows)} rows, {len(cells)} specs")
for b in bad:
    print("FAIL " + b)
print("labs_table_check: " + ("PASS" if not bad else "FAILED"))
sys.exit(1 if bad else 0)
