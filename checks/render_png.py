# Renders a GDS to a legible PNG: a title (cell name, size in sites), the layout in the kit's
# layer colours, the pin labels drawn large, a scale bar in um and a legend of the drawn layers.
#   klayout -zz -r render_png.py -rd gds=IN.gds -rd png=OUT.png [-rd width=N] [-rd title=T] [-rd sites=N]
# width caps the image width in pixels. The layout is drawn at a fixed scale, never lower than
# MIN_ROW_PX; a layout too long for the cap is cut into strips stacked one above the other.
#
# -zz has no GUI application, so Qt cannot draw text (its font database crashes). Everything is
# therefore drawn as layout geometry: a page cell holds the layout, text polygons from KLayout's
# own TextGenerator, boxes for the legend (on the real layers, so swatches carry the kit's
# stipples) and the scale bar; the view renders the page once.
import math
import os
import sys

import pya

SITE_UM = 0.48          # SKY130 unit site width
PX_PER_UM = 100         # preferred scale: a 1-site cell is 48 px wide, a row 381 px high
MIN_ROW_PX = 300        # the layout (or each strip of it) is never drawn lower than this
DEFAULT_CAP = 2400      # width cap when -rd width is not given
STRIP_PX = 4000        # widest strip before a long layout is cut
MAX_HEIGHT = 12000      # no picture taller than this: the scale gives way first
MIN_WIDTH = 640         # room for the title and the legend beside a 1-site cell
MAX_LABELS = 200        # more pin labels than this (arrays, routed blocks) would be noise
MARGIN = 60             # around the layout: labels of narrow cells may stick out into it
STRIP_GAP = 40
TITLE_PX, SUB_PX, LABEL_PX, LEG_PX = 26, 15, 17, 15   # text heights (capitals) in pixels


def fail(msg):
    sys.stderr.write("render_png: " + msg + "\n")
    sys.stderr.flush()
    sys.exit(2)


g = globals()
gds, png = g.get("gds"), g.get("png")
if not gds or not png:
    fail("give -rd gds=IN.gds -rd png=OUT.png")
if not os.path.isfile(gds):
    fail("input GDS not found: " + gds)
try:
    cap = max(int(g.get("width", DEFAULT_CAP)), MIN_WIDTH)
except ValueError:
    fail("width must be an integer, got " + str(g.get("width")))

layout = pya.Layout()
try:
    layout.read(gds)
except Exception as e:  # noqa: BLE001  (klayout raises RuntimeError for unreadable files)
    fail("cannot read %s: %s" % (gds, e))
tops = [c for c in layout.top_cells() if not c.dbbox().empty()]
if not tops:
    fail("no drawn top cell in " + gds)
top = max(tops, key=lambda c: c.dbbox().area())
box = top.dbbox()
dbu = layout.dbu

# ---- the kit's layer names and colours --------------------------------------------------------
view = pya.LayoutView()
lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
kit = {}  # (layer, datatype) -> (name, fill, frame, visible)
if os.path.exists(lyp):
    probe = pya.LayoutView()
    probe.load_layer_props(lyp)
    it = probe.begin_layers()
    while not it.at_end():
        n = it.current()
        nm = (n.name or "").split(" - ")[0].strip()
        kit[(n.source_layer, n.source_datatype)] = (nm, n.fill_color, n.frame_color, n.visible)
        it.next()


def kit_name(key):
    return kit[key][0] if key in kit and kit[key][0] else "%d/%d" % key


# ---- what the cell holds: drawn layers and pin labels -----------------------------------------
drawn, labels = [], []
for li in layout.layer_indexes():
    info = layout.get_info(li)
    key = (info.layer, info.datatype)
    shapes = 0
    si = top.begin_shapes_rec(li)
    while not si.at_end():
        s = si.shape()
        if s.is_text():
            t = s.dtext.transformed(si.dtrans())
            labels.append((t.string, t.x, t.y, key))
        else:
            shapes += 1
        si.next()
    if shapes and (key not in kit or kit[key][3]):
        drawn.append(key)
drawn.sort()
seen, uniq = set(), []   # the same name at the same place (abutted rails) is one label
for lab in labels:
    k = (lab[0], round(lab[1], 2), round(lab[2], 2))
    if k not in seen:
        seen.add(k)
        uniq.append(lab)
labels = uniq
draw_labels = 0 < len(labels) <= MAX_LABELS

