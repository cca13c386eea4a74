# flow/lefpins.py -- every LEF pin rectangle lies on its same-named labelled shape in the GDS.
#
# Run:
#   klayout -b -r flow/lefpins.py -rd lef=<cell.lef> -rd gds=<cell.gds> -rd cell=<cell>
#
# For every PIN of MACRO <cell> in the LEF, every RECT of every PORT must lie
# completely inside the union of the GDS shapes that carry a label of the same
# name: on layer L (li1, met1, met2, nwell) the labelled shape is the merged
# drawing polygon (L drawing datatype) that contains the position of a text
# with the pin's name on L's label (x/5) or pin (x/16) datatype. For pwell
# (no drawing layer in sky130) the rectangle must contain a same-named label
# on pwell's label datatype (64/59). Also:
#   - the LEF must hold MACRO <cell>, every pin at least one RECT;
#   - a RECT on a layer this check does not know, or a POLYGON, is a FAIL
#     (never skipped silently);
#   - every port label of the GDS (text on a label/pin datatype of a known
#     layer) must be a LEF pin and every LEF pin must have a GDS label.
# Prints one line per pin and ONE result line, exit code:
#   0  PASS lefpins <cell>
#   1  FAIL lefpins <cell>: <reason>
import sys
import pya

CHECK = "lefpins"
cell = globals().get("cell", "?")


def fail(msg):
    print("FAIL %s %s: %s" % (CHECK, cell, msg))
    sys.stdout.flush()
    sys.exit(1)


# sky130 GDS layers: LEF layer -> (drawing, [label/pin datatypes with texts])
LAYERS = {
    "li1":   ((67, 20), [(67, 5), (67, 16)]),
    "met1":  ((68, 20), [(68, 5), (68, 16)]),
    "met2":  ((69, 20), [(69, 5), (69, 16)]),
    "nwell": ((64, 20), [(64, 5), (64, 16)]),
    "pwell": (None,     [(64, 59), (122, 16)]),
}

