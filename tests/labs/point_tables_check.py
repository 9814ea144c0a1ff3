#!/usr/bin/env python3
"""Checks the tables of make corners / make sweep against the lab specs.

  point_tables_check.py corners OUT_DIR CASES_DIR
  point_tables_check.py sweep   OUT_DIR CASES_DIR

corners: every lab reference has a row at each of the paper's five corners (its voltage and
temperature, 10 MHz); every WCS-QuAL row is functional (PASS). sweep: every lab reference has
a row at every swept supply at 10 and 1 MHz, and sweep.md states for every gate and rate the
lowest working supply that the rows give. Both: the header as the issue gives it, and each
row's figures consistent (Emin <= Eav <= Emax, %NED = (Emax - Emin) / Emax). Prints FAIL lines
and exits 1 on any problem, else prints OK and exits 0.
"""
import glob
import os
import re
import sys

HEADER = "style\tgate\tcorner\tV\ttemp_C\tMHz\tEmax_fJ\tEmin_fJ\tEav_fJ\tNED_pct\tNSD_pct\tfunctional"
CORNERS = {"FF": (1.98, 100), "SS": (1.62, 0), "SF": (1.62, 100), "FS": (1.98, 0), "TT": (1.8, 27)}
GRID = [1.8, 1.5, 1.2, 1.0, 0.8, 0.7, 0.6, 0.5]
RATES = [10.0, 1.0]

problems = []


def fail(msg):
    problems.append(msg)
    print("FAIL: " + msg)


def specs(cases):
    """cell -> paper style, for every tests/cases/lab*/spec.txt."""
    out = {}
    for path in sorted(glob.glob(os.path.join(cases, "lab*", "spec.txt"))):
        cell = style = None
        for line in open(path):
            w = line.split("#")[0].split()
            if len(w) >= 2 and w[0] == "cell":
                cell = w[1]
            if len(w) >= 3 and w[0] == "paper" and style is None:
                style = w[2]
            if len(w) >= 2 and w[0] == "style":
                style = w[1]
        if not cell:
            fail(path + ": no cell line")
            continue
        out[cell] = style
    if not out:
        fail("no lab specs under " + cases)
    return out


def rows(tsv):
    if not os.path.isfile(tsv):
        fail("missing " + tsv)
        return []
    lines = open(tsv).read().splitlines()
    if not lines or lines[0] != HEADER:
        fail(tsv + ": header is not the issue's: " + (lines[0] if lines else "(empty file)"))
        return []
    out = []
    for n, line in enumerate(lines[1:], 2):
        f = line.split("\t")
        if len(f) != 12:
            fail("%s line %d: %d fields, want 12" % (tsv, n, len(f)))
            continue
        r = dict(zip(HEADER.split("\t"), f))
        try:
            r["V"], r["temp_C"], r["MHz"] = float(r["V"]), float(r["temp_C"]), float(r["MHz"])
        except ValueError:
            fail("%s line %d: V, temp_C or MHz is not a number" % (tsv, n))
            continue
        if not (r["functional"] == "PASS" or r["functional"].startswith("FAIL: ")):
            fail("%s line %d: functional is neither PASS nor 'FAIL: cause': %s" % (tsv, n, r["functional"]))
        if r["Emax_fJ"] != "-":
            try:
                emax, emin, eav, ned = (float(r[k]) for k in ("Emax_fJ", "Emin_fJ", "Eav_fJ", "NED_pct"))
                float(r["NSD_pct"])
            except ValueError:
                fail("%s line %d: an energy figure is not a number" % (tsv, n))
                continue
            # Emin may be negative (a single-rail ADCL cycle whose output falls gives the clock
            # back more than it took), but no gate can give back more than it takes on average.
            if not (emin <= eav <= emax and 0 < eav):
                fail("%s line %d: not Emin <= Eav <= Emax with 0 < Eav" % (tsv, n))
            # energies to 6 digits, %NED to 4: the recomputed value agrees to rounding
            elif abs((emax - emin) / emax * 100 - ned) > 0.001 * ned + 0.002:
                fail("%s line %d: %%NED %g is not (Emax - Emin) / Emax" % (tsv, n, ned))
        elif r["functional"] == "PASS":
            fail("%s line %d: PASS without energies" % (tsv, n))
        out.append(r)
    return out