prb = None   # the prBoundary is the abutment box: its width counts the sites
li = layout.find_layer(235, 4)
if li is not None and not top.dbbox_per_layer(li).empty():
    prb = top.dbbox_per_layer(li)
if str(g.get("sites", "")).strip():
    try:
        sites = int(g["sites"])
    except ValueError:
        fail("sites must be an integer, got " + str(g["sites"]))
else:
    sites = int(round((prb or box).width() / SITE_UM))
title = str(g.get("title") or top.name)
subtitle = "%d site%s x %.2f um = %.2f um wide   (drawn %.2f x %.2f um)" % (
    sites, "" if sites == 1 else "s", SITE_UM, sites * SITE_UM, box.width(), box.height())

# ---- text as polygons ------------------------------------------------------------------------
gen = pya.TextGenerator.default_generator()
CAP = gen.dheight() * 0.875   # capital height of the default font, in its design units


def text_px_width(s, h):
    return len(s) * gen.dwidth() * h / CAP


# ---- scale, strips and page geometry (in pixels, y down) --------------------------------------
W_um, H_um = box.width(), box.height()
# the width cap lowers the scale, but never below MIN_ROW_PX for the row's height; a cell is never
# cut, only a layout wider than STRIP_PX at that scale (an array) is cut into stacked strips
room = cap - 2 * MARGIN
scale = max(MIN_ROW_PX / H_um, min(PX_PER_UM, room / W_um))
strip_room = max(cap, STRIP_PX) - 2 * MARGIN
strips = max(1, math.ceil(W_um * scale / strip_room - 1e-9))
while strips * (H_um * scale + STRIP_GAP) > MAX_HEIGHT and scale > 1:
    scale *= 0.8
    strips = max(1, math.ceil(W_um * scale / strip_room - 1e-9))
strip_um = W_um / strips
strip_w, strip_h = int(math.ceil(strip_um * scale)), int(math.ceil(H_um * scale))

legend = [(kit_name(k), "%d/%d" % k, k) for k in drawn]
if draw_labels:   # the label layers the pin names come from, swatch drawn as a pin label
    legend += [(kit_name(k), "%d/%d  pin names" % k, k) for k in sorted({l[3] for l in labels})]
item_w = int(36 + max([text_px_width(a + "  " + b, LEG_PX) for a, b, _ in legend] + [100]) + 28)
row_h = LEG_PX + 13
title_h = 14 + TITLE_PX + 12 + SUB_PX + 16
head_w = int(max(text_px_width(title, TITLE_PX), text_px_width(subtitle, SUB_PX)) + 40)
layout_w = strip_w + 2 * MARGIN
body_h = strips * strip_h + (strips - 1) * STRIP_GAP + 2 * MARGIN
note = "ticks: one per %.2f um site" % SITE_UM
if labels and not draw_labels:
    note += "   %d pin labels not drawn (too many to read)" % len(labels)
bar_w = 20 + 300 + text_px_width(note, LEG_PX - 2)   # scale bar (at most ~250 px), its label, the note
side_h = 30 + len(legend) * row_h
side = strips == 1 and layout_w + item_w + 20 <= max(cap, 1000)   # beside it if it fits, however tall
if side:   # a narrow cell: the legend as a column beside it
    img_w = max(MIN_WIDTH, head_w, bar_w, layout_w + item_w + 20)
    cols, leg_h = 1, 0
    body_h = max(body_h, side_h + 30)