try:
    lef = globals().get("lef")
    gds = globals().get("gds")
    if not lef or not gds or cell == "?":
        fail("usage: klayout -b -r flow/lefpins.py -rd lef=<lef> -rd gds=<gds> -rd cell=<cell>")

    # ---------------------------------------------------------------- LEF
    try:
        with open(lef) as f:
            toks = f.read().replace(";", " ; ").split()
    except OSError as e:
        fail("cannot read LEF %s: %s" % (lef, e))
    pins = {}      # name -> list of (layer, (x0, y0, x1, y1))
    order = []
    in_macro = False
    pin = None
    layer = None
    i = 0
    n = len(toks)
    found_macro = False
    while i < n:
        t = toks[i]
        if t == "MACRO":
            in_macro = (toks[i + 1] == cell)
            found_macro = found_macro or in_macro
            i += 2
            continue
        if not in_macro:
            i += 1
            continue
        if t == "PIN" and pin is None:
            pin = toks[i + 1]
            pins.setdefault(pin, [])
            order.append(pin)
            layer = None
            i += 2
            continue
        if t == "END" and pin is not None and i + 1 < n and toks[i + 1] == pin:
            pin = None
            i += 2
            continue
        if t == "END" and pin is None and i + 1 < n and toks[i + 1] == cell:
            in_macro = False
            i += 2
            continue
        if pin is not None and t == "LAYER":
            layer = toks[i + 1]
            i += 2
            continue
        if pin is not None and t == "RECT":
            vals = toks[i + 1:i + 5]
            if toks[i + 1] == "MASK":
                fail("pin %s: RECT MASK not supported" % pin)
            try:
                x0, y0, x1, y1 = [float(v) for v in vals]
            except ValueError:
                fail("pin %s: bad RECT %s" % (pin, " ".join(vals)))
            if layer is None:
                fail("pin %s: RECT before any LAYER" % pin)
            pins[pin].append((layer, (x0, y0, x1, y1)))
            i += 5
            continue
        if pin is not None and t in ("POLYGON", "VIA"):
            fail("pin %s: %s in PORT is not supported by this check" % (pin, t))
        i += 1
    if not found_macro:
        fail("LEF %s has no MACRO %s" % (lef, cell))
    if not pins:
        fail("MACRO %s has no PIN" % cell)

    # ---------------------------------------------------------------- GDS
    ly = pya.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        fail("cannot read GDS %s: %s" % (gds, e))
    top = ly.cell(cell)
    if top is None:
        fail("GDS %s has no cell %s" % (gds, cell))
    dbu = ly.dbu

    def layer_index(ld):
        li = ly.find_layer(ld[0], ld[1])
        return li

    def texts(ld):
        """list of (string, Point) of texts on layer ld, flattened."""
        li = layer_index(ld)
        out = []
        if li is None:
            return out
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                p = it.trans() * s.text.trans * pya.Point(0, 0)
                out.append((s.text.string, p))
            it.next()
        return out

    merged = {}

    def drawing(ld):
        if ld not in merged:
            li = layer_index(ld)
            r = pya.Region() if li is None else pya.Region(top.begin_shapes_rec(li))
            r.merge()
            merged[ld] = r
        return merged[ld]

    # connectivity of the routing layers: pieces = merged polygons, joined by cuts
    ROUTE = ["li1", "met1", "met2"]
    CUTS = [((67, 44), "li1", "met1"), ((68, 44), "met1", "met2")]
    piece = []          # (layername, Polygon)
    for lname in ROUTE:
        for poly in drawing(LAYERS[lname][0]).each():
            piece.append((lname, poly))
    parent = list(range(len(piece)))

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a
    for (cld, lo, hi) in CUTS:
        for cut in drawing(cld).each():
            cr = pya.Region(cut)
            hit = [k for k, (ln, poly) in enumerate(piece)
                   if ln in (lo, hi) and not (pya.Region(poly) & cr).is_empty()]
            for k in hit[1:]:
                parent[find(k)] = find(hit[0])

    def labelled(name, lname):
        """Region of lname polygons on the net(s) of the texts called name."""
        roots = set()
        for ln in ROUTE:
            pts = [pt for ld in LAYERS[ln][1] for (s, pt) in texts(ld) if s == name]
            for k, (pl, poly) in enumerate(piece):
                if pl == ln and any(poly.inside(pt) for pt in pts):
                    roots.add(find(k))
        r = pya.Region()
        for k, (pl, poly) in enumerate(piece):
            if pl == lname and find(k) in roots:
                r.insert(poly)
        if lname not in ROUTE:   # nwell: the polygon holding the label
            pts = [pt for ld in LAYERS[lname][1] for (s, pt) in texts(ld) if s == name]
            for poly in drawing(LAYERS[lname][0]).each():
                if any(poly.inside(pt) for pt in pts):
                    r.insert(poly)
        return r

    gds_labels = set()
    for lname, (dr, lbls) in LAYERS.items():
        for ld in lbls:
            for s, _ in texts(ld):
                gds_labels.add(s)

    errors = []
    for p in order:
        rects = pins[p]
        if not rects:
            errors.append("pin %s has no RECT" % p)
            continue
        if p not in gds_labels:
            errors.append("pin %s has no label in the GDS" % p)
            continue
        nok = 0
        for (lname, (x0, y0, x1, y1)) in rects:
            if lname not in LAYERS:
                errors.append("pin %s: RECT on layer %s, which this check does not know" % (p, lname))
                continue
            dr, lbls = LAYERS[lname]
            box = pya.Box(int(round(x0 / dbu)), int(round(y0 / dbu)),
                          int(round(x1 / dbu)), int(round(y1 / dbu)))
            pts = [pt for ld in lbls for (s, pt) in texts(ld) if s == p]
            desc = "%s %s RECT %.3f %.3f %.3f %.3f" % (p, lname, x0, y0, x1, y1)
            if dr is None:
                if not pts:
                    errors.append("%s: no '%s' label on %s" % (desc, p, lname))
                    continue
                if not any(box.contains(pt) for pt in pts):
                    errors.append("%s: holds no '%s' label" % (desc, p))
                else:
                    nok += 1
                continue
            # labelled shapes: the merged drawing polygons of this layer on the
            # net of the label (a polygon holding the label, or connected to one
            # through mcon/via, e.g. li1 rail under a met1 VGND label)
            lab = labelled(p, lname)
            if lab.is_empty():
                errors.append("%s: the '%s' label is on no %s shape" % (desc, p, lname))
                continue
            outside = pya.Region(box) - lab
            if not outside.is_empty():
                errors.append("%s: not on the labelled %s shape (%.4f um2 outside)"
                              % (desc, lname, outside.area() * dbu * dbu))
                continue
            nok += 1
        print("lefpins: pin %-5s %d of %d rects on the labelled shape" % (p, nok, len(rects)))
    # port labels of the GDS: texts whose position lies on a pin-datatype shape
    # (x/16) of their layer; internal net labels (e.g. an inter-stage net name
    # on li1 x/5 without a pin shape) are allowed and not LEF pins
    for (lbl, pinld) in [((67, 5), (67, 16)), ((68, 5), (68, 16)), ((69, 5), (69, 16))]:
        pr = drawing(pinld)
        for (s, pt) in texts(lbl) + texts(pinld):
            if s not in pins and any(poly.inside(pt) for poly in pr.each()):
                errors.append("GDS pin label %s is not a LEF pin" % s)
    if errors:
        fail("%d error(s): %s" % (len(errors), "; ".join(errors)))
    print("lefpins: %d pins, %d rects checked" % (len(order), sum(len(v) for v in pins.values())))
    print("PASS %s %s" % (CHECK, cell))
    sys.stdout.flush()
    sys.exit(0)
except SystemExit:
    raise
except Exception as e:
    fail("script error: %s" % e)
