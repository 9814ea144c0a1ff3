#!/usr/bin/env python3
"""Measures every figure of the committed list (FIGURES.tsv) from a run's own outputs and prints
a table (measured value; met, NOT MET, not measured or not built), then every row not yet met.

  figures.py --list FIGURES.tsv [--labs LABS_MD] [--ci-time CI_TSV] [--out DIR]
             [--baseline LIST] [--require-met]

LABS_MD: the labs table a run wrote (tools/labs_table). CI_TSV: one line "seconds<TAB>cores"
written by .ci/run. --out writes figures.md and figures.tsv there.

A value is taken only from a row of the labs table that passed: a row with a FAIL cell gives
"not measured" with its cause, never "met". Each Markdown table of LABS_MD is read with its
own header; two rows with the same gate, MHz and corner are an error.

No row may leave the list without a trace: every id of the list's committed history (git log
of LIST, when LIST is tracked) and of --baseline LIST must be in LIST, and the ids printed are
exactly the list's.

Exit 0 unless the inputs are unreadable or inconsistent (2), or --require-met is given and a
row is not met (1). A figure that is not met, or a row that is not built, is printed and
blocks a release; it does not fail the run.
"""
import argparse
import operator
import os
import subprocess
import sys

OPS = {"<=": operator.le, "<": operator.lt, ">=": operator.ge, ">": operator.gt, "==": operator.eq}
COLUMNS = ["id", "figure", "source", "key", "op", "target", "unit", "why"]
SOURCES = {"labs", "ci", "not built"}


def read_list(path):
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            line = line.rstrip("\n")
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split("\t")
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{path}:{n}: {len(fields)} tab-separated fields, wanted {len(COLUMNS)} ({', '.join(COLUMNS)})")
            row = dict(zip(COLUMNS, fields))
            bar = [c for c in COLUMNS if "|" in row[c] and not (c == "key" and row["source"] == "labs")]
            if bar:
                raise ValueError(f"{path}:{n}: '|' in column {bar[0]} would break the printed table")
            if row["source"] not in SOURCES:
                raise ValueError(f"{path}:{n}: source '{row['source']}' is not one of: {', '.join(sorted(SOURCES))}")
            # A row not built yet may state no target (a result to report); a measured one must.
            if not (row["source"] == "not built" and row["op"] == "-" and row["target"] == "-"):
                if row["op"] not in OPS:
                    raise ValueError(f"{path}:{n}: comparison '{row['op']}' is not one of {' '.join(OPS)}")
                try:
                    float(row["target"])
                except ValueError:
                    raise ValueError(f"{path}:{n}: target '{row['target']}' is not a number")
            if row["source"] == "not built" and not row["key"].strip():
                raise ValueError(f"{path}:{n}: a row not built names what it needs in its key column")
            rows.append(row)
    ids = [r["id"] for r in rows]
    dup = {i for i in ids if ids.count(i) > 1}
    if dup:
        raise ValueError(f"{path}: ids used twice: {', '.join(sorted(dup))}")
    return rows


def list_ids(text):
    ids = set()
    for line in text.splitlines():
        if line.strip() and not line.startswith("#"):
            ids.add(line.split("\t")[0])
    return ids