else:      # a wide one: the legend in rows below
    img_w = max(MIN_WIDTH, head_w, bar_w, layout_w)
    cols = max(1, (img_w - 40) // item_w)
    leg_h = 30 + int(math.ceil(len(legend) / cols)) * row_h + 8
bar_h = 50
img_h = title_h + body_h + bar_h + leg_h
img_w, img_h = int(img_w), int(img_h)
x0 = MARGIN if side else (img_w - layout_w) // 2 + MARGIN
y0 = title_h + MARGIN

# ---- the page cell --------------------------------------------------------------------------
page = layout.create_cell("__render_png_page")
ANNOT = {}   # annotation layers: name -> (layer index, fill, frame, width)


def annot(name, fill, frame=None, width=1):
    if name not in ANNOT:
        ANNOT[name] = (layout.layer(pya.LayerInfo(10000 + len(ANNOT), 0, "__" + name)), fill,
                       fill if frame is None else frame, width)
    return ANNOT[name][0]


def um(x, y):
    """pixel (y down) -> page coordinates in dbu"""
    return int(round(x / scale / dbu)), int(round((img_h - y) / scale / dbu))


def rect(layer, x1, y1, x2, y2):
    a, b = um(x1, y2), um(x2, y1)
    page.shapes(layer).insert(pya.Box(a[0], a[1], b[0], b[1]))


def text(layer, s, x, y_base, h):
    """s with its capitals h pixels high, left end at x, baseline at y_base"""
    mag = h / scale / CAP
    r = gen.text(s, dbu, mag)
    ox, oy = um(x, y_base)
    page.shapes(layer).insert(r.moved(ox, oy))


def line(layer, xa, ya, xb, yb, w):
    a, b = um(xa, ya), um(xb, yb)
    page.shapes(layer).insert(pya.Path([pya.Point(*a), pya.Point(*b)], int(w / scale / dbu)).polygon())


BLACK, GREY, RULE = 0x141414, 0x5a5a5a, 0xb4b4b4
white = annot("white", 0xffffff, RULE)   # page and label boxes
rect(white, 0, 0, img_w, img_h)
t_black = annot("black", BLACK)
t_grey = annot("grey", GREY)
rule = annot("rule", RULE)

text(t_black, title, 20, 14 + TITLE_PX, TITLE_PX)
text(t_grey, subtitle, 20, 14 + TITLE_PX + 12 + SUB_PX, SUB_PX)
line(rule, 0, title_h - 4, img_w, title_h - 4, 1.5)

for i in range(strips):   # each strip: the layout clipped to its slice, moved to its place
    lx = box.left + i * strip_um
    if strips == 1:
        ci = top.cell_index()
    else:
        ci = layout.clip(top.cell_index(), pya.DBox(lx, box.bottom, lx + strip_um, box.top))
    px, py = x0, y0 + i * (strip_h + STRIP_GAP)
    tx, ty = um(px, py + strip_h)
    page.insert(pya.CellInstArray(ci, pya.Trans(tx - int(round(lx / dbu)), ty - int(round(box.bottom / dbu)))))
    for (xa, ya, xb, yb) in ((px, py, px + strip_w, py), (px, py + strip_h, px + strip_w, py + strip_h),
                             (px, py, px, py + strip_h), (px + strip_w, py, px + strip_w, py + strip_h)):
        line(rule, xa - 1, ya - 1, xb + 1, yb + 1, 1)
    if SITE_UM * scale >= 6:   # one tick per site under the strip: count the sites by eye
        sx = (prb or box).left
        k0 = math.ceil((lx - sx) / SITE_UM - 1e-6)
        k1 = math.floor((lx + strip_um - sx) / SITE_UM + 1e-6)
        for k in range(k0, k1 + 1):
            tx_px = px + (sx + k * SITE_UM - lx) * scale
            line(t_grey, tx_px, py + strip_h + 3, tx_px, py + strip_h + (14 if k % 5 == 0 else 8), 1.5)


def to_px(x, y):
    i = min(strips - 1, max(0, int((x - box.left) / strip_um))) if strips > 1 else 0
    return x0 + (x - box.left - i * strip_um) * scale, \
        y0 + i * (strip_h + STRIP_GAP) + strip_h - (y - box.bottom) * scale


def darker(c, f=0.55):
    return ((int(((c >> 16) & 255) * f)) << 16) | (int(((c >> 8) & 255) * f) << 8) | int((c & 255) * f)


# pin labels: a dot at the text's origin, the name in a white framed box beside it, placed where
# it overlaps no label placed before (near the dot first, then further out along a leader)
if draw_labels:
    taken = []
    for s, x, y, key in sorted(labels, key=lambda l: (-l[2], l[1])):
        ax, ay = to_px(x, y)
        tw, th = text_px_width(s, LABEL_PX) + 12, LABEL_PX + 10
        best = None
        for d in (6, 24, 48, 80):
            for dx, dy in ((d, -d - th), (d, d), (-d - tw, -d - th), (-d - tw, d),
                           (-tw / 2, -d - th), (-tw / 2, d)):
                r = (ax + dx, ay + dy, ax + dx + tw, ay + dy + th)
                inside = r[0] >= 2 and r[2] <= img_w - 2 and r[1] >= title_h and r[3] <= title_h + body_h
                if inside and not any(r[0] < t[2] and t[0] < r[2] and r[1] < t[3] and t[1] < r[3]
                                      for t in taken):
                    best = r
                    break
            if best:
                break
        if best is None:
            best = (ax + 6, ay - 6 - th, ax + 6 + tw, ay - 6)
        taken.append(best)
        col = darker(kit[key][2]) if key in kit else BLACK
        ink = annot("pin_" + kit_name(key), col)
        lead = annot("lead_" + kit_name(key), col)
        box_l = annot("pinbox_" + kit_name(key), 0xffffff, col, 2)
        cx, cy = (best[0] + best[2]) / 2, (best[1] + best[3]) / 2
        line(lead, ax, ay, cx, cy, 2)
        rect(lead, ax - 4, ay - 4, ax + 4, ay + 4)
        rect(box_l, *best)
        text(ink, s, best[0] + 6, best[3] - 5, LABEL_PX)

# scale bar: a round length near a fifth of a strip, in um
want = max(strip_um / 5, 100 / scale)   # at least 100 px long
step = 10 ** math.floor(math.log10(want))
length = max(m * step for m in (1, 2, 5) if m * step <= want) if want >= step else step
bl = length * scale
bx, by = x0, title_h + body_h + 12
rect(t_black, bx, by, bx + bl, by + 9)
rect(white, bx + 1.5, by + 1.5, bx + bl / 2, by + 7.5)
lab = ("%g um" % length)
text(t_black, lab, bx + bl + 10, by + 10, LEG_PX)
text(t_grey, note, bx + bl + 30 + text_px_width(lab, LEG_PX), by + 10, LEG_PX - 2)

# legend: a swatch drawn on the layer itself (the kit's colour and stipple), its kit name and number
lx0, ly0 = (x0 + strip_w + MARGIN + 20, title_h + 24) if side else (20, title_h + body_h + bar_h + 4)
text(t_black, "Layers", lx0, ly0 + LEG_PX, LEG_PX)
for n, (name, num, key) in enumerate(legend):
    cx = lx0 + (n % cols) * item_w
    cy = ly0 + 26 + (n // cols) * row_h
    if key in drawn:
        rect(layout.layer(pya.LayerInfo(*key)), cx, cy, cx + 28, cy + LEG_PX + 3)
    else:
        rect(annot("pinbox_" + name, 0xffffff, darker(kit[key][2]) if key in kit else BLACK, 2),
             cx, cy, cx + 28, cy + LEG_PX + 3)
        text(annot("pin_" + name, darker(kit[key][2]) if key in kit else BLACK), "A", cx + 9, cy + LEG_PX - 0.5,
             LEG_PX - 4)
    text(t_black, name, cx + 38, cy + LEG_PX + 1, LEG_PX)
    text(t_grey, num, cx + 38 + text_px_width(name + "  ", LEG_PX), cy + LEG_PX + 1, LEG_PX - 2)

# ---- render ------------------------------------------------------------------------------------
view.show_layout(layout, False)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
for k, v in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "false"),
             ("cell-box-visible", "false")):
    view.set_config(k, v)
