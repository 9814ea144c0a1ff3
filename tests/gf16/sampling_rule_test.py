#!/usr/bin/env python3
"""The capstone's extracted simulation reads rails by the cells' sampling rule: high at or above
sample_hi x VDD, low at or below sample_lo x VDD, a hair either side of each limit; lab 7's spec
states 0.3 and 0.7, and reversed levels are refused.
  sampling_rule_test.py SRC WORK"""
import os
import sys

src, work = sys.argv[1], sys.argv[2]
sys.path.insert(0, os.path.join(src, "flow", "checks"))
from extracted_sim import sampled_level  # noqa: E402
from lab_spec import read_spec  # noqa: E402

fail = 0


def expect(what, got, want):
    global fail
    print(("PASS   " if got == want else "WRONG  ") + f"{what}: {got} (wanted {want})")
    fail |= got != want


spec = read_spec(os.path.join(src, "tests", "cases", "lab7_gf16", "lab.txt"))
expect("lab 7's sample levels", (spec["sample_lo"], spec["sample_hi"]), (0.3, 0.7))
vdd = 1.8
lo, hi = spec["sample_lo"] * vdd, spec["sample_hi"] * vdd
for frac, want in [(0.701, 1), (0.7, 1), (0.699, -1), (0.299, 0), (0.3, 0), (0.301, -1)]:
    expect(f"a rail at {frac} VDD", sampled_level(frac * vdd, lo, hi), want)
os.makedirs(work, exist_ok=True)
bad = os.path.join(work, "reversed_levels.txt")
with open(os.path.join(src, "tests", "cases", "lab7_gf16", "lab.txt")) as f:
    text = f.read().replace("sample_levels 0.3 0.7", "sample_levels 0.7 0.3")
with open(bad, "w") as f:
    f.write(text)
try:
    read_spec(bad)
    expect("reversed sample levels refused", "read", "refused")
except ValueError as e:
    expect("reversed sample levels refused", "refused" if "0 < lo < hi < 1" in str(e) else str(e), "refused")
sys.exit(fail)
