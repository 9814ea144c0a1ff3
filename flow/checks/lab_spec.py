"""Reads a netlist lab's spec (tests/cases/lab7_gf16/lab.txt): one "key value ..." per line, #
comments. Shared by the pipeline checks, the function bench and the lab-7 grader."""


def read_spec(path):
    s = {"inputs": [], "outputs": [], "cells": [], "rail_suffix": "_b"}
    for raw in open(path):
        t = raw.split("#")[0].split()
        if not t:
            continue
        k, v = t[0], t[1:]
        if k in ("input", "output"):
            if len(v) != 3:
                raise ValueError(f"{path}: '{k} NAME WIDTH PHASE' expected, got '{raw.strip()}'")
            s[k + "s"].append((v[0], int(v[1]), int(v[2])))
        elif k == "clocks":
            s["clock_bus"], s["phases"] = v[0], int(v[1])
        elif k == "cells":
            s["cells"] = v
        elif k == "model":
            s["model"], s["model_top"] = v[0], v[1]
        elif k == "sample_levels":
            if len(v) != 2:
                raise ValueError(f"{path}: 'sample_levels LO HI' expected, got '{raw.strip()}'")
            s["sample_lo"], s["sample_hi"] = float(v[0]), float(v[1])
        else:
            s[k] = " ".join(v)
    s.setdefault("sample_lo", 0.3)
    s.setdefault("sample_hi", 0.7)
    if not 0 < s["sample_lo"] < s["sample_hi"] < 1:
        raise ValueError(f"{path}: sample_levels are two fractions of the supply, 0 < lo < hi < 1")
    for need in ("top", "clock_bus", "model"):
        if need not in s:
            raise ValueError(f"{path}: no '{need}' line")
    return s