# KLayout draws the list's first entries at the bottom: the page's white under everything, the
# annotations (rules, pin label boxes, then their text) over the layout
def add_layer(it, nm):
    idx, fill, frame, width = ANNOT[nm]
    info = layout.get_info(idx)
    lp = pya.LayerPropertiesNode()
    lp.source = "%d/%d@1" % (info.layer, info.datatype)
    lp.fill_color, lp.frame_color, lp.width = fill, frame, width
    lp.dither_pattern = 0
    lp.transparent = False
    lp.name = nm
    view.insert_layer(it, lp)


add_layer(view.begin_layers(), "white")
RANK = ("lead", "pinbox", "pin_")   # leaders under the label boxes, the names on top of them
rest = sorted((n for n in ANNOT if n != "white"),
              key=lambda n: (next((i + 1 for i, k in enumerate(RANK) if n.startswith(k)), 0), n))
for nm in rest:
    add_layer(view.end_layers(), nm)
view.select_cell(page.cell_index(), 0)
view.max_hier()
target = pya.DBox(0, 0, img_w / scale, img_h / scale)
try:
    view.save_image_with_options(png, img_w, img_h, 1, 2, 0, target, False)
except Exception as e:  # noqa: BLE001
    fail("cannot write %s: %s" % (png, e))
print("wrote %s (%dx%d px, %.1f px/um, %d strip%s, %d pin labels)" % (
    png, img_w, img_h, scale, strips, "" if strips == 1 else "s", len(labels) if draw_labels else 0))
