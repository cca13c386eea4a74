# flow/xor_kit.py -- originality check of a cell against the sky130_fd_sc_hd kit.
#
# Run:  klayout -b -r flow/xor_kit.py -rd gds=<cell.gds> -rd cell=<cell> [-rd kit=<kit.gds>] [-rd report=<file>]
#       (kit defaults to $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds)
#
# Width of a cell = width of its boundary box, taken from the first layer present of
#   235/4 (prBoundary as Magic writes it from FIXED_BBOX), 236/0 (prBoundary as the kit GDS
#   has it), 81/4 (areaid.sc); the kit tap/fill cells only have 81/4. Never the full
#   cell bbox, which includes the 0.19 um nwell overhang. Both cells are shifted so
#   the boundary's lower-left corner is at the origin.
# For every kit cell of the same boundary width (and height) it XORs the flattened,
# merged layers diff 65/20, poly 66/20, li1 67/20, met1 68/20 in four orientations of
# our cell: R0, mirrored in x (x -> W-x), mirrored in y (y -> H-y) and both (R180).
# FAIL if for any kit cell and orientation all four XORs are empty (identical layout).
# Reports the closest kit cell (smallest total XOR area) and its non-matching area.
# Output: ONE result line
#   PASS xor_kit <cell>            exit 0
#   FAIL xor_kit <cell>: <reason>  exit 1
import os
import sys
import time
import klayout.db as db

CHECK = "xor_kit"
LAYERS = [("diff", 65, 20), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
BOUNDARY = [(235, 4), (236, 0), (81, 4)]

g = globals()
cellname = g.get("cell", "?")


def result(ok, msg=""):
    line = "PASS %s %s" % (CHECK, cellname) if ok else "FAIL %s %s: %s" % (CHECK, cellname, msg)
    print(line)
    rep = g.get("report")
    if rep:
        with open(rep, "a") as f:
            f.write(line + "\n")
    sys.stdout.flush()
    # os._exit: sys.exit inside klayout -r is reported but not always the exit code
    os._exit(0 if ok else 1)


def boundary(ly, c):
    for (l, d) in BOUNDARY:
        li = ly.find_layer(l, d)
        if li is None:
            continue
        r = db.Region(c.begin_shapes_rec(li))
        if not r.is_empty():
            return r.bbox(), "%d/%d" % (l, d)
    return None, None


def layer_regions(ly, c, box):
    """Merged flat regions of the four layers, shifted so box.p1 is at the origin (dbu of ly)."""
    t = db.ICplxTrans(1.0, 0, False, -box.left, -box.bottom)
    out = {}
    for name, l, d in LAYERS:
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(c.begin_shapes_rec(li))
        out[name] = r.merged().transformed(t)
    return out


try:
    t0 = time.time()
    if "gds" not in g or "cell" not in g:
        result(False, "usage: klayout -b -r flow/xor_kit.py -rd gds=<gds> -rd cell=<cell>")
    gds = g["gds"]
    kit = g.get("kit")
    if not kit:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            result(False, "PDK_ROOT not set and no -rd kit= given")
        kit = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    for f in (gds, kit):
        if not os.path.isfile(f):
            result(False, "file not found: %s" % f)

    ours = db.Layout()
    ours.read(gds)
    if not ours.has_cell(cellname):
        result(False, "cell %s not in %s" % (cellname, gds))
    oc = ours.cell(cellname)
    obox, osrc = boundary(ours, oc)
    if obox is None:
        result(False, "cell has no boundary layer (235/4, 236/0 or 81/4)")
    W, H = obox.width() * ours.dbu, obox.height() * ours.dbu
    oregs = layer_regions(ours, oc, obox)
    if all(r.is_empty() for r in oregs.values()):
        result(False, "cell has none of the layers diff/poly/li1/met1 (nothing to compare)")

    kl = db.Layout()
    kl.read(kit)
    # bring our regions into the kit dbu if they differ
    if abs(kl.dbu - ours.dbu) > 1e-12:
        s = ours.dbu / kl.dbu
        oregs = {k: v.transformed(db.ICplxTrans(s)) for k, v in oregs.items()}
    Wi, Hi = int(round(W / kl.dbu)), int(round(H / kl.dbu))
    orients = {
        "R0": db.ICplxTrans(),
        "MY(mirror x)": db.ICplxTrans(1.0, 180, True, Wi, 0),   # x -> W - x
        "MX(mirror y)": db.ICplxTrans(1.0, 0, True, 0, Hi),      # y -> H - y
        "R180": db.ICplxTrans(1.0, 180, False, Wi, Hi),
    }
    variants = {o: {k: v.transformed(t) for k, v in oregs.items()} for o, t in orients.items()}

    compared = []
    best = None
    identical = []
    for kc in kl.each_cell():
        if not kc.name.startswith("sky130_fd_sc_hd__"):
            continue
        kbox, ksrc = boundary(kl, kc)
        if kbox is None or kbox.width() != Wi or kbox.height() != Hi:
            continue
        kregs = layer_regions(kl, kc, kbox)
        compared.append(kc.name)
        for o, vr in variants.items():
            areas = {n: (vr[n] ^ kregs[n]).area() * kl.dbu * kl.dbu for n, _, _ in LAYERS}
            tot = sum(areas.values())
            if best is None or tot < best[0]:
                best = (tot, kc.name, o, areas)
            if tot == 0:
                identical.append("%s (%s)" % (kc.name, o))

    dt = time.time() - t0
    print("xor_kit: boundary %s, %.3f x %.3f um; %d kit cells of that size compared x %d orientations; %.2f s"
          % (osrc, W, H, len(compared), len(orients), dt))
    if best is not None:
        print("xor_kit: closest kit cell %s (%s): non-matching area %.4f um2 (%.1f %% of the cell area) [%s]"
              % (best[1], best[2], best[0], 100.0 * best[0] / (W * H),
                 ", ".join("%s %.4f" % (n, best[3][n]) for n, _, _ in LAYERS)))
    else:
        print("xor_kit: no kit cell has width %.3f um" % W)
    if identical:
        result(False, "diff/poly/li1/met1 identical to kit cell %s" % ", ".join(identical))
    result(True)
except SystemExit:
    raise
except Exception as e:  # any script error is a failure, never a pass
    result(False, "script error: %s" % e)