def key(cell, v, mhz, corner):
    return (cell, round(v * 1000), round(mhz * 1000), corner)


def check_corners(out, cases):
    want = specs(cases)
    have = {key(r["gate"], r["V"], r["MHz"], r["corner"]): r for r in rows(os.path.join(out, "corners.tsv"))}
    for cell, style in want.items():
        for corner, (v, t) in CORNERS.items():
            r = have.get(key(cell, v, 10, corner))
            if r is None:
                fail("corners: no row for %s at %s (%g V, 10 MHz)" % (cell, corner, v))
                continue
            if r["temp_C"] != t or r["style"] != style:
                fail("corners: %s at %s has %g C / style %s, want %g C / %s" % (cell, corner, r["temp_C"], r["style"], t, style))
            if style == "WCS-QuAL" and r["functional"] != "PASS":
                fail("corners: WCS-QuAL %s is not functional at %s: %s" % (cell, corner, r["functional"]))
    md = os.path.join(out, "corners.md")
    if not os.path.isfile(md):
        fail("missing " + md)


def lowest_working(rs):
    """The lowest supply (mV) with every supply above it working; 0 when the top one fails."""
    lowest = 0
    for r in sorted(rs, key=lambda r: -r["V"]):
        if r["functional"] != "PASS":
            break
        lowest = round(r["V"] * 1000)
    return lowest


def check_sweep(out, cases):
    want = specs(cases)
    all_rows = rows(os.path.join(out, "sweep.tsv"))
    have = {key(r["gate"], r["V"], r["MHz"], r["corner"]): r for r in all_rows}
    for cell in want:
        for mhz in RATES:
            for v in GRID:
                r = have.get(key(cell, v, mhz, "TT"))
                if r is None:
                    fail("sweep: no row for %s at %g V, %g MHz" % (cell, v, mhz))
                elif r["temp_C"] != 27:
                    fail("sweep: %s at %g V, %g MHz is at %g C, want 27" % (cell, v, mhz, r["temp_C"]))
    md_path = os.path.join(out, "sweep.md")
    if not os.path.isfile(md_path) or not os.path.isfile(os.path.join(out, "sweep.png")):
        fail("missing sweep.md or sweep.png in " + out)
        return
    if os.path.getsize(os.path.join(out, "sweep.png")) < 2000:
        fail("sweep.png is too small to hold the plot")
    stated = {}
    for line in open(md_path):
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if len(c) == 6 and c[1] in want:
            stated[c[1]] = c[2:4]
    for cell in want:
        if cell not in stated:
            fail("sweep.md: no lowest working supply for " + cell)
            continue
        for i, mhz in enumerate(RATES):
            lo = lowest_working([r for r in all_rows if r["gate"] == cell and r["MHz"] == mhz])
            text = stated[cell][i]
            m = re.match(r"([0-9.]+) V", text)
            if lo == 0:
                if not text.startswith("none"):
                    fail("sweep.md: %s at %g MHz says %s, the rows say none works" % (cell, mhz, text))
            elif not m or round(float(m.group(1)) * 1000) != lo:
                fail("sweep.md: %s at %g MHz says %s, the rows give %g V" % (cell, mhz, text, lo / 1000))


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("corners", "sweep"):
        sys.stderr.write(__doc__)
        return 2
    (check_corners if sys.argv[1] == "corners" else check_sweep)(sys.argv[2], sys.argv[3])
    print("FAILED: %d problems" % len(problems) if problems else "OK")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
