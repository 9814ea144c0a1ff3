"""The grader's progress lines (its stderr) against the checks of its report, by count and order,
never by time: every line is a whole "grade: start ..." or "grade: done  ..." line; each check
that ran has one start and one end line, the start first; a check starts only after the one
before it ended, except that the two DRCs and LVS run side by side (each starts after pin access
ended and ends before devices starts); the picture starts after read layout ended; each bench
corner starts after the extraction ended and ends after it started; and there is no other line.
   python3 progress_order.py PROGRESS.err REPORT.json"""
import json
import re
import sys

lines = open(sys.argv[1]).read().splitlines()
report = json.load(open(sys.argv[2]))
SIDE_BY_SIDE = {"Magic DRC (between taps)", "KLayout DRC (between taps)", "LVS against the spec's schematic"}
FROM_BENCH = {"energy and NED bound", "functional sampling"}  # verdicts of the bench lines, no lines of their own
bad = []


def say(ok, text):
    print(("ok    " if ok else "WRONG ") + text)
    if not ok:
        bad.append(text)


def one(kind, name):
    """The index of the single line 'grade: <kind> <name>' (done lines end ': ...'), or None."""
    want = f"grade: start {name}" if kind == "start" else f"grade: done  {name}: "
    at = [i for i, l in enumerate(lines) if (l == want if kind == "start" else l.startswith(want))]
    say(len(at) == 1, f"{kind} line of '{name}': {len(at)} (wanted 1)")
    return at[0] if len(at) == 1 else None


torn = [l for l in lines if not re.match(r"^grade: (start|done ) ", l)]
say(not torn, f"every line a whole progress line{': ' + repr(torn[:3]) if torn else ''}")
checks = [c["name"] for c in report["checks"] if c["ran"] and c["name"] not in FROM_BENCH]
span = {}
for name in checks:
    s, d = one("start", name), one("done", name)
    if s is not None and d is not None:
        say(s < d, f"'{name}' starts (line {s + 1}) before it ends (line {d + 1})")
        span[name] = (s, d)
        ok_pass = re.search(r": pass \([0-9.]+ s\)$", lines[d]) is not None
        say(ok_pass, f"'{name}' ends with its verdict and duration: {lines[d]}")
for a, b in zip(checks, checks[1:]):
    if a in span and b in span and not (a in SIDE_BY_SIDE and b in SIDE_BY_SIDE):
        say(span[a][1] < span[b][0], f"'{b}' starts (line {span[b][0] + 1}) after '{a}' ended (line {span[a][1] + 1})")
if "pin access" in span and "devices" in span:
    for name in SIDE_BY_SIDE & set(span):
        say(span["pin access"][1] < span[name][0] and span[name][1] < span["devices"][0],
            f"'{name}' runs between the end of pin access and the start of devices")
extra = 0
if "read layout" in span:
    s, d = one("start", "picture"), one("done", "picture")
    if s is not None and d is not None:
        say(span["read layout"][1] < s < d, "the picture starts after read layout ended and ends after it started")
    extra += 2
for c in report.get("corners", []):
    s, d = one("start", f"bench {c['corner']} (energy and functional sampling)"), one("done", f"bench {c['corner']}")
    if s is not None and d is not None and "extraction with parasitics" in span:
        say(span["extraction with parasitics"][1] < s < d, f"bench {c['corner']} starts after the extraction ended")
    extra += 2
say(len(lines) == 2 * len(checks) + extra,
    f"{len(lines)} progress lines: a start and an end for each of the {len(checks)} checks that ran, "
    f"the picture and {len(report.get('corners', []))} bench corner(s) ({2 * len(checks) + extra})")
print("progress_order: " + ("PASS" if not bad else f"{len(bad)} WRONG"))
sys.exit(1 if bad else 0)
