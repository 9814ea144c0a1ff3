#!/usr/bin/env python3
"""The routed block's extraction simulated in ngspice with four-phase trapezoidal power-clocks
and dual-rail operands; every result read in the middle of its hold phase after the pipeline
latency and compared with the spec's Verilog model (run in Icarus on the same operands). Each rail is
read by the cells' sampling rule at the spec's sample_levels (0.3 and 0.7 of VDD unless it says
otherwise): a result bit counts only when its true rail and its complement read opposite levels.
  extracted_sim.py --spec LAB.txt --src SRC --netlist TOP_pex.spice --depth D --work DIR
                   [--random 10] [--seed S] [--freq 10e6] [--corner tt] [--load 10e-15]
Operands: the corner cases of the spec's inputs (all 0, 0 x all 1, all 1 x all 1, 1 x 1) and
--random pairs drawn from --seed (default 1, so a run repeats; the seed is printed), one per
power-clock cycle. Prints "EXTRACTED_SIM mismatches N of M ..." and exits 0 when N is 0, 1 when
it is not, 2 on bad input or a failed run (Icarus, ngspice)."""
import argparse
import os
import random
import re
import subprocess
import sys
import time

from lab_spec import read_spec

POWER = {"VDD", "VPWR", "VPB"}
GROUND = {"VSS", "VGND", "VNB", "VSUBS", "GND"}


def sampled_level(v, lo_v, hi_v):
    """The cells' sampling rule (sampled_level in labs/functional.hpp): 1 at or above hi_v, 0 at
    or below lo_v, -1 strictly between."""
    return 1 if v >= hi_v else 0 if v <= lo_v else -1


def fail(msg):
    """Bad input or a run that did not finish: exit 2, never the 1 of a mismatch."""
    print(f"extracted_sim: {msg}", file=sys.stderr)
    sys.exit(2)


def pwl(points):
    return " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points)


def trapezoid(T, vdd, shift, cycles, high):
    """A rail or power-clock of one phase: per cycle idle, ramp up, hold, ramp down, T/4 each,
    starting at shift. high(n): whether cycle n's trapezoid is raised."""
    pts = [(0.0, 0.0)]
    for n in range(cycles):
        t0 = n * T + shift
        v = vdd if high(n) else 0.0
        pts += [(t0 + T / 4, 0.0), (t0 + T / 2, v), (t0 + 3 * T / 4, v), (t0 + T, 0.0)]
    out = []
    for t, v in pts:  # from t = 0, strictly increasing
        if t >= 0 and (not out or t > out[-1][0]):
            out.append((t, v))
    return out


def model_results(spec, src, pairs, work):
    """The spec's Verilog model on the operand pairs (Icarus): [int result]."""
    (ia, wa, _), (ib, wb, _) = spec["inputs"]
    (oc, wc, _), = spec["outputs"]
    tb = [f"module sim_expect; reg [{wa - 1}:0] x; reg [{wb - 1}:0] y; wire [{wc - 1}:0] z;",
          f"  {spec['model_top']} m (.{ia}(x), .{ib}(y), .{oc}(z));", "  initial begin"]
    for a, b in pairs:
        tb.append(f"    x = {a}; y = {b}; #1 $display(\"R %0d\", z);")
    tb += ["  end", "endmodule"]
    with open(os.path.join(work, "expect_tb.v"), "w") as f:
        f.write("\n".join(tb) + "\n")
    vvp = os.path.join(work, "expect.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", vvp, os.path.join(work, "expect_tb.v"),
                    os.path.join(src, spec["model"])], check=True)
    out = subprocess.run(["vvp", "-n", vvp], check=True, capture_output=True, text=True).stdout
    return [int(x) for x in re.findall(r"^R (\d+)$", out, flags=re.M)]


