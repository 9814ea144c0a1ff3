"""Checks build/labs.md as labs_table wrote it: one row per lab spec, frequency (1, 10, 100 MHz)
and corner (tt, ss); no run breaks its truth table (a FAIL row names its cycle and rail, and
none is known for our references - unlike the paper's SPGAL, ours holds at every corner here);
every tt row of a spec with a 'paper' line carries the paper's Table I figures (and a spec
without one, a gate the table has no row for, carries none; a spec naming paper_currents, lab 6,
carries its paper's figures in its own section instead: every pattern row and Avg. with ours and
the paper's numbers); every row that ran gives the low rails' range over the hold phases; a
spec's table_mhz replaces 1, 10 and 100 MHz; and, as the WCS-QuAL paper claims, each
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
text = open(table).read()
main, _, sections = text.partition("\n## ")
rows = [l.strip().strip("|").split("|") for l in main.splitlines() if l.startswith("| ") and not l.startswith("| lab ")]
rows = [[c.strip() for c in r] for r in rows]
bad = []
cells, freqs, currents, has_paper = {}, {}, set(), {}
for d in spec_dirs:
    title = None
    for line in open(os.path.join(d, "spec.txt")):
        t = line.split("#")[0].split()
        if t and t[0] == "title":
            title = " ".join(t[1:])
            cells[title] = os.path.basename(d)
            has_paper.setdefault(title, False)
        if t and t[0] == "paper":
            has_paper[title] = True
        if t and t[0] == "table_mhz":
            freqs[title] = ["%g" % float(x) for x in t[1:]]
        if t and t[0] == "paper_currents":
            currents.add(title)
seen = {}
for r in rows:
    lab, title, sites, mhz, corner = r[:5]
    seen[(title, mhz, corner)] = r
    if r[5].startswith("FAIL"):
        bad.append(f"{title} {mhz} MHz {corner}: {r[5]}")
    elif corner == "tt" and has_paper.get(title, True) and title not in currents and not r[10]:
        bad.append(f"{title} {mhz} MHz tt: no Table I figures beside it")
    elif not has_paper.get(title, True) and r[10]:
        bad.append(f"{title} {mhz} MHz {corner}: Table I figures beside a gate its spec names no row for")
    if not r[5].startswith("FAIL") and (len(r) < 16 or ".." not in r[15]):
        bad.append(f"{title} {mhz} MHz {corner}: no low-rail range in hold")
for title in currents:
    part = next((s for s in ("\n## " + sections).split("\n## ") if s.startswith(f"Lab {cells[title][3:].split('_')[0]}, {title},")), None)
    if part is None:
        bad.append(f"{title}: no section of supply currents beside its paper")
        continue
    if "FAIL" in part:
        bad.append(f"{title}: its supply-current run failed")
    got = {l.strip().strip("|").split("|")[0].strip(): [c.strip() for c in l.strip().strip("|").split("|")[1:]]
           for l in part.splitlines() if l.startswith("| ") and not l.startswith("| pattern")}
    for p in ("00", "01", "10", "11", "Avg."):
        v = got.get(p)
        try:
            ok = v is not None and len(v) >= 3 and all(float(x) > 0 for x in v)
        except ValueError:
            ok = False
        if not ok:
            bad.append(f"{title}: current row {p} missing or without ours and the paper's figures: {v}")
for title in cells:
    for mhz in freqs.get(title, ("1", "10", "100")):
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
