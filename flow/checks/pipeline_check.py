#!/usr/bin/env python3
"""Static checks of a power-clocked dual-rail pipeline netlist against a lab spec, in order:
library cells, power-clocks, dual rail, phase, balance. Stops at the first failing check.
  pipeline_check.py --spec LAB.txt --netlist X.v --lef CELL.lef [--lef ...]
Prints one "CHECK <name> pass|fail: <evidence>" line per check run and, when all pass,
"PIPELINE depth=D latency_cycles=L gates=<cell>:<n>,...". Exit 0 pass, 1 fail, 2 bad input."""
import argparse
import sys
from collections import Counter

from netlist import Netlist, NetlistError, lef_pins
from lab_spec import read_spec


def fail(check, msg):
    print(f"CHECK {check} fail: {msg}")
    sys.exit(1)


def ok(check, msg):
    print(f"CHECK {check} pass: {msg}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--spec", required=True)
    ap.add_argument("--netlist", required=True)
    ap.add_argument("--lef", action="append", required=True)
    a = ap.parse_args()
    try:
        spec = read_spec(a.spec)
        nl = Netlist(a.netlist, spec["top"])
    except (NetlistError, OSError, ValueError) as e:
        print(f"pipeline_check: {e}", file=sys.stderr)
        sys.exit(2)
    pins = {}
    for f in a.lef:
        pins.update(lef_pins(f))
    sfx = spec["rail_suffix"]

    # 1. Only the lab's library cells, every pin of each connected.
    bad = [f"{n} ({m})" for m, n, _ in nl.insts if m not in spec["cells"] or m not in pins]
    if bad:
        fail("library_cells", f"not a cell of this lab: {', '.join(bad[:5])}; allowed: {' '.join(spec['cells'])}")
    for m, n, c in nl.insts:
        want = {p for p, (_, use) in pins[m].items() if use in ("SIGNAL", "CLOCK")}
        missing = sorted(p for p in want if not c.get(p))
        extra = sorted(set(c) - set(pins[m]))
        if missing or extra:
            fail("library_cells", f"{n} ({m}): " + (f"pins not connected: {' '.join(missing)} " if missing else "")
                 + (f"no such pins: {' '.join(extra)}" if extra else ""))
    if not nl.insts:
        fail("library_cells", "no cell instances")
    ok("library_cells", f"{len(nl.insts)} instances of {len(set(m for m, _, _ in nl.insts))} lab cells")

    # The ports the spec names, bit by bit, with the netlist's directions.
    clk = spec["clock_bus"]
    clocks = [f"{clk}[{k}]" for k in range(spec["phases"])]
    inputs, outputs = {}, {}
    for name, width, phase in spec["inputs"]:
        for i in range(width):
            inputs[f"{name}[{i}]"] = (f"{name}{sfx}[{i}]", phase)
    for name, width, phase in spec["outputs"]:
        for i in range(width):
            outputs[f"{name}[{i}]"] = (f"{name}{sfx}[{i}]", phase)
    want_in = set(clocks) | set(inputs) | {f for f, _ in inputs.values()}
    want_out = set(outputs) | {f for f, _ in outputs.values()}
    have_in = {p for p, d in nl.ports.items() if d == "input"}
    have_out = {p for p, d in nl.ports.items() if d == "output"}
    if have_in != want_in or have_out != want_out:
        diff = sorted((want_in ^ have_in) | (want_out ^ have_out))
        fail("library_cells", f"ports differ from the spec at: {' '.join(diff[:8])}")

    # Drivers: a block input or one cell output per net.
    driver = {p: ("port", p) for p in have_in}
    for m, n, c in nl.insts:
        for p, net in c.items():
            if pins[m][p][0] == "OUTPUT":
                if net in driver:
                    fail("dual_rail", f"net {net} has two drivers: {driver[net][1]} and {n}/{p}")
                driver[net] = ("inst", f"{n}/{p}")
    phase_of = {}  # instance -> phase index (its power-clock)

    # 2. Power-clocks: every PC pin straight from a block power-clock input, nothing else on them.
    for m, n, c in nl.insts:
        pc_pins = [p for p, (_, use) in pins[m].items() if use == "CLOCK"]
        for p in pc_pins:
            net = c[p]
            src = driver.get(net)
            if net not in clocks:
                what = (f"driven by {src[1]} (a logic cell)" if src and src[0] == "inst" else
                        f"on {net}" + (" (a data input)" if src else " (no driver)"))
                fail("power_clocks", f"{p} pin of {n} ({m}) is {what}, not by a block power-clock input "
                     f"{clk}[0..{spec['phases'] - 1}]: a power-clock carries the gates' supply current and "
                     "must come straight from the block's input, never through logic")
            phase_of[n] = clocks.index(net)
        for p, net in c.items():
            if net in clocks and p not in pc_pins:
                fail("power_clocks", f"{n}/{p} ({m}) is a data pin on power-clock {net}")
    for o in want_out:
        if nl.canon(o) in clocks:
            fail("power_clocks", f"output {o} is wired to power-clock {nl.canon(o)}")
    ok("power_clocks", f"{len(nl.insts)} PC pins on {' '.join(c for c in clocks if any(phase_of[n] == clocks.index(c) for n in phase_of))}")

    # 3. Dual rail: each input pair of a gate is one source's pair (either order: an inversion).
    def pair_source(t_net, f_net, where):
        st, sf = driver.get(t_net), driver.get(f_net)
        if st is None or sf is None:
            fail("dual_rail", f"{where}: net {t_net if st is None else f_net} has no driver")
        if st[0] == "port" and sf[0] == "port":
            for t, (f, ph) in inputs.items():
                if {t_net, f_net} == {t, f}:
                    return ("port", t, ph)
            fail("dual_rail", f"{where}: {t_net} / {f_net} are not one dual-rail input pair")
        if st[0] == "inst" and sf[0] == "inst":
            ti, tp = st[1].split("/")
            fi, fp = sf[1].split("/")
            if ti == fi and {tp, fp} == {"OUT", "OUT" + sfx.upper()}:
                return ("inst", ti, None)
        fail("dual_rail", f"{where}: rails {t_net} ({st[1]}) and {f_net} ({sf[1]}) do not come from one gate's "
             "OUT / OUT_B pair")

    rails = {}  # instance -> [(pin, source)]
    for m, n, c in nl.insts:
        rails[n] = []
        for p, (d, use) in sorted(pins[m].items()):
            if d == "INPUT" and use == "SIGNAL" and not p.endswith(sfx.upper()):
                rails[n].append((p, pair_source(c[p], c[p + sfx.upper()], f"{n}.{p}/{p}{sfx.upper()}")))
    out_src = {}
    for t, (f, ph) in outputs.items():
        out_src[t] = (pair_source(nl.canon(t), nl.canon(f), f"output {t}/{f}"), ph)
        if out_src[t][0][0] != "inst":
            fail("dual_rail", f"output {t} is wired straight to an input; it must come from a gate")
    ok("dual_rail", f"{sum(len(r) for r in rails.values())} input pairs and {len(outputs)} output pairs from one dual-rail source each")

    # 4. Phase: every gate reads the phase before its own; outputs leave on the spec's phase.
    P = spec["phases"]
    def src_phase(s):
        return s[2] if s[0] == "port" else phase_of[s[1]]
    for n, rs in rails.items():
        for p, s in rs:
            want = (phase_of[n] - 1) % P
            if src_phase(s) != want:
                fail("phase", f"{n} on {clk}[{phase_of[n]}] reads {p} from {s[1]} on {clk}[{src_phase(s)}]; a gate "
                     f"must read the phase before its own ({clk}[{want}]): a pad BUF is missing or the gate is on the wrong phase")
    for o, (s, ph) in out_src.items():
        if src_phase(s) != ph:
            fail("phase", f"output {o} comes from {s[1]} on {clk}[{src_phase(s)}]; the spec wants {clk}[{ph}]")
    ok("phase", f"every gate reads {clk}[k-1]; outputs on {clk}[{spec['outputs'][0][2]}]")

    # 5. Balance: all inputs of a gate equally deep (block inputs at depth 0), all outputs too.
    depth, busy = {}, set()
    def depth_of(n):
        if n in depth:
            return depth[n]
        if n in busy:
            fail("balance", f"a loop through {n}")
        busy.add(n)
        ds = {p: (0 if s[0] == "port" else depth_of(s[1])) for p, s in rails[n]}
        if len(set(ds.values())) > 1:
            fail("balance", f"{n}: inputs at unequal depths {ds}: a path is unbalanced (a pad BUF is missing)")
        depth[n] = 1 + next(iter(ds.values()))
        return depth[n]
    ds = {o: depth_of(s[1]) for o, (s, _) in out_src.items()}
    for n in rails:
        depth_of(n)
    if len(set(ds.values())) > 1:
        fail("balance", f"outputs at unequal depths: {ds}")
    d = next(iter(ds.values()))
    unused = sorted(n for n in rails if not any(n == s[1] for r in rails.values() for _, s in r)
                    and n not in {s[1] for s, _ in out_src.values()})
    if unused:
        fail("balance", f"gates whose outputs go nowhere: {' '.join(unused[:5])}")
    kinds = Counter(m for m, _, _ in nl.insts)
    ok("balance", f"every input-to-output path {d} gates deep")
    lat = d // P
    print(f"PIPELINE depth={d} latency_cycles={lat} gates=" + ",".join(f"{m}:{k}" for m, k in sorted(kinds.items())))


if __name__ == "__main__":
    main()