def subckt_ports(netlist, top):
    text = open(netlist).read().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(top)}\s+(.*)$", text, flags=re.M | re.I)
    if not m:
        raise ValueError(f"{netlist}: no .subckt {top}")
    return m.group(1).split()


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    for k in ("--spec", "--src", "--netlist", "--work"):
        ap.add_argument(k, required=True)
    ap.add_argument("--depth", type=int, required=True, help="gates from input to output")
    ap.add_argument("--random", type=int, default=10)
    ap.add_argument("--seed", type=int, default=1, help="seed of the random pairs (default 1)")
    ap.add_argument("--freq", type=float, default=10e6)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--load", type=float, default=10e-15, help="farad on each result rail")
    a = ap.parse_args()
    spec = read_spec(a.spec)
    os.makedirs(a.work, exist_ok=True)
    seed = a.seed
    (ia, wa, _), (ib, wb, _) = spec["inputs"]
    (oc, wc, _), = spec["outputs"]
    fa, fb = (1 << wa) - 1, (1 << wb) - 1
    rng = random.Random(seed)
    pairs = [(0, 0), (0, fb), (fa, fb), (1, 1)] + [(rng.randint(0, fa), rng.randint(0, fb)) for _ in range(a.random)]
    want = model_results(spec, a.src, pairs, a.work)
    if len(want) != len(pairs):
        fail("the model gave no result for every pair")

    T, vdd, P, sfx, clk = 1.0 / a.freq, 1.8, spec["phases"], spec["rail_suffix"], spec["clock_bus"]
    lat_shift = (a.depth - 1) * T / P       # the last stage's power-clock, after pc[0]
    cycles = len(pairs) + (a.depth + P - 1) // P + 1
    ports = subckt_ports(a.netlist, spec["top"])
    node, src_lines = {}, []
    for k in range(P):
        node[f"{clk}[{k}]"] = f"pc{k}"
        src_lines.append(f"v{clk}{k} pc{k} 0 PWL({pwl(trapezoid(T, vdd, k * T / P, cycles, lambda n: True))})")
    # Operands as from a stage on the phase before pc[0]: its trapezoid a quarter period early.
    for name, width, bits in ((ia, wa, [p[0] for p in pairs]), (ib, wb, [p[1] for p in pairs])):
        for i in range(width):
            for rail, val in ((f"{name}[{i}]", 1), (f"{name}{sfx}[{i}]", 0)):
                n = re.sub(r"\W", "_", rail)
                node[rail] = n
                hi = (lambda n, i=i, val=val: n < len(bits) and (bits[n] >> i & 1) == val)
                src_lines.append(f"v{n} {n} 0 PWL({pwl(trapezoid(T, vdd, -T / P, cycles + 1, hi))})")
    outs = []
    for i in range(wc):
        for rail in (f"{oc}[{i}]", f"{oc}{sfx}[{i}]"):
            n = re.sub(r"\W", "_", rail)
            node[rail] = n
            outs.append(n)
    conn = []
    for p in ports:
        if p in node:
            conn.append(node[p])
        elif p in POWER:
            conn.append("vdd")
        elif p in GROUND:
            conn.append("0")
        else:
            fail(f"port {p} of {spec['top']} is neither a spec pin nor a supply")
    missing = sorted(set(node) - set(ports))
    if missing:
        fail(f"the extraction has no port for {' '.join(missing)}")
    samples = [n * T + lat_shift + 5 * T / 8 for n in range(len(pairs))]
    meas = [f".meas tran s{n}_{o} find v({o}) at={t * 1e9:.4f}n" for n, t in enumerate(samples) for o in outs]
    deck = [f"* {spec['top']}: extracted block, {a.corner}, {a.freq / 1e6:g} MHz, seed {seed}",
            f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {a.corner}",
            f".include {os.path.abspath(a.netlist)}",
            # KLU: the block's ~9400 resistors solve in 0.42x the time of ngspice's default
            # sparse solver (158 against 375 s), every sample equal to its 7 printed digits.
            ".temp 27", ".option noinit", ".options klu", "vvdd vdd 0 1.8",
            *src_lines,
            f"xdut {' '.join(conn)} {spec['top']}",
            *[f"cl_{o} {o} 0 {a.load}" for o in outs],
            *meas,
            # Steps of at most 0.5 ns (50 per 25 ns ramp): the hold values agree with 0.1 ns
            # steps within 0.05 mV, at a quarter of the time.
            f".tran 0.5n {cycles * T * 1e9:.1f}n 0 0.5n",
            ".end"]
    cir = os.path.join(a.work, "sim.cir")
    with open(cir, "w") as f:
        f.write("\n".join(deck) + "\n")
    spinit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/spinit")
    if os.path.exists(spinit):
        with open(spinit) as f, open(os.path.join(a.work, ".spiceinit"), "w") as g:
            # One thread: the run shares the machine with parallel tests.
            g.write(f.read() + "\nset num_threads=1\n")
    print(f"extracted_sim: {len(pairs)} pairs (seed {seed}), {cycles} cycles at {a.freq / 1e6:g} MHz, "
          f"{a.corner}; ngspice running ...", flush=True)
    t0 = time.monotonic()
    r = subprocess.run(["ngspice", "-b", "sim.cir"], cwd=a.work, capture_output=True, text=True)
    with open(os.path.join(a.work, "ngspice.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    secs = time.monotonic() - t0  # for the reader only
    v = {m.group(1): float(m.group(2)) for m in re.finditer(r"^\s*(s\d+_\w+)\s*=\s*([-+0-9.eE]+)", r.stdout, flags=re.M)}
    if r.returncode != 0 or len(v) != len(meas):
        fail(f"ngspice gave {len(v)} of {len(meas)} samples (exit {r.returncode}; log {a.work}/ngspice.log)")
    bad, lo_max, hi_min = 0, 0.0, vdd
    lo_lim, hi_lim = spec["sample_lo"] * vdd, spec["sample_hi"] * vdd
    with open(os.path.join(a.work, "samples.tsv"), "w") as f:
        f.write("pair\ta\tb\tmodel\tblock\tlowest high (V)\thighest low (V)\n")
        for n, (x, y) in enumerate(pairs):
            got, h, l, ok = 0, vdd, 0.0, True
            for i in range(wc):
                t, fr = v[f"s{n}_{oc}_{i}_"], v[f"s{n}_{oc}{sfx}_{i}_"]
                bit = sampled_level(t, lo_lim, hi_lim)
                ok &= bit >= 0 and sampled_level(fr, lo_lim, hi_lim) == 1 - bit
                hi_v, lo_v = max(t, fr), min(t, fr)
                got |= max(bit, 0) << i
                h, l = min(h, hi_v), max(l, lo_v)
            lo_max, hi_min = max(lo_max, l), min(hi_min, h)
            good = ok and got == want[n]
            bad += 0 if good else 1
            f.write(f"{n}\t{x:x}\t{y:x}\t{want[n]:x}\t{got:x}{'' if good else ' MISMATCH'}\t{h:.3f}\t{l:.3f}\n")
    print(f"EXTRACTED_SIM mismatches {bad} of {len(pairs)} (seed {seed}; levels: high at or above {hi_lim:.3f} V, "
          f"low at or below {lo_lim:.3f} V; rails in hold: high >= {hi_min:.3f} V, "
          f"low <= {lo_max:.3f} V; ngspice {secs:.0f} s; {a.work}/samples.tsv)")
    sys.exit(0 if bad == 0 else 1)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError) as e:
        fail(e)
