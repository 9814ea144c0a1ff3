"""Where can a router put one mcon on each li1 pin of our LEF? An access is an mcon (0.17 um)
inside the pin's li1 whose met1 pad (the kit's L1M1_PR 0.29 x 0.23 or L1M1_PR_R 0.23 x 0.29)
keeps 0.14 um from every met1 shape of the macro (rails and OBS; the LEF does not say which net
an OBS shape is on, so a router cannot land on it either).   python3 pin_access.py wcl.lef
Prints per pin 'PIN_ACCESS <macro> <pin> <n> <points>' (track crossings x = 0.24 + 0.48 k,
y = 0.185 + 0.37 j), else 'OFF_TRACK_ONLY ...' with the span of legal centres on a 5 nm grid,
else 'NO_ACCESS ...': no mcon position on the pin takes a via at all. Exit 1 if any pin has none
on a track crossing."""
import re
import sys

macros, cur, pin, layer = {}, None, None, None
for line in open(sys.argv[1]):
    t = line.split()
    if not t:
        continue
    if t[0] == "MACRO":
        cur = macros.setdefault(t[1], {"pins": {}, "met1": [], "size": None})
    elif cur is None:
        continue
    elif t[0] == "SIZE":
        cur["size"] = (float(t[1]), float(t[3]))
    elif t[0] == "PIN":
        pin = t[1]; cur["pins"][pin] = []
    elif t[0] == "OBS":
        pin = None
    elif t[0] == "END" and len(t) > 1 and t[1] == pin:
        pin = None
    elif t[0] == "LAYER":
        layer = t[1]
    elif t[0] == "RECT":
        r = tuple(float(v) for v in t[1:5])
        if pin and layer == "li1":
            cur["pins"][pin].append(r)
        elif layer == "met1":
            cur["met1"].append(r)   # obstructions and rail pins alike


def inside(a, rects):
    """The cut a lies on the pin's li1: its corners, edge midpoints and centre each on some
    rectangle (a pin is a union of rectangles; no one of them need hold the whole cut)."""
    xs, ys = (a[0], (a[0] + a[2]) / 2, a[2]), (a[1], (a[1] + a[3]) / 2, a[3])
    return all(any(r[0] - 1e-6 <= x <= r[2] + 1e-6 and r[1] - 1e-6 <= y <= r[3] + 1e-6 for r in rects)
               for x in xs for y in ys)


def space(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0); dy = max(b[1] - a[3], a[1] - b[3], 0)
    return (dx * dx + dy * dy) ** 0.5 if dx and dy else max(dx, dy)


bad = 0
for name, m in macros.items():
    w, h = m["size"]
    for p, rects in m["pins"].items():
        if not rects:
            continue
        pts = []
        for k in range(int(w / 0.48)):
            x = 0.24 + 0.48 * k
            for j in range(9):
                y = 0.185 + 0.37 * j
                if not inside((x - .085, y - .085, x + .085, y + .085), rects):
                    continue
                for hx, hy in ((.145, .115), (.115, .145)):
                    pad = (x - hx, y - hy, x + hx, y + hy)
                    if all(space(pad, o) >= 0.14 - 1e-6 for o in m["met1"]):
                        pts.append(f"({x:.2f},{y:.3f})"); break
        if pts:
            print(f"PIN_ACCESS {name} {p} {len(pts)} {' '.join(pts)}")
            continue
        bad += 1
        # Any position at all, on the 5 nm manufacturing grid.
        lx = min(r[0] for r in rects); hx = max(r[2] for r in rects)
        ly = min(r[1] for r in rects); hy = max(r[3] for r in rects)
        free = []
        for i in range(int(round((hx - lx) / .005)) + 1):
            x = round(lx + .005 * i, 3)
            for j in range(int(round((hy - ly) / .005)) + 1):
                y = round(ly + .005 * j, 3)
                if not inside((x - .085, y - .085, x + .085, y + .085), rects):
                    continue
                for hx2, hy2 in ((.145, .115), (.115, .145)):
                    pad = (x - hx2, y - hy2, x + hx2, y + hy2)
                    if all(space(pad, o) >= 0.14 - 1e-6 for o in m["met1"]):
                        free.append((x, y)); break
        if free:
            xs = sorted({f[0] for f in free}); ys = sorted({f[1] for f in free})
            print(f"OFF_TRACK_ONLY {name} {p}: no track crossing takes a via; legal mcon centres only at "
                  f"x {xs[0]:.3f}..{xs[-1]:.3f}, y {ys[0]:.3f}..{ys[-1]:.3f}")
        else:
            print(f"NO_ACCESS {name} {p}: no mcon position on its li1 keeps 0.14 um from the macro's met1")
sys.exit(1 if bad else 0)
