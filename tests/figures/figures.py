#!/usr/bin/env python3
"""Measures every figure of the committed list (FIGURES.tsv) from a run's own outputs and prints
a table (measured value, met / NOT MET / not measured), then the figures not yet met.

  figures.py --list FIGURES.tsv --labs LABS_MD [--ci-time CI_TSV] [--out DIR] [--require-met]

LABS_MD: the labs table a run wrote (tools/labs_table). CI_TSV: one line "seconds<TAB>cores"
written by .ci/run. --out writes figures.md and figures.tsv there. Exit 0 unless the inputs are
unreadable (2) or --require-met is given and a figure is not met (1). A figure whose source is
missing from the run is "not measured", never "met".
"""
import argparse
import operator
import os
import sys

OPS = {"<=": operator.le, "<": operator.lt, ">=": operator.ge, ">": operator.gt, "==": operator.eq}
COLUMNS = ["id", "figure", "source", "key", "op", "target", "unit", "why"]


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
            if row["op"] not in OPS:
                raise ValueError(f"{path}:{n}: comparison '{row['op']}' is not one of {' '.join(OPS)}")
            rows.append(row)
    ids = [r["id"] for r in rows]
    dup = {i for i in ids if ids.count(i) > 1}
    if dup:
        raise ValueError(f"{path}: ids used twice: {', '.join(sorted(dup))}")
    return rows


def read_labs(path):
    """(gate, MHz, corner) -> {column: text} from the labs table's Markdown rows."""
    table, header = {}, None
    if not path or not os.path.exists(path):
        return None
    with open(path) as f:
        for line in f:
            if not line.startswith("|"):
                continue
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if header is None and "gate" in cells:
                header = cells
                continue
            if header is None or set(cells[0]) <= set("-"):
                continue
            row = dict(zip(header, cells))
            table[(row.get("gate"), row.get("MHz"), row.get("corner"))] = row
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
    if src == "pending":
        return None, f"nothing measures it yet ({key})"
    return None, f"unknown source '{src}'"


def judge(rows, labs, ci):
    out = []
    for row in rows:
        value, note = measure(row, labs, ci)
        if value is None:
            status = "not measured"
        else:
            status = "met" if OPS[row["op"]](value, float(row["target"])) else "NOT MET"
        out.append(dict(row, measured="" if value is None else f"{value:.4g}", status=status, note=note))
    return out


def render(results):
    head = ["id", "figure", "target", "measured", "status"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in results:
        target = f"{r['op']} {r['target']} {r['unit']}".strip()
        measured = (f"{r['measured']} {r['unit']}".strip() if r["measured"] else "-") + (f" ({r['note']})" if r["note"] else "")
        lines.append(f"| {r['id']} | {r['figure']} | {target} | {measured} | {r['status']} |")
    open_rows = [r for r in results if r["status"] != "met"]
    lines.append("")
    lines.append(f"Figures not yet met: {len(open_rows)} of {len(results)}")
    for r in open_rows:
        lines.append(f"- {r['id']}: {r['status']}, {r['measured'] or '-'} against {r['op']} {r['target']} {r['unit']}".rstrip()
                     + f" ({r['why']})")
    return "\n".join(lines) + "\n", open_rows


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--list", required=True)
    ap.add_argument("--labs")
    ap.add_argument("--ci-time")
    ap.add_argument("--out")
    ap.add_argument("--require-met", action="store_true")
    a = ap.parse_args()
    try:
        rows = read_list(a.list)
        labs, ci = read_labs(a.labs), read_ci(a.ci_time)
    except (OSError, ValueError) as e:
        print(f"figures: {e}", file=sys.stderr)
        return 2
    results = judge(rows, labs, ci)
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
