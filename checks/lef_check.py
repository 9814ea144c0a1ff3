# LEF against layout: every macro's SIZE is its cell's prBoundary, every pin PORT rectangle
# lies on that layer's drawn shapes of the pin's net (the li1/met1 pieces that carry the pin's
# labels, and whatever joins them through mcon), and every mcon in a PORT is a drawn cut of that net; every OBS rectangle lies on drawn shapes; every li1/met1 port label in the layout has a pin.
#   klayout -b -r lef_check.py -rd lef=FILE.lef -rd gds=FILE.gds
# Prints one line per macro and 'LEF_CHECK_SUMMARY macros N bad M'; exits 1 if any is bad.
import functools
import re
import sys

import pya

print = functools.partial(print, flush=True)
LAYERS = {"li1": ((67, 20), (67, 5), (67, 16)), "met1": ((68, 20), (68, 5), (68, 16))}  # drawing, label, pin
MCON = (67, 44)


def parse_lef(path):
    macros, cur, pin, where, layer = {}, None, None, None, None
    for raw in open(path):
        t = raw.replace(";", " ").split()
        if not t:
            continue
        k = t[0]
        if k == "MACRO":
            cur = macros.setdefault(t[1], {"size": None, "pins": {}, "obs": []})
        elif cur is None:
            continue
        elif k == "SIZE":
            cur["size"] = (float(t[1]), float(t[3]))
        elif k == "PIN":
            pin, where = t[1], "pin"
            cur["pins"][pin] = []
        elif k == "OBS":
            where = "obs"
        elif k == "LAYER":
            layer = t[1]
        elif k == "RECT":
            box = tuple(float(v) for v in t[1:5])
            (cur["pins"][pin] if where == "pin" else cur["obs"]).append((layer, box))
        elif k == "END" and len(t) > 1 and t[1] == pin:
            where = None
        elif k == "END" and len(t) == 1 and where == "obs":
            where = None
    return macros


def region(layout, cell, ld, texts=False):
    idx = layout.find_layer(*ld)
    if idx is None:
        return pya.Region()
    it = cell.begin_shapes_rec(idx)
    it.shape_flags = pya.Shapes.STexts if texts else (pya.Shapes.SBoxes | pya.Shapes.SPolygons | pya.Shapes.SPaths)
    return pya.Region(it)


def pin_net(layout, cell, drawn, mcon, name):
    """The li1 and met1 of a pin's net: the labelled pieces, grown through mcon to a fixed point."""
    net = {k: drawn[k].interacting(text_points(layout, cell, LAYERS[k][1], name)) for k in LAYERS}
    while True:
        cuts = mcon.interacting(net["li1"]) + mcon.interacting(net["met1"])
        grown = {k: drawn[k].interacting(cuts) + net[k] for k in LAYERS}
        if all(grown[k].merged().area() == net[k].merged().area() for k in LAYERS):
            return net
        net = {k: drawn[k].interacting(grown[k]) for k in LAYERS}


def text_points(layout, cell, ld, name):
    idx = layout.find_layer(*ld)
    pts = pya.Region()
    if idx is None:
        return pts
    it = cell.begin_shapes_rec(idx)
    it.shape_flags = pya.Shapes.STexts
    while not it.at_end():
        t = it.shape().text.transformed(it.trans())
        if t.string == name:
            pts.insert(pya.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))
        it.next()
    return pts


layout = pya.Layout()
layout.read(globals()["gds"])
dbu = layout.dbu
macros = parse_lef(globals()["lef"])
bad_macros = 0
for name, m in macros.items():
    cell = layout.cell(name)
    problems = []
    if cell is None:
        print(f"LEF_CHECK {name}: BAD: no cell {name} in the layout")
        bad_macros += 1
        continue
    bound = region(layout, cell, (235, 4)).bbox()
    size = (round(bound.width() * dbu, 3), round(bound.height() * dbu, 3))
    if m["size"] is None or tuple(round(v, 3) for v in m["size"]) != size:
        problems.append(f"SIZE {m['size']} but prBoundary {size}")
    drawn = {k: region(layout, cell, v[0]) for k, v in LAYERS.items()}
    mcon = region(layout, cell, MCON)
    for pin, rects in m["pins"].items():
        net = pin_net(layout, cell, drawn, mcon, pin)
        if not rects:
            problems.append(f"pin {pin} has no PORT rectangle")
        for layer, (x0, y0, x1, y1) in rects:
            if layer == "mcon":  # a cut of the pin's net: drawn mcon touching its li1 or met1
                r = pya.Region(pya.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
                if not (r - mcon).is_empty() or r.interacting(net["li1"] + net["met1"]).is_empty():
                    problems.append(f"pin {pin} cut {x0} {y0} {x1} {y1} is not a drawn mcon of its net")
                continue
            if layer not in LAYERS:
                problems.append(f"pin {pin} on unknown layer {layer}")
                continue
            r = pya.Region(pya.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
            if not (r - drawn[layer]).is_empty():
                problems.append(f"pin {pin} rect {x0} {y0} {x1} {y1} on {layer} is not all drawn {layer}")
                continue
            if not (r - net[layer]).is_empty():
                problems.append(f"pin {pin} rect {x0} {y0} {x1} {y1} is not on the {layer} of the net labelled {pin}")
    for layer, (x0, y0, x1, y1) in m["obs"]:
        r = pya.Region(pya.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
        if not (r - (mcon if layer == "mcon" else drawn[layer])).is_empty():
            problems.append(f"OBS rect {x0} {y0} {x1} {y1} on {layer} is not drawn")
    # Every port label on li1/met1 in the layout is a LEF pin.
    for layer, (_, lab, _) in LAYERS.items():
        idx = layout.find_layer(*lab)
        if idx is None:
            continue
        for s in cell.shapes(idx).each():
            if s.is_text() and s.text.string not in m["pins"]:
                problems.append(f"label {s.text.string} on {layer} has no LEF pin")
    if problems:
        bad_macros += 1
        print(f"LEF_CHECK {name}: BAD: " + "; ".join(problems))
    else:
        print(f"LEF_CHECK {name}: ok ({len(m['pins'])} pins, {len(m['obs'])} OBS rects)")
print(f"LEF_CHECK_SUMMARY macros {len(macros)} bad {bad_macros}")
sys.exit(1 if bad_macros or not macros else 0)