def history_ids(path):
    """{id: short commit} for every id any committed version of the list held; {} when the list
    is not tracked by git (a copy, an unpacked release)."""
    d, name = os.path.split(os.path.abspath(path))
    try:
        top = subprocess.run(["git", "-C", d, "rev-parse", "--show-toplevel"], capture_output=True, text=True)
        if top.returncode != 0:
            return {}
        rel = os.path.relpath(os.path.join(d, name), top.stdout.strip())
        log = subprocess.run(["git", "-C", top.stdout.strip(), "log", "--format=%h", "--", rel],
                             capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as e:
        raise ValueError(f"{path}: cannot read its git history: {e}")
    seen = {}
    for commit in log.stdout.split():
        shown = subprocess.run(["git", "-C", top.stdout.strip(), "show", f"{commit}:{rel}"], capture_output=True, text=True)
        if shown.returncode != 0:
            continue  # the file did not exist under that name at that commit
        for i in list_ids(shown.stdout):
            seen.setdefault(i, commit)
    return seen


def check_nothing_dropped(path, rows, baseline):
    have = {r["id"] for r in rows}
    gone = []
    for i, commit in sorted(history_ids(path).items()):
        if i not in have:
            gone.append(f"{i} (in the list at commit {commit})")
    if baseline:
        with open(baseline) as f:
            for i in sorted(list_ids(f.read())):
                if i not in have:
                    gone.append(f"{i} (in {baseline})")
    if gone:
        raise ValueError(f"{path}: rows missing from the list: {'; '.join(gone)}. A row stays in the list: "
                         "a met figure is measured on every run, a row not built becomes a measured one under its id")


def split_cells(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def read_labs(path):
    """(gate, MHz, corner) -> {column: text} from every Markdown table of the labs table that has
    those three columns, each table read with its own header."""
    if not path or not os.path.exists(path):
        return None
    table = {}
    with open(path) as f:
        lines = f.read().splitlines()
    n = 0
    while n < len(lines):
        is_header = (lines[n].startswith("|") and n + 1 < len(lines) and lines[n + 1].startswith("|")
                     and set(lines[n + 1].replace("|", "").strip()) <= set("-: ") and "-" in lines[n + 1])
        if not is_header:
            n += 1
            continue
        header = split_cells(lines[n])
        n += 2
        keyed = {"gate", "MHz", "corner"} <= set(header)
        while n < len(lines) and lines[n].startswith("|"):
            cells = split_cells(lines[n])
            if keyed:
                if len(cells) != len(header):
                    raise ValueError(f"{path}:{n + 1}: {len(cells)} cells under a header of {len(header)}")
                row = dict(zip(header, cells))
                key = (row["gate"], row["MHz"], row["corner"])
                if key in table:
                    raise ValueError(f"{path}:{n + 1}: a second row for {' / '.join(key)} (gate / MHz / corner)")
                table[key] = row
            n += 1
    return table


def read_ci(path):
    if not path or not os.path.exists(path):
        return None
    with open(path) as f:
        seconds, cores = f.read().split()[:2]
    return float(seconds), int(cores)


def measure(row, labs, ci):
    """(value or None, note) for one figure."""
    src, key = row["source"], row["key"]
    if src == "labs":
        if labs is None:
            return None, "no labs table in this run"
        gate, mhz, corner, column = key.split("|")
        r = labs.get((gate, mhz, corner))
        if r is None or column not in r:
            return None, f"no row {gate} {mhz} MHz {corner} / column {column} in the labs table"
        failed = [c for c in r.values() if c.startswith("FAIL")]
        if failed:
            return None, failed[0]
        try:
            return float(r[column]), ""
        except ValueError:
            return None, f"labs table says '{r[column]}'"
    if src == "ci":
        if ci is None:
            return None, "no CI time (only .ci/run measures it)"
        seconds, cores = ci
        if cores != 2:
            return None, f"this run had {cores} cores, the figure is for 2 ({seconds / 60:.1f} min here)"
        return seconds / 60, ""
    return None, f"needs {key}"


def judge(rows, labs, ci):
    out = []
    for row in rows:
        value, note = measure(row, labs, ci)
        if row["source"] == "not built":
            status = "not built"
        elif value is None:
            status = "not measured"
        else:
            status = "met" if OPS[row["op"]](value, float(row["target"])) else "NOT MET"
        out.append(dict(row, measured="" if value is None else f"{value:.4g}", status=status, note=note))
    return out


def target_text(r):
    return "-" if r["op"] == "-" else f"{r['op']} {r['target']} {r['unit']}".strip()


def render(results):
    head = ["id", "figure", "target", "measured", "status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in results:
        measured = (f"{r['measured']} {r['unit']}".strip() if r["measured"] else "-") + (f" ({r['note']})" if r["note"] else "")
        lines.append(f"| {r['id']} | {r['figure']} | {target_text(r)} | {measured} | {r['status']} |")
    open_rows = [r for r in results if r["status"] != "met"]
    built = [r for r in open_rows if r["status"] != "not built"]
    lines.append("")
    lines.append(f"Figures not yet met: {len(open_rows)} of {len(results)}, of which {len(open_rows) - len(built)} not built")
    for r in open_rows:
        if r["status"] == "not built":
            lines.append(f"- {r['id']}: not built, needs {r['key']}; target {target_text(r)} ({r['why']})")
        else:
            lines.append(f"- {r['id']}: {r['status']}, {r['measured'] or '-'} against {target_text(r)}"
                         + (f" [{r['note']}]" if r["note"] and not r["measured"] else "") + f" ({r['why']})")
    return "\n".join(lines) + "\n", open_rows


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--list", required=True)
    ap.add_argument("--labs")
    ap.add_argument("--ci-time")
    ap.add_argument("--out")
    ap.add_argument("--baseline", help="a list whose every id must still be in --list")
    ap.add_argument("--require-met", action="store_true")
    a = ap.parse_args()
    try:
        rows = read_list(a.list)
        check_nothing_dropped(a.list, rows, a.baseline)
        labs, ci = read_labs(a.labs), read_ci(a.ci_time)
        results = judge(rows, labs, ci)
        if [r["id"] for r in results] != [r["id"] for r in rows]:
            raise ValueError("the ids judged are not the list's")
    except (OSError, ValueError) as e:
        print(f"figures: {e}", file=sys.stderr)
        return 2
    text, open_rows = render(results)
    sys.stdout.write(text)
    if a.out:
        os.makedirs(a.out, exist_ok=True)
        with open(os.path.join(a.out, "figures.md"), "w") as f:
            f.write("# Figures\n\n" + text)
        with open(os.path.join(a.out, "figures.tsv"), "w") as f:
            f.write("id\tstatus\tmeasured\top\ttarget\tunit\tnote\n")
            for r in results:
                f.write("\t".join([r["id"], r["status"], r["measured"], r["op"], r["target"], r["unit"], r["note"]]) + "\n")
    return 1 if a.require_met and open_rows else 0


if __name__ == "__main__":
    sys.exit(main())
