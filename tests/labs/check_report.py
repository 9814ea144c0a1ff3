"""Asserts a grade report's verdicts.
  check_report.py REPORT.json [--pass | --fail] [--check "NAME=pass|fail" ...] [--score X]
Prints each assertion with the evidence and exits 1 if any does not hold."""
import argparse
import json
import sys

ap = argparse.ArgumentParser()
ap.add_argument("report")
g = ap.add_mutually_exclusive_group(required=True)
g.add_argument("--pass", dest="want", action="store_const", const=True)
g.add_argument("--fail", dest="want", action="store_const", const=False)
ap.add_argument("--check", action="append", default=[])
ap.add_argument("--score", type=float)
a = ap.parse_args()
r = json.load(open(a.report))
ok = True


def say(good, text):
    global ok
    ok = ok and good
    print(("ok    " if good else "WRONG ") + text)


say(r["pass"] == a.want, f"{r['candidate']}: overall {'PASS' if r['pass'] else 'FAIL'} (wanted {'PASS' if a.want else 'FAIL'})")
checks = {c["name"]: c for c in r["checks"]}
for spec in a.check:
    name, want = spec.rsplit("=", 1)
    c = checks.get(name)
    if c is None:
        say(False, f"no check named '{name}' in the report")
        continue
    got = "pass" if c["pass"] else "fail"
    say(got == want, f"{name}: {got} (wanted {want}) - {c['evidence'][:160]}")
if a.score is not None:
    got = r["area_score"]  # null: no score, as for every failed grade
    say(got is not None and abs(got - a.score) < 1e-9,
        f"area score {'none' if got is None else format(got, '.2f')} (wanted {a.score:.2f})")
sys.exit(0 if ok else 1)
