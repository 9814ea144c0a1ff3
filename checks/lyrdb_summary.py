"""Counts the items of a KLayout report database by rule.
Prints 'KLAYOUT_DRC <file> <count>' then one line per rule; exits 1 when any item is found, 2 when
the report cannot be read (never the 1 of a count)."""
import collections
import sys
import xml.etree.ElementTree as ET

try:
    root = ET.parse(sys.argv[1]).getroot()
except (OSError, ET.ParseError) as e:
    print(f"lyrdb_summary: cannot read {sys.argv[1]}: {e}", file=sys.stderr)
    sys.exit(2)
per_rule = collections.Counter()
first = {}
for item in root.iter("item"):
    rule = item.findtext("category", "?").strip("'")
    per_rule[rule] += 1
    first.setdefault(rule, item.findtext("values/value", ""))
total = sum(per_rule.values())
print(f"KLAYOUT_DRC {sys.argv[1]} {total}")
for rule, n in sorted(per_rule.items()):
    print(f"  {rule}: {n}  e.g. {first[rule][:120]}")
sys.exit(1 if total else 0)
